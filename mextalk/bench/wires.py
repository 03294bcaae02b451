"""The wires bench: the wires stage run afresh, and its linearity, second-source and field figures."""

from __future__ import annotations

from pathlib import Path

from mextalk.bench import BenchError
from mextalk.wires import LAYOUTS, WiresError
from mextalk.wires.stage import LAYOUT_RATIOS, extract, worst_linearity


def figures(record: dict) -> list[tuple[str, float]]:
    """The worst linearity, each ratio of each admitted layout, and the field solve against both extractors on the pair.

    The bus's field checks join only when the bus is admitted; a left-out bus prints none of its figures.
    """
    admitted = [kind for kind in LAYOUTS if record[kind]["admitted"]]
    if not admitted:
        raise BenchError("no layout is admitted: " + "; ".join(record[kind]["reason"] for kind in LAYOUTS))
    found = [("linearity_err_pct", worst_linearity(record, admitted))]
    for ratio in ("c", "cm", "r", "total_c"):
        found += [(f"second_ratio_{ratio}", record[kind]["second_source"][f"ratio_{ratio}"]) for kind in admitted if ratio in LAYOUT_RATIOS[kind]]
    for ratio in ("c", "cm"):
        found += [(f"field_ratio_{ratio}", record["field"][f"ratio_{ratio}_{source}"]) for source in ("magic", "openrcx")]
    if "bus" in admitted:
        checks = record["bus"]["field_checks"]
        found += [("bus_field_c_err_af", checks["c_err_af"]), ("bus_field_next_err_af", checks["next_err_af"])]
    return found


def run(corner: str, folder: Path) -> list[tuple[str, float]]:
    # The wires are the same at every corner; the corner only names the bench's folder.
    try:
        record = extract(out=folder, run_root=folder)
    except WiresError as error:
        raise BenchError(str(error)) from error

    # left-out layouts still run and are printed, outside the gate
    for kind in LAYOUTS:
        if not record[kind]["admitted"]:
            print(f"# left out: {kind}: {record[kind]['reason']}")
    return figures(record)
