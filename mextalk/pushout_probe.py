"""Whether the two-stage cells' internal node explains the push-out misses: ngspice with that node recorded, held and forced."""

from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mextalk.bench import BenchError, pushout
from mextalk.bench import parts as parts_module
from mextalk.bench.currents import CurrentBoard, measure_drivers
from mextalk.bench.parts import Parts, spread
from mextalk.cells.stages import NetlistError, classify, split_subcircuit
from mextalk.drivers.current import CurrentError
from mextalk.drivers.model import DriverError
from mextalk.kit import KitError
from mextalk.probe import ReadThrough
from mextalk.spice.cache import Cache
from mextalk.spice.pool import Point as Run
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError, ngspice_version
from mextalk.xtalk.quiet import CHORD

# The probe list is read from the tree these sources come from, which need not be the tree
# whose build the probe runs against.
PROBES = Path(__file__).resolve().parents[1] / "tests/cases/points/pushout_probe.toml"
FOLDER = Path("build/pushout_probe")
ROLES = ("victim", "aggressor")
VARIANTS = ("free", "echo", "replayed")

# A miss under the bench's own floor on its bound has no share worth quoting.
SHARE_FLOOR = pushout.FLOOR

# Playing a node's own free waveform back may move a figure by this share of its bound; more
# would mean that the forcing itself moves the delays that the replay is read from.
ECHO_SHARE = 0.05


def read_probes(path: Path = PROBES, fixed: Path = pushout.POINTS) -> pushout.Settings:
    """The probe points, which share no length and no slew with the fixed list."""
    probes = pushout.read_points(path)
    listed = pushout.read_points(fixed)
    lengths = sorted({setting.length for setting in probes.fixtures} & {setting.length for setting in listed.fixtures})
    slews = sorted({setting.slew for setting in probes.fixtures} & {setting.slew for setting in listed.fixtures})
    if lengths or slews:
        shared = [f"{length:g} um" for length in lengths] + [f"{slew * 1e9:g} ns" for slew in slews]
        raise BenchError(f"{path} shares {', '.join(shared)} with the fixed list {fixed}")
    return probes


def stages(text: str, case: pushout.Case) -> dict[str, str]:
    """The internal net of each role whose arc the netlist makes two-stage."""
    found = {}
    for role, switching in zip(ROLES, (case.victim, case.aggressor)):
        try:
            verdict = classify(text, switching.fitted.key)
        except NetlistError as error:
            raise BenchError(f"{case.point.label}: {error}") from error
        if verdict.two_stage:
            found[role] = verdict.internal
    return found


def held_wave(times, outputs, held_times, levels, held) -> np.ndarray:
    """The internal node that a table assumes: the held run's node at each time, read at the output's own level then.

    `held` has one row per level and one column per held time; before and after the held
    run the node keeps its end values, and the output is read linearly between levels. An
    output beyond the levels has no held value, so it fails.
    """
    times, outputs, levels = (np.asarray(values, dtype=float) for values in (times, outputs, levels))
    held = np.asarray(held, dtype=float)
    if held.shape != (len(levels), len(held_times)):
        raise BenchError(f"a held run of {len(levels)} levels and {len(held_times)} times can't hold {held.shape} values")
    if outputs.min() < levels[0] or outputs.max() > levels[-1]:
        raise BenchError(f"the output reaches {outputs.min():.3g} V to {outputs.max():.3g} V, beyond the held levels {levels[0]:g} V to {levels[-1]:g} V")
    at_times = np.stack([np.interp(times, held_times, row) for row in held])
    column = np.clip(np.searchsorted(levels, outputs, side="right") - 1, 0, len(levels) - 2)
    share = (outputs - levels[column]) / (levels[column + 1] - levels[column])
    index = np.arange(len(times))
    return (1.0 - share) * at_times[column, index] + share * at_times[column + 1, index]


def departure(times, free, held) -> tuple[float, float]:
    """The greatest departure of the free node from the held one, signed, and its time."""
    away = np.asarray(free, dtype=float) - np.asarray(held, dtype=float)
    if len(away) != len(times) or len(away) == 0:
        raise BenchError(f"a free node of {len(away)} samples against {len(times)} times")
    k = int(np.argmax(np.abs(away)))
    return float(away[k]), float(times[k])


