"""The drivers against ngspice at points the fit never saw: off-grid slews and loads."""

from __future__ import annotations

import tomllib
from pathlib import Path

import numpy as np

from mextalk.cells.measure import SHAPE_LEVELS
from mextalk.drivers.model import Driver, DriverError, Levels

POINTS = Path("tests/cases/points/drivers.toml")

# An unseen point misses where its error is over both 5 % and 2 ps, the bar sign-off holds
# the Liberty's own tables to.
BOUND_PCT = 5.0
BOUND_PS = 2.0


def read_points(path: Path, cells: list[str]) -> tuple[list[float], dict[str, list[float]]]:
    """The list's slews and, for each cell, its loads, in library units."""
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"the point list {path} is missing")
    try:
        listed = tomllib.loads(path.read_text())
        slews = [float(value) for value in listed["slews"]]
        loads = {cell: [float(value) for value in listed["loads"][cell]] for cell in cells}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DriverError(f"the point list {path} can't be read: {error!r}") from error
    if not slews or any(not values for values in loads.values()):
        raise DriverError(f"the point list {path} has a cell with no load, or no slew")
    return slews, loads


def _on_axis(value: float, axis) -> bool:
    return any(abs(value - point) <= 1e-9 * abs(point) for point in axis)


def refuse_fit_points(slews, loads, fit_slews, fit_loads, where: str) -> None:
    """A validation point must share neither its slew nor its load with the fit grid."""
    seen = [f"slew {value:g}" for value in slews if _on_axis(value, fit_slews)]
    seen += [f"load {value:g}" for value in loads if _on_axis(value, fit_loads)]
    if seen:
        raise DriverError(f"{where}: validation points on the fit grid: {', '.join(seen)}")


def over_bound(model: float, simulated: float) -> float:
    """The error, in seconds, as a share of the larger of 5 % of ngspice and 2 ps."""
    bound = max(BOUND_PCT / 100.0 * abs(simulated), BOUND_PS * 1e-12)
    return abs(model - simulated) / bound


def compare(driver: Driver, points: list[dict], levels: Levels) -> tuple[float | None, list[str]]:
    """The worst error over the bound at the driver's unseen points (SI units), and its rejected cases."""
    worst = None
    rejected = []
    for point in points:
        where = f"{driver.name} at slew {point['slew']:.4g} s, load {point['load']:.4g} F"
        if "error" in point:
            rejected.append(f"{where}: {point['error']}")
            continue
        try:
            delay, slew = driver.delay_and_slew(point["slew"], point["load"], levels)
        except DriverError as error:
            rejected.append(f"{where}: {error}")
            continue
        figure = max(over_bound(delay, point["delay"]), over_bound(slew, point["transition"]))
        worst = figure if worst is None else max(worst, figure)
    return worst, rejected


def point_shape_err_pct(driver: Driver, point: dict) -> float:
    """The largest gap between the driver's edge and ngspice's at one unseen point (SI units), in % of VDD.

    At each time ngspice's output crosses a share of its change, the gap is the model's
    share then less that share.
    """
    where = f"{driver.name} at slew {point['slew']:.4g} s, load {point['load']:.4g} F"
    if "shape" not in point:
        reason = f": {point['error']}" if "error" in point else ""
        raise DriverError(f"{where}: ngspice gave no shape crossings{reason}")
    try:
        times = np.array(point["shape"], dtype=float)
    except (TypeError, ValueError) as error:
        raise DriverError(f"{where}: shape crossings that can't be read: {error!r}") from error
    if times.shape != (len(SHAPE_LEVELS),):
        raise DriverError(f"{where}: {times.size} shape crossings, not {len(SHAPE_LEVELS)}")
    if not np.all(np.isfinite(times)):
        raise DriverError(f"{where}: shape crossings that are not finite")
    gap = np.abs(driver.share(times, point["slew"], point["load"]) - np.array(SHAPE_LEVELS))
    if not np.all(np.isfinite(gap)):
        raise DriverError(f"{where}: the model's share is not finite at ngspice's crossings")
    return 100.0 * float(np.max(gap))


def shape_err_pct(driver: Driver, points: list[dict]) -> float:
    """The driver's shape figure: the worst of its unseen points, in % of VDD."""
    if not points:
        raise DriverError(f"{driver.name}: no unseen point to compare the shape at")
    return max(point_shape_err_pct(driver, point) for point in points)
