import numpy as np
import pytest

from irstage import index, quasistatic, spec
from irstage.quasistatic import Transfer, switching_point, worst
from irstage.reference import transistor_arcs
from irstage.timing import Thresholds

VOLTS = np.linspace(0.65, 0.95, 151)


def transfer(model, spice):
    return Transfer("A", {}, "Y", 0.9, VOLTS, model, spice, 0.8)


def test_offset_model_is_referred_to_its_offset():
    # a model shifted 1.2 mV along the input: its current error over its slope is 1.2 mV
    slope = 4e-4
    spice = slope * (VOLTS - 0.8)
    model = slope * (VOLTS - 0.8 + 1.2e-3)
    error, _ = worst(transfer(model, spice))
    assert error == pytest.approx(1.2e-3, rel=1e-9)


@pytest.mark.parametrize("sizes, where", [((1.0, -2.0), 0.9), ((-2.0, 1.0), 0.7)])
def test_worst_error_in_either_order(sizes, where):
    slope = 4e-4
    model = slope * (VOLTS - 0.8)
    bumps = [size * np.exp(-((VOLTS - centre) / 0.01) ** 2) for size, centre in zip(sizes, (0.7, 0.9))]
    spice = model - slope * 1e-3 * (bumps[0] + bumps[1])
    error, found = worst(transfer(model, spice))
    assert error == pytest.approx(-2e-3, rel=1e-9)
    assert found == pytest.approx(where, abs=1e-9)


def test_flat_model_fails():
    with pytest.raises(ValueError, match="flat"):
        transfer(np.zeros_like(VOLTS), VOLTS).referred()


@pytest.mark.parametrize("current, message", [
    (VOLTS + 1.0, "0 times"),
    (np.cos(40 * VOLTS), "times"),
])
def test_switching_point_needs_one_sign_change(current, message):
    with pytest.raises(ValueError, match=message):
        switching_point(VOLTS, current)


def test_switching_point_between_samples():
    assert switching_point(VOLTS, 3.0 * (VOLTS - 0.7013)) == pytest.approx(0.7013, abs=1e-12)


@pytest.mark.parametrize("delay, expected", [(-27e-12, 2e-12), (60e-12, 3e-12)])
def test_bound_is_the_stage_bound_at_the_ramp_rate(delay, expected):
    thresholds = Thresholds()
    volts = quasistatic.bound(1.8, thresholds, 1.5e-9, True, delay, 5.0, 2e-12)
    assert volts == pytest.approx(expected * 1.8 * 0.6 / 1.5e-9, rel=1e-12)


def test_bound_takes_the_edge_thresholds():
    # a 30 to 70% rise and a 20 to 80% fall with a derate of 0.5 ramp over 1.25 and 0.833 of
    # the slew
    thresholds = Thresholds(slew_lower_rise=30.0, slew_upper_rise=70.0, derate=0.5)
    assert quasistatic.rate(1.8, thresholds, 1e-9, True) == pytest.approx(1.8 / 1.25e-9, rel=1e-12)
    assert quasistatic.rate(1.8, thresholds, 1e-9, False) == pytest.approx(1.8 / (0.5e-9 / 0.6),
                                                                         rel=1e-12)


def test_switching_cases_of_nand2_in_order():
    class Model:
        cell = "sky130_fd_sc_hd__nand2_1"
        inputs = ["A", "B"]
        outputs = ["Y"]
    assert quasistatic.switching_cases(Model) == [("A", {"B": 1}, "Y"), ("B", {"A": 1}, "Y")]


def test_enable_missing_from_the_function_is_refused():
    class Model:
        cell = "sky130_fd_sc_hd__einvp_1"
        inputs = ["A", "TE"]
        outputs = ["Z"]
    with pytest.raises(ValueError, match="TE not in the function of Z"):
        quasistatic.switching_cases(Model)


def test_band_under_the_least_fails(tmp_path):
    class Model:
        corner = "tt"
        vdd = 1.8
        cell = "sky130_fd_sc_hd__inv_4"
    with pytest.raises(ValueError, match="under 150 mV"):
        quasistatic.transfers(Model, [("A", {}, "Y", 0.9, 0.149)], tmp_path)


@pytest.mark.ngspice
def test_output_current_near_the_switching_point_against_ngspice(tt_models, tmp_path):
    """the output held at half the supply and between current samples, each switching input
    swept through the band where slow edges cross with the inner ports settled, against an
    ngspice .dc of the cell; the bound and the band come from transistor runs at the slowest
    index slew into the smallest load"""
    thresholds = Thresholds()
    percent = spec.limit("stage", "transistor_pct")
    floor = spec.limit("stage", "transistor_ps") * 1e-12
    misses = []
    for cell_model in tt_models.values():
        vdd = cell_model.vdd
        arcs = quasistatic.switching_cases(cell_model)
        runs = [(pin, state, rising, index.SLEW_MAX, index.LOAD_MIN, 8e-9)
                for pin, state, _ in arcs for rising in (True, False)]
        outputs = {output for _, _, output in arcs}
        assert len(outputs) == 1
        delays = transistor_arcs(cell_model.cell, cell_model.corner, outputs.pop(), runs,
                                 thresholds, tmp_path / cell_model.cell)[:, 0]
        cases = []
        allowed = []
        for number, (pin, state, output) in enumerate(arcs):
            edges = [(rising, delays[2 * number + k]) for k, rising in enumerate((True, False))]
            band = max([quasistatic.BAND] + [abs(delay) * quasistatic.rate(
                vdd, thresholds, index.SLEW_MAX, rising) + 0.02 for rising, delay in edges])
            for share in quasistatic.HELD:
                cases.append((pin, state, output, share * vdd, band))
                allowed.append(min(quasistatic.bound(vdd, thresholds, index.SLEW_MAX, rising,
                                                     delay, percent, floor)
                                   for rising, delay in edges))
        results = quasistatic.transfers(cell_model, cases, tmp_path / cell_model.cell)
        assert len(results) == len(cases) == 2 * len(arcs) > 0
        for result, case, limit in zip(results, cases, allowed):
            assert result.volts[0] <= max(result.switching - case[4], 0.0)
            assert result.volts[-1] >= min(result.switching + case[4], vdd)
            error, where = worst(result)
            if abs(error) > limit:
                misses.append(f"{cell_model.cell} {result.pin} {result.state} output at "
                              f"{result.held:.4f} V: {error * 1e3:.2f} mV at {where:.3f} V, "
                              f"bound {limit * 1e3:.2f} mV")
    assert not misses, misses
