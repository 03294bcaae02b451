"""The hand-off bench's comparison of the pin table with ngspice, on made-up records."""

from __future__ import annotations

import pytest

from mextalk.bench import handoff
from mextalk.handoff.pins import margin
from mextalk.spice.session import SimulationError

VDD = 1.8
LOW, HIGH = 0.84, 0.92


def pin_entry(name: str, low: float, high: float, rise: float, left_out: dict | None = None) -> dict:
    state = [{"bit": 0, "crossing_s": 0.0, "inputs": [["A", 0.0, 1.8]]}]
    figures = {
        "glitch_low": {"glitch": low, "t_peak": 300e-12, "skew": 10e-12, "states": state},
        "glitch_high": {"glitch": high, "t_peak": 320e-12, "skew": -10e-12, "states": state},
        "pushout_rise": {"pushout": rise, "switching": 900e-12 + rise, "switching_states": state, "quiet_states": state},
        "rejected": [],
    }
    values = {"margin_mv": 1e3 * margin(LOW, HIGH, VDD, low, high)}
    return {"pin": name, "figures": figures, "values": values, "left_out": left_out or {}, "thresholds": {"low_v": LOW, "high_v": HIGH}}


def record(*pins: dict) -> dict:
    bits = [{"pin": pin["pin"], "cell": "sky130_fd_sc_hd__nand2_1"} for pin in pins]
    return {"corner": {"name": "tt", "vdd": VDD}, "delay_share": {"rise": 0.5, "fall": 0.5}, "bits": bits, "pins": list(pins)}


# nand2_1 switching by B with A high
NAND2 = {"rise": (("A", VDD, VDD), ("B", VDD, 0.0)), "fall": (("A", VDD, VDD), ("B", 0.0, VDD))}


def requests(data: dict) -> list:
    return handoff.requests(data, [NAND2] * len(data["bits"]))


def simulated(low: float, high: float, switching: float, quiet: float) -> list:
    return [{"peak": low, "t_peak": 310e-12}, {"peak": high, "t_peak": 330e-12}, {"peak": 0.0, "crossing": switching}, {"peak": 0.0, "crossing": quiet}]


def test_a_held_high_pin_s_margin_is_held_to_the_level_ngspice_reaches():
    # a 0.9 V glitch on a pin held at 1.8 V reaches 0.9 V, 20 mV under a 0.92 V threshold
    data = record(pin_entry("p", 0.1, 0.9, 100e-12))
    named = requests(data)
    rows, rejected = handoff.compare(data, named, simulated(0.1, -0.9, 1000e-12, 900e-12))
    assert not rejected
    assert rows[0]["margin"]["ngspice_mv"] == pytest.approx(-20.0)
    assert rows[0]["margin"]["err_mv"] == pytest.approx(0.0, abs=1e-9)
    # a table whose high side added the glitch would take the low side, 740 mV, and stand 760 mV off
    data["pins"][0]["values"]["margin_mv"] = 1e3 * min(LOW - 0.1, VDD - HIGH + 0.9)
    rows, _ = handoff.compare(data, named, simulated(0.1, -0.9, 1000e-12, 900e-12))
    assert rows[0]["margin"]["err_mv"] == pytest.approx(760.0)


def test_the_pushout_is_the_difference_of_two_runs_over_its_bound():
    data = record(pin_entry("p", 0.1, 0.2, 100e-12))
    named = requests(data)
    assert [name for _, name, _ in named] == ["glitch_low", "glitch_high", "pushout_rise_switching", "pushout_rise_quiet"]
    # 104 ps against 100 ps: 4 ps over a bound of 5.2 ps
    rows, _ = handoff.compare(data, named, simulated(0.1, -0.2, 1004e-12, 900e-12))
    assert rows[0]["pushout_rise"]["err_over_bound"] == pytest.approx(4.0 / 5.2)
    # a small push-out takes the 2 ps floor
    data = record(pin_entry("p", 0.1, 0.2, 10e-12))
    rows, _ = handoff.compare(data, requests(data), simulated(0.1, -0.2, 913e-12, 900e-12))
    assert rows[0]["pushout_rise"]["err_over_bound"] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(0.010, 0.030), (0.030, 0.010)])
def test_the_worst_pin_counts_in_both_orders_and_a_left_out_pin_does_not(first, second):
    data = record(pin_entry("a", 0.1, 0.2, 100e-12), pin_entry("b", 0.1, 0.2, 100e-12), pin_entry("c", 0.1, 0.2, 100e-12, {"glitch_low_mv": ["x"]}))
    named = requests(data)
    results = simulated(0.1 + first, -0.2, 1000e-12, 900e-12) + simulated(0.1 + second, -0.2, 1000e-12, 900e-12) + simulated(0.5, -0.2, 1000e-12, 900e-12)
    rows, rejected = handoff.compare(data, named, results)
    figures = dict(handoff.figures_of(rows, rejected))
    assert figures["glitch_err_mv"] == pytest.approx(30.0)
    assert figures["rejected_cases"] == 0.0


