import functools
import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irstage import cells, logic, spec
from irstage.ngspice import (GMIN, Chunk, fill, number, ordered_table, rail_node,
                             rail_voltage, run_chunks, template)
from irstage.reference import crossing_measure, edge_measures
from irstage.solver import Circuit, SolverError, solve_dc, transient, warm
from irstage.timing import every_level, gathered_edge, input_crossing

EDGES = {"rise": True, "fall": False}
NET_KINDS = {"none": (), "pi": ("c1_ff", "r_ohm", "c2_ff"), "ladder": ("r_ohm", "c_ff", "sections")}
CASE_KEYS = {"name", "corner", "driver", "output", "side", "input", "net", "load_ff", "receiver"}
INPUT_KEYS = {"pin", "edge", "slew_ps", "offset_ps"}
RECEIVER_KEYS = {"cell", "pin", "side", "load_ff"}
# the first input crosses its threshold this long after the latest start that any offset of
# either sign could ask for, so no ramp starts before zero
LEAD = 20e-12
CHUNK_CASES = 6
# transistor runs: largest step as a share of the run, and a pessimistic drive and receiver pin
# capacitance for the settling time
STEPS = 4000
WEAKEST_DRIVE = 60e3
RECEIVER_GUESS = 10e-15
# an input of the transistor deck must cross where the case puts it; ngspice's .meas finds a
# ramp's crossing exactly between its breakpoints, and wrdata writes nine digits
CROSSING_TOLERANCE = 10e-15
# the solver's side of the playback comparison: a local truncation error of ngspice's relative
# tolerance there, as a share of the supply
TIGHT_TOLERANCE = 1e-5
TIGHT_STEPS = 30000


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Input:
    pin: str
    rising: bool
    slew: float
    offset: float


@dataclass(frozen=True)
class Net:
    kind: str
    values: tuple = ()   # (c1, r, c2) of a pi model, (r, c, sections) of a ladder

    def capacitance(self):
        if self.kind == "pi":
            return self.values[0] + self.values[2]
        if self.kind == "ladder":
            return self.values[1]
        return 0.0

    def resistance(self):
        if self.kind == "pi":
            return self.values[1]
        if self.kind == "ladder":
            return self.values[0]
        return 0.0

    def sections(self):
        if self.kind == "pi":
            return 1
        if self.kind == "ladder":
            return self.values[2]
        return 0


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin: str
    side: tuple   # (pin, level) pairs
    load: float

    def output(self):
        return next(iter(logic.FUNCTIONS[self.cell]))


@dataclass(frozen=True)
class StageCase:
    name: str
    source: str
    corner: str
    driver: str
    output: str
    inputs: tuple
    side: tuple
    net: Net
    load: float
    receivers: tuple

    def structure(self):
        """what a deck or a batch holds fixed: its cells, nets and nodes"""
        return (self.corner, self.driver, self.output, self.net.kind, self.net.sections(),
                tuple((receiver.cell, receiver.pin) for receiver in self.receivers))

    def before(self):
        """driver input levels before any input switches"""
        levels = dict(self.side)
        for entry in self.inputs:
            levels[entry.pin] = 0 if entry.rising else 1
        return levels

    def after(self):
        levels = dict(self.side)
        for entry in self.inputs:
            levels[entry.pin] = 1 if entry.rising else 0
        return levels

    def output_rising(self):
        expression = logic.function(self.driver, self.output)
        return logic.evaluate(expression, self.after()) > logic.evaluate(expression, self.before())


# case files

def _fail(path, name, key, text):
    where = f"{path}: case {name}" if name else f"{path}"
    raise StageError(f"{where}: {key}: {text}")


