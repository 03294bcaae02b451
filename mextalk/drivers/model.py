"""The thesis's linear driver: a source behind Rs, with Cs at the output node."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from mextalk.drivers import shapes
from mextalk.liberty.table import TableError, bilinear

SEARCH_DOUBLINGS = 80
XTOL = 1e-15
RTOL = 1e-13


class DriverError(ValueError):
    """A point the driver model can't be fitted or evaluated at."""


@dataclass(frozen=True)
class Levels:
    """The output's thresholds as shares of its change, for one output edge."""

    delay: float
    first: float
    second: float
    slew_derate: float

    @classmethod
    def from_header(cls, header, edge: str) -> "Levels":
        lower = header.threshold("slew_lower", edge)
        upper = header.threshold("slew_upper", edge)
        output = header.threshold("output", edge)
        # a falling output crosses its upper threshold first
        if edge == "rise":
            return cls(output, lower, upper, header.slew_derate)
        if edge == "fall":
            return cls(1.0 - output, 1.0 - upper, 1.0 - lower, header.slew_derate)
        raise DriverError(f"edge must be rise or fall, not {edge!r}")

    @property
    def step_slew(self) -> float:
        """The slew of a plain RC's exponential, in units of its time constant."""
        return math.log((1.0 - self.first) / (1.0 - self.second))


def _response_at(t: float, tau: float, tc: float, shape: str = "exponential") -> float:
    """response() at one time, in plain floats: the root searches call it thousands of times."""
    try:
        form = shapes.SHAPES[shape]
    except KeyError:
        raise DriverError(f"no source shape {shape!r}") from None
    return form.lag_at(t, 1.0 / tau, tc) / tau


def response(time, tau: float, tc: float, shape: str = "exponential"):
    """The share of its change the output has made at `time` after the source starts.

    The source of the named shape and duration tc drives one pole of time constant tau; tc = 0 is
    a step. Unless told, the source is the thesis's exponential, as in Source.
    """
    if not tau > 0 or not tc >= 0:
        raise DriverError(f"tau ({tau:.4g} s) must be positive and tc ({tc:.4g} s) not negative")
    try:
        return shapes.shape(shape).response(time, tau, tc)
    except shapes.ShapeError as error:
        raise DriverError(str(error)) from error


def crossing(level: float, tau: float, tc: float, shape: str = "exponential") -> float:
    """The time after the source starts at which the output has made `level` of its change."""
    if not 0.0 < level < 1.0:
        raise DriverError(f"a crossing level of {level} is not inside (0, 1)")
    if not tau > 0 or not tc >= 0:
        raise DriverError(f"tau ({tau:.4g} s) must be positive and tc ({tc:.4g} s) not negative")
    high = tau + tc
    for _ in range(SEARCH_DOUBLINGS):
        if _response_at(high, tau, tc, shape) > level:
            break
        high *= 2.0
    else:
        raise DriverError(f"no bracket for the {level:.2f} crossing with tau {tau:.4g} s and tc {tc:.4g} s")
    return brentq(lambda t: _response_at(t, tau, tc, shape) - level, 0.0, high, xtol=XTOL * high, rtol=RTOL, maxiter=200)


def delay_and_slew(td: float, tc: float, tau: float, levels: Levels, shape: str = "exponential") -> tuple[float, float]:
    """Delay from the input's threshold crossing and the Liberty slew, in seconds."""
    delay = td + crossing(levels.delay, tau, tc, shape)
    slew = crossing(levels.second, tau, tc, shape) - crossing(levels.first, tau, tc, shape)
    return delay, slew / levels.slew_derate


