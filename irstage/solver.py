import numpy as np

from irstage import kernel
from irstage.tables import OutOfTable, Table

NEWTON_ITERATIONS = 30
NEWTON_TOLERANCE = 1e-7   # volts
NEWTON_LIMIT = 0.5        # volts, largest Newton update
HALVINGS = 40
LTE_TOLERANCE = 2e-4      # volts
STEP_VOLTS = 0.01         # largest node move per step, as a share of the supply
LARGEST_STEP = 10e-12
FIRST_STEP = 0.05e-12
MAX_STEPS = 6000
SETTLED_RATE = 1e6        # volts per second on every watched node once the sources stop
SETTLED_STEPS = 3
# a record of every step takes batch x steps x nodes values, so a run keeps one only up to
# this size and otherwise gathers crossings, extremes, charges and energies as it goes
RECORD_BYTES = 256 * 2 ** 20

# dc operating point
DC_LIMIT = 0.2            # volts, largest move of one node in one iteration
DC_ITERATIONS = 200       # iterations at each shunt value
DC_TOLERANCE = 1e-9       # volts
# a node between two devices that are off carries picoamperes, so Newton from a plain guess
# takes volt-sized steps there. A shunt from every solved node to its guess, stepped down to
# nothing, leads such a node to its operating point.
DC_SHUNTS = tuple(10.0 ** -k for k in range(3, 16))

# every model in use has its tables stacked once into one arena that all circuits index; the
# arena starts afresh when it would pass either bound
ARENA_MODELS = 16
ARENA_BYTES = 2 ** 30
_ARENA = {"entries": {}, "axes": np.zeros(0), "values": np.zeros(0)}


class SolverError(Exception):
    pass


class Stacked:
    """a model's tables in the arena: layout rows with ports for nodes and the model's rails
    for rail slots, and each table's label, axis names and axes"""

    def __init__(self, model, layout, tables):
        self.model = model
        self.layout = layout
        self.tables = tables


def _stack(model, axis_base, value_base):
    """the model's layout, axes and values, its first axis and value at the given bases"""
    rows = []
    axes = []
    values = []
    tables = []
    for group in model.groups:
        terminals = list(group.terminals)
        rails = list(group.rails)
        label = f"{model.cell} {group.name}"
        if len(terminals) > kernel.MAX_AXES:
            raise SolverError(f"{label}: {len(terminals)} terminals, at most {kernel.MAX_AXES}")
        if len(rails) > kernel.MAX_RAILS:
            raise SolverError(f"{label}: {len(rails)} rails, at most {kernel.MAX_RAILS}")
        for kind, (grid, found) in enumerate(((group.axes, group.current),
                                              (group.charge_axes, group.charge))):
            # the table checks its axes and values
            table = Table(grid, np.stack([found[name] for name in terminals + rails], axis=-1),
                          terminals, label)
            row = np.zeros(kernel.COLUMNS, dtype=np.int64)
            row[kernel.KIND] = kind
            row[kernel.DIMS] = len(terminals)
            row[kernel.WIDTH] = len(terminals) + len(rails)
            row[kernel.OFFSET] = value_base
            for k, terminal in enumerate(terminals):
                row[kernel.NODES + k] = model.ports.index(terminal)
                row[kernel.STARTS + k] = axis_base + table._starts[k]
                row[kernel.LENGTHS + k] = table._lengths[k]
                row[kernel.STRIDES + k] = table._strides[k]
            for k, rail in enumerate(rails):
                row[kernel.SLOTS + k] = model.rails.index(rail)
            rows.append(row)
            tables.append((label, terminals, table.axes))
            axes.append(table._axes)
            values.append(table._rows.reshape(-1))
            axis_base += len(table._axes)
            value_base += table._rows.size
    # the arena is keyed by the model object, so its tables must not change under it
    for group in model.groups:
        for array in [*group.axes, *group.charge_axes, *group.current.values(),
                      *group.charge.values()]:
            array.setflags(write=False)
    layout = np.array(rows).reshape(-1, kernel.COLUMNS)
    return Stacked(model, layout, tables), axes, values


