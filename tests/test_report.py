import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from irstage import cli, model, report, spec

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
    study = {"seed": 8123, "share": 0.5, "stage_share": 0.75, "counts": [9, 17],
             "chosen": {CELL: {"n_A_VGND_Y": 9}},
             "figures": {CELL: {str(count): {"groups": {"n_A_VGND_Y": 0.04}, "cell": 0.05,
                                             "capacitance": 0.01, "stage": stage,
                                             "enable": enable}
                                for count, stage, enable in ((9, 0.62, 0.93), (17, 0.31, 0.12))}}}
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
    # cell error, capacitance, stage and enable share at 9 and 17 samples
    assert f"| {CELL} | 0.050% | 0.050% | 0.01 | 0.01 | 0.62 | 0.31 | 0.93 | 0.12 |" in text


def test_cell_without_timing_says_so(tmp_path):
    text = report.characterisation("tt", [CELL], build(tmp_path), "a test run", {})
    assert "not timed" in text


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / "tt" / "study" / "samples.json").unlink(), "missing"),
    (lambda root: (root / "tt" / "checks" / f"{CELL}.json").write_text("{"), "Expecting"),
    (lambda root: (root / "tt" / "checks" / f"{CELL}.json").write_text('{"current": {}}'),
     "no entry"),
    (lambda root: (root / "tt" / "study" / "samples.json").write_text(
        (root / "tt" / "study" / "samples.json").read_text().replace('"enable"', '"other"')),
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


# reports/liberty.md

CASES = Path(__file__).resolve().parent / "cases" / "liberty_report"
NAND = "sky130_fd_sc_hd__nand2_1"
EINVP = "sky130_fd_sc_hd__einvp_1"
ARC_LIMITS = (5.0, 2e-12)
INPUTS = ("irstage_tt.lib", "report.json", "reference.tt.csv", "liberty.log")


def liberty_figures(folder=CASES):
    return report.liberty_figures(*(folder / name for name in INPUTS), "tt", ARC_LIMITS)


def liberty_case(tmp_path):
    return Path(shutil.copytree(CASES, tmp_path / "case"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_liberty_table_against_hand_figures():
    found = liberty_figures()
    rows = {row["cell"]: row for row in found["cells"]}
    assert list(rows) == [CELL, NAND, EINVP]

    # einvp_1 TE-Z@!A/rise delay: 5% of the ngspice 95.7526 ps is above the 2 ps floor
    assert rows[EINVP]["worst"]["share"] == pytest.approx((98.0976 - 95.7526) / (0.05 * 95.7526),
                                                          rel=1e-9)
    # nand2_1 B-Y@A/fall slew: the second of its two ngspice figures, and under the floor
    assert rows[NAND]["worst"]["share"] == pytest.approx((13.4584 - 10.215) / 2.0, rel=1e-9)

    text = report.liberty(found, "the .ci/run of commit abc1234 on two cores")
    assert text.startswith("# Liberty\n\nThis report is generated by `irstage liberty-report` "
                           "from the .ci/run of commit abc1234 on two cores.")
    assert (f"| {CELL} | 4 | 3 | 491.0 fF | 1 combinational | none | `slew/A-Y/rise` | "
            f"98.37 ps | 97.13 ps | 0.26 | 6 of 6 | 5.00% |") in text
    assert (f"| {NAND} | 3 | 5 | 124.9 fF | 2 combinational | none | `slew/B-Y@A/fall` | "
            f"13.46 ps | 10.21 ps | 1.62 | 4 of 5 | 12.50% |") in text
    assert (f"| {EINVP} | 2 | 4 | 63.9 fF | 1 combinational, 2 three_state_enable, 1 "
            f"three_state_disable | `TE-Z@A/three_state_disable` (1.00) | `delay/TE-Z@!A/rise` | "
            f"98.10 ps | 95.75 ps | 0.49 | 6 of 6 | 19.00% |") in text
    assert "Over all 9 rows of the reference table the kit median is 8.000%" in text
    assert '"8.004 % (at most 25), the median of 9 entries;' in text
    assert "The library of 3 cells took 98 s on 2 workers." in text
    assert "tests/cases/liberty_report/report.json" in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_in_either_order(order):
    # 3 ps against 5% of 100 ps is 0.6; 1.5 ps against the 2 ps floor is 0.75
    items = [{"name": "c/tt/delay/A-Y/rise", "table_ps": 103.0, "ngspice_ps": [100.0, 100.0]},
             {"name": "c/tt/slew/A-Y/rise", "table_ps": 41.0, "ngspice_ps": [40.0, 39.5]}]
    worst = report.worst_arc(items[::order], 5.0, 2.0)
    assert worst["item"] == "c/tt/slew/A-Y/rise"
    assert worst["ngspice_ps"] == 39.5
    assert worst["share"] == pytest.approx(0.75)


def test_kit_median_per_cell_and_overall():
    found = liberty_figures()
    rows = {row["cell"]: row for row in found["cells"]}
    # inv_4 is 10%, 2%, 6% and 4% off the kit, so the middle two give 5%
    assert rows[CELL]["kit_median_pct"] == pytest.approx(5.0)
    assert rows[NAND]["kit_median_pct"] == pytest.approx(12.5)
    assert rows[EINVP]["kit_median_pct"] == pytest.approx(19.0)
    # all nine rows: 2, 4, 5, 6, 8, 10, 12.5, 20 and 30%
    assert found["kit"]["median_pct"] == pytest.approx(8.0)
    assert found["kit"]["figure_pct"] == 8.0041


def test_largest_load_follows_the_library_unit(tmp_path):
    case = liberty_case(tmp_path)
    path = case / "irstage_tt.lib"
    edit(path, 'capacitive_load_unit (1.0, "pf")', 'capacitive_load_unit (1.0, "ff")')
    for old, new in (("0.4910329256;", "491.0329256;"), ("0.1248932872;", "124.8932872;"),
                     ("0.06394461564;", "63.94461564;")):
        edit(path, f"max_capacitance : {old}", f"max_capacitance : {new}")
    rows = liberty_figures(case)["cells"]
    assert [round(row["largest_load_ff"], 4) for row in rows] == [491.0329, 124.8933, 63.9446]


def without_einvp_items(data):
    data["checks"]["arcs"]["items"] = [item for item in data["checks"]["arcs"]["items"]
                                       if EINVP not in item["name"]]


def only_capacitance_of_einvp(data):
    data["checks"]["arcs"]["items"] = [item for item in data["checks"]["arcs"]["items"]
                                       if EINVP not in item["name"] or "capacitance" in item["name"]]


def empty_ngspice_figures(data):
    data["checks"]["arcs"]["items"][1]["ngspice_ps"] = []


def null_table_figure(data):
    data["checks"]["arcs"]["items"][1]["table_ps"] = None


@pytest.mark.parametrize("change, message", [
    (without_einvp_items, f"no arc item of {EINVP} at tt"),
    (only_capacitance_of_einvp, f"no delay or slew item of {EINVP}"),
    (empty_ngspice_figures, "no ngspice figures"),
    (null_table_figure, "None is not a figure"),
    (lambda data: data["checks"].pop("reference"), "no entry 'reference'"),
    (lambda data: data["checks"].pop("arcs"), "no entry 'arcs'"),
    (lambda data: data.pop("figures"), "no entry 'figures'"),
    (lambda data: data["checks"]["reference"]["items"].clear(), "no reference item tt/plain"),
    (lambda data: data["figures"].update(kit_median_error_tt_plain_pct=8.02), "not from one run"),
])
def test_signoff_report_faults_fail(tmp_path, change, message):
    case = liberty_case(tmp_path)
    edit_json(case / "report.json", change)
    with pytest.raises(report.ReportError, match=message):
        liberty_figures(case)


@pytest.mark.parametrize("old, new, message", [
    # the run counts three cells, so a dropped line shows in the count
    (f"[2/3] {EINVP} tt: 2 slews, 4 loads to 63.9 fF, largest output slew 1352 ps, interpolation "
     f"within 0.44 of the arc bound, disable arcs under a 0.34 kOhm pull, TE-Z@A/three_state_"
     f"disable left out as listed, interpolation 1.00 of the arc bound, 88 s\n", "",
     "2 cell lines at tt, but the run counts 3"),
    ("largest output slew 1352 ps, interpolation within 0.44 of the arc bound, disable arcs under "
     "a 0.34 kOhm pull, TE-Z@A/three_state_disable left out as listed, interpolation 1.00 of the "
     "arc bound, 88 s", "largest output sl", "garbled cell line"),
    ("build/tt/irstage_tt.lib: 3 cells in 98 s", "", "no last line"),
    ("build/tt/irstage_tt.lib: 3 cells in 98 s", "build/tt/irstage_tt.lib: 3 cells in", "no last line"),
    ("tt: solving the arc cases of 3 cells on 2 workers", "", "no line giving the workers"),
    ("4 slews, 3 loads", "5 slews, 3 loads", "gives 5 slews and 3 loads to 491.0 fF"),
    ("to 124.9 fF", "to 12.5 fF", "gives 3 slews and 5 loads to 12.5 fF"),
])
def test_log_faults_fail(tmp_path, old, new, message):
    case = liberty_case(tmp_path)
    edit(case / "liberty.log", old, new)
    with pytest.raises(report.ReportError, match=message):
        liberty_figures(case)


def test_cell_missing_from_a_whole_log_fails(tmp_path):
    case = liberty_case(tmp_path)
    path = case / "liberty.log"
    lines = [line for line in path.read_text().splitlines() if EINVP not in line]
    path.write_text("\n".join(lines).replace("/3]", "/2]").replace("3 cells", "2 cells") + "\n")
    with pytest.raises(report.ReportError, match=f"no line of {EINVP} at tt"):
        liberty_figures(case)


@pytest.mark.parametrize("old, new, message", [
    ("0 1,49.0,50.0", "0 1,4g.0,50.0", "line 3: could not convert"),
    ("0 1,49.0,50.0", "0 1,49.0", "line 3: 6 fields, not 7"),
    ("0 0,22.0,20.0", "0 0,22.0,0", "line 2: own 22.0 or kit 0.0 gives no relative error"),
    ("cell,arc,timing_type", "cell,arc,type", "columns"),
])
def test_reference_faults_fail(tmp_path, old, new, message):
    case = liberty_case(tmp_path)
    edit(case / "reference.tt.csv", old, new)
    with pytest.raises(report.ReportError, match=message):
        liberty_figures(case)


def test_cell_missing_from_the_reference_fails(tmp_path):
    case = liberty_case(tmp_path)
    path = case / "reference.tt.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if EINVP not in line))
    # without einvp_1's 8% and 30% the median of the seven rows left is 6%
    edit_json(case / "report.json",
              lambda data: data["figures"].update(kit_median_error_tt_plain_pct=6.0))
    with pytest.raises(report.ReportError, match=f"no row of {EINVP}"):
        liberty_figures(case)


@pytest.mark.parametrize("name, message", [
    ("irstage_tt.lib", "Liberty file not found"),
    ("report.json", "report.json: missing"),
    ("reference.tt.csv", "reference.tt.csv: missing"),
    ("liberty.log", "liberty.log: missing"),
])
def test_missing_input_fails(tmp_path, name, message):
    case = liberty_case(tmp_path)
    (case / name).unlink()
    with pytest.raises(report.ReportError, match=message):
        liberty_figures(case)


def test_garbled_signoff_report_fails(tmp_path):
    case = liberty_case(tmp_path)
    (case / "report.json").write_text('{"checks": {"arcs": ')
    with pytest.raises(report.ReportError, match="report.json: Expecting value"):
        liberty_figures(case)


def test_liberty_report_command(tmp_path, monkeypatch, capsys):
    (tmp_path / "reports").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(spec.ROOT / "signoff" / "irstage.limits.toml", tmp_path / "signoff")
    monkeypatch.setattr(spec, "ROOT", tmp_path)
    arguments = ["liberty-report", "--lib", str(CASES / "irstage_tt.lib"),
                 "--signoff", str(CASES / "report.json"),
                 "--reference", str(CASES / "reference.tt.csv"), "--log", str(CASES / "liberty.log"),
                 "--run", "a test run"]
    assert cli.main(arguments) == 0
    text = (tmp_path / "reports" / "liberty.md").read_text()
    assert "generated by `irstage liberty-report` from a test run." in text
    assert f"| {EINVP} | 2 | 4 | 63.9 fF |" in text

    (tmp_path / "reports" / "liberty.md").unlink()
    arguments[arguments.index("--log") + 1] = str(tmp_path / "none.log")
    assert cli.main(arguments) == 1
    assert "none.log: missing" in capsys.readouterr().err
    assert not (tmp_path / "reports" / "liberty.md").exists()
