"""Liberty functions and the input states they imply."""

import pytest

from mextalk import logic


def test_operators_and_precedence():
    function = logic.parse_function("(A1&A2) | !B1")
    assert function.evaluate({"A1": 1, "A2": 1, "B1": 1}) == 1
    assert function.evaluate({"A1": 1, "A2": 0, "B1": 1}) == 0
    assert function.evaluate({"A1": 0, "A2": 0, "B1": 0}) == 1
    assert logic.parse_function("A B'").evaluate({"A": 1, "B": 0}) == 1
    assert logic.parse_function("A ^ B").evaluate({"A": 1, "B": 1}) == 0
    assert logic.parse_function("A + B * C").evaluate({"A": 0, "B": 1, "C": 0}) == 0


def test_inverter_and_buffer_states():
    inverter = logic.parse_function("(!A)")
    assert logic.sensitising_states(inverter, "A", ["A"]) == [{"side": {}, "sense": "negative_unate"}]
    assert logic.holding_states(inverter, ["A"], 1) == [{"A": 0}]
    buffer = logic.parse_function("(A)")
    assert logic.sensitising_states(buffer, "A", ["A"]) == [{"side": {}, "sense": "positive_unate"}]


def test_nand3_side_states_and_holders():
    nand = logic.parse_function("(!((A&B)&C))")
    assert logic.sensitising_states(nand, "A", ["A", "B", "C"]) == [{"side": {"B": 1, "C": 1}, "sense": "negative_unate"}]
    assert len(logic.holding_states(nand, ["A", "B", "C"], 1)) == 7
    assert logic.holding_states(nand, ["A", "B", "C"], 0) == [{"A": 1, "B": 1, "C": 1}]


def test_mux_select_is_not_unate():
    mux = logic.parse_function("(A0&!S) | (A1&S)")
    states = logic.sensitising_states(mux, "S", ["A0", "A1", "S"])
    assert [state["side"] for state in states] == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert logic.arc_sense(states) == "non_unate"
    assert logic.state_label({"A0": 0, "A1": 1}) == "!A0&A1"


def test_garbled_functions_fail():
    for text in ["(A&", "A &| B", "(A))", "A $ B", ""]:
        with pytest.raises(logic.FunctionError):
            logic.parse_function(text)


def test_pin_that_is_no_input_fails():
    with pytest.raises(logic.FunctionError):
        logic.sensitising_states(logic.parse_function("A"), "B", ["A"])
    with pytest.raises(logic.FunctionError, match="no value for pin B"):
        logic.parse_function("A&B").evaluate({"A": 1})
