"""The process kit, the corners and the cell list the project is configured for."""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIGURATION = Path("signoff/mextalk.toml")
LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def kit_tag(self) -> str:
        """The kit's name for the corner, as in sky130_fd_sc_hd__tt_025C_1v80."""
        temp = f"n{abs(round(self.temp)):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"


@dataclass(frozen=True)
class Kit:
    root: Path

    @classmethod
    def from_environment(cls) -> "Kit":
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
        root = Path(pdk_root) / "sky130A"
        if not root.is_dir():
            raise KitError(f"no sky130A kit under PDK_ROOT ({pdk_root})")
        return cls(root)

    @property
    def models(self) -> Path:
        return self._existing(self.root / "libs.tech/combined/sky130.lib.spice")

    @property
    def netlist(self) -> Path:
        return self._existing(self.root / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice")

    @property
    def lef(self) -> Path:
        return self._existing(self.root / f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef")

    def subcircuits(self, names: list[str]) -> str:
        """The kit's netlist of the named cells, with any kit cell they instantiate."""
        text = self.netlist.read_text()
        blocks = {match.group(1): match.group(0) for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)}
        chosen: list[str] = []

        def visit(name: str):
            if name in chosen:
                return
            if name not in blocks:
                raise KitError(f"the kit's netlist has no subcircuit {name}")
            chosen.append(name)
            for line in blocks[name].splitlines():
                words = line.split()
                if words and words[0][0] in "xX" and words[-1] in blocks:
                    visit(words[-1])

        for name in names:
            visit(name)
        return "\n".join(blocks[name] for name in chosen)

    def cell_setup(self, corner: Corner, cells: list[str]) -> tuple[str, Path]:
        """The deck lines that bring in models and cells, and the netlist that gives the cells' ports.

        Under signoff they are its own header and netlist, as its checks simulate them;
        otherwise the kit's models at the corner and the kit's netlist of the cells.
        """
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            return f'.include "{header}"\n.include "{netlist}"', Path(netlist)
        lines = [f'.lib "{self.models}" {corner.process}', f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", self.subcircuits(cells)]
        return "\n".join(lines), self.netlist

    def liberty(self, corner: Corner) -> Path:
        return self._existing(self.root / f"libs.ref/{LIBRARY}/lib/{LIBRARY}__{corner.kit_tag}.lib")

    @staticmethod
    def _existing(path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"the kit has no {path}")
        return path


def _read_toml(path: Path) -> dict:
    if not path.is_file():
        raise KitError(f"missing configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"cannot read {path}: {error}") from error


def configuration(root: Path = Path(".")) -> dict:
    """The sign-off configuration with its included files merged in."""
    path = root / CONFIGURATION
    merged = _read_toml(path)
    included = merged.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = _read_toml(root / name)
        for key, value in part.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = value + merged[key]
            elif key not in merged:
                merged[key] = value
            elif isinstance(value, dict) and isinstance(merged[key], dict):
                merged[key] = {**value, **merged[key]}
    return merged


def corners(root: Path = Path(".")) -> dict[str, Corner]:
    entries: dict[str, dict] = {}
    for entry in configuration(root).get("corner", []):
        name = entry.get("name")
        if not name:
            raise KitError(f"a corner in {CONFIGURATION} has no name")
        merged = entries.setdefault(name, {})
        for key, value in entry.items():
            if key in merged and merged[key] != value:
                raise KitError(f"corner {name} is given {key} = {merged[key]} and {value}")
            merged[key] = value
    found = {}
    for name, entry in entries.items():
        try:
            found[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise KitError(f"corner {name} lacks {error}") from error
    return found


def corner(name: str, root: Path = Path(".")) -> Corner:
    known = corners(root)
    if name not in known:
        raise KitError(f"no corner {name} in {CONFIGURATION}; known: {', '.join(sorted(known)) or 'none'}")
    return known[name]


def cells(root: Path = Path(".")) -> list[str]:
    listed = configuration(root).get("library", {}).get("cells", [])
    if not listed:
        raise KitError(f"{CONFIGURATION} lists no cells under [library]")
    return list(listed)
