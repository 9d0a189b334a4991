"""A check that judged nothing never passes (issue 20): each check of the gates that could end with
nothing judged, given empty input, must not pass.

* 7.1 (kipin/gates/shipped.py verdict): no (library, netlist kind) group to judge;
* 7.3 (a) (kipin/gates/direct_verdict.py judge): no planned point of a switching state, so no
  nominal capacitance judged while (b) judges its points;
* 7.4 (kipin/gates/paths_gate.py run): a library whose every path runs through a left-out cell is
  not run (never passed), and with no library run the gate judges nothing and fails;
* the gate records (kipin/gates/record.py status, read by kipin/gates/check.py and kipin/unmet.py):
  a record that passes with no item, or with every item not run, and an item not run that reads ok."""
from __future__ import annotations

import json

import pytest

from kipin import inputs, unmet
from kipin.gates import check, direct_verdict, record, shipped
from kipin.gates import paths_gate as pg

import test_direct_nominal as tdn

RUN_ID = "run-of-this-test"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    monkeypatch.delenv("KIPIN_SAMPLE", raising=False)
    (tmp_path / "run.json").write_text(json.dumps({"run_id": RUN_ID, "commit": "abc1234", "failed": [],
                                                   "left_out": [], "lvs": {}}))
    return tmp_path


# ---------------------------------------------------------------- 7.1
def test_shipped_verdict_with_no_group_is_not_a_pass():
    lim = inputs.limits()["accuracy"]
    v = shipped.verdict([], lim, [])
    assert not v.ok and v.reasons == ["no library and netlist kind to judge: nothing compared"]
    item = shipped.Item("sky130_fd_sc_hdll", "plain", "tt_025C_1v80", "inv_2", "A", "capacitance", 0.002, 0.002)
    assert not shipped.verdict([item], lim, []).ok          # items, but no group they are judged in
    assert shipped.verdict([item], lim, [("sky130_fd_sc_hdll", "plain")]).ok


# ---------------------------------------------------------------- 7.3 (a)
def held_only():
    """The figures of test_direct_nominal.base() with every state held: (b) has its points, (a) none."""
    cases, spice, sta, caps, _ = tdn.base()
    return cases, spice, sta, caps


def test_direct_a_with_no_switching_point_is_not_a_pass():
    cases, spice, sta, caps = held_only()
    v = tdn.judge(cases, spice, sta, caps, frozenset())
    assert v.compared and not [c for c in v.compared if c.analysis == tdn.NOMINAL]
    assert not v.passed
    assert any(f.startswith("nothing to judge in 7.3 (a)") for f in v.failures), v.failures


def test_direct_a_switching_states_of_no_planned_case_are_not_a_pass():
    """A switching set that names no planned case (another library's states) judges nothing in (a)."""
    cases, spice, sta, caps = held_only()
    v = tdn.judge(cases, spice, sta, caps, frozenset({("libB", "inv", "A", "-")}))
    assert not v.passed and any("7.3 (a)" in f for f in v.failures)


def test_direct_a_with_one_switching_point_judges_it():
    cases, spice, sta, caps, sw = tdn.base()
    v = tdn.judge(cases, spice, sta, caps, frozenset(list(sw)[:1]))
    assert v.passed and [c for c in v.compared if c.analysis == tdn.NOMINAL]
    assert direct_verdict.NOMINAL == tdn.NOMINAL


# ---------------------------------------------------------------- 7.4
@pytest.fixture
def no_path_timed(monkeypatch, tmp_path):
    """paths_gate.run on every library with every path of the config through a left-out cell (no tool
    runs: nothing is planned)."""
    cor = inputs.read_corners()[0]
    libs = inputs.libraries()

    def setup(gate, corner, libraries, liberty, workdir):
        return cor, libs, tmp_path / "paths", {lib: tmp_path / f"{lib}.lib" for lib in libs}

    monkeypatch.setattr(pg.common, "gate_run_setup", setup)
    monkeypatch.setattr(pg, "timed_paths", lambda lib, *a, **k: [])
    monkeypatch.setattr(pg, "skipped_paths", lambda lib: [("nand_a", ["inv_8"]), ("listed_data", ["mux2i_1", "xor2_1"])])
    return libs


def test_paths_with_no_path_timed_is_not_run_and_not_a_pass(no_path_timed):
    res = pg.run()
    assert sorted(res.not_run) == sorted(no_path_timed) and res.libraries == []
    assert not res.verdict.passed and "nothing to judge: no planned path" in res.verdict.failures
    for why in res.not_run.values():
        assert why.startswith("no path timed") and "nand_a: inv_8" in why and "listed_data: mux2i_1, xor2_1" in why
    items = pg.record_items(res)
    nr = record.not_run_items({"items": items})
    assert sorted(it["library"] for it in nr) == sorted(no_path_timed)
    assert all(it["ok"] is False for it in nr)
    assert "NOT RUN" in pg.report(res) and "not run: no path timed" in pg.figure(res)


