# ------------------------------------------------------------------------------
# test_harvest_post.py : harvest figures from known records
# ------------------------------------------------------------------------------
import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import harvest_post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "harvest"
VDD = 1.2
T_REQ = 300e-9
T_HOLD = 490e-9
T_FULL = 1140e-9
T_READ = 1180e-9
CELL_FIELDS = ("first", "last", "latched", "separation", "decision", "data", "hold")
CLEAN_LOG = "No. of Data Rows : 18211\nt_dec               =  6.481920e-07\n"


def records(data_delay=None, changes=None, drop=(), splits=None, states=None, drive_deviation=0.002):
    """A clean harvest record; data_delay maps (row, column) to a wordline-to-data delay."""
    if states is None:
        generator = random.Random(7)
        states = {(row, column): generator.choice((-1.0, 1.0)) for row in range(16) for column in range(16)}
    changes = changes or {}
    lines = [f"vdd {VDD}"]
    events = {"t_req": T_REQ, "t_sleep": 335e-9, "t_vdda": 350e-9, "t_hold": T_HOLD, "t_full": T_FULL,
              "t_read": T_READ, "t_erase": 1500e-9, "t_done": 1720e-9, "t_settled": 420e-9}
    lines += [f"event {name} {value}" for name, value in events.items() if name not in drop]
    lines += ["charge 50e-12", "vdda_min 1.15", "bias 0.3 0.84"]
    decisions = []
    for row in range(16):
        wordline = T_READ + row * 20e-9 + 0.3e-9
        lines.append(f"row {row} {wordline} {wordline + 9.7e-9} {wordline + 10e-9} 1.19 0.004 0.020 1.19")
        if ("word", row) not in drop:
            bits = [VDD if states[(row, column)] > 0 else 0.0 for column in range(16)]
            for column, value in changes.get(("word", row), {}).items():
                bits[column] = value
            lines.append(f"word {row} " + " ".join(str(bit) for bit in bits))
        if ("split", row) not in drop:
            split = [0.9 * (1 if states[(row, column)] > 0 else -1) for column in range(16)]
            for column, value in (splits or {}).get(row, {}).items():
                split[column] = value
            lines.append(f"split {row} " + " ".join(str(value) for value in split))
        if ("sae", row) not in drop:
            lines.append(f"sae {row} {wordline + 0.8e-9 + row * 1e-12}")
        for column in range(16):
            first = states[(row, column)] * 1.19
            cell = {"first": first, "last": first, "latched": VDD if first > 0 else 0.0,
                    "separation": T_HOLD + 20e-9, "decision": T_HOLD + 60e-9,
                    "data": wordline + (data_delay or {}).get((row, column), 5.2e-9),
                    "hold": states[(row, column)] * 0.004}
            cell.update(changes.get((row, column), {}))
            decisions.append(cell["decision"])
            lines.append(f"cell {row} {column} " + " ".join(str(cell[key]) for key in CELL_FIELDS))
    if "drive" not in drop:
        lines.append(f"drive 0.352 0.331 {drive_deviation} {max(decisions)}")
    return "\n".join(lines) + "\n", states


def figures(text):
    return harvest_post.figures(harvest_post.read(text))


def test_clean_harvest():
    text, _ = records()
    values = figures(text)
    assert values["bit_errors"] == 0
    assert values["read_errors"] == 0
    assert values["read_flips"] == 0
    assert values["energy_pj"] == pytest.approx(60.0)
    assert values["wl_to_data_ns"] == pytest.approx(5.2)
    assert values["wl_to_sae_min_ns"] == pytest.approx(0.8)
    assert values["wl_to_sae_max_ns"] == pytest.approx(0.815)
    last_data = T_READ + 15 * 20e-9 + 0.3e-9 + 5.2e-9
    assert values["enable_to_data_ns"] == pytest.approx((last_data - T_REQ) * 1e9)
    assert values["vdda_dip_mv"] == pytest.approx(50.0)
    assert values["vssc_bounce_mv"] == pytest.approx(20.0)
    assert values["stack_settle_ns"] == pytest.approx(70.0)
    assert values["first_separation_ns"] == pytest.approx(20.0)
    assert values["last_decision_margin_ns"] == pytest.approx((T_FULL - T_HOLD - 60e-9) * 1e9)
    assert values["bitline_split_min_mv"] == pytest.approx(900.0)


@pytest.mark.parametrize("narrow", [(0, 0), (15, 15), (6, 11)])
def test_narrowest_split_is_picked_with_either_sign(narrow):
    row, column = narrow
    for sign in (1, -1):
        text, _ = records(splits={row: {column: sign * 0.12}, 15 - row: {15 - column: sign * 0.35}})
        assert figures(text)["bitline_split_min_mv"] == pytest.approx(120.0)


