import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from irstage import spec
from irstage.liberty import (TABLE_NAMES, Arc, CellView, LibertyError, Pin, cell_area,
                             read_header, write_library)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
READ_LIB = ROOT / "tcl" / "read_lib.tcl"

PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
SLEWS = np.array([5e-12, 20e-12, 80e-12, 320e-12])
LOADS = np.array([0.5e-15, 2e-15, 8e-15])


@pytest.fixture(scope="module")
def kit_header():
    return read_header(spec.kit_liberty("tt"))


@pytest.fixture(scope="module")
def small_header():
    return read_header(CASES / "small_header.lib")


def _tables(base, shape=(len(SLEWS), len(LOADS))):
    # every entry differs, and its row and column can be read back from it
    rows, columns = np.indices(shape)
    tables = {}
    for number, name in enumerate(TABLE_NAMES):
        tables[name] = (base + 1000 * number + 10 * rows + columns + 1) * 1e-12
    return tables


def _cells():
    inverter = CellView(
        name="irstage_case_inv",
        area=2.5,
        pins=[
            Pin("A", "input", capacitance=2.1e-15, rise_capacitance=2.2e-15, fall_capacitance=2.0e-15),
            Pin("Y", "output", function="!A", arcs=[Arc("A", "negative_unate", None, None, _tables(0))]),
        ],
        pg_pins=dict(PG_PINS),
    )
    nand = CellView(
        name="irstage_case_nand2",
        area=3.75,
        pins=[
            Pin("A", "input", capacitance=1.6e-15),
            Pin("B", "input", capacitance=1.7e-15),
            Pin("Y", "output", function="(!A) | (!B)", arcs=[
                Arc("A", "negative_unate", "B", "B == 1'b1", _tables(10000)),
                Arc("B", "negative_unate", "A", "A == 1'b1", _tables(20000)),
            ]),
        ],
        pg_pins=dict(PG_PINS),
    )
    return [inverter, nand]


def _sized_cells():
    """three function classes on indices of three sizes, and a second inverter whose index has
    the size of the first one's but other values"""
    def cell(name, function, inputs, slews, loads, base):
        shape = (len(slews), len(loads))
        arcs = [Arc(pin, "negative_unate", None, None, _tables(base + 100 * number, shape))
                for number, pin in enumerate(inputs)]
        pins = [Pin(pin, "input", capacitance=1.5e-15) for pin in inputs]
        return CellView(name, 2.5, pins + [Pin("Y", "output", function=function, arcs=arcs)],
                        dict(PG_PINS), np.array(loads), np.array(slews))

    return [
        cell("irstage_sized_inv", "!A", ["A"], SLEWS, LOADS, 0),
        cell("irstage_sized_nand2", "!(A&B)", ["A", "B"], SLEWS[:3], [*LOADS, 16e-15], 10000),
        cell("irstage_sized_nor2", "!(A|B)", ["A", "B"], [*SLEWS, 640e-12], LOADS[:2], 20000),
        cell("irstage_sized_inv_2", "!A", ["A"], SLEWS * 1.5, LOADS * 2, 30000),
    ]


def _write(path, header, cells=None, slews=SLEWS, loads=LOADS):
    write_library(path, "irstage_case", header, slews, loads, cells or _cells(),
                  "irstage test_liberty")
    return path


def _numbers(text):
    return [float(item) for item in str(text).strip('"').split(",")]


def _values(group):
    return np.array([_numbers(row.value) for row in group.get_attributes("values")[0]])


# header

def test_kit_header(kit_header):
    assert kit_header.library_name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert kit_header.time_unit_s == 1e-9
    assert kit_header.cap_unit_f == 1e-12
    for edge in ("rise", "fall"):
        assert kit_header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert kit_header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert kit_header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert kit_header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    condition = kit_header.operating_conditions["tt_025C_1v80"]
    assert condition["voltage"] == pytest.approx(1.8)
    assert condition["temperature"] == pytest.approx(25.0)
    assert kit_header.voltage_map["VPWR"] == pytest.approx(1.8)
    assert kit_header.voltage_map["VGND"] == 0.0
    assert kit_header.attributes["delay_model"] == "table_lookup"
    waveform = kit_header.driver_waveform
    assert len(waveform.values) == len(waveform.index_1)
    assert all(len(row) == len(waveform.index_2) for row in waveform.values)


