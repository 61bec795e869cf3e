#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# harvest_post.py : harvest figures from the deck's records
# ------------------------------------------------------------------------------
"""Turn the records that benches/harvest.sp writes into the harvest figures."""

import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import params as model_params  # noqa: E402
import run_model  # noqa: E402

ROWS = 16
COLUMNS = 16
EVENTS = ("t_req", "t_sleep", "t_vdda", "t_hold", "t_full", "t_read", "t_erase", "t_done", "t_settled")
# a measure that failed keeps the 1e99 that the deck set before it
UNSET = 1e98
# the model's figure against the harvest's, as |model - harvest| / harvest in %
MATCHED = (("model_vdda_ramp_error_pct",       "model_vdda_ramp_ns",       "vdda_ramp_ns"),
           ("model_bias_settle_error_pct",     "model_bias_settle_ns",     "stack_settle_ns"),
           ("model_median_decision_error_pct", "model_median_decision_ns", "median_decision_ns"),
           ("model_energy_error_pct",          "model_energy_pj",          "energy_pj"),
           ("model_wl_to_data_error_pct",      "model_wl_to_data_ns",      "wl_to_data_ns"))
FAILED_MEASURE = re.compile(r"^\s*meas\s.*\sfailed!|^Error: (measure|RHS|&\w+: no such variable)", re.IGNORECASE)


class RecordError(ValueError):
    pass


@dataclass
class Row:
    wordline: float
    capture: float
    valid: float
    vdda_at_wordline: float
    wordline_in_wake: float
    vssc_peak: float
    swing: float


@dataclass
class Cell:
    first: float
    last: float
    latched: float
    separation: float
    decision: float
    data: float
    hold: float


@dataclass
class Records:
    vdd: float = math.nan
    charge: float = math.nan
    vdda_min: float = math.nan
    bias: tuple = ()
    drive: tuple = ()
    events: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    words: dict = field(default_factory=dict)
    splits: dict = field(default_factory=dict)
    enables: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)


def _numbers(words, count, line_number):
    if len(words) != count:
        raise RecordError(f"line {line_number}: expected {count} numbers, found {len(words)}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise RecordError(f"line {line_number}: not a number in {' '.join(words)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"line {line_number}: a value is not finite")
    if any(abs(value) > UNSET for value in values):
        raise RecordError(f"line {line_number}: a measure failed")
    return values


def read(text):
    records = Records()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind, rest = words[0], words[1:]
        if kind == "vdd":
            (records.vdd,) = _numbers(rest, 1, number)
        elif kind == "charge":
            (records.charge,) = _numbers(rest, 1, number)
        elif kind == "vdda_min":
            (records.vdda_min,) = _numbers(rest, 1, number)
        elif kind == "bias":
            records.bias = tuple(_numbers(rest, 2, number))
        elif kind == "drive":
            records.drive = tuple(_numbers(rest, 4, number))
        elif kind == "event" and len(rest) == 2 and rest[0] in EVENTS:
            records.events[rest[0]] = _numbers(rest[1:], 1, number)[0]
        elif kind == "row":
            values = _numbers(rest, 8, number)
            records.rows[int(values[0])] = Row(*values[1:])
        elif kind == "word":
            values = _numbers(rest, 1 + COLUMNS, number)
            records.words[int(values[0])] = values[1:]
        elif kind == "sae":
            values = _numbers(rest, 2, number)
            records.enables[int(values[0])] = values[1]
        elif kind == "split":
            values = _numbers(rest, 1 + COLUMNS, number)
            records.splits[int(values[0])] = values[1:]
        elif kind == "cell":
            values = _numbers(rest, 9, number)
            records.cells[(int(values[0]), int(values[1]))] = Cell(*values[2:])
        else:
            raise RecordError(f"line {number}: unknown record {line.strip()!r}")

    missing = [name for name in EVENTS if name not in records.events]
    missing += [name for name in ("vdd", "charge", "vdda_min") if not math.isfinite(getattr(records, name))]
    missing += [f"row {row}" for row in range(ROWS) if row not in records.rows]
    missing += [f"split {row}" for row in range(ROWS) if row not in records.splits]
    missing += [f"sae {row}" for row in range(ROWS) if row not in records.enables]
    missing += [f"cell {row} {column}" for row in range(ROWS) for column in range(COLUMNS) if (row, column) not in records.cells]
    for name in ("bias", "drive"):
        if not getattr(records, name):
            missing.append(name)
    if missing:
        raise RecordError("missing records: " + ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else ""))
    return records


