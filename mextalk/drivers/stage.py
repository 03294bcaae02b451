"""The drivers stage: one linear driver per cell, arc, side state and output edge."""

from __future__ import annotations

import json
import statistics
from pathlib import Path

from mextalk import admission, logic
from mextalk import kit as kit_module
from mextalk.cells.board import TimingBoard
from mextalk.cells.stage import ArcPlan, file_results, plan_cell, read_records, timing_points
from mextalk.drivers import refine, validation
from mextalk.drivers.compare import against_kit, kit_arc_for
from mextalk.drivers.fit import delay_resistance
from mextalk.drivers.model import Driver, DriverError, Levels
from mextalk.liberty.reader import KitLiberty
from mextalk.spice.pool import Workers, jobs

KIT_FIGURE = "drivers.kit_median_err_pct"
UNSEEN_FIGURE = "drivers.unseen_err_over_bound"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def holder_key(cell: str, pin: str, level: str, when: str, corner: str) -> str:
    """The key of one holding state, such as sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt."""
    state = f"_when_{when}" if when else ""
    return f"{cell}/{pin}_{level}{state}/{corner}"


def holders(records: dict, corner: str) -> list[dict]:
    """Every holding state of the cells records, with its rail resistance: the quiet victim's parts."""
    found = []
    for cell, record in records.items():
        for pin, levels in record["holding"].items():
            for level, entry in levels.items():
                for state in entry["states"]:
                    found.append({"key": holder_key(cell, pin, level, state["when"], corner), "cell": cell, "pin": pin, "level": level, "when": state["when"], "rail_resistance": state["rail_resistance"]})
    return found


def arc_label(related_pin: str, pin: str, edge: str, when: str) -> str:
    """The ARC part of a pending key, such as A-Y_fall; a side state is added after it."""
    label = f"{related_pin}-{pin}_{edge}"
    return f"{label}_when_{when}" if when else label


def plans_from_records(records: dict, kit_liberty: KitLiberty, kit) -> list[ArcPlan]:
    """The cells stage's arcs on their own grids, with every side state's measured tables."""
    plans = []
    for name, record in records.items():
        for plan in plan_cell(kit_liberty, kit, name)[0]:
            plans.append(plan)
            arcs = [arc for arc in record["arcs"] if (arc["related_pin"], arc["pin"], arc["timing_sense"]) == (plan.related_pin, plan.output, plan.timing_sense)]
            if len(arcs) != 1:
                plan.failure = f"the cells stage has {len(arcs)} records of this arc; its failures: {record['failures'] or 'none'}"
                continue
            arc = arcs[0]
            states = {state["when"]: state["tables"] for state in arc["side_states"]}
            order = [logic.state_label(fixture.side) for fixture in plan.fixtures]
            if sorted(order) != sorted(states):
                raise DriverError(f"{name} {plan.related_pin}-{plan.output}: side states {order} on the board, {sorted(states)} in the record")
            plan.index_1, plan.index_2 = list(arc["index_1"]), list(arc["index_2"])
            for i, slew in enumerate(plan.index_1):
                for j, load in enumerate(plan.index_2):
                    plan.measured[(slew, load)] = [{kind: states[when][kind][i][j] for kind in TABLES} for when in order]
    return plans


def holding_resistances(plan: ArcPlan, record: dict) -> dict[tuple[int, str], float]:
    """The rail resistance of the state each side state and edge ends in, from the cells record."""
    found = {}
    inputs = list(record["inputs"])
    for k, fixture in enumerate(plan.fixtures):
        for edge in refine.EDGES:
            rises = edge == "rise"
            related = 1 if rises == (fixture.sense == "positive_unate") else 0
            state = {**fixture.side, plan.related_pin: related}
            when = logic.state_label({pin: state[pin] for pin in inputs if pin in state})
            level = "high" if rises else "low"
            states = [entry for entry in record["holding"].get(plan.output, {}).get(level, {}).get("states", []) if entry["when"] == when]
            if len(states) != 1:
                raise DriverError(f"{plan.cell}: the cells record has {len(states)} holding states of {plan.output} {level} when {when}")
            found[(k, edge)] = states[0]["rail_resistance"]
    return found


