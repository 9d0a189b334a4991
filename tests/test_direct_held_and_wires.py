"""7.3 (b): held states are judged at the bound (the wider bound of held states is gone: the
specification, section 7.3 (b), "at every point and state (held states too)"), and the wire that
moves a load off the driver's index. Planted cases just past each limit, on each side, inputs in
both orders."""
import pytest

from kipin.gates import direct_verdict
from kipin.gates.direct import Case, SpicePoint, StaPoint

LIB, CELL, PIN = "sky130_fd_sc_hd", "nand2_1", "A"
HELD, SWITCHING = "B=0", "B=1"     # nand2 A: with B=0 the output stays 1
OUT = {"rise": "fall", "fall": "rise"}
C = 0.002          # pF per copy
INDEX = [0.001, 0.01, 0.1]
SLEW = 0.2         # ns, the driver's input transition
LIM = {"delay_rel": 0.05, "delay_abs_ps": 2.0, "index_clearance_rel": 0.01, "load_match_rel": 0.002,
       "range_rel": 0.05}
# ngspice delays (ns) with the held state the least, or the greatest
DELAYS = {"least": {HELD: 0.100, SWITCHING: 0.120}, "greatest": {HELD: 0.130, SWITCHING: 0.120}}


def verdict(errors, held_is="least", wires=None, copies=3, order=1, delays=None):
    """errors: {(edge, analysis): relative error of OpenSTA against the ngspice delay that analysis is
    judged against (min: the least over the states, max: the greatest)}; OpenSTA gives the same figure
    in every state. order -1 lists every input the other way round."""
    spice_d = delays or DELAYS[held_is]
    least, greatest = min(spice_d, key=spice_d.get), max(spice_d, key=spice_d.get)
    cases = [(LIB, CELL, PIN, copies, s, SLEW) for s in spice_d]
    spice = [SpicePoint(LIB, CELL, PIN, copies, e, s, d, SLEW) for s, d in spice_d.items() for e in ("rise", "fall")]
    sta, caps = [], {}
    for e in ("rise", "fall"):
        for a, ref in (("min", least), ("max", greatest)):
            err = errors.get((e, a), 0.0)
            for s in spice_d:
                w = (wires or {}).get((LIB, CELL, PIN, copies, s), 0.0)
                sta.append(StaPoint(LIB, CELL, PIN, copies, e, s, a, spice_d[ref] * (1 + err), OUT[e], copies * C + w,
                                    SLEW))
            caps[(LIB, CELL, PIN, e, a)] = C
    if order == -1:
        cases, spice, sta = cases[::-1], spice[::-1], sta[::-1]
    return direct_verdict.judge(cases, spice, sta, caps, {LIB: INDEX}, OUT, LIM, [], wires)


ORDERS = pytest.mark.parametrize("order", [1, -1])


@ORDERS
@pytest.mark.parametrize("held_is", ["least", "greatest"])
def test_inside_the_bound_passes_and_judges_the_least_and_greatest(order, held_is):
    v = verdict({("rise", "min"): 0.0499, ("rise", "max"): -0.0499}, held_is, order=order)
    assert v.passed, v.failures
    judged = {(c.edge, c.analysis): c for c in v.compared}
    lo, hi = (HELD, SWITCHING) if held_is == "least" else (SWITCHING, HELD)
    for e in ("rise", "fall"):
        # min analysis against the least ngspice delay, max against the greatest, each at the bound
        assert (judged[(e, "min")].state, judged[(e, "min")].spice_ns) == (lo, DELAYS[held_is][lo])
        assert (judged[(e, "max")].state, judged[(e, "max")].spice_ns) == (hi, DELAYS[held_is][hi])
        assert judged[(e, "min")].factor == judged[(e, "max")].factor == 1.0


