"""The pending-list check."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from mextalk import pending

ROOT = Path(__file__).resolve().parents[1]

LIMITS = """\
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = -40
"""

CONFIGURATION = """\
include = "signoff/mextalk.limits.toml"

[[corner]]
name = "tt"
lib = ["build/lib/tt/mextalk_tt.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"]

[[bench]]
name = "ladder"
command = "python -m mextalk.bench ladder"

[[spec]]
name = "ladder_peak"
figure = "ladder.peak_err_pct"
max = 2

[[fault]]
patch = "tests/faults/differential_sign.patch"
fails = "spec:ladder_peak"

[[fault]]
name = "dropped_arc"
command = "make check-model"
says = "arc missing"
"""


def project(tmp_path: Path, rows: str, configuration: str = CONFIGURATION, limits: str | None = LIMITS) -> tuple[Path, Path]:
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/mextalk.toml").write_text(configuration)
    if limits is not None:
        (tmp_path / "signoff/mextalk.limits.toml").write_text(limits)
    (tmp_path / "signoff/pending").write_text("# pending rows of a test project\n\n" + rows)
    return tmp_path / "signoff/pending", tmp_path / "signoff/mextalk.toml"


def problems(tmp_path: Path, rows: str, **files) -> list[str]:
    return pending.check(*project(tmp_path, rows, **files))[1]


# committed list

def test_committed_list_passes():
    result = subprocess.run(
        [sys.executable, "-m", "mextalk.pending", "check", "signoff/pending", "signoff/mextalk.toml"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    rows, found = pending.check(ROOT / "signoff/pending", ROOT / "signoff/mextalk.toml")
    assert found == []
    assert f"the list holds {len(rows)} rows" in result.stdout.splitlines()[-1]
    assert "unbuilt:review:R2-4" in {row.key for row in rows}


# accuracy checks

@pytest.mark.parametrize("key", [
    "mextalk:arcs:sky130_fd_sc_hd__inv_2/tt/A/Y",
    "mextalk:reference",
    "mextalk:spec:ladder_peak",
    "*:arcs:sky130_fd_sc_hd__buf_8/tt",
    "mex*:reference:tt",
    "mextalk-dense:arcs",
    "mextalk:*",
])
def test_accuracy_row_fails(tmp_path, key):
    found = problems(tmp_path, f"{key}  6.1 % against ngspice\n")
    assert len(found) == 1 and "accuracy check" in found[0]


@pytest.mark.parametrize("key", [
    "mextalk:liberty:sky130_fd_sc_hd__inv_2/tt/present",
    "mextalk:liberty:tt/present",
    "mextalk:logic:sky130_fd_sc_hd__buf_8",
    "othertalk:arcs:sky130_fd_sc_hd__inv_2/tt",
])
def test_other_signoff_row_passes(tmp_path, key):
    assert problems(tmp_path, f"{key}  left out of the library until its delay meets 5 %\n") == []


# unbuilt parts against the configuration

@pytest.mark.parametrize("key, has", [
    ("unbuilt:cell:sky130_fd_sc_hd__inv_2", True),
    ("unbuilt:cell:sky130_fd_sc_hd__nand3_1", False),
    ("unbuilt:corner:tt", True),
    ("unbuilt:corner:ss", True),
    ("unbuilt:corner:ff", False),
    ("unbuilt:bench:ladder", True),
    ("unbuilt:bench:glitch", False),
    ("unbuilt:spec:ladder_peak", True),
    ("unbuilt:spec:glitch_peak", False),
    ("unbuilt:fault:differential_sign", True),
    ("unbuilt:fault:dropped_arc", True),
    ("unbuilt:fault:swapped_driver_resistance", False),
    ("unbuilt:receiver:sky130_fd_sc_hd__inv_2", False),
    ("unbuilt:view:spef", False),
    ("unbuilt:test:yosys_mapping", False),
    ("unbuilt:review:DR-6", False),
])
def test_unbuilt_row_against_configuration(tmp_path, key, has):
    found = problems(tmp_path, f"{key}  not built yet\n")
    if has:
        assert len(found) == 1 and "already has" in found[0]
    else:
        assert found == []


# left-out rows

def test_left_out_row_passes(tmp_path):
    assert problems(tmp_path, "left-out:glitch:sky130_fd_sc_hd__inv_2/A_fall/tt  worst 31 mV against 25 mV\n") == []


@pytest.mark.parametrize("key", [
    "left-out:glitch:sky130_fd_sc_hd__inv_2/A_fall",
    "left-out:glitch:sky130_fd_sc_hd__inv_2/A_fall/tt/extra",
    "left-out:glitch:sky130_fd_sc_hd__inv_2//tt",
    "left-out::sky130_fd_sc_hd__inv_2/A_fall/tt",
    "left-out:glitch",
])
def test_malformed_left_out_key_fails(tmp_path, key):
    found = problems(tmp_path, f"{key}  worst 31 mV against 25 mV\n")
    assert len(found) == 1 and "left-out:BENCH:CELL/ARC/CORNER" in found[0]


def test_left_out_row_without_error_fails(tmp_path):
    found = problems(tmp_path, "left-out:glitch:sky130_fd_sc_hd__inv_2/A_fall/tt  misses its limit\n")
    assert len(found) == 1 and "measured error" in found[0]


# lines that do not parse

@pytest.mark.parametrize("line, says", [
    ("unbuilt:cell:sky130_fd_sc_hd__nand3_1", "has no reason"),
    ("unbuilt:cell:sky130_fd_sc_hd__nand3_1   ", "has no reason"),
    ("    the cell is not characterised yet", "no key"),
    ("nand3_1 is not characterised yet", "is not a key"),
    ("mextalk: the cell is not characterised yet", "is not a key"),
    ("unbuilt:cell the cell is not characterised yet", "is not unbuilt:KIND:NAME"),
    ("unbuilt:cell:a:b the cell is not characterised yet", "is not unbuilt:KIND:NAME"),
    ("unbuilt:cells:sky130_fd_sc_hd__nand3_1 not characterised yet", "unknown kind"),
    ("unbuilt:layout:sky130_fd_sc_hd__nand3_1 not drawn yet", "unknown kind"),
])
def test_garbled_line_fails(tmp_path, line, says):
    found = problems(tmp_path, line + "\n")
    assert len(found) == 1 and says in found[0]
    assert ":3:" in found[0]


def test_repeated_key_fails(tmp_path):
    row = "unbuilt:bench:glitch  not built yet\n"
    found = problems(tmp_path, row + row)
    assert len(found) == 1 and "listed again" in found[0]


def test_comments_and_blank_lines_only_pass(tmp_path):
    path, configuration = project(tmp_path, "\n# nothing pending\n\n")
    assert pending.check(path, configuration) == ([], [])


# files that can't be read

def test_missing_pending_file_fails(tmp_path):
    path, configuration = project(tmp_path, "")
    path.unlink()
    found = pending.check(path, configuration)[1]
    assert len(found) == 1 and "missing" in found[0]


def test_unreadable_pending_file_fails(tmp_path):
    path, configuration = project(tmp_path, "")
    path.unlink()
    path.mkdir()
    found = pending.check(path, configuration)[1]
    assert len(found) == 1 and "can't be read" in found[0]


def test_missing_configuration_fails(tmp_path):
    path, configuration = project(tmp_path, "unbuilt:bench:glitch  not built yet\n")
    configuration.unlink()
    found = pending.check(path, configuration)[1]
    assert len(found) == 1 and "missing configuration" in found[0]


def test_missing_included_limits_fail(tmp_path):
    found = problems(tmp_path, "unbuilt:bench:glitch  not built yet\n", limits=None)
    assert len(found) == 1 and "mextalk.limits.toml" in found[0]


def test_garbled_configuration_fails(tmp_path):
    found = problems(tmp_path, "unbuilt:bench:glitch  not built yet\n", configuration="[library\ncells = 1\n")
    assert len(found) == 1 and "cannot read" in found[0]


def test_configuration_elsewhere_fails(tmp_path):
    path, configuration = project(tmp_path, "unbuilt:bench:glitch  not built yet\n")
    moved = configuration.rename(tmp_path / "mextalk.toml")
    found = pending.check(path, moved)[1]
    assert len(found) == 1 and "signoff/mextalk.toml" in found[0]


# command line

def test_command_prints_list_and_one_line_per_reason(tmp_path, capsys):
    path, configuration = project(tmp_path, "unbuilt:cell:sky130_fd_sc_hd__inv_2  not built yet\nmextalk:arcs  6.1 % against ngspice\nunbuilt:bench:glitch  not built yet\n")
    assert pending.main(["check", str(path), str(configuration)]) == 1
    printed = capsys.readouterr()
    assert len(printed.out.splitlines()) == 3
    reasons = printed.err.splitlines()
    assert len(reasons) == 3
    assert "already has" in reasons[0] and "accuracy check" in reasons[1] and "check fails" in reasons[2]


def test_command_counts_rows(tmp_path, capsys):
    path, configuration = project(tmp_path, "unbuilt:bench:glitch  not built yet\nunbuilt:corner:ff  not characterised yet\n")
    assert pending.main(["check", str(path), str(configuration)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith("the list holds 2 rows")


# left-out rows against the built records

def built(tmp_path: Path, drivers_left_out: bool, bus_left_out: bool = False, glitch_left_out: bool = False, pushout_left_out: bool = False, underetch: object = True) -> None:
    (tmp_path / "build/drivers").mkdir(parents=True)
    (tmp_path / "build/wires").mkdir(parents=True)
    judged = {"admitted": True, "points": 0, "reason": ""}
    unjudged = {"admitted": None, "points": 0, "reason": "no point of the under-etch case takes this part"}
    held = {"admitted": underetch, "points": 12, "reason": "worst glitch peak error 31.20 mV with the defect in the middle"}
    passed = {"glitch": {"admitted": True, "worst_err_mv": 12.0, "points": 24, "reason": ""}, "pushout": judged, "underetch": judged}
    missed = {"glitch": {"admitted": not glitch_left_out, "worst_err_mv": 55.6, "points": 24, "reason": "worst glitch peak error 55.6 mV"}, "pushout": judged, "underetch": held}
    switched = passed | {"pushout": {"admitted": not pushout_left_out, "points": 16, "reason": "worst delay error 1.40 of its bound"}, "underetch": unjudged}
    entries = [
        {"key": "sky130_fd_sc_hd__inv_2/A-Y_rise/tt", "admitted": True, "reason": "", "benches": switched},
        {"key": "sky130_fd_sc_hd__buf_8/A-X_fall/tt", "admitted": not drivers_left_out, "reason": "unseen_err_over_bound 1.57 is over the limit of 1", "benches": passed},
    ]
    holders = [{"key": "sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt", "benches": missed}]
    (tmp_path / "build/drivers/tt.json").write_text(json.dumps({"drivers": entries, "holders": holders}))
    wires = {kind: {"key": f"met2/{kind}/nominal", "admitted": not (bus_left_out and kind == "bus"), "reason": "bus ratio_c 0.285"} for kind in ("pair", "bus")}
    (tmp_path / "build/wires/met2.json").write_text(json.dumps(wires))


DRIVER_ROW = "left-out:drivers:sky130_fd_sc_hd__buf_8/A-X_fall/tt  unseen points 1.57 of the bound\n"
GLITCH_ROW = "left-out:glitch:sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt  worst glitch peak error 55.6 mV against 25 mV\n"
PUSHOUT_ROW = "left-out:pushout:sky130_fd_sc_hd__inv_2/A-Y_rise/tt  worst delay error 1.40 of its bound\n"
BUS_ROW = "left-out:wires:met2/bus/nominal  ratio of c 0.285 against 0.7\n"
UNDERETCH_ROW = "left-out:underetch:sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt  worst glitch peak error 31.20 mV with the defect in the middle against 25 mV\n"


def built_problems(tmp_path: Path, rows: str) -> list[str]:
    return pending.check(*project(tmp_path, rows), built=True)[1]


def test_left_out_parts_with_their_rows_pass(tmp_path):
    built(tmp_path, drivers_left_out=True, bus_left_out=True)
    assert built_problems(tmp_path, DRIVER_ROW + BUS_ROW) == []


def test_a_left_out_part_without_a_row_fails(tmp_path):
    built(tmp_path, drivers_left_out=True, bus_left_out=True)
    found = built_problems(tmp_path, BUS_ROW)
    assert len(found) == 1 and "A-X_fall/tt is left out" in found[0] and "has no row" in found[0]


def test_a_row_for_an_admitted_part_fails(tmp_path):
    built(tmp_path, drivers_left_out=False)
    found = built_problems(tmp_path, DRIVER_ROW)
    assert len(found) == 1 and "do not leave out" in found[0]


def test_a_holding_state_the_glitch_bench_leaves_out_needs_its_row(tmp_path):
    for folder in ("listed", "unlisted"):
        built(tmp_path / folder, drivers_left_out=False, glitch_left_out=True)
    assert built_problems(tmp_path / "listed", GLITCH_ROW) == []
    found = built_problems(tmp_path / "unlisted", "")
    assert len(found) == 1 and "left-out:glitch:sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt is left out" in found[0]


def test_a_glitch_row_for_a_part_the_bench_admits_fails(tmp_path):
    built(tmp_path, drivers_left_out=False, glitch_left_out=False)
    found = built_problems(tmp_path, GLITCH_ROW)
    assert len(found) == 1 and "do not leave out" in found[0]


def test_an_arc_the_pushout_bench_leaves_out_needs_its_row_and_one_it_admits_can_t_have_one(tmp_path):
    for folder in ("listed", "unlisted"):
        built(tmp_path / folder, drivers_left_out=False, pushout_left_out=True)
    assert built_problems(tmp_path / "listed", PUSHOUT_ROW) == []
    found = built_problems(tmp_path / "unlisted", "")
    assert len(found) == 1 and "left-out:pushout:sky130_fd_sc_hd__inv_2/A-Y_rise/tt is left out" in found[0]
    built(tmp_path / "admitted", drivers_left_out=False)
    found = built_problems(tmp_path / "admitted", PUSHOUT_ROW)
    assert len(found) == 1 and "do not leave out" in found[0]


def test_a_left_out_row_of_another_bench_is_not_held_to_the_records(tmp_path):
    built(tmp_path, drivers_left_out=False)
    assert built_problems(tmp_path, "left-out:handoff:sky130_fd_sc_hd__inv_2/A-Y_fall/tt  worst 31 mV against 25 mV\n") == []


def test_missing_or_garbled_built_records_fail(tmp_path):
    project(tmp_path, "")
    found = pending.check(tmp_path / "signoff/pending", tmp_path / "signoff/mextalk.toml", built=True)[1]
    assert len(found) == 5 and all("no built record" in line for line in found)
    built(tmp_path, drivers_left_out=False)
    (tmp_path / "build/drivers/tt.json").write_text('{"drivers": [{"key": "x"}]}')
    found = pending.check(tmp_path / "signoff/pending", tmp_path / "signoff/mextalk.toml", built=True)[1]
    assert len(found) == 4 and all("can't read which parts are left out" in line for line in found)


def test_a_record_its_benches_have_not_judged_fails(tmp_path):
    built(tmp_path, drivers_left_out=False)
    record = json.loads((tmp_path / "build/drivers/tt.json").read_text())
    del record["holders"][0]["benches"]
    (tmp_path / "build/drivers/tt.json").write_text(json.dumps(record))
    found = built_problems(tmp_path, "")
    assert len(found) == 3 and all("can't read which parts are left out" in line for line in found)


def test_a_holding_state_the_underetch_bench_leaves_out_needs_its_row(tmp_path):
    for folder in ("listed", "unlisted"):
        built(tmp_path / folder, drivers_left_out=False, underetch=False)
    assert built_problems(tmp_path / "listed", UNDERETCH_ROW) == []
    found = built_problems(tmp_path / "unlisted", "")
    assert len(found) == 1 and "left-out:underetch:sky130_fd_sc_hd__inv_2/Y_high_when_!A/tt is left out" in found[0]


def test_a_part_the_underetch_bench_has_not_judged_needs_no_row_and_can_t_have_one(tmp_path):
    for folder in ("unlisted", "listed"):
        built(tmp_path / folder, drivers_left_out=False, underetch=None)
    assert built_problems(tmp_path / "unlisted", "") == []
    found = built_problems(tmp_path / "listed", UNDERETCH_ROW)
    assert len(found) == 1 and "do not leave out" in found[0]


@pytest.mark.parametrize("verdict", ["yes", 0])
def test_a_garbled_underetch_verdict_fails(tmp_path, verdict):
    built(tmp_path, drivers_left_out=False, underetch=verdict)
    found = built_problems(tmp_path, "")
    assert len(found) == 1 and "can't read which parts are left out" in found[0] and f"has the verdict {verdict!r}" in found[0]
