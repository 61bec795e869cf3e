#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# params.py : model parameters from the block decks
# ------------------------------------------------------------------------------
"""Simulate the model's block decks at one corner and sample, and write the
parameter file of model/entropy_array_model.sv.

The models, seed and temperature come from one of three places:

    python3 model/params.py --corner tt --seed 1 --out build/model/tt_1
    python3 model/params.py --run-folder DIR --out DIR/model   (a harvest run: top of DIR/run.sp)
    SIGNOFF_HEADER set (a command bench): that header and $SIGNOFF_NETLIST
"""

import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import coupling  # noqa: E402
import entropy_math as em  # noqa: E402
import kit  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
READ_DECK = DECKS / "read.sp"
ROWS = 16
COLUMNS = 16
CENTRE = (8, 8)
NOISE_SWEEP = "dec 10 1meg 100g"
SETTLED_V = 5e-3
SEPARATED_V = 0.1
# a cell has decided once |q - qb| reaches this fraction of its row's rails
DECIDED = 0.9
# A leakage figure below zero by less than this is solver noise and reads as 0.
LEAK_FLOOR_UA = 0.005
# wiring of the drawn array that the wake deck takes as .param values, in farads
WIRING = ("c_vddc", "c_vssc", "c_stack_p", "c_stack_n", "c_vdda",
          "c_node_vddc", "c_node_vssc", "c_node_pair", "c_node_vss")
# cells that the decks take with mismatch off, and the kit devices that can turn it off
NOMINAL = ("ns_half", "ns_dummy", "row_stack", "stack_bias")
KIT_DEVICES = ("sg13_", "rhigh", "rppd", "rsil", "cap_cmim")
PLANTED = re.compile(r"(?im)^\s*vp(\d+)\s+pin\d+\s+pqb\d+\s+(\S+)\s*$")
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""")


# NumPy 2 renamed trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Models and cells
# ------------------------------------------------------------------------------

def header_from_run(folder):
    """Model lines, seed and temperature: the top of a run's deck, up to its cells."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise ParameterError(f"no deck at {deck}: the run folder must hold the harvest's run.sp "
                             "to give the models, seed and temperature of its corner and sample")
    lines = deck.read_text().splitlines()
    for index, line in enumerate(lines):
        if re.match(r"(?i)^\s*\.include\s+['\"]?cells\.spice", line):
            header = lines[1:index]
            break
    else:
        raise ParameterError(f"{deck} has no '.include cells.spice' line, so its model lines cannot be told apart")
    if not any(line.lower().startswith(".lib") for line in header):
        raise ParameterError(f"the top of {deck} names no model library")
    if not any(line.lower().startswith(".temp") for line in header):
        raise ParameterError(f"the top of {deck} sets no temperature")
    return "\n".join(header) + "\n"


def defined(netlist):
    return {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())} if netlist else set()


def stdcells_without(names, target):
    """The kit's standard cells less those that the netlist already defines."""
    lines, skipping = [], False
    for line in kit.stdcells().read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            skipping = match.group(1).lower() in names
        if not skipping:
            lines.append(line)
        if skipping and line.strip().lower().startswith(".ends"):
            skipping = False
    target.write_text("\n".join(lines) + "\n")
    return target


def compose(deck, header, netlist, folder, settings=()):
    """A deck with the header's models, the netlist's cells and the rest of its own cells."""
    names = defined(netlist)
    body = kit.inlined(deck, dict.fromkeys(names, ""))[1:]
    lines = []
    for line in body:
        match = INCLUDE.match(line)
        if match and match.group(1) == "sg13g2_stdcell.spice":
            line = f".include {stdcells_without(names, folder / 'stdcells.spice')}" if netlist else \
                f".include {kit.stdcells()}"
        lines.append(line)
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    models = [line for line in header.splitlines() if not line.lower().startswith(".param")]
    parameters = [line for line in header.splitlines() if line.lower().startswith(".param")]
    parameters += [f".param {name}={value:.6g}" for name, value in settings]
    cells = [f".include {Path(netlist).resolve()}"] if netlist else []
    return "\n".join([deck.read_text().splitlines()[0], *models, *cells, *lines, *parameters, ".end", ""])


