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
    """One sensitising state of a pin: the levels of the cell's other inputs and, where an output is
    disabled (three-state, high impedance) when the pin's edge starts, the level that output sits at
    (z_start: a disabled output keeps the level its bus left it at; both levels are states).

    edges: the pin edges this state applies to. A state with a disabled output at the start of one
    edge only (an enable pin: its enabling edge starts disabled, its disabling edge starts driven)
    is split by edge."""
    pin: str
    others: tuple          # ((pin, level), ...) in the cell's input order
    switching: bool        # the pin's edge changes the output (its level, or driven <-> disabled)
    out_before: dict | None = None   # output values (0, 1 or "Z") with the pin low
    edges: tuple = ("rise", "fall")
    z_start: tuple = ()    # ((output, level), ...) of each output disabled at the edge's start

    def label(self) -> str:
        parts = [f"{p}={v}" for p, v in self.others] + [f"{o}={v}" for o, v in self.z_start]
        return ",".join(parts) or "-"

    def levels(self) -> dict[str, int]:
        return dict(self.others)


def disabled(three_state: dict | None, output: str, values: dict[str, int]) -> bool:
    """True when a three-state output is disabled (its three_state function is 1) at these input levels."""
    fn = (three_state or {}).get(output)
    return bool(fn) and evaluate(fn, values) == 1


def output_values(outputs: dict[str, str], values: dict[str, int], three_state: dict | None = None) -> dict:
    """Each output's value at these input levels: 0, 1, or "Z" where its three_state function is 1."""
    return {o: ("Z" if disabled(three_state, o, values) else evaluate(f, values)) for o, f in outputs.items()}


def combinational_states(inputs: list[str], outputs: dict[str, str], pin: str,
                         three_state: dict | None = None) -> list[State]:
    """Every assignment of the other inputs, each marked switching or held.

    Three-state outputs (three_state: output -> Liberty three_state function, 1 = disabled): an
    output's value is 0, 1 or Z; the pin's edge switches when it changes any output's value, a change
    between driven and disabled included. An output disabled at an edge's start sits at a level set
    by its bus, 0 or 1, each its own state (z_start); an output disabled before and after the edge
    keeps that level and is held."""
    others = [p for p in inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, bits))
        low = output_values(outputs, {**vals, pin: 0}, three_state)
        high = output_values(outputs, {**vals, pin: 1}, three_state)
        switching = low != high
        z_rise = [o for o in outputs if low[o] == "Z"]      # disabled at the start of a rising edge
        z_fall = [o for o in outputs if high[o] == "Z"]
        if not z_rise and not z_fall:
            out.append(State(pin, tuple(vals.items()), switching, low))
            continue
        groups = [(("rise", "fall"), z_rise)] if z_rise == z_fall else [(("rise",), z_rise), (("fall",), z_fall)]
        for edges, zs in groups:
            for zbits in itertools.product((0, 1), repeat=len(zs)):
                out.append(State(pin, tuple(vals.items()), switching, low, edges, tuple(zip(zs, zbits))))
    return out


def start_levels(outputs: dict[str, str], state: State, edge: str,
                 three_state: dict | None = None) -> dict[str, tuple[int, bool]]:
    """{output: (level, driven)} when the pin's edge starts: a driven output at its function's level, a
    disabled one at its z_start level (driven False: only its load and an initial condition hold it)."""
    vals = {**state.levels(), state.pin: 0 if edge == "rise" else 1}
    z = dict(state.z_start)
    out = {}
    for o, f in outputs.items():
        if disabled(three_state, o, vals):
            if o not in z:
                raise KipinError(f"state {state.label()} of {state.pin} gives disabled output {o} no level")
            out[o] = (z[o], False)
        else:
            out[o] = (evaluate(f, vals), True)
    return out


def same_function(a: str, b: str, names: list[str]) -> bool:
    """True when two Liberty function strings take the same value at every assignment of names
    (e.g. an arc's `when` and OpenSTA's condition of it, over the other inputs)."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        vals = dict(zip(names, bits))
        if evaluate(a, vals) != evaluate(b, vals):
            return False
    return True


def state_sense(fn: str, state: State) -> str:
    """timing_sense of the pin's arc in this one state: positive_unate when the output follows the pin."""
    lo = evaluate(fn, {**state.levels(), state.pin: 0})
    hi = evaluate(fn, {**state.levels(), state.pin: 1})
    if lo == hi:
        raise KipinError(f"pin {state.pin} does not change {fn!r} in state {state.label()}")
    return "positive_unate" if hi > lo else "negative_unate"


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
