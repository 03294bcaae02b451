"""The coverage report reads sign-off's report and fails on what it can't read."""

import json
import re
import shutil
from pathlib import Path

import pytest

from mextalk import cli
from mextalk.report import ReportError, _arc_rows, _pair_rows, _pushout_worst_rows, write_coverage, write_drivers, write_glitch, write_ladder, write_paths, write_pushout, write_underetch
from tests.conftest import ROOT, copy_signoff


def item(table, ngspice, name="sky130_fd_sc_hd__inv_2/tt/delay/A-Y/fall/between"):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": ngspice}


def test_error_is_table_less_ngspice_and_the_worst_of_several_runs():
    assert "| 10.00 | 9.00 | +1.00 | +11.11 |" in _arc_rows([item(10.0, [9.5, 9.0])])[0]
    assert "| 10.00 | 9.00 | +1.00 | +11.11 |" in _arc_rows([item(10.0, [9.0, 9.5])])[0]
    assert "| 10.00 | 11.00 | -1.00 | -9.09 |" in _arc_rows([item(10.0, 11.0, "x/tt/slew/A-Y/rise")])[0]


def test_item_with_an_unreadable_name_fails():
    with pytest.raises(ReportError, match="cannot read the arcs item"):
        _arc_rows([item(1.0, 1.0, "sky130_fd_sc_hd__inv_2/delay")])


def project_copy(tmp_path, report):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "build/signoff/mextalk").mkdir(parents=True)
    if report is not None:
        (tmp_path / "build/signoff/mextalk/report.json").write_text(json.dumps(report))
    return tmp_path


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="is missing"):
        write_coverage("tt", project_copy(tmp_path, None))


def test_report_without_an_arcs_check_fails(tmp_path):
    report = {"version": "x", "verdict": "PASS", "figures": {}, "checks": {"reference": {}, "liberty": {}}}
    with pytest.raises(ReportError, match="has no arcs check"):
        write_coverage("tt", project_copy(tmp_path, report))


def test_drivers_report_without_its_spec_rows_fails(tmp_path):
    report = {"version": "x", "verdict": "PASS", "figures": {}, "checks": {"spec": {"items": [{"name": "ladder_peak", "status": "pass", "text": "1"}]}}}
    root = project_copy(tmp_path, report)
    for path, record in (("build/drivers/tt.json", {"unseen_bound": {"pct": 5, "ps": 2}, "drivers": []}), ("build/wires/met2.json", {})):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(json.dumps(record))
    with pytest.raises(ReportError, match="no spec row for drivers_, wires_"):
        write_drivers("tt", root)


def test_drivers_report_without_the_drivers_record_fails(tmp_path):
    report = {"version": "x", "verdict": "PASS", "figures": {}, "checks": {"spec": {"items": []}}}
    with pytest.raises(ReportError, match="build/drivers/tt.json is missing"):
        write_drivers("tt", project_copy(tmp_path, report))


LADDER_REPORT = {
    "version": "x",
    "verdict": "SIGNOFF PASS",
    "figures": {},
    "checks": {
        "spec": {"items": [{"name": "ladder_peak", "status": "pass", "text": "0.09 (at most 2) at tt"}]},
        "faults": {"items": [{"name": "differential_sign", "status": "pass", "text": "caught by spec:ladder_rejected"}]},
    },
}


def ladder_record(root):
    run = {"case": "inv_2 rise / buf_8 held low / 1500 um", "kind": "glitch", "admitted": True, "model": 0.2160, "ngspice": 0.2161, "err_pct": 0.05, "model_fine": 0.2117, "ngspice_fine": 0.2122, "fine_err_pct": 0.2}
    record = {"blocks": [20, 200], "slew": 1e-10, "receiver_capacitance": 4.1e-15, "runs": [run], "rejected": []}
    path = root / "build/signoff/mextalk/spec/ladder/tt/ladder.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))


def test_ladder_report_gives_each_run_in_millivolts_and_the_speed(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, LADDER_REPORT)
    ladder_record(root)
    speed = {"repeats": 5, "blocks": 20, "median_ratio": 34.0, "runs": [{"case": "inv_2 rise / buf_8 held low / 1500 um", "kind": "glitch", "closed_form_s": 0.002, "ngspice_s": 0.068, "ratio": 34.0}]}
    (root / "build/bench/speed").mkdir(parents=True)
    (root / "build/bench/speed/tt.json").write_text(json.dumps(speed))
    text = write_ladder("tt", root).read_text()
    assert "| inv_2 rise / buf_8 held low / 1500 um | peak (mV) | 216.000 | 216.100 | 0.050 | 211.700 | 212.200 | 0.200 |  |" in text
    assert "| differential_sign | caught by spec:ladder_rejected | pass |" in text
    assert "| inv_2 rise / buf_8 held low / 1500 um | glitch | 2.00 | 68.00 | 34.0 |" in text


def test_ladder_report_without_the_speed_record_fails(tmp_path):
    root = project_copy(tmp_path, LADDER_REPORT)
    ladder_record(root)
    with pytest.raises(ReportError, match="speed/tt.json is missing"):
        write_ladder("tt", root)


GLITCH_REPORT = {
    "version": "x",
    "verdict": "SIGNOFF PASS",
    "figures": {},
    "checks": {"spec": {"items": [{"name": "glitch_peak", "status": "pass", "text": "19.1 (at most 25) at tt"}, {"name": "glitch_rejected", "status": "pass", "text": "0 (at most 0) at tt"}]}},
}


def glitch_point(aggressor="inv_2", victim="buf_8", edge="rise", holds="low", slew=0.04, err=5.0, t_err=10.0, admitted=True):
    return {
        "point": f"{aggressor} {edge} / {victim} held {holds} / 700 um / {slew:g} ns",
        "aggressor": f"sky130_fd_sc_hd__{aggressor}", "victim": f"sky130_fd_sc_hd__{victim}", "aggressor_edge": edge, "victim_holds": holds,
        "length_um": 700.0, "slew_ns": slew, "named": False, "aggressor_arc": f"sky130_fd_sc_hd__{aggressor}/A-Y_{edge}/tt",
        "victim_holding": f"sky130_fd_sc_hd__{victim}/Y_{holds}_when_A/tt", "chord_ohm": 600.0, "iterations": 3,
        "model_peak_mv": 200.0 + err, "model_t_peak_ps": 100.0 + t_err, "model_driver_end_mv": 150.0,
        "linear_peak_mv": 200.0 + 2 * err, "linear_err_mv": 2 * err,
        "ngspice_peak_mv": 200.0, "ngspice_t_peak_ps": 100.0, "ngspice_driver_end_mv": 140.0,
        "err_mv": err, "t_peak_err_ps": t_err, "admitted": admitted,
    }


