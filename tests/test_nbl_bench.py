"""Known-answer tests of the worst-case picks written in benches/nbl.sp's .control block

The block is taken from the deck at test time and run in ngspice on a stand-in of voltage
sources, one on each node that the block reads. The stand-in names its nodes as the far
slice's inner nodes (xslice.xcell3_15.qb and so on); ngspice keeps a top-level node's name as
written, so v(xslice.xcell3_15.qb) reads the source's node.
"""

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "nbl.sp"
SUPPLY = 1.2
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# every stand-in window sits inside the deck's 1 to 6 ns measuring span
FIRST_NS, LAST_NS, RAMP_NS = 1.2, 5.8, 0.02
WORDLINE = "xslice.wl15_15"


def control_block():
    found = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*", DECK.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert len(found) == 1, f"{DECK.name} holds {len(found)} .control blocks, not one"
    return found[0]


def loop_values(control):
    """Values of each foreach variable of the block."""
    return {name: values.split() for name, values in re.findall(r"^\s*foreach\s+(\w+)\s+(.+?)\s*$", control, re.MULTILINE)}


def expand(name, loops):
    """A node name with a {$var} of a foreach loop, as every name that the loop reads."""
    found = re.search(r"\{\$(\w+)\}", name)
    if not found:
        return [name]
    return [expanded for value in loops[found.group(1)] for expanded in expand(name.replace(found.group(0), value), loops)]


def nodes_read(control):
    """Every node that the block reads, in order of first mention."""
    loops = loop_values(control)
    names = []
    for name in re.findall(r"\bv\(([^()\s]+)\)", control):
        for node in expand(name, loops):
            if node not in names:
                names.append(node)
    return names


def high_nodes(control):
    """Nodes of the dip search in the order that the block takes them."""
    loops = loop_values(control)
    nodes = []
    for name in re.findall(r"^\s*meas\s+tran\s+high\w*\s+min\s+v\(([^()\s]+)\)", control, re.MULTILINE):
        nodes += expand(name, loops)
    return nodes


def pairs(control):
    """Each device pair of the block as (node, node or None for ground), in the block's order."""
    aliases = dict(re.findall(r"^\s*let\s+(\w+)\s*=\s*v\(([^()\s]+)\)\s*$", control, re.MULTILINE))
    lines = re.findall(r"^\s*let\s+pair\s*=\s*(.+?)\s*$", control, re.MULTILINE)

    def node(term):
        term = term.strip()
        found = re.fullmatch(r"v\(([^()\s]+)\)", term)
        if found:
            return found.group(1)
        assert term in aliases, f"pair term {term} is neither v(node) nor an alias of one"
        return aliases[term]

    result = []
    for line in lines:
        found = re.fullmatch(r"vecmax\(abs\((.+)\)\)", line)
        assert found, f"pair line not understood: {line}"
        terms = found.group(1).split(" - ")
        assert len(terms) in (1, 2), f"pair line not understood: {line}"
        result.append((node(terms[0]), node(terms[1]) if len(terms) == 2 else None))
    return result


def waveforms(nodes, base, windows):
    """PWL points of each node: its base level, and each window's level in a slot of its own."""
    slot = (LAST_NS - FIRST_NS) / len(windows)
    assert slot > 4 * RAMP_NS
    points = {node: [(0.0, base.get(node, 0.0))] for node in nodes}
    for index, levels in enumerate(windows):
        start = FIRST_NS + index * slot
        for node, level in levels.items():
            rest = base.get(node, 0.0)
            points[node] += [(start, rest), (start + RAMP_NS, level), (start + slot - 2 * RAMP_NS, level), (start + slot - RAMP_NS, rest)]
    return points


