"""Gate of the specification, section 10: the planted faults (kipin/gates/faults.py).

The decision is tested on planted gate records: a catch just past the tolerance on each side, a value
just inside it, a failure by a simulator error, a failure without a value, an arc that fails in the
clean record too, a missing clean record. The runner's parts are tested on scratch copies: every
patch applies and leaves code that compiles, a patch that does not apply fails the gate, the cache
keys of a copy equal the main build's for the same netlists. The real-build tests read the record
the gate step of `make test` wrote (the whole gate, once, on the build folder) and check that every
fault with a patch is caught on its named arc.
"""
from __future__ import annotations

import json
import py_compile

import pytest

from kipin import ngspice, paths
from kipin.errors import KipinError
from kipin.gates import faults as fg
from kipin.gates import record

ARC = {"library": "libA", "cell": "inv_2", "pin": "A", "edge": "rise"}


def item(copies=4, analysis="max", spice=0.100, sta=0.101, allowed=0.005, ok=None, **more):
    it = {"library": "libA", "cell": "inv_2", "pin": "A", "edge": "rise", "copies": copies, "analysis": analysis,
          "state": "-", "spice_ns": spice, "sta_ns": sta, "allowed_ns": allowed,
          "error_rel": (sta - spice) / spice, "ok": abs(sta - spice) <= allowed if ok is None else ok}
    it.update(more)
    return it


def rec(items, ok=None):
    return {"gate": "direct", "ok": all(i.get("ok") for i in items) if ok is None else ok, "figure": "x",
            "items": items}


def clean():
    """A clean record: every point of the arc and of another pin passes."""
    its = [item(n, a) for n in (1, 2, 3, 4) for a in ("min", "max")]
    its += [item(n, a, pin="B") for n in (1, 2) for a in ("min", "max")]
    return rec(its)


def faulty(copies=4, analysis="max", sta=0.120, **more):
    """The clean record with one point of the arc moved to sta (ns)."""
    its = []
    for it in clean()["items"]:
        if (it["pin"], it["copies"], it["analysis"]) == ("A", copies, analysis):
            it = item(copies, analysis, sta=sta, **more)
        its.append(it)
    return rec(its)


# ---------------------------------------------------------------- the decision
def test_caught_on_value_outside_tolerance():
    d = fg.decide("F9", ARC, clean(), faulty())
    assert d.caught, d.reason
    assert d.value["copies"] == 4 and d.value["analysis"] == "max" and d.value["ratio"] > 1


@pytest.mark.parametrize("side", (1, -1))
def test_just_past_the_tolerance_is_caught_just_inside_is_not(side):
    allowed = 0.005
    past = fg.decide("F9", ARC, clean(), faulty(sta=0.100 + side * allowed * 1.001))
    assert past.caught, past.reason
    inside = fg.decide("F9", ARC, clean(), faulty(sta=0.100 + side * allowed * 0.999, ok=False))
    assert not inside.caught and "within their tolerance" in inside.reason


DIRECT_POINT = ("library", "cell", "pin", "edge", "pin_edge", "end", "copies", "slew_ns", "analysis")


def test_a_direct_point_is_the_same_when_the_fault_moves_its_load():
    """Fault F1 changes the pin capacitance, so OpenSTA's load (a figure of the 7.3 item) moves: with
    7.3's point keys the point is still the clean record's; with the load as a key it would not be."""
    c = clean()
    for it in c["items"]:
        it["load_pF"] = 0.0123
    f = faulty(load_pF=0.0111)
    for it in f["items"]:
        it.setdefault("load_pF", 0.0123)
    assert fg.decide("F1", ARC, c, f, point_keys=DIRECT_POINT).caught
    assert not fg.decide("F1", ARC, c, f, point_keys=fg.POINT_KEYS).caught


def test_the_gates_of_the_table_name_their_point_keys():
    fs = {f.name: f for f in fg.read_faults() if f.patch}
    assert fs["F1"].point_keys == DIRECT_POINT
    assert fs["F9"].point_keys == ("library", "cell", "pin", "edge", "table", "slew_ns", "load_pF")


def test_a_measured_item_not_judged_is_never_a_catch():
    """7.3 records OpenSTA with capacitance alone as measured, not judged (judged: false): such an
    item failing in the copy and passing in the clean record is not a catch."""
    c = clean()
    c["items"].append(item(4, "capacitance", judged=False))
    f = faulty()
    f["items"] = [i for i in f["items"] if not (i["copies"] == 4 and i["analysis"] == "max")]
    f["items"] += [item(4, "max"), item(4, "capacitance", sta=0.120, judged=False)]
    f["ok"] = False
    d = fg.decide("F9", ARC, c, f)
    assert not d.caught and "within their tolerance" in d.reason
    f["items"][-1]["judged"] = True
    assert fg.decide("F9", ARC, c, f).caught


