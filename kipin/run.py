"""The main job: characterise the cell list at the corner list, write and merge the libraries.

    python -m kipin run

For every corner, library, netlist kind and cell: extract (hd, with Netgen LVS), measure
pin capacitance (every kind) and NLDM timing (the written kind), write the Liberty fragments of
the written kind, merge them with `make libs`, run the leave-out step (7.3, then 7.2, on every listed
cell, then 7.4 on the paths through the listed cells still written: a listed cell that misses is left
out, <build>/left_out.json, and the libraries are merged again), and record what ran in
<build>/run.json.
"""
from __future__ import annotations

import json
import re
import shlex
import subprocess
import sys
import uuid
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise, inputs, ngspice, paths, results, sample
from .errors import KipinError, RunFailed
from .liberty import writer
from .netlists import extract, kit


def manifest_path() -> Path:
    return paths.build_dir() / "run.json"


def new_run_id() -> str:
    """A fresh identity of one main-job run (not a seed: nothing is drawn from it). Every gate record
    names the run_id of the run record it judged (kipin.gates.record)."""
    return uuid.uuid4().hex


def lvs_all(cells: list[inputs.CellEntry]) -> dict:
    """Extract every hd cell and run Netgen LVS against the kit's netlist: {cell: {ok, summary}}."""
    out = {}
    for e in cells:
        cell = e.names["sky130_fd_sc_hd"]
        work = paths.build_dir() / "lvs" / cell
        nl = kit.netlist("sky130_fd_sc_hd", cell, "extracted")
        try:
            res = extract.lvs_hd_cell(cell, nl.include, work)
            out[cell] = {"ok": res.ok, "summary": res.summary, "report": str(res.report)}
        except KipinError as exc:
            out[cell] = {"ok": False, "summary": f"LVS could not run: {exc}", "report": ""}
    return out


def leave_out_misses(corners, cells) -> list[dict]:
    """Run the direct transistor-run gate (7.3) on the merged libraries, loading every written cell,
    and leave out every listed cell with a point past its limit; support cells (the driver, and the
    cells Yosys needs) are never left out, so a miss of theirs fails the gate step of `make test`,
    which runs 7.3 on every written cell. The support cells are loaded for the range room of their
    pins (kipin.gates.ceff.room), which 7.4's leave-out run (paths_misses) reads from the record; their
    circuits are the gate step's own, which then come from the cache.

    Returns and records (<build>/left_out.json) [{library, corner, cell, gate, error, where, items}]:
    items are the 7.3 record items (kipin.gates.direct delay_item) of the cell's judged points past
    their limit, so that what left the cell out can be read by value (the faults gate reads them
    in a fault's copy, where the leave-out step may leave out the cell of the fault's arc)."""
    from .gates import direct

    results.save_left_out([])     # judge every written cell afresh
    leave_out_record_path("direct").unlink(missing_ok=True)
    step_items: list = []
    listed = {lib: {e.names[lib] for e in cells if e.role == "listed"} for lib in inputs.libraries()}
    worst: dict = {}
    missed: dict = {}
    classes: dict = {}
    if not any(listed.values()):
        return []
    for corner in corners:
        res = direct.run(corner.name)
        if hasattr(res, "out_edge"):      # a full run's Result (not a verdict alone)
            # the listed cells' items (the report's histograms of this step), every pin's range room
            step_items += [it for it in direct.record_items(res)
                           if it.get("part") == "b-room" or "cell" not in it
                           or it["cell"] in listed.get(it.get("library"), ())]
        lim = res.verdict.limits
        out_edge = getattr(res, "out_edge", {})
        for c in class_figures(res):
            classes.setdefault((c["library"], corner.name, c["cell"]), []).append(c)
        # the judged points (the range ends against the delay-effective capacitance are given, not judged)
        for c in res.verdict.compared:
            if c.cell in listed[c.library] and not c.ratio(lim) <= 1:
                key = (c.library, corner.name, c.cell)
                missed.setdefault(key, []).append(direct.delay_item(c, corner.name, out_edge, lim, True))
                if key not in worst or c.ratio(lim) > worst[key][0]:
                    worst[key] = (c.ratio(lim), c)
        for f in res.verdict.failures:
            for lib, names in listed.items():
                for cell in names:
                    if names_cell(f, lib, cell) and (lib, corner.name, cell) not in worst:
                        worst[(lib, corner.name, cell)] = (float("inf"), f)
    rows = []
    for (lib, corner, cell), (ratio, c) in sorted(worst.items()):
        row = {"library": lib, "corner": corner, "cell": cell, "gate": "7.3", "items": missed.get((lib, corner, cell), [])}
        if isinstance(c, str):
            row.update(error="undecided" if c.startswith("undecided") else "failed", where=c)
        else:
            row.update(error=f"{c.error_ns * 1e3:+.1f} ps ({c.error_ns / c.spice_ns:+.1%}), {ratio:.2f} of the limit",
                       where=c.where_pin() if hasattr(c, "where_pin") else c.where())
        fig = format_text(classes.get((lib, corner, cell), []))
        if fig:
            row["format"] = fig
        rows.append(row)
    save_leave_out_record("direct", step_items)
    results.save_left_out(rows)
    return rows


