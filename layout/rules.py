#!/usr/bin/env python3
# Latch-up and wide-metal spacing

import argparse
import functools
import math
import sys
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

# The kit's LU.b deck only flags an N+ shape that lies wholly beyond a tie
# grown in 0.5 um octagon steps, and it reads N+ and ties inside PWell (so
# PWell.block and DigiSub edges drop out). This script asks more: every
# point of N+ active outside NWell must be within 20 um, as a straight line,
# of P+ active outside NWell.
LATCHUP_LIMIT = 20.0

# Ties are grown by a polygon inside the circle, with enough vertices that
# its edges sag at most half a database unit and with its vertices rounded
# inward. A distance is then overstated by less than 3 database units and
# never understated.
DISK_SAG = 0.5
PIECE_SIZE = 5.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple
    width: float
    run: float
    space: float


# Width and run are both "more than", measured as in the kit's M1.e, Mn.e
# and TM2.bR decks by an opening of half the width and an edge projection
# longer than the run. The run above 1 um is applied to Metal1 as well, as
# the kit's M1.e does. The kit's TM2.bR is a recommended rule that skips
# TopMetal2 under IND, but here it is a hard limit on all TopMetal2.
WIDE_RULES = [WideRule("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22),
              WideRule("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60)]
for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_RULES.append(WideRule(f"M{number}.e", f"Metal{number}", (layer, 0), 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"M{number}.f", f"Metal{number}", (layer, 0), 10.0, 10.0, 0.60))
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def say(text):
    print(text, flush=True)


@dataclass
class LatchupResult:
    nplus_count: int
    tie_count: int
    worst: float = None
    where: tuple = None

    @property
    def applies(self):
        return self.nplus_count > 0

    @property
    def passed(self):
        if not self.applies:
            return True
        return self.worst is not None and self.worst <= LATCHUP_LIMIT


@dataclass
class SpacingResult:
    rule: WideRule
    wide_count: int
    search: float
    space: float = None
    where: tuple = None
    violations: int = 0

    @property
    def applies(self):
        return self.wide_count > 0

    @property
    def passed(self):
        return self.violations == 0


def load(path, cell_name=None):
    # Read the whole file
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    # Pick the named cell or the only top cell
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)

    tops = list(layout.each_top_cell())
    if not tops:
        raise LayoutError(f"no cells in {path}")
    if len(tops) > 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise LayoutError(f"{path} has several top cells ({names}), name one with --cell")
    return layout, layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


@functools.lru_cache(maxsize=64)
def disk(radius):
    count = 4 * max(2, math.ceil(math.pi / math.acos(1 - DISK_SAG / radius) / 4))
    points = []
    for k in range(count + 1):
        angle = 2 * math.pi * k / count
        points.append((math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return points


def grow(tie_pieces, radius):
    points = disk(radius)
    quarter = (len(points) - 1) // 4
    grown = []
    for polygon in tie_pieces.each():
        if not polygon.is_box():
            circle = db.Polygon([db.Point(x, y) for x, y in points[:-1]])
            grown.append(polygon.minkowski_sum(circle, False))
            continue

        # Round the box corners with the quarters of the circle
        box = polygon.bbox()
        corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
        outline = []
        for number, (cx, cy) in enumerate(corners):
            for x, y in points[number * quarter:(number + 1) * quarter + 1]:
                outline.append(db.Point(cx + x, cy + y))
        grown.append(db.Polygon(outline))
    return db.Region(grown)


def segment_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    t = 0 if length == 0 else min(1, max(0, (px * dx + py * dy) / length))
    return math.hypot(px - t * dx, py - t * dy)


def reach(box, polygons):
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    best = math.inf
    for polygon in polygons:
        for edge in polygon.each_edge():
            best = min(best, max(segment_distance(corner, edge) for corner in corners))
    return math.ceil(best) + 1


def uncovered(nplus, tie_pieces, radius):
    if radius == 0:
        return nplus - tie_pieces
    return nplus - grow(tie_pieces, radius)


class TieIndex:
    def __init__(self, ties, bucket):
        self.bucket = bucket
        self.polygons = list(ties.each())
        self.buckets = defaultdict(list)
        for number, polygon in enumerate(self.polygons):
            for key in self.keys(polygon.bbox()):
                self.buckets[key].append(number)

    def keys(self, box):
        for i in range(box.left // self.bucket, box.right // self.bucket + 1):
            for j in range(box.bottom // self.bucket, box.top // self.bucket + 1):
                yield i, j

    def near(self, box):
        numbers = set()
        for key in self.keys(box):
            numbers.update(self.buckets.get(key, ()))
        return [self.polygons[n] for n in sorted(numbers) if self.polygons[n].bbox().touches(box)]


def split(nplus, size):
    for polygon in nplus.each():
        box = polygon.bbox()
        if box.width() <= size and box.height() <= size:
            yield db.Region(polygon)
            continue
        for x in range(box.left, box.right, size):
            for y in range(box.bottom, box.top, size):
                piece = db.Region(polygon) & db.Region(db.Box(x, y, x + size, y + size))
                if not piece.is_empty():
                    yield piece


def check_latchup(layout, cell, report=say):
    # Derive N+ and ties as the kit does, less the PWell terms
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    result = LatchupResult(nplus.count(), ties.count())
    report(f"LU.b: {result.nplus_count} N+ shapes outside NWell, {result.tie_count} substrate tie shapes")
    if not result.applies or not result.tie_count:
        return result

    # Bound each N+ piece by the first ties found around it. No point of the
    # piece is farther from a tie edge than the farthest piece corner, so a
    # window of that size holds every tie that can be nearest to the piece.
    size = round(PIECE_SIZE / dbu)
    index = TieIndex(ties, 2 * size)
    pieces = []
    for piece in split(nplus, size):
        box = piece.bbox()
        search = size
        while not index.near(box.enlarged(search, search)):
            search *= 2
        pieces.append((reach(box, index.near(box.enlarged(search, search))), piece))
    pieces.sort(key=lambda item: -item[0])
    report(f"LU.b: {len(pieces)} N+ pieces of at most {PIECE_SIZE:g} um")

    # Bisect each piece that the worst so far does not cover
    worst = 0
    rest = None
    for number, (bound, piece) in enumerate(pieces, 1):
        if number % 1000 == 0:
            report(f"LU.b: piece {number} of {len(pieces)}, worst so far {worst * dbu:.3f} um")
        if bound <= worst:
            continue
        window = piece.bbox().enlarged(bound, bound)
        local = (db.Region(index.near(window)) & db.Region(window)).decompose_convex_to_region()
        if worst and uncovered(piece, local, worst).is_empty():
            continue
        low, high = worst, bound
        if not uncovered(piece, local, high).is_empty():
            raise RuntimeError(f"LU.b: no tie found within {bound * dbu:.3f} um of {piece.bbox()}")
        while high - low > 1:
            middle = (low + high) // 2
            if uncovered(piece, local, middle).is_empty():
                high = middle
            else:
                low = middle
        worst = high
        rest = uncovered(piece, local, low)

    # Report the last N+ left uncovered
    centre = next(rest.each()).bbox().center()
    result.worst = worst * dbu
    result.where = (centre.x * dbu, centre.y * dbu)
    return result


def check_spacing(layout, cell, rule, report=say):
    # Keep the parts of the layer wider than the rule width
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    result = SpacingResult(rule, wide.count(), 2 * rule.space)
    if not result.applies:
        report(f"{rule.name}: no {rule.layer_name} line wider than {rule.width:g} um")
        return result

    # Search out to twice the limit so that the report shows the margin too
    search = round(result.search / dbu)
    limit = round(rule.space / dbu)
    pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None,
                                   round(rule.run / dbu) + 1, None)
    # Count the pairs below the limit and keep the closest
    closest = None
    for pair in pairs.each():
        distance = pair.distance()
        if distance < limit:
            result.violations += 1
        if closest is None or distance < closest.distance():
            closest = pair
    if closest is not None:
        centre = closest.bbox().center()
        result.space = closest.distance() * dbu
        result.where = (centre.x * dbu, centre.y * dbu)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    say(f"reading {args.gds}")
    try:
        layout, cell = load(args.gds, args.cell)
    except LayoutError as error:
        say(f"error: {error}")
        return 2
    say(f"top cell {cell.name}, database unit {layout.dbu:g} um")

    # Refuse a layout with nothing to measure
    layers = [ACTIV] + sorted({rule.layer for rule in WIDE_RULES})
    if all(region(layout, cell, layer).is_empty() for layer in layers):
        say("error: no shapes on Activ or on any metal layer that the rules read")
        return 2

    failures = []

    # Latch-up
    latchup = check_latchup(layout, cell)
    if not latchup.applies:
        say("LU.b: no N+ active outside NWell, rule does not apply")
    elif not latchup.tie_count:
        say("LU.b: N+ active outside NWell but no substrate tie in the layout: FAIL")
        failures.append("LU.b")
    else:
        verdict = "pass" if latchup.passed else "FAIL"
        x, y = latchup.where
        say(f"LU.b: worst distance to a substrate tie {latchup.worst:.3f} um at ({x:.3f}, {y:.3f}),"
              f" limit {LATCHUP_LIMIT:g} um: {verdict}")
        if not latchup.passed:
            failures.append("LU.b")

    # Wide-metal spacing
    for rule in WIDE_RULES:
        result = check_spacing(layout, cell, rule)
        if not result.applies:
            continue
        condition = f"beside lines wider than {rule.width:g} um over a run above {rule.run:g} um"
        if result.space is None:
            say(f"{rule.name}: {rule.layer_name} has no space below {result.search:g} um {condition},"
                  f" limit {rule.space:g} um: pass")
            continue
        verdict = "pass" if result.passed else f"FAIL ({result.violations} places)"
        x, y = result.where
        say(f"{rule.name}: {rule.layer_name} smallest space {result.space:.3f} um at ({x:.3f}, {y:.3f})"
              f" {condition}, limit {rule.space:g} um: {verdict}")
        if not result.passed:
            failures.append(rule.name)

    # Sum up
    if failures:
        say(f"rules: FAIL ({', '.join(failures)})")
        return 1
    say("rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
