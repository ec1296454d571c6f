import math
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from irstage import cells, cli, pending, spec, stage
from irstage.ngspice import SpiceError
from irstage.solver import Circuit, crossing, solve_dc, transient
from irstage.timing import Thresholds

CASES = Path(__file__).resolve().parent / "cases" / "stages"
BAD = CASES / "bad"
UNIT = CASES / "unit" / "two_cases.toml"
NAND2 = "sky130_fd_sc_hd__nand2_1"
A22OI = "sky130_fd_sc_hd__a22oi_1"
INV = "sky130_fd_sc_hd__inv_4"
VDD = 1.8
FEMTO = 1e-15
PICO = 1e-12

# the kit's thresholds, and a skewed set so an input does not cross halfway along its ramp
THRESHOLDS = {
    "kit": Thresholds(),
    "skewed": Thresholds(input_rise=40.0, input_fall=65.0, output_rise=50.0, output_fall=50.0,
                         slew_lower_rise=10.0, slew_upper_rise=90.0, slew_lower_fall=30.0,
                         slew_upper_fall=70.0, derate=0.5),
}


def made(driver, inputs, side=(), net=None, load=1 * FEMTO, receivers=()):
    """a case built in memory, its inputs as (pin, edge, slew ps, offset ps)"""
    entries = tuple(stage.Input(pin, stage.EDGES[edge], slew * PICO, offset * PICO)
                    for pin, edge, slew, offset in inputs)
    return stage.StageCase("made", "memory", "tt", driver, "Y", entries, tuple(side),
                           net or stage.Net("none"), load, tuple(receivers))


def level_of(thresholds, rising):
    return VDD * (thresholds.input_rise if rising else thresholds.input_fall) / 100.0


def ramp_crossing(times, volts, level):
    """where a three-point ramp (flat, then one straight edge) passes level"""
    t0, t1 = times[1], times[2]
    v0, v1 = volts[1], volts[2]
    assert volts[0] == v0 and v0 != v1
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


# case reader

def test_valid_file_reads_with_units():
    nand2, a22oi = stage.read_cases([UNIT])

    assert nand2.name == "unit_nand2_pi"
    assert nand2.source == str(UNIT)
    assert (nand2.corner, nand2.driver, nand2.output) == ("tt", NAND2, "Y")
    assert nand2.side == ()
    assert [entry.pin for entry in nand2.inputs] == ["A", "B"]
    assert all(entry.rising for entry in nand2.inputs)
    assert [entry.slew for entry in nand2.inputs] == pytest.approx([40e-12, 90e-12], rel=1e-12)
    assert [entry.offset for entry in nand2.inputs] == pytest.approx([0.0, -25e-12], rel=1e-12,
                                                                      abs=0)
    assert nand2.net.kind == "pi"
    assert nand2.net.values == pytest.approx((3e-15, 250.0, 4.5e-15), rel=1e-12)
    assert nand2.net.capacitance() == pytest.approx(7.5e-15, rel=1e-12)
    assert nand2.net.resistance() == 250.0
    assert nand2.net.sections() == 1
    assert nand2.load == pytest.approx(1.5e-15, rel=1e-12)
    inverter, gate = nand2.receivers
    assert (inverter.cell, inverter.pin, inverter.side) == (INV, "A", ())
    assert inverter.load == pytest.approx(5e-15, rel=1e-12)
    assert (gate.cell, gate.pin) == (A22OI, "B2")
    assert gate.side == (("A1", 1), ("A2", 0), ("B1", 1))
    assert gate.load == pytest.approx(2e-15, rel=1e-12)
    assert not nand2.output_rising()

    assert a22oi.driver == A22OI
    assert a22oi.side == (("A2", 1), ("B1", 0), ("B2", 1))
    (entry,) = a22oi.inputs
    assert (entry.pin, entry.rising, entry.offset) == ("A1", False, 0.0)
    assert entry.slew == pytest.approx(1.5e-9, rel=1e-12)
    assert a22oi.net.kind == "ladder"
    r, c, sections = a22oi.net.values
    assert r == 800.0 and c == pytest.approx(12e-15, rel=1e-12)
    assert sections == 3 and isinstance(sections, int)
    assert a22oi.net.sections() == 3
    assert a22oi.load == 0.0 and a22oi.receivers == ()
    assert a22oi.output_rising()


