"""Worker processes, each with one session, one run folder and one deck."""

from __future__ import annotations

import math
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mextalk.spice import cache as cache_module
from mextalk.spice.session import Session, SimulationError, ngspice_version

# Points go to the workers in small batches, so that a worker that is done early takes more.
BATCHES_PER_WORKER = 4
LARGEST_BATCH = 8


@dataclass(frozen=True)
class Point:
    """One run of a board: the parameters it alters and the analysis it runs."""

    alters: tuple[tuple[str, str], ...]
    analysis: str | None = None

    def commands(self) -> list[str]:
        listed = [f"alterparam {name}={value}" for name, value in self.alters]
        return listed + [self.analysis or "run"]


def jobs() -> int:
    text = os.environ.get("MEXTALK_JOBS")
    if text is None:
        return len(os.sched_getaffinity(0)) or 1
    try:
        count = int(text)
    except ValueError as error:
        raise ValueError(f"MEXTALK_JOBS is {text!r}, not a count") from error
    if count < 1:
        raise ValueError("MEXTALK_JOBS must be at least 1")
    return count


# the worker's own state, set once by _start
_session: Session | None = None
_board = None
_failure: SimulationError | None = None


def _start(board, run_root: str, numbers) -> None:
    """Open the worker's session and source the board, once for the life of the worker."""
    global _session, _board, _failure
    os.environ["OMP_NUM_THREADS"] = "1"
    run_dir = Path(run_root) / f"w{numbers.get()}"
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "board.sp"
    deck.write_text(board.text)
    _board = board
    try:
        _session = Session(run_dir)
        _session.source(deck)
    except SimulationError as error:
        _failure = error


def _run(points: list[Point]) -> list:
    if _failure is not None:
        return [_failure] * len(points)
    results = []
    for point in points:
        try:
            for name, value in point.alters:
                _session.alter(name, value)
            _session.run(point.analysis)
            results.append(_board.measure(_session, point))
        except SimulationError as error:
            results.append(error)
    return results


class Workers:
    """A pool of workers on one board, kept for a whole stage so that each sources it once."""

    def __init__(self, board, count: int | None = None, run_root: Path = Path("build/run"), cache: cache_module.Cache | None = None):
        self.board = board
        self.count = count or jobs()
        self.run_root = Path(run_root)
        self.cache = cache or cache_module.Cache()
        self.version = ngspice_version()
        self.includes = cache_module.include_hashes(board.text, board.base)
        self.pool: ProcessPoolExecutor | None = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.pool is not None:
            self.pool.shutdown()

    def _open(self) -> ProcessPoolExecutor:
        if self.pool is None:
            # ngspice runs in worker processes only, so that its global state never outlives a stage
            context = multiprocessing.get_context("spawn")
            numbers = context.Queue()
            for number in range(self.count):
                numbers.put(number)
            self.pool = ProcessPoolExecutor(self.count, mp_context=context, initializer=_start, initargs=(self.board, str(self.run_root), numbers))
        return self.pool

    def run(self, points: list[Point]) -> list:
        """Results at each point, in order; a failed point holds its SimulationError."""
        keys = [cache_module.key(self.board.text, point.commands(), self.version, self.includes) for point in points]
        results = [self.cache.get(digest) for digest in keys]
        missing = [index for index, result in enumerate(results) if result is None]
        if not missing:
            return results
        size = max(1, min(LARGEST_BATCH, math.ceil(len(missing) / (self.count * BATCHES_PER_WORKER))))
        batches = [missing[start:start + size] for start in range(0, len(missing), size)]
        pool = self._open()
        futures = [pool.submit(_run, [points[index] for index in batch]) for batch in batches]
        for batch, future in zip(batches, futures):
            for index, result in zip(batch, future.result()):
                results[index] = result
                if not isinstance(result, SimulationError):
                    self.cache.put(keys[index], result)
        return results

