import itertools
from types import SimpleNamespace

import numpy as np
import pytest

from irstage import cells, leakage, spec
from irstage.leakage import LeakageError
from irstage.ngspice import GMIN, SpiceError, run_chunks

RAILS = ("VPWR", "VPB", "VGND", "VNB")
VDD = 1.8


def fake_cell(inputs=("A", "B")):
    return SimpleNamespace(name="nokit_cell", inputs=inputs, rails=RAILS)


def rows(cell, late=False, drift=0.0):
    """source currents as ngspice gives them: into the positive node, so the supply negative"""
    found = []
    for number, state in enumerate(leakage.states(cell)):
        supply = 1e-12 * (number + 1)
        currents = [-supply, -1e-15, 0.2 * supply, 0.8 * supply + 1e-15]
        later = [value * (1 + drift) for value in currents] if late else []
        found.append([number, *currents, *later, *(VDD * state[pin] for pin in cell.inputs)])
    return np.array(found)


# states

def test_state_order_is_fixed():
    assert leakage.states(fake_cell()) == [{"A": 0, "B": 0}, {"A": 0, "B": 1},
                                           {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_states_are_every_vector_once():
    cell = fake_cell(("A1", "A2", "B1", "B2"))
    found = leakage.states(cell)
    vectors = [tuple(state[pin] for pin in cell.inputs) for state in found]
    assert len(found) == 16
    assert sorted(vectors) == sorted(itertools.product((0, 1), repeat=4))
    assert all(list(state) == list(cell.inputs) for state in found)


# parse

def test_currents_are_drawn_from_each_rail():
    cell = fake_cell()
    found = leakage.currents({"leakage.txt": rows(cell)}, cell)
    assert [state for state, _ in found] == leakage.states(cell)
    state, drawn = found[2]
    assert drawn["VPWR"] == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert drawn["VGND"] == pytest.approx(-0.6e-12, rel=1e-9, abs=0)
    assert sum(drawn.values()) == pytest.approx(0.0, abs=1e-24)
    assert leakage.power(drawn, VDD) == pytest.approx(VDD * (3e-12 + 1e-15), rel=1e-9, abs=0)


def garble(data, how):
    if how == "rows":
        return data[:-1]
    if how == "columns":
        return data[:, :-1]
    if how == "nan":
        data[1, 2] = np.nan
    if how == "order":
        data[[1, 2], 0] = data[[2, 1], 0]
    if how == "swapped":
        data[[1, 2]] = data[[2, 1]]
        data[:, 0] = np.arange(len(data))
    if how == "level":
        data[3, -1] = 1.7
    return data


@pytest.mark.parametrize("how, error, message", [
    ("rows", SpiceError, "shape"), ("columns", SpiceError, "shape"),
    ("nan", SpiceError, "non-finite"), ("order", SpiceError, "in order"),
    ("swapped", LeakageError, "inputs at"), ("level", LeakageError, "inputs at"),
])
def test_garbled_leakage_output_raises(how, error, message):
    cell = fake_cell()
    with pytest.raises(error, match=message):
        leakage.currents({"leakage.txt": garble(rows(cell), how)}, cell)


def test_missing_leakage_output_raises():
    cell = fake_cell()
    with pytest.raises(LeakageError, match="no leakage.txt"):
        leakage.currents({"held.txt": rows(cell)}, cell)


def test_held_currents_must_have_settled():
    cell = fake_cell()
    chosen = leakage.states(cell)
    tables = {"held.txt": rows(cell, late=True, drift=0.999 * leakage.SETTLED)}
    assert len(leakage.held_currents(tables, cell, chosen, VDD)) == 4
    tables = {"held.txt": rows(cell, late=True, drift=1.001 * leakage.SETTLED)}
    with pytest.raises(LeakageError, match="still move"):
        leakage.held_currents(tables, cell, chosen, VDD)


def test_power_of_an_unknown_rail_raises():
    with pytest.raises(LeakageError, match="unknown rail"):
        leakage.power({"VDD": 1e-12}, VDD)


# comparison

def drawn(supply, well=1e-16):
    return {"VPWR": supply, "VPB": well, "VGND": -0.2 * supply, "VNB": -0.8 * supply - well}


def test_agreement_just_past_the_bound_fails():
    percent = spec.limit("liberty", "leakage_pct")
    reference = drawn(5e-12)
    for sign in (1, -1):
        assert leakage.agrees(reference, drawn(5e-12 * (1 + sign * 0.999 * percent / 100)),
                              VDD, percent)
        assert not leakage.agrees(reference, drawn(5e-12 * (1 + sign * 1.001 * percent / 100)),
                                  VDD, percent)


def test_agreement_checks_each_rail_above_a_share():
    percent = spec.limit("liberty", "leakage_pct")
    reference = drawn(5e-12)

    # the same power with the ground current moved from VGND to VNB
    moved = dict(reference, VGND=-0.1 * 5e-12, VNB=-0.9 * 5e-12 - 1e-16)
    assert not leakage.agrees(reference, moved, VDD, percent)

    # a well current far below a share of the largest may differ
    assert leakage.agrees(reference, dict(reference, VPB=3e-16), VDD, percent)


def test_agreement_of_different_rails_raises():
    with pytest.raises(LeakageError, match="rails differ"):
        leakage.agrees(drawn(5e-12), {"VPWR": 5e-12}, VDD, 5.0)


# decks

def test_one_operating_point_per_state_far_below_the_default_gmin():
    name = "sky130_fd_sc_hd__nand2_1"
    cell = cells.read_cell(spec.netlist_path(name), name)
    chunk = leakage.leakage_chunk(cell, spec.corner("tt"), "leak")
    lines = chunk.deck.splitlines()
    assert lines.count("op") == 4
    assert leakage.LEAKAGE_GMIN <= GMIN / 1000
    assert f".option gmin={leakage.LEAKAGE_GMIN:.9g} " in chunk.deck
    assert chunk.outputs == {"leakage.txt": (4, 1 + 4 + 2)}


def test_held_state_must_hold_every_input():
    name = "sky130_fd_sc_hd__nand2_1"
    cell = cells.read_cell(spec.netlist_path(name), name)
    with pytest.raises(LeakageError, match="every input"):
        leakage.held_chunk(cell, spec.corner("tt"), [{"A": 1}], "held")


# ngspice

def simulate(name, chosen, run_dir):
    corner = spec.corner("tt")
    cell = cells.read_cell(spec.netlist_path(name), name)
    chunks = [leakage.leakage_chunk(cell, corner, "op"),
              leakage.held_chunk(cell, corner, chosen, "held")]
    found = run_chunks(chunks, run_dir, jobs=2)
    return (cell, corner, leakage.currents(found["op"], cell, corner.vdd),
            leakage.held_currents(found["held"], cell, chosen, corner.vdd))


@pytest.mark.ngspice
# inv_4 is compared with the leakage its model file stores, below
@pytest.mark.parametrize("name, state", [
    # every inner node is held by a device that is on, so the transient settles in time
    ("sky130_fd_sc_hd__a22oi_1", {"A1": 0, "A2": 1, "B1": 0, "B2": 1}),
])
def test_operating_point_against_a_held_transient(tmp_path, name, state):
    cell, corner, points, held = simulate(name, [state], tmp_path)
    percent = spec.limit("liberty", "leakage_pct")
    reference = next(currents for found, currents in points if found == state)
    (found, other), = held
    assert found == state
    print(name, state, {rail: f"{value * 1e12:.4f} pA" for rail, value in reference.items()},
          {rail: f"{value * 1e12:.4f} pA" for rail, value in other.items()})
    assert reference["VPWR"] > 0 and reference["VGND"] < 0
    assert leakage.agrees(reference, other, corner.vdd, percent)


@pytest.mark.ngspice
def test_operating_point_resolves_below_the_default_abstol(tmp_path):
    """the same states with tolerances a hundred times tighter give the same currents"""
    name = "sky130_fd_sc_hd__inv_4"
    corner = spec.corner("tt")
    cell = cells.read_cell(spec.netlist_path(name), name)
    chunk = leakage.leakage_chunk(cell, corner, "op")
    tight = leakage.leakage_chunk(cell, corner, "tight")
    tight.deck = tight.deck.replace("reltol=1e-6 abstol=1e-16 vntol=1e-9",
                                    "reltol=1e-8 abstol=1e-18 vntol=1e-11")
    assert tight.deck != chunk.deck
    found = run_chunks([chunk, tight], tmp_path, jobs=2)
    for (state, first), (_, second) in zip(leakage.currents(found["op"], cell, corner.vdd),
                                           leakage.currents(found["tight"], cell, corner.vdd)):
        largest = max(abs(value) for value in first.values())
        for rail, value in first.items():
            assert abs(second[rail] - value) <= 1e-3 * largest, (state, rail)
        assert largest < 20e-12


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__a22oi_1"])
def test_leakage_is_the_devices_and_not_the_gmin(tmp_path, name):
    """a hundredth of the gmin moves no state's power by more than the leakage bound, so the
    junctions' gmin is not what is stored; at ngspice's default gmin inv_4 drew 7.69 pA with A
    low against 0.50 pA, and a22oi_1's smallest state is the most sensitive of both cells"""
    corner = spec.corner("tt")
    cell = cells.read_cell(spec.netlist_path(name), name)
    chunks = [leakage.leakage_chunk(cell, corner, "op"),
              leakage.leakage_chunk(cell, corner, "lower", gmin=leakage.LEAKAGE_GMIN / 100)]
    found = run_chunks(chunks, tmp_path, jobs=2)
    percent = spec.limit("liberty", "leakage_pct")
    stored = leakage.currents(found["op"], cell, corner.vdd)
    lower = leakage.currents(found["lower"], cell, corner.vdd)
    for (state, reference), (same, other) in zip(stored, lower):
        assert state == same
        expected = leakage.power(reference, corner.vdd)
        assert abs(leakage.power(other, corner.vdd) - expected) <= percent / 100 * expected, state


@pytest.mark.ngspice
def test_stored_leakage_against_a_held_transient(tt_models, tmp_path):
    """the leakage the model file holds, not a fresh operating point, against the second
    simulation"""
    name = "sky130_fd_sc_hd__inv_4"
    cell_model = tt_models[name]
    corner = spec.corner("tt")
    cell = cells.read_cell(spec.netlist_path(name), name)
    chosen = [{"A": 0}, {"A": 1}]
    found = run_chunks([leakage.held_chunk(cell, corner, chosen, "held")], tmp_path, jobs=2)
    held = leakage.held_currents(found["held"], cell, chosen, corner.vdd)
    stored = {tuple(entry["state"].items()): entry["currents"] for entry in cell_model.leakage}
    assert len(stored) == 2
    percent = spec.limit("liberty", "leakage_pct")
    for state, other in held:
        assert leakage.agrees(stored[tuple(state.items())], other, corner.vdd, percent), state
