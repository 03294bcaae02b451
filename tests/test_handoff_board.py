"""The transistor-level board of a bus: its deck, its requests, its measure and one ngspice run."""

import json

import numpy as np
import pytest

from mextalk.bench.parts import Parts
from mextalk.bench.states import switching_inputs
from mextalk.handoff import HandoffError
from mextalk.handoff import board as handoff
from mextalk.handoff.board import Fixture, HandoffBoard, LineDrive, Request
from mextalk.handoff.case import BusWires
from mextalk.spice.cache import Cache
from mextalk.spice.session import SimulationError
from mextalk.drivers.model import Driver
from tests.conftest import ROOT, copy_signoff

INV = "sky130_fd_sc_hd__inv_2"
NAND3 = "sky130_fd_sc_hd__nand3_1"
A21OI = "sky130_fd_sc_hd__a21oi_1"
XOR2 = "sky130_fd_sc_hd__xor2_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"

# each line's cell, with the input and side state of the arc it switches by
ARCS = {NAND3: ("C", "A&B"), A21OI: ("A1", "A2&!B1"), XOR2: ("A", "!B"), NAND2: ("B", "A")}
CELLS = (NAND3, A21OI, XOR2)
SLEW = 0.2e-9


FUNCTIONS = {INV: ("Y", "(!A)"), NAND3: ("Y", "(!A) | (!B) | (!C)"), A21OI: ("Y", "(!A1&!B1) | (!A2&!B1)"), XOR2: ("X", "(A&!B) | (!A&B)"), NAND2: ("Y", "(!A) | (!B)")}
# near the weakest fitted arcs of these cells, so that the board's bound on its time constants stands
ARC_RS = {"rise": 8500.0, "fall": 4300.0}


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    """A made-up project whose records give each cell its pins, function, arcs and holding curves, so that no build is needed."""
    root = tmp_path_factory.mktemp("project")
    copy_signoff(root, list(FUNCTIONS))
    flat = ((20e-12, 20e-12), (20e-12, 20e-12))
    voltage = [round(-0.9 + 0.01 * k, 6) for k in range(361)]
    drivers, holders = [], []
    for cell, (output, function) in FUNCTIONS.items():
        pin, when = ARCS.get(cell, ("A", ""))
        inputs = [pin] + [name.lstrip("!") for name in when.split("&") if name]
        holding = {}
        for level, at, rail in (("low", 0.0, 800.0), ("high", 1.8, 2000.0)):
            current = [-(v - at) / (rail * (1 + abs(v - at) / 0.6)) for v in voltage]
            holding[level] = {"voltage": voltage, "states": [{"when": "made_up", "current": current, "rail_resistance": rail}]}
            holders.append({"key": f"{cell}/{output}_{level}_when_made_up/tt"})
        record = {"inputs": {name: {"rise_capacitance": 0.0041, "fall_capacitance": 0.0041} for name in inputs}, "outputs": {output: function}, "holding": {output: holding}, "failures": []}
        (root / "build/cells/tt").mkdir(parents=True, exist_ok=True)
        (root / f"build/cells/tt/{cell}.json").write_text(json.dumps(record))
        for edge, rs in ARC_RS.items():
            driver = Driver(cell, pin, output, when, edge, rs, 2e-15, (1e-11, 2e-9), (1e-16, 1e-11), flat, flat)
            key = f"{cell}/{pin}-{output}_{edge}" + (f"_when_{when}" if when else "") + "/tt"
            drivers.append(driver.to_record() | {"key": key, "admitted": True, "reason": ""})
    (root / "build/drivers").mkdir(parents=True)
    (root / "build/drivers/tt.json").write_text(json.dumps({"corner": {"name": "tt"}, "shape": drivers[0]["shape"], "drivers": drivers, "holders": holders}))
    (root / "build/wires").mkdir(parents=True)
    (root / "build/wires/met2.json").write_text(json.dumps({"pair": {"r_per_um": 0.8933, "c_per_um": 41.39e-18, "cm_per_um": 113.64e-18, "admitted": True}, "bus": {"admitted": False}}))
    return Parts("tt", INV, root)


