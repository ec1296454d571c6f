import itertools
import math
import re
import time
import tomllib
from pathlib import Path

import numpy as np

from irstage import cells, leakage, liberty, logic, model, spec
from irstage.index import LOAD_MIN, SLEW_MIN
from irstage.ngspice import (GMIN, Chunk, cell_instance, device_lines, fill, node, number,
                             rail_node, rail_voltage, run_chunks, template)
from irstage.timing import Thresholds

MARGIN = 0.2              # volts added beyond the probed overshoot
INSIDE_SAMPLES = 17       # samples from ground to the supply, rails included
OUTER_SAMPLES = 17        # the step beyond the rails is the supply over one less
FINE = 8                  # refinement steps a base step at 17 samples
FINE_STEPS = 128          # the finest refinement step is the supply over this many, at any count
REFINE_VOLTS = 0.15e-3    # interpolation error allowed on a line, over the group's largest slope
RAMP_TIME = 400e-12       # one charge line, rail to rail of the table
RAMP_STEPS = 400           # time steps a ramp, whatever its length
HOLD_STEPS = 100           # steps held before and after the ramps
LINE_ROWS = 2 * HOLD_STEPS + 2 * RAMP_STEPS + 1
PROBE_STEP = 0.05e-12
PROBE_SETTLE = 300e-12


class CharacteriseError(ValueError):
    pass


# range probe

def probe_cases(cell):
    """single-input edges with sensitising side states, edges of a pin that the function lacks
    (an enable) in every side state, and every sensitised pair of inputs together"""
    cases = []
    for output in cell.outputs:
        expression = logic.function(cell.name, output)
        for pin in cell.inputs:
            states = [state for state, _sense in
                      logic.side_states(cell.name, cell.inputs, output, pin)]
            if not re.search(rf"\b{pin}\b", expression):
                others = [name for name in cell.inputs if name != pin]
                states = [dict(zip(others, (int(level) for level in levels)))
                          for levels in np.ndindex(*([2] * len(others)))]
            for state in states:
                for edge in ("rise", "fall"):
                    cases.append(({pin: edge}, state))
        for first, second in itertools.combinations(cell.inputs, 2):
            others = [name for name in cell.inputs if name not in (first, second)]
            for levels in np.ndindex(*([2] * len(others))):
                state = dict(zip(others, (int(level) for level in levels)))
                low = logic.evaluate(expression, {**state, first: 0, second: 0})
                high = logic.evaluate(expression, {**state, first: 1, second: 1})
                if low != high:
                    for edge in ("rise", "fall"):
                        cases.append(({first: edge, second: edge}, state))
    unique = []
    for case in cases:
        if case not in unique:
            unique.append(case)
    return unique


def probe_chunk(cell, corner):
    vdd = corner.vdd
    header = liberty.read_header(spec.kit_liberty(corner.name))
    thresholds = Thresholds.from_header(header.thresholds)
    rise = thresholds.ramp_time(SLEW_MIN, True)
    fall = thresholds.ramp_time(SLEW_MIN, False)
    ramp = max(rise, fall)
    start = 20e-12
    stop = start + ramp + PROBE_SETTLE
    pins, sources = cell_instance(cell, vdd)
    sources += [f"v_{pin.lower()} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    loads = [f"c_{pin.lower()} {node(pin)} 0 {number(LOAD_MIN)}" for pin in cell.outputs]
    probes = [f"v({node(pin)})" for pin in cell.outputs]
    probes += [f"v(xdut.{net.lower()})" for net in cell.inner]
    cases = probe_cases(cell)
    lines = []
    for switching, state in cases:
        for pin in cell.inputs:
            if pin in switching:
                rising = switching[pin] == "rise"
                first, last = (0.0, vdd) if rising else (vdd, 0.0)
                points = [0, first, start, first, start + (rise if rising else fall), last, 1, last]
            else:
                level = vdd * state[pin]
                points = [0, level, 1, level]
            lines.append(f"alter @v_{pin.lower()}[pwl] = [ {' '.join(number(p) for p in points)} ]")
        lines.append(f"tran {number(PROBE_STEP)} {number(stop)} 0 {number(PROBE_STEP)}")
        lines.append(f"linearize {' '.join(probes)}")
        lines.append(f"wrdata probe.txt {' '.join(probes)}")
        lines.append("destroy all")
    rows = len(cases) * (round(stop / PROBE_STEP) + 1)
    deck = fill(template("probe.sp"), cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), netlist=Path(cell.path).resolve(), pins=pins,
                sources="\n".join(sources), loads="\n".join(loads), cases="\n".join(lines))
    return Chunk(f"{cell.name}.probe", deck, {"probe.txt": (rows, 1 + len(probes))}), cases


