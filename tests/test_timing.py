from pathlib import Path

import numpy as np
import pytest

from irstage import liberty, model, reference
from irstage.ngspice import Chunk, SpiceError, number
from irstage.solver import SolverError
from irstage.timing import Case, Thresholds, input_crossing, measure, measure_members

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "liberty" / "small_header.lib"
SKEWED = ROOT / "tests" / "cases" / "timing" / "skewed_header.lib"
VDD = 1.5
SLEW = 120e-12

# output waveforms in ps and V; the early glitch passes the middle thresholds first, so only
# the last crossing gives the numbers below
FALLING = [(0, 1.5), (20, 1.5), (30, 0.6), (40, 1.5), (100, 1.5), (200, 0.9), (300, 0.0),
           (500, 0.0)]
RISING = [(t, VDD - v) for t, v in FALLING]

# header, input rising, output, ramp, input crossing, delay and transition, all in ps
HAND = [
    # 30 to 70% and derate 0.5: ramp 120 * 0.5 / 0.4 = 150, input at 50% of it = 75.
    # output 0.75 V at 200 + 0.15 / 0.9 * 100, so delay 216.667 - 75.
    # 1.05 V at 100 + 0.45 / 0.6 * 100 = 175, 0.45 V at 200 + 0.45 / 0.9 * 100 = 250,
    # transition (250 - 175) / 0.5
    (SMALL, True, FALLING, 150.0, 75.0, 650 / 3 - 75, 150.0),
    # the mirror image: the input falls through 50% at 75, the output rises
    (SMALL, False, RISING, 150.0, 75.0, 650 / 3 - 75, 150.0),
    # rise 10 to 90% and derate 0.8: ramp 120 * 0.8 / 0.8 = 120, input at 40% = 48.
    # output 55% = 0.825 V at 200 + 0.075 / 0.9 * 100 = 208.333, delay 208.333 - 48.
    # fall slew 70% = 1.05 V at 175, 20% = 0.3 V at 200 + 0.6 / 0.9 * 100 = 266.667,
    # transition (266.667 - 175) / 0.8
    (SKEWED, True, FALLING, 120.0, 48.0, 625 / 3 - 48, (800 / 3 - 175) / 0.8),
    # fall 20 to 70%: ramp 120 * 0.8 / 0.5 = 192, input falls through 60% at 0.4 * 192 = 76.8.
    # output 45% = 0.675 V at 200 + 0.075 / 0.9 * 100 = 208.333, delay 208.333 - 76.8.
    # rise slew 10% = 0.15 V at 100 + 0.15 / 0.6 * 100 = 125, 90% = 1.35 V at
    # 200 + 0.75 / 0.9 * 100 = 283.333, transition (283.333 - 125) / 0.8
    (SKEWED, False, RISING, 192.0, 76.8, 625 / 3 - 76.8, (850 / 3 - 125) / 0.8),
]


def thresholds_of(path):
    return Thresholds.from_header(liberty.read_header(path).thresholds)


def seconds(points):
    times = np.array([t for t, _ in points]) * 1e-12
    volts = np.array([v for _, v in points], dtype=float)
    return times, volts


# hand-calculated cases

@pytest.mark.parametrize("header, rising, points, ramp, crossing, delay, transition", HAND)
def test_ramp_time_by_hand(header, rising, points, ramp, crossing, delay, transition):
    thresholds = thresholds_of(header)
    assert thresholds.ramp_time(SLEW, rising) == pytest.approx(ramp * 1e-12, rel=1e-12, abs=0)
    assert input_crossing(thresholds, rising, ramp * 1e-12) == pytest.approx(crossing * 1e-12,
                                                                               rel=1e-12, abs=0)


@pytest.mark.parametrize("header, rising, points, ramp, crossing, delay, transition", HAND)
def test_measure_by_hand(header, rising, points, ramp, crossing, delay, transition):
    thresholds = thresholds_of(header)
    times, volts = seconds(points)
    got = measure(times, volts, VDD, thresholds, rising, points is RISING,
                  thresholds.ramp_time(SLEW, rising))
    assert got[0] == pytest.approx(delay * 1e-12, rel=1e-9, abs=0)
    assert got[1] == pytest.approx(transition * 1e-12, rel=1e-9, abs=0)


