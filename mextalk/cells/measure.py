"""Delay, slew, shape, charge and settling measured on ngspice vectors."""

from __future__ import annotations

import numpy as np

from mextalk.spice.session import SimulationError

# 5 % to 95 % of the output's change, in steps of 5 %
SHAPE_LEVELS = tuple(k / 20 for k in range(1, 20))


def crossing(time: np.ndarray, wave: np.ndarray, level: float, start: float, stop: float, rising: bool) -> float:
    """The last time within [start, stop] at which the wave crosses level in the given sense."""
    if len(time) != len(wave) or len(time) < 2:
        raise SimulationError(f"a waveform of {len(wave)} samples against {len(time)} times")
    inside = (time >= start) & (time <= stop)
    indices = np.nonzero(inside)[0]
    if len(indices) < 2:
        raise SimulationError(f"no samples between {start:.4g} s and {stop:.4g} s")
    t = time[indices]
    v = wave[indices] - level
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if len(found) == 0:
        sense = "rising" if rising else "falling"
        raise SimulationError(f"no {sense} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s")
    k = found[-1]
    return float(t[k] + (t[k + 1] - t[k]) * (0.0 - v[k]) / (v[k + 1] - v[k]))


def excursion(time: np.ndarray, wave: np.ndarray, quiet: float) -> tuple[float, float]:
    """The largest departure of the wave from `quiet`, signed, and its time.

    The sampled extremum is refined by the parabola through it and its two neighbours, which
    ngspice's own points place well inside a smooth peak.
    """
    if len(time) != len(wave) or len(time) < 3:
        raise SimulationError(f"a waveform of {len(wave)} samples against {len(time)} times")
    away = wave - quiet
    k = int(np.argmax(np.abs(away)))
    if k == 0 or k == len(time) - 1:
        raise SimulationError(f"the largest departure from {quiet:.4g} V lies at the end of the run ({time[k]:.4g} s)")
    t = time[k - 1 : k + 2]
    v = away[k - 1 : k + 2]
    a, b, c = np.polyfit(t - t[1], v, 2)
    if a == 0.0 or a * v[1] > 0.0:
        return float(v[1]), float(t[1])
    top = float(np.clip(-b / (2.0 * a), t[0] - t[1], t[2] - t[1]))
    return float(c + top * (b + a * top)), float(t[1] + top)


def settled_excursion(time: np.ndarray, wave: np.ndarray, quiet: float, tolerance: float) -> tuple[float, float]:
    """The largest departure from `quiet`, where the wave may settle away from it without turning back.

    A departure that is largest at the end of the run is taken there, and only if the wave has
    moved less than `tolerance` over the last tenth of the run.
    """
    if len(time) != len(wave) or len(time) < 3:
        raise SimulationError(f"a waveform of {len(wave)} samples against {len(time)} times")
    if int(np.argmax(np.abs(wave - quiet))) != len(time) - 1:
        return excursion(time, wave, quiet)
    late = float(np.interp(time[0] + 0.9 * (time[-1] - time[0]), time, wave))
    if abs(wave[-1] - late) > tolerance:
        raise SimulationError(f"the wave is still moving at the end of the run ({late:.4g} V to {wave[-1]:.4g} V over its last tenth)")
    return float(wave[-1] - quiet), float(time[-1])


def settled(time: np.ndarray, wave: np.ndarray, at: float, target: float, tolerance: float) -> None:
    """The wave must sit within tolerance of target at the given time."""
    value = float(np.interp(at, time, wave))
    if abs(value - target) > tolerance:
        raise SimulationError(f"the output is at {value:.4g} V at {at:.4g} s, not settled at {target:.4g} V")


def charge(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """The integral of a current over [start, stop], by the trapezoid rule on the run's own points."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    i = current[inside]
    if len(t) < 2:
        raise SimulationError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def edge(time, vin, vout, start, stop, vdd, input_rises: bool, output_rises: bool, header) -> tuple[float, float]:
    """Delay and table slew of one edge, by the thresholds of the library header."""
    in_edge = "rise" if input_rises else "fall"
    out_edge = "rise" if output_rises else "fall"
    t_in = crossing(time, vin, header.threshold("input", in_edge) * vdd, start, stop, input_rises)
    t_out = crossing(time, vout, header.threshold("output", out_edge) * vdd, start, stop, output_rises)
    t_lower = crossing(time, vout, header.threshold("slew_lower", out_edge) * vdd, start, stop, output_rises)
    t_upper = crossing(time, vout, header.threshold("slew_upper", out_edge) * vdd, start, stop, output_rises)
    measured = (t_upper - t_lower) if output_rises else (t_lower - t_upper)
    if measured <= 0:
        raise SimulationError(f"the output {out_edge} crosses its slew thresholds out of order")
    return t_out - t_in, measured / header.slew_derate


def shape(time, vin, vout, start, stop, vdd, input_rises: bool, output_rises: bool, header) -> list[float]:
    """The times at which the output has made each share of SHAPE_LEVELS of its change, from the input's threshold crossing."""
    in_edge = "rise" if input_rises else "fall"
    t_in = crossing(time, vin, header.threshold("input", in_edge) * vdd, start, stop, input_rises)
    volts = [(share if output_rises else 1.0 - share) * vdd for share in SHAPE_LEVELS]
    return [crossing(time, vout, level, start, stop, output_rises) - t_in for level in volts]
