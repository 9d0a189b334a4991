"""A small build folder for the tests of the report (the specification, section 6.2): make_build()
writes it for each test through the fixture `build`; run_report() makes the report from it.

Every cell of the cell list (config/cells.txt) gets a results file per library and netlist kind, its
input pins' records in every state kipin.states gives them (three-state outputs included) and its
timing arcs (kipin.characterise.timing_arcs) on the grid kipin.characterise.nldm_grid gives it; the
written kind of each library is written and merged by Kipin's own writer (kipin.liberty.writer) into
<build>/liberty, as the main job does. The folder is made once per test session and copied.

Every number here is made up for the tests (TEST INPUT ONLY): simple formulas below; nothing is
measured or taken from a shipped table. The 7.3 record is tests/cases/direct_ceff/direct.json
(made-up, README.md there).
"""
from __future__ import annotations

import json
import re
import shutil
import struct
import tempfile
from pathlib import Path

import pytest

from kipin import characterise, inputs, report, results, states
from kipin.gates import shipped
from kipin.liberty import writer
from kipin.netlists import kit

CORNER = "tt_025C_1v80"
HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
CELLS = [e.names[HD] for e in inputs.read_cells(check_kit=False)]
PINS = {c: kit.cell_info(HD, c).inputs for c in CELLS}
RUN_ID = "run-0001"
DIRECT_CASE = Path(__file__).resolve().parent / "cases" / "direct_ceff" / "direct.json"
FRAGMENT_COMMAND = "python -m kipin run (test build)"
MERGE_COMMAND = "python -m kipin.liberty.merge (test build)"


def pin_states(cell: str, pin: str, lib: str = HD) -> list[states.State]:
    info = kit.cell_info(lib, cell)
    return states.combinational_states(info.inputs, info.outputs, pin, info.three_state or None)


def pin_data(cell: str, pin: str, base: float, miller: dict | None = None, lib: str = HD) -> dict:
    """One input pin: records at the reference and quasi-static slews in every state and edge of the
    pin (pin_states); miller maps (edge, state label) -> Miller part (pF) at every slew (default a
    small positive part); static maps the same keys -> static part (default base)."""
    conf = inputs.settings()["pincap"]
    refs = {e: characterise.edge_rule(conf, e)[0] for e in ("rise", "fall")}
    qs = inputs.limits()["measure"]["quasi_static_slew_ns"]
    recs = []
    for st in pin_states(cell, pin, lib):
        for edge in st.edges:
            m = (miller or {}).get((edge, st.label()), 1e-4)
            static = (miller or {}).get(("static", edge, st.label()), base)
            for slew in (refs[edge], qs):
                recs.append({"state": st.label(), "switching": st.switching, "edge": edge, "slew_ns": slew,
                             "total_pF": static + m, "static_pF": static, "miller_pF": (static + m) - static,
                             "halvings": 1})
    out = {"direction": "input", "records": recs, "skipped": []}
    for edge in ("rise", "fall"):
        at = [r["total_pF"] for r in recs if r["edge"] == edge and r["slew_ns"] == refs[edge] and r["switching"]]
        allv = [r["total_pF"] for r in recs if r["edge"] == edge]
        out[f"{edge}_capacitance"] = sum(at) / len(at)
        out[f"{edge}_capacitance_range"] = [min(allv), max(allv)]
    out["capacitance"] = (out["rise_capacitance"] + out["fall_capacitance"]) / 2
    return out


def delay(slew: float, load: float | None) -> float:
    """A made-up delay (ns): grows with the input transition and the load."""
    return 0.02 + 0.1 * slew + (0.0 if load is None else 2.0 * load)


def outputs(lib: str, cell: str) -> dict:
    """The output pins of a cell with made-up tables for every arc of kipin.characterise.timing_arcs."""
    info = kit.cell_info(lib, cell)
    arcs = characterise.timing_arcs(info)
    grid = characterise.nldm_grid(inputs.settings()["nldm"], len(arcs))
    slews = list(grid["slews_ns"])
    loads = [x * characterise.drive_strength(cell) for x in grid["loads_pF"]]
    one_d_transitions = "rise_transition" in writer.REQUIRED_TABLES["three_state_disable"]
    out = {o: {"direction": "output", "function": fn, "timing": []} for o, fn in info.outputs.items()}
    for o, ts in info.three_state.items():
        out[o]["three_state"] = ts
    for arc in arcs:
        e = {"related_pin": arc.pin, "timing_sense": arc.sense, "timing_type": arc.timing_type, "index_1": slews}
        if arc.when:
            e["when"] = arc.when
        for _, _, oe in arc.parts:
            if arc.one_d:
                e[f"cell_{oe}"] = [delay(s, None) for s in slews]
                if one_d_transitions:
                    e[f"{oe}_transition"] = [delay(s, None) / 2 for s in slews]
            else:
                e[f"cell_{oe}"] = [[delay(s, ld) for ld in loads] for s in slews]
                e[f"{oe}_transition"] = [[delay(s, ld) / 2 for ld in loads] for s in slews]
        if not arc.one_d:
            e["index_2"] = loads
        out[arc.output]["timing"].append(e)
    return out


