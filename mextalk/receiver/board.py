"""The receiver board: the leaf instances of every input pin side by side, all on one drive."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mextalk.kit import Corner, Kit
from mextalk.receiver.netlist import Netlist, Stage
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point
from mextalk.spice.session import SimulationError

# Each edge gets a window of its own. The flop's input devices charge their stack nodes
# through off devices for nanoseconds after the edge, so the window is long enough for that
# tail to carry less than SETTLED_SHARE of the edge's charge over its last tenth.
RAMP = 100e-12
T_RISE = 1e-9
WINDOW = 10e-9
STEP = 1e-9
RELTOL = 1e-6
TRTOL = 1
SETTLED_SHARE = 1e-3

# Read between points, a 5 mV sweep puts both stages' thresholds within 0.3 mV of a 1 mV one
SWEEP_STEP = 0.005
LEAVE_SHARE = 0.1
RAIL_SHARE = 0.02

TRANSIENT, SWEEP_UP, SWEEP_DOWN = 0, 1, 2


def tag_of(name: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


@dataclass(frozen=True)
class Placement:
    """One leaf instance a pin reaches, with what each of its ports is tied to on the board."""

    path: tuple[str, ...]
    leaf: str
    roles: tuple[tuple[str, str], ...]
    stage: Stage

    @property
    def where(self) -> str:
        return "/".join(self.path) or "top"


@dataclass(frozen=True)
class PinFixture:
    pin: str
    placements: tuple[Placement, ...]

    @property
    def tag(self) -> str:
        return tag_of(self.pin)

    def circuit(self) -> tuple:
        """What the board simulates for this pin: each leaf instance's subcircuit, port ties and stage, without its place."""
        return tuple((placement.leaf, placement.roles, placement.stage) for placement in self.placements)

    def held(self) -> list[tuple[int, str]]:
        return [(k, port) for k, placement in enumerate(self.placements) for port, role in placement.roles if role == "held"]

    def hold_name(self, k: int, port: str) -> str:
        return f"hold_{self.tag}_{k}_{tag_of(port)}"

    def label(self, k: int, port: str) -> str:
        return port if len(self.placements) == 1 else f"{self.placements[k].where}/{port}"

    def states(self) -> list[dict[tuple[int, str], int]]:
        """Every combination of levels on the held ports; one empty state when none is held."""
        held = self.held()
        return [dict(zip(held, levels)) for levels in itertools.product((0, 1), repeat=len(held))]

    def state_label(self, state: dict[tuple[int, str], int]) -> dict[str, int]:
        return {self.label(k, port): level for (k, port), level in state.items()}

    def node(self, k: int, net: str) -> str:
        """The board's name for a net of the k-th leaf instance."""
        placement = self.placements[k]
        for port, role in placement.roles:
            if port.lower() == net.lower():
                return {"pin": f"in_{self.tag}", "power": "vpwr", "ground": "0", "held": self.hold_name(k, port)}.get(role, f"open_{self.tag}_{k}_{tag_of(port)}")
        return f"x_{self.tag}_{k}.{net.lower()}"

    def text(self) -> str:
        holds = []
        for k, port in self.held():
            name = self.hold_name(k, port)
            holds += [f".param {name}=0", f"v_{name} {name} 0 {{{name}*vdd}}"]
        instances = []
        for k, placement in enumerate(self.placements):
            nodes = " ".join(self.node(k, port) for port, _ in placement.roles)
            instances.append(f"* {self.pin} at {placement.where}\nx_{self.tag}_{k} {nodes} {placement.leaf}")
        return expand("receiver_pin.sp", tag=self.tag, holds="\n".join(holds), instances="\n".join(instances))


def edge_capacitances(time: np.ndarray, current: np.ndarray, vdd: float) -> dict[str, float]:
    """Charge drawn from the pin's source over each edge's window, over VDD.

    The source's branch current flows out of its positive node while it charges the pin.
    """
    if len(time) != len(current) or len(time) < 2:
        raise SimulationError(f"a current of {len(current)} samples against {len(time)} times")
    # the charge drawn up to each time point, read between points where a window ends
    drawn_by = -np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))

    def drawn_over(start: float, stop: float) -> float:
        if start < time[0] or stop > time[-1]:
            raise SimulationError(f"the run from {time[0]:.4g} s to {time[-1]:.4g} s does not cover {start:.4g} s to {stop:.4g} s")
        return float(np.interp(stop, time, drawn_by) - np.interp(start, time, drawn_by))

    windows = {"rise": (T_RISE, T_RISE + WINDOW), "fall": (T_RISE + WINDOW, T_RISE + 2 * WINDOW)}
    found = {}
    for edge, (start, stop) in windows.items():
        drawn = drawn_over(start, stop)
        if (drawn > 0) != (edge == "rise") or drawn == 0:
            raise SimulationError(f"the pin's charge over its {edge} edge is {drawn:.4g} C, of the wrong sign")
        tail = drawn_over(stop - 0.1 * WINDOW, stop)
        if abs(tail) > SETTLED_SHARE * abs(drawn):
            raise SimulationError(f"the pin has not settled by the end of its {edge} window: {abs(tail / drawn):.2%} of its charge comes in the last tenth")
        found[edge] = abs(drawn) / vdd
    return found