def figures(records):
    vdd = records.vdd
    half = vdd / 2
    events = records.events

    # states recorded at the end of release and of the read
    reference = {key: cell.first > 0 for key, cell in records.cells.items()}
    final = {key: cell.last > 0 for key, cell in records.cells.items()}
    latched = {key: cell.latched > half for key, cell in records.cells.items()}
    undecided = sum(abs(cell.first) < half for cell in records.cells.values())

    read_errors = sum(latched[key] != reference[key] for key in reference)
    read_flips = sum(final[key] != reference[key] for key in reference)

    # output words against the reference; a missing word counts as wrong
    bit_errors, repeated, previous = 0, 0, None
    for row in range(ROWS):
        word = records.words.get(row)
        if word is None:
            bit_errors += 1
            previous = None
            continue
        bits = [value > half for value in word]
        if bits != [reference[(row, column)] for column in range(COLUMNS)]:
            bit_errors += 1
        repeated += bits == previous
        previous = bits

    data_delays = [records.cells[(row, column)].data - records.rows[row].wordline
                   for row in range(ROWS) for column in range(COLUMNS)]
    last_data = max(cell.data for cell in records.cells.values())
    separations = [cell.separation - events["t_hold"] for cell in records.cells.values()]
    decisions = [cell.decision for cell in records.cells.values()]
    _, _, drive_deviation, last_decision = records.drive
    if not math.isclose(last_decision, max(decisions), rel_tol=0, abs_tol=1e-11):
        raise RecordError(f"the drive window ends at {last_decision:.6g} s, not at the last decision "
                          f"{max(decisions):.6g} s")
    row_spreads = [spreads(records, row) for row in range(ROWS)]
    enable_delays = [records.enables[row] - records.rows[row].wordline for row in range(ROWS)]

    return {
        "bit_errors": bit_errors,
        "read_errors": read_errors,
        "read_flips": read_flips,
        "undecided_cells": undecided,
        "repeated_words": repeated,
        "ones_fraction": sum(reference.values()) / len(reference),
        "hold_release_split_mv": max(abs(cell.hold) for cell in records.cells.values()) * 1e3,
        "wl_to_data_ns": max(data_delays) * 1e9,
        "enable_to_data_ns": (last_data - events["t_req"]) * 1e9,
        "energy_pj": vdd * records.charge * 1e12,
        "bitline_split_min_mv": min(abs(value) for split in records.splits.values() for value in split) * 1e3,
        "wl_to_sae_min_ns": min(enable_delays) * 1e9,
        "wl_to_sae_max_ns": max(enable_delays) * 1e9,
        "vdda_at_wl_min_v": min(row.vdda_at_wordline for row in records.rows.values()),
        "vdda_dip_mv": (vdd - records.vdda_min) * 1e3,
        "vssc_bounce_mv": max(row.vssc_peak for row in records.rows.values()) * 1e3,
        "wl_wake_max_mv": max(row.wordline_in_wake for row in records.rows.values()) * 1e3,
        "vdda_ramp_ns": (events["t_vdda"] - events["t_sleep"]) * 1e9,
        "stack_settle_ns": (events["t_settled"] - events["t_vdda"]) * 1e9,
        "stack_n_v": records.bias[0],
        "stack_p_v": records.bias[1],
        "first_separation_ns": min(separations) * 1e9,
        "median_decision_ns": statistics.median(decision - events["t_hold"] for decision in decisions) * 1e9,
        "last_decision_margin_ns": (events["t_full"] - max(decisions)) * 1e9,
        "decision_after_settle_ns": (min(cell.separation for cell in records.cells.values()) - events["t_settled"]) * 1e9,
        "decision_spread_max_ns": max(decision for _, decision in row_spreads) * 1e9,
        "separation_spread_max_ns": max(separation for separation, _ in row_spreads) * 1e9,
        "bias_during_decision_mv": drive_deviation * 1e3,
    }


def spreads(records, row):
    """Spread of separation times and of decision times within one row, in s."""
    cells = [records.cells[(row, column)] for column in range(COLUMNS)]
    separations = [cell.separation for cell in cells]
    decisions = [cell.decision for cell in cells]
    return max(separations) - min(separations), max(decisions) - min(decisions)


def failed_measures(log):
    """Lines of an ngspice log that report a measure or an expression that failed."""
    return [line.strip() for line in log.splitlines() if FAILED_MEASURE.search(line)]


