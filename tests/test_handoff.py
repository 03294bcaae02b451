"""The hand-off's case reader, bus matrix, skew scan, margin and pin table."""

from __future__ import annotations

import functools
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mextalk.handoff import HandoffError
from mextalk.handoff import case as case_module
from mextalk.handoff import pins, stage, table
from mextalk.xtalk.lines import Lines, Matrices
from mextalk.xtalk.pair import End, Source
from mextalk.xtalk.waveform import crossing, peak

CASE = Path("tests/cases/buses/sram_din.toml")
VDD = 1.8
LENGTH = 700.0
CL = 4.77e-15

# Fitted drivers of the drivers record of the CI run of cb9fe80, their sources read at a 0.2 ns
# input slew into a 700 um line's effective capacitance: buf_8 A-X fall and nand3_1 A-Y fall
# when B&C, both raised cosines.
BUF_8 = (End(178.83, 13.965e-15, CL), Source(VDD, 0.0, 131.08e-12, 102.28e-12, "raised_cosine"))
NAND3_1 = (End(4261.4, 1.4121e-15, CL), Source(VDD, 0.0, -671.87e-12, 2315.28e-12, "raised_cosine"))

# A victim held high through 1.2 kohm between them, on the bus's met2 figures per um
HOLDER = End(1200.0, 1.41e-15, CL)
R, OUTER, INNER, COUPLING = 0.8933, 41.39e-18, 4.80e-18, 113.64e-18


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "bus.toml"
    path.write_text(text)
    return path


BIT = '[[bit]]\npin = "din0[{k}]"\ncell = "sky130_fd_sc_hd__nand2_1"\ninput = "B"\nwhen = "A"\n'
HEAD = 'macro = "sky130_sram_1kbyte_1rw1r_32x256_8"\nlayer = "met2"\nlength_um = 700\nslew_ns = 0.2\n'


def test_the_committed_case_reads_in_track_order():
    case = case_module.read_case(CASE)
    assert case.name == "sram_din"
    assert case.pins == [f"din0[{k}]" for k in range(8)]
    assert case.length == 700.0 and case.slew == 0.2e-9
    assert case.bits[0].arc("Y", "rise", "tt") == "sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B/tt"
    cells = [bit.cell for bit in case.bits]
    assert any(a != b for a, b in zip(cells, cells[1:]))


@pytest.mark.parametrize("text, message", [
    ("this is not toml [", "can't be read"),
    (HEAD.replace("length_um = 700", "length_um = -1") + "".join(BIT.format(k=k) for k in range(5)), "above zero"),
    (HEAD + "colour = 1\n" + "".join(BIT.format(k=k) for k in range(5)), "unknown keys"),
    (HEAD + "".join(BIT.format(k=k) for k in range(4)), "5 bits or more"),
    (HEAD + "".join(BIT.format(k=k % 4) for k in range(5)), "more than one track"),
    (HEAD + "".join(BIT.format(k=k) for k in range(4)) + '[[bit]]\npin = "din0[4]"\ncell = "sky130_fd_sc_hd__nand2_1"\n', "must give pin, cell and input"),
])
def test_a_garbled_case_is_refused(tmp_path, text, message):
    with pytest.raises(HandoffError, match=message):
        case_module.read_case(write(tmp_path, text))


def test_a_missing_case_is_refused(tmp_path):
    with pytest.raises(HandoffError, match="missing"):
        case_module.read_case(tmp_path / "none.toml")


def checked(case, **changes):
    pins_known = {pin: {} for pin in case.pins}
    outputs = {bit.cell: "Y" for bit in case.bits}
    drivers = {bit.arc("Y", edge, "tt"): {} for bit in case.bits for edge in ("rise", "fall")}
    arguments = {"macro_pins": pins_known, "drivers": drivers, "outputs": outputs, "layer": "met2", "corner": "tt"} | changes
    case_module.check_case(case, **arguments)


