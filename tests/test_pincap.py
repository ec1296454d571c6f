import stat
from pathlib import Path

import numpy as np
import pytest

from irstage import cells, model, pincap, solver, spec
from irstage.ngspice import SpiceError, number, run_chunks
from irstage.pincap import Case, CellCheck, PinCapError, Result
from irstage.tables import TableError

CASES = Path(__file__).resolve().parent / "cases" / "pincap"
VDD = 1.8


def result(spice, error, tail=0.0, pin="A"):
    percent, floor = pincap.limits()
    return Result(Case(pin, {}, True), spice + error, spice, pincap.bound(spice, percent, floor),
                  tail)


# cases

def test_cases_cover_every_pin_state_and_edge_once():
    found = pincap.cases("sky130_fd_sc_hd__nand2_1", ("A", "B"), ("Y",))
    keys = [(case.pin, tuple(case.state.items()), case.edge) for case in found]
    assert len(keys) == len(set(keys)) == 8
    assert ("B", (("A", 0),), "fall") in keys
    assert all(case.pin not in case.state for case in found)


def test_disabled_output_is_measured_in_every_state_of_the_other_inputs():
    found = pincap.cases("sky130_fd_sc_hd__einvp_1", ("A", "TE"), ("Z",))
    keys = [(case.pin, tuple(case.state.items()), case.edge) for case in found]
    assert len(keys) == len(set(keys)) == 12
    outputs = [key for key in keys if key[0] == "Z"]
    assert sorted(outputs) == sorted((("Z", (("A", level), ("TE", 0)), edge))
                                     for level in (0, 1) for edge in ("rise", "fall"))
    assert ("A", (("TE", 0),), "rise") in keys


def test_disabled_output_missing_from_the_cell_is_refused():
    with pytest.raises(PinCapError, match="no output Z"):
        pincap.cases("sky130_fd_sc_hd__einvp_1", ("A", "TE"), ("Y",))


# bound

@pytest.mark.parametrize("spice, bound", [(4e-15, 0.2e-15), (1e-15, 0.1e-15)])
def test_error_just_past_the_bound_fails(spice, bound):
    # 4 fF takes the percent side of the bound, 1 fF the floor
    assert pincap.bound(spice, *pincap.limits()) == pytest.approx(bound, rel=1e-12, abs=0)
    for sign in (1, -1):
        assert result(spice, sign * bound * 0.999).passed
        failed = result(spice, sign * bound * 1.001)
        assert not failed.passed
        assert "over the bound" in pincap.result_line(failed)
        assert "over the bound" not in pincap.result_line(result(spice, sign * bound * 0.999))


def test_tail_just_past_its_share_fails():
    bound = 0.1e-15
    settled = result(1e-15, 0.0, tail=pincap.SETTLED * bound * 0.999)
    moving = result(1e-15, 0.0, tail=-pincap.SETTLED * bound * 1.001)
    assert settled.passed
    assert not moving.passed
    assert "still settling" in pincap.result_line(moving)
    assert "over the bound" in pincap.result_line(moving)
    assert "over the bound" not in pincap.result_line(settled)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_same_in_either_order(order):
    # the larger error in femtofarads is the smaller share of its bound
    cases = [result(4e-15, 0.15e-15, pin="A"), result(1e-15, 0.09e-15, pin="B")]
    check = CellCheck("nokit_cell", "tt", [cases[k] for k in order])
    assert check.worst.case.pin == "B"
    assert check.passed
    lines, data = pincap.report(check)
    assert data["worst"]["pin"] == "B"
    assert "worst B" in lines[-1] and lines[-1].endswith("passed")


def test_report_of_a_failed_case():
    check = CellCheck("nokit_cell", "tt", [result(1e-15, 0.05e-15, pin="A"),
                                           result(1e-15, -0.2e-15, pin="B")])
    lines, data = pincap.report(check)
    assert not check.passed and not data["passed"]
    assert "over the bound" in lines[1] and "over the bound" not in lines[0]
    assert data["cases"][1]["error_ff"] == pytest.approx(-0.2, rel=1e-9, abs=0)
    assert lines[-1].endswith("failed")


