"""The paths bench: its case list, the chain a flip sensitises, its ngspice measure, its figure and a whole run."""

import json
import os
import shutil
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from mextalk import admission
from mextalk.bench import BenchError
from mextalk.bench import paths
from mextalk.logic import parse_function
from mextalk.paths import mapping
from mextalk.paths.flip import FlipError, resolve
from mextalk.paths.mapping import Instance, Netlist
from tests.conftest import ROOT, copy_signoff

LIBRARY = ROOT / "lib" / "mextalk_tt.lib"
FEWEST_CELLS = 4

# inverter, then a nand whose other input is held, then a buffer; a second inverter beside
FUNCTIONS = {
    "INV": {"Y": parse_function("!A")},
    "NAND2": {"Y": parse_function("!(A&B)")},
    "BUF": {"X": parse_function("A")},
}
CHAIN = Netlist(
    "chain", ("a", "b"), ("y", "z"),
    (Instance("u1", "INV", {"A": "a", "Y": "n1"}), Instance("u2", "NAND2", {"A": "n1", "B": "b", "Y": "n2"}),
     Instance("u3", "BUF", {"A": "n2", "X": "y"}), Instance("u4", "INV", {"A": "a", "Y": "z"})),
    ("a", "b", "y", "z", "n1", "n2"),
)


# the chain a flip sensitises

@pytest.mark.parametrize("start, edges", [(0, ("rise", "rise")), (1, ("fall", "fall"))])
def test_a_flip_names_its_edges_and_its_chain(start, edges):
    found = resolve(CHAIN, FUNCTIONS, {"a": start, "b": 1}, "a", "y")
    assert (found.input_edge, found.output_edge) == edges
    assert [instance.name for instance in found.chain] == ["u1", "u2", "u3"]
    assert found.cells == ["INV", "NAND2", "BUF"]


def test_an_output_that_stays_is_refused():
    with pytest.raises(FlipError, match="stays at 1"):
        resolve(CHAIN, FUNCTIONS, {"a": 0, "b": 0}, "a", "y")


def test_two_switching_inputs_on_one_cell_are_refused():
    # a nand of the input and its own buffered copy: both of its inputs move
    netlist = Netlist(
        "fork", ("a",), ("y",),
        (Instance("u1", "BUF", {"A": "a", "X": "n1"}), Instance("u2", "NAND2", {"A": "a", "B": "n1", "Y": "y"})),
        ("a", "y", "n1"),
    )
    with pytest.raises(FlipError, match="u2 .* has 2 switching inputs"):
        resolve(netlist, FUNCTIONS, {"a": 0}, "a", "y")


def test_an_unknown_input_or_output_is_refused():
    with pytest.raises(FlipError, match="no input c"):
        resolve(CHAIN, FUNCTIONS, {"a": 0, "b": 1}, "c", "y")
    with pytest.raises(FlipError, match="no output n1"):
        resolve(CHAIN, FUNCTIONS, {"a": 0, "b": 1}, "a", "n1")


# the case list

BUS = Netlist("bus", ("a[0]", "a[1]", "s"), ("y",), (Instance("u1", "INV", {"A": "s", "Y": "y"}),), ("a[0]", "a[1]", "s", "y"))

GOOD = """
[[case]]
design = "bus"
inputs = { a = 2, s = 0 }
flip = "s"
output = "y"
wire_um = 50
slew_ns = 0.1
"""


def write(tmp_path, text):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    return path


def test_bus_values_give_each_bit():
    assert paths.bits({"a": 2, "s": 1}, BUS.inputs, "here") == {"a[0]": 0, "a[1]": 1, "s": 1}


def test_the_case_list_reads(tmp_path):
    (case,) = paths.read_cases(write(tmp_path, GOOD), {"bus": BUS})
    assert dict(case.levels) == {"a[0]": 0, "a[1]": 1, "s": 0}
    assert (case.flip, case.output, case.wire_um, case.slew) == ("s", "y", 50.0, pytest.approx(1e-10))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("a = 2", "a = 4"), "not a value of 2 bits"),
    (lambda text: text.replace("a = 2, s = 0", "a = 2"), "no value for input s"),
    (lambda text: text.replace("s = 0 }", "s = 0, c = 1 }"), "c are no inputs"),
    (lambda text: text.replace('flip = "s"', 'flip = "y"'), "no input"),
    (lambda text: text.replace('design = "bus"', 'design = "other"'), "no mapped design"),
    (lambda text: text.replace("slew_ns = 0.1", "slew_ns = 0"), "slew must be above zero"),
    (lambda text: text.replace("wire_um = 50", "wire_um = -1"), "must not be negative"),
    (lambda text: text.replace("wire_um = 50\n", ""), "must give"),
    (lambda text: text + 'speed = "fast"\n', "must give"),
    (lambda text: text.replace("inputs = { a = 2, s = 0 }", "inputs = 2"), "table of bus values"),
    (lambda text: text.replace("[[case]]", "[[case]"), "can't be read"),
    (lambda text: "", "must hold"),
])
def test_a_garbled_case_list_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        paths.read_cases(write(tmp_path, change(GOOD)), {"bus": BUS})


