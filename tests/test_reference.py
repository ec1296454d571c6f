import numpy as np
import pytest
from liberty.parser import parse_liberty

from irstage import cells, index, library, liberty, logic, spec
from irstage.ngspice import run_chunks
from irstage.reference import transistor_arcs
from irstage.timing import Thresholds, measure_edges
from transistor import pin_charge_chunk

pytestmark = pytest.mark.ngspice


def kit_thresholds():
    return Thresholds.from_header(liberty.read_header(spec.kit_liberty("tt")).thresholds)


def sensitising_states(cell_name, inputs, outputs, pin):
    states = []
    for output in outputs:
        for state, _ in logic.side_states(cell_name, inputs, output, pin):
            if state not in states:
                states.append(state)
    return states


def ngspice_pin_capacitances(cell_name, run_dir):
    """largest integrated charge over the swing, divided by the swing, over the side states in
    which each input switches an output"""
    corner = spec.corner("tt")
    cell = cells.read_cell(spec.netlist_path(cell_name), cell_name)
    chunks = {}
    for pin in cell.inputs:
        for k, state in enumerate(sensitising_states(cell_name, cell.inputs, cell.outputs, pin)):
            chunks[(pin, k)] = pin_charge_chunk(cell, corner, pin, state, f"{pin}{k}")
    results = run_chunks(list(chunks.values()), run_dir, jobs=2)
    capacitances = {}
    for (pin, _), chunk in chunks.items():
        charge = results[chunk.name]["charge.txt"][-1, 1]
        assert charge > 0, (cell_name, chunk.name)
        capacitances[pin] = max(capacitances.get(pin, 0.0), charge / corner.vdd)
    return capacitances


def test_written_pin_capacitance_against_ngspice(tt_models, tmp_path):
    header = liberty.read_header(spec.kit_liberty("tt"))
    views = []
    for cell_model in tt_models.values():
        pins = []
        for pin in cell_model.inputs:
            capacitance = library.pin_capacitance(cell_model, pin)
            pins.append(liberty.Pin(pin, "input", capacitance, capacitance, capacitance))
        for output in cell_model.outputs:
            pins.append(liberty.Pin(output, "output",
                                    function=logic.function(cell_model.cell, output)))
        views.append(liberty.CellView(cell_model.cell,
                                      liberty.cell_area(cell_model.cell, spec.kit_lef()), pins,
                                      dict(library.PG_PINS)))
    path = tmp_path / "pins.lib"
    liberty.write_library(path, "irstage_pins", header, index.slews(), index.loads(50e-15), views,
                          "irstage pin capacitance check")
    written = parse_liberty(path.read_text())

    percent = spec.limit("characterisation", "pin_capacitance_pct")
    floor = spec.limit("characterisation", "pin_capacitance_ff") * 1e-15
    checked = 0
    for cell_model in tt_models.values():
        simulated = ngspice_pin_capacitances(cell_model.cell, tmp_path / cell_model.cell)
        assert sorted(simulated) == sorted(cell_model.inputs)
        group = written.get_group("cell", cell_model.cell)
        for pin, want in simulated.items():
            pin_group = group.get_group("pin", pin)
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                got = float(pin_group[name]) * header.cap_unit_f
                assert abs(got - want) <= max(percent / 100 * want, floor), \
                    (cell_model.cell, pin, name, got, want)
                checked += 1
    assert checked == 3 * 3


@pytest.mark.parametrize("cell_name", ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1"])
def test_largest_load_reaches_the_output_slew_limit(tt_models, tmp_path, cell_name):
    """the slowest arc at the fastest index slew and the largest load ends within the output
    slew limit and not far below it, in the solver and in ngspice"""
    cell_model = tt_models[cell_name]
    thresholds = kit_thresholds()
    largest = library.largest_load(cell_model, thresholds)
    (output,) = cell_model.outputs
    cases = [case for case, _ in library.arc_cases(cell_model, output)]
    edges, _ = measure_edges(cell_model, output, cases, [index.SLEW_MIN], [largest], thresholds)
    transitions = [float(edge.transition[0, 0]) for edge in edges]
    slowest = int(np.argmax(transitions))
    case = cases[slowest]
    assert 0.8 * index.OUTPUT_SLEW_MAX < transitions[slowest] <= index.OUTPUT_SLEW_MAX

    (spice,) = transistor_arcs(cell_name, "tt", output,
                               [(case.pin, case.state, case.input_rising, index.SLEW_MIN, largest,
                                 6e-9)], thresholds, tmp_path)
    assert 0.8 * index.OUTPUT_SLEW_MAX < spice[1] <= index.OUTPUT_SLEW_MAX, (case, spice[1])
