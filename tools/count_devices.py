"""Device count of the macro"""

import argparse
import collections
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SOURCES = [*sorted((ROOT / "cells").glob("*.spice")), ROOT / "macro" / "wires.spice", ROOT / "macro" / "gaiter_bitline.spice"]


def statements(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split("$")[0].strip() for line in joined if line.strip() and not line.lstrip().startswith("*")]


def subcircuits(paths):
    """Every subcircuit's element lines, by name; a later definition replaces an earlier one."""
    found = {}
    name = None
    for path in paths:
        for line in statements(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and not line.startswith("."):
                found[name].append(words)
    return found


def count(name, found, memo):
    """Leaf elements under a subcircuit: devices by model, and c, r and l elements by letter."""
    if name not in memo:
        total = collections.Counter()
        for words in found[name]:
            if words[0][0].lower() == "x":
                model = [word for word in words[1:] if "=" not in word][-1]
                if model in found:
                    total += count(model, found, memo)
                else:
                    total[model] += 1
            else:
                total[words[0][0].lower()] += 1
        memo[name] = total
    return memo[name]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="gaiter_bitline")
    parser.add_argument("--macro", type=pathlib.Path, help="a netlist of the macro in place of macro/gaiter_bitline.spice")
    arguments = parser.parse_args()
    if not KIT_CELLS.is_file():
        print(f"count_devices: {KIT_CELLS} is missing", file=sys.stderr)
        return 1

    # read the kit cells first, so that the project's own cells stand over them
    paths = [KIT_CELLS, *SOURCES] + ([arguments.macro] if arguments.macro else [])
    found = subcircuits(paths)
    if arguments.top not in found:
        print(f"count_devices: no subcircuit {arguments.top}", file=sys.stderr)
        return 1
    memo = {}
    total = count(arguments.top, found, memo)
    transistors = sum(number for model, number in total.items() if model.startswith("sg13_"))
    print(f"{arguments.top}: {transistors} transistors, {total['cap_cmim']} cap_cmim")
    for model, number in sorted(total.items()):
        print(f"  {model}: {number}")
    for cell in ("register", "sg13g2_dfrbp_1"):
        if cell in found:
            print(f"{cell}: {sum(number for model, number in count(cell, found, memo).items() if model.startswith('sg13_'))} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
