"""The kit's Liberty of the macro, read for its input pins, and our Liberty of those pins."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from mextalk.liberty.reader import Header, LibertyError, read_header

_BITS = re.compile(r"^([A-Za-z_]\w*)\[(\d+)(?::(\d+))?\]$")
TYPE_FIELDS = ("base_type", "data_type", "bit_width", "bit_from", "bit_to")


def _text(value) -> str:
    return str(value).strip().strip('"')


def _bits(name: str) -> list[str]:
    """din0[31:0] as din0[31], ..., din0[0]; a single bit or a plain name as itself."""
    match = _BITS.match(name)
    if not match:
        return [name]
    base, first, last = match.group(1), int(match.group(2)), int(match.group(3) if match.group(3) is not None else match.group(2))
    step = -1 if last < first else 1
    return [f"{base}[{k}]" for k in range(first, last + step, step)]


@dataclass
class MacroPins:
    """The macro's input pins as the kit's Liberty declares them, with its capacitance of each."""

    header: Header
    types: dict[str, dict[str, str]]
    buses: dict[str, dict]
    pins: list[str]
    capacitance: dict[str, float]


def read_macro_pins(path: Path, macro: str) -> MacroPins:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    text = path.read_text(errors="replace")
    header = read_header(text, str(path))
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"cannot parse {path}: {error}") from error
    cells = [cell for cell in library.get_groups("cell") if _text(cell.args[0]) == macro]
    if len(cells) != 1:
        raise LibertyError(f"{path} has {len(cells)} cells named {macro}, not one")
    cell = cells[0]
    scale = header.capacitance_scale

    types = {}
    for group in library.get_groups("type"):
        name = _text(group.args[0])
        missing = [field for field in TYPE_FIELDS if group.get(field) is None]
        if missing:
            raise LibertyError(f"{path}: type {name} lacks {', '.join(missing)}")
        types[name] = {field: _text(group[field]) for field in TYPE_FIELDS}

    def capacitance(group, inherited, where: str) -> float:
        value = group.get("capacitance", inherited)
        if value is None:
            raise LibertyError(f"{path}: input {where} has no capacitance")
        try:
            number = float(_text(value))
        except ValueError as error:
            raise LibertyError(f"{path}: the capacitance of {where} is {value!r}, not a number") from error
        if not number > 0:
            raise LibertyError(f"{path}: the capacitance of {where} is {number}")
        return number * scale

    buses: dict[str, dict] = {}
    pins: list[str] = []
    found: dict[str, float] = {}
    for bus in cell.get_groups("bus"):
        name = _text(bus.args[0])
        if _text(bus.get("direction", "")) != "input":
            continue
        bus_type = _text(bus.get("bus_type", ""))
        if bus_type not in types:
            raise LibertyError(f"{path}: bus {name} has type {bus_type!r}, which the library does not declare")
        width = int(types[bus_type]["bit_width"])
        bits = []
        for pin in bus.get_groups("pin"):
            for bit in _bits(_text(pin.args[0])):
                found[bit] = capacitance(pin, bus.get("capacitance"), bit)
                bits.append(bit)
        if len(bits) != width or len(set(bits)) != width:
            raise LibertyError(f"{path}: bus {name} declares {len(set(bits))} bits, its type {bus_type} {width}")
        buses[name] = {"type": bus_type, "bits": bits}
        pins += bits
    for pin in cell.get_groups("pin"):
        name = _text(pin.args[0])
        if _text(pin.get("direction", "")) == "input":
            found[name] = capacitance(pin, None, name)
            pins.append(name)
    if not pins:
        raise LibertyError(f"{path}: {macro} has no input pin")
    return MacroPins(header, types, buses, pins, found)


def _number(value: float) -> str:
    return f"{value:.6g}"


def render(kit_pins: MacroPins, macro: str, library: str, corner, measured: dict[str, dict[str, float]], command: str) -> str:
    """A library of the one macro cell with its input pins and our capacitances, buses as the kit declares them.

    measured gives each pin's rise and fall capacitance in farads.
    """
    missing = [pin for pin in kit_pins.pins if pin not in measured]
    if missing:
        raise LibertyError(f"no measured capacitance for {', '.join(missing)}")
    header = kit_pins.header
    scale = header.capacitance_scale
    number, unit = header.capacitive_load_unit
    lines = [
        f"/* Written by `{command}` from ngspice runs of the macro's input stages; regenerate it, never edit it. */",
        f'library ("{library}") {{',
        "  delay_model : table_lookup;",
        f'  time_unit : "{header.units["time_unit"]}";',
        f'  voltage_unit : "{header.units["voltage_unit"]}";',
        f'  capacitive_load_unit ({_number(number)}, "{unit.lower()}");',
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
    ]
    used = list(dict.fromkeys(bus["type"] for bus in kit_pins.buses.values()))
    for name in used:
        lines.append(f"  type ({name}) {{")
        lines += [f"    {field} : {kit_pins.types[name][field]};" for field in TYPE_FIELDS]
        lines.append("  }")
    lines.append(f'  cell ("{macro}") {{')

    def pin_lines(pin: str, depth: str) -> list[str]:
        rise, fall = measured[pin]["rise"] / scale, measured[pin]["fall"] / scale
        return [
            f"{depth}pin ({pin}) {{",
            f"{depth}  direction : input;",
            f"{depth}  capacitance : {_number(0.5 * (rise + fall))};",
            f"{depth}  rise_capacitance : {_number(rise)};",
            f"{depth}  fall_capacitance : {_number(fall)};",
            f"{depth}}}",
        ]

    in_bus = {bit for bus in kit_pins.buses.values() for bit in bus["bits"]}
    for name, bus in kit_pins.buses.items():
        lines += [f"    bus ({name}) {{", f"      bus_type : {bus['type']};", "      direction : input;"]
        for bit in sorted(bus["bits"], key=lambda bit: int(_BITS.match(bit).group(2))):
            lines += pin_lines(bit, "      ")
        lines.append("    }")
    for pin in kit_pins.pins:
        if pin not in in_bus:
            lines += pin_lines(pin, "    ")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"
