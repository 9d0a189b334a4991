"""Gate of the specification, section 10: the planted faults (kipin/gates/faults.py); patches on
scratch copies and the real build.

The runner's parts are tested on scratch copies: every patch says it is a deliberate test bug, applies
and leaves code that compiles, a patch that does not apply fails the gate, a copy refuses an existing
folder, a missing, stale or garbled clean record fails, the cache keys of a copy equal the main build's
for the same netlists. None of these needs a gate record. The real-build tests read the record the gate
step of `make test` wrote (the whole gate, once, on the build folder) and check that every fault with a
patch is caught on its arc, that each rule picks on the build the arc the record names, and that F3 is
recorded as not built. The tests of which items are outside (the judged side, a range end's relative
error, a range end given and not judged) stand in the same section and need no record.
"""
from __future__ import annotations

import json
import py_compile

import pytest

from kipin import ngspice, paths
from kipin.errors import KipinError
from kipin.gates import faults as fg
from kipin.gates import record

from faults_fakes import DIRECT_POINT, clean, rec


# ---------------------------------------------------------------- patches on scratch copies
@pytest.fixture(scope="module")
def patched_copies(tmp_path_factory):
    out = {}
    for f in fg.read_faults():
        if f.patch is None:
            continue
        d = tmp_path_factory.mktemp(f.name) / "repo"
        fg.copy_repo(paths.REPO, d)
        fg.apply_patch(d, f.patch, d.parent / "patch.log")
        out[f.name] = (f, d)
    return out


def test_patches_say_they_are_deliberate_test_bugs():
    for f in fg.read_faults():
        if f.patch is None:
            continue
        head = f.patch.read_text().splitlines()
        assert head[0].startswith(f"# DELIBERATE TEST BUG: fault {f.name} "), f.patch
        first_diff = next(i for i, ln in enumerate(head) if ln.startswith("--- "))
        assert all(ln.startswith("#") or not ln.strip() for ln in head[:first_diff])


def test_every_patch_applies_and_changes_only_what_it_says(patched_copies):
    for name, (f, d) in patched_copies.items():
        changed = []
        for rel in fg.tracked_files(paths.REPO):
            a, b = paths.REPO / rel, d / rel
            if a.is_file() and a.read_bytes() != b.read_bytes():
                changed.append(rel)
        diff_files = [ln[6:].split()[0] for ln in f.patch.read_text().splitlines() if ln.startswith("+++ b/")]
        assert changed == diff_files, (name, changed)
        for rel in changed:
            if rel.endswith(".py"):
                py_compile.compile(str(d / rel), doraise=True)


def test_patch_that_does_not_apply_fails(tmp_path):
    d = tmp_path / "repo"
    fg.copy_repo(paths.REPO, d)
    bad = tmp_path / "bad.patch"
    bad.write_text("# DELIBERATE TEST BUG: a patch whose context is not in the code\n\n"
                   "--- a/kipin/liberty/writer.py\n+++ b/kipin/liberty/writer.py\n@@ -1,2 +1,2 @@\n"
                   "-this line is not in the file\n+nor this one\n the context is not there either\n")
    with pytest.raises(fg.PatchFailed):
        fg.apply_patch(d, bad, tmp_path / "patch.log")
    # applied twice: --forward refuses, which fails too
    f1 = fg.read_faults()[0]
    fg.apply_patch(d, f1.patch, tmp_path / "once.log")
    with pytest.raises(fg.PatchFailed):
        fg.apply_patch(d, f1.patch, tmp_path / "twice.log")


def test_copy_refuses_an_existing_folder(tmp_path):
    (tmp_path / "repo").mkdir()
    with pytest.raises(KipinError):
        fg.copy_repo(paths.REPO, tmp_path / "repo")


