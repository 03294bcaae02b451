"""The wires stage: the per-um fit, the readers of Magic and OpenRCX output, and a real run."""

import shutil
from pathlib import Path

import pytest

from mextalk.bench import BenchError
from mextalk.bench.wires import figures
from mextalk.report import _field_lines, _matrix_rows, _wire_rows
from mextalk.wires import Layout, Parasitics, WiresError, magic, openrcx
from mextalk.wires.stage import (
    KIT_FILES, LAYOUT_RATIOS, coupling, extract, field_checks, field_ratios, fit_matrix, hand_r_per_um, judge, matrix_totals, past_bar, per_um,
    victim_values,
)
from mextalk.wires.tech_lef import layer_rules
from tests.conftest import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures"
PAIR_100 = Layout("pair", 2, 100.0)


# per-um fit

def test_per_um_comes_from_the_difference_of_the_lengths():
    # Magic's whole-ohm R of the pair: 804 ohm over 900 um, and 89 ohm at 100 um lies 0.37 % off
    value, error = per_um("r", {100.0: 89.0, 1000.0: 893.0})
    assert value == pytest.approx(804 / 900)
    assert error == pytest.approx(100 * (1 - 0.89 / (804 / 900)))


@pytest.mark.parametrize("bad", ["r:w0", "c:w0"])
def test_linearity_just_past_two_percent_fails_and_just_inside_passes(bad):
    # per-um 1 in both: X(100) = 102.1 is 2.1 % off, 101.9 is 1.9 % off
    good = "c:w0" if bad == "r:w0" else "r:w0"
    record = fit_matrix("pair", "Magic", {100.0: {bad: 102.1, good: 101.9}, 1000.0: {bad: 1002.1, good: 1001.9}})
    assert record[f"{bad[0]}_per_um"]["w0"] == pytest.approx(1.0)
    assert record["linearity_err_pct"] == pytest.approx({bad: 2.1, good: 1.9})
    assert past_bar("Magic pair", record["linearity_err_pct"], 2.0) == [f"Magic pair {bad}: X(L)/L lies 2.10 % from the per-um value, past 2 %"]


def test_a_quantity_that_does_not_grow_with_length_fails():
    with pytest.raises(WiresError, match="does not grow with length"):
        per_um("c", {100.0: 5.0, 1000.0: 5.0})


# five-wire matrix

BUS_100 = Layout("bus", 5, 100.0)


def bus_parasitics(scale: float, couplings: dict[tuple[str, str], float]) -> Parasitics:
    parasitics = Parasitics()
    for k, wire in enumerate(BUS_100.wires):
        parasitics.resistance[wire] = 0.9 * scale
        parasitics.ground[wire] = (40e-18 if k in (0, 4) else 5e-18) * scale
    for (first, second), value in couplings.items():
        parasitics.couple(first, second, value * scale)
    return parasitics


ADJACENT = {("w0", "w1"): 110e-18, ("w1", "w2"): 113e-18, ("w2", "w3"): 113e-18, ("w3", "w4"): 110e-18}


def test_the_matrix_holds_every_wire_and_coupling_and_reads_an_absent_one_as_zero():
    by_length = {length: matrix_totals(BUS_100, bus_parasitics(length, {**ADJACENT, ("w1", "w3"): 4e-18})) for length in (100.0, 1000.0)}
    matrix = fit_matrix("bus", "Magic", by_length)
    assert matrix["c_per_um"] == pytest.approx({"w0": 40e-18, "w1": 5e-18, "w2": 5e-18, "w3": 5e-18, "w4": 40e-18})
    assert sorted(matrix["cm_per_um"]) == ["w0:w1", "w1:w2", "w1:w3", "w2:w3", "w3:w4"]
    assert coupling(matrix, "w3", "w1") == pytest.approx(4e-18)
    assert coupling(matrix, "w0", "w2") == 0.0
    values = victim_values(BUS_100, matrix)
    assert values["cm_per_um"] == pytest.approx(113e-18) and values["cm_next_but_one_per_um"] == pytest.approx(0.0)


def test_a_coupling_given_at_one_length_only_fails():
    by_length = {100.0: matrix_totals(BUS_100, bus_parasitics(100.0, {**ADJACENT, ("w0", "w2"): 3e-18})),
                 1000.0: matrix_totals(BUS_100, bus_parasitics(1000.0, ADJACENT))}
    with pytest.raises(WiresError, match=r"different matrix entries: \['cm:w0:w2'\]"):
        fit_matrix("bus", "Magic", by_length)


