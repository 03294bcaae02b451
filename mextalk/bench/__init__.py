"""Benches that signoff runs: each prints its figures as `name = number`."""

from __future__ import annotations

import importlib
import json
import os
import tomllib
from pathlib import Path

from mextalk import kit as kit_module

BENCHES = {
    "wires": "mextalk.bench.wires",
    "drivers": "mextalk.bench.drivers",
    "ladder": "mextalk.bench.ladder",
    "glitch": "mextalk.bench.glitch",
    "pushout": "mextalk.bench.pushout",
    "paths": "mextalk.bench.paths",
    "underetch": "mextalk.bench.underetch",
    "dcalc": "mextalk.bench.dcalc",
    "handoff": "mextalk.bench.handoff",
}

# Benches with a full run over every arc, beside the fixed list CI takes
FULL = {"glitch"}

# Benches that take a case file of their own in place of the committed one
CASES = {"pushout", "underetch"}


class BenchError(RuntimeError):
    """A bench that could not produce its figures; it exits non-zero, never with a partial list."""


def read_list(path: Path, what: str) -> dict:
    """A bench's fixed list of points or cases, as TOML; a missing or garbled file fails the bench."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the {what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"the {what} {path} can't be read: {error}") from error


def unique_list(data: dict, key: str, path: Path) -> list:
    """A list's entries under `key` of a point list: one or more, none twice."""
    value = data[key]
    if not isinstance(value, list) or not value or len(value) != len({json.dumps(entry, sort_keys=True) for entry in value}):
        raise BenchError(f"{path}: {key} must be a list of one entry or more, none twice")
    return value


def read_points_record(path: Path, fields: tuple[str, ...], least: int, reader: str) -> dict:
    """A bench's JSON record, refused unless it lists `least` points or more and every point gives `fields`."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise BenchError(f"{path} is missing; {reader} reads the bench's record there") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path} is not a JSON record: {error}") from error
    points = data.get("points") if isinstance(data, dict) else None
    if not isinstance(points, list) or len(points) < least:
        raise BenchError(f"{path} holds no list of at least {least} points")
    for number, entry in enumerate(points, 1):
        missing = [field for field in fields if field not in entry] if isinstance(entry, dict) else list(fields)
        if missing:
            raise BenchError(f"{path}: point {number} gives no {', '.join(missing)}")
    return data


def error_pct(model: float, reference: float) -> float:
    """A delay's error in % of the ngspice delay it is held to."""
    if not reference > 0:
        raise BenchError(f"an ngspice delay of {reference:g} can't weigh an error")
    return 100.0 * abs(model - reference) / reference


def worst(rows: list[dict]) -> float | None:
    """The greatest err_pct of the rows that have one, or None where none has."""
    errors = [row["err_pct"] for row in rows if "err_pct" in row]
    return max(errors) if errors else None


def write_record(path: Path, record: dict) -> None:
    """A crosstalk bench's record as JSON, then a line for each rejected point and each part left out or not judged."""
    path.write_text(json.dumps(record, indent=1) + "\n")
    for entry in record["rejected"]:
        print(f"# rejected: {entry['point']}: {entry['reason']}")
    for key, verdict in record["parts"].items():
        if verdict["admitted"] is False:
            print(f"# left out: {key}: {verdict['reason']}")
        elif verdict["admitted"] is None:
            print(f"# not judged: {key}: {verdict['reason']}")


def folder(name: str, corner: str) -> Path:
    """The bench's own run folder: signoff's when signoff runs it, else one under build/."""
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else Path("build/bench") / name / corner
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner_name(given: str | None) -> str:
    """The corner named on the command line, else signoff's, else the first configured one."""
    if given:
        return given
    if os.environ.get("SIGNOFF_CORNER"):
        return os.environ["SIGNOFF_CORNER"]
    known = kit_module.corners()
    if not known:
        raise BenchError("no corner is configured")
    return next(iter(known))


def run(name: str, corner: str, full: bool = False, case: Path | None = None) -> list[tuple[str, float]]:
    if name not in BENCHES:
        raise BenchError(f"no bench {name}; the benches are {', '.join(sorted(BENCHES))}")
    module = importlib.import_module(BENCHES[name])
    if full:
        if name not in FULL:
            raise BenchError(f"the {name} bench has no full run; {', '.join(sorted(FULL))} has")
        return module.run(corner, folder(name, corner), full=True)
    if case is not None:
        if name not in CASES:
            raise BenchError(f"the {name} bench takes no case file; {', '.join(sorted(CASES))} does")
        return module.run(corner, folder(name, corner), case=case)
    return module.run(corner, folder(name, corner))
