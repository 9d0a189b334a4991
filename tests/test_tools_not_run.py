"""Gate 8.1's listed cells' design on a library that holds none of its cells (issue 20, the case
c-81-listed-nothing): the check runs no tool and times nothing, so it is NOT RUN with its reason,
never ok and never PASS; its record item is "not run" and stands on the unmet list.

The library is tests/fixtures/written_hdll_tt_025C_1v80_9a114b2.lib (see tests/fixtures/README.md): the
hdll tt_025C_1v80 library the main job wrote at 9a114b2, holding inv_2, buf_1 and nand2_1 alone.
OpenSTA (`sta`) and Yosys run for real where a check runs; each test ends in seconds."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from kipin import unmet
from kipin.gates import check, record, tools, tools_sta

FIXTURE = Path(__file__).parent / "fixtures" / "written_hdll_tt_025C_1v80_9a114b2.lib"
LIB, CORNER = "sky130_fd_sc_hdll", "tt_025C_1v80"
LISTED = ("mux2i_1", "a22oi_1", "xor2_1", "einvp_1")
RUN_ID = "run-of-this-test"


def left_out_rows(cells, lib=LIB, corner=CORNER) -> list[dict]:
    return [{"library": lib, "corner": corner, "cell": c, "gate": "7.2", "reason": f"{c} missed 7.2 (planted)"}
            for c in cells]


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build whose run record and left-out list are those of the main job that wrote the fixture:
    every listed cell (inv_8 too) left out of hdll at tt_025C_1v80."""
    b = tmp_path / "build"
    b.mkdir()
    monkeypatch.setenv("KIPIN_BUILD", str(b))
    monkeypatch.delenv("KIPIN_SAMPLE", raising=False)
    rows = left_out_rows(LISTED + ("inv_8",))
    (b / "left_out.json").write_text(json.dumps(rows))
    (b / "run.json").write_text(json.dumps({"run_id": RUN_ID, "commit": "9a114b2", "failed": [], "left_out": rows,
                                            "lvs": {}}))
    return b


@pytest.fixture
def c81(tmp_path) -> Path:
    """A copy of the case's library, under the case's own file name."""
    dst = tmp_path / "case" / "written_hdll_tt_025C_1v80.lib"
    dst.parent.mkdir()
    shutil.copyfile(FIXTURE, dst)
    assert tools.library_cells(dst).keys() == {f"{LIB}__{c}" for c in ("inv_2", "buf_1", "nand2_1")}
    return dst


def test_c81_listed_design_is_not_run_never_pass(build, c81, tmp_path):
    wd = tmp_path / "wd"
    r = tools.listed_gate(c81, workdir=wd)
    assert not r.ok and r.state == "NOT RUN" and r.not_run, r.summary()
    assert "PASS" not in r.summary()
    assert r.summary().startswith(f"opensta-listed NOT RUN {c81}")
    # it says why: every cell of the design, left out by the main job
    for c in LISTED:
        assert c in r.not_run
    assert "left out of the library by the main job" in r.not_run and "no path timed" in r.not_run
    assert r.reasons == [f"not run: {r.not_run}"]
    # no tool ran: no command, no script written, no path
    assert r.command == "" and "none (no tool ran)" in r.summary()
    assert not (wd / "sta_read.tcl").exists()
    assert r.figures == {"left_out": sorted(LISTED), "timed": []}
    assert tools.figure_text(r) == "nothing timed (not run)"


def test_c81_without_the_left_out_list_fails_naming_each_missing_cell(build, c81, tmp_path):
    """With no left-out list (the cells are absent for no recorded reason), OpenSTA runs the design
    and the check fails: each of its cells is not in the library."""
    (build / "left_out.json").unlink()
    r = tools.listed_gate(c81, workdir=tmp_path / "wd")
    assert not r.ok and r.state == "FAIL" and not r.not_run, r.summary()
    assert r.command.startswith("sta ")
    for c in LISTED:
        assert f"cell {LIB}__{c} of the netlist is not in the library" in r.reasons, r.summary()


def test_c81_left_out_at_another_corner_is_not_this_library(build, c81, tmp_path):
    """The left-out list of another corner does not bridge this library's cells: the design runs and fails."""
    (build / "left_out.json").write_text(json.dumps(left_out_rows(LISTED, corner="ss_n40C_1v44")))
    r = tools.listed_gate(c81, workdir=tmp_path / "wd")
    assert r.state == "FAIL" and any("is not in the library" in x for x in r.reasons), r.summary()


def test_c81_one_listed_cell_not_left_out_runs_the_design_and_fails(build, c81, tmp_path):
    """Three cells left out, xor2_1 absent for no recorded reason: the design runs (the three bridged)
    and fails on xor2_1."""
    (build / "left_out.json").write_text(json.dumps(left_out_rows(("mux2i_1", "a22oi_1", "einvp_1"))))
    r = tools.listed_gate(c81, workdir=tmp_path / "wd")
    assert r.state == "FAIL", r.summary()
    assert r.reasons.count(f"cell {LIB}__xor2_1 of the netlist is not in the library") == 1
    assert not any(f"{LIB}__{c} of the netlist" in x for c in ("mux2i_1", "a22oi_1", "einvp_1") for x in r.reasons)