def absent():
    path = BAD / "absent.toml"
    assert not path.exists()
    return path


# files and a part of the key (or place) that the line must name
GARBLED = [
    pytest.param([absent()], "missing", id="missing_file"),
    pytest.param([BAD / "not_toml.toml"], "line 4", id="not_toml"),
    pytest.param([BAD / "no_case.toml"], "case", id="no_case"),
    pytest.param([BAD / "unknown_top_key.toml"], "title", id="unknown_top_key"),
    pytest.param([BAD / "missing_name.toml"], "name", id="missing_name"),
    pytest.param([BAD / "unknown_case_key.toml"], "slope_ps", id="unknown_case_key"),
    pytest.param([BAD / "missing_corner.toml"], "corner", id="missing_corner"),
    pytest.param([BAD / "unknown_corner.toml"], "corner: unknown corner nokit",
                 id="unknown_corner"),
    pytest.param([BAD / "unknown_driver.toml"], "driver", id="unknown_driver"),
    pytest.param([BAD / "output_not_output.toml"], "output", id="output_not_output"),
    pytest.param([BAD / "no_input.toml"], "input", id="no_input"),
    pytest.param([BAD / "input_not_input.toml"], "input[0].pin", id="input_not_input"),
    pytest.param([BAD / "pin_twice.toml"], "input[1].pin", id="pin_twice"),
    pytest.param([BAD / "bad_edge.toml"], "input[0].edge", id="bad_edge"),
    pytest.param([BAD / "edge_array.toml"], "input[0].edge", id="edge_array"),
    pytest.param([BAD / "slew_zero.toml"], "input[0].slew_ps", id="slew_zero"),
    pytest.param([BAD / "slew_negative.toml"], "input[0].slew_ps", id="slew_negative"),
    pytest.param([BAD / "first_offset.toml"], "input[0].offset_ps", id="first_offset"),
    pytest.param([BAD / "text_number.toml"], "input[0].slew_ps", id="text_number"),
    pytest.param([BAD / "side_level_two.toml"], "side.B", id="side_level_two"),
    pytest.param([BAD / "side_missing_pin.toml"], "side.B", id="side_missing_pin"),
    pytest.param([BAD / "side_switching_pin.toml"], "side.A", id="side_switching_pin"),
    pytest.param([BAD / "net_missing.toml"], "net", id="net_missing"),
    pytest.param([BAD / "net_kind_unknown.toml"], "net.kind", id="net_kind_unknown"),
    pytest.param([BAD / "net_kind_array.toml"], "net.kind", id="net_kind_array"),
    pytest.param([BAD / "pi_no_r.toml"], "net.r_ohm", id="pi_no_r"),
    pytest.param([BAD / "ladder_zero_sections.toml"], "net.sections", id="ladder_zero_sections"),
    pytest.param([BAD / "ladder_fraction_sections.toml"], "net.sections",
                 id="ladder_fraction_sections"),
    pytest.param([BAD / "negative_c.toml"], "net.c_ff", id="negative_c"),
    pytest.param([BAD / "load_missing.toml"], "load_ff", id="load_missing"),
    pytest.param([BAD / "receiver_unknown_cell.toml"], "receiver[0].cell",
                 id="receiver_unknown_cell"),
    pytest.param([BAD / "receiver_pin_not_input.toml"], "receiver[0].pin",
                 id="receiver_pin_not_input"),
    pytest.param([BAD / "receiver_side_missing.toml"], "receiver[0].side.B",
                 id="receiver_side_missing"),
    pytest.param([BAD / "receiver_load_missing.toml"], "receiver[0].load_ff",
                 id="receiver_load_missing"),
    pytest.param([BAD / "output_still.toml"], "does not switch", id="output_still"),
    pytest.param([BAD / "driver_disabled.toml"], "side: TE=0 turns Z", id="driver_disabled"),
    pytest.param([BAD / "twice_first.toml", BAD / "twice_second.toml"], "bad_same_name",
                 id="name_twice"),
]


@pytest.mark.parametrize("paths, key", GARBLED)
def test_garbled_file_gives_one_line(paths, key):
    with pytest.raises(stage.StageError) as caught:
        stage.read_cases(paths)
    text = str(caught.value)
    assert "\n" not in text
    assert any(f"{path}:" in text for path in paths), text
    assert key in text


