"""Layer heights from the extract section of a Magic technology file."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from mextalk.wires import WiresError


@dataclass(frozen=True)
class Heights:
    """Bottom and top z (um above the substrate) of each layer the extract section gives a height."""

    source: str
    levels: dict[str, tuple[float, float]]

    def bottom(self, layer: str) -> float:
        return self.level(layer)[0]

    def top(self, layer: str) -> float:
        return self.level(layer)[1]

    def level(self, layer: str) -> tuple[float, float]:
        if layer not in self.levels:
            raise WiresError(f"{self.source}: the extract section gives no height for {layer}")
        return self.levels[layer]


def read_heights(path: Path) -> Heights:
    """Every `height LAYERS Z THICKNESS` line of the extract section; a layer given twice must agree."""
    if not path.is_file():
        raise WiresError(f"no Magic technology file {path}")
    lines = _extract_section(path)
    levels: dict[str, tuple[float, float]] = {}
    for number, line in lines:
        words = line.split()
        if not words or words[0] != "height":
            continue
        where = f"{path.name}:{number}"
        if len(words) != 4:
            raise WiresError(f"{where}: a height line of {len(words)} words, not 4: {line.strip()!r}")
        try:
            z, thickness = float(words[2]), float(words[3])
        except ValueError as error:
            raise WiresError(f"{where}: cannot read the height line {line.strip()!r}") from error
        if thickness <= 0:
            raise WiresError(f"{where}: thickness {thickness} is not positive")
        for layer in words[1].split(","):
            if not layer:
                raise WiresError(f"{where}: an empty layer name in {words[1]!r}")
            level = (z, z + thickness)
            if levels.get(layer, level) != level:
                raise WiresError(f"{where}: {layer} is given two heights, {levels[layer]} and {level}")
            levels[layer] = level
    if not levels:
        raise WiresError(f"{path}: the extract section has no height lines")
    return Heights(path.name, levels)


def _extract_section(path: Path) -> list[tuple[int, str]]:
    lines, inside, closed = [], False, False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("#", 1)[0].rstrip()
        if not inside:
            inside = text == "extract"
            continue
        if text == "end":
            closed = True
            break
        lines.append((number, text))
    if not inside:
        raise WiresError(f"{path} has no extract section")
    if not closed:
        raise WiresError(f"{path}: the extract section has no end")
    return lines
