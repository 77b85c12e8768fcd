#!/usr/bin/env python3
"""Measures latch-up tie distance (LU.b) and wide-metal spacing on a GDS."""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_LIMIT = 20.0

# name, layer, width above which the line is wide, least parallel run, space (um)
SPACING = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# Neighbours are searched out to this multiple of the rule's space.
SEARCH = 3.0
DISK_POINTS = 1024


class Unreadable(Exception):
    pass


class Result:
    def __init__(self, rule, limit, worst=None, where=None, passed=True, text=""):
        self.rule = rule
        self.limit = limit
        self.worst = worst
        self.where = where
        self.passed = passed
        self.text = text

    def line(self):
        verdict = "pass" if self.passed else "VIOLATION"
        if self.worst is None:
            return f"{self.rule}: {self.text}, {verdict}"
        x, y = self.where
        return f"{self.rule}: worst {self.worst:.3f} um at ({x:.3f}, {y:.3f}) {self.text}, {verdict}"


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"{path}: cannot be read as a layout ({error})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise Unreadable(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise Unreadable(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise Unreadable(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disk(radius):
    """Polygon around a circle of this radius (dbu), so that it covers the whole circle."""
    outer = radius / math.cos(math.pi / DISK_POINTS)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(outer * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def centre(box, dbu):
    return ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise Unreadable("layer Activ (1/0) has no shapes, so LU.b cannot be measured")
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    limit = f"from a substrate tie, limit {LU_B_LIMIT:g} um"
    if nplus.is_empty():
        return Result("LU.b", LU_B_LIMIT, text="no N+ area outside NWell")
    if ties.is_empty():
        return Result("LU.b", LU_B_LIMIT, passed=False, text="N+ area outside NWell but no substrate tie")

    # Bisect on the radius that grows the ties over every part of the N+ area.
    both = nplus.bbox() + ties.bbox()
    low, high = 0, both.width() + both.height()
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    farthest = nplus - ties.minkowski_sum(disk(low))
    worst = high * dbu
    return Result("LU.b", LU_B_LIMIT, worst, centre(farthest.bbox(), dbu), worst <= LU_B_LIMIT, limit)


def spacing(layout, cell, rule, layer, spec, wide_above, run, space):
    dbu = layout.dbu
    metal = region(layout, cell, spec)
    if metal.is_empty():
        return None
    half = round(wide_above / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    text = f"beside {layer} wider than {wide_above:g} um over a run above {run:g} um, limit {space:g} um"
    if wide.is_empty():
        return Result(rule, space, text=f"no {layer} line wider than {wide_above:g} um")
    search = round(SEARCH * max(space, 1.0) / dbu)

    # Unshielded, because the edges that a wide line shares with the metal it
    # was cut from would otherwise hide the neighbours of every wide line.
    pairs = metal.separation_check(wide, search, False, db.Region.Projection, None, round(run / dbu) + 1, None, False)
    closest = min(pairs.each(), key=lambda pair: pair.distance(), default=None)
    if closest is None:
        return Result(rule, space, text=f"no neighbour within {search * dbu:g} um {text}")
    worst = closest.distance() * dbu
    return Result(rule, space, worst, centre(closest.bbox(), dbu), worst >= space - 1e-9, text)


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = [latchup(layout, cell)]
    for rule in SPACING:
        result = spacing(layout, cell, *rule)
        if result:
            results.append(result)
    if len(results) == 1:
        raise Unreadable(f"{path}: no metal layer of the spacing rules is drawn")
    return cell.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, when the file has several top cells")
    options = parser.parse_args(argv)
    try:
        name, results = measure(options.gds, options.cell)
    except Unreadable as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{options.gds}, cell {name}")
    for result in results:
        print(result.line())
    failed = [result.rule for result in results if not result.passed]
    print(f"violations: {', '.join(failed)}" if failed else "no violation")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
