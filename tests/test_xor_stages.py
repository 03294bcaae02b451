"""xor2_1's A-X_fall_when_B: one stage by its netlist, and stepped on its own table against ngspice."""

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mextalk.bench import BenchError, pushout, stagetables
from mextalk.bench.currents import CurrentBoard
from mextalk.bench.parts import Parts
from mextalk.bench.states import switching_inputs
from mextalk.cells.stages import classify
from mextalk.drivers.current import CurrentTable
from mextalk.liberty.reader import KitLiberty
from mextalk.spice.cache import Cache
from mextalk.spice.pool import Workers
from mextalk.spice.session import SimulationError
from mextalk.xtalk import pushout as model
from mextalk.xtalk import stepped
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import Lone
from tests.conftest import copy_signoff, in_worker

INV = "sky130_fd_sc_hd__inv_2"
XOR = "sky130_fd_sc_hd__xor2_1"
KEY = f"{XOR}/A-X_fall_when_B/tt"
VDD = 1.8
SLEW = 0.2e-9
LENGTH = 700.0
BLOCKS = 100

# met2's per-um values; the line runs alone, so neither path takes its coupling
MET2 = {"r_per_um": 0.8933, "c_per_um": 41.39e-18, "cm_per_um": 113.64e-18}

# The zero-volt source before the receiver reads its input current.
LINE_DECK = """* xor2_1 falling through A with B high, on 700 um of met2 in 100 right-L blocks into inv_2
{setup}
vpwr vpwr 0 1.8
v_a a 0 pwl(0 0 {start} 0 {end} 1.8)
x_driver a vpwr 0 0 vpwr vpwr v_0 sky130_fd_sc_hd__xor2_1
v_sense v_{blocks} receiver_in 0
x_receiver receiver_in 0 0 vpwr vpwr v_out sky130_fd_sc_hd__inv_2
{ladder}
.option reltol=1e-5 trtol=1
.tran {step} {stop} 0 {step}
.end
"""


def ladder(length: float, blocks: int = BLOCKS) -> str:
    r, c = MET2["r_per_um"] * length / blocks, MET2["c_per_um"] * length / blocks
    return "\n".join(f"r_{k} v_{k - 1} v_{k} {r:.12g}\nc_{k} v_{k} 0 {c:.12g}" for k in range(1, blocks + 1))


