import math

import numpy as np

from irstage import logic, spec
from irstage.solver import Circuit, SolverError, crossing, solve_dc, transient
from irstage.timing import (Case, add_input_sources, initial_guess, input_crossing,
                            measure_members)

# a disable arc ends when the current at the output pin has fallen to this share of its value
# with the output enabled; the output's voltage cannot mark the end, because under a pull of
# the opposite rail it moves before the enable pin does
END_SHARE = 0.1
# a disable run goes on this long after the enable pin's ramp ends, and for PULL_SPANS time
# constants of the pull with the load, so that the output has moved past its upper slew
# threshold under the pull
DISABLE_TAIL = 1e-9
PULL_SPANS = 5
# members of one disable run: it keeps a record of every step, which the solver bounds
DISABLE_BATCH = 200
# the output's ramp of its capacitance run, and the longest the run goes on after it, as
# the transistor-level pin charge runs do
OUTPUT_RAMP = 2e-9
OUTPUT_SETTLE = 18e-9

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"


class ThreeStateError(ValueError):
    pass


def off_levels(cell, output):
    return logic.DISABLED.get(cell, {}).get(output, {})


def kind(cell, output, case):
    """the Liberty timing_type of a case"""
    off = off_levels(cell, output)
    if case.pin not in off:
        return COMBINATIONAL
    # the pin's edge away from its off level turns the output on
    turns_on = case.input_rising == (off[case.pin] == 0)
    return ENABLE if turns_on else DISABLE


def driven_level(cell, output, case):
    """the level the output is driven to while it is on"""
    off = off_levels(cell, output)
    return logic.evaluate(logic.function(cell, output), {**case.state, case.pin: 1 - off[case.pin]})


def rise_table(cell, output, case):
    """whether the case fills Liberty's rise tables: Z to 1 for an enable arc, 0 to Z for a
    disable arc"""
    level = driven_level(cell, output, case)
    return level == 1 if kind(cell, output, case) == ENABLE else level == 0


def arc_cases(cell_model, output):
    """(case, sense, kind) of each enable and disable edge of each enable pin in each side
    state; the sense is that of the pin's edge, as the timing_type gives the output's"""
    cases = []
    off = off_levels(cell_model.cell, output)
    for pin in cell_model.inputs:
        if pin not in off:
            continue
        for state, _ in logic.enable_states(cell_model.cell, cell_model.inputs, output, pin):
            for rising in (True, False):
                case = Case(pin, state, rising)
                sense = "positive_unate" if rising else "negative_unate"
                cases.append((case, sense, kind(cell_model.cell, output, case)))
    return cases


def pull_resistance(model, output):
    """the pull to the opposite rail of the disable arcs. Once the driver is off, the pull
    still draws the output's own charge through the pin: with C_load beside C_own the pin
    current starts at C_own / (C_own + C_load) of its enabled value and decays with
    R (C_own + C_load), so it stays above END_SHARE for at most R C_own / (END_SHARE e), at
    C_load = C_own (1 / (END_SHARE e) - 1). The pull is the resistance that keeps this within
    the floor of the arc bound, so that the end point marks the driver's turn-off. The driver
    then runs saturated against the pull, and its current follows its gates alone; under a
    weaker pull it runs in its linear region, where its current follows the output that the
    pull and the load move."""
    _, floor = spec.arc_limits()
    return floor * END_SHARE * math.e / output_capacitance(model, output)


def measure_enable(model, output, members, thresholds):
    """delay, transition and whether the rise tables take it, for each (case, slew, load) of
    enable edges; the output starts at the opposite rail, held there for the dc solution alone"""
    for case, _, _ in members:
        if kind(model.cell, output, case) != ENABLE:
            raise ThreeStateError(f"{model.cell}: {case} is not an enable edge of {output}")
    levels = np.array([driven_level(model.cell, output, case) for case, _, _ in members])
    delay, transition, rising, _ = measure_members(model, output, members, thresholds,
                                                   starts=1 - levels)
    return delay, transition, rising


