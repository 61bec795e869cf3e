# ------------------------------------------------------------------------------
# test_balance.py : trip-point search and figures of the balance bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import balance  # noqa: E402
import balance_math as bm  # noqa: E402
import entropy  # noqa: E402

CASES = ROOT / "tests" / "cases" / "balance"
GAIN = 30.0
SATURATION = 1.0


def end_of_window(trips, injected):
    """q - qb at the end of the window of cells that grow as tanh of GAIN * (x - trip)."""
    return SATURATION * np.tanh(GAIN * (np.asarray(injected) - np.asarray(trips)) / SATURATION)


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------

def test_secant_finds_known_trip_points():
    trips = np.array([0.3e-3, -0.7e-3])
    first, second = np.zeros(2), np.full(2, 0.5e-3)
    roots, slopes = bm.secant(first, end_of_window(trips, first), second, end_of_window(trips, second),
                              SATURATION, 0.02)
    assert roots == pytest.approx(trips, abs=1e-12)
    assert slopes == pytest.approx([GAIN, GAIN])


def test_secant_sees_through_saturation():
    # runs 4.5 mV below and 25.5 mV above the trip point: the far one has
    # saturated, so a plain line through the two misses by about 0.7 mV
    trips = np.array([14.5e-3])
    first, second = np.full(1, 10e-3), np.full(1, 40e-3)
    low, high = end_of_window(trips, first), end_of_window(trips, second)
    roots, _ = bm.secant(first, low, second, high, SATURATION, 0.02)
    assert roots == pytest.approx(trips, abs=1e-9)
    plain = second - high * (second - first) / (high - low)
    assert abs(plain[0] - trips[0]) > 0.5e-3


def test_trip_point_becomes_offset_of_opposite_sign():
    # a cell that needs +14 mV toward one to balance leans 14 mV toward zero
    assert bm.offsets_mv([14e-3, -2e-3]) == pytest.approx([-14.0, 2.0])


def test_secant_with_a_swapped_sign_steps_toward_zero_without_a_slope():
    trips = np.array([2e-3, 2e-3])
    first, second = np.zeros(2), np.array([5e-3, 1e-3])
    roots, slopes = bm.secant(first, -end_of_window(trips, first), second, -end_of_window(trips, second),
                              SATURATION, 0.02)
    assert np.all(np.isnan(slopes))
    # q - qb is negative at 5 mV and positive at 1 mV; each steps toward zero by twice the last step
    assert roots == pytest.approx([15e-3, -1e-3])
    with pytest.raises(bm.BalanceError, match="no rising slope"):
        bm.newton(second, -end_of_window(trips, second), slopes, SATURATION)


def test_unbracketed_step_is_held():
    trips = np.array([40e-3, -40e-3])
    first, second = np.zeros(2), np.full(2, 1e-3)
    roots, _ = bm.secant(first, end_of_window(trips, first), second, end_of_window(trips, second), SATURATION, 0.02)
    # held to four times the last step of 1 mV
    assert roots == pytest.approx([5e-3, -3e-3])


def test_saturation_level_follows_the_largest_split():
    assert bm.saturation_of(np.array([[0.2, -0.6], [0.1, 0.3]]), 0.1) == pytest.approx(0.63)
    assert bm.saturation_of(np.array([[0.01, -0.02]]), 0.1) == pytest.approx(0.1)


def test_newton_with_known_slopes():
    trips = np.array([1.5e-3, -0.5e-3])
    injected = np.array([1.0e-3, 0.0])
    roots = bm.newton(injected, end_of_window(trips, injected), np.full(2, GAIN), SATURATION)
    assert roots == pytest.approx(trips, abs=1e-12)
    doubled = bm.newton(injected, end_of_window(trips, injected), np.full(2, 2 * GAIN), SATURATION)
    assert doubled != pytest.approx(trips, abs=1e-5)


@pytest.mark.parametrize("slope, reading", [(np.nan, 0.01), (GAIN, np.nan), (-GAIN, 0.01)])
def test_newton_without_a_slope_or_reading_fails(slope, reading):
    with pytest.raises(bm.BalanceError, match="no rising slope"):
        bm.newton(np.zeros(1), np.array([reading]), np.array([slope]), SATURATION)


