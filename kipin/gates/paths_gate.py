"""Gate of the specification, section 7.4: whole timed paths, transistors against OpenSTA.

Each path of config/kipin.toml [[direct.paths]] is several cells in series ("cell.pin" stages),
the other inputs of each stage held at the first state in which the pin switches the output
(kipin.states), the last stage driving the path's load. ngspice simulates the chain as transistors
(this module's own deck, kipin/gates/decks/path_*.sp) from an ideal ramp of [direct]
transition_ns at the path's input, both edges; OpenSTA gives the path delay from the same input to
the same output three times: with Kipin's written Liberty in min analysis and in max analysis, and
with the same Liberty with its capacitance ranges removed (kipin.gates.direct.nominal_library, the
analysis labelled "nominal", as 7.3 (a) does), in max analysis. Each is judged against the ngspice
delay of the same path and input edge, per library, the way 7.3 judges (a) and (b):

* nominal (the estimate): within path_rel (the specification's limit, section 7.4) either way;
  this is 7.4's "within 10 %";
* min analysis (a bound): not later than ngspice by more than path_rel; earlier by any amount passes;
* max analysis (a bound): not earlier than ngspice by more than path_rel; later by any amount passes.

The edge OpenSTA reports at every stage's output must be the one the cells' functions give, in
every analysis. The worst point reported is the one of greatest error in its judged direction (later
for min, earlier for max, either way for nominal). The transistors are the written kind's netlists;
for sky130_fd_sc_hdll, the kit's CDL read by the gates' own reader (kipin/gates/refnet.py through
kipin/gates/cellnets.py), as in 7.3.

Run: python -m kipin.gates.paths_gate [--corner NAME] [--library LIB ...]
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs, paths, results, states
from ..errors import KipinError, RunFailed
from . import cellnets, common, record, spice_ref, sta_run
from .common import ANALYSES, EDGES
from .direct import nominal_library
from .direct_verdict import NOMINAL


# ================================================================ paths
@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    output: str
    function: str
    held: tuple          # ((pin, level), ...) of the other inputs


@dataclass(frozen=True)
class TimedPath:
    library: str
    name: str
    stages: tuple
    load_pF: float

    def levels(self, x: int) -> list[int]:
        """Logic level at each stage's output for input level x."""
        out = []
        for s in self.stages:
            x = states.evaluate(s.function, {**dict(s.held), s.pin: x})
            out.append(x)
        return out

    def edges(self, edge: str) -> tuple:
        """Edge at each stage's output for an input edge; a stage that does not switch is an error."""
        before, after = self.levels(0 if edge == "rise" else 1), self.levels(1 if edge == "rise" else 0)
        out = []
        for s, b, a in zip(self.stages, before, after):
            if a == b:
                raise KipinError(f"path {self.name}: stage {s.cell}.{s.pin} does not switch")
            out.append("rise" if a > b else "fall")
        return tuple(out)


def skipped_paths(lib: str) -> list[tuple[str, list[str]]]:
    """Paths of the config that run through a cell left out of lib's written library: (name, cells)."""
    gone = {r["cell"] for r in results.left_out(lib)}
    out = []
    for row in common.settings().get("paths", []):
        cells = [t.split(".")[0] for t in row.get("stages", [])]
        hit = [c for c in cells if c in gone]
        if hit:
            out.append((str(row.get("name")), hit))
    return out


