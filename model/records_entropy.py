#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records_entropy.py : min-entropy and health-test cutoffs from bit records
# ------------------------------------------------------------------------------
"""Estimators of Recommendation for the Entropy Sources Used for Random Bit
Generation (sections 4.4 and 6.3.1) applied to records of harvests.

A record holds one harvest a line as 16 words of 4 hex digits, row 0 first.
Bit c of word r is the bit of cell (r, c).
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROWS = 16
COLUMNS = 16

Z_UPPER = 2.576              # 99 % upper bound of section 6.3.1
ALPHA = 2.0 ** -20           # false-positive probability of section 4.4
APT_WINDOW_BINARY = 1024     # section 4.4.2 window for binary samples

WORD = re.compile(r"[0-9A-Fa-f]{4}")
LINE = re.compile(r"[0-9A-Fa-f]{4}(?: [0-9A-Fa-f]{4}){%d}" % (ROWS - 1))


class RecordError(ValueError):
    pass


class EstimateError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record reader
# ------------------------------------------------------------------------------

def _diagnose(line, number):
    words = line.split(" ")
    if len(words) != ROWS:
        raise RecordError(f"line {number}: expected {ROWS} words, found {len(words)}")
    for index, word in enumerate(words):
        if not WORD.fullmatch(word):
            raise RecordError(f"line {number}: word {index} ({word!r}) is not 4 hex digits")
    raise RecordError(f"line {number}: not a harvest: {line!r}")


def read_words(text):
    """Words of every harvest as an array (harvests, rows) of uint16."""
    words = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line or line.startswith("#"):
            continue
        if not LINE.fullmatch(line):
            _diagnose(line, number)
        words.append([int(word, 16) for word in line.split(" ")])
    if not words:
        raise RecordError("no harvests in the record")
    return np.array(words, dtype=np.uint16).reshape(-1, ROWS)


def read_bits(text):
    """Bits as an array (harvests, rows, columns) of uint8."""
    words = read_words(text)
    shifts = np.arange(COLUMNS, dtype=np.uint16)
    return ((words[:, :, None] >> shifts) & 1).astype(np.uint8)


def serial_stream(bits):
    """All bits in harvest order, row 0 first, column 0 first within a row."""
    return np.ascontiguousarray(bits).reshape(-1)


def cell_sequences(bits):
    """One sequence over the harvests for each cell, cell index row * 16 + column."""
    return np.ascontiguousarray(bits.reshape(bits.shape[0], -1).T)


# ------------------------------------------------------------------------------
# Most-common-value estimate (section 6.3.1)
# ------------------------------------------------------------------------------

@dataclass
class MostCommonValue:
    length: int
    mode_count: int
    p_hat: float
    p_upper: float
    min_entropy: float


def most_common_value(samples):
    samples = np.asarray(samples)
    length = int(samples.size)
    if length < 2:
        raise EstimateError(f"the most-common-value estimate needs at least 2 samples, got {length}")
    if samples.dtype.kind not in "biu" or samples.min() < 0:
        raise EstimateError("samples must be non-negative integers")

    mode_count = int(np.bincount(samples.reshape(-1)).max())
    p_hat = mode_count / length
    p_upper = min(1.0, p_hat + Z_UPPER * math.sqrt(p_hat * (1.0 - p_hat) / (length - 1)))
    # Report a stuck sequence as 0.0 rather than -0.0.
    entropy = 0.0 if p_upper >= 1.0 else -math.log2(p_upper)
    return MostCommonValue(length, mode_count, p_hat, p_upper, entropy)


@dataclass
class CellSummary:
    mean: float
    minimum: float
    maximum: float
    weakest: tuple
    strongest: tuple
    estimates: np.ndarray


def cell_summary(bits):
    estimates = np.array([most_common_value(sequence).min_entropy for sequence in cell_sequences(bits)])
    weakest = divmod(int(np.argmin(estimates)), COLUMNS)
    strongest = divmod(int(np.argmax(estimates)), COLUMNS)
    return CellSummary(float(estimates.mean()), float(estimates.min()), float(estimates.max()),
                       weakest, strongest, estimates)


# ------------------------------------------------------------------------------
# Health-test cutoffs (section 4.4)
# ------------------------------------------------------------------------------

def _claim(entropy):
    try:
        entropy = float(entropy)
    except (TypeError, ValueError):
        raise EstimateError(f"claimed min-entropy is not a number: {entropy!r}") from None
    if not math.isfinite(entropy) or entropy <= 0.0:
        raise EstimateError(f"cutoffs are undefined for a claimed min-entropy of {entropy} bits; it must be above 0")
    if entropy > 1.0:
        raise EstimateError(f"a binary sample holds at most 1 bit, claimed {entropy}")
    return entropy


def rct_cutoff(entropy, alpha=ALPHA):
    return 1 + math.ceil(-math.log2(alpha) / _claim(entropy))


def _binomial_term(trials, count, log_p, log_q):
    return math.exp(math.log(math.comb(trials, count)) + count * log_p + (trials - count) * log_q)


def apt_cutoff(entropy, window=APT_WINDOW_BINARY, alpha=ALPHA):
    entropy = _claim(entropy)
    probability = 2.0 ** -entropy
    if probability >= 1.0:
        raise EstimateError(f"claimed min-entropy {entropy} rounds to a certain sample")
    log_p = math.log(probability)
    # q from expm1 keeps its digits when the claim is small and p is near 1
    log_q = math.log(-math.expm1(-entropy * math.log(2.0)))

    # Grow the tail from the top, smallest terms first, until it passes alpha.
    tail = 0.0
    for count in range(window, -1, -1):
        tail += _binomial_term(window, count, log_p, log_q)
        if tail > alpha:
            break
    else:
        raise EstimateError(f"no adaptive-proportion cutoff for H = {entropy}, W = {window}")

    # A window of W equal samples is likelier than alpha below about 20 / W bit,
    # and a cutoff of W + 1 could never fail, so such a claim has no test.
    if count == window:
        raise EstimateError(f"claimed min-entropy {entropy} bit is too small for an adaptive-proportion test over "
                            f"{window} samples: all {window} equal is likelier than alpha = {alpha:.3g}, so the "
                            f"cutoff would exceed the window")
    return 1 + count


# ------------------------------------------------------------------------------
# Health tests run over a sequence
# ------------------------------------------------------------------------------

def run_lengths(samples):
    samples = np.asarray(samples).reshape(-1)
    if samples.size == 0:
        return np.zeros(0, dtype=int)
    edges = np.flatnonzero(samples[1:] != samples[:-1]) + 1
    bounds = np.concatenate(([0], edges, [samples.size]))
    return np.diff(bounds)


def rct_failures(samples, cutoff):
    """Runs that reach the cutoff. A run longer than the cutoff counts once."""
    return int(np.count_nonzero(run_lengths(samples) >= cutoff))


def apt_failures(samples, cutoff, window=APT_WINDOW_BINARY):
    """Windows whose first value recurs cutoff times or more, counting it."""
    samples = np.asarray(samples).reshape(-1)
    if samples.size == 0:
        return 0
    # The trailing part window is tested too, because a live test raises its
    # failure as soon as the count reaches the cutoff.
    index = np.arange(samples.size) // window
    first = samples[::window]
    matches = np.bincount(index, weights=(samples == first[index]))
    return int(np.count_nonzero(matches >= cutoff))


# ------------------------------------------------------------------------------
# Record figures
# ------------------------------------------------------------------------------

def estimates(bits):
    stream = serial_stream(bits)
    cells = cell_summary(bits)
    return {
        "harvests": int(bits.shape[0]),
        "bits": int(stream.size),
        "stream_mcv_bits": most_common_value(stream).min_entropy,
        "cell_mcv_mean_bits": cells.mean,
        "cell_mcv_min_bits": cells.minimum,
        "cell_mcv_max_bits": cells.maximum,
        "weakest_cell": cells.weakest,
        "strongest_cell": cells.strongest,
    }


def health(bits, claim):
    """Cutoffs for the claim and their failures over the stream and the cells."""
    rct = rct_cutoff(claim)
    apt = apt_cutoff(claim)
    stream = serial_stream(bits)
    sequences = cell_sequences(bits)
    values = {
        "rct_cutoff": rct,
        "apt_cutoff": apt,
        "rct_failures_stream": rct_failures(stream, rct),
        "rct_failures_cells": sum(rct_failures(sequence, rct) for sequence in sequences),
        "apt_failures_stream": apt_failures(stream, apt),
        "apt_failures_cells": sum(apt_failures(sequence, apt) for sequence in sequences),
    }
    values["rct_failures"] = values["rct_failures_stream"] + values["rct_failures_cells"]
    values["apt_failures"] = values["apt_failures_stream"] + values["apt_failures_cells"]
    return values


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="min-entropy estimates and health-test cutoffs of a bit record")
    parser.add_argument("records", type=Path, help="record of harvests, one line of 16 hex words each")
    parser.add_argument("--claim", type=float, help="claimed min-entropy per bit (default: cell_mcv_mean_bits)")
    arguments = parser.parse_args(argv)

    try:
        text = arguments.records.read_text()
    except OSError as error:
        print(f"error: {arguments.records}: {error.strerror or error}", file=sys.stderr)
        return 1
    try:
        bits = read_bits(text)
        values = estimates(bits)
    except (RecordError, EstimateError) as error:
        print(f"error: {arguments.records}: {error}", file=sys.stderr)
        return 1

    note = "estimate from the record"
    weakest, strongest = values["weakest_cell"], values["strongest_cell"]
    print(f"harvests = {values['harvests']}")
    print(f"bits = {values['bits']}")
    print(f"stream_mcv_bits = {values['stream_mcv_bits']:.6f} ({note})")
    print(f"cell_mcv_mean_bits = {values['cell_mcv_mean_bits']:.6f} ({note})")
    print(f"cell_mcv_min_bits = {values['cell_mcv_min_bits']:.6f} ({note}, row {weakest[0]} column {weakest[1]})")
    print(f"cell_mcv_max_bits = {values['cell_mcv_max_bits']:.6f} ({note}, row {strongest[0]} column {strongest[1]})")
    if arguments.claim is None:
        # Cells stuck by their offset are normal in this source, so the claim is
        # the mean over the cells rather than the weakest cell.
        claim = values["cell_mcv_mean_bits"]
        print(f"claim_bits = {claim:.6f} (cell_mcv_mean_bits, {note})")
    else:
        claim = arguments.claim
        print(f"claim_bits = {claim:.6f} (given by --claim)")

    try:
        tests = health(bits, claim)
    except EstimateError as error:
        print(f"error: {arguments.records}: {error}", file=sys.stderr)
        return 1
    print(f"rct_cutoff = {tests['rct_cutoff']}")
    print(f"apt_cutoff = {tests['apt_cutoff']}")
    for name in ("rct_failures", "apt_failures"):
        print(f"{name} = {tests[name]} (stream {tests[name + '_stream']}, cells {tests[name + '_cells']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
