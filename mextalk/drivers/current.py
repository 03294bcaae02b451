"""Current-source drivers: the current out of a cell's output pin, held at each voltage, against time."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

# Tables are read at this voltage step, filled in from the measured levels by a monotone cubic.
FINE_STEP = 0.025


class CurrentError(ValueError):
    """A current table that is malformed, or read where it was not measured."""


@dataclass(frozen=True)
class CurrentTable:
    """I(t, V) out of the pin on a uniform time axis, rows in time and columns at rising levels.

    Times count from the switching input's threshold crossing. Before the first row the cell
    is taken as it is at the first row, after the last as at the last.
    """

    start: float
    step: float
    levels: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        levels = np.asarray(self.levels, dtype=float)
        current = np.asarray(self.current, dtype=float)
        object.__setattr__(self, "levels", levels)
        object.__setattr__(self, "current", current)
        if levels.ndim != 1 or len(levels) < 2 or not np.all(np.diff(levels) > 0):
            raise CurrentError("a current table needs two or more rising levels")
        if current.ndim != 2 or current.shape[1] != len(levels) or current.shape[0] < 1:
            raise CurrentError(f"a current table of {len(levels)} levels needs rows of {len(levels)} currents, not shape {current.shape}")
        if not np.all(np.isfinite(current)) or not np.isfinite(self.start):
            raise CurrentError("a current table holds a value that is not finite")
        if current.shape[0] > 1 and not self.step > 0:
            raise CurrentError(f"a current table's time step must be above zero, not {self.step}")

        # plain floats for the lookups, which a stepped run makes at every step
        gaps = np.diff(levels)
        object.__setattr__(self, "_levels", [float(level) for level in levels])
        object.__setattr__(self, "_bounds", (float(levels[0]), float(levels[-1])))
        object.__setattr__(self, "_width", float(gaps[0]) if np.allclose(gaps, gaps[0], rtol=1e-9, atol=0.0) else 0.0)

    @property
    def end(self) -> float:
        return self.start + self.step * (len(self.current) - 1)

    def covers(self, voltage: float) -> bool:
        return bool(self.levels[0] <= voltage <= self.levels[-1])

    def at(self, time: float, voltage: float) -> tuple[float, float]:
        """The current and its slope in V, linear between rows and between levels."""
        levels, current = self.levels, self.current
        low, high = self._bounds
        if not low <= voltage <= high:
            raise CurrentError(f"{voltage:.4g} V lies outside the current table's {low:.4g} V to {high:.4g} V")
        if self._width:
            column = min(int((voltage - low) / self._width), len(levels) - 2)
        else:
            column = min(int(np.searchsorted(levels, voltage, side="right")) - 1, len(levels) - 2)
        left, right = self._levels[column], self._levels[column + 1]
        rows = len(current)
        if rows == 1:
            below, above = current[0, column], current[0, column + 1]
        else:
            place = min(max((time - self.start) / self.step, 0.0), rows - 1.0)
            index = min(int(place), rows - 2)
            share = place - index
            below = current[index, column] + share * (current[index + 1, column] - current[index, column])
            above = current[index, column + 1] + share * (current[index + 1, column + 1] - current[index, column + 1])
        slope = float((above - below) / (right - left))
        return float(below + slope * (voltage - left)), slope

    def fine(self, step: float = FINE_STEP) -> "CurrentTable":
        """The table at a finer voltage step, by a monotone cubic through each row's levels."""
        count = int(round((self.levels[-1] - self.levels[0]) / step))
        levels = np.linspace(self.levels[0], self.levels[-1], count + 1)
        return CurrentTable(self.start, self.step, levels, PchipInterpolator(self.levels, self.current, axis=1)(levels))

    def first(self) -> "CurrentTable":
        """The cell as it holds before its input moves: the first row alone."""
        return CurrentTable(self.start, self.step, self.levels, self.current[:1])

    def resampled(self, start: float, rows: int) -> np.ndarray:
        """The rows at start + k step for k below `rows`, held at the ends."""
        times = start + self.step * np.arange(rows)
        if len(self.current) == 1:
            return np.repeat(self.current, rows, axis=0)
        own = self.start + self.step * np.arange(len(self.current))
        return np.stack([np.interp(times, own, column) for column in self.current.T], axis=1)


