import numpy as np
import pytest

from irstage import characterise
from irstage.characterise import channel_axis, fine_count, line_errors, refined_samples

VDD = 1.8
INSIDE = 5
STRIDE = fine_count(INSIDE)


def fine():
    return characterise.fine_axis(VDD, INSIDE)


def bend(at, curvature):
    """a line whose second derivative is curvature from at upwards and zero below"""
    volts = fine()
    return 0.5 * curvature * np.clip(volts - at, 0, None) ** 2


def test_line_error_is_the_parabola_sag():
    # a parabola of curvature k sags k h^2 / 8 below its chord at the middle of h
    volts = fine()
    values = 0.5 * 3.0 * volts ** 2
    chosen = list(range(0, len(volts), STRIDE))
    errors = line_errors(volts, values[None, :], chosen)
    h = volts[STRIDE] - volts[0]
    assert errors == pytest.approx(np.full(INSIDE - 1, 3.0 * h ** 2 / 8), rel=1e-9)


@pytest.mark.parametrize("share, splits", [(0.99, 0), (1.01, 1)])
def test_tolerance_just_inside_and_just_past(share, splits):
    volts = fine()
    values = 0.5 * volts ** 2
    h = volts[STRIDE] - volts[0]
    inserted = refined_samples(volts, values[None, :], h ** 2 / 8 / share, STRIDE)
    assert len(inserted) == splits * (INSIDE - 1)
    if splits:
        assert np.allclose(inserted, volts[STRIDE // 2::STRIDE])


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_line_decides_in_either_order(order):
    lines = np.stack([bend(1.2, 1.0), bend(1.2, 40.0)])[order]
    h = fine()[STRIDE] - fine()[0]
    inserted = refined_samples(fine(), lines, 2.0 * h ** 2 / 8, STRIDE)
    assert len(inserted) > 0
    assert np.all(inserted > 1.2 - h)


def test_refinement_stops_at_the_fine_step():
    volts = fine()
    values = np.abs(volts - 0.9 - 0.3 * (volts[1] - volts[0])) * 1e-3
    inserted = refined_samples(volts, values[None, :], 1e-12, STRIDE)
    step = volts[1] - volts[0]
    assert np.min(np.diff(np.sort(np.concatenate([inserted, volts[::STRIDE]])))) == pytest.approx(step)


def test_straight_lines_insert_nothing():
    volts = fine()
    lines = np.stack([2.0 * volts - 1.0, -volts])
    assert len(refined_samples(volts, lines, 1e-15)) == 0


@pytest.mark.parametrize("lower, below", [(-0.45, 4), (-0.45 - 1e-10, 4), (-0.45 - 1e-6, 6),
                                          (-0.1, 2), (0.0, 2)])
def test_channel_axis_rounds_the_range_to_even_samples(lower, below):
    axis = channel_axis(VDD, lower, VDD + 0.1, 17)
    step = VDD / 16
    assert (axis < -1e-12).sum() == below
    assert axis[0] == pytest.approx(-below * step)
    assert np.allclose(np.diff(axis), step)


class Group:
    name = "n_A_Y_xnand.sn"
    terminals = ("A", "Y", "xnand.sn")
    rails = ("VNB",)


def refinement_results(inside=INSIDE, scale=1.0, swap=False, straight=None):
    """refinement files of a three-terminal group as ngspice writes them: the fine sweep in
    the first column, then the current of every terminal and rail source; the axis named
    straight carries a current of 20 A/V times its voltage instead of v^2 / 2"""
    _, lines = characterise.refine_lines(Group, VDD, inside)
    volts = characterise.fine_axis(VDD, inside)
    results = {}
    for along, _, sizes in lines:
        sweep = volts[::-1] if swap else volts
        current = -scale * (20.0 * sweep if along == straight else 0.5 * sweep ** 2)
        line = np.stack([sweep, current, current, current, current], axis=1)
        results[f"refine{along}.txt"] = np.tile(line, (int(np.prod(sizes)), 1))
    return results


def test_refinement_of_a_group_by_hand():
    # current v^2 / 2 on every line: the largest slope is that of the last fine step,
    # 1.8 - 0.1125 / 16 = 1.79297 A/V, so 0.15 mV allows 0.26894 mA; a chord over h sags
    # h^2 / 8, 1.582 mA over the base step of 0.1125 V, 0.396 mA over half of it and
    # 0.0989 mA over a quarter, so every base interval is split twice and no further
    inserted = characterise.refinement(Group, VDD, 17, refinement_results(inside=17))
    quarters = np.setdiff1d(np.round(np.arange(65) * 0.028125, 9), np.round(np.arange(17) * 0.1125, 9))
    assert len(inserted) == 3
    for samples in inserted:
        assert np.allclose(np.sort(samples), quarters)


@pytest.mark.parametrize("straight", [0, 2])
def test_largest_slope_of_any_axis_sets_the_tolerance(straight):
    # 20 A/V on one axis allows 0.15 mV x 20 A/V = 3 mA, over the 1.58 mA sag of v^2 / 2 across
    # a base step, so no axis is refined; the bent axes alone would allow 0.27 mA
    inserted = characterise.refinement(Group, VDD, 17, refinement_results(inside=17,
                                                                          straight=straight))
    assert [len(samples) for samples in inserted] == [0, 0, 0]


def test_refinement_sweep_out_of_order_fails():
    with pytest.raises(ValueError, match="sweep order"):
        characterise.refinement(Group, VDD, INSIDE, refinement_results(swap=True))


def test_refinement_without_current_fails():
    with pytest.raises(ValueError, match="no current"):
        characterise.refinement(Group, VDD, INSIDE, refinement_results(scale=0.0))


def test_refinement_file_missing_fails():
    results = refinement_results()
    del results["refine1.txt"]
    with pytest.raises(KeyError):
        characterise.refinement(Group, VDD, INSIDE, results)