@pytest.mark.parametrize("slow", [(0, 0), (15, 15), (7, 3)])
def test_worst_row_is_picked_wherever_it_lies(slow):
    text, _ = records(data_delay={slow: 5.9e-9})
    assert figures(text)["wl_to_data_ns"] == pytest.approx(5.9)


def test_latched_bit_that_differs_is_a_read_error():
    text, states = records()
    key = (4, 9)
    wrong = 0.0 if states[key] > 0 else VDD
    text, _ = records(changes={key: {"latched": wrong}})
    values = figures(text)
    assert values["read_errors"] == 1
    assert values["bit_errors"] == 0


def test_disturbed_next_row_counts_as_flip_and_word_error():
    # A wordline pulse on the next row before its read writes a cell; the
    # reference taken at the end of release still holds the old state.
    text, states = records()
    key = (5, 2)
    flipped = -states[key] * 1.19
    flipped_bit = VDD if flipped > 0 else 0.0
    text, _ = records(changes={key: {"last": flipped, "latched": flipped_bit},
                               ("word", 5): {2: flipped_bit}})
    values = figures(text)
    assert values["read_flips"] == 1
    assert values["read_errors"] == 1
    assert values["bit_errors"] == 1


def test_missing_word_is_an_error():
    text, _ = records(drop=(("word", 11),))
    assert figures(text)["bit_errors"] == 1


def test_separation_before_hold_release_is_negative():
    text, _ = records(changes={(2, 2): {"separation": T_HOLD - 5e-9}})
    assert figures(text)["first_separation_ns"] == pytest.approx(-5.0)


def test_repeated_words_counted():
    text, states = records()
    changes = {}
    for column in range(16):
        value = states[(0, column)] * 1.19
        changes[(1, column)] = {"first": value, "last": value, "latched": VDD if value > 0 else 0.0}
        changes.setdefault(("word", 1), {})[column] = VDD if value > 0 else 0.0
    text, _ = records(changes=changes)
    values = figures(text)
    assert values["repeated_words"] >= 1
    assert values["bit_errors"] == 0


# ------------------------------------------------------------------------------
# Power-up ones and the split at HOLD release
# ------------------------------------------------------------------------------
def counted_states(ones):
    """States with exactly this many ones, spread over the array."""
    keys = [(row, column) for row in range(16) for column in range(16)]
    chosen = set(random.Random(3).sample(keys, ones))
    return {key: (1.0 if key in chosen else -1.0) for key in keys}


@pytest.mark.parametrize("ones", [0, 1, 96, 128, 255, 256])
def test_ones_fraction_counts_power_up_ones(ones):
    text, _ = records(states=counted_states(ones))
    assert figures(text)["ones_fraction"] == pytest.approx(ones / 256)


def test_ones_fraction_follows_q_not_qb():
    # q - qb below zero is a zero; swapping q and qb turns 96 ones into 160
    states = counted_states(96)
    swapped = {key: -value for key, value in states.items()}
    text, _ = records(states=swapped)
    assert figures(text)["ones_fraction"] == pytest.approx(160 / 256)


def test_ones_fraction_takes_the_state_at_the_end_of_release():
    # A cell that the read flips keeps the state that it powered up to.
    states = counted_states(100)
    key = next(key for key, value in states.items() if value < 0)
    text, _ = records(states=states, changes={key: {"last": 1.19}})
    values = figures(text)
    assert values["ones_fraction"] == pytest.approx(100 / 256)
    assert values["read_flips"] == 1


@pytest.mark.parametrize("split, ones", [(0.02, 129), (-0.02, 127)])
def test_ones_fraction_counts_an_undecided_cell_by_its_sign(split, ones):
    states = counted_states(128)
    side = 1.0 if split < 0 else -1.0
    key = next(key for key, value in states.items() if value == side)
    text, _ = records(states=states, changes={key: {"first": split}})
    values = figures(text)
    assert values["ones_fraction"] == pytest.approx(ones / 256)
    assert values["undecided_cells"] == 1


