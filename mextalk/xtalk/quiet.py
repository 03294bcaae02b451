"""The quiet victim's holding resistance: the chord of its holding I-V at the driver-end peak."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from mextalk.xtalk import UnstableModel

# The iteration stops once both peaks move less than this, and gives up after ITERATIONS solves.
TOLERANCE = 1e-3
ITERATIONS = 8


class HoldingCurve:
    """A quiet output's holding I-V: the current out of the pin against its forced voltage."""

    def __init__(self, voltage, current, rail: float):
        self.voltage = np.asarray(voltage, dtype=float)
        self.current = np.asarray(current, dtype=float)
        if self.voltage.ndim != 1 or self.voltage.shape != self.current.shape or len(self.voltage) < 2:
            raise ValueError("a holding curve needs two or more points, voltage and current of one length")
        if not np.all(np.diff(self.voltage) > 0) or not np.all(np.isfinite(self.current)):
            raise ValueError("a holding curve needs rising voltages and finite currents")
        if not self.voltage[0] <= rail <= self.voltage[-1]:
            raise ValueError(f"the rail at {rail} V lies outside the curve's sweep")
        self.rail = rail

    def covers(self, level: float) -> bool:
        return bool(self.voltage[0] <= level <= self.voltage[-1])

    def chord(self, level: float) -> float:
        """The resistance from the rail to `level`: (V - rail) over the current the holder returns."""
        if not self.covers(level):
            raise UnstableModel(f"the driver-end node reaches {level:.4g} V, outside the holding curve's {self.voltage[0]:.4g} V to {self.voltage[-1]:.4g} V")
        returned = float(np.interp(self.rail, self.voltage, self.current) - np.interp(level, self.voltage, self.current))
        resistance = (level - self.rail) / returned if returned != 0.0 else float("inf")
        if not (np.isfinite(resistance) and resistance > 0.0):
            raise UnstableModel(f"the holding curve does not pull {level:.4g} V back towards its rail at {self.rail:g} V")
        return resistance


@dataclass(frozen=True)
class Held:
    """The converged chord, the peaks it gives and how it got there."""

    resistance: float
    driver_end_peak: float
    receiver_peak: float
    iterations: int
    history: tuple[tuple[float, float, float], ...]


def hold(solve: Callable[[float, float], tuple[float, float]], curve: HoldingCurve, start: float, tolerance: float = TOLERANCE, iterations: int = ITERATIONS) -> Held:
    """Iterate the victim's resistance to the chord at its driver-end peak Vp1.

    `solve(resistance, driver_end)` gives the signed peak excursions of the victim's driver end
    and of its receiver, given the driver-end peak of the solve before (0 at the first). We start
    from the rail slope `start`, move to the chord at rail + Vp1 peak, and stop when both peaks
    move less than `tolerance`. A Vp1 outside the curve is a rejected case.
    """
    resistance = start
    history = []
    for count in range(1, iterations + 1):
        driver_end, receiver = solve(resistance, history[-1][1] if history else 0.0)
        history.append((resistance, driver_end, receiver))
        # a Vp1 past the sweep is rejected even where the peaks have settled
        chord = curve.chord(curve.rail + driver_end)
        if count > 1:
            _, before_driver_end, before_receiver = history[-2]
            if abs(driver_end - before_driver_end) < tolerance and abs(receiver - before_receiver) < tolerance:
                return Held(resistance, driver_end, receiver, count, tuple(history))
        resistance = chord
    raise UnstableModel(f"the holding chord did not settle within {iterations} solves (last peaks {history[-1][1]:.4g} V and {history[-1][2]:.4g} V)")
