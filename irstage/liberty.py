import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import ArithExpression, EscapedString, WithUnit


class LibertyError(Exception):
    pass


THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

UNIT_NAMES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
)

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITION_NAMES = ("rise_transition", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
DIRECTIONS = ("input", "output", "inout")
PG_TYPES = ("primary_power", "primary_ground", "backup_power", "backup_ground",
            "internal_power", "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell")

_COPIED = {"technology", "delay_model", "bus_naming_style", "nom_process",
           "nom_temperature", "nom_voltage", *UNIT_NAMES, *THRESHOLD_NAMES}

# wire_load groups are not written, and the two arc modes are the vendor's own
# attributes that only its define() statements make legal
_DROPPED_DEFAULTS = {"default_wire_load", "default_wire_load_mode", "default_wire_load_selection",
                     "default_arc_mode", "default_constraint_arc_mode"}

_TIME_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_CAP_SCALE = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
_VOLTAGE_SCALE = {"mv": 1e-3, "v": 1.0}
_CELL_START = re.compile(r"(?<![\w.])cell\s*\(")
_QUANTITY = re.compile(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*")


@dataclass
class DriverWaveform:
    template: str
    name: str | None
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass
class Header:
    library_name: str
    attributes: dict
    operating_conditions: dict
    voltage_map: dict
    driver_waveform: DriverWaveform | None
    time_unit_s: float
    cap_unit_f: float
    thresholds: dict


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    when: str | None
    sdf_cond: str | None
    tables: dict
    timing_type: str = "combinational"


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    arcs: list[Arc] = field(default_factory=list)
    three_state: str | None = None


@dataclass
class CellView:
    name: str
    area: float
    pins: list[Pin]
    pg_pins: dict
    loads: object = None         # farads; None takes the library's load index
    slews: object = None         # seconds; None takes the library's slew index


# units

def _quantity(text, scales, what):
    match = _QUANTITY.fullmatch(str(text))
    if not match or match.group(2).lower() not in scales:
        raise LibertyError(f"unreadable {what} {text!r}")
    return float(match.group(1)) * scales[match.group(2).lower()]


def time_scale(text) -> float:
    return _quantity(text, _TIME_SCALE, "time_unit")


def voltage_scale(text) -> float:
    return _quantity(text, _VOLTAGE_SCALE, "voltage_unit")


def cap_scale(value) -> float:
    if not isinstance(value, tuple) or len(value) != 2:
        raise LibertyError(f"unreadable capacitive_load_unit {value!r}")
    number, unit = value
    if not isinstance(number, float) or not isinstance(unit, str) or unit.lower() not in _CAP_SCALE:
        raise LibertyError(f"unreadable capacitive_load_unit {value!r}")
    return number * _CAP_SCALE[unit.lower()]


# header reading

def _plain(value, where):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value}{value.unit}"
    if isinstance(value, ArithExpression):
        return str(value.value)
    if isinstance(value, bool):
        raise LibertyError(f"{where}: unexpected value {value!r}")
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, str):
        if value.strip() in ("", ";", "{", "}"):
            raise LibertyError(f"{where}: empty or garbled value")
        return value
    if isinstance(value, list):
        return tuple(_plain(item, where) for item in value)
    raise LibertyError(f"{where}: unexpected value {value!r}")


def _header_text(path):
    lines = []
    try:
        with open(path, encoding="utf-8") as handle:
            for line in handle:
                match = _CELL_START.search(line)
                if match:
                    lines.append(line[:match.start()])
                    lines.append("\n}\n")
                    break
                lines.append(line)
    except FileNotFoundError as error:
        raise LibertyError(f"Liberty file not found: {path}") from error
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from error
    return "".join(lines)


def _number(value, where):
    if not isinstance(value, float) or not math.isfinite(value):
        raise LibertyError(f"{where}: not a number: {value!r}")
    return value


def _number_list(text, where):
    if isinstance(text, EscapedString):
        text = text.value
    if not isinstance(text, str):
        raise LibertyError(f"{where}: expected a quoted list of numbers")
    try:
        numbers = tuple(float(item) for item in text.replace("\\\n", "").split(","))
    except ValueError as error:
        raise LibertyError(f"{where}: {error}") from error
    if not all(math.isfinite(number) for number in numbers):
        raise LibertyError(f"{where}: non-finite value")
    return numbers


