"""Where the stepped glitch still misses: ngspice's own driver ends forced into the model."""

from __future__ import annotations

import argparse
import json
import statistics
import sys
from pathlib import Path

import numpy as np

from mextalk.bench import BenchError
from mextalk.bench import glitch
from mextalk.bench import parts as parts_module
from mextalk.bench.currents import CurrentBoard, measure_drivers, measure_held
from mextalk.bench.parts import Parts, spread
from mextalk.bench.states import switching_inputs
from mextalk.cells import measure
from mextalk.drivers.current import CurrentError, CurrentTable
from mextalk.spice.cache import Cache
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError
from mextalk.xtalk import UnstableModel, stepped
from mextalk.xtalk import glitch as glitch_model
from mextalk.xtalk.pair import Pair
from mextalk.xtalk.pushout import Tabled
from mextalk.xtalk.stepped import Network, Terminal

# The probe list is read from the tree these sources come from, which need not be the tree
# whose build the probe runs against.
PROBES = Path(__file__).resolve().parents[1] / "tests/cases/points/glitch_probe.toml"
FOLDER = Path("build/probe")

# A forced end stands behind FORCING_OHM, so that its node follows the source V + r I, which is
# ngspice's waveform, within the r C of the end's own capacitance: some 10 fs.
FORCING_OHM = 1.0

# A miss under SHARE_FLOOR volts has no share worth quoting.
SHARE_FLOOR = 1e-3

# The aggressor driver end's crossings, as shares of its swing
EDGE_SHARES = (0.2, 0.5, 0.8)

# The secant on the aggressor's capacitance stops within FIT_TOLERANCE volts of ngspice's peak,
# or after FIT_STEPS steps.
FIT_TOLERANCE = 2e-4
FIT_STEPS = 10
SMALLEST_CAPACITANCE = 1e-16

VARIANTS = ("model", "forced_aggressor", "forced_victim", "forced_both", "exact_table", "fitted_elsewhere")


def read_probes(path: Path, fixed: Path = glitch.POINTS) -> glitch.Settings:
    """The probe points, which share no length and no slew with the fixed list."""
    probes = glitch.read_points(path)
    listed = glitch.read_points(fixed)
    lengths = sorted({point.length for point in probes.points} & {point.length for point in listed.points})
    slews = sorted({point.slew for point in probes.points} & {point.slew for point in listed.points})
    if lengths or slews:
        shared = [f"{length:g} um" for length in lengths] + [f"{slew * 1e9:g} ns" for slew in slews]
        raise BenchError(f"{path} shares {', '.join(shared)} with the fixed list {fixed}")
    return probes


def forcing_table(times, wave, start: float, step: float, stop: float, levels, resistance: float = FORCING_OHM) -> CurrentTable:
    """A table whose source V + r I(t, V) is the waveform at every level, on start + k step up to stop.

    The current is linear in V, so the table's linear reading between levels keeps the source
    exact; past the waveform's ends the source holds its end values.
    """
    rows = int(np.ceil((stop - start) / step - 1e-9)) + 1
    axis = start + step * np.arange(rows)
    source = np.interp(axis, np.asarray(times, dtype=float), np.asarray(wave, dtype=float))
    levels = np.asarray(levels, dtype=float)
    return CurrentTable(start, step, levels, (source[:, None] - levels[None, :]) / resistance)


def removed_share(model: float, forced: float, reference: float, floor: float = SHARE_FLOOR) -> float | None:
    """The share of the model's miss against the reference that forcing took away.

    1 means forcing met the reference, 0 that it moved nothing, past 1 that it overshot; a
    miss under the floor gives none.
    """
    miss = model - reference
    if abs(miss) < floor:
        return None
    return (model - forced) / miss


