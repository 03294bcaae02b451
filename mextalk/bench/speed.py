"""The closed form and ngspice timed side by side on the ladder bench's 20-block cases."""

from __future__ import annotations

import json
import statistics
import time
from pathlib import Path

from mextalk.bench import BenchError
from mextalk.bench.ladder import BLOCKS, Inputs, LadderBoard, closed_form, plan
from mextalk.spice.session import Session, ngspice_version
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.series import root_function_coefficients

REPEATS = 5


def timed(action, repeats: int) -> float:
    """The median wall time of `repeats` calls, in seconds."""
    spans = []
    for _ in range(repeats):
        begun = time.perf_counter()
        action()
        spans.append(time.perf_counter() - begun)
    return statistics.median(spans)


def measure_speed(corner_name: str, out: Path, repeats: int = REPEATS) -> dict:
    if repeats < 1:
        raise BenchError("a speed run needs one repeat or more")
    inputs = Inputs(corner_name)
    runs, rejected = plan(inputs)
    if rejected:
        raise BenchError(f"{len(rejected)} ladder cases could not be set up: {rejected[0]['reason']}")

    # sympy's one-time derivation is left out of the closed form's times
    root_function_coefficients()

    # Each N gets a deck of its own N aggressor lines, so that ngspice's time holds no idle line.
    rows = {}
    for count in sorted({run.case.aggressors for run in runs}):
        board = LadderBoard(inputs.wire, (BLOCKS,), inputs.shape, aggressor_lines=count)
        folder = out / "run" / f"aggressors_{count}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "ladder.sp"
        deck.write_text(board.text)
        with Session(folder) as session:
            session.source(deck)

            def simulate(point):
                for name, value in point.alters:
                    session.alter(name, value)
                session.run(point.analysis)
                return board.measure(session, point)

            for index, run in enumerate(runs):
                if run.case.aggressors != count:
                    continue
                point = board.point(run)
                try:
                    model = timed(lambda: closed_form(inputs.wire, run, BLOCKS), repeats)
                except UnstableModel as error:
                    raise BenchError(f"{run.label}: the closed form failed: {error}") from error
                simulated = timed(lambda: simulate(point), repeats)
                rows[index] = {"case": run.case.label, "kind": run.kind, "closed_form_s": model, "ngspice_s": simulated, "ratio": simulated / model}
    rows = [rows[index] for index in sorted(rows)]

    record = {
        "generator": f"mextalk bench-speed --corner {corner_name}",
        "ngspice": ngspice_version(),
        "repeats": repeats,
        "blocks": BLOCKS,
        "note": "median wall time per case; ngspice's time is alterparam, reset, the transient and the measure in one loaded session, on a deck of the case's own aggressor lines",
        "runs": rows,
        "median_ratio": statistics.median(row["ratio"] for row in rows),
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{corner_name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record