def leave_out_record_path(gate: str) -> Path:
    """<build>/gates/leave_out_<gate>.json: the items of the leave-out step's run of a gate (7.3, 7.2,
    7.4) on the listed cells, the report's histograms of the cells it judged, written or left out (7.3's
    also holds the range room of every written pin, "b-room" items, which 7.4's run reads)."""
    return paths.build_dir() / "gates" / f"leave_out_{gate}.json"


def save_leave_out_record(gate: str, items: list[dict]) -> Path:
    return results.write_json(leave_out_record_path(gate), {
        "gate": gate, "command": "python -m kipin run (the leave-out step, on the listed cells)",
        "commit": writer.commit(), "items": items})


def ac_misses(corners, cells, gone: list[dict]) -> list[dict]:
    """Run the independent AC gate (7.2) on every listed cell, in every netlist kind of each library,
    and leave out every listed cell that 7.3 did not leave out with an item past its bound, or
    with no figure to judge, in any kind of that library (its written library rests on that
    characterisation); support cells are never left out, so a miss of theirs fails the gate step.
    The AC runs are kept in the cache (kipin.gates.ac_run): the gate step's run reads them.

    Appends to and records (<build>/left_out.json) the rows of `gone`; returns the new rows."""
    from .gates import ac
    from .ngspice import workers

    listed = {lib: {e.names[lib] for e in cells if e.role == "listed"} for lib in inputs.libraries()}
    if not any(listed.values()):
        return []
    leave_out_record_path("ac").unlink(missing_ok=True)
    # every listed cell, those 7.3 just left out too: their figures are the report's (leave_out_ac.json)
    _, v = ac.judge(jobs=workers(), corners=[c.name for c in corners], roles={"listed"}, include_left_out=True)
    save_leave_out_record("ac", ac.verdict_items(v))
    out_already = {(r["library"], r["corner"], r["cell"]) for r in gone}
    worst: dict = {}
    for it in v.items:
        k = it.key
        where = (k.library, k.corner, k.cell)
        if it.ok or k.cell not in listed[k.library] or where in out_already:
            continue
        if where not in worst or it.ratio > worst[where].ratio:
            worst[where] = it
    rows = []
    for (lib, corner, cell), it in sorted(worst.items()):
        k = it.key
        spot = f"{k.kind} {cell} {k.pin} {k.state} {k.edge} {it.part}"
        if it.error_pF is None:
            row = {"error": "no figure to judge" + (f": {it.note}" if it.note else ""), "where": spot}
        else:
            rel = it.error_pF / abs(it.reference_pF) if it.reference_pF else float("nan")
            row = {"error": f"{it.error_pF * 1e3:+.4f} fF ({rel:+.1%}) against the AC reference "
                            f"{it.reference_pF * 1e3:.4f} fF, {it.ratio:.2f} of the bound"
                            + (f" [{it.note}]" if it.note else ""), "where": spot}
        rows.append({"library": lib, "corner": corner, "cell": cell, "gate": "7.2", **row})
    results.save_left_out([*gone, *rows])
    return rows


