"""The bus's SPEF and Verilog: their text by hand, garbled inputs, and OpenSTA reading them."""

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from mextalk.handoff import HandoffError
from mextalk.handoff.case import Bit, BusCase, BusWires, bus_wires, read_case
from mextalk.handoff.spef import SEGMENTS, write_spef
from mextalk.handoff.verilog import MACRO_INSTANCE, buses, driver_instance, write_verilog
from mextalk.liberty.reader import KitLiberty
from mextalk.receiver import MACRO
from mextalk.receiver.liberty import read_macro_pins, render
from mextalk.receiver.stage import liberty_path
from tests.conftest import CASES, ROOT

LIBRARY = ROOT / "lib" / "mextalk_tt.lib"
SCRIPT = CASES / "buses" / "read_spef.tcl"
COMMAND = "mextalk handoff tests/cases/buses/sram_din.toml"

# A five-wire matrix in the range of Magic's met2 bus, per um in SI units
MATRIX = {
    "r_per_um": {f"w{k}": 0.8933 for k in range(5)},
    "c_per_um": {"w0": 41.39e-18, "w1": 4.80e-18, "w2": 4.80e-18, "w3": 4.80e-18, "w4": 41.39e-18},
    "cm_per_um": {"w0:w1": 113.64e-18, "w1:w2": 113.64e-18, "w2:w3": 113.64e-18, "w3:w4": 113.64e-18},
}
NAND2 = "sky130_fd_sc_hd__nand2_1"


def small_case(length: float = 100.0) -> BusCase:
    bits = tuple(Bit(f"din0[{k}]", NAND2, "A", "B") for k in range(5))
    return BusCase("small_bus", MACRO, "met2", length, 0.1e-9, bits)


def small_wires() -> BusWires:
    """Five bits whose adjacent pairs couple, with one second-neighbour coupling, between bits 1 and 3."""
    coupling = np.zeros((5, 5))
    for k in range(4):
        coupling[k, k + 1] = coupling[k + 1, k] = 100e-18
    coupling[1, 3] = coupling[3, 1] = 8e-18
    return BusWires(np.full(5, 0.9), np.array([40e-18, 5e-18, 5e-18, 5e-18, 40e-18]), coupling)


def outputs_of(case: BusCase, output: str = "Y") -> dict:
    return {bit.pin: (driver_instance(bit.pin), output) for bit in case.bits}


def nets(text: str) -> dict[str, dict]:
    """Each *D_NET's total, ground caps by node, couplings by node pair and resistors."""
    found = {}
    for block in re.findall(r"^\*D_NET (.*?)^\*END$", text, re.MULTILINE | re.DOTALL):
        head, rest = block.split("\n", 1)
        name, total = head.split()
        caps = rest.split("*CAP")[1].split("*RES")[0]
        ground, coupled = {}, {}
        for line in caps.strip().splitlines():
            words = line.split()
            if len(words) == 3:
                ground[words[1]] = float(words[2])
            elif len(words) == 4:
                coupled[(words[1], words[2])] = float(words[3])
        resistors = [float(line.split()[3]) for line in rest.split("*RES")[1].strip().splitlines()]
        found[name] = {"total": float(total), "ground": ground, "coupled": coupled, "resistors": resistors}
    return found


def test_the_spef_states_its_units_and_the_command_that_made_it():
    case = small_case()
    text = write_spef(case, small_wires(), outputs_of(case), MACRO_INSTANCE, COMMAND)
    lines = text.splitlines()
    assert COMMAND in lines[0]
    assert '*DESIGN "small_bus"' in lines
    assert {"*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*BUS_DELIMITER [ ]"} <= set(lines)


def test_each_net_has_twenty_segments_whose_r_and_c_add_up_to_the_per_um_values():
    case = small_case(length=700.0)
    wires = small_wires()
    found = nets(write_spef(case, wires, outputs_of(case), MACRO_INSTANCE, COMMAND))
    assert list(found) == case.pins
    for index, pin in enumerate(case.pins):
        net = found[pin]
        assert len(net["resistors"]) == SEGMENTS == 20
        assert len(net["ground"]) == SEGMENTS + 1
        # 0.9 ohm/um over 700 um; the ground c in fF
        assert sum(net["resistors"]) == pytest.approx(0.9 * 700, rel=1e-8)
        assert sum(net["ground"].values()) == pytest.approx(wires.ground[index] * 700 / 1e-15, rel=1e-8)
        assert net["total"] == pytest.approx(sum(net["ground"].values()) + sum(net["coupled"].values()), rel=1e-8)
    # the ends take half a segment's ground c: 40 aF/um over 35 um, halved, in fF
    assert found["din0[0]"]["ground"]["driver_din0_0:Y"] == pytest.approx(0.7)
    assert found["din0[0]"]["ground"]["macro:din0[0]"] == pytest.approx(0.7)
    assert found["din0[0]"]["ground"]["din0[0]:10"] == pytest.approx(1.4)


