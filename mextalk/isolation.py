"""The push-out bench's ngspice figures at its worst points, each fixture alone against its full deck."""

from __future__ import annotations

import argparse
import json
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mextalk import admission
from mextalk.bench import BenchError, pushout, read_points_record
from mextalk.bench.parts import Parts
from mextalk.drivers.model import DriverError
from mextalk.kit import KitError
from mextalk.spice.cache import Cache
from mextalk.spice.pool import Point as Run
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError, ngspice_version

CORNER = "tt"
RECORD = Path("build/signoff/mextalk/spec/pushout/tt/pushout.json")
FOLDER = Path("build/isolation")
PICKED = 4

# The point of issue 23, whose push-out missed its bound by 0.008 in a deck it shared with
# other fixtures; it is always taken.
NAMED = ("buf_8 fall / 4 nand3_1 rise / 700 um / 0.2 ns",)

# a neighbour may move a figure by this share of its bound
SHARE = 0.02

FIELDS = ("point", "victim", "aggressor", "victim_edge", "aggressors", "length_um", "slew_ns", "parts", "aggressor_holding", "err_over_bound", "diff_err_over_bound", "ngspice_delay_ps", "ngspice_quiet_ps", "ngspice_pushout_ps")
FIGURES = ("delay", "quiet", "pushout")
RECORDED = {"delay": "ngspice_delay_ps", "quiet": "ngspice_quiet_ps", "pushout": "ngspice_pushout_ps"}
RANKED = ("err_over_bound", "diff_err_over_bound")


def read_record(path: Path) -> dict:
    """The bench's record, refused unless every point gives FIELDS and no point was rejected.

    A rejected point's case still ran in its deck's runs, and its label alone can't rebuild
    it, so a record with rejected points can't give the full decks back.
    """
    data = read_points_record(path, FIELDS, PICKED, "the isolation study")
    if data.get("rejected") != []:
        raise BenchError(f"{path} lists rejected points or none at all, so its decks can't be rebuilt")
    if not isinstance(data.get("blocks"), int) or not isinstance(data.get("receiver"), str):
        raise BenchError(f"{path} gives no block count or receiver")
    return data


def score(entry: dict, name: str) -> float:
    try:
        value = float(entry[name])
    except (TypeError, ValueError) as error:
        raise BenchError(f"point {entry['point']} has no {name}: {error}") from error
    if not math.isfinite(value):
        raise BenchError(f"point {entry['point']} has {name} {value}")
    return value


def picked(points: list[dict], named: tuple[str, ...] = NAMED, count: int = PICKED) -> list[dict]:
    """The named points, then each ranking's worst point not yet taken in turn, delay error first, until `count`.

    A tie keeps the record's order.
    """
    by_label = {entry["point"]: entry for entry in points}
    missing = [label for label in named if label not in by_label]
    if missing:
        raise BenchError(f"the record has no point {', '.join(missing)}")
    rankings = [sorted(points, key=lambda entry, name=name: -score(entry, name)) for name in RANKED]
    taken = [by_label[label] for label in named]
    while len(taken) < min(count, len(points)):
        for ranking in rankings:
            following = next((entry for entry in ranking if all(entry is not other for other in taken)), None)
            if following is not None and len(taken) < count:
                taken.append(following)
    return taken


def case_of(parts: Parts, entry: dict) -> pushout.Case:
    """The record's point resolved by the bench, refused if its arcs or holding state differ from the record's."""
    slew = float(f"{float(entry['slew_ns']):.12g}") * 1e-9
    setting = pushout.Setting(entry["victim"], entry["aggressor"], float(entry["length_um"]), slew)
    point = pushout.Point(setting, entry["victim_edge"], int(entry["aggressors"]))
    if point.label != entry["point"]:
        raise BenchError(f"the record's point {entry['point']} rebuilds as {point.label}")
    case = pushout.resolve(parts, point)
    found, recorded = case.parts + (case.holder.key,), tuple(entry["parts"]) + (entry["aggressor_holding"],)
    if found != recorded:
        raise BenchError(f"{point.label} resolves to {', '.join(found)}, not the record's {', '.join(recorded)}")
    return case


