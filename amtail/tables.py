# Table lookup and bounds

import numpy as np

from .errors import GateError


def bilinear(index_1, index_2, values, x, y, extrapolate=False):
    """Bilinear interpolation of a table with rows along index_1 and columns along index_2. With extrapolate, a
    point outside the table is interpolated from its nearest grid cell, extended past that cell's edges, as
    OpenSTA's lookup does."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if len(index_1) < 2 or len(index_2) < 2:
        raise GateError("a table needs two or more values on each axis")
    if values.shape != (len(index_1), len(index_2)):
        raise GateError(f"table of shape {values.shape} does not fit its indices")
    if not np.all(np.isfinite(values)):
        raise GateError("table holds a value that is not finite")
    if not np.isfinite(x) or not np.isfinite(y):
        raise GateError(f"({x}, {y}) is not a point")
    if not extrapolate and not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise GateError(f"({x}, {y}) lies outside the table")
    i = min(max(int(np.searchsorted(index_1, x, side="right")) - 1, 0), len(index_1) - 2)
    j = min(max(int(np.searchsorted(index_2, y, side="right")) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def bound(direct, pct, floor):
    """Allowed error of a value: pct of its size or the floor, whichever is larger."""
    return max(abs(direct) * pct / 100.0, floor)


def within(direct, estimate, pct, floor):
    return abs(estimate - direct) <= bound(direct, pct, floor)