def probe_extremes(cell, data):
    ports = list(cell.outputs) + list(cell.inner)
    values = data[:, 1:]
    lowest = {port: float(values[:, k].min()) for k, port in enumerate(ports)}
    highest = {port: float(values[:, k].max()) for k, port in enumerate(ports)}
    return lowest, highest


# grids

def channel_axis(vdd, lower, upper, inside):
    """inside samples from ground to the supply, and beyond the rails the step of 17 inside
    samples whatever the count, so that a count set inside the rails leaves the overshoot
    band alone"""
    step = vdd / (OUTER_SAMPLES - 1)
    below = max(2, math.ceil(-lower / step - 1e-9))
    above = max(2, math.ceil((upper - vdd) / step - 1e-9))
    below += below % 2
    above += above % 2
    return np.concatenate([-np.arange(below, 0, -1) * step, np.linspace(0.0, vdd, inside),
                           vdd + np.arange(1, above + 1) * step])


def coarse(axis, vdd):
    """every second inside sample, keeping the rails and both ends"""
    keep = [0, len(axis) - 1]
    zero = int(np.argmin(abs(axis)))
    supply = int(np.argmin(abs(axis - vdd)))
    keep += list(range(zero, supply + 1, 2)) + [supply]
    keep += [k for k in range(len(axis)) if (axis[k] < 0 or axis[k] > vdd) and (k - zero) % 2 == 0]
    return axis[sorted(set(keep))]


def group_axes(group, vdd, lower, upper, inside, inserted=None):
    """the base axis of every terminal, with the samples that refinement inserted inside
    the rails"""
    # gate axes take the channel step beyond the rails too: one sample there missed the
    # current of an overshooting gate by 2.4% of peak
    base = channel_axis(vdd, lower, upper, inside)
    inserted = inserted or [[] for _ in group.terminals]
    return [np.unique(np.concatenate([base, np.asarray(extra, float)])) for extra in inserted]


# refinement of the current axes

def fine_count(inside):
    """refinement steps a base step, so that the finest step stays the same at any count"""
    return math.ceil(FINE_STEPS / (inside - 1))


def fine_axis(vdd, inside):
    return np.linspace(0.0, vdd, (inside - 1) * fine_count(inside) + 1)


def refine_lines(group, vdd, inside):
    """for each terminal, lines along it at the fine step with the other terminals held at
    every base sample inside the rails"""
    base = np.linspace(0.0, vdd, inside)
    count = len(group.terminals)
    lines = []
    for along in range(count):
        held = [k for k in range(count) if k != along]
        lines.append((along, held, [len(base)] * len(held)))
    return base, lines


def refine_text(group, vdd, inside, prefix=""):
    base, lines = refine_lines(group, vdd, inside)
    fine = fine_axis(vdd, inside)
    step = fine[1] - fine[0]
    source = [f"v_{prefix}{node(t)}" for t in group.terminals]
    currents = " ".join(f"i({name})" for name in terminal_sources(group, prefix))
    text = []
    outputs = {}
    for along, held, sizes in lines:
        sweep = f"{source[along]} 0 {number(vdd)} {number(step)}"
        name = f"{prefix}refine{along}.txt"
        if not held:
            text += [f"dc {sweep}", f"wrdata {name} {currents}", "destroy all"]
        elif len(held) == 1:
            text += [f"dc {sweep} {source[held[0]]} 0 {number(vdd)} {number(base[1])}",
                     f"wrdata {name} {currents}", "destroy all"]
        else:
            text.append(f"foreach value {' '.join(number(v) for v in base)}")
            text.append(f"  alter {source[held[0]]} dc = $value")
            text.append(f"  dc {sweep} {source[held[1]]} 0 {number(vdd)} {number(base[1])}")
            text.append(f"  wrdata {name} {currents}")
            text.append("  destroy all")
            text.append("end")
            text.append(f"alter {source[held[0]]} dc = 0")
        outputs[name] = (len(fine) * int(np.prod(sizes)), 1 + len(terminal_sources(group)))
    return text, outputs


