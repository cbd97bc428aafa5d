"""Block runs and fitted parameters"""

import re

import numpy as np
from scipy.optimize import curve_fit

from .spice import SimulationError, number, simulate

RAMP_V = 0.2
COLUMN_CELLS = 16
OVERDRIVES = (0.003, 0.008, 0.015, 0.03, 0.05, 0.08, 0.12, 0.18, 0.26)
HELD_SPAN = 1.5e-9
BOOSTED_NVSS = -0.25
CELL_START = 0.03
CELL_STEP = 0.025
CELL_DEEPEST = -0.46


def one(rows, key, width):
    if key not in rows or any(len(row) < width for row in rows[key]):
        raise SimulationError(f"the block result '{key}' is missing or short")
    return [[number(word) for word in row[:width]] for row in rows[key]]


def bitline_resistance(corner):
    """Bitline resistance of one cell pitch"""
    text = (corner.root / "macro" / "wires.spice").read_text()
    found = re.search(r"\.subckt bitline_wire.*?\n\s*r\w*\s+\S+\s+\S+\s+([\d.eE+-]+)", text, re.S)
    if not found:
        raise SimulationError("macro/wires.spice holds no bitline_wire resistor")
    return float(found[1])


def wordline(corner):
    row = "\n".join(
        f"xww{k} {'wl' if k == 0 else f'row{k - 1}'} row{k} 0 wordline_wire\n"
        f"xrow{k} vdd vdd row{k} vdd 0 bitcell" for k in range(COLUMN_CELLS))
    found = one(simulate(corner, "wordline", row=row), "wordline", 5)[0]
    return dict(zip(("t_pin", "t_near", "t_on", "t_off", "wl_rise"), found))


def capacitances(corner):
    # C = |Q| / 0.2 V, each block's charge on the common ramp
    charges = one(simulate(corner, "caps"), "caps", 8)[0]
    cell, driver, precharge, sense, bank, plate0, plate1, plate2 = (abs(q) / RAMP_V for q in charges)
    column = COLUMN_CELLS * cell + driver + precharge + sense
    return {"c_cell_bl": cell, "c_driver": driver, "c_precharge": precharge, "c_sense": sense,
            "c_column": column, "c_bank": bank, "c_plates": [plate0, plate1, plate2]}


def write_path(corner):
    rows = simulate(corner, "path", boosted=f"{BOOSTED_NVSS}")
    current, bitline, nvss = np.array(one(rows, "path", 3)).T
    boosted_current, boosted_bitline, boosted_nvss = np.array(one(rows, "path_boosted", 3)).T

    # R = slope of each drop against the forced current
    r_driver = np.polyfit(current, bitline - nvss, 1)[0]
    r_footer = np.polyfit(current, nvss, 1)[0]
    r_boosted = np.polyfit(boosted_current, boosted_bitline - boosted_nvss, 1)[0]
    return {"r_driver": r_driver, "r_footer": r_footer, "r_driver_boosted": r_boosted,
            "boosted_nvss": float(boosted_nvss[0])}


def boost(corner, c_column):
    swings = [round(corner.vdd * share, 4) for share in (0.5, 1.0)]
    banks = "\n".join(f"xbank{k} nvss{k} foot plate0 plate1 plate2 0 0 boost_bank\ncbl{k} nvss{k} 0 {c_column:.4e}"
                      for k in range(COLUMN_CELLS))
    rows = np.array(one(simulate(corner, "boost", banks=banks, swings=" ".join(map(str, swings))), "boost", 13))
    vbst, t_plate, edge = rows[:, 0], rows[:, 1], rows[:, 2]
    plate_swing = np.column_stack([rows[:, 3] - rows[:, 4], rows[:, 5] - rows[:, 6], rows[:, 7] - rows[:, 8]])
    t_foot, t_return, foot_step, t_nbl_off = rows[-1, 9], rows[-1, 10], rows[-1, 11], rows[-1, 12]
    if not t_plate[-1] > t_foot or not t_return > t_plate[-1]:
        raise SimulationError("block boost gave no footer window around the plate edge")

    # fit the swing against vbst, a straight line through both runs
    gain, offset = np.polyfit(vbst, plate_swing.mean(axis=1), 1)
    return {"t_plate": float(t_plate[-1]), "plate_edge": float(edge[-1]),
            "t_foot": float(t_foot), "t_return": float(t_return), "foot_step": float(foot_step), "t_nbl_off": float(t_nbl_off),
            "swing_gain": float(gain), "swing_offset": float(offset),
            "plate_swing_full": [float(value) for value in plate_swing[-1]]}


