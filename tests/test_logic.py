# ----------------------------------------------------------------------------------------------
# test_logic.py: expression parser, unateness and stage count
# ----------------------------------------------------------------------------------------------

import re

import pytest

from zupitch import logic
from zupitch.errors import InputError
from zupitch.logic import And, Const, Not, Or, Var

A, B, C, D = Var("A"), Var("B"), Var("C"), Var("D")


# ----------------------------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, tree", [
    ("A+B*C",       Or((A, And((B, C))))),
    ("(A+B)*C",     And((Or((A, B)), C))),
    ("!A*B",        And((Not(A), B))),
    ("!(A*B+C)",    Not(Or((And((A, B)), C)))),
    ("!!A",         Not(Not(A))),
    (" A1 * B_2 ",  And((Var("A1"), Var("B_2")))),
    ("A*1+0",       Or((And((A, Const(True))), Const(False)))),
])
def test_parse(text, tree):
    assert logic.parse(text) == tree


def test_inputs_in_order_of_first_appearance():
    assert logic.inputs(logic.parse("!(C*A+B*C)")) == ["C", "A", "B"]


def test_truth_table_order():
    assert logic.truth_table(logic.parse("A*!B")) == (False, False, True, False)


# ----------------------------------------------------------------------------------------------
# Pull-down function and stages
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, function, stages, names", [
    ("!A",               "A",            1, ["A"]),
    ("!(A*B+C)",         "A*B+C",        1, ["A", "B", "C"]),
    ("!((A+B)*C)",       "(A+B)*C",      1, ["A", "B", "C"]),
    ("!A*!B",            "A+B",          1, ["A", "B"]),
    ("!(D+A*(B+C))",     "D+A*(B+C)",    1, ["D", "A", "B", "C"]),
    ("A*B",              "A*B",          2, ["A", "B"]),
    ("!!A",              "A",            2, ["A"]),
    ("!(!(A*B)*!C)",     "A*B+C",        2, ["A", "B", "C"]),
])
def test_core(text, function, stages, names):
    assert logic.core(text) == (logic.parse(function), stages, names)


@pytest.mark.parametrize("text, message", [
    ("!(A*B",     "ends early"),
    ("A^B",       "unknown operator '^'"),
    ("",          "empty"),
    ("   ",       "empty"),
    ("()",        "unexpected ')'"),
    ("A B",       "unexpected 'B'"),
    ("!(A*0)",    "constant function"),
    ("A+!A",      "constant function"),
    ("!(A*1)",    "constant operand"),
    ("!(A*!B)",   "not unate"),
    ("!(A*B+!A*C)", "not unate"),
])
def test_core_rejects(text, message):
    with pytest.raises(InputError, match=re.escape(message)):
        logic.core(text)


def test_constant_check_comes_before_unateness():
    # A+!A is binate as written, but it is reported as the constant it is
    with pytest.raises(InputError) as caught:
        logic.core("A+!A")
    assert "not unate" not in str(caught.value)


@pytest.mark.parametrize("text, function, stages", [
    ("!(A*B+A*!B)",    "A",          1),
    ("A*B+A*!B",       "A",          2),
    ("!((A+!A*B)*C)",  "B*C+A*C",    1),
])
def test_unate_function_written_binate(text, function, stages):
    # The function decides the stages, not the way it is written
    tree, count, _ = logic.core(text)
    assert (tree, count) == (logic.parse(function), stages)
    names = logic.inputs(logic.parse(text))
    table = logic.truth_table(logic.parse(text), names)
    core_table = logic.truth_table(tree, names)
    expected = tuple(not value for value in core_table) if stages == 1 else core_table
    assert table == expected