def arena(models):
    """the arena's axes and values, and the entry of each model, stacking those not in it"""
    entries = _ARENA["entries"]
    missing = [model for model in models
               if not (id(model) in entries and entries[id(model)].model is model)]
    if missing:
        size = sum(values.size for model in missing for group in model.groups
                   for values in group.current.values())
        if (len(entries) + len(missing) > ARENA_MODELS
                or (len(_ARENA["values"]) + 2 * size) * 8 > ARENA_BYTES):
            entries.clear()
            _ARENA["axes"], _ARENA["values"] = np.zeros(0), np.zeros(0)
            missing = list({id(model): model for model in models}.values())
        axes = [_ARENA["axes"]]
        values = [_ARENA["values"]]
        axis_base, value_base = len(axes[0]), len(values[0])
        for model in missing:
            if id(model) in entries and entries[id(model)].model is model:
                continue
            entry, found_axes, found_values = _stack(model, axis_base, value_base)
            entries[id(model)] = entry
            axes += found_axes
            values += found_values
            axis_base += sum(len(axis) for axis in found_axes)
            value_base += sum(len(value) for value in found_values)
        _ARENA["axes"] = np.concatenate(axes)
        _ARENA["values"] = np.concatenate(values)
    return _ARENA["axes"], _ARENA["values"], [entries[id(model)] for model in models]


class Instance:
    """one cell model placed in a circuit, its ports on circuit nodes"""

    def __init__(self, name, model, connections):
        self.name = name
        self.model = model
        self.nodes = {}
        for port in model.ports:
            self.nodes[port] = connections.get(port, f"{name}.{port}")