def test_secant_rejects_equal_offsets_and_bad_values():
    with pytest.raises(bm.BalanceError, match="share"):
        bm.secant(np.zeros(1), np.zeros(1), np.zeros(1), np.ones(1), SATURATION, 0.02)
    with pytest.raises(bm.BalanceError, match="not finite"):
        bm.secant(np.zeros(1), np.zeros(1), np.ones(1), np.full(1, np.nan), SATURATION, 0.02)


def test_decision_time_of_half_the_cells():
    ramp = np.linspace(0.0, 0.6, 13)
    split = np.vstack([ramp, -ramp, 0.5 * ramp, 2 * ramp])
    # the median of |y| is the ramp itself, which reaches 0.3 V at column 6
    assert bm.decision_time(split, 0.5, 0.3) == pytest.approx(3.0)
    assert bm.decision_time(split[::-1], 0.5, 0.3) == pytest.approx(3.0)
    assert bm.decision_time(split, 0.5, 0.15) == pytest.approx(1.5)


def test_decision_time_without_a_decision_fails():
    with pytest.raises(bm.BalanceError, match="never split"):
        bm.decision_time(np.full((4, 10), 0.01), 0.5, 0.3)
    with pytest.raises(bm.BalanceError, match="before HOLD"):
        bm.decision_time(np.full((4, 10), 0.5), 0.5, 0.3)


# ------------------------------------------------------------------------------
# Worst-of and neighbour shifts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"a": 1.0, "b": -3.0, "c": 2.5}, {"c": 2.5, "b": -3.0, "a": 1.0}])
def test_worst_offset_in_both_orders(values):
    assert bm.worst(values) == ("b", -3.0)


@pytest.mark.parametrize("values", [{"a": 0.2, "b": 0.7}, {"b": 0.7, "a": 0.2}])
def test_worst_of_unequal_positive_values(values):
    assert bm.worst(values) == ("b", 0.7)


def test_neighbour_shifts_are_ones_minus_zeros():
    shifts = bm.neighbour_shifts({(0, 1): -13.0, (0, 3): -14.0}, {(0, 1): -14.4, (0, 3): -13.8})
    assert shifts[(0, 1)] == pytest.approx(1.4)
    assert shifts[(0, 3)] == pytest.approx(-0.2)
    assert bm.worst(shifts) == ((0, 1), pytest.approx(1.4))
    reversed_order = dict(reversed(list(shifts.items())))
    assert bm.worst(reversed_order) == ((0, 1), pytest.approx(1.4))


@pytest.mark.parametrize("ones, zeros, words", [({(0, 1): 1.0}, {(0, 3): 1.0}, "different cells"),
                                                ({}, {}, "no cells")])
def test_neighbour_shifts_need_the_same_cells(ones, zeros, words):
    with pytest.raises(bm.BalanceError, match=words):
        bm.neighbour_shifts(ones, zeros)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(bm.BalanceError, match="no values"):
        bm.worst({})
    with pytest.raises(bm.BalanceError, match="not finite"):
        bm.worst({"a": float("nan")})


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

NAMES = ["v(q_r0c0)", "v(qb_r0c0)"]


def write_waves(path, stop=20e-9, extra=""):
    time = np.arange(0, stop + 1e-12, 0.5e-9)
    rows = [f"{t:.9e} {0.3 + 1e6 * t:.9e} {0.3 - 1e6 * t:.9e}" for t in time]
    path.write_text(" time " + " ".join(NAMES) + "\n" + "\n".join(rows) + "\n" + extra)
    return path


def test_waves_round_trip(tmp_path):
    time, columns = bm.read_waves(write_waves(tmp_path / "waves.txt"), NAMES, 10e-9, 20e-9)
    assert time[0] == pytest.approx(10e-9) and time[-1] == pytest.approx(20e-9)
    split = bm.splits(columns, 1)
    assert split[0] == pytest.approx(2e6 * time)


@pytest.mark.parametrize("case, words", [
    ("missing", "no run output"),
    ("short", "not the read window"),
    ("garbled", "unreadable"),
    ("column", "lacks"),
    ("empty", "no waveform"),
])
def test_bad_run_output_fails(tmp_path, case, words):
    path = tmp_path / "waves.txt"
    names = NAMES
    if case == "short":
        write_waves(path, stop=15e-9)
    elif case == "garbled":
        write_waves(path, extra="2.05e-08 0.3 x\n")
    elif case == "column":
        write_waves(path)
        names = NAMES + ["v(q_r0c1)"]
    elif case == "empty":
        path.write_text("")
    with pytest.raises(bm.BalanceError, match=words):
        bm.read_waves(path, names, 10e-9, 20e-9)