def test_a_coupling_that_differs_by_side_or_leaves_the_layout_fails():
    parasitics = bus_parasitics(100.0, ADJACENT)
    parasitics.coupling["w1"]["w2"] *= 1.01
    with pytest.raises(WiresError, match="differs by side"):
        matrix_totals(BUS_100, parasitics)
    parasitics = bus_parasitics(100.0, {**ADJACENT, ("w4", "w7"): 1e-18})
    with pytest.raises(WiresError, match="not both wires of the layout"):
        matrix_totals(BUS_100, parasitics)


def solved(c_inner: dict[str, float], next_but_one: dict[str, float]) -> dict:
    return {"c_per_um": {"w0": 45e-18, **c_inner, "w4": 45e-18},
            "cm_per_um": {"w0:w1": 100e-18, "w1:w2": 100e-18, "w2:w3": 100e-18, "w3:w4": 100e-18, **next_but_one}}


MAGIC_BUS = {"c_per_um": {"w0": 41e-18, "w1": 4.8e-18, "w2": 4.8e-18, "w3": 4.8e-18, "w4": 41e-18},
             "cm_per_um": {"w0:w1": 113e-18, "w1:w2": 113e-18, "w2:w3": 113e-18, "w3:w4": 113e-18}}


def test_the_field_checks_pass_just_inside_the_bar_and_fail_just_past_it():
    inside = field_checks(BUS_100, MAGIC_BUS, solved({"w1": 6.79e-18, "w2": 6.0e-18, "w3": 6.0e-18}, {"w0:w2": 1.99e-18}), 2.0)
    assert inside["c_err_af"] == pytest.approx(1.99) and inside["next_err_af"] == pytest.approx(1.99)
    assert inside["reasons"] == []
    past = field_checks(BUS_100, MAGIC_BUS, solved({"w1": 6.81e-18, "w2": 6.0e-18, "w3": 6.0e-18}, {"w0:w2": 2.01e-18}), 2.0)
    assert past["reasons"] == ["bus ground c of w1 lies 2.01 aF/um from the field solve, past 2",
                               "bus second-neighbour coupling of w0:w2 lies 2.01 aF/um from the field solve, past 2"]


@pytest.mark.parametrize("worse, better, worse_pair, better_pair", [("w1", "w3", "w0:w2", "w2:w4"), ("w3", "w1", "w2:w4", "w0:w2")])
def test_the_field_checks_take_the_worst_wire_in_either_order(worse, better, worse_pair, better_pair):
    field = solved({worse: 7.3e-18, "w2": 5e-18, better: 5.8e-18}, {worse_pair: 1.5e-18, better_pair: 0.5e-18})
    checks = field_checks(BUS_100, MAGIC_BUS, field, 2.0)
    assert checks["worst_c"] == worse and checks["c_err_af"] == pytest.approx(2.5)
    assert checks["worst_next"] == worse_pair and checks["next_err_af"] == pytest.approx(1.5)


@pytest.mark.parametrize("quantity, value, reason", [
    ("c", 0.69, "field solve ratio_c_magic 0.69 is under the limit of 0.7"),
    ("c", 1.44, "field solve ratio_c_magic 1.44 is over the limit of 1.43"),
    ("cm", 0.69, "field solve ratio_cm_magic 0.69 is under the limit of 0.7"),
])
def test_the_field_solve_just_past_its_ratio_on_the_pair_is_named(quantity, value, reason):
    pair = {"c_per_um": 40e-18, "cm_per_um": 110e-18, "second_source": {"openrcx": {"c_per_um": 40e-18, "cm_per_um": 110e-18}}}
    pair["field"] = {"c_per_um": 40e-18, "cm_per_um": 110e-18}
    pair["field"][f"{quantity}_per_um"] = value * pair[f"{quantity}_per_um"]
    bounds = {"c": (0.7, 1.43), "cm": (0.7, 1.43)}
    ratios, misses = field_ratios(pair, bounds)
    assert ratios[f"ratio_{quantity}_magic"] == pytest.approx(value)
    assert misses[0] == reason
    pair["field"][f"{quantity}_per_um"] = 0.7 * pair[f"{quantity}_per_um"]
    assert field_ratios(pair, bounds)[1] == []


def layout(error, ratio, admitted=True):
    return {
        "matrix": {"linearity_err_pct": {"r:w1": 0.1, "c:w1": error}},
        "second_source": {"ratio_c": ratio, "ratio_cm": 1.1, "ratio_r": 1.0, "ratio_total_c": 0.99,
                          "openrcx": {"matrix": {"linearity_err_pct": {"r:w1": 0.0, "c:w1": 0.0}}}},
        "field_checks": {"c_err_af": 1.2, "next_err_af": 1.7},
        "admitted": admitted,
        "reason": "" if admitted else "left out for the test",
    }


