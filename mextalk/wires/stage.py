"""The wires stage: build/wires/met2.json."""

from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mextalk import admission
from mextalk import kit as kit_module
from mextalk.spice.pool import jobs
from mextalk.wires import LAYER, LAYOUTS, LENGTHS_UM, SPACING_UM, WIDTH_UM, Layout, Parasitics, WiresError, magic, openrcx, tool, version
from mextalk.wires.tech_lef import layer_rules

LINEARITY_FIGURE = "wires.linearity_err_pct"
RATIO_FIGURES = {ratio: f"wires.second_ratio_{ratio}" for ratio in ("c", "cm", "r")}
QUANTITIES = ["r", "c", "cm", "cm_left", "cm_right", "cm_next_but_one"]

KIT_FILES = {
    "magicrc": "libs.tech/magic/sky130A.magicrc",
    "tech_lef": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
    "rcx_rules": "libs.tech/openlane/rules.openrcx.sky130A.nom.calibre",
}


def per_um(quantity: str, totals: dict[float, float]) -> tuple[float, float]:
    """The per-um value from the difference of the two lengths, and the worst linearity error in %."""
    if len(totals) != 2:
        raise WiresError(f"{quantity}: the fit takes two lengths, not {len(totals)}")
    (short, at_short), (long, at_long) = sorted(totals.items())
    slope = (at_long - at_short) / (long - short)
    if not slope > 0:
        raise WiresError(f"{quantity} does not grow with length: {at_short:g} at {short:g} um, {at_long:g} at {long:g} um")
    error = max(abs(value / length / slope - 1) * 100 for length, value in totals.items())
    return slope, error


def past_bar(label: str, linearity: dict[str, float], limit: float) -> list[str]:
    """The quantities whose X(L)/L lies further than the limit from the per-um value."""
    return [f"{label} {quantity}: X(L)/L lies {error:.2f} % from the per-um value, past {limit:g} %"
            for quantity, error in linearity.items() if error > limit]


def judge(kind: str, entry: dict, linearity_limit: float, ratio_bounds: dict[str, tuple]) -> list[str]:
    """Every figure of one layout that misses its spec row: linearity of both sources, and the ratios."""
    reasons = past_bar(f"Magic {kind}", entry["linearity_err_pct"], linearity_limit)
    reasons += past_bar(f"OpenRCX {kind}", entry["second_source"]["openrcx"]["linearity_err_pct"], linearity_limit)
    for ratio, bounds in ratio_bounds.items():
        reason = admission.outside(entry["second_source"][f"ratio_{ratio}"], bounds)
        if reason:
            reasons.append(f"{kind} ratio_{ratio} {reason}")
    return reasons


def victim_totals(layout: Layout, parasitics: Parasitics) -> dict[str, float]:
    """R, ground C and the couplings of the layout's victim wire."""
    wire = layout.victim
    coupling = parasitics.coupling.get(wire, {})
    totals = {"r": parasitics.resistance[wire], "c": parasitics.ground[wire]}
    sides = ["cm"] if len(layout.neighbours) == 1 else ["cm_left", "cm_right"]
    for side, neighbour in zip(sides, layout.neighbours):
        if neighbour not in coupling:
            raise WiresError(f"{layout.cell}: no coupling between {wire} and its neighbour {neighbour}")
        totals[side] = coupling[neighbour]
    far = [coupling[other] for other in layout.next_but_one if other in coupling]
    if far:
        totals["cm_next_but_one"] = sum(far) / len(far)
    unexpected = set(coupling) - set(layout.neighbours) - set(layout.next_but_one)
    if unexpected:
        raise WiresError(f"{layout.cell}: {wire} couples to {', '.join(sorted(unexpected))}, beyond its neighbours")
    return totals


def fit(kind: str, source: str, by_length: dict[float, dict[str, float]]) -> dict:
    """Per-um values of every quantity measured at both lengths, with their linearity."""
    quantities = [set(totals) for totals in by_length.values()]
    if quantities[0] != quantities[-1]:
        raise WiresError(f"{source} {kind}: the lengths give different quantities: {sorted(quantities[0] ^ quantities[-1])}")
    values = {}
    linearity = {}
    for quantity in sorted(quantities[0], key=QUANTITIES.index):
        value, error = per_um(f"{source} {kind} {quantity}", {length: totals[quantity] for length, totals in by_length.items()})
        values[quantity] = value
        linearity[quantity] = error
    if "cm_left" in values:
        values["cm"] = (values["cm_left"] + values["cm_right"]) / 2
    record = {f"{quantity}_per_um": values[quantity] for quantity in QUANTITIES if quantity in values}
    record["totals"] = {f"{length:g}": totals for length, totals in by_length.items()}
    record["linearity_err_pct"] = linearity
    return record


def worst_linearity(record: dict, kinds) -> float:
    """The worst linearity error of Magic's figures over the layouts named, in %."""
    return max(error for kind in kinds for error in record[kind]["linearity_err_pct"].values())


