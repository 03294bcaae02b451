"""The coverage report reads sign-off's report and fails on what it can't read."""

import json
import shutil

import pytest

from mextalk.report import ReportError, _arc_rows, write_coverage, write_drivers, write_ladder
from tests.conftest import ROOT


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
    monkeypatch.setattr("mextalk.report._commit", lambda root: "0000000")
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