@pytest.mark.parametrize("first, second", [(305e-12, 340e-12), (340e-12, 305e-12)])
def test_the_worst_t_peak_counts_in_both_orders(first, second):
    data = record(pin_entry("a", 0.1, 0.2, 100e-12), pin_entry("b", 0.1, 0.2, 100e-12))
    results = simulated(0.1, -0.2, 1000e-12, 900e-12) + simulated(0.1, -0.2, 1000e-12, 900e-12)
    results[0]["t_peak"], results[4]["t_peak"] = first, second
    rows, rejected = handoff.compare(data, requests(data), results)
    # the model's low glitch peaks at 300 ps, and the high ones agree within 10 ps
    assert dict(handoff.figures_of(rows, rejected))["t_peak_err_ps"] == pytest.approx(40.0)


def test_a_failed_run_or_a_missing_crossing_is_rejected_and_no_admitted_pin_gives_no_figure():
    data = record(pin_entry("p", 0.1, 0.2, 100e-12))
    named = requests(data)
    results = simulated(0.1, -0.2, 1000e-12, 900e-12)
    results[0] = SimulationError("no convergence")
    results[3] = {"peak": 0.0, "crossing": None}
    rows, rejected = handoff.compare(data, named, results)
    assert {entry["run"] for entry in rejected} == {"glitch_low", "pushout_rise"}
    figures = dict(handoff.figures_of(rows, rejected))
    assert figures["rejected_cases"] == 2.0
    data = record(pin_entry("p", 0.1, 0.2, 100e-12, {"glitch_low_mv": ["x"]}))
    rows, rejected = handoff.compare(data, requests(data), simulated(0.1, -0.2, 1000e-12, 900e-12))
    assert set(dict(handoff.figures_of(rows, rejected))) == {"rejected_cases"}


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_a_glitch_runs_the_whole_bus_with_the_left_side_at_zero_and_the_right_at_the_table_s_skew(skew):
    pins = [pin_entry(name, 0.1, 0.2, 100e-12) for name in ("a", "b", "c", "d")]
    pins[1]["figures"]["glitch_low"]["skew"] = skew
    named = requests(record(*pins))
    (glitch,) = [request for pin, name, request in named if (pin, name) == ("b", "glitch_low")]
    assert len(glitch.lines) == 4 and glitch.level is None
    # the pin held low where its rising edge starts, every other bit rising
    assert glitch.lines[1].inputs == (("A", VDD, VDD), ("B", VDD, VDD)) and glitch.lines[1].moving is None
    assert [line.inputs for k, line in enumerate(glitch.lines) if k != 1] == [NAND2["rise"]] * 3
    assert [line.crossing for line in glitch.lines] == [0.0, 0.0, skew, skew]


def test_a_pushout_runs_the_whole_bus_against_the_pin_and_then_held_where_that_edge_starts():
    named = requests(record(*(pin_entry(name, 0.1, 0.2, 100e-12) for name in ("a", "b", "c"))))
    found = {name: request for pin, name, request in named if pin == "c"}
    switching, quiet = found["pushout_rise_switching"], found["pushout_rise_quiet"]
    assert switching.level == pytest.approx(0.9) and switching.rising and quiet.rising
    assert [line.inputs for line in switching.lines] == [NAND2["fall"], NAND2["fall"], NAND2["rise"]]
    # held high: each input where the falling edge starts
    assert [line.inputs for line in quiet.lines] == [(("A", VDD, VDD), ("B", 0.0, 0.0))] * 2 + [NAND2["rise"]]
    assert all(line.crossing == 0.0 for line in switching.lines + quiet.lines)


def test_inputs_that_miss_a_bit_or_pins_out_of_the_bits_order_fail():
    data = record(pin_entry("a", 0.1, 0.2, 100e-12), pin_entry("b", 0.1, 0.2, 100e-12))
    with pytest.raises(handoff.BenchError, match="2 bits need as many inputs, not 1"):
        handoff.requests(data, [NAND2])
    data["pins"].reverse()
    with pytest.raises(handoff.BenchError, match="same order"):
        requests(data)


def test_a_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(handoff.BenchError, match="missing"):
        handoff.read_record(root=tmp_path)
    folder = tmp_path / "build/handoff/sram_din"
    folder.mkdir(parents=True)
    (folder / "sram_din.json").write_text("{")
    with pytest.raises(handoff.BenchError, match="not a JSON record"):
        handoff.read_record(root=tmp_path)
    (folder / "sram_din.json").write_text('{"pins": []}')
    with pytest.raises(handoff.BenchError, match="no pin"):
        handoff.read_record(root=tmp_path)
