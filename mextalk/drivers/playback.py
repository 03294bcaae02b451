"""A fitted driver as an ngspice deck: its source, Rs and Cs into a lumped load."""

from __future__ import annotations

from mextalk.cells import measure
from mextalk.drivers import shapes
from mextalk.drivers.model import Driver, Levels
from mextalk.spice.deck import expand

# The input crosses its threshold well after t = 0, so that a negative td still starts the
# source inside the run.
T_INPUT = 2e-9
SETTLE = 20.0
STEPS_PER_TAU = 200


def deck(driver: Driver, slew: float, load: float, vdd: float) -> str:
    td, tc = driver.source(slew, load)
    tau = driver.tau(load)
    shape = shapes.shape(driver.shape)
    start = T_INPUT + td
    rising = driver.edge == "rise"
    return expand(
        "driver_playback.sp",
        vdd=f"{vdd:g}",
        rs=f"{driver.rs:.12g}",
        cs=f"{driver.cs:.12g}",
        load=f"{load:.12g}",
        t_input=f"{T_INPUT:.12g}",
        start=f"{start:.12g}",
        tc=f"{tc:.12g}",
        v_start=f"{0.0 if rising else vdd:g}",
        v_end=f"{vdd if rising else 0.0:g}",
        shape=shape.name,
        source=shape.spice("source", "source", "v_start", "v_end", "start", "tc", "stop"),
        step=f"{min(tau, tc) / STEPS_PER_TAU:.6g}",
        stop=f"{start + SETTLE * (tau + shape.length(tc)):.12g}",
    )


def measured(time, output, driver: Driver, levels: Levels, vdd: float) -> tuple[float, float]:
    """Delay from the input's threshold crossing, and the Liberty slew, of the played-back output."""
    rising = driver.edge == "rise"

    def at(share: float) -> float:
        # the levels are shares of the change, whichever way the output moves
        volts = share * vdd if rising else (1.0 - share) * vdd
        return measure.crossing(time, output, volts, 0.0, time[-1], rising)

    return at(levels.delay) - T_INPUT, (at(levels.second) - at(levels.first)) / levels.slew_derate
