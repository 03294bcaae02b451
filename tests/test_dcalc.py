"""The dcalc bench: reading OpenSTA's report, the worst pick, rejected runs, and a whole run in a copy."""

import json
import shutil
from pathlib import Path

import pytest

from mextalk.bench import BenchError, dcalc
from mextalk.handoff import HandoffError
from mextalk.bench.dcalc import compare, error_pct, read_sta, worst
from mextalk.handoff.verilog import Driver, read_driver
from mextalk.handoff.case import Bit, read_case
from mextalk.liberty.reader import KitLiberty
from mextalk.receiver import MACRO
from mextalk.spice.session import SimulationError
from tests.conftest import CASES, ROOT, bench_figures, copy_signoff
from tests.test_spef import LIBRARY, MATRIX, macro_pin_liberty, sample_bus

XOR2 = "sky130_fd_sc_hd__xor2_1"
NAND3 = "sky130_fd_sc_hd__nand3_1"

# xor2_1 from A with B low follows A; nand3_1 from C with A and B high inverts it
XOR = Driver("din0[2]", XOR2, "A", "X", ("A", "B"), (("B", 0),), True)
NAND = Driver("din0[0]", NAND3, "C", "Y", ("A", "B", "C"), (("A", 1), ("B", 1)), False)


def arc_lines(source: str, source_edge: str, target: str, target_edge: str, delay: float) -> list[str]:
    """One arc of report_dcalc's text, in the form OpenSTA 3.1.0 prints it, tables cut to two by two."""
    return [
        f"{source} {source_edge} -> {target} {target_edge}",
        "Pi model C2=0.028034 Rpi=0.309495 C1=0.139184, Ceff=0.161574",
        "P = 1.000000 V = 1.800000 T = 25.000000",
        "------- input_net_transition = 0.200000",
        "|       total_output_net_capacitance = 0.161574",
        "|        0.143500     0.267900",
        "v      --------------------",
        "0.122474 | 0.829987     1.495695",
        "0.202393 | 0.854338     1.520092",
        f"Table value = {delay:.6f}",
        "PVT scale factor = 1.000000",
        f"Delay = {delay:.6f}",
        "",
        "------- input_net_transition = 0.200000",
        "|       total_output_net_capacitance = 0.161574",
        "Table value = 1.169844",
        "PVT scale factor = 1.000000",
        "Slew = 1.169844",
        "Driver waveform slew = 1.231539",
        "",
        ".............................................",
    ]


def xor_report() -> str:
    """The xor2_1 bit as sta/dcalc.tcl prints it: both senses of A to X, then the wire."""
    lines = ["time_unit ns", "bit driver_din0_2/X", "Library: mextalk_tt", f"Cell: {XOR2}", "Arc sense: negative_unate", "Arc type: combinational"]
    lines += arc_lines("A", "^", "X", "v", 0.950338) + arc_lines("A", "v", "X", "^", 2.640757)
    lines += ["Library: mextalk_tt", f"Cell: {XOR2}", "Arc sense: positive_unate", "Arc type: combinational"]
    lines += arc_lines("A", "^", "X", "^", 2.596987) + arc_lines("A", "v", "X", "v", 0.686575)
    lines += ["wire ^ ^ 5.369207856e-11", "wire v v 5.344599416e-11", "end"]
    return "\n".join(lines) + "\n"


def test_the_report_gives_the_arc_of_the_bit_s_sense_and_the_wire():
    found = read_sta(xor_report(), [XOR])
    assert found == {
        ("din0[2]", "gate", "rise"): pytest.approx(2.596987e-9),
        ("din0[2]", "gate", "fall"): pytest.approx(0.686575e-9),
        ("din0[2]", "wire", "rise"): pytest.approx(53.69207856e-12),
        ("din0[2]", "wire", "fall"): pytest.approx(53.44599416e-12),
    }


