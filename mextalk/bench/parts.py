"""What the crosstalk benches read: the wire pair, the fitted drivers, the cells records and the receiver."""

from __future__ import annotations

import itertools
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from mextalk import kit as kit_module
from mextalk.bench import BenchError
from mextalk.cells.stage import read_records
from mextalk.drivers import stage as drivers_stage
from mextalk.drivers.ceff import Effective, RCLoad, effective_capacitance
from mextalk.drivers.model import Driver, DriverError, Levels
from mextalk.drivers.validation import refuse_fit_points
from mextalk.liberty.reader import KitLiberty
from mextalk.spice.pool import jobs
from mextalk.wires import stage as wires_stage
from mextalk.xtalk.line import Wire

# The driver's load for its effective capacitance is the line in this many blocks.
CEFF_BLOCKS = 20


@dataclass(frozen=True)
class Fitted:
    """One driver of the drivers stage, with its key and whether the stage admitted it."""

    driver: Driver
    admitted: bool
    key: str


@dataclass(frozen=True)
class Switching:
    """The arc that switches, with its source read at the line's effective capacitance."""

    fitted: Fitted
    effective: Effective


def fastest(timed: list[tuple[float, object]]):
    """The entry with the least delay."""
    return min(timed, key=lambda entry: entry[0])[1]


def weakest(entries: list[Fitted]) -> Fitted:
    """The holding driver with the largest Rs."""
    return max(entries, key=lambda entry: entry.driver.rs)


class Parts:
    """The wire, the drivers and their admission, the cells records, the receiver and the levels."""

    def __init__(self, corner_name: str, receiver: str, root: Path = Path("."), fitted_record: dict | None = None):
        corner = kit_module.corner(corner_name, root)
        self.root = root
        self.corner = corner
        self.vdd = corner.vdd
        self.kit = kit_module.Kit.from_environment()
        self.header = KitLiberty(self.kit.liberty(corner)).header

        pair = wires_stage.read(root)["pair"]
        if not pair.get("admitted"):
            raise BenchError(f"the met2 pair is left out ({pair.get('reason')}), so no line can be built from it")
        self.wire = Wire(pair["r_per_um"], pair["c_per_um"], pair["cm_per_um"])

        # a study hands in each shape's record in place of the stage's own
        self.fitted_record = fitted_record or drivers_stage.read(corner.name, root)
        if self.fitted_record.get("corner", {}).get("name") != corner.name:
            raise BenchError(f"build/drivers/{corner.name}.json is for corner {self.fitted_record.get('corner')}")
        self.drivers = [Fitted(Driver.from_record(entry), bool(entry["admitted"]), entry["key"]) for entry in self.fitted_record["drivers"]]
        self.shape = self.fitted_record.get("shape")
        if self.shape is None or any(entry.driver.shape != self.shape for entry in self.drivers):
            raise BenchError(f"build/drivers/{corner.name}.json must give one source shape for all its drivers")

        self.records = read_records(corner.name, root)
        self.receiver = receiver
        found = self.records.get(receiver)
        if found is None or len(found["inputs"]) != 1:
            raise BenchError(f"the receiver {receiver} needs a cells record with one input pin")
        (pin,) = found["inputs"].values()
        # the cells record holds pin capacitance in the library's unit
        self.cl = 0.5 * (pin["rise_capacitance"] + pin["fall_capacitance"]) * self.header.capacitance_scale

    def levels(self, edge: str) -> Levels:
        return Levels.from_header(self.header, edge)

    def line_load(self, length: float) -> RCLoad:
        """The driver's load for its effective capacitance: the line with its neighbour held."""
        return RCLoad.line(self.wire.r, self.wire.c + self.wire.cm, length, CEFF_BLOCKS, self.cl)

    def of_cell(self, cell: str, edge: str) -> list[Fitted]:
        found = [entry for entry in self.drivers if entry.driver.cell == cell and entry.driver.edge == edge]
        if not found:
            raise DriverError(f"no driver of {cell} with an output {edge}")
        return found

    def every_arc(self, cell: str, edge: str, slew: float, length: float) -> list[tuple[float, Switching]]:
        """Each arc of the cell for this output edge, with its crossing into the line, in record order."""
        levels = self.levels(edge)
        load = self.line_load(length)
        timed = []
        for entry in self.of_cell(cell, edge):
            effective = effective_capacitance(entry.driver, slew, load, levels)
            # the crossing is counted from the input's own threshold crossing, td included
            timed.append((effective.crossing, Switching(entry, effective)))
        return timed

    def switching(self, cell: str, edge: str, slew: float, length: float) -> Switching:
        """The cell's fastest arc for this output edge."""
        return fastest(self.every_arc(cell, edge, slew, length))

    def holding(self, cell: str, holds: str) -> Fitted:
        """The driver whose edge ends at the held level, in its weakest state."""
        edge = "fall" if holds == "low" else "rise"
        return weakest(self.of_cell(cell, edge))


def refuse_missing_cells(path: Path, roles: dict[str, set[str]], configured: list[str]) -> None:
    """Every cell a list names is configured, and each configured cell takes every role somewhere in it."""
    unknown = set().union(*roles.values()) - set(configured)
    if unknown:
        raise BenchError(f"{path} names cells that are not configured: {', '.join(sorted(unknown))}")
    for role, found in roles.items():
        missing = [cell for cell in configured if cell not in found]
        if missing:
            raise BenchError(f"{path} has no entry with {', '.join(missing)} as the {role}; each configured cell must be both")


def refuse_grid_slews(path: Path, parts: "Parts", entries: list[tuple[str, float, set[str]]]) -> None:
    """No entry's slew may lie on the fit grid of a driver of its cells; each entry is (label, slew, cells)."""
    for label, slew, cells in entries:
        for fitted in parts.drivers:
            if fitted.driver.cell in cells:
                try:
                    refuse_fit_points([slew], [], fitted.driver.slews, [], f"{label} with {fitted.key}")
                except DriverError as error:
                    raise BenchError(f"{path}: {error}") from error


# each planning process's own Parts, set once when it starts
_process_parts: Parts | None = None


def _start(corner: str, receiver: str, root: Path, fitted_record: dict) -> None:
    global _process_parts
    _process_parts = Parts(corner, receiver, root, fitted_record)


def _call(function: Callable, item, extra: tuple):
    return function(_process_parts, item, *extra)


def spread(parts: Parts, function: Callable, items: list, extra: tuple = ()) -> list:
    """function(parts, item, *extra) for every item, in order, over the job count's processes.

    Each process builds its own Parts from the same records, so `function` must be a module's
    own function and its items and results must pickle.
    """
    count = min(jobs(), len(items))
    if count <= 1:
        return [function(parts, item, *extra) for item in items]
    context = multiprocessing.get_context("spawn")
    arguments = (parts.corner.name, parts.receiver, parts.root, parts.fitted_record)
    with ProcessPoolExecutor(count, mp_context=context, initializer=_start, initargs=arguments) as pool:
        return list(pool.map(_call, itertools.repeat(function), items, itertools.repeat(extra), chunksize=4))
