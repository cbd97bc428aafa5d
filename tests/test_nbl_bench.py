"""Known-answer tests of the worst-case picks written in benches/nbl.sp's .control block

The block is taken from the deck at test time and run in ngspice on a stand-in of voltage
sources, one on each node that the block reads. The stand-in names its nodes as the far
slice's inner nodes (xslice.xcell3_15.qb and so on); ngspice keeps a top-level node's name as
written, so v(xslice.xcell3_15.qb) reads the source's node. The device scan runs on kit
transistors that the stand-in adds from tests/cases/device_scan_standin.spice.
"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "nbl.sp"
TRANSISTORS = ROOT / "tests" / "cases" / "device_scan_standin.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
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


def kit_setup(folder):
    """The kit's MOS cards and its OSDI models, as signoff loads them."""
    assert (KIT / "osdi" / "psp103.osdi").is_file(), f"the kit's PSP model is not under {KIT}; the device scan tests need it"
    osdi = "".join(f"osdi '{path}'\n" for path in sorted((KIT / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + osdi)
    return [f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt"]


def run_stand_in(folder, base, windows, first=(), last=()):
    """The block on its stand-in sources, with netlist lines before (first) and after (last) them."""
    control = control_block()
    nodes = nodes_read(control)
    points = waveforms(nodes, base, windows)
    # the deck's own .param and .csparam lines, such as supply, which the block reads
    parameters = [line for line in DECK.read_text().splitlines() if re.match(r"\.(cs)?param\s", line, re.IGNORECASE)]
    lines = ["Stand-in for the nbl bench: one source on each node that the control block reads", *first,
             *kit_setup(folder), f".param vdd={SUPPLY}", *parameters]
    for index, node in enumerate(nodes):
        text = " ".join(f"{time:.4f}n {level:.6f}" for time, level in points[node])
        lines.append(f"vnode{index} {node} 0 pwl({text})")
    # signoff puts the project's root in for $ROOT
    control = control.replace(".control", ".control\nset num_threads=1", 1).replace("$ROOT", str(ROOT))
    lines += [*last, ".tran 10p 6n", control, ".end", ""]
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


def stressed_device(pair):
    """A kit transistor with 1.8 V on one terminal pair and at most 0.9 V on the other five."""
    terminals = {"d": "stress_mid", "g": "stress_mid", "s": "stress_mid", "b": "stress_mid"}
    terminals[pair[1]], terminals[pair[2]] = "stress_high", "stress_low"
    nodes = " ".join(terminals[terminal] for terminal in "dgsb")
    return f"xstress {nodes} sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u"


def scanned_devices(folder):
    return [line.split()[0] for line in (folder / "scan_devices.txt").read_text().splitlines() if not line.startswith("#")]


@pytest.mark.parametrize("place", ["first", "last"])
@pytest.mark.parametrize("pair", ["vgs", "vgd", "vgb", "vds", "vdb", "vsb"])
def test_device_voltage_finds_the_stressed_device(tmp_path, pair, place):
    print(f"stressed device {place}, 1.8 V on {pair}")
    device = stressed_device(pair)
    background = TRANSISTORS.read_text().splitlines()[1:]
    if place == "first":
        text, _ = run_stand_in(tmp_path, {}, [wordline_window()], first=[device, *background])
    else:
        text, _ = run_stand_in(tmp_path, {}, [wordline_window()], last=[*background, device])
    devices = scanned_devices(tmp_path)
    assert len(devices) == 6
    assert devices[0 if place == "first" else -1] == "n.xstress.nsg13_lv_nmos"
    assert printed(text, "device_mv") == pytest.approx(1800.0, abs=0.01)
    found = re.search(r"^device scan: 1\. (\S+) (\w+) (\S+) mV at (\S+) ns$", text, re.MULTILINE)
    assert found, text[-3000:]
    assert found.group(1) == "n.xstress.nsg13_lv_nmos" and found.group(2) == pair
    assert 2.1 <= float(found.group(4)) <= 3.0
    # every other device stays below 1.3 V
    second = re.search(r"^device scan: 2\. (\S+) \w+ (\S+) mV", text, re.MULTILINE)
    assert second and float(second.group(2)) < 1300


def test_no_transistor_gives_no_device_voltage(tmp_path):
    """A listing without transistors leaves device_mv unprinted, and the other figures stand."""
    text, _ = run_stand_in(tmp_path, {}, [wordline_window()])
    assert not re.search(r"^\s*device_mv\s*=", text, re.MULTILINE), text[-3000:]
    assert "holds no transistor, so no device_mv" in text
    for name in ("vbl_min_mv", "vbl_end_mv", "dip_mv", "oxide_time_ns"):
        printed(text, name)
