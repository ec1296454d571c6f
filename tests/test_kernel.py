import numpy as np
import pytest

from irstage import kernel, model, solver
from irstage.solver import Circuit, SolverError, crossing, solve_dc, transient
from irstage.tables import OutOfTable, Table
from plain_tables import plain_evaluate

VDD = 1.8
# every axis starts at -0.4 V and ends at 2.4 V, each with its own inner samples, so a point
# above 2.2 V lies in the last interval of every table
FIRST, LAST, INNER = -0.4, 2.4, 2.2


def axis(*inner):
    return np.array([FIRST, *inner, LAST])


def random_model(seed, name):
    """a three-terminal group on A, Y and N and a two-terminal group on B and Y, every value
    drawn at random so that no two corners of a grid cell are equal"""
    rng = np.random.default_rng(seed)
    grids = [axis(0.1, 0.5, 1.2, 2.0), axis(0.6, 0.9, 1.8, 2.1), axis(0.7, 1.3, 1.9)]
    charge_grids = [axis(0.3, 1.1, 2.2), axis(0.2, 0.8, 1.6, 2.15), axis(1.0, 2.05)]
    shape = tuple(len(grid) for grid in grids)
    charge_shape = tuple(len(grid) for grid in charge_grids)
    three = model.GroupTable(
        "three", ["A", "Y", "N"], ["VPWR"], grids,
        {terminal: 1e-4 * rng.normal(size=shape) for terminal in ("A", "Y", "N", "VPWR")},
        charge_grids,
        {terminal: 1e-15 * rng.normal(size=charge_shape) for terminal in ("A", "Y", "N", "VPWR")})
    two_grids = [axis(0.4, 1.0, 1.7, 2.12), axis(0.5, 2.18)]
    two = model.GroupTable(
        "two", ["B", "Y"], ["VGND", "VNB"], two_grids,
        {terminal: 1e-4 * rng.normal(size=(6, 4)) for terminal in ("B", "Y", "VGND", "VNB")},
        two_grids,
        {terminal: 1e-15 * rng.normal(size=(6, 4)) for terminal in ("B", "Y", "VGND", "VNB")})
    return model.Model(name, "tt", VDD, 25.0, ["A", "B"], ["Y"], ["N"], ["VPWR", "VGND", "VNB"],
                       [three, two], "", "", (FIRST, LAST), {})


def two_models_three_instances(batch):
    """x1 and x2 of one model, x2's A on x1's Y, and x3 of another model on x2's output"""
    first = random_model(1, "nokit_first")
    second = random_model(2, "nokit_second")
    circuit = Circuit(batch)
    circuit.add_instance("x1", first, {"A": "a", "B": "b", "Y": "y"})
    circuit.add_instance("x2", first, {"A": "y", "B": "b", "Y": "z"})
    circuit.add_instance("x3", second, {"A": "z", "B": "a", "Y": "w"})
    circuit.add_resistor("y", "w", np.linspace(1e3, 2e3, batch))
    circuit.add_capacitor("z", "0", np.linspace(1e-15, 3e-15, batch))
    circuit.add_capacitor("a", "w", 2e-15)
    return circuit


def plain_circuit(circuit, volts, members):
    """the same evaluation group by group with the NumPy tables of the tests, and the
    elements stamped by hand"""
    count = len(circuit.nodes)
    size = len(volts)
    current, charge = np.zeros((size, count)), np.zeros((size, count))
    conductance, capacitance = np.zeros((size, count, count)), np.zeros((size, count, count))
    for instance in circuit.instances:
        for group in instance.model.groups:
            nodes = [circuit.nodes.index(instance.nodes[t]) for t in group.terminals]
            for grid, found, flow, slope in ((group.axes, group.current, current, conductance),
                                             (group.charge_axes, group.charge, charge,
                                              capacitance)):
                table = Table(grid, np.stack([found[t] for t in group.terminals], axis=-1),
                              group.terminals)
                value, gradient = plain_evaluate(table, volts[:, nodes])
                for e, row in enumerate(nodes):
                    flow[:, row] += value[:, e]
                    for k, column in enumerate(nodes):
                        slope[:, row, column] += gradient[:, e, k]
    for flow, slope, elements in ((current, conductance, circuit.resistors),
                                  (charge, capacitance, circuit.capacitors)):
        for a, b, values in elements:
            value = values[members]
            if elements is circuit.resistors:
                value = 1.0 / value
            va = volts[:, a] if a >= 0 else 0.0
            vb = volts[:, b] if b >= 0 else 0.0
            for node, sign in ((a, 1.0), (b, -1.0)):
                if node >= 0:
                    flow[:, node] += sign * value * (va - vb)
                    slope[:, node, node] += value
            if a >= 0 and b >= 0:
                slope[:, a, b] -= value
                slope[:, b, a] -= value
    return current, conductance, charge, capacitance


