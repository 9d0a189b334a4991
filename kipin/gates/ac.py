"""The independent AC gate (the specification, section 7.2).

Reference: for every library, netlist kind, cell, input pin, sensitising state and edge
(kipin.states.combinational_states with the cell's three_state functions), the pin's DC bias is
swept over the header's slew-threshold window; at each bias point ngspice runs an operating point
and a low-frequency AC analysis with an AC source on the pin, and C(V) = Im(I_pin) / (2 pi f Vac).
The quasi-static Q/dV is C(V) integrated over the window with SciPy (Simpson) divided by the
window's width.

* static part: the output(s) held by ideal sources at their level when the pin's edge starts
  (kipin.states.start_levels: a three-state output disabled then at its z_start level);
* total: the output(s) free, loaded by output_load_pF (the specification's limit, section 5.1),
  following their DC transfer; a three-state output disabled at either end of the edge is tied to
  its z level by a resistor of config [ac_gate] z_hold_ohm, which sets its DC level where the cell
  leaves it floating and leaves it free for the small signal (kipin/gates/ac_plan.py).

The decks are this gate's own templates (kipin/gates/decks/ac_*.sp); ngspice writes text with
wrdata, read by this gate. Neither Kipin's measurement decks nor its raw-file reader are used.

Stages, one module each, imported in this order (no cycle): kipin.gates.ac_plan (settings, keys,
terminations, the deck), kipin.gates.ac_run (the ngspice run, its text output, the reference
figures), kipin.gates.ac_verdict (Kipin's figures and the verdict); this module runs the whole gate:
one deck and one ngspice process per library, netlist kind, cell and input pin (units()), in
<build>/gates/ac/<corner>/<library>/<kind>/<cell>/<pin>.

Verdict: each (library, corner, kind, cell, pin, state, edge) and part (static, total) of Kipin's
results at quasi_static_slew_ns (the specification's limit, section 7.2) must lie within
max(ac_rel * |reference|, ac_abs_fF) (the specification's limits, section 7.2) of the reference; a
missing or unreadable figure fails; the item with the greatest error relative to its bound decides.

Command: python -m kipin.gates.ac [--results DIR] [--jobs N] [--corner NAME] [--reference-only]
(KIPIN_BUILD names the build folder: the results, and <build>/gates/ac for the runs and the record).
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from .. import inputs, paths, results
from ..errors import KipinError
from ..netlists import kit  # noqa: F401  (tests read kit through this module)
from ..ngspice import workers as ngspice_workers
from . import cellnets, record
# the stages' names that callers and tests read through this module
from .ac_plan import PARTS, Key, corner_by_name, plan, settings, shipped_thresholds, thresholds  # noqa: F401
from .ac_run import RefFigure, ngspice, read_wrdata, reduce, run_plan  # noqa: F401
from .ac_verdict import Verdict, load_kipin, verdict, worst_table


def group_dir(library: str, corner: str, kind: str) -> Path:
    return paths.build_dir() / "gates" / "ac" / corner / library / kind


def units(library: str, cells: list) -> list[tuple[str, str]]:
    """(cell, pin) of every input pin: each is one deck and one ngspice process. One deck of all
    cells of a library and kind took time far beyond its items' share: hd plain a22oi_1 alone (76
    items) ran 234 s, xor2_1 (12 items) 15 s, the eight cells together (156 items) 25 minutes, the
    whole gate 41 minutes with --jobs 2; with a deck per pin the whole gate ran 4 minutes with
    --jobs 2 and its figures moved by at most 0.0011 fF (python -m kipin.gates.ac, the change that
    brought the per-pin decks in)."""
    return [(cell, pin) for cell in cells for pin in cellnets.combinational_info(library, cell).inputs]


def prepare(library: str, corner: str, kind: str, cells: list, workdir: Path) -> Path:
    """Make the group's netlists once (Magic's extraction for the extracted kind) before its decks
    run side by side; returns the folder they are in."""
    netdir = workdir / "netlists"
    cellnets.reference_nets(library, cells, corner_by_name(corner).process, kind, netdir)
    return netdir


def reference_unit(library: str, corner: str, kind: str, cell: str, pin: str, workdir: Path, netdir: Path,
                   conf: dict) -> dict:
    """Run the reference of one cell's pin in its own run folder, workdir/cell/pin."""
    wd = workdir / cell / pin
    p = plan(library, corner, kind, [cell], wd, conf, pins=[pin], netdir=netdir)
    run_plan(p, wd)
    return reduce(p, wd, conf)


