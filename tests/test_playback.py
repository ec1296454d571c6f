import collections
import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from irstage import model, pending, playback, solver, stage
from irstage.model import GroupTable
from irstage.ngspice import SPICEINIT, Chunk, SpiceError
from irstage.solver import Result
from irstage.tables import Table
from irstage.timing import Thresholds

CASES = Path(__file__).resolve().parent / "cases" / "stages" / "unit"
INV = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
VDD = 1.8
PICO = 1e-12

# uneven axes and values whose corners all differ
AXES = [np.array([-0.4, 0.0, 0.3, 0.9, 1.8, 2.2]),
        np.array([-0.5, 0.1, 0.7, 1.8, 2.4]),
        np.array([-0.3, 0.0, 0.5, 1.1, 1.8, 2.1, 2.6])]
# off the grid in all three axes, and inside the last interval of each
POINTS = [(0.55, 1.2, 0.8), (2.0, 2.1, 2.35)]


def values(shape, seed):
    return np.random.default_rng(seed).uniform(-1e-4, 1e-4, size=shape)


def group(count, current_scale=1.0, charge_scale=1.0):
    terminals = ["A", "Y", "S"][:count]
    axes = AXES[:count]
    shape = tuple(len(axis) for axis in axes)
    current = {terminal: current_scale * values(shape, 10 + k)
               for k, terminal in enumerate(terminals)}
    charge = {terminal: charge_scale * 1e-11 * values(shape, 20 + k)
              for k, terminal in enumerate(terminals)}
    return GroupTable("n_A_Y_S", terminals, ["VNB"], axes, current, axes, charge)


def parse(text):
    """the counts, axes and values of a table file, read back as the format defines them"""
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    count = 3 if len(lines[2].split()) == 1 else 2
    sizes = [int(line) for line in lines[:count]]
    axes = [np.array(lines[count + k].split(), dtype=float) for k in range(count)]
    rows = np.array([line.split() for line in lines[2 * count:]], dtype=float)
    planes = 1 if count == 2 else sizes[2]
    table = rows.reshape(planes, sizes[1], sizes[0]).transpose(2, 1, 0)
    return sizes, axes, table if count == 3 else table[..., 0]


# table files

@pytest.mark.parametrize("count", [2, 3])
def test_table_file_lays_the_first_axis_along_each_row(count):
    axes = AXES[:count]
    table = values(tuple(len(axis) for axis in axes), 3)
    sizes, found_axes, found = parse(playback.table_text(axes, table, "test"))
    assert sizes == [len(axis) for axis in axes]
    for axis, read in zip(axes, found_axes):
        assert np.array_equal(axis, read)
    assert np.array_equal(found, table)


@pytest.mark.parametrize("axes, shape, text", [
    ([AXES[0]], (6,), "1 axes"),
    ([AXES[0]] * 4, (6, 6, 6, 6), "4 axes"),
    ([np.array([0.0, 1.0]), AXES[1]], (2, 5), "at least 3 samples"),
    ([AXES[0][::-1], AXES[1]], (6, 5), "not strictly ascending"),
    ([AXES[0], AXES[1]], (5, 6), "do not fit"),
])
def test_table_file_refuses_what_ngspice_cannot_read(axes, shape, text):
    with pytest.raises(playback.PlaybackError, match=text):
        playback.table_text(axes, np.zeros(shape), "test")


def test_table_file_refuses_a_value_that_is_not_finite():
    table = values((6, 5), 4)
    table[2, 3] = np.nan
    with pytest.raises(playback.PlaybackError, match="non-finite"):
        playback.table_text(AXES[:2], table, "test")


def test_index_source_maps_each_sample_to_its_number():
    lines = playback.index_line("u0", "n_y", AXES[2])
    text = " ".join(line.removeprefix("+ ") for line in lines)
    assert text.startswith("b_u0 u0 0 v = pwl(v(n_y),")
    pairs = text.split("pwl(v(n_y),")[1].rstrip(")").split(",")
    numbers = [float(value) for value in pairs]
    assert np.array_equal(numbers[0::2], AXES[2])
    assert numbers[1::2] == list(range(len(AXES[2])))


# held and driven pins