@pytest.mark.parametrize("paths, key", GARBLED)
def test_garbled_file_on_the_command_line(capsys, paths, key):
    code = cli.main(["stage", *map(str, paths)])
    captured = capsys.readouterr()
    lines = captured.err.splitlines()

    assert code == 1
    assert captured.out == ""
    assert len(lines) == 1, lines
    assert lines[0].startswith("irstage: ")
    assert any(f"{path}:" in lines[0] for path in paths), lines[0]
    assert key in lines[0]


def test_same_name_twice_fails():
    with pytest.raises(stage.StageError, match="bad_same_name"):
        stage.read_cases([BAD / "twice_first.toml", BAD / "twice_second.toml"])
    assert len(stage.read_cases([BAD / "twice_first.toml"])) == 1
    assert len(stage.read_cases([BAD / "twice_second.toml"])) == 1


# controlling input

@pytest.mark.parametrize("edge, offset, pin", [
    ("rise", 30, "B"), ("rise", -30, "A"),   # output falls, both must switch: the later
    ("fall", 30, "A"), ("fall", -30, "B"),   # output rises, each suffices: the earlier
])
def test_nand2_controlling_input(edge, offset, pin):
    case = made(NAND2, [("A", edge, 50, 0), ("B", edge, 80, offset)])
    assert case.output_rising() == (edge == "fall")
    assert stage.controlling(case).pin == pin

    # the same arrivals named the other way round
    swapped = made(NAND2, [("B", edge, 80, 0), ("A", edge, 50, -offset)])
    assert stage.controlling(swapped).pin == pin


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_nand2_equal_offsets(edge):
    for order in (("A", "B"), ("B", "A")):
        case = made(NAND2, [(order[0], edge, 50, 0), (order[1], edge, 120, 0)])
        chosen = stage.controlling(case)
        assert chosen.pin in order
        assert chosen.offset == 0.0


@pytest.mark.parametrize("offset, pin", [(40, "A2"), (-40, "A1")])
def test_a22oi_pair_that_must_both_switch(offset, pin):
    case = made(A22OI, [("A1", "rise", 60, 0), ("A2", "rise", 90, offset)],
                side=(("B1", 0), ("B2", 1)))
    assert not case.output_rising()
    assert stage.controlling(case).pin == pin


@pytest.mark.parametrize("offset, pin", [(40, "A1"), (-40, "B1")])
def test_a22oi_pair_where_each_suffices(offset, pin):
    case = made(A22OI, [("A1", "rise", 60, 0), ("B1", "rise", 90, offset)],
                side=(("A2", 1), ("B2", 1)))
    assert not case.output_rising()
    assert stage.controlling(case).pin == pin


def test_falling_nand2_output_with_b_late_by_d():
    late = 35 * PICO
    thresholds = THRESHOLDS["kit"]
    case = made(NAND2, [("A", "rise", 50, 0), ("B", "rise", 50, late / PICO)])
    control = stage.controlling(case)
    assert control.pin == "B"

    sources = stage.solver_sources(case, thresholds, VDD)
    a_crosses = ramp_crossing(*sources["A"], level_of(thresholds, True))
    start = stage.reference_time(case, thresholds) + control.offset
    assert start - a_crosses == pytest.approx(late, rel=1e-9, abs=0)

    # the transistor deck times its delays from B as well
    driver = cells.read_cell(spec.netlist_path(NAND2), NAND2)
    delays = [line for line in stage.deck_lines(case, thresholds, VDD, 0, driver)
              if line.startswith("meas tran case0_delay_")]
    assert len(delays) == 2
    assert all(" trig v(n_drv_b) " in line for line in delays)


# input ramps

OFFSETS = (-60, -35, -5, 0, 5, 35, 60)
SLEWS = (5, 50, 400, 1500)
EDGE_PAIRS = (("rise", "rise"), ("fall", "fall"), ("rise", "fall"), ("fall", "rise"))


def solver_ramps(case, thresholds):
    return stage.solver_sources(case, thresholds, VDD)


def deck_ramps(case, thresholds):
    return {pin: (points[0::2], points[1::2])
            for pin, points in stage.deck_arrivals(case, thresholds, VDD).items()}


