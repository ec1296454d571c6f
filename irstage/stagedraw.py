import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

from irstage import index, library, logic, stage

GATE_SEED = 8801
DEVELOPMENT_SEED = 4409
# every drawn slew and load stays this far from each index point, each midpoint that
# refinement may add and each value of the development cases
MARGIN = 0.02
OFFSET_PS = 60.0
TRIES = 200

# per driver: the net of its wired cases and the receivers at the far end
WIRED = {
    "sky130_fd_sc_hd__inv_4": ("ladder", [("sky130_fd_sc_hd__nand2_1", "B"),
                                          ("sky130_fd_sc_hd__mux2i_1", "S")]),
    "sky130_fd_sc_hd__nand2_1": ("pi", [("sky130_fd_sc_hd__inv_4", "A")]),
    "sky130_fd_sc_hd__nor3_1": ("ladder", [("sky130_fd_sc_hd__a22oi_1", "B2"),
                                           ("sky130_fd_sc_hd__nand2_1", "A")]),
    "sky130_fd_sc_hd__a22oi_1": ("pi", [("sky130_fd_sc_hd__nor3_1", "C")]),
    "sky130_fd_sc_hd__mux2i_1": ("ladder", [("sky130_fd_sc_hd__einvp_1", "A"),
                                            ("sky130_fd_sc_hd__a22oi_1", "A1")]),
    "sky130_fd_sc_hd__einvp_1": ("pi", [("sky130_fd_sc_hd__mux2i_1", "A0"),
                                        ("sky130_fd_sc_hd__inv_4", "A")]),
}

# two inputs switching: (pin, edge) pairs, the side levels, and how many offsets to draw
PAIRS = {
    "sky130_fd_sc_hd__nand2_1": [((("A", "rise"), ("B", "rise")), {}, 3),
                                 ((("A", "fall"), ("B", "fall")), {}, 3)],
    "sky130_fd_sc_hd__a22oi_1": [((("A1", "rise"), ("A2", "rise")), {"B1": 0, "B2": 1}, 3),
                                 ((("A1", "fall"), ("A2", "fall")), {"B1": 1, "B2": 0}, 3),
                                 ((("A1", "rise"), ("B1", "rise")), {"A2": 1, "B2": 1}, 3),
                                 ((("A1", "fall"), ("B1", "fall")), {"A2": 1, "B2": 1}, 3)],
}
# values that tests/test_stage.py timed against ngspice while the solver was developed: its
# stacked-input points and, on every index, a tenth of the way into each outermost cell and
# 1.07 times the middle
DEVELOPED_SLEWS = (23e-12, 230e-12, 700e-12)
DEVELOPED_LOADS = (2.4e-15, 17e-15, 40e-15)
DEVELOPED_OFFSET_PS = 1.0

# the development draw, made before the gate, drew fewer offsets of each pair
DEVELOPMENT_COUNTS = {"sky130_fd_sc_hd__nand2_1": (2, 3), "sky130_fd_sc_hd__a22oi_1": (1, 1, 1, 1)}

# the second part: every pair of inputs of the two-input cells, and offsets near zero in the
# corners, as the review of the first part asked
MORE_PAIRS = {
    "sky130_fd_sc_hd__nand2_1": [("A", "B")],
    "sky130_fd_sc_hd__a22oi_1": [("A1", "A2"), ("B1", "B2"), ("A1", "B1"), ("A1", "B2"),
                                 ("A2", "B1"), ("A2", "B2")],
}
NEAR_ZERO_PS = 5.0

# single-input cases on the net beyond those that the corner cases leave uncovered
EXTRA_WIRED = {"sky130_fd_sc_hd__nor3_1": 1, "sky130_fd_sc_hd__mux2i_1": 1}


class DrawError(Exception):
    pass


def developed(grid):
    def inward(outer, inner):
        return outer * (inner / outer) ** 0.1
    return [inward(grid[0], grid[1]), inward(grid[-1], grid[-2]),
            1.07 * np.sqrt(grid[0] * grid[-1])]


def away(value, avoid):
    return all(abs(value / other - 1) > MARGIN for other in avoid if other > 0)


def with_midpoints(grid):
    grid = np.asarray(grid)
    return list(grid) + list((grid[1:] + grid[:-1]) / 2)


def log_uniform(rng, low, high):
    return float(np.exp(rng.uniform(np.log(low), np.log(high))))


def draw_value(rng, low, high, avoid):
    for _ in range(TRIES):
        value = log_uniform(rng, low, high)
        if away(value, avoid):
            return value
    raise DrawError(f"no value between {low:g} and {high:g} clear of the points to avoid")