def glitch_record(root, drop=None):
    points = [
        glitch_point(err=4.0), glitch_point(holds="high", err=17.5, t_err=30.0),
        glitch_point("buf_8", "inv_2", "fall", err=31.0, admitted=False), glitch_point("buf_8", "inv_2", "fall", "high", 0.2, err=12.0, admitted=False),
    ]
    named = glitch_point("buf_8", "inv_2", "rise", "high", 0.2, err=6.0) | {"point": "buf_8/A-X_rise / inv_2/Y_high_when_!A / 700 um / 0.2 ns", "named": True}
    del named["linear_peak_mv"], named["linear_err_mv"]
    points.append(named | {"linear_failure": "UnstableModel: no turn of the slope"})
    parts = {
        "sky130_fd_sc_hd__inv_2/A-Y_rise/tt": {"admitted": True, "worst_err_mv": 17.5, "points": 2, "reason": ""},
        "sky130_fd_sc_hd__buf_8/A-X_fall/tt": {"admitted": False, "worst_err_mv": 31.0, "points": 2, "reason": "worst glitch peak error 31.0 is over the limit of 25 mV, over 2 points"},
        "sky130_fd_sc_hd__buf_8/X_low_when_!A/tt": {"admitted": None, "worst_err_mv": None, "points": 0, "reason": "no point judged it"},
    }
    record = {"blocks": 100, "receiver": "sky130_fd_sc_hd__inv_2", "receiver_capacitance": 4.1e-15, "limit_mv": 25.0, "points": points, "rejected": [], "parts": parts,
              "seconds": {"linear": 12.4, "tables": 301.0, "stepped": 40.2, "ngspice": 605.5}}
    record.pop(drop, None)
    path = root / "build/signoff/mextalk/spec/glitch/tt/glitch.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))


def test_glitch_report_gives_the_parts_the_groups_the_worst_points_and_histograms(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, GLITCH_REPORT)
    glitch_record(root)
    text = write_glitch("tt", root).read_text()
    assert "| glitch_peak | 19.1 (at most 25) at tt | pass |" in text
    assert "| sky130_fd_sc_hd__buf_8/A-X_fall/tt | left out: worst glitch peak error 31.0 is over the limit of 25 mV, over 2 points | 31.00 | 2 |" in text
    assert "| buf_8 | inv_2 | fall | 700 | 31.00 | 10.0 | 2 | no |" in text
    assert "| inv_2 | buf_8 | rise | 700 | 17.50 | 30.0 | 2 | yes |" in text
    assert text.index("| buf_8 fall / inv_2 held low / 700 um / 0.04 ns | 231.0 |") < text.index("| inv_2 rise / buf_8 held high / 700 um / 0.04 ns | 217.5 |")
    assert "## Rejected points\n\nNone." in text
    assert "| sky130_fd_sc_hd__buf_8/X_low_when_!A/tt | not judged: no point judged it |  | 0 |" in text
    assert "| buf_8/A-X_rise / inv_2/Y_high_when_!A / 700 um / 0.2 ns | 206.0 | - | 200.0 | 6.00 | - | yes |" in text
    assert "the bench took 12 s on the linear form, 301 s measuring the current tables, 40 s on the stepped runs and 606 s on the ngspice board." in text
    assert "the linear form's worst error is 62.00 mV over the 4 points it took and 35.00 mV over the admitted ones; it could not take 1 of the 5 points." in text
    for name in ("glitch_inv_2_rise.png", "glitch_buf_8_fall.png"):
        assert f"]({name})" in text and (root / "reports" / name).read_bytes().startswith(b"\x89PNG")


def test_glitch_group_takes_its_worst_point_in_either_order():
    low, high = glitch_point(err=3.0, t_err=40.0), glitch_point(holds="high", err=8.0, t_err=5.0)
    for points in ([low, high], [high, low]):
        assert _pair_rows(points) == ["| inv_2 | buf_8 | rise | 700 | 8.00 | 40.0 | 2 | yes |"]


def test_glitch_report_without_the_record_fails(tmp_path):
    with pytest.raises(ReportError, match="glitch/tt/glitch.json is missing"):
        write_glitch("tt", project_copy(tmp_path, GLITCH_REPORT))


def test_glitch_record_without_points_fails(tmp_path):
    root = project_copy(tmp_path, GLITCH_REPORT)
    glitch_record(root, drop="points")
    with pytest.raises(ReportError, match="glitch.json has no points"):
        write_glitch("tt", root)


def test_glitch_report_without_its_spec_rows_fails(tmp_path):
    root = project_copy(tmp_path, LADDER_REPORT)
    glitch_record(root)
    with pytest.raises(ReportError, match="no spec row for glitch_"):
        write_glitch("tt", root)


PUSHOUT_REPORT = {
    "version": "x",
    "verdict": "SIGNOFF PASS",
    "figures": {},
    "checks": {"spec": {"items": [{"name": "pushout_delay", "status": "pass", "text": "0.8 (at most 1) at tt"}, {"name": "pushout_difference", "status": "fail", "text": "1.3 (at most 1) at tt"}]}},
}


def pushout_point(victim="inv_2", edge="fall", count=1, err=0.5, diff=0.6, miller=2.0, miller_diff=3.0, admitted=True, linear=None):
    # a point whose linear form failed has no linear figures
    figures = {} if linear is None else {"linear_err_over_bound": linear[0], "linear_diff_err_over_bound": linear[1]}
    return figures | {
        "point": f"{victim} {edge} / {count} buf_8 {'rise' if edge == 'fall' else 'fall'} / 150 um / 0.04 ns",
        "victim": f"sky130_fd_sc_hd__{victim}", "victim_edge": edge, "aggressors": count, "length_um": 150.0, "slew_ns": 0.04,
        "model_delay_ps": 80.0, "ngspice_delay_ps": 75.0, "model_pushout_ps": 20.0, "ngspice_pushout_ps": 18.0,
        "err_over_bound": err, "diff_err_over_bound": diff, "miller_err_over_bound": miller, "miller_diff_err_over_bound": miller_diff,
        "admitted": admitted, "two_stage_arcs": [], "stages_taken": [],
    }


