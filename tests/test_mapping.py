import itertools
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty

from irstage import logic

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests" / "cases" / "designs" / "mux_of_gates.v"
TOP = "mux_of_gates"
CELLS = ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor3_1",
         "sky130_fd_sc_hd__a22oi_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__einvp_1")

# the default mapper of abc aborts on a library without a buffer, so the classic one is named,
# and the script is quoted because yosys ends a command at a semicolon that closes a word
MAPPER = '"+strash;map;topo"'

SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
# the library writes functions of logic.FUNCTIONS: pins, !, &, | and parentheses
FUNCTION = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|() ]")
PROOF = "SAT proof finished - no model found: SUCCESS!"


def _truth_table(function, inputs):
    if not function.strip() or "".join(FUNCTION.findall(function)) != function:
        raise ValueError(f"cannot read function {function!r}")
    try:
        return tuple(logic.evaluate(function, dict(zip(inputs, vector)))
                     for vector in itertools.product((0, 1), repeat=len(inputs)))
    except (logic.LogicError, SyntaxError) as error:
        raise ValueError(f"function {function!r}: {error}") from None


# class counter and netlist checker

def _text(value):
    return str(getattr(value, "value", value))


def _library_cells(path):
    return {_text(cell.args[0]) for cell in parse_liberty(Path(path).read_text()).get_groups("cell")}


def _cell_classes(path):
    """cells grouped as ABC groups them, by input count and truth tables in pin order, leaving
    out the three-state, sequential, dont_use and function-less cells that ABC skips"""
    classes = {}
    for cell in parse_liberty(Path(path).read_text()).get_groups("cell"):
        name = _text(cell.args[0])
        if _text(cell.get("dont_use", "false")).lower() == "true":
            continue
        if any(group.group_name in SEQUENTIAL for group in cell.groups):
            continue
        if any(group.group_name in ("bus", "bundle") for group in cell.groups):
            raise ValueError(f"{name}: bus and bundle pins are not read")

        inputs, outputs = [], []
        for pin in cell.get_groups("pin"):
            if len(pin.args) != 1:
                raise ValueError(f"{name}: pin group {pin.args} names more than one pin")
            direction = _text(pin.get("direction"))
            if direction == "input":
                inputs.append(_text(pin.args[0]))
            elif direction == "output":
                outputs.append(pin)
            else:
                raise ValueError(f"{name}: pin {_text(pin.args[0])} has direction {direction}")

        if any("three_state" in pin for pin in outputs):
            continue
        if not outputs or not all("function" in pin for pin in outputs):
            continue
        try:
            tables = tuple(_truth_table(_text(pin["function"]), inputs) for pin in outputs)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from error
        classes.setdefault((len(inputs), tables), []).append(name)
    return classes


def _class_problems(path):
    count = len(_cell_classes(path))
    return [] if count >= 3 else [f"only {count} cell classes, ABC needs 3"]


def _netlist_problems(netlist, cells, top=TOP):
    modules = netlist.get("modules", {})
    if top not in modules:
        return [f"no module {top} in the netlist"]
    problems = []
    count = 0
    for module_name, module in modules.items():
        for cell_name, cell in module.get("cells", {}).items():
            count += 1
            if cell.get("type") not in cells:
                problems.append(f"{module_name}.{cell_name} is a {cell.get('type')}")
    if count == 0:
        problems.append("no cells in the netlist")
    return problems


# tools

def _tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


def _yosys(script):
    result = subprocess.run([_tool("yosys"), "-p", script], capture_output=True, text=True,
                            timeout=300)
    return result.returncode, result.stdout + result.stderr


