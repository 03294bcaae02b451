"""`mextalk handoff CASE`: the bus's SPEF, Verilog and pin table, from the built records."""

from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from mextalk import kit as kit_module
from mextalk import logic, pending
from mextalk.bench import BenchError
from mextalk.bench.currents import measure_drivers
from mextalk.bench.parts import Fitted, Parts, spread
from mextalk.bench.states import Holder, holding_states, switching_inputs
from mextalk.drivers.model import DriverError, Levels
from mextalk.handoff import HandoffError
from mextalk.handoff.case import EDGES, BusCase, BusWires, check_case, read_case
from mextalk.handoff.case import bus_wires as read_bus_wires
from mextalk.handoff.pins import BitDriver, Bus, margin, pin_glitch, pin_pushout
from mextalk.spice.session import ngspice_version
from mextalk.wires import stage as wires_stage
from mextalk.xtalk import UnstableModel

# Parts wants a receiver cell for the benches' CL; the hand-off's receivers are the macro's
# pins, so this cell's capacitance is never read.
PARTS_RECEIVER = "sky130_fd_sc_hd__inv_2"
PENDING = Path("signoff/pending")
COLUMNS = ("glitch_low_mv", "glitch_high_mv", "t_peak_ps", "skew_low_ps", "skew_high_ps", "pushout_rise_ps", "pushout_fall_ps", "pushout_n4_ps", "margin_mv")


