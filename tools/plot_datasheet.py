#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/records.toml"
CORNERS = ["tt", "ss_cold", "sf_cold", "ff_hot", "fs_hot"]
CODES = range(8)
DPI = 80
STAMP = {"Software": "tools/plot_datasheet.py (make plots)"}
NODES = {
    "v(xslice.wl15_15)": "far wordline",
    "v(bl)": "written bitline at the driver",
    "v(xslice.nvss)": "nvss",
    "v(xslice.xcell15_15.q)": "far cell q",
    "v(xslice.xcell15_15.qb)": "far cell qb",
}
WAVES = {
    "write": ("sf_cold", "sf_cold_temp_125", "Far-cell write at the default code, sf_cold, 125 C"),
    "nbl": ("ff_hot", "ff_hot", "Code 7, ff_hot"),
}
PLOTS = ["write", "nbl", "butterfly", "code", "ewm", "read"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def progress(text):
    print(f"plot: {text}", flush=True)


def fail(text):
    sys.exit(f"plot: error: {text}")


class Runs:
    """signoff sim runs of one configuration, each in its own folder."""

    def __init__(self, config, folder, cores):
        self.config = config
        self.folder = folder
        self.cores = cores
        self.benches = set()
        pending = [config]
        while pending:
            listed = tomllib.loads((ROOT / pending.pop()).read_text())
            self.benches |= {bench["name"] for bench in listed.get("bench", [])}
            included = listed.get("include", [])
            pending += [included] if isinstance(included, str) else included
        self.model_points = {}
        self.levels = {}

    def sim(self, bench, corners, label=None, at=None):
        """Run one bench and return its figures by point, from the summary lines that signoff prints."""
        if bench not in self.benches:
            fail(f"{self.config} has no bench '{bench}'")
        out = self.folder / (label or bench)
        command = ["signoff", "sim", self.config, bench, "--corner", ",".join(corners),
                   "-j", str(self.cores), "--out", str(out)]
        if at:
            command += ["--at", at]
        progress(f"signoff sim {bench} at {', '.join(corners)}{' with ' + at if at else ''}, into {shown(out)}")
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = done.stdout + done.stderr
        points = {}
        for line in text.splitlines():
            found = re.match(rf"^{re.escape(bench)} (\S+(?: \S+=\S+)*): (.*)$", line)
            if not found:
                continue
            words = re.sub(r" and \d+ more$", "", found[2]).split(", ")
            pairs = [re.fullmatch(r"(\w+)=(\S+)", word) for word in words]
            if not all(pairs):
                fail(f"{bench} {found[1]} failed: {found[2]}\n{text[-3000:]}")

            # A name printed more than once shows as a range, and is not taken.
            points[found[1]] = {pair[1]: float(pair[2]) if re.fullmatch(NUMBER, pair[2]) else None for pair in pairs}
        for line in text.splitlines():
            if line.startswith("row "):
                progress(f"  {line}")

        # A row not met also ends signoff sim with 1, and its figures are still plotted.
        if done.returncode and not points:
            fail(f"signoff sim {bench} failed (exit code {done.returncode})\n{text[-3000:]}")
        progress(f"  {bench} done in {time.monotonic() - start:.0f} s, exit code {done.returncode}")
        return out, points

    def figure(self, points, point, name):
        if point not in points or name not in points[point]:
            fail(f"no figure {name} at {point} (points: {', '.join(points) or 'none'})")
        value = points[point][name]
        if value is None or not math.isfinite(value):
            fail(f"the figure {name} at {point} is {value}")
        return value


def shown(path):
    return os.path.relpath(path, ROOT)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata=STAMP)
    plt.close(figure)
    progress(f"wrote {shown(out)}")


def default_code():
    found = re.search(r"\.param\s+code_default\s*=\s*(\d+)", (ROOT / "benches" / "design.spice").read_text())
    if not found:
        fail("benches/design.spice sets no code_default")
    return int(found[1])


# waveforms of the write and nbl benches

