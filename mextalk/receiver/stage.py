"""The receiver stage: each input pin of the macro, its first stage, capacitance and thresholds."""

from __future__ import annotations

import json
from pathlib import Path

from mextalk import kit as kit_module
from mextalk.receiver import MACRO, ReceiverError
from mextalk.receiver.board import LEAVE_SHARE, RAMP, SWEEP_STEP, WINDOW, Placement, PinFixture, ReceiverBoard
from mextalk.receiver.liberty import read_macro_pins, render
from mextalk.receiver.netlist import DECIDES, Netlist, PinTrace, Tracer, first_stage, port_roles, read_netlist
from mextalk.spice.cache import Cache
from mextalk.spice.pool import Serial, tasks
from mextalk.spice.session import SimulationError, ngspice_version

POWER = "vccd1"
GROUND = "vssd1"
MACROS = Path("libs.ref/sky130_sram_macros")
EDGES = ("rise", "fall")


def netlist_path(kit: kit_module.Kit, macro: str) -> Path:
    return kit.root / MACROS / "spice" / f"{macro}.spice"


def liberty_path(kit: kit_module.Kit, macro: str, corner: kit_module.Corner) -> Path:
    """The kit's Liberty of the macro at the corner, as in ..._TT_1p8V_25C.lib."""
    volts = f"{corner.vdd:.2f}".rstrip("0").rstrip(".").replace(".", "p")
    return kit.root / MACROS / "lib" / f"{macro}_{corner.process.upper()}_{volts}V_{corner.temp:g}C.lib"


def plan(netlist: Netlist, macro: str, power: str = POWER, ground: str = GROUND) -> list[tuple[PinFixture, PinTrace]]:
    """Each input pin's trace and its fixture: the leaf instances it reaches, their ports tied and their stages named."""
    top = netlist.subcircuit(macro)
    for rail in (power, ground):
        if top.directions.get(rail.lower()) != "B":
            raise ReceiverError(f"{macro} has no rail {rail} among its *.PININFO pins")
    tracer = Tracer(netlist)
    rails = tracer.rails(macro, power, ground)
    planned = []
    for pin in netlist.inputs(macro):
        trace = tracer.pin(macro, pin)
        placements = []
        for path, (leaf_name, ports) in trace.leaves().items():
            where = "/".join(path) or macro
            if len(ports) != 1:
                raise ReceiverError(f"pin {pin} enters {leaf_name} at {where} by {len(ports)} ports ({', '.join(ports)}); we name a stage for one")
            supplies = rails.get(path, {})
            if set(supplies.values()) != {"power", "ground"}:
                raise ReceiverError(f"pin {pin}: the rails {power} and {ground} do not both reach {leaf_name} at {where}")
            leaf = netlist.subcircuit(leaf_name)
            placements.append(Placement(path, leaf.name, tuple(port_roles(leaf, ports, supplies).items()), first_stage(leaf, ports[0], supplies)))
        planned.append((PinFixture(pin, tuple(placements)), trace))
    return planned


def run_board(board: ReceiverBoard, run_dir: Path, cache: Cache | None = None) -> list:
    with Serial(board, run_dir, cache) as runner:
        return runner.run(board.points())


def checked(results: list) -> list:
    """The board's results, or the first run's failure raised."""
    for result in results:
        if isinstance(result, SimulationError):
            raise result
    return results


def as_pin(results: list, simulated: PinFixture, fixture: PinFixture) -> list:
    """The board's results of the fixture that was simulated, under the tag of a pin that shares its circuit."""
    return [{fixture.tag: result[simulated.tag]} for result in results]


def greatest(states: list[dict]) -> dict:
    """Per edge, the greatest capacitance over the held states, with the state that gives it."""
    if not states:
        raise ReceiverError("no held state to choose from")
    chosen = {}
    for edge in EDGES:
        best = max(states, key=lambda state: state[edge])
        chosen[edge] = best[edge]
        chosen[f"{edge}_state"] = best["state"]
    return chosen


