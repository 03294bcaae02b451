"""The cells stage: timing tables, pin capacitances and holding curves from ngspice."""

from __future__ import annotations

import json
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from mextalk import kit as kit_module
from mextalk import logic
from mextalk.cells import grid, holding
from mextalk.cells.board import ArcFixture, HolderFixture, HoldingBoard, TimingBoard, subcircuit_ports
from mextalk.drivers import refine, validation
from mextalk.drivers.model import DriverError
from mextalk.liberty.lef import cell_area
from mextalk.liberty.reader import KitLiberty
from mextalk.spice.pool import Serial, tasks
from mextalk.spice.session import SimulationError, ngspice_version

# Index points are added until a timer's lookup between points, and the fitted drivers'
# lookup, lie within half of sign-off's bar (5 % or 2 ps) at every probe, for a fixed
# number of rounds.
TARGET_PCT = 2.5
TARGET_PS = 1.0
SIGNOFF_PCT = 5.0
SIGNOFF_PS = 2.0
ROUNDS = 3
MOST_INDEX_POINTS = 20

# Liberty's current tables take one voltage in ten of the sweep, from 0.3 V below ground to
# 0.3 V above the supply.
CURRENT_TABLE_STRIDE = 10
CURRENT_TABLE_MARGIN = 0.3

# The output's shape crossings, which the record keeps at unseen points only
SHAPES = ("shape_rise", "shape_fall")

# Every arc's load axis reaches these loads in turn, in the library's unit (pF), past the kit's
# own last load where that is smaller. A 1500 um met2 line with its receiver holds 0.41 pF,
# where a lone line's effective capacitance starts. With four aggressors that have finished
# their edge when the victim's driver end is halfway, each coupling capacitance takes three
# times its share of the swing, so the driver draws up to (c + 12 cm) L + CL, 2.1 pF, and the
# push-out reads it there. The second step leaves the first one's points where they were.
LOAD_REACH = (0.5, 2.5)


def reach(loads: list[float], ceilings: tuple[float, ...] = LOAD_REACH) -> list[float]:
    """The load axis with points added past its end up to each ceiling, no wider apart than its last two."""
    loads = list(loads)
    for ceiling in ceilings:
        if len(loads) < 2 or loads[-1] >= ceiling:
            continue
        ratio = loads[-1] / loads[-2]
        if not ratio > 1.0:
            raise kit_module.KitError(f"a load axis that does not rise at its end: {loads[-2:]}")
        count = math.ceil(math.log(ceiling / loads[-1]) / math.log(ratio))
        step = (ceiling / loads[-1]) ** (1.0 / count)
        loads += [float(f"{loads[-1] * step**k:.4g}") for k in range(1, count + 1)]
    return loads


@dataclass
class ArcPlan:
    """One kit timing arc, the side states that sensitise it and what was measured on its grid."""

    cell: str
    related_pin: str
    output: str
    timing_sense: str
    timing_type: str
    index_1: list[float]
    index_2: list[float]
    fixtures: list[ArcFixture]
    measured: dict = field(default_factory=dict)
    failure: str = ""
    history: list = field(default_factory=list)
    unseen: dict = field(default_factory=dict)

    def wanted(self) -> list[tuple[float, float]]:
        if self.failure:
            return []
        points = [(s, c) for s in self.index_1 for c in self.index_2] + grid.probe_points(self.index_1, self.index_2)
        return [key for key in dict.fromkeys(points) if key not in self.measured]

    def merged(self) -> dict:
        """Each point's tables as the Liberty takes them: the slowest side state."""
        return {key: {kind: slowest(states, kind) for kind in grid.TABLES} for key, states in self.measured.items()}


def slowest(results: list[dict], kind: str) -> float:
    """The greatest value of one table entry over the side states."""
    if not results:
        raise ValueError("no side state to choose from")
    return max(result[kind] for result in results)


