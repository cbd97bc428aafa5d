"""Pattern checker for sampled data outputs"""

import os
import pathlib
import sys

import numpy as np

from gaiter import stimulus

STROBE_BEFORE_EDGE_NS = 0.2
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Time and one column per data output from an ngspice wrdata file with a single scale and vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0]
    wanted = [f"v(dout{bit})" for bit in range(stimulus.BITS)]
    if len(names) != len(wanted) + 1 or [name.lower() for name in names[1:]] != wanted:
        raise WaveformError(f"{path}: header {' '.join(names)} does not name time and dout0 to dout15 in order")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise WaveformError(f"{path}: rows of unequal length or too few rows")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return table[:, 0], table[:, 1:]


def read_period(path):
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


def strobe_ns(cycle_index, period_ns):
    return (cycle_index + 1) * period_ns - STROBE_BEFORE_EDGE_NS


def count_errors(times, outputs, period_ns, vdd, cycles):
    """Bits read wrong or between 10% and 90% of vdd at their strobe, and the number of bits checked."""
    reads = stimulus.expected_reads(cycles)
    if not reads:
        raise WaveformError("the sequence reads nothing back")
    last = strobe_ns(reads[-1][0], period_ns) * 1e-9
    if times[-1] < last:
        raise WaveformError(f"the run ends at {times[-1] * 1e9:.2f} ns, before the last strobe at {last * 1e9:.2f} ns")
    errors = 0
    for index, address, data in reads:
        when = strobe_ns(index, period_ns) * 1e-9
        for bit in range(stimulus.BITS):
            level = float(np.interp(when, times, outputs[:, bit]))
            undecided = LOW_FRACTION * vdd < level < HIGH_FRACTION * vdd
            if undecided or (level > vdd / 2) != bool(data >> bit & 1):
                errors += 1
                print(f"pattern: cycle {index} word {address} bit {bit} expected {data >> bit & 1}, read {level:.3f} V")
    return errors, len(reads) * stimulus.BITS


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        times, outputs = read_waveform(folder / "dout.txt")
        period = read_period(folder / "period.txt")
        errors, bits = count_errors(times, outputs, period, vdd, stimulus.pattern_cycles())
    except (KeyError, ValueError, WaveformError) as error:
        print(f"pattern: cannot check the run: {error}", file=sys.stderr)
        return 1
    print(f"pattern: {bits} bits checked at a {period:g} ns period")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