FIELD = {"ratio_c_magic": 1.05, "ratio_c_openrcx": 0.85, "ratio_cm_magic": 0.95, "ratio_cm_openrcx": 1.02}


@pytest.mark.parametrize("worse", ["pair", "bus"])
def test_the_bench_prints_the_worst_linearity_and_each_ratio_of_each_admitted_layout(worse):
    record = {"pair": layout(1.5 if worse == "pair" else 0.5, 0.8), "bus": layout(1.5 if worse == "bus" else 0.5, 0.75), "field": FIELD}
    assert figures(record) == [
        ("linearity_err_pct", 1.5),
        ("second_ratio_c", 0.8),
        ("second_ratio_cm", 1.1), ("second_ratio_cm", 1.1),
        ("second_ratio_r", 1.0), ("second_ratio_r", 1.0),
        ("second_ratio_total_c", 0.99), ("second_ratio_total_c", 0.99),
        ("field_ratio_c", 1.05), ("field_ratio_c", 0.85),
        ("field_ratio_cm", 0.95), ("field_ratio_cm", 1.02),
        ("bus_field_c_err_af", 1.2), ("bus_field_next_err_af", 1.7),
    ]


def test_a_left_out_layout_stays_out_of_the_figures_and_none_admitted_fails():
    record = {"pair": layout(0.5, 0.8), "bus": layout(2.2, 0.3, admitted=False), "field": FIELD}
    assert figures(record) == [
        ("linearity_err_pct", 0.5), ("second_ratio_c", 0.8), ("second_ratio_cm", 1.1), ("second_ratio_r", 1.0), ("second_ratio_total_c", 0.99),
        ("field_ratio_c", 1.05), ("field_ratio_c", 0.85), ("field_ratio_cm", 0.95), ("field_ratio_cm", 1.02),
    ]
    record["pair"]["admitted"] = False
    with pytest.raises(BenchError, match="no layout is admitted"):
        figures(record)


@pytest.mark.parametrize("order", [("inside", "past"), ("past", "inside")])
def test_a_layout_just_past_a_bar_is_left_out_and_one_just_inside_is_not(order):
    entries = {"inside": layout(1.99, 0.7), "past": layout(2.01, 0.69)}
    found = {name: judge(name, entries[name], 2.0, {"c": (0.7, 1.43), "cm": (0.7, 1.43), "r": (0.7, 1.43)}) for name in order}
    assert found["inside"] == []
    assert found["past"] == ["Magic past c:w1: X(L)/L lies 2.01 % from the per-um value, past 2 %", "past ratio_c 0.69 is under the limit of 0.7"]


def test_the_bus_is_not_held_to_openrcx_by_its_ground_c():
    assert "c" not in LAYOUT_RATIOS["bus"] and "total_c" in LAYOUT_RATIOS["bus"] and "cm" in LAYOUT_RATIOS["bus"]
    entry = layout(0.5, 0.285)
    assert judge("bus", entry, 2.0, {ratio: (0.7, 1.43) for ratio in LAYOUT_RATIOS["bus"]}) == []


# Magic output

def magic_folder(tmp_path: Path, replace: tuple[str, str, str | None] | None = None) -> Path:
    """The fixture with one text replaced, or cut short after it when the replacement is None."""
    for suffix in ("ext", "spice"):
        text = (FIXTURES / f"magic_pair_100.{suffix}").read_text()
        if replace and replace[0] == suffix:
            assert replace[1] in text
            if replace[2] is None:
                text = text[:text.index(replace[1]) + len(replace[1])] + "\n"
            else:
                text = text.replace(replace[1], replace[2], 1)
        (tmp_path / f"pair_100.{suffix}").write_text(text)
    return tmp_path


def test_magic_output_of_the_pair_reads_as_extracted(tmp_path):
    parasitics = magic.read(PAIR_100, magic_folder(tmp_path))
    assert parasitics.resistance == {"w0": 89.0, "w1": 89.0}
    assert parasitics.ground["w1"] == pytest.approx(4.14926e-15)
    assert parasitics.coupling == {"w0": {"w1": pytest.approx(11.3636e-15)}, "w1": {"w0": pytest.approx(11.3636e-15)}}


def test_missing_magic_output_fails(tmp_path):
    with pytest.raises(WiresError, match="Magic wrote no .*pair_100.ext"):
        magic.read(PAIR_100, tmp_path)