def simulate(name, source, header, netlist, folder, settings=(), files=None):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    for file_name, text in (files or {}).items():
        (place / file_name).write_text(text)
    deck = place / "run.sp"
    deck.write_text(compose(source, header, netlist, place, settings))
    try:
        log = kit.run(deck)
    except kit.SimulationError as error:
        raise ParameterError(f"{error} (see {deck.with_suffix('.log')})") from None
    if "transient op" in log.lower():
        raise ParameterError(f"{deck}: an operating point did not converge (transient op fallback)")
    return place, log


# ------------------------------------------------------------------------------
# Wiring, nominal cells and planted offsets of the decks
# ------------------------------------------------------------------------------

def wiring(netlist):
    """Wiring loads of the drawn array in farads, from a capacitance-only extraction.

    A row rail keeps its wiring to everything but the cells' own nodes, which
    the deck's cells carry as node loads: to their row's rails, between q and
    qb, and the rest to VSS. Each load is the median over rows or cells. Without
    an extracted array_core every load is 0.
    """
    loads = dict.fromkeys(WIRING, 0.0)
    if "array_core" not in defined(netlist):
        return loads
    try:
        _, couplings, _, capacitors = coupling.read_netlist(netlist)
    except coupling.CouplingError as error:
        raise ParameterError(f"{netlist}: {error}") from None
    if not capacitors:
        return loads
    table = coupling.neighbours(couplings)

    def total(net, keep=lambda other: True):
        return sum(farads for other, farads in table.get(net, {}).items() if keep(other))

    for net in ("stack_p", "stack_n", "vdda"):
        if net not in table:
            raise ParameterError(f"{netlist}: the extracted array_core has no wiring on {net}")
        loads[f"c_{net}"] = total(net)
    rails = {"c_vddc": [], "c_vssc": []}
    nodes = {"c_node_vddc": [], "c_node_vssc": [], "c_node_pair": [], "c_node_vss": []}
    for row in range(ROWS):
        for rail in ("vddc", "vssc"):
            rails[f"c_{rail}"].append(total(f"{rail}{row}", lambda other: coupling.cell_of(other) is None))
        for column in range(COLUMNS):
            for side, other_side in (("q", "qb"), ("qb", "q")):
                node = f"xr{row}c{column}_{side}"
                if node not in table:
                    raise ParameterError(f"{netlist}: the extracted array_core has no wiring on {node}")
                own = {f"vddc{row}": "c_node_vddc", f"vssc{row}": "c_node_vssc",
                       f"xr{row}c{column}_{other_side}": "c_node_pair"}
                for key in nodes:
                    nodes[key].append(0.0)
                for other, farads in table[node].items():
                    nodes[own.get(other, "c_node_vss")][-1] += farads
    for key, values in {**rails, **nodes}.items():
        loads[key] = statistics.median(values)
    return loads


def nominal_cells(netlist):
    """ns_half, ns_dummy, row_stack and stack_bias as *_nominal copies with every device's mismatch off."""
    copies = []
    for name in NOMINAL:
        source = Path(netlist) if name in defined(netlist) else kit.ROOT / "circuits" / f"{name}.spice"
        lines, inside, devices = [], False, 0
        for line in source.read_text().splitlines():
            tokens = line.split()
            if SUBCKT.match(line) and tokens[1].lower() == name:
                inside = True
                lines.append(" ".join([".subckt", f"{name}_nominal", *tokens[2:]]))
                continue
            if not inside:
                continue
            if tokens and tokens[0].lower().startswith(".ends"):
                lines.append(f".ends {name}_nominal")
                break
            if tokens and tokens[0][0].lower() == "x":
                cell = next((token for token in reversed(tokens[1:]) if "=" not in token), "")
                if cell.lower() in NOMINAL:
                    at = line.rindex(cell)
                    line = f"{line[:at]}{cell}_nominal{line[at + len(cell):]}"
                elif cell.lower().startswith(KIT_DEVICES):
                    line += " mm_ok=0"
                else:
                    raise ParameterError(f"{source}: {name} holds a card that is neither a kit device nor one of "
                                         f"{', '.join(NOMINAL)}: {line.strip()}")
                devices += 1
            lines.append(line)
        if not devices or not lines or not lines[-1].startswith(".ends"):
            raise ParameterError(f"{source}: no complete {name}")
        copies.append("\n".join(lines))
    return "\n\n".join(copies) + "\n"


