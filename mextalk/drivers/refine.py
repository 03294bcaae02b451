"""The drivers' lookup in log slew and log load against ngspice between grid points."""

from __future__ import annotations

from mextalk import logic
from mextalk.cells.grid import probe_points
from mextalk.drivers import shapes
from mextalk.drivers.fit import fit_driver
from mextalk.drivers.model import Driver, DriverError, Levels
from mextalk.drivers.validation import over_bound

# As for the Liberty's lookup: a probe misses where the driver lies further than half of the
# bar (5 % or 2 ps) from ngspice.
TARGET = 0.5
EDGES = ("rise", "fall")


def holding_resistances(plan, holding: dict, inputs: list[str]) -> dict[tuple[int, str], float]:
    """The rail resistance of the state each side state and edge ends in.

    `holding` is the cells record's holding entry of the cell, by output and level.
    """
    found = {}
    for k, fixture in enumerate(plan.fixtures):
        for edge in EDGES:
            rises = edge == "rise"
            related = 1 if rises == (fixture.sense == "positive_unate") else 0
            state = {**fixture.side, plan.related_pin: related}
            when = logic.state_label({pin: state[pin] for pin in inputs if pin in state})
            level = "high" if rises else "low"
            states = [entry for entry in holding.get(plan.output, {}).get(level, {}).get("states", []) if entry["when"] == when]
            if len(states) != 1:
                raise DriverError(f"{plan.cell}: the cells record has {len(states)} holding states of {plan.output} {level} when {when}")
            found[(k, edge)] = states[0]["rail_resistance"]
    return found


def fit_plan(plan, header, holding: dict | None = None, shape: str = shapes.DEFAULT) -> dict:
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
                    Levels.from_header(header, edge), (holding or {}).get((k, edge)), shape,
                )
            except DriverError as error:
                drivers[(k, edge)] = error
    return drivers


def misses(plan, drivers: dict, header) -> list[tuple[float, float]]:
    """The probes, in the middle of each grid cell, where a driver's delay or slew misses ngspice, worst first."""
    seconds, farads = header.time_scale, header.capacitance_scale
    levels = {edge: Levels.from_header(header, edge) for edge in EDGES}
    found = []
    for slew, load in probe_points(plan.index_1, plan.index_2):
        measured = plan.measured[(slew, load)]
        worst = 0.0
        for (k, edge), driver in drivers.items():
            if not isinstance(driver, Driver):
                continue
            delay, transition = driver.delay_and_slew(slew * seconds, load * farads, levels[edge])
            worst = max(
                worst,
                over_bound(delay, measured[k][f"cell_{edge}"] * seconds),
                over_bound(transition, measured[k][f"{edge}_transition"] * seconds),
            )
        if worst > TARGET:
            found.append((worst, (slew, load)))
    return [centre for _, centre in sorted(found, key=lambda entry: -entry[0])]
