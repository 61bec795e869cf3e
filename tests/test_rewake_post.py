# ------------------------------------------------------------------------------
# test_rewake_post.py : remanence figures from known records
# ------------------------------------------------------------------------------
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rewake_post  # noqa: E402

VDD = 1.2


def records(decide=None, start=None, final=None, held=None, drop=(), events=None):
    """Clean data of the three runs; the maps take (run, row, column) to a value in volts
    and a run to its (t_start, t_decide, vdda_start)."""
    generator = random.Random(3)
    natural = {(row, column): generator.choice((True, False)) for row in range(16) for column in range(16)}
    lines = [f"vdd {run} {VDD}" for run in rewake_post.RUNS]
    for run in rewake_post.RUNS:
        found = (events or {}).get(run, (230.2e-9, 410.1e-9, 2e-5))
        if found is not None:
            lines.append(f"event {run} " + " ".join(f"{value:.6e}" for value in found))
    for run in rewake_post.RUNS:
        for (row, column), state in natural.items():
            if (run, row, column) in drop:
                continue
            sign = 1 if state else -1
            forced = {"powerup": 0.0, "complement": -sign * VDD, "natural": sign * VDD}[run]
            key = (run, row, column)
            values = [(held or {}).get(key, forced), (start or {}).get(key, 0.002 * sign),
                      (decide or {}).get(key, 0.0005 * sign), (final or {}).get(key, sign * VDD)]
            lines.append(f"cell {run} {row} {column} " + " ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n", natural


def figures(text):
    return rewake_post.figures(*rewake_post.parse(text))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_clean_records_give_no_remanence():
    text, _ = records()
    found = figures(text)
    assert found["rewake_remanence_mv"] == pytest.approx(0.0)
    assert found["forced_repeats"] == 0
    assert found["natural_changes"] == 0
    assert found["undecided_cells"] == 0
    assert found["wake_imbalance_mv"] == pytest.approx(2.0)
    assert found["toward_forced_mean_mv"] == pytest.approx(0.0)
    assert found["vdda_at_wake_mv"] == pytest.approx(0.02)


def test_signed_difference_at_the_decision():
    # same magnitude, opposite sign: the difference is twice the imbalance
    text, _ = records(decide={("complement", 3, 4): -0.0007, ("natural", 3, 4): 0.0007})
    assert figures(text)["rewake_remanence_mv"] == pytest.approx(1.4)


@pytest.mark.parametrize("order", [(("complement", 1, 1), ("natural", 9, 9)), (("natural", 9, 9), ("complement", 1, 1))])
def test_worst_cell_is_picked_in_both_orders(order):
    _, natural = records()
    first, second = order
    sign = {key: 1 if natural[key[1:]] else -1 for key in order}
    decide = {first: sign[first] * 0.0005 + 0.003, second: sign[second] * 0.0005 - 0.008}
    text, _ = records(decide=decide)
    assert figures(text)["rewake_remanence_mv"] == pytest.approx(8.0)


def test_lean_towards_the_forced_state_is_positive():
    _, natural = records()
    # every complement wake 0.256 mV towards its forced state
    lean = {("complement", row, column): (0.0005 - 0.000256) if state else (-0.0005 + 0.000256)
            for (row, column), state in natural.items()}
    text, _ = records(decide=lean)
    found = figures(text)
    assert found["toward_forced_mean_mv"] == pytest.approx(0.256)
    assert found["rewake_remanence_mv"] == pytest.approx(0.256)


@pytest.mark.parametrize("order", [("complement", "natural"), ("natural", "complement")])
def test_highest_supply_at_wake_is_picked_in_both_orders(order):
    events = {order[0]: (230e-9, 410e-9, 0.004), order[1]: (230e-9, 410e-9, -0.009)}
    text, _ = records(events=events)
    assert figures(text)["vdda_at_wake_mv"] == pytest.approx(9.0)


def test_start_figure_is_separate():
    _, natural = records()
    sign = 1 if natural[(5, 6)] else -1
    text, _ = records(start={("complement", 5, 6): 0.002 * sign + 0.025})
    found = figures(text)
    assert found["rewake_remanence_start_mv"] == pytest.approx(25.0)
    assert found["rewake_remanence_mv"] == pytest.approx(0.0)


def test_cell_following_its_forced_state_is_a_repeat():
    _, natural = records()
    flipped = {("complement", row, column): (-VDD if natural[(row, column)] else VDD)
               for row, column in ((0, 0), (7, 12), (15, 15))}
    text, _ = records(final=flipped)
    found = figures(text)
    assert found["forced_repeats"] == 3
    assert found["state_dependent_cells"] == 3
    assert found["natural_changes"] == 0
    assert found["wake_changes"] == 0


def test_cell_changed_after_both_forced_states_is_no_repeat():
    _, natural = records()
    final = {}
    for run in ("complement", "natural"):
        for row, column in ((1, 2), (14, 3)):
            final[(run, row, column)] = -VDD if natural[(row, column)] else VDD
    text, _ = records(final=final)
    found = figures(text)
    assert found["forced_repeats"] == 0
    assert found["state_dependent_cells"] == 0
    assert found["natural_changes"] == 2
    assert found["wake_changes"] == 2


def test_cell_leaving_only_its_natural_state_depends_on_it():
    _, natural = records()
    text, _ = records(final={("natural", 8, 8): -VDD if natural[(8, 8)] else VDD})
    found = figures(text)
    assert found["forced_repeats"] == 0
    assert found["state_dependent_cells"] == 1
    assert found["natural_changes"] == 1
    assert found["wake_changes"] == 0


def test_undecided_cell_is_counted():
    text, _ = records(final={("natural", 2, 2): 0.1})
    assert figures(text)["undecided_cells"] == 1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_cell_fails():
    text, _ = records(drop={("complement", 4, 4)})
    with pytest.raises(rewake_post.DataError, match="255 cells"):
        figures(text)


def test_failed_measure_fails():
    text, _ = records(decide={("natural", 0, 1): 1e99})
    with pytest.raises(rewake_post.DataError, match="measure failed"):
        figures(text)


def test_garbled_line_fails():
    text, _ = records()
    with pytest.raises(rewake_post.DataError, match="not understood"):
        figures(text.replace("cell natural 0 0", "cell natural 0 zero", 1))


def test_missing_supply_fails():
    text, _ = records()
    with pytest.raises(rewake_post.DataError, match="no supply"):
        figures("\n".join(line for line in text.splitlines() if not line.startswith("vdd natural")))


def test_missing_events_fail():
    text, _ = records(events={"natural": None})
    with pytest.raises(rewake_post.DataError, match="no events"):
        figures(text)


def test_event_not_found_fails():
    text, _ = records(events={"complement": (230e-9, 1e99, 0.0)})
    with pytest.raises(rewake_post.DataError, match="not found"):
        figures(text)


def test_hold_before_sleep_fails():
    text, _ = records(events={"powerup": (410e-9, 230e-9, 0.0)})
    with pytest.raises(rewake_post.DataError, match="HOLD did not fall"):
        figures(text)


def test_garbled_event_fails():
    text, _ = records()
    with pytest.raises(rewake_post.DataError, match="not understood"):
        figures(text.replace("event natural", "event natural 1e-9", 1))


def test_forced_state_not_held_fails():
    _, natural = records()
    wrong = -VDD if natural[(6, 6)] else VDD
    text, _ = records(held={("natural", 6, 6): wrong})
    with pytest.raises(rewake_post.DataError, match="did not hold"):
        figures(text)


def test_script_fails_without_data(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rewake_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no rewake data" in done.stderr


def test_script_prints_figures(tmp_path):
    text, _ = records()
    (tmp_path / "rewake_data.txt").write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rewake_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "forced_repeats = 0" in done.stdout
    assert "rewake_remanence_mv = 0" in done.stdout


# ------------------------------------------------------------------------------
# Control schedule of the decks
# ------------------------------------------------------------------------------
sys.path.insert(0, str(ROOT / "scripts"))
import gen_rewake  # noqa: E402


def level(expression, awake, erase_on):
    return eval(expression, {}, {"vdd": VDD, "awake": awake, "erase_on": erase_on}) > VDD / 2  # noqa: S307


def line_at(name, cycle, awake, erase_on):
    """Level of one control line through cycle `cycle` of a run."""
    steps = gen_rewake.schedule()[name]
    current = [expression for start, expression in steps if start <= cycle][-1]
    return level(current, awake, erase_on)


@pytest.mark.parametrize("erase_on", [1, 0], ids=["rewake", "rewake_noerase"])
@pytest.mark.parametrize("awake", [1, 0], ids=["forced", "powerup"])
def test_clamp_and_precharge_follow_the_sequence(awake, erase_on):
    for cycle in range(gen_rewake.END):
        clamp, precharge = line_at("blclamp", cycle, awake, erase_on), not line_at("pre_n", cycle, awake, erase_on)
        assert not (clamp and precharge), f"cycle {cycle}: BLCLAMP high with PRE_N low"
        if gen_rewake.DISCHARGE <= cycle <= gen_rewake.RELEASE:
            assert clamp and not precharge, f"cycle {cycle}: bitlines not clamped through the wake"
    release = gen_rewake.RELEASE
    assert not line_at("blclamp", release + 1, awake, erase_on)
    assert line_at("pre_n", release + 1, awake, erase_on)
    assert not line_at("pre_n", release + 2, awake, erase_on)


def test_decks_are_current():
    for erase_on in (True, False):
        name, text = gen_rewake.deck(erase_on)
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, f"benches/{name}.sp is stale"
