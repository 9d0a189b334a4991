"""Gate of the specification, section 7.3, over the driver's input slews (kipin/gates/direct_verdict.py):
(a) nominal, (b) range in both halves (OpenSTA's min and max analyses one-sided against the least and
greatest ngspice delay; each written range end against the least and greatest delay-effective
capacitance per copy), the format-limit classes of (c) and the limits the verdict reads.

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


def test_base_passes_and_judges_every_point_and_range_end():
    v = judge(base())
    assert v.passed, v.failures
    # (b): 2 pins x 3 slews x 3 copies x 2 edges x 2 analyses; (a): 2 switching states x 3 x 3 x 2
    assert len([c for c in v.compared if c.analysis != NOMINAL]) == 72
    assert len([c for c in v.compared if c.analysis == NOMINAL]) == 36
    assert {c.side for c in v.compared if c.analysis == "min"} == {"late"}
    assert {c.side for c in v.compared if c.analysis == "max"} == {"early"}
    assert {c.side for c in v.compared if c.analysis == NOMINAL} == {"both"}
    # two pins x two pin edges x two ends, each over 3 slews x 3 copies x its states
    assert len(v.range_ends) == 8
    assert {(r.cell, r.points) for r in v.range_ends} == {("inv", 9), ("nand", 18)}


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
    """The class's factor applies to (a) only: min analysis 1.5 times the bound later still fails."""
    f = base()
    least = spice_of(f, "nand", "B=0", 2, "fall", 0.2)
    v = judge(set_sta(f, "nand", 2, "fall", 0.2, "min", least + 1.5 * bound(least)), formats=fclass("rise", 2.0))
    assert not v.passed and "later" in v.failures[0]
    assert judged(v, "nand", 2, "fall", 0.2, "min").factor == 1.0