def net_of(node: str) -> str:
    """The net a node of the small bus lies on: din0[1]:7, driver_din0_1:Y and macro:din0[1] all lie on din0[1]."""
    head, tail = node.split(":")
    if head == MACRO_INSTANCE:
        return tail
    match = re.fullmatch(r"driver_din0_(\d+)", head)
    return f"din0[{match.group(1)}]" if match else head


def couplings(found: dict, a: str, b: str) -> dict:
    """The couplings net a lists to net b, by node pair."""
    listed = found[a]["coupled"]
    assert all(net_of(near) == a for near, _ in listed)
    return {(near, far): value for (near, far), value in listed.items() if net_of(far) == b}


def test_every_coupling_of_the_matrix_is_listed_in_both_nets_between_matching_nodes():
    case = small_case(length=700.0)
    found = nets(write_spef(case, small_wires(), outputs_of(case), MACRO_INSTANCE, COMMAND))

    # 100 aF/um over 700 um is 70 fF between adjacent bits, and 8 aF/um 5.6 fF between bits 1 and 3
    for a, b, total in (("din0[0]", "din0[1]", 70.0), ("din0[3]", "din0[4]", 70.0), ("din0[1]", "din0[3]", 5.6)):
        assert sum(couplings(found, a, b).values()) == pytest.approx(total)
        assert sum(couplings(found, b, a).values()) == pytest.approx(total)
        assert len(couplings(found, a, b)) == SEGMENTS + 1
    assert couplings(found, "din0[1]", "din0[3]")[("din0[1]:7", "din0[3]:7")] == pytest.approx(8e-18 * 35 / 1e-15)
    assert couplings(found, "din0[1]", "din0[3]")[("driver_din0_1:Y", "driver_din0_3:Y")] == pytest.approx(8e-18 * 35 / 2 / 1e-15)


def test_a_coupling_absent_from_the_matrix_is_absent_from_the_file():
    case = small_case()
    found = nets(write_spef(case, small_wires(), outputs_of(case), MACRO_INSTANCE, COMMAND))
    # bits 0 and 2 have no coupling in the matrix, nor have 0 and 3, 0 and 4, and 2 and 4
    for a, b in ((0, 2), (0, 3), (0, 4), (2, 4)):
        assert couplings(found, f"din0[{a}]", f"din0[{b}]") == {}
        assert couplings(found, f"din0[{b}]", f"din0[{a}]") == {}
    assert len(found["din0[0]"]["coupled"]) == SEGMENTS + 1
    assert len(found["din0[1]"]["coupled"]) == 3 * (SEGMENTS + 1)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda w: BusWires(w.r[:4], w.ground, w.coupling), "not those of 5 bits"),
        (lambda w: BusWires(w.r, w.ground, w.coupling[:4, :4]), "not those of 5 bits"),
        (lambda w: BusWires(np.where(np.arange(5) == 2, np.nan, w.r), w.ground, w.coupling), "not finite"),
        (lambda w: BusWires(np.where(np.arange(5) == 2, 0.0, w.r), w.ground, w.coupling), "not above zero"),
        (lambda w: BusWires(w.r, -w.ground, w.coupling), "below zero"),
        (lambda w: BusWires(w.r, w.ground, np.triu(w.coupling)), "not symmetric"),
        (lambda w: BusWires(w.r, w.ground, w.coupling + np.eye(5) * 1e-18), "zero diagonal"),
    ],
)
def test_garbled_wires_fail_with_a_clear_error(garble, message):
    case = small_case()
    with pytest.raises(HandoffError, match=message):
        write_spef(case, garble(small_wires()), outputs_of(case), MACRO_INSTANCE, COMMAND)


def test_a_bit_with_no_driver_pin_fails():
    case = small_case()
    outputs = outputs_of(case)
    del outputs["din0[3]"]
    with pytest.raises(HandoffError, match=r"no driver output pin is given for din0\[3\]"):
        write_spef(case, small_wires(), outputs, MACRO_INSTANCE, COMMAND)


# the Verilog

CELLS = {NAND2: (["A", "B"], "Y")}
PINS = [f"din0[{k}]" for k in range(32)] + ["csb0", "clk0"]


def test_the_verilog_places_one_driver_per_bit_and_the_macro_on_the_whole_bus():
    case = small_case()
    text = write_verilog(case, CELLS, PINS, COMMAND)
    assert COMMAND in text.splitlines()[0]
    assert "module small_bus (din0_0_A, din0_0_B, din0_1_A," in text
    assert "  wire [31:0] din0;" in text
    assert text.count(f"  {NAND2} driver_") == 5
    assert f"  {NAND2} driver_din0_3 (.A(din0_3_A), .B(din0_3_B), .Y(din0[3]));" in text
    assert f"  {MACRO} macro (.din0(din0));" in text


