#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hold_split_attempts.py : reruns the three hold-split attempts
# ------------------------------------------------------------------------------
"""Rerun the recorded attempts at the hold split and write their records.

Each attempt is a variant of the sequencer RTL, written under build/ from
rtl/harvest_sequencer.sv. The harvest deck runs on the extracted array up to
0.5 ns before HOLD falls and prints q - qb of every cell there, so a run covers
the reset erase, the discharge, the start and the held part of the wake.
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import entropy_attempts  # noqa: E402
import gen_harvest  # noqa: E402
import kit  # noqa: E402
import run_deck  # noqa: E402

SEQUENCER = ROOT / "rtl" / "harvest_sequencer.sv"
COSIM = ROOT / "rtl" / "harvest_cosim.sv"
RUNS = [(corner, seed) for corner in ("tt", "slow_cold", "fast_hot") for seed in (1, 2)]
LIMIT_MV = 2.0
# HOLD falls at REQ + half a cycle + two synchroniser edges, start and the held wake cycles
HOLD_LEAD_CYCLES = 2

# ------------------------------------------------------------------------------
# Attempts
# ------------------------------------------------------------------------------
WAKE_START = "            S_START:   begin hold_d = 1'b1; preset_d = 1'b1; clamp_d = 1'b1; end\n"
WAKE_HELD = "            S_WAKE:    begin hold_d = (int'(cnt_d) < HOLD_CYCLES); clamp_d = 1'b1; end\n"
HOLD_PARAMETER = "parameter int HOLD_CYCLES      = 15,"


class AttemptError(RuntimeError):
    pass


def erase_through_wake(text):
    """Wordlines at VDDA through start and the held wake, falling one cycle before HOLD."""
    if WAKE_START not in text or WAKE_HELD not in text:
        raise AttemptError("the start and wake lines of the sequencer are not the expected ones")
    text = text.replace(WAKE_START, WAKE_START.replace("clamp_d = 1'b1; end", "clamp_d = 1'b1; erase_d = 1'b1; end"))
    return text.replace(WAKE_HELD, WAKE_HELD.replace(
        "clamp_d = 1'b1; end", "clamp_d = 1'b1;\n                             erase_d = (int'(cnt_d) < HOLD_CYCLES - 1); end"))


def longer_hold(text):
    """HOLD held 20 cycles longer, so the floating nodes have 200 ns more to leak together."""
    if HOLD_PARAMETER not in text:
        raise AttemptError(f"the sequencer sets no '{HOLD_PARAMETER}'")
    return text.replace(HOLD_PARAMETER, HOLD_PARAMETER.replace("15", "35"))


ATTEMPTS = {
    "1": ("bitlines clamped at VSS from the discharge until release", lambda text: text),
    "2": ("as 1, and every wordline at VDDA through start and the held wake, so each cell is tied to its "
          "clamped bitlines until one cycle before HOLD falls", erase_through_wake),
    "3": ("as 1, with HOLD held 35 cycles instead of 15", longer_hold),
}


def hold_cycles(text):
    match = re.search(r"parameter\s+int\s+HOLD_CYCLES\s*=\s*(\d+)", text)
    if not match:
        raise AttemptError("the sequencer sets no HOLD_CYCLES")
    return int(match.group(1))


def compiled(attempt, out):
    """Variant RTL and its d_cosim image; returns (image, HOLD's fall in ns)."""
    folder = out / f"attempt{attempt}"
    folder.mkdir(parents=True, exist_ok=True)
    text = ATTEMPTS[attempt][1](SEQUENCER.read_text())
    source = folder / "harvest_sequencer.sv"
    source.write_text(text)
    image = folder / "harvest_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "harvest_cosim", "-o", str(image), str(COSIM), str(source)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise AttemptError(f"attempt {attempt}: iverilog failed: {done.stderr.strip()}")
    counts = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    cycles = HOLD_LEAD_CYCLES + int(counts["START_CYCLES"]) + hold_cycles(text)
    return image, gen_harvest.REQ_NS + gen_harvest.CLOCK_NS // 2 + gen_harvest.CLOCK_NS * cycles


def deck(image, hold_ns):
    """The harvest deck, stopped 0.5 ns before HOLD falls, printing every cell's q - qb."""
    text = gen_harvest.netlist().replace(".include ../circuits/", f".include {ROOT / 'circuits'}/")
    text, count = re.subn(r'sim_args=\["[^"]*"\]', f'sim_args=["{image}"]', text)
    text, stops = re.subn(r"(?m)^\.tran 0\.5n \S+ 0 (\S+) uic$", rf".tran 0.5n {hold_ns - 0.5}n 0 \1 uic", text)
    if count != 1 or stops != 1:
        raise AttemptError("the harvest deck has no single d_cosim model or .tran line to replace")
    nodes = [gen_harvest.cell_node(row, column, side) for row in range(gen_harvest.ROWS)
             for column in range(gen_harvest.COLUMNS) for side in ("q", "qb")]
    control = [".control", "save " + " ".join(nodes), "run"]
    for row in range(gen_harvest.ROWS):
        for column in range(gen_harvest.COLUMNS):
            control += [f"let d = v({gen_harvest.cell_node(row, column, 'q')}) - v({gen_harvest.cell_node(row, column, 'qb')})",
                        "let held = d[length(d) - 1]",
                        f'echo "split {row} {column} $&held" >> hold_split.txt']
    start, end = text.index(".control"), text.index(".endc")
    return text[:start] + "\n".join(control) + "\n" + text[end:]


def splits(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 4 or words[0] != "split":
            raise AttemptError(f"unreadable line {line!r}")
        value = float(words[3])
        if not math.isfinite(value):
            raise AttemptError(f"no split for row {words[1]}, column {words[2]}")
        found[(int(words[1]), int(words[2]))] = value
    if len(found) != gen_harvest.ROWS * gen_harvest.COLUMNS:
        raise AttemptError(f"{len(found)} cells recorded, not {gen_harvest.ROWS * gen_harvest.COLUMNS}")
    return found


def run(entry, out, netlist):
    attempt, corner, seed, image, hold_ns = entry
    folder = out / f"attempt{attempt}" / f"{corner}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "hold_split.sp"
    source.write_text(deck(image, hold_ns))
    target = folder / "run.sp"
    target.write_text(run_deck.prepared(source, seed, corner, {"array_core": str(netlist)}))
    (folder / "hold_split.txt").unlink(missing_ok=True)
    kit.run(target)
    values = splits((folder / "hold_split.txt").read_text())
    worst = max(values, key=lambda key: abs(values[key]))
    mean = sum(values.values()) / len(values)
    rms = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / len(values))
    return {"rms": rms * 1e3, "max": abs(values[worst]) * 1e3, "cell": f"r{worst[0]}c{worst[1]}",
            "over": sum(abs(value) * 1e3 > LIMIT_MV for value in values.values())}


def table(rows):
    heads = ["Attempt", "Corner", "Seed", "rms mV", "largest mV", "cell", "cells over 2 mV"]
    body = [[attempt, corner, str(seed), f"{found['rms']:.2f}", f"{found['max']:.2f}", found["cell"],
             str(found["over"])] for (attempt, corner, seed, _, _), found in rows]
    return entropy_attempts.aligned(heads, body)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "hold_split_attempts"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "array_core.spice"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--records", default=str(ROOT / "doc" / "attempts"))
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    netlist = Path(arguments.netlist).resolve()

    try:
        if not netlist.is_file():
            raise AttemptError(f"no extracted array at {netlist}; run make pex first")
        runs = []
        for attempt in ATTEMPTS:
            image, hold_ns = compiled(attempt, out)
            runs += [(attempt, corner, seed, image, hold_ns) for corner, seed in RUNS]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda entry: run(entry, out, netlist), runs))
    except (AttemptError, kit.SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    records = Path(arguments.records).resolve()
    records.mkdir(parents=True, exist_ok=True)
    for attempt, (title, _) in ATTEMPTS.items():
        rows = [(entry, found) for entry, found in zip(runs, results) if entry[0] == attempt]
        print(f"\nattempt {attempt}: {title}")
        print(table(rows))
        (records / f"hold_split_attempt_{attempt}.txt").write_text(
            f"Record of attempt {attempt} at the hold split: {title}.\n"
            "Generated by scripts/hold_split_attempts.py (make hold-split-attempts); do not edit.\n"
            "q - qb of every cell 0.5 ns before HOLD falls, harvest deck on the extracted array with "
            f"schematic periphery and mismatch, limit at most {LIMIT_MV:g} mV.\n\n{table(rows)}\n")
    best = min(found["max"] for found in results)
    print(f"\nlargest |q - qb| over the cells of a run: best {best:.2f} mV, limit {LIMIT_MV:g} mV")


if __name__ == "__main__":
    main()
