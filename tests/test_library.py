from pathlib import Path

import numpy as np
import pytest

from irstage import index, library, model
from irstage.timing import Case, Edge

ROOT = Path(__file__).resolve().parent.parent
SLEWS = np.array([1e-10, 2e-10, 3e-10])
LOADS = np.array([1e-15, 2e-15])
CASES = [Case("A", {}, True), Case("A", {}, False)]


class FakeModel:
    cell = "sky130_fd_sc_hd__inv_4"


def fake_measure(delay, transition):
    """stands in for the solver: delay and transition as functions of case, slew and load"""
    def measure(cell_model, output, members, thresholds):
        d = np.array([delay(CASES.index(case), slew, load) for case, slew, load in members])
        t = np.array([transition(CASES.index(case), slew, load) for case, slew, load in members])
        return d, t, np.zeros(len(members), dtype=bool), None
    return measure


def flat(number, slew, load):
    return 1e-12 + 0.01 * slew + 1e2 * load


def bowed(scale, only_case=None):
    # a bow of scale * (slew / 100 ps)^2: linear interpolation misses the middle of every slew
    # interval by scale / 4, which the 2 ps floor of the arc bound judges at these small values
    def value(number, slew, load):
        if only_case is not None and number != only_case:
            return flat(number, slew, load)
        return flat(number, slew, load) + scale * (slew / 1e-10) ** 2
    return value


def refine(monkeypatch, delay, transition):
    monkeypatch.setattr(library, "measure_members", fake_measure(delay, transition))
    index = library.Index(FakeModel(), "Y", CASES, None)
    return index.refine(SLEWS, LOADS)


def test_linear_tables_keep_their_index(monkeypatch):
    slews, loads, worst = refine(monkeypatch, flat, flat)
    assert np.array_equal(slews, SLEWS) and np.array_equal(loads, LOADS)
    assert worst < 1e-6


def test_bow_just_inside_the_share_keeps_the_index(monkeypatch):
    slews, _, worst = refine(monkeypatch, bowed(3.9e-12), flat)
    assert np.array_equal(slews, SLEWS)
    assert worst == pytest.approx(3.9 / 4 / 2, rel=1e-6)


def test_bow_just_past_the_share_halves_the_slew_intervals(monkeypatch):
    slews, loads, worst = refine(monkeypatch, bowed(4.1e-12), flat)
    assert np.allclose(slews, [1e-10, 1.5e-10, 2e-10, 2.5e-10, 3e-10], rtol=1e-12, atol=0)
    assert np.array_equal(loads, LOADS)
    assert worst == pytest.approx(4.1 / 16 / 2, rel=1e-6)


@pytest.mark.parametrize("delay, transition", [
    (bowed(4.1e-12, only_case=1), flat),
    (flat, bowed(4.1e-12, only_case=0)),
])
def test_worst_over_cases_and_tables_in_either_order(monkeypatch, delay, transition):
    slews, _, _ = refine(monkeypatch, delay, transition)
    assert len(slews) == 5


def test_bow_in_load_refines_loads_only(monkeypatch):
    def value(number, slew, load):
        return flat(number, slew, load) + 4.1e-12 * (load / 1e-15) ** 2
    loads = np.array([1e-15, 2e-15, 3e-15])
    monkeypatch.setattr(library, "measure_members", fake_measure(value, flat))
    slews, refined, _ = library.Index(FakeModel(), "Y", CASES, None).refine(SLEWS, loads)
    assert np.array_equal(slews, SLEWS)
    assert np.allclose(refined, [1e-15, 1.5e-15, 2e-15, 2.5e-15, 3e-15], rtol=1e-12, atol=0)


def test_kink_that_never_converges_fails(monkeypatch):
    def kink(number, slew, load):
        return 50e-12 + 1e3 * abs(slew - 1.37e-10)
    with pytest.raises(ValueError, match="still misses"):
        refine(monkeypatch, kink, flat)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_missing_value_fails(monkeypatch, bad):
    def broken(number, slew, load):
        return bad if slew > 2.5e-10 else flat(number, slew, load)
    with pytest.raises(ValueError, match="not finite"):
        refine(monkeypatch, flat, broken)


# centre of a grid cell

@pytest.mark.parametrize("slew_bow, load_bow, slew_count, load_count", [
    (3e-12, 2e-12, 5, 2),
    (2e-12, 3e-12, 3, 3),
])
def test_centre_error_goes_to_the_direction_that_misses_more(monkeypatch, slew_bow, load_bow,
                                                              slew_count, load_count):
    # edges miss by a quarter of their bow (0.75 and 0.5 ps, inside half the 2 ps floor) and
    # the centre by both quarters (1.25 ps, past it), so the centre alone refines the index
    def value(number, slew, load):
        return (flat(number, slew, load) + slew_bow * (slew / 1e-10) ** 2
                + load_bow * (load / 1e-15) ** 2)
    slews, loads, _ = refine(monkeypatch, value, flat)
    assert (len(slews), len(loads)) == (slew_count, load_count)


