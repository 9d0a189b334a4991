"""Gate of the specification, section 7.5, for NLDM tables (kipin/gates/nldm.py, nldm_verdict.py).

The verdict is tested on planted figures just past its limit on each side (relative and absolute
term), one point failing while the others pass; the choice of points off the grid in both axes and in
the last interval; the runner's parsers on made-up and garbled tool output; the integration tests run
the gate on Kipin's written libraries under the build folder (they fail with a clear message when
those are missing).
"""
from __future__ import annotations

import dataclasses
import json
from pathlib import Path

import pytest

from kipin import paths, states
from kipin.errors import KipinError, RunFailed
from kipin.gates import record
from kipin.gates import common, nldm, spice_ref, sta_run, written
from kipin.gates import nldm_verdict as nv
from kipin.gates.nldm_plan import Part

from nldm_fakes import (ARCS, BOTH_FALL, COMB, I1, I2, LIBS, LIM, RULE, base, figure_key, judge, move,  # noqa: F401
                        one)

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ---------------------------------------------------------------- the verdict
def test_base_passes():
    v = judge(*base())
    assert v.passed, v.failures
    assert len(v.compared) == len(LIBS) * len(ARCS) * len(TABLES) * len(RULE)


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", (1, -1))
def test_relative_limit_each_side_one_point(table, side):
    planned, tables, spice, sta = base()
    p = one(planned, table=table)
    ref = [f for f in spice if f.point() == p.point()][0]
    ref_ns = getattr(ref, figure_key(table))
    assert LIM["delay_rel"] * ref_ns > LIM["delay_abs_ps"] * 1e-3      # the relative term decides here
    past = move(sta, p, **{figure_key(table): ref_ns * (1 + side * LIM["delay_rel"] * 1.001)})
    v = judge(planned, tables, spice, past)
    assert not v.passed and len(v.failures) == 1, v.failures
    assert p.table in v.failures[0] and f"{p.slew_ns:g} ns" in v.failures[0]
    inside = move(sta, p, **{figure_key(table): ref_ns * (1 + side * LIM["delay_rel"] * 0.999)})
    assert judge(planned, tables, spice, inside).passed


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", (1, -1))
def test_absolute_limit_each_side_one_point(table, side):
    planned, tables, spice, sta = base()
    p = one(planned, lib="libA", cell="inv", pin="A", table=table, where=("first", "last"))
    small = 0.02       # ns: 5 % of it is 1 ps, below the 2 ps of the absolute term
    spice = move(spice, p, **{figure_key(table): small})
    abs_ns = LIM["delay_abs_ps"] * 1e-3
    v = judge(planned, tables, spice, move(sta, p, **{figure_key(table): small + side * abs_ns * 1.001}))
    assert not v.passed and len(v.failures) == 1, v.failures
    assert judge(planned, tables, spice, move(sta, p, **{figure_key(table): small + side * abs_ns * 0.999})).passed


def test_wrong_output_edge_fails():
    planned, tables, spice, sta = base()
    p = one(planned, table="cell_fall")
    v = judge(planned, tables, spice, move(sta, p, out_edge=common.OPPOSITE[p.out_edge]))
    assert not v.passed
    assert any("output edge" in f for f in v.failures)
    wrong = [c for c in v.compared if c.wrong_edge]
    assert wrong and not any(c.ok(LIM) for c in wrong)


def test_swapped_tables_fail():
    """cell_rise and cell_fall of one arc under each other's names: OpenSTA's delays are the other edge's."""
    planned, tables, spice, sta = base()
    swapped = [dataclasses.replace(f, delay_ns=f.delay_ns * (1.3 if f.edge == "rise" else 0.7))
               if (f.library, f.cell, f.pin) == ("libA", "inv", "A") else f for f in sta]
    v = judge(planned, tables, spice, swapped)
    assert not v.passed and all("libA inv A" in f for f in v.failures)


