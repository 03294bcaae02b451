"""The wires stage: met2 resistance and capacitance per micron from Magic, checked against OpenRCX."""

from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

LAYER = "met2"
WIDTH_UM = 0.14
SPACING_UM = 0.14
LENGTHS_UM = (100.0, 1000.0)
LAYOUTS = {"pair": 2, "bus": 5}

# A hang guard only: a tool that runs this long fails the stage.
TIMEOUT_S = 300


class WiresError(RuntimeError):
    pass


@dataclass(frozen=True)
class Layout:
    """Parallel met2 wires w0, w1, ... at minimum width and spacing, all of one length."""

    kind: str
    count: int
    length_um: float

    @property
    def cell(self) -> str:
        return f"{self.kind}_{self.length_um:g}"

    @property
    def width_um(self) -> float:
        return WIDTH_UM

    @property
    def pitch_um(self) -> float:
        return WIDTH_UM + SPACING_UM

    @property
    def wires(self) -> list[str]:
        return [f"w{k}" for k in range(self.count)]

    @property
    def victim(self) -> str:
        """The wire we measure: the middle one of the bus, the second of the pair."""
        return self.wires[self.count // 2]

    @property
    def neighbours(self) -> list[str]:
        k = self.count // 2
        return [self.wires[j] for j in (k - 1, k + 1) if 0 <= j < self.count]

    @property
    def next_but_one(self) -> list[str]:
        k = self.count // 2
        return [self.wires[j] for j in (k - 2, k + 2) if 0 <= j < self.count]


@dataclass
class Parasitics:
    """One extraction: per wire its end-to-end R (ohm), ground C and couplings to each other wire (F)."""

    resistance: dict[str, float] = field(default_factory=dict)
    ground: dict[str, float] = field(default_factory=dict)
    coupling: dict[str, dict[str, float]] = field(default_factory=dict)

    def couple(self, first: str, second: str, value: float) -> None:
        for one, other in ((first, second), (second, first)):
            row = self.coupling.setdefault(one, {})
            row[other] = row.get(other, 0.0) + value


def fresh_folder(path: Path) -> Path:
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise WiresError(f"{name} is not on PATH; the wires stage needs it")
    return path


def run_tool(command: list[str], folder: Path, log: str, settings: dict[str, str] | None = None) -> str:
    """Run one tool in its run folder with its output kept in LOG; a failure or a hang is an error."""
    name = Path(command[0]).name
    environment = {**os.environ, **(settings or {})}
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise WiresError(f"{name} did not finish within {TIMEOUT_S} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise WiresError(f"{name} exited with status {result.returncode} in {folder}; see {folder / log}")
    return output


def version(command: list[str]) -> str:
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise WiresError(f"cannot ask {command[0]} for its version: {error}") from error
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if result.returncode != 0 or not lines:
        raise WiresError(f"{' '.join(command)} gave no version (status {result.returncode})")
    return lines[0]