class Circuit:
    """nodes solved by KCL: cell instances, resistors, grounded or floating capacitors and
    piecewise-linear voltage sources; every element value may differ per batch member"""

    def __init__(self, batch):
        self.batch = batch
        self.nodes = []
        self.sources = {}
        self.resistors = []
        self.capacitors = []
        self.instances = []
        self.rails = []
        self._compiled = None

    def node(self, name):
        if name in ("0", "gnd"):
            return -1
        if name not in self.nodes:
            self.nodes.append(name)
            self._compiled = None
        return self.nodes.index(name)

    def values(self, value):
        array = np.broadcast_to(np.asarray(value, dtype=float), (self.batch,)).copy()
        return array

    def add_instance(self, name, model, connections):
        instance = Instance(name, model, connections)
        for port in model.ports:
            self.node(instance.nodes[port])
        self.instances.append(instance)
        self._compiled = None
        return instance

    def add_resistor(self, a, b, ohms):
        ohms = self.values(ohms)
        if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
            raise SolverError("a resistor needs a finite positive value")
        self.resistors.append((self.node(a), self.node(b), ohms))
        self._compiled = None

    def add_capacitor(self, a, b, farads):
        farads = self.values(farads)
        if not np.all(np.isfinite(farads)) or np.any(farads < 0):
            raise SolverError("a capacitor needs a finite value that is not negative")
        self.capacitors.append((self.node(a), self.node(b), farads))
        self._compiled = None

    def add_source(self, node, times, volts):
        """piecewise-linear source; times and volts of shape (batch, points), held after the last"""
        times = np.broadcast_to(np.asarray(times, dtype=float), (self.batch, np.shape(times)[-1]))
        volts = np.broadcast_to(np.asarray(volts, dtype=float), times.shape)
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
            raise SolverError(f"source on {node}: times and volts must be finite")
        if np.any(np.diff(times, axis=1) < 0):
            raise SolverError(f"source on {node}: times must not descend")
        self.sources[self.node(node)] = (times.copy(), volts.copy())
        self._compiled = None

    def compiled(self):
        """the circuit as the kernel takes it: every table of every instance in one layout over
        stacked axes and values, and the elements and sources as arrays"""
        if self._compiled is not None:
            return self._compiled
        models = [instance.model for instance in self.instances]
        axes, values, entries = arena(models)
        rows = []
        labels = []
        self.rails = []
        for instance, entry in zip(self.instances, entries):
            ports = np.array([self.nodes.index(instance.nodes[port])
                              for port in instance.model.ports], dtype=np.int64)
            first = len(self.rails)
            self.rails += [f"{instance.name}.{rail}" for rail in instance.model.rails]
            layout = entry.layout.copy()
            for row in layout:
                dims = row[kernel.DIMS]
                row[kernel.NODES:kernel.NODES + dims] = ports[row[kernel.NODES:kernel.NODES + dims]]
                rails = row[kernel.WIDTH] - dims
                row[kernel.SLOTS:kernel.SLOTS + rails] += first
            rows.append(layout)
            labels += [(f"{instance.name} {label}", terminals, table_axes)
                       for label, terminals, table_axes in entry.tables]
        layout = np.concatenate(rows) if rows else np.zeros((0, kernel.COLUMNS), dtype=np.int64)
        if not len(values):
            axes, values = np.zeros(1), np.zeros(1)

        def elements(found):
            ends = np.array([(a, b) for a, b, _ in found], dtype=np.int64).reshape(-1, 2)
            values_ = (np.stack([value for _, _, value in found], axis=1) if found
                       else np.zeros((self.batch, 0)))
            return ends, np.ascontiguousarray(values_)

        resistors, ohms = elements(self.resistors)
        capacitors, farads = elements(self.capacitors)
        nodes = np.array(list(self.sources), dtype=np.int64)
        points = np.array([times.shape[1] for times, _ in self.sources.values()], dtype=np.int64)
        width = max(points, default=1)
        times = np.zeros((self.batch, len(nodes), width))
        volts = np.zeros((self.batch, len(nodes), width))
        for s, (found_times, found_volts) in enumerate(self.sources.values()):
            times[:, s, :points[s]] = found_times
            volts[:, s, :points[s]] = found_volts
        self._compiled = {"layout": np.ascontiguousarray(layout), "axes": axes, "values": values,
                          "labels": labels, "resistors": resistors, "conductances": 1.0 / ohms,
                          "capacitors": capacitors, "farads": farads, "source_nodes": nodes,
                          "source_points": points, "source_times": times, "source_volts": volts}
        return self._compiled

    def out_of_table(self, fault):
        table, axis, volts = int(fault[0]), int(fault[1]), fault[2]
        label, names, axes = self.compiled()["labels"][table]
        return OutOfTable(f"{label}: {names[axis]} at {volts:.9g} V is outside "
                          f"{axes[axis][0]:.9g} V to {axes[axis][-1]:.9g} V")

    # evaluation

    def source_values(self, t, members):
        values = {}
        for index, (times, volts) in self.sources.items():
            times = times[members]
            volts = volts[members]
            after = (times <= t[:, None]).sum(axis=1)
            last = times.shape[1] - 1
            left = np.clip(after - 1, 0, last)
            right = np.clip(after, 0, last)
            rows = np.arange(len(t))
            t0, t1 = times[rows, left], times[rows, right]
            v0, v1 = volts[rows, left], volts[rows, right]
            span = np.where(t1 > t0, t1 - t0, 1.0)
            fraction = np.where(t1 > t0, np.clip((t - t0) / span, 0.0, 1.0), 0.0)
            values[index] = v0 + (v1 - v0) * fraction
        return values

    def quiet_after(self, members):
        end = np.zeros(len(members))
        for times, _ in self.sources.values():
            end = np.maximum(end, times[members, -1])
        return end

    def evaluate(self, volts, members):
        """currents and charges into the elements at every node, with their derivatives"""
        # no conductance to ground of the solver's own: the tables hold ngspice's gmin across
        # every junction, and a further 1e-12 S pulled the floating p stack of nor3_1 from
        # 1.799 V to 1.207 V
        parts = self.compiled()
        count = len(self.nodes)
        volts = np.ascontiguousarray(volts, dtype=float)
        size = volts.shape[0]
        current = np.zeros((size, count))
        charge = np.zeros((size, count))
        conductance = np.zeros((size, count, count))
        capacitance = np.zeros((size, count, count))
        fault = np.zeros(3)
        row = kernel.evaluate_rows(volts, np.ascontiguousarray(members, dtype=np.int64),
                                   parts["layout"], parts["axes"], parts["values"],
                                   parts["resistors"], parts["conductances"],
                                   parts["capacitors"], parts["farads"], current, conductance,
                                   charge, capacitance, fault)
        if row >= 0:
            raise self.out_of_table(fault)
        return current, conductance, charge, capacitance

    def bounds(self):
        """lowest and highest voltage of each node that every table on it covers"""
        low = np.full(len(self.nodes), -np.inf)
        high = np.full(len(self.nodes), np.inf)
        _, _, entries = arena([instance.model for instance in self.instances])
        for instance, entry in zip(self.instances, entries):
            for _, terminals, axes in entry.tables:
                for terminal, axis in zip(terminals, axes):
                    index = self.nodes.index(instance.nodes[terminal])
                    low[index] = max(low[index], axis[0])
                    high[index] = min(high[index], axis[-1])
        return low, high


