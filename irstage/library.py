import multiprocessing
import queue
import signal
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irstage import index, liberty, logic, model, pending, solver, spec, threestate
from irstage.timing import Case, Edge, Thresholds, measure_edges, measure_members, pin_charge

PENDING = spec.ROOT / "signoff" / "pending"
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
TRIAL_LOAD = 50e-15
# linear interpolation between index points may take half the arc bound; the model the rest
REFINE_SHARE = 0.5
REFINE_ROUNDS = 4
# members of one solve: a run gathers crossings rather than keeping its steps, so its memory
# grows with the batch alone, and a task of this size keeps both cores busy to the end
LARGEST_BATCH = 1000


class LibraryError(ValueError):
    pass


def arc_cases(cell_model, output):
    cases = []
    for pin in cell_model.inputs:
        for state, sense in logic.enabled_side_states(cell_model.cell, cell_model.inputs, output,
                                                      pin):
            for rising in (True, False):
                cases.append((Case(pin, state, rising), sense))
    return cases


def arc_label(output, case, kind):
    """an arc's name in signoff/pending: PIN-OUTPUT@WHEN/TIMING_TYPE"""
    return f"{case.pin}-{output}@{logic.when(case.state) or 'always'}/{kind}"


def every_arc_case(cell_model, output):
    """(case, sense, kind) of the combinational arcs, then of the enable and disable arcs"""
    return ([(case, sense, threestate.COMBINATIONAL) for case, sense in arc_cases(cell_model, output)]
            + threestate.arc_cases(cell_model, output))


def largest_load(cell_model, thresholds):
    """load at which the slowest driven output edge (combinational or enable), at the fastest
    index slew, reaches the slew limit"""
    worst = 0.0
    for output in cell_model.outputs:
        cases = [case for case, _ in arc_cases(cell_model, output)]
        edges, _ = measure_edges(cell_model, output, cases, [index.SLEW_MIN], [TRIAL_LOAD],
                                 thresholds)
        worst = max([worst] + [float(edge.transition.max()) for edge in edges])
        enables = [(case, index.SLEW_MIN, TRIAL_LOAD)
                   for case, _, kind in threestate.arc_cases(cell_model, output)
                   if kind == threestate.ENABLE]
        if enables:
            _, transition, _ = threestate.measure_enable(cell_model, output, enables, thresholds)
            worst = max(worst, float(transition.max()))
    # the output slew grows in proportion to the load well past the trial load
    return 0.9 * TRIAL_LOAD * index.OUTPUT_SLEW_MAX / worst


def capacitance_states(cell_model, pin):
    """side states in which a pin's capacitance is measured: those where it switches an output,
    so the Miller charge is in and no floating inner node is; an enable pin's are those where
    it turns its output on and off, and a data pin of a three-state output is measured with
    that output turned off"""
    states = []
    for output in cell_model.outputs:
        off = threestate.off_levels(cell_model.cell, output)
        if pin in off:
            found = [state for state, _ in logic.enable_states(cell_model.cell, cell_model.inputs,
                                                               output, pin)]
        elif off:
            found = [state for state, _ in logic.side_states(cell_model.cell, cell_model.inputs,
                                                             output, pin)
                     if logic.disabled(cell_model.cell, output, state)]
        else:
            found = [state for state, _ in logic.side_states(cell_model.cell, cell_model.inputs,
                                                             output, pin)]
        for state in found:
            if state not in states:
                states.append(state)
    return states


def pin_capacitance(cell_model, pin):
    """largest settled charge over the swing among the pin's capacitance states"""
    states = capacitance_states(cell_model, pin)
    if not states:
        raise LibraryError(f"{cell_model.cell}: {pin} switches no output")
    charges = [pin_charge(cell_model, pin, state, cell_model.vdd) for state in states]
    return max(charges) / cell_model.vdd


