#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# coupling.py : cell-to-cell and q-to-qb couplings of the drawn array
# ------------------------------------------------------------------------------
"""Coupling capacitances of the bit cells in the extracted array, in aF.

Under signoff the netlist comes from $SIGNOFF_NETLIST. By hand:

    python3 benches/coupling.py --netlist build/extracted/array_core.spice
"""

import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402

ROWS        = 16
COLUMNS     = 16
ATTO        = 1e-18
CELL_NODE   = re.compile(r"^xr(\d+)c(\d+)_(q|qb)$")
ROW_RAIL    = re.compile(r"^(vddc|vssc)\d+$")
NUMBER      = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$")
SCALE       = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}

NOTE = ("unlabelled nets are taken as nodes of another cell (the dummy row's q and qb are unlabelled); "
        "a cell's own BL and BLB count as a swapped pair, every other net as itself")


class CouplingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def value_of(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def read_netlist(path):
    """Ports of array_core, its couplings as {frozenset of two nets: farads}, every
    net named by a device or capacitor, and the number of capacitors, nets in lower case.

    Capacitors between the same two nets are added. Devices are skipped, and any
    other card inside the subcircuit fails, because a resistor or a source would
    change what a net is.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CouplingError(f"cannot read the netlist: {error}") from None

    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and cards:
            cards[-1][1].extend(line[1:].split())
        else:
            cards.append((number, line.split()))

    ports, couplings, nets, inside, found, capacitors = None, defaultdict(float), set(), False, 0, 0
    for number, tokens in cards:
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == "array_core"
            if inside:
                found += 1
                ports = [token.lower() for token in tokens[2:]]
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            inside = False
        elif head[0] == "c":
            if len(tokens) != 4:
                raise CouplingError(f"line {number}: a capacitor needs two nets and a value: {' '.join(tokens)}")
            try:
                farads = value_of(tokens[3])
            except ValueError:
                raise CouplingError(f"line {number}: unreadable capacitance {tokens[3]!r}") from None
            if not math.isfinite(farads) or farads < 0:
                raise CouplingError(f"line {number}: capacitance {tokens[3]} is negative or not finite")
            capacitors += 1
            first, second = tokens[1].lower(), tokens[2].lower()
            nets.update((first, second))
            if first != second:
                couplings[frozenset((first, second))] += farads
        elif head[0] in "xm":
            nets.update(token.lower() for token in tokens[1:5])
        else:
            raise CouplingError(f"line {number}: unexpected card in a capacitance-only extraction: "
                                f"{' '.join(tokens)}")

    if found != 1:
        raise CouplingError(f"the netlist holds {found} subcircuits array_core, not one")
    if inside:
        raise CouplingError("array_core has no .ends")
    return set(ports), dict(couplings), nets, capacitors


# ------------------------------------------------------------------------------
# Net classes
# ------------------------------------------------------------------------------

def cell_of(net):
    match = CELL_NODE.match(net)
    return (int(match.group(1)), int(match.group(2))) if match else None


def shared(net, ports):
    """Ports, row rails and ground belong to no single cell."""
    return net in ports or net == "0" or bool(ROW_RAIL.match(net))


def neighbours(couplings):
    """{net: {other net: farads}}"""
    table = defaultdict(dict)
    for pair, farads in couplings.items():
        first, second = sorted(pair)
        table[first][second] = farads
        table[second][first] = farads
    return table


def cells_of(nets):
    """Cells with both q and qb among the nets, in row and column order."""
    nodes = {cell_of(net): set() for net in nets if cell_of(net)}
    for net in nets:
        if cell_of(net):
            nodes[cell_of(net)].add(net.rsplit("_", 1)[1])
    return sorted(cell for cell, sides in nodes.items() if sides == {"q", "qb"})


def node(cell, side):
    return f"xr{cell[0]}c{cell[1]}_{side}"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def neighbour_coupling(table, ports, cells):
    """Largest coupling from a cell's q or qb to a node of another cell: (farads, node, other net).

    Another cell's node is another bit cell's q or qb or an unlabelled net.
    """
    largest = (0.0, None, None)
    for cell in cells:
        for side in ("q", "qb"):
            own = node(cell, side)
            for other, farads in sorted(table.get(own, {}).items()):
                if shared(other, ports) or cell_of(other) == cell:
                    continue
                if farads > largest[0]:
                    largest = (farads, own, other)
    return largest


def pair_difference(table, cells):
    """Largest difference between q's and qb's coupling to one net.

    The cell is point-symmetric, so q faces its BLB where qb faces its BL: the
    cell's own bitlines are compared crosswise. Returns (farads, cell, net of q,
    net of qb, farads of q, farads of qb).
    """
    largest = (0.0, None, None, None, 0.0, 0.0)
    for cell in cells:
        q, qb = node(cell, "q"), node(cell, "qb")
        of_q, of_qb = table.get(q, {}), table.get(qb, {})
        bitline, complement = f"bl{cell[1]}", f"blb{cell[1]}"
        image = {bitline: complement, complement: bitline}
        nets = (set(of_q) | {image.get(net, net) for net in of_qb}) - {q, qb}
        for net in sorted(nets):
            mirrored = image.get(net, net)
            farads_q, farads_qb = of_q.get(net, 0.0), of_qb.get(mirrored, 0.0)
            if abs(farads_q - farads_qb) > largest[0]:
                largest = (abs(farads_q - farads_qb), cell, net, mirrored, farads_q, farads_qb)
    return largest


def measure(path, rows=ROWS, columns=COLUMNS):
    """Figures of one extraction, which must hold every cell of a rows by columns grid."""
    ports, couplings, nets, capacitors = read_netlist(path)
    table = neighbours(couplings)
    found = cells_of(nets)
    if not found:
        raise CouplingError("the netlist holds no cell node (xrRcC_q and xrRcC_qb); "
                            "the extraction must keep the q and qb labels")
    missing = [node(cell, "q") for cell in ((row, column) for row in range(rows) for column in range(columns))
               if cell not in found]
    if missing:
        raise CouplingError(f"{len(missing)} cells lack a labelled q or qb, first {missing[0]}")
    return {"ports": ports, "capacitors": capacitors, "cells": len(found),
            "neighbour": neighbour_coupling(table, ports, found), "pair": pair_difference(table, found)}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def settings():
    parser = argparse.ArgumentParser(description="couplings of the bit cells in the extracted array")
    parser.add_argument("--netlist", help="extracted array_core netlist")
    arguments = parser.parse_args()
    if "SIGNOFF_DIR" in os.environ:
        if not os.environ.get("SIGNOFF_NETLIST"):
            raise CouplingError("signoff run without SIGNOFF_NETLIST")
        return Path(os.environ["SIGNOFF_NETLIST"])
    if not arguments.netlist:
        raise CouplingError("by hand, --netlist must name the extracted array")
    return Path(arguments.netlist)


def main():
    path = settings()
    found = measure(path)
    coupling, own, other = found["neighbour"]
    difference, cell, of_q, of_qb, farads_q, farads_qb = found["pair"]

    print(f"coupling bench, netlist {path.name}")
    print(NOTE)
    if own:
        print(f"largest neighbour coupling: {own} to {other}")
    else:
        print("no cell node couples to a node of another cell")
    if cell:
        print(f"largest pair difference at xr{cell[0]}c{cell[1]}: q to {of_q} {farads_q / ATTO:.4g} aF, "
              f"qb to {of_qb} {farads_qb / ATTO:.4g} aF")
    figures = {
        "neighbour_coupling_af":       coupling / ATTO,
        "pair_coupling_difference_af": difference / ATTO,
        "cells":                       found["cells"],
        "capacitors":                  found["capacitors"],
    }
    kit.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (CouplingError, OSError) as error:
        kit.fail(str(error))
    except Exception as error:  # noqa: BLE001
        kit.fail(f"{type(error).__name__}: {error}")
