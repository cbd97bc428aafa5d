#!/usr/bin/env python3
"""Pooled mismatch records of the NBL headroom"""

import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy.stats import norm

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/gaiter_bitline.toml"
OUT = ROOT / "build" / "records"
REPORT = ROOT / "doc" / "records.rst"

# Three draws that no design choice was made on, none of them the sign-off's own.
SEEDS = (21, 22, 23)
SAMPLES = 30
TARGET_MV = 110
STRONGEST = 7

# Every point names its supply and temperature, so that the rows that carry an at of their
# own run at the same point rather than once more at theirs.
# The widest bracket, so that every sample brackets whatever its margin.
WIDE = {"bracket_strong": -1, "bracket_weak": 1}


@dataclasses.dataclass
class Point:
    name: str
    corner: str
    at: dict
    title: str
    window: bool


POINTS = [
    Point("worst_point", "sf_cold", {"vdd": 1.32, "temp": 125}, "sf, 1.32 V, 125 C (sf_cold passives)", True),
    Point("ss_cold", "ss_cold", {"vdd": 1.08, "temp": -40}, "ss, 1.08 V, -40 C", True),
    Point("sf_cold", "sf_cold", {"vdd": 1.08, "temp": -40}, "sf, 1.08 V, -40 C", False),
]
READ = ("read_mv",)
READ_CORNER = "fs_hot"
READ_AT = {"vdd": 1.08, "temp": 125}
READ_TARGET_MV = 140
HEADROOM = ("margin_mv", "level_mv", "headroom_mv", "fire_q_mv", "fighting", "lift_mv", "cross_ns")
LIFT = ("fire_q_mv", "fighting", "lift_mv", "cross_ns")
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class RecordError(RuntimeError):
    pass


def progress(text):
    print(f"records: {text}", flush=True)


def folder(point, seed, code=None):
    tail = f"_code{code}" if code is not None else ""
    return OUT / f"{point.name}_seed{seed}{tail}"


def run(command):
    progress(" ".join(command))

    # A missed row leaves the exit status non-zero, so the samples' own figures are checked instead.
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=False)


def simulate(point, seed, cores, code=None):
    """One draw of the ewm bench, the full search, or the default-code run alone at a code"""
    at = dict(point.at)
    at.update(WIDE)
    if code is not None:
        at.update({"code_default": code, "search_tries": 1})
    command = ["signoff", "sim", CONFIG, "ewm", "--corner", point.corner, "--samples", str(SAMPLES),
               "--seed", str(seed), "-j", str(cores), "--out", str(folder(point, seed, code))]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    run(command)


def read_folder(seed):
    return OUT / f"read_{READ_CORNER}_seed{seed}"


def simulate_read(seed, cores):
    """One draw of the butterfly bench at the worst read point"""
    command = ["signoff", "sim", CONFIG, "snm", "--corner", READ_CORNER, "--samples", str(SAMPLES), "--seed",
               str(seed), "-j", str(cores), "--out", str(read_folder(seed))]
    for name, value in READ_AT.items():
        command += ["--at", f"{name}={value}"]
    run(command)


def read_samples(path, names, bench="ewm"):
    """Figures of every sample run under a folder"""
    runs = sorted(path.glob(f"spec/{bench}/*_sample_*"))
    if len(runs) != SAMPLES:
        raise RecordError(f"{path} holds {len(runs)} sample runs, not {SAMPLES}")
    samples = {}
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing")
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match and match[1] in names:
                found[match[1]] = float(match[2])
        missing = [name for name in names if name not in found]
        if missing:
            raise RecordError(f"{log} prints no {', '.join(missing)}")
        samples[int(SAMPLE.search(run.name)[1])] = found
    return samples


@dataclasses.dataclass
class Summary:
    label: str
    count: int
    mean: float
    sigma: float
    weakest: float
    weakest_sample: int
    fighting: int
    lift: float
    lift7: float
    cross: float

    @property
    def three_sigma(self):
        return self.mean - 3 * self.sigma

    @property
    def probability(self):
        # P(headroom < 0) of a Gaussian fit
        return float(norm.cdf(-self.mean / self.sigma))


def summarise(label, samples, code7):
    names = sorted(samples)
    headroom = np.array([samples[name]["headroom_mv"] for name in names])
    fighting = [name for name in names if samples[name]["fighting"] > 0.5]
    weakest = names[int(np.argmin(headroom))]

    # lift of the samples still fighting at fire, highest first, nan where none fights
    lift = max((samples[name]["lift_mv"] for name in fighting), default=math.nan)
    cross = min((samples[name]["cross_ns"] for name in fighting if samples[name]["lift_mv"] > 0), default=math.nan)
    fighting7 = [name for name in code7 if code7[name]["fighting"] > 0.5]
    lift7 = max((code7[name]["lift_mv"] for name in fighting7), default=math.nan)
    return Summary(label, len(names), float(headroom.mean()), float(headroom.std(ddof=1)), float(headroom.min()),
                   weakest, len(fighting), lift, lift7, cross)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def plain(value, digits=1):
    return "-" if math.isnan(value) else f"{value:.{digits}f}"


def read_record(label, samples):
    values = np.array([samples[name]["read_mv"] for name in sorted(samples)])
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return [label, len(values), f"{mean:.1f}", f"{sigma:.1f}", f"{mean - 3 * sigma:.1f}", f"{values.min():.1f}"]


