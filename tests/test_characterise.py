import numpy as np
import pytest

from irstage import cells, characterise, spec
from irstage.ngspice import run_chunks
from transistor import pin_charge_chunk

pytestmark = pytest.mark.ngspice


def test_axes_are_the_base_step_with_refinement_inside_the_rails(tt_models):
    for cell_model in tt_models.values():
        vdd = cell_model.vdd
        lower, upper = cell_model.range
        probe = cell_model.samples["probe"]
        assert lower <= min(probe["lowest"].values()) - characterise.MARGIN + 1e-12
        assert upper >= max(probe["highest"].values()) + characterise.MARGIN - 1e-12
        for group in cell_model.groups:
            inside = cell_model.samples["inside"][group.name]
            assert inside == characterise.sample_counts("tt", cell_model.cell)[group.name]
            base = characterise.channel_axis(vdd, lower, upper, inside)
            step = vdd / (inside - 1)
            fine = step / characterise.fine_count(inside)
            inserted = cell_model.samples["inserted"][group.name]
            for terminal, axis, count in zip(group.terminals, group.axes, inserted):
                # every base sample, gate axes included, and nothing else outside the rails
                assert np.all(np.isin(np.round(base / fine), np.round(axis / fine)))
                extra = np.setdiff1d(np.round(axis / fine), np.round(base / fine)) * fine
                assert len(extra) == count, (group.name, terminal)
                assert np.all((extra > 0) & (extra < vdd)), (group.name, terminal)
                assert np.allclose(np.round(axis / fine) * fine, axis, atol=1e-9)
                assert axis[0] <= lower + 1e-12 and axis[-1] >= upper - 1e-12
                assert axis[0] == base[0] and axis[-1] == base[-1]
                beyond = min((axis < -1e-12).sum(), (axis > vdd + 1e-12).sum())
                assert beyond >= 2
            # the gate axis is refined near the threshold, where the current bends most
            gate = group.axes[0]
            near = gate[(gate > 0.3) & (gate < 1.5)]
            assert np.min(np.diff(near)) <= step / 2 + 1e-9, group.name


def test_axes_are_those_the_refinement_lines_ask_for(tt_models, tmp_path):
    """the refinement of one group run afresh in ngspice gives the model's axes exactly"""
    nand2 = tt_models["sky130_fd_sc_hd__nand2_1"]
    corner = spec.corner("tt")
    cell = cells.read_cell("cells/sky130/sky130_fd_sc_hd__nand2_1.spice", "sky130_fd_sc_hd__nand2_1")
    group = next(g for g in cell.groups if g.name == "n_B_VGND_xnand.sn")
    inside = nand2.samples["inside"][group.name]
    chunk = characterise.refine_chunk(cell, group, corner, inside)
    found = run_chunks([chunk], tmp_path)[chunk.name]
    inserted = characterise.refinement(group, corner.vdd, inside, found)
    lower, upper = nand2.range
    axes = characterise.group_axes(group, corner.vdd, lower, upper, inside, inserted)
    table = next(g for g in nand2.groups if g.name == group.name)
    assert all(len(samples) > 0 for samples in inserted)
    for built, expected in zip(table.axes, axes):
        assert np.array_equal(built, expected)


def test_two_input_overshoot_in_range(tt_models):
    # both nand2_1 inputs switching together drive Y and the stack node furthest
    nand2 = tt_models["sky130_fd_sc_hd__nand2_1"]
    probe = nand2.samples["probe"]
    assert max(probe["highest"].values()) > 2.45
    assert min(probe["lowest"].values()) < -0.6
    lower, upper = nand2.range
    assert lower < -0.8 and upper > 2.65


