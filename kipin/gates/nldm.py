"""Gate of the specification, section 7.5, for the NLDM tables: every cell_rise, cell_fall,
rise_transition and fall_transition table of every timing arc of every cell in each written library
(<build>/liberty/<library>__<corner>.lib) against the gate's own ngspice runs.

Points: each table at the points of config/kipin.toml [nldm_gate] `points` (kipin.gates.nldm_verdict
table_points), chosen from the table's own index: off the grid in both axes, one in the last interval
of both. The arc's other inputs are held at its `when` state, or at the first state of the function
(kipin.states) in which the pin switches the output.

The reference is this module's own ngspice deck (kipin/gates/decks/nldm_*.sp), one per library and
cell: one instance of the cell per point, its input an ideal ramp whose 0-100 % time comes from the
point's Liberty transition through the header's slew thresholds and slew_derate_from_library, its
output loaded by a plain capacitor of the point's load (the cell's other outputs by the
specification's fixed load, section 5.1). ngspice's `meas` gives the delay (header's delay thresholds) and the
output transition (header's slew thresholds; the window's time divided by slew_derate_from_library
is the Liberty transition), echoed as text; each transient runs at two largest time steps that must
agree within the specification's convergence limit (section 5.5). For sky130_fd_sc_hdll the cell's subcircuit comes
from kipin/gates/refnet.py, the gates' own reader of the kit's CDL; sky130_fd_sc_hd decks include the
written kind's netlist file (kipin/gates/cellnets.py reference_nets). Reference runs that passed are
kept in the cache of kipin/gates/spice_ref.py.

OpenSTA gives the library's value (kipin/gates/tcl/sta_delay.tcl): the cell driven from an input port
with the point's transition, its output port loaded by the point's load, the other inputs held by
set_case_analysis; the cell's delay, its output edge and transition are read from report_checks.

Verdict (kipin/gates/nldm_verdict.py judge): each figure within max(delay_rel x ngspice, delay_abs_ps)
(the specification's bound, section 7.5); OpenSTA's output edge the function's; anything missing,
doubled, unparsed or undecided fails; the worst point per library and table is reported.

Run: python -m kipin.gates.nldm [--corner NAME] [--library LIB ...] [--liberty LIB=PATH ...]
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import inputs, paths, states
from ..errors import KipinError, RunFailed
from . import record
from .cellnets import cell_net, instance, reference_nets
from .common import DECKS, EDGES, TCL, fill, gate_limits, gate_run_setup, input_ramp, model_lines, num, thresholds
from .nldm_verdict import TABLE_EDGE, Planned, SpiceFig, StaFig, Verdict, judge, table_points
from .spice_ref import echo, meas_at, meas_delay, meas_transition, run_ngspice
from .sta_run import StaRun, parse_report, run_sta
from .written import DELAY_TABLES, WrittenLib, cell_names, read_written, timing_arcs

COMMAND = "python -m kipin.gates.nldm"
TOP = "kipin_nldm"


def settings() -> dict:
    """config/kipin.toml [nldm_gate], every key this gate reads present."""
    conf = inputs.settings().get("nldm_gate")
    where = paths.CONFIG / "kipin.toml"
    if conf is None:
        raise KipinError("no [nldm_gate] table (the gate of the specification, section 7.5, for NLDM tables)", where)
    need = ("points", "index_clearance_rel", "lead_ns", "settle_ns", "settle_fraction", "max_step_ps", "workers",
            "match_rel")
    missing = [k for k in need if k not in conf]
    if missing:
        raise KipinError(f"[nldm_gate] lacks {', '.join(missing)}", where)
    rule = conf["points"]
    if not rule or any(not isinstance(r, list) or len(r) != 2 for r in rule):
        raise KipinError(f"[nldm_gate] points must be pairs [where in index_1, where in index_2]: {rule!r}", where)
    return conf


def verdict_limits(conf: dict) -> dict:
    lim = gate_limits()
    return {"delay_rel": lim["delay_rel"], "delay_abs_ps": lim["delay_abs_ps"],
            "index_clearance_rel": float(conf["index_clearance_rel"]), "match_rel": float(conf["match_rel"])}


# ================================================================ the plan
@dataclass
class Arc:
    library: str
    cell: str            # short name
    full: str
    pin: str
    output: str
    state: states.State
    out_edge: dict       # input edge -> output edge
    index: dict          # table -> (index_1, index_2)


@dataclass(frozen=True)
class Inst:
    """One instance of a cell in the reference deck: one arc at one point, both input edges."""
    index: int
    arc: int             # position in the library's arc list
    slew_ns: float
    load_pF: float


def arc_state(inputs_: list[str], output: str, fn: str, pin: str, when: str | None) -> states.State:
    """The arc's `when` state, or the first state in which pin switches the output."""
    for st in states.combinational_states(inputs_, {output: fn}, pin):
        if st.switching and (when is None or states.evaluate(when, st.levels())):
            return st
    raise KipinError(f"no state of the other inputs {'meets when ' + repr(when) + ' and ' if when else ''}"
                     f"lets {pin} switch {output} = {fn}")


