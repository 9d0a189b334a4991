"""The verdict of the gate of section 7.5 for NLDM tables over per-point figures, and the choice of
the points (kipin/gates/nldm.py runs both sides). Pure functions: no file, tool or setting is read here.

A point is one (library, cell, related pin, output, timing type, timing group, state, input edge,
input transition, output load); each table of an arc is compared at its own points: the delay tables
(cell_rise, cell_fall) with ngspice's delay, the transition tables with ngspice's transition, of the
table's output edge.

Each arc is judged against the behaviour its timing_type names (TYPE_TABLES): every arc has the four
tables; those of a combinational or three_state_enable arc are indexed by input transition and load,
those of a three_state_disable arc (cell_rise and rise_transition 0 -> Z, cell_fall and
fall_transition 1 -> Z) by input transition alone (Kipin's disable delay and transition have no
load: kipin/report/three_state.md). OpenSTA warns of a delay arc without transitions (message 1210),
so a disable arc without its transition tables fails too. A table that does not fit its arc's
timing_type, or one its timing_type names that the arc lacks, fails by name (shape_failures); the
values of a table are compared with the reference of the timing_type it is written under, so an arc
written under another timing_type fails by value too.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import KipinError
from .common import Verdict

TABLE_EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
WHERE = ("first", "mid", "last")
# the tables each timing_type has, and whether they have a load axis (index_2)
TYPE_TABLES = {
    "combinational": (("cell_rise", "cell_fall", "rise_transition", "fall_transition"), True),
    "three_state_enable": (("cell_rise", "cell_fall", "rise_transition", "fall_transition"), True),
    "three_state_disable": (("cell_rise", "cell_fall", "rise_transition", "fall_transition"), False),
}


def has_load_axis(timing_type: str) -> bool:
    if timing_type not in TYPE_TABLES:
        raise KipinError(f"timing_type {timing_type!r} is not built in gate 7.5 (built: {', '.join(TYPE_TABLES)})")
    return TYPE_TABLES[timing_type][1]


# ================================================================ the points
def interval(n_values: int, where: str) -> int:
    """Index of the interval named by where among the n_values - 1 intervals of an index."""
    if n_values < 2:
        raise KipinError(f"an index of {n_values} value(s) has no interval to put a point in")
    if where not in WHERE:
        raise KipinError(f"point rule names interval {where!r}, not one of {', '.join(WHERE)}")
    return {"first": 0, "mid": (n_values - 1) // 2, "last": n_values - 2}[where]


def mid_point(a: float, b: float) -> float:
    """Geometric mid-point of (a, b); the arithmetic one where a is not positive."""
    return math.sqrt(a * b) if a > 0 else (a + b) / 2


def table_points(index_1: tuple, index_2: tuple, rule: list) -> list[tuple[float, float | None]]:
    """(input transition, output load) of each rule entry [where in index_1, where in index_2],
    each rounded to 9 significant digits (the text every tool is given), without repeats. A table
    without index_2 (()) gets (input transition, None) from the index_1 part of each entry."""
    out = []
    for w1, w2 in rule:
        i = interval(len(index_1), w1)
        s = float(f"{mid_point(index_1[i], index_1[i + 1]):.9g}")
        if index_2:
            j = interval(len(index_2), w2)
            p = (s, float(f"{mid_point(index_2[j], index_2[j + 1]):.9g}"))
        else:
            p = (s, None)
        if p not in out:
            out.append(p)
    return out


def off_grid(x: float, index: tuple, clearance: float) -> str | None:
    """Why x is not a point between the index values (None when it is one)."""
    if not index[0] < x < index[-1]:
        return f"{x:.6g} lies outside the index ({index[0]:g} .. {index[-1]:g})"
    near = min(index, key=lambda v: abs(x - v))
    if abs(x - near) <= clearance * abs(near):
        return f"{x:.6g} lies within {clearance:.0%} of the index value {near:g}"
    return None


def in_last(x: float, index: tuple) -> bool:
    return index[-2] < x < index[-1]


# ================================================================ the figures
@dataclass(frozen=True)
class Planned:
    """One table's comparison at one point."""
    library: str
    cell: str
    pin: str             # related input pin
    output: str
    timing_type: str     # the arc's timing_type as written
    group: int           # the timing group's position among the output pin's timing groups
    state: str           # the other inputs' levels, e.g. "B=1" ("-" for a one-input cell)
    edge: str            # input edge
    out_edge: str        # the output edge the function gives (Liberty's for Z: 0Z rise, 1Z fall)
    table: str
    slew_ns: float
    load_pF: float       # of a table without a load axis: the load OpenSTA is given

    def point(self) -> tuple:
        return (self.library, self.cell, self.pin, self.output, self.timing_type, self.group, self.state, self.edge,
                self.slew_ns, self.load_pF)

    def arc_table(self) -> tuple:
        return (self.library, self.cell, self.pin, self.output, self.timing_type, self.group, self.table)