def state_bits(records):
    return [[int(records.cells[(row, column)].first > 0) for column in range(COLUMNS)] for row in range(ROWS)]


def error_pct(model, harvest, name):
    """|model - harvest| / harvest in %."""
    if not (math.isfinite(model) and math.isfinite(harvest)) or harvest <= 0:
        raise RecordError(f"{name}: the model's {model:.6g} cannot be judged against the harvest's {harvest:.6g}")
    return 100 * abs(model - harvest) / harvest


def comparison(model, values):
    """Model figures beside the harvest's, and each matched pair's error in %."""
    compared = {
        "model_latency_ns": model["latency_ns"],
        "model_error_pct": error_pct(model["latency_ns"], values["enable_to_data_ns"], "model_error_pct"),
        "model_energy_pj": model["energy_pj"],
        "model_wl_to_data_ns": model["wl_to_data_ns"],
        "model_bias_settle_ns": model["bias_settle_ns"],
        "model_vdda_ramp_ns": model["vdda_ramp_ns"],
        "model_median_decision_ns": model["median_decision_ns"],
    }
    for name, model_name, harvest_name in MATCHED:
        compared[name] = error_pct(compared[model_name], values[harvest_name], name)
    return compared


def model_comparison(folder, values):
    """Run the block decks at this run's corner and sample, then the model with the sequencer."""
    model_params.header_from_run(folder)
    place = folder / "model"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "params.py"), "--run-folder", str(folder),
                           "--out", str(place)], capture_output=True, text=True, cwd=ROOT)
    (folder / "model_params.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise run_model.ModelError(f"the model's block decks failed: {done.stderr.strip() or done.stdout.strip()}")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return comparison(run_model.run(place / "params.txt", seed, place / "icarus"), values)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / "harvest_data.txt"
    if not path.is_file():
        print(f"error: no records at {path}; the deck did not finish", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    if not log.is_file():
        print(f"error: no simulator log at {log}", file=sys.stderr)
        return 1
    failures = failed_measures(log.read_text(errors="replace"))
    if failures:
        print(f"error: {log}: {len(failures)} failed measures, the first: {failures[0]}", file=sys.stderr)
        return 1
    try:
        records = read(path.read_text())
        values = figures(records)
    except RecordError as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1

    for row, bits in enumerate(state_bits(records)):
        print(f"bits row {row:2d}: {''.join(map(str, bits))}")
    for row in range(ROWS):
        cells = [records.cells[(row, column)] for column in range(COLUMNS)]
        line = records.rows[row]
        separation_spread, decision_spread = spreads(records, row)
        print(f"row {row:2d}: largest |q - qb| at HOLD release {max(abs(cell.hold) for cell in cells) * 1e3:.3f} mV, "
              f"first separation {(min(cell.separation for cell in cells) - records.events['t_hold']) * 1e9:.1f} ns "
              f"and last decision {(max(cell.decision for cell in cells) - records.events['t_hold']) * 1e9:.1f} ns after HOLD falls, "
              f"spread of separations {separation_spread * 1e9:.1f} ns and of decisions {decision_spread * 1e9:.1f} ns, "
              f"VDDA at wordline rise {line.vdda_at_wordline:.4f} V, "
              f"wordline to SAE {(records.enables[row] - line.wordline) * 1e9:.3f} ns, "
              f"smallest bitline split at SAE {min(abs(value) for value in records.splits[row]) * 1e3:.1f} mV, "
              f"wordline to data {(max(cell.data for cell in cells) - line.wordline) * 1e9:.3f} ns")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    try:
        compared = model_comparison(Path(folder), values)
    except (model_params.ParameterError, run_model.ModelError, RecordError, OSError) as error:
        print(f"error: model comparison: {error}", file=sys.stderr)
        return 1
    print("model figures: real-number model with the sequencer RTL, parameters from block decks at this corner and sample")
    for name, value in compared.items():
        print(f"{name} = {value:.6g}")
    kept = {name: values[name] for name in ("enable_to_data_ns", "energy_pj", "vdda_ramp_ns", "stack_settle_ns",
                                            "median_decision_ns")}
    kept.update(compared)
    (Path(folder) / "model_comparison.txt").write_text(
        f"# corner {os.environ.get('SIGNOFF_CORNER', '')} seed {os.environ.get('SIGNOFF_SEED', '')}\n" +
        "".join(f"{name} {value:.6g}\n" for name, value in kept.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
