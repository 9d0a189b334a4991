"""Gate of the specification, section 7.5, for NLDM tables: `when` arcs and three-state arcs
(kipin/gates/nldm_plan.py, nldm_spice.py, nldm_sta.py, nldm_verdict.py).

The verdict on planted figures just past its limit on each side for a `when` arc and for enable and
disable arcs (a disable arc's delays and transitions), one failing item among passing ones, tables
whose shape does not fit their timing_type and a disable arc without its transition tables;
the plan's states from the function strings and its check of the written arcs against them; the
reference deck's text and figures of three-state arcs; the reading of OpenSTA's report_edges; and on
a library of every cell of config/cells.txt written from the build's results (tests/full_library.py:
the main job may leave einvp_1 out of its written libraries), an enable arc written as a disable arc
(a copy of that library text with the timing_type changed) failing on that arc.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kipin import states
from kipin.errors import KipinError, RunFailed
from kipin.gates import common, nldm, nldm_plan, nldm_spice, nldm_sta, written
from kipin.gates import nldm_verdict as nv
from kipin.gates.cellnets import CellNet
from kipin.gates.nldm_plan import Part
from kipin.gates.written import WrittenArc

from nldm_fakes import (COMB, DISABLE, DISABLE_LOAD, ENABLE, I1, I2, LIM, RULE, TRI_ARCS, WHEN_ARCS, base,
                        figure_key, judge, move, one)

ARCS = WHEN_ARCS + TRI_ARCS


# ---------------------------------------------------------------- the verdict
def test_base_of_when_and_three_state_arcs_passes():
    v = judge(*base(ARCS))
    assert v.passed, v.failures
    n_disable = 4 * len(nv.table_points(I1, (), RULE))          # the four tables, index_1 alone
    assert len(v.compared) == 2 * (4 * 4 * len(RULE) + n_disable)    # xor's two arcs, einvp's A->Z and enable


CASES = (("xor", "A", "cell_fall", 1), ("xor", "A", "rise_transition", 0), ("einvp", "TE", "cell_rise", 1),
         ("einvp", "TE", "fall_transition", 1), ("einvp", "TE", "cell_rise", 2), ("einvp", "TE", "cell_fall", 2),
         ("einvp", "TE", "rise_transition", 2), ("einvp", "TE", "fall_transition", 2))


@pytest.mark.parametrize("cell,pin,table,group", CASES)
@pytest.mark.parametrize("side", (1, -1))
def test_limit_each_side_one_point(cell, pin, table, group, side):
    """Just past 5 % (the relative term decides) or just past 2 ps (a small figure), on each side, at one
    point of a `when` arc, an enable arc and a disable arc: that point alone fails, named."""
    planned, tables, spice, sta = base(ARCS)
    p = one(planned, cell=cell, pin=pin, table=table, group=group)
    ref_ns = getattr([f for f in spice if f.point() == p.point()][0], figure_key(table))
    assert LIM["delay_rel"] * ref_ns > LIM["delay_abs_ps"] * 1e-3
    past = move(sta, p, **{figure_key(table): ref_ns * (1 + side * LIM["delay_rel"] * 1.001)})
    v = judge(planned, tables, spice, past)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"{p.timing_type} (timing group {group}" in v.failures[0] and p.table in v.failures[0]
    assert judge(planned, tables, spice, move(sta, p, **{figure_key(table): ref_ns * (1 + side * 0.0499)})).passed
    small, abs_ns = 0.02, LIM["delay_abs_ps"] * 1e-3               # 5 % of 20 ps is 1 ps, below 2 ps
    sp = move(spice, p, **{figure_key(table): small})
    v = judge(planned, tables, sp, move(sta, p, **{figure_key(table): small + side * abs_ns * 1.001}))
    assert not v.passed and len(v.failures) == 1, v.failures
    assert judge(planned, tables, sp, move(sta, p, **{figure_key(table): small + side * abs_ns * 0.999})).passed


@pytest.mark.parametrize("table", ("rise_transition", "fall_transition"))
def test_one_failing_disable_transition_among_passing_items_fails(table):
    """One disable transition (0 -> Z or 1 -> Z) just past the limit among every other item passing:
    the verdict fails on that item alone, and a disable transition that is not positive is no figure."""
    planned, tables, spice, sta = base(ARCS)
    p = one(planned, cell="einvp", pin="TE", table=table, group=2, where=("mid", "mid"))
    ref_ns = [f for f in spice if f.point() == p.point()][0].transition_ns
    v = judge(planned, tables, spice, move(sta, p, transition_ns=ref_ns * 1.06))
    assert not v.passed and len(v.failures) == 1, v.failures
    assert f"three_state_disable (timing group 2, state {p.state}) input fall {table}" in v.failures[0]
    bad = [c for c in v.compared if not c.ok(LIM)]
    assert [(c.timing_type, c.table, c.slew_ns) for c in bad] == [(DISABLE, table, p.slew_ns)]
    assert len(v.compared) - len(bad) == len(planned) - 1
    v = judge(planned, tables, move(spice, p, transition_ns=0.0), sta)
    assert not v.passed and len(v.failures) == 1 and "undecided" in v.failures[0]


def test_negative_disable_delay_is_a_figure():
    """A 0 -> Z delay may be below zero (the current falls before the input's threshold crossing)."""
    planned, tables, spice, sta = base(ARCS)
    p = one(planned, cell="einvp", pin="TE", table="cell_rise", group=2, where=("last", "last"))
    assert judge(planned, tables, move(spice, p, delay_ns=-0.0066), move(sta, p, delay_ns=-0.0066 + 0.00199)).passed
    v = judge(planned, tables, move(spice, p, delay_ns=-0.0066), move(sta, p, delay_ns=-0.0066 - 0.00201))
    assert not v.passed and len(v.failures) == 1 and "below" in v.failures[0]


def test_wrong_output_edge_of_a_when_arc_fails():
    """OpenSTA's output edge opposite the function's in the arc's state (a sense read the other way)."""
    planned, tables, spice, sta = base(ARCS)
    p = one(planned, cell="xor", pin="A", table="cell_rise", group=0)
    v = judge(planned, tables, spice, move(sta, p, out_edge="fall"))
    assert not v.passed and len(v.failures) == 2                   # cell_rise and rise_transition of the point
    assert all("output edge" in f and "timing group 0, state B=0" in f for f in v.failures)


def test_disable_table_points_index_1_alone():
    pts = nv.table_points(I1, (), RULE)
    assert [c for _, c in pts] == [None] * 3 and len(pts) == 3     # mid, last, first: (last, first) repeats last
    assert nv.in_last(pts[1][0], I1) and all(nv.off_grid(s, I1, 0.01) is None for s, _ in pts)
    planned, tables, spice, sta = base(ARCS)
    p = one(planned, cell="einvp", pin="TE", table="cell_fall", group=2, where=("last", "last"))
    v = judge([q for q in planned if q is not p], tables, spice, sta)
    assert not v.passed and any("last interval of index_1" in f for f in v.failures)


def enable_as_disable(planned, tables, spice, sta):
    """The figures a library gives whose enable arc (timing group 1) is written under three_state_disable:
    its four tables keep their load axis; the gate plans them as disable points and its reference is
    the disable deck's; OpenSTA reads the enable tables at the disable load."""
    ref = {(f.state, f.edge): f for f in spice if f.timing_type == DISABLE}
    tables = {(k[:4] + (DISABLE,) + k[5:] if k[5] == 1 else k): x for k, x in tables.items()}
    planned = [p for p in planned if p.group != 1]
    spice = [f for f in spice if f.group != 1]
    sta = [f for f in sta if f.group != 1]
    for lib in ("libA", "libB"):
        for t, state in (("cell_rise", "A=1"), ("cell_fall", "A=0"), ("rise_transition", "A=1"),
                         ("fall_transition", "A=0")):
            for s, _ in nv.table_points(I1, (), RULE):
                planned.append(nv.Planned(lib, "einvp", "TE", "Z", DISABLE, 1, state, "fall", nv.TABLE_EDGE[t], t, s,
                                          DISABLE_LOAD))
        for state in ("A=1", "A=0"):
            for s, _ in nv.table_points(I1, (), RULE):
                r = ref[(state, "fall")]
                spice.append(nv.SpiceFig(lib, "einvp", "TE", "Z", DISABLE, 1, state, "fall", s, DISABLE_LOAD,
                                         r.delay_ns * 0.2, r.transition_ns * 0.2))
                sta.append(nv.StaFig(lib, "einvp", "TE", "Z", DISABLE, 1, state, "fall", s, DISABLE_LOAD,
                                     r.delay_ns, r.transition_ns, "rise" if state == "A=1" else "fall", s,
                                     DISABLE_LOAD))
    return planned, tables, spice, sta


def test_enable_tables_under_three_state_disable_fail_by_shape_and_value():
    v = judge(*enable_as_disable(*base(ARCS)))
    assert not v.passed
    mine = [f for f in v.failures if "einvp TE->Z three_state_disable (timing group 1" in f]
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert any(f"{t}: indexed by load too" in f for f in mine), t
    assert any("OpenSTA" in f and "above" in f for f in mine)                       # by value
    assert all("timing group 1" in f for f in v.failures), [f for f in v.failures if "timing group 1" not in f]


def disable_tables(names=("cell_rise", "cell_fall", "rise_transition", "fall_transition"), i2=()):
    return {("l", "c", "TE", "Z", DISABLE, 2, t): (I1, i2) for t in names}


def test_table_shapes():
    key = ("l", "c", "TE", "Z", DISABLE, 2, "cell_rise")
    assert nv.shape_failures(disable_tables()) == ([], set())
    for t in ("cell_rise", "rise_transition", "fall_transition"):
        fails, bad = nv.shape_failures({**disable_tables(), key[:6] + (t,): (I1, I2)})
        assert len(fails) == 1 and f"{t}: indexed by load too" in fails[0] and bad == {key[:6] + (t,)}
    # a disable arc without its transition tables (OpenSTA warns: message 1210)
    fails, bad = nv.shape_failures(disable_tables(("cell_rise", "cell_fall")))
    assert [f.split(": ")[0] for f in fails] == [nv.arc_label(key[:6] + (t,)) for t in ("rise_transition",
                                                                                     "fall_transition")]
    assert all("missing" in f and "message 1210" in f for f in fails) and bad == set()
    fails, _ = nv.shape_failures(disable_tables(("cell_rise", "cell_fall", "fall_transition")))
    assert len(fails) == 1 and "rise_transition: missing" in fails[0]
    flat_enable = nv.shape_failures({key[:4] + (ENABLE, 1, "cell_rise"): (I1, ())})[0]
    assert any("cell_rise: no index_2" in f for f in flat_enable)
    assert "not one this gate judges" in nv.shape_failures({key[:4] + ("rising_edge", 1, "cell_rise"): (I1, I2)})[0][0]
    with pytest.raises(KipinError):
        nv.has_load_axis("combinational_rise")


def test_disable_arc_without_transition_tables_fails():
    """A disable arc written with cell_rise and cell_fall alone (as before its transitions were
    written) fails by name, while its delays and every other table still pass."""
    planned, tables, spice, sta = base(ARCS)
    gone = lambda lib, t: lib == "libA" and t in ("rise_transition", "fall_transition")
    tables = {k: x for k, x in tables.items() if not (k[4] == DISABLE and gone(k[0], k[6]))}
    planned = [p for p in planned if not (p.timing_type == DISABLE and gone(p.library, p.table))]
    v = judge(planned, tables, spice, sta)
    assert not v.passed and len(v.failures) == 2, v.failures
    assert all("libA einvp TE->Z three_state_disable (timing group 2)" in f and "missing" in f for f in v.failures)
    assert all(c.ok(LIM) for c in v.compared)


def test_missing_or_doubled_figures_of_three_state_arcs_fail():
    planned, tables, spice, sta = base(ARCS)
    p = one(planned, cell="einvp", pin="TE", table="cell_fall", group=2)
    v = judge(planned, tables, [f for f in spice if f.point() != p.point()], sta)
    assert not v.passed and len(v.failures) == 2                   # cell_fall and fall_transition of the point
    assert all("no ngspice figure" in f for f in v.failures)
    assert not judge(planned, tables, spice, sta + [f for f in sta if f.point() == p.point()]).passed
    for group in (1, 2):
        q = one(planned, cell="einvp", pin="TE", table="rise_transition", group=group)
        v = judge(planned, tables, move(spice, q, transition_ns=None), sta)
        assert not v.passed and len(v.failures) == 1 and "undecided" in v.failures[0]
        v = judge(planned, tables, spice, move(sta, q, transition_ns=None))
        assert not v.passed and len(v.failures) == 1 and "undecided" in v.failures[0]


# ---------------------------------------------------------------- the plan
EINVP = CellNet("lib", "einvp_1", "x_einvp_1", None, ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A", "TE"],
                {"Z": "(!A)"}, {"Z": "(TE')"})
XOR = CellNet("lib", "xor2_1", "x_xor2_1", None, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"], ["A", "B"],
              {"X": "(A&!B) | (!A&B)"}, {})


def warc(pin, out, ttype, when=None, group=0):
    return WrittenArc("x", out, pin, ttype, None, when, {}, group)


def test_three_state_parts_from_the_function():
    en = nldm_plan.three_state_parts(EINVP, "Z", "TE", ENABLE)
    assert [(p.state.label(), p.edges, p.level) for p in en] == [("A=0,Z=0", (("rise", "rise"),), 0),
                                                                  ("A=1,Z=1", (("rise", "fall"),), 1)]
    dis = nldm_plan.three_state_parts(EINVP, "Z", "TE", DISABLE)
    assert [(p.state.label(), p.edges, p.level) for p in dis] == [("A=1", (("fall", "rise"),), 1),
                                                                   ("A=0", (("fall", "fall"),), 0)]
    # A's arc is timed where the output is driven at both of A's levels: TE=1
    assert nldm_plan.arc_state(["A", "TE"], "Z", "(!A)", "A", None, "(TE')").levels() == {"TE": 1}
    with pytest.raises(KipinError):
        nldm_plan.three_state_parts(XOR, "X", "A", ENABLE)


def test_arcs_the_function_gives():
    good = [warc("A", "Z", COMB), warc("TE", "Z", ENABLE, group=1), warc("TE", "Z", DISABLE, group=2)]
    assert nldm_plan.arc_failures(EINVP, good) == []
    mislabelled = [good[0], warc("TE", "Z", DISABLE, group=1), good[2]]
    fails = nldm_plan.arc_failures(EINVP, mislabelled)
    assert any("no three_state_enable arc" in f for f in fails) and any("2 three_state_disable" in f for f in fails)
    assert any("gives none" in f for f in nldm_plan.arc_failures(EINVP, good + [warc("A", "Z", ENABLE)]))
    whens = [warc("A", "X", COMB, "!B"), warc("A", "X", COMB, "B", 1), warc("B", "X", COMB, "!A", 2),
             warc("B", "X", COMB, "A", 3)]
    assert nldm_plan.arc_failures(XOR, whens) == []
    fails = nldm_plan.arc_failures(XOR, whens[1:])
    assert fails == ["x_xor2_1 A->X: 0 combinational arcs cover the switching state B=0"]
    fails = nldm_plan.arc_failures(XOR, whens + [warc("A", "X", COMB, None, 4)])
    assert len(fails) == 2 and all("2 combinational arcs cover" in f for f in fails)


def test_arc_state_of_each_when():
    assert nldm_plan.arc_state(["A", "B"], "X", XOR.outputs["X"], "A", "!B").levels() == {"B": 0}
    st = nldm_plan.arc_state(["A1", "A2", "B1", "B2"], "Y", "(!A1 | !A2) & (!B1 | !B2)", "A1", "A2&!B1&B2")
    assert st.levels() == {"A2": 1, "B1": 0, "B2": 1}
    with pytest.raises(KipinError):
        nldm_plan.arc_state(["A1", "A2", "B1", "B2"], "Y", "(!A1 | !A2) & (!B1 | !B2)", "A1", "B1&B2")


# ---------------------------------------------------------------- ngspice: the three-state deck
def einvp_arcs(lib="sky130_fd_sc_hd"):
    full = f"{lib}__einvp_1"
    parts = {t: nldm_plan.three_state_parts(EINVP, "Z", "TE", t) for t in (ENABLE, DISABLE)}
    return [nldm.Arc(lib, "einvp_1", full, "TE", "Z", ENABLE, 1, None, parts[ENABLE], {}),
            nldm.Arc(lib, "einvp_1", full, "TE", "Z", DISABLE, 2, None, parts[DISABLE], {})]


def test_three_state_deck_text():
    lib = "sky130_fd_sc_hd"
    cor = common.corner_of(None)
    conf = nldm.settings()
    arcs = einvp_arcs(lib)
    insts = [nldm.Inst(0, 0, 0, "rise", 0.1, 0.01), nldm.Inst(1, 0, 1, "rise", 0.1, 0.01),
             nldm.Inst(2, 1, 0, "fall", 0.1, DISABLE_LOAD), nldm.Inst(3, 1, 1, "fall", 0.1, DISABLE_LOAD)]
    deck, names, _ = nldm.spice_deck(lib, cor, "einvp_1", arcs, insts, conf, common.gate_limits(), 0.1, 1.0)
    vdd = common.num(cor.voltage)
    assert ".ic v(o0_z)=0" in deck and f".ic v(o1_z)={vdd}" in deck and "C0_z o0_z 0 1e-14" in deck
    assert f"Vh2 o2_z 0 {vdd}" in deck and "Vh3 o3_z 0 0" in deck and "C2_z" not in deck
    fall_start = conf["lead_ns"] * 1e-9               # every instance makes its one edge after lead_ns
    assert f"meas tran h1_2_f find i(vh2) at={common.num(fall_start)}" in deck
    assert "let k1_2_f = h1_2_f * 0.1" in deck
    assert f"targ i(vh2) val=$&k1_2_f rise=1 td={common.num(fall_start)}" in deck       # held at vdd: rises to 0
    assert f"targ i(vh3) val=$&k2_3_f fall=1 td={common.num(fall_start)}" in deck       # held at 0: falls to 0
    assert names["h1_2_f"] == ("current", 1, 2, "fall", -1) and names["h2_3_f"] == ("current", 2, 3, "fall", 1)
    # the disable transition: the current's crossings of the header's upper then lower slew threshold of
    # the output edge (0 -> Z rise for instance 2, 1 -> Z fall for instance 3), fractions of its value
    # when the edge starts, in the direction its size falls
    th = common.thresholds(lib, cor.name)
    for step, i, oe, way in ((1, 2, "rise", "rise"), (2, 3, "fall", "fall")):
        up, lo = (common.num(th[f"slew_{x}_threshold_pct_{oe}"] / 100) for x in ("upper", "lower"))
        assert f"let ut{step}_{i}_f = h{step}_{i}_f * {up}" in deck
        assert f"let lt{step}_{i}_f = h{step}_{i}_f * {lo}" in deck
        assert (f"meas tran t{step}_{i}_f trig i(vh{i}) val=$&ut{step}_{i}_f {way}=1 td={common.num(fall_start)} "
                f"targ i(vh{i}) val=$&lt{step}_{i}_f {way}=1 td={common.num(fall_start)}") in deck
        assert names[f"t{step}_{i}_f"] == ("transition", step, i, "fall")
    assert "d1_0_r" in names and "d1_0_f" not in names                                  # the enabling edge alone
    assert names["s1_0_pre"][4] == 0.0 and names["s2_1_end"][4] == 0.0 and names["s1_1_pre"][4] == cor.voltage
    assert "tran 1e-12 " in deck and "tran 5e-13 " in deck


def test_three_state_figures():
    lib = "sky130_fd_sc_hd"
    arcs = einvp_arcs(lib)
    insts = [nldm.Inst(0, 0, 0, "rise", 0.1, 0.01), nldm.Inst(1, 1, 0, "fall", 0.1, DISABLE_LOAD)]
    names = {"d1_0_r": ("delay", 1, 0, "rise"), "d2_0_r": ("delay", 2, 0, "rise"),
             "t1_0_r": ("transition", 1, 0, "rise"), "t2_0_r": ("transition", 2, 0, "rise"),
             "s1_0_pre": ("settle", 1, 0, "output Z pre", 0.0), "s1_0_end": ("settle", 1, 0, "output Z end", 1.8),
             "h1_1_f": ("current", 1, 1, "fall", -1), "h2_1_f": ("current", 2, 1, "fall", -1),
             "d1_1_f": ("delay", 1, 1, "fall"), "d2_1_f": ("delay", 2, 1, "fall"),
             "t1_1_f": ("transition", 1, 1, "fall"), "t2_1_f": ("transition", 2, 1, "fall")}
    values = {"d1_0_r": 120e-12, "d2_0_r": 120.1e-12, "t1_0_r": 90e-12, "t2_0_r": 90.05e-12, "s1_0_pre": 0.002,
              "s1_0_end": 1.799, "h1_1_f": -2e-4, "h2_1_f": -2e-4, "d1_1_f": -6.59e-12, "d2_1_f": -6.588e-12,
              "t1_1_f": 399.6e-12, "t2_1_f": 399.603e-12}
    figs, probs = nldm_spice.spice_figures(arcs, insts, names, values, 0.005, 0.01, 1.8, 0.75)
    assert not probs and len(figs) == 2
    en, dis = figs
    assert (en.timing_type, en.state, en.edge) == (ENABLE, "A=0,Z=0", "rise") and en.transition_ns == pytest.approx(0.09005 / 0.75)
    assert (dis.timing_type, dis.state) == (DISABLE, "A=1") and dis.delay_ns == pytest.approx(-0.006588)
    assert dis.transition_ns == pytest.approx(0.399603 / 0.75)
    for change, word in (({"h2_1_f": 1e-6}, "not a cell driving"), ({"d2_1_f": None}, "gave no"),
                         ({"d1_1_f": -6.7e-12}, "halved"), ({"s1_0_pre": 0.05}, "not within"),
                         ({"t2_1_f": None}, "gave no"), ({"t1_1_f": 402e-12}, "halved"),
                         ({"t1_1_f": -1e-12, "t2_1_f": -1e-12}, "not positive")):
        vals = {k: x for k, x in {**values, **change}.items() if x is not None}
        figs, probs = nldm_spice.spice_figures(arcs, insts, names, vals, 0.005, 0.01, 1.8, 0.75)
        assert len(figs) == 1 and len(probs) == 1 and word in probs[0], (change, probs)


# ---------------------------------------------------------------- OpenSTA: report_edges
# report_edges of OpenSTA 3.1.0 (the text these tests hold was printed by it on Kipin's written hd and
# hdll libraries, set_case_analysis B=0 on xor2_1, A2=1 B1=0 B2=1 on a22oi_1, A=1 on einvp_1)
XOR_EDGES = """A -> X combinational
  Disabled by constant
  Condition: B
  ^ -> v 0.03:0.03 disabled
  v -> ^ 0.09:0.09 disabled
A -> X combinational
  Condition: !B
  ^ -> ^ 0.08:0.08
  v -> v 0.13:0.13
"""
A22OI_EDGES = """A1 -> Y combinational
  Disabled by constant
  Condition: (A2*B1)*!B2
  ^ -> v 0.11:0.11
  v -> ^ 0.25:0.25
A1 -> Y combinational
  Condition: (A2*!B1)*B2
  ^ -> v 0.11:0.11
  v -> ^ 0.23:0.23
A1 -> Y combinational
  Disabled by constant
  Condition: (A2*!B1)*!B2
  ^ -> v 0.12:0.12
  v -> ^ 0.19:0.19
"""
EINVP_EDGES = """TE -> Z tristate disable
  v -> 0Z 0.01:0.01
  v -> 1Z 0.10:0.10
TE -> Z tristate enable
  ^ -> Z1 0.21:0.21
  ^ -> Z0 0.09:0.09
"""


def comb_arc(pin, out, when, levels, edges, group=0):
    return nldm.Arc("l", "c", "x", pin, out, COMB, group, when,
                    [Part(states.State(pin, tuple(levels.items()), True), edges)], {})


def test_report_edges_confirm_the_when_arc_and_its_sense():
    sets = nldm_sta.parse_edges(XOR_EDGES, "A", "X", "e0")
    assert [(s.role, s.disabled, s.cond) for s in sets] == [("combinational", "constant", "B"),
                                                           ("combinational", None, "!B")]
    k = nldm.Inst(0, 0, 0, "rise", 0.1, 0.01)
    good = comb_arc("A", "X", "!B", {"B": 0}, (("rise", "rise"), ("fall", "fall")))
    assert nldm_sta.edge_problem(good, k, sets, ["B"]) is None
    # the other when arc is disabled by the case constant: not the arc timed
    other = comb_arc("A", "X", "B", {"B": 1}, (("rise", "fall"), ("fall", "rise")), 1)
    assert "not the written when" in nldm_sta.edge_problem(other, k, sets, ["B"])
    # a sense read the other way: OpenSTA's enabled transitions are not the arc's
    flipped = XOR_EDGES.replace("^ -> ^ 0.08", "^ -> v 0.08").replace("v -> v 0.13", "v -> ^ 0.13")
    assert "enabled arcs" in nldm_sta.edge_problem(good, k, nldm_sta.parse_edges(flipped, "A", "X"), ["B"])
    # both sets enabled (no case constant), or none
    both = XOR_EDGES.replace("  Disabled by constant\n", "").replace(" disabled", "")
    assert "2 combinational arc sets" in nldm_sta.edge_problem(good, k, nldm_sta.parse_edges(both, "A", "X"), ["B"])
    assert "0 combinational" in nldm_sta.edge_problem(good, k, sets[:1], ["B"])
    # an arc without when where OpenSTA has a condition
    assert "condition" in nldm_sta.edge_problem(comb_arc("A", "X", None, {"B": 0}, good.parts[0].edges), k, sets, ["B"])
    # OpenSTA's condition text, parenthesised and with *, is the same function as the written when
    a22 = comb_arc("A1", "Y", "A2&!B1&B2", {"A2": 1, "B1": 0, "B2": 1}, (("rise", "fall"), ("fall", "rise")))
    assert nldm_sta.edge_problem(a22, k, nldm_sta.parse_edges(A22OI_EDGES, "A1", "Y"), ["A2", "B1", "B2"]) is None


def test_report_edges_of_three_state_arcs():
    sets = nldm_sta.parse_edges(EINVP_EDGES, "TE", "Z")
    en, dis = einvp_arcs()
    for a in (en, dis):
        for n in range(2):
            assert nldm_sta.edge_problem(a, nldm.Inst(0, 0, n, a.parts[n].edges[0][0], 0.1, 0.01), sets, ["A"]) is None
    # an enable arc written as a disable arc: two disable sets, no enable set
    twice = EINVP_EDGES.replace("tristate enable\n  ^ -> Z1 0.21:0.21\n  ^ -> Z0 0.09:0.09",
                                "tristate disable\n  v -> 0Z 0.21:0.21\n  v -> 1Z 0.09:0.09")
    sets2 = nldm_sta.parse_edges(twice, "TE", "Z")
    assert "2 tristate disable arc sets" in nldm_sta.edge_problem(dis, nldm.Inst(0, 1, 0, "fall", 0.1, 0.01), sets2, ["A"])
    assert "0 tristate enable" in nldm_sta.edge_problem(en, nldm.Inst(0, 0, 0, "rise", 0.1, 0.01), sets2, ["A"])
    # the enable read with the other sense (falling TE)
    neg = EINVP_EDGES.replace("^ -> Z1", "v -> Z1").replace("^ -> Z0", "v -> Z0")
    assert "enabled arcs" in nldm_sta.edge_problem(en, nldm.Inst(0, 0, 0, "rise", 0.1, 0.01),
                                                   nldm_sta.parse_edges(neg, "TE", "Z"), ["A"])


def fixture(name: str) -> str:
    return (Path(__file__).parent / "fixtures" / name).read_text()


def test_report_dcalc_gives_the_arc_of_the_enabled_set():
    """report_dcalc of OpenSTA 3.1.0 (tests/fixtures/README.md): the same arc sets as report_edges, in the
    same order; the figures taken are the enabled `when` arc's, not the disabled one's."""
    edges = nldm_sta.parse_edges(XOR_EDGES, "A", "X")
    dcalc = nldm_sta.parse_dcalc(fixture("opensta_dcalc_xor2_1_hd.txt"), "A", "X")
    nldm_sta.paired(edges, dcalc)
    assert [d.arcs for d in dcalc] == [(("^", "v", 0.117931, 0.098678), ("v", "^", 0.285139, 0.277212)),
                                       (("^", "^", 0.265773, 0.260676), ("v", "v", 0.217223, 0.069778))]
    # with B=0 report_checks printed 0.277212 at X for a rising A (the rise slew of the disabled `when B`
    # arc, v -> ^); the enabled arc's own is 0.260676
    k = nldm.Inst(0, 0, 0, "rise", 0.1, 0.01)
    good = comb_arc("A", "X", "!B", {"B": 0}, (("rise", "rise"), ("fall", "fall")))
    assert nldm_sta.own_figures(good, k, edges, dcalc) == {"rise": (0.265773, 0.260676)}
    k_fall = nldm.Inst(1, 0, 0, "fall", 0.1, 0.01)
    assert nldm_sta.own_figures(good, k_fall, edges, dcalc) == {"fall": (0.217223, 0.069778)}
    with pytest.raises(RunFailed):
        nldm_sta.paired(edges[::-1], dcalc)
    # three-state: each disable arc (0Z, 1Z) has its Slew from its transition table, which the gate takes;
    # report_checks printed 0.143532 at Z for this point (the enable arc's Z1 slew)
    sets = nldm_sta.parse_edges(EINVP_EDGES, "TE", "Z")
    dc = nldm_sta.parse_dcalc(fixture("opensta_dcalc_einvp_1_hd_disable_transitions.txt"), "TE", "Z")
    nldm_sta.paired(sets, dc)
    en, dis = einvp_arcs()
    assert nldm_sta.own_figures(dis, nldm.Inst(0, 1, 0, "fall", 0.161245155, DISABLE_LOAD), sets, dc) == \
        {"fall": (0.011846, 0.073953)}
    assert nldm_sta.own_figures(dis, nldm.Inst(0, 1, 1, "fall", 0.161245155, DISABLE_LOAD), sets, dc) == \
        {"fall": (0.167663, 0.044103)}
    assert nldm_sta.own_figures(en, nldm.Inst(0, 0, 0, "rise", 0.161245155, DISABLE_LOAD), sets, dc) == \
        {"rise": (0.193949, 0.143532)}
    # a library whose disable arcs have no transition tables: report_dcalc prints no Slew for them, and the
    # gate takes no figure for the arc
    old = nldm_sta.parse_dcalc(fixture("opensta_dcalc_einvp_1_hd.txt"), "TE", "Z")
    nldm_sta.paired(sets, old)
    with pytest.raises(RunFailed, match="no Slew"):
        nldm_sta.own_figures(dis, nldm.Inst(0, 1, 0, "fall", 0.1, 0.01), sets, old)
    assert nldm_sta.own_figures(en, nldm.Inst(0, 0, 1, "rise", 0.1, 0.01), sets, old) == {"rise": (0.100732, 0.086668)}


@pytest.mark.parametrize("change", (("Delay = 0.117931", "Delay = 0.1179x1"), ("Delay = 0.117931\n", ""),
                                    ("Slew = 0.098678\n", "Slew = 0.098678\nSlew = 0.1\n"),
                                    ("Arc type: combinational\n", ""), ("A ^ -> X v", "B ^ -> X v"),
                                    ("PVT scale factor", "Annotated value")))
def test_garbled_report_dcalc_fails(change):
    text = fixture("opensta_dcalc_xor2_1_hd.txt")
    assert change[0] in text
    with pytest.raises(RunFailed):
        nldm_sta.parse_dcalc(text.replace(change[0], change[1], 1), "A", "X", "c0")
    with pytest.raises(RunFailed):
        nldm_sta.parse_dcalc("", "A", "X", "c0")


@pytest.mark.parametrize("text", ("", "A -> X combinational\n  Mode: m 1\n", "  ^ -> ^ 0.08:0.08\n",
                                  XOR_EDGES.replace("^ -> ^ 0.08:0.08", "^ -> ^"), XOR_EDGES.replace("A -> X", "B -> X", 1),
                                  XOR_EDGES + "Error: something\n"))
def test_garbled_report_edges_fail(text):
    with pytest.raises(RunFailed):
        nldm_sta.parse_edges(text, "A", "X", "e0")


def test_sta_queries_of_three_state_arcs():
    """A three-state path ends with the table's output edge; every instance has its report_edges query."""
    arcs = einvp_arcs()
    insts = [nldm.Inst(0, 0, 1, "rise", 0.1, 0.01), nldm.Inst(1, 1, 0, "fall", 0.1, DISABLE_LOAD)]
    _, drive, cases, loads, queries, where = nldm.sta_netlist("sky130_fd_sc_hd", arcs, insts, common.gate_limits())
    assert queries == [("n0_rise", "max", "rise", "in_0", "out_0", "fall"), ("e0", "edges", "-", "u_0/TE", "u_0/Z", "-"),
                       ("c0", "dcalc", "-", "u_0/TE", "u_0/Z", "-"), ("n1_fall", "max", "fall", "in_1", "out_1", "rise"),
                       ("e1", "edges", "-", "u_1/TE", "u_1/Z", "-"), ("c1", "dcalc", "-", "u_1/TE", "u_1/Z", "-")]
    assert cases == [("t_0_A", 1), ("t_1_A", 1)] and loads == [("out_0", 0.01), ("out_1", DISABLE_LOAD)]


# ---------------------------------------------------------------- on a library of every listed cell
def full_lib(full_libraries, lib: str) -> Path:
    """The library of every cell of config/cells.txt written from the build's results (tests/full_library.py);
    it holds einvp_1 whether or not the main job left it out of its written library."""
    return full_libraries[(lib, common.corner_of(None).name)]


def mislabel_enable(text: str, cell: str) -> str:
    """The library text with the enable arc of cell written under timing_type three_state_disable."""
    head, rest = text.split(f'cell ("{cell}")', 1)
    body, tail = rest.split("\ncell (", 1) if "\ncell (" in rest else (rest, None)
    assert body.count('timing_type : "three_state_enable";') == 1
    body = body.replace('timing_type : "three_state_enable";', 'timing_type : "three_state_disable";')
    return head + f'cell ("{cell}")' + body + ("" if tail is None else "\ncell (" + tail)


def test_enable_arc_written_as_disable_arc_fails(tmp_path, full_libraries):
    """Issue 7's planted fault, on the library of every listed cell written from the build's results
    (tests/full_library.py): einvp_1's enable arc under three_state_disable fails on that arc, by
    the arcs the function gives, by its tables' shape and by the arcs OpenSTA times. (Not by value on
    this library: OpenSTA times the mislabelled tables from a rising TE, the sense written with them,
    and the gate's disable points are on the falling TE of the function, where OpenSTA's path takes
    the written disable arc; the verdict-level test above shows a value failure where OpenSTA reads
    the mislabelled tables at the gate's points.)"""
    lib = "sky130_fd_sc_hdll"
    bad = tmp_path / "enable_as_disable.lib"
    bad.write_text(mislabel_enable(full_lib(full_libraries, lib).read_text(), f"{lib}__einvp_1"))
    res = nldm.run(libraries=[lib], liberty={lib: bad}, workdir=tmp_path / "w", cells=["einvp_1"])
    print(nldm.report(res))
    fails = res.verdict.failures
    assert not res.verdict.passed
    assert any("einvp_1 TE->Z: no three_state_enable arc written" in f for f in fails)
    assert any("three_state_disable (timing group 1) cell_rise: indexed by load too" in f for f in fails)
    assert any("three_state_disable (timing group 1) rise_transition" in f for f in fails)
    # OpenSTA reads the enable tables as a disable arc on a rising TE (their written positive_unate): two
    # disable arc sets, the written one's arcs from a rising TE
    assert any("three_state_disable (timing group 1) state A=1" in f and "2 tristate disable arc sets" in f
               and "^ -> 0Z, ^ -> 1Z" in f for f in fails)
    # the A->Z arc of the same cell is judged and passes
    assert [c.ok(res.verdict.limits) for c in res.verdict.compared if c.pin == "A"] == [True] * 16


def drop_disable_transitions(text: str, cell: str) -> str:
    """The library text with the rise_transition and fall_transition tables of cell's disable arc removed."""
    head, rest = text.split(f'cell ("{cell}")', 1)
    at = rest.index('timing_type : "three_state_disable";')
    body = rest[at:]
    for t in ("rise_transition", "fall_transition"):
        body, n = re.subn(r"\n\s*" + t + r' \("[^"]*"\) \{[^}]*\}', "", body, count=1)
        assert n == 1, t
    return head + f'cell ("{cell}")' + rest[:at] + body


def test_written_disable_arc_without_transitions_fails_its_shape_check(tmp_path, full_libraries):
    """The hdll library of every listed cell written from the build's results (tests/full_library.py)
    with einvp_1's disable transitions removed: the plan still plans the disable delays, and the shape
    check names the two missing tables."""
    lib = "sky130_fd_sc_hdll"
    bad = tmp_path / "no_disable_transitions.lib"
    bad.write_text(drop_disable_transitions(full_lib(full_libraries, lib).read_text(), f"{lib}__einvp_1"))
    wl = written.read_written(bad, [f"{lib}__einvp_1"])
    arcs, planned, tables, fails = nldm_plan.plan(lib, wl, RULE, DISABLE_LOAD)
    assert not fails
    assert {p.table for p in planned if p.timing_type == DISABLE} == {"cell_rise", "cell_fall"}
    shape, _ = nv.shape_failures(tables)
    assert [f.split(": ")[0] for f in shape] == [f"{lib} einvp_1 TE->Z three_state_disable (timing group 2) {t}"
                                                 for t in ("rise_transition", "fall_transition")]
