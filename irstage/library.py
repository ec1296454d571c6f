import time
from pathlib import Path

import numpy as np

from irstage import index, liberty, logic, model, spec
from irstage.timing import Thresholds, measure_edge, pin_charge

PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
TRIAL_LOAD = 50e-15


def largest_load(cell_model, thresholds):
    """load at which the slowest output edge, at the fastest index slew, reaches the slew limit"""
    worst = 0.0
    for output in cell_model.outputs:
        for pin in cell_model.inputs:
            for state, _sense in logic.side_states(cell_model.cell, cell_model.inputs, output, pin):
                for rising in (True, False):
                    edge, _ = measure_edge(cell_model, output, pin, state, rising,
                                           [index.SLEW_MIN], [TRIAL_LOAD], thresholds)
                    worst = max(worst, float(edge.transition[0, 0]))
    # the output slew grows in proportion to the load well past the trial load
    return 0.9 * TRIAL_LOAD * index.OUTPUT_SLEW_MAX / worst


def cell_view(cell_model, thresholds, area, slews, log=print):
    vdd = cell_model.vdd
    largest = largest_load(cell_model, thresholds)
    loads = index.loads(largest)
    pins = []
    arcs_by_output = {output: [] for output in cell_model.outputs}
    worst_transition = 0.0
    for output in cell_model.outputs:
        for pin in cell_model.inputs:
            for state, sense in logic.side_states(cell_model.cell, cell_model.inputs, output, pin):
                tables = {}
                for rising in (True, False):
                    edge, _ = measure_edge(cell_model, output, pin, state, rising, slews, loads,
                                           thresholds)
                    kind = "rise" if edge.output_rising else "fall"
                    tables[f"cell_{kind}"] = edge.delay
                    tables[f"{kind}_transition"] = edge.transition
                    worst_transition = max(worst_transition, float(edge.transition.max()))
                arcs_by_output[output].append(liberty.Arc(pin, sense, logic.when(state),
                                                          logic.sdf_cond(state), tables))
    if worst_transition > index.OUTPUT_SLEW_MAX * 1.001:
        raise ValueError(f"{cell_model.cell}: output slew {worst_transition * 1e12:.1f} ps "
                         f"passes the {index.OUTPUT_SLEW_MAX * 1e12:.0f} ps limit")
    for pin in cell_model.inputs:
        others = [name for name in cell_model.inputs if name != pin]
        charges = []
        for levels in np.ndindex(*([2] * len(others))):
            state = dict(zip(others, (int(level) for level in levels)))
            charges.append(pin_charge(cell_model, pin, state, vdd))
        capacitance = float(np.mean(charges)) / vdd
        pins.append(liberty.Pin(pin, "input", capacitance, capacitance, capacitance))
    for output in cell_model.outputs:
        pins.append(liberty.Pin(output, "output", function=logic.function(cell_model.cell, output),
                                arcs=arcs_by_output[output]))
    log(f"{cell_model.cell} {cell_model.corner}: loads to {largest * 1e15:.1f} fF, "
        f"largest output slew {worst_transition * 1e12:.0f} ps")
    return liberty.CellView(cell_model.cell, area, pins, dict(PG_PINS), loads)


def build(corner_name, cell_names, build_dir="build", log=print):
    corner = spec.corner(corner_name)
    header = liberty.read_header(spec.kit_liberty(corner.name))
    thresholds = Thresholds.from_header(header.thresholds)
    slews = index.slews()
    views = []
    started = time.monotonic()
    for name in cell_names:
        cell_model = model.load(Path(build_dir) / corner.name / "mcsm" / f"{name}.npz")
        if abs(cell_model.vdd - corner.vdd) > 1e-9:
            raise ValueError(f"{name}: model at {cell_model.vdd} V, corner at {corner.vdd} V")
        area = liberty.cell_area(name, spec.kit_lef())
        views.append(cell_view(cell_model, thresholds, area, slews, log))
    path = Path(build_dir) / corner.name / f"irstage_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, f"irstage_{corner.name}", header, slews, index.loads(2e-15 * 10),
                          views, f"written by irstage library.build from the solver, corner "
                          f"{corner.name}, {len(views)} cells")
    log(f"{path}: {len(views)} cells in {time.monotonic() - started:.0f} s")
    return path
