"""An under-etch defect spread over the whole pair (thesis Section 3.2.1), and the levels a bridge holds."""

from __future__ import annotations

import math
from dataclasses import dataclass

from mextalk.xtalk import UnstableModel
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import NODES, End, Pair
from mextalk.xtalk.quiet import HoldingCurve

# The DC iteration stops once both driver ends move less than this, and gives up after ITERATIONS solves.
TOLERANCE = 1e-5
ITERATIONS = 40


class DefectError(ValueError):
    """A defect that can't be built: too many blocks, a factor under 1, or a value that is not a number."""


@dataclass(frozen=True)
class Defect:
    """p defective blocks out of n, each with its coupling factor k_i and conductance factor w_i.

    `gm` is the pair's nominal mutual conductance per um, which the w_i scale.
    """

    blocks: int
    coupling: tuple[float, ...]
    conductance: tuple[float, ...]
    gm: float

    def __post_init__(self):
        if isinstance(self.blocks, bool) or not isinstance(self.blocks, int) or self.blocks < 1:
            raise DefectError(f"a defect needs a whole number of blocks, one or more, not {self.blocks!r}")
        for name, factors in (("coupling", self.coupling), ("conductance", self.conductance)):
            if not factors:
                raise DefectError(f"a defect needs one {name} factor or more")
            if len(factors) > self.blocks:
                raise DefectError(f"{len(factors)} {name} factors can't lie in {self.blocks} blocks")
            for factor in factors:
                if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor):
                    raise DefectError(f"the {name} factor {factor!r} is not a number")
                # a factor under 1 is an over-etch, which the thesis leaves out and so do we
                if factor < 1.0:
                    raise DefectError(f"the {name} factor {factor:g} is under 1, which is an over-etch, not an under-etch")
        if len(self.coupling) != len(self.conductance):
            raise DefectError(f"a defect needs one conductance factor for each coupling factor, not {len(self.conductance)} for {len(self.coupling)}")
        if isinstance(self.gm, bool) or not isinstance(self.gm, (int, float)) or not (math.isfinite(self.gm) and self.gm >= 0.0):
            raise DefectError(f"the nominal mutual conductance must be a number of zero or more, not {self.gm!r}")

    @property
    def defective(self) -> int:
        return len(self.coupling)

    def spread(self) -> tuple[float, float]:
        """k = ((n - p) + sum k_i) / n and w = ((n - p) + sum w_i) / n."""
        healthy = self.blocks - self.defective
        return (healthy + sum(self.coupling)) / self.blocks, (healthy + sum(self.conductance)) / self.blocks

    def spread_wire(self, wire: Wire) -> Wire:
        """The pair with the defect spread over every block: k cm and w gm per um."""
        k, w = self.spread()
        return Wire(wire.r, wire.c, k * wire.cm, wire.l, wire.g, w * self.gm)

    def sections(self, first: int, count: int) -> list[tuple[float, float]]:
        """The coupling and conductance factor of each of `count` ladder sections, the defect's blocks from block `first` (1 to n)."""
        last = self.blocks - self.defective + 1
        if isinstance(first, bool) or not isinstance(first, int) or not 1 <= first <= last:
            raise DefectError(f"a defect of {self.defective} blocks starts at a block from 1 to {last}, not {first!r}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1 or count % self.blocks:
            raise DefectError(f"a ladder of {count!r} sections can't be cut into {self.blocks} blocks")
        per_block = count // self.blocks
        factors = []
        for section in range(count):
            index = section // per_block - (first - 1)
            inside = 0 <= index < self.defective
            factors.append((self.coupling[index], self.conductance[index]) if inside else (1.0, 1.0))
        return factors


@dataclass(frozen=True)
class Settled:
    """Each node's DC level with both drivers held, the chords that give it and how many solves it took."""

    levels: dict[str, float]
    resistances: tuple[float, float]
    iterations: int

    def offset(self, node: str, rail: float) -> float:
        return self.levels[node] - rail


def settle(wire: Wire, length: float, aggressor: HoldingCurve, victim: HoldingCurve, starts: tuple[float, float], receiver: float, tolerance: float = TOLERANCE, iterations: int = ITERATIONS) -> Settled:
    """The pair's DC levels with each driver held at its curve's rail, the chords iterated to the levels they give.

    We start from the resistances `starts`, solve the lines at DC with each driver a resistance
    to its rail, move each to the chord of its holding curve at its driver end's new level,
    and stop when both driver ends move less than `tolerance`. A driver end at its rail
    draws no current, and keeps its resistance.
    """
    resistances = list(starts)
    before = None
    for count in range(1, iterations + 1):
        pair = Pair(wire, length, End(resistances[0], 0.0, receiver), End(resistances[1], 0.0, receiver))
        rails = (aggressor.rail, victim.rail)
        levels = {node: pair.dc(index, rails) for index, node in enumerate(NODES)}
        ends = (levels["aggressor_driver"], levels["victim_driver"])
        if before is not None and all(abs(now - then) < tolerance for now, then in zip(ends, before)):
            return Settled(levels, tuple(resistances), count)
        before = ends
        resistances = [resistance if level == curve.rail else curve.chord(level) for curve, level, resistance in zip((aggressor, victim), ends, resistances)]
    raise UnstableModel(f"the held levels did not settle within {iterations} solves (last driver ends {before[0]:.4g} V and {before[1]:.4g} V)")
