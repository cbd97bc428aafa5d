"""Layout rule script on small drawn layouts"""

import importlib.util
import math
import pathlib
import subprocess
import sys

import klayout.db as db
import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
METAL_LAYERS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


def write_gds(path, shapes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(tmp_path, shapes, *options):
    path = write_gds(tmp_path / "case.gds", shapes)
    return rules.main([str(path), *options])


def latchup(tmp_path, shapes):
    path = write_gds(tmp_path / "case.gds", shapes)
    layout, cell = rules.load(path)
    return rules.check_latchup(layout, cell)


def spacing(tmp_path, shapes, name):
    path = write_gds(tmp_path / "case.gds", shapes)
    layout, cell = rules.load(path)
    rule = next(rule for rule in rules.WIDE_RULES if rule.name == name)
    return rules.check_spacing(layout, cell, rule)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def wide_pair(layer, width, space, run, length=None, neighbour=0.2):
    length = length or run + 10
    return [(layer, (0, 0, length, width)),
            (layer, (5, width + space, 5 + run, width + space + neighbour))]


# Latch-up, straight and diagonal
@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_latchup_straight(tmp_path, distance):
    result = latchup(tmp_path, tie(0, 0) + [(ACTIV, (5, 0, 1 + distance, 1))])
    assert result.worst == pytest.approx(distance, abs=0.005)
    assert result.passed == (distance < 20)
    assert result.where[0] == pytest.approx(1 + distance, abs=0.01)


@pytest.mark.parametrize("side, distance", [(14.071, 19.899), (14.213, 20.1005)])
def test_latchup_far_corner(tmp_path, side, distance):
    result = latchup(tmp_path, tie(0, 0) + [(ACTIV, (2, 2, 1 + side, 1 + side))])
    assert result.worst == pytest.approx(distance, abs=0.005)
    assert result.passed == (distance < 20)
    assert result.where == pytest.approx((1 + side, 1 + side), abs=0.01)


@pytest.mark.parametrize("across, up, distance", [(18.7, 6.8, 19.898), (18.8, 6.9, 20.026)])
def test_latchup_corner_off_axis(tmp_path, across, up, distance):
    result = latchup(tmp_path, tie(0, 0) + [(ACTIV, (2, 0.5, 1 + across, 1 + up))])
    assert result.worst == pytest.approx(distance, abs=0.005)
    assert result.passed == (distance < 20)


@pytest.mark.parametrize("gap", [39.8, 40.2])
def test_latchup_between_two_ties(tmp_path, gap):
    shapes = [(ACTIV, (0, 0, 2 + gap, 1)),
              (PSD, (-0.2, -0.2, 1, 1.2)),
              (PSD, (1 + gap, -0.2, 2.2 + gap, 1.2))]
    result = latchup(tmp_path, shapes)
    assert result.worst == pytest.approx(gap / 2, abs=0.005)
    assert result.passed == (gap < 40)
    assert result.where[0] == pytest.approx(1 + gap / 2, abs=0.01)


@pytest.mark.parametrize("seed", range(6))
def test_latchup_matches_dense_grid(tmp_path, seed):
    generator = numpy.random.default_rng(seed)
    grid = 0.05
    nplus = []
    for _ in range(8):
        x, y = generator.integers(0, 1200, 2) * grid
        width, height = generator.integers(1, 600, 2) * grid
        nplus.append((x, y, x + width, y + height))
    ties = []
    for _ in range(5):
        x, y = generator.integers(0, 1200, 2) * grid
        width, height = generator.integers(1, 40, 2) * grid
        ties.append((x, y, x + width, y + height))
    shapes = [(ACTIV, box) for box in nplus + ties] + [(PSD, box) for box in ties]

    # Sample every N+ box on the grid, its edges and corners included
    points = []
    for x1, y1, x2, y2 in nplus:
        xs = numpy.linspace(x1, x2, round((x2 - x1) / grid) + 1)
        ys = numpy.linspace(y1, y2, round((y2 - y1) / grid) + 1)
        points.append(numpy.stack(numpy.meshgrid(xs, ys), -1).reshape(-1, 2))
    points = numpy.concatenate(points)
    nearest = numpy.full(len(points), numpy.inf)
    for x1, y1, x2, y2 in ties:
        dx = numpy.maximum(numpy.maximum(x1 - points[:, 0], points[:, 0] - x2), 0)
        dy = numpy.maximum(numpy.maximum(y1 - points[:, 1], points[:, 1] - y2), 0)
        nearest = numpy.minimum(nearest, numpy.hypot(dx, dy))
    sampled = nearest.max()

    # A grid point lies within half a diagonal of the true worst point
    result = latchup(tmp_path, shapes)
    assert sampled - 0.002 <= result.worst <= sampled + grid / math.sqrt(2) + 0.002


def test_latchup_diamond_tie(tmp_path):
    path = write_gds(tmp_path / "case.gds", [(PSD, (-1.2, -1.2, 1.2, 1.2)), (ACTIV, (3, -0.5, 20.9, 0.5))])
    layout, cell = rules.load(path)
    diamond = db.DPolygon([db.DPoint(1, 0), db.DPoint(0, 1), db.DPoint(-1, 0), db.DPoint(0, -1)])
    cell.shapes(layout.layer(*ACTIV)).insert(diamond)
    result = rules.check_latchup(layout, cell)
    assert result.worst == pytest.approx(math.hypot(19.9, 0.5), abs=0.005)


def test_latchup_ignores_tie_in_nwell(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (5, 0, 21.1, 1))] + tie(22, 0) + [(NWELL, (21.5, -2, 30, 3))]
    result = latchup(tmp_path, shapes)
    assert result.tie_count == 1
    assert result.worst == pytest.approx(20.1, abs=0.005)
    assert not result.passed
    assert run(tmp_path, shapes) == 1


