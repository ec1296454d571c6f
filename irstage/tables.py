import numpy as np


class TableError(Exception):
    pass


class OutOfTable(TableError):
    pass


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

        # flat offsets of the 2^n corners of a grid cell
        count = len(self.axes)
        self._strides = np.array([int(np.prod(grid[k + 1:])) for k in range(count)])
        self._bits = np.array([[(corner >> k) & 1 for k in range(count)]
                               for corner in range(1 << count)])
        self._offsets = self._bits @ self._strides
        self._flat = self.values.reshape((-1,) + self.extra)

    def locate(self, points):
        indices = []
        fractions = []
        widths = []
        for k, axis in enumerate(self.axes):
            column = points[..., k]
            outside = ~((column >= axis[0]) & (column <= axis[-1]))
            if np.any(outside):
                bad = column[outside].flat[0]
                raise OutOfTable(f"{self.label}: {self.names[k]} at {bad:.9g} V is outside "
                                 f"{axis[0]:.9g} V to {axis[-1]:.9g} V")
            index = np.clip(np.searchsorted(axis, column, side="right") - 1, 0, len(axis) - 2)
            width = axis[index + 1] - axis[index]
            indices.append(index)
            fractions.append((column - axis[index]) / width)
            widths.append(width)
        return indices, fractions, widths

    def __call__(self, points):
        return self.evaluate(points)[0]

    def evaluate(self, points):
        """values of shape batch + extra and gradients of shape batch + extra + (axes,)"""
        points = np.asarray(points, dtype=float)
        count = len(self.axes)
        if points.ndim == 0 or points.shape[-1] != count:
            raise TableError(f"{self.label}: points need {count} coordinates")
        batch = points.shape[:-1]
        flat_points = points.reshape(-1, count)
        indices, fractions, widths = self.locate(flat_points)
        base = sum(indices[k] * self._strides[k] for k in range(count))
        entries = self._flat[base[:, None] + self._offsets[None, :]]
        fraction = np.stack(fractions, axis=-1)[:, None, :]
        factors = np.where(self._bits[None, :, :] == 1, fraction, 1.0 - fraction)
        weights = factors.prod(axis=-1)
        slopes = np.where(self._bits == 1, 1.0, -1.0)[None, :, :] / np.stack(widths, axis=-1)[:, None, :]
        partial = np.empty_like(factors)
        for k in range(count):
            others = np.delete(factors, k, axis=-1).prod(axis=-1)
            partial[..., k] = others * slopes[..., k]
        pad = (None,) * len(self.extra)
        value = (entries * weights[(slice(None), slice(None)) + pad]).sum(axis=1)
        gradient = np.einsum("bc...,bck->b...k", entries, partial)
        return (value.reshape(batch + self.extra),
                gradient.reshape(batch + self.extra + (count,)))
