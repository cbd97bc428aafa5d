#!/usr/bin/env python3
"""Datasheet waveform plots"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/gaiter_bitline.toml"
NODES = {
    "v(xslice.wl15_15)": "far wordline",
    "v(bl)": "written bitline at the driver",
    "v(xslice.nvss)": "nvss",
    "v(xslice.xcell15_15.q)": "far cell q",
    "v(xslice.xcell15_15.qb)": "far cell qb",
}
PLOTS = [
    ("write", "sf_cold", "sf_cold_temp_125", "Far-cell write at the default code, sf_cold, 125 C"),
    ("nbl", "ff_hot", "ff_hot", "Code 7, ff_hot"),
]


def simulate(bench, corner, folder_name, scratch):
    """Run the bench through signoff, then rerun its deck with the plotted nodes saved."""
    print(f"plot: simulating {bench} at {corner}")
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    runs = ROOT / "build" / "signoff" / f"gaiter_bitline.sim.{bench}"
    source = runs / "spec" / bench / folder_name
    deck = (source / "run.sp").read_text()
    nodes = " ".join(NODES)

    # save the plotted nodes and write them out after the run
    deck = re.sub(r"(?im)^\.save .*$", "", deck)
    deck = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck)
    deck = deck.replace("\n.end\n", f"\n.control\nsave {nodes}\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata wave.txt {nodes}\n.endc\n.end\n")
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / "cells.spice").write_text((source / "cells.spice").read_text())
    (scratch / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(runs / "spice"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment, capture_output=True, text=True)
    if done.returncode or not (scratch / "wave.txt").is_file():
        sys.exit(f"plot: ngspice failed in {scratch}\n{done.stdout[-2000:]}")
    return scratch / "wave.txt"


def plot(path, title, out):
    with open(path) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for column, name in enumerate(names[1:], start=1):
        axis.plot(table[:, 0] * 1e9, table[:, column], label=NODES.get(name.lower(), name), linewidth=1)
    axis.set_xlabel("time from the clock edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"{title} (extracted bitcell)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plot: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "doc" / "plots", type=pathlib.Path)
    out = parser.parse_args().out
    out.mkdir(parents=True, exist_ok=True)
    for bench, corner, folder_name, title in PLOTS:
        wave = simulate(bench, corner, folder_name, ROOT / "build" / "plots" / bench)
        plot(wave, title, out / f"{bench}_{corner}.png")


if __name__ == "__main__":
    main()