def test_negative_delay_is_a_figure_a_negative_transition_is_not():
    """A slow input can put the output's threshold crossing before the input's: a negative delay."""
    planned, tables, spice, sta = base()
    p = one(planned, table="cell_rise", where=("last", "first"))
    v = judge(planned, tables, move(spice, p, delay_ns=-0.0135), move(sta, p, delay_ns=-0.0135 - 0.00199))
    assert v.passed, v.failures
    v = judge(planned, tables, move(spice, p, delay_ns=-0.0135), move(sta, p, delay_ns=-0.0135 + 0.00201))
    assert not v.passed
    q = one(planned, table="rise_transition", where=("last", "first"))
    v = judge(planned, tables, move(spice, q, transition_ns=0.0), move(sta, q, transition_ns=0.0))
    assert not v.passed and any("undecided" in f for f in v.failures)


def test_missing_figures_fail():
    planned, tables, spice, sta = base()
    p = one(planned)
    for sp, st, what in ((spice, [f for f in sta if f.point() != p.point()], "OpenSTA"),
                         ([f for f in spice if f.point() != p.point()], sta, "ngspice")):
        v = judge(planned, tables, sp, st)
        assert not v.passed and any(f"no {what} figure" in f for f in v.failures)
    v = judge([], {}, [], [])
    assert not v.passed
    # a table of the written library with no planned point
    v = judge([q for q in planned if q.arc_table() != p.arc_table()], tables, spice, sta)
    assert not v.passed and any("no point planned" in f for f in v.failures)
    # a planned point whose table's index is unknown
    v = judge(planned, {k: x for k, x in tables.items() if k != p.arc_table()}, spice, sta)
    assert not v.passed and any("index is not known" in f for f in v.failures)
    # a problem of the runs fails the gate
    assert not judge(planned, tables, spice, sta, ["undecided libA inv: the reference run failed"]).passed


def test_doubled_figures_fail():
    planned, tables, spice, sta = base()
    assert not judge(planned, tables, spice + spice[:1], sta).passed
    assert not judge(planned, tables, spice, sta + sta[-1:]).passed
    assert not judge(planned + planned[:1], tables, spice, sta).passed


def relocate(planned, spice, sta, p, axis, x):
    """The point of p (every table compared there, both sides' figures) moved to x on one axis."""
    rep = {"in_slew_ns" if axis == "slew_ns" else "out_load_pF": x}
    return ([dataclasses.replace(q, **{axis: x}) if q.point() == p.point() else q for q in planned],
            [dataclasses.replace(f, **{axis: x}) if f.point() == p.point() else f for f in spice],
            [dataclasses.replace(f, **{axis: x}, **rep) if f.point() == p.point() else f for f in sta])


@pytest.mark.parametrize("axis", ("slew_ns", "load_pF"))
def test_point_on_the_grid_or_outside_is_undecided(axis):
    planned, tables, spice, sta = base()
    p = one(planned, where=("mid", "mid"))
    index = I1 if axis == "slew_ns" else I2
    for x in (index[2] * 1.009, index[2] * 0.991, index[-1] * 1.1, index[0] * 0.5):
        pl, sp, st = relocate(planned, spice, sta, p, axis, x)
        v = judge(pl, tables, sp, st)
        assert not v.passed and all("undecided" in f for f in v.failures), (axis, x, v.failures)
    # just outside the clearance, on each side, it is a point
    for x in (index[2] * 1.011, index[2] * 0.989):
        pl, sp, st = relocate(planned, spice, sta, p, axis, x)
        v = judge(pl, tables, sp, st)
        assert v.passed, v.failures


def test_table_without_a_point_in_its_last_interval_fails():
    planned, tables, spice, sta = base()
    p = one(planned, where=("last", "last"))
    kept = [q for q in planned if q is not p]
    v = judge(kept, tables, spice, sta)
    assert not v.passed and any("last interval" in f for f in v.failures)


def test_reported_input_transition_or_load_not_the_points_fails():
    planned, tables, spice, sta = base()
    p = one(planned)
    for change in ({"in_slew_ns": p.slew_ns * 1.0021}, {"out_load_pF": p.load_pF * 0.9979}):
        v = judge(planned, tables, spice, move(sta, p, **change))
        assert not v.passed and any("not the point's" in f for f in v.failures)
    assert judge(planned, tables, spice, move(sta, p, in_slew_ns=p.slew_ns * 1.0019)).passed


