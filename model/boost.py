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
    once_written = np.interp(level, params["cell_level"], params["cell_written"])
    holding = np.interp(level, params["cell_held_level"], params["cell_held"])
    return np.where(written, once_written, holding)


def bitline_drain(level, params):
    # I = 15 I_leak(level), the unselected pass gates
    leak = np.interp(-level, -params["leak_level"], params["leak_current"])
    return UNSELECTED * leak


def driver_resistance(nvss, params):
    """Write driver resistance, straight between its fits at ground and at a boosted nvss"""
    share = np.clip(nvss / params["boosted_nvss"], 0.0, 1.0)
    return params["r_driver"] + share * (params["r_driver_boosted"] - params["r_driver"])


def scalar(value):
    return float(value) if np.ndim(value) == 0 else value


def held_flip(shift, params):
    """Time at which the far cell flips while the footers hold nvss, its trip moved by a shift"""
    if "held_law" not in params:
        raise SimulationError("the far cell's flip time behind the held path (block held) is missing")
    law = params["held_law"]
    shift = np.asarray(shift, dtype=float)

    # t = t_on + t_start + k / sqrt(shift - shift_held), and never at or below the held shift
    flip = params["t_on"] + saddle_law(-shift, -law["shift"], law["t_start"], law["k"])
    return scalar(np.where(shift > law["shift"], flip, np.inf))


def fight_shift(params):
    """Trip shift below which the far cell still fights when the footers let go"""
    law = params["held_law"]
    available = params["t_foot"] - params["t_on"] - law["t_start"]
    if available <= 0:
        return np.inf
    # shift = shift_held + (k / (t_foot - t_on - t_start))^2, the held law at t_foot
    return law["shift"] + (law["k"] / available) ** 2


def boost_level(code, vbst, params, shift=0.0, step=STEP):
    """Lowest bitline level at the driver while the far wordline is on, and the level as the footers return

    A shift moves the far cell's write trip up by that much, as a mismatch draw does, and so its
    flip time. Its currents at a given level stay the nominal cell's. An array of shifts gives an
    array of levels.
    """
    shift = np.asarray(shift, dtype=float)
    total = total_capacitance(params["c_bank"], params["c_column"])
    selected = selected_capacitance(code, params["c_plates"])
    swing = plate_swing(vbst, params["swing_gain"], params["swing_offset"])
    wire = COLUMN_CELLS * params["r_wire"]
    flip = held_flip(shift, params)

    # code 0 keeps the footers on, at the pre-boost level until the cell flips
    if code == 0:
        level = np.where(flip <= params["t_off"], 0.0, params["v_pre"])
        return scalar(level), scalar(level)

    # held by the footer until it turns off, near ground once the cell has flipped
    written = flip <= params["t_foot"]
    level = np.where(written, 0.0, params["v_pre"])
    current = cell_current(level, written, params)
    lowest = level

    # the footers' turn-off steps nvss before the plates move
    nvss = level * params["r_footer"] / (params["r_driver"] + params["r_footer"]) + params["foot_step"]

    # The cell flips at its held-path time where no passage law was fitted. The boost would
    # only hasten it, so the fight and its lift are not understated.
    law = params.get("step_law")
    state = -np.sqrt(law["rate"] * np.maximum(params["v_pre"] - law["v_trip"] - shift, 0.0)) if law else np.zeros(shift.shape)

    # float: C_total dV/dt = -C_selected d(plate)/dt + I_cell + 15 I_leak, level = V + I_cell R_driver(V)
    times = np.arange(params["t_foot"], min(params["t_return"], params["t_off"]), step)
    shares = plate_share(times, params)
    for time, share in zip(times[1:], np.diff(shares)):
        far = level + current * wire
        if law and time >= params["t_plate"] + law["t_start"]:
            # dx/dt = rate (v_trip + shift - far level) + x^2, flipped once x passes 1 / step
            state = np.where(written, 0.0, state + step * (law["rate"] * (law["v_trip"] + shift - far) + state ** 2))
            written = written | (state > 1 / step)
        written = written | (time >= flip)
        current = cell_current(far, written, params)
        nvss = nvss + (-swing * selected * share + (current + bitline_drain(level, params)) * step) / total
        level = nvss + current * driver_resistance(nvss, params)
        lowest = np.minimum(lowest, level)
    return scalar(lowest), scalar(level)