def made_up_wires(second: float) -> BusWires:
    coupling = np.array([[0.0, 110e-18, second], [110e-18, 0.0, 110e-18], [second, 110e-18, 0.0]])
    return BusWires(np.full(3, 0.9), np.array([40e-18, 5e-18, 40e-18]), coupling)


def drive(parts, cell: str, edge: str, held: bool = False, crossing: float = 0.0) -> LineDrive:
    """The cell's line switching its output to `edge`, or held where that edge ends."""
    pin, when = ARCS[cell]
    (fitted,) = [entry for entry in parts.drivers if entry.key == f"{cell}/{pin}-{next(iter(parts.records[cell]['outputs']))}_{edge}_when_{when}/tt"]
    inputs = switching_inputs(parts, fitted.driver, edge)
    if held:
        inputs = tuple((name, after, after) for name, _, after in inputs)
    return LineDrive(cell, inputs, crossing)


def glitch_low(parts, name: str, crossing: float = 0.0) -> Request:
    """Line 0 rising, lines 1 and 2 held low."""
    return Request(name, (drive(parts, CELLS[0], "rise", crossing=crossing), drive(parts, CELLS[1], "fall", held=True), drive(parts, CELLS[2], "fall", held=True)))


@pytest.fixture(scope="module")
def board(parts):
    fixtures = [
        Fixture("second", made_up_wires(2e-18), 400.0, (4e-15, 5e-15, 6e-15), 1),
        Fixture("adjacent", made_up_wires(0.0), 400.0, (4e-15, 5e-15, 6e-15), 1),
    ]
    return HandoffBoard(parts, fixtures, {fixture.name: CELLS for fixture in fixtures}, blocks=4)


def test_the_deck_holds_each_line_s_cell_blocks_couplings_and_far_end_load(board):
    text = board.text
    assert text.splitlines()[0].startswith("* mextalk hand-off board")
    assert board.tags == {"second": "h0", "adjacent": "h1"}
    for tag in ("h0", "h1"):
        assert f".param dx_{tag}=100\n" in text
        for i, cell in enumerate(CELLS):
            (driver,) = [line for line in text.splitlines() if line.startswith(f"x_{tag}_driver_{i} ")]
            assert driver.endswith(f" {tag}_l{i}_0 {cell}")
            assert text.count(f"\nr_{tag}_l{i}_") == 4 and text.count(f"\nc_{tag}_l{i}_") == 4
            assert f"r_{tag}_l{i}_4 {tag}_l{i}_3 {tag}_l{i}_4 {{r_{tag}_{i} * dx_{tag}}}" in text
            assert f"r_{tag}_l{i}_5 " not in text
            assert f"\nc_{tag}_load_{i} {tag}_l{i}_4 0 {{cl_{tag}_{i}}}" in text
            assert f"cl_{tag}_{i}={(4 + i) * 1e-15:.12g}" in text
        for pair in ("0_1", "1_2"):
            assert text.count(f"\nc_{tag}_m{pair}_") == 4
        assert f"c_{tag}_m0_1_3 {tag}_l0_3 {tag}_l1_3 {{cm_{tag}_0_1 * dx_{tag}}}" in text

    # the second neighbours are coupled where the matrix couples them, and only there
    assert text.count("\nc_h0_m0_2_") == 4
    assert "c_h0_m0_2_2 h0_l0_2 h0_l2_2 {cm_h0_0_2 * dx_h0}" in text and "cm_h0_0_2=2e-18" in text
    assert "c_h1_m0_2_" not in text and "cm_h1_0_2" not in text


