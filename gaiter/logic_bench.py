"""Sequencer testbench and reset test in Icarus"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/screen_sequencer.sv", "rtl/gaiter_bitline_model.sv"]
OUTPUT_BITS = 29

CHECK_LINE = re.compile(r"^(pass|FAIL)  (\S.*?): (.*)$")
CHECKS_RUN = re.compile(r"^checks run: (\d+)$")
UNKNOWN_LINE = re.compile(r"^unknown  (\S.*?): (\d+) output bits, [01xz]+$")
FIGURE_LINE = re.compile(r"^\s*(failures|reset_unknowns)\s*=")
SAMPLES_LINE = re.compile(rf"^(\d+) samples of {OUTPUT_BITS} output bits$")


class LogicBenchError(Exception):
    pass


def figure_value(lines, name):
    """The value of the one line `name = N`, as an int."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    found = [match.group(1).strip() for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise LogicBenchError(f"{len(found)} lines of {name}, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicBenchError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def screen_failures(lines):
    """logic.failures from the screen testbench, checked against its own check lines."""
    failures = figure_value(lines, "failures")
    checks = [match for match in map(CHECK_LINE.match, lines) if match]
    counts = [int(match.group(1)) for match in map(CHECKS_RUN.match, lines) if match]
    if not checks:
        raise LogicBenchError("the screen testbench printed no checks")
    if counts != [len(checks)]:
        raise LogicBenchError(f"{len(checks)} check lines against a reported count of {counts}")
    failed = sum(match.group(1) == "FAIL" for match in checks)
    if failed != failures:
        raise LogicBenchError(f"{failed} FAIL lines against failures = {failures}")
    return failures


def reset_unknowns(lines):
    """logic.reset_unknowns from the reset test, checked against its per-sample lines."""
    unknowns = figure_value(lines, "reset_unknowns")
    samples = [int(match.group(1)) for match in map(SAMPLES_LINE.match, lines) if match]
    if len(samples) != 1 or samples[0] == 0:
        raise LogicBenchError("the reset test reported no samples")
    listed = sum(int(match.group(2)) for match in map(UNKNOWN_LINE.match, lines) if match)
    if listed != unknowns:
        raise LogicBenchError(f"{listed} unknown bits listed against reset_unknowns = {unknowns}")
    return unknowns


BENCHES = [
    ("screen_tb", "benches/logic/screen_tb.sv", "failures", screen_failures),
    ("reset_tb", "benches/logic/reset_tb.sv", "reset_unknowns", reset_unknowns),
]


def run_bench(top, bench, directory):
    """Compile and run one testbench, echoing its lines, and return them."""
    image = directory / f"{top}.vvp"
    sources = [str(ROOT / path) for path in SOURCES + [bench]]
    print(f"compiling {top}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *sources],
                              cwd=directory, capture_output=True, text=True)
    for line in (compiled.stdout + compiled.stderr).splitlines():
        print(f"  {top} | {line}", flush=True)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed on {top} with exit {compiled.returncode}")

    print(f"running {top}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], cwd=directory, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            if not FIGURE_LINE.match(line):
                print(f"  {top} | {line}", flush=True)
    if process.returncode != 0:
        raise LogicBenchError(f"vvp failed on {top} with exit {process.returncode}")
    return lines


def main():
    directory = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not directory:
        print("logic_bench: set SIGNOFF_DIR or give a run folder", file=sys.stderr)
        return 2
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    figures = {}
    errors = []
    for top, bench, figure, reader in BENCHES:
        try:
            figures[figure] = reader(run_bench(top, bench, directory))
        except (LogicBenchError, OSError) as error:
            errors.append(f"{top}: {error}")

    for figure, value in figures.items():
        print(f"{figure} = {value}", flush=True)
    for error in errors:
        print(f"logic_bench: {error}", file=sys.stderr, flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
