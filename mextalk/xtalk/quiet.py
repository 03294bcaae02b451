"""The quiet victim's holding resistance: a chord of its holding I-V, at the driver-end peak or matched by charge."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from mextalk.xtalk import UnstableModel
from mextalk.xtalk.waveform import Waveform, peak

# The iteration stops once both peaks move less than this, and gives up after ITERATIONS solves.
TOLERANCE = 1e-3
ITERATIONS = 8

# The chord kinds, and the one the benches take unless told
CHORDS = ("peak", "charge")
CHORD = "charge"

# The charge chord reads the driver-end waveform at this many points up to its peak.
SAMPLES = 2000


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

    def chord(self, level: float, origin: float | None = None) -> float:
        """The resistance from `origin` (the rail unless told) to `level`: the move over the current the holder returns.

        Under a bridge the quiet output sits off its rail, and a move about that level
        takes the chord about it.
        """
        origin = self.rail if origin is None else origin
        for end in (level, origin):
            if not self.covers(end):
                raise UnstableModel(f"the driver-end node reaches {end:.4g} V, outside the holding curve's {self.voltage[0]:.4g} V to {self.voltage[-1]:.4g} V")
        returned = float(np.interp(origin, self.voltage, self.current) - np.interp(level, self.voltage, self.current))
        resistance = (level - origin) / returned if returned != 0.0 else float("inf")
        if not (np.isfinite(resistance) and resistance > 0.0):
            raise UnstableModel(f"the holding curve does not pull {level:.4g} V back towards {origin:.4g} V")
        return resistance

    def current_at(self, level: float) -> float:
        """The current out of the pin at `level`, inside the sweep."""
        if not self.covers(level):
            raise UnstableModel(f"the driver-end node reaches {level:.4g} V, outside the holding curve's {self.voltage[0]:.4g} V to {self.voltage[-1]:.4g} V")
        return float(np.interp(level, self.voltage, self.current))

    def source_behind(self, resistance: float, level: float) -> float:
        """The source that, behind `resistance`, puts out the curve's current at `level`: V + R I(V)."""
        return level + resistance * self.current_at(level)

    def charge_chord(self, time, voltage, origin: float | None = None) -> float:
        """The resistance matched by charge along a waveform: the push's integral over the returned current's.

        `time` and `voltage` sample the driver-end node from the start of its response to its
        peak, and the push is taken from `origin` (the rail unless told). Both integrals are
        signed by the push at the peak, so that a victim held high and pushed down gives a
        positive resistance as one held low and pushed up does.
        """
        origin = self.rail if origin is None else origin
        time = np.asarray(time, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
        if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2 or not np.all(np.diff(time) > 0):
            raise UnstableModel("the driver-end waveform has no samples up to its peak")
        outside = ~((voltage >= self.voltage[0]) & (voltage <= self.voltage[-1]))
        if np.any(outside):
            level = voltage[outside][np.argmax(np.abs(voltage[outside] - self.rail))]
            raise UnstableModel(f"the driver-end node reaches {level:.4g} V, outside the holding curve's {self.voltage[0]:.4g} V to {self.voltage[-1]:.4g} V")

        if not self.covers(origin):
            raise UnstableModel(f"the quiet level {origin:.4g} V lies outside the holding curve's {self.voltage[0]:.4g} V to {self.voltage[-1]:.4g} V")

        push = voltage - origin
        returned = np.interp(origin, self.voltage, self.current) - np.interp(voltage, self.voltage, self.current)
        sense = np.sign(push[-1])
        pushed = sense * float(np.trapezoid(push, time))
        given = sense * float(np.trapezoid(returned, time))
        if not (pushed > 0.0 and given > 0.0):
            raise UnstableModel(f"the holding curve returns no charge towards {origin:.4g} V along the driver-end waveform (push {pushed:.4g} V s, charge {given:.4g} C)")
        return pushed / given


def up_to_peak(waveform: Waveform, samples: int = SAMPLES, find: Callable[[Waveform], tuple[float, float]] = peak) -> tuple[np.ndarray, np.ndarray]:
    """The waveform from its first change to its peak, at `samples` even steps; `find` gives the peak."""
    first, _ = waveform.span()
    _, when = find(waveform)
    if not when > first:
        raise UnstableModel(f"the driver-end waveform has no samples up to its peak at {when:.4g} s, which is not after its first change at {first:.4g} s")
    times = np.linspace(first, when, samples)
    return times, waveform.value(times)


@dataclass(frozen=True)
class Held:
    """The converged chord, the peaks it gives and how it got there."""

    resistance: float
    driver_end_peak: float
    receiver_peak: float
    iterations: int
    history: tuple[tuple[float, float, float], ...]
    chord: str


def hold(
    solve: Callable[[float, float], tuple],
    curve: HoldingCurve,
    start: float,
    chord: str = CHORD,
    tolerance: float = TOLERANCE,
    iterations: int = ITERATIONS,
    origin: float | None = None,
    until: Callable[[Waveform], tuple[np.ndarray, np.ndarray]] = up_to_peak,
) -> Held:
    """Iterate the victim's resistance to a chord of its holding curve along the driver end Vp1.

    `solve(resistance, driver_end)` gives the signed peak excursions of the victim's driver end
    and of its receiver, given the driver-end peak of the solve before (0 at the first), and
    for the charge chord the driver end's Waveform as a third item. We start from `start`
    (the glitch bench gives the rail slope), move to the chord at rail + Vp1 peak (`peak`)
    or to the one matched by charge along Vp1 up to its peak (`charge`), and stop when both
    peaks move less than `tolerance`. A Vp1 outside the curve is a rejected case. Under a bridge the victim's
    driver end rests at `origin` before the edge, and its peaks and chords are taken from
    there; `until` then samples the driver end up to an excursion that may lie at its
    settled end.

    Beside a very weak holder the plain step overshoots, and the resistance swings round its
    answer, shrinking by a tenth a step (a21oi_1 held low beside buf_8 on 700 um). Where the
    chord falls on the other side of the resistance from the step before, the answer lies
    between the last two resistances, and we step to the secant's root there instead.
    """
    if chord not in CHORDS:
        raise ValueError(f"no chord kind {chord!r}; the kinds are {', '.join(CHORDS)}")
    quiet = curve.rail if origin is None else origin
    resistance = start
    history = []
    previous = None
    for count in range(1, iterations + 1):
        found = solve(resistance, history[-1][1] if history else 0.0)
        driver_end, receiver = found[0], found[1]
        history.append((resistance, driver_end, receiver))

        # a Vp1 past the sweep is rejected even where the peaks have settled
        if chord == "peak":
            next_resistance = curve.chord(quiet + driver_end, quiet)
        elif len(found) < 3:
            raise ValueError("the charge chord needs the driver-end waveform from the solve")
        else:
            next_resistance = curve.charge_chord(*until(found[2]), quiet)

        if count > 1:
            _, before_driver_end, before_receiver = history[-2]
            if abs(driver_end - before_driver_end) < tolerance and abs(receiver - before_receiver) < tolerance:
                return Held(resistance, driver_end, receiver, count, tuple(history), chord)

        step = next_resistance - resistance
        if previous is not None and step * previous[1] < 0.0:
            # the residual changed sign, so its root lies between the two resistances
            last, last_step = previous
            next_resistance = resistance - step * (resistance - last) / (step - last_step)
        previous = (resistance, step)
        resistance = next_resistance
    raise UnstableModel(f"the holding chord did not settle within {iterations} solves (last peaks {history[-1][1]:.4g} V and {history[-1][2]:.4g} V)")
