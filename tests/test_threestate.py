import math

import numpy as np
import pytest

from irstage import cells, liberty, logic, samples, spec, threestate, timing
from irstage.ngspice import SpiceError, run_chunks
from irstage.timing import Case, Thresholds
from transistor import disable_chunk, disable_result, pin_charge_chunk

EINVP = "sky130_fd_sc_hd__einvp_1"


class ThreeStateModel:
    cell = EINVP
    inputs = ["A", "TE"]
    outputs = ["Z"]
    vdd = 1.8


def kit_thresholds():
    return Thresholds.from_header(liberty.read_header(spec.kit_liberty("tt")).thresholds)


# kinds, senses and tables

@pytest.mark.parametrize("state, rising, kind, rise", [
    ({"A": 0}, True, threestate.ENABLE, True),       # Z to 1
    ({"A": 1}, True, threestate.ENABLE, False),      # Z to 0
    ({"A": 0}, False, threestate.DISABLE, False),    # 1 to Z
    ({"A": 1}, False, threestate.DISABLE, True),     # 0 to Z
])
def test_enable_pin_edges_fill_liberty_tables(state, rising, kind, rise):
    case = Case("TE", state, rising)
    assert threestate.kind(EINVP, "Z", case) == kind
    assert threestate.rise_table(EINVP, "Z", case) == rise


def test_data_pin_is_combinational():
    assert threestate.kind(EINVP, "Z", Case("A", {"TE": 1}, True)) == threestate.COMBINATIONAL
    assert threestate.kind("sky130_fd_sc_hd__nand2_1", "Y",
                           Case("A", {"B": 1}, True)) == threestate.COMBINATIONAL


def test_arc_cases_and_senses():
    cases = threestate.arc_cases(ThreeStateModel, "Z")
    assert [(case.pin, case.state, case.input_rising, sense, kind)
            for case, sense, kind in cases] == [
        ("TE", {"A": 0}, True, "positive_unate", threestate.ENABLE),
        ("TE", {"A": 0}, False, "negative_unate", threestate.DISABLE),
        ("TE", {"A": 1}, True, "positive_unate", threestate.ENABLE),
        ("TE", {"A": 1}, False, "negative_unate", threestate.DISABLE)]


def test_three_state_function_and_enable_states():
    assert logic.three_state(EINVP, "Z") == "!TE"
    assert logic.three_state("sky130_fd_sc_hd__nand2_1", "Y") is None
    assert logic.enable_states(EINVP, ["A", "TE"], "Z", "TE") == [({"A": 0}, 1), ({"A": 1}, 0)]
    assert logic.enable_states(EINVP, ["A", "TE"], "Z", "A") == []


# derivative along a record

def test_derivative_is_exact_on_a_quadratic_with_unequal_steps():
    times = np.array([0.0, 1.0, 1.5, 3.5, 4.0, 7.0]) * 1e-12
    values = 0.3 + 2e10 * times + 4e22 * times ** 2
    slope = threestate.derivative(times, values)
    assert slope[0] == 0.0
    # backward euler at the first step, bdf2 exact after it
    assert slope[1] == pytest.approx((values[1] - values[0]) / times[1], rel=1e-12)
    assert slope[2:] == pytest.approx(2e10 + 8e22 * times[2:], rel=1e-9)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_derivative_refuses_a_short_or_garbled_record(times, values):
    with pytest.raises(threestate.ThreeStateError):
        threestate.derivative(times, values)


# end of a disable arc

def test_end_where_the_current_falls_through_a_tenth():
    times = np.array([0.0, 10.0, 20.0, 30.0])
    current = np.array([-5.0, -3.0, -0.25, -0.1])
    # -0.5 is a tenth of -5, between 10 and 20
    assert threestate.disable_end(times, current) == pytest.approx(10 + 10 * 2.5 / 2.75)


@pytest.mark.parametrize("dips", [(0.05, 0.08), (0.08, 0.05)])
def test_end_is_the_last_fall_through_a_tenth(dips):
    first, second = dips
    times = np.arange(7.0)
    current = np.array([1.0, first, 0.3, 0.3, second, second, second])
    assert threestate.disable_end(times, current) == pytest.approx(3 + (0.3 - 0.1) / (0.3 - second))


