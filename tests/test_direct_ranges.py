"""Gate of the specification, section 7.3, over the driver's input slews (kipin/gates/direct_verdict.py):
(a) nominal, (b) range (OpenSTA's min analysis against the least and its max analysis against the
greatest ngspice delay over the pin's states, each within the bound either way), the figure (b) has the
report give (each written range end against the least and greatest delay-effective capacitance per
copy: given, not judged; a range that cannot be compared, is not two positive numbers or is written min
above max fails), the format-limit classes of (c) (a pin edge's nominal, and each end of its range:
range_end_points) and the limits the verdict reads.

Planted figures, no simulator: each case just past its limit fails and just inside passes, on each
side; each least, greatest and worst is checked on unequal inputs given in both orders."""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
import pytest

from kipin import inputs
from kipin.errors import KipinError
from kipin.gates import ceff, common, direct_verdict
from kipin.gates.direct import SpicePoint, StaPoint
from kipin.gates.direct_verdict import NOMINAL, FormatClass

LIB = "libA"
LIM = {"delay_rel": 0.05, "delay_abs_ps": 2.0, "index_clearance_rel": 0.01, "load_match_rel": 0.002,
       "range_rel": 0.05}
OUT_EDGE = {"rise": "fall", "fall": "rise"}
INDEX2 = {LIB: [0.001, 0.0032, 0.009, 0.022, 0.05, 0.11, 0.24]}
C_RANGE = (0.0039, 0.0043)       # pF per copy; N*C for N = 1..3 stays clear of INDEX2
C_NOM = 0.0041
SLEWS = (0.02, 0.2, 0.6)
COPIES = (1, 2, 3)
# (cell, pin, states, switching states): nand A in B=0 is held (the output stays 1)
PINS = (("inv", "A", ("-",), ("-",)), ("nand", "A", ("B=0", "B=1"), ("B=1",)))
ORDERS = pytest.mark.parametrize("order", [1, -1])


def spice_delay(i: int, n: int, slew: float, e: str) -> float:
    """ngspice delay (ns) in the pin's i-th state: the held state B=0 (i = 0) is the least; every
    delay is above 40 ps, so the 5 % term of the bound decides."""
    return (100 + 10 * i) * n * (1 + slew) * (1.0 if e == "rise" else 1.1) * 1e-3


def base_ceff(i: int, n: int, slew: float, e: str) -> float:
    """Delay-effective capacitance per copy (pF): least in state 0, 1 copy, the first slew; greatest
    in the last state, 3 copies, the last slew; the spread is 10.9 % (nand) and 5.9 % (inv)."""
    return 0.0040 * (1 + 0.05 * i + 0.01 * n + 0.02 * SLEWS.index(slew)) * (1.0 if e == "rise" else 1.05)


@dataclass(frozen=True)
class Figures:
    cases: list
    spice: list
    sta: list
    caps: dict
    switching: frozenset
    ranges: dict
    ceffs: dict


def base() -> Figures:
    """Passing figures: OpenSTA's min analysis equals the least ngspice delay over the states, its max
    analysis the greatest, its nominal figure ngspice's own in that state; each written range is
    (least, greatest) of its pin edge's delay-effective capacitances."""
    cases, spice, sta, caps, switching, ceffs = [], [], [], {}, set(), {}
    for cell, pin, sts, sw in PINS:
        switching |= {(LIB, cell, pin, s) for s in sw}
        for e in common.EDGES:
            caps[(LIB, cell, pin, e, "min")], caps[(LIB, cell, pin, e, "max")] = C_RANGE
            caps[(LIB, cell, pin, e, NOMINAL)] = C_NOM
        for slew in SLEWS:
            for n in COPIES:
                for i, s in enumerate(sts):
                    cases.append((LIB, cell, pin, n, s, slew))
                    for e in common.EDGES:
                        d = spice_delay(i, n, slew, e)
                        spice.append(SpicePoint(LIB, cell, pin, n, e, s, d, slew))
                        sta.append(StaPoint(LIB, cell, pin, n, e, s, NOMINAL, d, OUT_EDGE[e], n * C_NOM, slew))
                        ceffs[(LIB, cell, pin, n, e, s, slew)] = base_ceff(i, n, slew, e)
                for e in common.EDGES:
                    lo, hi = spice_delay(0, n, slew, e), spice_delay(len(sts) - 1, n, slew, e)
                    for s in sts:      # OpenSTA runs every state; its delay does not depend on the state
                        sta.append(StaPoint(LIB, cell, pin, n, e, s, "min", lo, OUT_EDGE[e], n * C_RANGE[0], slew))
                        sta.append(StaPoint(LIB, cell, pin, n, e, s, "max", hi, OUT_EDGE[e], n * C_RANGE[1], slew))
    ranges = written_ranges(ceffs)
    return Figures(cases, spice, sta, caps, frozenset(switching), ranges, ceffs)


def written_ranges(ceffs: dict) -> dict:
    """(least, greatest) of each pin edge's delay-effective capacitances."""
    by: dict = {}
    for (lib, cell, pin, n, e, s, slew), c in ceffs.items():
        by.setdefault((lib, cell, pin, OUT_EDGE[e]), []).append(c)
    return {k: (min(v), max(v)) for k, v in by.items()}


def judge(f: Figures, order: int = 1, formats: dict | None = None, problems=()):
    """The verdict over f; order -1 gives every list and dict the other way round."""
    return direct_verdict.judge(f.cases[::order], f.spice[::order], f.sta[::order], f.caps, INDEX2, OUT_EDGE, LIM,
                                list(problems), None, f.switching, dict(list(f.ranges.items())[::order]),
                                dict(list(f.ceffs.items())[::order]), formats)


def set_sta(f: Figures, cell, n, e, slew, analysis, delay_ns, state=None) -> Figures:
    """OpenSTA's figure of one (cell, copies, input edge, slew, analysis) set, in every state (or one)."""
    sta = [dataclasses.replace(p, delay_ns=delay_ns)
           if (p.cell, p.copies, p.edge, p.slew_ns, p.analysis) == (cell, n, e, slew, analysis)
           and (state is None or p.state == state) else p for p in f.sta]
    return dataclasses.replace(f, sta=sta)


def set_spice(f: Figures, cell, state, n, e, slew, delay_ns) -> Figures:
    spice = [dataclasses.replace(p, delay_ns=delay_ns)
             if (p.cell, p.state, p.copies, p.edge, p.slew_ns) == (cell, state, n, e, slew) else p for p in f.spice]
    return dataclasses.replace(f, spice=spice)


def spice_of(f: Figures, cell, state, n, e, slew) -> float:
    (d,) = [p.delay_ns for p in f.spice if (p.cell, p.state, p.copies, p.edge, p.slew_ns) == (cell, state, n, e, slew)]
    return d


def bound(d: float) -> float:
    return max(0.05 * d, 0.002)


def judged(v, cell, n, e, slew, analysis):
    (c,) = [c for c in v.compared
            if (c.cell, c.copies, c.edge, c.slew_ns, c.analysis) == (cell, n, e, slew, analysis)]
    return c


def test_base_passes_judges_every_point_and_gives_every_range_end():
    v = judge(base())
    assert v.passed, v.failures
    # (b): 2 pins x 3 slews x 3 copies x 2 edges x 2 analyses; (a): 2 switching states x 3 x 3 x 2
    assert len([c for c in v.compared if c.analysis != NOMINAL]) == 72
    assert len([c for c in v.compared if c.analysis == NOMINAL]) == 36
    # every point judged either way (min and max analysis too), at the bound (no class given)
    assert {(c.analysis, c.side) for c in v.compared} == {("min", "both"), ("max", "both"), (NOMINAL, "both")}
    assert {c.factor for c in v.compared} == {1.0}
    # two pins x two pin edges x two ends, each over 3 slews x 3 copies x its states: given, not judged
    assert len(v.range_ends) == 8
    assert {(r.cell, r.points) for r in v.range_ends} == {("inv", 9), ("nand", 18)}
    assert {(it["judged"], it["ok"]) for it in range_items(base(), v)} == {(False, True)}


# ================================================================ (a) nominal
def with_point(delay_ns: float) -> Figures:
    """inv A (one state) x1, slew 0.2 ns, input rise: ngspice and every OpenSTA figure at delay_ns."""
    f = set_spice(base(), "inv", "-", 1, "rise", 0.2, delay_ns)
    for a in ("min", "max", NOMINAL):
        f = set_sta(f, "inv", 1, "rise", 0.2, a, delay_ns)
    return f