@dataclass(frozen=True)
class HeldDriver:
    """A cell holding its output in one input state: a one-row current table and the output's capacitance."""

    key: str
    table: CurrentTable
    capacitance: float

    def __post_init__(self):
        if len(self.table.current) != 1:
            raise CurrentError(f"{self.key}: a held table has one row, not {len(self.table.current)}")
        if not self.capacitance > 0:
            raise CurrentError(f"{self.key}: the output's capacitance must be above zero, not {self.capacitance}")


def blend(lower: CurrentTable, upper: CurrentTable, weight: float) -> CurrentTable:
    """(1 - weight) lower + weight upper at equal times after the input's crossing."""
    if not 0.0 <= weight <= 1.0:
        raise CurrentError(f"a blend's weight must lie in [0, 1], not {weight}")
    if lower.step != upper.step or not np.array_equal(lower.levels, upper.levels):
        raise CurrentError("only tables on one time step and one set of levels blend")
    start = min(lower.start, upper.start)
    rows = int(round((max(lower.end, upper.end) - start) / lower.step)) + 1
    current = (1.0 - weight) * lower.resampled(start, rows) + weight * upper.resampled(start, rows)
    return CurrentTable(start, lower.step, lower.levels, current)


@dataclass(frozen=True)
class CurrentDriver:
    """One arc's tables at measured input slews, with the output's capacitance before and after the edge.

    Between two measured slews a table is read linearly in slew, as a timer reads Liberty.
    """

    key: str
    slews: tuple[float, ...]
    tables: tuple[CurrentTable, ...]
    capacitance_before: float
    capacitance_after: float

    def __post_init__(self):
        if len(self.slews) != len(self.tables) or not self.slews:
            raise CurrentError(f"{self.key}: one table for each slew, and one slew at least")
        if not all(b > a for a, b in zip(self.slews, self.slews[1:])):
            raise CurrentError(f"{self.key}: the slews must rise")
        if not (self.capacitance_before > 0 and self.capacitance_after > 0):
            raise CurrentError(f"{self.key}: the output's capacitance must be above zero")

    def table(self, slew: float) -> CurrentTable:
        if slew in self.slews:
            return self.tables[self.slews.index(slew)]
        above = int(np.searchsorted(self.slews, slew))
        if above == 0 or above == len(self.slews):
            raise CurrentError(f"{self.key}: a slew of {slew:.4g} s lies outside the measured {self.slews[0]:.4g} s to {self.slews[-1]:.4g} s")
        low, high = self.slews[above - 1], self.slews[above]
        return blend(self.tables[above - 1], self.tables[above], (slew - low) / (high - low))


def bracket(grid: tuple[float, ...], slew: float) -> tuple[float, ...]:
    """The grid's slews that a table at `slew` is read from: the slew itself, or its two neighbours."""
    if slew in grid:
        return (slew,)
    above = int(np.searchsorted(grid, slew))
    if above == 0 or above == len(grid):
        raise CurrentError(f"a slew of {slew:.4g} s lies outside the grid's {grid[0]:.4g} s to {grid[-1]:.4g} s")
    return (grid[above - 1], grid[above])


def ramp_capacitance(voltage, rising, falling, rate: float, low: float, high: float) -> float:
    """The output's capacitance from its current with the output ramped up and then down at `rate` V/s.

    Out of the pin, a ramp up draws I(V) - C rate and a ramp down I(V) + C rate, so
    C = (I_down - I_up) / (2 rate) at each voltage; we take the mean from low to high.
    """
    voltage, rising, falling = (np.asarray(values, dtype=float) for values in (voltage, rising, falling))
    if voltage.ndim != 1 or rising.shape != voltage.shape or falling.shape != voltage.shape or len(voltage) < 2:
        raise CurrentError("a ramp capacitance needs voltage and both currents as vectors of one length")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise CurrentError("a ramp current is not finite")
    if not rate > 0:
        raise CurrentError(f"the ramp's rate must be above zero, not {rate}")
    chosen = (voltage >= low) & (voltage <= high)
    if np.count_nonzero(chosen) < 2:
        raise CurrentError(f"the ramp covers fewer than two samples from {low:g} V to {high:g} V")
    capacitance = float(np.mean((falling[chosen] - rising[chosen]) / (2.0 * rate)))
    if not capacitance > 0:
        raise CurrentError(f"the output's capacitance comes out at {capacitance:.4g} F, not above zero")
    return capacitance
