"""Gate of the specification, section 7.3: direct transistor runs against OpenSTA.

The kit inverter of each library (limits.toml [driver] cell, inv_2), its input an ideal ramp of each
Liberty transition of [driver] input_slews_ns (both edges), drives 1 to 8 copies ([driver]
copies_min..copies_max) of every input pin of every written cell, the copies' other inputs held at
each state of the pin (kipin.states.combinational_states with the cell's three_state functions)
and each copy's output loaded by the specification's fixed load (section 5.1). A state of some pin
edges only is run on those (the pin's edge is the driver's output edge); a copy output disabled
when the edge starts floats on its load from the state's z_start level (direct_decks). None of these
slews is a point the rule of section 5.3 was chosen on (config/kipin.toml [pincap], chosen by
python -m kipin.gates.rule_choice on the points of [rule_choice]).

With KIPIN_SAMPLE set (kipin/sample.py; config/ci_sample.toml for `make test`), the plan runs only
the copy counts of the sample's [direct] copies (every state, both edges and every [driver] input
slew still run); the record names the sample. The main job's leave-out run (kipin.run
leave_out_misses, run(roles={"listed"})) plans the same way.

ngspice side (kipin/gates/direct_decks.py, this gate's own decks and netlist reader: refnet for
sky130_fd_sc_hdll, the written kind's netlist files for hd; Kipin's raw reader and measurement code
are not used): the driver's delay at the header's delay thresholds and the transition at the loaded
pins, at each point; and a capacitor sweep of the driver alone at each input slew, from which each
point's delay-effective capacitance per copy is read (kipin/gates/ceff.py): the plain capacitor of
the same driver delay, less the point's wire, over the copies (7.3 (c)). A reference run that passed
its checks is kept under <cache>/direct/ by a key made from the deck's text and the contents of the
netlists it includes, and not run again.

OpenSTA side (kipin/gates/direct_sta.py, kipin/gates/tcl/sta_delay.tcl): the same delay from Kipin's
written Liberty in min and max analysis, and from the same Liberty with its capacitance ranges
removed (nominal.lib in the gate's folder), each driver input given its point's transition.

Verdict (kipin/gates/direct_verdict.py), the specification's bound max(delay_rel x ngspice,
delay_abs_ps), the worst point decides:
(a) nominal: on the library without ranges, at every point whose loaded pins switch their cell's
    output, OpenSTA's delay against ngspice's in that state, within the bound either way. A pin edge
    whose best single value misses the bound in ngspice alone (7.3 (c)) is a format-limit class: its
    points are judged at the wider bound ([direct] format_limit_factor) and stand on the unmet list
    as waivers with the best value's figure and Kipin's.
(b) range: for each (library, cell, pin, copies, input edge, input slew), OpenSTA's min-analysis
    delay against the least ngspice delay over the pin's states, its max-analysis delay against the
    greatest, each within the bound either way: min not later and max not earlier (the range bounds
    every state, held states included), min not earlier and max not later (the range is no wider
    than the points need). The record and the report also give each end of the written range against
    the least (greatest) delay-effective capacitance per copy over the pin edge's points, not judged.
(c) the delay-effective capacitance of every point, and per class the best single value with its
    worst error (ceff.best_single): a pin edge's switching points (the nominal's class) and, per
    range end, the points of the fastest (min) or slowest (max) state at each copy count, input edge
    and slew; ngspice alone, no OpenSTA. A range end whose best single value misses the bound is a
    format-limit class as well: its (b) points are judged at the wider bound, waivers on the unmet list.
A point's state is switching when the pin's edge changes the cell's output value, a change between
driven and disabled (three-state) included: a three-state enable pin's enabling and disabling edges
are switching, a data pin with its output disabled is held.
The load N*C must lie off the driver's index_2 values (else the point is undecided). Anything
missing, garbled or unparsed fails the gate. A point where OpenSTA's driver output edge is not the
driver's fails; its two delays are still recorded (item "wrong_edge").

Each reference deck holds one library, cell, pin, input slew and first edge, at most [direct]
deck_copies_max copies (direct_decks.deck_groups); [direct] workers decks run at once, the largest first.

Run: [KIPIN_SAMPLE=config/ci_sample.toml] python -m kipin.gates.direct [--corner NAME] [--library LIB ...]
     [--cell CELL ...] [--liberty LIB=PATH ...]
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs, sample
from ..errors import KipinError
from ..netlists import kit
from . import ceff, record
from .cellnets import combinational_info
from .common import ANALYSES, EDGES, gate_limits, gate_run_setup, settings, thresholds
from .direct_decks import (Case, sampled_slews, SpicePoint, copy_counts, deck_groups, driver_edges, plan,  # noqa: F401
                           spice_deck, spice_figures, sweep_caps, sweep_deck, sweep_figures, wire_key)
from .direct_sta import StaPoint, sta_figures, sta_netlist  # noqa: F401
from .direct_verdict import (CAPACITANCE, NOMINAL, Compared, DirectVerdict, format_classes, judge,
                             range_end_points, switching_states, verdict_limits, wire_loads)
from .spice_ref import run_ngspice
from .sta_run import run_sta
from .written import (capacitance_not_mean, driver_index2, pin_capacitance, read_written,
                      without_edge_capacitances, without_ranges, written_range)


# ================================================================ runner
@dataclass
class Result:
    verdict: DirectVerdict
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
    slews: tuple = ()
    ceffs: dict = field(default_factory=dict)      # point key -> pF per copy, or the reason it has none
    switching: frozenset = frozenset()
    out_edge: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)     # (library, cell, pin, pin edge) -> written range
    # (library, cell, pin, pin edge) -> (greatest range min, least range max, points) that 7.3 (b)'s first
    # sentence allows, per copy in pF (ceff.room), or the reason it could not be measured: read by 7.4
    room: dict = field(default_factory=dict)


def driver_slews(slews=None) -> tuple:
    """The driver's input transitions (ns): limits.toml [driver] input_slews_ns unless given."""
    lim = inputs.limits()
    out = tuple(float(x) for x in (slews if slews is not None else lim.get("driver", {}).get("input_slews_ns", ())))
    if not out or any(not (x > 0 and math.isfinite(x)) for x in out):
        raise KipinError(f"driver input slews {out} are not positive numbers of ns", "config/limits.toml [driver]")
    return out


