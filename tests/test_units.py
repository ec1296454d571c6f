from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from irstage import cells, characterise, spec

ROOT = Path(__file__).resolve().parent.parent
INV4 = "sky130_fd_sc_hd__inv_4"


# range probe

@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_probe_extremes_per_port(order):
    cell = SimpleNamespace(outputs=("Y",), inner=("xnand.sn",))
    columns = np.array([[1.8, 2.55, 0.3, -0.1],      # Y peaks high in row 1
                        [0.0, 0.2, -0.73, 0.4]])     # the stack node dips in row 2
    columns = columns[order]
    data = np.column_stack([np.arange(4) * 1e-12, columns.T])
    lowest, highest = characterise.probe_extremes(cell, data)
    first, second = ("Y", "xnand.sn") if order == [0, 1] else ("xnand.sn", "Y")
    assert lowest == {first: -0.1, second: -0.73}
    assert highest == {first: 2.55, second: 0.4}


# dc assembly

def sweep(axes, current, order):
    """rows as ngspice writes them: the looped axis outermost, then the swept axes with the
    first-named sweep innermost; columns scale, currents, terminal voltages"""
    grids = np.meshgrid(*[axes[k] for k in order], indexing="ij")
    volts = [None] * len(axes)
    for k, grid in zip(order, grids):
        volts[k] = grid.ravel()
    currents = [function(*volts) for function in current]
    return np.column_stack([volts[order[-1]], *currents, *volts])


AXES = [np.array([0.0, 0.9, 1.8]), np.array([-0.2, 0.0, 1.8, 2.0]), np.array([0.0, 0.45])]
CURRENTS = [lambda a, y, s: 1e-6 * (1 + a + 10 * y + 100 * s),
            lambda a, y, s: -2e-6 * (a - y * s)]


def test_dc_tables_follow_the_axes():
    data = sweep(AXES, CURRENTS, [0, 1, 2])
    tables = characterise.dc_tables(data, AXES, [2, 1], [0], ["A", "Y"])
    grid = np.meshgrid(*AXES, indexing="ij")
    # ngspice reports the current into a source; the group draws the opposite
    assert np.allclose(tables["A"], -CURRENTS[0](*grid), rtol=1e-12, atol=0)
    assert np.allclose(tables["Y"], -CURRENTS[1](*grid), rtol=1e-12, atol=0)


def test_dc_tables_of_one_and_two_terminals():
    axes = AXES[:2]
    data = sweep(axes, [lambda a, y: a + 3 * y], [0, 1])
    assert np.allclose(characterise.dc_tables(data, axes, [1], [0], ["A"])["A"],
                       -np.add.outer(axes[0], 3 * axes[1]))
    data = sweep(axes[:1], [lambda a: 2 * a], [0])
    assert np.allclose(characterise.dc_tables(data, axes[:1], [0], [], ["A"])["A"], -2 * axes[0])


@pytest.mark.parametrize("order", [[0, 2, 1], [1, 0, 2], [2, 1, 0]])
def test_dc_sweep_in_another_order_refused(order):
    data = sweep(AXES, CURRENTS, order)
    with pytest.raises(ValueError, match="dc sweep order differs"):
        characterise.dc_tables(data, AXES, [2, 1], [0], ["A", "Y"])


def test_dc_voltage_off_its_sample_refused():
    data = sweep(AXES, CURRENTS, [0, 1, 2])
    data[5, -2] += 1e-3
    with pytest.raises(ValueError, match="dc sweep order differs"):
        characterise.dc_tables(data, AXES, [2, 1], [0], ["A", "Y"])


def test_dc_column_missing_refused():
    data = sweep(AXES, CURRENTS, [0, 1, 2])
    with pytest.raises(ValueError, match="columns"):
        characterise.dc_tables(data[:, :-1], AXES, [2, 1], [0], ["A", "Y"])


# group decks

def test_gate_tied_to_its_channel_refused(tmp_path):
    text = (ROOT / "cells" / "sky130" / f"{INV4}.spice").read_text()
    line = "xn0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    assert line in text
    path = tmp_path / "diode.spice"
    path.write_text(text.replace(line, line.replace("Y A VGND", "Y Y VGND")))
    cell = cells.read_cell(path, INV4)
    tied = [group for group in cell.groups if group.gate in group.channel]
    assert [group.name for group in tied] == ["n_Y_VGND_Y"]
    corner = spec.corner("tt")
    axes = [characterise.channel_axis(corner.vdd, -0.5, 2.3, characterise.INSIDE_SAMPLES)]
    with pytest.raises(ValueError, match="n_Y_VGND_Y: a gate tied to its channel"):
        characterise.group_chunk(cell, tied[0], corner, axes, axes)
