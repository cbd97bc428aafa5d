"""Sampled waveforms from ngspice"""

import pathlib

import numpy as np

STROBE_BEFORE_EDGE_NS = 0.2
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


class WaveformError(Exception):
    pass


def read_table(path, columns):
    """Time and the named columns from an ngspice wrdata file with a single scale and vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    if [name.lower() for name in lines[0][1:]] != columns:
        raise WaveformError(f"{path}: header {' '.join(lines[0])} does not name time, {', '.join(columns)} in order")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(columns) + 1 or len(table) < 2:
        raise WaveformError(f"{path}: rows of unequal length or too few rows")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return table[:, 0], table[:, 1:]


def read_period(path):
    """Clock period in ns, as the deck wrote it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    try:
        period = float(path.read_text().split()[0])
    except (IndexError, ValueError):
        raise WaveformError(f"{path} holds no period") from None
    if not 1 <= period <= 100:
        raise WaveformError(f"{path}: period of {period} ns is outside 1 to 100 ns")
    return period


def strobe(cycle_index, period_ns):
    """Time in seconds at which a cycle's read data is sampled, just before the next clock edge."""
    return ((cycle_index + 1) * period_ns - STROBE_BEFORE_EDGE_NS) * 1e-9


def require_strobe(times, cycle_index, period_ns):
    """Fail unless the run reaches the cycle's strobe."""
    last = strobe(cycle_index, period_ns)
    if times[-1] < last:
        raise WaveformError(f"the run ends at {times[-1] * 1e9:.2f} ns, before the last strobe at {last * 1e9:.2f} ns")


def wrong_bits(times, outputs, vdd, when, data):
    """(bit, level) of every output that is wrong, or between 10% and 90% of vdd, at time when."""
    wrong = []
    for bit in range(outputs.shape[1]):
        level = float(np.interp(when, times, outputs[:, bit]))
        undecided = LOW_FRACTION * vdd < level < HIGH_FRACTION * vdd
        if undecided or (level > vdd / 2) != bool(data >> bit & 1):
            wrong.append((bit, level))
    return wrong
