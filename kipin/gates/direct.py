"""Gate of the specification, section 7.3: direct transistor runs against OpenSTA.

The kit inverter (the specification's driver, section 7.3: inv_2) of each library drives 1 to 8
copies of every input pin of every written cell, the copies' other inputs held at each state of the
pin (kipin.states.combinational_states) and each copy's output loaded by the specification's fixed
load (section 5.1). The driver's input is an ideal ramp of the Liberty transition config/kipin.toml
[direct] transition_ns, both edges. (The specification's list of driver input slews, section 7.3,
is not built yet: it stands on the unmet list.)

The reference is this module's own ngspice decks (kipin/gates/decks/direct_*.sp, one per library
and cell so that the runs share the cores) and code path: ngspice's `meas` gives the delay from the
driver's input to its output at the header's delay thresholds, echoed as text; Kipin's raw reader
and measurement code are not used. For sky130_fd_sc_hdll the decks' subcircuits come from
kipin/gates/refnet.py, its own reader of the kit's CDL, not from Kipin's CDL conversion; hd decks
include the written kind's netlist files. A reference run that passed its checks is kept under
<cache>/direct/ by a key made from the deck's text and the contents of the netlists Kipin wrote
(reference_key), and not run again. OpenSTA computes the same delay (kipin/gates/tcl/sta_delay.tcl)
from Kipin's written Liberty in min analysis and in max analysis, and from the same Liberty with its
capacitance ranges removed (nominal.lib in the gate's folder), for each input edge.

Verdict (kipin/gates/direct_verdict.py judge), each point within max(delay_rel x ngspice,
delay_abs_ps), the specification's bound of section 7.3; the worst point decides:
(a) nominal: on the library without ranges, at every point whose loaded pins switch their cell's
    output, OpenSTA's delay against ngspice's in that state (items of analysis "nominal");
(b) range: for each (library, cell, pin, copies, input edge), OpenSTA's min-analysis delay against
    the least ngspice delay over the pin's states and its max-analysis delay against the greatest.
    Held states are judged at the wider bound of config/kipin.toml [direct] held_states_factor (on
    the unmet list with its figure). The second half of (b), a range no wider than the points need,
    is not built yet (unmet list).
The load N*C must lie off the driver's index_2 values (else the point is undecided). Anything
missing, garbled or unparsed fails the gate. A point where OpenSTA's driver output edge is not the
driver's fails; its two delays are still recorded (item "wrong_edge").

Run: python -m kipin.gates.direct [--corner NAME] [--library LIB ...]
"""
from __future__ import annotations

import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs, results, states
from ..errors import KipinError, RunFailed
from ..netlists import kit
from . import record
from .cellnets import combinational_info, instance, reference_nets
from .common import (ANALYSES, DECKS, EDGES, TCL, fill, gate_limits, gate_run_setup, input_ramp, model_lines, num,
                     settings, thresholds)
from .direct_verdict import (CAPACITANCE, NOMINAL, Compared, Verdict, held_states, judge, switching_states, verdict_limits,
                             wire_loads)
from .spice_ref import echo, meas_at, meas_delay, run_ngspice
from .sta_run import StaRun, parse_report, run_sta
from .written import (capacitance_not_mean, driver_index2, pin_capacitance, read_written,
                      without_edge_capacitances, without_ranges)
# ================================================================ the plan and its figures
@dataclass(frozen=True)
class Case:
    """One driver circuit: the driver loaded by `copies` copies of cell/pin in one state."""
    index: int
    library: str
    cell: str
    pin: str
    state: str           # label, e.g. "B=1" ("-" for a one-input cell)
    levels: tuple        # ((pin, level), ...)
    copies: int


@dataclass(frozen=True)
class SpicePoint:
    library: str
    cell: str
    pin: str
    copies: int
    edge: str            # the driver's input edge
    state: str
    delay_ns: float


@dataclass(frozen=True)
class StaPoint:
    library: str
    cell: str
    pin: str
    copies: int
    edge: str            # the driver's input edge
    state: str
    analysis: str        # min or max
    delay_ns: float
    out_edge: str        # the driver's output edge OpenSTA reports
    load_pF: float       # the driver's load OpenSTA reports


