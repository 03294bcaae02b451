"""OpenSTA's delay calculation on the bus's SPEF against ngspice of each bit's driver cell and wire model."""

from __future__ import annotations

import json
import math
import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mextalk import kit as kit_module
from mextalk.bench import BenchError, error_pct, worst
from mextalk.cells import measure
from mextalk.cells.board import RELTOL, TRTOL, instance_nodes, subcircuit_ports
from mextalk.handoff import HandoffError
from mextalk.handoff.case import EDGES, BusCase, BusWires, bus_wires, read_case
from mextalk.handoff.spef import SEGMENTS, write_spef
from mextalk.handoff.verilog import MACRO_INSTANCE, Driver, write_verilog
from mextalk.handoff.verilog import read_driver as read_bit_driver
from mextalk.liberty.reader import KitLiberty, LibertyError, unit_value
from mextalk.logic import FunctionError, parse_function, state_from_label
from mextalk.paths.sta import StaError, run_script
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point, Serial, tasks
from mextalk.spice.session import SimulationError
from mextalk.wires import stage as wires_stage
from mextalk.wires.stage import WiresError

CASE = Path("tests/cases/buses/sram_din.toml")
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "dcalc.tcl"
KINDS = ("gate", "wire")

# A hang guard only: the whole bus takes about a second.
TIMEOUT_S = 120

# The switching input crosses its threshold at ORIGIN and each run lasts WINDOW past it. The
# slowest edges of the sample bus, a21oi_1 and xor2_1 rising into some 165 fF with a 2.6 ns
# delay and a 3.5 ns slew, come within 2 % of the supply 8.2 ns after ORIGIN.
ORIGIN = 1e-9
WINDOW = 20e-9
STEP = 1e-11
SETTLE_SHARE = 0.02

# report_dcalc's lines for a two-axis table model: the ones we read, and the ones we pass over
ARC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
SENSE = re.compile(r"Arc sense: (\S+)")
DELAY = re.compile(r"Delay = (\S+)")
WIRE = re.compile(r"wire ([\^v]) ([\^v]) (\S+)")
NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"
PASSED = [
    re.compile(pattern)
    for pattern in (
        r"Library: \S+",
        r"Cell: \S+",
        r"Arc type: combinational",
        rf"Pi model C2={NUMBER} Rpi={NUMBER} C1={NUMBER}, Ceff={NUMBER}",
        rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}",
        rf"-+ input_net_transition = {NUMBER}",
        rf"\|\s+total_output_net_capacitance = {NUMBER}",
        rf"\|(\s+{NUMBER})+",
        r"v\s+-+",
        rf"{NUMBER} \|(\s+{NUMBER})+",
        rf"(Table value|PVT scale factor|Slew|Driver waveform slew) = {NUMBER}",
        r"\.+",
    )
]
SYMBOLS = {"^": "rise", "v": "fall"}


def write_sdc(slew: float) -> str:
    return f"set_units -time ns\nset_input_transition {slew / 1e-9:.9g} [all_inputs]\n"


