"""The plan of the gate of section 7.5 for NLDM tables (kipin/gates/nldm.py): every timing group of a
written library as the gate reads it, the state and edges each of its tables is measured in, taken
from the kit's function strings, and the points of each table.

A timing group is judged as the behaviour its timing_type names:
- combinational: the other inputs held at the arc's `when` (the first state of the other inputs in
  which the pin switches the driven output and `when` holds; the first such state where there is
  no `when`); both input edges; each table's output edge is the function's in that state.
- three_state_enable: the pin's edge that takes the disabled output to driven; cell_rise is the state
  that drives it to 1, cell_fall the one that drives it to 0, the output starting disabled at the
  opposite level (the reference deck sets it with `.ic`).
- three_state_disable: the pin's edge that takes the driven output to disabled; cell_rise and
  rise_transition are the state in which the output was driven at 0 (0 -> Z), cell_fall and
  fall_transition at 1 (1 -> Z); the reference deck holds the output at the opposite rail with an
  ideal source.
The states come from kipin.states.evaluate of the kit's function and three_state strings; nothing of
Kipin's own arc building (kipin.characterise) is used. arc_failures states where the written arcs do
not cover what the function gives.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .. import inputs, states
from ..errors import KipinError
from .cellnets import CellNet, cell_net
from .common import EDGES
from .nldm_verdict import TABLE_EDGE, TYPE_TABLES, Planned, has_load_axis, table_points
from .written import WrittenArc, WrittenLib, timing_arcs

# OpenSTA's name of each timing_type's role (report_edges)
ROLE = {"combinational": "combinational", "three_state_enable": "tristate enable",
        "three_state_disable": "tristate disable"}


@dataclass(frozen=True)
class Part:
    """One state an arc's tables are measured in: the other inputs' levels, and for each pin edge
    measured in it the output edge (for a disable arc the Liberty edge: 0 -> Z rise, 1 -> Z fall).
    level: the output's level before the edge where it is not driven then (enable: the .ic level)
    or the rail an ideal source holds it at (disable); None for a combinational arc."""
    state: states.State
    edges: tuple          # ((pin edge, output edge), ...)
    level: int | None = None


@dataclass
class Arc:
    library: str
    cell: str            # short name
    full: str
    pin: str
    output: str
    timing_type: str
    group: int
    when: str | None
    parts: list          # [Part]
    index: dict          # table -> (index_1, index_2)

    def label(self) -> str:
        return (f"{self.library} {self.cell} {self.pin}->{self.output} {self.timing_type} (timing group {self.group}"
                + (f", when {self.when})" if self.when else ")"))

    def part_of(self, table: str) -> tuple[int, str]:
        """(position of the part, pin edge) whose output edge is the table's."""
        found = [(n, e) for n, p in enumerate(self.parts) for e, oe in p.edges if oe == TABLE_EDGE[table]]
        if len(found) != 1:
            raise KipinError(f"{self.label()}: {len(found)} states give the output edge of {table}")
        return found[0]


@dataclass(frozen=True)
class Inst:
    """One instance of a cell in the reference deck: one input edge of one part of one arc at one point."""
    index: int
    arc: int             # position in the library's arc list
    part: int            # position in the arc's parts
    edge: str            # the input edge it makes
    slew_ns: float
    load_pF: float


