"""Gate of the specification, section 7.4: whole timed paths, transistors against OpenSTA.

Each path of config/kipin.toml [[direct.paths]] is several cells in series (stages "cell.pin", or
"cell.pin P=1 ..." naming side-input levels), the other inputs of each stage held at the first state
in which the pin switches the output between driven levels and which agrees with the levels named
(kipin/gates/paths_def.py), the last stage driving the path's load. ngspice simulates the chain as
transistors (kipin/gates/paths_spice.py, decks kipin/gates/decks/path_*.sp) from an ideal ramp of
[direct] transition_ns at the path's input, both edges; OpenSTA (kipin/gates/paths_sta.py) gives the
path delay from the same input to the same output three times: with Kipin's written Liberty in min
analysis and in max analysis, and with the same Liberty with its capacitance ranges removed
(kipin.gates.direct.nominal_library, the analysis labelled "nominal", as 7.3 (a) does), in max
analysis. Each is judged against the ngspice delay of the same path and input edge, per library, the
way 7.3 judges (a) and (b):

* nominal (the estimate): within path_rel (the specification's limit, section 7.4) either way;
  this is 7.4's "within 10 %";
* min analysis (a bound): not later than ngspice by more than path_rel; earlier by any amount passes;
* max analysis (a bound): not earlier than ngspice by more than path_rel; later by any amount passes.

The edge OpenSTA reports at every stage's output must be the one the cells' functions give, in
every analysis. OpenSTA holds each stage's side inputs as case constants; in both of its runs it
must have exactly one enabled arc at each stage, the written Liberty's arc for the held levels (its
`when`, or none where the pin has one arc, and its sense); anything else is a failure. The worst
point reported is the one of greatest error in its judged direction (later for min, earlier for
max, either way for nominal). The transistors are the written kind's netlists; for
sky130_fd_sc_hdll, the kit's CDL read by the gates' own reader (kipin/gates/refnet.py through
kipin/gates/cellnets.py), as in 7.3.

Run: python -m kipin.gates.paths_gate [--corner NAME] [--library LIB ...] [--liberty LIB=PATH ...]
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
from . import common, record, spice_ref, sta_run
from .common import ANALYSES, EDGES
from .direct import nominal_library
from .direct_verdict import NOMINAL
from .paths_def import SpicePath, StaPath, stage_arcs, timed_paths
# names other modules and tests take from this module
from .paths_def import Stage, TimedPath, skipped_paths  # noqa: F401
from .paths_spice import held_text, spice_deck, spice_figures
from .paths_sta import TOP, sta_figures, sta_netlist, stage_arc_problems


# ================================================================ figures and verdict
# the side each analysis is judged on (the way 7.3 judges (a) and (b)): "late" counts only a delay
# later than ngspice, "early" only an earlier one, "both" either
SIDES = {"min": "late", "max": "early", NOMINAL: "both"}
JUDGED = (NOMINAL, *ANALYSES)


def allowed_text(side: str, path_rel: float) -> str:
    """What a side allows, in words."""
    return {"late": f"not later than ngspice by more than {path_rel:.0%}",
            "early": f"not earlier than ngspice by more than {path_rel:.0%}"}.get(
        side, f"within {path_rel:.0%} of ngspice either way")


@dataclass(frozen=True)
class PathCompared:
    library: str
    path: str
    edge: str
    analysis: str        # min, max or nominal (the library with its ranges removed)
    spice_ns: float
    sta_ns: float
    side: str = "both"   # "late" (min analysis), "early" (max analysis) or "both" (nominal)

    @property
    def rel(self) -> float:
        return (self.sta_ns - self.spice_ns) / self.spice_ns

    def excess_rel(self) -> float:
        """The relative error in the judged direction: later (late), earlier (early) or either (both)."""
        return {"late": self.rel, "early": -self.rel}.get(self.side, abs(self.rel))

    def ratio(self, path_rel: float) -> float:
        return self.excess_rel() / path_rel

    def where(self) -> str:
        return f"{self.library} path {self.path} input {self.edge} {self.analysis}"


def worst_of(items: list) -> PathCompared | None:
    """The item of greatest error in its judged direction; on equal errors the first by library, path,
    input edge and analysis, so the choice does not depend on the items' order."""
    ordered = sorted(items, key=lambda c: (c.library, c.path, c.edge, c.analysis))
    return max(ordered, key=lambda c: c.excess_rel(), default=None)


