"""A quiet victim beside one switching aggressor: the points the glitch and under-etch benches take."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from mextalk.bench import BenchError, unique_list

EDGES = ("rise", "fall")
HOLDS = ("low", "high")


@dataclass(frozen=True)
class Point:
    """A cell pair, edge, level, length and slew; a point that names its arc and holding state takes those."""

    aggressor: str
    victim: str
    aggressor_edge: str
    victim_holds: str
    length: float
    slew: float
    arc: str | None = None
    state: str | None = None

    @property
    def label(self) -> str:
        short = lambda cell: cell.split("__")[-1]
        if self.arc is not None:
            return f"{short(self.arc)} / {short(self.state)} / {self.length:g} um / {self.slew * 1e9:g} ns"
        return f"{short(self.aggressor)} {self.aggressor_edge} / {short(self.victim)} held {self.victim_holds} / {self.length:g} um / {self.slew * 1e9:g} ns"


# An arc as the drivers record names it, such as sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S,
# and a holding state, such as sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B; the corner is left off.
ARC = re.compile(r"^(?P<cell>\w+)/(?P<pin>\w+)-(?P<output>\w+)_(?P<edge>rise|fall)(_when_(?P<when>[\w!&]+))?$")
STATE = re.compile(r"^(?P<cell>\w+)/(?P<output>\w+)_(?P<level>low|high)_when_(?P<when>[\w!&]+)$")
PART_KEYS = {"arc", "state", "length_um", "slew_ns"}


def read_part_points(entries: list, path: Path) -> list[Point]:
    """Points that name the aggressor's arc and the victim's holding state, each checked."""
    points = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or set(entry) != PART_KEYS:
            raise BenchError(f"{path} part point {number} must give {', '.join(sorted(PART_KEYS))} and nothing else")
        arc, state = ARC.match(str(entry["arc"])), STATE.match(str(entry["state"]))
        if arc is None or state is None:
            raise BenchError(f"{path} part point {number}: {entry['arc']!r} must name an arc and {entry['state']!r} a holding state")
        try:
            length, slew = float(entry["length_um"]), float(entry["slew_ns"]) * 1e-9
        except (TypeError, ValueError) as error:
            raise BenchError(f"{path} part point {number}: {error!r}") from error
        if not (length > 0 and slew > 0):
            raise BenchError(f"{path} part point {number}: its length and slew must be above zero")
        points.append(Point(arc["cell"], state["cell"], arc["edge"], state["level"], length, slew, arc.group(0), state.group(0)))
    return points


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
