"""The choice of the rule of section 5.3 (kipin/gates/rule_choice.py): candidates, the nominal and
range a rule gives, the scores and the ranking, on made-up records and sweeps (nothing measured)."""
import dataclasses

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
    """Ends at the least and greatest delay-effective capacitance: no error on either end. A min above
    the least makes min analysis later (+), a max below the greatest makes max analysis earlier (-);
    both show in the width term too."""
    pp = pins([0.0020, 0.0024][::order])
    s = rc.score(0.0022, 0.0020, 0.0024, pp, LIM, 1.0)
    assert s["width"] == pytest.approx(0.0)
    for k in ("min_end", "max_end", "min_signed", "max_signed"):
        assert s[k] == pytest.approx(0.0, abs=1e-9), k
    assert not {"late", "early"} & set(s)
    s = rc.score(0.0022, 0.0021, 0.0023, pp, LIM, 1.0)
    assert s["min_signed"] > 0 and s["max_signed"] < 0
    assert s["min_end"] == pytest.approx(s["min_signed"]) and s["max_end"] == pytest.approx(-s["max_signed"])
    assert s["width"] == pytest.approx(max(0.0021 / 0.0020 - 1, 1 - 0.0023 / 0.0024) / 0.05)


def end_error(c: float, ref: float, copies: int = 4) -> float:
    """The signed delay error over the bound of c per copy against the point of ref per copy (SW is linear)."""
    return (SW.delay(copies * c) - SW.delay(copies * ref)) / ceff.bound_ns(SW.delay(copies * ref), 0.05, 2.0)


@ORDERS
@pytest.mark.parametrize("end", ["min", "max"])
@pytest.mark.parametrize("sign", [1, -1])
def test_score_of_a_range_end_either_way(order, end, sign):
    """A min end 3 % below the least delay-effective capacitance scores on the early side (min_signed
    < 0), 3 % above on the late side (> 0); max likewise against the greatest. The end's score is the
    size of that error; the other end's stays 0; the score is the greatest term."""
    pp = pins([0.0020, 0.0024][::order])
    ref = 0.0020 if end == "min" else 0.0024
    c = ref * (1 + sign * 0.03)
    lo, hi = (c, 0.0024) if end == "min" else (0.0020, c)
    s = rc.score(0.0022, lo, hi, pp, LIM, 1.0)
    want = end_error(c, ref)
    assert (want > 0) == (sign > 0) and abs(want) > 0.1
    assert s[f"{end}_signed"] == pytest.approx(want) and s[f"{end}_end"] == pytest.approx(abs(want))
    other = "max" if end == "min" else "min"
    assert s[f"{other}_end"] == pytest.approx(0.0, abs=1e-9) and s[f"{other}_signed"] == pytest.approx(0.0, abs=1e-9)
    assert s["score"] == pytest.approx(max(s["nominal"], s["min_end"], s["max_end"], s["width"]))


@ORDERS
def test_score_of_a_range_end_is_the_worst_group_with_its_sign(order):
    """Two groups (copies, edge, slew) whose fastest states lie at 2.0 and 2.2 fF (slowest 2.4 and 2.6
    fF): a min of 2.05 fF is 0.05 later than the first and 0.15 earlier than the second; its score is
    the second's, signed early, in both orders of the groups and of their points; max of 2.45 fF:
    0.05 later than 2.4, 0.15 earlier than 2.6, signed early too."""
    pts = {k: [ceff.Point(SW, 4, 0.0, SW.delay(4 * c)) for c in own]
           for k, own in (((4, "rise", 0.1), (0.0020, 0.0024)), ((4, "fall", 0.1), (0.0022, 0.0026)))}
    groups = {k: [(p, f"s{i}") for i, p in enumerate(v)][::order] for k, v in pts.items()}
    groups = dict(list(groups.items())[::order])
    flat = [p for v in pts.values() for p in v]
    pp = rc.PinPoints(flat, groups, [0.0020, 0.0024, 0.0022, 0.0026], ceff.best_single(flat, 0.05, 2.0))
    s = rc.score(0.0023, 0.00205, 0.00245, pp, LIM, 1.0)
    assert s["min_signed"] == pytest.approx(end_error(0.00205, 0.0022)) and s["min_signed"] < 0
    assert s["max_signed"] == pytest.approx(end_error(0.00245, 0.0026)) and s["max_signed"] < 0
    assert s["min_end"] == pytest.approx(-s["min_signed"]) and s["max_end"] == pytest.approx(-s["max_signed"])
    # the later group alone is the smaller error
    assert abs(end_error(0.00205, 0.0020)) < s["min_end"]


