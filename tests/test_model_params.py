# ------------------------------------------------------------------------------
# test_model_params.py : model parameters from known waveforms
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_params"
VDD = 1.2
NS = 1e-9
PLANTED = {column: (1 if column % 2 == 0 else -1) * 1e-3 * (column + 1) for column in range(16)}


def step(t, start, stop=math.inf):
    return ((t >= start) & (t < stop)).astype(float)


def ramp_table(tau_vdda=5.0, tau_fall=4.0, tau_bias=3.0, decap=5e-12, bias=7e-6, hold=1.2e-6, others=0.01e-6):
    """Waveforms of the ramp deck with known time constants and currents (times in ns)."""
    time = np.arange(0, 230, 0.02) * NS
    t = time / NS
    sleep = VDD * (1 - step(t, 10, 190))
    preset = VDD * step(t, 10, 40)
    charged = VDD * (1 - np.exp(-np.clip(t - 10, 0, None) / tau_vdda)) * step(t, 10)
    at_gate = VDD * (1 - math.exp(-180 / tau_vdda))
    vdda = np.where(t < 190, charged, at_gate * np.exp(-np.clip(t - 190, 0, None) / tau_fall))
    awake = step(t, 10, 190)
    row = hold * step(t, 40, 190)
    return {"time": time, "v(sleep)": sleep, "v(preset)": preset, "v(vdda)": vdda,
            "v(stack_n)": 0.32 + 0.5 * np.exp(-np.clip(t - 40, 0, None) / tau_bias),
            "v(stack_p)": np.full_like(t, 0.82),
            "i(vhdr)": decap * np.gradient(vdda, time) + (bias + others) * awake + 16 * row,
            "i(vbias)": bias * awake, "i(vrow0)": row, "i(vrows)": 15 * row, "i(vperi)": 0 * t}


def split_wave(t, start, delay, tau, swing, sign):
    """q - qb of a cell that reaches 0.9 of the swing `delay` ns after `start`."""
    growth = 0.9 * swing * np.exp(np.clip(t - start - delay, None, 30) / tau)
    return sign * np.minimum(growth, swing) * step(t, start)


def wake_table(amplitudes=None, rail_delay=30.0, regen=8.0, swing=0.6, hold_falls=True, planted=PLANTED,
               never=None):
    """Waveforms of the wake deck: row 0 grows from known starts, and row 1's planted
    cells decide rail_delay + regen ln(swing / |offset|) after HOLD falls (times in ns)."""
    time = np.arange(0, 760, 0.02) * NS
    t = time / NS
    release = 190 if hold_falls else 1e9
    table = {"time": time, "v(sleep)": VDD * (1 - step(t, 10, 700)), "v(hold)": VDD * (1 - step(t, release)),
             "v(preset)": VDD * step(t, 10, 40), "v(stack_full)": VDD * step(t, 590),
             "v(vdda)": VDD * step(t, 10, 700), "v(stack_n)": np.full_like(t, 0.32),
             "v(stack_p)": np.full_like(t, 0.82)}
    rails = swing * step(t, release)
    for row in (0, 1):
        table[f"v(vddc{row})"] = rails
        table[f"v(vssc{row})"] = 0 * t
    table["i(vbias)"] = 7e-6 * step(t, 10, 590) + 0.02e-6 * step(t, 590) + 50e-6 * step(t, 590, 600)
    table["i(vrow0)"] = 0.8e-6 * step(t, release, release + 100) + 0.001e-6 * step(t, 590)
    table["i(vrow1)"] = table["i(vrow0)"]
    table["i(vrows)"] = 14 * table["i(vrow0)"]
    table["i(vhdr)"] = table["i(vbias)"] + 16 * table["i(vrow0)"]
    amplitudes = amplitudes or [1e-3 * (column + 1) for column in range(16)]
    for column, amplitude in enumerate(amplitudes):
        delay = 2.0 * math.log(0.9 * swing / abs(amplitude)) if amplitude else 1e9
        split = split_wave(t, release, delay, 2.0, swing, np.sign(amplitude) or 1)
        table[f"v(q{column})"] = rails / 2 + split / 2
        table[f"v(qb{column})"] = rails / 2 - split / 2
    for column, offset in planted.items():
        delay = rail_delay + regen * math.log(swing / abs(offset))
        if column == never:
            delay = 1e9
        split = split_wave(t, release, delay, 1.0, swing, np.sign(offset))
        table[f"v(pq{column})"] = rails / 2 + split / 2
        table[f"v(pqb{column})"] = rails / 2 - split / 2
    return table