def test_a_pin_missing_from_the_macro_or_an_unknown_arc_or_layer_is_refused(tmp_path):
    case = case_module.read_case(write(tmp_path, HEAD + "".join(BIT.format(k=k) for k in range(5))))
    checked(case)
    with pytest.raises(HandoffError, match=r"has no input pin din0\[4\]"):
        checked(case, macro_pins={f"din0[{k}]": {} for k in range(4)})
    with pytest.raises(HandoffError, match="has no arc"):
        checked(case, drivers={})
    with pytest.raises(HandoffError, match="extracted met3"):
        checked(case, layer="met3")
    with pytest.raises(HandoffError, match="no cells record"):
        checked(case, outputs={})


def test_a_case_with_a_missing_pin_writes_nothing(tmp_path, monkeypatch):
    # the stage checks the case against the records before it makes its folder
    text = CASE.read_text().replace("din0[7]", "din0[99]")
    path = tmp_path / "sram_din.toml"
    path.write_text(text)
    receiver = {"macro": "sky130_sram_1kbyte_1rw1r_32x256_8", "pins": {f"din0[{k}]": {} for k in range(8)}}
    monkeypatch.setattr(stage, "receiver_record", lambda root, corner, macro: receiver)
    monkeypatch.setattr(stage.wires_stage, "read", lambda root: {"layer": "met2", "bus": {}})
    monkeypatch.setattr(stage.kit_module, "corner", lambda name, root: __import__("types").SimpleNamespace(name="tt", vdd=VDD, temp=25.0))

    bits = case_module.read_case(CASE).bits

    class Parts:
        def __init__(self, *arguments):
            from types import SimpleNamespace

            self.records = {bit.cell: {"outputs": {"Y": "!(A&B)"}} for bit in bits}
            self.drivers = [SimpleNamespace(key=bit.arc("Y", edge, "tt")) for bit in bits for edge in ("rise", "fall")]

    monkeypatch.setattr(stage, "Parts", Parts)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(HandoffError, match=r"has no input pin din0\[99\]"):
        stage.build(path, "tt", tmp_path)
    assert not (tmp_path / "build").exists()


MATRIX = {
    "r_per_um": {f"w{k}": 0.9 for k in range(5)},
    "c_per_um": {"w0": 40e-18, "w1": 5e-18, "w2": 6e-18, "w3": 7e-18, "w4": 41e-18},
    "cm_per_um": {"w0:w1": 110e-18, "w1:w2": 112e-18, "w2:w3": 114e-18, "w3:w4": 116e-18, "w1:w3": 9e-18},
}


def test_the_bus_takes_each_bit_s_wire_and_inner_couplings_take_the_inner_mean():
    wires = case_module.bus_wires(MATRIX, 8)
    assert list(wires.ground) == [40e-18, 5e-18, 6e-18, 6e-18, 6e-18, 6e-18, 7e-18, 41e-18]
    assert wires.coupling[0, 1] == 110e-18 and wires.coupling[1, 2] == 112e-18
    # two inner bits: the mean of w1:w2 and w2:w3, and at two tracks w1:w3
    assert wires.coupling[3, 4] == pytest.approx(113e-18)
    assert wires.coupling[2, 4] == 9e-18 and wires.coupling[3, 5] == 9e-18
    # a coupling the extractor gives none of reads zero, and none reaches three tracks
    assert wires.coupling[0, 2] == 0.0 and wires.coupling[0, 3] == 0.0
    assert wires.coupling[5, 6] == 114e-18 and wires.coupling[6, 7] == 116e-18
    assert np.array_equal(wires.coupling, wires.coupling.T)


def test_a_narrow_bus_or_a_garbled_matrix_is_refused():
    with pytest.raises(HandoffError, match="narrower"):
        case_module.bus_wires(MATRIX, 4)
    with pytest.raises(HandoffError, match="can't be read"):
        case_module.bus_wires({"r_per_um": {}}, 6)
    with pytest.raises(HandoffError, match="below zero"):
        case_module.bus_wires(MATRIX | {"cm_per_um": {"w0:w1": -1e-18}}, 6)


