import numba
import numpy as np


class TableError(Exception):
    pass


class OutOfTable(TableError):
    pass


@numba.njit(cache=True, nogil=True, inline="always")
def locate(axes, start, size, x):
    """last sample at or below x of the axis at start, at most the second to last"""
    low = 0
    high = size - 1
    while high - low > 1:
        middle = (low + high) // 2
        if axes[start + middle] <= x:
            low = middle
        else:
            high = middle
    return low


@numba.njit(cache=True, nogil=True)
def _multilinear(flat, axes, starts, lengths, strides, points, value, gradient):
    """value and gradient at each point; returns the first point and axis outside the table,
    or (-1, -1)"""
    count = points.shape[1]
    extra = flat.shape[1]
    index = np.empty(count, dtype=np.int64)
    fraction = np.empty(count)
    width = np.empty(count)
    for row in range(points.shape[0]):
        for k in range(count):
            start = starts[k]
            size = lengths[k]
            x = points[row, k]
            if not (x >= axes[start] and x <= axes[start + size - 1]):
                return row, k
            low = locate(axes, start, size, x)
            index[k] = low
            width[k] = axes[start + low + 1] - axes[start + low]
            fraction[k] = (x - axes[start + low]) / width[k]
        for e in range(extra):
            value[row, e] = 0.0
            for k in range(count):
                gradient[row, e, k] = 0.0
        for corner in range(1 << count):
            offset = 0
            weight = 1.0
            for k in range(count):
                bit = (corner >> k) & 1
                offset += (index[k] + bit) * strides[k]
                weight *= fraction[k] if bit else 1.0 - fraction[k]
            for e in range(extra):
                entry = flat[offset, e]
                value[row, e] += weight * entry
            for k in range(count):
                bit = (corner >> k) & 1
                partial = (1.0 if bit else -1.0) / width[k]
                for j in range(count):
                    if j != k:
                        partial *= fraction[j] if (corner >> j) & 1 else 1.0 - fraction[j]
                for e in range(extra):
                    gradient[row, e, k] += partial * flat[offset, e]
    return -1, -1


class Table:
    """multilinear table on a rectilinear grid; value and exact gradient inside each cell

    values has the grid's shape, optionally followed by trailing dimensions that are
    interpolated together (several terminals of one device group)"""

    def __init__(self, axes, values, names=None, label=""):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.values = np.asarray(values, dtype=float)
        self.names = list(names) if names is not None else [f"axis{k}" for k in range(len(axes))]
        self.label = label
        if len(self.names) != len(self.axes):
            raise TableError(f"{label}: {len(self.names)} names for {len(self.axes)} axes")
        grid = tuple(len(axis) for axis in self.axes)
        if self.values.shape[:len(grid)] != grid:
            raise TableError(f"{label}: values of shape {self.values.shape} do not fit the axes {grid}")
        self.extra = self.values.shape[len(grid):]
        for name, axis in zip(self.names, self.axes):
            if axis.ndim != 1 or len(axis) < 2:
                raise TableError(f"{label}: axis {name} needs at least two samples")
            if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{label}: axis {name} is not strictly ascending")
        if not np.all(np.isfinite(self.values)):
            raise TableError(f"{label}: values hold a non-finite entry")

        # kernel inputs
        self._rows = np.ascontiguousarray(self.values.reshape(int(np.prod(grid)), -1))
        self._axes = np.concatenate(self.axes)
        self._lengths = np.array(grid, dtype=np.int64)
        self._starts = np.concatenate([[0], np.cumsum(self._lengths)[:-1]]).astype(np.int64)
        self._strides = np.array([int(np.prod(grid[k + 1:])) for k in range(len(grid))],
                                 dtype=np.int64)

    def __call__(self, points):
        return self.evaluate(points)[0]

    def evaluate(self, points):
        """values of shape batch + extra and gradients of shape batch + extra + (axes,)"""
        points = np.asarray(points, dtype=float)
        count = len(self.axes)
        if points.ndim == 0 or points.shape[-1] != count:
            raise TableError(f"{self.label}: points need {count} coordinates")
        batch = points.shape[:-1]
        flat_points = np.ascontiguousarray(points.reshape(-1, count))
        width = self._rows.shape[1]
        value = np.empty((len(flat_points), width))
        gradient = np.empty((len(flat_points), width, count))
        row, k = _multilinear(self._rows, self._axes, self._starts, self._lengths,
                              self._strides, flat_points, value, gradient)
        if row >= 0:
            axis = self.axes[k]
            raise OutOfTable(f"{self.label}: {self.names[k]} at {flat_points[row, k]:.9g} V is "
                             f"outside {axis[0]:.9g} V to {axis[-1]:.9g} V")
        return (value.reshape(batch + self.extra),
                gradient.reshape(batch + self.extra + (count,)))
