#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# entropy.py : min-entropy estimate of the cell arrays
# ------------------------------------------------------------------------------
"""Estimated min-entropy per bit of the noise-sensitive and plain cells.

Under signoff the folder, header and netlist come from the SIGNOFF_* variables.
By hand:

    python3 benches/entropy.py --corner tt --seed 1 --out build/entropy/tt_1
"""

import argparse
import os
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import entropy_math as em  # noqa: E402
import kit  # noqa: E402

ROWS = 16
COLUMNS = 16
CENTRE = (8, 8)
CELL_FILES = ("ns_half", "plain_half", "row_stack", "stack_bias", "sleep_header")
NOISE_SWEEP = "dec 10 1meg 100g"
POWER_UP = {"sleep_fall_ns": 2.0, "edge_ps": 100, "stop_ns": 60.0, "step_ps": 20}
# The harvest gives the cells 40 cycles of 10 ns from HOLD falling to STACK_FULL.
WAKE = {"hold_fall_ns": 2.0, "edge_ps": 100, "decide_ns": 400.0, "step_ps": 200}
NOTE = "entropy figures are estimates from fixed-seed mismatch and .noise (devices are silent in transient)"
BALANCE_TABLE = kit.ROOT / "benches" / "balance_offsets.toml"
DRAWN_NOTE = ("drawn_min_entropy_bound_bits is a lower bound of the drawn cells' estimate: the same average with "
              "the fitted Gaussian moved away from zero by the drawn array's largest cell offset plus its largest "
              "neighbour shift at this corner ({table})")


# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

def settings():
    parser = argparse.ArgumentParser(description="estimated min-entropy of the cell arrays")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/entropy/tt_1")
    parser.add_argument("--netlist", help="cell netlist to use instead of the circuits/ files")
    arguments = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_SEED")
                   if not os.environ.get(name)]
        if missing:
            raise kit.SimulationError(f"signoff run without {', '.join(missing)}")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return checked({"folder": folder, "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                        "vdd": float(os.environ["SIGNOFF_VDD"]), "corner": os.environ["SIGNOFF_CORNER"],
                        "seed": os.environ["SIGNOFF_SEED"]})

    folder = (kit.ROOT / arguments.out).resolve() if not Path(arguments.out).is_absolute() else Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(arguments.corner, arguments.seed))
    if arguments.netlist:
        netlist = Path(arguments.netlist).resolve()
    else:
        netlist = folder / "cells.spice"
        netlist.write_text("* cells.spice : project cells for the entropy bench\n" +
                           "".join(f".include {kit.ROOT / 'circuits' / name}.spice\n" for name in CELL_FILES))
    return checked({"folder": folder, "header": header, "netlist": netlist,
                    "vdd": kit.corner(arguments.corner)["vdd"], "corner": arguments.corner,
                    "seed": str(arguments.seed)})


def checked(setup):
    for key in ("header", "netlist"):
        if not setup[key].is_file():
            raise kit.SimulationError(f"missing {key} file {setup[key]}")
    return setup


def parent_cell(name):
    """ns_cell and plain_cell are a level above the listed leaves, so the deck carries them without their include."""
    text = (kit.ROOT / "circuits" / f"{name}.spice").read_text()
    return "".join(line + "\n" for line in text.splitlines() if not line.lower().startswith(".include"))


def preamble(title, setup):
    return (f"* {title}\n"
            f".include {setup['header']}\n"
            f".include {setup['netlist']}\n" + parent_cell("plain_cell"))


def cells():
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS)]


# ------------------------------------------------------------------------------
# Power-up transient of the plain array
# ------------------------------------------------------------------------------