def test_dc_table_against_cell_operating_point(tt_models, tmp_path):
    """the summed group currents at a grid point equal an ngspice operating point of the cell"""
    from irstage.ngspice import Chunk
    nand2 = tt_models["sky130_fd_sc_hd__nand2_1"]
    point = {"A": 1.8, "B": 1.8, "Y": 0.9, "xnand.sn": 0.225}
    total = {"Y": 0.0, "xnand.sn": 0.0}
    for group in nand2.groups:
        index = []
        for terminal, axis in zip(group.terminals, group.axes):
            found = np.nonzero(np.isclose(axis, point[terminal], atol=1e-9))[0]
            assert len(found) == 1, (group.name, terminal)
            index.append(found[0])
        for terminal in total:
            if terminal in group.terminals:
                total[terminal] += group.current[terminal][tuple(index)]
    deck = f"""* second simulation of nand2_1 with every node held
.lib "{spec.model_library()}" tt
.temp 25
.include "{(characterise.Path('cells/sky130/sky130_fd_sc_hd__nand2_1.spice')).resolve()}"
xdut a b 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1
vdd vdd 0 1.8
va a 0 1.8
vb b 0 1.8
vy y 0 0.9
vsn xdut.xnand.sn 0 0.225
.control
set wr_singlescale
op
wrdata op.txt i(vy) i(vsn)
quit
.endc
.end
"""
    result = run_chunks([Chunk("op", deck, {"op.txt": (1, 3)})], tmp_path)["op"]["op.txt"]
    assert total["Y"] == pytest.approx(-result[0, 1], rel=2e-3)
    assert total["xnand.sn"] == pytest.approx(-result[0, 2], rel=2e-3)


@pytest.mark.parametrize("group_name, lines", [
    ("n_A_Y_xnand.sn", [(2, [1.8, 0.9, None]), (2, [0.9, 0.0, None]), (2, [-0.9, -0.9, None]),
                        (1, [1.8, None, 0.0]), (0, [None, 0.0, 0.0])]),
    # the pull-up with its gate on and the output ramped was the slowest line to converge
    ("p_A_VPWR_Y", [(1, [0.0, None]), (1, [-0.9, None]), (1, [1.8, None]), (0, [None, 0.0])]),
])
def test_charge_line_independent_of_ramp_speed(tmp_path, group_name, lines):
    """a line ramped in T and in 4T gives the same charge within 0.5%, every terminal apart"""
    corner = spec.corner("tt")
    cell = cells.read_cell("cells/sky130/sky130_fd_sc_hd__nand2_1.spice", "sky130_fd_sc_hd__nand2_1")
    group = next(g for g in cell.groups if g.name == group_name)
    axes = characterise.group_axes(group, corner.vdd, -0.93, 2.75, characterise.INSIDE_SAMPLES)
    charge_axes = characterise.charge_grid(axes[0], corner.vdd, len(axes))
    names = list(group.terminals) + list(group.rails)
    chunks = []
    for factor in (1, 4):
        chunk, *_ = characterise.group_chunk(cell, group, corner, axes, charge_axes,
                                             ramp_time=characterise.RAMP_TIME * factor,
                                             lines=lines, with_dc=False)
        chunk.name = f"line{factor}"
        chunks.append(chunk)
    results = run_chunks(chunks, tmp_path)
    swings = []
    for factor in (1, 4):
        ramp = characterise.RAMP_TIME * factor
        data = results[f"line{factor}"]["charge.txt"]
        blocks = data[:, 1:].reshape(len(lines), characterise.LINE_ROWS, len(names))
        swings.append([characterise.line_charge(block, charge_axes[ramped], ramp)
                       for block, (ramped, _) in zip(blocks, lines)])
    for fast, slow in zip(*swings):
        for column, name in enumerate(names):
            scale = np.abs(slow[:, column]).max()
            assert scale > 0, name
            assert np.abs(fast[:, column] - slow[:, column]).max() <= 0.005 * scale, name


def line_against_table(tt_models, tmp_path, gate, stack):
    """a line along Y of nand2_1's three-terminal group, and the same differences from its table"""
    corner = spec.corner("tt")
    nand2 = tt_models["sky130_fd_sc_hd__nand2_1"]
    cell = cells.read_cell("cells/sky130/sky130_fd_sc_hd__nand2_1.spice", "sky130_fd_sc_hd__nand2_1")
    group = next(g for g in cell.groups if len(g.terminals) == 3)
    table = next(g for g in nand2.groups if g.name == group.name)
    axes = [np.asarray(axis) for axis in table.axes]
    chunk, *_ = characterise.group_chunk(cell, group, corner, axes, table.charge_axes,
                                         lines=[(1, [gate, None, stack])], with_dc=False)
    data = run_chunks([chunk], tmp_path)[chunk.name]["charge.txt"]
    line = characterise.line_charge(data[:, 1:], table.charge_axes[1])
    a = int(np.argmin(abs(table.charge_axes[0] - gate)))
    s = int(np.argmin(abs(table.charge_axes[2] - stack)))
    pairs = {}
    for column, name in enumerate(group.terminals):
        from_table = table.charge[name][a, :, s] - table.charge[name][a, 0, s]
        pairs[name] = (from_table, line[:, column] - line[0, column])
    return pairs


