import itertools

import pytest

from ovlet.characterize.logic import LogicError, evaluate, names, parse, setting

MUX = "(D&!SCE)|(SCD&SCE)"


# evaluation
# each precedence row has levels at which the other grouping gives the other value
@pytest.mark.parametrize("text, levels, value", [
    ("!A&B", {"A": 0, "B": 0}, 0),
    ("!(A&B)", {"A": 0, "B": 0}, 1),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("(A^B)&C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A|B^C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A^B|C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A^(B|C)", {"A": 1, "B": 1, "C": 1}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A+B*C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A+B)*C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A*B", {"A": 1, "B": 1}, 1),
    ("A+B", {"A": 0, "B": 0}, 0),
    ("A^B^C", {"A": 1, "B": 1, "C": 1}, 1),
    ("!!A", {"A": 1}, 1),
    ("!((A|B)&!(C^(D)))", {"A": 0, "B": 1, "C": 1, "D": 0}, 1),
    ("!((A|B)&!(C^(D)))", {"A": 0, "B": 1, "C": 1, "D": 1}, 0),
    ("  A  &\tB ", {"A": 1, "B": 1}, 1),
    ("1", {}, 1),
    ("0", {}, 0),
    ("!0", {}, 1),
    ("A&0", {"A": 1}, 0),
    ("A|1", {"A": 0}, 1),
    ("IQ_2&!x1", {"IQ_2": 1, "x1": 0}, 1),
])
def test_evaluate(text, levels, value):
    assert evaluate(text, levels) == value


@pytest.mark.parametrize("d, scd, sce", list(itertools.product((0, 1), repeat=3)))
def test_scan_mux_truth_table(d, scd, sce):
    assert evaluate(MUX, {"D": d, "SCD": scd, "SCE": sce}) == (scd if sce else d)


@pytest.mark.parametrize("text", [
    "", "   ", "(A&B", "A&B)", "((A)", "()", "A&", "&A", "A|", "!", "A&&B", "A B", "A!B", "A#B", "A&2", "A&10",
])
def test_garbled_expression_raises(text):
    with pytest.raises(LogicError):
        parse(text)


@pytest.mark.parametrize("levels", [
    {"A": 1}, {"B": 1}, {"A": 1, "B": 2}, {"A": -1, "B": 0}, {"A": 0.5, "B": 1}, {"A": None, "B": 1},
    {"A": "1", "B": 1}, {"A": 1.0, "B": 1},
])
def test_level_missing_or_not_binary_raises(levels):
    with pytest.raises(LogicError):
        evaluate("A|B", levels)


def test_names_in_order_of_first_use():
    assert names(MUX) == ["D", "SCE", "SCD"]
    assert names("B&A|!B^C") == ["B", "A", "C"]
    assert names("1|0") == []


# settings
def test_setting_keeps_a_met_value_and_leaves_levels_alone():
    levels = {"A": 1, "B": 0}
    assert setting("A|B", levels, 1) == levels
    found = setting("A|B", levels, 0)
    assert found == {"A": 0, "B": 0}
    assert levels == {"A": 1, "B": 0}


@pytest.mark.parametrize("text", ["A&B|C", "C|A&B"])
def test_setting_takes_fewest_changes(text):
    assert setting(text, {"A": 0, "B": 0, "C": 0}, 1) == {"A": 0, "B": 0, "C": 1}


# with D low and SCD high either D or SCE alone makes the mux 1
@pytest.mark.parametrize("text, moved", [
    (MUX, "D"),
    ("(SCD&SCE)|(D&!SCE)", "SCE"),
    ("A|B", "A"),
    ("B|A", "B"),
])
def test_setting_tie_takes_the_earlier_pin(text, moved):
    levels = {"D": 0, "SCE": 0, "SCD": 1} if "D" in text else {"A": 0, "B": 0}
    found = setting(text, levels, 1)
    assert [pin for pin in levels if found[pin] != levels[pin]] == [moved]


def test_setting_honours_free():
    levels = {"D": 0, "SCE": 0, "SCD": 1}
    assert setting(MUX, levels, 1, free=["SCE"]) == {"D": 0, "SCE": 1, "SCD": 1}
    assert setting("A|B", {"A": 0, "B": 0}, 1, free=("B",)) == {"A": 0, "B": 1}
    assert setting("A&B&C", {"A": 0, "B": 0, "C": 0}, 1) == {"A": 1, "B": 1, "C": 1}


@pytest.mark.parametrize("text, levels, value, free", [
    ("1", {}, 0, None),
    ("0", {}, 1, None),
    ("A&!A", {"A": 0}, 1, None),
    ("A&B", {"A": 0, "B": 0}, 1, ["A"]),
    ("A&B", {"A": 0, "B": 0}, 1, ["C"]),
    ("A|B", {"A": 0, "B": 0}, 1, []),
    (MUX, {"D": 0, "SCE": 1, "SCD": 0}, 1, ["D"]),
])
def test_setting_without_a_solution_raises(text, levels, value, free):
    with pytest.raises(LogicError):
        setting(text, levels, value, free=free)
