#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py : block benches at the corner crossings
# ------------------------------------------------------------------------------
"""Run each block's shortest bench once at the crossings that the supply,
temperature and passive ranges allow, and write the table doc/crossings.rst."""

import argparse
import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402
import provenance  # noqa: E402
from run_deck import prepared  # noqa: E402

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
CROSSINGS = {
    "ss_1v08_0c":      dict(process="ss", vdd=1.08, temp=0),
    "ff_1v08_85c":     dict(process="ff", vdd=1.08, temp=85),
    "ss_1v08_0c_bcs":  dict(process="ss", vdd=1.08, temp=0, res="bcs", cap="bcs", hbt="bcs"),
    "ff_1v32_85c_wcs": dict(process="ff", vdd=1.32, temp=85, res="wcs", cap="wcs", hbt="wcs"),
}

# ------------------------------------------------------------------------------
# Benches and their budgets
# ------------------------------------------------------------------------------
# (figure, lowest, highest); None leaves a side open
BENCHES = {
    "sense_amp": ("benches/sense_amp.sp", [("errors", None, 0), ("delay_ps", None, 600)]),
    "row_decoder, wl_driver, wl_clamp": ("benches/decoder.sp", [("wrong_rows", None, 0), ("erase_low_rows", None, 0),
                                                               ("max_wl_idle_mv", None, 50), ("wl_rise_ps", None, 300)]),
    "stack_bias, row_stack": ("benches/stack_bias.sp", [("settle_hold_ns", None, 100), ("full_current_ua", None, 1.0),
                                                        ("row_current_ua", 0.3, 2.0)]),
    "precharge, ns_cell, wl_driver, sense_amp": ("benches/read_column.sp",
                                                 [("errors", None, 0), ("flips", None, 0),
                                                  ("precharge_mv", None, 10), ("erase_mv", None, 10)]),
    "sleep_header, q_clamp": ("benches/standby.sp", [("current_na", None, 100), ("q_gated_max_mv", None, 50)]),
}


def verdict(value, lowest, highest):
    if value is None or not math.isfinite(value):
        return False
    return (lowest is None or value >= lowest) and (highest is None or value <= highest)


def bound(lowest, highest):
    if lowest is not None and highest is not None:
        return f"{lowest:g} to {highest:g}"
    return f"at least {lowest:g}" if lowest is not None else f"at most {highest:g}"


def run(block, crossing, out):
    deck, checks = BENCHES[block]
    folder = out / crossing / Path(deck).stem
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "run.sp"
    header = kit.header_for(CROSSINGS[crossing])
    try:
        target.write_text(prepared(ROOT / deck, None, None, header=header))
        found = kit.values(kit.run(target))
        error = None
    except (kit.SimulationError, OSError) as failure:
        found, error = {}, str(failure)
    rows = []
    for figure, lowest, highest in checks:
        value = found.get(figure)
        rows.append((figure, value, bound(lowest, highest), verdict(value, lowest, highest)))
    return block, crossing, deck, rows, error


# ------------------------------------------------------------------------------
# Loads of the decks
# ------------------------------------------------------------------------------
IDEAL_CAPACITOR = re.compile(r"(?i)^c\w*\s+\S+\s+\S+\s+([\d.]+)(f|p)\s*$")
KIT_PASSIVES = ("rhigh", "rppd", "rsil", "cap_cmim", "cap_rfcmim")


def loads(deck):
    """Values in fF of the deck's ideal capacitors, and the kit passives that it holds."""
    lines = [line.strip() for line in kit.inlined(ROOT / deck, {}) if not line.strip().startswith("*")]
    values = []
    for line in lines:
        match = IDEAL_CAPACITOR.match(line)
        if match:
            values.append(float(match.group(1)) * (1000 if match.group(2).lower() == "p" else 1))
    passives = sorted({found.lower() for line in lines
                       for found in re.findall(rf"(?i)\b({'|'.join(KIT_PASSIVES)})\b", line)})
    return values, passives


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def spread(values):
    low, high = min(values), max(values)
    return f"{low:g} fF" if low == high else f"{low:g} to {high:g} fF"


