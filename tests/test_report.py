"""The report (the specification, section 6.2) from a small build folder that make_build() below
writes for each test.

Every number below is made up for the test (TEST INPUT ONLY); nothing is measured or taken from
a shipped table.
"""
from __future__ import annotations

import json
import math
import re
import struct
from pathlib import Path

import pytest

from kipin import characterise, inputs, report, results
from kipin.report import tables

CORNER = "tt_025C_1v80"
HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
PINS = {"inv_8": ["A"], "inv_2": ["A"], "buf_1": ["A"], "nand2_1": ["A", "B"]}
OTHER = {"A": "B", "B": "A"}
RUN_ID = "run-0001"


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
    write_record(build, "direct", "7.3", True, [
        {"library": HD, "cell": "inv_8", "pin": "A", "copies": n, "edge": "rise", "analysis": "max",
         "state": "-", "spice_ns": 0.05, "sta_ns": 0.05 + 0.0005 * n, "load_pF": 0.01 * n} for n in range(1, 9)])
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


# ---------------------------------------------------------------- sections
def test_every_section_present_and_require_all_passes(build, tmp_path):
    rc, md, out = run_report(tmp_path, "--require-all")
    assert rc == 0
    for head in ("## What was read", "## Netlist kinds and the rule for nominal and range", "## Pin capacitance (fF)",
                 "## Static and Miller parts (fF) with the Miller sign", "## Skipped states, pin by pin",
                 "## hdll versus hd, pin by pin (fF)", "## LVS of the extracted netlists (section 2.4)", "## Gates",
                 "## Error histograms against the references of section 7", "## Unmet list"):
        assert head in md, head
    # what max_capacitance rests on: the greatest load of the NLDM tables, from the configuration
    line = md.split("- max_capacitance of each output pin:")[1].split("\n")[0]
    assert f"largest {max(inputs.settings()['nldm']['loads_pF']):g} pF" in line and "greatest load" in line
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
    assert rows[title] == "MISSING"
    assert all(v == "pass" for k, v in rows.items() if k != title)
    assert f"gate {gate} " in md.split("## Missing from this report", 1)[1]
    assert "missing: no record " in md.split("## Missing from this report", 1)[1]
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == 1


def test_failed_gate_shows_fail_and_fails_require_all(build, tmp_path):
    write_record(build, "direct", "7.3", False, [])
    rc, md, _ = run_report(tmp_path)
    assert rc == 0
    rows = {r[0]: r[1] for r in rows_of(md, "## Gates")[1:]}
    assert rows["7.3 direct transistor runs"] == "FAIL"
    assert "gate direct (7.3): failing" in md.split("## Missing from this report", 1)[1]
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == 1


@pytest.mark.parametrize("gate", [g[0] for g in report.GATES])
def test_stale_gate_record_is_flagged_and_fails_require_all(build, tmp_path, gate):
    """A record that judged another run than the current run.json is stale, even when it passed."""
    p = build / "gates" / f"{gate}.json"
    d = json.loads(p.read_text())
    d["run_id"], d["run_commit"] = "run-0000", "aaaa1111"
    p.write_text(json.dumps(d))
    rc, md, out = run_report(tmp_path)
    assert rc == 0
    title = next(f"{s} {t}" for n, s, t in report.GATES if n == gate)
    rows = {r[0]: r for r in rows_of(md, "## Gates")[1:]}
    assert rows[title][1] == "STALE"
    assert rows[title][6] == "run-0000 (commit aaaa1111)"
    assert "run-0000" in rows[title][7] and RUN_ID in rows[title][7]
    assert all(r[1] == "pass" for k, r in rows.items() if k != title)
    if gate in report.HISTOGRAM_GATES:
        assert not (out / f"{CORNER}_{gate}_errors.png").exists()
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == 1


