"""Model records"""

import argparse
import json
import math
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.stats import norm

from .mismatch import ARRAY_BITS, CELLS, SEED, SPREAD_SIGMAS, failure

ROOT = Path(__file__).resolve().parent.parent
SIGMAS = (4.0, 4.5, 5.0, 5.5, 6.0)
CODES = range(8)
POOLED = "model/pooled_records.toml"
WORST_WRITE_ROW = "headroom_worst_point"
WINDOW_TOLERANCE_NS = 0.1


def configuration(config):
    """Tables of a configuration and of the files that it includes, in their order."""
    tables = []
    pending = [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop(0).read_text())
        tables.append(data)
        include = data.get("include", [])
        pending += [ROOT / path for path in ([include] if isinstance(include, str) else include)]
    return tables


def title(corner, at):
    """A point's name in the tables, the corner and any conditions of its own."""
    parts = [f"{at['vdd']:g} V"] if "vdd" in at else []
    parts += [f"{at['temp']:g} C"] if "temp" in at else []
    parts += [f"{key}={value}" for key, value in at.items() if key not in ("vdd", "temp")]
    return f"{corner} at {', '.join(parts)}" if parts else corner


def points(config):
    """Every locked corner, then the worst write point of the project's own row."""
    tables = configuration(config)
    names = [corner["name"] for data in tables for corner in data.get("corner", [])]
    if not names:
        raise SystemExit(f"records: {config} and its includes name no corner")
    found = [row for data in tables for row in data.get("spec", []) if row.get("name") == WORST_WRITE_ROW]
    if len(found) != 1 or len(found[0].get("corners", [])) != 1 or not found[0].get("at"):
        raise SystemExit(f"records: {config} holds no single row {WORST_WRITE_ROW} with one corner and an at")
    corner, at = found[0]["corners"][0], found[0]["at"]
    worst = {"name": f"{corner}_" + "_".join(f"{key}_{value:g}" for key, value in sorted(at.items())),
             "corner": corner, "at": at, "title": title(corner, at)}
    return [{"name": name, "corner": name, "at": {}, "title": name} for name in names] + [worst]


def pooled(path):
    """Pooled transistor records of the write headroom, one entry a point."""
    entries = tomllib.loads((ROOT / path).read_text()).get("point", [])
    keys = ("corner", "source", "nbl_en_fall_ns", "samples", "mean_mv", "sigma_mv", "fighting")
    for entry in entries:
        missing = [key for key in keys if key not in entry]
        if missing:
            raise SystemExit(f"records: a point of {path} gives no {', '.join(missing)}")
        entry.setdefault("at", {})
    return entries


def run_point(config, point, out):
    """One signoff run of the model bench at one point, and the record that the bench left."""
    folder = out / point["name"]
    command = ["signoff", "sim", str(config), "model", "--corner", point["corner"], "--out", str(folder)]
    command += [word for key, value in point["at"].items() for word in ("--at", f"{key}={value}")]
    print(f"records: {point['title']} started", flush=True)
    start = time.monotonic()
    log = out / f"{point['name']}.log"
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    found = sorted((folder / "spec" / "model").glob("*/model.json"))
    result = point | {"command": " ".join(command), "folder": folder, "log": log, "seconds": seconds}
    if done.returncode != 0 or len(found) != 1:
        print(f"records: {point['title']} failed after {seconds:.0f} s, see {log}", flush=True)
        failed = f"exit code {done.returncode}" if done.returncode else f"{len(found)} model.json written"
        return result | {"failed": failed}
    print(f"records: {point['title']} done in {seconds:.0f} s", flush=True)
    return result | {"record": json.loads(found[0].read_text())}


