# ------------------------------------------------------------------------------
# test_rules.py : LU.b and wide-metal spacing on small drawn cases
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import rule_lub  # noqa: E402
import rule_wide_metal  # noqa: E402

TOP = "case"

ACTIV = (1, 0)
NWELL = (31, 0)
PSD   = (14, 0)
CONT  = (6, 0)
M1    = (8, 0)
M2    = (10, 0)
TM2   = (134, 0)


# ------------------------------------------------------------------------------
# Case writing
# ------------------------------------------------------------------------------
def write_gds(path, boxes, top=TOP):
    """boxes: list of ((layer, datatype), x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_rule(module, path, capsys, top=TOP):
    status = module.main([str(path), top])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def tie(x1=0.0, y1=0.0, x2=1.0, y2=1.0):
    return [
        (ACTIV, x1, y1, x2, y2),
        (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2),
        (CONT, x1 + 0.42, y1 + 0.42, x1 + 0.58, y1 + 0.58),
    ]


def nplus_at(distance, width=0.5):
    """N+ box whose far edge is distance um beyond the right edge of tie()."""
    return [(ACTIV, 1.0 + distance - width, 0.0, 1.0 + distance, 1.0)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("distance, status", [(19.9, 0), (20.1, 1)])
def test_lub_threshold(tmp_path, capsys, distance, status):
    gds = write_gds(tmp_path / "lub.gds", tie() + nplus_at(distance))
    result, figures, _ = run_rule(rule_lub, gds, capsys)
    assert result == status
    assert figures["lub_violations"] == status
    assert figures["lub_worst_distance_um"] == pytest.approx(distance, abs=0.003)


def test_lub_diagonal_is_euclidean(tmp_path, capsys):
    # far corner 14.3 um right and 14.3 um above the tie corner: 20.22 um away
    boxes = tie() + [(ACTIV, 14.8, 14.8, 15.3, 15.3)]
    result, figures, _ = run_rule(rule_lub, write_gds(tmp_path / "lub.gds", boxes), capsys)
    assert result == 1
    assert figures["lub_worst_distance_um"] == pytest.approx(14.3 * 2 ** 0.5, abs=0.003)


def test_lub_nplus_in_nwell_not_counted(tmp_path, capsys):
    boxes = tie() + nplus_at(19.0) + [(ACTIV, 40.0, 0.0, 41.0, 1.0), (NWELL, 39.0, -1.0, 42.0, 2.0)]
    result, figures, _ = run_rule(rule_lub, write_gds(tmp_path / "lub.gds", boxes), capsys)
    assert result == 0
    assert figures["lub_worst_distance_um"] == pytest.approx(19.0, abs=0.003)


def test_lub_part_of_area_out_of_reach(tmp_path, capsys):
    # one long N+ strip, near end at 1 um, far end at 20.1 um
    boxes = tie() + [(ACTIV, 2.0, 0.0, 21.1, 1.0)]
    result, figures, _ = run_rule(rule_lub, write_gds(tmp_path / "lub.gds", boxes), capsys)
    assert result == 1
    assert figures["lub_violations"] == 1


@pytest.mark.parametrize("case", ["no_contact", "in_nwell", "no_psd"])
def test_lub_tie_must_be_real(tmp_path, capsys, case):
    boxes = tie() + nplus_at(10.0)
    if case == "no_contact":
        boxes = [box for box in boxes if box[0] != CONT]
    elif case == "in_nwell":
        boxes.append((NWELL, -1.0, -1.0, 2.0, 2.0))
    else:
        boxes = [box for box in boxes if box[0] != PSD]
    result, figures, _ = run_rule(rule_lub, write_gds(tmp_path / "lub.gds", boxes), capsys)
    assert result == 1
    assert figures["lub_ties"] == 0


def test_lub_no_nplus(tmp_path, capsys):
    result, figures, _ = run_rule(rule_lub, write_gds(tmp_path / "lub.gds", tie()), capsys)
    assert result == 0
    assert figures["lub_violations"] == 0


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def pair_of_lines(layer, wide, space, run, thin=0.2, length=None, wide_below=True):
    """A wide line and a thin neighbour facing it over run um."""
    length = length or run + 4.0
    boxes = [(layer, 0.0, 0.0, length, wide), (layer, 2.0, wide + space, 2.0 + run, wide + space + thin)]
    if not wide_below:
        top = wide + space + thin
        boxes = [(layer, x1, top - y2, x2, top - y1) for layer, x1, y1, x2, y2 in boxes]
    return boxes


def spacing(tmp_path, capsys, boxes):
    return run_rule(rule_wide_metal, write_gds(tmp_path / "metal.gds", boxes), capsys)


@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, status", [(0.21, 1), (0.23, 0)])
def test_metal1_wide(tmp_path, capsys, space, status, wide_below):
    boxes = pair_of_lines(M1, 0.31, space, 1.1, wide_below=wide_below)
    result, figures, _ = spacing(tmp_path, capsys, boxes)
    assert result == status
    assert figures["M1.e_violations"] == status
    assert figures["wide_min_space_um"] == pytest.approx(space, abs=0.0015)
    assert figures["wide_min_space_limit_um"] == 0.22


def test_metal1_short_run_not_counted(tmp_path, capsys):
    result, figures, _ = spacing(tmp_path, capsys, pair_of_lines(M1, 0.31, 0.21, 0.9))
    assert result == 0
    assert figures["wide_violations"] == 0


def test_metal1_vertical_lines(tmp_path, capsys):
    boxes = [(layer, y1, x1, y2, x2) for layer, x1, y1, x2, y2 in pair_of_lines(M1, 0.31, 0.21, 1.1)]
    result, figures, _ = spacing(tmp_path, capsys, boxes)
    assert result == 1
    assert figures["M1.e_violations"] == 1


def test_metal2_narrow_line_not_wide(tmp_path, capsys):
    result, figures, _ = spacing(tmp_path, capsys, pair_of_lines(M2, 0.38, 0.23, 1.1))
    assert result == 0
    assert figures["M2.e_wide_lines"] == 0


@pytest.mark.parametrize("layer", [10, 30, 50, 67])
@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, status", [(0.23, 1), (0.25, 0)])
def test_metal2_to_metal5_wide(tmp_path, capsys, layer, space, status, wide_below):
    boxes = pair_of_lines((layer, 0), 0.40, space, 1.1, wide_below=wide_below)
    result, figures, _ = spacing(tmp_path, capsys, boxes)
    name = {10: "M2", 30: "M3", 50: "M4", 67: "M5"}[layer]
    assert result == status
    assert figures[f"{name}.e_violations"] == status
    assert figures["wide_min_space_limit_um"] == 0.24


@pytest.mark.parametrize("layer, name", [(M1, "M1"), ((50, 0), "M4")])
@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, status", [(0.59, 1), (0.61, 0)])
def test_ten_micron_lines(tmp_path, capsys, layer, name, space, status, wide_below):
    boxes = pair_of_lines(layer, 10.5, space, 11.0, wide_below=wide_below)
    result, figures, _ = spacing(tmp_path, capsys, boxes)
    assert result == status
    assert figures[f"{name}.f_violations"] == status
    assert figures[f"{name}.e_violations"] == 0


def test_ten_micron_short_run(tmp_path, capsys):
    result, figures, _ = spacing(tmp_path, capsys, pair_of_lines(M1, 10.5, 0.59, 9.0))
    assert result == 0
    assert figures["M1.f_violations"] == 0


@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, status", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide(tmp_path, capsys, space, status, wide_below):
    boxes = pair_of_lines(TM2, 5.5, space, 51.0, thin=2.0, wide_below=wide_below)
    result, figures, _ = spacing(tmp_path, capsys, boxes)
    assert result == status
    assert figures["TM2.bR_violations"] == status
    assert figures["wide_min_space_um"] == pytest.approx(space, abs=0.0015)


def test_topmetal2_short_run(tmp_path, capsys):
    boxes = pair_of_lines(TM2, 5.5, 4.9, 49.0, thin=2.0)
    result, figures, _ = spacing(tmp_path, capsys, boxes)
    assert result == 0


def test_comb_fingers_on_wide_spine(tmp_path, capsys):
    # thin fingers 0.21 apart leave a wide spine; their gaps face no wide edge
    boxes = [(M1, 0.0, 0.0, 10.0, 1.0)]
    for finger in range(8):
        x = 0.5 + finger * 0.41
        boxes.append((M1, x, 1.0, x + 0.2, 3.0))
    result, figures, _ = spacing(tmp_path, capsys, boxes)
    assert result == 0
    assert figures["M1.e_wide_lines"] == 1


def test_notch_in_wide_line(tmp_path, capsys):
    # a U whose arms are wide and 0.21 apart over 2 um
    boxes = [(M1, 0.0, 0.0, 0.83, 0.5), (M1, 0.0, 0.5, 0.31, 2.5), (M1, 0.52, 0.5, 0.83, 2.5)]
    result, figures, _ = spacing(tmp_path, capsys, boxes)
    assert result == 1
    assert figures["wide_min_space_um"] == pytest.approx(0.21, abs=0.0015)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
SCRIPTS = [ROOT / "scripts" / "rule_lub.py", ROOT / "scripts" / "rule_wide_metal.py"]


def run_script(script, path, top=TOP):
    return subprocess.run([sys.executable, str(script), str(path), top], capture_output=True, text=True)


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_missing_gds(tmp_path, script):
    result = run_script(script, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "not found" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_garbled_gds(tmp_path, script):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_script(script, path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_missing_top_cell(tmp_path, script):
    path = write_gds(tmp_path / "other.gds", tie(), top="other")
    result = run_script(script, path)
    assert result.returncode == 2
    assert "top cell case not in" in result.stderr


@pytest.mark.parametrize("module", [rule_lub, rule_wide_metal], ids=["rule_lub", "rule_wide_metal"])
def test_empty_gds(tmp_path, capsys, module):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert module.main([str(empty), TOP]) == 2
    assert "is empty" in capsys.readouterr().err

    blank = write_gds(tmp_path / "blank.gds", [])
    assert module.main([str(blank), TOP]) == 2
    assert "holds no shapes" in capsys.readouterr().err