def plan(lib: str, driver: str, copies: tuple[int, int], roles: set | None = None) -> list[Case]:
    """Every (cell, pin, state, copies) of the cells written to lib's library (cells the main job
    left out because they missed this gate stand on the unmet list with their error instead); with
    roles, only the cells of those roles of the cell list ("listed", "support")."""
    out = []
    gone = {r["cell"] for r in results.left_out(lib)}
    for entry in inputs.read_cells():
        cell = entry.names[lib]
        if cell in gone or (roles is not None and entry.role not in roles):
            continue
        net = combinational_info(lib, cell)
        for pin in net.inputs:
            for st in states.combinational_states(net.inputs, net.outputs, pin):
                for n in range(copies[0], copies[1] + 1):
                    out.append(Case(len(out), lib, cell, pin, st.label(), st.others, n))
    return out


def spice_deck(lib: str, corner: inputs.Corner, cases: list[Case], driver: str, conf: dict, lim: dict,
               wires: dict | None = None) -> tuple[str, dict]:
    """The deck of one library and {meas name: (what, case index, edge or check)} it echoes."""
    th = thresholds(lib, corner.name)
    vdd = corner.voltage
    tl = input_ramp(th, vdd, conf["transition_ns"], conf["lead_ns"], conf["settle_ns"])
    refs, netlist_text = reference_nets(lib, sorted({driver} | {k.cell for k in cases}), corner.process)
    drv = refs[driver]
    if len(drv.inputs) != 1 or len(drv.outputs) != 1:
        raise KipinError(f"driver {drv.full} must have one input and one output")
    d_in, (d_out, d_fn) = drv.inputs[0], next(iter(drv.outputs.items()))
    nets = {c: refs[c] for c in sorted({k.cell for k in cases})}
    load = lim["output_load_pF"]
    lines = []
    for k in cases:
        net = nets[k.cell]
        lines.append(f"* case {k.index}: {k.cell} {k.pin} state {k.state} copies {k.copies}")
        lines.append(instance(f"d{k.index}", drv, {d_in: "drv_in", d_out: f"n{k.index}"}))
        wire = (wires or {}).get((lib, k.cell, k.pin, k.copies, k.state))
        if wire:
            lines.append(f"Cw{k.index} n{k.index} 0 {num(wire * 1e-12)}")
        for j in range(k.copies):
            conn = {k.pin: f"n{k.index}"}
            conn.update({p: ("vpwr" if v else "0") for p, v in k.levels})
            conn.update({o: f"o{k.index}_{j}_{o.lower()}" for o in net.outputs})
            lines.append(instance(f"u{k.index}_{j}", net, conn))
            for o in net.outputs:
                lines.append(f"C{k.index}_{j}_{o.lower()} o{k.index}_{j}_{o.lower()} 0 {num(load * 1e-12)}")
    # driver's output edge for each input edge, from its function
    d_after = {"rise": states.evaluate(d_fn, {d_in: 1}), "fall": states.evaluate(d_fn, {d_in: 0})}
    d_edge = {e: ("rise" if d_after[e] else "fall") for e in EDGES}
    if d_after["rise"] == d_after["fall"]:
        raise KipinError(f"driver {drv.full} output {d_fn!r} does not follow its input")
    names: dict[str, tuple] = {}
    max_step = conf["max_step_ps"] * 1e-12
    runs = []
    for step, tmax in ((1, max_step), (2, max_step / 2)):
        meas = []
        for k in cases:
            net = nets[k.cell]
            for e in EDGES:
                nm = f"kd{step}_{k.index}_{e[0]}"
                meas.append(meas_delay(nm, "drv_in", vdd * th[f"input_threshold_pct_{e}"] / 100, e,
                                       f"n{k.index}", vdd * th[f"output_threshold_pct_{d_edge[e]}"] / 100, d_edge[e]))
                names[nm] = ("delay", step, k.index, e)
            if step == 2:
                # settled before the falling edge and at the end: the driver's output and the first copy's outputs
                checks = [("pre", tl.fall_start, "rise"), ("end", tl.stop - 0.01, "fall")]
                for tag, t, last in checks:
                    drv_level = d_after[last]
                    nm = f"ks_{k.index}_{tag}_d"
                    meas.append(meas_at(nm, f"n{k.index}", t))
                    names[nm] = ("settle", step, k.index, f"driver output {tag}", drv_level * vdd)
                    vals = {**dict(k.levels), k.pin: drv_level}
                    for o, fn in net.outputs.items():
                        nm = f"ks_{k.index}_{tag}_{o.lower()}"
                        meas.append(meas_at(nm, f"o{k.index}_0_{o.lower()}", t))
                        names[nm] = ("settle", step, k.index, f"copy output {o} {tag}", states.evaluate(fn, vals) * vdd)
        echoes = [echo(nm) for nm, v in names.items() if v[1] == step]
        runs.append(fill(DECKS / "direct_run.sp", step=step, tstep=num(tmax), tstop=num(tl.stop * 1e-9),
                         tmax=num(tmax), measures="\n".join(meas), echoes="\n".join(echoes)))
    deck = fill(DECKS / "direct_delay.sp", title=f"{lib} {corner.name}, driver {drv.full}",
                transition_ns=num(conf["transition_ns"]), models=model_lines(corner.process),
                includes=netlist_text, temperature=num(corner.temperature),
                vdd=num(vdd), pwl=tl.pwl, instances="\n".join(lines), runs="\n".join(runs))
    return deck, names


