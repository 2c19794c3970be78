#!/usr/bin/env python3
"""Measure two of the SG13G2 rules on a GDS: LU.b and the spacing beside wide metal."""

import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# LAYERS (GDS number, datatype), from the kit's layer map
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# RULES
TIE_REACH = 20.0  # LU.b
# name, metals, wider than, parallel run above, space
SPACING = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
GRID = 0.001


class CannotJudge(Exception):
    pass


def shapes(cell, layer):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(polygons, [], "or", precision=GRID) if polygons else []


def signed_area(points):
    return 0.5 * sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))


def subtract(intervals, cuts):
    for cut_low, cut_high in cuts:
        pieces = []
        for low, high in intervals:
            if cut_high <= low or high <= cut_low:
                pieces.append((low, high))
                continue
            if low < cut_low:
                pieces.append((low, cut_low))
            if cut_high < high:
                pieces.append((cut_high, high))
        intervals = pieces
    return [(low, high) for low, high in intervals if high - low > GRID / 2]


def intersect(first, second):
    return [(max(a, c), min(b, d)) for a, b in first for c, d in second if min(b, d) - max(a, c) > GRID / 2]


def boundary(polygons, layer_name):
    """Outline edges as {(axis, coordinate, outward sign): [(low, high)]}; axis 0 is a vertical edge at x."""
    found = defaultdict(list)
    for polygon in polygons:
        points = [tuple(point) for point in polygon.points]
        turn = 1 if signed_area(points) > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if abs(x0 - x1) < GRID / 2 and abs(y0 - y1) > GRID / 2:
                # Going up on a counter-clockwise outline leaves the inside on the left.
                sign = turn if y1 > y0 else -turn
                found[0, round(x0 / GRID), sign].append((min(y0, y1), max(y0, y1)))
            elif abs(y0 - y1) < GRID / 2 and abs(x0 - x1) > GRID / 2:
                sign = -turn if x1 > x0 else turn
                found[1, round(y0 / GRID), sign].append((min(x0, x1), max(x0, x1)))
            elif abs(x0 - x1) > GRID / 2 or abs(y0 - y1) > GRID / 2:
                raise CannotJudge(f"{layer_name} has an edge that is not horizontal or vertical, at ({x0:.3f}, {y0:.3f})")
    # Edges that meet back to back (a slit that joins a hole to its outline) are no boundary.
    edges = {}
    for (axis, coordinate, sign), intervals in found.items():
        edges[axis, coordinate, sign] = subtract(intervals, found.get((axis, coordinate, -sign), []))
    return {key: value for key, value in edges.items() if value}


def spacing_violations(cell):
    found = []
    for rule, names, width, run, space in SPACING:
        for name in names:
            metal = shapes(cell, METALS[name])
            if not metal:
                continue
            wide = gdstk.offset(gdstk.offset(metal, -width / 2, join="miter", precision=GRID), width / 2, join="miter",
                                precision=GRID)
            if not wide:
                continue
            outline = boundary(metal, name)
            wide_edges = {key: on for key, intervals in boundary(wide, name).items()
                          if (on := intersect(intervals, outline.get(key, [])))}
            for (axis, coordinate, sign), intervals in wide_edges.items():
                for (other_axis, other, other_sign), facing in outline.items():
                    gap = (other - coordinate) * sign * GRID
                    if other_axis != axis or other_sign != -sign or not GRID / 2 < gap < space - GRID / 2:
                        continue
                    for low, high in intersect(intervals, facing):
                        if high - low > run + GRID / 2:
                            where = (coordinate * GRID, (low + high) / 2) if axis == 0 else ((low + high) / 2, coordinate * GRID)
                            found.append(f"{rule}: {name} space {gap:.3f} um beside a line wider than {width:g} um over a "
                                         f"run of {high - low:.3f} um, under {space:g} um, at ({where[0]:.3f}, {where[1]:.3f})")
    return found


def latchup_violations(cell):
    well = shapes(cell, NWELL)
    active, implant, blocked = shapes(cell, ACTIV), shapes(cell, PSD), shapes(cell, NSD_BLOCK)
    n_plus = gdstk.boolean(gdstk.boolean(active, implant + blocked, "not", precision=GRID), well, "not", precision=GRID)
    ties = gdstk.boolean(gdstk.boolean(active, implant, "and", precision=GRID), well, "not", precision=GRID)
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.005, precision=GRID) if ties else []
    far = gdstk.boolean(n_plus, reach, "not", precision=GRID) if reach else n_plus
    found = []
    for polygon in far:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if polygon.area() > GRID ** 2:
            found.append(f"LU.b: N+ active at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) lies more than "
                         f"{TIE_REACH:g} um from a substrate tie")
    return found


def judge(path):
    path = Path(path)
    if not path.is_file():
        raise CannotJudge(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as problem:  # gdstk raises several kinds on a damaged stream
        raise CannotJudge(f"{path}: not a readable GDS ({problem})") from None
    tops = library.top_level()
    if not tops:
        raise CannotJudge(f"{path}: holds no cell")
    found = []
    for cell in tops:
        found += [f"{path.name} {cell.name} {line}" for line in latchup_violations(cell) + spacing_violations(cell)]
    return found


def main(argv):
    if not argv:
        print("usage: kit_rules.py LAYOUT.gds [...]", file=sys.stderr)
        return 2
    failed = False
    for path in argv:
        try:
            found = judge(path)
        except CannotJudge as problem:
            print(f"error: {problem}", file=sys.stderr)
            return 2
        for line in found:
            print(line)
        failed |= bool(found)
        if not found:
            print(f"{Path(path).name}: LU.b and wide-metal spacing hold")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