def test_a_negative_arc_takes_the_opposite_input_edge():
    assert NAND.input_edge("rise") == "fall" and NAND.input_edge("fall") == "rise"
    assert XOR.input_edge("rise") == "rise" and XOR.input_edge("fall") == "fall"


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("Arc type: combinational", "Arc type: combinational\nInterpolation is off the table", 1), "unexpected line"),
        (lambda text: text.replace("Table value = 0.950338", "Warning: table extrapolated", 1), "Warning"),
        (lambda text: text.replace("time_unit ns\n", ""), "time unit"),
        (lambda text: text.replace("end\n", ""), "has no end"),
        (lambda text: text.replace("bit driver_din0_2/X", "bit driver_din0_9/X"), "opens no bit"),
        (lambda text: text.replace("wire ^ ^ 5.369207856e-11", "wire ^ ^ nan"), "not a finite number"),
        (lambda text: text.replace("wire v v", "wire ^ ^"), "reported twice"),
        (lambda text: text.replace("wire v v", "wire v ^"), "turns an edge over"),
    ],
)
def test_a_garbled_report_fails_with_a_clear_error(change, message):
    with pytest.raises(BenchError, match=message):
        read_sta(change(xor_report()), [XOR])


def test_an_arc_opensta_does_not_report_is_absent_for_the_bench_to_count():
    text = xor_report().replace("A ^ -> X ^", "B ^ -> X ^")
    found = read_sta(text, [XOR])
    assert ("din0[2]", "gate", "rise") not in found and ("din0[2]", "gate", "fall") in found


def test_a_driver_is_read_from_our_liberty_and_its_state_must_sensitise_it():
    library = KitLiberty(LIBRARY)
    assert read_driver(Bit("din0[2]", XOR2, "A", "!B"), library) == XOR
    assert read_driver(Bit("din0[0]", NAND3, "C", "A&B"), library) == NAND
    with pytest.raises(HandoffError, match="must name one input"):
        read_driver(Bit("din0[0]", NAND3, "C", "A"), library)
    with pytest.raises(HandoffError, match="does not follow C"):
        read_driver(Bit("din0[0]", NAND3, "C", "!A&B"), library)
    with pytest.raises(HandoffError, match="can't drive the bit"):
        read_driver(Bit("din0[0]", "sky130_fd_sc_hd__nocell_1", "A", ""), library)


# the figures

def delays(gate_ps: float, wire_ps: float) -> dict:
    return {(pin, kind, edge): (gate_ps if kind == "gate" else wire_ps) * 1e-12 for pin in ("din0[0]", "din0[2]") for kind in dcalc.KINDS for edge in ("rise", "fall")}


def runs(gate_ps: float, wire_ps: float) -> dict:
    result = {"gate": gate_ps * 1e-12, "wire": wire_ps * 1e-12}
    return {edge: {"din0[0]": dict(result), "din0[2]": dict(result)} for edge in ("rise", "fall")}


@pytest.mark.parametrize("errors", [[3.0, 7.5], [7.5, 3.0]])
def test_the_worst_error_is_the_greatest_in_either_order(errors):
    rows = [{"err_pct": errors[0]}, {"rejected": "no answer"}, {"err_pct": errors[1]}]
    assert worst(rows) == 7.5
    assert worst([{"rejected": "no answer"}]) is None


def test_a_delay_just_past_ten_per_cent_reads_past_it():
    rows, rejected = compare([NAND, XOR], delays(1100.2, 50.0), runs(1000.0, 50.0))
    assert rejected == []
    assert len(rows) == 2 * 2 * 2
    assert worst(rows) == pytest.approx(10.02)
    assert error_pct(100.0, 110.0) == pytest.approx(9.0909, rel=1e-4)
    assert error_pct(110.01, 100.0) > 10


def test_a_failed_run_counts_every_delay_it_held_as_rejected():
    simulated = runs(1000.0, 50.0)
    simulated["rise"] = SimulationError("the transient did not converge")
    simulated["fall"]["din0[2]"] = {"error": "the output is at 0.9 V at 2.1e-08 s, not settled at 0 V"}
    rows, rejected = compare([NAND, XOR], delays(1000.0, 50.0), simulated)
    assert len(rows) == 8
    assert len(rejected) == 2 * 2 + 2
    assert {entry["point"] for entry in rejected} == {"din0[0] gate rise", "din0[0] wire rise", "din0[2] gate rise", "din0[2] wire rise", "din0[2] gate fall", "din0[2] wire fall"}
    assert worst(rows) == 0.0