def point_key(p) -> tuple:
    return (p.library, p.cell, p.pin, p.copies, p.edge, p.state, p.slew_ns)


def run(corner: str | None = None, libraries: list[str] | None = None, liberty: dict | None = None,
        workdir: Path | None = None, roles: set | None = None, slews=None, load_cells: set | None = None) -> Result:
    """Run both sides of the gate and judge. liberty overrides the written library per kit library
    (for development against another Liberty file); workdir defaults to <build>/gates/direct; roles
    limits the loaded cells to those roles of the cell list (the main job's leave-out step judges the
    listed cells only: a support cell is never left out, its miss fails the gate step); slews
    replaces the driver's input slews (kipin.gates.rule_choice runs the gate's circuits at its own);
    load_cells limits the loaded cells to those short names (the faults gate runs the gate in a fault's
    copy on the cell of the fault's arc alone; the driver drives them as ever). A run that loads no
    cell is an error."""
    conf, lim = settings(), gate_limits()
    given = slews is not None
    slews = driver_slews(slews)
    if not given:       # slews given (the rule choice's own points) are run as they are
        slews = sampled_slews(slews, sample.table("direct"), sample.path())
    counts = copy_counts(lim["copies"], sample.table("direct"), sample.path())
    cor, libs, workdir, libpaths = gate_run_setup("direct", corner, libraries, liberty, workdir)
    plans = {lib: plan(lib, counts, slews, roles) for lib in libs}
    if load_cells is not None:
        plans = only_cells(plans, load_cells)
    vlim = verdict_limits()
    caps, index2, wires, switching, nominal_libs, mean_libs = {}, {}, {}, set(), {}, {}
    ranges, entry_problems, mean_caps = {}, [], {}
    out_edge = out_edges(libs, lim["driver"])
    for lib in libs:
        drv = combinational_info(lib, lim["driver"])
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
            for pe in EDGES:
                ranges[(lib, cell, pin, pe)] = written_range(wl.cells[kit.full_name(lib, cell)], pin, pe, str(wl.path))
        for k in plans[lib]:
            for e in EDGES:
                for a in ANALYSES:
                    caps[(lib, k.cell, k.pin, e, a)] = pin_capacitance(
                        wl.cells[kit.full_name(lib, k.cell)], k.pin, out_edge[e], a, str(wl.path))[0]
                caps[(lib, k.cell, k.pin, e, NOMINAL)] = pin_capacitance(
                    nl.cells[kit.full_name(lib, k.cell)], k.pin, out_edge[e], "max", str(nl.path))[0]
                mean_caps[(lib, k.cell, k.pin, e, CAPACITANCE)] = pin_capacitance(
                    ml.cells[kit.full_name(lib, k.cell)], k.pin, out_edge[e], "max", str(ml.path))[0]
        wires.update(wire_loads(lib, plans[lib], caps, index2[lib], vlim["index_clearance_rel"],
                                float(conf["index_nudge_rel"])))
        switching |= switching_states(lib, plans[lib])
    spice, sweeps, problems = simulate(cor, libs, plans, slews, conf, lim, wires, workdir)
    problems = entry_problems + problems
    ceffs = point_ceffs(spice, sweeps, wires)
    pe_points = pin_edge_points(spice, sweeps, ceffs, wires, out_edge)
    fpoints = {key: [pt for pt, p in pts if (p.library, p.cell, p.pin, p.state) in switching]
               for key, pts in pe_points.items()}
    # the classes of (a) (a pin edge's switching points) and of (b) (each range end's points)
    fpoints.update(range_end_points(pe_points))
    formats, fproblems = format_classes({k: v for k, v in fpoints.items() if v}, vlim)
    problems += fproblems
    sta, mean_sta = [], []
    for lib in libs:
        text, drive, cases_, loads, queries, where = sta_netlist(lib, plans[lib], lim["driver"], lim, wires)
        nom_where = {tag: w for tag, w in where.items() if w[2] == "max"}
        nom_queries = [q for q in queries if q[0] in nom_where]
        for name, path, qs, wh, label in (("sta", libpaths[lib], queries, where, None),
                                          ("sta_nominal", nominal_libs[lib], nom_queries, nom_where, NOMINAL),
                                          ("sta_capacitance", mean_libs[lib], nom_queries, nom_where, CAPACITANCE)):
            run_ = run_sta(workdir / lib / name, path, text, "kipin_direct", slews[0], drive, cases_, loads, qs)
            pts = sta_figures(lib, lim["driver"], run_, wh)
            if label is None:
                sta += pts
            elif label == NOMINAL:
                sta += [dataclasses.replace(p, analysis=NOMINAL) for p in pts]
            else:
                mean_sta += [dataclasses.replace(p, analysis=CAPACITANCE) for p in pts]
    planned = [(k.library, k.cell, k.pin, k.copies, k.state, k.slew_ns, k.edges) for lib in libs for k in plans[lib]]
    v = judge(planned, spice, sta, caps, index2, out_edge, vlim, problems, wires, frozenset(switching),
              ranges, ceffs, formats)
    alone = measure_alone(planned, spice, mean_sta, mean_caps, index2, out_edge, vlim, frozenset(switching), wires)
    return Result(v, spice, sta, cor.name, libs, index2, caps, wires, alone, slews, ceffs, frozenset(switching),
                  out_edge, ranges, range_room(pe_points, vlim))