def trip(corner):
    rows = simulate(corner, "trip", fight_steps=" ".join(f"{step:.3f}" for step in (0.005, 0.02, 0.05, 0.1, 0.15, 0.25)))
    held, written = one(rows, "trip", 2)[0]
    fight = np.array(one(rows, "fight", 3))

    # take the trip halfway between the last held and the first written level
    return {"v_trip": 0.5 * (held + written), "fight_level": fight[:, 0], "fight_current": fight[:, 1]}


def flip(corner, label, levels, start_level, wl_start, wl_rise, step_start, step_edge, t_ref, stop):
    rows = simulate(corner, "flip", label=label, levels=" ".join(f"{level:.4f}" for level in levels),
                    start_level=f"{start_level:.5f}", wl_start=f"{wl_start:.4f}", wl_end=f"{wl_start + wl_rise:.4f}",
                    step_start=f"{step_start:.4f}", step_end=f"{step_start + step_edge:.4f}",
                    t_ref=f"{t_ref:.4e}", stop=f"{stop:.3f}")
    if "flip" not in rows:
        raise SimulationError(f"block {label} printed no flip rows")
    level, time, charge, start = [], [], [], []
    for row in rows["flip"]:
        if len(row) < 4:
            raise SimulationError(f"block {label} printed a short flip row")
        if row[1] == "none":
            continue
        level.append(number(row[0]))
        time.append(number(row[1]))
        charge.append(number(row[2]))
        start.append(number(row[3]))
    if len(level) < 4:
        raise SimulationError(f"block {label} flipped the cell at only {len(level)} levels")
    return np.array(level), np.array(time), np.array(charge), np.array(start)


def leakage(corner):
    levels = [0.0, -0.05, -0.1, -0.15, -0.2, -0.25, -0.3, -0.4]
    rows = np.array(one(simulate(corner, "leak", levels=" ".join(map(str, levels))), "leak", 3))
    if np.any(rows[:, 2] < corner.vdd / 2):
        raise SimulationError("the unselected cell lost its 1 against the negative bitline")
    return {"leak_level": rows[:, 0], "leak_current": np.abs(rows[:, 1])}


def cell_table(rows, vdd):
    """Far cell current against the level, held rows kept only where the cell still held"""
    found = np.array(one(rows, "cell", 4))
    found = found[np.argsort(found[:, 0])]
    level, held, written, q_held = found.T
    holding = q_held > vdd / 2
    if holding.sum() < 4:
        raise SimulationError(f"block fight held the cell at only {holding.sum()} levels")
    return {"cell_level": level, "cell_written": written,
            "cell_held_level": level[holding], "cell_held": held[holding]}


def far_cell(corner, params):
    # start above the trip, so that the cell holds until the edge, and reach up to the supply,
    # where a cell that is never written lifts the floating bitline
    start = max(params["v_pre"], params["v_trip"] + CELL_START)
    levels = np.arange(corner.vdd, CELL_DEEPEST, -CELL_STEP)

    # step the level with the plate edge once the wordline has settled
    rise = params["wl_rise"] / 0.8
    wl_start = 0.3e-9
    step_start = wl_start + rise + 0.2e-9
    step_end = step_start + params["plate_edge"] / 0.8
    rows = simulate(corner, "fight", levels=" ".join(f"{level:.4f}" for level in levels),
                    start_level=f"{start:.5f}", wl_start=f"{wl_start * 1e9:.4f}",
                    wl_end=f"{(wl_start + rise) * 1e9:.4f}", step_start=f"{step_start * 1e9:.4f}",
                    step_end=f"{step_end * 1e9:.4f}", t_sample=f"{step_end:.4e}", stop=f"{step_end * 1e9 + 0.05:.3f}")
    return cell_table(rows, corner.vdd)


