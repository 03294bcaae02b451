"""The glitch probe's own logic: its forcing table, the share of a miss, the fit and its list."""

import numpy as np
import pytest

from mextalk import probe
from mextalk.bench import BenchError
from mextalk.bench.pairs import Point

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"


def point_list(lengths: str, slews: str) -> str:
    return f"""receiver = "{INV}"
pairs = [["{BUF}", "{INV}"]]
aggressor_edges = ["rise", "fall"]
victim_holds = ["low"]
lengths_um = [{lengths}]
slews_ns = [{slews}]
"""


@pytest.fixture
def fixed(tmp_path):
    path = tmp_path / "glitch.toml"
    path.write_text(point_list("150, 700", "0.04, 0.7"))
    return path


def test_forcing_table_gives_the_waveform_as_its_source():
    times = np.linspace(-20e-12, 400e-12, 177)
    wave = 1.8 / (1.0 + np.exp(-(times - 120e-12) / 25e-12)) + 0.05 * np.sin(times / 30e-12)
    levels = np.linspace(-1.35, 3.15, 31)
    table = probe.forcing_table(times, wave, -10e-12, 1e-12, 300e-12, levels)

    # at the rows, and at the voltages the driver end may take
    rows = -10e-12 + 1e-12 * np.arange(len(table.current))
    for time in rows[::7]:
        for voltage in (-1.2, -0.01, 0.4, 0.9, 1.81, 3.0):
            current, _ = table.at(time, voltage)
            assert voltage + probe.FORCING_OHM * current == pytest.approx(np.interp(time, times, wave), abs=1e-6)
    assert table.end >= 300e-12


def test_forcing_table_holds_its_last_value_past_the_waveform():
    table = probe.forcing_table([0.0, 1e-10], [0.0, 1.8], 0.0, 1e-12, 2e-10, [0.0, 1.8], resistance=10.0)
    current, slope = table.at(1.5e-10, 0.3)
    assert 0.3 + 10.0 * current == pytest.approx(1.8, abs=1e-6)
    assert slope == pytest.approx(-0.1)


def test_share_of_a_miss_in_both_orders():
    # the model above ngspice, forcing brings it most of the way down
    assert probe.removed_share(297.4e-3, 279.0e-3, 275.9e-3) == pytest.approx(18.4 / 21.5)
    # the model below ngspice, forcing brings it most of the way up
    assert probe.removed_share(275.9e-3, 294.3e-3, 297.4e-3) == pytest.approx(18.4 / 21.5)
    # forcing that overshoots, and forcing that moves the wrong way
    assert probe.removed_share(-282.5e-3, -250.0e-3, -257.2e-3) == pytest.approx(32.5 / 25.3)
    assert probe.removed_share(-282.5e-3, -290.0e-3, -257.2e-3) == pytest.approx(-7.5 / 25.3)


def test_no_share_of_a_miss_under_the_floor():
    assert probe.removed_share(0.2500, 0.2400, 0.2495) is None
    assert probe.removed_share(0.2500, 0.2400, 0.2400, floor=0.02) is None


def test_meeting_capacitance_finds_the_root():
    assert probe.meeting_capacitance(lambda capacitance: 3e12 * (capacitance - 20e-15), 10e-15) == pytest.approx(20e-15, abs=1e-19)


def test_meeting_capacitance_gives_none_where_the_peak_does_not_move():
    assert probe.meeting_capacitance(lambda capacitance: 5e-3, 10e-15) is None


def test_across_lengths_takes_the_other_length():
    points = [Point(BUF, INV, "fall", "low", length, slew) for length in (100.0, 300.0) for slew in (0.5e-9, 0.9e-9)]
    fitted = [20e-15, 28e-15, 19e-15, None]
    assert probe.across_lengths(points, fitted) == [19e-15, None, 20e-15, 28e-15]


def test_probe_list_is_read(tmp_path, fixed):
    path = tmp_path / "probe.toml"
    path.write_text(point_list("100, 300", "0.5, 0.9"))
    settings = probe.read_probes(path, fixed)
    assert len(settings.points) == 8
    assert {point.length for point in settings.points} == {100.0, 300.0}


def test_missing_probe_list_fails(tmp_path, fixed):
    with pytest.raises(BenchError, match="missing"):
        probe.read_probes(tmp_path / "nowhere.toml", fixed)


def test_garbled_probe_list_fails(tmp_path, fixed):
    path = tmp_path / "probe.toml"
    path.write_text('receiver = "sky130_fd_sc_hd__inv_2"\npairs = [[')
    with pytest.raises(BenchError, match="can't be read"):
        probe.read_probes(path, fixed)


def test_probe_list_without_slews_fails(tmp_path, fixed):
    path = tmp_path / "probe.toml"
    path.write_text(point_list("100", "0.5").replace("slews_ns = [0.5]\n", ""))
    with pytest.raises(BenchError, match="slews_ns"):
        probe.read_probes(path, fixed)


@pytest.mark.parametrize("lengths, slews, shared", [("100, 700", "0.5", "700 um"), ("100", "0.5, 0.04", "0.04 ns")])
def test_probe_list_sharing_the_fixed_list_fails(tmp_path, fixed, lengths, slews, shared):
    path = tmp_path / "probe.toml"
    path.write_text(point_list(lengths, slews))
    with pytest.raises(BenchError, match=shared):
        probe.read_probes(path, fixed)


def test_committed_probe_list_shares_nothing_with_the_fixed_list():
    settings = probe.read_probes(probe.PROBES, probe.PROBES.parents[0] / "glitch.toml")
    assert len(settings.points) == 64
