"""Gate of the specification, section 7.3 (a): nominal capacitances alone (ranges removed).

The verdict (kipin/gates/direct_verdict.py judge with `switching`) is tested on planted figures
just past its limit on each side, one point failing while every other passes; the library without
ranges (kipin/gates/written.py without_ranges, kipin/gates/direct.py nominal_library) on a copy of
a written library and on garbled input."""
from __future__ import annotations

import dataclasses

import pytest

from kipin.errors import KipinError
from kipin.gates import common, direct_verdict, written
from kipin.gates import direct as dg
from kipin.gates.direct_verdict import NOMINAL

LIM = {"delay_rel": 0.05, "delay_abs_ps": 2.0, "index_clearance_rel": 0.01, "load_match_rel": 0.002}
OUT_EDGE = {"rise": "fall", "fall": "rise"}
INDEX2 = {"libA": [0.001, 0.0032, 0.009, 0.022, 0.05, 0.11, 0.24]}
C_RANGE = (0.0039, 0.0043)
C_NOM = 0.0041
# (cell, pin, states, switching states)
PINS = (("inv", "A", ("-",), ("-",)), ("nand", "A", ("B=0", "B=1"), ("B=1",)))
COPIES = (1, 2, 3)
SLEWS = (0.02, 0.6)      # the driver's input transitions (ns)


def delay_of(i: int, n: int, slew: float) -> float:
    return (100 + 10 * i) * n * (1 + slew) * 1e-3


def base():
    """Passing figures: ngspice 100 ps x copies x (1 + slew/ns) in the first state, 110 ps x copies x
    (1 + slew/ns) in the second; OpenSTA's min/max analyses equal the least/greatest and its nominal
    figure ngspice's own."""
    cases, spice, sta, caps, switching = [], [], [], {}, set()
    lib = "libA"
    for cell, pin, sts, sw in PINS:
        switching |= {(lib, cell, pin, s) for s in sw}
        for e in common.EDGES:
            caps[(lib, cell, pin, e, "min")], caps[(lib, cell, pin, e, "max")] = C_RANGE
            caps[(lib, cell, pin, e, NOMINAL)] = C_NOM
        for slew in SLEWS:
            for n in COPIES:
                for i, s in enumerate(sts):
                    cases.append((lib, cell, pin, n, s, slew))
                    for e in common.EDGES:
                        d = delay_of(i, n, slew)
                        spice.append(dg.SpicePoint(lib, cell, pin, n, e, s, d, slew))
                        sta.append(dg.StaPoint(lib, cell, pin, n, e, s, NOMINAL, d, OUT_EDGE[e], n * C_NOM, slew))
                for e in common.EDGES:
                    lo, hi = delay_of(0, n, slew), delay_of(len(sts) - 1, n, slew)
                    for s in sts:
                        sta.append(dg.StaPoint(lib, cell, pin, n, e, s, "min", lo, OUT_EDGE[e], n * C_RANGE[0], slew))
                        sta.append(dg.StaPoint(lib, cell, pin, n, e, s, "max", hi, OUT_EDGE[e], n * C_RANGE[1], slew))
    return cases, spice, sta, caps, frozenset(switching)


def judge(cases, spice, sta, caps, switching):
    return direct_verdict.judge(cases, spice, sta, caps, INDEX2, OUT_EDGE, LIM, [], switching=switching)


def set_nominal(sta, cell, pin, n, e, state, delay_ns=None, slew=SLEWS[0], **more):
    out = []
    for p in sta:
        if (p.cell, p.pin, p.copies, p.edge, p.state, p.slew_ns, p.analysis) == (cell, pin, n, e, state, slew, NOMINAL):
            p = dataclasses.replace(p, **({"delay_ns": delay_ns} if delay_ns is not None else {}), **more)
        out.append(p)
    return out


def nominal_items(v):
    return [c for c in v.compared if c.analysis == NOMINAL]


def test_base_passes_and_judges_every_switching_point_only():
    cases, spice, sta, caps, sw = base()
    v = judge(cases, spice, sta, caps, sw)
    assert v.passed, v.failures
    # inv A (one state) and nand A in B=1: 2 pins x 3 copies x 2 slews x 2 edges
    assert len(nominal_items(v)) == 2 * len(COPIES) * len(SLEWS) * 2
    assert all(c.state != "B=0" for c in nominal_items(v))
    assert all(c.side == "both" and c.factor == 1.0 for c in nominal_items(v))


