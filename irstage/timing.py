from dataclasses import dataclass

import numpy as np

from irstage import logic
from irstage.solver import Circuit, SolverError, crossing, solve_dc, transient


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 20.0
    slew_upper_rise: float = 80.0
    slew_lower_fall: float = 20.0
    slew_upper_fall: float = 80.0
    derate: float = 1.0

    @classmethod
    def from_header(cls, values):
        return cls(values["input_threshold_pct_rise"], values["input_threshold_pct_fall"],
                   values["output_threshold_pct_rise"], values["output_threshold_pct_fall"],
                   values["slew_lower_threshold_pct_rise"], values["slew_upper_threshold_pct_rise"],
                   values["slew_lower_threshold_pct_fall"], values["slew_upper_threshold_pct_fall"],
                   values["slew_derate_from_library"])

    def ramp_time(self, slew, rising):
        lower, upper = ((self.slew_lower_rise, self.slew_upper_rise) if rising
                        else (self.slew_lower_fall, self.slew_upper_fall))
        return slew * self.derate / ((upper - lower) / 100.0)


@dataclass
class Edge:
    delay: np.ndarray
    transition: np.ndarray
    output_rising: bool


def initial_guess(model, state, vdd, output_levels):
    guess = {}
    for pin in model.inputs:
        guess[pin] = vdd * state.get(pin, 0)
    for pin in model.outputs:
        guess[pin] = vdd * output_levels[pin]
    for port in model.inner:
        guess[port] = vdd / 2
    return guess


def ramp_source(start, end, ramp):
    times = np.stack([np.zeros_like(ramp), ramp], axis=1)
    volts = np.stack([np.full_like(ramp, start), np.full_like(ramp, end)], axis=1)
    return times, volts


def input_crossing(thresholds, input_rising, ramp):
    """time of the input threshold on a rail-to-rail ramp that starts at zero"""
    threshold = thresholds.input_rise if input_rising else thresholds.input_fall
    return (threshold / 100.0 if input_rising else 1.0 - threshold / 100.0) * ramp


def edge_levels(vdd, thresholds, rising):
    """output threshold, lower and upper slew threshold of an edge, in volts"""
    threshold = thresholds.output_rise if rising else thresholds.output_fall
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if rising
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    return tuple(vdd * share / 100.0 for share in (threshold, lower, upper))


def every_level(vdd, thresholds):
    """the levels of both edges, each once"""
    return sorted(set(edge_levels(vdd, thresholds, True) + edge_levels(vdd, thresholds, False)))


def edge_of(passes, vdd, thresholds, rising, start):
    """delay of the output threshold after start, and transition between the slew thresholds;
    passes gives the last time through a level in a direction"""
    threshold, lower, upper = edge_levels(vdd, thresholds, rising)
    delay = passes(threshold, rising) - start
    low = passes(lower, rising)
    high = passes(upper, rising)
    return delay, abs(high - low) / thresholds.derate


def output_edge(times, volts, vdd, thresholds, rising, start):
    """delay and transition of a waveform"""
    return edge_of(lambda level, rising_: crossing(times, volts, level, rising_), vdd, thresholds,
                   rising, start)


def gathered_edge(result, member, node, vdd, thresholds, rising, start):
    """delay and transition of a node from the crossings that a run gathered"""
    return edge_of(lambda level, rising_: result.crossing(member, node, level, rising_), vdd,
                   thresholds, rising, start)


def measure(times, volts, vdd, thresholds, input_rising, output_rising, ramp):
    """delay from the input threshold and transition between the slew thresholds"""
    return output_edge(times, volts, vdd, thresholds, output_rising,
                       input_crossing(thresholds, input_rising, ramp))


@dataclass(frozen=True)
class Case:
    pin: str
    state: dict
    input_rising: bool


def add_input_sources(circuit, model, cases, ramp, vdd):
    """each input of the cell a source: the case's pin ramped rail to rail over its ramp time,
    the others held at their side state"""
    batch = len(cases)
    for pin in model.inputs:
        start = np.zeros(batch)
        end = np.zeros(batch)
        for number, case in enumerate(cases):
            if pin == case.pin:
                start[number], end[number] = (0.0, vdd) if case.input_rising else (vdd, 0.0)
            elif pin in case.state:
                start[number] = end[number] = vdd * case.state[pin]
            else:
                raise SolverError(f"{model.cell}: case for {case.pin} leaves {pin} unset")
        times, volts = ramp_source(start, end, ramp)
        circuit.add_source(pin, times, volts)


