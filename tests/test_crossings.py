"""PVT grid report tests"""

import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

FLOOR = crossings.Row("nbl_floor", "nbl", "vbl_min_mv", "mV", low=-350, code=7)
DISTURB = crossings.Row("nbl_disturb", "nbl", "dip_mv", "mV", high=150, code=7)
HEADROOM = crossings.Row("nbl_headroom", "ewm", "headroom_mv", "mV", low=80, statistic="3sigma")
WRITE = crossings.Row("write_far", "write", "flip_ns", "ns", high=3.0)
SNM = crossings.Row("rsnm", "snm", "read_mv", "mV", low=100, statistic="3sigma")
ROWS = [FLOOR, DISTURB, HEADROOM, WRITE, SNM]


def case(name):
    return (CASES / f"crossings_{name}.log").read_text()


def outcome(bench, point, values, **at):
    return crossings.Outcome(crossings.Job(bench, point, at), {name: [value] for name, value in values.items()}, {}, "schematic")


def corners():
    settings = crossings.load(crossings.CONFIG)
    return {corner["name"]: corner for corner in settings["corner"]}


# Parsing

def test_ewm_line_gives_known_figures():
    print("parsing the ewm run at sf_high_hot")
    values = crossings.parse_values(case("ewm_sf_high_hot"), "ewm")
    assert values["margin_mv"] == [-225.76]
    assert values["level_mv"] == [-189.25]
    assert values["headroom_mv"] == [-36.51]
    assert values["q_low"] == [-0.040527, 1.1048]
    assert crossings.parse_verdicts(case("ewm_sf_high_hot")) == {}


def test_nbl_line_gives_known_figures_and_verdicts():
    print("parsing the nbl run at sf_high_hot, code 7")
    text = case("nbl_sf_high_hot_code7")
    values = crossings.parse_values(text, "nbl")
    assert values["vbl_min_mv"] == [-229.31]
    assert values["vbl_end_mv"] == [-2.3921]
    assert values["dip_mv"] == [7.158]
    assert values["device_mv"] == [1568.3]
    assert crossings.parse_verdicts(text) == {"nbl_floor": "met on the schematic", "nbl_disturb": "met on the schematic"}
    assert crossings.parse_netlist(text) == "schematic"
    cells = "* The cells of bench nbl\n* bitcell, extracted by Magic\n.subckt bitcell bl blb wl vdd vss\n"
    assert crossings.parse_netlist(text, cells) == "extracted bitcell, schematic rest"


def test_held_run_gives_its_end_level():
    print("parsing the nbl run with the far cell held, code 1")
    values = crossings.parse_values(case("nbl_sf_high_hot_code1_held"), "nbl")
    assert values["vbl_end_mv"] == [19.372]
    assert values["vbl_min_mv"] == [-4.6635]


def test_snm_and_write_lines():
    print("parsing the snm and write runs")
    snm = case("snm_fs_low_hot")
    assert crossings.parse_values(snm, "snm") == {"read_mv": [234.25]}
    assert crossings.parse_netlist(snm, "* bitcell, extracted by Magic\n") == "extracted bitcell"
    assert crossings.parse_netlist(snm) == "extracted"
    write = case("write_fs_low_hot")
    assert crossings.parse_values(write, "write")["flip_ns"] == [0.28071]
    assert crossings.parse_verdicts(write) == {"write_far": "met on the schematic"}


def test_unflipped_write_is_a_failed_run(tmp_path):
    print("reading the write run at sf_high_hot, whose far cell does not flip")
    with pytest.raises(crossings.ParseError, match="found nothing"):
        crossings.parse_values(case("write_sf_high_hot"), "write")
    job = crossings.Job("write", "sf_high_hot")
    (tmp_path / "sf_high_hot").mkdir()
    (tmp_path / f"{job.folder}.log").write_text(case("write_sf_high_hot"))
    result = crossings.read(job, tmp_path)
    assert "found nothing" in result.fault
    assert result.verdicts == {"write_far": "not measured"}
    reasons = crossings.unwritten("sf_high_hot", [result])
    assert len(reasons) == 1 and reasons[0].startswith("write.flip_ns missing")


@pytest.mark.parametrize("body", [
    "vbl_min_mv=-229.31, dip_mv=none",
    "vbl_min_mv=-22g.31",
    "the measure vbl_min found nothing, and other figures rest on it; see run.log",
    "vbl_min_mv=-229.31 dip_mv=7.158",
])
def test_garbled_line_fails(body):
    print(f"parsing a garbled line: {body}")
    with pytest.raises(crossings.ParseError):
        crossings.parse_values(f"nbl sf_high_hot code=7.0 temp=125.0 vdd=1.32: {body}\n", "nbl")


def test_missing_line_fails(tmp_path):
    print("parsing output with no summary line, and a run with no log")
    with pytest.raises(crossings.ParseError):
        crossings.parse_values("signoff: there is no bench nbl\n", "nbl")
    with pytest.raises(crossings.ParseError):
        crossings.parse_netlist("nbl tt code=7.0: dip_mv=5\n")
    result = crossings.read(crossings.Job("nbl", "tt", {"code": 3}), tmp_path)
    assert result.fault.startswith("no log")


