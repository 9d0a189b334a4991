"""7.3: the wider bound of held states (the specification, section 7 preamble) and the wire that
moves a load off the driver's index. Planted cases just past each limit, on each side."""
import pytest

from kipin import inputs
from kipin.errors import KipinError
from kipin.gates import direct
from kipin.gates import common, direct_verdict
from kipin.gates.direct import Case, SpicePoint, StaPoint

LIB, CELL, PIN = "sky130_fd_sc_hd", "nand2_1", "A"
OUT = {"rise": "fall", "fall": "rise"}
C = 0.002          # pF per copy
INDEX = [0.001, 0.01, 0.1]


def lim(held=2.0):
    return {"delay_rel": 0.05, "delay_abs_ps": 2.0, "index_clearance_rel": 0.01, "load_match_rel": 0.002,
            "held_factor": held}


def verdict(errors, held_states=frozenset({(LIB, CELL, PIN, "B=0")}), wires=None, factor=2.0, copies=3, order=1):
    """errors: {(state, edge, analysis): relative error of OpenSTA}; ngspice delays 100 ps (B=0) < 120 ps (B=1);
    order -1 lists every input the other way round."""
    spice_d = {"B=0": 0.100, "B=1": 0.120}
    cases = [(LIB, CELL, PIN, copies, s) for s in spice_d]
    spice = [SpicePoint(LIB, CELL, PIN, copies, e, s, d) for s, d in spice_d.items() for e in ("rise", "fall")]
    sta, caps = [], {}
    for e in ("rise", "fall"):
        for a, s in (("min", "B=0"), ("max", "B=1")):
            w = (wires or {}).get((LIB, CELL, PIN, copies, s), 0.0)
            err = errors.get((s, e, a), 0.0)
            sta.append(StaPoint(LIB, CELL, PIN, copies, e, s, a, spice_d[s] * (1 + err), OUT[e], copies * C + w))
            caps[(LIB, CELL, PIN, e, a)] = C
    if order == -1:
        cases, spice, sta = cases[::-1], spice[::-1], sta[::-1]
    return direct_verdict.judge(cases, spice, sta, caps, {LIB: INDEX}, OUT, lim(factor), (), held_states, wires)


ORDERS = pytest.mark.parametrize("order", [1, -1])


@ORDERS
def test_inside_both_bounds_passes(order):
    v = verdict({("B=0", "rise", "min"): 0.099, ("B=1", "rise", "max"): 0.049}, order=order)
    assert v.passed, v.failures
    judged = {(c.edge, c.analysis): c for c in v.compared}
    for e in ("rise", "fall"):
        # min analysis against the least ngspice delay (B=0), max against the greatest (B=1)
        assert (judged[(e, "min")].state, judged[(e, "min")].spice_ns) == ("B=0", pytest.approx(0.100))
        assert (judged[(e, "max")].state, judged[(e, "max")].spice_ns) == ("B=1", pytest.approx(0.120))


@ORDERS
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_held_point_just_past_the_wider_bound_fails(sign, edge, order):
    assert not verdict({("B=0", edge, "min"): sign * 0.101}, order=order).passed
    assert verdict({("B=0", edge, "min"): sign * 0.099}, order=order).passed


@ORDERS
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_switching_point_keeps_the_bound(sign, edge, order):
    """A switching state is judged at 5 % whatever the held factor."""
    assert not verdict({("B=1", edge, "max"): sign * 0.051}, order=order).passed
    assert verdict({("B=1", edge, "max"): sign * 0.049}, order=order).passed


@ORDERS
def test_worst_weighs_the_held_factor_in_both_orders(order):
    """Held 9 % (0.9 of its doubled bound) against switching 4.6 % (0.92 of its bound): worst() is the
    switching point; with the switching point at 4.4 % (0.88) it is the held one."""
    v = verdict({("B=0", "rise", "min"): 0.09, ("B=1", "fall", "max"): 0.046}, order=order)
    assert v.passed, v.failures
    w = v.worst()
    assert (w.state, w.edge, w.analysis) == ("B=1", "fall", "max") and w.ratio(lim()) == pytest.approx(0.92)
    v = verdict({("B=0", "rise", "min"): 0.09, ("B=1", "fall", "max"): 0.044}, order=order)
    w = v.worst()
    assert (w.state, w.edge, w.analysis) == ("B=0", "rise", "min") and w.ratio(lim()) == pytest.approx(0.90)


def test_without_held_states_the_held_point_keeps_the_bound():
    assert not verdict({("B=0", "rise", "min"): 0.06}, held_states=frozenset()).passed


def test_absolute_term_is_widened_too():
    """At 30 ps the 2 ps absolute term decides: held 4 ps allowed, switching 2 ps."""
    spice = [SpicePoint(LIB, CELL, PIN, 3, e, s, d) for s, d in (("B=0", 0.030), ("B=1", 0.0301))
             for e in ("rise", "fall")]
    caps = {(LIB, CELL, PIN, e, a): C for e in ("rise", "fall") for a in ("min", "max")}
    cases = [(LIB, CELL, PIN, 3, s) for s in ("B=0", "B=1")]

    def run(held_err_ps, sw_err_ps):
        sta = []
        for e in ("rise", "fall"):
            sta.append(StaPoint(LIB, CELL, PIN, 3, e, "B=0", "min", 0.030 + held_err_ps * 1e-3, OUT[e], 3 * C))
            sta.append(StaPoint(LIB, CELL, PIN, 3, e, "B=1", "max", 0.0301 + sw_err_ps * 1e-3, OUT[e], 3 * C))
        return direct_verdict.judge(cases, spice, sta, caps, {LIB: INDEX}, OUT, lim(), (),
                            frozenset({(LIB, CELL, PIN, "B=0")})).passed

    assert run(3.9, 1.9) and not run(4.1, 1.9) and not run(3.9, 2.1) and not run(-4.1, 1.9) and not run(3.9, -2.1)


def test_factor_above_the_specifications_is_refused(monkeypatch):
    conf = dict(common.settings())
    conf["held_states_factor"] = inputs.limits()["accuracy"]["wider_bound_max_factor"] + 0.01
    monkeypatch.setattr(direct_verdict, "settings", lambda: conf)
    with pytest.raises(KipinError, match="at most"):
        direct_verdict.verdict_limits()
    conf["held_states_factor"] = 0.99
    with pytest.raises(KipinError):
        direct_verdict.verdict_limits()


def test_factor_is_the_configured_one():
    assert direct_verdict.verdict_limits()["held_factor"] == common.settings()["held_states_factor"]
    assert common.settings()["held_states_factor"] <= inputs.limits()["accuracy"]["wider_bound_max_factor"]


# ---------------------------------------------------------------- wires off the index
def cases_of(copies):
    return [Case(0, LIB, CELL, PIN, "B=0", (("B", 0),), copies)]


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
    v = direct_verdict.judge([(LIB, CELL, PIN, 3, "B=0"), (LIB, CELL, PIN, 3, "B=1")],
                     [SpicePoint(LIB, CELL, PIN, 3, e, s, d) for s, d in (("B=0", 0.1), ("B=1", 0.12))
                      for e in ("rise", "fall")],
                     [StaPoint(LIB, CELL, PIN, 3, e, s, a, d, OUT[e], 3 * C)
                      for e in ("rise", "fall") for a, s, d in (("min", "B=0", 0.1), ("max", "B=1", 0.12))],
                     caps_all(C), {LIB: INDEX}, OUT, lim(), (), frozenset(), wires)
    assert not v.passed and any("of wire" in f for f in v.failures)
