"""Two-stage drivers: a first stage's current table into an internal node, and a DC last stage from it to the output."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from mextalk.drivers.current import CurrentDriver, CurrentError


@dataclass(frozen=True)
class StageTable:
    """The current out of the output pin at DC, I(V_int, V_out), rows at rising internal levels and columns at rising output levels."""

    internal: np.ndarray
    output: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        internal, output, current = (np.asarray(values, dtype=float) for values in (self.internal, self.output, self.current))
        object.__setattr__(self, "internal", internal)
        object.__setattr__(self, "output", output)
        object.__setattr__(self, "current", current)
        for name, levels in (("internal", internal), ("output", output)):
            if levels.ndim != 1 or len(levels) < 2 or not np.all(np.diff(levels) > 0):
                raise CurrentError(f"a last stage's table needs two or more rising {name} levels")
        if current.shape != (len(internal), len(output)):
            raise CurrentError(f"a last stage's table of {len(internal)} internal and {len(output)} output levels needs currents of that shape, not {current.shape}")
        if not np.all(np.isfinite(current)):
            raise CurrentError("a last stage's table holds a value that is not finite")

    def covers(self, internal: float, output: float) -> bool:
        return bool(self.internal[0] <= internal <= self.internal[-1] and self.output[0] <= output <= self.output[-1])

    def at(self, internal: float, output: float) -> tuple[float, float, float]:
        """The current and its slopes in the internal and the output voltage, bilinear between levels."""
        for name, levels, voltage in (("internal node", self.internal, internal), ("output", self.output, output)):
            if not levels[0] <= voltage <= levels[-1]:
                raise CurrentError(f"the {name} at {voltage:.4g} V lies outside the last stage's table, {levels[0]:.4g} V to {levels[-1]:.4g} V")
        row = min(int(np.searchsorted(self.internal, internal, side="right")) - 1, len(self.internal) - 2)
        column = min(int(np.searchsorted(self.output, output, side="right")) - 1, len(self.output) - 2)
        x0, x1 = self.internal[row], self.internal[row + 1]
        y0, y1 = self.output[column], self.output[column + 1]
        u, v = (internal - x0) / (x1 - x0), (output - y0) / (y1 - y0)
        c00, c01 = self.current[row, column], self.current[row, column + 1]
        c10, c11 = self.current[row + 1, column], self.current[row + 1, column + 1]
        current = (1 - u) * (1 - v) * c00 + (1 - u) * v * c01 + u * (1 - v) * c10 + u * v * c11
        by_internal = ((1 - v) * (c10 - c00) + v * (c11 - c01)) / (x1 - x0)
        by_output = ((1 - u) * (c01 - c00) + u * (c11 - c10)) / (y1 - y0)
        return float(current), float(by_internal), float(by_output)


@dataclass(frozen=True)
class TwoStageDriver:
    """An arc taken as two stages, in the form of Liberty's CCS noise groups.

    `first` is the first stage's current into the internal node, held at each level while the
    input ramps, with the internal node's capacitance to ground (the output held) as its
    capacitances. `miller` lies from the internal node to the output, and `output_capacitance`
    is the output's to ground with the internal node held; both held capacitances include it.
    """

    key: str
    first: CurrentDriver
    miller: float
    last: StageTable
    output_capacitance: float

    def __post_init__(self):
        if not self.miller > 0:
            raise CurrentError(f"{self.key}: the Miller capacitance must be above zero, not {self.miller}")
        if not self.output_capacitance > self.miller:
            raise CurrentError(f"{self.key}: the output's capacitance ({self.output_capacitance:.4g} F) must exceed the Miller capacitance it holds ({self.miller:.4g} F)")
        if not min(self.first.capacitance_before, self.first.capacitance_after) > self.miller:
            raise CurrentError(f"{self.key}: the internal node's capacitance must exceed the Miller capacitance it holds ({self.miller:.4g} F)")