def output_edge(fn: str, levels: dict, pin: str, edge: str) -> str:
    before = states.evaluate(fn, {**levels, pin: 0 if edge == "rise" else 1})
    after = states.evaluate(fn, {**levels, pin: 1 if edge == "rise" else 0})
    if before == after:
        raise KipinError(f"{pin} does not switch {fn!r} with {levels}")
    return "rise" if after > before else "fall"


def plan(lib: str, wl: WrittenLib, rule: list) -> tuple[list[Arc], list[Planned], dict]:
    """Every timing arc of every cell of the written library, its tables' points and indices."""
    prefix = inputs.library(lib)["prefix"]
    arcs, planned, tables = [], [], {}
    for full in sorted(wl.cells):
        if not full.startswith(prefix):
            raise KipinError(f"cell {full} of the written Liberty is not a {lib} cell", wl.path)
        short = full[len(prefix):]
        net = cell_net(lib, short)
        written_arcs = timing_arcs(wl, full)
        if not written_arcs:
            raise KipinError(f"cell {full} has no timing arcs", wl.path)
        for wa in written_arcs:
            what = f"{full} {wa.pin}->{wa.output}"
            if wa.timing_type != "combinational":
                raise KipinError(f"{what}: timing_type {wa.timing_type!r} is not built yet in this gate", wl.path)
            if wa.output not in net.outputs or wa.pin not in net.inputs:
                raise KipinError(f"{what}: the kit's cell has no such pins", wl.path)
            missing = [t for t in DELAY_TABLES if t not in wa.index]
            if missing:
                raise KipinError(f"{what} has no {', '.join(missing)} table", wl.path)
            fn = net.outputs[wa.output]
            st = arc_state(net.inputs, wa.output, fn, wa.pin, wa.when)
            oe = {e: output_edge(fn, st.levels(), wa.pin, e) for e in EDGES}
            arcs.append(Arc(lib, short, full, wa.pin, wa.output, st, oe, dict(wa.index)))
            for t in DELAY_TABLES:
                i1, i2 = wa.index[t]
                key = (lib, short, wa.pin, wa.output, st.label(), t)
                if key in tables:
                    raise KipinError(f"{what} (state {st.label()}): two arcs with a {t} table", wl.path)
                tables[key] = (i1, i2)
                edge = next(e for e in EDGES if oe[e] == TABLE_EDGE[t])
                for s, c in table_points(i1, i2, rule):
                    planned.append(Planned(lib, short, wa.pin, wa.output, st.label(), edge, TABLE_EDGE[t], t, s, c))
    return arcs, planned, tables


def instances(arcs: list[Arc], planned: list[Planned]) -> list[Inst]:
    """One instance per (arc, point), in the order of the plan."""
    pos = {(a.cell, a.pin, a.output, a.state.label()): n for n, a in enumerate(arcs)}
    out, seen = [], set()
    for p in planned:
        key = (pos[(p.cell, p.pin, p.output, p.state)], p.slew_ns, p.load_pF)
        if key not in seen:
            seen.add(key)
            out.append(Inst(len(out), *key))
    return out


