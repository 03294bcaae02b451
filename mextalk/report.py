"""The short reports from the last sign-off run: coverage of the Liberty, the drivers and wires, the ladder, the glitch, the paths, the push-out, the under-etch and the hand-off."""

from __future__ import annotations

import json
import statistics
import subprocess
from pathlib import Path

from mextalk import kit as kit_module
from mextalk import pending
from mextalk.wires import LAYOUTS

SIGNOFF_REPORT = Path("build/signoff/mextalk/report.json")


class ReportError(RuntimeError):
    pass


def commit_name(root: Path) -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        # the reports this command rewrites are no input of the run
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot name the commit of this run: {error}") from error
    return f"{head} with uncommitted changes" if dirty else head


def _arc_rows(items: list[dict]) -> list[str]:
    rows = []
    for item in items:
        if "table_ps" not in item:
            continue
        parts = item["name"].split("/")
        if len(parts) < 5:
            raise ReportError(f"cannot read the arcs item {item['name']!r}")
        cell, corner, kind, arc, edge = parts[:5]
        point = "between" if parts[-1] == "between" else "grid"
        simulated = item["ngspice_ps"]
        simulated = max(simulated, key=lambda value: abs(value - item["table_ps"])) if isinstance(simulated, list) else simulated
        error = item["table_ps"] - simulated
        share = 100 * error / abs(simulated) if simulated else float("inf")
        rows.append(f"| {cell.split('__')[-1]} | {corner} | {arc} {edge} | {kind} | {point} | {item['table_ps']:.2f} | {simulated:.2f} | {error:+.2f} | {share:+.2f} | {item['status']} |")
    return rows


