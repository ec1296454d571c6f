import dataclasses
import functools
import hashlib
import math
import os
import shutil
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irstage import cells, spec, stage
from irstage.ngspice import (DECKS, Chunk, SpiceError, fill, node, ordered_table, rail_node,
                             run_chunks, template)
from irstage.solver import SolverError, crossing

# charge enters as a table voltage in femtocoulombs across a 1 fF capacitor, whose current is
# the port's displacement current; at 1 F the node would sit near 1e-15 V, far below
# ngspice's voltage tolerance
CHARGE_SCALE = 1e15
CHARGE_FARADS = 1e-15
LARGEST_STEP = 0.1e-12
# ngspice's table models take their derivatives from ENO stencils, which fail on axes of
# two samples
SHORTEST_AXIS = 3
TABLE_MODELS = {2: "table2d", 3: "table3d"}
# each case runs a little past the solver's last output crossing; the solver's and the
# playback's node voltages must agree there, or at the solver's end where that comes first,
# so that nothing after the stop can differ
STOP_SHARE = 1.1
STOP_MARGIN = 50e-12
STATE_VOLTS = 1e-3
# a table axis keeps the voltages that the solver reached on its node, widened by a margin
# and rounded out to a step so that cases share their files, and one sample beyond
SPAN_MARGIN = 0.05
SPAN_STEP = 0.25
# lowest, highest and stop voltage of each watched node
WATCHED_COLUMNS = 3
# the solver's side keeps a record of every step for the state check, so a batch holds at
# most as many cases as fit the solver's record bound at its step count (24 cases of up to
# 45 nodes)
TIGHT_BATCH = 24


class PlaybackError(Exception):
    pass


# table files

def _rows(rows):
    """lines of numbers in 17 significant digits, which give each double back exactly"""
    if not rows:
        return []
    pattern = " ".join(["%.17g"] * len(rows[0]))
    return [pattern % tuple(row) for row in rows]


def table_text(axes, values, title):
    """an XSPICE table2D or table3D file: sample counts, axes, then one line per second-axis
    sample along the first axis, a block of such lines per third-axis sample"""
    axes = [np.asarray(axis, dtype=float) for axis in axes]
    values = np.asarray(values, dtype=float)
    if len(axes) not in TABLE_MODELS:
        raise PlaybackError(f"{title}: {len(axes)} axes, ngspice's table models take 2 or 3")
    if values.shape != tuple(len(axis) for axis in axes):
        raise PlaybackError(f"{title}: values of shape {values.shape} do not fit the axes")
    for axis in axes:
        if axis.ndim != 1 or len(axis) < SHORTEST_AXIS:
            raise PlaybackError(f"{title}: an axis needs at least {SHORTEST_AXIS} samples")
        if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise PlaybackError(f"{title}: an axis is not strictly ascending")
    if not np.all(np.isfinite(values)):
        raise PlaybackError(f"{title}: values hold a non-finite entry")
    planes = values[..., None] if len(axes) == 2 else values
    # rows along the first axis, the second axis next, the third slowest
    rows = planes.transpose(2, 1, 0).reshape(-1, planes.shape[0]).tolist()
    lines = [f"* {title}", *(str(len(axis)) for axis in axes),
             *(_rows([axis.tolist()])[0] for axis in axes), *_rows(rows)]
    return "\n".join(lines) + "\n"


def _umask():
    found = os.umask(0o022)
    os.umask(found)
    return found


UMASK = _umask()


