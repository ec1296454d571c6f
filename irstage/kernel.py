import math

import numba
import numpy as np

from irstage.tables import locate

MAX_AXES = 3
MAX_RAILS = 4

# columns of a row of the table layout; a table's values hold its terminals, then its rails
KIND = 0          # 0 current, 1 charge
DIMS = 1
WIDTH = 2         # terminals and rails
OFFSET = 3        # first value of the table in the stacked values
NODES = 4
STARTS = NODES + MAX_AXES
LENGTHS = STARTS + MAX_AXES
STRIDES = LENGTHS + MAX_AXES
SLOTS = STRIDES + MAX_AXES    # rail slot of each value past the terminals
COLUMNS = SLOTS + MAX_RAILS

# settings, in the order the transient reads them
SETTINGS = ("vdd", "longest", "tolerance", "steps", "newton_iterations", "newton_tolerance",
            "newton_limit", "halvings", "step_volts", "first_step", "settled_rate",
            "settled_steps", "record")

# status of a member: code, the steps tried before it failed, the time, then the table, axis
# and voltage of a node outside a table
FINE = 0
OUT_OF_TABLE = 1
HALVED = 2
TOO_MANY_STEPS = 3
SINGULAR = 4


# a NaN wins, so that a step that met one is never accepted
@numba.njit(cache=True, nogil=True, inline="always")
def _larger(a, b):
    if a != a or b != b:
        return math.nan
    return a if a > b else b


@numba.njit(cache=True, nogil=True, inline="always")
def _smaller(a, b):
    if a != a or b != b:
        return math.nan
    return a if a < b else b


