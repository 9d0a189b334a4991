"""The unmet list's rows of 7.1 on kit cells outside the cell list (kipin.unmet.unseen_rows, from the
record of `python -m kipin.gates.shipped_unseen`): a median past its limit is a figure not met (not a
gate: gate 7.1 judges the cell list alone); a median at or under it is none; a record that is absent,
garbled, of another run or not complete says so. Every record here is made up (TEST INPUT ONLY).
"""
from __future__ import annotations

import json

import pytest

from kipin import unmet
from kipin.gates import record, shipped, shipped_unseen
from kipin.report import read as report_read

from report_build import HD, HDLL  # noqa: F401

LIM = {"shipped_median_plain": 0.25, "shipped_median_extracted": 0.10}
RUN = "run-of-this-test"
UNSEEN = [{"name": "g1", "history": "read before the rule", "cells": ["nor2_1", "nand3_1"]},
          {"name": "g2", "history": "first read after the rule", "cells": ["nor3_1"]}]


def grow(cells, lib, kind, median, n=9):
    return {"cells": cells, "library": lib, "kind": kind, "median": median, "n": n,
            "limit": shipped.limit_for(kind, LIM)}


def rec(groups, ok=True, items=None, run_id=RUN, unseen=None):
    return {"gate": shipped_unseen.NAME, "section": "7.1", "ok": ok, "figure": "f", "limit": "l",
            "command": shipped_unseen.COMMAND, "commit": "0123abcd", "run_id": run_id, "run_commit": "c",
            "items": items if items is not None else [{"cells": "g1", "error": 0.1}], "given": True,
            "cells": ["nor2_1", "nand3_1", "nor3_1"], "unseen_groups": UNSEEN if unseen is None else unseen,
            "groups": groups}


def within():
    return [grow(g, lib, kind, 0.05) for g in ("g1", "g2", "together")
            for lib, kind in ((HD, "plain"), (HD, "extracted"), (HDLL, "plain"))]


def rows(data, run_id=RUN):
    return unmet.unseen_rows("read", data, "", run_id)


def test_every_median_within_gives_no_row():
    assert rows(rec(within())) == []


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("kind, lib", [("plain", HD), ("extracted", HD), ("plain", HDLL)])
def test_one_median_just_past_its_limit_among_many_within_is_one_row_in_both_orders(order, kind, lib):
    lim = shipped.limit_for(kind, LIM)
    gs = within()
    for g in gs:
        if (g["library"], g["kind"]) == (lib, kind):
            g["median"] = {"g1": lim, "g2": lim + 1e-4, "together": lim - 1e-4}[g["cells"]]
    (r,) = rows(rec(gs[::order]))
    part, section, reason = r
    assert part == f"7.1 on kit cells outside the cell list: {lib} {kind} over group g2" and section == "7.1"
    assert f"median |error| {lim + 1e-4:.2%} over 9 figures" in reason and f"limit of {lim:.0%}" in reason
    assert "group g2 (nor3_1; first read after the rule)" in reason
    assert "Gate 7.1 judges the cell list alone" in reason and "not met" in reason
    assert "made by `python -m kipin.gates.shipped_unseen` at commit 0123abcd" in reason


@pytest.mark.parametrize("order", [1, -1])
def test_a_group_past_and_together_past_are_each_a_row_in_their_order(order):
    gs = within()
    gs[0]["median"] = 0.2618                         # g1 hd plain
    gs[6]["median"] = 0.2502                         # together hd plain
    got = [r[0] for r in rows(rec(gs[::order]))]
    want = [f"7.1 on kit cells outside the cell list: {HD} plain over group g1",
            f"7.1 on kit cells outside the cell list: {HD} plain over every group with the cell list's cells"]
    assert got == want[::order]
    (r,) = [r for r in rows(rec(gs)) if "every group" in r[0]]
    assert "every group of config/cells_unseen.txt with the cell list's cells" in r[2]


def test_a_median_under_its_limit_on_both_sides_of_zero_error_is_no_row():
    """A median |error| is never negative; one of 0 (every figure exact) is within."""
    gs = within()
    gs[1]["median"] = 0.0
    assert rows(rec(gs)) == []


def test_a_record_absent_garbled_or_of_another_run_is_a_row():
    (r,) = unmet.unseen_rows("absent", None, "no record /x/shipped_unseen.json", RUN)
    assert r[0] == "7.1 on kit cells outside the cell list" and r[2].startswith("not known: no record")
    (r,) = unmet.unseen_rows("garbled", None, "/x: the record's 'groups' is not a list", RUN)
    assert "garbled: /x: the record's 'groups' is not a list" in r[2]
    (r,) = rows(rec(within(), run_id="run-0000"))
    assert "not known for this run" in r[2] and "run-0000" in r[2] and RUN in r[2]
    (r,) = rows(rec(within()), run_id=None)
    assert "not known for this run" in r[2]


def test_a_record_not_complete_is_a_row_with_its_failures_and_the_medians_past_still_rows():
    gs = within()
    gs[3]["median"] = 0.30
    fail = record.not_run_item("sky130_fd_sc_hd plain tt_025C_1v80 nor3_1: ngspice", "planted failure")
    got = rows(rec(gs, ok=False, items=[{"cells": "g1", "error": 0.1}, fail]))
    assert got[0][2].startswith("not complete: 1 failure of `python -m kipin.gates.shipped_unseen` "
                                "(sky130_fd_sc_hd plain tt_025C_1v80 nor3_1: ngspice: planted failure)")
    assert got[1][0] == f"7.1 on kit cells outside the cell list: {HD} plain over group g2" and len(got) == 2


@pytest.mark.parametrize("garble", ["groups_text", "median_text", "unknown_set", "no_unseen_groups"])
def test_a_garbled_record_on_disk_is_a_row_never_silence(tmp_path, monkeypatch, garble):
    """Through kipin.report.read.read_unseen, as kipin.unmet.rows reads it."""
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    data = rec(within())
    data["groups"][0]["median"] = 0.5                # past: must not be read as a figure either way
    if garble == "groups_text":
        data["groups"] = "none"
    elif garble == "median_text":
        data["groups"][0]["median"] = "50 %"
    elif garble == "unknown_set":
        data["groups"][0]["cells"] = "unseen"
    else:
        del data["unseen_groups"]
    p = record.record_path(shipped_unseen.NAME)
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(data))
    (r,) = unmet.unseen_rows(*report_read.read_unseen(), RUN)
    assert r[0] == "7.1 on kit cells outside the cell list" and "garbled" in r[2]


def test_the_unmet_list_holds_the_rows_of_a_record_of_this_run(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    (tmp_path / "run.json").write_text(json.dumps({"failed": [], "left_out": [], "lvs": {}, "run_id": RUN,
                                                   "commit": "abc1234", "sample": None}))
    parts = [r["part"] for r in unmet.rows() if r["part"].startswith("7.1 on kit cells outside")]
    assert parts == ["7.1 on kit cells outside the cell list"]              # no record: not known
    gs = within()
    gs[3]["median"] = 0.2618
    p = record.record_path(shipped_unseen.NAME)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(rec(gs)))
    parts = [r["part"] for r in unmet.rows() if r["part"].startswith("7.1 on kit cells outside")]
    assert parts == [f"7.1 on kit cells outside the cell list: {HD} plain over group g2"]
