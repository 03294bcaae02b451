"""The coverage report: which cells and corners the Liberty holds, and sign-off's error on each arc."""

from __future__ import annotations

import json
import subprocess
from pathlib import Path

from mextalk import kit as kit_module
from mextalk import pending

SIGNOFF_REPORT = Path("build/signoff/mextalk/report.json")


class ReportError(RuntimeError):
    pass


def _commit(root: Path) -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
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


def write_coverage(corner_name: str, root: Path = Path(".")) -> Path:
    source = root / SIGNOFF_REPORT
    if not source.is_file():
        raise ReportError(f"{source} is missing; run `make signoff` first")
    report = json.loads(source.read_text())
    checks = report.get("checks", {})
    for name in ("arcs", "reference", "liberty"):
        if name not in checks:
            raise ReportError(f"{source} has no {name} check")
    commit = _commit(root)
    cells = kit_module.cells(root)
    rows, problems = pending.read(root / "signoff/pending")
    if problems:
        raise ReportError("; ".join(problems))
    unbuilt_cells = [row.key.split(":")[2] for row in rows if row.key.startswith("unbuilt:cell:")]

    lines = [
        "# Coverage",
        "",
        f"Written by `mextalk report --corner {corner_name}` from `signoff run signoff/mextalk.toml` "
        f"(signoff {report.get('version', '?')}, verdict {report.get('verdict', '?')}) on commit {commit}; "
        "regenerate it after a sign-off run, never edit it.",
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
        grids = ", ".join(f"{arc['related_pin']} to {arc['pin']} {len(arc['index_1'])} x {len(arc['index_2'])}" for arc in record["arcs"])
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
        "and holds it to 5 % or 2 ps. The error is the table less ngspice.",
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
    out = root / "reports" / "coverage.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines))
    return out
