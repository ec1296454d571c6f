import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from irstage import index, reference
from irstage.liberty import Arc, CellView, LibertyError, Pin, read_header, write_library

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
SLEWS = np.array([5e-12, 50e-12, 500e-12])
LOADS = np.array([0.5e-15, 5e-15])


# liberty index

def test_loads_at_their_lower_limit():
    with pytest.raises(ValueError, match="not above the smallest"):
        index.loads(index.LOAD_MIN)
    loads = index.loads(index.LOAD_MIN * (1 + 1e-9))
    assert len(loads) == index.LOAD_COUNT and np.all(np.diff(loads) > 0)


# input crossing of a transistor run

@pytest.mark.parametrize("ramp, tolerance", [
    (1e-9, 1e-12),          # a share of the ramp
    (20e-12, 0.05e-12),     # the floor, above 1e-3 of this ramp
])
@pytest.mark.parametrize("sign", [1, -1])
def test_input_crossing_just_past_its_tolerance(ramp, tolerance, sign):
    expected = ramp / 2
    reference.check_input_crossing("case", expected + sign * 0.999 * tolerance, expected, ramp)
    with pytest.raises(ValueError, match="case: input crossed at"):
        reference.check_input_crossing("case", expected + sign * 1.001 * tolerance, expected,
                                       ramp)


# liberty writer refusals

@pytest.fixture(scope="module")
def header():
    return read_header(CASES / "small_header.lib")


