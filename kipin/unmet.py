"""The unmet list: every figure not met and every cell, corner, arc, report part or fault of the
specification not built yet. Empty only when all are.

    python -m kipin unmet

Rows come from the specification's limits.toml (cells, corners, faults), config/unmet_static.toml
(parts no run can detect), the run record (failed figures, cells left out of the written library)
and the gate records: one row for each gate of kipin.gates.record.GATES whose record is missing,
stale (it judged another run), failing or garbled, the faults not caught and the 7.3 waivers. An
input that is missing makes the list fail to print: a list that cannot be made is never shown as
empty.
"""
from __future__ import annotations

import json
import sys

from . import inputs, paths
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
    # the wider bound used for a class of 7.3 points (the specification, section 7 preamble), from a
    # 7.3 record of this run (a record in another state has its own row above: its waivers are unknown)
    ds = states["direct"]
    if ds.state in ("ok", "failing"):
        rec = ds.record
        wide = [it for it in rec.get("items", []) if it.get("bound_factor", 1) != 1 and "spice_ns" in it]
        if wide:
            def base(it):
                return abs(it["sta_ns"] - it["spice_ns"]) / (it["allowed_ns"] / it["bound_factor"])
            w = max(wide, key=base)
            add(f"7.3 bound of held-state points ({len(wide)} points)", "7.3",
                f"judged at {w['bound_factor']:g} times the bound (config/kipin.toml [direct] held_states_factor, "
                f"measured reason there), not at 5 % or 2 ps: worst {w['error_rel']:+.2%} "
                f"({base(w):.2f} of the bound) at {w['library']} {w['cell']}/{w['pin']} x{w['copies']} "
                f"input {w['edge']} {w['analysis']} (state {w['state']})")
        alone = [it for it in rec.get("items", []) if it.get("judged") is False and "spice_ns" in it]
        if alone:
            w = max(alone, key=lambda it: abs(it["sta_ns"] - it["spice_ns"]) / it["allowed_ns"])
            add("capacitance (the mean of rise and fall) judged by its own simulation", "7.5",
                f"measured, not judged: OpenSTA with capacitance alone (ranges, rise and fall removed) at "
                f"{len(alone)} switching points, worst {w['error_rel']:+.2%} "
                f"({abs(w['sta_ns'] - w['spice_ns']) / w['allowed_ns']:.2f} of the bound of 7.3) at {w['library']} "
                f"{w['cell']}/{w['pin']} x{w['copies']} input {w['edge']}; 7.3 checks that each capacitance is "
                "the mean of rise and fall, which (a) judges; whether any one value meets the bound (the format "
                "limit of section 7, 7.3 (c)) is not measured")
    # timed paths (7.4) that run through a cell left out of the written library
    from .gates import paths_gate

    for lib in inputs.libraries():
        for name, cells in paths_gate.skipped_paths(lib):
            add(f"timed path {name} in {lib}", "7.4",
                f"not timed: it runs through {', '.join(cells)}, left out of the written library")
    return out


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
