# ------------------------------------------------------------------------------
# test_records_entropy.py : known answers of the record estimator
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import records_entropy as re_  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records_entropy"
SCRIPT = ROOT / "model" / "records_entropy.py"


def write_case(name, lines):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    path.write_text("".join(line + "\n" for line in lines))
    return path


def toggling_record(harvests, stuck=None):
    """Every cell toggles from harvest to harvest, except a stuck cell held at 1."""
    lines = ["# every cell toggles" + ("" if stuck is None else f", cell {stuck} stuck at 1")]
    for harvest in range(harvests):
        words = [0xFFFF if harvest % 2 else 0x0000 for _ in range(16)]
        if stuck is not None:
            words[stuck[0]] |= 1 << stuck[1]
        lines.append(" ".join(f"{word:04x}" for word in words))
    return lines


def run_cli(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, check=False)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value.split()[0]
    return result, values


# ------------------------------------------------------------------------------
# Most-common-value estimate
# ------------------------------------------------------------------------------

def test_stuck_stream_has_no_entropy():
    for value in (0, 1):
        estimate = re_.most_common_value(np.full(1000, value, dtype=np.uint8))
        assert estimate.p_upper == 1.0
        assert estimate.min_entropy == 0.0
        assert math.copysign(1.0, estimate.min_entropy) == 1.0


def test_known_proportion_in_both_orders():
    # p_u = 0.6 + 2.576 sqrt(0.6 * 0.4 / 999); L in place of L - 1 moves it by 2e-5
    p_upper = 0.6399271890
    for ones in (600, 400):
        samples = np.zeros(1000, dtype=np.uint8)
        samples[:ones] = 1
        estimate = re_.most_common_value(samples)
        assert estimate.mode_count == 600
        assert estimate.p_upper == pytest.approx(p_upper, abs=1e-9)
        assert estimate.min_entropy == pytest.approx(-math.log2(p_upper), abs=1e-9)


def test_too_few_samples_fail():
    with pytest.raises(re_.EstimateError):
        re_.most_common_value(np.zeros(1, dtype=np.uint8))


# ------------------------------------------------------------------------------
# Cutoffs
# ------------------------------------------------------------------------------

def test_repetition_cutoffs():
    assert re_.rct_cutoff(1.0) == 21
    assert re_.rct_cutoff(0.5) == 41
    for claim in (0.0, -0.5, 1.5, float("nan")):
        with pytest.raises(re_.EstimateError):
            re_.rct_cutoff(claim)
        with pytest.raises(re_.EstimateError):
            re_.apt_cutoff(claim)


def test_proportion_cutoff_for_one_bit_against_exact_tail():
    cutoff = re_.apt_cutoff(1.0)
    count = cutoff - 1

    # With p = 1/2 the tail is an integer sum over 2^1024, compared with 2^-20 exactly.
    def tail_times_two_power(k):
        return sum(math.comb(1024, j) for j in range(k + 1, 1025)) * 2 ** 20

    assert tail_times_two_power(count) <= 2 ** 1024
    assert tail_times_two_power(count - 1) > 2 ** 1024


def test_proportion_cutoff_for_half_bit_against_direct_sum():
    cutoff = re_.apt_cutoff(0.5)
    p = 2 ** -0.5

    def tail(k):
        return sum(math.comb(1024, j) * p ** j * (1 - p) ** (1024 - j) for j in range(k + 1, 1025))

    assert tail(cutoff - 1) <= 2 ** -20 < tail(cutoff - 2)


def test_proportion_cutoff_within_the_window_or_none():
    # 1024 equal samples have probability 2^(-1024 H), above alpha = 2^-20 below H = 20/1024
    for claim in (0.005, 0.019, 0.0195):
        with pytest.raises(re_.EstimateError, match="exceed the window"):
            re_.apt_cutoff(claim)
    for claim in (0.0196, 0.025):
        assert re_.apt_cutoff(claim) <= 1024
    assert re_.apt_cutoff(0.0196) == 1024


# ------------------------------------------------------------------------------
# Health tests over a stream
# ------------------------------------------------------------------------------

def test_planted_run_reaches_repetition_cutoff():
    cutoff = re_.rct_cutoff(1.0)
    for length, failures in ((cutoff, 1), (cutoff - 1, 0), (cutoff + 5, 1)):
        stream = np.tile(np.array([0, 1], dtype=np.uint8), 200)
        stream[102:102 + length] = 0
        stream[102 + length] = 1
        assert re_.run_lengths(stream).max() == length
        assert re_.rct_failures(stream, cutoff) == failures