def test_simulator_error_is_not_a_catch():
    d = fg.decide("F9", ARC, clean(), faulty(), died="ngspice exited with 1: timestep too small")
    assert not d.caught and "died" in d.reason
    # a gate that could not run: failure items without values
    broken = rec([{"failure": "ngspice reported: singular matrix", "ok": False}], ok=False)
    d = fg.decide("F9", ARC, clean(), broken)
    assert not d.caught and "no item of the arc" in d.reason


def test_failure_without_a_value_is_not_a_catch():
    its = [it for it in faulty()["items"]]
    its.append({"library": "libA", "cell": "inv_2", "pin": "A", "edge": "rise", "failure": "undecided", "ok": False})
    for it in its:
        if it.get("pin") == "A" and it.get("copies") == 4 and it.get("analysis") == "max":
            it.pop("sta_ns")
    d = fg.decide("F9", ARC, clean(), rec(its, ok=False))
    assert not d.caught


def test_arc_failing_in_the_clean_record_too_is_not_a_catch():
    c = faulty(sta=0.110)            # the clean record already fails this point
    d = fg.decide("F9", ARC, c, faulty(sta=0.130))
    assert not d.caught and "clean record" in d.reason
    # another point of the arc that passes clean and fails with the fault is a catch
    f = faulty(sta=0.130)
    f["items"] = [item(2, "min", sta=0.130) if (i["pin"], i["copies"], i["analysis"]) == ("A", 2, "min") else i
                  for i in f["items"]]
    assert fg.decide("F9", ARC, c, f).caught


def test_failure_on_another_arc_is_not_a_catch():
    f = rec([item(n, a, pin="B", sta=0.2) if n == 1 else item(n, a) for n in (1, 2, 3, 4) for a in ("min", "max")])
    d = fg.decide("F9", ARC, clean(), f)
    assert not d.caught


def test_gate_passing_with_the_fault_is_not_a_catch():
    d = fg.decide("F9", ARC, clean(), clean())
    assert not d.caught and "passed" in d.reason


def test_missing_clean_record_is_not_a_catch():
    assert not fg.decide("F9", ARC, None, faulty()).caught


def test_arc_keys_must_all_match():
    d = fg.decide("F9", {**ARC, "analysis": "min"}, clean(), faulty(analysis="max"))
    assert not d.caught
    assert fg.decide("F9", {**ARC, "analysis": "max"}, clean(), faulty(analysis="max")).caught


def test_worst_point_is_reported_in_both_orders():
    """The value names the worst caught point whatever the order of the items."""
    f = faulty(copies=2, analysis="min", sta=0.110)
    f["items"] = [item(4, "max", sta=0.150) if (i["pin"], i["copies"], i["analysis"]) == ("A", 4, "max") else i
                  for i in f["items"]]
    for order in (f["items"], list(reversed(f["items"]))):
        d = fg.decide("F9", ARC, clean(), rec(order, ok=False))
        assert d.caught and d.value["copies"] == 4 and d.value["analysis"] == "max"


def test_points_of_one_arc_stay_distinct_by_table_slew_and_load():
    """Gate 7.5 compares one arc at several points: a point failing in the clean record too is not made a
    catch by another point of the same arc that passes there (absent keys read as None for 7.3 items)."""
    arc = {**ARC, "table": "rise_transition"}

    def pt(slew, sta, table="rise_transition"):
        return item(None, None, sta=sta, table=table, slew_ns=slew, load_pF=0.12)

    c = rec([pt(0.3, 0.101), pt(1.2, 0.120), pt(1.2, 0.101, table="cell_rise")], ok=False)
    f = rec([pt(0.3, 0.101), pt(1.2, 0.130), pt(1.2, 0.101, table="cell_rise")], ok=False)
    d = fg.decide("F9", arc, c, f)
    assert not d.caught and "clean record" in d.reason
    f = rec([pt(0.3, 0.130), pt(1.2, 0.130), pt(1.2, 0.101, table="cell_rise")], ok=False)
    d = fg.decide("F9", arc, c, f)
    assert d.caught and d.value["slew_ns"] == 0.3 and d.value["table"] == "rise_transition"
    assert d.value["copies"] is None and "slew_ns=0.3" in d.reason
    # POINT_KEYS: library, cell, pin, edge, pin_edge, end, copies, analysis, table, slew_ns, load_pF
    assert fg._point(item()) == ("libA", "inv_2", "A", "rise", None, None, 4, "max", None, None, None)


# ---------------------------------------------------------------- the verdict over faults
def test_verdict():
    ok = [{"fault": "F1", "patch": "p", "caught": True}, {"fault": "F3", "patch": None, "caught": False}]
    assert fg.verdict(ok)
    assert not fg.verdict(ok + [{"fault": "F2", "patch": "p", "caught": False}])
    assert not fg.verdict([{"fault": "F3", "patch": None, "caught": False}])
    assert not fg.verdict(ok + [{"fault": "F2", "patch": "p", "caught": True, "patch_failed": True}])