def receiver_record(root: Path, corner: str, macro: str) -> dict:
    path = root / "build/receiver" / corner / f"{macro}.json"
    if not path.is_file():
        raise HandoffError(f"{path} is missing; run `mextalk receiver --corner {corner}` first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise HandoffError(f"{path} can't be read: {error}") from error
    if record.get("macro") != macro:
        raise HandoffError(f"{path} is the receiver of {record.get('macro')!r}, not {macro}")
    return record


def left_out_parts(parts: Parts, path: Path) -> dict[str, str]:
    """Every driver arc that a stage or bench leaves out, with the reason: the drivers record's own and the pending list's rows."""
    found = {fitted.key: "left out of the drivers record" for fitted in parts.drivers if not fitted.admitted}
    rows, problems = pending.read(path)
    if problems:
        raise HandoffError("; ".join(problems))
    for row in rows:
        fields = row.key.split(":", 2)
        if fields[0] == "left-out" and len(fields) == 3 and fields[2].count("/") == 2:
            found.setdefault(fields[2], f"left out by the {fields[1]} bench")
    return found


def bit_drivers(parts: Parts, case: BusCase, outputs: dict[str, str], folder: Path) -> list[BitDriver]:
    fitted = {entry.key: entry for entry in parts.drivers}
    arcs: list[dict[str, Fitted]] = []
    for bit in case.bits:
        arcs.append({edge: fitted[bit.arc(outputs[bit.cell], edge, parts.corner.name)] for edge in EDGES})
    wanted = list({entry.key: (entry, case.slew) for chosen in arcs for entry in chosen.values()}.values())
    tables = measure_drivers(parts, wanted, folder)
    return [
        BitDriver(
            chosen["rise"].driver, chosen["fall"].driver, tables[chosen["rise"].key], tables[chosen["fall"].key],
            switching_inputs(parts, chosen["rise"].driver, "rise"), switching_inputs(parts, chosen["fall"].driver, "fall"),
        )
        for chosen in arcs
    ]


def bit_holders(parts: Parts, case: BusCase, drivers: list[BitDriver]) -> list[dict[str, Holder]]:
    """Each bit's holding curve at each level: the input state before its rising arc holds it low, before its falling arc high."""
    found = []
    for bit, driver in zip(case.bits, drivers):
        chosen = {}
        for held, edge in (("low", "rise"), ("high", "fall")):
            state = {pin: int(before > 0.0) for pin, before, _ in driver.inputs(edge)}
            matches = [holder for holder in holding_states(parts, bit.cell, held) if logic.state_from_label(holder.when) == state]
            if len(matches) != 1:
                raise HandoffError(f"{bit.pin}: the cells record of {bit.cell} has {len(matches)} holding curves held {held} in {logic.state_label(state)}, not one")
            chosen[held] = matches[0]
        found.append(chosen)
    return found


def column_parts(case: BusCase, outputs: dict[str, str], corner: str, pin: int) -> dict[str, list[str]]:
    """The driver arcs each column of a pin's row stands on: the pin's own tables and every other bit's."""

    def arcs(own: str, others: str) -> list[str]:
        return [bit.arc(outputs[bit.cell], own if index == pin else others, corner) for index, bit in enumerate(case.bits)]

    found = {
        "glitch_low_mv": arcs("rise", "rise"),
        "glitch_high_mv": arcs("fall", "fall"),
        "pushout_rise_ps": arcs("rise", "fall"),
        "pushout_fall_ps": arcs("fall", "rise"),
    }
    found["skew_low_ps"] = found["glitch_low_mv"]
    found["skew_high_ps"] = found["glitch_high_mv"]
    found["t_peak_ps"] = sorted(set(found["glitch_low_mv"]) | set(found["glitch_high_mv"]))
    found["margin_mv"] = found["t_peak_ps"]
    found["pushout_n4_ps"] = sorted(set(found["pushout_rise_ps"]) | set(found["pushout_fall_ps"]))
    return found


def _pin_figures(parts: Parts, item: tuple[Bus, int]) -> dict:
    """One pin's glitches and push-outs, or the reason each was rejected; run in a worker process."""
    bus, pin = item
    found: dict = {"rejected": []}
    for held in ("low", "high"):
        try:
            glitch = pin_glitch(bus, pin, held)
            found[f"glitch_{held}"] = glitch.__dict__
        except (UnstableModel, DriverError) as error:
            found["rejected"].append({"figure": f"glitch_{held}", "reason": str(error)})
    for edge in EDGES:
        try:
            result = pin_pushout(bus, pin, edge)
            found[f"pushout_{edge}"] = result.__dict__ | {"pushout": result.pushout, "thesis_pushout": result.thesis_pushout}
        except (UnstableModel, DriverError) as error:
            found["rejected"].append({"figure": f"pushout_{edge}", "reason": str(error)})
    return found


def row_of(pin: str, figures: dict, thresholds: dict, vdd: float, needs: dict[str, list[str]], left_out: dict[str, str]) -> dict:
    """A pin's table row: each column's figure, or blank where it needs a left-out driver or was rejected."""
    values: dict[str, float | None] = dict.fromkeys(COLUMNS)
    low, high = figures.get("glitch_low"), figures.get("glitch_high")
    if low:
        values["glitch_low_mv"] = 1e3 * low["glitch"]
        values["skew_low_ps"] = 1e12 * low["skew"]
    if high:
        values["glitch_high_mv"] = 1e3 * high["glitch"]
        values["skew_high_ps"] = 1e12 * high["skew"]
    if low and high:
        larger = low if low["glitch"] >= high["glitch"] else high
        values["t_peak_ps"] = 1e12 * larger["t_peak"]
        values["margin_mv"] = 1e3 * margin(thresholds["low_v"], thresholds["high_v"], vdd, low["glitch"], high["glitch"])
    rise, fall = figures.get("pushout_rise"), figures.get("pushout_fall")
    if rise:
        values["pushout_rise_ps"] = 1e12 * rise["pushout"]
    if fall:
        values["pushout_fall_ps"] = 1e12 * fall["pushout"]
    if rise and fall:
        values["pushout_n4_ps"] = 1e12 * max(rise["thesis_pushout"], fall["thesis_pushout"])

    blanks = {}
    for column in COLUMNS:
        missing = sorted({key for key in needs[column] if key in left_out})
        if missing:
            blanks[column] = missing
            values[column] = None
    return {"pin": pin, "values": values, "left_out": blanks}


def build(case_path: Path, corner_name: str, root: Path = Path(".")) -> tuple[dict, Path]:
    """Run the stage: the pin figures into build/handoff/BUS/BUS.json, with the table and the views beside it."""
    case = read_case(case_path)
    corner = kit_module.corner(corner_name, root)
    command = f"mextalk handoff {case_path} --corner {corner.name}"
    wires_record = wires_stage.read(root)
    receivers = receiver_record(root, corner.name, case.macro)
    try:
        parts = Parts(corner.name, PARTS_RECEIVER, root)
    except BenchError as error:
        raise HandoffError(str(error)) from error
    outputs = {cell: next(iter(record["outputs"])) for cell, record in parts.records.items()}
    check_case(case, receivers["pins"], {entry.key: entry for entry in parts.drivers}, outputs, wires_record["layer"], corner.name)
    bus_entry = wires_record["bus"]
    wires = read_bus_wires(bus_entry["matrix"], len(case.bits))
    left_out = left_out_parts(parts, root / PENDING)

    folder = root / "build/handoff" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    drivers = bit_drivers(parts, case, outputs, folder)
    pins = [receivers["pins"][pin] for pin in case.pins]
    capacitances = tuple(0.5 * (entry["capacitance_ff"]["rise"] + entry["capacitance_ff"]["fall"]) * 1e-15 for entry in pins)
    holders = bit_holders(parts, case, drivers)
    bus = Bus(wires, case.length, case.slew, parts.vdd, tuple(drivers), capacitances, {edge: parts.levels(edge) for edge in EDGES}, tuple(holders))

    figures = spread(parts, _pin_figures, [(bus, index) for index in range(len(case.bits))])
    rows = [
        row_of(pin, found, receivers["pins"][pin]["thresholds"], parts.vdd, column_parts(case, outputs, corner.name, index), left_out)
        for index, (pin, found) in enumerate(zip(case.pins, figures))
    ]
    record = {
        "generator": command,
        "ngspice": ngspice_version(),
        "case": str(case_path),
        "macro": case.macro,
        "corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
        "length_um": case.length,
        "slew_s": case.slew,
        "bus_admitted": bool(bus_entry.get("admitted")),
        "bus_reason": bus_entry.get("reason", ""),
        "wires": {"r_per_um": wires.r.tolist(), "ground_per_um": wires.ground.tolist(), "coupling_per_um": wires.coupling.tolist()},
        "receivers_f": list(capacitances),
        "bits": [{"pin": bit.pin, "cell": bit.cell, "input": bit.input, "when": bit.when, "arcs": {edge: bit.arc(outputs[bit.cell], edge, corner.name) for edge in EDGES}} for bit in case.bits],
        "delay_share": {edge: parts.levels(edge).delay for edge in EDGES},
        "pins": [row | {"figures": found, "thresholds": {key: receivers["pins"][row["pin"]]["thresholds"][key] for key in ("low_v", "high_v")}} for row, found in zip(rows, figures)],
    }
    path = folder / f"{case.name}.json"
    path.write_text(json.dumps(record, indent=1, default=_plain) + "\n")
    return record, path


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, Levels):
        return value.__dict__
    raise TypeError(f"{type(value).__name__} is not JSON")