def range_room(pe_points: dict, lim: dict) -> dict:
    """{(library, cell, pin, pin edge): (greatest range min, least range max, points)} per copy (pF), from
    every state's points of each pin edge (pin_edge_points; ceff.room), or the reason it could not be
    measured."""
    out = {}
    for key, pts in sorted(pe_points.items()):
        try:
            lo, hi = ceff.room([pt for pt, _ in pts], lim["delay_rel"], lim["delay_abs_ps"])
            out[key] = (lo, hi, len(pts))
        except KipinError as exc:
            out[key] = str(exc)
    return out


def only_cells(plans: dict, cells: set) -> dict:
    """The plans ({library: [Case]}) with the loads of those cells alone; a name that is no cell of the
    cell list is an error, and so is a plan left with no load."""
    known = {e.names[lib] for e in inputs.read_cells() for lib in plans}
    unknown = sorted(set(cells) - known)
    if unknown:
        raise KipinError(f"no cell {', '.join(unknown)} in the cell list", "config/cells.txt")
    out = {lib: [k for k in cases if k.cell in cells] for lib, cases in plans.items()}
    if not any(out.values()):
        raise KipinError(f"no written cell of {', '.join(plans)} among {', '.join(sorted(cells))} to load "
                         "(left out of the written library?)")
    return out


