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


def ramp_source(start, end, ramp, offset=0.0):
    times = np.stack([np.zeros_like(ramp), np.full_like(ramp, offset), offset + ramp], axis=1)
    volts = np.stack([np.full_like(ramp, start), np.full_like(ramp, start), np.full_like(ramp, end)],
                     axis=1)
    return times, volts


def measure_edge(model, output, pin, state, input_rising, slews, loads, thresholds):
    """one input edge with the side inputs held, over every slew and load pair"""
    vdd = model.vdd
    pairs = [(slew, load) for slew in slews for load in loads]
    batch = len(pairs)
    slew_values = np.array([p[0] for p in pairs])
    load_values = np.array([p[1] for p in pairs])
    expression = logic.function(model.cell, output)
    before = logic.evaluate(expression, {**state, pin: 0 if input_rising else 1})
    after = logic.evaluate(expression, {**state, pin: 1 if input_rising else 0})
    if before == after:
        raise SolverError(f"{model.cell}: {pin} does not switch {output} with {state}")
    output_rising = after > before

    circuit = Circuit(batch)
    circuit.add_instance("x", model, {port: port for port in model.ports})
    circuit.add_capacitor(output, "0", load_values)
    ramp = thresholds.ramp_time(slew_values, input_rising)
    start, end = (0.0, vdd) if input_rising else (vdd, 0.0)
    times, volts = ramp_source(start, end, ramp)
    circuit.add_source(pin, times, volts)
    for side, level in state.items():
        circuit.add_source(side, np.zeros((batch, 1)), np.full((batch, 1), vdd * level))

    guess = initial_guess(model, {**state, pin: 0 if input_rising else 1}, vdd, {output: before})
    vector = np.array([[guess.get(node, vdd / 2) for node in circuit.nodes]] * batch)
    initial = solve_dc(circuit, vector)
    result = transient(circuit, initial, vdd)

    threshold_in = thresholds.input_rise if input_rising else thresholds.input_fall
    fraction = threshold_in / 100.0 if input_rising else 1.0 - threshold_in / 100.0
    input_time = fraction * ramp
    threshold_out = thresholds.output_rise if output_rising else thresholds.output_fall
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if output_rising
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    delay = np.zeros(batch)
    transition = np.zeros(batch)
    for member in range(batch):
        t, v = result.waveform(member, output)
        delay[member] = crossing(t, v, vdd * threshold_out / 100.0, output_rising) - input_time[member]
        low_time = crossing(t, v, vdd * lower / 100.0, output_rising)
        high_time = crossing(t, v, vdd * upper / 100.0, output_rising)
        transition[member] = abs(high_time - low_time) / thresholds.derate
    shape = (len(slews), len(loads))
    return Edge(delay.reshape(shape), transition.reshape(shape), output_rising), result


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
