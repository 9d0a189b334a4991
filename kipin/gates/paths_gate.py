"""Gate of the specification, section 7.4: whole timed paths, transistors against OpenSTA.

Each path of config/kipin.toml [[direct.paths]] is several cells in series (stages "cell.pin", or
"cell.pin P=1 ..." naming side-input levels), the other inputs of each stage held at the first state
in which the pin switches the output between driven levels and which agrees with the levels named
(kipin/gates/paths_def.py), the last stage driving the path's load. Each row is run at every fanout
of [direct] path_fanouts (every net between two stages loads that many copies of the next stage's
pin, the copies off the path held at the same levels, each output loaded by fanout_output_load_pF)
and every input slew of path_slews_ns. ngspice simulates the chains as transistors
(kipin/gates/paths_spice.py, decks kipin/gates/decks/path_*.sp, one per input slew) from an ideal
ramp at the path's input, both edges; OpenSTA (kipin/gates/paths_sta.py) gives the path delay from
the same input to the same output three times: with Kipin's written Liberty in min analysis and in
max analysis, and with the same Liberty with its capacitance ranges removed
(kipin.gates.direct.nominal_library, the analysis labelled "nominal", as 7.3 (a) does), in max
analysis. Each is judged against the ngspice delay of the same path and input edge, per library,
within path_rel (the specification's limit, section 7.4) either way:

* nominal (the estimate): within path_rel of ngspice;
* min analysis: not later than ngspice by more than path_rel (it bounds every state), and not
  earlier by more than path_rel;
* max analysis: not earlier than ngspice by more than path_rel, and not later by more than path_rel.

A min (max) figure earlier (later) than ngspice by more than path_rel is judged at [direct]
format_limit_factor times path_rel (the specification's wider bound, section 7 preamble) only where
its class (the config row's points in that library and analysis) is a measured limit of the format:
OpenSTA on the room library (kipin/gates/paths_room.py: every range of the paths' pins moved to the
ends that still bound every state by 7.3 (b), measured by gate 7.3 in ngspice) still misses path_rel
on the same side at some point of the class, so no value the range entries can carry meets it. Such
points stand on the unmet list as waivers with their figures; where the room library meets path_rel,
or the room was not measured (gate 7.3's record of this run missing), they are judged at path_rel.

The edge OpenSTA reports at every stage's output must be the one the cells' functions give, in
every analysis. OpenSTA holds each stage's side inputs as case constants; in both of its runs it
must have exactly one enabled arc at each stage, the written Liberty's arc for the held levels (its
`when`, or none where the pin has one arc, and its sense); anything else is a failure. The worst
point reported is the one of greatest error over the bound it is judged at. The transistors are the
written kind's netlists; for sky130_fd_sc_hdll, the kit's CDL read by the gates' own reader
(kipin/gates/refnet.py through kipin/gates/cellnets.py), as in 7.3.

Run: python -m kipin.gates.paths_gate [--corner NAME] [--library LIB ...] [--liberty LIB=PATH ...]
(after python -m kipin.gates.direct on the same build, whose record holds the range room)
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs
from ..errors import KipinError
from . import common, paths_room, record, spice_ref, sta_run
from .common import ANALYSES, EDGES
from .direct import nominal_library
from .direct_verdict import NOMINAL
from .paths_def import SpicePath, StaPath, stage_arcs, timed_paths
# names other modules and tests take from this module
from .paths_def import Stage, TimedPath, skipped_paths  # noqa: F401
from .paths_spice import held_text, spice_deck, spice_figures
from .paths_sta import TOP, sta_figures, sta_netlist, stage_arc_problems


# ================================================================ figures and verdict
# every analysis is judged either way (the specification, section 7.4): the nominal within path_rel
# of ngspice; min analysis not later (it bounds every state) and not earlier (it times what runs)
# than ngspice by more than path_rel; max analysis not earlier and not later
JUDGED = (NOMINAL, *ANALYSES)


@dataclass(frozen=True)
class PathCompared:
    library: str
    path: str
    edge: str
    analysis: str        # min, max or nominal (the library with its ranges removed)
    spice_ns: float
    sta_ns: float
    side: str = "both"   # every item of 7.4 is judged either way
    factor: float = 1.0  # the wider bound's factor of a measured format-limit waiver (format_limit), else 1
    nominal_rel: float | None = None   # the nominal's error at the same path and edge (min and max items)

    @property
    def rel(self) -> float:
        return (self.sta_ns - self.spice_ns) / self.spice_ns

    def excess_rel(self) -> float:
        """The relative error in the judged direction: later (late), earlier (early) or either (both)."""
        return {"late": self.rel, "early": -self.rel}.get(self.side, abs(self.rel))

    def ratio(self, path_rel: float) -> float:
        """The error over the bound this item is judged at (factor x path_rel)."""
        return self.excess_rel() / (path_rel * self.factor)

    @property
    def waiver(self) -> bool:
        return self.factor != 1

    def where(self) -> str:
        return f"{self.library} path {self.path} input {self.edge} {self.analysis}"


def worst_of(items: list, path_rel: float = 1.0) -> PathCompared | None:
    """The item of greatest error over the bound it is judged at (ratio); on equal ratios the first by
    library, path, input edge and analysis, so the choice does not depend on the items' order."""
    ordered = sorted(items, key=lambda c: (c.library, c.path, c.edge, c.analysis))
    return max(ordered, key=lambda c: c.ratio(path_rel), default=None)


