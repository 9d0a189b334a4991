"""The measured format limit of gate 7.4 (kipin/gates/paths_room.py, kipin/gates/paths_gate.py
judge_paths): a min (max) excess past the limit is judged at the wider bound only where OpenSTA on the
room library (every range moved to the ends that still bound every state by 7.3) still misses the
limit on the same side at some point of the class (a config row in one library and analysis).
Planted figures, no simulator: just past and just inside each limit on each side; one point of a
class alone; the room missing or garbled; the room's ends in both orders (kipin.gates.ceff.room)."""
from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from kipin.errors import KipinError
from kipin.gates import ceff, common
from kipin.gates import paths_gate as pg
from kipin.gates import paths_room as pr

REL = 0.10
WIDE = 2.0
SIDE = {"min": -1, "max": 1}          # the side the ranges push to: min early, max late
LIB = "libA"
# one row "r" at two fanouts, one row "q": the classes are (libA, r, analysis) and (libA, q, analysis)
PATHS = ("r/f1/0.02ns", "r/f3/0.02ns", "q/f1/0.02ns")
EDGES_AT = {"rise": ("fall", "rise"), "fall": ("rise", "fall")}
JUDGED = (pg.NOMINAL, *common.ANALYSES)


def base():
    planned, spice, sta, expected = [], [], [], {}
    for name in PATHS:
        planned.append((LIB, name))
        for e in common.EDGES:
            expected[(LIB, name, e)] = EDGES_AT[e]
            spice.append(pg.SpicePath(LIB, name, e, 0.400))
            for a in JUDGED:
                sta.append(pg.StaPath(LIB, name, e, a, 0.400, EDGES_AT[e]))
    return planned, spice, sta, expected


def put(sta, name, e, a, k):
    return [dataclasses.replace(p, delay_ns=0.400 * k) if (p.path, p.edge, p.analysis) == (name, e, a) else p
            for p in sta]


def judge(written: dict, room: dict, factor=WIDE, room_problems=None, drop_room=()):
    """written, room: {(path, edge, analysis): factor x ngspice}; the rest at ngspice exactly."""
    planned, spice, sta, expected = base()
    rsta = [p for p in sta if p.analysis in common.ANALYSES]
    for (n, e, a), k in written.items():
        sta = put(sta, n, e, a, k)
    for (n, e, a), k in room.items():
        rsta = put(rsta, n, e, a, k)
    rsta = [p for p in rsta if (p.path, p.edge, p.analysis) not in drop_room]
    return pg.judge_paths(planned, spice, sta, expected, REL, format_factor=factor, room_sta=rsta,
                          room_problems=room_problems)


def item(v, name, e, a):
    (c,) = [c for c in v.compared if (c.path, c.edge, c.analysis) == (name, e, a)]
    return c


@pytest.mark.parametrize("analysis", common.ANALYSES)
@pytest.mark.parametrize("k", [1.001, 1.5])
def test_room_past_the_limit_makes_a_waiver(analysis, k):
    """The written figure k times the limit past on the ranges' side, the room library just past the
    limit on the same side at the same point: a measured format limit, judged at twice the limit."""
    s = SIDE[analysis]
    v = judge({("r/f3/0.02ns", "fall", analysis): 1 + s * REL * k},
              {("r/f3/0.02ns", "fall", analysis): 1 + s * REL * 1.001})
    assert v.passed, v.failures
    c = item(v, "r/f3/0.02ns", "fall", analysis)
    assert (c.waiver, c.factor) == (True, WIDE) and v.waivers == [c]
    (pc,) = v.classes
    assert (pc.library, pc.row, pc.analysis, pc.limit, pc.why) == (LIB, "r", analysis, True, "")
    assert pc.measured_rel == pytest.approx(s * REL * 1.001) and pc.points == 4


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_room_just_inside_the_limit_is_no_format_limit(analysis):
    """The room library just inside the limit: a value the entries can carry meets it, so the written
    figure past the limit is a miss of the written ranges: it fails at the limit, named as no format limit."""
    s = SIDE[analysis]
    v = judge({("r/f3/0.02ns", "fall", analysis): 1 + s * REL * 1.5},
              {("r/f3/0.02ns", "fall", analysis): 1 + s * REL * 0.999})
    assert not v.passed and len(v.failures) == 1 and not v.waivers
    assert "not a limit of the format" in v.failures[0] and "within 10% of ngspice" in v.failures[0]
    assert item(v, "r/f3/0.02ns", "fall", analysis).factor == 1.0
    (pc,) = v.classes
    assert pc.limit is False and pc.measured_rel == pytest.approx(s * REL * 0.999)


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_room_past_on_the_other_side_is_no_format_limit(analysis):
    """The room library past the limit on the side the ranges do not push to (min late, max early):
    no format limit of this side; the written excess fails at the limit."""
    s = SIDE[analysis]
    v = judge({("r/f1/0.02ns", "rise", analysis): 1 + s * REL * 1.5},
              {("r/f1/0.02ns", "rise", analysis): 1 - s * REL * 1.5})
    assert not v.passed and not v.waivers


