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

    def locate(self, points):
        indices = []
        fractions = []
        widths = []
        for k, axis in enumerate(self.axes):
            column = points[..., k]
            outside = ~((column >= axis[0]) & (column <= axis[-1]))
            if np.any(outside):
                bad = column[outside].flat[0]
                raise OutOfTable(f"{self.label}: {self.names[k]} at {bad:.6g} V is outside "
                                 f"{axis[0]:.6g} V to {axis[-1]:.6g} V")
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
        indices, fractions, widths = self.locate(points)
        pad = (slice(None),) * len(batch) + (None,) * len(self.extra)
        value = np.zeros(batch + self.extra)
        gradient = np.zeros(batch + self.extra + (count,))
        for corner in range(1 << count):
            bits = [(corner >> k) & 1 for k in range(count)]
            entry = self.values[tuple(indices[k] + bits[k] for k in range(count))]
            weights = [fractions[k] if bits[k] else 1.0 - fractions[k] for k in range(count)]
            product = np.ones(batch)
            for weight in weights:
                product = product * weight
            value += entry * product[pad]
            for k in range(count):
                others = np.ones(batch)
                for j in range(count):
                    if j != k:
                        others = others * weights[j]
                slope = (others if bits[k] else -others) / widths[k]
                gradient[..., k] += entry * slope[pad]
        return value, gradient