def test_own_header_units(small_header):
    assert small_header.time_unit_s == pytest.approx(1e-12, abs=0)
    assert small_header.cap_unit_f == pytest.approx(1e-15, abs=0)
    assert small_header.voltage_map["VPWR"] == pytest.approx(1.5)
    assert small_header.operating_conditions["typical"]["voltage"] == pytest.approx(1.5)
    assert small_header.thresholds["slew_lower_threshold_pct_rise"] == 30.0
    assert small_header.thresholds["slew_derate_from_library"] == 0.5
    assert small_header.driver_waveform is None


def test_missing_header_file(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        read_header(tmp_path / "absent.lib")


def test_garbled_header():
    with pytest.raises(LibertyError, match="garbled"):
        read_header(CASES / "garbled_header.lib")


@pytest.mark.parametrize("line, message", [
    ('  time_unit : "1ps";\n', "time_unit"),
    ('  capacitive_load_unit (1, "ff");\n', "capacitive_load_unit"),
    ("  slew_upper_threshold_pct_fall : 70;\n", "slew_upper_threshold_pct_fall"),
    ("  slew_derate_from_library : 0.5;\n", "slew_derate_from_library"),
])
def test_header_without_an_entry(tmp_path, line, message):
    text = (CASES / "small_header.lib").read_text()
    assert line in text
    path = tmp_path / "cut.lib"
    path.write_text(text.replace(line, ""))
    with pytest.raises(LibertyError, match=message):
        read_header(path)


def test_header_without_operating_conditions(tmp_path):
    text = (CASES / "small_header.lib").read_text()
    start = text.index("  operating_conditions")
    end = text.index("}", start) + 2
    path = tmp_path / "cut.lib"
    path.write_text(text[:start] + text[end:].replace('  default_operating_conditions : "typical";\n', ""))
    with pytest.raises(LibertyError, match="operating_conditions"):
        read_header(path)


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ps"', 'time_unit : "1parsec"'),
    ('capacitive_load_unit (1, "ff")', 'capacitive_load_unit (1, "kf")'),
    ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : half"),
    ('default_operating_conditions : "typical"', 'default_operating_conditions : "fast"'),
])
def test_header_with_a_bad_value(tmp_path, old, new):
    text = (CASES / "small_header.lib").read_text()
    assert old in text
    path = tmp_path / "bad.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError):
        read_header(path)


# lef

def test_kit_cell_areas():
    lef = spec.kit_lef()
    # width and height as the kit LEF SIZE lines give them
    assert cell_area("sky130_fd_sc_hd__inv_4", lef) == 2.300 * 2.720
    assert cell_area("sky130_fd_sc_hd__nand2_1", lef) == 1.380 * 2.720


def test_kit_cell_area_missing_cell():
    with pytest.raises(LibertyError, match="no MACRO"):
        cell_area("sky130_fd_sc_hd__nand2_99", spec.kit_lef())


def test_own_lef_cases(tmp_path):
    lef = CASES / "cells.lef"
    assert cell_area("lef_case_good", lef) == 0.920 * 2.720
    for cell in ("lef_case_no_size", "lef_case_garbled_size", "lef_case_text_size"):
        with pytest.raises(LibertyError, match="SIZE"):
            cell_area(cell, lef)
    with pytest.raises(LibertyError, match="not found"):
        cell_area("lef_case_good", tmp_path / "absent.lef")


# writing

