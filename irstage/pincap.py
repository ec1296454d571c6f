import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irstage import cells, logic, model, spec
from irstage.ngspice import (GMIN, Chunk, cell_instance, fill, node, number, ordered_table,
                             run_chunks, template)
from irstage.solver import Circuit, SolverError, solve_dc, transient
from irstage.tables import OutOfTable
from irstage.timing import initial_guess

# ramp timing
START = 0.1e-9
RAMP = 1e-9
STOP = 20e-9               # long enough for a floating node to stop taking charge
STEP = 5e-12
TAIL = 2e-9               # last part of the run, over which the pin must take no more charge
SETTLED = 0.02            # charge allowed over the tail, as a share of the case's bound
LEVEL_VOLTS = 1e-3        # pin off its rail at the start or end of a ramp
# longest solver step of the model's run. Against 10 ps it moved no figure of einvp_1 or nor3_1
# by more than 0.5 aF, in a third of the time.
MODEL_STEP = 100e-12

# a disabled output is joined to its own source through a resistor, opened for the input cases
OPEN = 1e18
SHORT = 1e-3


class PinCapError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    pin: str
    state: dict
    rising: bool

    @property
    def edge(self):
        return "rise" if self.rising else "fall"

    def label(self):
        held = " ".join(f"{name}={level}" for name, level in self.state.items()) or "-"
        return f"{self.pin} {held} {self.edge}"


@dataclass
class Result:
    case: Case
    model: float              # farads, nan where the model gave no figure
    spice: float
    bound: float
    tail: float = 0.0         # part of spice taken over the tail of the run
    reason: str = None        # why the model gave no figure

    @property
    def error(self):
        return self.model - self.spice

    @property
    def share(self):
        """error as a share of the bound; a case without a model figure is the worst"""
        if self.reason is not None:
            return np.inf
        return abs(self.error) / self.bound

    @property
    def settled(self):
        # a stack node charged through a source follower still creeps after 100 ns (nand2_1 A
        # rising with B low), so the tail is held to a share of the bound, not to nothing
        return abs(self.tail) <= SETTLED * self.bound

    @property
    def passed(self):
        return self.reason is None and abs(self.error) <= self.bound and self.settled


@dataclass
class CellCheck:
    cell: str
    corner: str
    results: list

    @property
    def worst(self):
        if not self.results:
            raise PinCapError(f"{self.cell}: no pin capacitance case")
        return max(self.results, key=lambda result: result.share)

    @property
    def passed(self):
        return bool(self.results) and all(result.passed for result in self.results)


def limits():
    """percent of the ngspice capacitance and the floor in farads"""
    return (spec.limit("characterisation", "pin_capacitance_pct"),
            spec.limit("characterisation", "pin_capacitance_ff") * 1e-15)


def bound(spice, percent, floor):
    return float(max(percent / 100 * abs(spice), floor))


# cases

def vectors(names):
    return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def cases(cell_name, inputs, outputs):
    """every input in every state of the other inputs, and every three-state output with its
    driver off in every state of the inputs that do not disable it, each rising and falling"""
    found = []
    for pin in inputs:
        for state in vectors([name for name in inputs if name != pin]):
            found += [Case(pin, state, rising) for rising in (True, False)]
    for output, off in logic.DISABLED.get(cell_name, {}).items():
        if output not in outputs or not set(off) <= set(inputs):
            raise PinCapError(f"{cell_name}: no output {output} disabled by {off}")
        for free in vectors([name for name in inputs if name not in off]):
            state = {name: {**off, **free}[name] for name in inputs}
            found += [Case(output, state, rising) for rising in (True, False)]
    return found


# ngspice