def pushout_record(root, drop=None):
    points = [
        pushout_point(err=0.2, diff=0.4, linear=(1.2, 3.0)), pushout_point(count=2, err=0.9, diff=1.3, miller=5.5, miller_diff=7.0, admitted=False, linear=(2.2, 6.0)),
        pushout_point("nand2_1", "rise", err=0.6, diff=0.1, miller=1.5, miller_diff=0.5, linear=(1.6, 2.0)), pushout_point("nand2_1", "rise", 2, err=0.4, diff=0.3, miller=2.5, miller_diff=1.0),
    ]
    parts = {
        "sky130_fd_sc_hd__inv_2/A-Y_fall/tt": {"admitted": False, "worst_score": 1.3, "points": 2, "reason": "worst push-out error 1.30 of its bound over 2 points"},
        "sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B/tt": {"admitted": True, "worst_score": 0.6, "points": 2, "reason": ""},
        "sky130_fd_sc_hd__inv_2/Y_low_when_A/tt": {"admitted": True, "worst_score": None, "points": 0, "reason": ""},
    }
    record = {
        "blocks": 100, "receiver": "sky130_fd_sc_hd__inv_2", "receiver_capacitance": 4.1e-15,
        "wire": {"r_per_um": 0.125, "c_per_um": 2.0e-17, "cm_per_um": 7.0e-17}, "limits": {"delay": 1.0, "difference": 1.0},
        "points": points, "rejected": [{"point": "xor2_1 rise / 4 nand2_1 fall / 1500 um / 0.04 ns", "reason": "ngspice: the victim does not settle"}], "parts": parts,
        "two_stage": ["sky130_fd_sc_hd__buf_8/rise"],
        "stage_choice": {"sky130_fd_sc_hd__buf_8/rise": {"points": 2, "one_stage": 1.7, "two_stage": 0.4, "one_stage_failures": 0, "two_stage_failures": 0, "lower": "two_stage"}},
    }
    points[1] |= {
        "two_stage_arcs": ["sky130_fd_sc_hd__buf_8/A-X_rise/tt"], "stages_taken": ["sky130_fd_sc_hd__buf_8/A-X_rise/tt"],
        "one_stage_err_over_bound": 1.7, "two_stage_err_over_bound": 0.9, "one_stage_diff_err_over_bound": 1.1, "two_stage_diff_err_over_bound": 0.4,
        "two_stage_aggressor_internal_mv": 212.4,
    }
    record.pop(drop, None)
    path = root / "build/signoff/mextalk/spec/pushout/tt/pushout.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))


def test_pushout_report_gives_the_verdicts_parts_worst_points_counts_and_histograms(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, PUSHOUT_REPORT)
    pushout_record(root)
    (root / "reports").mkdir()
    (root / "reports/pushout_buf_8_rise.png").write_bytes(b"stale")
    text = write_pushout("tt", root).read_text()
    assert "| pushout_difference | 1.3 (at most 1) at tt | fail |" in text
    assert "| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | left out: worst push-out error 1.30 of its bound over 2 points | 1.30 | 2 |" in text
    assert "Y_low_when_A" not in text
    assert "| inv_2 fall / 2 buf_8 rise / 150 um / 0.04 ns | 80.0 | 75.0 | 20.0 | 18.0 | 0.90 | 2.20 | 5.50 | 1.30 | 6.00 | 7.00 | no |" in text
    assert "| nand2_1 rise / 2 buf_8 fall / 150 um / 0.04 ns | 80.0 | 75.0 | 20.0 | 18.0 | 0.40 | - | 2.50 | 0.30 | - | 1.00 | yes |" in text
    assert "| 1 | 2 | 2 | 0.60 / 0.40 | 1.60 / 1.40 | 2.00 / 1.75 | 0.40 / 0.25 | 3.00 / 2.50 | 3.00 / 1.75 |" in text
    assert "| 2 | 2 | 1 | 0.90 / 0.65 | 2.20 / 2.20 | 5.50 / 4.00 | 1.30 / 0.80 | 6.00 / 6.00 | 7.00 / 4.00 |" in text
    assert "| all | 4 | 3 |" in text
    assert "- xor2_1 rise / 4 nand2_1 fall / 1500 um / 0.04 ns: ngspice: the victim does not settle" in text
    assert "| buf_8/rise | 2 | 1.70 | 0.40 | two stages |" in text
    assert "| inv_2 fall / 2 buf_8 rise / 150 um / 0.04 ns | buf_8 | 1.70 | 0.90 | 1.10 | 0.40 | - | 212 |" in text
    assert sorted(path.name for path in (root / "reports").glob("pushout_*.png")) == ["pushout_inv_2_fall.png", "pushout_nand2_1_rise.png"]
    for name in ("pushout_inv_2_fall.png", "pushout_nand2_1_rise.png"):
        assert f"]({name})" in text and (root / "reports" / name).read_bytes().startswith(b"\x89PNG")


def test_pushout_worst_points_come_in_order_of_either_error():
    small, large = pushout_point(err=0.3, diff=1.2), pushout_point(count=3, err=0.8, diff=0.2)
    for points in ([small, large], [large, small]):
        assert [row.split(" | ")[0] for row in _pushout_worst_rows(points, "err_over_bound")] == [f"| {large['point']}", f"| {small['point']}"]
        assert [row.split(" | ")[0] for row in _pushout_worst_rows(points, "diff_err_over_bound")] == [f"| {small['point']}", f"| {large['point']}"]


def test_pushout_report_without_the_record_or_its_points_fails(tmp_path):
    root = project_copy(tmp_path, PUSHOUT_REPORT)
    with pytest.raises(ReportError, match="pushout/tt/pushout.json is missing"):
        write_pushout("tt", root)
    pushout_record(root, drop="points")
    with pytest.raises(ReportError, match="pushout.json has no points"):
        write_pushout("tt", root)


