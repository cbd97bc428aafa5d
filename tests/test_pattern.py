"""Pattern checker tests"""

import numpy as np
import pytest

from gaiter import pattern, stimulus

VDD = 1.2
PERIOD = 10.0


def ideal_outputs(cycles, period_ns=PERIOD, vdd=VDD, skew_ns=3.0):
    """dout as a macro with a fixed access time would drive it: each read's data from skew_ns after its clock edge."""
    times = np.arange(0, len(cycles) * period_ns + 0.01, 0.05) * 1e-9
    outputs = np.zeros((len(times), stimulus.BITS))
    for index, _, data in stimulus.expected_reads(cycles):
        start = (index * period_ns + skew_ns) * 1e-9
        for bit in range(stimulus.BITS):
            outputs[times >= start, bit] = vdd * (data >> bit & 1)
    return times, outputs


def write_waveform(path, times, outputs):
    header = "time " + " ".join(f"v(dout{bit})" for bit in range(stimulus.BITS))
    rows = [" ".join(f"{value:.6e}" for value in (time, *row)) for time, row in zip(times, outputs)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_sequence_covers_every_cell_both_ways():
    cycles = stimulus.pattern_cycles()
    reads = stimulus.expected_reads(cycles)
    assert len(cycles) == 65
    assert len(reads) == 32
    seen = {(address, data) for _, address, data in reads}
    for word in range(stimulus.WORDS):
        assert (word, stimulus.checkerboard(word)) in seen
        assert (word, stimulus.checkerboard(word) ^ 0xFFFF) in seen
    assert stimulus.checkerboard(0) == 0xAAAA
    assert stimulus.checkerboard(1) == 0x5555


def test_clean_run_has_no_errors():
    cycles = stimulus.pattern_cycles()
    times, outputs = ideal_outputs(cycles)
    assert pattern.count_errors(times, outputs, PERIOD, VDD, cycles) == (0, 512)


def test_one_flipped_bit_is_one_error():
    cycles = stimulus.pattern_cycles()
    times, outputs = ideal_outputs(cycles)
    index = stimulus.expected_reads(cycles)[5][0]
    window = (times > (index * PERIOD + 3.5) * 1e-9) & (times < (index + 1) * PERIOD * 1e-9)
    outputs[window, 7] = VDD - outputs[window, 7]
    assert pattern.count_errors(times, outputs, PERIOD, VDD, cycles)[0] == 1


def test_middle_level_counts_as_error_at_both_ends():
    cycles = stimulus.pattern_cycles()
    index = stimulus.expected_reads(cycles)[0][0]
    window_of = lambda times: (times > (index * PERIOD + 3.5) * 1e-9) & (times < (index + 1) * PERIOD * 1e-9)
    for level in (0.11 * VDD, 0.89 * VDD):
        times, outputs = ideal_outputs(cycles)
        outputs[window_of(times), 0] = level
        assert pattern.count_errors(times, outputs, PERIOD, VDD, cycles)[0] == 1
    for level in (0.09 * VDD, 0.91 * VDD):
        times, outputs = ideal_outputs(cycles)
        outputs[window_of(times), 0] = level
        expected = int((level > VDD / 2) != bool(stimulus.expected_reads(cycles)[0][2] & 1))
        assert pattern.count_errors(times, outputs, PERIOD, VDD, cycles)[0] == expected


def test_inverted_outputs_fail_every_bit():
    cycles = stimulus.pattern_cycles()
    times, outputs = ideal_outputs(cycles)
    assert pattern.count_errors(times, VDD - outputs, PERIOD, VDD, cycles)[0] == 512


def test_late_data_is_caught():
    cycles = stimulus.pattern_cycles()
    times, outputs = ideal_outputs(cycles, skew_ns=9.9)
    errors, _ = pattern.count_errors(times, outputs, PERIOD, VDD, cycles)
    assert errors > 100


def test_wrong_period_is_caught():
    cycles = stimulus.pattern_cycles()
    times, outputs = ideal_outputs(cycles, period_ns=PERIOD * 2)
    errors, _ = pattern.count_errors(times, outputs, PERIOD, VDD, cycles)
    assert errors > 100


def test_short_run_fails():
    cycles = stimulus.pattern_cycles()
    times, outputs = ideal_outputs(cycles)
    keep = times < 600e-9
    with pytest.raises(pattern.WaveformError):
        pattern.count_errors(times[keep], outputs[keep], PERIOD, VDD, cycles)


def test_waveform_file_round_trip(tmp_path):
    cycles = stimulus.pattern_cycles()
    times, outputs = ideal_outputs(cycles)
    write_waveform(tmp_path / "dout.txt", times[::4], outputs[::4])
    read_times, read_outputs = pattern.read_waveform(tmp_path / "dout.txt")
    assert pattern.count_errors(read_times, read_outputs, PERIOD, VDD, cycles) == (0, 512)


def test_wrong_output_columns_fail(tmp_path):
    path = tmp_path / "dout.txt"
    times, outputs = ideal_outputs(stimulus.pattern_cycles())
    write_waveform(path, times[:50], outputs[:50])
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("dout3", "dout4")] + lines[1:]))
    with pytest.raises(pattern.WaveformError):
        pattern.read_waveform(path)


def test_main_fails_without_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "period.txt").write_text("10\n")
    assert pattern.main() == 1


def test_main_prints_errors(tmp_path, monkeypatch, capsys):
    cycles = stimulus.pattern_cycles()
    times, outputs = ideal_outputs(cycles, period_ns=6.667)
    write_waveform(tmp_path / "dout.txt", times[::2], outputs[::2])
    (tmp_path / "period.txt").write_text("6.667\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pattern.main() == 0
    assert "errors = 0" in capsys.readouterr().out


def aliased_outputs(cycles, period_ns=PERIOD, vdd=VDD, skew_ns=3.0):
    """dout of a macro whose decoder ignores addr3, so each address opens its own row and the one 8 away.

    Rows start at the inverse checkerboard, as the deck's .ic lines set them. A write sets both rows;
    a read whose two rows disagree drives dout to the middle of the supply.
    """
    rows = [stimulus.checkerboard(word, inverse=True) for word in range(stimulus.WORDS)]
    times = np.arange(0, len(cycles) * period_ns + 0.01, 0.05) * 1e-9
    outputs = np.zeros((len(times), stimulus.BITS))
    for index, cycle in enumerate(cycles):
        opened = (cycle.address, cycle.address ^ 8)
        if cycle.write:
            for row in opened:
                rows[row] = cycle.data
            continue
        start = (index * period_ns + skew_ns) * 1e-9
        for bit in range(stimulus.BITS):
            levels = {rows[row] >> bit & 1 for row in opened}
            outputs[times >= start, bit] = vdd * levels.pop() if len(levels) == 1 else vdd / 2
    return times, outputs


def test_march_order_catches_an_address_alias():
    cycles = stimulus.pattern_cycles()
    times, outputs = aliased_outputs(cycles)
    errors, bits = pattern.count_errors(times, outputs, PERIOD, VDD, cycles)
    assert bits == 512
    assert errors >= 8 * stimulus.BITS