def pin_charge_chunk(cell, corner, found, name):
    """one transient per case: the pin ramped rail to rail in RAMP, the charge that entered it
    integrated by .meas to the end of the run and to the start of its tail, and the pin voltage
    at both ends"""
    vdd = corner.vdd
    pins, sources = cell_instance(cell, vdd)
    sources += [f"v_{pin.lower()} {node(pin)} 0 dc 0 pwl(0 0 1 0)" for pin in cell.inputs]
    disabled = [output for output in logic.DISABLED.get(cell.name, {}) if output in cell.outputs]
    for output in disabled:
        sources.append(f"r_{output.lower()} {node(output)} m_{output.lower()} {number(OPEN)}")
        sources.append(f"v_{output.lower()} m_{output.lower()} 0 dc 0 pwl(0 0 1 0)")

    lines = []
    for case in found:
        if case.pin not in cell.inputs and case.pin not in disabled:
            raise PinCapError(f"{cell.name}: {case.pin} is neither an input nor a disabled output")
        for output in disabled:
            ohms = SHORT if output == case.pin else OPEN
            lines.append(f"alter r_{output.lower()} = {number(ohms)}")
        for pin in cell.inputs + tuple(disabled):
            if pin == case.pin:
                first, last = (0.0, vdd) if case.rising else (vdd, 0.0)
                points = [0, first, START, first, START + RAMP, last, 1, last]
            elif pin in case.state or pin in disabled:
                first = vdd * case.state.get(pin, 0)
                points = [0, first, 1, first]
            else:
                raise PinCapError(f"{cell.name}: case {case.label()} leaves {pin} unset")
            lines.append(f"alter @v_{pin.lower()}[pwl] = [ {' '.join(number(p) for p in points)} ]")
            lines.append(f"alter v_{pin.lower()} dc = {number(first)}")
        # ngspice cuts an integ window to the run without a word, so the find at the end of
        # the run is what fails a run that stopped short
        source = f"v_{case.pin.lower()}"
        lines += [f"tran {number(STEP)} {number(STOP)} 0 {number(STEP)}",
                  f"meas tran q_all integ i({source}) from=0 to={number(STOP)}",
                  f"meas tran q_early integ i({source}) from=0 to={number(STOP - TAIL)}",
                  f"meas tran v_first find v({node(case.pin)}) at=0",
                  f"meas tran v_last find v({node(case.pin)}) at={number(STOP)}",
                  # the source current flows into its positive node, so the pin takes minus it
                  "let const.charges[const.row] = -q_all",
                  "let const.earlies[const.row] = -q_early",
                  "let const.firsts[const.row] = v_first",
                  "let const.lasts[const.row] = v_last",
                  "let const.row = const.row + 1",
                  "destroy all"]
    deck = fill(template("pin_charge.sp"), cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), netlist=Path(cell.path).resolve(), pins=pins,
                sources="\n".join(sources), count=len(found), cases="\n".join(lines))
    return Chunk(name, deck, {"charge.txt": (len(found), 5)})


def spice_capacitances(table, found, vdd, deck):
    """capacitance of each case from its row, charge over the swing, and the part of it taken
    over the tail; the pin's voltage at both ends and the tail are checked"""
    table = ordered_table(table, len(found), 5, f"{deck}: charge")
    values = []
    tails = []
    for case, (_, charge, early, first, last) in zip(found, table):
        start, end = (0.0, vdd) if case.rising else (vdd, 0.0)
        if abs(first - start) > LEVEL_VOLTS or abs(last - end) > LEVEL_VOLTS:
            raise PinCapError(f"{deck}: {case.label()} went from {first:.4f} V to {last:.4f} V, "
                              f"expected {start:.4f} V to {end:.4f} V")
        values.append(charge / (end - start))
        tails.append((charge - early) / (end - start))
    return np.array(values), np.array(tails)


# model

def ramp_levels(case, pin, vdd):
    """the pin's voltage at the corners of the deck's ramp, 0, START and START + RAMP"""
    if pin == case.pin:
        first, last = (0.0, vdd) if case.rising else (vdd, 0.0)
        return [first, first, last]
    return [vdd * case.state[pin]] * 3


def model_ramps(cell_model, found):
    """the model's charge over the swing of each case, from the deck's ramp run to STOP, and
    the reason of each case without one; cases that drive the same nodes are solved as one
    batch, and a batch that fails is solved again case by case"""
    batches = {}
    for position, case in enumerate(found):
        driven = tuple(cell_model.inputs)
        if case.pin not in driven:
            driven += (case.pin,)
        batches.setdefault(driven, []).append(position)
    charges = np.full(len(found), np.nan)
    reasons = [None] * len(found)
    for driven, numbers in batches.items():
        try:
            charges[numbers] = ramp_charges(cell_model, [found[k] for k in numbers], driven)
            continue
        except (SolverError, OutOfTable):
            pass
        for k in numbers:
            try:
                charges[k] = ramp_charges(cell_model, [found[k]], driven)[0]
            except (SolverError, OutOfTable) as error:
                reasons[k] = str(error)
    return charges, reasons