def run_stand_in(folder, base, windows):
    control = control_block()
    nodes = nodes_read(control)
    points = waveforms(nodes, base, windows)
    # the deck's own .param and .csparam lines, such as supply, which the block reads
    parameters = [line for line in DECK.read_text().splitlines() if re.match(r"\.(cs)?param\s", line, re.IGNORECASE)]
    lines = ["Stand-in for the nbl bench: one source on each node that the control block reads",
             f".param vdd={SUPPLY}", *parameters]
    for index, node in enumerate(nodes):
        text = " ".join(f"{time:.4f}n {level:.6f}" for time, level in points[node])
        lines.append(f"vnode{index} {node} 0 pwl({text})")
    lines += [".tran 10p 6n", control.replace(".control", ".control\nset num_threads=1", 1), ".end", ""]
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH; this test needs it"
    (folder / "deck.sp").write_text("\n".join(lines))
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=20,
                          env={"PATH": "/usr/bin:/bin", "OMP_NUM_THREADS": "1", "HOME": str(folder)})
    text = done.stdout + done.stderr
    assert not re.search(r"^\s*Error\b", text, re.MULTILINE | re.IGNORECASE), text[-3000:]
    return text, points


def printed(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    assert len(found) == 1, f"{len(found)} printed values of {name}\n{text[-3000:]}"
    return float(found[0])


def pair_values(pair_list, points):
    """Largest magnitude over time of each pair's difference, from the stand-in's PWL points."""
    times = sorted({time for node_points in points.values() for time, _ in node_points} | {6.0})

    def level(node):
        if node is None:
            return np.zeros(len(times))
        node_times, node_levels = zip(*points[node])
        return np.interp(times, node_times, node_levels)

    return [float(np.max(np.abs(level(a) - level(b)))) for a, b in pair_list]


def wordline_window():
    """The far wordline high in a window of its own, so that the bench's wordline measures find their edge."""
    return {WORDLINE: SUPPLY}


def test_stand_in_reads_inner_node_names(tmp_path):
    """A top-level node named xslice.xcell3_15.qb is what v(xslice.xcell3_15.qb) reads."""
    deck = tmp_path / "names.sp"
    deck.write_text("names\nv1 xslice.xcell3_15.qb 0 pwl(0 1.2 1n 1.2 2n 0.85 3n 1.2)\n.tran 10p 4n\n.control\nrun\n"
                    "foreach row 3\n  meas tran high min v(xslice.xcell{$row}_15.qb) from=1n to=4n\nend\nprint high\n.endc\n.end\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH; this test needs it"
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=20)
    assert printed(done.stdout, "high") == pytest.approx(0.85, abs=1e-6)


def test_block_reads_the_expected_nodes():
    control = control_block()
    highs = high_nodes(control)
    assert highs[0] == "xslice.xcell0_15.q"
    assert highs[1:] == [f"xslice.xcell{row}_15.qb" for row in range(1, 15)]
    assert len(pairs(control)) >= 10
    assert WORDLINE in nodes_read(control)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_dip_is_the_deepest(tmp_path, worst):
    control = control_block()
    highs = high_nodes(control)
    # unequal dips of 10, 15, 20 ... mV, and 137 mV on the worst node
    dips = [0.010 + 0.005 * index for index in range(len(highs))]
    worst_index = 0 if worst == "first" else len(highs) - 1
    dips[worst_index] = 0.137
    base = {node: SUPPLY for node in highs}
    windows = [wordline_window()] + [{node: SUPPLY - dip} for node, dip in zip(highs, dips)]
    text, _ = run_stand_in(tmp_path, base, windows)
    assert printed(text, "dip_mv") == pytest.approx(137.0, abs=0.01)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_device_voltage_is_the_largest_pair(tmp_path, worst):
    control = control_block()
    pair_list = pairs(control)
    worst_index = 0 if worst == "first" else len(pair_list) - 1
    # each pair in a window of its own: its two nodes at +a/2 and -a/2, or its one node at a;
    # unequal a from 0.30 to about 1.4 V, and 2.0 V on the worst pair
    windows = [wordline_window()]
    for index, (a, b) in enumerate(pair_list):
        amount = 2.0 if index == worst_index else 0.30 + 0.05 * index
        windows.append({a: amount / 2, b: -amount / 2} if b else {a: amount})
    text, points = run_stand_in(tmp_path, {}, windows)
    values = pair_values(pair_list, points)
    assert max(values) == pytest.approx(2.0)
    assert values.index(max(values)) == worst_index
    assert sorted(values)[-2] < 1.9
    assert printed(text, "device_mv") == pytest.approx(1000 * max(values), abs=0.01)