def _number(path, name, table, key, low=None, above=None, where=""):
    if key not in table:
        _fail(path, name, where + key, "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, name, where + key, f"not a number: {value!r}")
    if low is not None and value < low:
        _fail(path, name, where + key, f"{value} is below {low}")
    if above is not None and value <= above:
        _fail(path, name, where + key, f"{value} must be above {above}")
    return float(value)


def _unknown(path, name, table, allowed, where):
    extra = sorted(set(table) - allowed)
    if extra:
        _fail(path, name, f"{where}{extra[0]}", "unknown key")


def _levels(path, name, table, key, cell, needed, where=""):
    key = where + key
    levels = table.get(key.rpartition(".")[2], {})
    if not isinstance(levels, dict):
        _fail(path, name, key, "not a table of pin levels")
    for pin, level in levels.items():
        if pin not in needed:
            _fail(path, name, f"{key}.{pin}", f"not a side input of {cell}")
        if isinstance(level, bool) or level not in (0, 1):
            _fail(path, name, f"{key}.{pin}", f"level must be 0 or 1, not {level!r}")
    for pin in needed:
        if pin not in levels:
            _fail(path, name, f"{key}.{pin}", "missing")
    return tuple((pin, int(levels[pin])) for pin in needed)


def _cell(path, name, key, value):
    if not isinstance(value, str) or value not in logic.FUNCTIONS:
        _fail(path, name, key, f"unknown cell {value!r}")
    spec.netlist_path(value)
    return value


def _inputs_of(cell):
    return cells.read_cell(spec.netlist_path(cell), cell).inputs


def _case(path, table, inputs_of):
    name = table.get("name")
    if not isinstance(name, str) or not name:
        _fail(path, None, "name", "missing")
    _unknown(path, name, table, CASE_KEYS, "")
    corner = table.get("corner")
    if not isinstance(corner, str):
        _fail(path, name, "corner", "missing")
    try:
        spec.corner(corner)
    except spec.SpecError as error:
        _fail(path, name, "corner", str(error))
    driver = _cell(path, name, "driver", table.get("driver"))
    outputs = list(logic.FUNCTIONS[driver])
    output = table.get("output", outputs[0] if len(outputs) == 1 else None)
    if output not in outputs:
        _fail(path, name, "output", f"not an output of {driver}: {output!r}")
    pins = inputs_of(driver)

    entries = table.get("input")
    if not isinstance(entries, list) or not entries:
        _fail(path, name, "input", "missing")
    inputs = []
    for k, entry in enumerate(entries):
        where = f"input[{k}]"
        if not isinstance(entry, dict):
            _fail(path, name, where, "not a table")
        _unknown(path, name, entry, INPUT_KEYS, f"{where}.")
        pin = entry.get("pin")
        if pin not in pins:
            _fail(path, name, f"{where}.pin", f"not an input of {driver}: {pin!r}")
        if any(pin == other.pin for other in inputs):
            _fail(path, name, f"{where}.pin", f"{pin} switches twice")
        edge = entry.get("edge")
        if not isinstance(edge, str) or edge not in EDGES:
            _fail(path, name, f"{where}.edge", f"rise or fall, not {edge!r}")
        slew = _number(path, name, entry, "slew_ps", above=0.0, where=f"{where}.")
        offset = _number(path, name, entry, "offset_ps", where=f"{where}.")
        if k == 0 and offset != 0:
            _fail(path, name, f"{where}.offset_ps", "the first input sets the time, so its offset "
                  "must be 0")
        inputs.append(Input(pin, EDGES[edge], slew * 1e-12, offset * 1e-12))
    side = _levels(path, name, table, "side", driver,
                   [pin for pin in pins if pin not in {entry.pin for entry in inputs}])

    net_table = table.get("net")
    if not isinstance(net_table, dict):
        _fail(path, name, "net", "missing")
    kind = net_table.get("kind")
    if not isinstance(kind, str) or kind not in NET_KINDS:
        _fail(path, name, "net.kind", f"none, pi or ladder, not {kind!r}")
    _unknown(path, name, net_table, {"kind", *NET_KINDS[kind]}, "net.")
    values = []
    for key in NET_KINDS[kind]:
        if key == "sections":
            count = net_table.get(key)
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                _fail(path, name, "net.sections", f"a whole number from 1, not {count!r}")
            values.append(count)
        elif key == "r_ohm":
            values.append(_number(path, name, net_table, key, above=0.0, where="net."))
        else:
            values.append(_number(path, name, net_table, key, low=0.0, where="net.") * 1e-15)
    load = _number(path, name, table, "load_ff", low=0.0) * 1e-15

    receivers = []
    found = table.get("receiver", [])
    if not isinstance(found, list):
        _fail(path, name, "receiver", "not an array of tables")
    for k, entry in enumerate(found):
        where = f"receiver[{k}]"
        if not isinstance(entry, dict):
            _fail(path, name, where, "not a table")
        _unknown(path, name, entry, RECEIVER_KEYS, f"{where}.")
        cell = _cell(path, name, f"{where}.cell", entry.get("cell"))
        receiver_pins = inputs_of(cell)
        pin = entry.get("pin")
        if pin not in receiver_pins:
            _fail(path, name, f"{where}.pin", f"not an input of {cell}: {pin!r}")
        levels = _levels(path, name, entry, "side", cell,
                         [other for other in receiver_pins if other != pin], where=f"{where}.")
        receiver_load = _number(path, name, entry, "load_ff", low=0.0, where=f"{where}.") * 1e-15
        receivers.append(Receiver(cell, pin, levels, receiver_load))

    case = StageCase(name, str(path), corner, driver, output, tuple(inputs), side,
                     Net(kind, tuple(values)), load, tuple(receivers))
    expression = logic.function(driver, output)
    if logic.evaluate(expression, case.before()) == logic.evaluate(expression, case.after()):
        _fail(path, name, "input", f"{output} of {driver} does not switch")
    for levels in (case.before(), case.after()):
        if logic.disabled(driver, output, levels):
            pins = " ".join(f"{pin}={level}"
                            for pin, level in logic.DISABLED[driver][output].items())
            _fail(path, name, "side", f"{pins} turns {output} of {driver} off")
    return case


def read_cases(paths):
    """every case of the files, in file order; a garbled file stops with one line naming it"""
    known = {}

    def inputs_of(cell):
        if cell not in known:
            known[cell] = _inputs_of(cell)
        return known[cell]

    cases = []
    found_in = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StageError(f"{path}: missing")
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise StageError(f"{path}: {error}") from None
        except UnicodeDecodeError:
            raise StageError(f"{path}: not UTF-8 text") from None
        _unknown(path, None, data, {"case"}, "")
        tables = data.get("case")
        if not isinstance(tables, list) or not tables:
            _fail(path, None, "case", "no [[case]] table")
        for table in tables:
            if not isinstance(table, dict):
                _fail(path, None, "case", "not a table")
            case = _case(path, table, inputs_of)
            if case.name in found_in:
                raise StageError(f"{path}: case {case.name}: name: given before in "
                                 f"{found_in[case.name]}")
            found_in[case.name] = path
            cases.append(case)
    return cases


# timing shared by every form of a case

def ramp_time(thresholds, entry):
    return thresholds.ramp_time(entry.slew, entry.rising)


def reference_time(case, thresholds):
    """when the first-named input crosses its threshold"""
    room = max(input_crossing(thresholds, entry.rising, ramp_time(thresholds, entry))
               + abs(entry.offset) for entry in case.inputs)
    return LEAD + room


def controlling(case):
    """the input whose arrival sets the output's last change: the later of inputs that must
    all switch, the earlier of inputs that each suffice"""
    expression = logic.function(case.driver, case.output)
    levels = case.before()
    final = logic.evaluate(expression, case.after())
    order = sorted(range(len(case.inputs)), key=lambda k: (case.inputs[k].offset, k))
    chosen = None
    for k in order:
        entry = case.inputs[k]
        levels[entry.pin] = 1 if entry.rising else 0
        value = logic.evaluate(expression, levels)
        if value == final and chosen is None:
            chosen = entry
        elif value != final:
            chosen = None
    return chosen


def settle_time(case, thresholds):
    """a generous run length for the transistor deck"""
    ends = reference_time(case, thresholds) + max(
        entry.offset + ramp_time(thresholds, entry)
        - input_crossing(thresholds, entry.rising, ramp_time(thresholds, entry))
        for entry in case.inputs)
    load = (case.net.capacitance() + case.load + RECEIVER_GUESS * len(case.receivers)
            + sum(receiver.load for receiver in case.receivers))
    wire = case.net.resistance() * (case.net.capacitance() + case.load
                                    + RECEIVER_GUESS * len(case.receivers))
    return ends + 2 * max(ramp_time(thresholds, entry) for entry in case.inputs) \
        + load * WEAKEST_DRIVE + 5 * wire + 1e-9


# solver form

NEAR = "near"
FAR = "far"


def net_nodes(net):
    """nodes of the net from the driver's output to the far end"""
    if net.kind == "none":
        return [NEAR]
    count = net.sections()
    return [NEAR] + [f"w{k}" for k in range(1, count)] + [FAR]


def net_elements(net):
    """(a, b, ohms) resistors and (node, farads) capacitors; a ladder is of equal pi sections"""
    nodes = net_nodes(net)
    if net.kind == "none":
        return [], []
    if net.kind == "pi":
        c1, r, c2 = net.values
        return [(NEAR, FAR, r)], [(NEAR, c1), (FAR, c2)]
    r, c, count = net.values
    resistors = [(nodes[k], nodes[k + 1], r / count) for k in range(count)]
    capacitors = [(node, c / count * (0.5 if k in (0, count) else 1.0))
                  for k, node in enumerate(nodes)]
    return resistors, capacitors


def far_node(net):
    return net_nodes(net)[-1]


def solver_sources(case, thresholds, vdd):
    """piecewise-linear times and volts of each switching input of the driver"""
    start_time = reference_time(case, thresholds)
    sources = {}
    for entry in case.inputs:
        ramp = ramp_time(thresholds, entry)
        begin = start_time + entry.offset - input_crossing(thresholds, entry.rising, ramp)
        low, high = (0.0, vdd) if entry.rising else (vdd, 0.0)
        sources[entry.pin] = ([0.0, begin, begin + ramp], [low, low, high])
    return sources


def build_circuit(cases, models, thresholds):
    """one circuit of the cases, which share a structure, as a batch"""
    first = cases[0]
    if any(case.structure() != first.structure() for case in cases):
        raise StageError("cases of one batch must share driver, net and receivers")
    driver = models[first.driver]
    vdd = driver.vdd
    batch = len(cases)
    circuit = Circuit(batch)
    connections = {pin: f"drv.{pin}" for pin in driver.inputs}
    connections[first.output] = NEAR
    circuit.add_instance("drv", driver, connections)

    resistors, capacitors = zip(*[net_elements(case.net) for case in cases])
    for k in range(len(resistors[0])):
        a, b, _ = resistors[0][k]
        circuit.add_resistor(a, b, [found[k][2] for found in resistors])
    for k in range(len(capacitors[0])):
        circuit.add_capacitor(capacitors[0][k][0], "0", [found[k][1] for found in capacitors])
    far = far_node(first.net)
    circuit.add_capacitor(far, "0", [case.load for case in cases])
    for number_, receiver in enumerate(first.receivers):
        cell_model = models[receiver.cell]
        name = f"rx{number_}"
        output = receiver.output()
        connections = {pin: f"{name}.{pin}" for pin in cell_model.inputs}
        connections[receiver.pin] = far
        connections[output] = f"{name}.{output}"
        circuit.add_instance(name, cell_model, connections)
        circuit.add_capacitor(f"{name}.{output}", "0",
                              [case.receivers[number_].load for case in cases])
        for pin in cell_model.inputs:
            if pin != receiver.pin:
                level = [dict(case.receivers[number_].side)[pin] * vdd for case in cases]
                circuit.add_source(f"{name}.{pin}", np.zeros((batch, 1)),
                                   np.array(level)[:, None])

    for pin in driver.inputs:
        times = np.zeros((batch, 3))
        volts = np.zeros((batch, 3))
        for number_, case in enumerate(cases):
            sources = solver_sources(case, thresholds, vdd)
            if pin in sources:
                times[number_], volts[number_] = sources[pin]
            else:
                times[number_] = [0.0, 0.0, 0.0]
                volts[number_] = vdd * dict(case.side)[pin]
        circuit.add_source(f"drv.{pin}", times, volts)
    return circuit


def initial_guess(circuit, case, models):
    vdd = models[case.driver].vdd
    expression = logic.function(case.driver, case.output)
    level = logic.evaluate(expression, case.before()) * vdd
    guess = {node: level for node in net_nodes(case.net)}
    for number_, receiver in enumerate(case.receivers):
        state = {**dict(receiver.side), receiver.pin: level / vdd}
        output = receiver.output()
        guess[f"rx{number_}.{output}"] = vdd * logic.evaluate(
            logic.function(receiver.cell, output), state)
    return [guess.get(node, vdd / 2) for node in circuit.nodes]


@dataclass
class Timing:
    """delay from the controlling input and slew, at the driver output and at the far end"""
    delay_near: float
    slew_near: float
    delay_far: float
    slew_far: float

    def values(self):
        return (self.delay_near, self.slew_near, self.delay_far, self.slew_far)


def run_batch(cases, models, thresholds, tight=False, longest=None, record=False):
    """the transient of the cases, which share a structure, as one batch, keeping the
    crossings of the output levels at the driver output and the far end; tight takes the
    playback's tolerance, longest, if given, bounds the step, and record keeps every step"""
    circuit = build_circuit(cases, models, thresholds)
    vdd = models[cases[0].driver].vdd
    guess = np.array([initial_guess(circuit, case, models) for case in cases])
    initial = solve_dc(circuit, guess)
    far = far_node(cases[0].net)
    watch = sorted({NEAR, far} | {f"rx{k}.{receiver.output()}"
                                  for k, receiver in enumerate(cases[0].receivers)})
    levels = [(node, level) for node in (NEAR, far) for level in every_level(vdd, thresholds)]
    if tight:
        return transient(circuit, initial, vdd, watch=watch, tolerance=TIGHT_TOLERANCE * vdd,
                         steps=TIGHT_STEPS, longest=longest, record=record, levels=levels)
    return transient(circuit, initial, vdd, watch=watch, longest=longest, record=record,
                     levels=levels)


def timings_of(cases, result, vdd, thresholds):
    timings = []
    far = far_node(cases[0].net)
    for member, case in enumerate(cases):
        start = reference_time(case, thresholds) + controlling(case).offset
        rising = case.output_rising()
        near = gathered_edge(result, member, NEAR, vdd, thresholds, rising, start)
        distant = gathered_edge(result, member, far, vdd, thresholds, rising, start)
        timings.append(Timing(*near, *distant))
    return timings


def solve(cases, models, thresholds):
    """timing of each case, solved as one batch"""
    result = run_batch(cases, models, thresholds)
    return timings_of(cases, result, models[cases[0].driver].vdd, thresholds)


def batches(cases, size=None):
    """cases grouped by structure in the order first met, each group cut to size"""
    groups = {}
    for case in cases:
        groups.setdefault(case.structure(), []).append(case)
    found = []
    for group in groups.values():
        step = size or len(group)
        found += [group[k:k + step] for k in range(0, len(group), step)]
    return found


# transistor form

def deck_node(text):
    return "n_" + text.replace(".", "_").lower()


def instance_line(name, cell, connections):
    nets = " ".join(rail_node(pin) if pin in cells.RAILS else deck_node(connections[pin])
                    for pin in cell.pins)
    return f"x{name} {nets} {cell.name}"


def deck_arrivals(case, thresholds, vdd):
    """pwl points of each switching input, placed from the case's offsets"""
    first = reference_time(case, thresholds)
    points = {}
    for entry in case.inputs:
        ramp = thresholds.ramp_time(entry.slew, entry.rising)
        level = (thresholds.input_rise if entry.rising else thresholds.input_fall) / 100.0
        reached = level if entry.rising else 1.0 - level
        crossing_at = first + entry.offset
        begin = crossing_at - reached * ramp
        start, end = (0.0, vdd) if entry.rising else (vdd, 0.0)
        points[entry.pin] = [0.0, start, begin, start, begin + ramp, end]
    return points


def deck_lines(case, thresholds, vdd, number_, driver, largest=None, watched=(), stop=None):
    """alter lines of one case and the measurements that follow its transient; stop, if given,
    is the pair of the run's end and the time of the watched voltages, by default both the
    settle time, the largest step is largest, by default a share of the run, and each watched
    node's lowest, highest and stop voltage follow the timing columns"""
    lines = []
    arrivals = deck_arrivals(case, thresholds, vdd)
    for pin in driver.inputs:
        if pin in arrivals:
            points = arrivals[pin]
            first = points[1]
        else:
            first = vdd * dict(case.side)[pin]
            points = [0.0, first, 1.0, first]
        lines.append(f"alter @v_drv_{pin.lower()}[pwl] = [ {' '.join(number(p) for p in points)} ]")
        lines.append(f"alter v_drv_{pin.lower()} dc = {number(first)}")
    resistors, capacitors = net_elements(case.net)
    for k, (_, _, ohms) in enumerate(resistors):
        lines.append(f"alter r_net{k} = {number(ohms)}")
    for k, (_, farads) in enumerate(capacitors):
        lines.append(f"alter c_net{k} = {number(farads)}")
    lines.append(f"alter c_load = {number(case.load)}")
    for k, receiver in enumerate(case.receivers):
        for pin, level in receiver.side:
            lines.append(f"alter v_rx{k}_{pin.lower()} dc = {number(vdd * level)}")
        lines.append(f"alter c_rx{k} = {number(receiver.load)}")
    stop, at = (settle_time(case, thresholds),) * 2 if stop is None else stop
    step = stop / STEPS if largest is None else largest
    # ngspice finds no value at the very end of a run, so a run whose voltages are measured
    # goes one step further
    end = stop + step if watched else stop
    lines.append(f"tran {number(step)} {number(end)} 0 {number(step)}")

    name = f"case{number_}"
    measured = []
    for k, entry in enumerate(case.inputs):
        lines.append(crossing_measure(f"{name}_in{k}", deck_node("drv." + entry.pin), vdd,
                                      thresholds, entry.rising))
        measured.append(f"{name}_in{k}")
    control = controlling(case)
    for where in (NEAR, far_node(case.net)):
        lines += edge_measures(f"{name}_delay_{where}", f"{name}_slew_{where}",
                               deck_node("drv." + control.pin), deck_node(where), vdd, thresholds,
                               control.rising, case.output_rising())
        measured += [f"{name}_delay_{where}", f"{name}_slew_{where}"]
    for k, node_ in enumerate(watched):
        for extreme in ("min", "max"):
            lines.append(f"meas tran {name}_{extreme}{k} {extreme} v({node_})")
            measured.append(f"{name}_{extreme}{k}")
        lines.append(f"meas tran {name}_end{k} find v({node_}) at={number(at)}")
        measured.append(f"{name}_end{k}")
    # the measurements live in the transient's plot; a plot of their own, whose first vector
    # is its scale, gives wrdata one row that starts with the case number
    lines += ["set run = $curplot", "setplot new", f"let case = {number_}"]
    names = []
    for k, vector in enumerate(measured):
        lines.append(f"let m{k} = {{$run}}.{vector}")
        names.append(f"m{k}")
    # crossings of inputs that do not switch are written as zero
    lines.append("let unused = 0")
    width = len(case.inputs)
    names[width:width] = ["unused"] * (MEASURE_INPUTS - width)
    lines.append(f"wrdata {MEASURED} {' '.join(names)}")
    lines.append("destroy all")
    return lines


MEASURED = "measured.txt"
MEASURE_INPUTS = 4
# case, each input's crossing (padded), then delay and slew near and far
MEASURED_COLUMNS = 1 + MEASURE_INPUTS + 4


def stage_cells(case):
    """the driver's and each receiver's cell netlist"""
    return [cells.read_cell(spec.netlist_path(cell), cell)
            for cell in [case.driver] + [receiver.cell for receiver in case.receivers]]


def circuit_lines(first, cell_list, vdd):
    """rail sources, the driver with its input sources, the net, the load and the receivers
    with their side sources and loads; the values are altered per case"""
    driver = cell_list[0]
    rails = sorted({rail for cell in cell_list for rail in cell.rails})
    lines = [f"v_{rail.lower()} {rail_node(rail)} 0 {number(rail_voltage(rail, vdd))}"
             for rail in rails]
    connections = {pin: f"drv.{pin}" for pin in driver.inputs}
    connections[first.output] = NEAR
    lines.append(instance_line("drv", driver, connections))
    for pin in driver.inputs:
        lines.append(f"v_drv_{pin.lower()} {deck_node('drv.' + pin)} 0 dc 0 pwl(0 0 1 0)")
    resistors, capacitors = net_elements(first.net)
    for k, (a, b, ohms) in enumerate(resistors):
        lines.append(f"r_net{k} {deck_node(a)} {deck_node(b)} {number(ohms)}")
    for k, (node_, farads) in enumerate(capacitors):
        lines.append(f"c_net{k} {deck_node(node_)} 0 {number(farads)}")
    far = far_node(first.net)
    lines.append(f"c_load {deck_node(far)} 0 0")
    for k, (receiver, cell) in enumerate(zip(first.receivers, cell_list[1:])):
        output = receiver.output()
        connections = {pin: f"rx{k}.{pin}" for pin in cell.inputs}
        connections[receiver.pin] = far
        connections[output] = f"rx{k}.{output}"
        lines.append(instance_line(f"rx{k}", cell, connections))
        for pin in cell.inputs:
            if pin != receiver.pin:
                lines.append(f"v_rx{k}_{pin.lower()} {deck_node(f'rx{k}.{pin}')} 0 dc 0")
        lines.append(f"c_rx{k} {deck_node(f'rx{k}.{output}')} 0 0")
    return lines


def case_lines(cases, thresholds, vdd, driver, largest=None, watched=(), stops=None):
    controls = []
    for number_, case in enumerate(cases):
        if len(case.inputs) > MEASURE_INPUTS:
            raise StageError(f"{case.name}: more than {MEASURE_INPUTS} switching inputs")
        stop = None if stops is None else stops[case.name]
        controls += deck_lines(case, thresholds, vdd, number_, driver, largest, watched, stop)
    return controls


def transistor_chunk(cases, corner, thresholds, name):
    """one deck of cases that share a structure, a transient each, measured by ngspice"""
    first = cases[0]
    vdd = corner.vdd
    cell_list = stage_cells(first)
    includes = sorted({str(Path(cell.path).resolve()) for cell in cell_list})
    lines = circuit_lines(first, cell_list, vdd)
    controls = case_lines(cases, thresholds, vdd, cell_list[0])
    deck = fill(template("stage.sp"), driver=first.driver, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), includes="\n".join(f'.include "{path}"' for path in includes),
                circuit="\n".join(lines), cases="\n".join(controls))
    return Chunk(name, deck, {MEASURED: (len(cases), MEASURED_COLUMNS)})


