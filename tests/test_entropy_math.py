# ------------------------------------------------------------------------------
# test_entropy_math.py : known answers of the entropy statistics
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import entropy  # noqa: E402
import entropy_math as em  # noqa: E402
import kit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "entropy"


# ------------------------------------------------------------------------------
# Per-cell probability
# ------------------------------------------------------------------------------

def test_positive_offset_favours_one():
    # Phi(1) = 0.841345; a swapped sign would give 0.158655
    assert em.p_one(2e-3, 2e-3) == pytest.approx(0.8413447, abs=1e-6)
    assert em.p_one(-2e-3, 2e-3) == pytest.approx(0.1586553, abs=1e-6)


def test_min_entropy_of_one_cell():
    assert em.min_entropy(0.0, 1e-3) == 1.0
    assert em.min_entropy(1e-3, 1e-3) == pytest.approx(-math.log2(0.8413447), abs=1e-6)
    assert em.min_entropy(-1e-3, 1e-3) == em.min_entropy(1e-3, 1e-3)


# ------------------------------------------------------------------------------
# Average over the offset distribution
# ------------------------------------------------------------------------------

def test_zero_offsets_give_one_bit():
    mean, sigma = em.fit_gaussian([0.0] * 256)
    for noise in (1e-6, 1e-3, 1.0):
        assert em.mean_min_entropy(mean, sigma, noise) == 1.0


def test_equal_sigmas_against_uniform_integral():
    # With sigma_offset = sigma_noise and zero mean, p = Phi(z) with z standard
    # normal, so p is uniform on (0, 1) and the figure is 2 * int_0.5^1 -log2(u) du.
    # Here that integral is taken by the midpoint rule in u, not in offset.
    u = (np.arange(200000) + 0.5) / 200000 * 0.5 + 0.5
    expected = 2 * np.mean(-np.log2(u)) * 0.5
    assert expected == pytest.approx((1 - math.log(2)) / math.log(2), abs=1e-6)
    assert em.mean_min_entropy(0.0, 4e-3, 4e-3) == pytest.approx(expected, abs=1e-3)


def test_wider_offsets_lower_the_figure():
    narrow = em.mean_min_entropy(0.0, 4e-3, 4e-3)
    wide = em.mean_min_entropy(0.0, 8e-3, 4e-3)
    assert wide < 0.6 * narrow
    assert wide == pytest.approx(em.mean_min_entropy(0.0, 2e-3, 1e-3), rel=1e-6)


def test_mean_sign_does_not_matter():
    plus = em.mean_min_entropy(3e-3, 5e-3, 2e-3)
    minus = em.mean_min_entropy(-3e-3, 5e-3, 2e-3)
    assert plus == pytest.approx(minus, rel=1e-9)
    assert plus < em.mean_min_entropy(0.0, 5e-3, 2e-3)


@pytest.mark.parametrize("mean", [1e-3, -1e-3])
def test_drawn_bound_lies_below_the_schematic_estimate(mean):
    schematic = em.mean_min_entropy(mean, 4e-3, 2e-3)
    bound = em.drawn_lower_bound(mean, 4e-3, 2e-3, 1e-3)
    # moved away from zero, to 2 mV from the centre; adding a systematic offset of
    # the other sign would land on zero and read above the schematic estimate
    assert bound == pytest.approx(em.mean_min_entropy(2e-3, 4e-3, 2e-3), rel=1e-9)
    assert bound < 0.95 * schematic
    assert em.mean_min_entropy(0.0, 4e-3, 2e-3) > schematic


def test_drawn_bound_without_a_systematic_offset():
    schematic = em.mean_min_entropy(0.4e-3, 17e-3, 3.3e-3)
    assert em.drawn_lower_bound(0.4e-3, 17e-3, 3.3e-3, 0.0) == schematic
    assert em.drawn_lower_bound(0.4e-3, 17e-3, 3.3e-3, 0.33e-3) < schematic


@pytest.mark.parametrize("systematic, words", [(float("nan"), "systematic"), (-0.3e-3, "magnitude")])
def test_drawn_bound_rejects_bad_offsets(systematic, words):
    with pytest.raises(em.EntropyError, match=words):
        em.drawn_lower_bound(0.0, 17e-3, 3.3e-3, systematic)


