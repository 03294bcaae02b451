"""The wires bench: the wires stage run afresh, and its linearity and second-source figures."""

from __future__ import annotations

from pathlib import Path

from mextalk.bench import BenchError
from mextalk.wires import LAYOUTS, WiresError
from mextalk.wires.stage import extract, worst_linearity


def figures(record: dict) -> list[tuple[str, float]]:
    """The worst linearity, then each ratio once for each admitted layout: the pair, then the bus's inner wire."""
    admitted = [kind for kind in LAYOUTS if record[kind]["admitted"]]
    if not admitted:
        raise BenchError("no layout is admitted: " + "; ".join(record[kind]["reason"] for kind in LAYOUTS))
    found = [("linearity_err_pct", worst_linearity(record, admitted))]
    for ratio in ("c", "cm", "r"):
        found += [(f"second_ratio_{ratio}", record[kind]["second_source"][f"ratio_{ratio}"]) for kind in admitted]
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
