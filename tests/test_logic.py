"""Cell functions (nodomainleak.logic): the Liberty spelling is held to the
truth table by liberty-parser's own reading of Liberty functions (Liberty's
precedence), a second reader beside the module's Verilog-precedence one."""

import itertools

import pytest
from liberty.boolean_functions import parse_boolean_function

from nodomainleak import logic

FUNCTIONS = [  # function, inputs
    ("A & !SLEEP", ["A", "SLEEP"]),
    ("A | SLEEP", ["A", "SLEEP"]),
    ("!A", ["A"]),
    ("A ^ B", ["A", "B"]),
    ("A | B & C", ["A", "B", "C"]),
    ("A & B ^ C", ["A", "B", "C"]),
    ("A ^ B | C", ["A", "B", "C"]),
    ("!A & B ^ !C | D & !A", ["A", "B", "C", "D"]),
]


@pytest.mark.parametrize("function, liberty", [
    ("A & !SLEEP", "(A&!SLEEP)"),
    ("A | SLEEP", "(A|SLEEP)"),
    ("A & B ^ C", "((A&B)^C)"),
    ("A ^ B & C | D", "(A^(B&C)|D)"),
])
def test_liberty_spelling(function, liberty):
    assert logic.liberty_expr(function) == liberty


@pytest.mark.parametrize("function, inputs", FUNCTIONS, ids=[f for f, _ in FUNCTIONS])
def test_liberty_spelling_reads_as_the_truth_table(function, inputs):
    expr = parse_boolean_function(logic.liberty_expr(function))
    want = logic.truth_table(function, inputs)
    got = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        value = expr.subs({name: bool(b) for name, b in zip(inputs, bits)})
        got.append(int(bool(value)))
    assert tuple(got) == want, f"{logic.liberty_expr(function)} reads as {got} in Liberty, the function is {want}"


def test_a_wrong_bracketing_is_seen_by_the_second_reader():
    """Unbracketed, A & B ^ C reads in Liberty as A & (B ^ C): another function."""
    inputs = ["A", "B", "C"]
    expr = parse_boolean_function("(A&B^C)")
    got = tuple(int(bool(expr.subs({n: bool(b) for n, b in zip(inputs, bits)})))
                for bits in itertools.product((0, 1), repeat=3))
    assert got != logic.truth_table("A & B ^ C", inputs)


@pytest.mark.parametrize("function", ["A && (B", "A &", "& A", "A | | B", "A + B", "", None])
def test_garbled_function_refused_by_every_spelling(function):
    for spell in (logic.liberty_expr, logic.verilog_expr, lambda f: logic.truth_table(f, ["A", "B"])):
        with pytest.raises(ValueError, match="not a plain and/or/xor"):
            spell(function)


def test_pins_in_order_of_first_use():
    assert logic.pins_of("SLEEP | !A & SLEEP") == ["SLEEP", "A"]
