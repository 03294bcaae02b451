"""Responses as sums of residue times exp(p t), and the peak and crossing found on them."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from mextalk.drivers.shapes import Kernel
from mextalk.xtalk import UnstableModel

SAMPLES = 2000
SPAN = 10.0
ITERATIONS = 60

# Two poles closer than this share of their size are taken as one repeated pole, whose
# residues the simple-pole formula can't give.
REPEATED = 1e-9


@dataclass(frozen=True)
class Change:
    """The response to one input's change, which starts at `start`: the sum of k exp(p (t - start)).

    A ramp's piece adds `linear` (t - start); a source's pieces cancel it once the source is settled.
    """

    start: float
    poles: np.ndarray
    residues: np.ndarray
    linear: float = 0.0


@dataclass(frozen=True)
class Waveform:
    """A node's voltage: its level before any input moves, plus the responses to each change."""

    level: float
    changes: tuple[Change, ...] = field(default_factory=tuple)

    def _sum(self, time, power: int) -> np.ndarray:
        t = np.atleast_1d(np.asarray(time, dtype=float))
        total = np.zeros(t.shape)
        for change in self.changes:
            since = t - change.start
            after = since >= 0.0
            exponent = np.outer(np.where(after, since, 0.0), change.poles)
            terms = (change.residues * change.poles**power) * np.exp(exponent)
            total += np.where(after, terms.sum(axis=1).real, 0.0)
            if change.linear and power < 2:
                total += np.where(after, change.linear * (since if power == 0 else 1.0), 0.0)
        return total

    def value(self, time) -> np.ndarray:
        return self.level + self._sum(time, 0)

    def slope(self, time) -> np.ndarray:
        return self._sum(time, 1)

    @property
    def final(self) -> float:
        """The level once every change has settled: the residues at the origin, less the ramps' offsets."""
        if abs(sum(change.linear for change in self.changes)) > 1e-9 * max((abs(change.linear) for change in self.changes), default=0.0):
            raise UnstableModel("the waveform's ramps do not cancel, so it never settles")
        settled = 0.0
        for change in self.changes:
            origin = np.abs(change.poles) == 0.0
            settled += float(change.residues[origin].sum().real) - change.linear * change.start
        return self.level + settled

    def span(self) -> tuple[float, float]:
        """From the first change to ten times the slowest time constant after the last one."""
        if not self.changes:
            raise UnstableModel("a waveform with no change has no peak and no crossing")
        # a raised cosine's own poles lie on the imaginary axis, and its pieces cancel them
        rates = [abs(p.real) for change in self.changes for p in change.poles if p.real != 0]
        if not rates or min(rates) <= 0.0:
            raise UnstableModel("a waveform with no decaying pole has no span")
        first = min(change.start for change in self.changes)
        last = max(change.start for change in self.changes)
        return first, last + SPAN / min(rates)

    def samples(self) -> tuple[np.ndarray, np.ndarray]:
        first, end = self.span()
        times = np.linspace(first, end, SAMPLES + 1)
        return times, self.value(times)


def scaled(series: np.ndarray, scale: float) -> np.ndarray:
    """A series in s rewritten in s times `scale`, with its highest zero terms dropped."""
    values = series * scale ** -np.arange(len(series))
    while len(values) > 1 and values[-1] == 0.0:
        values = values[:-1]
    return values


def stable_poles(denominator: np.ndarray, scale: float) -> np.ndarray:
    """The roots of D in s times `scale`, all of them strictly left of the imaginary axis.

    s is scaled by `scale` seconds before the roots are taken, so that the coefficients of
    a degree-8 denominator stay near 1.
    """
    d = scaled(denominator, scale)
    if len(d) < 2:
        raise UnstableModel("the denominator has no pole")
    if d[0] == 0.0:
        raise UnstableModel("the denominator has a pole at the origin")
    poles = np.roots(d[::-1])
    unstable = poles[poles.real >= 0.0]
    if len(unstable):
        worst = unstable[np.argmax(unstable.real)] / scale
        raise UnstableModel(f"{len(unstable)} of the {len(poles)} poles lie at or right of the imaginary axis (the worst at {worst.real:.4g} {worst.imag:+.4g}j /s)")
    return poles


