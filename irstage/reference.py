import re
from pathlib import Path

import numpy as np

from irstage import cells, logic, spec
from irstage.ngspice import (GMIN, Chunk, SpiceError, cell_instance, fill, node, number,
                             ordered_table, run_chunks, template)
from irstage.timing import input_crossing

STEPS = 4000
MEASURED = "measured.txt"
# the deck's input must cross its threshold where the solver's stimulus does, within a
# share of the ramp or a floor for the fastest ramps
CROSSING_SHARE = 1e-3
CROSSING_FLOOR = 0.05e-12


def crossing_measure(name, node_, vdd, thresholds, rising):
    """a .meas of the last time an input passes its threshold"""
    level = vdd * (thresholds.input_rise if rising else thresholds.input_fall) / 100
    return (f"meas tran {name} when v({node_})={number(level)} "
            f"{'rise' if rising else 'fall'}=LAST")


def edge_measures(delay_name, slew_name, input_node, output_node, vdd, thresholds,
                  input_rising, output_rising):
    """.meas lines of the delay from an input's threshold to the output's, and of the time
    between the output's slew thresholds, each at its last crossing"""
    level_in = vdd * (thresholds.input_rise if input_rising else thresholds.input_fall) / 100
    level_out = vdd * (thresholds.output_rise if output_rising else thresholds.output_fall) / 100
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if output_rising
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    first, second = (lower, upper) if output_rising else (upper, lower)
    edge_in = "rise" if input_rising else "fall"
    edge_out = "rise" if output_rising else "fall"
    source, target = f"v({input_node})", f"v({output_node})"
    return [
        f"meas tran {delay_name} trig {source} val={number(level_in)} {edge_in}=LAST "
        f"targ {target} val={number(level_out)} {edge_out}=LAST",
        f"meas tran {slew_name} trig {target} val={number(vdd * first / 100)} {edge_out}=LAST "
        f"targ {target} val={number(vdd * second / 100)} {edge_out}=LAST"]


def measure_lines(number_, input_node, output_node, vdd, thresholds, input_rising,
                  output_rising):
    """control lines that measure the last transient with ngspice and append one row to
    measured.txt: the case number, the input's threshold crossing, the delay and the time
    between the output's slew thresholds; the deck sets wr_singlescale and appendwrite"""
    name = f"case{number_}"
    return [
        crossing_measure(f"{name}_input", input_node, vdd, thresholds, input_rising),
        *edge_measures(f"{name}_delay", f"{name}_slew", input_node, output_node, vdd, thresholds,
                       input_rising, output_rising),
        # the measurements live in the transient's plot; a plot of their own gives wrdata one row
        "set run = $curplot",
        "setplot new",
        f"let case = {number_}",
        f"let input = {{$run}}.{name}_input",
        f"let delay = {{$run}}.{name}_delay",
        f"let slew = {{$run}}.{name}_slew",
        f"wrdata {MEASURED} input delay slew",
    ]


def failed_cases(log):
    """case numbers of the measurements that ngspice reports as failed"""
    found = set()
    for line in log.splitlines():
        if re.search(r"failed|error: measure", line, re.IGNORECASE):
            found.update(int(k) for k in re.findall(r"\bcase(\d+)_\w+", line))
    return sorted(found)


def run_measured(chunk, run_dir, labels, jobs=None):
    """run a deck built with measure_lines; a measurement that fails names its case"""
    try:
        table = run_chunks([chunk], run_dir, jobs)[chunk.name][MEASURED]
    except SpiceError as error:
        log = Path(run_dir) / chunk.name / "ngspice.out"
        failed = failed_cases(log.read_text()) if log.is_file() else []
        if not failed:
            raise
        names = "; ".join(labels[k] if k < len(labels) else f"case {k}" for k in failed)
        raise SpiceError(f"{error}: no measurement for {names}") from None
    return ordered_table(table, len(labels), table.shape[1], f"{chunk.name}: {MEASURED}")


