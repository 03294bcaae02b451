"""The driver's source waveforms: the thesis's exponential, a saturated ramp and a raised cosine."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

# Below this rate times the time, the ramp's lag is taken from its series, where the closed
# form would lose its digits to cancellation.
SERIES = 1e-4


class ShapeError(ValueError):
    """A source shape that is not known, or a duration it can't take."""


@dataclass(frozen=True)
class Kernel:
    """A unit source's transform as gain / (s^order prod(s - poles)), summed over shifted pieces.

    Each piece is (offset, weight): the kernel's response, delayed by offset and scaled by weight.
    """

    gain: float
    order: int
    poles: tuple[complex, ...]
    pieces: tuple[tuple[float, float], ...]


def mean_decay(x):
    """The mean of exp(-u) for u from 0 to x, (1 - exp(-x)) / x, which is 1 at x = 0."""
    x = np.asarray(x, dtype=float)
    small = np.abs(x) < 1e-9
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 - 0.5 * x, -np.expm1(-safe) / safe)


def exponential_difference(t, a: float, b: float):
    """(exp(-b t) - exp(-a t)) / (a - b), written so that it neither cancels nor overflows."""
    t = np.asarray(t, dtype=float)
    x = (a - b) * t
    stable = np.exp(-b * t) * t * mean_decay(np.clip(x, -1.0, 1.0))
    if a == b:
        return stable
    direct = (np.exp(-b * t) - np.exp(-a * t)) / (a - b)
    return np.where(np.abs(x) < 1.0, stable, direct)


def step_lag(t, rate: float):
    """The integral of exp(-rate (t - u)) over u from 0 to t: one pole's answer to a unit step."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    return -np.expm1(-rate * t) / rate


class Shape:
    """A source that leaves 0 at its start and reaches 1, in a time set by its duration."""

    name = ""

    def value(self, t, duration: float):
        """The source itself, at times from its start."""
        raise NotImplementedError

    def lag(self, t, rate: float, duration: float):
        """The integral of exp(-rate (t - u)) source(u) over u from 0 to t, at times from its start."""
        raise NotImplementedError

    def lag_at(self, t: float, rate: float, duration: float) -> float:
        """lag() at one time, in plain floats: the fit's root searches call it thousands of times."""
        raise NotImplementedError

    def kernel(self, duration: float) -> Kernel:
        raise NotImplementedError

    def response(self, t, tau: float, duration: float):
        """The share of its change that one pole of time constant tau has made, at times from the start."""
        if not tau > 0 or not duration >= 0:
            raise ShapeError(f"tau ({tau:.4g} s) must be positive and the {self.name} source's duration ({duration:.4g} s) not negative")
        return self.lag(t, 1.0 / tau, duration) / tau

    def length(self, duration: float) -> float:
        """A time by which the source has made most of its move, for spans and run lengths."""
        return duration

    def spice(self, name: str, positive: str, before: str, after: str, start: str, duration: str, end: str) -> str:
        """The source as an ngspice element between `positive` and ground; the arguments are expressions."""
        raise NotImplementedError


class Exponential(Shape):
    """The thesis's non-ideal input: 1 - exp(-t / tc), with tc its duration."""

    name = "exponential"

    def value(self, t, duration: float):
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        return -np.expm1(-t / duration) if duration > 0 else np.where(t > 0, 1.0, 0.0)

    def lag(self, t, rate: float, duration: float):
        settled = step_lag(t, rate)
        if duration == 0.0:
            return settled
        return settled - exponential_difference(np.maximum(np.asarray(t, dtype=float), 0.0), 1.0 / duration, rate)

    def lag_at(self, t, rate, duration):
        if t <= 0.0:
            return 0.0
        settled = -math.expm1(-rate * t) / rate
        if duration == 0.0:
            return settled
        other = 1.0 / duration
        x = (other - rate) * t
        if abs(x) < 1.0:
            difference = math.exp(-rate * t) * t * (-math.expm1(-x) / x if x != 0.0 else 1.0)
        else:
            difference = (math.exp(-rate * t) - math.exp(-other * t)) / (other - rate)
        return settled - difference

    def kernel(self, duration: float) -> Kernel:
        if duration == 0.0:
            return Kernel(1.0, 1, (), ((0.0, 1.0),))
        return Kernel(1.0 / duration, 1, (-1.0 / duration,), ((0.0, 1.0),))

    def length(self, duration: float) -> float:
        return 5.0 * duration

    def spice(self, name, positive, before, after, start, duration, end):
        return f"v_{name} {positive} 0 exp({{{before}}} {{{after}}} {{{start}}} {{{duration}}} {{{end}}} {{{duration}}})"