def read_sta(text: str, drivers: list[Driver], where: str = "sta") -> dict[tuple[str, str, str], float]:
    """OpenSTA's delay in seconds of each bit's arc and wire by (pin, kind, output edge).

    The arc is the one of the bit's sense from its switching input; an arc or wire OpenSTA does
    not report is absent, for the bench to count. A warning, an error or a line we don't know
    fails the whole read.
    """
    by_output = {f"{driver.instance}/{driver.output}": driver for driver in drivers}
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if "warning" in line.lower() or "error" in line.lower():
            raise BenchError(f"{where}: {line}")
    if not lines or not lines[0].startswith("time_unit "):
        raise BenchError(f"{where}: the output does not start with the time unit")
    try:
        scale = unit_value(f"1{lines[0].split()[1]}", "s")
    except (LibertyError, IndexError) as error:
        raise BenchError(f"{where}: can't read {lines[0]!r}") from error

    found: dict[tuple[str, str, str], float] = {}
    driver, sense, arc = None, None, None
    for line in lines[1:]:
        if line.startswith("bit "):
            if driver is not None or line[4:] not in by_output:
                raise BenchError(f"{where}: {line!r} opens no bit of the bus, or opens one inside another")
            driver, sense, arc = by_output[line[4:]], None, None
            continue
        if driver is None:
            raise BenchError(f"{where}: {line!r} stands outside a bit")
        if line == "end":
            driver = None
            continue
        if match := SENSE.fullmatch(line):
            sense, arc = match.group(1), None
        elif match := ARC.fullmatch(line):
            arc = match.groups()
        elif match := DELAY.fullmatch(line):
            if arc is None:
                raise BenchError(f"{where}: {line!r} follows no arc")
            source, source_edge, target, target_edge = arc
            wanted = "positive_unate" if driver.positive else "negative_unate"
            edge = SYMBOLS[target_edge]
            if (source, target, sense) == (driver.input, driver.output, wanted) and SYMBOLS[source_edge] == driver.input_edge(edge):
                key = (driver.pin, "gate", edge)
                if key in found:
                    raise BenchError(f"{where}: {driver.pin}'s {edge} arc is reported twice")
                found[key] = _number(match.group(1), line, where) * scale
            arc = None
        elif match := WIRE.fullmatch(line):
            start, end, value = match.groups()
            if start != end:
                raise BenchError(f"{where}: the wire of {driver.pin} turns an edge over: {line!r}")
            key = (driver.pin, "wire", SYMBOLS[end])
            if key in found:
                raise BenchError(f"{where}: {driver.pin}'s {SYMBOLS[end]} wire is reported twice")
            found[key] = _number(value, line, where)
        elif not any(pattern.fullmatch(line) for pattern in PASSED):
            raise BenchError(f"{where}: unexpected line {line!r}")
    if driver is not None:
        raise BenchError(f"{where}: the report of {driver.pin} has no end")
    return found


