import numpy as np
import pytest

from irstage import index, logic, model


def small_model():
    axes = [np.array([0.0, 0.9, 1.8]), np.array([-0.2, 0.0, 1.8, 2.0])]
    values = np.arange(12.0).reshape(3, 4)
    group = model.GroupTable("n_A_VGND_Y", ["A", "Y"], ["VGND", "VNB"], axes,
                             {"A": values * 0, "Y": values, "VGND": -values, "VNB": values * 0},
                             axes, {"A": values * 1e-15, "Y": -values * 1e-15,
                                    "VGND": values * 0, "VNB": values * 0}, ["x.x0"])
    return model.Model("sky130_fd_sc_hd__inv_4", "tt", 1.8, 25.0, ["A"], ["Y"], [],
                       ["VPWR", "VPB", "VGND", "VNB"], [group], "0123456789abcdef", (-0.2, 2.0),
                       {"inside": 3})


def test_round_trip(tmp_path):
    path = tmp_path / "cell.npz"
    model.save(small_model(), path)
    loaded = model.load(path)
    assert loaded.cell == "sky130_fd_sc_hd__inv_4" and loaded.ports == ["A", "Y"]
    group = loaded.groups[0]
    assert group.terminals == ["A", "Y"]
    assert np.array_equal(group.current["Y"], np.arange(12.0).reshape(3, 4))
    assert np.array_equal(group.charge["Y"], -np.arange(12.0).reshape(3, 4) * 1e-15)
    assert loaded.range == (-0.2, 2.0)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.load(tmp_path / "absent.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not an archive")
    with pytest.raises(model.ModelError):
        model.load(garbled)
    other = tmp_path / "other.npz"
    np.savez(other, values=np.zeros(3))
    with pytest.raises(model.ModelError):
        model.load(other)


def test_liberty_index():
    slews = index.slews()
    assert len(slews) >= 10 and slews[0] == pytest.approx(5e-12) and slews[-1] == pytest.approx(1.5e-9)
    loads = index.loads(120e-15)
    assert len(loads) >= 10 and loads[0] == pytest.approx(0.5e-15) and loads[-1] == pytest.approx(120e-15)
    assert np.all(np.diff(slews) > 0) and np.all(np.diff(loads) > 0)
    with pytest.raises(ValueError):
        index.loads(0.4e-15)


def test_side_states_and_senses():
    cell = "sky130_fd_sc_hd__nand2_1"
    assert logic.side_states(cell, ["A", "B"], "Y", "A") == [({"B": 1}, "negative_unate")]
    assert logic.side_states(cell, ["A", "B"], "Y", "B") == [({"A": 1}, "negative_unate")]
    states = logic.side_states("sky130_fd_sc_hd__a22oi_1", ["A1", "A2", "B1", "B2"], "Y", "A1")
    assert len(states) == 3 and all(state["A2"] == 1 for state, _ in states)
    assert logic.when({"A": 1, "B": 0}) == "A&!B"
    assert logic.sdf_cond({"A": 1, "B": 0}) == "A == 1'b1 && B == 1'b0"
    assert logic.evaluate("!(A0&!S | A1&S)", {"A0": 1, "A1": 0, "S": 1}) == 1
    with pytest.raises(logic.LogicError):
        logic.evaluate("!(A&B)", {"A": 1})
    with pytest.raises(logic.LogicError):
        logic.function("sky130_fd_sc_hd__nokit_1", "Y")
