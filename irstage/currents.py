import itertools
import time
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irstage import cells, model, spec
from irstage.ngspice import (GMIN, Chunk, cell_instance, device_lines, fill, node, number,
                             ordered_table, rail_node, rail_voltage, run_chunks, template)
from irstage.solver import Circuit, SolverError, solve_dc
from irstage.tables import Table, TableError

GATE_SEED = 5011
# sample counts are set on this draw, so the gate draw never shapes a table
DEVELOPMENT_SEED = 8123
POINTS = 200
BAND_POINTS = 50
MARGIN = 0.25        # least distance from any grid sample, as a share of the local interval
DIGITS = 6           # drawn volts are rounded to the microvolt before they enter a deck
ATTEMPTS = 1000
HELD_VOLTS = 1e-9    # largest difference between a drawn voltage and the one ngspice held
PAIRS = 8            # index and voltage pairs a deck line


class CurrentError(Exception):
    pass


# the draw

def port_grids(cell_model):
    """every current axis of each port, over all groups of the model"""
    vdd = cell_model.vdd
    if not (np.isfinite(vdd) and vdd > 0):
        raise CurrentError(f"{cell_model.cell}: supply of {vdd} V")
    grids = {port: [] for port in cell_model.ports}
    for group in cell_model.groups:
        if len(group.axes) != len(group.terminals):
            raise CurrentError(f"{cell_model.cell} {group.name}: {len(group.axes)} axes for "
                               f"{len(group.terminals)} terminals")
        for terminal, axis in zip(group.terminals, group.axes):
            if terminal not in grids:
                raise CurrentError(f"{cell_model.cell} {group.name}: terminal {terminal} is "
                                   f"not a port of the model")
            axis = np.asarray(axis, dtype=float)
            if (axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis))
                    or np.any(np.diff(axis) <= 0)):
                raise CurrentError(f"{cell_model.cell} {group.name}: axis {terminal} is not a "
                                   f"finite ascending axis")
            if axis[0] > 0 or axis[-1] < vdd:
                raise CurrentError(f"{cell_model.cell} {group.name}: axis {terminal} runs from "
                                   f"{axis[0]:.4g} V to {axis[-1]:.4g} V, inside the rails")
            grids[terminal].append(axis)
    bare = [port for port, axes in grids.items() if not axes]
    if bare:
        raise CurrentError(f"{cell_model.cell}: no current axis for {', '.join(bare)}")
    return grids


def off_grid(values, axes, share=MARGIN):
    """true where a value lies inside every axis and at least share of its local interval
    from every sample"""
    values = np.asarray(values, dtype=float)
    keep = np.isfinite(values)
    for axis in axes:
        right = np.searchsorted(axis, values, side="right")
        inside = (right > 0) & (right < len(axis))
        right = np.clip(right, 1, len(axis) - 1)
        lower, upper = axis[right - 1], axis[right]
        gap = np.minimum(values - lower, upper - values)
        keep &= inside & (gap >= share * (upper - lower))
    return keep


def draw_values(rng, axes, low, high, count):
    """count values strictly between low and high and off every axis, each drawn again until
    it is"""
    values = np.zeros(count)
    pending = np.arange(count)
    for _ in range(ATTEMPTS):
        values[pending] = np.round(rng.uniform(low, high, len(pending)), DIGITS)
        good = off_grid(values[pending], axes) & (values[pending] > low) & (values[pending] < high)
        pending = pending[~good]
        if len(pending) == 0:
            return values
    raise CurrentError(f"no value off the grid between {low:.4g} V and {high:.4g} V after "
                       f"{ATTEMPTS} draws")


def band_limits(cell_model, axes):
    """the overshoot band of one port: from the table's lower end to ground and from the
    supply to its upper end, inside the model's range"""
    try:
        low, high = (float(value) for value in cell_model.range)
    except (TypeError, ValueError):
        raise CurrentError(f"{cell_model.cell}: model range {cell_model.range!r}") from None
    low = max(low, max(axis[0] for axis in axes))
    high = min(high, min(axis[-1] for axis in axes))
    if not (low < 0 and high > cell_model.vdd):
        raise CurrentError(f"{cell_model.cell}: no overshoot band between {low:.4g} V and "
                           f"{high:.4g} V")
    return low, high


def draw(cell_model, grids, ports, count, rng):
    """points strictly inside the rails and off the grid, one column a port"""
    rows = np.zeros((count, len(ports)))
    for column, port in enumerate(ports):
        rows[:, column] = draw_values(rng, grids[port], 0.0, cell_model.vdd, count)
    return rows


