"""A cell's output stage from its netlist, and which of its arcs drive that stage through an internal node."""

from __future__ import annotations

import re
from dataclasses import dataclass

from mextalk import logic
from mextalk.bench.pairs import ARC

# The kit's supply ports and the level each stands at
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

_SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
_MODELS = {"n": re.compile(r"nfet|nmos", re.IGNORECASE), "p": re.compile(r"pfet|pmos", re.IGNORECASE)}


class NetlistError(ValueError):
    """A cell missing from a netlist, or a line of it that can't be read as a transistor."""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: tuple[str, ...] = ()

    @property
    def polarity(self) -> str:
        return "n" if _MODELS["n"].search(self.model) else "p"

    def conducts(self, gate_level: int) -> bool:
        """A switch: an nfet conducts with its gate at 1, a pfet at 0."""
        return bool(gate_level) == (self.polarity == "n")


@dataclass(frozen=True)
class Subcircuit:
    cell: str
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]
    header: str
    body: tuple[str, ...]

    def nets(self) -> set[str]:
        return {net for device in self.transistors for net in (device.drain, device.gate, device.source, device.bulk)}


@dataclass(frozen=True)
class Verdict:
    """One arc's stages: two when its output stage follows one internal net alone in the arc's state."""

    key: str
    two_stage: bool
    internal: str | None
    reason: str


def _logical_lines(text: str) -> list[str]:
    """The netlist's lines with each '+' continuation joined to the line before it."""
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuit(text: str, cell: str) -> Subcircuit:
    """The cell's ports and transistors; a cell found twice, never closed or with a line that isn't a transistor fails."""
    lines = _logical_lines(text)
    starts = [index for index, line in enumerate(lines) if (match := _SUBCIRCUIT.match(line)) and match.group(1) == cell]
    if not starts:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    if len(starts) > 1:
        raise NetlistError(f"the netlist holds {len(starts)} subcircuits named {cell}")
    header = lines[starts[0]]
    ports = tuple(word for word in _SUBCIRCUIT.match(header).group(2).split() if "=" not in word)
    body: list[str] = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.lower().startswith(".subckt"):
            raise NetlistError(f"the subcircuit {cell} opens another before its .ends")
        body.append(line)
    else:
        raise NetlistError(f"the subcircuit {cell} has no .ends")

    transistors = []
    for line in body:
        if not line or line.startswith("*"):
            continue
        transistors.append(_transistor(line, cell))
    if not transistors:
        raise NetlistError(f"the subcircuit {cell} holds no transistor")
    return Subcircuit(cell, ports, tuple(transistors), header, tuple(body))


def _transistor(line: str, cell: str) -> Transistor:
    """`X0 d g s b model w=.. l=..` (or an M line), checked word by word."""
    words = line.split()
    nodes = [word for word in words if "=" not in word]
    parameters = words[len(nodes):]
    if words[0][0] not in "xXmM" or len(nodes) != 6 or any("=" not in word for word in parameters):
        raise NetlistError(f"{cell}: can't read {line!r} as a transistor (name, drain, gate, source, bulk, model, parameters)")
    name, drain, gate, source, bulk, model = nodes
    if not any(pattern.search(model) for pattern in _MODELS.values()):
        raise NetlistError(f"{cell}: {line!r} names {model}, which is no nfet or pfet")
    return Transistor(name, drain, gate, source, bulk, model, tuple(parameters))


def output_stage(subcircuit: Subcircuit, output: str, supplies: dict[str, int] = SUPPLY_LEVELS) -> tuple[Transistor, ...]:
    """The transistors channel-connected to the output through drains and sources, up to the supplies."""
    if output not in subcircuit.ports:
        raise NetlistError(f"{output} is no port of {subcircuit.cell}")
    found: list[Transistor] = []
    reached, frontier = {output}, [output]
    while frontier:
        net = frontier.pop()
        for device in subcircuit.transistors:
            if device in found or net not in (device.drain, device.source):
                continue
            found.append(device)
            other = device.source if device.drain == net else device.drain
            if other not in supplies and other not in reached:
                reached.add(other)
                frontier.append(other)
    if not found:
        raise NetlistError(f"no transistor of {subcircuit.cell} reaches {output}")
    return tuple(sorted(found, key=lambda device: subcircuit.transistors.index(device)))


def _conducts_to(stage: tuple[Transistor, ...], levels: dict[str, int], output: str, supplies: dict[str, int]) -> tuple[bool, bool]:
    """Whether the output reaches a supply at 1 and one at 0 through transistors that conduct."""
    reached, frontier = {output}, [output]
    while frontier:
        net = frontier.pop()
        if net in supplies:
            continue
        for device in stage:
            if net in (device.drain, device.source) and device.conducts(levels[device.gate]):
                other = device.source if device.drain == net else device.drain
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
    rails = {supplies[net] for net in reached if net in supplies}
    return 1 in rails, 0 in rails