def test_hold_release_split_known_answer():
    text, _ = records()
    assert figures(text)["hold_release_split_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("places", [((0, 0), (15, 15)), ((15, 15), (0, 0)), ((7, 9), (8, 2))])
def test_hold_release_split_picks_the_largest_magnitude(sign, places):
    widest, narrower = places
    changes = {widest: {"hold": sign * -0.063}, narrower: {"hold": sign * 0.041}}
    text, _ = records(changes=changes)
    assert figures(text)["hold_release_split_mv"] == pytest.approx(63.0)


def test_hold_release_split_is_not_a_decision():
    # A cell may separate before HOLD falls; the figure still reads q - qb at HOLD.
    text, _ = records(changes={(5, 5): {"separation": T_HOLD - 150e-9, "hold": 0.35}})
    values = figures(text)
    assert values["hold_release_split_mv"] == pytest.approx(350.0)
    assert values["first_separation_ns"] == pytest.approx(-150.0)


@pytest.mark.parametrize("damage", ["short", "text", "nan", "long"])
def test_cell_record_without_its_hold_split_fails(damage):
    text, _ = records()
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("cell 6 6 "))
    words = lines[index].split()
    if damage == "short":
        words = words[:-1]
    elif damage == "text":
        words[-1] = "failed"
    elif damage == "nan":
        words[-1] = "nan"
    else:
        words.append("0.1")
    lines[index] = " ".join(words)
    with pytest.raises(harvest_post.RecordError):
        figures("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", ["garbled", "missing_event", "missing_cell", "missing_split", "missing_sae", "unknown"])
def test_damaged_records_fail(damage):
    text, _ = records()
    if damage == "garbled":
        text = text.replace("charge 50e-12", "charge failed")
    elif damage == "missing_event":
        text, _ = records(drop=("t_full",))
    elif damage == "missing_split":
        text, _ = records(drop=(("split", 8),))
    elif damage == "missing_sae":
        text, _ = records(drop=(("sae", 3),))
    elif damage == "missing_cell":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("cell 9 9 "))
    else:
        text += "voltage 3\n"
    with pytest.raises(harvest_post.RecordError):
        figures(text)


# ------------------------------------------------------------------------------
# Decisions and the stack drives while the cells decide
# ------------------------------------------------------------------------------
def test_decision_spreads_known_answer():
    changes = {(3, column): {"separation": T_HOLD + (20 + column) * 1e-9,
                             "decision": T_HOLD + (40 + 2 * column) * 1e-9} for column in range(16)}
    text, _ = records(changes=changes)
    values = figures(text)
    assert values["separation_spread_max_ns"] == pytest.approx(15.0)
    assert values["decision_spread_max_ns"] == pytest.approx(30.0)
    assert values["last_decision_margin_ns"] == pytest.approx((T_FULL - T_HOLD - 70e-9) * 1e9)


@pytest.mark.parametrize("rows", [(0, 15), (15, 0)])
def test_widest_decision_spread_is_picked_in_either_order(rows):
    wide, narrow = rows
    changes = {(wide, 4): {"decision": T_HOLD + 95e-9}, (narrow, 4): {"decision": T_HOLD + 75e-9}}
    text, _ = records(changes=changes)
    assert figures(text)["decision_spread_max_ns"] == pytest.approx(35.0)


def test_bias_during_decision_known_answer():
    text, _ = records(drive_deviation=0.0042)
    assert figures(text)["bias_during_decision_mv"] == pytest.approx(4.2)


@pytest.mark.parametrize("damage", ["missing", "short", "unset", "window"])
def test_damaged_drive_record_fails(damage):
    text, _ = records()
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("drive "))
    words = lines[index].split()
    if damage == "missing":
        del lines[index]
    elif damage == "short":
        lines[index] = " ".join(words[:-1])
    elif damage == "unset":
        words[3] = "1e99"
        lines[index] = " ".join(words)
    else:
        words[4] = str(float(words[4]) - 5e-9)
        lines[index] = " ".join(words)
    with pytest.raises(harvest_post.RecordError):
        figures("\n".join(lines) + "\n")


def test_unset_cell_measure_fails():
    text, _ = records(changes={(9, 1): {"data": 1e99}})
    with pytest.raises(harvest_post.RecordError, match="measure failed"):
        figures(text)


FAILED_LOG = """No. of Data Rows : 18211
t_dec               =  6.481920e-07
Error: measure  t_dec  when(WHEN) : out of interval
 meas tran t_dec when excess=0 rise=last from=6.08e-07 to=9.58e-07 failed!
"""


def test_failed_measure_is_found_in_the_log():
    assert len(harvest_post.failed_measures(FAILED_LOG)) == 2
    assert harvest_post.failed_measures(FAILED_LOG.splitlines()[1] + "\n") == []


def test_command_fails_on_a_failed_measure():
    folder = CASES / "failed_measure"
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = records()
    (folder / "harvest_data.txt").write_text(text)
    (folder / "run.log").write_text(FAILED_LOG)
    done = run_post(folder)
    assert done.returncode != 0
    assert "failed measures" in done.stderr
    assert "bit_errors" not in done.stdout