def test_report_command_fails_without_the_pushout_record(tmp_path, monkeypatch, capsys):
    root = project_copy(tmp_path, PUSHOUT_REPORT)
    monkeypatch.chdir(root)
    for name in ("write_coverage", "write_drivers", "write_ladder", "write_glitch", "write_paths"):
        monkeypatch.setattr(f"mextalk.report.{name}", lambda corner, run: Path("reports") / f"{corner}.md")
    assert cli.main(["report", "--corner", "tt"]) == 1
    assert "pushout/tt/pushout.json is missing" in capsys.readouterr().err


UNDERETCH_REPORT = {
    "version": "x",
    "verdict": "SIGNOFF PASS",
    "figures": {},
    "checks": {"spec": {"items": [{"name": "underetch_mid_peak", "status": "pass", "text": "15.7 (at most 25) at tt"}, {"name": "underetch_far_peak", "status": "stretch", "text": "28.6 at tt"}]}},
}


def underetch_point(label, peak, errors, offset, offset_errors, quiet=0.0, admitted=True):
    """A point whose ngspice peak and offset at the driver end, middle and receiver end lie the given errors off the model's."""
    positions = {}
    for position, error, offset_error in zip(("near", "middle", "far"), errors, offset_errors):
        positions[position] = {
            "ngspice_quiet_mv": quiet + 1.0, "ngspice_peak_mv": peak + error, "ngspice_t_peak_ps": 900.0,
            "ngspice_offset_mv": offset + offset_error, "peak_err_mv": abs(error), "offset_err_mv": abs(offset_error),
        }
    return positions | {
        "point": label, "aggressor": "sky130_fd_sc_hd__inv_2", "victim": "sky130_fd_sc_hd__inv_2", "aggressor_edge": "rise", "victim_holds": "low",
        "slew_ns": 0.04, "chord_ohm": 800.0, "iterations": 2, "model_quiet_mv": quiet, "model_peak_mv": peak, "model_t_peak_ps": 400.0,
        "model_offset_mv": offset, "err_mv": abs(errors[1]), "offset_err_mv": abs(offset_errors[1]), "admitted": admitted,
    }


def underetch_record(root, drop=None, change=None):
    points = [
        underetch_point("inv_2 rise / inv_2 held low / 0.04 ns", 219.9, (-14.5, -0.8, 12.7), 219.4, (-14.0, -0.3, 13.2)),
        underetch_point("inv_2 fall / inv_2 held high / 0.2 ns", -1338.9, (-2.1, 10.2, 22.1), -1338.9, (-2.1, 10.2, 22.1), quiet=1800.0, admitted=False),
    ]
    parts = {
        "sky130_fd_sc_hd__inv_2/A-Y_rise/tt": {"admitted": True, "worst_err_mv": 0.8, "worst_offset_err_mv": 0.3, "points": 1, "reason": ""},
        "sky130_fd_sc_hd__inv_2/A-Y_fall/tt": {"admitted": False, "worst_err_mv": 10.2, "worst_offset_err_mv": 10.2, "points": 1, "reason": "worst glitch peak error 10.20 mV past the limits"},
    }
    record = {
        "sections": 100, "receiver": "sky130_fd_sc_hd__inv_2", "receiver_capacitance": 4.1e-15,
        "wire": {"r_per_um": 0.9, "c_per_um": 4.1e-17, "cm_per_um": 1.1e-16, "gm_per_um": 5e-08},
        "defect": {"blocks": 20, "coupling": [2.5, 4, 7, 6, 4.5, 2], "conductance": [125, 200, 1000, 333.3, 142.8, 100], "k": 2.0, "w": 95.755},
        "length_um": 200.0, "positions": {"near": 1, "middle": 8, "far": 15}, "limits_mv": {"peak": 25.0, "offset": 25.0},
        "times_s": {"closed_form_s": 14.4, "ngspice_s": 143.5}, "points": points, "rejected": [], "parts": parts,
    }
    record.pop(drop, None)
    if change:
        change(record)
    path = root / "build/signoff/mextalk/spec/underetch/tt/underetch.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


def test_underetch_report_gives_the_parts_the_error_at_each_position_and_the_offsets(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, UNDERETCH_REPORT)
    underetch_record(root)
    text = write_underetch("tt", root).read_text()
    assert "| underetch_far_peak | 28.6 at tt | stretch |" in text
    assert "6 of 20 blocks of a 200 um met2 pair" in text and "k = 2.00 and w = 95.8" in text
    assert "blocks 1 to 6 (driver end), 8 to 13 (middle) or 15 to 20 (receiver end) of the 20" in text
    assert "at 25 mV on the peak and 25 mV on the offset" in text
    assert "| sky130_fd_sc_hd__inv_2/A-Y_fall/tt | left out: worst glitch peak error 10.20 mV past the limits | 10.20 | 10.20 | 1 |" in text
    assert "| inv_2 rise / inv_2 held low / 0.04 ns | 219.9 | 205.4 | 219.1 | 232.6 | 14.50 | 0.80 | 12.70 | yes |" in text
    assert "| inv_2 fall / inv_2 held high / 0.2 ns | -1338.9 | -1341.0 | -1328.7 | -1316.8 | 2.10 | 10.20 | 22.10 | no |" in text
    assert "| inv_2 rise / inv_2 held low / 0.04 ns | 0.0 | 1.0 | 219.4 | 205.4 | 219.1 | 232.6 | 0.30 |" in text
    assert "| inv_2 fall / inv_2 held high / 0.2 ns | 1800.0 | 1801.0 | -1338.9 | -1341.0 | -1328.7 | -1316.8 | 10.20 |" in text
    assert "## Rejected points\n\nNone." in text
    assert "closed form 14 s, ngspice 144 s." in text


def test_underetch_figure_at_the_rail_carries_no_minus_sign(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, UNDERETCH_REPORT)
    underetch_record(root, change=lambda record: record["points"][0]["far"].update(ngspice_offset_mv=-4e-6))
    text = write_underetch("tt", root).read_text()
    assert "| 205.4 | 219.1 | 0.0 | 0.30 |" in text


