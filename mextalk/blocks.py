"""The benches' ngspice figures on ladders of fewer blocks, at each bench's eight worst points."""

from __future__ import annotations

import functools
import json
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from mextalk import admission
from mextalk.bench import BenchError, glitch, pushout, read_points_record
from mextalk.bench.pairs import Point as PairPoint
from mextalk.bench.parts import Parts
from mextalk.drivers.model import DriverError
from mextalk.kit import KitError
from mextalk.spice.cache import Cache
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError, ngspice_version

CORNER = "tt"
RECORDS = Path("build/signoff/mextalk/spec")
FOLDER = Path("build/blocks")
COUNTS = (100, 50, 40, 25, 20)
WORST = 8

# a ladder of fewer blocks may move a figure by this share of the figure's bound
SHARE = 0.05

GLITCH_FIELDS = ("point", "aggressor", "victim", "aggressor_edge", "victim_holds", "length_um", "slew_ns", "aggressor_arc", "victim_holding", "err_mv")
PUSHOUT_FIELDS = ("point", "victim", "aggressor", "victim_edge", "aggressors", "length_um", "slew_ns", "parts", "aggressor_holding", "err_over_bound", "diff_err_over_bound")
GLITCH_RECORDED = {"peak": ("ngspice_peak_mv", 1e-3), "t_peak": ("ngspice_t_peak_ps", 1e-12)}
PUSHOUT_RECORDED = {"delay": ("ngspice_delay_ps", 1e-12), "pushout": ("ngspice_pushout_ps", 1e-12)}


def read_record(path: Path, fields: tuple[str, ...]) -> dict:
    """A bench's record, refused unless every point gives `fields` and the record gives its block count."""
    data = read_points_record(path, fields, WORST, "the block study")
    if not isinstance(data.get("blocks"), int):
        raise BenchError(f"{path} gives no block count")
    return data


def glitch_score(entry: dict) -> float:
    return float(entry["err_mv"])


def pushout_score(entry: dict) -> float:
    return max(float(entry["err_over_bound"]), float(entry["diff_err_over_bound"]))


def worst(points: list[dict], score: Callable[[dict], float]) -> list[dict]:
    """The WORST points by `score`, worst first; a tie keeps the record's order."""
    scored = []
    for number, entry in enumerate(points):
        try:
            value = score(entry)
        except (TypeError, ValueError) as error:
            raise BenchError(f"point {entry.get('point', number + 1)} has no score: {error}") from error
        if not math.isfinite(value):
            raise BenchError(f"point {entry.get('point', number + 1)} scores {value}")
        scored.append((-value, number, entry))
    return [entry for _, _, entry in sorted(scored, key=lambda item: item[:2])[:WORST]]


def slew_seconds(slew_ns) -> float:
    # The record's slews went through a product with 1e9; rounding to 12 digits gives back
    # the bench's own value in seconds, to the last bit.
    return float(f"{float(slew_ns):.12g}") * 1e-9


def refuse_other_parts(entry: dict, label: str, found: tuple, recorded: tuple) -> None:
    if label != entry["point"]:
        raise BenchError(f"the record's point {entry['point']} rebuilds as {label}")
    if tuple(found) != tuple(recorded):
        raise BenchError(f"{label} resolves to {', '.join(found)}, not the record's {', '.join(recorded)}")


def glitch_case(parts: Parts, entry: dict) -> glitch.Case:
    point = PairPoint(entry["aggressor"], entry["victim"], entry["aggressor_edge"], entry["victim_holds"], float(entry["length_um"]), slew_seconds(entry["slew_ns"]))
    (case,) = glitch.resolve(parts, point)
    refuse_other_parts(entry, point.label, case.parts, (entry["aggressor_arc"], entry["victim_holding"]))
    return case


def pushout_case(parts: Parts, entry: dict) -> pushout.Case:
    """The record's point again; a part point names its arcs, which the record keys with their corner."""
    arcs = [key.rsplit("/", 1)[0] for key in (entry["victim_arc"], entry["aggressor_arc"])] if entry.get("named") else [None, None]
    setting = pushout.Setting(entry["victim"], entry["aggressor"], float(entry["length_um"]), slew_seconds(entry["slew_ns"]), *arcs)
    point = pushout.Point(setting, entry["victim_edge"], int(entry["aggressors"]))
    case = pushout.resolve(parts, point)
    refuse_other_parts(entry, point.label, case.parts + (case.holder.key,), tuple(entry["parts"]) + (entry["aggressor_holding"],))
    return case


