"""The report's last stage: the markdown text of one corner from what kipin.report.read read and
kipin.report.tables tabled. It names the source, command and commit of every part."""
from __future__ import annotations

import dataclasses
import json

from dataclasses import dataclass, field

from .. import inputs, paths, results, unmet
from ..errors import KipinError
from . import arcs, direct, names, pairs, read, states_section, tables, three_state, unseen, written_lib
from .context import Ctx
from .figures import HISTOGRAM_GATES, REPORT_COMMAND, bound_lines
from .read import EDGES, Status, recorded
from .rule import rule_text
from .text import STATE_WORDS, ZERO, fF, fF_small, fmt_range, pct, shown, table, widened_text


# ================================================================ Miller sign text
def sign_text(r: dict, rel: float) -> str:
    """The Miller sign of one record, with its resolution where the part is within it."""
    res = tables.miller_resolution(r["total_pF"], r["static_pF"], rel)
    w = tables.miller_sign(r["miller_pF"], res)
    return f"{w} (bound {res * 1e3:.3g} fF)" if w == ZERO else w


def signs_over_slews(recs: list[dict], rel: float) -> str:
    """The Miller sign at every measured slew of one pin, edge and state."""
    groups: dict[str, list[str]] = {}
    for r in sorted(recs, key=lambda r: r["slew_ns"]):
        res = tables.miller_resolution(r["total_pF"], r["static_pF"], rel)
        w = tables.miller_sign(r["miller_pF"], res)
        groups.setdefault(w, []).append(f"{r['slew_ns']:g} ns (bound {res * 1e3:.3g} fF)" if w == ZERO
                                        else f"{r['slew_ns']:g}")
    if len(groups) == 1 and ZERO not in groups:
        return f"{next(iter(groups))} at all {len(recs)} slews"
    return "; ".join(f"{w} at {', '.join(v)}" + ("" if w == ZERO else " ns") for w, v in groups.items())


# ================================================================ the report of one corner
@dataclass
class Report:
    corner: str
    text: str
    pngs: dict          # file name -> (gate status, errors)
    gates: list         # kipin.report.read.Status of every gate
    missing: list       # inputs missing, and gate records not passed on the current run
    ceff_pngs: dict = field(default_factory=dict)   # file name -> (7.3 status, library, [direct.PinEdge])


def sources(c: Ctx, gates: list[Status]) -> list[str]:
    build_dir = paths.build_dir()
    L = ["## What was read", ""]
    if c.run is None:
        c.missing.append(f"run record {build_dir / 'run.json'}")
        L.append(f"- Run record: **not found** at {build_dir / 'run.json'}: the main job (`python -m kipin run`) "
                 "has not recorded a run; its command, commit and run id are unknown.")
    else:
        smp = c.run.get("sample")
        smp_text = (f"under the sample {smp.get('file')} (sha256 {smp.get('sha256')})" if isinstance(smp, dict)
                    else "every point (no sample)")
        L.append(f"- Run record {build_dir / 'run.json'}: command `{c.run_cmd}`, commit {c.run_commit}, "
                 f"run {c.run.get('run_id') or 'not recorded'}, {smp_text}.")
        if c.corner not in c.run.get("corners", [c.corner]):
            L.append(f"- The run record does not list the corner {c.corner}.")
    absent = [results.path_for(lib, c.corner, kind, cell) for (lib, kind, cell), d in c.data.items() if d is None]
    n = len(c.data)
    L.append(f"- Results files: {n - len(absent)} of {n} expected (every library, netlist kind "
             f"and listed cell) read from {results.results_dir() / '<library>' / c.corner / '<kind>'}. A results "
             "file carries no command or commit of its own: the tables below name the run record's, the last "
             "main job recorded in this build folder.")
    for p in absent:
        c.missing.append(f"results file {p}")
        L.append(f"  - **not found**: {p} (not characterised; nothing of it is shown)")
    for g in gates:
        if g.state != "ok":
            c.missing.append(f"gate {g.gate} ({g.section}): {g.state}: {g.reason}")
        L.append(f"- Gate {g.gate} (section {g.section}): {STATE_WORDS[g.state]}: {g.reason}.")
    L.append(unseen.read_line())
    L.append("")
    return L


