"""Read access measurement tests"""

import pathlib
import re

import numpy as np
import pytest

from gaiter import read_access, stimulus

VDD = 1.2
PERIOD = 10.0
STEP_NS = 0.01
RAMP_NS = 0.1


def ramp(times, start_ns, low, high):
    """Level that moves from low to high along a 100 ps ramp starting at start_ns."""
    share = np.clip((times * 1e9 - start_ns) / RAMP_NS, 0, 1)
    return low + share * (high - low)


def waveforms(cycles, rise_ns=2.0, fall_ns=3.0, clock_delay_ns=0.2, period_ns=PERIOD, vdd=VDD):
    """clk and the far bit as the read slice would drive them: each read's data crosses 50% rise_ns or fall_ns after the clock's 50% point."""
    times = np.arange(0, len(cycles) * period_ns + STEP_NS / 2, STEP_NS) * 1e-9
    clock = np.zeros_like(times)
    for index in range(len(cycles)):
        start = index * period_ns + clock_delay_ns
        clock += ramp(times, start, 0, vdd) - ramp(times, start + period_ns / 2, 0, vdd)
    far_bit = np.zeros_like(times)
    level = 0.0
    for index, _, data in stimulus.expected_reads(cycles):
        target = vdd * (data >> read_access.FAR_BIT & 1)
        if target == level:
            continue
        delay = rise_ns if target > level else fall_ns
        start = index * period_ns + clock_delay_ns + RAMP_NS / 2 + delay - RAMP_NS / 2
        after = times * 1e9 >= start
        far_bit[after] = ramp(times[after], start, level, target)
        level = target
    return times, clock, far_bit


def write_table(path, times, clock, far_bit):
    header = "time " + " ".join(read_access.COLUMNS)
    rows = [" ".join(f"{value:.6e}" for value in row) for row in zip(times, clock, far_bit)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def address_waveforms(cycles, settle_ns=0.5, enable_ns=1.2, period_ns=PERIOD, vdd=VDD):
    """wl_b and the eight predecoded lines: each cycle's two lines settle settle_ns after its start, and wl_b rises enable_ns after it."""
    times = np.arange(0, len(cycles) * period_ns + STEP_NS / 2, STEP_NS) * 1e-9
    enable = np.zeros_like(times)
    lines = np.zeros((len(times), len(read_access.LINES)))
    chosen_before = set()
    for index, cycle in enumerate(cycles):
        start = index * period_ns
        enable += ramp(times, start + enable_ns - RAMP_NS / 2, 0, vdd) - ramp(times, start + enable_ns + 3.0, 0, vdd)
        chosen = read_access.selecting_lines(cycle.address)
        for line in range(len(read_access.LINES)):
            was, now = (line in chosen_before) * vdd, (line in chosen) * vdd
            if was != now:
                after = times * 1e9 >= start + settle_ns - RAMP_NS / 2
                lines[after, line] = ramp(times[after], start + settle_ns - RAMP_NS / 2, was, now)
        chosen_before = chosen
    return times, enable, lines


def write_address_table(path, times, enable, lines):
    header = "time " + " ".join(read_access.ADDRESS_COLUMNS)
    rows = [" ".join(f"{value:.6e}" for value in (time, level, *row)) for time, level, row in zip(times, enable, lines)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def far_reads(cycles):
    return [index for index, address, _ in stimulus.expected_reads(cycles) if address == read_access.FAR_WORD]


def test_sequence_reads_each_polarity_after_its_inverse():
    cycles = stimulus.read_cycles()
    reads = stimulus.expected_reads(cycles)
    assert len(cycles) == 9
    assert [(address, data) for _, address, data in reads] == [(0, 0xAAAA), (15, 0x5555), (0, 0x5555), (15, 0xAAAA)]
    assert cycles[reads[0][0] - 1].write and cycles[reads[0][0] - 1].data == 0x5555
    for first, second in ((0, 1), (2, 3)):
        assert reads[first][2] ^ reads[second][2] == 0xFFFF
    assert reads[3][2] >> read_access.FAR_BIT & 1 != reads[1][2] >> read_access.FAR_BIT & 1


def test_known_access_is_measured():
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles, rise_ns=2.0, fall_ns=3.0)
    timed = read_access.access_times(times, clock, far_bit, PERIOD, VDD, cycles)
    assert [index for index, _, _ in timed] == far_reads(cycles)
    by_direction = {direction: access for _, direction, access in timed}
    assert by_direction[1] == pytest.approx(2.0, abs=0.002)
    assert by_direction[-1] == pytest.approx(3.0, abs=0.002)


@pytest.mark.parametrize("rise_ns, fall_ns", [(1.5, 3.2), (3.2, 1.5)])
def test_slower_polarity_wins_in_both_orders(rise_ns, fall_ns):
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles, rise_ns=rise_ns, fall_ns=fall_ns)
    timed = read_access.access_times(times, clock, far_bit, PERIOD, VDD, cycles)
    assert max(access for _, _, access in timed) == pytest.approx(3.2, abs=0.002)