@ORDERS
@pytest.mark.parametrize("end", ["min", "max"])
def test_the_end_factor_divides_that_end_alone(order, end):
    """Where no single value meets the bound on an end's points (its best ratio above 1), that end's
    scores, signed and not, are divided by the wider bound's factor; the other end and the nominal
    keep theirs; a best ratio of exactly 1 keeps factor 1."""
    pp = pins([0.0020, 0.0024][::order])
    lo, hi = 0.0020 * 0.96, 0.0024 * 1.05
    plain = rc.score(0.0022, lo, hi, pp, LIM, 1.0)
    field = "best_min" if end == "min" else "best_max"
    wide = dataclasses.replace(pp, **{field: (0.0021, 1.3)})
    assert wide.end_factor(end, LIM) == 2.0 and wide.end_factor("max" if end == "min" else "min", LIM) == 1.0
    s = rc.score(0.0022, lo, hi, wide, LIM, 1.0)
    other = "max" if end == "min" else "min"
    assert s[f"{end}_end"] == pytest.approx(plain[f"{end}_end"] / 2) and s[f"{end}_end"] > 0
    assert s[f"{end}_signed"] == pytest.approx(plain[f"{end}_signed"] / 2)
    assert s[f"{other}_end"] == pytest.approx(plain[f"{other}_end"]) and s["nominal"] == pytest.approx(plain["nominal"])
    at_one = dataclasses.replace(pp, **{field: (0.0021, 1.0)})
    assert at_one.end_factor(end, LIM) == 1.0
    assert rc.score(0.0022, lo, hi, at_one, LIM, 1.0)[f"{end}_end"] == pytest.approx(plain[f"{end}_end"])


@pytest.mark.parametrize("field", ["best", "best_min", "best_max"])
def test_a_pin_edge_no_value_can_meet_even_at_the_wider_bound_is_not_scored(monkeypatch, field):
    """A pin edge whose best single value lies past the wider bound (ratio 2.5 > factor 2) on the
    points of its nominal, its range min or its range max is listed as unmeetable and scored by no
    rule; at ratio 1.9 it is scored."""
    monkeypatch.setattr(rc, "support_pins", lambda: {("L", "inv")})
    recs = [{"state": "-", "switching": True, "edge": "rise", "slew_ns": s, "total_pF": 0.0041,
             "delay_effective_pF": 0.0041} for s in (0.01, 0.02)]
    for ratio, unmeetable in ((2.5, True), (1.9, False)):
        pp = dataclasses.replace(pins([0.0040, 0.0042]), **{field: (0.0041, ratio)})
        out = rc.choose({("L", "inv", "A", "rise"): pp}, {("L", "inv", "A"): recs}, [0.01, 0.02], LIM)["rise"]
        assert (out["unmeetable"] == [("L", "inv", "A", "rise")]) is unmeetable
        assert all(bool(r[8]) is not unmeetable for r in out["ranked"])


def test_score_of_the_nominal_just_past_and_inside_the_bound():
    pp = pins([0.0020, 0.0020])
    d = SW.delay(4 * 0.0020)
    # the nominal whose delay is 5 % (x 1.002 and x 0.998) off the points' delay
    for k, miss in ((1.002, True), (0.998, False)):
        c = (SW.capacitance(d * (1 + 0.05 * k)) ) / 4
        s = rc.score(c, c, c, pp, LIM, 1.0)
        assert (s["nominal"] > 1) is miss


