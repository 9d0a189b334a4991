"""The unmet list: every figure not met and every cell, corner, arc, report part or fault of the
specification not built yet. Empty only when all are.

    python -m kipin unmet

Rows come from the specification's limits.toml (cells, corners, faults), config/unmet_static.toml
(parts no run can detect), the run record (failed figures, cells left out of the written library)
and the gate records: one row for each gate of kipin.gates.record.GATES whose record is missing,
stale (it judged another run), failing or garbled, one for each check a record names as not run
(kipin.gates.record.not_run_item, with its reason), the faults not caught, the 7.3 format-limit
waivers (one per class judged at the wider bound: a pin edge's nominal or one end of its range),
the 7.4 format-limit waivers (one per path figure judged at the wider bound) and the measurement of
`capacitance` alone; 7.1 on kit cells outside the cell list (the record of `python -m
kipin.gates.shipped_unseen`): each median past its limit, or why none is known for this run
(unseen_rows); and what the run's sample leaves out (the specification, section 11): one row per step
that reads each table of the sample file the run record names (kipin.sample.left_out), each with the
last run of every point (reports/full_run.json, written by `make gates-full`, kipin.full_run) and
whether it is of this run's code, or that no run of every point is recorded (sample_rows). An
input that is missing makes the list fail to print: a list that cannot be made is never shown as
empty. So do a garbled record of the last run of every point and a sample file that changed since the
run or that names a table no step reads.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from . import full_run, inputs, paths, results, sample
from .errors import KipinError
from .gates import record


def spec_limits() -> dict:
    return inputs.load_toml(paths.spec_dir() / "limits.toml")


def rows(run_manifest: dict | None = None) -> list[dict]:
    spec = spec_limits()
    out = []

    def add(part, section, reason):
        out.append({"part": part, "section": section, "reason": reason})

    # cells (section 3)
    built = {e.names["sky130_fd_sc_hdll"] for e in inputs.read_cells(check_kit=False)}
    for cell in spec["cells"]["listed"] + spec["cells"]["support"]:
        if cell not in built:
            add(f"cell {cell} (both libraries)", "3.1" if cell in spec["cells"]["listed"] else "3.2",
                "not in the cell list yet")
    for lib in spec["cells"]["libraries"]:
        if lib not in inputs.libraries():
            add(f"library {lib}", "3", "not configured")
    # corners (section 4)
    have = {c.name for c in inputs.read_corners()}
    wanted = list(spec["corners"]["validation"]) + [spec["corners"]["slow"], spec["corners"]["fast"]]
    for c in wanted:
        if c not in have:
            role = "validation" if c in spec["corners"]["validation"] else ("slow" if c == spec["corners"]["slow"] else "fast")
            add(f"corner {c} ({role})", "4.1" if role == "validation" else "4.2", "not in the corner list yet")
    # static rows
    static = inputs.load_toml(paths.CONFIG / "unmet_static.toml")
    for r in static.get("row", []):
        add(r["part"], r["section"], r["reason"])
    # the run: failed figures and cells left out of the written library
    m = run_manifest
    if m is None:
        m = record.run_record()
        if m is None:
            raise KipinError("no run record: run `python -m kipin run` first", record.run_path())
    for f in m.get("failed", []):
        add(f"figure {f['what']}", "5.6", f"run failed: {f['reason']}")
    for lo in m.get("left_out", []):
        add(f"cell {lo['cell']} in {lo['library']} {lo['corner']}", lo.get("section", "5.6"),
            f"left out of the written library: {lo['reason']}")
    for cell, res in m.get("lvs", {}).items():
        if not res.get("ok"):
            add(f"extracted netlist of sky130_fd_sc_hd__{cell}", "2.4", f"LVS: {res.get('summary')}")
    # every gate's record (kipin.gates.record.GATES): missing, stale, failing or garbled is a row
    states = {s.gate: s for s in record.statuses(m)}
    for s in states.values():
        if s.state != "ok":
            add(f"gate {s.section} record ({s.title})", s.section, f"{s.state}: {s.reason}")
    # every check a record of this run names as not run (record.not_run_item): judged nothing, never passed
    for s in states.values():
        if s.state in ("ok", "failing"):
            for it in record.not_run_items(s.record):
                add(f"gate {s.section} {s.title}: {it['what']}", str(it.get("section") or s.section),
                    f"not run: {it['reason']}")
    # faults (section 10): the faults gate records which it catches; only a record of this run counts
    fs = states["faults"]
    by = {}
    if fs.state in ("ok", "failing"):
        by = {it.get("fault"): it for it in fs.record["items"] if isinstance(it, dict)}
    for f in spec["faults"]["list"]:
        it = by.get(f)
        if fs.state not in ("ok", "failing"):
            add(f"fault {f}", "10", f"the faults gate's record is {fs.state}: not known to be caught")
        elif it is None:
            add(f"fault {f}", "10", "the faults gate has no case for it" if by
                else f"the faults gate judged no fault: {fs.reason}")
        elif not it.get("caught"):
            add(f"fault {f}", "10", it.get("reason", "not caught"))
    # Kipin's own faults (tests/faults/faults.toml kipin_faults), beyond the specification's list
    for name, it in sorted(by.items()):
        if name not in spec["faults"]["list"] and isinstance(name, str) and not it.get("caught"):
            add(f"fault {name} (Kipin's own)", "10", it.get("reason", "not caught"))
    # the 7.3 format-limit waivers (the specification, section 7 preamble) and the measurement of
    # `capacitance` alone, from a 7.3 record of this run (a record in another state has its own row
    # above: its waivers are unknown)
    ds = states["direct"]
    if ds.state in ("ok", "failing"):
        items = [it for it in ds.record.get("items", []) if isinstance(it, dict)]
        for r in waiver_rows(items, spec["accuracy"]):
            add(*r)
        r = alone_row(items)
        if r is not None:
            add(*r)
    # the 7.4 format-limit waivers, from a 7.4 record of this run
    ps = states["paths"]
    if ps.state in ("ok", "failing"):
        for r in path_waiver_rows([it for it in ps.record.get("items", []) if isinstance(it, dict)],
                                  spec["accuracy"]):
            add(*r)
    # 7.1 on kit cells outside the cell list: a median past its limit is a figure not met (not a gate)
    from .report import read as report_read

    for r in unseen_rows(*report_read.read_unseen(), m.get("run_id")):
        add(*r)
    # what the run's sample leaves out, and the last run of every point (section 11)
    for r in sample_rows(m, full_run.read()):
        add(*r)
    # the rule of section 5.3 is stated with the points it was chosen on: the record of its choice
    r = rule_choice_row(paths.rule_choice_record(), inputs.settings())
    if r is not None:
        add(*r)
    # timed paths (7.4) that run through a cell left out of the written library
    from .gates import paths_gate

    for lib in inputs.libraries():
        for name, cells in paths_gate.skipped_paths(lib):
            add(f"timed path {name} in {lib}", "7.4",
                f"not timed: it runs through {', '.join(cells)}, left out of the written library")
    # the listed cells' structural design (8.1): a cell left out of a library is bridged (not timed)
    from .gates import tools_sta

    design = set(tools_sta.listed_cells())
    for row in results.left_out():
        if row.get("cell") in design:
            add(f"8.1 listed design: {row['cell']} in {row['library']} ({row['corner']})", "8.1",
                "not timed: left out of the written library (its row above gives the figure)")
    return out


UNSEEN_PART = "7.1 on kit cells outside the cell list"


def unseen_rows(state: str, data: dict | None, why: str, run_id: str | None) -> list[tuple[str, str, str]]:
    """(part, section, reason) of 7.1 on kit cells outside the cell list (kipin.gates.shipped_unseen's
    record, read by kipin.report.read.read_unseen as (state, data, why)): one row per median past its
    limit (each group of config/cells_unseen.txt and every group with the cell list), with the words of
    its group line; one row where the record is absent, garbled, of another run than `run_id` or not
    complete, since its figures are then not known for this run."""
    from .gates import shipped_unseen as su

    cmd = f"`{su.COMMAND}`"
    if state == "absent":
        return [(UNSEEN_PART, "7.1", f"not known: {why} ({cmd} has not run on this build): whether 7.1's limits "
                 "hold on kit cells outside the cell list is not shown")]
    if state != "read" or data is None:
        return [(UNSEEN_PART, "7.1", f"not known: the record of {cmd} is garbled: {why}")]
    if not run_id or data.get("run_id") != run_id:
        return [(UNSEEN_PART, "7.1", f"not known for this run: the record of {cmd} read the cell list's results of "
                 f"run {data.get('run_id') or 'none'}, not this run's {run_id or '(no run id)'}: run it again")]
    out = []
    failed = record.not_run_items(data)
    if failed or not data.get("ok"):
        shown = "; ".join(f"{it.get('what')}: {it.get('reason')}" for it in failed[:3])
        out.append((UNSEEN_PART, "7.1", f"not complete: {len(failed)} failure{'s' if len(failed) != 1 else ''} of "
                    f"{cmd} ({shown or 'none named'}); a cell with a failed run is in no median"))
    groups = {u["name"]: u for u in data.get("unseen_groups", [])}
    for g in su.past_limit(data.get("groups", [])):
        u = groups.get(g["cells"])
        whose = (f"group {u['name']} ({', '.join(u['cells'])}; {u['history']})" if u else
                 "every group of config/cells_unseen.txt with the cell list's cells")
        out.append((f"{UNSEEN_PART}: {g['library']} {g['kind']} over {su.set_words(g['cells'])}", "7.1",
                    f"median |error| {g['median']:.2%} over {g['n']} figures against the kit's shipped tables, past "
                    f"section 7.1's limit of {g['limit']:.0%}, on {whose}; made by {cmd} at commit "
                    f"{data.get('commit')}. Gate 7.1 judges the cell list alone (config/cells.txt, the cells the rule "
                    "of section 5.3 was chosen on); this figure is given, not judged, and not met"))
    return out


def sample_rows(run: dict, full: dict | None) -> list[tuple[str, str, str]]:
    """(part, section, reason) of what the sample of the run record `run` leaves out, one per step that
    reads each of its tables (kipin.sample.left_out), each with the last run of every point `full`
    (kipin.full_run.read: None when none is recorded) and whether it is of this run's code. A run of
    every point (sample null) has none; a run record without the key has one row that says so. A sample
    file the run record names that is not there or changed since, or that no step can read, is a
    KipinError."""
    if "sample" not in run:     # a run record of a main job older than kipin/sample.py
        return [("points the sample leaves out", "11", "not known: the run record does not say whether it ran under "
                 f"a sample (no 'sample' key; run `python -m kipin run` again). {full_run.summary(full)}")]
    p = sample.run_sample_file(run)
    if p is None:
        return []
    rel = p.relative_to(paths.REPO) if p.is_relative_to(paths.REPO) else p
    last = f"{full_run.summary(full)}; {full_run.since_text(full, run)}"
    return [(f"{sample.WHAT[lo.table]} the sample leaves out, in {lo.step}", lo.section,
             f"{lo.text} ({rel} [{lo.table}]), not run in this run; {last}")
            for lo in sample.left_out(p) if lo.count]


def _pct(x) -> str:
    return f"{x:+.2%}" if _num(x) else "not recorded"


def _num(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _fF(x) -> str:
    return f"{x * 1e3:.4f} fF" if _num(x) else "not recorded"


def _ratio(x) -> str:
    return f"{x:.2f} of the bound" if _num(x) else "not measured"


def point_ratio(it: dict) -> float:
    """A 7.3 delay item's |error| over the bound of 7.3 at factor 1 (its allowed_ns over its bound_factor)."""
    f = it.get("bound_factor")
    return abs(it["sta_ns"] - it["spice_ns"]) / (it["allowed_ns"] / (f if _num(f) and f > 0 else 1))


