"""The pending list: figures not met yet and parts of the plan not built yet."""

from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mextalk import kit
from mextalk.drivers import stage as drivers_stage
from mextalk.wires import LAYOUTS

UNBUILT_KINDS = ("cell", "corner", "bench", "spec", "fault", "view", "test", "receiver", "review", "model", "search", "kit")
ACCURACY_CHECKS = ("spec", "arcs", "reference")


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str

    @property
    def fields(self) -> list[str]:
        return self.key.split(":", 2)


def _problem(path: Path, line: int, text: str) -> str:
    return f"{path}:{line}: {text}"


def _key_problem(key: str) -> str | None:
    fields = key.split(":")
    if fields[0] == "unbuilt":
        if len(fields) != 3 or not all(fields):
            return f"{key} is not unbuilt:KIND:NAME"
        if fields[1] not in UNBUILT_KINDS:
            return f"{key} has the unknown kind {fields[1]!r}; the kinds are {', '.join(UNBUILT_KINDS)}"
        return None
    if fields[0] == "left-out":
        item = fields[2].split("/") if len(fields) == 3 else []
        if not all(fields) or len(item) != 3 or not all(item):
            return f"{key} is not left-out:BENCH:CELL/ARC/CORNER"
        return None
    if len(fields) < 2 or not all(key.split(":", 2)):
        return f"{key} is not a key (NAME:CHECK, NAME:CHECK:ITEM, unbuilt:KIND:NAME or left-out:BENCH:CELL/ARC/CORNER)"
    return None


def read(path: Path) -> tuple[list[Row], list[str]]:
    """The rows of a pending file, and a line for each problem that stops one being read."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return [], [f"{path}: the pending list is missing"]
    except (OSError, UnicodeDecodeError) as error:
        return [], [f"{path}: the pending list can't be read: {error}"]

    rows: list[Row] = []
    problems: list[str] = []
    first_line: dict[str, int] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if line[0].isspace():
            problems.append(_problem(path, number, "the row has no key at the start of the line"))
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            problems.append(_problem(path, number, f"{words[0]} has no reason"))
            continue
        key, reason = words[0], words[1].strip()
        problem = _key_problem(key)
        if problem:
            problems.append(_problem(path, number, problem))
            continue
        if key.startswith("left-out:") and not re.search(r"\d", reason):
            problems.append(_problem(path, number, f"{key} does not give its measured error"))
            continue
        if key in first_line:
            problems.append(_problem(path, number, f"{key} is listed again (first on line {first_line[key]})"))
            continue
        first_line[key] = number
        rows.append(Row(number, key, reason))
    return rows, problems


def _matches(pattern: str, name: str) -> bool:
    """Whether a signoff NAME or CHECK, with * as the only wildcard, covers name."""
    return re.fullmatch(".*".join(re.escape(part) for part in pattern.split("*")), name) is not None


def _covers_configuration(pattern: str, name: str) -> bool:
    # NAME-VARIANT narrows a row to one variant of the configuration
    return _matches(pattern, name) or pattern.startswith(f"{name}-")


def _configured_parts(configuration: dict, source: Path, problems: list[str]) -> dict[str, set[str]]:
    """The names of every configured part an unbuilt: row could name, by kind."""

    def entries(table: str) -> list[dict]:
        found = configuration.get(table, [])
        if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
            problems.append(f"{source}: [[{table}]] is not a list of tables")
            return []
        return found

    def names(table: str) -> set[str]:
        return {str(entry["name"]) for entry in entries(table) if "name" in entry}

    library = configuration.get("library", {})
    cells = library.get("cells", []) if isinstance(library, dict) else None
    if not isinstance(cells, list):
        problems.append(f"{source}: [library].cells is not a list")
        cells = []
    faults = names("fault") | {Path(str(entry["patch"])).stem for entry in entries("fault") if "patch" in entry}
    return {
        "cell": {str(cell) for cell in cells},
        "corner": names("corner"),
        "bench": names("bench"),
        "spec": names("spec"),
        "fault": faults,
    }


# The built records that mark parts admitted or left out, by the bench that gates them
BUILT = {
    "drivers": ("build/drivers/*.json", lambda record: record["drivers"]),
    "wires": ("build/wires/met2.json", lambda record: [record[kind] for kind in LAYOUTS]),
    "glitch": ("build/drivers/*.json", lambda record: [{"key": part["key"], **part["benches"]["glitch"]} for part in drivers_stage.parts(record)]),
    "pushout": ("build/drivers/*.json", lambda record: [{"key": part["key"], **part["benches"]["pushout"]} for part in drivers_stage.parts(record)]),
    "underetch": ("build/drivers/*.json", lambda record: [{"key": part["key"], **part["benches"]["underetch"]} for part in drivers_stage.parts(record)]),
}


def left_out_parts(root: Path) -> tuple[dict[str, str], list[str]]:
    """Each part a built record marks left out, as its left-out: key with the record's reason."""
    found: dict[str, str] = {}
    problems: list[str] = []
    for bench, (pattern, parts) in BUILT.items():
        paths = sorted(Path(root).glob(pattern))
        if not paths:
            problems.append(f"{root / pattern}: no built record to hold the left-out rows of {bench} to")
        for path in paths:
            try:
                for part in parts(json.loads(path.read_text())):
                    # a part that no point of the bench takes has no verdict, neither in nor out
                    if part["admitted"] is False:
                        found[f"left-out:{bench}:{part['key']}"] = part["reason"]
                    elif part["admitted"] is not True and part["admitted"] is not None:
                        raise ValueError(f"{part['key']} has the verdict {part['admitted']!r}")
            except (OSError, ValueError, KeyError, TypeError) as error:
                problems.append(f"{path}: can't read which parts are left out: {error!r}")
    return found, problems