class Index:
    """slew and load index of one output, refined until linear interpolation between index
    points stays within a share of the sign-off's arc bound"""

    def __init__(self, cell_model, output, cases, thresholds, judged=None):
        self.cell_model = cell_model
        self.output = output
        self.cases = cases
        self.thresholds = thresholds
        # cases whose interpolation refines the index; the others are solved on it alone
        self.judged = [True] * len(cases) if judged is None else list(judged)
        self.solved = {}
        self.rounds = 0

    def wanted(self, slews, loads):
        """members of this round not solved yet: every case at every index point and every
        middle of an interval"""
        every_slew = np.concatenate([slews, (slews[1:] + slews[:-1]) / 2])
        every_load = np.concatenate([loads, (loads[1:] + loads[:-1]) / 2])
        return [(number, slew, load) for number in range(len(self.cases)) for slew in every_slew
                for load in every_load if (number, slew, load) not in self.solved]

    def store(self, members, delay, transition, rising):
        if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(transition))):
            raise LibraryError(f"{self.cell_model.cell}: a solved delay or transition is not finite")
        for k, key in enumerate(members):
            self.solved[key] = (delay[k], transition[k], bool(rising[k]))

    def solve(self, members):
        for first in range(0, len(members), LARGEST_BATCH):
            part = members[first:first + LARGEST_BATCH]
            delay, transition, rising, _ = measure_members(
                self.cell_model, self.output,
                [(self.cases[number], slew, load) for number, slew, load in part], self.thresholds)
            self.store(part, delay, transition, rising)

    def table(self, number, slews, loads, column):
        return np.array([[self.solved[(number, slew, load)][column] for load in loads]
                         for slew in slews])

    def errors(self, number, slews, loads, column, percent, floor):
        """interpolation error as a share of the arc bound at the middle of every slew interval,
        every load interval and every grid cell"""
        grid = self.table(number, slews, loads, column)
        slew_middles = (slews[1:] + slews[:-1]) / 2
        load_middles = (loads[1:] + loads[:-1]) / 2
        estimates = ((grid[1:] + grid[:-1]) / 2, (grid[:, 1:] + grid[:, :-1]) / 2,
                     (grid[1:, 1:] + grid[1:, :-1] + grid[:-1, 1:] + grid[:-1, :-1]) / 4)
        actuals = (self.table(number, slew_middles, loads, column),
                   self.table(number, slews, load_middles, column),
                   self.table(number, slew_middles, load_middles, column))
        return [np.abs(estimate - actual) / np.maximum(percent / 100 * np.abs(actual), floor)
                for estimate, actual in zip(estimates, actuals)]

    def worst(self, number, slews, loads):
        """a case's worst interpolation error as a share of the arc bound, delay or transition"""
        percent, floor = spec.arc_limits()
        return max(float(error.max()) for column in (0, 1)
                   for error in self.errors(number, slews, loads, column, percent, floor))

    def judge(self, slews, loads):
        """once a round's members are solved: the worst interpolation error as a share of the
        arc bound, and the index of the next round, or None when this one holds"""
        percent, floor = spec.arc_limits()
        slew_middles = (slews[1:] + slews[:-1]) / 2
        load_middles = (loads[1:] + loads[:-1]) / 2
        along_slews = np.zeros(len(slew_middles))
        along_loads = np.zeros(len(load_middles))
        for number in range(len(self.cases)):
            if not self.judged[number]:
                continue
            for column in (0, 1):
                slew_error, load_error, centre_error = self.errors(number, slews, loads, column,
                                                                   percent, floor)
                # a cell's centre is charged to the direction whose edges miss more
                slew_side = np.maximum(slew_error[:, :-1], slew_error[:, 1:])
                load_side = np.maximum(load_error[:-1, :], load_error[1:, :])
                by_slew = np.where(slew_side >= load_side, centre_error, 0.0)
                by_load = np.where(slew_side >= load_side, 0.0, centre_error)
                along_slews = np.maximum.reduce([along_slews, slew_error.max(axis=1),
                                                 by_slew.max(axis=1)])
                along_loads = np.maximum.reduce([along_loads, load_error.max(axis=0),
                                                 by_load.max(axis=0)])
        worst = max(along_slews.max(), along_loads.max())
        if worst <= REFINE_SHARE:
            return worst, None
        self.rounds += 1
        if self.rounds >= REFINE_ROUNDS:
            found = max((number for number in range(len(self.cases)) if self.judged[number]),
                        key=lambda number: self.worst(number, slews, loads))
            case = self.cases[found]
            raise LibraryError(f"{self.cell_model.cell}: index still misses linear interpolation "
                               f"by {worst:.2f} of the arc bound after {REFINE_ROUNDS} rounds, "
                               f"worst at {case.pin} {'rising' if case.input_rising else 'falling'}"
                               f" with {case.state}")
        slews = np.sort(np.concatenate([slews, slew_middles[along_slews > REFINE_SHARE]]))
        loads = np.sort(np.concatenate([loads, load_middles[along_loads > REFINE_SHARE]]))
        return worst, (slews, loads)

    def refine(self, slews, loads):
        while True:
            self.solve(self.wanted(slews, loads))
            worst, following = self.judge(slews, loads)
            if following is None:
                return slews, loads, worst
            slews, loads = following