def saddle_law(level, v_trip, t_start, k):
    # t = t_start + k / sqrt(v_trip - level), saddle-node passage from rest
    return t_start + k / np.sqrt(np.maximum(v_trip - level, 1e-6))


def fit_flip(level, time, v_trip):
    """Saddle law fitted to the flip times, trip level within 30 mV of the DC one"""
    # Fit in ns, because curve_fit stalls on values near 1e-10.
    time_ns = time * 1e9
    guess = (v_trip, float(time_ns.min()) * 0.5, float(time_ns.min()) * 0.1)
    bounds = ([v_trip - 0.03, 0, 0], [v_trip + 0.03, float(time_ns.max()), float(time_ns.max())])
    (trip_level, t_start, k), _ = curve_fit(saddle_law, level, time_ns, p0=guess, bounds=bounds)
    residual = float(np.max(np.abs(saddle_law(level, trip_level, t_start, k) - time_ns)) * 1e-9)
    return {"v_trip": float(trip_level), "t_start": float(t_start) * 1e-9, "k": float(k) * 1e-9, "residual": residual}


def passage_law(level, v_trip, t_start, rate, v_held):
    """Flip time after a step down from a held level"""
    # The cell follows the normal form dx/dt = r + x^2 with r = rate (v_trip - level). It starts at the
    # held level's stable point x0 = -sqrt(rate (v_held - v_trip)) and commits as x runs off to infinity.
    # t = t_start + (pi/2 + atan(-x0 / sqrt(r))) / sqrt(r)
    drive = rate * np.maximum(v_trip - level, 1e-7)
    held = np.sqrt(rate * max(v_held - v_trip, 0.0))
    return t_start + (np.pi / 2 + np.arctan(held / np.sqrt(drive))) / np.sqrt(drive)


def fit_passage(level, time, v_trip, v_held):
    """Passage law fitted to the flip times, trip level within 30 mV of the DC one"""
    # Fit in ns and in units of 1e21 per volt and square second, because curve_fit stalls on values far from 1.
    def scaled(level, trip_level, t_start, rate):
        return 1e9 * passage_law(level, trip_level, t_start * 1e-9, rate * 1e21, v_held)

    time_ns = time * 1e9
    guess = (v_trip, 0.0, 1.0)
    bounds = ([v_trip - 0.03, 0, 1e-3], [v_trip + 0.03, float(time_ns.min()), 1e3])
    (trip_level, t_start, rate), _ = curve_fit(scaled, level, time_ns, p0=guess, bounds=bounds)
    residual = float(np.max(np.abs(scaled(level, trip_level, t_start, rate) - time_ns)) * 1e-9)
    return {"v_trip": float(trip_level), "t_start": float(t_start) * 1e-9, "rate": float(rate) * 1e21,
            "v_held": float(v_held), "residual": residual}


def flat_flips(corner, params):
    # full wordline ramp from its 10-90% rise
    rise = params["wl_rise"] / 0.8
    wl_start = 0.3e-9
    t_ref = wl_start + rise / 2
    levels = [params["v_trip"] - step for step in OVERDRIVES]
    stop = (t_ref + params["t_off"] - params["t_on"]) * 1e9 + 1.0
    return flip(corner, "flip_flat", levels, 0.0, wl_start * 1e9, rise * 1e9, 0.0, 0.001, t_ref, stop)


def stepped_flips(corner, params, start_level):
    # full wordline ramp from its 10-90% rise
    rise = params["wl_rise"] / 0.8
    wl_start = 0.3e-9
    step_start = wl_start + rise / 2 + params["t_plate"] - params["t_on"] - params["plate_edge"] / 2
    t_ref = step_start + params["plate_edge"] / 2
    levels = [min(params["v_trip"], start_level) - step for step in OVERDRIVES]
    stop = (t_ref + params["t_off"] - params["t_plate"]) * 1e9 + 1.0
    return flip(corner, "flip_step", levels, start_level, wl_start * 1e9, rise * 1e9,
                step_start * 1e9, params["plate_edge"] * 1e9, t_ref, stop)