# ------------------------------------------------------------------------------
# Ramp deck
# ------------------------------------------------------------------------------

def test_ramp_known_time_constants_and_currents():
    figures = params.ramp_figures(ramp_table(), VDD)
    assert figures["vdda_tau_ns"] == pytest.approx(5.0, rel=0.01)
    assert figures["vdda_ramp_ns"] == pytest.approx(5.0 * math.log(20), rel=0.01)
    assert figures["vdda_fall_tau_ns"] == pytest.approx(4.0, rel=0.01)
    assert figures["vdda_cap_pf"] == pytest.approx(5.0, rel=0.01)
    assert figures["bias_tau_ns"] == pytest.approx(3.0, rel=0.02)
    assert figures["bias_step_mv"] == pytest.approx(500, rel=0.01)
    assert figures["bias_current_ua"] == pytest.approx(7.0, rel=0.001)
    assert figures["hold_current_ua"] == pytest.approx(1.2, rel=0.001)
    assert figures["others_leak_ua"] == pytest.approx(0.01, abs=1e-4)
    assert figures["stack_n_v"] == pytest.approx(0.32, abs=1e-4)


def test_ramp_charge_leaves_out_the_feeds_and_the_rows():
    """Doubling the feeds and the hold current leaves VDDA's capacitance alone."""
    plain = params.ramp_figures(ramp_table(), VDD)
    loaded = params.ramp_figures(ramp_table(bias=14e-6, hold=2.4e-6), VDD)
    assert loaded["vdda_cap_pf"] == pytest.approx(plain["vdda_cap_pf"], rel=1e-3)
    assert loaded["bias_current_ua"] == pytest.approx(14.0, rel=0.001)


def test_ramp_time_constants_scale():
    slow = params.ramp_figures(ramp_table(tau_vdda=10.0, tau_bias=6.0), VDD)
    assert slow["vdda_tau_ns"] == pytest.approx(10.0, rel=0.01)
    assert slow["bias_tau_ns"] == pytest.approx(6.0, rel=0.02)


# ------------------------------------------------------------------------------
# Wake deck
# ------------------------------------------------------------------------------

def test_planted_row_gives_rail_delay_and_regeneration():
    figures = params.wake_figures(wake_table(), VDD, PLANTED)
    assert figures["rail_delay_ns"] == pytest.approx(30.0, abs=0.05)
    assert figures["regen_tau_ns"] == pytest.approx(8.0, rel=0.002)
    assert figures["swing_v"] == pytest.approx(0.6, rel=1e-6)
    assert figures["decision_fit_rms_ns"] < 0.05


def test_fit_scales_with_the_planted_row():
    figures = params.wake_figures(wake_table(rail_delay=110.0, regen=25.0), VDD, PLANTED)
    assert figures["rail_delay_ns"] == pytest.approx(110.0, abs=0.1)
    assert figures["regen_tau_ns"] == pytest.approx(25.0, rel=0.002)


def test_row_currents_and_charge():
    figures = params.wake_figures(wake_table(), VDD, PLANTED)
    assert figures["row_current_ua"] == pytest.approx(0.8, rel=0.01)
    assert figures["row_charge_pc"] == pytest.approx(0.08, rel=0.01)
    assert figures["full_current_ua"] == pytest.approx(0.02, rel=0.001)
    assert figures["line_charge_pc"] == pytest.approx(0.5, rel=0.002)
    assert figures["row_leak_ua"] == pytest.approx(0.001, rel=0.001)