# ------------------------------------------------------------------------------
# Array copy
# ------------------------------------------------------------------------------

def flat_array(skip=None, uneven=None):
    ports = ([f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)] + [f"WL{r}" for r in range(16)]
             + ["STACK_P", "STACK_N", "HOLD", "VDDA", "VSS"])
    lines = ["* array_core, extracted by hand", ".subckt array_core " + " ".join(ports),
             "X0 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u"]
    for row in range(16):
        for column in range(16):
            cell = f"xr{row}c{column}"
            if cell == skip:
                continue
            lines += [f"X{cell}a {cell}_q {cell}_qb vssc{row} VSS sg13_lv_nmos w=0.3u l=0.13u",
                      f"X{cell}b {cell}_qb {cell}_q vssc{row} VSS sg13_lv_nmos w=0.3u l=0.13u",
                      f"X{cell}c {cell}_q {cell}_qb vddc{row} VDDA sg13_lv_pmos w=0.15u l=0.13u",
                      f"X{cell}d {cell}_qb {cell}_q vddc{row} VDDA sg13_lv_pmos w=0.15u l=0.13u",
                      f"C{cell} {cell}_q VDDA 1e-17"]
            if cell == uneven:
                lines.append(f"X{cell}e VSS {cell}_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u")
    return "\n".join(lines + [".ends array_core", ""])


def test_copy_moves_gates_and_drops_idle_devices():
    copy, ports = balance.balance_copy(flat_array())
    assert len(ports) == 53
    assert "X0 " not in copy
    assert "Xxr5c5a xr5c5_q xr5c5_qb_gate vssc5" in copy
    assert "Xxr5c5b xr5c5_qb xr5c5_q_gate vssc5" in copy
    assert "Cxr5c5 xr5c5_q VDDA 1e-17" in copy
    header = " ".join(line[2:] for line in copy.splitlines() if line.startswith("+ "))
    assert header.split()[:4] == ["xr0c0_q", "xr0c0_q_gate", "xr0c0_qb", "xr0c0_qb_gate"]


@pytest.mark.parametrize("netlist, words", [
    (flat_array(skip="xr3c4"), "gate no device"),
    (flat_array(uneven="xr0c0"), "unequal device counts"),
    (flat_array().replace(" HOLD ", " HOLDX "), "ports differ"),
    ("* nothing\n", "not one"),
])
def test_copy_rejects_wrong_netlists(netlist, words):
    with pytest.raises(bm.BalanceError, match=words):
        balance.balance_copy(netlist)


# ------------------------------------------------------------------------------
# Searches on a model array
# ------------------------------------------------------------------------------

def growth(read_ns):
    """Slope of q - qb against the offset, 7 at HOLD release, times e every 8.3 ns."""
    times = np.arange(int(round(read_ns / balance.READ_STEP_NS)) + 1) * balance.READ_STEP_NS
    return 7.0 * np.exp(times / 8.3)


def model_array(trips, pull):
    """power_up of an array whose cells grow as tanh of growth * (x - trip).

    A cell whose left and right neighbours are both forced moves its trip point
    by -pull times their mean sign, so neighbours at one push it toward one.
    """
    runs = []

    def power_up(setup, ports, offsets, name, title, read_ns):
        runs.append(name)
        grid = offsets.reshape(balance.ROWS, balance.COLUMNS)
        forced = np.abs(grid) >= 0.9 * balance.FORCE_V
        moved = trips.reshape(grid.shape).copy()
        for row in range(balance.ROWS):
            for column in range(balance.COLUMNS):
                sides = [grid[row, side] for side in (column - 1, column + 1) if 0 <= side < balance.COLUMNS
                         and forced[row, side]]
                if sides and not forced[row, column]:
                    moved[row, column] -= pull * np.mean(np.sign(sides))
        drive = (offsets - moved.ravel())[:, None] * growth(read_ns)[None, :]
        return 0.7 * np.tanh(drive / 0.7)

    return power_up, runs