def explained(model: float, free: float, replayed: float, floor: float = SHARE_FLOOR) -> float | None:
    """The share of the model's miss that replaying the held node moved ngspice by.

    1 means the replay met the model, 0 that it moved nothing, below 0 that it moved away; a
    miss under the floor gives none.
    """
    miss = model - free
    if abs(miss) < floor:
        return None
    return (replayed - free) / miss


def refuse_echo(label: str, free: dict[str, float], echo: dict[str, float]) -> None:
    """The free run's figures played back through the forced node must come back within ECHO_SHARE of their bounds."""
    for name, value in free.items():
        move, bound = pushout.over(echo[name], value)
        if move > ECHO_SHARE * bound:
            raise BenchError(f"{label}: forced to its own waveform, the {name} moves by {move / bound:.3f} of its bound, past {ECHO_SHARE:g}")


def pwl(name: str, node: str, times, values) -> str:
    """A voltage source that plays the waveform, four points a line."""
    pairs = [f"{time:.15g} {value:.9g}" for time, value in zip(times, values)]
    if len(pairs) < 2 or np.any(np.diff(np.asarray(times, dtype=float)) <= 0):
        raise BenchError(f"{name} needs two or more points at rising times")
    lines = [f"{name} {node} 0 pwl("] + ["+ " + " ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)] + ["+ )"]
    return "\n".join(lines)


def split_instances(lines: list[str], names: list[str], cell: str, node: str, split: str) -> list[str]:
    """The deck's lines with each named instance of the cell made an instance of its split copy, the internal net on `node`."""
    lines = list(lines)
    for name in names:
        matched = [index for index, line in enumerate(lines) if line.split(maxsplit=1)[:1] == [name]]
        if len(matched) != 1 or lines[matched[0]].split()[-1] != cell:
            raise BenchError(f"the deck has no single instance {name} of {cell}")
        lines[matched[0]] = " ".join(lines[matched[0]].split()[:-1] + [node, split])
    return lines


class HeldBoard(CurrentBoard):
    """The current board of one cell, reading its internal node on every holder."""

    measures = "time from the origin and the internal node on every holder"

    def __init__(self, parts: Parts, cell: str, internal: str):
        super().__init__(parts, cell)
        self.internal = internal

    def measure(self, session, run: Run) -> dict:
        values = dict(run.settings)
        time = session.vector("time")
        if abs(time[-1] - values["stop"]) > 1e-6 * values["stop"]:
            raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {values['stop']:.4g} s", session.deck, session.log_path)
        waves = [session.vector(f"x_holder_{index}.{self.internal}") for index in range(len(self.levels))]
        return {"time": (time - values["origin"]).tolist(), "internal": [wave.tolist() for wave in waves]}


class ProbeBoard(pushout.PushoutBoard):
    """One setting's fixture, keeping the driver ends, the victim's receiver and the two-stage cells' internal nodes."""

    measures = "delays; time, both driver ends, the victim receiver and the internal nodes named"

    def __init__(self, parts: Parts, setting: pushout.Setting, internal: dict[str, str]):
        super().__init__(parts, [setting])
        self.internal = internal
        (self.tag,) = self.tags.values()

    def internal_vector(self, role: str) -> str:
        instance = f"x_{self.tag}_victim" if role == "victim" else f"x_{self.tag}_aggressor_1"
        return f"{instance}.{self.internal[role]}"

    def measure(self, session, run: Run) -> dict:
        found = super().measure(session, run).get(self.tag, {"error": "the victim did not move"})
        tag = self.tag
        names = {"time": "time", "victim_end": f"{tag}_v_0", "aggressor_end": f"{tag}_a1_0", "receiver": f"{tag}_v_{self.blocks}"}
        names |= {f"{role}_internal": self.internal_vector(role) for role in self.internal}
        return {"found": found, "waves": {name: session.vector(vector).tolist() for name, vector in names.items()}}