@pytest.mark.parametrize("order", [1, -1])
def test_first_split_is_the_largest_start_in_either_order(order):
    amplitudes = [1e-3 * (column + 1) for column in range(16)][::order]
    amplitudes[3] = -amplitudes[3]
    figures = params.wake_figures(wake_table(amplitudes), VDD, PLANTED)
    assert figures["first_split_ns"] == pytest.approx(2.0 * math.log(0.1 / 16e-3), rel=0.01)


def test_cell_that_never_separates_fails():
    amplitudes = [1e-3] * 15 + [0.0]
    with pytest.raises(params.ParameterError, match="did not separate"):
        params.wake_figures(wake_table(amplitudes), VDD, PLANTED)


def test_planted_cell_that_never_decides_fails():
    with pytest.raises(params.ParameterError, match="planted cell 5 of row 1"):
        params.wake_figures(wake_table(never=5), VDD, PLANTED)


def test_missing_hold_release_fails():
    with pytest.raises(params.ParameterError):
        params.wake_figures(wake_table(hold_falls=False), VDD, PLANTED)


def test_decision_is_the_last_crossing_before_stack_full():
    time = np.arange(0, 100, 0.1) * NS
    t = time / NS
    rails = 0.5 * np.ones_like(t)
    split = 0.5 * step(t, 20, 30) + 0.5 * step(t, 60)
    assert params.decision(time, split, rails, 10 * NS, 90 * NS) == pytest.approx(60 * NS, abs=0.1 * NS)
    assert params.decision(time, 0 * t, rails, 10 * NS, 90 * NS) is None


# ------------------------------------------------------------------------------
# Leakage floor and currents
# ------------------------------------------------------------------------------

def test_negative_leakage_below_the_floor_fails():
    with pytest.raises(params.ParameterError, match="below zero by more than the noise floor"):
        params.leakage(-0.02, 0.0001)


def test_negative_leakage_within_the_floor_reads_zero():
    assert params.leakage(-0.003, 0.0) == 0.0
    assert params.leakage(0.01, 0.001) == pytest.approx(0.026)


def good_figures():
    figures = dict.fromkeys(params.KEYS, 1.0)
    figures.update(row_current_ua=0.8, offset_mean_mv=-0.5, leak_ua=0.0)
    return figures


def test_good_figures_pass():
    params.check(good_figures())


@pytest.mark.parametrize("name", params.CURRENTS)
@pytest.mark.parametrize("value", [0.0, -0.2])
def test_zero_or_negative_current_fails(name, value):
    figures = dict(good_figures(), **{name: value})
    with pytest.raises(params.ParameterError, match=f"the current {name} = .* is not above zero"):
        params.check(figures)


def test_nonfinite_figure_fails():
    figures = dict(good_figures(), regen_tau_ns=math.nan)
    with pytest.raises(Exception, match="regen_tau_ns"):
        params.check(figures)


# ------------------------------------------------------------------------------
# Deck inputs
# ------------------------------------------------------------------------------

def test_planted_offsets_of_the_wake_deck():
    offsets = params.planted_offsets(params.DECKS / "wake.sp")
    assert sorted(offsets) == list(range(16))
    magnitudes = [abs(offsets[column]) for column in range(16)]
    assert magnitudes == sorted(magnitudes)
    assert magnitudes[0] == pytest.approx(0.75e-3) and magnitudes[-1] == pytest.approx(48e-3)
    assert all(offsets[column] * offsets[column + 1] < 0 for column in range(15))


def test_deck_short_of_a_planted_offset_fails():
    CASES.mkdir(parents=True, exist_ok=True)
    deck = CASES / "short_planted.sp"
    text = (params.DECKS / "wake.sp").read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith("vp7 ")) + "\n")
    with pytest.raises(params.ParameterError, match="one nonzero planted offset"):
        params.planted_offsets(deck)