def test_a_pin_is_solved_with_every_line_of_the_bus_on_its_two_sides():
    bus = SimpleNamespace(count=8)
    assert pins.sides(bus, 3) == ([0, 1, 2], [4, 5, 6, 7])
    assert pins.sides(bus, 0) == ([], [1, 2, 3, 4, 5, 6, 7])
    assert pins.sides(bus, 7) == ([0, 1, 2, 3, 4, 5, 6], [])
    # a run of the pin's five-line neighbourhood alone is refused
    states = [SimpleNamespace(index=index) for index in range(1, 6)]
    with pytest.raises(HandoffError, match="the bus's 8 lines in order"):
        pins.step_states(bus, 3, states, pins.glitch_settled)


# the skew scan of design review R2-2

def three_lines(left, right) -> dict[str, pins.GroupResponse]:
    """The victim's receiver with each side's neighbour switching alone, on three lines."""
    coupling = np.array([[0.0, COUPLING, 0.0], [COUPLING, 0.0, COUPLING], [0.0, COUPLING, 0.0]])
    lines = Lines(Matrices.from_grounds([R] * 3, [OUTER, INNER, OUTER], coupling), LENGTH, [left[0], HOLDER, right[0]])
    held = Source.held(VDD)
    found = {}
    for side, sources in (("left", [left[1], held, held]), ("right", [held, held, right[1]])):
        wave = lines.response("receiver1", sources)
        own = lines.response("receiver0" if side == "left" else "receiver2", sources)
        found[side] = pins.GroupResponse(wave, lines.response("driver1", sources), peak(wave)[1], crossing(own, VDD / 2, False))
    return found


@functools.cache
def fine_worst(order: str) -> tuple[float, float]:
    """The worst skew by brute force: 201 skews over the same range, five to each grid step, each summed on 10,000 samples."""
    left, right = (BUF_8, NAND3_1) if order == "buf_8 left" else (NAND3_1, BUF_8)
    found = three_lines(left, right)
    grid = pins.skew_grid(found["left"], found["right"])
    fine = np.linspace(grid[0], grid[-1], 201)
    peaks = pins.summed_peaks(found["left"].wave, found["right"].wave, fine, -1.0, samples=10000)
    return float(fine[int(np.argmax(peaks))]), float(grid[1] - grid[0])


@pytest.mark.parametrize("order", ["buf_8 left", "nand3_1 left"])
def test_the_skew_scan_finds_the_fine_scan_s_worst_skew_in_both_orders(order):
    left, right = (BUF_8, NAND3_1) if order == "buf_8 left" else (NAND3_1, BUF_8)
    found = three_lines(left, right)
    grid = pins.skew_grid(found["left"], found["right"])
    index, peaks = pins.worst_skew(found["left"].wave, found["right"].wave, grid, -1.0)
    worst, step = fine_worst(order)
    assert abs(grid[index] - worst) <= step
    # the two orders mirror each other: buf_8 late on one side is nand3_1 early on the other
    other, _ = fine_worst("nand3_1 left" if order == "buf_8 left" else "buf_8 left")
    assert worst == pytest.approx(-other, abs=2 * step)


# Design review R2-2 found the worst skew past plus and minus the larger 50 % delay for these
# neighbours. On our three lines, with the delays taken at the neighbours' own receivers, the
# worst lies near 846 ps and the larger delay is 937 ps, so the plain range would have held it.
# Listed as miss:handoff:r2_2_plain_range.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: R2-2's shortfall does not show on our three lines")
def test_the_plain_range_of_the_larger_delay_stops_short_of_the_worst_skew():
    found = three_lines(BUF_8, NAND3_1)
    delay = max(found["left"].delay, found["right"].delay)
    worst, _ = fine_worst("buf_8 left")
    assert abs(worst) > delay


