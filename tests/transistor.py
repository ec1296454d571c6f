from pathlib import Path

from irstage import spec
from irstage.ngspice import GMIN, Chunk, cell_instance, node, number


def pin_charge_chunk(cell, corner, pin, state, name):
    """the pin, an input or an output, ramped over its full swing with the inputs held, and
    the charge that entered it, integrated until every node has settled"""
    vdd = corner.vdd
    pins, sources = cell_instance(cell, vdd)
    for other in list(cell.inputs) + [output for output in cell.outputs if output == pin]:
        if other == pin:
            sources.append(f"v_{other.lower()} {node(other)} 0 dc 0 pwl(0 0 1n 0 3n {number(vdd)})")
        else:
            sources.append(f"v_{other.lower()} {node(other)} 0 {number(vdd * state[other])}")
    deck = "\n".join([
        f"* charge into {pin} of {cell.name} at {corner.name} with {state}",
        f'.lib "{spec.model_library()}" {corner.process}',
        f".temp {number(corner.temp)}",
        f".option gmin={number(GMIN)} reltol=1e-5 method=gear",
        f'.include "{Path(cell.path).resolve()}"',
        f"xdut {pins} {cell.name}",
        *sources,
        ".control",
        "set wr_singlescale",
        "tran 1p 20n 0 2p",
        f"let charge = integ(-i(v_{pin.lower()}))",
        "wrdata charge.txt charge[length(charge) - 1]",
        "quit",
        ".endc",
        ".end",
        ""])
    return Chunk(name, deck, {"charge.txt": (None, 2)})


def disable_chunk(cell, corner, output, pin, state, slew, load, pull, thresholds, name,
                  start=200e-12, tail=1e-9):
    """the enable pin's disabling edge over a straight ramp, the output loaded by a capacitor
    and by a pull to the rail opposite its driven level; a 0 V source at the output pin gives
    the pin current, and ngspice's own measures give the time from the pin's threshold to the
    last fall of that current through a tenth of its enabled value, and the transition of the
    output's move under the pull between the slew thresholds of that move"""
    from irstage import logic

    vdd = corner.vdd
    off = logic.DISABLED[cell.name][output][pin]
    on = 1 - off
    level = logic.evaluate(logic.function(cell.name, output), {**state, pin: on})
    rail = vdd * (1 - level)
    rising = off == 1
    ramp = thresholds.ramp_time(slew, rising)
    threshold = (thresholds.input_rise if rising else thresholds.input_fall) / 100 * vdd
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if level == 0
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    pins, sources = cell_instance(cell, vdd)
    pins = " ".join("n_pin" if net == node(output) else net for net in pins.split())
    for other in cell.inputs:
        if other == pin:
            first, last = vdd * on, vdd * off
            sources.append(f"v_{other.lower()} {node(other)} 0 pwl(0 {number(first)} "
                           f"{number(start)} {number(first)} {number(start + ramp)} "
                           f"{number(last)})")
        else:
            sources.append(f"v_{other.lower()} {node(other)} 0 {number(vdd * state[other])}")
    # the output's move runs from its enabled level z0 to the pulled rail; a falling move's
    # thresholds count from that rail, as Liberty's do
    if level == 0:
        levels = [f"let lo = z0 + ({number(rail)} - z0) * {number(lower / 100)}",
                  f"let hi = z0 + ({number(rail)} - z0) * {number(upper / 100)}"]
    else:
        levels = [f"let lo = z0 * {number(lower / 100)}", f"let hi = z0 * {number(upper / 100)}"]
    deck = "\n".join([
        f"* {pin} of {cell.name} at {corner.name} turning {output} off with {state}, slew "
        f"{number(slew)}, load {number(load)}, pull {number(pull)} ohm",
        f'.lib "{spec.model_library()}" {corner.process}',
        f".temp {number(corner.temp)}",
        f".option gmin={number(GMIN)} reltol=1e-5 method=gear",
        f'.include "{Path(cell.path).resolve()}"',
        f"xdut {pins} {cell.name}",
        *sources,
        f"v_sense n_pin {node(output)} 0",
        f"r_pull {node(output)} n_rail {number(pull)}",
        f"v_rail n_rail 0 {number(rail)}",
        f"c_load {node(output)} 0 {number(load)}",
        ".control",
        "set wr_singlescale",
        f"tran 0.02p {number(start + ramp + tail)} 0 0.1p",
        f"meas tran i0 find i(v_sense) at={number(start * 0.75)}",
        f"meas tran z0 find v({node(output)}) at={number(start * 0.75)}",
        "let share = i(v_sense) / i0",
        f"meas tran tin when v({node(pin)})={number(threshold)} "
        f"{'rise' if rising else 'fall'}=1",
        "meas tran tend when share=0.1 cross=last",
        *levels,
        f"meas tran tlo when v({node(output)})=lo cross=last",
        f"meas tran thi when v({node(output)})=hi cross=last",
        "let delay = tend - tin",
        f"let transition = abs(thi - tlo) / {number(thresholds.derate)}",
        "wrdata disable.txt delay transition",
        "quit",
        ".endc",
        ".end",
        ""])
    return Chunk(name, deck, {"disable.txt": (None, 3)})


def disable_result(table):
    """delay and transition of a disable deck: wrdata repeats the two scalars along the
    transient's time scale, and every row must agree"""
    assert len(table) > 0 and (table[:, 1:] == table[0, 1:]).all(), "disable.txt rows disagree"
    return float(table[0, 1]), float(table[0, 2])