def point_where(it: dict) -> str:
    return (f"{it.get('library')} {it.get('cell')}/{it.get('pin')} x{it.get('copies')} slew {it.get('slew_ns')} ns "
            f"input {it.get('edge')} (state {it.get('state')})")


def worst_point(items: list[dict]) -> dict | None:
    """The delay item of largest point_ratio (on a tie, the first by point_where), or None."""
    have = [it for it in items if all(_num(it.get(k)) for k in ("sta_ns", "spice_ns", "allowed_ns"))
            and it["allowed_ns"] > 0]
    return max(sorted(have, key=point_where), key=point_ratio, default=None)


def waiver_rows(items: list[dict], acc: dict) -> list[tuple[str, str, str]]:
    """(part, section, reason) of each 7.3 format-limit class of the record: a "c" item (a nominal) or a
    "c-range" item (a range end) whose factor is not 1, its (a) or (b) points judged at that factor
    times the bound (kipin/gates/direct.py record_items);
    acc is the specification's [accuracy] (the bound of 7.3)."""
    out = []
    for c in items:
        if c.get("part") not in ("c", "c-range") or not _num(c.get("factor")) or c["factor"] == 1:
            continue
        key = (c.get("library"), c.get("cell"), c.get("pin"), c.get("pin_edge"))
        end = c.get("end") if c.get("part") == "c-range" else "nominal"
        if end == "nominal":
            pts = [it for it in items if it.get("part") == "a"
                   and (it.get("library"), it.get("cell"), it.get("pin"), it.get("pin_edge")) == key]
            what, whose, entry = "(a)", "switching points", "nominal"
        else:
            pts = [it for it in items if it.get("part") == "b" and it.get("analysis") == end
                   and (it.get("library"), it.get("cell"), it.get("pin"), it.get("pin_edge")) == key]
            what = f"(b) in {end} analysis"
            whose = f"points of the {'fastest' if end == 'min' else 'slowest'} state"
            entry = f"range {end}"
        w = worst_point(pts)
        at = f", worst {_pct(w.get('error_rel'))} at {point_where(w)}" if w is not None else ""
        bound = f"{acc['delay_rel']:.0%} or {acc['delay_abs_ps']:g} ps"
        out.append((f"7.3 format-limit waiver: {key[0]} {key[1]}/{key[2]} {key[3]} {entry}", "7.3",
                    f"its {len(pts)} points of {what} judged at {c['factor']:g} times the bound of {bound} "
                    "(config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): in ngspice "
                    f"alone no single value meets the bound on its {c.get('points', 'unrecorded')} {whose}, "
                    f"the best {_fF(c.get('best_pF'))} at {_ratio(c.get('best_ratio'))} (7.3 (c)); Kipin's "
                    f"{entry} {_fF(c.get('nominal_pF'))} at {_ratio(c.get('kipin_ratio'))} (OpenSTA against "
                    f"ngspice{at})"))
    return out