def test_held_pin_keeps_its_rail_sample_and_two_neighbours(tmp_path):
    found = playback.Subcircuit(tmp_path, {"A": 1.8}, {"A"})
    table = values((6, 5, 7), 5)
    axes, cut, label = found.crop(group(3), ["A", "Y", "S"], AXES, table)
    assert np.array_equal(axes[0], AXES[0][3:6])
    assert np.array_equal(cut, table[3:6])
    assert label == "3-6_all_all"


def test_held_pin_at_the_first_sample_still_gets_three(tmp_path):
    found = playback.Subcircuit(tmp_path, {"Y": -0.5}, {"Y"})
    axes, _, label = found.crop(group(3), ["A", "Y", "S"], AXES, values((6, 5, 7), 5))
    assert np.array_equal(axes[1], AXES[1][0:3])
    assert label == "all_0-3_all"


def test_held_level_off_every_sample_fails(tmp_path):
    found = playback.Subcircuit(tmp_path, {"A": 1.0}, {"A"})
    with pytest.raises(playback.PlaybackError, match="A is held at 1 V, which is no sample"):
        found.crop(group(3), ["A", "Y", "S"], AXES, values((6, 5, 7), 5))


def test_driven_pin_gets_no_current_or_charge(tmp_path):
    found = playback.Subcircuit(tmp_path, {}, {"A"})
    found.group(0, group(3))
    outputs = [line.split()[-2] for line in found.lines if line.startswith("a_")]
    assert outputs == ["0)"] * 4
    assert not any("%id(n_a 0)" in line for line in found.lines)
    assert sum("%id(n_y 0)" in line for line in found.lines) == 1
    assert sum("%id(n_s 0)" in line for line in found.lines) == 1


# reading the playback

def single_case():
    entries = (stage.Input("A", True, 40 * PICO, 0.0),)
    return stage.StageCase("made", "memory", "tt", INV, "Y", entries, (), stage.Net("none"),
                           1e-15, ())


WATCHED = [playback.Watched("n_near", "near", -0.9, 2.7),
           playback.Watched("xdrv.n_x", "drv.x", -0.5, 2.3)]


def playback_row(case, thresholds, extremes, state=(1.0, 0.5)):
    reference = stage.reference_time(case, thresholds)
    row = [0, reference, 0.0, 0.0, 0.0, 35e-12, 20e-12, 35e-12, 20e-12]
    for (lowest, highest), last in zip(extremes, state):
        row += [lowest, highest, last]
    return row


def tight(state=(1.0, 0.5)):
    return playback.Tight(None, 1e-9, 1e-9, {"near": state[0], "drv.x": state[1]})


def test_playback_row_reads_into_timing():
    case = single_case()
    thresholds = Thresholds()
    row = playback_row(case, thresholds, [(-0.2, 1.9), (0.0, 1.2)], (1.001, 0.5))
    found = playback.read_playback(case, [row], thresholds, WATCHED, tight(), "test")
    assert found.timing.values() == pytest.approx((35e-12, 20e-12, 35e-12, 20e-12))
    assert found.state_error == pytest.approx(0.001)
    assert found.state_node == "n_near"


@pytest.mark.parametrize("extremes, node, value", [
    ([(-0.9001, 1.9), (0.0, 1.2)], "n_near", "-0.9001"),
    ([(-0.2, 2.7001), (0.0, 1.2)], "n_near", "2.7001"),
    ([(-0.2, 1.9), (-0.5001, 1.2)], "xdrv.n_x", "-0.5001"),
    ([(-0.2, 1.9), (0.0, 2.3001)], "xdrv.n_x", "2.3001"),
])
def test_node_just_past_its_tables_stops_the_playback(extremes, node, value):
    case = single_case()
    thresholds = Thresholds()
    row = playback_row(case, thresholds, extremes)
    with pytest.raises(playback.PlaybackError, match=f"{node} reached {value} V, outside"):
        playback.read_playback(case, [row], thresholds, WATCHED, tight(), "test")


def test_node_at_the_edge_of_its_tables_passes():
    case = single_case()
    thresholds = Thresholds()
    row = playback_row(case, thresholds, [(-0.9, 2.7), (-0.5, 2.3)])
    playback.read_playback(case, [row], thresholds, WATCHED, tight(), "test")


