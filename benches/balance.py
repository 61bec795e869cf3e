#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# balance.py : cell offsets and neighbour shifts of the drawn array
# ------------------------------------------------------------------------------
"""Systematic power-up offset of every cell of the extracted array, in mV at the cell.

Under signoff the folder, header and netlist come from the SIGNOFF_* variables.
By hand, with the offsets table of the entropy bench updated for the corner:

    python3 benches/balance.py --corner tt --netlist build/extracted/array_core.spice \
        --out build/runs/balance/tt --table benches/balance_offsets.toml
"""

import argparse
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import balance_math as bm  # noqa: E402
import kit  # noqa: E402

ROWS            = 16
COLUMNS         = 16
PERIPHERY       = ("sleep_header", "stack_bias", "wl_driver", "wl_clamp", "precharge")
CELL_NODE       = re.compile(r"(?i)^xr(\d+)c(\d+)_(q|qb)$")

# Each power-up starts from the operating point of the woken array with HOLD
# still high: VDDA up, the bias lines at their wake values, every VDDC clamped.
# The ramp and the bias settling are the harvest's to show, and skipping them
# saves two thirds of each power-up. HOLD falls 1 ns in.
HOLD_NS         = 1.0
EDGE_NS         = 0.1
HOLD_FALL_NS    = HOLD_NS

# Read window and search. The window ends where half the cells of the first
# run, all pushed 1 mV toward one, have split by DECIDED_V. The second run
# follows the slope of q - qb at HOLD release of the first drawn cell at tt,
# about 7 mV per mV; later steps use slopes measured on the array itself.
LONGEST_NS      = 150.0
DECIDED_V       = 0.3
READ_STEP_NS    = 0.5
MAX_STEP_NS     = 0.25
RETRY_STEP_NS   = 0.1
LINEAR_V        = 0.05
SATURATION_V    = 0.1
FIRST_OFFSET_V  = 1e-3
GUESSED_SLOPE   = 7.0
SMALLEST_STEP_V = 0.2e-3
LARGEST_STEP_V  = 0.02
DISTINCT_V      = 1e-8
TOLERANCE_V     = 0.1e-3
BASE_RUNS       = 10

# forced neighbours and the split they must hold at the end of the window
FORCE_V         = 0.2
HELD_V          = 0.1

# a planted offset must read back within the search's own tolerance
PLANTED_TOLERANCE_MV = TOLERANCE_V * 1e3

TABLE_KEYS      = ("largest_offset_mv", "cell", "largest_shift_mv", "shift_cell", "netlist", "netlist_sha256", "run")

NOTE = "offsets are injected gate offsets at the trip point, nominal devices; positive pushes q toward one"


# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

def settings():
    parser = argparse.ArgumentParser(description="cell offsets and neighbour shifts of the extracted array")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="extracted array_core netlist")
    parser.add_argument("--out", default="build/runs/balance/tt")
    parser.add_argument("--table", help="offsets table to update with this corner's largest offset")
    parser.add_argument("--plant", metavar="CELL=MV",
                        help="known-answer check: an offset in mV planted on an inner cell's gates, as xr7c7=2")
    arguments = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        if arguments.plant:
            raise kit.SimulationError("--plant is a check by hand and never runs under signoff")
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise kit.SimulationError(f"signoff run without {', '.join(missing)}")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return checked({"folder": folder, "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                        "corner": os.environ["SIGNOFF_CORNER"], "table": None, "command": None, "plant": None})

    if not arguments.netlist:
        raise kit.SimulationError("by hand, --netlist must name the extracted array")
    plant = plant_of(arguments.plant) if arguments.plant else None
    if plant and arguments.table:
        raise kit.SimulationError("a planted offset must not reach the offsets table: drop --table or --plant")
    folder = Path(arguments.out)
    folder = (folder if folder.is_absolute() else kit.ROOT / folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(arguments.corner))
    table = Path(arguments.table).resolve() if arguments.table else None
    command = f"python3 benches/balance.py --corner {arguments.corner}"
    return checked({"folder": folder, "header": header, "netlist": Path(arguments.netlist).resolve(),
                    "corner": arguments.corner, "table": table, "command": command, "plant": plant})


def plant_of(text):
    """(row, column, offset in V) from CELL=MV; the cell must have both row neighbours and a row on each side."""
    match = re.fullmatch(r"(?i)xr(\d+)c(\d+)=([-+]?\d*\.?\d+)", text.strip())
    if not match:
        raise kit.SimulationError(f"--plant takes CELL=MV, as xr7c7=2, not {text!r}")
    row, column, millivolts = int(match.group(1)), int(match.group(2)), float(match.group(3))
    if not (0 < row < ROWS - 1 and 0 < column < COLUMNS - 1):
        raise kit.SimulationError(f"--plant needs an inner cell, not xr{row}c{column}")
    if millivolts == 0:
        raise kit.SimulationError("--plant needs an offset other than zero")
    return row, column, millivolts * 1e-3


def checked(setup):
    for key in ("header", "netlist"):
        if not setup[key].is_file():
            raise kit.SimulationError(f"missing {key} file {setup[key]}")
    return setup


def cells():
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS)]


