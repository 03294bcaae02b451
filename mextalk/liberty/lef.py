"""Cell sizes from the kit's LEF."""

from __future__ import annotations

import re
from pathlib import Path


class LefError(ValueError):
    pass


def cell_size(lef: Path, cell: str) -> tuple[float, float]:
    text = Path(lef).read_text()
    macro = re.search(r"^\s*MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^\s*END\s+" + re.escape(cell) + r"\s*$", text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise LefError(f"{lef} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise LefError(f"MACRO {cell} in {lef} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def cell_area(lef: Path, cell: str) -> float:
    width, height = cell_size(lef, cell)
    return round(width * height, 6)