@pytest.mark.parametrize("state, node, error", [
    ((1.002, 0.501), "n_near", 0.002),
    ((1.001, 0.502), "xdrv.n_x", 0.002),
])
def test_state_error_is_the_largest_in_either_order(state, node, error):
    case = single_case()
    thresholds = Thresholds()
    row = playback_row(case, thresholds, [(-0.2, 1.9), (0.0, 1.2)], state)
    found = playback.read_playback(case, [row], thresholds, WATCHED, tight(), "test")
    assert found.state_node == node
    assert found.state_error == pytest.approx(error)


def test_short_or_garbled_row_fails():
    case = single_case()
    thresholds = Thresholds()
    row = playback_row(case, thresholds, [(-0.2, 1.9), (0.0, 1.2)])
    with pytest.raises(SpiceError, match="shape"):
        playback.read_playback(case, [row[:-1]], thresholds, WATCHED, tight(), "test")
    row[-2] = np.nan
    with pytest.raises(SpiceError, match="non-finite"):
        playback.read_playback(case, [row], thresholds, WATCHED, tight(), "test")


# the verdict

def verdict_of(solved, played, state_error=0.0):
    case = single_case()
    tight_side = playback.Tight(stage.Timing(*solved), 1e-9, 1e-9, {})
    found = playback.Played(stage.Timing(*played), state_error, "n_near")
    return playback.judge(case, tight_side, found)


@pytest.mark.parametrize("figure", range(4))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_playback_bound(figure, sign):
    reference = [30e-12, 20e-12, 40e-12, 25e-12]
    inside = list(reference)
    inside[figure] *= 1 + sign * 0.0099
    assert verdict_of(inside, reference).passed
    outside = list(reference)
    outside[figure] *= 1 + sign * 0.0101
    verdict = verdict_of(outside, reference)
    assert not verdict.passed
    assert verdict.worst[0] == ("delay near", "slew near", "delay far", "slew far")[figure]


def test_state_just_past_its_bound_fails():
    reference = [30e-12, 20e-12, 40e-12, 25e-12]
    assert verdict_of(reference, reference, 0.99e-3).passed
    verdict = verdict_of(reference, reference, 1.01e-3)
    assert not verdict.passed
    assert verdict.worst[0] == "state at n_near"
    assert "mV from the solver" in playback.verdict_text(verdict)


@pytest.mark.parametrize("near, far", [(1.005, 1.008), (1.008, 1.005)])
def test_verdict_picks_the_worst_figure_in_either_order(near, far):
    reference = [30e-12, 20e-12, 40e-12, 25e-12]
    solved = [30e-12 * near, 20e-12, 40e-12 * far, 25e-12]
    verdict = verdict_of(solved, reference)
    assert verdict.worst[0] == ("delay far" if far > near else "delay near")


# the stop

def ramp_result(near_at, far_at, length=2e-9):
    """a falling output at near and far, each a straight 100 ps edge centred at its time"""
    times = np.linspace(0.0, length, 2001)
    volts = np.zeros((1, len(times), 2))
    for column, centre in enumerate((near_at, far_at)):
        volts[0, :, column] = np.clip(VDD * (0.5 - (times - centre) / 100e-12), 0.0, VDD)
    return Result(["near", "far"], times[None, :], volts, np.array([len(times)]))


def falling_case(net):
    entries = (stage.Input("A", True, 10 * PICO, 0.0),)
    return stage.StageCase("made", "memory", "tt", INV, "Y", entries, (), net, 1e-15, ())


