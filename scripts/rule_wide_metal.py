#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rule_wide_metal.py : spacing beside wide metal lines
# ------------------------------------------------------------------------------
"""Measure the wide-line spacing rules on an IHP SG13G2 layout.

Exit status: 0 clean, 1 violation, 2 input error.
"""

import argparse
import os
import sys
from collections import namedtuple

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_input import InputError, load_top  # noqa: E402

# ------------------------------------------------------------------------------
# Rules (widths and runs are exclusive bounds, spaces inclusive)
# ------------------------------------------------------------------------------
Rule = namedtuple("Rule", "name layer width_um run_um space_um")

METALS = [("M1", 8), ("M2", 10), ("M3", 30), ("M4", 50), ("M5", 67)]

RULES = (
    [Rule("M1.e", 8, 0.30, 1.0, 0.22)]
    + [Rule(f"{name}.e", layer, 0.39, 1.0, 0.24) for name, layer in METALS[1:]]
    + [Rule(f"{name}.f", layer, 10.0, 10.0, 0.60) for name, layer in METALS]
    + [Rule("TM2.bR", 134, 5.0, 50.0, 5.0)]
)

# Drawn metal and metal fill are both on the mask.
DRAWING = 0
FILLER  = 22

# Spaces are searched out to twice the rule, so the smallest space beside a
# wide line is reported even when it passes.
SEARCH_FACTOR = 2.0


def metal(layout, top, layer):
    result = db.Region()
    for datatype in (DRAWING, FILLER):
        index = layout.find_layer(layer, datatype)
        if index is not None:
            result.insert(top.begin_shapes_rec(index))
    result.merge()
    return result


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
def check(rule, shapes, dbu):
    """Edge pairs between a wide line and any metal, up to the search distance.

    A line is wide where it survives shrinking by half the width bound and
    growing back, which keeps only parts strictly wider than the bound.
    The parallel run is the projected overlap of one wide edge and the edge
    facing it. Runs are not summed across jogs or across neighbours, so a
    neighbour made of short pieces is not held to the wide rule.
    """
    half = round(rule.width_um / dbu / 2)
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return wide, db.EdgePairs()

    # Shielding is off because the wide part lies inside its own line, which
    # would otherwise shield every edge. A neighbour seen through a nearer
    # one is reported too, but always at a larger space than the nearer one.
    search = round(rule.space_um * SEARCH_FACTOR / dbu)
    pairs = wide.separation_check(
        shapes, search,
        metrics=db.Region.Projection,
        min_projection=round(rule.run_um / dbu) + 1,
        shielded=False,
    )
    return wide, pairs


def measure(layout, top):
    dbu = layout.dbu
    figures = {}
    violations = 0
    worst = None
    layers = {}

    for rule in RULES:
        if rule.layer not in layers:
            layers[rule.layer] = metal(layout, top, rule.layer)
        wide, pairs = check(rule, layers[rule.layer], dbu)

        limit = round(rule.space_um / dbu)
        failing = pairs.with_distance(0, limit, False)
        markers = failing.polygons()
        markers.merge()

        figures[f"{rule.name}_wide_lines"] = wide.count()
        figures[f"{rule.name}_violations"] = markers.count()
        violations += markers.count()

        if not pairs.is_empty():
            space = min(pair.distance() for pair in pairs.each()) * dbu
            figures[f"{rule.name}_min_space_um"] = space
            if worst is None or space < worst[0]:
                worst = (space, rule)

    figures["wide_violations"] = violations
    if worst is None:
        figures["wide_pairs_found"] = 0
    else:
        figures["wide_min_space_um"] = worst[0]
        figures["wide_min_space_limit_um"] = worst[1].space_um
        figures["wide_min_space_gds_layer"] = worst[1].layer
    return figures, worst


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="spacing beside wide Metal1 to Metal5 and TopMetal2 lines")
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("top", help="top cell name")
    args = parser.parse_args(argv)

    try:
        layout, top = load_top(args.gds, args.top)
    except InputError as error:
        print(f"error: rule_wide_metal: {error}", file=sys.stderr)
        return 2

    figures, worst = measure(layout, top)
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")

    if worst is not None:
        print(f"rule_wide_metal: smallest space {worst[0]:.3f} um falls under {worst[1].name} "
              f"(at least {worst[1].space_um:g} um)", file=sys.stderr)
    if figures["wide_violations"] > 0:
        print(f"error: rule_wide_metal: {figures['wide_violations']} space(s) beside wide lines "
              f"are below the rule", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