def test_noise_far_below_offsets_is_resolved():
    # For sigma_noise << sigma_offset the figure tends to
    # sigma_noise / sigma_offset * sqrt(2 / pi) * int_0^inf -log2(Phi(z)) dz.
    z = np.linspace(0, 12, 240001)
    tail = np.trapezoid([-math.log2(em.phi(value)) for value in z], z)
    expected = 1e-6 / 10e-3 * math.sqrt(2 / math.pi) * tail
    assert em.mean_min_entropy(0.0, 10e-3, 1e-6) == pytest.approx(expected, rel=1e-3)


# ------------------------------------------------------------------------------
# Gaussian fit
# ------------------------------------------------------------------------------

def test_fit_of_known_sample():
    sample = np.random.default_rng(7).normal(2e-3, 15e-3, 20000)
    mean, sigma = em.fit_gaussian(sample)
    assert mean == pytest.approx(2e-3, abs=0.5e-3)
    assert sigma == pytest.approx(15e-3, rel=0.03)


@pytest.mark.parametrize("offsets, words", [([], "at least two"), ([1e-3], "at least two"),
                                             ([1e-3, float("nan"), 2e-3], "not finite")])
def test_fit_rejects_bad_sets(offsets, words):
    with pytest.raises(em.EntropyError, match=words):
        em.fit_gaussian(offsets)


@pytest.mark.parametrize("arguments", [(float("nan"), 1e-3, 1e-3), (0.0, float("inf"), 1e-3),
                                       (0.0, 1e-3, 0.0), (0.0, -1e-3, 1e-3), (0.0, 1e-3, None)])
def test_entropy_rejects_bad_inputs(arguments):
    with pytest.raises(em.EntropyError):
        em.mean_min_entropy(*arguments)


# ------------------------------------------------------------------------------
# Decision supply
# ------------------------------------------------------------------------------

def ramp_cell(time, vdda, decided_at, to_one):
    """Q and QB that sit together at VDDA / 4 and split at decided_at."""
    common = vdda / 4
    split = np.clip((time - decided_at) / 1e-9, 0, 1)
    high = common + split * (vdda - common)
    low = common * (1 - split)
    return (high, low) if to_one else (low, high)


def ramp():
    time = np.linspace(0, 60e-9, 6001)
    vdda = np.clip(time / 30e-9, 0, 1) * 1.2
    return time, vdda


def crossing_supply(time, vdda, decided_at):
    # |Q - QB| = split * VDDA crosses VDDA / 2 half a nanosecond after the split
    return float(np.interp(decided_at + 0.5e-9, time, vdda))