def simulate(cor, libs: list, plans: dict, slews: tuple, conf: dict, lim: dict, wires: dict,
             workdir: Path) -> tuple[list, dict, list]:
    """Every reference deck (one per library, cell, pin, input slew and first edge, of at most [direct]
    deck_copies_max copies: deck_groups; one sweep per library and slew) on [direct] workers at once, the largest decks first: the ngspice
    points, {(library, slew, input edge): ceff.Sweep} and the reasons of whatever failed."""
    caps = sweep_caps(conf)
    jobs = []
    for lib in libs:
        for slew in slews:
            jobs.append(("sweep", lib, slew, None, sweep_deck(lib, cor, slew, caps, lim["driver"], conf)))
        for cases in deck_groups(plans[lib], conf["deck_copies_max"]):
            jobs.append(("points", lib, cases[0].slew_ns, cases,
                         spice_deck(lib, cor, cases, lim["driver"], conf, lim, wires)))

    def one(j):
        kind, lib, slew, cases, (deck, _) = j
        tag = f"sweep_{slew:g}" if kind == "sweep" else deck_tag(cases)
        try:
            return run_ngspice(deck, workdir / lib / "ngspice" / tag)
        except KipinError as exc:
            return exc

    jobs.sort(key=job_size, reverse=True)
    with ThreadPoolExecutor(max_workers=max(1, int(conf["workers"]))) as pool:
        values = list(pool.map(one, jobs))
    spice, sweeps, problems = [], {}, []
    for (kind, lib, slew, cases, (deck, names)), vals in zip(jobs, values):
        if isinstance(vals, KipinError):
            problems.append(f"{lib} slew {slew:g} ns {'sweep' if kind == 'sweep' else deck_tag(cases)}: {vals}")
            continue
        derate = thresholds(lib, cor.name)["slew_derate_from_library"]
        if kind == "points":
            pts, probs = spice_figures(cases, names, vals, lim["convergence_rel"], float(conf["settle_fraction"]),
                                       cor.voltage, derate)
            spice += pts
            problems += probs
            continue
        curves, probs = sweep_figures(caps, names, vals, lim["convergence_rel"], float(conf["settle_fraction"]),
                                      cor.voltage)
        if probs:
            problems += [f"{lib} slew {slew:g} ns sweep: {p}" for p in probs]
            continue
        for e, pts in curves.items():
            try:
                sweeps[(lib, slew, e)] = ceff.Sweep(tuple(c for c, _ in pts), tuple(d for _, d in pts),
                                                    f"{lib} slew {slew:g} ns input {e}")
            except KipinError as exc:
                problems.append(str(exc))
    return spice, sweeps, problems