def cell_view(cell_model, thresholds, area, slews, listed=None):
    """the cell's view solved here, its tasks one after another in the order the pool would
    start them"""
    cell = CellWork(0, cell_model, cell_model, thresholds, area, slews, listed)
    waiting = list(cell.first())
    cell.outstanding = len(waiting)
    while waiting:
        what, function, arguments = waiting.pop(0)
        tasks = cell.take(what, function(*arguments))
        if tasks is None:
            return cell.view()
        cell.outstanding += len(tasks)
        waiting += tasks
    raise LibraryError(f"{cell_model.cell}: its tasks ended before its view was made")


def index_loads(cell_model, largest):
    try:
        return index.loads(largest)
    except ValueError as error:
        raise LibraryError(f"{cell_model.cell}: {error}") from None


def only_output(cell_model):
    if len(cell_model.outputs) != 1:
        raise LibraryError(f"{cell_model.cell}: one output per cell is supported")
    return cell_model.outputs[0]


def assemble(cell_model, area, grid, cases, slews, loads, interpolation, largest, capacitances,
             pull=None, kept=None):
    """the cell's Liberty view from its refined index, and a line that sums it up; cases are
    (case, sense, kind), of which the numbers kept are written, by default all"""
    output = grid.output
    worst_transition = 0.0
    arcs = []
    kept = range(len(cases)) if kept is None else kept
    for number, (case, sense, kind) in enumerate(cases):
        if number not in kept:
            continue
        edge = Edge(grid.table(number, slews, loads, 0), grid.table(number, slews, loads, 1),
                    grid.solved[(number, slews[0], loads[0])][2])
        key = (case.pin, tuple(sorted(case.state.items())), kind)
        side = "rise" if edge.output_rising else "fall"
        found = next((arc for arc in arcs if arc[0] == key), None)
        if found is None:
            found = (key, liberty.Arc(case.pin, sense, logic.when(case.state),
                                      logic.sdf_cond(case.state), {}, kind))
            arcs.append(found)
        if f"cell_{side}" in found[1].tables:
            raise LibraryError(f"{cell_model.cell}: two cases fill cell_{side} of {case.pin} "
                               f"with {case.state}")
        found[1].tables[f"cell_{side}"] = edge.delay
        found[1].tables[f"{side}_transition"] = edge.transition
        # a disable arc's transition is the pull's, not the driver's
        if kind != threestate.DISABLE:
            worst_transition = max(worst_transition, float(edge.transition.max()))
    if worst_transition > index.OUTPUT_SLEW_MAX * 1.001:
        raise LibraryError(f"{cell_model.cell}: output slew {worst_transition * 1e12:.1f} ps "
                           f"passes the {index.OUTPUT_SLEW_MAX * 1e12:.0f} ps limit")
    pins = []
    for pin in cell_model.inputs:
        capacitance = capacitances[pin]
        pins.append(liberty.Pin(pin, "input", capacitance, capacitance, capacitance))
    three_state = logic.three_state(cell_model.cell, output)
    own = capacitances.get(output) if three_state else None
    pins.append(liberty.Pin(output, "output", own, own, own,
                            function=logic.function(cell_model.cell, output),
                            arcs=[arc for _, arc in arcs], three_state=three_state))
    note = (f"{cell_model.cell} {cell_model.corner}: {len(slews)} slews, {len(loads)} loads to "
            f"{largest * 1e15:.1f} fF, largest output slew {worst_transition * 1e12:.0f} ps, "
            f"interpolation within {interpolation:.2f} of the arc bound")
    if pull is not None:
        note += f", disable arcs under a {pull / 1e3:.2f} kOhm pull"
    return liberty.CellView(cell_model.cell, area, pins, dict(PG_PINS), loads, slews), note


# work of the pool: each worker loads a model once and solves arc cases of any cell

_LOADED = {}


def _model(source):
    """the model of a path, loaded once a worker, or the model itself in one process"""
    if not isinstance(source, (str, Path)):
        return source
    if source not in _LOADED:
        _LOADED[source] = model.load(source)
    return _LOADED[source]


def _largest(source, thresholds):
    return largest_load(_model(source), thresholds)


def _members(source, output, members, thresholds, kind=threestate.COMBINATIONAL, pull=None):
    if kind == threestate.COMBINATIONAL:
        delay, transition, rising, _ = measure_members(_model(source), output, members,
                                                       thresholds)
        return delay, transition, rising
    return threestate.measure(_model(source), output, members, thresholds, pull)