def plan_cell(liberty: KitLiberty, kit: kit_module.Kit, name: str) -> tuple[list[ArcPlan], list[HolderFixture], dict]:
    cell = liberty.cell(name)
    ports = subcircuit_ports(kit.netlist, name)
    inputs = list(cell.inputs)
    plans = []
    holders = []
    for output, facts in cell.outputs.items():
        function = logic.parse_function(facts["function"])
        unknown = function.pins() - set(inputs)
        if unknown:
            raise kit_module.KitError(f"{name}: the function of {output} names {sorted(unknown)}, which are not inputs")
        for level in (0, 1):
            for state in logic.holding_states(function, inputs, level):
                holders.append(HolderFixture(name, output, level, state, ports))
        for arc in (arc for arc in cell.arcs if arc.pin == output):
            states = logic.sensitising_states(function, arc.related_pin, inputs)
            if arc.timing_sense != "non_unate":
                states = [state for state in states if state["sense"] == arc.timing_sense]
            if not states:
                raise kit_module.KitError(f"{name}: no side state sensitises {arc.related_pin} to {output} as {arc.timing_sense}")
            fixtures = [ArcFixture(name, arc.related_pin, output, state["side"], state["sense"], ports) for state in states]
            plans.append(ArcPlan(name, arc.related_pin, output, arc.timing_sense, arc.timing_type, list(arc.index_1), reach(arc.index_2), fixtures))
    facts = {"area": cell_area(kit.lef, name), "inputs": inputs, "outputs": {pin: data["function"] for pin, data in cell.outputs.items()}}
    return plans, holders, facts


def file_results(plan: ArcPlan, wanted: list, results: list) -> None:
    for (slew, load), result in zip(wanted, results):
        if isinstance(result, SimulationError):
            plan.failure = plan.failure or f"run at slew {slew:g}, load {load:g}: {result}"
            continue
        per_state = [result[fixture.tag] for fixture in plan.fixtures]
        errors = [state["error"] for state in per_state if "error" in state]
        if errors:
            plan.failure = plan.failure or f"slew {slew:g}, load {load:g}: {errors[0]}"
            continue
        plan.measured[(slew, load)] = per_state


def refine_plan(plan: ArcPlan, round_number: int, header, holding_resistances: dict) -> bool:
    """Split the grid cells where the Liberty's or the drivers' lookup misses; true if the grid grew."""
    if plan.failure:
        return False
    floor = TARGET_PS * 1e-12 / header.time_scale
    found = grid.misses(plan.index_1, plan.index_2, plan.merged(), TARGET_PCT, floor)
    driven = refine.misses(plan, refine.fit_plan(plan, header, holding_resistances), header)
    plan.history.append({"round": round_number, "index_1": len(plan.index_1), "index_2": len(plan.index_2), "misses": len(found), "driver_misses": len(driven)})
    if not (found or driven) or round_number == ROUNDS:
        return False

    # the Liberty's misses first, since sign-off holds its tables; then the drivers', each worst first
    ranked = [(miss.slew, miss.load) for miss in sorted(found, key=lambda miss: -miss.over(TARGET_PCT, floor))]
    index_1, index_2 = grid.refine(plan.index_1, plan.index_2, list(dict.fromkeys(ranked + driven)), MOST_INDEX_POINTS)
    grown = (index_1, index_2) != (plan.index_1, plan.index_2)
    plan.index_1, plan.index_2 = index_1, index_2
    return grown


def measure_plan(plan: ArcPlan, board: TimingBoard, header, holding_resistances: dict, unseen: list, run_dir: Path) -> ArcPlan:
    """Every refinement round of one arc, then its unseen points, on the arc's own board.

    It runs in a process of its own, which sources the board once.
    """
    with Serial(board, run_dir) as runner:
        for round_number in range(ROUNDS + 1):
            wanted = plan.wanted()
            file_results(plan, wanted, runner.run([board.point({fixture.tag: key for fixture in plan.fixtures}) for key in wanted]))
            if not refine_plan(plan, round_number, header, holding_resistances):
                break
        if plan.failure:
            return plan
        for key, result in zip(unseen, runner.run([board.point({fixture.tag: key for fixture in plan.fixtures}) for key in unseen])):
            plan.unseen[key] = result if isinstance(result, SimulationError) else [result[fixture.tag] for fixture in plan.fixtures]
    return plan


