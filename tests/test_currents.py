import dataclasses
import json
import re
import zlib

import numpy as np
import pytest

from irstage import currents, model, solver, spec
from irstage.currents import Comparison, CurrentError, Report
from irstage.model import GroupTable, Model, ModelError
from irstage.ngspice import Chunk, SpiceError, run_chunk

INV = "sky130_fd_sc_hd__inv_4"
NAND = "sky130_fd_sc_hd__nand2_1"
RAILS = ["VPWR", "VPB", "VGND", "VNB"]
VDD = 1.8
STEP = VDD / 16
CHANNEL = np.arange(-8, 25) * STEP
# an axis refined between 0.45 V and 1.0125 V, as characterisation inserts samples
REFINED = np.unique(np.round(np.concatenate([CHANNEL, np.arange(0.45, 1.0125, STEP / 4)]), 12))


# synthetic models on the netlists' own groups

def table(name, terminals, rails, axes, functions):
    grid = np.meshgrid(*axes, indexing="ij")
    shape = grid[0].shape
    current = {terminal: np.asarray(functions.get(terminal, lambda *v: np.zeros(shape))(*grid),
                                    dtype=float) * np.ones(shape)
               for terminal in terminals}
    current.update({rail: np.zeros(shape) for rail in rails})
    charge = {name_: np.zeros(shape) for name_ in current}
    return GroupTable(name, list(terminals), list(rails), [np.array(a) for a in axes], current,
                      [np.array(a) for a in axes], charge, [])


def synthetic(cell, inputs, outputs, inner, groups):
    return Model(cell, "tt", VDD, 25.0, inputs, outputs, inner, RAILS, groups,
                 model.netlist_hash(spec.netlist_path(cell)), "synthetic", (-0.8, 2.6), {})


def inverter(scale=1e-4):
    groups = [table("n_A_VGND_Y", ["A", "Y"], ["VGND", "VNB"], [CHANNEL, CHANNEL],
                    {"Y": lambda a, y: scale * a * y}),
              table("p_A_VPWR_Y", ["A", "Y"], ["VPWR", "VPB"], [REFINED, CHANNEL],
                    {"Y": lambda a, y: -scale * (VDD - a) * (VDD - y)})]
    return synthetic(INV, ["A"], ["Y"], [], groups)


def leaky_stack():
    """a stack node tied to Y by 1 nS; the lower device pushes 1 uA a volt of B above half the
    supply into it, which puts the node's balance far beyond the table"""
    groups = [table("n_A_Y_xnand.sn", ["A", "Y", "xnand.sn"], ["VNB"], [CHANNEL] * 3,
                    {"Y": lambda a, y, s: 1e-9 * (y - s),
                     "xnand.sn": lambda a, y, s: 1e-9 * (s - y)}),
              table("n_B_VGND_xnand.sn", ["B", "xnand.sn"], ["VGND", "VNB"], [CHANNEL] * 2,
                    {"xnand.sn": lambda b, s: 1e-6 * np.maximum(b - VDD / 2, 0.0)}),
              table("p_A_VPWR_Y", ["A", "Y"], ["VPWR", "VPB"], [CHANNEL] * 2, {}),
              table("p_B_VPWR_Y", ["B", "Y"], ["VPWR", "VPB"], [CHANNEL] * 2, {})]
    return synthetic(NAND, ["A", "B"], ["Y"], ["xnand.sn"], groups)


def distances_ok(values, axes, share):
    """every value at least share of its local interval from every sample, by brute force"""
    for value in values:
        for axis in axes:
            right = next(k for k, sample in enumerate(axis) if sample > value)
            interval = axis[right] - axis[right - 1]
            if min(abs(sample - value) for sample in axis) < share * interval:
                return False
    return True


# the draw

