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
    """One run of a board: what it changes and the analysis it runs.

    `alters` are .param values, which take a reset to apply; `devices` are instance
    parameters changed in place by `alter`, with no reset, which a reset would undo. A point
    takes one kind or the other. `settings` are the values the board reads back when it
    measures; the commands already fix them, so they stay out of the cache key.
    """

    alters: tuple[tuple[str, str], ...] = ()
    analysis: str | None = None
    devices: tuple[tuple[str, str], ...] = ()
    settings: tuple[tuple[str, float], ...] = ()

    def __post_init__(self):
        if self.alters and self.devices:
            raise ValueError("a point alters either .param values or devices, not both")

    def commands(self) -> list[str]:
        listed = [f"alterparam {name}={value}" for name, value in self.alters]
        listed += [f"alter {name} = {value}" for name, value in self.devices]
        return listed + [self.analysis or "run"]


def point_key(board, point: Point, version: str, includes: list[str]) -> str:
    """A point's cache key on a board.

    The key carries the board's `measures` label, since the deck and the commands don't say
    what the board reads off a run: a board changes its label whenever its measure changes.
    """
    return cache_module.key(board.text, point.commands(), version, includes, getattr(board, "measures", ""))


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


def _source(board, run_dir: Path) -> tuple[Session | None, SimulationError | None]:
    """A session in run_dir with the board sourced, or the error that stopped it."""
    os.environ["OMP_NUM_THREADS"] = "1"
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "board.sp"
    deck.write_text(board.text)
    try:
        session = Session(run_dir)
        session.source(deck)
    except SimulationError as error:
        return None, error
    return session, None


def _start(board, run_root: str, numbers) -> None:
    """Open the worker's session and source the board, once for the life of the worker."""
    global _session, _board, _failure
    _board = board
    _session, _failure = _source(board, Path(run_root) / f"w{numbers.get()}")


def run_point(session: Session, board, point: Point):
    """One point on a sourced board: its result, or the SimulationError that voids it."""
    try:
        for name, value in point.alters:
            session.alter(name, value)
        for name, value in point.devices:
            session.command(f"alter {name} = {value}")
        session.run(point.analysis, reset=bool(point.alters))
        return board.measure(session, point)
    except SimulationError as error:
        return error


def _run(items: list[tuple[str, Point]], cache_root: str) -> list:
    """Each point's result, made under its digest's claim unless another process made it first."""
    cache = cache_module.Cache(Path(cache_root))
    results = []
    for digest, point in items:
        with cache.claim(digest):
            result = cache.get(digest)
            if result is None:
                result = _failure or run_point(_session, _board, point)
                if not isinstance(result, SimulationError):
                    cache.put(digest, result)
        results.append(result)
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
        keys = [point_key(self.board, point, self.version, self.includes) for point in points]
        results = [self.cache.get(digest) for digest in keys]
        missing = [index for index, result in enumerate(results) if result is None]
        if not missing:
            return results
        size = max(1, min(LARGEST_BATCH, math.ceil(len(missing) / (self.count * BATCHES_PER_WORKER))))
        batches = [missing[start:start + size] for start in range(0, len(missing), size)]
        pool = self._open()
        futures = [pool.submit(_run, [(keys[index], points[index]) for index in batch], str(self.cache.root)) for batch in batches]
        for batch, future in zip(batches, futures):
            for index, result in zip(batch, future.result()):
                results[index] = result
        return results



class Serial:
    """One board run point by point in this process, for a task that owns the process.

    The session opens at the first point the cache lacks, so a task whose points are all
    cached loads no models.
    """

    def __init__(self, board, run_dir: Path, cache: cache_module.Cache | None = None):
        self.board = board
        self.run_dir = Path(run_dir)
        self.cache = cache or cache_module.Cache()
        self.version = ngspice_version()
        self.includes = cache_module.include_hashes(board.text, board.base)
        self.session: Session | None = None
        self.failure: SimulationError | None = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.session is not None:
            self.session.close()

    def run(self, points: list[Point]) -> list:
        """Results at each point, in order; a failed point holds its SimulationError."""
        results = []
        for point in points:
            digest = point_key(self.board, point, self.version, self.includes)
            result = self.cache.get(digest)
            if result is None:
                if self.session is None and self.failure is None:
                    self.session, self.failure = _source(self.board, self.run_dir)
                result = self.failure or run_point(self.session, self.board, point)
                if not isinstance(result, SimulationError):
                    self.cache.put(digest, result)
            results.append(result)
        return results


def tasks(function, arguments: list[tuple], count: int | None = None) -> list:
    """function(*each) in worker processes that serve one task each, so that each sources one deck.

    Results come back in order; a task that raises re-raises here.
    """
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(count or jobs(), mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(function, *each) for each in arguments]
        return [future.result() for future in futures]
