"""Read access of the far word and bit, and the slack of the address path"""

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

# the wordline enable at the wordline drivers and the predecoded lines, la0 to la3 then lb0 to lb3
# Row r is selected by la(r mod 4) and lb(r div 4), as tools/make_macro.py wires the drivers.
LINES = [f"la{index}" for index in range(4)] + [f"lb{index}" for index in range(4)]
ADDRESS_COLUMNS = ["v(xdut.wl_b)"] + [f"v(xdut.{line})" for line in LINES]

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


def selecting_lines(address):
    """Indexes into LINES of the two predecoded lines that select the row of address."""
    return {address % 4, 4 + address // 4}


def address_slacks(times, enable, lines, period_ns, vdd, cycles):
    """(cycle index, slack in ns) of every cycle: the time from the predecoded lines' settling
    to wl_b's 50% rise at the wordline drivers.

    The lines have settled at their last 50% crossing between the cycle's start and that rise,
    or at the cycle's start if none crosses then. Each cycle must have one rise of wl_b, the two
    lines of its row high and the six others low at that rise, and a crossing of every line
    that its address moved since the cycle before.
    """
    if lines.ndim != 2 or lines.shape[1] != len(LINES):
        raise ReadError(f"{len(LINES)} predecoded lines are needed")
    enable_rises = [time for time, direction in crossings(times, enable, vdd / 2) if direction > 0]
    line_edges = [[time for time, _ in crossings(times, lines[:, line], vdd / 2)] for line in range(len(LINES))]
    found = []
    before = None
    for index, cycle in enumerate(cycles):
        start, end = index * period_ns * 1e-9, (index + 1) * period_ns * 1e-9
        rises = [time for time in enable_rises if start <= time < end]
        if len(rises) != 1:
            raise ReadError(f"cycle {index}: {len(rises)} rises of wl_b, not one")
        rise = rises[0]
        chosen = selecting_lines(cycle.address)
        for line, name in enumerate(LINES):
            level = float(np.interp(rise, times, lines[:, line]))
            if (level > vdd / 2) != (line in chosen):
                raise ReadError(f"cycle {index}: {name} is at {level:.3f} V when wl_b rises, so row {cycle.address} is not selected alone")
        settled = start
        for line, name in enumerate(LINES):
            moved = [time for time in line_edges[line] if start <= time <= rise]
            if before is not None and (line in chosen) != (line in before) and not moved:
                raise ReadError(f"cycle {index}: {name} makes no edge before wl_b rises, though the address moved it")
            settled = max([settled, *moved])
        found.append((index, (rise - settled) * 1e9))
        before = chosen
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        times, table = read_table(folder / "read.txt")
        period = read_period(folder / "period.txt")
        print(f"read: {len(times)} points over {times[-1] * 1e9:.1f} ns at a {period:g} ns period")
        timed = access_times(times, table[:, 0], table[:, 1], period, vdd, stimulus.read_cycles())
        address_times, address_table = read_table(folder / "address.txt", ADDRESS_COLUMNS)
        slacks = address_slacks(address_times, address_table[:, 0], address_table[:, 1:], period, vdd, stimulus.read_cycles())
    except (KeyError, ValueError, ReadError) as error:
        print(f"read: no figure, {error}", file=sys.stderr)
        return 1
    for index, direction, access in timed:
        print(f"read: cycle {index}, dout{FAR_BIT} {'rises' if direction > 0 else 'falls'} {access:.3f} ns after the clock edge")
    for index, slack in slacks:
        print(f"read: cycle {index}, predecoded lines settled {slack:.3f} ns before wl_b rises")
    print(f"access_ns = {max(access for _, _, access in timed):.4f}")
    print(f"address_slack_ns = {min(slack for _, slack in slacks):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