def test_draw_repeats_with_its_seed_and_differs_with_another():
    cell_model = inverter()
    grids = currents.port_grids(cell_model)
    first, again, other = (currents.draw(cell_model, grids, ["A", "Y"], 200,
                                         np.random.default_rng(seed))
                           for seed in (currents.GATE_SEED, currents.GATE_SEED,
                                        currents.DEVELOPMENT_SEED))
    assert currents.GATE_SEED != currents.DEVELOPMENT_SEED
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_draw_lies_inside_the_rails_and_off_every_grid_line():
    cell_model = inverter()
    grids = currents.port_grids(cell_model)
    assert len(grids["A"]) == 2
    points = currents.draw(cell_model, grids, ["A", "Y"], 400, np.random.default_rng(1))
    assert np.all((points > 0) & (points < VDD))
    assert distances_ok(points[:, 0], [CHANNEL, REFINED], currents.MARGIN)
    assert distances_ok(points[:, 1], [CHANNEL], currents.MARGIN)
    # the refined stretch of A has its own, narrower margin, and points do land in it
    assert np.any((points[:, 0] > 0.45) & (points[:, 0] < 1.0125))


def test_margin_is_a_quarter_of_the_local_interval():
    axis = np.array([0.0, 0.4, 0.6, 1.8])
    values = np.array([0.099, 0.101, 0.449, 0.451, 0.549, 0.551, 0.899, 0.901])
    assert currents.off_grid(values, [axis]).tolist() == [False, True, False, True,
                                                          True, False, False, True]
    # a sample of either axis of a port counts
    assert not currents.off_grid(np.array([0.2]), [axis, np.array([0.0, 0.21, 1.8])])[0]


def test_band_has_one_coordinate_beyond_a_rail():
    cell_model = inverter()
    grids = currents.port_grids(cell_model)
    rows = currents.draw_band(cell_model, grids, ["A", "Y"], 200, np.random.default_rng(2))
    outside = (rows <= 0) | (rows >= VDD)
    assert np.all(outside.sum(axis=1) == 1)
    assert np.all(rows > -0.8) and np.all(rows < 2.6)
    assert np.any(rows < 0) and np.any(rows > VDD)
    assert distances_ok(rows[:, 0], [CHANNEL, REFINED], currents.MARGIN)
    assert distances_ok(rows[:, 1], [CHANNEL], currents.MARGIN)


def garbled(change):
    cell_model = inverter()
    group = cell_model.groups[1]
    axes = [axis.copy() for axis in group.axes]
    change(cell_model, group, axes)
    return dataclasses.replace(cell_model, groups=[cell_model.groups[0],
                                                   dataclasses.replace(group, axes=axes)])


def drop_axis(cell_model, group, axes):
    axes.pop()


def nan_sample(cell_model, group, axes):
    axes[0][3] = np.nan


def descending(cell_model, group, axes):
    axes[0][[3, 4]] = axes[0][[4, 3]]


def inside_rails(cell_model, group, axes):
    axes[1] = np.linspace(0.1, VDD, len(axes[1]))


@pytest.mark.parametrize("change, message", [
    (drop_axis, "1 axes for 2 terminals"),
    (nan_sample, "not a finite ascending axis"),
    (descending, "not a finite ascending axis"),
    (inside_rails, "inside the rails"),
])
def test_garbled_axes_fail(change, message):
    with pytest.raises(CurrentError, match=message):
        currents.port_grids(garbled(change))


def test_port_without_an_axis_fails():
    cell_model = dataclasses.replace(inverter(), inner=["xinv.spare"])
    with pytest.raises(CurrentError, match="no current axis for xinv.spare"):
        currents.port_grids(cell_model)


@pytest.mark.parametrize("span", [(0.1, 2.6), (-0.8, 1.7), (np.nan, 2.6), (0.0,)])
def test_model_without_a_band_fails(span):
    cell_model = dataclasses.replace(inverter(), range=span)
    with pytest.raises(CurrentError, match="band|range"):
        currents.band_limits(cell_model, [CHANNEL])


def test_missing_current_table_fails():
    group = inverter().groups[0]
    group = dataclasses.replace(group, current={"A": group.current["A"]})
    with pytest.raises(CurrentError, match="no current table for Y"):
        currents.model_group_currents(group, np.array([[0.5, 0.5]]))


@pytest.mark.parametrize("content", [None, b"not a model"])
def test_missing_or_garbled_model_file_fails(tmp_path, content):
    path = tmp_path / "cell.npz"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(ModelError):
        model.load(path)