def arc_label(key: tuple) -> str:
    """Text of an arc_table key (library, cell, pin, output, timing_type, group, table)."""
    lib, cell, pin, out, ttype, group, table = key
    return f"{lib} {cell} {pin}->{out} {ttype} (timing group {group}) {table}"


@dataclass(frozen=True)
class SpiceFig:
    library: str
    cell: str
    pin: str
    output: str
    timing_type: str
    group: int
    state: str
    edge: str            # input edge
    slew_ns: float
    load_pF: float
    delay_ns: float
    transition_ns: float | None  # the Liberty transition (slew window / slew_derate_from_library); of a disable
                                 # arc, the window of the current into the holding source

    def point(self) -> tuple:
        return (self.library, self.cell, self.pin, self.output, self.timing_type, self.group, self.state, self.edge,
                self.slew_ns, self.load_pF)


@dataclass(frozen=True)
class StaFig(SpiceFig):
    """OpenSTA's figures of a point: those of SpiceFig, and what OpenSTA reports besides."""
    out_edge: str        # the output edge OpenSTA reports
    in_slew_ns: float    # the transition OpenSTA reports at the input pin
    out_load_pF: float   # the load OpenSTA reports at the output pin


@dataclass(frozen=True)
class Compared:
    library: str
    cell: str
    pin: str
    output: str
    timing_type: str
    group: int
    state: str
    edge: str
    table: str
    slew_ns: float
    load_pF: float
    spice_ns: float
    sta_ns: float
    wrong_edge: str = ""   # set when OpenSTA's output edge is not the function's: the point fails

    @property
    def error_ns(self) -> float:
        return self.sta_ns - self.spice_ns

    @property
    def error_rel(self) -> float:
        """The error over ngspice's figure (a delay may be zero or negative: then it has no sign to keep)."""
        if self.spice_ns == 0:
            return 0.0 if self.error_ns == 0 else math.copysign(math.inf, self.error_ns)
        return self.error_ns / abs(self.spice_ns)

    def allowed_ns(self, lim: dict) -> float:
        return max(lim["delay_rel"] * abs(self.spice_ns), lim["delay_abs_ps"] * 1e-3)

    def ratio(self, lim: dict) -> float:
        return abs(self.error_ns) / self.allowed_ns(lim)

    def ok(self, lim: dict) -> bool:
        return self.ratio(lim) <= 1 and not self.wrong_edge

    def where(self) -> str:
        return (f"{self.library} {self.cell} {self.pin}->{self.output} {self.timing_type} (timing group {self.group}, "
                f"state {self.state}) input {self.edge} {self.table} at {self.slew_ns:g} ns, {self.load_pF:g} pF")


def missing_tables(tables: dict) -> list[str]:
    """Failures of arcs that lack a table their timing_type names (TYPE_TABLES), one per table, for
    every arc (library, cell, pin, output, timing_type, group) that has some table in tables."""
    have: dict[tuple, set] = {}
    for key in tables:
        have.setdefault(key[:6], set()).add(key[6])
    fails = []
    for arc, names in sorted(have.items()):
        if arc[4] not in TYPE_TABLES:
            continue                                   # named by shape_failures
        want = TYPE_TABLES[arc[4]][0]
        for t in want:
            if t not in names:
                fails.append(f"{arc_label(arc + (t,))}: missing: a {arc[4]} arc has {', '.join(want)}"
                             + (" (OpenSTA warns of a delay arc without transitions, message 1210)"
                                if t.endswith("_transition") else ""))
    return fails


