"""Flow report reading tests"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_route_violations_of_last_iteration():
    assert flow_run.route_violations(CASES / "route_clean.log") == (0, 0)
    assert flow_run.route_violations(CASES / "route_left.log") == (3, 2)


def test_corner_slacks():
    assert flow_run.worst_slacks(CASES / "sta_slow.rpt") == (3.2154, 0.2930)
    assert flow_run.worst_slacks(CASES / "sta_negative.rpt") == (-0.1250, 0.0500)


# slow has the worse setup and fast the worse hold
@pytest.mark.parametrize("names", [("sta_slow.rpt", "sta_fast.rpt"),
                                   ("sta_fast.rpt", "sta_slow.rpt")])
def test_worst_over_corners(names):
    paths = [CASES / name for name in names]
    assert flow_run.worst_over_corners(paths) == (3.2154, 0.0907)


@pytest.mark.parametrize("names", [("sta_slow.rpt", "sta_negative.rpt"),
                                   ("sta_negative.rpt", "sta_slow.rpt")])
def test_negative_slack_wins(names):
    paths = [CASES / name for name in names]
    assert flow_run.worst_over_corners(paths) == (-0.1250, 0.0500)


@pytest.mark.parametrize("name", ["route_garbled.log", "route_no_antenna.log", "route_missing.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(CASES / name)


@pytest.mark.parametrize("name", ["sta_garbled.rpt", "sta_no_hold.rpt", "sta_missing.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_over_corners([CASES / "sta_slow.rpt", CASES / name])


def test_no_corner_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_over_corners([])
