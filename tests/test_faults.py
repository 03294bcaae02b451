"""Each fault patch, applied to a copy, fails its own row where the clean copy passes it, without a crash."""

import json
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from mextalk import kit
from mextalk.drivers import stage as drivers_stage
from mextalk.drivers.model import Driver
from tests.conftest import ROOT, bench_figures, copy_signoff
from tests.test_dcalc import bus_project, dcalc_figures

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"

# Made-up drivers in the range of the fitted ones: a flat td and tc over a wide grid, so
# that every effective capacitance of these cases lies inside it.
DRIVERS = {(INV, "rise"): (3700.0, 1.2e-15), (INV, "fall"): (1500.0, 1.1e-15), (BUF, "rise"): (940.0, 5.6e-15), (BUF, "fall"): (380.0, 11.3e-15)}

CASES = """receiver = "sky130_fd_sc_hd__inv_2"
slew_ns = 0.1
cases = [
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "low", length_um = 150},
]
"""


def records(copy):
    entries = []
    for (cell, edge), (rs, cs) in DRIVERS.items():
        pin = "X" if cell == BUF else "Y"
        flat = ((20e-12, 20e-12), (20e-12, 20e-12))
        slow = ((30e-12, 30e-12), (30e-12, 30e-12))
        driver = Driver(cell, "A", pin, "", edge, rs, cs, (1e-11, 2e-9), (1e-16, 1e-11), flat, slow)
        entries.append(driver.to_record() | {"key": f"{cell}/A-{pin}_{edge}/tt", "admitted": True, "reason": ""})
    (copy / "build/drivers").mkdir(parents=True)
    (copy / "build/drivers/tt.json").write_text(json.dumps({"corner": {"name": "tt"}, "shape": entries[0]["shape"], "drivers": entries}))
    pair = {"r_per_um": 0.8933, "c_per_um": 41.39e-18, "cm_per_um": 113.64e-18, "admitted": True, "reason": ""}
    (copy / "build/wires").mkdir(parents=True)
    (copy / "build/wires/met2.json").write_text(json.dumps({"pair": pair, "bus": pair | {"admitted": False}}))
    (copy / "build/cells/tt").mkdir(parents=True)
    for cell in (INV, BUF):
        record = {"inputs": {"A": {"rise_capacitance": 0.0041, "fall_capacitance": 0.0041}}, "failures": []}
        (copy / f"build/cells/tt/{cell}.json").write_text(json.dumps(record))


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the sources with records and a short case list of its own."""
    copy = tmp_path_factory.mktemp("project")
    for folder in ("mextalk", "decks", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    copy_signoff(copy, [INV, BUF])
    (copy / "tests/cases/points/ladder.toml").write_text(CASES)
    records(copy)
    return copy


def figures(folder):
    return bench_figures(folder, "ladder")


def limits():
    configuration = kit.configuration(ROOT)
    return {row["figure"].split(".", 1)[1]: row["max"] for row in configuration["spec"] if row["figure"].startswith("ladder.")}


def faults():
    configuration = tomllib.loads((ROOT / "signoff/mextalk.toml").read_text())
    return [entry for entry in configuration["fault"] if entry["patch"].startswith("tests/faults/") and entry["fails"].startswith("spec:ladder_")]


def test_every_ladder_figure_passes_on_the_clean_copy(project):
    printed = figures(project)
    bars = limits()
    assert set(printed) == set(bars)
    for name, bar in bars.items():
        assert printed[name] <= bar, name


@pytest.mark.parametrize("fault", faults(), ids=lambda entry: entry["name"])
def test_each_patch_fails_its_own_row_with_a_figure(fault, project, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(project, copy)
    patch = (ROOT / fault["patch"]).read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, input=patch, text=True, check=True)

    row = fault["fails"].split(":", 1)[1]
    (spec,) = [entry for entry in kit.configuration(ROOT)["spec"] if entry["name"] == row]
    figure = spec["figure"].split(".", 1)[1]
    printed = figures(copy)
    assert figure in printed
    assert printed[figure] > spec["max"]


def test_both_ladder_faults_are_listed():
    assert sorted(entry["name"] for entry in faults()) == ["differential_sign", "swapped_driver_resistance"]


# the under-etch fault

UNDERETCH_FAULT = "defect_spread_division"

# One point of the thesis's defect, whose victim settles at its DC offset without turning back,
# at a slew off the made-up drivers' slew grid.
UNDERETCH_CASE = (ROOT / "tests/cases/underetch/one_point.toml").read_text()


def holding_record(copy):
    """inv_2's cells record with holding curves from the cells stage's own sweep, run in the copy."""
    from mextalk.cells.board import HoldingBoard
    from mextalk.cells.stage import holding_curves, plan_cell, sweep_holders
    from mextalk.liberty.reader import KitLiberty
    from mextalk.spice.pool import tasks

    found = kit.Kit.from_environment()
    corner = kit.corner("tt", ROOT)
    _, holders, facts = plan_cell(KitLiberty(found.liberty(corner)), found, INV)

    # the sweep's cache and run folder go under the copy, not the project's build
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(copy)
        patch.setenv("OMP_NUM_THREADS", "1")
        (sweep,) = tasks(sweep_holders, [(HoldingBoard(found, corner, holders), copy / "build/run/cells/tt/holding")], 1)
    holding, failures = holding_curves(corner, holders, sweep)
    assert failures == [] and set(holding["Y"]) == {"low", "high"}
    return {"inputs": {"A": {"rise_capacitance": 0.0041, "fall_capacitance": 0.0041}}, "outputs": facts["outputs"], "holding": holding, "failures": []}


def underetch_records(copy):
    cells = {INV: holding_record(copy)}
    flat = ((20e-12, 20e-12), (20e-12, 20e-12))
    slow = ((30e-12, 30e-12), (30e-12, 30e-12))
    entries = []
    for edge, rs, cs in (("rise", 2121.0, 1.1e-15), ("fall", 715.0, 1.2e-15)):
        driver = Driver(INV, "A", "Y", "", edge, rs, cs, (1e-11, 2e-9), (1e-16, 1e-11), flat, slow)
        entries.append(driver.to_record() | {"key": f"{INV}/A-Y_{edge}/tt", "admitted": True, "reason": ""})
    holders = drivers_stage.holders(cells, "tt")
    (copy / "build/drivers").mkdir(parents=True)
    (copy / "build/drivers/tt.json").write_text(json.dumps({"corner": {"name": "tt"}, "shape": entries[0]["shape"], "drivers": entries, "holders": holders}))
    pair = {"r_per_um": 0.8933, "c_per_um": 41.39e-18, "cm_per_um": 113.64e-18, "admitted": True, "reason": ""}
    (copy / "build/wires").mkdir(parents=True)
    (copy / "build/wires/met2.json").write_text(json.dumps({"pair": pair, "bus": pair | {"admitted": False}}))
    (copy / "build/cells/tt").mkdir(parents=True)
    (copy / f"build/cells/tt/{INV}.json").write_text(json.dumps(cells[INV]))


@pytest.fixture(scope="module")
def underetch_project(tmp_path_factory):
    """A copy of the sources with inv_2's real holding curves, made-up drivers and a one-point case."""
    copy = tmp_path_factory.mktemp("underetch")
    for folder in ("mextalk", "decks", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    copy_signoff(copy, [INV])
    (copy / "tests/cases/underetch/thesis.toml").write_text(UNDERETCH_CASE)
    underetch_records(copy)
    return copy


def underetch_bench(folder):
    environment = dict(os.environ, MEXTALK_JOBS="1", OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder / "bench"))
    return subprocess.Popen([sys.executable, "-m", "mextalk.bench", "underetch", "--corner", "tt"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment)


def underetch_figures(folder, running):
    """The figures the bench printed, and its record."""
    stdout, stderr = running.communicate(timeout=300)
    assert running.returncode == 0, stderr
    printed = {}
    for line in stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed, json.loads((folder / "bench/underetch.json").read_text())


def test_the_underetch_fault_fails_its_mid_row_and_the_clean_copy_passes_it(underetch_project, tmp_path):
    configuration = kit.configuration(ROOT)
    (fault,) = [entry for entry in configuration["fault"] if entry["name"] == UNDERETCH_FAULT]
    (spec,) = [entry for entry in configuration["spec"] if entry["name"] == fault["fails"].split(":", 1)[1]]
    figure = spec["figure"].split(".", 1)[1]
    limit = spec["max"]
    bars = {row["figure"].split(".", 1)[1]: row["max"] for row in configuration["spec"] if row["figure"].startswith("underetch.") and "max" in row}

    copy = tmp_path / "copy"
    shutil.copytree(underetch_project, copy)
    patch = (ROOT / fault["patch"]).read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, input=patch, text=True, check=True)

    # both copies run side by side, each with one worker and a folder of its own
    clean_run, patched_run = underetch_bench(underetch_project), underetch_bench(copy)
    clean, clean_record = underetch_figures(underetch_project, clean_run)
    patched, patched_record = underetch_figures(copy, patched_run)

    assert figure in bars
    for name, bar in bars.items():
        assert clean[name] <= bar, name
    assert all(verdict["admitted"] for verdict in clean_record["parts"].values())
    (point,) = clean_record["points"]
    assert point["middle"]["ngspice_peak_mv"] == pytest.approx(point["middle"]["ngspice_offset_mv"], abs=0.1)

    # The bench leaves out every part of a point past the limit and takes its figures over the
    # admitted points alone, so the patched copy records the point's error and prints no mid figure.
    (point,) = patched_record["points"]
    assert point["middle"]["peak_err_mv"] > limit
    assert not any(verdict["admitted"] for verdict in patched_record["parts"].values())
    assert figure not in patched and patched["rejected_cases"] == 0