def test_without_switching_set_no_nominal_point_is_judged():
    cases, spice, sta, caps, _ = base()
    v = direct_verdict.judge(cases, spice, sta, caps, INDEX2, OUT_EDGE, LIM, [])
    assert v.passed and not nominal_items(v)


@pytest.mark.parametrize("cell,pin,state", [("inv", "A", "-"), ("nand", "A", "B=1")])
@pytest.mark.parametrize("edge", common.EDGES)
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("side", [1, -1])
def test_relative_limit_each_side_one_point(cell, pin, state, edge, slew, side):
    cases, spice, sta, caps, sw = base()
    ref = next(p.delay_ns for p in spice
               if (p.cell, p.pin, p.copies, p.edge, p.state, p.slew_ns) == (cell, pin, 2, edge, state, slew))
    inside = set_nominal(sta, cell, pin, 2, edge, state, ref * (1 + side * 0.05 * 0.999), slew)
    assert judge(cases, spice, inside, caps, sw).passed
    past = set_nominal(sta, cell, pin, 2, edge, state, ref * (1 + side * 0.05 * 1.001), slew)
    v = judge(cases, spice, past, caps, sw)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"{cell}/{pin} x2 slew {slew:g} ns input {edge} {NOMINAL}" in v.failures[0]
    assert ("slow" if side > 0 else "fast") in v.failures[0]
    w = v.worst()
    assert (w.cell, w.pin, w.copies, w.edge, w.slew_ns, w.analysis) == (cell, pin, 2, edge, slew, NOMINAL)


@pytest.mark.parametrize("side", [1, -1])
def test_absolute_limit_each_side(side):
    """ngspice 20 ps: 5 % is 1 ps, the 2 ps term decides."""
    cases, spice, sta, caps, sw = base()
    pick = ("inv", 1, "rise", SLEWS[0])
    spice = [dataclasses.replace(p, delay_ns=0.020) if (p.cell, p.copies, p.edge, p.slew_ns) == pick else p
             for p in spice]
    sta = [dataclasses.replace(p, delay_ns=0.020) if (p.cell, p.copies, p.edge, p.slew_ns) == pick else p
           for p in sta]
    assert judge(cases, spice, set_nominal(sta, "inv", "A", 1, "rise", "-", 0.020 + side * 0.00199), caps, sw).passed
    v = judge(cases, spice, set_nominal(sta, "inv", "A", 1, "rise", "-", 0.020 + side * 0.00201), caps, sw)
    assert not v.passed and len(v.failures) == 1


def test_held_state_is_not_judged_by_nominal():
    """nand A in B=0 (held): a nominal figure there is not a point of (a)."""
    cases, spice, sta, caps, sw = base()
    sta = set_nominal(sta, "nand", "A", 2, "rise", "B=0", 9.0)
    assert judge(cases, spice, sta, caps, sw).passed


def test_missing_nominal_figure_is_undecided_and_fails():
    cases, spice, sta, caps, sw = base()
    sta = [p for p in sta if not (p.analysis == NOMINAL and p.cell == "nand" and p.copies == 3 and p.edge == "fall"
                                  and p.slew_ns == SLEWS[1])]
    v = judge(cases, spice, sta, caps, sw)
    assert not v.passed and len(v.failures) == 1 and "undecided" in v.failures[0] and NOMINAL in v.failures[0]


def test_nominal_load_must_be_copies_times_the_nominal_capacitance():
    """OpenSTA taking the range's max instead of the nominal capacitance fails the load check."""
    cases, spice, sta, caps, sw = base()
    sta = set_nominal(sta, "inv", "A", 3, "fall", "-", load_pF=3 * C_RANGE[1])
    v = judge(cases, spice, sta, caps, sw)
    assert not v.passed and any("is not 3 x" in f for f in v.failures)


def test_rise_and_fall_nominal_swapped_fails():
    """The nominal capacitance of one edge written for the other (fault F8's kind): OpenSTA's delay
    follows the other edge's load; with ngspice 10 % away the point fails."""
    cases, spice, sta, caps, sw = base()
    sta = set_nominal(sta, "nand", "A", 3, "rise", "B=1",
                      next(p.delay_ns for p in spice if (p.cell, p.copies, p.edge, p.state, p.slew_ns)
                           == ("nand", 3, "rise", "B=1", SLEWS[0])) * 1.10)
    assert not judge(cases, spice, sta, caps, sw).passed


