"""The pin table against the whole bus at transistor level, in the table's bus state and skew."""

from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from mextalk.bench import BenchError
from mextalk.bench.parts import Parts
from mextalk.bench.states import switching_inputs
from mextalk.handoff.board import Fixture, LineDrive, Request, simulate
from mextalk.handoff.case import BusWires
from mextalk.handoff.stage import PARTS_RECEIVER
from mextalk.spice.session import SimulationError

CASE = Path("tests/cases/buses/sram_din.toml")

# A push-out's bound, as the push-out bench's: max(5 % of ngspice's push-out, 2 ps)
SHARE = 0.05
FLOOR = 2e-12

GLITCHES = ("glitch_low", "glitch_high")
EDGES = ("rise", "fall")


def read_record(case: Path = CASE, root: Path = Path(".")) -> dict:
    path = root / "build/handoff" / case.stem / f"{case.stem}.json"
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise BenchError(f"{path} is missing; run `mextalk handoff {case}` first") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path} is not a JSON record: {error}") from error
    if not record.get("pins"):
        raise BenchError(f"{path} holds no pin")
    return record


def fixtures(record: dict) -> list[Fixture]:
    """One fixture of every line of the bus for each pin, with that pin's line watched."""
    wires = record["wires"]
    bus = BusWires(np.array(wires["r_per_um"]), np.array(wires["ground_per_um"]), np.array(wires["coupling_per_um"]))
    receivers = tuple(record["receivers_f"])
    return [Fixture(bit["pin"], bus, record["length_um"], receivers, index) for index, bit in enumerate(record["bits"])]


Inputs = tuple[tuple[str, float, float], ...]


def bit_inputs(parts: Parts, record: dict) -> list[dict[str, Inputs]]:
    """Each bit's inputs as (pin, before, after) for each edge of its arcs, from the drivers record."""
    fitted = {entry.key: entry.driver for entry in parts.drivers}
    found = []
    for bit in record["bits"]:
        missing = [key for key in bit["arcs"].values() if key not in fitted]
        if missing:
            raise BenchError(f"{bit['pin']}: the drivers record has no arc {', '.join(missing)}")
        found.append({edge: switching_inputs(parts, fitted[key], edge) for edge, key in bit["arcs"].items()})
    return found


def held(inputs: dict[str, Inputs], level: str) -> Inputs:
    """A bit held low takes its inputs from before its rising edge, held high from before its falling one, as the table does."""
    edge = "rise" if level == "low" else "fall"
    return tuple((pin, before, before) for pin, before, _ in inputs[edge])


def glitch_state(record: dict, inputs: list[dict[str, Inputs]], pin: int, level: str, skew: float) -> tuple[LineDrive, ...]:
    """The pin held at `level`, every other bit switching toward the other rail, left of the pin at 0 and right of it at `skew`."""
    edge = "rise" if level == "low" else "fall"
    drives = []
    for index, bit in enumerate(record["bits"]):
        if index == pin:
            drives.append(LineDrive(bit["cell"], held(inputs[index], level)))
        else:
            drives.append(LineDrive(bit["cell"], inputs[index][edge], skew if index > pin else 0.0))
    return tuple(drives)


def pushout_state(record: dict, inputs: list[dict[str, Inputs]], pin: int, edge: str, switching: bool) -> tuple[LineDrive, ...]:
    """The pin switching to `edge` at 0, every other bit switching the other way at 0, or held where that edge starts."""
    against = "fall" if edge == "rise" else "rise"
    level = "high" if edge == "rise" else "low"
    drives = []
    for index, bit in enumerate(record["bits"]):
        if index == pin:
            drives.append(LineDrive(bit["cell"], inputs[index][edge]))
        elif switching:
            drives.append(LineDrive(bit["cell"], inputs[index][against]))
        else:
            drives.append(LineDrive(bit["cell"], held(inputs[index], level)))
    return tuple(drives)


def requests(record: dict, inputs: list[dict[str, Inputs]]) -> list[tuple[str, str, Request]]:
    """Every pin's runs on the whole bus: each held level at the table's skew, and each edge against every other bit switching and held."""
    if len(inputs) != len(record["bits"]):
        raise BenchError(f"{len(record['bits'])} bits need as many inputs, not {len(inputs)}")
    if [pin["pin"] for pin in record["pins"]] != [bit["pin"] for bit in record["bits"]]:
        raise BenchError("the record's pins and bits don't stand in the same order")
    vdd = record["corner"]["vdd"]
    found = []
    for index, pin in enumerate(record["pins"]):
        figures = pin["figures"]
        for name, level in zip(GLITCHES, ("low", "high")):
            if name in figures:
                found.append((pin["pin"], name, Request(pin["pin"], glitch_state(record, inputs, index, level, figures[name]["skew"]))))
        for edge in EDGES:
            name = f"pushout_{edge}"
            if name in figures:
                rising = edge == "rise"
                share = record["delay_share"][edge]
                level = share * vdd if rising else vdd - share * vdd
                for kind in ("switching", "quiet"):
                    drives = pushout_state(record, inputs, index, edge, kind == "switching")
                    found.append((pin["pin"], f"{name}_{kind}", Request(pin["pin"], drives, level, rising)))
    return found


def bound(simulated: float) -> float:
    return max(SHARE * abs(simulated), FLOOR)


