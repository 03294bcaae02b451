"""The committed Liberty as OpenSTA and Yosys read it."""

import shutil
import subprocess

import pytest

from tests.conftest import ROOT

LIBRARY = ROOT / "lib" / "mextalk_tt.lib"
CELLS = sorted(f"sky130_fd_sc_hd__{name}" for name in ("inv_2", "buf_8", "nand3_1", "a21oi_1", "mux2_1", "xor2_1", "nand2_1"))


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; this test needs it")
    return path


def test_opensta_reads_the_library_with_no_warning():
    result = subprocess.run(
        [tool("sta"), "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "read_library.tcl")],
        env={"PATH": "/usr/bin:/bin", "LIBERTY": str(LIBRARY)},
        capture_output=True, text=True, timeout=120,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert sorted(line.split()[1] for line in output.splitlines() if line.startswith("cell ")) == CELLS
    assert "A -> Y" in output and "A -> X" in output


def test_yosys_reads_the_library_with_no_warning():
    result = subprocess.run(
        [tool("yosys"), "-p", f"read_liberty -lib {LIBRARY}"],
        capture_output=True, text=True, timeout=120,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert f"Imported {len(CELLS)} cell types" in output