def test_end_just_inside_and_past_the_last_value():
    times = np.arange(3.0)
    assert threestate.disable_end(times, np.array([1.0, 0.5, 0.0999999])) == pytest.approx(
        1 + 0.4 / 0.4000001)
    with pytest.raises(threestate.ThreeStateError, match="still"):
        threestate.disable_end(times, np.array([1.0, 0.5, 0.1000001]))


@pytest.mark.parametrize("current, message", [
    ([1.0, 1.2, 1.1], "still"),
    ([0.0, 0.0, 0.0], "enabled current"),
    ([1.0, np.nan, 0.0], "enabled current"),
    ([1.0, 0.0], "one length"),
])
def test_end_refuses_a_current_that_never_falls_or_is_garbled(current, message):
    with pytest.raises(threestate.ThreeStateError, match=message):
        threestate.disable_end(np.arange(3.0), np.array(current))


# the output's move under the pull

@pytest.mark.parametrize("start, end, rising", [(1.5, 1.8, True), (0.3, 0.0, False)])
def test_pulled_edge_of_an_exponential_is_tau_ln4(start, end, rising):
    tau = 40e-12
    times = np.linspace(0, 20 * tau, 20001)
    volts = end + (start - end) * np.exp(-times / tau)
    found = threestate.pulled_edge(times, volts, start, end, kit_thresholds(), rising)
    # 20% to 80% of the move
    assert found == pytest.approx(tau * math.log(4), rel=1e-4)


def test_pulled_edge_refuses_a_move_against_its_sense():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(threestate.ThreeStateError, match="not a rise"):
        threestate.pulled_edge(times, np.full(11, 1.0), 1.0, 0.0, kit_thresholds(), True)


# the pull

def test_pull_keeps_the_own_charge_within_the_arc_floor(monkeypatch):
    monkeypatch.setattr(threestate, "output_capacitance", lambda model, output: 1e-15)
    monkeypatch.setattr(threestate.spec, "arc_limits", lambda: (5.0, 2e-12))
    # 2 ps times 0.1 e over 1 fF
    pull = threestate.pull_resistance(ThreeStateModel, "Z")
    assert pull == pytest.approx(543.656, rel=1e-5)
    # the worst load drains the own charge for exactly the floor, lighter and heavier ones less
    own = 1e-15
    worst = own * (10 / math.e - 1)
    for load, share in ((worst, 1.0), (0.5 * worst, 0.97), (2 * worst, 0.97)):
        drain = pull * (own + load) * math.log(10 * own / (own + load))
        assert drain <= 2e-12 * share * (1 + 1e-9)
    assert pull * (own + worst) * math.log(10 * own / (own + worst)) == pytest.approx(2e-12)


@pytest.mark.parametrize("pull", [None, 0.0, -1e3, math.inf])
def test_disable_with_a_capacitor_alone_fails(pull):
    members = [(Case("TE", {"A": 0}, False), 10e-12, 5e-15)]
    with pytest.raises(threestate.ThreeStateError, match="capacitor alone"):
        threestate.measure(ThreeStateModel, "Z", members, Thresholds(), pull)


def test_one_run_takes_one_kind():
    members = [(Case("TE", {"A": 0}, False), 10e-12, 5e-15),
               (Case("TE", {"A": 0}, True), 10e-12, 5e-15)]
    with pytest.raises(threestate.ThreeStateError, match="one kind"):
        threestate.measure(ThreeStateModel, "Z", members, Thresholds(), 1e3)


def test_disable_batch_is_bounded():
    members = [(Case("TE", {"A": 0}, False), 10e-12, 5e-15)] * (threestate.DISABLE_BATCH + 1)
    with pytest.raises(threestate.ThreeStateError, match="more than"):
        threestate.measure(ThreeStateModel, "Z", members, Thresholds(), 1e3)


# on the einvp_1 model

