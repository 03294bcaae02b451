"""The kit's Liberty: its header and the groups of the cells we characterise."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibertyError(ValueError):
    pass


def _text(value) -> str:
    return str(value).strip().strip('"')


def _number(group, name: str, where: str) -> float:
    value = group.get(name)
    if value is None:
        raise LibertyError(f"{where} has no {name}")
    try:
        return float(_text(value))
    except ValueError as error:
        raise LibertyError(f"{where}: {name} is {value!r}, not a number") from error


def _parse(text: str, where: str):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"cannot parse {where}: {error}") from error


def _closing_brace(text: str, opening: int, where: str) -> int:
    """Index just past the brace that closes the one at `opening`, skipping strings and comments."""
    depth = 0
    index = opening
    while index < len(text):
        char = text[index]
        if char == '"':
            end = text.find('"', index + 1)
            if end < 0:
                break
            index = end
        elif text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                break
            index = end + 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise LibertyError(f"{where}: unbalanced braces")


@dataclass(frozen=True)
class Header:
    """What a characteriser must match: thresholds, slew derate, units and nominal conditions."""

    thresholds: dict[str, float]
    slew_derate: float
    units: dict[str, str]
    capacitive_load_unit: tuple[float, str]
    nom_voltage: float
    nom_temperature: float
    text: str = field(repr=False, default="")

    def threshold(self, kind: str, edge: str) -> float:
        """A threshold as a share of the swing, such as threshold('slew_lower', 'rise')."""
        names = {"input": "input_threshold_pct", "output": "output_threshold_pct"}
        base = names.get(kind, f"{kind}_threshold_pct")
        return self.thresholds[f"{base}_{edge}"] / 100.0

    def ramp_length(self, slew: float, edge: str) -> float:
        """The full length of a straight input ramp whose derated slew is `slew`."""
        return slew * self.slew_derate / (self.threshold("slew_upper", edge) - self.threshold("slew_lower", edge))

    @property
    def time_scale(self) -> float:
        return unit_value(self.units["time_unit"], "s")

    @property
    def capacitance_scale(self) -> float:
        number, unit = self.capacitive_load_unit
        return number * unit_value(f"1{unit}", "f")


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_value(text: str, base: str) -> float:
    """The size in SI of a Liberty unit such as "1ns" or "1kohm", given its base unit."""
    match = re.fullmatch(r"\s*([0-9.]*)\s*([fpnumk]?)" + re.escape(base.lower()) + r"\s*", text.lower())
    if not match:
        raise LibertyError(f"cannot read the unit {text!r} as a multiple of {base}")
    return float(match.group(1) or 1) * _PREFIX[match.group(2)]


def read_header(text: str, where: str = "the Liberty header") -> Header:
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    head = text[: first_cell.start()] if first_cell else text
    opening = head.find("{")
    # comments may come before the library group, as in the files we write
    if opening < 0 or not re.match(r"(\s*/\*.*?\*/)*\s*library\s*\(", head, re.DOTALL):
        raise LibertyError(f"{where} does not start with a library group")
    if first_cell is None:
        _closing_brace(head, opening, where)
        library = _parse(head, where)
    else:
        if head.count("{") - head.count("}") != 1:
            raise LibertyError(f"{where}: unbalanced braces before the first cell")
        library = _parse(head + "\n}\n", where)
    thresholds = {name: _number(library, name, where) for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not 0.0 < value < 100.0:
            raise LibertyError(f"{where}: {name} is {value}, outside 0 to 100")
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise LibertyError(f"{where}: the {edge} slew thresholds are not in order")
    derate = _number(library, "slew_derate_from_library", where) if library.get("slew_derate_from_library") is not None else 1.0
    units = {}
    for name in UNITS:
        if library.get(name) is None:
            raise LibertyError(f"{where} has no {name}")
        units[name] = _text(library[name])
    load_unit = library.get("capacitive_load_unit")
    if load_unit is None or len(load_unit) != 2:
        raise LibertyError(f"{where} has no capacitive_load_unit")
    header = Header(
        thresholds=thresholds,
        slew_derate=derate,
        units=units,
        capacitive_load_unit=(float(load_unit[0]), _text(load_unit[1])),
        nom_voltage=_number(library, "nom_voltage", where),
        nom_temperature=_number(library, "nom_temperature", where),
        text=head,
    )
    header.time_scale
    header.capacitance_scale
    unit_value(units["pulling_resistance_unit"], "ohm")
    unit_value(units["current_unit"], "a")
    return header


@dataclass
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, np.ndarray]


@dataclass
class Cell:
    name: str
    area: float
    inputs: dict[str, dict]
    outputs: dict[str, dict]
    arcs: list[Arc]


class KitLiberty:
    """One Liberty file of the kit, read group by group as cells are asked for."""

    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"missing Liberty file {self.path}")
        self.text = self.path.read_text()
        self.header = read_header(self.text, str(self.path))

    def cell(self, name: str) -> Cell:
        match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', self.text, re.MULTILINE)
        if not match:
            raise LibertyError(f"{self.path} has no cell {name}")
        end = _closing_brace(self.text, match.end() - 1, f"cell {name}")
        library = _parse("library (cell) {\n" + self.text[match.start():end] + "\n}\n", f"cell {name}")
        group = library.get_groups("cell")[0]
        return _read_cell(name, group)


def _read_cell(name: str, group) -> Cell:
    where = f"cell {name}"
    inputs: dict[str, dict] = {}
    outputs: dict[str, dict] = {}
    arcs: list[Arc] = []
    for pin in group.get_groups("pin"):
        pin_name = _text(pin.args[0])
        direction = _text(pin.get("direction", ""))
        if direction == "input":
            inputs[pin_name] = {
                key: float(_text(pin[key]))
                for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition")
                if pin.get(key) is not None
            }
        elif direction == "output":
            if pin.get("function") is None:
                raise LibertyError(f"{where}: output {pin_name} has no function")
            outputs[pin_name] = {"function": _text(pin["function"])}
            if pin.get("max_capacitance") is not None:
                outputs[pin_name]["max_capacitance"] = float(_text(pin["max_capacitance"]))
            for timing in pin.get_groups("timing"):
                arcs.append(_read_arc(pin_name, timing, where))
        else:
            raise LibertyError(f"{where}: pin {pin_name} has direction {direction!r}")
    if not outputs:
        raise LibertyError(f"{where} has no output pin")
    return Cell(name, _number(group, "area", where), inputs, outputs, arcs)


def _read_arc(pin: str, timing, where: str) -> Arc:
    related = _text(timing.get("related_pin", ""))
    if not related:
        raise LibertyError(f"{where}: a timing group of {pin} has no related_pin")
    tables = {}
    index_1 = index_2 = None
    for kind in TABLES:
        table = timing.get_group(kind)
        if table is None:
            raise LibertyError(f"{where}: arc {related} to {pin} has no {kind}")
        first = [float(x) for x in table.get_array("index_1").ravel()]
        second = [float(x) for x in table.get_array("index_2").ravel()]
        values = np.asarray(table.get_array("values"), dtype=float)
        if values.shape != (len(first), len(second)):
            raise LibertyError(f"{where}: {kind} of {related} to {pin} has {values.shape} values for a {len(first)} by {len(second)} grid")
        if index_1 is None:
            index_1, index_2 = first, second
        elif not (np.allclose(first, index_1, rtol=1e-5) and np.allclose(second, index_2, rtol=1e-5)):
            raise LibertyError(f"{where}: the tables of {related} to {pin} have different grids")
        tables[kind] = values
    return Arc(
        related_pin=related,
        pin=pin,
        timing_sense=_text(timing.get("timing_sense", "")),
        timing_type=_text(timing.get("timing_type", "combinational")),
        index_1=index_1,
        index_2=index_2,
        tables=tables,
    )