def _single(group, name, where):
    found = group.get_attributes(name)
    if len(found) != 1:
        raise LibertyError(f"{where}: expected one {name}, found {len(found)}")
    return found[0]


def _driver_waveform(groups, path):
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"{path}: more than one normalized_driver_waveform")
    group = groups[0]
    where = f"{path}: normalized_driver_waveform"
    if len(group.args) != 1:
        raise LibertyError(f"{where}: expected one template name")
    index_1 = _number_list(_single(group, "index_1", where)[0], where)
    index_2 = _number_list(_single(group, "index_2", where)[0], where)
    rows = tuple(_number_list(row, where) for row in _single(group, "values", where))
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where}: values do not match index_1 x index_2")
    names = group.get_attributes("driver_waveform_name")
    if len(names) > 1:
        raise LibertyError(f"{where}: more than one driver_waveform_name")
    name = _plain(names[0], where) if names else None
    return DriverWaveform(_plain(group.args[0], where), name, index_1, index_2, rows)


def read_header(path) -> Header:
    path = Path(path)
    text = _header_text(path)
    try:
        library = parse_liberty(text)
    except (LibertyParserError, AssertionError, ValueError) as error:
        raise LibertyError(f"{path}: garbled Liberty header: {error}") from error
    if library.group_name != "library" or len(library.args) != 1:
        raise LibertyError(f"{path}: no library group")
    library_name = _plain(library.args[0], str(path))

    attributes = {}
    voltage_map = {}
    for attribute in library.attributes:
        where = f"{path}: {attribute.name}"
        value = _plain(attribute.value, where)
        if attribute.name == "voltage_map":
            if len(value) != 2 or not isinstance(value[0], str) or not isinstance(value[1], float):
                raise LibertyError(f"{where}: expected (name, number)")
            voltage_map[value[0]] = value[1]
            continue
        if attribute.name in attributes:
            raise LibertyError(f"{where}: given twice")
        attributes[attribute.name] = value

    # units
    for name in ("time_unit", "voltage_unit", "capacitive_load_unit"):
        if name not in attributes:
            raise LibertyError(f"{path}: header has no {name}")
    time_unit_s = time_scale(attributes["time_unit"])
    volt = voltage_scale(attributes["voltage_unit"])
    cap_unit_f = cap_scale(attributes["capacitive_load_unit"])
    voltage_map = {name: value * volt for name, value in voltage_map.items()}

    # thresholds
    thresholds = {}
    for name in THRESHOLD_NAMES:
        if name not in attributes:
            raise LibertyError(f"{path}: header has no {name}")
        thresholds[name] = _number(attributes[name], f"{path}: {name}")

    # operating conditions
    operating_conditions = {}
    for group in library.get_groups("operating_conditions"):
        where = f"{path}: operating_conditions"
        if len(group.args) != 1:
            raise LibertyError(f"{where}: expected one name")
        name = _plain(group.args[0], where)
        where = f"{where} {name}"
        condition = {}
        for key in ("voltage", "process", "temperature"):
            condition[key] = _number(_plain(_single(group, key, where), where), f"{where} {key}")
        condition["voltage"] *= volt
        if "tree_type" in group:
            condition["tree_type"] = _plain(_single(group, "tree_type", where), where)
        if name in operating_conditions:
            raise LibertyError(f"{where}: given twice")
        operating_conditions[name] = condition
    if not operating_conditions:
        raise LibertyError(f"{path}: header has no operating_conditions")
    default = attributes.get("default_operating_conditions")
    if default is not None and default not in operating_conditions:
        raise LibertyError(f"{path}: default_operating_conditions {default} is not defined")

    driver_waveform = _driver_waveform(library.get_groups("normalized_driver_waveform"), path)
    return Header(library_name, attributes, operating_conditions, voltage_map,
                  driver_waveform, time_unit_s, cap_unit_f, thresholds)


# lef

