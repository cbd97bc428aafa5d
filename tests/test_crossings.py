"""Crossing report parsing tests"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

NBL_RUN = """\
nbl slow_hot temp=125.0 vdd=1.08: vbl_min=-0.2907, high=1.0748..1.0787, vbl_min_mv=-290.7, dip_mv=163.2
row nbl_floor, met on the schematic: -290.702 mV (at least -350) at slow_hot temp=125.0 vdd=1.08
row nbl_disturb, missed on the schematic: 163.2 mV (at most 150) at slow_hot temp=125.0 vdd=1.08
Not a sign-off. Schematic of sg13g2_buf_2, precharge and 5 more; runs in build/crossings/nbl_slow_hot/spec
"""

FLOOR = crossings.Row("nbl_floor", "nbl", "vbl_min_mv", "mV", low=-350)
DISTURB = crossings.Row("nbl_disturb", "nbl", "dip_mv", "mV", high=150)


def test_printed_line_gives_known_values():
    print("parsing a summary line of the nbl bench")
    values = crossings.parse_values(NBL_RUN, "nbl")
    assert values["vbl_min_mv"] == [-290.7]
    assert values["dip_mv"] == [163.2]
    assert values["high"] == [1.0748, 1.0787]
    assert crossings.parse_netlist(NBL_RUN) == "schematic"
    cells = "* The cells of bench nbl\n* bitcell, extracted by Magic\n.subckt bitcell bl blb wl vdd vss\n"
    assert crossings.parse_netlist(NBL_RUN, cells) == "extracted bitcell, schematic rest"
    assert crossings.parse_netlist("Not a sign-off. Configured netlists; runs in spec\n") == "extracted"


def test_verdicts_are_signoffs_own():
    print("reading the row verdicts")
    verdicts = crossings.parse_verdicts(NBL_RUN)
    assert verdicts == {"nbl_floor": "met on the schematic", "nbl_disturb": "missed on the schematic"}


@pytest.mark.parametrize("body", [
    "vbl_min_mv=-290.7, dip_mv=none",
    "vbl_min_mv=-29o.7",
    "the measure vbl_min found nothing, and other figures rest on it; see run.log",
    "vbl_min_mv=-290.7 dip_mv=5.153",
])
def test_garbled_line_fails(body):
    print(f"parsing a garbled line: {body}")
    with pytest.raises(crossings.ParseError):
        crossings.parse_values(f"nbl fast_hot_low temp=125.0 vdd=1.08: {body}\n", "nbl")


def test_missing_summary_fails():
    print("parsing output with no summary line")
    with pytest.raises(crossings.ParseError):
        crossings.parse_values("signoff: there is no bench nbl\n", "nbl")
    with pytest.raises(crossings.ParseError):
        crossings.parse_netlist("nbl slow_hot: dip_mv=5\n")


@pytest.mark.parametrize("first, second", [(3.4, 3.1), (3.1, 3.4)])
def test_worst_in_both_orders(first, second):
    print(f"picking the worst of {first} and {second}")
    text = f"read ss_cold temp=-40.0 vdd=1.08: access_ns={first}\nread ss_cold temp=-40.0 vdd=1.08: access_ns={second}\n"
    numbers = crossings.parse_values(text, "read")["access_ns"]
    access = crossings.Row("read_access", "read", "access_ns", "ns", high=4.5)
    floor = crossings.Row("nbl_floor", "nbl", "vbl_min_mv", "mV", low=-350)
    assert crossings.worst(numbers, access) == 3.4
    assert crossings.worst(numbers, floor) == 3.1


@pytest.mark.parametrize("line, expected", [("dip_mv=12.5..40.25", 40.25), ("dip_mv=40.25..12.5", 40.25)])
def test_worst_of_a_range_in_both_orders(line, expected):
    print(f"picking the worst of {line}")
    numbers = crossings.parse_values(f"nbl ff_hot: {line}\n", "nbl")["dip_mv"]
    assert crossings.worst(numbers, DISTURB) == expected
    assert crossings.worst(numbers, FLOOR) == 12.5


def test_report_lists_misses_and_failures(tmp_path, monkeypatch):
    print("writing a report with a miss and a failed run")
    monkeypatch.setattr(crossings, "REPORT", tmp_path / "crossings.rst")
    corners = {name: {"process": "ss", "vdd": 1.08, "temp": -40} for name in crossings.CROSSINGS}
    outcomes = [
        crossings.Outcome("nbl", "slow_hot", crossings.parse_values(NBL_RUN, "nbl"), crossings.parse_verdicts(NBL_RUN), "schematic"),
        crossings.Outcome("read", "ss_cold", fault="ngspice: timestep too small"),
    ]
    results, misses, failures = crossings.report(outcomes, [FLOOR, DISTURB], corners, "make crossings")
    assert [line[6] for line in results] == ["met", "missed"]
    assert [line[3] for line in misses] == ["nbl.dip_mv"]
    assert failures == ["read at ss_cold: ngspice: timestep too small"]
    text = (tmp_path / "crossings.rst").read_text()
    assert "timestep too small" in text and "nbl.dip_mv at slow_hot" in text


def test_nominal_figure_against_a_sigma_limit_is_marked(tmp_path, monkeypatch):
    print("comparing a nominal snm figure with the mean - 3 sigma limit")
    monkeypatch.setattr(crossings, "REPORT", tmp_path / "crossings.rst")
    row = crossings.Row("rsnm", "snm", "read_mv", "mV", low=100, statistic="3sigma")
    corners = {name: {"process": "ff", "vdd": 1.08, "temp": 125} for name in crossings.CROSSINGS}
    outcome = crossings.Outcome("snm", "fast_hot_low", {"read_mv": [96.0]}, {}, "schematic")
    results, misses, _ = crossings.report([outcome], [row], corners, "make crossings")
    assert results[0][6] == "missed (nominal)"
    assert len(misses) == 1