@numba.njit(cache=True, nogil=True, inline="always")
def _tables(volts, derivatives, layout, axes, values, current, conductance, charge, capacitance,
            rail_current, rail_charge, fault):
    """adds every table's value and gradient at the member's node voltages, and without
    gradients the rails' currents and charges instead; False, with the table, axis and voltage
    in fault, when a node is outside a table"""
    # scalars only in the loop, so that nothing is reference counted or stored between tables
    for t in range(layout.shape[0]):
        dims = layout[t, DIMS]
        i0 = i1 = i2 = 0
        f0 = f1 = f2 = 0.0
        w0 = w1 = w2 = 0.0
        for k in range(dims):
            x = volts[layout[t, NODES + k]]
            start = layout[t, STARTS + k]
            size = layout[t, LENGTHS + k]
            if not (x >= axes[start] and x <= axes[start + size - 1]):
                fault[0] = t
                fault[1] = k
                fault[2] = x
                return False
            low = locate(axes, start, size, x)
            inverse = 1.0 / (axes[start + low + 1] - axes[start + low])
            share = (x - axes[start + low]) * inverse
            if k == 0:
                i0, f0, w0 = low, share, inverse
            elif k == 1:
                i1, f1, w1 = low, share, inverse
            else:
                i2, f2, w2 = low, share, inverse

        # nested linear interpolation, last axis first; a rail's value is needed only at
        # accepted steps, where no gradient is asked for
        offset = layout[t, OFFSET]
        width = layout[t, WIDTH] if not derivatives else dims
        target = current if layout[t, KIND] == 0 else charge
        slopes = conductance if layout[t, KIND] == 0 else capacitance
        rails = rail_current if layout[t, KIND] == 0 else rail_charge
        stride = layout[t, WIDTH]
        n0 = layout[t, NODES]
        n1 = layout[t, NODES + 1]
        n2 = layout[t, NODES + 2]
        if dims == 3:
            sx = layout[t, STRIDES] * stride
            sy = layout[t, STRIDES + 1] * stride
            sz = stride
            base = offset + i0 * sx + i1 * sy + i2 * sz
            for e in range(width):
                b = base + e
                v000 = values[b]
                v001 = values[b + sz]
                v010 = values[b + sy]
                v011 = values[b + sy + sz]
                v100 = values[b + sx]
                v101 = values[b + sx + sz]
                v110 = values[b + sx + sy]
                v111 = values[b + sx + sy + sz]
                z00 = v001 - v000
                z01 = v011 - v010
                z10 = v101 - v100
                z11 = v111 - v110
                c00 = v000 + f2 * z00
                c01 = v010 + f2 * z01
                c10 = v100 + f2 * z10
                c11 = v110 + f2 * z11
                y0 = c01 - c00
                y1 = c11 - c10
                c0 = c00 + f1 * y0
                c1 = c10 + f1 * y1
                if e >= dims:
                    rails[layout[t, SLOTS + e - dims]] += c0 + f0 * (c1 - c0)
                    continue
                node = layout[t, NODES + e]
                target[node] += c0 + f0 * (c1 - c0)
                if derivatives:
                    z0 = z00 + f1 * (z01 - z00)
                    z1 = z10 + f1 * (z11 - z10)
                    slopes[node, n0] += (c1 - c0) * w0
                    slopes[node, n1] += (y0 + f0 * (y1 - y0)) * w1
                    slopes[node, n2] += (z0 + f0 * (z1 - z0)) * w2
        elif dims == 2:
            sx = layout[t, STRIDES] * stride
            sy = stride
            base = offset + i0 * sx + i1 * sy
            for e in range(width):
                b = base + e
                v00 = values[b]
                v01 = values[b + sy]
                v10 = values[b + sx]
                v11 = values[b + sx + sy]
                y0 = v01 - v00
                y1 = v11 - v10
                c0 = v00 + f1 * y0
                c1 = v10 + f1 * y1
                if e >= dims:
                    rails[layout[t, SLOTS + e - dims]] += c0 + f0 * (c1 - c0)
                    continue
                node = layout[t, NODES + e]
                target[node] += c0 + f0 * (c1 - c0)
                if derivatives:
                    slopes[node, n0] += (c1 - c0) * w0
                    slopes[node, n1] += (y0 + f0 * (y1 - y0)) * w1
        else:
            for e in range(width):
                v0 = values[offset + i0 * stride + e]
                v1 = values[offset + (i0 + 1) * stride + e]
                if e >= dims:
                    rails[layout[t, SLOTS + e - dims]] += v0 + f0 * (v1 - v0)
                    continue
                target[n0] += v0 + f0 * (v1 - v0)
                if derivatives:
                    slopes[n0, n0] += (v1 - v0) * w0
    return True


@numba.njit(cache=True, nogil=True, inline="always")
def _stamp(flow, derivative, a, b, value, volts, derivatives):
    va = volts[a] if a >= 0 else 0.0
    vb = volts[b] if b >= 0 else 0.0
    through = value * (va - vb)
    if a >= 0:
        flow[a] += through
    if b >= 0:
        flow[b] -= through
    if derivatives:
        if a >= 0:
            derivative[a, a] += value
        if b >= 0:
            derivative[b, b] += value
        if a >= 0 and b >= 0:
            derivative[a, b] -= value
            derivative[b, a] -= value


@numba.njit(cache=True, nogil=True, inline="always")
def _member(member, volts, derivatives, layout, axes, values, resistors, conductances,
            capacitors, farads, current, conductance, charge, capacitance, rail_current,
            rail_charge, fault):
    """currents and charges into the elements at every node of one member, with their
    derivatives when asked, or else the rails' currents and charges; False when a node left a
    table"""
    count = volts.shape[0]
    for n in range(count):
        current[n] = 0.0
        charge[n] = 0.0
        if derivatives:
            for m in range(count):
                conductance[n, m] = 0.0
                capacitance[n, m] = 0.0
    for r in range(rail_current.shape[0]):
        rail_current[r] = 0.0
        rail_charge[r] = 0.0
    if not _tables(volts, derivatives, layout, axes, values, current, conductance, charge,
                   capacitance, rail_current, rail_charge, fault):
        return False
    for r in range(resistors.shape[0]):
        _stamp(current, conductance, resistors[r, 0], resistors[r, 1], conductances[member, r],
               volts, derivatives)
    for c in range(capacitors.shape[0]):
        _stamp(charge, capacitance, capacitors[c, 0], capacitors[c, 1], farads[member, c], volts,
               derivatives)
    return True