def test_a_delay_opensta_leaves_out_is_rejected_not_dropped():
    sta_delays = delays(1000.0, 50.0)
    del sta_delays[("din0[2]", "wire", "fall")]
    rows, rejected = compare([NAND, XOR], sta_delays, runs(1000.0, 50.0))
    assert rejected == [{"point": "din0[2] wire fall", "reason": "OpenSTA reported no delay for it"}]
    assert len(rows) == 8


def test_a_delay_of_zero_in_ngspice_is_rejected():
    simulated = runs(1000.0, 50.0)
    simulated["fall"]["din0[0]"]["wire"] = 0.0
    _, rejected = compare([NAND, XOR], delays(1000.0, 50.0), simulated)
    assert [entry["point"] for entry in rejected] == ["din0[0] wire fall"]


# OpenSTA on the sample bus

def test_opensta_gives_every_arc_and_wire_of_the_sample_bus(kit, tt, tmp_path):
    case, _, macro_liberty, netlist, spef = sample_bus(tmp_path, kit, tt)
    library = KitLiberty(LIBRARY)
    drivers = [read_driver(bit, library) for bit in case.bits]
    found = read_sta(dcalc.run_sta(tmp_path, LIBRARY, macro_liberty, netlist, spef, case.name, drivers, case.slew), drivers)
    assert set(found) == {(pin, kind, edge) for pin in case.pins for kind in dcalc.KINDS for edge in ("rise", "fall")}
    # a gate delay of about a nanosecond into some 110 to 165 fF, a wire delay of tens of ps
    assert all(0.3e-9 < value < 5e-9 for (_, kind, _), value in found.items() if kind == "gate")
    assert all(10e-12 < value < 100e-12 for (_, kind, _), value in found.items() if kind == "wire")


# a whole run in a copy of the project

def bus_project(target: Path, kit, tt) -> Path:
    """A copy of the sources with the records the dcalc bench reads.

    Our Liberty is the committed one; the macro pin capacitances and the bus matrix are made up
    in the range of the built ones, and the matrix is marked left out, as the wires stage marks it.
    """
    for folder in ("mextalk", "decks", "sta", "tests"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    case = read_case(CASES / "buses" / "sram_din.toml")
    copy_signoff(target, sorted({bit.cell for bit in case.bits}))
    libraries = target / "build/lib/tt"
    libraries.mkdir(parents=True)
    shutil.copy(LIBRARY, libraries / "mextalk_tt.lib")
    _, pins = macro_pin_liberty(kit, tt, libraries)
    receiver = target / "build/receiver/tt"
    receiver.mkdir(parents=True)
    (receiver / f"{MACRO}.json").write_text(json.dumps({"pins": {pin: {"capacitance_ff": {"rise": 4.79, "fall": 4.76}} for pin in pins}}))
    (target / "build/wires").mkdir(parents=True)
    pair = {"r_per_um": 0.8933, "c_per_um": 41.39e-18, "cm_per_um": 113.64e-18, "admitted": True}
    bus = {"matrix": MATRIX, "admitted": False, "reason": "made up for a test"}
    (target / "build/wires/met2.json").write_text(json.dumps({"layer": "met2", "pair": pair, "bus": bus}))
    return target


def dcalc_figures(folder: Path) -> tuple[dict[str, float], dict]:
    """The figures the bench printed in a copy, and its record."""
    return bench_figures(folder, "dcalc"), json.loads((folder / "bench/dcalc.json").read_text())


def test_a_whole_run_compares_every_delay_of_the_bus_and_writes_its_views(kit, tt, tmp_path):
    project = bus_project(tmp_path, kit, tt)
    printed, record = dcalc_figures(project)
    assert set(printed) == {"err_pct", "rejected_cases"}
    assert printed["rejected_cases"] == 0
    assert 0 < printed["err_pct"] < 10
    assert len(record["comparisons"]) == 8 * 2 * 2
    assert record["bus_admitted"] is False
    assert (project / "bench/sram_din.spef").read_text().splitlines()[0].startswith("// Written by `python -m mextalk.bench dcalc --corner tt`")
    assert "  wire [31:0] din0;" in (project / "bench/sram_din.v").read_text()