def path_waiver_rows(items: list[dict], acc: dict) -> list[tuple[str, str, str]]:
    """(part, section, reason) of each 7.4 item judged at the wider bound (a "waiver" item of the paths
    gate's record, kipin/gates/paths_gate.py record_items), with its figure, the same point's figure on
    the room library (kipin/gates/paths_room.py: the measure of the format limit) and its nominal's."""
    out = []
    for it in items:
        if not it.get("waiver"):
            continue
        f = it.get("bound_factor")
        judged = f"judged at {f:g} times it" if _num(f) else "judged at an unrecorded factor"
        room, spice = it.get("room_sta_ns"), it.get("spice_ns")
        room_rel = (room - spice) / spice if _num(room) and _num(spice) and spice else None
        out.append((f"7.4 format-limit waiver: {it.get('library')} path {it.get('path')} input {it.get('edge')} "
                    f"{it.get('analysis')} analysis", "7.4",
                    f"OpenSTA {_ps(it.get('sta_ns'))} against ngspice {_ps(spice)}, "
                    f"{_pct(it.get('error_rel'))}, past {acc['path_rel']:.0%}; {judged} (config/kipin.toml [direct] "
                    f"format_limit_factor, the wider bound of section 7): its class ({it.get('library')} path "
                    f"{str(it.get('path')).split('/')[0]}, {it.get('analysis')} analysis) is a measured limit of the "
                    f"format: on the room library, every range moved to the ends that still bound every state by "
                    f"7.3, some point of it is still past {acc['path_rel']:.0%} (this point {_ps(room)}, "
                    f"{_pct(room_rel)}); the nominal (ranges removed) is {_pct(it.get('nominal_rel'))}"
                    f"{'' if it.get('ok') else '; past even the wider bound: the gate fails'}"))
    return out