def test_latchup_ignores_nplus_in_nwell(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (2, 0, 10, 1)), (ACTIV, (50, 0, 60, 1)), (NWELL, (48, -2, 62, 3))]
    result = latchup(tmp_path, shapes)
    assert result.nplus_count == 1
    assert result.worst == pytest.approx(9.0, abs=0.005)
    assert run(tmp_path, shapes) == 0


def test_latchup_exit_codes(tmp_path, capsys):
    assert run(tmp_path, tie(0, 0) + [(ACTIV, (5, 0, 20.9, 1))]) == 0
    assert "LU.b: worst distance to a substrate tie 19.900 um" in capsys.readouterr().out
    assert run(tmp_path, tie(0, 0) + [(ACTIV, (5, 0, 21.1, 1))]) == 1
    assert "limit 20 um: FAIL" in capsys.readouterr().out


def test_latchup_without_tie_fails(tmp_path, capsys):
    assert run(tmp_path, [(ACTIV, (0, 0, 5, 1))]) == 1
    assert "no substrate tie" in capsys.readouterr().out
    assert run(tmp_path, [(ACTIV, (0, 0, 5, 1))] + tie(10, 0) + [(NWELL, (9, -1, 12, 2))]) == 1


# Metal1
@pytest.mark.parametrize("space, passed", [(0.21, False), (0.22, True), (0.23, True)])
def test_metal1_space(tmp_path, space, passed):
    result = spacing(tmp_path, wide_pair(METAL1, 0.4, space, 5), "M1.e")
    assert result.space == pytest.approx(space, abs=0.0005)
    assert result.passed == passed
    assert run(tmp_path, wide_pair(METAL1, 0.4, space, 5)) == (0 if passed else 1)


@pytest.mark.parametrize("width, passed", [(0.30, True), (0.31, False)])
def test_metal1_width_threshold(tmp_path, width, passed):
    result = spacing(tmp_path, wide_pair(METAL1, width, 0.19, 5), "M1.e")
    assert result.applies == (not passed)
    assert run(tmp_path, wide_pair(METAL1, width, 0.19, 5)) == (0 if passed else 1)


# Run and very wide lines, Metal1 and Metal3
@pytest.mark.parametrize("layer, rule, width, space", [(METAL1, "M1.e", 0.4, 0.2), (METAL3, "M3.e", 0.5, 0.22)])
@pytest.mark.parametrize("run_length, passed", [(0.99, True), (1.01, False)])
def test_run_threshold(tmp_path, layer, rule, width, space, run_length, passed):
    shapes = wide_pair(layer, width, space, run_length)
    assert spacing(tmp_path, shapes, rule).passed == passed
    assert run(tmp_path, shapes) == (0 if passed else 1)


@pytest.mark.parametrize("layer, number", [(METAL1, 1), (METAL3, 3)])
@pytest.mark.parametrize("width, run_length, space, passed", [
    (10.5, 10.1, 0.59, False),
    (10.5, 10.1, 0.61, True),
    (10.5, 9.9, 0.59, True),
    (10.0, 20.0, 0.59, True),
])
def test_very_wide(tmp_path, layer, number, width, run_length, space, passed):
    shapes = wide_pair(layer, width, space, run_length, length=30)
    assert spacing(tmp_path, shapes, f"M{number}.f").passed == passed
    assert spacing(tmp_path, shapes, f"M{number}.e").passed
    assert run(tmp_path, shapes) == (0 if passed else 1)