def refine_chunk(cell, group, corner, inside):
    return refine_pack(cell, [(group, inside)], corner, f"{cell.name}.{group.name}.refine")


def refine_pack(cell, groups, corner, name):
    """refinement lines of several groups of a cell in one run; groups is (group, inside) each,
    and a single group keeps its names unprefixed"""
    parts = []
    text = []
    outputs = {}
    for k, (group, inside) in enumerate(groups):
        prefix = part_prefix(k, len(groups))
        lines, written = refine_text(group, corner.vdd, inside, prefix)
        parts.append((group, prefix, None))
        text += lines
        outputs.update(written)
    deck = group_deck(cell, parts, corner, dc="\n".join(text), charge="")
    return Chunk(name, deck, outputs)


def part_prefix(number_, count):
    return "" if count == 1 else f"g{number_}_"


def line_errors(fine, values, chosen):
    """largest linear-interpolation error of each interval between chosen fine samples,
    over every line; values has the fine samples on its last axis"""
    errors = np.zeros(len(chosen) - 1)
    for k, (left, right) in enumerate(zip(chosen[:-1], chosen[1:])):
        if right - left < 2:
            continue
        inside = np.arange(left + 1, right)
        share = (fine[inside] - fine[left]) / (fine[right] - fine[left])
        estimate = (values[..., left, None] * (1 - share) + values[..., right, None] * share)
        errors[k] = np.abs(estimate - values[..., inside]).max()
    return errors


def refined_samples(fine, values, tolerance, stride=FINE):
    """fine samples to insert so that linear interpolation along every line stays within the
    tolerance; intervals are halved, so inserted samples sit on the fine step"""
    chosen = list(range(0, len(fine), stride))
    while True:
        errors = line_errors(fine, values, chosen)
        split = [k for k, error in enumerate(errors)
                 if error > tolerance and chosen[k + 1] - chosen[k] >= 2]
        if not split:
            break
        for k in reversed(split):
            chosen.insert(k + 1, (chosen[k] + chosen[k + 1]) // 2)
    base = set(range(0, len(fine), stride))
    return fine[[index for index in chosen if index not in base]]


def refinement(group, vdd, inside, results, prefix=""):
    """samples to insert on each terminal axis, from the refinement lines of ngspice"""
    _, lines = refine_lines(group, vdd, inside)
    fine = fine_axis(vdd, inside)
    width = len(terminal_sources(group))
    shaped = []
    for along, held, sizes in lines:
        data = results[f"{prefix}refine{along}.txt"]
        # ngspice sources report current into their positive node; the group takes the opposite
        currents = -data[:, 1:].reshape(sizes + [len(fine), width])
        if not np.allclose(data[:, 0].reshape(-1, len(fine)), fine, atol=1e-9):
            raise CharacteriseError(f"{group.name}: refinement sweep order differs from the fine axis")
        shaped.append(np.moveaxis(currents, -1, 0))
    slopes = [np.abs(np.diff(values, axis=-1)).max() / (fine[1] - fine[0]) for values in shaped]
    largest = max(slopes)
    if not largest > 0:
        raise CharacteriseError(f"{group.name}: no current flows on any refinement line")
    tolerance = REFINE_VOLTS * largest
    inserted = []
    for values in shaped:
        inserted.append(refined_samples(fine, values, tolerance, fine_count(inside)))
    return inserted


# group decks

def terminal_sources(group, prefix=""):
    return ([f"v_{prefix}{node(t)}" for t in group.terminals]
            + [f"v_{prefix}{rail_node(r)}" for r in group.rails])


def group_deck(cell, parts, corner, dc, charge):
    """a deck of one or more device groups, each on its own nodes; parts is
    (group, prefix, axes) each, with axes None where no sample map is needed"""
    vdd = corner.vdd
    devices = []
    sources = []
    maps = []
    for group, prefix, axes in parts:
        if group.gate in group.channel:
            raise CharacteriseError(f"{cell.name} {group.name}: a gate tied to its channel is not "
                                    f"supported")
        devices += device_lines(group, prefix, prefix)
        # each terminal is held by a source in series with a sample map, a voltage that is a
        # piecewise-linear function of an index source; index -1 maps to 0 V
        for t in group.terminals:
            net = prefix + node(t)
            sources.append(f"v_{net} {net} m_{net} dc 0 pwl(0 0 1 0)")
            sources.append(f"v_index_{net} index_{net} 0 dc -1")
        sources += [f"v_{prefix}{rail_node(r)} {prefix}{rail_node(r)} 0 "
                    f"{number(rail_voltage(r, vdd))}" for r in group.rails]
        maps += sample_maps(group, axes, prefix)
    names = " ".join(group.name for group, _, _ in parts)
    return fill(template("group.sp"), group=names, cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), devices="\n".join(devices), sources="\n".join(sources),
                maps="\n".join(maps), dc=dc, charge=charge)