def test_missing_clean_record_fails_the_gate(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    f = [x for x in fg.read_faults() if x.patch][0]
    with pytest.raises(KipinError, match="clean record"):
        fg.clean_record(f, tmp_path)
    assert fg.main([]) == 1
    r = json.loads((tmp_path / "gates" / "faults.json").read_text())
    assert r["ok"] is False and "clean record" in r["figure"]


def test_stale_or_garbled_clean_record_fails(tmp_path):
    f = [x for x in fg.read_faults() if x.patch][0]
    (tmp_path / "gates").mkdir()
    p = tmp_path / "gates" / f"{f.record}.json"
    p.write_text("{not json")
    with pytest.raises(KipinError, match="not valid JSON"):
        fg.clean_record(f, tmp_path)
    p.write_text(json.dumps(clean()))
    (tmp_path / "run.json").write_text("{}")
    import os
    st = p.stat()
    os.utime(p, (st.st_atime, st.st_mtime - 10))
    with pytest.raises(KipinError, match="older than"):
        fg.clean_record(f, tmp_path)


def test_copy_keys_equal_the_main_builds(tmp_path, monkeypatch):
    """A deck of the copy reuses the main build's run when its netlist is the same, not when it changed."""
    main_b, copy_b = tmp_path / "main" / "build", tmp_path / "main" / "build" / "faults" / "F9" / "repo" / "build"
    for b in (main_b, copy_b):
        (b / "netlists").mkdir(parents=True)
        (b / "netlists" / "x.spice").write_text(".subckt x a b\nR1 a b 1k\n.ends x\n")
    deck = '* t\n.include "{}/netlists/x.spice"\n.end\n'
    main_key = ngspice.cache_key(deck.format(main_b))
    assert ngspice.cache_key(deck.format(copy_b)) == main_key
    (copy_b / "netlists" / "x.spice").write_text(".subckt x a b\nR1 a b 2k\n.ends x\n")
    assert ngspice.cache_key(deck.format(copy_b)) != main_key


# ---------------------------------------------------------------- the real build
@pytest.fixture(scope="module")
def gate_record():
    """The record of the faults gate, run once by the gate step of `make test` (python -m
    kipin.gates.runner runs kipin.gates.direct before it, so its clean 7.3 record is of the same run)."""
    st = record.status("faults")
    assert st.state in ("ok", "failing"), (f"the faults record is {st.state}: {st.reason} "
                                           "(run `make gates` after the main job)")
    return st.record


def test_faults_gate_catches_every_patched_fault(gate_record):
    """Every fault with a patch whose arc's cell is in the main build's written library is caught on
    its arc by a value outside the tolerance. A fault whose arc's cell the main job left out
    (kipin.results.left_out; kipin.gates.faults.cell_left_out) is recorded left_out, not caught, with
    that reason, and stands on the unmet list with it; an item is left_out only where its cell is.
    A fault whose rule found no arc stands on the unmet list and fails this test, as it fails the gate.
    A fault run on every arc its rule gave whose patch moved no judged value past the tolerance
    (no_property) stands on the unmet list with that figure. The record's verdict is
    kipin.gates.faults.verdict of its items, and passes."""
    from full_library import short_cells
    from kipin import results, unmet
    from kipin.gates import common, written

    r = gate_record
    table = {f.name: f for f in fg.read_faults()}
    by = {it["fault"]: it for it in r["items"]}
    assert sorted(by) == sorted(table)
    gone = results.left_out()
    for n, it in by.items():
        assert bool(it.get("left_out")) == bool(it.get("arc") and fg.cell_left_out(it["arc"], gone)), (n, it)
    # a fault whose rule found no written arc with its property (fault_rules.NoArc) is not run, recorded
    # no_arc with the rule's figure, stands on the unmet list and fails the gate (checked at the end)
    no_arc = {n for n, it in by.items() if it.get("no_arc")}
    for n in no_arc:
        assert table[n].rule and by[n]["caught"] is False and by[n]["arc"] is None, (n, by[n])
        assert "picked no arc" in by[n]["reason"], (n, by[n])
        try:
            fg.choose_on_build(table[n].rule)
        except KipinError as exc:
            assert type(exc).__name__ == "NoArc" and str(exc) in by[n]["reason"], (n, str(exc))
        else:
            raise AssertionError(f"{n}: the rule picks an arc on the build, the record says it found none")
    # a fault run on every arc its rule gave, not caught, whose patch moved no judged value past the
    # tolerance (item no_property, kipin.gates.faults.item_of): no arc has its property; on the unmet list
    no_prop = {n for n, it in by.items() if it.get("no_property")}
    for n in no_prop:
        g = by[n].get("greatest_own_move") or {}
        assert table[n].rule and by[n]["caught"] is False and 0 <= g.get("ratio", 2) <= 1, (n, by[n])
        assert all(not a["caught"] for a in by[n].get("arcs") or []), (n, by[n])
        assert by[n]["reason"].startswith("no arc with the fault's property, measured by running its patch"), by[n]
    on_written = {n: f for n, f in table.items() if f.patch and not by[n].get("left_out") and n not in no_arc
                  and n not in no_prop}
    assert on_written, "no fault with a patch has its arc on a written cell"
    missed = [f"{n}: {by[n]['reason']}" for n in on_written if not by[n]["caught"]]
    assert not missed, "\n".join(missed)
    corner = common.corner_of(None).name
    for n, f in on_written.items():
        v, arc = by[n]["value"], by[n]["arc"]
        assert arc and (f.rule or arc == f.arc), (n, arc)
        # a fault judged on several arcs is caught on one of them, and the record keeps each one's decision
        if by[n].get("arcs"):
            assert arc in [a["arc"] for a in by[n]["arcs"] if a["caught"]], (n, arc)
        assert arc["cell"] in short_cells(written.written_liberty(arc["library"], corner)), (n, arc)
        assert all(v[k] == x for k, x in arc.items() if k in v), (n, v)
        assert fg.outside(v) is True and v["ratio"] > 1, (n, v)
        # caught by its own effect: the fault alone moves the judged value past the tolerance
        assert v.get("own_shift_ratio", 0) > 1, (n, v)
    rows = unmet.rows()
    for n in no_arc | no_prop:
        assert any(row["part"] in (f"fault {n}", f"fault {n} (Kipin's own)") and row["reason"] == by[n]["reason"]
                   for row in rows), (n, [row for row in rows if n in row["part"]])
    for n, f in table.items():
        it = by[n]
        if not (f.patch and it.get("left_out")):
            continue
        assert it["caught"] is False and "left out of the main build's library" in it["reason"], (n, it)
        assert any(row["part"] in (f"fault {n}", f"fault {n} (Kipin's own)") and row["reason"] == it["reason"]
                   for row in rows), (n, [row for row in rows if n in row["part"]])
    assert not no_arc, [by[n]["reason"] for n in no_arc]
    assert r["ok"] is fg.verdict(r["items"]) is True, r["figure"]


def test_the_record_names_the_arcs_the_rules_pick_on_the_build(gate_record):
    """Each fault whose arc a rule picks records the arc and the rule's figure; the rule run again on
    the build picks the same arc."""
    by = {it["fault"]: it for it in gate_record["items"]}
    for f in fg.read_faults():
        if not f.rule:
            continue
        it = by[f.name]
        if it.get("no_arc"):
            # the rule found no arc on the build: it says so again, with the same finding
            with pytest.raises(KipinError) as exc:
                fg.choose_on_build(f.rule)
            assert type(exc.value).__name__ == "NoArc" and str(exc.value) in it["reason"], (f.name, it["reason"])
            continue
        assert it["rule"] and it["rule"]["rule"] == f.rule and isinstance(it["rule"]["figure"], float), it
        assert it["rule"]["why"], it
        # the arc recorded is one the rule gives (F1: the one of the catch among all it gives)
        assert it["arc"] in fg.choose_on_build(f.rule).judged(), (f.name, it["arc"])


def test_faults_gate_records_f3_as_not_built(gate_record):
    r = gate_record
    f3 = [it for it in r["items"] if it["fault"] == "F3"]
    assert len(f3) == 1 and f3[0]["caught"] is False and "two corners" in f3[0]["reason"]


@pytest.mark.parametrize("side,sign,want", [("late", 1, True), ("late", -1, False), ("early", -1, True),
                                            ("early", 1, False), ("both", 1, True), ("both", -1, True)])
def test_outside_honours_the_judged_side(side, sign, want):
    """An item of one judged side ("late" or "early", as 7.3 (b) wrote them before issue 19; every item
    of 7.3 and 7.4 is now "both") is outside only on that side: a value past the tolerance on the other
    side is not outside; just inside on the judged side is not either. "both" is outside either way."""
    item = {"spice_ns": 0.100, "allowed_ns": 0.005, "side": side}
    assert fg.outside({**item, "sta_ns": 0.100 + sign * 0.005 * 1.001}) is want
    assert fg.outside({**item, "sta_ns": 0.100 + sign * 0.005 * 0.999}) is False


@pytest.mark.parametrize("rel,want", [(0.0501, True), (-0.0501, True), (0.0499, False), (-0.0499, False)])
def test_a_range_end_is_outside_by_its_relative_error(rel, want):
    """A written range end against the delay-effective capacitance ("b-range", the figure 7.3 (b) has the
    report give), its value past 5 % or not, each side; whether it can be a catch is not decided by
    its value (test_a_range_end_given_not_judged_is_never_a_catch)."""
    assert fg.outside({"part": "b-range", "rel": rel, "limit_rel": 0.05}) is want
    assert fg.item_ratio({"rel": rel, "limit_rel": 0.05}) == pytest.approx(abs(rel) / 0.05)


def range_end_item(rel, judged=False, end="max"):
    """A "b-range" item as kipin/gates/direct.py range_item writes it: given, not judged."""
    return {"part": "b-range", "library": "libA", "cell": "inv_2", "pin": "A", "pin_edge": "fall", "end": end,
            "written_pF": 0.004 * (1 + rel), "ceff_pF": 0.004, "rel": rel, "limit_rel": 0.05, "points": 18,
            "judged": judged, "ok": abs(rel) <= 0.05}


@pytest.mark.parametrize("rel", [0.0501, -0.0501, 0.9, -0.9])
def test_a_range_end_given_not_judged_is_never_a_catch(rel):
    """7.3 gives each written range end against the delay-effective capacitance, not judged ("judged":
    false; (b) judges the range in delay terms): such an item within 5 % in the clean record and past
    it in the copy, on an arc that names no edge (so that the item is of the arc), with every judged
    item within its bound, is not a catch; the same item judged would be. A clean record whose only
    items of the arc are range ends has no judged item of the arc."""
    arc = {"library": "libA", "cell": "inv_2", "pin": "A"}
    c = clean()
    c["items"].append(range_end_item(0.01))
    f = clean()
    f["items"].append(range_end_item(rel))
    f["ok"] = False
    assert fg.outside(f["items"][-1]) is True and f["items"][-1]["ok"] is False
    d = fg.decide("F1", arc, c, f, point_keys=DIRECT_POINT)
    assert not d.caught and "within their tolerance" in d.reason, d.reason
    f["items"][-1]["judged"] = True
    judged = fg.decide("F1", arc, c, f, point_keys=DIRECT_POINT)
    # judged, it is a catch where the fault alone moves it past the tolerance (from +1 % in the clean record)
    assert judged.caught is (abs(rel - 0.01) > 0.05), judged.reason
    assert "no judged item" in fg.runs_on(arc, rec([range_end_item(0.01), range_end_item(-0.01, end="min")]), [])