def test_worst_in_both_orders():
    planned, tables, spice, sta = base()
    a, b = one(planned, table="cell_rise", where=("mid", "mid")), one(planned, table="cell_rise", where=("last", "last"))
    ra = [f for f in spice if f.point() == a.point()][0].delay_ns
    rb = [f for f in spice if f.point() == b.point()][0].delay_ns
    sta = move(move(sta, a, delay_ns=ra * 1.02), b, delay_ns=rb * 1.04)
    for sp, st in ((spice, sta), (spice[::-1], sta[::-1])):
        for pl in (planned, planned[::-1]):
            v = judge(pl, tables, sp, st)
            assert v.passed
            w = v.worst("libB", "cell_rise")
            assert (w.slew_ns, w.load_pF) == (b.slew_ns, b.load_pF)
            assert v.worst("libB", "cell_fall").error_ns == 0


# ---------------------------------------------------------------- the points
# a table whose corners all differ, its index uneven
T1 = (0.01, 0.03, 0.08, 0.2, 0.5, 1.0, 1.5)
T2 = (0.0005, 0.0009, 0.0016, 0.0028, 0.005, 0.009, 0.016, 0.028, 0.05, 0.09, 0.16)


def test_points_off_the_grid_in_both_axes_and_in_the_last_interval():
    pts = nv.table_points(T1, T2, RULE)
    assert len(pts) == 4
    for s, c in pts:
        assert nv.off_grid(s, T1, 0.01) is None and nv.off_grid(c, T2, 0.01) is None
        assert s not in T1 and c not in T2
    mid, last, mixed1, mixed2 = pts
    assert T1[3] < mid[0] < T1[4] and T2[5] < mid[1] < T2[6]           # interior intervals
    assert mid[0] == pytest.approx((0.2 * 0.5) ** 0.5) and mid[1] == pytest.approx((0.009 * 0.016) ** 0.5)
    assert nv.in_last(last[0], T1) and nv.in_last(last[1], T2)
    assert T1[0] < mixed1[0] < T1[1] and nv.in_last(mixed1[1], T2)
    assert nv.in_last(mixed2[0], T1) and T2[0] < mixed2[1] < T2[1]
    # the transposed index gives the transposed points
    assert [(c, s) for s, c in nv.table_points(T2, T1, [[b, a] for a, b in RULE])] == pts


def test_point_rule_errors():
    with pytest.raises(KipinError):
        nv.table_points((0.1,), T2, RULE)
    with pytest.raises(KipinError):
        nv.table_points(T1, T2, [["middle", "last"]])
    assert nv.interval(3, "mid") == 1 and nv.interval(4, "mid") == 1 and nv.interval(7, "mid") == 3


def test_plan_of_a_written_library(tmp_path):
    """Every arc of the library merged from the recorded sample fragments: four tables, each at its
    points, the edges from the function."""
    from kipin.liberty import writer

    lib = "sky130_fd_sc_hd"
    p = writer.merge(lib, "tt_025C_1v80", fragments=paths.REPO / "samples", out=tmp_path / f"{lib}.lib",
                     command="pytest")
    wl = written.read_written(p, written.cell_names(p))
    arcs, planned, tables, problems = nldm.plan(lib, wl, RULE, 0.005)
    assert arcs and len(tables) == 4 * len(arcs) and not problems
    fails, bad = nv._index_failures(planned, tables, 0.01, set())
    assert not fails and not bad and not nv.shape_failures(tables)[0]
    from kipin import states

    for a in arcs:
        # the output edge of a rising pin, from the written function at the part's side-input levels
        fn = wl.cells[a.full].one("pin", a.output).attrs["function"].strip('"')
        levels = a.parts[0].state.levels()
        lo, hi = (states.evaluate(fn, {**levels, a.pin: x}) for x in (0, 1))
        assert lo != hi, (a.cell, a.pin, levels)
        want = "rise" if hi > lo else "fall"
        assert dict(a.parts[0].edges)["rise"] == want
        mine = [q for q in planned if (q.cell, q.pin) == (a.cell, a.pin)]
        assert {q.table for q in mine if q.edge == "rise"} == ({"cell_fall", "fall_transition"} if want == "fall"
                                                              else {"cell_rise", "rise_transition"})
    nand = [a for a in arcs if a.cell == "nand2_1"]
    assert {(a.pin, a.parts[0].state.label()) for a in nand} == {("A", "B=1"), ("B", "A=1")}
    insts = nldm.instances(arcs, planned)
    # one instance per arc (its `when` group), state, input edge and point
    assert len(insts) == len({(q.cell, q.pin, q.group, q.state, q.edge, q.slew_ns, q.load_pF) for q in planned})
    # the tables these points are read on have corners that all differ
    from kipin.liberty import parse as lp
    for full, cell in wl.cells.items():
        for t in cell.one("pin", "Y" if "buf" not in full else "X").find("timing"):
            for kind in TABLES:
                rows = [lp.numbers(r) for r in t.one(kind).complex["values"][0]]
                assert len({rows[0][0], rows[0][-1], rows[-1][0], rows[-1][-1]}) == 4, (full, kind)