def draw_band(cell_model, grids, ports, count, rng):
    """points with one coordinate beyond a rail, the others inside"""
    rows = draw(cell_model, grids, ports, count, rng)
    chosen = rng.integers(len(ports), size=count)
    above = rng.integers(2, size=count)
    for row in range(count):
        axes = grids[ports[chosen[row]]]
        low, high = band_limits(cell_model, axes)
        span = (cell_model.vdd, high) if above[row] else (low, 0.0)
        rows[row, chosen[row]] = draw_values(rng, axes, *span, 1)[0]
    return rows


def rail_vectors(cell_model):
    """every input vector at the rails, with each output held at ground and at the supply"""
    pins = list(cell_model.inputs) + list(cell_model.outputs)
    levels = itertools.product((0.0, cell_model.vdd), repeat=len(pins))
    return np.array(list(levels))


# decks

def point_map(name, plus, values):
    """a source whose voltage at index k is values[k]"""
    pairs = [f"{index}, {number(value)}" for index, value in enumerate(values)]
    lines = [f"{name} {plus} 0 v = pwl(v(index),"]
    for start in range(0, len(pairs), PAIRS):
        last = start + PAIRS >= len(pairs)
        lines.append("+ " + ", ".join(pairs[start:start + PAIRS]) + (")" if last else ","))
    return "\n".join(lines)


def deck_values(corner):
    return dict(corner=corner.name, models=spec.model_library(), process=corner.process,
                temp=number(corner.temp), gmin=number(GMIN))


def cell_chunk(cell, corner, pins, rows, name):
    pin_list, sources = cell_instance(cell, corner.vdd)
    maps = []
    for column, pin in enumerate(pins):
        sources.append(f"v_{pin.lower()} {node(pin)} m_{node(pin)} dc 0")
        maps.append(point_map(f"b_{pin.lower()}", f"m_{node(pin)}", rows[:, column]))
    vectors = [f"i(v_{pin.lower()})" for pin in pins] + [f"v({node(pin)})" for pin in pins]
    deck = fill(template("cell_points.sp"), cell=cell.name, netlist=Path(cell.path).resolve(),
                pins=pin_list, sources="\n".join(sources), maps="\n".join(maps),
                last=len(rows) - 1, vectors=" ".join(vectors), **deck_values(corner))
    return Chunk(name, deck, {"points.txt": (len(rows), 1 + 2 * len(pins))})


def group_chunk(cell, corner, groups, rows, name):
    """every group on nodes of its own, all swept by one index; rows holds each group's
    terminals side by side"""
    devices = []
    sources = []
    maps = []
    currents = []
    volts = []
    rails = set()
    column = 0
    for number_, group in enumerate(groups):
        prefix = f"g{number_}_"
        if group.gate in group.channel:
            raise CurrentError(f"{cell.name} {group.name}: a gate tied to its channel is not "
                               f"supported")
        devices += device_lines(group, prefix)
        for terminal in group.terminals:
            net = prefix + node(terminal)
            sources.append(f"v_{net} {net} m_{net} dc 0")
            maps.append(point_map(f"b_{net}", f"m_{net}", rows[:, column]))
            currents.append(f"i(v_{net})")
            volts.append(f"v({net})")
            column += 1
        rails.update(group.rails)
    if column != rows.shape[1]:
        raise CurrentError(f"{cell.name}: {rows.shape[1]} drawn columns for {column} terminals")
    sources += [f"v_{rail_node(rail)} {rail_node(rail)} 0 {number(rail_voltage(rail, corner.vdd))}"
                for rail in cells.RAILS if rail in rails]
    deck = fill(template("group_points.sp"), cell=cell.name, devices="\n".join(devices),
                sources="\n".join(sources), maps="\n".join(maps), last=len(rows) - 1,
                vectors=" ".join(currents + volts), **deck_values(corner))
    return Chunk(name, deck, {"points.txt": (len(rows), 1 + 2 * column)})


def held_currents(table, rows, names, where):
    """currents into each held node from an ngspice table of index, source currents and node
    voltages; the voltages must be the drawn ones"""
    count, width = rows.shape
    table = ordered_table(table, count, 1 + 2 * width, where)
    volts = table[:, 1 + width:]
    wrong = np.argwhere(np.abs(volts - rows) > HELD_VOLTS)
    if len(wrong):
        row, column = wrong[0]
        raise CurrentError(f"{where}: point {row} held {names[column]} at "
                           f"{volts[row, column]:.9g} V, drawn {rows[row, column]:.9g} V")
    # ngspice sources report current into their positive node; the cell takes the opposite
    return -table[:, 1:1 + width]