def spice_figures(cases: list[Case], names: dict, values: dict, conv_rel: float, settle_frac: float,
                  vdd: float) -> tuple[list[SpicePoint], list[str]]:
    """ngspice delays of the finer step, each agreeing with the coarser within conv_rel, every
    output settled; a point that fails either is absent and its reason is returned."""
    by_index = {k.index: k for k in cases}
    problems = []
    bad: set[tuple[int, str]] = set()
    for nm, what in names.items():
        if nm not in values:
            k = by_index[what[2]]
            problems.append(f"ngspice gave no {nm} ({what[0]}) for {k.library} {k.cell} {k.pin} {k.state} x{k.copies}")
            bad.update({(k.index, "rise"), (k.index, "fall")} if what[0] == "settle" else {(k.index, what[3])})
    for nm, what in names.items():
        if what[0] == "settle" and nm in values and abs(values[nm] - what[4]) > settle_frac * vdd:
            k = by_index[what[2]]
            problems.append(f"{k.library} {k.cell} {k.pin} {k.state} x{k.copies}: {what[3]} is {values[nm]:.4g} V, "
                            f"not within {settle_frac:g} of the supply of {what[4]:.4g} V")
            bad.update({(k.index, "rise"), (k.index, "fall")})
    out = []
    for k in cases:
        for e in EDGES:
            coarse, fine = values.get(f"kd1_{k.index}_{e[0]}"), values.get(f"kd2_{k.index}_{e[0]}")
            if (k.index, e) in bad or coarse is None or fine is None:
                continue
            if fine <= 0:
                problems.append(f"{k.library} {k.cell} {k.pin} {k.state} x{k.copies} {e}: delay {fine:.4g} s is not positive")
                continue
            if abs(coarse - fine) > conv_rel * abs(fine):
                problems.append(f"{k.library} {k.cell} {k.pin} {k.state} x{k.copies} {e}: delay changed from "
                                f"{coarse * 1e12:.4f} to {fine * 1e12:.4f} ps when the time step was halved")
                continue
            out.append(SpicePoint(k.library, k.cell, k.pin, k.copies, e, k.state, fine * 1e9))
    return out, problems


def sta_netlist(lib: str, cases: list[Case], driver: str, lim: dict,
                wires: dict | None = None) -> tuple[str, list, list, list, list, dict]:
    """Verilog of every case of lib, with its ports: drive ports, case analysis, loads, queries."""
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
        drive.append(f"in_{i}")
        body.append(f"{drv.full} d_{i} (.{d_in}(in_{i}), .{d_out}(probe_{i}));")
        wire = (wires or {}).get((lib, k.cell, k.pin, k.copies, k.state))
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
        for e in EDGES:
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
        pt = rep.point(f"d_{k.index}/{d_out}")
        if pt.cap is None:
            raise RunFailed(f"OpenSTA query {tag}: no load at the driver's output")
        out.append(StaPoint(lib, k.cell, k.pin, k.copies, e, k.state, a, pt.delay, pt.edge, pt.cap))
    return out



# ================================================================ runner
@dataclass
class Result:
    verdict: Verdict
    spice: list
    sta: list
    corner: str
    libraries: list
    index2: dict
    caps: dict
    wires: dict = field(default_factory=dict)
    # measured, not judged: OpenSTA with `capacitance` alone (ranges, rise and fall removed) at every
    # switching point, against the bound of (a); the unmet list shows the worst (section 7.5)
    capacitance_alone: list = field(default_factory=list)