def measure_members(model, output, members, thresholds, starts=None):
    """delay, transition and output edge of each (case, slew, load), solved as one batch;
    starts, when given, is each member's output level (0 or 1) before its edge, at which the
    output is held for the dc solution alone, as an enable edge starts a three-state output
    at the rail opposite its driven level"""
    vdd = model.vdd
    expression = logic.function(model.cell, output)
    batch = len(members)
    load_values = np.array([member[2] for member in members])
    ramp = np.array([thresholds.ramp_time(slew, case.input_rising) for case, slew, _ in members])

    circuit = Circuit(batch)
    circuit.add_instance("x", model, {port: port for port in model.ports})
    circuit.add_capacitor(output, "0", load_values)
    add_input_sources(circuit, model, [case for case, _, _ in members], ramp, vdd)
    guesses = []
    rising_outputs = []
    for number, (case, _, _) in enumerate(members):
        if starts is None:
            before = logic.evaluate(expression, {**case.state,
                                                 case.pin: 0 if case.input_rising else 1})
            after = logic.evaluate(expression, {**case.state,
                                                case.pin: 1 if case.input_rising else 0})
            if before == after:
                raise SolverError(f"{model.cell}: {case.pin} does not switch {output} with "
                                  f"{case.state}")
        else:
            before, after = starts[number], 1 - starts[number]
        rising_outputs.append(after > before)
        guess = initial_guess(model, {**case.state, case.pin: 0 if case.input_rising else 1}, vdd,
                              {output: before})
        guesses.append([guess.get(node, vdd / 2) for node in circuit.nodes])
    held = None if starts is None else {output: vdd * np.asarray(starts, dtype=float)}
    initial = solve_dc(circuit, np.array(guesses), held=held)
    result = transient(circuit, initial, vdd, watch=[output], record=False,
                       levels=[(output, level) for level in every_level(vdd, thresholds)])

    delay = np.zeros(batch)
    transition = np.zeros(batch)
    for number, (case, _, _) in enumerate(members):
        start = input_crossing(thresholds, case.input_rising, ramp[number])
        delay[number], transition[number] = gathered_edge(result, number, output, vdd,
                                                          thresholds, rising_outputs[number],
                                                          start)
    return delay, transition, np.array(rising_outputs), result


def measure_edges(model, output, cases, slews, loads, thresholds):
    """input edges with the side inputs held, every case over every slew and load pair,
    solved as one batch"""
    members = [(case, slew, load) for case in cases for slew in slews for load in loads]
    delay, transition, rising, result = measure_members(model, output, members, thresholds)
    shape = (len(cases), len(slews), len(loads))
    edges = []
    for number, case in enumerate(cases):
        first = number * len(slews) * len(loads)
        edges.append(Edge(delay.reshape(shape)[number], transition.reshape(shape)[number],
                          bool(rising[first])))
    return edges, result


def pin_charge(model, pin, state, vdd):
    """charge into an input pin over its full swing, the other nodes settled at both ends"""
    levels = []
    for level in (0, 1):
        circuit = Circuit(1)
        circuit.add_instance("x", model, {port: port for port in model.ports})
        for name, value in {**state, pin: level}.items():
            circuit.add_source(name, np.zeros((1, 1)), np.full((1, 1), vdd * value))
        outputs = {output: logic.evaluate(logic.function(model.cell, output), {**state, pin: level})
                   for output in model.outputs}
        guess = initial_guess(model, {**state, pin: level}, vdd, outputs)
        vector = np.array([[guess.get(node, vdd / 2) for node in circuit.nodes]])
        volts = solve_dc(circuit, vector)
        _, _, charge, _ = circuit.evaluate(volts, np.arange(1))
        levels.append(charge[0, circuit.nodes.index(pin)])
    return levels[1] - levels[0]
