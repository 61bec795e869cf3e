# ------------------------------------------------------------------------------
# balance_math.py : offset search arithmetic of the balance bench
# ------------------------------------------------------------------------------
"""Root search, worst-of and neighbour differences of the balance bench.

Each cell carries an injected differential gate offset x (V): the devices
driven by q see q + x/2 and those driven by qb see qb - x/2, so a positive x
pushes q toward one. A run records y = q - qb of every cell from HOLD release
to the end of a read window. The cell's trip point is the x at which y is zero
at the end of the window, and the cell's own offset is minus that x: positive
pushes q toward one.
"""

import math

import numpy as np


class BalanceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

def read_waves(path, names, start, stop):
    """Times and the rows of the named columns of a wrdata file, from start to stop.

    The file must be written with wr_vecnames and wr_singlescale, and must cover
    the whole window; a run that stopped early has no event to read.
    """
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise BalanceError(f"no run output: {error}") from None
    if len(lines) < 3:
        raise BalanceError(f"{path} holds no waveform")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(item) for item in line] for line in lines[1:]])
    except ValueError as error:
        raise BalanceError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise BalanceError(f"{path}: rows do not match the {len(header)} column names")
    if not np.all(np.isfinite(rows)):
        raise BalanceError(f"{path}: a value is not finite")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise BalanceError(f"{path} lacks {len(missing)} columns, first {missing[0]}")

    time = rows[:, 0]
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BalanceError(f"{path} covers {time[0]:.4g} to {time[-1]:.4g} s, not the read window "
                           f"{start:.4g} to {stop:.4g} s")
    window = (time >= start * (1 - 1e-9)) & (time <= stop * (1 + 1e-9))
    columns = [header.index(name.lower()) for name in names]
    return time[window], rows[window][:, columns].T


def splits(waves, count):
    """q - qb of each cell from columns ordered q0, qb0, q1, qb1, ..."""
    if waves.shape[0] != 2 * count:
        raise BalanceError(f"expected {2 * count} node columns, got {waves.shape[0]}")
    return waves[0::2] - waves[1::2]


def decision_time(split, step_ns, decided):
    """First read time (ns after the window opens) at which half the cells have split by decided."""
    split = np.asarray(split, float)
    median = np.median(np.abs(split), axis=0)
    reached = np.nonzero(median >= decided)[0]
    if reached.size == 0:
        raise BalanceError(f"half the cells never split by {decided * 1e3:g} mV in the first run: no decision to read")
    if reached[0] == 0:
        raise BalanceError("half the cells had split before HOLD released them")
    return float(reached[0] * step_ns)


# ------------------------------------------------------------------------------
# Trip point search
# ------------------------------------------------------------------------------

def saturation_of(splits, floor):
    """Level at which q - qb levels off: a little above the largest split seen.
    Too high a level only makes the steps more like plain secant steps."""
    return max(floor, 1.05 * float(np.max(np.abs(splits))))


def unsaturated(split, saturation):
    """q - qb mapped through atanh, so a cell that is already regenerating still
    lies near the line through the trip point; equal to split for small values."""
    ratio = np.clip(np.asarray(split, float) / saturation, -0.999, 0.999)
    return saturation * np.arctanh(ratio)


def secant(x_first, y_first, x_second, y_second, saturation, largest_step):
    """Next injected offset of every cell from two runs, read at the end of the window.

    The line through the two runs (after unsaturated) is followed to zero. Where
    the runs do not bracket zero the step is held, and where the
    line falls the step goes toward zero; largest_step bounds both. Returns (roots, slopes),
    slopes in V of q - qb per V of offset, NaN where the line falls.
    """
    x_first, x_second = np.asarray(x_first, float), np.asarray(x_second, float)
    y_first, y_second = np.asarray(y_first, float), np.asarray(y_second, float)
    if not x_first.shape == x_second.shape == y_first.shape == y_second.shape:
        raise BalanceError("runs of unequal size")
    step = x_second - x_first
    if np.any(np.abs(step) < 1e-9):
        raise BalanceError("two runs share an injected offset, so no slope can be taken")
    if not (np.all(np.isfinite(y_first)) and np.all(np.isfinite(y_second))):
        raise BalanceError("a run holds a value that is not finite")

    low, high = unsaturated(y_first, saturation), unsaturated(y_second, saturation)
    slopes = (high - low) / step
    rising = slopes > 0
    bracketed = np.sign(y_first) != np.sign(y_second)
    with np.errstate(divide="ignore", invalid="ignore"):
        followed = x_second - high / slopes
    # Outside a bracket no step is longer than four times the last one, and a
    # step along a falling line (both runs saturated) is twice the last one.
    reach = np.minimum(largest_step, 4 * np.abs(step))
    held = np.clip(followed, x_second - reach, x_second + reach)
    blind = x_second + np.where(y_second > 0, -1.0, 1.0) * np.minimum(largest_step, 2 * np.abs(step))
    roots = np.where(rising, np.where(bracketed, followed, held), blind)
    return roots, np.where(rising, slopes, np.nan)


def newton(x, y, slopes, saturation):
    """Trip point of each cell from one run, read at the end of the window, and
    slopes known from an earlier pair of runs."""
    x, y, slopes = (np.asarray(value, float) for value in (x, y, slopes))
    if not x.shape == y.shape == slopes.shape:
        raise BalanceError("run and slopes of unequal size")
    bad = ~np.isfinite(slopes) | (slopes <= 0) | ~np.isfinite(y)
    if np.any(bad):
        first = int(np.nonzero(bad)[0][0])
        raise BalanceError(f"cell {first}: no rising slope or no reading to step from")
    return x - unsaturated(y, saturation) / slopes


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def offsets_mv(trip_points):
    """A cell's own offset in mV: minus the injected offset at its trip point."""
    values = np.asarray(trip_points, float)
    if not np.all(np.isfinite(values)):
        raise BalanceError("a trip point is not finite")
    return -1e3 * values


def worst(values):
    """(key, value) of the largest magnitude in a {key: value} map; the first key wins a tie."""
    if not values:
        raise BalanceError("no values to take the worst of")
    best_key, best_value = None, None
    for key, value in values.items():
        if not math.isfinite(value):
            raise BalanceError(f"{key}: value is not finite")
        if best_value is None or abs(value) > abs(best_value):
            best_key, best_value = key, value
    return best_key, best_value


def neighbour_shifts(with_ones, with_zeros):
    """Offset with both neighbours at one minus offset with both at zero, per cell."""
    if set(with_ones) != set(with_zeros):
        raise BalanceError("the two neighbour states hold different cells")
    if not with_ones:
        raise BalanceError("no cells in the neighbour runs")
    return {key: with_ones[key] - with_zeros[key] for key in with_ones}