def check_crossings(case, crossings, thresholds):
    """each input must cross where the case puts it, and the inputs as far apart as the case's
    offsets, sign included"""
    first = reference_time(case, thresholds)
    lead = case.inputs[0]
    for entry, measured in zip(case.inputs[1:], crossings[1:]):
        apart = measured - crossings[0]
        if abs(apart - entry.offset) > CROSSING_TOLERANCE:
            raise StageError(f"{case.name}: {entry.pin} crossed {apart * 1e12:.4f} ps after "
                             f"{lead.pin} in ngspice, the case's offset is "
                             f"{entry.offset * 1e12:.4f} ps")
    for entry, measured in zip(case.inputs, crossings):
        if abs(measured - (first + entry.offset)) > CROSSING_TOLERANCE:
            raise StageError(f"{case.name}: {entry.pin} crossed its threshold at "
                             f"{measured * 1e12:.4f} ps in ngspice, the case puts it at "
                             f"{(first + entry.offset) * 1e12:.4f} ps")


def read_transistor(cases, table, thresholds, where):
    table = ordered_table(table, len(cases), MEASURED_COLUMNS, where)
    timings = []
    for case, row in zip(cases, table):
        if np.any(row[1 + len(case.inputs):1 + MEASURE_INPUTS] != 0):
            raise StageError(f"{where}: {case.name}: a crossing where no input switches")
        check_crossings(case, row[1:1 + len(case.inputs)], thresholds)
        near_delay, near_slew, far_delay, far_slew = row[1 + MEASURE_INPUTS:]
        if near_slew <= 0 or far_slew <= 0:
            raise StageError(f"{case.name}: output passes its slew thresholds out of order")
        timings.append(Timing(near_delay, near_slew / thresholds.derate, far_delay,
                              far_slew / thresholds.derate))
    return timings