def test_gate_without_run_id_or_run_record_without_run_id_is_stale(build, tmp_path):
    p = build / "gates" / "paths.json"
    d = json.loads(p.read_text())
    del d["run_id"]
    p.write_text(json.dumps(d))
    _, md, _ = run_report(tmp_path)
    rows = {r[0]: r for r in rows_of(md, "## Gates")[1:]}
    assert rows["7.4 whole timed paths"][1] == "STALE" and "no run_id" in rows["7.4 whole timed paths"][7]
    assert rows["7.1 shipped tables"][1] == "pass"
    run = json.loads((build / "run.json").read_text())
    del run["run_id"]
    (build / "run.json").write_text(json.dumps(run))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    assert {r[1] for r in rows_of(md, "## Gates")[1:]} == {"STALE"}


def test_gate_table_names_the_commit_that_ran_and_the_run_judged(build, tmp_path):
    _, md, _ = run_report(tmp_path)
    head, *rows = rows_of(md, "## Gates")
    assert head[5:7] == ["commit (ran the gate)", "run judged"]
    assert all(r[5] == "0123abcd" and r[6] == f"{RUN_ID} (commit feedbeef)" for r in rows)


@pytest.mark.parametrize("state", ["ok", "failing", "missing", "stale", "garbled"])
def test_status_states(build, state):
    p = build / "gates" / "tools.json"
    if state == "failing":
        write_record(build, "tools", "8.1, 8.2", False, [])
    elif state == "missing":
        p.unlink()
    elif state == "stale":
        write_record(build, "tools", "8.1, 8.2", True, [], run_id="run-0000")
    elif state == "garbled":
        p.write_text("{")
    st = report.status("tools")
    assert (st.gate, st.section, st.title) == ("tools", "8.1, 8.2", "OpenSTA and Yosys acceptance")
    assert st.state == state and st.reason
    assert (st.record is None) == (state in ("missing", "garbled"))


def test_gates_include_the_nldm_gate():
    assert ("nldm", "7.5", "NLDM tables against own simulations") in report.GATES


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
    rows = {r[0]: r for r in rows_of(md, "## Gates")[1:]}
    assert rows["7.4 whole timed paths"][1] == "GARBLED" and "names no command" in rows["7.4 whole timed paths"][7]


def test_ac_file_of_the_old_layout_is_not_read(build, tmp_path):
    """The AC gate's record is gates/ac.json; its own file gates/ac/ac_gate.json stands for nothing."""
    (build / "gates" / "ac.json").unlink()
    f = build / "gates" / "ac" / "ac_gate.json"
    f.parent.mkdir(parents=True)
    f.write_text(json.dumps({"reference": [], "verdict": {"ok": True, "message": "all pass", "items": []},
                             "command": "python -m kipin.gates.ac", "commit": "0123abcd"}))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    rows = {r[0]: r[1] for r in rows_of(md, "## Gates")[1:]}
    assert rows["7.2 independent AC run"] == "MISSING"


