"""Which parts stand in the benches' gates, and which are left out and listed with their error."""

from __future__ import annotations

from pathlib import Path

from mextalk import kit as kit_module


def spec_bounds(figure: str, root: Path = Path(".")) -> tuple[float | None, float | None]:
    """The lower and upper bounds of the one [[spec]] row that holds `figure`."""
    rows = [row for row in kit_module.configuration(root).get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1 or ("min" not in rows[0] and "max" not in rows[0]):
        raise kit_module.KitError(f"{kit_module.CONFIGURATION} needs one [[spec]] row with a bound for {figure}, and has {len(rows)}")
    row = rows[0]
    return (float(row["min"]) if "min" in row else None, float(row["max"]) if "max" in row else None)


def spec_limit(figure: str, root: Path = Path(".")) -> float:
    """The upper bound of the [[spec]] row that holds `figure`."""
    low, high = spec_bounds(figure, root)
    if high is None:
        raise kit_module.KitError(f"the [[spec]] row for {figure} has no max")
    return high


def outside(value: float, bounds: tuple[float | None, float | None]) -> str:
    """Why a value misses its bounds, or nothing; a value on a bound passes."""
    low, high = bounds
    if low is not None and value < low:
        return f"{value:.3g} is under the limit of {low:g}"
    if high is not None and value > high:
        return f"{value:.3g} is over the limit of {high:g}"
    return ""


def left_out(figures: dict[str, float], limit: float) -> dict[str, str]:
    """Each name whose figure is over the limit, with its reason."""
    found = {name: outside(value, (None, limit)) for name, value in figures.items()}
    return {name: reason for name, reason in found.items() if reason}


def worst_by_part(rows: list[tuple[list[str], float]]) -> dict[str, float]:
    """Each part's greatest error over the rows it takes part in."""
    worst: dict[str, float] = {}
    for names, error in rows:
        for name in names:
            worst[name] = max(worst.get(name, error), error)
    return worst