def planted_offsets(deck):
    """{column: planted offset in V} of the wake deck's row 1."""
    offsets = {}
    for column, value in PLANTED.findall(Path(deck).read_text()):
        try:
            offsets[int(column)] = coupling.value_of(value)
        except ValueError:
            raise ParameterError(f"{deck}: planted offset {value!r} of column {column} is not a number") from None
    if sorted(offsets) != list(range(COLUMNS)) or not all(offsets.values()):
        raise ParameterError(f"{deck}: row 1 needs one nonzero planted offset in each of {COLUMNS} columns")
    return offsets


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def crossing(time, wave, level, rising, after=-math.inf):
    """First time after `after` at which wave passes level in the given direction."""
    above = wave > level
    edges = np.flatnonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))
    edges = edges[time[edges + 1] > after]
    if not len(edges):
        raise ParameterError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    index = edges[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise ParameterError(f"time {when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, wave))


def average(time, wave, start, stop):
    if stop <= start:
        raise ParameterError(f"empty averaging window {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ParameterError(f"fewer than two points from {start:.4g} to {stop:.4g} s")
    return float(trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def integral(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ParameterError(f"fewer than two points from {start:.4g} to {stop:.4g} s")
    return float(trapezoid(wave[inside], time[inside]))


def decision(time, split, rails, start, stop):
    """Last time from start to stop at which split rises through 0.9 of the rails,
    as the harvest times a cell's decision; None if it never does."""
    inside = (time >= start) & (time <= stop)
    excess = np.where(inside, split - DECIDED * rails, -1.0)
    edges = np.flatnonzero((excess[1:] > 0) & (excess[:-1] <= 0))
    if not len(edges):
        return None
    index = edges[-1]
    fraction = -excess[index] / (excess[index + 1] - excess[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decision_fit(time, table, offsets, t_release, t_full):
    """Decision delay of the planted rows against ln(swing / |offset|), by least squares."""
    rails = table["v(vddc1)"] - table["v(vssc1)"]
    delays = []
    for column in range(COLUMNS):
        split = abs(table[f"v(pq{column})"] - table[f"v(pqb{column})"])
        decided = decision(time, split, rails, t_release, t_full)
        if decided is None:
            raise ParameterError(f"planted cell {column} of row 1 ({offsets[column] * 1e3:.3g} mV) "
                                 "did not decide between HOLD release and STACK_FULL")
        delays.append(decided - t_release)
    swing = value_at(time, rails, t_release + statistics.median(delays))
    logs = np.log(swing / np.abs([offsets[column] for column in range(COLUMNS)]))
    slope, intercept = np.polyfit(logs, delays, 1)
    residual = np.array(delays) - (intercept + slope * logs)
    if slope <= 0:
        raise ParameterError(f"the planted row decides no later for a smaller offset (slope {slope * 1e9:.3g} ns)")
    return {
        "rail_delay_ns":         intercept * 1e9,
        "regen_tau_ns":          slope * 1e9,
        "swing_v":               swing,
        "decision_fit_rms_ns":   float(np.sqrt(np.mean(residual ** 2))) * 1e9,
        "planted_median_decision_ns": statistics.median(delays) * 1e9,
    }


def ramp_figures(table, vdd):
    """Header ramp and wake bias with every load of VDDA, while HOLD clamps the rails."""
    time = table["time"]
    half = vdd / 2
    t_sleep = crossing(time, table["v(sleep)"], half, rising=False)
    t_gate = crossing(time, table["v(sleep)"], half, rising=True, after=t_sleep)
    t_preset = crossing(time, table["v(preset)"], half, rising=False, after=t_sleep)
    vdda = table["v(vdda)"]
    rows = table["i(vrow0)"] + table["i(vrows)"]

    # VDDA(t) = VDD (1 - exp(-t / tau)) reaches 95 % at tau ln 20
    t_awake = crossing(time, vdda, 0.95 * vdd, rising=True, after=t_sleep)
    gated_from = value_at(time, vdda, t_gate)
    t_fallen = crossing(time, vdda, gated_from / math.e, rising=False, after=t_gate)

    # bias lines against their values 1 ns before HOLD would fall
    t_reference = t_gate - 1e-9
    n_final = value_at(time, table["v(stack_n)"], t_reference)
    p_final = value_at(time, table["v(stack_p)"], t_reference)
    error = np.maximum(abs(table["v(stack_n)"] - n_final), abs(table["v(stack_p)"] - p_final))
    window = (time >= t_preset) & (time <= t_reference)
    unsettled = np.flatnonzero(window & (error > SETTLED_V))
    t_settled = time[unsettled[-1] + 1] if len(unsettled) else t_preset
    step = max(float(value_at(time, error, t_preset)), SETTLED_V * math.e)

    # The feeds run from SLEEP's fall, so the ramp's charge less their current is
    # what VDDA's capacitance took: decap, lines, periphery and junctions.
    bias_current = average(time, table["i(vbias)"], t_reference - 100e-9, t_reference)
    ramp_charge = integral(time, table["i(vhdr)"] - rows, t_sleep, t_preset) - bias_current * (t_preset - t_sleep)
    others = average(time, table["i(vhdr)"] - table["i(vbias)"] - rows, t_reference - 50e-9, t_reference)

    return {
        "vdda_tau_ns":      (t_awake - t_sleep) / math.log(20) * 1e9,
        "vdda_ramp_ns":     (t_awake - t_sleep) * 1e9,
        "vdda_fall_tau_ns": (t_fallen - t_gate) * 1e9,
        "vdda_cap_pf":      ramp_charge / value_at(time, vdda, t_preset) * 1e12,
        "bias_tau_ns":      (t_settled - t_preset) / math.log(step / SETTLED_V) * 1e9,
        "bias_step_mv":     step * 1e3,
        "bias_settle_ns":   (t_settled - t_awake) * 1e9,
        "stack_n_v":        n_final,
        "stack_p_v":        p_final,
        "bias_current_ua":  bias_current * 1e6,
        "hold_current_ua":  average(time, rows, t_preset, t_reference) / ROWS * 1e6,
        "others_leak_ua":   others * 1e6,
    }


def wake_events(table, vdd):
    """HOLD's fall and STACK_FULL's rise in the wake deck, in s."""
    time = table["time"]
    half = vdd / 2
    t_sleep = crossing(time, table["v(sleep)"], half, rising=False)
    t_release = crossing(time, table["v(hold)"], half, rising=False, after=t_sleep)
    t_full = crossing(time, table["v(stack_full)"], half, rising=True, after=t_release)
    return t_release, t_full


def row_figures(table, vdd):
    """Row 0's current, charge and decisions, and the bias on full rails."""
    time = table["time"]
    t_release, t_full = wake_events(table, vdd)

    # row 0, the sample's own cells
    splits = [abs(table[f"v(q{column})"] - table[f"v(qb{column})"]) for column in range(COLUMNS)]
    try:
        separations = [crossing(time, split, SEPARATED_V, rising=True, after=t_release) for split in splits]
    except ParameterError:
        raise ParameterError("a cell of row 0 did not separate after HOLD release") from None
    rails = table["v(vddc0)"] - table["v(vssc0)"]
    decisions = [decision(time, split, rails, t_release, t_full) for split in splits]
    if None in decisions:
        raise ParameterError(f"cell {decisions.index(None)} of row 0 did not decide between HOLD release and "
                             "STACK_FULL")

    # STACK_FULL drives STACK_N to VDDA, and STACK_P with its MIM to VDDA down to VSS
    full_current = average(time, table["i(vbias)"], t_full + 20e-9, t_full + 45e-9)

    return {
        "row_current_ua":   average(time, table["i(vrow0)"], t_release + 0.5e-9,
                                    max(min(separations), t_release + 2.5e-9)) * 1e6,
        "row_charge_pc":    integral(time, table["i(vrow0)"], t_release, t_full) * 1e12,
        "full_current_ua":  full_current * 1e6,
        "line_charge_pc":   (integral(time, table["i(vbias)"], t_full, t_full + 20e-9) - full_current * 20e-9) * 1e12,
        "row_leak_ua":      average(time, table["i(vrow0)"], t_full + 60e-9, t_full + 105e-9) * 1e6,
        "first_split_ns":   (min(separations) - t_release) * 1e9,
        "row_median_decision_ns": (statistics.median(decisions) - t_release) * 1e9,
    }


def planted_figures(table, vdd, offsets):
    """The decision fit of the planted rows."""
    return decision_fit(table["time"], table, offsets, *wake_events(table, vdd))


def wake_figures(table, vdd, offsets):
    """Row currents and charges, and the decision delays, from HOLD's fall to STACK_FULL."""
    return {**row_figures(table, vdd), **planted_figures(table, vdd, offsets)}


def leakage(others_ua, row_leak_ua):
    """Leakage on full rails in uA: VDDA's other loads, and 16 rows like row 0.

    A sum below zero by no more than the noise floor reads as 0; below that, a
    deck has lost a load or a source, and the figure fails.
    """
    leak = others_ua + ROWS * row_leak_ua
    if leak < -LEAK_FLOOR_UA:
        raise ParameterError(f"the leakage on full rails is {leak:.4g} uA, below zero by more than the noise "
                             f"floor of {LEAK_FLOOR_UA} uA")
    return max(leak, 0.0)


# ------------------------------------------------------------------------------
# Offsets and noise of the self-biased halves
# ------------------------------------------------------------------------------

def offsets_source(folder):
    centre_row, centre_column = CENTRE
    lines = ["offsets: self-biased noise-sensitive halves at the wake bias",
             f".include {kit.ROOT / 'circuits' / 'ns_half.spice'}",
             f".include {kit.ROOT / 'circuits' / 'row_stack.spice'}",
             f".include {kit.ROOT / 'circuits' / 'stack_bias.spice'}",
             ".param vdd=1.2",
             "vvdda   vdda   0 {vdd}",
             "vbl     bl     0 {vdd}",
             "vwl     wl     0 0",
             "vfull   full   0 0",
             "vpreset preset 0 0",
             "vhold   hold   0 0",
             "vnoise  nin    0 dc 0 ac 1",
             "rnoise  nin    0 1k",
             "xbias sp sn full preset vdda 0 stack_bias"]
    lines += [f"xstack{row} vddc{row} vssc{row} sp sn hold vdda 0 row_stack" for row in range(ROWS)]
    for row in range(ROWS):
        for column in range(COLUMNS):
            for side in ("l", "r"):
                node = f"{side}{row}_{column}"
                lines.append(f"x{node} {node} {node} bl wl vddc{row} vssc{row} vdda 0 ns_half")
    lines += [".control", "op"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines += [f"let offset_{row}_{column} = v(l{row}_{column}) - v(r{row}_{column})",
                      f"print offset_{row}_{column}"]
    lines += [f"noise v(l{centre_row}_{centre_column}, r{centre_row}_{centre_column}) vnoise {NOISE_SWEEP}",
              "let noise_rms = onoise_total", "print noise_rms", ".endc", ".end"]
    source = folder / "offsets_source.sp"
    source.write_text("\n".join(lines) + "\n")
    return source


def offset_figures(values):
    offsets = [em.figure(values, f"offset_{row}_{column}") for row in range(ROWS) for column in range(COLUMNS)]
    mean, sigma = em.fit_gaussian(offsets)
    return {"offset_mean_mv": mean * 1e3, "offset_sigma_mv": sigma * 1e3,
            "noise_mv": em.figure(values, "noise_rms") * 1e3}


# ------------------------------------------------------------------------------
# All decks
# ------------------------------------------------------------------------------

KEYS = ("vdd_v", "vdda_tau_ns", "vdda_fall_tau_ns", "bias_tau_ns", "bias_step_mv", "stack_n_v", "stack_p_v",
        "bias_current_ua", "hold_current_ua", "row_charge_pc", "full_current_ua", "line_charge_pc",
        "rail_delay_ns", "regen_tau_ns", "swing_v", "offset_mean_mv", "offset_sigma_mv", "noise_mv",
        "wl_delay_ns", "sae_to_q_ns", "read_charge_pc", "vdda_cap_pf", "leak_ua", "standby_na", "sae_delay_ns")


CURRENTS = ("bias_current_ua", "hold_current_ua", "row_current_ua", "full_current_ua", "standby_na")
POSITIVE = ("vdd_v", "vdda_tau_ns", "vdda_fall_tau_ns", "bias_tau_ns", "rail_delay_ns", "regen_tau_ns", "swing_v",
            "vdda_cap_pf", "row_charge_pc", "line_charge_pc", "offset_sigma_mv", "noise_mv", "wl_delay_ns",
            "sae_to_q_ns", "read_charge_pc", "sae_delay_ns")


def check(figures):
    """Every figure finite, every current and every divisor above zero."""
    for name in figures:
        em.figure(figures, name)
    for name in CURRENTS:
        if figures[name] <= 0:
            raise ParameterError(f"the current {name} = {figures[name]:.6g} is not above zero; a block deck "
                                 "lost a load or a source")
    for name in POSITIVE:
        if figures[name] <= 0:
            raise ParameterError(f"{name} = {figures[name]:.6g} is not positive, so the model cannot use it")


def parameters(header, netlist, vdd, folder):
    """Figures of every block deck, and the reasons of those that could not be measured.

    A measure that fails leaves the others standing, so a broken block still
    prints what can be read of it; the run fails all the same.
    """
    folder.mkdir(parents=True, exist_ok=True)
    figures, errors = {"vdd_v": vdd}, []

    def gather(deck, measure, *arguments):
        try:
            figures.update(measure(*arguments) or {})
        except ParameterError as error:
            errors.append(f"{deck}: {error}")

    loads = wiring(netlist)
    nominal = {"nominal.spice": nominal_cells(netlist)}
    place, _ = simulate("ramp", DECKS / "ramp.sp", header, netlist, folder,
                        settings=[(name, loads[name]) for name in ("c_stack_p", "c_stack_n", "c_vdda")], files=nominal)
    gather("ramp deck", ramp_figures, em.read_table(place / "ramp.txt"), vdd)
    place, _ = simulate("wake", DECKS / "wake.sp", header, netlist, folder,
                        settings=[(name, value) for name, value in loads.items() if name != "c_vdda"],
                        files=nominal)
    wake = em.read_table(place / "wake.txt")
    gather("wake deck", row_figures, wake, vdd)
    gather("wake deck", planted_figures, wake, vdd, planted_offsets(DECKS / "wake.sp"))
    if "others_leak_ua" in figures and "row_leak_ua" in figures:
        gather("ramp and wake decks", lambda: {"leak_ua": leakage(figures["others_leak_ua"], figures["row_leak_ua"])})

    _, log = simulate("read", READ_DECK, header, netlist, folder)
    read = kit.values(log)
    if read.get("errors", 1) != 0:
        errors.append("read deck: the one column latched a wrong bit")
    else:
        # The macro reads 16 columns a row on one wordline.
        wordline = em.figure(read, "wordline_charge_pc")
        column = em.figure(read, "read_charge_pc") - wordline
        figures.update({"wl_delay_ns": em.figure(read, "wl_en_to_wl_ps") / 1e3,
                        "sae_delay_ns": em.figure(read, "wl_en_to_sae_ps") / 1e3,
                        "sae_to_q_ns": em.figure(read, "sae_to_q_ps") / 1e3,
                        "read_charge_pc": COLUMNS * column + wordline})

    _, log = simulate("gated", DECKS / "gated.sp", header, netlist, folder)
    figures["standby_na"] = em.figure(kit.values(log), "standby_na")

    _, log = simulate("offsets", offsets_source(folder), header, netlist, folder)
    figures.update(offset_figures(kit.values(log)))

    figures.update({f"{name}_ff": farads * 1e15 for name, farads in loads.items()})
    if not errors:
        gather("model parameters", check, figures)
    return figures, errors


def stack_figures(header, netlist, vdd, folder):
    """Row and bias currents of the wake deck alone, the stack bias's own check."""
    folder.mkdir(parents=True, exist_ok=True)
    loads = wiring(netlist)
    place, _ = simulate("wake", DECKS / "wake.sp", header, netlist, folder,
                        settings=[(name, value) for name, value in loads.items() if name != "c_vdda"],
                        files={"nominal.spice": nominal_cells(netlist)})
    return {name: value for name, value in row_figures(em.read_table(place / "wake.txt"), vdd).items()
            if name in ("row_current_ua", "full_current_ua", "bias_current_ua", "stack_n_v", "stack_p_v")}


def write(figures, path, source):
    lines = ["# Model parameters, generated by model/params.py from the block decks; do not edit.",
             f"# {source}"]
    lines += [f"{name:<18} {figures[name]:.6g}" for name in KEYS]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--run-folder", help="a harvest run folder whose run.sp gives the models")
    parser.add_argument("--out", help="folder of the decks and of params.txt")
    parser.add_argument("--stack-only", action="store_true",
                        help="only the wake deck's row and bias currents, written to no params.txt")
    arguments = parser.parse_args()

    if arguments.run_folder:
        run_folder = Path(arguments.run_folder).resolve()
        header = header_from_run(run_folder)
        netlist = os.environ.get("SIGNOFF_NETLIST") or str(run_folder / "cells.spice")
        vdd = float(os.environ.get("SIGNOFF_VDD") or kit.corner(arguments.corner)["vdd"])
        source = f"top of {run_folder / 'run.sp'}, cells of {netlist}"
    elif os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ.get("SIGNOFF_NETLIST")
        vdd = float(os.environ["SIGNOFF_VDD"])
        source = f"corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED')}, sign-off header"
    else:
        header = kit.header(arguments.corner, arguments.seed)
        netlist = None
        vdd = kit.corner(arguments.corner)["vdd"]
        source = f"corner {arguments.corner}, seed {arguments.seed}, schematic cells of circuits/"
    if netlist and not Path(netlist).is_file():
        raise ParameterError(f"no cell netlist at {netlist}")

    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or
                  f"build/model/{arguments.corner}_{arguments.seed}").resolve()
    if arguments.stack_only:
        figures = stack_figures(header, netlist, vdd, folder)
        print(f"stack bias in the wake ({source})")
        kit.print_figures(figures)
        return
    figures, errors = parameters(header, netlist, vdd, folder)
    if errors:
        print(f"model parameters ({source}), incomplete")
        kit.print_figures(figures)
        raise ParameterError("; ".join(errors))
    write(figures, folder / "params.txt", source)
    print(f"model parameters ({source}), written to {folder / 'params.txt'}")
    kit.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, kit.SimulationError, em.EntropyError, OSError) as error:
        kit.fail(str(error))