# ================================================================ (b) first half: one-sided analyses
@ORDERS
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("edge", common.EDGES)
def test_min_analysis_not_later_than_the_least(order, slew, edge):
    """nand A x2: the least ngspice delay is the held state B=0's. min analysis later by just past
    the bound fails, just inside passes; earlier by three times the bound passes."""
    f = base()
    least = spice_of(f, "nand", "B=0", 2, edge, slew)
    assert least < spice_of(f, "nand", "B=1", 2, edge, slew)
    v = judge(set_sta(f, "nand", 2, edge, slew, "min", least + bound(least) * 0.999), order)
    assert v.passed, v.failures
    c = judged(v, "nand", 2, edge, slew, "min")
    assert (c.state, c.spice_ns, c.side, c.factor) == ("B=0", least, "late", 1.0)
    v = judge(set_sta(f, "nand", 2, edge, slew, "min", least + bound(least) * 1.001), order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"nand/A x2 slew {slew:g} ns input {edge} min (state B=0)" in v.failures[0] and "later" in v.failures[0]
    assert judge(set_sta(f, "nand", 2, edge, slew, "min", least - 3 * bound(least)), order).passed


@ORDERS
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("edge", common.EDGES)
def test_max_analysis_not_earlier_than_the_greatest(order, slew, edge):
    f = base()
    greatest = spice_of(f, "nand", "B=1", 2, edge, slew)
    v = judge(set_sta(f, "nand", 2, edge, slew, "max", greatest - bound(greatest) * 0.999), order)
    assert v.passed, v.failures
    c = judged(v, "nand", 2, edge, slew, "max")
    assert (c.state, c.spice_ns, c.side) == ("B=1", greatest, "early")
    v = judge(set_sta(f, "nand", 2, edge, slew, "max", greatest - bound(greatest) * 1.001), order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"nand/A x2 slew {slew:g} ns input {edge} max (state B=1)" in v.failures[0] and "earlier" in v.failures[0]
    assert judge(set_sta(f, "nand", 2, edge, slew, "max", greatest + 3 * bound(greatest)), order).passed


@ORDERS
def test_the_least_and_greatest_of_each_slew(order):
    """Each slew has its own least and greatest ngspice delay: OpenSTA's min at slew 0.6 set to the
    least of slew 0.02 (far earlier) passes; its max at slew 0.02 set to the greatest of slew 0.6
    (far later) passes; the min at slew 0.02 set to the greatest of slew 0.6 fails."""
    f = base()
    lo_fast, hi_slow = spice_of(f, "nand", "B=0", 1, "rise", 0.02), spice_of(f, "nand", "B=1", 1, "rise", 0.6)
    ok = set_sta(set_sta(f, "nand", 1, "rise", 0.6, "min", lo_fast), "nand", 1, "rise", 0.02, "max", hi_slow)
    v = judge(ok, order)
    assert v.passed, v.failures
    assert judged(v, "nand", 1, "rise", 0.6, "min").spice_ns == spice_of(f, "nand", "B=0", 1, "rise", 0.6)
    assert judged(v, "nand", 1, "rise", 0.02, "max").spice_ns == spice_of(f, "nand", "B=1", 1, "rise", 0.02)
    assert not judge(set_sta(f, "nand", 1, "rise", 0.02, "min", hi_slow), order).passed


@ORDERS
def test_worst_is_the_judged_direction(order):
    """min analysis 8 % earlier than the least (1.6 bounds away, not judged: -1.6), min 3 % later
    elsewhere (0.6), max 4.5 % earlier than the greatest (0.9): worst() is the max point at 0.9. Were
    min and max judged on each other's side, the 8 % point would be worst and fail."""
    f = base()
    a = spice_of(f, "nand", "B=0", 3, "fall", 0.6)
    b = spice_of(f, "inv", "-", 2, "rise", 0.02)
    c = spice_of(f, "nand", "B=1", 1, "rise", 0.2)
    f = set_sta(f, "nand", 3, "fall", 0.6, "min", a * 0.92)
    f = set_sta(f, "inv", 2, "rise", 0.02, "min", b * 1.03)
    f = set_sta(f, "nand", 1, "rise", 0.2, "max", c * 0.955)
    v = judge(f, order)
    assert v.passed, v.failures
    w = v.worst()
    assert (w.cell, w.copies, w.edge, w.slew_ns, w.analysis) == ("nand", 1, "rise", 0.2, "max")
    assert w.ratio(LIM) == pytest.approx(0.9)
    assert judged(v, "nand", 3, "fall", 0.6, "min").ratio(LIM) == pytest.approx(-1.6)


# ================================================================ (b) second half: range ends
def set_range(f: Figures, cell, pin_edge, lo=None, hi=None) -> Figures:
    old = f.ranges[(LIB, cell, "A", pin_edge)]
    ranges = {**f.ranges, (LIB, cell, "A", pin_edge): (old[0] if lo is None else lo, old[1] if hi is None else hi)}
    return dataclasses.replace(f, ranges=ranges)


def pin_edge_ceffs(f: Figures, cell, pin_edge) -> list:
    return [c for k, c in f.ceffs.items() if k[1] == cell and OUT_EDGE[k[4]] == pin_edge]


def range_end(v, cell, pin_edge, end):
    (r,) = [r for r in v.range_ends if (r.cell, r.pin_edge, r.end) == (cell, pin_edge, end)]
    return r


@pytest.mark.parametrize("cell", ["inv", "nand"])
@pytest.mark.parametrize("pin_edge", common.EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_range_min_within_5_percent_of_the_least(cell, pin_edge, sign):
    f = base()
    least = min(pin_edge_ceffs(f, cell, pin_edge))
    v = judge(set_range(f, cell, pin_edge, lo=least * (1 + sign * 0.05 * 0.999)))
    assert v.passed, v.failures
    assert range_end(v, cell, pin_edge, "min").ceff_pF == least
    v = judge(set_range(f, cell, pin_edge, lo=least * (1 + sign * 0.05 * 1.001)))
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"{cell}/A {pin_edge}_capacitance_range min" in v.failures[0]
    assert ("wider" if sign < 0 else "narrower") in v.failures[0]


@pytest.mark.parametrize("cell", ["inv", "nand"])
@pytest.mark.parametrize("pin_edge", common.EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_range_max_within_5_percent_of_the_greatest(cell, pin_edge, sign):
    f = base()
    greatest = max(pin_edge_ceffs(f, cell, pin_edge))
    v = judge(set_range(f, cell, pin_edge, hi=greatest * (1 + sign * 0.05 * 0.999)))
    assert v.passed, v.failures
    assert range_end(v, cell, pin_edge, "max").ceff_pF == greatest
    v = judge(set_range(f, cell, pin_edge, hi=greatest * (1 + sign * 0.05 * 1.001)))
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"{cell}/A {pin_edge}_capacitance_range max" in v.failures[0]
    assert ("wider" if sign > 0 else "narrower") in v.failures[0]


@ORDERS
@pytest.mark.parametrize("cell", ["inv", "nand"])
def test_range_written_max_first_fails(order, cell):
    """The least and greatest 10.9 % (nand) and 5.9 % (inv) apart: a range written (greatest, least)
    fails at both ends."""
    f = base()
    lo, hi = f.ranges[(LIB, cell, "A", "fall")]
    assert hi / lo - 1 > 0.05
    v = judge(set_range(f, cell, "fall", lo=hi, hi=lo), order)
    assert not v.passed
    mine = [x for x in v.failures if f"{cell}/A fall_capacitance_range" in x]
    # both ends miss their delay-effective capacitance, and the order check names the swap
    assert len(mine) == 3 and any("change places" in x for x in mine), v.failures


@ORDERS
def test_range_written_max_first_fails_when_the_ends_are_close(order):
    """Every delay-effective capacitance of nand A on the falling pin edge 4.00 or 4.12 fF (3 % apart):
    the range written (4.12, 4.00) fF has min and max changed places."""
    f = base()
    ceffs = {k: (0.00412 if k[5] == "B=1" else 0.0040) if k[1] == "nand" and k[4] == "rise" else c
             for k, c in f.ceffs.items()}
    f = dataclasses.replace(f, ceffs=ceffs, ranges=written_ranges(ceffs))
    assert f.ranges[(LIB, "nand", "A", "fall")] == (0.0040, 0.00412)
    assert judge(f, order).passed
    v = judge(set_range(f, "nand", "fall", lo=0.00412, hi=0.0040), order)
    assert not v.passed


@ORDERS
def test_the_least_is_taken_over_every_state_slew_and_copy(order):
    """The least of nand A's falling pin edge planted 10 % below the others' least, in the held state
    B=0 at slew 0.6 ns, 2 copies: it is the one the written min is judged against, in both orders;
    the rising pin edge's range keeps its own."""
    f = base()
    old_least = min(pin_edge_ceffs(f, "nand", "fall"))
    planted = old_least * 0.9
    f = dataclasses.replace(f, ceffs={**f.ceffs, (LIB, "nand", "A", 2, "rise", "B=0", 0.6): planted})
    v = judge(f, order)
    assert not v.passed and len(v.failures) == 1 and "nand/A fall_capacitance_range min" in v.failures[0]
    assert range_end(v, "nand", "fall", "min").ceff_pF == planted
    v = judge(set_range(f, "nand", "fall", lo=planted), order)
    assert v.passed, v.failures
    r = range_end(v, "nand", "fall", "min")
    assert (r.ceff_pF, r.points) == (planted, 18)
    assert range_end(v, "nand", "rise", "min").ceff_pF == min(pin_edge_ceffs(f, "nand", "rise"))


@ORDERS
def test_the_greatest_is_taken_over_every_state_slew_and_copy(order):
    """The greatest of nand A's rising pin edge planted 10 % above the others' greatest, in the held
    state B=0 at slew 0.02 ns, 1 copy (where the base figures have their least)."""
    f = base()
    planted = max(pin_edge_ceffs(f, "nand", "rise")) * 1.1
    f = dataclasses.replace(f, ceffs={**f.ceffs, (LIB, "nand", "A", 1, "fall", "B=0", 0.02): planted})
    v = judge(f, order)
    assert not v.passed and len(v.failures) == 1 and "nand/A rise_capacitance_range max" in v.failures[0]
    v = judge(set_range(f, "nand", "rise", hi=planted), order)
    assert v.passed, v.failures
    assert range_end(v, "nand", "rise", "max").ceff_pF == planted
    assert range_end(v, "nand", "rise", "min").ceff_pF == min(pin_edge_ceffs(f, "nand", "rise"))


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


# ================================================================ what the gate reports (kipin/gates/direct.py)
def result_of(f: Figures, v) -> "direct.Result":
    from kipin.gates import direct
    return direct.Result(v, f.spice, f.sta, "tt_025C_1v80", [LIB], INDEX2, f.caps, {}, [], SLEWS, f.ceffs,
                         f.switching, OUT_EDGE)


@ORDERS
def test_figure_names_the_range_end_furthest_from_its_capacitance(order):
    """nand A's falling min 4 % below its least (0.8 of the limit), inv A's rising max 2 % above its
    greatest (0.4): the figure names the first, in both orders."""
    from kipin.gates import direct
    f = base()
    f = set_range(f, "nand", "fall", lo=min(pin_edge_ceffs(f, "nand", "fall")) * 0.96)
    f = set_range(f, "inv", "rise", hi=max(pin_edge_ceffs(f, "inv", "rise")) * 1.02)
    v = judge(f, order)
    assert v.passed, v.failures
    text = direct.figure(result_of(f, v))
    assert "range end furthest from the delay-effective capacitance -4.00% at libA nand/A fall_capacitance_range min" \
        in text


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


@pytest.mark.parametrize("end", ["min", "max"])
def test_a_range_end_that_is_not_a_number_fails(end):
    f = base()
    v = judge(set_range(f, "nand", "rise", **{"lo" if end == "min" else "hi": float("nan")}))
    assert not v.passed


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
