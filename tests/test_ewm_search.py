"""Known-answer test of the margin search written in benches/ewm.sp's .control block"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ewm.sp"
STAND_IN = ROOT / "tests" / "cases" / "ewm_standin.spice"
CLOSURE_MV = 5.0
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def control_block(deck):
    """The deck's .control block, from .control to .endc, as it stands now."""
    found = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*", deck.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert len(found) == 1, f"{deck.name} holds {len(found)} .control blocks, not one"
    return found[0]


def deck_parameters(deck, **values):
    """The deck's own .param and .csparam lines, which the control block reads, with some values set as a row's at would."""
    lines = []
    for line in deck.read_text().splitlines():
        if not re.match(r"\.(cs)?param\s", line, re.IGNORECASE):
            continue
        name = re.match(r"\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if name and name.group(1) in values:
            line = f".param {name.group(1)}={values[name.group(1)]}"
        lines.append(line)
    return lines


def deck_value(name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*$", DECK.read_text(), re.MULTILINE | re.IGNORECASE)
    assert len(found) == 1, f"{DECK.name} sets {name} {len(found)} times"
    return float(found[0])


def stand_in_level(knob):
    """The stand-in's bitline level at a knob setting: vbst = -knob x 1.45 V below 0, vfoot = knob x 0.4 V above."""
    vbst_top, vfoot_top = (float(re.search(rf"^let {name} = ({NUMBER})$", control_block(DECK), re.MULTILINE).group(1))
                           for name in ("vbst_top", "vfoot_top"))
    return knob * vfoot_top if knob > 0 else -0.3 * (-knob * vbst_top)


WIDE = {"bracket_strong": -1, "bracket_weak": 1}


def thresholds():
    """Thresholds 37% of the way to an end: above ground in the deck's own bracket, and on both sides of ground
    in the wide bracket that runs away from the cold corners pass."""
    strong, weak = stand_in_level(deck_value("bracket_strong")), stand_in_level(deck_value("bracket_weak"))
    assert strong < weak and weak > 0, "the deck's bracket has no written side above ground"
    wide_strong, wide_weak = stand_in_level(WIDE["bracket_strong"]), stand_in_level(WIDE["bracket_weak"])
    return [(round(strong + 0.37 * (weak - strong), 4), {}), (round(0.37 * wide_strong, 4), WIDE),
            (round(0.37 * wide_weak, 4), WIDE)]


def run_ngspice(folder, text):
    """ngspice in batch mode on one thread; its whole output."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH; this test needs it"
    deck = folder / "deck.sp"
    deck.write_text(text)
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=20,
                          env={"PATH": "/usr/bin:/bin", "OMP_NUM_THREADS": "1", "HOME": str(folder)})
    return done.stdout + done.stderr


def search(folder, threshold, bracket=None):
    """The ewm search on the stand-in whose far cell is written below threshold volts."""
    control = control_block(DECK).replace(".control", ".control\nset num_threads=1", 1)
    text = "\n".join([STAND_IN.read_text(), f".param threshold={threshold}", *deck_parameters(DECK, **(bracket or {})),
                       control, ".end", ""])
    return run_ngspice(folder, text)


def printed(text, name):
    return [float(value) for value in re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)]


@pytest.mark.parametrize("threshold, bracket", thresholds(), ids=["own_bracket", "wide_below_ground", "wide_above_ground"])
def test_margin_closes_on_the_threshold(tmp_path, threshold, bracket):
    text = search(tmp_path, threshold, bracket)
    margins = printed(text, "margin_mv")
    assert len(margins) == 1, text[-3000:]
    threshold_mv = 1000 * threshold
    # the last written level lies below the threshold, within the search's closure
    assert threshold_mv - CLOSURE_MV - 1e-3 <= margins[0] < threshold_mv, (margins, threshold_mv)
    # the default-code run: vbst at the supply and vfoot at 0 put the stand-in's bitline at -0.36 V
    assert printed(text, "level_mv") == [pytest.approx(-360, abs=0.01)]
    assert printed(text, "headroom_mv") == [pytest.approx(margins[0] + 360, abs=0.01)]


@pytest.mark.parametrize("threshold, reason", [(-10, "not written at the strongest"), (10, "written at the weakest")])
def test_no_bracket_prints_no_figure(tmp_path, threshold, reason):
    text = search(tmp_path, threshold)
    assert reason in text, text[-3000:]
    assert "no figure" in text
    for name in ("margin_mv", "level_mv", "headroom_mv"):
        assert not printed(text, name), name