def drop_far(record):
    del record["points"][1]["far"]


@pytest.mark.parametrize(
    "drop, change, says",
    [
        ("limits_mv", None, "underetch.json has no limits_mv"),
        (None, lambda record: record["wire"].pop("gm_per_um"), "wire has no gm_per_um"),
        (None, lambda record: record["points"][0]["middle"].pop("ngspice_offset_mv"), "has no ngspice_offset_mv at middle"),
        (None, lambda record: record["parts"]["sky130_fd_sc_hd__inv_2/A-Y_rise/tt"].pop("worst_offset_err_mv"), "has no worst_offset_err_mv"),
        (None, drop_far, "'inv_2 fall / inv_2 held high / 0.2 ns' has no far"),
        (None, lambda record: record.update(points=[]), "underetch.json has no points"),
        (None, lambda record: record["limits_mv"].update(offset=0.0), "not a peak and an offset limit above zero"),
    ],
)
def test_underetch_record_that_lacks_what_the_report_reads_fails(tmp_path, drop, change, says):
    root = project_copy(tmp_path, UNDERETCH_REPORT)
    underetch_record(root, drop, change)
    with pytest.raises(ReportError, match=says):
        write_underetch("tt", root)


def test_underetch_report_without_the_record_or_its_spec_rows_fails(tmp_path):
    root = project_copy(tmp_path, UNDERETCH_REPORT)
    with pytest.raises(ReportError, match="underetch/tt/underetch.json is missing"):
        write_underetch("tt", root)
    (root / "build/signoff/mextalk/report.json").write_text(json.dumps(PUSHOUT_REPORT))
    underetch_record(root)
    with pytest.raises(ReportError, match="no spec row for underetch_"):
        write_underetch("tt", root)