def test_nominal_cells_turn_mismatch_off():
    text = params.nominal_cells(None)
    for name in ("ns_half", "ns_dummy", "row_stack", "stack_bias"):
        assert f".subckt {name}_nominal " in text and f".ends {name}_nominal" in text
    devices = [line for line in text.splitlines() if line.lower().startswith("x") and "_nominal" not in line]
    assert len(devices) > 6 and all(line.endswith(" mm_ok=0") for line in devices)
    halves = [line for line in text.splitlines() if line.lower().startswith("x") and "ns_half" in line]
    assert len(halves) == 2 and all(line.endswith(" ns_half_nominal") for line in halves)


def test_nominal_copy_of_an_unknown_card_fails():
    CASES.mkdir(parents=True, exist_ok=True)
    netlist = CASES / "odd_half.spice"
    netlist.write_text(".subckt ns_half IN OUT BL WL VDDC VSSC VDDA VSS\n"
                       "xpd OUT IN VSSC VSS some_model w=1u\n.ends ns_half\n")
    with pytest.raises(params.ParameterError, match="neither a kit device"):
        params.nominal_cells(netlist)


def extraction(path):
    """A capacitance-only array_core with known wiring on every rail and cell node."""
    ports = ([f"BL{column}" for column in range(16)] + [f"BLB{column}" for column in range(16)]
             + [f"WL{row}" for row in range(16)] + ["STACK_P", "STACK_N", "HOLD", "VDDA", "VSS"])
    lines = ["* written by tests/test_model_params.py", ".subckt array_core " + " ".join(ports)]
    count = 0

    def cap(first, second, farads):
        nonlocal count
        lines.append(f"C{count} {first} {second} {farads}")
        count += 1

    for row in range(16):
        cap(f"vddc{row}", "VSS", "20f")
        cap(f"vssc{row}", f"WL{row}", "15f")
        for column in range(16):
            for side, other in (("q", "qb"), ("qb", "q")):
                node = f"xr{row}c{column}_{side}"
                cap(node, f"vddc{row}", "0.4f")
                cap(node, f"vssc{row}", "0.2f")
                cap(node, f"BL{column}", "0.05f")
                cap(node, "VSS", "0.1f")
            cap(f"xr{row}c{column}_q", f"xr{row}c{column}_qb", "0.3f")
    cap("STACK_P", "VDDA", "8f")
    cap("STACK_N", "VSS", "40f")
    cap("VDDA", "VSS", "20f")
    lines.append(".ends array_core")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wiring_of_an_extraction():
    CASES.mkdir(parents=True, exist_ok=True)
    loads = params.wiring(extraction(CASES / "wiring.spice"))
    femto = {name: value * 1e15 for name, value in loads.items()}
    assert femto["c_vddc"] == pytest.approx(20.0)
    assert femto["c_vssc"] == pytest.approx(15.0)
    assert femto["c_stack_p"] == pytest.approx(8.0)
    assert femto["c_stack_n"] == pytest.approx(40.0)
    assert femto["c_vdda"] == pytest.approx(28.0)
    assert femto["c_node_vddc"] == pytest.approx(0.4)
    assert femto["c_node_vssc"] == pytest.approx(0.2)
    assert femto["c_node_pair"] == pytest.approx(0.3)
    assert femto["c_node_vss"] == pytest.approx(0.15)


def test_schematic_cells_carry_no_wiring():
    assert set(params.wiring(None).values()) == {0.0}


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def test_header_is_the_top_of_the_run_deck():
    folder = CASES / "run"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* run at tt\n.lib models.lib mos_tt_mismatch\n.option seed=2\n.temp 27\n"
                                   ".param vdd=1.2\n.include cells.spice\nvdd vdd 0 1.2\n")
    header = params.header_from_run(folder)
    assert ".option seed=2" in header and ".temp 27" in header
    assert "cells.spice" not in header and "vdd vdd 0" not in header


def test_run_folder_without_deck_fails():
    folder = CASES / "empty"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").unlink(missing_ok=True)
    with pytest.raises(params.ParameterError, match="no deck at"):
        params.header_from_run(folder)
