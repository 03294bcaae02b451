"""python -m mextalk.bench NAME [--corner CORNER] [--full] [--case PATH]"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from mextalk.bench import BENCHES, BenchError, corner_name, run
from mextalk.drivers.model import DriverError
from mextalk.kit import KitError
from mextalk.spice.session import SimulationError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mextalk.bench", description="run one bench and print its figures")
    parser.add_argument("name", choices=sorted(BENCHES))
    parser.add_argument("--corner")
    parser.add_argument("--full", action="store_true", help="every cell pair and every arc in place of the fixed list")
    parser.add_argument("--case", type=Path, help="a case file in place of the committed one, for a probe; its verdicts are not written")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.name, corner_name(arguments.corner), arguments.full, arguments.case)
    except (BenchError, KitError, FileNotFoundError, DriverError, SimulationError) as error:
        print(f"bench {arguments.name}: {error}", file=sys.stderr)
        return 1

    # A figure that is not a finite number voids the whole run.
    bad = [name for name, value in figures if not math.isfinite(value)]
    if not figures or bad:
        print(f"bench {arguments.name}: no figure, or figures that are not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
