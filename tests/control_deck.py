"""ngspice control blocks of the benches, run on stand-ins"""

import re
import shutil
import subprocess

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def control_block(deck):
    """The deck's .control block, from .control to .endc, as it stands now, on one thread."""
    found = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*", deck.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert len(found) == 1, f"{deck.name} holds {len(found)} .control blocks, not one"
    return found[0].replace(".control", ".control\nset num_threads=1", 1)


def deck_parameters(deck, unit="", **values):
    """The deck's own .param and .csparam lines, which the control block reads, with some values set in unit."""
    lines = []
    for line in deck.read_text().splitlines():
        if not re.match(r"\.(cs)?param\s", line, re.IGNORECASE):
            continue
        name = re.match(r"\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if name and name.group(1) in values:
            line = f".param {name.group(1)}={values[name.group(1)]}{unit}"
        lines.append(line)
    return lines


def deck_value(deck, name, unit=""):
    """The one value that the deck's .param line gives name, without its unit."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*({NUMBER}){unit}\s*$", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    assert len(found) == 1, f"{deck.name} sets {name} {len(found)} times"
    return float(found[0])


def run_ngspice(folder, text, timeout):
    """ngspice in batch mode on one thread on text; its whole output."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH; this test needs it"
    deck = folder / "deck.sp"
    deck.write_text(text)
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env={"PATH": "/usr/bin:/bin", "OMP_NUM_THREADS": "1", "HOME": str(folder)})
    return done.stdout + done.stderr


def printed(text, name):
    """Every value that ngspice's print gave name."""
    return [float(value) for value in re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)]