def pin_capacitance(c: Ctx, ref_text: str) -> list[str]:
    L = ["## Pin capacitance (fF)", "",
         f"Nominal figures at the reference slews ({ref_text}); ranges as the rule above. {c.source()}", ""]
    for lib in c.libs:
        for kind in inputs.library(lib)["kinds"]:
            L += [f"### {lib}, {kind}", ""]
            rows = []
            for e in c.cells:
                cell = e.names[lib]
                d = c.data[(lib, kind, cell)]
                if d is None:
                    rows.append([cell, "-", "not run", "", "", "", "", "", ""])
                    continue
                for pin, pd_ in read.input_pins(lib, cell, d):
                    if pd_ is None:
                        rows.append([cell, pin, "absent: the results file has no entry for this input pin",
                                     "", "", "", "", "", ""])
                        c.missing.append(f"{lib} {kind} {cell} pin {pin}: no entry in the results file")
                        continue
                    inside = []
                    for edge in EDGES:
                        nom, rg = pd_.get(f"{edge}_capacitance"), pd_.get(f"{edge}_capacitance_range")
                        if nom is not None and rg is not None:
                            inside.append(rg[0] <= nom <= rg[1])
                    ok = ("yes" if inside and all(inside) and len(inside) == 2 else
                          "NO" if inside and not all(inside) else "absent")
                    rows.append([cell, pin, fF(pd_.get("rise_capacitance")), fF(pd_.get("fall_capacitance")),
                                 fF(pd_.get("capacitance")), fmt_range(pd_.get("rise_capacitance_range")),
                                 fmt_range(pd_.get("fall_capacitance_range")), ok,
                                 widened_text(pd_.get("range_widened_to_nominal"))])
            L += table(["cell", "pin", "rise", "fall", "capacitance", "rise range", "fall range",
                        "range min <= nominal <= range max", "range widened to nominal"], rows)
            L.append("")
    return L


def miller_parts(c: Ctx, ref_slews: dict, ref_text: str, qs: float) -> list[str]:
    rel = inputs.limits()["measure"]["convergence_rel"]
    L = ["## Static and Miller parts (fF) with the Miller sign", "",
         f"Each row: one pin, edge and state. Total, static and Miller parts at the reference slew of the edge "
         f"({ref_text}) and at the quasi-static slew {qs:g} ns, as measured; the sign of each Miller part is that "
         "of the measured total - static (never assumed). A sign is stated only where |Miller| exceeds its "
         f"resolution: total and static are each repeated with the time step halved until they change by "
         f"less than {rel:.1%} (the specification, section 5.5), so each carries that bound and the Miller "
         f"part's resolution is {rel:.1%} x (|total| + |static|); below it the part reads "
         f"\"{ZERO}\" with its bound. The last column gives the Miller sign at every measured slew. "
         f"{c.source()}", ""]
    for lib in c.libs:
        for kind in inputs.library(lib)["kinds"]:
            L += [f"### {lib}, {kind}", ""]
            rows = []
            for e in c.cells:
                cell = e.names[lib]
                d = c.data[(lib, kind, cell)]
                if d is None:
                    rows.append([cell, "-", "-", "-", "-", "not run"] + [""] * 8)
                    continue
                for pin, pd_ in read.input_pins(lib, cell, d):
                    if pd_ is None:
                        rows.append([cell, pin, "-", "-", "-", "absent: no entry in the results file"] + [""] * 8)
                        continue
                    rows += _miller_rows(c, lib, kind, cell, pin, pd_, ref_slews, qs, rel)
            L += table(["cell", "pin", "edge", "state", "state kind",
                        "total at ref. slew", "static at ref. slew", "Miller at ref. slew",
                        "Miller sign at ref. slew",
                        f"total {qs:g} ns", f"static {qs:g} ns", f"Miller {qs:g} ns", f"Miller sign {qs:g} ns",
                        "Miller sign at each slew"], rows)
            L.append("")
    return L


def _miller_rows(c: Ctx, lib, kind, cell, pin, pd_, ref_slews, qs, rel) -> list[list]:
    keys = []
    for r in pd_["records"]:
        k = (r["edge"], r["state"], r["switching"])
        if k not in keys:
            keys.append(k)
    keys.sort(key=lambda k: (EDGES.index(k[0]), k[1]))
    if not keys:
        return [[cell, pin, "-", "-", "-", "no records"] + [""] * 8]
    rows = []
    for edge, state, sw in keys:
        recs = [r for r in pd_["records"] if r["edge"] == edge and r["state"] == state]
        row = [cell, pin, edge, state, "switching" if sw else "held"]
        for slew in (ref_slews[edge], qs):
            at = [r for r in recs if r["slew_ns"] == slew]
            if len(at) == 1:
                r = at[0]
                row += [fF(r["total_pF"]), fF(r["static_pF"]), fF_small(r["miller_pF"]), sign_text(r, rel)]
            elif not at:
                row += ["absent"] * 4
            else:
                raise KipinError(f"results file is garbled: {len(at)} records of pin {pin} {edge} "
                                 f"{state} at slew {slew:g} ns", results.path_for(lib, c.corner, kind, cell))
        row.append(signs_over_slews(recs, rel))
        rows.append(row)
    return rows