def meeting_capacitance(miss, start: float, tolerance: float = FIT_TOLERANCE, steps: int = FIT_STEPS) -> float | None:
    """The capacitance at which miss(C) comes within the tolerance of zero, by the secant from start and twice start; none if it doesn't."""
    tried = [start, 2.0 * start]
    misses = [miss(value) for value in tried]
    for _ in range(steps):
        if abs(misses[-1]) <= tolerance:
            return tried[-1]
        if misses[-1] == misses[-2]:
            return None
        tried.append(max(tried[-1] - misses[-1] * (tried[-1] - tried[-2]) / (misses[-1] - misses[-2]), SMALLEST_CAPACITANCE))
        misses.append(miss(tried[-1]))
    return tried[-1] if abs(misses[-1]) <= tolerance else None


class ReadThrough(Cache):
    """The probe's own cache, which reads the build's as well: runs already made are taken from it, new runs go to ours alone."""

    def __init__(self, root: Path, shared: Path):
        super().__init__(root)
        self.shared = Cache(shared)

    def get(self, digest: str):
        found = super().get(digest)
        return found if found is not None else self.shared.get(digest)


class DriverEndBoard(glitch.WaveBoard):
    """The wave board, keeping the aggressor's driver end too."""

    measures = "time; both receivers, the victim's driver end and the aggressor's driver end"

    def measure(self, session, run) -> dict:
        results = super().measure(session, run)
        for tag, found in results.items():
            found["aggressor_driver"] = [float(value) for value in session.vector(f"{tag}_a_0")]
        return results


def simulate(parts: Parts, settings: glitch.Settings, cases: list[glitch.Case], folder: Path) -> list[dict | SimulationError]:
    """ngspice's waveforms of every case, in the probe's own cache."""
    board = DriverEndBoard(parts, [(point.aggressor, point.victim) for point in settings.points])
    (folder / "probe.sp").write_text(board.text)
    runs = glitch.slots(cases, board)
    with Workers(board, jobs(), folder / "run" / "waves", Cache(folder / "cache")) as workers:
        measured = workers.run([board.run(batch) for batch in runs])
    found = {}
    for batch, result in zip(runs, measured):
        for case in batch:
            found[id(case)] = result if isinstance(result, SimulationError) else result[board.tags[(case.point.aggressor, case.point.victim)]]
    return [found[id(case)] for case in cases]


def exact_tables(parts: Parts, cases: list[glitch.Case], folder: Path, cache: Cache) -> dict[tuple[str, float], CurrentTable | str]:
    """Each aggressor arc's table measured at its point's own slew, or why it failed; for the diagnosis only."""
    wanted = {(case.switching.fitted.key, case.point.slew): case.switching.fitted for case in cases}
    found: dict[tuple[str, float], CurrentTable | str] = {}
    for cell in sorted({fitted.driver.cell for fitted in wanted.values()}):
        board = CurrentBoard(parts, cell)
        planned = [(key, fitted) for key, fitted in wanted.items() if fitted.driver.cell == cell]
        runs = [board.table_run(switching_inputs(parts, fitted.driver, fitted.driver.edge), slew) for (_, slew), fitted in planned]
        with Workers(board, jobs(), folder / "run" / f"exact_{cell.split('__')[-1]}", cache) as workers:
            results = workers.run(runs)
        for (key, _), result in zip(planned, results):
            if isinstance(result, SimulationError):
                found[key] = f"ngspice failed: {result}"
                continue
            found[key] = CurrentTable(result["start"], result["step"], board.levels, result["current"]).fine()
    return found


def stepped_nodes(parts: Parts, length: float, aggressor: Tabled, victim: Tabled, stop: float) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Every node of the stepped pair as `tabled_glitch` runs it, with either end on any table."""
    pair = Pair(parts.wire, length, aggressor.end(parts.cl), victim.end(parts.cl))
    terminals = [
        Terminal("aggressor_driver", aggressor.table, aggressor.rs, aggressor.before),
        Terminal("victim_driver", victim.table, victim.rs, victim.before),
    ]
    return stepped.run(Network.of_pair(pair), terminals, aggressor.table.start, stop)


def edge_times(times, wave, before: float, after: float) -> list[float | None]:
    """The aggressor driver end's last crossing of each share of its swing, none where it never crosses."""
    found = []
    for share in EDGE_SHARES:
        try:
            found.append(measure.crossing(np.asarray(times), np.asarray(wave), before + share * (after - before), times[0], times[-1], after > before))
        except SimulationError:
            found.append(None)
    return found


