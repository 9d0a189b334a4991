"""The rules by which faults F1, F5, F7 and F8 pick their arc (kipin/gates/fault_rules.py), on made-up
results; the test at the end runs them on the build (KIPIN_BUILD) and checks what they pick is a
written pin of 7.3's plan."""
from __future__ import annotations

import pytest

from kipin.errors import KipinError
from kipin.gates import fault_rules as fr

I1, I2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
G = fr.Gate73({"rise": "fall", "fall": "rise"}, (0.02, 0.2), (1, 4, 8), 0.05, 2.0)


def plane(a, b, c):
    """A table linear in both indices (bilinear interpolation is exact on it): a + b x slew + c x load."""
    return [[a + b * s + c * ld for ld in I2] for s in I1]


def driver(rise=(0.02, 0.5, 4.0), fall=(0.015, 0.3, 2.5)):
    return {"related_pin": "A", "index_1": I1, "index_2": I2, "cell_rise": plane(*rise), "cell_fall": plane(*fall)}


def rec(edge, state, total, static, switching=True, slew=0.035):
    return {"edge": edge, "state": state, "slew_ns": slew, "total_pF": total, "static_pF": static,
            "miller_pF": total - static, "switching": switching}


def pin(rise, fall, records=()):
    return {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall, "records": list(records)}


REF = {"rise": 0.035, "fall": 0.003}
RANGE = {"rise": (0.06,), "fall": (0.02,)}


def view(pins, drivers=None):
    return fr.BuildView(pins, drivers or {"libA": driver(), "libB": driver()}, "inv_2", "A", REF, RANGE)


# ---------------------------------------------------------------- tables
def test_table_at_is_exact_on_the_grid_and_bilinear_between():
    t = plane(0.01, 0.2, 3.0)
    assert fr.table_at(I1, I2, t, 0.1, 0.01) == pytest.approx(0.01 + 0.02 + 0.03)
    assert fr.table_at(I1, I2, t, 0.05, 0.005) == pytest.approx(0.01 + 0.01 + 0.015)
    # outside the index: linear from the end interval
    assert fr.table_at(I1, I2, t, 2.0, 0.2) == pytest.approx(0.01 + 0.4 + 0.6)
    with pytest.raises(KipinError):
        fr.table_at(I1, I2, t[:2], 0.1, 0.01)


def test_delay_shift_is_the_greatest_over_the_points():
    d = driver()
    r, at = fr.delay_shift(d, "cell_fall", G, 0.002, 0.003)
    assert at["copies"] == 8
    own = 0.015 + 0.3 * at["slew_ns"] + 2.5 * 8 * 0.002
    assert at["delay_ns"] == pytest.approx(own)
    assert r == pytest.approx(2.5 * 8 * 0.001 / max(0.05 * own, 0.002))


# ---------------------------------------------------------------- F1
def test_miller_states_are_every_state_at_the_reference_and_range_slews():
    """Switching and held states alike, at the reference slew and the range slews (the records the
    patch's figures come from), not at another slew; the largest in size first."""
    p = pin(0.002, 0.002, [rec("rise", "B=1", 0.0020, 0.0019), rec("rise", "B=0", 0.0030, 0.0032, switching=False),
                           rec("rise", "B=1", 0.0021, 0.0018, slew=0.06), rec("rise", "B=1", 0.0099, 0.0001, slew=0.2),
                           rec("fall", "B=1", 0.0020, 0.0010, slew=0.035)])
    got = fr.miller_states(p, "rise", fr.rule_slews(view({}), "rise"))
    assert [(x[1], x[2]) for x in got] == [("B=1", 0.06), ("B=0", 0.035), ("B=1", 0.035)]
    assert got[0][0] == pytest.approx(0.0003 / 0.0021) and got[1][0] == pytest.approx(-0.0002 / 0.0030)
    assert fr.rule_slews(view({}), "fall") == [0.003, 0.02]
    assert fr.miller_states(p, "fall", [0.003, 0.02]) == []


def held_only(frac, total=0.0013, slew=0.035, edge="rise"):
    """A pin like hdll mux2i_1 A0 at 773dc14: its switching states' Miller parts within the bound (+1 %, +2 %),
    one held state's `frac` of its total at `slew`; the mean over the switching states (the nominal's) is
    within the bound whatever frac is."""
    return pin(total, total, [rec(edge, "A1=0,S=0", total, total * 0.99, slew=REF[edge]),
                              rec(edge, "A1=1,S=0", total, total * 0.98, slew=REF[edge]),
                              rec(edge, "A1=1,S=1", total, total * (1 - frac), switching=False, slew=slew)])