def test_arc_state_from_when():
    st = nldm.arc_state(["A", "B", "C"], "Y", "(A&B)|C", "A", None)
    assert st.levels() == {"B": 1, "C": 0}
    with pytest.raises(KipinError):
        nldm.arc_state(["A", "B", "C"], "Y", "(A&B)|C", "A", "C")     # C=1 holds Y: no state switches
    st = nldm.arc_state(["A", "B"], "Y", "A^B", "A", "B")
    assert st.levels() == {"B": 1} and nldm.output_edge("A^B", st.levels(), "A", "rise") == "fall"


# ---------------------------------------------------------------- ngspice: deck and output
def inv_arc(lib="libA", cell="inv", full="x_inv"):
    return nldm.Arc(lib, cell, full, "A", "Y", COMB, 0, None, [Part(states.State("A", (), True), BOTH_FALL)], {})


INV_INSTS = [nldm.Inst(0, 0, 0, "rise", 0.1, 0.01), nldm.Inst(1, 0, 0, "fall", 0.1, 0.01)]
# (instance, input edge, delay, transition, output level before, output level after) of an inverter
INV_FIGS = ((0, "rise", 30e-12, 45e-12, 1.8, 0.0), (1, "fall", 40e-12, 60e-12, 0.0, 1.8))


def names_for():
    names = {}
    for i, e, _, _, pre, end in INV_FIGS:
        for step in (1, 2):
            names[f"d{step}_{i}_{e[0]}"] = ("delay", step, i, e)
            names[f"t{step}_{i}_{e[0]}"] = ("transition", step, i, e)
            names[f"s{step}_{i}_pre"] = ("settle", step, i, "output Y pre", pre)
            names[f"s{step}_{i}_end"] = ("settle", step, i, "output Y end", end)
    return names


def values_for():
    v = {}
    for i, e, d, t, pre, end in INV_FIGS:
        for step in (1, 2):
            v.update({f"d{step}_{i}_{e[0]}": d, f"t{step}_{i}_{e[0]}": t, f"s{step}_{i}_pre": abs(pre - 0.001),
                      f"s{step}_{i}_end": abs(end - 0.001)})
    return v