def test_base_search_finds_model_trip_points(monkeypatch):
    trips = np.random.default_rng(3).normal(12e-3, 1e-3, 256)
    fake, runs = model_array(trips, 0.0)
    monkeypatch.setattr(balance, "power_up", fake)
    found, slopes, _, count, read_ns = balance.base_search({}, [])
    assert read_ns == pytest.approx(12.0, abs=1.0)
    assert found == pytest.approx(trips, abs=5e-6)
    assert count == len(runs) <= balance.BASE_RUNS
    assert np.all(np.isfinite(slopes)) and np.all(slopes > 0)
    offsets = bm.offsets_mv(found)
    assert bm.worst(dict(enumerate(offsets)))[1] == pytest.approx(-1e3 * trips[np.argmax(np.abs(trips))], abs=2e-3)


def test_neighbour_search_measures_known_pull(monkeypatch):
    trips = np.random.default_rng(5).normal(0.0, 0.2e-3, 256)
    fake, runs = model_array(trips, 0.7e-3)
    monkeypatch.setattr(balance, "power_up", fake)
    found, slopes, saturation, _, read_ns = balance.base_search({}, [])
    assert read_ns == pytest.approx(32.0, abs=1.0)
    shifts = balance.neighbour_search({}, [], found, slopes, saturation, read_ns)
    assert len(shifts) == 128 and len(runs) >= 4
    assert all(column % 2 == 1 for _, column in shifts)
    assert shifts[(5, 5)] == pytest.approx(1.4, abs=0.01)
    edge = shifts[(3, 15)]
    assert edge == pytest.approx(1.4, abs=0.01)


def test_neighbour_search_fails_when_a_forced_cell_does_not_hold(monkeypatch):
    trips = np.zeros(256)
    fake, _ = model_array(trips, 0.0)
    monkeypatch.setattr(balance, "power_up", fake)
    found, slopes, saturation, _, read_ns = balance.base_search({}, [])
    monkeypatch.setattr(balance, "FORCE_V", 1e-4)
    with pytest.raises(bm.BalanceError, match="did not hold"):
        balance.neighbour_search({}, [], found, slopes, saturation, read_ns)


# ------------------------------------------------------------------------------
# Offsets table
# ------------------------------------------------------------------------------

def table_case(name, text=None):
    CASES.mkdir(parents=True, exist_ok=True)
    netlist = CASES / "array_core.spice"
    netlist.write_text("* array_core of the offsets table tests, read only for its digest\n")
    table = CASES / name
    table.unlink(missing_ok=True)
    if text is not None:
        table.write_text(text)
    return table, netlist


def test_table_keeps_other_corners():
    table, netlist = table_case("balance_offsets.toml")
    setup = {"netlist": netlist, "command": "python3 benches/balance.py --corner tt"}
    balance.write_table(table, "tt", -14.25, "xr3c7", 0.5, "xr3c9", setup)
    balance.write_table(table, "fast_hot", 0.5, "xr0c0", -0.25, "xr1c1", setup)
    balance.write_table(table, "tt", -13.5, "xr3c6", 0.125, "xr3c5", setup)
    text = table.read_text()
    assert "Generated by benches/balance.py" in text.splitlines()[3]
    assert entropy.systematic_bound("tt", table) == pytest.approx(13.625e-3)
    assert entropy.systematic_bound("fast_hot", table) == pytest.approx(0.75e-3)
    assert "python3 benches/balance.py --corner tt on " in text
    assert 'shift_cell        = "xr3c5"' in text


def test_table_keeps_an_older_row_without_the_shift():
    table, netlist = table_case("older_offsets.toml", '[fast_hot]\nlargest_offset_mv = -0.1921\ncell = "xr0c15"\n')
    balance.write_table(table, "tt", 0.25, "xr0c0", 0.5, "xr0c1", {"netlist": netlist, "command": "make balance"})
    assert entropy.systematic_bound("tt", table) == pytest.approx(0.75e-3)
    with pytest.raises(entropy.em.EntropyError, match="no largest_shift_mv for corner fast_hot"):
        entropy.systematic_bound("fast_hot", table)


# ------------------------------------------------------------------------------
# Deck text: polarity and split of the injected offsets
# ------------------------------------------------------------------------------

def joined(text):
    return balance.cards(text)