def transistor(cases, run_dir, jobs=None, size=CHUNK_CASES, seconds=None, log=None):
    """timing of each case by name at transistor level, one ngspice process per chunk of cases
    that share a structure; seconds, if a dict, gets each chunk's cases and wall time"""
    chunks = []
    members = []
    for number_, group in enumerate(batches(cases, size)):
        corner = spec.corner(group[0].corner)
        chunks.append(transistor_chunk(group, corner, thresholds_of(corner.name),
                                       f"stage{number_:03d}"))
        members.append(group)
    # longest first, so no long chunk starts last
    order = sorted(range(len(chunks)), key=lambda k: -len(members[k]))
    walls = {}
    ended = []

    def done(name):
        ended.append(name)
        if log:
            group = members[[chunk.name for chunk in chunks].index(name)]
            log(f"[{len(ended)}/{len(chunks)}] ngspice: {' '.join(case.name for case in group)}")

    tables = run_chunks([chunks[k] for k in order], run_dir, jobs, seconds=walls, done=done)
    found = {}
    for chunk, group in zip(chunks, members):
        timings = read_transistor(group, tables[chunk.name][MEASURED],
                                  thresholds_of(group[0].corner), f"{chunk.name}: {MEASURED}")
        found.update({case.name: timing for case, timing in zip(group, timings)})
        if seconds is not None:
            seconds[chunk.name] = ([case.name for case in group], walls[chunk.name])
    return found