# ================================================================ ngspice
def spice_deck(lib: str, corner: inputs.Corner, cell: str, arcs: list[Arc], insts: list[Inst], conf: dict,
               lim: dict) -> tuple[str, dict, float]:
    """The deck of one cell of lib, {meas name: what it is} and the header's slew_derate_from_library."""
    th = thresholds(lib, corner.name)
    vdd = corner.voltage
    refs, netlist_text = reference_nets(lib, [cell], corner.process)
    net = refs[cell]
    lines, names, runs = [], {}, []
    tl = None
    for k in insts:
        a = arcs[k.arc]
        tl = input_ramp(th, vdd, k.slew_ns, float(conf["lead_ns"]), float(conf["settle_ns"]))
        lines.append(f"* point {k.index}: {a.pin}->{a.output} state {a.state.label()}, "
                     f"{num(k.slew_ns)} ns, {num(k.load_pF)} pF")
        lines.append(f"Vin{k.index} in{k.index} 0 PWL({tl.pwl})")
        conn = {a.pin: f"in{k.index}", **{p: ("vpwr" if v else "0") for p, v in a.state.others}}
        conn.update({o: f"o{k.index}_{o.lower()}" for o in net.outputs})
        lines.append(instance(f"u{k.index}", net, conn))
        for o in net.outputs:
            c = k.load_pF if o == a.output else lim["output_load_pF"]
            lines.append(f"C{k.index}_{o.lower()} o{k.index}_{o.lower()} 0 {num(c * 1e-12)}")
    if tl is None:
        raise KipinError(f"{lib} {cell}: no point to simulate")
    max_step = float(conf["max_step_ps"]) * 1e-12
    for step, tmax in ((1, max_step), (2, max_step / 2)):
        meas = []
        for k in insts:
            a = arcs[k.arc]
            node = f"o{k.index}_{a.output.lower()}"
            for e in EDGES:
                oe = a.out_edge[e]
                nm = f"d{step}_{k.index}_{e[0]}"
                meas.append(meas_delay(nm, f"in{k.index}", vdd * th[f"input_threshold_pct_{e}"] / 100, e,
                                       node, vdd * th[f"output_threshold_pct_{oe}"] / 100, oe))
                names[nm] = ("delay", step, k.index, e)
                nm = f"t{step}_{k.index}_{e[0]}"
                meas.append(meas_transition(nm, node, vdd * th[f"slew_lower_threshold_pct_{oe}"] / 100,
                                            vdd * th[f"slew_upper_threshold_pct_{oe}"] / 100, oe))
                names[nm] = ("transition", step, k.index, e)
            if step == 2:
                fn = net.outputs[a.output]
                for tag, t, level in (("pre", tl.fall_start, 1), ("end", tl.stop - 0.01, 0)):
                    nm = f"s_{k.index}_{tag}"
                    meas.append(meas_at(nm, node, t))
                    want = states.evaluate(fn, {**a.state.levels(), a.pin: level}) * vdd
                    names[nm] = ("settle", step, k.index, f"output {a.output} {tag}", want)
        echoes = [echo(nm) for nm, w in names.items() if w[1] == step]
        runs.append(fill(DECKS / "nldm_run.sp", step=step, tstep=num(tmax), tstop=num(tl.stop * 1e-9),
                         tmax=num(tmax), measures="\n".join(meas), echoes="\n".join(echoes)))
    deck = fill(DECKS / "nldm_check.sp", title=f"{lib} {corner.name}, {net.full}, {len(insts)} points",
                models=model_lines(corner.process), includes=netlist_text, temperature=num(corner.temperature),
                vdd=num(vdd), instances="\n".join(lines), runs="\n".join(runs))
    return deck, names, th["slew_derate_from_library"]