# the model side

def model_circuit(cell_model, pins, rows):
    """the model with its pins held at rows"""
    count = len(rows)
    circuit = Circuit(count)
    circuit.add_instance("x", cell_model, {port: port for port in cell_model.ports})
    for column, pin in enumerate(pins):
        circuit.add_source(pin, np.zeros((count, 1)), rows[:, column:column + 1])
    return circuit


def settle(circuit, vdd, members):
    """operating point and node currents of the members, the inner ports started at half the
    supply"""
    guess = np.full((circuit.batch, len(circuit.nodes)), vdd / 2)
    volts = solve_dc(circuit, guess, members=members)
    current, _, _, _ = circuit.evaluate(volts, members)
    return volts, current


def model_cell_currents(cell_model, pins, rows):
    """currents into the pins held at rows, the inner ports settled by a dc solve; a point
    that does not settle is solved again alone, so that it gets a reason of its own"""
    count = len(rows)
    circuit = model_circuit(cell_model, pins, rows)
    columns = [circuit.nodes.index(pin) for pin in pins]
    reasons = [None] * count
    try:
        volts, current = settle(circuit, cell_model.vdd, np.arange(count))
    except (SolverError, TableError):
        volts = np.full((count, len(circuit.nodes)), np.nan)
        current = np.full_like(volts, np.nan)
        for member in range(count):
            try:
                volts[[member]], current[[member]] = settle(circuit, cell_model.vdd,
                                                            np.array([member]))
            except (SolverError, TableError) as error:
                reasons[member] = str(error)
    values = current[:, columns]
    return values, finite_reasons(values, reasons)


def group_table(group, label):
    missing = [terminal for terminal in group.terminals if terminal not in group.current]
    if missing:
        raise CurrentError(f"{label}: no current table for {', '.join(missing)}")
    values = np.stack([group.current[terminal] for terminal in group.terminals], axis=-1)
    try:
        return Table(group.axes, values, group.terminals, label)
    except TableError as error:
        raise CurrentError(str(error)) from None


def model_group_currents(group, rows, label=""):
    """currents into the group at each terminal from its table"""
    table = group_table(group, label or group.name)
    try:
        values, _ = table.evaluate(rows)
        return values, finite_reasons(values, [None] * len(rows))
    except TableError:
        pass
    values = np.full(rows.shape, np.nan)
    reasons = [None] * len(rows)
    for row in range(len(rows)):
        try:
            values[row], _ = table.evaluate(rows[row])
        except TableError as error:
            reasons[row] = str(error)
    return values, finite_reasons(values, reasons)


def finite_reasons(values, reasons):
    return [reason if reason is not None or np.all(np.isfinite(row)) else "not a finite current"
            for row, reason in zip(values, reasons)]


# results

@dataclass
class Worst:
    percent: float       # of the peak
    error: float         # model minus ngspice, amps
    model: float
    spice: float
    port: str
    point: dict
    index: int


@dataclass
class Comparison:
    """the model against ngspice on one set of points; reasons name the points the model
    could not settle"""
    name: str
    ports: list
    points: np.ndarray
    model: np.ndarray
    spice: np.ndarray
    reasons: list
    peak: float

    @property
    def count(self):
        return len(self.points)

    @property
    def misses(self):
        return [(row, reason) for row, reason in enumerate(self.reasons) if reason is not None]

    @property
    def worst(self):
        return worst_error(self)

    def within(self, bound):
        worst = self.worst
        return not self.misses and worst is not None and worst.percent <= bound


def worst_error(comparison):
    """largest error over the settled points and every port, or None where none settled"""
    settled = np.array([reason is None for reason in comparison.reasons], dtype=bool)
    if not settled.any():
        return None
    error = np.abs(comparison.model - comparison.spice)
    error = np.where(settled[:, None], error, -np.inf)
    row, column = np.unravel_index(int(np.argmax(error)), error.shape)
    model_value = float(comparison.model[row, column])
    spice_value = float(comparison.spice[row, column])
    point = {port: float(value) for port, value in zip(comparison.ports, comparison.points[row])}
    return Worst(100.0 * abs(model_value - spice_value) / comparison.peak,
                 model_value - spice_value, model_value, spice_value, comparison.ports[column],
                 point, int(row))