def cell_area(cell: str, lef_path) -> float:
    lef_path = Path(lef_path)
    try:
        text = lef_path.read_text(encoding="utf-8")
    except FileNotFoundError as error:
        raise LibertyError(f"LEF not found: {lef_path}") from error
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{lef_path}: cannot read: {error}") from error

    name = re.escape(cell)
    macros = list(re.finditer(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S))
    if not macros:
        raise LibertyError(f"{lef_path}: no MACRO {cell}")
    if len(macros) > 1:
        raise LibertyError(f"{lef_path}: MACRO {cell} is defined {len(macros)} times")
    sizes = re.findall(r"^\s*SIZE\b(.*)$", macros[0].group(1), re.M)
    if len(sizes) != 1:
        raise LibertyError(f"{lef_path}: MACRO {cell} has {len(sizes)} SIZE statements")
    match = re.fullmatch(r"\s*(\S+)\s+BY\s+(\S+)\s*;\s*", sizes[0])
    if not match:
        raise LibertyError(f"{lef_path}: MACRO {cell}: garbled SIZE {sizes[0].strip()!r}")
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except ValueError as error:
        raise LibertyError(f"{lef_path}: MACRO {cell}: garbled SIZE: {error}") from error
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise LibertyError(f"{lef_path}: MACRO {cell}: SIZE must be positive")
    return width * height


# writing

def _exact(value):
    return repr(float(value))


def _num(value):
    text = format(float(value), ".10g")
    return "0" if text == "-0" else text


def _quoted(text, where):
    if not isinstance(text, str) or not text or any(c in text for c in '"\n\\'):
        raise LibertyError(f"{where}: unusable string {text!r}")
    return f'"{text}"'


def _value(value, where):
    if isinstance(value, float):
        return _exact(value)
    return _quoted(value, where)


