import numpy as np
import pytest

from irstage import library
from irstage.timing import Case

SLEWS = np.array([1e-10, 2e-10, 3e-10])
LOADS = np.array([1e-15, 2e-15])
CASES = [Case("A", {}, True), Case("A", {}, False)]


class FakeModel:
    cell = "sky130_fd_sc_hd__inv_4"


def fake_measure(delay, transition):
    """stands in for the solver: delay and transition as functions of case, slew and load"""
    def measure(cell_model, output, members, thresholds):
        d = np.array([delay(CASES.index(case), slew, load) for case, slew, load in members])
        t = np.array([transition(CASES.index(case), slew, load) for case, slew, load in members])
        return d, t, np.zeros(len(members), dtype=bool), None
    return measure


def flat(number, slew, load):
    return 1e-12 + 0.01 * slew + 1e2 * load


def bowed(scale, only_case=None):
    # a bow of scale * (slew / 100 ps)^2: linear interpolation misses the middle of every slew
    # interval by scale / 4, which the 2 ps floor of the arc bound judges at these small values
    def value(number, slew, load):
        if only_case is not None and number != only_case:
            return flat(number, slew, load)
        return flat(number, slew, load) + scale * (slew / 1e-10) ** 2
    return value


def refine(monkeypatch, delay, transition):
    monkeypatch.setattr(library, "measure_members", fake_measure(delay, transition))
    index = library.Index(FakeModel(), "Y", CASES, None)
    return index.refine(SLEWS, LOADS)


def test_linear_tables_keep_their_index(monkeypatch):
    slews, loads, worst = refine(monkeypatch, flat, flat)
    assert np.array_equal(slews, SLEWS) and np.array_equal(loads, LOADS)
    assert worst < 1e-6


def test_bow_just_inside_the_share_keeps_the_index(monkeypatch):
    slews, loads, worst = refine(monkeypatch, bowed(3.9e-12), flat)
    assert np.array_equal(slews, SLEWS)
    assert worst == pytest.approx(3.9 / 4 / 2, rel=1e-6)


def test_bow_just_past_the_share_halves_the_slew_intervals(monkeypatch):
    slews, loads, worst = refine(monkeypatch, bowed(4.1e-12), flat)
    assert np.allclose(slews, [1e-10, 1.5e-10, 2e-10, 2.5e-10, 3e-10])
    assert np.array_equal(loads, LOADS)
    assert worst == pytest.approx(4.1 / 16 / 2, rel=1e-6)


@pytest.mark.parametrize("delay, transition", [
    (bowed(4.1e-12, only_case=1), flat),
    (flat, bowed(4.1e-12, only_case=0)),
])
def test_worst_over_cases_and_tables_in_either_order(monkeypatch, delay, transition):
    slews, _, _ = refine(monkeypatch, delay, transition)
    assert len(slews) == 5


def test_bow_in_load_refines_loads_only(monkeypatch):
    def value(number, slew, load):
        return flat(number, slew, load) + 4.1e-12 * (load / 1e-15) ** 2
    loads = np.array([1e-15, 2e-15, 3e-15])
    monkeypatch.setattr(library, "measure_members", fake_measure(value, flat))
    slews, refined, _ = library.Index(FakeModel(), "Y", CASES, None).refine(SLEWS, loads)
    assert np.array_equal(slews, SLEWS)
    assert np.allclose(refined, [1e-15, 1.5e-15, 2e-15, 2.5e-15, 3e-15])


def test_kink_that_never_converges_fails(monkeypatch):
    def kink(number, slew, load):
        return 50e-12 + 1e3 * abs(slew - 1.37e-10)
    with pytest.raises(ValueError, match="still misses"):
        refine(monkeypatch, kink, flat)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_missing_value_fails(monkeypatch, bad):
    def broken(number, slew, load):
        return bad if slew > 2.5e-10 else flat(number, slew, load)
    with pytest.raises(ValueError, match="not finite"):
        refine(monkeypatch, flat, broken)