@pytest.mark.ngspice
def test_pin_current_from_the_tables_equals_the_loads(einvp_model, monkeypatch):
    """the cell's table current and charge derivative at Z against the pull's and the load
    capacitor's current, which KCL makes equal at every converged step"""
    runs = []
    real = threestate.transient

    def keep(*arguments, **keywords):
        runs.append(real(*arguments, **keywords))
        return runs[-1]
    monkeypatch.setattr(threestate, "transient", keep)
    thresholds = kit_thresholds()
    pull = threestate.pull_resistance(einvp_model, "Z")
    load = 5e-15
    runs.clear()
    threestate.measure(einvp_model, "Z", [(Case("TE", {"A": 1}, False), 10e-12, load)],
                       thresholds, pull)
    result = runs[0]
    count = result.counts[0]
    times = result.times[0, :count]
    volts = result.volts[0, :count]
    cell = threestate.cell_pin_current(einvp_model, result.nodes, times, volts, "Z")
    loads = threestate.load_current(times, volts[:, result.nodes.index("Z")], einvp_model.vdd,
                                    pull, load)
    assert abs(cell[0]) > 1e-5
    assert np.abs(cell - loads).max() < 0.01 * abs(cell[0])


@pytest.mark.ngspice
def test_disable_against_ngspice_at_ten_picoseconds(einvp_model, tmp_path):
    """delay and transition of both disable edges at a 10 ps TE slew into 5 fF, the solver's
    against ngspice's own measures on the cell's netlist"""
    thresholds = kit_thresholds()
    pull = threestate.pull_resistance(einvp_model, "Z")
    cell = cells.read_cell(spec.netlist_path(EINVP), EINVP)
    corner = spec.corner("tt")
    slew, load = 10e-12, 5e-15
    chunks = [disable_chunk(cell, corner, "Z", "TE", {"A": level}, slew, load, pull, thresholds,
                            f"a{level}") for level in (0, 1)]
    results = run_chunks(chunks, tmp_path, jobs=2)
    percent, floor = spec.arc_limits()
    for level in (0, 1):
        delay, transition, _ = threestate.measure(
            einvp_model, "Z", [(Case("TE", {"A": level}, False), slew, load)], thresholds, pull)
        simulated = disable_result(results[f"a{level}"]["disable.txt"])
        for own, other in zip((delay[0], transition[0]), simulated):
            assert other > 0
            assert abs(own - other) <= max(percent / 100 * abs(other), floor), (level, own, other)


@pytest.mark.ngspice
def test_enable_starts_at_the_opposite_rail(einvp_model, monkeypatch):
    starts = []
    real = timing.transient

    def keep(circuit, initial, *arguments, **keywords):
        starts.append(initial[:, circuit.nodes.index("Z")].copy())
        return real(circuit, initial, *arguments, **keywords)
    monkeypatch.setattr(timing, "transient", keep)
    members = [(Case("TE", {"A": level}, True), 10e-12, 5e-15) for level in (0, 1)]
    delay, transition, rise = threestate.measure(einvp_model, "Z", members, kit_thresholds())
    assert starts[0].tolist() == [0.0, einvp_model.vdd]
    assert rise.tolist() == [True, False]
    assert np.all(delay > 0) and np.all(transition > 0)


# enable edges against ngspice

def test_enable_result_reads_agreeing_rows():
    table = np.array([[0.0, -35e-12, 119e-12, 1.8], [1e-12, -35e-12, 119e-12, 1.8]])
    assert samples.enable_result(table, 1.8, "t") == (-35e-12, 119e-12)


@pytest.mark.parametrize("table, start", [
    (np.zeros((0, 4)), 1.8),
    ([[0.0, -35e-12, 119e-12]], 1.8),
    ([[0.0, -35e-12, 119e-12, 1.8], [1e-12, -35e-12, 119e-12]], 1.8),
    ([[0.0, -35e-12, np.nan, 1.8]], 1.8),
    ([[0.0, -35e-12, 119e-12, 1.8], [1e-12, -34e-12, 119e-12, 1.8]], 1.8),
    ([[0.0, -35e-12, 119e-12, 1.8]], 0.0),
    ([[0.0, -35e-12, 119e-12, 1.8]], 1.7985),
    ([[0.0, -35e-12, 0.0, 1.8]], 1.8),
])
def test_enable_result_refuses_a_garbled_table_or_a_wrong_start(table, start):
    with pytest.raises(SpiceError):
        samples.enable_result(table, start, "t")