# ---------------------------------------------------------------- the Miller sign follows the data
@pytest.mark.parametrize("first,second", [(+3e-4, -6e-5), (-6e-5, +3e-4)])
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
            r["total_pF"] = r["static_pF"] - 1e-4
            r["miller_pF"] = r["total_pF"] - r["static_pF"]
    p.write_text(json.dumps(d))
    _, md, _ = run_report(tmp_path)
    part = md.split("## Static and Miller parts", 1)[1].split(f"### {HDLL}, plain", 1)[1].split("\n## ", 1)[0]
    rows = {(r[0], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    r = rows[("inv_8", "fall")]
    assert r[8] == "positive" and r[12] == "negative"
    ref = characterise.edge_rule(inputs.settings()["pincap"], "fall")[0]
    assert r[13] == f"positive at {ref:g} ns; negative at 20 ns"


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor,word", [(0.0, None), (0.5, None), (1.0, None), (1.5, "sign"), (40.0, "sign")])
def test_miller_sign_stands_only_beyond_resolution(sign, factor, word):
    res = 2e-5
    got = report.miller_sign(sign * factor * res, res)
    want = ("positive" if sign > 0 else "negative") if word else "zero within resolution"
    assert got == want


@pytest.mark.parametrize("total,static", [(4.1e-3, 4.0e-3), (4.0e-3, 4.1e-3), (-1e-4, 3e-3)])
def test_miller_resolution_is_convergence_rel_of_total_and_static(total, static):
    rel = inputs.limits()["measure"]["convergence_rel"]
    assert rel == 0.005   # the specification, section 5.5: 0.5 %
    assert report.miller_resolution(total, static, rel) == pytest.approx(rel * (abs(total) + abs(static)))


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_report_states_miller_sign_only_beyond_its_bound(build, tmp_path, sign, factor):
    """Miller parts on both sides of the bound rel x (|total| + |static|), of both signs."""
    rel = inputs.limits()["measure"]["convergence_rel"]
    base = 2e-3
    m = sign * factor * rel * 2 * base
    write_cell(build / "results", HD, "extracted", "inv_8", base=base,
               miller={"A": {("rise", "-"): m, ("fall", "-"): m}})
    _, md, _ = run_report(tmp_path)
    part = md.split("## Static and Miller parts", 1)[1].split(f"### {HD}, extracted", 1)[1].split("###", 1)[0]
    rows = {(r[0], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    bound = rel * (abs(base + m) + base) * 1e3
    for edge in ("rise", "fall"):
        r = rows[("inv_8", edge)]
        if factor > 1:
            word = "positive" if sign > 0 else "negative"
            assert r[8] == word and r[12] == word and r[13] == f"{word} at all 2 slews", r
        else:
            want = f"zero within resolution (bound {bound:.3g} fF)"
            assert r[8] == want and r[12] == want, r
            assert r[13].startswith("zero within resolution at ") and f"(bound {bound:.3g} fF)" in r[13], r
        assert r[7] == f"{m * 1e3:+.3g}"


def test_miller_part_of_a_millionth_fF_has_no_sign(build, tmp_path):
    write_cell(build / "results", HDLL, "plain", "buf_1", miller={"A": {("rise", "-"): 1e-9, ("fall", "-"): -1e-9}})
    _, md, _ = run_report(tmp_path)
    part = md.split("## Static and Miller parts", 1)[1].split(f"### {HDLL}, plain", 1)[1].split("\n## ", 1)[0]
    rows = {(r[0], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    for edge in ("rise", "fall"):
        assert rows[("buf_1", edge)][8].startswith("zero within resolution (bound ")
        assert "positive" not in rows[("buf_1", edge)][13] and "negative" not in rows[("buf_1", edge)][13]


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
    (lambda d: d["pins"]["A"]["records"][0].update(delay_effective_pF="big"), "delay_effective_pF"),
    (lambda d: d["pins"]["A"].update(range_widened_to_nominal=["up"]), "range_widened_to_nominal"),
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


@pytest.mark.parametrize("text,words", [
    ("[1, 2", "not valid JSON"),
    ("[]", "not a JSON object"),
    (json.dumps({"gate": "shipped", "ok": True}), "has no 'section'"),
    (json.dumps({"gate": "ac", "section": "7.1", "ok": True, "figure": "f", "limit": "l", "command": "c",
                 "commit": "0123abcd", "run_id": RUN_ID, "items": []}), "names gate 'ac'"),
    (json.dumps({"gate": "shipped", "section": "7.1", "ok": "yes", "figure": "f", "limit": "l", "command": "c",
                 "commit": "0123abcd", "run_id": RUN_ID, "items": []}), "'ok' is a str"),
])
def test_garbled_gate_record_is_shown_garbled_and_fails_require_all(build, tmp_path, text, words):
    p = build / "gates" / "shipped.json"
    p.write_text(text)
    rc, md, _ = run_report(tmp_path)
    assert rc == 0
    row = {r[0]: r for r in rows_of(md, "## Gates")[1:]}["7.1 shipped tables"]
    assert row[1] == "GARBLED"
    assert str(p) in row[7] and words in row[7], row[7]
    assert "No histogram: the record is GARBLED" in md
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == 1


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


# ---------------------------------------------------------------- error statistics (pandas)
def stats_of(errors: list, attrs: list | None = None) -> dict:
    items = [{"library": HD, "kind": "plain", "corner": CORNER, "cell": f"c{i}", "pin": "A",
              "attr": (attrs or ["capacitance"] * len(errors))[i], "error": e} for i, e in enumerate(errors)]
    st = report.error_stats(report.item_frame("shipped", items, CORNER, {HD: "extracted"}))
    return {r["attribute"]: r for r in st.to_dict("records")}


@pytest.mark.parametrize("errors,worst,where", [
    ([-0.09, 0.02, 0.05], -0.09, "c0"),     # the largest |error| is negative: a largest-signed pick gives +0.05
    ([0.09, -0.02, -0.05], 0.09, "c0"),     # the largest |error| is positive: a least-signed pick gives -0.05
])
@pytest.mark.parametrize("reverse", [False, True])
def test_error_stats_worst_is_largest_magnitude_in_either_order(errors, worst, where, reverse):
    es = list(reversed(errors)) if reverse else errors
    cells = [f"c{errors.index(e)}" for e in es]
    items = [{"library": HD, "kind": "plain", "corner": CORNER, "cell": c, "attr": "capacitance", "error": e}
             for c, e in zip(cells, es)]
    st = report.error_stats(report.item_frame("shipped", items, CORNER, {}))
    assert len(st) == 1
    r = st.iloc[0]
    assert r["items"] == 3 and r["without a figure"] == 0
    assert r["worst error"] == pytest.approx(worst)
    assert r["worst at"] == f"cell {where}"
    assert r["median |error|"] == pytest.approx(0.05)


@pytest.mark.parametrize("errors", [[0.05, -0.05], [-0.05, 0.05]])
def test_error_stats_tie_does_not_depend_on_order(errors):
    assert stats_of(errors)["capacitance"]["worst error"] == pytest.approx(0.05)


def test_error_stats_group_by_library_kind_and_attribute():
    items = [{"library": lib, "kind": kind, "corner": CORNER, "cell": "inv_2", "attr": a, "error": e}
             for lib, kind, a, e in ((HD, "plain", "capacitance", 0.10), (HD, "plain", "capacitance", -0.30),
                                     (HD, "plain", "rise_capacitance", 0.20), (HD, "extracted", "capacitance", 0.01),
                                     (HDLL, "plain", "capacitance", -0.04), (HDLL, "plain", "capacitance", None))]
    items.append({"library": HD, "kind": "plain", "corner": "ss_n40C_1v44", "attr": "capacitance", "error": 9.0})
    st = report.error_stats(report.item_frame("shipped", items, CORNER, {}))
    got = {(r["library"], r["kind"], r["attribute"]): (r["items"], r["without a figure"], r["median |error|"],
                                                        r["worst error"]) for r in st.to_dict("records")}
    assert got == {(HD, "extracted", "capacitance"): (1, 0, pytest.approx(0.01), pytest.approx(0.01)),
                   (HD, "plain", "capacitance"): (2, 0, pytest.approx(0.20), pytest.approx(-0.30)),
                   (HD, "plain", "rise_capacitance"): (1, 0, pytest.approx(0.20), pytest.approx(0.20)),
                   (HDLL, "plain", "capacitance"): (1, 1, pytest.approx(0.04), pytest.approx(-0.04))}


def test_item_frame_kind_and_attribute_per_gate():
    direct = report.item_frame("direct", [{"library": HD, "corner": CORNER, "cell": "inv_8", "analysis": "max",
                                           "spice_ns": 0.1, "sta_ns": 0.11}], CORNER, {HD: "extracted"})
    assert direct.iloc[0][["kind", "attribute"]].tolist() == ["extracted (written)", "max"]
    assert direct.iloc[0]["error"] == pytest.approx(0.1)
    ac = report.item_frame("ac", [{"library": HD, "kind": "plain", "corner": CORNER, "part": "static",
                                   "reference_pF": 0.01, "kipin_pF": 0.009}], CORNER, {HD: "extracted"})
    assert ac.iloc[0][["kind", "attribute"]].tolist() == ["plain", "static"]
    assert ac.iloc[0]["error"] == pytest.approx(-0.1)


def test_report_shows_error_statistics_per_gate(build, tmp_path):
    write_record(build, "shipped", "7.1", True, [
        {"library": HD, "kind": "plain", "corner": CORNER, "cell": c, "pin": "A", "attr": "capacitance",
         "kipin_pF": 1.0, "shipped_pF": 1.0, "error": e} for c, e in (("inv_2", 0.02), ("inv_8", -0.12), ("buf_1", 0.07))])
    _, md, _ = run_report(tmp_path)
    sec = md.split("## Error statistics per library, netlist kind and attribute", 1)[1].split("\n## ", 1)[0]
    part = sec.split("### 7.1 shipped tables", 1)[1].split("###", 1)[0]
    head, *rows = rows_of("## x\n" + part, "## x")
    assert head == list(report.tables.STAT_COLUMNS)
    assert rows == [[HD, "plain", "capacitance", "3", "0", "7.00 %", "-12.00 %", "cell inv_8 pin A"]]
    for title in ("7.2 independent AC run", "7.3 direct transistor runs", "7.4 whole timed paths",
                  "7.5 NLDM tables against own simulations"):
        assert "| library | kind | attribute |" in sec.split(f"### {title}", 1)[1].split("###", 1)[0], title


# ---------------------------------------------------------------- the hdll-versus-hd join (pandas)
@pytest.mark.parametrize("a,b", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_hdll_vs_hd_join_on_cell_and_pin(a, b):
    hdll = tables.pin_frame([("nand2_1", 0, "A", {"capacitance": a, "rise_capacitance": a, "fall_capacitance": a}),
                             ("nand2_1", 0, "B", {"capacitance": a}),
                             ("inv_2", 1, "A", {"capacitance": b})])
    hd = tables.pin_frame([("inv_2", 1, "A", {"capacitance": a}),
                           ("nand2_1", 0, "B", {"capacitance": b}),
                           ("nand2_1", 0, "C", {"capacitance": b})])
    j = report.hdll_vs_hd(hdll, hd)
    caps = j[j["attribute"] == "capacitance"]
    assert list(zip(caps["cell"], caps["pin"])) == [("nand2_1", "A"), ("nand2_1", "B"), ("nand2_1", "C"),
                                                    ("inv_2", "A")]
    r = {(c, p): x for c, p, x in zip(caps["cell"], caps["pin"], caps["ratio"])}
    assert r[("nand2_1", "B")] == pytest.approx(a / b) and r[("inv_2", "A")] == pytest.approx(b / a)
    assert math.isnan(r[("nand2_1", "A")]) and math.isnan(r[("nand2_1", "C")])   # one side only: absent
    rise = j[(j["attribute"] == "rise_capacitance") & (j["pin"] == "A") & (j["cell"] == "nand2_1")].iloc[0]
    assert rise["hdll"] == a and math.isnan(rise["hd"]) and math.isnan(rise["ratio"])


def test_range_widened_to_nominal_shown_by_pin(build, tmp_path):
    """The edges whose range was widened to the nominal (section 5.3) are shown; a results file
    without the key (made before it) reads "not recorded"; records without delay_effective_pF read."""
    for cell, wide in (("inv_8", ["fall"]), ("inv_2", [])):
        p = results.path_for(HD, CORNER, "extracted", cell, build / "results")
        d = json.loads(p.read_text())
        d["pins"]["A"]["range_widened_to_nominal"] = wide
        d["pins"]["A"]["records"][0]["delay_effective_pF"] = 1e-3
        p.write_text(json.dumps(d))
    rc, md, _ = run_report(tmp_path)
    assert rc in (0, 1) and md
    part = md.split("## Pin capacitance (fF)", 1)[1].split(f"### {HD}, extracted\n", 1)[1].split("\n### ", 1)[0]
    rows = {(r[0], r[1]): r for r in rows_of("start" + part, "start")[1:]}
    assert rows[("inv_8", "A")][8] == "fall"
    assert rows[("inv_2", "A")][8] == "none"
    assert rows[("buf_1", "A")][8] == "not recorded"