def test_access_is_taken_from_the_clock_edge():
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles, clock_delay_ns=0.7)
    timed = read_access.access_times(times, clock, far_bit, PERIOD, VDD, cycles)
    assert max(access for _, _, access in timed) == pytest.approx(3.0, abs=0.002)


def test_late_settling_after_a_glitch_counts():
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles, rise_ns=2.0, fall_ns=2.0)
    index = far_reads(cycles)[0]
    glitch = (times > (index * PERIOD + 2.5) * 1e-9) & (times < (index * PERIOD + 4.0) * 1e-9)
    far_bit[glitch] = VDD - far_bit[glitch]
    timed = read_access.access_times(times, clock, far_bit, PERIOD, VDD, cycles)
    assert timed[0][2] == pytest.approx(3.75, abs=0.01)


@pytest.mark.parametrize("read_number", [0, 1, 2, 3])
def test_wrong_far_bit_in_any_read_gives_no_figure(read_number):
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles)
    index, address, _ = stimulus.expected_reads(cycles)[read_number]
    window = (times > (index * PERIOD + 5) * 1e-9) & (times < (index + 1) * PERIOD * 1e-9)
    far_bit[window] = VDD - far_bit[window]
    with pytest.raises(read_access.ReadError, match=f"cycle {index} word {address} bit 15"):
        read_access.access_times(times, clock, far_bit, PERIOD, VDD, cycles)


@pytest.mark.parametrize("level", [0.11 * VDD, 0.5 * VDD, 0.89 * VDD])
def test_undecided_far_bit_gives_no_figure(level):
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles)
    index = far_reads(cycles)[1]
    window = (times > (index * PERIOD + 5) * 1e-9) & (times < (index + 1) * PERIOD * 1e-9)
    far_bit[window] = level
    with pytest.raises(read_access.ReadError):
        read_access.access_times(times, clock, far_bit, PERIOD, VDD, cycles)


def test_inverted_outputs_give_no_figure():
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles)
    with pytest.raises(read_access.ReadError):
        read_access.access_times(times, clock, VDD - far_bit, PERIOD, VDD, cycles)


def test_data_before_the_clock_is_no_edge():
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles, rise_ns=-0.08, fall_ns=-0.08)
    with pytest.raises(read_access.ReadError, match="no edge"):
        read_access.access_times(times, clock, far_bit, PERIOD, VDD, cycles)


def test_missing_clock_edge_gives_no_figure():
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles)
    index = far_reads(cycles)[0]
    clock[(times > (index * PERIOD - 1) * 1e-9) & (times < (index * PERIOD + 4) * 1e-9)] = 0
    with pytest.raises(read_access.ReadError, match="rising clock edges"):
        read_access.access_times(times, clock, far_bit, PERIOD, VDD, cycles)


def test_short_run_gives_no_figure():
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles)
    keep = times < (len(cycles) - 0.5) * PERIOD * 1e-9
    with pytest.raises(read_access.ReadError, match="before the last strobe"):
        read_access.access_times(times[keep], clock[keep], far_bit[keep], PERIOD, VDD, cycles)


def test_table_round_trip(tmp_path):
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles, rise_ns=2.5, fall_ns=1.25)
    write_table(tmp_path / "read.txt", times[::2], clock[::2], far_bit[::2])
    read_times, table = read_access.read_table(tmp_path / "read.txt")
    timed = read_access.access_times(read_times, table[:, 0], table[:, 1], PERIOD, VDD, cycles)
    assert max(access for _, _, access in timed) == pytest.approx(2.5, abs=0.002)


def test_table_without_the_clock_fails(tmp_path):
    path = tmp_path / "read.txt"
    times, clock, far_bit = waveforms(stimulus.read_cycles())
    write_table(path, times[:50], clock[:50], far_bit[:50])
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(clk) ", "")] + lines[1:]))
    with pytest.raises(read_access.ReadError):
        read_access.read_table(path)


def test_known_address_slack_is_measured():
    cycles = stimulus.read_cycles()
    times, enable, lines = address_waveforms(cycles, settle_ns=0.55, enable_ns=1.2)
    slacks = read_access.address_slacks(times, enable, lines, PERIOD, VDD, cycles)
    assert [index for index, _ in slacks] == list(range(len(cycles)))
    # a cycle whose address stays has no line edge, so its lines settled at the cycle's start
    for index, slack in slacks:
        moved = index == 0 or cycles[index].address != cycles[index - 1].address
        assert slack == pytest.approx(0.65 if moved else 1.2, abs=0.002), index


