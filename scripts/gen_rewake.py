#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_rewake.py : writes the rewake benches of entropy_array
# ------------------------------------------------------------------------------
"""Write benches/rewake.sp and benches/rewake_noerase.sp.

Each deck starts at the end of a release with every cell forced by .ic to one
state, runs erase preparation, erase, discharge and a second wake, and is then
run again with every cell forced to the other state. A cell whose second state
follows the forced one in both runs kept charge through the erase. A deterministic
transient decides every cell the same way on every wake from equal conditions,
so comparing a natural first wake with the second would count a cell as a
repeat whether or not the erase worked.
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
RELEASE = WAKE + 80
END = RELEASE + 4

CONTROLS = ("sleep", "hold", "preset", "full", "erase", "pre_n", "a0", "a1", "a2", "a3", "wl_en", "sae")
BUFFERED = {"full": "stack_full"}


def cells():
    for row in range(ROWS):
        for column in range(COLUMNS):
            yield row, column, f"xdut.xarray.xr{row}c{column}"


def pwl(name, levels):
    """PWL from (cycle, level) steps with 100 ps edges; level is a parameter expression."""
    points = []
    current = levels[0][1]
    points.append(f"0 {{{current}}}")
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
        "sleep":  [(0, low), (DISCHARGE, high), (START, low)],
        "hold":   [(0, low), (ERASE, erase_high), (DISCHARGE, high), (HOLD_OFF, low)],
        "preset": [(0, low), (EPREP, high), (DISCHARGE, low), (START, high), (WAKE, low)],
        "full":   [(0, high), (EPREP, low), (RELEASE, high)],
        "erase":  [(0, low), (ERASE, erase_high), (START, low)],
        "pre_n":  [(0, low), (EPREP, high), (START, low)],
    }


def netlist(erase_on):
    steps = schedule()
    lines = ["* " + "-" * 78, "* Supplies", "* " + "-" * 78,
             "vvdd      vdd 0 {vdd}", "vvss      vss 0 0", "",
             "* " + "-" * 78, "* Controls through always-on kit buffers", "* " + "-" * 78]
    for name in CONTROLS:
        lines.append(pwl(name, steps.get(name, [(0, "0")])))
    lines.append("")
    for name in CONTROLS:
        lines.append(f"xb{name:<7} {BUFFERED.get(name, name)} {name}_in vdd vss sg13g2_buf_2")
    outputs = " ".join(f"q{column}" for column in range(COLUMNS))
    lines += ["", "* " + "-" * 78, "* Macro and output wire loads", "* " + "-" * 78,
              "xdut sleep hold preset stack_full erase pre_n a0 a1 a2 a3 wl_en sae",
              f"+ {outputs}", "+ vdd vss entropy_array", ""]
    lines += [f"cq{column:<3} q{column} 0 5f" for column in range(COLUMNS)]
    lines += ["", "* " + "-" * 78, "* Forced release state", "* " + "-" * 78,
              "* Every cell starts latched in the state set by force; the operating point",
              "* solves the rest of the macro around it."]
    for row, column, cell in cells():
        lines.append(f".ic v({cell}.q)={{vdd*force}} v({cell}.qb)={{vdd*(1-force)}}")
    lines += ["", "* " + "-" * 78, "* Transient", "* " + "-" * 78,
              ".save v(vdd) v(sleep) v(erase)"]
    for row, column, cell in cells():
        lines.append(f".save v({cell}.q) v({cell}.qb)")
    lines += ["* A 0.25 ns step stops with 'timestep too small' when the cells decide after",
              "* HOLD release, so the step is held to 0.1 ns.",
              f".tran 0.5n {END * CYCLE}n 0 0.1n"]
    return lines


def analysis(forced, first, erase_on):
    """Control lines of one run; forced is the polarity of the .ic state."""
    tag = "high" if forced else "low"
    lines = ["", "* " + "-" * 78, f"* Cells forced {tag}", "* " + "-" * 78]
    if not first:
        lines += ["alterparam force=0", "reset"]
    lines += ["run",
              "let half = 0.5 * vecmax(v(vdd))",
              "set half = $&half",
              "let last = length(time) - 1",
              "set last = $&last",
              "let worst = 0 * time",
              "let held = 0 * time",
              "let undecided = 0",
              "let followed = 0"]
    sign = "" if forced else "-"
    for row, column, cell in cells():
        lines += [f"let d = v({cell}.q) - v({cell}.qb)",
                  "let a = abs(d)",
                  "let worst = worst + (a - worst) * (a gt worst)",
                  f"let held = held + ({sign}d gt half)",
                  "let undecided = undecided + (a[$last] lt half)"]
        if first:
            lines += ["let state = d[$last] gt 0", f"set high_{row}_{column} = $&state"]
        else:
            lines.append(f"let followed = followed + $high_{row}_{column} * (d[$last] lt 0)")
    held_at = (EPREP * CYCLE) - 1
    lines += ["",
              "let t_wake = 1e99",
              "meas tran t_wake when v(sleep)=$half fall=1",
              "let held_count = 1e99",
              f"meas tran held_count find held at={held_at}n",
              "if t_wake > 1e98 | held_count > 1e98",
              f"  echo \"error: SLEEP fall or forced state not found, cells forced {tag}\"",
              "  let missing = missing + 1",
              "  let t_wake = 0",
              "end",
              "set t_wake = $&t_wake",
              "let imbalance = 1e99",
              "meas tran imbalance find worst at=$t_wake",
              "if imbalance > 1e98",
              f"  echo \"error: imbalance at the second wake not found, cells forced {tag}\"",
              "  let missing = missing + 1",
              "end",
              "let worst_imbalance = worst_imbalance + (imbalance - worst_imbalance) * (imbalance gt worst_imbalance)",
              "let worst_undecided = worst_undecided + (undecided - worst_undecided) * (undecided gt worst_undecided)",
              "let fewest_held = fewest_held + (held_count - fewest_held) * (held_count lt fewest_held)"]
    if erase_on:
        lines += erase_timing(tag)
    if not first:
        lines.append("let repeats = followed")
    return lines


def erase_timing(tag):
    return ["",
            "* erase time, from ERASE rise to the first fall of the worst cell below 1 mV",
            "let t_erase = 1e99",
            "meas tran t_erase when v(erase)=$half rise=1",
            "if t_erase > 1e98",
            f"  echo \"error: ERASE rise not found, cells forced {tag}\"",
            "  let missing = missing + 1",
            "  let t_erase = 0",
            "end",
            "let t_clean = 1e99",
            "meas tran t_clean when worst=1m fall=1 td=$&t_erase",
            "if t_clean > 1e98",
            f"  echo \"error: cells never came within 1 mV after ERASE, cells forced {tag}\"",
            "  let missing = missing + 1",
            "  let t_clean = t_wake",
            "end",
            "let erase_time = t_clean - t_erase",
            "let slowest_erase = slowest_erase + (erase_time - slowest_erase) * (erase_time gt slowest_erase)"]


def deck(erase_on):
    name = "rewake" if erase_on else "rewake_noerase"
    title = ("rewake: erase between two wakes of entropy_array, cells forced both ways before the erase"
             if erase_on else
             "rewake_noerase: two wakes of entropy_array with the erase left out, cells forced both ways")
    about = "retained state after erase and discharge" if erase_on else "retained state with the erase left out"
    lines = [title,
             "* " + "-" * 78,
             f"* {name}.sp : {about}",
             "* " + "-" * 78,
             "* Generated by scripts/gen_rewake.py; edit the script, not this file.",
             ".include ../circuits/entropy_array.spice",
             ".include sg13g2_stdcell.spice",
             "",
             ".param vdd=1.2",
             f".param erase_on={1 if erase_on else 0}",
             ".param force=1",
             ".option method=gear reltol=1e-4",
             ""]
    lines += netlist(erase_on)
    lines += ["", ".control",
              "let missing = 0",
              "let worst_imbalance = 0",
              "let worst_undecided = 0",
              f"let fewest_held = {ROWS * COLUMNS}",
              "let slowest_erase = 0"]
    lines += analysis(True, True, erase_on)
    lines += analysis(False, False, erase_on)
    lines += ["", "* " + "-" * 78, "* Figures", "* " + "-" * 78,
              f"if fewest_held < {ROWS * COLUMNS}",
              "  echo \"error: not every cell held its forced state before the erase\"",
              "  let missing = missing + 1",
              "end",
              "if missing = 0"]
    if erase_on:
        lines += ["  let forced_repeats = repeats",
                  "  let max_imbalance_mv = 1e3 * worst_imbalance",
                  "  let erase_ns = 1e9 * slowest_erase",
                  "  let undecided_cells = worst_undecided",
                  "  print forced_repeats max_imbalance_mv erase_ns undecided_cells"]
    else:
        lines += ["  let noerase_repeats = repeats",
                  "  let noerase_imbalance_mv = 1e3 * worst_imbalance",
                  "  let undecided_cells = worst_undecided",
                  "  print noerase_repeats noerase_imbalance_mv undecided_cells"]
    lines += ["end", ".endc", "", ".end"]
    return name, "\n".join(lines) + "\n"


def main():
    for erase_on in (True, False):
        name, text = deck(erase_on)
        (ROOT / "benches" / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