def test_spice_figures():
    arcs, insts = [inv_arc()], INV_INSTS
    figs, probs = nldm.spice_figures(arcs, insts, names_for(), values_for(), 0.005, 0.01, 1.8, 0.75)
    assert not probs and len(figs) == 2
    r = [f for f in figs if f.edge == "rise"][0]
    assert r.delay_ns == pytest.approx(0.030) and r.transition_ns == pytest.approx(0.045 / 0.75)
    figs, probs = nldm.spice_figures(arcs, insts, names_for(), {**values_for(), "d1_0_r": -13.55e-12,
                                                                "d2_0_r": -13.56e-12}, 0.005, 0.01, 1.8, 0.75)
    assert not probs and [f.delay_ns for f in figs if f.edge == "rise"] == [pytest.approx(-0.01356)]
    # not converged, missing, not settled, not positive: each point absent with its reason
    for change, edges, word in (({"d1_0_r": 30.2e-12}, {"fall"}, "halved"), ({"t2_1_f": None}, {"rise"}, "gave no"),
                                ({"s2_0_pre": 1.78}, {"fall"}, "not within"), ({"s1_1_end": 1.78}, {"rise"}, "not within"),
                                ({"t1_1_f": -1e-12, "t2_1_f": -1e-12}, {"rise"}, "not positive")):
        vals = {k: x for k, x in {**values_for(), **change}.items() if x is not None}
        figs, probs = nldm.spice_figures(arcs, insts, names_for(), vals, 0.005, 0.01, 1.8, 0.75)
        assert {f.edge for f in figs} == edges and any(word in p for p in probs), (change, probs)


def test_ngspice_output_parsing():
    out = "".join(f"KIPIN-MEAS {k} {x:.6E}\n" for k, x in values_for().items()) + "KIPIN-DONE\n"
    vals = spice_ref.parse_ngspice(0, out, "")
    figs, probs = nldm.spice_figures([inv_arc()], INV_INSTS, names_for(), vals, 0.005, 0.01, 1.8, 0.75)
    assert not probs and len(figs) == 2
    for bad in (out.replace("KIPIN-MEAS t2_0_r 4.500000E-11", "KIPIN-MEAS t2_0_r"), out.replace("KIPIN-DONE", ""),
                out + "KIPIN-MEAS d1_0_r 1e-11\n", "Error: measure t2_0_r : out of interval\n" + out):
        with pytest.raises(RunFailed):
            spice_ref.parse_ngspice(0, bad, "")


def test_meas_transition_text():
    assert spice_ref.meas_transition("t", "o", 0.36, 1.44, "rise") == \
        "meas tran t trig v(o) val=0.36 rise=1 targ v(o) val=1.44 rise=1"
    assert spice_ref.meas_transition("t", "o", 0.36, 1.44, "fall") == \
        "meas tran t trig v(o) val=1.44 fall=1 targ v(o) val=0.36 fall=1"


def test_spice_deck_text():
    """The deck of hdll inv_2 (the gate's own CDL reader) at two points: ramps, loads and measures."""
    lib = "sky130_fd_sc_hdll"
    cor = common.corner_of(None)
    th = common.thresholds(lib, cor.name)
    a = inv_arc(lib, "inv_2", "sky130_fd_sc_hdll__inv_2")
    insts = [nldm.Inst(0, 0, 0, "rise", 0.0173205081, 0.24), nldm.Inst(1, 0, 0, "fall", 1.22474487, 0.00134164079)]
    conf = nldm.settings()
    deck, names, derate = nldm.spice_deck(lib, cor, "inv_2", [a], insts, conf, common.gate_limits(),
                                          conf["disable_current_fraction"], 2.0)
    assert derate == th["slew_derate_from_library"]
    assert ".subckt sky130_fd_sc_hdll__inv_2" in deck.lower()
    assert "C0_y o0_y 0 2.4e-13" in deck and "C1_y o1_y 0 1.34164079e-15" in deck
    vdd = cor.voltage
    lo, hi = common.num(vdd * th["slew_lower_threshold_pct_fall"] / 100), common.num(vdd * th["slew_upper_threshold_pct_fall"] / 100)
    assert f"meas tran t2_0_r trig v(o0_y) val={hi} fall=1 targ v(o0_y) val={lo} fall=1" in deck
    # each instance makes one edge from the level before it: the falling one starts at vdd and ends at 0
    ramp = common.full_ramp_ns(th, 1.22474487, "fall")
    vin1 = next(ln for ln in deck.splitlines() if ln.startswith("Vin1 "))
    assert vin1.startswith(f"Vin1 in1 0 PWL(0 {common.num(vdd)} 2e-10 {common.num(vdd)} ")
    assert f"{common.num((0.2 + ramp) * 1e-9)} 0 " in vin1 and vin1.endswith(f"{common.num(12.2e-9)} 0)")
    assert "tran 2e-12 1.2195e-08 0 2e-12" in deck                               # stop_before_ns before 12.2 ns
    assert sum(1 for k in names if k.startswith(("d", "t"))) == 2 * 2 * 2
    assert names["s1_1_pre"][4] == 0.0 and names["s1_1_end"][4] == vdd           # the inverter's output rises
    assert len([ln for ln in deck.splitlines() if ln.startswith("tran ")]) == 2 and "KIPIN-DONE" in deck