@pytest.mark.parametrize("libs", [("libA", "libB"), ("libB", "libA")])
@pytest.mark.parametrize("frac", [-0.053, 0.053])
def test_miller_part_takes_a_pin_whose_held_state_alone_exceeds_the_bound(libs, frac):
    """The case c-f1-not-run: only a held state's Miller part (-5.3 % of its total at the reference
    slew) exceeds the bound; the nominal's mean over the switching states does not. The pin is an arc of
    F1 (the patch rewrites its range from that state's static part); a pin whose states all lie within
    the bound is not, whichever library (and so place in the order) each stands in."""
    mine, other = libs
    pins = {(mine, "mux2i_1", "A0"): held_only(frac), (other, "mux2i_1", "A0"): held_only(0.049)}
    c = fr.miller_part(view(pins), G)
    assert c.arc == {"library": mine, "cell": "mux2i_1", "pin": "A0", "edge": "fall"}
    assert c.judged() == [c.arc] and c.figure == pytest.approx(frac)
    assert c.detail["candidates"][0]["state"] == "A1=1,S=1" and c.detail["pin_edges"] == 2
    assert "1 of 2 written pin edges" in c.why and "held" in c.why


@pytest.mark.parametrize("slew, picked", [(0.06, True), (0.2, False)])
def test_miller_part_reads_the_range_slews_not_the_reference_slew_alone(slew, picked):
    """A held state whose Miller part exceeds the bound only at a range slew (0.06 ns rising) is F1's:
    the patch writes the range from that state's static part. At a slew that makes no written entry
    (0.2 ns) it is not. A rule that read the reference slew alone would refuse the first."""
    pins = {("libA", "mux2i_1", "A0"): held_only(-0.08, slew=slew)}
    pins[("libA", "mux2i_1", "A0")]["records"].append(rec("rise", "A1=1,S=1", 0.0013, 0.0013, switching=False))
    if picked:
        c = fr.miller_part(view(pins), G)
        assert c.arc["pin"] == "A0" and c.detail["candidates"][0]["slew_ns"] == 0.06
    else:
        with pytest.raises(fr.NoArc, match="no written pin edge has a state whose Miller part exceeds 5%"):
            fr.miller_part(view(pins), G)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac, picked", [(0.0501, True), (0.0499, False)])
def test_miller_part_just_past_and_just_inside_the_bound(sign, frac, picked):
    """One state's Miller part against 7.3's relative bound (5 %), either sign: 5.01 % is a pin where it
    exceeds the bound, 4.99 % is not (NoArc, with the largest named). No delay move is asked of it: the
    fault is run and the gate judges it."""
    pins = {("libA", "nand2_1", "A"): pin(0.002, 0.002, [rec("rise", "B=1", 0.002, 0.002 * (1 - sign * frac))])}
    if picked:
        c = fr.miller_part(view(pins, {"libA": steep()}), G)
        assert c.arc["cell"] == "nand2_1" and c.figure == pytest.approx(sign * frac)
    else:
        with pytest.raises(fr.NoArc, match=r"the largest of 1 is libA nand2_1/A rise state B=1 at 0.035 ns"):
            fr.miller_part(view(pins, {"libA": steep()}), G)


def steep():
    """A driver table whose first load interval is steep: below 0.01 pF its delay falls faster than in
    proportion to the load."""
    rows = [[0.001, 0.1, 0.2] for _ in I1]
    return {"related_pin": "A", "index_1": I1, "index_2": I2, "cell_rise": rows, "cell_fall": rows}