def test_report_command_writes_the_underetch_report_after_the_others(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, UNDERETCH_REPORT)
    underetch_record(root)
    monkeypatch.chdir(root)
    for name in ("write_coverage", "write_drivers", "write_ladder", "write_glitch", "write_paths", "write_pushout", "write_receiver", "write_handoff"):
        monkeypatch.setattr(f"mextalk.report.{name}", lambda corner, run: Path("reports") / f"{corner}.md")
    assert cli.main(["report", "--corner", "tt"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "wrote reports/underetch.md"
    assert (root / "reports/underetch.md").read_text().startswith("# Under-etch\n")


PATHS_REPORT = {
    "version": "x",
    "verdict": "SIGNOFF PASS",
    "figures": {},
    "checks": {"spec": {"items": [{"name": "paths_err", "status": "pass", "text": "3.2 (at most 10) at tt"}, {"name": "paths_rejected", "status": "fail", "text": "1 (at most 0) at tt"}]}},
}


def paths_record(root, drop=None):
    timed = {
        "case": "compare4: b[2] to eq", "input_edge": "rise", "output_edge": "fall", "kinds": ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"],
        "cells": ["_25_", "_33_"], "sta_path": ["_25_", "_33_"], "sta_ps": 642.3, "wire_ff": 7.75, "ngspice_ps": 622.3, "err_pct": 3.21,
    }
    other = timed | {"case": "larger4: b[1] to y[0]", "sta_path": ["_25_", "_40_"], "rejected": "the output does not settle"}
    other.pop("err_pct")
    other.pop("ngspice_ps")
    record = {"cases": [timed, other], "rejected": [{"case": other["case"], "reason": "the output does not settle"}], "kinds_covered": timed["kinds"],
              "kinds_mapped": timed["kinds"] + ["sky130_fd_sc_hd__mux2_1"], "wire_per_um_ff": 0.155}
    if drop:
        record["cases"][0].pop(drop)
    path = root / "build/signoff/mextalk/spec/paths/tt/paths.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))


def test_paths_report_gives_each_case_its_rejections_and_the_kinds_it_misses(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, PATHS_REPORT)
    paths_record(root)
    text = write_paths("tt", root).read_text()
    assert "| compare4: b[2] to eq | rise | fall | inv_2, nand2_1 | yes | 7.75 | 642.3 | 622.3 | 3.21 |" in text
    assert "| larger4: b[1] to y[0] | rise | fall | inv_2, nand2_1 | no: _25_, _40_ | 7.75 | 642.3 | rejected: the output does not settle |" in text
    assert "not through mux2_1, which the mappings use" in text
    assert "- larger4: b[1] to y[0]: the output does not settle" in text
    assert "| paths_rejected | 1 (at most 0) at tt | fail |" in text
    assert "met2 at 155.0 aF/um" in text


def test_paths_report_without_its_record_or_with_a_garbled_case_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, PATHS_REPORT)
    with pytest.raises(ReportError, match="paths.json is missing"):
        write_paths("tt", root)
    paths_record(root, drop="sta_ps")
    with pytest.raises(ReportError, match="lacks sta_ps"):
        write_paths("tt", root)


def test_coverage_tells_the_two_halves_of_a_non_unate_pin_apart(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    copy_signoff(tmp_path, ["sky130_fd_sc_hd__xor2_1"])
    report = {"version": "x", "verdict": "SIGNOFF PASS", "figures": {"kit_median_error_tt_plain_pct": 9.6},
              "checks": {"arcs": {"items": []}, "reference": {"items": []}, "liberty": {"items": []}}}
    (tmp_path / "build/signoff/mextalk").mkdir(parents=True)
    (tmp_path / "build/signoff/mextalk/report.json").write_text(json.dumps(report))
    arc = lambda pin, sense, slews: {"related_pin": pin, "pin": "X", "timing_sense": sense, "index_1": [0.0] * slews, "index_2": [0.0] * 7}
    record = {"failures": [], "arcs": [arc("A", "positive_unate", 9), arc("A", "negative_unate", 10), arc("B", "positive_unate", 8)]}
    (tmp_path / "build/cells/tt").mkdir(parents=True)
    (tmp_path / "build/cells/tt/sky130_fd_sc_hd__xor2_1.json").write_text(json.dumps(record))
    text = write_coverage("tt", tmp_path).read_text()
    assert "| sky130_fd_sc_hd__xor2_1 | tt | yes | A to X positive 9 x 7, A to X negative 10 x 7, B to X 8 x 7 |" in text


def test_a_fault_row_names_its_log_from_the_project_s_root(tmp_path, monkeypatch):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, LADDER_REPORT)
    report = json.loads((root / "build/signoff/mextalk/report.json").read_text())
    log = f"{root.resolve()}/build/signoff/mextalk/faults/defect_spread_division/run/spec/underetch/tt/command.log"
    report["checks"]["faults"]["items"].append({"name": "defect_spread_division", "status": "pass", "text": f"caught by spec:underetch_mid_peak: no value; see {log}"})
    (root / "build/signoff/mextalk/report.json").write_text(json.dumps(report))
    ladder_record(root)
    (root / "build/bench/speed").mkdir(parents=True)
    (root / "build/bench/speed/tt.json").write_text(json.dumps({"repeats": 5, "blocks": 20, "median_ratio": 34.0, "runs": []}))
    text = write_ladder("tt", root).read_text()
    assert "see build/signoff/mextalk/faults/defect_spread_division/run/spec/underetch/tt/command.log | pass |" in text
    assert str(root.resolve()) not in text


def receiver_pin(leaf: str, port: str, kind: str, rise: float, fall: float, low: float, high: float) -> dict:
    return {
        "trace": {"reaches": [{"path": "x0", "leaf": leaf, "port": port, "device": "X1", "terminal": "gate"}], "pass_through": []},
        "first_stage": [{"path": "x0", "leaf": leaf, "kind": kind}],
        "capacitance_ff": {"rise": rise, "fall": fall}, "kit_ff": 6.89, "ratio": {"rise": rise / 6.89, "fall": fall / 6.89},
        "thresholds": {"low_v": low, "high_v": high},
    }


def test_receiver_report_groups_pins_by_leaf_port_and_gives_their_spread(tmp_path, monkeypatch):
    from mextalk.receiver import MACRO
    from mextalk.report import write_receiver

    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    pins = {
        "din0[0]": receiver_pin("dff", "D", "clocked inverter", 4.70, 4.60, 0.84, 0.92),
        "din0[1]": receiver_pin("dff", "D", "clocked inverter", 4.80, 4.60, 0.84, 0.92),
        "clk0": receiver_pin("pinv_6", "A", "inverter", 1.84, 1.84, 0.81, 0.96),
    }
    record = {"generator": "mextalk receiver --corner tt", "ngspice": "ngspice-45", "macro": MACRO, "corner": {"name": "tt", "vdd": 1.8, "temp": 25.0}, "pins": pins}
    path = tmp_path / "build/receiver/tt" / f"{MACRO}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    text = write_receiver("tt", tmp_path, run="a test").read_text()
    assert "| din0[0], din0[1] | 2 | dff D | clocked inverter | 4.700 to 4.800 | 4.600 | 6.89 | 0.682 to 0.697 / 0.668 | 0.840 | 0.920 |" in text
    assert "| clk0 | 1 | pinv_6 A | inverter | 1.840 | 1.840 | 6.89 | 0.267 / 0.267 | 0.810 | 0.960 |" in text

    path.unlink()
    with pytest.raises(ReportError, match="mextalk receiver --corner tt"):
        write_receiver("tt", tmp_path, run="a test")


HANDOFF_REPORT = {
    "version": "x",
    "verdict": "SIGNOFF PASS",
    "figures": {},
    "checks": {"spec": {"items": [{"name": "handoff_glitch", "status": "pass", "text": "12.0 (at most 25) at tt"}, {"name": "dcalc_err", "status": "pass", "text": "2.50 (at most 10) at tt"}]}},
}

HANDOFF_COLUMNS = ("glitch_low_mv", "glitch_high_mv", "t_peak_ps", "skew_low_ps", "skew_high_ps", "pushout_rise_ps", "pushout_fall_ps", "pushout_n4_ps", "margin_mv")
LEFT_OUT_ARC = "sky130_fd_sc_hd__inv_2/A-Y_fall/tt"


def handoff_pin(pin, values, left_out=None, rejected=None):
    return {"pin": pin, "values": dict(zip(HANDOFF_COLUMNS, values)), "left_out": left_out or {}, "figures": {"rejected": rejected or []}}


def glitches(low, low_ngspice, high, high_ngspice, skew=0.0):
    return {
        "glitch_low": {"model_mv": low, "ngspice_mv": low_ngspice, "err_mv": abs(low - low_ngspice), "skew_ps": skew},
        "glitch_high": {"model_mv": high, "ngspice_mv": high_ngspice, "err_mv": abs(high - high_ngspice), "skew_ps": -skew},
    }


def pushout(model, simulated, bound):
    return {"model_ps": model, "ngspice_ps": simulated, "err_over_bound": abs(model - simulated) / bound, "delay_model_ps": 900.0 + model, "delay_ngspice_ps": 900.0 + simulated}


def dcalc_row(pin, kind, edge, err=None, cell="sky130_fd_sc_hd__nand2_1"):
    row = {"pin": pin, "cell": cell, "kind": kind, "output_edge": edge, "input_edge": "fall" if edge == "rise" else "rise"}
    if err is None:
        return row | {"rejected": "the driver pin or the macro pin does not toggle and settle in ngspice: no crossing"}
    return row | {"sta_ps": 100.0 + err, "ngspice_ps": 100.0, "err_pct": err}


def handoff_records(root, change=None):
    """A three-pin hand-off: din0[1]'s rising push-out needs a left-out driver, and din0[2]'s high glitch was rejected."""
    stage = {
        "generator": "mextalk handoff tests/cases/buses/bus3.toml --corner tt", "ngspice": "ngspice-45", "case": "tests/cases/buses/bus3.toml",
        "macro": "sky130_sram_1kbyte_1rw1r_32x256_8", "corner": {"name": "tt", "vdd": 1.8, "temp": 25.0}, "length_um": 700.0, "slew_s": 2e-10,
        "bus_admitted": False, "bus_reason": "bus ground c of w1 lies 7.89 aF/um from the field solve, past 2",
        "bits": [
            {"pin": "din0[0]", "cell": "sky130_fd_sc_hd__nand3_1", "input": "C", "when": "A&B"},
            {"pin": "din0[1]", "cell": "sky130_fd_sc_hd__inv_2", "input": "A", "when": ""},
            {"pin": "din0[2]", "cell": "sky130_fd_sc_hd__nand2_1", "input": "B", "when": "A"},
        ],
        "pins": [
            handoff_pin("din0[0]", (408.8, 832.6, 373.7, 0.0, 0.0, 1112.3, 626.6, 4134.6, 49.1)),
            handoff_pin("din0[1]", (729.9, 1444.3, 1078.3, 236.7, 705.1, None, 1160.1, None, -562.7), {"pushout_rise_ps": [LEFT_OUT_ARC], "pushout_n4_ps": [LEFT_OUT_ARC]}),
            handoff_pin("din0[2]", (565.3, None, None, 85.6, None, 3033.7, 578.1, 4972.0, None), rejected=[{"figure": "glitch_high", "reason": "the worst skew lies at the end of its grid"}]),
        ],
    }
    bench = {
        "generator": "python -m mextalk.bench handoff --corner tt", "case": stage["case"], "bus_admitted": False, "seconds": 1.0,
        "pins": [
            {"pin": "din0[0]", "admitted": True, "left_out": {}, **glitches(408.8, 410.2, -832.6, -848.0),
             "margin": {"model_mv": 49.1, "ngspice_mv": 33.7, "err_mv": 15.4}, "pushout_rise": pushout(1112.3, 1114.7, 55.7), "pushout_fall": pushout(626.6, 627.5, 31.4)},
            {"pin": "din0[1]", "admitted": False, "left_out": stage["pins"][1]["left_out"], **glitches(729.9, 738.5, -1444.3, -1441.7, 236.7), "pushout_fall": pushout(1160.1, 1163.1, 58.2)},
            {"pin": "din0[2]", "admitted": True, "left_out": {}, "glitch_low": glitches(565.3, 566.2, 0.0, 0.0, 85.6)["glitch_low"]},
        ],
        "rejected": [{"pin": "din0[2]", "run": "glitch_high", "reason": "the worst skew lies at the end of its grid"}],
    }
    dcalc = {
        "generator": "python -m mextalk.bench dcalc --corner tt", "case": stage["case"], "sta": "report_dcalc on each arc", "ngspice": "the kit's cells into pi sections",
        "bus_admitted": False,
        "comparisons": [
            dcalc_row("din0[0]", "gate", "rise", 0.5, "sky130_fd_sc_hd__nand3_1"), dcalc_row("din0[0]", "wire", "fall", 2.5, "sky130_fd_sc_hd__nand3_1"),
            dcalc_row("din0[1]", "wire", "rise", 2.25, "sky130_fd_sc_hd__inv_2"), dcalc_row("din0[1]", "gate", "fall", 0.75, "sky130_fd_sc_hd__inv_2"),
            dcalc_row("din0[2]", "gate", "rise"), dcalc_row("din0[2]", "wire", "rise"),
        ],
        "rejected": [{"point": "din0[2] gate rise", "reason": "no crossing"}, {"point": "din0[2] wire rise", "reason": "no crossing"}],
    }
    if change:
        change(stage, bench, dcalc)
    (root / "signoff/pending").write_text(f"# pending\n\nleft-out:wires:met2/bus/nominal    {stage['bus_reason']}\n")
    for path, record in (
        ("build/handoff/bus3/bus3.json", stage),
        ("build/signoff/mextalk/spec/handoff/tt/handoff.json", bench),
        ("build/signoff/mextalk/spec/dcalc/tt/dcalc.json", dcalc),
    ):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(json.dumps(record))


def test_handoff_report_gives_the_pin_table_both_comparisons_the_left_out_bus_and_the_rejected_cases(tmp_path, monkeypatch):
    from mextalk.report import write_handoff

    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, HANDOFF_REPORT)
    handoff_records(root)
    text = write_handoff("tt", root, run="a test").read_text()
    assert "made by a test" in text and "`build/handoff/bus3/bus3.json` that the hand-off bench read (`mextalk handoff tests/cases/buses/bus3.toml --corner tt`, ngspice-45)" in text
    assert "| handoff_glitch | 12.0 (at most 25) at tt | pass |" in text and "| dcalc_err | 2.50 (at most 10) at tt | pass |" in text
    assert "3 input pins of sky130_sram_1kbyte_1rw1r_32x256_8, din0[0] to din0[2], side by side on 700 um at tt (1.8 V, 25 C)" in text
    assert "**Not for release.** The wires stage leaves the five-wire matrix out (`left-out:wires:met2/bus/nominal` on `signoff/pending`): bus ground c of w1 lies 7.89 aF/um" in text
    assert "| din0[0] | nand3_1 C when A&B | 408.8 | 832.6 | 373.7 | 0.0 | 0.0 | 1112.3 | 626.6 | 4134.6 | 49.1 |" in text
    assert "| din0[1] | inv_2 A | 729.9 | 1444.3 | 1078.3 | 236.7 | 705.1 | left out | 1160.1 | left out | -562.7 |" in text
    assert "| din0[2] | nand2_1 B when A | 565.3 | rejected | rejected | 85.6 | rejected | 3033.7 | 578.1 | 4972.0 | rejected |" in text
    assert f"- din0[1]: pushout_rise_ps needs the left-out {LEFT_OUT_ARC}." in text
    assert "- din0[2]: glitch_high rejected: the worst skew lies at the end of its grid." in text
    assert "max(5 % of ngspice's push-out, 2 ps)" in text
    assert "| din0[0] | 0.0 | 408.8 | 410.2 | 1.40 | 0.0 | -832.6 | -848.0 | 15.40 | 49.1 | 33.7 | 15.40 | yes |" in text
    assert f"| din0[1] | 236.7 | 729.9 | 738.5 | 8.60 | -236.7 | -1444.3 | -1441.7 | 2.60 | - | - | - | no: pushout_n4_ps needs {LEFT_OUT_ARC}; pushout_rise_ps needs {LEFT_OUT_ARC} |" in text
    assert "| din0[2] | 85.6 | 565.3 | 566.2 | 0.90 | - | - | - | - | - | - | - | yes |" in text
    assert "| din0[0] | 2012.3 / 2014.7 | 1112.3 | 1114.7 | 0.04 | 1526.6 / 1527.5 | 626.6 | 627.5 | 0.03 | yes |" in text
    assert "| din0[1] | - | - | - | - | 2060.1 / 2063.1 | 1160.1 | 1163.1 | 0.05 | no:" in text
    assert "| din0[0] | nand3_1 | 2 of 2 | wire fall | 102.50 | 100.00 | 2.50 |" in text
    assert "| din0[1] | inv_2 | 2 of 2 | wire rise | 102.25 | 100.00 | 2.25 |" in text
    assert "| din0[2] | nand2_1 | 0 of 2 | | | | |" in text
    assert "The hand-off bench:\n\n- din0[2] glitch_high: the worst skew lies at the end of its grid\n" in text
    assert "The dcalc bench:\n\n- din0[2] gate rise: no crossing\n- din0[2] wire rise: no crossing\n" in text