def shape_failures(tables: dict) -> tuple[list[str], set]:
    """Failures of tables that do not fit their arc's timing_type (TYPE_TABLES), and their keys; and
    of the tables an arc's timing_type names that the arc lacks (missing_tables, no key).

    tables: (library, cell, pin, output, timing_type, group, table) -> (index_1, index_2)."""
    fails, bad = missing_tables(tables), set()
    for key, (i1, i2) in sorted(tables.items(), key=lambda kv: kv[0]):
        ttype, table = key[4], key[6]
        label = arc_label(key)
        if ttype not in TYPE_TABLES:
            fails.append(f"{label}: timing_type {ttype!r} is not one this gate judges ({', '.join(TYPE_TABLES)})")
            bad.add(key)
            continue
        names, load_axis = TYPE_TABLES[ttype]
        if table not in names:
            fails.append(f"{label}: a {ttype} arc has no {table} table (it has {', '.join(names)})")
            bad.add(key)
        elif load_axis and not i2:
            fails.append(f"{label}: no index_2 (load): a {ttype} table is indexed by input transition and load")
            bad.add(key)
        elif not load_axis and i2:
            fails.append(f"{label}: indexed by load too (index_2 of {len(i2)} values): a {ttype} table is indexed "
                         "by input transition alone")
            bad.add(key)
    return fails, bad


def _index_failures(planned: list[Planned], tables: dict, clearance: float, shape_bad: set) -> tuple[list[str], set]:
    """Failures of the points' placement, and the points (Planned) that are undecided for it.

    Each table needs points, every one strictly between its index values off every value by the
    clearance in each axis of its timing_type, and at least one in the last interval of those axes.
    A table whose shape failed (shape_bad) needs no point, and the load of a table of a timing_type
    without a load axis is not an index value."""
    fails, bad = [], set()
    by_table: dict[tuple, list[Planned]] = {}
    for p in planned:
        by_table.setdefault(p.arc_table(), []).append(p)
    for key in sorted(set(by_table) - set(tables)):
        fails.append(f"undecided {arc_label(key)}: the table's index is not known")
        bad.update(by_table[key])
    for key, (i1, i2) in tables.items():
        pts = by_table.get(key, [])
        label = arc_label(key)
        if not pts:
            if key not in shape_bad:
                fails.append(f"{label}: no point planned")
            continue
        load_axis = key[4] in TYPE_TABLES and TYPE_TABLES[key[4]][1] and bool(i2)
        for p in pts:
            why = [f"input transition {w}" for w in [off_grid(p.slew_ns, i1, clearance)] if w]
            if load_axis:
                why += [f"load {w}" for w in [off_grid(p.load_pF, i2, clearance)] if w]
            if why:
                fails.append(f"undecided {label} at {p.slew_ns:g} ns, {p.load_pF:g} pF: {'; '.join(why)}")
                bad.add(p)
        if not any(in_last(p.slew_ns, i1) and (not load_axis or in_last(p.load_pF, i2)) for p in pts):
            fails.append(f"{label}: no point in the last interval of {'both axes' if load_axis else 'index_1'}")
    return fails, bad


def _figures(figs: list, what: str, failures: list) -> dict:
    out = {}
    for f in figs:
        if f.point() in out:
            failures.append(f"{what} figures given twice: {f.point()}")
        out[f.point()] = f
    return out