def figures(times, nodes: dict, before: float, after: float) -> dict:
    """Receiver and victim driver-end peaks, and the aggressor driver end's crossings."""
    times = np.asarray(times)
    receiver, driver_end = (np.asarray(nodes[name]) for name in ("victim", "victim_driver"))
    return {
        "peak": measure.excursion(times, receiver, float(receiver[0]))[0],
        "driver_end": measure.excursion(times, driver_end, float(driver_end[0]))[0],
        "edge": edge_times(times, nodes["aggressor_driver"], before, after),
    }


def _probe(parts: Parts, item: tuple) -> dict:
    """Every variant of one point, each its figures or the reason it failed."""
    point, aggressor, victim, exact, waves = item
    found: dict[str, dict | str] = {}
    try:
        model = glitch_model.tabled_glitch(parts.wire, point.length, aggressor, victim, parts.cl)
    except UnstableModel as error:
        return {"model": f"rejected: {error}"}
    stop = float(model.times[-1]) + stepped.STEP
    times = waves["time"]
    axis = (aggressor.table.start, aggressor.table.step, max(stop, aggressor.table.end))

    def forced(name: str, tabled: Tabled) -> Tabled:
        table = forcing_table(times, waves[name], *axis, tabled.table.levels)
        return Tabled(table, tabled.capacitance, FORCING_OHM, tabled.before, tabled.after)

    variants = {
        "model": (aggressor, victim),
        "forced_aggressor": (forced("aggressor_driver", aggressor), victim),
        "forced_victim": (aggressor, forced("victim_driver", victim)),
        "forced_both": (forced("aggressor_driver", aggressor), forced("victim_driver", victim)),
    }
    if isinstance(exact, CurrentTable):
        variants["exact_table"] = (Tabled(exact, aggressor.capacitance, aggressor.rs, aggressor.before, aggressor.after), victim)
    else:
        found["exact_table"] = exact
    for name, (left, right) in variants.items():
        try:
            run_times, nodes = stepped_nodes(parts, point.length, left, right, stop)
            found[name] = figures(run_times, nodes, aggressor.before, aggressor.after)
        except (UnstableModel, SimulationError) as error:
            found[name] = f"failed: {error}"
    if isinstance(found["model"], dict) and abs(found["model"]["peak"] - model.peak) > 1e-6:
        raise BenchError(f"{point.label}: the probe's own stepped run gives {found['model']['peak']:.6g} V, the model {model.peak:.6g} V")
    try:
        found["ngspice"] = figures(times, waves, aggressor.before, aggressor.after)
    except SimulationError as error:
        found["ngspice"] = f"failed: {error}"
    return found


def _fit(parts: Parts, item: tuple) -> float | None:
    """The aggressor's capacitance at which its table at the point's own slew meets ngspice's peak."""
    point, aggressor, victim, exact, target = item

    def miss(capacitance: float) -> float:
        tabled = Tabled(exact, capacitance, aggressor.rs, aggressor.before, aggressor.after)
        return glitch_model.tabled_glitch(parts.wire, point.length, tabled, victim, parts.cl).peak - target

    try:
        return meeting_capacitance(miss, aggressor.capacitance)
    except UnstableModel:
        return None


def _with_capacitance(parts: Parts, item: tuple) -> float | str:
    """The peak with the aggressor's table at the point's own slew and a given capacitance."""
    point, aggressor, victim, exact, capacitance = item
    try:
        tabled = Tabled(exact, capacitance, aggressor.rs, aggressor.before, aggressor.after)
        return glitch_model.tabled_glitch(parts.wire, point.length, tabled, victim, parts.cl).peak
    except UnstableModel as error:
        return f"rejected: {error}"