def passive_paragraph():
    """Which decks keep ideal wire loads at the passive crossings, read from the decks."""
    passive = [name for name, entry in CROSSINGS.items()
               if entry.get("res", "typ") != "typ" or entry.get("cap", "typ") != "typ"]
    ideal_only, mixed = [], []
    for deck, _ in BENCHES.values():
        values, passives = loads(deck)
        if values:
            named = f"{Path(deck).name} ({len(values)} capacitors of {spread(values)})"
            (mixed if passives else ideal_only).append((named, passives))
    sentences = []
    if ideal_only:
        sentences.append(f"The decks {listed(named for named, _ in ideal_only)} hold their estimated wire loads "
                         f"as ideal capacitors and no passive device of the kit, so at {listed(passive)} their "
                         "figures move with process, supply and temperature alone.")
    if mixed:
        kinds = sorted({kind for _, passives in mixed for kind in passives})
        sentences.append(f"The decks {listed(named for named, _ in mixed)} keep ideal wire loads too, beside "
                         f"the kit's {listed(kinds)} devices in their blocks, which follow the passive corner.")
    return textwrap.fill(" ".join(sentences), 90)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def table(heads, rows):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    widths = [max(len(str(row[index])) for row in [heads] + rows) for index in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(head).ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def document(results, command, source):
    title = "Block Benches at the Corner Crossings"
    lines = [".. Generated by scripts/crossings.py (make crossings); edit the script, not this file.", "",
             title, "=" * len(title), "",
             "Each block's shortest bench was run once at each crossing below, on the schematic, with",
             "no mismatch. The crossings are listed in the following table.", ""]
    lines += table(["Crossing", "Process", "VDD (V)", "T (C)", "Resistors", "Capacitors"],
                   [[name, entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"),
                     entry.get("cap", "typ")] for name, entry in CROSSINGS.items()])
    lines += ["", passive_paragraph(), "",
              f"The figures below were made by ``{command}`` on {source}. They are given in the",
              "following table. A figure that is missing means that the bench did not run to its end.", ""]
    rows = []
    for block, crossing, deck, found, error in results:
        for figure, value, limits, passed in found:
            shown = "missing" if value is None else f"{value:.4g}"
            rows.append([block, crossing, Path(deck).name, figure, shown, "met" if passed else "missed"])
    lines += table(["Block", "Crossing", "Bench", "Figure", "Value", "Verdict"], rows)
    lines += ["", "The budgets behind each verdict are listed in the following table.", ""]
    budgets, seen = [], set()
    for _, checks in BENCHES.values():
        for figure, lowest, highest in checks:
            if figure not in seen:
                seen.add(figure)
                budgets.append([figure, bound(lowest, highest)])
    lines += table(["Figure", "Budget"], budgets) + [""]
    errors = [(block, crossing, error) for block, crossing, _, _, error in results if error]
    if errors:
        lines += ["The benches that stopped are listed below with the reason that ngspice gave.", ""]
        lines += [f"- {block} at {crossing}: {error}" for block, crossing, error in errors]
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "crossings"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    try:
        source = provenance.commit()
    except provenance.ProvenanceError as error:
        sys.exit(f"error: crossings.py: {error}")

    jobs = [(block, crossing) for block in BENCHES for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))

    command = "make crossings"
    Path(arguments.doc).write_text(document(results, command, source))
    missed = 0
    for block, crossing, deck, rows, error in results:
        for figure, value, limits, passed in rows:
            missed += not passed
            shown = "missing" if value is None else f"{value:.4g}"
            print(f"{crossing:<16} {block:<42} {figure:<16} {shown:>10}  {'met' if passed else 'MISSED'} ({limits})")
    print(f"crossing_misses = {missed}")
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