def _number(text: str, line: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{where}: can't read {line!r}") from error
    if not math.isfinite(value):
        raise BenchError(f"{where}: {line!r} is not a finite number")
    return value


def run_sta(folder: Path, liberty: Path, macro_liberty: Path, netlist: Path, spef: Path, top: str, drivers: list[Driver], slew: float) -> str:
    """OpenSTA's output over the whole bus; a failed run fails the bench."""
    for what, path in (("Liberty", liberty), ("macro pin Liberty", macro_liberty), ("netlist", netlist), ("SPEF", spef), ("script", SCRIPT)):
        if not Path(path).is_file():
            raise BenchError(f"missing {what} {path}")
    sdc = folder / "dcalc.sdc"
    sdc.write_text(write_sdc(slew))
    bits = " ".join(f"{{{driver.instance}/{driver.input}}} {{{driver.instance}/{driver.output}}} {{{MACRO_INSTANCE}/{driver.pin}}}" for driver in drivers)
    # sta sees PATH and our variables only, so no setting of the caller's shell leaks in
    environment = {
        "PATH": os.environ.get("PATH", ""),
        "LIBERTY": str(Path(liberty).resolve()),
        "MACRO_LIBERTY": str(Path(macro_liberty).resolve()),
        "NETLIST": str(Path(netlist).resolve()),
        "SPEF": str(Path(spef).resolve()),
        "SDC": str(sdc.resolve()),
        "TOP": top,
        "BITS": bits,
    }
    try:
        return run_script(SCRIPT, folder, environment, TIMEOUT_S, top)
    except StaError as error:
        raise BenchError(str(error)) from error


def node_capacitances(wires: BusWires, index: int, length: float) -> list[float]:
    """Each node's capacitance to ground on one bit's wire, the neighbours' couplings among it.

    The neighbours are taken as ideal quiet nodes, so each coupling counts to ground in full.
    That is what OpenSTA 3.1.0 does with read_spef's defaults: it reads each bus net's wire
    capacitance as its ground c plus all its couplings (tests/test_spef.py).
    """
    segment = length / SEGMENTS
    per_um = wires.ground[index] + float(np.sum(wires.coupling[index]))
    return [per_um * segment * share for share in [0.5] + [1.0] * (SEGMENTS - 1) + [0.5]]


class DcalcBoard:
    """Every bit's driver cell and wire side by side, each on its own nodes."""

    base = Path(".")
    # The cache key carries this label, so it changes with every change to what measure() reads.
    measures = "gate and wire delays at the output threshold, both ends settled"

    def __init__(self, kit: kit_module.Kit, corner: kit_module.Corner, header, case: BusCase, wires: BusWires, drivers: list[Driver]):
        self.corner = corner
        self.header = header
        self.case = case
        self.drivers = drivers
        setup, ports_from = kit.cell_setup(corner, sorted({driver.cell for driver in drivers}))
        blocks = []
        try:
            for index, driver in enumerate(drivers):
                ports = subcircuit_ports(ports_from, driver.cell)
                nodes = {name: "vpwr" if level else "0" for name, level in driver.side}
                nodes |= {driver.input: self.node(index, "in"), driver.output: self.node(index, 0)}
                blocks.append(self._bit(index, driver, instance_nodes(ports, nodes, driver.pin), wires, case.length))
        except SimulationError as error:
            raise BenchError(str(error)) from error
        self.text = expand(
            "dcalc_bus.sp",
            setup=setup,
            reltol=f"{RELTOL:g}",
            trtol=f"{TRTOL:g}",
            bits="\n\n".join(blocks),
            step=f"{STEP:g}",
            stop=f"{ORIGIN + WINDOW:g}",
        )

    @staticmethod
    def node(index: int, name) -> str:
        return f"b{index}_{name}"

    def _bit(self, index: int, driver: Driver, connections: str, wires: BusWires, length: float) -> str:
        held = " ".join(f"{name}={level}" for name, level in driver.side)
        lines = [
            f"* {driver.pin}: {driver.cell} from {driver.input}" + (f" with {held}" if held else ""),
            f"v_b{index} {self.node(index, 'in')} 0 pwl(0 0 {0.5 * ORIGIN:g} 0 {ORIGIN:g} 0 {ORIGIN + WINDOW:g} 0)",
            f"x_b{index} {connections} {driver.cell}",
        ]
        resistance = wires.r[index] * length / SEGMENTS
        for k in range(1, SEGMENTS + 1):
            lines.append(f"r_b{index}_{k} {self.node(index, k - 1)} {self.node(index, k)} {resistance:.9g}")
        for k, value in enumerate(node_capacitances(wires, index, length)):
            lines.append(f"c_b{index}_{k} {self.node(index, k)} 0 {value:.9g}")
        lines.append(f"c_load_b{index} {self.node(index, SEGMENTS)} 0 1e-15")
        return "\n".join(lines)

    def point(self, output_edge: str, loads: dict[str, dict[str, float]]) -> Point:
        """One transient in which every bit's output makes `output_edge`, each into its macro pin's capacitance for it."""
        vdd = self.corner.vdd
        stop = ORIGIN + WINDOW
        devices = []
        for index, driver in enumerate(self.drivers):
            edge = driver.input_edge(output_edge)
            ramp = self.header.ramp_length(self.case.slew, edge)
            start = ORIGIN - self.header.threshold("input", edge) * ramp
            if not start > 0.0:
                raise BenchError(f"an input ramp of {self.case.slew:.4g} s would start at {start:.4g} s, before the run does")
            before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            devices.append((f"@v_b{index}[pwl]", f"[ 0 {before:g} {start:.12g} {before:g} {start + ramp:.12g} {after:g} {stop:.12g} {after:g} ]"))
            devices.append((f"c_load_b{index}", f"{loads[driver.pin][output_edge]:.9g}"))
        return Point(analysis=f"tran {STEP:g} {stop:g} 0 {STEP:g}", devices=tuple(devices), settings=(("output_rises", float(output_edge == "rise")),))

    def measure(self, session, point: Point) -> dict:
        """Each bit's gate delay, input to driver pin, and wire delay, driver pin to macro pin; or why there is none."""
        output_rises = bool(dict(point.settings)["output_rises"])
        output_edge = "rise" if output_rises else "fall"
        vdd, stop = self.corner.vdd, ORIGIN + WINDOW
        time_vector = session.vector("time")
        if abs(time_vector[-1] - stop) > 1e-6 * stop:
            raise SimulationError(f"the transient ended at {time_vector[-1]:.4g} s, not {stop:.4g} s", session.deck, session.log_path)
        results = {}
        for index, driver in enumerate(self.drivers):
            input_edge = driver.input_edge(output_edge)
            try:
                near = session.vector(self.node(index, 0))
                far = session.vector(self.node(index, SEGMENTS))
                for wave in (near, far):
                    measure.settled(time_vector, wave, 0.5 * ORIGIN, 0.0 if output_rises else vdd, SETTLE_SHARE * vdd)
                    measure.settled(time_vector, wave, stop, vdd if output_rises else 0.0, SETTLE_SHARE * vdd)
                level = self.header.threshold("output", output_edge) * vdd
                t_in = measure.crossing(time_vector, session.vector(self.node(index, "in")), self.header.threshold("input", input_edge) * vdd, 0.0, stop, input_edge == "rise")
                t_near = measure.crossing(time_vector, near, level, 0.0, stop, output_rises)
                t_far = measure.crossing(time_vector, far, level, 0.0, stop, output_rises)
            except SimulationError as error:
                results[driver.pin] = {"error": str(error)}
                continue
            results[driver.pin] = {"gate": t_near - t_in, "wire": t_far - t_near}
        return results


def simulate(board: DcalcBoard, points: list[Point], run_dir: Path) -> list:
    with Serial(board, run_dir) as runner:
        return runner.run(points)


def compare(drivers: list[Driver], sta_delays: dict, simulated: dict[str, object]) -> tuple[list[dict], list[dict]]:
    """A row for every bit, output edge and kind, and the ones that gave no comparison.

    `simulated` holds each output edge's run: a dict of each bit's result, or the
    SimulationError that voided the run, whose every delay is then rejected.
    """
    rows, rejected = [], []
    for driver in drivers:
        for edge in EDGES:
            run = simulated[edge]
            for kind in KINDS:
                row = {"pin": driver.pin, "cell": driver.cell, "kind": kind, "output_edge": edge, "input_edge": driver.input_edge(edge)}
                sta_s = sta_delays.get((driver.pin, kind, edge))
                result = run if isinstance(run, SimulationError) else run.get(driver.pin, {"error": "the run gave no result for the bit"})
                if sta_s is not None:
                    row["sta_ps"] = sta_s * 1e12
                if isinstance(result, SimulationError):
                    reason = f"ngspice failed: {result}"
                elif "error" in result:
                    reason = f"the driver pin or the macro pin does not toggle and settle in ngspice: {result['error']}"
                elif sta_s is None:
                    reason = "OpenSTA reported no delay for it"
                elif not result[kind] > 0:
                    reason = f"the ngspice delay is {result[kind] * 1e12:.4g} ps, not above zero"
                else:
                    row["ngspice_ps"] = result[kind] * 1e12
                    row["err_pct"] = error_pct(sta_s, result[kind])
                    rows.append(row)
                    continue
                row["rejected"] = reason
                rows.append(row)
                rejected.append({"point": f"{driver.pin} {kind} {edge}", "reason": reason})
    return rows, rejected


def read_json(path: Path, what: str, command: str) -> dict:
    if not path.is_file():
        raise BenchError(f"{path} is missing; run `{command}` first")
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"the {what} {path} can't be read: {error}") from error


