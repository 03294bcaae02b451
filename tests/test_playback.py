"""A fitted driver played back in ngspice is the model it was fitted as."""

import numpy as np
import pytest

from mextalk.drivers import playback
from mextalk.drivers.fit import fit_driver
from mextalk.drivers.model import Levels
from mextalk.liberty.reader import KitLiberty
from tests.conftest import ROOT, in_worker, play

LIBRARY = ROOT / "lib" / "mextalk_tt.lib"
VDD = 1.8


@pytest.mark.parametrize("cell, edge", [("sky130_fd_sc_hd__inv_2", "fall"), ("sky130_fd_sc_hd__buf_8", "rise")])
def test_a_fit_point_played_back_within_one_percent(cell, edge, tmp_path):
    library = KitLiberty(LIBRARY)
    header = library.header
    arc = library.cell(cell).arcs[0]
    levels = Levels.from_header(header, edge)
    seconds, farads = header.time_scale, header.capacitance_scale
    slews = [value * seconds for value in arc.index_1]
    loads = [value * farads for value in arc.index_2]
    delays = np.asarray(arc.tables[f"cell_{edge}"]) * seconds
    transitions = np.asarray(arc.tables[f"{edge}_transition"]) * seconds
    driver = fit_driver(cell, arc.related_pin, arc.pin, "", edge, slews, loads, delays, transitions, levels)

    # a grid point in the middle of the table
    i, j = len(slews) // 2, len(loads) // 2
    time, output = in_worker(play, str(tmp_path), playback.deck(driver, slews[i], loads[j], VDD))
    delay, slew = playback.measured(time, output, driver, levels, VDD)
    assert delay == pytest.approx(delays[i, j], rel=0.01)
    assert slew == pytest.approx(transitions[i, j], rel=0.01)