def across_lengths(points: list, fitted: list[float | None]) -> list[float | None]:
    """For each point, the capacitance fitted at the point of another length that is otherwise the same."""
    by_rest: dict[tuple, list[tuple[float, float | None]]] = {}
    for point, value in zip(points, fitted):
        rest = (point.aggressor, point.victim, point.aggressor_edge, point.victim_holds, point.slew, point.arc, point.state)
        by_rest.setdefault(rest, []).append((point.length, value))
    found = []
    for point in points:
        rest = (point.aggressor, point.victim, point.aggressor_edge, point.victim_holds, point.slew, point.arc, point.state)
        others = [value for length, value in by_rest[rest] if length != point.length and value is not None]
        found.append(float(np.mean(others)) if others else None)
    return found


def table_gap(blended: CurrentTable, exact: CurrentTable) -> float:
    """The largest difference in current between two tables over the exact one's rows."""
    rows = blended.resampled(exact.start, len(exact.current))
    return float(np.max(np.abs(rows - exact.current)))


def row(case: glitch.Case, found: dict, gap: float | None, capacitances: tuple[float, float]) -> dict:
    point = case.point
    entry = {
        "point": point.label,
        "aggressor_arc": case.switching.fitted.key,
        "victim_holding": case.state.key,
        "length_um": point.length,
        "slew_ns": point.slew * 1e9,
        "aggressor_capacitance_ff": [1e15 * value for value in capacitances],
        "table_gap_ua": None if gap is None else 1e6 * gap,
    }
    for name, figure in found.items():
        if isinstance(figure, str):
            entry[name] = figure
            continue
        entry[name] = {"peak_mv": 1e3 * figure["peak"]}
        if "edge" in figure:
            entry[name] |= {"driver_end_mv": 1e3 * figure["driver_end"], "edge_ps": [None if when is None else 1e12 * when for when in figure["edge"]]}
    if all(isinstance(found.get(name), dict) for name in ("model", "ngspice")):
        model, reference = found["model"]["peak"], found["ngspice"]["peak"]
        entry["miss_mv"] = 1e3 * (model - reference)
        for name in VARIANTS[1:]:
            if isinstance(found.get(name), dict):
                entry[f"{name}_share"] = removed_share(model, found[name]["peak"], reference)
    return entry


def millivolts(entry: dict, name: str) -> str:
    figure = entry.get(name)
    if figure is None:
        return f"{'-':>8}"
    return f"{figure['peak_mv']:8.1f}" if isinstance(figure, dict) else f"{'failed':>8}"


def femtofarads(value: float | None) -> str:
    return f"{value:6.1f}" if value is not None else f"{'-':>6}"


def share(entry: dict, name: str) -> str:
    value = entry.get(f"{name}_share")
    return f"{value:6.2f}" if value is not None else f"{'-':>6}"


def report(rows: list[dict]) -> None:
    shown = ("model", "forced_aggressor", "forced_victim", "forced_both", "exact_table", "fitted_elsewhere", "ngspice")
    print(f"{'point':<48} {'model':>8} {'agg':>8} {'vic':>8} {'both':>8} {'exact':>8} {'refit':>8} {'ngspice':>8} {'s_agg':>6} {'s_vic':>6} {'c_aft':>6} {'c_fit':>6} {'c_oth':>6}")
    for entry in rows:
        peaks = " ".join(millivolts(entry, name) for name in shown)
        shares = " ".join(share(entry, name) for name in ("forced_aggressor", "forced_victim"))
        capacitances = " ".join(femtofarads(value) for value in (entry["aggressor_capacitance_ff"][1], entry["fitted_capacitance_ff"], entry["elsewhere_capacitance_ff"]))
        print(f"{entry['point']:<48} {peaks} {shares} {capacitances}")
    misses = [abs(entry["miss_mv"]) for entry in rows if "miss_mv" in entry]
    if misses:
        print(f"# model: median {statistics.median(misses):.1f} mV, worst {max(misses):.1f} mV over {len(misses)} points")
    for name in VARIANTS[1:]:
        left = [abs(entry[name]["peak_mv"] - entry["ngspice"]["peak_mv"]) for entry in rows if isinstance(entry.get(name), dict) and isinstance(entry.get("ngspice"), dict)]
        if left:
            print(f"# {name}: median {statistics.median(left):.1f} mV, worst {max(left):.1f} mV over {len(left)} points")