def test_a_request_of_an_unknown_fixture_or_with_the_wrong_line_count_fails(parts, board):
    fixtures = list(board.fixtures.values())
    good = glitch_low(parts, "second")
    for requests, message in (
        ([good, glitch_low(parts, "nokit")], "names the fixture 'nokit', which is not one of"),
        ([Request("second", good.lines[:2])], "drives 2 lines, but the fixture has 3"),
        ([Request("second", good.lines + good.lines[:1])], "drives 4 lines, but the fixture has 3"),
        ([good, Request("second", (drive(parts, NAND2, "rise"),) + good.lines[1:])], "one cell a line"),
    ):
        with pytest.raises(HandoffError, match=message):
            handoff.line_cells(fixtures, requests)
        with pytest.raises(HandoffError, match=message):
            handoff.simulate(parts, fixtures, requests, SLEW, ROOT / "build" / "unused")
    for request, message in (
        (glitch_low(parts, "nokit"), "not one of"),
        (Request("second", good.lines[:2]), "drives 2 lines"),
        (Request("second", (drive(parts, NAND2, "rise"),) + good.lines[1:]), f"driven by {NAND3} on this board, not {NAND2}"),
    ):
        with pytest.raises(HandoffError, match=message):
            board.run([request], SLEW)
    with pytest.raises(HandoffError, match="one request per fixture"):
        board.run([good, glitch_low(parts, "second", 1e-10)], SLEW)


def test_a_fixture_with_no_line_or_watching_a_line_it_lacks_is_refused():
    def fixture(count: int, watched: int = 0, receivers: float = 4e-15, coupling: np.ndarray | None = None) -> Fixture:
        matrix = np.zeros((count, count)) if coupling is None else coupling
        return Fixture("n", BusWires(np.full(count, 0.9), np.full(count, 5e-18), matrix), 700.0, (receivers,) * count, watched)

    handoff.check_fixture(fixture(8, 7))
    handoff.check_fixture(fixture(1))
    for made, message in (
        (Fixture("n", BusWires(np.zeros(0), np.zeros(0), np.zeros((0, 0))), 700.0, (), 0), "one line or more, not 0"),
        (fixture(3, 3), "watched line 3 is not one of its 3"),
        (fixture(3, -1), "watched line -1"),
        (fixture(3, "1"), "watched line 1 is not one of"),
        (fixture(3, receivers=0.0), "receiver capacitance must be above zero"),
        (fixture(3, receivers="4fF"), "receiver capacitance must be above zero"),
        (fixture(2, coupling=np.array([[0.0, 1e-16], [0.0, 0.0]])), "symmetric"),
        (fixture(2, coupling=np.array([[0.0, -1e-16], [-1e-16, 0.0]])), "zero or above"),
        (fixture(2, coupling=np.zeros((3, 3))), "a 2 by 2 coupling matrix"),
        (Fixture("n", BusWires(np.full(2, 0.9), np.array([5e-18, np.nan]), np.zeros((2, 2))), 700.0, (4e-15,) * 2, 0), "not finite"),
    ):
        with pytest.raises(HandoffError, match=message):
            handoff.check_fixture(made)


def test_a_drive_that_does_not_fit_its_cell_or_the_watched_line_is_refused(parts, board):
    vdd = parts.vdd
    good = glitch_low(parts, "second")
    aggressor, watched, far = good.lines
    switching = drive(parts, A21OI, "rise")
    over = LineDrive(NAND3, tuple((pin, before, vdd + 1e-6 if after == vdd else after) for pin, before, after in aggressor.inputs), 0.0)
    board.run([Request("second", (aggressor, switching, far), 0.5 * vdd, True)], SLEW)
    for request, message in (
        (Request("second", (over, watched, far)), "outside 0 to 1.8 V"),
        (Request("second", (LineDrive(NAND3, aggressor.inputs[1:], 0.0), watched, far)), "must set each input"),
        (Request("second", (LineDrive(NAND3, tuple((pin, 0.0, vdd) for pin, _, _ in aggressor.inputs), 0.0), watched, far)), "more than one input"),
        (Request("second", good.lines, 0.5 * vdd, True), "is held, so its request takes no crossing level"),
        (Request("second", (aggressor, switching, far)), "switches, so its request needs"),
        (Request("second", (aggressor, switching, far), 0.5 * vdd), "both a level and a sense"),
        (Request("second", (aggressor, switching, far), vdd, True), "outside 0 to 1.8 V"),
    ):
        with pytest.raises(HandoffError, match=message):
            board.run([request], SLEW)


