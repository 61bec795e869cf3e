# ------------------------------------------------------------------------------
# test_cell_balance.py : q against qb coupling on small netlists
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cell_balance  # noqa: E402

NEIGHBOURS = ["vddc0", "vssc0", "VDDA", "VSS", "WL0", "BL0", "BLB0"]


# ------------------------------------------------------------------------------
# Netlist writing
# ------------------------------------------------------------------------------
def balanced(value="1e-17"):
    """Every neighbour of cell xr0c0 coupled alike to q and qb; BL beside q, BLB beside qb."""
    couplings = {}
    for net in NEIGHBOURS[:5]:
        couplings[("xr0c0_q", net)] = value
        couplings[("xr0c0_qb", net)] = value
    couplings[("xr0c0_q", "BL0")] = value
    couplings[("xr0c0_qb", "BLB0")] = value
    couplings[("xr0c0_q", "BLB0")] = "1e-18"
    couplings[("xr0c0_qb", "BL0")] = "1e-18"
    couplings[("xr0c0_q", "xr0c0_qb")] = "3e-16"
    return couplings


def write_netlist(path, couplings, extra=""):
    lines = ["* small array, extracted by hand",
             ".subckt array_core BL0 BLB0 WL0 VDDA VSS",
             "X0 xr0c0_q xr0c0_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u",
             "X1 xr0c0_q xr0c0_qb vddc0 VDDA sg13_lv_pmos w=0.15u l=0.13u"]
    for number, ((first, second), value) in enumerate(couplings.items()):
        lines.append(f"Cw{number} {first} {second} {value}")
    lines += [extra, ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys, *options):
    status = cell_balance.main([str(path), "--cells", "1", *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured


# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------
def test_balanced_cell_passes(tmp_path, capsys):
    status, figures, _ = run(write_netlist(tmp_path / "a.spice", balanced()), capsys)
    assert status == 0
    assert figures["balance_cells"] == 1
    assert figures["balance_worst_af"] == pytest.approx(0.0)


@pytest.mark.parametrize("node", ["xr0c0_q", "xr0c0_qb"])
@pytest.mark.parametrize("net", ["vddc0", "vssc0", "VDDA", "VSS", "WL0"])
@pytest.mark.parametrize("extra_af, status", [(4.9, 0), (5.1, 1)])
def test_threshold_on_either_node(tmp_path, capsys, node, net, extra_af, status):
    couplings = balanced()
    couplings[(node, net)] = f"{10 + extra_af}a"
    result, figures, captured = run(write_netlist(tmp_path / "a.spice", couplings), capsys)
    assert result == status
    assert figures["balance_worst_af"] == pytest.approx(extra_af, abs=1e-6)
    assert "xr0c0" in captured.out


def test_pair_written_in_either_order(tmp_path, capsys):
    couplings = balanced()
    del couplings[("xr0c0_qb", "vssc0")]
    couplings[("vssc0", "xr0c0_qb")] = "16a"
    couplings[("xr0c0_q", "vssc0")] = "10a"
    status, figures, _ = run(write_netlist(tmp_path / "a.spice", couplings), capsys)
    assert status == 1
    assert figures["balance_worst_af"] == pytest.approx(6.0)


def test_parallel_capacitors_are_summed(tmp_path, capsys):
    couplings = balanced()
    extra = "Cx1 xr0c0_q VSS 3a\nCx2 VSS xr0c0_q 3a"
    status, figures, _ = run(write_netlist(tmp_path / "a.spice", couplings, extra), capsys)
    assert status == 1
    assert figures["balance_worst_af"] == pytest.approx(6.0)


# ------------------------------------------------------------------------------
# Bitlines, taken mirror-wise
# ------------------------------------------------------------------------------
def test_bitlines_compared_mirror_wise(tmp_path, capsys):
    # q to BL equals qb to BLB, although q to BL and qb to BL differ by far
    couplings = balanced("20a")
    status, figures, _ = run(write_netlist(tmp_path / "a.spice", couplings), capsys)
    assert status == 0
    assert figures["balance_worst_af"] == pytest.approx(0.0)


@pytest.mark.parametrize("pair", [("xr0c0_q", "BL0"), ("xr0c0_qb", "BLB0"),
                                  ("xr0c0_q", "BLB0"), ("xr0c0_qb", "BL0")])
def test_bitline_mismatch_fails(tmp_path, capsys, pair):
    couplings = balanced()
    couplings[pair] = "1e-16"
    status, _, captured = run(write_netlist(tmp_path / "a.spice", couplings), capsys)
    assert status == 1
    assert "differ" in captured.err


# ------------------------------------------------------------------------------
# Values and input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["1.2e-17", "12a", "0.012f", "12aF", "1.2E-17"])
def test_value_units(text):
    assert cell_balance.spice_value(text) * 1e18 == pytest.approx(12.0)


@pytest.mark.parametrize("value", ["1.2e-17", "12a", "0.012f"])
def test_units_in_netlist(tmp_path, capsys, value):
    couplings = balanced("0")
    couplings[("xr0c0_q", "WL0")] = value
    status, figures, _ = run(write_netlist(tmp_path / "a.spice", couplings), capsys)
    assert status == 1
    assert figures["balance_worst_af"] == pytest.approx(12.0)


def test_too_few_cells_fails(tmp_path, capsys):
    path = write_netlist(tmp_path / "a.spice", balanced())
    status = cell_balance.main([str(path)])
    assert status == 1
    assert "256 expected" in capsys.readouterr().err


def test_missing_neighbour_net_fails(tmp_path, capsys):
    couplings = {pair: value for pair, value in balanced().items() if "WL0" not in pair}
    path = write_netlist(tmp_path / "a.spice", couplings)
    path.write_text(path.read_text().replace(" WL0", ""))
    status, _, captured = run(path, capsys)
    assert status == 2
    assert "wl0" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    status, _, captured = run(tmp_path / "none.spice", capsys)
    assert status == 2
    assert "not found" in captured.err


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "a.spice"
    path.write_text("")
    status, _, captured = run(path, capsys)
    assert status == 2
    assert "empty" in captured.err


@pytest.mark.parametrize("line", ["Cw9 xr0c0_q VSS twelve", "Cw9 xr0c0_q 12a", "%% xr0c0_q VSS 12a"])
def test_garbled_line_fails(tmp_path, capsys, line):
    path = write_netlist(tmp_path / "a.spice", balanced(), line)
    status, _, captured = run(path, capsys)
    assert status == 2
    assert "a.spice" in captured.err


def test_no_cells_fails(tmp_path, capsys):
    path = tmp_path / "a.spice"
    path.write_text(".subckt array_core A B\nC1 A B 1f\n.ends\n")
    status, figures, _ = run(path, capsys)
    assert status == 1
    assert figures["balance_cells"] == 0