def test_enable_members_are_both_levels_of_a_at_every_point():
    members = samples.enable_members(ThreeStateModel())
    assert len(members) == 2 * len(samples.ENABLE_POINTS)
    assert {(case.pin, case.input_rising, case.state["A"]) for _, case, _, _ in members} == {
        ("TE", True, 0), ("TE", True, 1)}
    assert {(slew, load) for _, _, slew, load in members} == set(samples.ENABLE_POINTS)


@pytest.mark.parametrize("errors", [(0.3, 1.2), (1.2, 0.3)])
def test_enable_share_is_the_worst_member(monkeypatch, errors):
    """the solver's figures off ngspice's by a share of the bound in one member each, in both
    orders; the 2 ps floor sets the bound at these delays"""
    einvp_model = ThreeStateModel()
    members = samples.enable_members(einvp_model)[:2]
    monkeypatch.setattr(samples, "enable_members", lambda model: members)
    monkeypatch.setattr(threestate, "measure", lambda *arguments: (
        np.array([10e-12, 10e-12]), np.array([20e-12, 20e-12]), None))
    reference = {EINVP: [(10e-12 + 2e-12 * error, 20e-12) for error in errors]}
    found = samples.enable_shares([einvp_model], reference, kit_thresholds())
    assert found[EINVP] == pytest.approx(1.2)
    with pytest.raises(samples.SamplesError):
        samples.enable_shares([einvp_model], {EINVP: reference[EINVP][:1]}, kit_thresholds())


@pytest.mark.ngspice
def test_enable_against_ngspice_at_a_slow_edge_into_the_lightest_load(einvp_model, tmp_path):
    """delay and transition of both enable edges at a 1.23 ns TE slew into 0.5 fF, the solver's
    against ngspice's own measures on the cell's netlist, Z starting at the opposite rail"""
    thresholds = kit_thresholds()
    cell = cells.read_cell(spec.netlist_path(EINVP), EINVP)
    corner = spec.corner("tt")
    slew, load = 1.23e-9, 0.5e-15
    cases = [Case("TE", {"A": level}, True) for level in (0, 1)]
    chunks = [samples.enable_chunk(cell, corner, "Z", case, slew, load, thresholds, f"a{number}")
              for number, case in enumerate(cases)]
    results = run_chunks(chunks, tmp_path, jobs=2)
    delay, transition, _ = threestate.measure(einvp_model, "Z",
                                              [(case, slew, load) for case in cases], thresholds)
    percent, floor = spec.arc_limits()
    for number, level in enumerate((0, 1)):
        simulated = samples.enable_result(results[f"a{number}"]["enable.txt"],
                                          corner.vdd * level, f"a{number}")
        for own, other in zip((delay[number], transition[number]), simulated):
            assert abs(own - other) <= max(percent / 100 * abs(other), floor), (level, own, other)


@pytest.mark.ngspice
def test_output_capacitance_against_ngspice(einvp_model, tmp_path):
    """Z with TE low ramped over its swing: the charge through the pin in ngspice, the largest
    over A's levels, against the solver's"""
    cell = cells.read_cell(spec.netlist_path(EINVP), EINVP)
    corner = spec.corner("tt")
    chunks = [pin_charge_chunk(cell, corner, "Z", {"A": level, "TE": 0}, f"z{level}")
              for level in (0, 1)]
    results = run_chunks(chunks, tmp_path, jobs=2)
    simulated = max(results[chunk.name]["charge.txt"][-1, 1] for chunk in chunks) / corner.vdd
    own = threestate.output_capacitance(einvp_model, "Z")
    percent = spec.limit("characterisation", "pin_capacitance_pct")
    floor = spec.limit("characterisation", "pin_capacitance_ff") * 1e-15
    # the inner node behind the on device holds about half of it
    assert simulated > 1.2e-15
    assert abs(own - simulated) <= max(percent / 100 * simulated, floor), (own, simulated)