def refuse_other_blocks(text: str, blocks: int) -> None:
    """Every ladder of the deck runs from block 1 to `blocks`, and every receiver sits on a ladder's last node."""
    numbers: dict[str, list[int]] = {}
    for line, number in re.findall(r"^r_(\w+)_(\d+) ", text, re.M):
        numbers.setdefault(line, []).append(int(number))
    if not numbers:
        raise BenchError("the deck holds no ladder")
    for line, found in numbers.items():
        if sorted(found) != list(range(1, blocks + 1)):
            raise BenchError(f"ladder {line} has {len(found)} blocks, not {blocks}")
    for name, nodes in re.findall(r"^(x_\w*receiver\w*) (.*)$", text, re.M):
        ends = [int(number) for line, number in re.findall(r"(\w+)_(\d+)\b", nodes) if line in numbers]
        if ends != [blocks]:
            raise BenchError(f"{name} sits on ladder node {ends}, not the last, {blocks}")


def transient_seconds(session) -> float:
    printed = " ".join(session.command("rusage trantime"))
    found = re.search(r"Transient analysis time = ([0-9.eE+-]+)", printed)
    if found is None:
        raise SimulationError(f"ngspice gave no transient time: {printed}", session.deck, session.log_path)
    return float(found.group(1))


class GlitchBlocks(glitch.GlitchBoard):
    """The glitch board of one point's pair, on ladders of `blocks` blocks."""

    def __init__(self, parts: Parts, case: glitch.Case, blocks: int):
        super().__init__(parts, [(case.point.aggressor, case.point.victim)], blocks)
        refuse_other_blocks(self.text, blocks)

    def measure(self, session, run) -> dict:
        return {"found": super().measure(session, run), "seconds": transient_seconds(session)}


class PushoutBlocks(pushout.PushoutBoard):
    """The push-out board of one point's setting, on ladders of `blocks` blocks."""

    def __init__(self, parts: Parts, case: pushout.Case, blocks: int):
        super().__init__(parts, [case.point.setting], blocks)
        refuse_other_blocks(self.text, blocks)

    def measure(self, session, run) -> dict:
        return {"found": super().measure(session, run), "seconds": transient_seconds(session)}


def glitch_runs(board: GlitchBlocks, case: glitch.Case) -> list:
    return [board.run([case])]


def pushout_runs(board: PushoutBlocks, case: pushout.Case) -> list:
    return [board.run([case], kind) for kind in pushout.KINDS]


def glitch_figures(board: GlitchBlocks, case: glitch.Case, results: list) -> dict | str:
    """The receiver's peak and its time, in volts and seconds, or why there are none."""
    (result,) = results
    if isinstance(result, SimulationError):
        return f"ngspice failed: {result}"
    receiver = result["found"][board.tags[(case.point.aggressor, case.point.victim)]]["receiver"]
    return {"peak": receiver["peak"], "t_peak": receiver["t_peak"]}


def pushout_figures(board: PushoutBlocks, case: pushout.Case, results: list) -> dict | str:
    """The switching delay and the push-out, in seconds, or why there are none."""
    delays = {}
    for kind, result in zip(pushout.KINDS, results):
        if isinstance(result, SimulationError):
            return f"the {kind} run failed: {result}"
        entry = result["found"].get(board.tags[case.point.setting], {"error": "the victim did not move"})
        if "error" in entry:
            return f"the {kind} run gave no delay: {entry['error']}"
        delays[kind] = entry["delay"]
    return {"delay": delays["switching"], "pushout": delays["switching"] - delays["quiet"]}


def glitch_moves(reference: dict, found: dict, limit: float) -> dict:
    """The peak's move over the glitch limit (volts), and the move of its time in ps."""
    return {"peak": abs(found["peak"] - reference["peak"]) / limit, "t_peak_ps": 1e12 * abs(found["t_peak"] - reference["t_peak"])}


