#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_rewake.py : writes the rewake benches of entropy_array
# ------------------------------------------------------------------------------
"""Write benches/rewake.sp and benches/rewake_noerase.sp.

Each deck runs the macro three times in one sample. The power-up run wakes it
from a discharged state and gives every cell its natural state. The other two
start at the end of a release with every cell forced by .ic, once to the
complement of its natural state and once to the natural state, then run erase
preparation, erase, discharge and a second wake. benches/rewake_post.py
compares the two second wakes cell by cell. The same sample decides a cell the
same way from equal conditions, so any difference between them is remanence.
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

# instants read from every cell, in ns
HELD_AT = EPREP * CYCLE - 1
START_AT = START * CYCLE
DECIDE_AT = HOLD_OFF * CYCLE
END_AT = END * CYCLE - 1

CONTROLS = ("sleep", "hold", "preset", "full", "erase", "pre_n", "a0", "a1", "a2", "a3", "wl_en", "sae")
BUFFERED = {"full": "stack_full"}
DATA = "rewake_data.txt"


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
        "sleep":  [(0, "vdd*(1-awake)"), (DISCHARGE, high), (START, low)],
        "hold":   [(0, low), (ERASE, erase_high), (DISCHARGE, high), (HOLD_OFF, low)],
        "preset": [(0, low), (EPREP, high), (DISCHARGE, low), (START, high), (WAKE, low)],
        "full":   [(0, high), (EPREP, low), (RELEASE, high)],
        "erase":  [(0, low), (ERASE, erase_high), (START, low)],
        "pre_n":  [(0, low), (EPREP, high), (START, low)],
    }


def netlist():
    steps = schedule()
    lines = rule("Supplies") + ["vvdd      vdd 0 {vdd}", "vvss      vss 0 0", ""]
    lines += rule("Controls through always-on kit buffers")
    lines += [pwl(name, steps.get(name, [(0, "0")])) for name in CONTROLS]
    lines.append("")
    lines += [f"xb{name:<7} {BUFFERED.get(name, name)} {name}_in vdd vss sg13g2_buf_2" for name in CONTROLS]
    outputs = " ".join(f"q{column}" for column in range(COLUMNS))
    lines += [""] + rule("Macro and output wire loads")
    lines += ["xdut sleep hold preset stack_full erase pre_n a0 a1 a2 a3 wl_en sae",
              f"+ {outputs}", "+ vdd vss entropy_array", ""]
    lines += [f"cq{column:<3} q{column} 0 5f" for column in range(COLUMNS)]

    lines += [""] + rule("Forced release state")
    lines += ["* force_R_C is the state forced on a cell; awake=0 leaves every cell at VSS",
              "* for the power-up run."]
    for row, column, cell in cells():
        force = f"force_{row}_{column}"
        lines.append(f".param {force}=1")
        lines.append(f".ic v({cell}.q)={{vdd*awake*{force}}} v({cell}.qb)={{vdd*awake*(1-{force})}}")

    lines += [""] + rule("Transient") + [".save v(vdd)"]
    lines += [f".save v({cell}.q) v({cell}.qb)" for row, column, cell in cells()]
    lines += ["* A 0.25 ns step stops with 'timestep too small' when the cells decide after",
              "* HOLD release, so the step is held to 0.1 ns.",
              f".tran 0.5n {END * CYCLE}n 0 0.1n"]
    return lines


def analysis(run, forced):
    """Control lines of one run. forced: None (power-up), "complement" or "natural"."""
    lines = [""] + rule(f"Run: {run}")
    if forced is not None:
        lines.append("alterparam awake=1")
        for row, column, cell in cells():
            state = f"$comp_{row}_{column}" if forced == "complement" else f"$nat_{row}_{column}"
            lines.append(f"alterparam force_{row}_{column}={state}")
        lines.append("reset")
    lines += ["run", "let rail = vecmax(v(vdd))", f"echo \"vdd {run} $&rail\" >> {DATA}"]
    for row, column, cell in cells():
        lines += [f"let d = v({cell}.q) - v({cell}.qb)",
                  "let held = 1e99",
                  "let start = 1e99",
                  "let decide = 1e99",
                  "let final = 1e99",
                  f"meas tran held find d at={HELD_AT}n",
                  f"meas tran start find d at={START_AT}n",
                  f"meas tran decide find d at={DECIDE_AT}n",
                  f"meas tran final find d at={END_AT}n"]
        if forced is None:
            lines += ["let natural = final gt 0",
                      "let complement = 1 - natural",
                      f"set nat_{row}_{column} = $&natural",
                      f"set comp_{row}_{column} = $&complement"]
        lines.append(f"echo \"cell {run} {row} {column} $&held $&start $&decide $&final\" >> {DATA}")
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