def split_key(key: str) -> tuple[str, str, str, str, dict[str, int]]:
    """A drivers key, with or without its corner, as cell, switching pin, output, edge and side state."""
    words = key.split("/")
    arc = ARC.match("/".join(words[:2])) if len(words) in (2, 3) else None
    if arc is None:
        raise NetlistError(f"{key!r} is not an arc key such as CELL/A-Y_rise_when_B/CORNER")
    try:
        side = logic.state_from_label(arc["when"] or "")
    except ValueError as error:
        raise NetlistError(f"{key}: {error}") from error
    return arc["cell"], arc["pin"], arc["output"], arc["edge"], side


def classify(text: str, key: str, supplies: dict[str, int] = SUPPLY_LEVELS) -> Verdict:
    """Whether an arc is two-stage, by its cell's netlist (design review R2-1).

    Every gate of the output stage must be one internal net, a supply or a side input held in
    the arc's state, and with the side inputs at that state the stage's pull-up and pull-down
    must conduct alike at either level of the switching pin, for either level of the internal
    net. The stage must then invert the internal net.
    """
    cell, pin, output, _, side = split_key(key)
    subcircuit = read_subcircuit(text, cell)
    rails = [port for port in subcircuit.ports if port in supplies]
    if {supplies[port] for port in rails} != {0, 1}:
        raise NetlistError(f"{cell} has no supply port at each level among {', '.join(subcircuit.ports)}")
    inputs = [port for port in subcircuit.ports if port not in supplies and port != output]
    if pin not in inputs or pin in side or set(side) != set(inputs) - {pin}:
        raise NetlistError(f"{key}: the switching pin and the side state must set each input of {cell} ({', '.join(inputs)}) once")

    stage = output_stage(subcircuit, output, supplies)
    channel = {net for device in stage for net in (device.drain, device.source)}
    reached = sorted(channel & set(inputs))
    if reached:
        return Verdict(key, False, None, f"the output's channel reaches the input {', '.join(reached)}")
    gates = list(dict.fromkeys(device.gate for device in stage))
    if output in gates:
        return Verdict(key, False, None, f"{output} gates its own output stage")
    internal = [net for net in gates if net not in subcircuit.ports]
    if not internal:
        return Verdict(key, False, None, f"the output stage is gated by inputs alone ({', '.join(net for net in gates if net in inputs)})")
    if len(internal) > 1:
        return Verdict(key, False, None, f"the output stage is gated by {len(internal)} internal nets, {', '.join(internal)}")

    (net,) = internal
    held = {port: level for port, level in supplies.items() if port in subcircuit.ports} | side
    conduction = {}
    for level in (0, 1):
        for switching in (0, 1):
            conduction[level, switching] = _conducts_to(stage, held | {net: level, pin: switching}, output, supplies)
        if conduction[level, 0] != conduction[level, 1]:
            which = [name for name, index in (("pull-up", 0), ("pull-down", 1)) if conduction[level, 0][index] != conduction[level, 1][index]]
            return Verdict(key, False, net, f"with {net} at {level}, the {' and '.join(which)} follow{'s' if len(which) == 1 else ''} {pin}")
    if conduction[0, 0] != (True, False) or conduction[1, 0] != (False, True):
        return Verdict(key, False, net, f"in the arc's state the output stage does not invert {net}")
    statics = sorted(set(gates) & set(side))
    held_text = f" with {', '.join(f'{port} at {side[port]}' for port in statics)}" if statics else ""
    masked = f"; {pin} gates it but decides no conduction" if pin in gates else ""
    return Verdict(key, True, net, f"the output stage inverts {net}{held_text}{masked}")


def split_subcircuit(text: str, cell: str, internal: str) -> tuple[str, str]:
    """A copy of the cell's subcircuit under a new name, with the internal net added as its last port."""
    subcircuit = read_subcircuit(text, cell)
    if internal in subcircuit.ports:
        raise NetlistError(f"{internal} is already a port of {cell}")
    if internal not in subcircuit.nets():
        raise NetlistError(f"{cell} has no net {internal}")
    name = f"{cell}__split_{re.sub(r'[^A-Za-z0-9_]', '_', internal)}"
    parameters = [word for word in _SUBCIRCUIT.match(subcircuit.header).group(2).split() if "=" in word]
    header = " ".join([".subckt", name, *subcircuit.ports, internal, *parameters])
    return name, "\n".join([header, *subcircuit.body, ".ends"]) + "\n"