def test_no_case_is_no_pass():
    check = CellCheck("nokit_cell", "tt", [])
    assert not check.passed
    with pytest.raises(PinCapError):
        check.worst


# ngspice output

def two_cases():
    return [Case("A", {"B": 0}, True), Case("A", {"B": 0}, False)]


def table(rows):
    return np.array([[k, *row] for k, row in enumerate(rows)], dtype=float)


def test_charge_rows_give_signed_capacitance():
    rows = [(2e-15 * VDD, 2e-15 * VDD, 0.0, VDD), (-2.1e-15 * VDD, -2.1e-15 * VDD, VDD, 0.0)]
    values, tails = pincap.spice_capacitances(table(rows), two_cases(), VDD, "deck.sp")
    assert values == pytest.approx([2e-15, 2.1e-15], rel=1e-12, abs=0)
    assert tails == pytest.approx([0.0, 0.0], abs=1e-30)


@pytest.mark.parametrize("rows, error, message", [
    ([(1e-15, 1e-15, 0.0, VDD)], SpiceError, "shape"),
    ([(1e-15, 1e-15, 0.0, VDD, 0.0), (1e-15, 1e-15, VDD, 0.0, 0.0)], SpiceError, "shape"),
    ([(1e-15, 1e-15, 0.0, VDD), (np.nan, 1e-15, VDD, 0.0)], SpiceError, "non-finite"),
    # a rise read as a fall
    ([(-1e-15, -1e-15, VDD, 0.0), (1e-15, 1e-15, 0.0, VDD)], PinCapError, "expected"),
    # a ramp that stopped short of the rail
    ([(1e-15, 1e-15, 0.0, 1.7), (-1e-15, -1e-15, VDD, 0.0)], PinCapError, "expected"),
])
def test_garbled_charge_rows_raise(rows, error, message):
    with pytest.raises(error, match=message):
        pincap.spice_capacitances(table(rows), two_cases(), VDD, "deck.sp")


def test_rows_out_of_order_raise():
    rows = table([(1e-15, 1e-15, 0.0, VDD), (-1e-15, -1e-15, VDD, 0.0)])
    rows[:, 0] = [1, 0]
    with pytest.raises(SpiceError, match="in order"):
        pincap.spice_capacitances(rows, two_cases(), VDD, "deck.sp")


