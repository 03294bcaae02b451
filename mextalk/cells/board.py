"""The cells stage's board: every arc and holder of the stage side by side in one deck."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mextalk.cells import measure
from mextalk.kit import Corner, Kit
from mextalk.liberty.reader import Header
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point
from mextalk.spice.session import SimulationError

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# The run's time frame: each edge gets a window long enough for the slowest kit grid point
# (buf_8 at a 5 ns input slew into 5 pF) to settle. Past WINDOW_LOAD the window grows with
# the run's largest load, because a21oi_1 rising through its two series pull-ups into the
# 2.5 pF of the load axis' reach needs over 100 ns to come within 2 % of the supply.
T_RISE = 1e-9
WINDOW = 40e-9
WINDOW_LOAD = 0.5e-12
STEP = 1e-9
RELTOL = 1e-6
TRTOL = 1

# Holding curves run from three quarters of the supply below ground to as far above it. The
# holding iteration's first solve, at the rail resistance, puts the driver end of a21oi_1 held
# high 0.93 V over the supply when buf_8 rises beside it on 700 um (the glitch bench), far past
# the 0.3 V the Liberty's current tables cover.
SWEEP_MARGIN_SHARE = 0.75
SWEEP_STEP = 0.01
SETTLE_SHARE = 0.02


def subcircuit_ports(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"the netlist {netlist} has no subcircuit {cell}")
    ports = match.group(1).replace("\n+", " ").split()
    return [port for port in ports if "=" not in port]


def instance_nodes(ports: list[str], nodes: dict[str, str], where: str) -> str:
    """An instance's nodes in port order: supplies and the named nodes; any other port is an error."""
    chosen = []
    for port in ports:
        if port in SUPPLIES:
            chosen.append(SUPPLIES[port])
        elif port in nodes:
            chosen.append(nodes[port])
        else:
            raise SimulationError(f"{where}: no node for port {port}")
    return " ".join(chosen)


def _tag(*parts: str) -> str:
    return "_".join(re.sub(r"[^a-z0-9]+", "", part.lower().replace("sky130_fd_sc_hd__", "")) for part in parts if part)


def _connections(ports: list[str], tag: str, levels: dict[str, int], nodes: dict[str, str]) -> str:
    """The instance's nodes in port order: supplies, named nodes, tied inputs, and the rest left open."""
    named = {port: "vpwr" if level else "0" for port, level in levels.items()} | nodes
    named |= {port: f"open_{tag}_{port.lower()}" for port in ports if port not in SUPPLIES and port not in named}
    return instance_nodes(ports, named, tag)


@dataclass
class ArcFixture:
    cell: str
    related_pin: str
    output: str
    side: dict[str, int]
    sense: str
    ports: list[str] = field(default_factory=list)

    @property
    def tag(self) -> str:
        state = "".join(f"{pin}{level}" for pin, level in self.side.items())
        return _tag("a", self.cell, self.related_pin, self.output, state)

    def connections(self) -> str:
        return _connections(self.ports, self.tag, self.side, {self.related_pin: f"in_{self.tag}", self.output: f"out_{self.tag}"})


@dataclass
class HolderFixture:
    cell: str
    output: str
    level: int
    state: dict[str, int]
    ports: list[str] = field(default_factory=list)

    @property
    def tag(self) -> str:
        state = "".join(f"{pin}{level}" for pin, level in self.state.items())
        return _tag("h", self.cell, self.output, str(self.level), state)

    def connections(self) -> str:
        return _connections(self.ports, self.tag, self.state, {self.output: f"out_{self.tag}"})


class _Board:
    base = Path(".")
    measures = ""

    @staticmethod
    def _common(kit: Kit, corner: Corner, cells: list[str]) -> dict:
        return {
            "corner": corner.name,
            "models": kit.models,
            "process": corner.process,
            "netlist": kit.subcircuits(list(dict.fromkeys(cells))),
            "temp": f"{corner.temp:g}",
            "vdd": f"{corner.vdd:g}",
        }