def sample_maps(group, axes, prefix=""):
    maps = []
    for k, t in enumerate(group.terminals):
        net = prefix + node(t)
        pairs = [(-1, 0.0)] + (list(enumerate(axes[k])) if axes is not None else [(0, 0.0)])
        points = ", ".join(f"{index}, {number(value)}" for index, value in pairs)
        maps.append(f"b_{net} m_{net} 0 v = pwl(v(index_{net}), {points})")
    return maps


def charge_grid(base, vdd, count):
    """charge axes from the base axis: every second inside sample on the held axes, the
    whole base axis on the last"""
    axes = [coarse(base, vdd) for _ in range(count)]
    axes[-1] = base.copy()
    return axes


def dc_text(group, axes, prefix=""):
    """dc sweeps of a group: the axes after the first swept through their sample maps, and
    the first looped on its own source"""
    count = len(group.terminals)
    nets = [prefix + node(t) for t in group.terminals]
    currents = " ".join(f"i({name})" for name in terminal_sources(group, prefix))
    volts = " ".join(f"v({net})" for net in nets)
    name = f"{prefix}dc.txt"
    swept = list(range(count))[1:][::-1] if count > 1 else [0]
    looped = [k for k in range(count) if k not in swept]
    sweep = " ".join(f"v_index_{nets[k]} 0 {len(axes[k]) - 1} 1" for k in swept)
    text = []
    if looped:
        gate = looped[0]
        text.append(f"foreach value {' '.join(number(v) for v in axes[gate])}")
        text.append(f"  alter v_{nets[gate]} dc = $value")
        text.append(f"  dc {sweep}")
        text.append(f"  wrdata {name} {currents} {volts}")
        text.append("  destroy all")
        text.append("end")
        text.append(f"alter v_{nets[gate]} dc = 0")
    else:
        text += [f"dc {sweep}", f"wrdata {name} {currents} {volts}", "destroy all"]
    rows = int(np.prod([len(a) for a in axes]))
    return text, {name: (rows, 1 + len(terminal_sources(group)) + count)}, swept, looped