def test_wrong_row_at_the_enable_gives_no_slack():
    cycles = stimulus.read_cycles()
    times, enable, lines = address_waveforms(cycles, settle_ns=1.5, enable_ns=1.2)
    with pytest.raises(read_access.ReadError, match="is not selected alone"):
        read_access.address_slacks(times, enable, lines, PERIOD, VDD, cycles)


def test_stuck_line_gives_no_slack():
    cycles = stimulus.read_cycles()
    times, enable, lines = address_waveforms(cycles)
    moved = next(index for index in range(1, len(cycles)) if cycles[index].address != cycles[index - 1].address)
    line = sorted(read_access.selecting_lines(cycles[moved].address) - read_access.selecting_lines(cycles[moved - 1].address))[0]
    # the line moves 1 ns before the cycle starts, after the cycle before has used it
    start = moved * PERIOD * 1e-9
    early = (times >= start - 1e-9) & (times < start + 1.2e-9)
    lines[early, line] = lines[np.searchsorted(times, start + 1.2e-9), line]
    with pytest.raises(read_access.ReadError, match="makes no edge"):
        read_access.address_slacks(times, enable, lines, PERIOD, VDD, cycles)


def test_main_prints_the_slower_read(tmp_path, monkeypatch, capsys):
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles, rise_ns=3.4, fall_ns=2.2)
    write_table(tmp_path / "read.txt", times[::3], clock[::3], far_bit[::3])
    write_address_table(tmp_path / "address.txt", *address_waveforms(cycles, settle_ns=0.6))
    (tmp_path / "period.txt").write_text("10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert read_access.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(figures) == ["access_ns", "address_slack_ns"]
    assert float(figures["access_ns"]) == pytest.approx(3.4, abs=0.005)
    assert float(figures["address_slack_ns"]) == pytest.approx(0.6, abs=0.005)


def test_main_prints_no_figure_on_a_wrong_read(tmp_path, monkeypatch, capsys):
    cycles = stimulus.read_cycles()
    times, clock, far_bit = waveforms(cycles)
    index = stimulus.expected_reads(cycles)[0][0]
    far_bit[times > (index * PERIOD + 5) * 1e-9] = VDD / 2
    write_table(tmp_path / "read.txt", times[::3], clock[::3], far_bit[::3])
    (tmp_path / "period.txt").write_text("10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert read_access.main() == 1
    assert "access_ns" not in capsys.readouterr().out


def test_main_fails_without_supply_or_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "period.txt").write_text("10\n")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert read_access.main() == 1
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert read_access.main() == 1


def slice_start_content():
    """Stored bit of every cell that the read deck's .ic lines set, from the node that each cell holds low."""
    text = (pathlib.Path(__file__).resolve().parent.parent / "benches" / "read.sp").read_text()
    cells = {}
    for word, bit, node in re.findall(r"v\(xdut\.xcell(\d+)_(\d+)\.(qb?)\)=0", text):
        assert (int(word), int(bit)) not in cells, f"cell {word}_{bit} is set twice"
        cells[int(word), int(bit)] = int(node == "qb")
    return cells


def test_read_deck_sets_every_cell_of_the_slice():
    far_column = {(word, read_access.FAR_BIT) for word in range(stimulus.WORDS)}
    read_rows = {(word, bit) for word in (0, read_access.FAR_WORD) for bit in range(stimulus.BITS)}
    assert set(slice_start_content()) == far_column | read_rows


def test_every_write_flips_the_far_bit():
    stored = slice_start_content()
    for cycle in stimulus.read_cycles():
        if cycle.write:
            bit = cycle.data >> read_access.FAR_BIT & 1
            assert stored[cycle.address, read_access.FAR_BIT] != bit, f"word {cycle.address}"
            stored[cycle.address, read_access.FAR_BIT] = bit


def test_first_far_read_sees_every_other_cell_of_the_column_opposing():
    stored = slice_start_content()
    data = [read for read in stimulus.expected_reads(stimulus.read_cycles()) if read[1] == read_access.FAR_WORD][0][2]
    for word in range(1, read_access.FAR_WORD):
        assert stored[word, read_access.FAR_BIT] != data >> read_access.FAR_BIT & 1


def test_whole_macro_table_fails(tmp_path):
    path = tmp_path / "read.txt"
    times, clock, far_bit = waveforms(stimulus.read_cycles())
    header = "time v(clk) " + " ".join(f"v(dout{bit})" for bit in range(stimulus.BITS))
    rows = [" ".join(f"{value:.6e}" for value in (time, level, *[bit] * stimulus.BITS)) for time, level, bit in zip(times[:50], clock[:50], far_bit[:50])]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(read_access.ReadError, match="header"):
        read_access.read_table(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "read.txt"
    times, clock, far_bit = waveforms(stimulus.read_cycles())
    write_table(path, times[:50], clock[:50], far_bit[:50])
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(read_access.ReadError):
        read_access.read_table(path)