def waveform(runs, bench, scratch):
    """Rerun the bench's deck with the plotted nodes saved."""
    corner, folder_name, _ = WAVES[bench]
    out, _ = runs.sim(bench, [corner])
    source = out / "spec" / bench / folder_name
    if not (source / "run.sp").is_file():
        fail(f"signoff left no deck in {source}")
    deck = (source / "run.sp").read_text()
    nodes = " ".join(NODES)

    # save the plotted nodes and write them out after the run
    deck = re.sub(r"(?im)^\.save .*$", "", deck)
    deck = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck)
    deck = deck.replace("\n.end\n", f"\n.control\nsave {nodes}\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata wave.txt {nodes}\n.endc\n.end\n")
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / "wave.txt").unlink(missing_ok=True)
    (scratch / "cells.spice").write_text((source / "cells.spice").read_text())
    (scratch / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    progress(f"rerunning the {bench} deck with its nodes saved, in {shown(scratch)}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment, capture_output=True, text=True)
    if done.returncode or not (scratch / "wave.txt").is_file():
        fail(f"ngspice failed in {scratch}\n{done.stdout[-2000:]}")
    return scratch / "wave.txt"


def plot_waveform(runs, bench, out):
    path = waveform(runs, bench, runs.folder / f"{bench}_wave")
    with open(path) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for column, name in enumerate(names[1:], start=1):
        axis.plot(table[:, 0] * 1e9, table[:, column], label=NODES.get(name.lower(), name), linewidth=1)
    axis.set_xlabel("time from the clock edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"{WAVES[bench][2]} ({bench} run, extracted bitcell)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    save(figure, out / f"{bench}_{WAVES[bench][0]}.png")


# butterfly curves

def read_curve(path):
    if not path.is_file():
        fail(f"the butterfly run wrote no {path.name}")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        table = np.atleast_2d(np.loadtxt(handle))
    if "v(xc.q)" not in names or "v(xc.qb)" not in names or len(table) < 100:
        fail(f"{path} holds no full sweep of v(xc.q) and v(xc.qb)")
    return table[:, names.index("v(xc.q)")], table[:, names.index("v(xc.qb)")]


def lobes(forced_q, forced_qb):
    """Largest square in each lobe, from the gap in q + qb between the curves at equal q - qb.

    This is the snm bench's diagonal measure."""
    curves = []
    for q, qb in (forced_q, forced_qb):
        offset, total = q - qb, q + qb
        order = np.argsort(offset)
        curves.append((offset[order], total[order]))
    low = max(curves[0][0][0], curves[1][0][0])
    high = min(curves[0][0][-1], curves[1][0][-1])
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, *curves[0]) - np.interp(grid, *curves[1])

    # the metastable point is the one crossing from positive to negative, the stable points rise
    falling = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0] + 1
    rising = np.nonzero((gap[:-1] <= 0) & (gap[1:] > 0))[0] + 1
    if len(falling) != 1:
        return []
    middle = falling[0]
    before = rising[rising < middle]
    after = rising[rising > middle]
    spans = [(before[-1] if len(before) else 0, middle), (middle, after[0] if len(after) else len(grid))]
    squares = []
    for start, stop in spans:
        peak = start + int(np.argmax(np.abs(gap[start:stop])))
        side = abs(gap[peak]) / 2
        corner_q = (grid[peak] + min(np.interp(grid[peak], *curves[0]), np.interp(grid[peak], *curves[1]))) / 2
        squares.append((side, corner_q, corner_q - grid[peak]))
    return squares


def plot_butterfly(runs, out):
    folder, points = runs.sim("butterfly", ["fs_hot"], at="vdd=1.08")
    found = sorted((folder / "spec" / "butterfly").glob("fs_hot*"))
    if len(found) != 1:
        fail(f"expected one butterfly run folder under {folder}, found {len(found)}")
    figure, axis = plt.subplots(figsize=(4.8, 4.8))
    notes = []
    for state, color in (("hold", "tab:blue"), ("read", "tab:red")):
        forced_q = read_curve(found[0] / f"butterfly_{state}_q.txt")
        forced_qb = read_curve(found[0] / f"butterfly_{state}_qb.txt")
        axis.plot(*forced_q, color=color, linewidth=1, label=f"{state}, qb against forced q")
        axis.plot(*forced_qb, color=color, linewidth=1, linestyle="--", label=f"{state}, q against forced qb")
        squares = lobes(forced_q, forced_qb)
        if len(squares) != 2:
            fail(f"the {state} curves do not form two lobes")
        for side, corner_q, corner_qb in squares:
            axis.add_patch(plt.Rectangle((corner_q, corner_qb), side, side, fill=False, color=color, linewidth=0.6))
        margin = 1000 * min(side for side, _, _ in squares)
        progress(f"butterfly {state}: lobes {1000 * squares[0][0]:.1f} and {1000 * squares[1][0]:.1f} mV, margin {margin:.1f} mV")
        notes.append(f"{state} {margin:.0f} mV")
    low = runs.figure(points, "fs_hot vdd=1.08", "read_low_mv")
    progress(f"butterfly read: low node at {low:.1f} mV with the other at the supply")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Bitcell butterfly, fs_hot, 1.08 V, nominal\n"
                   f"butterfly run, extracted bitcell. Squares: {', '.join(notes)}", fontsize=9)
    save(figure, out / "butterfly_fs_hot.png")


