"""Shared fixtures of the test suite."""

import multiprocessing
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from mextalk.kit import Kit, corner
from mextalk.liberty.reader import Header, KitLiberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def in_worker(function, *arguments):
    """Call a module-level function in a fresh process, with a libngspice of its own."""
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(function, *arguments).result()


def play(run_dir: str, text: str, alters: tuple[tuple[str, object], ...] = ()):
    """Write a deck into run_dir, alter its parameters, run it, and give its time and out vectors.

    Call it through in_worker, since it loads libngspice.
    """
    from mextalk.spice.session import Session

    deck = f"{run_dir}/deck.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    with Session(run_dir) as session:
        session.source(deck)
        for name, value in alters:
            session.alter(name, value)
        session.run()
        return session.vector("time"), session.vector("out")


def copy_signoff(target: Path, cells: list[str]) -> None:
    """The project's signoff folder under target, its library cut to the cells a test builds records for."""
    shutil.copytree(ROOT / "signoff", target / "signoff")
    path = target / "signoff" / "mextalk.toml"
    listed = "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]"
    text, count = re.subn(r"^cells = \[[^\]]*\]", listed, path.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1, f"{path} has no [library] cells list"
    path.write_text(text)


def shares_header(shares: dict[str, float], slew_derate: float = 1.0) -> Header:
    """A Liberty header with the same threshold share, in per cent, for both edges of each kind."""
    names = {"input": "input_threshold_pct", "output": "output_threshold_pct"}
    thresholds = {f"{names.get(kind, f'{kind}_threshold_pct')}_{edge}": 100.0 * share for kind, share in shares.items() for edge in ("rise", "fall")}
    return Header(thresholds, slew_derate, {"time_unit": "1ns"}, (1.0, "pf"), 1.8, 25.0)


def made_up_project(tmp_path: Path) -> Path:
    """A copy of the configuration with made-up inv_2 and buf_8 records in the range of the fitted ones."""
    import json

    from mextalk.drivers.model import Driver

    INV, BUF = "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"

    copy_signoff(tmp_path, [INV, BUF])
    flat = ((20e-12, 20e-12), (20e-12, 20e-12))
    slow = ((30e-12, 30e-12), (30e-12, 30e-12))
    entries, holders, cells = [], [], {}
    voltage = [round(-0.9 + 0.01 * k, 6) for k in range(361)]
    for cell, pin, function, rails in ((INV, "Y", "(!A)", {"low": ("A", 715.0), "high": ("!A", 2121.0)}), (BUF, "X", "(A)", {"low": ("!A", 179.0), "high": ("A", 530.0)})):
        for edge, rs in (("rise", rails["high"][1]), ("fall", rails["low"][1])):
            driver = Driver(cell, "A", pin, "", edge, rs, 2e-15, (1e-11, 2e-9), (1e-16, 1e-11), flat, slow)
            entries.append(driver.to_record() | {"key": f"{cell}/A-{pin}_{edge}/tt", "admitted": True, "reason": ""})
        holding = {}
        for level, (when, rail) in rails.items():
            at = 0.0 if level == "low" else 1.8
            current = [-(v - at) / (rail * (1 + abs(v - at) / 0.6)) for v in voltage]
            holding[level] = {"voltage": voltage, "states": [{"when": when, "current": current, "rail_resistance": rail}]}
            holders.append({"key": f"{cell}/{pin}_{level}_when_{when}/tt"})
        cells[cell] = {"inputs": {"A": {"rise_capacitance": 0.0041, "fall_capacitance": 0.0041}}, "outputs": {pin: function}, "holding": {pin: holding}, "failures": []}
    for folder, name, record in (
        ("build/drivers", "tt.json", {"corner": {"name": "tt"}, "shape": entries[0]["shape"], "drivers": entries, "holders": holders}),
        ("build/wires", "met2.json", {"pair": {"r_per_um": 0.8933, "c_per_um": 41.39e-18, "cm_per_um": 113.64e-18, "admitted": True}, "bus": {"admitted": False}}),
    ):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / name).write_text(json.dumps(record))
    (tmp_path / "build/cells/tt").mkdir(parents=True)
    for cell, record in cells.items():
        (tmp_path / f"build/cells/tt/{cell}.json").write_text(json.dumps(record))
    return tmp_path


@pytest.fixture(scope="session")
def kit() -> Kit:
    return Kit.from_environment()


@pytest.fixture(scope="session")
def tt():
    return corner("tt", ROOT)


@pytest.fixture(scope="session")
def kit_header(kit, tt):
    return KitLiberty(kit.liberty(tt)).header


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    yield ROOT


def bench_figures(folder: Path, bench: str) -> dict[str, float]:
    """The figures a bench prints when run in a copy of the project, its record in folder/bench."""
    import os
    import subprocess
    import sys

    environment = dict(os.environ, MEXTALK_JOBS="1", OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder / "bench"))
    done = subprocess.run([sys.executable, "-m", "mextalk.bench", bench, "--corner", "tt"], cwd=folder, capture_output=True, text=True, env=environment, timeout=300)
    assert done.returncode == 0, done.stderr
    printed = {}
    for line in done.stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed
