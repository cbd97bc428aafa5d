"""The screen bench's command on missing and garbled inputs

The command runs iverilog and ngspice and reads their logs. Here both tools are stand-ins on
PATH that print a canned log, so each case shows what the command makes of that log: a good
pair of logs gives the figures, and a missing or garbled one must fail with a message that
says what is wrong, never print a figure.
"""

import os
import pathlib
import subprocess
import sys

import pytest

from gaiter import screen

ROOT = pathlib.Path(__file__).resolve().parent.parent

SWEEP_GOOD = """code 7: far low node 0.0 V at 5.2 ns, bitline low -0.2 V
code 6: far low node 0.0 V at 5.2 ns, bitline low -0.15 V
code 2: far low node 1.2 V at 5.2 ns, bitline low -0.05 V
weakest = 3.000000000e+00
"""
MACRO_GOOD = """screen stopped at 412.0 ns: done 1, fail 0, code 2
done_now = 1.000000000e+00
fail_now = 0.000000000e+00
code_now = 2.000000000e+00
"""
ABORTED = "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08, timestep = 1.25e-21\ntran simulation(s) aborted\n"


def fake_tools(folder, sweep, macro):
    """A bin folder with an iverilog that succeeds and an ngspice that prints a canned log for each deck."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    logs = folder / "logs"
    logs.mkdir()
    for deck, text in (("screen_sweep.sp", sweep), ("screen.sp", macro)):
        if text is not None:
            (logs / deck).write_text(text)
    (bin_folder / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (bin_folder / "ngspice").write_text(f'#!/bin/sh\ncat "{logs}/$2"\n')
    for tool in ("iverilog", "ngspice"):
        (bin_folder / tool).chmod(0o755)
    return bin_folder


def run_command(tmp_path, sweep, macro, unset=()):
    """python -m gaiter.screen with the stand-in tools; (exit status, stdout, stderr)."""
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    bin_folder = fake_tools(tmp_path, sweep, macro)
    env = {
        "PATH": f"{bin_folder}{os.pathsep}/usr/bin:/bin",
        "SIGNOFF_DIR": str(run_folder),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "PYTHONPATH": str(ROOT),
    }
    for name in unset:
        env.pop(name)
    done = subprocess.run([sys.executable, "-m", "gaiter.screen"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


FIGURES = ("transistor_code", "sequencer_code", "code_error")


def test_good_logs_give_the_figures(tmp_path):
    status, out, err = run_command(tmp_path, SWEEP_GOOD, MACRO_GOOD)
    assert status == 0, err
    assert "transistor_code = 3" in out
    assert "sequencer_code = 2" in out
    assert "code_error = 1" in out


CASES = {
    "sweep log missing": (None, MACRO_GOOD, "ngspice exited with 1"),
    "macro log missing": (SWEEP_GOOD, None, "ngspice exited with 1"),
    "sweep log empty": ("", MACRO_GOOD, "screen_sweep.sp: 0 printed values of weakest"),
    "sweep figure twice": (SWEEP_GOOD + "weakest = 2\n", MACRO_GOOD, "screen_sweep.sp: 2 printed values of weakest"),
    "sweep figure not a number": (SWEEP_GOOD.replace("3.000000000e+00", "nan"), MACRO_GOOD, "0 printed values of weakest"),
    "sweep code out of range": (SWEEP_GOOD.replace("3.000000000e+00", "9"), MACRO_GOOD, "weakest = 9 is not a code"),
    "sweep code not whole": (SWEEP_GOOD.replace("3.000000000e+00", "2.5"), MACRO_GOOD, "weakest = 2.5 is not a code"),
    "sweep with an ngspice error": ("Error: measure  q_end  find(AT) : out of interval\n" + SWEEP_GOOD, MACRO_GOOD,
                                    "ngspice reported an error in screen_sweep.sp"),
    "sweep aborted but printing": (ABORTED + SWEEP_GOOD, MACRO_GOOD, "ngspice stopped a simulation of screen_sweep.sp"),
    "macro aborted but printing": (SWEEP_GOOD, ABORTED + MACRO_GOOD, "ngspice stopped a simulation of screen.sp"),
    "macro cut short": (SWEEP_GOOD, MACRO_GOOD.splitlines()[0] + "\n", "screen.sp: 0 printed values of done_now"),
    "macro never done": (SWEEP_GOOD, MACRO_GOOD.replace("done_now = 1.000000000e+00", "done_now = 0"),
                         "did not assert screen_done"),
    "macro flag garbled": (SWEEP_GOOD, MACRO_GOOD.replace("fail_now = 0.000000000e+00", "fail_now = 0.5"),
                           "fail_now = 0.5 is not 0 or 1"),
    "macro code missing": (SWEEP_GOOD, MACRO_GOOD.replace("code_now", "code_was"), "screen.sp: 0 printed values of code_now"),
}


@pytest.mark.parametrize("case", list(CASES))
def test_bad_log_fails_clearly(tmp_path, case):
    sweep, macro, message = CASES[case]
    status, out, err = run_command(tmp_path, sweep, macro)
    assert status != 0, out
    assert message in err, err
    for figure in FIGURES:
        assert figure not in out


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_environment_fails_clearly(tmp_path, name):
    status, out, err = run_command(tmp_path, SWEEP_GOOD, MACRO_GOOD, unset=[name])
    assert status != 0
    assert f"{name} is not set" in err, err
    for figure in FIGURES:
        assert figure not in out


def test_fail_code_from_the_sequencer():
    text = MACRO_GOOD.replace("fail_now = 0.000000000e+00", "fail_now = 1")
    assert screen.sequencer_code(text) == screen.FAIL_CODE