def transient_seconds(session) -> float:
    printed = " ".join(session.command("rusage trantime"))
    found = re.search(r"Transient analysis time = ([0-9.eE+-]+)", printed)
    if found is None:
        raise SimulationError(f"ngspice gave no transient time: {printed}", session.deck, session.log_path)
    return float(found.group(1))


class TimedBoard(pushout.PushoutBoard):
    """The push-out board, its runs timed, each crossing with the time step ngspice took there.

    A `ceiling` in seconds takes the place of the bench's step ceiling in every run.
    """

    measures = "delays, ngspice's transient time, its time points and its step at each crossing"

    def __init__(self, parts: Parts, fixtures: list[pushout.Setting], ceiling: float | None = None):
        super().__init__(parts, fixtures)
        self.ceiling = ceiling

    def run(self, cases: list[pushout.Case], kind: str) -> Run:
        found = super().run(cases, kind)
        if self.ceiling is None:
            return found
        finish = found.analysis.split()[2]
        return Run(found.alters, f"tran {self.ceiling:.6g} {finish} 0 {self.ceiling:.6g}")

    def measure(self, session, run: Run) -> dict:
        found = super().measure(session, run)
        times = session.vector("time")
        for entry in found.values():
            if "delay" in entry:
                at = int(min(max(times.searchsorted(pushout.ORIGIN + entry["delay"]), 1), len(times) - 1))
                entry["step"] = float(times[at] - times[at - 1])
        return {"found": found, "seconds": transient_seconds(session), "time_points": len(times)}


def figures(found: dict[str, dict]) -> dict | str:
    """A point's delay, quiet delay and push-out in seconds from its two runs' entries, or why there are none."""
    for kind in pushout.KINDS:
        if "error" in found[kind]:
            return f"the {kind} run gave no delay: {found[kind]['error']}"
    delay, quiet = found["switching"]["delay"], found["quiet"]["delay"]
    return {"delay": delay, "quiet": quiet, "pushout": delay - quiet}


def moves(reference: dict, found: dict, limits: dict[str, float]) -> dict[str, float]:
    """Each figure's move from the reference over its bound at the reference times the bench's limit."""
    moved = {}
    for figure in FIGURES:
        limit = limits["difference"] if figure == "pushout" else limits["delay"]
        move, bound = pushout.over(found[figure], reference[figure])
        moved[figure] = move / (limit * bound)
    return moved


def holds(moved: dict[str, float]) -> bool:
    return all(value <= SHARE for value in moved.values())


def groups(cases: list[pushout.Case]) -> dict[tuple[float, str, int], list[pushout.Case]]:
    """The cases of each of the bench's runs: one length, victim edge and aggressor count."""
    found: dict[tuple[float, str, int], list[pushout.Case]] = {}
    for case in cases:
        point = case.point
        found.setdefault((point.setting.length, point.victim_edge, point.aggressors), []).append(case)
    return found


def run_board(board: TimedBoard, runs: list[Run], folder: Path, cache: Cache) -> list:
    with Workers(board, 1, folder, cache) as workers:
        return workers.run(runs)