def pushout_moves(reference: dict, found: dict, limits: dict[str, float]) -> dict:
    """The delay's and the push-out's moves, each over its limit times its bound at the reference."""
    moves = {}
    for figure, limit in (("delay", limits["delay"]), ("pushout", limits["difference"])):
        move, bound = pushout.over(found[figure], reference[figure])
        moves[figure] = move / (limit * bound)
    return moves


def holds(moves: dict, judged: tuple[str, ...]) -> bool:
    return all(moves[name] <= SHARE for name in judged)


@dataclass(frozen=True)
class Bench:
    """What the study needs of one bench: its record's fields, its worst-point score, its board and its figures."""

    name: str
    fields: tuple[str, ...]
    recorded: dict[str, tuple[str, float]]
    score: Callable[[dict], float]
    case: Callable
    board: type
    runs: Callable
    figures: Callable
    moves: Callable[[dict, dict], dict]
    judged: tuple[str, ...]


def run_set(workers: Workers, runs: list) -> tuple[list, float]:
    start = time.perf_counter()
    with workers:
        results = workers.run(runs)
    return results, time.perf_counter() - start


def sweep(bench: Bench, cases: list, parts: Parts, folder: Path, cache: Cache) -> list[dict]:
    """Each block count in turn on every case, until a count moves a judged figure past SHARE or a run fails."""
    reference = None
    rows = []
    for blocks in COUNTS:
        boards = [bench.board(parts, case, blocks) for case in cases]
        runs = [bench.runs(board, case) for board, case in zip(boards, cases)]
        pools = [Workers(board, 1, folder / "run" / bench.name / str(blocks) / f"point{number}", cache) for number, board in enumerate(boards)]
        start = time.perf_counter()
        with ThreadPoolExecutor(jobs()) as threads:
            done = list(threads.map(run_set, pools, runs))
        print(f"# {bench.name}, {blocks} blocks: {sum(map(len, runs))} runs in {len(runs)} sets took {time.perf_counter() - start:.1f} s")

        # figures, and their moves from the reference
        points = []
        for case, board, (results, wall) in zip(cases, boards, done):
            found = bench.figures(board, case, results)
            ngspice = [result["seconds"] for result in results if not isinstance(result, SimulationError)]
            entry = {"point": case.point.label, "set_s": wall, "runs": len(results), "ngspice_s": ngspice}
            if isinstance(found, str):
                entry["failed"] = found
            else:
                entry["figures"] = found
                if reference is not None:
                    entry["moves"] = bench.moves(reference[case.point.label], found)
            points.append(entry)
            times = ", ".join(f"{value:.2f}" for value in ngspice)
            print(f"#   {case.point.label}: set {wall:.1f} s, ngspice {times} s" + (f"; FAILED: {found}" if isinstance(found, str) else ""))

        # the count's verdict
        failed = [entry for entry in points if "failed" in entry]
        if reference is None:
            if failed:
                raise BenchError(f"{bench.name}: the reference run at {blocks} blocks failed on {failed[0]['point']}: {failed[0]['failed']}")
            reference = {entry["point"]: entry["figures"] for entry in points}
        moved = [entry for entry in points if "moves" in entry]
        row = {
            "blocks": blocks,
            "points": points,
            "ngspice_s_per_run": sum(sum(entry["ngspice_s"]) for entry in points) / max(1, sum(len(entry["ngspice_s"]) for entry in points)),
            "failed": [entry["point"] for entry in failed],
        }
        if moved:
            row["worst"] = {figure: max(entry["moves"][figure] for entry in moved) for figure in moved[0]["moves"]}
            row["worst_point"] = {figure: max(moved, key=lambda entry: entry["moves"][figure])["point"] for figure in moved[0]["moves"]}
        row["holds"] = not failed and all(holds(entry["moves"], bench.judged) for entry in moved)
        rows.append(row)
        if not row["holds"]:
            break
    return rows


def chosen(rows: list[dict]) -> int:
    """The fewest blocks of the counts that held, the reference among them."""
    return min(row["blocks"] for row in rows if row["holds"])


