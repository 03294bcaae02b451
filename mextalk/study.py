"""The glitch study: each source shape by each holding chord, on the drivers' figures, the holder ladder and the glitch list."""

from __future__ import annotations

import json
import multiprocessing
import statistics
import tempfile
from pathlib import Path

from mextalk import admission
from mextalk import kit as kit_module
from mextalk.bench import BenchError, glitch, holder
from mextalk.bench.parts import Parts
from mextalk.drivers import figures, shapes
from mextalk.drivers import stage as drivers_stage
from mextalk.drivers.model import DriverError
from mextalk.liberty.reader import KitLiberty
from mextalk.report import commit_name
from mextalk.xtalk.quiet import CHORDS

FOLDER = Path("build/study")


def drivers_figures(record: dict, kit_liberty) -> dict:
    """The drivers bench's figures on one shape's record, and the drivers it leaves out."""
    found = figures.evaluate(record, kit_liberty)
    values = dict(found.values())
    values["left_out"] = sorted(entry["key"] for entry in record["drivers"] if not entry["admitted"])
    return values


def holder_errors() -> dict[str, dict[str, float]]:
    """Each chord's error on the holder ladder, in mV, from one ngspice run in a process of its own."""
    context = multiprocessing.get_context("spawn")
    with tempfile.TemporaryDirectory() as run_dir, context.Pool(1) as pool:
        simulated = pool.apply(holder.simulate, (run_dir,))
    found = {}
    for chord in CHORDS:
        error = holder.model_error(chord, simulated)
        found[chord] = {"receiver_mv": 1e3 * error.receiver, "driver_end_mv": 1e3 * error.driver_end}
    return found | {"ngspice": {"receiver_mv": 1e3 * simulated.receiver, "driver_end_mv": 1e3 * simulated.driver_end}}


def glitch_figures(rows: list[dict], rejected: list[dict], limit: float) -> dict:
    """The worst and median error of each part, the parts that miss, and the bench's own figure, all of the linear form."""
    rows = [{**row, "err_mv": row["linear_err_mv"]} for row in rows if "linear_err_mv" in row]
    by_part: dict[str, list[float]] = {}
    for row in rows:
        for key in row["parts"]:
            by_part.setdefault(key, []).append(row["err_mv"])
    parts = {key: {"worst_mv": max(values), "median_mv": statistics.median(values), "points": len(values)} for key, values in by_part.items()}
    missed = sorted(key for key, entry in parts.items() if entry["worst_mv"] > limit)
    admitted = [row["err_mv"] for row in rows if row["drivers_admitted"] and not set(row["parts"]) & set(missed)]
    return {
        "parts": parts,
        "left_out": missed,
        "peak_err_mv": max(admitted) if admitted else None,
        "worst_mv": max(row["err_mv"] for row in rows) if rows else None,
        "median_mv": statistics.median(row["err_mv"] for row in rows) if rows else None,
        "rejected": len(rejected),
    }


def choose(by_shape: dict[str, dict], holders: dict[str, dict], limits: dict[str, float]) -> tuple[str, str]:
    """The shape with the smallest shape figure of those that hold the kit median and unseen limits, and the chord closer on the holder ladder."""
    holding = [name for name, found in by_shape.items() if found["kit_median_err_pct"] <= limits["kit"] and found["unseen_err_over_bound"] <= limits["unseen"]]
    if not holding:
        raise BenchError("no source shape holds the drivers' kit median and unseen limits")
    shape = min(holding, key=lambda name: by_shape[name]["shape_err_pct"])
    chord = min(holders, key=lambda name: abs(holders[name]["receiver_mv"]))
    return shape, chord


def run(corner_name: str, root: Path = Path("."), folder: Path = FOLDER) -> dict:
    corner = kit_module.corner(corner_name, root)
    kit_liberty = KitLiberty(kit_module.Kit.from_environment().liberty(corner))
    folder = root / folder / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    limits = {"kit": admission.spec_limit(drivers_stage.KIT_FIGURE, root), "unseen": admission.spec_limit(drivers_stage.UNSEEN_FIGURE, root)}
    glitch_limit = admission.spec_limit(glitch.FIGURE, root)
    settings = glitch.read_points(root / glitch.POINTS)

    by_shape, records = {}, {}
    for name in shapes.SHAPES:
        records[name] = drivers_stage.fit(corner.name, root, name, folder / f"drivers_{name}.json")
        try:
            by_shape[name] = drivers_figures(records[name], kit_liberty)
        except DriverError as error:
            raise BenchError(f"the {name} drivers: {error}") from error
        print(f"# {name}: kit median {by_shape[name]['kit_median_err_pct']:.2f} %, unseen {by_shape[name]['unseen_err_over_bound']:.3f}, shape {by_shape[name]['shape_err_pct']:.2f} % of VDD")
    holders = holder_errors()
    for chord in CHORDS:
        print(f"# holder ladder, {chord} chord: receiver {holders[chord]['receiver_mv']:+.1f} mV, driver end {holders[chord]['driver_end_mv']:+.1f} mV")

    combinations = []
    for name in shapes.SHAPES:
        parts = Parts(corner.name, settings.receiver, root, records[name])
        glitch.refuse_grid_points(settings, parts)
        for chord in CHORDS:
            rows, rejected, _ = glitch.evaluate(parts, settings, folder / f"{name}_{chord}", chord, tables=False)
            found = glitch_figures(rows, rejected, glitch_limit)
            combinations.append({"shape": name, "chord": chord} | found)
            print(f"# {name} by {chord}: worst {found['worst_mv']:.2f} mV, median {found['median_mv']:.2f} mV, {len(found['left_out'])} parts past {glitch_limit:g} mV, {found['rejected']} rejected")

    shape, chord = choose(by_shape, {key: value for key, value in holders.items() if key in CHORDS}, limits)
    record = {
        "generator": f"mextalk study --corner {corner.name}",
        "commit": commit_name(root),
        "corner": corner.name,
        "points": len(settings.points),
        "limits": {"drivers_kit_median_pct": limits["kit"], "drivers_unseen_over_bound": limits["unseen"], "glitch_mv": glitch_limit},
        "drivers": by_shape,
        "holder_ladder": holders,
        "combinations": combinations,
        "chosen": {"shape": shape, "chord": chord},
        "in_use": {"shape": shapes.DEFAULT, "chord": glitch.CHORD},
    }
    (folder / "study.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read(corner: str, root: Path = Path(".")) -> dict:
    path = root / FOLDER / corner / "study.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run `mextalk study --corner {corner}` first")
    return json.loads(path.read_text())