def test_a_missing_case_list_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        paths.read_cases(tmp_path / "paths.toml", {"bus": BUS})


# the ngspice measure and the figure

HEADER = SimpleNamespace(threshold=lambda kind, edge: 0.5)


def ramps(output_after: float):
    time = np.linspace(0.0, 4e-9, 4001)
    vin = np.clip((time - 0.95e-9) / 0.1e-9, 0.0, 1.0) * 1.8
    vout = 1.8 - np.clip((time - 1.2e-9) / 0.2e-9, 0.0, 1.0) * (1.8 - output_after)
    return time, vin, vout


def test_the_delay_runs_between_the_threshold_crossings():
    found = paths.flip_delay(*ramps(0.0), True, False, 1.8, HEADER)
    assert found["delay"] == pytest.approx(1.3e-9 - 1.0e-9, abs=2e-12)


def test_an_output_that_does_not_toggle_in_ngspice_is_no_delay():
    found = paths.flip_delay(*ramps(1.8), True, False, 1.8, HEADER)
    assert "delay" not in found and "not settled" in found["error"]
    found = paths.flip_delay(*ramps(0.0), True, True, 1.8, HEADER)
    assert "delay" not in found


@pytest.mark.parametrize("order", [1, -1])
def test_the_figure_is_the_worst_case_in_either_order(order):
    rows = [{"err_pct": paths.error_pct(103.0, 100.0)}, {"err_pct": paths.error_pct(91.0, 100.0)}, {"rejected": "no toggle"}][::order]
    assert paths.worst(rows) == pytest.approx(9.0)
    assert paths.worst([{"rejected": "no toggle"}]) is None


def test_an_error_just_past_the_limit_fails_its_row():
    bounds = admission.spec_bounds(paths.FIGURE)
    assert bounds == (None, 10.0)
    assert admission.outside(paths.error_pct(111.0101, 100.0), bounds)
    assert not admission.outside(paths.error_pct(110.0, 100.0), bounds)
    with pytest.raises(BenchError):
        paths.error_pct(1.0, 0.0)


# the committed list on the committed Liberty

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return mapping.map_all(LIBRARY, tmp_path_factory.mktemp("mapped"))


def test_the_committed_cases_each_run_through_four_cells_and_cover_every_kind(mapped):
    functions = mapping.cell_functions(LIBRARY)
    cases = paths.read_cases(ROOT / paths.POINTS, mapped)
    kinds, edges = set(), set()
    for case in cases:
        found = resolve(mapped[case.design], functions, dict(case.levels), case.flip, case.output)
        assert len(found.chain) >= FEWEST_CELLS, case.label
        kinds |= set(found.cells)
        edges.add((case.design, found.input_edge))
    assert kinds == {cell for netlist in mapped.values() for cell in netlist.cells}
    assert edges == {(design, edge) for design in mapped for edge in ("rise", "fall")}


# a whole run in a copy of the project

NEVER = """
[[case]]
design = "compare4"
inputs = { a = 0, b = 0 }
flip = "b[2]"
output = "eq"
wire_um = 50
slew_ns = 0.1

[[case]]
design = "compare4"
inputs = { a = 0, b = 15 }
flip = "a[0]"
output = "gt"
wire_um = 50
slew_ns = 0.1
"""


def test_a_case_whose_output_stays_is_a_rejected_case_not_a_zero(tmp_path):
    copy_signoff(tmp_path, ["sky130_fd_sc_hd__inv_2"])
    (tmp_path / "tests/cases/points").mkdir(parents=True)
    (tmp_path / paths.POINTS).write_text(NEVER)
    (tmp_path / "build/lib/tt").mkdir(parents=True)
    shutil.copy(LIBRARY, tmp_path / "build/lib/tt/mextalk_tt.lib")
    mapping.map_all(LIBRARY, tmp_path / mapping.MAPPED)
    (tmp_path / "build/wires").mkdir(parents=True)
    pair = {"r_per_um": 0.8933, "c_per_um": 41.39e-18, "cm_per_um": 113.64e-18, "admitted": True}
    (tmp_path / "build/wires/met2.json").write_text(json.dumps({"pair": pair, "bus": pair | {"admitted": False}}))

    environment = dict(os.environ, MEXTALK_JOBS="1", SIGNOFF_DIR=str(tmp_path / "bench"), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "mextalk.bench", "paths", "--corner", "tt"], cwd=tmp_path, capture_output=True, text=True, env=environment, timeout=300)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    assert float(printed["rejected_cases"]) == 1
    assert 0 < float(printed["err_pct"]) < 10
    record = json.loads((tmp_path / "bench/paths.json").read_text())
    assert "gt stays at 0" in record["rejected"][0]["reason"]
