"""The OpenSTA side of gate 7.4 (kipin/gates/paths_gate.py): the netlist of the paths, the reading of
OpenSTA's path reports, and the check that OpenSTA times each stage with the written arc.

Each stage's side inputs are ports of their own held by set_case_analysis at the stage's levels
(kipin/gates/tcl/sta_delay.tcl). OpenSTA then disables every arc whose `when` is false at those
constants. For every stage OpenSTA's report_edges from the stage's pin to its output is read: exactly
one combinational arc may be enabled, with the written arc's `when` (the same function of the other
inputs; none where the written arc has none) and the written arc's sense."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .. import states
from ..errors import KipinError, RunFailed
from . import cellnets, common, sta_run
from .common import ANALYSES, EDGES
from .paths_def import StageArc, StaPath, TimedPath, stage_label

TOP = "kipin_paths"


def sta_netlist(lib: str, tps: list[TimedPath]) -> tuple:
    """(Verilog text, drive ports with each path's input transition, case constants, loads, path
    queries, {query tag: (path, edge, analysis)}, arc queries, {arc tag: (path, stage)}) of the paths;
    every net between stages loads the path's fanout of copies of the next stage's pin."""
    nets = {c: cellnets.combinational_info(lib, c) for c in sorted({s.cell for p in tps for s in p.stages})}
    ports, decls, body, drive, cases, loads, queries, where = [], [], [], [], [], [], [], {}
    arcs, arc_where = [], {}
    for i, p in enumerate(tps):
        ports += [f"in_{i}", f"out_{i}"]
        decls += [f"input in_{i};", f"output out_{i};"]
        drive.append((f"in_{i}", p.slew_ns))
        loads.append((f"out_{i}", p.load_pF))
        node = f"in_{i}"
        for j, s in enumerate(p.stages):
            out = f"out_{i}" if j == len(p.stages) - 1 else f"w_{i}_{j}"
            if out != f"out_{i}":
                decls.append(f"wire {out};")
            side = []
            for q, v in s.held:
                port = f"t_{i}_{j}_{q}"
                ports.append(port)
                decls.append(f"input {port};")
                cases.append((port, v))
                side.append(f".{q}({port})")
            conn = [f".{s.pin}({node})", f".{s.output}({out})", *side]
            body.append(f"{nets[s.cell].full} s_{i}_{j} ({', '.join(conn)});")
            # the copies off the path on the net between stages, held at the same levels (their own
            # outputs unloaded: a Liberty pin's capacitance does not depend on its cell's load)
            for k in range(1, p.fanout if j > 0 else 1):
                decls.append(f"wire x_{i}_{j}_{k};")
                xconn = [f".{s.pin}({node})", f".{s.output}(x_{i}_{j}_{k})", *side]
                body.append(f"{nets[s.cell].full} s_{i}_{j}_x{k} ({', '.join(xconn)});")
            arcs.append((f"a{i}_{j}", f"s_{i}_{j}/{s.pin}", f"s_{i}_{j}/{s.output}"))
            arc_where[f"a{i}_{j}"] = (i, j)
            node = out
        for e in EDGES:
            for a in ANALYSES:
                tag = f"p{i}_{e}_{a}"
                queries.append((tag, a, e, f"in_{i}", f"out_{i}"))
                where[tag] = (i, e, a)
    text = common.fill(common.TCL / "sta_path_netlist.v", at=True, section="7.4", what="cells in series, one chain a path",
                       top=TOP, ports=", ".join(ports), declarations="\n".join(decls), body="\n".join(body))
    return text, drive, cases, loads, queries, where, arcs, arc_where


def sta_figures(tps: list[TimedPath], run_: sta_run.StaRun, where: dict) -> list[StaPath]:
    out = []
    for tag, (i, e, a) in where.items():
        p = tps[i]
        rep = sta_run.parse_report(run_.reports[tag], tag)
        if rep.analysis != a or rep.startpoint != f"in_{i}" or rep.endpoint != f"out_{i}":
            raise RunFailed(f"OpenSTA query {tag}: {rep.analysis} path {rep.startpoint} -> {rep.endpoint}")
        if rep.point(f"in_{i}").edge != e:
            raise RunFailed(f"OpenSTA query {tag}: the input does not start with a {e} edge")
        edges = tuple(rep.point(f"s_{i}_{j}/{s.output}").edge for j, s in enumerate(p.stages))
        end = rep.point(f"out_{i}")
        if abs(end.time - rep.arrival) > 1e-6:
            raise RunFailed(f"OpenSTA query {tag}: arrival {rep.arrival} at the end, {end.time} at out_{i}")
        out.append(StaPath(p.library, p.name, e, a, rep.arrival, edges))
    return out


# ================================================================ the arc OpenSTA times each stage with
@dataclass
class EdgeArc:
    """One arc of OpenSTA's report_edges between two instance pins."""
    source: str
    sink: str
    role: str                # "combinational", "tristate enable", ...
    condition: str | None = None
    disabled: bool = False   # a "Disabled by ..." line
    edges: list = field(default_factory=list)   # (from edge, to edge, disabled mark)