def leaving_level(drive: np.ndarray, output: np.ndarray, vdd: float) -> tuple[float, float | None]:
    """The rail the output starts on, and the drive level at which it has left it by LEAVE_SHARE of VDD.

    None when it never does over the sweep.
    """
    if len(drive) != len(output) or len(drive) < 2:
        raise SimulationError(f"a sweep of {len(output)} output points against {len(drive)} drive points")
    rail = 0.0 if abs(output[0]) <= abs(output[0] - vdd) else vdd
    if abs(output[0] - rail) > RAIL_SHARE * vdd:
        raise SimulationError(f"the stage's output starts the sweep at {output[0]:.4g} V, at neither rail")
    away = np.abs(output - rail) - LEAVE_SHARE * vdd
    beyond = np.nonzero(away >= 0)[0]
    if len(beyond) == 0:
        return rail, None
    k = int(beyond[0])
    share = -away[k - 1] / (away[k] - away[k - 1])
    return rail, float(drive[k - 1] + share * (drive[k] - drive[k - 1]))


def stage_open(n_gate: np.ndarray, p_gate: np.ndarray, vdd: float) -> bool:
    """Whether a clocked stage's series devices are on over the whole sweep: n gate high, p gate low."""
    return bool(np.all(n_gate >= (1 - LEAVE_SHARE) * vdd) and np.all(p_gate <= LEAVE_SHARE * vdd))


class ReceiverBoard:
    base = Path(".")
    # The cache key carries this label, so it changes with every change to what measure() reads.
    measures = "charge over each edge's window; stage output leaving its rail on a sweep up and down; clock gates"

    def __init__(self, kit: Kit, corner: Corner, macro: str, netlist: Netlist, fixtures: list[PinFixture]):
        if len({fixture.tag for fixture in fixtures}) != len(fixtures):
            raise SimulationError("two pins share a board tag")
        self.corner = corner
        self.fixtures = fixtures
        leaves = list(dict.fromkeys(placement.leaf for fixture in fixtures for placement in fixture.placements))
        self.text = expand(
            "receiver_board.sp",
            macro=macro,
            corner=corner.name,
            models=kit.models,
            process=corner.process,
            netlist="\n".join(netlist.subcircuit(name).text for name in _closure(netlist, leaves)),
            temp=f"{corner.temp:g}",
            vdd=f"{corner.vdd:g}",
            t_rise=f"{T_RISE:g}",
            t_fall=f"{T_RISE + WINDOW:g}",
            ramp=f"{RAMP:g}",
            reltol=f"{RELTOL:g}",
            trtol=f"{TRTOL:g}",
            fixtures="\n\n".join(fixture.text() for fixture in fixtures),
            step=f"{STEP:g}",
            stop=f"{T_RISE + 2 * WINDOW:g}",
        )

    def state_count(self) -> int:
        return max(len(fixture.states()) for fixture in self.fixtures)

    def state_of(self, fixture: PinFixture, k: int) -> dict[tuple[int, str], int]:
        """The fixture's held levels in the board's k-th state; a fixture with fewer states stays on its last."""
        states = fixture.states()
        return states[min(k, len(states) - 1)]

    def points(self) -> list[Point]:
        vdd = self.corner.vdd
        analyses = {TRANSIENT: None, SWEEP_UP: f"dc v_drive 0 {vdd:g} {SWEEP_STEP:g}", SWEEP_DOWN: f"dc v_drive {vdd:g} 0 {-SWEEP_STEP:g}"}
        points = []
        for k in range(self.state_count()):
            alters = tuple((fixture.hold_name(*held), str(level)) for fixture in self.fixtures for held, level in self.state_of(fixture, k).items())
            points += [Point(alters=alters, analysis=analysis, settings=(("analysis", kind), ("state", k))) for kind, analysis in analyses.items()]
        return points

    def measure(self, session, point: Point) -> dict:
        settings = dict(point.settings)
        vdd = self.corner.vdd
        if settings["analysis"] == TRANSIENT:
            time = session.vector("time")
            stop = T_RISE + 2 * WINDOW
            if abs(time[-1] - stop) > 1e-3 * stop:
                raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {stop:.4g} s", session.deck, session.log_path)
            return {fixture.tag: edge_capacitances(time, session.vector(f"e_{fixture.tag}#branch"), vdd) for fixture in self.fixtures}

        drive = session.vector("drive")
        rising = settings["analysis"] == SWEEP_UP
        count = int(round(vdd / SWEEP_STEP)) + 1
        ends = (0.0, vdd) if rising else (vdd, 0.0)
        if len(drive) != count or abs(drive[0] - ends[0]) > 1e-9 or abs(drive[-1] - ends[1]) > 1e-9:
            raise SimulationError(f"the sweep ran {len(drive)} points from {drive[0]:.4g} V to {drive[-1]:.4g} V, not {count} from {ends[0]:g} V to {ends[1]:g} V", session.deck, session.log_path)
        results = {}
        for fixture in self.fixtures:
            found = []
            for k, placement in enumerate(fixture.placements):
                stage = placement.stage
                if stage.output is None:
                    found.append({"rail": None, "level": None, "open": False})
                    continue
                rail, level = leaving_level(drive, session.vector(fixture.node(k, stage.output)), vdd)
                opened = stage_open(*(session.vector(fixture.node(k, net)) for net in stage.clocks), vdd) if stage.clocks else True
                found.append({"rail": rail, "level": level, "open": opened})
            results[fixture.tag] = found
        return results


def _closure(netlist: Netlist, names: list[str]) -> list[str]:
    """The named subcircuits and every subcircuit they place, each once."""
    chosen: list[str] = []

    def visit(name: str):
        block = netlist.subcircuit(name)
        if block.key in chosen:
            return
        chosen.append(block.key)
        for instance in block.instances:
            visit(instance.subcircuit)

    for name in names:
        visit(name)
    return chosen