def test_written_tables_read_back(tmp_path, kit_header):
    path = _write(tmp_path / "case.lib", kit_header)
    library = parse_liberty(path.read_text())
    assert library.args[0] == "irstage_case"

    for cell in _cells():
        group = library.get_group("cell", cell.name)
        assert float(group["area"]) == cell.area
        for name, pg_type in PG_PINS.items():
            pg_pin = group.get_group("pg_pin", name)
            assert str(pg_pin["pg_type"]) == pg_type
            assert pg_pin["voltage_name"] == name

        for pin in cell.pins:
            pin_group = group.get_group("pin", pin.name)
            assert str(pin_group["direction"]) == pin.direction
            assert pin_group["related_power_pin"] == "VPWR"
            assert pin_group["related_ground_pin"] == "VGND"
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = getattr(pin, name)
                if value is not None:
                    assert pin_group[name] == pytest.approx(value / 1e-12, rel=1e-9)

            timings = pin_group.get_groups("timing")
            assert len(timings) == len(pin.arcs)
            for arc, timing in zip(pin.arcs, timings):
                assert timing["related_pin"] == arc.related_pin
                assert str(timing["timing_sense"]) == arc.timing_sense
                assert timing.get("when") == arc.when
                assert timing.get("sdf_cond") == arc.sdf_cond
                for name in TABLE_NAMES:
                    table = timing.get_group(name)
                    index_1 = _numbers(table["index_1"][0])
                    index_2 = _numbers(table["index_2"][0])
                    values = _values(table)
                    assert values.shape == (len(SLEWS), len(LOADS))
                    for i in range(len(SLEWS)):
                        assert index_1[i] == pytest.approx(SLEWS[i] / 1e-9, rel=1e-9)
                        for j in range(len(LOADS)):
                            assert index_2[j] == pytest.approx(LOADS[j] / 1e-12, rel=1e-9)
                            assert values[i][j] == pytest.approx(arc.tables[name][i, j] / 1e-9, rel=1e-9)


def test_one_template_per_written_index(tmp_path, kit_header):
    cells = _sized_cells() + _cells()[:1]
    library = parse_liberty(_write(tmp_path / "sized.lib", kit_header, cells).read_text())
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = group.args[0].value
        if name != kit_header.driver_waveform.template:
            templates[name] = (_numbers(group["index_1"][0]), _numbers(group["index_2"][0]))

    # the plain inverter takes the library index, which equals the first cell's own
    assert sorted(templates) == ["delay_template_3x4", "delay_template_4x3",
                                 "delay_template_4x3_2", "delay_template_5x2"]
    expected = {"irstage_sized_inv": "delay_template_4x3", "irstage_sized_nand2": "delay_template_3x4",
                "irstage_sized_nor2": "delay_template_5x2", "irstage_sized_inv_2": "delay_template_4x3_2"}
    for cell in cells:
        group = library.get_group("cell", cell.name)
        for pin in cell.pins:
            for timing in group.get_group("pin", pin.name).get_groups("timing"):
                for name in TABLE_NAMES:
                    table = timing.get_group(name)
                    template = table.args[0].value
                    assert template == expected.get(cell.name, "delay_template_4x3")
                    index_1 = _numbers(table["index_1"][0])
                    index_2 = _numbers(table["index_2"][0])
                    assert (index_1, index_2) == templates[template]
                    assert _values(table).shape == (len(index_1), len(index_2))
                    own_slews = SLEWS if cell.slews is None else cell.slews
                    own_loads = LOADS if cell.loads is None else cell.loads
                    assert index_1 == pytest.approx(own_slews / 1e-9, rel=1e-9)
                    assert index_2 == pytest.approx(own_loads / 1e-12, rel=1e-9)


def test_unit_conversion_examples(tmp_path, kit_header, small_header):
    cells = _cells()[:1]
    cells[0].pins[1].arcs[0].tables["cell_rise"][0, 0] = 1e-12
    cells[0].pins[0].capacitance = 1e-15
    for header, delay, cap in ((kit_header, 0.001, 0.001), (small_header, 1.0, 1.0)):
        path = _write(tmp_path / "units.lib", header, cells)
        group = parse_liberty(path.read_text()).get_group("cell", "irstage_case_inv")
        assert group.get_group("pin", "A")["capacitance"] == cap
        timing = group.get_group("pin", "Y").get_groups("timing")[0]
        assert _values(timing.get_group("cell_rise"))[0][0] == delay