@pytest.mark.parametrize("ramps", [solver_ramps, deck_ramps], ids=["solver", "deck"])
@pytest.mark.parametrize("name", THRESHOLDS)
def test_inputs_cross_at_their_offsets(ramps, name):
    thresholds = THRESHOLDS[name]
    for first_edge, second_edge in EDGE_PAIRS:
        for first_slew in SLEWS:
            for second_slew in SLEWS:
                for offset in OFFSETS:
                    case = made(NAND2, [("A", first_edge, first_slew, 0),
                                        ("B", second_edge, second_slew, offset)])
                    reference = stage.reference_time(case, thresholds)
                    found = ramps(case, thresholds)
                    assert set(found) == {"A", "B"}
                    crossings = {}
                    for entry in case.inputs:
                        times, volts = (np.asarray(values, dtype=float)
                                        for values in found[entry.pin])
                        assert times[0] == 0.0 and times[1] >= 0.0
                        assert np.all(np.diff(times) >= 0)
                        assert (volts[0], volts[2]) == ((0.0, VDD) if entry.rising
                                                        else (VDD, 0.0))
                        crossings[entry.pin] = ramp_crossing(
                            times, volts, level_of(thresholds, entry.rising))
                        assert crossings[entry.pin] == pytest.approx(
                            reference + entry.offset, rel=0, abs=1e-18)
                        # between the slew thresholds the ramp takes slew times derate
                        assert times[2] - times[1] == pytest.approx(
                            thresholds.ramp_time(entry.slew, entry.rising), rel=1e-12)
                    assert crossings["B"] - crossings["A"] == pytest.approx(
                        offset * PICO, rel=0, abs=1e-18)


@pytest.mark.parametrize("ramps", [solver_ramps, deck_ramps], ids=["solver", "deck"])
def test_positive_offset_crosses_later(ramps):
    thresholds = THRESHOLDS["skewed"]
    for offset, later in ((20, True), (-20, False)):
        case = made(NAND2, [("A", "fall", 300, 0), ("B", "fall", 30, offset)])
        found = ramps(case, thresholds)
        level = level_of(thresholds, False)
        a_crosses = ramp_crossing(*(np.asarray(v, dtype=float) for v in found["A"]), level)
        b_crosses = ramp_crossing(*(np.asarray(v, dtype=float) for v in found["B"]), level)
        assert (b_crosses > a_crosses) == later
        assert abs(b_crosses - a_crosses) == pytest.approx(20 * PICO, rel=1e-9)


# worst and the bound

LIMITS = (spec.limit("stage", "transistor_pct"), spec.limit("stage", "transistor_ps") * PICO)
FIGURES = ("delay near", "slew near", "delay far", "slew far")


def row(name, share):
    return (name, 1.0, 1.0, 0.0, share)