def judge(planned: list[Planned], tables: dict, spice: list[SpiceFig], sta: list[StaFig], lim: dict,
          problems: list[str] = ()) -> Verdict:
    """The verdict of section 7.5 for NLDM tables over per-point figures.

    planned: every table's comparison at every one of its points
    tables:  (library, cell, pin, output, timing_type, group, table) -> (index_1, index_2) of every written
             table (index_2 () where it has none)
    lim:     delay_rel, delay_abs_ps (the specification's), index_clearance_rel, match_rel
    problems: failures found while planning and running (an arc the function does not give, a run that
             failed, a figure that did not converge, OpenSTA timing another arc)
    Each figure within max(delay_rel x ngspice, delay_abs_ps); OpenSTA's output edge the function's;
    OpenSTA's input transition and load the point's within match_rel; each table of the shape its
    timing_type names; anything missing, doubled or off its place fails."""
    v = Verdict(dict(lim))
    v.failures.extend(problems)
    if not planned:
        v.failures.append("nothing to judge: no planned point")
        return v
    seen = set()
    for p in planned:
        if (p.arc_table(), p.slew_ns, p.load_pF) in seen:
            v.failures.append(f"point planned twice: {arc_label(p.arc_table())} at {p.slew_ns:g} ns, {p.load_pF:g} pF")
        seen.add((p.arc_table(), p.slew_ns, p.load_pF))
    shape, shape_bad = shape_failures(tables)
    v.failures.extend(shape)
    fails, bad = _index_failures(planned, tables, lim["index_clearance_rel"], shape_bad)
    v.failures.extend(fails)
    sp = _figures(spice, "ngspice", v.failures)
    st = _figures(sta, "OpenSTA", v.failures)
    for p in planned:
        if p in bad:
            continue
        label = (f"{p.library} {p.cell} {p.pin}->{p.output} {p.timing_type} (timing group {p.group}, state {p.state}) "
                 f"input {p.edge} {p.table} at {p.slew_ns:g} ns, {p.load_pF:g} pF")
        if TABLE_EDGE.get(p.table) != p.out_edge:
            v.failures.append(f"{label}: planned on output edge {p.out_edge}, the table's is {TABLE_EDGE.get(p.table)}")
            continue
        s, t = sp.get(p.point()), st.get(p.point())
        if s is None or t is None:
            v.failures.append(f"undecided {label}: no {'ngspice' if s is None else 'OpenSTA'} figure")
            continue
        delay_table = p.table.startswith("cell_")
        ref, got = ((s.delay_ns, t.delay_ns) if delay_table else (s.transition_ns, t.transition_ns))
        if ref is None or got is None or not (math.isfinite(ref) and math.isfinite(got)) or (ref <= 0 and not delay_table):
            v.failures.append(f"undecided {label}: ngspice {ref!r} ns, OpenSTA {got!r} ns")
            continue
        if t.out_edge != p.out_edge:
            wrong = f"OpenSTA's output edge is {t.out_edge}, the function gives {p.out_edge}"
            v.failures.append(f"{label}: {wrong}")
            v.compared.append(Compared(p.library, p.cell, p.pin, p.output, p.timing_type, p.group, p.state, p.edge,
                                       p.table, p.slew_ns, p.load_pF, ref, got, wrong))
            continue
        off = []
        if abs(t.in_slew_ns - p.slew_ns) > lim["match_rel"] * p.slew_ns:
            off.append(f"input transition {t.in_slew_ns:g} ns")
        if abs(t.out_load_pF - p.load_pF) > lim["match_rel"] * p.load_pF:
            off.append(f"load {t.out_load_pF:g} pF")
        if off:
            v.failures.append(f"{label}: OpenSTA reports {' and '.join(off)}, not the point's")
            continue
        c = Compared(p.library, p.cell, p.pin, p.output, p.timing_type, p.group, p.state, p.edge, p.table, p.slew_ns,
                     p.load_pF, ref, got)
        v.compared.append(c)
        if c.ratio(lim) > 1:
            side = "above" if c.error_ns > 0 else "below"
            v.failures.append(f"{c.where()}: OpenSTA {got * 1e3:.3f} ps vs ngspice {ref * 1e3:.3f} ps, {side} by "
                              f"{abs(c.error_ns) * 1e3:.3f} ps ({c.error_rel:+.2%}), allowed {c.allowed_ns(lim) * 1e3:.3f} ps")
    return v
