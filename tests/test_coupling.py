# ------------------------------------------------------------------------------
# test_coupling.py : known answers of the coupling bench
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases" / "coupling"
BENCH = ROOT / "benches" / "coupling.py"
ATTO = 1e-18


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def netlist(name, capacitors, rows=1, columns=2, extra=()):
    """A flat array_core of rows by columns cells with the given capacitors (net, net, aF).

    Every cell gets its four cross-coupled devices, so that a cell's nodes also
    appear outside the capacitors.
    """
    ports = ([f"BL{column}" for column in range(columns)] + [f"BLB{column}" for column in range(columns)]
             + [f"WL{row}" for row in range(rows)] + ["VDDA", "VSS"])
    lines = ["* array_core, written by the coupling tests", ".subckt array_core " + " ".join(ports)]
    for row in range(rows):
        for column in range(columns):
            cell = f"xr{row}c{column}"
            lines += [f"X{cell}a {cell}_qb {cell}_q vssc{row} VSS sg13_lv_nmos w=0.3u l=0.13u",
                      f"X{cell}b {cell}_q {cell}_qb vssc{row} VSS sg13_lv_nmos w=0.3u l=0.13u"]
    for number, (first, second, attofarads) in enumerate(capacitors):
        lines.append(f"Cw{number} {first} {second} {attofarads}e-18")
    lines += list(extra) + [".ends array_core", ""]
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    path.write_text("\n".join(lines))
    return path


def pair_sides(row, column, net_of_q, net_of_qb, attofarads):
    cell = f"xr{row}c{column}"
    return [(f"{cell}_q", net_of_q, attofarads), (f"{cell}_qb", net_of_qb, attofarads)]


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer():
    capacitors = [("xr0c0_q", "xr0c0_qb", 276.7), ("xr0c1_q", "xr0c1_qb", 276.7),
                  *pair_sides(0, 0, "BLB0", "BL0", 56.27), *pair_sides(0, 0, "BL0", "BLB0", 38.97),
                  *pair_sides(0, 1, "BLB1", "BL1", 56.27), *pair_sides(0, 1, "BL1", "BLB1", 38.97),
                  ("xr0c0_q", "vddc0", 374.0), ("xr0c0_qb", "vddc0", 374.0),
                  ("xr0c1_q", "vssc0", 165.0), ("xr0c1_qb", "vssc0", 161.0),
                  ("xr0c1_q", "xr0c0_qb", 2.85), ("WL0", "VSS", 900.0)]
    found = coupling.measure(netlist("known.spice", capacitors), rows=1, columns=2)
    farads, own, other = found["neighbour"]
    assert farads / ATTO == pytest.approx(2.85)
    assert {own, other} == {"xr0c0_qb", "xr0c1_q"}
    difference, cell, of_q, of_qb, farads_q, farads_qb = found["pair"]
    assert difference / ATTO == pytest.approx(4.0)
    assert (cell, of_q, of_qb) == ((0, 1), "vssc0", "vssc0")
    assert (farads_q / ATTO, farads_qb / ATTO) == (pytest.approx(165.0), pytest.approx(161.0))
    assert found["cells"] == 2 and found["capacitors"] == len(capacitors)


def test_scaled_values_and_continuations():
    extra = ["Cw90 xr0c0_q", "+ xr0c1_qb 0.00285f", "Cw91 xr0c1_q net_7_1 3.1A"]
    found = coupling.measure(netlist("scaled.spice", [], extra=extra), rows=1, columns=2)
    assert found["neighbour"][0] / ATTO == pytest.approx(3.1)
    assert found["neighbour"][1:] == ("xr0c1_q", "net_7_1")
    table = coupling.neighbours(coupling.read_netlist(CASES / "scaled.spice")[1])
    assert table["xr0c0_q"]["xr0c1_qb"] / ATTO == pytest.approx(2.85)


def test_shared_nets_are_not_neighbours():
    capacitors = [("xr0c0_q", "vddc0", 40.0), ("xr0c0_qb", "BL1", 30.0), ("xr0c0_q", "WL0", 20.0),
                  ("xr0c0_qb", "VSS", 10.0), ("xr0c0_q", "xr0c1_qb", 0.4)]
    found = coupling.measure(netlist("shared.spice", capacitors), rows=1, columns=2)
    assert found["neighbour"][0] / ATTO == pytest.approx(0.4)


def test_no_neighbour_coupling_reads_zero():
    found = coupling.measure(netlist("apart.spice", pair_sides(0, 0, "BLB0", "BL0", 56.27)), rows=1, columns=2)
    assert found["neighbour"] == (0.0, None, None)
    assert found["pair"][0] == 0.0


# ------------------------------------------------------------------------------
# Worst of several, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("larger", [(0, 0), (0, 1)])
def test_worst_neighbour_coupling_in_both_orders(reverse, larger):
    smaller = (0, 1) if larger == (0, 0) else (0, 0)
    capacitors = [(f"xr{smaller[0]}c{smaller[1]}_q", "net_7_1", 1.5),
                  (f"xr{larger[0]}c{larger[1]}_qb", "net_9_1", 3.0)]
    capacitors = capacitors[::-1] if reverse else capacitors
    found = coupling.measure(netlist("worst_neighbour.spice", capacitors), rows=1, columns=2)
    assert found["neighbour"][0] / ATTO == pytest.approx(3.0)
    assert found["neighbour"][1:] == (f"xr{larger[0]}c{larger[1]}_qb", "net_9_1")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_pair_difference_in_both_orders(reverse):
    # qb is the larger side of the worse cell, so a signed difference would miss it
    capacitors = [("xr0c0_q", "vddc0", 10.0), ("xr0c0_qb", "vddc0", 9.0),
                  ("xr0c1_q", "vssc0", 5.0), ("xr0c1_qb", "vssc0", 7.0)]
    capacitors = capacitors[::-1] if reverse else capacitors
    found = coupling.measure(netlist("worst_pair.spice", capacitors), rows=1, columns=2)
    assert found["pair"][0] / ATTO == pytest.approx(2.0)
    assert found["pair"][1:4] == ((0, 1), "vssc0", "vssc0")