def power_up_deck(setup):
    timing = POWER_UP
    fall = timing["sleep_fall_ns"]
    lines = [preamble("entropy bench: plain array power-up through the sleep header", setup),
             ".option method=gear reltol=1e-4",
             "vvdd   vdd   0 {vdd}",
             f"vsleep sleep 0 pwl(0 {{vdd}} {fall}n {{vdd}} {fall + timing['edge_ps'] / 1000:.3f}n 0)",
             "xhdr   vdda  hdr_p hdr_n sleep vdd 0 sleep_header",
             "* the header's bias clamps see no stack lines here",
             "rhdrp  hdr_p 0 1meg",
             "rhdrn  hdr_n 0 1meg",
             "vwl    wl    0 0",
             "* bitlines precharged on VDDA, wordlines low"]
    lines += [f"xp{row}_{column} vdda vdda wl vdda 0 plain_cell" for row, column in cells()]
    saved = ["v(vdda)"] + [f"v(xp{row}_{column}.{node})" for row, column in cells() for node in ("q", "qb")]
    lines += [".save " + " ".join(saved[index:index + 8]) for index in range(0, len(saved), 8)]
    lines += [".control",
              f"tran {timing['step_ps']}p {timing['stop_ns']}n",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata power_up.txt " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(deck):
    try:
        return kit.run(deck)
    except kit.SimulationError as error:
        raise kit.SimulationError(f"{error} (see {deck.with_suffix('.log')})") from None


def plain_decision(setup):
    deck = setup["folder"] / "power_up.sp"
    waveform = setup["folder"] / "power_up.txt"
    waveform.unlink(missing_ok=True)
    deck.write_text(power_up_deck(setup))
    simulate(deck)
    table = em.read_table(waveform)
    names = ["time", "v(vdda)"] + [f"v(xp{row}_{column}.{node})" for row, column in cells() for node in ("q", "qb")]
    missing = [name for name in names if name not in table]
    if missing:
        raise em.EntropyError(f"{waveform} lacks {len(missing)} columns, first {missing[0]}")
    pairs = [(table[f"v(xp{row}_{column}.q)"], table[f"v(xp{row}_{column}.qb)"]) for row, column in cells()]
    supplies = em.decision_supplies(table["time"], table["v(vdda)"], pairs)
    return statistics.median(supplies), supplies


# ------------------------------------------------------------------------------
# Wake of the noise-sensitive array as HOLD falls
# ------------------------------------------------------------------------------

def wake_deck(setup):
    timing = WAKE
    fall = timing["hold_fall_ns"]
    stop = fall + timing["decide_ns"]
    # Gear stopped with 'timestep too small' in the n-well diode at slow_cold,
    # sample 1. Trap, as in the harvest, runs there and gives the same median
    # rails within 0.1 mV as gear at half the step. The cell nodes float while
    # HOLD is high, and at slow_cold the operating point of the 0.3 uA row
    # variant found no solution without rshunt (about 0.1 pA, against tens of nA
    # as the cells decide).
    lines = [preamble("entropy bench: noise-sensitive array waking as HOLD falls", setup) + parent_cell("ns_cell"),
             ".option method=trap reltol=1e-4 rshunt=1e13",
             "vvdd    vdd    0 {vdd}",
             "vsleep  sleep  0 0",
             "xhdr    vdda   sp sn sleep vdd 0 sleep_header",
             "vfull   full   0 0",
             "vpreset preset 0 0",
             f"vhold   hold   0 pwl(0 {{vdd}} {fall}n {{vdd}} {fall + timing['edge_ps'] / 1000:.3f}n 0)",
             "* bitlines clamped to VSS, wordlines low",
             "vbl     bl     0 0",
             "vwl     wl     0 0",
             "xbias   sp sn full preset vdda 0 stack_bias"]
    for row in range(ROWS):
        lines.append(f"xstack{row} vddc{row} vssc{row} sp sn hold vdda 0 row_stack")
    lines.append("* n-well band of each row (18 cells of 2.28 by 0.92 um), tied to VDDC as drawn")
    lines += [f"xwell{row} vddc{row} 0 ddnwpsub w=0.92u l=41.04u" for row in range(ROWS)]
    lines += [f"xn{row}_{column} bl bl wl vddc{row} vssc{row} vdda 0 ns_cell" for row, column in cells()]

    saved = wake_columns()[1:]
    lines += [".save " + " ".join(saved[index:index + 8]) for index in range(0, len(saved), 8)]
    # The operating point holds the wake bias settled with HOLD high, as the
    # harvest has it before HOLD falls; the output is put on a fixed grid so the
    # waveform file stays small.
    lines += [".control",
              f"tran {timing['step_ps']}p {stop:.1f}n",
              "linearize",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata wake.txt " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def wake_columns():
    rails = [f"v({rail}{row})" for row in range(ROWS) for rail in ("vddc", "vssc")]
    nodes = [f"v(xn{row}_{column}.{node})" for row, column in cells() for node in ("q", "qb")]
    return ["time", *rails, *nodes]


def ns_decision(setup):
    """Median VDDC and VSSC at which the cells of the waking array decide, and every cell's pair."""
    deck = setup["folder"] / "wake.sp"
    waveform = setup["folder"] / "wake.txt"
    waveform.unlink(missing_ok=True)
    deck.write_text(wake_deck(setup))
    simulate(deck)
    table = em.read_table(waveform)
    missing = [name for name in wake_columns() if name not in table]
    if missing:
        raise em.EntropyError(f"{waveform} lacks {len(missing)} columns, first {missing[0]}")
    rails = []
    for row, column in cells():
        try:
            rails.append(em.decision_rails(table["time"], table[f"v(vddc{row})"], table[f"v(vssc{row})"],
                                           table[f"v(xn{row}_{column}.q)"], table[f"v(xn{row}_{column}.qb)"]))
        except em.EntropyError as error:
            raise em.EntropyError(f"cell {row} {column} of the wake: {error}") from None
    return em.median_rails(rails), rails


# ------------------------------------------------------------------------------
# Operating points and noise of the self-biased halves
# ------------------------------------------------------------------------------

def offsets(prefix, left, right):
    lines = []
    for row, column in cells():
        name = f"{prefix}_{row}_{column}"
        lines += [f"let {name} = v({left}{row}_{column}) - v({right}{row}_{column})", f"print {name}"]
    return lines


def noise(name, left, right):
    row, column = CENTRE
    return [f"noise v({left}{row}_{column}, {right}{row}_{column}) vnoise {NOISE_SWEEP}",
            f"let {name} = onoise_total",
            f"print {name}"]


def operating_deck(setup, plain_supply, decision_rails):
    vdd = setup["vdd"]
    centre_row = CENTRE[0]
    lines = [preamble("entropy bench: self-biased halves, offsets and noise", setup),
             "* supplies and controls",
             "vvdda   vdda   0 {vdd}",
             "vplain  vddp   0 {vdd}",
             "vbl     bl     0 {vdd}",
             "vwl     wl     0 0",
             "vfull   full   0 0",
             "vpreset preset 0 0",
             "vhold   hold   0 0",
             "* dummy input of the .noise runs",
             "vnoise  nin    0 dc 0 ac 1",
             "rnoise  nin    0 1k",
             "",
             "* wake bias and row stacks; row current measured on the centre row",
             "xbias sp sn full preset vdda 0 stack_bias",
             f"vrow vdda vdda_row{centre_row} 0"]
    for row in range(ROWS):
        supply = f"vdda_row{row}" if row == centre_row else "vdda"
        lines.append(f"xstack{row} vddc{row} vssc{row} sp sn hold {supply} 0 row_stack")
    lines += ["* rails at which the waking array decides; the links close for the last operating point",
              f"vdecp   vddd   0 {decision_rails[0]:.6f}",
              f"vdecn   vssd   0 {decision_rails[1]:.6f}"]
    for row in range(ROWS):
        # 1 TOhm passes under 1 pA against the row's 0.2 to 2 uA
        lines += [f"rlinkp{row} vddc{row} vddd 1e12", f"rlinkn{row} vssc{row} vssd 1e12"]

    lines.append("\n* noise-sensitive halves, each inverter tied input to output")
    for row, column in cells():
        for side in ("nl", "nr"):
            node = f"{side}{row}_{column}"
            lines.append(f"x{node} {node} {node} bl wl vddc{row} vssc{row} vdda 0 ns_half")

    lines.append("\n* plain halves on their own supply, bitlines on the same supply")
    for row, column in cells():
        for side in ("pl", "pr"):
            node = f"{side}{row}_{column}"
            lines.append(f"x{node} {node} {node} vddp wl vddp 0 plain_half")

    control = [".control",
               "* wake bias, plain cells at full rail", "op"]
    control += offsets("ns", "nl", "nr") + offsets("pf", "pl", "pr")
    control += [f"let vddc = v(vddc{centre_row})", f"let vssc = v(vssc{centre_row})",
                "let row_current = i(vrow)", "print vddc vssc row_current"]
    control += noise("ns_noise", "nl", "nr") + noise("pf_noise", "pl", "pr")
    control += ["", "* plain cells at their decision supply",
                f"alter vplain dc = {plain_supply:.6f}", "op"]
    control += offsets("pd", "pl", "pr") + noise("pd_noise", "pl", "pr")
    control += ["", "* stacks fully on", f"alter vfull dc = {vdd}", "op"]
    control += offsets("nf", "nl", "nr") + noise("nf_noise", "nl", "nr")
    # The same halves keep their mismatch, so the rails alone set the change
    # from the settled figures. 1 mOhm pins each rail to its source within a
    # microvolt.
    control += ["", "* the same halves on the decision rails, stacks weak again", "alter vfull dc = 0"]
    control += [f"alter rlink{side}{row} = 1e-3" for row in range(ROWS) for side in ("p", "n")]
    control += ["op"] + offsets("nd", "nl", "nr") + noise("nd_noise", "nl", "nr")
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def operating_points(setup, plain_supply, decision_rails):
    deck = setup["folder"] / "operating.sp"
    deck.write_text(operating_deck(setup, plain_supply, decision_rails))
    log = simulate(deck)
    # ngspice falls back to a transient operating point when the op fails; that
    # is not a settled bias, so it is an error here.
    if "transient op" in log.lower():
        raise kit.SimulationError(f"{deck}: an operating point did not converge (transient op fallback)")
    if log.lower().count("no. of data rows") < 10:
        raise kit.SimulationError(f"{deck}: fewer analyses finished than the five op and five noise runs")
    return kit.values(log)


def offset_set(values, prefix):
    return [em.figure(values, f"{prefix}_{row}_{column}") for row, column in cells()]


def judge(values, prefix, noise_name):
    mean, sigma = em.fit_gaussian(offset_set(values, prefix))
    noise_rms = em.figure(values, noise_name)
    return {"mean": mean, "sigma": sigma, "noise": noise_rms,
            "bits": em.mean_min_entropy(mean, sigma, noise_rms)}


# ------------------------------------------------------------------------------
# Systematic offset of the drawn array
# ------------------------------------------------------------------------------

def systematic_bound(corner, path=BALANCE_TABLE):
    """Largest cell offset plus largest neighbour shift of the drawn array at a
    corner, both as magnitudes, in V, from the table of make balance."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise em.EntropyError(f"cannot read the balance table {path.name}: {error}") from None
    entry = table.get(corner)
    for key in ("largest_offset_mv", "largest_shift_mv"):
        if not isinstance(entry, dict) or key not in entry:
            raise em.EntropyError(f"the balance table {path.name} has no {key} for corner {corner} "
                                  f"(make balance CORNER={corner} writes it)")
    return (abs(em.figure(entry, "largest_offset_mv")) + abs(em.figure(entry, "largest_shift_mv"))) * 1e-3


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    setup = settings()
    systematic = systematic_bound(setup["corner"])
    decision, _ = plain_decision(setup)
    rails, _ = ns_decision(setup)
    values = operating_points(setup, decision, rails)

    deciding = judge(values, "nd", "nd_noise")
    settled = judge(values, "ns", "ns_noise")
    plain = judge(values, "pd", "pd_noise")
    full_rail = judge(values, "pf", "pf_noise")
    stacks_full = judge(values, "nf", "nf_noise")
    for name, result in (("plain cell at its decision supply", plain), ("plain cell at full rail", full_rail)):
        if result["bits"] <= 0:
            raise em.EntropyError(f"{name} has no entropy, the ratio is undefined")

    drawn = em.drawn_lower_bound(deciding["mean"], deciding["sigma"], deciding["noise"], systematic)
    figures = {
        "ratio":                        deciding["bits"] / plain["bits"],
        "min_entropy_bits":             deciding["bits"],
        "drawn_min_entropy_bound_bits": drawn,
        "drawn_offset_bound_mv":        systematic * 1e3,
        "plain_bits":                   plain["bits"],
        "ns_offset_sigma_mv":           deciding["sigma"] * 1e3,
        "ns_offset_mean_mv":            deciding["mean"] * 1e3,
        "ns_noise_uv":                  deciding["noise"] * 1e6,
        "decision_vddc_v":              rails[0],
        "decision_vssc_v":              rails[1],
        "plain_offset_sigma_mv":        plain["sigma"] * 1e3,
        "plain_noise_uv":               plain["noise"] * 1e6,
        "plain_decision_v":             decision,
        "ratio_settled":                settled["bits"] / plain["bits"],
        "settled_bits":                 settled["bits"],
        "settled_offset_sigma_mv":      settled["sigma"] * 1e3,
        "settled_noise_uv":             settled["noise"] * 1e6,
        "vddc_v":                       em.figure(values, "vddc"),
        "vssc_v":                       em.figure(values, "vssc"),
        "row_current_ua":               em.figure(values, "row_current") * 1e6,
        "plain_full_rail_bits":         full_rail["bits"],
        "ratio_full_rail":              deciding["bits"] / full_rail["bits"],
        "ratio_stacks_full":            stacks_full["bits"] / plain["bits"],
        "stacks_full_bits":             stacks_full["bits"],
    }
    for name in figures:
        em.figure(figures, name)

    print(f"entropy bench, corner {setup['corner']}, seed {setup['seed']}, vdd {setup['vdd']} V")
    print(NOTE)
    print(DRAWN_NOTE.format(table=BALANCE_TABLE.relative_to(kit.ROOT)))
    print("a one is Q high, p = Phi(offset / noise) with offset = V(out_left) - V(out_right)")
    print("the noise-sensitive cell is judged at the median rails at which the waking array decides "
          "(decision_vddc_v, decision_vssc_v); the settled_ figures and vddc_v, vssc_v are those of the "
          "settled wake bias")
    kit.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, em.EntropyError, OSError) as error:
        kit.fail(str(error))
    except Exception as error:  # noqa: BLE001
        kit.fail(f"{type(error).__name__}: {error}")
