#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_rewake.py : writes the rewake benches of entropy_array
# ------------------------------------------------------------------------------
"""Write benches/rewake.sp and benches/rewake_noerase.sp.

Each deck runs the macro three times in one mismatch sample. The power-up run
wakes it from a discharged state and gives every cell its natural state. The
other two start at the end of a release with every cell forced by .ic, once to
the complement of its natural state and once to the natural state, then run
erase preparation, erase, discharge and a second wake. benches/rewake_post.py
compares the two second wakes cell by cell.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16
CYCLE = 10

# ------------------------------------------------------------------------------
# Schedule in cycles from the forced release
# ------------------------------------------------------------------------------
RELEASE_LEAD = 2
EPREP = RELEASE_LEAD
ERASE = EPREP + 1
DISCHARGE = ERASE + 4
START = DISCHARGE + 16
WAKE = START + 3
HOLD_OFF = WAKE + 15
RELEASE = WAKE + 45
END = RELEASE + 4

# fixed instants in ns; the wake instants are found on the control edges
HELD_AT = EPREP * CYCLE - 1
END_AT = END * CYCLE - 1

CONTROLS = ("sleep", "hold", "preset", "full", "erase", "blclamp", "pre_n", "a0", "a1", "a2", "a3", "wl_en", "sae",
            "sae_clocked")
BUFFERED = {"full": "stack_full"}
# same drive as the harvest bench gives the lines that load every column
STRONG = {"pre_n": "sg13g2_buf_8", "sae": "sg13g2_buf_8", "erase": "sg13g2_buf_8", "blclamp": "sg13g2_buf_8",
          "hold": "sg13g2_buf_4"}
DATA = "rewake_data.txt"

AWAKE = "vdd*awake"
ASLEEP = "vdd*(1-awake)"
OPPOSITE = {"0": "vdd", "vdd": "0", AWAKE: ASLEEP, ASLEEP: AWAKE}


def cells():
    for row in range(ROWS):
        for column in range(COLUMNS):
            yield row, column, f"xdut.xarray.xr{row}c{column}"


def rule(title):
    return ["* " + "-" * 78, f"* {title}", "* " + "-" * 78]


def pwl(name, levels):
    """PWL from (cycle, level) steps with 100 ps edges; level is a parameter expression."""
    current = levels[0][1]
    points = [f"0 {{{current}}}"]
    for cycle, level in levels[1:]:
        if level == current:
            continue
        time = cycle * CYCLE
        points.append(f"{time}n {{{current}}}  {time}.1n {{{level}}}")
        current = level
    return f"v{name:<8} {name}_in 0 pwl({'  '.join(points)})"


def schedule():
    high, low = "vdd", "0"
    erase_high = "vdd*erase_on"
    return {
        # the power-up run is gated from the start, so its only wake is the second
        "sleep":  [(0, ASLEEP), (DISCHARGE, high), (START, low)],
        "hold":   [(0, low), (ERASE, erase_high), (DISCHARGE, high), (HOLD_OFF, low)],
        "preset": [(0, low), (EPREP, high), (DISCHARGE, low), (START, high), (WAKE, low)],
        "full":   [(0, high), (EPREP, low), (RELEASE, high)],
        "erase":  [(0, low), (ERASE, erase_high), (START, low)],
        # Bitlines clamped from the erase through the wake and released one edge
        # before the first precharge, which waits until the cells have decided.
        # Without the erase its cycles stay as in erase preparation, clamp off.
        "blclamp": [(0, ASLEEP), (ERASE, erase_high), (DISCHARGE, high), (RELEASE + 1, low)],
        "pre_n":  [(0, ASLEEP), (EPREP, high), (RELEASE + 2, low)],
    }


def start_levels():
    """Every control line at time 0 of a run, as a parameter expression."""
    steps = schedule()
    return {name: steps.get(name, [(0, "0")])[0][1] for name in CONTROLS}


# ------------------------------------------------------------------------------
# Initial state
# ------------------------------------------------------------------------------
def initial_state():
    """(node, expression) pairs of a consistent start for uic.

    awake=1 is the macro at the end of a release (VDDA up, stacks full on,
    bitlines precharged, wordlines low, cells as forced); awake=0 is the gated
    and discharged macro with only the always-on lines up.
    """
    nodes = [("vdd", "vdd")]

    # control lines and the inner node of each kit buffer
    for name, level in start_levels().items():
        line = BUFFERED.get(name, name)
        nodes += [(line, level), (f"xb{name}.net1", OPPOSITE[level])]

    # header, decap and bias lines
    nodes += [("xdut.xheader.sleep_n", AWAKE), ("xdut.xheader.gate", ASLEEP), ("xdut.vdda", AWAKE),
              ("xdut.stack_p", "0"), ("xdut.stack_n", AWAKE)]

    # bias decode in full mode, replicas off
    bias = {"wka": "0", "weak": "0", "weak_n": AWAKE, "full_n": "0", "preset_n": AWAKE,
            "feedn": "0", "repn": "0", "repp": AWAKE, "feedp": AWAKE}
    nodes += [(f"xdut.xbias.{node}", level) for node, level in bias.items()]

    # row rails at full swing
    for row in range(ROWS):
        nodes += [(f"xdut.xarray.vddc{row}", AWAKE), (f"xdut.xarray.vssc{row}", "0")]

    # decoder idle on address 0 with the enable low
    decoder = [(f"a{bit}_n", AWAKE) for bit in range(4)] + [("wl_en_n", AWAKE)]
    for index in range(4):
        decoder += [(f"prelo_n{index}", AWAKE if index else "0"), (f"prehi_n{index}", AWAKE if index else "0"),
                    (f"lo_stack{index}", "0"), (f"hi_stack{index}", "0")]
    for row in range(ROWS):
        decoder += [(f"s{row}_top", AWAKE), (f"s{row}_mid", AWAKE)]
    nodes += [(f"xdut.xdecoder.{node}", level) for node, level in decoder]

    # wordlines low, always-on clamps idle
    for row in range(ROWS):
        nodes += [(f"xdut.sel{row}", "0"), (f"xdut.wl{row}", "0"),
                  (f"xdut.xdriver{row}.stack", AWAKE), (f"xdut.xdriver{row}.drive_n", AWAKE),
                  (f"xdut.xwlclamp.mid{row}", "0")]
    nodes.append(("xdut.xwlclamp.erase_n", "vdd"))

    # sense-enable timer idle in the self-timed mode, its replica bitline precharged
    timer = {"wl_en_n": AWAKE, "sel": "0", "rwl": "0", "rbl": AWAKE, "ready": "0", "clocked_n": AWAKE,
             "clocked": AWAKE, "timed": AWAKE, "enable": "0", "enable_n": AWAKE}
    nodes += [(f"xdut.xsaetimer.{node}", level) for node, level in timer.items()]
    nodes.append(("xdut.sae_int", "0"))

    # columns precharged, sense amplifiers in reset with Q low
    for column in range(COLUMNS):
        sense = f"xdut.xsense{column}"
        nodes += [(f"xdut.bl{column}", AWAKE), (f"xdut.blb{column}", AWAKE), (f"q{column}", "0")]
        nodes += [(f"{sense}.{node}", AWAKE)
                  for node in ("drain_bl", "drain_blb", "out_bl", "out_blb", "qb", "q_stack", "qb_stack")]
        nodes += [(f"{sense}.{node}", "0") for node in ("tail", "set", "reset")]

    # cells as forced; all at VSS in the power-up run
    for row, column, cell in cells():
        force = f"force_{row}_{column}"
        nodes += [(f"{cell}.q", f"{AWAKE}*{force}"), (f"{cell}.qb", f"{AWAKE}*(1-{force})")]
    return nodes


def netlist():
    steps = schedule()
    lines = rule("Supplies") + ["vvdd      vdd 0 {vdd}", "vvss      vss 0 0", ""]
    lines += rule("Controls through always-on kit buffers")
    lines += [pwl(name, steps.get(name, [(0, "0")])) for name in CONTROLS]
    lines.append("")
    lines += [f"xb{name:<7} {BUFFERED.get(name, name):<10} {name}_in vdd vss {STRONG.get(name, 'sg13g2_buf_2')}"
              for name in CONTROLS]
    outputs = " ".join(f"q{column}" for column in range(COLUMNS))
    lines += [""] + rule("Macro and output wire loads")
    lines += ["xdut sleep hold preset stack_full erase blclamp pre_n a0 a1 a2 a3 wl_en sae sae_clocked",
              f"+ {outputs}", "+ vdd vss entropy_array", ""]
    lines += [f"cq{column:<3} q{column} 0 5f" for column in range(COLUMNS)]

    lines += [""] + rule("Initial state")
    lines += ["* Every run starts with uic from these values. An operating point with 256",
              "* forced latches ran into gmin stepping for more than 10 minutes.",
              "* force_R_C is the state forced on a cell; awake=0 gives the gated macro of",
              "* the power-up run."]
    lines += [f".param force_{row}_{column}=1" for row, column, _ in cells()]
    lines += [f".ic v({node})={{{level}}}" for node, level in initial_state()]

    lines += [""] + rule("Transient") + [".save v(vdd) v(sleep) v(hold) v(xdut.vdda)"]
    lines += [f".save v({cell}.q) v({cell}.qb)" for row, column, cell in cells()]
    lines += ["* A 0.25 ns step stops with 'timestep too small' when the cells decide after",
              "* HOLD release, so the step is held to 0.1 ns.",
              f".tran 0.5n {END * CYCLE}n 0 0.1n uic"]
    return lines


# ------------------------------------------------------------------------------
# Runs and measures
# ------------------------------------------------------------------------------
def analysis(run, forced):
    """Control lines of one run. forced: None (power-up), "complement" or "natural"."""
    lines = [""] + rule(f"Run: {run}")
    if forced is not None:
        lines.append("alterparam awake=1")
        for row, column, cell in cells():
            state = f"$comp_{row}_{column}" if forced == "complement" else f"$nat_{row}_{column}"
            lines.append(f"alterparam force_{row}_{column}={state}")
        lines.append("reset")
    lines += ["run",
              "let rail = vecmax(v(vdd))",
              "let half = rail/2",
              "let t_start = 1e99",
              "let t_decide = 1e99",
              "let vdda_start = 1e99",
              f"meas tran t_start when v(sleep)=$&half fall=1 td={(DISCHARGE + 1) * CYCLE}n",
              "meas tran t_decide when v(hold)=$&half fall=1 td=$&t_start",
              "meas tran vdda_start find v(xdut.vdda) at=$&t_start",
              f"echo \"vdd {run} $&rail\" >> {DATA}",
              f"echo \"event {run} $&t_start $&t_decide $&vdda_start\" >> {DATA}"]
    for row, column, cell in cells():
        lines += [f"let d = v({cell}.q) - v({cell}.qb)",
                  "let held = 1e99",
                  "let start = 1e99",
                  "let decide = 1e99",
                  "let final = 1e99",
                  f"meas tran held find d at={HELD_AT}n",
                  "meas tran start find d at=$&t_start",
                  "meas tran decide find d at=$&t_decide",
                  f"meas tran final find d at={END_AT}n"]
        if forced is None:
            lines += ["let natural = final gt 0",
                      "let complement = 1 - natural",
                      f"set nat_{row}_{column} = $&natural",
                      f"set comp_{row}_{column} = $&complement"]
        lines.append(f"echo \"cell {run} {row} {column} $&held $&start $&decide $&final\" >> {DATA}")
    lines.append("destroy all")
    return lines


def deck(erase_on):
    name = "rewake" if erase_on else "rewake_noerase"
    title = ("rewake: remanence of entropy_array through erase and discharge, cells forced to both states"
             if erase_on else
             "rewake_noerase: remanence of entropy_array with the erase left out, cells forced to both states")
    about = "remanence after erase and discharge" if erase_on else "remanence with the erase left out"
    lines = [title] + rule(f"{name}.sp : {about}")
    lines += ["* Generated by scripts/gen_rewake.py; edit the script, not this file.",
              ".include ../circuits/entropy_array.spice",
              ".include sg13g2_stdcell.spice",
              "",
              ".param vdd=1.2",
              f".param erase_on={1 if erase_on else 0}",
              ".param awake=0",
              ".option method=gear reltol=1e-4",
              ""]
    lines += netlist()
    lines += ["", ".control"]
    lines += analysis("powerup", None)
    lines += analysis("complement", "complement")
    lines += analysis("natural", "natural")
    lines += [".endc", "", ".end"]
    return name, "\n".join(lines) + "\n"


def main():
    for erase_on in (True, False):
        name, text = deck(erase_on)
        (ROOT / "benches" / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
