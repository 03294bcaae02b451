"""Lookup in a Liberty table, as a timer reads it between its index points."""

from __future__ import annotations

import numpy as np


class TableError(ValueError):
    pass


def _bracket(axis: np.ndarray, value: float, name: str) -> tuple[int, float]:
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} must hold two or more increasing values")
    if value < axis[0] or value > axis[-1]:
        raise TableError(f"{value:g} lies outside {name} ({axis[0]:g} to {axis[-1]:g})")
    k = int(np.searchsorted(axis, value, side="right")) - 1
    k = min(max(k, 0), len(axis) - 2)
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """The value at (x, y), linear in each index between the grid points around it."""
    first = np.asarray(index_1, dtype=float)
    second = np.asarray(index_2, dtype=float)
    table = np.asarray(values, dtype=float)
    if table.shape != (len(first), len(second)):
        raise TableError(f"a {table.shape} table on a {len(first)} by {len(second)} grid")
    i, u = _bracket(first, x, "index_1")
    j, w = _bracket(second, y, "index_2")
    return float(
        (1 - u) * (1 - w) * table[i, j]
        + u * (1 - w) * table[i + 1, j]
        + (1 - u) * w * table[i, j + 1]
        + u * w * table[i + 1, j + 1]
    )