class ForcedBoard(ProbeBoard):
    """The probe board with each two-stage cell split at its internal node and that node on a source playing a waveform.

    Every aggressor cell takes the first aggressor's waveform; the ones whose lines a run
    leaves uncoupled touch no victim.
    """

    def __init__(self, parts: Parts, setting: pushout.Setting, internal: dict[str, str], forced: dict[str, tuple[list[float], list[float]]]):
        super().__init__(parts, setting, internal)
        if set(forced) != set(internal):
            raise BenchError(f"a forced board forces every internal node it names, {', '.join(sorted(internal))}, not {', '.join(sorted(forced))}")
        _, netlist = parts.kit.cell_setup(parts.corner, [setting.victim, setting.aggressor])
        netlist_text = Path(netlist).read_text()
        cells = {"victim": setting.victim, "aggressor": setting.aggressor}
        lines = self.text.rstrip().splitlines()
        if lines[-1].strip() != ".end":
            raise BenchError("the probe board does not end in .end")
        added = []
        for role, net in internal.items():
            try:
                name, split = split_subcircuit(netlist_text, cells[role], net)
            except NetlistError as error:
                raise BenchError(str(error)) from error
            node = f"{self.tag}_{role}_internal"
            names = [f"x_{self.tag}_victim"] if role == "victim" else [f"x_{self.tag}_aggressor_{line}" for line in range(1, pushout.LINES + 1)]
            lines = split_instances(lines, names, cells[role], node, name)
            added += [split.strip(), pwl(f"v_{node}", node, *forced[role])]
        self.text = "\n".join(lines[:-1] + added + [".end"]) + "\n"

    def internal_vector(self, role: str) -> str:
        return f"{self.tag}_{role}_internal"


def run_boards(jobs_list: list[tuple[object, list[Run], Path]], cache: Cache) -> list[list]:
    """Each board's runs on a worker of its own, MEXTALK_JOBS boards at a time."""

    def one(job):
        board, runs, folder = job
        with Workers(board, 1, folder, cache) as workers:
            return workers.run(runs)

    with ThreadPoolExecutor(jobs()) as threads:
        return list(threads.map(one, jobs_list))


def forced_waves(case: pushout.Case, kind: str, internal: dict[str, str], waves: dict, held: dict) -> dict[str, tuple[list[float], list[float]]]:
    """Each two-stage node as its table assumes it, on the free run's times."""
    times = np.asarray(waves["time"]) - pushout.ORIGIN
    forced = {}
    for role in internal:
        levels, held_times, rows = held[(case.point, kind, role)]
        forced[role] = (waves["time"], held_wave(times, waves[f"{role}_end"], held_times, levels, rows).tolist())
    return forced


def modelled(parts: Parts, settings: pushout.Settings, folder: Path, cache: Cache) -> tuple[dict, list[dict]]:
    """The bench's stepped delays at each point, by its own planning, tables and stepping."""
    planned = spread(parts, pushout._plan_point, list(settings.points), (CHORD,))
    rejected = [reason for _, _, reason in planned if reason is not None]
    cases = [case for case, _, reason in planned if reason is None]
    wanted = [(fitted, case.point.setting.slew) for case in cases for fitted in (case.victim.fitted, case.aggressor.fitted)]
    drivers = measure_drivers(parts, wanted, folder, cache)
    stepped = spread(parts, pushout._step_point, [pushout.tabled(parts, case, drivers) for case in cases])
    found = {}
    for case, (figures, reason) in zip(cases, stepped):
        if reason is not None:
            rejected.append(reason)
        else:
            found[case.point] = figures
    return found, rejected


def figures_of(found: dict) -> dict | str:
    """A variant's delay, quiet delay and push-out in seconds, or why there are none."""
    for kind in pushout.KINDS:
        if "error" in found[kind]:
            return f"the {kind} run gave no delay: {found[kind]['error']}"
    delay, quiet = found["switching"]["delay"], found["quiet"]["delay"]
    return {"delay": delay, "quiet": quiet, "pushout": delay - quiet}


