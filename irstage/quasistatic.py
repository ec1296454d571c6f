import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irstage import cells, logic, spec
from irstage.ngspice import GMIN, Chunk, cell_instance, fill, node, number, run_chunks, template
from irstage.solver import Circuit, solve_dc
from irstage.timing import initial_guess

BAND = 0.15          # least volts either side of the switching point
STEP = 0.002         # volts between swept input samples
# the output is held at half the supply, a current sample, and once between samples
HELD = (0.5, 0.5 - 0.3 / 16)


@dataclass
class Transfer:
    """output current of a cell with its output held, over one input swept through its
    switching point, from the model and from ngspice"""
    pin: str
    state: dict
    output: str
    held: float
    volts: np.ndarray
    model: np.ndarray
    spice: np.ndarray
    switching: float

    def referred(self):
        """current error over the model's slope in input voltage"""
        slope = np.gradient(self.model, self.volts)
        if np.any(slope == 0):
            raise ValueError(f"{self.pin}: the model's output current is flat in the input")
        return (self.model - self.spice) / slope


def output_current(cell_model, pin, state, output, volts, held):
    """current into the output from the model at each input voltage, inner ports settled"""
    vdd = cell_model.vdd
    count = len(volts)
    circuit = Circuit(count)
    circuit.add_instance("x", cell_model, {port: port for port in cell_model.ports})
    for name in cell_model.inputs:
        level = np.asarray(volts) if name == pin else np.full(count, vdd * state[name])
        circuit.add_source(name, np.zeros((count, 1)), level[:, None])
    for name in cell_model.outputs:
        circuit.add_source(name, np.zeros((count, 1)), np.full((count, 1), held))
    guess = initial_guess(cell_model, {**state, pin: 0}, vdd,
                          {name: 0.5 for name in cell_model.outputs})
    start = np.array([[guess.get(name, vdd / 2) for name in circuit.nodes]] * count)
    settled = solve_dc(circuit, start)
    current, _, _, _ = circuit.evaluate(settled, np.arange(count))
    return current[:, circuit.nodes.index(output)]


def transfer_chunk(cell, corner, cases, name):
    """cases: (pin, state, output, held, start, stop) each; one .dc sweep per case"""
    pins, sources = cell_instance(cell, corner.vdd)
    sources += [f"v_{pin.lower()} {node(pin)} 0 dc 0" for pin in cell.inputs + cell.outputs]
    lines = []
    outputs = {}
    for number_, (pin, state, output, held, start, stop) in enumerate(cases):
        for other in cell.inputs:
            if other != pin:
                lines.append(f"alter v_{other.lower()} dc = {number(corner.vdd * state[other])}")
        for other in cell.outputs:
            lines.append(f"alter v_{other.lower()} dc = {number(held)}")
        lines.append(f"dc v_{pin.lower()} {number(start)} {number(stop)} {number(STEP)}")
        lines.append(f"wrdata transfer{number_}.txt i(v_{output.lower()})")
        lines.append("destroy all")
        outputs[f"transfer{number_}.txt"] = (round((stop - start) / STEP) + 1, 2)
    deck = fill(template("transfer.sp"), cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(GMIN), netlist=Path(cell.path).resolve(), pins=pins,
                sources="\n".join(sources), cases="\n".join(lines))
    return Chunk(name, deck, outputs)


def switching_point(volts, current):
    """input voltage at which the output current changes sign, by linear interpolation"""
    sign = np.sign(current)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(changes) != 1:
        raise ValueError(f"output current changes sign {len(changes)} times over the sweep")
    k = changes[0]
    return volts[k] - current[k] * (volts[k + 1] - volts[k]) / (current[k + 1] - current[k])


def transfers(cell_model, cases, run_dir, netlist=None, jobs=None):
    """each (pin, state, output, held, band): a sweep from rail to rail finds the switching
    point in ngspice, and a fine sweep of the band either side of it is compared with the
    model"""
    corner = spec.corner(cell_model.corner)
    vdd = cell_model.vdd
    netlist = Path(netlist) if netlist else spec.netlist_path(cell_model.cell)
    cell = cells.read_cell(netlist, cell_model.cell)

    for pin, _, _, _, band in cases:
        if band < BAND:
            raise ValueError(f"{pin}: a band of {band * 1e3:.0f} mV is under {BAND * 1e3:.0f} mV")
    whole = [(pin, state, output, held, 0.0, vdd) for pin, state, output, held, _ in cases]
    chunk = transfer_chunk(cell, corner, whole, f"{cell.name}.rail")
    found = run_chunks([chunk], run_dir, jobs)[chunk.name]
    points = []
    for number_, (pin, state, output, held, band) in enumerate(cases):
        table = found[f"transfer{number_}.txt"]
        middle = switching_point(table[:, 0], -table[:, 1])
        start = STEP * np.floor(max(middle - band, 0.0) / STEP)
        stop = STEP * np.ceil(min(middle + band, vdd) / STEP)
        points.append((pin, state, output, held, start, stop, middle))

    chunk = transfer_chunk(cell, corner, [p[:6] for p in points], f"{cell.name}.band")
    found = run_chunks([chunk], run_dir, jobs)[chunk.name]
    results = []
    for number_, (pin, state, output, held, _, _, middle) in enumerate(points):
        table = found[f"transfer{number_}.txt"]
        volts = table[:, 0]
        spice = -table[:, 1]
        model = output_current(cell_model, pin, state, output, volts, held)
        results.append(Transfer(pin, state, output, held, volts, model, spice, middle))
    return results


def rate(vdd, thresholds, slew, rising):
    return vdd / thresholds.ramp_time(slew, rising)


def bound(vdd, thresholds, slew, rising, delay, percent, floor):
    """input voltage that the stage bound allows on a ramp of the given slew: the larger of
    the floor and the share of the delay, at the ramp's rate"""
    return max(floor, percent / 100 * abs(delay)) * rate(vdd, thresholds, slew, rising)


def worst(transfer):
    """largest error referred to the input, and the input voltage where it lies"""
    errors = transfer.referred()
    k = int(np.argmax(np.abs(errors)))
    return float(errors[k]), float(transfer.volts[k])


def switching_cases(cell_model):
    cases = []
    for output in cell_model.outputs:
        expression = logic.function(cell_model.cell, output)
        # a pin missing from the function, such as a three-state enable, has no transfer
        missing = [pin for pin in cell_model.inputs if not re.search(rf"\b{pin}\b", expression)]
        if missing:
            raise ValueError(f"{cell_model.cell}: {', '.join(missing)} not in the function of "
                             f"{output}")
        for pin in cell_model.inputs:
            for state, _ in logic.side_states(cell_model.cell, cell_model.inputs, output, pin):
                cases.append((pin, state, output))
    return cases