class Result:
    """what a transient gathered for each member: the end time, the final, lowest and
    highest voltage, the charge and energy taken by the elements at each node, the charge that
    each rail of each instance gave its groups, the last rising and falling time through each
    level, and every step when a record was kept"""

    def __init__(self, nodes, times, volts, counts, levels=(), ends=None, finals=None,
                 lows=None, highs=None, charges=None, energies=None, rises=None, falls=None,
                 rails=(), rail_charges=None):
        self.nodes = nodes
        self.times = times
        self.volts = volts
        self.counts = counts
        self.levels = list(levels)
        self.ends = ends
        self.finals = finals
        self.lows = lows
        self.highs = highs
        self.charges = charges
        self.energies = energies
        self.rises = rises
        self.falls = falls
        self.rails = list(rails)
        self.rail_charges = rail_charges

    def waveform(self, member, node):
        if self.times is None:
            raise SolverError("the run kept no record of its steps")
        count = self.counts[member]
        return self.times[member, :count], self.volts[member, :count, self.nodes.index(node)]

    def crossing(self, member, node, level, rising):
        """last time the node passes level in the given direction, between accepted steps"""
        try:
            column = self.levels.index((node, float(level)))
        except ValueError:
            raise SolverError(f"the run kept no level of {level:.4g} V on {node}") from None
        found = (self.rises if rising else self.falls)[member, column]
        if not np.isfinite(found):
            raise SolverError(f"waveform never {'rises' if rising else 'falls'} through "
                              f"{level:.4g} V")
        return float(found)