def fake_ngspice(folder, text):
    """a stand-in for ngspice that writes the given charge table and exits 0"""
    path = folder / "fake_ngspice"
    path.write_text(f"#!/bin/sh\nprintf '{text}' > charge.txt\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


@pytest.mark.parametrize("text, message", [
    ("0 1e-15 1e-15 0 1.8\\n", "1 rows, expected 2"),
    ("0 1e-15 1e-15 0 1.8\\n1 x 1e-15 1.8 0\\n", "not numeric"),
])
def test_garbled_ngspice_output_raises(tmp_path, text, message):
    cell = linear_cap()
    chunk = pincap.pin_charge_chunk(cell, spec.corner("tt"), two_cases(), "garbled")
    with pytest.raises(SpiceError, match=message):
        run_chunks([chunk], tmp_path / "runs", ngspice=fake_ngspice(tmp_path, text))


def test_missing_ngspice_output_raises(tmp_path):
    path = tmp_path / "silent_ngspice"
    path.write_text("#!/bin/sh\nexit 0\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    chunk = pincap.pin_charge_chunk(linear_cap(), spec.corner("tt"), two_cases(), "silent")
    with pytest.raises(SpiceError, match="wrote no charge.txt"):
        run_chunks([chunk], tmp_path / "runs", ngspice=str(path))


# model side

COUPLING = 2e-15
GROUND = 1e-15
SERIES = COUPLING * GROUND / (COUPLING + GROUND)


def coupled_model(inner_current):
    """an input A coupled by 2 fF to an inner node N that has 1 fF to ground; the current
    into N is a function of A and N"""
    axis = np.round(np.arange(-1.6, 2.85, 0.1), 9)
    gate, inner = np.meshgrid(axis, axis, indexing="ij")
    current = {"A": np.zeros_like(gate), "N": inner_current(gate, inner)}
    charge = {"A": COUPLING * (gate - inner), "N": COUPLING * (inner - gate) + GROUND * inner}
    group = model.GroupTable("couple", ["A", "N"], [], [axis, axis], current, [axis, axis], charge)
    return model.Model("nokit_float", "tt", VDD, 25.0, ["A"], [], ["N"], [], [group], "", "",
                       (-1.6, 2.8), {})


def model_figures(cell_model):
    found = pincap.cases(cell_model.cell, cell_model.inputs, cell_model.outputs)
    charges, reasons = pincap.model_ramps(cell_model, found)
    figures = {case.edge: charge / (VDD if case.rising else -VDD)
               for case, charge in zip(found, charges)}
    return figures, dict(zip((case.edge for case in found), reasons))


def test_linear_capacitors_in_series_by_hand():
    """N keeps the charge the ramp leaves it, so A sees 2 fF in series with 1 fF on both
    edges; a settled N would give the full 2 fF"""
    figures, reasons = model_figures(coupled_model(lambda gate, inner: 1e-12 * inner))
    assert reasons == {"rise": None, "fall": None}
    assert figures["rise"] == pytest.approx(SERIES, rel=1e-4, abs=0)
    assert figures["fall"] == pytest.approx(SERIES, rel=1e-4, abs=0)


def test_rise_and_fall_differ_where_a_node_floats():
    """a clamp from N holds it at 1 V, so the rise lifts N by 1 V of the 1.2 V that the
    divider gives and the fall takes N down to -1.2 V: 2 fF times 0.8 V over 1.8 V rising,
    2 fF times 0.6 V over 1.8 V falling"""
    def clamped(gate, inner):
        return 1e-4 * np.maximum(inner - 1.0, 0.0) + 1e-12 * inner
    figures, reasons = model_figures(coupled_model(clamped))
    assert reasons == {"rise": None, "fall": None}
    # N ends within the solver's local error of the clamp's 1 V after its 30 ps decay
    tolerance = COUPLING * solver.LTE_TOLERANCE / VDD
    assert figures["rise"] == pytest.approx(COUPLING * 0.8 / VDD, rel=0, abs=tolerance)
    assert figures["fall"] == pytest.approx(COUPLING * 0.6 / VDD, rel=1e-4, abs=0)


def test_disabled_output_charges_the_node_behind_a_device_that_is_on():
    """Z has 1 fF of its own and reaches 0.5 fF on the inner node through 10 uS, a tenth of
    a nanosecond, so the inner node follows Z to the rail and the pin takes both charges"""
    axis = np.round(np.arange(-0.9, 2.75, 0.1), 9)
    output, inner = np.meshgrid(axis, axis, indexing="ij")
    through = 1e-5 * (output - inner)
    current = {"Z": through, "sp": -through + 1e-12 * inner}
    charge = {"Z": 1e-15 * output, "sp": 0.5e-15 * inner}
    group = model.GroupTable("pass", ["Z", "sp"], [], [axis, axis], current, [axis, axis],
                             charge)
    cell_model = model.Model("nokit_three_state", "tt", VDD, 25.0, ["A", "TE"], ["Z"], ["sp"],
                             [], [group], "", "", (-0.9, 2.7), {})
    found = [Case("Z", {"A": 0, "TE": 0}, rising) for rising in (True, False)]
    charges, reasons = pincap.model_ramps(cell_model, found)
    assert reasons == [None, None]
    assert charges == pytest.approx([1.5e-15 * VDD, -1.5e-15 * VDD], rel=1e-3, abs=0)


def test_case_the_solver_cannot_finish_is_a_miss_with_its_reason():
    """1 nA into N with A high has no balance inside the table, so the fall, which starts
    there, has no dc start; the rise starts with A low and still gives its figure"""
    def pushed(gate, inner):
        return 1e-9 * gate / VDD + 1e-12 * inner
    cell_model = coupled_model(pushed)
    figures, reasons = model_figures(cell_model)
    assert reasons["rise"] is None and np.isfinite(figures["rise"])
    assert "did not converge" in reasons["fall"] and np.isnan(figures["fall"])

    percent, floor = pincap.limits()
    results = [Result(Case("A", {}, rising), figures[edge], 1e-15,
                      pincap.bound(1e-15, percent, floor), 0.0, reasons[edge])
               for rising, edge in ((True, "rise"), (False, "fall"))]
    missed = results[1]
    assert not missed.passed
    assert "a miss: " in pincap.result_line(missed) and reasons["fall"] in pincap.result_line(missed)
    for order in (results, results[::-1]):
        check = CellCheck("nokit_float", "tt", order)
        assert check.worst is missed
        lines, data = pincap.report(check)
        assert lines[-1].endswith("fall without a model figure, failed")
        entries = {case["edge"]: case for case in data["cases"]}
        assert entries["fall"]["model_ff"] is None
        assert entries["fall"]["reason"] == reasons["fall"]
        assert entries["rise"]["model_ff"] == pytest.approx(figures["rise"] * 1e15, rel=1e-12)


def test_case_that_leaves_an_input_unset_raises():
    cell_model = coupled_model(lambda gate, inner: 1e-12 * inner)
    cell_model.inputs = ["A", "B"]
    with pytest.raises(PinCapError, match="leaves B unset"):
        pincap.model_ramps(cell_model, [Case("A", {}, True)])


def test_garbled_charge_table_raises():
    cell_model = coupled_model(lambda gate, inner: 1e-12 * inner)
    cell_model.groups[0].charge["N"][3, 4] = np.nan
    with pytest.raises(TableError, match="non-finite"):
        pincap.model_ramps(cell_model, [Case("A", {}, True)])


# ngspice

def linear_cap():
    path = CASES / "linear_cap.spice"
    return cells.Cell("linear_cap", str(path), ("A", "B", "VGND"), ("A", "B"), (), ("VGND",),
                      (), (), (), ())


@pytest.mark.ngspice
def test_linear_capacitors_against_a_hand_calculation(tmp_path):
    """10 fF on A and 4 fF on B, each ramped with the other held: C times the swing"""
    corner = spec.corner("tt")
    cell = linear_cap()
    found = pincap.cases(cell.name, cell.inputs, cell.outputs)
    chunk = pincap.pin_charge_chunk(cell, corner, found, "linear")
    data = run_chunks([chunk], tmp_path)["linear"]["charge.txt"]
    values, _ = pincap.spice_capacitances(data, found, corner.vdd, "linear")
    expected = [10e-15 if case.pin == "A" else 4e-15 for case in found]
    assert values == pytest.approx(expected, rel=0.005, abs=0)

    # a rise read as a fall is caught
    swapped = [Case(case.pin, case.state, not case.rising) for case in found]
    with pytest.raises(PinCapError, match="expected"):
        pincap.spice_capacitances(data, swapped, corner.vdd, "linear")


@pytest.mark.ngspice
def test_failed_measurement_raises(tmp_path):
    # the pin voltage asked for after the end of the run
    corner = spec.corner("tt")
    chunk = pincap.pin_charge_chunk(linear_cap(), corner, two_cases(), "late")
    stop = f"at={number(pincap.STOP)}"
    assert stop in chunk.deck
    chunk.deck = chunk.deck.replace(stop, f"at={number(2 * pincap.STOP)}")
    with pytest.raises(SpiceError):
        run_chunks([chunk], tmp_path)


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1"])
def test_every_pin_and_state_against_ngspice(tt_models, tmp_path, cell):
    check = pincap.check_cell(tt_models[cell], spec.netlist_path(cell), tmp_path, jobs=1)
    lines, data = pincap.report(check)
    print("\n".join(lines))
    inputs = tt_models[cell].inputs
    assert len(check.results) == 2 * len(inputs) * 2 ** (len(inputs) - 1)
    assert check.passed, "\n".join(lines)
    assert data["passed"]
