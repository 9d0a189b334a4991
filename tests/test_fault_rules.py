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


def view(pins, drivers=None):
    return fr.BuildView(pins, drivers or {"libA": driver(), "libB": driver()}, "inv_2", "A", REF)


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
def test_miller_fraction_is_over_switching_states_else_all():
    p = pin(0.002, 0.002, [rec("rise", "B=1", 0.0020, 0.0016), rec("rise", "B=0", 0.0030, 0.0030, switching=False),
                           rec("rise", "B=1", 0.0099, 0.0001, slew=0.2)])
    frac, total, miller = fr.miller_fraction(p, "rise", 0.035)
    assert frac == pytest.approx(0.2) and total == pytest.approx(0.002) and miller == pytest.approx(0.0004)
    held = pin(0.002, 0.002, [rec("fall", "B=0", 0.002, 0.0021, switching=False, slew=0.003),
                              rec("fall", "B=1", 0.004, 0.0041, switching=False, slew=0.003)])
    assert fr.miller_fraction(held, "fall", 0.003)[0] == pytest.approx(-0.0001 / 0.003)
    assert fr.miller_fraction(held, "rise", 0.035) is None


def flat(a=0.0, c=4.0):
    """A driver whose delay is a + c x load at every slew (c ns/pF): with a = 0 the move of its delay
    over the delay is the move of the load over the load."""
    return driver(rise=(a, 0.0, c), fall=(a, 0.0, c))


def miller_pin(total, frac, edge="rise"):
    """A pin whose nominal `edge` capacitance is total, a Miller part of frac of it at the reference slew."""
    return pin(total, total, [rec(edge, "B=1", total, total * (1 - frac), slew=REF[edge])])


@pytest.mark.parametrize("libs", [("libA", "libB"), ("libB", "libA")])
def test_miller_part_picks_the_greatest_delay_move_among_the_pins_above_the_bound(libs):
    """nand2_1 A: Miller part 20 % of 2 fF behind a driver with 0.5 ns of its own delay: dropping it
    moves the delay by 0.45 of the bound. inv_8 A: 8 % of 18 fF behind a driver with 0.03 ns: 1.52 of
    the bound. The greater move is picked, though its Miller part is the smaller, whichever library
    (and so whichever place in the order) each stands in."""
    slow, fast = libs
    pins = {(slow, "nand2_1", "A"): miller_pin(0.002, 0.20), (fast, "inv_8", "A"): miller_pin(0.018, 0.08)}
    drivers = {slow: driver(rise=(0.5, 0.5, 4.0)), fast: driver(rise=(0.02, 0.5, 4.0))}
    c = fr.miller_part(view(pins, drivers), G)
    assert c.arc == {"library": fast, "cell": "inv_8", "pin": "A", "edge": "fall"}
    assert c.figure == pytest.approx(0.08) and c.detail["pin_edge"] == "rise"
    own = 0.02 + 0.5 * 0.02 + 4.0 * 8 * 0.018
    assert c.detail["delay_ratio"] == pytest.approx(4.0 * 8 * 0.018 * 0.08 / (0.05 * own))
    assert c.detail["at"] == {"slew_ns": 0.02, "copies": 8, "delay_ns": pytest.approx(own),
                              "faulty_delay_ns": pytest.approx(own - 4.0 * 8 * 0.018 * 0.08)}
    other = fr.delay_shift(drivers[slow], "cell_rise", G, 0.002, 0.002 * 0.8)[0]
    assert other == pytest.approx(0.0128 / (0.05 * (0.5 + 0.01 + 0.064))) and other < 1
    assert "next " + slow + " nand2_1/A rise" in c.why and "2 of 2 written pin edges" in c.why


@pytest.mark.parametrize("target, picked", [(0.99, False), (1.01, True)])
def test_miller_part_whose_delay_move_is_within_the_bound_is_refused(target, picked):
    """One pin edge above the bound (20 %); the driver's own delay set so that dropping the Miller
    part moves 7.3's delay by `target` of the bound at its greatest point (slew 0.02 ns, x8)."""
    total, frac = 0.002, 0.20
    cnm = 4.0 * 8 * total * frac
    a = cnm / (0.05 * target) - 4.0 * 8 * total - 0.5 * 0.02
    d = driver(rise=(a, 0.5, 4.0))
    assert fr.delay_shift(d, "cell_rise", G, total, total * (1 - frac))[0] == pytest.approx(target)
    v = view({("libA", "nand2_1", "A"): miller_pin(total, frac)}, {"libA": d})
    if picked:
        c = fr.miller_part(v, G)
        assert c.arc["cell"] == "nand2_1" and c.detail["delay_ratio"] == pytest.approx(target)
    else:
        with pytest.raises(KipinError, match="no written pin where dropping the Miller part alone moves 7.3's "
                                             "delay past the bound.*0.99 of the bound"):
            fr.miller_part(v, G)


def steep():
    """A driver table whose first load interval is steep: below 0.01 pF its delay falls faster than in
    proportion to the load, so a load move of less than 5 % moves the delay by more than 5 %."""
    rows = [[0.001, 0.1, 0.2] for _ in I1]
    return {"related_pin": "A", "index_1": I1, "index_2": I2, "cell_rise": rows, "cell_fall": rows}