def refine_grids(plans: list[ArcPlan], board: TimingBoard, workers: Workers, header, holding: list[dict]) -> list[dict]:
    """Fit, probe between the fit points, and add points where the lookup misses, for a few rounds.

    Returns each plan's drivers as fitted on its final grid.
    """
    for round_number in range(refine.ROUNDS + 1):
        fitted = [refine.fit_plan(plan, header, rails) if not plan.failure else {} for plan, rails in zip(plans, holding)]
        wanted = [[key for key in refine.probes(plan.index_1, plan.index_2) if key not in plan.measured] if not plan.failure else [] for plan in plans]
        file_results(plans, wanted, workers.run(timing_points(board, plans, wanted)))

        grown = False
        for plan, drivers in zip(plans, fitted):
            if plan.failure:
                continue
            new_slews, new_loads = refine.misses(plan, drivers, header)
            plan.history.append({"round": round_number, "index_1": len(plan.index_1), "index_2": len(plan.index_2), "missed_slews": len(new_slews), "missed_loads": len(new_loads)})
            if round_number < refine.ROUNDS:
                grown = refine.grow(plan, new_slews, new_loads) or grown
        if not grown:
            return fitted
        wanted = [[(s, c) for s in plan.index_1 for c in plan.index_2 if (s, c) not in plan.measured] if not plan.failure else [] for plan in plans]
        file_results(plans, wanted, workers.run(timing_points(board, plans, wanted)))


def simulate_unseen(plans: list[ArcPlan], board: TimingBoard, workers: Workers, slews, loads) -> dict:
    """ngspice at the unseen points, kept apart from the plans so that none becomes a fit point."""
    wanted = [[(slew, load) for slew in slews for load in loads[plan.cell]] if not plan.failure else [] for plan in plans]
    results = workers.run(timing_points(board, plans, wanted))
    found = {id(plan): {} for plan in plans}
    for k, result in enumerate(results):
        for plan, keys in zip(plans, wanted):
            if k < len(keys):
                found[id(plan)][keys[k]] = result if isinstance(result, Exception) else [result[fixture.tag] for fixture in plan.fixtures]
    return found


def unseen_points(results: dict, state: int, edge: str, seconds: float, farads: float) -> list[dict]:
    """One side state's unseen points for one output edge, in SI units."""
    points = []
    for (slew, load), result in results.items():
        point = {"slew": slew * seconds, "load": load * farads}
        if isinstance(result, Exception):
            point["error"] = str(result)
        elif "error" in result[state]:
            point["error"] = result[state]["error"]
        else:
            point["delay"] = result[state][f"cell_{edge}"] * seconds
            point["transition"] = result[state][f"{edge}_transition"] * seconds
        points.append(point)
    return points


def describe(plan: ArcPlan, drivers: dict, unseen: dict, kit_liberty: KitLiberty, header, corner: str) -> list[dict]:
    """The stage's record of each driver of one plan."""
    seconds, farads = header.time_scale, header.capacitance_scale
    kit_arc = kit_arc_for(kit_liberty.cell(plan.cell), plan.related_pin, plan.output, plan.timing_sense)
    entries = []
    for k, fixture in enumerate(plan.fixtures):
        when = logic.state_label(fixture.side)
        for edge in refine.EDGES:
            entry = {
                "key": f"{plan.cell}/{arc_label(plan.related_pin, plan.output, edge, when)}/{corner}",
                "cell": plan.cell, "related_pin": plan.related_pin, "pin": plan.output, "when": when, "edge": edge,
                "timing_sense": plan.timing_sense,
                "refinement": plan.history,
                "fit_points": [[s * seconds, c * farads] for s in plan.index_1 for c in plan.index_2],
            }
            driver = drivers.get((k, edge), DriverError(plan.failure or "no fit"))
            if not isinstance(driver, Driver):
                entry["reason"] = f"no fit: {plan.failure or driver}"
                entries.append(entry)
                continue
            entry.update(driver.to_record())
            delays = [[plan.measured[(s, c)][k][f"cell_{edge}"] * seconds for c in plan.index_2] for s in plan.index_1]
            entry["delay_slope_rs"] = delay_resistance([c * farads for c in plan.index_2], delays)

            comparison = against_kit(driver, kit_arc, header)
            entry["kit_points"] = len(comparison.errors_pct) + len(comparison.rejected)
            entry["kit_rejected"] = comparison.rejected
            entry["kit_median_err_pct"] = statistics.median(comparison.errors_pct) if comparison.errors_pct else None

            entry["unseen"] = unseen_points(unseen[id(plan)], k, edge, seconds, farads)
            entry["unseen_err_over_bound"], entry["unseen_rejected"] = validation.compare(driver, entry["unseen"], Levels.from_header(header, edge))
            entries.append(entry)
    return entries