def charge_text(group, charge_axes, lines, ramp_time=RAMP_TIME, prefix=""):
    currents = " ".join(f"i({name})" for name in terminal_sources(group, prefix))
    name = f"{prefix}charge.txt"
    text = []
    for ramped, held in lines:
        for k, terminal in enumerate(group.terminals):
            source = f"v_{prefix}{node(terminal)}"
            if k == ramped:
                points = ramp_points(charge_axes[k], ramp_time)
            else:
                points = [0, held[k], 1, held[k]]
            text.append(f"alter @{source}[pwl] = [ {' '.join(number(p) for p in points)} ]")
            # the transient starts from the dc value, not from the waveform's first point
            text.append(f"alter {source} dc = {number(points[1])}")
        step = ramp_time / RAMP_STEPS
        stop = (2 * HOLD_STEPS + 2 * RAMP_STEPS) * step
        text.append(f"tran {number(step)} {number(stop)} 0 {number(step)}")
        text.append(f"linearize {currents}")
        text.append(f"wrdata {name} {currents}")
        text.append("destroy all")
    # hold the group still while later groups of the same run are ramped
    for terminal in group.terminals:
        source = f"v_{prefix}{node(terminal)}"
        text += [f"alter @{source}[pwl] = [ 0 0 1 0 ]", f"alter {source} dc = 0"]
    outputs = {name: (len(lines) * LINE_ROWS, 1 + len(terminal_sources(group)))} if lines else {}
    return text, outputs


def group_chunk(cell, group, corner, axes, charge_axes, ramp_time=RAMP_TIME, lines=None,
                with_dc=True, name=None):
    if lines is None:
        lines = charge_lines(axes, charge_axes)
    dc, outputs, swept, looped = dc_text(group, axes) if with_dc else ([], {}, None, None)
    charge, written = charge_text(group, charge_axes, lines, ramp_time)
    outputs = {**outputs, **written}
    deck = group_deck(cell, [(group, "", axes if with_dc else None)], corner, "\n".join(dc),
                      "\n".join(charge))
    chunk = Chunk(name or f"{cell.name}.{group.name}", deck, outputs)
    return chunk, charge_axes, lines, swept, looped


def group_pack(cell, plans, corner, name):
    """dc current and charge lines of several groups in one run; plans is
    (group, axes, charge_axes, lines) each. Returns the chunk and each group's prefix, sweep
    order and loop order"""
    parts = []
    dc = []
    charge = []
    outputs = {}
    orders = []
    for k, (group, axes, charge_axes, lines) in enumerate(plans):
        prefix = part_prefix(k, len(plans))
        text, written, swept, looped = dc_text(group, axes, prefix)
        dc += text
        outputs.update(written)
        text, written = charge_text(group, charge_axes, lines, prefix=prefix)
        charge += text
        outputs.update(written)
        parts.append((group, prefix, axes))
        orders.append((prefix, swept, looped))
    deck = group_deck(cell, parts, corner, "\n".join(dc), "\n".join(charge))
    return Chunk(name, deck, outputs), orders


def ramp_padding(axis):
    return float(np.min(np.diff(axis)))


def ramp_points(axis, ramp_time=RAMP_TIME):
    low = axis[0] - ramp_padding(axis)
    high = axis[-1] + ramp_padding(axis)
    hold = HOLD_STEPS * ramp_time / RAMP_STEPS
    return [0, low, hold, low, hold + ramp_time, high, hold + 2 * ramp_time, low, 1, low]



def anchor(axis):
    return int(np.argmin(abs(axis)))


def charge_lines(axes, charge_axes):
    """lines along the last axis at every held point, then one family along each earlier axis
    with the later axes at their zero sample, down to a single line along the first axis"""
    count = len(axes)
    lines = []
    for ramped in range(count - 1, -1, -1):
        held_axes = [charge_axes[k] for k in range(ramped)]
        for held in np.ndindex(*[len(a) for a in held_axes]):
            values = [held_axes[k][held[k]] for k in range(ramped)]
            values.append(None)
            values += [0.0] * (count - ramped - 1)
            lines.append((ramped, values))
    return lines


# assembling tables

def dc_tables(data, axes, swept, looped, names):
    shape = [len(axes[k]) for k in looped] + [len(axes[k]) for k in swept[::-1]]
    order = looped + swept[::-1]
    if data.shape[1] != 1 + len(names) + len(axes):
        raise CharacteriseError(f"dc table has {data.shape[1]} columns, expected {1 + len(names) + len(axes)}")
    tables = {}
    for column, name in enumerate(names, start=1):
        # ngspice sources report current into their positive node; the group takes the opposite
        values = -data[:, column].reshape(shape)
        tables[name] = np.transpose(values, np.argsort(order))

    # every terminal must sit on its grid sample
    for k, axis in enumerate(axes):
        volts = np.transpose(data[:, 1 + len(names) + k].reshape(shape), np.argsort(order))
        expected = np.broadcast_to(axis.reshape([-1 if j == k else 1 for j in range(len(axes))]),
                                   volts.shape)
        if not np.allclose(volts, expected, atol=1e-9):
            raise CharacteriseError("dc sweep order differs from the axes")
    return tables


