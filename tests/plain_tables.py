import numpy as np

from irstage.tables import OutOfTable, TableError


def plain_evaluate(table, points):
    """value and gradient of a Table in NumPy alone, to hold the compiled kernel against"""
    axes = table.axes
    values = table.values
    count = len(axes)
    grid = tuple(len(axis) for axis in axes)
    extra = values.shape[count:]

    points = np.asarray(points, dtype=float)
    if points.ndim == 0 or points.shape[-1] != count:
        raise TableError(f"{table.label}: points need {count} coordinates")
    batch = points.shape[:-1]
    flat_points = points.reshape(-1, count)

    # flat offsets of the 2^n corners of a grid cell
    strides = np.array([int(np.prod(grid[k + 1:])) for k in range(count)])
    bits = np.array([[(corner >> k) & 1 for k in range(count)] for corner in range(1 << count)])
    offsets = bits @ strides
    flat = values.reshape((-1,) + extra)

    # cell and fraction along each axis
    indices = []
    fractions = []
    widths = []
    for k, axis in enumerate(axes):
        column = flat_points[:, k]
        outside = ~((column >= axis[0]) & (column <= axis[-1]))
        if np.any(outside):
            bad = column[outside][0]
            raise OutOfTable(f"{table.label}: {table.names[k]} at {bad:.9g} V is outside "
                             f"{axis[0]:.9g} V to {axis[-1]:.9g} V")
        index = np.clip(np.searchsorted(axis, column, side="right") - 1, 0, len(axis) - 2)
        width = axis[index + 1] - axis[index]
        indices.append(index)
        fractions.append((column - axis[index]) / width)
        widths.append(width)

    # corner weights and their slopes
    base = sum(indices[k] * strides[k] for k in range(count))
    entries = flat[base[:, None] + offsets[None, :]]
    fraction = np.stack(fractions, axis=-1)[:, None, :]
    factors = np.where(bits[None, :, :] == 1, fraction, 1.0 - fraction)
    weights = factors.prod(axis=-1)
    slopes = np.where(bits == 1, 1.0, -1.0)[None, :, :] / np.stack(widths, axis=-1)[:, None, :]
    partial = np.empty_like(factors)
    for k in range(count):
        partial[..., k] = np.delete(factors, k, axis=-1).prod(axis=-1) * slopes[..., k]

    pad = (None,) * len(extra)
    value = (entries * weights[(slice(None), slice(None)) + pad]).sum(axis=1)
    gradient = np.einsum("bc...,bck->b...k", entries, partial)
    return (value.reshape(batch + extra),
            gradient.reshape(batch + extra + (count,)))