def comparison(entries, results, run):
    """Rows of the model's write failure against the Gaussian fit to each pooled record, and their notes."""
    rows, notes = [], []
    for entry in entries:
        point = title(entry["corner"], entry["at"])
        match = [result for result in results if result["corner"] == entry["corner"] and result["at"] == entry["at"]]
        record_log, _ = failure(entry["mean_mv"], entry["sigma_mv"])
        share = 100 * entry["fighting"] / entry["samples"]
        fit = [point, str(entry["samples"]), f"{entry['mean_mv']:.1f}", f"{entry['sigma_mv']:.1f}",
               f"{share:.1f}", probability(record_log)]
        if not match or "record" not in match[0]:
            rows.append(fit + ["no model run"] * 6)
            continue
        figures, spread = match[0]["record"]["figures"], match[0]["record"]["spread"]
        model_log = spread["write_log_cell"]
        rows.append(fit + [f"{1000 * spread['write_mean']:.1f}", f"{1000 * spread['write_sigma']:.1f}",
                           f"{100 * spread['fighting_share']:.1f}", probability(model_log),
                           f"{model_log - record_log:+.1f}", f"{entry['source']}, and model, {run[match[0]['name']]}"])
        window = figures.get("nbl_off_ns")
        if window is None or abs(window - entry["nbl_en_fall_ns"]) > WINDOW_TOLERANCE_NS:
            shown = "no boost window" if window is None else f"nbl_en falling at {window:.2f} ns"
            notes.append(f"The records at {point} were taken with nbl_en falling at {entry['nbl_en_fall_ns']:g} ns, "
                         f"and the model run has {shown}, so that row compares two designs until the records "
                         "are taken again.")
    return rows, notes


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def probability(log10):
    """A probability given as its log10, written plainly down to 1e-300."""
    if log10 < -300:
        return f"1e{log10:.0f}"
    return f"{10 ** log10:.2g}"


def array_fail(sigmas, bits=ARRAY_BITS):
    """Array failure probability of a margin at exactly this many sigma, as log10."""
    log_cell = norm.logsf(sigmas)
    return math.log10(-math.expm1(bits * math.log1p(-math.exp(log_cell))))


