import math
import time
from pathlib import Path

import numpy as np

from irstage import cells, liberty, logic, model, spec
from irstage.index import LOAD_MIN, SLEW_MIN
from irstage.ngspice import Chunk, fill, number, run_chunks, template
from irstage.solver import GMIN
from irstage.timing import Thresholds

MARGIN = 0.2              # volts added beyond the probed overshoot
INSIDE_SAMPLES = 17       # samples from ground to the supply, rails included
FINE = 8                  # finest current step inside the rails, as a share of the base step
REFINE_VOLTS = 0.15e-3    # interpolation error allowed on a line, over the group's largest slope
RAMP_TIME = 400e-12       # one charge line, rail to rail of the table
RAMP_STEPS = 1000          # time steps a ramp, whatever its length
HOLD_STEPS = 100           # steps held before and after the ramps
LINE_ROWS = 2 * HOLD_STEPS + 2 * RAMP_STEPS + 1
PROBE_STEP = 0.05e-12
PROBE_SETTLE = 300e-12


class CharacteriseError(ValueError):
    pass


def node(net):
    return "n_" + net.replace(".", "_").replace("#", "_").lower()


def rail_node(rail):
    return rail.lower()


def rail_voltage(rail, vdd):
    return vdd if cells.RAILS[rail] == "supply" else 0.0


def cell_instance(cell, vdd):
    """the cell's port list for an instance, and a source on each of its rails"""
    pins = " ".join(rail_node(pin) if pin in cells.RAILS else node(pin) for pin in cell.pins)
    rails = [f"v_{rail.lower()} {rail_node(rail)} 0 {number(rail_voltage(rail, vdd))}"
             for rail in cell.rails]
    return pins, rails


# range probe

def probe_cases(cell):
    """single-input edges with sensitising side states, and sensitised pairs together"""
    cases = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for state, _sense in logic.side_states(cell.name, cell.inputs, output, pin):
                for edge in ("rise", "fall"):
                    cases.append(({pin: edge}, state))
        expression = logic.function(cell.name, output)
        for first, second in zip(cell.inputs, cell.inputs[1:]):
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
    step = vdd / (inside - 1)
    below = max(2, math.ceil(-lower / step - 1e-9))
    above = max(2, math.ceil((upper - vdd) / step - 1e-9))
    below += below % 2
    above += above % 2
    return np.arange(-below, inside - 1 + above + 1) * step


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

def fine_axis(vdd, inside):
    return np.linspace(0.0, vdd, (inside - 1) * FINE + 1)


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


def refine_chunk(cell, group, corner, inside):
    vdd = corner.vdd
    base, lines = refine_lines(group, vdd, inside)
    fine = fine_axis(vdd, inside)
    step = fine[1] - fine[0]
    source = [f"v_{node(t)}" for t in group.terminals]
    currents = " ".join(f"i({name})" for name in terminal_sources(group))
    text = []
    outputs = {}
    for along, held, sizes in lines:
        sweep = f"{source[along]} 0 {number(vdd)} {number(step)}"
        name = f"refine{along}.txt"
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
        outputs[name] = (len(fine) * int(np.prod(sizes)), 1 + len(terminal_sources(group)))
    deck = group_deck(cell, group, corner, dc="\n".join(text), charge="")
    return Chunk(f"{cell.name}.{group.name}.refine", deck, outputs)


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