def sweep_holders(board: HoldingBoard, run_dir: Path):
    with Serial(board, run_dir) as runner:
        (result,) = runner.run([board.point()])
    return result


def read_records(corner: str, root: Path = Path(".")) -> dict[str, dict]:
    """The stage's record of each configured cell, by name."""
    folder = root / "build/cells" / corner
    records = {}
    for name in kit_module.cells(root):
        path = folder / f"{name}.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run `mextalk cells --corner {corner}` first")
        records[name] = json.loads(path.read_text())
    return records


def characterise(corner_name: str, root: Path = Path(".")) -> dict:
    kit = kit_module.Kit.from_environment()
    corner = kit_module.corner(corner_name, root)
    names = kit_module.cells(root)
    liberty = KitLiberty(kit.liberty(corner))
    header = liberty.header
    if abs(header.nom_voltage - corner.vdd) > 1e-6 or abs(header.nom_temperature - corner.temp) > 1e-6:
        raise kit_module.KitError(f"the kit's Liberty for {corner.name} is at {header.nom_voltage} V and {header.nom_temperature} C")
    unseen_slews, unseen_loads = validation.read_points(root / validation.POINTS, names)
    out = root / "build/cells" / corner.name
    run_root = root / "build/run/cells" / corner.name

    plans: list[ArcPlan] = []
    holders: list[HolderFixture] = []
    facts = {}
    for name in names:
        cell_plans, cell_holders, facts[name] = plan_cell(liberty, kit, name)
        plans += cell_plans
        holders += cell_holders

    # holding curves first: the drivers' check during refinement takes Rs from them
    (sweep,) = tasks(sweep_holders, [(HoldingBoard(kit, corner, holders), run_root / "holding")], 1)
    held = {name: holding_curves(corner, [holder for holder in holders if holder.cell == name], sweep) for name in names}

    arguments = []
    for k, plan in enumerate(plans):
        try:
            resistances = refine.holding_resistances(plan, held[plan.cell][0], facts[plan.cell]["inputs"])
        except DriverError:
            # the record already says why the holding curve is missing
            resistances = {}
        unseen = [(slew, load) for slew in unseen_slews for load in unseen_loads[plan.cell]]
        tag = plan.fixtures[0].tag.split("_", 1)[1]
        arguments.append((plan, TimingBoard(kit, corner, header, plan.fixtures), header, resistances, unseen, run_root / f"{k:02d}_{tag}"))
    plans = tasks(measure_plan, arguments)

    written = {}
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        record = _record(name, corner, header, facts[name], [plan for plan in plans if plan.cell == name], held[name])
        (out / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
        written[name] = record
    return written


def holding_curves(corner, holders: list[HolderFixture], sweep) -> tuple[dict, list[str]]:
    """A cell's holding curves by output and level, and the failures met reading them."""
    if isinstance(sweep, SimulationError):
        return {}, [f"holding sweep: {sweep}"]
    found: dict = {}
    failures = []
    voltage = sweep["voltage"]
    for holder in holders:
        current = sweep[holder.tag]
        try:
            figures = holding.resistances(voltage, current, holder.level, corner.vdd)
        except holding.HoldingError as error:
            failures.append(f"holding {holder.output} at {holder.level} with {logic.state_label(holder.state)}: {error}")
            continue
        level = "high" if holder.level else "low"
        entry = found.setdefault(holder.output, {}).setdefault(level, {"states": []})
        entry["states"].append({
            "when": logic.state_label(holder.state),
            "rail_resistance": figures[f"steady_state_resistance_{level}"],
            "resistances": figures,
            "current": current,
        })
    inside = [k for k, v in enumerate(voltage) if -CURRENT_TABLE_MARGIN - 1e-9 <= v <= corner.vdd + CURRENT_TABLE_MARGIN + 1e-9][::CURRENT_TABLE_STRIDE]
    for levels in found.values():
        for entry in levels.values():
            chosen = holding.weakest(entry["states"])
            entry["voltage"] = voltage
            entry["liberty"] = {
                "when": chosen["when"],
                "resistances": chosen["resistances"],
                "voltage": [voltage[k] for k in inside],
                "current": [chosen["current"][k] for k in inside],
            }
    return found, failures


def _record(name, corner, header, facts, plans: list[ArcPlan], held: tuple[dict, list[str]]) -> dict:
    record = {
        "generator": f"mextalk cells --corner {corner.name}",
        "ngspice": ngspice_version(),
        "cell": name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "area": facts["area"],
        "inputs": {},
        "outputs": facts["outputs"],
        "arcs": [],
        "holding": {},
        "failures": [],
    }
    signoff_floor = SIGNOFF_PS * 1e-12 / header.time_scale
    charges: dict[str, dict[str, list[float]]] = {pin: {"rise": [], "fall": []} for pin in facts["inputs"]}
    for plan in plans:
        if plan.failure:
            record["failures"].append(f"arc {plan.related_pin} to {plan.output}: {plan.failure}")
            continue
        merged = plan.merged()
        over_bar = grid.misses(plan.index_1, plan.index_2, merged, SIGNOFF_PCT, signoff_floor)
        if over_bar:
            record["failures"].append(f"arc {plan.related_pin} to {plan.output}: a lookup between points misses 5 % and 2 ps at {len(over_bar)} probes")
        record["arcs"].append({
            "related_pin": plan.related_pin,
            "pin": plan.output,
            "timing_sense": plan.timing_sense,
            "timing_type": plan.timing_type,
            "index_1": plan.index_1,
            "index_2": plan.index_2,
            "tables": {kind: grid.table_on(plan.index_1, plan.index_2, merged, kind).tolist() for kind in grid.TABLES},
            "side_states": [
                {
                    "when": logic.state_label(fixture.side),
                    "tables": {kind: [[plan.measured[(s, c)][k][kind] for c in plan.index_2] for s in plan.index_1] for kind in grid.TABLES},
                    "unseen": [unseen_entry(slew, load, result, k) for (slew, load), result in plan.unseen.items()],
                }
                for k, fixture in enumerate(plan.fixtures)
            ],
            "refinement": plan.history,
            "probes": len(grid.probe_points(plan.index_1, plan.index_2)),
            "probes_over_target": len(grid.misses(plan.index_1, plan.index_2, merged, TARGET_PCT, TARGET_PS * 1e-12 / header.time_scale)),
        })
        for states in plan.measured.values():
            for state in states:
                charges[plan.related_pin]["rise"].append(state["rise_capacitance"])
                charges[plan.related_pin]["fall"].append(state["fall_capacitance"])

    for pin, edges in charges.items():
        if not edges["rise"]:
            record["failures"].append(f"input {pin} has no measured capacitance")
            continue
        # Charge over a full swing hardly depends on slew and load; the median of all runs
        # stands for the pin and the spread is kept to show it.
        every = edges["rise"] + edges["fall"]
        record["inputs"][pin] = {
            "rise_capacitance": statistics.median(edges["rise"]),
            "fall_capacitance": statistics.median(edges["fall"]),
            "spread_pct": round(100 * (max(every) / min(every) - 1), 3),
        }

    record["holding"], failures = held
    record["failures"] += failures
    return record


def unseen_entry(slew: float, load: float, result, state: int) -> dict:
    """One unseen point of one side state, with its tables and shape crossings in library units, or the reason it has no result."""
    if isinstance(result, SimulationError):
        return {"slew": slew, "load": load, "error": str(result)}
    if "error" in result[state]:
        return {"slew": slew, "load": load, "error": result[state]["error"]}
    return {"slew": slew, "load": load} | {kind: result[state][kind] for kind in grid.TABLES + SHAPES}
