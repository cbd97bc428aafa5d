#!/usr/bin/env python3
"""PVT grid runs"""

import argparse
import concurrent.futures
import dataclasses
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
REPORT = ROOT / "doc" / "crossings.rst"
LAYOUT = ROOT / "build" / "layout" / "bitcell.gds"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = ("low", "high")
TEMPERATURES = ("cold", "hot")
GRID = ["tt"] + [f"{process}_{supply}_{temperature}" for process in PROCESSES for supply in SUPPLIES for temperature in TEMPERATURES]
CODES = range(8)
STRONGEST = 7
HOLD_CODES = (0, 1, 7)
SNM_VDD = 1.08
WRITE_LIMIT_NS = 3.0
WIDE_BRACKET = {"bracket_strong": -1, "bracket_weak": 1}
FIGURES = {
    "write": ["flip_ns"],
    "ewm": ["margin_mv", "level_mv", "headroom_mv"],
    "nbl": ["vbl_min_mv", "vbl_end_mv", "dip_mv", "device_mv"],
    "snm": ["read_mv"],
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ParseError(ValueError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    quantity: str
    unit: str = ""
    low: float = None
    high: float = None
    statistic: str = "worst"
    code: int = None

    @property
    def limit(self):
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:g} {self.unit}")
        if self.high is not None:
            words.append(f"at most {self.high:g} {self.unit}")
        return " and ".join(words)

    def within(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


# Limits of the project's own
# The kit's low-voltage model cards rate VGS, VGD, VGB, VDS, VDB and VSB at 1.6 V, and the
# written bitline must sit at or below ground when the far wordline falls, at every code.
OWN_ROWS = [
    Row("device_voltage", "nbl", "device_mv", "mV", high=1600),
    Row("end_level", "nbl", "vbl_end_mv", "mV", high=0),
]


@dataclasses.dataclass
class Job:
    bench: str
    point: str
    at: dict = dataclasses.field(default_factory=dict)

    @property
    def label(self):
        return " ".join([self.bench, self.point] + [f"{name}={value:g}" for name, value in self.at.items() if name in ("code", "hold_far")])

    @property
    def folder(self):
        words = [self.bench] + [f"{name}{value:g}" for name, value in self.at.items() if name in ("code", "hold_far")]
        return f"{self.point}/{'_'.join(words)}"


@dataclasses.dataclass
class Outcome:
    job: Job
    values: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    netlist: str = ""
    fault: str = ""

    @property
    def code(self):
        return self.job.at.get("code")

    def value(self, quantity):
        return self.values[quantity][0]


def load(path, seen=()):
    """Settings of a configuration and its includes, with their lists joined."""
    path = ROOT / path
    if path in seen:
        raise ParseError(f"{path} includes itself")
    settings = tomllib.loads(path.read_text())
    included = settings.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        for key, value in load(name, (*seen, path)).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in settings.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def rows_of(settings):
    """Binding rows whose figure a grid bench prints, the floor and disturb rows at the strongest code."""
    found = []
    for entry in settings.get("spec", []):
        bench, _, quantity = entry.get("figure", "").partition(".")
        if quantity in FIGURES.get(bench, []) and not entry.get("stretch", False):
            found.append(Row(entry["name"], bench, quantity, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                             entry.get("statistic", "worst"), STRONGEST if bench == "nbl" else None))
    return found


def condition(corner, passives=False):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if passives:
        words += [f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner]
    return ", ".join(words)


def parse_values(text, bench):
    """Every figure that signoff's summary lines give for the bench, as lists of numbers.

    A summary line reads 'BENCH POINT name=value: name=value, name=low..high'. A line of
    the bench that holds anything else is a failed run, and its text is raised as the reason.
    """
    values = {}
    lines = re.findall(rf"(?m)^{re.escape(bench)} \w+(?: \w+=\S+)*: (.*)$", text)
    if not lines:
        raise ParseError(f"signoff printed no summary line for bench {bench}")
    for body in lines:
        for word in body.split(", "):
            match = re.fullmatch(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", word)
            if not match:
                raise ParseError(body)
            values.setdefault(match[1], []).extend(float(number) for number in match.groups()[1:] if number is not None)
    return values


def parse_verdicts(text):
    """signoff's own verdict for each named row, such as 'met on the schematic'."""
    return dict(re.findall(r"(?m)^row (\w[\w.+-]*), ([\w ]+): ", text))


def parse_netlist(text, cells=""):
    """Which netlists signoff simulated, from its closing line and the run's cells.spice."""
    match = re.search(r"(?m)^Not a sign-off\. (Schematic of|Extracted netlists|Configured netlists)", text)
    if not match:
        raise ParseError("signoff did not say which netlists it simulated")
    extracted = sorted(set(re.findall(r"(?m)^\* (\w+), extracted by Magic", cells)))
    if match[1] == "Extracted netlists":
        return "extracted"
    if match[1] == "Configured netlists":
        return f"extracted {', '.join(extracted)}" if extracted else "extracted"
    return f"extracted {', '.join(extracted)}, schematic rest" if extracted else "schematic"


def check_figures(outcome):
    """Turn a run that lacks one of its bench's figures, or gives one twice, into a failure."""
    if outcome.fault:
        return
    for quantity in FIGURES[outcome.job.bench]:
        numbers = outcome.values.get(quantity, [])
        if len(numbers) != 1:
            outcome.fault = f"signoff printed {len(numbers)} values of {quantity}, not one"
            return


def worst(numbers, row):
    """The value that lies nearest to or beyond the row's limit."""
    if not numbers:
        raise ParseError(f"no value for {row.name}")
    if row.high is not None and row.low is None:
        return max(numbers)
    if row.low is not None and row.high is None:
        return min(numbers)
    return min(numbers, key=lambda number: min(number - row.low, row.high - number))


def command_of(job, corner, out):
    command = ["signoff", "sim", CONFIG, job.bench, "--corner", job.point, "--samples", "0", "-j", "1",
               "--at", f"temp={corner['temp']:g}", "--at", f"vdd={corner['vdd']:g}"]
    for name, value in job.at.items():
        command += ["--at", f"{name}={value:g}"]
    return command + ["--out", f"{out}/{job.folder}"]


def run(job, corner, out):
    command = command_of(job, corner, out)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / out / f"{job.folder}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    outcome = read(job, out)
    if outcome.fault and done.returncode != 0 and not done.stdout.strip():
        outcome.fault = f"signoff exited with {done.returncode}: {done.stderr.strip()[-300:]}"
    return outcome, seconds


def read(job, out):
    """The outcome of one run, from the log that run() kept."""
    outcome = Outcome(job)
    log = ROOT / out / f"{job.folder}.log"
    if not log.exists():
        outcome.fault = f"no log {log}"
        return outcome
    text = log.read_text()
    try:
        outcome.values = parse_values(text, job.bench)
        cells = "".join(path.read_text() for path in (ROOT / out / job.folder).glob(f"spec/{job.bench}/*/cells.spice"))
        outcome.netlist = parse_netlist(text, cells)
    except ParseError as error:
        outcome.fault = str(error)
    outcome.verdicts = parse_verdicts(text)
    check_figures(outcome)
    return outcome


def verdict(outcome, row, value):
    """signoff's own verdict on a locked row where it gave one, else the comparison with the limit."""
    if row.name in outcome.verdicts:
        return outcome.verdicts[row.name].replace(" on the schematic", "").replace(" on the layout", "")
    return ("met" if row.within(value) else "missed") + " (nominal)" * (row.statistic != "worst")


def lowest(outcomes, quantity, points=None):
    """The outcome with the smallest value of a figure, or None when no run gave it."""
    found = [outcome for outcome in outcomes if not outcome.fault and quantity in outcome.values
             and (points is None or outcome.job.point in points)]
    return min(found, key=lambda outcome: outcome.value(quantity)) if found else None


def highest(outcomes, quantity):
    found = [outcome for outcome in outcomes if not outcome.fault and quantity in outcome.values]
    return max(found, key=lambda outcome: outcome.value(quantity)) if found else None


def ladder(levels):
    """Codes whose level is not below the level of the code before, as (code, level, previous)."""
    return [(code, levels[code], levels[code - 1]) for code in range(1, len(levels)) if not levels[code] < levels[code - 1]]


def unwritten(point, outcomes):
    """Reasons why the far cell counts as unwritten at the default code at one point."""
    reasons = []
    for outcome in outcomes:
        if outcome.job.point != point or outcome.job.at.get("hold_far"):
            continue
        if outcome.job.bench == "write":
            if outcome.fault:
                reasons.append(f"write.flip_ns missing ({outcome.fault})")
            elif outcome.value("flip_ns") > WRITE_LIMIT_NS:
                reasons.append(f"write.flip_ns {outcome.value('flip_ns'):.4g} ns, over {WRITE_LIMIT_NS:g} ns")
        if outcome.job.bench == "ewm" and not outcome.fault and outcome.value("headroom_mv") < 0:
            reasons.append(f"ewm.headroom_mv {outcome.value('headroom_mv'):.4g} mV, below 0")
    return reasons


def commit_of(root=ROOT):
    """The commit of the work tree, marked when the tree holds changes that are not committed."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise ParseError(f"git found no commit: {done.stderr.strip()}")
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True)
    if state.returncode != 0:
        raise ParseError(f"git status failed: {state.stderr.strip()}")
    return done.stdout.strip() + " with uncommitted changes" * bool(state.stdout.strip())


def table_lines(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append("   * - " + str(cells[0]))
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def number(value):
    return f"{value:.4g}"


def report(outcomes, rows, corners, points, command, commit):
    """Write the page, and return its result lines, the missed ones and the failed runs."""
    rows = rows + OWN_ROWS
    misses, failures = [], []

    # failed runs
    for outcome in outcomes:
        if outcome.fault:
            failures.append(f"{outcome.job.label}: {outcome.fault}")
        elif "not measured" in outcome.verdicts.values():
            failures.append(f"{outcome.job.label}: signoff measured no figure for a row")

    def judged(outcome):
        return not outcome.fault

    # write, ewm and snm tables
    tables = {}
    for bench in ("write", "ewm", "snm"):
        lines = []
        for outcome in [outcome for outcome in outcomes if outcome.job.bench == bench]:
            point = outcome.job.point
            if not judged(outcome):
                for quantity in FIGURES[bench]:
                    row = next((row for row in rows if row.bench == bench and row.quantity == quantity), None)
                    lines.append([point, condition(corners[point]), f"{bench}.{quantity}", "failed",
                                  f"{row.limit} ({row.name})" if row else "", "no figure", ""])
                continue
            for quantity in FIGURES[bench]:
                row = next((row for row in rows if row.bench == bench and row.quantity == quantity), None)
                value = outcome.value(quantity)
                unit = row.unit if row else "mV"
                limit = f"{row.limit} ({row.name})" if row else ""
                result = verdict(outcome, row, value) if row else ""
                line = [point, condition(corners[point]), f"{bench}.{quantity}", f"{number(value)} {unit}", limit, result, outcome.netlist]
                lines.append(line)
                if result.startswith("missed"):
                    misses.append(line)
        tables[bench] = lines

    # nbl table, one column a code
    nbl = [outcome for outcome in outcomes if outcome.job.bench == "nbl" and not outcome.job.at.get("hold_far")]
    nbl_lines, ladder_lines, ladder_misses = [], [], []
    for point in points:
        runs = {outcome.code: outcome for outcome in nbl if outcome.job.point == point}
        netlists = sorted({outcome.netlist for outcome in runs.values() if judged(outcome)})
        for quantity in FIGURES["nbl"]:
            cells = [number(runs[code].value(quantity)) if code in runs and judged(runs[code]) else "failed" for code in CODES]
            applying = [row for row in rows if row.bench == "nbl" and row.quantity == quantity]
            limits, results = [], []
            for row in applying:
                codes = [row.code] if row.code is not None else list(CODES)
                limits.append(f"{row.limit} ({row.name}" + (f", code {row.code})" if row.code is not None else ")"))
                missed = [code for code in codes if code in runs and judged(runs[code]) and
                          verdict(runs[code], row, runs[code].value(quantity)).startswith("missed")]
                absent = [code for code in codes if code not in runs or not judged(runs[code])]
                if missed:
                    results.append("missed at code " + ", ".join(map(str, missed)))
                    misses.append([point, condition(corners[point]), f"nbl.{quantity}",
                                   ", ".join(f"{number(runs[code].value(quantity))} {row.unit} at code {code}" for code in missed),
                                   f"{row.limit} ({row.name})"])
                elif absent:
                    results.append("not judged at code " + ", ".join(map(str, absent)))
                else:
                    results.append("met")
            nbl_lines.append([point, condition(corners[point]), f"nbl.{quantity}", *cells, "; ".join(limits), "; ".join(results), ", ".join(netlists)])

        # code ladder
        if all(code in runs and judged(runs[code]) for code in CODES):
            levels = [runs[code].value("vbl_min_mv") for code in CODES]
            flat = ladder(levels)
            if flat:
                state = "fails at " + ", ".join(f"code {code} ({number(level)} against {number(previous)})" for code, level, previous in flat)
                ladder_misses.append(f"{point}: {state}")
            else:
                state = "deepens"
            step = min(levels[code - 1] - levels[code] for code in CODES[1:])
            ladder_lines.append([point, condition(corners[point]), *map(number, levels), number(step), state])
        else:
            absent = [str(code) for code in CODES if code not in runs or not judged(runs[code])]
            ladder_lines.append([point, condition(corners[point]), *[number(runs[code].value("vbl_min_mv")) if code in runs and judged(runs[code])
                                 else "failed" for code in CODES], "", f"not judged, code {', '.join(absent)} gave no level"])
            failures.append(f"code ladder at {point}: not judged, since code {', '.join(absent)} gave no level")

    # far cell held unwritten
    hold_lines = []
    for outcome in [outcome for outcome in outcomes if outcome.job.at.get("hold_far")]:
        point = outcome.job.point
        if not judged(outcome):
            hold_lines.append([point, condition(corners[point]), outcome.code, "failed", "", "no figure"])
            continue
        row = OWN_ROWS[1]
        value = outcome.value("vbl_end_mv")
        result = verdict(outcome, row, value)
        hold_lines.append([point, condition(corners[point]), outcome.code, f"{number(value)} mV", f"{row.limit} ({row.name})", result])
        if result.startswith("missed"):
            misses.append([point, condition(corners[point]), "nbl.vbl_end_mv", f"{number(value)} mV at code {outcome.code}, far cell held",
                           f"{row.limit} ({row.name})"])

    # worst points
    write_worst = lowest(outcomes, "headroom_mv")
    snm_worst = lowest([outcome for outcome in outcomes if outcome.job.bench == "snm"], "read_mv")
    boost_worst = highest(nbl, "device_mv")
    summary = []
    if write_worst:
        summary.append(f"The worst write point is {write_worst.job.point} ({condition(corners[write_worst.job.point])}), "
                       f"with an NBL headroom of {number(write_worst.value('headroom_mv'))} mV at the default code "
                       f"(margin {number(write_worst.value('margin_mv'))} mV, level {number(write_worst.value('level_mv'))} mV).")
    else:
        summary.append("No ewm run gave a headroom, so the worst write point is not known.")
    if snm_worst:
        summary.append(f"The worst read SNM point is {snm_worst.job.point} ({condition(corners[snm_worst.job.point])}), "
                       f"with a read SNM of {number(snm_worst.value('read_mv'))} mV.")
    else:
        summary.append("No snm run gave a read SNM, so the worst read SNM point is not known.")
    if boost_worst:
        summary.append(f"The deepest boost point is {boost_worst.job.point} ({condition(corners[boost_worst.job.point])}) at code "
                       f"{boost_worst.code}, where the largest terminal voltage is {number(boost_worst.value('device_mv'))} mV "
                       f"and the bitline low level {number(boost_worst.value('vbl_min_mv'))} mV.")
    else:
        summary.append("No nbl run gave a terminal voltage, so the deepest boost point is not known.")
    unwritten_lines = [f"- {point}: {'; '.join(reasons)}" for point in points if (reasons := unwritten(point, outcomes))]
    missing = [point for point in points if not any(outcome.job.point == point and outcome.job.bench in ("write", "ewm") for outcome in outcomes)]

    header = ["Point", "Condition", "Figure", "Value", "Limit", "Result", "Netlist"]
    grid = [[point, condition(corners[point], passives=True), match_of(point, corners)] for point in points]
    left_out = [point for point in GRID if point not in points]
    text = [
        "Crossings",
        "=========",
        "",
        "The macro must work over the whole range of the specification, 1.08 to 1.32 V and -40 to "
        "125 C at every process corner, and the locked corners hold only five points of it. The "
        "shortest benches are therefore run at every point of the PVT grid below, so that a block "
        "which works only at the locked corners is found before the corners count as closed.",
        "",
        "These runs are not part of CI. You start them with the command below, which runs "
        "``signoff sim`` on benches/crossings.toml, a configuration that includes the macro's "
        "sign-off configuration and adds the grid points as corners. At most two simulations run "
        "at once, each on one thread. The output of each run is kept in build/crossings/, one "
        "folder and log a point and bench (for example build/crossings/sf_high_hot/ewm.log).",
        "",
        ".. code-block:: sh",
        "",
        f"   {command}",
        "",
        f"This page is generated by tools/crossings.py from the runs of commit {commit}. Do not edit it by hand.",
        "",
        "Every figure on this page is nominal, without mismatch. Each bench simulates the schematic "
        "periphery with the extracted bitcell, and the netlist column gives what signoff reported "
        "for each run. Rows of the specification that are stated at one condition (the floor and "
        "the disturb at the strongest code, fast, 1.32 V, 125 C, the headroom slow and cold, the "
        "read SNM at 1.08 V, fast and hot) are applied here at every grid point where their bench "
        "runs, because the design must meet its targets over the whole range. The headroom and read SNM rows are on "
        "the mean - 3 sigma of mismatch samples, so their nominal figures are only a first look, "
        "and their results are marked nominal. Other results are signoff's own verdict on the "
        "row at that point, or for the two limits of the project's own, a comparison with the limit.",
        "",
        "Grid",
        "----",
        "",
        "Every process corner is run at 1.08 and 1.32 V and at -40 and 125 C, and tt also at 1.2 V "
        "and 27 C. The passive corners follow the locked corners: the cold points take the smallest "
        "capacitor and the hot points the largest. Fast transistors therefore meet the small "
        "capacitor at the cold points and slow transistors the large one at the hot points.",
        "",
        *table_lines(["Point", "Condition", "Locked corner"], grid),
        "",
    ]
    if left_out:
        text += [f"Points not run in this run of the tool: {', '.join(left_out)}.", ""]
    text += [
        "Benches",
        "-------",
        "",
        "Each point runs the write bench and the ewm bench at the default code, and the nbl bench "
        "at every code from 0 to 7. The snm bench runs at the 1.08 V points only, since the read "
        "SNM row is stated at 1.08 V. The ewm search starts from the widest bracket (knob -1 to "
        "+1), because its default bracket suits only the cold corners.",
        "",
        "The project adds two limits of its own to the nbl bench. The kit's low-voltage model cards "
        "rate VGS, VGD, VGB, VDS, VDB and VSB at 1.6 V, so the largest terminal voltage "
        "(device_mv) must be at most 1600 mV. The written bitline must be at or below ground when "
        "the far wordline falls (vbl_end_mv at most 0 mV), at every code. The level at the "
        "driver (vbl_min_mv) must also deepen with every code at every point.",
        "",
        "Write",
        "-----",
        "",
        *table_lines(header, tables["write"]),
        "",
        "Extended write margin",
        "---------------------",
        "",
        *table_lines(header, tables["ewm"]),
        "",
        "Read SNM",
        "--------",
        "",
        *table_lines(header, tables["snm"]),
        "",
        "Negative bitline",
        "----------------",
        "",
        "Values are in mV, one column a code.",
        "",
        *table_lines(["Point", "Condition", "Figure", *[f"Code {code}" for code in CODES], "Limit", "Result", "Netlist"], nbl_lines),
        "",
        "Code ladder",
        "-----------",
        "",
        "The table gives the bitline low level at the driver (nbl.vbl_min_mv, mV) at each code, and "
        "the smallest step by which it deepens from one code to the next.",
        "",
        *table_lines(["Point", "Condition", *[f"Code {code}" for code in CODES], "Smallest step", "Ladder"], ladder_lines),
        "",
    ]
    text += ([f"The level fails to deepen at {len(ladder_misses)} point{'s' * (len(ladder_misses) > 1)}:", "", *[f"- {line}" for line in ladder_misses], ""]
             if ladder_misses else ["The level deepens with every code at every point that gave all eight levels.", ""])
    text += [
        "Far cell held unwritten",
        "-----------------------",
        "",
        "At the worst write point, the nbl bench is run again at codes "
        f"{', '.join(map(str, HOLD_CODES))} with the far cell held, so that it fights the written "
        "bitline for the whole pulse as a cell that fails to write would (``--at hold_far=1``).",
        "",
    ]
    text += (table_lines(["Point", "Condition", "Code", "nbl.vbl_end_mv", "Limit", "Result"], hold_lines)
             if hold_lines else ["No run was made, since the worst write point is not known."])
    text += [
        "",
        "Summary",
        "-------",
        "",
        *summary,
        "",
    ]
    if unwritten_lines:
        text += ["The far cell counts as unwritten at the default code at these points:", "", *unwritten_lines, ""]
    else:
        text += ["Every point wrote the far cell at the default code within 3 ns with a headroom of 0 mV or more.", ""]
    if missing:
        text += [f"The far cell's write was not run at {', '.join(missing)}.", ""]
    if misses:
        text += ["The following limits were missed:", ""]
        text += [f"- {line[2]} at {line[0]}: {line[3]}, limit {line[4]}" for line in misses]
    elif failures:
        text += ["Every limit that was measured was met."]
    else:
        text += ["Every limit was met at every point."]
    text.append("")
    if failures:
        text += ["The following runs gave no figure, so their limits are neither met nor missed:", ""]
        text += [f"- {line}" for line in failures]
    else:
        text += ["Every run gave its figures."]
    text.append("")
    REPORT.write_text("\n".join(text))
    return tables["write"] + tables["ewm"] + tables["snm"] + nbl_lines + hold_lines, misses, failures


def match_of(point, corners):
    """The locked corners at exactly the point's condition."""
    keys = ("process", "vdd", "temp", "res", "cap", "hbt")
    return ", ".join(name for name, corner in corners.items() if name not in GRID[1:]
                     and all(corner.get(key) == corners[point].get(key) for key in keys))


def jobs_of(points, corners):
    """The runs of every point, the longest first."""
    jobs = [Job("ewm", point, dict(WIDE_BRACKET)) for point in points]
    jobs += [Job("write", point) for point in points]
    jobs += [Job("snm", point) for point in points if corners[point]["vdd"] == SNM_VDD]
    jobs += [Job("nbl", point, {"code": code}) for point in points for code in CODES]
    return jobs


def progress(outcome, seconds, count, total):
    state = outcome.fault or ", ".join(f"{name}={outcome.value(name):.4g}" for name in FIGURES[outcome.job.bench])
    print(f"crossings: {count}/{total} {outcome.job.label} ({seconds:.0f} s): {state}", flush=True)


def hold_jobs(outcomes):
    """The held far-cell runs at the worst write point, none when no ewm run gave a headroom."""
    worst_write = lowest(outcomes, "headroom_mv")
    if worst_write is None:
        print("crossings: no ewm run gave a headroom, so the far cell is held nowhere", flush=True)
        return []
    point = worst_write.job.point
    print(f"crossings: worst write point {point}, headroom {worst_write.value('headroom_mv'):.4g} mV", flush=True)
    return [Job("nbl", point, {"code": code, "hold_far": 1}) for code in HOLD_CODES]


def simulate(jobs, corners, out, parallel):
    """Run the grid, then the held far cell at the worst write point."""
    outcomes = []
    total = len(jobs) + len(HOLD_CODES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        pending = {pool.submit(run, job, corners[job.point], out) for job in jobs}
        waiting = [job for job in jobs if job.bench == "ewm"]
        while pending:
            finished, pending = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                outcome, seconds = future.result()
                outcomes.append(outcome)
                progress(outcome, seconds, len(outcomes), total)
                if outcome.job in waiting:
                    waiting.remove(outcome.job)
                    if not waiting:
                        held = hold_jobs(outcomes)
                        total -= len(HOLD_CODES) - len(held)
                        pending |= {pool.submit(run, job, corners[job.point], out) for job in held}
    return outcomes


def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at every point of the PVT grid.")
    parser.add_argument("--out", default="build/crossings", help="folder for signoff's runs")
    parser.add_argument("--parallel", type=int, default=2, choices=(1, 2), help="simulations at once")
    parser.add_argument("--points", help="some grid points, with commas between them, for a trial")
    parser.add_argument("--report", action="store_true", help="write the page again from the logs of the last run")
    args = parser.parse_args()

    # read the corners and rows
    settings = load(CONFIG)
    corners = {corner["name"]: corner for corner in settings.get("corner", [])}
    points = args.points.split(",") if args.points else GRID
    if unknown := [point for point in points if point not in GRID]:
        sys.exit(f"crossings: {', '.join(unknown)} is not a grid point")
    if missing := [point for point in points if point not in corners]:
        sys.exit(f"crossings: {CONFIG} has no corner {', '.join(missing)}")
    rows = rows_of(settings)
    if absent := [bench for bench in FIGURES if not any(row.bench == bench for row in rows)]:
        sys.exit(f"crossings: no locked row uses bench {', '.join(absent)}")
    jobs = jobs_of(points, corners)
    stamp = ROOT / args.out / "commit"

    # read the logs of the last run
    # The commit is the one that the run recorded, since the tree may have moved on since.
    if args.report:
        if not stamp.exists():
            sys.exit(f"crossings: {stamp.relative_to(ROOT)} is missing, so no run can be reported")
        commit = stamp.read_text().strip()
        outcomes = [read(job, args.out) for job in jobs]
        outcomes += [read(job, args.out) for job in hold_jobs(outcomes)]

    # run the grid
    else:
        if not LAYOUT.exists():
            sys.exit(f"crossings: {LAYOUT.relative_to(ROOT)} is missing, run make layout first")
        commit = commit_of()
        for point in points:
            (ROOT / args.out / point).mkdir(parents=True, exist_ok=True)
        stamp.write_text(commit + "\n")
        print(f"crossings: {len(jobs) + len(HOLD_CODES)} runs at {len(points)} points, {args.parallel} at a time, "
              f"commit {commit}", flush=True)
        outcomes = simulate(jobs, corners, args.out, args.parallel)

    # write the report in a fixed order
    order = {point: index for index, point in enumerate(GRID)}
    outcomes.sort(key=lambda outcome: (order[outcome.job.point], outcome.job.bench, outcome.job.at.get("hold_far", 0), outcome.code or 0))
    lines, misses, failures = report(outcomes, rows, corners, points, "make crossings", commit)
    print(f"crossings: {len(outcomes)} runs, {len(misses)} limits missed, {len(failures)} failures; "
          f"written to {REPORT.relative_to(ROOT)}")
    for line in failures:
        print(f"crossings: failed {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
