import pytest

from irstage import logic

NAND2 = "sky130_fd_sc_hd__nand2_1"


def test_side_states_and_senses():
    assert logic.side_states(NAND2, ["A", "B"], "Y", "A") == [({"B": 1}, "negative_unate")]
    assert logic.side_states(NAND2, ["A", "B"], "Y", "B") == [({"A": 1}, "negative_unate")]
    states = logic.side_states("sky130_fd_sc_hd__a22oi_1", ["A1", "A2", "B1", "B2"], "Y", "A1")
    assert [state for state, _ in states] == [{"A2": 1, "B1": 0, "B2": 0},
                                              {"A2": 1, "B1": 0, "B2": 1},
                                              {"A2": 1, "B1": 1, "B2": 0}]
    assert {sense for _, sense in states} == {"negative_unate"}


def test_mux_select_is_non_switching_where_its_data_agree():
    states = logic.side_states("sky130_fd_sc_hd__mux2i_1", ["A0", "A1", "S"], "Y", "S")
    assert states == [({"A0": 0, "A1": 1}, "negative_unate"),
                      ({"A0": 1, "A1": 0}, "positive_unate")]


def test_enable_switches_no_function_output():
    assert logic.side_states("sky130_fd_sc_hd__einvp_1", ["A", "TE"], "Z", "TE") == []


def test_enabled_side_states_leave_out_a_disabled_output():
    einvp = "sky130_fd_sc_hd__einvp_1"
    assert logic.side_states(einvp, ["A", "TE"], "Z", "A") == [({"TE": 0}, "negative_unate"),
                                                              ({"TE": 1}, "negative_unate")]
    assert logic.enabled_side_states(einvp, ["A", "TE"], "Z", "A") == [
        ({"TE": 1}, "negative_unate")]
    assert logic.disabled(einvp, "Z", {"A": 1, "TE": 0})
    assert not logic.disabled(einvp, "Z", {"A": 1, "TE": 1})
    assert not logic.disabled(NAND2, "Y", {"A": 0, "B": 0})
    assert logic.enabled_side_states(NAND2, ["A", "B"], "Y", "A") == logic.side_states(
        NAND2, ["A", "B"], "Y", "A")


def test_arc_cases_of_a_three_state_cell_are_the_enabled_ones():
    from irstage import library

    class Model:
        cell = "sky130_fd_sc_hd__einvp_1"
        inputs = ["A", "TE"]

    cases = library.arc_cases(Model, "Z")
    assert [(case.pin, case.state, case.input_rising) for case, _ in cases] == [
        ("A", {"TE": 1}, True), ("A", {"TE": 1}, False)]


def test_conditions():
    assert logic.when({"A": 1, "B": 0}) == "A&!B"
    assert logic.sdf_cond({"A": 1, "B": 0}) == "A == 1'b1 && B == 1'b0"
    assert logic.when({}) is None and logic.sdf_cond({}) is None


def test_evaluate():
    assert logic.evaluate("!(A0&!S | A1&S)", {"A0": 1, "A1": 0, "S": 1}) == 1
    assert logic.evaluate("!(A0&!S | A1&S)", {"A0": 1, "A1": 0, "S": 0}) == 0


def test_missing_value_or_function_refused():
    with pytest.raises(logic.LogicError, match="no value for B"):
        logic.evaluate("!(A&B)", {"A": 1})
    with pytest.raises(logic.LogicError, match="nokit"):
        logic.function("sky130_fd_sc_hd__nokit_1", "Y")
    with pytest.raises(logic.LogicError, match="pin Z"):
        logic.function(NAND2, "Z")
