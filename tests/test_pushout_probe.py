"""The push-out probe's own logic: its list, the held node it compares with, the share of a miss and the forced deck."""

import numpy as np
import pytest

from mextalk import pushout_probe
from mextalk.bench import BenchError
from tests.conftest import in_worker, play

MUX = "sky130_fd_sc_hd__mux2_1"
A21 = "sky130_fd_sc_hd__a21oi_1"


def point_list(length: float, slew: float) -> str:
    return f"""receiver = "sky130_fd_sc_hd__inv_2"
victim_edges = ["fall"]
aggressor_counts = [2]
settings = [{{victim = "{MUX}", aggressor = "{A21}", length_um = {length}, slew_ns = {slew}}}]
"""


@pytest.fixture
def fixed(tmp_path):
    path = tmp_path / "pushout.toml"
    path.write_text(point_list(700, 0.2))
    return path


def test_the_probe_list_shares_no_length_and_no_slew_with_the_fixed_list():
    probes = pushout_probe.read_probes()
    assert len(probes.points) == 16
    lengths = {setting.length for setting in probes.fixtures}
    assert lengths == {400.0, 1000.0}


@pytest.mark.parametrize("length, slew, shared", [(700, 0.1, "700 um"), (400, 0.2, "0.2 ns")])
def test_a_probe_list_sharing_a_length_or_a_slew_is_refused(tmp_path, fixed, length, slew, shared):
    path = tmp_path / "probe.toml"
    path.write_text(point_list(length, slew))
    with pytest.raises(BenchError, match=f"shares {shared}"):
        pushout_probe.read_probes(path, fixed)
    path.write_text(point_list(400, 0.1))
    assert len(pushout_probe.read_probes(path, fixed).points) == 1


def held_run():
    # the node rises over 100 ps; with the output held at 1.8 V it rises 30 mV higher
    held_times = np.linspace(-50e-12, 250e-12, 301)
    rising = 1.8 * np.clip(held_times / 100e-12, 0.0, 1.0)
    return [0.0, 1.8], held_times, np.stack([rising, rising + 0.03])


def test_the_held_node_is_read_at_the_outputs_own_level():
    levels, held_times, held = held_run()
    times = np.array([-100e-12, 0.0, 50e-12, 100e-12, 900e-12])
    outputs = np.array([1.8, 1.8, 0.9, 0.0, 0.6])
    found = pushout_probe.held_wave(times, outputs, held_times, levels, held)
    # before and after the held run the node keeps its end values
    assert found == pytest.approx([0.03, 0.03, 0.915, 1.8, 1.81], abs=1e-9)


def test_an_output_beyond_the_held_levels_is_refused():
    levels, held_times, held = held_run()
    with pytest.raises(BenchError, match="beyond the held levels"):
        pushout_probe.held_wave([0.0, 1e-12], [0.5, 1.85], held_times, levels, held)


def test_a_held_run_of_the_wrong_shape_is_refused():
    levels, held_times, held = held_run()
    with pytest.raises(BenchError, match="can't hold"):
        pushout_probe.held_wave([0.0], [0.5], held_times, [0.0, 0.9, 1.8], held)


@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_departure_keeps_its_sign_in_either_order(order):
    times = np.arange(5) * 1e-12
    free = np.array([0.0, 0.1, -0.25, 0.2, 0.0])[::order]
    away, when = pushout_probe.departure(times, free, np.zeros(5))
    assert away == pytest.approx(-0.25)
    assert when == pytest.approx(2e-12)


def test_a_free_node_of_another_length_is_refused():
    with pytest.raises(BenchError, match="3 samples against 4 times"):
        pushout_probe.departure(np.arange(4) * 1e-12, np.zeros(3), np.zeros(3))


def test_share_of_a_miss_in_both_orders():
    # the model late, the replay moves ngspice most of the way to it
    assert pushout_probe.explained(421.1e-12, 396.7e-12, 415.0e-12) == pytest.approx(18.3 / 24.4)
    # the model early, the replay moves ngspice most of the way to it
    assert pushout_probe.explained(372.3e-12, 396.7e-12, 378.4e-12) == pytest.approx(18.3 / 24.4)
    # a replay that moves away from the model
    assert pushout_probe.explained(372.3e-12, 396.7e-12, 400.0e-12) == pytest.approx(-3.3 / 24.4)


@pytest.mark.parametrize("miss, shared", [(1.99e-12, False), (2.01e-12, True)])
def test_no_share_of_a_miss_under_the_2_ps_floor(miss, shared):
    found = pushout_probe.explained(178.4e-12 + miss, 178.4e-12, 172.7e-12)
    assert (found is not None) is shared


@pytest.mark.parametrize("move, held", [(0.0005e-12, True), (0.445e-12, True), (0.447e-12, False)])
def test_the_echo_may_move_a_figure_by_a_twentieth_of_its_bound(move, held):
    # 178.4 ps: the bound is 8.92 ps, and a twentieth of it 0.446 ps
    free = {"delay": 178.4e-12, "quiet": 181.0e-12, "pushout": -2.6e-12}
    echo = {"delay": 178.4e-12 - move, "quiet": 181.0e-12 - move, "pushout": -2.6e-12}
    if held:
        pushout_probe.refuse_echo("p", free, echo)
    else:
        with pytest.raises(BenchError, match="the delay moves by 0.050"):
            pushout_probe.refuse_echo("p", free, echo)


DECK = [
    "x_s0_victim s0_v_in_a0 s0_v_in_a1 s0_v_in_s 0 0 vpwr vpwr s0_v_0 sky130_fd_sc_hd__mux2_1",
    "x_s0_victim_receiver s0_v_100 0 0 vpwr vpwr s0_v_out sky130_fd_sc_hd__inv_2",
]


def test_only_the_named_instance_takes_the_split_cell():
    found = pushout_probe.split_instances(DECK, ["x_s0_victim"], MUX, "s0_victim_internal", "mux_split")
    assert found == [
        "x_s0_victim s0_v_in_a0 s0_v_in_a1 s0_v_in_s 0 0 vpwr vpwr s0_v_0 s0_victim_internal mux_split",
        DECK[1],
    ]


@pytest.mark.parametrize("names, cell", [(["x_s0_aggressor_1"], MUX), (["x_s0_victim"], A21)])
def test_a_missing_instance_or_another_cell_is_refused(names, cell):
    with pytest.raises(BenchError, match="no single instance"):
        pushout_probe.split_instances(DECK, names, cell, "node", "split")


def test_a_source_needs_rising_times():
    with pytest.raises(BenchError, match="rising times"):
        pushout_probe.pwl("v_x", "x", [0.0, 1e-12, 1e-12], [0.0, 0.5, 1.0])


def test_the_forcing_source_plays_its_waveform(tmp_path):
    times = np.concatenate([[0.0], 1e-9 + np.sort(np.random.default_rng(7).uniform(0.0, 2e-9, 97)), [3.5e-9]])
    wave = 0.9 + 0.8 * np.tanh((times - 2e-9) / 0.3e-9) + 0.01 * np.sin(times / 37e-12)
    deck = "\n".join(["* forcing source", pushout_probe.pwl("v_forced", "out", times, wave), "r_load out 0 1k", ".tran 1p 3.5n", ".end"])
    found_times, found = in_worker(play, str(tmp_path), deck)
    assert np.interp(times, found_times, found) == pytest.approx(wave, abs=1e-6)