# ------------------------------------------------------------------------------
# Bitlines and split capacitors
# ------------------------------------------------------------------------------

def test_own_bitlines_are_compared_crosswise():
    # a straight comparison would read 56.27 - 38.97 = 17.3 aF here
    capacitors = [*pair_sides(0, 1, "BLB1", "BL1", 56.27), *pair_sides(0, 1, "BL1", "BLB1", 38.97)]
    found = coupling.measure(netlist("crosswise.spice", capacitors), rows=1, columns=2)
    assert found["pair"][0] == pytest.approx(0.0, abs=1e-24)


def test_unequal_crosswise_bitlines_are_found():
    capacitors = [("xr0c1_q", "BLB1", 56.27), ("xr0c1_qb", "BL1", 50.0), *pair_sides(0, 1, "BL1", "BLB1", 38.97)]
    found = coupling.measure(netlist("crosswise_unequal.spice", capacitors), rows=1, columns=2)
    assert found["pair"][0] / ATTO == pytest.approx(6.27)
    assert found["pair"][1:4] == ((0, 1), "blb1", "bl1")


def test_other_columns_bitlines_count_as_themselves():
    capacitors = [("xr0c1_q", "BL0", 3.0), ("xr0c1_qb", "BLB0", 3.0)]
    found = coupling.measure(netlist("other_column.spice", capacitors), rows=1, columns=2)
    assert found["pair"][0] / ATTO == pytest.approx(3.0)
    assert found["pair"][1] == (0, 1)


def test_split_capacitors_are_added():
    capacitors = [("xr0c0_q", "xr0c1_qb", 1.0), ("xr0c1_qb", "xr0c0_q", 1.25), ("xr0c0_q", "xr0c1_qb", 0.6)]
    found = coupling.measure(netlist("split.spice", capacitors), rows=1, columns=2)
    assert found["neighbour"][0] / ATTO == pytest.approx(2.85)
    assert found["capacitors"] == 3


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file_fails():
    with pytest.raises(coupling.CouplingError, match="cannot read"):
        coupling.measure(CASES / "absent.spice", rows=1, columns=2)


def test_netlist_without_cell_nodes_fails():
    path = CASES / "no_cells.spice"
    CASES.mkdir(parents=True, exist_ok=True)
    path.write_text(".subckt array_core BL0 BLB0 VSS\nC0 BL0 BLB0 3.4e-15\nC1 BL0 net_1_2 1e-17\n.ends\n")
    with pytest.raises(coupling.CouplingError, match="no cell node"):
        coupling.measure(path, rows=1, columns=1)


def test_missing_cell_fails():
    with pytest.raises(coupling.CouplingError, match="2 cells lack .* first xr1c0_q"):
        coupling.measure(netlist("short_grid.spice", []), rows=2, columns=2)


@pytest.mark.parametrize("card, words", [
    ("Cw90 xr0c0_q xr0c1_qb 2.85x", "unreadable capacitance"),
    ("Cw90 xr0c0_q 2.85e-18", "two nets and a value"),
    ("Cw90 xr0c0_q xr0c1_qb -2.85e-18", "negative"),
    ("R0 xr0c0_q xr0c0_q_1 12.5", "unexpected card"),
    (".param scale=1", "unexpected card"),
])
def test_garbled_line_fails(card, words):
    with pytest.raises(coupling.CouplingError, match=words):
        coupling.read_netlist(netlist("garbled.spice", [], extra=[card]))


@pytest.mark.parametrize("text, words", [("* nothing\n", "0 subcircuits"),
                                         (".subckt array_core VSS\nC0 xr0c0_q VSS 1e-15\n", "no .ends")])
def test_netlist_without_one_array_fails(text, words):
    path = CASES / "no_array.spice"
    CASES.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    with pytest.raises(coupling.CouplingError, match=words):
        coupling.read_netlist(path)


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def run_bench(path, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(path))
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)


def test_bench_prints_figures_of_the_whole_array(tmp_path):
    capacitors = [cap for row in range(16) for column in range(16)
                  for cap in pair_sides(row, column, f"BLB{column}", f"BL{column}", 56.27)]
    capacitors += [("xr3c7_q", "xr3c6_qb", 2.85), ("xr9c2_qb", "vssc9", 1.5)]
    done = run_bench(netlist("whole.spice", capacitors, rows=16, columns=16), tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "largest neighbour coupling: xr3c6_qb to xr3c7_q" in lines
    assert any(line.split() == ["neighbour_coupling_af", "=", "2.85"] for line in lines)
    assert any(line.split() == ["pair_coupling_difference_af", "=", "2.85"] for line in lines)
    assert any(line.split() == ["cells", "=", "256"] for line in lines)


@pytest.mark.parametrize("name", ["absent.spice", "no_cells.spice"])
def test_bench_exits_non_zero_on_a_bad_netlist(tmp_path, name):
    CASES.mkdir(parents=True, exist_ok=True)
    if name == "no_cells.spice":
        (CASES / name).write_text(".subckt array_core BL0 BLB0 VSS\nC0 BL0 BLB0 3.4e-15\n.ends\n")
    done = run_bench(CASES / name, tmp_path)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "neighbour_coupling_af" not in done.stdout