def test_written_header_matches_kit(tmp_path, kit_header):
    written = read_header(_write(tmp_path / "case.lib", kit_header))
    assert written.library_name == "irstage_case"
    assert written.time_unit_s == kit_header.time_unit_s
    assert written.cap_unit_f == kit_header.cap_unit_f
    assert written.thresholds == kit_header.thresholds
    assert written.operating_conditions == kit_header.operating_conditions
    assert written.voltage_map == kit_header.voltage_map
    assert written.driver_waveform == kit_header.driver_waveform


def test_comment_line(tmp_path, kit_header):
    path = _write(tmp_path / "case.lib", kit_header)
    assert path.read_text().splitlines()[0] == "/* irstage test_liberty */"


# tools

def _sta(*arguments, env=None):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    return subprocess.run([sta, "-no_init", "-no_splash", "-exit", *arguments],
                          capture_output=True, text=True, timeout=120, env=env)


def _sta_reads(path, monkeypatch, count):
    monkeypatch.setenv("LIBERTY_FILE", str(path))
    result = _sta(str(READ_LIB))
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert f"read {count} cells" in output


@pytest.mark.parametrize("which", ["kit_header", "small_header"])
def test_opensta_reads_written_library(tmp_path, request, monkeypatch, which):
    _sta_reads(_write(tmp_path / "case.lib", request.getfixturevalue(which)), monkeypatch, 2)


def test_opensta_reads_indices_of_several_sizes(tmp_path, monkeypatch, kit_header):
    _sta_reads(_write(tmp_path / "sized.lib", kit_header, _sized_cells()), monkeypatch, 4)


def test_opensta_script_fails_on_warning(tmp_path):
    wrapper = tmp_path / "wrapper.tcl"
    wrapper.write_text(f"set liberty_file {{{CASES / 'warning.lib'}}}\nsource {{{READ_LIB}}}\n")
    result = _sta(str(wrapper))
    assert result.returncode != 0
    assert "Warning" in result.stdout + result.stderr


def test_opensta_script_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("LIBERTY_FILE", str(tmp_path / "absent.lib"))
    result = _sta(str(READ_LIB))
    assert result.returncode != 0


def test_yosys_reads_written_library(tmp_path, kit_header):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    path = _write(tmp_path / "case.lib", kit_header)
    result = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def _abc(path):
    abc = shutil.which("yosys-abc")
    if abc is None:
        pytest.fail("yosys-abc is not on PATH")
    result = subprocess.run([abc, "-c", f"read_lib -w {path}"], capture_output=True, text=True,
                            timeout=120)
    return result.returncode, result.stdout + result.stderr


def _abc_problems(code, output, cells, skipped=0):
    # ABC returns 0 on a missing file and on a library of too few cell classes
    problems = [f"exit {code}"] if code != 0 else []
    problems += [line.strip() for line in output.splitlines()
                 if "Assertion" in line or "cannot be used" in line or "Cannot open" in line]
    if not re.search(rf"has {cells} cells \({skipped} skipped", output):
        problems.append(f"no report of {cells} cells read and {skipped} skipped")
    return problems


@pytest.mark.parametrize("which", ["kit_header", "small_header"])
def test_abc_reads_written_library(tmp_path, request, which):
    path = _write(tmp_path / "sized.lib", request.getfixturevalue(which), _sized_cells())
    code, output = _abc(path)
    assert _abc_problems(code, output, 4) == [], output


def test_abc_check_fails_on_a_shared_template(tmp_path, kit_header):
    # every table pointed at one template, as the library was written before
    text = _write(tmp_path / "sized.lib", kit_header, _sized_cells()).read_text()
    shared = re.sub(r'^(\s*(?:cell|rise|fall)_\w+ \()"delay_template_\w+"', r'\1"delay_template_4x3"',
                    text, flags=re.M)
    assert shared != text
    path = tmp_path / "shared.lib"
    path.write_text(shared)
    code, output = _abc(path)
    problems = _abc_problems(code, output, 4)
    assert code != 0
    assert any("Assertion" in problem for problem in problems), output


def test_abc_check_fails_on_two_cell_classes(tmp_path, kit_header):
    code, output = _abc(_write(tmp_path / "two.lib", kit_header, _sized_cells()[:2]))
    assert code == 0
    assert _abc_problems(code, output, 2) == ["Library with only 2 cell classes cannot be used."]


