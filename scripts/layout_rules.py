#!/usr/bin/env python3
"""Measure latch-up tie distance (LU.b) and wide-metal spacing on a GDS, and fail on any violation."""

import math
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
TIE_DISTANCE_UM = 20.0
# (layer, width above which a line is wide, run above which the space applies, space), all um
SPACING_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING_RULES += [(name, 0.39, 1.0, 0.24), (name, 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))

# A tie's reach is a 64-sided polygon inside the 20 um circle, so the measure errs by at most
# 0.12% towards a violation.
CIRCLE_SIDES = 64


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


# LU.B
def tie_violations(layout, top):
    """N+ active in the p-well that lies more than 20 um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    pwell = db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    reach = ties.minkowski_sum(circle(TIE_DISTANCE_UM / layout.dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    far = nplus - reach
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()]


# WIDE-METAL SPACING
def spacing_violations(layout, top):
    """Pairs of edges closer than the rule beside a wide line over a long enough run."""
    found = []
    for name, width_um, run_um, space_um in SPACING_RULES:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue
        half = round(width_um / 2 / layout.dbu)
        # an opening by half the width keeps only the parts strictly wider than the width
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Unshielded, because the wide part's own edges coincide with the metal's and would
        # otherwise hide every neighbour.
        pairs = wide.separation_check(metal, round(space_um / layout.dbu), False, db.Region.Euclidian,
                                      None, round(run_um / layout.dbu) + 1, None, False)
        for pair in pairs.each():
            distance = pair.distance() * layout.dbu
            if distance <= 0:
                continue
            found.append((name, space_um, distance, pair.bbox().to_dtype(layout.dbu)))
    return found


def main(arguments):
    if not arguments:
        print("usage: layout_rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for path in arguments:
        try:
            layout, top = load(path)
            ties = tie_violations(layout, top)
            spaces = spacing_violations(layout, top)
        except RuleError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            return 1
        for box in ties:
            print(f"{path}: LU.b: N+ active beyond {TIE_DISTANCE_UM:g} um of a substrate tie in {box}")
        for name, space, distance, box in spaces:
            print(f"{path}: {name} wide-line space {distance:.3f} um, below {space:g} um, at {box}")
        print(f"{path}: {top.name}: {len(ties)} LU.b and {len(spaces)} wide-metal spacing violations")
        failed = failed or bool(ties or spaces)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
