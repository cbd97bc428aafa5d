"""Margin screen at ss_cold: sequencer in d_cosim against the macro, and a far-slice code sweep"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SEQUENCER_SOURCES = ["rtl/screen_sequencer.sv", "benches/screen/screen_cosim.sv"]
FAIL_CODE = 8

INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b", re.MULTILINE)
ABORT_LINE = re.compile(r"simulation\(s\) aborted|simulation aborted|Timestep too small", re.IGNORECASE)
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ScreenError(Exception):
    pass


def prepare_deck(deck, header, netlist):
    """A deck for the run folder: the signoff header and cells after the title, includes made absolute."""
    lines = deck.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise ScreenError(f"{deck.name} has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ".end", ""])


def printed_value(text, name):
    """The one value that ngspice printed as `name = value`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ScreenError(f"{len(found)} printed values of {name}, not one")
    return float(found[0])


def as_flag(value, name):
    """A printed flag, which must be 0 or 1."""
    if value not in (0, 1):
        raise ScreenError(f"{name} = {value:g} is not 0 or 1")
    return int(value)


def as_code(value, name):
    """A printed code, which must be a whole number from 0 to 8."""
    if value != int(value) or not 0 <= value <= FAIL_CODE:
        raise ScreenError(f"{name} = {value:g} is not a code")
    return int(value)


def sweep_code(text):
    """Weakest passing code of the far-slice sweep, 8 when code 7 fails."""
    return as_code(printed_value(text, "weakest"), "weakest")


def sequencer_code(text):
    """The sequencer's result at the end of the macro run, 8 for screen_fail."""
    if as_flag(printed_value(text, "done_now"), "done_now") != 1:
        raise ScreenError("the sequencer did not assert screen_done within the run")
    if as_flag(printed_value(text, "fail_now"), "fail_now") == 1:
        return FAIL_CODE
    return as_code(printed_value(text, "code_now"), "code_now")


def run(command, folder, log_name):
    """Run one tool in the run folder, keep its log, fail on a non-zero exit."""
    print(f"screen: {' '.join(command)}", flush=True)
    log = folder / log_name
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise ScreenError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return text


def simulate(deck_name, folder, header, netlist):
    deck = folder / deck_name
    deck.write_text(prepare_deck(BENCHES / deck_name, header, netlist))
    log = deck.with_suffix(".log").name
    text = run(["ngspice", "-b", deck.name], folder, log)
    if ERROR_LINE.search(text):
        raise ScreenError(f"ngspice reported an error in {deck_name}, see {log}")
    if ABORT_LINE.search(text):
        raise ScreenError(f"ngspice stopped a simulation of {deck_name} before its end, see {log}")
    return text


def result(reader, text, deck_name):
    """A code read from a deck's log, with the deck named in any error."""
    try:
        return reader(text)
    except ScreenError as error:
        raise ScreenError(f"{deck_name}: {error}") from None


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ScreenError(f"{name} is not set; the screen bench runs under signoff, which sets it")
    return value


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # compile the sequencer for d_cosim
    sources = [str(ROOT / source) for source in SEQUENCER_SOURCES]
    run(["iverilog", "-g2012", "-o", "screen_cosim", *sources], folder, "iverilog.log")

    # find the transistor result on the far slice
    sweep = simulate("screen_sweep.sp", folder, header, netlist)
    transistor = result(sweep_code, sweep, "screen_sweep.sp")
    print(f"screen: far-slice sweep gives code {transistor}", flush=True)

    # run the sequencer against the macro
    macro = simulate("screen.sp", folder, header, netlist)
    sequencer = result(sequencer_code, macro, "screen.sp")
    print(f"screen: sequencer reports code {sequencer}", flush=True)

    print(f"transistor_code = {transistor}")
    print(f"sequencer_code = {sequencer}")
    print(f"code_error = {abs(sequencer - transistor)}")


if __name__ == "__main__":
    try:
        main()
    except (ScreenError, OSError) as error:
        print(f"screen: {error}", file=sys.stderr)
        sys.exit(1)