def worst_thresholds(candidates: list[dict]) -> dict:
    """The least low threshold and the greatest high threshold over the states in which the stage follows the pin."""
    if not candidates:
        raise ReceiverError("no state lets the stage follow the pin")
    low = min(candidates, key=lambda candidate: candidate["low"])
    high = max(candidates, key=lambda candidate: candidate["high"])
    return {"low_v": low["low"], "low_state": low["state"], "low_node": low["node"], "high_v": high["high"], "high_state": high["state"], "high_node": high["node"]}


def _sweeps(fixture: PinFixture, ups: list[dict], downs: list[dict]) -> list[dict]:
    """What each held state's sweeps show at each leaf instance's stage output."""
    found = []
    for k, state in enumerate(fixture.states()):
        for p, placement in enumerate(fixture.placements):
            up, down = ups[k][fixture.tag][p], downs[k][fixture.tag][p]
            stage = placement.stage
            entry = {"state": fixture.state_label(state), "leaf": placement.where, "node": f"{placement.where} {stage.output}"}
            if not (up["open"] and down["open"]):
                entry |= {"follows": False, "why": f"the {stage.kind}'s series devices ({', '.join(stage.series)}) are not both on"}
            elif up["level"] is None or down["level"] is None or up["rail"] == down["rail"]:
                entry |= {"follows": False, "why": f"the output starts at {up['rail']:g} V rising and {down['rail']:g} V falling and leaves its rail by {LEAVE_SHARE:.0%} of VDD {'in both' if up['level'] is not None and down['level'] is not None else 'not in both'}"}
            else:
                entry |= {"follows": True, "low": up["level"], "high": down["level"]}
            found.append(entry)
    return found


def pin_record(fixture: PinFixture, trace: PinTrace, results: list, kit_farads: float) -> dict:
    """One pin's record from the board's results, three runs per board state: transient, sweep up, sweep down."""
    for placement in fixture.placements:
        if placement.stage.kind not in DECIDES:
            raise ReceiverError(f"pin {fixture.pin}: we take no thresholds of a stage that is {placement.stage.phrase}")
    states = fixture.states()
    held = []
    for k, state in enumerate(states):
        capacitance = results[3 * k][fixture.tag]
        held.append({"state": fixture.state_label(state), "rise": capacitance["rise"], "fall": capacitance["fall"]})
    chosen = greatest(held)
    sweeps = _sweeps(fixture, [results[3 * k + 1] for k in range(len(states))], [results[3 * k + 2] for k in range(len(states))])
    thresholds = worst_thresholds([sweep for sweep in sweeps if sweep["follows"]]) if any(sweep["follows"] for sweep in sweeps) else None
    if thresholds is None:
        raise ReceiverError(f"pin {fixture.pin}: no held state lets its stage follow it ({'; '.join(sweep['why'] for sweep in sweeps)})")
    return {
        "trace": {
            "reaches": [
                {"path": "/".join(reach.path), "leaf": reach.hops[-1].subcircuit if reach.hops else trace.top, "port": reach.hops[-1].port if reach.hops else trace.pin, "device": reach.device, "terminal": reach.terminal}
                for reach in trace.reaches
            ],
            "pass_through": trace.pass_throughs(),
        },
        "first_stage": [
            {"path": placement.where, "leaf": placement.leaf, "kind": placement.stage.kind, "phrase": placement.stage.phrase, "output": placement.stage.output,
             "ports": {port: role for port, role in placement.roles}}
            for placement in fixture.placements
        ],
        "held_states": [{"state": entry["state"], "rise_ff": entry["rise"] * 1e15, "fall_ff": entry["fall"] * 1e15} for entry in held],
        "capacitance_ff": {"rise": chosen["rise"] * 1e15, "fall": chosen["fall"] * 1e15, "rise_state": chosen["rise_state"], "fall_state": chosen["fall_state"]},
        "kit_ff": kit_farads * 1e15,
        "ratio": {edge: chosen[edge] / kit_farads for edge in EDGES},
        "thresholds": thresholds | {
            "stage": "; ".join(f"the first stage, the {placement.stage.kind} at {placement.where}" for placement in fixture.placements),
            "why": "; ".join(dict.fromkeys(DECIDES[placement.stage.kind] for placement in fixture.placements)),
            "sweeps": sweeps,
        },
    }


