"""Pooled records: tools/records.py on sample folders written here"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import records  # noqa: E402


def write_draw(base, seed, figures_of):
    for number in range(1, records.SAMPLES + 1):
        run = base / "spec" / "ewm" / f"sf_cold_temp_125.0_vdd_1.32_sample_{seed}{number:04d}"
        run.mkdir(parents=True)
        lines = ["step 1: knob 0.5"] + [f"{name} = {value:.6e}" for name, value in figures_of(number).items()]
        (run / "run.log").write_text("\n".join(lines) + "\n")


def figures(number):
    headroom = 200.0 + number
    fighting = 1.0 if number <= 3 else 0.0
    return {"margin_mv": headroom - 220.0, "level_mv": -220.0, "headroom_mv": headroom, "fire_q_mv": 900.0 * fighting,
            "fighting": fighting, "lift_mv": -40.0 + number, "cross_ns": 0.6}


def test_reads_every_sample_and_pools_its_figures(tmp_path):
    write_draw(tmp_path, 21, figures)
    samples = records.read_samples(tmp_path, records.HEADROOM)
    assert len(samples) == records.SAMPLES
    summary = records.summarise("seed 21", samples, {})
    assert summary.mean == pytest.approx(200.0 + (records.SAMPLES + 1) / 2)
    assert summary.weakest == pytest.approx(201.0)
    assert summary.weakest_sample == 210001
    assert summary.fighting == 3
    # the highest lift among the fighting samples, and no crossing since none rose above
    assert summary.lift == pytest.approx(-37.0)
    assert math.isnan(summary.cross)
    assert math.isnan(summary.lift7)


def test_a_sample_without_its_figures_fails(tmp_path):
    write_draw(tmp_path, 22, lambda number: {k: v for k, v in figures(number).items() if number != 7 or k != "lift_mv"})
    with pytest.raises(records.RecordError, match="prints no lift_mv"):
        records.read_samples(tmp_path, records.HEADROOM)


def test_a_short_draw_fails(tmp_path):
    write_draw(tmp_path, 23, figures)
    missing = sorted((tmp_path / "spec" / "ewm").iterdir())[0]
    (missing / "run.log").unlink()
    missing.rmdir()
    with pytest.raises(records.RecordError, match="sample runs"):
        records.read_samples(tmp_path, records.HEADROOM)