def refined_samples(fine, values, tolerance):
    """fine samples to insert so that linear interpolation along every line stays within the
    tolerance; intervals are halved, so inserted samples sit on the fine step"""
    chosen = list(range(0, len(fine), FINE))
    while True:
        errors = line_errors(fine, values, chosen)
        split = [k for k, error in enumerate(errors)
                 if error > tolerance and chosen[k + 1] - chosen[k] >= 2]
        if not split:
            break
        for k in reversed(split):
            chosen.insert(k + 1, (chosen[k] + chosen[k + 1]) // 2)
    base = set(range(0, len(fine), FINE))
    return fine[[index for index in chosen if index not in base]]


def refinement(group, vdd, inside, results):
    """samples to insert on each terminal axis, from the refinement lines of ngspice"""
    _, lines = refine_lines(group, vdd, inside)
    fine = fine_axis(vdd, inside)
    width = len(terminal_sources(group))
    shaped = []
    for along, held, sizes in lines:
        data = results[f"refine{along}.txt"]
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
        inserted.append(refined_samples(fine, values, tolerance))
    return inserted


# group decks

def terminal_sources(group):
    return [f"v_{node(t)}" for t in group.terminals] + [f"v_{rail_node(r)}" for r in group.rails]


def group_deck(cell, group, corner, dc, charge, axes=None):
    vdd = corner.vdd
    if group.gate in group.channel:
        raise CharacteriseError(f"{cell.name} {group.name}: a gate tied to its channel is not supported")
    devices = []
    for number_, device in enumerate(group.devices):
        terminals = []
        for net in (device.drain, device.gate, device.source, device.body):
            terminals.append(rail_node(net) if net in cells.RAILS else node(net))
        extra = " ".join(f"{key}={number(value)}" for key, value in device.params.items())
        devices.append(f"x{number_} {' '.join(terminals)} {device.model} "
                       f"w={number(device.w)} l={number(device.l)} {extra}".rstrip())
    # each terminal is held by a source in series with a sample map, a voltage that is a
    # piecewise-linear function of an index source; index -1 maps to 0 V
    sources = []
    for t in group.terminals:
        sources.append(f"v_{node(t)} {node(t)} m_{node(t)} dc 0 pwl(0 0 1 0)")
        sources.append(f"v_index_{node(t)} index_{node(t)} 0 dc -1")
    sources += [f"v_{rail_node(r)} {rail_node(r)} 0 {number(rail_voltage(r, vdd))}"
                for r in group.rails]
    return fill(template("group.sp"), group=group.name, cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), devices="\n".join(devices), sources="\n".join(sources),
                maps="\n".join(sample_maps(group, axes)), dc=dc, charge=charge)


def sample_maps(group, axes):
    maps = []
    for k, t in enumerate(group.terminals):
        pairs = [(-1, 0.0)] + (list(enumerate(axes[k])) if axes is not None else [(0, 0.0)])
        points = ", ".join(f"{index}, {number(value)}" for index, value in pairs)
        maps.append(f"b_{node(t)} m_{node(t)} 0 v = pwl(v(index_{node(t)}), {points})")
    return maps


def charge_grid(base, vdd, count):
    """charge axes from the base axis: every second inside sample on the held axes, the
    whole base axis on the last"""
    axes = [coarse(base, vdd) for _ in range(count)]
    axes[-1] = base.copy()
    return axes


def group_chunk(cell, group, corner, axes, charge_axes, ramp_time=RAMP_TIME, lines=None,
                with_dc=True):
    vdd = corner.vdd
    names = terminal_sources(group)
    currents = " ".join(f"i({name})" for name in names)
    volts = " ".join(f"v({node(t)})" for t in group.terminals)
    count = len(group.terminals)

    # dc current: the axes after the first are swept through their sample maps, and the
    # first is looped on its own source
    dc = []
    swept = list(range(count))[1:][::-1] if count > 1 else [0]
    looped = [k for k in range(count) if k not in swept]
    sweep = " ".join(f"v_index_{node(group.terminals[k])} 0 {len(axes[k]) - 1} 1" for k in swept)
    if with_dc and looped:
        gate = looped[0]
        dc.append(f"foreach value {' '.join(number(v) for v in axes[gate])}")
        dc.append(f"  alter v_{node(group.terminals[gate])} dc = $value")
        dc.append(f"  dc {sweep}")
        dc.append(f"  wrdata dc.txt {currents} {volts}")
        dc.append("  destroy all")
        dc.append("end")
        dc.append(f"alter v_{node(group.terminals[gate])} dc = 0")
    elif with_dc:
        dc += [f"dc {sweep}", f"wrdata dc.txt {currents} {volts}", "destroy all"]
    dc_rows = int(np.prod([len(a) for a in axes]))

    # charge lines
    if lines is None:
        lines = charge_lines(axes, charge_axes)
    charge = []
    for ramped, held in lines:
        for k, terminal in enumerate(group.terminals):
            source = f"v_{node(terminal)}"
            if k == ramped:
                points = ramp_points(charge_axes[k], ramp_time)
            else:
                points = [0, held[k], 1, held[k]]
            charge.append(f"alter @{source}[pwl] = [ {' '.join(number(p) for p in points)} ]")
            # the transient starts from the dc value, not from the waveform's first point
            charge.append(f"alter {source} dc = {number(points[1])}")
        step = ramp_time / RAMP_STEPS
        stop = (2 * HOLD_STEPS + 2 * RAMP_STEPS) * step
        charge.append(f"tran {number(step)} {number(stop)} 0 {number(step)}")
        charge.append(f"linearize {currents}")
        charge.append(f"wrdata charge.txt {currents}")
        charge.append("destroy all")
    deck = group_deck(cell, group, corner, "\n".join(dc), "\n".join(charge),
                      axes if with_dc else None)
    columns = 1 + len(names)
    outputs = {"charge.txt": (len(lines) * LINE_ROWS, columns)}
    if with_dc:
        outputs["dc.txt"] = (dc_rows, columns + count)
    return Chunk(f"{cell.name}.{group.name}", deck, outputs), charge_axes, lines, swept, looped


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


