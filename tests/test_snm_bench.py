"""Read noise margin bench tests"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "snm.sp"
IDEAL_CELL = ROOT / "tests" / "cases" / "snm_ideal_bitcell.spice"
VDD = 1.2


def run_bench(folder, cell_lines, parameters):
    """Run the bench body on a stand-in cell, as signoff does with its own header."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    body = BENCH.read_text().split("\n", 1)[1]
    settings = " ".join(f"{name}={value}" for name, value in {"vdd": VDD, **parameters}.items())
    deck = folder / "run.sp"
    deck.write_text("* snm bench test\n" + f".param {settings}\n" + "\n".join(cell_lines) + "\n" + body)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                            env={"PATH": os.environ["PATH"], "SPICE_USERINIT_DIR": str(folder)})
    output = result.stdout + result.stderr
    figures = re.findall(r"^read_mv\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    lobes = re.findall(r"wordline (\S+) V: lobes (\S+) mV \(q low\) and (\S+) mV \(q high\)", output)
    hold = re.findall(r"^hold margin (\S+) mV", output, re.MULTILINE)
    return {"read": float(figures[0]) if figures else None,
            "figures": len(figures),
            "lobes": {float(level): (float(low), float(high)) for level, low, high in lobes},
            "hold": float(hold[0]) if hold else None,
            "output": output}


def ideal(q_trip, qb_trip, keep):
    return [f".include {IDEAL_CELL}"], {"snm_q_trip": q_trip, "snm_qb_trip": qb_trip, "snm_keep": keep}


def test_symmetric_cell_has_equal_lobes_of_known_size(tmp_path):
    # step inverters at 0.6 V with a read low level of 0.3 V leave squares of 0.3 V
    result = run_bench(tmp_path, *ideal(0.6, 0.6, 0.75))
    assert result["figures"] == 1, result["output"]
    assert result["read"] == pytest.approx(300, abs=10)
    low, high = result["lobes"][VDD]
    assert low == pytest.approx(high, abs=1)


def test_hold_margin_is_known_and_above_read(tmp_path):
    result = run_bench(tmp_path, *ideal(0.6, 0.6, 0.75))
    assert result["hold"] == pytest.approx(600, abs=20)
    assert result["read"] < result["hold"]


@pytest.mark.parametrize("q_trip, qb_trip, small_lobe", [(0.6, 0.5, 0), (0.5, 0.6, 1)])
def test_smaller_lobe_is_taken_in_both_orders(tmp_path, q_trip, qb_trip, small_lobe):
    # lobes of 0.2 V and 0.3 V, the small one on either side
    result = run_bench(tmp_path, *ideal(q_trip, qb_trip, 0.75))
    assert result["figures"] == 1, result["output"]
    assert result["read"] == pytest.approx(200, abs=10)
    lobes = result["lobes"][VDD]
    assert lobes[small_lobe] == pytest.approx(200, abs=10)
    assert lobes[1 - small_lobe] == pytest.approx(300, abs=10)


def test_monostable_cell_prints_no_positive_margin(tmp_path):
    # a read low level of 0.72 V lies above both trip points
    result = run_bench(tmp_path, *ideal(0.6, 0.6, 0.4))
    assert "monostable" in result["output"]
    assert result["figures"] == 1
    assert result["read"] <= 0


def test_missing_cell_prints_no_figure(tmp_path):
    result = run_bench(tmp_path, [], {})
    assert result["figures"] == 0


def test_renamed_storage_nodes_print_no_figure(tmp_path):
    text = IDEAL_CELL.read_text()
    renamed = re.sub(r"\bqb\b", "nb", re.sub(r"\bq\b", "na", text))
    cell = tmp_path / "renamed.spice"
    cell.write_text(renamed)
    _, parameters = ideal(0.6, 0.6, 0.75)
    result = run_bench(tmp_path, [f".include {cell}"], parameters)
    assert result["figures"] == 0