def sources(lines, prefix="", ports=None):
    """DC sources as (plus, minus, volts), nets inside the array named by the deck's nodes.
    Supplies and waveforms are left out."""
    found = []
    for line in lines:
        tokens = line.lower().split()
        if not tokens or tokens[0][0] != "v" or len(tokens) != 4:
            continue
        try:
            volts = float(tokens[3])
        except ValueError:
            continue
        plus, minus = (ports.get(net, prefix + net) if ports is not None else net for net in tokens[1:3])
        found.append((plus, minus, volts))
    return found


def difference(edges, plus, minus):
    """V(plus) - V(minus) along a chain of ideal sources."""
    reached, queue = {minus: 0.0}, [minus]
    while queue:
        net = queue.pop()
        for high, low, volts in edges:
            for here, there, step in ((low, high, volts), (high, low, -volts)):
                if here == net and there not in reached:
                    reached[there] = reached[net] + step
                    queue.append(there)
    assert plus in reached, f"no chain of sources from {minus} to {plus}"
    return reached[plus]


def resolved(copy, deck_text):
    """Sources of the deck and of the array copy on one set of nets, and the copy's devices."""
    copy_lines, deck_lines = joined(copy), joined(deck_text)
    header = [line for line in copy_lines if line.lower().startswith(".subckt array_balance")]
    instance = [line for line in deck_lines if line.startswith("xarray ")]
    assert len(header) == 1 and len(instance) == 1
    inner, outer = header[0].split()[2:], instance[0].split()[1:-1]
    assert instance[0].split()[-1] == "array_balance" and len(inner) == len(outer)
    ports = dict(zip((net.lower() for net in inner), outer))
    edges = sources(deck_lines) + sources(copy_lines, "xarray.", ports)
    devices = [line.split() for line in copy_lines if line[:1].lower() == "x"]
    return ports, edges, devices


def gate_offsets(ports, edges, devices, row, column):
    """For each side, V(gate) - V(node) of the devices that the cell's q and qb drive.

    In flat_array devices a and c drain to q and are driven by qb, b and d the reverse.
    """
    cell = f"xr{row}c{column}"
    by_name = {tokens[0].lower(): tokens for tokens in devices}

    def net(name):
        return ports.get(name.lower(), "xarray." + name.lower())

    found = {}
    for side, driven, drained in (("q", "bd", "ac"), ("qb", "ac", "bd")):
        gates = {net(by_name[f"x{cell}{device}"][2]) for device in driven}
        nodes = {net(by_name[f"x{cell}{device}"][1]) for device in drained}
        assert len(gates) == 1 and len(nodes) == 1, (side, gates, nodes)
        found[side] = difference(edges, gates.pop(), nodes.pop())
    return found


@pytest.fixture
def deck_of(monkeypatch, tmp_path):
    monkeypatch.setattr(balance.kit, "stdcells", lambda: tmp_path / "sg13g2_stdcell.spice")

    def build(netlist, offsets):
        copy, ports = balance.balance_copy(netlist)
        setup = {"header": tmp_path / "header.spice", "folder": tmp_path}
        return copy, balance.deck(setup, ports, offsets, "deck text test", 30.0)
    return build


def test_deck_splits_each_offset_half_on_each_side(deck_of):
    # unequal offsets on r5c6 and its transpose r6c5 catch a row and column swap
    offsets = np.zeros(256)
    offsets[5 * 16 + 6], offsets[6 * 16 + 5], offsets[0] = 2e-3, -0.6e-3, 0.25e-3
    copy, text = deck_of(flat_array(), offsets)
    ports, edges, devices = resolved(copy, text)
    for (row, column), injected in (((5, 6), 2e-3), ((6, 5), -0.6e-3), ((0, 0), 0.25e-3), ((9, 3), 0.0)):
        sides = gate_offsets(ports, edges, devices, row, column)
        # positive pushes q toward one: q's gates above q, qb's below qb, half each
        assert sides["q"] == pytest.approx(injected / 2, abs=1e-12)
        assert sides["qb"] == pytest.approx(-injected / 2, abs=1e-12)


def test_deck_reads_the_cell_nodes_not_the_gates(deck_of):
    copy, text = deck_of(flat_array(), np.zeros(256))
    ports, _, _ = resolved(copy, text)
    assert balance.saved_nodes()[2 * (5 * 16 + 6):2 * (5 * 16 + 6) + 2] == [
        f"v({ports['xr5c6_q']})", f"v({ports['xr5c6_qb']})"]
    saves = " ".join(line for line in text.splitlines() if line.startswith(".save"))
    assert "_gate" not in saves