def admit(entries: list[dict], limits: dict[str, float]) -> None:
    """Mark each driver admitted, or left out with every reason it misses."""
    figures = {name: {} for name in limits}
    reasons: dict[str, list[str]] = {}
    for entry in entries:
        found = reasons.setdefault(entry["key"], [entry["reason"]] if entry.get("reason") else [])
        if "rs" not in entry:
            continue
        for figure, rejected in ((KIT_FIGURE, "kit_rejected"), (UNSEEN_FIGURE, "unseen_rejected")):
            short = figure.split(".", 1)[1]
            if entry[rejected]:
                found.append(f"{len(entry[rejected])} rejected cases in {short}, first: {entry[rejected][0]}")
            elif entry[short] is None:
                found.append(f"no point for {short}")
            else:
                figures[figure][entry["key"]] = entry[short]
    for figure, limit in limits.items():
        short = figure.split(".", 1)[1]
        for key, reason in admission.left_out(figures[figure], limit).items():
            reasons[key].append(f"{short} {reason}")
    for entry in entries:
        entry["admitted"] = not reasons[entry["key"]]
        entry["reason"] = "; ".join(reasons[entry["key"]])


def fit(corner_name: str, root: Path = Path(".")) -> dict:
    kit = kit_module.Kit.from_environment()
    corner = kit_module.corner(corner_name, root)
    kit_liberty = KitLiberty(kit.liberty(corner))
    header = kit_liberty.header
    limits = {figure: admission.spec_limit(figure, root) for figure in (KIT_FIGURE, UNSEEN_FIGURE)}
    records = read_records(corner.name, root)
    slews, loads = validation.read_points(root / validation.POINTS, list(records))
    plans = plans_from_records(records, kit_liberty, kit)
    holding = []
    for plan in plans:
        try:
            holding.append(holding_resistances(plan, records[plan.cell]) if not plan.failure else {})
        except DriverError as error:
            plan.failure = str(error)
            holding.append({})

    # fit points added where the lookup misses, then ngspice at the unseen points
    board = TimingBoard(kit, corner, header, [fixture for plan in plans for fixture in plan.fixtures])
    with Workers(board, jobs(), root / "build/run/drivers" / corner.name) as workers:
        fitted = refine_grids(plans, board, workers, header, holding)
        for plan in plans:
            validation.refuse_fit_points(slews, loads[plan.cell], plan.index_1, plan.index_2, f"{validation.POINTS} for {plan.cell} {plan.related_pin}-{plan.output}")
        unseen = simulate_unseen(plans, board, workers, slews, loads)

    entries = []
    for plan, drivers in zip(plans, fitted):
        described = describe(plan, drivers, unseen, kit_liberty, header, corner.name)
        # a cell the cells stage could not finish keeps its drivers out, whatever their fit
        failures = records[plan.cell]["failures"]
        if failures:
            for entry in described:
                entry["reason"] = f"the cells stage failed: {failures[0]}"
        entries += described
    admit(entries, limits)

    result = {
        "generator": f"mextalk drivers --corner {corner.name}",
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "ngspice": sorted({record["ngspice"] for record in records.values()}),
        "units": "seconds, farads and ohms; fit points are (input slew, load)",
        "thresholds": header.thresholds,
        "slew_derate": header.slew_derate,
        "limits": limits,
        "unseen_bound": {"pct": validation.BOUND_PCT, "ps": validation.BOUND_PS},
        "drivers": entries,
        "holders": holders(records, corner.name),
    }
    out = root / "build/drivers" / f"{corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return result


def read(corner: str, root: Path = Path(".")) -> dict:
    path = root / "build/drivers" / f"{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run `mextalk drivers --corner {corner}` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DriverError(f"{path} can't be read: {error}") from error


def parts(record: dict) -> list[dict]:
    """The record's drivers and holding states, each a part a bench can leave out."""
    return record["drivers"] + record["holders"]


def mark(corner: str, bench: str, verdicts: dict[str, dict], root: Path = Path(".")) -> None:
    """Write a bench's verdict on each driver and holding state into the record, under benches.BENCH."""
    path = root / "build/drivers" / f"{corner}.json"
    record = read(corner, root)
    keys = {entry["key"] for entry in parts(record)}
    if set(verdicts) != keys:
        raise DriverError(f"{path}: the {bench} verdicts and the record's parts differ in {sorted(set(verdicts) ^ keys)}")
    for entry in parts(record):
        entry.setdefault("benches", {})[bench] = verdicts[entry["key"]]
    written = path.with_suffix(".json.new")
    written.write_text(json.dumps(record, indent=1) + "\n")
    written.replace(path)