# ---------------------------------------------------------------- OpenSTA: report and ports
REPORT = """Startpoint: in_0 (input port clocked by kipin_vclk)
Endpoint: out_0 (output port clocked by kipin_vclk)
Path Group: kipin_vclk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock kipin_vclk (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000 ^ input external delay
   0.001704    0.316228    0.000000    0.000000 ^ in_0 (in)
               0.316228    0.000000    0.000000 ^ u_0/A (sky130_fd_sc_hdll__buf_1)
   0.012000    0.213739    0.190849    0.190849 ^ u_0/X (sky130_fd_sc_hdll__buf_1)
               0.213739    0.000000    0.190849 ^ out_0 (out)
                                       0.190849   data arrival time

               0.000000  100.000000  100.000000   clock kipin_vclk (rise edge)
                                     100.000000   data required time
---------------------------------------------------------------------------------------
                                      99.809143   slack (MET)
"""


def test_sta_figures_from_a_report():
    a = nldm.Arc("libA", "buf_1", "sky130_fd_sc_hdll__buf_1", "A", "X", COMB, 0, None,
                 [Part(states.State("A", (), True), (("rise", "rise"), ("fall", "fall")))], {})
    k = nldm.Inst(0, 0, 0, "rise", 0.316227766, 0.012)
    where = {"n0_rise": (k, "rise")}
    edges = "A -> X combinational\n  ^ -> ^ 0.190849:0.190849\n  v -> v 0.22:0.22\n"
    dcalc = ("Library: l\nCell: c\nArc sense: positive_unate\nArc type: combinational\nA ^ -> X ^\n"
             "Table value = 0.190849\nDelay = 0.190849\n\nSlew = 0.210100\n.......\n\nA v -> X v\nDelay = 0.22\n"
             "Slew = 0.1\n.......\n")
    reps = {"e0": edges, "c0": dcalc}
    figs, probs = nldm.sta_figures([a], [k], sta_run.StaRun({"n0_rise": REPORT, **reps}, ""), where)
    assert not probs and len(figs) == 1
    f = figs[0]
    # the transition is the arc's own (report_dcalc), not the slew the path prints at the pin
    assert (f.delay_ns, f.transition_ns, f.out_edge, f.in_slew_ns, f.out_load_pF) == (0.190849, 0.2101, "rise",
                                                                                       0.316228, 0.012)
    for garble in (REPORT.replace("0.012000    0.213739", "0.012000    0.2137x9"),
                   "\n".join(ln for ln in REPORT.splitlines() if "u_0/X" not in ln),
                   "\n".join(ln for ln in REPORT.splitlines() if "u_0/A" not in ln),
                   REPORT.replace("^ in_0 (in)", "v in_0 (in)"),
                   REPORT.replace("Endpoint: out_0", "Endpoint: out_1")):
        with pytest.raises(RunFailed):
            nldm.sta_figure(a, k, "rise", garble, "n0_rise")
        figs, probs = nldm.sta_figures([a], [k], sta_run.StaRun({"n0_rise": garble, **reps}, ""), where)
        assert not figs and len(probs) == 1 and probs[0].startswith("undecided")
    # a query OpenSTA found no path for, or gave no report of: that point is undecided
    for run_ in (sta_run.StaRun(reps, "", {"n0_rise": "OpenSTA query n0_rise: No paths found."}),
                 sta_run.StaRun(reps, "")):
        figs, probs = nldm.sta_figures([a], [k], run_, where)
        assert not figs and len(probs) == 1 and "undecided" in probs[0]
    # no report of the arcs OpenSTA times: undecided, the path's figures kept
    for tag in reps:
        figs, probs = nldm.sta_figures([a], [k], sta_run.StaRun({"n0_rise": REPORT, **{t: x for t, x in reps.items()
                                                                                     if t != tag}}, ""), where)
        assert len(figs) == 1 and len(probs) == 1 and f"no OpenSTA report {tag}" in probs[0]
    # the path's delay not its arc's: undecided
    figs, probs = nldm.sta_figures([a], [k], sta_run.StaRun({"n0_rise": REPORT, "e0": edges,
                                                            "c0": dcalc.replace("0.190849", "0.190855")}, ""), where)
    assert not figs and len(probs) == 1 and "not its arc's" in probs[0]