@pytest.mark.parametrize("near_at, far_at", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_stop_follows_the_last_crossing_at_either_end(near_at, far_at):
    case = falling_case(stage.Net("pi", (1e-15, 100.0, 1e-15)))
    result = ramp_result(near_at, far_at)
    later = max(near_at, far_at)
    # the lower slew threshold (20%) is passed 30 ps after the centre of a 100 ps edge
    expected = playback.STOP_SHARE * (later + 30e-12) + playback.STOP_MARGIN
    found = playback.stop_time(case, result, 0, VDD, Thresholds())
    assert found == pytest.approx(expected, rel=1e-6)


def test_stop_waits_for_the_last_input():
    case = falling_case(stage.Net("pi", (1e-15, 100.0, 1e-15)))
    case = dataclasses.replace(case, inputs=(stage.Input("A", True, 1500 * PICO, 0.0),))
    result = ramp_result(100e-12, 120e-12)
    thresholds = Thresholds()
    ramp_end = max(times[-1] for times, _ in stage.solver_sources(case, thresholds, VDD).values())
    found = playback.stop_time(case, result, 0, VDD, thresholds)
    assert found == pytest.approx(playback.STOP_SHARE * ramp_end + playback.STOP_MARGIN)


# ngspice reads the tables as irstage does

def run_deck(folder, lines, control):
    deck = "\n".join(["* playback unit deck", ".option reltol=1e-6 abstol=1e-15", *lines,
                      ".control", "set numdgt=15", *control, "quit", ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    found = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                           text=True, timeout=120)
    assert found.returncode == 0, found.stdout + found.stderr
    return found.stdout


def printed(text, name):
    values = [line.split("=")[1] for line in text.splitlines()
              if line.strip().startswith(f"{name} =")]
    return [float(value) for value in values]


@pytest.mark.ngspice
@pytest.mark.parametrize("count", [2, 3])
def test_table_model_reads_irstage_values_off_the_grid(tmp_path, count):
    table_group = group(count)
    found = playback.Subcircuit(tmp_path, {}, set())
    found.group(0, table_group)
    terminals = table_group.terminals
    lines = found.lines + [f"v_{t.lower()} n_{t.lower()} 0 dc 0" for t in terminals]
    control = []
    for point in POINTS:
        control += [f"alter v_{t.lower()} dc = {v!r}" for t, v in zip(terminals, point)]
        control += ["op"] + [f"print i(v_{t.lower()})" for t in terminals]
    text = run_deck(tmp_path, lines, control)
    for terminal in terminals:
        table = Table(table_group.axes, table_group.current[terminal])
        expected = table(np.array([point[:count] for point in POINTS]))
        # the source delivers what the table draws from its node
        drawn = [-value for value in printed(text, f"i(v_{terminal.lower()})")]
        assert drawn == pytest.approx(expected, rel=1e-9, abs=1e-18)


@pytest.mark.ngspice
def test_charge_into_each_terminal_follows_the_charge_tables(tmp_path):
    """Y ramped across the table with the current tables at zero: the charge that enters each
    terminal is the difference of its charge table between the ramp's ends"""
    table_group = group(3, current_scale=0.0)
    found = playback.Subcircuit(tmp_path, {}, set())
    found.group(0, table_group)
    start, end = (0.55, -0.2, 0.8), (0.55, 2.2, 0.8)
    lines = found.lines + [
        f"v_a n_a 0 dc {start[0]!r}",
        f"v_y n_y 0 dc {start[1]!r} pwl(0 {start[1]!r} 100p {start[1]!r} 400p {end[1]!r})",
        f"v_s n_s 0 dc {start[2]!r}"]
    control = ["tran 0.1p 600p 0 0.1p"]
    for terminal in ("a", "y", "s"):
        control += [f"let q_{terminal} = integ(-i(v_{terminal}))",
                    f"print q_{terminal}[length(q_{terminal}) - 1]"]
    text = run_deck(tmp_path, lines, control)
    for terminal in table_group.terminals:
        table = Table(table_group.charge_axes, table_group.charge[terminal])
        expected = table(np.array(end)) - table(np.array(start))
        found_charge = printed(text, f"q_{terminal.lower()}[length(q_{terminal.lower()}) - 1]")
        assert found_charge[0] == pytest.approx(expected, rel=2e-3)
        assert abs(expected) > 1e-17


# whole stages

@pytest.fixture
def saved_models(tt_models, tmp_path):
    for cell, found in tt_models.items():
        model.save(found, tmp_path / "tt" / "mcsm" / f"{cell}.npz")
    return tmp_path


def fast_inv4_case():
    return stage.read_cases([CASES / "playback.toml"])


@pytest.mark.ngspice
def test_stage_plays_back_within_the_bound(saved_models):
    cases = fast_inv4_case()
    verdicts, played, _ = playback.compare(cases, saved_models, 2, log=lambda text: None)
    for verdict in verdicts:
        assert verdict.passed, playback.verdict_text(verdict)
        assert played[verdict.case.name].state_error < 1e-3


@pytest.mark.ngspice
def test_output_past_its_tables_stops_the_playback(saved_models, tmp_path):
    """inv_4's output overshoots above 2 V on a fast rising input; with its tables cut there,
    ngspice would hold the edge value, so the case's playback must fail instead"""
    inverter = model.load(saved_models / "tt" / "mcsm" / f"{INV}.npz")
    for table_group in inverter.groups:
        column = table_group.terminals.index("Y")
        keep = table_group.axes[column] <= 2.0
        cut = [slice(None)] * len(table_group.terminals)
        cut[column] = keep
        table_group.axes[column] = table_group.axes[column][keep]
        for name in table_group.current:
            table_group.current[name] = table_group.current[name][tuple(cut)]
        keep = table_group.charge_axes[column] <= 2.0
        cut[column] = keep
        table_group.charge_axes[column] = table_group.charge_axes[column][keep]
        for name in table_group.charge:
            table_group.charge[name] = table_group.charge[name][tuple(cut)]
    model.save(inverter, saved_models / "tt" / "mcsm" / f"{INV}.npz")
    case = [case for case in fast_inv4_case() if case.driver == INV][0]
    state = collections.defaultdict(float)
    # every node reached far past the tables, so no axis is cut to a span
    reached = collections.defaultdict(lambda: (-5.0, 5.0))
    side = {case.name: playback.Tight(None, 150e-12, 150e-12, state, reached)}
    found = playback.playback([case], saved_models, tmp_path / "runs", side, jobs=1)
    assert found[case.name].timing is None
    assert re.search(r"unit_playback_inv4: n_near reached \d+\.\d+ V, outside its tables' "
                     r"-0\.9 V to 1\.9125 V", found[case.name].failure)
    assert not playback.judge(case, side[case.name], found[case.name]).passed


# the gate

UNIT = CASES / "two_cases.toml"


def playback_gate(monkeypatch, tmp_path, shares, pending_text=""):
    """stage.run as the gate with the playback on the two unit cases, every run replaced by
    timings whose worst playback shares are given in case order; returns the status and the
    log"""
    names = [case.name for case in stage.read_cases([UNIT])]
    reference = stage.Timing(*[300 * PICO] * 4)

    def solve_cases(cases, build, jobs=None, size=None, log=None, checked=True):
        return {case.name: reference for case in cases}, [([case.name for case in cases], 0.5)]

    def transistor(cases, run_dir, jobs=None, size=None, seconds=None, log=None):
        seconds["stage000"] = ([case.name for case in cases], 4.0)
        return {case.name: reference for case in cases}

    def compare(cases, build, jobs=None, log=print):
        verdicts, played = [], {}
        for case in cases:
            share = shares[names.index(case.name)]
            solved = stage.Timing(*[300 * PICO * (1 + share / 100)] * 4)
            played[case.name] = playback.Played(reference, 0.0, "n_near")
            verdicts.append(playback.judge(case, playback.Tight(solved, 1e-9, 1e-9, {}),
                                           played[case.name]))
        seconds = {"tight": [(names, 1.0)], "played": [([name], 1.0) for name in names],
                   "tight_wall": 1.0, "played_wall": 2.0, "decks_wall": 0.1}
        return verdicts, played, seconds

    monkeypatch.setattr(stage, "solve_cases", solve_cases)
    monkeypatch.setattr(stage, "transistor", transistor)
    monkeypatch.setattr(playback, "compare", compare)
    rows = tmp_path / "pending"
    rows.write_text(pending_text)
    lines = []
    status = stage.run([UNIT], build=tmp_path / "build", jobs=1, gate=True, pending_path=rows,
                       log=lines.append, with_playback=True)
    return status, lines, names


@pytest.mark.parametrize("shares", [(0.4, 0.9), (0.9, 0.4)])
def test_playback_gate_logs_the_worst_case_in_either_order(monkeypatch, tmp_path, shares):
    status, lines, names = playback_gate(monkeypatch, tmp_path, shares)
    worst = [line for line in lines if line.startswith("worst playback: ")]
    assert worst == [line for line in worst if names[shares.index(0.9)] in line]
    assert len(worst) == 1
    assert status == 0
    assert lines[-1].startswith("2 of 2 cases within the playback bound")
    assert (tmp_path / "build" / "stage" / "playback.json").is_file()


def test_playback_gate_fails_an_unlisted_miss_and_a_stale_row(monkeypatch, tmp_path):
    status, lines, names = playback_gate(monkeypatch, tmp_path, (1.2, 0.5),
                                         "stage:playback:unit_a22oi_ladder  slew near 1.3%\n")
    assert status == 1
    assert "playback gate: unit_nand2_pi over the bound" in lines
    assert any(line.startswith("playback gate: unit_a22oi_ladder within the bound")
               for line in lines)


def test_playback_gate_passes_a_listed_miss(monkeypatch, tmp_path):
    status, lines, _ = playback_gate(monkeypatch, tmp_path, (1.2, 0.5),
                                     "stage:playback:unit_nand2_pi  delay near 1.2%\n")
    assert status == 0
    assert "unit_nand2_pi: playback missed, and listed in signoff/pending" in lines


def test_playback_row_of_no_case_fails(monkeypatch, tmp_path):
    with pytest.raises(stage.StageError, match="lists gate99, which no case file"):
        playback_gate(monkeypatch, tmp_path, (0.2, 0.3), "stage:playback:gate99  1.3%\n")


def test_playback_row_without_a_figure_fails(monkeypatch, tmp_path):
    with pytest.raises(pending.PendingError, match="stage:playback:unit_nand2_pi"):
        playback_gate(monkeypatch, tmp_path, (1.2, 0.3),
                      "stage:playback:unit_nand2_pi  over the bound\n")


# nodes and their ranges

@pytest.mark.parametrize("driver_range, receiver_range", [
    ((-0.9, 2.7), (-0.5, 2.9)), ((-0.5, 2.9), (-0.9, 2.7))])
def test_shared_node_takes_what_every_instance_covers(driver_range, receiver_range):
    """with no net the receiver's input is the driver's output"""
    receiver = stage.Receiver(INV, "A", (), 1e-15)
    case = dataclasses.replace(single_case(), receivers=(receiver,))
    cell_list = stage.stage_cells(case)
    watched = playback.watched_nodes(case, cell_list, [{"Y": driver_range, "A": (0.0, 1.8)},
                                                       {"A": receiver_range, "Y": (-1, 3)}])
    by_deck = {entry.deck: entry for entry in watched}
    assert (by_deck["n_near"].low, by_deck["n_near"].high) == (-0.5, 2.7)
    assert by_deck["n_near"].solver == "near"
    assert by_deck["n_drv_a"].solver == "drv.A"
    assert by_deck["n_rx0_y"].solver == "rx0.Y"


@pytest.mark.parametrize("order", [1, -1])
def test_port_range_is_what_every_table_covers(tmp_path, order):
    found = playback.Subcircuit(tmp_path, {}, set())
    first, second = group(2), group(2)
    second.axes = [AXES[0] + 0.05, AXES[1] - 0.05]
    for table_group in (first, second)[::order]:
        found.group(0, table_group)
    assert found.ranges["A"] == (AXES[0][0] + 0.05, AXES[0][-1])
    assert found.ranges["Y"] == (AXES[1][0], AXES[1][-1] - 0.05)


def test_watched_nodes_name_inner_ports_inside_the_instance():
    case = dataclasses.replace(single_case(), driver=NAND2, side=(("A", 1),),
                               inputs=(stage.Input("B", True, 40 * PICO, 0.0),))
    cell = stage.stage_cells(case)[0]
    watched = playback.watched_nodes(case, [cell], [{"xnand.sn": (-0.9, 2.7), "Y": (-1, 3)}])
    assert [(entry.deck, entry.solver) for entry in watched] == [
        ("n_near", "near"), ("xdrv.n_xnand_sn", "drv.xnand.sn")]


# the report

def report_results():
    row = {"name": "gate01", "corner": "tt", "driver": INV, "describe": "inv_4 A rise 5 ps",
           "solver": [7.3118, 3.0001, 7.3118, 3.0001],
           "playback": [7.3116, 3.0012, 7.3116, 3.0012], "failure": None, "state_mv": 0.0001,
           "state_node": "n_near", "worst": {"figure": "slew near", "share": 0.0367},
           "shares": [0.003, 0.0367, 0.003, 0.0367, 0.0], "passed": True,
           "solver_s": 1.0, "ngspice_s": 0.5, "own": [7.3121, 3.0005, 7.3121, 3.0005],
           "own_share": 0.02}
    fine = {"name": "gate01", "step_ps": 0.1, "stop_ps": 120.0,
            "at_tight": [7.3118, 3.0001, 7.3118, 3.0001],
            "finer": [7.3125, 3.0001, 7.3125, 3.0001]}
    return {"cases": [row], "fine": [fine], "files": ["tests/cases/stages/gate.toml"],
            "percent": 1.0, "state_mv": 1.0, "jobs": 2,
            "walls": {"solver": 1.0, "decks": 0.2, "playback": 0.5,
                      "solver at its own tolerance": 0.3}}


def test_report_names_the_run_and_the_smallest_delay():
    from irstage import report
    text = report.playback(report_results(), "the runs of commit abc1234")
    assert "from the runs of commit abc1234" in text
    # 1% of the smallest delay, 7.3116 ps, is 73.1 fs
    assert "The smallest delay in the set is 7.312 ps (gate01), so 1% there is 73.1 fs" in text
    assert "| gate01 | inv_4 A rise 5 ps | slew near | 3.0001 ps | 3.0012 ps | 0.0367 |" in text
    assert "1 of 1 cases are within the bound" in text
    # (7.3125 - 7.3118) / 7.3118 is 0.0096%
    assert "The largest move of a figure was 0.0096% (gate01, delay near, at 0.1 ps)" in text


def test_report_names_a_case_without_figures():
    from irstage import report
    results = report_results()
    failed = dict(results["cases"][0], name="gate02", playback=None, passed=False,
                  failure="ngspice: timestep too small", state_mv=None, own_share=None,
                  worst={"figure": "playback failed: ngspice: timestep too small", "share": None})
    results["cases"].append(failed)
    text = report.playback(results, "a run")
    assert "gate02 gave no figures: ngspice: timestep too small" in text
    assert "| gate02 | inv_4 A rise 5 ps | failed | - | - | - | - |" in text
    assert "1 of 2 cases are within the bound on all four figures and the state; gate02 miss" in text


@pytest.mark.parametrize("damage", ["no cases", "no walls", "garbled share"])
def test_report_of_missing_or_garbled_figures_fails(damage):
    from irstage import report
    results = report_results()
    if damage == "no cases":
        results["cases"] = []
    elif damage == "no walls":
        del results["walls"]
    else:
        results["cases"][0]["worst"]["share"] = "high"
    with pytest.raises(report.ReportError):
        report.playback(results, "a run")


# spans of reached voltages

@pytest.mark.parametrize("low, high, expected", [
    (0.0, 1.8, (-0.25, 2.0)),
    (-0.2, 1.95, (-0.25, 2.0)),
    (-0.21, 1.96, (-0.5, 2.25)),
    (0.3, 0.31, (0.25, 0.5)),
])
def test_span_widens_by_the_margin_and_rounds_out(low, high, expected):
    assert playback.span(low, high) == pytest.approx(expected)


def test_span_cut_keeps_one_sample_beyond_each_end():
    axis = AXES[2]
    cut = playback.span_cut(axis, 0.1, 1.5)
    assert np.array_equal(axis[cut], [0.0, 0.5, 1.1, 1.8])
    assert playback.span_cut(axis, -1.0, 3.0) == slice(None)


@pytest.mark.parametrize("low, high", [(2.7, 2.9), (-0.9, -0.5), (1.2, 1.3)])
def test_span_cut_keeps_three_samples_at_an_end_or_between_two(low, high):
    axis = AXES[2]
    cut = playback.span_cut(axis, low, high)
    kept = axis[cut]
    assert len(kept) == playback.SHORTEST_AXIS
    assert kept[0] <= max(low, axis[0]) and kept[-1] >= min(high, axis[-1])


def test_spanned_port_is_cut_and_its_range_follows(tmp_path):
    found = playback.Subcircuit(tmp_path, {}, set(), {"Y": (0.0, 1.5)})
    found.group(0, group(3))
    assert found.ranges["Y"] == (-0.5, 1.8)
    assert found.ranges["A"] == (AXES[0][0], AXES[0][-1])


# a playback that fails

def test_failed_run_or_reading_is_a_miss_with_its_case_and_cause(monkeypatch, tmp_path):
    cases = stage.read_cases([UNIT])
    monkeypatch.setattr(playback, "clear_stale", lambda build, paths: None)
    monkeypatch.setattr(playback, "subckt_requests",
                        lambda case, build, paths, extremes: [case.name])
    monkeypatch.setattr(playback, "write_subckts",
                        lambda requests, jobs=None: {request: request for request in requests})
    monkeypatch.setattr(playback, "playback_chunk",
                        lambda case, corner, thresholds, name, written, tight:
                        (Chunk(name, "", {}), []))

    def run_chunks(chunks, run_dir, jobs=None, seconds=None, done=None, keep_going=False):
        assert keep_going
        first, second = chunks
        seconds.update({chunk.name: 1.0 for chunk in chunks})
        # one run fails, the other writes a row too short
        return {first.name: SpiceError(f"{first.name}/deck.sp: timestep too small"),
                second.name: {stage.MEASURED: [[0.0, 1.0]]}}

    monkeypatch.setattr(playback, "run_chunks", run_chunks)
    side = {case.name: playback.Tight(stage.Timing(*[30 * PICO] * 4), 1e-9 * (k + 1), 1e-9, {})
            for k, case in enumerate(cases)}
    found = playback.playback(cases, tmp_path, tmp_path / "runs", side, jobs=1)
    failures = sorted(entry.failure for entry in found.values())
    assert "timestep too small" in failures[1] and "shape" in failures[0]
    for case in cases:
        verdict = playback.judge(case, side[case.name], found[case.name])
        assert not verdict.passed
        assert playback.verdict_text(verdict).startswith(f"{case.name}: playback failed: ")


# table folders

def test_folders_of_other_digests_are_removed(tmp_path):
    path = tmp_path / "tt" / "mcsm" / f"{INV}.npz"
    path.parent.mkdir(parents=True)
    path.write_bytes(b"first model")
    paths = {("tt", INV): path}
    old = playback.cell_folder(tmp_path, "tt", INV, path)
    old.mkdir(parents=True)
    other = old.parent / f"{NAND2}-0123456789abcdef"
    other.mkdir()
    path.write_bytes(b"second model, longer")
    new = playback.cell_folder(tmp_path, "tt", INV, path)
    assert new != old
    new.mkdir()
    playback.clear_stale(tmp_path, paths)
    assert new.is_dir() and not old.exists() and other.is_dir()


def test_written_files_follow_the_umask(tmp_path):
    playback.write_once(tmp_path / "table.tbl", "1\n")
    assert (tmp_path / "table.tbl").stat().st_mode & 0o777 == 0o666 & ~playback.UMASK


def test_written_once_unless_asked_again(tmp_path):
    path = tmp_path / "subckt.sp"
    playback.write_once(path, "first\n")
    playback.write_once(path, "second\n")
    assert path.read_text() == "first\n"
    playback.write_once(path, "third\n", again=True)
    assert path.read_text() == "third\n"
    assert [found.name for found in tmp_path.iterdir()] == ["subckt.sp"]


def test_tight_batches_fit_the_record_bound():
    """the largest stage structure of the gate files, with room to spare, at the playback's
    batch size and step count"""
    cases = stage.read_cases([CASES.parent / name
                              for name in ("gate.toml", "gate-more.toml")])

    def nodes(case):
        # the driver's output is the net's first node, each receiver's pin its last
        driver, *receivers = stage.stage_cells(case)
        return (len(driver.ports) - 1 + len(stage.net_nodes(case.net))
                + sum(len(cell.ports) - 1 for cell in receivers))
    largest = max(nodes(case) for case in cases)
    needed = playback.TIGHT_BATCH * stage.TIGHT_STEPS * (45 + 1) * 8
    assert largest <= 45
    assert needed <= solver.RECORD_BYTES
    assert (playback.TIGHT_BATCH + 1) * stage.TIGHT_STEPS * (45 + 1) * 8 > solver.RECORD_BYTES


def test_tight_solve_cuts_batches_to_the_bound(monkeypatch):
    seen = {}

    def solve_cases(cases, build, jobs=None, size=None, log=None, checked=True, solver=None):
        seen["size"] = size
        return {}, []
    monkeypatch.setattr(stage, "solve_cases", solve_cases)
    playback.solve_tight([], "build")
    assert seen["size"] == playback.TIGHT_BATCH