def spice_figures(arcs: list[Arc], insts: list[Inst], names: dict, values: dict, conv_rel: float,
                  settle_frac: float, vdd: float, derate: float) -> tuple[list[SpiceFig], list[str]]:
    """Delay and Liberty transition of the finer step at each instance and input edge, each agreeing
    with the coarser step within conv_rel, the transition positive, the output settled; a point failing
    any is absent and its reason returned."""
    by_index = {k.index: k for k in insts}
    problems, bad = [], set()

    def label(k: Inst, e: str = "") -> str:
        a = arcs[k.arc]
        return (f"{a.library} {a.cell} {a.pin}->{a.output} (state {a.state.label()}) at {k.slew_ns:g} ns, "
                f"{k.load_pF:g} pF{' input ' + e if e else ''}")

    for nm, w in names.items():
        k = by_index[w[2]]
        if nm not in values:
            problems.append(f"undecided {label(k)}: ngspice gave no {nm} ({w[0]})")
            bad.update({(k.index, e) for e in EDGES} if w[0] == "settle" else {(k.index, w[3])})
        elif w[0] == "settle" and abs(values[nm] - w[4]) > settle_frac * vdd:
            problems.append(f"undecided {label(k)}: {w[3]} is {values[nm]:.4g} V, not within {settle_frac:g} of the "
                            f"supply of {w[4]:.4g} V")
            bad.update({(k.index, e) for e in EDGES})
    out = []
    for k in insts:
        a = arcs[k.arc]
        for e in EDGES:
            if (k.index, e) in bad:
                continue
            figs = {}
            for what, tag in (("delay", "d"), ("transition", "t")):
                coarse, fine = values.get(f"{tag}1_{k.index}_{e[0]}"), values.get(f"{tag}2_{k.index}_{e[0]}")
                if coarse is None or fine is None:
                    continue
                if what == "transition" and fine <= 0:
                    # a delay may be negative (the output crosses its threshold before the input does)
                    problems.append(f"undecided {label(k, e)}: {what} {fine:.4g} s is not positive")
                elif abs(coarse - fine) > conv_rel * abs(fine):
                    problems.append(f"undecided {label(k, e)}: {what} changed from {coarse * 1e12:.4f} to "
                                    f"{fine * 1e12:.4f} ps when the time step was halved")
                else:
                    figs[what] = fine * 1e9
            if len(figs) == 2:
                out.append(SpiceFig(a.library, a.cell, a.pin, a.output, a.state.label(), e, k.slew_ns, k.load_pF,
                                    figs["delay"], figs["transition"] / derate))
    return out, problems


# ================================================================ OpenSTA
def sta_netlist(lib: str, arcs: list[Arc], insts: list[Inst], lim: dict) -> tuple:
    """Verilog of every instance of lib, with its drive ports, case analysis, loads and queries."""
    ports, decls, body, drive, cases, loads, queries, where = [], [], [], [], [], [], [], {}
    outs = {}
    for k in insts:
        i, a = k.index, arcs[k.arc]
        outs.setdefault(a.cell, cell_net(lib, a.cell).outputs)
        ports += [f"in_{i}", f"out_{i}"]
        decls += [f"input in_{i};", f"output out_{i};"]
        drive.append((f"in_{i}", k.slew_ns))
        loads.append((f"out_{i}", k.load_pF))
        conn = [f".{a.pin}(in_{i})", f".{a.output}(out_{i})"]
        for p, v in a.state.others:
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
        for e in EDGES:
            tag = f"n{i}_{e}"
            queries.append((tag, "max", e, f"in_{i}", f"out_{i}"))
            where[tag] = (k, e)
    text = fill(TCL / "sta_direct_netlist.v", at=True, section="7.5", what="one cell per point of each NLDM table",
                top=TOP, ports=", ".join(ports), declarations="\n".join(decls), body="\n".join(body))
    return text, drive, cases, loads, queries, where


