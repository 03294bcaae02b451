"""Coupled met2 ladders and the cell-pair fixtures that the crosstalk benches' ngspice boards are made of."""

from __future__ import annotations

import numpy as np

from mextalk.bench import BenchError
from mextalk.cells.board import instance_nodes, subcircuit_ports
from mextalk.spice.deck import expand
from mextalk.spice.session import SimulationError


def ladder_lines(prefix: str, blocks: int, factors: list[tuple[float, float]] | None = None) -> str:
    """An aggressor line a and a victim line v in right-L blocks from the per-um values, with their coupling.

    With `factors`, one (coupling, conductance) pair per block, each block's coupling is
    scaled by its first factor and the block gains a bridge of gm_per_um scaled by its second.
    """
    if factors is not None and len(factors) != blocks:
        raise BenchError(f"a ladder of {blocks} blocks needs {blocks} factors, not {len(factors)}")
    lines = []
    for line in ("a", "v"):
        for k in range(1, blocks + 1):
            lines += [
                f"r_{prefix}{line}_{k} {prefix}{line}_{k - 1} {prefix}{line}_{k} {{r_per_um * length / {blocks}}}",
                f"c_{prefix}{line}_{k} {prefix}{line}_{k} 0 {{c_per_um * length / {blocks}}}",
            ]
    for k in range(1, blocks + 1):
        if factors is None:
            lines.append(f"c_{prefix}coupling_{k} {prefix}a_{k} {prefix}v_{k} {{cm_per_um * length / {blocks}}}")
            continue
        coupling, conductance = factors[k - 1]
        lines += [
            f"c_{prefix}coupling_{k} {prefix}a_{k} {prefix}v_{k} {{cm_per_um * length / {blocks} * {coupling:.9g}}}",
            f"r_{prefix}bridge_{k} {prefix}a_{k} {prefix}v_{k} {{1 / (gm_per_um * length / {blocks} * {conductance:.9g})}}",
        ]
    return "\n".join(lines)


def cell_ports(parts, cells: list[str]) -> tuple[str, dict[str, list[str]]]:
    """The deck lines that bring in models and cells, and each cell's subcircuit ports."""
    setup, ports_from = parts.kit.cell_setup(parts.corner, cells)
    try:
        return setup, {cell: subcircuit_ports(ports_from, cell) for cell in cells}
    except SimulationError as error:
        raise BenchError(str(error)) from error


def pair_fixture(parts, ports: dict[str, list[str]], tag: str, aggressor: str, victim: str, blocks: int, ladders: str) -> tuple[str, list[str]]:
    """One aggressor and one victim cell driving their lines into receivers, and the input nodes it adds.

    Every input has a source that ramps from before_NODE to after_NODE between ramp_start
    and ramp_end; a held input has both the same.
    """
    records = parts.records
    (receiver_pin,) = records[parts.receiver]["inputs"]
    (receiver_output,) = records[parts.receiver]["outputs"]
    sources, inputs, nodes = [], [], {}
    for role, cell in (("a", aggressor), ("v", victim)):
        for pin in records[cell]["inputs"]:
            node = f"{tag}_{role}_in_{pin.lower()}"
            nodes[(role, pin)] = node
            inputs.append(node)
            before, after = f"before_{node}", f"after_{node}"
            sources += [f".param {before}=0 {after}=0", f"v_{node} {node} 0 pwl(0 {{{before}}} {{ramp_start}} {{{before}}} {{ramp_end}} {{{after}}})"]
    (aggressor_output,) = records[aggressor]["outputs"]
    (victim_output,) = records[victim]["outputs"]
    aggressor_nodes = {pin: nodes[("a", pin)] for pin in records[aggressor]["inputs"]} | {aggressor_output: f"{tag}_a_0"}
    victim_nodes = {pin: nodes[("v", pin)] for pin in records[victim]["inputs"]} | {victim_output: f"{tag}_v_0"}
    receiver_ports = ports[parts.receiver]
    text = expand(
        "glitch_fixture.sp",
        tag=tag, aggressor=aggressor, victim=victim, receiver=parts.receiver,
        sources="\n".join(sources),
        aggressor_ports=instance_nodes(ports[aggressor], aggressor_nodes, aggressor),
        victim_ports=instance_nodes(ports[victim], victim_nodes, victim),
        aggressor_receiver_ports=instance_nodes(receiver_ports, {receiver_pin: f"{tag}_a_{blocks}", receiver_output: f"{tag}_a_out"}, parts.receiver),
        victim_receiver_ports=instance_nodes(receiver_ports, {receiver_pin: f"{tag}_v_{blocks}", receiver_output: f"{tag}_v_out"}, parts.receiver),
        ladders=ladders,
    )
    return text, inputs


def input_alters(inputs: list[str], levels: dict[str, tuple[float, float]]) -> list[tuple[str, str]]:
    """The before and after value of every input of a board; an input a run does not name is held at 0."""
    alters = []
    for node in inputs:
        before, after = levels.get(node, (0.0, 0.0))
        alters += [(f"before_{node}", f"{before:.9g}"), (f"after_{node}", f"{after:.9g}")]
    return alters


def ramp_window(header, slew: float, edge: str, origin: float) -> tuple[float, float]:
    """The start and length of an input ramp of `slew` whose threshold crossing falls at `origin`."""
    ramp = header.ramp_length(slew, edge)
    start = origin - header.threshold("input", edge) * ramp
    if not start > 0.0:
        # ngspice takes a PWL time before zero with only a warning, and starts the ramp partway up
        raise BenchError(f"an input ramp of {slew:.4g} s would start at {start:.4g} s, before the run does")
    return start, ramp



def input_edge(inputs: tuple[tuple[str, float, float], ...]) -> str:
    """The way the moving one of a cell's inputs goes, from its (pin, before, after) levels."""
    return next(("rise" if before < after else "fall") for _, before, after in inputs if before != after)


def packed(by_fixture: dict[str, list]) -> list[list]:
    """Runs of at most one entry per fixture, each fixture's entries taken in turn."""
    return [[listed[k] for listed in by_fixture.values() if k < len(listed)] for k in range(max(len(listed) for listed in by_fixture.values()))]


def moving(inputs: list[str], values: dict[str, str]) -> set[str]:
    """The fixtures, by tag, whose aggressor's input moves in a run."""
    return {node.split("_a_in_")[0] for node in inputs if "_a_in_" in node and float(values[f"before_{node}"]) != float(values[f"after_{node}"])}


def run_time(session, analysis: str) -> np.ndarray:
    """The time vector of a transient, which must reach the transient's stop time."""
    time = session.vector("time")
    end = float(analysis.split()[2])
    if abs(time[-1] - end) > 1e-6 * end:
        raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {end:.4g} s", session.deck, session.log_path)
    return time
