"""The study's choice of source shape and chord, and its figures per part."""

import json

import pytest

from mextalk import study
from mextalk.bench import BenchError
from mextalk.report import ReportError, write_study

LIMITS = {"kit": 25.0, "unseen": 1.0}


def drivers(shape_figures: dict[str, float], kit: float = 12.0, unseen: float = 0.4) -> dict:
    return {name: {"kit_median_err_pct": kit, "unseen_err_over_bound": unseen, "shape_err_pct": value} for name, value in shape_figures.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_shape_figure_and_the_closer_chord_win_in_either_order(order):
    shapes = dict(list({"ramp": 13.0, "raised_cosine": 11.7}.items())[::order])
    holders = dict(list({"peak": {"receiver_mv": 13.3}, "charge": {"receiver_mv": -1.7}}.items())[::order])
    assert study.choose(drivers(shapes), holders, LIMITS) == ("raised_cosine", "charge")


def test_a_shape_past_the_kit_or_unseen_limit_is_not_chosen():
    found = drivers({"ramp": 13.0, "raised_cosine": 11.7})
    found["raised_cosine"]["unseen_err_over_bound"] = 1.001
    assert study.choose(found, {"peak": {"receiver_mv": 1.0}}, LIMITS)[0] == "ramp"
    found["ramp"]["kit_median_err_pct"] = 25.01
    with pytest.raises(BenchError, match="no source shape"):
        study.choose(found, {"peak": {"receiver_mv": 1.0}}, LIMITS)


@pytest.mark.parametrize("order", [1, -1])
def test_each_part_takes_its_worst_and_median_and_a_miss_leaves_it_out(order):
    rows = [
        {"parts": ["a", "h"], "linear_err_mv": 25.01, "drivers_admitted": True},
        {"parts": ["b", "h"], "linear_err_mv": 10.0, "drivers_admitted": True},
        {"parts": ["b", "k"], "linear_err_mv": 24.0, "drivers_admitted": True},
    ][::order]
    found = study.glitch_figures(rows, [], 25.0)
    assert found["parts"]["h"] == {"worst_mv": 25.01, "median_mv": pytest.approx(17.505), "points": 2}
    assert found["left_out"] == ["a", "h"]
    assert found["peak_err_mv"] == 24.0 and found["worst_mv"] == 25.01


def test_the_report_needs_the_study_record(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        write_study("tt", tmp_path)
    (tmp_path / "build/study/tt").mkdir(parents=True)
    (tmp_path / "build/study/tt/study.json").write_text(json.dumps({"generator": "mextalk study --corner tt"}))
    with pytest.raises(ReportError, match="no 'drivers'"):
        write_study("tt", tmp_path)