def timed_paths(lib: str) -> list[TimedPath]:
    conf = common.settings()
    where = paths.CONFIG / "kipin.toml"
    rows = conf.get("paths")
    if not rows:
        raise KipinError("no [[direct.paths]] (the specification, section 7.4)", where)
    out = []
    gone = {r["cell"] for r in results.left_out(lib)}
    for row in rows:
        try:
            name, stages, load = str(row["name"]), list(row["stages"]), float(row["load_pF"])
        except (KeyError, TypeError, ValueError):
            raise KipinError(f"[[direct.paths]] entry {row!r} needs name, stages and load_pF", where) from None
        if any(text.split(".")[0] in gone for text in stages):
            continue    # through a cell left out of the written library: see skipped_paths()
        if len(stages) < 2 or load <= 0:
            raise KipinError(f"path {name}: at least two stages and a positive load", where)
        built = []
        for text in stages:
            if text.count(".") != 1:
                raise KipinError(f"path {name}: stage {text!r} is not cell.pin", where)
            cell, pin = text.split(".")
            net = cellnets.combinational_info(lib, cell)
            if pin not in net.inputs:
                raise KipinError(f"path {name}: {net.full} has no input {pin}", where)
            if len(net.outputs) != 1:
                raise KipinError(f"path {name}: {net.full} has {len(net.outputs)} outputs, a stage needs one", where)
            (o, fn), = net.outputs.items()
            sw = [s for s in states.combinational_states(net.inputs, net.outputs, pin) if s.switching]
            if not sw:
                raise KipinError(f"path {name}: {net.full} pin {pin} never switches its output", where)
            built.append(Stage(cell, pin, o, fn, sw[0].others))
        p = TimedPath(lib, name, tuple(built), load)
        p.edges("rise")
        out.append(p)
    if not out:
        raise KipinError(f"no path of [[direct.paths]] runs only through cells written to {lib}'s library", where)
    return out


# ================================================================ figures and verdict
@dataclass(frozen=True)
class SpicePath:
    library: str
    path: str
    edge: str            # the path input's edge
    delay_ns: float


@dataclass(frozen=True)
class StaPath:
    library: str
    path: str
    edge: str
    analysis: str
    delay_ns: float
    edges: tuple         # the edge OpenSTA reports at each stage's output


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


# ================================================================ decks and runs
def spice_deck(lib: str, corner: inputs.Corner, tps: list[TimedPath], conf: dict) -> tuple[str, dict]:
    th = common.thresholds(lib, corner.name)
    vdd = corner.voltage
    tl = common.input_ramp(th, vdd, conf["transition_ns"], conf["lead_ns"], conf["settle_ns"])
    # hdll: the kit's CDL read by the gates' own reader, not Kipin's conversion (as in 7.3)
    nets, netlist_text = cellnets.reference_nets(lib, sorted({s.cell for p in tps for s in p.stages}),
                                                 corner.process)
    lines, names, runs = [], {}, []
    for i, p in enumerate(tps):
        lines.append(f"* path {p.name}: {' -> '.join(f'{s.cell}.{s.pin}' for s in p.stages)}, load {p.load_pF} pF")
        node = "path_in"
        for j, s in enumerate(p.stages):
            out = f"p{i}_s{j}"
            conn = {s.pin: node, s.output: out}
            conn.update({q: ("vpwr" if v else "0") for q, v in s.held})
            lines.append(cellnets.instance(f"p{i}_{j}", nets[s.cell], conn))
            node = out
        lines.append(f"Cload{i} {node} 0 {common.num(p.load_pF * 1e-12)}")
    max_step = conf["max_step_ps"] * 1e-12
    for step, tmax in ((1, max_step), (2, max_step / 2)):
        meas = []
        for i, p in enumerate(tps):
            last = f"p{i}_s{len(p.stages) - 1}"
            for e in EDGES:
                oe = p.edges(e)[-1]
                nm = f"pd{step}_{i}_{e[0]}"
                meas.append(spice_ref.meas_delay(nm, "path_in", vdd * th[f"input_threshold_pct_{e}"] / 100, e,
                                          last, vdd * th[f"output_threshold_pct_{oe}"] / 100, oe))
                names[nm] = ("delay", step, i, e)
            if step == 2:
                for tag, t, x in (("pre", tl.fall_start, 1), ("end", tl.stop - 0.01, 0)):
                    for j, level in enumerate(p.levels(x)):
                        nm = f"ps_{i}_{j}_{tag}"
                        meas.append(spice_ref.meas_at(nm, f"p{i}_s{j}", t))
                        names[nm] = ("settle", step, i, f"stage {j} output {tag}", level * vdd)
        echoes = [spice_ref.echo(nm) for nm, w in names.items() if w[1] == step]
        runs.append(common.fill(common.DECKS / "path_run.sp", step=step, tstep=common.num(tmax), tstop=common.num(tl.stop * 1e-9),
                            tmax=common.num(tmax), measures="\n".join(meas), echoes="\n".join(echoes)))
    deck = common.fill(common.DECKS / "path_delay.sp", title=f"{lib} {corner.name}, {len(tps)} paths",
                   transition_ns=common.num(conf["transition_ns"]), models=common.model_lines(corner.process),
                   includes=netlist_text, temperature=common.num(corner.temperature),
                   vdd=common.num(vdd), pwl=tl.pwl, instances="\n".join(lines), runs="\n".join(runs))
    return deck, names


