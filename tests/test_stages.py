"""The output stage of a cell from its netlist, and which of its arcs are two-stage."""

import pytest

from mextalk import logic
from mextalk.cells.stages import NetlistError, classify, output_stage, read_subcircuit, split_subcircuit

HD = "sky130_fd_sc_hd__"
FUNCTIONS = {"mux2_1": ("X", "(A0&!S) | (A1&S)"), "buf_8": ("X", "(A)"), "inv_2": ("Y", "(!A)"), "nand2_1": ("Y", "(!(A&B))"), "nand3_1": ("Y", "(!((A&B)&C))"), "a21oi_1": ("Y", "(!((A1&A2) | B1))")}

# Two inverters into a NAND, and an inverter into a NAND with a side input, written with
# continuation lines
MADE_UP = """* made-up cells
.subckt two_internal A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y n1 mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 mid n2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt side_nand A S VGND VNB VPB
+ VPWR Y
X0 n A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y n mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 mid S VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


@pytest.fixture(scope="module")
def netlist(kit) -> str:
    return kit.netlist.read_text()


def every_arc(cell: str) -> list[str]:
    """Each arc key of a kit cell, every side state that sensitises it and both edges."""
    output, text = FUNCTIONS[cell]
    function = logic.parse_function(text)
    inputs = sorted(function.pins())
    keys = []
    for pin in inputs:
        for state in logic.sensitising_states(function, pin, inputs):
            when = logic.state_label(state["side"])
            for edge in ("rise", "fall"):
                keys.append(f"{HD}{cell}/{pin}-{output}_{edge}" + (f"_when_{when}" if when else "") + "/tt")
    return keys


def test_xor2_1_takes_two_stages_only_where_its_switching_pin_decides_no_conduction(netlist):
    fall = classify(netlist, f"{HD}xor2_1/A-X_fall_when_B/tt")
    assert not fall.two_stage and fall.internal == "a_35_297#" and "follow A" in fall.reason
    rise = classify(netlist, f"{HD}xor2_1/B-X_rise_when_!A/tt")
    assert rise.two_stage and rise.internal == "a_35_297#"
    assert classify(netlist, f"{HD}xor2_1/B-X_rise_when_A").two_stage is False


def test_buf_8_and_every_mux2_1_arc_are_two_stage(netlist):
    for cell, internal in (("buf_8", "a_27_47#"), ("mux2_1", "a_76_199#")):
        keys = every_arc(cell)
        assert len(keys) == {"buf_8": 2, "mux2_1": 12}[cell]
        for key in keys:
            verdict = classify(netlist, key)
            assert verdict.two_stage and verdict.internal == internal, verdict


def test_cells_gated_by_inputs_alone_are_one_stage(netlist):
    for cell in ("inv_2", "nand2_1", "nand3_1", "a21oi_1"):
        for key in every_arc(cell):
            verdict = classify(netlist, key)
            assert not verdict.two_stage and verdict.internal is None and "inputs alone" in verdict.reason, verdict


def test_the_output_stage_stops_at_the_supplies(netlist):
    mux = read_subcircuit(netlist, f"{HD}mux2_1")
    assert [device.name for device in output_stage(mux, "X")] == ["X7", "X8"]
    xor = read_subcircuit(netlist, f"{HD}xor2_1")
    assert [device.name for device in output_stage(xor, "X")] == ["X2", "X3", "X4", "X7", "X8", "X9"]


def test_an_output_stage_of_two_internal_nets_is_one_stage():
    for key in ("two_internal/A-Y_rise_when_B/tt", "two_internal/B-Y_fall_when_A/tt"):
        verdict = classify(MADE_UP, key)
        assert not verdict.two_stage and verdict.internal is None and "2 internal nets, n1, n2" in verdict.reason


def test_a_static_side_input_in_the_output_stage_leaves_two_stages_and_switching_it_does_not():
    through = classify(MADE_UP, "side_nand/A-Y_fall_when_S/tt")
    assert through.two_stage and through.internal == "n" and "S at 1" in through.reason
    direct = classify(MADE_UP, "side_nand/S-Y_rise_when_A/tt")
    assert not direct.two_stage and "follow S" in direct.reason


def test_continuation_lines_are_joined():
    cell = read_subcircuit(MADE_UP, "side_nand")
    assert cell.ports == ("A", "S", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cell.transistors[1].model == "sky130_fd_pr__pfet_01v8_hvt" and cell.transistors[1].bulk == "VPB"


@pytest.mark.parametrize("text, cell, message", [
    (MADE_UP, "sky130_fd_sc_hd__nor9_1", "no subcircuit"),
    (MADE_UP.replace("X6 Y n1 mid VNB", "X6 Y n1 mid"), "two_internal", "can't read"),
    (MADE_UP.replace("X6 Y n1 mid VNB sky130_fd_pr__nfet_01v8 w=650000u", "X6 Y n1 mid VNB sky130_fd_pr__nfet_01v8 w 650000u"), "two_internal", "can't read"),
    (MADE_UP.replace("X6 Y n1 mid VNB sky130_fd_pr__nfet_01v8", "X6 Y n1 mid VNB sky130_fd_sc_hd__inv_1"), "two_internal", "no nfet or pfet"),
    (MADE_UP.replace(".ends\n.subckt side_nand", "C0 Y 0 1f\n.ends\n.subckt side_nand"), "two_internal", "can't read"),
    (MADE_UP.rsplit(".ends", 1)[0], "side_nand", "no .ends"),
    (MADE_UP + MADE_UP, "side_nand", "2 subcircuits"),
])
def test_a_missing_cell_or_a_garbled_line_fails(text, cell, message):
    with pytest.raises(NetlistError, match=message):
        read_subcircuit(text, cell)


def test_a_key_that_names_no_arc_or_leaves_an_input_unset_fails(netlist):
    with pytest.raises(NetlistError, match="not an arc key"):
        classify(netlist, f"{HD}xor2_1/A-X_sideways_when_B/tt")
    with pytest.raises(NetlistError, match="each input"):
        classify(netlist, f"{HD}mux2_1/S-X_fall_when_A0/tt")
    with pytest.raises(NetlistError, match="no subcircuit"):
        classify(netlist, f"{HD}mux2_9/S-X_fall_when_A0&!A1/tt")


def test_the_split_copy_carries_the_internal_net_as_its_last_port(netlist):
    cell = f"{HD}mux2_1"
    name, text = split_subcircuit(netlist, cell, "a_76_199#")
    copy, original = read_subcircuit(text, name), read_subcircuit(netlist, cell)
    assert name != cell and text.splitlines()[0].split()[-1] == "a_76_199#"
    assert copy.ports == original.ports + ("a_76_199#",)
    assert copy.transistors == original.transistors
    with pytest.raises(NetlistError, match="no net"):
        split_subcircuit(netlist, cell, "a_1_1#")
    with pytest.raises(NetlistError, match="already a port"):
        split_subcircuit(netlist, cell, "X")