@pytest.mark.parametrize("order", [1, -1])
def test_the_earliest_ramp_starts_at_the_lead_and_each_input_crosses_at_its_own_time(parts, board, order):
    early, late = -3e-10, 2e-10
    first, second = (early, late)[::order]
    lines = (drive(parts, NAND3, "rise", crossing=first), drive(parts, A21OI, "fall", held=True), drive(parts, XOR2, "fall", crossing=second))
    run = board.run([Request("second", lines)], SLEW)
    values = {name: float(value) for name, value in run.alters}
    origin = values["origin_h0"]
    ramp = SLEW / 0.6
    starts = {}
    for i, line in ((0, lines[0]), (2, lines[2])):
        pin, before, after = line.moving
        node = f"h0_l{i}_in_{pin.lower()}"
        assert (values[f"before_{node}"], values[f"after_{node}"]) == (before, after)
        assert values[f"end_{node}"] - values[f"start_{node}"] == pytest.approx(ramp, rel=1e-9)
        assert values[f"start_{node}"] + 0.5 * ramp - origin == pytest.approx(line.crossing, abs=1e-15)
        starts[i] = values[f"start_{node}"]
    assert min(starts.values()) == pytest.approx(handoff.LEAD, abs=1e-15)
    assert origin == pytest.approx(handoff.LEAD + 0.5 * ramp - early, abs=1e-15)
    for pin, level, _ in lines[1].inputs:
        node = f"h0_l1_in_{pin.lower()}"
        assert values[f"before_{node}"] == values[f"after_{node}"] == level

    # the stop time is the span after the later ramp, and the idle fixture is set quiet
    assert float(run.analysis.split()[2]) == pytest.approx(origin + late + 0.5 * ramp + board.span, rel=1e-9)
    assert values["active_h0"] == 1 and values["active_h1"] == 0
    assert all(values[f"before_{node}"] == values[f"after_{node}"] == 0.0 for _, _, node in board.inputs["h1"])


@pytest.mark.parametrize("order", [1, -1])
def test_the_span_comes_from_the_slowest_fixture_in_either_order(parts, order):
    fixtures = [Fixture(f"n{length:g}", made_up_wires(0.0), length, (4e-15,) * 3, 1) for length in (300.0, 700.0)][::order]
    made = HandoffBoard(parts, fixtures, {fixture.name: CELLS for fixture in fixtures}, blocks=2)
    bounds = {fixture.name: made.bound(fixture) for fixture in fixtures}
    assert bounds["n700"] > bounds["n300"]
    assert made.span == pytest.approx(handoff.SETTLE * bounds["n700"])
    assert made.step == pytest.approx(made.span / handoff.STEPS)


class FakeSession:
    def __init__(self, vectors):
        self.vectors = vectors
        self.deck = self.log_path = None

    def vector(self, name):
        return self.vectors[name]


def test_the_measure_takes_the_peak_and_the_last_crossing_from_the_caller_s_reference(parts, board):
    vdd = parts.vdd
    aggressor, watched, far = glitch_low(parts, "second").lines
    switching = drive(parts, A21OI, "rise", crossing=1e-10)
    run = board.run([glitch_low(parts, "second", 5e-11), Request("adjacent", (aggressor, switching, far), 0.5 * vdd, True)], SLEW)
    values = dict(run.alters)
    end = float(run.analysis.split()[2])
    time = np.linspace(0.0, end, 20001)
    origins = {tag: float(values[f"origin_{tag}"]) for tag in ("h0", "h1")}
    bump = 0.4 * np.exp(-(((time - origins["h0"] - 3e-10) / 5e-11) ** 2))
    # a rise that crosses half VDD three times, the last at 0.5 ns after the reference
    rise = vdd * np.clip((time - origins["h1"]) / 1e-9, 0.0, 1.0)
    rise += 0.3 * np.exp(-(((time - origins["h1"] - 4e-10) / 3e-11) ** 2)) * (time < origins["h1"] + 4e-10)
    vectors = {"time": time, "h0_l1_4": bump, "h1_l1_4": rise}
    found = board.measure(FakeSession(vectors), run)
    assert found["h0"]["peak"] == pytest.approx(0.4, rel=1e-3) and found["h0"]["t_peak"] == pytest.approx(3e-10, abs=1e-12)
    assert found["h0"]["crossing"] is None and abs(found["h0"]["quiet"]) < 1e-12
    assert np.count_nonzero(np.diff(np.sign(rise - 0.5 * vdd))) == 3
    assert found["h1"]["crossing"] == pytest.approx(5e-10, abs=1e-12)
    assert found["h1"]["final"] == pytest.approx(vdd)

    # a held line that has not come back, and a switching one that never reaches its rail, are errors
    vectors = {"time": time, "h0_l1_4": bump + 0.1 * (time > origins["h0"] + 1e-9), "h1_l1_4": 0.5 * rise}
    found = board.measure(FakeSession(vectors), run)
    assert "not back within" in found["h0"]["error"] and "peak" not in found["h0"]
    assert "not within" in found["h1"]["error"] and "crossing" not in found["h1"]

    # a run that stops short voids the whole run
    with pytest.raises(SimulationError, match="transient ended"):
        board.measure(FakeSession({"time": time[:-10], "h0_l1_4": bump[:-10], "h1_l1_4": rise[:-10]}), run)


