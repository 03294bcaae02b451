"""Whole paths: OpenSTA's arrival over the mapped designs against ngspice of the same netlists at transistor level."""

from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from mextalk import kit as kit_module
from mextalk.bench import BenchError, error_pct, read_list, worst
from mextalk.cells import measure
from mextalk.cells.board import RELTOL, TRTOL, instance_nodes, subcircuit_ports
from mextalk.liberty.reader import KitLiberty
from mextalk.paths import mapping, sta
from mextalk.paths.flip import FlipError, resolve
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point, Serial, tasks
from mextalk.spice.session import SimulationError
from mextalk.wires import stage as wires_stage

POINTS = Path("tests/cases/points/paths.toml")
FIGURE = "paths.err_pct"
KEYS = {"design", "inputs", "flip", "output", "wire_um", "slew_ns"}

# The flipped input crosses its threshold at ORIGIN and each run lasts WINDOW past it, over
# twice the slowest case's delay (2.7 ns through five cells on 200 um nets).
ORIGIN = 1e-9
WINDOW = 6e-9
STEP = 1e-10
SETTLE_SHARE = 0.02


@dataclass(frozen=True)
class Case:
    design: str
    levels: tuple[tuple[str, int], ...]
    flip: str
    output: str
    wire_um: float
    slew: float

    @property
    def label(self) -> str:
        held = " ".join(f"{name}={value}" for name, value in self.levels if name != self.flip)
        return f"{self.design}: {self.flip} to {self.output} ({held}), {self.wire_um:g} um, {self.slew * 1e9:g} ns"


def bits(values: dict, inputs: tuple[str, ...], where: str) -> dict[str, int]:
    """Each input bit's level from bus values, such as a = 5 for a[0] = 1, a[1] = 0, a[2] = 1."""
    found = {}
    for name in inputs:
        match = re.fullmatch(r"(.+)\[(\d+)\]", name)
        port, index = (match.group(1), int(match.group(2))) if match else (name, 0)
        if port not in values:
            raise BenchError(f"{where}: no value for input {port}")
        found[name] = (values[port] >> index) & 1
    unknown = set(values) - {re.sub(r"\[\d+\]$", "", name) for name in inputs}
    if unknown:
        raise BenchError(f"{where}: {', '.join(sorted(unknown))} are no inputs of the design")
    for port, value in values.items():
        width = sum(1 for name in inputs if re.sub(r"\[\d+\]$", "", name) == port)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 2**width:
            raise BenchError(f"{where}: {port} = {value!r} is not a value of {width} bits")
    return found


def read_cases(path: Path, netlists: dict[str, mapping.Netlist]) -> list[Case]:
    listed = read_list(path, "case list")
    if set(listed) != {"case"} or not isinstance(listed["case"], list) or not listed["case"]:
        raise BenchError(f"{path} must hold [[case]] tables and nothing else")
    cases = []
    for number, entry in enumerate(listed["case"], start=1):
        where = f"{path} case {number}"
        if not isinstance(entry, dict) or set(entry) != KEYS:
            raise BenchError(f"{where} must give {', '.join(sorted(KEYS))} and nothing else")
        netlist = netlists.get(entry["design"])
        if netlist is None:
            raise BenchError(f"{where}: no mapped design {entry['design']!r}")
        if not isinstance(entry["inputs"], dict):
            raise BenchError(f"{where}: inputs must be a table of bus values")
        levels = bits(entry["inputs"], netlist.inputs, where)
        try:
            wire, slew = float(entry["wire_um"]), float(entry["slew_ns"]) * 1e-9
        except (TypeError, ValueError) as error:
            raise BenchError(f"{where}: {error!r}") from error
        if not (wire >= 0 and slew > 0):
            raise BenchError(f"{where}: the wire must not be negative and the slew must be above zero")
        if entry["flip"] not in netlist.inputs or entry["output"] not in netlist.outputs:
            raise BenchError(f"{where}: {entry['flip']} is no input or {entry['output']} no output of {netlist.top}")
        cases.append(Case(netlist.top, tuple(levels.items()), str(entry["flip"]), str(entry["output"]), wire, slew))
    return cases


def driven_nets(netlist: mapping.Netlist, functions: dict) -> list[str]:
    """The nets a cell output drives, each of which carries a wire."""
    return [instance.pins[pin] for instance in netlist.instances for pin in functions[instance.cell] if pin in instance.pins]