def _abc_class_count(path):
    result = subprocess.run([_tool("yosys-abc"), "-c", f"read_lib -w {path}; print_lib"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    found = (re.search(r"has \d+ cells in (\d+) classes", output)
             or re.search(r"Library with only (\d+) cell classes cannot be used", output))
    if found is None:
        pytest.fail(f"no class count in the ABC report:\n{output}")
    return int(found.group(1))


def _map(design, library, folder):
    netlist = Path(folder) / "mapped.json"
    verilog = Path(folder) / "mapped.v"
    netlist.unlink(missing_ok=True)
    verilog.unlink(missing_ok=True)
    code, output = _yosys(
        f"read_verilog {design}; synth -top {TOP}; "
        f"abc -liberty {library} -script {MAPPER}; opt_clean; "
        f"write_json {netlist}; write_verilog -noattr {verilog}")
    return code, output, netlist, verilog


def _proof_problems(design, library, mapped):
    # cells are read with their functions as logic, so the miter sees what the library claims
    code, output = _yosys(
        f"read_verilog {design}; prep -top {TOP}; rename {TOP} gold; "
        f"read_liberty {library}; read_verilog {mapped}; rename {TOP} gate; "
        "miter -equiv -flatten -make_assert gold gate miter; hierarchy -top miter; "
        "sat -verify -prove-asserts -show-ports miter")
    problems = [line for line in output.splitlines() if line.startswith("ERROR")]
    if code != 0:
        problems.append(f"yosys exit {code}")
    if PROOF not in output:
        problems.append("no proof of equivalence")
    return problems


def _mapping_problems(design, library, folder):
    problems = _class_problems(library)
    code, output, netlist, verilog = _map(design, library, folder)
    if code != 0:
        errors = [line for line in output.splitlines() if line.startswith("ERROR")]
        return problems + errors + [f"yosys exit {code}"]
    problems += _netlist_problems(json.loads(netlist.read_text()), _library_cells(library))
    return problems + _proof_problems(design, library, verilog)


# small libraries

INV = ("case_inv", "A", '"!A"')
INV_BRACKETED = ("case_inv_2", "A", '"!(A)"')
NAND2 = ("case_nand2", "A B", '"!(A&B)"')
NOR3 = ("case_nor3", "A B C", '"!(A|B|C)"')
A22OI = ("case_a22oi", "A1 A2 B1 B2", '"!(A1&A2 | B1&B2)"')
MUX2I = ("case_mux2i", "A0 A1 S", '"!(A0&!S | A1&S)"')
EINV = ("case_einv", "A TE", '"!A"; three_state : "!TE"')
AND_NOT = ("case_and_not", "A B", '"A&!B"')
NOT_AND = ("case_not_and", "A B", '"!A&B"')
DFF = ("case_dff", "CLK D", '"IQ"', 'ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }')
UNUSED_NOR3 = ("case_unused_nor3", "A B C", '"!(A|B|C)"', "dont_use : true;")
SMALL = (INV, NAND2, NOR3, A22OI, MUX2I, EINV)


def _small_library(path, *cells):
    lines = ["library (mapping_case) {", "  delay_model : table_lookup;", '  time_unit : "1ns";',
             "  capacitive_load_unit (1, pf);"]
    for name, inputs, function, *extra in cells:
        lines += [f"  cell ({name}) {{", "    area : 1;", *(f"    {line}" for line in extra)]
        lines += [f"    pin ({pin}) {{ direction : input; capacitance : 0.002; }}"
                  for pin in inputs.split()]
        lines += [f"    pin (Y) {{ direction : output; function : {function}; }}", "  }"]
    path.write_text("\n".join(lines + ["}"]) + "\n")
    return path


def _filtered_library(source, names, path):
    library = parse_liberty(Path(source).read_text())
    library.groups = [group for group in library.groups
                      if group.group_name != "cell" or _text(group.args[0]) in names]
    path.write_text(str(library))
    return path


# class counter

@pytest.mark.parametrize("cells, count", [
    (SMALL, 5),
    ((INV, INV_BRACKETED, NAND2, EINV), 2),
    ((INV, AND_NOT, NOT_AND), 3),
    ((INV, NAND2, EINV, DFF, UNUSED_NOR3), 2),
])
def test_class_count_matches_abc(tmp_path, cells, count):
    path = _small_library(tmp_path / "small.lib", *cells)
    assert len(_cell_classes(path)) == count
    assert _abc_class_count(path) == count


def test_two_classes_fail_and_three_pass(tmp_path):
    two = _small_library(tmp_path / "two.lib", INV, NAND2, EINV)
    assert _class_problems(two) == ["only 2 cell classes, ABC needs 3"]
    three = _small_library(tmp_path / "three.lib", INV, NAND2, NOR3, EINV)
    assert _class_problems(three) == []


@pytest.mark.parametrize("function, inputs", [
    ("!(A&", "A B"),
    ("A&B)", "A B"),
    ("A % B", "A B"),
    ("A' + B'", "A B"),
    ("!(A&Q)", "A B"),
    ("", "A"),
])
def test_garbled_function_refused(function, inputs):
    with pytest.raises(ValueError):
        _truth_table(function, inputs.split())


def test_truth_table_in_pin_order():
    assert _truth_table("A&!B", ["A", "B"]) == (0, 0, 1, 0)
    assert _truth_table("!(A0&!S | A1&S)", ["A0", "A1", "S"]) == (1, 1, 1, 0, 0, 1, 0, 0)


def test_class_counter_fails_on_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        _cell_classes(tmp_path / "absent.lib")


def test_class_counter_fails_on_garbled_library(tmp_path):
    path = _small_library(tmp_path / "small.lib", *SMALL)
    path.write_text(path.read_text()[:-4])
    with pytest.raises(LibertyParserError):
        _cell_classes(path)


def test_class_counter_fails_on_garbled_cell_function(tmp_path):
    path = _small_library(tmp_path / "small.lib", INV, NOR3, ("case_nand2", "A B", '"!(A&B"'))
    with pytest.raises(ValueError, match="case_nand2"):
        _cell_classes(path)


# netlist checker

def _netlist(*types, module=TOP):
    return {"modules": {module: {"cells": {f"cell_{number}": {"type": kind}
                                           for number, kind in enumerate(types)}}}}


def test_netlist_of_library_cells_passes():
    assert _netlist_problems(_netlist(CELLS[0], CELLS[1], CELLS[1]), CELLS) == []


@pytest.mark.parametrize("types, problem", [
    ((CELLS[1], "$_AND_"), f"{TOP}.cell_1 is a $_AND_"),
    (("$lut",), f"{TOP}.cell_0 is a $lut"),
    (("sky130_fd_sc_hd__nand2_2",), f"{TOP}.cell_0 is a sky130_fd_sc_hd__nand2_2"),
    ((), "no cells in the netlist"),
])
def test_netlist_checker_fails(types, problem):
    assert _netlist_problems(_netlist(*types), CELLS) == [problem]


def test_netlist_checker_fails_on_missing_top():
    assert _netlist_problems(_netlist(CELLS[0], module="other"), CELLS) == [
        f"no module {TOP} in the netlist"]
    assert _netlist_problems({}, CELLS) == [f"no module {TOP} in the netlist"]


def test_netlist_checker_reads_every_module():
    netlist = _netlist(CELLS[0], "child")
    netlist["modules"]["child"] = {"cells": {"inner": {"type": "$_OR_"}}}
    assert _netlist_problems(netlist, CELLS) == [f"{TOP}.cell_1 is a child",
                                                 "child.inner is a $_OR_"]


# mapping flow on a small library

def test_design_maps_onto_small_library(tmp_path):
    assert _mapping_problems(DESIGN, _small_library(tmp_path / "small.lib", *SMALL), tmp_path) == []


def test_mapping_fails_on_two_classes(tmp_path):
    library = _small_library(tmp_path / "two.lib", INV, NAND2, EINV)
    problems = _mapping_problems(DESIGN, library, tmp_path)
    assert "only 2 cell classes, ABC needs 3" in problems


def test_mapping_fails_on_missing_library(tmp_path):
    absent = tmp_path / "absent.lib"
    code, output, netlist, verilog = _map(DESIGN, absent, tmp_path)
    assert code != 0, output
    with pytest.raises(FileNotFoundError):
        _mapping_problems(DESIGN, absent, tmp_path)


def test_mapping_fails_on_missing_design(tmp_path):
    library = _small_library(tmp_path / "small.lib", *SMALL)
    problems = _mapping_problems(tmp_path / "absent.v", library, tmp_path)
    assert any(problem.startswith("yosys exit") for problem in problems), problems


def test_proof_fails_on_changed_design(tmp_path):
    library = _small_library(tmp_path / "small.lib", *SMALL)
    code, output, netlist, verilog = _map(DESIGN, library, tmp_path)
    assert code == 0, output
    changed = tmp_path / "changed.v"
    changed.write_text(DESIGN.read_text().replace("~(d & ~s)", "~(d & s)"))
    assert changed.read_text() != DESIGN.read_text()
    assert _proof_problems(DESIGN, library, verilog) == []
    assert "no proof of equivalence" in _proof_problems(changed, library, verilog)


def test_proof_fails_on_missing_netlist(tmp_path):
    library = _small_library(tmp_path / "small.lib", *SMALL)
    assert "no proof of equivalence" in _proof_problems(DESIGN, library, tmp_path / "absent.v")


# written library

@pytest.mark.ngspice
def test_design_maps_onto_written_library(tt_library, tmp_path):
    assert _library_cells(tt_library) == set(CELLS)
    assert _mapping_problems(DESIGN, tt_library, tmp_path) == []


@pytest.mark.ngspice
def test_class_count_matches_abc_on_written_library(tt_library, tmp_path):
    assert len(_cell_classes(tt_library)) == _abc_class_count(tt_library) == 5

    inv, nand2, nor3, einvp = CELLS[0], CELLS[1], CELLS[2], CELLS[5]
    two = _filtered_library(tt_library, {inv, nand2, einvp}, tmp_path / "two.lib")
    assert len(_cell_classes(two)) == _abc_class_count(two) == 2
    assert _class_problems(two) != []

    three = _filtered_library(tt_library, {inv, nand2, nor3, einvp}, tmp_path / "three.lib")
    assert len(_cell_classes(three)) == _abc_class_count(three) == 3
    assert _class_problems(three) == []