def compare(record: dict, named: list[tuple[str, str, Request]], results: list) -> tuple[list[dict], list[dict]]:
    """Each pin's row of errors, and every run or figure rejected on the way."""
    by_pin: dict[str, dict] = {}
    rejected = []
    for (pin, name, _), result in zip(named, results):
        if isinstance(result, SimulationError) or result is None:
            rejected.append({"pin": pin, "run": name, "reason": str(result)})
            continue
        by_pin.setdefault(pin, {})[name] = result

    rows = []
    for pin in record["pins"]:
        figures, simulated = pin["figures"], by_pin.get(pin["pin"], {})
        for entry in figures["rejected"]:
            rejected.append({"pin": pin["pin"], "run": entry["figure"], "reason": entry["reason"]})
        row = {"pin": pin["pin"], "admitted": not pin["left_out"], "left_out": pin["left_out"]}
        for name in GLITCHES:
            if name in figures and name in simulated:
                sense = 1.0 if name == "glitch_low" else -1.0
                ours = sense * figures[name]["glitch"]
                theirs = simulated[name]["peak"]
                row[name] = {
                    "model_mv": 1e3 * ours, "ngspice_mv": 1e3 * theirs, "err_mv": 1e3 * abs(ours - theirs), "skew_ps": 1e12 * figures[name]["skew"],
                    "t_peak_model_ps": 1e12 * figures[name]["t_peak"], "t_peak_ngspice_ps": 1e12 * simulated[name]["t_peak"],
                }
        if all(name in row for name in GLITCHES) and pin["values"]["margin_mv"] is not None:
            # the level each held pin reaches against its threshold, read off ngspice's peaks
            # directly rather than through the table's formula (design review SR-4)
            low, high, vdd = pin["thresholds"]["low_v"], pin["thresholds"]["high_v"], record["corner"]["vdd"]
            reached_low = 1e-3 * row["glitch_low"]["ngspice_mv"]
            reached_high = vdd + 1e-3 * row["glitch_high"]["ngspice_mv"]
            theirs = 1e3 * min(low - reached_low, reached_high - high)
            row["margin"] = {"model_mv": pin["values"]["margin_mv"], "ngspice_mv": theirs, "err_mv": abs(pin["values"]["margin_mv"] - theirs)}
        for edge in EDGES:
            name = f"pushout_{edge}"
            runs = [simulated.get(f"{name}_{kind}") for kind in ("switching", "quiet")]
            if name in figures and all(runs):
                if any(run["crossing"] is None for run in runs):
                    rejected.append({"pin": pin["pin"], "run": name, "reason": "ngspice gave no crossing"})
                    continue
                theirs = runs[0]["crossing"] - runs[1]["crossing"]
                ours = figures[name]["pushout"]
                row[name] = {
                    "model_ps": 1e12 * ours, "ngspice_ps": 1e12 * theirs, "err_over_bound": abs(ours - theirs) / bound(theirs),
                    "delay_model_ps": 1e12 * figures[name]["switching"], "delay_ngspice_ps": 1e12 * runs[0]["crossing"],
                }
        rows.append(row)
    return rows, rejected


def figures_of(rows: list[dict], rejected: list[dict]) -> list[tuple[str, float]]:
    """The gate figures over admitted pins; none is printed where no admitted pin gave one."""
    admitted = [row for row in rows if row["admitted"]]
    glitch = [row[name]["err_mv"] for row in admitted for name in GLITCHES if name in row]
    pushout = [row[f"pushout_{edge}"]["err_over_bound"] for row in admitted for edge in EDGES if f"pushout_{edge}" in row]
    margins = [row["margin"]["err_mv"] for row in admitted if "margin" in row]
    times = [abs(row[name]["t_peak_model_ps"] - row[name]["t_peak_ngspice_ps"]) for row in admitted for name in GLITCHES if name in row]
    found = []
    if glitch:
        found.append(("glitch_err_mv", max(glitch)))
    else:
        print("# glitch_err_mv: no admitted pin gave a figure")
    if pushout:
        found.append(("pushout_err_over_bound", max(pushout)))
    else:
        print("# pushout_err_over_bound: no admitted pin gave a figure")
    if margins:
        found.append(("margin_err_mv", max(margins)))
    if times:
        found.append(("t_peak_err_ps", max(times)))
    return found + [("rejected_cases", float(len(rejected)))]


def run(corner_name: str, folder: Path) -> list[tuple[str, float]]:
    started = time.monotonic()
    record = read_record()
    if record["corner"]["name"] != corner_name:
        raise BenchError(f"the hand-off record is for corner {record['corner']['name']}, not {corner_name}")
    parts = Parts(corner_name, PARTS_RECEIVER)
    named = requests(record, bit_inputs(parts, record))
    results = simulate(parts, fixtures(record), [request for _, _, request in named], record["slew_s"], folder)
    rows, rejected = compare(record, named, results)
    seconds = time.monotonic() - started
    (folder / "handoff.json").write_text(json.dumps({
        "generator": f"python -m mextalk.bench handoff --corner {corner_name}",
        "units": "millivolts and picoseconds",
        "case": record["case"],
        "bus_admitted": record["bus_admitted"],
        "seconds": seconds,
        "pins": rows,
        "rejected": rejected,
    }, indent=1) + "\n")
    for entry in rejected:
        print(f"# rejected: {entry['pin']} {entry['run']}: {entry['reason']}")
    for row in rows:
        parts_text = "  ".join(
            f"{name} {row[name]['model_mv']:.1f}/{row[name]['ngspice_mv']:.1f} mV" for name in GLITCHES if name in row
        ) + "  " + "  ".join(f"pushout_{edge} {row[f'pushout_{edge}']['model_ps']:.1f}/{row[f'pushout_{edge}']['ngspice_ps']:.1f} ps" for edge in EDGES if f"pushout_{edge}" in row)
        print(f"# {row['pin']:<10} {parts_text}" + ("" if row["admitted"] else "  (left out)"))
    print(f"# handoff bench: {len(rows)} pins, {len(named)} ngspice runs, {seconds:.0f} s")
    return figures_of(rows, rejected)