def deck_tag(cases: list) -> str:
    """The folder name of one points deck: cell, pin, input slew, first edge and its first case."""
    k = cases[0]
    return f"{k.cell}_{k.pin}_{k.slew_ns:g}_{k.first}_{k.index}"


def job_size(job: tuple) -> int:
    """A deck's size for the order of the runs: the copies it holds times the edges each is run on; a
    sweep (the driver alone) 0, so that the sweeps run last."""
    kind, _, _, cases, (deck, _) = job
    if kind == "sweep":
        return 0
    return sum(k.copies * len(k.edges) for k in cases)


def out_edges(libs: list, driver: str) -> dict:
    """The driver's output edge for each input edge, the same in every library (else an error)."""
    got = {lib: driver_edges(lib, driver) for lib in libs}
    if len({tuple(sorted(v.items())) for v in got.values()}) > 1:
        raise KipinError("the drivers of the libraries have different senses")
    return next(iter(got.values()))


def pin_edge_points(spice: list, sweeps: dict, ceffs: dict, wires: dict, out_edge: dict) -> dict:
    """{(library, cell, pin, pin edge): [(ceff.Point, SpicePoint)]} of the ngspice points that have
    a delay-effective capacitance (each with its sweep, copies, wire and delay)."""
    out: dict = {}
    for p in spice:
        if isinstance(ceffs.get(point_key(p)), float):
            pt = ceff.Point(sweeps[(p.library, p.slew_ns, p.edge)], p.copies,
                            wires.get((p.library, p.cell, p.pin, p.copies, p.state), 0.0), p.delay_ns)
            out.setdefault((p.library, p.cell, p.pin, out_edge[p.edge]), []).append((pt, p))
    return out


def point_ceffs(spice: list, sweeps: dict, wires: dict) -> dict:
    """{point key: delay-effective capacitance per copy (pF)}, or the reason a point has none."""
    out = {}
    for p in spice:
        sw = sweeps.get((p.library, p.slew_ns, p.edge))
        if sw is None:
            out[point_key(p)] = f"no capacitor sweep of {p.library} at slew {p.slew_ns:g} ns, input {p.edge}"
            continue
        try:
            out[point_key(p)] = ceff.per_copy(sw, p.delay_ns, p.copies,
                                              wires.get((p.library, p.cell, p.pin, p.copies, p.state), 0.0))
        except KipinError as exc:
            out[point_key(p)] = str(exc)
    return out


def measure_alone(planned, spice, sta, caps, index2, out_edge, vlim, switching, wires) -> list[Compared]:
    """The points of OpenSTA with `capacitance` alone, compared as (a) compares its own: a measurement
    for the unmet list, not a verdict (its failures are not the gate's)."""
    scratch = judge(planned, spice, [dataclasses.replace(p, analysis=NOMINAL) for p in sta],
                    {k[:4] + (NOMINAL,): c for k, c in caps.items()}, index2, out_edge, vlim, [], wires, switching)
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