# the bound and the worst picks

def comparison(errors, name="Y", peak=1e-3, reasons=None):
    errors = np.asarray(errors, dtype=float).reshape(len(errors), -1)
    points = np.linspace(0.1, 1.7, len(errors))[:, None] * np.ones(errors.shape[1])
    spice = np.full(errors.shape, 4e-4)
    ports = [f"{name}{k}" for k in range(errors.shape[1])]
    return Comparison(name, ports, points, spice + errors, spice,
                      reasons or [None] * len(errors), peak)


def report(cell, groups):
    return Report(INV, "tt", currents.GATE_SEED, 1e-3, {"A": 0.0, "Y": VDD}, "Y",
                  spec.limit("characterisation", "current_unseen_pct_of_peak"), cell,
                  comparison([0.0]), groups, [comparison([0.0], group.name) for group in groups],
                  {"ngspice": 1.0, "model": 0.1, "total": 1.1})


@pytest.mark.parametrize("share, passed", [(1.0005, False), (0.9995, True)])
def test_bound_on_the_cell(share, passed):
    bound = spec.limit("characterisation", "current_unseen_pct_of_peak")
    error = share * bound / 100 * 1e-3
    found = report(comparison([1e-6, -error, 2e-6]), [comparison([1e-6], "n_A_VGND_Y")])
    assert found.passed is passed
    assert found.points.worst.percent == pytest.approx(share * bound, rel=1e-9)
    assert ("over the bound" in currents.log_lines(found)[0]) is not passed
    assert currents.as_dict(found)["passed"] is passed


@pytest.mark.parametrize("share, passed", [(1.0005, False), (0.9995, True)])
def test_bound_on_a_group(share, passed):
    bound = spec.limit("characterisation", "current_unseen_pct_of_peak")
    error = share * bound / 100 * 1e-3
    found = report(comparison([1e-6]), [comparison([1e-6], "n_A_VGND_Y"),
                                        comparison([[0.0, error]], "p_A_VPWR_Y")])
    assert found.passed is passed
    lines = currents.log_lines(found)
    assert ("over the bound" in lines[0]) is not passed
    assert ("over the bound" in lines[2]) is not passed
    assert "over the bound" not in lines[1]


@pytest.mark.parametrize("errors, row", [([[3e-6, 0.0], [0.0, -1e-6], [2e-6, 1e-6]], 0),
                                         ([[2e-6, 1e-6], [0.0, -1e-6], [0.0, -3e-6]], 2)])
def test_worst_of_the_cell_in_either_order(errors, row):
    worst = comparison(errors).worst
    assert worst.percent == pytest.approx(0.3, rel=1e-9)
    assert worst.index == row
    assert worst.port == ("Y0" if row == 0 else "Y1")
    where = pytest.approx(0.1 + 0.8 * row)
    assert worst.point == {"Y0": where, "Y1": where}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_group_in_either_order(order):
    groups = [comparison([1e-6, -2e-6], "n_A_VGND_Y"), comparison([-5e-6, 1e-6], "p_A_VPWR_Y")]
    found = report(comparison([0.0]), [groups[k] for k in order])
    assert found.worst_group.name == "p_A_VPWR_Y"
    assert found.worst_group.worst.percent == pytest.approx(0.5, rel=1e-9)


def test_unsettled_group_is_the_worst():
    groups = [comparison([5e-6], "n_A_VGND_Y"), comparison([0.0, 0.0], "p_A_VPWR_Y",
                                                           reasons=[None, "off the table"])]
    for order in (groups, groups[::-1]):
        assert report(comparison([0.0]), order).worst_group.name == "p_A_VPWR_Y"


@pytest.mark.parametrize("flip", [False, True])
def test_peak_in_either_order(flip):
    rows = np.array([[0.0, 0.0], [VDD, VDD], [0.0, VDD]])
    currents_ = np.array([[0.0, -1e-4], [0.0, 3e-4], [0.0, -2.5e-4]])
    if flip:
        rows, currents_ = rows[::-1], currents_[::-1]
    peak, where, output = currents.peak_current(rows, currents_, ["A", "Y"], ["Y"])
    assert peak == pytest.approx(3e-4)
    assert where == {"A": VDD, "Y": VDD}
    assert output == "Y"