def test_a_grid_that_stops_short_of_the_worst_skew_is_rejected_and_one_step_wider_is_not():
    found = three_lines(BUF_8, NAND3_1)
    worst, _ = fine_worst("buf_8 left")
    left, right = found["left"].wave, found["right"].wave
    with pytest.raises(pins.RejectedCase, match="end of its grid"):
        pins.worst_skew(left, right, np.linspace(-0.9 * abs(worst), 0.9 * abs(worst), pins.SCAN_STEPS), -1.0)
    index, _ = pins.worst_skew(left, right, np.linspace(-1.2 * abs(worst), 1.2 * abs(worst), pins.SCAN_STEPS), -1.0)
    assert 0 < index < pins.SCAN_STEPS - 1


def test_a_scan_grid_of_the_wrong_length_or_shape_fails():
    found = three_lines(BUF_8, NAND3_1)
    left, right = found["left"].wave, found["right"].wave
    for grid in (np.linspace(-1e-10, 1e-10, 40), np.linspace(-1e-10, 1e-10, 42)):
        with pytest.raises(HandoffError, match="41 steps"):
            pins.worst_skew(left, right, grid, -1.0)
    with pytest.raises(HandoffError, match="symmetric"):
        pins.worst_skew(left, right, np.linspace(-1e-10, 2e-10, 41), -1.0)
    with pytest.raises(HandoffError, match="sense"):
        pins.worst_skew(left, right, np.linspace(-1e-10, 1e-10, 41), 0.5)


# the margin of design review SR-4

def test_the_margin_is_the_lesser_side_and_a_held_high_pin_counts_from_vdd():
    # the review's case: a receiver that leaves its rail at 1.0 V, a 0.9 V glitch on a pin held at 1
    assert pins.margin(0.8, 1.0, 1.8, 0.1, 0.9) == pytest.approx(-0.1)
    # each side the lesser in turn
    assert pins.margin(0.8, 0.9, 1.8, 0.5, 0.1) == pytest.approx(0.3)
    assert pins.margin(0.8, 0.9, 1.8, 0.1, 0.5) == pytest.approx(0.4)
    # just past zero on the low side
    assert pins.margin(0.8, 0.9, 1.8, 0.8001, 0.0) == pytest.approx(-0.0001)


@pytest.mark.parametrize("arguments, message", [
    ((0.8, 0.9, 1.8, -0.1, 0.1), "never below zero"),
    ((0.8, 1.9, 1.8, 0.1, 0.1), "between the rails"),
    ((float("nan"), 0.9, 1.8, 0.1, 0.1), "finite"),
])
def test_a_garbled_margin_fails(arguments, message):
    with pytest.raises(HandoffError, match=message):
        pins.margin(*arguments)


# the pin table and its left-out columns (design review TL-4)

def figures(low=0.3, high=0.4) -> dict:
    glitch = lambda size: {"glitch": size, "skew": 20e-12, "t_peak": 300e-12}
    push = lambda value: {"pushout": value, "thesis_pushout": 2 * value}
    return {"glitch_low": glitch(low), "glitch_high": glitch(high), "pushout_rise": push(100e-12), "pushout_fall": push(150e-12), "rejected": []}


