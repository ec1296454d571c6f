import numpy as np
import pytest

from irstage import index, spec
from irstage.library import arc_cases, largest_load
from irstage.reference import transistor_arcs
from irstage.solver import Circuit, solve_dc, transient
from irstage.tables import OutOfTable
from irstage.timing import Case, Thresholds, measure_edges, measure_members

pytestmark = pytest.mark.ngspice


def test_fastest_slew_smallest_load_stays_in_table(tt_models):
    thresholds = Thresholds()
    for cell_model in tt_models.values():
        for output in cell_model.outputs:
            cases = [case for case, _ in arc_cases(cell_model, output)]
            edges, _ = measure_edges(cell_model, output, cases, [index.SLEW_MIN],
                                          [index.LOAD_MIN], thresholds)
            assert all(edge.delay[0, 0] > 0 for edge in edges)


@pytest.mark.parametrize("rising", [True, False])
def test_both_nand2_inputs_together_stay_in_table(tt_models, rising):
    nand2 = tt_models["sky130_fd_sc_hd__nand2_1"]
    vdd = nand2.vdd
    circuit = Circuit(1)
    circuit.add_instance("x", nand2, {port: port for port in nand2.ports})
    circuit.add_capacitor("Y", "0", index.LOAD_MIN)
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    ramp = index.SLEW_MIN / 0.6
    for pin in ("A", "B"):
        circuit.add_source(pin, [[0.0, ramp]], [[start, end]])
    guess = np.array([[{"A": start, "B": start, "Y": vdd if rising else 0.0}.get(n, vdd / 2)
                       for n in circuit.nodes]])
    result = transient(circuit, solve_dc(circuit, guess), vdd, watch=["Y"])
    _, v = result.waveform(0, "Y")
    assert (v[-1] < 0.1 * vdd) if rising else (v[-1] > 0.9 * vdd)


def test_input_past_the_table_raises_with_port_and_voltage(tt_models):
    inv = tt_models["sky130_fd_sc_hd__inv_4"]
    high = inv.groups[0].axes[0][-1]
    circuit = Circuit(1)
    circuit.add_instance("x", inv, {port: port for port in inv.ports})
    circuit.add_capacitor("Y", "0", 1e-15)
    circuit.add_source("A", [[0.0, 10e-12]], [[0.0, high + 0.01]])
    initial = solve_dc(circuit, np.array([[1.8 if n == "Y" else 0.0 for n in circuit.nodes]]))
    with pytest.raises(OutOfTable, match=r"A at 2\.\d+ V is outside"):
        transient(circuit, initial, inv.vdd)


def test_nand2_b_input_against_transistor_level(tt_models, tmp_path):
    """the stacked input, off every Liberty index point"""
    nand2 = tt_models["sky130_fd_sc_hd__nand2_1"]
    thresholds = Thresholds()
    percent = spec.limit("stage", "transistor_pct")
    floor = spec.limit("stage", "transistor_ps") * 1e-12
    points = [(23e-12, 2.4e-15, 400e-12), (230e-12, 17e-15, 1500e-12), (700e-12, 40e-15, 3000e-12)]
    loads = index.loads(largest_load(nand2, thresholds))
    for slew, load, _ in points:
        assert np.abs(index.slews() / slew - 1).min() > 0.05
        assert np.abs(loads / load - 1).min() > 0.05
    cases = []
    for rising in (True, False):
        for slew, load, stop in points:
            cases.append(("B", {"A": 1}, rising, slew, load, stop))
    reference = transistor_arcs("sky130_fd_sc_hd__nand2_1", "tt", "Y", cases, thresholds, tmp_path)
    slews = [slew for slew, _, _ in points]
    loads = [load for _, load, _ in points]
    edges, _ = measure_edges(nand2, "Y", [Case("B", {"A": 1}, rising) for rising in (True, False)],
                             slews, loads, thresholds)
    for number, (_, _, rising, slew, load, _) in enumerate(cases):
        edge = edges[0 if rising else 1]
        k = slews.index(slew)
        for got, want in zip((edge.delay[k, k], edge.transition[k, k]), reference[number]):
            assert abs(got - want) <= max(percent / 100 * abs(want), floor), (number, got, want)


def test_runs_end_after_the_output_settles(tt_models):
    """at 5 ps the output of nand2_1 first bumps up and turns; no member may stop at the turn"""
    nand2 = tt_models["sky130_fd_sc_hd__nand2_1"]
    thresholds = Thresholds()
    loads = index.loads(largest_load(nand2, thresholds))
    _, result = measure_edges(nand2, "Y", [Case("B", {"A": 1}, True)], [index.SLEW_MIN],
                                  loads, thresholds)
    column = result.nodes.index("Y")
    for member in range(len(loads)):
        assert result.highs[member, column] > nand2.vdd
        assert abs(result.finals[member, column]) < 0.02 * nand2.vdd


