import re

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from irstage.tables import OutOfTable, Table, TableError
from plain_tables import plain_evaluate

# uneven spacing so that a wrong cell width shows up
X = np.array([0.0, 0.3, 0.5, 1.2, 1.8])
Y = np.array([-0.2, 0.4, 0.9, 1.8])
Z = np.array([0.0, 0.7, 1.8])
NAMES_2D = ["A", "Y"]
NAMES_3D = ["A", "Y", "n1"]


def quadratic(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x ** 2


@pytest.fixture
def table_2d():
    grid_x, grid_y = np.meshgrid(X, Y, indexing="ij")
    return Table([X, Y], quadratic(grid_x, grid_y), NAMES_2D, "case 2d")


@pytest.fixture
def random_2d():
    values = np.random.default_rng(7).normal(size=(len(X), len(Y)))
    return Table([X, Y], values, NAMES_2D, "random 2d")


@pytest.fixture
def random_3d():
    values = np.random.default_rng(11).normal(size=(len(X), len(Y), len(Z)))
    return Table([X, Y, Z], values, NAMES_3D, "random 3d")


def _inside(axes, count, seed):
    rng = np.random.default_rng(seed)
    return np.stack([rng.uniform(axis[0], axis[-1], count) for axis in axes], axis=-1)


def _last_interval(axes, count, seed):
    rng = np.random.default_rng(seed)
    return np.stack([rng.uniform(axis[-2], axis[-1], count) for axis in axes], axis=-1)


def _reference(table):
    return RegularGridInterpolator(table.axes, table.values, method="linear")


def _cell_gradient(table, point):
    # slope of the multilinear form within the cell that holds point
    axes = table.axes
    count = len(axes)
    lower = [min(np.searchsorted(axis, p, side="right") - 1, len(axis) - 2)
             for axis, p in zip(axes, point)]
    widths = [axes[k][lower[k] + 1] - axes[k][lower[k]] for k in range(count)]
    fractions = [(point[k] - axes[k][lower[k]]) / widths[k] for k in range(count)]
    gradient = np.zeros(count)
    for corner in range(1 << count):
        bits = [(corner >> k) & 1 for k in range(count)]
        entry = table.values[tuple(lower[k] + bits[k] for k in range(count))]
        for k in range(count):
            weight = (1.0 if bits[k] else -1.0) / widths[k]
            for m in range(count):
                if m != k:
                    weight *= fractions[m] if bits[m] else 1 - fractions[m]
            gradient[k] += weight * entry
    return gradient


# value and gradient by hand

@pytest.mark.parametrize("x, y, x0, x1, y0, y1", [
    (0.8, 0.55, 0.5, 1.2, 0.4, 0.9),
    (1.65, 1.35, 1.2, 1.8, 0.9, 1.8),    # last interval of both axes
])
def test_bilinear_by_hand(table_2d, x, y, x0, x1, y0, y1):
    f00, f01 = quadratic(x0, y0), quadratic(x0, y1)
    f10, f11 = quadratic(x1, y0), quadratic(x1, y1)
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    expected = (1 - u) * (1 - v) * f00 + u * (1 - v) * f10 + (1 - u) * v * f01 + u * v * f11
    slope_x = ((1 - v) * (f10 - f00) + v * (f11 - f01)) / (x1 - x0)
    slope_y = ((1 - u) * (f01 - f00) + u * (f11 - f10)) / (y1 - y0)

    value, gradient = table_2d.evaluate([x, y])

    assert value == pytest.approx(expected, rel=1e-13)
    assert gradient == pytest.approx([slope_x, slope_y], rel=1e-13)
    # x^2 is not multilinear, so the table must differ from the function here
    assert abs(value - quadratic(x, y)) > 1e-3


# against scipy

@pytest.mark.parametrize("name", ["random_2d", "random_3d"])
def test_values_match_scipy(name, request):
    table = request.getfixturevalue(name)
    points = np.concatenate([_inside(table.axes, 400, 1), _last_interval(table.axes, 100, 2)])

    values = table(points)

    assert values.shape == (len(points),)
    np.testing.assert_allclose(values, _reference(table)(points), rtol=1e-12, atol=1e-12)


@pytest.mark.parametrize("name", ["random_2d", "random_3d"])
def test_gradient_is_cell_slope(name, request):
    table = request.getfixturevalue(name)
    points = np.concatenate([_inside(table.axes, 60, 3), _last_interval(table.axes, 20, 4)])

    _, gradients = table.evaluate(points)

    assert gradients.shape == points.shape
    for point, gradient in zip(points, gradients):
        np.testing.assert_allclose(gradient, _cell_gradient(table, point), rtol=1e-11, atol=1e-11)


@pytest.mark.parametrize("name", ["random_2d", "random_3d"])
def test_gradient_matches_finite_difference(name, request):
    table = request.getfixturevalue(name)
    # centres of a few cells, the last one included, so that +-delta stays inside
    count = len(table.axes)
    delta = 1e-6
    for cell in [(0,) * count, (1,) * count, tuple(len(axis) - 2 for axis in table.axes)]:
        centre = np.array([(axis[k] + axis[k + 1]) / 2 for axis, k in zip(table.axes, cell)])
        _, gradient = table.evaluate(centre)
        for k in range(count):
            step = np.zeros(count)
            step[k] = delta
            difference = (table(centre + step) - table(centre - step)) / (2 * delta)
            assert gradient[k] == pytest.approx(difference, rel=1e-7, abs=1e-7)


# grid points

@pytest.mark.parametrize("name", ["random_2d", "random_3d"])
def test_grid_points_return_samples(name, request):
    table = request.getfixturevalue(name)
    mesh = np.meshgrid(*table.axes, indexing="ij")
    points = np.stack(mesh, axis=-1)

    values = table(points)

    assert values.shape == table.values.shape
    np.testing.assert_allclose(values, table.values, rtol=1e-14, atol=1e-14)


def test_gradient_on_grid_points_is_one_sided(random_2d):
    # the exact gradient jumps at a sample, so either neighbouring cell is acceptable
    values = random_2d.values
    for i in range(len(X)):
        for j in range(len(Y)):
            _, gradient = random_2d.evaluate([X[i], Y[j]])
            sides_x = []
            if i > 0:
                sides_x.append((values[i, j] - values[i - 1, j]) / (X[i] - X[i - 1]))
            if i < len(X) - 1:
                sides_x.append((values[i + 1, j] - values[i, j]) / (X[i + 1] - X[i]))
            sides_y = []
            if j > 0:
                sides_y.append((values[i, j] - values[i, j - 1]) / (Y[j] - Y[j - 1]))
            if j < len(Y) - 1:
                sides_y.append((values[i, j + 1] - values[i, j]) / (Y[j + 1] - Y[j]))
            assert any(gradient[0] == pytest.approx(side, rel=1e-12) for side in sides_x)
            assert any(gradient[1] == pytest.approx(side, rel=1e-12) for side in sides_y)


def test_batch_shape_kept(random_3d):
    points = _inside(random_3d.axes, 24, 5).reshape(2, 3, 4, 3)

    values, gradients = random_3d.evaluate(points)

    assert values.shape == (2, 3, 4)
    assert gradients.shape == (2, 3, 4, 3)
    np.testing.assert_allclose(values.reshape(-1), random_3d(points.reshape(-1, 3)), rtol=1e-14)


# trailing value dimensions

def test_terminals_together_match_separate_tables():
    rng = np.random.default_rng(3)
    separate = [rng.normal(size=(len(X), len(Y), len(Z))) for _ in range(3)]
    joined = Table([X, Y, Z], np.stack(separate, axis=-1), NAMES_3D, "joined")
    singles = [Table([X, Y, Z], values, NAMES_3D, f"single {k}") for k, values in enumerate(separate)]
    points = np.concatenate([_inside(joined.axes, 50, 6), _last_interval(joined.axes, 10, 7)])

    values, gradients = joined.evaluate(points)

    assert values.shape == (len(points), 3)
    assert gradients.shape == (len(points), 3, 3)
    for k, single in enumerate(singles):
        value, gradient = single.evaluate(points)
        np.testing.assert_allclose(values[:, k], value, rtol=1e-14, atol=1e-14)
        np.testing.assert_allclose(gradients[:, k, :], gradient, rtol=1e-14, atol=1e-14)


def test_two_trailing_dimensions():
    rng = np.random.default_rng(4)
    values = rng.normal(size=(len(X), len(Y), 2, 3))
    table = Table([X, Y], values, NAMES_2D, "two trailing")
    points = _inside(table.axes, 30, 8)

    result, gradients = table.evaluate(points)

    assert result.shape == (30, 2, 3)
    assert gradients.shape == (30, 2, 3, 2)
    for a in range(2):
        for b in range(3):
            single = Table([X, Y], values[:, :, a, b], NAMES_2D, "single")
            np.testing.assert_allclose(result[:, a, b], single(points), rtol=1e-14, atol=1e-14)


# range

@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("end", [0, -1])
def test_just_past_each_end(random_3d, axis, end):
    point = np.array([X[2], Y[1], Z[1]])
    point[axis] = random_3d.axes[axis][end]
    random_3d(point)

    point[axis] += 1e-9 if end == -1 else -1e-9
    with pytest.raises(OutOfTable) as error:
        random_3d(point)

    message = str(error.value)
    assert NAMES_3D[axis] in message
    assert "random 3d" in message
    shown = re.search(rf"{re.escape(NAMES_3D[axis])} at (\S+) V", message)
    assert shown is not None
    assert float(shown.group(1)) == pytest.approx(point[axis], abs=1e-5)


def test_out_of_range_in_a_batch_names_the_bad_point(random_2d):
    points = _inside(random_2d.axes, 10, 9)
    points[6, 1] = -0.75

    with pytest.raises(OutOfTable, match=r"Y at -0\.75 V"):
        random_2d(points)


def test_every_corner_is_inside(random_3d):
    corners = np.array([[X[a], Y[b], Z[c]] for a in (0, -1) for b in (0, -1) for c in (0, -1)])
    np.testing.assert_allclose(random_3d(corners), [random_3d.values[a, b, c]
                                                    for a in (0, -1) for b in (0, -1) for c in (0, -1)])


def test_nan_point_refused(random_2d):
    with pytest.raises(TableError):
        random_2d([np.nan, 0.5])


def test_wrong_coordinate_count_refused(random_2d):
    with pytest.raises(TableError, match="2 coordinates"):
        random_2d([0.5, 0.5, 0.5])
    with pytest.raises(TableError):
        random_2d(0.5)


# garbled tables

def test_descending_axis_refused():
    with pytest.raises(TableError, match="Y is not strictly ascending"):
        Table([X, Y[::-1]], np.zeros((len(X), len(Y))), NAMES_2D, "descending")


def test_repeated_sample_refused():
    axis = np.array([0.0, 0.5, 0.5, 1.8])
    with pytest.raises(TableError, match="A is not strictly ascending"):
        Table([axis, Y], np.zeros((4, len(Y))), NAMES_2D, "repeated")


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_value_refused(bad):
    values = np.ones((len(X), len(Y)))
    values[3, 2] = bad
    with pytest.raises(TableError, match="non-finite"):
        Table([X, Y], values, NAMES_2D, "non-finite")


def test_non_finite_sample_refused():
    axis = np.array([0.0, 0.5, np.nan, 1.8])
    with pytest.raises(TableError):
        Table([axis, Y], np.zeros((4, len(Y))), NAMES_2D, "nan sample")


@pytest.mark.parametrize("shape", [(len(Y), len(X)), (len(X), len(Y) - 1), (len(X),)])
def test_shape_mismatch_refused(shape):
    with pytest.raises(TableError, match="do not fit"):
        Table([X, Y], np.zeros(shape), NAMES_2D, "shape")


def test_single_sample_axis_refused():
    with pytest.raises(TableError, match="at least two samples"):
        Table([[0.9], Y], np.zeros((1, len(Y))), NAMES_2D, "single sample")


def test_names_count_must_match_axes():
    with pytest.raises(TableError):
        Table([X, Y[::-1]], np.zeros((len(X), len(Y))), ["A"], "short names")


# compiled kernel against the plain NumPy evaluation

TERMINALS = 3
KINDS = ["off", "last", "edges", "samples"]


def _distinct_table(count, terminals):
    axes = [X, Y, Z][:count]
    grid = tuple(len(axis) for axis in axes)
    shape = grid + ((terminals,) if terminals else ())
    values = np.random.default_rng(20 + count).normal(size=shape)
    assert len(np.unique(values)) == values.size
    return Table(axes, values, NAMES_3D[:count], f"plain {count}d")


def _between(axis, interval, fraction):
    return axis[interval] + fraction * (axis[interval + 1] - axis[interval])


def _points(axes, kind):
    if kind == "off":
        per_axis = [[_between(axis, i, f) for i in range(len(axis) - 1) for f in (0.37, 0.81)]
                    for axis in axes]
    elif kind == "last":
        per_axis = [[_between(axis, len(axis) - 2, f) for f in (0.13, 0.62, 0.97)] for axis in axes]
    elif kind == "edges":
        per_axis = [[axis[0], _between(axis, 0, 0.37), _between(axis, len(axis) - 2, 0.81), axis[-1]]
                    for axis in axes]
    else:
        per_axis = [list(axis[1:-1]) + [_between(axis, 0, 0.37)] for axis in axes]
    mesh = np.meshgrid(*per_axis, indexing="ij")
    points = np.stack([coordinate.reshape(-1) for coordinate in mesh], axis=-1)

    # every point of these two kinds holds at least one coordinate of that kind
    if kind == "edges":
        on = [(points[:, k] == axis[0]) | (points[:, k] == axis[-1]) for k, axis in enumerate(axes)]
        points = points[np.any(on, axis=0)]
    elif kind == "samples":
        on = [np.isin(points[:, k], axis[1:-1]) for k, axis in enumerate(axes)]
        points = points[np.any(on, axis=0)]
    assert len(points) > 0
    return points


def _assert_same(table, compiled, plain):
    # a few ulp of the largest entry, which covers a sum that cancels to near zero
    spread = 8 * np.finfo(float).eps * np.abs(table.values).max()
    narrowest = min(np.diff(axis).min() for axis in table.axes)
    assert compiled[0].shape == plain[0].shape
    assert compiled[1].shape == plain[1].shape
    np.testing.assert_allclose(compiled[0], plain[0], rtol=1e-12, atol=spread)
    np.testing.assert_allclose(compiled[1], plain[1], rtol=1e-12, atol=spread / narrowest)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("terminals", [None, TERMINALS])
@pytest.mark.parametrize("count", [1, 2, 3])
def test_compiled_matches_plain_in_a_batch(count, terminals, kind):
    table = _distinct_table(count, terminals)
    points = _points(table.axes, kind)

    compiled = table.evaluate(points)
    plain = plain_evaluate(table, points)

    extra = (terminals,) if terminals else ()
    assert compiled[0].shape == (len(points),) + extra
    assert compiled[1].shape == (len(points),) + extra + (count,)
    _assert_same(table, compiled, plain)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("terminals", [None, TERMINALS])
@pytest.mark.parametrize("count", [1, 2, 3])
def test_compiled_matches_plain_one_point(count, terminals, kind):
    table = _distinct_table(count, terminals)
    points = _points(table.axes, kind)
    extra = (terminals,) if terminals else ()

    for point in points[:: max(1, len(points) // 7)]:
        compiled = table.evaluate(point)
        plain = plain_evaluate(table, point)

        assert compiled[0].shape == extra
        assert compiled[1].shape == extra + (count,)
        _assert_same(table, compiled, plain)


def test_plain_differs_from_a_wrong_cell():
    # the reference itself puts an interior sample in the cell above it, as the kernel does
    table = _distinct_table(1, None)
    value, gradient = plain_evaluate(table, [X[2]])

    assert value == table.values[2]
    assert gradient[0] == pytest.approx((table.values[3] - table.values[2]) / (X[3] - X[2]),
                                        rel=1e-13)


def _compiled(table, points):
    return table.evaluate(points)


@pytest.mark.parametrize("evaluate", [_compiled, plain_evaluate], ids=["compiled", "plain"])
@pytest.mark.parametrize("where", ["below", "above", "nan"])
@pytest.mark.parametrize("count, axis", [(1, 0), (2, 0), (2, 1), (3, 0), (3, 1), (3, 2)])
def test_just_outside_names_axis_and_voltage(evaluate, where, count, axis):
    table = _distinct_table(count, TERMINALS)
    points = _points(table.axes, "off")[:4].copy()
    edge = table.axes[axis][0] if where == "below" else table.axes[axis][-1]
    bad = {"below": np.nextafter(edge, -np.inf), "above": np.nextafter(edge, np.inf),
           "nan": np.nan}[where]
    points[2, axis] = bad

    with pytest.raises(OutOfTable) as batch_error:
        evaluate(table, points)
    with pytest.raises(OutOfTable) as point_error:
        evaluate(table, points[2])

    for error in (batch_error, point_error):
        message = str(error.value)
        assert message.startswith(f"plain {count}d: {NAMES_3D[axis]} at {bad:.9g} V is outside")
        assert f"{table.axes[axis][0]:.9g} V to {table.axes[axis][-1]:.9g} V" in message


@pytest.mark.parametrize("where", ["below", "above", "nan"])
@pytest.mark.parametrize("axis", [0, 1, 2])
def test_both_give_the_same_out_of_table_message(where, axis):
    table = _distinct_table(3, None)
    point = np.array([_between(axis_samples, 1, 0.37) for axis_samples in table.axes])
    samples = table.axes[axis]
    point[axis] = {"below": samples[0] - 1e-6, "above": samples[-1] + 1e-6, "nan": np.nan}[where]

    with pytest.raises(OutOfTable) as compiled:
        table.evaluate(point)
    with pytest.raises(OutOfTable) as plain:
        plain_evaluate(table, point)

    assert str(compiled.value) == str(plain.value)
    shown = re.search(rf"{NAMES_3D[axis]} at (\S+) V", str(compiled.value))
    if where == "nan":
        assert shown.group(1) == "nan"
    else:
        assert float(shown.group(1)) == pytest.approx(point[axis], abs=1e-12)


# trilinear cube by hand

CORNERS = {(0, 0, 0): 1.0, (1, 0, 0): 3.0, (0, 1, 0): -2.0, (1, 1, 0): 5.0,
           (0, 0, 1): 4.0, (1, 0, 1): -1.0, (0, 1, 1): 7.0, (1, 1, 1): 2.0}


@pytest.mark.parametrize("evaluate", [_compiled, plain_evaluate], ids=["compiled", "plain"])
@pytest.mark.parametrize("low, high", [((0.0, 0.0, 0.0), (1.0, 1.0, 1.0)),
                                       ((0.0, 1.0, -1.0), (2.0, 1.5, 3.0))])
def test_trilinear_cube_by_hand(evaluate, low, high):
    values = np.zeros((2, 2, 2))
    for corner, entry in CORNERS.items():
        values[corner] = entry
    axes = [[a, b] for a, b in zip(low, high)]
    table = Table(axes, values, NAMES_3D, "cube")
    u, v, w = 0.25, 0.5, 0.75
    point = [a + f * (b - a) for a, b, f in zip(low, high, (u, v, w))]
    width_x, width_y, width_z = (b - a for a, b in zip(low, high))
    c000, c100, c010, c110 = CORNERS[0, 0, 0], CORNERS[1, 0, 0], CORNERS[0, 1, 0], CORNERS[1, 1, 0]
    c001, c101, c011, c111 = CORNERS[0, 0, 1], CORNERS[1, 0, 1], CORNERS[0, 1, 1], CORNERS[1, 1, 1]

    expected = ((1 - u) * (1 - v) * (1 - w) * c000 + u * (1 - v) * (1 - w) * c100
                + (1 - u) * v * (1 - w) * c010 + u * v * (1 - w) * c110
                + (1 - u) * (1 - v) * w * c001 + u * (1 - v) * w * c101
                + (1 - u) * v * w * c011 + u * v * w * c111)
    slope_x = ((1 - v) * (1 - w) * (c100 - c000) + v * (1 - w) * (c110 - c010)
               + (1 - v) * w * (c101 - c001) + v * w * (c111 - c011)) / width_x
    slope_y = ((1 - u) * (1 - w) * (c010 - c000) + u * (1 - w) * (c110 - c100)
               + (1 - u) * w * (c011 - c001) + u * w * (c111 - c101)) / width_y
    slope_z = ((1 - u) * (1 - v) * (c001 - c000) + u * (1 - v) * (c101 - c100)
               + (1 - u) * v * (c011 - c010) + u * v * (c111 - c110)) / width_z
    # the same sums worked on paper for the unit cube
    assert expected == 3.34375
    assert slope_x * width_x == -2.625
    assert slope_y * width_y == 1.8125
    assert slope_z * width_z == 3.625

    value, gradient = evaluate(table, point)

    assert value == pytest.approx(expected, rel=1e-14)
    assert gradient == pytest.approx([slope_x, slope_y, slope_z], rel=1e-14)