def test_handoff_report_says_when_the_bus_is_admitted(tmp_path, monkeypatch):
    from mextalk.report import write_handoff

    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, HANDOFF_REPORT)

    def admit(stage, bench, dcalc):
        for record in (stage, bench, dcalc):
            record["bus_admitted"] = True

    handoff_records(root, admit)
    text = write_handoff("tt", root).read_text()
    assert "The wires stage admits the five-wire matrix these figures stand on." in text and "Not for release" not in text


def test_dcalc_rows_take_each_pin_s_worst_delay_in_either_order():
    from mextalk.report import _dcalc_rows

    small, large = dcalc_row("p", "gate", "rise", 1.5), dcalc_row("p", "wire", "fall", 3.5)
    for rows in ([small, large], [large, small]):
        assert _dcalc_rows(rows, ["p"]) == ["| p | nand2_1 | 2 of 2 | wire fall | 103.50 | 100.00 | 3.50 |"]


@pytest.mark.parametrize(
    "missing, says",
    [
        ("build/signoff/mextalk/spec/handoff/tt/handoff.json", "handoff/tt/handoff.json is missing; run `signoff run signoff/mextalk.toml` first"),
        ("build/signoff/mextalk/spec/dcalc/tt/dcalc.json", "dcalc/tt/dcalc.json is missing; run `signoff run signoff/mextalk.toml` first"),
        ("build/handoff/bus3/bus3.json", "bus3.json is missing; run `mextalk handoff tests/cases/buses/bus3.toml --corner tt` first"),
    ],
)
def test_handoff_report_without_one_of_its_records_fails(tmp_path, missing, says):
    from mextalk.report import write_handoff

    root = project_copy(tmp_path, HANDOFF_REPORT)
    handoff_records(root)
    (root / missing).unlink()
    with pytest.raises(ReportError, match=re.escape(says)):
        write_handoff("tt", root)


