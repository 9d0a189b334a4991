"""The choice of the rule of section 5.3 (kipin/gates/rule_choice.py): candidates, the nominal and
range a rule gives, the scores and the ranking, on made-up records and sweeps (nothing measured)."""
import pytest

from kipin.errors import KipinError
from kipin.gates import ceff
from kipin.gates import rule_choice as rc

LIM = {"delay_rel": 0.05, "delay_abs_ps": 2.0, "range_rel": 0.05, "format_factor": 2.0}
ORDERS = pytest.mark.parametrize("order", [1, -1])


def recs(order=1):
    """Pin A of a NAND: B=1 switching, B=0 held; total and delay-effective differ and grow with slew
    in opposite states, so min and max come from different states and slews."""
    out = []
    for state, sw in (("B=0", False), ("B=1", True)):
        for edge in ("rise", "fall"):
            for sl in (0.01, 0.04, 0.1):
                base = 2.0 if sw else 1.5
                out.append({"state": state, "switching": sw, "edge": edge, "slew_ns": sl,
                            "total_pF": base + sl, "delay_effective_pF": base - 0.1 + (2 * sl if sw else -sl)})
    return out[::order]


@ORDERS
def test_rule_values_least_and_greatest_in_both_orders(order):
    r = rc.Rule(0.04, ("delay_effective",), (0.01, 0.04, 0.1))
    nom, lo, hi = rc.rule_values(recs(order), "rise", r)
    assert nom == pytest.approx(2.04)                 # the 5.1 figure of the switching state at 0.04 ns
    assert lo == pytest.approx(1.5 - 0.1 - 0.1)       # held state at 0.1 ns
    assert hi == pytest.approx(2.0 - 0.1 + 0.2)       # switching state at 0.1 ns
    assert lo < nom < hi


@ORDERS
def test_rule_values_widen_to_the_nominal(order):
    r = rc.Rule(0.1, ("delay_effective",), (0.01,))
    nom, lo, hi = rc.rule_values(recs(order), "fall", r)
    # delay-effective at 0.01 ns: 1.39 (B=0) .. 1.92 (B=1); the nominal 2.1 lies above: max = nominal
    assert (lo, hi) == (pytest.approx(1.39), pytest.approx(nom)) and nom == pytest.approx(2.1)


def test_rule_values_need_their_figures():
    rs = [dict(r) for r in recs()]
    for r in rs:
        r.pop("delay_effective_pF")
    assert rc.rule_values(rs, "rise", rc.Rule(0.04, ("delay_effective",), (0.04,))) is None
    assert rc.rule_values(rs, "rise", rc.Rule(0.04, ("total",), (0.04,))) is not None


def test_candidates_are_every_reference_figures_and_run_of_slews():
    c = rc.candidates([0.01, 0.04, 0.1])
    assert len(c) == 3 * len(rc.FIGURES) * 6
    assert rc.Rule(0.01, ("total",), (0.04, 0.1)) in c and rc.Rule(0.01, ("total",), (0.01, 0.1)) not in c


def test_choice_slews_may_not_be_the_gates_own(monkeypatch):
    monkeypatch.setattr(rc.direct, "driver_slews", lambda *a: (0.02, 0.2, 0.6))
    assert rc.choice_slews({"slews_ns": [0.01, 0.08]}) == (0.01, 0.08)
    with pytest.raises(KipinError, match="7.3's own points"):
        rc.choice_slews({"slews_ns": [0.08, 0.2]})
    with pytest.raises(KipinError, match="missing or empty"):
        rc.choice_slews({})


# ---------------------------------------------------------------- scores on a linear sweep
SW = ceff.Sweep(tuple(0.001 * 1.1 ** i for i in range(60)), tuple(0.01 + 5.0 * 0.001 * 1.1 ** i for i in range(60)))


def pins(own, copies=4):
    """One pin edge whose switching points have per-copy delay-effective capacitances `own` (pF)."""
    pts = [ceff.Point(SW, copies, 0.0, SW.delay(copies * c)) for c in own]
    groups = {(copies, "rise", 0.1): [(p, f"s{i}") for i, p in enumerate(pts)]}
    return rc.PinPoints(pts, groups, list(own), ceff.best_single(pts, 0.05, 2.0))


@ORDERS
def test_score_names_the_side_of_each_range_end(order):
    pp = pins([0.0020, 0.0024][::order])
    s = rc.score(0.0022, 0.0020, 0.0024, pp, LIM, 1.0)
    assert s["width"] == pytest.approx(0.0) and s["late"] == pytest.approx(0.0, abs=1e-9)
    # a min above the least delay-effective capacitance makes min analysis later; a max below the
    # greatest makes max analysis earlier; both show in the width term too
    s = rc.score(0.0022, 0.0021, 0.0023, pp, LIM, 1.0)
    assert s["late"] > 0 and s["early"] > 0
    assert s["width"] == pytest.approx(max(0.0021 / 0.0020 - 1, 1 - 0.0023 / 0.0024) / 0.05)


def test_score_of_the_nominal_just_past_and_inside_the_bound():
    pp = pins([0.0020, 0.0020])
    d = SW.delay(4 * 0.0020)
    # the nominal whose delay is 5 % (x 1.002 and x 0.998) off the points' delay
    for k, miss in ((1.002, True), (0.998, False)):
        c = (SW.capacitance(d * (1 + 0.05 * k)) ) / 4
        s = rc.score(c, c, c, pp, LIM, 1.0)
        assert (s["nominal"] > 1) is miss


def test_ranking_puts_support_misses_first_then_the_slowest_reference(monkeypatch):
    """Two support pins and one listed pin; a rule that meets every support pin but misses the
    listed one ranks before a rule that misses one support pin; among rules that meet every support
    pin, the slower reference slew first."""
    monkeypatch.setattr(rc, "support_pins", lambda: {("L", "inv"), ("L", "nand")})
    points = {("L", "inv", "A", "rise"): pins([0.0040, 0.0042]), ("L", "nand", "A", "rise"): pins([0.0020, 0.0022]),
              ("L", "big", "A", "rise"): pins([0.0150, 0.0200])}

    def flat(v):
        return [{"state": "-", "switching": True, "edge": "rise", "slew_ns": s, "total_pF": v(s),
                 "delay_effective_pF": v(s)} for s in (0.01, 0.02, 0.04)]
    records = {("L", "inv", "A"): flat(lambda s: 0.0040 if s < 0.03 else 0.0041),
               ("L", "nand", "A"): flat(lambda s: 0.0021 if s > 0.015 else 0.0030),
               ("L", "big", "A"): flat(lambda s: 0.0170)}
    out = rc.choose(points, records, [0.01, 0.02, 0.04], LIM)["rise"]["ranked"]
    best = out[0]
    assert best[0] == 0 and best[7].reference_slew == 0.04
    # every rule at 0.01 ns misses nand (nominal 3.0 fF) and ranks after every rule that meets both
    # support pins; the listed pin (big), missed by all, does not decide
    first_miss = next(i for i, r in enumerate(out) if r[0] > 0)
    assert all(r[0] == 0 for r in out[:first_miss]) and all(r[0] > 0 for r in out[first_miss:])
    assert all(r[0] > 0 for r in out if r[7].reference_slew == 0.01)
    assert [r[7].reference_slew for r in out[:first_miss]] == sorted((r[7].reference_slew for r in out[:first_miss]),
                                                                      reverse=True)