# ---------------------------------------------------------------- the list
def test_list_is_the_specifications(tmp_path):
    fl = fg.read_faults()
    assert [f.name for f in fl] == fg.spec_faults()
    f3 = [f for f in fl if f.name == "F3"][0]
    assert f3.patch is None and "two corners" in f3.unbuilt
    for f in fl:
        if f.patch is not None:
            assert f.arc["cell"] in ("inv_2", "buf_1", "nand2_1"), "a fault's arc lies on a support cell"
    readme = (fg.FAULTS_DIR / "README.md").read_text()
    for f in fl:
        assert f"| {f.name} |" in readme


def test_list_entries_checked(tmp_path):
    good = fg.TABLE.read_text()
    t = tmp_path / "faults.toml"
    for name in ("F1.patch", "F2.patch"):
        (tmp_path / name).write_text((fg.FAULTS_DIR / name).read_text())
    base = ('[gates.direct]\nmodule = "kipin.gates.direct"\nrecord = "direct"\n'
            '[F1]\npatch = "F1.patch"\ngate = "direct"\narc = { library = "l", cell = "inv_2", pin = "A" }\n')
    t.write_text(base)
    assert [f.name for f in fg.read_faults(t, ["F1"])] == ["F1"]
    with pytest.raises(KipinError, match="has no entry"):
        fg.read_faults(t, ["F1", "F2"])
    with pytest.raises(KipinError, match="not in the specification"):
        fg.read_faults(t, [])
    t.write_text(base + "[F2]\ngate = \"direct\"\n")
    with pytest.raises(KipinError, match="neither a patch"):
        fg.read_faults(t, ["F1", "F2"])
    t.write_text(base + '[F2]\npatch = "F2.patch"\ngate = "nogate"\narc = { library = "l", cell = "c", pin = "A" }\n')
    with pytest.raises(KipinError, match="gate 'nogate'"):
        fg.read_faults(t, ["F1", "F2"])
    t.write_text(base + '[F2]\npatch = "F2.patch"\ngate = "direct"\narc = { library = "l", cell = "c" }\n')
    with pytest.raises(KipinError, match="arc must name"):
        fg.read_faults(t, ["F1", "F2"])
    t.write_text(base + '[F2]\npatch = "missing.patch"\ngate = "direct"\narc = { library = "l", cell = "c", pin = "A" }\n')
    with pytest.raises(KipinError, match="missing"):
        fg.read_faults(t, ["F1", "F2"])
    for keys in ('["copies"]', '["library", "cell", "pin", "edge", "nokey"]', '[]'):
        t.write_text(base.replace('record = "direct"\n', f'record = "direct"\npoint = {keys}\n'))
        with pytest.raises(KipinError, match="point must name"):
            fg.read_faults(t, ["F1"])
    assert good == fg.TABLE.read_text()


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
    r = gate_record
    table = {f.name: f for f in fg.read_faults()}
    by = {it["fault"]: it for it in r["items"]}
    assert sorted(by) == sorted(table)
    missed = [f"{n}: {by[n]['reason']}" for n, f in table.items() if f.patch and not by[n]["caught"]]
    assert not missed, "\n".join(missed)
    for n, f in table.items():
        if f.patch is None:
            continue
        v = by[n]["value"]
        assert all(v[k] == x for k, x in f.arc.items()), (n, v)
        assert abs(v["sta_ns"] - v["spice_ns"]) > v["allowed_ns"]
    assert r["ok"] is True, r["figure"]


def test_faults_gate_records_f3_as_not_built(gate_record):
    r = gate_record
    f3 = [it for it in r["items"] if it["fault"] == "F3"]
    assert len(f3) == 1 and f3[0]["caught"] is False and "two corners" in f3[0]["reason"]


@pytest.mark.parametrize("side,sign,want", [("late", 1, True), ("late", -1, False), ("early", -1, True),
                                            ("early", 1, False), ("both", 1, True), ("both", -1, True)])
def test_outside_honours_the_judged_side(side, sign, want):
    """7.3 (b) judges min analysis for lateness only and max analysis for earliness only: a value
    past the tolerance on the other side is not outside; just inside on the judged side is not either."""
    item = {"spice_ns": 0.100, "allowed_ns": 0.005, "side": side}
    assert fg.outside({**item, "sta_ns": 0.100 + sign * 0.005 * 1.001}) is want
    assert fg.outside({**item, "sta_ns": 0.100 + sign * 0.005 * 0.999}) is False


@pytest.mark.parametrize("rel,want", [(0.0501, True), (-0.0501, True), (0.0499, False), (-0.0499, False)])
def test_a_range_end_is_outside_by_its_relative_error(rel, want):
    """7.3 (b): a written range end against the delay-effective capacitance, limit 5 %, each side."""
    assert fg.outside({"part": "b-range", "rel": rel, "limit_rel": 0.05}) is want
    assert fg.item_ratio({"rel": rel, "limit_rel": 0.05}) == pytest.approx(abs(rel) / 0.05)