def cell_results(lib: str, kind: str, cell: str, base: float = 2e-3, miller=None, pins=None) -> dict:
    data = {"library": lib, "corner": CORNER, "kind": kind, "cell": cell, "cell_name": kit.full_name(lib, cell),
            "note": "TEST INPUT ONLY", "failed": [], "area": kit.lef_area(lib, cell),
            "pins": {p: pin_data(cell, p, base, (miller or {}).get(p), lib)
                     for p in (pins or kit.cell_info(lib, cell).inputs)}}
    data["pins"].update(outputs(lib, cell))
    return data


def write_cell(root: Path, lib: str, kind: str, cell: str, base: float = 2e-3, miller=None, pins=None) -> Path:
    return results.save(cell_results(lib, kind, cell, base, miller, pins), root)


def write_liberty(build: Path, lib: str, cells: list[str] | None = None) -> Path:
    """Write the fragments of lib's written kind from the results under build and merge them into
    <build>/liberty, with Kipin's writer; cells: those to write (default every cell with results)."""
    corner = next(c for c in inputs.read_corners() if c.name == CORNER)
    kind = inputs.library(lib)["written_kind"]
    frags = writer.fragments_root(build)
    shutil.rmtree(frags / lib, ignore_errors=True)
    for cell in cells or CELLS:
        writer.write_fragment(results.load(lib, CORNER, kind, cell, build / "results"), corner, frags,
                              command=FRAGMENT_COMMAND)
    return writer.merge(lib, corner, frags, writer.merged_path(lib, CORNER, build), command=MERGE_COMMAND)


def write_record(build: Path, gate: str, section: str, ok: bool, items: list, command: str | None = None,
                 run_id: str = RUN_ID) -> None:
    p = build / "gates" / f"{gate}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"gate": gate, "section": section, "ok": ok, "figure": f"{gate} figure (made up)",
                             "limit": f"{gate} limit", "command": command or f"python -m kipin.gates.{gate}",
                             "commit": "0123abcd", "run_id": run_id, "run_commit": "feedbeef", "items": items}))


def direct_case() -> dict:
    """The made-up 7.3 record of tests/cases/direct_ceff (README.md there), every part of record_items."""
    return json.loads(DIRECT_CASE.read_text())


def make_build(build: Path) -> None:
    """Copy the session's build folder (made once by _make_build) to build."""
    global _TEMPLATE
    if _TEMPLATE is None:
        _TEMPLATE = Path(tempfile.mkdtemp(prefix="kipin_report_build_")) / "build"
        _make_build(_TEMPLATE)
    shutil.copytree(_TEMPLATE, build)


_TEMPLATE: Path | None = None


def _make_build(build: Path) -> None:
    root = build / "results"
    for lib in inputs.libraries():
        for kind in inputs.library(lib)["kinds"]:
            for cell in CELLS:
                write_cell(root, lib, kind, cell)
        write_liberty(build, lib)
    (build / "run.json").write_text(json.dumps({
        "command": "python -m kipin run", "commit": "feedbeef", "run_id": RUN_ID, "corners": [CORNER],
        "cells": [{HDLL: c, HD: c} for c in CELLS],
        "lvs": {c: {"ok": True, "summary": "Circuits match uniquely.", "report": ""} for c in CELLS},
        "fragments": [], "left_out": [], "libraries": [], "failed": []}))
    write_record(build, "shipped", "7.1", True, [
        {"library": lib, "kind": kind, "corner": CORNER, "cell": cell, "pin": pin, "attr": a,
         "kipin_pF": 1.0, "shipped_pF": 1.0, "error": e}
        for lib, kind in ((HD, "plain"), (HD, "extracted"), (HDLL, "plain")) for cell in CELLS for pin in PINS[cell]
        for a, e in (("capacitance", 0.02), ("rise_capacitance", -0.05), ("fall_capacitance", 0.04))])
    write_record(build, "ac", "7.2", True, [
        {"library": HD, "kind": "plain", "corner": CORNER, "cell": cell, "pin": PINS[cell][0], "state": "-",
         "edge": "rise", "part": part, "reference_pF": 0.010, "kipin_pF": k, "error_pF": k - 0.010, "ok": True}
        for cell in CELLS for part, k in (("static", 0.0101), ("total", 0.0099))])
    write_record(build, "direct", "7.3", True, direct_case()["items"])
    write_record(build, "paths", "7.4", True, [{"library": HD, "path": "nand_a", "error_rel": 0.03}])
    write_record(build, "nldm", "7.5", True, [
        {"library": HD, "corner": CORNER, "cell": "inv_2", "related_pin": "A", "table": t, "slew_ns": 0.05,
         "load_pF": 0.004, "spice_ns": 0.05, "sta_ns": 0.0505, "ok": True} for t in ("cell_rise", "fall_transition")])
    write_record(build, "tools", "8.1, 8.2", True, [{"library": HD, "tool": "sta", "ok": True}])
    write_record(build, "faults", "10", True, [{"fault": f, "caught": True} for f in
                                                ("F1", "F2", "F3", "F4", "F5", "F6", "F7")])
    write_unseen_record(build)