def run(corner_name: str, path: Path, folder: Path) -> list[dict]:
    settings = read_probes(path)
    parts = Parts(corner_name, settings.receiver)
    parts_module.refuse_grid_slews(path, parts, [(point.label, point.slew, {point.aggressor, point.victim}) for point in settings.points])
    folder.mkdir(parents=True, exist_ok=True)
    # the build's cache is read and never written
    cache = ReadThrough(folder / "cache", Cache().root)

    cases, rejected = glitch.plan(parts, settings)
    for reason in rejected:
        print(f"# rejected: {reason['point']}: {reason['reason']}")
    drivers = measure_drivers(parts, [(case.switching.fitted, case.point.slew) for case in cases], folder, cache)
    states = list({case.state.key: (case.point.victim, case.state) for case in cases}.values())
    held = measure_held(parts, states, drivers, folder, cache)
    exact = exact_tables(parts, cases, folder, cache)
    waves = simulate(parts, settings, cases, folder)

    items, kept, failed = [], [], []
    for case, simulated in zip(cases, waves):
        if isinstance(simulated, SimulationError):
            failed.append({"point": case.point.label, "reason": f"ngspice failed: {simulated}"})
            continue
        aggressor, victim = glitch.tabled(parts, case, drivers, held)
        driver = drivers[case.switching.fitted.key]
        table = exact[(case.switching.fitted.key, case.point.slew)]
        items.append((case.point, aggressor, victim, table, {name: np.asarray(values) for name, values in simulated.items()}))
        kept.append(case)
    probed = spread(parts, _probe, items)

    # the capacitance that meets ngspice with the table at the point's own slew, and that of
    # the other length tried in its place
    fitting = [index for index, (item, found) in enumerate(zip(items, probed)) if isinstance(item[3], CurrentTable) and isinstance(found.get("ngspice"), dict)]
    fitted: list[float | None] = [None] * len(items)
    for index, value in zip(fitting, spread(parts, _fit, [(*items[index][:4], probed[index]["ngspice"]["peak"]) for index in fitting])):
        fitted[index] = value
    elsewhere = across_lengths([item[0] for item in items], fitted)
    trying = [index for index in fitting if elsewhere[index] is not None]
    for index, peak in zip(trying, spread(parts, _with_capacitance, [(*items[index][:4], elsewhere[index]) for index in trying])):
        probed[index]["fitted_elsewhere"] = peak if isinstance(peak, str) else {"peak": peak}

    rows = []
    for index, (case, item, found) in enumerate(zip(kept, items, probed)):
        driver = drivers[case.switching.fitted.key]
        table = item[3]
        gap = table_gap(item[1].table, table) if isinstance(table, CurrentTable) else None
        entry = row(case, found, gap, (driver.capacitance_before, driver.capacitance_after))
        entry["fitted_capacitance_ff"] = None if fitted[index] is None else 1e15 * fitted[index]
        entry["elsewhere_capacitance_ff"] = None if elsewhere[index] is None else 1e15 * elsewhere[index]
        rows.append(entry)
    for entry in failed:
        print(f"# failed: {entry['point']}: {entry['reason']}")
    report(rows)
    record = {
        "generator": f"python -m mextalk.probe --corner {corner_name}",
        "points_list": str(path),
        "forcing_ohm": FORCING_OHM,
        "units": "millivolts, picoseconds from the aggressor input's threshold crossing, femtofarads, microamperes",
        "points": rows,
        "rejected": rejected,
        "failed": failed,
    }
    (folder / "probe.json").write_text(json.dumps(record, indent=1) + "\n")
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mextalk.probe", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--points", type=Path, default=PROBES)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args(argv)
    try:
        run(arguments.corner, arguments.points, arguments.folder)
    except (BenchError, CurrentError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
