# ------------------------------------------------------------------------------
# test_make.py : make recipes fail with their benches
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402
import params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "make"
POST_EXIT = 3

DECK = """\
* stand-in harvest: the supply through a stand-in array core
.subckt array_core a b
* 1 kOhm, half the stand-in extraction's, so the current shows which one ran
rcore a b 1k
.ends array_core
vsupply vdd 0 {vdd}
xcore vdd 0 array_core
.control
op
let core_current = -i(vsupply)
print core_current
.endc
.end
"""

EXTRACTED = """\
* array_core, stand-in extraction
.subckt array_core a b
* 2 kOhm, twice the deck's own array core
rcore a b 2k
.ends array_core
"""

FAILING_POST = f"""\
import sys

print("bit_errors = 0")
print("error: stand-in post script fails", file=sys.stderr)
sys.exit({POST_EXIT})
"""


def write_cases():
    CASES.mkdir(parents=True, exist_ok=True)
    for name, text in (("deck.sp", DECK), ("array_core.spice", EXTRACTED), ("failing_post.py", FAILING_POST)):
        (CASES / name).write_text(text)


def make_harvest(runs):
    """make harvest on the stand-ins; all and pex are taken as built."""
    write_cases()
    command = ["make", "--no-print-directory", "-o", "all", "-o", "pex", "harvest", "CORNER=tt", "SEED=1",
               f"RUNS={runs}", f"HARVEST_DECK={CASES / 'deck.sp'}", f"EXTRACTED={CASES / 'array_core.spice'}",
               f"HARVEST_POST={sys.executable} {CASES / 'failing_post.py'}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, MAKEFLAGS=""))


def test_failing_post_fails_make_harvest(tmp_path):
    # A file where the entropy bench puts its folder stops that bench at once if
    # the recipe ever runs on past the failed post.
    (tmp_path / "entropy").write_text("")
    done = make_harvest(tmp_path)
    assert "bit_errors = 0" in done.stdout
    assert "stand-in post script fails" in done.stderr
    assert done.returncode != 0
    assert f"Error {POST_EXIT}" in done.stderr


def test_hand_run_is_laid_out_as_signoff(tmp_path):
    make_harvest(tmp_path)
    folder = tmp_path / "harvest" / "tt_1"
    header = params.header_from_run(folder)
    assert ".option seed=1" in header and ".temp 27" in header

    run = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    assert "rcore a b 2k" in cells
    assert "rcore" not in run
    # 1.2 V across the stand-in extraction's 2 kOhm, not the deck's own 1 kOhm
    current = kit.values((folder / "run.log").read_text())["core_current"]
    assert abs(current - 0.6e-3) < 1e-9
