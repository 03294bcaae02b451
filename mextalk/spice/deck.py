"""Deck templates and the files a deck includes."""

from __future__ import annotations

import re
import string
from pathlib import Path

DECKS = Path(__file__).resolve().parents[2] / "decks"

_INCLUDE = re.compile(r'^[ \t]*\.(include|inc|lib)[ \t]+"?([^"\s]+)"?([ \t]+\S+)?', re.IGNORECASE | re.MULTILINE)


class DeckError(ValueError):
    pass


def expand(template: str | Path, **fields) -> str:
    """Fill the ${name} fields of a template, by name in decks/ or by path; a field left unfilled is an error."""
    path = Path(template) if Path(template).is_absolute() else DECKS / template
    if not path.is_file():
        raise DeckError(f"no deck template {path}")
    try:
        return string.Template(path.read_text()).substitute(**fields)
    except (KeyError, ValueError) as error:
        raise DeckError(f"template {template}: field {error} is not filled") from error


def included_files(text: str, base: Path) -> list[Path]:
    """Every file the deck reaches through .include and .lib, in all sections, depth first."""
    found: list[Path] = []
    seen: set[Path] = set()

    def visit(body: str, folder: Path):
        for match in _INCLUDE.finditer(body):
            directive, name, section = match.groups()
            # a `.lib NAME` with no section opens a section of a library file
            if directive.lower() == "lib" and section is None:
                continue
            path = (folder / name).resolve() if not Path(name).is_absolute() else Path(name)
            if path in seen:
                continue
            if not path.is_file():
                raise DeckError(f"the deck includes {path}, which does not exist")
            seen.add(path)
            found.append(path)
            visit(path.read_text(errors="replace"), path.parent)

    visit(text, Path(base))
    return found