def _capacitance(source, pin):
    return pin_capacitance(_model(source), pin)


def _output_capacitance(source, output):
    return threestate.output_capacitance(_model(source), output)


def _pull(source, output):
    return threestate.pull_resistance(_model(source), output)


@dataclass
class Pins:
    """what the parent keeps of a model: its names, not its tables"""
    cell: str
    corner: str
    inputs: list
    outputs: list
    vdd: float


class CellWork:
    """one cell's way through the pool: its largest load, the index rounds of its arc cases,
    and its pin capacitances; source is the model's path, or the model when its tasks run in
    this process"""

    def __init__(self, position, source, cell_model, thresholds, area, slews, listed=None):
        self.position = position
        self.source = source
        self.pins = Pins(cell_model.cell, cell_model.corner, list(cell_model.inputs),
                         list(cell_model.outputs), cell_model.vdd)
        self.thresholds = thresholds
        self.area = area
        self.slews = slews
        self.output = only_output(self.pins)
        self.cases = every_arc_case(self.pins, self.output)
        self.three_state = logic.three_state(self.pins.cell, self.output) is not None
        # arcs listed in signoff/pending as misses are solved on the index but do not refine
        # it, and are left out of the view while they still miss
        self.listed = dict(listed or {})
        labels = [arc_label(self.output, case, kind) for case, _, kind in self.cases]
        unknown = sorted(set(self.listed) - set(labels))
        if unknown:
            raise LibraryError(f"{self.pins.cell}: signoff/pending lists {', '.join(unknown)}, "
                               f"which is no arc of the cell")
        self.labels = labels
        self.left_out = {}
        self.grid = Index(self.pins, self.output, [case for case, _, _ in self.cases], thresholds,
                          [label not in self.listed for label in labels])
        self.largest = None
        self.pull = None
        self.loads = None
        self.outstanding = 0
        self.capacitances = {}
        self.started = time.monotonic()

    def first(self):
        tasks = [(("largest",), _largest, (self.source, self.thresholds))]
        if self.three_state:
            tasks.append((("pull",), _pull, (self.source, self.output)))
        return tasks

    def round(self):
        """tasks of the index round: each arc case's members, cut to the largest batch of its
        kind"""
        tasks = []
        wanted = self.grid.wanted(self.slews, self.loads)
        for number, (case, _, kind) in enumerate(self.cases):
            members = [member for member in wanted if member[0] == number]
            batch = threestate.DISABLE_BATCH if kind == threestate.DISABLE else LARGEST_BATCH
            for first in range(0, len(members), batch):
                part = members[first:first + batch]
                arguments = (self.source, self.output,
                             [(case, slew, load) for _, slew, load in part], self.thresholds,
                             kind, self.pull)
                tasks.append((("members", part), _members, arguments))
        return tasks

    def advance(self):
        """tasks of the next index round, those of the pin capacitances once the index holds,
        or None once the view can be made"""
        while True:
            tasks = self.round()
            if tasks:
                return tasks
            self.interpolation, following = self.grid.judge(self.slews, self.loads)
            if following is None:
                break
            self.slews, self.loads = following
        for number, label in enumerate(self.labels):
            if label not in self.listed:
                continue
            worst = self.grid.worst(number, self.slews, self.loads)
            if worst <= REFINE_SHARE:
                raise LibraryError(f"{self.pins.cell}: {label} stands in signoff/pending as a "
                                   f"miss but interpolates within {worst:.2f} of the arc bound, "
                                   f"so its row must be removed")
            # the row must state the miss that this build measures
            if f"{worst:.2f} of" not in self.listed[label]:
                raise LibraryError(f"{self.pins.cell}: {label} misses by {worst:.2f} of the arc "
                                   f"bound, which its row in signoff/pending must state as "
                                   f"'{worst:.2f} of'")
            self.left_out[label] = worst
        tasks = [(("capacitance", pin), _capacitance, (self.source, pin))
                 for pin in self.pins.inputs if pin not in self.capacitances]
        if self.three_state and self.output not in self.capacitances:
            tasks.append((("capacitance", self.output), _output_capacitance,
                          (self.source, self.output)))
        return tasks or None

    def take(self, what, value):
        """stores a task's answer; returns the next tasks, none while others are out, or
        None once the view can be made"""
        self.outstanding -= 1
        if what[0] == "largest":
            self.largest = value
            self.loads = index_loads(self.pins, value)
        elif what[0] == "pull":
            self.pull = value
        elif what[0] == "capacitance":
            self.capacitances[what[1]] = value
        else:
            self.grid.store(what[1], *value)
        if self.outstanding:
            return []
        return self.advance()

    def view(self):
        kept = [number for number, label in enumerate(self.labels) if label not in self.left_out]
        view, note = assemble(self.pins, self.area, self.grid, self.cases, self.slews,
                              self.loads, self.interpolation, self.largest, self.capacitances,
                              self.pull, kept)
        for label, worst in self.left_out.items():
            note += f", {label} left out as listed, interpolation {worst:.2f} of the arc bound"
        return view, f"{note}, {time.monotonic() - self.started:.0f} s"


