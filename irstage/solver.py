import numpy as np

from irstage.tables import Table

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

# dc operating point
DC_LIMIT = 0.2            # volts, largest move of one node in one iteration
DC_ITERATIONS = 200       # iterations at each shunt value
DC_TOLERANCE = 1e-9       # volts
# a node between two devices that are off carries picoamperes, so Newton from a plain guess
# takes volt-sized steps there. A shunt from every solved node to its guess, stepped down to
# nothing, leads such a node to its operating point.
DC_SHUNTS = tuple(10.0 ** -k for k in range(3, 16))


class SolverError(Exception):
    pass


class Instance:
    """one cell model placed in a circuit, its ports on circuit nodes"""

    def __init__(self, name, model, connections):
        self.name = name
        self.model = model
        self.nodes = {}
        for port in model.ports:
            self.nodes[port] = connections.get(port, f"{name}.{port}")
        self.groups = []
        for group in model.groups:
            terminals = list(group.terminals)
            label = f"{name} {model.cell} {group.name}"
            current = Table(group.axes, np.stack([group.current[t] for t in terminals], axis=-1),
                            terminals, label)
            charge = Table(group.charge_axes, np.stack([group.charge[t] for t in terminals], axis=-1),
                           terminals, label)
            self.groups.append((terminals, current, charge))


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
        self.groups = []

    def node(self, name):
        if name in ("0", "gnd"):
            return -1
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def values(self, value):
        array = np.broadcast_to(np.asarray(value, dtype=float), (self.batch,)).copy()
        return array

    def add_instance(self, name, model, connections):
        instance = Instance(name, model, connections)
        for port in model.ports:
            self.node(instance.nodes[port])
        self.instances.append(instance)
        # nodes are only ever appended, so each group's node numbers hold from here on
        for terminals, current_table, charge_table in instance.groups:
            index = np.array([self.nodes.index(instance.nodes[t]) for t in terminals])
            self.groups.append((index, current_table, charge_table))
        return instance

    def add_resistor(self, a, b, ohms):
        ohms = self.values(ohms)
        if np.any(ohms <= 0):
            raise SolverError("a resistor needs a positive value")
        self.resistors.append((self.node(a), self.node(b), ohms))

    def add_capacitor(self, a, b, farads):
        farads = self.values(farads)
        if np.any(farads < 0):
            raise SolverError("a capacitor cannot be negative")
        self.capacitors.append((self.node(a), self.node(b), farads))

    def add_source(self, node, times, volts):
        """piecewise-linear source; times and volts of shape (batch, points), held after the last"""
        times = np.broadcast_to(np.asarray(times, dtype=float), (self.batch, np.shape(times)[-1]))
        volts = np.broadcast_to(np.asarray(volts, dtype=float), times.shape)
        if np.any(np.diff(times, axis=1) < 0):
            raise SolverError(f"source on {node}: times must not descend")
        self.sources[self.node(node)] = (times.copy(), volts.copy())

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

    def next_break(self, t, members):
        upcoming = np.full(len(t), np.inf)
        for times, _ in self.sources.values():
            times = times[members]
            later = np.where(times > t[:, None] * (1 + 1e-12) + 1e-21, times, np.inf)
            upcoming = np.minimum(upcoming, later.min(axis=1))
        return upcoming

    def quiet_after(self, members):
        end = np.zeros(len(members))
        for times, _ in self.sources.values():
            end = np.maximum(end, times[members, -1])
        return end

    def evaluate(self, volts, members):
        """currents and charges into the elements at every node, with their derivatives"""
        count = len(self.nodes)
        size = volts.shape[0]
        current = np.zeros((size, count))
        charge = np.zeros((size, count))
        conductance = np.zeros((size, count, count))
        capacitance = np.zeros((size, count, count))
        for index, current_table, charge_table in self.groups:
            rows, columns = index[:, None], index[None, :]
            points = volts[:, index]
            value, gradient = current_table.evaluate(points)
            current[:, index] += value
            conductance[:, rows, columns] += gradient
            value, gradient = charge_table.evaluate(points)
            charge[:, index] += value
            capacitance[:, rows, columns] += gradient
        for a, b, ohms in self.resistors:
            g = 1.0 / ohms[members]
            stamp(current, conductance, a, b, g, volts)
        for a, b, farads in self.capacitors:
            stamp(charge, capacitance, a, b, farads[members], volts)
        # no conductance to ground of the solver's own: the tables hold ngspice's gmin across
        # every junction, and a further 1e-12 S pulled the floating p stack of nor3_1 from
        # 1.799 V to 1.207 V
        return current, conductance, charge, capacitance

    def bounds(self):
        """lowest and highest voltage of each node that every table on it covers"""
        low = np.full(len(self.nodes), -np.inf)
        high = np.full(len(self.nodes), np.inf)
        for instance in self.instances:
            for terminals, current_table, charge_table in instance.groups:
                for table in (current_table, charge_table):
                    for terminal, axis in zip(terminals, table.axes):
                        index = self.nodes.index(instance.nodes[terminal])
                        low[index] = max(low[index], axis[0])
                        high[index] = min(high[index], axis[-1])
        return low, high