def pwl(points):
    return " ".join(f"{number(t * 1e-12)} {number(v)}" for t, v in points)


def hand_deck(cases):
    """one pair of sources per case, the input a ramp from zero and the output a fixed waveform,
    each measured after its own transient"""
    sources = []
    control = []
    for k, (thresholds, rising, points, ramp) in enumerate(cases):
        start, end = (0.0, VDD) if rising else (VDD, 0.0)
        sources.append(f"vin{k} in{k} 0 dc {start} pwl(0 {start} {number(ramp)} {end})")
        sources.append(f"vout{k} out{k} 0 dc {points[0][1]} pwl({pwl(points)})")
        control.append("tran 0.1p 500p 0 0.1p")
        control += reference.measure_lines(k, f"in{k}", f"out{k}", VDD, thresholds, rising,
                                           points is RISING)
        control.append("destroy all")
    return "\n".join(["* hand-calculated waveforms measured by ngspice", *sources, ".control",
                      "set wr_singlescale", "set appendwrite", *control, "quit", ".endc", ".end",
                      ""])


@pytest.mark.ngspice
def test_ngspice_measurement_by_hand(tmp_path):
    cases = []
    for header, rising, points, _, _, _, _ in HAND:
        thresholds = thresholds_of(header)
        cases.append((thresholds, rising, points, thresholds.ramp_time(SLEW, rising)))
    labels = [f"hand case {k}" for k in range(len(HAND))]
    chunk = Chunk("hand", hand_deck(cases), {reference.MEASURED: (len(HAND), 4)})
    table = reference.run_measured(chunk, tmp_path, labels)
    for k, (header, _, _, _, crossing, delay, transition) in enumerate(HAND):
        crossings, delays, transitions = reference.read_measured(table, labels, cases[k][0])
        assert crossings[k] == pytest.approx(crossing * 1e-12, rel=1e-6, abs=0)
        assert delays[k] == pytest.approx(delay * 1e-12, rel=1e-6, abs=0)
        assert transitions[k] == pytest.approx(transition * 1e-12, rel=1e-6, abs=0)


@pytest.mark.ngspice
def test_ngspice_measurement_that_never_crosses_names_its_case(tmp_path):
    thresholds = thresholds_of(SMALL)
    ramp = thresholds.ramp_time(SLEW, True)
    flat = [(0, VDD), (500, VDD)]
    cases = [(thresholds, True, FALLING, ramp), (thresholds, True, flat, ramp)]
    chunk = Chunk("never", hand_deck(cases), {reference.MEASURED: (2, 4)})
    with pytest.raises(SpiceError, match="no measurement for flat output"):
        reference.run_measured(chunk, tmp_path, ["falling output", "flat output"])


# garbled cases

def two_input_model():
    axis = np.array([0.0, 1.8])
    zeros = np.zeros((2, 2, 2))
    terminals = ["A", "B", "Y"]
    group = model.GroupTable("n_A_B_Y", terminals, ["VGND"], [axis] * 3,
                             {name: zeros for name in terminals}, [axis] * 3,
                             {name: zeros for name in terminals})
    return model.Model("sky130_fd_sc_hd__nand2_1", "tt", 1.8, 25.0, ["A", "B"], ["Y"], [],
                       ["VPWR", "VPB", "VGND", "VNB"], [group], "0" * 16, "0" * 16, (0.0, 1.8),
                       {})


@pytest.mark.parametrize("case, message", [
    (Case("A", {}, True), "leaves B unset"),
    (Case("B", {"C": 1}, False), "leaves A unset"),
    (Case("A", {"B": 0}, True), "A does not switch Y"),
    (Case("B", {"A": 0}, False), "B does not switch Y"),
])
def test_garbled_case_refused(case, message):
    good = (Case("A", {"B": 1}, True), 10e-12, 1e-15)
    for members in ([good, (case, 10e-12, 1e-15)], [(case, 10e-12, 1e-15), good]):
        with pytest.raises(SolverError, match=message):
            measure_members(two_input_model(), "Y", members, Thresholds())
