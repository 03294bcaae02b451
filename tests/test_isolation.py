"""The isolation study's own logic: its picked points, its moves over bound and the records it refuses."""

import json

import pytest

from mextalk import isolation
from mextalk.bench import BenchError

LIMITS = {"delay": 1.0, "difference": 1.0}
NAMED = "buf_8 fall / 4 nand3_1 rise / 700 um / 0.2 ns"


def point(label: str, delay: float, difference: float) -> dict:
    return {"point": label, "err_over_bound": delay, "diff_err_over_bound": difference}


@pytest.mark.parametrize("order", [1, -1])
def test_the_named_point_comes_first_then_each_ranking_in_turn_in_either_order(order):
    points = [
        point("p0", 0.80, 6.19),
        point("p1", 0.74, 1.93),
        point("p2", 0.18, 5.90),
        point("p3", 0.44, 3.48),
        point(NAMED, 0.10, 1.01),
        point("p5", 0.34, 0.23),
    ][::order]
    picked = isolation.picked(points, (NAMED,), 4)
    # p0 leads both rankings, so the push-out ranking gives its next, p2
    assert [entry["point"] for entry in picked] == [NAMED, "p0", "p2", "p1"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_delay_error_is_taken_before_the_worst_push_out_error(order):
    points = [point("p0", 0.30, 0.50), point("p1", 0.31, 0.20), point("p2", 0.10, 0.90)][::order]
    assert [entry["point"] for entry in isolation.picked(points, (), 2)] == ["p1", "p2"]


def test_a_named_point_missing_from_the_record_is_refused():
    with pytest.raises(BenchError, match="no point buf_8 fall"):
        isolation.picked([point("p0", 0.1, 0.1)] * 4, (NAMED,), 4)


def test_a_score_that_is_no_number_is_refused():
    with pytest.raises(BenchError, match="p1 has no err_over_bound"):
        isolation.picked([point("p0", 0.1, 0.1), point("p1", "n/a", 0.1)], (), 2)
    with pytest.raises(BenchError, match="p1 has diff_err_over_bound nan"):
        isolation.picked([point("p0", 0.1, 0.1), point("p1", 0.2, float("nan"))], (), 2)


@pytest.mark.parametrize("move, held", [(0.2745e-12, False), (0.2735e-12, True)])
def test_a_delay_may_move_by_a_fiftieth_of_its_5_percent_bound(move, held):
    # 274 ps: the bound is 13.7 ps, and a fiftieth of it 0.274 ps; the quiet delay's bound is the larger
    deck = {"delay": 274e-12, "quiet": 290e-12, "pushout": -16e-12}
    alone = {"delay": 274e-12 + move, "quiet": 290e-12 + move, "pushout": -16e-12}
    moves = isolation.moves(deck, alone, LIMITS)
    assert moves["pushout"] == 0.0
    assert moves["quiet"] < moves["delay"]
    assert isolation.holds(moves) is held


@pytest.mark.parametrize("move, held", [(0.0401e-12, False), (0.0399e-12, True)])
def test_a_small_push_out_may_move_by_a_fiftieth_of_2_ps(move, held):
    deck = {"delay": 274e-12, "quiet": 257.48e-12, "pushout": 16.52e-12}
    alone = {"delay": 274e-12, "quiet": 257.48e-12 - move, "pushout": 16.52e-12 + move}
    assert isolation.holds(isolation.moves(deck, alone, LIMITS)) is held


def test_the_moves_are_the_same_in_either_direction():
    deck = {"delay": 396.68e-12, "quiet": 351.41e-12, "pushout": 45.27e-12}
    alone = {"delay": 396.70e-12, "quiet": 351.42e-12, "pushout": 45.28e-12}
    there, back = isolation.moves(deck, alone, LIMITS), isolation.moves(alone, deck, LIMITS)
    assert there == pytest.approx(back, rel=1e-3)


def record(tmp_path, data) -> object:
    path = tmp_path / "pushout.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def full_point(number: int) -> dict:
    return {field: number for field in isolation.FIELDS} | {"point": f"p{number}"}


def test_a_missing_record_is_refused(tmp_path):
    with pytest.raises(BenchError, match="pushout.json is missing"):
        isolation.read_record(tmp_path / "pushout.json")


@pytest.mark.parametrize(
    "data, reason",
    [
        ('{"blocks": 100, "points": [', "is not a JSON record"),
        ({"blocks": 100, "receiver": "inv", "rejected": [], "points": [full_point(number) for number in range(3)]}, "no list of at least 4 points"),
        ({"blocks": 100, "receiver": "inv", "rejected": [], "points": [full_point(number) for number in range(4)] + [{"point": "p4"}]}, "point 5 gives no victim"),
        ({"blocks": 100, "receiver": "inv", "rejected": [{"point": "p9", "reason": "ngspice"}], "points": [full_point(number) for number in range(4)]}, "lists rejected points"),
        ({"blocks": 100, "receiver": "inv", "points": [full_point(number) for number in range(4)]}, "lists rejected points or none"),
        ({"blocks": "many", "receiver": "inv", "rejected": [], "points": [full_point(number) for number in range(4)]}, "gives no block count"),
    ],
)
def test_a_garbled_record_is_refused(tmp_path, data, reason):
    with pytest.raises(BenchError, match=reason):
        isolation.read_record(record(tmp_path, data))


def test_a_whole_record_is_read(tmp_path):
    data = {"blocks": 100, "receiver": "inv", "rejected": [], "points": [full_point(number) for number in range(4)]}
    assert isolation.read_record(record(tmp_path, data))["points"][3]["point"] == "p3"


def test_runs_group_by_length_edge_and_count():
    class Case:
        def __init__(self, length, edge, count):
            self.point = type("Point", (), {"setting": type("Setting", (), {"length": length})(), "victim_edge": edge, "aggressors": count})()

    cases = [Case(700.0, "fall", 4), Case(150.0, "fall", 4), Case(700.0, "fall", 4), Case(700.0, "rise", 4)]
    found = isolation.groups(cases)
    assert [len(found[key]) for key in [(700.0, "fall", 4), (150.0, "fall", 4), (700.0, "rise", 4)]] == [2, 1, 1]


def test_ceilings_are_read_per_length_in_picoseconds():
    assert isolation.read_ceilings("150:0.85,700:4.8") == pytest.approx({150.0: 0.85e-12, 700.0: 4.8e-12})


@pytest.mark.parametrize("text", ["150=0.85", "150:0.85,700", "700:0", "700:fast"])
def test_garbled_ceilings_are_refused(text):
    with pytest.raises(BenchError, match="ceilings"):
        isolation.read_ceilings(text)
