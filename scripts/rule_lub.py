#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rule_lub.py : LU.b, N+ Activ distance to substrate ties
# ------------------------------------------------------------------------------
"""Measure LU.b on an IHP SG13G2 layout.

Every part of an N+ area outside an n-well must lie within 20 um of a
substrate tie. Exit status: 0 clean, 1 violation, 2 input error.
"""

import argparse
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_input import InputError, load_top  # noqa: E402

# ------------------------------------------------------------------------------
# Rule and layers (sg13g2.lyp)
# ------------------------------------------------------------------------------
LIMIT_UM = 20.0

ACTIV = (1, 0)
NWELL = (31, 0)
PSD   = (14, 0)
CONT  = (6, 0)

# The tie is grown by a polygon inscribed in a circle of this many sides, so
# distances read high by at most r * (1 - cos(pi / n)), 1.5 nm at 20 um.
# The error falls on the safe side: a point is never passed that is too far.
DISK_SIDES = 256

RESOLUTION_UM = 0.001


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
def disk(radius_dbu):
    points = []
    for step in range(DISK_SIDES):
        angle = 2.0 * math.pi * step / DISK_SIDES
        points.append(db.Point(round(radius_dbu * math.cos(angle)), round(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius_dbu):
    """N+ left over after every tie is grown by radius_dbu."""
    if ties.is_empty():
        return nplus.dup()
    reach = ties.minkowski_sum(disk(radius_dbu)) if radius_dbu > 0 else ties.dup()
    return nplus - reach


def worst_distance(nplus, ties, dbu):
    """Largest distance from any N+ point to its nearest tie, by bisection."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    step = max(1, round(RESOLUTION_UM / dbu))
    high = round(LIMIT_UM / dbu)
    while not uncovered(nplus, ties, high).is_empty():
        high *= 2
    low = 0
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def measure(layout, top):
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd   = region(layout, top, PSD)
    cont  = region(layout, top, CONT)

    nplus = (activ - psd) - nwell
    ties  = ((activ & psd) - nwell).interacting(cont)

    dbu = layout.dbu
    misses = uncovered(nplus, ties, round(LIMIT_UM / dbu))
    misses.merge()

    return {
        "lub_nplus_area_um2":    nplus.area() * dbu * dbu,
        "lub_ties":              ties.count(),
        "lub_limit_um":          LIMIT_UM,
        "lub_violations":        misses.count(),
        "lub_worst_distance_um": worst_distance(nplus, ties, dbu),
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def format_value(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b: N+ Activ outside NWell within 20 um of a substrate tie")
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("top", help="top cell name")
    args = parser.parse_args(argv)

    try:
        layout, top = load_top(args.gds, args.top)
    except InputError as error:
        print(f"error: rule_lub: {error}", file=sys.stderr)
        return 2

    figures = measure(layout, top)
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")

    if figures["lub_violations"] > 0:
        print(f"error: rule_lub: {figures['lub_violations']} N+ area(s) lie more than "
              f"{LIMIT_UM:g} um from a substrate tie", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