def test_the_verilog_refuses_a_pin_the_macro_lacks_and_a_cell_without_the_input():
    case = small_case()
    with pytest.raises(HandoffError, match=r"has no input pin din0\[4\]"):
        write_verilog(case, CELLS, PINS[:4], COMMAND)
    with pytest.raises(HandoffError, match="has no input A"):
        write_verilog(case, {NAND2: (["B", "C"], "Y")}, PINS, COMMAND)
    with pytest.raises(HandoffError, match="no pins are given"):
        write_verilog(case, {}, PINS, COMMAND)


def test_a_macro_port_given_as_a_bus_and_a_single_pin_fails():
    assert buses(["din0[1]", "din0[0]", "csb0"]) == {"din0": 2, "csb0": 0}
    with pytest.raises(HandoffError, match="both as a bus and as a single pin"):
        buses(["din0[0]", "din0"])


# OpenSTA on the sample bus

def macro_pin_liberty(kit, tt, folder):
    """A macro pin Liberty of the kit's macro, with made-up capacitances in the range of the measured ones."""
    kit_pins = read_macro_pins(liberty_path(kit, MACRO, tt), MACRO)
    measured = {pin: {"rise": 4.79e-15, "fall": 4.76e-15} for pin in kit_pins.pins}
    path = folder / "macro_pins_tt.lib"
    path.write_text(render(kit_pins, MACRO, "macro_pins_tt", tt, measured, "mextalk receiver --corner tt"))
    return path, list(kit_pins.pins)


def sample_bus(folder, kit, tt, wires=None):
    """The sample bus's Verilog and SPEF, and the macro pin Liberty they need."""
    case = read_case(CASES / "buses" / "sram_din.toml")
    wires = wires if wires is not None else bus_wires(MATRIX, len(case.bits))
    library = KitLiberty(LIBRARY)
    cells = {}
    for bit in case.bits:
        cell = library.cell(bit.cell)
        (output,) = cell.outputs
        cells[bit.cell] = (list(cell.inputs), output)
    macro_liberty, pins = macro_pin_liberty(kit, tt, folder)
    netlist, spef = folder / "sram_din.v", folder / "sram_din.spef"
    netlist.write_text(write_verilog(case, cells, pins, COMMAND))
    outputs = {bit.pin: (driver_instance(bit.pin), cells[bit.cell][1]) for bit in case.bits}
    spef.write_text(write_spef(case, wires, outputs, MACRO_INSTANCE, COMMAND))
    return case, wires, macro_liberty, netlist, spef


def read_through_sta(folder, macro_liberty, netlist, spef, nets: list[str]) -> dict[str, float]:
    """Each net's wire capacitance in farads as OpenSTA reads the files; any warning or error fails."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH; this test needs OpenSTA")
    environment = {
        "PATH": os.environ.get("PATH", ""),
        "LIBERTY": str(LIBRARY),
        "MACRO_LIBERTY": str(macro_liberty),
        "NETLIST": str(netlist),
        "SPEF": str(spef),
        "TOP": "sram_din",
        "NETS": " ".join(f"{{{net}}}" for net in nets),
    }
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    assert not [line for line in lines if "warning" in line.lower() or "error" in line.lower()], output
    found = {}
    for line in lines:
        match = re.fullmatch(r"wire_capacitance (\S+) (\S+)", line)
        assert match, f"unexpected line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def test_opensta_reads_our_liberty_the_macro_pins_the_verilog_and_the_spef_with_no_warning(kit, tt, tmp_path):
    case, wires, macro_liberty, netlist, spef = sample_bus(tmp_path, kit, tt)
    found = read_through_sta(tmp_path, macro_liberty, netlist, spef, case.pins)
    assert set(found) == set(case.pins)
    # every net as written: its ground c and all its couplings, each counted to ground
    for index, pin in enumerate(case.pins):
        expected = (wires.ground[index] + wires.coupling[index].sum()) * case.length
        assert found[pin] == pytest.approx(expected, rel=1e-6), pin


def test_one_coupling_read_back_through_opensta_is_the_matrix_by_hand(kit, tt, tmp_path):
    """A bus whose only capacitance is the coupling of din0[0] and din0[1], so that OpenSTA's wire capacitance of din0[0] is that coupling."""
    count = 8
    coupling = np.zeros((count, count))
    coupling[0, 1] = coupling[1, 0] = 113.64e-18
    wires = BusWires(np.full(count, 0.8933), np.zeros(count), coupling)
    case, _, macro_liberty, netlist, spef = sample_bus(tmp_path, kit, tt, wires)
    assert case.length == 700
    found = read_through_sta(tmp_path, macro_liberty, netlist, spef, ["din0[0]", "din0[2]"])

    # 113.64 aF/um over a 35 um segment is 3.9774 fF per segment, in the SPEF's unit
    per_segment_ff = found["din0[0]"] / SEGMENTS / 1e-15
    assert per_segment_ff == pytest.approx(3.9774, rel=1e-6)
    assert "din0[0]:5 din0[1]:5 3.9774" in spef.read_text()
    assert found["din0[2]"] == 0.0