def test_planted_window_reaches_proportion_cutoff():
    cutoff = re_.apt_cutoff(1.0)
    for matches, failures in ((cutoff, 1), (cutoff - 1, 0)):
        window = np.zeros(1024, dtype=np.uint8)
        window[0] = 1
        window[np.linspace(1, 1023, matches - 1).astype(int)] = 1
        assert window.sum() == matches
        stream = np.concatenate((np.tile(np.array([0, 1], dtype=np.uint8), 512), window))
        assert re_.apt_failures(stream, cutoff) == failures


# ------------------------------------------------------------------------------
# Per-cell split
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stuck", [(0, 0), (2, 5), (15, 15)])
def test_stuck_cell_lands_in_its_own_cell(stuck):
    harvests = 40
    bits = re_.read_bits("\n".join(toggling_record(harvests, stuck)))
    index = stuck[0] * 16 + stuck[1]
    assert re_.serial_stream(bits)[:256].tolist() == [int(i == index) for i in range(256)]

    summary = re_.cell_summary(bits)
    toggling = -math.log2(0.5 + 2.576 * math.sqrt(0.25 / (harvests - 1)))
    assert summary.minimum == 0.0
    assert summary.weakest == stuck
    assert summary.maximum == pytest.approx(toggling, abs=1e-12)
    assert summary.strongest != stuck
    assert summary.mean == pytest.approx(toggling * 255 / 256, abs=1e-12)


def test_cli_counts_stuck_cell_run():
    # The stream runs per pair of harvests are 37, 1 and 218 bits, then 256, so
    # every even harvest adds two failures and every odd one adds one.
    for harvests, cells in ((21, 1), (20, 0)):
        path = write_case(f"stuck_{harvests}.txt", toggling_record(harvests, (2, 5)))
        result, values = run_cli(path, "--claim", "1")
        assert result.returncode == 0, result.stderr
        stream = 2 * ((harvests + 1) // 2) + harvests // 2
        assert values["harvests"] == str(harvests)
        assert values["bits"] == str(256 * harvests)
        assert values["stream_mcv_bits"] == f"{re_.most_common_value(re_.serial_stream(re_.read_bits(path.read_text()))).min_entropy:.6f}"
        assert values["cell_mcv_min_bits"] == "0.000000"
        assert values["rct_cutoff"] == "21"
        assert values["apt_cutoff"] == str(re_.apt_cutoff(1.0))
        assert f"rct_failures = {stream + cells} (stream {stream}, cells {cells})" in result.stdout
        assert "apt_failures = 0 (stream 0, cells 0)" in result.stdout
        assert result.stdout.count("estimate from the record") == 4


def test_cli_default_claim_is_the_cell_mean():
    path = write_case("stuck_one_cell.txt", toggling_record(21, (0, 0)))
    result, values = run_cli(path)
    assert result.returncode == 0
    assert values["claim_bits"] == values["cell_mcv_mean_bits"]
    assert float(values["claim_bits"]) > 0


def test_cli_zero_claim_fails():
    path = write_case("stuck_default_claim.txt", ["0000 " * 15 + "0000"] * 21)
    result, values = run_cli(path)
    assert result.returncode != 0
    assert values["claim_bits"] == "0.000000"
    assert "undefined" in result.stderr
    assert "rct_cutoff" not in values


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------

GOOD = " ".join(["0f0f"] * 16)


@pytest.mark.parametrize("name, line", [
    ("five_digits", " ".join(["0f0f"] * 15 + ["10f0f"])),
    ("fifteen_words", " ".join(["0f0f"] * 15)),
    ("not_hex", " ".join(["zz00"] + ["0f0f"] * 15)),
    ("prefix", " ".join(["0x0f"] + ["0f0f"] * 15)),
    ("double_space", GOOD.replace(" ", "  ", 1)),
])
def test_garbled_line_fails_with_its_number(name, line):
    path = write_case(f"garbled_{name}.txt", ["# header", GOOD, "", line, GOOD])
    with pytest.raises(re_.RecordError, match="line 4"):
        re_.read_bits(path.read_text())
    result, _ = run_cli(path)
    assert result.returncode != 0
    assert "line 4" in result.stderr


def test_empty_and_missing_records_fail():
    path = write_case("comments_only.txt", ["# nothing", ""])
    assert run_cli(path)[0].returncode != 0
    assert run_cli(CASES / "absent.txt")[0].returncode != 0