def solve_views(work, jobs, log):
    """every cell's view, its arc cases solved as tasks of one pool, so a cell with many
    cases cannot hold one core while the other idles"""
    answers = queue.Queue()
    views = [None] * len(work)
    solver.warm()
    with multiprocessing.Pool(jobs, initializer=ignore_interrupt) as pool:
        def submit(cell, tasks):
            for what, function, arguments in tasks:
                cell.outstanding += 1
                pool.apply_async(function, arguments,
                                 callback=lambda value, what_=what: answers.put((cell, what_,
                                                                                 value, None)),
                                 error_callback=lambda error: answers.put((cell, None, None,
                                                                           error)))

        for cell in work:
            submit(cell, cell.first())
        done = 0
        while done < len(work):
            cell, what, value, error = answers.get()
            if error is not None:
                raise error
            tasks = cell.take(what, value)
            if tasks is None:
                views[cell.position], note = cell.view()
                done += 1
                log(f"[{done}/{len(work)}] {note}")
            else:
                submit(cell, tasks)
    return views


def ignore_interrupt():
    # the parent takes Ctrl-C and terminates the workers itself
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def checked_model(path, cell_name, corner):
    netlist = spec.netlist_path(cell_name)
    cell_model = model.load(path)
    expected = model.netlist_hash(netlist)
    if cell_model.netlist_hash != expected:
        raise model.ModelError(f"{path} was characterised from another {netlist} (hash "
                               f"{cell_model.netlist_hash}, now {expected}), so {cell_name} "
                               f"must be characterised again")
    if abs(cell_model.vdd - corner.vdd) > 1e-9:
        raise model.ModelError(f"{path}: model at {cell_model.vdd} V, corner {corner.name} "
                               f"at {corner.vdd} V")
    return cell_model


def build(corner_name, cell_names, build_dir="build", jobs=None, log=print, path=None):
    """the library of the cells from the models in BUILD/CORNER/mcsm, written to path or to
    BUILD/CORNER/irstage_CORNER.lib"""
    if not cell_names:
        raise liberty.LibertyError("no cells given")
    if len(set(cell_names)) != len(cell_names):
        raise liberty.LibertyError(f"a cell is given twice: {' '.join(cell_names)}")
    corner = spec.corner(corner_name)
    # a cell whose model missed a bound is left out of the library while it stands in the list
    listed = pending.model_misses(pending.read(PENDING), corner.name)
    refused = [name for name in cell_names if name in listed]
    if refused:
        raise LibraryError(f"{', '.join(refused)} missed a model bound at {corner.name} and "
                           f"stand in signoff/pending, so they are left out of the library")
    folder = spec.writable_folder(Path(build_dir) / corner.name)
    header = liberty.read_header(spec.kit_liberty(corner.name))
    thresholds = Thresholds.from_header(header.thresholds)
    slews = index.slews()
    lef = spec.kit_lef()
    started = time.monotonic()
    arcs = pending.arc_misses(pending.read(PENDING), corner.name, list(spec.corners()))
    work = []
    for position, name in enumerate(cell_names):
        model_path = folder / "mcsm" / f"{name}.npz"
        cell_model = checked_model(model_path, name, corner)
        work.append(CellWork(position, model_path, cell_model, thresholds,
                             liberty.cell_area(name, lef), slews, arcs.get(name)))
        del cell_model

    # notes come as each cell ends, the library keeps the order given
    workers = max(1, jobs or spec.default_jobs())
    log(f"{corner.name}: solving the arc cases of {len(work)} cells on {workers} workers")
    views = solve_views(work, workers, log)

    path = Path(path) if path is not None else folder / f"irstage_{corner.name}.lib"
    liberty.write_library(path, f"irstage_{corner.name}", header, slews, views[0].loads, views,
                          f"written by irstage from its own MCSM solver runs, corner {corner.name}")
    log(f"{path}: {len(views)} cells in {time.monotonic() - started:.0f} s")
    return path
