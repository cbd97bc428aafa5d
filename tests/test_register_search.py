"""Known-answer test of the setup and hold searches written in benches/register.sp's .control block"""

import pathlib

import pytest

from control_deck import control_block, deck_parameters, deck_value, printed, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "register.sp"
STAND_IN = ROOT / "tests" / "cases" / "register_standin.spice"
CLOSURE_NS = 0.005
CLOCK_TO_Q_NS = 0.3


def search(folder, setup_ns, hold_ns, window=None):
    """The register bench's searches on the stand-in that needs setup_ns and hold_ns at the pins."""
    text = "\n".join([STAND_IN.read_text(), f".param setup_thr={setup_ns}n", f".param hold_thr={hold_ns}n",
                      *deck_parameters(DECK, "n", **(window or {})), control_block(DECK), ".end", ""])
    return run_ngspice(folder, text, 60)


def inside_window(value):
    """True where a threshold lies inside the deck's own search window, with a margin of two closures."""
    return deck_value(DECK, "window_late", "n") + 2 * CLOSURE_NS < value < deck_value(DECK, "window_early", "n") - 2 * CLOSURE_NS


# thresholds above zero, and each of setup and hold below zero, as the clock's insertion delay
# allows; the two always leave a window of at least zero width
@pytest.mark.parametrize("setup_ns, hold_ns", [(0.137, 0.211), (-0.083, 0.121), (0.142, -0.047)],
                         ids=["above_zero", "setup_below_zero", "hold_below_zero"])
def test_searches_close_on_the_thresholds(tmp_path, setup_ns, hold_ns):
    assert inside_window(setup_ns) and inside_window(hold_ns)
    text = search(tmp_path, setup_ns, hold_ns)
    # the smallest passing offset lies at or above the threshold, within the search's closure
    for name, threshold in (("setup_ns", setup_ns), ("hold_ns", hold_ns)):
        values = printed(text, name)
        assert len(values) == 1, text[-3000:]
        assert threshold - 1e-4 <= values[0] <= threshold + CLOSURE_NS + 1e-4, (name, values, threshold)
    assert printed(text, "clk_q_ns") == [pytest.approx(CLOCK_TO_Q_NS, abs=0.002)]
    assert "no bracket" not in text


# The stand-in's q moves 0.3 ns after the clock, so it can't take data later than that, and
# the late case narrows the window's latest edge to -0.2 ns instead.
@pytest.mark.parametrize("setup_ns, window, reason", [(1.5, {}, "not taken at the earliest"),
                                                      (-0.25, {"window_late": -0.2}, "taken at the latest")])
def test_no_bracket_prints_no_figure(tmp_path, setup_ns, window, reason):
    hold_ns = 0.3
    assert inside_window(hold_ns)
    text = search(tmp_path, setup_ns, hold_ns, window)
    assert f"no bracket, the data is {reason}" in text, text[-3000:]
    assert "no figure for setup_ns" in text
    assert not printed(text, "setup_ns")
    # the hold search, which brackets, still gives its figure
    assert hold_ns - 1e-4 <= printed(text, "hold_ns")[0] <= hold_ns + CLOSURE_NS + 1e-4


def test_a_run_that_never_takes_the_data_gives_no_figure(tmp_path):
    # a setup longer than the half cycle that the data leads the edge by: even the long-setup reference misses the new level
    text = search(tmp_path, 2.5, 0.1)
    assert "q does not take the data" in text, text[-3000:]
    for name in ("clk_q_ns", "setup_ns", "hold_ns"):
        assert not printed(text, name), name