@pytest.mark.ngspice
def test_abc_reads_the_built_library(tt_library):
    """the library of the tt models with no assertion; ABC skips the three-state einvp_1 and
    reads the other five"""
    library = parse_liberty(tt_library.read_text())
    three_state = [cell for cell in library.get_groups("cell")
                   if any("three_state" in pin for pin in cell.get_groups("pin"))]
    cells = len(library.get_groups("cell")) - len(three_state)
    assert len(three_state) == 1 and cells == 5
    code, output = _abc(tt_library)
    assert _abc_problems(code, output, cells, len(three_state)) == [], output


def test_abc_check_fails_on_a_missing_file(tmp_path):
    code, output = _abc(tmp_path / "absent.lib")
    problems = _abc_problems(code, output, 4)
    assert "no report of 4 cells read and 0 skipped" in problems
    assert any("Cannot open" in problem for problem in problems), output


# refusals

def _with_table(name, table):
    cells = _cells()
    cells[0].pins[1].arcs[0].tables[name] = table
    return cells


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_value_refused(tmp_path, kit_header, bad):
    table = _tables(0)["cell_fall"]
    table[2, 1] = bad
    with pytest.raises(LibertyError, match="non-finite"):
        _write(tmp_path / "bad.lib", kit_header, _with_table("cell_fall", table))
    assert not (tmp_path / "bad.lib").exists()


@pytest.mark.parametrize("shape", [(5, 3), (4, 4), (3, 4), (4, 2), (12,)])
def test_wrong_shape_refused(tmp_path, kit_header, shape):
    table = np.full(shape, 1e-11)
    with pytest.raises(LibertyError, match="shape"):
        _write(tmp_path / "bad.lib", kit_header, _with_table("cell_rise", table))


@pytest.mark.parametrize("slews, loads", [
    (SLEWS[::-1], LOADS),
    (SLEWS, LOADS[::-1]),
    ([5e-12, 20e-12, 20e-12, 320e-12], LOADS),
    (SLEWS, [0.5e-15, 2e-15, 2e-15]),
    ([-1e-18, 20e-12, 80e-12, 320e-12], LOADS),
    (SLEWS, [-1e-18, 2e-15, 8e-15]),
])
def test_bad_index_refused(tmp_path, kit_header, slews, loads):
    with pytest.raises(LibertyError, match="index"):
        _write(tmp_path / "bad.lib", kit_header, slews=slews, loads=loads)


def test_zero_index_accepted(tmp_path, kit_header):
    _write(tmp_path / "zero.lib", kit_header, slews=[0.0, 20e-12, 80e-12, 320e-12],
           loads=[0.0, 2e-15, 8e-15])


@pytest.mark.parametrize("name", ["rise_transition", "fall_transition"])
def test_negative_transition_refused(tmp_path, kit_header, name):
    table = _tables(0)[name]
    table[3, 2] = -1e-15
    with pytest.raises(LibertyError, match="negative transition"):
        _write(tmp_path / "bad.lib", kit_header, _with_table(name, table))

    table[3, 2] = 0.0
    _write(tmp_path / "zero.lib", kit_header, _with_table(name, table))


def test_negative_delay_accepted(tmp_path, kit_header):
    table = _tables(0)["cell_rise"]
    table[0, 0] = -1e-15
    _write(tmp_path / "early.lib", kit_header, _with_table("cell_rise", table))


def test_inconsistent_cells_refused(tmp_path, kit_header):
    cells = _cells()
    cells[0].pins[1].arcs[0].related_pin = "C"
    with pytest.raises(LibertyError, match="related_pin"):
        _write(tmp_path / "bad.lib", kit_header, cells)

    cells = _cells()
    cells[0].pins[1].arcs[0].tables["cell_delay"] = _tables(0)["cell_rise"]
    with pytest.raises(LibertyError, match="tables"):
        _write(tmp_path / "bad.lib", kit_header, cells)

    cells = _cells()
    del cells[0].pg_pins["VPWR"]
    with pytest.raises(LibertyError, match="primary_power"):
        _write(tmp_path / "bad.lib", kit_header, cells)

    cells = _cells()
    cells[1].pins[0].capacitance = -1e-18
    with pytest.raises(LibertyError, match="capacitance"):
        _write(tmp_path / "bad.lib", kit_header, cells)


