"""The glitch on a quiet victim with current-table drivers, stepped in time."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from mextalk.cells import measure
from mextalk.spice.session import SimulationError
from mextalk.xtalk import stepped
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import Pair
from mextalk.xtalk.pushout import LENGTHENINGS, SETTLE, Tabled
from mextalk.xtalk.stepped import Network, Terminal

# A run has settled when the victim's receiver ends within SETTLED of its peak from its
# level before the edge, or within FLOOR volts of it for a glitch too small for a share to mean much.
SETTLED = 0.05
FLOOR = 1e-4


@dataclass(frozen=True)
class Glitch:
    """The victim's receiver and driver end from the stepped run, with the receiver's peak."""

    peak: float
    t_peak: float
    driver_end: float
    times: np.ndarray
    receiver: np.ndarray


def tabled_glitch(wire: Wire, length: float, aggressor: Tabled, victim: Tabled, receiver: float) -> Glitch:
    """The glitch on the victim held by its one-row table, beside the aggressor switching on its table.

    The peak is the receiver's largest departure from its level before the edge, signed,
    refined as ngspice's waveforms are (`measure.excursion`).
    """
    if len(victim.table.current) != 1 or victim.before != victim.after:
        raise ValueError("a quiet victim holds on a table of one row, at one level")
    if aggressor.before == aggressor.after:
        raise ValueError("the aggressor must switch")
    pair = Pair(wire, length, aggressor.end(receiver), victim.end(receiver))
    network = Network.of_pair(pair)
    terminals = [Terminal("aggressor_driver", aggressor.table, aggressor.rs, aggressor.before), Terminal("victim_driver", victim.table, victim.rs, victim.before)]
    start = aggressor.table.start
    stop = aggressor.table.end + SETTLE * network.slowest()

    def unsettled(times, nodes) -> str | None:
        wave = nodes["victim"]
        height = float(np.max(np.abs(wave - wave[0])))
        if abs(wave[-1] - wave[0]) <= max(SETTLED * height, FLOOR):
            return None
        return f"the victim's receiver ends the stepped run {1e3 * (wave[-1] - wave[0]):.3g} mV from its level before the edge, past {SETTLED:.0%} of its {1e3 * height:.3g} mV peak"

    times, nodes = stepped.lengthened(network, terminals, start, stop, unsettled, LENGTHENINGS)
    wave, end = nodes["victim"], nodes["victim_driver"]
    try:
        peak, when = measure.excursion(times, wave, float(wave[0]))
        end_peak, _ = measure.excursion(times, end, float(end[0]))
    except SimulationError as error:
        raise stepped.SteppingError(f"the stepped glitch: {error}") from error
    return Glitch(peak, when, end_peak, times, wave)
