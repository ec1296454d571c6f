from pathlib import Path

import numpy as np

from irstage import cells, logic, spec
from irstage.characterise import GMIN, cell_instance, node
from irstage.ngspice import Chunk, fill, number, run_chunks, template
from irstage.solver import crossing
from irstage.timing import input_crossing, measure

STEPS = 4000


def arc_chunk(cell, corner, output, cases, name):
    """cases: (pin, state, input_rising, slew, load, ramp, stop) each; one transient per case"""
    vdd = corner.vdd
    pins, sources = cell_instance(cell, vdd)
    sources += [f"v_{pin.lower()} {node(pin)} 0 dc 0 pwl(0 0 1 0)" for pin in cell.inputs]
    loads = [f"c_{pin.lower()} {node(pin)} 0 1f" for pin in cell.outputs]
    lines = []
    outputs = {}
    for number_, (pin, state, rising, _slew, load, ramp, stop) in enumerate(cases):
        for other in cell.inputs:
            if other == pin:
                first, last = (0.0, vdd) if rising else (vdd, 0.0)
                points = [0, first, ramp, last, 1, last]
            else:
                first = vdd * state[other]
                points = [0, first, 1, first]
            lines.append(f"alter @v_{other.lower()}[pwl] = [ {' '.join(number(p) for p in points)} ]")
            lines.append(f"alter v_{other.lower()} dc = {number(first)}")
        for other in cell.outputs:
            lines.append(f"alter c_{other.lower()} = {number(load if other == output else 1e-15)}")
        step = stop / STEPS
        lines.append(f"tran {number(step)} {number(stop)} 0 {number(step)}")
        lines.append(f"linearize v({node(pin)}) v({node(output)})")
        lines.append(f"wrdata case{number_}.txt v({node(pin)}) v({node(output)})")
        lines.append("destroy all")
        outputs[f"case{number_}.txt"] = (None, 3)
    deck = fill(template("arc.sp"), cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), netlist=Path(cell.path).resolve(), pins=pins,
                sources="\n".join(sources), loads="\n".join(loads), cases="\n".join(lines))
    return Chunk(name, deck, outputs)


def transistor_arcs(cell_name, corner_name, output, cases, thresholds, run_dir, netlist=None,
                    jobs=None):
    """delay and transition of each (pin, state, input_rising, slew, load, stop) at transistor level"""
    corner = spec.corner(corner_name)
    netlist = Path(netlist or Path("cells") / "sky130" / f"{cell_name}.spice")
    cell = cells.read_cell(netlist, cell_name)
    vdd = corner.vdd
    full = []
    for pin, state, rising, slew, load, stop in cases:
        full.append((pin, state, rising, slew, load, thresholds.ramp_time(slew, rising), stop))
    chunk = arc_chunk(cell, corner, output, full, f"{cell_name}.arcs")
    data = run_chunks([chunk], run_dir, jobs)[chunk.name]
    expression = logic.function(cell_name, output)
    results = []
    for number_, (pin, state, rising, slew, load, ramp, stop) in enumerate(full):
        table = data[f"case{number_}.txt"]
        t, v_out = table[:, 0], table[:, 2]
        before = logic.evaluate(expression, {**state, pin: 0 if rising else 1})
        after = logic.evaluate(expression, {**state, pin: 1 if rising else 0})
        delay, transition = measure(t, v_out, vdd, thresholds, rising, after > before, ramp)
        # the deck's own input must cross where the solver's stimulus does
        threshold_in = thresholds.input_rise if rising else thresholds.input_fall
        expected = input_crossing(thresholds, rising, ramp)
        measured = crossing(t, table[:, 1], vdd * threshold_in / 100.0, rising)
        if abs(measured - expected) > max(1e-3 * ramp, 0.05e-12):
            raise ValueError(f"{pin} crossed at {measured:.4g} s in ngspice, expected {expected:.4g} s")
        results.append((delay, transition))
    return np.array(results)