# picks over cases and states

class TwoInputModel:
    cell = "sky130_fd_sc_hd__nand2_1"
    inputs = ["A", "B"]
    outputs = ["Y"]
    vdd = 1.8


@pytest.mark.parametrize("worst", range(4))
def test_largest_load_takes_the_slowest_case(monkeypatch, worst):
    transitions = [100e-12, 150e-12, 200e-12, 250e-12]
    transitions[worst], transitions[-1] = transitions[-1], transitions[worst]

    def measure(cell_model, output, cases, slews, loads, thresholds):
        assert len(cases) == 4 and list(slews) == [index.SLEW_MIN]
        assert list(loads) == [library.TRIAL_LOAD]
        return [Edge(np.zeros((1, 1)), np.full((1, 1), t), True) for t in transitions], None
    monkeypatch.setattr(library, "measure_edges", measure)
    expected = 0.9 * library.TRIAL_LOAD * index.OUTPUT_SLEW_MAX / 250e-12
    assert library.largest_load(TwoInputModel(), None) == pytest.approx(expected, rel=1e-12, abs=0)


class AndOrModel:
    cell = "sky130_fd_sc_hd__a22oi_1"
    inputs = ["A1", "A2", "B1", "B2"]
    outputs = ["Y"]
    vdd = 1.8


@pytest.mark.parametrize("largest", range(3))
def test_pin_capacitance_takes_the_largest_state(monkeypatch, largest):
    # A1 switches Y in three side states: A2 high and B1 & B2 not both high
    charges = [2.0e-15, 2.5e-15, 3.0e-15]
    charges[largest], charges[-1] = charges[-1], charges[largest]
    seen = []

    def charge(cell_model, pin, state, vdd):
        seen.append(state)
        return charges[len(seen) - 1] * vdd
    monkeypatch.setattr(library, "pin_charge", charge)
    assert library.pin_capacitance(AndOrModel(), "A1") == pytest.approx(3.0e-15, rel=1e-12, abs=0)
    assert len(seen) == 3 and all(state["A2"] == 1 for state in seen)


class EnableInverter:
    cell = "sky130_fd_sc_hd__einvp_1"
    inputs = ["A", "TE", "X"]
    outputs = ["Z"]
    vdd = 1.8


def test_three_state_pins_measured_with_the_output_off_or_switching():
    # A with the driver off, TE where it turns Z on and off
    assert library.capacitance_states(EnableInverter(), "A") == [{"TE": 0, "X": 0},
                                                                 {"TE": 0, "X": 1}]
    assert library.capacitance_states(EnableInverter(), "TE") == [
        {"A": 0, "X": 0}, {"A": 0, "X": 1}, {"A": 1, "X": 0}, {"A": 1, "X": 1}]


def test_pin_that_switches_nothing_refused():
    with pytest.raises(ValueError, match="X switches no output"):
        library.pin_capacitance(EnableInverter(), "X")


# output slew limit of a view

class InverterModel:
    cell = "sky130_fd_sc_hd__inv_4"
    corner = "tt"
    inputs = ["A"]
    outputs = ["Y"]
    vdd = 1.8


def view_with(monkeypatch, peaks):
    """cell_view on a fake solver whose transition grows bilinearly in slew and load, so the
    index stays as it is, and peaks at the last slew and load at peaks[case]"""
    slews = np.array([5e-12, 50e-12, 500e-12])
    largest = 10e-15

    def measure(cell_model, output, members, thresholds):
        delay = np.full(len(members), 20e-12)
        transition = np.array([0.5e-9 + (peaks[CASES.index(case)] - 0.5e-9)
                               * slew / slews[-1] * load / largest
                               for case, slew, load in members])
        rising = np.array([not case.input_rising for case, _, _ in members])
        return delay, transition, rising, None
    monkeypatch.setattr(library, "measure_members", measure)
    monkeypatch.setattr(library, "largest_load", lambda cell_model, thresholds: largest)
    monkeypatch.setattr(library, "pin_capacitance", lambda cell_model, pin: 2e-15)
    return library.cell_view(InverterModel(), None, 6.256, slews)


@pytest.mark.parametrize("peaks", [(1.0001, 0.9), (0.9, 1.0001)])
def test_output_slew_just_past_the_limit_refused(monkeypatch, peaks):
    limit = index.OUTPUT_SLEW_MAX * 1.001
    with pytest.raises(ValueError, match="passes the 1500 ps limit"):
        view_with(monkeypatch, [peak * limit for peak in peaks])


