# ==============================================================================
# table.py    Liberty table lookup and entry-wise maxima
# ==============================================================================

import numpy as np


class TableError(ValueError):
    pass


def bracket(index, x, axis=1):
    """Interval k of a rising index that holds x, or the first or last one past the
    ends, and the share u of the way into it; x may be a number or an array."""
    index = np.asarray(index, float)
    if index.ndim != 1 or index.size < 2 or np.any(np.diff(index) <= 0):
        raise TableError(f"index_{axis} must rise strictly and hold two points")
    x = np.asarray(x, float)
    k = np.clip(np.searchsorted(index, x) - 1, 0, index.size - 2)
    return k, (x - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, values, x1, x2):
    """Bilinear lookup as a timing tool does it, extrapolating linearly past the edges."""
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table is {values.shape}, indices give {(len(index_1), len(index_2))}")
    i, u = bracket(index_1, x1, 1)
    j, w = bracket(index_2, x2, 2)
    v00, v01 = values[i, j], values[i, j + 1]
    v10, v11 = values[i + 1, j], values[i + 1, j + 1]
    return float((1 - u) * (1 - w) * v00 + (1 - u) * w * v01 + u * (1 - w) * v10 + u * w * v11)


def linear(index, values, x):
    """Linear lookup, extrapolating linearly past both ends as ngspice's pwl() does;
    a number for a number, an array of the same shape for an array."""
    values = np.asarray(values, float)
    if values.shape != (len(index),):
        raise TableError("table and index lengths differ")
    k, u = bracket(index, x, 1)
    found = (1 - u) * values[k] + u * values[k + 1]
    return float(found) if found.ndim == 0 else found


def entrywise_max(tables):
    """Greatest value entry by entry, and which table gave it."""
    if not tables:
        raise TableError("no table to take a maximum of")
    try:
        stack = np.asarray(tables, float)
    except (TypeError, ValueError):
        raise TableError("tables differ in shape or hold a missing entry") from None
    if stack.ndim != 3 or np.isnan(stack).any():
        raise TableError("tables differ in shape or hold a missing entry")
    return stack.max(axis=0), stack.argmax(axis=0)
