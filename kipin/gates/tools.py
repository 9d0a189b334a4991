"""Tool-acceptance gates (the specification, sections 8.1 and 8.2).

8.1 OpenSTA reads each Liberty file Kipin writes with no error or warning and finds timing paths
    (kipin/gates/tools_sta.py) through two netlists of that library's cells, every input pin of
    every instance, each input edge its arcs start from (einvp_1 TE: the three-state enable and
    disable arcs), min and max: a chain through every cell of the library ("opensta"), and the listed
    cells mux2i_1, a22oi_1, xor2_1 and einvp_1 instantiated structurally under the library's cell
    names (kipin/gates/designs/kipin_listed.v, "opensta-listed").
8.2 Yosys maps a small combinational design (kipin/gates/designs/kipin_mapcheck.v) with each
    library, the Liberty cache disabled, and the mapped netlist holds only that library's cells
    (kipin/gates/tools_yosys.py).

Each gate is a runner that produces per-item figures (exit code, captured messages, one arrival
time per pin, edge and analysis, one cell type per mapped cell) and a pure verdict function over
them, so tests can plant a single failing item. A gate that cannot run fails: a missing tool or
file, a crash, a missing end marker or an unreadable report is never a pass. A check with nothing to
run on (the listed cells' design where the main job left every one of its cells out of the library)
is NOT RUN: no tool runs, its record item is not ok ("state": "not run", with its reason) and stands
on the unmet list; it neither passes nor fails the gate, which passes only when some check passed
and none failed (all_ok).

    python -m kipin.gates.tools [LIB.lib ...]   runs the gates on each file (default: every written
                                                library, kipin.liberty.writer.merged_path), exit 1 on any miss
"""
from __future__ import annotations

import sys
from collections import Counter
from pathlib import Path

from .. import inputs
from ..errors import KipinError
from . import record
# the gates' pieces, named here for the callers and tests of this module
from .tools_common import GateResult, library_cells, not_run  # noqa: F401
from .tools_sta import (CHAIN_TOP, LISTED_TEMPLATE, LISTED_TOP, STA_TCL, chain_netlist, listed_gate,  # noqa: F401
                        listed_netlist, pin_edges, sta_figures, sta_gate, sta_verdict, through_items)
from .tools_yosys import (MAP_DESIGN, MAP_TOP, TMP_PREFIX, YOSYS_TCL, short_tmp_base, tmpdir_max_chars,  # noqa: F401
                          yosys_figures, yosys_gate, yosys_verdict)


def check_libraries(libraries: list[Path], sta: str = "sta", yosys: str = "yosys") -> list[GateResult]:
    """The gates on every library; a list with no library is itself a miss (see all_ok)."""
    out = []
    for lib in libraries:
        out.append(sta_gate(lib, sta))
        out.append(listed_gate(lib, sta))
        out.append(yosys_gate(lib, yosys))
    return out


def failed(r: GateResult) -> bool:
    """A result that ran and failed, or that failed before any tool could run (not a NOT RUN one)."""
    return not r.ok and not r.not_run


def all_ok(results: list[GateResult]) -> bool:
    """The gates over several libraries pass only when some check ran and passed and none failed.
    A check that did not run (NOT RUN: the listed cells' design on a library the main job left every
    one of its cells out of) is not a pass: its record item is not ok and stands on the unmet list
    with its reason, beside each left-out cell's own row; it does not fail the gate, whose other
    checks judged that library."""
    return any(r.ok for r in results) and not any(failed(r) for r in results)


def written_libraries() -> list[Path]:
    """The merged library of every kit library and listed corner (a missing one fails its gates)."""
    from ..liberty import writer

    return [writer.merged_path(lib, c.name) for lib in inputs.libraries() for c in inputs.read_corners()]


LIMIT = ("no warning or error, no crash, timing paths found through every input pin edge of every cell "
         "(OpenSTA: a chain of every cell, and the listed cells' design); every cell mapped to the library (Yosys)")


def figure_text(r: GateResult) -> str:
    """What a result found, in a line: paths found per cell (OpenSTA) or the cells mapped (Yosys)."""
    f = r.figures or {}
    if r.not_run:
        return "nothing timed (not run)"
    if r.gate.startswith("opensta"):
        cell_of = {inst: cell for cell, inst in f.get("instances", [])}
        found, want = Counter(), Counter()
        for key, arrival in f.get("paths", {}).items():
            cell = cell_of.get(key.split("/", 1)[0], "?")
            want[cell] += 1
            found[cell] += arrival is not None
        return ", ".join(f"{c.split('__')[-1]} {found[c]}/{want[c]}" for c in sorted(want)) or "no path"
    types = Counter(f.get("cell_types") or [])
    return ", ".join(f"{t.split('__')[-1]} x{n}" for t, n in sorted(types.items())) or "no mapped cell"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0
    try:
        libs = [Path(a) for a in argv] if argv else written_libraries()
    except KipinError as exc:
        print(f"kipin: {exc}", file=sys.stderr)
        record.write("tools", "8.1, 8.2", False, f"the gate could not run: {exc}", LIMIT, [],
                     "python -m kipin.gates.tools")
        return 1
    res = check_libraries(libs)
    for r in res:
        print(r.summary())
        print(f"  found: {figure_text(r)}")
    ok = all_ok(res)
    print("tool-acceptance gates (8.1, 8.2):", verdict_line(res, ok))
    items = [record_item(r) for r in res]
    figure = "; ".join(f"{r.gate} {r.state} {Path(r.target).name}" for r in res) or "no library"
    record.write("tools", "8.1, 8.2", ok, figure, LIMIT, items, "python -m kipin.gates.tools")
    return 0 if ok else 1


def verdict_line(res: list[GateResult], ok: bool) -> str:
    """The gate's verdict with the count of each state: PASS or FAIL, and how many checks passed,
    failed and did not run."""
    counts = Counter(r.state for r in res)
    parts = [f"{counts[s]} {w}" for s, w in (("PASS", "passed"), ("FAIL", "failed"), ("NOT RUN", "not run"))
             if counts[s]]
    tail = " (" + ", ".join(parts) + ")" if parts else " (no check)"
    if counts["NOT RUN"]:
        tail += "; a check not run is not a pass: it stands on the unmet list with its reason"
    return ("PASS" if ok else "FAIL") + tail


def record_item(r: GateResult) -> dict:
    """The record's item of one check on one library; a check not run is a record.not_run_item."""
    base = {"gate": r.gate, "library": r.target, "reasons": r.reasons, "command": r.command,
            "found": figure_text(r)}
    if r.not_run:
        section = "8.2" if r.gate == "yosys" else "8.1"
        return record.not_run_item(f"{r.gate} on {Path(r.target).name}", r.not_run, section=section, **base)
    return {**base, "ok": r.ok, "state": "pass" if r.ok else "fail"}


if __name__ == "__main__":
    sys.exit(main())