def inside_outer_cell(rng, grid, upper, avoid):
    """a point inside the lowest or the highest cell of the grid"""
    low, high = (grid[0], grid[1]) if not upper else (grid[-2], grid[-1])
    inner_low = low * (high / low) ** 0.1
    inner_high = low * (high / low) ** 0.9
    return draw_value(rng, inner_low, inner_high, avoid)


def sensitising(rng, cell, inputs, output, pin):
    states = logic.enabled_side_states(cell, inputs, output, pin)
    if not states:
        raise DrawError(f"{cell}: {pin} switches no output")
    state, _ = states[rng.integers(len(states))]
    return state


def case_text(case):
    lines = ["[[case]]", f'name = "{case["name"]}"', f'corner = "{case["corner"]}"',
             f'driver = "{case["driver"]}"']
    if case["side"]:
        lines.append("side = { " + ", ".join(f"{pin} = {level}"
                                             for pin, level in case["side"].items()) + " }")
    lines.append(f'load_ff = {case["load_ff"]:.4f}')
    lines.append("input = [" + ",\n         ".join(
        f'{{ pin = "{pin}", edge = "{edge}", slew_ps = {slew:.3f}, offset_ps = {offset:.3f} }}'
        for pin, edge, slew, offset in case["input"]) + "]")
    net = case["net"]
    if net["kind"] == "none":
        lines.append('net = { kind = "none" }')
    elif net["kind"] == "pi":
        lines.append(f'net = {{ kind = "pi", c1_ff = {net["c1_ff"]:.4f}, '
                     f'r_ohm = {net["r_ohm"]:.2f}, c2_ff = {net["c2_ff"]:.4f} }}')
    else:
        lines.append(f'net = {{ kind = "ladder", r_ohm = {net["r_ohm"]:.2f}, '
                     f'c_ff = {net["c_ff"]:.4f}, sections = {net["sections"]} }}')
    if case["receiver"]:
        entries = []
        for cell, pin, side, load in case["receiver"]:
            levels = ", ".join(f"{name} = {level}" for name, level in side.items())
            entries.append(f'{{ cell = "{cell}", pin = "{pin}", side = {{ {levels} }}, '
                           f'load_ff = {load:.4f} }}')
        lines.append("receiver = [" + ",\n            ".join(entries) + "]")
    return "\n".join(lines)


def entry(name, driver, inputs, side, net, load, receivers):
    return {"name": name, "corner": "tt", "driver": driver, "side": side, "load_ff": load * 1e15,
            "input": inputs, "net": net, "receiver": receivers}