def test_peak_without_current_fails():
    with pytest.raises(CurrentError, match="no output current"):
        currents.peak_current(np.zeros((2, 2)), np.zeros((2, 2)), ["A", "Y"], ["Y"])


# ngspice output

def spice_table(rows, amps):
    return np.hstack([np.arange(len(rows))[:, None], -amps, rows])


def test_held_currents_take_the_cells_sign():
    rows = np.array([[0.3, 1.2], [0.7, 0.4], [1.1, 1.7]])
    amps = np.array([[1e-12, -2e-4], [0.0, 1e-4], [-1e-12, 3e-5]])
    found = currents.held_currents(spice_table(rows, amps), rows, ["A", "Y"], "test")
    assert np.array_equal(found, amps)


def bad_rows(table):
    return table[:-1]


def bad_number(table):
    table[1, 2] = np.nan
    return table


def bad_order(table):
    return table[[1, 0, 2]]


def bad_volts(table):
    table[2, 4] += 2e-9
    return table


@pytest.mark.parametrize("change, error, message", [
    (bad_rows, SpiceError, "table of shape"),
    (bad_number, SpiceError, "non-finite"),
    (bad_order, SpiceError, "in order"),
    (bad_volts, CurrentError, "point 2 held Y at"),
])
def test_garbled_ngspice_tables_fail(change, error, message):
    rows = np.array([[0.3, 1.2], [0.7, 0.4], [1.1, 1.7]])
    table = spice_table(rows, np.full(rows.shape, 1e-5))
    with pytest.raises(error, match=message):
        currents.held_currents(change(table), rows, ["A", "Y"], "test")