@pytest.mark.parametrize("last", [False, True])
def test_stacked_evaluation_against_plain_numpy(last):
    """points off the grid on every axis of every table, or in the last interval of each"""
    batch = 40
    circuit = two_models_three_instances(batch)
    rng = np.random.default_rng(5)
    low, high = (INNER, LAST) if last else (FIRST, LAST)
    volts = rng.uniform(low, high, (batch, len(circuit.nodes)))
    members = rng.permutation(batch)
    found = circuit.evaluate(volts, members)
    expected = plain_circuit(circuit, volts, members)
    for got, want in zip(found, expected):
        scale = np.abs(want).max()
        np.testing.assert_allclose(got, want, rtol=1e-12, atol=1e-12 * scale)


def test_stacked_evaluation_of_a_single_point_by_hand():
    """a 2 x 2 x 2 table whose corners are 1 to 8, at a quarter, a half and three quarters"""
    grid = [np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([0.0, 4.0])]
    corners = np.arange(1.0, 9.0).reshape(2, 2, 2)
    group = model.GroupTable("cube", ["A", "Y", "N"], [], grid,
                             {"A": corners, "Y": 10 * corners, "N": 100 * corners}, grid,
                             {"A": corners, "Y": corners, "N": corners})
    cell_model = model.Model("nokit_cube", "tt", VDD, 25.0, ["A"], ["Y"], ["N"], [], [group], "",
                             "", (0.0, 4.0), {})
    circuit = Circuit(1)
    circuit.add_instance("x", cell_model, {})
    order = [circuit.nodes.index(name) for name in ("x.A", "x.Y", "x.N")]
    volts = np.zeros((1, 3))
    volts[0, order] = [0.25, 1.0, 3.0]
    current, conductance, _, _ = circuit.evaluate(volts, [0])
    # value 1 + 4 x + 2 y / 2 + z / 4 on the corners' layout, so slopes 4, 1 and 0.25 a volt
    assert current[0, order[0]] == pytest.approx(1 + 4 * 0.25 + 2 * 0.5 + 0.75)
    assert current[0, order[1]] == pytest.approx(10 * (1 + 4 * 0.25 + 2 * 0.5 + 0.75))
    assert conductance[0, order[2], order[0]] == pytest.approx(400.0)
    assert conductance[0, order[2], order[1]] == pytest.approx(100.0)
    assert conductance[0, order[2], order[2]] == pytest.approx(25.0)


@pytest.mark.parametrize("where", ["evaluate", "transient"])
def test_node_outside_a_table_names_instance_table_and_axis(where):
    circuit = two_models_three_instances(2)
    volts = np.full((2, len(circuit.nodes)), 1.0)
    volts[1, circuit.nodes.index("z")] = 2.5
    with pytest.raises(OutOfTable, match=r"x2 nokit_first three: Y at 2\.5 V is outside "
                                         r"-0\.4 V to 2\.4 V"):
        if where == "evaluate":
            circuit.evaluate(volts, [0, 1])
        else:
            transient(circuit, volts, VDD, stop=1e-12)


# linear solve

@pytest.mark.parametrize("seed", range(4))
def test_elimination_against_numpy(seed):
    rng = np.random.default_rng(seed)
    matrix = rng.normal(size=(6, 6))
    # a zero on the diagonal needs a row exchange
    matrix[0, 0] = 0.0
    vector = rng.normal(size=6)
    expected = np.linalg.solve(matrix, vector)
    work, found = matrix.copy(), vector.copy()
    assert kernel._solve(work, found, 6)
    np.testing.assert_allclose(found, expected, rtol=1e-10, atol=1e-12)