def skipped(c: Ctx) -> list[str]:
    L = ["## Skipped states, pin by pin", "",
         "Every state of section 5.2 that was not simulated, with its reason, as the results files list them.", ""]
    rows = []
    for lib in c.libs:
        for kind in inputs.library(lib)["kinds"]:
            for e in c.cells:
                cell = e.names[lib]
                d = c.data[(lib, kind, cell)]
                if d is None:
                    rows.append([lib, kind, cell, "-", "not run: no results file"])
                    continue
                for pin, pd_ in read.input_pins(lib, cell, d):
                    if pd_ is None:
                        rows.append([lib, kind, cell, pin, "absent: no entry in the results file"])
                        continue
                    sk = pd_["skipped"]
                    rows.append([lib, kind, cell, pin,
                                 "none" if not sk else "; ".join(f"{s['state']}: {s['reason']}" for s in sk)])
    L += table(["library", "kind", "cell", "pin", "skipped states"], rows)
    L += ["", "## Failed figures", "",
          "Figures whose runs failed (absent, never defaulted; section 5.6), per results file.", ""]
    rows = [[lib, kind, cell, f["what"], f["reason"]]
            for (lib, kind, cell), d in c.data.items() if d is not None for f in d.get("failed", [])]
    L += table(["library", "kind", "cell", "figure", "reason"], rows) if rows else ["None in the results files read."]
    if c.run is not None:
        lo = [x for x in c.run.get("left_out", []) if x.get("corner") in (None, c.corner)]
        L += ["", "Cells left out of the written library by the run: "
              + ("none." if not lo else "; ".join(f"{x.get('library')} {x.get('cell')}: {x.get('reason')}"
                                                 for x in lo))]
    L.append("")
    return L


def lvs(c: Ctx) -> list[str]:
    L = ["## LVS of the extracted netlists (section 2.4)", ""]
    ext_libs = [lib for lib in c.libs if "extracted" in inputs.library(lib)["kinds"]]
    if c.run is None:
        c.missing.append("LVS results: no run record")
        return L + ["Not known: there is no run record.", ""]
    got = c.run.get("lvs", {})
    rows = []
    for lib in ext_libs:
        for e in c.cells:
            cell = e.names[lib]
            r = got.get(cell)
            if r is None:
                rows.append([lib, cell, "not run", "the run record has no LVS result"])
                c.missing.append(f"LVS of {lib} {cell}")
            else:
                rows.append([lib, cell, "match" if r.get("ok") else "FAIL", r.get("summary", "")])
    L += table(["library", "cell", "Netgen LVS", "summary"], rows)
    L += ["", f"LVS was run by `{c.run_cmd}` at commit {c.run_commit}."]
    L += [f"{lib}: no extracted kind is built, so no LVS (on the unmet list)." for lib in c.libs if lib not in ext_libs]
    L.append("")
    return L


def gate_table(gates: list[Status]) -> list[str]:
    L = ["## Gates", "",
         "Each gate's record, its state against the current run record (pass; FAIL; MISSING: no record, the gate "
         "has not run; STALE: it judged another run than the current run.json; GARBLED: not in the record "
         "format), the commit of the code that ran it and the run it judged. Only a pass on the current run "
         "is passed.", ""]
    rows = []
    for g in gates:
        rec = g.record or {}
        judged = (f"{recorded(g, 'run_id')} (commit {recorded(g, 'run_commit')})" if g.record is not None else "-")
        rows.append([f"{g.section} {g.title}", STATE_WORDS[g.state], rec.get("figure", "-") or "-",
                     rec.get("limit", "-") or "-", f"`{recorded(g, 'command')}`" if g.record is not None else "-",
                     recorded(g, "commit") if g.record is not None else "-", judged, g.reason])
    L += table(["gate", "state", "figure", "limit", "command", "commit (ran the gate)", "run judged", "reason"], rows)
    L.append("")
    return L