@pytest.mark.parametrize("sign", [1, -1])
def test_nominal_relative_term(sign):
    """ngspice 100 ps: 5 % is 5 ps, larger than 2 ps."""
    f = with_point(0.100)
    assert judge(set_sta(f, "inv", 1, "rise", 0.2, NOMINAL, 0.100 + sign * 0.005 * 0.999)).passed
    v = judge(set_sta(f, "inv", 1, "rise", 0.2, NOMINAL, 0.100 + sign * 0.005 * 1.001))
    assert not v.passed and len(v.failures) == 1, v.failures
    assert "libA inv/A x1 slew 0.2 ns input rise nominal (state -)" in v.failures[0]
    assert ("slow" if sign > 0 else "fast") in v.failures[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_nominal_absolute_term(sign):
    """ngspice 20 ps: 5 % is 1 ps, the 2 ps term decides."""
    f = with_point(0.020)
    assert judge(set_sta(f, "inv", 1, "rise", 0.2, NOMINAL, 0.020 + sign * 0.0015)).passed    # past 5 %
    assert judge(set_sta(f, "inv", 1, "rise", 0.2, NOMINAL, 0.020 + sign * 0.00199)).passed
    v = judge(set_sta(f, "inv", 1, "rise", 0.2, NOMINAL, 0.020 + sign * 0.00201))
    assert not v.passed and len(v.failures) == 1 and "nominal" in v.failures[0], v.failures


@ORDERS
def test_one_nominal_point_fails_alone(order):
    """Every nominal point 4.9 % slow (inside), one 5.01 % slow: the verdict fails and names it, and
    worst() is that point among 36 close ones."""
    f = base()
    f = dataclasses.replace(f, sta=[dataclasses.replace(p, delay_ns=p.delay_ns * 1.049) if p.analysis == NOMINAL
                                    else p for p in f.sta])
    assert judge(f, order).passed
    d = spice_of(f, "nand", "B=1", 3, "fall", 0.6)
    v = judge(set_sta(f, "nand", 3, "fall", 0.6, NOMINAL, d * 1.0501, state="B=1"), order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert "libA nand/A x3 slew 0.6 ns input fall nominal (state B=1)" in v.failures[0]
    w = v.worst()
    assert (w.cell, w.copies, w.edge, w.slew_ns, w.analysis, w.state) == ("nand", 3, "fall", 0.6, NOMINAL, "B=1")
    assert w.ratio(LIM) == pytest.approx(0.0501 / 0.05)


def fclass(pin_edge: str, factor: float) -> dict:
    return {(LIB, "nand", "A", pin_edge): FormatClass(LIB, "nand", "A", pin_edge, 0.0042, 1.3, 18, factor)}


@pytest.mark.parametrize("sign", [1, -1])
def test_format_class_judged_at_its_factor(sign):
    """A class of factor 2 (pin edge rise: the driver's input falls): its point just past twice the
    bound fails, just inside passes; the other pin edge keeps the bound."""
    f = base()
    d = spice_of(f, "nand", "B=1", 2, "fall", 0.2)
    inside = set_sta(f, "nand", 2, "fall", 0.2, NOMINAL, d * (1 + sign * 0.10 * 0.999), state="B=1")
    v = judge(inside, formats=fclass("rise", 2.0))
    assert v.passed, v.failures
    assert judged(v, "nand", 2, "fall", 0.2, NOMINAL).factor == 2.0
    past = set_sta(f, "nand", 2, "fall", 0.2, NOMINAL, d * (1 + sign * 0.10 * 1.001), state="B=1")
    v = judge(past, formats=fclass("rise", 2.0))
    assert not v.passed and len(v.failures) == 1 and "format-limit waiver: bound x2" in v.failures[0], v.failures
    # the driver's input rising loads the pins with a falling edge: not the class, the bound is 5 %
    d = spice_of(f, "nand", "B=1", 2, "rise", 0.2)
    other = set_sta(f, "nand", 2, "rise", 0.2, NOMINAL, d * (1 + sign * 0.05 * 1.001), state="B=1")
    assert not judge(other, formats=fclass("rise", 2.0)).passed


@pytest.mark.parametrize("sign", [1, -1])
def test_format_class_of_factor_one_keeps_the_bound(sign):
    f = base()
    d = spice_of(f, "nand", "B=1", 2, "fall", 0.2)
    assert judge(set_sta(f, "nand", 2, "fall", 0.2, NOMINAL, d * (1 + sign * 0.05 * 0.999), state="B=1"),
                 formats=fclass("rise", 1.0)).passed
    assert not judge(set_sta(f, "nand", 2, "fall", 0.2, NOMINAL, d * (1 + sign * 0.05 * 1.001), state="B=1"),
                     formats=fclass("rise", 1.0)).passed


def test_format_factor_does_not_widen_the_range_analyses():
    """The nominal's class of factor 2 (7.3 (c) of (a)) applies to (a) only: min analysis 1.5 times
    the bound later or earlier than the least still fails, at factor 1; so does max analysis."""
    f = base()
    least = spice_of(f, "nand", "B=0", 2, "fall", 0.2)
    greatest = spice_of(f, "nand", "B=1", 2, "fall", 0.2)
    for sign in (1, -1):
        v = judge(set_sta(f, "nand", 2, "fall", 0.2, "min", least + sign * 1.5 * bound(least)),
                  formats=fclass("rise", 2.0))
        assert not v.passed and len(v.failures) == 1 and ("slow by" if sign > 0 else "fast by") in v.failures[0]
        assert judged(v, "nand", 2, "fall", 0.2, "min").factor == 1.0
        v = judge(set_sta(f, "nand", 2, "fall", 0.2, "max", greatest + sign * 1.5 * bound(greatest)),
                  formats=fclass("rise", 2.0))
        assert not v.passed and len(v.failures) == 1 and "input fall max" in v.failures[0]
        assert judged(v, "nand", 2, "fall", 0.2, "max").factor == 1.0


# ================================================================ (b): min and max analyses, either way
@ORDERS
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("edge", common.EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_min_analysis_within_the_bound_of_the_least_either_way(order, slew, edge, sign):
    """nand A x2: the least ngspice delay is the held state B=0's. min analysis later (sign 1: it
    bounds no state) or earlier (sign -1: the range wider than the points need) than it by just past
    the bound fails, just inside passes."""
    f = base()
    least = spice_of(f, "nand", "B=0", 2, edge, slew)
    assert least < spice_of(f, "nand", "B=1", 2, edge, slew)
    v = judge(set_sta(f, "nand", 2, edge, slew, "min", least + sign * bound(least) * 0.999), order)
    assert v.passed, v.failures
    c = judged(v, "nand", 2, edge, slew, "min")
    assert (c.state, c.spice_ns, c.side, c.factor) == ("B=0", least, "both", 1.0)
    assert c.ratio(LIM) == pytest.approx(0.999)
    v = judge(set_sta(f, "nand", 2, edge, slew, "min", least + sign * bound(least) * 1.001), order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"nand/A x2 slew {slew:g} ns input {edge} min (state B=0)" in v.failures[0]
    assert ("slow by" if sign > 0 else "fast by") in v.failures[0]
    assert judged(v, "nand", 2, edge, slew, "min").ratio(LIM) == pytest.approx(1.001)


@ORDERS
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("edge", common.EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_max_analysis_within_the_bound_of_the_greatest_either_way(order, slew, edge, sign):
    """nand A x2: the greatest ngspice delay is the switching state B=1's. max analysis earlier
    (sign -1: it bounds no state) or later (sign 1: wider than needed) by just past the bound fails,
    just inside passes."""
    f = base()
    greatest = spice_of(f, "nand", "B=1", 2, edge, slew)
    v = judge(set_sta(f, "nand", 2, edge, slew, "max", greatest + sign * bound(greatest) * 0.999), order)
    assert v.passed, v.failures
    c = judged(v, "nand", 2, edge, slew, "max")
    assert (c.state, c.spice_ns, c.side, c.factor) == ("B=1", greatest, "both", 1.0)
    v = judge(set_sta(f, "nand", 2, edge, slew, "max", greatest + sign * bound(greatest) * 1.001), order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"nand/A x2 slew {slew:g} ns input {edge} max (state B=1)" in v.failures[0]
    assert ("slow by" if sign > 0 else "fast by") in v.failures[0]


@ORDERS
def test_the_least_and_greatest_of_each_slew(order):
    """Each (copies, input edge, slew) has its own least and greatest ngspice delay: every min point
    is judged against the least of its own, every max point against the greatest. OpenSTA's min at
    slew 0.6 ns set to the least of slew 0.02 ns (far earlier) fails; its max at 0.02 ns set to the
    greatest of 0.6 ns (far later) fails; its min at 0.02 ns set to the greatest of 0.6 ns fails."""
    f = base()
    v = judge(f, order)
    assert v.passed, v.failures
    for slew in SLEWS:
        for e in common.EDGES:
            for n in COPIES:
                assert judged(v, "nand", n, e, slew, "min").spice_ns == spice_of(f, "nand", "B=0", n, e, slew)
                assert judged(v, "nand", n, e, slew, "max").spice_ns == spice_of(f, "nand", "B=1", n, e, slew)
    lo_fast, hi_slow = spice_of(f, "nand", "B=0", 1, "rise", 0.02), spice_of(f, "nand", "B=1", 1, "rise", 0.6)
    v = judge(set_sta(f, "nand", 1, "rise", 0.6, "min", lo_fast), order)
    assert not v.passed and len(v.failures) == 1 and "slew 0.6 ns input rise min" in v.failures[0], v.failures
    assert "fast by" in v.failures[0]
    v = judge(set_sta(f, "nand", 1, "rise", 0.02, "max", hi_slow), order)
    assert not v.passed and len(v.failures) == 1 and "slew 0.02 ns input rise max" in v.failures[0], v.failures
    assert "slow by" in v.failures[0]
    assert not judge(set_sta(f, "nand", 1, "rise", 0.02, "min", hi_slow), order).passed


@ORDERS
def test_the_least_and_greatest_follow_the_delays_not_the_states(order):
    """At nand A x3, input fall, 0.2 ns the switching state B=1 planted 10 % faster than the held
    B=0: min analysis is judged against B=1 there and max against B=0, in both orders. OpenSTA's
    min and max left at the base figures (B=0's delay for min, B=1's old one for max) then fail on
    both ends; set to the new least and greatest they pass; min and max changed places fail."""
    f = base()
    held = spice_of(f, "nand", "B=0", 3, "fall", 0.2)
    old = spice_of(f, "nand", "B=1", 3, "fall", 0.2)
    f = set_spice(f, "nand", "B=1", 3, "fall", 0.2, held * 0.9)
    f = set_sta(f, "nand", 3, "fall", 0.2, NOMINAL, held * 0.9, state="B=1")     # (a) follows its state
    v = judge(f, order)
    assert not v.passed and len(v.failures) == 2, v.failures
    assert {c.state for c in v.compared if (c.cell, c.copies, c.edge, c.slew_ns, c.analysis)
            == ("nand", 3, "fall", 0.2, "min")} == {"B=1"}
    ok = set_sta(set_sta(f, "nand", 3, "fall", 0.2, "min", held * 0.9), "nand", 3, "fall", 0.2, "max", held)
    v = judge(ok, order)
    assert v.passed, v.failures
    mn, mx = judged(v, "nand", 3, "fall", 0.2, "min"), judged(v, "nand", 3, "fall", 0.2, "max")
    assert (mn.state, mn.spice_ns, mx.state, mx.spice_ns) == ("B=1", held * 0.9, "B=0", held)
    swapped = set_sta(set_sta(f, "nand", 3, "fall", 0.2, "min", held), "nand", 3, "fall", 0.2, "max", held * 0.9)
    v = judge(swapped, order)
    assert not v.passed and len(v.failures) == 2, v.failures
    assert old > held


@ORDERS
def test_equal_delays_take_the_least_and_greatest_by_state_name(order):
    """Both states of nand A x1, input rise, 0.6 ns at one delay: min is judged in B=0 and max in
    B=1 (the state names break the tie), whatever the order of the inputs."""
    f = base()
    d = spice_of(f, "nand", "B=0", 1, "rise", 0.6)
    f = set_spice(f, "nand", "B=1", 1, "rise", 0.6, d)
    f = set_sta(f, "nand", 1, "rise", 0.6, NOMINAL, d, state="B=1")
    f = set_sta(set_sta(f, "nand", 1, "rise", 0.6, "min", d), "nand", 1, "rise", 0.6, "max", d)
    v = judge(f, order)
    assert v.passed, v.failures
    assert judged(v, "nand", 1, "rise", 0.6, "min").state == "B=0"
    assert judged(v, "nand", 1, "rise", 0.6, "max").state == "B=1"


@ORDERS
def test_worst_is_the_greatest_ratio_either_way(order):
    """min analysis 4.5 % earlier than the least (0.9 of the bound), min 3 % later elsewhere (0.6),
    max 4 % later than the greatest (0.8), max 2 % earlier elsewhere (0.4): worst() is the min point
    at 0.9, in both orders. Were min judged against the greatest (nand's B=1 lies 10 % above B=0)
    the 4.5 % point would be 13 % early and fail; were max judged against the least, the 4 % one would
    be 14 % late and fail."""
    f = base()
    a = spice_of(f, "nand", "B=0", 3, "fall", 0.6)
    b = spice_of(f, "inv", "-", 2, "rise", 0.02)
    c = spice_of(f, "nand", "B=1", 1, "rise", 0.2)
    d = spice_of(f, "inv", "-", 3, "fall", 0.2)
    f = set_sta(f, "nand", 3, "fall", 0.6, "min", a * 0.955)
    f = set_sta(f, "inv", 2, "rise", 0.02, "min", b * 1.03)
    f = set_sta(f, "nand", 1, "rise", 0.2, "max", c * 1.04)
    f = set_sta(f, "inv", 3, "fall", 0.2, "max", d * 0.98)
    v = judge(f, order)
    assert v.passed, v.failures
    w = v.worst()
    assert (w.cell, w.copies, w.edge, w.slew_ns, w.analysis) == ("nand", 3, "fall", 0.6, "min")
    assert w.ratio(LIM) == pytest.approx(0.9)
    assert judged(v, "inv", 2, "rise", 0.02, "min").ratio(LIM) == pytest.approx(0.6)
    assert judged(v, "nand", 1, "rise", 0.2, "max").ratio(LIM) == pytest.approx(0.8)
    assert judged(v, "inv", 3, "fall", 0.2, "max").ratio(LIM) == pytest.approx(0.4)


def group_sign(p) -> int:
    """+1 or -1, alternating over the (cell, copies, input edge, slew, analysis) groups."""
    return 1 if (COPIES.index(p.copies) + SLEWS.index(p.slew_ns) + common.EDGES.index(p.edge)
                 + (p.analysis == "max") + (p.cell == "nand")) % 2 else -1


@ORDERS
@pytest.mark.parametrize("analysis, sign", [("min", 1), ("min", -1), ("max", 1), ("max", -1)])
def test_one_range_analysis_point_fails_alone(order, analysis, sign):
    """Every min and max point 0.98 of the bound off its least or greatest, later in some groups and
    earlier in others: the verdict passes. One point (nand A x3, input fall, 0.6 ns) just past the
    bound on one side fails alone, is the worst, and is the only record item not ok."""
    f = base()
    f = dataclasses.replace(f, sta=[dataclasses.replace(p, delay_ns=p.delay_ns * (1 + group_sign(p) * 0.049))
                                    if p.analysis in ("min", "max") else p for p in f.sta])
    assert judge(f, order).passed
    ref = spice_of(f, "nand", "B=0" if analysis == "min" else "B=1", 3, "fall", 0.6)
    v = judge(set_sta(f, "nand", 3, "fall", 0.6, analysis, ref * (1 + sign * 0.0501)), order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"libA nand/A x3 slew 0.6 ns input fall {analysis} (state" in v.failures[0]
    w = v.worst()
    assert (w.cell, w.copies, w.edge, w.slew_ns, w.analysis) == ("nand", 3, "fall", 0.6, analysis)
    assert w.ratio(LIM) == pytest.approx(0.0501 / 0.05)
    others = [c for c in v.compared if c.analysis in ("min", "max") and c is not w]
    assert len(others) == 71 and max(c.ratio(LIM) for c in others) == pytest.approx(0.98)


# ================================================================ (c) of (b): a range end's class
def rclass(pin_edge: str, end: str, factor: float) -> dict:
    """The class of one end of nand A's range on pin edge pin_edge (7.3 (c), last sentence)."""
    return {(LIB, "nand", "A", pin_edge, end): FormatClass(LIB, "nand", "A", pin_edge, 0.0042, 1.3, 9, factor, end)}


def end_ref(f: Figures, end: str, n=2, e="fall", slew=0.2) -> float:
    """The ngspice delay an end's analysis is judged against at nand A: the least (min) or greatest (max)."""
    return spice_of(f, "nand", "B=0" if end == "min" else "B=1", n, e, slew)


@ORDERS
@pytest.mark.parametrize("end", ["min", "max"])
@pytest.mark.parametrize("sign", [1, -1])
def test_range_end_class_judged_at_its_factor(order, end, sign):
    """A range end's class of factor 2 (nand A, pin edge rise = driver input fall): its analysis's
    point 1.5 times the bound off (later or earlier) passes, marked with factor 2; 2.1 times fails,
    named as a waiver; without the class, 1.5 times fails."""
    f = base()
    ref = end_ref(f, end)
    at = set_sta(f, "nand", 2, "fall", 0.2, end, ref + sign * 1.5 * bound(ref))
    v = judge(at, order, formats=rclass("rise", end, 2.0))
    assert v.passed, v.failures
    c = judged(v, "nand", 2, "fall", 0.2, end)
    assert c.factor == 2.0 and c.ratio(LIM) == pytest.approx(0.75)
    # every point of that analysis on that pin edge carries the class's factor, the rest factor 1
    assert {c.factor for c in v.compared if (c.cell, c.edge, c.analysis) == ("nand", "fall", end)} == {2.0}
    assert {c.factor for c in v.compared if (c.cell, c.edge, c.analysis) != ("nand", "fall", end)} == {1.0}
    assert not judge(at, order).passed
    past = set_sta(f, "nand", 2, "fall", 0.2, end, ref + sign * 2.1 * bound(ref))
    v = judge(past, order, formats=rclass("rise", end, 2.0))
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"input fall {end} (state" in v.failures[0] and "format-limit waiver: bound x2" in v.failures[0]


@ORDERS
@pytest.mark.parametrize("end", ["min", "max"])
@pytest.mark.parametrize("sign", [1, -1])
def test_range_end_class_widens_neither_the_other_end_nor_the_nominal(order, end, sign):
    """A class of factor 2 for one end: the other end's analysis, the nominal (a) and the same end on
    the other pin edge keep the bound: 1.5 times it fails there, at factor 1."""
    f = base()
    other = "max" if end == "min" else "min"
    ref = end_ref(f, other)
    v = judge(set_sta(f, "nand", 2, "fall", 0.2, other, ref + sign * 1.5 * bound(ref)), order,
              formats=rclass("rise", end, 2.0))
    assert not v.passed and len(v.failures) == 1 and f"input fall {other}" in v.failures[0], v.failures
    assert judged(v, "nand", 2, "fall", 0.2, other).factor == 1.0
    d = spice_of(f, "nand", "B=1", 2, "fall", 0.2)
    v = judge(set_sta(f, "nand", 2, "fall", 0.2, NOMINAL, d + sign * 1.5 * bound(d), state="B=1"), order,
              formats=rclass("rise", end, 2.0))
    assert not v.passed and len(v.failures) == 1 and "input fall nominal" in v.failures[0], v.failures
    assert judged(v, "nand", 2, "fall", 0.2, NOMINAL).factor == 1.0
    # the driver's input rising loads the pins with a falling edge: not the class
    ref = end_ref(f, end, e="rise")
    v = judge(set_sta(f, "nand", 2, "rise", 0.2, end, ref + sign * 1.5 * bound(ref)), order,
              formats=rclass("rise", end, 2.0))
    assert not v.passed and judged(v, "nand", 2, "rise", 0.2, end).factor == 1.0


@ORDERS
def test_range_end_class_of_factor_one_keeps_the_bound(order):
    f = base()
    ref = end_ref(f, "min")
    for sign in (1, -1):
        assert judge(set_sta(f, "nand", 2, "fall", 0.2, "min", ref + sign * 0.999 * bound(ref)), order,
                     formats=rclass("rise", "min", 1.0)).passed
        assert not judge(set_sta(f, "nand", 2, "fall", 0.2, "min", ref + sign * 1.001 * bound(ref)), order,
                         formats=rclass("rise", "min", 1.0)).passed


@ORDERS
def test_one_point_past_a_range_end_class_fails_alone(order):
    """Every min point of the class (nand A, pin edge rise) 1.9 times the bound off, alternately later
    and earlier: passes at factor 2; one of them 2.01 times fails alone."""
    f = base()
    cls = rclass("rise", "min", 2.0)

    def off(p, k):
        return dataclasses.replace(p, delay_ns=p.delay_ns + group_sign(p) * k * bound(p.delay_ns))
    f = dataclasses.replace(f, sta=[off(p, 1.9) if (p.cell, p.edge, p.analysis) == ("nand", "fall", "min") else p
                                    for p in f.sta])
    assert judge(f, order, formats=cls).passed
    ref = end_ref(f, "min", 3, "fall", 0.02)
    v = judge(set_sta(f, "nand", 3, "fall", 0.02, "min", ref - 2.01 * bound(ref)), order, formats=cls)
    assert not v.passed and len(v.failures) == 1 and "x3 slew 0.02 ns input fall min" in v.failures[0], v.failures


# ================================================================ (b), the report's figure: range ends given, not judged
# "The report also gives each range end against the least (greatest) delay-effective capacitance per
# copy over the points": RangeEnd and the record's "b-range" item ("judged": false, "ok" says only
# whether it lies within range_rel). (b) judges the range in delay terms (the tests above); a range
# that cannot be compared, is not two positive numbers, or is written min above max still fails.
def set_range(f: Figures, cell, pin_edge, lo=None, hi=None) -> Figures:
    old = f.ranges[(LIB, cell, "A", pin_edge)]
    ranges = {**f.ranges, (LIB, cell, "A", pin_edge): (old[0] if lo is None else lo, old[1] if hi is None else hi)}
    return dataclasses.replace(f, ranges=ranges)


def pin_edge_ceffs(f: Figures, cell, pin_edge) -> list:
    return [c for k, c in f.ceffs.items() if k[1] == cell and OUT_EDGE[k[4]] == pin_edge]


def range_end(v, cell, pin_edge, end):
    (r,) = [r for r in v.range_ends if (r.cell, r.pin_edge, r.end) == (cell, pin_edge, end)]
    return r


def range_items(f: Figures, v) -> list[dict]:
    """The "b-range" items of the gate's record (kipin/gates/direct.py record_items) of v over f."""
    from kipin.gates import direct
    return [it for it in direct.record_items(result_of(f, v)) if it["part"] == "b-range"]


def range_item_of(items: list, cell, pin_edge, end) -> dict:
    (it,) = [it for it in items if (it["cell"], it["pin_edge"], it["end"]) == (cell, pin_edge, end)]
    return it


def assert_given_not_judged(f: Figures, v, cell, pin_edge, end, written, ceff, rel):
    """The verdict passes, nothing failed, the 108 judged delay points as in base(); the range end is
    given against ceff at rel, its record item not judged and ok only within 5 %."""
    assert v.passed and v.failures == [], v.failures
    assert len(v.compared) == 108 and v.worst().analysis in ("min", "max", NOMINAL)
    assert len(v.range_ends) == 8
    r = range_end(v, cell, pin_edge, end)
    assert (r.written_pF, r.ceff_pF, r.points) == (written, ceff, 9 if cell == "inv" else 18)
    assert r.rel == pytest.approx(rel) and r.ratio(LIM) == pytest.approx(abs(rel) / 0.05)
    items = range_items(f, v)
    assert len(items) == 8 and {it["judged"] for it in items} == {False}
    it = range_item_of(items, cell, pin_edge, end)
    assert (it["written_pF"], it["ceff_pF"], it["limit_rel"]) == (written, ceff, 0.05)
    assert it["rel"] == pytest.approx(rel) and it["ok"] is (abs(rel) < 0.05)


# just inside and just past 5 % on each side, and far past on each side
RELS = pytest.mark.parametrize("rel", [0.05 * 0.999, 0.05 * 1.001, -0.05 * 0.999, -0.05 * 1.001, 0.9, -0.9])


@ORDERS
@RELS
@pytest.mark.parametrize("cell", ["inv", "nand"])
@pytest.mark.parametrize("pin_edge", common.EDGES)
def test_range_min_is_given_against_the_least_and_not_judged(order, rel, cell, pin_edge):
    """The written min just inside or just past 5 % of the least delay-effective capacitance per copy
    over the pin edge's points, either side, or 90 % off: given against the least (not the greatest),
    never a failure, in both orders. Where it would lie above the written max, the max is raised to it
    (min above max fails: test_range_written_max_first_fails)."""
    f = base()
    least, greatest = min(pin_edge_ceffs(f, cell, pin_edge)), max(pin_edge_ceffs(f, cell, pin_edge))
    assert least < greatest
    lo = least * (1 + rel)
    f = set_range(f, cell, pin_edge, lo=lo, hi=max(f.ranges[(LIB, cell, "A", pin_edge)][1], lo))
    assert_given_not_judged(f, judge(f, order), cell, pin_edge, "min", lo, least, rel)


@ORDERS
@RELS
@pytest.mark.parametrize("cell", ["inv", "nand"])
@pytest.mark.parametrize("pin_edge", common.EDGES)
def test_range_max_is_given_against_the_greatest_and_not_judged(order, rel, cell, pin_edge):
    """The written max against the greatest delay-effective capacitance per copy (not the least), the
    same way; where it would lie below the written min, the min is lowered to it."""
    f = base()
    least, greatest = min(pin_edge_ceffs(f, cell, pin_edge)), max(pin_edge_ceffs(f, cell, pin_edge))
    assert least < greatest
    hi = greatest * (1 + rel)
    f = set_range(f, cell, pin_edge, lo=min(f.ranges[(LIB, cell, "A", pin_edge)][0], hi), hi=hi)
    assert_given_not_judged(f, judge(f, order), cell, pin_edge, "max", hi, greatest, rel)


@ORDERS
def test_range_ends_far_past_5_percent_never_fail_the_verdict(order):
    """Every written range far wider than the points need (min a tenth of the least, max ten times the
    greatest): the 8 range ends are given, each past 5 % (record items judged false, ok false), and the
    verdict passes with nothing failed; the gate's report and figure say PASS, 0 failures, and that the
    range ends are given, not judged. One (b) delay point just past its bound then fails alone."""
    from kipin.gates import direct
    f = base()
    for cell in ("inv", "nand"):
        for pe in common.EDGES:
            cs = pin_edge_ceffs(f, cell, pe)
            f = set_range(f, cell, pe, lo=min(cs) * 0.1, hi=max(cs) * 10)
    v = judge(f, order)
    assert v.passed and v.failures == [], v.failures
    assert len(v.range_ends) == 8 and min(r.ratio(LIM) for r in v.range_ends) == pytest.approx(0.9 / 0.05)
    items = range_items(f, v)
    assert len(items) == 8 and {(it["judged"], it["ok"]) for it in items} == {(False, False)}
    assert sorted(it["rel"] for it in items) == pytest.approx([-0.9] * 4 + [9.0] * 4)
    res = result_of(f, v)
    text = direct.report(res)
    assert text.startswith("Gate 7.3 (direct transistor runs), corner tt_025C_1v80: PASS"), text
    assert "8 range ends given against the delay-effective capacitance (not judged), 0 failures" in text
    assert len([x for x in text.splitlines() if x.startswith("    range ")]) == 8
    fig = direct.figure(res)
    assert "range end furthest from the delay-effective capacitance (given, not judged) +900.00% at" in fig
    assert "108 points judged, 8 range ends given, 0 failures" in fig, fig
    ref = end_ref(f, "max")
    v = judge(set_sta(f, "nand", 2, "fall", 0.2, "max", ref * 1.0501), order)
    assert not v.passed and len(v.failures) == 1 and "nand/A x2 slew 0.2 ns input fall max (state B=1)" \
        in v.failures[0], v.failures
    assert [it["part"] for it in direct.record_items(result_of(f, v)) if it.get("ok") is False
            and it.get("judged") is not False and "failure" not in it] == ["b"]


@ORDERS
@pytest.mark.parametrize("cell", ["inv", "nand"])
def test_range_written_max_first_fails(order, cell):
    """The least and greatest 10.9 % (nand) and 5.9 % (inv) apart: a range written (greatest, least)
    fails once, by the order check naming the swap (not by its ends against the delay-effective
    capacitance); its two ends are still given as written, the min against the least."""
    f = base()
    lo, hi = f.ranges[(LIB, cell, "A", "fall")]
    assert hi / lo - 1 > 0.05
    v = judge(set_range(f, cell, "fall", lo=hi, hi=lo), order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"{cell}/A fall_capacitance_range: written min" in v.failures[0] and "change places" in v.failures[0]
    mn, mx = range_end(v, cell, "fall", "min"), range_end(v, cell, "fall", "max")
    assert (mn.written_pF, mn.ceff_pF, mx.written_pF, mx.ceff_pF) == (hi, lo, lo, hi)


@ORDERS
def test_range_written_max_first_fails_when_the_ends_are_close(order):
    """Every delay-effective capacitance of nand A on the falling pin edge 4.00 or 4.12 fF (3 % apart):
    the range written (4.12, 4.00) fF has min and max changed places, each end within 5 % of its
    delay-effective capacitance: it fails once, by the order check."""
    f = base()
    ceffs = {k: (0.00412 if k[5] == "B=1" else 0.0040) if k[1] == "nand" and k[4] == "rise" else c
             for k, c in f.ceffs.items()}
    f = dataclasses.replace(f, ceffs=ceffs, ranges=written_ranges(ceffs))
    assert f.ranges[(LIB, "nand", "A", "fall")] == (0.0040, 0.00412)
    assert judge(f, order).passed
    v = judge(set_range(f, "nand", "fall", lo=0.00412, hi=0.0040), order)
    assert not v.passed and len(v.failures) == 1 and "change places" in v.failures[0], v.failures
    assert all(r.ratio(LIM) <= 1 for r in v.range_ends if (r.cell, r.pin_edge) == ("nand", "fall"))


@ORDERS
@pytest.mark.parametrize("end", ["min", "max"])
def test_range_min_equal_to_max_passes_just_above_fails(order, end):
    """Written min equal to max (both at the least, or both at the greatest) passes, each end given;
    min a millionth above max fails by the order check."""
    f = base()
    cs = pin_edge_ceffs(f, "nand", "rise")
    x = min(cs) if end == "min" else max(cs)
    v = judge(set_range(f, "nand", "rise", lo=x, hi=x), order)
    assert v.passed, v.failures
    assert range_end(v, "nand", "rise", "min").written_pF == range_end(v, "nand", "rise", "max").written_pF == x
    v = judge(set_range(f, "nand", "rise", lo=x * (1 + 1e-6), hi=x), order)
    assert not v.passed and len(v.failures) == 1 and "nand/A rise_capacitance_range" in v.failures[0] \
        and "change places" in v.failures[0], v.failures


@ORDERS
@pytest.mark.parametrize("at", [("B=0", 0.6, 2), ("B=1", 0.02, 3), ("B=1", 0.6, 1)])
def test_the_least_is_taken_over_every_state_slew_and_copy(order, at):
    """The least of nand A's falling pin edge planted 10 % below the others' least, in a held or
    switching state, at a slew and copy count away from where base() has it (B=0, 0.02 ns, x1): the
    written min is given against it (+11.1 %, past 5 %: record item ok false, judged false), the
    verdict passes, in both orders; written at the planted value it is 0 % and ok; the max end and
    the rising pin edge keep their own."""
    state, slew, n = at
    f = base()
    old_least = min(pin_edge_ceffs(f, "nand", "fall"))
    planted = old_least * 0.9
    f = dataclasses.replace(f, ceffs={**f.ceffs, (LIB, "nand", "A", n, "rise", state, slew): planted})
    v = judge(f, order)
    assert_given_not_judged(f, v, "nand", "fall", "min", old_least, planted, 1 / 0.9 - 1)
    assert range_end(v, "nand", "fall", "max").ceff_pF == max(pin_edge_ceffs(f, "nand", "fall"))
    assert range_end(v, "nand", "rise", "min").ceff_pF == min(pin_edge_ceffs(f, "nand", "rise")) > planted
    f = set_range(f, "nand", "fall", lo=planted)
    assert_given_not_judged(f, judge(f, order), "nand", "fall", "min", planted, planted, 0.0)


@ORDERS
@pytest.mark.parametrize("at", [("B=0", 0.02, 1), ("B=1", 0.2, 2), ("B=0", 0.6, 3)])
def test_the_greatest_is_taken_over_every_state_slew_and_copy(order, at):
    """The greatest of nand A's rising pin edge planted 10 % above the others' greatest, in a held or
    switching state, at a slew and copy count away from where base() has it (B=1, 0.6 ns, x3; B=0,
    0.02 ns, x1 is where it has its least): the written max is given against it (-9.1 %, not ok, not
    judged), the verdict passes; the min end keeps the least."""
    state, slew, n = at
    f = base()
    old_greatest = max(pin_edge_ceffs(f, "nand", "rise"))
    planted = old_greatest * 1.1
    f = dataclasses.replace(f, ceffs={**f.ceffs, (LIB, "nand", "A", n, "fall", state, slew): planted})
    v = judge(f, order)
    assert_given_not_judged(f, v, "nand", "rise", "max", old_greatest, planted, 1 / 1.1 - 1)
    assert range_end(v, "nand", "rise", "min").ceff_pF == min(pin_edge_ceffs(f, "nand", "rise"))
    f = set_range(f, "nand", "rise", hi=planted)
    assert_given_not_judged(f, judge(f, order), "nand", "rise", "max", planted, planted, 0.0)


# ================================================================ removed or garbled input
def test_missing_ngspice_point_is_undecided_and_fails():
    f = base()
    f = dataclasses.replace(f, spice=[p for p in f.spice if (p.cell, p.state, p.copies, p.edge, p.slew_ns)
                                      != ("nand", "B=0", 2, "fall", 0.6)])
    v = judge(f)
    assert not v.passed
    assert any("undecided libA nand/A x2 slew 0.6 ns input fall" in x and "no ngspice delay" in x and "B=0" in x
               for x in v.failures), v.failures


def test_missing_opensta_point_fails():
    f = base()
    f = dataclasses.replace(f, sta=[p for p in f.sta if (p.cell, p.copies, p.edge, p.slew_ns, p.analysis)
                                    != ("inv", 3, "rise", 0.2, "max")])
    v = judge(f)
    assert not v.passed and len(v.failures) == 1 and "no OpenSTA delay" in v.failures[0], v.failures


@pytest.mark.parametrize("how", ["reason", "absent"])
def test_missing_delay_effective_capacitance_leaves_the_range_undecided(how):
    f = base()
    key = (LIB, "nand", "A", 3, "fall", "B=1", 0.2)
    ceffs = dict(f.ceffs)
    if how == "reason":
        ceffs[key] = "sweep libA slew 0.2 ns input fall: delay 999 ps lies outside the swept 10..900 ps"
    else:
        del ceffs[key]
    v = judge(dataclasses.replace(f, ceffs=ceffs))
    assert not v.passed and len(v.failures) == 1, v.failures
    assert "undecided libA nand/A rise_capacitance_range" in v.failures[0]
    assert ("outside the swept" if how == "reason" else "not measured") in v.failures[0]
    assert not [r for r in v.range_ends if (r.cell, r.pin_edge) == ("nand", "rise")]


def test_no_range_written_fails():
    f = base()
    ranges = {k: r for k, r in f.ranges.items() if k != (LIB, "inv", "A", "fall")}
    v = judge(dataclasses.replace(f, ranges=ranges))
    assert not v.passed and len(v.failures) == 1 and "inv/A fall_capacitance_range: no range written" in v.failures[0]


def test_empty_plan_fails():
    f = base()
    v = direct_verdict.judge([], f.spice, f.sta, f.caps, INDEX2, OUT_EDGE, LIM, [], None, f.switching, f.ranges,
                             f.ceffs)
    assert not v.passed and "no planned point" in v.failures[0]


def test_a_problem_fails_the_verdict():
    assert not judge(base(), problems=["libA slew 0.2 ns sweep: ngspice gave no kd2_s3_r"]).passed


# ================================================================ verdict_limits
def conf_with(**changes) -> dict:
    conf = {k: v for k, v in common.settings().items() if k != "held_states_factor"}
    conf.update(changes)
    return conf


def most() -> float:
    return float(inputs.limits()["accuracy"]["wider_bound_max_factor"])


@pytest.mark.parametrize("factor", ["above", "below one"])
def test_format_limit_factor_outside_the_specification_raises(monkeypatch, factor):
    value = most() + 0.01 if factor == "above" else 0.99
    monkeypatch.setattr(direct_verdict, "settings", lambda: conf_with(format_limit_factor=value))
    with pytest.raises(KipinError, match="format_limit_factor"):
        direct_verdict.verdict_limits()


@pytest.mark.parametrize("value", [1.0, "most"])
def test_format_limit_factor_at_either_end_is_taken(monkeypatch, value):
    value = most() if value == "most" else value
    monkeypatch.setattr(direct_verdict, "settings", lambda: conf_with(format_limit_factor=value))
    assert direct_verdict.verdict_limits()["format_factor"] == value


def test_a_leftover_held_states_factor_raises(monkeypatch):
    monkeypatch.setattr(direct_verdict, "settings", lambda: conf_with(held_states_factor=2.0))
    with pytest.raises(KipinError, match="held_states_factor"):
        direct_verdict.verdict_limits()


def test_limits_are_the_specifications_and_the_configured_factor():
    lim = direct_verdict.verdict_limits()
    acc = inputs.limits()["accuracy"]
    assert (lim["delay_rel"], lim["delay_abs_ps"], lim["range_rel"]) == (acc["delay_rel"], acc["delay_abs_ps"],
                                                                         acc["delay_rel"])
    assert lim["format_factor"] == common.settings()["format_limit_factor"] <= most()
    assert "held_factor" not in lim


# ================================================================ format_classes (7.3 (c))
D0, K = 0.02, 10.0      # a sweep linear in C (ns, ns/pF), densely swept: see tests/test_ceff.py
LIN = ceff.Sweep(tuple(0.001 * 1.04 ** i for i in range(int(np.ceil(math.log(100) / math.log(1.04))) + 1)),
                 tuple(D0 + K * 0.001 * 1.04 ** i
                       for i in range(int(np.ceil(math.log(100) / math.log(1.04))) + 1)), "linear")


def lin_point(per_copy_pF: float) -> ceff.Point:
    return ceff.Point(LIN, 4, 0.0, D0 + K * 4 * per_copy_pF)


@ORDERS
def test_format_classes_take_the_configured_factor_where_no_value_meets_the_bound(order):
    """Own values 1.0 and 1.2 fF (4 copies): best worst ratio 1.25 (tests/test_ceff.py), factor 2;
    1.0 and 1.02 fF: 0.1325, factor 1; a point outside the sweep: a reason, no class."""
    lim = {**LIM, "format_factor": 2.0}
    pts = {(LIB, "nand", "A", "rise"): [lin_point(1.0e-3), lin_point(1.2e-3)][::order],
           (LIB, "nand", "A", "fall"): [lin_point(1.0e-3), lin_point(1.02e-3)][::order],
           (LIB, "inv", "A", "rise"): [lin_point(1.0e-3), ceff.Point(LIN, 1, 0.0, D0 + K * 0.2)][::order]}
    out, problems = direct_verdict.format_classes(dict(list(pts.items())[::order]), lim)
    wide, narrow = out[(LIB, "nand", "A", "rise")], out[(LIB, "nand", "A", "fall")]
    assert (wide.factor, wide.points) == (2.0, 2) and wide.best_ratio == pytest.approx(1.25, rel=1e-4)
    # 10 ns/pF x 4 x 0.00002 pF over (3.0 + 3.04) ps
    assert narrow.factor == 1.0 and narrow.best_ratio == pytest.approx(0.0008 / 0.00604, rel=1e-4)
    assert (LIB, "inv", "A", "rise") not in out
    assert len(problems) == 1 and "undecided 7.3 (c) libA inv/A rise" in problems[0]


# ================================================================ range_end_points (7.3 (c) of a range end)
def rpoint(n: int, e: str, slew: float, state: str, delay_ns: float, wire_pF: float = 0.0):
    """(ceff.Point, SpicePoint) of nand A at one point."""
    return ceff.Point(LIN, n, wire_pF, delay_ns), SpicePoint(LIB, "nand", "A", n, e, state, delay_ns, slew)


@ORDERS
def test_range_end_points_take_the_fastest_and_slowest_state_of_each_group(order):
    """Three states at x1 and x2 (input fall, 0.2 ns) and at x1 0.6 ns: the fastest and slowest states
    differ from group to group; "min" holds each group's fastest point and "max" its slowest, in both
    orders of the points; min and max changed places would give the other points."""
    delays = {(1, 0.2): {"s0": 0.10, "s1": 0.12, "s2": 0.11}, (2, 0.2): {"s0": 0.25, "s1": 0.21, "s2": 0.23},
              (1, 0.6): {"s0": 0.31, "s1": 0.32, "s2": 0.30}}
    pts = [rpoint(n, "fall", slew, s, d) for (n, slew), by in delays.items() for s, d in by.items()]
    got = direct_verdict.range_end_points({(LIB, "nand", "A", "rise"): pts[::order]})
    assert set(got) == {(LIB, "nand", "A", "rise", "min"), (LIB, "nand", "A", "rise", "max")}
    fastest = sorted((p.copies, p.delay_ns) for p in got[(LIB, "nand", "A", "rise", "min")])
    slowest = sorted((p.copies, p.delay_ns) for p in got[(LIB, "nand", "A", "rise", "max")])
    assert fastest == [(1, 0.10), (1, 0.30), (2, 0.21)]
    assert slowest == [(1, 0.12), (1, 0.32), (2, 0.25)]


@ORDERS
def test_range_end_points_group_by_copies_edge_and_slew(order):
    """The same copies and slew on the other input edge is another group; each pin edge key keeps its own."""
    pts = [rpoint(1, "fall", 0.2, "s0", 0.10), rpoint(1, "fall", 0.2, "s1", 0.12),
           rpoint(1, "rise", 0.2, "s0", 0.15), rpoint(1, "rise", 0.2, "s1", 0.14)]
    other = [rpoint(3, "rise", 0.02, "s0", 0.40), rpoint(3, "rise", 0.02, "s1", 0.41)]
    src = {(LIB, "nand", "A", "rise"): pts[::order], (LIB, "nand", "A", "fall"): other[::order]}
    got = direct_verdict.range_end_points(dict(list(src.items())[::order]))
    assert sorted(p.delay_ns for p in got[(LIB, "nand", "A", "rise", "min")]) == [0.10, 0.14]
    assert sorted(p.delay_ns for p in got[(LIB, "nand", "A", "rise", "max")]) == [0.12, 0.15]
    assert [p.delay_ns for p in got[(LIB, "nand", "A", "fall", "min")]] == [0.40]
    assert [p.delay_ns for p in got[(LIB, "nand", "A", "fall", "max")]] == [0.41]


@ORDERS
def test_range_end_points_on_equal_delays_choose_by_state_name(order):
    """Two states at one delay (their points told apart by a wire): min takes the first state by name
    and max the last, as judge() does, whatever the order."""
    a, b = rpoint(2, "fall", 0.2, "B=0", 0.2, 0.0), rpoint(2, "fall", 0.2, "B=1", 0.2, 0.001)
    got = direct_verdict.range_end_points({(LIB, "nand", "A", "rise"): [a, b][::order]})
    assert got[(LIB, "nand", "A", "rise", "min")] == [a[0]]
    assert got[(LIB, "nand", "A", "rise", "max")] == [b[0]]


@ORDERS
def test_range_end_classes_reach_the_verdict_of_their_analysis(order):
    """range_end_points -> format_classes -> judge: on nand A's pin edge rise the fastest state's
    points (B=0) all have one delay-effective capacitance (best ratio 0, factor 1), the slowest's
    (B=1) 1.5 and 3 fF in turn (no single value meets the bound: factor 2). Max analysis on that pin
    edge is then judged at factor 2 (1.5 times the bound passes), min at 1 (1.5 times fails)."""
    f = base()
    pts = []
    for k, p in enumerate(x for x in f.spice if (x.cell, x.edge) == ("nand", "fall")):
        c = 1.5e-3 if p.state == "B=0" else (1.5e-3 if k % 4 < 2 else 3.0e-3)
        pts.append((ceff.Point(LIN, p.copies, 0.0, D0 + K * p.copies * c), p))
    lim = {**LIM, "format_factor": 2.0}
    fmts, problems = direct_verdict.format_classes(direct_verdict.range_end_points(
        {(LIB, "nand", "A", "rise"): pts[::order]}), lim)
    assert problems == []
    mn, mx = fmts[(LIB, "nand", "A", "rise", "min")], fmts[(LIB, "nand", "A", "rise", "max")]
    assert (mn.end, mn.factor, mn.points) == ("min", 1.0, 9) and mn.best_ratio == pytest.approx(0.0, abs=1e-3)
    assert (mx.end, mx.factor, mx.points) == ("max", 2.0, 9) and mx.best_ratio > 1
    for end, passes in (("max", True), ("min", False)):
        ref = end_ref(f, end)
        v = judge(set_sta(f, "nand", 2, "fall", 0.2, end, ref - 1.5 * bound(ref)), order, formats=fmts)
        assert v.passed is passes, v.failures
        assert judged(v, "nand", 2, "fall", 0.2, end).factor == (2.0 if end == "max" else 1.0)


@ORDERS
def test_format_classes_of_range_ends_carry_their_end(order):
    """Keys of five parts (a range end's class) give FormatClass.end "min" or "max"; keys of four, the
    nominal's, "nominal"; a class that cannot be decided is a reason naming its end."""
    lim = {**LIM, "format_factor": 2.0}
    wide, narrow = [lin_point(1.0e-3), lin_point(1.2e-3)], [lin_point(1.0e-3), lin_point(1.02e-3)]
    pts = {(LIB, "nand", "A", "rise", "min"): wide[::order], (LIB, "nand", "A", "rise", "max"): narrow[::order],
           (LIB, "nand", "A", "rise"): narrow[::order],
           (LIB, "inv", "A", "fall", "max"): [lin_point(1.0e-3), ceff.Point(LIN, 1, 0.0, D0 + K * 0.2)][::order]}
    out, problems = direct_verdict.format_classes(dict(list(pts.items())[::order]), lim)
    assert (out[(LIB, "nand", "A", "rise", "min")].end, out[(LIB, "nand", "A", "rise", "min")].factor) == ("min", 2.0)
    assert (out[(LIB, "nand", "A", "rise", "max")].end, out[(LIB, "nand", "A", "rise", "max")].factor) == ("max", 1.0)
    assert (out[(LIB, "nand", "A", "rise")].end, out[(LIB, "nand", "A", "rise")].factor) == ("nominal", 1.0)
    assert out[(LIB, "nand", "A", "rise", "min")].pin_edge == "rise"
    assert (LIB, "inv", "A", "fall", "max") not in out
    assert len(problems) == 1 and "undecided 7.3 (c) libA inv/A fall max" in problems[0]


# ================================================================ what the gate reports (kipin/gates/direct.py)
def result_of(f: Figures, v) -> "direct.Result":
    from kipin.gates import direct
    return direct.Result(v, f.spice, f.sta, "tt_025C_1v80", [LIB], INDEX2, f.caps, {}, [], SLEWS, f.ceffs,
                         f.switching, OUT_EDGE, f.ranges)


@ORDERS
def test_figure_names_the_range_end_furthest_from_its_capacitance(order):
    """nand A's falling min 40 % below its least (8 times the 5 %), inv A's rising max 20 % above its
    greatest (4 times): the figure names the first, by size and not by sign, in both orders, as a figure
    given and not judged; the verdict passes and the figure counts 0 failures."""
    from kipin.gates import direct
    f = base()
    f = set_range(f, "nand", "fall", lo=min(pin_edge_ceffs(f, "nand", "fall")) * 0.6)
    f = set_range(f, "inv", "rise", hi=max(pin_edge_ceffs(f, "inv", "rise")) * 1.2)
    v = judge(f, order)
    assert v.passed, v.failures
    text = direct.figure(result_of(f, v))
    assert ("range end furthest from the delay-effective capacitance (given, not judged) -40.00% at libA nand/A "
            "fall_capacitance_range min") in text, text
    assert "8 range ends given, 0 failures" in text


@ORDERS
def test_class_figure_is_the_worst_nominal_point_of_the_class(order):
    """A class of factor 2 (nand A, pin edge rise = input fall): its nominal points 4 % slow at one
    point and 2 % fast at another; Kipin's figure is 4 % over the bound of 5 %, 0.8, in both orders;
    the other pin edge's point 4.9 % slow (0.98) does not enter it."""
    from kipin.gates import direct
    f = base()
    d1, d2 = spice_of(f, "nand", "B=1", 1, "fall", 0.6), spice_of(f, "nand", "B=1", 3, "fall", 0.02)
    f = set_sta(f, "nand", 1, "fall", 0.6, NOMINAL, d1 * 1.04, state="B=1")
    f = set_sta(f, "nand", 3, "fall", 0.02, NOMINAL, d2 * 0.98, state="B=1")
    d3 = spice_of(f, "nand", "B=1", 2, "rise", 0.2)
    f = set_sta(f, "nand", 2, "rise", 0.2, NOMINAL, d3 * 1.049, state="B=1")
    v = judge(f, order, formats=fclass("rise", 2.0))
    assert v.passed, v.failures
    (c,) = [c for c in direct.class_figures(result_of(f, v)) if c["pin_edge"] == "rise"]
    assert c["kipin_ratio"] == pytest.approx(0.04 / 0.05) and c["factor"] == 2.0 and c["nominal_pF"] == C_NOM
    assert c["end"] == "nominal"


@ORDERS
@pytest.mark.parametrize("end", ["min", "max"])
def test_class_figure_of_a_range_end_is_the_worst_point_of_its_analysis(order, end):
    """A range end's class of factor 2 (nand A, pin edge rise): its analysis 6 % early at one point
    and 3 % late at another; Kipin's figure is 6 % over the bound of 5 %, 1.2, in both orders; the
    written value is that end of the range. The other end's points and the other pin edge's, each 4.9 %
    off (0.98), do not enter it; the nominal's class of the same pin edge has its own figure."""
    from kipin.gates import direct
    f = base()
    r1, r2 = end_ref(f, end, 1, "fall", 0.6), end_ref(f, end, 3, "fall", 0.02)
    f = set_sta(f, "nand", 1, "fall", 0.6, end, r1 * 0.94)
    f = set_sta(f, "nand", 3, "fall", 0.02, end, r2 * 1.03)
    r3 = end_ref(f, end, 2, "rise", 0.2)
    f = set_sta(f, "nand", 2, "rise", 0.2, end, r3 * 1.049)
    other = "max" if end == "min" else "min"
    r4 = end_ref(f, other, 2, "fall", 0.2)
    f = set_sta(f, "nand", 2, "fall", 0.2, other, r4 * 0.951)
    v = judge(f, order, formats={**rclass("rise", end, 2.0), **fclass("rise", 1.0)})
    assert v.passed, v.failures
    figs = direct.class_figures(result_of(f, v))
    (c,) = [c for c in figs if (c["pin_edge"], c["end"]) == ("rise", end)]
    assert c["kipin_ratio"] == pytest.approx(0.06 / 0.05) and c["factor"] == 2.0
    assert c["nominal_pF"] == f.ranges[(LIB, "nand", "A", "rise")][0 if end == "min" else 1]
    (n,) = [c for c in figs if (c["pin_edge"], c["end"]) == ("rise", "nominal")]
    assert n["factor"] == 1.0 and n["nominal_pF"] == C_NOM and n["kipin_ratio"] == pytest.approx(0.0, abs=1e-9)
    # the record: part "c" for the nominal's class, "c-range" for the end's, each ok within its factor
    items = direct.record_items(result_of(f, v))
    (ci,) = [it for it in items if it["part"] == "c-range"]
    assert (ci["end"], ci["factor"], ci["ok"], ci["pin_edge"]) == (end, 2.0, True, "rise")
    (ni,) = [it for it in items if it["part"] == "c"]
    assert (ni["end"], ni["ok"]) == ("nominal", True)
    assert {it["side"] for it in items if it["part"] in ("a", "b")} == {"both"}
    assert {it["bound_factor"] for it in items if it["part"] == "b" and it["analysis"] == end
            and (it["cell"], it["pin_edge"]) == ("nand", "rise")} == {2.0}
    assert {it["bound_factor"] for it in items if it["part"] == "b" and it["analysis"] != end} == {1.0}


@ORDERS
def test_class_figures_come_in_a_fixed_order(order):
    """Nominal, min and max classes of two pin edges, given in either order: the figures sort by pin
    edge and then by end, the same list both ways."""
    from kipin.gates import direct
    f = base()
    fm = {**fclass("rise", 1.0), **fclass("fall", 1.0), **rclass("rise", "min", 2.0), **rclass("rise", "max", 1.0),
          **rclass("fall", "max", 2.0)}
    v = judge(f, order, formats=dict(list(fm.items())[::order]))
    got = [(c["pin_edge"], c["end"]) for c in direct.class_figures(result_of(f, v))]
    assert got == [("fall", "max"), ("fall", "nominal"), ("rise", "max"), ("rise", "min"), ("rise", "nominal")]


@ORDERS
@pytest.mark.parametrize("end", ["min", "max"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -0.004])
def test_a_range_end_that_is_not_a_positive_number_fails(order, end, value):
    """A written end that is not a number, infinite, zero or negative: one failure naming the range,
    and neither of its ends given; the least positive value there is (far past 5 %, given, not
    judged) passes."""
    f = base()
    v = judge(set_range(f, "nand", "rise", **{"lo" if end == "min" else "hi": value}), order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert "libA nand/A rise_capacitance_range: written (" in v.failures[0]
    assert "is not two positive numbers" in v.failures[0]
    assert not [r for r in v.range_ends if (r.cell, r.pin_edge) == ("nand", "rise")] and len(v.range_ends) == 6
    tiny = set_range(f, "nand", "rise", **{"lo" if end == "min" else "hi": 5e-324})
    if end == "max":      # the min may not lie above the max
        tiny = set_range(tiny, "nand", "rise", lo=5e-324)
    v = judge(tiny, order)
    assert v.passed, v.failures
    assert range_end(v, "nand", "rise", end).written_pF == 5e-324


# ================================================================ written ranges (kipin/gates/written.py)
RANGE_LIB = """library (x) {
  cell (c) {
    pin ("A") {
        capacitance : 0.002;
        rise_capacitance_range (0.0020, 0.0022);
        fall_capacitance_range (0.0021, 0.0019);
    }
    pin ("B") {
        capacitance : 0.002;
        rise_capacitance_range (0.0020, 0.0021, 0.0022);
    }
  }
}
"""


def range_cell(text: str = RANGE_LIB):
    from kipin.liberty import parse as lp
    return lp.parse(lp.split_cells(text)[1]["c"], "x")


def test_written_range_as_written():
    from kipin.gates import written
    cell = range_cell()
    assert written.written_range(cell, "A", "rise", "x") == (0.0020, 0.0022)
    # taken as written, max first too: the verdict judges its first value as the min
    assert written.written_range(cell, "A", "fall", "x") == (0.0021, 0.0019)
    assert written.written_range(cell, "B", "fall", "x") is None
    with pytest.raises(KipinError, match="3 values"):
        written.written_range(cell, "B", "rise", "x")
    with pytest.raises(KipinError, match="0 pin"):
        written.written_range(cell, "Z", "rise", "x")


@ORDERS
def test_report_and_figure_name_each_class_by_its_end(order):
    """A pin edge's nominal class (factor 1) and its range min's class (factor 2, a waiver): the
    gate's report gives one (c) line per class and the figure names the waiver, each saying which
    entry the class is (the nominal, or the range's min), never a range end called "nominal"."""
    from kipin.gates import direct
    f = base()
    v = judge(f, order, formats={**fclass("rise", 1.0), **rclass("rise", "min", 2.0)})
    assert v.passed, v.failures
    res = result_of(f, v)
    lines = [x for x in direct.report(res).splitlines() if x.startswith("  (c)")]
    assert len(lines) == 2, lines
    (rng,) = [x for x in lines if "range min" in x]
    assert "judged at 2 times the bound" in rng and "nominal" not in rng, rng
    fig = direct.figure(res)
    (waived,) = [p for p in fig.split("; ") if p.startswith("format limit")]
    assert "range min" in waived and "nominal" not in waived, waived