@pytest.mark.parametrize("text, message", [
    (None, "wrote no points.txt"),
    ("0 0 0 0 0\n1 0 0 0 0\n", "rows, expected"),
    ("0 0 0 0 x\n", "not numeric"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, text, message):
    fake = tmp_path / "ngspice"
    script = "#!/bin/sh\n" + (f"printf '{text}' > points.txt\n" if text is not None else "")
    fake.write_text(script)
    fake.chmod(0o755)
    with pytest.raises(SpiceError, match=message):
        currents.check_cell(inverter(), spec.netlist_path(INV), tmp_path / "runs", jobs=1,
                            ngspice=str(fake))


def test_too_few_points_fail(tmp_path):
    with pytest.raises(CurrentError, match="at least 200"):
        currents.check_cell(inverter(), spec.netlist_path(INV), tmp_path, count=199)


def test_model_of_another_netlist_fails(tmp_path):
    cell_model = dataclasses.replace(inverter(), netlist_hash="0" * 16)
    with pytest.raises(CurrentError, match="another netlist"):
        currents.check_cell(cell_model, spec.netlist_path(INV), tmp_path)


# the model side

def test_unsettled_points_are_misses_with_their_reason(monkeypatch):
    # a point that cannot settle spends every iteration of every shunt step, so fewer of them
    # keep the test short without changing what it judges
    monkeypatch.setattr(solver, "DC_ITERATIONS", 40)
    cell_model = leaky_stack()
    rows = np.array([[0.4, 0.3, 1.0], [0.4, 1.2, 1.0], [0.5, 0.5, 0.7], [0.6, 1.5, 0.7]])
    values, reasons = currents.model_cell_currents(cell_model, ["A", "B", "Y"], rows)
    assert reasons[0] is None and reasons[2] is None
    # the solve holds the node at the table's edge, where it fails by the iteration count
    assert "member 1 did not converge" in reasons[1] and "xnand.sn" in reasons[1]
    assert "member 3 did not converge" in reasons[3] and "xnand.sn" in reasons[3]
    assert np.all(np.isfinite(values[[0, 2]]))

    # the settled points agree exactly, yet the misses fail the check
    spice = np.where(np.isfinite(values), values, 0.0)
    found = report(Comparison(NAND, ["A", "B", "Y"], rows, values, spice, reasons, 1e-3),
                   [comparison([0.0], "n_A_Y_xnand.sn")])
    assert found.points.worst.percent == 0.0
    assert not found.passed
    line = currents.log_lines(found)[0]
    # an unsettled run is no catch by the bound, so the fault entry's text must not appear
    assert "failed, unsettled: cell, 2 unsettled" in line
    assert "over the bound" not in line
    assert len(currents.as_dict(found)["cell_points"]["unsettled"]) == 2


def hand_trilinear(axes, values, point):
    """the eight corners of the grid cell around point, each weighted by its opposite volume"""
    lower = [max(k for k in range(len(axis) - 1) if axis[k] <= x) for axis, x in zip(axes, point)]
    total = 0.0
    for corner in range(8):
        weight = 1.0
        index = []
        for k in range(3):
            bit = (corner >> k) & 1
            left, right = axes[k][lower[k]], axes[k][lower[k] + 1]
            share = (point[k] - left) / (right - left)
            weight *= share if bit else 1 - share
            index.append(lower[k] + bit)
        total += weight * values[tuple(index)]
    return total


def test_group_current_against_a_hand_trilinear_interpolation():
    rng = np.random.default_rng(3)
    axes = [np.array([-0.5, 0.0, 0.3, 0.9, 1.8, 2.2]), np.array([-0.4, 0.0, 0.7, 1.1, 1.8, 2.4]),
            np.array([-0.6, 0.0, 0.45, 1.8, 2.0])]
    group = table("n_A_Y_xnand.sn", ["A", "Y", "xnand.sn"], ["VNB"], axes, {})
    group.current = {name: rng.uniform(-1e-4, 1e-4, size=[len(a) for a in axes])
                     for name in group.current}
    # off the grid in every axis, then in the last interval of every axis
    points = np.array([[0.52, 0.81, 0.17], [2.05, 2.3, 1.93]])
    values, reasons = currents.model_group_currents(group, points)
    assert reasons == [None, None]
    for row, point in enumerate(points):
        for column, terminal in enumerate(group.terminals):
            expected = hand_trilinear(axes, group.current[terminal], point)
            assert values[row, column] == pytest.approx(expected, rel=1e-12, abs=1e-20)


def test_group_point_outside_the_table_is_a_miss():
    group = inverter().groups[0]
    values, reasons = currents.model_group_currents(group, np.array([[0.5, 0.5], [0.5, 2.8]]))
    assert reasons[0] is None and "outside" in reasons[1]
    assert np.all(np.isfinite(values[0])) and np.all(np.isnan(values[1]))


# against ngspice on the build's models

@pytest.fixture(scope="session")
def gate_reports(tt_models, tmp_path_factory):
    folder = tmp_path_factory.mktemp("currents")
    return {cell: currents.check_cell(found, spec.netlist_path(cell), folder, jobs=2)
            for cell, found in tt_models.items()}


@pytest.mark.ngspice
def test_build_models_pass_the_gate_draw(gate_reports):
    for cell, found in gate_reports.items():
        assert found.seed == currents.GATE_SEED
        assert found.points.count == 200 and not found.points.misses
        assert all(group.count == 200 and not group.misses for group in found.groups)
        assert found.band.count == 50
        assert found.peak > 1e-5
        assert found.passed, currents.log_lines(found)
        assert currents.log_lines(found)[0].endswith("passed")
        assert len(currents.log_lines(found)) == 1 + len(found.groups)
        assert json.loads(json.dumps(currents.as_dict(found)))["passed"] is True


@pytest.mark.ngspice
def test_one_point_against_an_operating_point(gate_reports, tmp_path):
    found = gate_reports[NAND]
    column = found.points.ports.index("Y")
    row = int(np.argmax(np.abs(found.points.spice[:, column])))
    point = dict(zip(found.points.ports, found.points.points[row]))
    corner = spec.corner("tt")
    deck = f"""* nand2_1 held at one drawn point, operating point
.lib "{spec.model_library()}" {corner.process}
.temp {corner.temp}
.option gmin=1e-12 reltol=1e-6 abstol=1e-14 vntol=1e-8
.include "{spec.netlist_path(NAND)}"
xdut a b 0 0 supply supply y {NAND}
vsupply supply 0 {VDD}
va a 0 {point['A']}
vb b 0 {point['B']}
vy y 0 {point['Y']}
.control
op
print i(vy)
.endc
.end
"""
    run_chunk(Chunk("op", deck, {}), tmp_path)
    log = (tmp_path / "op" / "ngspice.out").read_text()
    match = re.search(r"i\(vy\)\s*=\s*(\S+)", log)
    assert match, log[-500:]
    into_y = -float(match.group(1))
    assert abs(into_y) > 1e-5
    assert found.points.spice[row, column] == pytest.approx(into_y, rel=1e-4)


@pytest.mark.ngspice
def test_group_current_at_a_drawn_point_by_hand(gate_reports, tt_models):
    found = gate_reports[NAND]
    group = next(g for g in tt_models[NAND].groups if g.name == "n_A_Y_xnand.sn")
    checked = next(g for g in found.groups if g.name == group.name)
    point = checked.points[0]
    for column, terminal in enumerate(group.terminals):
        expected = hand_trilinear(group.axes, group.current[terminal], point)
        assert checked.model[0, column] == pytest.approx(expected, rel=1e-12, abs=1e-20)


def flipped(cell_model, terminal):
    groups = []
    for group in cell_model.groups:
        if terminal in group.terminals:
            axis = group.terminals.index(terminal)
            group = dataclasses.replace(group, current={
                name: np.flip(values, axis=axis).copy() for name, values in group.current.items()})
        groups.append(group)
    return dataclasses.replace(cell_model, groups=groups)


@pytest.mark.ngspice
def test_nand2_with_its_output_axis_reversed_fails_by_the_bound(tt_models, tmp_path):
    found = currents.check_cell(flipped(tt_models[NAND], "Y"), spec.netlist_path(NAND), tmp_path,
                                jobs=2)
    assert not found.passed
    worst = max([found.points.worst.percent]
                + [group.worst.percent for group in found.groups if group.worst is not None])
    assert worst > found.bound
    assert "over the bound" in currents.log_lines(found)[0]


def renamed(group, name, terminals):
    mapping = dict(zip(group.terminals, terminals))
    return dataclasses.replace(
        group, name=name, terminals=list(terminals),
        current={mapping.get(key, key): value for key, value in group.current.items()},
        charge={mapping.get(key, key): value for key, value in group.charge.items()})


@pytest.mark.ngspice
def test_two_stage_model_settles_at_every_point(tt_models):
    """an inverter stage driving the gate of a stack's lower device, from the build's tables;
    the dc solve that scaled its whole update to its largest entry ran the stack node off the
    table at 93 of these points"""
    inverter_groups = {group.name: group for group in tt_models[INV].groups}
    nand_groups = {group.name: group for group in tt_models[NAND].groups}
    groups = [renamed(inverter_groups["n_A_VGND_Y"], "n_S_VGND_S_N", ["S", "S_N"]),
              renamed(inverter_groups["p_A_VPWR_Y"], "p_S_VPWR_S_N", ["S", "S_N"]),
              renamed(nand_groups["n_A_Y_xnand.sn"], "n_A_Y_sn", ["A", "Y", "sn"]),
              renamed(nand_groups["n_B_VGND_xnand.sn"], "n_S_N_VGND_sn", ["S_N", "sn"]),
              nand_groups["p_A_VPWR_Y"]]
    cell_model = dataclasses.replace(tt_models[NAND], cell="two_stage", inputs=["A", "S"],
                                     inner=["S_N", "sn"], groups=groups)
    grids = currents.port_grids(cell_model)
    rng = np.random.default_rng([currents.DEVELOPMENT_SEED, zlib.crc32(b"two_stage")])
    rows = currents.draw(cell_model, grids, ["A", "S", "Y"], 200, rng)
    values, reasons = currents.model_cell_currents(cell_model, ["A", "S", "Y"], rows)
    assert [reason for reason in reasons if reason] == []
    assert np.all(np.isfinite(values))
