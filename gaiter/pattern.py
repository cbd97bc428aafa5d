"""Pattern checker for sampled data outputs"""

import os
import pathlib
import sys

from gaiter import stimulus
from gaiter.waveform import WaveformError, read_period, read_table, require_strobe, strobe, wrong_bits

OUTPUTS = [f"v(dout{bit})" for bit in range(stimulus.BITS)]


def read_waveform(path):
    """Time and one column per data output."""
    return read_table(path, OUTPUTS)


def count_errors(times, outputs, period_ns, vdd, cycles):
    """Bits read wrong or between 10% and 90% of vdd at their strobe, and the number of bits checked."""
    reads = stimulus.expected_reads(cycles)
    if not reads:
        raise WaveformError("the sequence reads nothing back")
    require_strobe(times, reads[-1][0], period_ns)
    errors = 0
    for index, address, data in reads:
        for bit, level in wrong_bits(times, outputs, vdd, strobe(index, period_ns), data):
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