def test_paths_library_not_run_beside_one_judged_is_a_not_run_item(build):
    """One library judged and passing, the other not run: the record passes on what was judged, its
    not-run item is not ok and is a row of the unmet list."""
    planned, spice, sta, expected = tdn_paths_base()
    v = pg.judge_paths(planned, spice, sta, expected, 0.10)
    assert v.passed
    res = pg.Result(v, spice, sta, "tt_025C_1v80", ["libA"], {}, {}, {"libB": pg.not_run_reason([("p", ["inv_8"])])})
    items = pg.record_items(res)
    (nr,) = record.not_run_items({"items": items})
    assert nr["library"] == "libB" and nr["ok"] is False and nr["reason"].startswith("no path timed")
    record.write("paths", "7.4", v.passed, pg.figure(res), "l", items)
    assert record.status("paths").state == "ok"
    rows = [r for r in unmet.rows() if r["part"] == "gate 7.4 whole timed paths: paths of libB at tt_025C_1v80"]
    assert len(rows) == 1 and rows[0]["reason"] == f"not run: {nr['reason']}"


def test_report_tables_leave_a_not_run_item_out(build):
    """The report's error tables and histograms (kipin/report/tables.py) count a not-run item neither as
    a figure nor as an item without one: it judged nothing."""
    from kipin.report import tables

    nr = record.not_run_item("paths of libB at c", "no path timed", corner="c", library="libB")
    judged = {"corner": "c", "library": "libA", "path": "p", "edge": "rise", "analysis": "max",
              "spice_ns": 0.4, "sta_ns": 0.41, "error_rel": 0.025, "ok": True}
    assert not tables.judged("paths", nr) and tables.judged("paths", judged)
    frame = tables.item_frame("paths", [judged, nr], "c", {"libA": "plain", "libB": "plain"})
    assert list(frame["library"]) == ["libA"]
    assert tables.item_errors("paths", [nr, judged], "c") == {"libA max": [0.025]}


def tdn_paths_base():
    """The passing figures of test_paths_gate.base() of libA alone."""
    import test_paths_gate as tpg

    planned, spice, sta, expected = tpg.base()
    return ([p for p in planned if p[0] == "libA"], [p for p in spice if p.library == "libA"],
            [p for p in sta if p.library == "libA"], {k: v for k, v in expected.items() if k[0] == "libA"})


# ---------------------------------------------------------------- the gate records
def test_record_that_passes_with_no_item_is_garbled(build):
    record.write("ac", "7.2", True, "f", "l", [])
    st = record.status("ac")
    assert st.state == "garbled" and "no item judged" in st.reason
    assert not check.passed([st])
    record.write("ac", "7.2", False, "the gate could not run", "l", [])
    assert record.status("ac").state == "failing"


def test_record_that_passes_with_every_item_not_run_is_garbled(build):
    items = [record.not_run_item("opensta-listed on a.lib", "no cell"), record.not_run_item("b", "no cell")]
    record.write("tools", "8.1, 8.2", True, "f", "l", items)
    st = record.status("tools")
    assert st.state == "garbled" and "every item not run" in st.reason


def test_an_item_not_run_that_reads_ok_is_garbled(build):
    bad = {**record.not_run_item("opensta-listed on a.lib", "no cell"), "ok": True}
    record.write("tools", "8.1, 8.2", True, "f", "l", [{"gate": "opensta", "ok": True}, bad])
    st = record.status("tools")
    assert st.state == "garbled" and "an item not run reads ok" in st.reason


def test_an_item_not_run_without_its_reason_is_garbled(build):
    bad = {**record.not_run_item("opensta-listed on a.lib", "no cell"), "reason": " "}
    record.write("tools", "8.1, 8.2", True, "f", "l", [{"gate": "opensta", "ok": True}, bad])
    assert record.status("tools").state == "garbled"
    with pytest.raises(Exception, match="names what it is and why"):
        record.not_run_item("x", "")


def test_a_not_run_item_of_a_failing_record_is_a_row_too(build):
    items = [{"gate": "opensta", "ok": False}, record.not_run_item("opensta-listed on a.lib", "no cell of it")]
    record.write("tools", "8.1, 8.2", False, "opensta FAIL a.lib", "l", items)
    st = record.status("tools")
    assert st.state == "failing" and "1 item not run" in check.lines([st])[0]
    parts = {r["part"]: r for r in unmet.rows()}
    assert parts["gate 8.1, 8.2 OpenSTA and Yosys acceptance: opensta-listed on a.lib"]["reason"] == "not run: no cell of it"