def test_missing_figure_fails():
    print("checking a line that lacks headroom_mv, and one that gives it twice")
    result = outcome("ewm", "tt", {"margin_mv": 120.0, "level_mv": -150.0})
    crossings.check_figures(result)
    assert "headroom_mv" in result.fault
    result = crossings.Outcome(crossings.Job("snm", "tt"), {"read_mv": [230.0, 240.0]})
    crossings.check_figures(result)
    assert "2 values" in result.fault


# Worst points

@pytest.mark.parametrize("first, second", [(-36.5, 112.0), (112.0, -36.5)])
def test_worst_write_point_in_both_orders(first, second):
    print(f"picking the smallest headroom of {first} and {second}")
    runs = [outcome("ewm", "sf_high_hot", {"headroom_mv": first}), outcome("ewm", "ss_low_cold", {"headroom_mv": second})]
    worst = crossings.lowest(runs, "headroom_mv")
    assert worst.value("headroom_mv") == -36.5
    assert worst.job.point == ("sf_high_hot" if first < second else "ss_low_cold")


@pytest.mark.parametrize("first, second", [(198.0, 234.0), (234.0, 198.0)])
def test_worst_snm_point_in_both_orders(first, second):
    print(f"picking the smallest read SNM of {first} and {second}")
    runs = [outcome("snm", "ff_low_hot", {"read_mv": first}), outcome("snm", "fs_low_hot", {"read_mv": second})]
    assert crossings.lowest(runs, "read_mv").value("read_mv") == 198.0


@pytest.mark.parametrize("first, second", [(1568.3, 1331.0), (1331.0, 1568.3)])
def test_deepest_boost_point_in_both_orders(first, second):
    print(f"picking the largest terminal voltage of {first} and {second}")
    runs = [outcome("nbl", "sf_high_hot", {"device_mv": first}, code=7), outcome("nbl", "fs_low_hot", {"device_mv": second}, code=7)]
    assert crossings.highest(runs, "device_mv").value("device_mv") == 1568.3


def test_failed_run_is_never_the_worst():
    print("picking a worst point past a failed run")
    runs = [crossings.Outcome(crossings.Job("ewm", "ff_high_hot"), fault="no bracket"), outcome("ewm", "tt", {"headroom_mv": 90.0})]
    assert crossings.lowest(runs, "headroom_mv").job.point == "tt"
    assert crossings.lowest(runs[:1], "headroom_mv") is None


@pytest.mark.parametrize("first, second", [(3.4, 3.1), (3.1, 3.4)])
def test_worst_of_a_range_in_both_orders(first, second):
    print(f"picking the worst of {first}..{second}")
    numbers = crossings.parse_values(f"write tt: flip_ns={first}..{second}\n", "write")["flip_ns"]
    assert crossings.worst(numbers, WRITE) == 3.4
    assert crossings.worst(numbers, HEADROOM) == 3.1


# Code ladder

def test_ladder_that_deepens_passes():
    print("judging a ladder that deepens at every code")
    assert crossings.ladder([-4.6, -46.9, -84.5, -121.6, -150.3, -182.8, -211.7, -240.7]) == []


@pytest.mark.parametrize("levels, flat", [
    ([-4.6, -4.6, -27.1, -74.9], [1]),
    ([-4.6, -27.1, -20.0, -74.9], [2]),
    ([-27.1, -4.6, -74.9, -107.2], [1]),
])
def test_ladder_that_stalls_fails(levels, flat):
    print(f"judging the ladder {levels}")
    assert [code for code, _, _ in crossings.ladder(levels)] == flat


# Unwritten far cell

@pytest.mark.parametrize("flip, headroom, count", [(0.9, 40.0, 0), (3.2, 40.0, 1), (0.9, -36.5, 1), (3.2, -36.5, 2)])
def test_unwritten_far_cell(flip, headroom, count):
    print(f"judging the far cell with flip {flip} ns and headroom {headroom} mV")
    runs = [outcome("write", "ff_high_hot", {"flip_ns": flip}), outcome("ewm", "ff_high_hot", {"headroom_mv": headroom}),
            outcome("write", "tt", {"flip_ns": 5.0})]
    assert len(crossings.unwritten("ff_high_hot", runs)) == count


# Grid and runs

def test_grid_points_and_passives():
    print("reading the grid corners")
    grid = corners()
    assert len(crossings.GRID) == 21 and len(set(crossings.GRID)) == 21
    for point in crossings.GRID[1:]:
        corner = grid[point]
        assert corner["vdd"] in (1.08, 1.32) and corner["temp"] in (-40, 125)
        expected = ("wcs", "bcs", "wcs") if corner["temp"] == -40 else ("bcs", "wcs", "bcs")
        assert (corner["res"], corner["cap"], corner["hbt"]) == expected
    assert {(grid[point]["process"], grid[point]["vdd"], grid[point]["temp"]) for point in crossings.GRID[1:]} == {
        (process, vdd, temp) for process in crossings.PROCESSES for vdd in (1.08, 1.32) for temp in (-40, 125)}
    assert (grid["tt"]["vdd"], grid["tt"]["temp"]) == (1.2, 27)
    assert crossings.match_of("ss_low_cold", grid) == "ss_cold"
    assert crossings.match_of("sf_high_hot", grid) == ""