def characterise(corner_name: str, macro: str = MACRO, root: Path = Path(".")) -> tuple[dict, Path, Path]:
    """Run the stage; gives the record and the paths of the record and the Liberty it wrote."""
    kit = kit_module.Kit.from_environment()
    corner = kit_module.corner(corner_name, root)
    command = f"mextalk receiver --corner {corner.name}" + ("" if macro == MACRO else f" --macro {macro}")
    kit_pins = read_macro_pins(liberty_path(kit, macro, corner), macro)
    if abs(kit_pins.header.nom_voltage - corner.vdd) > 1e-6 or abs(kit_pins.header.nom_temperature - corner.temp) > 1e-6:
        raise kit_module.KitError(f"the kit's Liberty of {macro} for {corner.name} is at {kit_pins.header.nom_voltage} V and {kit_pins.header.nom_temperature} C")
    netlist = read_netlist(netlist_path(kit, macro))
    planned = plan(netlist, macro)
    pins = [fixture.pin for fixture, _ in planned]
    if sorted(pins) != sorted(kit_pins.pins):
        only_netlist = sorted(set(pins) - set(kit_pins.pins))
        only_liberty = sorted(set(kit_pins.pins) - set(pins))
        raise ReceiverError(f"the netlist's inputs and the kit Liberty's differ: {only_netlist} only in the netlist, {only_liberty} only in the Liberty")

    # Pins whose leaf instances are the same subcircuits tied the same way are one circuit, since
    # the netlist carries no wiring; the board simulates each such circuit once.
    shared = {}
    for fixture, _ in planned:
        shared.setdefault(fixture.circuit(), fixture)
    board = ReceiverBoard(kit, corner, macro, netlist, list(shared.values()))
    (results,) = tasks(run_board, [(board, root / "build/run/receiver" / corner.name)], 1)
    checked(results)

    record = {
        "generator": command,
        "ngspice": ngspice_version(),
        "macro": macro,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(netlist_path(kit, macro)),
        "kit_liberty": str(liberty_path(kit, macro, corner)),
        "method": {"ramp_s": RAMP, "window_s": WINDOW, "sweep_step_v": SWEEP_STEP, "leave_share": LEAVE_SHARE},
        "pins": {fixture.pin: pin_record(fixture, trace, as_pin(results, shared[fixture.circuit()], fixture), kit_pins.capacitance[fixture.pin]) | {"simulated_as": shared[fixture.circuit()].pin}
                 for fixture, trace in planned},
    }
    out = root / "build/receiver" / corner.name
    out.mkdir(parents=True, exist_ok=True)
    record_path = out / f"{macro}.json"
    record_path.write_text(json.dumps(record, indent=1) + "\n")

    measured = {pin: {edge: entry["capacitance_ff"][edge] * 1e-15 for edge in EDGES} for pin, entry in record["pins"].items()}
    library_path = root / "build/lib" / corner.name / f"macro_pins_{corner.name}.lib"
    library_path.parent.mkdir(parents=True, exist_ok=True)
    library_path.write_text(render(kit_pins, macro, f"macro_pins_{corner.name}", corner, measured, command))
    return record, record_path, library_path


def groups(record: dict) -> list[dict]:
    """Pins that reach the same leaf port through the same kind of stage, with the spread of their figures."""
    found: dict[tuple, dict] = {}
    for pin, entry in record["pins"].items():
        reaches = entry["trace"]["reaches"]
        key = (tuple(sorted({(reach["leaf"], reach["port"]) for reach in reaches})), tuple(stage["kind"] for stage in entry["first_stage"]))
        group = found.setdefault(key, {"leaf": ", ".join(f"{leaf} {port}" for leaf, port in key[0]), "stage": ", ".join(key[1]), "pins": [], "figures": {}})
        group["pins"].append(pin)
        figures = {
            "rise_ff": entry["capacitance_ff"]["rise"], "fall_ff": entry["capacitance_ff"]["fall"], "kit_ff": entry["kit_ff"],
            "rise_ratio": entry["ratio"]["rise"], "fall_ratio": entry["ratio"]["fall"],
            "low_v": entry["thresholds"]["low_v"], "high_v": entry["thresholds"]["high_v"],
        }
        for name, value in figures.items():
            group["figures"].setdefault(name, []).append(value)
    return [group | {"spread": {name: (min(values), max(values)) for name, values in group["figures"].items()}} for group in found.values()]
