"""The effective capacitance of a distributed load, by the charge up to the 50 % crossing."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from mextalk.drivers import shapes
from mextalk.drivers.model import Driver, DriverError, Levels

TOLERANCE = 0.01
ITERATIONS = 10
SAMPLES = 2000
SPAN = 10.0


class CeffError(DriverError):
    """The iteration did not settle within its tolerance and iteration limit."""


@dataclass(frozen=True)
class RCLoad:
    """Capacitors to ground at numbered nodes and resistors between them; node 0 is the driver's."""

    capacitances: tuple[float, ...]
    resistors: tuple[tuple[int, int, float], ...]

    def __post_init__(self):
        count = len(self.capacitances)
        if count == 0 or any(c < 0 for c in self.capacitances):
            raise DriverError("a load needs one or more nodes, none with a negative capacitance")
        for a, b, r in self.resistors:
            if not (0 <= a < count and 0 <= b < count and a != b and r > 0):
                raise DriverError(f"a resistor of {r:.4g} ohm from node {a} to {b} does not fit a load of {count} nodes")

    @property
    def total(self) -> float:
        return float(sum(self.capacitances))

    @classmethod
    def lumped(cls, capacitance: float) -> "RCLoad":
        return cls((capacitance,), ())

    @classmethod
    def pi(cls, near: float, resistance: float, far: float) -> "RCLoad":
        return cls((near, far), ((0, 1, resistance),))

    @classmethod
    def line(cls, r_per_um: float, c_per_um: float, length_um: float, blocks: int, receiver: float) -> "RCLoad":
        """A line of right-L blocks, resistance first and capacitance after, with the receiver at its end."""
        if blocks < 1 or not length_um > 0:
            raise DriverError(f"a line of {blocks} blocks and {length_um} um can't be built")
        step = length_um / blocks
        capacitances = [0.0] + [c_per_um * step] * blocks
        capacitances[-1] += receiver
        resistors = tuple((k, k + 1, r_per_um * step) for k in range(blocks))
        return cls(tuple(capacitances), resistors)


class Response:
    """Every node of a load driven through Rs, with Cs at node 0, by the driver's source.

    The nodes' modes come from the symmetric form C^-1/2 G C^-1/2, so each is one pole
    that the source drives, and the waveform at any time is exact.
    """

    def __init__(self, load: RCLoad, rs: float, cs: float, td: float, tc: float, shape: str = "exponential"):
        capacitance = np.array(load.capacitances, dtype=float)
        capacitance[0] += cs
        if np.any(capacitance <= 0):
            raise DriverError("every node of the driven load needs a capacitance above zero")
        count = len(capacitance)
        conductance = np.zeros((count, count))
        conductance[0, 0] += 1.0 / rs
        for a, b, r in load.resistors:
            conductance[a, a] += 1.0 / r
            conductance[b, b] += 1.0 / r
            conductance[a, b] -= 1.0 / r
            conductance[b, a] -= 1.0 / r
        scale = 1.0 / np.sqrt(capacitance)
        rates, modes = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
        if not np.all(rates > 0):
            raise DriverError("the driven load has a mode that does not decay")
        self.load = load
        self.rates = rates
        self.td = td
        self.tc = tc
        self.shape = shapes.shape(shape)
        # node voltages are out_map @ z, where z_k' = -rate_k z_k + gain_k u(t)
        self.gain = modes.T @ (scale * np.eye(count)[0]) / rs
        self.out_map = scale[:, None] * modes

    def slowest(self) -> float:
        return float(1.0 / self.rates.min() + self.shape.length(self.tc))

    def voltages(self, time) -> np.ndarray:
        """Node voltages as shares of the change, one row per node, one column per time."""
        s = np.atleast_1d(np.asarray(time, dtype=float)) - self.td
        lags = np.vstack([self.shape.lag(s, rate, self.tc) for rate in self.rates])
        return self.out_map @ (self.gain[:, None] * lags)

    def charge(self, time: float) -> float:
        """Charge drawn into the load's own capacitors (not Cs), per unit of swing."""
        return float(np.dot(self.load.capacitances, self.voltages(time)[:, 0]))

    def last_crossing(self, node: int, level: float) -> float:
        """The last time node `node` crosses `level` on its way up."""
        end = self.td + SPAN * self.slowest()
        times = np.linspace(self.td, end, SAMPLES + 1)
        wave = self.voltages(times)[node] - level
        found = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
        if len(found) == 0:
            raise DriverError(f"node {node} never crosses {level:.3f} of its swing by {end:.4g} s")
        k = found[-1]
        return brentq(lambda t: float(self.voltages(t)[node, 0]) - level, times[k], times[k + 1], xtol=1e-18, maxiter=100)


@dataclass(frozen=True)
class Effective:
    capacitance: float
    iterations: int
    td: float
    tc: float
    crossing: float


def effective_capacitance(driver: Driver, slew: float, load: RCLoad, levels: Levels, tolerance: float = TOLERANCE, iterations: int = ITERATIONS, share: float | None = None) -> Effective:
    """The lumped capacitance that draws the same charge up to a share of the driver's swing.

    The share is the delay threshold unless told. Start from the load's total; at each step
    read td and tc at the present estimate, drive the real load with them, and take the
    charge it has drawn when the driver's node crosses that share, over the share.
    """
    share = levels.delay if share is None else share
    if not 0.0 < share < 1.0:
        raise DriverError(f"the effective capacitance can't be taken at {share} of the swing")
    estimate = load.total
    if not estimate > 0:
        raise DriverError("a load with no capacitance has no effective capacitance")
    for count in range(1, iterations + 1):
        td, tc = driver.source(slew, estimate)
        response = Response(load, driver.rs, driver.cs, td, tc, driver.shape)
        crossing = response.last_crossing(0, share)
        updated = response.charge(crossing) / share
        if abs(updated - estimate) <= tolerance * updated:
            td, tc = driver.source(slew, updated)
            return Effective(updated, count, td, tc, crossing)
        estimate = updated
    raise CeffError(f"{driver.name}: the effective capacitance moved by more than {100 * tolerance:g} % at each of {iterations} iterations (last {estimate:.4g} F)")
