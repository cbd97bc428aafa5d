"""Waveform reader tests"""

import numpy as np
import pytest

from gaiter import waveform

COLUMNS = ["v(clk)", "v(dout0)", "v(dout1)"]


def write_table(path, rows=50):
    times = np.arange(rows) * 1e-11
    header = "time " + " ".join(COLUMNS)
    lines = [" ".join(f"{value:.6e}" for value in (time, 0.0, 1.2 * (index % 2), 0.6)) for index, time in enumerate(times)]
    path.write_text(header + "\n" + "\n".join(lines) + "\n")
    return times


def test_table_round_trip(tmp_path):
    times = write_table(tmp_path / "wave.txt")
    read_times, table = waveform.read_table(tmp_path / "wave.txt", COLUMNS)
    assert np.allclose(read_times, times)
    assert table.shape == (50, 3)
    assert table[1, 1] == pytest.approx(1.2)
    assert table[0, 2] == pytest.approx(0.6)


@pytest.mark.parametrize("damage", ["missing", "empty", "header", "order", "garbled", "ragged", "backwards", "one row"])
def test_bad_table_fails(tmp_path, damage):
    path = tmp_path / "wave.txt"
    write_table(path)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "header":
        path.write_text("\n".join([lines[0].replace("v(clk) ", "")] + lines[1:]))
    elif damage == "order":
        path.write_text("\n".join([lines[0].replace("dout0", "doutx").replace("dout1", "dout0").replace("doutx", "dout1")] + lines[1:]))
    elif damage == "garbled":
        path.write_text("\n".join(lines[:10] + [lines[10].replace("e", "x", 1)] + lines[11:]))
    elif damage == "ragged":
        path.write_text("\n".join(lines[:10] + [lines[10].rsplit(" ", 1)[0]] + lines[11:]))
    elif damage == "backwards":
        path.write_text("\n".join(lines[:10] + [lines[11], lines[10]] + lines[12:]))
    elif damage == "one row":
        path.write_text("\n".join(lines[:2]))
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path, COLUMNS)


def test_period_is_read(tmp_path):
    (tmp_path / "period.txt").write_text("6.667\n")
    assert waveform.read_period(tmp_path / "period.txt") == pytest.approx(6.667)


@pytest.mark.parametrize("text", ["", "ten", "0.01", "1e6"])
def test_bad_period_fails(tmp_path, text):
    path = tmp_path / "period.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.read_period(path)


def test_missing_period_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_period(tmp_path / "period.txt")


@pytest.mark.parametrize("level, expected", [(0.0, []), (1.2, [1]), (0.13, [1]), (1.07, [1]), (0.11, [])])
def test_wrong_bits_at_both_thresholds(level, expected):
    times = np.array([0.0, 1.0])
    outputs = np.array([[1.2, level], [1.2, level]])
    assert [bit for bit, _ in waveform.wrong_bits(times, outputs, 1.2, 0.5, 0b01)] == expected


def test_wrong_bits_reads_at_the_asked_time():
    times = np.array([0.0, 1.0, 2.0])
    outputs = np.array([[0.0], [0.0], [1.2]])
    assert waveform.wrong_bits(times, outputs, 1.2, 0.5, 1) != []
    assert waveform.wrong_bits(times, outputs, 1.2, 2.0, 1) == []
