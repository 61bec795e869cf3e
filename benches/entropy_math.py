# ------------------------------------------------------------------------------
# entropy_math.py : min-entropy estimate from offsets and noise
# ------------------------------------------------------------------------------
"""Statistics of the entropy bench, free of any simulator.

A cell with trip offset x (left half's threshold minus the right one's) and
rms differential noise sigma_noise powers up to a one (Q high, the left half's
output) with probability p = Phi(x / sigma_noise). The figures are estimates
from fixed-seed mismatch and small-signal noise.
"""

import math

import numpy as np


class EntropyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Per-cell probability and min-entropy
# ------------------------------------------------------------------------------

def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise EntropyError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise EntropyError(f"{name} is not finite: {value!r}")
    return number


def _noise(sigma_noise):
    sigma_noise = _finite("noise sigma", sigma_noise)
    if sigma_noise <= 0:
        raise EntropyError(f"noise sigma must be positive, got {sigma_noise}")
    return sigma_noise


def phi(z):
    return 0.5 * math.erfc(-z / math.sqrt(2.0))


def p_one(offset, sigma_noise):
    """Probability of a one (Q high) for a cell with the given offset."""
    return phi(_finite("offset", offset) / _noise(sigma_noise))


def min_entropy(offset, sigma_noise):
    """-log2 max(p, 1 - p) of one cell, in bits."""
    z = abs(_finite("offset", offset)) / _noise(sigma_noise)
    # log1p of the small tail keeps far cells accurate where p rounds to 1
    return -math.log1p(-0.5 * math.erfc(z / math.sqrt(2.0))) / math.log(2.0)


# ------------------------------------------------------------------------------
# Offset distribution
# ------------------------------------------------------------------------------

def fit_gaussian(offsets):
    """Mean and sample sigma of a set of offsets."""
    values = np.asarray(list(offsets), dtype=float)
    if values.size < 2:
        raise EntropyError(f"need at least two offsets to fit a Gaussian, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise EntropyError(f"{int(np.sum(~np.isfinite(values)))} offsets are not finite")
    return float(values.mean()), float(values.std(ddof=1))


def mean_min_entropy(mean, sigma_offset, sigma_noise, points=4001, span=10.0):
    """Average of min_entropy over offsets drawn from N(mean, sigma_offset)."""
    mean = _finite("offset mean", mean)
    sigma_offset = _finite("offset sigma", sigma_offset)
    sigma_noise = _noise(sigma_noise)
    if sigma_offset < 0:
        raise EntropyError(f"offset sigma must not be negative, got {sigma_offset}")
    if sigma_offset == 0:
        return min_entropy(mean, sigma_noise)

    # Two grids, one over the Gaussian and one over the noise width at zero
    # offset, so the peak of h is resolved even when sigma_noise << sigma_offset.
    wide = np.linspace(mean - span * sigma_offset, mean + span * sigma_offset, points)
    narrow = np.linspace(-span * sigma_noise, span * sigma_noise, points)
    grid = np.union1d(wide, narrow[(narrow > wide[0]) & (narrow < wide[-1])])

    density = np.exp(-0.5 * ((grid - mean) / sigma_offset) ** 2) / (sigma_offset * math.sqrt(2.0 * math.pi))
    bits = np.array([min_entropy(x, sigma_noise) for x in grid])
    return float(np.trapezoid(density * bits, grid))


def drawn_lower_bound(mean, sigma_offset, sigma_noise, systematic):
    """Lower bound of mean_min_entropy for drawn cells whose systematic offset is at most systematic.

    The sign of the drawn cells' offset is not known against the fitted mean,
    which is itself a sample mean, so the Gaussian is moved both ways and the
    lower figure is kept.
    """
    mean = _finite("offset mean", mean)
    systematic = _finite("systematic offset", systematic)
    if systematic < 0:
        raise EntropyError(f"the systematic offset is a magnitude and must not be negative, got {systematic}")
    return min(mean_min_entropy(mean + systematic, sigma_offset, sigma_noise),
               mean_min_entropy(mean - systematic, sigma_offset, sigma_noise))


# ------------------------------------------------------------------------------
# Decision supply of a powering-up cell
# ------------------------------------------------------------------------------

def _columns(*columns):
    arrays = [np.asarray(a, dtype=float) for a in columns]
    if len({a.size for a in arrays}) != 1 or arrays[0].size < 2:
        raise EntropyError("waveform columns are empty or of unequal length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise EntropyError("waveform holds a value that is not finite")
    return arrays


def _decision_point(margin, rail_name):
    """Index and fraction of the last upward zero crossing of margin, which must end positive."""
    if margin[-1] <= 0:
        raise EntropyError(f"|Q - QB| does not exceed {rail_name} / 2 at the end: the cell did not decide")
    below = np.nonzero(margin <= 0)[0]
    if below.size == 0:
        raise EntropyError(f"|Q - QB| exceeds {rail_name} / 2 from the first time point: no power-up seen")
    index = int(below[-1]) + 1
    return index, margin[index - 1] / (margin[index - 1] - margin[index])


def _at(wave, index, share):
    return float(wave[index - 1] + share * (wave[index] - wave[index - 1]))


def decision_supply(time, vdda, q, qb):
    """VDDA at which |Q - QB| exceeds VDDA / 2 for good, interpolated in time.

    While VDDA is still near zero, nanovolt differences between Q and QB can
    exceed VDDA / 2, so the crossing taken is the last upward one, and the cell
    must still be decided at the end of the waveform.
    """
    time, vdda, q, qb = _columns(time, vdda, q, qb)
    index, share = _decision_point(np.abs(q - qb) - 0.5 * vdda, "VDDA")
    return _at(vdda, index, share)


def decision_supplies(time, vdda, pairs):
    """Decision supply of every (q, qb) pair, in the given order."""
    pairs = list(pairs)
    if not pairs:
        raise EntropyError("no cells to find a decision supply for")
    found = []
    for number, (q, qb) in enumerate(pairs):
        try:
            found.append(decision_supply(time, vdda, q, qb))
        except EntropyError as error:
            raise EntropyError(f"cell {number}: {error}") from None
    return found


def decision_rails(time, vddc, vssc, q, qb):
    """(VDDC, VSSC) of a cell's row at which |Q - QB| exceeds (VDDC - VSSC) / 2 for good.

    The same rule as decision_supply, on the row rails of a cell that decides
    while its rails still move.
    """
    time, vddc, vssc, q, qb = _columns(time, vddc, vssc, q, qb)
    index, share = _decision_point(np.abs(q - qb) - 0.5 * (vddc - vssc), "VDDC - VSSC")
    return _at(vddc, index, share), _at(vssc, index, share)


def median_rails(rails):
    """Median VDDC and median VSSC of a set of (VDDC, VSSC) pairs."""
    rails = np.asarray(list(rails), dtype=float)
    if rails.ndim != 2 or rails.shape[0] == 0 or rails.shape[1] != 2:
        raise EntropyError("no decision rails to take the median of")
    return float(np.median(rails[:, 0])), float(np.median(rails[:, 1]))


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def figure(values, name):
    """One finite value from a {name: value} map of a log."""
    if name not in values:
        raise EntropyError(f"the log has no line '{name} = <number>'")
    return _finite(name, values[name])


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in open(path) if line.strip()]
    if len(lines) < 3:
        raise EntropyError(f"{path} holds no waveform")
    names = lines[0]
    try:
        rows = np.array([[float(item) for item in line] for line in lines[1:]])
    except ValueError as error:
        raise EntropyError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise EntropyError(f"{path}: rows do not match the {len(names)} column names")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}