@dataclass
class PathVerdict:
    path_rel: float
    compared: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures and bool(self.compared)

    def worst(self, library: str | None = None, analysis: str | None = None) -> PathCompared | None:
        """The worst compared item in its judged direction (worst_of), of one library and analysis if given."""
        return worst_of([c for c in self.compared if (library is None or c.library == library)
                         and (analysis is None or c.analysis == analysis)])


def judge_paths(planned: list[tuple], spice: list[SpicePath], sta: list[StaPath], expected_edges: dict,
                path_rel: float, problems: list[str] = ()) -> PathVerdict:
    """The verdict of section 7.4.

    planned: (library, path) of every path (both input edges, and the analyses of JUDGED, are planned)
    sta: OpenSTA's figures, analysis min or max on the written library, NOMINAL on it with its ranges removed
    expected_edges: (library, path, input edge) -> the edge at each stage's output

    Each analysis is judged on its side of SIDES: nominal within path_rel either way, min not later and
    max not earlier than ngspice by more than path_rel. A missing figure leaves its point undecided (a
    failure); OpenSTA's stage output edges must be the cells' in every analysis.
    """
    v = PathVerdict(path_rel)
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
            for a in JUDGED:
                _judge_one(v, lib, name, e, a, ref, st.get((lib, name, e, a)), expected_edges.get((lib, name, e)))
    return v


def _judge_one(v: PathVerdict, lib: str, name: str, e: str, a: str, ref: SpicePath, s: StaPath | None,
               want: tuple | None) -> None:
    """Judge one OpenSTA figure s against ngspice's ref on its analysis's side; appends to v."""
    label = f"{lib} path {name} input {e} {a}"
    if s is None:
        v.failures.append(f"undecided {label}: no OpenSTA delay")
        return
    if want is None or tuple(s.edges) != tuple(want):
        v.failures.append(f"{label}: OpenSTA's stage output edges {', '.join(s.edges)}, "
                          f"the cells give {', '.join(want or ())}")
        return
    c = PathCompared(lib, name, e, a, ref.delay_ns, s.delay_ns, SIDES[a])
    v.compared.append(c)
    if c.ratio(v.path_rel) > 1:
        how = {"late": "later", "early": "earlier"}.get(c.side, "slow" if c.rel > 0 else "fast")
        v.failures.append(f"{label}: OpenSTA {c.sta_ns * 1e3:.2f} ps vs ngspice {c.spice_ns * 1e3:.2f} ps, "
                          f"{how} by {abs(c.rel):.2%}; allowed: {allowed_text(c.side, v.path_rel)}")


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


def not_run_reason(skipped: list[tuple[str, list[str]]]) -> str:
    """Why no path is timed in a library: every path of [[direct.paths]] runs through a cell the main
    job left out of its written library (skipped_paths; each path is a row of the unmet list)."""
    return ("no path timed: every path of [[direct.paths]] runs through a cell left out of the written library ("
            + "; ".join(f"{name}: {', '.join(cells)}" for name, cells in skipped) + ")")


