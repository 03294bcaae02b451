"""Yosys maps the small designs onto the committed Liberty's cells alone, and OpenSTA reads the result."""

import itertools
import json
import os
import shutil
import subprocess

import pytest

from mextalk.paths import mapping
from mextalk.paths.mapping import (
    CONSTANTS,
    DESIGNS,
    Design,
    MappingError,
    check_mapped,
    liberty_cells,
    map_design,
    read_netlist,
)
from tests.conftest import ROOT

LIBRARY = ROOT / "lib" / "mextalk_tt.lib"
FEWEST_KINDS = 3
NAND2 = "sky130_fd_sc_hd__nand2_1"


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; this test needs it")
    return path


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    tool("yosys")
    out = tmp_path_factory.mktemp("mapped")
    return out, mapping.map_all(LIBRARY, out)


def without_cell(text: str, cell: str) -> str:
    """The Liberty text with one cell group cut out, from its line to its closing brace."""
    start = text.index(f'cell ("{cell}")')
    start = text.rindex("\n", 0, start) + 1
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[:start] + text[index + 1:].removeprefix("\n")
    raise AssertionError(f"the group of {cell} does not close")


def intent(name: str, a: int, b: int) -> dict[str, int]:
    if name == "compare4":
        return {"lt": int(a < b), "eq": int(a == b), "gt": int(a > b)}
    larger = max(a, b)
    return {f"y[{k}]": (larger >> k) & 1 for k in range(4)}


# Mapping onto the committed Liberty

@pytest.mark.parametrize("name", DESIGNS)
def test_each_design_maps_onto_the_liberty_cells_alone(mapped, name):
    out, netlists = mapped
    netlist = netlists[name]
    kinds = sorted(netlist.cells)
    print(name, "takes", ", ".join(kinds))

    assert set(kinds) <= liberty_cells(LIBRARY)
    assert not any(kind.startswith("$") for kind in kinds)
    assert len(kinds) >= FEWEST_KINDS, kinds
    log = (out / f"{name}.log").read_text()
    assert "Warning" not in log and "Chip area for module" in log


@pytest.mark.parametrize("name", DESIGNS)
def test_the_netlist_keeps_the_design_function(mapped, name):
    _, netlists = mapped
    netlist = netlists[name]
    functions = mapping.cell_functions(LIBRARY)
    expected_outputs = list(intent(name, 0, 0))
    assert netlist.inputs == tuple(f"{port}[{k}]" for port in "ab" for k in range(4))
    assert netlist.outputs == tuple(expected_outputs)

    for a, b in itertools.product(range(16), repeat=2):
        levels = {f"a[{k}]": (a >> k) & 1 for k in range(4)} | {f"b[{k}]": (b >> k) & 1 for k in range(4)}
        values = mapping.settle(netlist, functions, levels)
        assert {port: values.get(port) for port in netlist.outputs} == intent(name, a, b), (a, b)


@pytest.mark.parametrize("name", DESIGNS)
def test_opensta_reads_each_mapped_netlist_on_the_same_nets(mapped, name, tmp_path):
    out, netlists = mapped
    netlist = netlists[name]
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {{{LIBRARY}}}\n"
        f"read_verilog {{{out / f'{name}.v'}}}\n"
        f"link_design {DESIGNS[name].top}\n"
        "foreach net [get_nets *] { puts \"net [get_full_name $net]\" }\n"
        "foreach pin [get_pins */*] { puts \"pin [get_full_name $pin] [get_full_name [get_nets -of_objects $pin]]\" }\n"
    )
    result = subprocess.run(
        [tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
        env={"PATH": os.environ["PATH"]}, capture_output=True, text=True, timeout=120,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output

    nets = {line.split()[1] for line in output.splitlines() if line.startswith("net ")}
    pins = {tuple(line.split()[1:]) for line in output.splitlines() if line.startswith("pin ")}
    assert nets == set(netlist.nets)
    assert pins == {(f"{instance.name}/{pin}", net) for instance in netlist.instances
                    for pin, net in instance.pins.items() if net not in CONSTANTS}


# Mapping that must fail

def test_a_liberty_without_a_two_input_gate_fails(tmp_path):
    text = LIBRARY.read_text()
    assert f'cell ("{NAND2}")' in text, f"{LIBRARY} has no {NAND2} to cut out"
    cut = tmp_path / "no_nand2.lib"
    cut.write_text(without_cell(text, NAND2))
    assert NAND2 not in liberty_cells(cut)

    with pytest.raises(MappingError) as error:
        map_design("compare4", cut, tmp_path / "out")
    print(error.value)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="missing Liberty"):
        map_design("compare4", tmp_path / "absent.lib", tmp_path / "out")


def test_a_liberty_with_no_cell_fails(tmp_path):
    header = tmp_path / "header.lib"
    header.write_text(LIBRARY.read_text().split('  cell ("')[0] + "}\n")
    with pytest.raises(MappingError, match="no cell group"):
        map_design("compare4", header, tmp_path / "out")


def test_a_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(DESIGNS, "compare4", Design("compare4", tmp_path / "absent.v", "compare4"))
    with pytest.raises(MappingError, match="missing RTL"):
        map_design("compare4", LIBRARY, tmp_path / "out")


def test_a_garbled_rtl_fails(tmp_path, monkeypatch):
    rtl = tmp_path / "garbled.v"
    rtl.write_text("module compare4 (input wire [3:0] a,\n")
    monkeypatch.setitem(DESIGNS, "compare4", Design("compare4", rtl, "compare4"))
    with pytest.raises(MappingError, match="exited with status"):
        map_design("compare4", LIBRARY, tmp_path / "out")


def test_an_unknown_design_fails(tmp_path):
    with pytest.raises(MappingError, match="no design"):
        map_design("absent4", LIBRARY, tmp_path / "out")


def test_a_yosys_message_fails_the_mapping(tmp_path, monkeypatch):
    rtl = tmp_path / "overflow.v"
    rtl.write_text(DESIGNS["compare4"].rtl.read_text().replace("assign lt = a < b;", "assign lt = (a < b) & (4'd17 != 4'd0);"))
    monkeypatch.setitem(DESIGNS, "compare4", Design("compare4", rtl, "compare4"))
    with pytest.raises(MappingError, match="warned"):
        map_design("compare4", LIBRARY, tmp_path / "out")


def test_yosys_off_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="not on PATH"):
        map_design("compare4", LIBRARY, tmp_path / "out")