def swap_bench_pins(stage, bench, dcalc):
    bench["pins"].reverse()


@pytest.mark.parametrize(
    "change, says",
    [
        (lambda stage, bench, dcalc: bench.pop("rejected"), "handoff.json has no rejected"),
        (lambda stage, bench, dcalc: dcalc["comparisons"][0].pop("ngspice_ps"), "a comparison of 'din0[0]' has no ngspice_ps"),
        (lambda stage, bench, dcalc: bench["pins"][0]["pushout_rise"].pop("err_over_bound"), "pin 'din0[0]' has no pushout_rise err_over_bound"),
        (lambda stage, bench, dcalc: stage["pins"][1]["values"].pop("margin_mv"), "pin 'din0[1]' has no margin_mv"),
        (swap_bench_pins, "compares the pins ['din0[2]', 'din0[1]', 'din0[0]'], not the stage record's"),
        (lambda stage, bench, dcalc: dcalc.update(bus_admitted=True), "disagree on whether the bus is admitted"),
        (lambda stage, bench, dcalc: stage["corner"].update(name="ss"), "is for corner 'ss', not tt"),
        (lambda stage, bench, dcalc: dcalc["comparisons"].append(dcalc_row("din0[9]", "gate", "rise", 1.0)), "compares 'din0[9]', which is not a pin of the stage record"),
    ],
)
def test_handoff_records_that_lack_a_figure_or_disagree_fail(tmp_path, change, says):
    from mextalk.report import write_handoff

    root = project_copy(tmp_path, HANDOFF_REPORT)
    handoff_records(root, change)
    with pytest.raises(ReportError, match=re.escape(says)):
        write_handoff("tt", root)


def test_handoff_report_of_a_left_out_bus_needs_its_pending_row(tmp_path):
    from mextalk.report import write_handoff

    root = project_copy(tmp_path, HANDOFF_REPORT)
    handoff_records(root)
    (root / "signoff/pending").write_text("# pending\n\nunbuilt:corner:ss    The ss corner has no Liberty yet.\n")
    with pytest.raises(ReportError, match="signoff/pending has no left-out:wires: row"):
        write_handoff("tt", root)


def test_handoff_report_without_its_spec_rows_fails(tmp_path):
    from mextalk.report import write_handoff

    root = project_copy(tmp_path, LADDER_REPORT)
    handoff_records(root)
    with pytest.raises(ReportError, match="no spec row for handoff_, dcalc_"):
        write_handoff("tt", root)


def test_report_command_writes_the_handoff_report_after_the_receiver_s(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("mextalk.report.commit_name", lambda root: "0000000")
    root = project_copy(tmp_path, HANDOFF_REPORT)
    handoff_records(root)
    monkeypatch.chdir(root)
    for name in ("write_coverage", "write_drivers", "write_ladder", "write_glitch", "write_paths", "write_pushout", "write_receiver", "write_underetch"):
        monkeypatch.setattr(f"mextalk.report.{name}", lambda corner, run, name=name: Path("reports") / f"{name.removeprefix('write_')}.md")
    assert cli.main(["report", "--corner", "tt"]) == 0
    written = capsys.readouterr().out.splitlines()
    assert written[-3:] == ["wrote reports/receiver.md", "wrote reports/handoff.md", "wrote reports/underetch.md"]
    assert (root / "reports/handoff.md").read_text().startswith("# The hand-off\n")