class PathsBoard:
    """One mapped design built from the kit's cells, with a source on each input and a wire on each driven net."""

    base = Path(".")

    def __init__(self, kit: kit_module.Kit, corner: kit_module.Corner, header, netlist: mapping.Netlist, functions: dict):
        self.corner = corner
        self.header = header
        self.netlist = netlist
        self.wired = driven_nets(netlist, functions)
        self.nodes = {net: "n_" + re.sub(r"[^A-Za-z0-9]", "_", net) for net in netlist.nets}
        if len(set(self.nodes.values())) != len(self.nodes):
            raise BenchError(f"{netlist.top}: two nets give one node name")
        self.ramp = {edge: header.slew_derate / (header.threshold("slew_upper", edge) - header.threshold("slew_lower", edge)) for edge in ("rise", "fall")}

        setup, ports_from = kit.cell_setup(corner, sorted(netlist.cells))
        try:
            ports = {cell: subcircuit_ports(ports_from, cell) for cell in netlist.cells}
            instances = [
                "x_" + re.sub(r"[^A-Za-z0-9]", "_", instance.name) + " "
                + instance_nodes(ports[instance.cell], {pin: {"0": "0", "1": "vpwr"}.get(net) or self.nodes[net] for pin, net in instance.pins.items()}, instance.name)
                + f" {instance.cell}"
                for instance in netlist.instances
            ]
        except SimulationError as error:
            raise BenchError(str(error)) from error
        self.text = expand(
            "paths_design.sp",
            design=netlist.top,
            setup=setup,
            reltol=f"{RELTOL:g}",
            trtol=f"{TRTOL:g}",
            sources="\n".join(f"v_{self.nodes[name]} {self.nodes[name]} 0 pwl(0 0 {ORIGIN:g} 0 {2 * ORIGIN:g} 0 {ORIGIN + WINDOW:g} 0)" for name in netlist.inputs),
            instances="\n".join(instances),
            wires="\n".join(f"c_{self.nodes[net]} {self.nodes[net]} 0 1e-15" for net in self.wired),
            step=f"{STEP:g}",
            stop=f"{ORIGIN + WINDOW:g}",
        )

    def point(self, case: Case, capacitance: float, output_rises: bool) -> Point:
        """The case's run: held inputs at their rails, the flipped one ramped through ORIGIN, every wire set."""
        vdd = self.corner.vdd
        stop = ORIGIN + WINDOW
        levels = dict(case.levels)
        edge = "fall" if levels[case.flip] else "rise"
        ramp = case.slew * self.ramp[edge]
        start = ORIGIN - self.header.threshold("input", edge) * ramp
        devices = []
        for name in self.netlist.inputs:
            before = levels[name] * vdd
            after = (1 - levels[name]) * vdd if name == case.flip else before
            devices.append((f"@v_{self.nodes[name]}[pwl]", f"[ 0 {before:g} {start:.12g} {before:g} {start + ramp:.12g} {after:g} {stop:.12g} {after:g} ]"))
        devices += [(f"c_{self.nodes[net]}", f"{capacitance:.9g}") for net in self.wired]
        settings = (
            ("flip", float(self.netlist.inputs.index(case.flip))),
            ("output", float(self.netlist.outputs.index(case.output))),
            ("input_rises", float(edge == "rise")),
            ("output_rises", float(output_rises)),
        )
        return Point(analysis=f"tran {STEP:g} {stop:g} 0 {STEP:g}", devices=tuple(devices), settings=settings)

    def measure(self, session, point: Point) -> dict:
        """The flip's 50 % delay to the output; an output that does not move or settle gives its reason instead."""
        values = dict(point.settings)
        flip = self.netlist.inputs[int(values["flip"])]
        output = self.netlist.outputs[int(values["output"])]
        input_rises, output_rises = bool(values["input_rises"]), bool(values["output_rises"])
        vdd, stop = self.corner.vdd, ORIGIN + WINDOW
        time = session.vector("time")
        if abs(time[-1] - stop) > 1e-6 * stop:
            raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {stop:.4g} s", session.deck, session.log_path)
        return flip_delay(time, session.vector(self.nodes[flip]), session.vector(self.nodes[output]), input_rises, output_rises, vdd, self.header)


def flip_delay(time, vin, vout, input_rises: bool, output_rises: bool, vdd: float, header) -> dict:
    """The delay from the input's threshold crossing to the output's last one, or why there is none.

    The output must sit at its rail before the flip and settle at the other one by the end.
    """
    stop = float(time[-1])
    try:
        measure.settled(time, vout, 0.5 * ORIGIN, 0.0 if output_rises else vdd, SETTLE_SHARE * vdd)
        measure.settled(time, vout, stop, vdd if output_rises else 0.0, SETTLE_SHARE * vdd)
        in_edge, out_edge = ("rise" if input_rises else "fall"), ("rise" if output_rises else "fall")
        t_in = measure.crossing(time, vin, header.threshold("input", in_edge) * vdd, 0.0, stop, input_rises)
        t_out = measure.crossing(time, vout, header.threshold("output", out_edge) * vdd, 0.0, stop, output_rises)
    except SimulationError as error:
        return {"error": str(error)}
    return {"delay": t_out - t_in}


