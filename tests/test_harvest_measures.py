# ------------------------------------------------------------------------------
# test_harvest_measures.py : harvest deck measures on known waveforms
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import gen_harvest  # noqa: E402
import harvest_post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "harvest_measures"
T_HOLD = 5.1e-9
T_FULL = 90e-9


def simulate(name, sources, lines):
    """Run a deck of PWL sources and the given control lines; return its log and data."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "harvest_data.txt").unlink(missing_ok=True)
    deck = [f"* {name}", *sources, ".tran 0.1n 100n", ".control", "set num_threads=1", "run",
            f"let t_hold = {T_HOLD}", f"let t_full = {T_FULL}", "let lastdec = t_hold", *lines,
            ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    data = folder / "harvest_data.txt"
    return done.stdout + done.stderr, data.read_text() if data.exists() else ""


def decision(rail, split):
    lines = ["let split = v(split)", "let rail = v(rail)", *gen_harvest.unset_lines("t_dec"),
             *gen_harvest.decision_lines("rail"),
             'echo "decision $&t_dec $&lastdec" > harvest_data.txt']
    log, data = simulate("decision", [f"vrail rail 0 pwl({rail})", f"vsplit split 0 pwl({split})"], lines)
    words = data.split()
    assert words and words[0] == "decision", log
    return float(words[1]), float(words[2]), log


def test_decision_against_a_rail_that_is_still_rising():
    # The rail rises to 0.6 V from 10 to 60 ns, and the split from 2 mV at 20 ns
    # to 0.6 V at 50 ns. 0.002 + 0.598 (t - 20) / 30 = 0.9 * 0.6 (t - 10) / 50
    # gives t = 31.61 ns, while the split reaches 0.9 of the final rail only at 47.1 ns.
    t_dec, last, _ = decision("0 0 10n 0 60n 0.6 100n 0.6", "0 0 10n 0.002 20n 0.002 50n 0.6 100n 0.6")
    assert t_dec == pytest.approx(31.61e-9, abs=0.05e-9)
    assert last == pytest.approx(t_dec)


def test_decision_is_not_the_rail_charging():
    # A split that only follows half the rail never decides, however far the rail goes.
    t_dec, _, log = decision("0 0 10n 0 60n 0.6 100n 0.6", "0 0 10n 0 60n 0.3 100n 0.3")
    assert t_dec > harvest_post.UNSET
    assert harvest_post.failed_measures(log)


def drive(sources):
    lines = [*gen_harvest.drive_lines()]
    log, data = simulate("drive", sources, ['let lastdec = 60n', *lines])
    return log, data


def test_drive_deviation_known_answer():
    # VDDA sags 40 mV while STACK_P follows with 37 mV, so VDDA - STACK_P moves 3 mV;
    # STACK_N bumps 4.5 mV at 30 ns, the larger of the two; a 20 mV bump after the
    # last decision (70 ns) is outside the window.
    sources = ["vvdda xdut.vdda 0 pwl(0 1.2 20n 1.2 25n 1.16 40n 1.16 45n 1.2)",
               "vstackp xdut.stack_p 0 pwl(0 0.85 20n 0.85 25n 0.813 40n 0.813 45n 0.85)",
               "vstackn xdut.stack_n 0 pwl(0 0.33 28n 0.33 30n 0.3345 32n 0.33 68n 0.33 70n 0.35 72n 0.33)"]
    log, data = drive(sources)
    words = data.split()
    assert words and words[0] == "drive", log
    p_full, n_full, deviation, last = map(float, words[1:])
    assert p_full == pytest.approx(0.35, abs=1e-6)
    assert n_full == pytest.approx(0.33, abs=1e-6)
    assert deviation == pytest.approx(0.0045, abs=1e-5)
    assert last == pytest.approx(60e-9)


def test_drive_without_its_trace_fails():
    sources = ["vvdda xdut.vdda 0 1.2", "vstackn xdut.stack_n 0 0.33"]
    log, data = drive(sources)
    with pytest.raises(harvest_post.RecordError):
        harvest_post._numbers(data.split()[1:], 4, 1)
    assert harvest_post.failed_measures(log)