def peak_current(rows, currents, pins, outputs):
    """largest current into an output over the rail vectors, and the vector it flows at"""
    columns = [pins.index(output) for output in outputs]
    magnitude = np.abs(np.asarray(currents, dtype=float)[:, columns])
    if not np.all(np.isfinite(magnitude)):
        raise CurrentError("a rail vector gave a non-finite output current")
    row, column = np.unravel_index(int(np.argmax(magnitude)), magnitude.shape)
    peak = float(magnitude[row, column])
    if not peak > 0:
        raise CurrentError("no output current flows at any rail vector")
    return peak, {pin: float(value) for pin, value in zip(pins, rows[row])}, outputs[column]


@dataclass
class Report:
    cell: str
    corner: str
    seed: int
    peak: float
    peak_at: dict
    peak_output: str
    bound: float         # percent of the peak
    points: Comparison
    band: Comparison
    groups: list
    group_bands: list
    seconds: dict

    @property
    def failing_groups(self):
        return [group for group in self.groups if not group.within(self.bound)]

    @property
    def worst_group(self):
        """the group with the largest error, an unsettled group first"""
        def size(group):
            worst = group.worst
            return np.inf if group.misses or worst is None else worst.percent
        return max(self.groups, key=size) if self.groups else None

    @property
    def passed(self):
        return self.points.within(self.bound) and not self.failing_groups


def _percent(worst):
    return "none settled" if worst is None else f"{worst.percent:.3f}%"


def _point(point):
    return " ".join(f"{port}={value:.4f}" for port, value in point.items())


def _where(worst):
    return "" if worst is None else f" at {worst.port} ({_point(worst.point)})"


def _unsettled(comparison):
    count = len(comparison.misses)
    return f", {count} unsettled" if count else ""


def log_lines(report):
    """one line for the cell, then one a group"""
    worst = report.points.worst
    line = (f"{report.cell} {report.corner}: current at unseen points {_percent(worst)} of the "
            f"{report.peak * 1e6:.1f} uA peak{_where(worst)}, bound {report.bound:g}%, "
            f"{report.points.count} points{_unsettled(report.points)}; band "
            f"{_percent(report.band.worst)} over {report.band.count} points"
            f"{_unsettled(report.band)}; {report.seconds['total']:.1f} s; ")
    if report.passed:
        line += "passed"
    else:
        # a miss by the bound and a point the model could not settle are worded apart, so that
        # a fault entry looking for the bound never counts an unsettled run as its catch
        over = []
        unsettled = []
        for name, comparison in [("cell", report.points)] + [(group.name, group)
                                                           for group in report.failing_groups]:
            worst_point = comparison.worst
            if worst_point is not None and worst_point.percent > report.bound:
                over.append(f"{name} {_percent(worst_point)}")
            if comparison.misses:
                unsettled.append(f"{name}{_unsettled(comparison)}")
        causes = []
        if over:
            causes.append(f"over the bound: {'; '.join(over)}")
        if unsettled:
            causes.append(f"unsettled: {'; '.join(unsettled)}")
        line += f"failed, {', '.join(causes)}"
    lines = [line]
    for group, band in zip(report.groups, report.group_bands):
        text = (f"  {group.name}: {_percent(group.worst)}{_where(group.worst)}, "
                f"{group.count} points{_unsettled(group)}; band {_percent(band.worst)} over "
                f"{band.count} points{_unsettled(band)}")
        if not group.within(report.bound):
            text += "; over the bound"
        lines.append(text)
    return lines


def _worst_dict(worst):
    if worst is None:
        return None
    return {"percent": worst.percent, "error_a": worst.error, "model_a": worst.model,
            "ngspice_a": worst.spice, "port": worst.port, "point": worst.point}


def _comparison_dict(comparison):
    return {"points": comparison.count, "worst": _worst_dict(comparison.worst),
            "unsettled": [{"point": _point(dict(zip(comparison.ports, comparison.points[row]))),
                           "reason": reason} for row, reason in comparison.misses]}


def as_dict(report):
    return {"cell": report.cell, "corner": report.corner, "seed": report.seed,
            "peak_a": report.peak, "peak_at": {**report.peak_at, "output": report.peak_output},
            "bound_pct": report.bound, "passed": report.passed,
            "cell_points": _comparison_dict(report.points),
            "band": _comparison_dict(report.band),
            "groups": {group.name: {**_comparison_dict(group), "band": _comparison_dict(band)}
                       for group, band in zip(report.groups, report.group_bands)},
            "seconds": {key: round(value, 1) for key, value in report.seconds.items()}}


# the check