@numba.njit(cache=True, nogil=True)
def evaluate_rows(volts, members, layout, axes, values, resistors, conductances, capacitors,
                  farads, current, conductance, charge, capacitance, fault):
    """every row's currents, charges and derivatives; the first row outside a table, or -1"""
    unused = np.zeros(0)
    for row in range(volts.shape[0]):
        if not _member(members[row], volts[row], True, layout, axes, values, resistors,
                       conductances, capacitors, farads, current[row], conductance[row],
                       charge[row], capacitance[row], unused, unused, fault):
            return row
    return -1


@numba.njit(cache=True, nogil=True, inline="always")
def _solve(matrix, vector, size):
    """vector becomes the solution of matrix x = vector, by elimination with partial
    pivoting; False on a zero pivot"""
    for column in range(size):
        pivot = column
        for row in range(column + 1, size):
            if math.fabs(matrix[row, column]) > math.fabs(matrix[pivot, column]):
                pivot = row
        if matrix[pivot, column] == 0.0:
            return False
        if pivot != column:
            for k in range(size):
                matrix[column, k], matrix[pivot, k] = matrix[pivot, k], matrix[column, k]
            vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            factor = matrix[row, column] / matrix[column, column]
            if factor != 0.0:
                for k in range(column + 1, size):
                    matrix[row, k] -= factor * matrix[column, k]
                vector[row] -= factor * vector[column]
    for row in range(size - 1, -1, -1):
        total = vector[row]
        for k in range(row + 1, size):
            total -= matrix[row, k] * vector[k]
        vector[row] = total / matrix[row, row]
    return True


@numba.njit(cache=True, nogil=True, inline="always")
def _sources_at(member, t, source_nodes, source_points, source_times, source_volts, volts):
    """each piecewise-linear source's value at t, held after its last point"""
    for s in range(source_nodes.shape[0]):
        last = source_points[s] - 1
        after = 0
        for p in range(last + 1):
            if source_times[member, s, p] <= t:
                after += 1
        right = after if after < last else last
        left = after - 1 if after > 0 else 0
        if left > last:
            left = last
        t0 = source_times[member, s, left]
        t1 = source_times[member, s, right]
        v0 = source_volts[member, s, left]
        v1 = source_volts[member, s, right]
        share = 0.0
        if t1 > t0:
            share = _smaller(_larger((t - t0) / (t1 - t0), 0.0), 1.0)
        volts[source_nodes[s]] = v0 + (v1 - v0) * share


@numba.njit(cache=True, nogil=True, inline="always")
def _next_break(member, t, source_points, source_times):
    upcoming = np.inf
    for s in range(source_points.shape[0]):
        for p in range(source_points[s]):
            time = source_times[member, s, p]
            if time > t * (1 + 1e-12) + 1e-21 and time < upcoming:
                upcoming = time
    return upcoming