def test_ranking_weighs_every_cell_alike_on_the_choice_points(monkeypatch):
    """Issue 21: candidates rank by the pin edges they miss over every cell alike (support and listed),
    then the worst score, then the mean score; never by the reference slew as such, nor by the
    support cells first."""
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
    keys = [r[:3] for r in out]
    assert keys == sorted(keys)                       # missed, then worst, then mean
    for r in out:
        per = r[8]
        scores = [s["score"] for s in per.values()]
        assert r[0] == sum(1 for x in scores if x > 1) and r[1] == max(scores)
        assert r[2] == pytest.approx(sum(scores) / len(scores))
        assert r[3] + r[4] == r[0] and r[3] == sum(1 for k, s in per.items() if k[1] != "big" and s["score"] > 1)
    # every rule at 0.01 ns misses nand (nominal 3.0 fF): it ranks after every rule that misses fewer
    best = out[0]
    assert best[7].reference_slew != 0.01 and best[0] == min(r[0] for r in out)


@pytest.mark.parametrize("order", [1, -1])
def test_rank_entry_counts_every_pin_edge_alike_in_both_orders(monkeypatch, order):
    monkeypatch.setattr(rc, "support_pins", lambda: {("L", "inv")})
    rule = rc.Rule(0.04, ("delay_effective",), (0.01, 0.04))
    per = dict([(("L", "inv", "A", "rise"), {"score": 1.2}), (("L", "big", "A", "rise"), {"score": 0.4}),
                (("L", "big", "B", "rise"), {"score": 2.0})][::order])
    e = rc.rank_entry(rule, per)
    assert e[:5] == (2, 2.0, pytest.approx((1.2 + 0.4 + 2.0) / 3), 1, 1) and e[5:8] == (1, 2, rule)
    # a support miss and a listed miss weigh alike: swapping which cell misses keeps the place
    per2 = dict([(("L", "inv", "A", "rise"), {"score": 0.4}), (("L", "big", "A", "rise"), {"score": 1.2}),
                 (("L", "big", "B", "rise"), {"score": 2.0})][::order])
    assert rc.rank_entry(rule, per2)[:3] == e[:3]


def test_markdown_gives_each_end_signed_and_names_the_unmeetable_ends(monkeypatch):
    """The chosen rule's table gives each end's score with its sign (+ later, - earlier) and the best
    single value of the nominal and of each end; an unmeetable pin edge is named with its three ratios."""
    monkeypatch.setattr(rc, "support_pins", lambda: {("L", "inv")})
    rule = rc.Rule(0.04, ("delay_effective",), (0.01, 0.04))
    k, u = ("L", "inv", "A", "rise"), ("L", "big", "A", "rise")
    pp = dataclasses.replace(pins([0.0040, 0.0042]), best_min=(0.0039, 0.8), best_max=(0.0043, 1.4))
    pu = dataclasses.replace(pins([0.0040, 0.0042]), best_max=(0.0050, 2.5))
    per = {k: {"values": (0.0041, 0.0040, 0.0042), "nominal": 0.3, "min_end": 0.5, "max_end": 0.25,
               "min_signed": 0.5, "max_signed": -0.25, "width": 0.1, "score": 0.5}}
    result = {"rise": {"ranked": [(0, 0.5, 0.5, 0, 0, 1, 2, rule, per)], "unmeetable": [u]},
              "fall": {"ranked": [], "unmeetable": []}}
    md = rc.markdown(result, {k: pp, u: pu}, (0.01, 0.04), {"planned": 4}, [], LIM)
    (row,) = [x for x in md.splitlines() if x.startswith("| L inv/A |")]
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[5:7] == ["+0.50", "-0.25"]
    assert "(0.80)" in cells[3] and "(1.40)" in cells[3]
    assert "L big/A (best" in md and "2.50 of the bound" in md