@dataclass
class PathVerdict:
    path_rel: float
    compared: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    format_factor: float = 1.0
    classes: list = field(default_factory=list)    # paths_room.PathClass of every class measured

    @property
    def passed(self) -> bool:
        return not self.failures and bool(self.compared)

    def worst(self, library: str | None = None, analysis: str | None = None) -> PathCompared | None:
        """The worst compared item over its bound (worst_of), of one library and analysis if given."""
        return worst_of([c for c in self.compared if (library is None or c.library == library)
                         and (analysis is None or c.analysis == analysis)], self.path_rel)

    @property
    def waivers(self) -> list:
        return [c for c in self.compared if c.waiver]


def judge_paths(planned: list[tuple], spice: list[SpicePath], sta: list[StaPath], expected_edges: dict,
                path_rel: float, problems: list[str] = (), format_factor: float = 1.0,
                room_sta: list[StaPath] | None = None, room_problems: dict | None = None,
                rows: dict | None = None) -> PathVerdict:
    """The verdict of section 7.4.

    planned: (library, path) of every path (both input edges, and the analyses of JUDGED, are planned)
    sta: OpenSTA's figures, analysis min or max on the written library, NOMINAL on it with its ranges removed
    expected_edges: (library, path, input edge) -> the edge at each stage's output
    format_factor: the wider bound's factor (config/kipin.toml [direct] format_limit_factor, at most the
    specification's wider_bound_max_factor)
    room_sta: OpenSTA's min and max figures on the room library (kipin/gates/paths_room.py), the
    measurement of the format limit; room_problems: library -> why its room library is not whole
    rows: (library, path) -> its config row (the class); by default the path name up to its first "/"

    Every analysis is judged either way within path_rel of ngspice. Where a min (max) figure lies
    earlier (later) than ngspice past path_rel, its class (the row's points in that library and
    analysis) is measured on the room library (paths_room.measure_class): a measured format limit
    judges the class's points past path_rel at format_factor times it, each a waiver with its figure;
    else, or where the measurement is undecided, they are judged at path_rel. A missing figure leaves
    its point undecided (a failure); OpenSTA's stage output edges must be the cells' in every analysis.
    """
    v = PathVerdict(path_rel, format_factor=format_factor)
    v.failures.extend(problems)
    if not planned:
        v.failures.append("nothing to judge: no planned path")
        return v
    sp, st = {}, {}
    for p in spice:
        k = (p.library, p.path, p.edge)
        if k in sp:
            v.failures.append(f"ngspice path delay given twice: {k}")
        sp[k] = p
    for p in sta:
        k = (p.library, p.path, p.edge, p.analysis)
        if k in st:
            v.failures.append(f"OpenSTA path delay given twice: {k}")
        st[k] = p
    for lib, name in planned:
        for e in EDGES:
            ref = sp.get((lib, name, e))
            if ref is None:
                v.failures.append(f"undecided {lib} path {name} input {e}: no ngspice delay")
                continue
            want = expected_edges.get((lib, name, e))
            nominal = _judge_one(v, lib, name, e, NOMINAL, ref, st.get((lib, name, e, NOMINAL)), want, None)
            for a in ANALYSES:
                _judge_one(v, lib, name, e, a, ref, st.get((lib, name, e, a)), want, nominal)
    # the format limit, measured per class where a point of it lies past path_rel on the ranges' side
    row_of = rows or {}
    room_delays = {(p.library, p.path, p.edge, p.analysis): p.delay_ns for p in room_sta or []}
    spice_delays = {k: p.delay_ns for k, p in sp.items()}
    classes: dict = {}
    for c in v.compared:
        if c.analysis in ANALYSES:
            key = (c.library, row_of.get((c.library, c.path), c.path.split("/")[0]), c.analysis)
            classes.setdefault(key, []).append(c)
    for (lib, row, a), items in sorted(classes.items()):
        if not any(paths_room.side_excess(a, c.rel) > path_rel for c in items):
            continue
        pc = paths_room.measure_class(lib, row, a, [(c.path, c.edge) for c in items], room_delays, spice_delays,
                                      path_rel, list((room_problems or {}).get(lib, [])))
        v.classes.append(pc)
        if pc.limit:
            for i, c in enumerate(v.compared):
                if c in items and paths_room.side_excess(a, c.rel) > path_rel:
                    v.compared[i] = dataclasses.replace(c, factor=format_factor)
    for c in v.compared:
        if c.ratio(path_rel) > 1:
            how = "slow" if c.rel > 0 else "fast"
            bound = path_rel * c.factor
            pc = next((k for k in v.classes if (k.library, k.analysis) == (c.library, c.analysis)
                       and k.row == row_of.get((c.library, c.path), c.path.split("/")[0])), None)
            if c.waiver:
                why = (f" (a measured format limit of its class: on the room library its worst is "
                       f"{pc.measured_rel:+.2%}; judged at {c.factor:g} times {path_rel:.0%})")
            elif pc is not None and pc.why:
                why = f" (the format limit of its class is undecided: {pc.why})"
            elif pc is not None:
                why = (f" (not a limit of the format: on the room library, the ranges that still bound every "
                       f"state, the class's worst is {pc.measured_rel:+.2%})")
            else:
                why = ""
            v.failures.append(f"{c.library} path {c.path} input {c.edge} {c.analysis}: OpenSTA {c.sta_ns * 1e3:.2f} ps "
                              f"vs ngspice {c.spice_ns * 1e3:.2f} ps, {how} by {abs(c.rel):.2%}; allowed: within "
                              f"{bound:.0%} of ngspice either way{why}")
    return v


