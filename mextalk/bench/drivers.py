"""The fitted drivers against the kit's Liberty tables and against ngspice at unseen points."""

from __future__ import annotations

import statistics
from pathlib import Path

from mextalk import kit as kit_module
from mextalk.bench import BenchError
from mextalk.drivers import stage, validation
from mextalk.drivers.compare import against_kit, kit_arc_for
from mextalk.drivers.model import Driver, DriverError, Levels
from mextalk.liberty.reader import KitLiberty


def run(corner_name: str, folder: Path) -> list[tuple[str, float]]:
    corner = kit_module.corner(corner_name)
    kit_liberty = KitLiberty(kit_module.Kit.from_environment().liberty(corner))
    header = kit_liberty.header
    fitted = stage.read(corner.name)
    if fitted.get("corner", {}).get("name") != corner.name:
        raise BenchError(f"build/drivers/{corner.name}.json is for corner {fitted.get('corner')}")

    errors: list[float] = []
    unseen: list[float] = []
    shapes: list[float] = []
    rejected: list[str] = []
    lines = []
    for entry in fitted["drivers"]:
        try:
            driver = Driver.from_record(entry)
            kit_arc = kit_arc_for(kit_liberty.cell(driver.cell), driver.related_pin, driver.pin, entry["timing_sense"])
            points = entry["unseen"]
            fit_slews = sorted({slew for slew, _ in entry["fit_points"]})
            fit_loads = sorted({load for _, load in entry["fit_points"]})
            validation.refuse_fit_points([point["slew"] for point in points], [point["load"] for point in points], fit_slews, fit_loads, entry["key"])
        except (DriverError, KeyError, TypeError) as error:
            if entry.get("admitted"):
                raise BenchError(f"{entry.get('key')}: {error}") from error
            lines.append(f"{entry.get('key')}: left out and not evaluated: {entry.get('reason')}")
            continue

        found = against_kit(driver, kit_arc, header)
        worst, missed = validation.compare(driver, points, Levels.from_header(header, driver.edge))
        try:
            shape = validation.shape_err_pct(driver, points)
            compared = f"shape worst {shape:.2f} % of VDD"
        except DriverError as error:
            if entry["admitted"]:
                raise BenchError(f"{entry['key']}: {error}") from error
            shape, compared = None, f"shape not compared: {error}"
        median = statistics.median(found.errors_pct) if found.errors_pct else float("nan")
        status = "admitted" if entry["admitted"] else f"left out ({entry['reason']})"
        lines.append(
            f"{entry['key']}: Rs {driver.rs:.0f} ohm, Cs {driver.cs * 1e15:.2f} fF; kit median {median:.2f} % over {len(found.errors_pct)} points; "
            f"unseen worst {worst if worst is not None else float('nan'):.3f} of the bound over {len(points)} points; {compared}; "
            f"{len(found.rejected) + len(missed)} rejected; {status}"
        )
        # left-out drivers still run, but only admitted ones count in the gate
        if entry["admitted"]:
            errors += found.errors_pct
            unseen += [] if worst is None else [worst]
            shapes.append(shape)
            rejected += found.rejected + missed

    (folder / "drivers.txt").write_text("\n".join(lines + rejected) + "\n")
    for line in lines:
        print(f"# {line}")
    if not errors or not unseen or not shapes:
        raise BenchError("no admitted driver gave a delay to compare with the kit and at unseen points")
    return [
        ("kit_median_err_pct", statistics.median(errors)),
        ("unseen_err_over_bound", max(unseen)),
        ("shape_err_pct", max(shapes)),
        ("rejected_cases", float(len(rejected))),
    ]