def simulate_design(board: PathsBoard, points: list[Point], run_dir: Path) -> list:
    with Serial(board, run_dir) as runner:
        return runner.run(points)


def run(corner_name: str, folder: Path) -> list[tuple[str, float]]:
    corner = kit_module.corner(corner_name)
    kit = kit_module.Kit.from_environment()
    header = KitLiberty(kit.liberty(corner)).header
    liberty = Path("build/lib") / corner.name / f"mextalk_{corner.name}.lib"
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing; run `mextalk liberty --corner {corner.name}` first")
    try:
        netlists = {name: mapping.read_netlist(mapping.MAPPED / f"{name}.json", design.top) for name, design in mapping.DESIGNS.items()}
        functions = mapping.cell_functions(liberty)
    except mapping.MappingError as error:
        raise BenchError(f"{error}; run `mextalk map --corner {corner.name}` first") from error
    pair = wires_stage.read()["pair"]
    if not pair.get("admitted"):
        raise BenchError(f"the met2 pair is left out ({pair.get('reason')}), so no wire can be built from it")
    # the pair's neighbour is held quiet, so its coupling counts to ground
    per_um = pair["c_per_um"] + pair["cm_per_um"]

    rows, rejected, runs = [], [], {name: [] for name in netlists}
    boards = {name: PathsBoard(kit, corner, header, netlist, functions) for name, netlist in netlists.items()}
    for number, case in enumerate(read_cases(POINTS, netlists), start=1):
        netlist = netlists[case.design]
        levels = dict(case.levels)
        capacitance = case.wire_um * per_um
        try:
            flip = resolve(netlist, functions, levels, case.flip, case.output)
            arrival = sta.arrival(
                liberty, mapping.MAPPED / f"{case.design}.v", netlist.top,
                sta.Case(case.flip, flip.input_edge, case.output, flip.output_edge, case.slew,
                         held={name: level for name, level in case.levels if name != case.flip},
                         loads_f={net: capacitance for net in boards[case.design].wired}),
                folder / "sta" / f"case{number}",
            )
        except (FlipError, sta.NoPath) as error:
            rejected.append({"case": case.label, "reason": str(error)})
            continue
        except sta.StaError as error:
            raise BenchError(f"{case.label}: {error}") from error
        through = list(dict.fromkeys(pin.split("/")[0] for pin in arrival.pins if "/" in pin))
        row = {
            "case": case.label,
            "input_edge": flip.input_edge,
            "output_edge": flip.output_edge,
            "cells": [instance.name for instance in flip.chain],
            "kinds": flip.cells,
            "sta_path": through,
            "sta_ps": arrival.seconds * 1e12,
            "wire_ff": capacitance * 1e15,
        }
        runs[case.design].append((row, boards[case.design].point(case, capacitance, flip.output_edge == "rise")))
        rows.append(row)

    designs = [name for name, listed in runs.items() if listed]
    simulated = tasks(simulate_design, [(boards[name], [point for _, point in runs[name]], folder / "run" / name) for name in designs])
    for name, results in zip(designs, simulated):
        for (row, _), result in zip(runs[name], results):
            if isinstance(result, SimulationError):
                raise BenchError(f"ngspice failed on {row['case']}: {result}")
            if "error" in result:
                rejected.append({"case": row["case"], "reason": f"the output does not toggle and settle in ngspice: {result['error']}"})
                row["rejected"] = result["error"]
                continue
            row["ngspice_ps"] = result["delay"] * 1e12
            row["err_pct"] = error_pct(row["sta_ps"], row["ngspice_ps"])

    timed = [row for row in rows if "err_pct" in row]
    record = {
        "generator": f"python -m mextalk.bench paths --corner {corner.name}",
        "units": "picoseconds and femtofarads; delays from the flipped input's threshold crossing",
        "liberty": str(liberty),
        "wire_per_um_ff": per_um * 1e15,
        "cases": rows,
        "rejected": rejected,
        "kinds_covered": sorted({kind for row in timed for kind in row["kinds"]}),
        "kinds_mapped": sorted({cell for netlist in netlists.values() for cell in netlist.cells}),
    }
    (folder / "paths.json").write_text(json.dumps(record, indent=1) + "\n")
    for row in timed:
        print(f"# {row['case']}: OpenSTA {row['sta_ps']:.2f} ps, ngspice {row['ngspice_ps']:.2f} ps, {row['err_pct']:.2f} % through {', '.join(kind.split('__')[-1] for kind in row['kinds'])}")
    for entry in rejected:
        print(f"# rejected: {entry['case']}: {entry['reason']}")

    found = worst(rows)
    if found is None:
        print("# err_pct: no case gave a figure")
    return ([("err_pct", found)] if found is not None else []) + [("rejected_cases", float(len(rejected)))]
