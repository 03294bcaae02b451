"""The holder ladder: a victim held by a tabulated, saturating holding curve beside a linear aggressor."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mextalk.bench.ladders import ladder_lines
from mextalk.cells import measure
from mextalk.spice.deck import expand
from mextalk.spice.session import Session, SimulationError
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Pair, Source
from mextalk.xtalk.quiet import Held, HoldingCurve, hold
from mextalk.xtalk.waveform import Waveform, peak

VDD = 1.8
WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)
LENGTH = 1500.0
AGGRESSOR = End(180.0, 11e-15, 4.1e-15)
EDGE = Source(0.0, VDD, td=20e-12, tc=30e-12)
QUIET = Source.held(0.0)
VICTIM_CS = 1.1e-15
VICTIM_CL = 4.1e-15

# A holder whose chord grows with the push, R0 (1 + |V - rail| / V0), like a saturating device
R0 = 700.0
V0 = 0.6
SWEEP = np.round(np.arange(-90, 271) * 0.01, 2)

BLOCKS = 200
STEP = 1e-12
STOP = 2e-9


@dataclass(frozen=True)
class Peaks:
    """The victim's signed excursions at its driver end and at its receiver, or their errors."""

    driver_end: float
    receiver: float


def holding_current(voltage, rail: float = 0.0):
    push = np.asarray(voltage) - rail
    return -push / (R0 * (1.0 + np.abs(push) / V0))


def holding_curve(rail: float = 0.0, top: float = SWEEP[-1]) -> HoldingCurve:
    voltage = SWEEP[SWEEP <= top]
    return HoldingCurve(voltage, holding_current(voltage, rail), rail)


def solve(resistance: float, driver_end: float) -> tuple[float, float, Waveform]:
    """The closed form's peaks with the victim driven through `resistance`, and its driver-end waveform."""
    pair = Pair(WIRE, LENGTH, AGGRESSOR, End(resistance, VICTIM_CS, VICTIM_CL))
    at_driver_end = pair.response("victim_driver", EDGE, QUIET)
    return peak(at_driver_end)[0], peak(pair.response("victim", EDGE, QUIET))[0], at_driver_end


def deck(curve: HoldingCurve) -> str:
    table = ",\n".join(f"+ {v:.4f}, {i:.12g}" for v, i in zip(curve.voltage, curve.current))
    return expand(
        "holder_ladder.sp",
        r_per_um=f"{WIRE.r:.12g}", c_per_um=f"{WIRE.c:.12g}", cm_per_um=f"{WIRE.cm:.12g}", length=f"{LENGTH:g}",
        before=f"{EDGE.before:g}", after=f"{EDGE.after:g}", start=f"{EDGE.td:.12g}", tc=f"{EDGE.tc:.12g}",
        rs=f"{AGGRESSOR.rs:.12g}", cs_aggressor=f"{AGGRESSOR.cs:.12g}", cs_victim=f"{VICTIM_CS:.12g}", cl=f"{VICTIM_CL:.12g}",
        table=table,
        ladders=ladder_lines("", BLOCKS),
        blocks=BLOCKS,
        step=f"{STEP:g}", end=f"{STOP:g}",
    )


def simulate(run_dir: str | Path) -> Peaks:
    """ngspice's peaks of the ladder with the holder as a table, from one run in `run_dir`.

    libngspice keeps one session per process, so a caller that runs ngspice for anything
    else calls this in a process of its own.
    """
    path = Path(run_dir) / "holder_ladder.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(holding_curve()))
    with Session(path.parent) as session:
        session.source(path)
        session.run()
        time = session.vector("time")
        if not abs(time[-1] - STOP) <= 1e-6 * STOP:
            raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {STOP:.4g} s", path, session.log_path)
        driver_end, receiver = session.vector("v_0"), session.vector(f"v_{BLOCKS}")
    return Peaks(measure.excursion(time, driver_end, 0.0)[0], measure.excursion(time, receiver, 0.0)[0])


def model(chord: str) -> Held:
    """The closed form held by the given chord kind, from the rail slope R0."""
    return hold(solve, holding_curve(), R0, chord)


def model_error(chord: str, simulated: Peaks) -> Peaks:
    """The closed form's peaks with the given chord kind, less ngspice's."""
    held = model(chord)
    return Peaks(held.driver_end_peak - simulated.driver_end, held.receiver_peak - simulated.receiver)