def _judge_one(v: PathVerdict, lib: str, name: str, e: str, a: str, ref: SpicePath, s: StaPath | None,
               want: tuple | None, nominal: PathCompared | None) -> PathCompared | None:
    """Compare one OpenSTA figure s with ngspice's ref (at path_rel; the format limit is set after);
    appends to v and returns the item (None when it could not be compared). nominal: the nominal item
    of the same path and edge, whose error a min or max item carries as a figure."""
    label = f"{lib} path {name} input {e} {a}"
    if s is None:
        v.failures.append(f"undecided {label}: no OpenSTA delay")
        return None
    if want is None or tuple(s.edges) != tuple(want):
        v.failures.append(f"{label}: OpenSTA's stage output edges {', '.join(s.edges)}, "
                          f"the cells give {', '.join(want or ())}")
        return None
    c = PathCompared(lib, name, e, a, ref.delay_ns, s.delay_ns, "both", 1.0,
                     nominal.rel if nominal is not None else None)
    v.compared.append(c)
    return c


# ================================================================ the run
@dataclass
class Result:
    verdict: PathVerdict
    spice: list
    sta: list
    corner: str
    libraries: list
    paths: dict
    arcs: dict = field(default_factory=dict)   # library -> {(path, stage): the written arc OpenSTA must time with}
    not_run: dict = field(default_factory=dict)   # library -> why none of its paths was timed (not_run_reason)
    room_sta: list = field(default_factory=list)  # OpenSTA's min and max figures on the room library


def not_run_reason(skipped: list[tuple[str, list[str]]]) -> str:
    """Why no path is timed in a library: every path of [[direct.paths]] runs through a cell the main
    job left out of its written library (skipped_paths; each path is a row of the unmet list)."""
    return ("no path timed: every path of [[direct.paths]] runs through a cell left out of the written library ("
            + "; ".join(f"{name}: {', '.join(cells)}" for name, cells in skipped) + ")")