class Draw:
    """values of one set of cases, each clear of the index and of the values to avoid"""

    def __init__(self, seed, models, thresholds, avoid=(), prefix="gate", first=1):
        self.rng = np.random.default_rng(seed)
        self.models = models
        self.thresholds = thresholds
        self.slew_grid = list(index.slews())
        self.load_grids = {}
        self.pin_caps = {}
        self.avoid_slews = (with_midpoints(self.slew_grid) + developed(self.slew_grid)
                            + list(DEVELOPED_SLEWS))
        self.avoid_loads = list(DEVELOPED_LOADS)
        self.avoid_offsets = []
        for case in avoid:
            self.avoid_slews += [entry.slew for entry in case.inputs]
            self.avoid_offsets += [entry.offset * 1e12 for entry in case.inputs[1:]]
            self.avoid_loads.append(self.total(case))
        self.prefix = prefix
        self.first = first
        self.cases = []

    def total(self, case):
        """capacitance that a case hangs on its driver, pin capacitances included"""
        return (case.load + case.net.capacitance()
                + sum(self.pin_cap(receiver.cell, receiver.pin) for receiver in case.receivers))

    def offset(self, largest=OFFSET_PS):
        for _ in range(TRIES):
            value = self.rng.uniform(-largest, largest)
            if all(abs(value - other) > DEVELOPED_OFFSET_PS for other in self.avoid_offsets):
                return value
        raise DrawError("no offset clear of the development cases")

    def load_grid(self, cell):
        if cell not in self.load_grids:
            largest = library.largest_load(self.models[cell], self.thresholds)
            self.load_grids[cell] = list(index.loads(largest))
            self.avoid_loads += developed(self.load_grids[cell])
        return self.load_grids[cell]

    def pin_cap(self, cell, pin):
        if (cell, pin) not in self.pin_caps:
            self.pin_caps[(cell, pin)] = library.pin_capacitance(self.models[cell], pin)
        return self.pin_caps[(cell, pin)]

    def slew(self, corner=None):
        if corner is None:
            return draw_value(self.rng, self.slew_grid[0], self.slew_grid[-1], self.avoid_slews)
        return inside_outer_cell(self.rng, self.slew_grid, corner, self.avoid_slews)

    def total_load(self, cell, corner=None, least=0.0):
        grid = self.load_grid(cell)
        avoid = with_midpoints(grid) + self.avoid_loads
        if corner is None:
            return draw_value(self.rng, max(grid[0], 1.2 * least), grid[-1], avoid)
        return inside_outer_cell(self.rng, grid, corner, avoid)

    def add(self, driver, inputs, side, net, load, receivers):
        self.cases.append(entry(f"{self.prefix}{len(self.cases) + self.first:02d}", driver,
                                inputs, side, net, load, receivers))

    def corners(self, driver, combos):
        """one case inside each outermost index cell, on no net, the pin and edge in turn"""
        for k, (slow, heavy) in enumerate(((False, False), (False, True), (True, False),
                                           (True, True))):
            pin, edge = combos[k % len(combos)]
            model = self.models[driver]
            side = sensitising(self.rng, driver, model.inputs, model.outputs[0], pin)
            inputs = [(pin, edge, self.slew(slow) * 1e12, 0.0)]
            load = self.total_load(driver, heavy)
            self.add(driver, inputs, side, {"kind": "none"}, load, [])

    def wired(self, driver, inputs, side):
        kind, receivers = WIRED[driver]
        drawn = []
        caps = 0.0
        for cell, pin in receivers:
            model = self.models[cell]
            state = sensitising(self.rng, cell, model.inputs, model.outputs[0], pin)
            caps += self.pin_cap(cell, pin)
            drawn.append((cell, pin, state, log_uniform(self.rng, 1e-15, 20e-15) * 1e15))
        total = self.total_load(driver, least=caps)
        wire = (total - caps) * self.rng.uniform(0.3, 0.9)
        load = total - caps - wire
        if kind == "pi":
            near = wire * self.rng.uniform(0.2, 0.6)
            net = {"kind": "pi", "c1_ff": near * 1e15, "r_ohm": log_uniform(self.rng, 50, 1000),
                   "c2_ff": (wire - near) * 1e15}
        else:
            net = {"kind": "ladder", "r_ohm": log_uniform(self.rng, 100, 2000),
                   "c_ff": wire * 1e15, "sections": int(self.rng.integers(3, 7))}
        self.add(driver, inputs, side, net, load, drawn)


def draw(seed, models, thresholds, avoid=(), prefix="gate", first=1, development=False):
    """the committed stage cases: every cell with every input pin on both edges, inside the
    four outermost index cells on no net, and on its wired net with receivers, and two inputs
    switching at drawn offsets"""
    found = Draw(seed, models, thresholds, avoid, prefix, first)
    for driver in WIRED:
        model = found.models[driver]
        # a three-state enable switches no logic value; its arcs come with the einvp_1 Liberty
        combos = [(pin, edge) for pin in model.inputs for edge in ("rise", "fall")
                  if logic.enabled_side_states(driver, model.inputs, model.outputs[0], pin)]
        found.corners(driver, combos)
        left = combos[4:] if len(combos) > 4 else combos[::-1][:2]
        left += [combos[k] for k in found.rng.choice(len(combos), EXTRA_WIRED.get(driver, 0),
                                                     replace=False)]
        for pin, edge in left:
            side = sensitising(found.rng, driver, model.inputs, model.outputs[0], pin)
            found.wired(driver, [(pin, edge, found.slew() * 1e12, 0.0)], side)
        for number_, (pair, side, count) in enumerate(PAIRS.get(driver, [])):
            if development:
                count = DEVELOPMENT_COUNTS[driver][number_]
            for _ in range(count):
                offset = found.offset()
                inputs = [(pair[0][0], pair[0][1], found.slew() * 1e12, 0.0),
                          (pair[1][0], pair[1][1], found.slew() * 1e12, offset)]
                found.wired(driver, inputs, dict(side))
    return found


def switching_states(cell, inputs, output, pins, rising):
    """side states in which the pins switching together on one edge switch the output"""
    others = [pin for pin in inputs if pin not in pins]
    expression = logic.function(cell, output)
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if logic.disabled(cell, output, state):
            continue
        before = logic.evaluate(expression, {**state, **{pin: 0 if rising else 1 for pin in pins}})
        after = logic.evaluate(expression, {**state, **{pin: 1 if rising else 0 for pin in pins}})
        if before != after:
            found.append(state)
    return found


