"""The fitted drivers against the kit's Liberty tables and against ngspice at unseen points."""

from __future__ import annotations

from pathlib import Path

from mextalk import kit as kit_module
from mextalk.bench import BenchError
from mextalk.drivers import figures, stage
from mextalk.drivers.model import DriverError
from mextalk.liberty.reader import KitLiberty


def run(corner_name: str, folder: Path) -> list[tuple[str, float]]:
    corner = kit_module.corner(corner_name)
    kit_liberty = KitLiberty(kit_module.Kit.from_environment().liberty(corner))
    fitted = stage.read(corner.name)
    if fitted.get("corner", {}).get("name") != corner.name:
        raise BenchError(f"build/drivers/{corner.name}.json is for corner {fitted.get('corner')}")
    try:
        found = figures.evaluate(fitted, kit_liberty)
    except DriverError as error:
        raise BenchError(str(error)) from error

    (folder / "drivers.txt").write_text("\n".join(found.lines + found.rejected) + "\n")
    for line in found.lines:
        print(f"# {line}")
    try:
        return found.values()
    except DriverError as error:
        raise BenchError(str(error)) from error