@pytest.mark.parametrize("order", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_decision_supply_per_cell(order):
    time, vdda = ramp()
    pairs = [ramp_cell(time, vdda, moment, to_one=index == 0) for index, moment in enumerate(order)]
    found = em.decision_supplies(time, vdda, pairs)
    expected = [crossing_supply(time, vdda, moment) for moment in order]
    assert found == pytest.approx(expected, abs=2e-3)
    assert found[0] != pytest.approx(found[1], abs=0.1)
    assert (found[0] < found[1]) == (order[0] < order[1])


def test_decision_ignores_glitch_near_zero_supply():
    time, vdda = ramp()
    q, qb = ramp_cell(time, vdda, 15e-9, to_one=False)
    q = q.copy()
    q[1:5] += 1e-3
    assert em.decision_supply(time, vdda, q, qb) == pytest.approx(crossing_supply(time, vdda, 15e-9), abs=2e-3)


def test_undecided_cell_raises():
    time, vdda = ramp()
    common = vdda / 4
    with pytest.raises(em.EntropyError, match="did not decide"):
        em.decision_supplies(time, vdda, [ramp_cell(time, vdda, 10e-9, True), (common, common + 1e-3)])


def test_garbled_waveforms_raise():
    time, vdda = ramp()
    q, qb = ramp_cell(time, vdda, 10e-9, True)
    with pytest.raises(em.EntropyError, match="unequal"):
        em.decision_supply(time, vdda, q[:-1], qb)
    broken = q.copy()
    broken[100] = float("nan")
    with pytest.raises(em.EntropyError, match="not finite"):
        em.decision_supply(time, vdda, broken, qb)
    with pytest.raises(em.EntropyError, match="no cells"):
        em.decision_supplies(time, vdda, [])


# ------------------------------------------------------------------------------
# Decision rails of the waking array
# ------------------------------------------------------------------------------

def rising_rails():
    time = np.linspace(0, 200e-9, 20001)
    vddc = np.clip(time / 100e-9, 0, 1) * 1.2
    vssc = 0.02 + 0.3 * time / 1e-6
    return time, vddc, vssc


def splitting_cell(time, vddc, vssc, decided_at, to_one):
    """Q and QB that sit together mid-rail and reach the rails 1 ns after decided_at."""
    middle = (vddc + vssc) / 2
    split = np.clip((time - decided_at) / 1e-9, 0, 1)
    high = middle + split * (vddc - middle)
    low = middle - split * (middle - vssc)
    return (high, low) if to_one else (low, high)


@pytest.mark.parametrize("to_one", [True, False])
def test_decision_rails_at_half_the_row_rail(to_one):
    time, vddc, vssc = rising_rails()
    q, qb = splitting_cell(time, vddc, vssc, 40e-9, to_one)
    # the split reaches half the rail half a nanosecond after it starts
    expected = (float(np.interp(40.5e-9, time, vddc)), float(np.interp(40.5e-9, time, vssc)))
    assert em.decision_rails(time, vddc, vssc, q, qb) == pytest.approx(expected, abs=1e-3)
    assert expected[0] == pytest.approx(0.486, abs=1e-3) and expected[1] == pytest.approx(0.0322, abs=1e-4)


def test_decision_rails_ignore_glitch_near_zero_rail():
    time, vddc, vssc = rising_rails()
    vssc = np.zeros_like(time)
    q, qb = splitting_cell(time, vddc, vssc, 60e-9, True)
    q = q.copy()
    q[1:5] += 1e-3
    assert em.decision_rails(time, vddc, vssc, q, qb)[0] == pytest.approx(float(np.interp(60.5e-9, time, vddc)),
                                                                          abs=1e-3)


def test_undecided_cell_has_no_decision_rails():
    time, vddc, vssc = rising_rails()
    middle = (vddc + vssc) / 2
    with pytest.raises(em.EntropyError, match="VDDC - VSSC"):
        em.decision_rails(time, vddc, vssc, middle + 1e-3, middle)


def test_median_rails():
    assert em.median_rails([(0.6, 0.05), (0.7, 0.02), (0.65, 0.09)]) == (0.65, 0.05)
    with pytest.raises(em.EntropyError):
        em.median_rails([])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_setup(tmp_path):
    return {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "vdd": 1.2, "corner": "tt", "seed": "1"}


def test_operating_deck_judges_the_same_halves_at_the_decision_rails(tmp_path):
    deck = entropy.operating_deck(deck_setup(tmp_path), 0.75, (0.645, 0.076))
    assert "vdecp   vddd   0 0.645000" in deck and "vdecn   vssd   0 0.076000" in deck
    # the settled figures come first, with the links open
    settled = deck.split(".control")[1].split("alter vfull dc = 0")[0]
    assert "let ns_8_8 = v(nl8_8) - v(nr8_8)" in settled and "alter rlink" not in settled
    assert len(re.findall(r"(?m)^rlink[pn]\d+ \S+ \S+ 1e12$", deck)) == 32
    control = deck.split(".control")[1]
    last = control.split("alter vfull dc = 0")[1]
    assert len(re.findall(r"(?m)^alter rlink[pn]\d+ = 1e-3$", last)) == 32
    assert last.count("\nop\n") == 1
    # the offsets at the decision rails come from the halves of the settled figures
    assert "let nd_8_8 = v(nl8_8) - v(nr8_8)" in last
    assert "noise v(nl8_8, nr8_8) vnoise" in last
    assert len(re.findall(r"(?m)^let nd_\d+_\d+ ", last)) == 256


def test_wake_deck_releases_hold_on_the_whole_array(tmp_path):
    deck = entropy.wake_deck(deck_setup(tmp_path))
    assert re.search(r"(?m)^vhold\s+hold\s+0 pwl\(0 \{vdd\} 2\.0n \{vdd\} 2\.100n 0\)$", deck)
    assert len(re.findall(r"(?m)^xstack\d+ vddc\d+ vssc\d+ sp sn hold vdda 0 row_stack$", deck)) == 16
    assert len(re.findall(r"(?m)^xwell\d+ vddc\d+ 0 ddnwpsub ", deck)) == 16
    assert len(re.findall(r"(?m)^xn\d+_\d+ bl bl wl vddc\d+ vssc\d+ vdda 0 ns_cell$", deck)) == 256
    assert re.search(r"(?mi)^\.subckt ns_cell ", deck)
    assert "tran 200p 402.0n" in deck
    written = re.search(r"(?m)^wrdata wake\.txt (.*)$", deck).group(1).split()
    assert written == entropy.wake_columns()[1:]


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def write_case(name, text):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path


def test_figures_from_a_log():
    log = write_case("good.log", "No. of Data Rows : 1\nns_0_0 = -1.25e-02\nns_noise = 3.3e-03\n").read_text()
    values = kit.values(log)
    assert em.figure(values, "ns_0_0") == -1.25e-02
    assert em.figure(values, "ns_noise") == 3.3e-03


def test_log_without_the_line_raises():
    log = write_case("no_noise.log", "ns_0_0 = -1.25e-02\nError: noise analysis failed\n").read_text()
    with pytest.raises(em.EntropyError, match="ns_noise"):
        em.figure(kit.values(log), "ns_noise")


def test_garbled_value_raises():
    with pytest.raises(em.EntropyError, match="not finite"):
        em.figure({"ns_noise": float("nan")}, "ns_noise")


def test_waveform_table_round_trip():
    time, vdda = ramp()
    q, qb = ramp_cell(time, vdda, 12e-9, True)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(time, vdda, q, qb))
    path = write_case("power_up.txt", " time v(vdda) v(x0.q) v(x0.qb)\n" + rows + "\n")
    table = em.read_table(path)
    assert em.decision_supply(table["time"], table["v(vdda)"], table["v(x0.q)"], table["v(x0.qb)"]) == \
        pytest.approx(crossing_supply(time, vdda, 12e-9), abs=2e-3)