def document(config, results, entries, source):
    """The records page."""
    good = [result for result in results if "record" in result]
    run = {result["name"]: f"``{result['folder'].relative_to(ROOT)}``" for result in results}
    text = [
        ".. Generated by model/records.py (make model-records) from its own runs. Do not edit it by hand;",
        "   run the command again instead.",
        "",
        "Model records",
        "=============",
        "",
        "The numpy and scipy model of the macro (model/) predicts the extended write margin, the boost "
        "level and the failure probability under mismatch from short block runs at each corner. This page "
        "holds the model's figures that are too long to print in CI: the boost level at every code, the "
        "tails of the write headroom and the read margin from 4 to 6 sigma, and the write failure against "
        "the pooled transistor records. Every figure on this page is a model figure, except the transistor "
        "margin and the transistor level, which the model bench takes from the far slice (extracted bitcell, "
        "schematic periphery) for comparison, and the pooled records.",
        "",
        "You can repeat the records with the command below. It runs the model bench once at every corner and "
        "at the worst write point of the PVT grid, two runs at a time, and rewrites this page. The pooled "
        f"records come from {source}, which you update when the records are taken again (or give another "
        "file with ``--pooled``).",
        "",
        ".. code-block:: sh",
        "",
        "   make model-records",
        "",
        "Runs",
        "----",
        "",
        f"Each point is one run of ``signoff sim {config} model --corner CORNER --out FOLDER``, with "
        f"``--at vdd=... --at temp=...`` at the worst write point (the point of row {WORST_WRITE_ROW}). The "
        "folder keeps every block deck and its log, and model.json with the parameters behind the figures below.",
        "",
    ]
    rows = []
    for result in results:
        state = f"failed ({result['failed']})" if "failed" in result else "done"
        rows.append([result["title"], run[result["name"]], f"{result['seconds']:.0f}", state])
    text += [table(["Point", "Run folder", "Wall time (s)", "Result"], rows), ""]

    # margin against transistors
    text += ["Extended write margin", "---------------------", "",
             "The model margin is the highest bitline level at the write driver that still writes the far cell "
             "within its wordline pulse. Its branch says whether the footer-held level writes the cell (flat) "
             "or the boost is needed (boosted). The specification allows 40 mV between the model and the "
             "transistors.", ""]
    rows = []
    for result in good:
        figures, record = result["record"]["figures"], result["record"]
        rows.append([result["title"], record["branch"], f"{figures['ewm_mv']:.1f}", f"{figures['transistor_ewm_mv']:.1f}",
                     f"{figures['ewm_error_mv']:.1f}",
                     f"model, and far slice with extracted bitcell and schematic periphery, {run[result['name']]}"])
    text += [table(["Point", "Branch", "Model (mV)", "Transistors (mV)", "Error (mV)", "Source"], rows), ""]

    # boost level against transistors
    text += ["Boost level", "-----------", "",
             "The boost level is the lowest bitline level at the write driver while the far wordline is on, "
             "with the boost supply at the corner's own supply. When the footers turn off, nvss floats on the "
             "bank and the written column. The plates then step it down by their share of the total "
             "capacitance, and every current into the bitline lifts it again, dV/dt = (I_cell + 15 I_leak) / "
             "C_total. The footers' own turn-off steps nvss by a few mV before the plates move. I_cell is the "
             "far cell's own current from a block run of that cell, the current of a cell that still holds its 1 "
             "until it flips and that of a written cell after it. The cell flips at its time behind the "
             "footer-held write path (block held), or after the plate edge by the passage law of the stepped "
             "flips. The level at the driver sits I_cell R_driver above nvss. Code 0 keeps the footers on, so "
             "it holds the pre-boost level until the cell flips, and ground after it. The boost window is read "
             "from benches/phases.spice through the boost block, which gives the footers' turn-off and return.",
             "",
             "The far slice's level is the lowest bitline level at the driver between the far wordline's 50% "
             "rise and fall, at the default code, with the far cell written to 0 from 1. The model bench takes "
             "it in the same run as the transistor margin. The project allows 30 mV between the two.", ""]
    rows = []
    for result in good:
        figures = result["record"]["figures"]
        rows.append([result["title"], str(result["record"]["code_default"]), f"{figures['boost_default_mv']:.1f}",
                     f"{figures['transistor_level_mv']:.1f}", f"{figures['level_error_mv']:.1f}",
                     f"model, and far slice with extracted bitcell and schematic periphery, {run[result['name']]}"])
    text += [table(["Point", "Default code", "Model (mV)", "Transistors (mV)", "Error (mV)", "Source"], rows), ""]

    # boost level at every code
    text += ["The tables below give the lowest level at every code, and the level as the footers return at "
             "the end of the boost window. A cell that is not written by then has lifted the floating bitline "
             "with its whole fight, so that level can end well above ground at the weak codes.", ""]
    header = ["Point", "Default code"] + [f"Code {code} (mV)" for code in CODES] + ["Source"]
    for key, heading in (("boost_peak", "Lowest level while the far wordline is on, model:"),
                         ("boost_end", "Level as the footers return, model:")):
        rows = [[result["title"], str(result["record"]["code_default"])]
                + [f"{1000 * level:.0f}" for level in result["record"][key]] + [f"model, {run[result['name']]}"]
                for result in good]
        text += [heading, "", table(header, rows), ""]

    # mismatch spread
    text += ["Failure probability under mismatch", "----------------------------------", "",
             f"The spread comes from {CELLS} bitcells in one deck, each with its own mismatch draw from the kit's "
             f"mismatch section of the corner's MOS models, seed {SEED}. Each draw's static write trip, against "
             "the nominal cell's, gives its shift, and the shifts give a Gaussian spread of the trip. A far cell "
             "with a shifted trip has its flip laws moved by the shift, while its currents at a given bitline "
             "level stay the nominal cell's. Its held-level margin then moves with the trip. A cell that the "
             "pre-boost level no longer writes takes the boosted margin instead, and a cell that is still "
             "fighting when the footers let go lifts its own boost level by its fight. The fight shift is the "
             "shift below which a cell has not flipped behind the footer-held write path (block held, the far "
             "cell's trip moved by a series source) when the footers turn off.",
             "",
             f"The write headroom is that margin minus that level at the default code. Its mean and sigma are "
             f"taken over the Gaussian spread of the trip, out to {SPREAD_SIGMAS:g} sigma, so that the share of "
             "cells still fighting at fire enters them as it would in a large pooled draw. The read margin is the "
             "read static noise margin of each cell's butterfly at the corner's own supply (1.32 V at ff_hot), "
             "with the mean and sigma of the draws. Both are untrimmed. A cell fails with the Gaussian tail "
             f"Phi(-mean/sigma), and the {ARRAY_BITS}-bit array with 1 - (1 - P_cell)^{ARRAY_BITS}. Note that "
             f"a sigma from {CELLS} draws is known to about {100 / math.sqrt(2 * (CELLS - 1)):.0f}% (one standard "
             "error), and the tail beyond 4 sigma is the Gaussian extrapolation, not a count. The Gaussian fit is "
             "the statistic of the sign-off's 3-sigma rows and of the pooled records, although the headroom's "
             "own tail, with the fighting cells, is not Gaussian.", ""]
    rows = []
    for result in good:
        spread = result["record"]["spread"]
        for name, heading in (("write", "Write headroom"), ("read", "Read margin")):
            mean, sigma = 1000 * spread[f"{name}_mean"], 1000 * spread[f"{name}_sigma"]
            fighting = f"{100 * spread['fighting_share']:.1f}" if name == "write" else ""
            rows.append([result["title"], heading, f"{mean:.1f}", f"{sigma:.1f}", f"{mean / sigma:.2f}", fighting,
                         probability(spread[f"{name}_log_cell"]), probability(spread[f"{name}_log_array"]),
                         f"model, {run[result['name']]}"])
    text += [table(["Point", "Figure", "Mean (mV)", "Sigma (mV)", "Sigma reached", "Fighting at fire (%)",
                    "P cell", "P array", "Source"], rows), ""]

    # write failure against the pooled records
    text += ["Write failure against the pooled transistor records", "---------------------------------------------------", "",
             f"The pooled records (from {source}) are far-slice runs of the ewm bench under mismatch at the points "
             "below. Their failure probability is the Gaussian fit to their headroom, as the model's is, and the "
             "last columns give the model's own figures at the same point. The records count the cells still "
             "fighting when the bank fires, and the model gives the share of cells whose trip shift lies below "
             "the fight shift. The difference is given in decades of the cell's failure probability, model minus "
             "records.", ""]
    rows, notes = comparison(entries, results, run)
    text += [table(["Point", "Samples", "Records mean (mV)", "Records sigma (mV)", "Records fighting (%)",
                    "Records P cell", "Model mean (mV)", "Model sigma (mV)", "Model fighting (%)", "Model P cell",
                    "Decades", "Source"], rows), ""]
    text += [" ".join(notes), ""] if notes else []

    # margin left at 4 to 6 sigma
    text += ["Tails from 4 to 6 sigma", "-----------------------", "",
             "The margin left at k sigma is mean - k sigma. A margin that stays positive at k sigma gives an "
             f"array failure probability below the one of that column, 1 - (1 - Phi(-k))^{ARRAY_BITS}:", ""]
    text += [table(["k"] + [f"{sigmas:g}" for sigmas in SIGMAS],
                   [["P array"] + [probability(array_fail(sigmas)) for sigmas in SIGMAS]]), ""]
    rows = []
    for result in good:
        spread = result["record"]["spread"]
        for name, heading in (("write", "Write headroom"), ("read", "Read margin")):
            mean, sigma = 1000 * spread[f"{name}_mean"], 1000 * spread[f"{name}_sigma"]
            rows.append([result["title"], heading] + [f"{mean - sigmas * sigma:.1f}" for sigmas in SIGMAS]
                        + [f"model, {run[result['name']]}"])
    text += ["Margin left at k sigma (mV), model:", "",
             table(["Point", "Figure"] + [f"{sigmas:g} sigma" for sigmas in SIGMAS] + ["Source"], rows), ""]

    failed = [result for result in results if "failed" in result]
    if failed:
        text += ["Failed runs", "-----------", "",
                 "These points gave no figures. Their logs are kept beside the run folders:", ""]
        text += [f"- {result['title']}: {result['failed']}, ``{result['log'].relative_to(ROOT)}``" for result in failed]
        text += [""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Model records at every corner and at the worst write point")
    parser.add_argument("--config", default="signoff/gaiter_bitline.toml")
    parser.add_argument("--pooled", default=POOLED, help="pooled transistor records to compare with")
    parser.add_argument("--out", default="build/records/model")
    parser.add_argument("--doc", default="doc/model_records.rst")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    entries = pooled(arguments.pooled)
    todo = points(arguments.config)
    print(f"records: {len(todo)} points, {arguments.jobs} at a time, under {arguments.out}", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda point: run_point(arguments.config, point, out), todo))

    # write the page, failures too
    (ROOT / arguments.doc).write_text(document(arguments.config, results, entries, arguments.pooled))
    failed = [result["title"] for result in results if "failed" in result]
    print(f"records: wrote {arguments.doc}" + (f", failed at {', '.join(failed)}" if failed else ""), flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
