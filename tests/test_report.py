"""The report (the specification, section 6.2) from a small hand-made build folder.

Every number below is made up for the test (TEST INPUT ONLY); nothing is measured or taken from
a shipped table.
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


def write_record(build: Path, gate: str, section: str, ok: bool, items: list, command: str | None = None) -> None:
    p = build / "gates" / f"{gate}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"gate": gate, "section": section, "ok": ok, "figure": f"{gate} figure (made up)",
                             "limit": f"{gate} limit", "command": command or f"python -m kipin.gates.{gate}",
                             "commit": "0123abcd", "items": items}))


def make_build(build: Path) -> None:
    root = build / "results"
    for lib in inputs.libraries():
        for kind in inputs.library(lib)["kinds"]:
            for cell in PINS:
                write_cell(root, lib, kind, cell)
    (build / "run.json").write_text(json.dumps({
        "command": "python -m kipin run", "commit": "feedbeef", "corners": [CORNER],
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
    write_record(build, "direct", "7.3", True, [
        {"library": HD, "cell": "inv_8", "pin": "A", "copies": n, "edge": "rise", "analysis": "max",
         "state": "-", "spice_ns": 0.05, "sta_ns": 0.05 + 0.0005 * n, "load_pF": 0.01 * n} for n in range(1, 9)])
    write_record(build, "paths", "7.4", True, [{"library": HD, "path": "nand_a", "error_rel": 0.03}])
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
    return [[c.strip() for c in line.strip().strip("|").split("|")] for line in part.splitlines()
            if line.startswith("| ") and not line.startswith("|---")]


# ---------------------------------------------------------------- sections
def test_every_section_present_and_require_all_passes(build, tmp_path):
    rc, md, out = run_report(tmp_path, "--require-all")
    assert rc == 0
    for head in ("## What was read", "## Netlist kinds and the rule for nominal and range", "## Pin capacitance (fF)",
                 "## Static and Miller parts (fF) with the Miller sign", "## Skipped states, pin by pin",
                 "## hdll versus hd, pin by pin (fF)", "## LVS of the extracted netlists (section 2.4)", "## Gates",
                 "## Error histograms against the references of section 7", "## Unmet list"):
        assert head in md, head
    # the rule comes from the configuration
    conf = inputs.settings()["pincap"]
    for e in ("rise", "fall"):
        ref, rng = characterise.edge_rule(conf, e)
        assert f"{e} {ref:g} ns" in md.split("Reference slew by the pin's edge:")[1].split("\n")[0]
        assert f"{e} {report.slews_text(rng)} ns" in md.split("- Range:")[1].split("\n")[0]
    # every histogram exists, is small, and its caption names the record's command and commit
    for gate in report.HISTOGRAM_GATES:
        png = out / f"{CORNER}_{gate}_errors.png"
        assert png.is_file(), gate
        assert png_size(png) == (600, 400)
        assert f"({CORNER}_{gate}_errors.png)" in md
        assert f"Record made by `python -m kipin.gates.{gate}` at commit 0123abcd" in md
    # the run's command and commit name the tables' source
    assert "made by `python -m kipin run` at commit feedbeef" in md
    # skipped states: none, said so
    sk = rows_of(md, "## Skipped states, pin by pin")
    assert sk[1:] and all(r[4] == "none" for r in sk[1:])
    # LVS per cell
    lvs = rows_of(md, "## LVS of the extracted netlists")
    assert {r[1] for r in lvs[1:]} == set(PINS) and all(r[2] == "match" for r in lvs[1:])
    # gates all read, all passing
    g = rows_of(md, "## Gates")
    assert [r[1] for r in g[1:]] == ["pass"] * len(report.GATES)


def test_skipped_states_listed_with_reason(build, tmp_path):
    p = results.path_for(HD, CORNER, "plain", "nand2_1", build / "results")
    d = json.loads(p.read_text())
    d["pins"]["B"]["skipped"] = [{"state": "A=0", "reason": "made-up reason for the test"}]
    p.write_text(json.dumps(d))
    _, md, _ = run_report(tmp_path)
    sk = {(r[0], r[1], r[2], r[3]): r[4] for r in rows_of(md, "## Skipped states, pin by pin")[1:]}
    assert sk[(HD, "plain", "nand2_1", "B")] == "A=0: made-up reason for the test"
    assert sk[(HD, "plain", "nand2_1", "A")] == "none"


# ---------------------------------------------------------------- missing gate records
@pytest.mark.parametrize("gate", [g[0] for g in report.GATES])
def test_missing_gate_record_is_not_run_and_fails_require_all(build, tmp_path, gate):
    (build / "gates" / f"{gate}.json").unlink()
    rc, md, _ = run_report(tmp_path)
    assert rc == 0
    rows = {r[0]: r[1] for r in rows_of(md, "## Gates")[1:]}
    title = next(f"{s} {t}" for n, s, t in report.GATES if n == gate)
    assert rows[title] == "not run"
    assert all(v == "pass" for k, v in rows.items() if k != title)
    assert "not run" in md.split("## Missing from this report", 1)[1]
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == 1


def test_failed_gate_shows_fail(build, tmp_path):
    write_record(build, "direct", "7.3", False, [])
    _, md, _ = run_report(tmp_path)
    rows = {r[0]: r[1] for r in rows_of(md, "## Gates")[1:]}
    assert rows["7.3 direct transistor runs"] == "FAIL"


def test_missing_results_file_and_run_record_fail_require_all(build, tmp_path):
    results.path_for(HDLL, CORNER, "plain", "inv_2", build / "results").unlink()
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    assert "**not found**" in md and "inv_2.json" in md
    (build / "run.json").unlink()
    make = results.path_for(HDLL, CORNER, "plain", "inv_2", build / "results")
    write_cell(build / "results", HDLL, "plain", "inv_2")
    assert make.is_file()
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    assert "Run record: **not found**" in md
    assert "The unmet list could not be made" in md


def test_missing_pin_entry_fails_require_all(build, tmp_path):
    root = build / "results"
    write_cell(root, HD, "extracted", "nand2_1", pins=["A"])
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    assert "absent: the results file has no entry for this input pin" in md


def test_record_without_command_fails_require_all(build, tmp_path):
    write_record(build, "paths", "7.4", True, [{"library": HD, "error_rel": 0.01}], command="")
    p = build / "gates" / "paths.json"
    d = json.loads(p.read_text())
    d["command"] = ""
    p.write_text(json.dumps(d))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1


def test_ac_file_without_verdict_is_not_run(build, tmp_path):
    (build / "gates" / "ac.json").unlink()
    f = build / "gates" / "ac" / "ac_gate.json"
    f.parent.mkdir(parents=True)
    f.write_text(json.dumps({"reference": [{"cell": "inv_8"}]}))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    rows = {r[0]: r[1] for r in rows_of(md, "## Gates")[1:]}
    assert rows["7.2 independent AC run"] == "not run"
    assert "no verdict" in md


def test_ac_file_with_verdict_is_read(build, tmp_path):
    (build / "gates" / "ac.json").unlink()
    f = build / "gates" / "ac" / "ac_gate.json"
    f.parent.mkdir(parents=True)
    f.write_text(json.dumps({"reference": [], "verdict": {"ok": False, "message": "1 of 2 items fail", "items": [
        {"library": HD, "kind": "plain", "corner": CORNER, "part": "static", "reference_pF": 0.01,
         "kipin_pF": 0.0112, "error_pF": 0.0012, "ok": False}]}}))
    rc, md, out = run_report(tmp_path, "--require-all")
    rows = {r[0]: r for r in rows_of(md, "## Gates")[1:]}
    assert rows["7.2 independent AC run"][1] == "FAIL"
    assert rows["7.2 independent AC run"][2] == "1 of 2 items fail"
    assert (out / f"{CORNER}_ac_errors.png").is_file()
    assert rc == 1   # that file names no command or commit


# ---------------------------------------------------------------- the Miller sign follows the data
@pytest.mark.parametrize("first,second", [(+3e-4, -2e-5), (-2e-5, +3e-4)])
def test_miller_sign_matches_data(build, tmp_path, first, second):
    write_cell(build / "results", HD, "extracted", "nand2_1",
               miller={"A": {("rise", "B=1"): first, ("rise", "B=0"): second,
                             ("fall", "B=1"): first, ("fall", "B=0"): second}})
    _, md, _ = run_report(tmp_path)
    sec = md.split("## Static and Miller parts", 1)[1].split("\n## ", 1)[0]
    part = sec.split(f"### {HD}, extracted", 1)[1].split("###", 1)[0]
    rows = {(r[0], r[1], r[2], r[3]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    for edge in ("rise", "fall"):
        for state, m in (("B=1", first), ("B=0", second)):
            r = rows[("nand2_1", "A", edge, state)]
            word = "positive" if m > 0 else "negative"
            assert r[8] == word and r[12] == word, r
            assert r[7] == f"{m * 1e3:+.3g}" and r[11] == f"{m * 1e3:+.3g}"
            assert r[13] == f"{word} at all 2 slews"


def test_miller_sign_mixed_over_slews(build, tmp_path):
    p = results.path_for(HDLL, CORNER, "plain", "inv_8", build / "results")
    d = json.loads(p.read_text())
    for r in d["pins"]["A"]["records"]:
        if r["edge"] == "fall" and r["slew_ns"] == 20.0:
            r["total_pF"] = r["static_pF"] - 1e-5
            r["miller_pF"] = r["total_pF"] - r["static_pF"]
    p.write_text(json.dumps(d))
    _, md, _ = run_report(tmp_path)
    part = md.split("## Static and Miller parts", 1)[1].split(f"### {HDLL}, plain", 1)[1].split("\n## ", 1)[0]
    rows = {(r[0], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    r = rows[("inv_8", "fall")]
    assert r[8] == "positive" and r[12] == "negative"
    ref = characterise.edge_rule(inputs.settings()["pincap"], "fall")[0]
    assert r[13] == f"positive at {ref:g} ns; negative at 20 ns"


def test_miller_sign_words():
    assert report.miller_sign(1e-9) == "positive"
    assert report.miller_sign(-1e-9) == "negative"
    assert report.miller_sign(0.0) == "zero"


# ---------------------------------------------------------------- hdll versus hd ratio
def test_ratio_is_hdll_over_hd():
    assert report.ratio(2.0, 1.0) == pytest.approx(2.0)
    assert report.ratio(1.0, 2.0) == pytest.approx(0.5)
    assert report.ratio(None, 1.0) is None and report.ratio(1.0, None) is None and report.ratio(1.0, 0.0) is None


@pytest.mark.parametrize("hdll_base,hd_base", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_hdll_versus_hd_table_both_orders(build, tmp_path, hdll_base, hd_base):
    write_cell(build / "results", HDLL, "plain", "inv_8", base=hdll_base, miller={"A": {}})
    for kind in ("plain", "extracted"):
        write_cell(build / "results", HD, kind, "inv_8", base=hd_base)
    _, md, _ = run_report(tmp_path)
    sec = md.split("## hdll versus hd, pin by pin (fF)", 1)[1].split("\n## ", 1)[0]
    for kind in ("plain", "extracted"):
        part = sec.split(f"### hdll plain against hd {kind}", 1)[1].split("###", 1)[0]
        rows = {(r[0], r[1], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
        r = rows[("inv_8", "A", "capacitance")]
        hdll_c, hd_c = float(r[3]), float(r[4])
        assert hdll_c == pytest.approx((hdll_base + 1e-4) * 1e3, abs=1e-4)
        assert hd_c == pytest.approx((hd_base + 1e-4) * 1e3, abs=1e-4)
        assert float(r[5]) == pytest.approx(hdll_c / hd_c, abs=1e-3)
        assert (float(r[5]) > 1) == (hdll_base > hd_base)


# ---------------------------------------------------------------- garbled inputs fail clearly
def test_invalid_json_results_fails_clearly(build, tmp_path, capsys):
    p = results.path_for(HD, CORNER, "plain", "buf_1", build / "results")
    p.write_text("{ not json")
    rc, md, _ = run_report(tmp_path)
    err = capsys.readouterr().err
    assert rc == 2 and md == ""
    assert str(p) in err and "not valid JSON" in err


@pytest.mark.parametrize("garble,words", [
    (lambda d: d["pins"]["A"]["records"][0].pop("total_pF"), "total_pF"),
    (lambda d: d["pins"]["A"]["records"][0].update(edge="up"), "edge"),
    (lambda d: d["pins"]["A"]["records"][0].update(miller_pF=1.0), "miller_pF"),
    (lambda d: d["pins"]["A"].update(rise_capacitance="big"), "rise_capacitance"),
    (lambda d: d["pins"]["A"].update(fall_capacitance_range=[1.0]), "fall_capacitance_range"),
    (lambda d: d["pins"]["A"].pop("skipped"), "skipped"),
    (lambda d: d.update(cell="inv_2"), "cell"),
    (lambda d: d.update(pins=[]), "pins"),
])
def test_garbled_results_fails_clearly(build, tmp_path, capsys, garble, words):
    p = results.path_for(HD, CORNER, "extracted", "inv_8", build / "results")
    d = json.loads(p.read_text())
    garble(d)
    p.write_text(json.dumps(d))
    rc, md, _ = run_report(tmp_path)
    err = capsys.readouterr().err
    assert rc == 2 and md == ""
    assert str(p) in err and "garbled" in err and words in err


@pytest.mark.parametrize("text", ["[1, 2", "[]", json.dumps({"gate": "shipped", "ok": True})])
def test_garbled_gate_record_fails_clearly(build, tmp_path, capsys, text):
    p = build / "gates" / "shipped.json"
    p.write_text(text)
    rc, md, _ = run_report(tmp_path)
    err = capsys.readouterr().err
    assert rc == 2 and md == ""
    assert str(p) in err


# ---------------------------------------------------------------- per-item errors for the histograms
@pytest.mark.parametrize("kipin,ref", [(0.011, 0.010), (0.010, 0.011)])
def test_item_errors_sign_is_kipin_minus_reference(kipin, ref):
    e = report.item_errors("ac", [{"library": HD, "kind": "plain", "corner": CORNER, "part": "static",
                                   "reference_pF": ref, "kipin_pF": kipin}], CORNER)
    assert e == {f"{HD} plain static": [pytest.approx((kipin - ref) / ref)]}
    d = report.item_errors("direct", [{"library": HD, "analysis": "min", "spice_ns": ref, "sta_ns": kipin}], CORNER)
    assert d == {f"{HD} min": [pytest.approx((kipin - ref) / ref)]}


def test_item_errors_leave_out_other_corners():
    items = [{"library": HD, "kind": "plain", "corner": "ss_n40C_1v44", "error": 0.5},
             {"library": HD, "kind": "plain", "corner": CORNER, "error": -0.1}]
    assert report.item_errors("shipped", items, CORNER) == {f"{HD} plain": [-0.1]}