def sta_figure(a: Arc, k: Inst, e: str, text: str, tag: str) -> StaFig:
    """The cell's delay, output edge and transition, its input transition and load, from one report."""
    rep = parse_report(text, tag)
    if rep.startpoint != f"in_{k.index}" or rep.endpoint != f"out_{k.index}":
        raise RunFailed(f"OpenSTA query {tag}: path {rep.startpoint} -> {rep.endpoint}")
    if rep.point(f"in_{k.index}").edge != e:
        raise RunFailed(f"OpenSTA query {tag}: the input does not start with a {e} edge")
    pin = rep.point(f"u_{k.index}/{a.pin}")
    o = rep.point(f"u_{k.index}/{a.output}")
    if o.cap is None:
        raise RunFailed(f"OpenSTA query {tag}: no load at the cell's output")
    return StaFig(a.library, a.cell, a.pin, a.output, a.state.label(), e, k.slew_ns, k.load_pF,
                  o.delay, o.slew, o.edge, pin.slew, o.cap)


def sta_figures(arcs: list[Arc], sta: StaRun, where: dict) -> tuple[list[StaFig], list[str]]:
    """The figures of every query; a query without a report, or whose report does not read, leaves its
    point without an OpenSTA figure and its reason is returned."""
    out, problems = [], []
    for tag, (k, e) in where.items():
        a = arcs[k.arc]
        label = (f"{a.library} {a.cell} {a.pin}->{a.output} (state {a.state.label()}) at {k.slew_ns:g} ns, "
                 f"{k.load_pF:g} pF input {e}")
        if tag in sta.errors or tag not in sta.reports:
            problems.append(f"undecided {label}: {sta.errors.get(tag, f'no OpenSTA report {tag}')}")
            continue
        try:
            out.append(sta_figure(a, k, e, sta.reports[tag], tag))
        except RunFailed as exc:
            problems.append(f"undecided {label}: {exc}")
    return out, problems


# ================================================================ runner
@dataclass
class Result:
    verdict: Verdict
    corner: str
    libraries: list
    planned: list
    tables: dict
    spice: list
    sta: list


def run(corner: str | None = None, libraries: list[str] | None = None, liberty: dict | None = None,
        workdir: Path | None = None) -> Result:
    """Both sides of the gate on every written library (or liberty[lib] instead), and the verdict."""
    conf, lim = settings(), gate_limits()
    cor, libs, workdir, libpaths = gate_run_setup("nldm", corner, libraries, liberty, workdir)
    plans = {}
    for lib in libs:
        wl = read_written(libpaths[lib], cell_names(libpaths[lib]))
        arcs, planned, tables = plan(lib, wl, conf["points"])
        plans[lib] = (arcs, planned, tables, instances(arcs, planned))
    decks = {}
    for lib, (arcs, _, _, insts) in plans.items():
        for cell in sorted({a.cell for a in arcs}):
            mine = [k for k in insts if arcs[k.arc].cell == cell]
            decks[(lib, cell)] = (mine, *spice_deck(lib, cor, cell, arcs, mine, conf, lim))

    def simulate(key):
        try:
            return run_ngspice(decks[key][1], workdir / key[0] / key[1] / "ngspice"), None
        except RunFailed as exc:
            return None, f"undecided {key[0]} {key[1]}: the reference run failed: {exc}"

    with ThreadPoolExecutor(max_workers=max(1, int(conf["workers"]))) as pool:
        ran = dict(zip(decks, pool.map(simulate, list(decks))))
    spice, sta, problems, planned_all, tables_all = [], [], [], [], {}
    for (lib, cell), (mine, _, names, derate) in decks.items():
        values, failed = ran[(lib, cell)]
        if failed:
            problems.append(failed)
            continue
        figs, probs = spice_figures(plans[lib][0], mine, names, values, lim["convergence_rel"],
                                    float(conf["settle_fraction"]), cor.voltage, derate)
        spice += figs
        problems += probs
    for lib in libs:
        arcs, planned, tables, insts = plans[lib]
        planned_all += planned
        tables_all.update(tables)
        text, drive, cases, loads, queries, where = sta_netlist(lib, arcs, insts, lim)
        try:
            run_ = run_sta(workdir / lib / "sta", libpaths[lib], text, TOP, min(k.slew_ns for k in insts),
                           drive, cases, loads, queries, lenient=True)
            figs, probs = sta_figures(arcs, run_, where)
            sta += figs
            problems += probs
        except RunFailed as exc:
            problems.append(f"undecided {lib}: the OpenSTA run failed: {exc}")
    v = judge(planned_all, tables_all, spice, sta, verdict_limits(conf), problems)
    return Result(v, cor.name, libs, planned_all, tables_all, spice, sta)


