# Liberty Boolean functions

import itertools
import re

import pytest

from bagel import char
from bagel.boolexpr import ExpressionError, parse, truth_table

ADDER_INPUTS = ("A", "B", "CI")
MUX_INPUTS = ("A0", "A1", "S")


def every(inputs):
    return list(itertools.product((0, 1), repeat=len(inputs)))


# Functions of the cells

def test_full_adder():
    adder = char.CELLS["bagel_fa14_1"]
    sums = truth_table(adder.outputs["S"], ADDER_INPUTS)
    carries = truth_table(adder.outputs["CO"], ADDER_INPUTS)

    assert sorted(sums) == sorted(carries) == every(ADDER_INPUTS)
    for bits in every(ADDER_INPUTS):
        assert sums[bits] == sum(bits) % 2
        assert carries[bits] == int(sum(bits) >= 2)


def test_kit_mux():
    table = truth_table("(!S*A0)+(S*A1)", MUX_INPUTS)

    assert table == {(a0, a1, s): a1 if s else a0 for a0, a1, s in every(MUX_INPUTS)}
    assert table == truth_table(char.CELLS["sg13g2_mux2_1"].outputs["X"], MUX_INPUTS)


# Precedence and notation

@pytest.mark.parametrize("text, expected", [
    ("A | B & C", lambda a, b, c: a | (b & c)),
    ("A ^ B & C", lambda a, b, c: a ^ (b & c)),
    ("A | B ^ C", lambda a, b, c: a | (b ^ c)),
    ("A B", lambda a, b, c: a & b),
    ("A B | C", lambda a, b, c: (a & b) | c),
    ("!A B", lambda a, b, c: (1 - a) & b),
    ("A' B", lambda a, b, c: (1 - a) & b),
    ("(A + B) C'", lambda a, b, c: (a | b) & (1 - c)),
    ("!A ^ B", lambda a, b, c: (1 - a) ^ b),
    ("A' ^ B", lambda a, b, c: (1 - a) ^ b),
    ("A & 1 | 0", lambda a, b, c: a),
])
def test_precedence(text, expected):
    table = truth_table(text, ("A", "B", "C"))

    assert table == {bits: expected(*bits) for bits in every("ABC")}


@pytest.mark.parametrize("text", ["!A ^ B", "A' ^ B"])
def test_not_binds_tighter_than_xor(text):
    # Check the tree, because !A ^ B and !(A ^ B) have the same truth table
    assert parse(text) == ("xor", ("not", ("pin", "A")), ("pin", "B"))


# Malformed functions

@pytest.mark.parametrize("text, message", [
    ("A $ B", "unknown operator '$' at column 3"),
    ("(A & B", "missing ')' for the '(' at column 1"),
    ("A & B)", "')' at column 6 has no matching '('"),
    ("A &", "the expression ends where an operand is expected"),
])
def test_malformed_function(text, message):
    with pytest.raises(ExpressionError, match=re.escape(message)):
        truth_table(text, ("A", "B"))


def test_name_not_an_input():
    with pytest.raises(ExpressionError, match="uses D, which are not inputs"):
        truth_table("A & D", ("A", "B"))
