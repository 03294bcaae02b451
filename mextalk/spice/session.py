"""ngspice as a shared library, driven by ctypes."""

from __future__ import annotations

import ctypes
import os
from pathlib import Path

import numpy as np

LIBRARY_NAME = "libngspice.so.0"


class SimulationError(RuntimeError):
    """A run that gave no valid result; it names the deck and the log."""

    def __init__(self, message: str, deck: Path | str | None = None, log: Path | str | None = None):
        self.deck = deck
        self.log = log
        where = "".join(f"; {label} {path}" for label, path in (("deck", deck), ("log", log)) if path)
        super().__init__(message + where)


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Messages on ngspice's error stream that void a run
_FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no convergence", "cannot recover")


class _Library:
    """The one libngspice of this process and the lines it prints."""

    def __init__(self):
        os.environ["OMP_NUM_THREADS"] = "1"
        self.handle = ctypes.CDLL(LIBRARY_NAME)
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines: list[str] = []
        self.exited = False
        # ctypes callbacks must outlive the library's use of them
        self._callbacks = (_SendChar(self._on_char), _SendStat(self._on_stat), _ControlledExit(self._on_exit))
        self.handle.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.lines.clear()
        self.version = self._read_version()

    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        self.lines.append(f"stderr ngspice exit with status {status}")
        return 0

    def command(self, text: str) -> list[str]:
        # the lines are handed back and dropped, so a worker's thousands of runs don't pile up
        self.lines.clear()
        self.handle.ngSpice_Command(text.encode())
        printed = list(self.lines)
        self.lines.clear()
        return printed

    def _read_version(self) -> str:
        printed = [line.split(" ", 1)[-1].strip("* ").strip() for line in self.command("version -s")]
        kept = [line for line in printed if line.startswith("ngspice-") or line.startswith("Creation Date")]
        if not any(line.startswith("ngspice-") for line in kept):
            raise SimulationError(f"libngspice printed no version: {printed}")
        return "; ".join(kept)


_library: _Library | None = None


def library() -> _Library:
    global _library
    if _library is None:
        _library = _Library()
    return _library


def ngspice_version() -> str:
    return library().version


class Session:
    """One deck loaded once, then run at many points by alterparam, reset and run."""

    _active = False

    def __init__(self, run_dir: Path):
        if Session._active:
            raise SimulationError("a process serves one ngspice session at a time")
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.log_path = self.run_dir / "ngspice.log"
        self.log = open(self.log_path, "w")
        self.deck: Path | None = None
        self.lib = library()
        if self.lib.exited:
            raise SimulationError("libngspice has exited in this process", log=self.log_path)
        Session._active = True

    def close(self):
        if Session._active:
            self.lib.command("destroy all")
            self.lib.command("remcirc")
            self.log.close()
            Session._active = False

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    @property
    def version(self) -> str:
        return self.lib.version

    def command(self, text: str) -> list[str]:
        if self.lib.exited:
            raise SimulationError("libngspice has exited", self.deck, self.log_path)
        self.log.write(f"> {text}\n")
        lines = self.lib.command(text)
        self.log.write("".join(line + "\n" for line in lines))
        self.log.flush()
        failures = [line for line in lines if line.startswith("stderr") and any(word in line.lower() for word in _FAILURES)]
        if failures or self.lib.exited:
            raise SimulationError(f"ngspice failed on '{text}': {' | '.join(failures or lines[-3:])}", self.deck, self.log_path)
        return lines

    def source(self, deck: Path):
        if self.deck is not None:
            raise SimulationError(f"this session already holds {self.deck}; a worker sources one deck", deck, self.log_path)
        self.deck = Path(deck)
        if not self.deck.is_file():
            raise SimulationError("missing deck", deck, self.log_path)
        self.command("set num_threads=1")
        self.command(f"source {self.deck.resolve()}")

    def alter(self, name: str, value: float | str):
        self.command(f"alterparam {name}={value}")

    def run(self, analysis: str | None = None, reset: bool = True):
        """Run the deck's analysis, or the one given, in a fresh plot.

        A reset applies altered .param values; it also undoes any device changed by `alter`.
        """
        if self.deck is None:
            raise SimulationError("no deck sourced", log=self.log_path)
        self.command("destroy all")
        if reset:
            self.command("reset")
        self.command(analysis or "run")

    def vector(self, name: str) -> np.ndarray:
        info = self.lib.handle.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}", self.deck, self.log_path)
        data = info.contents
        if not data.v_realdata or data.v_length <= 0:
            raise SimulationError(f"vector {name} holds no real data", self.deck, self.log_path)
        return np.ctypeslib.as_array(data.v_realdata, (data.v_length,)).copy()
