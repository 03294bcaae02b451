"""Rs from the holding curve, Cs from the slope of slew against load, then td and tc at every grid point."""

from __future__ import annotations

import numpy as np

from mextalk.drivers import shapes
from mextalk.drivers.model import Driver, DriverError, Levels, fit_source

# Rs comes from the five largest loads at the fastest input slew, where the source is
# nearly a step and the output's slew grows as ln 4 Rs (Cs + CL).
SLOPE_LOADS = 5

# The model's fastest slew, a step into Rs and Cs + CL, must stay this much below every
# measured slew, so that each point has a tc above zero to fit.
SLEW_MARGIN = 1.01


def slope_line(loads, values, count: int = SLOPE_LOADS) -> tuple[float, float]:
    """Slope and intercept of a straight line through the last `count` points."""
    loads = np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(loads) < count or len(values) != len(loads):
        raise DriverError(f"a slope needs {count} loads, and {len(values)} values against {len(loads)} loads were given")
    slope, intercept = np.polyfit(loads[-count:], values[-count:], 1)
    if not slope > 0:
        raise DriverError(f"the slope against load is {slope:.4g}, not positive")
    return float(slope), float(intercept)


def resistance_and_capacitance(loads, slews, levels: Levels) -> tuple[float, float]:
    """Rs and Cs from the measured slews (seconds, by load) at every input slew.

    Rs is the slope at the fastest input slew over ln 4 (for 20-80 % thresholds), and Cs
    the intercept over the slope. Rs is then lowered where a measured slew lies below the
    line, which the real cells' non-exponential edges do by up to 2 % at large loads.
    """
    loads = np.asarray(loads, dtype=float)
    measured = np.asarray(slews, dtype=float) * levels.slew_derate
    slope, intercept = slope_line(loads, measured[0])
    resistance = slope / levels.step_slew
    capacitance = max(intercept / slope, 0.0)
    fastest = levels.step_slew * resistance * (capacitance + loads[np.newaxis, :])
    ratio = float(np.min(measured / fastest))
    return resistance * min(1.0, ratio / SLEW_MARGIN), capacitance


def fit_driver(cell: str, related_pin: str, pin: str, when: str, edge: str, slews, loads, delays, transitions, levels: Levels, holding_resistance: float | None = None, shape: str = shapes.DEFAULT) -> Driver:
    """The driver of one arc, side state and edge from its delay and slew tables, all in SI units.

    Rs is the output's holding resistance at the rail the edge ends on, where one is given. A
    line driven through the slew slope's Rs, about twice as large, trails the cell's own near
    end, and the glitch beside it misses ngspice (doc/drivers.rst). The slew slope's Rs stays
    the ceiling, so that every point keeps a tc.
    """
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    delays = np.asarray(delays, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    grid = (len(slews), len(loads))
    if delays.shape != grid or transitions.shape != grid:
        raise DriverError(f"tables of {delays.shape} and {transitions.shape} on a {grid[0]} by {grid[1]} grid")
    rs, cs = resistance_and_capacitance(loads, transitions, levels)
    if holding_resistance is not None:
        if not holding_resistance > 0:
            raise DriverError(f"{cell} {related_pin}-{pin} {edge}: a holding resistance of {holding_resistance} ohm")
        rs = min(rs, holding_resistance)

    td = np.empty(grid)
    tc = np.empty(grid)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            try:
                td[i, j], tc[i, j] = fit_source(delays[i, j], transitions[i, j], rs * (cs + load), levels, shape)
            except DriverError as error:
                raise DriverError(f"{cell} {related_pin}-{pin} {edge}: slew {slew:.4g} s, load {load:.4g} F: {error}") from error
    return Driver(
        cell, related_pin, pin, when, edge, rs, cs,
        tuple(slews.tolist()), tuple(loads.tolist()),
        tuple(tuple(row) for row in td.tolist()), tuple(tuple(row) for row in tc.tolist()), shape,
    )


def delay_resistance(loads, delays) -> float:
    """The Rs that the slope of delay against load would give a plain RC (slope over ln 2)."""
    slope, _ = slope_line(loads, np.asarray(delays, dtype=float)[0])
    return slope / np.log(2.0)