@pytest.mark.parametrize("order", [1, -1])
def test_miller_part_judges_every_pin_past_the_bound_the_largest_first(order):
    """Three pin edges: 9 % (inv_8 A rise), 6 % (nand2_1 A fall, a falling pin: the driver's input
    rise) and 4 % (buf_1 A rise). The two past the bound are F1's arcs, the largest first, in either order
    of the libraries; the one within is not."""
    libs = ("libA", "libB")[::order]
    pins = {(libs[0], "inv_8", "A"): pin(0.018, 0.014, [rec("rise", "-", 0.018, 0.018 * 0.91)]),
            (libs[1], "nand2_1", "A"): pin(0.002, 0.002, [rec("fall", "B=1", 0.002, 0.002 * 1.06, slew=0.003)]),
            (libs[1], "buf_1", "A"): pin(0.002, 0.002, [rec("rise", "-", 0.002, 0.002 * 0.96)])}
    c = fr.miller_part(view(pins), G)
    assert c.judged() == [{"library": libs[0], "cell": "inv_8", "pin": "A", "edge": "fall"},
                          {"library": libs[1], "cell": "nand2_1", "pin": "A", "edge": "rise"}]
    assert c.arc == c.judged()[0] and c.figure == pytest.approx(0.09)
    assert [x["miller_rel"] for x in c.detail["candidates"]] == [pytest.approx(0.09), pytest.approx(-0.06)]
    # the same with the Miller parts the other way round: the larger is first again
    pins[(libs[0], "inv_8", "A")]["records"] = [rec("rise", "-", 0.018, 0.018 * 0.94)]
    pins[(libs[1], "nand2_1", "A")]["records"] = [rec("fall", "B=1", 0.002, 0.002 * 1.09, slew=0.003)]
    c = fr.miller_part(view(pins), G)
    assert [a["cell"] for a in c.judged()] == ["nand2_1", "inv_8"]
    assert c.record()["candidates"][0]["pin_edge"] == "fall"


def test_miller_part_without_records_cannot_decide():
    """No records at the rule's slews: the rule cannot decide (a plain error, not NoArc)."""
    with pytest.raises(KipinError, match="Miller part of no pin") as exc:
        fr.miller_part(view({("libA", "nand2_1", "A"): pin(0.002, 0.002)}), G)
    assert not isinstance(exc.value, fr.NoArc)
    with pytest.raises(KipinError, match="Miller part of no pin"):
        fr.miller_part(view({("libA", "nand2_1", "A"): pin(0.002, 0.002, [rec("rise", "B=1", 0.002, 0.001, slew=0.2)])}), G)


# ---------------------------------------------------------------- F5
def test_driver_rise_fall_picks_the_library_and_edge_furthest_over_the_bound():
    pins = {(lib, "inv_2", "A"): pin(0.004, 0.0036) for lib in ("libA", "libB")}
    far = driver(rise=(0.06, 0.5, 4.0))
    c = fr.driver_rise_fall(view(pins, {"libA": driver(), "libB": far}), G)
    assert c.arc["library"] == "libB" and c.arc["cell"] == "inv_2" and c.arc["pin"] == "A"
    # the falling output (driver input rise) read from cell_rise: own delay the smaller, error the larger
    assert c.arc["edge"] == "rise" and c.detail["pin_edge"] == "fall" and c.figure > 1


def test_driver_tables_within_the_bound_are_an_error():
    pins = {("libA", "inv_2", "A"): pin(0.004, 0.0036)}
    same = driver(rise=(0.02, 0.5, 4.0), fall=(0.0201, 0.5, 4.0))
    with pytest.raises(KipinError, match="no arc where they differ"):
        fr.driver_rise_fall(view(pins, {"libA": same}), G)
    with pytest.raises(KipinError, match="not among the written pins"):
        fr.driver_rise_fall(view({}, {"libA": same}), G)


# ---------------------------------------------------------------- F8
def test_pin_rise_fall_picks_the_pin_edge_furthest_over_the_bound():
    pins = {("libA", "inv_2", "A"): pin(0.0042, 0.0036), ("libA", "inv_8", "A"): pin(0.0177, 0.0135),
            ("libB", "nand2_1", "B"): pin(0.0020, 0.0021)}
    c = fr.pin_rise_fall(view(pins), G)
    # inv_8 A falling (driver input rise, cell_fall): 13.5 -> 17.7 fF moves the driver by 5.9 of the bound;
    # rising (cell_rise): 17.7 -> 13.5 fF by 4.5
    assert c.arc == {"library": "libA", "cell": "inv_8", "pin": "A", "edge": "rise", "analysis": "nominal"}
    assert c.detail["pin_edge"] == "fall" and c.detail["own_pF"] == 0.0135
    assert c.figure == pytest.approx(2.5 * 8 * 0.0042 / (0.05 * (0.015 + 0.3 * 0.02 + 2.5 * 8 * 0.0135)))
    with pytest.raises(KipinError, match="no pin where they differ"):
        fr.pin_rise_fall(view({("libB", "nand2_1", "B"): pin(0.0020, 0.0020)}), G)


# ---------------------------------------------------------------- F7
def ranged(lo_r, hi_r, lo_f, hi_f):
    p = pin((lo_r + hi_r) / 2, (lo_f + hi_f) / 2)
    p["rise_capacitance_range"], p["fall_capacitance_range"] = [lo_r, hi_r], [lo_f, hi_f]
    return p