def test_assembled_charge_against_a_line_off_its_path(tt_models, tmp_path):
    """charge differences read from the assembled table against a ramp along a line that the
    assembly never used (the stack node at 0.9 V, not at 0 V); the device charges are not
    exactly path independent, and the charge tables answer to the pin capacitance bound"""
    bound = spec.limit("characterisation", "pin_capacitance_pct") / 100
    for name, (from_table, from_line) in line_against_table(tt_models, tmp_path, 1.8, 0.9).items():
        scale = np.abs(from_line).max()
        assert scale > 1e-16
        assert np.abs(from_table - from_line).max() <= bound * scale, name


def test_assembled_charge_along_its_own_path(tt_models, tmp_path):
    """a line on the assembly's own path (stack node at 0 V) reproduces the table"""
    for name, (from_table, from_line) in line_against_table(tt_models, tmp_path, 0.9, 0.0).items():
        assert np.abs(from_table - from_line).max() <= 1e-3 * np.abs(from_line).max(), name


@pytest.mark.parametrize("cell, pin, state", [
    ("sky130_fd_sc_hd__inv_4", "A", {}),
    ("sky130_fd_sc_hd__nand2_1", "A", {"B": 1}),
    ("sky130_fd_sc_hd__nand2_1", "B", {"A": 1}),
])
def test_pin_charge_against_a_cell_transient(tt_models, tmp_path, cell, pin, state):
    """charge into an input over its swing, settled model against the integrated pin current of
    the whole cell in ngspice, a second simulation that shares no table"""
    from irstage.timing import pin_charge
    cell_model = tt_models[cell]
    vdd = cell_model.vdd
    corner = spec.corner("tt")
    chunk = pin_charge_chunk(cells.read_cell(spec.netlist_path(cell), cell), corner, pin, state, "pin")
    simulated = run_chunks([chunk], tmp_path)["pin"]["charge.txt"][-1, 1]
    model_charge = pin_charge(cell_model, pin, state, vdd)
    percent = spec.limit("characterisation", "pin_capacitance_pct")
    floor = spec.limit("characterisation", "pin_capacitance_ff") * 1e-15 * vdd
    assert simulated > 0
    assert abs(model_charge - simulated) <= max(percent / 100 * simulated, floor)


def test_packed_groups_give_the_tables_of_single_runs(tmp_path):
    """the two-terminal groups of nand2_1 in one deck on prefixed nets, against each group in
    a deck of its own"""
    corner = spec.corner("tt")
    cell = cells.read_cell("cells/sky130/sky130_fd_sc_hd__nand2_1.spice", "sky130_fd_sc_hd__nand2_1")
    groups = [group for group in cell.groups if len(group.terminals) == 2][:2]
    plans = []
    for group in groups:
        axes = characterise.group_axes(group, corner.vdd, -0.3, 2.1, 5)
        charge_axes = characterise.charge_grid(axes[0], corner.vdd, len(axes))
        lines = characterise.charge_lines(axes, charge_axes)[-3:]
        plans.append((group, axes, charge_axes, lines))
    packed, orders = characterise.group_pack(cell, plans, corner, "packed")
    chunks = [packed]
    for group, axes, charge_axes, lines in plans:
        chunk, *_ = characterise.group_chunk(cell, group, corner, axes, charge_axes, lines=lines,
                                             name=f"single_{group.name}")
        chunks.append(chunk)
    results = run_chunks(chunks, tmp_path, jobs=2)
    assert [prefix for prefix, _, _ in orders] == [f"g{k}_" for k in range(len(groups))]
    for (group, axes, charge_axes, lines), (prefix, swept, looped) in zip(plans, orders):
        names = list(group.terminals) + list(group.rails)
        single = results[f"single_{group.name}"]
        together = results["packed"]
        alone = characterise.dc_tables(single["dc.txt"], axes, swept, looped, names)
        pooled = characterise.dc_tables(together[prefix + "dc.txt"], axes, swept, looped, names)
        for name in names[1:]:
            scale = np.abs(alone[name]).max()
            assert scale > 0, (group.name, name)
            assert np.abs(pooled[name] - alone[name]).max() <= 1e-6 * scale, (group.name, name)
        # charge lines compared as the currents ngspice wrote
        alone = single["charge.txt"][:, 1:]
        pooled = together[prefix + "charge.txt"][:, 1:]
        assert alone.shape == pooled.shape
        assert np.abs(pooled - alone).max() <= 1e-6 * np.abs(alone).max(), group.name
