"""The report (the specification, section 6.2): its sections, the gate records it reads and the
inputs it finds missing or garbled, from the small build folder of tests/report_build.py.

Every number is made up for the test (TEST INPUT ONLY); nothing is measured or taken from a shipped table.
"""
from __future__ import annotations

import json

import pytest

from kipin import characterise, inputs, report, results
from report_build import (CORNER, HD, HDLL, PINS, RUN_ID, build, png_size, rows_of, run_report,  # noqa: F401
                          write_cell, write_record)


# ---------------------------------------------------------------- sections
def test_every_section_present_and_require_all_passes(build, tmp_path):
    rc, md, out = run_report(tmp_path, "--require-all")
    assert rc == 0
    for head in ("## What was read", "## Netlist kinds and the rule for nominal and range", "## Pin capacitance (fF)",
                 "## Static and Miller parts (fF) with the Miller sign", "## Skipped states, pin by pin",
                 "## hdll versus hd, pin by pin (fF)", "## LVS of the extracted netlists (section 2.4)", "## Gates",
                 "## Cell names in each library (section 2.2)", "## Sensitising states, pin by pin (section 5.2)",
                 "## Timing arcs and senses", "## Three-state outputs",
                 "## Error histograms against the references of section 7", "## Unmet list"):
        assert head in md, head
    # what max_capacitance rests on: the transition tables against the header's limit, the greatest
    # load of the tables (from the configuration) where no table reaches it
    line = md.split("- max_capacitance of each output pin:")[1].split("\n")[0]
    assert "default_max_transition" in line and "transition tables" in line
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
        write_record(build, "tools", "8.1, 8.2", True, [{"judged": "tools"}], run_id="run-0000")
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