def ramp_charges(cell_model, batch, driven):
    """charge into each case's pin over its run from the dc start: the change of the pin's
    table charge and the time integral of its table current"""
    vdd = cell_model.vdd
    circuit = Circuit(len(batch))
    circuit.add_instance("x", cell_model, {port: port for port in cell_model.ports})
    for pin in driven:
        for case in batch:
            if pin != case.pin and pin not in case.state:
                raise PinCapError(f"{cell_model.cell}: case {case.label()} leaves {pin} unset")
        circuit.add_source(pin, [0.0, START, START + RAMP],
                           [ramp_levels(case, pin, vdd) for case in batch])
    guesses = []
    for case in batch:
        start = {**case.state, case.pin: 0 if case.rising else 1}
        outputs = {output: start[output] if output in start
                   else logic.evaluate(logic.function(cell_model.cell, output), start)
                   for output in cell_model.outputs}
        guess = initial_guess(cell_model, start, vdd, outputs)
        guesses.append([guess.get(name, vdd / 2) for name in circuit.nodes])

    initial = solve_dc(circuit, np.array(guesses))
    # a disabled output charges the inner node behind a device that is on through the
    # device's dc current, so the run's charge holds that current's integral as well as the
    # change of the table charge
    result = transient(circuit, initial, vdd, stop=STOP, watch=[], longest=MODEL_STEP,
                       record=False)
    return np.array([result.charges[member, circuit.nodes.index(case.pin)]
                     for member, case in enumerate(batch)])


# check

def check_cell(cell_model, netlist, run_dir, jobs=None):
    netlist = Path(netlist)
    if cell_model.netlist_hash != model.netlist_hash(netlist):
        raise PinCapError(f"{cell_model.cell}: model made from another netlist than {netlist}")
    cell = cells.read_cell(netlist, cell_model.cell)
    corner = spec.corner(cell_model.corner)
    if abs(corner.vdd - cell_model.vdd) > 1e-9:
        raise PinCapError(f"{cell.name}: model at {cell_model.vdd} V, corner {corner.name} at "
                          f"{corner.vdd} V")
    if (list(cell.inputs) != list(cell_model.inputs)
            or list(cell.outputs) != list(cell_model.outputs)):
        raise PinCapError(f"{cell.name}: the model's pins differ from the netlist's")

    found = cases(cell.name, cell.inputs, cell.outputs)
    chunk = pin_charge_chunk(cell, corner, found, f"{cell.name}.pincap")
    table = run_chunks([chunk], run_dir, jobs)[chunk.name]["charge.txt"]
    measured, tails = spice_capacitances(table, found, corner.vdd,
                                         Path(run_dir) / chunk.name / "deck.sp")

    charges, reasons = model_ramps(cell_model, found)
    percent, floor = limits()
    results = []
    for case, spice, tail, charge, reason in zip(found, measured, tails, charges, reasons):
        swing = cell_model.vdd if case.rising else -cell_model.vdd
        results.append(Result(case, float(charge / swing), float(spice),
                              bound(spice, percent, floor), float(tail), reason))
    return CellCheck(cell.name, corner.name, results)


# report

def result_entry(result):
    missing = result.reason is not None
    return {"pin": result.case.pin, "state": dict(result.case.state), "edge": result.case.edge,
            "model_ff": None if missing else result.model * 1e15,
            "ngspice_ff": result.spice * 1e15,
            "error_ff": None if missing else result.error * 1e15,
            "error_pct": (100 * result.error / abs(result.spice)
                          if result.spice and not missing else None),
            "bound_ff": result.bound * 1e15, "tail_ff": result.tail * 1e15,
            "settled": bool(result.settled), "reason": result.reason,
            "passed": bool(result.passed)}


def result_line(result):
    if result.reason is not None:
        text = (f"{result.case.label()}: no model figure, ngspice {result.spice * 1e15:.4f} fF, "
                f"a miss: {result.reason}")
    else:
        text = (f"{result.case.label()}: model {result.model * 1e15:.4f} fF, ngspice "
                f"{result.spice * 1e15:.4f} fF, error {result.error * 1e15:+.4f} fF")
        if result.spice:
            text += f" ({100 * result.error / abs(result.spice):+.2f}%)"
        if abs(result.error) > result.bound:
            text += f", over the bound of {result.bound * 1e15:.4f} fF"
    if not result.settled:
        text += (f", still settling: {result.tail * 1e18:+.2f} aF in the last {TAIL * 1e9:g} ns, "
                 f"over the bound of {SETTLED * result.bound * 1e18:.2f} aF")
    return text


def report(check):
    """text lines for a log and a dict for JSON"""
    worst = check.worst
    lines = [f"{check.cell} {check.corner} {result_line(result)}" for result in check.results]
    where = ("without a model figure" if worst.reason is not None
             else f"at {worst.share:.2f} of its bound")
    lines.append(f"{check.cell} {check.corner}: {len(check.results)} cases, worst "
                 f"{worst.case.label()} {where}, {'passed' if check.passed else 'failed'}")
    data = {"cell": check.cell, "corner": check.corner,
            "cases": [result_entry(result) for result in check.results],
            "worst": result_entry(worst), "passed": bool(check.passed)}
    return lines, data