@pytest.mark.parametrize("replace, message", [
    (("ext", 'node "w0" 89 4149.26', None), "a node line of 4 words, not 55"),
    (("ext", '"w0" 89', '"w0" 8x9'), "'8x9' is not a number"),
    (("ext", '"w0"', '"w_0_0#"'), "node 'w_0_0#' is none of the wires"),
    (("spice", "11.3636f", "11.36.36f"), "cannot read the capacitance '11.36.36f'"),
    (("spice", "C0 w1 w0 11.3636f", "R0 w1 w0 89"), "expected only capacitors"),
])
def test_garbled_magic_output_fails(tmp_path, replace, message):
    with pytest.raises(WiresError, match=message):
        magic.read(PAIR_100, magic_folder(tmp_path, replace))


def test_a_missing_tool_fails(tmp_path, monkeypatch, kit):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WiresError, match="magic is not on PATH"):
        magic.extract(PAIR_100, tmp_path / "run", kit.root / KIT_FILES["magicrc"], ROOT / magic.SCRIPT)


# OpenRCX output

def test_spef_units_come_from_its_header_and_r_runs_pin_to_pin():
    parasitics = openrcx.read_spef(CASES / "wires" / "chain.spef.txt", ["w0", "w1"])
    assert parasitics.resistance == pytest.approx({"w0": 300.0, "w1": 1000.0})
    assert parasitics.ground == pytest.approx({"w0": 4e-15, "w1": 4e-15})
    assert parasitics.coupling == {"w0": {"w1": pytest.approx(6e-15)}, "w1": {"w0": pytest.approx(6e-15)}}


def test_an_openrcx_run_that_writes_no_spef_fails(tmp_path, monkeypatch, kit):
    fake = tmp_path / "bin" / "openroad"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    with pytest.raises(WiresError, match="OpenRCX wrote no SPEF .*pair_100.spef"):
        openrcx.extract(PAIR_100, tmp_path / "run", kit.root / KIT_FILES["tech_lef"], kit.root / KIT_FILES["rcx_rules"], ROOT / openrcx.SCRIPT)


# hand calculation

def test_sheet_resistance_over_width_by_hand(kit):
    # 0.125 ohm per square over 0.14 um is 0.892857 ohm/um
    rules = layer_rules(kit.root / KIT_FILES["tech_lef"], "met2")
    assert rules["rpersq"] == 0.125
    assert rules["direction"] == "VERTICAL" and rules["width"] == 0.14
    assert hand_r_per_um(rules) == pytest.approx(0.892857, rel=1e-5)


# the real stage

def test_the_stage_end_to_end(tmp_path):
    for name in ("magic", "openroad"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH; this test needs it")
    record = extract(out=tmp_path, run_root=tmp_path)
    assert (tmp_path / "met2.json").is_file()

    # each layout is admitted exactly when every figure meets its bar
    for kind in ("pair", "bus"):
        entry = record[kind]
        linearity = {**entry["matrix"]["linearity_err_pct"], **{f"openrcx {q}": e for q, e in entry["second_source"]["openrcx"]["matrix"]["linearity_err_pct"].items()}}
        misses = [f"linearity {quantity}" for quantity, error in linearity.items() if error > 2]
        misses += [f"ratio_{ratio}" for ratio in LAYOUT_RATIOS[kind] if not 0.7 <= entry["second_source"][f"ratio_{ratio}"] <= 1.43]
        if kind == "bus":
            misses += [name for name in ("c_err_af", "next_err_af") if entry["field_checks"][name] > 2]
            misses += [f"field {name}" for name, value in record["field"].items() if name.startswith("ratio_") and not 0.7 <= value <= 1.43]
        assert entry["admitted"] == (not misses), (kind, misses, entry["reason"])
    assert record["pair"]["admitted"], record["pair"]["reason"]

    # the bus's matrix holds every wire, and the field solve sees what the extractors leave out
    bus = record["bus"]
    assert sorted(bus["matrix"]["c_per_um"]) == ["w0", "w1", "w2", "w3", "w4"]
    assert {"w0:w1", "w1:w2", "w2:w3", "w3:w4"} <= set(bus["matrix"]["cm_per_um"])
    assert {"w0:w2", "w1:w3", "w2:w4"} <= set(bus["field"]["matrix"]["cm_per_um"])

    # the report's tables read the record as the stage writes it
    assert len(_wire_rows(record)) == 8
    matrix = _matrix_rows(bus)
    assert len(matrix) == 5 + 10
    assert any(row.startswith("| cm w0-w2 |  |  | ") for row in matrix), matrix
    assert "the bar for each is 2 aF/um" in " ".join(_field_lines(record))