def test_c81_tools_gate_record_check_and_unmet_list(build, c81, capsys):
    """The gate on the case's library (python -m kipin.gates.tools LIB): no line reads
    'opensta-listed PASS'; the record's item is not run and not ok, with its reason; the chain and
    Yosys passed on that library, so the record passes on what ran (kipin.gates.tools all_ok) and
    the check and the unmet list show the check not run with its reason."""
    rc = tools.main([str(c81)])
    out = capsys.readouterr().out
    assert "opensta-listed PASS" not in out and f"opensta-listed NOT RUN {c81}" in out, out
    assert "(2 passed, 1 not run)" in out and "a check not run is not a pass" in out
    rec = record.read("tools")
    items = {it["gate"]: it for it in rec["items"]}
    listed = items["opensta-listed"]
    assert listed["ok"] is False and listed["state"] == record.NOT_RUN and listed["command"] == ""
    assert "left out of the library by the main job" in listed["reason"]
    assert listed["what"] == f"opensta-listed on {c81.name}"
    assert items["opensta"]["state"] == "pass" and items["yosys"]["state"] == "pass"
    assert f"opensta-listed NOT RUN {c81.name}" in rec["figure"]
    assert rc == 0 and rec["ok"] is True
    st = record.status("tools")
    assert st.state == "ok", st.reason
    (line,) = [ln for ln in check.lines([st])]
    assert "1 item not run, not passed, on the unmet list" in line and listed["reason"] in line
    rows = [r for r in unmet.rows() if r["part"] == f"gate 8.1, 8.2 OpenSTA and Yosys acceptance: {listed['what']}"]
    assert len(rows) == 1 and rows[0]["reason"] == f"not run: {listed['reason']}" and rows[0]["section"] == "8.1"


# ---------------------------------------------------------------- the gate's verdict over its checks
def result(state: str) -> tools.GateResult:
    if state == "NOT RUN":
        return tools.not_run("opensta-listed", "x.lib", "nothing to run on")
    return tools.GateResult("opensta", "x.lib", state == "PASS", [] if state == "PASS" else ["a reason"])


@pytest.mark.parametrize("states, ok", [
    (("NOT RUN",), False),                    # nothing ran: nothing judged, not a pass
    (("NOT RUN", "NOT RUN"), False),
    ((), False),
    (("PASS", "NOT RUN"), True),              # the check that ran passed; the one not run is no pass
    (("NOT RUN", "PASS"), True),
    (("PASS", "NOT RUN", "FAIL"), False),
    (("FAIL", "NOT RUN"), False),
    (("PASS", "FAIL"), False),
])
def test_all_ok_needs_a_pass_and_no_fail(states, ok):
    assert tools.all_ok([result(s) for s in states]) is ok


def test_a_not_run_result_is_never_ok():
    r = result("NOT RUN")
    assert not r.ok and r.state == "NOT RUN" and "PASS" not in r.summary()
    with pytest.raises(ValueError, match="never ok"):
        tools.GateResult("opensta-listed", "x.lib", True, [], not_run="nothing to run on")


@pytest.mark.parametrize("absent, gone, why", [
    (set(LISTED), set(LISTED), True),                  # every cell absent and left out: not run
    (set(LISTED), set(LISTED) - {"xor2_1"}, False),    # xor2_1 absent, not left out: run (and fail)
    (set(LISTED) - {"einvp_1"}, set(LISTED) - {"einvp_1"}, False),   # einvp_1 in the library: run
    (set(), set(), False),
])
def test_listed_not_run_reason(absent, gone, why):
    got = tools_sta.listed_not_run_reason(absent, gone, list(LISTED))
    assert (got is not None) is why
    assert tools_sta.listed_not_run_reason(set(), set(), []) is None


def test_corner_of_the_library_group_or_the_file_name():
    p = f"{LIB}__"
    assert tools_sta.corner_of(p, f"kipin_{LIB}__{CORNER}", "written_hdll_tt_025C_1v80") == CORNER
    assert tools_sta.corner_of(p, "", f"{LIB}__{CORNER}") == CORNER
    assert tools_sta.corner_of(p, f"kipin_{LIB}__ss_n40C_1v44", f"{LIB}__{CORNER}") == "ss_n40C_1v44"
    assert tools_sta.corner_of(p, "nokit", "written_hdll_tt_025C_1v80") is None
    assert tools_sta.corner_of(p, f"kipin_{LIB}__", f"{LIB}__") is None


# ---------------------------------------------------------------- a left-out cell the library holds
def test_a_listed_cell_left_out_but_in_the_library_is_timed_not_bridged(full_libraries, monkeypatch, tmp_path):
    """The library of every cell of config/cells.txt (tests/full_library.py) holds xor2_1, which the
    left-out list names: the design instantiates and times it (only a cell absent from the library is
    bridged), and the other three as ever."""
    from kipin import results

    for (lib, corner), liberty in full_libraries.items():
        p = tmp_path / f"left_out_{lib}_{corner}.json"
        p.write_text(json.dumps(left_out_rows(("xor2_1",), lib=lib, corner=corner)))
        monkeypatch.setattr(results, "left_out_path", lambda p=p: p)
        assert tools_sta.left_out_of(liberty, f"{lib}__") == {"xor2_1"}
        r = tools.listed_gate(liberty, workdir=tmp_path / f"sta_{lib}_{corner}")
        assert r.ok and r.state == "PASS", r.summary()
        assert r.figures["left_out"] == []
        inst = {c.removeprefix(f"{lib}__"): i for c, i in r.figures["instances"]}
        assert set(inst) == set(LISTED)
        xor = [a for k, a in r.figures["paths"].items() if k.startswith(inst["xor2_1"] + "/")]
        assert xor and all(a > 0 for a in xor)