# ------------------------------------------------------------------------------
# Planted offset of the known-answer check
# ------------------------------------------------------------------------------

def test_planted_offset_adds_to_the_injected_one(deck_of):
    netlist = balance.planted(flat_array(), 5, 6, 2e-3)
    offsets = np.zeros(256)
    offsets[5 * 16 + 6] = -0.5e-3
    copy, text = deck_of(netlist, offsets)
    sides = gate_offsets(*resolved(copy, text), 5, 6)
    assert sides["q"] == pytest.approx(0.75e-3, abs=1e-12)
    assert sides["qb"] == pytest.approx(-0.75e-3, abs=1e-12)
    # the bench's trip point sits where the injected offset cancels the planted one
    offsets[5 * 16 + 6] = -2e-3
    copy, text = deck_of(netlist, offsets)
    sides = gate_offsets(*resolved(copy, text), 5, 6)
    assert sides["q"] == pytest.approx(0.0, abs=1e-12) and sides["qb"] == pytest.approx(0.0, abs=1e-12)
    neighbour = gate_offsets(*resolved(copy, text), 5, 7)
    assert neighbour == {"q": pytest.approx(0.0, abs=1e-12), "qb": pytest.approx(0.0, abs=1e-12)}


def test_planted_copy_moves_only_the_other_terminals():
    text = balance.planted(flat_array(), 5, 6, 2e-3)
    assert "Xxr5c6a xr5c6_q_storage xr5c6_qb vssc5" in text
    assert "Xxr5c6b xr5c6_qb_storage xr5c6_q vssc5" in text
    assert "Cxr5c6 xr5c6_q_storage VDDA 1e-17" in text
    assert "vplant_q  xr5c6_q  xr5c6_q_storage  0.001" in text
    assert "vplant_qb xr5c6_qb xr5c6_qb_storage -0.001" in text
    assert "Xxr5c7a xr5c7_q xr5c7_qb vssc5" in text


@pytest.mark.parametrize("netlist, words", [
    (flat_array(skip="xr5c6"), "drives 0 gates"),
    (flat_array().replace("Cxr5c6 xr5c6_q VDDA", "Cxr5c6 xr5c6_q_storage VDDA"), "already has a net"),
    ("* nothing\n", "not one"),
])
def test_planted_copy_rejects_wrong_netlists(netlist, words):
    with pytest.raises(bm.BalanceError, match=words):
        balance.planted(netlist, 5, 6, 2e-3)


@pytest.mark.parametrize("text, expected", [("xr7c7=2", (7, 7, 2e-3)), ("XR3C12=-0.5", (3, 12, -0.5e-3))])
def test_plant_argument(text, expected):
    assert balance.plant_of(text) == pytest.approx(expected)


@pytest.mark.parametrize("text, words", [("xr0c7=2", "inner cell"), ("xr7c15=2", "inner cell"),
                                         ("xr7c7", "CELL=MV"), ("xr7c7=0", "other than zero")])
def test_plant_argument_rejects(text, words):
    with pytest.raises(balance.kit.SimulationError, match=words):
        balance.plant_of(text)


def test_planted_readings_against_the_inner_median():
    offsets = {(row, column): 0.1 for row in range(16) for column in range(16)}
    offsets[(0, 0)] = 5.0
    offsets[(7, 7)], offsets[(7, 6)], offsets[(7, 8)] = 2.1, 0.15, 0.05
    found = balance.planted_readings(offsets, 7, 7)
    assert found == {"planted_cell_mv": pytest.approx(2.0), "left_neighbour_mv": pytest.approx(0.05),
                     "right_neighbour_mv": pytest.approx(-0.05), "inner_median_mv": pytest.approx(0.1)}


@pytest.mark.parametrize("cell, left, right, misses", [
    (1.9905, -0.0005, -0.0005, 0),
    (4.0, 0.0, 0.0, 1),
    (1.0, 0.0, 0.0, 1),
    (-2.0, 0.0, 0.0, 1),
    (2.0, 0.0, 0.25, 1),
    (2.0, -0.25, 0.0, 1),
])
def test_planted_misses(cell, left, right, misses):
    readings = {"planted_cell_mv": cell, "left_neighbour_mv": left, "right_neighbour_mv": right,
                "inner_median_mv": 0.0}
    assert len(balance.planted_misses(readings, 2e-3)) == misses
