"""The drivers stage: one linear driver per cell, arc, side state and output edge."""

from __future__ import annotations

import fcntl
import json
import statistics
from pathlib import Path

from mextalk import admission, logic
from mextalk import kit as kit_module
from mextalk.cells.stage import ArcPlan, plan_cell, read_records
from mextalk.drivers import refine, shapes, validation
from mextalk.drivers.compare import against_kit, kit_arc_for
from mextalk.drivers.fit import delay_resistance
from mextalk.drivers.model import Driver, DriverError, Levels
from mextalk.liberty.reader import KitLiberty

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
    """The cells stage's arcs on their own grids, with every side state's measured tables and unseen points."""
    plans = []
    for name, record in records.items():
        for plan in plan_cell(kit_liberty, kit, name)[0]:
            plans.append(plan)
            arcs = [arc for arc in record["arcs"] if (arc["related_pin"], arc["pin"], arc["timing_sense"]) == (plan.related_pin, plan.output, plan.timing_sense)]
            if len(arcs) != 1:
                plan.failure = f"the cells stage has {len(arcs)} records of this arc; its failures: {record['failures'] or 'none'}"
                continue
            arc = arcs[0]
            states = {state["when"]: state for state in arc["side_states"]}
            order = [logic.state_label(fixture.side) for fixture in plan.fixtures]
            if sorted(order) != sorted(states):
                raise DriverError(f"{name} {plan.related_pin}-{plan.output}: side states {order} on the board, {sorted(states)} in the record")
            plan.index_1, plan.index_2 = list(arc["index_1"]), list(arc["index_2"])
            plan.history = arc["refinement"]
            for i, slew in enumerate(plan.index_1):
                for j, load in enumerate(plan.index_2):
                    plan.measured[(slew, load)] = [{kind: states[when]["tables"][kind][i][j] for kind in TABLES} for when in order]
            for k, when in enumerate(order):
                for point in states[when]["unseen"]:
                    plan.unseen.setdefault((point["slew"], point["load"]), [None] * len(order))[k] = point
    return plans


def unseen_points(plan: ArcPlan, state: int, edge: str, seconds: float, farads: float) -> list[dict]:
    """One side state's unseen points for one output edge, in SI units."""
    points = []
    for (slew, load), results in plan.unseen.items():
        result = results[state]
        point = {"slew": slew * seconds, "load": load * farads}
        if result is None:
            point["error"] = "the cells record has no result for this side state"
        elif "error" in result:
            point["error"] = result["error"]
        else:
            point["delay"] = result[f"cell_{edge}"] * seconds
            point["transition"] = result[f"{edge}_transition"] * seconds
            if f"shape_{edge}" in result:
                point["shape"] = [value * seconds for value in result[f"shape_{edge}"]]
        points.append(point)
    return points


def describe(plan: ArcPlan, drivers: dict, kit_liberty: KitLiberty, header, corner: str) -> list[dict]:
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

            entry["unseen"] = unseen_points(plan, k, edge, seconds, farads)
            entry["unseen_err_over_bound"], entry["unseen_rejected"] = validation.compare(driver, entry["unseen"], Levels.from_header(header, edge))

            # the shape takes no part in admission; a driver without it keeps the reason
            try:
                entry["shape_err_pct"] = validation.shape_err_pct(driver, entry["unseen"])
            except DriverError as error:
                entry["shape_err_pct"] = None
                entry["shape_failure"] = str(error)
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


def fit(corner_name: str, root: Path = Path("."), shape: str = shapes.DEFAULT, out: Path | None = None) -> dict:
    """Fit every driver on the cells stage's grids; the cells stage ran every simulation this needs.

    `out` replaces the stage's own record, for a study that fits each shape in turn.
    """
    kit = kit_module.Kit.from_environment()
    corner = kit_module.corner(corner_name, root)
    kit_liberty = KitLiberty(kit.liberty(corner))
    header = kit_liberty.header
    limits = {figure: admission.spec_limit(figure, root) for figure in (KIT_FIGURE, UNSEEN_FIGURE)}
    records = read_records(corner.name, root)
    plans = plans_from_records(records, kit_liberty, kit)
    fitted = []
    for plan in plans:
        if plan.failure:
            fitted.append({})
            continue
        validation.refuse_fit_points(sorted({slew for slew, _ in plan.unseen}), sorted({load for _, load in plan.unseen}), plan.index_1, plan.index_2, f"{validation.POINTS} for {plan.cell} {plan.related_pin}-{plan.output}")
        try:
            resistances = refine.holding_resistances(plan, records[plan.cell]["holding"], list(records[plan.cell]["inputs"]))
        except DriverError as error:
            plan.failure = str(error)
            fitted.append({})
            continue
        fitted.append(refine.fit_plan(plan, header, resistances, shape))

    entries = []
    for plan, drivers in zip(plans, fitted):
        described = describe(plan, drivers, kit_liberty, header, corner.name)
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
        "shape": shape,
        "thresholds": header.thresholds,
        "slew_derate": header.slew_derate,
        "limits": limits,
        "unseen_bound": {"pct": validation.BOUND_PCT, "ps": validation.BOUND_PS},
        "drivers": entries,
        "holders": holders(records, corner.name),
    }
    out = out or root / "build/drivers" / f"{corner.name}.json"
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
    """Write a bench's verdict on each driver and holding state into the record, under benches.BENCH.

    Sign-off runs several benches at once, and each marks the same record, so the read and the
    write are made under a lock on a file beside it; without it one bench's verdicts could be
    written over by another's.
    """
    path = root / "build/drivers" / f"{corner}.json"
    with open(path.with_suffix(".json.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = read(corner, root)
        keys = {entry["key"] for entry in parts(record)}
        if set(verdicts) != keys:
            raise DriverError(f"{path}: the {bench} verdicts and the record's parts differ in {sorted(set(verdicts) ^ keys)}")
        for entry in parts(record):
            entry.setdefault("benches", {})[bench] = verdicts[entry["key"]]
        written = path.with_suffix(f".json.{bench}.new")
        written.write_text(json.dumps(record, indent=1) + "\n")
        written.replace(path)
