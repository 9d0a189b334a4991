"""Made-up plans and figures for the tests of the gate of section 7.5 for NLDM tables
(tests/test_nldm_gate.py, tests/test_nldm_gate_arcs.py): arcs of each timing type, their tables'
points, and ngspice and OpenSTA figures that agree at every point."""
from __future__ import annotations

import dataclasses

from kipin.gates import nldm_verdict as nv

LIBS = ("libA", "libB")
LIM = {"delay_rel": 0.05, "delay_abs_ps": 2.0, "index_clearance_rel": 0.01, "match_rel": 0.002}
RULE = [["mid", "mid"], ["last", "last"], ["first", "last"], ["last", "first"]]
I1 = (0.01, 0.03, 0.08, 0.2, 0.5)                      # input transition (ns)
I2 = (0.001, 0.002, 0.004, 0.008, 0.016, 0.032)        # load (pF)
DISABLE_LOAD = 0.005                                   # the load OpenSTA is given at a disable point
COMB = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
BOTH_FALL = (("rise", "fall"), ("fall", "rise"))       # (input edge, output edge) of an inverting arc
BOTH_RISE = (("rise", "rise"), ("fall", "fall"))
# (cell, pin, output, timing type, timing group, [(state, ((input edge, output edge), ...)), ...])
ARCS = (("inv", "A", "Y", COMB, 0, [("-", BOTH_FALL)]),
        ("nand", "A", "Y", COMB, 0, [("B=1", BOTH_FALL)]),
        ("nand", "B", "Y", COMB, 1, [("A=1", BOTH_FALL)]),
        ("buf", "A", "X", COMB, 0, [("-", BOTH_RISE)]))
# a cell with `when` arcs (xor2: A positive_unate with B=0, negative_unate with B=1) and a three-state cell
WHEN_ARCS = (("xor", "A", "X", COMB, 0, [("B=0", BOTH_RISE)]),
             ("xor", "A", "X", COMB, 1, [("B=1", BOTH_FALL)]))
TRI_ARCS = (("einvp", "A", "Z", COMB, 0, [("TE=1", BOTH_FALL)]),
            ("einvp", "TE", "Z", ENABLE, 1, [("A=0,Z=0", (("rise", "rise"),)), ("A=1,Z=1", (("rise", "fall"),))]),
            ("einvp", "TE", "Z", DISABLE, 2, [("A=1", (("fall", "rise"),)), ("A=0", (("fall", "fall"),))]))


def delay(slew, load):
    return 0.02 + 0.3 * slew + 5.0 * load


def transition(slew, load):
    return 0.01 + 0.1 * slew + 8.0 * load


def base(arcs=ARCS, libs=LIBS):
    """Figures of a passing gate: ngspice and OpenSTA agree at every point."""
    planned, tables, spice, sta = [], {}, [], []
    for lib in libs:
        for cell, pin, out, ttype, group, parts in arcs:
            names, load_axis = nv.TYPE_TABLES[ttype]
            pts = set()
            for t in names:
                tables[(lib, cell, pin, out, ttype, group, t)] = (I1, I2 if load_axis else ())
                state, edge = next((st, e) for st, edges in parts for e, oe in edges if oe == nv.TABLE_EDGE[t])
                for s, c in nv.table_points(I1, I2 if load_axis else (), RULE):
                    c = DISABLE_LOAD if c is None else c
                    planned.append(nv.Planned(lib, cell, pin, out, ttype, group, state, edge, nv.TABLE_EDGE[t], t, s, c))
                    pts.add((state, edge, s, c))
            oe_of = {(st, e): oe for st, edges in parts for e, oe in edges}
            for state, edge, s, c in sorted(pts):
                d, tr = delay(s, c), transition(s, c)
                spice.append(nv.SpiceFig(lib, cell, pin, out, ttype, group, state, edge, s, c, d, tr))
                sta.append(nv.StaFig(lib, cell, pin, out, ttype, group, state, edge, s, c, d,
                                     transition(s, c), oe_of[(state, edge)], s, c))
    return planned, tables, spice, sta


def judge(planned, tables, spice, sta, problems=()):
    return nv.judge(planned, tables, spice, sta, LIM, list(problems))


def one(planned, lib="libB", cell="nand", pin="B", table="rise_transition", where=("last", "last"), group=None):
    """The planned comparison of one table at the point of one rule entry."""
    found = [p for p in planned if (p.library, p.cell, p.pin, p.table) == (lib, cell, pin, table)
             and (group is None or p.group == group)]
    load_axis = nv.TYPE_TABLES[found[0].timing_type][1]
    s, c = nv.table_points(I1, I2 if load_axis else (), [list(where)])[0]
    found = [p for p in found if (p.slew_ns, p.load_pF) == (s, DISABLE_LOAD if c is None else c)]
    assert len(found) == 1
    return found[0]


def move(figs, p, **changes):
    """Every figure of the point of p changed."""
    return [dataclasses.replace(f, **changes) if f.point() == p.point() else f for f in figs]


def figure_key(table):
    return "delay_ns" if table.startswith("cell_") else "transition_ns"
