"""The reader of the kit's Liberty: header thresholds, units and cell groups."""

import pytest

from mextalk.liberty.reader import KitLiberty, LibertyError, read_header, unit_value
from tests.conftest import CASES

SAMPLE = (CASES / "liberty" / "header.lib").read_text()


def test_sample_header_thresholds_by_edge():
    header = read_header(SAMPLE)
    assert header.threshold("slew_lower", "rise") == pytest.approx(0.3)
    assert header.threshold("slew_upper", "fall") == pytest.approx(0.8)
    assert header.threshold("input", "rise") == pytest.approx(0.5)
    assert header.slew_derate == pytest.approx(0.5)
    assert header.time_scale == pytest.approx(1e-9)
    assert header.capacitance_scale == pytest.approx(1e-12)


def test_kit_header_matches_its_own_text(kit_header):
    assert kit_header.thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert kit_header.thresholds["slew_upper_threshold_pct_fall"] == 80.0
    assert kit_header.thresholds["output_threshold_pct_rise"] == 50.0
    assert kit_header.nom_voltage == 1.8


def test_header_missing_a_threshold_fails():
    text = SAMPLE.replace("  slew_upper_threshold_pct_fall : 80;\n", "")
    with pytest.raises(LibertyError, match="has no slew_upper_threshold_pct_fall"):
        read_header(text)


def test_garbled_header_fails():
    with pytest.raises(LibertyError, match="output_threshold_pct_rise is .*not a number"):
        read_header(SAMPLE.replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : ;"))
    with pytest.raises(LibertyError, match="cannot parse"):
        read_header(SAMPLE.replace("voltage_unit : \"1V\";", "voltage_unit ( \"1V\" ;"))


def test_header_with_unbalanced_braces_fails():
    text = SAMPLE.replace('operating_conditions', 'x').replace('nom_voltage : 1.8;', 'nom_voltage : 1.8; group (x) {')
    with pytest.raises(LibertyError, match="unbalanced"):
        read_header(text)


def test_threshold_out_of_range_fails():
    with pytest.raises(LibertyError, match="outside 0 to 100"):
        read_header(SAMPLE.replace("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 100;"))


def test_slew_thresholds_out_of_order_fail():
    with pytest.raises(LibertyError, match="not in order"):
        read_header(SAMPLE.replace("slew_upper_threshold_pct_rise : 70;", "slew_upper_threshold_pct_rise : 30;"))


def test_comments_before_the_library_group_are_read_past():
    assert read_header("/* written by a tool */\n/* second line */\n" + SAMPLE).thresholds == read_header(SAMPLE).thresholds


def test_text_that_is_no_library_fails():
    with pytest.raises(LibertyError, match="does not start with a library group"):
        read_header("cell (x) { }")


def test_unit_values():
    assert unit_value("1kohm", "ohm") == pytest.approx(1e3)
    assert unit_value("1mA", "a") == pytest.approx(1e-3)
    assert unit_value("10ps", "s") == pytest.approx(1e-11)
    with pytest.raises(LibertyError):
        unit_value("1 furlong", "s")


def test_cell_groups_of_a_sample(tmp_path):
    path = tmp_path / "sample.lib"
    path.write_text(SAMPLE)
    cell = KitLiberty(path).cell("sample_inv")
    assert cell.area == 1.5
    assert cell.outputs["Y"]["function"] == "(!A)"
    assert [(arc.related_pin, arc.timing_sense) for arc in cell.arcs] == [("A", "negative_unate")]
    assert cell.arcs[0].tables["cell_rise"][1][0] == 3.0


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "sample.lib"
    path.write_text(SAMPLE)
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__absent_1"):
        KitLiberty(path).cell("sky130_fd_sc_hd__absent_1")


def test_table_with_too_few_values_fails(tmp_path):
    path = tmp_path / "sample.lib"
    path.write_text(SAMPLE.replace('cell_fall (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }', 'cell_fall (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2"); }'))
    with pytest.raises(LibertyError, match="values for a 2 by 2 grid"):
        KitLiberty(path).cell("sample_inv")


def test_kit_cells_read(kit, tt):
    liberty = KitLiberty(kit.liberty(tt))
    inverter = liberty.cell("sky130_fd_sc_hd__inv_2")
    assert inverter.arcs[0].timing_sense == "negative_unate"
    assert len(inverter.arcs[0].index_1) == 7
    buffer = liberty.cell("sky130_fd_sc_hd__buf_8")
    assert buffer.arcs[0].timing_sense == "positive_unate"
    assert buffer.arcs[0].index_2[-1] == pytest.approx(5.0)
