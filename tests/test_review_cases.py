"""Cases from the second review of the plan, run in ngspice."""

from pathlib import Path

import numpy as np
import pytest

from mextalk.cells import measure
from mextalk.kit import Kit, corner
from mextalk.liberty.reader import KitLiberty
from mextalk.spice.deck import expand
from mextalk.spice.session import Session

ROOT = Path(__file__).resolve().parents[1]
VICTIM = "sky130_fd_sc_hd__inv_2"
AGGRESSOR = "sky130_fd_sc_hd__buf_8"
SLEW = 40e-12
STOP = 1.1e-9


def crossings(time, wave, level, start):
    """Every crossing of level after start, as (time, rising), interpolated on the run's points."""
    inside = time >= start
    t = time[inside]
    v = wave[inside] - level
    above = v > 0
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        at = t[k] + (t[k + 1] - t[k]) * v[k] / (v[k] - v[k + 1])
        found.append((float(at), bool(above[k + 1])))
    return found


@pytest.fixture(scope="module")
def recross(tmp_path_factory):
    """SR-1: the victim's receiver end with the four aggressors rising, then held quiet."""
    kit = Kit.from_environment()
    tt = corner("tt", ROOT)
    header = KitLiberty(kit.liberty(tt)).header
    ramp_factor = header.slew_derate / (header.threshold("slew_upper", "rise") - header.threshold("slew_lower", "rise"))
    text = expand(
        "review_recross.sp",
        models=kit.models,
        process=tt.process,
        netlist=kit.subcircuits([VICTIM, AGGRESSOR]),
        temp=f"{tt.temp:g}",
        vdd=f"{tt.vdd:g}",
        slew=f"{SLEW:g}",
        ramp_factor=f"{ramp_factor:.9g}",
    )
    run_dir = tmp_path_factory.mktemp("review_recross")
    deck = run_dir / "review_recross.sp"
    deck.write_text(text)

    levels = {
        "input": header.threshold("input", "rise") * tt.vdd,
        "victim": header.threshold("output", "fall") * tt.vdd,
        "aggressor": header.threshold("output", "rise") * tt.vdd,
    }
    cases = {}
    with Session(run_dir / "run") as session:
        session.source(deck)
        for name, swing in (("switching", 1), ("quiet", 0)):
            session.alter("aggressor_swing", swing)
            session.run()
            time = session.vector("time")
            assert abs(time[-1] - STOP) < 1e-3 * STOP
            t_input = measure.crossing(time, session.vector("vin"), levels["input"], 0.0, STOP, rising=True)
            victim = session.vector("v20")
            aggressor_far = crossings(time, session.vector("a1_20"), levels["aggressor"], t_input)
            lift = aggressor_far[0][0] if aggressor_far else STOP
            cases[name] = {
                "t_input": t_input,
                "victim": crossings(time, victim, levels["victim"], t_input),
                "aggressor_far": aggressor_far,
                "peak": float(victim[time >= t_input].max()),
                "dip": float(victim[(time >= t_input) & (time <= lift)].min()),
            }

    def delays(name):
        return [(at - cases[name]["t_input"]) * 1e12 for at, _ in cases[name]["victim"]]

    print()
    for name in cases:
        senses = " ".join("rise" if rising else "fall" for _, rising in cases[name]["victim"])
        print(f"{name}: victim 50 % crossings at {', '.join(f'{d:.1f}' for d in delays(name))} ps after the input ({senses}); receiver-end peak {cases[name]['peak']:.3f} V")
    far = [(at - cases['switching']['t_input']) * 1e12 for at, _ in cases["switching"]["aggressor_far"]]
    print(f"switching: aggressor receiver end crosses 50 % at {', '.join(f'{d:.1f}' for d in far)} ps after the input; victim receiver end no lower than {cases['switching']['dip']:.3f} V before that")
    print(f"push-out by first crossing {delays('switching')[0] - delays('quiet')[0]:.1f} ps, by last crossing {delays('switching')[-1] - delays('quiet')[-1]:.1f} ps")
    return cases, levels


def test_victim_crosses_once_with_aggressors_rising(recross):
    cases, _ = recross
    victim = cases["switching"]["victim"]
    assert len(victim) == 1
    assert not victim[0][1]


def test_quiet_victim_crosses_after_the_aggressors_switch(recross):
    cases, levels = recross
    quiet = cases["quiet"]["victim"]
    assert len(quiet) == 1 and not quiet[0][1]
    first_aggressor = cases["switching"]["aggressor_far"][0]
    assert first_aggressor[1]
    assert first_aggressor[0] < quiet[0][0]

    # the switching victim never reaches its 50 % level before the aggressors reach theirs
    assert cases["switching"]["dip"] > levels["victim"]


def test_first_and_last_crossing_give_one_pushout(recross):
    cases, _ = recross
    by_first = cases["switching"]["victim"][0][0] - cases["quiet"]["victim"][0][0]
    by_last = cases["switching"]["victim"][-1][0] - cases["quiet"]["victim"][-1][0]
    assert by_first == by_last
    assert by_last > 100e-12
