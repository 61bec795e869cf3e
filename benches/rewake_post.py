#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rewake_post.py : remanence figures from the rewake benches
# ------------------------------------------------------------------------------
"""Read rewake_data.txt from $SIGNOFF_DIR (or a folder given) and print the figures.

Every cell has one record per run (powerup, complement, natural) with its
imbalance Q - QB in volts at four instants: held (before the erase), start
(SLEEP fall of the second wake), decide (HOLD fall) and final (after the
release).
"""

import math
import os
import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
RUNS = ("powerup", "complement", "natural")
INSTANTS = ("held", "start", "decide", "final")
# a measure that failed leaves its 1e99 default
UNSET = 1e98


class DataError(ValueError):
    pass


def parse(text):
    """({run: rail}, {run: {(row, column): {instant: volts}}}) from the data file."""
    rails = {}
    records = {run: {} for run in RUNS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "vdd" and len(words) == 3 and words[1] in RUNS:
                rails[words[1]] = float(words[2])
                continue
            if words[0] == "cell" and len(words) == 8 and words[1] in RUNS:
                row, column = int(words[2]), int(words[3])
                values = [float(word) for word in words[4:]]
            else:
                raise DataError(f"line {number} not understood: {line!r}")
        except ValueError as error:
            raise DataError(f"line {number} not understood: {line!r}") from error
        if not (0 <= row < ROWS and 0 <= column < COLUMNS):
            raise DataError(f"line {number}: no cell at row {row}, column {column}")
        if any(not math.isfinite(value) or abs(value) > UNSET for value in values):
            raise DataError(f"line {number}: a measure failed for row {row}, column {column}")
        if (row, column) in records[words[1]]:
            raise DataError(f"line {number}: row {row}, column {column} repeated in run {words[1]}")
        records[words[1]][(row, column)] = dict(zip(INSTANTS, values))

    for run in RUNS:
        if run not in rails or rails[run] <= 0:
            raise DataError(f"no supply recorded for run {run}")
        if len(records[run]) != ROWS * COLUMNS:
            raise DataError(f"run {run} has {len(records[run])} cells, not {ROWS * COLUMNS}")
    return rails, records


def figures(rails, records):
    """Remanence and repeat figures; raises DataError when a run did not do what it must."""
    natural = {cell: record["final"] > 0 for cell, record in records["powerup"].items()}

    # each forced run must have held its forced state up to the erase
    for run in ("complement", "natural"):
        half = rails[run] / 2
        for cell, record in records[run].items():
            forced = natural[cell] if run == "natural" else not natural[cell]
            held = record["held"] if forced else -record["held"]
            if held < half:
                raise DataError(f"cell {cell} did not hold its forced state in run {run}")

    undecided = max(sum(abs(record["final"]) < rails[run] / 2 for record in records[run].values())
                    for run in RUNS)
    complement, forced_natural = records["complement"], records["natural"]
    return {
        "rewake_remanence_mv": 1e3 * max(abs(complement[cell]["decide"] - forced_natural[cell]["decide"])
                                         for cell in natural),
        "rewake_remanence_start_mv": 1e3 * max(abs(complement[cell]["start"] - forced_natural[cell]["start"])
                                               for cell in natural),
        "forced_repeats": sum((complement[cell]["final"] > 0) != natural[cell] for cell in natural),
        "natural_changes": sum((forced_natural[cell]["final"] > 0) != natural[cell] for cell in natural),
        "wake_imbalance_mv": 1e3 * max(abs(records[run][cell]["start"])
                                       for run in ("complement", "natural") for cell in natural),
        "undecided_cells": undecided,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    path = folder / "rewake_data.txt"
    if not folder.parts or not path.is_file():
        print(f"error: no rewake data at {path}", file=sys.stderr)
        return 1
    try:
        rails, records = parse(path.read_text())
        found = figures(rails, records)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
