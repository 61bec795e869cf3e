#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rule_lua.py : LU.a, P+ Activ distance to n-well ties
# ------------------------------------------------------------------------------
"""Measure LU.a on an IHP SG13G2 layout.

Every part of a P+ area inside an n-well must lie within 20 um of an n-well
tie in the same well. The kit's DRC deck does not check this rule.
Exit status: 0 clean, 1 violation, 2 input error.
"""

import argparse
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_input import InputError, load_top  # noqa: E402
from rule_lub import (  # noqa: E402
    ACTIV, CONT, LIMIT_UM, NWELL, PSD, RESOLUTION_UM, format_value, region, uncovered, worst_distance,
)

# Violations beyond this many are counted but not located.
LISTED_MISSES = 20


# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------
def well_parts(pplus, ties, nwell):
    """(P+, ties) of every merged n-well that holds P+.

    Wells joined only through nBuLay are taken apart, which errs on the
    strict side.
    """
    parts = []
    for polygon in nwell.each():
        well = db.Region(polygon)
        well_pplus = pplus & well
        if not well_pplus.is_empty():
            parts.append((well_pplus, ties & well))
    return parts


def worst_point(pplus, ties, distance, dbu):
    """Centre of one piece of P+ left over just short of the worst distance."""
    if math.isinf(distance):
        left = pplus
    else:
        step = max(1, round(RESOLUTION_UM / dbu))
        left = uncovered(pplus, ties, max(0, round(distance / dbu) - step))
        left.merge()
    return next(left.each()).bbox().center()


# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------
def measure(layout, top):
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd   = region(layout, top, PSD)
    cont  = region(layout, top, CONT)

    pplus = activ & psd & nwell
    nplus = (activ - psd) & nwell
    ties  = nplus.interacting(cont & nplus)

    dbu = layout.dbu
    reach = round(LIMIT_UM / dbu)
    misses = []
    worst = 0.0
    where = db.Point(0, 0)

    for well_pplus, well_ties in well_parts(pplus, ties, nwell):
        well_misses = uncovered(well_pplus, well_ties, reach)
        well_misses.merge()
        misses.extend(well_misses.each())

        distance = worst_distance(well_pplus, well_ties, dbu)
        if distance > worst:
            worst = distance
            where = worst_point(well_pplus, well_ties, distance, dbu)

    figures = {
        "lua_pplus_area_um2":    pplus.area() * dbu * dbu,
        "lua_wells":             nwell.count(),
        "lua_ties":              ties.count(),
        "lua_limit_um":          LIMIT_UM,
        "lua_violations":        len(misses),
        "lua_worst_distance_um": worst,
        "lua_worst_x_um":        where.x * dbu,
        "lua_worst_y_um":        where.y * dbu,
    }
    return figures, [polygon.bbox().to_dtype(dbu) for polygon in misses]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.a: P+ Activ inside NWell within 20 um of an n-well tie")
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("top", help="top cell name")
    args = parser.parse_args(argv)

    try:
        layout, top = load_top(args.gds, args.top)
    except InputError as error:
        print(f"error: rule_lua: {error}", file=sys.stderr)
        return 2

    figures, misses = measure(layout, top)
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")

    if not misses:
        return 0
    for box in misses[:LISTED_MISSES]:
        print(f"rule_lua: P+ out of reach at ({box.left:.3f}, {box.bottom:.3f}) to "
              f"({box.right:.3f}, {box.top:.3f}) um", file=sys.stderr)
    if len(misses) > LISTED_MISSES:
        print(f"rule_lua: {len(misses) - LISTED_MISSES} more not listed", file=sys.stderr)
    print(f"error: rule_lua: {len(misses)} P+ area(s) in an n-well lie more than "
          f"{LIMIT_UM:g} um from an n-well tie in the same well", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