@pytest.mark.parametrize("libs", [("libA", "libB"), ("libB", "libA")])
def test_miller_part_within_the_bound_is_never_picked_whatever_its_delay_move(libs):
    """inv_2 A: Miller part 4.9 % behind the steep driver moves 7.3's delay by 1.11 of the bound;
    nand2_1 A: 5.3 % behind a driver whose delay is its load's alone moves it by 1.06. Only the pin
    above the bound is a candidate; alone, the pin within it is refused."""
    within, above = libs
    d_within = steep()
    r_within = fr.delay_shift(d_within, "cell_rise", G, 0.001, 0.001 * (1 - 0.049))[0]
    pins = {(within, "inv_2", "A"): miller_pin(0.001, 0.049), (above, "nand2_1", "A"): miller_pin(0.002, 0.053)}
    drivers = {within: d_within, above: flat()}
    r_above = fr.delay_shift(drivers[above], "cell_rise", G, 0.002, 0.002 * (1 - 0.053))[0]
    assert r_within > r_above > 1
    c = fr.miller_part(view(pins, drivers), G)
    assert c.arc["library"] == above and c.arc["cell"] == "nand2_1" and c.detail["candidates"] == 1
    with pytest.raises(KipinError, match="no pin where it exceeds the bound"):
        fr.miller_part(view({(within, "inv_2", "A"): miller_pin(0.001, 0.049)}, {within: d_within}), G)


def test_miller_part_that_does_not_exceed_the_bound_is_an_error():
    pins = {("libA", "nand2_1", "A"): pin(0.002, 0.002, [rec("rise", "B=1", 0.002, 0.00191)])}
    with pytest.raises(KipinError, match="no pin where it exceeds the bound"):
        fr.miller_part(view(pins), G)
    with pytest.raises(KipinError, match="Miller part of no pin"):
        fr.miller_part(view({("libA", "nand2_1", "A"): pin(0.002, 0.002)}), G)


@pytest.mark.parametrize("static, picked", [(0.0019 - 0.000004, True), (0.0019 + 0.000004, False)])
def test_miller_part_just_past_and_just_inside_the_bound(static, picked):
    """The Miller part as a fraction of the total against 7.3's relative bound (5 %), behind a driver
    whose delay is its load's alone (the delay moves by the fraction): 5.2 % is a pin where it exceeds
    the bound and moves 7.3's delay by 1.04 of it; 4.8 % is not a pin where it exceeds the bound."""
    pins = {("libA", "nand2_1", "A"): pin(0.002, 0.002, [rec("rise", "B=1", 0.002, static)])}
    v = view(pins, {"libA": flat()})
    if picked:
        c = fr.miller_part(v, G)
        assert c.arc["cell"] == "nand2_1" and c.detail["delay_ratio"] == pytest.approx(0.052 / 0.05)
    else:
        with pytest.raises(KipinError, match="no pin where it exceeds the bound"):
            fr.miller_part(v, G)


def test_miller_part_of_a_falling_pin_reads_cell_fall_and_the_driver_input_rise():
    """A negative Miller part (falling pin) past the bound in size: the pin edge fall, the driver's
    cell_fall, the driver's input edge rise."""
    pins = {("libA", "inv_8", "A"): pin(0.018, 0.014, [rec("fall", "-", 0.014, 0.0155, slew=0.003)])}
    c = fr.miller_part(view(pins, {"libA": flat()}), G)
    assert c.arc == {"library": "libA", "cell": "inv_8", "pin": "A", "edge": "rise"}
    assert c.figure == pytest.approx(-0.0015 / 0.014) and c.detail["pin_edge"] == "fall"
    assert c.detail["delay_ratio"] == pytest.approx(0.0015 / 0.014 / 0.05)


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
    loads, with a figure past the bound: for F1 (miller_part) the Miller part as a fraction of the
    pin's capacitance above 7.3's relative bound, the same fraction read again from the pin's records,
    and the driver's delay move without it (detail delay_ratio) above 1; for the others their ratio
    to 7.3's bound above 1."""
    from kipin.gates import direct

    v, g = fr.build_view(), fr.gate73()
    for rule in fr.RULES:
        try:
            c = fr.choose(rule, v, g)
        except fr.NoArc as exc:
            # no arc with the fault's property where the fault alone is caught: its fault is not run and
            # stands on the unmet list (kipin/gates/faults.py verdict); the finding names its figure
            assert "of the bound" in str(exc), (rule, str(exc))
            continue
        lib = c.arc["library"]
        planned = {(k.cell, k.pin) for k in direct.plan(lib, (1, 1), (0.2,))}
        assert (c.arc["cell"], c.arc["pin"]) in planned, (rule, c.arc)
        assert c.arc["edge"] in ("rise", "fall")
        if rule == "miller_part":
            pe = c.detail["pin_edge"]
            frac = fr.miller_fraction(v.pins[(lib, c.arc["cell"], c.arc["pin"])], pe, v.ref_slews[pe])[0]
            assert c.figure == frac and abs(c.figure) > g.delay_rel, (rule, c.why)
            assert isinstance(c.detail["delay_ratio"], float) and c.detail["delay_ratio"] > 1, c.detail
        else:
            assert c.figure > 1, (rule, c.why)