def _signoff_report(root: Path, checks: tuple[str, ...]) -> dict:
    source = root / SIGNOFF_REPORT
    if not source.is_file():
        raise ReportError(f"{source} is missing; run `make signoff` first")
    try:
        report = json.loads(source.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{source} can't be read: {error}") from error
    for name in checks:
        if name not in report.get("checks", {}):
            raise ReportError(f"{source} has no {name} check")
    return report


def _write(root: Path, name: str, lines: list[str]) -> Path:
    out = root / "reports" / name
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def _made_by(command: str, report: dict, root: Path, run: str) -> str:
    return (
        f"Written by `{command}` from `signoff run signoff/mextalk.toml` (signoff {report.get('version', '?')}, "
        f"verdict {report.get('verdict', '?')}) of commit {commit_name(root)}, made by {run}; regenerate it after a sign-off run, never edit it."
    )


def write_coverage(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    report = _signoff_report(root, ("arcs", "reference", "liberty"))
    source = root / SIGNOFF_REPORT
    checks = report["checks"]
    cells = kit_module.cells(root)
    rows, problems = pending.read(root / "signoff/pending")
    if problems:
        raise ReportError("; ".join(problems))
    unbuilt_cells = [row.key.split(":")[2] for row in rows if row.key.startswith("unbuilt:cell:")]

    lines = [
        "# Coverage",
        "",
        _made_by(f"mextalk report --corner {corner_name}", report, root, run),
        "",
        "## Cells",
        "",
        "| cell | corner | in the Liberty | grid (slews x loads) |",
        "| --- | --- | --- | --- |",
    ]
    for cell in cells:
        record_path = root / "build/cells" / corner_name / f"{cell}.json"
        if not record_path.is_file():
            raise ReportError(f"{record_path} is missing; run `mextalk cells --corner {corner_name}` first")
        record = json.loads(record_path.read_text())
        present = "no: " + record["failures"][0] if record["failures"] else "yes"
        pins = [(arc["related_pin"], arc["pin"]) for arc in record["arcs"]]
        # a non-unate pin has a group for each sense, which the name alone does not tell apart
        sense = lambda arc: f" {arc['timing_sense'].split('_')[0]}" if pins.count((arc["related_pin"], arc["pin"])) > 1 else ""
        grids = ", ".join(f"{arc['related_pin']} to {arc['pin']}{sense(arc)} {len(arc['index_1'])} x {len(arc['index_2'])}" for arc in record["arcs"])
        lines.append(f"| {cell} | {corner_name} | {present} | {grids} |")
    for cell in unbuilt_cells:
        lines.append(f"| {cell} | none | not built yet | |")

    figures = report.get("figures", {})
    median = figures.get(f"kit_median_error_{corner_name}_plain_pct")
    if median is None:
        raise ReportError(f"{source} has no kit median error for {corner_name}")
    lines += [
        "",
        "## Sign-off's error on each arc",
        "",
        "Sign-off simulates each delay and slew table again at one grid point and one point between grid points, "
        "and holds it to 5 % or 2 ps. The error is the table less ngspice. Where an arc has several side states, "
        "ngspice gives a range and the table stands for the slowest of them; the error is then taken to the end of the range furthest from the table.",
        "",
        "| cell | corner | arc | table | point | table ps | ngspice ps | error ps | error % | status |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *_arc_rows(checks["arcs"].get("items", [])),
        "",
        f"The median error of our delays and slews against the kit's own tables at {corner_name} is {median:.1f} % "
        "(sign-off's reference check, plain netlists, bar 25 %).",
        "",
    ]
    capacitance = [item for item in checks["arcs"].get("items", []) if "/capacitance/" in item["name"]]
    if capacitance:
        lines += ["| pin | sign-off's reading |", "| --- | --- |"]
        lines += [f"| {item['name']} | {item['text']} |" for item in capacitance]
        lines.append("")
    return _write(root, "coverage.md", lines)


def _read_built(path: Path, command: str) -> dict:
    if not path.is_file():
        raise ReportError(f"{path} is missing; run `{command}` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} can't be read: {error}") from error


def _verdicts(report: dict, prefixes: tuple[str, ...]) -> list[str]:
    """Sign-off's verdict on the spec rows of ours whose names start with one of the prefixes."""
    items = [item for item in report["checks"]["spec"].get("items", []) if item["name"].startswith(prefixes)]
    if not items:
        raise ReportError(f"the sign-off report has no spec row for {', '.join(prefixes)}")
    rows = [f"| {item['name']} | {item['text']} | {item['status']} |" for item in items]
    return ["## Sign-off's verdict on our rows", "", "| row | figure | status |", "| --- | --- | --- |", *rows, ""]


def _driver_rows(drivers: list[dict]) -> list[str]:
    rows = []
    for entry in drivers:
        status = "admitted" if entry["admitted"] else f"left out: {entry['reason']}"
        if "rs" not in entry:
            rows.append(f"| {entry['key']} | | | | | | | | {status} |")
            continue
        slews = len({slew for slew, _ in entry["fit_points"]})
        loads = len({load for _, load in entry["fit_points"]})
        unseen, shape = entry["unseen_err_over_bound"], entry.get("shape_err_pct")
        rows.append(
            f"| {entry['key']} | {entry['rs']:.0f} | {entry['cs'] * 1e15:.2f} | {entry['delay_slope_rs']:.0f} | {slews} x {loads} "
            f"| {entry['kit_median_err_pct']:.1f} | {'' if unseen is None else f'{unseen:.2f}'} | {'' if shape is None else f'{shape:.1f}'} | {status} |"
        )
    return rows


def _wire_rows(record: dict) -> list[str]:
    rows = []
    for kind in LAYOUTS:
        entry = record[kind]
        second, field, linearity = entry["second_source"], entry["field"], entry["matrix"]["linearity_err_pct"]
        victim, sides = entry["victim"], len(entry["neighbours"])
        cm_linearity = max(value for key, value in linearity.items() if key.startswith("cm:") and victim in key.split(":")[1:])
        status = "admitted" if entry["admitted"] else f"left out: {entry['reason']}"
        total = {name: (values["c_per_um"] + sides * values["cm_per_um"]) * 1e18 for name, values in (("magic", entry), ("openrcx", second["openrcx"]), ("field", field))}
        rows += [
            f"| {kind} | r (ohm/um) | {entry['r_per_um']:.4f} | {second['hand_r_per_um']:.4f} (hand) | | {second['ratio_r']:.3f} | {linearity[f'r:{victim}']:.2f} | {status} |",
            f"| {kind} | c (aF/um) | {entry['c_per_um'] * 1e18:.2f} | {second['openrcx']['c_per_um'] * 1e18:.2f} | {field['c_per_um'] * 1e18:.2f} | {second['ratio_c']:.3f} | {linearity[f'c:{victim}']:.2f} | |",
            f"| {kind} | cm (aF/um) | {entry['cm_per_um'] * 1e18:.2f} | {second['openrcx']['cm_per_um'] * 1e18:.2f} | {field['cm_per_um'] * 1e18:.2f} | {second['ratio_cm']:.3f} | {cm_linearity:.2f} | |",
            f"| {kind} | c + {sides} cm (aF/um) | {total['magic']:.2f} | {total['openrcx']:.2f} | {total['field']:.2f} | {second['ratio_total_c']:.3f} | | |",
        ]
    return rows


def _matrix_rows(entry: dict) -> list[str]:
    """Every ground c and coupling of one layout from the three sources, in aF/um."""
    sources = (entry["matrix"], entry["second_source"]["openrcx"]["matrix"], entry["field"]["matrix"])
    rows = []
    for key in (*[f"c:{wire}" for wire in sources[0]["c_per_um"]], *sorted({f"cm:{pair}" for source in sources for pair in source["cm_per_um"]})):
        kind, name = key.split(":", 1)
        values = [source[f"{kind}_per_um"].get(name) for source in sources]
        shown = ["" if value is None else f"{value * 1e18:.2f}" for value in values]
        linearity = entry["matrix"]["linearity_err_pct"].get(key)
        label = f"ground c of {name}" if kind == "c" else f"cm {name.replace(':', '-')}"
        rows.append(f"| {label} | {' | '.join(shown)} | {'' if linearity is None else f'{linearity:.2f}'} |")
    return rows


def _field_lines(record: dict) -> list[str]:
    field, checks = record["field"], record["bus"]["field_checks"]
    ratios = ", ".join(f"{quantity} {field[f'ratio_{quantity}_{source}']:.3f} of {name}'s" for quantity in ("c", "cm") for source, name in (("magic", "Magic"), ("openrcx", "OpenRCX")))
    worst = {name: checks[f"worst_{name}"].replace(":", "-") for name in ("c", "next")}
    return [
        f"The field solve is a 2-D finite-element solve of the cross-section ({field['mesh']}), with the layer heights of the kit's Magic technology "
        f"file and the permittivities of the case file `{field['stack']}`. On the pair its victim's figures are {ratios}.",
        "",
        f"On the bus, Magic's inner ground c lies at most {checks['c_err_af']:.2f} aF/um from the field solve ({worst['c']}), and its "
        f"second-neighbour coupling at most {checks['next_err_af']:.2f} aF/um ({worst['next']}); the bar for each is {checks['limit_af']:g} aF/um. "
        "A blank cell is a coupling that the source does not give; the checks read it as zero.",
        "",
    ]


def write_drivers(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    report = _signoff_report(root, ("spec",))
    drivers = _read_built(root / "build/drivers" / f"{corner_name}.json", f"mextalk drivers --corner {corner_name}")
    wires = _read_built(root / "build/wires/met2.json", "mextalk wires")
    bound = drivers["unseen_bound"]
    verdicts = _verdicts(report, ("drivers_", "wires_"))
    lines = [
        "# Drivers and wires",
        "",
        _made_by(f"mextalk report --corner {corner_name}", report, root, run)
        + f" The tables below are the built records `build/drivers/{corner_name}.json` and `build/wires/met2.json` of the same run.",
        "",
        *verdicts,
        "## Linear drivers",
        "",
        f"One driver per cell, arc and output edge at {corner_name}. Rs is the holding resistance at the rail the edge ends on, under the ceiling the slope of slew against load sets; "
        "the column beside it is the Rs that the slope of delay would give a plain RC, for comparison. "
        f"Kit median is the median error of the driver's delay against the kit's own tables at the kit's index points; "
        f"unseen is the worst error at points off the fit grid, over max({bound['pct']:g} % of ngspice, {bound['ps']:g} ps); "
        f"shape is the worst gap of the driver's output from ngspice's over 5 % to 95 % of the edge at those points, in % of VDD. "
        f"Every driver's source is a {drivers['shape'].replace('_', ' ')}.",
        "",
        "| driver | Rs (ohm) | Cs (fF) | Rs from delay (ohm) | fit grid | kit median % | unseen / bound | shape % of VDD | status |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *_driver_rows(drivers["drivers"]),
        "",
        "## Wires",
        "",
        f"Per-um values of {wires['layer']} at {wires['width_um']:g} um width and {wires['spacing_um']:g} um spacing from Magic, "
        "from the difference of the 100 um and 1000 um layouts, beside OpenRCX (r beside the sheet resistance over the width) and the field solve. "
        "The ratio is Magic's over the second source; linearity is the worst of the two lengths against the per-um value. The bus rows are the inner wire of five.",
        "",
        "| layout | figure | Magic | OpenRCX or hand | field solve | ratio | linearity % | status |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        *_wire_rows(wires),
        "",
        "### The five-wire matrix",
        "",
        *_field_lines(wires),
        "| entry | Magic | OpenRCX | field solve | Magic linearity % |",
        "| --- | --- | --- | --- | --- |",
        *_matrix_rows(wires["bus"]),
        "",
    ]
    return _write(root, "drivers.md", lines)


def _fault_rows(report: dict, root: Path) -> list[str]:
    """One row per fault, its text with the project's own folder cut from the paths signoff names."""
    items = report["checks"].get("faults", {}).get("items", [])
    folder = f"{Path(root).resolve()}/"
    return [f"| {item['name']} | {item.get('text', '').replace(folder, '')} | {item['status']} |" for item in items]


def _ladder_rows(runs: list[dict]) -> list[str]:
    rows = []
    for row in runs:
        glitch = row["kind"] == "glitch"
        scale, unit = (1e3, "mV") if glitch else (1e12, "ps")
        values = " | ".join(f"{scale * row[key]:.3f}" for key in ("model", "ngspice"))
        fine = " | ".join(f"{scale * row[key]:.3f}" for key in ("model_fine", "ngspice_fine"))
        status = "" if row["admitted"] else "left out of the figures"
        rows.append(f"| {row['case']} | {'peak' if glitch else 'crossing'} ({unit}) | {values} | {row['err_pct']:.3f} | {fine} | {row['fine_err_pct']:.3f} | {status} |")
    return rows


def write_ladder(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    report = _signoff_report(root, ("spec",))
    ladder = _read_built(root / "build/signoff/mextalk/spec/ladder" / corner_name / "ladder.json", "signoff run signoff/mextalk.toml")
    speed = _read_built(root / "build/bench/speed" / f"{corner_name}.json", f"mextalk bench-speed --corner {corner_name}")
    coarse, fine = ladder["blocks"]
    rejected = [f"- {entry['case']}: {entry['reason']}" for entry in ladder["rejected"]] or ["None."]
    verdicts = _verdicts(report, ("ladder_",))
    lines = [
        "# The closed form against the ladder",
        "",
        _made_by(f"mextalk report --corner {corner_name}", report, root, run)
        + f" The case table is the ladder bench's record from that sign-off run; the speed table is `build/bench/speed/{corner_name}.json` of the same run.",
        "",
        *verdicts,
        "Each fault is planted in a copy of the project, where it must fail the row it names.",
        "",
        "| fault | result | status |",
        "| --- | --- | --- |",
        *(_fault_rows(report, root) or ["| none listed | | |"]),
        "",
        "## Cases",
        "",
        f"The closed form with n = {coarse} against ngspice's {coarse}-block ladder, and with n going to infinity against its {fine}-block ladder, "
        f"with the same linear drivers at an input slew of {ladder['slew'] * 1e9:g} ns and receivers of {ladder['receiver_capacitance'] * 1e15:.2f} fF. "
        "A glitch run holds the victim and gives its largest excursion at the receiver; a delay run moves the victim against the aggressor "
        "and gives its last 50 % crossing after the inputs' own crossing. Errors are in % of ngspice.",
        "",
        f"| case | figure | n = {coarse} | {coarse} blocks | error % | n infinite | {fine} blocks | error % | status |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *_ladder_rows(ladder["runs"]),
        "",
        "Rejected cases:",
        "",
        *rejected,
        "",
        "## Speed",
        "",
        f"Each time is the median of {speed['repeats']} runs on one machine, in one process. ngspice's time is alterparam, reset, the transient "
        f"of the {speed['blocks']}-block deck (relative tolerance 1e-6) and the measure, with the deck sourced once beforehand; the closed form's "
        f"is building the pair, its poles and residues, and the same figure. The median ratio is {speed['median_ratio']:.1f}.",
        "",
        "| case | run | closed form (ms) | ngspice (ms) | ratio |",
        "| --- | --- | --- | --- | --- |",
        *(f"| {row['case']} | {row['kind']} | {1e3 * row['closed_form_s']:.2f} | {1e3 * row['ngspice_s']:.2f} | {row['ratio']:.1f} |" for row in speed["runs"]),
        "",
    ]
    return _write(root, "ladder.md", lines)


GLITCH_KEYS = ("blocks", "receiver", "receiver_capacitance", "limit_mv", "points", "rejected", "parts")
GLITCH_POINT_KEYS = (
    "point", "aggressor", "victim", "aggressor_edge", "victim_holds", "length_um", "slew_ns", "named", "aggressor_arc", "victim_holding",
    "model_peak_mv", "model_t_peak_ps", "model_driver_end_mv", "ngspice_peak_mv", "ngspice_t_peak_ps", "ngspice_driver_end_mv",
    "err_mv", "t_peak_err_ps", "admitted",
)
GLITCH_PART_KEYS = ("admitted", "worst_err_mv", "points", "reason")


def _bench_record(path: Path, bench: str, keys: tuple[str, ...], point_keys: tuple[str, ...], part_keys: tuple[str, ...]) -> dict:
    """A bench's record from the sign-off run, with every key the report reads and at least one point."""
    record = _read_built(path, "signoff run signoff/mextalk.toml")
    if not isinstance(record, dict):
        raise ReportError(f"{path} is not a {bench} record")
    missing = [key for key in keys if key not in record]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")
    if not record["points"]:
        raise ReportError(f"{path} has no points")
    for point in record["points"]:
        missing = [key for key in point_keys if key not in point]
        if missing:
            raise ReportError(f"{path}: point {point.get('point', '?')!r} has no {', '.join(missing)}")
    for key, part in record["parts"].items():
        missing = [name for name in part_keys if name not in part]
        if missing:
            raise ReportError(f"{path}: part {key} has no {', '.join(missing)}")
    return record


def _glitch_record(path: Path) -> dict:
    record = _bench_record(path, "glitch", GLITCH_KEYS, GLITCH_POINT_KEYS, GLITCH_PART_KEYS)
    if record["limit_mv"] <= 0:
        raise ReportError(f"{path} gives a limit of {record['limit_mv']} mV")
    return record


def _short(cell: str) -> str:
    return cell.split("__")[-1]


def _part_rows(parts: dict[str, dict], figures: tuple[str, ...] = ("worst_err_mv",)) -> list[str]:
    rows = []
    for key, part in parts.items():
        status = {True: "admitted", None: f"not judged: {part['reason']}"}.get(part["admitted"], f"left out: {part['reason']}")
        worst = " | ".join("" if part[figure] is None else f"{part[figure]:.2f}" for figure in figures)
        rows.append(f"| {key} | {status} | {worst} | {part['points']} |")
    return rows


def _rejected_lines(entries: list[dict]) -> list[str]:
    return [f"- {entry['point']}: {entry['reason']}" for entry in entries] or ["None."]


def _pair_rows(points: list[dict]) -> list[str]:
    """One row per aggressor cell, victim cell, aggressor edge and length, over both victim levels and both slews."""
    groups: dict[tuple, list[dict]] = {}
    for point in points:
        groups.setdefault((point["aggressor"], point["victim"], point["aggressor_edge"], point["length_um"]), []).append(point)
    rows = []
    for (aggressor, victim, edge, length), members in sorted(groups.items()):
        worst = max(point["err_mv"] for point in members)
        worst_time = max(point["t_peak_err_ps"] for point in members)
        admitted = "yes" if all(point["admitted"] for point in members) else "no"
        rows.append(f"| {_short(aggressor)} | {_short(victim)} | {edge} | {length:g} | {worst:.2f} | {worst_time:.1f} | {len(members)} | {admitted} |")
    return rows


def _linear(point: dict, key: str, digits: int) -> str:
    """A linear column of a glitch point, or a dash where the linear form could not take it."""
    return f"{point[key]:.{digits}f}" if key in point else "-"


def _worst_rows(points: list[dict], count: int = 10) -> list[str]:
    rows = []
    for point in sorted(points, key=lambda point: point["err_mv"], reverse=True)[:count]:
        rows.append(
            f"| {point['point']} | {point['model_peak_mv']:.1f} | {_linear(point, 'linear_peak_mv', 1)} | {point['ngspice_peak_mv']:.1f} "
            f"| {point['err_mv']:.2f} | {_linear(point, 'linear_err_mv', 2)} "
            f"| {point['model_driver_end_mv']:.1f} | {point['ngspice_driver_end_mv']:.1f} "
            f"| {point['model_t_peak_ps']:.1f} | {point['ngspice_t_peak_ps']:.1f} | {'yes' if point['admitted'] else 'no'} |"
        )
    return rows


def _named_rows(points: list[dict]) -> list[str]:
    """One row per part point, the arc and holding state it names."""
    return [
        f"| {point['point']} | {point['model_peak_mv']:.1f} | {_linear(point, 'linear_peak_mv', 1)} | {point['ngspice_peak_mv']:.1f} "
        f"| {point['err_mv']:.2f} | {_linear(point, 'linear_err_mv', 2)} | {'yes' if point['admitted'] else 'no'} |"
        for point in points if point["named"]
    ] or ["| none | | | | | | |"]


def _save(pyplot, figure, path: Path) -> Path:
    """The figure as a PNG, with no Software entry, so that the file carries no matplotlib version."""
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return path


def _glitch_histograms(points: list[dict], limit: float, folder: Path) -> list[tuple[str, Path]]:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    groups: dict[tuple[str, str], list[float]] = {}
    for point in points:
        groups.setdefault((_short(point["aggressor"]), point["aggressor_edge"]), []).append(point["err_mv"])

    # bins of a tenth of the limit, the same in every histogram so that they compare
    width = limit / 10
    top = max(limit, max(point["err_mv"] for point in points))
    bins = [width * k for k in range(int(top // width) + 2)]

    written = []
    for (cell, edge), errors in sorted(groups.items()):
        figure, axes = pyplot.subplots(figsize=(4, 2.6))
        axes.hist(errors, bins=bins, color="tab:blue")
        axes.axvline(limit, color="tab:red", linestyle="--")
        axes.set_title(f"{cell} {edge}, limit {limit:g} mV", fontsize=9)
        axes.set_xlabel("peak error (mV)", fontsize=8)
        axes.set_ylabel("points", fontsize=8)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.tick_params(labelsize=7)
        figure.tight_layout()
        written.append((f"{cell} {edge}", _save(pyplot, figure, folder / f"glitch_{cell}_{edge}.png")))
    return written


GLITCH_STAGES = {"linear": "on the linear form", "tables": "measuring the current tables", "stepped": "on the stepped runs", "ngspice": "on the ngspice board"}


def _glitch_times(seconds: dict[str, float]) -> str:
    """The bench's time in each stage, as its record gives it."""
    found = [f"{seconds[name]:.0f} s {text}" for name, text in GLITCH_STAGES.items() if name in seconds]
    if not found:
        return "The record gives no times."
    return "In that run the bench took " + (", ".join(found[:-1]) + " and " if len(found) > 1 else "") + found[-1] + "."


def write_glitch(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    report = _signoff_report(root, ("spec",))
    source = root / "build/signoff/mextalk/spec/glitch" / corner_name / "glitch.json"
    glitch = _glitch_record(source)
    verdicts = _verdicts(report, ("glitch_",))
    points = glitch["points"]
    limit = glitch["limit_mv"]
    lengths = ", ".join(sorted({f"{point['length_um']:g}" for point in points}, key=float))
    slews = ", ".join(sorted({f"{point['slew_ns']:g}" for point in points}, key=float))
    rejected = _rejected_lines(glitch["rejected"])

    folder = root / "reports"
    folder.mkdir(exist_ok=True)
    for stale in folder.glob("glitch_*.png"):
        stale.unlink()
    pictures = _glitch_histograms(points, limit, folder)

    # how far past its rail the victim's driver end went, which the holding sweep must cover
    past = [(abs(point["ngspice_driver_end_mv"]), point["point"]) for point in points if (point["ngspice_driver_end_mv"] > 0) == (point["victim_holds"] == "high")]
    beyond = f" In ngspice the victim's driver end went {max(past)[0]:.0f} mV past its rail at most ({max(past)[1]})." if past else ""

    # the thesis's linear drivers beside ours
    linear = [point["linear_err_mv"] for point in points if "linear_err_mv" in point]
    linear_admitted = [point["linear_err_mv"] for point in points if "linear_err_mv" in point and point["admitted"]]
    missed = len(points) - len(linear)
    admitted_text = f"{max(linear_admitted):.2f} mV over the admitted ones" if linear_admitted else "none of them is admitted"
    if not linear:
        linear_text = "The linear form took no point."
    elif missed:
        linear_text = f"Beside it, the linear form's worst error is {max(linear):.2f} mV over the {len(linear)} points it took and {admitted_text}; it could not take {missed} of the {len(points)} points."
    else:
        linear_text = f"Beside it, the linear form took every point; its worst error is {max(linear):.2f} mV over all of them and {admitted_text}."

    lines = [
        "# Glitch on a quiet victim",
        "",
        _made_by(f"mextalk report --corner {corner_name}", report, root, run)
        + f" The point tables are the glitch bench's record `{source.relative_to(root)}` from that sign-off run.",
        "",
        *verdicts,
        "## What is compared",
        "",
        "Our answer is the closed form with n going to infinity, stepped in time with the aggressor on its arc's current table "
        "at the point's slew and the victim on its holding state's one-row held table. We compare it against ngspice runs of the "
        f"kit's cells driving {glitch['blocks']}-block met2 ladders into the {_short(glitch['receiver'])} receiver "
        f"({glitch['receiver_capacitance'] * 1e15:.2f} fF). The thesis's linear form, with the fitted drivers, the aggressor's Ceff and "
        "the victim's holding chord, stands beside it in the `linear` columns and gates nothing. "
        f"The points cover lengths of {lengths} um and input slews of {slews} ns. "
        "Errors are absolute, in mV of the receiver's peak; t_peak is taken from the aggressor input's threshold crossing. "
        f"The limit is {limit:g} mV." + beyond,
        "",
        linear_text,
        "",
        _glitch_times(glitch.get("seconds", {})),
        "",
        "## Parts",
        "",
        "Each part is an aggressor's switching arc or a victim's holding state, with its worst error over the points it takes part in. "
        "Sign-off's glitch_peak row counts only the points whose two parts are admitted and whose drivers the driver fit admitted; "
        "each part left out stands as a `left-out:glitch:` row in signoff/pending.",
        "",
        "| part | status | worst error (mV) | points |",
        "| --- | --- | --- | --- |",
        *_part_rows(glitch["parts"]),
        "",
        "## Error by cell pair, edge and length",
        "",
        "Each row is the worst over its points, which differ in the victim's level and the input slew; "
        "the points of the list's combinations, which take each cell's fastest arc and weakest holding state.",
        "",
        "| aggressor | victim | aggressor edge | length (um) | worst error (mV) | worst t_peak error (ps) | points | all admitted |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        *_pair_rows([point for point in points if not point["named"]]),
        "",
        "## Part points",
        "",
        "The points that name their arc and holding state, so that every part takes part in one point at least.",
        "",
        "| point | model peak (mV) | linear peak (mV) | ngspice peak (mV) | error (mV) | linear error (mV) | admitted |",
        "| --- | --- | --- | --- | --- | --- | --- |",
        *_named_rows(points),
        "",
        "## The worst points",
        "",
        "| point | model peak (mV) | linear peak (mV) | ngspice peak (mV) | error (mV) | linear error (mV) | model driver end (mV) "
        "| ngspice driver end (mV) | model t_peak (ps) | ngspice t_peak (ps) | admitted |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *_worst_rows(points),
        "",
        "## Rejected points",
        "",
        *rejected,
        "",
        "## Histograms",
        "",
        f"The peak error of every point of each aggressor cell and edge, admitted or not, from the sign-off run made by {run}; "
        "the dashed line is the limit.",
        "",
        *(f"![{label}]({path.name})" for label, path in pictures),
        "",
    ]
    return _write(root, "glitch.md", lines)


PUSHOUT_KEYS = ("blocks", "receiver", "receiver_capacitance", "wire", "limits", "two_stage", "stage_choice", "points", "rejected", "parts")
PUSHOUT_POINT_KEYS = (
    "point", "victim", "victim_edge", "aggressors", "length_um", "slew_ns",
    "model_delay_ps", "ngspice_delay_ps", "model_pushout_ps", "ngspice_pushout_ps",
    "err_over_bound", "diff_err_over_bound", "miller_err_over_bound", "miller_diff_err_over_bound", "admitted",
)
PUSHOUT_PART_KEYS = ("admitted", "worst_score", "points", "reason")

# Each limit of the record, with our figure, the linear drivers' and the Miller-2 estimate's under it
PUSHOUT_FIGURES = {
    "delay": ("err_over_bound", "linear_err_over_bound", "miller_err_over_bound"),
    "difference": ("diff_err_over_bound", "linear_diff_err_over_bound", "miller_diff_err_over_bound"),
}

# The histograms run in fifths of a decade from a hundredth of the limit to a thousand times it, so
# that our errors and the Miller-2 estimate's, which may lie decades apart, share one axis. A point
# outside is counted in the end bin.
PUSHOUT_DECADES = (-2, 3)
PUSHOUT_STEPS = 5


def _pushout_record(path: Path) -> dict:
    record = _bench_record(path, "push-out", PUSHOUT_KEYS, PUSHOUT_POINT_KEYS, PUSHOUT_PART_KEYS)
    limits = record["limits"]
    if not isinstance(limits, dict) or not all(isinstance(limits.get(name), (int, float)) and limits[name] > 0 for name in PUSHOUT_FIGURES):
        raise ReportError(f"{path} gives limits of {limits!r}, not a delay and a difference limit above zero")
    return record


def _figure(point: dict, name: str) -> str:
    """A figure to two places, or a dash where the point has none (a linear form that failed)."""
    return f"{point[name]:.2f}" if name in point else "-"


def _pushout_worst_rows(points: list[dict], figure: str, count: int = 10) -> list[str]:
    rows = []
    for point in sorted(points, key=lambda point: point[figure], reverse=True)[:count]:
        errors = " | ".join(_figure(point, name) for figures in PUSHOUT_FIGURES.values() for name in figures)
        rows.append(
            f"| {point['point']} | {point['model_delay_ps']:.1f} | {point['ngspice_delay_ps']:.1f} "
            f"| {point['model_pushout_ps']:.1f} | {point['ngspice_pushout_ps']:.1f} "
            f"| {errors} | {'yes' if point['admitted'] else 'no'} |"
        )
    return rows


def _stage_choice_rows(choice: dict[str, dict], taken: list[str]) -> list[str]:
    rows = []
    for cell, scores in sorted(choice.items()):
        failures = scores["one_stage_failures"] + scores["two_stage_failures"]
        note = f" ({scores['one_stage_failures']} one-stage and {scores['two_stage_failures']} two-stage runs failed)" if failures else ""
        rows.append(f"| {_short(cell)} | {scores['points']} | {scores['one_stage']:.2f} | {scores['two_stage']:.2f}{note} | {'two stages' if cell in taken else 'one stage'} |")
    return rows


def _internal(point: dict, form: str, node: str) -> str:
    key = f"{form}_{node}_internal_mv"
    return f"{point[key]:.0f}" if key in point else "-"


def _stage_rows(points: list[dict], count: int = 10) -> list[str]:
    """The points with a two-stage arc whose worse form errs most, with both forms' errors and the internal nodes' departures."""
    score = lambda point: max(point.get(f"{form}_{name}", 0.0) for form in ("one_stage", "two_stage") for name in ("err_over_bound", "diff_err_over_bound"))
    rows = []
    for point in sorted((point for point in points if point["two_stage_arcs"]), key=score, reverse=True)[:count]:
        taken = ", ".join(_short(key.split("/")[0]) for key in point["stages_taken"]) or "none"
        errors = " | ".join(_figure(point, f"{form}_{name}") for name in ("err_over_bound", "diff_err_over_bound") for form in ("one_stage", "two_stage"))
        rows.append(f"| {point['point']} | {taken} | {errors} | {_internal(point, 'two_stage', 'victim')} | {_internal(point, 'two_stage', 'aggressor')} |")
    return rows


def _count_rows(points: list[dict]) -> list[str]:
    """One row per aggressor count and one over every point: the worst and median of each figure."""
    groups: dict[str, list[dict]] = {}
    for point in sorted(points, key=lambda point: point["aggressors"]):
        groups.setdefault(str(point["aggressors"]), []).append(point)
    groups["all"] = points
    rows = []
    for count, members in groups.items():
        cells = []
        for figures in PUSHOUT_FIGURES.values():
            for figure in figures:
                values = [point[figure] for point in members if figure in point]
                cells.append(f"{max(values):.2f} / {statistics.median(values):.2f}" if values else "-")
        admitted = sum(1 for point in members if point["admitted"])
        rows.append(f"| {count} | {len(members)} | {admitted} | {' | '.join(cells)} |")
    return rows


def _pushout_histograms(points: list[dict], limits: dict[str, float], folder: Path, caption: str) -> list[tuple[str, Path]]:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    groups: dict[tuple[str, str], list[dict]] = {}
    for point in points:
        groups.setdefault((_short(point["victim"]), point["victim_edge"]), []).append(point)

    written = []
    for (cell, edge), members in sorted(groups.items()):
        figure, panels = pyplot.subplots(1, 2, figsize=(7, 2.8))
        for axes, (name, (ours, linear, miller)) in zip(panels, PUSHOUT_FIGURES.items()):
            limit = limits[name]
            low, high = PUSHOUT_DECADES
            bins = [limit * 10 ** (k / PUSHOUT_STEPS) for k in range(low * PUSHOUT_STEPS, high * PUSHOUT_STEPS + 1)]
            inside = lambda value: min(max(value, bins[0] * 1.01), bins[-1] / 1.01)
            axes.hist([inside(point[ours]) for point in members], bins=bins, color="tab:blue", alpha=0.6, label="ours")
            axes.hist([inside(point[linear]) for point in members if linear in point], bins=bins, histtype="step", color="tab:green", linewidth=1.2, label="linear drivers")
            axes.hist([inside(point[miller]) for point in members], bins=bins, histtype="step", color="tab:orange", linewidth=1.2, label="Miller 2")
            axes.set_xscale("log")
            axes.axvline(limit, color="tab:red", linestyle="--")
            axes.set_xlabel(f"{'delay' if name == 'delay' else 'push-out'} error over the bound", fontsize=8)
            axes.yaxis.set_major_locator(MaxNLocator(integer=True))
            axes.tick_params(labelsize=7)
        panels[0].set_ylabel("points", fontsize=8)
        panels[0].legend(fontsize=7)
        figure.suptitle(f"{cell} victim {edge}, {len(members)} points", fontsize=9)
        figure.text(0.01, 0.01, caption, fontsize=6, color="0.4")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        written.append((f"{cell} {edge}", _save(pyplot, figure, folder / f"pushout_{cell}_{edge}.png")))
    return written


def write_pushout(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    report = _signoff_report(root, ("spec",))
    source = root / "build/signoff/mextalk/spec/pushout" / corner_name / "pushout.json"
    record = _pushout_record(source)
    verdicts = _verdicts(report, ("pushout_",))
    points, limits, wire = record["points"], record["limits"], record["wire"]
    counts = ", ".join(str(count) for count in sorted({point["aggressors"] for point in points}))
    lengths = ", ".join(sorted({f"{point['length_um']:g}" for point in points}, key=float))
    slews = ", ".join(sorted({f"{point['slew_ns']:g}" for point in points}, key=float))
    taking = {key: part for key, part in record["parts"].items() if part["points"]}
    rejected = _rejected_lines(record["rejected"])

    folder = root / "reports"
    folder.mkdir(exist_ok=True)
    for stale in folder.glob("pushout_*.png"):
        stale.unlink()
    pictures = _pushout_histograms(points, limits, folder, f"sign-off run of {commit_name(root)} at {corner_name}, made by {run}")

    worst_heads = [
        "| point | model delay (ps) | ngspice delay (ps) | model push-out (ps) | ngspice push-out (ps) "
        "| delay error | linear | Miller 2 | push-out error | linear | Miller 2 | admitted |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    lines = [
        "# Push-out against N aggressors",
        "",
        _made_by(f"mextalk report --corner {corner_name}", report, root, run)
        + f" The point tables are the push-out bench's record `{source.relative_to(root)}` from that sign-off run.",
        "",
        "## What is compared",
        "",
        "We compare the victim's delay from the closed form's lines, driven by current tables of the cells measured in ngspice and stepped in time, "
        "with N aggressors switching against the victim and with the same aggressors held at the level they start from (the quiet case), "
        f"against ngspice runs of the kit's cells on {record['blocks']}-block met2 ladders. Each aggressor line is coupled to the victim alone, "
        f"and every line ends in the {_short(record['receiver'])} receiver ({record['receiver_capacitance'] * 1e15:.2f} fF). "
        f"The lines carry {wire['r_per_um']:.4f} ohm/um, {wire['c_per_um'] * 1e18:.2f} aF/um to ground and {wire['cm_per_um'] * 1e18:.2f} aF/um to each aggressor. "
        f"The points cover N = {counts}, lengths of {lengths} um and input slews of {slews} ns. The list's combinations take the victim cell's slowest arc "
        "and the aggressor cell's fastest, and its part points name both arcs, so that every arc is the victim's at one point and the aggressors' at another.",
        "",
        "Delays are in ps from the victim input's threshold crossing, and the push-out is the delay with the aggressors switching "
        "less the delay with them held. Each error is taken over its bound, the greater of 5 % of ngspice's figure and 2 ps; "
        f"the limits are {limits['delay']:g} for the delay and {limits['difference']:g} for the push-out.",
        "",
        "Beside our errors stand two others, held to the same bounds. The linear drivers are the thesis's closed form with the fitted "
        "Thevenin drivers, read at their effective capacitances in the coupled system; a dash marks a point their closed form could not take. "
        "Miller 2 is the estimate a timer makes without a crosstalk model: the victim's delay with our current table on its line alone, "
        "with the coupling capacitance doubled and grounded, and its push-out that delay less the one with the coupling grounded once.",
        "",
        *verdicts,
        "## Parts",
        "",
        "Each part is a victim's arc or an aggressors' arc. Its score is the worse of its delay and push-out errors over the points it takes part in, "
        "each over its bound and divided by its limit; a part that scores past 1 is left out. Sign-off's rows count only the points whose "
        "two parts are admitted and whose drivers the driver fit admitted. Parts that take part in no point are not listed: "
        f"{len(record['parts']) - len(taking)} of the drivers record's {len(record['parts'])}.",
        "",
        "| part | status | worst score | points |",
        "| --- | --- | --- | --- |",
        *_part_rows(taking, ("worst_score",)),
        "",
        "## The worst points",
        "",
        "Errors are over their bounds, ours first and the linear drivers' and the Miller-2 estimate's beside them. The points with the worst delay error, ten at most:",
        "",
        *worst_heads,
        *_pushout_worst_rows(points, "err_over_bound"),
        "",
        "Those with the worst push-out error:",
        "",
        *worst_heads,
        *_pushout_worst_rows(points, "diff_err_over_bound"),
        "",
        "## Two stages",
        "",
        "An arc is taken as two stages when its output stage follows one internal node alone in the arc's state, as the kit's netlist shows; "
        "the first stage's current table then charges that node, which drives the last stage's DC table I(V_int, V_out) through a Miller capacitance to the output. "
        f"The answer above takes two stages for the two-stage arcs of {', '.join(_short(cell) for cell in record['two_stage']) or 'no cell'} (cell and output edge), "
        "those for which the probe list's run gave the lower worst error (doc/pushout.rst); every other arc keeps its one-stage table. "
        "On this run's points, the worst score (the worse of the delay and push-out errors over their bounds) in either form:",
        "",
        "| cell and edge | points | one stage | two stages | answer |",
        "| --- | --- | --- | --- | --- |",
        *_stage_choice_rows(record["stage_choice"], record["two_stage"]),
        "",
        "The points with a two-stage arc where either form errs most, each error over its bound, with the internal node's greatest departure in the two-stage run: "
        "the victim's past its rails while it switches, and the held aggressors' from their level in the quiet case.",
        "",
        "| point | taken as two stages | delay, one stage | delay, two | push-out, one stage | push-out, two | victim node (mV) | aggressor node (mV) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        *_stage_rows(points),
        "",
        "## By aggressor count",
        "",
        "The worst and, after the slash, the median error over the bound of every point with N aggressors, admitted or not.",
        "",
        "| N | points | admitted | delay error | linear | Miller 2 | push-out error | linear | Miller 2 |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *_count_rows(points),
        "",
        "## Histograms",
        "",
        f"The delay and push-out errors over their bounds of every point of each victim cell and edge, admitted or not, ours filled and "
        f"the linear drivers' and the Miller-2 estimate's outlined, from the sign-off run made by {run}. The dashed line is the limit. The axes are logarithmic "
        f"from {10.0 ** PUSHOUT_DECADES[0]:g} to {10.0 ** PUSHOUT_DECADES[1]:g} times the limit, and a point outside is counted in the end bin.",
        "",
        *(f"![{label}]({path.name})" for label, path in pictures),
        "",
        "## Rejected points",
        "",
        *rejected,
        "",
    ]
    return _write(root, "pushout.md", lines)


UNDERETCH_KEYS = ("sections", "receiver", "receiver_capacitance", "wire", "defect", "length_um", "positions", "limits_mv", "times_s", "points", "rejected", "parts")
UNDERETCH_POSITIONS = {"near": "driver end", "middle": "middle", "far": "receiver end"}
UNDERETCH_POINT_KEYS = ("point", "slew_ns", "model_quiet_mv", "model_peak_mv", "model_offset_mv", "admitted", *UNDERETCH_POSITIONS)
UNDERETCH_PART_KEYS = ("admitted", "worst_err_mv", "worst_offset_err_mv", "points", "reason")
UNDERETCH_GROUPS = {
    "wire": ("r_per_um", "c_per_um", "cm_per_um", "gm_per_um"),
    "defect": ("blocks", "coupling", "conductance", "k", "w"),
    "positions": tuple(UNDERETCH_POSITIONS),
    "limits_mv": ("peak", "offset"),
}
UNDERETCH_POSITION_KEYS = ("ngspice_quiet_mv", "ngspice_peak_mv", "ngspice_offset_mv", "peak_err_mv", "offset_err_mv")


def _lacking(group, keys: tuple[str, ...]) -> list[str]:
    return list(keys) if not isinstance(group, dict) else [key for key in keys if key not in group]


def _underetch_record(path: Path) -> dict:
    record = _bench_record(path, "under-etch", UNDERETCH_KEYS, UNDERETCH_POINT_KEYS, UNDERETCH_PART_KEYS)
    for name, keys in UNDERETCH_GROUPS.items():
        missing = _lacking(record[name], keys)
        if missing:
            raise ReportError(f"{path}: {name} has no {', '.join(missing)}")
    for point in record["points"]:
        for position in UNDERETCH_POSITIONS:
            missing = _lacking(point[position], UNDERETCH_POSITION_KEYS)
            if missing:
                raise ReportError(f"{path}: point {point['point']!r} has no {', '.join(missing)} at {position}")
    limits = record["limits_mv"]
    if not all(isinstance(limits[name], (int, float)) and limits[name] > 0 for name in UNDERETCH_GROUPS["limits_mv"]):
        raise ReportError(f"{path} gives limits of {limits!r} mV, not a peak and an offset limit above zero")
    return record


def _millivolts(value: float, digits: int = 1) -> str:
    """A figure without the minus sign of a negative zero, which an offset at the rail often rounds to."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def _position_heads(figure: str) -> str:
    return " | ".join(f"{figure}, {place} (mV)" for place in UNDERETCH_POSITIONS.values())


def _position_rows(points: list[dict]) -> list[str]:
    rows = []
    for point in points:
        peaks = " | ".join(_millivolts(point[position]["ngspice_peak_mv"]) for position in UNDERETCH_POSITIONS)
        errors = " | ".join(f"{point[position]['peak_err_mv']:.2f}" for position in UNDERETCH_POSITIONS)
        rows.append(f"| {point['point']} | {_millivolts(point['model_peak_mv'])} | {peaks} | {errors} | {'yes' if point['admitted'] else 'no'} |")
    return rows


def _offset_rows(points: list[dict]) -> list[str]:
    rows = []
    for point in points:
        middle = point["middle"]
        offsets = " | ".join(_millivolts(point[position]["ngspice_offset_mv"]) for position in UNDERETCH_POSITIONS)
        rows.append(
            f"| {point['point']} | {_millivolts(point['model_quiet_mv'])} | {_millivolts(middle['ngspice_quiet_mv'])} "
            f"| {_millivolts(point['model_offset_mv'])} | {offsets} | {middle['offset_err_mv']:.2f} |"
        )
    return rows


def write_underetch(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    report = _signoff_report(root, ("spec",))
    source = root / "build/signoff/mextalk/spec/underetch" / corner_name / "underetch.json"
    record = _underetch_record(source)
    verdicts = _verdicts(report, ("underetch_",))
    points, wire, defect, limits = record["points"], record["wire"], record["defect"], record["limits_mv"]
    defective, blocks = len(defect["coupling"]), defect["blocks"]
    slews = ", ".join(sorted({f"{point['slew_ns']:g}" for point in points}, key=float))
    firsts = record["positions"]
    placed = [f"{firsts[name]} to {firsts[name] + defective - 1} ({place})" for name, place in UNDERETCH_POSITIONS.items()]
    times = ", ".join(f"{name.removesuffix('_s').replace('_', ' ')} {seconds:.0f} s" for name, seconds in record["times_s"].items())

    lines = [
        "# Under-etch",
        "",
        _made_by(f"mextalk report --corner {corner_name}", report, root, run)
        + f" The point tables are the under-etch bench's record `{source.relative_to(root)}` from that sign-off run.",
        "",
        *verdicts,
        "## What is compared",
        "",
        f"We take the thesis's under-etch defect: {defective} of {blocks} blocks of a {record['length_um']:g} um met2 pair carry the coupling factors "
        f"k_i = {', '.join(f'{factor:g}' for factor in defect['coupling'])} and the conductance factors w_i = {', '.join(f'{factor:g}' for factor in defect['conductance'])}, "
        f"over the nominal mutual conductance of {wire['gm_per_um']:g} S/um. Spread over the whole line they give k = {defect['k']:#.3g} and w = {defect['w']:#.3g}. "
        f"The line carries {wire['r_per_um']:.4f} ohm/um, {wire['c_per_um'] * 1e18:.2f} aF/um to ground and {wire['cm_per_um'] * 1e18:.2f} aF/um to the aggressor, which the k_i scale.",
        "",
        "We compare the closed form with the defect spread over the line against ngspice runs of the kit's cells on "
        f"{record['sections']}-section met2 ladders into the {_short(record['receiver'])} receiver ({record['receiver_capacitance'] * 1e15:.2f} fF), "
        f"with the real defect in blocks {', '.join(placed[:-1])} or {placed[-1]} of the {blocks}. The points cover input slews of {slews} ns.",
        "",
        "The peak is the victim receiver's largest excursion from its level before the edge, signed. Under the bridge it is often "
        "not a glitch that turns back but the DC move the victim settles at. The offset is the victim receiver's DC level after the edge "
        "less its rail, which ngspice gives by an operating point. Errors are absolute, in mV. Only the middle is gated, "
        f"at {limits['peak']:g} mV on the peak and {limits['offset']:g} mV on the offset; the driver and receiver ends are printed with no limit.",
        "",
        "## Parts",
        "",
        "Each part is the aggressor's switching arc, its holding states before and after the edge, or the victim's holding state, "
        "with its worst errors at the middle over the points it takes part in. A part past either limit is left out. "
        "Sign-off's rows count only the points whose parts are all admitted and whose drivers the driver fit admitted.",
        "",
        "| part | status | worst peak error (mV) | worst offset error (mV) | points |",
        "| --- | --- | --- | --- | --- |",
        *_part_rows(record["parts"], ("worst_err_mv", "worst_offset_err_mv")),
        "",
        "## Error by defect position",
        "",
        "The closed form gives one peak for all three positions, since the spread defect has none. "
        "A point is admitted when its parts are and the driver fit admitted its drivers.",
        "",
        f"| point | model peak (mV) | {_position_heads('ngspice')} | {_position_heads('error')} | admitted |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *_position_rows(points),
        "",
        "## Offsets",
        "",
        "Levels are from ground and offsets from the victim's rail. The DC solution itself is held to a divider worked by hand "
        "in a pytest (`tests/test_defect.py`, within 1 %), not by this report.",
        "",
        f"| point | model level before the edge (mV) | ngspice level before the edge, middle (mV) | model offset (mV) | {_position_heads('ngspice offset')} | error at the middle (mV) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        *_offset_rows(points),
        "",
        "## Rejected points",
        "",
        *_rejected_lines(record["rejected"]),
        "",
        "## Time",
        "",
        f"The bench's stages in that sign-off run: {times}.",
        "",
    ]
    return _write(root, "underetch.md", lines)


def _receiver_rows(groups: list[dict]) -> list[str]:
    def shown(spread, digits):
        low, high = spread
        return f"{low:.{digits}f}" if f"{low:.{digits}f}" == f"{high:.{digits}f}" else f"{low:.{digits}f} to {high:.{digits}f}"

    rows = []
    for group in groups:
        spread = group["spread"]
        rows.append(
            f"| {', '.join(group['pins'][:3])}{', ...' if len(group['pins']) > 3 else ''} | {len(group['pins'])} | {group['leaf']} | {group['stage']} "
            f"| {shown(spread['rise_ff'], 3)} | {shown(spread['fall_ff'], 3)} | {shown(spread['kit_ff'], 2)} "
            f"| {shown(spread['rise_ratio'], 3)} / {shown(spread['fall_ratio'], 3)} | {shown(spread['low_v'], 3)} | {shown(spread['high_v'], 3)} |"
        )
    return rows


def write_receiver(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    from mextalk.receiver import MACRO
    from mextalk.receiver.stage import groups

    source = root / "build/receiver" / corner_name / f"{MACRO}.json"
    record = _read_built(source, f"mextalk receiver --corner {corner_name}")
    try:
        found = groups(record)
        corner = record["corner"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{source} lacks {error}") from error
    lines = [
        "# The macro's receiver",
        "",
        f"Written by `mextalk report --corner {corner_name}` from `{source.relative_to(root)}` (`{record['generator']}`, {record['ngspice']}) "
        f"of commit {commit_name(root)}, made by {run}; regenerate it after a run of the stage, never edit it.",
        "",
        f"Each input pin of {record['macro']}, traced down the kit's netlist of the macro to the first transistors it reaches, and that stage simulated "
        f"at {corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C). Capacitance is the charge drawn over each edge of a full swing over VDD, the greater "
        "of the held states of the stage's other inputs; the kit's figure is the macro's own Liberty at the same corner. The thresholds are the input levels "
        "at which the deciding stage's output leaves its rail by 10 % of VDD, rising from 0 (low) and falling from VDD (high). Pins that reach the same "
        "leaf port through the same kind of stage share a row, with the spread of their figures.",
        "",
        "| pins | count | leaf and port | first stage | rise (fF) | fall (fF) | kit (fF) | ours / kit, rise / fall | low threshold (V) | high threshold (V) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *_receiver_rows(found),
        "",
        "`build/lib/tt/macro_pins_tt.lib` carries these capacitances, and nothing else, for OpenSTA.",
        "",
    ]
    return _write(root, "receiver.md", lines)


HANDOFF_BENCH_KEYS = ("case", "bus_admitted", "pins", "rejected")
HANDOFF_STAGE_KEYS = ("generator", "ngspice", "case", "macro", "corner", "length_um", "slew_s", "bus_admitted", "bus_reason", "bits", "pins")
HANDOFF_BENCH_FIGURES = {
    "glitch_low": ("skew_ps", "model_mv", "ngspice_mv", "err_mv"),
    "glitch_high": ("skew_ps", "model_mv", "ngspice_mv", "err_mv"),
    "margin": ("model_mv", "ngspice_mv", "err_mv"),
    "pushout_rise": ("model_ps", "ngspice_ps", "err_over_bound", "delay_model_ps", "delay_ngspice_ps"),
    "pushout_fall": ("model_ps", "ngspice_ps", "err_over_bound", "delay_model_ps", "delay_ngspice_ps"),
}
DCALC_KEYS = ("sta", "ngspice", "bus_admitted", "comparisons", "rejected")
DCALC_ROW_KEYS = ("pin", "cell", "kind", "output_edge")
HANDOFF_HEADS = {
    "glitch_low_mv": "glitch low (mV)",
    "glitch_high_mv": "glitch high (mV)",
    "t_peak_ps": "t_peak (ps)",
    "skew_low_ps": "skew low (ps)",
    "skew_high_ps": "skew high (ps)",
    "pushout_rise_ps": "push-out rise (ps)",
    "pushout_fall_ps": "push-out fall (ps)",
    "pushout_n4_ps": "push-out, 4 aggressors (ps)",
    "margin_mv": "margin (mV)",
}


def _keyed(path: Path, command: str, keys: tuple[str, ...]) -> dict:
    record = _read_built(path, command)
    missing = _lacking(record, keys)
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")
    return record


def _handoff_records(root: Path, corner_name: str) -> tuple[dict, dict, dict, dict[str, Path]]:
    """The hand-off bench's and the dcalc bench's records from the sign-off run, and the stage record the hand-off bench read."""
    from mextalk.handoff.stage import COLUMNS

    signoff = "signoff run signoff/mextalk.toml"
    paths = {
        "handoff": root / "build/signoff/mextalk/spec/handoff" / corner_name / "handoff.json",
        "dcalc": root / "build/signoff/mextalk/spec/dcalc" / corner_name / "dcalc.json",
    }
    bench = _keyed(paths["handoff"], signoff, HANDOFF_BENCH_KEYS)
    dcalc = _keyed(paths["dcalc"], signoff, DCALC_KEYS)
    case = Path(bench["case"])
    paths["stage"] = root / "build/handoff" / case.stem / f"{case.stem}.json"
    stage = _keyed(paths["stage"], f"mextalk handoff {case} --corner {corner_name}", HANDOFF_STAGE_KEYS)

    if stage["corner"].get("name") != corner_name:
        raise ReportError(f"{paths['stage']} is for corner {stage['corner'].get('name')!r}, not {corner_name}")
    if not stage["pins"]:
        raise ReportError(f"{paths['stage']} holds no pin")
    for row in stage["pins"]:
        missing = _lacking(row, ("pin", "values", "left_out", "figures")) or _lacking(row["values"], COLUMNS)
        if missing:
            raise ReportError(f"{paths['stage']}: pin {row.get('pin', '?')!r} has no {', '.join(missing)}")
    pins = [row["pin"] for row in stage["pins"]]
    if [bit.get("pin") for bit in stage["bits"]] != pins:
        raise ReportError(f"{paths['stage']}: its bits are not its pins in track order")
    for name, record in (("handoff", bench), ("dcalc", dcalc)):
        if record["bus_admitted"] != stage["bus_admitted"]:
            raise ReportError(f"{paths[name]} and {paths['stage']} disagree on whether the bus is admitted, so they did not read the same wires record")
    for row in bench["pins"]:
        missing = _lacking(row, ("pin", "admitted", "left_out"))
        missing += [f"{name} {key}" for name, keys in HANDOFF_BENCH_FIGURES.items() if name in row for key in _lacking(row[name], keys)]
        if missing:
            raise ReportError(f"{paths['handoff']}: pin {row.get('pin', '?')!r} has no {', '.join(missing)}")
    if [row["pin"] for row in bench["pins"]] != pins:
        raise ReportError(f"{paths['handoff']} compares the pins {[row['pin'] for row in bench['pins']]}, not the stage record's {pins}")
    for row in dcalc["comparisons"]:
        missing = _lacking(row, DCALC_ROW_KEYS + (("sta_ps", "ngspice_ps", "err_pct") if "err_pct" in row else ("rejected",)))
        if missing:
            raise ReportError(f"{paths['dcalc']}: a comparison of {row.get('pin', '?')!r} has no {', '.join(missing)}")
        if row["pin"] not in pins:
            raise ReportError(f"{paths['dcalc']} compares {row['pin']!r}, which is not a pin of the stage record")
    return bench, dcalc, stage, paths


def _handoff_cell(row: dict, column: str) -> str:
    value = row["values"][column]
    if value is not None:
        return _millivolts(value)
    return "left out" if row["left_out"].get(column) else "rejected"


def _handoff_pin_rows(stage: dict, columns: tuple[str, ...]) -> tuple[list[str], list[str]]:
    """The stage's table, one row per pin, and a note for each pin with a blank or rejected column."""
    rows, notes = [], []
    for bit, row in zip(stage["bits"], stage["pins"]):
        driver = f"{_short(bit['cell'])} {bit['input']}" + (f" when {bit['when']}" if bit.get("when") else "")
        rows.append(f"| {row['pin']} | {driver} | " + " | ".join(_handoff_cell(row, column) for column in columns) + " |")
        for column, arcs in sorted(row["left_out"].items()):
            notes.append(f"- {row['pin']}: {column} needs the left-out {', '.join(arcs)}.")
        for entry in row["figures"].get("rejected", []):
            notes.append(f"- {row['pin']}: {entry['figure']} rejected: {entry['reason']}.")
    return rows, notes


def _gated(row: dict) -> str:
    if row["admitted"]:
        return "yes"
    return "no: " + "; ".join(f"{column} needs {', '.join(arcs)}" for column, arcs in sorted(row["left_out"].items()))


def _handoff_glitch_rows(pins: list[dict]) -> list[str]:
    rows = []
    for row in pins:
        cells = []
        for name in ("glitch_low", "glitch_high"):
            entry = row.get(name)
            cells += ["-"] * 4 if entry is None else [_millivolts(entry["skew_ps"]), _millivolts(entry["model_mv"]), _millivolts(entry["ngspice_mv"]), f"{entry['err_mv']:.2f}"]
        entry = row.get("margin")
        cells += ["-"] * 3 if entry is None else [_millivolts(entry["model_mv"]), _millivolts(entry["ngspice_mv"]), f"{entry['err_mv']:.2f}"]
        rows.append(f"| {row['pin']} | " + " | ".join(cells) + f" | {_gated(row)} |")
    return rows


def _handoff_pushout_rows(pins: list[dict]) -> list[str]:
    rows = []
    for row in pins:
        cells = []
        for edge in ("rise", "fall"):
            entry = row.get(f"pushout_{edge}")
            cells += ["-"] * 4 if entry is None else [
                f"{entry['delay_model_ps']:.1f} / {entry['delay_ngspice_ps']:.1f}", f"{entry['model_ps']:.1f}", f"{entry['ngspice_ps']:.1f}", f"{entry['err_over_bound']:.2f}",
            ]
        rows.append(f"| {row['pin']} | " + " | ".join(cells) + f" | {_gated(row)} |")
    return rows


def _dcalc_rows(comparisons: list[dict], pins: list[str]) -> list[str]:
    """Each pin's worst compared delay of its driver arcs and wire, with how many of its delays were compared."""
    rows = []
    for pin in pins:
        own = [row for row in comparisons if row["pin"] == pin]
        compared = [row for row in own if "err_pct" in row]
        if not compared:
            rows.append(f"| {pin} | {_short(own[0]['cell']) if own else ''} | 0 of {len(own)} | | | | |")
            continue
        worst = max(compared, key=lambda row: row["err_pct"])
        rows.append(
            f"| {pin} | {_short(worst['cell'])} | {len(compared)} of {len(own)} | {worst['kind']} {worst['output_edge']} "
            f"| {worst['sta_ps']:.2f} | {worst['ngspice_ps']:.2f} | {worst['err_pct']:.2f} |"
        )
    return rows


def write_handoff(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    from mextalk.bench.handoff import FLOOR, SHARE
    from mextalk.handoff.stage import COLUMNS

    report = _signoff_report(root, ("spec",))
    verdicts = _verdicts(report, ("handoff_", "dcalc_"))
    bench, dcalc, stage, paths = _handoff_records(root, corner_name)
    corner, pins = stage["corner"], [row["pin"] for row in stage["pins"]]
    pin_rows, notes = _handoff_pin_rows(stage, COLUMNS)
    shown = {name: path.relative_to(root) for name, path in paths.items()}

    if stage["bus_admitted"]:
        bus = ["The wires stage admits the five-wire matrix these figures stand on.", ""]
    else:
        rows, problems = pending.read(root / "signoff/pending")
        if problems:
            raise ReportError("; ".join(problems))
        keys = [row.key for row in rows if row.key.startswith("left-out:wires:") and "/bus/" in row.key]
        if not keys:
            raise ReportError("the hand-off's bus is left out, but signoff/pending has no left-out:wires: row for it")
        bus = [
            f"**Not for release.** The wires stage leaves the five-wire matrix out (`{keys[0]}` on `signoff/pending`): {stage['bus_reason']}. "
            "The stage writes its SPEF, Verilog and pin table from that matrix all the same, and says so in each; both benches hold the model "
            "to ngspice on the same wires, so they show how well the model and the views follow those wires, not whether the wires are right.",
            "",
        ]

    lines = [
        "# The hand-off",
        "",
        _made_by(f"mextalk report --corner {corner_name}", report, root, run)
        + f" The comparisons are the hand-off bench's record `{shown['handoff']}` and the dcalc bench's record `{shown['dcalc']}` from that sign-off run; "
        f"the pin table is the stage record `{shown['stage']}` that the hand-off bench read (`{stage['generator']}`, {stage['ngspice']}).",
        "",
        *verdicts,
        "## The bus",
        "",
        f"The case `{stage['case']}` puts {len(pins)} input pins of {stage['macro']}, {pins[0]} to {pins[-1]}, side by side on {stage['length_um']:g} um at "
        f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C), each driven by the cell input the case names with a {1e9 * stage['slew_s']:g} ns slew. "
        "A pin's figures come from every line of the bus, each on its own driver's current tables, solved whole in the several-line closed form; "
        "every other bit switches toward the other rail while the pin is held (glitch) or against the pin as it switches (push-out). "
        "The glitch takes the worst skew of the bits on the pin's right against those on its left from a scan on the linear drivers, refined by stepped runs (`doc/handoff.rst`).",
        "",
        *bus,
        "## The pin table",
        "",
        "| pin | driver | " + " | ".join(HANDOFF_HEADS.get(column, column) for column in COLUMNS) + " |",
        "| --- | --- | " + " | ".join("---:" for _ in COLUMNS) + " |",
        *pin_rows,
        "",
        *(notes + [""] if notes else []),
        "## Against ngspice",
        "",
        "The hand-off bench runs every line of the bus at transistor level for each pin, each line on its own kit cell, in the bus state and at the skew the table names. "
        "Glitches are the signed move of the pin's receiver from the held rail, so a pin held high reads below zero; errors are absolute. "
        "ngspice's margin is read off its own peaks against the pin's thresholds. "
        f"A push-out's error is over max({100 * SHARE:g} % of ngspice's push-out, {1e12 * FLOOR:g} ps). "
        "The gates count only the pins whose every figure stands on admitted drivers; the margin is printed with no limit.",
        "",
        "### Glitch and margin",
        "",
        "| pin | low: skew (ps) | model (mV) | ngspice (mV) | error (mV) | high: skew (ps) | model (mV) | ngspice (mV) | error (mV) | margin: model (mV) | ngspice (mV) | error (mV) | in the gates |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |",
        *_handoff_glitch_rows(bench["pins"]),
        "",
        "### Push-out",
        "",
        "The delay is the pin's receiver delay with every other bit switching against it, model / ngspice; the push-out is that delay less the one with the other bits held.",
        "",
        "| pin | rise: delay (ps) | push-out model (ps) | ngspice (ps) | error / bound | fall: delay (ps) | push-out model (ps) | ngspice (ps) | error / bound | in the gates |",
        "| --- | --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | --- |",
        *_handoff_pushout_rows(bench["pins"]),
        "",
        "## OpenSTA's delay calculation",
        "",
        f"OpenSTA: {dcalc['sta']}. ngspice: {dcalc['ngspice']}. The error is the gap in % of ngspice's delay; each pin's row is the worst of its driver arcs and wire, both output edges.",
        "",
        "| pin | driver | compared | worst | OpenSTA (ps) | ngspice (ps) | error % |",
        "| --- | --- | --- | --- | ---: | ---: | ---: |",
        *_dcalc_rows(dcalc["comparisons"], pins),
        "",
        "## Rejected cases",
        "",
        "The hand-off bench:",
        "",
        *([f"- {entry['pin']} {entry['run']}: {entry['reason']}" for entry in bench["rejected"]] or ["None."]),
        "",
        "The dcalc bench:",
        "",
        *([f"- {entry['point']}: {entry['reason']}" for entry in dcalc["rejected"]] or ["None."]),
        "",
    ]
    return _write(root, "handoff.md", lines)


PATHS_CASE_KEYS = ("case", "input_edge", "output_edge", "kinds", "sta_path", "cells", "sta_ps", "wire_ff")


def _paths_rows(cases: list[dict]) -> list[str]:
    rows = []
    for case in cases:
        missing = [key for key in PATHS_CASE_KEYS if key not in case]
        if missing:
            raise ReportError(f"a paths case lacks {', '.join(missing)}")
        kinds = ", ".join(_short(kind) for kind in case["kinds"])
        same = "yes" if case["sta_path"] == case["cells"] else "no: " + ", ".join(case["sta_path"])
        simulated = f"{case['ngspice_ps']:.1f} | {case['err_pct']:.2f}" if "err_pct" in case else f"rejected: {case.get('rejected', 'no figure')} |"
        rows.append(f"| {case['case']} | {case['input_edge']} | {case['output_edge']} | {kinds} | {same} | {case['wire_ff']:.2f} | {case['sta_ps']:.1f} | {simulated} |")
    return rows


def write_paths(corner_name: str, root: Path = Path("."), run: str = "a local `make check`") -> Path:
    report = _signoff_report(root, ("spec",))
    source = root / "build/signoff/mextalk/spec/paths" / corner_name / "paths.json"
    record = _read_built(source, "signoff run signoff/mextalk.toml")
    try:
        cases, rejected, covered, mapped = record["cases"], record["rejected"], record["kinds_covered"], record["kinds_mapped"]
        per_um = record["wire_per_um_ff"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{source} is not a paths record: {error!r}") from error
    uncovered = sorted(set(mapped) - set(covered))
    lines = [
        "# Whole paths",
        "",
        _made_by(f"mextalk report --corner {corner_name}", report, root, run)
        + f" The case table is the paths bench's record `{source.relative_to(root)}` from that sign-off run.",
        "",
        *_verdicts(report, ("paths_",)),
        "## What is compared",
        "",
        "Yosys maps the 4-bit comparator and the larger-of-two select onto our Liberty alone. In each case one input bit flips "
        "while the others are held; OpenSTA gives the arrival at the output with `set_case_analysis` on the held inputs, and "
        "ngspice runs the same mapped netlist built from the kit's transistor netlists, with the same input slew. "
        f"Every net a cell drives carries the case's length of met2 at {per_um * 1e3:.1f} aF/um (ground and coupling, the neighbour quiet) "
        "as one lumped capacitance, in both. The error is OpenSTA's less ngspice's delay, in % of ngspice.",
        "",
        "| case | input | output | cells on the path | OpenSTA's path is the chain | wire per net (fF) | OpenSTA (ps) | ngspice (ps) | error % |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *_paths_rows(cases),
        "",
        f"The cases run through {', '.join(_short(kind) for kind in covered)}"
        + (f"; not through {', '.join(_short(kind) for kind in uncovered)}, which the mappings use." if uncovered else ", every kind the mappings use."),
        "",
        "## Rejected cases",
        "",
        *([f"- {entry['case']}: {entry['reason']}" for entry in rejected] or ["None."]),
        "",
    ]
    return _write(root, "paths.md", lines)


def _study_figure(value, digits: int = 2) -> str:
    return "" if value is None else f"{value:.{digits}f}"


def write_study(corner_name: str, root: Path = Path("."), run: str = "a local `mextalk study`") -> Path:
    """reports/glitch_study.md from the study's record: every source shape by every holding chord."""
    record = _read_built(root / "build/study" / corner_name / "study.json", f"mextalk study --corner {corner_name}")
    try:
        drivers, holders, combinations = record["drivers"], record["holder_ladder"], record["combinations"]
        chosen, limits = record["chosen"], record["limits"]
    except KeyError as error:
        raise ReportError(f"the study record has no {error}") from error
    lines = [
        "# Glitch study: source shape and holding chord",
        "",
        f"Written by `mextalk report --corner {corner_name} --study` from the record of `{record['generator']}` at commit {record.get('commit', '?')}, "
        f"made by {run}; regenerate it after a study run, never edit it.",
        "",
        "## How the choice is made",
        "",
        "We fit the drivers once for each source shape on the same cells stage records, and hold the quiet victim by each chord. "
        "The shape is the one with the smallest shape figure among those that hold the drivers' kit median and unseen limits; "
        "the chord is the one whose receiver peak lies closer to ngspice on the holder ladder. "
        "Neither choice reads a glitch point, so the glitch list below stays a list of points the model was not chosen on. "
        "Every combination reads the glitch aggressor's effective capacitance by charge up to the slew's upper threshold; "
        "that threshold was chosen in a diagnosis on the list's inv_2 and buf_8 points at two slews (`doc/glitch.rst`), so for it those points are not unseen.",
        "",
        f"Chosen: the **{chosen['shape'].replace('_', ' ')}** source and the **{chosen['chord']}** chord. "
        f"The code in use at the run had the {record['in_use']['shape'].replace('_', ' ')} source and the {record['in_use']['chord']} chord.",
        "",
        "## Drivers by source shape",
        "",
        f"The kit median is the median error of the driver's delay against the kit's tables (limit {limits['drivers_kit_median_pct']:g} %), "
        f"unseen is the worst error at the unseen points over max(5 %, 2 ps) (limit {limits['drivers_unseen_over_bound']:g}), "
        "and shape is the worst gap of the driver's output from ngspice's over 5 % to 95 % of the edge, in % of VDD (no limit).",
        "",
        "| shape | kit median (%) | unseen (of the bound) | shape (% of VDD) | rejected | drivers left out |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for name, found in drivers.items():
        lines.append(f"| {name.replace('_', ' ')} | {found['kit_median_err_pct']:.2f} | {found['unseen_err_over_bound']:.3f} | {found['shape_err_pct']:.2f} | {found['rejected_cases']:.0f} | {len(found['left_out'])} |")
    lines += [
        "",
        "## Holder ladder by chord",
        "",
        f"A linear aggressor beside a victim held by a tabulated, saturating holding curve on 1500 um, in ngspice with 200 blocks: "
        f"{holders['ngspice']['receiver_mv']:.1f} mV at the receiver and {holders['ngspice']['driver_end_mv']:.1f} mV at the driver end. "
        "Errors are the closed form's peak less ngspice's.",
        "",
        "| chord | receiver error (mV) | driver-end error (mV) |",
        "| --- | --- | --- |",
    ]
    lines += [f"| {chord} | {found['receiver_mv']:+.1f} | {found['driver_end_mv']:+.1f} |" for chord, found in holders.items() if chord != "ngspice"]
    lines += [
        "",
        f"## Glitch list by combination",
        "",
        f"Over the glitch bench's {record['points']} points, in mV against ngspice runs of the kit's cells. The bench's figure counts only the points "
        f"whose parts all hold {limits['glitch_mv']:g} mV and whose drivers the drivers stage admits.",
        "",
        "| shape | chord | worst (mV) | median (mV) | parts past the limit | bench figure (mV) | rejected |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for found in combinations:
        lines.append(
            f"| {found['shape'].replace('_', ' ')} | {found['chord']} | {_study_figure(found['worst_mv'])} | {_study_figure(found['median_mv'])} | "
            f"{len(found['left_out'])} | {_study_figure(found['peak_err_mv'])} | {found['rejected']} |"
        )
    keys = sorted({key for found in combinations for key in found["parts"]})
    heads = [f"{found['shape'].replace('_', ' ')}, {found['chord']}" for found in combinations]
    lines += [
        "",
        "## Each part by combination",
        "",
        "The worst and, after the slash, the median error of each aggressor arc and victim holding state over the points it takes part in, in mV.",
        "",
        "| part | " + " | ".join(heads) + " |",
        "| --- | " + " | ".join("---" for _ in heads) + " |",
    ]
    for key in keys:
        cells = []
        for found in combinations:
            entry = found["parts"].get(key)
            cells.append(f"{entry['worst_mv']:.1f} / {entry['median_mv']:.1f}" if entry else "")
        lines.append(f"| {key} | " + " | ".join(cells) + " |")
    return _write(root, "glitch_study.md", lines + [""])