def test_lenient_sta_run_keeps_each_querys_failure():
    ok = f"KIPIN-QUERY n0_rise max rise in_0 out_0\n{REPORT}\nKIPIN-END n0_rise\n"
    bad = "KIPIN-QUERY n0_fall max fall in_0 out_0\nNo paths found.\nKIPIN-END n0_fall\n"
    tags = ["n0_rise", "n0_fall"]
    with pytest.raises(RunFailed):
        sta_run.parse_sta(0, "KIPIN-DONE\n", "", "", ok + bad, tags)
    run_ = sta_run.parse_sta(0, "KIPIN-DONE\n", "", "", ok + bad, tags, lenient=True)
    assert list(run_.reports) == ["n0_rise"] and "No paths found" in run_.errors["n0_fall"]
    for args in (dict(messages="Warning: x.lib line 3, unknown attribute\n", reports=ok + bad),   # reading: never lenient
                 dict(messages="", reports=ok),                                                      # a report missing
                 dict(messages="", reports=ok + bad + bad)):                                         # given twice
        with pytest.raises(RunFailed):
            sta_run.parse_sta(0, "KIPIN-DONE\n", "", args["messages"], args["reports"], tags, lenient=True)


def test_drive_ports_with_their_own_transitions():
    assert sta_run.drive_rows(["a", ("b", 0.0173205081)]) == "a\nb 0.0173205081\n"
    for bad in (("b", 0), ("b", -1.0), ("b", "x")):
        with pytest.raises(RunFailed):
            sta_run.drive_rows([bad])


# ---------------------------------------------------------------- could not run
def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KipinError, match="not on PATH"):
        nldm.run(workdir=tmp_path / "w")
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))
    assert nldm.main([]) == 1
    r = json.loads((tmp_path / "build" / "gates" / "nldm.json").read_text())
    assert r["ok"] is False and r["figure"].startswith("the gate could not run") and "not on PATH" in r["figure"]


def test_missing_written_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    with pytest.raises(KipinError, match="missing"):
        nldm.run(workdir=tmp_path / "w")
    assert nldm.main(["--library", "sky130_fd_sc_hd"]) == 1
    assert json.loads((tmp_path / "gates" / "nldm.json").read_text())["ok"] is False


def test_missing_settings_fail(monkeypatch):
    from kipin import inputs
    real = inputs.settings()
    monkeypatch.setattr(inputs, "settings", lambda path=None: {k: v for k, v in real.items() if k != "nldm_gate"})
    with pytest.raises(KipinError, match="nldm_gate"):
        nldm.settings()
    monkeypatch.setattr(inputs, "settings", lambda path=None: {**real, "nldm_gate": {**real["nldm_gate"], "points": [["mid"]]}})
    with pytest.raises(KipinError, match="pairs"):
        nldm.settings()


# ---------------------------------------------------------------- on Kipin's written libraries
def written_lib(lib: str) -> Path:
    try:
        return written.written_liberty(lib, common.corner_of(None).name)
    except KipinError as exc:
        pytest.fail(f"the gate of section 7.5 needs Kipin's written libraries under {paths.build_dir()}: {exc}")