def run(corner: str | None = None, libraries: list[str] | None = None, liberty: dict | None = None,
        workdir: Path | None = None, rows: list | None = None, room: dict | None = None,
        only_rows: set | None = None) -> Result:
    """Both sides of the gate on each library with a timed path; a library whose every path runs
    through a left-out cell is not run (Result.not_run): nothing of it is judged, which is not a pass.
    liberty overrides the written library per kit library; rows replaces config/kipin.toml
    [[direct.paths]] by rows of the same form (a case's paths); only_rows keeps the rows of those
    names. room: the range room of 7.3 per pin edge (paths_room; by default read from gate 7.3's record
    of the current run), the measure of the format limit."""
    conf, lim = common.settings(), common.gate_limits()
    from .direct_verdict import verdict_limits

    factor = verdict_limits()["format_factor"]
    cor, libs, workdir, libpaths = common.gate_run_setup("paths", corner, libraries, liberty, workdir)
    tps = {lib: timed_paths(lib, rows, only_rows, required=False) for lib in libs}
    not_run = {lib: not_run_reason(skipped_paths(lib)) for lib in libs if not tps[lib]}
    libs = [lib for lib in libs if tps[lib]]
    want = {lib: stage_arcs(libpaths[lib], tps[lib]) for lib in libs}
    room_reason = None
    if room is None:
        room, room_reason = paths_room.read_room(cor.name, libs)
    paths_room.check_room(room)
    # one deck per library, config row and input slew (a deck of the same paths is the same text, so the
    # main job's leave-out run and the gate step share the cache), run [direct] workers at once
    groups: dict = {}
    for lib in libs:
        for p in tps[lib]:
            groups.setdefault((lib, p.row, p.slew_ns), []).append(p)
    decks = {k: spice_deck(k[0], cor, g, conf) for k, g in groups.items()}
    with ThreadPoolExecutor(max_workers=max(1, int(conf["workers"]))) as pool:
        values = dict(zip(decks, pool.map(
            lambda k: spice_ref.run_ngspice(decks[k][0], workdir / k[0] / "ngspice" / f"{k[1]}_slew_{k[2]:g}"),
            decks)))
    spice, sta, room_sta, problems, expected, planned = [], [], [], [], {}, []
    room_problems: dict = {}
    for k, g in groups.items():
        pts, probs = spice_figures(g, decks[k][1], values[k], lim["convergence_rel"],
                                   float(conf["settle_fraction"]), cor.voltage)
        spice += pts
        problems += probs
    for lib in libs:
        text, drive, cases, loads, queries, where, arcs, arc_where = sta_netlist(lib, tps[lib])
        default_tr = tps[lib][0].slew_ns      # every drive port names its own transition
        run_ = sta_run.run_sta(workdir / lib / "sta", libpaths[lib], text, TOP, default_tr,
                               drive, cases, loads, queries, arcs=arcs)
        sta += sta_figures(tps[lib], run_, where)
        problems += stage_arc_problems(tps[lib], run_, arc_where, want[lib], "min and max analysis")
        # nominal: the same library with its capacitance ranges removed, in max analysis (as 7.3 (a))
        nominal = nominal_library(libpaths[lib], workdir / lib / "nominal.lib")
        nom_where = {tag: w for tag, w in where.items() if w[2] == "max"}
        run_ = sta_run.run_sta(workdir / lib / "sta_nominal", nominal, text, TOP, default_tr,
                               drive, cases, loads, [q for q in queries if q[0] in nom_where], arcs=arcs)
        sta += [dataclasses.replace(p, analysis=NOMINAL) for p in sta_figures(tps[lib], run_, nom_where)]
        problems += stage_arc_problems(tps[lib], run_, arc_where, want[lib], "nominal")
        # the format limit's measure: the library with every range of the paths' cells moved to its room
        room_problems[lib] = [room_reason] if room_reason else []
        if not room_reason:
            rlib, probs = room_library(libpaths[lib], lib, room, {(s.cell, s.pin) for p in tps[lib] for s in p.stages},
                                       workdir / lib / "room.lib")
            room_problems[lib] += probs
            if rlib is not None:
                run_ = sta_run.run_sta(workdir / lib / "sta_room", rlib, text, TOP, default_tr,
                                       drive, cases, loads, queries, arcs=arcs)
                room_sta += sta_figures(tps[lib], run_, where)
                room_problems[lib] += stage_arc_problems(tps[lib], run_, arc_where, want[lib], "room library")
        for p in tps[lib]:
            planned.append((lib, p.name))
            for e in EDGES:
                expected[(lib, p.name, e)] = p.edges(e)
    rows_of = {(lib, p.name): p.row for lib in libs for p in tps[lib]}
    v = judge_paths(planned, spice, sta, expected, lim["path_rel"], problems, factor, room_sta, room_problems,
                    rows_of)
    return Result(v, spice, sta, cor.name, libs, tps, want, not_run, room_sta)