_HEAD = re.compile(r"^(\S+) -> (\S+) (\S.*?)\s*$")
_EDGE = re.compile(r"^\s+([\^v]) -> (\S+)\s+\S+(\s+disabled)?\s*$")


def parse_edges(text: str, tag: str = "") -> list[EdgeArc]:
    """OpenSTA's report_edges text read into arcs; a line not read, or no arc, raises RunFailed."""
    out: list[EdgeArc] = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if not line[0].isspace():
            m = _HEAD.match(line)
            if not m:
                raise RunFailed(f"OpenSTA arc report {tag}: line {line.strip()!r} not read")
            out.append(EdgeArc(m.group(1), m.group(2), m.group(3)))
            continue
        if not out:
            raise RunFailed(f"OpenSTA arc report {tag}: line {line.strip()!r} before any arc")
        s = line.strip()
        if s.startswith("Disabled"):
            out[-1].disabled = True
        elif s.startswith("Condition:"):
            cond = s.removeprefix("Condition:").strip()
            if not cond or out[-1].condition is not None:
                raise RunFailed(f"OpenSTA arc report {tag}: line {s!r} not read")
            out[-1].condition = cond
        elif m := _EDGE.match(line):
            out[-1].edges.append((m.group(1), m.group(2), bool(m.group(3))))
        else:
            raise RunFailed(f"OpenSTA arc report {tag}: line {s!r} not read")
    if not out:
        raise RunFailed(f"OpenSTA arc report {tag}: no arc")
    return out


SENSE_EDGES = {"negative_unate": {("^", "v"), ("v", "^")}, "positive_unate": {("^", "^"), ("v", "v")}}


same_function = states.same_function    # kipin/states.py: two function strings equal at every assignment


def arc_problems(label: str, arcs: list[EdgeArc], want: StageArc, held: dict[str, int]) -> list[str]:
    """Why OpenSTA's arcs of a stage are not the written arc at the held levels (empty: they are):
    exactly one enabled combinational arc, its condition the written `when` (as a function of the other
    inputs, true at the held levels; none where the written arc has none), its edges the written sense."""
    comb = [a for a in arcs if a.role == "combinational"]
    on = [a for a in comb if not a.disabled]
    if len(on) != 1:
        conds = ", ".join(a.condition or "none" for a in on) or "none"
        return [f"{label}: OpenSTA has {len(on)} enabled arcs (conditions {conds}) of {len(comb)}, one wanted"]
    a = on[0]
    out = []
    if want.when is None:
        if a.condition is not None:
            out.append(f"{label}: OpenSTA's enabled arc has condition {a.condition}, the written arc none")
    elif a.condition is None:
        out.append(f"{label}: OpenSTA's enabled arc has no condition, the written arc when {want.when}")
    else:
        try:
            same = same_function(a.condition, want.when, list(held)) and states.evaluate(a.condition, held) == 1
        except KipinError as exc:
            return [f"{label}: OpenSTA's condition {a.condition} not read: {exc}"]
        if not same:
            out.append(f"{label}: OpenSTA's enabled arc has condition {a.condition}, the written arc when {want.when}")
    got = {(f, t) for f, t, _ in a.edges}
    if want.sense not in SENSE_EDGES or got != SENSE_EDGES[want.sense] or any(d for _, _, d in a.edges):
        out.append(f"{label}: OpenSTA's enabled arc has edges {sorted(got)}"
                   f"{' (some disabled)' if any(d for _, _, d in a.edges) else ''}, the written sense is {want.sense}")
    return out


def stage_arc_problems(tps: list[TimedPath], run_: sta_run.StaRun, arc_where: dict, want: dict,
                       what: str) -> list[str]:
    """Every stage's arc problems (arc_problems) in one OpenSTA run; an arc report not read is one."""
    out = []
    for tag, (i, j) in arc_where.items():
        p, s = tps[i], tps[i].stages[j]
        label = f"{p.library} path {p.name} stage {j + 1} {stage_label(s)} ({what})"
        try:
            arcs = parse_edges(run_.reports[tag], tag)
        except (RunFailed, KeyError) as exc:
            out.append(f"{label}: {exc}")
            continue
        out += arc_problems(label, arcs, want[(i, j)], dict(s.held))
    return out