def run(corner: str | None = None, libraries: list[str] | None = None, liberty: dict | None = None,
        workdir: Path | None = None, roles: set | None = None) -> Result:
    """Run both sides of the gate and judge. liberty overrides the written library per kit library
    (for development against another Liberty file); workdir defaults to <build>/gates/direct; roles
    limits the loaded cells to those roles of the cell list (the main job's leave-out step judges the
    listed cells only: a support cell is never left out, its miss fails the gate step)."""
    conf, lim = settings(), gate_limits()
    # the written libraries first: a missing one stops the gate before any simulation
    cor, libs, workdir, libpaths = gate_run_setup("direct", corner, libraries, liberty, workdir)
    plans = {lib: plan(lib, lim["driver"], lim["copies"], roles) for lib in libs}
    vlim = verdict_limits()
    caps, index2, out_edge, wires, held, switching, nominal_libs, mean_libs = {}, {}, None, {}, set(), set(), {}, {}
    entry_problems: list[str] = []
    mean_caps: dict = {}
    for lib in libs:
        drv = combinational_info(lib, lim["driver"])
        d_in, d_fn = drv.inputs[0], next(iter(drv.outputs.values()))
        oe = {e: ("rise" if states.evaluate(d_fn, {d_in: 1 if e == "rise" else 0}) else "fall") for e in EDGES}
        if out_edge is not None and oe != out_edge:
            raise KipinError("the drivers of the libraries have different senses")
        out_edge = oe
        cells = [kit.full_name(lib, c) for c in sorted({k.cell for k in plans[lib]} | {lim["driver"]})]
        wl = read_written(libpaths[lib], cells)
        # (a): the same library with its capacitance ranges removed, read by OpenSTA and by this gate
        nominal_libs[lib] = nominal_library(libpaths[lib], workdir / lib / "nominal.lib")
        mean_libs[lib] = capacitance_library(nominal_libs[lib], workdir / lib / "capacitance.lib")
        ml = read_written(mean_libs[lib], cells)
        nl = read_written(nominal_libs[lib], cells)
        index2[lib] = driver_index2(wl, drv.full)
        for cell, pin in sorted({(k.cell, k.pin) for k in plans[lib]}):
            why = capacitance_not_mean(wl.cells[kit.full_name(lib, cell)], pin)
            if why:
                entry_problems.append(f"{lib} {why}")
        for k in plans[lib]:
            for e in EDGES:
                for a in ANALYSES:
                    caps[(lib, k.cell, k.pin, e, a)] = pin_capacitance(
                        wl.cells[kit.full_name(lib, k.cell)], k.pin, oe[e], a, str(wl.path))[0]
                caps[(lib, k.cell, k.pin, e, NOMINAL)] = pin_capacitance(
                    nl.cells[kit.full_name(lib, k.cell)], k.pin, oe[e], "max", str(nl.path))[0]
                mean_caps[(lib, k.cell, k.pin, e, CAPACITANCE)] = pin_capacitance(
                    ml.cells[kit.full_name(lib, k.cell)], k.pin, oe[e], "max", str(ml.path))[0]
        wires.update(wire_loads(lib, plans[lib], caps, index2[lib], vlim["index_clearance_rel"],
                                float(conf["index_nudge_rel"])))
        held |= held_states(lib, plans[lib])
        switching |= switching_states(lib, plans[lib])
    # one reference deck per library and cell, so that the runs share the cores
    groups = [(lib, cell, [k for k in plans[lib] if k.cell == cell])
              for lib in libs for cell in sorted({k.cell for k in plans[lib]})]
    decks = [spice_deck(lib, cor, cases, lim["driver"], conf, lim, wires) for lib, cell, cases in groups]

    def simulate(i):
        lib, cell, _ = groups[i]
        return run_ngspice(decks[i][0], workdir / lib / "ngspice" / cell)

    with ThreadPoolExecutor(max_workers=max(1, int(conf["workers"]))) as pool:
        values = list(pool.map(simulate, range(len(groups))))
    spice, sta, problems, mean_sta = [], [], list(entry_problems), []
    for (lib, cell, cases), (deck, names), vals in zip(groups, decks, values):
        pts, probs = spice_figures(cases, names, vals, lim["convergence_rel"], float(conf["settle_fraction"]),
                                   cor.voltage)
        spice += pts
        problems += probs
    for lib in libs:
        text, drive, cases_, loads, queries, where = sta_netlist(lib, plans[lib], lim["driver"], lim, wires)
        run_ = run_sta(workdir / lib / "sta", libpaths[lib], text, "kipin_direct", conf["transition_ns"],
                       drive, cases_, loads, queries)
        sta += sta_figures(lib, lim["driver"], run_, where)
        nom_where = {tag: w for tag, w in where.items() if w[2] == "max"}
        run_ = run_sta(workdir / lib / "sta_nominal", nominal_libs[lib], text, "kipin_direct", conf["transition_ns"],
                       drive, cases_, loads, [q for q in queries if q[0] in nom_where])
        sta += [dataclasses.replace(p, analysis=NOMINAL)
                for p in sta_figures(lib, lim["driver"], run_, nom_where)]
        run_ = run_sta(workdir / lib / "sta_capacitance", mean_libs[lib], text, "kipin_direct", conf["transition_ns"],
                       drive, cases_, loads, [q for q in queries if q[0] in nom_where])
        mean_sta += [dataclasses.replace(p, analysis=CAPACITANCE)
                     for p in sta_figures(lib, lim["driver"], run_, nom_where)]
    planned = [(k.library, k.cell, k.pin, k.copies, k.state) for lib in libs for k in plans[lib]]
    v = judge(planned, spice, sta, caps, index2, out_edge, vlim, problems, frozenset(held), wires,
              frozenset(switching))
    alone = measure_alone(planned, spice, mean_sta, mean_caps, index2, out_edge, vlim, frozenset(switching), wires)
    return Result(v, spice, sta, cor.name, libs, index2, caps, wires, alone)


