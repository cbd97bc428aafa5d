"""Logic bench runner tests"""

import pytest

from gaiter import logic_bench

SCREEN_LOG = """\
pass  normal mode pass-through: 0 of 40 cycles differ
FAIL  stuck cell result: screen_fail 0 screen_code 7, expected 1 and 7
pass  stuck cell stops: last write at code 7, expected 7
checks run: 3
failures = 1
""".splitlines()

RESET_LOG = """\
test low after reset
unknown  test low, cycle 0 after the edge: 3 output bits, 0000xxx0000000000000000000000
unknown  test high, cycle 2 mid-cycle: 1 output bits, 00000000000000000000000000x00
12 samples of 29 output bits
reset_unknowns = 4
""".splitlines()


def replaced(lines, old, new):
    return [new if line == old else line for line in lines]


def test_screen_failures_known_answer():
    assert logic_bench.screen_failures(SCREEN_LOG) == 1


def test_screen_failures_disagree_with_check_lines():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.screen_failures(replaced(SCREEN_LOG, "failures = 1", "failures = 0"))


def test_screen_check_count_disagrees():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.screen_failures(replaced(SCREEN_LOG, "checks run: 3", "checks run: 4"))


@pytest.mark.parametrize("figure", [None, "failures = one", "failures = -1", "failures ="])
def test_screen_figure_missing_or_garbled(figure):
    lines = [line for line in SCREEN_LOG if not line.startswith("failures")]
    if figure is not None:
        lines.append(figure)
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.screen_failures(lines)


def test_screen_figure_twice():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.screen_failures(SCREEN_LOG + ["failures = 1"])


def test_screen_without_checks():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.screen_failures(["checks run: 0", "failures = 0"])


def test_reset_unknowns_known_answer():
    assert logic_bench.reset_unknowns(RESET_LOG) == 4


def test_reset_unknowns_disagree_with_samples():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.reset_unknowns(replaced(RESET_LOG, "reset_unknowns = 4", "reset_unknowns = 0"))


def test_reset_without_samples():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.reset_unknowns(replaced(RESET_LOG, "12 samples of 29 output bits", "no samples"))


def test_reset_figure_missing():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.reset_unknowns(RESET_LOG[:-1])


def test_benches_run_clean(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "reset_unknowns = 0" in lines


def test_missing_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "BENCHES", [
        ("screen_tb", "benches/logic/missing_tb.sv", "failures", logic_bench.screen_failures),
    ])
    assert logic_bench.main() != 0
    assert "failures =" not in capsys.readouterr().out