def residues(numerator: np.ndarray, denominator: np.ndarray, line_poles: np.ndarray, kernel: Kernel, scale: float) -> tuple[np.ndarray, np.ndarray, float]:
    """Poles, residues and the term in t of N(s) / D(s) times a source kernel's transform.

    The kernel is gain / (s^order prod(s - q)), with order 1 or, for a ramp, 2 and no q. The
    series are in powers of s, lowest first; `line_poles` are D's roots from stable_poles with
    the same scale, so that a pair takes them once for all its sources. All is worked in s
    times the scale, and the kernel's gain carries the scale's powers.
    """
    d = scaled(denominator, scale)
    n = numerator * scale ** -np.arange(len(numerator))
    derivative = np.polynomial.polynomial.polyder(d)
    order, extra = kernel.order, np.array(kernel.poles, dtype=complex) * scale
    if order not in (1, 2) or (order == 2 and len(extra)):
        raise UnstableModel(f"a source kernel of order {order} with {len(extra)} poles of its own is not built")
    gain = kernel.gain * scale ** (order + len(extra) - 1)

    def others(p, skip=None):
        return np.prod([p - q for k, q in enumerate(extra) if k != skip]) if len(extra) else 1.0

    poles = list(line_poles)
    # d/ds of D(s) s^order Q(s) at a root of D, then at each source pole
    slopes = [np.polynomial.polynomial.polyval(p, derivative) * p**order * others(p) for p in line_poles]
    for k, q in enumerate(extra):
        poles.append(q)
        slopes.append(np.polynomial.polynomial.polyval(q, d) * q**order * others(q, k))
    q0 = others(0.0)
    linear = 0.0
    if order == 1:
        poles.append(0.0)
        slopes.append(d[0] * q0)
    else:
        # a double pole at the origin: A / s^2 + B / s gives A t + B
        n1 = n[1] if len(n) > 1 else 0.0
        d1 = d[1] if len(d) > 1 else 0.0
        linear = float(np.real(gain * n[0] / (d[0] * q0))) / scale
        constant = gain * (n1 * d[0] - n[0] * d1) / d[0] ** 2
    poles = np.array(poles, dtype=complex)
    sizes = np.abs(poles)
    gaps = np.abs(poles[:, None] - poles[None, :])
    np.fill_diagonal(gaps, np.inf)
    if np.any(gaps <= REPEATED * np.maximum(sizes[:, None], sizes[None, :])):
        raise UnstableModel("two poles coincide, and the residues of a repeated pole are not built")
    values = gain * np.polynomial.polynomial.polyval(poles, n) / np.array(slopes, dtype=complex)
    if order == 2:
        poles = np.append(poles, 0.0)
        values = np.append(values, constant)
    return poles / scale, values, linear


def peak(waveform: Waveform, iterations: int = ITERATIONS) -> tuple[float, float]:
    """The largest excursion from the level before the edge, signed, and its time."""
    times, values = waveform.samples()
    excursion = values - waveform.level
    index = int(np.argmax(np.abs(excursion)))
    if index == 0 or index == len(times) - 1:
        raise UnstableModel(f"the largest excursion lies at the end of the span ({times[index]:.4g} s), not inside it")
    low, high = times[index - 1], times[index + 1]
    slope_low, slope_high = waveform.slope(low)[0], waveform.slope(high)[0]
    if slope_low * slope_high > 0.0:
        raise UnstableModel(f"no turn of the slope brackets the peak near {times[index]:.4g} s")
    when = _root(lambda t: waveform.slope(t)[0], low, high, iterations, "peak")
    return float(waveform.value(when)[0] - waveform.level), when


def excursion(waveform: Waveform, iterations: int = ITERATIONS) -> tuple[float, float]:
    """The largest excursion from the level before the edge, signed, and its time, where the response may settle off that level.

    Under a bridge the victim can settle at an offset without turning back first; its
    largest excursion is then its final level, at the end of the span.
    """
    times, values = waveform.samples()
    if int(np.argmax(np.abs(values - waveform.level))) == len(times) - 1:
        return waveform.final - waveform.level, float(times[-1])
    return peak(waveform, iterations)


def crossing(waveform: Waveform, level: float, rising: bool, iterations: int = ITERATIONS) -> float:
    """The last time the waveform crosses `level` in the given sense."""
    times, values = waveform.samples()
    offset = values - level
    if rising:
        found = np.nonzero((offset[:-1] < 0.0) & (offset[1:] >= 0.0))[0]
    else:
        found = np.nonzero((offset[:-1] > 0.0) & (offset[1:] <= 0.0))[0]
    if len(found) == 0:
        sense = "rising" if rising else "falling"
        raise UnstableModel(f"no {sense} crossing of {level:.4g} V between {times[0]:.4g} s and {times[-1]:.4g} s")
    k = int(found[-1])
    return _root(lambda t: waveform.value(t)[0] - level, times[k], times[k + 1], iterations, "crossing")


def _root(function, low: float, high: float, iterations: int, what: str) -> float:
    try:
        found, report = brentq(function, low, high, xtol=1e-9 * (high - low), rtol=4 * np.finfo(float).eps, maxiter=iterations, full_output=True, disp=False)
    except ValueError as error:
        raise UnstableModel(f"the {what} search has no bracket: {error}") from error
    if not report.converged:
        raise UnstableModel(f"the {what} search did not settle within {iterations} iterations ({report.flag})")
    return float(found)