def test_output_slew_just_inside_the_limit_written(monkeypatch):
    limit = index.OUTPUT_SLEW_MAX * 1.001
    view, note = view_with(monkeypatch, [0.9999 * limit, 0.9 * limit])
    arc = view.pins[-1].arcs[0]
    assert arc.tables["fall_transition"].max() == pytest.approx(0.9999 * limit, rel=1e-9, abs=0)
    assert arc.tables["rise_transition"].max() == pytest.approx(0.9 * limit, rel=1e-9, abs=0)
    assert "largest output slew 1501 ps" in note


# supply of a model

class Reached(Exception):
    pass


@pytest.mark.parametrize("offset, refused", [(1.01e-9, True), (-1.01e-9, True),
                                             (0.99e-9, False), (-0.99e-9, False)])
def test_model_supply_against_the_corner(monkeypatch, tmp_path, offset, refused):
    netlist = ROOT / "cells" / "sky130" / "sky130_fd_sc_hd__inv_4.spice"

    def load(path):
        found = InverterModel()
        found.vdd = 1.8 + offset
        found.netlist_hash = model.netlist_hash(netlist)
        return found

    def area(cell, lef):
        raise Reached(cell)
    monkeypatch.setattr(library.model, "load", load)
    monkeypatch.setattr(library.liberty, "cell_area", area)
    expected = ((ValueError, model.ModelError), "model at") if refused else (Reached, "inv_4")
    with pytest.raises(expected[0], match=expected[1]):
        library.build("tt", ["sky130_fd_sc_hd__inv_4"], build_dir=tmp_path, log=lambda text: None)


# the pool of arc cases

class PoolModel:
    corner = "tt"
    outputs = ["Y"]
    vdd = 1.8

    def __init__(self, cell, inputs):
        self.cell = cell
        self.inputs = inputs


POOL_MODELS = {"sky130_fd_sc_hd__inv_4": ["A"], "sky130_fd_sc_hd__nand2_1": ["A", "B"]}


def pool_fakes(monkeypatch, bad=None):
    """a solver whose delay bows in slew for B's cases and in load for the others, so that
    the index grows along both axes; bad, if given, is a cell whose delays come back
    non-finite"""
    def measure(cell_model, output, members, thresholds):
        delay = np.array([flat(0, slew, load) + (4e-12 * (slew / 1e-10) ** 2 if case.pin == "B"
                                                 else 4e-11 * (load / 1e-15) ** 2)
                          for case, slew, load in members])
        if cell_model.cell == bad:
            delay[-1] = np.nan
        rising = np.array([not case.input_rising for case, _, _ in members])
        return delay, delay / 2, rising, None
    monkeypatch.setattr(library, "measure_members", measure)
    monkeypatch.setattr(library, "largest_load", lambda cell_model, thresholds: LOADS[-1] * 1.5)
    monkeypatch.setattr(library, "pin_capacitance",
                        lambda cell_model, pin: 1e-15 * (1 + cell_model.inputs.index(pin)))
    monkeypatch.setattr(library.model, "load",
                        lambda path: PoolModel(Path(path).stem, POOL_MODELS[Path(path).stem]))
    monkeypatch.setattr(library, "LARGEST_BATCH", 7)
    monkeypatch.setattr(library.spec, "arc_limits", lambda: (0.1, 1e-12))


