"""The coverage report reads sign-off's report and fails on what it can't read."""

import json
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
    for name in ("write_coverage", "write_drivers", "write_ladder", "write_glitch", "write_paths", "write_pushout", "write_receiver"):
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
