#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cell_balance.py : coupling match of q and qb in the extracted array
# ------------------------------------------------------------------------------
"""Compare the coupling of each bit cell's q and qb to the cell's neighbours.

Exit status: 0 matched, 1 mismatch or cells missing, 2 input error.
"""

import argparse
import os
import re
import sys
from collections import defaultdict

DEFAULT_NETLIST = "build/extracted/array_core.spice"
LIMIT_AF        = 5.0
CELLS           = 256

CELL_NODE = re.compile(r"^xr(\d+)c(\d+)_(q|qb)$", re.IGNORECASE)
NUMBER    = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                       re.IGNORECASE)
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(path):
    """Cards with their continuation lines joined, and the line each starts on."""
    cards = []
    with open(path, encoding="utf-8") as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not cards:
                    raise InputError(f"{path}:{number}: continuation before any card")
                cards[-1][1] += " " + line[1:]
                continue
            cards.append([number, line])
    return cards


def read_netlist(path):
    """Returns the summed coupling in aF by net pair and the set of net names."""
    if not os.path.isfile(path):
        raise InputError(f"netlist not found: {path}")
    if os.path.getsize(path) == 0:
        raise InputError(f"netlist is empty: {path}")
    try:
        cards = logical_lines(path)
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None

    coupling = defaultdict(float)
    nets = set()
    for number, card in cards:
        tokens = card.split()
        head = tokens[0]
        if head.startswith("."):
            if head.lower() == ".subckt":
                nets.update(tokens[2:])
            continue
        if not head[0].isalpha():
            raise InputError(f"{path}:{number}: unreadable line: {card}")

        nodes = [token for token in tokens[1:] if "=" not in token]
        nets.update(nodes)
        if head[0] in "cC":
            if len(nodes) != 3:
                raise InputError(f"{path}:{number}: capacitor needs two nodes and a value: {card}")
            try:
                farads = spice_value(nodes[2])
            except ValueError:
                raise InputError(f"{path}:{number}: capacitor value unreadable: {card}") from None
            first, second = nodes[0], nodes[1]
            if first != second:
                coupling[frozenset((first.lower(), second.lower()))] += farads * 1e18
    return coupling, {net.lower() for net in nets}


# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------
def find_cells(nets):
    halves = defaultdict(set)
    for net in nets:
        match = CELL_NODE.match(net)
        if match:
            halves[(int(match.group(1)), int(match.group(2)))].add(match.group(3).lower())
    return sorted(cell for cell, found in halves.items() if found == {"q", "qb"})


def neighbour_pairs(row, column):
    """(label, net beside q, net beside qb) for every coupling that must match."""
    pairs = [(name, f"{name.lower()}{row}", f"{name.lower()}{row}") for name in ("VDDC", "VSSC", "WL")]
    pairs += [(name, name.lower(), name.lower()) for name in ("VDDA", "VSS")]
    pairs += [("BL/BLB", f"bl{column}", f"blb{column}"), ("BLB/BL", f"blb{column}", f"bl{column}")]
    return pairs


def balance(coupling, nets, cells):
    """Every (mismatch aF, cell, label, q aF, qb aF), worst first."""
    results = []
    for row, column in cells:
        q, qb = f"xr{row}c{column}_q", f"xr{row}c{column}_qb"
        for label, beside_q, beside_qb in neighbour_pairs(row, column):
            for net in (beside_q, beside_qb):
                if net not in nets:
                    raise InputError(f"net {net} of cell xr{row}c{column} is not in the netlist")
            to_q = coupling.get(frozenset((q, beside_q)), 0.0)
            to_qb = coupling.get(frozenset((qb, beside_qb)), 0.0)
            results.append((abs(to_q - to_qb), f"xr{row}c{column}", label, to_q, to_qb))
    results.sort(key=lambda item: item[0], reverse=True)
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="q against qb coupling of every extracted bit cell")
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST, help="extracted array netlist")
    parser.add_argument("--cells", type=int, default=CELLS, help="bit cells the array holds")
    parser.add_argument("--limit-af", type=float, default=LIMIT_AF, help="largest mismatch allowed")
    args = parser.parse_args(argv)

    try:
        coupling, nets = read_netlist(args.netlist)
        cells = find_cells(nets)
        results = balance(coupling, nets, cells)
    except InputError as error:
        print(f"error: cell_balance: {error}", file=sys.stderr)
        return 2

    print(f"balance_cells = {len(cells)}")
    if not results:
        print("error: cell_balance: no bit cell found", file=sys.stderr)
        return 1
    worst = results[0]
    print(f"balance_worst_af = {worst[0]:.2f}")
    print(f"# worst {worst[1]} {worst[2]}: q {worst[3]:.2f} aF, qb {worst[4]:.2f} aF")

    status = 0
    if len(cells) != args.cells:
        print(f"error: cell_balance: {len(cells)} bit cells found, {args.cells} expected", file=sys.stderr)
        status = 1
    over = [item for item in results if item[0] > args.limit_af]
    if over:
        print(f"error: cell_balance: {len(over)} coupling(s) differ by more than {args.limit_af:g} aF",
              file=sys.stderr)
        for mismatch, cell, label, to_q, to_qb in over[:10]:
            print(f"  {cell:8} {label:7} q {to_q:8.2f}  qb {to_qb:8.2f}  aF", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