# made-up medians of the record of 7.1 on kit cells no rule choice read: {(set, library, kind): (median, n)}
UNSEEN_GROUPS = inputs.read_unseen_groups(check_kit=False)
# made-up medians (TEST INPUT ONLY): the first group within every limit, the last past the plain limit of hd
UNSEEN_MEDIANS = {(UNSEEN_GROUPS[0].name, HD, "plain"): (0.2301, 33),
                  (UNSEEN_GROUPS[0].name, HD, "extracted"): (0.0712, 33),
                  (UNSEEN_GROUPS[0].name, HDLL, "plain"): (0.1803, 33),
                  (UNSEEN_GROUPS[-1].name, HD, "plain"): (0.2650, 63),
                  (UNSEEN_GROUPS[-1].name, HD, "extracted"): (0.0811, 63),
                  (UNSEEN_GROUPS[-1].name, HDLL, "plain"): (0.2005, 63),
                  ("together", HD, "plain"): (0.2204, 144), ("together", HD, "extracted"): (0.0655, 144),
                  ("together", HDLL, "plain"): (0.1702, 144)}


def write_unseen_record(build: Path, medians: dict | None = None, failures: list | None = None,
                        run_id: str = RUN_ID) -> Path:
    """A made-up record of `python -m kipin.gates.shipped_unseen` (TEST INPUT ONLY), in the format its
    write_record writes, for the groups of config/cells_unseen.txt: groups from `medians` (default
    UNSEEN_MEDIANS), one item not run per failure."""
    from kipin.gates import record, shipped_unseen

    lim = inputs.limits()["accuracy"]
    medians = UNSEEN_MEDIANS if medians is None else medians
    by_set: dict = {}
    for (which, lib, kind), (m, n) in medians.items():
        by_set.setdefault(which, {})[(lib, kind)] = {"median": m, "n": n, "limit": shipped.limit_for(kind, lim)}
    failures = failures or []
    unseen = [shipped_unseen.group_entry(g) for g in UNSEEN_GROUPS]
    cells = [c for u in unseen for c in u["cells"]]
    items = [{"cells": u["name"], "library": HD, "kind": "plain", "corner": CORNER, "cell": u["cells"][0], "pin": "A",
              "attr": "capacitance", "kipin_pF": 1.2, "shipped_pF": 1.0, "error": 0.2} for u in unseen]
    items += [record.not_run_item(what, reason) for what, reason in failures]
    p = build / "gates" / f"{shipped_unseen.NAME}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    names = [u["name"] for u in unseen]
    p.write_text(json.dumps({
        "gate": shipped_unseen.NAME, "section": "7.1", "ok": not failures,
        "figure": shipped_unseen.figure_text(cells, by_set, failures, names), "limit": "made-up limit text",
        "command": shipped_unseen.COMMAND, "commit": "0123abcd", "run_id": run_id, "run_commit": "feedbeef",
        "items": items, "given": True, "cells": cells, "unseen_groups": unseen,
        "groups": shipped_unseen.group_rows(by_set)}))
    return p


@pytest.fixture
def build(tmp_path, monkeypatch) -> Path:
    b = tmp_path / "build"
    make_build(b)
    monkeypatch.setenv("KIPIN_BUILD", str(b))
    return b


def run_report(tmp_path: Path, *extra: str) -> tuple[int, str, Path]:
    out = tmp_path / "out"
    rc = report.main(["--out", str(out), *extra])
    md = out / f"{CORNER}.md"
    return rc, md.read_text() if md.is_file() else "", out


def png_size(p: Path) -> tuple[int, int]:
    head = p.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def rows_of(md: str, section: str) -> list[list[str]]:
    """Table rows (cells stripped) of the markdown between `section` and the next ## heading."""
    part = md.split(section, 1)[1].split("\n## ", 1)[0]
    return [[c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
            for line in part.splitlines() if line.startswith("| ") and not line.startswith("|---")]

