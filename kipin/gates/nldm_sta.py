"""OpenSTA's side of the gate of section 7.5 for NLDM tables (kipin/gates/tcl/sta_delay.tcl).

One instance of the cell per instance of the reference deck (kipin/gates/nldm_spice.py): its input
pin driven from an input port with the point's transition, its output port loaded by the point's load,
the other inputs held by set_case_analysis at the part's levels. Per instance:
- report_edges between the instance's pins: which of its timing arc sets OpenSTA times. Exactly one
  set of the arc's role must be enabled, OpenSTA's `Condition:` must be the written `when` (the same
  function of the other inputs) or absent where the arc has none, and its enabled arcs must be the
  arc's own input -> output transitions: OpenSTA evaluates `when` against the case constants and reads
  timing_sense from the Liberty, so this confirms the arc timed and OpenSTA's reading of its sense.
- report_dcalc between the same pins (the same arc sets in the same order, each arc's "Delay =" and
  "Slew =" from its own tables at the point): the delay and transition of the enabled set's arc.
- report_checks from the input port's edge to the output port: the path's delay must be that arc's
  (the path goes through the arc), its input transition and load the point's. For a three-state arc
  the path must end with the table's output edge (-rise_to / -fall_to): OpenSTA keeps both of a
  three-state arc's output edges (Z1 and Z0, 0Z and 1Z) whatever the case analysis, so the edge is
  chosen, not read; OpenSTA reports Z1 and 0Z as a rise, Z0 and 1Z as a fall (OpenSTA's
  LibertyBuilder). A three_state_disable arc is timed through the disabling edge like any other arc,
  its table read by OpenSTA itself.
The transition compared is the arc's own (report_dcalc), not the slew report_checks prints at the
output pin: OpenSTA 3.1.0 merges that slew over every arc set into the pin from the driving input, its
sets disabled by the case constants (the other `when` arcs) included (seen on xor2_1: with B=0 the path
printed the fall slew of the `when B` arc). The same holds for a disable arc: report_dcalc prints the
0Z (1Z) arc's "Slew =", read from its rise_transition (fall_transition) table, while report_checks
printed at Z the enable arc's Z1 slew (sky130_fd_sc_hd einvp_1, TE falling at 0.161245 ns, A=1: path
0.143532 ns, the 0Z arc's Slew 0.073953 ns, the Z1 arc's 0.143532 ns). Every arc's "Slew =" must be
there: each timing type the gate judges has transition tables. Where the arc cannot be singled out
(not one enabled set, or no "Slew ="), the instance fails and its figures are the path's (delay and
printed slew), so that a library whose arcs are mislabelled still fails by value too.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .. import states
from ..errors import KipinError, RunFailed
from .cellnets import cell_net
from .common import TCL, fill
from .nldm_plan import ROLE, Arc, Inst
from .nldm_verdict import StaFig
from .sta_run import StaRun, parse_report

TOP = "kipin_nldm"
SYMBOL = {"rise": "^", "fall": "v"}
# OpenSTA's transition of a three-state output: enable Z1 (rise) / Z0 (fall), disable 0Z (rise) / 1Z (fall)
Z_SYMBOL = {("three_state_enable", "rise"): "Z1", ("three_state_enable", "fall"): "Z0",
            ("three_state_disable", "rise"): "0Z", ("three_state_disable", "fall"): "1Z"}


def sta_netlist(lib: str, arcs: list[Arc], insts: list[Inst], lim: dict) -> tuple:
    """Verilog of every instance of lib, with its drive ports, case analysis, loads and queries."""
    ports, decls, body, drive, cases, loads, queries, where = [], [], [], [], [], [], [], {}
    outs = {}
    for k in insts:
        i, a = k.index, arcs[k.arc]
        part = a.parts[k.part]
        outs.setdefault(a.cell, cell_net(lib, a.cell).outputs)
        ports += [f"in_{i}", f"out_{i}"]
        decls += [f"input in_{i};", f"output out_{i};"]
        drive.append((f"in_{i}", k.slew_ns))
        loads.append((f"out_{i}", k.load_pF))
        conn = [f".{a.pin}(in_{i})", f".{a.output}(out_{i})"]
        for p, v in part.state.others:
            ports.append(f"t_{i}_{p}")
            decls.append(f"input t_{i}_{p};")
            cases.append((f"t_{i}_{p}", v))
            conn.append(f".{p}(t_{i}_{p})")
        for o in outs[a.cell]:
            if o != a.output:
                ports.append(f"o_{i}_{o}")
                decls.append(f"output o_{i}_{o};")
                loads.append((f"o_{i}_{o}", lim["output_load_pF"]))
                conn.append(f".{o}(o_{i}_{o})")
        body.append(f"{a.full} u_{i} ({', '.join(conn)});")
        e, oe = k.edge, dict(part.edges)[k.edge]
        tag = f"n{i}_{e}"
        queries.append((tag, "max", e, f"in_{i}", f"out_{i}", "-" if a.timing_type == "combinational" else oe))
        where[tag] = (k, e)
        for tag, what in (("e", "edges"), ("c", "dcalc")):
            queries.append((f"{tag}{i}", what, "-", f"u_{i}/{a.pin}", f"u_{i}/{a.output}", "-"))
    text = fill(TCL / "sta_direct_netlist.v", at=True, section="7.5", what="one cell per point of each NLDM table",
                top=TOP, ports=", ".join(ports), declarations="\n".join(decls), body="\n".join(body))
    return text, drive, cases, loads, queries, where


def sta_figure(a: Arc, k: Inst, e: str, text: str, tag: str, own: tuple | None = None,
               tol_ns: float = 2e-6) -> StaFig:
    """The cell's delay, output edge and transition, its input transition and load, from one path
    report. own: (delay, transition or None) of the arc OpenSTA times (report_dcalc): the path's delay
    must be its delay within tol_ns, and the transition is the arc's; without it, the path's."""
    rep = parse_report(text, tag)
    if rep.startpoint != f"in_{k.index}" or rep.endpoint != f"out_{k.index}":
        raise RunFailed(f"OpenSTA query {tag}: path {rep.startpoint} -> {rep.endpoint}")
    if rep.point(f"in_{k.index}").edge != e:
        raise RunFailed(f"OpenSTA query {tag}: the input does not start with a {e} edge")
    pin = rep.point(f"u_{k.index}/{a.pin}")
    o = rep.point(f"u_{k.index}/{a.output}")
    if o.cap is None:
        raise RunFailed(f"OpenSTA query {tag}: no load at the cell's output")
    slew = o.slew
    if own is not None:
        if abs(own[0] - o.delay) > tol_ns:
            raise RunFailed(f"OpenSTA query {tag}: the path's delay {o.delay:.6f} ns is not its arc's {own[0]:.6f} ns")
        slew = own[1]
    return StaFig(a.library, a.cell, a.pin, a.output, a.timing_type, a.group, a.parts[k.part].state.label(), e,
                  k.slew_ns, k.load_pF, o.delay, slew, o.edge, pin.slew, o.cap)


# ================================================================ report_edges and report_dcalc
@dataclass(frozen=True)
class EdgeSet:
    """One timing arc set between two pins as report_edges gives it."""
    role: str
    disabled: str | None      # the "Disabled by" reason
    cond: str | None          # the "Condition:" (OpenSTA's text of the `when`)
    arcs: tuple               # ((from transition, to transition, disabled), ...)


_HEAD = re.compile(r"^(\S+) -> (\S+) (\S.*?)\s*$")
_ARC = re.compile(r"^  (\S+) -> (\S+) (-?\d+\.\d+:-?\d+\.\d+)( disabled)?\s*$")


def parse_edges(text: str, frm: str, to: str, tag: str = "") -> list[EdgeSet]:
    """The arc sets of one report_edges report from pin frm to pin to (port names, as OpenSTA prints
    them); a line of another form, an arc before its set, or a set between other pins raises RunFailed."""
    sets, cur = [], None
    for line in text.splitlines():
        if not line.strip():
            continue
        m = _HEAD.match(line)
        if m:
            if (m.group(1), m.group(2)) != (frm, to):
                raise RunFailed(f"OpenSTA report {tag}: an arc set {m.group(1)} -> {m.group(2)}, not {frm} -> {to}")
            cur = {"role": m.group(3), "disabled": None, "cond": None, "arcs": []}
            sets.append(cur)
            continue
        if cur is None:
            raise RunFailed(f"OpenSTA report {tag}: {line.strip()!r} before any arc set")
        a = _ARC.match(line)
        if line.startswith("  Disabled by "):
            cur["disabled"] = line[len("  Disabled by "):].strip()
        elif line.startswith("  Condition: "):
            cur["cond"] = line[len("  Condition: "):].strip()
        elif a:
            cur["arcs"].append((a.group(1), a.group(2), bool(a.group(4))))
        else:
            raise RunFailed(f"OpenSTA report {tag}: unread line {line.strip()!r}")
    if not sets:
        raise RunFailed(f"OpenSTA report {tag}: no arc set from {frm} to {to}")
    return [EdgeSet(s["role"], s["disabled"], s["cond"], tuple(s["arcs"])) for s in sets]


@dataclass(frozen=True)
class DcalcSet:
    """One timing arc set as report_dcalc gives it: its role ("Arc type") and, per arc, (from
    transition, to transition, delay, slew or None) in ns."""
    role: str
    arcs: tuple


_DC_ARC = re.compile(r"^(\S+) (\^|v) -> (\S+) (\S+)\s*$")
_DC_NUM = re.compile(r"^(Delay|Slew) = (-?\d+\.\d+)\s*$")
# the lines of OpenSTA's table printout between an arc's line and its figures (not read)
_DC_TABLE = re.compile(r"^(P = |Table is indexed by|Table value = |PVT scale factor = |Driver waveform slew = |"
                       r"-------|\||v |\s|-?\d)")


def parse_dcalc(text: str, frm: str, to: str, tag: str = "") -> list[DcalcSet]:
    """The arc sets of one report_dcalc report from pin frm to pin to; each arc needs one "Delay ="
    and at most one "Slew ="; a line of no known form raises RunFailed."""
    sets: list[dict] = []
    arc = None
    for line in text.splitlines():
        if not line.strip():
            continue
        m, n = _DC_ARC.match(line), _DC_NUM.match(line)
        if line.startswith("Library: "):
            sets.append({"role": None, "arcs": []})
            arc = None
        elif not sets:
            raise RunFailed(f"OpenSTA report {tag}: {line.strip()!r} before any arc set")
        elif line.startswith(("Cell: ", "Arc sense: ")):
            pass
        elif line.startswith("Arc type: "):
            sets[-1]["role"] = line[len("Arc type: "):].strip()
        elif m:
            if (m.group(1), m.group(3)) != (frm, to):
                raise RunFailed(f"OpenSTA report {tag}: an arc {m.group(1)} -> {m.group(3)}, not {frm} -> {to}")
            arc = {"from": m.group(2), "to": m.group(4), "Delay": [], "Slew": []}
            sets[-1]["arcs"].append(arc)
        elif n:
            if arc is None:
                raise RunFailed(f"OpenSTA report {tag}: {line.strip()!r} before any arc")
            arc[n.group(1)].append(float(n.group(2)))
        elif line.startswith("....."):
            arc = None
        elif not _DC_TABLE.match(line) or arc is None:
            raise RunFailed(f"OpenSTA report {tag}: unread line {line.strip()!r}")
    out = []
    for st in sets:
        if st["role"] is None or not st["arcs"]:
            raise RunFailed(f"OpenSTA report {tag}: an arc set without its type or arcs")
        arcs = []
        for x in st["arcs"]:
            if len(x["Delay"]) != 1 or len(x["Slew"]) > 1:
                raise RunFailed(f"OpenSTA report {tag}: arc {x['from']} -> {x['to']} has {len(x['Delay'])} Delay and "
                                f"{len(x['Slew'])} Slew lines")
            arcs.append((x["from"], x["to"], x["Delay"][0], x["Slew"][0] if x["Slew"] else None))
        out.append(DcalcSet(st["role"], tuple(arcs)))
    if not out:
        raise RunFailed(f"OpenSTA report {tag}: no arc set from {frm} to {to}")
    return out


def paired(edges: list[EdgeSet], dcalc: list[DcalcSet], tag: str = "") -> None:
    """report_edges and report_dcalc must list the same arc sets with the same arcs, in the same order."""
    if [(e.role, [a[:2] for a in e.arcs]) for e in edges] != [(d.role, [a[:2] for a in d.arcs]) for d in dcalc]:
        raise RunFailed(f"OpenSTA reports {tag}: report_edges and report_dcalc list other arc sets")


same_function = states.same_function    # kipin/states.py: two function strings equal at every assignment


def out_symbol(a: Arc, oe: str) -> str:
    return SYMBOL[oe] if a.timing_type == "combinational" else Z_SYMBOL[(a.timing_type, oe)]


def expected_transitions(a: Arc) -> set[tuple[str, str]]:
    """OpenSTA's (input, output) transitions of the arc's own edges, as report_edges prints them."""
    return {(SYMBOL[e], out_symbol(a, oe)) for part in a.parts for e, oe in part.edges}


def edge_problem(a: Arc, k: Inst, sets: list[EdgeSet], other_inputs: list[str]) -> str | None:
    """Why OpenSTA does not time this instance's arc as written (None when it does): the enabled arc
    sets of the arc's role, their condition and their enabled transitions."""
    role = ROLE[a.timing_type]
    live = [s for s in sets if s.role == role and s.disabled is None]
    if len(live) != 1:
        arcs_of = "; ".join(", ".join(f"{f} -> {t}" for f, t, off in x.arcs if not off) for x in live)
        return (f"OpenSTA times {len(live)} {role} arc sets from {a.pin} to {a.output}, not one"
                + (f" (their enabled arcs: {arcs_of})" if live else ""))
    s = live[0]
    if (s.cond is None) != (a.when is None):
        return f"OpenSTA's arc has condition {s.cond!r}, the written arc's when is {a.when!r}"
    if a.when is not None:
        try:
            if not same_function(s.cond, a.when, other_inputs):
                return f"OpenSTA's arc has condition {s.cond!r}, not the written when {a.when!r}"
        except KipinError as exc:
            return f"OpenSTA's condition {s.cond!r} does not read: {exc}"
    got = {(f, t) for f, t, off in s.arcs if not off}
    part = a.parts[k.part]
    own = (expected_transitions(a) if a.timing_type == "combinational"
           else {(SYMBOL[k.edge], out_symbol(a, dict(part.edges)[k.edge]))})
    if not own <= got or not got <= expected_transitions(a):
        return (f"OpenSTA's enabled arcs are {', '.join(sorted(f'{f} -> {t}' for f, t in got)) or 'none'}; the "
                f"written {a.timing_type} arc in state {part.state.label()} gives "
                f"{', '.join(sorted(f'{f} -> {t}' for f, t in own))}")
    return None