def reference_group(library: str, corner: str, kind: str, cells: list, workdir: Path | None = None,
                    conf: dict | None = None) -> dict:
    """Run the reference for one library and netlist kind, one pin after another."""
    conf = conf or settings()
    workdir = Path(workdir or group_dir(library, corner, kind))
    netdir = prepare(library, corner, kind, cells, workdir)
    out: dict = {}
    for cell, pin in units(library, cells):
        out.update(reference_unit(library, corner, kind, cell, pin, workdir, netdir, conf))
    return out


# ---------------------------------------------------------------- the whole gate
def groups(corners: list | None = None, roles: set | None = None, include_left_out: bool = False) -> list:
    """(library, corner, kind, [cells]) for every library, its netlist kinds and the cells of the cell
    list written to the library: a cell the main job left out of it (results.left_out: it missed this
    gate or 7.3) stands on the unmet list with its error instead, unless include_left_out; with roles,
    only the cells of those roles ("listed", "support")."""
    entries = [c for c in inputs.read_cells() if roles is None or c.role in roles]
    corners = corners or [c.name for c in inputs.read_corners()]
    out = []
    for lib in inputs.libraries():
        for corner in corners:
            gone = set() if include_left_out else {r["cell"] for r in results.left_out(lib, corner)}
            cells = [c.names[lib] for c in entries if c.names[lib] not in gone]
            if not cells:
                continue
            for kind in inputs.library(lib)["kinds"]:
                out.append((lib, corner, kind, cells))
    return out


def reference_all(jobs: int = 1, corners: list | None = None, conf: dict | None = None,
                  roles: set | None = None, include_left_out: bool = False) -> dict:
    """The reference of every group, one deck per cell and pin; at most jobs ngspice processes at
    once (each one thread)."""
    conf = conf or settings()
    if jobs < 1:
        raise KipinError(f"jobs must be at least 1, not {jobs}")
    todo = []
    for lib, corner, kind, cells in groups(corners, roles, include_left_out):
        workdir = group_dir(lib, corner, kind)
        netdir = prepare(lib, corner, kind, cells, workdir)
        todo += [(lib, corner, kind, cell, pin, workdir, netdir) for cell, pin in units(lib, cells)]
    out: dict = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(reference_unit, *t, conf) for t in todo]
        for fut in futs:
            out.update(fut.result())
    return out


def missing_results(results_root: Path | None = None, corners: list | None = None, roles: set | None = None,
                    include_left_out: bool = False) -> list:
    """Results files the gate needs that do not exist."""
    return [results.path_for(lib, corner, kind, cell, results_root)
            for lib, corner, kind, cells in groups(corners, roles, include_left_out) for cell in cells
            if not results.path_for(lib, corner, kind, cell, results_root).is_file()]


def judge(results_root: Path | None = None, jobs: int = 1, corners: list | None = None, roles: set | None = None,
          include_left_out: bool = False) -> tuple[dict, Verdict]:
    """(reference, verdict) of the cells of groups(corners, roles, include_left_out), no record
    written: the gate (run_gate) and the main job's leave-out step (kipin.run) call it.

    Missing results files stop it before any ngspice run, with a KipinError naming them."""
    conf = settings()
    lim = inputs.limits()
    missing = missing_results(results_root, corners, roles, include_left_out)
    if missing:
        raise KipinError(f"no Kipin results for {len(missing)} cells (run the characterisation first): "
                         + ", ".join(str(m) for m in missing))
    ref = reference_all(jobs, corners, conf, roles, include_left_out)
    kip = load_kipin(sorted(ref), results_root, lim["measure"]["quasi_static_slew_ns"])
    return ref, verdict(ref, kip, lim["accuracy"]["ac_rel"], lim["accuracy"]["ac_abs_fF"])