def stamp(flow, derivative, a, b, value, volts):
    va = volts[:, a] if a >= 0 else 0.0
    vb = volts[:, b] if b >= 0 else 0.0
    through = value * (va - vb)
    if a >= 0:
        flow[:, a] += through
        derivative[:, a, a] += value
    if b >= 0:
        flow[:, b] -= through
        derivative[:, b, b] += value
    if a >= 0 and b >= 0:
        derivative[:, a, b] -= value
        derivative[:, b, a] -= value


class Result:
    def __init__(self, nodes, times, volts, counts):
        self.nodes = nodes
        self.times = times
        self.volts = volts
        self.counts = counts

    def waveform(self, member, node):
        count = self.counts[member]
        return self.times[member, :count], self.volts[member, :count, self.nodes.index(node)]


def solve_dc(circuit, guess, t=0.0, members=None):
    """operating point of the solved nodes with the sources at time t, reached from the guess
    through the shunt stepping of DC_SHUNTS; every node moves at most DC_LIMIT an iteration
    and stays inside its tables"""
    members = np.arange(circuit.batch) if members is None else np.asarray(members)
    unknown = np.array([k for k in range(len(circuit.nodes)) if k not in circuit.sources], dtype=int)
    volts = np.array(guess, dtype=float)[members].copy()
    times = np.full(len(members), t)
    for index, value in circuit.source_values(times, members).items():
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
              steps=None):
    """BDF2 from a dc state, started by one backward Euler step; initial is the dc solution.
    A member ends at its stop time or once its sources are quiet and the watched nodes have
    settled; with no node watched it runs to its stop time. Steps are at most longest, by
    default LARGEST_STEP, the local truncation error at most tolerance volts, by default
    LTE_TOLERANCE, and a run at most steps steps long, by default MAX_STEPS."""
    batch = circuit.batch
    count = len(circuit.nodes)
    unknown = np.array([k for k in range(count) if k not in circuit.sources], dtype=int)
    watched = (np.array([circuit.nodes.index(name) for name in watch], dtype=int)
               if watch is not None else unknown)
    members = np.arange(batch)
    quiet = circuit.quiet_after(members)
    stop = np.full(batch, np.inf) if stop is None else np.broadcast_to(stop, (batch,)).copy()
    longest = LARGEST_STEP if longest is None else longest
    tolerance = LTE_TOLERANCE if tolerance is None else tolerance
    steps = MAX_STEPS if steps is None else steps
    if len(watched) == 0 and not np.all(np.isfinite(stop)):
        raise SolverError("a run that watches no node needs a stop time")

    times = np.zeros((batch, steps))
    record = np.zeros((batch, steps, count))
    counts = np.ones(batch, dtype=int)
    record[:, 0] = initial

    t = np.zeros(batch)
    step = np.full(batch, FIRST_STEP)
    previous_step = np.zeros(batch)
    volts_now = initial.copy()
    volts_before = initial.copy()
    _, _, charge_now, _ = circuit.evaluate(volts_now, members)
    charge_before = charge_now.copy()
    halvings = np.zeros(batch, dtype=int)
    calm = np.zeros(batch, dtype=int)
    active = np.ones(batch, dtype=bool)
    limit = STEP_VOLTS * vdd

    while np.any(active):
        live = np.nonzero(active)[0]
        h = np.minimum(step[live], longest)
        upcoming = circuit.next_break(t[live], live)
        upcoming = np.minimum(upcoming, stop[live])
        h = np.where(t[live] + h > upcoming, upcoming - t[live], h)
        h = np.maximum(h, 1e-18)
        t_next = t[live] + h
        first = previous_step[live] == 0
        ratio = np.where(first, 0.0, h / np.where(first, 1.0, previous_step[live]))
        # bdf2 with variable steps; ratio 0 gives backward euler
        a0 = (1 + 2 * ratio) / ((1 + ratio) * h)
        a1 = -(1 + ratio) / h
        a2 = ratio ** 2 / ((1 + ratio) * h)

        slope = (volts_now[live] - volts_before[live]) / np.where(first, 1.0, previous_step[live])[:, None]
        predicted = volts_now[live] + np.where(first[:, None], 0.0, slope * h[:, None])
        volts = predicted.copy()
        for index, value in circuit.source_values(t_next, live).items():
            volts[:, index] = value
        converged = np.zeros(len(live), dtype=bool)
        pending = np.arange(len(live))
        for _ in range(NEWTON_ITERATIONS):
            who = live[pending]
            current, conductance, charge, capacitance = circuit.evaluate(volts[pending], who)
            flow = (current + a0[pending, None] * charge + a1[pending, None] * charge_now[who]
                    + a2[pending, None] * charge_before[who])
            jacobian = conductance + a0[pending, None, None] * capacitance
            residual = flow[:, unknown]
            matrix = jacobian[:, unknown[:, None], unknown[None, :]]
            update = np.linalg.solve(matrix, -residual[..., None])[..., 0]
            largest = np.abs(update).max(axis=1)
            update *= np.minimum(1.0, NEWTON_LIMIT / np.maximum(largest, 1e-30))[:, None]
            volts[pending[:, None], unknown[None, :]] += update
            done = largest < NEWTON_TOLERANCE
            converged[pending[done]] = True
            pending = pending[~done]
            if len(pending) == 0:
                break
        _, _, charge, _ = circuit.evaluate(volts, live)

        error = np.abs(volts[:, unknown] - predicted[:, unknown]).max(axis=1) / 3.0
        error = np.where(first, 0.0, error)
        moved = np.abs(volts[:, unknown] - volts_now[live][:, unknown]).max(axis=1)
        accept = converged & (error <= tolerance) & (moved <= 1.5 * limit)

        rejected = live[~accept]
        halvings[rejected] += 1
        step[rejected] = h[~accept] * 0.5
        if np.any(halvings > HALVINGS):
            worst = np.nonzero(halvings > HALVINGS)[0][0]
            raise SolverError(f"member {worst}: step halved {HALVINGS} times at "
                              f"{t[worst] * 1e12:.4g} ps without convergence")

        taken = live[accept]
        if len(taken):
            h_taken = h[accept]
            halvings[taken] = 0
            volts_before[taken] = volts_now[taken]
            volts_now[taken] = volts[accept]
            charge_before[taken] = charge_now[taken]
            charge_now[taken] = charge[accept]
            previous_step[taken] = h_taken
            t[taken] = t_next[accept]
            slot = counts[taken]
            if np.any(slot >= steps):
                raise SolverError(f"more than {steps} steps in one run")
            times[taken, slot] = t[taken]
            record[taken, slot] = volts[accept]
            counts[taken] += 1
            grow = np.minimum(2.0, 0.9 * (tolerance / np.maximum(error[accept], 1e-30)) ** (1 / 3))
            grow = np.minimum(grow, 0.9 * limit / np.maximum(moved[accept], 1e-30))
            step[taken] = np.clip(h_taken * grow, 1e-18, longest)
            # a turning point also moves slowly for one step, so settling needs several long,
            # slow steps in a row
            if len(watched):
                rate = (np.abs(volts[accept][:, watched] - volts_before[taken][:, watched]).max(axis=1)
                        / h_taken)
                slow = ((t[taken] >= quiet[taken]) & (rate < SETTLED_RATE)
                        & (h_taken >= longest / 2))
                calm[taken] = np.where(slow, calm[taken] + 1, 0)
            done = (t[taken] >= stop[taken]) | (calm[taken] >= SETTLED_STEPS)
            active[taken[done]] = False
    return Result(list(circuit.nodes), times, record, counts)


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