class Ramp(Shape):
    """The saturated ramp behind Rs of Dartu, Menezes and Pileggi: t / tr up to tr, then 1.

    Its transform is two shifted ramps, (1 - exp(-s tr)) / (tr s^2).
    """

    name = "ramp"

    def value(self, t, duration: float):
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        return np.minimum(t / duration, 1.0) if duration > 0 else np.where(t > 0, 1.0, 0.0)

    @staticmethod
    def _ramp_lag(t, rate: float):
        """The integral of exp(-rate (t - u)) u over u from 0 to t."""
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        x = rate * t
        small = x < SERIES
        safe = np.where(small, 1.0, x)
        closed = (safe + np.expm1(-safe)) / rate**2
        series = t * t * (0.5 - x / 6.0 + x * x / 24.0)
        return np.where(small, series, closed)

    def lag(self, t, rate: float, duration: float):
        if duration == 0.0:
            return step_lag(t, rate)
        t = np.asarray(t, dtype=float)
        return (self._ramp_lag(t, rate) - self._ramp_lag(t - duration, rate)) / duration

    @staticmethod
    def _ramp_lag_at(t: float, rate: float) -> float:
        if t <= 0.0:
            return 0.0
        x = rate * t
        if x < SERIES:
            return t * t * (0.5 - x / 6.0 + x * x / 24.0)
        return (x + math.expm1(-x)) / rate**2

    def lag_at(self, t, rate, duration):
        if duration == 0.0:
            return -math.expm1(-rate * max(t, 0.0)) / rate
        return (self._ramp_lag_at(t, rate) - self._ramp_lag_at(t - duration, rate)) / duration

    def kernel(self, duration: float) -> Kernel:
        if duration == 0.0:
            return Kernel(1.0, 1, (), ((0.0, 1.0),))
        return Kernel(1.0 / duration, 2, (), ((0.0, 1.0), (duration, -1.0)))

    def spice(self, name, positive, before, after, start, duration, end):
        return f"v_{name} {positive} 0 pwl(0 {{{before}}} {{{start}}} {{{before}}} {{{start} + {duration}}} {{{after}}} {{{end}}} {{{after}}})"


class RaisedCosine(Shape):
    """Half a cosine period, (1 - cos(pi t / tr)) / 2 up to tr, then 1: a ramp with soft corners.

    It is g(t) + g(t - tr) with g(t) = (1 - cos(w t)) / 2 and w tr = pi, so its transform is
    two shifted copies of w^2 / (2 s (s^2 + w^2)).
    """

    name = "raised_cosine"

    def value(self, t, duration: float):
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        if duration == 0.0:
            return np.where(t > 0, 1.0, 0.0)
        return np.where(t < duration, 0.5 * (1.0 - np.cos(math.pi * np.minimum(t, duration) / duration)), 1.0)

    @staticmethod
    def _half_lag(t, rate: float, omega: float):
        """The lag of g(t) = (1 - cos(w t)) / 2."""
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        settled = -np.expm1(-rate * t) / rate
        swing = (rate * np.cos(omega * t) + omega * np.sin(omega * t) - rate * np.exp(-rate * t)) / (rate**2 + omega**2)
        return 0.5 * (settled - swing)

    def lag(self, t, rate: float, duration: float):
        if duration == 0.0:
            return step_lag(t, rate)
        t = np.asarray(t, dtype=float)
        omega = math.pi / duration
        return self._half_lag(t, rate, omega) + self._half_lag(t - duration, rate, omega)

    @staticmethod
    def _half_lag_at(t: float, rate: float, omega: float) -> float:
        if t <= 0.0:
            return 0.0
        settled = -math.expm1(-rate * t) / rate
        swing = (rate * math.cos(omega * t) + omega * math.sin(omega * t) - rate * math.exp(-rate * t)) / (rate**2 + omega**2)
        return 0.5 * (settled - swing)

    def lag_at(self, t, rate, duration):
        if duration == 0.0:
            return -math.expm1(-rate * max(t, 0.0)) / rate
        omega = math.pi / duration
        return self._half_lag_at(t, rate, omega) + self._half_lag_at(t - duration, rate, omega)

    def kernel(self, duration: float) -> Kernel:
        if duration == 0.0:
            return Kernel(1.0, 1, (), ((0.0, 1.0),))
        omega = math.pi / duration
        return Kernel(0.5 * omega**2, 1, (1j * omega, -1j * omega), ((0.0, 1.0), (duration, 1.0)))

    def spice(self, name, positive, before, after, start, duration, end):
        # ngspice has no such source; a behavioural one reads the run's time
        share = f"(time < {start} ? 0 : (time > {start} + {duration} ? 1 : 0.5 * (1 - cos(pi * (time - {start}) / {duration}))))"
        return f"b_{name} {positive} 0 v = {{{before}}} + ({{{after}}} - {{{before}}}) * {share}"


SHAPES = {shape.name: shape for shape in (Exponential(), Ramp(), RaisedCosine())}

# The shape the drivers stage fits and the benches use (doc/drivers.rst)
DEFAULT = "raised_cosine"


def shape(name: str) -> Shape:
    try:
        return SHAPES[name]
    except KeyError:
        raise ShapeError(f"no source shape {name!r}; there are {', '.join(SHAPES)}") from None