def probe(parts: Parts, settings: pushout.Settings, folder: Path, cache: Cache) -> tuple[list[dict], list[dict]]:
    """Every point free, with its two-stage nodes forced back to their own waveform, and forced to the held waveform."""
    _, netlist = parts.kit.cell_setup(parts.corner, list(dict.fromkeys(cell for setting in settings.fixtures for cell in (setting.victim, setting.aggressor))))
    netlist_text = Path(netlist).read_text()
    cases, rejected = [], []
    for point in settings.points:
        try:
            cases.append(pushout.resolve(parts, point))
        except DriverError as error:
            rejected.append({"point": point.label, "reason": str(error)})
    internal = {case.point: stages(netlist_text, case) for case in cases}
    times = {}

    # free runs
    began = time.monotonic()
    boards = {case.point: ProbeBoard(parts, case.point.setting, internal[case.point]) for case in cases}
    done = run_boards([(boards[case.point], [boards[case.point].run([case], kind) for kind in pushout.KINDS], folder / "run" / f"free{number}") for number, case in enumerate(cases)], cache)
    free = {}
    for case, results in zip(cases, done):
        for kind, result in zip(pushout.KINDS, results):
            if isinstance(result, SimulationError):
                raise BenchError(f"ngspice failed on the free {kind} run of {case.point.label}: {result}")
            free[(case.point, kind)] = result
    times["free"] = time.monotonic() - began

    # held runs: each two-stage cell with its output held, its inputs as in the free run
    began = time.monotonic()
    wanted = {}
    for case in cases:
        for role, net in internal[case.point].items():
            cell = case.point.setting.victim if role == "victim" else case.point.setting.aggressor
            inputs = case.victim_inputs if role == "victim" else case.aggressor_inputs
            quiet = inputs if role == "victim" else tuple((pin, before, before) for pin, before, _ in inputs)
            wanted[(cell, net)] = wanted.get((cell, net), []) + [((case.point, "switching", role), inputs, case.point.setting.slew), ((case.point, "quiet", role), quiet, case.point.setting.slew)]
    held_jobs, keys = [], []
    for number, ((cell, net), listed) in enumerate(wanted.items()):
        board = HeldBoard(parts, cell, net)
        runs = [board.table_run(inputs, slew) if any(before != after for _, before, after in inputs) else board.held_run(inputs) for _, inputs, slew in listed]
        held_jobs.append((board, runs, folder / "run" / f"held{number}"))
        keys.append([(key, board.levels) for key, _, _ in listed])
    held = {}
    for listed, results in zip(keys, run_boards(held_jobs, cache)):
        for (key, levels), result in zip(listed, results):
            if isinstance(result, SimulationError):
                raise BenchError(f"ngspice failed on the held run of {key[0].label}: {result}")
            held[key] = (levels, result["time"], result["internal"])
    times["held"] = time.monotonic() - began

    # forced runs: the free waveform played back, and the held waveform in its place
    began = time.monotonic()
    forced_jobs, forced_keys = [], []
    for number, case in enumerate(cases):
        if not internal[case.point]:
            continue
        for kind in pushout.KINDS:
            waves = free[(case.point, kind)]["waves"]
            own = {role: (waves["time"], waves[f"{role}_internal"]) for role in internal[case.point]}
            for variant, forced in (("echo", own), ("replayed", forced_waves(case, kind, internal[case.point], waves, held))):
                board = ForcedBoard(parts, case.point.setting, internal[case.point], forced)
                forced_jobs.append((board, [board.run([case], kind)], folder / "run" / f"{variant}{number}_{kind}"))
                forced_keys.append((case.point, kind, variant))
    forced_found = {}
    for key, (result,) in zip(forced_keys, run_boards(forced_jobs, cache)):
        if isinstance(result, SimulationError):
            raise BenchError(f"ngspice failed on the {key[2]} {key[1]} run of {key[0].label}: {result}")
        forced_found[key] = result
    times["forced"] = time.monotonic() - began

    began = time.monotonic()
    model, model_rejected = modelled(parts, settings, folder, cache)
    times["model"] = time.monotonic() - began
    rejected += model_rejected
    print("# time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in times.items()))

    rows = []
    for case in cases:
        rows.append(row(case, internal[case.point], free, forced_found, held, model.get(case.point)))
    return rows, rejected


def row(case: pushout.Case, internal: dict[str, str], free: dict, forced: dict, held: dict, model: pushout.Modelled | None) -> dict:
    point = case.point
    ps, mv = 1e12, 1e3
    entry = {"point": point.label, "victim_arc": case.victim.fitted.key, "aggressor_arc": case.aggressor.fitted.key, "internal": internal}
    variants = {"free": {kind: free[(point, kind)]["found"] for kind in pushout.KINDS}}
    if internal:
        variants |= {variant: {kind: forced[(point, kind, variant)]["found"] for kind in pushout.KINDS} for variant in VARIANTS[1:]}
    for variant, found in variants.items():
        figures = figures_of(found)
        entry[variant] = figures if isinstance(figures, str) else {name: ps * value for name, value in figures.items()}
    if internal and isinstance(entry["free"], dict):
        if not isinstance(entry["echo"], dict):
            raise BenchError(f"{point.label}: forced to its own waveform, {entry['echo']}")
        refuse_echo(point.label, figures_of(variants["free"]), figures_of(variants["echo"]))

    # each two-stage node's departure from what its table assumes
    for kind in pushout.KINDS:
        waves = free[(point, kind)]["waves"]
        times = np.asarray(waves["time"]) - pushout.ORIGIN
        for role in internal:
            levels, held_times, rows = held[(point, kind, role)]
            assumed = held_wave(times, waves[f"{role}_end"], held_times, levels, rows)
            away, when = departure(times, waves[f"{role}_internal"], assumed)
            entry[f"{role}_{kind}_departure_mv"] = mv * away
            entry[f"{role}_{kind}_departure_ps"] = ps * when

    if model is not None:
        entry["model"] = {"delay": ps * model.switching, "quiet": ps * model.quiet, "pushout": ps * model.pushout}
        if isinstance(entry["free"], dict) and isinstance(entry.get("replayed"), dict):
            for name in ("delay", "pushout"):
                share = explained(entry["model"][name] / ps, entry["free"][name] / ps, entry["replayed"][name] / ps)
                entry[f"{name}_explained"] = share
    return entry


def cell(value, digits: int = 1, width: int = 8) -> str:
    return f"{value:{width}.{digits}f}" if isinstance(value, (int, float)) else f"{'-':>{width}}"


def report(rows: list[dict]) -> list[str]:
    lines = [f"{'point':<48} {'v_int':>7} {'a_int':>7} {'free':>8} {'echo':>8} {'replay':>8} {'model':>8} {'po_free':>8} {'po_rep':>8} {'po_mod':>8} {'d_expl':>6} {'p_expl':>6}"]
    for entry in rows:
        figure = lambda variant, name: entry[variant][name] if isinstance(entry.get(variant), dict) else None
        departures = [entry.get(f"{role}_switching_departure_mv") for role in ROLES]
        lines.append(
            f"{entry['point']:<48} {cell(departures[0], 0, 7)} {cell(departures[1], 0, 7)} "
            f"{cell(figure('free', 'delay'))} {cell(figure('echo', 'delay'))} {cell(figure('replayed', 'delay'))} {cell(figure('model', 'delay'))} "
            f"{cell(figure('free', 'pushout'))} {cell(figure('replayed', 'pushout'))} {cell(figure('model', 'pushout'))} "
            f"{cell(entry.get('delay_explained'), 2, 6)} {cell(entry.get('pushout_explained'), 2, 6)}"
        )
    return lines


def run(corner_name: str, path: Path, folder: Path) -> list[dict]:
    settings = read_probes(path)
    parts = Parts(corner_name, settings.receiver)
    parts_module.refuse_grid_slews(path, parts, [(f"{setting.victim} beside {setting.aggressor}", setting.slew, {setting.victim, setting.aggressor}) for setting in settings.fixtures])
    folder.mkdir(parents=True, exist_ok=True)
    # the build's cache is read and never written
    cache = ReadThrough(folder / "cache", Cache().root)
    print(f"# {ngspice_version()}, {jobs()} workers")
    rows, rejected = probe(parts, settings, folder, cache)
    for entry in rejected:
        print(f"# rejected: {entry['point']}: {entry['reason']}")
    print("\n".join(report(rows)))
    record = {
        "generator": f"python -m mextalk.pushout_probe --corner {corner_name}",
        "points_list": str(path),
        "units": "picoseconds from the victim input's threshold crossing; departures in millivolts",
        "points": rows,
        "rejected": rejected,
    }
    (folder / "pushout_probe.json").write_text(json.dumps(record, indent=1) + "\n")
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mextalk.pushout_probe", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--points", type=Path, default=PROBES)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args(argv)
    try:
        run(arguments.corner, arguments.points, arguments.folder)
    except (BenchError, CurrentError, KitError, DriverError, SimulationError) as error:
        print(f"pushout_probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