def tables():
    return {name: np.full((len(SLEWS), len(LOADS)), 20e-12)
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


def inverter(name="irstage_case_inv"):
    return CellView(name, 2.5,
                    [Pin("A", "input", capacitance=2e-15),
                     Pin("Y", "output", function="!A",
                         arcs=[Arc("A", "negative_unate", None, None, tables())])],
                    dict(PG_PINS))


def write(path, header, cells, name="irstage_case", slews=SLEWS, loads=LOADS):
    write_library(path, name, header, slews, loads, cells, "irstage test_limits")


def test_plain_library_written(tmp_path, header):
    write(tmp_path / "case.lib", header, [inverter()])
    assert (tmp_path / "case.lib").is_file()


def broken(change):
    cell = inverter()
    change(cell)
    return [cell]


def pin(cell, name):
    return next(item for item in cell.pins if item.name == name)


def arc(cell):
    return pin(cell, "Y").arcs[0]


def cell_set(attribute, value):
    return lambda: broken(lambda cell: setattr(cell, attribute, value))


def pin_set(name, attribute, value):
    return lambda: broken(lambda cell: setattr(pin(cell, name), attribute, value))


def arc_set(attribute, value):
    return lambda: broken(lambda cell: setattr(arc(cell), attribute, value))


def pg_pins(change):
    return lambda: broken(lambda cell: change(cell.pg_pins))


def extra_pin(name):
    return lambda: broken(lambda cell: cell.pins.append(Pin(name, "input", capacitance=1e-15)))


REFUSED_CELLS = [
    (lambda: [], "no cells"),
    (lambda: [inverter(), inverter()], "cell names repeat"),
    (lambda: [inverter('irstage "inv"')], "unusable string"),
    (lambda: [inverter("")], "unusable string"),
    (cell_set("area", 0.0), "area"),
    (cell_set("area", -2.5), "area"),
    (cell_set("area", math.nan), "area"),
    (pg_pins(lambda pins: pins.update(VPWR="supply")), "unknown pg_type"),
    (pg_pins(lambda pins: pins.update(VDDX="primary_power")), "no voltage_map"),
    (pg_pins(lambda pins: pins.update(VPB="primary_power")), "more than one primary_power"),
    (pg_pins(lambda pins: pins.pop("VGND")), "no primary_ground"),
    (extra_pin("A"), "pin names repeat"),
    (extra_pin("VPWR"), "pin names repeat"),
    (pin_set("A", "direction", "bidirectional"), "direction"),
    (pin_set("A", "capacitance", math.nan), "capacitance"),
    (pin_set("A", "rise_capacitance", math.inf), "rise_capacitance"),
    (pin_set("Y", "function", 'A"'), "unusable string"),
    (lambda: broken(lambda cell: pin(cell, "A").arcs.append(arc(cell))), "input pin cannot carry"),
    (arc_set("related_pin", "Y"), "related_pin"),
    (arc_set("timing_sense", "negative"), "timing_sense"),
    (arc_set("tables", {}), "tables must be"),
    (arc_set("when", "B\\"), "unusable string"),
    (lambda: broken(lambda cell: arc(cell).tables.update(cell_rise=[["a", "b"]] * 3)),
     "not numeric"),
    (cell_set("loads", LOADS[::-1]), "load index"),
    (cell_set("slews", []), "slew index"),
]


@pytest.mark.parametrize("cells, message", REFUSED_CELLS)
def test_liberty_writer_refuses(tmp_path, header, cells, message):
    with pytest.raises(LibertyError, match=message):
        write(tmp_path / "bad.lib", header, cells())
    assert not (tmp_path / "bad.lib").exists()


def test_library_name_refused(tmp_path, header):
    with pytest.raises(LibertyError, match="library name"):
        write(tmp_path / "bad.lib", header, [inverter()], name="")


@pytest.mark.parametrize("slews, loads, message", [
    ([["5e-12"], ["x"]], LOADS, "slew index is not numeric"),
    (SLEWS, [[0.5e-15, 5e-15]], "load index must be a non-empty 1-D list"),
    (SLEWS, [], "load index must be a non-empty 1-D list"),
    ([5e-12, math.inf], LOADS, "slew index has a non-finite value"),
    (SLEWS, [0.5e-15, math.nan], "load index has a non-finite value"),
])
def test_garbled_index_refused(tmp_path, header, slews, loads, message):
    with pytest.raises(LibertyError, match=message):
        write(tmp_path / "bad.lib", header, [inverter()], slews=slews, loads=loads)


# header disagreement

def changed_attributes(header, **values):
    return dataclasses.replace(header, attributes={**header.attributes, **values})


@pytest.mark.parametrize("change, message", [
    (lambda header: dataclasses.replace(header, time_unit_s=1e-9), "time_unit_s disagrees"),
    (lambda header: dataclasses.replace(header, cap_unit_f=1e-12), "cap_unit_f disagrees"),
    (lambda header: changed_attributes(header, time_unit="1ns"), "time_unit_s disagrees"),
    (lambda header: changed_attributes(header, capacitive_load_unit=(1.0, "pf")),
     "cap_unit_f disagrees"),
    (lambda header: changed_attributes(header, time_unit="1parsec"), "unreadable time_unit"),
    (lambda header: dataclasses.replace(
        header, thresholds={**header.thresholds, "slew_derate_from_library": 1.0}),
     "slew_derate_from_library is missing or disagrees"),
    (lambda header: changed_attributes(header, input_threshold_pct_fall=40.0),
     "input_threshold_pct_fall is missing or disagrees"),
    (lambda header: dataclasses.replace(
        header, thresholds={name: value for name, value in header.thresholds.items()
                            if name != "output_threshold_pct_rise"}),
     "output_threshold_pct_rise is missing"),
    (lambda header: dataclasses.replace(
        header, attributes={name: value for name, value in header.attributes.items()
                            if name != "voltage_unit"}),
     "header has no voltage_unit"),
    (lambda header: dataclasses.replace(header, operating_conditions={}),
     "no operating conditions"),
])
def test_header_disagreement_refused(tmp_path, header, change, message):
    with pytest.raises(LibertyError, match=message):
        write(tmp_path / "bad.lib", change(header), [inverter()])
    assert not (tmp_path / "bad.lib").exists()
