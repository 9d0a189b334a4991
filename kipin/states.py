"""Sensitising states from a cell's Liberty function string (the specification, section 5.2).

A state of a pin is an assignment of the cell's other inputs. The pin's edge switches the
output in a state where the function takes different values with the pin low and high.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from .errors import KipinError

_TOK = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!()&|^*+'])|(?P<const>[01]))")


def _tokens(expr: str):
    pos = 0
    out = []
    expr = expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m or m.end() == pos:
            raise KipinError(f"cannot read function string {expr!r} at {expr[pos:]!r}")
        pos = m.end()
        if m["name"]:
            out.append(("name", m["name"]))
        elif m["op"]:
            out.append(("op", m["op"]))
        elif m["const"]:
            out.append(("const", m["const"]))
        # whitespace between two operands means AND in Liberty
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value (0 or 1) of a Liberty function string: ! ' & * | + ^ ( ), and juxtaposition as AND."""
    toks = _tokens(expr)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else (None, None)

    def p_or():
        nonlocal i
        v = p_xor()
        while peek() in (("op", "|"), ("op", "+")):
            i += 1
            v = v | p_xor()
        return v

    def p_xor():
        nonlocal i
        v = p_and()
        while peek() == ("op", "^"):
            i += 1
            v = v ^ p_and()
        return v

    def p_and():
        nonlocal i
        v = p_not()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                i += 1
                v = v & p_not()
            elif t[0] in ("name", "const") or t in (("op", "!"), ("op", "(")):
                v = v & p_not()
            else:
                return v

    def p_not():
        nonlocal i
        if peek() == ("op", "!"):
            i += 1
            return 1 - p_not()
        v = p_atom()
        while peek() == ("op", "'"):
            i += 1
            v = 1 - v
        return v

    def p_atom():
        nonlocal i
        kind, val = peek()
        if kind == "name":
            i += 1
            if val not in values:
                raise KipinError(f"function string {expr!r} names {val!r}, which is not an input pin")
            return values[val] & 1
        if kind == "const":
            i += 1
            return int(val)
        if (kind, val) == ("op", "("):
            i += 1
            v = p_or()
            if peek() != ("op", ")"):
                raise KipinError(f"unbalanced parentheses in function string {expr!r}")
            i += 1
            return v
        raise KipinError(f"cannot read function string {expr!r}")

    v = p_or()
    if i != len(toks):
        raise KipinError(f"cannot read function string {expr!r}: stray {toks[i][1]!r}")
    return v


@dataclass(frozen=True)
class State:
    pin: str
    others: tuple          # ((pin, level), ...) in the cell's input order
    switching: bool        # the pin's edge changes the output
    out_before: dict | None = None   # for rising pin: output levels with pin low

    def label(self) -> str:
        return ",".join(f"{p}={v}" for p, v in self.others) or "-"

    def levels(self) -> dict[str, int]:
        return dict(self.others)


def combinational_states(inputs: list[str], outputs: dict[str, str], pin: str) -> list[State]:
    """Every assignment of the other inputs, each marked switching or held."""
    others = [p for p in inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, bits))
        low = {o: evaluate(f, {**vals, pin: 0}) for o, f in outputs.items()}
        high = {o: evaluate(f, {**vals, pin: 1}) for o, f in outputs.items()}
        out.append(State(pin, tuple(vals.items()), low != high, low))
    return out


def output_levels(outputs: dict[str, str], values: dict[str, int]) -> dict[str, int]:
    return {o: evaluate(f, values) for o, f in outputs.items()}


def sense(outputs_fn: str, inputs: list[str], pin: str) -> str:
    """Liberty timing_sense of pin on an output function: positive_unate, negative_unate or non_unate."""
    others = [p for p in inputs if p != pin]
    rises = falls = False
    for bits in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, bits))
        lo = evaluate(outputs_fn, {**vals, pin: 0})
        hi = evaluate(outputs_fn, {**vals, pin: 1})
        rises |= hi > lo
        falls |= hi < lo
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    raise KipinError(f"pin {pin} does not change {outputs_fn!r}")
