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


def compose(deck, header, netlist, folder):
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
    cells = [f".include {Path(netlist).resolve()}"] if netlist else []
    return "\n".join([deck.read_text().splitlines()[0], *models, *cells, *lines, *parameters, ".end", ""])


def simulate(name, source, header, netlist, folder):
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    deck = place / "run.sp"
    deck.write_text(compose(source, header, netlist, place))
    try:
        log = kit.run(deck)
    except kit.SimulationError as error:
        raise ParameterError(f"{error} (see {deck.with_suffix('.log')})") from None
    if "transient op" in log.lower():
        raise ParameterError(f"{deck}: an operating point did not converge (transient op fallback)")
    return place, log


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


def wake_figures(table, vdd):
    """Header ramp, bias settling, row current and cell regeneration."""
    time = table["time"]
    half = vdd / 2
    t_sleep = crossing(time, table["v(sleep)"], half, rising=False)
    t_gate = crossing(time, table["v(sleep)"], half, rising=True, after=t_sleep)
    t_preset = crossing(time, table["v(preset)"], half, rising=False, after=t_sleep)
    t_release = crossing(time, table["v(hold)"], half, rising=False, after=t_sleep)
    t_full = crossing(time, table["v(stack_full)"], half, rising=True, after=t_release)
    vdda = table["v(vdda)"]

    # VDDA(t) = VDD (1 - exp(-t / tau)) reaches 95 % at tau ln 20
    t_awake = crossing(time, vdda, 0.95 * vdd, rising=True, after=t_sleep)
    t_charged = crossing(time, vdda, 0.99 * vdd, rising=True, after=t_sleep)
    gated_from = value_at(time, vdda, t_gate)
    t_fallen = crossing(time, vdda, gated_from / math.e, rising=False, after=t_gate)

    # bias lines against their values 1 ns before HOLD falls
    t_reference = t_release - 1e-9
    n_final = value_at(time, table["v(stack_n)"], t_reference)
    p_final = value_at(time, table["v(stack_p)"], t_reference)
    error = np.maximum(abs(table["v(stack_n)"] - n_final), abs(table["v(stack_p)"] - p_final))
    window = (time >= t_preset) & (time <= t_reference)
    unsettled = np.flatnonzero(window & (error > SETTLED_V))
    t_settled = time[unsettled[-1] + 1] if len(unsettled) else t_preset
    step = max(float(value_at(time, error, t_preset)), SETTLED_V * math.e)

    # cell regeneration: |Q - QB| grows as exp(t / tau) between 0.1 V and 90 % of the swing
    # on the starved rails, taken as the cells separate
    rails = table["v(vddc0)"] - table["v(vssc0)"]
    splits = [abs(table[f"v(xc{column}.q)"] - table[f"v(xc{column}.qb)"]) for column in range(COLUMNS)]
    try:
        separations = [crossing(time, split, SEPARATED_V, rising=True, after=t_release) for split in splits]
    except ParameterError:
        raise ParameterError("a cell of row 0 did not separate after HOLD release") from None
    swing = value_at(time, rails, statistics.median(separations))
    starts, taus = [], []
    for column, split in enumerate(splits):
        try:
            t_split = separations[column]
            t_decided = crossing(time, split, 0.9 * swing, rising=True, after=t_split)
        except ParameterError:
            raise ParameterError(f"cell {column} of row 0 did not decide between HOLD release and STACK_FULL") from None
        if t_decided > t_full:
            raise ParameterError(f"cell {column} of row 0 decided only after STACK_FULL rose")
        starts.append(t_split)
        taus.append((t_decided - t_split) / math.log(0.9 * swing / SEPARATED_V))

    return {
        "vdda_tau_ns":      (t_awake - t_sleep) / math.log(20) * 1e9,
        "vdda_fall_tau_ns": (t_fallen - t_gate) * 1e9,
        "vdda_cap_pf":      integral(time, table["i(vhdr)"], t_sleep, t_charged) / vdd * 1e12,
        "bias_tau_ns":      (t_settled - t_preset) / math.log(step / SETTLED_V) * 1e9,
        "bias_step_mv":     step * 1e3,
        "bias_settle_ns":   (t_settled - t_awake) * 1e9,
        "stack_n_v":        n_final,
        "stack_p_v":        p_final,
        "row_current_ua":   average(time, table["i(vrow0)"], t_release + 0.5e-9,
                                    max(min(starts), t_release + 2.5e-9)) * 1e6,
        "bias_current_ua":  average(time, table["i(vbias)"], t_full - 105e-9, t_full - 5e-9) * 1e6,
        "full_current_ua":  average(time, table["i(vbias)"], t_full + 20e-9, t_full + 45e-9) * 1e6,
        "leak_ua":          max(0.0, average(time, table["i(vhdr)"] - table["i(vbias)"] - table["i(vrow0)"],
                                             t_full + 20e-9, t_full + 45e-9)) * 1e6,
        "regen_tau_ns":     statistics.median(taus) * 1e9,
        "swing_v":          swing,
        "first_split_ns":   (min(starts) - t_release) * 1e9,
    }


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
        "row_current_ua", "bias_current_ua", "full_current_ua", "regen_tau_ns", "swing_v",
        "offset_mean_mv", "offset_sigma_mv", "noise_mv", "wl_delay_ns", "sae_to_q_ns",
        "read_charge_pc", "vdda_cap_pf", "leak_ua", "standby_na", "sae_delay_ns")


POSITIVE = ("vdd_v", "vdda_tau_ns", "vdda_fall_tau_ns", "bias_tau_ns", "regen_tau_ns", "swing_v", "vdda_cap_pf",
            "offset_sigma_mv", "noise_mv", "wl_delay_ns", "sae_to_q_ns", "read_charge_pc", "sae_delay_ns")


def parameters(header, netlist, vdd, folder):
    folder.mkdir(parents=True, exist_ok=True)
    figures = {"vdd_v": vdd}

    place, _ = simulate("wake", DECKS / "wake.sp", header, netlist, folder)
    figures.update(wake_figures(em.read_table(place / "wake.txt"), vdd))

    _, log = simulate("read", READ_DECK, header, netlist, folder)
    read = kit.values(log)
    if read.get("errors", 1) != 0:
        raise ParameterError("the one-column read deck latched a wrong bit")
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

    for name in figures:
        em.figure(figures, name)
    for name in POSITIVE:
        if figures[name] <= 0:
            raise ParameterError(f"{name} = {figures[name]:.6g} is not positive, so the model cannot use it")
    return figures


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
    figures = parameters(header, netlist, vdd, folder)
    write(figures, folder / "params.txt", source)
    print(f"model parameters ({source}), written to {folder / 'params.txt'}")
    kit.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, kit.SimulationError, em.EntropyError, OSError) as error:
        kit.fail(str(error))