def read_measured(table, labels, thresholds):
    """input crossing, delay and transition of every case; a transition must be positive"""
    slew = table[:, 3]
    backwards = np.nonzero(slew <= 0)[0]
    if len(backwards):
        raise SpiceError(f"{labels[backwards[0]]}: output passes its slew thresholds out of order")
    return table[:, 1], table[:, 2], slew / thresholds.derate


def check_input_crossing(label, measured, expected, ramp):
    tolerance = max(CROSSING_SHARE * ramp, CROSSING_FLOOR)
    if abs(measured - expected) > tolerance:
        raise ValueError(f"{label}: input crossed at {measured:.6g} s in ngspice, expected "
                         f"{expected:.6g} s")


def arc_chunk(cell, corner, output, cases, thresholds, name):
    """cases: (pin, state, input_rising, slew, load, ramp, stop) each; one transient per case"""
    vdd = corner.vdd
    expression = logic.function(cell.name, output)
    pins, sources = cell_instance(cell, vdd)
    sources += [f"v_{pin.lower()} {node(pin)} 0 dc 0 pwl(0 0 1 0)" for pin in cell.inputs]
    loads = [f"c_{pin.lower()} {node(pin)} 0 1f" for pin in cell.outputs]
    lines = []
    for number_, (pin, state, rising, _slew, load, ramp, stop) in enumerate(cases):
        before = logic.evaluate(expression, {**state, pin: 0 if rising else 1})
        after = logic.evaluate(expression, {**state, pin: 1 if rising else 0})
        if before == after:
            raise ValueError(f"{cell.name}: {pin} does not switch {output} with {state}")
        for other in cell.inputs:
            if other == pin:
                first, last = (0.0, vdd) if rising else (vdd, 0.0)
                points = [0, first, ramp, last, 1, last]
            else:
                first = vdd * state[other]
                points = [0, first, 1, first]
            values = " ".join(number(point) for point in points)
            lines.append(f"alter @v_{other.lower()}[pwl] = [ {values} ]")
            lines.append(f"alter v_{other.lower()} dc = {number(first)}")
        for other in cell.outputs:
            lines.append(f"alter c_{other.lower()} = {number(load if other == output else 1e-15)}")
        step = stop / STEPS
        lines.append(f"tran {number(step)} {number(stop)} 0 {number(step)}")
        lines += measure_lines(number_, node(pin), node(output), vdd, thresholds, rising,
                               after > before)
        lines.append("destroy all")
    deck = fill(template("arc.sp"), cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), netlist=Path(cell.path).resolve(), pins=pins,
                sources="\n".join(sources), loads="\n".join(loads), cases="\n".join(lines))
    return Chunk(name, deck, {MEASURED: (len(cases), 4)})


def transistor_arcs(cell_name, corner_name, output, cases, thresholds, run_dir, netlist=None,
                    jobs=None):
    """delay and transition of each (pin, state, input_rising, slew, load, stop) at transistor
    level, measured by ngspice"""
    corner = spec.corner(corner_name)
    netlist = Path(netlist) if netlist else spec.netlist_path(cell_name)
    cell = cells.read_cell(netlist, cell_name)
    full = []
    labels = []
    for pin, state, rising, slew, load, stop in cases:
        full.append((pin, state, rising, slew, load, thresholds.ramp_time(slew, rising), stop))
        labels.append(f"{cell_name} {pin} {'rise' if rising else 'fall'} with {state}, "
                      f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
    chunk = arc_chunk(cell, corner, output, full, thresholds, f"{cell_name}.arcs")
    table = run_measured(chunk, run_dir, labels, jobs)
    crossings, delay, transition = read_measured(table, labels, thresholds)
    for label, measured, (_, _, rising, _, _, ramp, _) in zip(labels, crossings, full):
        check_input_crossing(label, measured, input_crossing(thresholds, rising, ramp), ramp)
    return np.stack([delay, transition], axis=1)
