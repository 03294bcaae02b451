"""A structural Verilog netlist of the bus: each bit's driver cell and the macro it drives."""

from __future__ import annotations

import re
from dataclasses import dataclass

from mextalk.handoff import HandoffError
from mextalk.handoff.case import BusCase
from mextalk.liberty.reader import KitLiberty, LibertyError
from mextalk.logic import FunctionError, parse_function, state_from_label

MACRO_INSTANCE = "macro"

_BIT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _stem(pin: str) -> str:
    match = _BIT.fullmatch(pin)
    if match:
        return f"{match.group(1)}_{match.group(2)}"
    if not _NAME.fullmatch(pin):
        raise HandoffError(f"the pin {pin!r} is neither a plain name nor a bus bit such as din0[3]")
    return pin


def driver_instance(pin: str) -> str:
    """The instance name of the cell that drives a macro pin."""
    return f"driver_{_stem(pin)}"


def input_port(pin: str, cell_input: str) -> str:
    """The top-level port that feeds one input of a bit's driver."""
    if not _NAME.fullmatch(cell_input):
        raise HandoffError(f"the cell input {cell_input!r} is not a plain name")
    return f"{_stem(pin)}_{cell_input}"


def buses(macro_pins: list[str]) -> dict[str, int]:
    """Each bus port of the macro and its width, from its pins' names; a scalar pin has width 0."""
    widths: dict[str, int] = {}
    for pin in macro_pins:
        match = _BIT.fullmatch(pin)
        name, width = (match.group(1), int(match.group(2)) + 1) if match else (_stem(pin), 0)
        if (widths.get(name, width) == 0) != (width == 0):
            raise HandoffError(f"the macro's pin {name} is given both as a bus and as a single pin")
        widths[name] = max(widths.get(name, 0), width)
    return widths


def write_verilog(case: BusCase, cells: dict[str, tuple[list[str], str]], macro_pins: list[str], command: str) -> str:
    """The bus as a module named after the case.

    `cells` gives each driver cell's input pins and output pin, and `macro_pins` every input
    pin of the macro, so that each of its buses the case uses is declared at full width; the
    bits the case does not drive stay unconnected.
    """
    if not _NAME.fullmatch(case.name):
        raise HandoffError(f"the case name {case.name!r} can't name a Verilog module")
    widths = buses(macro_pins)
    missing = [pin for pin in case.pins if pin not in macro_pins]
    if missing:
        raise HandoffError(f"{case.name}: {case.macro} has no input pin {', '.join(missing)}")
    ports, instances = [], []
    for bit in case.bits:
        if bit.cell not in cells:
            raise HandoffError(f"{case.name}: no pins are given for {bit.cell}, the driver of {bit.pin}")
        inputs, output = cells[bit.cell]
        if bit.input not in inputs:
            raise HandoffError(f"{case.name}: {bit.cell} has no input {bit.input}")
        connections = [f".{name}({input_port(bit.pin, name)})" for name in inputs]
        ports += [input_port(bit.pin, name) for name in inputs]
        connections.append(f".{output}({bit.pin})")
        instances.append(f"  {bit.cell} {driver_instance(bit.pin)} ({', '.join(connections)});")

    used = list(dict.fromkeys(_BIT.fullmatch(pin).group(1) if _BIT.fullmatch(pin) else pin for pin in case.pins))
    wires = [f"  wire [{widths[name] - 1}:0] {name};" if widths[name] else f"  wire {name};" for name in used]
    macro = ", ".join(f".{name}({name})" for name in used)
    lines = [
        f"// Written by `{command}`; regenerate it, never edit it.",
        f"module {case.name} ({', '.join(ports)});",
        *(f"  input {port};" for port in ports),
        *wires,
        "",
        *instances,
        f"  {case.macro} {MACRO_INSTANCE} ({macro});",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Driver:
    """One bit's driver cell: the input that switches it, the side inputs it holds and the arc's sense."""

    pin: str
    cell: str
    input: str
    output: str
    inputs: tuple[str, ...]
    side: tuple[tuple[str, int], ...]
    positive: bool

    @property
    def instance(self) -> str:
        return driver_instance(self.pin)

    def input_edge(self, output_edge: str) -> str:
        rises = (output_edge == "rise") == self.positive
        return "rise" if rises else "fall"


def read_driver(bit, liberty: KitLiberty) -> Driver:
    """A bit's driver from our Liberty's cell: its output, and the sense of its arc in the bit's state."""
    try:
        cell = liberty.cell(bit.cell)
        (output,) = cell.outputs
        function = parse_function(cell.outputs[output]["function"])
        side = state_from_label(bit.when)
    except (LibertyError, FunctionError, ValueError) as error:
        raise HandoffError(f"{bit.pin}: {bit.cell} can't drive the bit: {error}") from error
    inputs = list(cell.inputs)
    if bit.input not in inputs or set(side) | {bit.input} != set(inputs) or bit.input in side:
        raise HandoffError(f"{bit.pin}: {bit.input} when {bit.when or 'nothing'} must name one input of {bit.cell} and hold each other one of {', '.join(inputs)}")
    low = function.evaluate({**side, bit.input: 0})
    high = function.evaluate({**side, bit.input: 1})
    if low == high:
        raise HandoffError(f"{bit.pin}: {bit.cell}'s {output} does not follow {bit.input} when {bit.when}")
    return Driver(bit.pin, bit.cell, bit.input, output, tuple(inputs), tuple(side.items()), bool(high))