class TimingBoard(_Board):
    """Every sensitised arc, each with its own ramp source and lumped load."""

    # The cache key carries this label, so it changes with every change to what measure() reads.
    measures = "delay, slew, input charge, 19 shape crossings"

    def __init__(self, kit: Kit, corner: Corner, header: Header, arcs: list[ArcFixture]):
        self.corner = corner
        self.header = header
        self.arcs = arcs
        self.ramp = {edge: header.slew_derate / (header.threshold("slew_upper", edge) - header.threshold("slew_lower", edge)) for edge in ("rise", "fall")}
        fixtures = [
            expand("cells_arc.sp", tag=arc.tag, slew=f"{100e-12:.6g}", load=f"{1e-15:.6g}", rise_ramp=f"{self.ramp['rise']:.9g}", fall_ramp=f"{self.ramp['fall']:.9g}", ports=arc.connections(), cell=arc.cell)
            for arc in arcs
        ]
        self.text = expand(
            "cells_timing.sp",
            **self._common(kit, corner, [arc.cell for arc in arcs]),
            t_rise=f"{T_RISE:g}",
            t_fall=f"{T_RISE + WINDOW:g}",
            reltol=f"{RELTOL:g}",
            trtol=f"{TRTOL:g}",
            fixtures="\n".join(fixtures),
            step=f"{STEP:g}",
            stop=f"{T_RISE + 2 * WINDOW:g}",
        )

    def point(self, settings: dict[str, tuple[float, float]]) -> Point:
        """One transient with each arc fixture at its (slew, load), in library units.

        The ramp and the load are altered in place, with no reset, which costs more than the
        run on a small board (doc/method.rst).
        """
        devices = []
        chosen = []
        vdd = f"{self.corner.vdd:g}"
        largest = max(load for _, load in settings.values()) * self.header.capacitance_scale
        window = WINDOW * max(1.0, largest / WINDOW_LOAD)
        fall_at = T_RISE + window
        for arc in self.arcs:
            slew, load = settings[arc.tag]
            seconds = slew * self.header.time_scale
            ramp = [0, 0, T_RISE, 0, T_RISE + seconds * self.ramp["rise"], vdd, fall_at, vdd, fall_at + seconds * self.ramp["fall"], 0]
            devices.append((f"@v_{arc.tag}[pwl]", "[ " + " ".join(value if isinstance(value, str) else f"{value:.12g}" for value in ramp) + " ]"))
            devices.append((f"c_{arc.tag}", f"{load * self.header.capacitance_scale:.9g}"))
            chosen += [(f"slew_{arc.tag}", slew), (f"load_{arc.tag}", load)]
        stop = T_RISE + 2 * window
        return Point(analysis=f"tran {STEP:g} {stop:.9g} 0 {STEP:g}", devices=tuple(devices), settings=tuple(chosen + [("window", window)]))

    def measure(self, session, point: Point) -> dict:
        vdd = self.corner.vdd
        time = session.vector("time")
        values = dict(point.settings)
        window = values["window"]
        stop = T_RISE + 2 * window
        if abs(time[-1] - stop) > 1e-3 * stop:
            raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {stop:.4g} s", session.deck, session.log_path)
        results = {}
        for arc in self.arcs:
            try:
                results[arc.tag] = self._measure_arc(session, arc, time, vdd, values, window)
            except SimulationError as error:
                results[arc.tag] = {"error": str(error)}
        return results

    def _measure_arc(self, session, arc: ArcFixture, time, vdd, values, window: float) -> dict:
        vin = session.vector(f"in_{arc.tag}")
        vout = session.vector(f"out_{arc.tag}")
        current = session.vector(f"v_{arc.tag}#branch")
        positive = arc.sense == "positive_unate"
        result = {"slew": values[f"slew_{arc.tag}"], "load": values[f"load_{arc.tag}"]}
        windows = {"rise": (T_RISE, T_RISE + window), "fall": (T_RISE + window, T_RISE + 2 * window)}
        for input_edge, (start, stop) in windows.items():
            input_rises = input_edge == "rise"
            output_rises = input_rises == positive
            out_edge = "rise" if output_rises else "fall"
            measure.settled(time, vout, start, 0.0 if output_rises else vdd, SETTLE_SHARE * vdd)
            measure.settled(time, vout, stop, vdd if output_rises else 0.0, SETTLE_SHARE * vdd)
            delay, slew = measure.edge(time, vin, vout, start, stop, vdd, input_rises, output_rises, self.header)
            result[f"cell_{out_edge}"] = delay / self.header.time_scale
            result[f"{out_edge}_transition"] = slew / self.header.time_scale
            crossings = measure.shape(time, vin, vout, start, stop, vdd, input_rises, output_rises, self.header)
            result[f"shape_{out_edge}"] = [t / self.header.time_scale for t in crossings]
            # The source's current flows out of its positive node while it charges the pin.
            drawn = -measure.charge(time, current, start, stop)
            if (drawn <= 0) == input_rises:
                raise SimulationError(f"the input charge of the {input_edge} edge has the wrong sign")
            result[f"{input_edge}_capacitance"] = abs(drawn) / vdd / self.header.capacitance_scale
        return result


class HoldingBoard(_Board):
    """Every holding state of every output, all forced to one swept voltage."""

    def __init__(self, kit: Kit, corner: Corner, holders: list[HolderFixture]):
        self.corner = corner
        self.holders = holders
        fixtures = [expand("cells_holder.sp", tag=holder.tag, ports=holder.connections(), cell=holder.cell) for holder in holders]
        self.low = -SWEEP_MARGIN_SHARE * corner.vdd
        self.high = corner.vdd * (1.0 + SWEEP_MARGIN_SHARE)
        self.text = expand(
            "cells_holding.sp",
            **self._common(kit, corner, [holder.cell for holder in holders]),
            reltol=f"{RELTOL:g}",
            fixtures="\n".join(fixtures),
            low=f"{self.low:g}",
            high=f"{self.high:g}",
            step=f"{SWEEP_STEP:g}",
        )

    def point(self) -> Point:
        return Point(())

    def measure(self, session, point: Point) -> dict:
        sweep = session.vector("sweep")
        expected = int(round((self.high - self.low) / SWEEP_STEP)) + 1
        if len(sweep) != expected:
            raise SimulationError(f"the holding sweep has {len(sweep)} points, not {expected}", session.deck, session.log_path)
        results = {"voltage": [round(float(v), 6) for v in sweep]}
        for holder in self.holders:
            # positive out of the output pin, as in Liberty's current tables
            current = -session.vector(f"v_{holder.tag}#branch")
            if not np.all(np.isfinite(current)):
                raise SimulationError(f"the holding current of {holder.tag} is not finite", session.deck, session.log_path)
            results[holder.tag] = [float(i) for i in current]
        return results