# comparison

def allowed(reference, percent, floor):
    return max(percent / 100.0 * abs(reference), floor)


def errors(solved, reference, percent, floor):
    """per figure: (name, solver, transistor, error, error as a share of what is allowed)"""
    found = []
    for name, got, want in zip(("delay near", "slew near", "delay far", "slew far"),
                               solved.values(), reference.values()):
        found.append((name, got, want, got - want, abs(got - want) / allowed(want, percent, floor)))
    return found


def worst(rows):
    """the row of the largest share of its bound; the first of equal ones"""
    if not rows:
        raise StageError("no figures to pick the worst of")
    best = None
    for row in rows:
        if not math.isfinite(row[-1]):
            raise StageError(f"{row[0]}: error is not a number")
        if best is None or row[-1] > best[-1]:
            best = row
    return best


# running a set of cases

@functools.lru_cache(maxsize=None)
def thresholds_of(corner_name):
    from irstage.liberty import read_header
    from irstage.timing import Thresholds
    return Thresholds.from_header(read_header(spec.kit_liberty(corner_name)).thresholds)


def model_paths(cases, build):
    found = {}
    for case in cases:
        for cell in [case.driver] + [receiver.cell for receiver in case.receivers]:
            found[(case.corner, cell)] = Path(build) / case.corner / "mcsm" / f"{cell}.npz"
    return found