def _ps(x) -> str:
    return f"{x * 1e3:.2f} ps" if _num(x) else "not recorded"


def rule_choice_row(md: Path, settings: dict) -> tuple[str, str, str] | None:
    """(part, section, reason) while the record of the choice of the rule of section 5.3 (written by
    `python -m kipin.gates.rule_choice` on the points of config/kipin.toml [rule_choice] slews_ns) does
    not exist; None when it does."""
    if md.is_file():
        return None
    got = settings.get("rule_choice", {}).get("slews_ns")
    where = (f"config/kipin.toml [rule_choice] slews_ns is {', '.join(f'{x:g}' for x in got)} ns" if got
             else "config/kipin.toml has no [rule_choice] slews_ns")
    return ("rule of section 5.3: the points it was chosen on, stated in the report", "5.3",
            f"{md.relative_to(paths.REPO) if md.is_relative_to(paths.REPO) else md} does not exist ({where}): no "
            "record of `python -m kipin.gates.rule_choice` choosing the rule of config/kipin.toml [pincap] on "
            "points that are not 7.3's, so the report cannot name the points it was chosen on")


def alone_row(items: list[dict]) -> tuple[str, str, str] | None:
    """(part, section, reason) of OpenSTA with `capacitance` alone (measured, not judged), or None."""
    alone = [it for it in items if it.get("judged") is False and "spice_ns" in it]
    w = worst_point(alone)
    if w is None:
        return None
    return ("capacitance (the mean of rise and fall) judged by its own simulation", "7.5",
            f"measured, not judged: OpenSTA with capacitance alone (ranges, rise and fall removed) at "
            f"{len(alone)} switching points, worst {_pct(w.get('error_rel'))} ({_ratio(point_ratio(w))} of 7.3) "
            f"at {point_where(w)}; 7.3 checks that each capacitance is the mean of rise and fall, which (a) judges, "
            "and 7.3 (c) measures the best single value of each pin edge (rise_capacitance, fall_capacitance); "
            "whether one capacitance value for both edges meets the bound is not measured")


def text(rs: list[dict]) -> str:
    lines = [f"Unmet list: {len(rs)} rows" + (" (empty: every part is built and met)" if not rs else "")]
    for r in rs:
        lines.append(f"- [{r['section']}] {r['part']}: {r['reason']}")
    return "\n".join(lines)


def main(argv=None) -> int:
    try:
        rs = rows()
    except KipinError as exc:
        print(f"kipin: the unmet list cannot be made: {exc}", file=sys.stderr)
        return 1
    print(text(rs))
    out = paths.build_dir() / "unmet.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rs, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