def draw_more(seed, models, thresholds, avoid=(), prefix="gate", first=1):
    """the second part of the committed cases: each outermost index cell on the edge that the
    first part did not put there, every pair of inputs of nand2_1 and a22oi_1 on the wired net
    at three offsets, and pairs at offsets near zero inside the outermost cells"""
    found = Draw(seed, models, thresholds, avoid, prefix, first)
    outer = ((False, False), (False, True), (True, False), (True, True))
    for driver in WIRED:
        model = found.models[driver]
        output = model.outputs[0]
        combos = [(pin, edge) for pin in model.inputs for edge in ("rise", "fall")
                  if logic.enabled_side_states(driver, model.inputs, output, pin)]
        pins = list(dict.fromkeys(pin for pin, _ in combos))
        for k, (slow, heavy) in enumerate(outer):
            _, edge = combos[k % len(combos)]
            pin = pins[(k + 1) % len(pins)]
            edge = "fall" if edge == "rise" else "rise"
            side = sensitising(found.rng, driver, model.inputs, output, pin)
            load = found.total_load(driver, heavy)
            found.add(driver, [(pin, edge, found.slew(slow) * 1e12, 0.0)], side,
                      {"kind": "none"}, load, [])
    for driver, pairs in MORE_PAIRS.items():
        model = found.models[driver]
        output = model.outputs[0]
        drawn = {tuple(pin for pin, _ in pair) for pair, _, _ in PAIRS.get(driver, [])}
        for number_, pair in enumerate(pair for pair in pairs if pair not in drawn):
            for k in range(3):
                edge = ("rise", "fall")[(number_ + k) % 2]
                states = switching_states(driver, model.inputs, output, pair, edge == "rise")
                side = states[found.rng.integers(len(states))]
                inputs = [(pair[0], edge, found.slew() * 1e12, 0.0),
                          (pair[1], edge, found.slew() * 1e12, found.offset())]
                found.wired(driver, inputs, side)
        for k, (slow, heavy) in enumerate(outer):
            pair = pairs[int(found.rng.integers(len(pairs)))]
            edge = ("rise", "fall")[k % 2]
            states = switching_states(driver, model.inputs, output, pair, edge == "rise")
            side = states[found.rng.integers(len(states))]
            inputs = [(pair[0], edge, found.slew(slow) * 1e12, 0.0),
                      (pair[1], edge, found.slew(slow) * 1e12, found.offset(NEAR_ZERO_PS))]
            found.add(driver, inputs, side, {"kind": "none"}, found.total_load(driver, heavy), [])
    return found


# light loads at middle slews: each input on each edge at three slews, the smallest index load
# and a load inside the lightest index cell of every cell, and each pair of the two-input cells
LIGHT_SLEWS = (36.0, 150.0, 500.0)
LIGHT_LOADS = (0.6, 0.5, 0.6)
LIGHT_PAIR_SLEW = 120.0
LIGHT_PAIR_OFFSET = 25.0
LIGHT_PAIR_LOAD = 0.6
# the misses first reported against the tt models of commit ae278c8, as they were run
LIGHT_REPORTED = [
    ("sky130_fd_sc_hd__a22oi_1", [("A1", "rise", 167.2, 0.0)], {"A2": 1, "B1": 0, "B2": 1}, 0.5),
    ("sky130_fd_sc_hd__a22oi_1", [("A1", "rise", 140.0, 0.0)], {"A2": 1, "B1": 0, "B2": 1}, 0.62),
    ("sky130_fd_sc_hd__mux2i_1", [("A1", "rise", 167.2, 0.0)], {"A0": 0, "S": 1}, 0.5),
    ("sky130_fd_sc_hd__a22oi_1", [("B1", "fall", 120.0, 0.0), ("B2", "fall", 120.0, -20.0)],
     {"A1": 0, "A2": 1}, 0.8),
]


def light(seed, prefix="light"):
    """single edges and pairs at middle slews into the lightest loads; the seed draws only the
    side states"""
    rng = np.random.default_rng(seed)
    cases = []

    def add(driver, inputs, side, load):
        cases.append(entry(f"{prefix}{len(cases) + 1:02d}", driver, inputs, side,
                           {"kind": "none"}, load * 1e-15, []))

    for driver, inputs, side, load in LIGHT_REPORTED:
        add(driver, inputs, side, load)
    for driver in WIRED:
        inputs = stage._inputs_of(driver)
        output = list(logic.FUNCTIONS[driver])[0]
        combos = [(pin, edge) for pin in inputs for edge in ("rise", "fall")
                  if logic.enabled_side_states(driver, inputs, output, pin)]
        for pin, edge in combos:
            for slew, load in zip(LIGHT_SLEWS, LIGHT_LOADS):
                add(driver, [(pin, edge, slew, 0.0)], sensitising(rng, driver, inputs, output, pin),
                    load)
    for driver, pairs in MORE_PAIRS.items():
        inputs = stage._inputs_of(driver)
        output = list(logic.FUNCTIONS[driver])[0]
        for number_, pair in enumerate(pairs):
            for edge in ("rise", "fall"):
                states = switching_states(driver, inputs, output, pair, edge == "rise")
                side = states[rng.integers(len(states))]
                offset = LIGHT_PAIR_OFFSET if number_ % 2 == 0 else -LIGHT_PAIR_OFFSET
                add(driver, [(pair[0], edge, LIGHT_PAIR_SLEW, 0.0),
                             (pair[1], edge, LIGHT_PAIR_SLEW, offset)], side, LIGHT_PAIR_LOAD)
    return cases


