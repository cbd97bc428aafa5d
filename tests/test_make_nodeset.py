"""The far slice's operating-point guess: tools/make_nodeset.py on a printed solution, and the committed guess against the far slice"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import make_nodeset  # noqa: E402

CASE = ROOT / "tests" / "cases" / "nodeset_solution.log"
GUESS = ROOT / "macro" / "far_slice_nodeset.spice"
SLICE = ROOT / "macro" / "far_slice.spice"


def guess_of(lines):
    out = {}
    for line in lines:
        match = re.fullmatch(r"\.nodeset v\((\S+)\)=\{([0-9.]+)\*vdd\}", line)
        assert match, line
        out[match.group(1)] = float(match.group(2))
    return out


def test_reads_the_first_solution_only():
    values = make_nodeset.first_solution(CASE.read_text())
    assert values["xslice.pre_b"] == 0.0
    assert values["xslice.xpre_buf.net1"] == 1.32
    assert "vdd#branch" in values
    assert make_nodeset.supply(CASE.read_text()) == 1.32


def test_writes_fractions_of_the_supply_and_sets_the_latches():
    text = CASE.read_text()
    guess = guess_of(make_nodeset.nodeset_lines(make_nodeset.first_solution(text), 1.32))
    assert guess["xslice.xpre_buf.net1"] == 1.0
    assert guess["xslice.nvss"] == pytest.approx(0.176 / 1.32, abs=1e-4)
    # branch currents, nodes outside the slice and the cells that the benches set with .ic
    assert "vdd#branch" not in guess and "clk_s" not in guess
    assert "xslice.xcell15_15.q" not in guess
    # metastable latches are set, not copied
    assert guess["xslice.xcell15_3.q"] == 1.0 and guess["xslice.xcell15_3.qb"] == 0.0
    assert guess["xslice.xsa.q"] == 0.0 and guess["xslice.xsa.q_n"] == 1.0


def test_a_solution_without_a_latch_node_is_refused():
    text = CASE.read_text().replace("xslice.xsa.q_n ", "xslice.xsa.other ")
    with pytest.raises(SystemExit, match="no node xslice.xsa.q_n"):
        make_nodeset.nodeset_lines(make_nodeset.first_solution(text), 1.32)


def test_a_log_without_a_solution_is_refused():
    with pytest.raises(SystemExit, match="no initial transient solution"):
        make_nodeset.first_solution("Circuit: * run at tt, 1.2 v, 27 c\n")


def test_the_committed_guess_names_instances_of_the_far_slice():
    """A guess for an instance that the far slice no longer has would only add a floating node."""
    lines = [line for line in GUESS.read_text().splitlines() if not line.startswith("*")]
    guess = guess_of(lines)
    instances = {line.split()[0].lower() for line in SLICE.read_text().splitlines() if line[:1].lower() == "x"}
    outer = {name.split(".")[1] for name in guess if name.count(".") >= 2}
    assert outer <= instances, sorted(outer - instances)[:5]
    assert all(0.0 <= value <= 1.1 for value in guess.values())
