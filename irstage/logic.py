import itertools
import re

# Liberty functions of the library cells
FUNCTIONS = {
    "sky130_fd_sc_hd__inv_4": {"Y": "!A"},
    "sky130_fd_sc_hd__nand2_1": {"Y": "!(A&B)"},
    "sky130_fd_sc_hd__nor3_1": {"Y": "!(A|B|C)"},
    "sky130_fd_sc_hd__a22oi_1": {"Y": "!(A1&A2 | B1&B2)"},
    "sky130_fd_sc_hd__mux2i_1": {"Y": "!(A0&!S | A1&S)"},
    "sky130_fd_sc_hd__einvp_1": {"Z": "!A"},
}

# three-state outputs, with the input levels that turn their driver off
DISABLED = {"sky130_fd_sc_hd__einvp_1": {"Z": {"TE": 0}}}


class LogicError(Exception):
    pass


def function(cell, output):
    try:
        return FUNCTIONS[cell][output]
    except KeyError:
        raise LogicError(f"no function for {cell} pin {output}") from None


def evaluate(expression, values):
    names = set(re.findall(r"[A-Za-z_]\w*", expression))
    missing = names - set(values)
    if missing:
        raise LogicError(f"{expression}: no value for {', '.join(sorted(missing))}")
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, {name: bool(values[name]) for name in names})))


def side_states(cell, inputs, output, pin):
    others = [name for name in inputs if name != pin]
    expression = function(cell, output)
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = evaluate(expression, {**state, pin: 0})
        high = evaluate(expression, {**state, pin: 1})
        if low != high:
            states.append((state, "positive_unate" if high > low else "negative_unate"))
    return states


def disabled(cell, output, levels):
    """whether these input levels turn a three-state output off"""
    off = DISABLED.get(cell, {}).get(output, {})
    return bool(off) and all(levels.get(pin) == level for pin, level in off.items())


def enabled_side_states(cell, inputs, output, pin):
    """side states in which the pin switches the output, without those that turn it off"""
    return [(state, sense) for state, sense in side_states(cell, inputs, output, pin)
            if not disabled(cell, output, state)]


def three_state(cell, output):
    """Liberty's three_state expression of an output: true while its driver is off"""
    off = DISABLED.get(cell, {}).get(output)
    if not off:
        return None
    return "&".join(pin if level else f"!{pin}" for pin, level in off.items())


def enable_states(cell, inputs, output, pin):
    """side states in which the pin turns a three-state output on and off, each with the level
    the output is driven to while on"""
    off = DISABLED.get(cell, {}).get(output, {})
    if pin not in off:
        return []
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        on = {**state, pin: 1 - off[pin]}
        if disabled(cell, output, on):
            continue
        states.append((state, evaluate(function(cell, output), on)))
    return states


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items()) or None


def sdf_cond(state):
    return " && ".join(f"{name} == 1'b{level}" for name, level in state.items()) or None
