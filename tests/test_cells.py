from pathlib import Path

import pytest

from irstage import cells
from irstage.cells import (
    RAILS,
    KitError,
    NetlistError,
    compare_with_kit,
    kit_cell,
    read_cell,
    spice_number,
)

ROOT = Path(__file__).resolve().parents[1]
OWN = ROOT / "cells" / "sky130"
CASES = Path(__file__).resolve().parent / "cases" / "cells"
INV4 = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"


def own_cell(name):
    return read_cell(OWN / f"{name}.spice", name)


# numbers

@pytest.mark.parametrize("text, value", [
    ("0.65", 0.65),
    ("650000u", 0.65),
    ("1e+06u", 1.0),
    ("150000U", 0.15),
    ("2f", 2e-15),
    ("2P", 2e-12),
    ("2n", 2e-9),
    ("2m", 2e-3),
    ("2M", 2e-3),
    ("2MEG", 2e6),
    ("2meg", 2e6),
    ("2k", 2e3),
    ("2G", 2e9),
    ("2t", 2e12),
    (".5", 0.5),
    ("-1.5e-3k", -1.5),
])
def test_spice_number(text, value):
    assert spice_number(text) == value


@pytest.mark.parametrize("text", ["", "u", "0,65", "1.2.3", "1um", "1x", "wide", "1e", "1megx"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


# own netlists against the kit

def test_inv_4_matches_kit():
    own = own_cell(INV4)
    assert compare_with_kit(own, kit_cell(INV4)) == []
    assert own.pins == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert own.inputs == ("A",)
    assert own.outputs == ("Y",)
    assert own.rails == tuple(RAILS)
    assert own.inner == ()
    assert own.ports == ("A", "Y")
    assert own.stages == ("xinv",)
    assert [group.name for group in own.groups] == ["n_A_VGND_Y", "p_A_VPWR_Y"]
    assert [len(group.devices) for group in own.groups] == [4, 4]
    assert [group.terminals for group in own.groups] == [("A", "Y"), ("A", "Y")]
    assert [group.rails for group in own.groups] == [("VGND", "VNB"), ("VPWR", "VPB")]


def test_nand2_1_matches_kit():
    own = own_cell(NAND2)
    assert compare_with_kit(own, kit_cell(NAND2)) == []
    assert own.inputs == ("A", "B")
    assert own.outputs == ("Y",)
    assert own.inner == ("xnand.sn",)
    assert own.ports == ("A", "B", "Y", "xnand.sn")
    assert len(own.groups) == 4
    terminals = {group.name: group.terminals for group in own.groups}
    assert terminals == {
        "n_A_Y_xnand.sn": ("A", "Y", "xnand.sn"),
        "n_B_VGND_xnand.sn": ("B", "xnand.sn"),
        "p_A_VPWR_Y": ("A", "Y"),
        "p_B_VPWR_Y": ("B", "Y"),
    }
    stack = {group.name: group for group in own.groups}["n_A_Y_xnand.sn"]
    assert stack.channel == ("Y", "xnand.sn")
    assert stack.rails == ("VNB",)
    assert [device.name for device in stack.devices] == ["xnand.xna"]
    assert {device.stage for device in own.devices} == {"xnand"}


# the four cells after the first two: stages, inner ports and groups of at most three terminals
NEW_CELLS = {
    "sky130_fd_sc_hd__nor3_1": (
        ("xnor",), ("xnor.pab", "xnor.pbc"),
        {"n_A_VGND_Y": ("A", "Y"), "n_B_VGND_Y": ("B", "Y"), "n_C_VGND_Y": ("C", "Y"),
         "p_A_VPWR_xnor.pab": ("A", "xnor.pab"),
         "p_B_xnor.pab_xnor.pbc": ("B", "xnor.pab", "xnor.pbc"),
         "p_C_Y_xnor.pbc": ("C", "Y", "xnor.pbc")}),
    "sky130_fd_sc_hd__a22oi_1": (
        ("xaoi",), ("xaoi.sna", "xaoi.snb", "xaoi.sp"),
        {"n_A1_Y_xaoi.sna": ("A1", "Y", "xaoi.sna"), "n_A2_VGND_xaoi.sna": ("A2", "xaoi.sna"),
         "n_B1_Y_xaoi.snb": ("B1", "Y", "xaoi.snb"), "n_B2_VGND_xaoi.snb": ("B2", "xaoi.snb"),
         "p_A1_VPWR_xaoi.sp": ("A1", "xaoi.sp"), "p_A2_VPWR_xaoi.sp": ("A2", "xaoi.sp"),
         "p_B1_Y_xaoi.sp": ("B1", "Y", "xaoi.sp"), "p_B2_Y_xaoi.sp": ("B2", "Y", "xaoi.sp")}),
    "sky130_fd_sc_hd__mux2i_1": (
        ("xinv", "xmux"), ("S_N", "xmux.sn0", "xmux.sn1", "xmux.sp0", "xmux.sp1"),
        {"n_A0_Y_xmux.sn0": ("A0", "Y", "xmux.sn0"), "n_A1_Y_xmux.sn1": ("A1", "Y", "xmux.sn1"),
         "n_S_N_VGND_xmux.sn0": ("S_N", "xmux.sn0"), "n_S_S_N_VGND": ("S", "S_N"),
         "n_S_VGND_xmux.sn1": ("S", "xmux.sn1"), "p_A0_Y_xmux.sp0": ("A0", "Y", "xmux.sp0"),
         "p_A1_Y_xmux.sp1": ("A1", "Y", "xmux.sp1"), "p_S_N_VPWR_xmux.sp1": ("S_N", "xmux.sp1"),
         "p_S_S_N_VPWR": ("S", "S_N"), "p_S_VPWR_xmux.sp0": ("S", "xmux.sp0")}),
    "sky130_fd_sc_hd__einvp_1": (
        ("xinv", "xdriver"), ("TE_N", "xdriver.sn", "xdriver.sp"),
        {"n_A_Z_xdriver.sn": ("A", "Z", "xdriver.sn"), "n_TE_TE_N_VGND": ("TE", "TE_N"),
         "n_TE_VGND_xdriver.sn": ("TE", "xdriver.sn"), "p_A_Z_xdriver.sp": ("A", "Z", "xdriver.sp"),
         "p_TE_N_VPWR_xdriver.sp": ("TE_N", "xdriver.sp"), "p_TE_TE_N_VPWR": ("TE", "TE_N")}),
}


@pytest.mark.parametrize("name", list(NEW_CELLS))
def test_new_cells_match_kit(name):
    stages, inner, groups = NEW_CELLS[name]
    own = own_cell(name)
    kit = kit_cell(name)
    assert compare_with_kit(own, kit) == []
    assert own.pins == kit.pins
    assert own.stages == stages
    assert own.inner == inner
    assert own.ports == own.inputs + own.outputs + inner
    assert {group.name: group.terminals for group in own.groups} == groups
    assert all(len(group.devices) == 1 for group in own.groups)


@pytest.mark.parametrize("name, stage_node", [("sky130_fd_sc_hd__mux2i_1", "S_N"),
                                               ("sky130_fd_sc_hd__einvp_1", "TE_N")])
def test_two_stage_cells_join_at_a_port(name, stage_node):
    """the node between the stages is a port that the first stage drives and the second
    stage's gates read"""
    own = own_cell(name)
    first, second = own.stages
    drains = {device.stage for device in own.devices if stage_node in (device.drain, device.source)}
    gates = {device.stage for device in own.devices if device.gate == stage_node}
    assert drains == {first}
    assert gates == {second}


def test_kit_inner_names_are_ignored():
    kit = kit_cell(NAND2)
    assert kit.inner == ("a_113_47#",)
    assert kit.stages == ()
    assert {device.stage for device in kit.devices} == {""}


def test_widened_device_is_named():
    own = read_cell(CASES / "inv_4_wide.spice", INV4)
    kit = kit_cell(INV4)
    for differences in (compare_with_kit(own, kit), compare_with_kit(kit, own)):
        assert any("xinv.xn2" in line and "w=0.655" in line for line in differences)
        assert any("pin A" in line for line in differences)


def test_moved_gate_names_both_pins():
    differences = compare_with_kit(read_cell(CASES / "nand2_1_gate_moved.spice", NAND2), kit_cell(NAND2))
    assert any(line.startswith("pin A gates") and "xnand.xpb" in line for line in differences)
    assert any(line.startswith("pin B gates") and "own has 0" in line for line in differences)
    assert not any(line.startswith("devices") for line in differences)


def test_missing_device_is_counted():
    differences = compare_with_kit(read_cell(CASES / "inv_4_missing_device.spice", INV4), kit_cell(INV4))
    assert any(
        line.startswith("devices sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15: own has 3") and "kit has 4" in line
        for line in differences
    )


def test_swapped_stack_differs_only_in_connectivity():
    differences = compare_with_kit(read_cell(CASES / "nand2_1_stack_swapped.spice", NAND2), kit_cell(NAND2))
    assert len(differences) == 1
    assert differences[0].startswith("connectivity")


@pytest.mark.parametrize("width, equal", [("0.6500004", True), ("0.650002", False)])
def test_width_rounding(tmp_path, width, equal):
    text = (OWN / f"{INV4}.spice").read_text()
    line = "xn0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    assert line in text
    path = tmp_path / "inv_4.spice"
    path.write_text(text.replace(line, line.replace("w=0.65", f"w={width}")))
    assert (compare_with_kit(read_cell(path, INV4), kit_cell(INV4)) == []) == equal


@pytest.mark.parametrize("cell, own, steps", [
    (NAND2, True, 1),
    ("sky130_fd_sc_hd__mux2i_1", False, 5),
])
def test_match_step_limit(monkeypatch, cell, own, steps):
    # every inner net here finds its match at the first candidate, one step each
    kit = kit_cell(cell)
    compared = own_cell(cell) if own else kit
    monkeypatch.setattr(cells, "MATCH_STEPS", steps)
    assert compare_with_kit(compared, kit) == []
    monkeypatch.setattr(cells, "MATCH_STEPS", steps - 1)
    assert compare_with_kit(compared, kit) == [
        f"connectivity: no match of inner nets found within {steps - 1} steps"]


def test_pin_differences():
    inv = own_cell(INV4)
    nand = own_cell(NAND2)
    differences = compare_with_kit(inv, nand)
    assert "pins only in kit: B" in differences
    assert "inputs: own A, kit A B" in differences
    assert "pins only in own: B" in compare_with_kit(nand, inv)


# parsing

def test_syntax():
    cell = read_cell(CASES / "syntax.spice", "syntax_inv")
    assert cell.pins == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    p, n = cell.devices
    assert (p.name, p.model, p.w, p.l, p.params) == ("Xinv.XP", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, {})
    assert (n.drain, n.gate, n.source, n.body) == ("Y", "A", "VGND", "VNB")
    assert (n.w, n.l, n.params) == (0.65, 0.15, {"nf": 2.0, "mult": 1.0})


def test_nested_stages():
    cell = read_cell(CASES / "nested.spice", "nested_buf")
    assert cell.stages == ("xbuf",)
    assert [device.name for device in cell.devices] == ["xbuf.xi0.xp", "xbuf.xi0.xn", "xbuf.xi1.xp", "xbuf.xi1.xn"]
    assert {device.stage for device in cell.devices} == {"xbuf"}
    assert cell.inner == ("xbuf.mid",)
    assert cell.inputs == ("A",)
    assert cell.outputs == ("X",)
    assert cell.devices[0].drain == "xbuf.mid"
    assert cell.devices[2].gate == "xbuf.mid"


def test_parallel_models_get_own_groups():
    cell = read_cell(CASES / "groups.spice", "mixed_inv")
    assert [group.name for group in cell.groups] == [
        "n_A_VGND_Y_nfet_01v8_VNB",
        "n_A_VGND_Y_nfet_01v8_lvt_VNB",
        "p_A_VPWR_Y",
    ]
    assert all(len(group.devices) == 1 for group in cell.groups)


@pytest.mark.parametrize("case, cell, message", [
    ("missing_ends.spice", "bad", r"missing_ends.spice:3: subcircuit inv_stage has no \.ends"),
    ("truncated.spice", "bad", r"truncated.spice:3: subcircuit bad has no \.ends"),
    ("unknown_subckt.spice", "bad", r"unknown_subckt.spice:9: xinv: subcircuit inv_stag is not defined"),
    ("bad_width.spice", "bad", r"bad_width.spice:5: xn: w=0,65 is not a number"),
    ("zero_width.spice", "bad", r"zero_width.spice:5: xn: w=0 is not positive"),
    ("missing_length.spice", "bad", r"missing_length.spice:5: xn: no l="),
    ("floating.spice", "bad", r"cell bad: net sn is floating"),
    ("floating.spice", "unused", r"cell unused: pin B touches no device"),
    ("port_count.spice", "few", r"port_count.spice:9: xinv: 5 nodes for the 6 ports"),
    ("port_count.spice", "many", r"port_count.spice:13: xinv: 7 nodes for the 6 ports"),
    ("unknown_model.spice", "bad", r"unknown_model.spice:6: xr: sky130_fd_pr__res_generic_po is not a MOS device"),
    ("three_terminal.spice", "bad", r"three_terminal.spice:5: xn: .* needs 4 nodes, found 3"),
    ("body_not_rail.spice", "bad", r"cell bad: body of xn is on Y"),
    ("recursive.spice", "bad", r"recursive.spice:6: xagain: subcircuit loop_stage instantiates itself"),
    ("duplicate_instance.spice", "bad", r"duplicate_instance.spice:6: instance xn appears twice"),
    ("dangling_continuation.spice", "bad", r"dangling_continuation.spice:2: continuation line"),
    ("syntax.spice", "no_such_cell", r"syntax.spice: no subcircuit no_such_cell"),
    ("no_such_file.spice", "bad", r"no_such_file.spice: cannot read"),
])
def test_garbled_netlists(case, cell, message):
    with pytest.raises(NetlistError, match=message):
        read_cell(CASES / case, cell)


# kit

def test_wrong_kit_name():
    with pytest.raises(KitError, match="nokit"):
        kit_cell(INV4, pdk="nokit")


def test_wrong_kit_root(tmp_path):
    with pytest.raises(KitError, match=str(tmp_path)):
        kit_cell(INV4, pdk_root=str(tmp_path))


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__no_such_cell", "inv_4"])
def test_cell_not_in_kit(cell):
    with pytest.raises(NetlistError, match=cell):
        kit_cell(cell)


@pytest.mark.parametrize("cell, inputs, outputs", [
    ("sky130_fd_sc_hd__nor3_1", ("A", "B", "C"), ("Y",)),
    ("sky130_fd_sc_hd__a22oi_1", ("A1", "A2", "B1", "B2"), ("Y",)),
    ("sky130_fd_sc_hd__mux2i_1", ("A0", "A1", "S"), ("Y",)),
    ("sky130_fd_sc_hd__einvp_1", ("A", "TE"), ("Z",)),
])
def test_kit_cells(cell, inputs, outputs):
    kit = kit_cell(cell)
    assert kit.inputs == inputs
    assert kit.outputs == outputs
    assert kit.rails == tuple(RAILS)
    assert all(1 <= len(group.terminals) <= 3 for group in kit.groups)
    assert sorted(device for group in kit.groups for device in (d.name for d in group.devices)) == sorted(
        device.name for device in kit.devices
    )
    assert compare_with_kit(kit, kit) == []
