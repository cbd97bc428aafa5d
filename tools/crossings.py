#!/usr/bin/env python3
"""Crossing runs"""

import argparse
import concurrent.futures
import dataclasses
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
REPORT = ROOT / "doc" / "crossings.rst"
CROSSINGS = ["ss_cold", "slow_hot", "fast_hot_low", "fast_cold_high", "fast_small_cap", "slow_large_cap"]
BENCHES = {
    "snm": "bitcell",
    "write": "write driver, boost bank and driver, wordline driver",
    "nbl": "write driver, boost bank and driver at the strongest code (7)",
    "read": "wordline driver, precharge, sense amplifier",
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


@dataclasses.dataclass
class Outcome:
    bench: str
    crossing: str
    values: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    netlist: str = ""
    fault: str = ""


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


def rows_of(settings, benches):
    """Binding rows whose figure one of the benches prints."""
    found = []
    for entry in settings.get("spec", []):
        bench, _, quantity = entry.get("figure", "").partition(".")
        if bench in benches and not entry.get("stretch", False):
            found.append(Row(entry["name"], bench, quantity, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                             entry.get("statistic", "worst")))
    return found


def condition(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    words += [f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner]
    return ", ".join(words)


def parse_values(text, bench):
    """Every figure that signoff's summary lines give for the bench, as lists of numbers.

    A summary line reads 'BENCH POINT: name=value, name=low..high'. A line of the bench
    that holds anything else is a failed run, and its text is raised as the reason.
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
    if match[1] != "Schematic of":
        return "extracted"
    extracted = sorted(set(re.findall(r"(?m)^\* (\w+), extracted by Magic", cells)))
    return f"extracted {', '.join(extracted)}, schematic rest" if extracted else "schematic"


def worst(numbers, row):
    """The value that lies nearest to or beyond the row's limit."""
    if not numbers:
        raise ParseError(f"no value for {row.name}")
    if row.high is not None and row.low is None:
        return max(numbers)
    if row.low is not None and row.high is None:
        return min(numbers)
    return min(numbers, key=lambda number: min(number - row.low, row.high - number))


def run(bench, crossing, corner, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0",
               "--at", f"temp={corner['temp']:g}", "--at", f"vdd={corner['vdd']:g}", "-j", "1",
               "--out", f"{out}/{bench}_{crossing}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / out / f"{bench}_{crossing}.log").write_text(" ".join(command) + "\n" + text)
    outcome = Outcome(bench, crossing)
    try:
        outcome.values = parse_values(text, bench)
        cells = "".join(path.read_text() for path in (ROOT / out / f"{bench}_{crossing}").glob(f"spec/{bench}/*/cells.spice"))
        outcome.netlist = parse_netlist(text, cells)
    except ParseError as error:
        outcome.fault = str(error) or f"signoff exited with {done.returncode}"
    outcome.verdicts = parse_verdicts(text)
    return outcome


def table_lines(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def report(outcomes, rows, corners, command):
    results, failures = [], []
    for outcome in outcomes:
        if outcome.fault:
            failures.append(f"{outcome.bench} at {outcome.crossing}: {outcome.fault}")
            continue
        for row in [row for row in rows if row.bench == outcome.bench]:
            if row.quantity not in outcome.values:
                failures.append(f"{outcome.bench} at {outcome.crossing}: no figure {row.quantity} was printed")
                continue
            value = worst(outcome.values[row.quantity], row)
            if outcome.verdicts.get(row.name) == "not measured":
                failures.append(f"{outcome.bench} at {outcome.crossing}: signoff measured no {row.name}")
                continue
            if row.name in outcome.verdicts:
                verdict = outcome.verdicts[row.name].replace(" on the schematic", "")
            else:
                verdict = ("met" if row.within(value) else "missed") + " (nominal)" * (row.statistic != "worst")
            results.append([outcome.crossing, condition(corners[outcome.crossing]), outcome.bench,
                            f"{outcome.bench}.{row.quantity}", f"{value:.4g} {row.unit}", f"{row.limit} ({row.name})", verdict, outcome.netlist])

    misses = [line for line in results if line[6].startswith("missed")]
    text = [
        "Crossings",
        "=========",
        "",
        "The corners of the specification pair slow transistors with cold and fast ones with hot. "
        "The crossings below pair them the other way, and set the passive corner against the "
        "transistors, so that a block which only works at the paired corners is found before the "
        "corners count as closed. Each block's shortest bench is run once at each crossing and at "
        "the sign-off corner ss_cold, at exactly the crossing's own temperature and supply.",
        "",
        "These runs are not part of CI. They are made with ``signoff sim`` on "
        "benches/crossings.toml, which includes the macro's sign-off configuration and adds the "
        "crossing corners. This page is written by tools/crossings.py, and you can repeat the runs "
        "with the command below. The output of each run is kept in build/crossings/, one log a "
        "bench and crossing (for example build/crossings/write_slow_hot.log).",
        "",
        ".. code-block:: sh",
        "",
        f"   {command}",
        "",
        "Every figure is a nominal run without mismatch. The netlist column says which of the "
        "bench's cells signoff simulated from their extracted layout, and that the others were "
        "simulated from their schematics. The read "
        "margin limit of the specification is on the mean - 3 sigma of mismatch samples, so the "
        "nominal snm figure is compared with it here only as a first look, and its verdict is "
        "marked nominal. Every other result is signoff's own verdict on the specification's row "
        "at that crossing.",
        "",
        "Benches",
        "-------",
        "",
        *table_lines(["Bench", "Blocks"], [[name, blocks] for name, blocks in BENCHES.items()]),
        "",
        "Results",
        "-------",
        "",
        *table_lines(["Crossing", "Condition", "Bench", "Figure", "Value", "Limit", "Result", "Netlist"], results),
        "",
    ]
    if misses:
        text += ["The following rows were missed:", ""]
        text += [f"- {line[3]} at {line[0]}: {line[4]}, limit {line[5]}" for line in misses]
    elif failures:
        text += ["Every row that was measured was met."]
    else:
        text += ["Every row was met at every crossing."]
    text.append("")
    if failures:
        text += ["The following runs gave no figure, so their rows are neither met nor missed:", ""]
        text += [f"- {line}" for line in failures]
    else:
        text += ["Every run gave its figures."]
    text.append("")
    REPORT.write_text("\n".join(text))
    return results, misses, failures


def worst_text(numbers):
    return f"{numbers[0]:.4g}" if len(numbers) == 1 else f"{min(numbers):.4g}..{max(numbers):.4g}"


def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossings of the specification's ranges.")
    parser.add_argument("--out", default="build/crossings", help="folder for signoff's runs")
    parser.add_argument("--parallel", type=int, default=2, choices=(1, 2), help="runs at once")
    args = parser.parse_args()

    # read the corners and rows
    settings = load(CONFIG)
    corners = {corner["name"]: corner for corner in settings.get("corner", [])}
    if missing := [name for name in CROSSINGS if name not in corners]:
        sys.exit(f"crossings: {CONFIG} has no corner {', '.join(missing)}")
    rows = rows_of(settings, BENCHES)
    if absent := [bench for bench in BENCHES if not any(row.bench == bench for row in rows)]:
        sys.exit(f"crossings: no row uses bench {', '.join(absent)}")
    (ROOT / args.out).mkdir(parents=True, exist_ok=True)

    # run the longest bench first, two at a time at most
    jobs = [(bench, crossing) for bench in ("read", "write", "nbl", "snm") for crossing in CROSSINGS]
    outcomes = []
    print(f"crossings: {len(jobs)} runs, {args.parallel} at a time")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
        started = {pool.submit(run, bench, crossing, corners[crossing], args.out): (bench, crossing) for bench, crossing in jobs}
        for future in concurrent.futures.as_completed(started):
            outcome = future.result()
            outcomes.append(outcome)
            state = outcome.fault or ", ".join(f"{name}={worst_text(numbers)}" for name, numbers in outcome.values.items())
            print(f"crossings: {len(outcomes)}/{len(jobs)} {outcome.bench} at {outcome.crossing}: {state}", flush=True)

    # write the report in a fixed order
    order = {job: index for index, job in enumerate((bench, crossing) for crossing in CROSSINGS for bench in BENCHES)}
    outcomes.sort(key=lambda outcome: order[(outcome.bench, outcome.crossing)])
    results, misses, failures = report(outcomes, rows, corners, "make crossings")
    print(f"crossings: {len(results)} figures, {len(misses)} missed, {len(failures)} runs without a figure; "
          f"written to {REPORT.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