def spice_figures(tps: list[TimedPath], names: dict, values: dict, conv_rel: float, settle_frac: float,
                  vdd: float) -> tuple[list[SpicePath], list[str]]:
    problems, bad = [], set()
    for nm, w in names.items():
        p = tps[w[2]]
        if nm not in values:
            problems.append(f"ngspice gave no {nm} ({w[0]}) for {p.library} path {p.name}")
            bad.update({(w[2], e) for e in EDGES} if w[0] == "settle" else {(w[2], w[3])})
        elif w[0] == "settle" and abs(values[nm] - w[4]) > settle_frac * vdd:
            problems.append(f"{p.library} path {p.name}: {w[3]} is {values[nm]:.4g} V, not within "
                            f"{settle_frac:g} of the supply of {w[4]:.4g} V")
            bad.update({(w[2], e) for e in EDGES})
    out = []
    for i, p in enumerate(tps):
        for e in EDGES:
            c, f = values.get(f"pd1_{i}_{e[0]}"), values.get(f"pd2_{i}_{e[0]}")
            if (i, e) in bad or c is None or f is None:
                continue
            if f <= 0:
                problems.append(f"{p.library} path {p.name} {e}: delay {f:.4g} s is not positive")
            elif abs(c - f) > conv_rel * abs(f):
                problems.append(f"{p.library} path {p.name} {e}: delay changed from {c * 1e12:.4f} to "
                                f"{f * 1e12:.4f} ps when the time step was halved")
            else:
                out.append(SpicePath(p.library, p.name, e, f * 1e9))
    return out, problems


def sta_netlist(lib: str, tps: list[TimedPath]) -> tuple:
    nets = {c: cellnets.combinational_info(lib, c) for c in sorted({s.cell for p in tps for s in p.stages})}
    ports, decls, body, drive, cases, loads, queries, where = [], [], [], [], [], [], [], {}
    for i, p in enumerate(tps):
        ports += [f"in_{i}", f"out_{i}"]
        decls += [f"input in_{i};", f"output out_{i};"]
        drive.append(f"in_{i}")
        loads.append((f"out_{i}", p.load_pF))
        node = f"in_{i}"
        for j, s in enumerate(p.stages):
            out = f"out_{i}" if j == len(p.stages) - 1 else f"w_{i}_{j}"
            if out != f"out_{i}":
                decls.append(f"wire {out};")
            conn = [f".{s.pin}({node})", f".{s.output}({out})"]
            for q, v in s.held:
                port = f"t_{i}_{j}_{q}"
                ports.append(port)
                decls.append(f"input {port};")
                cases.append((port, v))
                conn.append(f".{q}({port})")
            body.append(f"{nets[s.cell].full} s_{i}_{j} ({', '.join(conn)});")
            node = out
        for e in EDGES:
            for a in ANALYSES:
                tag = f"p{i}_{e}_{a}"
                queries.append((tag, a, e, f"in_{i}", f"out_{i}"))
                where[tag] = (i, e, a)
    text = common.fill(common.TCL / "sta_path_netlist.v", at=True, section="7.4", what="cells in series, one chain a path",
                   top="kipin_paths", ports=", ".join(ports), declarations="\n".join(decls), body="\n".join(body))
    return text, drive, cases, loads, queries, where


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


@dataclass
class Result:
    verdict: PathVerdict
    spice: list
    sta: list
    corner: str
    libraries: list
    paths: dict


