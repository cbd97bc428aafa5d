"""Transients a margin search of benches/ewm.sp's .control block takes, on two stand-ins of known threshold"""

import pathlib
import re

import pytest

from control_deck import NUMBER, control_block, deck_parameters, deck_value, printed, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ewm.sp"
STAND_INS = {name: ROOT / "tests" / "cases" / f"{name}.spice" for name in ("ewm_standin", "ewm_dip_standin")}
CLOSURE_MV = 5.0
WIDE = {"bracket_strong": -1, "bracket_weak": 1}

# Tries of a closed search on a stand-in, without the default-code run: the default bracket
# (200 mV of vfoot) halves 6 times to 3.1 mV, the wide one (-1 to +1) 8 times, and a search that
# reaches on past the default bracket halves at most 6 times more. The old search, from 0 to 1,
# took 7, 8 and 7.
MOST_TRIES = {"own": 6, "wide": 8, "reach": 12}


def stand_in_level(knob):
    """Both stand-ins' bitline level at a knob setting: vbst = -knob x 1.45 V below 0, vfoot = knob x 0.4 V above."""
    return knob * 0.4 if knob > 0 else -0.3 * (-knob * 1.45)


def search(folder, stand_in, threshold, bracket):
    """The deck's control block on the stand-in and the threshold; ngspice's output."""
    text = "\n".join([stand_in.read_text(), f".param threshold={threshold}", *deck_parameters(DECK, **bracket),
                      control_block(DECK), ".end", ""])
    return run_ngspice(folder, text, 20)


def steps(text):
    """The knobs of the deck's "step N:" echoes, in order, checked to count from 1."""
    found = re.findall(rf"^step (\d+): knob ({NUMBER})", text, re.MULTILINE)
    assert [int(number) for number, _ in found] == list(range(1, len(found) + 1)), found
    return [float(knob) for _, knob in found]


def cases():
    """Thresholds 10%, 37% and 90% of the way across the deck's bracket, past each end of it within the reach,
    and on both sides of ground in the wide bracket."""
    strong, weak = stand_in_level(deck_value(DECK, "bracket_strong")), stand_in_level(deck_value(DECK, "bracket_weak"))
    far_strong, far_weak = stand_in_level(deck_value(DECK, "reach_strong")), stand_in_level(deck_value(DECK, "reach_weak"))
    wide_strong, wide_weak = stand_in_level(WIDE["bracket_strong"]), stand_in_level(WIDE["bracket_weak"])
    found = []
    for stand_in in STAND_INS:
        found += [pytest.param(stand_in, round(strong + share * (weak - strong), 4), "own", id=f"{stand_in}-own-{share}")
                  for share in (0.1, 0.37, 0.9)]
        found += [pytest.param(stand_in, round((1 - share) * end + share * far, 4), "reach", id=f"{stand_in}-reach-{side}")
                  for share, end, far, side in ((0.6, strong, far_strong, "strong"), (0.6, weak, far_weak, "weak"))]
        found += [pytest.param(stand_in, round(share * level, 4), "wide", id=f"{stand_in}-wide-{side}")
                  for share, level, side in ((0.37, wide_strong, "below_ground"), (0.6, wide_weak, "above_ground"))]
    return found


@pytest.mark.parametrize("stand_in, threshold, bracket", cases())
def test_search_closes_within_its_tries(tmp_path, stand_in, threshold, bracket):
    text = search(tmp_path, STAND_INS[stand_in], threshold, WIDE if bracket == "wide" else {})
    knobs = steps(text)
    margins = printed(text, "margin_mv")
    print(f"{stand_in} {bracket} bracket, threshold {1000 * threshold:.1f} mV: {len(knobs)} tries and the "
          f"default-code run, {len(knobs) + 1} transients, margin {margins}")
    assert len(margins) == 1, text[-3000:]
    assert 1000 * threshold - CLOSURE_MV - 1e-3 <= margins[0] < 1000 * threshold, (margins, threshold)
    assert len(knobs) <= MOST_TRIES[bracket], knobs
    # every try lies inside the deck's bracket, and none repeats
    ends = {"own": (deck_value(DECK, "bracket_strong"), deck_value(DECK, "bracket_weak")),
            "reach": (deck_value(DECK, "reach_strong"), deck_value(DECK, "reach_weak")),
            "wide": (WIDE["bracket_strong"], WIDE["bracket_weak"])}[bracket]
    assert all(min(ends) <= knob <= max(ends) for knob in knobs), knobs
    assert len(set(knobs)) == len(knobs), knobs


@pytest.mark.parametrize("stand_in", STAND_INS)
def test_the_reach_end_is_simulated_when_every_try_falls_on_one_side(tmp_path, stand_in):
    """A threshold just above the reach: every try writes, past the bracket too, and so does the reach's weak end,
    tried last."""
    far_weak = deck_value(DECK, "reach_weak")
    text = search(tmp_path, STAND_INS[stand_in], round(stand_in_level(far_weak) + 0.002, 4), {})
    knobs = steps(text)
    print(f"{stand_in}: {len(knobs)} tries, the last at the reach's weak end {far_weak}")
    assert knobs[-1] == pytest.approx(far_weak), knobs
    assert sum(knob > deck_value(DECK, "bracket_weak") for knob in knobs) > 1, knobs
    assert len(knobs) <= deck_value(DECK, "search_tries"), knobs
    assert "no bracket: the far cell is written at the weakest setting" in text
    assert "no figure" in text and not printed(text, "margin_mv")