@pytest.mark.parametrize("shares", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_picks_the_largest_in_either_order(shares):
    rows = [row(name, share) for name, share in zip(("first", "second"), shares)]
    assert stage.worst(rows)[-1] == 0.9
    assert stage.worst(list(reversed(rows)))[-1] == 0.9
    three = [row("a", 0.2), row("b", 1.7), row("c", 0.4)]
    assert stage.worst(three)[0] == "b"
    assert stage.worst(three[::-1])[0] == "b"


def test_worst_keeps_the_first_of_equal_values():
    rows = [row("first", 0.5), row("second", 0.5)]
    assert stage.worst(rows)[0] == "first"
    assert stage.worst(rows[::-1])[0] == "second"


@pytest.mark.parametrize("share", [math.nan, math.inf])
def test_worst_refuses_a_share_that_is_not_a_number(share):
    with pytest.raises(stage.StageError, match="not a number"):
        stage.worst([row("a", 0.5), row("b", share)])
    with pytest.raises(stage.StageError, match="not a number"):
        stage.worst([row("b", share), row("a", 0.5)])
    with pytest.raises(stage.StageError):
        stage.worst([])


def test_judge_picks_the_worst_figure_in_either_order():
    reference = stage.Timing(100 * PICO, 50 * PICO, 150 * PICO, 80 * PICO)
    for worse, other in ((0, 3), (3, 0)):
        values = list(reference.values())
        values[worse] *= 1.04
        values[other] *= 1.02
        verdict = stage.judge(made(NAND2, [("A", "rise", 50, 0)]), stage.Timing(*values),
                              reference, *LIMITS)
        assert verdict.worst[0] == FIGURES[worse]
        assert verdict.passed


# the percent side is larger at 300 ps (15 ps), the floor at 2 and 4 ps; each reference is
# chosen so that reference plus the bound is exact in binary
@pytest.mark.parametrize("reference, at_bound, sign", [
    (300 * PICO, 15 * PICO, 1), (300 * PICO, 15 * PICO, -1),
    (2 * PICO, 2 * PICO, 1), (4 * PICO, 2 * PICO, -1)])
def test_just_past_the_bound(reference, at_bound, sign):
    percent, floor = LIMITS
    bound = stage.allowed(reference, percent, floor)
    assert bound == pytest.approx(at_bound, rel=1e-12)
    for figure in range(4):
        want = [reference] * 4
        got = list(want)
        got[figure] = reference + sign * bound
        assert got[figure] - reference == sign * bound
        rows = stage.errors(stage.Timing(*got), stage.Timing(*want), percent, floor)
        assert rows[figure][0] == FIGURES[figure]
        assert rows[figure][4] == 1.0
        verdict = stage.judge(made(NAND2, [("A", "rise", 50, 0)]), stage.Timing(*got),
                              stage.Timing(*want), percent, floor)
        assert verdict.passed and verdict.worst[0] == FIGURES[figure]

        got[figure] = reference + sign * bound * (1 + 1e-6)
        verdict = stage.judge(made(NAND2, [("A", "rise", 50, 0)]), stage.Timing(*got),
                              stage.Timing(*want), percent, floor)
        assert not verdict.passed and verdict.worst[0] == FIGURES[figure]
        assert "over the bound" in stage.verdict_text(verdict)


# transistor crossings and the measured table

def pair_case():
    return made(NAND2, [("A", "rise", 40, 0), ("B", "rise", 900, 30)],
                net=stage.Net("pi", (3e-15, 250.0, 4.5e-15)))


def single_case():
    return made(NAND2, [("A", "fall", 200, 0)], side=(("B", 1),))


def measured_row(number, case, thresholds, shifts=(0.0, 0.0), figures=None):
    """one row as the deck's wrdata writes it: case, crossings padded with zero, delay and
    slew near and far"""
    reference = stage.reference_time(case, thresholds)
    crossings = [reference + entry.offset + shift for entry, shift in zip(case.inputs, shifts)]
    crossings += [0.0] * (stage.MEASURE_INPUTS - len(crossings))
    return [number, *crossings, *(figures or (35e-12, 20e-12, 52e-12, 31e-12))]


def test_measured_columns_follow_the_deck():
    thresholds = THRESHOLDS["skewed"]
    driver = cells.read_cell(spec.netlist_path(NAND2), NAND2)
    lines = stage.deck_lines(pair_case(), thresholds, VDD, 0, driver)
    vectors = dict(line.removeprefix("let ").split(" = ") for line in lines
                   if line.startswith("let m"))
    (written,) = [line for line in lines if line.startswith("wrdata ")]
    names = written.split()[2:]
    columns = [vectors.get(name, name).removeprefix("{$run}.") for name in names]
    assert columns == ["case0_in0", "case0_in1", "unused", "unused", "case0_delay_near",
                       "case0_slew_near", "case0_delay_far", "case0_slew_far"]
    assert 1 + len(columns) == stage.MEASURED_COLUMNS


def test_measured_table_reads_into_timing():
    thresholds = THRESHOLDS["skewed"]
    cases = [pair_case(), single_case()]
    table = [measured_row(0, cases[0], thresholds),
             measured_row(1, cases[1], thresholds, figures=(80e-12, 60e-12, 95e-12, 70e-12))]
    first, second = stage.read_transistor(cases, table, thresholds, "test")
    # slews are divided by the derate of 0.5
    assert first.values() == pytest.approx((35e-12, 40e-12, 52e-12, 62e-12), rel=1e-12)
    assert second.values() == pytest.approx((80e-12, 120e-12, 95e-12, 140e-12), rel=1e-12)


@pytest.mark.parametrize("pin", [0, 1])
def test_crossing_just_past_its_tolerance(pin):
    thresholds = THRESHOLDS["skewed"]
    case = pair_case()
    entry = case.inputs[pin]
    tolerance = stage.CROSSING_TOLERANCE
    assert tolerance == pytest.approx(10e-15)
    for sign in (1, -1):
        shifts = [0.0, 0.0]
        shifts[pin] = sign * 0.99 * tolerance
        stage.read_transistor([case], [measured_row(0, case, thresholds, shifts)],
                              thresholds, "test")
        shifts[pin] = sign * 1.01 * tolerance
        # a shifted first input moves the second's offset too, which is checked first
        with pytest.raises(stage.StageError, match="B crossed"):
            stage.read_transistor([case], [measured_row(0, case, thresholds, shifts)],
                                  thresholds, "test")


def test_flipped_offset_fails():
    thresholds = THRESHOLDS["kit"]
    case = pair_case()
    flipped = -2 * case.inputs[1].offset
    with pytest.raises(stage.StageError, match="B crossed"):
        stage.read_transistor([case], [measured_row(0, case, thresholds, (0.0, flipped))],
                              thresholds, "test")


def test_flipped_offset_names_the_offset():
    thresholds = THRESHOLDS["kit"]
    case = pair_case()
    flipped = -2 * case.inputs[1].offset
    with pytest.raises(stage.StageError, match=r"offset is 30\.0000 ps"):
        stage.read_transistor([case], [measured_row(0, case, thresholds, (0.0, flipped))],
                              thresholds, "test")


def test_table_out_of_order_or_short_fails():
    thresholds = THRESHOLDS["kit"]
    cases = [pair_case(), single_case()]
    rows = [measured_row(0, cases[0], thresholds), measured_row(1, cases[1], thresholds)]
    with pytest.raises(SpiceError, match="not the cases in order"):
        stage.read_transistor(cases, rows[::-1], thresholds, "test")
    with pytest.raises(SpiceError, match="shape"):
        stage.read_transistor(cases, [line[:-1] for line in rows], thresholds, "test")
    with pytest.raises(SpiceError, match="shape"):
        stage.read_transistor(cases, rows[:1], thresholds, "test")


@pytest.mark.parametrize("column", [6, 8])
@pytest.mark.parametrize("slew", [0.0, -5e-12])
def test_slew_not_above_zero_fails(column, slew):
    thresholds = THRESHOLDS["kit"]
    case = pair_case()
    values = measured_row(0, case, thresholds)
    values[column] = slew
    with pytest.raises(stage.StageError, match="out of order"):
        stage.read_transistor([case], [values], thresholds, "test")


# listed misses

def test_stage_misses_are_read():
    rows = [("stage:gate:gate_nand2_ab_m40", "delay far 7.2 ps over, 1.4 of the bound"),
            ("irstage:model:sky130_fd_sc_hd__nor3_1/tt", "delay 6% over"),
            ("plan:stage:cases", "not built"),
            ("stage:development:dev46", "1.05 of the bound")]
    assert pending.stage_misses(rows) == {
        "gate_nand2_ab_m40": "delay far 7.2 ps over, 1.4 of the bound"}


def test_stage_miss_without_a_figure_fails():
    rows = [("stage:gate:gate_inv_rise", "over the bound")]
    with pytest.raises(pending.PendingError, match="stage:gate:gate_inv_rise"):
        pending.stage_misses(rows)


# nets

@pytest.mark.parametrize("net", [
    stage.Net("pi", (3e-15, 250.0, 4.5e-15)),
    stage.Net("ladder", (800.0, 12e-15, 1)),
    stage.Net("ladder", (800.0, 12e-15, 2)),
    stage.Net("ladder", (2e3, 200e-15, 5)),
], ids=["pi", "ladder1", "ladder2", "ladder5"])
def test_net_elements_keep_totals(net):
    resistors, capacitors = stage.net_elements(net)
    nodes = stage.net_nodes(net)
    total_r = net.values[1] if net.kind == "pi" else net.values[0]
    total_c = net.values[0] + net.values[2] if net.kind == "pi" else net.values[1]

    assert sum(ohms for _, _, ohms in resistors) == pytest.approx(total_r, rel=1e-12)
    assert sum(farads for _, farads in capacitors) == pytest.approx(total_c, rel=1e-12)
    assert net.resistance() == total_r
    assert net.capacitance() == pytest.approx(total_c, rel=1e-12)
    assert len(resistors) == net.sections()
    assert len(capacitors) == net.sections() + 1
    # one chain from the driver's output to the far end
    assert [(a, b) for a, b, _ in resistors] == list(zip(nodes[:-1], nodes[1:]))
    assert nodes[0] == stage.NEAR and nodes[-1] == stage.FAR == stage.far_node(net)
    assert {node for node, _ in capacitors} == set(nodes)


def test_no_net_is_one_node():
    net = stage.Net("none")
    assert stage.net_elements(net) == ([], [])
    assert stage.far_node(net) == stage.NEAR
    assert (net.resistance(), net.capacitance(), net.sections()) == (0.0, 0.0, 0)


DRIVE = 1e3
WIRE_R = 2e3
WIRE_C = 200e-15
SECTIONS = 5
FAR_LOAD = 20e-15
START = 1e-12
STEP = 0.1e-12


def exact_half_time(drive, r, c, sections, load):
    """50% time at the far end of a resistor-driven ladder for a 1 V step, from
    C dv/dt = -G v + g u, v(t) = 1 - exp(-C^-1 G t) 1"""
    size = sections + 1
    conductance = np.zeros((size, size))
    conductance[0, 0] = 1 / drive
    for k in range(sections):
        g = sections / r
        conductance[k:k + 2, k:k + 2] += [[g, -g], [-g, g]]
    capacitance = np.full(size, c / sections)
    capacitance[[0, -1]] /= 2
    capacitance[-1] += load
    system = -conductance / capacitance[:, None]
    ones = np.ones(size)
    far = lambda t: 0.5 - (expm(system * t) @ ones)[-1]
    return brentq(far, 0.0, 100 * drive * (c + load), xtol=1e-18, rtol=1e-12)


def elmore(drive, r, c, sections, load):
    """sum over the nodes of the resistance from the source times the node's capacitance"""
    upstream = drive + r / sections * np.arange(sections + 1)
    capacitance = np.full(sections + 1, c / sections)
    capacitance[[0, -1]] /= 2
    capacitance[-1] += load
    return float(upstream @ capacitance)


def test_resistor_driven_ladder_against_the_exact_response():
    net = stage.Net("ladder", (WIRE_R, WIRE_C, SECTIONS))
    circuit = Circuit(1)
    circuit.add_source("in", [0.0, START, START + STEP], [0.0, 0.0, 1.0])
    circuit.add_resistor("in", stage.NEAR, DRIVE)
    resistors, capacitors = stage.net_elements(net)
    for a, b, ohms in resistors:
        circuit.add_resistor(a, b, ohms)
    for node, farads in capacitors:
        circuit.add_capacitor(node, "0", farads)
    circuit.add_capacitor(stage.FAR, "0", FAR_LOAD)
    initial = solve_dc(circuit, np.zeros((1, len(circuit.nodes))))
    times, volts = transient(circuit, initial, 1.0).waveform(0, stage.FAR)
    solved = crossing(times, volts, 0.5, rising=True) - (START + STEP / 2)

    exact = exact_half_time(DRIVE, WIRE_R, WIRE_C, SECTIONS, FAR_LOAD)
    assert solved == pytest.approx(exact, rel=0.01)

    # a factor of 2 in R or C, or a section with its R and C lost, moves the exact time far
    # more than the 1% above
    for changed in (exact_half_time(DRIVE, 2 * WIRE_R, WIRE_C, SECTIONS, FAR_LOAD),
                    exact_half_time(DRIVE, WIRE_R, 2 * WIRE_C, SECTIONS, FAR_LOAD),
                    exact_half_time(DRIVE, WIRE_R * 4 / 5, WIRE_C * 4 / 5, 4, FAR_LOAD)):
        assert abs(changed / exact - 1) > 0.1

    # The Elmore delay bounds the 50% time of every node of an RC tree from above. At the far
    # end of a driven line the 50% time lies between ln 2 times Elmore (a single pole, all the
    # resistance in the driver) and 1.093 times that (an open distributed line, 0.379 RC
    # against 0.347 RC), so a window of 1.0 to 1.1 holds, and a factor of 2 in R or C or a
    # lost section leaves it.
    estimate = elmore(DRIVE, WIRE_R, WIRE_C, SECTIONS, FAR_LOAD)
    assert estimate == pytest.approx(460e-12, rel=1e-9)
    assert solved <= estimate
    assert 1.0 <= solved / (math.log(2) * estimate) <= 1.1
