"""Extended write margin of the far cell"""

import numpy as np
from scipy.optimize import brentq

from .boost import total_capacitance
from .fit import COLUMN_CELLS

UNSELECTED = COLUMN_CELLS - 1
SEARCH_SPAN = 0.5


def level_for_time(law, available):
    # level = v_trip - (k / (t - t_start))^2, the saddle law inverted
    overdrive = (law["k"] / max(available - law["t_start"], 1e-13)) ** 2
    return law["v_trip"] - overdrive


def table_current(level, table, column):
    """Pass-gate current of a flip table at a level, mean over the flip or at its start"""
    levels, times, charges, starts = table
    order = np.argsort(levels)
    current = np.abs(charges) / times if column == "mean" else np.abs(starts)
    return np.interp(level, levels[order], current[order])


def pre_boost_level(params):
    """Bitline level before the boost"""
    path = params["r_driver"] + params["r_footer"]
    levels, currents = params["fight_level"], params["fight_current"]

    # level = I_fight(level) (R_driver + R_footer)
    def balance(level):
        return level - np.interp(level, levels, currents) * path

    low, high = levels[0], levels[-1]
    if balance(low) >= 0:
        # no held level above the trip, so the cell writes at the footer's own level
        return float(currents[0] * path)
    return float(brentq(balance, low, high))


def column_drop(fight, leak, wire):
    # dV = R_wire (16 I_fight + I_leak (1 + 2 + ... + 15)), each cell over its own pitches
    return wire * (COLUMN_CELLS * fight + leak * UNSELECTED * (UNSELECTED + 1) / 2)


def flat_margin(params):
    """Margin with the level held by the footer for the whole far wordline pulse"""
    window = params["t_off"] - params["t_on"]
    far_level = level_for_time(params["flat_law"], window)
    fight = float(table_current(far_level, params["flat_table"], "mean"))
    start = float(table_current(far_level, params["flat_table"], "start"))

    # The driver-side level is lowest while the fight is still weak, so the later rise of the path drop is taken off.
    path = params["r_driver"] + params["r_footer"]
    return far_level - column_drop(fight, 0.0, params["r_wire"]) - (fight - start) * path


def commits(peak, params, step=0.5e-12):
    """Whether the far cell commits to the write in the pulse left after the plate edge, for each peak level"""
    law = params["step_law"]
    total = total_capacitance(params["c_bank"], params["c_column"])
    wire = COLUMN_CELLS * params["r_wire"]
    # The footers return before the wordline falls, and the cell sees the held level again.
    available = min(params["t_return"], params["t_off"]) - params["t_plate"] - law["t_start"]

    peak = np.asarray(peak, dtype=float)
    first = table_current(peak, params["step_table"], "start")
    state = np.full(peak.shape, -np.sqrt(law["rate"] * max(params["v_pre"] - law["v_trip"], 0.0)))
    lift = np.zeros(peak.shape)
    done = np.zeros(peak.shape, dtype=bool)
    for _ in range(int(available / step)):
        # far level = peak + lift + (I - I_peak) R_driver + 16 I R_wire
        fight = table_current(peak + lift, params["step_table"], "start")
        far_level = peak + lift + (fight - first) * params["r_driver"] + fight * wire
        leak = np.interp(-far_level, -params["leak_level"], params["leak_current"])

        # dx/dt = rate (v_trip - far level) + x^2, committed once x passes 1 / step
        state = np.where(done, state, state + step * (law["rate"] * (law["v_trip"] - far_level) + state ** 2))
        done |= state > 1 / step

        # d(lift)/dt = (I_fight + 15 I_leak) / C_total, the floating nvss
        lift += (fight + UNSELECTED * leak) * step / total
    return done


def boosted_margin(params, resolution=0.5e-3):
    """Highest peak level at the driver at which the far cell still commits"""
    top = params["step_law"]["v_trip"]
    peaks = np.arange(top - SEARCH_SPAN, top, resolution)
    written = commits(peaks, params)
    if not written.any() or written[-1]:
        raise ValueError(f"the boosted margin lies outside the {1000 * SEARCH_SPAN:.0f} mV below the trip level")
    return float(peaks[written].max())


def extended_write_margin(params):
    """Held-level margin where it lies above the pre-boost level, else the boosted one"""
    flat = flat_margin(params)
    if flat >= params["v_pre"] or "step_law" not in params:
        return flat, "flat"
    return boosted_margin(params), "boosted"