def paths_misses(corners, cells, gone: list[dict]) -> list[dict]:
    """Run the whole-timed-path gate (7.4) on the merged libraries, on every path of [[direct.paths]]
    through written cells (each row holds at most one listed cell: kipin/gates/paths_def.py), the
    format limit measured on the range room of 7.3's leave-out run, and leave out the listed cell of
    every row with a point past the bound it is judged at (path_rel, or the wider bound of a measured
    format limit). A row of support cells alone leaves nothing out: its miss fails the gate step, as
    does a point left undecided or a run that cannot finish (an OpenSTA query that finds no path).
    Appends to and records (<build>/left_out.json) the rows of `gone`; returns the new rows."""
    from .gates import paths_def, paths_gate, paths_room

    listed = {lib: {e.names[lib] for e in cells if e.role == "listed"} for lib in inputs.libraries()}
    leave_out_record_path("paths").unlink(missing_ok=True)
    if not any(listed.values()):
        return []
    try:
        step = json.loads(leave_out_record_path("direct").read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise KipinError(f"7.4's leave-out run reads the range room of 7.3's: {exc}",
                         leave_out_record_path("direct")) from None
    step_items, rows = [], []
    for corner in corners:
        room = paths_room.room_from_items(step.get("items", []), corner.name, inputs.libraries())
        libs = [lib for lib in inputs.libraries() if paths_def.timed_paths(lib, required=False)]
        if not libs:
            continue
        try:
            res = paths_gate.run(corner.name, libs, room=room)
        except KipinError as exc:
            # undecided, not a measured miss: no cell is left out by it; the gate step's 7.4 fails on it
            why = f"7.4's leave-out run at {corner.name} could not run, so it leaves no cell out: {exc}"
            step_items.append({"corner": corner.name, "failure": why, "ok": False})
            print(f"kipin: {why}", file=sys.stderr)
            continue
        items = paths_gate.record_items(res)
        step_items += items
        v = res.verdict
        row_of = {(lib, p.name): p for lib in res.libraries for p in res.paths.get(lib, [])}
        worst: dict = {}
        for c in v.compared:
            p = row_of.get((c.library, c.path))
            if p is None or c.ratio(v.path_rel) <= 1:
                continue
            for cell in sorted({s.cell for s in p.stages} & listed[c.library]):
                key = (c.library, corner.name, cell)
                if key not in worst or c.ratio(v.path_rel) > worst[key][0]:
                    worst[key] = (c.ratio(v.path_rel), c)
        for (lib, cor, cell), (ratio, c) in sorted(worst.items()):
            bound = "the wider bound of its class's measured format limit" if c.waiver else "the limit"
            rows.append({"library": lib, "corner": cor, "cell": cell, "gate": "7.4",
                         "error": f"{c.analysis} {c.rel:+.2%} (OpenSTA {c.sta_ns * 1e3:.2f} ps, ngspice "
                                  f"{c.spice_ns * 1e3:.2f} ps), {ratio:.2f} of {bound}",
                         "where": f"path {c.path} input {c.edge} ({lib})",
                         "items": [it for it in items if it.get("library") == lib and "spice_ns" in it
                                   and it["path"].split("/")[0] == c.path.split("/")[0] and not it["ok"]]})
    save_leave_out_record("paths", step_items)
    results.save_left_out([*gone, *rows])
    return rows


def names_cell(failure: str, lib: str, cell: str) -> bool:
    """Whether a 7.3 failure names this library and cell ("... <library> <cell>/<pin> ..."): the
    library as a whole word (sky130_fd_sc_hd is not sky130_fd_sc_hdll)."""
    return re.search(rf"(?<![\w]){re.escape(lib)}\s+{re.escape(cell)}/", failure) is not None


def class_figures(res) -> list[dict]:
    """7.3 (c) figures of a gate run (kipin.gates.direct.class_figures), none for a run without them."""
    from .gates import direct

    return direct.class_figures(res) if hasattr(res, "out_edge") else []


def format_text(classes: list[dict]) -> str:
    """The 7.3 (c) figures of a left-out cell's classes (a pin edge's nominal, its range's min and max
    ends): the best single value in ngspice alone and Kipin's written value, each over the bound
    (section 7 preamble: the format limit)."""
    parts = []
    order = {"nominal": 0, "min": 1, "max": 2}
    for c in sorted(classes, key=lambda c: (c["pin"], c["pin_edge"], order.get(c.get("end", "nominal"), 3))):
        kr, end = c["kipin_ratio"], c.get("end", "nominal")
        entry = "nominal" if end == "nominal" else f"range {end}"
        written = c["nominal_pF"]
        parts.append(f"{c['pin']} {c['pin_edge']} {entry}: best single value {c['best_pF'] * 1e3:.3f} fF at "
                     f"{c['best_ratio']:.2f} of the bound, Kipin's {entry} "
                     f"{'not written' if written is None else format(written * 1e3, '.3f') + ' fF'} at "
                     f"{'-' if kr is None else format(kr, '.2f')}")
    return "; ".join(parts)


def tasks(corners, cells) -> list[tuple]:
    out = []
    for corner in corners:
        for lib in inputs.libraries():
            conf = inputs.library(lib)
            for kind in conf["kinds"]:
                for e in cells:
                    out.append((lib, kind, corner, e.names[lib], kind == conf["written_kind"]))
    return out


def characterise_task(t: tuple, timing: bool | None = None) -> dict:
    """One task of tasks(): the cell's results (kipin.characterise.characterise), or, when a run failed,
    a record with no pins that names the failure (no figure is defaulted). timing: measure the NLDM
    tables too (None: on the written kind alone, as the main job does)."""
    lib, kind, corner, cell, written = t
    try:
        return characterise.characterise(lib, kind, corner, cell, timing=written if timing is None else timing)
    except RunFailed as exc:
        return {"library": lib, "kind": kind, "corner": corner.name, "cell": cell, "pins": {},
                "failed": [{"what": f"{lib} {kind} {cell}", "reason": str(exc)}]}


def characterise_all(todo: list[tuple], timing: bool | None = None) -> list[dict]:
    """characterise_task of every task, in the tasks' order; the ngspice runs share the worker slots of
    kipin.ngspice (KIPIN_JOBS)."""
    with ThreadPoolExecutor(max_workers=max(1, len(todo))) as pool:
        return list(pool.map(lambda t: characterise_task(t, timing), todo))


def main_job(command: str) -> dict:
    """The main job: characterise every cell at every corner, write the fragments of the written kind,
    merge them, run the leave-out step (7.3 and then 7.2 on every listed cell: leave_out_misses,
    ac_misses; leave out the listed cells that miss and merge again; then 7.4 on the paths through the
    listed cells still written: paths_misses, and again), and record the run. It takes no
    option that changes what it runs: the planted faults' copies (kipin.gates.faults) run it as
    `python -m kipin run`, as the product runs."""
    corners = inputs.read_corners()
    cells = inputs.read_cells()
    paths.build_dir().mkdir(parents=True, exist_ok=True)
    # the last run's record goes first: a run that stops half way leaves none, so no gate record
    # reads as judging what this run wrote (kipin.gates.record.status)
    manifest_path().unlink(missing_ok=True)
    ngspice.ngspice_exe()
    lvs = {}
    if any("extracted" in inputs.library(lib)["kinds"] for lib in inputs.libraries()):
        lvs = lvs_all(cells)
    todo = tasks(corners, cells)
    done = characterise_all(todo)
    fragments, left_out = [], []
    for t, data in zip(todo, done):
        lib, kind, corner, cell, written = t
        if not written:
            continue
        if lib == "sky130_fd_sc_hd" and kind == "extracted" and not lvs.get(cell, {}).get("ok"):
            left_out.append({"library": lib, "corner": corner.name, "cell": cell,
                             "reason": f"extracted netlist failed LVS: {lvs.get(cell, {}).get('summary')}"})
            writer.fragment_path(lib, corner.name, cell).unlink(missing_ok=True)
            continue
        try:
            fragments.append(str(writer.write_fragment(data, corner, command=command)))
        except RunFailed as exc:
            left_out.append({"library": lib, "corner": corner.name, "cell": cell, "reason": str(exc)})
    build = paths.build_dir().resolve()
    build_arg = build.relative_to(paths.REPO) if build.is_relative_to(paths.REPO) else build
    def make_libs():
        make = subprocess.run(["make", "-s", "-C", str(paths.REPO), "libs", f"BUILD={build_arg}"],
                              capture_output=True, text=True)
        if make.returncode != 0:
            raise KipinError(f"make libs failed: {make.stderr.strip() or make.stdout.strip()}")

    make_libs()

    def leave_out(gone: list[dict]) -> None:
        nonlocal fragments
        for g in gone:
            frag = writer.fragment_path(g["library"], g["corner"], g["cell"])
            frag.unlink(missing_ok=True)
            fragments = [f for f in fragments if f != str(frag)]
            left_out.append({"library": g["library"], "corner": g["corner"], "cell": g["cell"],
                             "section": g["gate"], "reason": f"missed {g['gate']}: {g['where']}, error {g['error']}"
                                                            + (f"; 7.3 (c): {g['format']}" if g.get("format") else "")})
        if gone:
            make_libs()

    gone = leave_out_misses(corners, cells)
    gone = gone + ac_misses(corners, cells, gone)
    leave_out(gone)
    # 7.4 on the paths through the cells still written (the library merged without those just left out)
    leave_out(paths_misses(corners, cells, gone))
    libs = sorted(str(writer.merged_path(lib, c.name)) for lib in inputs.libraries() for c in corners
                  if writer.merged_path(lib, c.name).is_file())
    manifest = {"command": command, "commit": writer.commit(), "run_id": new_run_id(), "sample": sample.describe(),
                "corners": [c.name for c in corners],
                "cells": [e.names for e in cells], "lvs": lvs, "fragments": fragments, "left_out": left_out,
                "libraries": libs,
                "failed": [f for d in done for f in d.get("failed", [])]}
    results.write_json(manifest_path(), manifest)
    return manifest


def main(argv: list[str]) -> int:
    command = shlex.join(["python", "-m", "kipin", "run", *argv])
    try:
        m = main_job(command)
    except KipinError as exc:
        print(f"kipin: {exc}", file=sys.stderr)
        return 2
    for lib in m["libraries"]:
        print(f"library: {lib}")
    for lo in m["left_out"]:
        print(f"left out: {lo['library']} {lo['corner']} {lo['cell']}: {lo['reason']}")
    for f in m["failed"]:
        print(f"failed: {f['what']}: {f['reason']}")
    print(f"run record: {manifest_path()}")
    return 0
