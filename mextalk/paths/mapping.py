"""Yosys maps small designs onto the cells of one Liberty; the result comes back as a netlist."""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mextalk.liberty.reader import KitLiberty
from mextalk.logic import Node, parse_function

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "yosys" / "map.tcl"
RTL = ROOT / "tests" / "cases" / "rtl"
MAPPED = Path("build/paths")

# A hang guard only: a design maps in about a second.
TIMEOUT_S = 120

CONSTANTS = ("0", "1")

_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)


class MappingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    rtl: Path
    top: str


DESIGNS = {
    "compare4": Design("compare4", RTL / "compare4.v", "compare4"),
    "larger4": Design("larger4", RTL / "larger4.v", "larger4"),
}


@dataclass(frozen=True)
class Instance:
    """One cell of the mapped design; each pin holds a net name, or "0" or "1" where it is tied."""

    name: str
    cell: str
    pins: dict[str, str]


@dataclass(frozen=True)
class Netlist:
    """A mapped design with its ports bit by bit, such as a[0], and one name for each net."""

    top: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    instances: tuple[Instance, ...]
    nets: tuple[str, ...]

    @property
    def cells(self) -> set[str]:
        return {instance.cell for instance in self.instances}


def cell_functions(liberty: Path) -> dict[str, dict[str, Node]]:
    """Each cell's output functions, by output pin, as the Liberty writes them."""
    library = KitLiberty(liberty)
    return {cell: {pin: parse_function(entry["function"]) for pin, entry in library.cell(cell).outputs.items()} for cell in liberty_cells(liberty)}


def settle(netlist: Netlist, functions: dict[str, dict[str, Node]], levels: dict[str, int]) -> dict[str, int]:
    """Every net's level for one input vector, each cell evaluated once its inputs are known."""
    missing = set(netlist.inputs) - set(levels)
    if missing:
        raise MappingError(f"{netlist.top}: no level for {', '.join(sorted(missing))}")
    values = dict(levels)
    pending = list(netlist.instances)
    while pending:
        waiting = []
        for instance in pending:
            outputs = functions[instance.cell]
            inputs = {pin: int(net) if net in CONSTANTS else values.get(net) for pin, net in instance.pins.items() if pin not in outputs}
            if None in inputs.values():
                waiting.append(instance)
                continue
            for pin, function in outputs.items():
                if pin in instance.pins:
                    values[instance.pins[pin]] = function.evaluate(inputs)
        if len(waiting) == len(pending):
            raise MappingError(f"{netlist.top}: {', '.join(instance.name for instance in waiting)} never settle; the netlist has a loop")
        pending = waiting
    return values


def liberty_cells(liberty: Path) -> set[str]:
    """The names of the cell groups of a Liberty file."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"missing Liberty file {liberty}")
    cells = set(_CELL.findall(liberty.read_text()))
    if not cells:
        raise MappingError(f"{liberty} holds no cell group")
    return cells


def map_design(name: str, liberty: Path, out: Path) -> Netlist:
    """Map one of DESIGNS onto the cells of `liberty`, writing NAME.v, NAME.json and NAME.log into `out`."""
    if name not in DESIGNS:
        raise MappingError(f"no design {name}; the designs are {', '.join(DESIGNS)}")
    design = DESIGNS[name]
    liberty = Path(liberty).resolve()
    if not design.rtl.is_file():
        raise MappingError(f"missing RTL file {design.rtl}")
    cells = liberty_cells(liberty)
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH; the mapping needs it")

    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    stem = out / name
    log = out / f"{name}.log"
    for suffix in (".v", ".json"):
        Path(f"{stem}{suffix}").unlink(missing_ok=True)

    # ABC has hung where TERM is unset or dumb and TMPDIR is a long path; a short TMPDIR avoids it.
    environment = {
        **os.environ,
        "MAP_RTL": str(design.rtl),
        "MAP_TOP": design.top,
        "MAP_LIBERTY": str(liberty),
        "MAP_OUT": str(stem),
        "TMPDIR": "/tmp",
    }
    try:
        result = subprocess.run([yosys, "-c", str(SCRIPT)], cwd=out, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        log.write_text(_text(error.stdout) + _text(error.stderr))
        raise MappingError(f"yosys did not map {name} within {TIMEOUT_S} s; see {log}") from error
    output = result.stdout + result.stderr
    log.write_text(output)

    # Our own paths are taken out first: a folder named after a test may hold either word.
    lines = output.splitlines()
    for path in sorted({str(design.rtl), str(liberty), str(out)}, key=len, reverse=True):
        lines = [line.replace(path, "") for line in lines]
    if result.returncode != 0:
        errors = [line.strip() for line in lines if "error" in line.lower()]
        found = errors[-1] if errors else "no error line"
        raise MappingError(f"yosys exited with status {result.returncode} on {name}: {found}; see {log}")
    warnings = [line.strip() for line in lines if "warning" in line.lower()]
    if warnings:
        raise MappingError(f"yosys warned {len(warnings)} times on {name}, first: {warnings[0]}; see {log}")

    mapped = _load(Path(f"{stem}.json"))
    check_mapped(mapped, design.top, cells)
    return netlist_from_json(mapped, design.top, f"{stem}.json")


def map_all(liberty: Path, out: Path) -> dict[str, Netlist]:
    return {name: map_design(name, liberty, out) for name in DESIGNS}


def check_mapped(mapped: dict, top: str, cells: set[str]) -> None:
    """Every instance of `top` in Yosys's JSON must be one of `cells`, and there must be one at least."""
    module = _module(mapped, top, "the mapped JSON")
    instances = module.get("cells") or {}
    if not isinstance(instances, dict) or not instances:
        raise MappingError(f"{top} maps to no cell")
    types = {instance.get("type", "") for instance in instances.values()}
    generic = sorted(kind for kind in types if kind.startswith("$"))
    if generic:
        raise MappingError(f"{top} keeps generic cells: {', '.join(generic)}")
    foreign = sorted(types - set(cells))
    if foreign:
        raise MappingError(f"{top} has cells the Liberty does not hold: {', '.join(foreign)}")