def line_charge(block, axis, ramp_time=RAMP_TIME):
    """charge along one ramped line from the up and down halves of its current"""
    steps = RAMP_STEPS
    begin = HOLD_STEPS
    up = block[begin:begin + steps + 1]
    down = block[begin + steps:begin + 2 * steps + 1][::-1]
    low = axis[0] - ramp_padding(axis)
    high = axis[-1] + ramp_padding(axis)
    volts = np.linspace(low, high, steps + 1)
    # current into the group is minus the source current; half the up-down gap is C dV/dt
    displacement = -(up - down) / 2.0
    slope = (high - low) / ramp_time
    density = displacement / slope
    cumulative = np.concatenate([np.zeros((1, density.shape[1])),
                                 np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(volts)[:, None],
                                           axis=0)])
    return np.stack([np.interp(axis, volts, cumulative[:, k]) for k in range(density.shape[1])], axis=1)


def charge_tables(data, axes, charge_axes, lines, names):
    blocks = data[:, 1:].reshape(len(lines), LINE_ROWS, len(names))
    count = len(axes)
    shape = [len(a) for a in charge_axes]
    partial = {}
    for number_, (ramped, held) in enumerate(lines):
        along = charge_axes[ramped]
        values = line_charge(blocks[number_], along)
        values = values - values[anchor(along)]
        partial[(ramped, tuple(v for v in held[:ramped]))] = values
    tables = {name: np.zeros(shape) for name in names}
    for index in np.ndindex(*shape):
        total = np.zeros(len(names))
        for ramped in range(count):
            key = tuple(charge_axes[k][index[k]] for k in range(ramped))
            total += partial[(ramped, key)][index[ramped]]
        for column, name in enumerate(names):
            tables[name][index] = total[column]
    return tables


# cells

SECONDS_PER_POINT = 25e-6     # ngspice dc through sample maps, one core
SECONDS_PER_LINE = 30e-3      # one charge line, up and down
SECONDS_PER_RUN = 3.0         # loading the device models


def cost(points=0, lines=0):
    """rough seconds of one chunk, to start the longest first"""
    return SECONDS_PER_RUN + points * SECONDS_PER_POINT + lines * SECONDS_PER_LINE


COUNTS_PATH = spec.ROOT / "cells" / "sky130" / "samples.toml"


def sample_counts(corner_name, cell_name, path=COUNTS_PATH):
    """inside-the-rails sample count of each device group of a cell at a corner, as the
    development study chose them"""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read sample counts ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    try:
        counts = data[corner_name][cell_name]
    except KeyError:
        raise CharacteriseError(f"{path}: no sample counts for {cell_name} at {corner_name}; "
                                f"run irstage study") from None
    for group, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 3 or count % 2 == 0:
            raise CharacteriseError(f"{path}: {cell_name} {group} = {count!r} is not an odd "
                                    f"count of at least 3")
    return dict(counts)


def inside_count(inside, group):
    """samples from ground to the supply for a group, from one count or a count per group"""
    if isinstance(inside, int):
        return inside
    try:
        return int(inside[group.name])
    except KeyError:
        raise CharacteriseError(f"no sample count for group {group.name}") from None