# the gate's light-load part: middle slews into the lightest index cell of every cell
LIGHT_GATE_SLEWS = (20e-12, 800e-12)
LIGHT_GATE_SEED = 8803


def draw_light(seed, models, thresholds, avoid=(), prefix="gate", first=1):
    """every input of every cell on both edges and every pair of nand2_1 and a22oi_1 on both
    edges at a drawn offset, each at drawn middle slews into a load inside the lightest index
    cell, on no net"""
    found = Draw(seed, models, thresholds, avoid, prefix, first)

    def slew():
        return draw_value(found.rng, *LIGHT_GATE_SLEWS, found.avoid_slews) * 1e12

    for driver in WIRED:
        model = found.models[driver]
        output = model.outputs[0]
        combos = [(pin, edge) for pin in model.inputs for edge in ("rise", "fall")
                  if logic.enabled_side_states(driver, model.inputs, output, pin)]
        for pin, edge in combos:
            side = sensitising(found.rng, driver, model.inputs, output, pin)
            found.add(driver, [(pin, edge, slew(), 0.0)], side, {"kind": "none"},
                      found.total_load(driver, False), [])
    for driver, pairs in MORE_PAIRS.items():
        model = found.models[driver]
        output = model.outputs[0]
        for pair in pairs:
            for edge in ("rise", "fall"):
                states = switching_states(driver, model.inputs, output, pair, edge == "rise")
                side = states[found.rng.integers(len(states))]
                inputs = [(pair[0], edge, slew(), 0.0), (pair[1], edge, slew(), found.offset())]
                found.add(driver, inputs, side, {"kind": "none"},
                          found.total_load(driver, False), [])
    return found


def main(argv=None):
    top = argparse.ArgumentParser(prog="python -m irstage.stagedraw",
                                  description="draw the stage cases once, from a seed")
    top.add_argument("--seed", type=int, required=True)
    top.add_argument("--prefix", default="gate")
    top.add_argument("--more", action="store_true",
                     help="draw the second part of the cases")
    top.add_argument("--first", type=int, default=1, help="number of the first case drawn")
    top.add_argument("--development", action="store_true",
                     help="the development draw, with fewer offsets of each pair")
    top.add_argument("--build", default="build")
    top.add_argument("--avoid", action="append", default=[], metavar="CASES",
                     help="case file whose slews and loads the draw keeps clear of")
    top.add_argument("--light", action="store_true",
                     help="the light-load development cases at middle slews, which need no "
                          "models")
    top.add_argument("--light-gate", action="store_true",
                     help="the gate's part at drawn middle slews into the lightest load cell")
    arguments = top.parse_args(argv)
    given = argv if argv is not None else sys.argv[1:]
    command = " ".join(["python -m irstage.stagedraw"] + given)
    if arguments.light:
        print(f"# written by `{command}`; fixed slews and loads, side states drawn once")
        for case in light(arguments.seed, arguments.prefix):
            print()
            print(case_text(case))
        return 0
    thresholds = stage.thresholds_of("tt")
    paths = {("tt", cell): Path(arguments.build) / "tt" / "mcsm" / f"{cell}.npz"
             for cell in WIRED}
    models = stage._models(paths, "tt")
    avoid = stage.read_cases(arguments.avoid)
    if arguments.light_gate:
        found = draw_light(arguments.seed, models, thresholds, avoid, arguments.prefix,
                           arguments.first)
    elif arguments.more:
        found = draw_more(arguments.seed, models, thresholds, avoid, arguments.prefix,
                          arguments.first)
    else:
        found = draw(arguments.seed, models, thresholds, avoid, arguments.prefix, arguments.first,
                     arguments.development)
    print(f"# written by `{command}` from the tt models; drawn once, never redrawn to pass")
    for case in found.cases:
        print()
        print(case_text(case))
    return 0


if __name__ == "__main__":
    sys.exit(main())