def _index(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{what} index is not numeric: {error}") from error
    if array.ndim != 1 or array.size == 0:
        raise LibertyError(f"{what} index must be a non-empty 1-D list")
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{what} index has a non-finite value")
    if np.any(np.diff(array) <= 0):
        raise LibertyError(f"{what} index is not strictly ascending: {array.tolist()}")
    if array[0] < 0:
        raise LibertyError(f"{what} index starts below zero at {array[0]:g}")
    return array


def _row(values, scale):
    return ", ".join(_num(value / scale) for value in values)


def _table(name, array, where, shape, time_unit):
    try:
        table = np.asarray(array, dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where} {name}: not numeric: {error}") from error
    if table.shape != shape:
        raise LibertyError(f"{where} {name}: shape {table.shape}, expected {shape}")
    if not np.all(np.isfinite(table)):
        raise LibertyError(f"{where} {name}: non-finite value")
    if name in TRANSITION_NAMES and np.any(table < 0):
        raise LibertyError(f"{where} {name}: negative transition {table.min():g} s")
    return [_row(row, time_unit) for row in table]


def _capacitance(value, where):
    if value is None:
        return None
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise LibertyError(f"{where}: capacitance {value!r} is not a finite value >= 0")
    return value


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, name, argument=""):
        self.line(f"{name} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def array(self, name, rows):
        if len(rows) == 1:
            self.line(f'{name} ("{rows[0]}");')
            return
        self.line(f'{name} ("{rows[0]}", \\')
        for row in rows[1:-1]:
            self.line(f'  "{row}", \\')
        self.line(f'  "{rows[-1]}");')


def _check_header(header):
    attributes = header.attributes
    for name in ("time_unit", "voltage_unit", "capacitive_load_unit"):
        if name not in attributes:
            raise LibertyError(f"header has no {name}")

    # the scales used for conversion must be the ones the file states
    if not math.isclose(time_scale(attributes["time_unit"]), header.time_unit_s, rel_tol=1e-12):
        raise LibertyError("header time_unit_s disagrees with its time_unit attribute")
    if not math.isclose(cap_scale(attributes["capacitive_load_unit"]), header.cap_unit_f, rel_tol=1e-12):
        raise LibertyError("header cap_unit_f disagrees with its capacitive_load_unit attribute")
    for name in THRESHOLD_NAMES:
        if name not in header.thresholds or attributes.get(name) != header.thresholds[name]:
            raise LibertyError(f"header {name} is missing or disagrees with its attribute")
    if not header.operating_conditions:
        raise LibertyError("header has no operating conditions")


def _library_attributes(out, header):
    for name, value in header.attributes.items():
        if name in _DROPPED_DEFAULTS:
            continue
        if name not in _COPIED and not name.startswith("default_"):
            continue
        if isinstance(value, tuple):
            items = ", ".join(_value(item, name) for item in value)
            out.line(f"{name} ({items});")
        else:
            out.attribute(name, _value(value, name))

    volt = voltage_scale(header.attributes["voltage_unit"])
    for name, volts in header.voltage_map.items():
        out.line(f"voltage_map ({_quoted(name, 'voltage_map')}, {_num(volts / volt)});")

    for name, condition in header.operating_conditions.items():
        out.open("operating_conditions", _quoted(name, "operating_conditions"))
        out.attribute("voltage", _num(condition["voltage"] / volt))
        out.attribute("process", _exact(condition["process"]))
        out.attribute("temperature", _exact(condition["temperature"]))
        if "tree_type" in condition:
            out.attribute("tree_type", _quoted(condition["tree_type"], "tree_type"))
        out.close()


def _driver_waveform_groups(out, waveform):
    index_1 = ", ".join(_exact(value) for value in waveform.index_1)
    index_2 = ", ".join(_exact(value) for value in waveform.index_2)
    template = _quoted(waveform.template, "driver waveform template")
    out.open("lu_table_template", template)
    out.attribute("variable_1", "input_net_transition")
    out.attribute("variable_2", "normalized_voltage")
    out.line(f'index_1 ("{index_1}");')
    out.line(f'index_2 ("{index_2}");')
    out.close()

    out.open("normalized_driver_waveform", template)
    if waveform.name is not None:
        out.attribute("driver_waveform_name", _quoted(waveform.name, "driver_waveform_name"))
    out.line(f'index_1 ("{index_1}");')
    out.line(f'index_2 ("{index_2}");')
    out.array("values", [", ".join(_exact(value) for value in row) for row in waveform.values])
    out.close()


def _pg_roles(cell, header):
    where = f"cell {cell.name}"
    for name, pg_type in cell.pg_pins.items():
        if pg_type not in PG_TYPES:
            raise LibertyError(f"{where}: pg_pin {name} has unknown pg_type {pg_type!r}")
        if name not in header.voltage_map:
            raise LibertyError(f"{where}: pg_pin {name} has no voltage_map in the header")
    roles = {}
    for pg_type in ("primary_power", "primary_ground", "nwell", "pwell"):
        names = [name for name, kind in cell.pg_pins.items() if kind == pg_type]
        if len(names) > 1:
            raise LibertyError(f"{where}: more than one {pg_type} pg_pin")
        roles[pg_type] = names[0] if names else None
    for pg_type in ("primary_power", "primary_ground"):
        if roles[pg_type] is None:
            raise LibertyError(f"{where}: no {pg_type} pg_pin")
    return roles


def _cell(out, cell, header, slews, loads, template, waveform):
    where = f"cell {cell.name}"
    area = float(cell.area)
    if not math.isfinite(area) or area <= 0:
        raise LibertyError(f"{where}: area {cell.area!r} is not positive")
    roles = _pg_roles(cell, header)
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names) or set(names) & set(cell.pg_pins):
        raise LibertyError(f"{where}: pin names repeat")
    shape = (len(slews), len(loads))
    index_1 = _row(slews, header.time_unit_s)
    index_2 = _row(loads, header.cap_unit_f)

    out.open("cell", _quoted(cell.name, "cell"))
    out.attribute("area", _num(area))
    if waveform is not None and waveform.name is not None:
        out.attribute("driver_waveform_rise", _quoted(waveform.name, where))
        out.attribute("driver_waveform_fall", _quoted(waveform.name, where))

    # supply pins
    for name, pg_type in cell.pg_pins.items():
        out.open("pg_pin", _quoted(name, where))
        out.attribute("pg_type", pg_type)
        out.attribute("voltage_name", _quoted(name, where))
        if pg_type in ("nwell", "pwell"):
            out.attribute("physical_connection", "device_layer")
        bias = {"primary_power": roles["nwell"], "primary_ground": roles["pwell"]}.get(pg_type)
        if bias is not None:
            out.attribute("related_bias_pin", _quoted(bias, where))
        out.close()

    # signal pins
    for pin in cell.pins:
        here = f"{where} pin {pin.name}"
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{here}: direction {pin.direction!r}")
        out.open("pin", _quoted(pin.name, here))
        out.attribute("direction", pin.direction)
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = _capacitance(getattr(pin, name), f"{here} {name}")
            if value is not None:
                out.attribute(name, _num(value / header.cap_unit_f))
        if pin.function is not None:
            out.attribute("function", _quoted(pin.function, f"{here} function"))
        if pin.three_state is not None:
            if pin.direction == "input":
                raise LibertyError(f"{here}: an input pin cannot be three-state")
            out.attribute("three_state", _quoted(pin.three_state, f"{here} three_state"))
        out.attribute("related_power_pin", _quoted(roles["primary_power"], here))
        out.attribute("related_ground_pin", _quoted(roles["primary_ground"], here))

        # the characterised grid bounds what a tool may look up without extrapolating
        if pin.direction == "input":
            out.attribute("max_transition", _num(slews[-1] / header.time_unit_s))
        else:
            out.attribute("max_capacitance", _num(loads[-1] / header.cap_unit_f))
        if pin.arcs and pin.direction == "input":
            raise LibertyError(f"{here}: an input pin cannot carry delay arcs")

        for arc in pin.arcs:
            label = f"{here} arc from {arc.related_pin}"
            if arc.related_pin not in names or arc.related_pin == pin.name:
                raise LibertyError(f"{label}: related_pin is not another pin of the cell")
            if arc.timing_sense not in TIMING_SENSES:
                raise LibertyError(f"{label}: timing_sense {arc.timing_sense!r}")
            if not arc.tables or set(arc.tables) - set(TABLE_NAMES):
                raise LibertyError(f"{label}: tables must be some of {', '.join(TABLE_NAMES)}")
            if arc.timing_type not in TIMING_TYPES:
                raise LibertyError(f"{label}: timing_type {arc.timing_type!r}")
            if arc.timing_type != "combinational" and pin.three_state is None:
                raise LibertyError(f"{label}: a {arc.timing_type} arc needs a three_state pin")
            out.open("timing")
            out.attribute("related_pin", _quoted(arc.related_pin, label))
            out.attribute("timing_sense", arc.timing_sense)
            out.attribute("timing_type", arc.timing_type)
            if arc.when is not None:
                out.attribute("when", _quoted(arc.when, f"{label} when"))
            if arc.sdf_cond is not None:
                out.attribute("sdf_cond", _quoted(arc.sdf_cond, f"{label} sdf_cond"))
            for name in TABLE_NAMES:
                if name not in arc.tables:
                    continue
                rows = _table(name, arc.tables[name], label, shape, header.time_unit_s)
                out.open(name, _quoted(template, label))
                out.line(f'index_1 ("{index_1}");')
                out.line(f'index_2 ("{index_2}");')
                out.array("values", rows)
                out.close()
            out.close()
        out.close()
    out.close()