def test_elimination_of_a_singular_matrix_fails():
    matrix = np.array([[1.0, 2.0, 0.0], [2.0, 4.0, 0.0], [0.0, 0.0, 1.0]])
    assert not kernel._solve(matrix, np.ones(3), 3)


def test_node_without_a_path_fails_in_the_transient():
    circuit = Circuit(1)
    circuit.add_source("in", [0.0, 1e-12, 2e-12], [0.0, 0.0, 1.0])
    circuit.add_resistor("in", "a", 1e3)
    circuit.add_capacitor("b", "0", 0.0)
    with pytest.raises(SolverError, match="member 0: singular matrix"):
        transient(circuit, np.zeros((1, 3)), 1.0, stop=5e-12)


# what a run gathers

def rc(batch=1, rising=True, rise=0.1e-12):
    circuit = Circuit(batch)
    low, high = (0.0, 1.0) if rising else (1.0, 0.0)
    circuit.add_source("in", [0.0, 1e-12, 1e-12 + rise], [low, low, high])
    circuit.add_resistor("in", "out", 1e3)
    circuit.add_capacitor("out", "0", 100e-15)
    initial = solve_dc(circuit, np.full((batch, 2), low))
    return circuit, initial


@pytest.mark.parametrize("rising", [True, False])
def test_charge_and_energy_of_an_rc_step_by_hand(rising):
    """a rising source gives the capacitor C V and spends C V^2, half of it in the resistor;
    the elements at the capacitor's node take nothing in all"""
    circuit, initial = rc(rising=rising)
    result = transient(circuit, initial, 1.0, stop=3e-9, watch=[], record=False)
    source, node = circuit.nodes.index("in"), circuit.nodes.index("out")
    # a falling source at 0 V takes the capacitor's charge back and spends nothing
    sign = 1.0 if rising else -1.0
    assert result.charges[0, source] == pytest.approx(sign * 100e-15, rel=1e-3)
    if rising:
        assert result.energies[0, source] == pytest.approx(100e-15, rel=2e-3)
    else:
        assert abs(result.energies[0, source]) < 1e-3 * 100e-15
    # the trapezoids of the gathering and the solver's second-order steps differ slightly
    assert abs(result.charges[0, node]) < 1e-3 * 100e-15
    assert abs(result.energies[0, node]) < 1e-3 * 100e-15


def test_pin_and_rail_charge_of_a_table_against_its_own_integral():
    """the run's charge at a source node, and a rail's, is the table charge's change plus the
    time integral of the table current, taken here from the record and the NumPy tables"""
    cell_model = random_model(3, "nokit_third")
    circuit = Circuit(1)
    circuit.add_instance("x", cell_model, {"A": "a", "B": "b", "Y": "y", "N": "n"})
    circuit.add_source("a", [0.0, 10e-12, 60e-12], [0.2, 0.2, 1.6])
    circuit.add_source("b", [0.0], [0.9])
    circuit.add_source("y", [0.0, 20e-12, 50e-12], [1.1, 1.1, 0.3])
    circuit.add_source("n", [0.0, 30e-12, 40e-12], [0.5, 0.5, 1.4])
    initial = solve_dc(circuit, np.full((1, 4), 0.5))
    result = transient(circuit, initial, VDD, stop=80e-12, watch=[])
    times = result.times[0, :result.counts[0]]
    volts = result.volts[0, :result.counts[0]]
    current, _, charge, _ = circuit.evaluate(volts, np.zeros(len(times), dtype=np.int64))
    for rail in ("VPWR", "VGND", "VNB"):
        group = next(group for group in cell_model.groups if rail in group.rails)
        nodes = [circuit.nodes.index(f"{t.lower()}") for t in group.terminals]
        taken = []
        for grid, found in ((group.axes, group.current), (group.charge_axes, group.charge)):
            table = Table(grid, found[rail], group.terminals)
            taken.append(plain_evaluate(table, volts[:, nodes])[0])
        expected = np.trapezoid(taken[0], times) + taken[1][-1] - taken[1][0]
        found_ = result.rail_charges[0, result.rails.index(f"x.{rail}")]
        assert found_ == pytest.approx(expected, rel=1e-9, abs=1e-24)
    for node in range(4):
        flow = np.trapezoid(current[:, node], times) + charge[-1, node] - charge[0, node]
        assert result.charges[0, node] == pytest.approx(flow, rel=1e-9, abs=1e-24)
        power = volts[:, node] * current[:, node]
        stored = np.sum(0.5 * (volts[1:, node] + volts[:-1, node]) * np.diff(charge[:, node]))
        assert result.energies[0, node] == pytest.approx(np.trapezoid(power, times) + stored,
                                                         rel=1e-9, abs=1e-30)