_MODELS = {}


def _models(paths, corner_name, checked=True):
    """the models of the cells, refused unless made from their netlists and, when checked,
    by this code"""
    from irstage import checks, library
    corner = spec.corner(corner_name)
    found = {}
    for (corner_of, cell), path in paths.items():
        if corner_of != corner_name:
            continue
        if (path, cell) not in _MODELS:
            load = checks.checked_model if checked else library.checked_model
            _MODELS[(path, cell)] = load(path, cell, corner)
        found[cell] = _MODELS[(path, cell)]
    return found


def _solve_batch(work):
    cases, paths, checked = work
    started = time.monotonic()
    corner = cases[0].corner
    try:
        timings = solve(cases, _models(paths, corner, checked), thresholds_of(corner))
    except SolverError as error:
        names = " ".join(case.name for case in cases)
        raise StageError(f"solving {names}: {error}") from None
    return [case.name for case in cases], timings, time.monotonic() - started


def solve_cases(cases, build, jobs=None, size=None, log=None, checked=True, solver=None):
    """solver timing of each case by name, and the wall time of each batch with its cases;
    checked refuses models made by other code, and solver, if given, takes the place of
    _solve_batch"""
    import multiprocessing
    from irstage import library
    paths = model_paths(cases, build)
    for (corner_name, cell), path in paths.items():
        _models({(corner_name, cell): path}, corner_name, checked)
    work = [(group, paths, checked) for group in batches(cases, size)]
    found = {}
    seconds = []
    workers = max(1, min(jobs or spec.default_jobs(), len(work)))
    warm()
    with multiprocessing.Pool(workers, initializer=library.ignore_interrupt) as pool:
        for names, timings, taken in pool.imap_unordered(solver or _solve_batch, work):
            seconds.append((names, taken))
            for name, timing in zip(names, timings):
                found[name] = timing
                if log:
                    log(f"[{len(found)}/{len(cases)}] {name}: solved")
    return found, seconds


# what is printed

def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def describe(case):
    inputs = " ".join(f"{entry.pin} {'rise' if entry.rising else 'fall'} "
                      f"{entry.slew * 1e12:.4g} ps" + (f" at {entry.offset * 1e12:+.4g} ps"
                                                      if k else "")
                      for k, entry in enumerate(case.inputs))
    net = {"none": "no net", "pi": f"pi {case.net.resistance():.4g} ohm "
                                   f"{case.net.capacitance() * 1e15:.4g} fF",
           "ladder": f"ladder of {case.net.sections()} {case.net.resistance():.4g} ohm "
                     f"{case.net.capacitance() * 1e15:.4g} fF"}[case.net.kind]
    receivers = ", ".join(f"{short(receiver.cell)} {receiver.pin}" for receiver in case.receivers)
    return (f"{short(case.driver)} {inputs}, {net}, load {case.load * 1e15:.4g} fF"
            + (f", into {receivers}" if receivers else ""))


def timing_text(timing, receivers=()):
    far = "far end" + (f" ({', '.join(receivers)})" if receivers else "")
    return (f"driver output delay {timing.delay_near * 1e12:.3f} ps slew "
            f"{timing.slew_near * 1e12:.3f} ps, {far} delay {timing.delay_far * 1e12:.3f} ps "
            f"slew {timing.slew_far * 1e12:.3f} ps")


def receiver_pins(case):
    return [f"{short(receiver.cell)}/{receiver.pin}" for receiver in case.receivers]


# the gate

@dataclass
class Verdict:
    case: StageCase
    solved: Timing
    reference: Timing
    rows: list
    worst: tuple

    @property
    def passed(self):
        return bool(self.worst[-1] <= 1.0)


def judge(case, solved, reference, percent, floor):
    rows = errors(solved, reference, percent, floor)
    return Verdict(case, solved, reference, rows, worst(rows))


def verdict_text(verdict):
    name, got, want, error, share = verdict.worst
    state = "within the bound" if verdict.passed else "over the bound"
    return (f"{verdict.case.name}: worst {name} {got * 1e12:.3f} ps against {want * 1e12:.3f} ps "
            f"in ngspice, error {error * 1e12:+.3f} ps, {share:.2f} of the bound, {state}")


