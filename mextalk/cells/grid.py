"""Index points added to the kit's grid where a timer's interpolation would miss."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from mextalk.liberty.table import bilinear

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def midpoints(axis: list[float]) -> list[float]:
    return [round(0.5 * (a + b), 9) for a, b in zip(axis[:-1], axis[1:])]


def probe_points(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """The middle of every grid cell, where a bilinear lookup lies furthest from the grid."""
    return [(s, c) for s in midpoints(index_1) for c in midpoints(index_2)]


@dataclass(frozen=True)
class Miss:
    table: str
    slew: float
    load: float
    simulated: float
    interpolated: float

    @property
    def error(self) -> float:
        return abs(self.interpolated - self.simulated)

    def exceeds(self, pct: float, floor: float) -> bool:
        """True where the error is over both the share and the absolute floor."""
        return self.error > pct / 100.0 * abs(self.simulated) and self.error > floor

    def over(self, pct: float, floor: float) -> float:
        """The error over the larger of the share and the floor."""
        return self.error / max(pct / 100.0 * abs(self.simulated), floor)


def table_on(index_1, index_2, measured: dict, kind: str) -> np.ndarray:
    return np.array([[measured[(s, c)][kind] for c in index_2] for s in index_1])


def misses(index_1, index_2, measured: dict, pct: float, floor: float) -> list[Miss]:
    """Probe points whose interpolated value misses the simulated one by more than pct and floor."""
    tables = {kind: table_on(index_1, index_2, measured, kind) for kind in TABLES}
    found = []
    for slew, load in probe_points(index_1, index_2):
        for kind in TABLES:
            miss = Miss(kind, slew, load, measured[(slew, load)][kind], bilinear(index_1, index_2, tables[kind], slew, load))
            if miss.exceeds(pct, floor):
                found.append(miss)
    return found


def refine(index_1: list[float], index_2: list[float], centres: list[tuple[float, float]], most: int | None = None) -> tuple[list[float], list[float]]:
    """The grid with each missed cell, named by its centre, split in both axes.

    The centres come worst first; once an axis holds `most` points it takes no more.
    """
    slews, loads = list(index_1), list(index_2)
    for slew, load in centres:
        for axis, value in ((slews, slew), (loads, load)):
            if value not in axis and (most is None or len(axis) < most):
                axis.append(value)
    return sorted(slews), sorted(loads)