def _judged(g: Status) -> bool:
    """A record whose figures the report shows as of the current run."""
    return g.state in ("ok", "failing")


def histograms(c: Ctx, gates: list[Status]) -> tuple[list[str], dict]:
    L = ["## Error histograms against the references of section 7", ""]
    pngs = {}
    for g in gates:
        if g.gate not in HISTOGRAM_GATES:
            continue
        L += [f"### {g.section} {g.title}", ""]
        if not _judged(g):
            L += [f"No histogram: the record is {STATE_WORDS[g.state]} ({g.reason}).", ""]
            continue
        errs = tables.item_errors(g.gate, g.record["items"], c.corner)
        if not errs:
            L += ["No histogram: the record holds no per-item errors at this corner.", ""]
            c.missing.append(f"histogram of gate {g.gate}: no per-item errors at {c.corner}")
            continue
        fname = f"{c.corner}_{g.gate}_errors.png"
        pngs[fname] = (g, errs)
        n = sum(len(v) for v in errs.values())
        L += [f"![{g.title} errors]({fname})", "",
              f"{n} items, relative error of Kipin against the reference. Record made by `{recorded(g, 'command')}` "
              f"at commit {recorded(g, 'commit')}, judging run {recorded(g, 'run_id')}; drawn by "
              f"`{REPORT_COMMAND}` at commit {c.made_at}.", ""]
        L += leave_out_histogram(c, g, pngs)
    return L, pngs