def netlist_groups(cell, cell_model):
    found = {group.name: group for group in cell.groups}
    groups = []
    for table in cell_model.groups:
        group = found.get(table.name)
        if group is None or list(group.terminals) != list(table.terminals):
            raise CurrentError(f"{cell_model.cell}: group {table.name} of the model is not a "
                               f"group of the netlist")
        groups.append(group)
    return groups


def check_cell(cell_model, netlist, run_dir, jobs=None, seed=GATE_SEED, count=POINTS,
               band=BAND_POINTS, ngspice="ngspice"):
    """the model's pin currents with the inner ports settled, and each group's terminal
    currents, against ngspice at points drawn from seed"""
    started = time.monotonic()
    if count < POINTS or band < 1:
        raise CurrentError(f"{cell_model.cell}: {count} points and {band} band points, at "
                           f"least {POINTS} and 1 needed")
    corner = spec.corner(cell_model.corner)
    if abs(corner.vdd - cell_model.vdd) > 1e-9:
        raise CurrentError(f"{cell_model.cell}: model supply {cell_model.vdd} V, corner "
                           f"{corner.name} has {corner.vdd} V")
    netlist = Path(netlist)
    if model.netlist_hash(netlist) != cell_model.netlist_hash:
        raise CurrentError(f"{cell_model.cell}: the model was built from another netlist "
                           f"than {netlist.name}")
    cell = cells.read_cell(netlist, cell_model.cell)
    if (list(cell.inputs), list(cell.outputs)) != (list(cell_model.inputs),
                                                   list(cell_model.outputs)):
        raise CurrentError(f"{cell_model.cell}: netlist and model pins differ")
    groups = netlist_groups(cell, cell_model)
    bound = spec.limit("characterisation", "current_unseen_pct_of_peak")
    pins = list(cell_model.inputs) + list(cell_model.outputs)

    # the draw, cell points first, then each group in model order
    grids = port_grids(cell_model)
    rng = np.random.default_rng([seed, zlib.crc32(cell_model.cell.encode())])
    points = draw(cell_model, grids, pins, count, rng)
    band_points = draw_band(cell_model, grids, pins, band, rng)
    group_points = []
    group_band = []
    for table in cell_model.groups:
        group_points.append(draw(cell_model, grids, list(table.terminals), count, rng))
        group_band.append(draw_band(cell_model, grids, list(table.terminals), band, rng))

    # ngspice
    vectors = rail_vectors(cell_model)
    cell_rows = np.vstack([vectors, points, band_points])
    group_rows = np.hstack([np.vstack(pair) for pair in zip(group_points, group_band)])
    chunks = [cell_chunk(cell, corner, pins, cell_rows, f"{cell.name}.points"),
              group_chunk(cell, corner, groups, group_rows, f"{cell.name}.group_points")]
    spice_started = time.monotonic()
    found = run_chunks(chunks, run_dir, jobs, ngspice)
    spice_seconds = time.monotonic() - spice_started
    cell_spice = held_currents(found[chunks[0].name]["points.txt"], cell_rows, pins,
                               f"{cell.name} cell points")
    names = [f"{table.name} {terminal}" for table in cell_model.groups
             for terminal in table.terminals]
    group_spice = held_currents(found[chunks[1].name]["points.txt"], group_rows, names,
                                f"{cell.name} group points")
    peak, peak_at, peak_output = peak_current(vectors, cell_spice[:len(vectors)], pins,
                                              list(cell_model.outputs))

    # the model
    model_started = time.monotonic()
    measured = cell_spice[len(vectors):]
    comparisons = []
    for rows, spice_part in ((points, measured[:count]), (band_points, measured[count:])):
        values, reasons = model_cell_currents(cell_model, pins, rows)
        comparisons.append(Comparison(cell.name, pins, rows, values, spice_part, reasons, peak))
    checked = []
    checked_band = []
    column = 0
    for table, drawn, drawn_band in zip(cell_model.groups, group_points, group_band):
        width = len(table.terminals)
        spice_values = group_spice[:, column:column + width]
        label = f"{cell.name} {table.name}"
        for rows, spice_part, into in ((drawn, spice_values[:count], checked),
                                       (drawn_band, spice_values[count:], checked_band)):
            group_values, group_reasons = model_group_currents(table, rows, label)
            into.append(Comparison(table.name, list(table.terminals), rows, group_values,
                                   spice_part, group_reasons, peak))
        column += width
    model_seconds = time.monotonic() - model_started

    return Report(cell.name, corner.name, seed, peak, peak_at, peak_output, bound,
                  comparisons[0], comparisons[1], checked, checked_band,
                  {"ngspice": spice_seconds, "model": model_seconds,
                   "total": time.monotonic() - started})