def measure_alone(planned, spice, sta, caps, index2, out_edge, vlim, switching, wires) -> list[Compared]:
    """The points of OpenSTA with `capacitance` alone, compared as (a) compares its own: a measurement
    for the unmet list, not a verdict (its failures are not the gate's)."""
    scratch = judge(planned, spice, [dataclasses.replace(p, analysis=NOMINAL) for p in sta],
                    {k[:4] + (NOMINAL,): c for k, c in caps.items()}, index2, out_edge, vlim, [], frozenset(),
                    wires, switching)
    return [dataclasses.replace(c, analysis=CAPACITANCE) for c in scratch.compared if c.analysis == NOMINAL]


def nominal_library(liberty: Path, out: Path) -> Path:
    """Write liberty with its capacitance ranges removed to out (section 7.3 (a)); a library that
    holds no range, or whose ranges do not all go, is an error."""
    text = Path(liberty).read_text()
    stripped, n = without_ranges(text)
    if n == 0:
        raise KipinError("the written library holds no capacitance range to remove for section 7.3 (a)", liberty)
    if "_capacitance_range" in stripped:
        raise KipinError("a capacitance range is left after removing every range line", liberty)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(stripped)
    return out


def capacitance_library(nominal: Path, out: Path) -> Path:
    """Write the library without ranges (nominal_library) with its rise_capacitance and
    fall_capacitance removed too, so that OpenSTA takes `capacitance` for both edges."""
    stripped, n = without_edge_capacitances(Path(nominal).read_text())
    if n == 0:
        raise KipinError("the library holds no rise_capacitance or fall_capacitance to remove", nominal)
    if re.search(r"^\s*(?:rise|fall)_capacitance\b", stripped, flags=re.M):
        raise KipinError("a rise or fall capacitance is left after removing every such line", nominal)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(stripped)
    return out


