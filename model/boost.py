"""Boost level of the negative bitline"""

import numpy as np

UNSELECTED = 15
DECAY_STEPS = 200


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


def bitline_drain(level, params):
    # I = 15 I_leak(level), the unselected pass gates alone
    leak = np.interp(-level, -params["leak_level"], params["leak_current"])
    return UNSELECTED * leak


def boost_level(code, vbst, params, hold=None):
    """Lowest bitline level at the driver, and the level at the end of the far wordline pulse."""
    total = total_capacitance(params["c_bank"], params["c_column"])
    start = params["v_pre"] + boost_step(code, vbst, params)
    hold = params["t_off"] - params["t_plate"] if hold is None else hold

    # decay: dV/dt = I_drain / C_total, up to ground at most
    # A level above ground (code 0) is left as it is, because the leakage table starts at ground.
    ceiling = max(start, 0.0)
    level = start
    for _ in range(DECAY_STEPS):
        level = min(level + bitline_drain(level, params) * hold / DECAY_STEPS / total, ceiling)
    return start, level
