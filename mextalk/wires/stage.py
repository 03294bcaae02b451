"""The wires stage: build/wires/met2.json."""

from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mextalk import admission
from mextalk import kit as kit_module
from mextalk.spice.pool import jobs
from mextalk.wires import LAYER, LAYOUTS, LENGTHS_UM, SPACING_UM, WIDTH_UM, Layout, Parasitics, WiresError, magic, openrcx, tool, version
from mextalk.wires.field import Grid, cross_section, read_stack
from mextalk.wires.magic_tech import read_heights
from mextalk.wires.tech_lef import layer_rules

LINEARITY_FIGURE = "wires.linearity_err_pct"
RATIO_FIGURES = {ratio: f"wires.second_ratio_{ratio}" for ratio in ("c", "cm", "r", "total_c")}
FIELD_FIGURES = {ratio: f"wires.field_ratio_{ratio}" for ratio in ("c", "cm")}

# The bus's ground c is not held to OpenRCX by ratio: on that small c the two extractors give
# 4.80 against 16.87 aF/um, while c + 2 cm agree (design review TL-3).
LAYOUT_RATIOS = {"pair": ("c", "cm", "r", "total_c"), "bus": ("cm", "r", "total_c")}

# The bus's inner ground c and second-neighbour couplings against the field solve (design
# review TL-3). No spec row holds them yet, since a left-out bus prints no figure.
BUS_FIELD_LIMIT_AF = 2.0

# the field solve's dielectric stack, and the Magic layer the wires are drawn on
STACK_CASE = Path("tests/cases/wires/met2_stack.toml")
MAGIC_LAYER = "allm2"