def read_netlist(json_path: Path, top: str) -> Netlist:
    json_path = Path(json_path)
    return netlist_from_json(_load(json_path), top, str(json_path))


def netlist_from_json(mapped: dict, top: str, where: str = "the mapped JSON") -> Netlist:
    module = _module(mapped, top, where)
    try:
        ports = module["ports"]
        netnames = module["netnames"]
        instances = module.get("cells", {})
        names = _bit_names(ports, netnames, where)

        inputs: list[str] = []
        outputs: list[str] = []
        port_bits: dict[int, str] = {}
        for port, entry in ports.items():
            direction = entry["direction"]
            if direction not in ("input", "output"):
                raise MappingError(f"{where}: port {port} is {direction}; the designs are combinational")
            for bit, label in zip(entry["bits"], _labels(port, netnames.get(port, entry))):
                if bit in CONSTANTS or not isinstance(bit, int):
                    raise MappingError(f"{where}: port bit {label} is tied to {bit!r}; the Liberty has no tie cell")
                if bit in port_bits:
                    raise MappingError(f"{where}: port bit {label} is wired straight to {port_bits[bit]}")
                port_bits[bit] = label
                (inputs if direction == "input" else outputs).append(label)

        cells = []
        used: set[int] = set(port_bits)
        for instance, entry in instances.items():
            pins = {}
            for pin, bits in entry["connections"].items():
                if len(bits) != 1:
                    raise MappingError(f"{where}: pin {pin} of {instance} has {len(bits)} bits")
                bit = bits[0]
                if bit in CONSTANTS:
                    pins[pin] = bit
                elif isinstance(bit, int) and bit in names:
                    pins[pin] = names[bit]
                    used.add(bit)
                else:
                    raise MappingError(f"{where}: pin {pin} of {instance} is on {bit!r}, neither 0, 1 nor a bit of a net")
            cells.append(Instance(instance, entry["type"], pins))
    except (KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{where}: module {top} is not laid out as Yosys writes it ({error!r})") from error

    ordered = list(port_bits) + sorted(bit for bit in used if bit not in port_bits)
    return Netlist(top, tuple(inputs), tuple(outputs), tuple(cells), tuple(names[bit] for bit in ordered))


def _bit_names(ports: dict, netnames: dict, where: str) -> dict[int, str]:
    """One name per bit: the port's, else the first public netname without a $, else one from the bit number."""
    names: dict[int, str] = {}
    for port, entry in ports.items():
        for bit, label in zip(entry["bits"], _labels(port, netnames.get(port, entry))):
            if isinstance(bit, int):
                names.setdefault(bit, label)
    candidates: dict[int, tuple[int, str]] = {}
    for wire, entry in netnames.items():
        if "$" in wire:
            continue
        hidden = int(entry.get("hide_name", 0))
        for bit, label in zip(entry["bits"], _labels(wire, entry)):
            if isinstance(bit, int) and bit not in names and (bit not in candidates or hidden < candidates[bit][0]):
                candidates[bit] = (hidden, label)
    names.update({bit: label for bit, (_, label) in candidates.items()})

    every = {bit for entry in netnames.values() for bit in entry["bits"] if isinstance(bit, int)}
    for bit in sorted(every - names.keys()):
        names[bit] = f"n{bit}"
    seen: dict[str, int] = {}
    for bit, name in names.items():
        if name in seen:
            raise MappingError(f"{where}: bits {seen[name]} and {bit} are both named {name}")
        seen[name] = bit
    return names


def _labels(wire: str, entry: dict) -> list[str]:
    """The names of a wire's bits as Verilog selects them, least significant first."""
    width = len(entry["bits"])
    offset = int(entry.get("offset", 0))
    if width == 1 and offset == 0:
        return [wire]
    if entry.get("upto"):
        return [f"{wire}[{offset + width - 1 - index}]" for index in range(width)]
    return [f"{wire}[{offset + index}]" for index in range(width)]


def _module(mapped: dict, top: str, where: str) -> dict:
    modules = mapped.get("modules") if isinstance(mapped, dict) else None
    if not isinstance(modules, dict):
        raise MappingError(f"{where} has no modules")
    module = modules.get(top)
    if not isinstance(module, dict):
        raise MappingError(f"{where} has no module {top}")
    return module


def _load(json_path: Path) -> dict:
    if not json_path.is_file():
        raise MappingError(f"missing mapped JSON {json_path}")
    try:
        return json.loads(json_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MappingError(f"cannot read {json_path} as JSON: {error}") from error


def _text(output) -> str:
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output
