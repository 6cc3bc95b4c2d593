#!/usr/bin/env python3
# Kreslo layout rule measurement

import math
import sys

import klayout.db as db

from kreslo_layout import LAYERS

# Wide-line spacing from the SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25: the line is wider than
# width, the parallel run is longer than run, and the space must be at least space (all um).
SPACING = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# LU.b from the SG13G2 Layout Rules, section 7.2
TIE_REACH = 20.0
CIRCLE_POINTS = 512


class RuleError(Exception):
    """The check could not run."""


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: the top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def region(layout, top, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def latchup(layout, top):
    """Yield each part of N+ active outside an N-well that lies farther than 20 um from a tie."""
    dbu = layout.dbu
    active, psd, nwell = (region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    contacts = region(layout, top, "Cont")
    nplus = active - psd - nwell
    ties = ((active & psd) - nwell).interacting(contacts)

    # Grow the ties by a polygon inscribed in a 20 um circle, so a point left out lies beyond 20 um
    radius = TIE_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach += db.Region(tie).minkowski_sum(circle)
    for part in (nplus - reach).each():
        yield f"LU.b Activ (N+) at {place(part.bbox(), dbu)}: farther than {TIE_REACH:g} um from a substrate tie"


def spacing(layout, top):
    """Yield each space beside a wide line that is below its rule."""
    dbu = layout.dbu
    for rule, name, width, run, space in SPACING:
        metal = region(layout, top, name)
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None)
        for pair in pairs.each():
            yield (f"{rule} {name} at {place(pair.bbox(), dbu)}: space {pair.distance() * dbu:.3f} um "
                   f"beside a line wider than {width:g} um over a run above {run:g} um, needs {space:g} um")


def check(path):
    layout, top = read(path)
    violations = list(latchup(layout, top)) + list(spacing(layout, top))
    for violation in violations:
        print(f"{path}: {violation}")
    print(f"{path}: {top.name}, {len(violations)} violations of LU.b and the wide-line spacing rules")
    return len(violations)


def main(paths):
    if not paths:
        print("usage: check_rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            failed |= check(path) > 0
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