class CellRun:
    """one cell through the two rounds of ngspice runs. Loading the device models costs about
    as much as a small group's whole sweep, so the groups of up to two terminals share one run
    per round, and each larger group has runs of its own."""

    def __init__(self, cell, corner, inside):
        self.cell = cell
        self.netlist_hash = model.netlist_hash(cell.path)
        self.corner = corner
        self.inside = {group.name: inside_count(inside, group) for group in cell.groups}
        self.probe, self.cases = probe_chunk(cell, corner)
        self.small = [group for group in cell.groups if len(group.terminals) < 3]
        self.large = [group for group in cell.groups if len(group.terminals) >= 3]
        self.refines = {}
        if self.small:
            chunk = refine_pack(cell, [(group, self.inside[group.name]) for group in self.small],
                                corner, f"{cell.name}.refine")
            for k, group in enumerate(self.small):
                self.refines[group.name] = (chunk, part_prefix(k, len(self.small)))
        for group in self.large:
            chunk = refine_pack(cell, [(group, self.inside[group.name])], corner,
                                f"{cell.name}.{group.name}.refine")
            self.refines[group.name] = (chunk, "")
        self.plans = {}
        self.leakage = leakage.leakage_chunk(cell, corner, f"{cell.name}.leakage")
        self.chunks = []

    def refine_points(self, group):
        count = self.inside[group.name]
        steps = (count - 1) * fine_count(count) + 1
        return len(group.terminals) * steps * count ** (len(group.terminals) - 1)

    def first_round(self):
        chunks = {self.probe.name: (self.probe, cost(lines=len(self.cases))),
                  self.leakage.name: (self.leakage, cost())}
        for group in self.cell.groups:
            chunk, _ = self.refines[group.name]
            _, points = chunks.get(chunk.name, (chunk, 0.0))
            chunks[chunk.name] = (chunk, points + cost(points=self.refine_points(group)))
        self.chunks += list(chunks)
        self.first_round_chunks = list(chunks.values())
        return self.first_round_chunks

    def second_round(self, found, log):
        vdd = self.corner.vdd
        lowest, highest = probe_extremes(self.cell, found[self.probe.name]["probe.txt"])
        self.lowest, self.highest = lowest, highest
        self.leaks = leakage.currents(found[self.leakage.name], self.cell, vdd)
        self.lower = min(0.0, min(lowest.values())) - MARGIN
        self.upper = max(vdd, max(highest.values())) + MARGIN
        log(f"{self.cell.name} {self.corner.name}: probed {self.lower + MARGIN:.3f} V to "
            f"{self.upper - MARGIN:.3f} V over {len(self.cases)} edges, table range "
            f"{self.lower:.3f} V to {self.upper:.3f} V")

        self.inserted = {}
        grids = {}
        for group in self.cell.groups:
            count = self.inside[group.name]
            chunk, prefix = self.refines[group.name]
            inserted = refinement(group, vdd, count, found[chunk.name], prefix)
            self.inserted[group.name] = inserted
            axes = group_axes(group, vdd, self.lower, self.upper, count, inserted)
            base = channel_axis(vdd, self.lower, self.upper, count)
            charge_axes = charge_grid(base, vdd, len(group.terminals))
            grids[group.name] = (axes, charge_axes, charge_lines(axes, charge_axes))

        chunks = []
        if self.small:
            plans = [(group, *grids[group.name]) for group in self.small]
            chunk, orders = group_pack(self.cell, plans, self.corner, f"{self.cell.name}.groups")
            for (group, axes, charge_axes, lines), (prefix, swept, looped) in zip(plans, orders):
                self.plans[group.name] = (group, axes, charge_axes, lines, swept, looped, chunk,
                                          prefix)
            work = sum(int(np.prod([len(a) for a in axes])) for _, axes, _, _ in plans)
            chunks.append((chunk, cost(points=work, lines=sum(len(plan[3]) for plan in plans))))
        for group in self.large:
            axes, charge_axes, lines = grids[group.name]
            chunk, _, _, swept, looped = group_chunk(self.cell, group, self.corner, axes,
                                                     charge_axes, lines=lines)
            self.plans[group.name] = (group, axes, charge_axes, lines, swept, looped, chunk, "")
            chunks.append((chunk, cost(points=int(np.prod([len(a) for a in axes])),
                                       lines=len(lines))))
        self.chunks += [chunk.name for chunk, _ in chunks]
        return chunks

    def model(self, results, seconds, code):
        groups = []
        points = 0
        line_count = 0
        for group in self.cell.groups:
            _, axes, charge_axes, lines, swept, looped, chunk, prefix = self.plans[group.name]
            found = results[chunk.name]
            names = list(group.terminals) + list(group.rails)
            current = dc_tables(found[f"{prefix}dc.txt"], axes, swept, looped, names)
            charges = charge_tables(found[f"{prefix}charge.txt"], axes, charge_axes, lines, names)
            groups.append(model.GroupTable(group.name, list(group.terminals), list(group.rails),
                                           axes, current, charge_axes, charges,
                                           [device.name for device in group.devices]))
            points += int(np.prod([len(a) for a in axes]))
            line_count += len(lines)
        busy = sum(seconds.get(name, 0.0) for name in self.chunks)
        corner = self.corner
        return model.Model(
            self.cell.name, corner.name, corner.vdd, corner.temp, list(self.cell.inputs),
            list(self.cell.outputs), list(self.cell.inner), list(self.cell.rails), groups,
            self.netlist_hash, code, (self.lower, self.upper),
            {"inside": self.inside, "dc_points": points, "charge_lines": line_count,
             "inserted": {name: [len(extra) for extra in values]
                          for name, values in self.inserted.items()},
             "runs": len(self.chunks),
             "probe": {"lowest": self.lowest, "highest": self.highest},
             "ngspice_seconds": round(busy, 1)},
            leakage=[{"state": state, "currents": drawn} for state, drawn in self.leaks])


