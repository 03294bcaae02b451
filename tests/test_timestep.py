"""The cells board's transient tolerances against a run with a step ceiling far below the edge."""

import pytest

from mextalk.cells import board, measure
from mextalk.kit import Kit, corner
from mextalk.liberty.reader import KitLiberty
from mextalk.spice.deck import expand
from mextalk.spice.session import Session
from tests.conftest import CASES, ROOT, in_worker

# the fastest corner of the kit's grid for inv_2, where a coarse step shows first
SLEW = 50e-12
LOAD = 0.5e-15
FINE_STEP = 0.25e-12


def edges(run_dir: str) -> dict:
    kit = Kit.from_environment()
    tt = corner("tt", ROOT)
    header = KitLiberty(kit.liberty(tt)).header
    ramp = SLEW / (header.threshold("slew_upper", "rise") - header.threshold("slew_lower", "rise"))
    text = expand(
        CASES / "spice" / "timestep.sp", models=kit.models, process=tt.process,
        netlist=kit.subcircuits(["sky130_fd_sc_hd__inv_2"]), temp=f"{tt.temp:g}", vdd=f"{tt.vdd:g}",
        reltol=f"{board.RELTOL:g}", trtol=f"{board.TRTOL:g}", ramp=f"{ramp:g}", load=f"{LOAD:g}", step=f"{board.STEP:g}",
    )
    deck = f"{run_dir}/timestep.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    found = {}
    with Session(run_dir) as session:
        session.source(deck)
        for name, analysis in (("board", None), ("fine", f"tran {FINE_STEP:g} 3n 0 {FINE_STEP:g}")):
            session.run(analysis)
            time, vin, vout = session.vector("time"), session.vector("in"), session.vector("out")
            found[name] = {
                "fall": measure.edge(time, vin, vout, 0.5e-9, 2e-9, tt.vdd, True, False, header),
                "rise": measure.edge(time, vin, vout, 2e-9, 3e-9, tt.vdd, False, True, header),
                "points": len(time),
            }
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return in_worker(edges, str(tmp_path_factory.mktemp("timestep")))


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_board_tolerances_match_a_fine_step(runs, edge):
    delay, slew = runs["board"][edge]
    fine_delay, fine_slew = runs["fine"][edge]
    assert delay == pytest.approx(fine_delay, rel=0.01, abs=0.1e-12)
    assert slew == pytest.approx(fine_slew, rel=0.01, abs=0.1e-12)


def test_fine_run_really_is_finer(runs):
    assert runs["fine"]["points"] > 10 * runs["board"]["points"]
