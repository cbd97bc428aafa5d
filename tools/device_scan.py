#!/usr/bin/env python3
"""Terminal voltage scan of every transistor in a run"""

import argparse
import array
import collections
import math
import pathlib
import re
import sys

# The kit's PSP models load through OSDI as N devices. M devices are ngspice's own MOS models.
MOS_MODELS = {"psp103va", "pspnqs103va", "nmos", "pmos"}
PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vgb", 1, 3), ("vds", 0, 2), ("vdb", 0, 3), ("vsb", 2, 3))
GROUND = {"0", "gnd"}
SHOWN = 5


class ScanError(Exception):
    pass


def say(text):
    print(f"device scan: {text}", flush=True)


def statements(text):
    """Lines of a listing with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip():
            joined.append(line.strip())
    return joined


def read_listing(path):
    """Transistors as {name: (d, g, s, b)}, and a count of every other device by its letter."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ScanError(f"the device listing {path.name} is missing")
    lines = statements(path.read_text(errors="replace"))
    models = {}
    for line in lines:
        found = re.match(r"\.model\s+(\S+)\s+([A-Za-z_]\w*)", line, re.IGNORECASE)
        if found:
            models[found[1].lower()] = found[2].lower()

    transistors, others = {}, collections.Counter()
    for line in lines:
        if line[0] in "*.":
            continue
        words = line.lower().split()
        name, letter = words[0], words[0][0]
        if letter not in "mn":
            others[letter] += 1
            continue

        # nodes run up to the first word that names a model
        place = next((index for index, word in enumerate(words[1:], 1) if word in models), None)
        if place is None:
            raise ScanError(f"no model of {name} is in the listing, so its nodes can't be told from its parameters")
        nodes, kind = words[1:place], models[words[place]]
        if kind not in MOS_MODELS:
            others[f"{letter} ({kind})"] += 1
            continue
        if len(nodes) != 4:
            raise ScanError(f"{name} has {len(nodes)} nodes, not drain, gate, source and bulk")
        transistors[name] = tuple(nodes)
    if not transistors:
        raise ScanError(f"the device listing {path.name} holds no transistor")
    return transistors, others


def write_table(path, transistors, others):
    text = [f"# other {letter} {count}" for letter, count in sorted(others.items())]
    text += [" ".join((name, *nodes)) for name, nodes in transistors.items()]
    pathlib.Path(path).write_text("\n".join(text) + "\n")


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ScanError(f"the device table {path.name} is missing")
    transistors, others = {}, collections.Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("# other "):
            others[" ".join(words[2:-1])] = int(words[-1])
        elif len(words) == 5:
            transistors[words[0]] = tuple(words[1:])
        elif words:
            raise ScanError(f"the device table {path.name} holds a line that is not a device and four nodes: {line}")
    if not transistors:
        raise ScanError(f"the device table {path.name} holds no transistor")
    return transistors, others


def read_raw(path):
    """Time and every voltage vector of an ngspice binary raw file, by node name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ScanError(f"the waveform file {path.name} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ScanError(f"{path.name} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    flags = re.search(r"^Flags:\s*(.*)$", header, re.MULTILINE)
    if flags and "complex" in flags[1]:
        raise ScanError(f"{path.name} holds complex data, not a transient")
    count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)[1])
    points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)[1])
    listed = re.split(r"^Variables:\s*$", header, maxsplit=1, flags=re.MULTILINE)[-1]
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", listed, re.MULTILINE)
    if len(names) != count or points == 0:
        raise ScanError(f"{path.name} lists {len(names)} of its {count} vectors, over {points} points")
    values = array.array("d")
    values.frombytes(data[marker + len("Binary:\n"):][:8 * count * points])
    if len(values) != count * points:
        raise ScanError(f"{path.name} ends after {len(values) // count} of its {points} points")
    if sys.byteorder != "little":
        values.byteswap()
    if not all(map(math.isfinite, values)):
        raise ScanError(f"{path.name} holds a value that is not a number")
    vectors = {}
    for index, name in enumerate(names):
        name = name.lower()
        found = re.fullmatch(r"v\((.+)\)", name)
        vectors[found[1] if found else name] = values[index::count]
    return vectors


def largest(transistors, vectors):
    """Every device's largest pair as (volts, device, pair, time), largest first."""
    time = vectors.get("time")
    if time is None:
        raise ScanError("the waveform file holds no time")
    zero = array.array("d", bytes(8 * len(time)))
    found = []
    for name, nodes in transistors.items():
        missing = [node for node in nodes if node not in GROUND and node not in vectors]
        if missing:
            raise ScanError(f"the waveform file holds no voltage of {', '.join(missing)}, a node of {name}")
        waves = [zero if node in GROUND else vectors[node] for node in nodes]
        best = (-1.0, "", 0)
        for pair, first, second in PAIRS:
            gaps = [abs(a - b) for a, b in zip(waves[first], waves[second])]
            peak = max(gaps)
            if peak > best[0]:
                best = (peak, pair, gaps.index(peak))
        found.append((best[0], name, best[1], time[best[2]]))
    return sorted(found, reverse=True)


def nodes_command(arguments):
    """Read the listing, write the device table and the save list, or say why not."""
    for stale in (arguments.table, arguments.saves):
        pathlib.Path(stale).unlink(missing_ok=True)
    nodes = []
    try:
        transistors, others = read_listing(arguments.listing)
        write_table(arguments.table, transistors, others)
        nodes = sorted({node for terminals in transistors.values() for node in terminals} - GROUND)
        say(f"{len(transistors)} transistors and {len(nodes)} of their nodes from the listing")
    except ScanError as error:
        say(f"{error}, so no device_mv will be given")

    # The save list must exist even when empty, since the deck sources it.
    saved = " ".join(f"v({node})" for node in nodes)
    pathlib.Path(arguments.saves).write_text(f"*ng_script\nset scan_nodes = ( {saved} )\n")


def scan_command(arguments):
    """Print device_mv and where it is, or say why there is none."""
    try:
        transistors, others = read_table(arguments.table)
        ranked = largest(transistors, read_raw(arguments.raw))
    except ScanError as error:
        say(f"{error}, so no device_mv is given")
        return

    # A progress line of ngspice's that ends in a carriage return would swallow the figure.
    print(f"\ndevice_mv = {1000 * ranked[0][0]:.4f}", flush=True)
    skipped = ", ".join(f"{count} {letter}" for letter, count in sorted(others.items())) or "none"
    say(f"{len(transistors)} transistors at every terminal pair over the whole run; other devices, not rated: {skipped}")
    for rank, (volts, name, pair, time) in enumerate(ranked[:SHOWN], 1):
        say(f"{rank}. {name} {pair} {1000 * volts:.1f} mV at {time * 1e9:.3f} ns")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    nodes = steps.add_parser("nodes", help="device table and save list from ngspice's 'listing runnable'")
    nodes.add_argument("listing")
    nodes.add_argument("table")
    nodes.add_argument("saves")
    scan = steps.add_parser("scan", help="largest terminal voltage from the device table and a binary raw file")
    scan.add_argument("table")
    scan.add_argument("raw")
    arguments = parser.parse_args()
    {"nodes": nodes_command, "scan": scan_command}[arguments.step](arguments)


if __name__ == "__main__":
    main()