def pin_loads(receiver: dict, case: BusCase, path: Path) -> dict[str, dict[str, float]]:
    """Each bus pin's capacitance in farads for a rising and a falling edge, from the receiver record."""
    loads = {}
    for pin in case.pins:
        try:
            measured = receiver["pins"][pin]["capacitance_ff"]
            loads[pin] = {edge: float(measured[edge]) * 1e-15 for edge in EDGES}
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path} gives no rise and fall capacitance of {pin}: {error!r}") from error
        if not all(math.isfinite(value) and value > 0 for value in loads[pin].values()):
            raise BenchError(f"{path}: {pin}'s capacitance is not above zero")
    return loads


def run(corner_name: str, folder: Path, case_path: Path = CASE) -> list[tuple[str, float]]:
    began = time.monotonic()
    corner = kit_module.corner(corner_name)
    kit = kit_module.Kit.from_environment()
    try:
        case = read_case(case_path)
    except HandoffError as error:
        raise BenchError(str(error)) from error
    build = Path("build/lib") / corner.name
    liberty, macro_liberty = build / f"mextalk_{corner.name}.lib", build / f"macro_pins_{corner.name}.lib"
    for path, command in ((liberty, f"mextalk liberty --corner {corner.name}"), (macro_liberty, f"mextalk receiver --corner {corner.name}")):
        if not path.is_file():
            raise BenchError(f"{path} is missing; run `{command}` first")
    try:
        library = KitLiberty(liberty)
    except LibertyError as error:
        raise BenchError(str(error)) from error
    try:
        drivers = [read_bit_driver(bit, library) for bit in case.bits]
    except HandoffError as error:
        raise BenchError(str(error)) from error
    receiver_path = Path("build/receiver") / corner.name / f"{case.macro}.json"
    receiver = read_json(receiver_path, "receiver record", f"mextalk receiver --corner {corner.name}")
    loads = pin_loads(receiver, case, receiver_path)
    try:
        record = wires_stage.read()
        if record.get("layer") != case.layer:
            raise BenchError(f"{case.name}: the bus is on {case.layer}, but the wires stage extracted {record.get('layer')}")
        wires = bus_wires(record["bus"]["matrix"], len(case.bits))
    except (WiresError, HandoffError, KeyError, TypeError) as error:
        raise BenchError(f"the wires record gives no bus matrix: {error!r}") from error
    bus = record["bus"]
    if bus.get("admitted") is not True:
        # The check holds OpenSTA to ngspice on the same wire numbers, so it stands whatever the
        # matrix's own verdict; the record and the log say that verdict.
        print(f"# the bus matrix is left out by the wires stage: {bus.get('reason', 'no reason given')}")

    # The SPEF and Verilog are written here, not taken from the hand-off, so that a change to
    # either writer shows in this run.
    command = f"python -m mextalk.bench dcalc --corner {corner.name}"
    outputs = {driver.pin: (driver.instance, driver.output) for driver in drivers}
    cells = {driver.cell: (list(driver.inputs), driver.output) for driver in drivers}
    try:
        spef_text = write_spef(case, wires, outputs, MACRO_INSTANCE, command)
        verilog_text = write_verilog(case, cells, list(receiver.get("pins", {})), command)
    except HandoffError as error:
        raise BenchError(str(error)) from error
    spef, netlist = folder / f"{case.name}.spef", folder / f"{case.name}.v"
    spef.write_text(spef_text)
    netlist.write_text(verilog_text)

    sta_began = time.monotonic()
    sta_delays = read_sta(run_sta(folder, liberty, macro_liberty, netlist, spef, case.name, drivers, case.slew), drivers, f"sta on {spef} (see {folder / 'sta.log'})")
    sta_seconds = time.monotonic() - sta_began

    spice_began = time.monotonic()
    board = DcalcBoard(kit, corner, library.header, case, wires, drivers)
    points = [board.point(edge, loads) for edge in EDGES]
    (results,) = tasks(simulate, [(board, points, folder / "run")], 1)
    spice_seconds = time.monotonic() - spice_began
    rows, rejected = compare(drivers, sta_delays, dict(zip(EDGES, results)))

    record = {
        "generator": command,
        "case": str(case_path),
        "units": "picoseconds; gate delays from the switching input's threshold crossing to the driver pin's, wire delays from the driver pin's to the macro pin's",
        "sta": "report_dcalc for each driver arc and the wire edge's arc_delay, read_spef with its defaults, which count each coupling to ground in full",
        "ngspice": f"the kit's transistor netlist of each driver into {SEGMENTS} pi sections per wire from the wires record's bus matrix, every coupling to ground in full, the macro pin's measured capacitance at the far end",
        "bus_admitted": bus.get("admitted"),
        "bus_reason": bus.get("reason", ""),
        "comparisons": rows,
        "rejected": rejected,
    }
    (folder / "dcalc.json").write_text(json.dumps(record, indent=1) + "\n")
    for row in rows:
        if "err_pct" in row:
            print(f"# {row['pin']} {row['kind']} {row['output_edge']}: OpenSTA {row['sta_ps']:.2f} ps, ngspice {row['ngspice_ps']:.2f} ps, {row['err_pct']:.2f} %")
    for entry in rejected:
        print(f"# rejected: {entry['point']}: {entry['reason']}")
    print(f"# time: OpenSTA {sta_seconds:.1f} s, ngspice {spice_seconds:.1f} s, whole bench {time.monotonic() - began:.1f} s")

    found = worst(rows)
    if found is None:
        print("# err_pct: no delay was compared")
    return ([("err_pct", found)] if found is not None else []) + [("rejected_cases", float(len(rejected)))]
