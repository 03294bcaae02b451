"""Input states of the kit's cells: the input that switches an arc, the ones that hold, and the holding curves."""

from __future__ import annotations

from dataclasses import dataclass

from mextalk import logic
from mextalk.bench.parts import Parts
from mextalk.drivers import stage as drivers_stage
from mextalk.drivers.model import Driver, DriverError
from mextalk.xtalk.quiet import HoldingCurve


@dataclass(frozen=True)
class Holder:
    """One input state that holds a cell's output, with its I-V curve."""

    key: str
    when: str
    curve: HoldingCurve
    rail_resistance: float


def holding_states(parts: Parts, cell: str, holds: str) -> list[Holder]:
    """Every input state that holds the cell's one output at the level, from the cells record."""
    record = parts.records[cell]
    if len(record["outputs"]) != 1:
        raise DriverError(f"{cell} has {len(record['outputs'])} outputs; the crosstalk benches take cells with one")
    (output,) = record["outputs"]
    entry = record["holding"].get(output, {}).get(holds)
    if not entry or not entry["states"]:
        raise DriverError(f"the cells record of {cell} has no holding curve of {output} {holds}")
    rail = 0.0 if holds == "low" else parts.vdd
    corner = parts.corner.name
    return [
        Holder(drivers_stage.holder_key(cell, output, holds, state["when"], corner), state["when"], HoldingCurve(entry["voltage"], state["current"], rail), state["rail_resistance"])
        for state in entry["states"]
    ]


def input_levels(parts: Parts, cell: str, state: dict[str, int], pin: str | None, output_level: int) -> tuple[dict[str, int], int | None]:
    """The side inputs and, for a switching pin, the level it ends at for the output to reach output_level."""
    record = parts.records[cell]
    (function_text,) = record["outputs"].values()
    function = logic.parse_function(function_text)
    inputs = list(record["inputs"])
    if pin is None:
        if set(state) != set(inputs) or function.evaluate(state) != output_level:
            raise DriverError(f"{cell} in state {logic.state_label(state)} does not hold its output at {output_level}")
        return state, None
    ends = [level for level in (0, 1) if function.evaluate({**state, pin: level}) == output_level and function.evaluate({**state, pin: 1 - level}) != output_level]
    if set(state) | {pin} != set(inputs) or len(ends) != 1:
        raise DriverError(f"{cell} {pin} with {logic.state_label(state) or 'no side input'} does not switch its output to {output_level}")
    return state, ends[0]


def switching_inputs(parts: Parts, driver: Driver, edge: str) -> tuple[tuple[str, float, float], ...]:
    """Each input of the driver's arc as (pin, before, after) in volts, for its output to make `edge`."""
    side, ends_at = input_levels(parts, driver.cell, logic.state_from_label(driver.when), driver.related_pin, 1 if edge == "rise" else 0)
    inputs = [(pin, held * parts.vdd, held * parts.vdd) for pin, held in side.items()]
    inputs.append((driver.related_pin, (1 - ends_at) * parts.vdd, ends_at * parts.vdd))
    return tuple(inputs)
