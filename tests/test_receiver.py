"""The macro's receiver: tracing, stage naming, the picks, the pin capacitance and its Liberty."""

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from mextalk.liberty.reader import LibertyError
from mextalk.receiver import MACRO, ReceiverError
from mextalk.receiver import board
from mextalk.receiver.board import ReceiverBoard, edge_capacitances, leaving_level
from mextalk.receiver.liberty import read_macro_pins, render
from mextalk.receiver.netlist import Tracer, first_stage, parse_netlist, read_netlist
from mextalk.receiver.stage import as_pin, checked, greatest, liberty_path, netlist_path, plan, run_board, worst_thresholds
from mextalk.spice.session import SimulationError
from tests.conftest import CASES, in_worker

RECEIVER = CASES / "receiver"
VDD = 1.8
DFF = "sky130_fd_bd_sram__openram_dff"


def case(name: str):
    return read_netlist(RECEIVER / name)


@pytest.fixture(scope="module")
def macro_plan(kit):
    netlist = read_netlist(netlist_path(kit, MACRO))
    return netlist, {fixture.pin: (fixture, trace) for fixture, trace in plan(netlist, MACRO)}


# Tracing

def test_a_pin_reaches_the_gates_through_a_level_that_only_passes_it_on():
    netlist = case("two_level.spice")
    assert netlist.inputs("chip") == ["a", "spare"]
    trace = Tracer(netlist).pin("chip", "a")
    assert sorted((reach.device, reach.terminal) for reach in trace.reaches) == [("X1", "gate"), ("X2", "gate")]
    assert {reach.path for reach in trace.reaches} == {("Xwrap", "Xinv")}
    assert trace.leaves() == {("Xwrap", "Xinv"): ("inv", ["A"])}
    assert trace.pass_throughs() == ["Xwrap (wrap, port in)"]


def test_the_rails_reach_the_leaf_s_supply_ports():
    rails = Tracer(case("two_level.spice")).rails("chip", "vdd", "vss")
    assert rails == {("Xwrap", "Xinv"): {"vdd": "power", "gnd": "ground"}}


def test_a_pin_that_reaches_no_transistor_fails_and_names_the_pin():
    with pytest.raises(ReceiverError, match="pin spare of chip reaches no transistor"):
        Tracer(case("two_level.spice")).pin("chip", "spare")


def test_an_unknown_subcircuit_fails():
    with pytest.raises(ReceiverError, match="Xbuf in chip names buffer, which is neither a subcircuit"):
        case("unknown_subcircuit.spice")


def test_a_wrong_port_count_fails():
    with pytest.raises(ReceiverError, match="Xinv in chip gives 3 nodes to inv, which has 4 ports"):
        case("port_count.spice")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ReceiverError, match="missing netlist"):
        read_netlist(tmp_path / "nokit.spice")


