from kipin import states
from kipin.errors import KipinError
import pytest


def test_nand2_states():
    st = states.combinational_states(["A", "B"], {"Y": "(!A) | (!B)"}, "A")
    assert [(s.label(), s.switching) for s in st] == [("B=0", False), ("B=1", True)]


def test_liberty_operators():
    ev = states.evaluate
    assert ev("A B", {"A": 1, "B": 1}) == 1 and ev("A B", {"A": 1, "B": 0}) == 0
    assert ev("A+B", {"A": 0, "B": 1}) == 1 and ev("A^B", {"A": 1, "B": 1}) == 0
    assert ev("A'", {"A": 1}) == 0 and ev("!(A&B)|C", {"A": 1, "B": 1, "C": 0}) == 0
    assert ev("(A0&!S)|(A1&S)", {"A0": 0, "A1": 1, "S": 1}) == 1


def test_senses():
    assert states.sense("(!A)", ["A"], "A") == "negative_unate"
    assert states.sense("(A)", ["A"], "A") == "positive_unate"
    assert states.sense("(A&!B) | (!A&B)", ["A", "B"], "A") == "non_unate"


def test_bad_functions():
    with pytest.raises(KipinError):
        states.evaluate("(A", {"A": 1})
    with pytest.raises(KipinError, match="not an input pin"):
        states.evaluate("A&Z", {"A": 1})