def class_figures(res: Result) -> list[dict]:
    """Per class of 7.3 (c) (a pin edge's nominal, or one end of its range): the best single value in
    ngspice alone and its figure, Kipin's written value (the nominal, or the range end) and its figure
    in (a) or (b) (worst point over the bound at factor 1, OpenSTA against ngspice), the factor judged
    at. "nominal_pF" is the written value of the class's entry."""
    v = res.verdict
    out = []
    for key, fc in sorted(v.formats.items(), key=lambda kv: (kv[0][:4], kv[1].end)):
        analysis = NOMINAL if fc.end == "nominal" else fc.end
        pts = [c for c in v.compared if c.analysis == analysis and (c.library, c.cell, c.pin) == key[:3]
               and res.out_edge.get(c.edge) == key[3]]
        kipin_ratio = max((abs(c.error_ns) / (c.allowed_ns(v.limits) / c.factor) for c in pts), default=None)
        in_edge = next((e for e, o in res.out_edge.items() if o == key[3]), "")
        if fc.end == "nominal":
            written = res.caps.get((key[0], key[1], key[2], in_edge, NOMINAL))
        else:
            rng = res.ranges.get(key[:4])
            written = (rng[0] if fc.end == "min" else rng[1]) if rng else None
        out.append({"library": key[0], "cell": key[1], "pin": key[2], "pin_edge": key[3], "end": fc.end,
                    "best_pF": fc.best_pF, "best_ratio": fc.best_ratio, "points": fc.points, "factor": fc.factor,
                    "nominal_pF": written, "kipin_ratio": kipin_ratio})
    return out


def report(res: Result) -> str:
    v = res.verdict
    lim = v.limits
    lines = [f"Gate 7.3 (direct transistor runs), corner {res.corner}: {'PASS' if v.passed else 'FAIL'}",
             f"driver input slews {', '.join(f'{s:g}' for s in res.slews)} ns; limit: max({lim['delay_rel']:.0%} of "
             f"ngspice, {lim['delay_abs_ps']:g} ps), either way; {len(v.compared)} delay points judged, "
             f"{len(v.range_ends)} range ends given against the delay-effective capacitance (not judged), "
             f"{len(v.failures)} failures"]
    for lib in res.libraries:
        w = v.worst(lib)
        if w is None:
            lines.append(f"  {lib}: nothing compared")
            continue
        lines.append(f"  {lib}: worst {w.where()}: OpenSTA {w.sta_ns * 1e3:.3f} ps, ngspice {w.spice_ns * 1e3:.3f} ps, "
                     f"error {w.error_ns * 1e3:+.3f} ps ({w.error_ns / w.spice_ns:+.2%}), {w.ratio(lim):.2f} of the limit")
        for a in (*ANALYSES, NOMINAL):
            items = [c for c in v.compared if c.library == lib and c.analysis == a]
            if items:
                big = max(items, key=lambda c: (c.ratio(lim), c.where()))
                lines.append(f"    {a}: worst {big.error_ns / big.spice_ns:+.2%} ({big.ratio(lim):.2f} of the limit "
                             f"{'later' if big.side == 'late' else 'earlier' if big.side == 'early' else 'either way'}) "
                             f"at {big.where()}")
        for r in (r for r in v.range_ends if r.library == lib):
            lines.append(f"    range {r.where()}: written {r.written_pF * 1e3:.4f} fF, delay-effective "
                         f"{r.ceff_pF * 1e3:.4f} fF over {r.points} points, {r.rel:+.2%}")
    for c in class_figures(res):
        entry = "nominal" if c["end"] == "nominal" else f"range {c['end']}"
        lines.append(f"  (c) {c['library']} {c['cell']}/{c['pin']} {c['pin_edge']} {entry}: best single value "
                     f"{c['best_pF'] * 1e3:.4f} fF at {c['best_ratio']:.2f} of the bound; written "
                     f"{(c['nominal_pF'] or float('nan')) * 1e3:.4f} fF at "
                     f"{(c['kipin_ratio'] if c['kipin_ratio'] is not None else float('nan')):.2f}"
                     f"{'; format limit: judged at ' + format(c['factor'], 'g') + ' times the bound' if c['factor'] != 1 else ''}")
    for f in v.failures:
        lines.append(f"  FAIL {f}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Gate of the specification, section 7.3: direct transistor runs")
    ap.add_argument("--corner")
    ap.add_argument("--library", action="append")
    ap.add_argument("--liberty", action="append", default=[], help="LIB=PATH: judge this Liberty instead of the written one")
    ap.add_argument("--cell", action="append", help="load only this cell (short name; the driver drives it as ever)")
    args = ap.parse_args(argv)
    acc = inputs.limits()["accuracy"]
    limit = (f"max(delay_rel x ngspice, delay_abs_ps) = max({acc['delay_rel']:.0%}, {acc['delay_abs_ps']:g} ps), "
             "the worst point: (a) nominal capacitances alone at switching points, either way; (b) min analysis "
             "against the least and max analysis against the greatest ngspice delay over the pin's states, either "
             "way; format-limit classes (7.3 (c)) in (a) and (b) at "
             f"{verdict_limits()['format_factor']:g} times the bound (config/kipin.toml [direct] "
             "format_limit_factor, the specification's wider bound, section 7 preamble)")
    try:
        over = dict(x.split("=", 1) for x in args.liberty)
        res = run(args.corner, args.library, over or None, load_cells=set(args.cell) if args.cell else None)
    except KipinError as exc:
        print(f"Gate 7.3 (direct transistor runs): FAIL: {exc}", file=sys.stderr)
        record.write("direct", "7.3", False, f"the gate could not run: {exc}", limit, [], COMMAND)
        return 1
    print(report(res))
    record.write("direct", "7.3", res.verdict.passed, figure(res), limit, record_items(res), COMMAND)
    return 0 if res.verdict.passed else 1