def up_and_down(batch=1):
    """out rises through 0.5 V, turns at about 0.8 V, and falls back below 0.2 V"""
    circuit = Circuit(batch)
    circuit.add_source("in", [0.0, 10e-12, 20e-12, 200e-12, 210e-12],
                       [0.0, 0.0, 1.0, 1.0, 0.0])
    circuit.add_resistor("in", "out", 1e3)
    circuit.add_capacitor("out", "0", 100e-15)
    return circuit, np.zeros((batch, 2))


@pytest.mark.parametrize("level", [0.2, 0.5, 0.75])
def test_gathered_crossings_are_those_of_the_record(level):
    circuit, initial = up_and_down()
    kept = [("out", level), ("out", 0.95)]
    recorded = transient(circuit, initial, 1.0, stop=1e-9, levels=kept)
    gathered = transient(circuit, initial, 1.0, stop=1e-9, levels=kept, record=False)
    times, volts = recorded.waveform(0, "out")
    for rising in (True, False):
        expected = crossing(times, volts, level, rising)
        assert recorded.crossing(0, "out", level, rising) == expected
        assert gathered.crossing(0, "out", level, rising) == expected
    assert volts.max() < 0.95
    for result in (recorded, gathered):
        with pytest.raises(SolverError, match="never rises through 0.95"):
            result.crossing(0, "out", 0.95, True)
        with pytest.raises(SolverError, match="kept no level of 0.3 V on out"):
            result.crossing(0, "out", 0.3, True)


def test_gathered_extremes_and_end_are_those_of_the_record():
    circuit, initial = up_and_down(batch=2)
    recorded = transient(circuit, initial, 1.0, stop=np.array([1e-9, 0.5e-9]))
    gathered = transient(circuit, initial, 1.0, stop=np.array([1e-9, 0.5e-9]), record=False)
    column = circuit.nodes.index("out")
    for member in range(2):
        times, volts = recorded.waveform(member, "out")
        for result in (recorded, gathered):
            assert result.lows[member, column] == volts.min()
            assert result.highs[member, column] == volts.max()
            assert result.finals[member, column] == volts[-1]
            assert result.ends[member] == times[-1]
    assert gathered.ends[1] < gathered.ends[0]
    with pytest.raises(SolverError, match="kept no record"):
        gathered.waveform(0, "out")


@pytest.mark.parametrize("spare", [-1, 0])
def test_record_just_past_its_bound_refused(monkeypatch, spare):
    circuit, initial = up_and_down(batch=3)
    needed = 3 * 100 * (len(circuit.nodes) + 1) * 8
    monkeypatch.setattr(solver, "RECORD_BYTES", needed + spare)
    if spare < 0:
        with pytest.raises(SolverError, match="a record of 3 members over 100 steps"):
            transient(circuit, initial, 1.0, stop=50e-12, steps=100)
    else:
        transient(circuit, initial, 1.0, stop=50e-12, steps=100)
    # without a record the bound does not apply
    transient(circuit, initial, 1.0, stop=50e-12, steps=100, record=False)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_first_failure_in_steps_is_named_whatever_the_member_order(monkeypatch, order):
    """member runs end one after another, so the failure that a run in step would meet first
    is the one named; the 1 fs ramp fails before the 100 ps one"""
    monkeypatch.setattr(solver, "HALVINGS", 3)
    rises = np.array([100e-12, 1e-15])[order]
    circuit = Circuit(2)
    circuit.add_source("in", np.stack([[0.0, 1e-12, 1e-12 + rise] for rise in rises]),
                       [0.0, 0.0, 1.0])
    circuit.add_capacitor("in", "mid", 50e-15)
    circuit.add_capacitor("mid", "0", 50e-15)
    with pytest.raises(SolverError, match=f"member {order.index(1)}: step halved 3 times"):
        transient(circuit, np.zeros((2, 2)), 1.0, record=False)
    # each fails alone
    for rise in rises:
        alone = Circuit(1)
        alone.add_source("in", [0.0, 1e-12, 1e-12 + rise], [0.0, 0.0, 1.0])
        alone.add_capacitor("in", "mid", 50e-15)
        alone.add_capacitor("mid", "0", 50e-15)
        with pytest.raises(SolverError, match="member 0: step halved 3 times"):
            transient(alone, np.zeros((1, 2)), 1.0, record=False)


