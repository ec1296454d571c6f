import numpy as np
import pytest

from irstage import cells, characterise, samples, spec
from irstage.characterise import CharacteriseError, channel_axis, probe_cases, sample_counts


def figures(groups_by_count, cell=0.1, capacitance=0.1, stage=0.1, enable=0.1):
    return {count: {"groups": groups, "cell": cell, "capacitance": capacitance, "stage": stage,
                    "enable": enable}
            for count, groups in groups_by_count.items()}


# choice of counts

def test_smallest_count_within_the_share():
    found = figures({9: {"a": 0.9, "b": 1.2}, 13: {"a": 0.5, "b": 0.9}, 17: {"a": 0.1, "b": 0.2}})
    assert samples.choose(found, 2.0) == {"a": 9, "b": 13}


@pytest.mark.parametrize("error, count", [(0.999, 9), (1.001, 13)])
def test_group_error_just_inside_and_just_past_the_share(error, count):
    found = figures({9: {"a": error}, 13: {"a": 0.2}, 17: {"a": 0.1}})
    assert samples.choose(found, 2.0) == {"a": count}


@pytest.mark.parametrize("cell, capacitance, count", [
    (1.001, 0.1, 13), (0.999, 0.1, 9), (0.1, 0.501, 13), (0.1, 0.499, 9)])
def test_cell_and_capacitance_errors_hold_every_group(cell, capacitance, count):
    found = figures({9: {"a": 0.1, "b": 0.1}, 13: {"a": 0.1, "b": 0.1}})
    found[9]["cell"] = cell
    found[9]["capacitance"] = capacitance
    assert samples.choose(found, 2.0) == {"a": count, "b": count}


@pytest.mark.parametrize("key", ["stage", "enable"])
@pytest.mark.parametrize("share, count", [(0.7501, 13), (0.75, 9)])
def test_stage_and_enable_shares_hold_every_group(key, share, count):
    found = figures({9: {"a": 0.1, "b": 0.1}, 13: {"a": 0.1, "b": 0.1}})
    found[9][key] = share
    assert samples.STAGE_SHARE == 0.75
    assert samples.choose(found, 2.0) == {"a": count, "b": count}


@pytest.mark.parametrize("key", ["stage", "enable"])
def test_missing_stage_or_enable_figure_fails(key):
    found = figures({9: {"a": 0.1}, 17: {"a": 0.1}})
    del found[9][key]
    with pytest.raises(samples.SamplesError, match=f"no development {key} figure at 9"):
        samples.choose(found, 2.0)


@pytest.mark.parametrize("shares", [(0.4, 1.2), (1.2, 0.4)])
def test_stage_share_is_the_worst_case_of_each_driver(shares):
    from irstage import stage
    limit = spec.limit("stage", "transistor_pct") / 100
    reference = stage.Timing(300e-12, 300e-12, 300e-12, 300e-12)
    made = []
    solved = {}
    for number, share in enumerate(shares):
        case = stage.StageCase(f"c{number}", "test", "tt", "sky130_fd_sc_hd__nand2_1", "Y",
                               (stage.Input("A", True, 50e-12, 0.0),), (("B", 1),),
                               stage.Net("none"), 1e-15, ())
        made.append(case)
        solved[case.name] = stage.Timing(300e-12 * (1 + share * limit), 300e-12, 300e-12,
                                         300e-12)
    other = stage.StageCase("c9", "test", "tt", "sky130_fd_sc_hd__inv_4", "Y",
                            (stage.Input("A", True, 50e-12, 0.0),), (), stage.Net("none"),
                            1e-15, ())
    solved["c9"] = reference
    found = samples.stage_shares(made + [other], solved,
                                 {name: reference for name in solved})
    assert found["sky130_fd_sc_hd__nand2_1"] == pytest.approx(1.2)
    assert found["sky130_fd_sc_hd__inv_4"] == 0.0


@pytest.mark.parametrize("order", [(9, 13, 17), (17, 9, 13)])
def test_choice_independent_of_the_order_of_counts(order):
    values = {9: {"a": 1.5}, 13: {"a": 0.4}, 17: {"a": 0.1}}
    found = figures({count: values[count] for count in order})
    assert samples.choose(found, 2.0) == {"a": 13}


def test_no_count_within_the_share_fails():
    with pytest.raises(samples.SamplesError, match="no count"):
        samples.choose(figures({9: {"a": 1.5}, 17: {"a": 1.1}}), 2.0)


def test_missing_figure_fails():
    with pytest.raises(samples.SamplesError, match="no development figure"):
        samples.choose(figures({9: {}, 17: {"a": 0.1}}), 2.0)


# the committed counts

def test_every_group_of_every_cell_has_a_count_at_tt():
    for name in spec.cell_names():
        cell = cells.read_cell(spec.netlist_path(name), name)
        counts = sample_counts("tt", name)
        assert set(counts) == {group.name for group in cell.groups}
        assert all(count in samples.COUNTS for count in counts.values())


@pytest.mark.parametrize("text, message", [
    ("", "no sample counts"),
    ("[tt.sky130_fd_sc_hd__inv_4]\nn_A_VGND_Y = 16\n", "odd count"),
    ("[tt.sky130_fd_sc_hd__inv_4]\nn_A_VGND_Y = true\n", "odd count"),
    ("[tt.sky130_fd_sc_hd__inv_4]\nn_A_VGND_Y = \"17\"\n", "odd count"),
    ("[tt.sky130_fd_sc_hd__inv_4\n", "samples.toml"),
])
def test_garbled_counts_fail(tmp_path, text, message):
    path = tmp_path / "samples.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        sample_counts("tt", "sky130_fd_sc_hd__inv_4", path)


