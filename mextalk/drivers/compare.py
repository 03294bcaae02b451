"""The fitted drivers' delays against the kit's own Liberty tables."""

from __future__ import annotations

from dataclasses import dataclass, field

from mextalk.drivers.model import Driver, DriverError, Levels


@dataclass
class KitComparison:
    errors_pct: list[float] = field(default_factory=list)
    rejected: list[str] = field(default_factory=list)


def against_kit(driver: Driver, kit_arc, header) -> KitComparison:
    """The driver's delay into a lumped load at every index point of the kit's table for its edge.

    The error is |model - kit| over |kit|, in %; a point the model can't give, or a kit
    entry of zero, is a rejected case.
    """
    levels = Levels.from_header(header, driver.edge)
    table = kit_arc.tables[f"cell_{driver.edge}"]
    found = KitComparison()
    for i, slew in enumerate(kit_arc.index_1):
        for j, load in enumerate(kit_arc.index_2):
            kit_delay = float(table[i][j]) * header.time_scale
            where = f"{driver.name} at slew {slew:g}, load {load:g}"
            if kit_delay == 0.0:
                found.rejected.append(f"{where}: the kit's delay is zero")
                continue
            try:
                delay, _ = driver.delay_and_slew(slew * header.time_scale, load * header.capacitance_scale, levels)
            except DriverError as error:
                found.rejected.append(f"{where}: {error}")
                continue
            found.errors_pct.append(100.0 * abs(delay - kit_delay) / abs(kit_delay))
    return found


def kit_arc_for(kit_cell, related_pin: str, pin: str, timing_sense: str):
    """The kit's timing group of one arc; a non-unate pin may have one group for each sense."""
    matches = [arc for arc in kit_cell.arcs if arc.related_pin == related_pin and arc.pin == pin and arc.timing_sense == timing_sense]
    if len(matches) != 1:
        raise DriverError(f"{kit_cell.name}: the kit has {len(matches)} timing groups for {related_pin} to {pin} as {timing_sense}")
    return matches[0]