# ------------------------------------------------------------------------------
# Array copy with the cell nodes and the gates they drive as ports
# ------------------------------------------------------------------------------

def cards(text):
    """Netlist lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def balance_copy(text):
    """array_core as array_balance: every device gate on a cell node moves to its own net.

    The new ports follow the array's own: for each cell q, the gate net of q, qb
    and the gate net of qb. Devices whose four terminals share one net carry no
    current and no charge, so they are left out to save simulation time.
    """
    lines = cards(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+array_core\s", line)]
    if len(starts) != 1:
        raise bm.BalanceError(f"the netlist holds {len(starts)} subcircuits array_core, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise bm.BalanceError("array_core has no .ends")
    end = ends[0]

    ports = lines[start].split()[2:]
    expected = {f"{name}{index}" for name, count in (("bl", COLUMNS), ("blb", COLUMNS), ("wl", ROWS))
                for index in range(count)} | {"stack_p", "stack_n", "hold", "vdda", "vss"}
    if {port.lower() for port in ports} != expected or len(ports) != len(expected):
        raise bm.BalanceError(f"array_core ports differ from the schematic's: {' '.join(ports)}")
    body, gated, names = [], {}, set()
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        kind = tokens[0][0].lower()
        nodes = [token for token in tokens[1:] if "=" not in token]
        names.update(nodes[:4] if kind in "xm" else nodes[:2])
        if kind in "xm" and len(nodes) >= 5:
            if len({node.lower() for node in nodes[:4]}) == 1:
                continue
            match = CELL_NODE.match(tokens[2])
            if match:
                key = (int(match.group(1)), int(match.group(2)), match.group(3).lower())
                gated[key] = gated.get(key, 0) + 1
                tokens[2] = f"{tokens[2]}_gate"
                line = " ".join(tokens)
        body.append(line)

    lowered = {name.lower() for name in names}
    missing = [f"xr{row}c{column}_{node}" for row, column in cells() for node in ("q", "qb")
               if (row, column, node) not in gated]
    if missing:
        raise bm.BalanceError(f"{len(missing)} cell nodes gate no device, first {missing[0]}; "
                              "the extraction must keep the q and qb labels")
    uneven = [f"xr{row}c{column}" for row, column in cells() if gated[(row, column, "q")] != gated[(row, column, "qb")]]
    if uneven:
        raise bm.BalanceError(f"q and qb gate unequal device counts in {len(uneven)} cells, first {uneven[0]}")
    clashes = [f"xr{row}c{column}_{node}_gate" for row, column in cells() for node in ("q", "qb")
               if f"xr{row}c{column}_{node}_gate" in lowered]
    if clashes:
        raise bm.BalanceError(f"the netlist already has a net {clashes[0]}")

    extra = [f"xr{row}c{column}_{node}{suffix}" for row, column in cells()
             for node in ("q", "qb") for suffix in ("", "_gate")]
    copy = ["* array_core of the balance bench, gates of the cell nodes on their own ports",
            ".subckt array_balance " + " ".join(ports)]
    copy += ["+ " + " ".join(extra[index:index + 8]) for index in range(0, len(extra), 8)]
    copy += body + [".ends array_balance", ""]
    return "\n".join(copy), ports


# ------------------------------------------------------------------------------
# Planted offset of the known-answer check
# ------------------------------------------------------------------------------

def planted(text, row, column, offset):
    """The extraction with offset (V, positive toward one) planted on one cell's gates.

    The gates keep the q and qb labels, and every other terminal and capacitor
    of the two nets moves to a storage net behind a source of half the offset,
    so the gates of q sit offset / 2 above q's storage node and those of qb the
    same below qb's. The bench reads q and qb on the gate side of these
    sources, which lifts q - qb by the offset; at the end of the read window,
    where q - qb grows by about 300 mV per mV, that moves the reading by under
    0.01 mV.
    """
    lines = cards(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+array_core\s", line)]
    if len(starts) != 1:
        raise bm.BalanceError(f"the netlist holds {len(starts)} subcircuits array_core, not one")
    ends = [index for index in range(starts[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise bm.BalanceError("array_core has no .ends")

    nets = {f"xr{row}c{column}_{side}": f"xr{row}c{column}_{side}_storage" for side in ("q", "qb")}
    gates, moved = dict.fromkeys(nets, 0), dict.fromkeys(nets, 0)
    body = []
    for line in lines[starts[0] + 1:ends[0]]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            body.append(line)
            continue
        clashes = [token for token in tokens[1:] if token.lower() in nets.values()]
        if clashes:
            raise bm.BalanceError(f"the netlist already has a net {clashes[0]}")
        # device terminals are drain, gate, source and bulk; other cards have two nets
        terminals = (1, 3, 4) if tokens[0][0].lower() in "xm" else (1, 2)
        if tokens[0][0].lower() in "xm" and tokens[2].lower() in nets:
            gates[tokens[2].lower()] += 1
        for place in terminals:
            if place < len(tokens) and tokens[place].lower() in nets:
                moved[tokens[place].lower()] += 1
                tokens[place] = nets[tokens[place].lower()]
        body.append(" ".join(tokens))

    for name in nets:
        if not gates[name] or not moved[name]:
            raise bm.BalanceError(f"{name} drives {gates[name]} gates and has {moved[name]} other terminals; "
                                  "an offset can be planted only on a labelled cell node with both")
    half = offset / 2
    plant = ["* planted offset of the known-answer check, not part of the design",
             f"vplant_q  xr{row}c{column}_q  xr{row}c{column}_q_storage  {half:.9g}",
             f"vplant_qb xr{row}c{column}_qb xr{row}c{column}_qb_storage {-half:.9g}"]
    return "\n".join(lines[:starts[0] + 1] + body + plant + lines[ends[0]:]) + "\n"


def planted_readings(offsets, row, column):
    """Offsets (mV) of the planted cell and its row neighbours less the median of
    the other inner cells, which share their surroundings, and that median."""
    others = [value for (other_row, other_column), value in offsets.items()
              if 0 < other_row < ROWS - 1 and 0 < other_column < COLUMNS - 1
              and not (other_row == row and abs(other_column - column) <= 1)]
    median = float(np.median(others))
    return {"planted_cell_mv":    offsets[(row, column)] - median,
            "left_neighbour_mv":  offsets[(row, column - 1)] - median,
            "right_neighbour_mv": offsets[(row, column + 1)] - median,
            "inner_median_mv":    median}


def planted_misses(readings, offset):
    """Readings outside the tolerance: the planted cell against the planted offset, its neighbours against zero."""
    expected = {"planted_cell_mv": offset * 1e3, "left_neighbour_mv": 0.0, "right_neighbour_mv": 0.0}
    return [f"{name} {readings[name]:.4f} against {value:g}" for name, value in expected.items()
            if abs(readings[name] - value) > PLANTED_TOLERANCE_MV]


# ------------------------------------------------------------------------------
# Power-up deck
# ------------------------------------------------------------------------------

def node(row, column, name):
    return f"{name}_r{row}c{column}"


def saved_nodes():
    return [f"v({node(row, column, name)})" for row, column in cells() for name in ("q", "qb")]


def deck(setup, ports, offsets, title, read_ns, max_step_ns=MAX_STEP_NS):
    """One power-up with the given injected offsets (V, by cell), read_ns past HOLD release."""
    vdd = "{vdd}"
    edge = EDGE_NS
    stop = HOLD_FALL_NS + read_ns
    lines = [f"* balance bench: {title}",
             f".include {setup['header']}",
             *[f".include {kit.ROOT / 'circuits' / name}.spice" for name in PERIPHERY],
             f".include {kit.stdcells()}",
             f".include {setup['folder'] / 'array_balance.spice'}",
             "* With the bitlines clamped, q and qb float while HOLD is high, and at slow_cold",
             "* some operating points found no conductance on them and failed. 1 TOhm to ground",
             "* on every node gives them one, about 1 pA against the decision's tens of nA.",
             ".option method=gear reltol=1e-4 klu rshunt=1e12",
             "",
             "* supply and controls through always-on kit buffers",
             "vsupply vdd 0 {vdd}",
             "vvss    vss 0 0",
             "vsleep  sleep_in  0 0",
             "vpreset preset_in 0 0",
             f"vhold   hold_in   0 pwl(0 {vdd} {HOLD_FALL_NS}n {vdd} {HOLD_FALL_NS + edge:.3f}n 0)",
             "xbsleep  sleep  sleep_in  vdd vss sg13g2_buf_2",
             "xbpreset preset preset_in vdd vss sg13g2_buf_2",
             "xbhold   hold   hold_in   vdd vss sg13g2_buf_4",
             "* wake: stacks weak, erase and precharge off, bitlines clamped at VSS",
             "vfull   stack_full 0 0",
             "verase  erase      0 0",
             "vclamp  blclamp    0 {vdd}",
             "vpre    pre_n      0 {vdd}",
             "",
             "* header, wake bias, wordline drivers and clamps, precharge",
             "xheader vdda stack_p stack_n sleep vdd vss sleep_header",
             "xbias   stack_p stack_n stack_full preset vdda vss stack_bias"]
    lines += [f"xdriver{row} vss erase wl{row} vdda vss wl_driver" for row in range(ROWS)]
    lines.append("xwlclamp " + " ".join(f"wl{row}" for row in range(ROWS)) + " hold erase vdd vss wl_clamp")
    lines += [f"xprecharge{column} bl{column} blb{column} pre_n blclamp vdda vss precharge" for column in range(COLUMNS)]

    lines += ["", "* array with its cell nodes and their gates brought out"]
    outer = [port.lower() for port in ports]
    outer += [f"{node(row, column, name)}{suffix}" for row, column in cells()
              for name in ("q", "qb") for suffix in ("", "_gate")]
    lines.append("xarray " + " ".join(outer[:16]))
    lines += ["+ " + " ".join(outer[index:index + 16]) for index in range(16, len(outer), 16)]
    lines.append("+ array_balance")

    lines += ["", "* injected gate offsets, half on each side"]
    for row, column in cells():
        half = offsets[row * COLUMNS + column] / 2
        lines.append(f"vq_r{row}c{column}  {node(row, column, 'q')}_gate  {node(row, column, 'q')}  {half:.9g}")
        lines.append(f"vqb_r{row}c{column} {node(row, column, 'qb')}_gate {node(row, column, 'qb')} {-half:.9g}")

    saved = saved_nodes()
    lines += [""] + [".save " + " ".join(saved[index:index + 8]) for index in range(0, len(saved), 8)]

    # The run starts from an operating point, not from zero with uic, which
    # leaves the floating cell nodes a few mV apart for the wake to amplify into
    # tens of mV. A 0.5 ns
    # maximum step agreed with 0.1 ns within 1 mV through HOLD release, but
    # nearly balanced cells regenerating together stopped it with 'timestep too
    # small'; 0.25 ns passed there and costs a fifth of a run at 0.1 ns.
    lines += [".control",
              f"tran {READ_STEP_NS}n {stop}n 0 {max_step_ns}n",
              "linearize " + " ".join(saved),
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def power_up(setup, ports, offsets, name, title, read_ns):
    """q - qb of every cell (cells by read times, HOLD release onward) for one set of offsets."""
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    path = folder / "run.sp"
    for max_step_ns in (MAX_STEP_NS, RETRY_STEP_NS):
        path.write_text(deck(setup, ports, offsets, title, read_ns, max_step_ns))
        try:
            kit.run(path)
            break
        except kit.SimulationError as error:
            # many cells regenerating together can still stop the run, so it is
            # run once more at 0.1 ns before the bench gives up
            if "Timestep too small" not in str(error) or max_step_ns == RETRY_STEP_NS:
                raise kit.SimulationError(f"{error} (see {path.with_suffix('.log')})") from None
    start = HOLD_FALL_NS * 1e-9
    stop = (HOLD_FALL_NS + read_ns) * 1e-9
    _, columns = bm.read_waves(waves, saved_nodes(), start, stop)
    return bm.splits(columns, ROWS * COLUMNS)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def nearest_pair(injected, split):
    """Per cell, the run nearest to zero at the end of the window and a partner:
    the nearest run on the other side of zero where there is one, so that steps
    interpolate, and otherwise the next nearest at a distinct offset. Runs past
    the linear range rank by their mean."""
    end = split[:, :, -1]
    rank = np.where(np.abs(end) <= LINEAR_V, np.abs(end), LINEAR_V + np.abs(split).mean(axis=2))
    ranked = np.argsort(rank, axis=0, kind="stable")
    best = ranked[0]
    second = np.empty_like(best)
    for cell in range(best.size):
        others = [run for run in ranked[1:, cell]
                  if abs(injected[run, cell] - injected[best[cell], cell]) > DISTINCT_V]
        if not others:
            raise bm.BalanceError(f"cell {cell}: every run has the same injected offset")
        across = [run for run in others if np.sign(end[run, cell]) != np.sign(end[best[cell], cell])]
        second[cell] = (across or others)[0]
    return best, second


def base_search(setup, ports):
    """Trip points of every cell with every neighbour free, the slopes around
    them and the read window in ns after HOLD release.

    The search ends once the nearest run of every cell is within LINEAR_V of
    zero at the end of the window and the next step is within the tolerance;
    that step is taken without a further run.
    """
    offsets = np.full(ROWS * COLUMNS, FIRST_OFFSET_V)
    longest = power_up(setup, ports, offsets, "base_0", "all cells free, run 0", LONGEST_NS)
    read_ns = bm.decision_time(longest, READ_STEP_NS, DECIDED_V)
    offsets_so_far, splits_so_far = [offsets], [longest[:, :int(round(read_ns / READ_STEP_NS)) + 1]]

    start = splits_so_far[0][:, 0]
    step = np.clip(-start / GUESSED_SLOPE, -LARGEST_STEP_V, LARGEST_STEP_V)
    offsets = offsets + np.where(np.abs(step) < SMALLEST_STEP_V, np.where(start > 0, -1.0, 1.0) * SMALLEST_STEP_V,
                                 step)
    every = np.arange(ROWS * COLUMNS)
    push = np.full(ROWS * COLUMNS, SMALLEST_STEP_V)
    while True:
        number = len(offsets_so_far)
        offsets_so_far.append(offsets)
        splits_so_far.append(power_up(setup, ports, offsets, f"base_{number}", f"all cells free, run {number}",
                                      read_ns))
        injected, split = np.array(offsets_so_far), np.array(splits_so_far)
        best, second = nearest_pair(injected, split)
        pair = (injected[second, every], split[second, every, -1], injected[best, every], split[best, every, -1])
        saturation = bm.saturation_of(np.concatenate([longest.ravel(), split[:, :, -1].ravel()]), SATURATION_V)
        roots, slopes = bm.secant(*pair, saturation, LARGEST_STEP_V)

        # A cell whose every run lies on one side, and whose next offset would
        # repeat its last, is held by its neighbours' decisions in earlier
        # runs. It steps away from its last offset, doubling each time, until a
        # run falls on the other side.
        latest = split[-1, :, -1]
        one_side = np.all(np.sign(split[:, :, -1]) == np.sign(latest), axis=0)
        stuck = one_side & (np.abs(latest) > LINEAR_V) & (np.abs(roots - injected[-1]) < SMALLEST_STEP_V)
        roots = np.where(stuck, injected[-1] - np.sign(latest) * push, roots)
        push = np.where(stuck, np.minimum(2 * push, LARGEST_STEP_V), push)
        linear = np.abs(pair[3]) <= LINEAR_V
        if np.all(linear) and np.all(np.isfinite(slopes)) and np.abs(roots - pair[2]).max() <= TOLERANCE_V:
            return roots, slopes, saturation, len(offsets_so_far), read_ns
        if len(offsets_so_far) >= BASE_RUNS:
            raise bm.BalanceError(f"no convergence in {BASE_RUNS} power-ups: largest step "
                                  f"{np.abs(roots - pair[2]).max() * 1e3:.4f} mV, {int(np.sum(~linear))} "
                                  "cells past the linear range at the end of the read window")
        offsets = roots


def neighbour_search(setup, ports, trips, slopes, saturation, read_ns):
    """Offset of each odd-column cell with both row neighbours held at one, then
    at zero. Cells are placed by translation, so the odd columns see the same
    neighbours as the even ones, and column 15 stands for the edge columns."""
    with_ones, with_zeros = {}, {}
    for parity in (0,):
        forced = np.array([column % 2 == parity for _, column in cells()])
        readers = ~forced
        for state, sign, found in (("one", 1.0, with_ones), ("zero", -1.0, with_zeros)):
            offsets = np.where(forced, sign * FORCE_V, trips)
            split = power_up(setup, ports, offsets, f"neighbours_{parity}_{state}",
                             f"columns of parity {parity} forced to {state}", read_ns)
            held = split[forced, -1] * sign
            if np.any(held < HELD_V):
                raise bm.BalanceError(f"{int(np.sum(held < HELD_V))} forced cells did not hold {state} "
                                      f"(parity {parity})")
            roots = bm.newton(offsets[readers], split[readers, -1], slopes[readers], saturation)
            for (row, column), value in zip([cell for cell, read in zip(cells(), readers) if read],
                                            bm.offsets_mv(roots)):
                found[(row, column)] = float(value)
    return bm.neighbour_shifts(with_ones, with_zeros)


# ------------------------------------------------------------------------------
# Offsets table of the entropy bench
# ------------------------------------------------------------------------------

def origin(setup):
    """The run that wrote a table row: command, netlist digest and commit."""
    digest = hashlib.sha256(setup["netlist"].read_bytes()).hexdigest()[:16]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=kit.ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
        commit += " with local changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    return digest, commit


def table_text(name, rows):
    """The table's text. A row written before a key existed keeps what it has,
    so that the entropy bench names the key that it lacks."""
    lines = ["# " + "-" * 78,
             f"# {name} : largest systematic cell offset and neighbour shift of the drawn array",
             "# " + "-" * 78,
             "# Generated by benches/balance.py (make balance CORNER=...); rerun it rather than edit.",
             "# Read by benches/entropy.py for entropy.drawn_min_entropy_bound_bits. Each corner",
             "# names the run that wrote it; netlist_sha256 is the head of the netlist's digest."]
    width = max(len(key) for key in TABLE_KEYS)
    for corner in sorted(rows):
        entry = rows[corner]
        lines += ["", f"[{corner}]"]
        for key in TABLE_KEYS:
            if key not in entry:
                continue
            value = entry[key]
            text = f"{float(value):.4f}" if key.endswith("_mv") else f"\"{value}\""
            lines.append(f"{key:<{width}} = {text}")
    return "\n".join(lines) + "\n"


def write_table(path, corner, largest, cell, shift, shift_cell, setup):
    """Replace one corner's row of the offsets table, keeping the others."""
    rows = {}
    if path.is_file():
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)
    digest, commit = origin(setup)
    rows[corner] = {"largest_offset_mv": round(largest, 4), "cell": cell,
                    "largest_shift_mv": round(shift, 4), "shift_cell": shift_cell, "netlist": setup["netlist"].name,
                    "netlist_sha256": digest, "run": f"{setup['command']} on {commit}"}
    path.write_text(table_text(path.name, rows))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    setup = settings()
    text = setup["netlist"].read_text()
    if setup["plant"]:
        text = planted(text, *setup["plant"])
        (setup["folder"] / "planted.spice").write_text(text)
    copy, ports = balance_copy(text)
    (setup["folder"] / "array_balance.spice").write_text(copy)

    trips, slopes, saturation, base_runs, read_ns = base_search(setup, ports)
    offsets = {cell: float(value) for cell, value in zip(cells(), bm.offsets_mv(trips))}
    shifts = neighbour_search(setup, ports, trips, slopes, saturation, read_ns)

    (worst_row, worst_column), largest = bm.worst(offsets)
    (shift_row, shift_column), shift = bm.worst(shifts)
    with open(setup["folder"] / "cells.txt", "w") as handle:
        handle.write("row column offset_mv neighbour_shift_mv\n")
        for row, column in cells():
            shift_text = f"{shifts[(row, column)]:.5f}" if (row, column) in shifts else "-"
            handle.write(f"{row} {column} {offsets[(row, column)]:.5f} {shift_text}\n")

    figures = {
        "cell_offset_mv":       abs(largest),
        "largest_offset_mv":    largest,
        "mean_offset_mv":       float(np.mean(list(offsets.values()))),
        "offset_spread_mv":     max(offsets.values()) - min(offsets.values()),
        "neighbour_shift_mv":   abs(shift),
        "largest_shift_mv":     shift,
        "power_ups":            base_runs + 2,
        "read_after_hold_ns":   read_ns,
    }
    print(f"balance bench, corner {setup['corner']}, netlist {setup['netlist'].name}")
    print(NOTE)
    print("neighbour shift: offset with both row neighbours at one minus offset with both at zero")
    print(f"largest offset at xr{worst_row}c{worst_column}, largest shift at xr{shift_row}c{shift_column}")
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value:.6g}")

    if setup["plant"]:
        row, column, offset = setup["plant"]
        print(f"planted {offset * 1e3:+g} mV on the gates of xr{row}c{column} in a copy of the netlist; "
              "readings less the median offset of the other inner cells")
        readings = planted_readings(offsets, row, column)
        for name, value in readings.items():
            print(f"{name:<{width}} = {value:.6g}")
        misses = planted_misses(readings, offset)
        if misses:
            raise bm.BalanceError(f"the planted offset did not read back within {PLANTED_TOLERANCE_MV:g} mV: "
                                  + ", ".join(misses))
        print(f"the planted offset read back within {PLANTED_TOLERANCE_MV:g} mV")

    if setup["table"]:
        write_table(setup["table"], setup["corner"], largest, f"xr{worst_row}c{worst_column}", shift,
                    f"xr{shift_row}c{shift_column}", setup)
        print(f"wrote the {setup['corner']} row of {setup['table']}")


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, bm.BalanceError, OSError) as error:
        kit.fail(str(error))
    except Exception as error:  # noqa: BLE001
        kit.fail(f"{type(error).__name__}: {error}")
