"""Magic's extraction of the wires: R from the .ext file, capacitances from ext2spice."""

from __future__ import annotations

import re
from pathlib import Path

from mextalk.wires import Layout, Parasitics, WiresError, fresh_folder, run_tool, tool

SCRIPT = Path("magic/wires.tcl")

# SPICE scale suffixes of capacitor values
SUFFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)")


def extract(layout: Layout, folder: Path, rcfile: Path, script: Path) -> Parasitics:
    folder = fresh_folder(folder)
    settings = {
        "WIRES_CELL": layout.cell,
        "WIRES_COUNT": str(layout.count),
        "WIRES_LENGTH_UM": f"{layout.length_um:g}",
        "WIRES_WIDTH_UM": f"{layout.width_um:g}",
        "WIRES_PITCH_UM": f"{layout.pitch_um:g}",
    }
    output = run_tool([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())], folder, "magic.log", settings)

    # Magic stops a script at its first error and still exits with status 0.
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise WiresError(f"Magic on {layout.cell}: {errors[0].strip()}; see {folder / 'magic.log'}")
    return read(layout, folder)


def read(layout: Layout, folder: Path) -> Parasitics:
    resistance, substrate = read_ext(folder / f"{layout.cell}.ext", layout.wires)
    parasitics = read_spice(folder / f"{layout.cell}.spice", layout.wires, substrate)
    parasitics.resistance = resistance
    return parasitics


def _existing(path: Path) -> list[str]:
    if not path.is_file():
        raise WiresError(f"Magic wrote no {path}")
    return path.read_text().splitlines()


def read_ext(path: Path, wires: list[str]) -> tuple[dict[str, float], str]:
    """Each wire's lumped resistance in ohm, and the substrate node's name."""
    # ext2spice writes resistors only from extresist, which finds no net to split on bare
    # wires; so we take the lumped node resistance that `extract all` writes into the .ext.
    rscale = None
    classes = None
    substrate = None
    resistance: dict[str, float] = {}
    for number, line in enumerate(_existing(path), 1):
        words = line.split()
        where = f"{path} line {number}"
        if not words:
            continue
        if words[0] == "scale":
            if len(words) != 4:
                raise WiresError(f"{where}: a scale line holds rscale, cscale and lscale, not {line.strip()!r}")
            rscale = _number(words[1], where)
        elif words[0] == "resistclasses":
            classes = len(words) - 1
        elif words[0] == "substrate":
            substrate = _quoted(words[1] if len(words) > 1 else "", where)
        elif words[0] == "node":
            if rscale is None or classes is None:
                raise WiresError(f"{where}: a node before the scale and resistclasses lines")
            # node "name" R C x y type, then an area and a perimeter per resistance class
            if len(words) != 7 + 2 * classes:
                raise WiresError(f"{where}: a node line of {len(words)} words, not {7 + 2 * classes}: {line.strip()!r}")
            name = _quoted(words[1], where)
            if name not in wires:
                raise WiresError(f"{where}: node {name!r} is none of the wires {', '.join(wires)}")
            # R is in milliohms times rscale; Magic rounds it to a whole number.
            resistance[name] = _number(words[2], where) * rscale / 1000
    if substrate is None:
        raise WiresError(f"{path} names no substrate node")
    missing = [wire for wire in wires if wire not in resistance]
    if missing:
        raise WiresError(f"{path} has no node for {', '.join(missing)}")
    return resistance, substrate


def read_spice(path: Path, wires: list[str], substrate: str) -> Parasitics:
    """Ground and coupling capacitances from ext2spice's netlist."""
    parasitics = Parasitics()
    for number, line in enumerate(_existing(path), 1):
        words = line.split()
        where = f"{path} line {number}"
        if not words or words[0].startswith("*") or words == [".end"]:
            continue
        if not words[0].upper().startswith("C") or len(words) != 4:
            raise WiresError(f"{where}: expected only capacitors, found {line.strip()!r}")
        first, second = words[1], words[2]
        for node in (first, second):
            if node not in wires and node != substrate:
                raise WiresError(f"{where}: node {node!r} is none of the wires {', '.join(wires)} nor {substrate}")
        value = capacitance(words[3], where)
        if first == second:
            raise WiresError(f"{where}: a capacitor from {first} to itself")
        if substrate in (first, second):
            wire = second if first == substrate else first
            parasitics.ground[wire] = parasitics.ground.get(wire, 0.0) + value
        else:
            parasitics.couple(first, second, value)
    missing = [wire for wire in wires if wire not in parasitics.ground]
    if missing:
        raise WiresError(f"{path} has no ground capacitance for {', '.join(missing)}")
    return parasitics


def capacitance(text: str, where: str) -> float:
    match = _VALUE.fullmatch(text.lower())
    if not match or match.group(2) not in SUFFIXES:
        raise WiresError(f"{where}: cannot read the capacitance {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise WiresError(f"{where}: {text!r} is not a number") from None


def _quoted(word: str, where: str) -> str:
    if len(word) < 3 or word[0] != '"' or word[-1] != '"':
        raise WiresError(f"{where}: expected a quoted name, found {word!r}")
    return word[1:-1]
