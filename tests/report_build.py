"""A small build folder for the tests of the report (the specification, section 6.2): make_build()
writes it for each test through the fixture `build`; run_report() makes the report from it.

Every number here is made up for the tests (TEST INPUT ONLY); nothing is measured or taken from a
shipped table. The 7.3 record is tests/cases/direct_ceff/direct.json (made-up, README.md there).
"""
from __future__ import annotations

import json
import re
import struct
from pathlib import Path

import pytest

from kipin import characterise, inputs, report, results

CORNER = "tt_025C_1v80"
HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
PINS = {"inv_8": ["A"], "inv_2": ["A"], "buf_1": ["A"], "nand2_1": ["A", "B"]}
OTHER = {"A": "B", "B": "A"}
RUN_ID = "run-0001"
DIRECT_CASE = Path(__file__).resolve().parent / "cases" / "direct_ceff" / "direct.json"


def pin_data(cell: str, pin: str, base: float, miller: dict | None = None) -> dict:
    """One input pin: records at the reference and quasi-static slews; miller maps
    (edge, state) -> Miller part (pF) at every slew (default a small positive part)."""
    conf = inputs.settings()["pincap"]
    refs = {e: characterise.edge_rule(conf, e)[0] for e in ("rise", "fall")}
    qs = inputs.limits()["measure"]["quasi_static_slew_ns"]
    states = [("-", True)] if cell != "nand2_1" else [(f"{OTHER[pin]}=0", False), (f"{OTHER[pin]}=1", True)]
    recs = []
    for edge in ("rise", "fall"):
        for state, sw in states:
            m = (miller or {}).get((edge, state), 1e-4)
            for slew in (refs[edge], qs):
                static = base
                recs.append({"state": state, "switching": sw, "edge": edge, "slew_ns": slew,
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


def write_cell(root: Path, lib: str, kind: str, cell: str, base: float = 2e-3, miller=None, pins=None) -> Path:
    data = {"library": lib, "corner": CORNER, "kind": kind, "cell": cell, "cell_name": f"{lib}__{cell}",
            "note": "TEST INPUT ONLY", "failed": [],
            "pins": {p: pin_data(cell, p, base, (miller or {}).get(p)) for p in (pins or PINS[cell])}}
    data["pins"]["Y"] = {"direction": "output", "function": "(!A)", "timing": []}
    return results.save(data, root)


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
    root = build / "results"
    for lib in inputs.libraries():
        for kind in inputs.library(lib)["kinds"]:
            for cell in PINS:
                write_cell(root, lib, kind, cell)
    (build / "run.json").write_text(json.dumps({
        "command": "python -m kipin run", "commit": "feedbeef", "run_id": RUN_ID, "corners": [CORNER],
        "cells": [{HDLL: c, HD: c} for c in PINS],
        "lvs": {c: {"ok": True, "summary": "Circuits match uniquely.", "report": ""} for c in PINS},
        "fragments": [], "left_out": [], "libraries": [], "failed": []}))
    write_record(build, "shipped", "7.1", True, [
        {"library": lib, "kind": kind, "corner": CORNER, "cell": "inv_8", "pin": "A", "attr": a,
         "kipin_pF": 1.0, "shipped_pF": 1.0, "error": e}
        for lib, kind in ((HD, "plain"), (HD, "extracted"), (HDLL, "plain"))
        for a, e in (("capacitance", 0.02), ("rise_capacitance", -0.05), ("fall_capacitance", 0.04))])
    write_record(build, "ac", "7.2", True, [
        {"library": HD, "kind": "plain", "corner": CORNER, "cell": "inv_8", "pin": "A", "state": "-",
         "edge": "rise", "part": part, "reference_pF": 0.010, "kipin_pF": k, "error_pF": k - 0.010, "ok": True}
        for part, k in (("static", 0.0101), ("total", 0.0099))])
    write_record(build, "direct", "7.3", True, direct_case()["items"])
    write_record(build, "paths", "7.4", True, [{"library": HD, "path": "nand_a", "error_rel": 0.03}])
    write_record(build, "nldm", "7.5", True, [
        {"library": HD, "corner": CORNER, "cell": "inv_2", "related_pin": "A", "table": t, "slew_ns": 0.05,
         "load_pF": 0.004, "spice_ns": 0.05, "sta_ns": 0.0505, "ok": True} for t in ("cell_rise", "fall_transition")])
    write_record(build, "tools", "8.1, 8.2", True, [{"library": HD, "tool": "sta", "ok": True}])
    write_record(build, "faults", "10", True, [{"fault": f, "caught": True} for f in
                                                ("F1", "F2", "F3", "F4", "F5", "F6", "F7")])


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