def write_once(path, text, again=False):
    """the file, unless it is there already and again is false; written under another name
    and renamed, so a reader never sees half of it"""
    path = Path(path)
    if path.is_file() and not again:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(prefix=f".{path.name}-", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(scratch, 0o666 & ~UMASK)
        os.replace(scratch, path)
    finally:
        if os.path.exists(scratch):
            os.unlink(scratch)


def index_line(name, port, axis):
    """a behavioural source that holds its node at the port voltage's sample number"""
    pairs = [f"{float(volts):.17g}, {k}" for k, volts in enumerate(axis)]
    lines = [f"b_{name} {name} 0 v = pwl(v({port}),"]
    for k in range(0, len(pairs), 6):
        tail = "," if k + 6 < len(pairs) else ")"
        lines.append("+ " + ", ".join(pairs[k:k + 6]) + tail)
    return lines


class Subcircuit:
    """a cell's group tables as ngspice table sources over sample numbers

    ngspice's table models take their derivatives in sample steps and divide by the mean of
    the two neighbouring steps, which is the slope only on an evenly spaced axis; on the
    refined axes the wrong Jacobian stopped Newton at the first time point. Each table axis
    therefore reads a node that a piecewise-linear source holds at the port's sample number,
    which keeps the values exactly multilinear and makes every derivative exact.

    A table takes about 1 us a value to load, and ngspice loads every table again for each
    transient, so an axis of a pin held at a rail keeps only the rail's sample and its two
    neighbours, any other axis keeps its span of the port's voltages and one sample beyond,
    and a pin driven by a source gets no current or charge, which could move no node. The
    values kept are the same; a node that leaves them fails the range check."""

    def __init__(self, folder, held, driven, spans=None):
        self.folder = Path(folder)
        self.held = dict(held)
        self.driven = set(driven)
        self.spans = dict(spans or {})
        self.lines = []
        self.indices = {}
        self.ranges = {}

    def index(self, terminal, axis):
        key = (terminal, np.asarray(axis, dtype=float).tobytes())
        if key not in self.indices:
            name = f"u{len(self.indices)}"
            self.indices[key] = name
            self.lines += index_line(name, node(terminal), axis)
        return self.indices[key]

    def crop(self, group, terminals, axes, values):
        """axes and values with each spanned port's axis cut to its span, each held pin's to
        its rail's sample and the two next to it, and a label of the cut"""
        cuts = []
        for terminal, axis in zip(terminals, axes):
            if terminal in self.spans:
                cuts.append(span_cut(axis, *self.spans[terminal]))
                continue
            if terminal not in self.held:
                cuts.append(slice(None))
                continue
            found = np.flatnonzero(np.abs(axis - self.held[terminal]) <= 1e-9)
            if len(found) != 1:
                raise PlaybackError(f"{group.name}: {terminal} is held at "
                                    f"{self.held[terminal]:.6g} V, which is no sample of its axis")
            start = min(max(int(found[0]) - 1, 0), len(axis) - SHORTEST_AXIS)
            cuts.append(slice(start, start + SHORTEST_AXIS))
        label = "_".join("all" if cut.start is None else f"{cut.start}-{cut.stop}" for cut in cuts)
        return [axis[cut] for axis, cut in zip(axes, cuts)], values[tuple(cuts)], label

    def table(self, label, kind, group, axes, values, output, title):
        axes, values, cut = self.crop(group, group.terminals, axes, values)
        for terminal, axis in zip(group.terminals, axes):
            low, high = self.ranges.get(terminal, (-np.inf, np.inf))
            self.ranges[terminal] = (max(low, axis[0]), min(high, axis[-1]))
        path = self.folder / f"{label}_{cut}.tbl"
        if not path.is_file():
            numbers = [np.arange(len(axis), dtype=float) for axis in axes]
            write_once(path, table_text(numbers, values, title))
        sensed = " ".join(f"%vd({self.index(terminal, axis)} 0)"
                          for terminal, axis in zip(group.terminals, axes))
        self.lines += [f"a_{label} {sensed} {output} m_{label}",
                       f'.model m_{label} {kind} (order=2 file="{path.resolve()}")']

    def group(self, number_, group):
        """the current into each terminal, and the charge of each terminal as a table voltage
        whose capacitor current is copied into the terminal"""
        kind = TABLE_MODELS.get(len(group.terminals))
        if kind is None:
            raise PlaybackError(f"{group.name}: {len(group.terminals)} terminals, ngspice's "
                                f"table models take 2 or 3")
        self.lines.append(f"* {group.name}")
        for k, terminal in enumerate(group.terminals):
            if terminal in self.driven:
                continue
            label = f"g{number_}t{k}"
            port = node(terminal)
            self.table(f"{label}i", kind, group, group.axes, group.current[terminal],
                       f"%id({port} 0)", f"{group.name} current into {terminal} (A)")
            self.table(f"{label}q", kind, group, group.charge_axes,
                       group.charge[terminal] * CHARGE_SCALE, f"%vd(q_{label} 0)",
                       f"{group.name} charge of {terminal} (fC)")
            self.lines += [f"v_{label}q q_{label} c_{label} 0",
                           f"c_{label}q c_{label} 0 {CHARGE_FARADS:g}",
                           f"f_{label}q {port} 0 v_{label}q 1"]


def span_cut(axis, low, high):
    """the samples from low to high and one beyond each end, at least SHORTEST_AXIS of them,
    or all of the axis where the span covers it"""
    inside = np.flatnonzero((axis >= low) & (axis <= high))
    if len(inside) == 0:
        start = max(int(np.searchsorted(axis, low)) - 1, 0)
        stop = start + 1
    else:
        start, stop = max(int(inside[0]) - 1, 0), min(int(inside[-1]) + 2, len(axis))
    while stop - start < SHORTEST_AXIS:
        if start > 0:
            start -= 1
        if stop - start < SHORTEST_AXIS and stop < len(axis):
            stop += 1
        if start == 0 and stop == len(axis):
            break
    if start == 0 and stop == len(axis):
        return slice(None)
    return slice(start, stop)


def span(low, high):
    """a node's reached voltages widened by SPAN_MARGIN and rounded out to SPAN_STEP"""
    return (math.floor(round((low - SPAN_MARGIN) / SPAN_STEP, 9)) * SPAN_STEP,
            math.ceil(round((high + SPAN_MARGIN) / SPAN_STEP, 9)) * SPAN_STEP)


def model_digest(path):
    """the model file's digest with that of the code and deck template that write its
    tables, so a change to either gives a new folder"""
    found = Path(path).stat()
    return _digest(str(Path(path).resolve()), found.st_mtime_ns, found.st_size)


@functools.lru_cache(maxsize=None)
def _digest(path, mtime, size):
    digest = hashlib.sha256(Path(path).read_bytes())
    for code in (Path(__file__), DECKS / "playback.sp"):
        digest.update(code.read_bytes())
    return digest.hexdigest()[:16]


def cell_subcircuit(cell_model, cell, folder, levels, driven, spans=None):
    """the subcircuit of the cell's tables with the pins of levels held at their rails, the
    pins of driven driven by sources and the ports of spans cut to their spans, in the cell's
    pin order, written to folder, its name, and the range its tables cover on each port"""
    held = {pin: level * cell_model.vdd for pin, level in sorted(levels.items())}
    spans = dict(spans or {})
    key = repr((sorted(levels.items()), sorted(driven), sorted(spans.items())))
    name = f"{cell.name}_playback_{hashlib.sha256(key.encode()).hexdigest()[:12]}"
    found = Subcircuit(folder, held, driven, spans)
    for number_, group in enumerate(cell_model.groups):
        found.group(number_, group)
    pins = [rail_node(pin) if pin in cells.RAILS else node(pin) for pin in cell.pins]
    lines = [f"* playback of the MCSM tables of {cell.name} at {cell_model.corner}, written "
             f"by irstage", f".subckt {name} {' '.join(pins)}", *found.lines, f".ends {name}"]
    # written on every run, because it names its tables by their paths
    path = Path(folder) / f"{name}.sp"
    write_once(path, "\n".join(lines) + "\n", again=True)
    return path, name, found.ranges


# the solver's side

@dataclass
class Tight:
    """the solver at the playback's tolerance: timing, the playback's stop time, every
    node's voltage at the stop or at the solver's own end where that comes first, and each
    node's lowest and highest voltage"""
    timing: stage.Timing
    stop: float
    state_at: float
    state: dict
    extremes: dict = dataclasses.field(default_factory=dict)


def stop_time(case, result, member, vdd, thresholds):
    """a little after the later of the last input's end and the last crossing of every output
    threshold at the driver output and the far end"""
    rising = case.output_rising()
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if rising
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    middle = thresholds.output_rise if rising else thresholds.output_fall
    latest = max(times[-1] for times, _ in stage.solver_sources(case, thresholds, vdd).values())
    for where in (stage.NEAR, stage.far_node(case.net)):
        times, volts = result.waveform(member, where)
        for level in (lower, middle, upper):
            latest = max(latest, crossing(times, volts, vdd * level / 100.0, rising))
    return STOP_SHARE * latest + STOP_MARGIN


def _tight_batch(work, longest=None):
    cases, paths, checked = work
    started = time.monotonic()
    corner = cases[0].corner
    models = stage._models(paths, corner, checked)
    thresholds = stage.thresholds_of(corner)
    vdd = models[cases[0].driver].vdd
    try:
        result = stage.run_batch(cases, models, thresholds, tight=True, longest=longest,
                                 record=True)
        timings = stage.timings_of(cases, result, vdd, thresholds)
    except SolverError as error:
        names = " ".join(case.name for case in cases)
        raise stage.StageError(f"solving {names} at the playback's tolerance: {error}") from None
    found = []
    for member, (case, timing) in enumerate(zip(cases, timings)):
        stop = stop_time(case, result, member, vdd, thresholds)
        times, _ = result.waveform(member, stage.NEAR)
        at = min(stop, times[-1])
        state = {}
        extremes = {}
        for name in result.nodes:
            times, volts = result.waveform(member, name)
            state[name] = float(np.interp(at, times, volts))
            extremes[name] = (float(volts.min()), float(volts.max()))
        found.append(Tight(timing, stop, at, state, extremes))
    return [case.name for case in cases], found, time.monotonic() - started


def solve_tight(cases, build, jobs=None, log=None):
    """Tight of each case by name, and the wall time of each batch with its cases"""
    return stage.solve_cases(cases, build, jobs, size=TIGHT_BATCH, log=log, solver=_tight_batch)


# the stage deck

@dataclass(frozen=True)
class Watched:
    """a node that a table reads, by its deck and solver names, and the range that every
    table on it covers"""
    deck: str
    solver: str
    low: float
    high: float


def instances(case):
    """name, cell, levels of the held pins and the nets of the other pins, of the driver and
    each receiver"""
    found = [("drv", case.driver, dict(case.side), {case.output: stage.NEAR})]
    for k, receiver in enumerate(case.receivers):
        found.append((f"rx{k}", receiver.cell, dict(receiver.side),
                      {receiver.pin: stage.far_node(case.net)}))
    return found


def watched_nodes(case, cell_list, ranges):
    """every deck node that a table reads, from each instance's ranges by port"""
    found = {}
    for (name, _, _, connections), cell, covered in zip(instances(case), cell_list, ranges):
        for port, (low, high) in covered.items():
            solver = connections.get(port, f"{name}.{port}")
            deck = stage.deck_node(solver) if port in cell.pins else f"x{name}.{node(port)}"
            _, lowest, highest = found.get(deck, (solver, -np.inf, np.inf))
            found[deck] = (solver, max(lowest, low), min(highest, high))
    return [Watched(deck, *found[deck]) for deck in sorted(found)]


def subckt_requests(case, build, paths, extremes):
    """what cell_subcircuit needs for the driver and each receiver of the case: model path,
    cell, held levels, driven pins, the span of each other port from the solver's extremes,
    and folder"""
    found = []
    for instance, cell_name, levels, connections in instances(case):
        path = paths[(case.corner, cell_name)]
        cell = cells.read_cell(spec.netlist_path(cell_name), cell_name)
        driven = cell.inputs if instance == "drv" else tuple(sorted(levels))
        # ngspice finds the operating point by gmin stepping, whose conductances to ground
        # draw every node toward 0 V first, so each span reaches down to ground
        spans = []
        for port in cell.ports:
            if port not in levels:
                low, high = extremes[connections.get(port, f"{instance}.{port}")]
                spans.append((port, *span(min(low, 0.0), high)))
        spans = tuple(sorted(spans))
        found.append((str(path), case.corner, cell_name, tuple(sorted(levels.items())),
                      tuple(driven), spans, str(cell_folder(build, case.corner, cell_name, path))))
    return found


def cell_folder(build, corner_name, cell_name, model_path):
    return Path(build) / corner_name / "playback" / f"{cell_name}-{model_digest(model_path)}"


def clear_stale(build, paths):
    """remove each cell's folders of other models or other playback code"""
    for (corner_name, cell_name), path in paths.items():
        keep = cell_folder(build, corner_name, cell_name, path)
        for folder in keep.parent.glob(f"{cell_name}-*"):
            if folder.is_dir() and folder != keep:
                shutil.rmtree(folder)


def _write_subckt(request):
    path, corner_name, cell_name, levels, driven, spans, folder = request
    cell_model = stage._models({(corner_name, cell_name): Path(path)}, corner_name)[cell_name]
    cell = cells.read_cell(spec.netlist_path(cell_name), cell_name)
    return cell_subcircuit(cell_model, cell, folder, dict(levels), driven,
                           {port: (low, high) for port, low, high in spans})


def write_subckts(requests, jobs=None):
    """each distinct subcircuit written once, in a pool; by request"""
    import multiprocessing
    from irstage import library
    distinct = sorted(set(requests))
    workers = max(1, min(jobs or spec.default_jobs(), len(distinct)))
    with multiprocessing.Pool(workers, initializer=library.ignore_interrupt) as pool:
        return dict(zip(distinct, pool.map(_write_subckt, distinct)))


def playback_chunk(case, corner, thresholds, name, written, tight):
    """one case's deck, each cell replaced by its tables from written, by request"""
    cell_list = stage.stage_cells(case)
    subckts = []
    named = []
    ranges = []
    for request, cell in zip(written, cell_list):
        path, subckt, covered = request
        subckts.append(path)
        named.append(dataclasses.replace(cell, name=subckt))
        ranges.append(covered)
    watched = watched_nodes(case, cell_list, ranges)
    lines = stage.circuit_lines(case, named, corner.vdd)
    controls = stage.case_lines([case], thresholds, corner.vdd, named[0], LARGEST_STEP,
                                [entry.deck for entry in watched],
                                {case.name: (tight.stop, tight.state_at)})
    includes = sorted({str(Path(path).resolve()) for path in subckts})
    deck = fill(template("playback.sp"), driver=case.driver, corner=corner.name,
                includes="\n".join(f'.include "{path}"' for path in includes),
                circuit="\n".join(lines), cases="\n".join(controls))
    columns = stage.MEASURED_COLUMNS + WATCHED_COLUMNS * len(watched)
    return Chunk(name, deck, {stage.MEASURED: (1, columns)}), watched


@dataclass
class Played:
    """the playback's timing, and its largest departure from the solver's node voltages at
    the time of the solver's state, with the node; or why the playback gave no figures"""
    timing: stage.Timing | None
    state_error: float
    state_node: str
    failure: str = ""


def read_playback(case, table, thresholds, watched, tight, where):
    """timing and state of the case; a node that left the range of its tables fails, because
    ngspice's table models hold the edge value there instead of failing"""
    columns = stage.MEASURED_COLUMNS + WATCHED_COLUMNS * len(watched)
    row = ordered_table(table, 1, columns, where)[0]
    timing = stage.read_transistor([case], [row[:stage.MEASURED_COLUMNS]], thresholds, where)[0]
    values = row[stage.MEASURED_COLUMNS:].reshape(len(watched), WATCHED_COLUMNS)
    worst = (-1.0, "")
    for entry, (lowest, highest, last) in zip(watched, values):
        if lowest < entry.low or highest > entry.high:
            value = lowest if lowest < entry.low else highest
            raise PlaybackError(f"{where}: {case.name}: {entry.deck} reached {value:.6g} V, "
                                f"outside its tables' {entry.low:.6g} V to {entry.high:.6g} V")
        error = abs(last - tight.state[entry.solver])
        if error > worst[0]:
            worst = (error, entry.deck)
    return Played(timing, *worst)


def playback(cases, build, run_dir, tight, jobs=None, seconds=None, log=None):
    """Played of each case by name from ngspice on the cells' tables, one process a case, each
    run to its stop in tight"""
    paths = stage.model_paths(cases, build)
    started = time.monotonic()
    clear_stale(build, paths)
    requests = {case.name: subckt_requests(case, build, paths, tight[case.name].extremes)
                for case in cases}
    written = write_subckts([request for found in requests.values() for request in found], jobs)
    chunks = []
    for number_, case in enumerate(cases):
        corner = spec.corner(case.corner)
        chunk, watched = playback_chunk(case, corner, stage.thresholds_of(corner.name),
                                        f"playback{number_:03d}",
                                        [written[request] for request in requests[case.name]],
                                        tight[case.name])
        chunks.append((chunk, case, watched))
    if seconds is not None:
        seconds["decks"] = ([], time.monotonic() - started)
    # longest first, so no long run starts last
    order = sorted(range(len(chunks)), key=lambda k: -tight[chunks[k][1].name].stop)
    walls = {}
    ended = []

    def done(name):
        ended.append(name)
        if log:
            case = next(case for chunk, case, _ in chunks if chunk.name == name)
            log(f"[{len(ended)}/{len(chunks)}] {case.name}: played back")

    # a case whose run or reading fails is a miss of its own, so it can stand in the list
    tables = run_chunks([chunks[k][0] for k in order], run_dir, jobs, seconds=walls, done=done,
                        keep_going=True)
    found = {}
    for chunk, case, watched in chunks:
        try:
            if isinstance(tables[chunk.name], SpiceError):
                raise tables[chunk.name]
            found[case.name] = read_playback(case, tables[chunk.name][stage.MEASURED],
                                             stage.thresholds_of(case.corner), watched,
                                             tight[case.name], f"{chunk.name}: {stage.MEASURED}")
        except (SpiceError, PlaybackError, stage.StageError) as error:
            found[case.name] = Played(None, math.nan, "", " ".join(str(error).split()))
        if seconds is not None:
            seconds[chunk.name] = ([case.name], walls[chunk.name])
    return found


# comparison

def judge(case, tight, played):
    """the four timing figures against the playback bound, and the state against
    STATE_VOLTS; a playback that failed misses"""
    if played.failure:
        return stage.Verdict(case, tight.timing, None, [],
                             (f"playback failed: {played.failure}", 0.0, 0.0, 0.0, math.inf))
    percent = spec.limit("stage", "playback_pct")
    rows = stage.errors(tight.timing, played.timing, percent, 0.0)
    rows.append((f"state at {played.state_node}", 0.0, played.state_error, played.state_error,
                 played.state_error / STATE_VOLTS))
    return stage.Verdict(case, tight.timing, played.timing, rows, stage.worst(rows))


def verdict_text(verdict):
    name, got, want, error, share = verdict.worst
    state = "within the bound" if verdict.passed else "over the bound"
    if name.startswith("playback failed"):
        return f"{verdict.case.name}: {name}"
    if name.startswith("state"):
        return (f"{verdict.case.name}: worst {name}, {error * 1e3:.3f} mV from the solver, "
                f"{share:.2f} of the bound, {state}")
    return (f"{verdict.case.name}: worst {name} {got * 1e12:.4f} ps against {want * 1e12:.4f} ps "
            f"in the playback, error {error * 1e12:+.4f} ps, {share:.2f} of the bound, {state}")


def compare(cases, build, jobs=None, log=print):
    """each case's verdict of the solver at the playback's tolerance against the playback,
    and the wall times of both sides"""
    started = time.monotonic()
    tight, tight_seconds = solve_tight(cases, build, jobs)
    tight_wall = time.monotonic() - started
    folder = spec.writable_folder(Path(build) / "stage")
    log(f"playback: {len(cases)} ngspice processes")
    played_seconds = {}
    started = time.monotonic()
    played = playback(cases, build, spec.writable_folder(folder / "playback"), tight, jobs,
                      seconds=played_seconds, log=log)
    played_wall = time.monotonic() - started
    verdicts = [judge(case, tight[case.name], played[case.name]) for case in cases]
    seconds = {"tight": tight_seconds, "played": list(played_seconds.values()),
               "tight_wall": tight_wall, "played_wall": played_wall,
               "decks_wall": played_seconds["decks"][1],
               "stops": {name: entry.stop for name, entry in tight.items()}}
    return verdicts, played, seconds


def as_dict(verdict, played, extra):
    case = verdict.case
    return {"name": case.name, "corner": case.corner, "driver": case.driver,
            "describe": stage.describe(case),
            "solver": [round(value * 1e12, 4) for value in verdict.solved.values()],
            "playback": ([round(value * 1e12, 4) for value in verdict.reference.values()]
                         if verdict.reference is not None else None),
            "failure": played.failure or None,
            "state_mv": (round(played.state_error * 1e3, 6) if not played.failure else None),
            "state_node": played.state_node,
            "worst": {"figure": verdict.worst[0],
                      "share": round(verdict.worst[4], 4) if not played.failure else None},
            "shares": [round(row[4], 4) for row in verdict.rows],
            "passed": bool(verdict.passed), **extra}


def run(cases, build, jobs, gate, listed, log=print):
    """the playback of every case beside the solver, and as the gate its verdict with the
    cases listed in signoff/pending; returns the exit status"""
    import json

    verdicts, played, seconds = compare(cases, build, jobs, log)
    tight_share = stage.per_case(seconds["tight"])
    played_share = stage.per_case(seconds["played"])
    for count, verdict in enumerate(verdicts, 1):
        case = verdict.case
        log(f"[{count}/{len(verdicts)}] {case.name}: {stage.describe(case)}")
        log(f"  solver:   {stage.timing_text(verdict.solved, stage.receiver_pins(case))}")
        if verdict.reference is not None:
            log(f"  playback: {stage.timing_text(verdict.reference, stage.receiver_pins(case))}")
        log(f"  {verdict_text(verdict)}")
    if not gate:
        return 0

    results = {"cases": [as_dict(verdict, played[verdict.case.name], {
                   "solver_s": round(tight_share[verdict.case.name], 4),
                   "ngspice_s": round(played_share[verdict.case.name], 4),
                   "listed": verdict.case.name in listed}) for verdict in verdicts],
               "solver_wall_s": round(seconds["tight_wall"], 1),
               "playback_wall_s": round(seconds["played_wall"], 1),
               "jobs": jobs or spec.default_jobs()}
    folder = spec.writable_folder(Path(build) / "stage")
    (folder / "playback.json").write_text(json.dumps(results, indent=1) + "\n")
    return stage.conclude(verdicts, listed, verdict_text, "playback", "playback",
                          f"solver {seconds['tight_wall']:.1f} s, playback "
                          f"{seconds['played_wall']:.1f} s", log)


# the report's runs

# the first case of each driver with the solver's largest step at ngspice's, and the longest
# case of each driver, at 0.1 ps more than TIGHT_STEPS steps, at 1 ps
FINE_STEPS = {"first": 0.1e-12, "longest": 1e-12}


def _fine_batch(work):
    cases, paths, checked, longest = work
    names, found, taken = _tight_batch((cases, paths, checked), longest)
    return names, [entry.timing for entry in found], taken


def benchmark(paths, build="build", jobs=None, log=print):
    """every case at the playback's tolerance against the playback, the solver at its own
    tolerance against the same playback, and the first and the longest case of each driver at
    finer largest steps; returns the figures of reports/playback.md"""
    import multiprocessing
    from irstage import library
    cases = stage.read_cases(paths)
    log(f"{len(cases)} cases: solver at the playback's tolerance, and the playback")
    verdicts, played, seconds = compare(cases, build, jobs, log)
    log("solver at its own tolerance")
    started = time.monotonic()
    own, _ = stage.solve_cases(cases, build, jobs)
    own_wall = time.monotonic() - started

    tight = {verdict.case.name: verdict.solved for verdict in verdicts}
    stops = {verdict.case.name: seconds["stops"][verdict.case.name] for verdict in verdicts}
    drivers = list(dict.fromkeys(case.driver for case in cases))
    chosen = {"first": [next(case for case in cases if case.driver == driver)
                        for driver in drivers],
              "longest": [max((case for case in cases if case.driver == driver),
                              key=lambda case: stops[case.name]) for driver in drivers]}
    model_paths = stage.model_paths(cases, build)
    work = [([case], model_paths, True, FINE_STEPS[kind])
            for kind, found in chosen.items() for case in found]
    log(f"{len(work)} cases with finer largest steps")
    workers = max(1, min(jobs or spec.default_jobs(), len(work)))
    with multiprocessing.Pool(workers, initializer=library.ignore_interrupt) as pool:
        finer = pool.map(_fine_batch, work)
    fine = []
    for (found, _, _, step), (_, timings, _) in zip(work, finer):
        name = found[0].name
        fine.append({"name": name, "step_ps": step * 1e12, "stop_ps": stops[name] * 1e12,
                     "at_tight": [round(value * 1e12, 4) for value in tight[name].values()],
                     "finer": [round(value * 1e12, 4) for value in timings[0].values()]})

    percent = spec.limit("stage", "playback_pct")
    tight_share = stage.per_case(seconds["tight"])
    played_share = stage.per_case(seconds["played"])
    rows = []
    for verdict in verdicts:
        case = verdict.case
        entry = as_dict(verdict, played[case.name], {
            "solver_s": round(tight_share[case.name], 4),
            "ngspice_s": round(played_share[case.name], 4)})
        entry["own"] = [round(value * 1e12, 4) for value in own[case.name].values()]
        entry["own_share"] = (round(stage.worst(stage.errors(own[case.name], verdict.reference,
                                                             percent, 0.0))[-1], 4)
                              if verdict.reference is not None else None)
        rows.append(entry)
    return {"cases": rows, "fine": fine, "files": [str(path) for path in paths],
            "percent": percent, "state_mv": STATE_VOLTS * 1e3, "jobs": jobs or spec.default_jobs(),
            "walls": {"solver": seconds["tight_wall"], "decks": seconds["decks_wall"],
                      "playback": seconds["played_wall"] - seconds["decks_wall"],
                      "solver at its own tolerance": own_wall}}
