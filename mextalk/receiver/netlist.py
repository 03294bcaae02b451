"""The macro's SPICE netlist, each input pin followed down to the transistors it reaches."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from mextalk.receiver import ReceiverError

# An X line is a transistor when its model is one of the kit's MOS devices
TRANSISTOR_MODEL = re.compile(r"^sky130_fd_pr__\w*([np])fet\w*$", re.IGNORECASE)
TERMINALS = ("drain", "gate", "source", "bulk")

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    multiplier: float

    def terminals(self) -> dict[str, str]:
        return {terminal: getattr(self, terminal) for terminal in TERMINALS}

    def channel(self) -> tuple[str, str]:
        return self.drain, self.source


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple[str, ...]
    subcircuit: str


@dataclass
class Subcircuit:
    """One .subckt block; nets are kept in lower case, since SPICE reads names without case."""

    name: str
    ports: tuple[str, ...]
    line: int
    text: str = ""
    directions: dict[str, str] = field(default_factory=dict)
    transistors: list[Transistor] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    @property
    def key(self) -> str:
        return self.name.lower()

    def port_name(self, net: str) -> str:
        """A port as the netlist writes it."""
        for port in self.ports:
            if port.lower() == net:
                return port
        raise ReceiverError(f"{self.name} has no port {net}")

    def touching(self, net: str) -> list[tuple[Transistor, str]]:
        """Every transistor terminal on a net, as (device, terminal)."""
        return [(device, terminal) for device in self.transistors for terminal, node in device.terminals().items() if node == net]


@dataclass
class Netlist:
    path: str
    subcircuits: dict[str, Subcircuit]

    def subcircuit(self, name: str) -> Subcircuit:
        found = self.subcircuits.get(name.lower())
        if found is None:
            raise ReceiverError(f"{self.path} has no subcircuit {name}")
        return found

    def inputs(self, top: str) -> list[str]:
        """The top subcircuit's input pins in the order of its *.PININFO line."""
        cell = self.subcircuit(top)
        if not cell.directions:
            raise ReceiverError(f"{self.path}: {top} has no *.PININFO line, so its inputs are unknown")
        return [cell.port_name(name) for name, direction in cell.directions.items() if direction == "I"]


def _logical_lines(text: str, where: str):
    """(line number, text) of each statement with its continuations joined, and each *.PININFO line."""
    current: list | None = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if line.lower().startswith("*.pininfo"):
                if current is not None:
                    yield current
                    current = None
                yield number, line
            continue
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if current is None:
                raise ReceiverError(f"{where}:{number}: a continuation line with nothing to continue")
            current[1] += " " + line[1:].strip()
            continue
        if current is not None:
            yield current
        current = [number, line]
    if current is not None:
        yield current