# ================================================================ report and record
def worst_lines(res: Result) -> list[str]:
    v, out = res.verdict, []
    for lib in res.libraries:
        for t in DELAY_TABLES:
            w = v.worst(lib, t)
            if w is None:
                out.append(f"{lib} {t}: nothing compared")
                continue
            out.append(f"{lib} {t}: worst {w.cell} {w.pin}->{w.output} input {w.edge} at {w.slew_ns:g} ns, "
                       f"{w.load_pF:g} pF: OpenSTA {w.sta_ns * 1e3:.3f} ps, ngspice {w.spice_ns * 1e3:.3f} ps, "
                       f"{w.error_rel:+.2%}, {w.ratio(v.limits):.2f} of the limit")
    return out


def report(res: Result) -> str:
    v = res.verdict
    lim = v.limits
    lines = [f"Gate 7.5 (NLDM tables), corner {res.corner}: {'PASS' if v.passed else 'FAIL'}",
             f"limit: max({lim['delay_rel']:.0%} of ngspice, {lim['delay_abs_ps']:g} ps); {len(res.tables)} tables, "
             f"{len(v.compared)} figures compared, {len(v.failures)} failures"]
    lines += [f"  {x}" for x in worst_lines(res)]
    lines += [f"  FAIL {f}" for f in v.failures]
    return "\n".join(lines)


def figure(res: Result) -> str:
    v = res.verdict
    return "; ".join(worst_lines(res) + [f"{len(res.tables)} tables, {len(v.compared)} figures compared, "
                                         f"{len(v.failures)} failures"])


def record_items(res: Result) -> list[dict]:
    lim = res.verdict.limits
    items = [{"corner": res.corner, "library": c.library, "cell": c.cell, "pin": c.pin, "output": c.output,
              "state": c.state, "edge": c.edge, "analysis": None, "copies": None, "table": c.table,
              "slew_ns": c.slew_ns, "load_pF": c.load_pF, "spice_ns": c.spice_ns, "sta_ns": c.sta_ns,
              "allowed_ns": c.allowed_ns(lim), "error_rel": c.error_rel, "ok": c.ok(lim),
              **({"wrong_edge": c.wrong_edge} if c.wrong_edge else {})} for c in res.verdict.compared]
    items += [{"corner": res.corner, "failure": f, "ok": False} for f in res.verdict.failures]
    return items


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Gate of the specification, section 7.5: NLDM tables")
    ap.add_argument("--corner")
    ap.add_argument("--library", action="append")
    ap.add_argument("--liberty", action="append", default=[], help="LIB=PATH: judge this Liberty instead of the written one")
    args = ap.parse_args(argv)
    try:
        acc = inputs.limits()["accuracy"]
        limit = (f"max(delay_rel x ngspice, delay_abs_ps) = max({acc['delay_rel']:.0%}, {acc['delay_abs_ps']:g} ps) "
                 "for every delay and transition at every point; OpenSTA's output edge the function's")
        over = dict(x.split("=", 1) for x in args.liberty)
        res = run(args.corner, args.library, over or None)
    except (KipinError, KeyError, ValueError) as exc:
        print(f"Gate 7.5 (NLDM tables): FAIL: {exc}", file=sys.stderr)
        record.write("nldm", "7.5", False, f"the gate could not run: {exc}",
                     "max(delay_rel x ngspice, delay_abs_ps), the specification's", [], COMMAND)
        return 1
    print(report(res))
    record.write("nldm", "7.5", res.verdict.passed, figure(res), limit, record_items(res), COMMAND)
    return 0 if res.verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