@pytest.mark.parametrize("text, message", [
    ("+ a b\n", "continuation line with nothing to continue"),
    (".subckt a x\nR1 x 0 1k\n.ends\n", "cannot trace through the element R1"),
    (".subckt a x\nX1 x x 0 0 sky130_fd_pr__nfet_01v8 W=1\n.ends\n", "cannot read its w, l and m"),
    (".subckt a x\nX1 x x 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n", "has 3 terminals, not 4"),
    (".subckt a x\n", "subcircuit a has no .ends"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(ReceiverError, match=message):
        parse_netlist(text, "garbled")


# The first stage

def test_a_plain_inverter_is_named():
    leaf = case("two_level.spice").subcircuit("inv")
    stage = first_stage(leaf, "A", {"vdd": "power", "gnd": "ground"})
    assert (stage.kind, stage.output, stage.devices) == ("inverter", "z", ("X1", "X2"))
    assert stage.phrase.startswith("plain inverter: X1 (n) and X2 (p) gated by A")


def test_a_clocked_inverter_is_named():
    leaf = case("clocked.spice").subcircuit("clocked")
    stage = first_stage(leaf, "D", {"vdd": "power", "gnd": "ground"})
    assert (stage.kind, stage.output) == ("clocked inverter", "y")
    assert (stage.devices, stage.series, stage.clocks) == (("Xn1", "Xp1"), ("Xn2", "Xp2"), ("ck", "ckb"))


def test_a_nand_is_neither():
    leaf = case("nand.spice").subcircuit("nand")
    stage = first_stage(leaf, "A", {"vdd": "power", "gnd": "ground"})
    assert stage.kind == "other" and stage.output is None
    assert "neither a plain nor a clocked inverter" in stage.phrase


def test_the_macro_s_pins_reach_the_flop_or_the_clock_buffer(macro_plan):
    netlist, planned = macro_plan
    assert len(planned) == 57
    for pin, (fixture, trace) in planned.items():
        (placement,) = fixture.placements
        roles = dict(placement.roles)
        if pin.startswith("clk"):
            assert (placement.leaf, placement.stage.kind, roles) == ("pinv_6", "inverter", {"A": "pin", "Z": "open", "vdd": "power", "gnd": "ground"})
        else:
            assert (placement.leaf, placement.stage.kind, placement.stage.output) == (DFF, "clocked inverter", "a_11_624#")
            assert roles == {"D": "pin", "Q": "open", "CLK": "held", "VDD": "power", "GND": "ground"}
    fixture, trace = planned["din0[0]"]
    assert fixture.placements[0].path == ("Xdata_dff0", "Xdff_r0_c0")
    assert trace.pass_throughs() == ["Xdata_dff0 (data_dff, port din_0)"]


def test_pins_on_the_same_circuit_share_one_fixture_and_take_its_results(macro_plan):
    netlist, planned = macro_plan
    circuits = {}
    for pin, (fixture, _) in planned.items():
        circuits.setdefault(fixture.circuit(), []).append(pin)
    assert sorted(len(pins) for pins in circuits.values()) == [2, 55]
    assert planned["clk0"][0].circuit() == planned["clk1"][0].circuit() != planned["din0[0]"][0].circuit()

    simulated, other = planned["din0[0]"][0], planned["csb0"][0]
    results = [{simulated.tag: {"rise": 1.0}, "clk0": {"rise": 2.0}}, {simulated.tag: {"rise": 3.0}, "clk0": {"rise": 4.0}}]
    assert as_pin(results, simulated, other) == [{other.tag: {"rise": 1.0}}, {other.tag: {"rise": 3.0}}]
    with pytest.raises(KeyError):
        as_pin(results, other, simulated)


# The picks

HELD = [{"state": {"CLK": 0}, "rise": 5.0e-15, "fall": 3.0e-15}, {"state": {"CLK": 1}, "rise": 4.0e-15, "fall": 6.0e-15}]
FOLLOWING = [
    {"state": {"CK": 0}, "node": "x0 y", "low": 0.80, "high": 0.95},
    {"state": {"CK": 1}, "node": "x1 y", "low": 0.70, "high": 0.90},
]


@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_capacitance_over_held_states_in_either_order(order):
    chosen = greatest(HELD[::order])
    assert (chosen["rise"], chosen["rise_state"]) == (5.0e-15, {"CLK": 0})
    assert (chosen["fall"], chosen["fall_state"]) == (6.0e-15, {"CLK": 1})


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_thresholds_over_following_states_in_either_order(order):
    chosen = worst_thresholds(FOLLOWING[::order])
    assert (chosen["low_v"], chosen["low_state"]) == (0.70, {"CK": 1})
    assert (chosen["high_v"], chosen["high_state"]) == (0.95, {"CK": 0})


def test_no_state_to_pick_from_fails():
    with pytest.raises(ReceiverError):
        greatest([])
    with pytest.raises(ReceiverError):
        worst_thresholds([])


# The measures on made-up vectors

SWEEP = np.linspace(0.0, VDD, int(round(VDD / board.SWEEP_STEP)) + 1)


def falling_output(depth: float, start: float = VDD) -> np.ndarray:
    """An output that starts at `start` and falls by `depth` of VDD, linearly from 0.8 V to 1.0 V of drive."""
    return start - depth * VDD * np.clip((SWEEP - 0.8) / 0.2, 0.0, 1.0)


def test_the_output_leaves_its_rail_where_it_has_moved_a_tenth_of_vdd():
    rail, level = leaving_level(SWEEP, falling_output(1.0), VDD)
    assert rail == VDD and level == pytest.approx(0.8 + 0.2 * board.LEAVE_SHARE, abs=1e-9)


@pytest.mark.parametrize("depth, leaves", [(board.LEAVE_SHARE * 1.001, True), (board.LEAVE_SHARE * 0.999, False)])
def test_an_output_just_past_or_short_of_the_tenth(depth, leaves):
    _, level = leaving_level(SWEEP, falling_output(depth), VDD)
    assert (level is not None) == leaves


@pytest.mark.parametrize("offset, accepted", [(board.RAIL_SHARE * 0.99, True), (board.RAIL_SHARE * 1.01, False)])
def test_an_output_must_start_at_a_rail(offset, accepted):
    output = falling_output(1.0, start=VDD - offset * VDD)
    if accepted:
        assert leaving_level(SWEEP, output, VDD)[0] == VDD
    else:
        with pytest.raises(SimulationError, match="at neither rail"):
            leaving_level(SWEEP, output, VDD)


def pin_current(capacitance: float, tail_share: float) -> tuple[np.ndarray, np.ndarray]:
    """A pin's source current on the board's ramps, with a share of each edge's charge drawn over its window's last tenth.

    The current is a set of steps, each given twice at its time, so the trapezoid rule takes
    them exactly. The source's branch current is negative while it charges the pin.
    """
    window, rise_at = board.WINDOW, board.T_RISE
    fall_at, stop = rise_at + window, rise_at + 2 * window
    edge = capacitance * VDD / board.RAMP
    tail = tail_share * capacitance * VDD / (0.1 * window)
    steps = [(rise_at, rise_at + board.RAMP, -edge), (fall_at - 0.1 * window, fall_at, -tail), (fall_at, fall_at + board.RAMP, edge), (stop - 0.1 * window, stop, tail)]
    time, current = [0.0], [0.0]
    for start, end, value in steps:
        time += [start, start, end, end]
        current += [0.0, value, value, 0.0]
    return np.array(time), np.array(current)


@pytest.mark.parametrize("share, settled", [(board.SETTLED_SHARE * 0.9, True), (board.SETTLED_SHARE * 1.1, False)])
def test_a_pin_must_settle_before_each_edge(share, settled):
    time, current = pin_current(5e-15, share)
    if settled:
        found = edge_capacitances(time, current, VDD)
        assert found["rise"] * 1e15 == pytest.approx(5.0 * (1 + share), rel=1e-9)
        assert found["fall"] * 1e15 == pytest.approx(5.0 * (1 + share), rel=1e-9)
    else:
        with pytest.raises(SimulationError, match="has not settled"):
            edge_capacitances(time, current, VDD)


def test_a_charge_of_the_wrong_sign_fails():
    time, current = pin_current(5e-15, 0.0)
    with pytest.raises(SimulationError, match="wrong sign"):
        edge_capacitances(time, -current, VDD)


# The capacitance against a second simulation

def board_runs(run_dir: str, one: ReceiverBoard):
    """The board's runs in a fresh cache, so that each is simulated here."""
    from mextalk.spice.cache import Cache

    return run_board(one, run_dir, Cache(f"{run_dir}/cache"))


def ac_capacitance(run_dir: str, text: str, frequency: float, amplitude: float) -> float:
    from mextalk.spice.session import Session

    deck = f"{run_dir}/ac.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    with Session(run_dir) as session:
        session.source(deck)
        session.run(f"ac lin 1 {frequency:g} {frequency:g}")
        session.command("let pin_imag = imag(vpin#branch)")
        (imaginary,) = session.vector("pin_imag")
    return float(-imaginary / (2 * math.pi * frequency * amplitude))


# The pin is a data flop's D with its clock held high. With the clock high the clocked
# inverter is shut, so D's two devices drive only their own stack nodes: no stage behind the
# pin has gain, and a small signal at mid-swing sees the gate charge the swing moves. With
# the clock low (the greatest figure) or on a clock pin, the stage behind the pin sits at its
# switching point at VDD/2, and the small-signal current carries its gate-drain capacitance
# times the stage's gain, which no swing average carries.
AC_PIN = "din0[0]"
AC_STATE = {"CLK": 1}
AC_FREQUENCY = 10e6
AC_AMPLITUDE = 1e-3


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "charge over the swing gives 4.429 fF rising and 4.387 fF falling with the clock high; the AC run at 0.9 V gives "
    "4.953 fF, 10.6 % and 11.4 % apart: at mid-swing both of D's devices are on, while over the swing each is off for part of it"))
def test_one_pin_s_capacitance_against_an_ac_run_at_mid_swing(kit, tt, macro_plan, tmp_path):
    netlist, planned = macro_plan
    fixture, _ = planned[AC_PIN]
    one = ReceiverBoard(kit, tt, MACRO, netlist, [fixture])
    results = checked(in_worker(board_runs, str(tmp_path / "board"), one))
    (state,) = [k for k, held in enumerate(fixture.states()) if fixture.state_label(held) == AC_STATE]
    swing = results[3 * state][fixture.tag]

    leaf = netlist.subcircuit(DFF)
    assert leaf.ports == ("D", "Q", "CLK", "VDD", "GND")
    text = "\n".join([
        "* the data flop's D biased at mid-swing with its clock held high, a small signal on D",
        f'.lib "{kit.models}" {tt.process}',
        leaf.text,
        f".temp {tt.temp:g}",
        f"vpwr vpwr 0 {tt.vdd:g}",
        f"vclk clk 0 {tt.vdd:g}",
        f"vpin pin 0 dc {tt.vdd / 2:g} ac {AC_AMPLITUDE:g}",
        f"x1 pin q clk vpwr 0 {DFF}",
        ".end",
    ])
    (tmp_path / "ac").mkdir()
    small_signal = in_worker(ac_capacitance, str(tmp_path / "ac"), text, AC_FREQUENCY, AC_AMPLITUDE)
    assert swing["rise"] * 1e15 == pytest.approx(small_signal * 1e15, rel=0.05)
    assert swing["fall"] * 1e15 == pytest.approx(small_signal * 1e15, rel=0.05)


def test_a_failed_ngspice_run_fails_the_stage(kit, tt, macro_plan, tmp_path):
    netlist, planned = macro_plan
    fixture, _ = planned["clk0"]
    broken = ReceiverBoard(kit, tt, MACRO, netlist, [fixture])
    # models that define none of the kit's devices, so ngspice fails on the first transistor
    models = tmp_path / "nokit.lib.spice"
    models.write_text("* nokit models\n.lib tt\n.endl tt\n")
    broken.text = broken.text.replace(str(kit.models), str(models))
    results = in_worker(board_runs, str(tmp_path / "board"), broken)
    assert results and all(isinstance(result, SimulationError) for result in results)
    with pytest.raises(SimulationError):
        checked(results)


# The Liberty

def test_the_kit_s_liberty_gives_each_bit_its_bus_capacitance():
    pins = read_macro_pins(RECEIVER / "chip.lib", "chip")
    assert pins.pins == ["d[3]", "d[2]", "d[1]", "d[0]", "en"]
    assert {pin: value * 1e15 for pin, value in pins.capacitance.items()} == pytest.approx({"d[3]": 5.0, "d[2]": 5.0, "d[1]": 5.0, "d[0]": 4.0, "en": 3.0})
    assert pins.buses == {"d": {"type": "nibble", "bits": ["d[3]", "d[2]", "d[1]", "d[0]"]}}


@pytest.mark.parametrize("name, message", [("truncated.lib", "cannot parse"), ("no_capacitance.lib", "input en has no capacitance"), ("nokit.lib", "missing Liberty file")])
def test_a_garbled_or_missing_liberty_fails(name, message):
    with pytest.raises(LibertyError, match=message):
        read_macro_pins(RECEIVER / name, "chip")


def test_opensta_reads_our_macro_liberty_and_one_pin_s_capacitance(kit, tt, tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH; this test needs it")
    kit_pins = read_macro_pins(liberty_path(kit, MACRO, tt), MACRO)
    # unequal figures for every pin and edge, so that the one read back can only be its own
    measured = {pin: {"rise": (4.0 + 0.01 * k) * 1e-15, "fall": (3.5 + 0.01 * k) * 1e-15} for k, pin in enumerate(kit_pins.pins)}
    library = tmp_path / "build/lib/tt/macro_pins_tt.lib"
    library.parent.mkdir(parents=True)
    library.write_text(render(kit_pins, MACRO, "macro_pins_tt", tt, measured, "mextalk receiver --corner tt"))

    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(RECEIVER / "read_pins.tcl")],
        env={"PATH": os.environ.get("PATH", ""), "LIBERTY": str(library), "NETLIST": str(RECEIVER / "macro_top.v"), "TOP": "receiver_top", "NET": "d5"},
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    (line,) = [line for line in output.splitlines() if line.strip().startswith("u_macro/din0[5] input")]
    low, high = (float(value) for value in re.fullmatch(r".*\)\s+(\S+)-(\S+)", line.strip()).groups())
    assert (low, high) == pytest.approx((measured["din0[5]"]["fall"] * 1e15, measured["din0[5]"]["rise"] * 1e15), abs=1e-6)


def test_the_command_fails_on_a_macro_the_kit_does_not_ship(capsys):
    from mextalk import cli

    assert cli.main(["receiver", "--corner", "tt", "--macro", "nomacro"]) == 1
    assert "missing Liberty file" in capsys.readouterr().err


def test_yosys_reads_our_macro_liberty_with_no_warning(kit, tt, tmp_path):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH; this test needs it")
    kit_pins = read_macro_pins(liberty_path(kit, MACRO, tt), MACRO)
    measured = {pin: {"rise": 4.8e-15, "fall": 4.7e-15} for pin in kit_pins.pins}
    library = tmp_path / "macro_pins_tt.lib"
    library.write_text(render(kit_pins, MACRO, "macro_pins_tt", tt, measured, "mextalk receiver --corner tt"))
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {library}"], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 1 cell types" in output, output
