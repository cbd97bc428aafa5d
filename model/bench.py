"""Model bench"""

import json
import re
import subprocess
import sys
import time

import numpy as np

from . import access, boost, fit, mismatch, write
from .spice import ERROR, Corner, SimulationError, deck, number

KNOB_STRONG = -1.0
KNOB_WEAK = 1.0


def progress(text):
    print(f"model: {text}", flush=True)


def default_code(corner):
    text = (corner.root / "benches" / "design.spice").read_text()
    found = re.search(r"\.param\s+code_default\s*=\s*(\d+)", text)
    if not found:
        raise SimulationError("benches/design.spice sets no code_default")
    return int(found[1])


def far_slice(corner, code):
    """Transistor margin of the far slice, nominal, and its lowest bitline level at the default code"""
    # start every far-column cell at 1
    initial = "\n".join(f".ic v(xslice.xcell{row}_15.q)={{vdd}} v(xslice.xcell{row}_15.qb)=0" for row in range(16))
    start = time.monotonic()
    path = corner.folder / "far_ewm.sp"
    path.write_text(deck("far_ewm", corner, initial=initial, knob_strong=KNOB_STRONG, knob_weak=KNOB_WEAK, code=code))
    log = corner.folder / "far_ewm.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=output,
                              stderr=subprocess.STDOUT, timeout=900)
    text = log.read_text()
    if done.returncode != 0 or ERROR.search(text):
        raise SimulationError(f"the far-slice search failed; see {log}")
    found = re.findall(r"^far_margin_mv\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"the far-slice search printed no margin (no bracket, or not closed); see {log}")
    level = re.findall(r"^far_level_mv\s*=\s*(\S+)", text, re.M)
    if len(level) != 1:
        raise SimulationError(f"the far slice printed no level at the default code; see {log}")

    # count the transients of the search
    steps = len(re.findall(r"^step \d+:", text, re.M))
    progress(f"far slice: {steps} search transients and one at code {code}, {time.monotonic() - start:.1f} s")
    return number(found[0]) / 1000, number(level[0]) / 1000


def plain(value):
    """Parameters as JSON values"""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    return float(value) if isinstance(value, (np.floating, np.integer)) else value


def main():
    start = time.monotonic()
    corner = Corner()
    progress(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, in {corner.folder}")

    # fit the parameters
    params = fit.gather(corner, progress)
    params |= fit.read_path(corner, access.SENSE_SPLIT)

    # take the model figures
    margin, branch = write.extended_write_margin(params)
    code = default_code(corner)
    peak, decayed = boost.boost_level(code, corner.vdd, params)
    read_ns = access.access_time(params) * 1e9
    progress(f"model margin {1000 * margin:.1f} mV ({branch} level), level {1000 * peak:.1f} mV at code {code}")

    # spread the bitcell under mismatch
    spread = mismatch.spread(corner, params, code, progress)

    # search the transistor margin and take the transistor level
    progress("far-slice margin search and level at the default code")
    transistor, transistor_level = far_slice(corner, code)

    figures = {
        "ewm_mv": 1000 * margin,
        "transistor_ewm_mv": 1000 * transistor,
        "ewm_error_mv": 1000 * abs(margin - transistor),
        "boost_default_mv": 1000 * peak,
        "transistor_level_mv": 1000 * transistor_level,
        "level_error_mv": 1000 * abs(peak - transistor_level),
        "boost_default_end_mv": 1000 * decayed,
        "access_ns": read_ns,
        "trip_mv": 1000 * params["v_trip"],
        "pre_boost_mv": 1000 * params["v_pre"],
        "c_nvss_ff": 1e15 * boost.total_capacitance(params["c_bank"], params["c_column"]),
        "c_column_ff": 1e15 * params["c_column"],
        "window_ns": 1e9 * (params["t_off"] - params["t_on"]),
        "boost_time_ns": 1e9 * params["t_plate"],
        "nbl_off_ns": 1e9 * params["t_nbl_off"],
        "fighting_pct": 100 * spread["fighting_share"],
        "write_headroom_mv": 1000 * spread["write_mean"],
        "write_sigma_mv": 1000 * spread["write_sigma"],
        "read_snm_mv": 1000 * spread["read_mean"],
        "read_sigma_mv": 1000 * spread["read_sigma"],
        "write_fail_cell": 10 ** spread["write_log_cell"],
        "write_fail_array": 10 ** spread["write_log_array"],
        "read_fail_cell": 10 ** spread["read_log_cell"],
        "read_fail_array": 10 ** spread["read_log_array"],
        "write_fail_cell_log10": spread["write_log_cell"],
        "write_fail_array_log10": spread["write_log_array"],
        "read_fail_cell_log10": spread["read_log_cell"],
        "read_fail_array_log10": spread["read_log_array"],
    }

    # A nominal cell that the held level never writes has no held flip time, and where the
    # footers let go before any cell can flip, every cell fights and no shift bounds them.
    flip = boost.held_flip(0.0, params)
    if np.isfinite(flip):
        figures["held_flip_ns"] = 1e9 * (flip - params["t_on"])
    if np.isfinite(spread["fight_shift"]):
        figures["fight_shift_mv"] = 1000 * spread["fight_shift"]

    # print every figure
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # keep a record for the long runs
    levels = [boost.boost_level(code, corner.vdd, params) for code in range(8)]
    record = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "code_default": code,
              "branch": branch, "figures": figures, "boost_peak": [level[0] for level in levels],
              "boost_end": [level[1] for level in levels], "spread": spread, "params": plain(params)}
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))
    progress(f"done in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"model: failed: {error}", flush=True)
        sys.exit(1)
