# ------------------------------------------------------------------------------
# test_sweeps.py : access sweep, crossings verdicts and entropy attempts
# ------------------------------------------------------------------------------
import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import access_time  # noqa: E402
import crossings  # noqa: E402
import entropy_attempts  # noqa: E402


# ------------------------------------------------------------------------------
# Access sweep
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_shortest_passing_delay_in_any_order(seed):
    points = [(delay, delay >= 140) for delay in range(0, 401, 20)]
    random.Random(seed).shuffle(points)
    assert access_time.shortest_passing(points) == 140


def test_failure_above_a_pass_moves_the_access_time_up():
    points = [(100, True), (120, False), (140, True), (160, True)]
    assert access_time.shortest_passing(points) == 140
    assert access_time.shortest_passing(list(reversed(points))) == 140


def test_longest_delay_failing_gives_no_access_time():
    assert access_time.shortest_passing([(100, True), (200, False)]) is None
    assert access_time.shortest_passing([]) is None


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def test_verdict_bounds():
    assert crossings.verdict(0.3, 0.3, 2.0)
    assert not crossings.verdict(0.29, 0.3, 2.0)
    assert not crossings.verdict(2.01, 0.3, 2.0)
    assert crossings.verdict(-5.0, None, 0)
    assert not crossings.verdict(1.0, None, 0)


def test_missing_or_nan_figure_is_missed():
    assert not crossings.verdict(None, None, 100)
    assert not crossings.verdict(math.nan, None, 100)


def test_every_crossing_differs_from_the_locked_corners():
    locked = [dict(process="ss", vdd=1.08, temp=0, res="wcs", cap="wcs"),
              dict(process="tt", vdd=1.2, temp=27), dict(process="ff", vdd=1.32, temp=85, res="bcs", cap="bcs")]
    for entry in crossings.CROSSINGS.values():
        key = (entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"), entry.get("cap", "typ"))
        assert key not in [(c["process"], c["vdd"], c["temp"], c.get("res", "typ"), c.get("cap", "typ"))
                           for c in locked]


# ------------------------------------------------------------------------------
# Entropy attempts
# ------------------------------------------------------------------------------
def test_feed_variant_changes_both_feeds_only():
    text = entropy_attempts.feed_variant(76.2)
    original = (ROOT / "circuits" / "stack_bias.spice").read_text()
    changed = [(a, b) for a, b in zip(original.splitlines(), text.splitlines()) if a != b]
    assert len(changed) == 2
    assert any("l=76.20u" in new and "l=24.33u" in old for old, new in changed)
    assert any("l=38.12u" in new and "l=12.17u" in old for old, new in changed)


def test_feed_variant_fails_without_the_feeds(monkeypatch):
    monkeypatch.setattr(entropy_attempts, "FEED_LENGTHS_UM", {"xrn": 24.34, "xrp": 12.17})
    with pytest.raises(entropy_attempts.AttemptError):
        entropy_attempts.feed_variant(215)


def test_parse_reads_figures_and_fails_on_missing_or_garbled():
    names = [name for name, _, _ in entropy_attempts.COLUMNS]
    text = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(names))
    found = entropy_attempts.parse(text)
    assert found["ratio"] == 0.5
    with pytest.raises(entropy_attempts.AttemptError):
        entropy_attempts.parse("\n".join(text.splitlines()[1:]))
    with pytest.raises(entropy_attempts.AttemptError):
        entropy_attempts.parse(text.replace("ratio = 0.5", "ratio = nope"))
