"""Boost level of the negative bitline"""

import numpy as np

from .fit import COLUMN_CELLS, saddle_law
from .spice import SimulationError

UNSELECTED = COLUMN_CELLS - 1
STEP = 0.5e-12
EDGE_SHARE = 0.8


def selected_capacitance(code, plates):
    return sum(plate for bit, plate in enumerate(plates) if code >> bit & 1)


def total_capacitance(bank, column):
    # bank plates, ballast and footer, and the written column
    return bank + column


def plate_swing(vbst, gain, offset):
    return gain * vbst + offset


def boost_step(code, vbst, params):
    # dV = -swing C_selected / C_total, charge sharing onto nvss
    total = total_capacitance(params["c_bank"], params["c_column"])
    swing = plate_swing(vbst, params["swing_gain"], params["swing_offset"])
    return -swing * selected_capacitance(code, params["c_plates"]) / total


def plate_share(time, params):
    """Share of the plate swing done at a time"""
    # a linear edge through t_plate, its 10-90% time stretched to the whole swing
    full = params["plate_edge"] / EDGE_SHARE
    return np.clip((time - params["t_plate"]) / full + 0.5, 0.0, 1.0)


def cell_current(level, written, params):
    """Current that the far cell pushes into the bitline, while it holds its 1 or once written"""
    if any(key not in params for key in ("cell_level", "cell_written", "cell_held_level", "cell_held")):
        raise SimulationError("the far cell's current table (block fight) is missing")
    if written:
        return float(np.interp(level, params["cell_level"], params["cell_written"]))
    return float(np.interp(level, params["cell_held_level"], params["cell_held"]))


def bitline_drain(level, params):
    # I = 15 I_leak(level), the unselected pass gates
    leak = np.interp(-level, -params["leak_level"], params["leak_current"])
    return UNSELECTED * leak


def driver_resistance(nvss, params):
    """Write driver resistance, straight between its fits at ground and at a boosted nvss"""
    share = np.clip(nvss / params["boosted_nvss"], 0.0, 1.0)
    return params["r_driver"] + share * (params["r_driver_boosted"] - params["r_driver"])


def held_flip(level, params):
    """Time at which the far cell flips with its level held from the wordline's rise"""
    law = params["flat_law"]
    if level >= law["v_trip"]:
        return np.inf
    return params["t_on"] + saddle_law(level, law["v_trip"], law["t_start"], law["k"])


def boost_level(code, vbst, params, step=STEP):
    """Lowest bitline level at the driver while the far wordline is on, and the level as the footers return"""
    total = total_capacitance(params["c_bank"], params["c_column"])
    selected = selected_capacitance(code, params["c_plates"])
    swing = plate_swing(vbst, params["swing_gain"], params["swing_offset"])
    wire = COLUMN_CELLS * params["r_wire"]
    flip = held_flip(params["v_pre"], params)

    # code 0 keeps the footers on, at the pre-boost level until the cell flips
    if code == 0:
        level = 0.0 if flip <= params["t_off"] else params["v_pre"]
        return level, level

    # held by the footer until it turns off, near ground once the cell has flipped
    written = flip <= params["t_foot"]
    level = 0.0 if written else params["v_pre"]
    current = cell_current(level, written, params)
    lowest = level

    # the footers' turn-off steps nvss before the plates move
    nvss = level * params["r_footer"] / (params["r_driver"] + params["r_footer"]) + params["foot_step"]

    # The cell flips at its held-level time where no passage law was fitted. The boost would
    # only hasten it, so the fight and its lift are not understated.
    law = params.get("step_law")
    state = -np.sqrt(law["rate"] * max(law["v_held"] - law["v_trip"], 0.0)) if law else 0.0

    # float: C_total dV/dt = -C_selected d(plate)/dt + I_cell + 15 I_leak, level = V + I_cell R_driver(V)
    times = np.arange(params["t_foot"], min(params["t_return"], params["t_off"]), step)
    shares = plate_share(times, params)
    for time, share in zip(times[1:], np.diff(shares)):
        far = level + current * wire
        if not written:
            written = time >= flip
            if law and time >= params["t_plate"] + law["t_start"]:
                # dx/dt = rate (v_trip - far level) + x^2, flipped once x passes 1 / step
                state += step * (law["rate"] * (law["v_trip"] - far) + state ** 2)
                written |= state > 1 / step
        current = cell_current(far, written, params)
        nvss += (-swing * selected * share + (current + bitline_drain(level, params)) * step) / total
        level = nvss + current * driver_resistance(nvss, params)
        lowest = min(lowest, level)
    return lowest, level