def line_run(run_dir: str, text: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The deck's time, the line's far end and the current into the receiver."""
    from mextalk.spice.session import Session

    deck = Path(run_dir) / "deck.sp"
    deck.write_text(text)
    with Session(run_dir) as session:
        session.source(deck)
        session.run()
        return tuple(np.array(session.vector(name)) for name in ("time", f"v_{BLOCKS}", "v_sense#branch"))


def xor_project(root: Path, receiver: float, capacitance_scale: float) -> Path:
    """What Parts reads for xor2_1 into inv_2: the configuration, no fitted driver, met2 and the two cells' records."""
    copy_signoff(root, [INV, XOR])
    listed = receiver / capacitance_scale
    records = {
        "build/drivers/tt.json": {"corner": {"name": "tt"}, "shape": "raised_cosine", "drivers": [], "holders": []},
        "build/wires/met2.json": {"pair": MET2 | {"admitted": True}, "bus": {"admitted": False}},
        f"build/cells/tt/{INV}.json": {"inputs": {"A": {"rise_capacitance": listed, "fall_capacitance": listed}}, "outputs": {"Y": "(!A)"}},
        f"build/cells/tt/{XOR}.json": {"inputs": {"A": {}, "B": {}}, "outputs": {"X": "(A&!B) | (!A&B)"}},
    }
    for name, record in records.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(json.dumps(record))
    return root


def test_xor2_1_a_falling_with_b_high_is_one_stage_and_its_stepped_delay_on_700_um_meets_ngspice(tmp_path, monkeypatch, kit, tt, kit_header):
    setup, netlist = kit.cell_setup(tt, [XOR, INV])
    verdict = classify(netlist.read_text(), KEY)
    assert not verdict.two_stage and verdict.internal == "a_35_297#", verdict

    # ngspice on the ladder, A crossing its threshold at the push-out's origin
    ramp = kit_header.ramp_length(SLEW, "rise")
    start = pushout.ORIGIN - kit_header.threshold("input", "rise") * ramp
    text = LINE_DECK.format(setup=setup, start=f"{start:.12g}", end=f"{start + ramp:.12g}", blocks=BLOCKS, ladder=ladder(LENGTH), step="0.5p", stop=f"{pushout.ORIGIN + 3e-9:.9g}")
    time, far, sensed = in_worker(line_run, str(tmp_path), text)
    assert abs(far[-1]) < model.SETTLED * VDD

    # The receiver's capacitance is the charge into its input over the run, over its swing; the
    # kit's Liberty gives its falling input's within 4 %.
    receiver = float(np.trapezoid(sensed, time) / (far[-1] - far[0]))
    listed = KitLiberty(kit.liberty(tt)).cell(INV).inputs["A"]["fall_capacitance"] * kit_header.capacitance_scale
    assert receiver == pytest.approx(listed, rel=0.1)

    monkeypatch.chdir(xor_project(tmp_path / "project", receiver, kit_header.capacitance_scale))
    parts = Parts("tt", INV)
    assert parts.cl == pytest.approx(receiver, rel=1e-9)
    threshold = VDD * (1.0 - parts.levels("fall").delay)
    theirs = stepped.last_crossing(time, far, threshold, False) - pushout.ORIGIN

    # the arc's table and its output capacitance after the edge
    inputs = switching_inputs(parts, SimpleNamespace(cell=XOR, related_pin="A", when="B"), "fall")
    assert sorted(inputs) == [("A", 0.0, VDD), ("B", VDD, VDD)]
    board = CurrentBoard(parts, XOR)
    assert board.ramp(SLEW, "rise") == (ramp, kit_header.threshold("input", "rise"))
    runs = [board.table_run(inputs, SLEW), board.capacitance_run(tuple((pin, after, after) for pin, _, after in inputs))]
    with Workers(board, 1, tmp_path / "run", Cache(tmp_path / "cache")) as workers:
        rows, capacitance = workers.run(runs)
    for result in (rows, capacitance):
        assert not isinstance(result, SimulationError), result
    table = CurrentTable(rows["start"], rows["step"], board.levels, rows["current"]).fine()

    # The reference Rs, the last row's chord to mid-swing, only scales Newton's steps.
    rs = 0.5 * VDD / abs(table.at(table.end, 0.5 * VDD)[0])
    victim = model.Tabled(table, capacitance["capacitance"], rs, VDD, 0.0)
    network = stepped.Network.of_lone(Lone(Wire(parts.wire.r, parts.wire.c, 0.0), LENGTH, victim.end(parts.cl), blocks=BLOCKS))

    def unsettled(times, nodes):
        final = nodes["victim"][-1]
        return None if abs(final) <= model.SETTLED * VDD else f"the receiver ends the stepped run at {final:.4g} V"

    stop = table.end + model.SETTLE * network.slowest()
    times, nodes = stepped.lengthened(network, [victim.terminal("victim_driver")], table.start, stop, unsettled, model.LENGTHENINGS)
    ours = stepped.last_crossing(times, nodes["victim"], threshold, False)
    error, bound = pushout.over(ours, theirs)
    assert error <= bound, f"ours {ours * 1e12:.2f} ps, ngspice {theirs * 1e12:.2f} ps, {error / bound:.3f} of the bound"

    # The arc's DC last-stage table is not built: the two-stage tables refuse a one-stage arc.
    fitted = SimpleNamespace(key=KEY, driver=SimpleNamespace(cell=XOR, edge="fall", slews=(SLEW,)))
    with pytest.raises(BenchError, match="not two-stage: with a_35_297# at 0"):
        stagetables.measure_two_stage(parts, [(fitted, SLEW)], tmp_path / "stages")
