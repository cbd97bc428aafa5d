"""Read access of the far word and bit"""

import os
import pathlib
import sys

import numpy as np

from gaiter import stimulus
from gaiter.waveform import WaveformError, read_period, require_strobe, strobe
from gaiter.waveform import read_table as waveform_table
from gaiter.waveform import wrong_bits as waveform_bits

FAR_WORD = stimulus.WORDS - 1
FAR_BIT = stimulus.BITS - 1
COLUMNS = ["v(clk)", f"v(dout{FAR_BIT})"]

# clock edge search window
EDGE_EARLY_NS = 0.5
EDGE_LATE_NS = 1.5

ReadError = WaveformError


def read_table(path, columns=COLUMNS):
    """Time and the clock and far-bit columns of the read run."""
    return waveform_table(path, columns)


def crossings(times, values, level):
    """Times at which values cross level, linearly interpolated, with +1 for a rising and -1 for a falling crossing."""
    above = values > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for step in steps:
        start, end = values[step], values[step + 1]
        share = (level - start) / (end - start)
        found.append((times[step] + share * (times[step + 1] - times[step]), 1 if end > start else -1))
    return found


def clock_edge(times, clock, vdd, cycle_index, period_ns):
    """Time of the clock's rising 50% crossing that starts the cycle, in seconds."""
    nominal = cycle_index * period_ns
    low, high = (nominal - EDGE_EARLY_NS) * 1e-9, (nominal + EDGE_LATE_NS) * 1e-9
    rising = [time for time, direction in crossings(times, clock, vdd / 2) if direction > 0 and low <= time <= high]
    if len(rising) != 1:
        raise ReadError(f"cycle {cycle_index}: {len(rising)} rising clock edges near {nominal:g} ns, not one")
    return rising[0]


def wrong_level(times, far_bit, vdd, cycle_index, period_ns, data):
    """Level of the far bit if it is wrong or between 10% and 90% of vdd at the end of the read, else None."""
    wrong = waveform_bits(times, far_bit[:, np.newaxis], vdd, strobe(cycle_index, period_ns), data >> FAR_BIT & 1)
    return wrong[0][1] if wrong else None


def access_times(times, clock, far_bit, period_ns, vdd, cycles):
    """(cycle index, direction, access in ns) of every far-word read, after the far bit of every read has been checked."""
    reads = stimulus.expected_reads(cycles)
    if not any(address == FAR_WORD for _, address, _ in reads):
        raise ReadError("the sequence never reads the far word")
    require_strobe(times, reads[-1][0], period_ns)

    # check the far bit of every read
    failures = []
    for index, address, data in reads:
        level = wrong_level(times, far_bit, vdd, index, period_ns, data)
        if level is not None:
            failures.append(f"cycle {index} word {address} bit {FAR_BIT} expected {data >> FAR_BIT & 1}, read {level:.3f} V")
    if failures:
        raise ReadError("wrong read data: " + "; ".join(failures))

    # time the far bit of each far-word read
    found = []
    for index, address, data in reads:
        if address != FAR_WORD:
            continue
        edge = clock_edge(times, clock, vdd, index, period_ns)
        direction = 1 if data >> FAR_BIT & 1 else -1
        window = [(time, sense) for time, sense in crossings(times, far_bit, vdd / 2) if edge < time <= strobe(index, period_ns)]
        if not window:
            raise ReadError(f"cycle {index}: dout{FAR_BIT} makes no edge after the clock")
        time, sense = window[-1]
        if sense != direction:
            raise ReadError(f"cycle {index}: the last edge of dout{FAR_BIT} goes the wrong way")
        found.append((index, direction, (time - edge) * 1e9))
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        times, table = read_table(folder / "read.txt")
        period = read_period(folder / "period.txt")
        print(f"read: {len(times)} points over {times[-1] * 1e9:.1f} ns at a {period:g} ns period")
        timed = access_times(times, table[:, 0], table[:, 1], period, vdd, stimulus.read_cycles())
    except (KeyError, ValueError, ReadError) as error:
        print(f"read: no figure, {error}", file=sys.stderr)
        return 1
    for index, direction, access in timed:
        print(f"read: cycle {index}, dout{FAR_BIT} {'rises' if direction > 0 else 'falls'} {access:.3f} ns after the clock edge")
    print(f"access_ns = {max(access for _, _, access in timed):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