def write_views(record: dict, folder: Path, root: Path = Path(".")) -> list[Path]:
    """The SPEF and Verilog of the bus, and the pin table as CSV and Markdown, beside the record.

    The SPEF takes the five-wire matrix whatever its verdict; a left-out matrix is named in the
    SPEF's header and under the Markdown table.
    """
    from mextalk.handoff.spef import write_spef
    from mextalk.handoff.table import csv_text, markdown_text
    from mextalk.handoff.verilog import MACRO_INSTANCE, read_driver, write_verilog
    from mextalk.liberty.reader import KitLiberty

    case = read_case(Path(record["case"]))
    corner = record["corner"]["name"]
    library = KitLiberty(root / "build/lib" / corner / f"mextalk_{corner}.lib")
    drivers = [read_driver(bit, library) for bit in case.bits]
    wires = record["wires"]
    bus = BusWires(np.array(wires["r_per_um"]), np.array(wires["ground_per_um"]), np.array(wires["coupling_per_um"]))
    command = record["generator"]
    spef = write_spef(case, bus, {driver.pin: (driver.instance, driver.output) for driver in drivers}, MACRO_INSTANCE, command)
    if not record["bus_admitted"]:
        spef = spef.replace("*DESIGN", f"// the five-wire matrix is left out by the wires stage: {record['bus_reason']}\n*DESIGN", 1)
    macro_pins = list(receiver_record(root, corner, case.macro)["pins"])
    verilog = write_verilog(case, {driver.cell: (list(driver.inputs), driver.output) for driver in drivers}, macro_pins, command)

    name = case.name
    written = []
    for suffix, text in ((".spef", spef), (".v", verilog), ("_table.csv", csv_text(record)), ("_table.md", markdown_text(record))):
        path = folder / f"{name}{suffix}"
        path.write_text(text)
        written.append(path)
    return written