# Metal2 to Metal5
@pytest.mark.parametrize("name", sorted(METAL_LAYERS))
@pytest.mark.parametrize("space, passed", [(0.23, False), (0.24, True), (0.25, True)])
def test_metaln_space(tmp_path, name, space, passed):
    number = name[-1]
    shapes = wide_pair(METAL_LAYERS[name], 0.5, space, 5)
    result = spacing(tmp_path, shapes, f"M{number}.e")
    assert result.rule.layer_name == name
    assert result.space == pytest.approx(space, abs=0.0005)
    assert result.passed == passed
    assert run(tmp_path, shapes) == (0 if passed else 1)


def test_metal1_width_is_narrow_on_metal2(tmp_path):
    assert run(tmp_path, wide_pair(METAL1, 0.35, 0.21, 5)) == 1
    assert run(tmp_path, wide_pair(METAL2, 0.35, 0.21, 5)) == 0


def test_metal2_space_on_metal1(tmp_path):
    assert run(tmp_path, wide_pair(METAL1, 0.5, 0.23, 5)) == 0
    assert run(tmp_path, wide_pair(METAL2, 0.5, 0.23, 5)) == 1


@pytest.mark.parametrize("width, passed", [(0.39, True), (0.40, False)])
def test_metal3_width_threshold(tmp_path, width, passed):
    shapes = wide_pair(METAL3, width, 0.22, 5)
    assert spacing(tmp_path, shapes, "M3.e").applies == (not passed)
    assert run(tmp_path, shapes) == (0 if passed else 1)




# TopMetal2
@pytest.mark.parametrize("width, run_length, space, passed", [
    (5.5, 60, 4.9, False),
    (5.5, 60, 5.0, True),
    (5.5, 60, 5.1, True),
    (5.0, 60, 4.9, True),
    (5.1, 60, 4.9, False),
    (5.5, 49.9, 4.9, True),
    (5.5, 50.1, 4.9, False),
])
def test_topmetal2(tmp_path, width, run_length, space, passed):
    shapes = wide_pair(TOPMETAL2, width, space, run_length, length=70, neighbour=2.0)
    result = spacing(tmp_path, shapes, "TM2.bR")
    assert result.passed == passed
    if width > 5 and run_length > 50:
        assert result.space == pytest.approx(space, abs=0.0005)
    else:
        assert result.space is None
    assert run(tmp_path, shapes) == (0 if passed else 1)


# Shapes of one polygon
def test_wide_line_alone_has_no_space(tmp_path):
    shapes = [(METAL1, (0, 0, 20, 0.4)), (METAL1, (10, 0.4, 10.2, 5)), (METAL1, (20, 0, 20.2, 5))]
    result = spacing(tmp_path, shapes, "M1.e")
    assert result.applies and result.space is None
    assert run(tmp_path, shapes) == 0


def test_notch_beside_wide_line(tmp_path):
    shapes = [(METAL1, (0, 0, 20, 0.4)), (METAL1, (0, 0.4, 0.2, 0.8)), (METAL1, (0, 0.6, 10, 0.8))]
    result = spacing(tmp_path, shapes, "M1.e")
    assert result.space == pytest.approx(0.2, abs=0.0005)
    assert run(tmp_path, shapes) == 1


# Files that cannot be measured
def test_missing_file(tmp_path):
    completed = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                               capture_output=True, text=True)
    assert completed.returncode == 2
    assert "cannot read" in completed.stdout


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled layout " * 40)
    assert rules.main([str(garbled)]) == 2
    text = tmp_path / "text.gds"
    text.write_text("this is not a layout\n")
    assert rules.main([str(text)]) == 2


def test_truncated_file(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + [(ACTIV, (5, 0, 10, 1))])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:len(whole.read_bytes()) // 2])
    assert rules.main([str(cut)]) == 2


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0) + [(ACTIV, (5, 0, 10, 1))])
    assert rules.main([str(path), "--cell", "TOP"]) == 0
    assert rules.main([str(path), "--cell", "ABSENT"]) == 2


def test_several_top_cells(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0), cells=("ONE", "TWO"))
    assert rules.main([str(path)]) == 2
    assert rules.main([str(path), "--cell", "TWO"]) == 0


def test_empty_layout(tmp_path):
    assert run(tmp_path, [(NWELL, (0, 0, 5, 5))]) == 2


def test_flattens_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    leaf = layout.create_cell("LEAF")
    leaf.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(21.1, 0))))
    for layer, box in tie(0, 0):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    layout, cell = rules.load(path)
    assert rules.check_latchup(layout, cell).worst == pytest.approx(21.1, abs=0.005)