def check(pending: Path, configuration_path: Path, built: bool = False) -> tuple[list[Row], list[str]]:
    """The rows of the pending list, and one line for each reason it fails.

    With `built`, every part that the built records leave out must have its left-out row, and
    every left-out row of those benches must name a part that is still left out.
    """
    pending = Path(pending)
    configuration_path = Path(configuration_path)
    rows, problems = read(pending)

    # configuration with its included limits
    configured: dict[str, set[str]] | None = None
    name = configuration_path.stem
    root = configuration_path.parent.parent
    if (root / kit.CONFIGURATION).resolve() != configuration_path.resolve():
        # kit.configuration reads signoff/mextalk.toml under a root, and no other path
        problems.append(f"{configuration_path}: the configuration must be ROOT/{kit.CONFIGURATION}")
    else:
        try:
            configuration = kit.configuration(root)
        except (kit.KitError, OSError, UnicodeDecodeError) as error:
            problems.append(f"{configuration_path}: {error}")
        else:
            name = str(configuration.get("name", name))
            configured = _configured_parts(configuration, configuration_path, problems)

    # rows that may not stand
    for row in rows:
        fields = row.fields
        if fields[0] == "unbuilt":
            kind, part = fields[1], fields[2]
            if configured is not None and part in configured.get(kind, ()):
                problems.append(_problem(pending, row.line, f"{row.key} names a {kind} that {configuration_path} already has"))
        elif fields[0] != "left-out":
            if _covers_configuration(fields[0], name) and any(_matches(fields[1], accuracy) for accuracy in ACCURACY_CHECKS):
                problems.append(_problem(pending, row.line, f"{row.key} stands on an accuracy check ({', '.join(ACCURACY_CHECKS)}), which can't be pending"))

    # left-out rows against the built records
    if built:
        parts, built_problems = left_out_parts(root)
        problems += built_problems
        listed = {row.key: row for row in rows if row.key.startswith("left-out:")}
        for key, reason in parts.items():
            if key not in listed:
                problems.append(f"{pending}: {key} is left out ({reason}) and has no row")
        for key, row in listed.items():
            if row.fields[1] in BUILT and key not in parts:
                problems.append(_problem(pending, row.line, f"{key} names a part that the built records do not leave out"))
    return rows, problems


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mextalk.pending", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    checker = commands.add_parser("check", help="print the pending list and fail on rows that may not stand")
    checker.add_argument("pending", type=Path)
    checker.add_argument("configuration", type=Path)
    checker.add_argument("--built", action="store_true", help="also hold the left-out rows to the built records")
    arguments = parser.parse_args(argv)

    rows, problems = check(arguments.pending, arguments.configuration, arguments.built)
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"{row.key:<{width}}  {row.reason}")
    if problems:
        for problem in problems:
            print(problem, file=sys.stderr)
        print(f"{arguments.pending}: the pending check fails", file=sys.stderr)
        return 1
    print(f"{arguments.pending}: the list holds {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
