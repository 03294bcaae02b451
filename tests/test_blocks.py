"""The block-count study's own logic: its worst points, its moves over bound and the records it refuses."""

import json

import pytest

from mextalk import blocks
from mextalk.bench import BenchError

GLITCH_LIMIT = 25e-3
PUSHOUT_LIMITS = {"delay": 1.0, "difference": 1.0}


def glitch_point(number: int, err_mv: float) -> dict:
    return {"point": f"p{number}", "err_mv": err_mv}


@pytest.mark.parametrize("order", [1, -1])
def test_the_eight_worst_points_come_worst_first_in_either_order(order):
    points = [glitch_point(number, err_mv) for number, err_mv in enumerate([3.0, 38.9, 0.5, 12.0, 36.8, 7.0, 1.0, 35.2, 20.0, 2.0])][::order]
    picked = blocks.worst(points, blocks.glitch_score)
    assert [entry["err_mv"] for entry in picked] == [38.9, 36.8, 35.2, 20.0, 12.0, 7.0, 3.0, 2.0]


@pytest.mark.parametrize("order", [1, -1])
def test_a_push_out_point_ranks_by_the_larger_of_its_two_errors(order):
    figures = [(0.8, 6.19), (0.22, 5.90), (0.74, 1.93), (3.0, 0.1), (0.1, 0.2), (0.3, 0.1), (0.05, 0.04), (0.02, 0.01), (0.01, 0.001)]
    points = [{"point": f"p{number}", "err_over_bound": delay, "diff_err_over_bound": difference} for number, (delay, difference) in enumerate(figures)][::order]
    picked = blocks.worst(points, blocks.pushout_score)
    assert [entry["point"] for entry in picked] == ["p0", "p1", "p3", "p2", "p5", "p4", "p6", "p7"]


def test_a_score_that_is_no_number_is_refused():
    points = [glitch_point(number, 1.0) for number in range(8)] + [glitch_point(8, "n/a")]
    with pytest.raises(BenchError, match="p8 has no score"):
        blocks.worst(points, blocks.glitch_score)


@pytest.mark.parametrize("move, held", [(1.26e-3, False), (1.24e-3, True)])
def test_a_glitch_peak_may_move_by_a_twentieth_of_25_mv(move, held):
    reference = {"peak": -0.580, "t_peak": 1.39e-9}
    moves = blocks.glitch_moves(reference, {"peak": -0.580 + move, "t_peak": 1.391e-9}, GLITCH_LIMIT)
    assert moves["t_peak_ps"] == pytest.approx(1.0)
    assert blocks.holds(moves, ("peak",)) is held


@pytest.mark.parametrize("move, held", [(1.01e-12, False), (0.99e-12, True)])
def test_a_delay_may_move_by_a_twentieth_of_its_5_percent_bound(move, held):
    reference = {"delay": 400e-12, "pushout": 100e-12}
    moves = blocks.pushout_moves(reference, {"delay": 400e-12 + move, "pushout": 100e-12}, PUSHOUT_LIMITS)
    assert moves["pushout"] == 0.0
    assert blocks.holds(moves, ("delay", "pushout")) is held


@pytest.mark.parametrize("move, held", [(0.101e-12, False), (0.099e-12, True)])
def test_a_small_push_out_may_move_by_a_twentieth_of_2_ps(move, held):
    reference = {"delay": 1025e-12, "pushout": -19e-12}
    moves = blocks.pushout_moves(reference, {"delay": 1025e-12, "pushout": -19e-12 - move}, PUSHOUT_LIMITS)
    assert blocks.holds(moves, ("delay", "pushout")) is held


def test_the_fewest_blocks_that_held_are_chosen():
    rows = [{"blocks": 100, "holds": True}, {"blocks": 50, "holds": True}, {"blocks": 40, "holds": False}]
    assert blocks.chosen(rows) == 50
    assert blocks.chosen(rows[:1] + [{"blocks": 50, "holds": False}]) == 100


def record(tmp_path, data) -> object:
    path = tmp_path / "glitch.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_a_missing_record_is_refused(tmp_path):
    with pytest.raises(BenchError, match="glitch.json is missing"):
        blocks.read_record(tmp_path / "glitch.json", ("point", "err_mv"))


@pytest.mark.parametrize(
    "data, reason",
    [
        ('{"blocks": 100, "points": [', "is not a JSON record"),
        ({"blocks": 100, "points": [glitch_point(number, 1.0) for number in range(7)]}, "no list of at least 8 points"),
        ({"blocks": 100, "points": [glitch_point(number, 1.0) for number in range(8)] + [{"point": "p8"}]}, "point 9 gives no err_mv"),
        ({"blocks": 100, "points": [glitch_point(number, 1.0) for number in range(8)] + ["p8"]}, "point 9 gives no point, err_mv"),
        ({"blocks": "many", "points": [glitch_point(number, 1.0) for number in range(8)]}, "gives no block count"),
    ],
)
def test_a_garbled_record_is_refused(tmp_path, data, reason):
    with pytest.raises(BenchError, match=reason):
        blocks.read_record(record(tmp_path, data), ("point", "err_mv"))


def deck(blocks_in_ladder: int, receiver_node: int) -> str:
    lines = [f"r_s0_{line}_{k} s0_{line}_{k - 1} s0_{line}_{k} 1" for line in ("v", "a1") for k in range(1, blocks_in_ladder + 1)]
    return "\n".join(lines + [f"x_s0_victim_receiver s0_v_{receiver_node} 0 0 vpwr vpwr s0_v_out sky130_fd_sc_hd__inv_2"])


def test_a_deck_must_hold_the_blocks_asked_for_with_its_receivers_at_the_end():
    blocks.refuse_other_blocks(deck(50, 50), 50)
    with pytest.raises(BenchError, match="has 100 blocks, not 50"):
        blocks.refuse_other_blocks(deck(100, 50), 50)
    with pytest.raises(BenchError, match=r"node \[25\], not the last, 50"):
        blocks.refuse_other_blocks(deck(50, 25), 50)


def test_a_part_point_of_the_record_is_rebuilt_with_its_named_arcs(monkeypatch):
    from types import SimpleNamespace

    from mextalk.bench import pushout

    seen = []
    entry = {
        "victim": "sky130_fd_sc_hd__a21oi_1", "aggressor": "sky130_fd_sc_hd__mux2_1", "length_um": 700.0, "slew_ns": 0.2,
        "victim_edge": "fall", "aggressors": 1, "named": True,
        "victim_arc": "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2/tt", "aggressor_arc": "sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S/tt",
        "parts": ["p", "q"], "aggressor_holding": "h",
        "point": "a21oi_1/B1-Y_fall_when_A1&!A2 / 1 mux2_1/A0-X_rise_when_A1&!S / 700 um / 0.2 ns",
    }

    def resolve(parts, point):
        seen.append(point)
        return SimpleNamespace(parts=("p", "q"), holder=SimpleNamespace(key="h"))

    monkeypatch.setattr(pushout, "resolve", resolve)
    blocks.pushout_case(None, entry)
    assert seen[0].setting.victim_arc == "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2"
    assert seen[0].setting.aggressor_arc == "sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S"

    # without its arcs the point rebuilds as a combination point, which the record refuses
    with pytest.raises(BenchError, match="rebuilds as"):
        blocks.pushout_case(None, entry | {"named": False})