def simulate(parts: Parts, every: list[pushout.Case], chosen: list[pushout.Case], folder: Path, cache: Cache, ceilings: dict[float, float] | None = None) -> dict:
    """Each chosen case's two runs on a board of its own fixture alone, and in the run of its full deck that carries it.

    The decks are the bench's: a board of every setting of a length, and a run of every case
    of one victim edge and aggressor count.
    """
    def ceiling(length: float) -> float | None:
        return None if ceilings is None else ceilings[length]

    planned = []
    for number, setting in enumerate(dict.fromkeys(case.point.setting for case in chosen)):
        listed = [(case, kind) for case in chosen if case.point.setting == setting for kind in pushout.KINDS]
        board = TimedBoard(parts, [setting], ceiling(setting.length))
        planned.append(("alone", listed, board, [board.run([case], kind) for case, kind in listed], folder / "run" / f"alone{number}"))
    by_group = groups(every)
    for length in sorted({case.point.setting.length for case in chosen}):
        board = TimedBoard(parts, list(dict.fromkeys(case.point.setting for case in every if case.point.setting.length == length)), ceiling(length))
        wanted = list(dict.fromkeys((length, case.point.victim_edge, case.point.aggressors) for case in chosen if case.point.setting.length == length))
        listed = [(by_group[key], kind) for key in wanted for kind in pushout.KINDS]
        planned.append(("deck", listed, board, [board.run(cases, kind) for cases, kind in listed], folder / "run" / f"deck_{length:g}um"))

    # the decks, the longest, start first; libngspice loads here once, before the threads ask for its version
    planned.sort(key=lambda job: job[0] != "deck")
    ngspice_version()
    with ThreadPoolExecutor(jobs()) as threads:
        done = list(threads.map(lambda job: run_board(job[2], job[3], job[4], cache), planned))

    found: dict = {"alone": {}, "deck": {}, "seconds": {"alone": 0.0, "deck": 0.0}}
    for (what, listed, board, _, _), results in zip(planned, done):
        for (cases, kind), result in zip(listed, results):
            if isinstance(result, SimulationError):
                raise BenchError(f"ngspice failed on a {what} {kind} run: {result}")
            found["seconds"][what] += result["seconds"]
            for case in cases if what == "deck" else [cases]:
                entry = dict(result["found"].get(board.tags[case.point.setting], {"error": "the victim did not move"}))
                entry["seconds"], entry["time_points"] = result["seconds"], result["time_points"]
                found[what][(case.point, kind)] = entry
    return found


def compare(parts: Parts, data: dict, folder: Path, cache: Cache, every_point: bool = False, ceilings: dict[float, float] | None = None) -> tuple[list[dict], dict]:
    """The picked points' figures, or every point's, alone and in their decks, with their moves over the bound."""
    limits = {key: admission.spec_limit(figure) for key, figure in pushout.FIGURES.items()}
    entries = data["points"] if every_point else picked(data["points"])
    every = [case_of(parts, entry) for entry in data["points"]]
    by_label = {case.point.label: case for case in every}
    chosen = [by_label[entry["point"]] for entry in entries]
    found = simulate(parts, every, chosen, folder, cache, ceilings)
    rows = []
    for entry, case in zip(entries, chosen):
        point = case.point
        alone = {kind: found["alone"][(point, kind)] for kind in pushout.KINDS}
        deck = {kind: found["deck"][(point, kind)] for kind in pushout.KINDS}
        alone_figures, deck_figures = figures(alone), figures(deck)
        if isinstance(alone_figures, str) or isinstance(deck_figures, str):
            raise BenchError(f"{point.label}: {alone_figures if isinstance(alone_figures, str) else deck_figures}")
        row = {"point": point.label, "alone": alone, "deck": deck}
        row["alone_ps"] = {figure: 1e12 * value for figure, value in alone_figures.items()}
        row["deck_ps"] = {figure: 1e12 * value for figure, value in deck_figures.items()}
        row["record_ps"] = {figure: float(entry[field]) for figure, field in RECORDED.items()}
        row["moves"] = moves(deck_figures, alone_figures, limits)
        row["against_record"] = moves({figure: 1e-12 * value for figure, value in row["record_ps"].items()}, deck_figures, limits)
        row["holds"] = holds(row["moves"])
        rows.append(row)
    return rows, found["seconds"]