def parse_netlist(text: str, where: str = "netlist") -> Netlist:
    subcircuits: dict[str, Subcircuit] = {}
    pending: list[tuple[Subcircuit, int, list[str], dict[str, str]]] = []
    open_block: Subcircuit | None = None
    block_lines: list[str] = []
    lines = text.splitlines()

    for number, line in _logical_lines(text, where):
        words = line.split()
        head = words[0].lower()
        if head == "*.pininfo":
            if open_block is None:
                raise ReceiverError(f"{where}:{number}: a *.PININFO line outside a subcircuit")
            for word in words[1:]:
                name, _, direction = word.rpartition(":")
                if not name or direction.upper() not in ("I", "O", "B"):
                    raise ReceiverError(f"{where}:{number}: cannot read the pin {word!r}")
                open_block.directions[name.lower()] = direction.upper()
            continue
        if head == ".subckt":
            if open_block is not None:
                raise ReceiverError(f"{where}:{number}: .subckt inside {open_block.name}, which has no .ends")
            if len(words) < 2:
                raise ReceiverError(f"{where}:{number}: .subckt with no name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            open_block = Subcircuit(words[1], ports, number)
            if open_block.key in subcircuits:
                raise ReceiverError(f"{where}:{number}: a second subcircuit {words[1]}")
            block_start = number
            continue
        if head == ".ends":
            if open_block is None:
                raise ReceiverError(f"{where}:{number}: .ends with no subcircuit open")
            open_block.text = "\n".join(lines[block_start - 1 : number])
            subcircuits[open_block.key] = open_block
            open_block = None
            continue
        if head == ".end":
            break
        if open_block is None:
            raise ReceiverError(f"{where}:{number}: cannot read {words[0]!r} outside a subcircuit")
        letter = head[0]
        if letter not in "xm":
            raise ReceiverError(f"{where}:{number}: cannot trace through the element {words[0]} of {open_block.name}")
        positional = [word for word in words if "=" not in word]
        parameters = {}
        for word in words:
            if "=" in word:
                name, _, value = word.partition("=")
                parameters[name.lower()] = value
        if len(positional) < 3:
            raise ReceiverError(f"{where}:{number}: {words[0]} names no nodes")
        pending.append((open_block, number, positional, parameters))
    if open_block is not None:
        raise ReceiverError(f"{where}: subcircuit {open_block.name} has no .ends")

    # Instances name subcircuits defined anywhere in the file, so they are resolved last
    for block, number, positional, parameters in pending:
        name, nets, model = positional[0], [net.lower() for net in positional[1:-1]], positional[-1]
        if model.lower() in subcircuits and name[0] in "xX":
            child = subcircuits[model.lower()]
            if len(nets) != len(child.ports):
                raise ReceiverError(f"{where}:{number}: {name} in {block.name} gives {len(nets)} nodes to {child.name}, which has {len(child.ports)} ports")
            block.instances.append(Instance(name, tuple(nets), child.key))
            continue
        kind = TRANSISTOR_MODEL.match(model)
        if kind is None:
            raise ReceiverError(f"{where}:{number}: {name} in {block.name} names {model}, which is neither a subcircuit of the file nor a transistor model")
        if len(nets) != 4:
            raise ReceiverError(f"{where}:{number}: transistor {name} in {block.name} has {len(nets)} terminals, not 4")
        try:
            width, length = (spice_number(parameters[key]) for key in ("w", "l"))
            multiplier = spice_number(parameters.get("m", parameters.get("mult", "1")))
        except (KeyError, ValueError) as error:
            raise ReceiverError(f"{where}:{number}: transistor {name} in {block.name}: cannot read its w, l and m ({error})") from error
        block.transistors.append(Transistor(name, kind.group(1).lower(), model, *nets, width, length, multiplier))
    return Netlist(where, subcircuits)


def read_netlist(path: Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise ReceiverError(f"missing netlist {path}")
    return parse_netlist(path.read_text(errors="replace"), str(path))


@dataclass(frozen=True)
class Hop:
    """One level down: the instance, the subcircuit it places and the port the net enters by."""

    instance: str
    subcircuit: str
    port: str


@dataclass(frozen=True)
class Reach:
    """A transistor terminal a net reaches, and the levels it went down to get there."""

    hops: tuple[Hop, ...]
    device: str
    terminal: str

    @property
    def path(self) -> tuple[str, ...]:
        return tuple(hop.instance for hop in self.hops)


@dataclass
class PinTrace:
    pin: str
    top: str
    reaches: list[Reach]

    def leaves(self) -> dict[tuple[str, ...], tuple[str, list[str]]]:
        """Each leaf instance the pin reaches: its subcircuit and the ports the pin enters it by."""
        found: dict[tuple[str, ...], tuple[str, list[str]]] = {}
        for reach in self.reaches:
            leaf, port = (reach.hops[-1].subcircuit, reach.hops[-1].port) if reach.hops else (self.top, self.pin)
            ports = found.setdefault(reach.path, (leaf, []))[1]
            if port not in ports:
                ports.append(port)
        return found

    def pass_throughs(self) -> list[str]:
        """The levels that only pass the pin's net on, with the port it enters each by."""
        ends = {reach.path for reach in self.reaches}
        found = {}
        for reach in self.reaches:
            for depth in range(1, len(reach.hops)):
                path = reach.path[:depth]
                if path not in ends:
                    hop = reach.hops[depth - 1]
                    found["/".join(path)] = f"{'/'.join(path)} ({hop.subcircuit}, port {hop.port})"
        return list(found.values())


class Tracer:
    """Follows nets down a netlist's hierarchy; each subcircuit port is followed once."""

    def __init__(self, netlist: Netlist):
        self.netlist = netlist
        self._known: dict[tuple[str, str], tuple[Reach, ...]] = {}
        self._open: set[tuple[str, str]] = set()

    def reaches(self, subcircuit: str, net: str) -> tuple[Reach, ...]:
        block = self.netlist.subcircuit(subcircuit)
        key = (block.key, net.lower())
        if key in self._known:
            return self._known[key]
        if key in self._open:
            raise ReceiverError(f"{self.netlist.path}: {block.name} places itself, through net {net}")
        self._open.add(key)
        found = [Reach((), device.name, terminal) for device, terminal in block.touching(key[1])]
        for instance in block.instances:
            child = self.netlist.subcircuits[instance.subcircuit]
            for position, node in enumerate(instance.nets):
                if node == key[1]:
                    hop = Hop(instance.name, child.name, child.ports[position])
                    found += [Reach((hop,) + reach.hops, reach.device, reach.terminal) for reach in self.reaches(child.key, child.ports[position])]
        self._open.discard(key)
        self._known[key] = tuple(found)
        return self._known[key]

    def pin(self, top: str, pin: str) -> PinTrace:
        block = self.netlist.subcircuit(top)
        if pin.lower() not in (port.lower() for port in block.ports):
            raise ReceiverError(f"{top} has no pin {pin}")
        reaches = list(self.reaches(top, pin))
        if not reaches:
            raise ReceiverError(f"pin {pin} of {top} reaches no transistor")
        return PinTrace(pin, block.name, reaches)

    def rails(self, top: str, power: str, ground: str) -> dict[tuple[str, ...], dict[str, str]]:
        """Each leaf instance the rails reach, with the ports they enter it by and which rail each is."""
        found: dict[tuple[str, ...], dict[str, str]] = {}
        for rail, name in (("power", power), ("ground", ground)):
            trace = self.pin(top, name)
            for path, (_, ports) in trace.leaves().items():
                for port in ports:
                    taken = found.setdefault(path, {})
                    if taken.get(port.lower(), rail) != rail:
                        raise ReceiverError(f"{'/'.join(path)}: port {port} is on both rails")
                    taken[port.lower()] = rail
        return found


@dataclass(frozen=True)
class Stage:
    """The first stage of a pin inside its leaf: what it is and the net it drives."""

    kind: str
    phrase: str
    output: str | None
    devices: tuple[str, ...] = ()
    series: tuple[str, ...] = ()
    clocks: tuple[str, ...] = ()


def _other_end(device: Transistor, net: str) -> str:
    return device.source if device.drain == net else device.drain


def _to_rail(devices: list[Transistor], rails: set[str]) -> str | None:
    """The net the group's channel drives, where its other end is on one of the rails."""
    ends = {_other_end(device, rail) for device in devices for rail in rails if rail in device.channel()}
    touching = all(any(rail in device.channel() for rail in rails) for device in devices)
    return ends.pop() if touching and len(ends) == 1 else None


def _groups(devices: list[Transistor]) -> dict[tuple[str, frozenset], list[Transistor]]:
    """Devices in parallel (same type, same two channel nets) as one."""
    found: dict[tuple[str, frozenset], list[Transistor]] = {}
    for device in devices:
        found.setdefault((device.kind, frozenset(device.channel())), []).append(device)
    return found


def _series(leaf: Subcircuit, net: str, kind: str, own: list[Transistor], ports: set[str]) -> list[Transistor] | None:
    """The one group of devices that continues a stack from an internal net, or None."""
    if net in ports:
        return None
    others = [device for device, terminal in leaf.touching(net) if device not in own and terminal in ("drain", "source")]
    if any(device.gate == net for device, _ in leaf.touching(net)):
        return None
    groups = _groups(others)
    if len(groups) != 1:
        return None
    ((group_kind, _), devices), = groups.items()
    return devices if group_kind == kind and len({device.gate for device in devices}) == 1 else None


def first_stage(leaf: Subcircuit, port: str, supplies: dict[str, str]) -> Stage:
    """Name the stage the port gates: a plain inverter, a clocked inverter, or what it is otherwise."""
    net = port.lower()
    power = {name for name, rail in supplies.items() if rail == "power"}
    ground = {name for name, rail in supplies.items() if rail == "ground"}
    gated = [device for device in leaf.transistors if device.gate == net]
    if not gated:
        channel = sorted({device.name for device, terminal in leaf.touching(net)})
        return Stage("pass", f"no gate: {port} reaches the channel of {', '.join(channel)}", None)

    groups = _groups(gated)
    n_groups = [devices for (kind, _), devices in groups.items() if kind == "n"]
    p_groups = [devices for (kind, _), devices in groups.items() if kind == "p"]
    names = tuple(device.name for device in gated)
    if len(n_groups) == 1 and len(p_groups) == 1:
        (n_devices,), (p_devices,) = n_groups, p_groups
        n_end, p_end = _to_rail(n_devices, ground), _to_rail(p_devices, power)
        n_label, p_label = "+".join(d.name for d in n_devices), "+".join(d.name for d in p_devices)
        if n_end is not None and n_end == p_end:
            return Stage("inverter", f"plain inverter: {n_label} (n) and {p_label} (p) gated by {port}, drains on {n_end}, sources on the rails", n_end, names)
        if n_end is not None and p_end is not None:
            ports = {name.lower() for name in leaf.ports}
            n_series = _series(leaf, n_end, "n", n_devices, ports)
            p_series = _series(leaf, p_end, "p", p_devices, ports)
            if n_series and p_series:
                n_out, p_out = _other_end(n_series[0], n_end), _other_end(p_series[0], p_end)
                clocks = (n_series[0].gate, p_series[0].gate)
                if n_out == p_out and net not in clocks and all(_other_end(d, n_end) == n_out for d in n_series) and all(_other_end(d, p_end) == p_out for d in p_series):
                    series = tuple(device.name for device in n_series + p_series)
                    return Stage(
                        "clocked inverter",
                        f"clocked inverter: {n_label} (n) and {p_label} (p) gated by {port}, in series with "
                        f"{'+'.join(d.name for d in n_series)} (n, gated by {clocks[0]}) and {'+'.join(d.name for d in p_series)} (p, gated by {clocks[1]}) to {n_out}",
                        n_out, names, series, clocks,
                    )
    count = f"{sum(len(g) for g in n_groups)} n and {sum(len(g) for g in p_groups)} p devices"
    return Stage("other", f"neither a plain nor a clocked inverter: {port} gates {count} ({', '.join(names)})", None, names)


# Why the first stage decides, by its kind
DECIDES = {
    "inverter": "the inverter is the pin's only stage before its output; every stage after it takes its output alone and only restores the level it passes",
    "clocked inverter": "the clocked inverter drives the latch's storage node, and the latch keeps whichever side of its trip point that node is on when the clock closes it; the inverter after it only restores that level",
}


def port_roles(leaf: Subcircuit, entered: list[str], supplies: dict[str, str]) -> dict[str, str]:
    """Each port of a leaf on the board: the pin, a rail, held (it reaches gates only) or open."""
    roles = {}
    entered_keys = {port.lower() for port in entered}
    for port in leaf.ports:
        key = port.lower()
        touching = leaf.touching(key)
        if key in entered_keys:
            roles[port] = "pin"
        elif key in supplies:
            roles[port] = supplies[key]
        elif touching and all(terminal == "gate" for _, terminal in touching):
            roles[port] = "held"
        else:
            roles[port] = "open"
    return roles
