"""OpenSTA's arrival at one output of a gate-level netlist of our cells, for one input edge."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from mextalk.liberty.reader import LibertyError, unit_value

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "arrival.tcl"
EDGES = ("rise", "fall")
LEVELS = (0, 1)

# A hang guard only: one case takes well under a second.
TIMEOUT_S = 120

# The SDC's units, which its set_units line asks OpenSTA to check against the Liberty
SDC_TIME_S = 1e-9
SDC_CAPACITANCE_F = 1e-12

ARRIVAL = re.compile(r"arrival\s+(\S+)\s+(\S+)")
NO_PATH = "no path"
# Tcl reads these inside braces, or OpenSTA takes them as wildcards
UNSAFE = re.compile(r"[{}\\*?\s]")


class StaError(RuntimeError):
    pass


class NoPath(StaError):
    """OpenSTA finds no path for the case's edges, as when case analysis blocks it."""


def object_name(name: str) -> str:
    """A port or net of the netlist as OpenSTA's get_ports and get_nets look it up.

    A bit-blasted bus bit a[0] and an escaped identifier \\a[0] both go in as a[0]: OpenSTA
    finds either under that name, so we drop the escape and its closing space.
    """
    bare = name.strip()
    if bare.startswith("\\"):
        bare = bare[1:]
    if not bare or UNSAFE.search(bare):
        raise StaError(f"cannot name {name!r} in SDC: it is empty or holds a brace, backslash, wildcard or space")
    return bare


@dataclass(frozen=True)
class Case:
    """One input's edge to one output's edge, with the other inputs held and the nets loaded."""

    input_port: str
    input_edge: str
    output_port: str
    output_edge: str
    slew_s: float
    held: dict[str, int] = field(default_factory=dict)
    loads_f: dict[str, float] = field(default_factory=dict)

    def __post_init__(self):
        for edge in (self.input_edge, self.output_edge):
            if edge not in EDGES:
                raise StaError(f"edge {edge!r} is not rise or fall")
        for port, level in self.held.items():
            if level not in LEVELS:
                raise StaError(f"held input {port} is at {level!r}, not 0 or 1")
        if not (math.isfinite(self.slew_s) and self.slew_s > 0):
            raise StaError(f"input slew {self.slew_s!r} s is not a positive number")
        for net, load in self.loads_f.items():
            if not (math.isfinite(load) and load >= 0):
                raise StaError(f"load {load!r} F on {net} is not a number of zero or more")
        for name in (self.input_port, self.output_port, *self.held, *self.loads_f):
            object_name(name)

    def describe(self) -> str:
        return f"{self.input_port} {self.input_edge} to {self.output_port} {self.output_edge}"


def write_sdc(case: Case) -> str:
    lines = ["set_units -time ns -capacitance pF"]
    for port, level in sorted(case.held.items()):
        lines.append(f"set_case_analysis {int(level)} [get_ports {{{object_name(port)}}}]")
    lines.append(f"set_input_transition {case.slew_s / SDC_TIME_S:.9g} [all_inputs]")
    for net, load in sorted(case.loads_f.items()):
        lines.append(f"set_load {load / SDC_CAPACITANCE_F:.9g} [get_nets {{{object_name(net)}}}]")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Arrival:
    """The arrival in seconds and the pins its path runs through, from input port to output port."""

    seconds: float
    pins: tuple[str, ...]


def read_output(text: str, where: str = "sta") -> Arrival:
    """The arrival and its path from the output of sta/arrival.tcl; NoPath if it found none."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if "warning" in line.lower() or "error" in line.lower():
            raise StaError(f"{where}: {line}")
    results = [line for line in lines if line == NO_PATH or line.split()[0] == "arrival"]
    pins = tuple(line.split(None, 1)[1] for line in lines if line.split()[0] == "through" and len(line.split()) == 2)
    others = [line for line in lines if line not in results and not (line.split()[0] == "through" and len(line.split()) == 2)]
    if others:
        raise StaError(f"{where}: unexpected line {others[0]!r}")
    if len(results) != 1:
        raise StaError(f"{where}: {len(results)} result lines, not one")
    if results[0] == NO_PATH:
        raise NoPath(f"{where}: no path")
    match = ARRIVAL.fullmatch(results[0])
    if not match:
        raise StaError(f"{where}: cannot read {results[0]!r}")
    try:
        value = float(match.group(1))
        scale = unit_value(f"1{match.group(2)}", "s")
    except (ValueError, LibertyError) as error:
        raise StaError(f"{where}: cannot read {results[0]!r}") from error
    if not math.isfinite(value):
        raise StaError(f"{where}: the arrival is {value}")
    if len(pins) < 2:
        raise StaError(f"{where}: the path names {len(pins)} pins; it runs from an input port to an output port")
    return Arrival(value * scale, pins)


def arrival(liberty: Path, netlist: Path, top: str, case: Case, folder: Path, timeout_s: float = TIMEOUT_S) -> Arrival:
    """OpenSTA's arrival at the case's output and its path, the input crossing its threshold at 0."""
    for what, path in (("Liberty", liberty), ("netlist", netlist), ("script", SCRIPT)):
        if not Path(path).is_file():
            raise StaError(f"missing {what} {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdc = folder / "case.sdc"
    sdc.write_text(write_sdc(case))

    # sta sees PATH and our variables only, so no setting of the caller's shell leaks in
    environment = {
        "PATH": os.environ.get("PATH", ""),
        "LIBERTY": str(Path(liberty).resolve()),
        "NETLIST": str(Path(netlist).resolve()),
        "TOP": top,
        "SDC": str(sdc.resolve()),
        "INPUT": object_name(case.input_port),
        "INPUT_EDGE": case.input_edge,
        "OUTPUT": object_name(case.output_port),
        "OUTPUT_EDGE": case.output_edge,
    }
    output = run_script(SCRIPT, folder, environment, timeout_s, f"{top}, {case.describe()}")
    return read_output(output, f"sta on {top}, {case.describe()} (see {folder / 'sta.log'})")


def run_script(script: Path, folder: Path, environment: dict[str, str], timeout_s: float, what: str) -> str:
    """OpenSTA's output from a Tcl script run in `folder` with `environment` alone, kept in folder/sta.log; a failed run raises."""
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("sta is not on PATH")
    log = Path(folder) / "sta.log"
    try:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        log.write_text(f"sta did not finish within {timeout_s} s\n")
        raise StaError(f"sta did not finish within {timeout_s} s in {folder}") from error
    except OSError as error:
        raise StaError(f"cannot run {sta}: {error}") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise StaError(f"sta exited with status {result.returncode} on {what}; see {log}")
    return output
