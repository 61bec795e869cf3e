#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rewake_post.py : remanence figures from the rewake benches
# ------------------------------------------------------------------------------
"""Read rewake_data.txt from $SIGNOFF_DIR (or a folder given) and print the figures.

Every cell has one record per run (powerup, complement, natural) with its
imbalance Q - QB in volts at four instants: held (before the erase), start
(SLEEP fall of the second wake), decide (HOLD fall) and final (after the
release). Each run also records the times of the SLEEP and HOLD falls and VDDA
at the SLEEP fall.
"""

import math
import os
import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
RUNS = ("powerup", "complement", "natural")
INSTANTS = ("held", "start", "decide", "final")
EVENTS = ("t_start", "t_decide", "vdda_start")
# a measure that failed leaves its 1e99 default
UNSET = 1e98


class DataError(ValueError):
    pass


def parse(text):
    """({run: rail}, {run: {event: value}}, {run: {(row, column): {instant: volts}}}) from the data file."""
    rails = {}
    events = {}
    records = {run: {} for run in RUNS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        shapes = {"vdd": 3, "event": 2 + len(EVENTS), "cell": 4 + len(INSTANTS)}
        if words[0] not in shapes or len(words) != shapes[words[0]] or words[1] not in RUNS:
            raise DataError(f"line {number} not understood: {line!r}")
        kind, run = words[0], words[1]
        try:
            if kind == "cell":
                row, column = int(words[2]), int(words[3])
            values = [float(word) for word in words[4 if kind == "cell" else 2:]]
        except ValueError as error:
            raise DataError(f"line {number} not understood: {line!r}") from error
        failed = any(not math.isfinite(value) or abs(value) > UNSET for value in values)

        if kind == "vdd":
            if run in rails:
                raise DataError(f"line {number}: supply of run {run} repeated")
            rails[run] = values[0]
        elif kind == "event":
            if failed:
                raise DataError(f"line {number}: an event was not found in run {run}")
            if run in events:
                raise DataError(f"line {number}: events of run {run} repeated")
            events[run] = dict(zip(EVENTS, values))
        else:
            if not (0 <= row < ROWS and 0 <= column < COLUMNS):
                raise DataError(f"line {number}: no cell at row {row}, column {column}")
            if failed:
                raise DataError(f"line {number}: a measure failed for row {row}, column {column}")
            if (row, column) in records[run]:
                raise DataError(f"line {number}: row {row}, column {column} repeated in run {run}")
            records[run][(row, column)] = dict(zip(INSTANTS, values))

    for run in RUNS:
        if run not in rails or rails[run] <= 0:
            raise DataError(f"no supply recorded for run {run}")
        if run not in events:
            raise DataError(f"no events recorded for run {run}")
        if not 0 < events[run]["t_start"] < events[run]["t_decide"]:
            raise DataError(f"run {run}: HOLD did not fall after SLEEP")
        if len(records[run]) != ROWS * COLUMNS:
            raise DataError(f"run {run} has {len(records[run])} cells, not {ROWS * COLUMNS}")
    return rails, events, records


def figures(rails, events, records):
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
    after_complement = {cell: record["final"] > 0 for cell, record in complement.items()}
    after_natural = {cell: record["final"] > 0 for cell, record in forced_natural.items()}
    # positive when the second wake leans towards the state forced before the erase
    toward = [(complement[cell]["decide"] - forced_natural[cell]["decide"]) * (-1 if natural[cell] else 1)
              for cell in natural]
    return {
        "rewake_remanence_mv": 1e3 * max(abs(complement[cell]["decide"] - forced_natural[cell]["decide"])
                                         for cell in natural),
        "rewake_remanence_start_mv": 1e3 * max(abs(complement[cell]["start"] - forced_natural[cell]["start"])
                                               for cell in natural),
        # A cell that wakes against its power-up state after both forced states does
        # not follow either, so it counts as a wake change and not as a repeat.
        "forced_repeats": sum(after_complement[cell] != natural[cell] and after_natural[cell] == natural[cell]
                              for cell in natural),
        "state_dependent_cells": sum(after_complement[cell] != after_natural[cell] for cell in natural),
        "natural_changes": sum(after_natural[cell] != natural[cell] for cell in natural),
        "wake_changes": sum(after_complement[cell] == after_natural[cell] != natural[cell] for cell in natural),
        "wake_imbalance_mv": 1e3 * max(abs(records[run][cell]["start"])
                                       for run in ("complement", "natural") for cell in natural),
        "undecided_cells": undecided,
        "toward_forced_mean_mv": 1e3 * sum(toward) / len(toward),
        "vdda_at_wake_mv": 1e3 * max(abs(events[run]["vdda_start"]) for run in RUNS),
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    path = folder / "rewake_data.txt"
    if not folder.parts or not path.is_file():
        print(f"error: no rewake data at {path}", file=sys.stderr)
        return 1
    try:
        found = figures(*parse(path.read_text()))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