def room_library(liberty: Path, lib: str, room: dict, pins: set, out: Path) -> tuple[Path | None, list[str]]:
    """Write the room library of paths_room (the written library with the range of every pin edge of
    the paths' stage pins moved to 7.3's room) to out: (its path, or None with no range to move, and the
    problems: a stage pin edge without a measured room). The rest of the library is as written."""
    from ..netlists import kit

    wanted = {k: v for k, v in room.items() if k[0] == lib and (k[1], k[2]) in pins}
    problems = [f"{lib} {cell}/{pin} {pe}: gate 7.3 measured no range room for it"
                for cell, pin in sorted(pins) for pe in EDGES if (lib, cell, pin, pe) not in wanted]
    text, probs, n = paths_room.room_text(Path(liberty).read_text(), kit.full_name(lib, ""), wanted, lib)
    problems += probs
    if n == 0:
        return None, problems + [f"{lib}: no range of the paths' pins to move to its room"]
    from ..outfile import write_text

    out.parent.mkdir(parents=True, exist_ok=True)
    write_text(out, text)
    return out, problems


def limit_text(path_rel: float, factor: float | None = None) -> str:
    """The limit of section 7.4 as this gate judges it."""
    wider = (f"; a min (max) analysis past it whose class (a config row's points in one library and analysis) "
             f"is a measured limit of the format (on the room library, the ranges moved to the ends that still "
             f"bound every state by 7.3, some point of the class still misses {path_rel:.0%} on the same side) "
             f"judged at {factor:g} times it and listed as a waiver" if factor and factor != 1 else "")
    return (f"path_rel = {path_rel:.0%} of the ngspice path delay, either way, for the nominal (OpenSTA on the "
            f"library with its capacitance ranges removed), min analysis and max analysis{wider}")


def class_text(pc) -> str:
    """One class of the format limit as the report and the record's figure name it."""
    if pc.why:
        return f"{pc.where()}: format limit undecided ({pc.why}), judged at the limit"
    verdict = "a measured format limit, judged at the wider bound" if pc.limit else "not a format limit"
    return f"{pc.where()}: room library worst {pc.measured_rel:+.2%} over {pc.points} points: {verdict}"


def worst_text(c: PathCompared, path_rel: float) -> str:
    """A compared item as the report and the record's figure name it: its error, signed, and over the
    bound it is judged at (either way)."""
    w = f", waiver at {c.factor:g} times the limit" if c.waiver else ""
    return f"{c.rel:+.2%} at {c.where()} ({c.ratio(path_rel):.2f} of the limit{w})"


def arc_lines(arcs: dict, i: int, p) -> list[str]:
    """The written arcs with a `when` that the path's stages are timed with (OpenSTA's enabled arc at
    each stage is checked against them in the run)."""
    parts = [f"stage {j + 1} {p.stages[j].cell}.{p.stages[j].pin} when {a.when} ({a.sense})"
             for (k, j), a in sorted(arcs.items()) if k == i and a.when]
    return [f"    arcs: {'; '.join(parts)}"] if parts else []


