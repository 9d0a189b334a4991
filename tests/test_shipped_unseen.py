"""Section 7.1 on kit cells that no rule choice read (kipin/gates/shipped_unseen.py, config/cells_unseen.txt,
the report's section on it): the cells file's reader and its groups, the medians per group over made-up
items in both orders, a median just past and just within its limit, the record's figure text and its
garbled forms, failures written down (never a default), and the report section with the record present,
absent and garbled. No ngspice: the characterisation is replaced by made-up results
(tests/report_build.py, TEST INPUT ONLY), and nothing is measured or taken from a shipped table but
the kit's shipped figures that kipin.gates.shipped.collect reads.
"""
from __future__ import annotations

import json
import re
import statistics
from pathlib import Path

import pytest

from kipin import inputs, ngspice, paths, results
from kipin import run as kipin_run
from kipin.errors import KipinError, RunFailed
from kipin.gates import check, record, runner, shipped, shipped_unseen
from kipin.gates.shipped import Item
from kipin.report import readme
from kipin.report import unseen as report_unseen

from makefile_recipe import recipe
from report_build import (CORNER, HD, HDLL, RUN_ID, build, cell_results, rows_of, run_report,  # noqa: F401
                          write_unseen_record)

LIM = inputs.limits()["accuracy"]
GROUPS = [(HD, "plain"), (HD, "extracted"), (HDLL, "plain")]
FOUR = ["nor2_1", "a21oi_1", "o21ai_1", "nand3_1"]
EIGHT = ["nor3_1", "and2_1", "a21o_1", "xnor2_1", "nand2b_1", "o22ai_1", "a31oi_1", "inv_4"]
UNSEEN = FOUR + EIGHT
G4, G8 = "read_before_rule", "first_read_after_rule"
HEAD = "group g1 read at some commit\n"      # a group line for the reader's tests (made up)


