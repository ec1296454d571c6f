import copy

import numpy as np
import pytest

from irstage import report, spec, speed
from irstage.liberty import TABLE_NAMES, Arc, CellView, Pin, read_header, write_library
from irstage.ngspice import Chunk

PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
SLEWS = np.array([5e-12, 20e-12, 80e-12])
LOADS = np.array([0.5e-15, 2e-15])


@pytest.fixture(scope="module")
def header():
    return read_header(spec.kit_liberty("tt"))


def tables(base, slews=SLEWS):
    rows, columns = np.indices((len(slews), len(LOADS)))
    return {name: (base + 100 * number + 10 * rows + columns + 1) * 1e-12
            for number, name in enumerate(TABLE_NAMES)}


def library(path, header, nudges=(), slews=SLEWS):
    """two cells; each nudge is (cell, table, row, column, share) by which one value moves"""
    found = {"irstage_case_inv": tables(0, slews), "irstage_case_buf": tables(1000, slews)}
    for cell, name, row, column, share in nudges:
        found[cell][name] = found[cell][name].copy()
        found[cell][name][row, column] *= 1 + share
    cells = [CellView(name, 2.5, [Pin("A", "input", capacitance=2e-15),
                                  Pin("Y", "output", function="!A" if "inv" in name else "A",
                                      arcs=[Arc("A", "negative_unate" if "inv" in name
                                                else "positive_unate", None, None, found[name])])],
                      dict(PG_PINS), LOADS, slews)
             for name in found]
    write_library(path, "irstage_case", header, slews, LOADS, cells, "irstage test_speed")
    return path


def test_same_libraries_do_not_change(tmp_path, header):
    before = library(tmp_path / "before.lib", header)
    after = library(tmp_path / "after.lib", header)
    found = speed.compare_libraries(before, after)
    assert found == {"irstage_case_inv": {"values": 24, "largest_change": 0.0},
                     "irstage_case_buf": {"values": 24, "largest_change": 0.0}}


