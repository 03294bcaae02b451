"""Shared fixtures of the test suite."""

import multiprocessing
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from mextalk.kit import Kit, corner
from mextalk.liberty.reader import KitLiberty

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