def write(tmp_path, text, name="cells_unseen.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


# ---------------------------------------------------------------- the cells file
def test_the_repository_file_lists_the_four_and_the_eight_cells_in_their_groups():
    """The four of case c-71-other-cells, read before the rule was chosen again, and the eight of case
    c-71-eight-more (issue 32), first read at 773dc14 after the present rule was set, each group with its
    history."""
    groups = inputs.read_unseen_groups()
    assert [g.name for g in groups] == [G4, G8]
    assert [[e.names[HDLL] for e in g.cells] for g in groups] == [FOUR, EIGHT]
    assert [[e.names[HD] for e in g.cells] for g in groups] == [FOUR, EIGHT]
    assert "9a114b2" in groups[0].history and "467ea18" in groups[0].history
    assert "773dc14" in groups[1].history and "c-71-eight-more" in groups[1].history
    got = inputs.read_unseen_cells()
    assert [e.names[HDLL] for e in got] == UNSEEN and {e.role for e in got} == {"unseen"}
    text = (paths.CONFIG / "cells_unseen.txt").read_text()
    assert "no rule choice read" in text and "config/cells.txt" in text


def test_a_good_file_reads(tmp_path):
    p = write(tmp_path, "# comment\ngroup g1 read at commit 0000000\nunseen nor2_1 nor2_1   # trailing comment\n\n"
                        "group g2 never read before\nunseen nand3_1 nand3_1\nunseen nor3_1 nor3_1\n")
    got = inputs.read_unseen_cells(p)
    assert [(e.names[HDLL], e.line) for e in got] == [("nor2_1", 3), ("nand3_1", 6), ("nor3_1", 7)]
    groups = inputs.read_unseen_groups(p)
    assert [(g.name, g.history, g.line, [e.names[HD] for e in g.cells]) for g in groups] == [
        ("g1", "read at commit 0000000", 2, ["nor2_1"]), ("g2", "never read before", 5, ["nand3_1", "nor3_1"])]


@pytest.mark.parametrize("text, line, words", [
    (HEAD + "unseen nor2_1 nor2_1\nunseen nokit_1 nokit_1\n", 3, "unknown cell 'nokit_1'"),
    (HEAD + "unseen nor2_1 nokit_1\n", 2, "unknown cell 'nokit_1'"),
    (HEAD + "unseen nokit_cell nor2_1\n", 2, "malformed cell name 'nokit_cell'"),
    (HEAD + "unseen nor2_1 nor2_1\nunseen nand2_1 nand2_1\n", 3, "is in the cell list"),
    ("# c\n" + HEAD + "unseen inv_2 nor2_1\n", 3, "is in the cell list"),
    (HEAD + "unseen nor2_1 nor2_1\nunseen nor2_1 nor2_1\n", 3, "listed twice"),
    (HEAD + "unseen nor2_1 nor2_1\ngroup g2 other words\nunseen nor2_1 nor2_1\n", 4, "listed twice"),
    (HEAD + "listed nor2_1 nor2_1\n", 2, "unknown role 'listed'"),
    (HEAD + "support nor2_1 nor2_1\n", 2, "unknown role 'support'"),
    (HEAD + "unseen nor2_1\n", 2, "malformed line"),
    ("unseen nor2_1 nor2_1\n" + HEAD, 2, "group 'g1' has no cell line"),
    ("unseen nor2_1 nor2_1\ngroup unstated again\nunseen nand3_1 nand3_1\n", 2, "group 'unstated' named twice"),
    ("group g1\nunseen nor2_1 nor2_1\n", 1, "malformed group line"),
    ("group G-1 read somewhere\nunseen nor2_1 nor2_1\n", 1, "malformed group name 'G-1'"),
    (HEAD + "unseen nor2_1 nor2_1\ngroup g1 again\nunseen nand3_1 nand3_1\n", 3, "group 'g1' named twice"),
    (HEAD + "group g2 read never\nunseen nor2_1 nor2_1\n", 1, "group 'g1' has no cell line"),
])
def test_bad_unseen_files_are_refused_with_file_and_line(tmp_path, text, line, words):
    p = write(tmp_path, text)
    with pytest.raises(KipinError) as exc:
        inputs.read_unseen_cells(p)
    assert f"{p}:{line}:" in str(exc.value) and words in str(exc.value), str(exc.value)


def test_every_cell_of_the_cell_list_is_refused(tmp_path):
    for e in inputs.read_cells(check_kit=False):
        p = write(tmp_path, f"{HEAD}unseen {e.names[HDLL]} {e.names[HD]}\n")
        with pytest.raises(KipinError, match="is in the cell list"):
            inputs.read_unseen_cells(p)


def test_cell_lines_above_every_group_line_are_a_group_whose_history_is_not_stated(tmp_path):
    """A file in the format before groups (shared case c-71-eight-more's cells_unseen.txt) reads: its
    cells are one group, and its words say that what was read of them is not stated."""
    p = write(tmp_path, "# role hdll hd\nunseen nor3_1 nor3_1\nunseen inv_4 inv_4\n" + HEAD + "unseen nor2_1 nor2_1\n")
    groups = inputs.read_unseen_groups(p)
    assert [(g.name, g.line, [e.names[HD] for e in g.cells]) for g in groups] == [
        ("unstated", 2, ["nor3_1", "inv_4"]), ("g1", 4, ["nor2_1"])]
    assert groups[0].history == "no group line above these cells: what was read of them, and when, is not stated"
    p = write(tmp_path, "unseen nor3_1 nor3_1\n")
    assert [g.name for g in inputs.read_unseen_groups(p)] == ["unstated"]


def test_empty_and_missing_unseen_file(tmp_path):
    with pytest.raises(KipinError, match="no cells listed"):
        inputs.read_unseen_cells(write(tmp_path, "# nothing\n"))
    with pytest.raises(KipinError, match="no cells listed"):
        inputs.read_unseen_cells(write(tmp_path, HEAD))
    with pytest.raises(KipinError, match="file not found"):
        inputs.read_unseen_cells(tmp_path / "absent.txt")


def test_the_cell_list_still_refuses_an_unknown_role_and_the_role_unseen(tmp_path):
    for role in ("unseen", "chief", "group"):
        p = write(tmp_path, f"listed inv_8 inv_8\n{role} nor2_1 nor2_1\n", "cells.txt")
        with pytest.raises(KipinError) as exc:
            inputs.read_cells(p)
        assert f"{p}:2:" in str(exc.value) and f"unknown role {role!r}" in str(exc.value)
        assert "expected one of listed, support" in str(exc.value)


def test_only_the_step_reads_the_unseen_file():
    """The rule choice (kipin.gates.rule_choice, its circuits by kipin.gates.direct_decks) reads the cell
    list alone: no module but this step calls the unseen file's reader or names the file in code."""
    callers = []
    for p in sorted((paths.REPO / "kipin").rglob("*.py")):
        text = p.read_text()
        if re.search(r"read_unseen_(cells|groups)\(|[\"']cells_unseen\.txt[\"']", text):
            callers.append(p.relative_to(paths.REPO).as_posix())
    assert callers == ["kipin/gates/shipped_unseen.py", "kipin/inputs.py"]
    rc = (paths.REPO / "kipin" / "gates" / "rule_choice.py").read_text()
    assert "inputs.read_cells()" in rc


# ---------------------------------------------------------------- the medians
def items(lib, kind, errors, cell="nor2_1", corner=CORNER):
    return [Item(lib, kind, corner, cell, f"P{i}", "capacitance", 1.0 + e, 1.0) for i, e in enumerate(errors)]


@pytest.mark.parametrize("reverse", [False, True])
def test_medians_per_library_and_kind_in_both_orders(reverse):
    plain = [0.31, -0.02, 0.12, -0.27, 0.05]      # median |error| 0.12
    ext = [0.01, -0.09, 0.40, 0.03]              # median |error| (0.03 + 0.09) / 2
    hdll = [-0.5, 0.2, 0.3]                      # median |error| 0.3
    its = items(HD, "plain", plain) + items(HD, "extracted", ext) + items(HDLL, "plain", hdll)
    if reverse:
        its = its[::-1]
    got = shipped_unseen.medians(its, LIM, GROUPS)
    assert got[(HD, "plain")]["median"] == pytest.approx(0.12)
    assert got[(HD, "extracted")]["median"] == pytest.approx(0.06)
    assert got[(HDLL, "plain")]["median"] == pytest.approx(0.3)
    assert [got[g]["n"] for g in GROUPS] == [5, 4, 3]
    assert [got[g]["limit"] for g in GROUPS] == [0.25, 0.10, 0.25]
    for g, errs in zip(GROUPS, (plain, ext, hdll)):
        assert got[g]["median"] == pytest.approx(statistics.median(abs(e) for e in errs))


def unseen_of(*names):
    return [{"name": n, "history": f"made-up history of {n}", "cells": [f"cell_{n}"]} for n in names]


@pytest.mark.parametrize("reverse", [False, True])
def test_each_group_and_together_in_both_orders(reverse):
    """Two groups, their medians above and below the cell list's; each group's median is its own cells',
    together is the median over every group and the cell list, not over one of them."""
    g1 = items(HD, "plain", [0.30, 0.28, 0.26], "nor2_1") + items(HD, "extracted", [0.09], "nor2_1") \
        + items(HDLL, "plain", [0.2], "nor2_1")
    g2 = items(HD, "plain", [0.01, 0.03], "nor3_1") + items(HD, "extracted", [0.02, 0.04], "nor3_1") \
        + items(HDLL, "plain", [0.3], "nor3_1")
    listed = items(HD, "plain", [0.02, 0.04], "inv_8") + items(HD, "extracted", [0.01], "inv_8") \
        + items(HDLL, "plain", [0.1], "inv_8")
    names = ["g1", "g2"]
    if reverse:
        g1, g2, listed, names = g1[::-1], g2[::-1], listed[::-1], names[::-1]
    out = shipped_unseen.Outcome(["nor2_1", "nor3_1"], {"g1": g1, "g2": g2, "list": listed}, GROUPS,
                                 unseen=unseen_of(*names))
    got = shipped_unseen.sets(out, LIM)
    assert list(got) == [*names, "together"]
    assert got["g1"][(HD, "plain")]["median"] == pytest.approx(0.28)
    assert got["g2"][(HD, "plain")]["median"] == pytest.approx(0.02)
    assert got["g2"][(HD, "extracted")]["median"] == pytest.approx(0.03)
    assert got["g1"][(HDLL, "plain")]["median"] == pytest.approx(0.2)
    assert got["g2"][(HDLL, "plain")]["median"] == pytest.approx(0.3)
    assert got["together"][(HD, "plain")]["median"] == pytest.approx(0.04)
    assert got["together"][(HD, "plain")]["n"] == 7
    assert got["together"][(HD, "extracted")]["median"] == pytest.approx(0.03)
    out = shipped_unseen.Outcome(["nor2_1"], {"g1": g1}, GROUPS, unseen=unseen_of("g1"))
    assert set(shipped_unseen.sets(out, LIM)) == {"g1"}


def test_a_median_past_the_limit_is_given_not_judged():
    """The step does not fail on a median past its limit (gate 7.1 judges the cell list): its failures
    are runs and figures missing alone."""
    its = items(HD, "plain", [0.5, 0.6, 0.7]) + items(HD, "extracted", [0.3]) + items(HDLL, "plain", [0.9])
    out = shipped_unseen.Outcome(["nor2_1"], {"g1": its, "list": items(HD, "plain", [0.8], "inv_8")}, GROUPS,
                                 unseen=unseen_of("g1"))
    assert shipped_unseen.figure_failures(out, LIM) == [] and out.ok
    got = shipped_unseen.sets(out, LIM)
    assert got["g1"][(HD, "plain")]["median"] == pytest.approx(0.6)
    assert shipped_unseen.past(got["g1"][(HD, "plain")]) and shipped_unseen.past(got["g1"][(HD, "extracted")])
    # a group without a figure is a failure
    out = shipped_unseen.Outcome(["nor2_1"], {"g1": items(HD, "plain", [0.1])}, GROUPS, unseen=unseen_of("g1"))
    assert shipped_unseen.figure_failures(out, LIM) == [
        (f"{HD} extracted over group g1", "no figures: no median"),
        (f"{HDLL} plain over group g1", "no figures: no median")]


def row(cells, kind, median, lib=HD, n=9):
    return {"cells": cells, "library": lib, "kind": kind, "median": median, "n": n,
            "limit": shipped.limit_for(kind, LIM)}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_past_limit_just_each_side_of_each_limit_in_both_orders(order, kind):
    """"At most" the limit: the limit itself and just under it are within, just over it is past; one
    group past among others within is the one named; no median is never past (it is a failure)."""
    lim = shipped.limit_for(kind, LIM)
    rows = [row("g1", kind, lim - 1e-6), row("g2", kind, lim), row("g3", kind, lim + 1e-6),
            row("together", kind, None, n=0)][::order]
    assert [g["cells"] for g in shipped_unseen.past_limit(rows)] == ["g3"]
    rows = [row("g1", kind, lim + 1e-6), row("g2", kind, lim - 1e-6), row("together", kind, lim + 0.2)][::order]
    assert [g["cells"] for g in shipped_unseen.past_limit(rows)] == (["g1", "together"] if order == 1
                                                                     else ["together", "g1"])


@pytest.mark.parametrize("side", ["kipin", "shipped"])
def test_one_missing_figure_among_many_is_named_and_not_counted(side):
    its = items(HD, "plain", [0.1, 0.2, 0.3, 0.4])
    setattr(its[2], side, None)
    miss = shipped_unseen.missing(its)
    assert len(miss) == 1 and miss[0][0] == f"{HD} plain {CORNER} nor2_1/P2 capacitance"
    assert "missing figure" in miss[0][1]
    got = shipped_unseen.medians(its, LIM, GROUPS)
    assert got[(HD, "plain")]["n"] == 3 and got[(HD, "plain")]["median"] == pytest.approx(0.2)
    assert got[(HD, "extracted")]["median"] is None and got[(HD, "extracted")]["n"] == 0


# ---------------------------------------------------------------- the figure text
def by_set(values):
    return {which: {g: {"median": m, "n": n, "limit": shipped.limit_for(g[1], LIM)} for g, (m, n) in gs.items()}
            for which, gs in values.items()}


def test_figure_text_gives_each_median_with_its_count_limit_and_that_it_is_not_judged():
    sets_ = by_set({G4: {(HD, "plain"): (0.2494, 33), (HD, "extracted"): (0.0787, 33), (HDLL, "plain"): (0.19, 33)},
                    G8: {(HD, "plain"): (0.2501, 63), (HD, "extracted"): (0.1, 63), (HDLL, "plain"): (0.2016, 63)},
                    "together": {(HD, "plain"): (0.2502, 144), (HD, "extracted"): (0.0757, 144),
                                 (HDLL, "plain"): (0.1943, 144)}})
    t = shipped_unseen.figure_text(UNSEEN, sets_, [], [G4, G8])
    assert t.startswith("7.1 on kit cells no rule choice read (nor2_1, a21oi_1, o21ai_1, nand3_1, nor3_1, ")
    given = "given, not judged: gate 7.1 judges the cell list alone"
    assert (f"over group {G4}: {HD} plain: median |error| 24.94% over 33 figures "
            f"(limit 25%; {given}); {HD} extracted: median |error| 7.87% over 33 figures (limit 10%; {given})") in t
    assert (f"over group {G8}: {HD} plain: median |error| 25.01% over 63 figures (limit 25%, PAST the limit; "
            f"{given}); {HD} extracted: median |error| 10.00% over 63 figures (limit 10%; {given})") in t
    assert (f"over every group with the cell list's cells: {HD} plain: median |error| 25.02% over 144 figures "
            f"(limit 25%, PAST the limit; {given})") in t
    assert f"{HDLL} plain: median |error| 19.43% over 144 figures (limit 25%; {given})" in t
    assert t.count(given) == 9 and t.count("PAST") == 2 and "NOT COMPLETE" not in t
    assert t.index(f"group {G4}") < t.index(f"group {G8}") < t.index("every group with")


def test_figure_text_of_an_incomplete_step():
    sets_ = by_set({G4: {(HD, "plain"): (None, 0), (HD, "extracted"): (0.07, 30), (HDLL, "plain"): (0.19, 33)}})
    t = shipped_unseen.figure_text(FOUR, sets_, [("a", "b"), ("c", "d")], [G4])
    assert "NOT COMPLETE: 2 failures" in t and "no median (no figure) over 0 figures" in t
    assert "over every group with the cell list's cells: not computed" in t


# ---------------------------------------------------------------- the record
def test_the_record_is_not_a_gate_and_no_check_requires_it(monkeypatch, tmp_path):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    assert shipped_unseen.NAME not in {g[0] for g in record.GATES}
    assert shipped_unseen.NAME not in {s.gate for s in runner.plan()}
    record.write(shipped_unseen.NAME, "7.1", True, "f", "l", [{"x": 1}], shipped_unseen.COMMAND, more={"given": True})
    assert shipped_unseen.NAME not in {s.gate for s in record.statuses()}
    assert shipped_unseen.NAME not in " ".join(check.lines(record.statuses()))
    with pytest.raises(KipinError, match="format's own"):
        record.write(shipped_unseen.NAME, "7.1", True, "f", "l", [], more={"ok": True})


def fake_characterise(calls, fail=(), stale=None):
    """A stand-in for kipin.characterise.characterise: made-up results saved where the real one saves
    them (the step's own build folder), a RunFailed for the (library, kind, cell) of `fail`."""
    def char(lib, kind, corner, cell, timing=True):
        calls.append((lib, kind, corner.name, cell, timing))
        if (lib, kind, cell) in fail:
            raise RunFailed(f"ngspice run {cell!r} exited with 1: planted")
        data = cell_results(lib, kind, cell)
        results.save(data)
        return data
    return char


@pytest.fixture
def step(build, monkeypatch):
    """The step on the report tests' build, with made-up characterisation and LVS (no ngspice)."""
    calls, lvs = [], {c: {"ok": True, "summary": "Circuits match uniquely.", "report": ""} for c in UNSEEN}
    monkeypatch.setattr(ngspice, "ngspice_exe", lambda: "ngspice")
    monkeypatch.setattr(kipin_run, "lvs_all", lambda cells: {e.names[HD]: lvs[e.names[HD]] for e in cells})
    monkeypatch.setattr(kipin_run.characterise, "characterise", fake_characterise(calls))
    return build, calls, lvs


def read_record(build):
    return json.loads((build / "gates" / f"{shipped_unseen.NAME}.json").read_text())


def test_step_runs_every_cell_kind_and_shipped_corner_without_timing(step):
    build, calls, _ = step
    assert shipped_unseen.main([]) == 0
    assert sorted(calls) == sorted((lib, kind, CORNER, c, False) for c in UNSEEN
                                   for lib, kind in GROUPS)
    assert all((build / "unseen" / "results" / lib / CORNER / kind / f"{c}.json").is_file()
               for c in UNSEEN for lib, kind in GROUPS)
    rec = read_record(build)
    assert rec["ok"] is True and rec["given"] is True and rec["cells"] == UNSEEN
    assert rec["command"] == shipped_unseen.COMMAND and rec["run_id"] == RUN_ID
    assert record.garbled_reason(shipped_unseen.NAME, rec) is None
    assert [(u["name"], u["cells"]) for u in rec["unseen_groups"]] == [(G4, FOUR), (G8, EIGHT)]
    assert all(u["history"] == g.history for u, g in zip(rec["unseen_groups"], inputs.read_unseen_groups()))
    assert shipped_unseen.record_problem(rec) is None
    assert {it["cell"] for it in rec["items"] if it.get("cells") == G4} == set(FOUR)
    assert {it["cell"] for it in rec["items"] if it.get("cells") == G8} == set(EIGHT)
    assert {it["cell"] for it in rec["items"] if it.get("cells") == "cell list"} == \
        {e.names[HD] for e in inputs.read_cells()}
    groups = {(g["cells"], g["library"], g["kind"]): g for g in rec["groups"]}
    for name, n_want in ((G4, 33), (G8, 63)):
        mine = [it for it in rec["items"] if it.get("cells") == name and (it["library"], it["kind"]) == (HD, "plain")]
        assert groups[(name, HD, "plain")]["n"] == len(mine) == n_want
        want = statistics.median(abs(it["error"]) for it in mine)
        assert groups[(name, HD, "plain")]["median"] == pytest.approx(want)
    every = [it for it in rec["items"] if (it["library"], it["kind"]) == (HD, "plain")]
    assert groups[("together", HD, "plain")]["n"] == len(every)
    assert groups[("together", HD, "plain")]["median"] == pytest.approx(statistics.median(abs(it["error"]) for it in every))
    assert rec["figure"] == shipped_unseen.figure_text(
        UNSEEN, {w: {(g["library"], g["kind"]): g for g in rec["groups"] if g["cells"] == w}
                 for w in (G4, G8, "together")}, [], [G4, G8])


def test_shipped_corners_only(monkeypatch):
    """A corner the kit ships for hd but not for hdll runs hd alone; one it ships for neither runs nothing."""
    cells = inputs.read_unseen_cells()
    monkeypatch.setattr(shipped_unseen.kit, "shipped_corners",
                        lambda lib: [CORNER, "tt_100C_1v80"] if lib == HD else [CORNER])
    corners = [inputs.Corner(CORNER, "tt", 1.8, 25, "validation", "nom"),
               inputs.Corner("tt_100C_1v80", "tt", 1.8, 100, "validation", "nom"),
               inputs.Corner("ss_100C_1v40", "ss", 1.4, 100, "slow", "max")]
    lvs = {e.names[HD]: {"ok": True} for e in cells}
    got = {(t[0], t[1], t[2].name) for t in shipped_unseen.shipped_tasks(corners, cells, lvs)}
    assert got == {(HD, "plain", CORNER), (HD, "extracted", CORNER), (HDLL, "plain", CORNER),
                   (HD, "plain", "tt_100C_1v80"), (HD, "extracted", "tt_100C_1v80")}


def test_an_ngspice_failure_is_written_down_and_fails_the_command(step, monkeypatch):
    build, calls, _ = step
    # an earlier run's results of the failing cell must not be read as this run's
    old = cell_results(HD, "plain", "nand3_1")
    results.save(old, build / "unseen" / "results")
    monkeypatch.setattr(kipin_run.characterise, "characterise",
                        fake_characterise(calls, fail={(HD, "plain", "nand3_1")}))
    assert shipped_unseen.main([]) == 1
    rec = read_record(build)
    assert rec["ok"] is False and rec["figure"].startswith("7.1 on kit cells") and "NOT COMPLETE" in rec["figure"]
    failed = record.not_run_items(rec)
    assert any("nand3_1" in it["what"] and "planted" in it["reason"] for it in failed), failed
    # the cell with a failed run is in no median; the others are
    assert "nand3_1" not in {it["cell"] for it in rec["items"] if it.get("cells") == G4}
    g = {(x["cells"], x["library"], x["kind"]): x for x in rec["groups"]}
    assert g[(G4, HDLL, "plain")]["n"] == 24       # nor2_1, a21oi_1, o21ai_1: 8 pins, 3 attributes
    assert g[(G8, HDLL, "plain")]["n"] == 63


def test_an_lvs_mismatch_is_written_down_and_its_extracted_kind_not_run(step):
    build, calls, lvs = step
    lvs["o21ai_1"] = {"ok": False, "summary": "Netlists do not match.", "report": ""}
    assert shipped_unseen.main([]) == 1
    assert (HD, "extracted", CORNER, "o21ai_1", False) not in calls
    assert (HD, "plain", CORNER, "o21ai_1", False) in calls
    failed = record.not_run_items(read_record(build))
    assert [it["what"] for it in failed] == ["sky130_fd_sc_hd extracted o21ai_1: Netgen LVS"]
    assert "Netlists do not match" in failed[0]["reason"]


def test_missing_cell_list_results_are_written_down(step):
    build, _, _ = step
    results.path_for(HDLL, CORNER, "plain", "inv_8", build / "results").unlink()
    assert shipped_unseen.main([]) == 1
    rec = read_record(build)
    assert "every group with the cell list's cells: not computed" in rec["figure"]
    assert {g["cells"] for g in rec["groups"]} == {G4, G8}
    assert any("cell list" in it["what"] for it in record.not_run_items(rec))


def test_a_step_that_cannot_run_writes_so(step, monkeypatch):
    build, _, _ = step

    def bad(*a, **k):
        raise KipinError("planted: the cells file cannot be read")

    monkeypatch.setattr(inputs, "read_unseen_groups", bad)
    assert shipped_unseen.main([]) == 1
    rec = read_record(build)
    assert rec["ok"] is False and "could not run" in rec["figure"]
    assert record.not_run_items(rec)[0]["reason"] == "planted: the cells file cannot be read"


# ---------------------------------------------------------------- the report section
def section_of(md):
    return md.split(report_unseen.HEAD, 1)[1].split("\n## ", 1)[0]


def test_report_section_with_the_record(build, tmp_path):
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 0
    part = section_of(md)
    assert "given, not judged: gate 7.1 judges the cell list alone" in part
    assert f"Cells: {', '.join(UNSEEN)}." in part
    for g in inputs.read_unseen_groups():
        assert f"- Group {g.name} ({', '.join(e.names[HD] for e in g.cells)}): {g.history}." in part
    assert "Gate 7.1's limits are judged on the cell list alone" in part and "unmet list" in part
    assert f"Made by `{shipped_unseen.COMMAND}` at commit 0123abcd" in part and RUN_ID in part
    rows = rows_of(md, report_unseen.HEAD)
    assert rows[0] == ["cells", "library", "kind", "median |error|", "figures", "limit (given, not judged)",
                       "against the limit"]
    body = {(r[0], r[1], r[2]): r[3:] for r in rows[1:]}
    assert body[(f"group {G4}", HD, "plain")] == ["23.01 %", "33", "25 %", "within"]
    assert body[(f"group {G4}", HD, "extracted")] == ["7.12 %", "33", "10 %", "within"]
    assert body[(f"group {G8}", HD, "plain")] == ["26.50 %", "63", "25 %", "past the limit"]
    assert body[("every group with the cell list's cells", HDLL, "plain")] == ["17.02 %", "144", "25 %", "within"]
    assert len(body) == 9 and "Not complete" not in part
    # the line of "What was read" that the README's measured block takes (kipin.report.readme.KEEP)
    (line,) = [ln for ln in md.splitlines() if ln.startswith("- 7.1 on kit cells outside the cell list")]
    assert f". Group {G8} ({', '.join(EIGHT)}): {HD} plain 26.50 % over 63 (PAST 25 %)" in line
    assert f": Group {G4} ({', '.join(FOUR)}): {HD} plain 23.01 % over 33;" in line and line.count("PAST") == 1
    assert ". Every group with the cell list's cells: " in line
    assert line.startswith(readme.KEEP[-1])


def test_report_section_absent_record_is_not_run(build, tmp_path):
    (build / "gates" / f"{shipped_unseen.NAME}.json").unlink()
    rc, md, _ = run_report(tmp_path)
    assert rc == 0
    assert "Not run: no record" in section_of(md)
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == (1 if report_unseen.IN_MAKE_TEST else 0)


@pytest.mark.parametrize("garble, words", [
    ("cut", "not valid JSON"),
    ("no_groups", "'groups' is not a list"),
    ("no_median", "has no median"),
    ("median_text", "has no median"),
    ("no_given", "given, not judged"),
    ("other_gate", "names gate 'shipped'"),
    ("ok_no_figure", "complete with no figure"),
    ("no_unseen_groups", "'unseen_groups' is not a list"),
    ("group_no_history", "says nothing of what was read"),
    ("group_no_cells", "names no cells"),
    ("unknown_set", "names no set of cells it is over"),
    ("negative_median", "has no median"),
    ("ok_group_without_figure", "a group of its 'unseen_groups' has no figure"),
])
def test_report_section_garbled_record(build, tmp_path, garble, words):
    p = build / "gates" / f"{shipped_unseen.NAME}.json"
    data = json.loads(p.read_text())
    if garble == "cut":
        p.write_text(p.read_text()[:100])
    else:
        if garble == "no_groups":
            del data["groups"]
        elif garble == "no_median":
            del data["groups"][2]["median"]
        elif garble == "median_text":
            data["groups"][0]["median"] = "25 %"
        elif garble == "no_given":
            del data["given"]
        elif garble == "other_gate":
            data["gate"] = "shipped"
        elif garble == "no_unseen_groups":
            del data["unseen_groups"]
        elif garble == "group_no_history":
            data["unseen_groups"][1]["history"] = " "
        elif garble == "group_no_cells":
            data["unseen_groups"][0]["cells"] = []
        elif garble == "unknown_set":
            data["groups"][4]["cells"] = "unseen"
        elif garble == "negative_median":
            data["groups"][3]["median"] = -0.2
        elif garble == "ok_group_without_figure":
            data["groups"] = [g for g in data["groups"] if g["cells"] != data["unseen_groups"][1]["name"]]
        else:
            data["groups"] = []
        p.write_text(json.dumps(data))
    rc, md, _ = run_report(tmp_path)
    part = section_of(md)
    assert rc == 0 and "**Garbled**" in part and words in part, part
    assert f"| group {G4}" not in part
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == 1


def test_report_section_of_an_incomplete_step(build, tmp_path):
    write_unseen_record(build, failures=[("sky130_fd_sc_hd plain tt_025C_1v80 nand3_1: ngspice", "planted failure")])
    rc, md, _ = run_report(tmp_path)
    part = section_of(md)
    assert rc == 0 and "**Not complete** (1 failures" in part
    assert "- sky130_fd_sc_hd plain tt_025C_1v80 nand3_1: ngspice: planted failure" in part
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == (1 if report_unseen.IN_MAKE_TEST else 0)


def test_report_section_of_another_run(build, tmp_path):
    write_unseen_record(build, run_id="run-0000")
    rc, md, _ = run_report(tmp_path)
    assert rc == 0 and "**Not of the current run**" in section_of(md)
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == (1 if report_unseen.IN_MAKE_TEST else 0)
    (build / "run.json").unlink()
    rc, md, _ = run_report(tmp_path)
    assert rc == 0 and "**Of no known run**" in section_of(md)


# ---------------------------------------------------------------- the make targets
def test_make_targets_run_the_step_where_the_report_expects_it():
    step_cmd = "$(PY) -m kipin.gates.shipped_unseen"
    full = recipe("gates-full")
    assert full.index("kipin.gates.runner") < full.index(step_cmd) < full.index("kipin.gates.check")
    test = recipe("test")
    assert (step_cmd in test) == report_unseen.IN_MAKE_TEST
    if report_unseen.IN_MAKE_TEST:
        assert f"{step_cmd} || status=1" in test
        assert test.index("kipin.gates.check") < test.index(step_cmd) < test.index("kipin report --require-all")
