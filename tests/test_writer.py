"""The Liberty writer, read back: units, tables and what it leaves out."""

import pytest
from liberty.parser import parse_liberty

from mextalk.kit import Corner
from mextalk.liberty.reader import read_header
from mextalk.liberty.writer import render
from tests.conftest import CASES

HEADER = read_header((CASES / "liberty" / "header.lib").read_text())


def record():
    voltage = [-0.3, 0.0, 0.9, 1.8, 2.1]
    return {
        "cell": "sky130_fd_sc_hd__inv_2",
        "area": 3.7536,
        "inputs": {"A": {"rise_capacitance": 0.0041, "fall_capacitance": 0.0043}},
        "outputs": {"Y": "(!A)"},
        "arcs": [{
            "related_pin": "A",
            "pin": "Y",
            "timing_sense": "negative_unate",
            "timing_type": "combinational",
            "index_1": [0.01, 0.1, 1.0],
            "index_2": [0.001, 0.01],
            "tables": {
                "cell_rise": [[1, 2], [3, 4], [5, 6]],
                "cell_fall": [[7, 8], [9, 10], [11, 12]],
                "rise_transition": [[13, 14], [15, 16], [17, 18]],
                "fall_transition": [[19, 20], [21, 22], [23, 24]],
            },
        }],
        "holding": {"Y": {
            "high": {"liberty": {"resistances": {"steady_state_resistance_high": 2100.0, "steady_state_resistance_above_high": 2000.0}, "voltage": voltage, "current": [1e-3, 8e-4, 4e-4, 0.0, -1e-4]}},
            "low": {"liberty": {"resistances": {"steady_state_resistance_low": 730.0, "steady_state_resistance_below_low": 700.0}, "voltage": voltage, "current": [4e-4, 0.0, -1.2e-3, -1.5e-3, -1.6e-3]}},
        }},
    }


def written():
    return render(Corner("tt", "tt", 1.8, 25.0), HEADER, [record()], "mextalk liberty --corner tt")


def timing_group():
    library = parse_liberty(written())
    cell = library.get_groups("cell")[0]
    return cell, cell.get_groups("pin")[1].get_groups("timing")[0]


def test_first_line_names_the_command():
    assert written().splitlines()[0].startswith("/* Written by `mextalk liberty --corner tt`")


def test_header_thresholds_follow_the_kit_header():
    library = parse_liberty(written())
    assert float(library["slew_lower_threshold_pct_rise"]) == 30.0
    assert float(library["slew_upper_threshold_pct_fall"]) == 80.0
    assert float(library["slew_derate_from_library"]) == 0.5


def test_resistances_in_the_library_unit():
    _, timing = timing_group()
    # 2100 ohm in the header's unit of 1 kohm
    assert float(timing["steady_state_resistance_high"]) == pytest.approx(2.1)
    assert float(timing["steady_state_resistance_low"]) == pytest.approx(0.73)
    assert float(timing["steady_state_resistance_below_low"]) == pytest.approx(0.70)


def test_currents_in_the_library_unit_and_by_level():
    _, timing = timing_group()
    high = timing.get_group("steady_state_current_high").get_array("values").ravel()
    low = timing.get_group("steady_state_current_low").get_array("values").ravel()
    # 1e-3 A out of the pin is 1 in the header's unit of 1 mA
    assert high[0] == pytest.approx(1.0)
    assert low[2] == pytest.approx(-1.2)


def test_tables_keep_their_rows_and_columns():
    _, timing = timing_group()
    rise = timing.get_group("cell_rise")
    assert rise.get_array("values")[2][0] == 5.0
    assert list(rise.get_array("index_1").ravel()) == [0.01, 0.1, 1.0]
    assert timing.get_group("fall_transition").get_array("values")[0][1] == 20.0


def test_pin_capacitances_and_area():
    cell, _ = timing_group()
    pin = cell.get_groups("pin")[0]
    assert float(pin["rise_capacitance"]) == pytest.approx(0.0041)
    assert float(pin["capacitance"]) == pytest.approx(0.0042)
    assert float(cell["area"]) == pytest.approx(3.7536)