def table(rows: list[dict], seconds: dict[str, float], every_point: bool) -> list[str]:
    """Each point's figures, or with every point only those that move past SHARE; then the worst moves and the run times."""
    lines = ["point: delay / quiet / push-out alone and in the deck (ps), moves over bound, verdict"]
    for row in rows:
        if every_point and row["holds"]:
            continue
        alone = " / ".join(f"{row['alone_ps'][figure]:.2f}" for figure in FIGURES)
        deck = " / ".join(f"{row['deck_ps'][figure]:.2f}" for figure in FIGURES)
        moved = " / ".join(f"{row['moves'][figure]:.4f}" for figure in FIGURES)
        lines.append(f"  {row['point']}: alone {alone}, deck {deck}, moves {moved}, {'holds' if row['holds'] else f'moves past {SHARE:g}'}")
    for figure in FIGURES:
        top = max(rows, key=lambda row: row["moves"][figure])
        lines.append(f"worst {figure} move: {top['moves'][figure]:.4f} of its bound ({top['point']})")
    rebuilt = max(max(row["against_record"].values()) for row in rows)
    past = sum(not row["holds"] for row in rows)
    lines.append(f"the decks move the record's figures by at most {rebuilt:.4f} of their bounds")
    lines.append(f"{past} of {len(rows)} points move past {SHARE:g}; ngspice transient time alone {seconds['alone']:.0f} s, in the decks {seconds['deck']:.0f} s")
    return lines


def read_ceilings(text: str) -> dict[float, float]:
    """Step ceilings per length, as LENGTH_UM:CEILING_PS pairs separated by commas."""
    try:
        pairs = [item.split(":") for item in text.split(",")]
        found = {float(length): 1e-12 * float(ceiling) for length, ceiling in pairs}
    except ValueError as error:
        raise BenchError(f"ceilings {text!r} are not LENGTH_UM:CEILING_PS pairs: {error}") from error
    if not all(value > 0 for value in found.values()):
        raise BenchError(f"ceilings {text!r} must be above zero")
    return found


def study(record: Path = RECORD, folder: Path = FOLDER, every_point: bool = False, ceilings: dict[float, float] | None = None) -> list[str]:
    data = read_record(record)
    if data["blocks"] != pushout.BLOCKS:
        raise BenchError(f"the record's boards have {data['blocks']} blocks a line, the bench's {pushout.BLOCKS}")

    # a fresh folder and cache, so that no figure or time comes from an earlier run
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    cache = Cache(folder / "cache")
    print(f"# {ngspice_version()}, {jobs()} workers")
    parts = Parts(CORNER, data["receiver"])
    if ceilings is not None:
        lengths = {float(entry["length_um"]) for entry in data["points"]}
        if not lengths <= set(ceilings):
            raise BenchError(f"no ceiling given for {', '.join(f'{length:g} um' for length in sorted(lengths - set(ceilings)))}")
    began = time.perf_counter()
    rows, seconds = compare(parts, data, folder, cache, every_point, ceilings)
    print(f"# runs took {time.perf_counter() - began:.0f} s")
    record_data = {
        "generator": "python -m mextalk.isolation",
        "share": SHARE,
        "record": str(record),
        "ceilings_ps": None if ceilings is None else {f"{length:g}": 1e12 * value for length, value in ceilings.items()},
        "transient_s": seconds,
        "points": rows,
    }
    (folder / "isolation.json").write_text(json.dumps(record_data, indent=1) + "\n")
    return table(rows, seconds, every_point)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mextalk.isolation", description=__doc__)
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--every", action="store_true", help="every point of the record, not the picked four")
    parser.add_argument("--ceilings", help="step ceilings in place of the bench's, as LENGTH_UM:CEILING_PS pairs, e.g. 150:0.85,700:4.8,1500:9.8")
    arguments = parser.parse_args(argv)
    try:
        ceilings = None if arguments.ceilings is None else read_ceilings(arguments.ceilings)
        lines = study(arguments.record, arguments.folder, arguments.every, ceilings)
    except (BenchError, KitError, DriverError, SimulationError) as error:
        print(f"isolation: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
