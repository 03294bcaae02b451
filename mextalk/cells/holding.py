"""Holding I-V curves of a quiet output and the resistances read off them."""

from __future__ import annotations

import numpy as np

# The slope at a rail is fitted over this span of the sweep on one side of the rail.
RAIL_SPAN = 0.03


class HoldingError(ValueError):
    pass


def rail_resistance(voltage, current, rail: float, side: str, span: float = RAIL_SPAN) -> float:
    """-dV/dI of a holding curve next to the rail, on the side named ('below' or 'above').

    The current is the one flowing out of the output pin, so a holder that pulls back
    towards its rail has a negative slope and a positive resistance.
    """
    v = np.asarray(voltage, dtype=float)
    i = np.asarray(current, dtype=float)
    if v.shape != i.shape or v.ndim != 1:
        raise HoldingError("voltage and current must be vectors of one length")
    if side == "below":
        chosen = (v >= rail - span - 1e-9) & (v <= rail + 1e-9)
    elif side == "above":
        chosen = (v >= rail - 1e-9) & (v <= rail + span + 1e-9)
    else:
        raise HoldingError(f"side must be 'below' or 'above', not {side!r}")
    if np.count_nonzero(chosen) < 3:
        raise HoldingError(f"fewer than three sweep points within {span} V {side} the rail at {rail} V")
    slope = np.polyfit(v[chosen], i[chosen], 1)[0]
    if not slope < 0:
        raise HoldingError(f"the curve does not pull back to its rail at {rail} V (dI/dV = {slope:.4g} S)")
    return float(-1.0 / slope)


def resistances(voltage, current, level: int, vdd: float) -> dict[str, float]:
    """Liberty's four steady-state resistances for a curve holding `level`, in ohms."""
    if level:
        return {
            "steady_state_resistance_high": rail_resistance(voltage, current, vdd, "below"),
            "steady_state_resistance_above_high": rail_resistance(voltage, current, vdd, "above"),
        }
    return {
        "steady_state_resistance_low": rail_resistance(voltage, current, 0.0, "above"),
        "steady_state_resistance_below_low": rail_resistance(voltage, current, 0.0, "below"),
    }


def weakest(states: list[dict]) -> dict:
    """The holding state with the highest resistance at its rail."""
    if not states:
        raise HoldingError("no holding state to choose from")
    return max(states, key=lambda state: state["rail_resistance"])
