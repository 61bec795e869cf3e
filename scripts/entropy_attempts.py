#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# entropy_attempts.py : reruns the three entropy-ratio attempts
# ------------------------------------------------------------------------------
"""Rerun the recorded attempts at the entropy ratio and print their tables.

Attempt 1 takes the cells of circuits/. Attempt 2 swaps in the longer halves of
circuits/attempts/. Attempt 3 keeps the cells and lengthens both rhigh feeds of
stack_bias, one variant per wake current, written under build/ from
circuits/stack_bias.spice.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import provenance  # noqa: E402

CIRCUITS = ROOT / "circuits"
CELL_FILES = ("ns_half", "plain_half", "row_stack", "stack_bias", "sleep_header")
RUNS = [("tt", 1), ("tt", 2), ("slow_cold", 1), ("fast_hot", 1)]
# rhigh feed lengths of stack_bias: the level-up replica is twice as wide as the
# level-down one at the same current density, so its feed is half as long
FEED_LENGTHS_UM = {"xrn": 24.33, "xrp": 12.17}
# wake row current at tt, seed 1, and the level-down feed length that gives it
FEEDS = {"row_1u": 22.9, "row_0u3": 76.2, "row_0u1": 229, "row_0u03": 762}
BEST_FEED = "row_0u3"
COLUMNS = [("ratio", "Ratio", "{:.3f}"), ("min_entropy_bits", "NS bit", "{:.4f}"),
           ("plain_bits", "Plain bit", "{:.4f}"), ("ns_offset_sigma_mv", "NS sigma mV", "{:.2f}"),
           ("ns_noise_uv", "NS noise uV", "{:.0f}"), ("plain_offset_sigma_mv", "Plain sigma mV", "{:.2f}"),
           ("plain_noise_uv", "Plain noise uV", "{:.0f}"), ("plain_decision_v", "Dec. V", "{:.3f}"),
           ("vddc_v", "VDDC V", "{:.3f}"), ("vssc_v", "VSSC V", "{:.3f}"), ("row_current_ua", "Row uA", "{:.3f}")]


class AttemptError(RuntimeError):
    pass


def feed_variant(length_um):
    """stack_bias with the level-down feed at length_um and the level-up feed in proportion."""
    text = (CIRCUITS / "stack_bias.spice").read_text()
    scale = length_um / FEED_LENGTHS_UM["xrn"]
    for name, present in FEED_LENGTHS_UM.items():
        pattern = re.compile(rf"(?m)^({name}\s+\w+\s+\w+\s+\w+\s+rhigh\s+w=0\.5u\s+)l={re.escape(str(present))}u")
        text, count = pattern.subn(rf"\g<1>l={present * scale:.2f}u", text)
        if count != 1:
            raise AttemptError(f"expected one rhigh feed {name} of l={present}u in stack_bias, found {count}")
    return text


def cells_file(folder, swaps):
    """A cells netlist for benches/entropy.py, with swaps mapping a cell to its file."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* cells.spice : cells of one entropy attempt (written by scripts/entropy_attempts.py)"]
    for name in CELL_FILES:
        lines.append(f".include {swaps.get(name, CIRCUITS / f'{name}.spice')}")
    path = folder / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


TITLES = {
    "1": "first-cut sizes (Entropy Estimate of the Cell Arrays, section 2)",
    "2": "pair length doubled, plain cell at the same lengths (Entropy Estimate of the Cell Arrays, section 4)",
    "3": "wake row current swept by the feed resistor of stack_bias (Entropy Estimate of the Cell Arrays, section 5)",
}


def plan(out):
    """(attempt, point, corner, seed, cells file) for every run."""
    runs = []
    first = cells_file(out / "attempt1", {})
    runs += [("1", "present", corner, seed, first) for corner, seed in RUNS]
    longer = cells_file(out / "attempt2", {"ns_half": CIRCUITS / "attempts" / "ns_half_long.spice",
                                           "plain_half": CIRCUITS / "attempts" / "plain_half_long.spice"})
    runs += [("2", "longer pair", corner, seed, longer) for corner, seed in RUNS]
    for point, length in FEEDS.items():
        folder = out / "attempt3" / point
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stack_bias.spice").write_text(feed_variant(length))
        cells = cells_file(folder, {"stack_bias": folder / "stack_bias.spice"})
        points = RUNS if point == BEST_FEED else [("tt", 1)]
        runs += [("3", point, corner, seed, cells) for corner, seed in points]
    return runs


def parse(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise AttemptError(f"unreadable figure {name} = {value}") from None
    missing = [name for name, _, _ in COLUMNS if name not in found]
    if missing:
        raise AttemptError("missing figures: " + ", ".join(missing))
    return found


def run(entry, out):
    attempt, point, corner, seed, cells = entry
    folder = out / f"attempt{attempt}" / point.replace(" ", "_") / f"{corner}_{seed}"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "entropy.py"), "--corner", corner,
                           "--seed", str(seed), "--out", str(folder), "--netlist", str(cells)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise AttemptError(f"attempt {attempt} {point} {corner} seed {seed}: {done.stderr.strip()}")
    return parse(done.stdout)


def table(rows):
    heads = ["Attempt", "Point", "Corner", "Seed"] + [head for _, head, _ in COLUMNS]
    body = [[attempt, point, corner, str(seed)] + [form.format(found[name]) for name, _, form in COLUMNS]
            for (attempt, point, corner, seed, _), found in rows]
    return aligned(heads, body)


def aligned(heads, body):
    """A plain-text table, columns right-aligned, a rule under the heads."""
    widths = [max(len(row[index]) for row in [heads] + body) for index in range(len(heads))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in [heads] + body]
    return "\n".join([lines[0], "-" * len(lines[0])] + lines[1:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "entropy_attempts"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--records", default=str(ROOT / "doc" / "attempts"))
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()

    try:
        source = provenance.commit()
        runs = plan(out)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda entry: run(entry, out), runs))
    except (AttemptError, provenance.ProvenanceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    note = "entropy figures are estimates from fixed-seed mismatch and .noise (devices are silent in transient)"
    print(note)
    records = Path(arguments.records).resolve()
    records.mkdir(parents=True, exist_ok=True)
    for attempt in ("1", "2", "3"):
        rows = [(entry, found) for entry, found in zip(runs, results) if entry[0] == attempt]
        print(f"\nattempt {attempt}")
        print(table(rows))
        # one record per attempt, for the out-of-reach entry of the entropy ratio
        (records / f"entropy_ratio_attempt_{attempt}.txt").write_text(
            f"Record of attempt {attempt} at the entropy ratio: {TITLES[attempt]}.\n"
            f"Generated by scripts/entropy_attempts.py (make entropy-attempts) on {source}; do not edit.\n"
            f"{note}. The cells are schematics, limit ratio at least 2.0.\n\n{table(rows)}\n")
    worst = min(found["ratio"] for found in results)
    best = max(found["ratio"] for found in results)
    print(f"\nratio over every run: worst {worst:.3f}, best {best:.3f}, limit 2.0")


if __name__ == "__main__":
    main()