def decide(verdicts, listed):
    """the cases that miss without a row in the pending list, and those listed that pass"""
    unlisted = [verdict.case.name for verdict in verdicts
                if not verdict.passed and verdict.case.name not in listed]
    stale = [verdict.case.name for verdict in verdicts
             if verdict.passed and verdict.case.name in listed]
    return unlisted, stale


def off_index(cases, models, thresholds, avoid=()):
    """cases whose slew or total load lies within the draw's margin of an index point, an
    index midpoint or a value of the cases to avoid, each with the value and the point"""
    from irstage import stagedraw
    draw = stagedraw.Draw(0, models, thresholds, avoid)
    for cell in sorted({case.driver for case in cases}):
        draw.load_grid(cell)
    found = []
    for case in cases:
        for entry in case.inputs:
            near = [point for point in draw.avoid_slews if abs(entry.slew / point - 1)
                    <= stagedraw.MARGIN]
            if near:
                found.append((case.name, f"{entry.pin} slew", entry.slew, near[0]))
        grid = draw.load_grid(case.driver)
        total = draw.total(case)
        near = [point for point in stagedraw.with_midpoints(grid) + draw.avoid_loads
                if abs(total / point - 1) <= stagedraw.MARGIN]
        if near:
            found.append((case.name, "load", total, near[0]))
    return found


def left_out(cases, rows):
    """cases whose driver or a receiver has a model listed as a miss at the case's corner"""
    from irstage import pending
    found = {}
    for case in cases:
        listed = pending.model_misses(rows, case.corner)
        cells = [case.driver] + [receiver.cell for receiver in case.receivers]
        named = [cell for cell in cells if cell in listed]
        if named:
            found[case.name] = named[0]
    return found


def as_dict(verdict, seconds):
    case = verdict.case
    return {"name": case.name, "corner": case.corner, "driver": case.driver,
            "describe": describe(case), "net": case.net.kind,
            "pair": [entry.pin for entry in case.inputs] if len(case.inputs) > 1 else None,
            "offset_ps": (round(case.inputs[1].offset * 1e12, 4) if len(case.inputs) > 1
                          else None),
            "solver": [round(value * 1e12, 4) for value in verdict.solved.values()],
            "transistor": [round(value * 1e12, 4) for value in verdict.reference.values()],
            "worst": {"figure": verdict.worst[0], "error_ps": round(verdict.worst[3] * 1e12, 4),
                      "share": round(verdict.worst[4], 4)},
            "shares": [round(row[4], 4) for row in verdict.rows],
            "passed": bool(verdict.passed), **seconds}


def per_case(seconds):
    """each case's share of the wall time of its batch or chunk"""
    found = {}
    for names, taken in seconds:
        for name in names:
            found[name] = taken / len(names)
    return found


def run(paths, build="build", jobs=None, only=None, with_transistor=False, gate=False,
        pending_path=None, log=print, with_playback=False):
    """solve the cases, and with the transistor form, the playback or as the gate compare
    them; returns the exit status"""
    from irstage import pending

    cases = read_cases(paths)
    if only:
        names = {case.name for case in cases}
        unknown = [name for name in only if name not in names]
        if unknown:
            raise StageError(f"no case named {unknown[0]} in {' '.join(map(str, paths))}")
        cases = [case for case in cases if case.name in only]
    listed = {}
    listed_playback = {}
    if gate:
        with_transistor = True
        rows = pending.read(pending_path or spec.ROOT / "signoff" / "pending")
        listed = pending.stage_misses(rows)
        listed_playback = pending.playback_misses(rows) if with_playback else {}
        known = {case.name for case in cases}
        orphans = sorted(name for name in {**listed, **listed_playback} if name not in known)
        if orphans and not only:
            raise StageError(f"signoff/pending lists {' '.join(orphans)}, which no case file of "
                             f"this run holds")
        for name, cell in left_out(cases, rows).items():
            log(f"{name}: left out, the model of {cell} stands in signoff/pending")
        out = left_out(cases, rows)
        hidden = sorted(name for name in out if name in listed or name in listed_playback)
        if hidden:
            raise StageError(f"signoff/pending lists {' '.join(hidden)}, which the listed model "
                             f"of a cell leaves out, so its row says nothing")
        cases = [case for case in cases if case.name not in out]
        if not cases:
            raise StageError("no case left to run")
    log(f"{len(cases)} stage case{'s' if len(cases) != 1 else ''}")

    status = 0
    if with_transistor or not with_playback:
        status = against_transistor(cases, build, jobs, with_transistor, gate, listed, log)
    if with_playback:
        from irstage import playback
        status |= playback.run(cases, build, jobs, gate, listed_playback, log)
    return status