def near_corners(slews, loads):
    """a tenth of the way, in log, into each of the four outermost index cells, and a point
    near the middle of the range"""
    def inward(outer, inner):
        return outer * (inner / outer) ** 0.1
    points = [(inward(slews[a], slews[b]), inward(loads[c], loads[d]))
              for a, b in ((0, 1), (-1, -2)) for c, d in ((0, 1), (-1, -2))]
    points.append((1.07 * np.sqrt(slews[0] * slews[-1]), 1.07 * np.sqrt(loads[0] * loads[-1])))
    return points


def off_index(values, grid):
    """every value more than 2% from each index point and each midpoint that refinement may add"""
    every = np.concatenate([grid, (grid[1:] + grid[:-1]) / 2])
    return all(np.abs(every / value - 1).min() > 0.02 for value in values)


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1"])
def test_every_arc_near_the_index_corners_against_transistor_level(tt_models, tmp_path, cell):
    """slow edges into light loads follow the dc transfer curve, where the current tables are
    least forgiving"""
    cell_model = tt_models[cell]
    thresholds = Thresholds()
    percent = spec.limit("stage", "transistor_pct")
    floor = spec.limit("stage", "transistor_ps") * 1e-12
    slews = index.slews()
    loads = index.loads(largest_load(cell_model, thresholds))
    points = near_corners(slews, loads)
    assert off_index([slew for slew, _ in points], slews)
    assert off_index([load for _, load in points], loads)

    cases = [case for case, _ in arc_cases(cell_model, "Y")]
    members = [(case, slew, load) for case in cases for slew, load in points]
    delay, transition, _, _ = measure_members(cell_model, "Y", members, thresholds)
    runs = [(case.pin, case.state, case.input_rising, slew, load,
             3 * thresholds.ramp_time(slew, case.input_rising) + load * 60e3 + 1e-9)
            for case, slew, load in members]
    reference = transistor_arcs(cell, "tt", "Y", runs, thresholds, tmp_path)
    misses = []
    for k, (case, slew, load) in enumerate(members):
        for name, got, want in (("delay", delay[k], reference[k][0]),
                                ("transition", transition[k], reference[k][1])):
            if abs(got - want) > max(percent / 100 * abs(want), floor):
                misses.append(f"{case.pin} {case.state} {'rise' if case.input_rising else 'fall'} "
                              f"{slew * 1e12:.1f} ps {load * 1e15:.2f} fF {name}: "
                              f"{got * 1e12:.2f} ps against {want * 1e12:.2f} ps")
    assert not misses, misses


def test_instance_added_after_an_evaluation_counts(tt_models):
    """each group's node numbers are found as its instance is added; an instance added after
    an evaluation, on nodes that exist already, must still carry current"""
    inv = tt_models["sky130_fd_sc_hd__inv_4"]
    circuit = Circuit(1)
    circuit.add_instance("x1", inv, {port: port for port in inv.ports})
    volts = np.array([[{"A": 0.9, "Y": 0.9}.get(node, 0.9) for node in circuit.nodes]])
    single, _, _, _ = circuit.evaluate(volts, np.arange(1))
    circuit.add_instance("x2", inv, {port: port for port in inv.ports})
    double, _, _, _ = circuit.evaluate(volts, np.arange(1))
    column = circuit.nodes.index("Y")
    assert double[0, column] == pytest.approx(2 * single[0, column], rel=1e-12)
    assert abs(single[0, column]) > 1e-6


def test_falling_nand2_output_with_b_late_by_d(tt_models):
    """design review R6: with both inputs rising and B later by d, the output falls after B
    arrives, so the delay from A is at least d and the delay from B, the controlling input,
    stays positive"""
    from irstage import stage
    from irstage.timing import Thresholds
    late = 40e-12
    case = stage.StageCase(
        "r6", "test", "tt", "sky130_fd_sc_hd__nand2_1", "Y",
        (stage.Input("A", True, 30e-12, 0.0), stage.Input("B", True, 30e-12, late)), (),
        stage.Net("none"), 3e-15, ())
    assert stage.controlling(case).pin == "B"
    (timing,) = stage.solve([case], tt_models, Thresholds())
    from_a = timing.delay_near + late
    assert timing.delay_near > 0
    assert from_a >= late