def test_supply_charge_into_a_capacitor_by_hand():
    """a group that conducts from the supply into N while A is high; N charges 100 fF to the
    supply, so the supply gives C V, and the ground rail nothing"""
    grid = np.linspace(-0.4, 2.4, 15)
    gate, inner = np.meshgrid(grid, grid, indexing="ij")
    flow = 1e-4 * np.clip(gate / VDD, 0.0, 1.0) * (inner - VDD)
    zero = np.zeros_like(gate)
    group = model.GroupTable("pull", ["A", "N"], ["VPWR", "VGND"], [grid, grid],
                             {"A": zero, "N": flow, "VPWR": -flow, "VGND": zero}, [grid, grid],
                             {"A": zero, "N": zero, "VPWR": zero, "VGND": zero})
    cell_model = model.Model("nokit_pull", "tt", VDD, 25.0, ["A"], [], ["N"], ["VPWR", "VGND"],
                             [group], "", "", (-0.4, 2.4), {})
    circuit = Circuit(1)
    circuit.add_instance("x", cell_model, {"A": "a", "N": "n"})
    circuit.add_source("a", [0.0, 1e-12, 2e-12], [0.0, 0.0, VDD])
    circuit.add_capacitor("n", "0", 100e-15)
    result = transient(circuit, np.zeros((1, 2)), VDD, stop=20e-9, watch=[], record=False)
    assert result.rails == ["x.VPWR", "x.VGND"]
    assert result.finals[0, circuit.nodes.index("n")] == pytest.approx(VDD, abs=1e-3)
    assert result.rail_charges[0, 0] == pytest.approx(100e-15 * VDD, rel=1e-3)
    assert result.rail_charges[0, 1] == 0.0


def test_source_of_a_non_finite_value_refused():
    circuit = Circuit(1)
    with pytest.raises(SolverError, match="source on in: times and volts must be finite"):
        circuit.add_source("in", [0.0, 1e-12], [0.0, np.nan])


def test_step_that_meets_a_non_finite_value_is_never_accepted():
    """the sources are checked when added, so the NaN is put into the compiled circuit; the
    kernel must halve until it gives up rather than take a NaN step"""
    circuit, initial = rc()
    circuit.compiled()["source_volts"][0, 0, -1] = np.nan
    with pytest.raises(SolverError, match="member 0: step halved 40 times"):
        transient(circuit, initial, 1.0, stop=1e-9, record=False)


@pytest.mark.parametrize("element", ["resistor", "capacitor"])
def test_element_of_a_non_finite_value_refused(element):
    circuit = Circuit(2)
    with pytest.raises(SolverError, match="finite"):
        if element == "resistor":
            circuit.add_resistor("a", "b", [1e3, np.inf])
        else:
            circuit.add_capacitor("a", "0", [np.nan, 1e-15])


def test_stacked_tables_cannot_change_under_the_arena():
    cell_model = random_model(4, "nokit_fourth")
    circuit = Circuit(1)
    circuit.add_instance("x", cell_model, {})
    circuit.evaluate(np.full((1, len(circuit.nodes)), 1.0), [0])
    with pytest.raises(ValueError, match="read-only"):
        cell_model.groups[0].current["Y"][0, 0, 0] = 1.0