def _longest_first(chunks):
    return [chunk for chunk, _ in sorted(chunks, key=lambda pair: -pair[1])]


def characterise_cells(cell_names, corner_name, build="build", jobs=None, inside=None,
                       netlists=None, log=print):
    """models of several cells, their ngspice runs pooled so that no core waits on one cell;
    inside is one count for every group, or None for the counts of the sample study"""
    corner = spec.corner(corner_name)
    netlists = netlists or {}
    build = Path(build)
    runs = build / corner.name / "runs"
    started = time.monotonic()
    # hashed before any run, so that an edit during the runs cannot pass for the code that ran
    code = model.code_hash()
    jobs = jobs or spec.default_jobs()
    work = []
    for name in cell_names:
        netlist = Path(netlists[name]) if name in netlists else spec.netlist_path(name)
        counts = sample_counts(corner.name, name) if inside is None else inside
        work.append(CellRun(cells.read_cell(netlist, name), corner, counts))

    # the range probe and the refinement lines need each other's results nowhere
    seconds = {}
    chunks = [pair for run in work for pair in run.first_round()]
    found = run_chunks(_longest_first(chunks), runs, jobs, seconds=seconds)
    chunks = [pair for run in work for pair in run.second_round(found, log)]
    results = run_chunks(_longest_first(chunks), runs, jobs, seconds=seconds)

    models = []
    elapsed = time.monotonic() - started
    # the bulk outputs are read once; the decks and logs stay in the run folders
    for chunk in [pair[0] for pair in chunks] + [chunk for run in work for chunk, _ in
                                                 run.first_round_chunks]:
        for name in chunk.outputs:
            (runs / chunk.name / name).unlink(missing_ok=True)
    for run in work:
        result = run.model(results, seconds, code)
        result.samples["seconds"] = round(elapsed, 1)
        result.samples["jobs"] = jobs
        result.samples["cells_in_run"] = len(work)
        model.save(result, build / corner.name / "mcsm" / f"{result.cell}.npz")
        log(f"{result.cell} {corner.name}: {len(result.groups)} groups, "
            f"{result.samples['dc_points']} dc points, {result.samples['charge_lines']} charge "
            f"lines, {result.samples['ngspice_seconds']:.1f} s of ngspice")
        models.append(result)
    log(f"{corner.name}: {len(models)} cells in {elapsed:.1f} s on {jobs} workers")
    return models


def characterise(cell_name, corner_name, build="build", jobs=None, inside=None, netlist=None,
                 log=print):
    netlists = {cell_name: netlist} if netlist else None
    return characterise_cells([cell_name], corner_name, build, jobs, inside, netlists, log)[0]
