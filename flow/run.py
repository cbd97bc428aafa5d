#!/usr/bin/env python3
# Screen sequencer through the OpenROAD flow

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/screen_sequencer.sv"
SDC = ROOT / "flow/screen_sequencer.sdc"
DESIGN = "screen_sequencer"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = {platform}
export VERILOG_FILES = {rtl}
# Read the RTL with slang, because Yosys's own parser rejects a conditional in a return.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = {run}/{design}.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/{slow}
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/{fast}
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

# The platform's power ring needs a core of about 100 um with 20 um around it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = {run}/make_tracks.tcl
export FASTROUTE_TCL = {run}/fastroute.tcl

# Fill without decap cells, which break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
"""

# Put the Metal1 to Metal5 tracks on the cells' grid, which the platform's own tracks miss.
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

# Routing layers with 30% adjustment
ROUTING = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# Both corners read the flow's one extraction, since the platform's RC rules hold a
# single model.
STA = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class ReportError(Exception):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def last_count(text, prefix, pattern, path):
    counts = []
    for line in text.splitlines():
        if line.startswith(prefix):
            match = re.fullmatch(pattern, line.strip())
            if not match:
                raise ReportError(f"unreadable line '{line}' in {path}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"no '{prefix}' line in {path}")
    return counts[-1]


def route_violations(path):
    """Design rule and antenna violations left after detailed routing."""
    text = read_report(path)
    design_rules = last_count(text, "[INFO DRT-0199]",
                              r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", path)
    antennas = last_count(text, "[INFO ANT-0002]",
                          r"\[INFO ANT-0002\] Found (\d+) net violations\.", path)
    return design_rules, antennas


def worst_slacks(path):
    """Worst setup and hold slack of one corner's timing report."""
    slacks = {}
    for line in read_report(path).splitlines():
        if line.startswith("worst slack"):
            match = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?)", line.strip())
            if not match:
                raise ReportError(f"unreadable line '{line}' in {path}")
            if match.group(1) in slacks:
                raise ReportError(f"two '{match.group(1)}' slacks in {path}")
            slacks[match.group(1)] = float(match.group(2))
    if set(slacks) != {"max", "min"}:
        raise ReportError(f"setup or hold slack missing in {path}")
    return slacks["max"], slacks["min"]


def worst_over_corners(paths):
    pairs = [worst_slacks(path) for path in paths]
    if not pairs:
        raise ReportError("no corner reports")
    return min(pair[0] for pair in pairs), min(pair[1] for pair in pairs)


def run_logged(command, log_path, cwd, env=None):
    with open(log_path, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"{command[0]} failed, see {log_path}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    if not RTL.is_file():
        raise ReportError(f"missing RTL {RTL}")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    # Clear an earlier run
    run.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)

    # Take one core under signoff, which runs the other benches beside the flow.
    default_cores = 1 if os.environ.get("SIGNOFF_DIR") else len(os.sched_getaffinity(0))
    cores = os.environ.get("NUM_CORES") or str(default_cores)

    # Write the run-time configuration
    (run / f"{DESIGN}.sdc").write_text(SDC.read_text())
    (run / "make_tracks.tcl").write_text(TRACKS)
    (run / "fastroute.tcl").write_text(ROUTING)
    config = run / "config.mk"
    config.write_text(CONFIG.format(design=DESIGN, platform=PLATFORM, rtl=RTL, run=run,
                                    **LIBERTY))

    # Run the flow stages
    env = dict(os.environ, WORK_HOME=str(run), NUM_CORES=cores, TMPDIR="/tmp")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={config}"]
    for stage in STAGES:
        start = time.monotonic()
        log(f"{stage}, {cores} threads")
        run_logged(make + [stage], run / f"make_{stage}.log", run, env)
        log(f"{stage} done in {time.monotonic() - start:.0f} s")

    # Time each corner alone
    results = run / "results" / PLATFORM / DESIGN / "base"
    lib = Path(flow_home) / "platforms" / PLATFORM / "lib"
    reports = []
    for corner, liberty in LIBERTY.items():
        script = run / f"sta_{corner}.tcl"
        script.write_text(STA.format(liberty=lib / liberty, results=results, design=DESIGN,
                                     sdc=run / f"{DESIGN}.sdc"))
        report = run / f"sta_{corner}.rpt"
        log(f"timing at the {corner} corner")
        run_logged(["sta", "-no_init", "-no_splash", "-exit", str(script)], report, run)
        reports.append(report)

    # Read the figures
    route_log = run / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    design_rules, antennas = route_violations(route_log)
    log(f"{design_rules} design rule and {antennas} antenna violations after routing")
    setup, hold = worst_over_corners(reports)
    print(f"route_violations = {design_rules + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