def test_jobs_and_commands():
    print("listing the runs of two points")
    grid = corners()
    jobs = crossings.jobs_of(["fs_low_hot", "fs_high_hot"], grid)
    assert [job.bench for job in jobs].count("nbl") == 16
    assert [job.point for job in jobs if job.bench == "snm"] == ["fs_low_hot"]
    assert jobs[0].bench == "ewm"
    command = crossings.command_of(jobs[0], grid["fs_low_hot"], "build/crossings")
    for pair in (["--samples", "0"], ["-j", "1"], ["--corner", "fs_low_hot"], ["--at", "temp=125"], ["--at", "vdd=1.08"],
                 ["--at", "bracket_strong=-1"], ["--at", "bracket_weak=1"]):
        assert any(command[index:index + 2] == pair for index in range(len(command)))
    held = crossings.Job("nbl", "sf_high_hot", {"code": 7, "hold_far": 1})
    assert held.folder == "sf_high_hot/nbl_code7_hold_far1"
    assert "--at" in crossings.command_of(held, grid["sf_high_hot"], "build/crossings")


# Report

def grid_outcomes():
    """Two points, with a failed write, an unwritten cell and a stalled ladder at sf_high_hot."""
    runs = [
        outcome("ewm", "fs_low_hot", {"margin_mv": 161.0, "level_mv": -209.9, "headroom_mv": 370.9}),
        outcome("write", "fs_low_hot", {"flip_ns": 0.28}),
        outcome("snm", "fs_low_hot", {"read_mv": 234.2}),
        outcome("ewm", "sf_high_hot", {"margin_mv": -225.8, "level_mv": -189.2, "headroom_mv": -36.5}),
        crossings.Outcome(crossings.Job("write", "sf_high_hot"), fault="the measure flip found nothing"),
    ]
    fs_levels = [-4.6, -46.9, -84.5, -121.6, -150.3, -182.8, -211.7, -240.7]
    sf_levels = [-4.6, -4.6, -27.1, -74.9, -107.2, -150.5, -189.2, -229.3]
    for point, levels, end in (("fs_low_hot", fs_levels, -2.0), ("sf_high_hot", sf_levels, 19.0)):
        for code, level in enumerate(levels):
            runs.append(outcome("nbl", point, {"vbl_min_mv": level, "vbl_end_mv": end, "dip_mv": 7.0, "device_mv": 1300 + 40 * code}, code=code))
    runs.append(outcome("nbl", "sf_high_hot", {"vbl_min_mv": -4.6, "vbl_end_mv": 19.4, "dip_mv": 7.0, "device_mv": 1418.0}, code=1, hold_far=1))
    return runs


def test_report_names_commit_worst_points_and_failures(tmp_path, monkeypatch):
    print("writing a report of two points into a temporary folder")
    monkeypatch.setattr(crossings, "REPORT", tmp_path / "crossings.rst")
    _, misses, failures = crossings.report(grid_outcomes(), ROWS, corners(), ["sf_high_hot", "fs_low_hot"], "make crossings", "abc1234")
    text = (tmp_path / "crossings.rst").read_text()
    assert "commit abc1234" in text
    assert "The worst write point is sf_high_hot" in text and "-36.5 mV" in text
    assert "The worst read SNM point is fs_low_hot" in text
    assert "The deepest boost point is fs_low_hot" in text and "1580 mV" in text
    assert "- sf_high_hot: ewm.headroom_mv -36.5 mV, below 0; write.flip_ns missing (the measure flip found nothing)" in text
    assert "sf_high_hot: fails at code 1 (-4.6 against -4.6)" in text
    assert failures == ["write sf_high_hot: the measure flip found nothing"]
    assert "- write sf_high_hot: the measure flip found nothing" in text
    missed = {(line[0], line[2]) for line in misses}
    assert ("sf_high_hot", "ewm.headroom_mv") in missed and ("sf_high_hot", "nbl.vbl_end_mv") in missed
    assert not any(line[0] == "fs_low_hot" for line in misses)


def test_report_lists_a_ladder_it_could_not_judge(tmp_path, monkeypatch):
    print("writing a report with one nbl code missing")
    monkeypatch.setattr(crossings, "REPORT", tmp_path / "crossings.rst")
    runs = [run for run in grid_outcomes() if not (run.job.point == "fs_low_hot" and run.code == 4)]
    _, _, failures = crossings.report(runs, ROWS, corners(), ["sf_high_hot", "fs_low_hot"], "make crossings", "abc1234")
    assert "code ladder at fs_low_hot: not judged, since code 4 gave no level" in failures


def test_commit_is_read_from_git(tmp_path):
    print("reading the commit of the work tree and of a folder outside git")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    assert crossings.commit_of(ROOT).startswith(head)
    with pytest.raises(crossings.ParseError):
        crossings.commit_of(tmp_path)