@pytest.mark.parametrize("analysis", common.ANALYSES)
@pytest.mark.parametrize("k", [2 * 1.001, 2.5])
def test_a_waiver_past_the_wider_bound_fails(analysis, k):
    s = SIDE[analysis]
    room = {("r/f3/0.02ns", "rise", analysis): 1 + s * REL * 1.2}
    v = judge({("r/f3/0.02ns", "rise", analysis): 1 + s * REL * k}, room)
    assert not v.passed and len(v.failures) == 1
    assert "measured format limit" in v.failures[0] and "within 20% of ngspice" in v.failures[0]
    assert judge({("r/f3/0.02ns", "rise", analysis): 1 + s * REL * 2 * 0.999}, room).passed


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_one_point_of_the_room_makes_the_whole_class_and_no_other(analysis):
    """The room past the limit at one point of row r (fanout 1, input rise): both of r's written
    points past the limit are waivers (the class is one figure), row q's point past it is not."""
    s = SIDE[analysis]
    w = {("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5, ("r/f3/0.02ns", "rise", analysis): 1 + s * REL * 1.3,
         ("q/f1/0.02ns", "rise", analysis): 1 + s * REL * 1.4}
    v = judge(w, {("r/f1/0.02ns", "rise", analysis): 1 + s * REL * 1.01})
    assert {(c.path, c.edge) for c in v.waivers} == {("r/f1/0.02ns", "fall"), ("r/f3/0.02ns", "rise")}
    assert len(v.failures) == 1 and "q/f1/0.02ns input rise" in v.failures[0]
    assert {(pc.row, pc.limit) for pc in v.classes} == {("r", True), ("q", False)}


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_the_other_analysis_of_a_limit_class_is_not_waived(analysis):
    """A measured format limit of min analysis leaves max analysis of the same row judged at the limit."""
    other = "max" if analysis == "min" else "min"
    s, so = SIDE[analysis], SIDE[other]
    v = judge({("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5, ("r/f1/0.02ns", "fall", other): 1 + so * REL * 1.5},
              {("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5})
    assert [c.analysis for c in v.waivers] == [analysis]
    assert len(v.failures) == 1 and f"input fall {other}" in v.failures[0]


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_the_wrong_side_is_never_waived_even_in_a_limit_class(analysis):
    """min later (max earlier) than ngspice past the limit, in a class whose other point is a
    measured format limit: it fails at the limit."""
    s = SIDE[analysis]
    v = judge({("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5, ("r/f3/0.02ns", "fall", analysis): 1 - s * REL * 1.2},
              {("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5})
    assert [(c.path, c.edge) for c in v.waivers] == [("r/f1/0.02ns", "fall")]
    assert len(v.failures) == 1 and "r/f3/0.02ns input fall" in v.failures[0]


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_no_wider_bound_configured_no_waiver(analysis):
    s = SIDE[analysis]
    v = judge({("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5},
              {("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5}, factor=1.0)
    assert not v.passed and all(c.factor == 1.0 for c in v.compared)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_nominal_is_never_waived(sign):
    v = judge({("r/f1/0.02ns", "fall", pg.NOMINAL): 1 + sign * REL * 1.5},
              {("r/f1/0.02ns", "fall", a): 1 + SIDE[a] * REL * 1.5 for a in common.ANALYSES})
    assert not v.passed and not v.waivers and not v.classes


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_a_missing_room_figure_leaves_the_class_undecided(analysis):
    """The room library's figure of one point of the class missing: the format limit is undecided, so
    the written excess is judged at the limit and fails, and the failure says why."""
    s = SIDE[analysis]
    v = judge({("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5},
              {("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5}, drop_room={("r/f3/0.02ns", "rise", analysis)})
    assert not v.passed and not v.waivers
    assert "undecided" in v.failures[0] and "1 of 4 points" in v.failures[0]


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_a_room_not_measured_leaves_the_class_undecided(analysis):
    s = SIDE[analysis]
    v = judge({("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5},
              {("r/f1/0.02ns", "fall", analysis): 1 + s * REL * 1.5},
              room_problems={LIB: ["libA inv_2/A rise: gate 7.3 measured no range room for it"]})
    assert not v.passed and not v.waivers and "gate 7.3 measured no range room" in v.failures[0]
    (pc,) = v.classes
    assert pc.why and pc.measured_rel is None and not pc.limit


def test_no_room_library_at_all_gives_no_waiver():
    planned, spice, sta, expected = base()
    sta = put(sta, "r/f1/0.02ns", "fall", "min", 1 - REL * 1.5)
    v = pg.judge_paths(planned, spice, sta, expected, REL, format_factor=WIDE)
    assert not v.passed and not v.waivers and "undecided" in v.failures[0]


@pytest.mark.parametrize("order", [1, -1])
def test_the_class_figure_is_the_worst_on_the_ranges_side_in_both_orders(order):
    """Two room figures of a class, 12 % and 15 % early in min analysis, listed in both orders: the
    class's figure is -15 %; in max analysis, 12 % and 15 % late: +15 %."""
    for a in common.ANALYSES:
        s = SIDE[a]
        pts = [("r/f1/0.02ns", "rise"), ("r/f3/0.02ns", "fall")][::order]
        rooms = {(LIB, "r/f1/0.02ns", "rise", a): 0.400 * (1 + s * 0.12),
                 (LIB, "r/f3/0.02ns", "fall", a): 0.400 * (1 + s * 0.15)}
        spice = {(LIB, n, e): 0.400 for n, e in pts}
        pc = pr.measure_class(LIB, "r", a, pts, rooms, spice, REL, [])
        assert pc.measured_rel == pytest.approx(s * 0.15) and pc.limit


# ---------------------------------------------------------------- the room library's text
LIBTEXT = """library (x) {
  cell ("p__aa_1") {
    pin ("A") {
        capacitance : 0.0015;
        rise_capacitance : 0.002;
        fall_capacitance : 0.001;
        rise_capacitance_range (0.0011, 0.0025);
        fall_capacitance_range (0.0009, 0.0012);
    }
    pin ("B") {
        rise_capacitance : 0.003;
        fall_capacitance : 0.003;
        rise_capacitance_range (0.002, 0.004);
        fall_capacitance_range (0.002, 0.004);
    }
  }
  cell ("p__bb_1") {
    pin ("A") {
        rise_capacitance : 0.002;
        fall_capacitance : 0.002;
        rise_capacitance_range (0.001, 0.003);
        fall_capacitance_range (0.001, 0.003);
    }
  }
}
"""


def ranges(text):
    import re
    return re.findall(r"(rise|fall)_capacitance_range \(([^,]+), ([^)]+)\)", text)


def test_room_text_moves_each_range_to_its_room_capped_at_the_nominal():
    room = {("L", "aa_1", "A", "rise"): (0.0018, 0.0021, 8),       # inside the nominal 0.002: (0.0018, 0.0021)
            ("L", "aa_1", "A", "fall"): (0.0013, 0.0008, 8),       # both past the nominal 0.001: (0.001, 0.001)
            ("L", "aa_1", "B", "rise"): (float("inf"), 0.0, 4)}    # no limit from 7.3: the nominal both ends
    text, problems, n = pr.room_text(LIBTEXT, "p__", room, "L")
    assert problems == [] and n == 3
    got = ranges(text)
    assert got[0] == ("rise", "0.0018", "0.0021")
    assert got[1] == ("fall", "0.001", "0.001")
    assert got[2] == ("rise", "0.003", "0.003")
    assert got[3] == ("fall", "0.002", "0.004")        # not in the room: as written
    assert got[4:] == [("rise", "0.001", "0.003"), ("fall", "0.001", "0.003")]   # another cell: as written


@pytest.mark.parametrize("order", [1, -1])
def test_room_ends_take_the_greatest_min_and_least_max_in_both_orders(order):
    """room_ends: the min end is the greatest allowed min (never above the nominal), the max end the
    least allowed max (never below it); giving them the other way round is caught."""
    assert pr.room_ends((0.0012, 0.0031, 1), 0.002) == (0.0012, 0.0031)
    assert pr.room_ends((0.0025, 0.0015, 1), 0.002) == (0.002, 0.002)
    lo, hi = pr.room_ends((0.0012, 0.0031, 1) if order == 1 else (0.0031, 0.0012, 1), 0.002)
    assert (lo, hi) == ((0.0012, 0.0031) if order == 1 else (0.002, 0.002))


def test_room_text_problems_leave_the_range_as_written():
    room = {("L", "aa_1", "A", "rise"): "no capacitor sweep", ("L", "aa_1", "A", "fall"): (-0.001, 0.0, 1)}
    text, problems, n = pr.room_text(LIBTEXT, "p__", room, "L")
    assert n == 0 and len(problems) == 2 and text == LIBTEXT
    assert "no capacitor sweep" in problems[0] and "not two positive numbers" in problems[1]


def test_room_from_items_reads_the_record_and_a_garbled_item_is_a_reason():
    items = [{"part": "b-room", "corner": "c", "library": "L", "cell": "aa_1", "pin": "A", "pin_edge": "rise",
              "min_greatest_pF": 0.001, "max_least_pF": 0.003, "points": 8, "ok": True},
             {"part": "b-room", "corner": "c", "library": "L", "cell": "aa_1", "pin": "A", "pin_edge": "fall",
              "min_greatest_pF": None, "max_least_pF": 0.002, "points": 8, "ok": True},
             {"part": "b-room", "corner": "c", "library": "L", "cell": "aa_1", "pin": "B", "pin_edge": "rise",
              "min_greatest_pF": "x", "max_least_pF": 0.002, "points": 8, "ok": True},
             {"part": "b-room", "corner": "c", "library": "L", "cell": "aa_1", "pin": "B", "pin_edge": "fall",
              "why": "outside the sweep", "ok": False},
             {"part": "b-room", "corner": "other", "library": "L", "cell": "bb_1", "pin": "A", "pin_edge": "rise",
              "min_greatest_pF": 0.001, "max_least_pF": 0.003, "points": 8, "ok": True}]
    room = pr.room_from_items(items, "c", ["L"])
    assert room[("L", "aa_1", "A", "rise")] == (0.001, 0.003, 8)
    assert room[("L", "aa_1", "A", "fall")] == (float("inf"), 0.002, 8)
    assert "garbled" in room[("L", "aa_1", "B", "rise")]
    assert room[("L", "aa_1", "B", "fall")] == "outside the sweep"
    assert ("L", "bb_1", "A", "rise") not in room
    with pytest.raises(KipinError):
        pr.check_room({("L", "aa_1", "A", "rise"): (0.001, 0.003)})


# ---------------------------------------------------------------- the room of 7.3 (kipin.gates.ceff.room)
def linear_sweep(slope_ns_per_pF=10.0, d0=0.01):
    caps = np.geomspace(0.0005, 0.3, 60)
    return ceff.Sweep(tuple(caps), tuple(d0 + slope_ns_per_pF * caps))


@pytest.mark.parametrize("order", [1, -1])
def test_ceff_room_is_the_tightest_point_on_each_side_in_both_orders(order):
    """Delay d0 + 10 ns/pF x C: a point at 2 fF x 1 copy, another at 3 fF x 1 copy (delays 30 and 40 ps;
    the 5 % bound is 2 ps at 30 ps): the greatest min is the 2 fF point's (30 + 2 ps -> 2.2 fF), the
    least max the 3 fF point's (40 - 2 ps -> 2.8 fF); listed in both orders."""
    sw = linear_sweep()
    pts = [ceff.Point(sw, 1, 0.0, 0.010 + 10 * 0.002), ceff.Point(sw, 1, 0.0, 0.010 + 10 * 0.003)][::order]
    lo, hi = ceff.room(pts, 0.05, 2.0)
    assert lo == pytest.approx(0.0022, rel=1e-4)
    assert hi == pytest.approx(0.0028, rel=1e-4)


def test_ceff_room_per_copy_and_wire():
    sw = linear_sweep()
    # 4 copies of 2 fF on a 1 fF wire: 9 fF, 100 ps; bound 5 ps -> 9.5 fF -> (9.5 - 1) / 4 per copy
    lo, hi = ceff.room([ceff.Point(sw, 4, 0.001, 0.010 + 10 * 0.009)], 0.05, 2.0)
    assert lo == pytest.approx((0.0095 - 0.001) / 4, rel=1e-4)
    assert hi == pytest.approx((0.0085 - 0.001) / 4, rel=1e-4)


def test_ceff_room_with_no_point_is_an_error():
    with pytest.raises(KipinError):
        ceff.room([], 0.05, 2.0)