# ---------------------------------------------------------------- the library without ranges
LIB_TEXT = """library (x) {
  cell (c) {
    pin ("A") {
        capacitance : 0.002;
        rise_capacitance : 0.0021;
        fall_capacitance : 0.0019;
        rise_capacitance_range (0.0020, 0.0022);
        fall_capacitance_range (0.0018, 0.0020);
    }
  }
}
"""


def test_without_ranges_removes_each_range_and_keeps_the_nominal():
    text, n = written.without_ranges(LIB_TEXT)
    assert n == 2 and "_capacitance_range" not in text
    for k in ("capacitance : 0.002;", "rise_capacitance : 0.0021;", "fall_capacitance : 0.0019;"):
        assert k in text


def test_nominal_library_of_a_library_without_ranges_fails(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text(written.without_ranges(LIB_TEXT)[0])
    with pytest.raises(KipinError, match="no capacitance range"):
        dg.nominal_library(p, tmp_path / "out.lib")


def test_nominal_library_with_a_range_it_cannot_remove_fails(tmp_path):
    """A range statement without its semicolon (Liberty allows it) is not removed: the gate stops
    rather than judge a library that still carries a range."""
    p = tmp_path / "x.lib"
    p.write_text(LIB_TEXT.replace("fall_capacitance_range (0.0018, 0.0020);", "fall_capacitance_range (0.0018, 0.0020)"))
    with pytest.raises(KipinError, match="left after removing"):
        dg.nominal_library(p, tmp_path / "out.lib")


def test_nominal_library_reads_nominal_capacitances(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text(LIB_TEXT)
    out = dg.nominal_library(p, tmp_path / "nom.lib")
    from kipin.liberty import parse as lp
    cell = lp.parse(lp.split_cells(out.read_text())[1]["c"], "x")
    for a in ("min", "max"):
        assert written.pin_capacitance(cell, "A", "rise", a, "x") == (0.0021, "rise_capacitance")
        assert written.pin_capacitance(cell, "A", "fall", a, "x") == (0.0019, "fall_capacitance")


@pytest.mark.parametrize("cap,ok", [("0.002", True), ("0.00200021", False), ("0.00199979", False), ("0.00200019", True), ("0.00199981", True), ("0.004", False)])
def test_capacitance_must_be_the_mean_of_rise_and_fall(cap, ok):
    """capacitance (section 5.1: the mean of rise and fall, 0.002 pF here) is checked against the two
    figures section 7.3 (a) judges; a factor of 2, or a value just past 1e-4 of the mean, fails."""
    from kipin.liberty import parse as lp
    text = LIB_TEXT.replace("capacitance : 0.002;", f"capacitance : {cap};", 1)
    cell = lp.parse(lp.split_cells(text)[1]["c"], "x")
    assert (written.capacitance_not_mean(cell, "A") is None) is ok


def test_capacitance_check_needs_all_three_figures():
    from kipin.liberty import parse as lp
    cell = lp.parse(lp.split_cells(LIB_TEXT.replace("        fall_capacitance : 0.0019;\n", ""))[1]["c"], "x")
    assert "no fall_capacitance" in written.capacitance_not_mean(cell, "A")


def test_capacitance_library_leaves_capacitance_alone(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text(LIB_TEXT)
    out = dg.capacitance_library(dg.nominal_library(p, tmp_path / "nom.lib"), tmp_path / "cap.lib")
    text = out.read_text()
    assert "capacitance : 0.002;" in text and "rise_capacitance" not in text and "fall_capacitance" not in text
    from kipin.liberty import parse as lp
    cell = lp.parse(lp.split_cells(text)[1]["c"], "x")
    for e in common.EDGES:
        assert written.pin_capacitance(cell, "A", e, "max", "x") == (0.002, "capacitance")


def test_capacitance_library_of_a_library_without_edge_capacitances_fails(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text(written.without_edge_capacitances(written.without_ranges(LIB_TEXT)[0])[0])
    with pytest.raises(KipinError, match="no rise_capacitance"):
        dg.capacitance_library(p, tmp_path / "cap.lib")