def test_written_liberty_garbled_or_cut_fails(tmp_path):
    lib = "sky130_fd_sc_hdll"
    text = written_lib(lib).read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(KipinError):
        nldm.run(liberty={lib: cut}, libraries=[lib], workdir=tmp_path / "w")
    empty = tmp_path / "empty.lib"
    empty.write_text(text.split("cell (")[0])
    with pytest.raises(KipinError, match="no cell"):
        nldm.run(liberty={lib: empty}, libraries=[lib], workdir=tmp_path / "w")
    noindex = tmp_path / "noindex.lib"
    head, cells = text.split("cell (", 1)
    noindex.write_text(head.replace("lu_table_template", "lu_table_templat") + "cell (" + cells.replace("index_2 (", "index_9 (", 1))
    with pytest.raises(KipinError, match="no index_2"):
        nldm.run(liberty={lib: noindex}, libraries=[lib], workdir=tmp_path / "w")
    # OpenSTA refuses a garbled sense: the run fails, never a pass
    wl = written.read_written(written_lib(lib), written.cell_names(written_lib(lib)))
    arcs, planned, _, _ = nldm.plan(lib, wl, nldm.settings()["points"], 0.005)
    insts = nldm.instances(arcs, planned)
    net, drive, cases, loads, queries, _ = nldm.sta_netlist(lib, arcs, insts, common.gate_limits())
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('timing_sense : "negative_unate";', 'timing_sense : "negative_unat";', 1))
    with pytest.raises(RunFailed, match="negative_unat"):
        sta_run.run_sta(tmp_path / "garbled", garbled, net, nldm.TOP, 0.1, drive, cases, loads, queries)
    # the gate keeps OpenSTA's messages (so that its figures are still compared) and fails on each
    run_ = sta_run.run_sta(tmp_path / "garbled_kept", garbled, net, nldm.TOP, 0.1, drive, cases, loads, queries,
                           lenient=True, keep_messages=True)
    fails = nldm.message_failures(lib, run_.messages)
    assert any("unknown timing_sense negative_unat" in f for f in fails)
    assert nldm.message_failures(lib, "") == []


@pytest.fixture(scope="module")
def gate_run(tmp_path_factory):
    for lib in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        written_lib(lib)
    return nldm.run(workdir=tmp_path_factory.mktemp("nldm"))


def test_runner_gives_every_planned_figure(gate_run):
    res = gate_run
    print(nldm.report(res))
    assert not [f for f in res.verdict.failures if "undecided" in f or "failed" in f]
    points = {p.point() for p in res.planned}
    assert {f.point() for f in res.spice} == points and {f.point() for f in res.sta} == points
    assert len(res.verdict.compared) == len(res.planned)
    for lib in res.libraries:
        for t in TABLES:
            assert res.verdict.worst(lib, t) is not None, (lib, t)


def test_runner_figures_fail_when_planted(gate_run):
    """The real figures with one OpenSTA figure moved just past the limit on each side must fail."""
    res = gate_run
    lim = res.verdict.limits
    for c in (res.verdict.compared[0], res.verdict.compared[-1]):
        key = figure_key(c.table)
        for sign in (1, -1):
            target = c.spice_ns + sign * c.allowed_ns(lim) * 1.001
            here = (c.library, c.cell, c.pin, c.output, c.timing_type, c.group, c.state, c.edge, c.slew_ns, c.load_pF)
            sta = [dataclasses.replace(f, **{key: target}) if f.point() == here else f for f in res.sta]
            v = nv.judge(res.planned, res.tables, res.spice, sta, lim)
            assert not v.passed and any(c.where() in f for f in v.failures)


def test_nldm_record_of_the_build_passes_and_matches_a_rerun(gate_run):
    """The gate itself (the specification, section 7.5, NLDM tables) runs once in the gate step of
    `make test` (python -m kipin.gates.nldm, record <build>/gates/nldm.json); its record must be of
    the current run and passing, and hold the figures this rerun (ngspice runs from the cache) gives."""
    print(nldm.report(gate_run))
    st = record.status("nldm")
    assert st.state == "ok", f"the 7.5 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    assert st.record["items"] == json.loads(json.dumps(nldm.record_items(gate_run)))
    assert gate_run.verdict.passed, nldm.report(gate_run)