def test_a_mapping_past_the_time_out_fails(tmp_path, monkeypatch):
    tool("yosys")
    monkeypatch.setattr(mapping, "TIMEOUT_S", 0.001)
    with pytest.raises(MappingError, match="did not map"):
        map_design("compare4", LIBRARY, tmp_path / "out")


# The check on the JSON

def module_of(*types: str) -> dict:
    cells = {f"u{k}": {"type": kind, "connections": {}} for k, kind in enumerate(types)}
    return {"modules": {"top": {"ports": {}, "netnames": {}, "cells": cells}}}


def test_the_check_passes_cells_of_the_liberty():
    check_mapped(module_of("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"), "top", liberty_cells(LIBRARY))


@pytest.mark.parametrize("kind, message", [
    ("sky130_fd_sc_hd__absent_1", "does not hold: sky130_fd_sc_hd__absent_1"),
    ("$_AND_", r"generic cells: \$_AND_"),
])
def test_the_check_fails_a_cell_outside_the_liberty(kind, message):
    with pytest.raises(MappingError, match=message):
        check_mapped(module_of("sky130_fd_sc_hd__inv_2", kind), "top", liberty_cells(LIBRARY))


def test_the_check_fails_a_design_with_no_cell():
    with pytest.raises(MappingError, match="no cell"):
        check_mapped(module_of(), "top", liberty_cells(LIBRARY))


def test_the_check_fails_a_missing_top():
    with pytest.raises(MappingError, match="no module top"):
        check_mapped({"modules": {}}, "top", liberty_cells(LIBRARY))


# The netlist reader

def small_design() -> dict:
    return {"modules": {"top": {
        "ports": {
            "a": {"direction": "input", "bits": [2, 3]},
            "y": {"direction": "output", "bits": [4]},
        },
        "netnames": {
            "a": {"hide_name": 0, "bits": [2, 3]},
            "y": {"hide_name": 0, "bits": [4]},
            "$abc$12$new_n5": {"hide_name": 1, "bits": [5]},
            "middle": {"hide_name": 0, "bits": [5]},
            "$abc$12$new_n6": {"hide_name": 1, "bits": [6]},
        },
        "cells": {
            "u1": {"type": "sky130_fd_sc_hd__nand3_1", "connections": {"A": [2], "B": [3], "C": ["1"], "Y": [5]}},
            "u2": {"type": "sky130_fd_sc_hd__inv_2", "connections": {"A": [5], "Y": [6]}},
            "u3": {"type": "sky130_fd_sc_hd__inv_2", "connections": {"A": [6], "Y": [4]}},
        },
    }}}


def test_the_reader_names_each_bit_once(tmp_path):
    path = tmp_path / "small.json"
    path.write_text(json.dumps(small_design()))
    netlist = read_netlist(path, "top")

    assert netlist.inputs == ("a[0]", "a[1]") and netlist.outputs == ("y",)
    assert netlist.nets == ("a[0]", "a[1]", "y", "middle", "n6")
    assert [instance.pins for instance in netlist.instances] == [
        {"A": "a[0]", "B": "a[1]", "C": "1", "Y": "middle"},
        {"A": "middle", "Y": "n6"},
        {"A": "n6", "Y": "y"},
    ]


def test_the_reader_fails_a_pin_on_an_unknown_bit(tmp_path):
    design = small_design()
    design["modules"]["top"]["cells"]["u2"]["connections"]["A"] = [99]
    path = tmp_path / "unknown.json"
    path.write_text(json.dumps(design))
    with pytest.raises(MappingError, match="pin A of u2"):
        read_netlist(path, "top")


def test_the_reader_fails_a_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(small_design())[:200])
    with pytest.raises(MappingError, match="cannot read"):
        read_netlist(path, "top")


def test_the_reader_fails_a_missing_json(tmp_path):
    with pytest.raises(MappingError, match="missing mapped JSON"):
        read_netlist(tmp_path / "absent.json", "top")


def test_the_reader_fails_a_json_of_another_layout(tmp_path):
    path = tmp_path / "other.json"
    path.write_text(json.dumps({"modules": {"top": {"cells": {}}}}))
    with pytest.raises(MappingError, match="not laid out"):
        read_netlist(path, "top")
