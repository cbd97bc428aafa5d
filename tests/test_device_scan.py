"""Device scan tests: tools/device_scan.py on listings and waveforms that ngspice writes"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCAN = ROOT / "tools" / "device_scan.py"
TRANSISTORS = ROOT / "tests" / "cases" / "device_scan_standin.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# ngspice's own level-1 MOS, so that a test needs no kit
OWN_MODELS = [".model nch nmos level=1", ".model pch pmos level=1"]


def scan(folder, *arguments):
    """The scan as the deck calls it; its whole output."""
    done = subprocess.run([sys.executable, str(SCAN), *map(str, arguments)], cwd=folder, capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stderr
    return done.stdout + done.stderr


def figures(text):
    return [float(value) for value in re.findall(rf"^\s*device_mv\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)]


def simulate(folder, netlist, kit=False):
    """A transient of netlist that leaves ngspice's listing and a binary raw file, as the nbl bench does."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH; this test needs it"
    settings = "set num_threads=1\n"
    if kit:
        assert (KIT / "osdi" / "psp103.osdi").is_file(), f"the kit's PSP model is not under {KIT}"
        settings += "".join(f"osdi '{path}'\n" for path in sorted((KIT / "osdi").glob("*.osdi")))
        netlist = [f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt", *netlist]
    (folder / ".spiceinit").write_text(settings)
    lines = ["Device scan test", *netlist, ".tran 10p 4n", ".control", "listing runnable > scan_listing.txt",
             "run", "set filetype=binary", "write scan.raw", ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=30,
                          env={"PATH": "/usr/bin:/bin", "HOME": str(folder)})
    assert not re.search(r"^\s*Error\b", done.stdout + done.stderr, re.MULTILINE | re.IGNORECASE), done.stdout[-3000:]


def both_steps(folder):
    nodes = scan(folder, "nodes", "scan_listing.txt", "scan_devices.txt", "scan_saves.txt")
    return nodes + scan(folder, "scan", "scan_devices.txt", "scan.raw")


# Figures

@pytest.mark.parametrize("place", ["first", "last"])
def test_own_mos_models_are_scanned(tmp_path, place):
    print(f"ngspice level-1 devices, the stressed one {place}")
    stressed = "mstress high low mid mid nch w=1u l=0.13u"
    others = ["m1 out in 0 0 nch w=1u l=0.13u", "m2 out in rail rail pch w=1u l=0.13u"]
    sources = ["vrail rail 0 1.2", "vin in 0 pulse(0 1.2 1n 0.1n 0.1n 1n 4n)",
               "vhigh high 0 pwl(0 0 2n 0 2.1n 1.1 3n 1.1)", "vlow low 0 pwl(0 0 2n 0 2.1n -0.6 3n -0.6)", "vmid mid 0 0.2"]
    devices = [stressed, *others] if place == "first" else [*others, stressed]
    simulate(tmp_path, [*OWN_MODELS, *sources, *devices])
    text = both_steps(tmp_path)
    assert figures(text) == [pytest.approx(1700.0, abs=0.01)], text
    assert re.search(r"^device scan: 1\. mstress vgd 1700\.0 mV at ", text, re.MULTILINE), text
    assert "3 transistors at every terminal pair" in text


def test_kit_transistors_are_read_from_the_listing(tmp_path):
    print("kit transistors of the stand-in, no stressed device")
    simulate(tmp_path, TRANSISTORS.read_text().splitlines()[1:], kit=True)
    text = both_steps(tmp_path)
    table = (tmp_path / "scan_devices.txt").read_text()
    assert "n.xstage1.xp.nsg13_lv_pmos stage1 drive rail rail" in table
    assert "n.xload.nsg13_lv_nmos stage2 rail 0 0" in table
    # the stressed device's sources drive no transistor here, so only the inverters count
    assert figures(text) and figures(text)[0] < 1300, text


# No figure

def test_missing_listing_gives_no_figure(tmp_path):
    print("no listing")
    text = both_steps(tmp_path)
    assert figures(text) == []
    assert "the device listing scan_listing.txt is missing" in text
    assert "the device table scan_devices.txt is missing, so no device_mv is given" in text
    # the deck sources the save list, so it is there and empty
    assert (tmp_path / "scan_saves.txt").read_text() == "*ng_script\nset scan_nodes = (  )\n"


def test_listing_without_transistors_gives_no_figure(tmp_path):
    print("a listing of sources and a resistor")
    simulate(tmp_path, ["vrail rail 0 1.2", "rload rail 0 1k"])
    text = both_steps(tmp_path)
    assert figures(text) == []
    assert "holds no transistor, so no device_mv will be given" in text


def test_empty_listing_gives_no_figure(tmp_path):
    print("an empty listing")
    (tmp_path / "scan_listing.txt").write_text("")
    text = both_steps(tmp_path)
    assert figures(text) == []
    assert "holds no transistor" in text


def test_device_without_model_gives_no_figure(tmp_path):
    print("a transistor whose model is not in the listing")
    (tmp_path / "scan_listing.txt").write_text("* expanded deck\nvrail rail 0 1.2\nm1 out in 0 0 gone w=1u l=0.13u\n")
    text = both_steps(tmp_path)
    assert figures(text) == []
    assert "no model of m1 is in the listing" in text


def test_stale_table_is_not_read(tmp_path):
    print("a device table left by an earlier run, and no listing now")
    (tmp_path / "scan_devices.txt").write_text("m1 out in 0 0\n")
    text = both_steps(tmp_path)
    assert figures(text) == []
    assert not (tmp_path / "scan_devices.txt").exists()


def test_node_missing_from_waveforms_gives_no_figure(tmp_path):
    print("a device table that names a node the raw file lacks")
    simulate(tmp_path, [*OWN_MODELS, "vrail rail 0 1.2", "m1 rail rail 0 0 nch w=1u l=0.13u"])
    (tmp_path / "scan_devices.txt").write_text("m1 rail rail 0 0\nm2 elsewhere rail 0 0\n")
    text = scan(tmp_path, "scan", "scan_devices.txt", "scan.raw")
    assert figures(text) == []
    assert "holds no voltage of elsewhere, a node of m2" in text


def test_missing_waveforms_give_no_figure(tmp_path):
    print("a device table without a raw file")
    (tmp_path / "scan_devices.txt").write_text("m1 rail rail 0 0\n")
    text = scan(tmp_path, "scan", "scan_devices.txt", "scan.raw")
    assert figures(text) == []
    assert "the waveform file scan.raw is missing" in text
