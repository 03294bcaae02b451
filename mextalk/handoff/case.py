"""A bus case: the macro's pins in track order, the layer, the length and each bit's driver."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mextalk.handoff import HandoffError

CASE_KEYS = {"macro", "layer", "length_um", "slew_ns", "bit"}
BIT_KEYS = {"pin", "cell", "input", "when"}

# The bus matrix couples each bit to this many tracks on each side.
REACH = 2
WIRES = 2 * REACH + 1
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Bit:
    """One track of the bus: the macro pin it reaches and the cell input that switches its driver."""

    pin: str
    cell: str
    input: str
    when: str = ""

    def arc(self, output: str, edge: str, corner: str) -> str:
        """The drivers record's key of this bit's arc to an output edge."""
        when = f"_when_{self.when}" if self.when else ""
        return f"{self.cell}/{self.input}-{output}_{edge}{when}/{corner}"

    @property
    def short(self) -> str:
        return f"{self.cell.split('__')[-1]} {self.input}" + (f" when {self.when}" if self.when else "")


@dataclass(frozen=True)
class BusCase:
    name: str
    macro: str
    layer: str
    length: float
    slew: float
    bits: tuple[Bit, ...]

    @property
    def pins(self) -> list[str]:
        return [bit.pin for bit in self.bits]


def read_case(path: Path) -> BusCase:
    """The case file, refused whole on any key, value or bit it can't use."""
    path = Path(path)
    if not path.is_file():
        raise HandoffError(f"the bus case {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise HandoffError(f"the bus case {path} can't be read: {error}") from error
    unknown = set(data) - CASE_KEYS
    missing = CASE_KEYS - set(data)
    if unknown or missing:
        raise HandoffError(f"{path}: unknown keys {sorted(unknown)} and missing keys {sorted(missing)}; a bus case takes {sorted(CASE_KEYS)}")
    for key in ("macro", "layer"):
        if not isinstance(data[key], str) or not data[key]:
            raise HandoffError(f"{path}: {key} must be a name, not {data[key]!r}")
    length, slew = data["length_um"], data["slew_ns"]
    for key, value in (("length_um", length), ("slew_ns", slew)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise HandoffError(f"{path}: {key} must be a number above zero, not {value!r}")

    entries = data["bit"]
    if not isinstance(entries, list) or len(entries) < WIRES:
        raise HandoffError(f"{path}: a bus needs {WIRES} bits or more in [[bit]], as many as the layout's wires")
    bits = []
    for number, entry in enumerate(entries):
        if not isinstance(entry, dict) or set(entry) - BIT_KEYS or not {"pin", "cell", "input"} <= set(entry):
            raise HandoffError(f"{path}: bit {number} must give pin, cell and input (and when, if the arc has side inputs), not {entry!r}")
        if not all(isinstance(value, str) and value for value in entry.values()):
            raise HandoffError(f"{path}: bit {number} holds a value that is not a name: {entry!r}")
        bits.append(Bit(entry["pin"], entry["cell"], entry["input"], entry.get("when", "")))
    pins = [bit.pin for bit in bits]
    twice = sorted({pin for pin in pins if pins.count(pin) > 1})
    if twice:
        raise HandoffError(f"{path}: pins {twice} stand on more than one track")
    return BusCase(path.stem, data["macro"], data["layer"], float(length), float(f"{slew}e-9"), tuple(bits))


def check_case(case: BusCase, macro_pins: dict[str, dict], drivers: dict[str, dict], outputs: dict[str, str], layer: str, corner: str) -> None:
    """Refuse a case whose macro, pins, layer, cells or arcs the built records don't have.

    `macro_pins` is the receiver record's pins, `drivers` the drivers record's entries by key
    and `outputs` each characterised cell's output pin.
    """
    if case.layer != layer:
        raise HandoffError(f"{case.name}: the bus is on {case.layer}, but the wires stage extracted {layer}")
    missing = [pin for pin in case.pins if pin not in macro_pins]
    if missing:
        raise HandoffError(f"{case.name}: {case.macro} has no input pin {', '.join(missing)}")
    for bit in case.bits:
        if bit.cell not in outputs:
            raise HandoffError(f"{case.name}: {bit.pin} is driven by {bit.cell}, which has no cells record at {corner}")
        for edge in EDGES:
            key = bit.arc(outputs[bit.cell], edge, corner)
            if key not in drivers:
                raise HandoffError(f"{case.name}: {bit.pin}'s driver has no arc {key} in the drivers record")


@dataclass(frozen=True)
class BusWires:
    """Per-um r and ground c of each bit, and the coupling between each two bits, in SI units."""

    r: np.ndarray
    ground: np.ndarray
    coupling: np.ndarray


def _position(count: int, index: int) -> int:
    """The wire of the five-wire layout that stands where `index` stands in a bus of `count`."""
    if index < REACH:
        return index
    if index >= count - REACH:
        return WIRES - (count - index)
    return REACH


def bus_wires(matrix: dict, count: int) -> BusWires:
    """The bus's per-um values from the five-wire matrix of the wires record.

    Each bit takes the wire that stands as it does: the two outer bits on each side their own
    wires, every inner bit the middle one. A coupling between two inner bits takes the mean of
    the couplings at that distance between wires that are not at the layout's edge, and one the extractor gives no value for reads
    zero, as in the record.
    """
    if count < WIRES:
        raise HandoffError(f"a bus of {count} bits is narrower than the {WIRES}-wire layout")
    try:
        r = np.array([float(matrix["r_per_um"][f"w{_position(count, k)}"]) for k in range(count)])
        ground = np.array([float(matrix["c_per_um"][f"w{_position(count, k)}"]) for k in range(count)])
        given = {tuple(sorted(int(name[1:]) for name in key.split(":"))): float(value) for key, value in matrix["cm_per_um"].items()}
    except (KeyError, TypeError, ValueError) as error:
        raise HandoffError(f"the wires record's bus matrix can't be read: {error!r}") from error

    def coupled(a: int, b: int) -> float:
        return given.get((a, b), 0.0)

    coupling = np.zeros((count, count))
    for i in range(count):
        for j in range(i + 1, min(count, i + REACH + 1)):
            gap = j - i
            p, q = _position(count, i), _position(count, j)
            if q - p == gap:
                value = coupled(p, q)
            elif p == REACH and q == REACH:
                value = float(np.mean([coupled(a, a + gap) for a in range(1, WIRES - 1 - gap)]))
            elif p == REACH:
                value = coupled(q - gap, q)
            else:
                value = coupled(p, p + gap)
            coupling[i, j] = coupling[j, i] = value
    if not (np.all(np.isfinite(r)) and np.all(r > 0) and np.all(np.isfinite(ground)) and np.all(coupling >= 0)):
        raise HandoffError("the wires record's bus matrix holds a value that is not finite, or a resistance or coupling below zero")
    return BusWires(r, ground, coupling)