def run(corner: str | None = None, libraries: list[str] | None = None, liberty: dict | None = None,
        workdir: Path | None = None) -> Result:
    conf, lim = common.settings(), common.gate_limits()
    cor, libs, workdir, libpaths = common.gate_run_setup("paths", corner, libraries, liberty, workdir)
    tps = {lib: timed_paths(lib) for lib in libs}
    decks = {lib: spice_deck(lib, cor, tps[lib], conf) for lib in libs}
    with ThreadPoolExecutor(max_workers=max(1, int(conf["workers"]))) as pool:
        values = dict(zip(libs, pool.map(lambda lib: spice_ref.run_ngspice(decks[lib][0], workdir / lib / "ngspice"), libs)))
    spice, sta, problems, expected, planned = [], [], [], {}, []
    for lib in libs:
        pts, probs = spice_figures(tps[lib], decks[lib][1], values[lib], lim["convergence_rel"],
                                   float(conf["settle_fraction"]), cor.voltage)
        spice += pts
        problems += probs
        text, drive, cases, loads, queries, where = sta_netlist(lib, tps[lib])
        run_ = sta_run.run_sta(workdir / lib / "sta", libpaths[lib], text, "kipin_paths", conf["transition_ns"],
                          drive, cases, loads, queries)
        sta += sta_figures(tps[lib], run_, where)
        # nominal: the same library with its capacitance ranges removed, in max analysis (as 7.3 (a))
        nominal = nominal_library(libpaths[lib], workdir / lib / "nominal.lib")
        nom_where = {tag: w for tag, w in where.items() if w[2] == "max"}
        run_ = sta_run.run_sta(workdir / lib / "sta_nominal", nominal, text, "kipin_paths", conf["transition_ns"],
                               drive, cases, loads, [q for q in queries if q[0] in nom_where])
        sta += [dataclasses.replace(p, analysis=NOMINAL) for p in sta_figures(tps[lib], run_, nom_where)]
        for p in tps[lib]:
            planned.append((lib, p.name))
            for e in EDGES:
                expected[(lib, p.name, e)] = p.edges(e)
    v = judge_paths(planned, spice, sta, expected, lim["path_rel"], problems)
    return Result(v, spice, sta, cor.name, libs, tps)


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


def report(res: Result) -> str:
    v = res.verdict
    lines = [f"Gate 7.4 (whole timed paths), corner {res.corner}: {'PASS' if v.passed else 'FAIL'}",
             f"limit: {limit_text(v.path_rel)}; {len(v.compared)} compared, {len(v.failures)} failures"]
    for lib in res.libraries:
        for p in res.paths.get(lib, []):
            lines.append(f"  {lib} {p.name}: {' -> '.join(f'{s.cell}.{s.pin}' for s in p.stages)}, load {p.load_pF:g} pF")
            for c in v.compared:
                if c.library == lib and c.path == p.name:
                    lines.append(f"    input {c.edge} {c.analysis}: OpenSTA {c.sta_ns * 1e3:.2f} ps, ngspice "
                                 f"{c.spice_ns * 1e3:.2f} ps, {c.rel:+.2%} (judged {c.side})")
        for a in JUDGED:
            w = v.worst(lib, a)
            if w:
                lines.append(f"  {lib} {a}: worst {worst_text(w, v.path_rel)}")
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
    return "; ".join(parts)


def record_items(res: Result) -> list[dict]:
    """One item per compared figure (its side: late for min, early for max, both for nominal; ok when
    its error in that direction is within path_rel), then one per failure."""
    v = res.verdict
    items = [{"corner": res.corner, "library": c.library, "path": c.path, "edge": c.edge, "analysis": c.analysis,
              "spice_ns": c.spice_ns, "sta_ns": c.sta_ns, "error_rel": c.rel, "side": c.side,
              "ok": c.ratio(v.path_rel) <= 1} for c in v.compared]
    items += [{"corner": res.corner, "failure": f, "ok": False} for f in v.failures]
    return items


if __name__ == "__main__":
    sys.exit(main())
