import json

import numpy as np
import pytest

from irstage import model, report

CELL = "sky130_fd_sc_hd__inv_4"


def small_model():
    axes = [np.array([-0.2, 0.0, 0.9, 1.8, 2.0]), np.array([-0.2, 0.0, 0.9, 1.8, 2.0])]
    values = np.arange(25.0).reshape(5, 5)
    group = model.GroupTable("n_A_VGND_Y", ["A", "Y"], ["VGND", "VNB"], axes,
                             {"A": values * 0, "Y": values, "VGND": -values, "VNB": values * 0},
                             axes, {"A": values, "Y": values, "VGND": values, "VNB": values})
    return model.Model(CELL, "tt", 1.8, 25.0, ["A"], ["Y"], [], ["VPWR", "VPB", "VGND", "VNB"],
                       [group], "0" * 16, "1" * 16, (-0.2, 2.0),
                       {"inside": {"n_A_VGND_Y": 9}, "dc_points": 25, "charge_lines": 6, "runs": 4},
                       leakage=[{"state": {"A": 0}, "currents": {"VPWR": 2e-12, "VGND": -2e-12}},
                                {"state": {"A": 1}, "currents": {"VPWR": 1e-12, "VPB": 4e-12}}])


def comparison(percent):
    return {"worst": {"percent": percent}}


def build(tmp_path, error_ff=0.01):
    folder = tmp_path / "tt"
    model.save(small_model(), folder / "mcsm" / f"{CELL}.npz")
    worst = {"pin": "A", "state": {}, "edge": "rise", "model_ff": 8.23, "ngspice_ff": 8.22,
             "error_ff": error_ff, "bound_ff": 0.411}
    checks = {"current": {"peak_a": 1.2e-3, "passed": True, "cell_points": comparison(0.05),
                          "band": comparison(5.0),
                          "groups": {"n_A_VGND_Y": {**comparison(0.04), "band": comparison(5.5)}}},
              "capacitance": {"cases": [worst], "worst": worst, "passed": True}}
    (folder / "checks").mkdir(parents=True)
    (folder / "checks" / f"{CELL}.json").write_text(json.dumps(checks))
    study = {"seed": 8123, "share": 0.5, "stage_share": 1.0, "counts": [9, 17],
             "chosen": {CELL: {"n_A_VGND_Y": 9}},
             "figures": {CELL: {str(count): {"groups": {"n_A_VGND_Y": 0.04}, "cell": 0.05,
                                             "capacitance": 0.01, "stage": stage}
                                for count, stage in ((9, 0.62), (17, 0.31))}}}
    (folder / "study").mkdir()
    (folder / "study" / "samples.json").write_text(json.dumps(study))
    return tmp_path


def test_ratio_against_the_reference_by_hand(tmp_path):
    text = report.characterisation("tt", [CELL], build(tmp_path), "a test run", {CELL: 25.0})
    # one input: the reference's 10 s, so 25 s is a ratio of 2.50
    assert f"| {CELL} | 1 | 1 | 25 | 6 | 4 | 25.0 s | 10 s | 2.50 |" in text
    # lines along Y at each of the five held A samples, and one along A
    assert "| n_A_VGND_Y | 9 | 5 x 5 | 25 | 5 x 5 | 6 | 0.040% | 5.50% |" in text
    # leakage power: the supply rails at 1.8 V, 3.6 pW with A low and 9.0 pW with A high
    assert f"| {CELL} | 2 | 3.60 pW | 9.00 pW |" in text
    assert "a test run" in text
    # cell error, capacitance and stage share at 9 and 17 samples
    assert f"| {CELL} | 0.050% | 0.050% | 0.01 | 0.01 | 0.62 | 0.31 |" in text


def test_cell_without_timing_says_so(tmp_path):
    text = report.characterisation("tt", [CELL], build(tmp_path), "a test run", {})
    assert "not timed" in text


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / "tt" / "study" / "samples.json").unlink(), "missing"),
    (lambda root: (root / "tt" / "checks" / f"{CELL}.json").write_text("{"), "Expecting"),
    (lambda root: (root / "tt" / "checks" / f"{CELL}.json").write_text('{"current": {}}'),
     "no entry"),
])
def test_missing_and_garbled_inputs_fail(tmp_path, damage, message):
    root = build(tmp_path)
    damage(root)
    with pytest.raises(report.ReportError, match=message):
        report.characterisation("tt", [CELL], root, "a test run", {})


def test_capacitance_miss_without_a_figure_fails(tmp_path):
    with pytest.raises(report.ReportError, match="miss"):
        report.characterisation("tt", [CELL], build(tmp_path, error_ff=None), "a test run", {})