def derivative(times, values):
    """d/dt along a record by the solver's own formulas: backward Euler at the first step,
    variable-step BDF2 after it; zero at the start, where the run begins settled"""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 3:
        raise ThreeStateError("a record of at least three steps is needed")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise ThreeStateError("record times must ascend")
    slope = np.zeros_like(values)
    slope[1] = (values[1] - values[0]) / steps[0]
    h = steps[1:]
    ratio = h / steps[:-1]
    slope[2:] = ((1 + 2 * ratio) / ((1 + ratio) * h) * values[2:]
                 - (1 + ratio) / h * values[1:-1] + ratio ** 2 / ((1 + ratio) * h) * values[:-2])
    return slope


def cell_pin_current(model, nodes, times, volts, pin):
    """current out of the cell at a pin along a record: minus the tables' current into the
    cell there and the derivative of the cell's charge there; volts is (steps, nodes) in the
    order of nodes"""
    alone = Circuit(1)
    alone.add_instance("x", model, {port: port for port in model.ports})
    columns = [nodes.index(name) for name in alone.nodes]
    rows = np.ascontiguousarray(np.asarray(volts, dtype=float)[:, columns])
    current, _, charge, _ = alone.evaluate(rows, np.zeros(len(rows), dtype=np.int64))
    column = alone.nodes.index(pin)
    return -(current[:, column] + derivative(times, charge[:, column]))


def load_current(times, volts, pull_volts, ohms, farads):
    """current into the load at the output along a record: the pull's and the capacitor's; by
    KCL at the converged node the same as the cell's pin current, but with the capacitor's
    share taken from the node voltage, whose Newton error the load's size magnifies"""
    volts = np.asarray(volts, dtype=float)
    return (volts - pull_volts) / ohms + farads * derivative(times, volts)


def disable_end(times, current, share=END_SHARE):
    """time at which the current last falls to share of its first value, by linear
    interpolation; an error when it never does or is above it at the end"""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.shape != current.shape or len(times) < 2:
        raise ThreeStateError("times and currents must be of one length of two or more")
    if not np.all(np.isfinite(current)) or current[0] == 0:
        raise ThreeStateError("the enabled current must be finite and not zero")
    ratio = current / current[0]
    if ratio[-1] >= share:
        raise ThreeStateError(f"the output current is still {ratio[-1]:.3g} of its enabled value "
                              f"at the end of the run, above {share:g}")
    return crossing(times, ratio, share, False)


def pulled_edge(times, volts, start, end, thresholds, rising):
    """transition of the output's move under the pull, from its enabled level start toward the
    rail end, between the slew thresholds of that move"""
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if rising
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    if (end > start) != rising or end == start:
        raise ThreeStateError(f"a move from {start:.4g} V to {end:.4g} V is not a "
                              f"{'rise' if rising else 'fall'}")
    # a falling edge's thresholds count from its lower rail, as Liberty's do
    low, high = (start, end) if rising else (end, start)
    passes = [crossing(times, volts, low + (high - low) * share / 100.0, rising)
              for share in (lower, upper)]
    return abs(passes[1] - passes[0]) / thresholds.derate