@pytest.mark.parametrize("order", [["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1"],
                                   ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_4"]])
def test_pool_of_arc_cases_gives_the_serial_views(monkeypatch, order):
    pool_fakes(monkeypatch)
    work = [library.CellWork(position, f"{name}.npz", PoolModel(name, POOL_MODELS[name]), None,
                             1.0 + position, SLEWS) for position, name in enumerate(order)]
    notes = []
    views = library.solve_views(work, 2, notes.append)
    assert [view.name for view in views] == order
    assert len(notes) == 2
    for position, (name, view) in enumerate(zip(order, views)):
        serial, _ = library.cell_view(PoolModel(name, POOL_MODELS[name]), None, 1.0 + position,
                                      SLEWS)
        assert len(view.slews) > len(SLEWS) or name.endswith("inv_4")
        assert len(view.loads) > index.LOAD_COUNT
        assert np.array_equal(view.slews, serial.slews)
        assert np.array_equal(view.loads, serial.loads)
        for pin, expected in zip(view.pins, serial.pins):
            assert (pin.name, pin.capacitance) == (expected.name, expected.capacitance)
            for arc, twin in zip(pin.arcs, expected.arcs):
                assert (arc.related_pin, arc.when) == (twin.related_pin, twin.when)
                assert arc.tables.keys() == twin.tables.keys()
                for name_ in arc.tables:
                    assert np.array_equal(arc.tables[name_], twin.tables[name_])


def test_pool_refuses_a_non_finite_member(monkeypatch):
    pool_fakes(monkeypatch, bad="sky130_fd_sc_hd__nand2_1")
    work = [library.CellWork(position, f"{name}.npz", PoolModel(name, POOL_MODELS[name]), None,
                             1.0, SLEWS) for position, name in enumerate(POOL_MODELS)]
    with pytest.raises(library.LibraryError, match="nand2_1: a solved delay or transition is "
                                                   "not finite"):
        library.solve_views(work, 2, lambda text: None)


# arcs listed as misses

class ThreeStateModel:
    cell = "sky130_fd_sc_hd__einvp_1"
    corner = "tt"
    inputs = ["A", "TE"]
    outputs = ["Z"]
    vdd = 1.8


DISABLE_A = "TE-Z@A/three_state_disable"
# a 5 ps step against the 2 ps floor, halved by the interpolation across it
STEP_SHARE = "1.25"


def three_state_view(monkeypatch, listed, stepped=True):
    """cell_view of a three-state cell on fake solvers, every table flat but the disable arc
    with A high, whose delay steps by 5 ps at 150 ps of slew when stepped, which no index
    refinement can follow"""
    def step(case, slew):
        return 5e-12 * (slew > 150e-12) if stepped and case == Case("TE", {"A": 1}, False) else 0.0

    def combinational(cell_model, output, members, thresholds):
        delay = np.array([flat(0, slew, load) for _, slew, load in members])
        return delay, delay / 2, np.array([not case.input_rising for case, _, _ in members]), None

    def three_state(cell_model, output, members, thresholds, pull=None):
        assert pull == 1e3
        delay = np.array([flat(0, slew, load) + step(case, slew) for case, slew, load in members])
        rising = np.array([library.threestate.rise_table(cell_model.cell, output, case)
                           for case, _, _ in members])
        return delay, delay / 2, rising
    monkeypatch.setattr(library, "measure_members", combinational)
    monkeypatch.setattr(library.threestate, "measure", three_state)
    monkeypatch.setattr(library.threestate, "pull_resistance", lambda cell_model, output: 1e3)
    monkeypatch.setattr(library.threestate, "output_capacitance",
                        lambda cell_model, output: 0.8e-15)
    monkeypatch.setattr(library, "largest_load", lambda cell_model, thresholds: 10e-15)
    monkeypatch.setattr(library, "pin_capacitance", lambda cell_model, pin: 2e-15)
    return library.cell_view(ThreeStateModel(), None, 3.75, np.array([5e-12, 50e-12, 500e-12]),
                             listed)


def test_listed_arc_left_out(monkeypatch):
    view, note = three_state_view(monkeypatch, {DISABLE_A: f"steps by 5 ps, {STEP_SHARE} of it"})
    pin = view.pins[-1]
    assert pin.three_state == "!TE" and pin.capacitance == 0.8e-15
    kept = [(arc.related_pin, arc.when, arc.timing_type, sorted(arc.tables)) for arc in pin.arcs]
    assert ("TE", "A", "three_state_disable", ["cell_rise", "rise_transition"]) not in kept
    assert ("TE", "!A", "three_state_disable", ["cell_fall", "fall_transition"]) in kept
    assert ("TE", "A", "three_state_enable", ["cell_fall", "fall_transition"]) in kept
    assert len(kept) == 4
    assert f"{DISABLE_A} left out as listed" in note
    assert "1.00 kOhm pull" in note


def test_unlisted_arc_that_cannot_be_refined_fails(monkeypatch):
    with pytest.raises(library.LibraryError, match=r"TE falling with \{'A': 1\}"):
        three_state_view(monkeypatch, None)


def test_listed_arc_that_interpolates_fails_as_stale(monkeypatch):
    with pytest.raises(library.LibraryError, match="row must be removed"):
        three_state_view(monkeypatch, {DISABLE_A: f"steps by 5 ps, {STEP_SHARE} of it"},
                         stepped=False)


def test_listed_arc_of_no_such_name_fails(monkeypatch):
    with pytest.raises(library.LibraryError, match="no arc of the cell"):
        three_state_view(monkeypatch, {"TE-Z@A/three_state_enable_rise": "5 ps"})


def test_three_state_cell_unlisted_and_flat_keeps_every_arc(monkeypatch):
    view, note = three_state_view(monkeypatch, None, stepped=False)
    assert len(view.pins[-1].arcs) == 5
    assert "left out" not in note


@pytest.mark.parametrize("reason", ["steps by 5 ps, 1.20 of it", "steps by 5 ps"])
def test_listed_arc_whose_row_states_another_miss_fails(monkeypatch, reason):
    with pytest.raises(library.LibraryError, match="must state as '1.25 of'"):
        three_state_view(monkeypatch, {DISABLE_A: reason})