# the coupling fault

COUPLING_FAULT = "coupling_unit_scale"


def test_the_coupling_fault_fails_the_dcalc_row_and_the_clean_copy_passes_it(tmp_path):
    configuration = kit.configuration(ROOT)
    listed = [entry for entry in configuration["fault"] if entry["name"] == COUPLING_FAULT]
    assert len(listed) == 1, f"signoff/mextalk.toml must list the [[fault]] {COUPLING_FAULT} once"
    row = listed[0]["fails"].split(":", 1)[1]
    specs = [entry for entry in configuration["spec"] if entry["name"] == row]
    assert len(specs) == 1 and specs[0]["figure"].startswith("dcalc."), f"the fault fails {row}, which must be one dcalc spec row"
    spec = specs[0]
    figure = spec["figure"].split(".", 1)[1]

    project = bus_project(tmp_path / "clean", kit.Kit.from_environment(), kit.corner("tt", ROOT))
    clean, _ = dcalc_figures(project)
    assert clean[figure] <= spec["max"]

    # The copy takes the clean run's ngspice cache, so only OpenSTA and the SPEF writer run again.
    copy = tmp_path / "copy"
    shutil.copytree(project, copy)
    patch = (ROOT / listed[0]["patch"]).read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, input=patch, text=True, check=True)
    patched, record = dcalc_figures(copy)
    assert patched[figure] > spec["max"]
    assert patched["rejected_cases"] == 0
    assert len(record["comparisons"]) == 8 * 2 * 2


def test_every_listed_fault_has_a_test_that_applies_it():
    listed = [entry["name"] for entry in tomllib.loads((ROOT / "signoff/mextalk.toml").read_text())["fault"]]
    applied = [entry["name"] for entry in faults()] + [UNDERETCH_FAULT, COUPLING_FAULT]
    assert sorted(listed) == sorted(applied)