@pytest.mark.parametrize("text, words", [("", "no waveform"), (" time v(vdda)\n0 0\n1 x\n", "unreadable"),
                                         (" time v(vdda)\n0 0 0\n1 1 1\n", "do not match")])
def test_garbled_table_raises(text, words):
    path = write_case("garbled.txt", text)
    with pytest.raises(em.EntropyError, match=words):
        em.read_table(path)


# ------------------------------------------------------------------------------
# Offsets table of the drawn array
# ------------------------------------------------------------------------------

def test_systematic_bound_from_the_table():
    path = write_case("balance_offsets.toml",
                      '[tt]\nlargest_offset_mv = -0.26\nlargest_shift_mv = 0.07\ncell = "xr3c7"\n\n'
                      '[fast_hot]\nlargest_offset_mv = 0.19\nlargest_shift_mv = -0.44\n\n'
                      '[slow_cold]\nlargest_offset_mv = -0.33\n')
    assert entropy.systematic_bound("tt", path) == pytest.approx(0.33e-3)
    assert entropy.systematic_bound("fast_hot", path) == pytest.approx(0.63e-3)
    with pytest.raises(em.EntropyError, match="no largest_shift_mv for corner slow_cold"):
        entropy.systematic_bound("slow_cold", path)
    with pytest.raises(em.EntropyError, match="no largest_offset_mv for corner typical"):
        entropy.systematic_bound("typical", path)


@pytest.mark.parametrize("text, words", [("[tt\nlargest_offset_mv = 1\n", "cannot read"),
                                         ('[tt]\nlargest_offset_mv = "nan"\nlargest_shift_mv = 0.1\n',
                                          "not a number|not finite")])
def test_garbled_offsets_table_fails(text, words):
    path = write_case("garbled_offsets.toml", text)
    with pytest.raises(em.EntropyError, match=words):
        entropy.systematic_bound("tt", path)
    with pytest.raises(em.EntropyError, match="cannot read"):
        entropy.systematic_bound("tt", CASES / "absent.toml")