def own_figures(a: Arc, k: Inst, edges: list[EdgeSet], dcalc: list[DcalcSet]) -> dict:
    """{input edge: (delay, slew)} of the arc OpenSTA times (the one enabled set of the arc's role,
    which edge_problem has confirmed), from report_dcalc; an arc without its "Slew =" raises RunFailed."""
    n = next(i for i, s in enumerate(edges) if s.role == ROLE[a.timing_type] and s.disabled is None)
    out = {}
    for e, oe in [(k.edge, dict(a.parts[k.part].edges)[k.edge])]:
        found = [x for x in dcalc[n].arcs if (x[0], x[1]) == (SYMBOL[e], out_symbol(a, oe))]
        if len(found) != 1:
            raise RunFailed(f"OpenSTA's report_dcalc has {len(found)} arcs {SYMBOL[e]} -> {out_symbol(a, oe)}")
        if found[0][3] is None:
            raise RunFailed(f"OpenSTA's report_dcalc gives arc {SYMBOL[e]} -> {out_symbol(a, oe)} no Slew (its "
                            "transition table)")
        out[e] = found[0][2:]
    return out


def instance_arc(a: Arc, k: Inst, sta: StaRun) -> tuple[dict | None, str | None]:
    """({input edge: (delay, slew)} of the arc OpenSTA times at this instance, None) or (None, why not)."""
    tags = (f"e{k.index}", f"c{k.index}")
    for tag in tags:
        if tag in sta.errors or tag not in sta.reports:
            return None, "undecided: " + sta.errors.get(tag, f"no OpenSTA report {tag}")
    try:
        edges = parse_edges(sta.reports[tags[0]], a.pin, a.output, tags[0])
        dcalc = parse_dcalc(sta.reports[tags[1]], a.pin, a.output, tags[1])
        paired(edges, dcalc, f"{tags[0]}, {tags[1]}")
    except RunFailed as exc:
        return None, f"undecided: {exc}"
    why = edge_problem(a, k, edges, [p for p, _ in a.parts[k.part].state.others])
    if why:
        return None, why
    try:
        return own_figures(a, k, edges, dcalc), None
    except RunFailed as exc:
        return None, f"undecided: {exc}"


def sta_figures(arcs: list[Arc], insts: list[Inst], sta: StaRun, where: dict) -> tuple[list[StaFig], list[str]]:
    """The figures of every query, and the problems of each instance whose arc OpenSTA does not time as
    written (its figures then the path's); a query without a report, or whose report does not read,
    leaves its point without an OpenSTA figure and its reason is returned."""
    from .nldm_spice import inst_label

    out, problems, own = [], [], {}
    for k in insts:
        own[k.index], why = instance_arc(arcs[k.arc], k, sta)
        if why:
            problems.append(f"{inst_label(arcs[k.arc], k)}: {why}")
    for tag, (k, e) in where.items():
        a = arcs[k.arc]
        label = inst_label(a, k, e)
        if tag in sta.errors or tag not in sta.reports:
            problems.append(f"undecided {label}: {sta.errors.get(tag, f'no OpenSTA report {tag}')}")
            continue
        try:
            out.append(sta_figure(a, k, e, sta.reports[tag], tag, own[k.index][e] if own[k.index] else None))
        except RunFailed as exc:
            problems.append(f"undecided {label}: {exc}")
    return out, problems