def write_library(path, name: str, header: Header, slews, loads, cells: list[CellView],
                  comment: str) -> None:
    if not isinstance(comment, str) or "\n" in comment or "*/" in comment:
        raise LibertyError("comment must be one line without '*/'")
    if not cells:
        raise LibertyError("no cells to write")
    _check_header(header)
    slews = _index(slews, "slew")
    loads = _index(loads, "load")
    cell_names = [cell.name for cell in cells]
    if len(set(cell_names)) != len(cell_names):
        raise LibertyError("cell names repeat")

    out = _Writer()
    out.line(f"/* {comment} */")
    out.open("library", _quoted(name, "library name"))
    _library_attributes(out, header)

    # a cell may carry its own index, up to its own largest load
    indices = []
    for cell in cells:
        own_slews = slews if cell.slews is None else _index(cell.slews, f"cell {cell.name} slew")
        own_loads = loads if cell.loads is None else _index(cell.loads, f"cell {cell.name} load")
        written = (_row(own_slews, header.time_unit_s), _row(own_loads, header.cap_unit_f))
        indices.append((own_slews, own_loads, written))

    # ABC's reader stops on an assertion when a table's index length differs from its
    # template's, so every distinct index pair as written gets a template of its own
    templates = {}
    sizes = {}
    for own_slews, own_loads, written in indices:
        if written in templates:
            continue
        size = f"{len(own_slews)}x{len(own_loads)}"
        sizes[size] = sizes.get(size, 0) + 1
        templates[written] = f"delay_template_{size}" + (f"_{sizes[size]}" if sizes[size] > 1 else "")
    for (index_1, index_2), template in templates.items():
        out.open("lu_table_template", _quoted(template, "template"))
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f'index_1 ("{index_1}");')
        out.line(f'index_2 ("{index_2}");')
        out.close()
    if header.driver_waveform is not None:
        _driver_waveform_groups(out, header.driver_waveform)

    for cell, (own_slews, own_loads, written) in zip(cells, indices):
        _cell(out, cell, header, own_slews, own_loads, templates[written], header.driver_waveform)
    out.close()

    Path(path).write_text("\n".join(out.lines) + "\n", encoding="utf-8")
