"""The drivers' figures over a whole record: the kit median, the unseen points and the edge shape."""

from __future__ import annotations

import statistics
from dataclasses import dataclass, field

from mextalk.drivers import validation
from mextalk.drivers.compare import against_kit, kit_arc_for
from mextalk.drivers.model import Driver, DriverError, Levels


@dataclass
class Figures:
    """The admitted drivers' errors pooled, with one line per driver of the record."""

    kit_errors_pct: list[float] = field(default_factory=list)
    unseen: list[float] = field(default_factory=list)
    shapes: list[float] = field(default_factory=list)
    rejected: list[str] = field(default_factory=list)
    lines: list[str] = field(default_factory=list)

    def values(self) -> list[tuple[str, float]]:
        if not self.kit_errors_pct or not self.unseen or not self.shapes:
            raise DriverError("no admitted driver gave a delay to compare with the kit and at unseen points")
        return [
            ("kit_median_err_pct", statistics.median(self.kit_errors_pct)),
            ("unseen_err_over_bound", max(self.unseen)),
            ("shape_err_pct", max(self.shapes)),
            ("rejected_cases", float(len(self.rejected))),
        ]


def evaluate(fitted: dict, kit_liberty) -> Figures:
    """Every driver of a drivers record against the kit and its unseen points; an admitted one that can't be compared fails."""
    header = kit_liberty.header
    found = Figures()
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
                raise DriverError(f"{entry.get('key')}: {error}") from error
            found.lines.append(f"{entry.get('key')}: left out and not evaluated: {entry.get('reason')}")
            continue

        kit = against_kit(driver, kit_arc, header)
        worst, missed = validation.compare(driver, points, Levels.from_header(header, driver.edge))
        try:
            shape = validation.shape_err_pct(driver, points)
            compared = f"shape worst {shape:.2f} % of VDD"
        except DriverError as error:
            if entry["admitted"]:
                raise DriverError(f"{entry['key']}: {error}") from error
            shape, compared = None, f"shape not compared: {error}"
        median = statistics.median(kit.errors_pct) if kit.errors_pct else float("nan")
        status = "admitted" if entry["admitted"] else f"left out ({entry['reason']})"
        found.lines.append(
            f"{entry['key']}: Rs {driver.rs:.0f} ohm, Cs {driver.cs * 1e15:.2f} fF; kit median {median:.2f} % over {len(kit.errors_pct)} points; "
            f"unseen worst {worst if worst is not None else float('nan'):.3f} of the bound over {len(points)} points; {compared}; "
            f"{len(kit.rejected) + len(missed)} rejected; {status}"
        )

        # left-out drivers still run, but only admitted ones count in the gate
        if entry["admitted"]:
            found.kit_errors_pct += kit.errors_pct
            found.unseen += [] if worst is None else [worst]
            found.shapes.append(shape)
            found.rejected += kit.rejected + missed
    return found
