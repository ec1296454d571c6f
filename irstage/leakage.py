import itertools
from pathlib import Path

import numpy as np

from irstage import cells, spec
from irstage.ngspice import Chunk, cell_instance, fill, node, number, ordered_table, template

LEVEL_VOLTS = 1e-6        # input off its rail in a held state
# ngspice's default gmin of 1e-12 S across every junction carried 7.24 of the 7.69 pA that
# inv_4 drew with A low, so the operating points of leakage run far below it
LEAKAGE_GMIN = 1e-16

# second simulation: a transient that switches into the state and holds it
SWITCH_START = 10e-12
SWITCH_TIME = 100e-12
HOLD_STOP = 20e-9
HOLD_STEP = 100e-12
AVERAGE_FROM = 10e-9      # both averages end at HOLD_STOP
LATE_FROM = 15e-9
SETTLED = 1e-3            # late average against the whole, as a share of the largest current


class LeakageError(ValueError):
    pass


def states(cell):
    """every input vector at the rails, the first input the most significant"""
    return [dict(zip(cell.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def _deck(cell, corner, sources, vectors, lines, count, output, columns, gmin):
    pins, rails = cell_instance(cell, corner.vdd)
    copies = [f"let {name} = const.{name}_" for name in columns]
    return fill(template("leakage.sp"), cell=cell.name, corner=corner.name,
                models=spec.model_library(), process=corner.process, temp=number(corner.temp),
                gmin=number(gmin), netlist=Path(cell.path).resolve(), pins=pins,
                sources="\n".join(rails + sources), vectors="\n".join(vectors),
                cases="\n".join(lines), count=count, copies="\n".join(copies), output=output,
                columns=" ".join(columns))


def _columns(cell, late):
    names = [f"current_{rail.lower()}" for rail in cell.rails]
    if late:
        names += [f"late_{rail.lower()}" for rail in cell.rails]
    return names + [f"volts_{pin.lower()}" for pin in cell.inputs]


def leakage_chunk(cell, corner, name, gmin=LEAKAGE_GMIN):
    """an operating point of the whole cell per state, with the current of every rail source
    and the voltage of every input"""
    vdd = corner.vdd
    found = states(cell)
    columns = _columns(cell, late=False)
    sources = [f"v_{pin.lower()} {node(pin)} 0 dc 0" for pin in cell.inputs]
    vectors = [f"let {column}_ = vector({len(found)})" for column in columns]
    lines = []
    for state in found:
        lines += [f"alter v_{pin.lower()} dc = {number(vdd * level)}"
                  for pin, level in state.items()]
        lines.append("op")
        lines += [f"let const.current_{rail.lower()}_[const.row] = i(v_{rail.lower()})"
                  for rail in cell.rails]
        lines += [f"let const.volts_{pin.lower()}_[const.row] = v({node(pin)})"
                  for pin in cell.inputs]
        lines += ["let const.row = const.row + 1", "destroy all"]
    deck = _deck(cell, corner, sources, vectors, lines, len(found), "leakage.txt", columns,
                 gmin)
    return Chunk(name, deck, {"leakage.txt": (len(found), 1 + len(columns))})


def held_chunk(cell, corner, chosen, name, gmin=LEAKAGE_GMIN):
    """the second simulation: from the opposite level on every input, a transient switches
    into each chosen state, holds it and averages every rail source's current with .meas
    over the end of the run, and over a later part of it to show that it has settled"""
    vdd = corner.vdd
    columns = _columns(cell, late=True)
    sources = [f"v_{pin.lower()} {node(pin)} 0 dc 0 pwl(0 0 1 0)" for pin in cell.inputs]
    vectors = [f"let {column}_ = vector({len(chosen)})" for column in columns]
    lines = []
    for state in chosen:
        if set(state) != set(cell.inputs):
            raise LeakageError(f"{cell.name}: state {state} does not hold every input")
        for pin in cell.inputs:
            level = vdd * state[pin]
            start = vdd - level
            points = [0, start, SWITCH_START, start, SWITCH_START + SWITCH_TIME, level, 1, level]
            lines.append(f"alter @v_{pin.lower()}[pwl] = [ {' '.join(number(p) for p in points)} ]")
            lines.append(f"alter v_{pin.lower()} dc = {number(start)}")
        lines.append(f"tran {number(HOLD_STEP / 10)} {number(HOLD_STOP)} 0 {number(HOLD_STEP)}")
        for rail in cell.rails:
            source = f"v_{rail.lower()}"
            lines.append(f"meas tran mean_{rail.lower()} avg i({source}) "
                         f"from={number(AVERAGE_FROM)} to={number(HOLD_STOP)}")
            lines.append(f"meas tran later_{rail.lower()} avg i({source}) "
                         f"from={number(LATE_FROM)} to={number(HOLD_STOP)}")
            lines.append(f"let const.current_{rail.lower()}_[const.row] = mean_{rail.lower()}")
            lines.append(f"let const.late_{rail.lower()}_[const.row] = later_{rail.lower()}")
        for pin in cell.inputs:
            lines.append(f"meas tran end_{pin.lower()} find v({node(pin)}) at={number(HOLD_STOP)}")
            lines.append(f"let const.volts_{pin.lower()}_[const.row] = end_{pin.lower()}")
        lines += ["let const.row = const.row + 1", "destroy all"]
    deck = _deck(cell, corner, sources, vectors, lines, len(chosen), "held.txt", columns, gmin)
    return Chunk(name, deck, {"held.txt": (len(chosen), 1 + len(columns))})


def _parse(tables, output, cell, chosen, late, vdd=None):
    if output not in tables:
        raise LeakageError(f"{cell.name}: no {output} among the ngspice outputs")
    data = ordered_table(tables[output], len(chosen), 1 + len(_columns(cell, late)),
                         f"{cell.name}: {output}")
    count = len(cell.rails)
    levels = data[:, 1 + count * (2 if late else 1):]
    vdd = levels.max() if vdd is None else vdd
    if not vdd > 0:
        raise LeakageError(f"{cell.name}: {output} has no input at the supply")
    found = []
    for state, row, volts in zip(chosen, data, levels):
        expected = np.array([vdd * state[pin] for pin in cell.inputs])
        if np.any(np.abs(volts - expected) > LEVEL_VOLTS):
            raise LeakageError(f"{cell.name}: {output} row of {state} has the inputs at "
                               f"{', '.join(f'{value:.6g}' for value in volts)} V")

        # ngspice gives the current into a source's positive node, the rail
        drawn = -row[1:1 + count]
        if late:
            later = -row[1 + count:1 + 2 * count]
            if np.abs(later - drawn).max() > SETTLED * np.abs(drawn).max():
                raise LeakageError(f"{cell.name}: supply currents of {state} still move at the "
                                   f"end of the run")
        found.append((dict(state), dict(zip(cell.rails, (float(value) for value in drawn)))))
    return found


def currents(tables, cell, vdd=None):
    """(state, {rail: current}) for every state in the order of states(); the current is the
    one drawn from the rail's source in amperes, positive when the source delivers it into the
    cell, so VPWR is positive and VGND negative when the cell leaks from supply to ground.
    The inputs must sit at 0 V and at vdd, by default the highest input voltage found."""
    return _parse(tables, "leakage.txt", cell, states(cell), False, vdd)


def held_currents(tables, cell, chosen, vdd):
    """the second simulation's (state, {rail: current}), with the sign of currents()"""
    return _parse(tables, "held.txt", cell, chosen, True, vdd)


def power(drawn, vdd):
    """power a state burns: the supply voltage times the current drawn, over the supply rails"""
    unknown = [rail for rail in drawn if rail not in cells.RAILS]
    if unknown:
        raise LeakageError(f"unknown rail {', '.join(unknown)}")
    return sum(vdd * current for rail, current in drawn.items() if cells.RAILS[rail] == "supply")


def agrees(reference, other, vdd, percent, share=0.01):
    """the power of two simulations of one state within percent of the reference, and so is
    every rail current above a share of the largest"""
    if set(reference) != set(other):
        raise LeakageError(f"rails differ: {sorted(reference)} and {sorted(other)}")
    expected = power(reference, vdd)
    if not expected > 0:
        raise LeakageError(f"reference burns no power ({expected:.3g} W)")
    if abs(power(other, vdd) - expected) > percent / 100 * expected:
        return False
    largest = max(abs(current) for current in reference.values())
    return all(abs(other[rail] - current) <= percent / 100 * abs(current)
               for rail, current in reference.items() if abs(current) > share * largest)