COMMAND = "python -m kipin.gates.direct"


def figure(res: Result) -> str:
    """The gate's figure: the worst point per library, the waivers, and the failures."""
    v = res.verdict
    parts = []
    for lib in res.libraries:
        w = v.worst(lib)
        if w is not None:
            parts.append(f"{lib}: worst {w.error_ns * 1e3:+.3f} ps ({w.error_ns / w.spice_ns:+.2%}) at {w.where()}, "
                         f"{w.ratio(v.limits):.2f} of the limit")
        ends = [r for r in v.range_ends if r.library == lib]
        if ends:
            r = max(ends, key=lambda r: (r.ratio(v.limits), r.where()))
            parts.append(f"{lib}: range end furthest from the delay-effective capacitance (given, not judged) "
                         f"{r.rel:+.2%} at {r.where()}")
    for c in class_figures(res):
        if c["factor"] != 1:
            entry = "nominal" if c["end"] == "nominal" else f"range {c['end']}"
            kr = "not measured" if c["kipin_ratio"] is None else f"{c['kipin_ratio']:.2f}"
            parts.append(f"format limit {c['library']} {c['cell']}/{c['pin']} {c['pin_edge']} {entry}: best single "
                         f"value {c['best_ratio']:.2f} of the bound, Kipin's {kr}")
    parts.append(f"{len(v.compared)} points judged, {len(v.range_ends)} range ends given, {len(v.failures)} failures")
    if res.capacitance_alone:
        w = max(res.capacitance_alone, key=lambda c: (c.ratio(v.limits), c.where()))
        parts.append(f"measured, not judged: OpenSTA with capacitance alone, worst {w.error_ns / w.spice_ns:+.2%} "
                     f"at {w.where()}, {w.ratio(v.limits):.2f} of the bound")
    return "; ".join(parts)


def delay_item(c: Compared, corner: str, out_edge: dict, lim: dict, judged: bool) -> dict:
    """The record item of one delay point: part "a" (nominal) or "b" (min, max analysis) when judged,
    "alone" when measured only; pin_edge is the driver's output edge of c's input edge (out_edge)."""
    part = ("a" if c.analysis == NOMINAL else "b") if judged else "alone"
    return {"part": part, "corner": corner, "library": c.library, "cell": c.cell, "pin": c.pin,
            "copies": c.copies, "slew_ns": c.slew_ns, "edge": c.edge, "pin_edge": out_edge.get(c.edge),
            "analysis": c.analysis, "state": c.state, "load_pF": c.load_pF, "spice_ns": c.spice_ns,
            "sta_ns": c.sta_ns, "error_rel": c.error_ns / c.spice_ns, "allowed_ns": c.allowed_ns(lim),
            "side": c.side, "ok": c.ratio(lim) <= 1 and not c.wrong_edge, "bound_factor": c.factor,
            "judged": judged, **({"wrong_edge": c.wrong_edge} if c.wrong_edge else {})}