def solve_dc(circuit, guess, t=0.0, members=None, held=None):
    """operating point of the solved nodes with the sources at time t, reached from the guess
    through the shunt stepping of DC_SHUNTS; every node moves at most DC_LIMIT an iteration
    and stays inside its tables. held maps nodes to the volts of each member at which they are
    held for this solution alone, as an initial condition holds them before a transient."""
    members = np.arange(circuit.batch) if members is None else np.asarray(members)
    held = {} if held is None else held
    missing = [name for name in held if name not in circuit.nodes]
    if missing:
        raise SolverError(f"no node {', '.join(missing)} to hold")
    fixed = {circuit.nodes.index(name): np.broadcast_to(np.asarray(value, dtype=float),
                                                          (circuit.batch,))[members]
             for name, value in held.items()}
    unknown = np.array([k for k in range(len(circuit.nodes))
                        if k not in circuit.sources and k not in fixed], dtype=int)
    volts = np.array(guess, dtype=float)[members].copy()
    times = np.full(len(members), t)
    for index, value in circuit.source_values(times, members).items():
        volts[:, index] = value
    for index, value in fixed.items():
        if index in circuit.sources:
            raise SolverError(f"{circuit.nodes[index]} is a source and cannot be held")
        if not np.all(np.isfinite(value)):
            raise SolverError(f"{circuit.nodes[index]} is held at a value that is not finite")
        volts[:, index] = value
    if len(unknown) == 0:
        return volts
    low, high = (limit[unknown] for limit in circuit.bounds())
    volts[:, unknown] = np.clip(volts[:, unknown], low, high)
    anchor = volts[:, unknown].copy()
    identity = np.eye(len(unknown))

    for shunt in DC_SHUNTS + (0.0,):
        pending = np.arange(len(members))
        for _ in range(DC_ITERATIONS):
            current, conductance, _, _ = circuit.evaluate(volts[pending], members[pending])
            now = volts[pending][:, unknown]
            residual = current[:, unknown] + shunt * (now - anchor[pending])
            jacobian = conductance[:, unknown[:, None], unknown[None, :]] + shunt * identity
            try:
                update = np.linalg.solve(jacobian, -residual[..., None])[..., 0]
            except np.linalg.LinAlgError:
                raise SolverError(f"dc matrix singular with {shunt:g} S on every solved node, "
                                  f"a node without a dc path") from None
            moved = np.clip(now + np.clip(update, -DC_LIMIT, DC_LIMIT), low, high)
            volts[pending[:, None], unknown[None, :]] = moved
            done = np.abs(update).max(axis=1) < DC_TOLERANCE
            last = update[~done]
            pending = pending[~done]
            if len(pending) == 0:
                break
    if len(pending):
        row, column = np.unravel_index(int(np.argmax(np.abs(last))), last.shape)
        raise SolverError(f"dc operating point of member {members[pending[row]]} did not "
                          f"converge, last update {abs(last[row, column]):.3g} V at "
                          f"{circuit.nodes[unknown[column]]}")
    return volts