# one cell

def characterise(cell_name, corner_name, build="build", jobs=None, inside=INSIDE_SAMPLES,
                 netlist=None, log=print):
    corner = spec.corner(corner_name)
    netlist = Path(netlist) if netlist else spec.netlist_path(cell_name)
    cell = cells.read_cell(netlist, cell_name)
    build = Path(build)
    runs = build / corner.name / "runs"
    started = time.monotonic()

    # the range probe and the refinement lines need each other's results nowhere
    chunk, cases = probe_chunk(cell, corner)
    refines = {group.name: refine_chunk(cell, group, corner, inside) for group in cell.groups}
    found = run_chunks([chunk] + list(refines.values()), runs, jobs)
    lowest, highest = probe_extremes(cell, found[chunk.name]["probe.txt"])
    lower = min(0.0, min(lowest.values())) - MARGIN
    upper = max(corner.vdd, max(highest.values())) + MARGIN
    log(f"{cell.name} {corner.name}: probed {lower + MARGIN:.3f} V to {upper - MARGIN:.3f} V "
        f"over {len(cases)} edges, table range {lower:.3f} V to {upper:.3f} V")

    plans = {}
    chunks = []
    inserted = {}
    base = channel_axis(corner.vdd, lower, upper, inside)
    for group in cell.groups:
        inserted[group.name] = refinement(group, corner.vdd, inside, found[refines[group.name].name])
        axes = group_axes(group, corner.vdd, lower, upper, inside, inserted[group.name])
        charge_axes = charge_grid(base, corner.vdd, len(group.terminals))
        chunk, charge_axes, lines, swept, looped = group_chunk(cell, group, corner, axes,
                                                               charge_axes)
        plans[chunk.name] = (group, axes, charge_axes, lines, swept, looped)
        chunks.append(chunk)
    results = run_chunks(chunks, runs, jobs)

    groups = []
    points = 0
    line_count = 0
    for name, (group, axes, charge_axes, lines, swept, looped) in plans.items():
        names = list(group.terminals) + list(group.rails)
        current = dc_tables(results[name]["dc.txt"], axes, swept, looped, names)
        charge = charge_tables(results[name]["charge.txt"], axes, charge_axes, lines, names)
        groups.append(model.GroupTable(group.name, list(group.terminals), list(group.rails),
                                       axes, current, charge_axes, charge,
                                       [device.name for device in group.devices]))
        points += int(np.prod([len(a) for a in axes]))
        line_count += len(lines)
    elapsed = time.monotonic() - started
    result = model.Model(cell.name, corner.name, corner.vdd, corner.temp, list(cell.inputs),
                         list(cell.outputs), list(cell.inner), list(cell.rails), groups,
                         model.netlist_hash(netlist), model.code_hash(), (lower, upper),
                         {"inside": inside, "dc_points": points, "charge_lines": line_count,
                          "inserted": {name: [len(extra) for extra in values]
                                       for name, values in inserted.items()},
                          "probe": {"lowest": lowest, "highest": highest},
                          "seconds": round(elapsed, 1), "jobs": jobs or spec.default_jobs()})
    path = build / corner.name / "mcsm" / f"{cell.name}.npz"
    model.save(result, path)
    log(f"{cell.name} {corner.name}: {len(groups)} groups, {points} dc points, "
        f"{line_count} charge lines, {elapsed:.1f} s")
    return result