def range_item(r, corner: str, lim: dict) -> dict:
    """The record item of one range end of 7.3 (b) (part "b-range"): the report's figure in capacitance
    terms, given and not judged ("judged": false; "ok" says only whether it lies within range_rel)."""
    return {"part": "b-range", "corner": corner, "library": r.library, "cell": r.cell, "pin": r.pin,
            "pin_edge": r.pin_edge, "end": r.end, "written_pF": r.written_pF, "ceff_pF": r.ceff_pF,
            "rel": r.rel, "limit_rel": lim["range_rel"], "points": r.points, "judged": False,
            "ok": r.ratio(lim) <= 1}


def record_items(res: Result) -> list[dict]:
    """The record's items, each with its part of 7.3: "a" and "b" (delay points), "b-range" (range
    ends), "c" (per pin edge: the best single value of the nominal), "c-range" (per range end: the best
    single value over the points of the fastest (min) or slowest (max) state), "c-point" (the delay-effective capacitance and
    edge rate of each ngspice point), "alone" (measured, not judged) and failures."""
    lim = res.verdict.limits
    items = [delay_item(c, res.corner, res.out_edge, lim, True) for c in res.verdict.compared]
    items += [delay_item(c, res.corner, res.out_edge, lim, False) for c in res.capacitance_alone]
    items += [range_item(r, res.corner, lim) for r in res.verdict.range_ends]
    in_edge = {o: e for e, o in res.out_edge.items()}
    for (lib, cell, pin, pe), rng in sorted(res.ranges.items()):
        items.append({"part": "pin", "corner": res.corner, "library": lib, "cell": cell, "pin": pin, "pin_edge": pe,
                      "nominal_pF": res.caps.get((lib, cell, pin, in_edge.get(pe), NOMINAL)),
                      "range_pF": list(rng) if rng else None, "ok": True})
    for (lib, cell, pin, pe), room in sorted(res.room.items()):
        base = {"part": "b-room", "corner": res.corner, "library": lib, "cell": cell, "pin": pin, "pin_edge": pe,
                "judged": False}
        if isinstance(room, str):
            items.append({**base, "why": room, "ok": False})
        else:
            items.append({**base, "min_greatest_pF": room[0] if math.isfinite(room[0]) else None,
                          "max_least_pF": room[1], "points": room[2], "ok": True})
    for c in class_figures(res):
        items.append({"part": "c" if c["end"] == "nominal" else "c-range", "corner": res.corner, **c,
                      "ok": c["kipin_ratio"] is not None and c["kipin_ratio"] <= c["factor"]})
    for p in res.spice:
        ce = res.ceffs.get(point_key(p))
        items.append({"part": "c-point", "corner": res.corner, "library": p.library, "cell": p.cell, "pin": p.pin,
                      "copies": p.copies, "slew_ns": p.slew_ns, "edge": p.edge, "pin_edge": res.out_edge.get(p.edge),
                      "state": p.state, "switching": (p.library, p.cell, p.pin, p.state) in res.switching,
                      "spice_delay_ns": p.delay_ns, "pin_transition_ns": p.pin_transition_ns,
                      "wire_pF": res.wires.get((p.library, p.cell, p.pin, p.copies, p.state), 0.0),
                      "ceff_pF": ce if isinstance(ce, float) else None,
                      **({} if isinstance(ce, float) else {"why": ce}), "ok": isinstance(ce, float)})
    items += [{"corner": res.corner, "failure": f, "ok": False} for f in res.verdict.failures]
    return items


if __name__ == "__main__":
    sys.exit(main())
