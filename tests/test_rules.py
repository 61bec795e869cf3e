# ------------------------------------------------------------------------------
# test_rules.py : LU.b, LU.a and wide-metal spacing on small cases
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import rule_lua  # noqa: E402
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
# LU.a
# ------------------------------------------------------------------------------
def well_tie(x=0.0, y=0.0):
    return [(ACTIV, x, y, x + 1.0, y + 1.0), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def pplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def pplus_beside(distance, width=0.5, side=1):
    """P+ box whose far edge is distance um from well_tie(), right (side 1) or left (-1)."""
    if side > 0:
        return pplus(1.0 + distance - width, 0.0, 1.0 + distance, 1.0)
    return pplus(-distance, 0.0, -distance + width, 1.0)


def well(x1=-25.0, y1=-2.0, x2=26.0, y2=3.0):
    return [(NWELL, x1, y1, x2, y2)]


def lua(tmp_path, capsys, boxes):
    return run_rule(rule_lua, write_gds(tmp_path / "lua.gds", boxes), capsys)


def misses_in(stderr):
    """Boxes of the out-of-reach lines, (x1, y1, x2, y2) in um."""
    boxes = []
    for line in stderr.splitlines():
        if line.startswith("rule_lua: P+ out of reach at"):
            numbers = line.replace("(", " ").replace(")", " ").replace(",", " ").split()
            boxes.append(tuple(float(number) for number in numbers[6:8] + numbers[9:11]))
    return boxes


@pytest.mark.parametrize("distance, status", [(19.9, 0), (20.1, 1)])
def test_lua_threshold(tmp_path, capsys, distance, status):
    result, figures, err = lua(tmp_path, capsys, well() + well_tie() + pplus_beside(distance))
    assert result == status
    assert figures["lua_violations"] == status
    assert figures["lua_ties"] == 1
    assert figures["lua_worst_distance_um"] == pytest.approx(distance, abs=0.003)
    assert figures["lua_worst_x_um"] == pytest.approx(1.0 + distance, abs=0.003)
    assert len(misses_in(err)) == status


@pytest.mark.parametrize("far_first", [True, False])
@pytest.mark.parametrize("far_side", [1, -1])
def test_lua_worst_in_both_orders(tmp_path, capsys, far_first, far_side):
    far = pplus_beside(20.1, side=far_side)
    near = pplus_beside(12.0, side=-far_side)
    areas = far + near if far_first else near + far
    result, figures, err = lua(tmp_path, capsys, well() + well_tie() + areas)
    assert result == 1
    assert figures["lua_violations"] == 1
    assert figures["lua_worst_distance_um"] == pytest.approx(20.1, abs=0.003)
    far_edge = 21.1 if far_side > 0 else -20.1
    assert figures["lua_worst_x_um"] == pytest.approx(far_edge, abs=0.003)
    [(x1, _, x2, _)] = misses_in(err)
    assert min(abs(x1 - far_edge), abs(x2 - far_edge)) < 0.003


def test_lua_worst_point_on_pplus(tmp_path, capsys):
    # two areas at the same distance, above and below the tie
    boxes = well(y1=-5.0, y2=6.0) + well_tie() + pplus(20.6, 3.0, 21.1, 4.0) + pplus(20.6, -3.0, 21.1, -2.0)
    result, figures, err = lua(tmp_path, capsys, boxes)
    assert result == 1
    assert figures["lua_violations"] == 2
    assert figures["lua_worst_distance_um"] == pytest.approx((20.1 ** 2 + 3.0 ** 2) ** 0.5, abs=0.003)
    assert figures["lua_worst_x_um"] == pytest.approx(21.1, abs=0.003)
    assert 2.0 <= abs(figures["lua_worst_y_um"] - 0.5) <= 3.5
    assert len(misses_in(err)) == 2


@pytest.mark.parametrize("far_first", [True, False])
def test_lua_worst_across_wells(tmp_path, capsys, far_first):
    # two separate wells, 12 and 18 um at worst, the far one below or above
    lower, upper = (18.0, 12.0) if far_first else (12.0, 18.0)
    boxes = well() + well_tie() + pplus_beside(lower)
    boxes += well(y1=8.0, y2=13.0) + well_tie(y=10.0) + [
        (layer, x1, y1 + 10.0, x2, y2 + 10.0) for layer, x1, y1, x2, y2 in pplus_beside(upper)
    ]
    result, figures, _ = lua(tmp_path, capsys, boxes)
    assert result == 0
    assert figures["lua_wells"] == 2
    assert figures["lua_worst_distance_um"] == pytest.approx(18.0, abs=0.003)
    assert figures["lua_worst_y_um"] == pytest.approx(0.5 if far_first else 10.5, abs=0.01)


@pytest.mark.parametrize("offset, status", [(14.0, 0), (14.3, 1)])
def test_lua_diagonal_is_euclidean(tmp_path, capsys, offset, status):
    # far corner offset um right of and above the tie corner
    boxes = well(y2=26.0) + well_tie() + pplus(offset + 0.5, offset + 0.5, offset + 1.0, offset + 1.0)
    result, figures, _ = lua(tmp_path, capsys, boxes)
    assert result == status
    assert figures["lua_worst_distance_um"] == pytest.approx(offset * 2 ** 0.5, abs=0.003)
    assert figures["lua_worst_x_um"] == pytest.approx(offset + 1.0, abs=0.003)
    assert figures["lua_worst_y_um"] == pytest.approx(offset + 1.0, abs=0.003)


def test_lua_pplus_outside_well_not_counted(tmp_path, capsys):
    # a P+ area 40 um out and one across the well edge, whose outer part is 30 um out
    boxes = well(x2=16.0) + well_tie() + pplus_beside(10.0)
    boxes += pplus(40.5, 0.0, 41.0, 1.0) + pplus(14.0, 0.0, 31.0, 1.0)
    result, figures, _ = lua(tmp_path, capsys, boxes)
    assert result == 0
    assert figures["lua_pplus_area_um2"] == pytest.approx(0.5 + 2.0, abs=1e-6)
    assert figures["lua_worst_distance_um"] == pytest.approx(15.0, abs=0.003)


@pytest.mark.parametrize("joined, status, worst", [(False, 1, 25.0), (True, 0, 7.0)])
def test_lua_tie_in_other_well(tmp_path, capsys, joined, status, worst):
    # the P+ area is 25 um from the tie of its own well and 7 um from a tie in the well above
    boxes = well(x2=30.0) + well_tie() + pplus_beside(25.0)
    boxes += well(x2=30.0, y1=6.0, y2=11.0) + well_tie(x=25.5, y=7.0)
    if joined:
        boxes += well(x1=24.0, x2=28.0, y1=3.0, y2=6.0)
    result, figures, _ = lua(tmp_path, capsys, boxes)
    assert result == status
    assert figures["lua_ties"] == 2
    assert figures["lua_wells"] == (1 if joined else 2)
    assert figures["lua_worst_distance_um"] == pytest.approx(worst, abs=0.003)


@pytest.mark.parametrize("case", ["no_contact", "contact_beside", "contact_touching", "under_psd", "outside_well"])
def test_lua_tie_must_be_real(tmp_path, capsys, case):
    tie_boxes = well_tie()
    well_boxes = well()
    if case == "no_contact":
        tie_boxes = tie_boxes[:1]
    elif case == "contact_beside":
        tie_boxes = tie_boxes[:1] + [(CONT, 1.5, 0.42, 1.66, 0.58)]
    elif case == "contact_touching":
        tie_boxes = tie_boxes[:1] + [(CONT, 1.0, 0.42, 1.16, 0.58)]
    elif case == "under_psd":
        tie_boxes.append((PSD, -0.2, -0.2, 1.2, 1.2))
    else:
        well_boxes = well(x1=2.0)
    result, figures, err = lua(tmp_path, capsys, well_boxes + tie_boxes + pplus_beside(10.0))
    assert result == 1
    assert figures["lua_ties"] == 0
    assert figures["lua_violations"] >= 1
    assert "from an n-well tie in the same well" in err


def test_lua_part_of_area_out_of_reach(tmp_path, capsys):
    # one long P+ strip, near end at 1 um, far end at 20.1 um
    result, figures, err = lua(tmp_path, capsys, well() + well_tie() + pplus(2.0, 0.0, 21.1, 1.0))
    assert result == 1
    assert figures["lua_violations"] == 1
    assert figures["lua_worst_distance_um"] == pytest.approx(20.1, abs=0.003)
    [(x1, y1, x2, y2)] = misses_in(err)
    assert x1 == pytest.approx(21.0, abs=0.003)
    assert (y1, x2, y2) == (0.0, 21.1, 1.0)


@pytest.mark.parametrize("extra", [[], pplus(40.0, 0.0, 41.0, 1.0)], ids=["tie_only", "pplus_outside"])
def test_lua_no_pplus_in_well(tmp_path, capsys, extra):
    result, figures, err = lua(tmp_path, capsys, well(x2=5.0) + well_tie() + extra)
    assert result == 0
    assert figures["lua_violations"] == 0
    assert figures["lua_pplus_area_um2"] == 0.0
    assert figures["lua_worst_distance_um"] == 0.0
    assert err == ""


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
SCRIPTS = [ROOT / "scripts" / name for name in ("rule_lub.py", "rule_lua.py", "rule_wide_metal.py")]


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


@pytest.mark.parametrize("module", [rule_lub, rule_lua, rule_wide_metal], ids=lambda module: module.__name__)
def test_empty_gds(tmp_path, capsys, module):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert module.main([str(empty), TOP]) == 2
    assert "is empty" in capsys.readouterr().err

    blank = write_gds(tmp_path / "blank.gds", [])
    assert module.main([str(blank), TOP]) == 2
    assert "holds no shapes" in capsys.readouterr().err