def assignments(inputs_: list[str], pin: str):
    """Every assignment {input: level} of the inputs other than pin, in the inputs' order."""
    others = [p for p in inputs_ if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        yield dict(zip(others, bits))


def driven(net: CellNet, output: str, levels: dict) -> bool:
    fn = (net.three_state or {}).get(output)
    return not fn or states.evaluate(fn, levels) == 0


def arc_state(inputs_: list[str], output: str, fn: str, pin: str, when: str | None,
              three_state: str | None = None) -> states.State:
    """The arc's `when` state, or the first state in which pin switches the output (driven at both
    of the pin's levels where the output is three-state)."""
    for vals in assignments(inputs_, pin):
        lo, hi = {**vals, pin: 0}, {**vals, pin: 1}
        if three_state and (states.evaluate(three_state, lo) or states.evaluate(three_state, hi)):
            continue
        if states.evaluate(fn, lo) != states.evaluate(fn, hi) and (when is None or states.evaluate(when, vals) == 1):
            return states.State(pin, tuple(vals.items()), True)
    raise KipinError(f"no state of the other inputs {'meets when ' + repr(when) + ' and ' if when else ''}"
                     f"lets {pin} switch {output} = {fn}")


def output_edge(fn: str, levels: dict, pin: str, edge: str) -> str:
    before = states.evaluate(fn, {**levels, pin: 0 if edge == "rise" else 1})
    after = states.evaluate(fn, {**levels, pin: 1 if edge == "rise" else 0})
    if before == after:
        raise KipinError(f"{pin} does not switch {fn!r} with {levels}")
    return "rise" if after > before else "fall"


def three_state_parts(net: CellNet, output: str, pin: str, timing_type: str) -> list[Part]:
    """The parts of a three_state_enable or three_state_disable arc of pin on output, one per output
    edge (cell_rise, cell_fall), from the kit's function and three_state strings."""
    fn, ts = net.outputs[output], (net.three_state or {}).get(output)
    what = f"{net.full} {pin}->{output} {timing_type}"
    if not ts:
        raise KipinError(f"{what}: the kit gives {output} no three_state function")
    found: dict[str, list] = {}
    for vals in assignments(net.inputs, pin):
        for edge in EDGES:
            start, end = {**vals, pin: 0 if edge == "rise" else 1}, {**vals, pin: 1 if edge == "rise" else 0}
            off_start, off_end = states.evaluate(ts, start) == 1, states.evaluate(ts, end) == 1
            if timing_type == "three_state_enable" and off_start and not off_end:
                final = states.evaluate(fn, end)
                oe, level, z = ("rise" if final else "fall"), 1 - final, ((output, 1 - final),)
            elif timing_type == "three_state_disable" and off_end and not off_start:
                was = states.evaluate(fn, start)
                oe, level, z = ("rise" if was == 0 else "fall"), 1 - was, ()
            else:
                continue
            found.setdefault(oe, []).append(Part(states.State(pin, tuple(vals.items()), True, None, (edge,), z),
                                                 ((edge, oe),), level))
    if sorted(found) != ["fall", "rise"] or any(len(v) != 1 for v in found.values()):
        raise KipinError(f"{what}: the function gives {sum(len(v) for v in found.values())} states for the output edges "
                         f"{sorted(found)}; this gate is built for one state per output edge")
    parts = [found["rise"][0], found["fall"][0]]
    if timing_type == "three_state_enable" and any(e != "rise" for p in parts for e, _ in p.edges):
        raise KipinError(f"{what}: an enable on a falling edge is not built in this gate (its deck's input rises first)")
    return parts


def arc_parts(net: CellNet, wa: WrittenArc) -> list[Part]:
    if wa.timing_type == "combinational":
        fn = net.outputs[wa.output]
        st = arc_state(net.inputs, wa.output, fn, wa.pin, wa.when, (net.three_state or {}).get(wa.output))
        return [Part(st, tuple((e, output_edge(fn, st.levels(), wa.pin, e)) for e in EDGES))]
    if wa.timing_type in ("three_state_enable", "three_state_disable"):
        if wa.when:
            raise KipinError(f"{net.full} {wa.pin}->{wa.output} {wa.timing_type} with when {wa.when!r}: not built")
        return three_state_parts(net, wa.output, wa.pin, wa.timing_type)
    raise KipinError(f"{net.full} {wa.pin}->{wa.output}: timing_type {wa.timing_type!r} is not built yet in this gate")


# ================================================================ the arcs the function gives
def expected_types(net: CellNet, output: str, pin: str) -> set[str]:
    """The timing types the kit's function gives pin on output: combinational where the pin's edge
    changes the driven output's level in some state, three_state_enable and three_state_disable where
    it changes the output between driven and disabled."""
    fn, ts = net.outputs[output], (net.three_state or {}).get(output)
    out = set()
    for vals in assignments(net.inputs, pin):
        lo, hi = {**vals, pin: 0}, {**vals, pin: 1}
        on_lo, on_hi = driven(net, output, lo), driven(net, output, hi)
        if on_lo and on_hi and states.evaluate(fn, lo) != states.evaluate(fn, hi):
            out.add("combinational")
        if ts and on_lo != on_hi:
            out |= {"three_state_enable", "three_state_disable"}
    return out


def arc_failures(net: CellNet, written: list[WrittenArc]) -> list[str]:
    """Where the written arcs of a cell do not cover what the kit's function gives: a pin-output pair
    the function times without an arc of that timing_type, a three-state pair with other than one
    enable and one disable arc, a switching state of a combinational pair that no written arc's `when`
    (or one without `when`) covers, or that more than one covers."""
    fails = []
    for output in net.outputs:
        for pin in net.inputs:
            mine = [w for w in written if (w.pin, w.output) == (pin, output)]
            want = expected_types(net, output, pin)
            what = f"{net.full} {pin}->{output}"
            for t in sorted(want | {w.timing_type for w in mine}):
                n = sum(1 for w in mine if w.timing_type == t)
                if t not in want:
                    fails.append(f"{what}: {n} {t} arc(s) written; the kit's function gives none")
                elif n == 0:
                    fails.append(f"{what}: no {t} arc written; the kit's function gives one")
                elif t != "combinational" and n != 1:
                    fails.append(f"{what}: {n} {t} arcs written; the kit's function gives one")
            if "combinational" not in want:
                continue
            fn, comb = net.outputs[output], [w for w in mine if w.timing_type == "combinational"]
            for vals in assignments(net.inputs, pin):
                lo, hi = {**vals, pin: 0}, {**vals, pin: 1}
                if not (driven(net, output, lo) and driven(net, output, hi)) or states.evaluate(fn, lo) == states.evaluate(fn, hi):
                    continue
                cover = [w for w in comb if w.when is None or states.evaluate(w.when, vals) == 1]
                if len(cover) != 1:
                    label = ",".join(f"{p}={v}" for p, v in vals.items()) or "-"
                    fails.append(f"{what}: {len(cover)} combinational arcs cover the switching state {label}")
    for w in written:
        if w.output not in net.outputs or w.pin not in net.inputs:
            fails.append(f"{net.full} {w.pin}->{w.output}: the kit's cell has no such pins")
    return fails


# ================================================================ the plan
def plan(lib: str, wl: WrittenLib, rule: list, disable_load_pF: float) -> tuple[list[Arc], list[Planned], dict, list[str]]:
    """Every timing arc of every cell of the written library, its tables' points and indices, and
    where the written arcs do not cover what the function gives (arc_failures).

    disable_load_pF: the load OpenSTA is given at the points of a table without a load axis."""
    prefix = inputs.library(lib)["prefix"]
    arcs, planned, tables, fails = [], [], {}, []
    for full in sorted(wl.cells):
        if not full.startswith(prefix):
            raise KipinError(f"cell {full} of the written Liberty is not a {lib} cell", wl.path)
        short = full[len(prefix):]
        net = cell_net(lib, short)
        written_arcs = timing_arcs(wl, full)
        if not written_arcs:
            raise KipinError(f"cell {full} has no timing arcs", wl.path)
        fails += arc_failures(net, written_arcs)
        for wa in written_arcs:
            what = f"{full} {wa.pin}->{wa.output} {wa.timing_type} (timing group {wa.group})"
            if wa.output not in net.outputs or wa.pin not in net.inputs:
                continue                                   # named by arc_failures
            load_axis = has_load_axis(wa.timing_type)
            names = TYPE_TABLES[wa.timing_type][0]
            if not wa.index:
                fails.append(f"{lib} {what}: no table")
                continue
            # a table the timing_type names that the arc lacks: nldm_verdict.shape_failures
            if load_axis:
                flat = [t for t in names if t in wa.index and not wa.index[t][1]]
                if flat:
                    raise KipinError(f"{what} {', '.join(flat)} has no index_2", wl.path)
            arc = Arc(lib, short, full, wa.pin, wa.output, wa.timing_type, wa.group, wa.when,
                      arc_parts(net, wa), dict(wa.index))
            arcs.append(arc)
            for t, (i1, i2) in wa.index.items():
                tables[(lib, short, wa.pin, wa.output, wa.timing_type, wa.group, t)] = (i1, i2)
                if t not in names:
                    continue                               # a table the timing_type has not: shape_failures
                n, edge = arc.part_of(t)
                part = arc.parts[n]
                for s, c in table_points(i1, i2 if load_axis else (), rule):
                    planned.append(Planned(lib, short, wa.pin, wa.output, wa.timing_type, wa.group, part.state.label(),
                                           edge, TABLE_EDGE[t], t, s, disable_load_pF if c is None else c))
    return arcs, planned, tables, fails


def instances(arcs: list[Arc], planned: list[Planned]) -> list[Inst]:
    """One instance per (arc, part, input edge, point), in the order of the plan."""
    pos = {(a.cell, a.pin, a.output, a.timing_type, a.group): n for n, a in enumerate(arcs)}
    out, seen = [], set()
    for p in planned:
        n = pos[(p.cell, p.pin, p.output, p.timing_type, p.group)]
        part = next(i for i, q in enumerate(arcs[n].parts) if q.state.label() == p.state)
        key = (n, part, p.edge, p.slew_ns, p.load_pF)
        if key not in seen:
            seen.add(key)
            out.append(Inst(len(out), *key))
    return out
