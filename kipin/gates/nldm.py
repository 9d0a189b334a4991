"""Gate of the specification, section 7.5, for the NLDM tables: every table of every timing arc of
every cell in each written library (<build>/liberty/<library>__<corner>.lib) against the gate's own
ngspice runs: cell_rise, cell_fall, rise_transition and fall_transition of combinational arcs (one per
`when` where the library has them) and of three_state_enable arcs, and cell_rise and rise_transition
(0 -> Z), cell_fall and fall_transition (1 -> Z) of three_state_disable arcs.

Plan (kipin/gates/nldm_plan.py): each timing group is judged as the behaviour its timing_type names;
the state of the other inputs each table is measured in comes from the kit's function and
three_state strings: a `when` arc's own state, the enabling edge from the opposite level, the
disabling edge from each driven level. Where the written arcs do not cover what the function gives
(an arc missing, doubled, or a switching state covered by no `when` or by two), the gate fails.

Points: each table at the points of config/kipin.toml [nldm_gate] `points` (kipin.gates.nldm_verdict
table_points), chosen from the table's own index: off the grid in both axes, one in the last interval
of both; a three_state_disable table, indexed by input transition alone, at the index_1 part of each
entry (off its grid, one in its last interval). A table that does not have the shape its timing_type
names (a disable table with a load axis, an enable table without a load axis), and a table the
timing_type names that the arc lacks (a disable arc without its transition tables, of which OpenSTA
warns), fails by name (nldm_verdict.shape_failures); a table is compared with the reference of the
timing_type it is written under.

The reference (kipin/gates/nldm_spice.py) is this gate's own ngspice deck
(kipin/gates/decks/nldm_*.sp), one per library and cell, each figure read from ngspice's `meas`: one
instance per point, state and input edge, the edge made from ngspice's operating point at the levels
before it (no history of an earlier edge in the cell's internal nodes), its input an ideal ramp of
the point's Liberty transition, its output
loaded by a plain capacitor of the point's load (an enable's output starting disabled at the opposite
level by `.ic`), or for a disable arc held by an ideal source at the rail opposite its driven level,
the delay ending when that source's current has fallen to config [three_state]
disable_current_fraction of its value when the edge starts, the transition the time between the
current's crossings of the header's upper and lower slew thresholds of the output edge (fractions of
that value) divided by slew_derate_from_library. For sky130_fd_sc_hdll the cell's
subcircuit comes from kipin/gates/refnet.py, the gates' own reader of the kit's CDL; sky130_fd_sc_hd
decks include the written kind's netlist file (kipin/gates/cellnets.py reference_nets). Reference runs
that passed are kept in the cache of kipin/gates/spice_ref.py.

OpenSTA gives the library's value (kipin/gates/nldm_sta.py, kipin/gates/tcl/sta_delay.tcl): the cell
driven from an input port with the point's transition, its output port loaded by the point's load
(a disable point: the specification's fixed load, which a table without a load axis does not read),
the other inputs held by set_case_analysis; the delay and output edge from report_checks (a
three-state arc's path ending with the table's output edge), the transition the arc's own "Slew ="
from report_dcalc (0Z and 1Z included; report_checks prints at the pin a slew merged over the pin's
arc sets), and report_edges confirming that
OpenSTA times the written arc: its `when` (as OpenSTA's condition under the case constants) and its
sense. OpenSTA times three_state_disable arcs through report_checks like other arcs, so a disable
table's value is OpenSTA's own reading, not an interpolation of this gate's.

Verdict (kipin/gates/nldm_verdict.py judge): each figure within max(delay_rel x ngspice, delay_abs_ps)
(the specification's bound, section 7.5); OpenSTA's output edge the function's; anything missing,
doubled, unparsed or undecided fails, and so does any message OpenSTA prints reading the library
(its figures are still compared and reported); the worst point per library, timing type and table is
reported.

Run: python -m kipin.gates.nldm [--corner NAME] [--library LIB ...] [--cell CELL ...] [--liberty LIB=PATH ...]
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import inputs, paths
from ..errors import KipinError, RunFailed
from . import record
from .common import gate_limits, gate_run_setup
from .nldm_plan import Arc, Inst, arc_state, instances, output_edge, plan  # noqa: F401 (the gate's parts, for its tests)
from .nldm_spice import spice_deck, spice_figures
from .nldm_sta import TOP, sta_figure, sta_figures, sta_netlist  # noqa: F401
from .nldm_verdict import TYPE_TABLES, Verdict, judge
from .spice_ref import run_ngspice
from .sta_run import run_sta
from .written import cell_names, read_written

COMMAND = "python -m kipin.gates.nldm"


def settings() -> dict:
    """config/kipin.toml [nldm_gate], every key this gate reads present, and [three_state]
    disable_current_fraction (the definition of a disable delay) as `disable_current_fraction`."""
    all_ = inputs.settings()
    conf = all_.get("nldm_gate")
    where = paths.CONFIG / "kipin.toml"
    if conf is None:
        raise KipinError("no [nldm_gate] table (the gate of the specification, section 7.5, for NLDM tables)", where)
    need = ("points", "index_clearance_rel", "lead_ns", "settle_ns", "settle_fraction", "stop_before_ns",
            "max_step_ps", "disable_max_step_ps", "workers", "match_rel")
    missing = [k for k in need if k not in conf]
    if missing:
        raise KipinError(f"[nldm_gate] lacks {', '.join(missing)}", where)
    rule = conf["points"]
    if not rule or any(not isinstance(r, list) or len(r) != 2 for r in rule):
        raise KipinError(f"[nldm_gate] points must be pairs [where in index_1, where in index_2]: {rule!r}", where)
    f = all_.get("three_state", {}).get("disable_current_fraction")
    if isinstance(f, bool) or not isinstance(f, (int, float)) or not 0 < f < 1:
        raise KipinError(f"[three_state] disable_current_fraction is {f!r}, not a fraction between 0 and 1", where)
    return {**conf, "disable_current_fraction": float(f)}


def verdict_limits(conf: dict) -> dict:
    lim = gate_limits()
    return {"delay_rel": lim["delay_rel"], "delay_abs_ps": lim["delay_abs_ps"],
            "index_clearance_rel": float(conf["index_clearance_rel"]), "match_rel": float(conf["match_rel"])}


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


def message_failures(lib: str, messages: str) -> list[str]:
    """One failure per distinct line OpenSTA printed reading or constraining lib."""
    lines = list(dict.fromkeys(ln.strip() for ln in messages.splitlines() if ln.strip()))
    return [f"{lib}: OpenSTA printed reading the library (section 8.1 allows no message): {ln}" for ln in lines]


def plan_libraries(libs: list[str], libpaths: dict, conf: dict, lim: dict, cells: list[str] | None) -> dict:
    """{lib: (arcs, planned, tables, instances, failures)} of the written libraries (of the named cells
    alone where cells is given: short names)."""
    plans = {}
    for lib in libs:
        names = cell_names(libpaths[lib])
        if cells:
            prefix = inputs.library(lib)["prefix"]
            unknown = [c for c in cells if prefix + c not in names]
            if unknown:
                raise KipinError(f"cells {', '.join(unknown)} are not in the written {lib}", libpaths[lib])
            names = [prefix + c for c in cells]
        wl = read_written(libpaths[lib], names)
        arcs, planned, tables, fails = plan(lib, wl, conf["points"], lim["output_load_pF"])
        plans[lib] = (arcs, planned, tables, instances(arcs, planned), fails)
    return plans


def run(corner: str | None = None, libraries: list[str] | None = None, liberty: dict | None = None,
        workdir: Path | None = None, cells: list[str] | None = None) -> Result:
    """Both sides of the gate on every written library (or liberty[lib] instead), and the verdict."""
    conf, lim = settings(), gate_limits()
    cor, libs, workdir, libpaths = gate_run_setup("nldm", corner, libraries, liberty, workdir)
    plans = plan_libraries(libs, libpaths, conf, lim, cells)
    decks = {}
    for lib, (arcs, _, _, insts, _) in plans.items():
        for cell in sorted({a.cell for a in arcs}):
            for kind, step in (("", conf["max_step_ps"]), ("disable", conf["disable_max_step_ps"])):
                mine = [k for k in insts if arcs[k.arc].cell == cell
                        and (arcs[k.arc].timing_type == "three_state_disable") == (kind == "disable")]
                if mine:
                    decks[(lib, cell, kind)] = (mine, *spice_deck(lib, cor, cell, arcs, mine, conf, lim,
                                                                  conf["disable_current_fraction"], float(step)))

    def simulate(key):
        lib, cell, kind = key
        try:
            return run_ngspice(decks[key][1], workdir / lib / cell / f"ngspice{'_' + kind if kind else ''}"), None
        except RunFailed as exc:
            return None, f"undecided {lib} {cell}{' ' + kind if kind else ''}: the reference run failed: {exc}"

    with ThreadPoolExecutor(max_workers=max(1, int(conf["workers"]))) as pool:
        ran = dict(zip(decks, pool.map(simulate, list(decks))))
    spice, sta, problems, planned_all, tables_all = [], [], [], [], {}
    for lib in libs:
        problems += plans[lib][4]
    for key, (mine, _, names, derate) in decks.items():
        lib = key[0]
        values, failed = ran[key]
        if failed:
            problems.append(failed)
            continue
        figs, probs = spice_figures(plans[lib][0], mine, names, values, lim["convergence_rel"],
                                    float(conf["settle_fraction"]), cor.voltage, derate)
        spice += figs
        problems += probs
    for lib in libs:
        arcs, planned, tables, insts, _ = plans[lib]
        planned_all += planned
        tables_all.update(tables)
        text, drive, cases, loads, queries, where = sta_netlist(lib, arcs, insts, lim)
        try:
            run_ = run_sta(workdir / lib / "sta", libpaths[lib], text, TOP, min(k.slew_ns for k in insts),
                           drive, cases, loads, queries, lenient=True, keep_messages=True)
            problems += message_failures(lib, run_.messages)
            figs, probs = sta_figures(arcs, insts, run_, where)
            sta += figs
            problems += probs
        except RunFailed as exc:
            problems.append(f"undecided {lib}: the OpenSTA run failed: {exc}")
    v = judge(planned_all, tables_all, spice, sta, verdict_limits(conf), problems)
    return Result(v, cor.name, libs, planned_all, tables_all, spice, sta)


# ================================================================ report and record
def worst_lines(res: Result) -> list[str]:
    """The worst point of each library, timing type and table (each timing type's own tables)."""
    v, out = res.verdict, []
    for lib in res.libraries:
        for ttype, (tables, _) in TYPE_TABLES.items():
            for t in tables:
                items = [c for c in v.compared if (c.library, c.timing_type, c.table) == (lib, ttype, t)]
                if not items:
                    if any(k[0] == lib and k[4] == ttype for k in res.tables):
                        out.append(f"{lib} {ttype} {t}: nothing compared")
                    continue
                w = max(items, key=lambda c: (c.ratio(v.limits), c.where()))
                load = f"{w.load_pF:g} pF" if TYPE_TABLES[ttype][1] else "no load axis"
                out.append(f"{lib} {ttype} {t}: worst {w.cell} {w.pin}->{w.output} (state {w.state}) input {w.edge} at "
                           f"{w.slew_ns:g} ns, {load}: OpenSTA {w.sta_ns * 1e3:.3f} ps, ngspice "
                           f"{w.spice_ns * 1e3:.3f} ps, {w.error_rel:+.2%}, {w.ratio(v.limits):.2f} of the limit "
                           f"({len(items)} points)")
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
              "timing_type": c.timing_type, "group": c.group, "state": c.state, "edge": c.edge, "analysis": None,
              "copies": None, "table": c.table, "slew_ns": c.slew_ns, "load_pF": c.load_pF, "spice_ns": c.spice_ns,
              "sta_ns": c.sta_ns, "allowed_ns": c.allowed_ns(lim), "error_rel": c.error_rel, "ok": c.ok(lim),
              **({"wrong_edge": c.wrong_edge} if c.wrong_edge else {})} for c in res.verdict.compared]
    items += [{"corner": res.corner, "failure": f, "ok": False} for f in res.verdict.failures]
    return items


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Gate of the specification, section 7.5: NLDM tables")
    ap.add_argument("--corner")
    ap.add_argument("--library", action="append")
    ap.add_argument("--cell", action="append", help="short cell name: judge this cell alone (repeatable); "
                    "the gate's record is not written")
    ap.add_argument("--liberty", action="append", default=[], help="LIB=PATH: judge this Liberty instead of the written one")
    args = ap.parse_args(argv)
    try:
        acc = inputs.limits()["accuracy"]
        limit = (f"max(delay_rel x ngspice, delay_abs_ps) = max({acc['delay_rel']:.0%}, {acc['delay_abs_ps']:g} ps) "
                 "for every delay and transition at every point; OpenSTA's output edge the function's")
        over = dict(x.split("=", 1) for x in args.liberty)
        res = run(args.corner, args.library, over or None, cells=args.cell)
    except (KipinError, KeyError, ValueError) as exc:
        print(f"Gate 7.5 (NLDM tables): FAIL: {exc}", file=sys.stderr)
        record.write("nldm", "7.5", False, f"the gate could not run: {exc}",
                     "max(delay_rel x ngspice, delay_abs_ps), the specification's", [], COMMAND)
        return 1
    print(report(res))
    if args.cell:
        print(f"(cells {', '.join(args.cell)} alone: no gate record written)")
        return 0 if res.verdict.passed else 1
    record.write("nldm", "7.5", res.verdict.passed, figure(res), limit, record_items(res), COMMAND)
    return 0 if res.verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