def transient(circuit, initial, vdd, stop=None, watch=None, longest=None, tolerance=None,
              steps=None, record=True, levels=()):
    """BDF2 from a dc state, started by one backward Euler step; initial is the dc solution.
    A member ends at its stop time or once its sources are quiet and the watched nodes have
    settled; with no node watched it runs to its stop time. Steps are at most longest, by
    default LARGEST_STEP, the local truncation error at most tolerance volts, by default
    LTE_TOLERANCE, and a run at most steps steps long, by default MAX_STEPS. levels are
    (node, volts) pairs whose crossings are kept; record keeps every step as well."""
    batch = circuit.batch
    count = len(circuit.nodes)
    unknown = np.array([k for k in range(count) if k not in circuit.sources], dtype=np.int64)
    watched = (np.array([circuit.nodes.index(name) for name in watch], dtype=np.int64)
               if watch is not None else unknown)
    quiet = circuit.quiet_after(np.arange(batch))
    stop = (np.full(batch, np.inf) if stop is None
            else np.broadcast_to(np.asarray(stop, dtype=float), (batch,)).copy())
    longest = LARGEST_STEP if longest is None else longest
    tolerance = LTE_TOLERANCE if tolerance is None else tolerance
    steps = MAX_STEPS if steps is None else steps
    if len(watched) == 0 and not np.all(np.isfinite(stop)):
        raise SolverError("a run that watches no node needs a stop time")
    levels = [(node, float(level)) for node, level in levels]
    level_nodes = np.array([circuit.nodes.index(node) for node, _ in levels], dtype=np.int64)
    level_volts = np.array([level for _, level in levels], dtype=float)
    if record:
        needed = batch * steps * (count + 1) * 8
        if needed > RECORD_BYTES:
            raise SolverError(f"a record of {batch} members over {steps} steps would take "
                              f"{needed / 2 ** 20:.0f} MiB, more than "
                              f"{RECORD_BYTES / 2 ** 20:.0f} MiB")
        times = np.zeros((batch, steps))
        volts = np.zeros((batch, steps, count))
    else:
        times = np.zeros((1, 1))
        volts = np.zeros((1, 1, count))

    parts = circuit.compiled()
    values = {"vdd": vdd, "longest": longest, "tolerance": tolerance, "steps": steps,
              "newton_iterations": NEWTON_ITERATIONS, "newton_tolerance": NEWTON_TOLERANCE,
              "newton_limit": NEWTON_LIMIT, "halvings": HALVINGS, "step_volts": STEP_VOLTS,
              "first_step": FIRST_STEP, "settled_rate": SETTLED_RATE,
              "settled_steps": SETTLED_STEPS, "record": float(record)}
    settings = np.array([values[name] for name in kernel.SETTINGS], dtype=float)
    counts = np.ones(batch, dtype=np.int64)
    ends = np.zeros(batch)
    finals, lows, highs, charges, energies = (np.zeros((batch, count)) for _ in range(5))
    rises, falls = (np.full((batch, len(levels)), np.nan) for _ in range(2))
    rail_charges = np.zeros((batch, len(circuit.rails)))
    status = np.zeros((batch, 6))
    kernel.transient(
        np.ascontiguousarray(initial, dtype=float), unknown, watched, parts["source_nodes"],
        parts["source_points"], parts["source_times"], parts["source_volts"], stop, quiet,
        settings, parts["layout"], parts["axes"], parts["values"], parts["resistors"],
        parts["conductances"], parts["capacitors"], parts["farads"], level_nodes, level_volts,
        times, volts, counts, ends, finals, lows, highs, charges, energies, rail_charges, rises,
        falls, status)
    failed = np.nonzero(status[:, 0] != kernel.FINE)[0]
    if len(failed):
        # the member that fails after the fewest tried steps, as a batch run in step would
        # meet it first
        member = failed[np.argmin(status[failed, 1])]
        code, _, at = status[member, :3]
        if code == kernel.OUT_OF_TABLE:
            raise circuit.out_of_table(status[member, 3:])
        if code == kernel.HALVED:
            raise SolverError(f"member {member}: step halved {HALVINGS} times at "
                              f"{at * 1e12:.4g} ps without convergence")
        if code == kernel.TOO_MANY_STEPS:
            raise SolverError(f"more than {steps} steps in one run")
        raise SolverError(f"member {member}: singular matrix at {at * 1e12:.4g} ps, a node "
                          f"without a path to a source")
    return Result(list(circuit.nodes), times if record else None, volts if record else None,
                  counts, levels, ends, finals, lows, highs, charges, energies, rises, falls,
                  circuit.rails, rail_charges)


def crossing(times, volts, level, rising):
    """last time the waveform passes level in the given direction, by linear interpolation"""
    above = volts >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) == 0:
        raise SolverError(f"waveform never {'rises' if rising else 'falls'} through {level:.4g} V")
    k = edges[-1]
    v0, v1 = volts[k], volts[k + 1]
    return times[k] + (level - v0) / (v1 - v0) * (times[k + 1] - times[k])


def warm():
    """loads the compiled kernel, or compiles it once, so that workers forked after this
    have it"""
    circuit = Circuit(1)
    circuit.add_source("in", [0.0, 1e-12], [0.0, 1.0])
    circuit.add_resistor("in", "out", 1e3)
    circuit.add_capacitor("out", "0", 1e-15)
    initial = solve_dc(circuit, np.zeros((1, 2)))
    transient(circuit, initial, 1.0, stop=10e-12, record=False, levels=[("out", 0.5)])