def test_command_fails_without_a_log():
    folder = CASES / "without_log"
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = records()
    (folder / "harvest_data.txt").write_text(text)
    (folder / "run.log").unlink(missing_ok=True)
    done = run_post(folder)
    assert done.returncode != 0
    assert "no simulator log" in done.stderr


def test_command_fails_without_records(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "harvest_post.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no records" in done.stderr


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "harvest_post.py")], env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures_then_needs_its_deck():
    """Without the run's own deck the model comparison cannot find its models and must fail."""
    CASES.mkdir(parents=True, exist_ok=True)
    text, _ = records()
    (CASES / "harvest_data.txt").write_text(text)
    (CASES / "run.log").write_text(CLEAN_LOG)
    (CASES / "run.sp").unlink(missing_ok=True)
    done = run_post(CASES)
    assert "bit_errors = 0" in done.stdout
    assert "energy_pj = 60" in done.stdout
    assert "hold_release_split_mv = 4\n" in done.stdout
    assert "ones_fraction = 0." in done.stdout
    assert done.stdout.count("bits row") == 16
    assert done.returncode != 0
    assert "no deck at" in done.stderr and "run.sp" in done.stderr
    assert "model_error_pct" not in done.stdout


def test_deck_without_its_cells_line_fails():
    folder = CASES / "deck_without_cells"
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = records()
    (folder / "harvest_data.txt").write_text(text)
    (folder / "run.log").write_text(CLEAN_LOG)
    (folder / "run.sp").write_text("* run at tt\n.lib models.lib mos_tt\n.temp 27\n.include other.spice\n")
    done = run_post(folder)
    assert done.returncode != 0
    assert "has no '.include cells.spice' line" in done.stderr


def test_deck_without_models_fails():
    folder = CASES / "deck_without_models"
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = records()
    (folder / "harvest_data.txt").write_text(text)
    (folder / "run.log").write_text(CLEAN_LOG)
    (folder / "run.sp").write_text("* run at tt\n.temp 27\n.include cells.spice\n")
    done = run_post(folder)
    assert done.returncode != 0
    assert "names no model library" in done.stderr


# ------------------------------------------------------------------------------
# Model against the harvest
# ------------------------------------------------------------------------------
MODEL = {"latency_ns": 950.2, "energy_pj": 55.0, "wl_to_data_ns": 5.03, "bias_settle_ns": 33.0,
         "vdda_ramp_ns": 16.5, "median_decision_ns": 80.5}


def test_vdda_ramp_and_median_decision_known_answer():
    changes = {(row, column): {"decision": T_HOLD + (40 + row + column) * 1e-9}
               for row in range(16) for column in range(16)}
    text, _ = records(changes=changes)
    values = figures(text)
    assert values["vdda_ramp_ns"] == pytest.approx(15.0)
    # 256 decisions of 40 + row + column ns: the 128th and 129th are both 55 ns
    assert values["median_decision_ns"] == pytest.approx(55.0)


def test_median_decision_is_the_middle_of_an_even_count():
    changes = {(row, column): {"decision": T_HOLD + (60e-9 if row < 8 else 100e-9)}
               for row in range(16) for column in range(16)}
    text, _ = records(changes=changes)
    assert figures(text)["median_decision_ns"] == pytest.approx(80.0)


@pytest.mark.parametrize("model, harvest, percent", [(110.0, 100.0, 10.0), (90.0, 100.0, 10.0),
                                                     (58.5, 58.5, 0.0), (1.5, 1.0, 50.0)])
def test_error_is_relative_to_the_harvest(model, harvest, percent):
    assert harvest_post.error_pct(model, harvest, "row") == pytest.approx(percent)


@pytest.mark.parametrize("harvest", [0.0, -3.0, math.nan])
def test_error_against_no_harvest_figure_fails(harvest):
    with pytest.raises(harvest_post.RecordError, match="row"):
        harvest_post.error_pct(10.0, harvest, "row")


def test_comparison_matches_each_row_to_its_harvest_figure():
    text, _ = records()
    values = figures(text)
    compared = harvest_post.comparison(MODEL, values)
    assert compared["model_vdda_ramp_error_pct"] == pytest.approx(100 * 1.5 / 15.0)
    assert compared["model_bias_settle_error_pct"] == pytest.approx(100 * 37.0 / 70.0)
    assert compared["model_median_decision_error_pct"] == pytest.approx(100 * 20.5 / 60.0)
    assert compared["model_energy_error_pct"] == pytest.approx(100 * 5.0 / 60.0)
    assert compared["model_error_pct"] == pytest.approx(
        100 * abs(950.2 - values["enable_to_data_ns"]) / values["enable_to_data_ns"])
    for name in ("model_vdda_ramp_ns", "model_bias_settle_ns", "model_median_decision_ns", "model_energy_pj"):
        assert name in compared