def report(res: Result) -> str:
    v = res.verdict
    lim = v.limits
    lines = [f"Gate 7.3 (direct transistor runs), corner {res.corner}: {'PASS' if v.passed else 'FAIL'}",
             f"limit: max({lim['delay_rel']:.0%} of ngspice, {lim['delay_abs_ps']:g} ps); "
             f"{len(v.compared)} points compared, {len(v.failures)} failures"]
    for lib in res.libraries:
        w = v.worst(lib)
        if w is None:
            lines.append(f"  {lib}: nothing compared")
            continue
        rel = w.error_ns / w.spice_ns
        lines.append(f"  {lib}: worst {w.where()}: OpenSTA {w.sta_ns * 1e3:.3f} ps, ngspice {w.spice_ns * 1e3:.3f} ps, "
                     f"error {w.error_ns * 1e3:+.3f} ps ({rel:+.2%}), {w.ratio(lim):.2f} of the limit; "
                     f"driver index_2 {', '.join(f'{x:g}' for x in res.index2.get(lib, []))} pF")
        for a in (*ANALYSES, NOMINAL):
            items = [c for c in v.compared if c.library == lib and c.analysis == a]
            if items:
                big = max(items, key=lambda c: abs(c.error_ns))
                rl = max(items, key=lambda c: abs(c.error_ns / c.spice_ns))
                lines.append(f"    {a}: largest error {big.error_ns * 1e3:+.3f} ps at {big.where()}; largest relative "
                             f"{rl.error_ns / rl.spice_ns:+.2%} at {rl.where()}")
    for f in v.failures:
        lines.append(f"  FAIL {f}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Gate of the specification, section 7.3: direct transistor runs")
    ap.add_argument("--corner")
    ap.add_argument("--library", action="append")
    ap.add_argument("--liberty", action="append", default=[], help="LIB=PATH: judge this Liberty instead of the written one")
    args = ap.parse_args(argv)
    acc = inputs.limits()["accuracy"]
    limit = (f"max(delay_rel x ngspice, delay_abs_ps) = max({acc['delay_rel']:.0%}, {acc['delay_abs_ps']:g} ps), "
             "the worst point: (a) nominal capacitances alone at switching points, (b) ranges in min and max "
             f"analysis; held states in (b) {settings().get('held_states_factor', 1.0):g} times that "
             "(the specification's wider bound, section 7 preamble; config/kipin.toml [direct])")
    try:
        over = dict(x.split("=", 1) for x in args.liberty)
        res = run(args.corner, args.library, over or None)
    except KipinError as exc:
        print(f"Gate 7.3 (direct transistor runs): FAIL: {exc}", file=sys.stderr)
        record.write("direct", "7.3", False, f"the gate could not run: {exc}", limit, [], COMMAND)
        return 1
    print(report(res))
    record.write("direct", "7.3", res.verdict.passed, figure(res), limit, record_items(res), COMMAND)
    return 0 if res.verdict.passed else 1


COMMAND = "python -m kipin.gates.direct"


def figure(res: Result) -> str:
    """The gate's figure: the worst point per library, and the failures."""
    v = res.verdict
    parts = []
    for lib in res.libraries:
        w = v.worst(lib)
        if w is not None:
            parts.append(f"{lib}: worst {w.error_ns * 1e3:+.3f} ps ({w.error_ns / w.spice_ns:+.2%}) at {w.where()}, "
                         f"{w.ratio(v.limits):.2f} of the limit")
    parts.append(f"{len(v.compared)} points compared, {len(v.failures)} failures")
    if res.capacitance_alone:
        w = max(res.capacitance_alone, key=lambda c: c.ratio(v.limits))
        parts.append(f"measured, not judged: OpenSTA with capacitance alone, worst {w.error_ns / w.spice_ns:+.2%} "
                     f"at {w.where()}, {w.ratio(v.limits):.2f} of the bound")
    return "; ".join(parts)


def record_items(res: Result) -> list[dict]:
    lim = res.verdict.limits
    def item(c: Compared, judged: bool) -> dict:
        return {"corner": res.corner, "library": c.library, "cell": c.cell, "pin": c.pin, "copies": c.copies,
                "edge": c.edge, "analysis": c.analysis, "state": c.state, "load_pF": c.load_pF,
                "spice_ns": c.spice_ns, "sta_ns": c.sta_ns, "error_rel": c.error_ns / c.spice_ns,
                "allowed_ns": c.allowed_ns(lim), "ok": c.ratio(lim) <= 1 and not c.wrong_edge,
                "bound_factor": c.factor, "judged": judged,
                **({"wrong_edge": c.wrong_edge} if c.wrong_edge else {})}

    items = [item(c, True) for c in res.verdict.compared]
    items += [item(c, False) for c in res.capacitance_alone]
    items += [{"corner": res.corner, "failure": f, "ok": False} for f in res.verdict.failures]
    return items


if __name__ == "__main__":
    sys.exit(main())