def measure_disable(model, output, members, thresholds, pull):
    """delay, transition and whether the rise tables take it (0 to Z), for each (case, slew,
    load) of disable edges, the output loaded by its capacitor and by pull ohms to the
    opposite rail. The delay ends when the current at the output pin has fallen to END_SHARE
    of its enabled value, and the transition is that of the output's move under the pull."""
    if pull is None or not np.isfinite(pull) or pull <= 0:
        raise ThreeStateError(f"{model.cell}: a disable arc needs a pull to the opposite rail; "
                              f"with a capacitor alone the output keeps its level and the arc "
                              f"has no end")
    vdd = model.vdd
    batch = len(members)
    if batch > DISABLE_BATCH:
        raise ThreeStateError(f"{batch} disable members in one run, more than {DISABLE_BATCH}")
    cases = [case for case, _, _ in members]
    for case in cases:
        if kind(model.cell, output, case) != DISABLE:
            raise ThreeStateError(f"{model.cell}: {case} is not a disable edge of {output}")
    ramp = np.array([thresholds.ramp_time(slew, case.input_rising) for case, slew, _ in members])
    loads = np.array([load for _, _, load in members])
    levels = np.array([driven_level(model.cell, output, case) for case in cases])
    pull_volts = vdd * (1 - levels)
    circuit = Circuit(batch)
    circuit.add_instance("x", model, {port: port for port in model.ports})
    circuit.add_capacitor(output, "0", loads)
    circuit.add_resistor(output, "pull", pull)
    circuit.add_source("pull", np.zeros((batch, 1)), pull_volts[:, None])
    add_input_sources(circuit, model, cases, ramp, vdd)
    guesses = []
    for case, level, rail in zip(cases, levels, pull_volts):
        before = {**case.state, case.pin: 0 if case.input_rising else 1}
        guess = initial_guess(model, before, vdd, {output: level})
        guess["pull"] = rail
        guesses.append([guess.get(node, vdd / 2) for node in circuit.nodes])
    initial = solve_dc(circuit, np.array(guesses))
    stop = ramp + DISABLE_TAIL + PULL_SPANS * pull * loads
    result = transient(circuit, initial, vdd, stop=stop, watch=[], record=True)
    column = result.nodes.index(output)
    delay = np.zeros(batch)
    transition = np.zeros(batch)
    for number, case in enumerate(cases):
        count = result.counts[number]
        times = result.times[number, :count]
        volts = result.volts[number, :count]
        current = cell_pin_current(model, result.nodes, times, volts, output)
        try:
            end = disable_end(times, current)
            transition[number] = pulled_edge(times, volts[:, column], volts[0, column],
                                             pull_volts[number], thresholds, levels[number] == 0)
        except (ThreeStateError, SolverError) as error:
            raise ThreeStateError(f"{model.cell} {case.pin} with {case.state}, slew "
                                  f"{members[number][1] * 1e12:.4g} ps, load "
                                  f"{loads[number] * 1e15:.4g} fF: {error}") from None
        delay[number] = end - input_crossing(thresholds, case.input_rising, ramp[number])
    return delay, transition, levels == 0


def measure(model, output, members, thresholds, pull=None):
    """delay, transition and rise-table flag of members that share one kind"""
    kinds = {kind(model.cell, output, case) for case, _, _ in members}
    if len(kinds) != 1:
        raise ThreeStateError(f"{model.cell}: one run takes members of one kind, not "
                              f"{', '.join(sorted(kinds))}")
    found = kinds.pop()
    if found == ENABLE:
        return measure_enable(model, output, members, thresholds)
    if found == DISABLE:
        return measure_disable(model, output, members, thresholds, pull)
    raise ThreeStateError(f"{model.cell}: combinational members are timed by measure_members")


def output_capacitance(model, output):
    """capacitance of a three-state output with its driver off: the largest charge that a ramp
    of the output over its swing draws through the pin, among the levels of the other inputs,
    divided by the swing. The charge is taken from a run, not from the settled port charge,
    because an input that keeps its device on lets the output charge an inner node of the
    stack through that device."""
    off = off_levels(model.cell, output)
    if not off:
        raise ThreeStateError(f"{model.cell}: {output} is not a three-state output")
    vdd = model.vdd
    others = [pin for pin in model.inputs if pin not in off]
    states = [{**dict(zip(others, (int(value) for value in values))), **off}
              for values in np.ndindex(*(2,) * len(others))]
    circuit = Circuit(len(states))
    circuit.add_instance("x", model, {port: port for port in model.ports})
    for pin in model.inputs:
        level = np.array([vdd * state[pin] for state in states])
        circuit.add_source(pin, np.zeros((len(states), 1)), level[:, None])
    circuit.add_source(output, [0.0, OUTPUT_RAMP], [0.0, vdd])
    guesses = []
    for state in states:
        guess = initial_guess(model, state, vdd, {output: 0})
        guesses.append([guess.get(node, vdd / 2) for node in circuit.nodes])
    initial = solve_dc(circuit, np.array(guesses))
    result = transient(circuit, initial, vdd, stop=OUTPUT_RAMP + OUTPUT_SETTLE, record=False)
    return float(result.charges[:, circuit.nodes.index(output)].max()) / vdd