@ORDERS
@pytest.mark.parametrize("state", [HELD, SWITCHING])
@pytest.mark.parametrize("held_is", ["least", "greatest"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_state_is_judged_at_the_bound(order, state, held_is, edge, sign):
    """The state's point is judged by min analysis where it is the least and by max analysis where it
    is the greatest, either way (later: sign 1, earlier: -1): just past 5 % fails, just inside passes.
    A held state keeps the bound: 5.01 % fails."""
    rank = "least" if (state == HELD) == (held_is == "least") else "greatest"
    a = "min" if rank == "least" else "max"
    assert verdict({(edge, a): sign * 0.05 * 0.999}, held_is, order=order).passed
    v = verdict({(edge, a): sign * 0.05 * 1.001}, held_is, order=order)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"input {edge} {a} (state {state})" in v.failures[0] and "waiver" not in v.failures[0]
    assert ("slow by" if sign > 0 else "fast by") in v.failures[0]
    assert not verdict({(edge, a): sign * 0.5}, held_is, order=order).passed


@ORDERS
def test_worst_in_both_orders(order):
    """Held (least) min 4.6 % later (0.92 of the bound) against switching (greatest) max 4.4 % earlier
    (0.88) and a min point 4.0 % earlier (0.8): worst() is the held point; with the first two swapped
    it is the switching one; with the earlier min point at 4.7 % (0.94) it is that one (judged either
    way)."""
    v = verdict({("rise", "min"): 0.046, ("fall", "max"): -0.044, ("fall", "min"): -0.04}, order=order)
    assert v.passed, v.failures
    w = v.worst()
    assert (w.state, w.edge, w.analysis) == (HELD, "rise", "min") and w.ratio(LIM) == pytest.approx(0.92)
    v = verdict({("rise", "min"): 0.044, ("fall", "max"): -0.046, ("fall", "min"): -0.04}, order=order)
    w = v.worst()
    assert (w.state, w.edge, w.analysis) == (SWITCHING, "fall", "max") and w.ratio(LIM) == pytest.approx(0.92)
    v = verdict({("rise", "min"): 0.044, ("fall", "max"): -0.046, ("fall", "min"): -0.047}, order=order)
    w = v.worst()
    assert (w.state, w.edge, w.analysis) == (HELD, "fall", "min") and w.ratio(LIM) == pytest.approx(0.94)


@ORDERS
def test_absolute_term_of_a_held_state_is_not_widened(order):
    """At 30 ps the 2 ps absolute term decides: the held point (least) may be 2 ps later or earlier, no
    more (4 ps, twice the bound, fails); the switching point (greatest) likewise."""
    d = {HELD: 0.030, SWITCHING: 0.0301}

    def run(held_err_ps, sw_err_ps):
        return verdict({(e, "min"): held_err_ps * 1e-3 / d[HELD] for e in ("rise", "fall")}
                       | {(e, "max"): -sw_err_ps * 1e-3 / d[SWITCHING] for e in ("rise", "fall")},
                       delays=d, order=order).passed

    assert run(1.99, 1.99) and run(-1.99, -1.99)
    assert not run(2.01, 1.99) and not run(1.99, 2.01) and not run(3.9, 1.9)
    assert not run(-2.01, 1.99) and not run(1.99, -2.01) and not run(-4.1, -4.1)     # min earlier, max later


def test_verdict_limits_have_no_held_factor():
    assert "held_factor" not in direct_verdict.verdict_limits()


# ---------------------------------------------------------------- wires off the index
def cases_of(copies):
    return [Case(0, LIB, CELL, PIN, "B=0", (("B", 0),), copies, SLEW)]


def caps_all(c):
    return {(LIB, CELL, PIN, e, a): c for e in ("rise", "fall") for a in ("min", "max")}


@pytest.mark.parametrize("c", [0.01 / 5 * 1.009, 0.01 / 5 * 0.991])
def test_a_load_within_the_clearance_gets_a_wire_that_clears_it(c):
    w = direct_verdict.wire_loads(LIB, cases_of(5), caps_all(c), INDEX, 0.01, 0.03)
    wire = w[(LIB, CELL, PIN, 5, "B=0")]
    assert wire > 0
    assert all(abs(5 * c + wire - i) / i > 0.01 for i in INDEX)


@pytest.mark.parametrize("c", [0.01 / 5 * 1.011, 0.01 / 5 * 0.989])
def test_a_load_just_outside_the_clearance_gets_none(c):
    assert direct_verdict.wire_loads(LIB, cases_of(5), caps_all(c), INDEX, 0.01, 0.03) == {}


def test_the_wire_counts_in_the_load_check():
    wires = {(LIB, CELL, PIN, 3, "B=0"): 0.0006, (LIB, CELL, PIN, 3, "B=1"): 0.0006}
    assert verdict({}, wires=wires).passed
    # OpenSTA reporting the load without the wire is a mismatch, never a pass
    v = direct_verdict.judge([(LIB, CELL, PIN, 3, "B=0", SLEW), (LIB, CELL, PIN, 3, "B=1", SLEW)],
                             [SpicePoint(LIB, CELL, PIN, 3, e, s, d, SLEW) for s, d in (("B=0", 0.1), ("B=1", 0.12))
                              for e in ("rise", "fall")],
                             [StaPoint(LIB, CELL, PIN, 3, e, s, a, d, OUT[e], 3 * C, SLEW)
                              for e in ("rise", "fall") for a, s, d in (("min", "B=0", 0.1), ("max", "B=1", 0.12))],
                             caps_all(C), {LIB: INDEX}, OUT, LIM, (), wires)
    assert not v.passed and any("of wire" in f for f in v.failures)