def against_transistor(cases, build, jobs, with_transistor, gate, listed, log):
    """the solver's timing, and with the transistor form or as the gate its errors against
    ngspice on the cell netlists; returns the exit status"""
    import json

    started = time.monotonic()
    solved, solver_seconds = solve_cases(cases, build, jobs, log=log)
    solver_wall = time.monotonic() - started
    if not with_transistor:
        for case in cases:
            log(f"{case.name}: {describe(case)}")
            log(f"  solver: {timing_text(solved[case.name], receiver_pins(case))}")
        return 0

    folder = spec.writable_folder(Path(build) / "stage")
    chunk_seconds = {}
    log(f"ngspice: {len(batches(cases, CHUNK_CASES))} processes")
    started = time.monotonic()
    reference = transistor(cases, spec.writable_folder(folder / "runs"), jobs,
                           seconds=chunk_seconds, log=log)
    transistor_wall = time.monotonic() - started
    percent = spec.limit("stage", "transistor_pct")
    floor = spec.limit("stage", "transistor_ps") * 1e-12
    solver_share = per_case(solver_seconds)
    spice_share = per_case(chunk_seconds.values())
    verdicts = []
    for count, case in enumerate(cases, 1):
        verdict = judge(case, solved[case.name], reference[case.name], percent, floor)
        verdicts.append(verdict)
        log(f"[{count}/{len(cases)}] {case.name}: {describe(case)}")
        log(f"  solver:     {timing_text(verdict.solved, receiver_pins(case))}")
        log(f"  transistor: {timing_text(verdict.reference, receiver_pins(case))}")
        log(f"  {verdict_text(verdict)}")
    if not gate:
        return 0

    results = {"cases": [as_dict(verdict, {"solver_s": round(solver_share[verdict.case.name], 4),
                                           "ngspice_s": round(spice_share[verdict.case.name], 4),
                                           "listed": verdict.case.name in listed})
                         for verdict in verdicts],
               "solver_batches": [[names, round(taken, 3)] for names, taken in solver_seconds],
               "ngspice_chunks": [[names, round(taken, 3)]
                                  for names, taken in chunk_seconds.values()],
               "solver_wall_s": round(solver_wall, 1), "transistor_wall_s": round(transistor_wall, 1),
               "jobs": jobs or spec.default_jobs()}
    (folder / "gate.json").write_text(json.dumps(results, indent=1) + "\n")
    return conclude(verdicts, listed, verdict_text, "stage", "",
                    f"solver {solver_wall:.1f} s, transistor {transistor_wall:.1f} s", log)


def conclude(verdicts, listed, text, gate_name, bound_name, walls, log):
    """log the listed misses, the worst case and the count; the status is 1 when a miss is not
    listed in signoff/pending or a listed case passes"""
    misses = [verdict for verdict in verdicts if not verdict.passed]
    unlisted, stale = decide(verdicts, listed)
    prefix = f"{bound_name} " if bound_name else ""
    for verdict in misses:
        if verdict.case.name in listed:
            log(f"{verdict.case.name}: {prefix}missed, and listed in signoff/pending")
    worst_case = max(verdicts, key=lambda verdict: verdict.worst[-1])
    log(f"worst{' ' + bound_name if bound_name else ''}: {text(worst_case)}")
    log(f"{len(verdicts) - len(misses)} of {len(verdicts)} cases within the {prefix}bound, "
        f"{walls}")
    status = 0
    if unlisted:
        log(f"{gate_name} gate: {' '.join(unlisted)} over the bound")
        status = 1
    if stale:
        log(f"{gate_name} gate: {' '.join(stale)} within the bound, so their rows must leave "
            f"signoff/pending")
        status = 1
    return status


# the report's runs

def zero_offset(case):
    """the case with every input arriving with the first"""
    inputs = tuple(Input(entry.pin, entry.rising, entry.slew, 0.0) for entry in case.inputs)
    return StageCase(case.name + "_zero", case.source, case.corner, case.driver, case.output,
                     inputs, case.side, case.net, case.load, case.receivers)


def benchmark(paths, build="build", jobs=None, log=print):
    """every case solved batched and alone, and run in ngspice chunked and alone, with the
    two-input cases again at zero offset in ngspice; returns the figures of reports/stage.md"""
    cases = read_cases(paths)
    folder = spec.writable_folder(Path(build) / "stage")
    percent = spec.limit("stage", "transistor_pct")
    floor = spec.limit("stage", "transistor_ps") * 1e-12
    developed = read_cases([spec.ROOT / "tests" / "cases" / "stages" / name
                            for name in ("tried.toml", "development.toml", "light.toml")])
    corners = {case.corner for case in cases}
    if len(corners) != 1:
        raise StageError("the report's cases must share one corner")
    corner = corners.pop()
    log("slews and loads against the index and the development cases")
    models = _models(model_paths(cases + developed, build), corner)
    near = off_index(cases, models, thresholds_of(corner), developed)

    log(f"{len(cases)} cases: solver, batched")
    started = time.monotonic()
    solved, batched = solve_cases(cases, build, jobs)
    batched_wall = time.monotonic() - started
    log("solver, one case a batch")
    started = time.monotonic()
    alone, single = solve_cases(cases, build, jobs, size=1)
    single_wall = time.monotonic() - started
    log("ngspice, chunked")
    chunked = {}
    started = time.monotonic()
    reference = transistor(cases, spec.writable_folder(folder / "runs"), jobs, seconds=chunked)
    chunked_wall = time.monotonic() - started
    log("ngspice, one case a process")
    lone = {}
    started = time.monotonic()
    transistor(cases, spec.writable_folder(folder / "runs-single"), jobs, size=1, seconds=lone)
    lone_wall = time.monotonic() - started
    twins = [zero_offset(case) for case in cases if len(case.inputs) > 1]
    log(f"ngspice, {len(twins)} two-input cases at zero offset")
    zero = transistor(twins, spec.writable_folder(folder / "runs-zero"), jobs) if twins else {}

    shares = {"solver batched": per_case(batched), "solver alone": per_case(single),
              "ngspice chunked": per_case(chunked.values()),
              "ngspice alone": per_case(lone.values())}
    rows = []
    for case in cases:
        verdict = judge(case, solved[case.name], reference[case.name], percent, floor)
        entry = as_dict(verdict, {name: round(found[case.name], 4)
                                  for name, found in shares.items()})
        entry["alone_agrees"] = bool(np.allclose(alone[case.name].values(),
                                                 solved[case.name].values(), rtol=1e-3,
                                                 atol=0.05e-12))
        if len(case.inputs) > 1:
            twin = zero[case.name + "_zero"]
            entry["zero_offset_ps"] = [round(value * 1e12, 4) for value in twin.values()]
            entry["controlling"] = controlling(case).pin
        rows.append(entry)
    return {"cases": rows, "files": [str(path) for path in paths],
            "jobs": jobs or spec.default_jobs(), "percent": percent,
            "near_index": [[name, what, value, point] for name, what, value, point in near],
            "floor_ps": floor * 1e12,
            "walls": {"solver batched": batched_wall, "solver alone": single_wall,
                      "ngspice chunked": chunked_wall, "ngspice alone": lone_wall}}