@numba.njit(cache=True, nogil=True)
def transient(initial, unknown, watched, source_nodes, source_points, source_times,
              source_volts, stop, quiet, settings, layout, axes, values, resistors,
              conductances, capacitors, farads, level_nodes, level_volts, times_out,
              record_out, counts, ends, finals, lows, highs, charges, energies, rail_charges,
              rises, falls, status):
    """BDF2 from the dc state of each member in turn, started by one backward Euler step.
    Crossings of the levels, extremes, the charge and energy that the elements at each node
    take and the charge that each rail gives are gathered at every accepted step, and every
    step goes to the record only when one is asked for. A member that fails has its status set
    and the next one starts."""
    vdd = settings[0]
    longest = settings[1]
    tolerance = settings[2]
    steps = int(settings[3])
    newton_iterations = int(settings[4])
    newton_tolerance = settings[5]
    newton_limit = settings[6]
    halving_limit = int(settings[7])
    limit = settings[8] * vdd
    first_step = settings[9]
    settled_rate = settings[10]
    settled_steps = int(settings[11])
    record = settings[12] != 0.0

    count = initial.shape[1]
    size = unknown.shape[0]
    fault = np.zeros(3)
    volts = np.empty(count)
    predicted = np.empty(count)
    volts_now = np.empty(count)
    volts_before = np.empty(count)
    current = np.empty(count)
    current_now = np.empty(count)
    charge = np.empty(count)
    charge_now = np.empty(count)
    charge_before = np.empty(count)
    conductance = np.empty((count, count))
    capacitance = np.empty((count, count))
    matrix = np.empty((size, size))
    update = np.empty(size)
    rails = rail_charges.shape[1]
    rail_current = np.empty(rails)
    rail_current_now = np.empty(rails)
    rail_charge = np.empty(rails)
    rail_charge_now = np.empty(rails)

    for member in range(initial.shape[0]):
        for n in range(count):
            volts_now[n] = initial[member, n]
            volts_before[n] = initial[member, n]
        tried = 0
        if not _member(member, volts_now, False, layout, axes, values, resistors, conductances,
                       capacitors, farads, current_now, conductance, charge_now, capacitance,
                       rail_current_now, rail_charge_now, fault):
            _fail(status, member, OUT_OF_TABLE, tried, 0.0, fault)
            continue
        for r in range(rails):
            rail_charges[member, r] = 0.0
        for n in range(count):
            charge_before[n] = charge_now[n]
            lows[member, n] = volts_now[n]
            highs[member, n] = volts_now[n]
            charges[member, n] = 0.0
            energies[member, n] = 0.0
        for level in range(level_nodes.shape[0]):
            rises[member, level] = np.nan
            falls[member, level] = np.nan
        if record:
            times_out[member, 0] = 0.0
            for n in range(count):
                record_out[member, 0, n] = volts_now[n]
        slot = 1
        t = 0.0
        step = first_step
        previous_step = 0.0
        halvings = 0
        calm = 0
        code = FINE

        while True:
            tried += 1
            h = _smaller(step, longest)
            upcoming = _smaller(_next_break(member, t, source_points, source_times), stop[member])
            if t + h > upcoming:
                h = upcoming - t
            h = _larger(h, 1e-18)
            t_next = t + h
            first = previous_step == 0.0
            ratio = 0.0 if first else h / previous_step
            # bdf2 with variable steps; ratio 0 gives backward euler
            a0 = (1 + 2 * ratio) / ((1 + ratio) * h)
            a1 = -(1 + ratio) / h
            a2 = ratio ** 2 / ((1 + ratio) * h)

            for n in range(count):
                predicted[n] = volts_now[n]
                if not first:
                    predicted[n] += (volts_now[n] - volts_before[n]) / previous_step * h
                volts[n] = predicted[n]
            _sources_at(member, t_next, source_nodes, source_points, source_times, source_volts,
                        volts)

            converged = False
            for _ in range(newton_iterations):
                if not _member(member, volts, True, layout, axes, values, resistors,
                               conductances, capacitors, farads, current, conductance, charge,
                               capacitance, rail_current, rail_charge, fault):
                    code = OUT_OF_TABLE
                    break
                for i in range(size):
                    row = unknown[i]
                    update[i] = -(current[row] + a0 * charge[row] + a1 * charge_now[row]
                                  + a2 * charge_before[row])
                    for j in range(size):
                        column = unknown[j]
                        matrix[i, j] = conductance[row, column] + a0 * capacitance[row, column]
                if not _solve(matrix, update, size):
                    code = SINGULAR
                    break
                largest = 0.0
                for i in range(size):
                    largest = _larger(largest, math.fabs(update[i]))
                scale = _smaller(1.0, newton_limit / _larger(largest, 1e-30))
                for i in range(size):
                    volts[unknown[i]] += update[i] * scale
                if largest < newton_tolerance:
                    converged = True
                    break
            if code != FINE:
                break
            if not _member(member, volts, False, layout, axes, values, resistors, conductances,
                           capacitors, farads, current, conductance, charge, capacitance,
                           rail_current, rail_charge, fault):
                code = OUT_OF_TABLE
                break

            error = 0.0
            moved = 0.0
            for i in range(size):
                n = unknown[i]
                error = _larger(error, math.fabs(volts[n] - predicted[n]) / 3.0)
                moved = _larger(moved, math.fabs(volts[n] - volts_now[n]))
            if first:
                error = 0.0
            if not (converged and error <= tolerance and moved <= 1.5 * limit):
                halvings += 1
                step = h * 0.5
                if halvings > halving_limit:
                    code = HALVED
                    break
                continue

            # accepted
            halvings = 0
            # trapezoids of the conducted current and of its power, and the stored charge
            for n in range(count):
                stored = charge[n] - charge_now[n]
                charges[member, n] += 0.5 * (current_now[n] + current[n]) * h + stored
                energies[member, n] += (0.5 * (volts_now[n] * current_now[n]
                                               + volts[n] * current[n]) * h
                                        + 0.5 * (volts_now[n] + volts[n]) * stored)
                lows[member, n] = _smaller(lows[member, n], volts[n])
                highs[member, n] = _larger(highs[member, n], volts[n])
            for r in range(rails):
                rail_charges[member, r] += (0.5 * (rail_current_now[r] + rail_current[r]) * h
                                            + rail_charge[r] - rail_charge_now[r])
                rail_current_now[r] = rail_current[r]
                rail_charge_now[r] = rail_charge[r]
            for level in range(level_nodes.shape[0]):
                n = level_nodes[level]
                v0 = volts_now[n]
                v1 = volts[n]
                mark = level_volts[level]
                if (v0 >= mark) != (v1 >= mark):
                    at = t + (mark - v0) / (v1 - v0) * (t_next - t)
                    if v1 >= mark:
                        rises[member, level] = at
                    else:
                        falls[member, level] = at
            for n in range(count):
                volts_before[n] = volts_now[n]
                volts_now[n] = volts[n]
                charge_before[n] = charge_now[n]
                charge_now[n] = charge[n]
                current_now[n] = current[n]
            previous_step = h
            t = t_next
            if slot >= steps:
                code = TOO_MANY_STEPS
                break
            if record:
                times_out[member, slot] = t
                for n in range(count):
                    record_out[member, slot, n] = volts[n]
            slot += 1
            grow = _smaller(2.0, 0.9 * (tolerance / _larger(error, 1e-30)) ** (1 / 3))
            grow = _smaller(grow, 0.9 * limit / _larger(moved, 1e-30))
            step = _smaller(_larger(h * grow, 1e-18), longest)
            # a turning point also moves slowly for one step, so settling needs several long,
            # slow steps in a row
            if watched.shape[0]:
                rate = 0.0
                for n in watched:
                    rate = _larger(rate, math.fabs(volts[n] - volts_before[n]) / h)
                slow = t >= quiet[member] and rate < settled_rate and h >= longest / 2
                calm = calm + 1 if slow else 0
            if t >= stop[member] or calm >= settled_steps:
                break

        if code != FINE:
            _fail(status, member, code, tried, t, fault)
            continue
        counts[member] = slot
        ends[member] = t
        for n in range(count):
            finals[member, n] = volts_now[n]


@numba.njit(cache=True, nogil=True)
def _fail(status, member, code, tried, t, fault):
    status[member, 0] = code
    status[member, 1] = tried
    status[member, 2] = t
    for k in range(3):
        status[member, 3 + k] = fault[k]
