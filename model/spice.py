"""Block runs in ngspice"""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

DECKS = Path(__file__).parent / "decks"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    """Corner of the signoff run"""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(environment["SIGNOFF_DIR"]).resolve()
        except KeyError as missing:
            raise SimulationError(f"the model bench runs under signoff, and {missing} is not set") from None
        self.root = Path(__file__).resolve().parent.parent


def deck(name, corner, header=None, **fields):
    text = (DECKS / f"{name}.sp").read_text()
    return text.format(header=header or corner.header, netlist=corner.netlist, root=corner.root, **fields)


def simulate(corner, name, label=None, **fields):
    """Run one block deck and return its block lines as lists of words"""
    label = label or name
    path = corner.folder / f"{label}.sp"
    path.write_text(deck(name, corner, **fields))
    log = corner.folder / f"{label}.log"
    start = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=output,
                              stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text()
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"block {label} failed ({found[0].strip() if found else f'exit code {done.returncode}'}); see {log}")
    print(f"  block {label}: {time.monotonic() - start:.1f} s", flush=True)
    return parse_blocks(text, label)


def simulate_data(corner, name, label, **fields):
    """Run one block deck and return the table that it wrote to LABEL.data"""
    data = corner.folder / f"{label}.data"
    data.unlink(missing_ok=True)
    simulate(corner, name, label, data=data.name, **fields)
    if not data.exists():
        raise SimulationError(f"block {label} wrote no {data.name}")
    table = np.loadtxt(data, ndmin=2)
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise SimulationError(f"block {label} wrote an empty or non-finite {data.name}")
    return table


def parse_blocks(text, label="deck"):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "block":
            rows.setdefault(words[1], []).append(words[2:])
    if not rows:
        raise SimulationError(f"block {label} printed no result")
    return rows


def number(word):
    """One finite printed number"""
    value = float(word)
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"the value {word} is not finite")
    return value
