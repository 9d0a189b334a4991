"""The OpenSTA side of the gate of section 7.3 (kipin/gates/direct.py): the Verilog of every point
of a library (the driver and its copies), each driver input port given its point's transition, and
the driver's delay, output edge and load read from each report.

Nothing here depends on the pin's state beyond its case's levels and edges: the driver's delay in
OpenSTA depends on its load, copies x the pin's capacitance (plus the case's wire), and the
capacitance a Liberty pin carries is one value per edge for every state. A case is queried on its
own driver input edges (a state of one pin edge, or a copy output that floats at the edge's start,
gives one case per edge: direct_decks.case_edges)."""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import RunFailed
from .cellnets import combinational_info
from .common import ANALYSES, TCL, fill
from .direct_decks import Case, wire_key
from .sta_run import StaRun, parse_report


@dataclass(frozen=True)
class StaPoint:
    library: str
    cell: str
    pin: str
    copies: int
    edge: str            # the driver's input edge
    state: str
    analysis: str        # min or max (or the label of a run on a changed library)
    delay_ns: float
    out_edge: str        # the driver's output edge OpenSTA reports
    load_pF: float       # the driver's load OpenSTA reports
    slew_ns: float       # the driver's input transition


def sta_netlist(lib: str, cases: list[Case], driver: str, lim: dict,
                wires: dict | None = None) -> tuple[str, list, list, list, list, dict]:
    """Verilog of every case of lib, with its ports: drive ports (each with its case's input
    transition), case analysis, loads and queries."""
    drv = combinational_info(lib, driver)
    d_in, d_out = drv.inputs[0], next(iter(drv.outputs))
    nets = {c: combinational_info(lib, c) for c in sorted({k.cell for k in cases})}
    ports, decls, body, drive, cases_, loads, queries = [], [], [], [], [], [], []
    where: dict[str, tuple] = {}
    for k in cases:
        i = k.index
        net = nets[k.cell]
        ports += [f"in_{i}", f"probe_{i}"]
        decls += [f"input in_{i};", f"output probe_{i};"]
        drive.append((f"in_{i}", k.slew_ns))
        body.append(f"{drv.full} d_{i} (.{d_in}(in_{i}), .{d_out}(probe_{i}));")
        wire = (wires or {}).get(wire_key(k))
        if wire:
            loads.append((f"probe_{i}", wire))
        for p, v in k.levels:
            ports.append(f"t_{i}_{p}")
            decls.append(f"input t_{i}_{p};")
            cases_.append((f"t_{i}_{p}", v))
        for j in range(k.copies):
            conn = [f".{k.pin}(probe_{i})"] + [f".{p}(t_{i}_{p})" for p, _ in k.levels]
            for o in net.outputs:
                ports.append(f"o_{i}_{j}_{o}")
                decls.append(f"output o_{i}_{j}_{o};")
                conn.append(f".{o}(o_{i}_{j}_{o})")
                loads.append((f"o_{i}_{j}_{o}", lim["output_load_pF"]))
            body.append(f"{net.full} u_{i}_{j} ({', '.join(conn)});")
        for e in k.edges:
            for a in ANALYSES:
                tag = f"c{i}_{e}_{a}"
                queries.append((tag, a, e, f"in_{i}", f"probe_{i}"))
                where[tag] = (k, e, a)
    top = "kipin_direct"
    text = fill(TCL / "sta_direct_netlist.v", at=True, section="7.3", what=f"{drv.full} driving copies of each pin",
                top=top, ports=", ".join(ports), declarations="\n".join(decls), body="\n".join(body))
    return text, drive, cases_, loads, queries, where


def sta_figures(lib: str, driver: str, sta: StaRun, where: dict) -> list[StaPoint]:
    """Driver arc delay, output edge and load from each report."""
    d_out = next(iter(combinational_info(lib, driver).outputs))
    out = []
    for tag, (k, e, a) in where.items():
        rep = parse_report(sta.reports[tag], tag)
        if rep.analysis != a:
            raise RunFailed(f"OpenSTA query {tag}: path type {rep.analysis}, asked {a}")
        if rep.startpoint != f"in_{k.index}" or rep.endpoint != f"probe_{k.index}":
            raise RunFailed(f"OpenSTA query {tag}: path {rep.startpoint} -> {rep.endpoint}")
        start = rep.point(f"in_{k.index}")
        if start.edge != e:
            raise RunFailed(f"OpenSTA query {tag}: the input starts with a {start.edge} edge, asked {e}")
        if abs(start.slew - k.slew_ns) > 1e-6 + 1e-3 * k.slew_ns:
            raise RunFailed(f"OpenSTA query {tag}: input transition {start.slew:g} ns, the point's is {k.slew_ns:g} ns")
        pt = rep.point(f"d_{k.index}/{d_out}")
        if pt.cap is None:
            raise RunFailed(f"OpenSTA query {tag}: no load at the driver's output")
        out.append(StaPoint(lib, k.cell, k.pin, k.copies, e, k.state, a, pt.delay, pt.edge, pt.cap, k.slew_ns))
    return out
