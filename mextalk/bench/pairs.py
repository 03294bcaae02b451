"""A quiet victim beside one switching aggressor: the points the glitch and under-etch benches take."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from mextalk.bench import BenchError, unique_list

EDGES = ("rise", "fall")
HOLDS = ("low", "high")


@dataclass(frozen=True)
class Point:
    aggressor: str
    victim: str
    aggressor_edge: str
    victim_holds: str
    length: float
    slew: float

    @property
    def label(self) -> str:
        short = lambda cell: cell.split("__")[-1]
        return f"{short(self.aggressor)} {self.aggressor_edge} / {short(self.victim)} held {self.victim_holds} / {self.length:g} um / {self.slew * 1e9:g} ns"


def read_pairs(data: dict, path: Path) -> tuple[str, list[tuple[str, ...]], list[str], list[str], list[float]]:
    """The receiver, cell pairs, aggressor edges, victim levels and slews (in seconds) of a list, each checked."""
    try:
        receiver = str(data["receiver"])
        pairs = [tuple(str(cell) for cell in pair) for pair in unique_list(data, "pairs", path)]
        edges = [str(edge) for edge in unique_list(data, "aggressor_edges", path)]
        holds = [str(level) for level in unique_list(data, "victim_holds", path)]
        slews = [float(slew) * 1e-9 for slew in unique_list(data, "slews_ns", path)]
    except (TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error!r}") from error
    if any(len(pair) != 2 for pair in pairs):
        raise BenchError(f"{path}: each pair is [aggressor, victim]")
    if not set(edges) <= set(EDGES) or not set(holds) <= set(HOLDS):
        raise BenchError(f"{path}: edges must be among {EDGES} and levels among {HOLDS}")
    if not all(slew > 0 for slew in slews):
        raise BenchError(f"{path}: slews must be above zero")
    return receiver, pairs, edges, holds, slews