def test_missing_counts_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        sample_counts("tt", "sky130_fd_sc_hd__inv_4", tmp_path / "samples.toml")


def test_group_without_a_count_fails():
    cell = cells.read_cell(spec.netlist_path("sky130_fd_sc_hd__inv_4"), "sky130_fd_sc_hd__inv_4")
    with pytest.raises(CharacteriseError, match="p_A_VPWR_Y"):
        characterise.inside_count({"n_A_VGND_Y": 9}, cell.groups[1])


def test_written_counts_read_back(tmp_path):
    path = tmp_path / "samples.toml"
    samples.write({"tt": {"sky130_fd_sc_hd__inv_4": {"n_A_VGND_Y": 9, "p_A_VPWR_Y": 13}}}, path)
    assert sample_counts("tt", "sky130_fd_sc_hd__inv_4", path) == {"n_A_VGND_Y": 9,
                                                                   "p_A_VPWR_Y": 13}
    assert samples.read_all(path) == {"tt": {"sky130_fd_sc_hd__inv_4": {"n_A_VGND_Y": 9,
                                                                         "p_A_VPWR_Y": 13}}}


# axes at other counts

@pytest.mark.parametrize("inside", [9, 13, 17])
def test_overshoot_step_does_not_follow_the_count(inside):
    axis = channel_axis(1.8, -0.93, 2.75, inside)
    below = axis[axis < 0]
    above = axis[axis > 1.8]
    assert np.allclose(np.diff(below), 1.8 / 16) and np.allclose(np.diff(above), 1.8 / 16)
    assert np.allclose(axis[(axis >= 0) & (axis <= 1.8)], np.linspace(0, 1.8, inside))
    assert below[0] <= -0.93 and above[-1] >= 2.75


@pytest.mark.parametrize("inside", [9, 13, 17])
def test_fine_step_does_not_follow_the_count(inside):
    fine = characterise.fine_axis(1.8, inside)
    stride = characterise.fine_count(inside)
    assert np.allclose(fine[::stride], np.linspace(0, 1.8, inside))
    assert fine[1] - fine[0] <= 1.8 / characterise.FINE_STEPS + 1e-12


# range probe

def test_probe_runs_the_enable_in_every_state():
    cell = cells.read_cell(spec.netlist_path("sky130_fd_sc_hd__einvp_1"), "sky130_fd_sc_hd__einvp_1")
    cases = probe_cases(cell)
    enable = [(switching, state) for switching, state in cases if set(switching) == {"TE"}]
    assert sorted((switching["TE"], state["A"]) for switching, state in enable) == [
        ("fall", 0), ("fall", 1), ("rise", 0), ("rise", 1)]
    assert ({"A": "rise"}, {"TE": 1}) in cases and ({"A": "fall"}, {"TE": 1}) in cases


def test_probe_runs_every_sensitised_pair():
    """mux2i_1 with A0 and S switching together overshoots its p stack past the pairs of
    neighbouring pins, so every pair is probed"""
    cell = cells.read_cell(spec.netlist_path("sky130_fd_sc_hd__mux2i_1"), "sky130_fd_sc_hd__mux2i_1")
    pairs = {tuple(sorted(switching)) for switching, _ in probe_cases(cell) if len(switching) == 2}
    assert pairs == {("A0", "A1"), ("A0", "S"), ("A1", "S")}


# the study's figures

def test_study_solves_the_light_cases():
    assert "light.toml" in {path.name for path in samples.STAGE_CASES}
    assert all(path.is_file() for path in samples.STAGE_CASES)


def test_study_passes_the_enable_figure_to_the_choice(monkeypatch, tmp_path):
    """every check stubbed to pass at any count, the enable edges over the share at 5 and
    within it at 9, so the cell takes 9"""
    from types import SimpleNamespace

    cell = "sky130_fd_sc_hd__einvp_1"

    def models(cell_names, corner, place, count, jobs, reuse, log):
        return [SimpleNamespace(cell=cell, code_hash="c", samples={
            "dc_points": 1, "charge_lines": 1, "ngspice_seconds": 1.0})]

    check = SimpleNamespace(groups=[SimpleNamespace(name="g")],
                            group_bands=[SimpleNamespace(name="g")], points=None, band=None)
    enables = iter([0.9, 0.2])
    monkeypatch.setattr(samples, "study_models", models)
    monkeypatch.setattr(samples.currents, "check_cell", lambda *arguments, **keywords: check)
    monkeypatch.setattr(samples.pincap, "check_cell", lambda *arguments, **keywords:
                        SimpleNamespace(worst=SimpleNamespace(share=0.1)))
    monkeypatch.setattr(samples, "group_worst", lambda comparison: 0.1)
    monkeypatch.setattr(samples, "capacitance_share", lambda found: 0.1)
    monkeypatch.setattr(samples, "enable_transistor", lambda *arguments: {})
    monkeypatch.setattr(samples, "enable_shares",
                        lambda found, reference, thresholds: {cell: next(enables)})
    case = tmp_path / "none.toml"
    case.write_text("")
    monkeypatch.setattr(samples.stage, "read_cases", lambda paths: [])
    figures, chosen = samples.study([cell], "tt", tmp_path, 1, counts=(5, 9), log=lambda text: None,
                                    stage_cases=[case])
    assert [figures[cell][count]["enable"] for count in (5, 9)] == [0.9, 0.2]
    assert chosen == {cell: {"g": 9}}