@pytest.mark.parametrize("order", [1, -1])
def test_range_min_for_max_picks_the_range_whose_min_moves_max_analysis_furthest(order):
    items = [(("libA", "inv_2", "A"), ranged(0.0041, 0.0043, 0.0035, 0.0037)),
             (("libA", "nand2_1", "A"), ranged(0.0019, 0.0021, 0.0012, 0.0019)),
             (("libB", "mux2i_1", "A1"), ranged(0.0011, 0.0021, 0.0016, 0.0017))][::order]
    c = fr.range_min_for_max(view(dict(items)), G)
    # mux2i_1 A1 rising (cell_rise, 4.0 /pF): 8 x (2.1 - 1.1) fF = 8 fF -> 32 ps; nand2_1 A falling (cell_fall,
    # 2.5 /pF): 8 x 0.7 fF -> 14 ps: the rising range of mux2i_1 moves the driver furthest
    assert c.arc == {"library": "libB", "cell": "mux2i_1", "pin": "A1", "edge": "fall", "analysis": "max"}
    assert c.detail["pin_edge"] == "rise" and c.detail["range_pF"] == [0.0011, 0.0021]
    own = 0.02 + 0.5 * 0.02 + 4.0 * 8 * 0.0021
    assert c.figure == pytest.approx(4.0 * 8 * 0.0010 / max(0.05 * own, 0.002))
    # min and max of the range read in their places: a range written max first is no move of max analysis
    assert c.figure > 1


def test_range_min_for_max_within_the_bound_is_no_arc():
    narrow = {("libA", "inv_2", "A"): ranged(0.0042, 0.00425, 0.0036, 0.00362)}
    with pytest.raises(fr.NoArc, match="no range whose ends differ by more than the tolerance"):
        fr.range_min_for_max(view(narrow), G)
    with pytest.raises(KipinError, match="no written pin carries a capacitance range"):
        fr.range_min_for_max(view({("libA", "inv_2", "A"): pin(0.0042, 0.0036)}), G)
    # a plain error of the build is not a "no arc" finding
    with pytest.raises(KipinError) as exc:
        fr.range_min_for_max(view({("libA", "inv_2", "A"): pin(0.0042, 0.0036)}), G)
    assert not isinstance(exc.value, fr.NoArc)


def test_choose_names_the_rules():
    with pytest.raises(KipinError, match="no fault rule"):
        fr.choose("nosuch", view({}), G)
    assert set(fr.RULES) == {"miller_part", "driver_rise_fall", "pin_rise_fall", "range_min_for_max"}


# ---------------------------------------------------------------- the build
def test_the_rules_pick_written_pins_of_7_3s_plan_on_the_build():
    """On the build of KIPIN_BUILD (results and written libraries; fails without them, and fails where a
    rule picks no arc, as the faults gate then does): each rule picks an arc on a cell and pin that 7.3
    loads, with a figure past the bound: for F1 (miller_part) each arc it gives, a state's Miller part
    as a fraction of its total above 7.3's relative bound, read again from the pin's records; for the
    others their ratio to 7.3's bound above 1."""
    from kipin.gates import direct

    v, g = fr.build_view(), fr.gate73()
    for rule in fr.RULES:
        try:
            c = fr.choose(rule, v, g)
        except fr.NoArc as exc:
            # no arc with the fault's property: its fault is not run, fails the gate and stands on the
            # unmet list (kipin/gates/faults.py verdict); the finding names its figure
            assert "of the bound" in str(exc) or "the largest of" in str(exc), (rule, str(exc))
            continue
        lib = c.arc["library"]
        planned = {(k.cell, k.pin) for k in direct.plan(lib, (1, 1), (0.2,))}
        assert (c.arc["cell"], c.arc["pin"]) in planned, (rule, c.arc)
        assert c.arc["edge"] in ("rise", "fall")
        if rule == "miller_part":
            # every arc judged is a written pin of the plan with a state past the bound at the rule's slews
            for a, cand in zip(c.judged(), c.detail["candidates"]):
                pe = cand["pin_edge"]
                assert (a["cell"], a["pin"]) in {(k.cell, k.pin) for k in direct.plan(a["library"], (1, 1), (0.2,))}
                got = fr.miller_states(v.pins[(a["library"], a["cell"], a["pin"])], pe, fr.rule_slews(v, pe))
                assert got[0][0] == cand["miller_rel"] and abs(got[0][0]) > g.delay_rel, (rule, a, got[0])
            assert c.figure == c.detail["candidates"][0]["miller_rel"], (rule, c.why)
        else:
            assert c.figure > 1, (rule, c.why)