def fit_source(delay: float, slew: float, tau: float, levels: Levels, shape: str = "exponential") -> tuple[float, float]:
    """The td and tc at which the model's delay and slew into this load are the measured ones."""
    measured = slew * levels.slew_derate
    fastest = levels.step_slew * tau
    if not measured > fastest:
        raise DriverError(f"a slew of {measured:.4g} s is not slower than the step response's {fastest:.4g} s")

    def excess(tc: float) -> float:
        return crossing(levels.second, tau, tc, shape) - crossing(levels.first, tau, tc, shape) - measured

    # a slow source dominates; the ramp's own slew is 0.6 tr, below the exponential's ln 4 tc
    high = measured / min(levels.step_slew, levels.second - levels.first) + tau
    for _ in range(SEARCH_DOUBLINGS):
        if excess(high) > 0:
            break
        high *= 2.0
    else:
        raise DriverError(f"no tc gives a slew of {measured:.4g} s")
    tc = brentq(excess, 0.0, high, xtol=XTOL * high, rtol=RTOL, maxiter=200)
    td = delay - crossing(levels.delay, tau, tc, shape)
    return td, tc


@dataclass(frozen=True)
class Driver:
    """One cell, arc, side state and output edge: Rs, Cs and the source's td and tc on the fit grid.

    tc is the source's duration in its shape: the exponential's time constant, or the 0 to 100 %
    time of the ramp and the raised cosine.
    """

    cell: str
    related_pin: str
    pin: str
    when: str
    edge: str
    rs: float
    cs: float
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    td: tuple[tuple[float, ...], ...]
    tc: tuple[tuple[float, ...], ...]
    shape: str = shapes.DEFAULT

    @property
    def name(self) -> str:
        state = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}-{self.pin} {self.edge}{state}"

    def source(self, slew: float, load: float) -> tuple[float, float]:
        """td and tc between fit points, bilinear in slew and load as a timer reads Liberty; SI units throughout.

        A lookup in the logs overshoots where tc grows in proportion to the load, by about
        10 % in the middle of a kit interval (doc/drivers.rst).
        """
        if not (slew > 0 and load > 0):
            raise DriverError(f"{self.name}: slew {slew:.4g} s and load {load:.4g} F must be positive")
        if not (self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]):
            raise DriverError(
                f"{self.name}: slew {slew:.4g} s and load {load:.4g} F lie outside the fit grid "
                f"({self.slews[0]:.4g} to {self.slews[-1]:.4g} s, {self.loads[0]:.4g} to {self.loads[-1]:.4g} F)"
            )
        try:
            td = bilinear(self.slews, self.loads, self.td, slew, load)
            tc = bilinear(self.slews, self.loads, self.tc, slew, load)
        except TableError as error:
            raise DriverError(f"{self.name}: slew {slew:.4g} s, load {load:.4g} F: {error}") from error
        return td, tc

    def tau(self, load: float) -> float:
        return self.rs * (self.cs + load)

    def share(self, time, slew: float, load: float):
        """The share of its change the output has made into a lumped load, at times from the input's threshold crossing."""
        td, tc = self.source(slew, load)
        return response(np.asarray(time, dtype=float) - td, self.tau(load), tc, self.shape)

    def delay_and_slew(self, slew: float, load: float, levels: Levels) -> tuple[float, float]:
        td, tc = self.source(slew, load)
        return delay_and_slew(td, tc, self.tau(load), levels, self.shape)

    def to_record(self) -> dict:
        return {
            "cell": self.cell,
            "related_pin": self.related_pin,
            "pin": self.pin,
            "when": self.when,
            "edge": self.edge,
            "rs": self.rs,
            "cs": self.cs,
            "slews": list(self.slews),
            "loads": list(self.loads),
            "td": [list(row) for row in self.td],
            "tc": [list(row) for row in self.tc],
            "shape": self.shape,
        }

    @classmethod
    def from_record(cls, record: dict) -> "Driver":
        try:
            driver = cls(
                record["cell"], record["related_pin"], record["pin"], record["when"], record["edge"],
                float(record["rs"]), float(record["cs"]),
                tuple(float(x) for x in record["slews"]), tuple(float(x) for x in record["loads"]),
                tuple(tuple(float(x) for x in row) for row in record["td"]),
                tuple(tuple(float(x) for x in row) for row in record["tc"]),
                str(record["shape"]),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise DriverError(f"a driver record that can't be read: {error!r}") from error
        if driver.shape not in shapes.SHAPES:
            raise DriverError(f"{driver.name}: no source shape {driver.shape!r}")
        return driver