def test_a_row_takes_the_larger_glitch_s_time_and_blanks_what_needs_a_left_out_driver():
    case = case_module.read_case(CASE)
    outputs = {bit.cell: "Y" for bit in case.bits}
    needs = stage.column_parts(case, outputs, "tt", 3)
    assert len(needs["glitch_low_mv"]) == 8
    left_out = {case.bits[5].arc("Y", "fall", "tt"): "left out by the glitch bench"}
    row = stage.row_of("din0[3]", figures(), {"low_v": 0.84, "high_v": 0.92}, VDD, needs, left_out)
    values = row["values"]
    assert values["glitch_low_mv"] == pytest.approx(300.0)
    # the high glitch and push-out rise need bit 5's falling arc
    assert values["glitch_high_mv"] is None and values["pushout_rise_ps"] is None and values["margin_mv"] is None
    assert values["pushout_fall_ps"] == pytest.approx(150.0)
    assert set(row["left_out"]) >= {"glitch_high_mv", "pushout_rise_ps", "margin_mv", "t_peak_ps", "pushout_n4_ps"}
    # every line of the bus is solved with the pin, so bit 0, three tracks away, blanks the same
    # columns, and its rising arc those of the other edge
    row = stage.row_of("din0[3]", figures(), {"low_v": 0.84, "high_v": 0.92}, VDD, needs, {case.bits[0].arc("Y", "fall", "tt"): "x"})
    assert set(row["left_out"]) == {"glitch_high_mv", "skew_high_ps", "pushout_rise_ps", "margin_mv", "t_peak_ps", "pushout_n4_ps"}
    row = stage.row_of("din0[3]", figures(), {"low_v": 0.84, "high_v": 0.92}, VDD, needs, {case.bits[0].arc("Y", "rise", "tt"): "x"})
    assert set(row["left_out"]) == {"glitch_low_mv", "skew_low_ps", "pushout_fall_ps", "margin_mv", "t_peak_ps", "pushout_n4_ps"}


@pytest.mark.parametrize("low, high, expected", [(0.3, 0.5, 500e-12), (0.5, 0.3, 300e-12)])
def test_t_peak_follows_the_larger_glitch_in_both_orders(low, high, expected):
    found = figures(low, high)
    found["glitch_high"]["t_peak"] = 500e-12
    found["glitch_low"]["t_peak"] = 300e-12
    needs = {column: [] for column in stage.COLUMNS}
    row = stage.row_of("p", found, {"low_v": 0.84, "high_v": 0.92}, VDD, needs, {})
    assert row["values"]["t_peak_ps"] == pytest.approx(1e12 * expected)
    assert row["values"]["margin_mv"] == pytest.approx(1e3 * min(0.84 - low, VDD - 0.92 - high))


def record_of(rows: list[dict]) -> dict:
    bits = [{"pin": row["pin"], "cell": "sky130_fd_sc_hd__nand2_1", "input": "B", "when": "A"} for row in rows]
    return {
        "generator": "mextalk handoff tests/cases/buses/x.toml --corner tt", "case": "tests/cases/buses/x.toml", "macro": "m",
        "corner": {"name": "tt", "vdd": VDD, "temp": 25}, "length_um": 700.0, "slew_s": 0.2e-9,
        "bus_admitted": False, "bus_reason": "the field solve disagrees", "bits": bits, "pins": rows,
    }


def test_the_tables_name_the_blank_columns_and_refuse_an_empty_record():
    needs = {column: [] for column in stage.COLUMNS} | {"pushout_fall_ps": ["cell/B-Y_rise_when_A/tt"]}
    row = stage.row_of("din0[0]", figures(), {"low_v": 0.84, "high_v": 0.92}, VDD, needs, {"cell/B-Y_rise_when_A/tt": "left out"})
    row["figures"] = figures()
    record = record_of([row])
    text = table.csv_text(record)
    lines = text.splitlines()
    assert lines[0].startswith("# generated by mextalk handoff")
    header = lines[1].split(",")
    values = dict(zip(header, lines[2].split(",")))
    assert values["pushout_fall_ps"] == "" and values["glitch_low_mv"] == "300.0"
    assert "cell/B-Y_rise_when_A/tt (pushout_fall_ps" in values["left_out"]
    markdown = table.markdown_text(record)
    assert "| left out |" in markdown and "not for release" in markdown
    with pytest.raises(HandoffError, match="no pin"):
        table.csv_text(record_of([]))