def test_three_lines_in_ngspice_glitch_within_the_hand_divider_and_switch_to_the_rail(parts, tmp_path, monkeypatch):
    """Line 0 rises into lines 1 and 2 held low: the adjacent line 1 glitches up, and the far line 2 less.

    With every holder let go, line 1 would follow line 0 by the divider of its coupling over
    its capacitance, line 2 in series behind it; a holder only pulls back, so that divider
    bounds the glitch. Line 2 hangs on line 1 alone, so it follows it by cm / (cm + c) at most.
    """
    monkeypatch.setenv("MEXTALK_JOBS", "1")
    length = 700.0
    # the met2 bus of the CI run of 0048d7e: inner ground c and adjacent coupling per um
    coupling = np.array([[0.0, 113.64e-18, 0.0], [113.64e-18, 0.0, 113.64e-18], [0.0, 113.64e-18, 0.0]])
    wires = BusWires(np.full(3, 0.8933), np.full(3, 4.80e-18), coupling)
    c, cm = float(wires.ground[1]), float(wires.coupling[0][1])
    assert wires.coupling[0][2] == 0.0
    loads = (parts.cl,) * 3
    fixtures = [
        Fixture("near", wires, length, loads, 1),
        Fixture("far", wires, length, loads, 2),
        Fixture("switch", wires, length, loads, 1),
    ]
    rising = Request("switch", (drive(parts, CELLS[0], "fall", held=True), drive(parts, CELLS[1], "rise"), drive(parts, CELLS[2], "fall", held=True)), 0.5 * parts.vdd, True)
    requests = [glitch_low(parts, "near"), glitch_low(parts, "far"), rising, glitch_low(parts, "near", 3e-10)]
    near, far, switched, later = handoff.simulate(parts, fixtures, requests, SLEW, tmp_path, Cache(tmp_path / "cache"))
    for result in (near, far, switched, later):
        assert not isinstance(result, SimulationError), result

    series = cm * c / (cm + c)
    divider = parts.vdd * cm / (cm + c + series)
    assert abs(near["quiet"]) < 1e-3 and abs(far["quiet"]) < 1e-3
    assert 0.0 < near["peak"] < divider
    assert 0.0 < far["peak"] < near["peak"] * cm / (cm + c)
    assert near["t_peak"] > 0.0

    # the same state with its reference 0.3 ns earlier
    assert later["peak"] == pytest.approx(near["peak"], abs=1e-3)
    assert later["t_peak"] - near["t_peak"] == pytest.approx(3e-10, abs=1e-12)

    assert abs(switched["quiet"]) < 1e-3 and abs(switched["final"] - parts.vdd) < 1e-3
    assert switched["crossing"] > 0.0
    print(f"near {1e3 * near['peak']:.1f} mV at {1e12 * near['t_peak']:.1f} ps (divider {1e3 * divider:.0f} mV), far {1e3 * far['peak']:.1f} mV, switch crossing {1e12 * switched['crossing']:.1f} ps")
