"""The mextalk command."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from mextalk.kit import KitError
from mextalk.liberty.reader import LibertyError
from mextalk.report import ReportError
from mextalk.spice.deck import DeckError
from mextalk.spice.session import SimulationError


def _cells(arguments) -> int:
    from mextalk.cells.stage import characterise

    started = time.monotonic()
    written = characterise(arguments.corner)
    failed = 0
    for name, record in written.items():
        arcs = ", ".join(f"{arc['related_pin']}->{arc['pin']} {len(arc['index_1'])}x{len(arc['index_2'])}" for arc in record["arcs"])
        print(f"{name}: {arcs or 'no arcs'}")
        for failure in record["failures"]:
            failed += 1
            print(f"  left out: {failure}")
    print(f"cells at {arguments.corner}: {len(written)} cells, {failed} failures, {time.monotonic() - started:.0f} s")
    return 0


def _liberty(arguments) -> int:
    from mextalk.liberty.writer import write_library

    path, left_out = write_library(arguments.corner)
    print(f"wrote {path}")
    for name, reason in left_out.items():
        print(f"  left out {name}: {reason}")
    return 0


def _report(arguments) -> int:
    from mextalk.report import write_coverage

    print(f"wrote {write_coverage(arguments.corner)}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mextalk", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="characterise the configured cells in ngspice")
    cells.add_argument("--corner", required=True)
    cells.set_defaults(handler=_cells)
    liberty = commands.add_parser("liberty", help="write the Liberty of one corner from the cells stage")
    liberty.add_argument("--corner", required=True)
    liberty.set_defaults(handler=_liberty)
    report = commands.add_parser("report", help="write reports/coverage.md from the last sign-off run")
    report.add_argument("--corner", required=True)
    report.set_defaults(handler=_report)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (KitError, LibertyError, DeckError, SimulationError, ReportError, FileNotFoundError) as error:
        print(f"mextalk {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
