#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

# Layers of the kit's layer map. N+ and P+ are derived as the kit's DRC deck derives them:
# N+ is Activ outside pSD and nSD.block, a tie is contacted Activ in pSD, both in the p-well.
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)

LU_B_DISTANCE = 20.0  # um, LU_b
CIRCLE_POINTS = 128   # vertices of the disc used to grow the ties

# (rule name, layer, [(space, line wider than, parallel run more than), ...]) in um
WIDE_RULES = [
    ("m1_wide_space", (8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),      # M1.e, M1.f
    ("m2_wide_space", (10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),    # Mn.e, Mn.f
    ("m3_wide_space", (30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("m4_wide_space", (50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("m5_wide_space", (67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("tm2_wide_space", (134, 0), [(5.0, 5.0, 50.0)]),                      # TM2.bR
]


class CheckError(Exception):
    """The file can't be checked: missing, unreadable, no single top cell or no Activ."""


def load(path):
    """Read a GDS and return (layout, top cell); raise CheckError when it can't be used."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:  # klayout raises RuntimeError with the reader's message
        raise CheckError(f"{path}: can't read layout: {str(err).splitlines()[0]}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected exactly one top cell, found {len(tops)}")
    if region(layout, tops[0], ACTIV).is_empty():
        raise CheckError(f"{path}: no shape on Activ {ACTIV[0]}/{ACTIV[1]}")
    return layout, tops[0]


def region(layout, top, layer):
    """The flattened, merged shapes of one (layer, datatype) under the top cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    """A polygon around the origin whose edges touch a circle of the given radius (dbu).

    The edge midpoints sit on the axes, so distances along x and y are exact and any
    direction is overestimated by at most radius * (1 / cos(pi / n) - 1), 6 nm at 20 um.
    """
    corner = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(corner * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)),
                       round(corner * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(layout, top, distance=LU_B_DISTANCE):
    """N+ Activ in the p-well farther than `distance` um from every contacted ptap (Region)."""
    activ = region(layout, top, ACTIV)
    not_pwell = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK) - not_pwell
    ptap = (activ & region(layout, top, PSD)) - not_pwell
    ties = ptap.interacting(region(layout, top, CONT) & ptap)
    reach = ties.minkowski_sum(disc(distance / layout.dbu)).merged()
    return (nplus - reach).merged()


def wide_space(metal, dbu, space, width, run):
    """Edge pairs where metal comes closer than `space` to a part wider than `width`,
    facing it over a parallel run of more than `run` (all in um), one pair per gap.

    Shielding is off: with it on, klayout skips a gap between two parts of one polygon
    (the polygon's own edge on the wide part shields it). The cost is that a shape
    behind a violating neighbour is reported as well.
    """
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)  # opening: keeps parts wider than `width`
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection,
                                   None, round(run / dbu) + 1, None, False)
    unique = {}  # a gap between two wide parts is found from both sides
    for pair in pairs.each():
        key = frozenset(tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)]))
                        for e in (pair.first, pair.second))
        unique.setdefault(key, pair)
    return list(unique.values())


def check(path):
    """Measure one file. Returns (cell name, {rule: [violation text, ...]})."""
    layout, top = load(path)
    dbu = layout.dbu
    results = {}

    def where(box):
        b = box.to_dtype(dbu)
        return f"({b.left:.3f}, {b.bottom:.3f}) to ({b.right:.3f}, {b.top:.3f}) um"

    results["lu_b"] = [f"N+ farther than {LU_B_DISTANCE:g} um from a tie at {where(p.bbox())}"
                       for p in lu_b(layout, top).each()]
    for name, layer, cases in WIDE_RULES:
        metal = region(layout, top, layer)
        found = []
        for space, width, run in cases:
            for pair in wide_space(metal, dbu, space, width, run):
                found.append(f"space {pair.distance() * dbu:.3f} um < {space:g} um beside a line"
                             f" wider than {width:g} um (run > {run:g} um) at {where(pair.bbox())}")
        results[name] = found
    return top.name, results


def main(argv):
    if not argv:
        print("usage: layout_rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            cell, results = check(path)
        except CheckError as err:
            print(f"ERROR: {err}", file=sys.stderr)
            status = 2
            continue
        for rule, found in results.items():
            print(f"{cell}.{rule} = {len(found)}")
            for text in found:
                print(f"  {cell}.{rule}: {text}")
            if found and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
