"""Fit points added where the drivers' lookup in log slew and log load misses ngspice."""

from __future__ import annotations

import math

from mextalk import logic
from mextalk.drivers.fit import fit_driver
from mextalk.drivers.model import Driver, DriverError, Levels
from mextalk.drivers.validation import over_bound

# As in the cells stage: points are added until the lookup lies within half of the bar
# (5 % or 2 ps) at every probe, for a fixed number of rounds and points per axis.
TARGET = 0.5
ROUNDS = 3
MOST_INDEX_POINTS = 30
EDGES = ("rise", "fall")


def geometric_midpoints(axis) -> list[float]:
    return [round(math.sqrt(a * b), 9) for a, b in zip(axis[:-1], axis[1:])]


def probes(index_1, index_2) -> list[tuple[float, float]]:
    """The middle, in the logs, of every interval along each grid line: between loads at each
    grid slew and between slews at each grid load."""
    along_loads = [(slew, load) for slew in index_1 for load in geometric_midpoints(index_2)]
    along_slews = [(slew, load) for slew in geometric_midpoints(index_1) for load in index_2]
    return along_loads + along_slews


def fit_plan(plan, header, holding: dict | None = None) -> dict:
    """A driver, or the reason there is none, for each side state and output edge of a plan.

    `holding` gives the holding resistance at the final rail by (side state, edge), where known.
    """
    seconds, farads = header.time_scale, header.capacitance_scale
    slews = [value * seconds for value in plan.index_1]
    loads = [value * farads for value in plan.index_2]
    drivers = {}
    for k, fixture in enumerate(plan.fixtures):
        for edge in EDGES:
            delays = [[plan.measured[(s, c)][k][f"cell_{edge}"] * seconds for c in plan.index_2] for s in plan.index_1]
            transitions = [[plan.measured[(s, c)][k][f"{edge}_transition"] * seconds for c in plan.index_2] for s in plan.index_1]
            try:
                drivers[(k, edge)] = fit_driver(
                    plan.cell, plan.related_pin, plan.output, logic.state_label(fixture.side), edge, slews, loads, delays, transitions,
                    Levels.from_header(header, edge), (holding or {}).get((k, edge)),
                )
            except DriverError as error:
                drivers[(k, edge)] = error
    return drivers


def misses(plan, drivers: dict, header) -> tuple[set[float], set[float]]:
    """The slews and loads to add: the midpoint coordinate of each probe the lookup misses."""
    seconds, farads = header.time_scale, header.capacitance_scale
    middle_slews = set(geometric_midpoints(plan.index_1))
    levels = {edge: Levels.from_header(header, edge) for edge in EDGES}
    new_slews, new_loads = set(), set()
    for slew, load in probes(plan.index_1, plan.index_2):
        measured = plan.measured.get((slew, load))
        if measured is None:
            continue
        for (k, edge), driver in drivers.items():
            if not isinstance(driver, Driver):
                continue
            delay, transition = driver.delay_and_slew(slew * seconds, load * farads, levels[edge])
            figure = max(
                over_bound(delay, measured[k][f"cell_{edge}"] * seconds),
                over_bound(transition, measured[k][f"{edge}_transition"] * seconds),
            )
            if figure > TARGET:
                if slew in middle_slews:
                    new_slews.add(slew)
                else:
                    new_loads.add(load)
    return new_slews, new_loads


def grow(plan, new_slews: set[float], new_loads: set[float]) -> bool:
    """Add the points to the plan's axes, each axis up to its limit; true if either grew."""
    index_1 = sorted(set(plan.index_1) | new_slews)
    index_2 = sorted(set(plan.index_2) | new_loads)
    grown = False
    if new_slews and len(index_1) <= MOST_INDEX_POINTS:
        plan.index_1, grown = index_1, True
    if new_loads and len(index_2) <= MOST_INDEX_POINTS:
        plan.index_2, grown = index_2, True
    return grown