def report(res: Result) -> str:
    v = res.verdict
    lines = [f"Gate 7.4 (whole timed paths), corner {res.corner}: {'PASS' if v.passed else 'FAIL'}",
             f"limit: {limit_text(v.path_rel)}; {len(v.compared)} compared, {len(v.failures)} failures"]
    for lib in res.libraries:
        for p in res.paths.get(lib, []):
            lines.append(f"  {lib} {p.name}: {' -> '.join(held_text(s) for s in p.stages)}, fanout {p.fanout}, "
                         f"input slew {p.slew_ns:g} ns, load {p.load_pF:g} pF")
            lines += arc_lines(res.arcs.get(lib, {}), res.paths[lib].index(p), p)
            rooms = {(q.path, q.edge, q.analysis): q.delay_ns for q in res.room_sta if q.library == lib}
            for c in v.compared:
                if c.library == lib and c.path == p.name:
                    rm = rooms.get((c.path, c.edge, c.analysis))
                    lines.append(f"    input {c.edge} {c.analysis}: OpenSTA {c.sta_ns * 1e3:.2f} ps, ngspice "
                                 f"{c.spice_ns * 1e3:.2f} ps, {c.rel:+.2%}"
                                 + (f" (room library {rm * 1e3:.2f} ps)" if rm is not None else "")
                                 + (f" (format-limit waiver, judged at {c.factor:g} times the limit)"
                                    if c.waiver else ""))
        for a in JUDGED:
            w = v.worst(lib, a)
            if w:
                lines.append(f"  {lib} {a}: worst {worst_text(w, v.path_rel)}")
    for pc in v.classes:
        lines.append(f"  format limit: {class_text(pc)}")
    for lib, why in sorted(res.not_run.items()):
        lines.append(f"  NOT RUN {lib}: {why}")
    for f in v.failures:
        lines.append(f"  FAIL {f}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Gate of the specification, section 7.4: whole timed paths")
    ap.add_argument("--corner")
    ap.add_argument("--library", action="append")
    ap.add_argument("--liberty", action="append", default=[], help="LIB=PATH: judge this Liberty instead of the written one")
    args = ap.parse_args(argv)
    try:
        from .direct_verdict import verdict_limits

        limit = limit_text(float(inputs.limits()["accuracy"]["path_rel"]), verdict_limits()["format_factor"])
    except KipinError as exc:
        limit = f"not read: {exc}"
    try:
        res = run(args.corner, args.library, dict(x.split("=", 1) for x in args.liberty) or None)
    except KipinError as exc:
        print(f"Gate 7.4 (whole timed paths): FAIL: {exc}", file=sys.stderr)
        record.write("paths", "7.4", False, f"the gate could not run: {exc}", limit, [], COMMAND)
        return 1
    print(report(res))
    record.write("paths", "7.4", res.verdict.passed, figure(res), limit, record_items(res), COMMAND)
    return 0 if res.verdict.passed else 1


COMMAND = "python -m kipin.gates.paths_gate"


def figure(res: Result) -> str:
    """Per library and analysis, the worst item over its bound (either way); the waivers; then the counts."""
    v = res.verdict
    parts = [f"{lib} {a}: worst {worst_text(w, v.path_rel)}" for lib in res.libraries for a in JUDGED
             if (w := v.worst(lib, a))]
    parts += [f"format limit {class_text(pc)}" for pc in v.classes]
    if v.waivers:
        parts.append(f"{len(v.waivers)} format-limit waivers (listed on the unmet list)")
    parts.append(f"{len(v.compared)} compared, {len(v.failures)} failures")
    parts += [f"{lib} not run: {why}" for lib, why in sorted(res.not_run.items())]
    return "; ".join(parts)


def record_items(res: Result) -> list[dict]:
    """One item per compared figure (judged either way; ok when its error is within the bound it is
    judged at: path_rel, or bound_factor times it for a format-limit waiver), then one per failure."""
    v = res.verdict
    fan = {(lib, p.name): p for lib in res.libraries for p in res.paths.get(lib, [])}
    items = []
    for c in v.compared:
        p = fan.get((c.library, c.path))
        items.append({"corner": res.corner, "library": c.library, "path": c.path, "edge": c.edge,
                      "analysis": c.analysis, "spice_ns": c.spice_ns, "sta_ns": c.sta_ns, "error_rel": c.rel,
                      "side": c.side, "bound_factor": c.factor, "waiver": c.waiver, "nominal_rel": c.nominal_rel,
                      "fanout": p.fanout if p else None, "slew_ns": p.slew_ns if p else None,
                      "ok": c.ratio(v.path_rel) <= 1})
    for pc in v.classes:
        items.append({"part": "format-class", "corner": res.corner, "library": pc.library, "path": pc.row,
                      "analysis": pc.analysis, "points": pc.points, "room_rel": pc.measured_rel,
                      "format_limit": pc.limit, "bound_factor": v.format_factor if pc.limit else 1.0,
                      **({"why": pc.why} if pc.why else {}), "judged": False, "ok": not pc.why})
    rooms = {(p.library, p.path, p.edge, p.analysis): p.delay_ns for p in res.room_sta}
    for it in items:
        if it.get("analysis") in ANALYSES and "spice_ns" in it:
            r = rooms.get((it["library"], it["path"], it["edge"], it["analysis"]))
            it["room_sta_ns"] = r
    items += [{"corner": res.corner, "failure": f, "ok": False} for f in v.failures]
    items += [record.not_run_item(f"paths of {lib} at {res.corner}", why, corner=res.corner, library=lib)
              for lib, why in sorted(res.not_run.items())]
    return items


if __name__ == "__main__":
    sys.exit(main())