KIT_FILES = {
    "magicrc": "libs.tech/magic/sky130A.magicrc",
    "magic_tech": "libs.tech/magic/sky130A.tech",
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
    """Every figure of one layout that misses its bar: the linearity of both matrices, and the ratios named."""
    reasons = past_bar(f"Magic {kind}", entry["matrix"]["linearity_err_pct"], linearity_limit)
    reasons += past_bar(f"OpenRCX {kind}", entry["second_source"]["openrcx"]["matrix"]["linearity_err_pct"], linearity_limit)
    for ratio, bounds in ratio_bounds.items():
        reason = admission.outside(entry["second_source"][f"ratio_{ratio}"], bounds)
        if reason:
            reasons.append(f"{kind} ratio_{ratio} {reason}")
    return reasons


def matrix_totals(layout: Layout, parasitics: Parasitics) -> dict[str, float]:
    """Each wire's R and ground C, and each coupling the extraction gives, keyed r:w0, c:w0 and cm:w0:w1."""
    totals = {}
    for wire in layout.wires:
        if wire not in parasitics.resistance or wire not in parasitics.ground:
            raise WiresError(f"{layout.cell}: the extraction gives no R or ground C of {wire}")
        totals[f"r:{wire}"] = parasitics.resistance[wire]
        totals[f"c:{wire}"] = parasitics.ground[wire]
    for first, row in parasitics.coupling.items():
        for second, value in row.items():
            if first not in layout.wires or second not in layout.wires:
                raise WiresError(f"{layout.cell}: a coupling between {first} and {second}, which are not both wires of the layout")
            if abs(parasitics.coupling.get(second, {}).get(first, 0.0) - value) > 1e-6 * abs(value):
                raise WiresError(f"{layout.cell}: the coupling between {first} and {second} differs by side")
            if layout.wires.index(first) < layout.wires.index(second):
                totals[f"cm:{first}:{second}"] = value
    return totals


def fit_matrix(kind: str, source: str, by_length: dict[float, dict[str, float]]) -> dict:
    """The per-um matrix of one layout: R and ground c of each wire, every coupling, and their linearity.

    A coupling that the extraction gives at one length but not the other is an error; one it
    gives at neither is absent, which the checks read as zero.
    """
    keys = [set(totals) for totals in by_length.values()]
    if keys[0] != keys[-1]:
        raise WiresError(f"{source} {kind}: the lengths give different matrix entries: {sorted(keys[0] ^ keys[-1])}")
    values, linearity = {}, {}
    for key in sorted(keys[0]):
        values[key], linearity[key] = per_um(f"{source} {kind} {key}", {length: totals[key] for length, totals in by_length.items()})
    return {
        "r_per_um": {key.split(":")[1]: value for key, value in values.items() if key.startswith("r:")},
        "c_per_um": {key.split(":")[1]: value for key, value in values.items() if key.startswith("c:")},
        "cm_per_um": {key[3:]: value for key, value in values.items() if key.startswith("cm:")},
        "totals": {f"{length:g}": totals for length, totals in by_length.items()},
        "linearity_err_pct": linearity,
    }


def coupling(matrix: dict, first: str, second: str) -> float:
    """The coupling per um between two wires of a matrix; zero where the extraction gives none."""
    table = matrix["cm_per_um"]
    return table.get(f"{first}:{second}", table.get(f"{second}:{first}", 0.0))


def victim_values(layout: Layout, matrix: dict) -> dict:
    """The victim wire's r (where the source gives it), c and cm per um, as the two-line form and the studies read them."""
    wire = layout.victim
    sides = [coupling(matrix, wire, neighbour) for neighbour in layout.neighbours]
    if not all(value > 0 for value in sides):
        raise WiresError(f"{layout.kind}: no coupling between {wire} and a neighbour")
    values = {"c_per_um": matrix["c_per_um"][wire], "cm_per_um": sum(sides) / len(sides)}
    if "r_per_um" in matrix:
        values["r_per_um"] = matrix["r_per_um"][wire]
    if len(sides) == 2:
        values["cm_left_per_um"], values["cm_right_per_um"] = sides
    if layout.next_but_one:
        values["cm_next_but_one_per_um"] = sum(coupling(matrix, wire, other) for other in layout.next_but_one) / len(layout.next_but_one)
    return values


def second_ratios(measured: dict, second: dict, hand_r: float, sides: int) -> dict[str, float]:
    """Magic's victim figures over OpenRCX's, and r over the hand calculation."""
    return {
        "ratio_r": measured["r_per_um"] / hand_r,
        "ratio_c": measured["c_per_um"] / second["c_per_um"],
        "ratio_cm": measured["cm_per_um"] / second["cm_per_um"],
        "ratio_total_c": (measured["c_per_um"] + sides * measured["cm_per_um"]) / (second["c_per_um"] + sides * second["cm_per_um"]),
    }


def field_checks(layout: Layout, matrix: dict, field: dict, limit_af: float) -> dict:
    """Magic's inner ground c and second-neighbour couplings against the field solve, the worst of each, in aF/um."""
    wires = layout.wires
    inner = {wire: (matrix["c_per_um"][wire], field["c_per_um"][wire]) for wire in wires[1:-1]}
    next_but_one = {f"{wires[k]}:{wires[k + 2]}": (coupling(matrix, wires[k], wires[k + 2]), coupling(field, wires[k], wires[k + 2])) for k in range(len(wires) - 2)}
    if not inner or not next_but_one:
        raise WiresError(f"{layout.kind} has no inner wire or no second neighbours to hold to the field solve")
    checks = {"limit_af": limit_af}
    for name, pairs in (("c", inner), ("next", next_but_one)):
        errors = {key: abs(ours - solved) * 1e18 for key, (ours, solved) in pairs.items()}
        worst = max(errors, key=errors.get)
        checks[f"{name}_err_af"] = errors[worst]
        checks[f"worst_{name}"] = worst
        checks[f"{name}_by_wire"] = {key: {"magic_af": ours * 1e18, "field_af": solved * 1e18, "err_af": errors[key]} for key, (ours, solved) in pairs.items()}
    checks["reasons"] = [f"{layout.kind} {label} of {checks[f'worst_{name}']} lies {checks[f'{name}_err_af']:.2f} aF/um from the field solve, past {limit_af:g}"
                         for name, label in (("c", "ground c"), ("next", "second-neighbour coupling")) if checks[f"{name}_err_af"] > limit_af]
    return checks


def field_ratios(pair: dict, bounds: dict[str, tuple]) -> tuple[dict[str, float], list[str]]:
    """The field solve's pair c and cm over each extractor's, and every ratio that misses its bounds."""
    extracted = {"magic": pair, "openrcx": pair["second_source"]["openrcx"]}
    ratios = {f"ratio_{quantity}_{source}": pair["field"][f"{quantity}_per_um"] / values[f"{quantity}_per_um"]
              for quantity in ("c", "cm") for source, values in extracted.items()}
    misses = [f"field solve ratio_{quantity}_{source} {reason}" for quantity in ("c", "cm") for source in extracted
              if (reason := admission.outside(ratios[f"ratio_{quantity}_{source}"], bounds[quantity]))]
    return ratios, misses


def worst_linearity(record: dict, kinds) -> float:
    """The worst linearity error of Magic's matrices over the layouts named, in %."""
    return max(error for kind in kinds for error in record[kind]["matrix"]["linearity_err_pct"].values())


def hand_r_per_um(rules: dict) -> float:
    """Sheet resistance over the drawn width, in ohm per um."""
    return rules["rpersq"] / WIDTH_UM


def solve_field(magic_tech: Path, stack_case: Path) -> dict:
    """The field solve's matrix of each layout's cross-section, and what it was made from."""
    heights = read_heights(magic_tech)
    stack = read_stack(stack_case, heights)
    grid = Grid()
    solved = {kind: cross_section(count, WIDTH_UM, SPACING_UM, stack, heights, MAGIC_LAYER, grid) for kind, count in LAYOUTS.items()}
    lines = ", ".join(f"{kind} {solve.lines[0]} x {solve.lines[1]} grid lines" for kind, solve in solved.items())
    settings = {
        "stack": str(stack_case),
        "source": stack.source,
        "mesh": f"tensor grid of {'quadratic' if grid.order == 2 else 'linear'} triangles, {lines}, {grid.side_um:g} um past the outer wires and {grid.top_um:g} um high",
    }
    return {**{kind: solve.per_um() for kind, solve in solved.items()}, "settings": settings}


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
    field_bounds = {ratio: admission.spec_bounds(figure, root) for ratio, figure in FIELD_FIGURES.items()}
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

    # the field solve of both cross-sections
    field = solve_field(files["magic_tech"], root / STACK_CASE)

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
        "field_ratio_bounds": field_bounds,
        "bus_field_limit_af": BUS_FIELD_LIMIT_AF,
        "kit": {key: _shown(path, kit) for key, path in files.items()},
    }
    for kind, count in LAYOUTS.items():
        mine = [layout for layout in layouts if layout.kind == kind]
        layout = mine[0]
        matrix = fit_matrix(kind, "Magic", {each.length_um: matrix_totals(each, extracted["magic", each]) for each in mine})
        second_matrix = fit_matrix(kind, "OpenRCX", {each.length_um: matrix_totals(each, extracted["openrcx", each]) for each in mine})
        measured = victim_values(layout, matrix)
        second = victim_values(layout, second_matrix)
        entry = {"wires": count, "victim": layout.victim, "neighbours": layout.neighbours, **measured, "matrix": matrix}
        entry["second_source"] = {
            "openrcx": {**second, "matrix": second_matrix},
            "rpersq_ohm": rules["rpersq"],
            "hand_r_per_um": hand,
            **second_ratios(measured, second, hand, len(layout.neighbours)),
        }
        entry["field"] = {**victim_values(layout, field[kind]), "matrix": field[kind]}

        # a layout that misses a bar is left out: later stages must not use its values
        reasons = judge(kind, entry, linearity_limit, {ratio: ratio_bounds[ratio] for ratio in LAYOUT_RATIOS[kind]})
        if layout.next_but_one:
            entry["field_checks"] = field_checks(layout, matrix, field[kind], BUS_FIELD_LIMIT_AF)
            reasons += entry["field_checks"].pop("reasons")
        entry["key"] = f"{LAYER}/{kind}/nominal"
        entry["admitted"] = not reasons
        entry["reason"] = "; ".join(reasons)
        record[kind] = entry
    record["linearity_err_pct"] = worst_linearity(record, LAYOUTS)

    # The field solve is held to both extractors on the pair before the bus's checks may stand.
    ratios, misses = field_ratios(record["pair"], field_bounds)
    record["field"] = {**field["settings"], **ratios, "reason": "; ".join(misses)}
    if misses:
        bus = record["bus"]
        bus["admitted"] = False
        bus["reason"] = "; ".join(filter(None, [bus["reason"], "the field solve misses on the pair, so its checks of the bus can't stand: " + "; ".join(misses)]))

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