def hand_r_per_um(rules: dict) -> float:
    """Sheet resistance over the drawn width, in ohm per um."""
    return rules["rpersq"] / WIDTH_UM


def _kit_files(kit: kit_module.Kit) -> dict[str, Path]:
    files = {key: kit.root / relative for key, relative in KIT_FILES.items()}
    for path in files.values():
        if not path.is_file():
            raise WiresError(f"the kit has no {path}")
    return files


def _shown(path: Path, kit: kit_module.Kit) -> str:
    return f"$PDK_ROOT/{kit.root.name}/{path.relative_to(kit.root)}"


def extract(out: Path = Path("build/wires"), run_root: Path = Path("build/run/wires"), root: Path = Path(".")) -> dict:
    kit = kit_module.Kit.from_environment()
    files = _kit_files(kit)
    linearity_limit = admission.spec_limit(LINEARITY_FIGURE, root)
    ratio_bounds = {ratio: admission.spec_bounds(figure, root) for ratio, figure in RATIO_FIGURES.items()}
    scripts = {"magic": root / magic.SCRIPT, "openrcx": root / openrcx.SCRIPT}
    for path in scripts.values():
        if not path.is_file():
            raise WiresError(f"missing script {path}")
    rules = layer_rules(files["tech_lef"], LAYER)
    if rules["direction"] != "VERTICAL" or abs(rules["width"] - WIDTH_UM) > 1e-9:
        raise WiresError(f"the tech LEF gives {LAYER} {rules['direction']} at {rules['width']} um; we draw vertical wires {WIDTH_UM} um wide")
    versions = {"magic": version([tool("magic"), "--version"]), "openroad": version([tool("openroad"), "-version"])}

    # four layouts, each through Magic and OpenRCX
    layouts = [Layout(kind, count, length) for kind, count in LAYOUTS.items() for length in LENGTHS_UM]
    with ThreadPoolExecutor(jobs()) as pool:
        magic_runs = {layout: pool.submit(magic.extract, layout, run_root / "magic" / layout.cell, files["magicrc"], scripts["magic"]) for layout in layouts}
        rcx_runs = {layout: pool.submit(openrcx.extract, layout, run_root / "openrcx" / layout.cell, files["tech_lef"], files["rcx_rules"], scripts["openrcx"]) for layout in layouts}
        extracted = {("magic", layout): run.result() for layout, run in magic_runs.items()}
        extracted.update({("openrcx", layout): run.result() for layout, run in rcx_runs.items()})

    hand = hand_r_per_um(rules)
    record = {
        "generator": "mextalk wires",
        "magic": versions["magic"],
        "openroad": versions["openroad"],
        "layer": LAYER,
        "width_um": WIDTH_UM,
        "spacing_um": SPACING_UM,
        "lengths_um": list(LENGTHS_UM),
        "linearity_limit_pct": linearity_limit,
        "ratio_bounds": ratio_bounds,
        "kit": {key: _shown(path, kit) for key, path in files.items()},
    }
    for kind, count in LAYOUTS.items():
        mine = [layout for layout in layouts if layout.kind == kind]
        measured = fit(kind, "Magic", {layout.length_um: victim_totals(layout, extracted["magic", layout]) for layout in mine})
        second = fit(kind, "OpenRCX", {layout.length_um: victim_totals(layout, extracted["openrcx", layout]) for layout in mine})
        sides = len(mine[0].neighbours)
        entry = {"wires": count, "victim": mine[0].victim, "neighbours": mine[0].neighbours, **measured}
        if mine[0].next_but_one:
            # null when the extraction gives no coupling past the neighbours
            entry.setdefault("cm_next_but_one_per_um", None)
        entry["second_source"] = {
            "openrcx": second,
            "rpersq_ohm": rules["rpersq"],
            "hand_r_per_um": hand,
            "ratio_r": measured["r_per_um"] / hand,
            "ratio_c": measured["c_per_um"] / second["c_per_um"],
            "ratio_cm": measured["cm_per_um"] / second["cm_per_um"],
            "ratio_total_c": (measured["c_per_um"] + sides * measured["cm_per_um"]) / (second["c_per_um"] + sides * second["cm_per_um"]),
        }
        # a layout that misses a spec row is left out: later stages must not use its values
        reasons = judge(kind, entry, linearity_limit, ratio_bounds)
        entry["key"] = f"{LAYER}/{kind}/nominal"
        entry["admitted"] = not reasons
        entry["reason"] = "; ".join(reasons)
        record[kind] = entry
    record["linearity_err_pct"] = worst_linearity(record, LAYOUTS)

    out.mkdir(parents=True, exist_ok=True)
    (out / "met2.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read(root: Path = Path(".")) -> dict:
    path = root / "build/wires/met2.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run `mextalk wires` first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WiresError(f"{path} can't be read: {error}") from error
    missing = [kind for kind in LAYOUTS if kind not in record]
    if missing:
        raise WiresError(f"{path} has no {', '.join(missing)} entry")
    return record