@pytest.mark.parametrize("shares", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_largest_change_of_each_cell(tmp_path, header, shares):
    """one value of each cell moved by a known share, the larger in either cell"""
    before = library(tmp_path / "before.lib", header)
    after = library(tmp_path / "after.lib", header,
                    [("irstage_case_inv", "cell_fall", 2, 1, shares[0]),
                     ("irstage_case_inv", "cell_rise", 0, 1, shares[0] / 3),
                     ("irstage_case_buf", "rise_transition", 0, 0, -shares[1])])
    found = speed.compare_libraries(before, after)
    assert found["irstage_case_inv"]["largest_change"] == pytest.approx(shares[0], rel=1e-6)
    assert found["irstage_case_buf"]["largest_change"] == pytest.approx(shares[1], rel=1e-6)


def test_libraries_of_other_tables_refused(tmp_path, header):
    before = library(tmp_path / "before.lib", header)
    after = library(tmp_path / "after.lib", header, slews=SLEWS[:2])
    with pytest.raises(speed.SpeedError, match="shape"):
        speed.compare_libraries(before, after)
    text = before.read_text().replace('related_pin : "A"', 'related_pin : "B"', 1)
    (tmp_path / "renamed.lib").write_text(text)
    with pytest.raises(speed.SpeedError, match="other tables"):
        speed.compare_libraries(before, tmp_path / "renamed.lib")


def test_written_index_in_seconds_and_farads(tmp_path, header):
    path = library(tmp_path / "case.lib", header)
    slews, loads = speed.written_index(path, "irstage_case_buf")
    np.testing.assert_allclose(slews, SLEWS, rtol=1e-9)
    np.testing.assert_allclose(loads, LOADS, rtol=1e-9)
    with pytest.raises(speed.SpeedError, match="no timing table of nokit_cell"):
        speed.written_index(path, "nokit_cell")


# ngspice's transient time

def rc_chunk(name, report_line=True):
    deck = ["* rc", "v1 in 0 pwl(0 0 1n 1)", "r1 in out 1k", "c1 out 0 1p", ".control",
            "tran 10p 5n", "tran 10p 10n", "quit", ".endc", ".end", ""]
    if not report_line:
        deck.remove("quit")
    return Chunk(name, "\n".join(deck))


def test_transient_time_read_from_each_process(tmp_path):
    _, walls, transient = speed.timed_chunks([rc_chunk("a"), rc_chunk("b")], tmp_path, 2)
    assert set(transient) == {"a", "b"}
    for name in ("a", "b"):
        assert 0 < transient[name] < walls[name]
        assert "rusage trantime\nquit" in (tmp_path / name / "deck.sp").read_text()


def test_deck_without_quit_refused(tmp_path):
    with pytest.raises(speed.SpeedError, match="no quit line"):
        speed.timed_chunks([rc_chunk("a", report_line=False)], tmp_path, 1)


@pytest.mark.parametrize("lines, count", [
    ("", 0),
    ("Transient analysis time = 0.5\nTransient analysis time = 0.7\n", 2),
    ("Transient analysis time = fast\n", 0),
])
def test_transient_time_garbled_log_refused(monkeypatch, tmp_path, lines, count):
    def fake_run(chunks, run_dir, jobs, seconds):
        for chunk in chunks:
            (tmp_path / chunk.name).mkdir()
            (tmp_path / chunk.name / "ngspice.out").write_text("Circuit: rc\n" + lines)
            seconds[chunk.name] = 1.0
        return {}
    monkeypatch.setattr(speed, "run_chunks", fake_run)
    with pytest.raises(speed.SpeedError, match=f"a: {count} transient times"):
        speed.timed_chunks([rc_chunk("a")], tmp_path, 1)


# the report's ratios by hand

FIGURES = {
    "jobs": 2, "files": ["cases.toml"], "compile_s": 40.0,
    "stage": {"cases": 10, "batches": 2, "chunks": 2, "solver_batched_s": 0.2,
              "solver_single_s": 0.5, "ngspice_s": 30.0, "ngspice_transient_s": 4.0,
              "single_against_batched_s": 0.0},
    "arc": {"cell": "sky130_fd_sc_hd__nand2_1", "pin": "A", "rising": True, "members": 100,
            "slews": 10, "loads": 10, "solver_batched_s": 0.1, "solver_single_s": 0.8,
            "single_against_batched_s": 1e-15, "ngspice_s": 50.0, "ngspice_transient_s": 20.0,
            "chunks": 4},
    "round": {"largest_batch": 1000,
              "cells": [{"cell": "sky130_fd_sc_hd__inv_4", "cases": 2, "members": 1000,
                         "batches": 2, "seconds": 1.0},
                        {"cell": "sky130_fd_sc_hd__nand2_1", "cases": 4, "members": 1000,
                         "batches": 4, "seconds": 5.0}],
              "memory": {"cell": "sky130_fd_sc_hd__nand2_1", "members": 1000,
                         "peak_bytes": 2 ** 20, "nodes": 4, "steps": 6000,
                         "record_bytes": 240e6}},
    "library_s": 5.0, "library_whence": "earlier code",
    "library": {"sky130_fd_sc_hd__inv_4": {"values": 10, "largest_change": 0.0},
                "sky130_fd_sc_hd__nand2_1": {"values": 10, "largest_change": 2e-4}}}


def test_report_ratios_by_hand():
    text = report.solver_speed(FIGURES, "a test")
    # 3 s of ngspice a stage over 20 ms batched, 0.4 s of transient over 50 ms alone
    assert ("| ngspice over the solver batched | 150.0 | 500.0 | at least 100 | met | met |"
            in text)
    assert ("| ngspice's transient over the solver one a batch | 8.00 | 25.00 | over 1 | met | "
            "met |" in text)
    assert "| ngspice, whole process | 3000.00 ms | 500.00 ms |" in text
    # 1 s over 1000 members and 5 s over 1000, so 3 ms a member in all
    assert "| inv_4 | 2 | 1000 | 2 | 1.0 s | 1.00 ms | met |" in text
    assert "| all | 6 | 2000 | 6 | 6.0 s | 3.00 ms | met |" in text
    assert "bound is 0.1% of each value (met)" in text


@pytest.mark.parametrize("part, key, value, words", [
    ("stage", "solver_batched_s", 0.31, "| 96.8 | 500.0 | at least 100 | short | met |"),
    ("arc", "solver_batched_s", 0.51, "| 150.0 | 98.0 | at least 100 | met | short |"),
    ("stage", "solver_single_s", 4.1, "| 0.98 | 25.00 | over 1 | short | met |"),
])
def test_report_marks_a_ratio_just_short(part, key, value, words):
    figures = copy.deepcopy(FIGURES)
    figures[part][key] = value
    assert words in report.solver_speed(figures, "a test")


def test_report_member_time_just_past_the_goal():
    figures = copy.deepcopy(FIGURES)
    figures["round"]["cells"][1]["seconds"] = 7.01
    text = report.solver_speed(figures, "a test")
    assert "| nand2_1 | 4 | 1000 | 4 | 7.0 s | 7.01 ms | short |" in text
    assert "| all | 6 | 2000 | 6 | 8.0 s | 4.00 ms | met |" in text


def test_report_library_change_just_past_the_bound():
    figures = copy.deepcopy(FIGURES)
    figures["library"]["sky130_fd_sc_hd__inv_4"]["largest_change"] = 1.0001e-3
    assert "bound is 0.1% of each value (short)" in report.solver_speed(figures, "a test")


def test_report_without_a_figure_fails():
    figures = copy.deepcopy(FIGURES)
    del figures["round"]["memory"]["peak_bytes"]
    with pytest.raises(report.ReportError, match="peak_bytes"):
        report.solver_speed(figures, "a test")


def test_zero_value_has_no_share_and_is_refused(tmp_path, header):
    before = library(tmp_path / "before.lib", header,
                     [("irstage_case_inv", "cell_rise", 0, 0, -1.0)])
    after = library(tmp_path / "after.lib", header)
    with pytest.raises(speed.SpeedError, match="a value of 0 has no relative change"):
        speed.compare_libraries(before, after)


@pytest.mark.ngspice
def test_first_round_of_a_three_state_cell_carries_the_pull(einvp_model):
    """the benchmark's first round of einvp_1 as the Liberty's pool reaches it: its disable
    members are solved under the pull, which the round once left out"""
    from irstage import stage, threestate

    cell, tasks = speed.first_round(einvp_model, stage.thresholds_of("tt"))
    assert cell.pull == pytest.approx(threestate.pull_resistance(einvp_model, "Z"))
    disables = [arguments for _, _, arguments in tasks if arguments[4] == threestate.DISABLE]
    assert disables and all(arguments[5] == cell.pull for arguments in disables)
    _, function, arguments = next(task for task in tasks if task[2][4] == threestate.DISABLE)
    delay, transition, _ = function(*arguments[:2], arguments[2][:2], *arguments[3:])
    assert np.all(np.isfinite(delay)) and np.all(transition > 0)


def test_peak_of_a_task_that_takes_the_pools_arguments():
    """a task of six arguments, as the pool's member tasks are, whose allocation is known"""
    def task(source, output, members, thresholds, kind, pull):
        return np.ones(members * 1000)

    assert 8000 <= speed.peak_bytes((("members",), task, (None, "Y", 1, None, "k", None))) < 16000
    assert speed.peak_bytes((("members",), task, (None, "Y", 10, None, "k", None))) >= 80000