def table(name: str, rows: list[dict], figures: tuple[str, ...]) -> list[str]:
    lines = [f"{name}: blocks, ngspice s per run, " + ", ".join(f"worst {figure} move" for figure in figures) + ", verdict"]
    for row in rows:
        if row["blocks"] == COUNTS[0]:
            moves, verdict = ["reference"] * len(figures), "reference"
        else:
            moves = [f"{row['worst'][figure]:.4f} ({row['worst_point'][figure]})" if "worst" in row else "none" for figure in figures]
            verdict = "holds" if row["holds"] else ("failed runs: " + "; ".join(row["failed"]) if row["failed"] else f"moves past {SHARE:g}")
        lines.append(f"  {row['blocks']:>3}  {row['ngspice_s_per_run']:.2f}  " + "  ".join(moves) + f"  {verdict}")
    return lines


def recorded(entry: dict, fields: dict[str, tuple[str, float]]) -> dict:
    """The record's own ngspice figures at a point, in volts and seconds."""
    return {figure: scale * float(entry[field]) for figure, (field, scale) in fields.items()}


def study() -> list[str]:
    """Both benches' sweeps, their tables and recommendations, and the record in FOLDER."""
    glitch_limit = 1e-3 * admission.spec_limit(glitch.FIGURE)
    pushout_limits = {name: admission.spec_limit(figure) for name, figure in pushout.FIGURES.items()}
    benches = [
        Bench("glitch", GLITCH_FIELDS, GLITCH_RECORDED, glitch_score, glitch_case, GlitchBlocks, glitch_runs, glitch_figures, functools.partial(glitch_moves, limit=glitch_limit), ("peak",)),
        Bench("pushout", PUSHOUT_FIELDS, PUSHOUT_RECORDED, pushout_score, pushout_case, PushoutBlocks, pushout_runs, pushout_figures, functools.partial(pushout_moves, limits=pushout_limits), ("delay", "pushout")),
    ]

    # a fresh folder and cache, so that no figure or time comes from an earlier run
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    cache = Cache(FOLDER / "cache")

    # libngspice loads here once, before the threads ask for its version
    print(f"# {ngspice_version()}, {jobs()} workers")

    record = {"generator": "python -m mextalk.blocks", "share": SHARE, "counts": list(COUNTS), "worst": WORST}
    lines = []
    for bench in benches:
        data = read_record(RECORDS / bench.name / CORNER / f"{bench.name}.json", bench.fields + tuple(field for field, _ in bench.recorded.values()))
        picked = worst(data["points"], bench.score)
        parts = Parts(CORNER, data["receiver"])
        cases = [bench.case(parts, entry) for entry in picked]
        rows = sweep(bench, cases, parts, folder=FOLDER, cache=cache)

        # the CI record's ngspice figures against ours at the same count, as a check of the rebuild
        reference = next(row for row in rows if row["blocks"] == data["blocks"]) if data["blocks"] in [row["blocks"] for row in rows] else None
        rebuilt = None
        if reference is not None:
            against = [bench.moves(recorded(entry, bench.recorded), point["figures"]) for entry, point in zip(picked, reference["points"])]
            rebuilt = {figure: max(moves[figure] for moves in against) for figure in against[0]}
            print(f"# {bench.name}: our runs at {data['blocks']} blocks move the CI record's figures by at most " + ", ".join(f"{figure} {value:.4f}" for figure, value in rebuilt.items()))
        else:
            print(f"# {bench.name}: the record's {data['blocks']} blocks are not among the counts run, so its figures are not compared")

        shown = tuple(rows[1]["worst"]) if len(rows) > 1 and "worst" in rows[1] else bench.judged
        lines += table(bench.name, rows, shown) + [f"{bench.name}_blocks = {chosen(rows)}"]
        record[bench.name] = {"picked": [entry["point"] for entry in picked], "against_record": rebuilt, "rows": rows, "blocks": chosen(rows)}
    (FOLDER / "blocks.json").write_text(json.dumps(record, indent=1) + "\n")
    return lines


def main() -> int:
    try:
        lines = study()
    except (BenchError, KitError, FileNotFoundError, DriverError, SimulationError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