def held_flips(corner, params):
    """Flip time of the far cell behind the footer-held write path, against a shift of its trip"""
    # full wordline ramp from its 10-90% rise, at the far row's own time after the phases
    rise = params["wl_rise"] / 0.8
    wl_start = params["t_on"] - rise / 2
    stop = (params["t_on"] + HELD_SPAN) * 1e9

    # step up from the shift that puts the trip at the far end's held level, the driver's level and the wire's drop
    fight = np.interp(params["v_pre"], params["fight_level"], params["fight_current"])
    held = params["v_pre"] + COLUMN_CELLS * params["r_wire"] * fight - params["v_trip"]
    shifts = [held + step for step in OVERDRIVES[1:6]]
    rest = params["c_column"] - params["c_driver"] - params["c_precharge"] - params["c_cell_bl"]
    rows = simulate(corner, "held", shifts=" ".join(f"{shift:.4f}" for shift in shifts),
                    r_column=f"{COLUMN_CELLS * params['r_wire']:.3f}", c_rest=f"{rest:.4e}",
                    wl_start=f"{wl_start * 1e9:.4f}", wl_end=f"{(wl_start + rise) * 1e9:.4f}",
                    t_ref=f"{params['t_on']:.4e}", stop=f"{stop:.3f}")
    if "held" not in rows or any(len(row) < 2 for row in rows["held"]):
        raise SimulationError("block held printed no flip rows, or short ones")
    flipped = np.array([[number(row[0]), number(row[1])] for row in rows["held"] if row[1] != "none"])
    if len(flipped) < 4:
        raise SimulationError(f"block held flipped the cell at only {len(flipped)} shifts")

    # the saddle law in the shift, t = t_start + k / sqrt(shift - shift_held)
    law = fit_flip(-flipped[:, 0], flipped[:, 1], -held)
    return {"held_table": (flipped[:, 0], flipped[:, 1]),
            "held_law": {"shift": -law["v_trip"], "t_start": law["t_start"], "k": law["k"], "residual": law["residual"]}}


def gather(corner, progress=print):
    """Model parameters at one corner"""
    # Import here, because write.py imports this module.
    from .write import pre_boost_level

    params = {"vdd": corner.vdd, "r_wire": bitline_resistance(corner)}
    progress("wordline driver into the far row")
    params |= wordline(corner)
    progress("column and bank capacitance")
    params |= capacitances(corner)
    progress("write driver and footer resistance")
    params |= write_path(corner)
    progress("boost driver and bank")
    params |= boost(corner, params["c_column"])
    progress("bitcell write trip and fight current")
    params |= trip(corner)
    params |= leakage(corner)
    params["v_pre"] = pre_boost_level(params)
    progress("far cell current, held and written")
    params |= far_cell(corner, params)
    progress("far cell flip time behind the held footer, trip moved")
    params |= held_flips(corner, params)
    progress("bitcell flip time, level held")
    params["flat_table"] = flat_flips(corner, params)
    params["flat_law"] = fit_flip(*params["flat_table"][:2], params["v_trip"])

    # The stepped flips start from a held cell, as a mismatch draw too weak for the pre-boost level is.
    progress("bitcell flip time, level stepped by the boost")
    start = max(params["v_pre"], params["v_trip"] + CELL_START)
    params["step_table"] = stepped_flips(corner, params, start)
    params["step_law"] = fit_passage(*params["step_table"][:2], params["v_trip"], start)
    return params


def read_path(corner, split):
    found = one(simulate(corner, "read", split=f"{split:.4f}"), "read", 3)[0]
    return {"read_current": abs(found[0]), "t_sense": found[1], "t_output": found[2], "sense_split": split}
