"""The routing layer's rules as the kit's tech LEF gives them."""

from __future__ import annotations

import re
from pathlib import Path

from mextalk.wires import WiresError


def layer_rules(path: Path, layer: str) -> dict:
    """Direction, minimum width and sheet resistance (ohm per square) of one routing layer."""
    if not path.is_file():
        raise WiresError(f"no tech LEF {path}")
    block = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$", path.read_text(), re.MULTILINE | re.DOTALL)
    if not block:
        raise WiresError(f"{path} has no LAYER {layer}")
    body = re.sub(r"#.*", "", block.group(1))
    patterns = {
        "direction": r"^\s*DIRECTION\s+(\w+)\s*;",
        "width": r"^\s*WIDTH\s+([0-9.eE+-]+)\s*;",
        "rpersq": r"^\s*RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;",
    }
    rules = {}
    for key, pattern in patterns.items():
        found = re.findall(pattern, body, re.MULTILINE)
        if len(found) != 1:
            raise WiresError(f"{path}: LAYER {layer} gives {len(found)} {key} statements, not 1")
        rules[key] = found[0]
    try:
        rules["width"] = float(rules["width"])
        rules["rpersq"] = float(rules["rpersq"])
    except ValueError as error:
        raise WiresError(f"{path}: LAYER {layer}: {error}") from error
    return rules