def run_gate(results_root: Path | None = None, jobs: int = 1, corners: list | None = None) -> Verdict:
    """Reference for every library, kind and written cell, judged against Kipin's results; writes
    the record."""
    ref, v = judge(results_root, jobs, corners)
    save(ref, v)
    return v


def reference_table(ref: dict) -> str:
    lines = []
    for key in sorted(ref):
        parts = []
        for part in PARTS:
            r = ref[key].get(part)
            if isinstance(r, RefFigure):
                parts.append(f"{part} {r.value_pF * 1e3:.4f} fF (+-{r.uncertainty_pF * 1e3:.5f})")
            elif r is not None:
                parts.append(f"{part} none: {r}")
        lines.append(f"{key.label()}: " + ", ".join(parts))
    return "\n".join(lines)


def verdict_items(v: Verdict) -> list[dict]:
    """The verdict's items as the gate record holds them."""
    return [{**asdict(i.key), "part": i.part, "reference_pF": i.reference_pF, "kipin_pF": i.kipin_pF,
             "error_pF": i.error_pF, "bound_pF": i.bound_pF, "ok": i.ok, "note": i.note} for i in v.items]


def save(ref: dict, v: Verdict | None = None, folder: Path | None = None) -> Path:
    folder = Path(folder or paths.build_dir() / "gates" / "ac")
    folder.mkdir(parents=True, exist_ok=True)
    data = {"reference": [{**asdict(k), **{part: asdict(r) if isinstance(r, RefFigure) else {"reason": str(r)}
                                           for part, r in ref[k].items()}} for k in sorted(ref)]}
    if v is not None:
        data["verdict"] = {"ok": v.ok, "message": v.message, "items": verdict_items(v)}
        (folder / "verdict.txt").write_text(v.text() + "\n" + worst_table(v) + "\n")
        record.write("ac", "7.2", bool(v.ok), v.message, limit_text(), data["verdict"]["items"], COMMAND)
    return results.write_json(folder / "ac_gate.json", data)


COMMAND = "python -m kipin.gates.ac"


def limit_text() -> str:
    acc = inputs.limits()["accuracy"]
    return f"max(ac_rel x reference, ac_abs_fF) = max({acc['ac_rel']:.0%}, {acc['ac_abs_fF']} fF)"


def main(argv: list | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kipin.gates.ac", description="The independent AC gate (section 7.2).")
    ap.add_argument("--results", type=Path, default=None, help="results folder (default <build>/results)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="ngspice processes at once (each one thread; default KIPIN_JOBS, else the cores)")
    ap.add_argument("--corner", action="append", default=None, help="corner name (default: every listed corner)")
    ap.add_argument("--reference-only", action="store_true", help="print the reference figures, judge nothing")
    a = ap.parse_args(argv)
    try:
        jobs = a.jobs if a.jobs is not None else ngspice_workers()
        if a.reference_only:
            ref = reference_all(jobs, a.corner)
            save(ref)
            print(reference_table(ref))
            return 0
        v = run_gate(a.results, jobs, a.corner)
    except KipinError as exc:
        print(f"AC gate (the specification, section 7.2): FAIL: {exc}", file=sys.stderr)
        if not a.reference_only:
            record.write("ac", "7.2", False, f"the gate could not run: {exc}", limit_text(), [], COMMAND)
        return 1
    print(v.text())
    print(worst_table(v))
    return 0 if v.ok else 1


if __name__ == "__main__":
    sys.exit(main())