def test_bad_comment_refused(tmp_path, kit_header):
    for comment in ("two\nlines", "closes */ early"):
        with pytest.raises(LibertyError, match="comment"):
            write_library(tmp_path / "bad.lib", "irstage_case", kit_header, SLEWS, LOADS,
                          _cells(), comment)


# three-state outputs

def _three_state_cell(enable_type="three_state_enable", three_state="!TE"):
    tables = _tables(40000)
    rise = {name: tables[name] for name in ("cell_rise", "rise_transition")}
    fall = {name: tables[name] for name in ("cell_fall", "fall_transition")}
    return CellView(
        name="irstage_case_einv",
        area=3.75,
        pins=[
            Pin("A", "input", capacitance=1.5e-15),
            Pin("TE", "input", capacitance=1.9e-15),
            Pin("Z", "output", 0.85e-15, 0.85e-15, 0.85e-15, function="!A",
                three_state=three_state, arcs=[
                    Arc("A", "negative_unate", "TE", "TE == 1'b1", _tables(30000)),
                    Arc("TE", "positive_unate", "!A", "A == 1'b0", rise, enable_type),
                    Arc("TE", "positive_unate", "A", "A == 1'b1", fall, enable_type),
                    Arc("TE", "negative_unate", "!A", "A == 1'b0", fall, "three_state_disable"),
                    Arc("TE", "negative_unate", "A", "A == 1'b1", rise, "three_state_disable"),
                ]),
        ],
        pg_pins=dict(PG_PINS),
    )


def test_three_state_cell_written(tmp_path, kit_header):
    path = _write(tmp_path / "einv.lib", kit_header, _cells() + [_three_state_cell()])
    library = parse_liberty(path.read_text())
    cell = [group for group in library.get_groups("cell") if group.args[0] == "irstage_case_einv"][0]
    pin = [group for group in cell.get_groups("pin") if group.args[0] == "Z"][0]
    assert pin["three_state"].value == "!TE"
    assert pin["capacitance"] == pytest.approx(0.85e-3)
    timings = pin.get_groups("timing")
    assert [(str(timing["related_pin"].value), str(timing["timing_type"]),
             str(timing["when"].value)) for timing in timings[1:]] == [
        ("TE", "three_state_enable", "!A"), ("TE", "three_state_enable", "A"),
        ("TE", "three_state_disable", "!A"), ("TE", "three_state_disable", "A")]
    disable = timings[3]
    assert sorted(group.group_name for group in disable.groups) == ["cell_fall", "fall_transition"]


def test_opensta_reads_a_three_state_cell(tmp_path, monkeypatch, kit_header):
    _sta_reads(_write(tmp_path / "einv.lib", kit_header, _cells() + [_three_state_cell()]),
               monkeypatch, 3)


@pytest.mark.parametrize("cell, message", [
    (_three_state_cell(enable_type="tristate"), "timing_type"),
    (_three_state_cell(three_state=None), "needs a three_state pin"),
])
def test_bad_three_state_cell_refused(tmp_path, kit_header, cell, message):
    with pytest.raises(LibertyError, match=message):
        _write(tmp_path / "bad.lib", kit_header, [cell])


def test_three_state_input_refused(tmp_path, kit_header):
    cell = _three_state_cell()
    cell.pins[0].three_state = "!TE"
    with pytest.raises(LibertyError, match="input pin cannot be three-state"):
        _write(tmp_path / "bad.lib", kit_header, [cell])


def test_opensta_warns_of_a_disable_arc_without_its_transition(tmp_path, monkeypatch, kit_header):
    cell = _three_state_cell()
    del cell.pins[-1].arcs[-1].tables["rise_transition"]
    monkeypatch.setenv("LIBERTY_FILE", str(_write(tmp_path / "einv.lib", kit_header, [cell])))
    result = _sta(str(READ_LIB))
    assert result.returncode != 0
    assert "missing rise_transition" in result.stdout + result.stderr