def document(results, reads, commit):
    header = ["Point", "Draw", "Samples", "Mean (mV)", "Sigma (mV)", "Mean - 3 sigma (mV)", "Weakest (mV)",
              "Fighting at fire", "Lift, default code (mV)", "Lift, code 7 (mV)", "Gaussian P(fail)"]
    rows = []
    for point, summaries in results:
        for summary in summaries:
            lift7 = plain(summary.lift7) if point.window else "not run"
            rows.append([point.name, summary.label, summary.count, plain(summary.mean), plain(summary.sigma),
                         plain(summary.three_sigma), f"{summary.weakest:.1f} ({summary.weakest_sample})",
                         summary.fighting, plain(summary.lift), lift7, f"{summary.probability:.1e}"])
    points = "\n".join(f"- {point.name}: {point.title}" for point, _ in results)
    text = [
        "NBL headroom records",
        "====================",
        "",
        ".. Generated by tools/records.py (make records). Do not edit.",
        "",
        f"These are the pooled mismatch records of the NBL headroom at the default code, from the ewm bench on the "
        f"far slice (extracted bitcell, schematic periphery) at commit {commit}. Each draw is {SAMPLES} samples on "
        f"its own seed (sample folders carry the seed), and none of the seeds {', '.join(map(str, SEEDS))} is the "
        f"sign-off's. Every search runs the widest bracket. The target is {TARGET_MV} mV at mean - 3 sigma on "
        "each pool.",
        "",
        points,
        "",
        "A sample is fighting at fire when the far cell's low node is still above half the supply as the footers "
        "let go. The lift is the far bitline's highest point above its code-0 level, from its lowest point after "
        "fire until the footers are back on (their gate at 90% of the supply), for the samples fighting at fire "
        "(the highest of them). A negative lift means "
        "that the bitline stayed below the code-0 level. The code-7 lift comes from the default-code run alone "
        "with the code set to 7, on the same samples. The weakest sample is given with its seed and number.",
        "",
        table(header, rows),
        "",
        f"The read SNM records come from the butterfly bench at {READ_CORNER} (fs, 1.08 V, 125 C), the worst read "
        f"point of the grid, on the same seeds, against {READ_TARGET_MV} mV at mean - 3 sigma.",
        "",
        table(["Draw", "Samples", "Mean (mV)", "Sigma (mV)", "Mean - 3 sigma (mV)", "Weakest (mV)"], reads),
        "",
    ]
    REPORT.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=6, help="cores for each signoff sim")
    parser.add_argument("--reuse", action="store_true", help="read the runs already under build/records")
    args = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    results = []
    status = 0
    try:
        for point in POINTS:
            draws = {}
            code7 = {}
            for seed in SEEDS:
                if not args.reuse:
                    simulate(point, seed, args.cores)
                    if point.window:
                        simulate(point, seed, args.cores, code=STRONGEST)
                draws[seed] = read_samples(folder(point, seed), HEADROOM)
                code7[seed] = read_samples(folder(point, seed, STRONGEST), LIFT) if point.window else {}

            # each draw, then the pool
            summaries = [summarise(f"seed {seed}", draws[seed], code7[seed]) for seed in SEEDS]
            pool = {sample: figures for seed in SEEDS for sample, figures in draws[seed].items()}
            pool7 = {sample: figures for seed in SEEDS for sample, figures in code7[seed].items()}
            summaries.append(summarise("pool", pool, pool7))
            results.append((point, summaries))
            for summary in summaries:
                progress(f"{point.name} {summary.label}: mean {summary.mean:.1f} mV, sigma {summary.sigma:.1f} mV, "
                         f"mean - 3 sigma {summary.three_sigma:.1f} mV, weakest {summary.weakest:.1f} mV "
                         f"(sample {summary.weakest_sample}), {summary.fighting} fighting at fire, lift "
                         f"{plain(summary.lift)} mV, code-7 lift {plain(summary.lift7)} mV, earliest crossing "
                         f"{plain(summary.cross, 3)} ns after fire, Gaussian P(fail) {summary.probability:.1e}")
            pool_summary = summaries[-1]
            if pool_summary.three_sigma < TARGET_MV:
                progress(f"{point.name}: the pool's mean - 3 sigma misses {TARGET_MV} mV")
            if point.window and (pool_summary.lift > 0 or pool_summary.lift7 > 0):
                progress(f"{point.name}: a sample fighting at fire rose above its code-0 level inside the window")

        # read SNM at the worst read point
        reads = {}
        for seed in SEEDS:
            if not args.reuse:
                simulate_read(seed, args.cores)
            reads[seed] = read_samples(read_folder(seed), READ, bench="snm")
        read_rows = [read_record(f"seed {seed}", reads[seed]) for seed in SEEDS]
        read_rows.append(read_record("pool", {name: figures for seed in SEEDS for name, figures in reads[seed].items()}))
        for row in read_rows:
            progress(f"read SNM {row[0]}: mean {row[2]} mV, sigma {row[3]} mV, mean - 3 sigma {row[4]} mV, "
                     f"weakest {row[5]} mV")
    except RecordError as error:
        progress(f"failed: {error}")
        return 1

    document(results, read_rows, commit)
    progress(f"wrote {REPORT.relative_to(ROOT)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