def leave_out_histogram(c: Ctx, g: Status, pngs: dict) -> list[str]:
    """The histogram of the main job's leave-out step's run of this gate (7.3, 7.2) on the listed cells,
    written and left out alike (<build>/gates/leave_out_<gate>.json, kipin.run); none for a gate the
    step does not run, or a build without the file (a main job before the step wrote it)."""
    from .. import run as kipin_run

    p = kipin_run.leave_out_record_path(g.gate)
    if not p.is_file():
        return []
    try:
        data = json.loads(p.read_text())
        items = data["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        c.missing.append(f"leave-out histogram of gate {g.gate}: {p} does not read ({exc})")
        return [f"No histogram of the leave-out step: {p} does not read.", ""]
    errs = tables.item_errors(g.gate, items, c.corner)
    if not errs:
        return ["The leave-out step's record holds no per-item errors at this corner.", ""]
    fname = f"{c.corner}_{g.gate}_leave_out_errors.png"
    # the PNG names what made these items: the main job's leave-out step, not the gate step
    own = dataclasses.replace(g, record={"command": data.get("command"), "commit": data.get("commit"),
                                         "run_id": "the main job's own (its leave-out step)", "items": items})
    pngs[fname] = (own, errs)
    n = sum(len(v) for v in errs.values())
    return [f"![{g.title} errors, listed cells, leave-out step]({fname})", "",
            f"{n} items of the listed cells, written or left out, as the main job's leave-out step judged them "
            f"(`{data.get('command')}` at commit {data.get('commit')}; the gate step above judges the written "
            f"cells alone); drawn by `{REPORT_COMMAND}` at commit {c.made_at}.", ""]


def error_statistics(c: Ctx, gates: list[Status]) -> list[str]:
    L = ["## Error statistics per library, netlist kind and attribute", "",
         "Per section 7 gate record, the items at this corner grouped by library, netlist kind and attribute "
         "(7.1 the Liberty attribute, 7.2 the part, 7.3 and 7.4 the analysis): items with a figure, items "
         "without one (the gate judges those), the median |error| and the worst error (signed, the largest "
         "|error|) with where it is. Errors are relative, as in the histograms; a kind marked \"(written)\" is "
         "the library's written kind, which those gates judge. Tabled with pandas by "
         f"`{REPORT_COMMAND}` at commit {c.made_at}.", ""]
    written = {lib: inputs.library(lib)["written_kind"] for lib in c.libs}
    for g in gates:
        if g.gate not in HISTOGRAM_GATES:
            continue
        L += [f"### {g.section} {g.title}", ""]
        if not _judged(g):
            L += [f"Not tabled: the record is {STATE_WORDS[g.state]} ({g.reason}).", ""]
            continue
        st = tables.error_stats(tables.item_frame(g.gate, g.record["items"], c.corner, written))
        if st.empty:
            L += ["Not tabled: the record holds no items at this corner.", ""]
            continue
        rows = [[r[0], r[1], r[2], r[3], r[4], pct(r[5]), pct(r[6], signed=True), r[7] if r[3] else "-"]
                for r in st.itertuples(index=False)]
        L += table(list(tables.STAT_COLUMNS), rows)
        L += ["", f"Record made by `{recorded(g, 'command')}` at commit {recorded(g, 'commit')}, judging run "
              f"{recorded(g, 'run_id')}; {bound_lines(g.gate, g.record['items'])[1]}.", ""]
    return L


def unmet_list(c: Ctx) -> list[str]:
    L = ["## Unmet list", ""]
    try:
        rs = unmet.rows(c.run) if c.run is not None else unmet.rows()
        L += ["Made by kipin.unmet.rows from the specification's limits, config/unmet_static.toml, "
              "the run record and the gate records.", "", "```", unmet.text(rs), "```"]
    except KipinError as exc:
        c.missing.append(f"unmet list: {exc}")
        L.append(f"**The unmet list could not be made**: {exc}. It is not empty; it is unknown.")
    L.append("")
    return L


def build(corner: str) -> Report:
    """Read everything for one corner and make the report's text and the histograms' data."""
    from ..characterise import edge_rule

    made_at = read.report_commit()
    pin_conf = inputs.settings()["pincap"]
    ref_slews = {e: edge_rule(pin_conf, e)[0] for e in EDGES}
    ref_text = ", ".join(f"{e} {ref_slews[e]:g} ns" for e in EDGES)
    qs = inputs.limits()["measure"]["quasi_static_slew_ns"]
    c = Ctx(corner, made_at, inputs.libraries(), inputs.read_cells(check_kit=False), read.read_run())
    if c.run is not None:
        c.run_cmd = c.run.get("command") or "not recorded"
        c.run_commit = c.run.get("commit") or "not recorded"
    for lib in c.libs:
        for kind in inputs.library(lib)["kinds"]:
            for e in c.cells:
                c.data[(lib, kind, e.names[lib])] = read.read_results(lib, corner, kind, e.names[lib])
    gates = read.statuses(c.run)

    L: list[str] = [f"# Kipin report: {corner}", "",
                    f"Made by `{REPORT_COMMAND}` at commit {made_at}, from the build folder {shown(paths.build_dir())}. "
                    "This report runs no simulation and computes no measurement: every figure is read from the files "
                    "named below; the hdll/hd ratios, the Miller signs' resolution, the means, least and greatest "
                    "over the states of a kind, the error statistics, the least and greatest delay-effective "
                    "capacitance of each pin edge of 7.3 and the histograms' binning are its only arithmetic.", ""]
    L += sources(c, gates)
    L += ["## Netlist kinds and the rule for nominal and range", ""]
    for lib in c.libs:
        lc = inputs.library(lib)
        L.append(f"- {lib}: kinds characterised {', '.join(lc['kinds'])}; the written Liberty uses the "
                 f"{lc['written_kind']} kind (the specification, section 2.4).")
    L += rule_text() + [""]
    L += names.section(c)
    L += pin_capacitance(c, ref_text)
    L += miller_parts(c, ref_slews, ref_text, qs)
    L += states_section.section(c)
    L += skipped(c)
    L += pairs.section(c, ref_slews, ref_text)
    written = {lib: written_lib.read_written(lib, corner, [e.names[lib] for e in c.cells]) for lib in c.libs}
    L += arcs.section(c, written)
    L += three_state.section(c, written, ref_slews, ref_text)
    L += lvs(c)
    L += gate_table(gates)
    L += unseen.section(c.run, c.missing)
    hist, pngs = histograms(c, gates)
    L += hist
    ceff_lines, ceff_pngs, ceff_missing = direct.section(next((g for g in gates if g.gate == "direct"), None),
                                                         corner, c.libs, made_at)
    L += ceff_lines
    c.missing += ceff_missing
    L += error_statistics(c, gates)
    L += unmet_list(c)
    L += ["## Missing from this report", ""]
    if c.missing:
        L.append("These inputs are missing, or these gate records are not passed on the current run (missing, "
                 "stale, failing or garbled), so the parts above that rest on them say so and do not stand as passed:")
        L += [f"- {m}" for m in c.missing]
    else:
        L.append("Nothing: every expected input was found, and every gate record passed on the current run.")
    L.append("")
    return Report(corner, "\n".join(L), pngs, gates, c.missing, ceff_pngs)