# boost levels against code

def model_levels(run, corner, scratch):
    """Model level at every code, from the model run's record, else from the model package's block
    runs repeated on that run's netlists."""
    folder = run / "spec" / "model" / corner
    record = folder / "model.json"
    if record.is_file():
        peaks = json.loads(record.read_text()).get("boost_peak", [])
        if len(peaks) != len(CODES) or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in peaks):
            fail(f"{record} holds no level for each of the {len(CODES)} codes")
        progress(f"  model {corner}: levels from {shown(record)}")
        return [1000 * value for value in peaks]

    sys.path.insert(0, str(ROOT))
    from model import boost, fit
    from model.spice import Corner

    progress(f"  model {corner}: the run left no model.json, so its block runs are repeated")
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            fail(f"the model run left no {name} in {folder}")
    values = {"SIGNOFF_CORNER": corner, "SIGNOFF_HEADER": str(folder / "header.spice"),
              "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(scratch)}
    header = (folder / "header.spice").read_text()
    for key, pattern in (("SIGNOFF_VDD", r"\.param\s+vdd\s*=\s*(\S+)"), ("SIGNOFF_TEMP", r"\.temp\s+(\S+)")):
        found = re.search(pattern, header)
        if not found:
            fail(f"{folder / 'header.spice'} holds no {pattern}")
        values[key] = found[1]
    scratch.mkdir(parents=True, exist_ok=True)
    params = fit.gather(Corner(values), lambda text: progress(f"  model {corner}: {text}"))
    vdd = float(values["SIGNOFF_VDD"])
    return [1000 * boost.boost_level(code, vdd, params)[0] for code in CODES]


def plot_code(runs, out, model_run):
    code = default_code()
    _, points = runs.sim("code_levels", CORNERS)
    transistor = {corner: [runs.figure(points, corner, f"level{step}") for step in CODES] for corner in CORNERS}
    model = {}
    for corner in CORNERS:
        model[corner] = model_levels(model_run, corner, runs.folder / "model_levels" / corner)

        # check against the level that the model bench printed in its own run
        printed = runs.figure(runs.model_points, corner, "boost_default_mv")
        if abs(model[corner][code] - printed) > 1e-4 * abs(printed) + 0.01:
            fail(f"the model level at code {code}, {corner}, is {model[corner][code]:.3f} mV here and {printed} mV in the model run")
        progress(f"code levels {corner}: transistor " + " ".join(f"{value:.1f}" for value in transistor[corner])
                 + ", model " + " ".join(f"{value:.1f}" for value in model[corner]))
    runs.levels = transistor

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        axis.plot(CODES, transistor[corner], "o", color=color, markersize=4, label=f"{corner}, far slice")
        axis.plot(CODES, model[corner], "-", color=color, linewidth=1, label=f"{corner}, model")
    axis.axhline(-350, color="black", linewidth=0.8, linestyle=":", label="floor limit at code 7")
    axis.axvline(code, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel(f"boost code (default {code})")
    axis.set_ylabel("lowest bitline level (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    axis.set_title("Bitline low level, nominal. Points: code_levels run (extracted bitcell,\n"
                   "schematic periphery). Lines: model package on the model run's block runs", fontsize=8)
    save(figure, out / "nbl_code.png")


# write margin and headroom by corner

def plot_ewm(runs, out):
    code = default_code()
    if not runs.levels:
        fail("the transistor headroom needs the code_levels run (plot 'code')")
    margins = {"model": [], "far slice": []}
    headroom = {"model": [], "far slice": []}
    for corner in CORNERS:
        model_margin = runs.figure(runs.model_points, corner, "ewm_mv")
        slice_margin = runs.figure(runs.model_points, corner, "transistor_ewm_mv")
        model_level = runs.figure(runs.model_points, corner, "boost_default_mv")
        slice_level = runs.levels[corner][code]
        margins["model"].append(model_margin)
        margins["far slice"].append(slice_margin)
        headroom["model"].append(model_margin - model_level)
        headroom["far slice"].append(slice_margin - slice_level)
        progress(f"ewm {corner}: margin model {model_margin:.1f}, far slice {slice_margin:.1f} mV; "
                 f"headroom model {model_margin - model_level:.1f}, far slice {slice_margin - slice_level:.1f} mV")

    figure, axes = plt.subplots(1, 2, figsize=(7.6, 3.6))
    positions = np.arange(len(CORNERS))
    panels = ((axes[0], margins, "Extended write margin"), (axes[1], headroom, f"NBL headroom, margin minus the code-{code} level"))
    for axis, values, label in panels:
        for shift, (source, numbers) in zip((-0.2, 0.2), values.items()):
            bars = axis.bar(positions + shift, numbers, 0.4, label=source)
            axis.bar_label(bars, fmt="%.0f", fontsize=6)
        axis.set_xticks(positions, CORNERS, fontsize=7)
        axis.set_ylabel("mV")
        axis.set_title(label, fontsize=8)
        axis.axhline(0, color="black", linewidth=0.6)
        axis.grid(alpha=0.3, axis="y")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    figure.suptitle("Nominal, every corner. Margins of the model and the far slice: model run. Far-slice level: code_levels run.\n"
                    "Far slice: extracted bitcell, schematic periphery", fontsize=8)
    save(figure, out / "ewm_corners.png")


# read access by corner

def plot_read(runs, out):
    _, points = runs.sim("read", CORNERS)
    temps = (-40, 125)
    access = {temp: [runs.figure(points, f"{corner} temp={temp}", "access_ns") for corner in CORNERS] for temp in temps}
    for index, corner in enumerate(CORNERS):
        progress(f"read {corner}: {access[-40][index]:.3f} ns at -40 C, {access[125][index]:.3f} ns at 125 C")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    positions = np.arange(len(CORNERS))
    for shift, temp in zip((-0.2, 0.2), temps):
        bars = axis.bar(positions + shift, access[temp], 0.4, label=f"{temp} C")
        axis.bar_label(bars, fmt="%.2f", fontsize=6)
    axis.axhline(4.5, color="black", linewidth=0.8, linestyle=":", label="limit")
    axis.set_xticks(positions, CORNERS)
    axis.set_ylabel("clock edge to valid dout (ns)")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("Read access, far word and bit, nominal (read run, read slice:\n"
                   "extracted bitcell, schematic periphery)", fontsize=9)
    save(figure, out / "read_access.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    parser.add_argument("--out", default=ROOT / "doc" / "plots", type=pathlib.Path)
    parser.add_argument("--runs", default=ROOT / "build" / "plots", type=pathlib.Path, help="folder for the runs")
    parser.add_argument("--only", help=f"plots with commas between them, from {', '.join(PLOTS)}")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for each signoff sim")
    args = parser.parse_args()
    chosen = PLOTS if args.only is None else args.only.split(",")
    if unknown := set(chosen) - set(PLOTS):
        fail(f"unknown plots {', '.join(sorted(unknown))}; there are {', '.join(PLOTS)}")
    if "ewm" in chosen and "code" not in chosen:
        fail("the ewm plot takes its far-slice levels from the code plot's run, so choose both")
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    runs = Runs(args.config, args.runs.resolve(), args.cores)
    start = time.monotonic()

    for bench in ("write", "nbl"):
        if bench in chosen:
            plot_waveform(runs, bench, args.out)
    if "butterfly" in chosen:
        plot_butterfly(runs, args.out)

    if "read" in chosen:
        plot_read(runs, args.out)

    # one model run serves the code and ewm plots
    if "code" in chosen:
        model_run, runs.model_points = runs.sim("model", CORNERS)
        plot_code(runs, args.out, model_run)
    if "ewm" in chosen:
        plot_ewm(runs, args.out)
    progress(f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