def run(corner: str | None = None, libraries: list[str] | None = None, liberty: dict | None = None,
        workdir: Path | None = None) -> Result:
    """Both sides of the gate on each library with a timed path; a library whose every path runs
    through a left-out cell is not run (Result.not_run): nothing of it is judged, which is not a pass."""
    conf, lim = common.settings(), common.gate_limits()
    cor, libs, workdir, libpaths = common.gate_run_setup("paths", corner, libraries, liberty, workdir)
    tps = {lib: timed_paths(lib) for lib in libs}
    not_run = {lib: not_run_reason(skipped_paths(lib)) for lib in libs if not tps[lib]}
    libs = [lib for lib in libs if tps[lib]]
    want = {lib: stage_arcs(libpaths[lib], tps[lib]) for lib in libs}
    decks = {lib: spice_deck(lib, cor, tps[lib], conf) for lib in libs}
    with ThreadPoolExecutor(max_workers=max(1, int(conf["workers"]))) as pool:
        values = dict(zip(libs, pool.map(lambda lib: spice_ref.run_ngspice(decks[lib][0], workdir / lib / "ngspice"), libs)))
    spice, sta, problems, expected, planned = [], [], [], {}, []
    for lib in libs:
        pts, probs = spice_figures(tps[lib], decks[lib][1], values[lib], lim["convergence_rel"],
                                   float(conf["settle_fraction"]), cor.voltage)
        spice += pts
        problems += probs
        text, drive, cases, loads, queries, where, arcs, arc_where = sta_netlist(lib, tps[lib])
        run_ = sta_run.run_sta(workdir / lib / "sta", libpaths[lib], text, TOP, conf["transition_ns"],
                               drive, cases, loads, queries, arcs=arcs)
        sta += sta_figures(tps[lib], run_, where)
        problems += stage_arc_problems(tps[lib], run_, arc_where, want[lib], "min and max analysis")
        # nominal: the same library with its capacitance ranges removed, in max analysis (as 7.3 (a))
        nominal = nominal_library(libpaths[lib], workdir / lib / "nominal.lib")
        nom_where = {tag: w for tag, w in where.items() if w[2] == "max"}
        run_ = sta_run.run_sta(workdir / lib / "sta_nominal", nominal, text, TOP, conf["transition_ns"],
                               drive, cases, loads, [q for q in queries if q[0] in nom_where], arcs=arcs)
        sta += [dataclasses.replace(p, analysis=NOMINAL) for p in sta_figures(tps[lib], run_, nom_where)]
        problems += stage_arc_problems(tps[lib], run_, arc_where, want[lib], "nominal")
        for p in tps[lib]:
            planned.append((lib, p.name))
            for e in EDGES:
                expected[(lib, p.name, e)] = p.edges(e)
    v = judge_paths(planned, spice, sta, expected, lim["path_rel"], problems)
    return Result(v, spice, sta, cor.name, libs, tps, want, not_run)


def limit_text(path_rel: float) -> str:
    """The limit of section 7.4 as this gate judges it."""
    return (f"path_rel = {path_rel:.0%} of the ngspice path delay: nominal (OpenSTA on the library with its "
            f"capacitance ranges removed) within {path_rel:.0%} either way; min analysis not later and max analysis "
            f"not earlier than ngspice by more than {path_rel:.0%}")


def worst_text(c: PathCompared, path_rel: float) -> str:
    """A compared item as the report and the record's figure name it: its error, signed, and in the
    judged direction over the limit."""
    judged = {"late": "later", "early": "earlier"}.get(c.side, "either way")
    return f"{c.rel:+.2%} at {c.where()} ({c.ratio(path_rel):+.2f} of the limit, judged {judged})"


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
            lines.append(f"  {lib} {p.name}: {' -> '.join(held_text(s) for s in p.stages)}, load {p.load_pF:g} pF")
            lines += arc_lines(res.arcs.get(lib, {}), res.paths[lib].index(p), p)
            for c in v.compared:
                if c.library == lib and c.path == p.name:
                    lines.append(f"    input {c.edge} {c.analysis}: OpenSTA {c.sta_ns * 1e3:.2f} ps, ngspice "
                                 f"{c.spice_ns * 1e3:.2f} ps, {c.rel:+.2%} (judged {c.side})")
        for a in JUDGED:
            w = v.worst(lib, a)
            if w:
                lines.append(f"  {lib} {a}: worst {worst_text(w, v.path_rel)}")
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
    limit = limit_text(float(inputs.limits()["accuracy"]["path_rel"]))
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
    """Per library and analysis, the worst item in its judged direction; then the counts."""
    v = res.verdict
    parts = [f"{lib} {a}: worst {worst_text(w, v.path_rel)}" for lib in res.libraries for a in JUDGED
             if (w := v.worst(lib, a))]
    parts.append(f"{len(v.compared)} compared, {len(v.failures)} failures")
    parts += [f"{lib} not run: {why}" for lib, why in sorted(res.not_run.items())]
    return "; ".join(parts)


def record_items(res: Result) -> list[dict]:
    """One item per compared figure (its side: late for min, early for max, both for nominal; ok when
    its error in that direction is within path_rel), then one per failure."""
    v = res.verdict
    items = [{"corner": res.corner, "library": c.library, "path": c.path, "edge": c.edge, "analysis": c.analysis,
              "spice_ns": c.spice_ns, "sta_ns": c.sta_ns, "error_rel": c.rel, "side": c.side,
              "ok": c.ratio(v.path_rel) <= 1} for c in v.compared]
    items += [{"corner": res.corner, "failure": f, "ok": False} for f in v.failures]
    items += [record.not_run_item(f"paths of {lib} at {res.corner}", why, corner=res.corner, library=lib)
              for lib, why in sorted(res.not_run.items())]
    return items


if __name__ == "__main__":
    sys.exit(main())
