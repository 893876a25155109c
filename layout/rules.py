"""Two of the kit's rules measured on a drawn cell: latch-up tie distance and wide-metal space.

Usage: rules.py GDS [GDS ...]

LU.b: every part of an N+ area outside an n-well (Activ without pSD) lies within 20 um of a
substrate tie (contacted Activ with pSD outside an n-well). Wide metal: beside a line wider
than the layer's threshold, over a parallel run above the threshold run, the space to any
other metal of that layer is at least the rule's value (the table below). Prints one line a
file and rule, and exits 1 on any violation, or on a file that can't be read.
"""

import math
import sys

import klayout.db as db

# LAYERS (the kit's layer map)
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B = 20.0   # um

# RULES: (name, layer, line wider than, parallel run above, least space), in um
WIDE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{rule}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells (one expected)")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, dbu, points=360):
    """A polygon with its corners on a circle of the radius (um), in database units."""
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / points)),
                                round(r * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(layout, top):
    """LU.b violations: the parts of N+ outside n-wells farther than 20 um from a tie."""
    activ, psd, nwell = (region(layout, top, s) for s in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(disc(LU_B, layout.dbu), False))
    return nplus - reach.merged()


def wide_spacing(layout, top, layer, width, run, space):
    """Gaps narrower than space between a line wider than width and other metal, over a
    parallel run above run (all in um), as one region each."""
    metal = region(layout, top, METAL[layer])
    grow = round(width / 2 / layout.dbu)
    wide = metal.sized(-grow).sized(grow) & metal
    if wide.is_empty():
        return db.Region()
    sides = wide.edges() & metal.edges()
    pairs = sides.separation_check(metal.edges(), round(space / layout.dbu), False,
                                   db.Edges.Projection, None,
                                   round(run / layout.dbu) + 1, None)
    return pairs.polygons(1).merged()


def check(path):
    """Violation counts of one GDS, and the first places (um) of each."""
    layout, top = load(path)
    found = []
    errors = latchup(layout, top)
    found.append(("LU.b", errors.count(),
                  [box.center() for box in (p.bbox() for p in errors.each())]))
    for name, layer, width, run, space in WIDE:
        gaps = wide_spacing(layout, top, layer, width, run, space)
        found.append((name, gaps.count(), [gap.bbox().center() for gap in gaps.each()]))
    return layout.dbu, found


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            dbu, found = check(path)
        except Unreadable as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        for name, count, places in found:
            where = ", ".join(f"({p.x * dbu:.3f}, {p.y * dbu:.3f})" for p in places[:3])
            print(f"{path}: {name} {'ok' if count == 0 else f'{count} violations at {where}'}")
            failed |= count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
