"""Gate of the specification, section 10: the planted faults (kipin/gates/faults.py); the list and
what a fault's copy runs.

The list: the specification's faults then Kipin's own, arcs named or picked by a rule
(kipin/gates/fault_rules.py, tested in tests/test_fault_rules.py), a rule that picks no arc, the options
that restrict a gate in a copy, the entries of the list checked. The items of a cell the copy's main job
left out. What a copy runs (the product's `python -m kipin run`, then the gate) is tested with the runs
made up. A fault judged on several arcs (F1: caught where one arc is, the greatest own move recorded in
either order). Kipin's own fault F6T on a made-up record of gate 7.5 with three-state items. None of
these needs a gate record.
"""
from __future__ import annotations

import dataclasses
import json

import pytest

from kipin import paths
from kipin.errors import KipinError
from kipin.gates import faults as fg

from faults_fakes import ARC, DIRECT_POINT, clean, faulty, item, rec


# ---------------------------------------------------------------- the list
def test_list_is_the_specifications_then_kipins_own(tmp_path):
    fl = fg.read_faults()
    own = fg.inputs.load_toml(fg.TABLE)[fg.EXTRA_KEY]
    assert own == ["F6T"]
    assert [f.name for f in fl] == fg.spec_faults() + own
    assert [f.name for f in fl if f.extra] == own
    f3 = [f for f in fl if f.name == "F3"][0]
    assert f3.patch is None and "two corners" in f3.unbuilt
    by = {f.name: f for f in fl}
    # the specification names the arcs of F1, F5 and F8 by a property: a rule picks them on the build
    assert {n: by[n].rule for n in ("F1", "F5", "F8")} == {"F1": "miller_part", "F5": "driver_rise_fall",
                                                           "F8": "pin_rise_fall"}
    assert all(by[n].arc == {} for n in ("F1", "F5", "F8"))
    assert by["F6T"].gate == "nldm" and by["F6T"].arc == {"library": "sky130_fd_sc_hdll", "cell": "einvp_1", "pin": "TE"}
    readme = (fg.FAULTS_DIR / "README.md").read_text()
    for f in fl:
        assert f"| {f.name} |" in readme
        if f.rule:
            assert f"`{f.rule}`" in readme


def test_kipins_own_faults_and_rules_are_checked(tmp_path):
    t = tmp_path / "faults.toml"
    for name in ("F1.patch", "F6T.patch"):
        (tmp_path / name).write_text((fg.FAULTS_DIR / name).read_text())
    gates = ('[gates.direct]\nmodule = "kipin.gates.direct"\nrecord = "direct"\nrestrict = ["library", "cell"]\n'
             '[gates.nldm]\nmodule = "kipin.gates.nldm"\nrecord = "nldm"\nrestrict = ["library"]\n')
    f1 = '[F1]\npatch = "F1.patch"\ngate = "direct"\nrule = "miller_part"\n'
    f6t = ('[F6T]\npatch = "F6T.patch"\ngate = "nldm"\narc = { library = "l", cell = "einvp_1", pin = "TE", '
           'edge = "rise", timing_type = "three_state_enable" }\n')
    t.write_text('kipin_faults = ["F6T"]\n' + gates + f1 + f6t)
    fl = fg.read_faults(t, ["F1"])
    assert [(f.name, f.extra, f.rule, f.restrict) for f in fl] == [
        ("F1", False, "miller_part", ("library", "cell")), ("F6T", True, "", ("library",))]
    with pytest.raises(KipinError, match="in the specification's list"):
        fg.read_faults(t, ["F1", "F6T"])
    with pytest.raises(KipinError, match="has no entry"):
        t.write_text('kipin_faults = ["F6T", "F6U"]\n' + gates + f1 + f6t)
        fg.read_faults(t, ["F1"])
    t.write_text(gates + f1 + f6t)
    with pytest.raises(KipinError, match="neither in the specification's list nor in kipin_faults"):
        fg.read_faults(t, ["F1"])
    t.write_text(gates + f1.replace("miller_part", "nosuch"))
    with pytest.raises(KipinError, match="no rule 'nosuch'"):
        fg.read_faults(t, ["F1"])
    t.write_text(gates + f1 + 'arc = { library = "l", cell = "c", pin = "A" }\n')
    with pytest.raises(KipinError, match="names none of its own"):
        fg.read_faults(t, ["F1"])
    t.write_text(gates.replace('["library", "cell"]', '["library", "slew_ns"]') + f1)
    with pytest.raises(KipinError, match="restrict may name"):
        fg.read_faults(t, ["F1"])


def test_rules_pick_arcs_once_and_a_rule_that_picks_none_is_recorded():
    from kipin.gates.fault_rules import Choice

    fs = [fg.Fault("F1", fg.TABLE, "direct", "m", "direct", rule="miller_part"),
          fg.Fault("F2", fg.TABLE, "direct", "m", "direct", arc=dict(ARC)),
          fg.Fault("F8", fg.TABLE, "direct", "m", "direct", rule="pin_rise_fall"),
          fg.Fault("F8b", fg.TABLE, "direct", "m", "direct", rule="pin_rise_fall")]
    asked = []

    def choose(rule):
        asked.append(rule)
        if rule == "pin_rise_fall":
            raise KipinError("no pin where they differ by more than the tolerance")
        return Choice(rule, dict(ARC), 0.12, "the largest")

    out, failed, no_arc = fg.pick_arcs(fs, choose)
    assert asked == ["miller_part", "pin_rise_fall"]
    assert out[0].arc == ARC and out[0].choice == {"rule": "miller_part", "figure": 0.12, "why": "the largest"}
    assert out[1] is fs[1]
    assert set(failed) == {"F8", "F8b"} and "no pin where they differ" in failed["F8"]
    # a rule that could not decide (a plain error) is not a "no arc" finding
    assert no_arc == set()


def test_a_rule_that_finds_no_arc_on_the_written_library_is_told_apart():
    """fault_rules.NoArc (no written arc with the fault's property where the fault alone would be caught)
    is recorded by name; any other error of a rule is not."""
    from kipin.gates.fault_rules import Choice, NoArc

    fs = [fg.Fault("F1", fg.TABLE, "direct", "m", "direct", rule="miller_part"),
          fg.Fault("F8", fg.TABLE, "direct", "m", "direct", rule="pin_rise_fall")]

    def choose(rule):
        if rule == "miller_part":
            raise NoArc("no written pin where dropping the Miller part alone moves 7.3's delay past the bound")
        raise KipinError("the driver inv_2 is not in the written library")

    out, failed, no_arc = fg.pick_arcs(fs, choose)
    assert no_arc == {"F1"} and set(failed) == {"F1", "F8"}
    assert isinstance(NoArc("x"), KipinError) and Choice


def _item(name, **more):
    return {"fault": name, "patch": f"tests/faults/{name}.patch", "caught": False, **more}


@pytest.mark.parametrize("order", [1, -1])
def test_verdict_fails_on_a_fault_not_run_whatever_the_reason(order):
    """A fault of the specification's list that is not run is not a pass: its rule found no arc (no_arc),
    could not decide, or its cell is left out; each alone among caught faults fails the gate. Kipin's
    own fault whose cell is left out (F6T) stands on the unmet list and is not counted."""
    caught = _item("F2", caught=True)
    no_arc = _item("F1", no_arc=True, reason="not run: rule miller_part picked no arc: ...")
    left = _item("F6T", left_out=True, extra=True)
    undecided = _item("F8", reason="not run: rule pin_rise_fall picked no arc: the driver is missing")
    spec_left = _item("F4", left_out=True, extra=False, reason="not run: ... is left out of the main build's library")
    assert fg.verdict([caught, left][::order]) is True
    for bad in (no_arc, undecided, spec_left):
        assert fg.verdict([caught, bad, left][::order]) is False, bad
    # no fault caught at all is never a pass, however many stand on the unmet list
    assert fg.verdict([left][::order]) is False
    assert fg.verdict([_item("F2", caught=False), left][::order]) is False


def test_gate_args_restrict_the_gate_to_the_arc():
    f = fg.Fault("F1", fg.TABLE, "direct", "m", "direct", arc=dict(ARC), restrict=("library", "cell"))
    assert fg.gate_args(f) == ["--library", "libA", "--cell", "inv_2"]
    assert fg.gate_args(dataclasses.replace(f, restrict=())) == []
    with pytest.raises(KipinError, match="names no cell"):
        fg.gate_args(dataclasses.replace(f, arc={"library": "libA"}))


def test_a_fault_runs_only_on_an_arc_the_gate_runs_on():
    assert fg.runs_on(ARC, clean(), []) is None
    gone = [{"library": "libA", "cell": "inv_2", "error": "+9.0 ps (+9.0%), 1.80 of the limit"}]
    assert "left out" in fg.runs_on(ARC, clean(), gone)
    assert "no judged item" in fg.runs_on({**ARC, "cell": "xor2_1"}, clean(), [])
    # every item of the arc fails in the clean record, or carries no value, or is not judged
    assert "no judged item" in fg.runs_on(ARC, rec([item(n, a, sta=0.2) for n in (1, 2) for a in ("min", "max")]), [])
    bare = [{k: v for k, v in item(n, a).items() if k != "sta_ns"} for n in (1, 2) for a in ("min", "max")]
    assert "no judged item" in fg.runs_on(ARC, rec(bare), [])
    assert "no judged item" in fg.runs_on(ARC, rec([item(1, "max", judged=False)]), [])


# ---------------------------------------------------------------- a cell the copy's main job left out
def test_the_items_of_a_left_out_cell_are_the_copys_record_of_its_arc():
    """The copy's leave-out step left out the arc's cell with the items of its misses: a miss of the
    arc by a value, at a point that passes clean, is a catch; a row without such an item is not."""
    miss = item(4, "max", sta=0.120, part="b", judged=True)
    rows = [{"library": "libA", "corner": "c", "cell": "inv_2", "gate": "7.3", "error": "x", "where": "y",
             "items": [miss]},
            {"library": "libA", "corner": "c", "cell": "nand2_1", "gate": "7.3", "items": []}]
    lo = fg.left_out_record(rows, ARC)
    assert lo["ok"] is False and lo["items"] == [miss]
    d = fg.decide("F1", ARC, clean(), lo)
    assert d.caught and d.value["copies"] == 4, d.reason
    assert fg.left_out_record(rows, {**ARC, "cell": "inv_8"}) is None
    bare = fg.left_out_record([{**rows[0], "items": []}], ARC)
    d = fg.decide("F1", ARC, clean(), bare)
    assert not d.caught and "no item of the arc" in d.reason
    # a left-out row of the arc's cell whose misses lie on another pin only is not a catch
    other = fg.left_out_record([{**rows[0], "items": [{**miss, "pin": "B"}]}], ARC)
    assert not fg.decide("F1", ARC, clean(), other).caught


def test_a_cell_left_out_by_7_4_or_7_2_is_judged_on_the_copys_7_3_leave_out_items():
    """The copy's main job left the arc's cell out by 7.4 (a path row, with path items of its own): the
    arc's record is the cell's items in the copy's 7.3 leave-out record; a path item is never one;
    without that record, a 7.4 or 7.2 row gives no 7.3 item, which is no catch."""
    miss = item(4, "max", sta=0.120, part="b", judged=True)
    ok = item(2, "max", part="b", judged=True)
    path_item = {"library": "libA", "path": "mux_m2/f3/0.02ns", "edge": "fall", "analysis": "min", "ok": False}
    rows = [{"library": "libA", "corner": "c", "cell": "inv_2", "gate": "7.4", "error": "min -23%", "where": "path",
             "items": [path_item]}]
    step = [miss, ok, {**miss, "cell": "nand2_1"}]
    for order in (1, -1):
        lo = fg.left_out_record(rows, ARC, step[::order])
        assert sorted(map(str, lo["items"])) == sorted(map(str, [miss, ok]))
        assert fg.decide("F1", ARC, clean(), lo).caught
    lo = fg.left_out_record(rows, ARC, [])
    assert lo["items"] == [] and not fg.decide("F1", ARC, clean(), lo).caught
    ac_row = [{**rows[0], "gate": "7.2", "items": []}]
    assert fg.left_out_record(ac_row, ARC, step)["items"] == [miss, ok]


# ---------------------------------------------------------------- what a fault's copy runs
def fake_copy(monkeypatch, tmp_path, main_job_left_out=None, gate_record=None):
    """run_fault with the copy, the patch and the runs made up: returns the commands run, in order."""
    import subprocess
    import sys

    runs = []
    monkeypatch.setattr(fg, "copy_repo", lambda repo, dest: dest.mkdir(parents=True) or 1)
    monkeypatch.setattr(fg, "apply_patch", lambda copy, patch, log: None)

    def fake_run(cmd, cwd, env, log):
        runs.append((cmd, cwd, env))
        build = cwd / "build"
        if cmd[1:] == list(fg.MAIN_JOB):
            build.mkdir(parents=True, exist_ok=True)
            if main_job_left_out is not None:
                (build / "left_out.json").write_text(json.dumps(main_job_left_out))
        else:
            (build / "gates").mkdir(parents=True, exist_ok=True)
            (build / "gates" / "direct.json").write_text(json.dumps(gate_record))
        return subprocess.CompletedProcess(cmd, 0, "", "")

    monkeypatch.setattr(fg, "_run", fake_run)
    return runs, sys.executable


def test_a_copy_runs_the_products_main_job_then_the_gate(tmp_path, monkeypatch):
    """The copy runs `python -m kipin run`, the command of `make run`, with no option: its leave-out
    step included. Its environment is the caller's (KIPIN_SAMPLE passed through) with the copy's build
    folder and the main build's cache; then the fault's gate, restricted to the arc, in the copy."""
    monkeypatch.setenv("KIPIN_SAMPLE", "config/ci_sample.toml")
    monkeypatch.setenv("KIPIN_CACHE", str(tmp_path / "main" / "cache"))
    runs, exe = fake_copy(monkeypatch, tmp_path, gate_record=faulty())
    f = fg.Fault("F2", fg.TABLE, "direct", "kipin.gates.direct", "direct", arc=dict(ARC), restrict=("library", "cell"))
    o = fg.run_fault(f, tmp_path / "main", clean())
    copy = tmp_path / "main" / "faults" / "F2" / "repo"
    assert [r[0] for r in runs] == [[exe, "-m", "kipin", "run"],
                                    [exe, "-m", "kipin.gates.direct", "--library", "libA", "--cell", "inv_2"]]
    assert all(cwd == copy for _, cwd, _ in runs)
    env = runs[0][2]
    assert env["KIPIN_BUILD"] == str(copy / "build") and env["KIPIN_SAMPLE"] == "config/ci_sample.toml"
    assert env["KIPIN_CACHE"] == str((tmp_path / "main" / "cache").resolve())
    assert o.decision.caught, o.decision.reason
    # the product's command, as `make run` runs it ($(PY) -m kipin run)
    lines = (paths.REPO / "Makefile").read_text().splitlines()
    assert lines[lines.index("run: venv") + 1].split() == ["$(PY)", *fg.MAIN_JOB]


def test_a_copy_whose_leave_out_step_left_out_the_arcs_cell_is_judged_by_its_items(tmp_path, monkeypatch):
    """The copy's own leave-out step left out the arc's cell: the 7.3 items of its misses are the
    copy's record of the arc, decided as any record (the gate is not run again)."""
    miss = item(4, "max", sta=0.120, part="b", judged=True)
    rows = [{"library": "libA", "corner": "c", "cell": "inv_2", "gate": "7.3", "error": "x", "where": "y",
             "items": [miss]}]
    runs, exe = fake_copy(monkeypatch, tmp_path, main_job_left_out=rows)
    f = fg.Fault("F1", fg.TABLE, "direct", "kipin.gates.direct", "direct", arc=dict(ARC), restrict=("library", "cell"))
    o = fg.run_fault(f, tmp_path / "main", clean())
    assert [r[0] for r in runs] == [[exe, "-m", "kipin", "run"]]
    assert o.decision.caught and o.decision.value["own_shift_ratio"] == pytest.approx(0.019 / 0.005)


# ---------------------------------------------------------------- a fault judged on several arcs (F1)
ARC_B = {"library": "libA", "cell": "nand2_1", "pin": "A", "edge": "fall"}


def two_arc_clean():
    """The clean record of two arcs, each point passing (x4 max of nand2_1 erring +0.5 of its tolerance)."""
    its = [item(n, a) for n in (2, 4) for a in ("min", "max")]
    its += [item(n, a, cell="nand2_1", edge="fall", sta=0.100 + (0.0025 if (n, a) == (4, "max") else 0.0))
            for n in (2, 4) for a in ("min", "max")]
    return rec(its)


def two_arc_faulty(move_a, move_b):
    """The clean record with x4 max of inv_2 moved by move_a and of nand2_1 by move_b (of the tolerance)."""
    its = []
    for it in two_arc_clean()["items"]:
        if (it["copies"], it["analysis"]) == (4, "max"):
            m = move_a if it["cell"] == "inv_2" else move_b
            it = dict(it, sta_ns=it["sta_ns"] + m * 0.005)
            it["ok"] = abs(it["sta_ns"] - it["spice_ns"]) <= it["allowed_ns"]
        its.append(it)
    return rec(its)


@pytest.mark.parametrize("order", [1, -1])
def test_a_fault_on_several_arcs_is_caught_where_one_arc_is(order):
    """Two arcs with the fault's property: the first (inv_2) not moved past its tolerance, the second
    (nand2_1) moved 1.1 of it: caught on nand2_1, in either order of the arcs; the record keeps each
    arc's decision."""
    f = two_arc_faulty(0.5, 1.1)
    judged = [(ARC, f, None), (ARC_B, f, None)][::order]
    d, arc, per = fg.decide_arcs("F1", judged, two_arc_clean(), DIRECT_POINT)
    assert d.caught and arc == ARC_B and d.value["cell"] == "nand2_1", d.reason
    assert d.value["own_shift_ratio"] == pytest.approx(1.1) and "1 of 2 arcs judged caught" in d.reason
    assert {p["arc"]["cell"]: p["caught"] for p in per} == {"inv_2": False, "nand2_1": True}
    # neither moved past the tolerance: not caught, each arc's reason named
    f = two_arc_faulty(0.9, 0.9)
    d, arc, per = fg.decide_arcs("F1", [(ARC, f, None), (ARC_B, f, None)][::order], two_arc_clean(), DIRECT_POINT)
    assert not d.caught and "none of the 2 arcs judged is caught" in d.reason and not any(p["caught"] for p in per)
    assert "libA inv_2/A input rise" in d.reason and "libA nand2_1/A input fall" in d.reason


@pytest.mark.parametrize("order", [1, -1])
def test_the_catch_of_the_greatest_own_move_is_recorded_in_both_orders(order):
    """Both arcs caught, inv_2 by 1.3 of its tolerance and nand2_1 by 2.0 (and back): the greater own
    move is the catch recorded, whatever the order of the arcs."""
    for (ma, mb), want in (((1.3, 2.0), ARC_B), ((2.0, 1.3), ARC)):
        f = two_arc_faulty(ma, mb)
        d, arc, _ = fg.decide_arcs("F1", [(ARC, f, None), (ARC_B, f, None)][::order], two_arc_clean(), DIRECT_POINT)
        assert d.caught and arc == want and d.value["own_shift_ratio"] == pytest.approx(2.0), d.reason
        assert "2 of 2 arcs judged caught" in d.reason


def test_an_arc_judged_by_a_run_that_died_is_not_a_catch_but_another_arcs_value_is():
    """The copy's leave-out step left out inv_2 (its items are its record, the main job exited 0) and the
    gate run for nand2_1 crashed: inv_2's value is a catch; nand2_1 is not, with the crash as its reason."""
    lo = rec([item(4, "max", sta=0.101 + 1.2 * 0.005, ok=False)], ok=False)
    d, arc, per = fg.decide_arcs("F1", [(ARC, lo, None), (ARC_B, None, "the gate crashed")], two_arc_clean(),
                                 DIRECT_POINT)
    assert d.caught and arc == ARC
    assert [p["caught"] for p in per] == [True, False] and "died" in per[1]["reason"]
    d, arc, _ = fg.decide_arcs("F1", [(ARC_B, None, "the gate crashed")], two_arc_clean(), DIRECT_POINT)
    assert not d.caught and arc == ARC_B and "died" in d.reason


def test_a_copy_of_a_fault_on_several_arcs_runs_the_gate_once_on_the_arcs_not_left_out(tmp_path, monkeypatch):
    """F1 on two arcs: the copy's leave-out step left out inv_2 (judged by the items of its misses); the
    gate runs once, restricted to nand2_1, the other arc. The catch is inv_2's (its own move 1.2)."""
    rows = [{"library": "libA", "corner": "c", "cell": "inv_2", "gate": "7.3", "error": "x", "where": "y",
             "items": [item(4, "max", sta=0.101 + 1.2 * 0.005, ok=False, part="b", judged=True)]}]
    runs, exe = fake_copy(monkeypatch, tmp_path, main_job_left_out=rows, gate_record=two_arc_faulty(0.0, 0.5))
    f = fg.Fault("F1", fg.TABLE, "direct", "kipin.gates.direct", "direct", arc=dict(ARC), restrict=("library", "cell"),
                 arcs=(dict(ARC), dict(ARC_B)), point_keys=DIRECT_POINT)
    o = fg.run_fault(f, tmp_path / "main", two_arc_clean())
    assert [r[0] for r in runs] == [[exe, "-m", "kipin", "run"],
                                    [exe, "-m", "kipin.gates.direct", "--library", "libA", "--cell", "nand2_1"]]
    assert o.decision.caught and o.arc == ARC and o.decision.value["own_shift_ratio"] == pytest.approx(1.2)
    it = fg.item_of(o)
    assert it["arc"] == ARC and [a["arc"] for a in it["arcs"]] == [ARC, ARC_B]
    assert fg.gate_args(f) == ["--library", "libA", "--cell", "inv_2", "--cell", "nand2_1"]


def test_f1_runs_on_every_arc_its_rule_gives_and_is_caught_on_one_that_is_not_the_first(tmp_path, monkeypatch):
    """The rule gives three arcs; the clean record has no passing item of the third (the gate does not run
    on it: recorded, not judged). The fault runs once on the other two and is caught on the second;
    the gate passes with F2 caught too. Where the rule finds no arc (NoArc), F1 is not run and the gate
    fails."""
    from kipin.gates.fault_rules import Choice, NoArc

    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    arc_c = {"library": "libA", "cell": "xor2_1", "pin": "A", "edge": "rise"}
    fs = [fg.Fault("F1", fg.TABLE, "direct", "m", "direct", rule="miller_part", point_keys=DIRECT_POINT),
          fg.Fault("F2", fg.TABLE, "direct", "m", "direct", arc=dict(ARC), point_keys=DIRECT_POINT)]
    monkeypatch.setattr(fg, "read_faults", lambda: fs)
    monkeypatch.setattr(fg, "clean_record", lambda f, b: two_arc_clean())
    monkeypatch.setattr(fg, "choose_on_build", lambda rule: Choice(rule, dict(ARC), 0.06, "why", {},
                                                                   (dict(ARC), dict(ARC_B), arc_c)))
    ran = []

    def run_fault(f, main_build, c):
        ran.append((f.name, f.judged()))
        judged = [(a, two_arc_faulty(1.5 if f.name == "F2" else 0.2, 1.4), None) for a in f.judged()]
        d, arc, per = fg.decide_arcs(f.name, judged, c, f.point_keys)
        return fg.Outcome(f, d, 1.0, tmp_path, arc, per if len(judged) > 1 else [])

    monkeypatch.setattr(fg, "run_fault", run_fault)
    ok, items = fg.run()
    by = {it["fault"]: it for it in items}
    assert ran == [("F1", [ARC, ARC_B]), ("F2", [ARC])]
    assert by["F1"]["caught"] is True and by["F1"]["arc"] == ARC_B and by["F1"]["value"]["cell"] == "nand2_1"
    assert [a["arc"] for a in by["F1"]["arcs_not_judged"]] == [arc_c]
    assert ok is True

    def no_arc(rule):
        raise NoArc("no written pin edge has a state whose Miller part exceeds 5% of its total")

    monkeypatch.setattr(fg, "choose_on_build", no_arc)
    ran.clear()
    ok, items = fg.run()
    by = {it["fault"]: it for it in items}
    assert ran == [("F2", [ARC])] and by["F1"]["no_arc"] is True and by["F1"]["caught"] is False
    assert by["F1"]["reason"].startswith("not run: rule miller_part picked no arc: no written pin edge")
    assert ok is False


# ---------------------------------------------------------------- F6T on a made-up 7.5 record
F6T_ARC = {"library": "libA", "cell": "einvp_1", "pin": "TE"}
NLDM_POINT = ("library", "cell", "pin", "edge", "table", "slew_ns", "load_pF")


def nldm_item(table, slew, load, sta, spice=0.080, edge="rise", ttype="three_state_enable", **more):
    """An item of gate 7.5 as kipin/gates/nldm.py record_items writes one, with the arc's timing type."""
    it = {"library": "libA", "cell": "einvp_1", "pin": "TE", "output": "Z", "edge": edge, "timing_type": ttype,
          "state": "A=0,Z=1", "analysis": None, "copies": None, "table": table, "slew_ns": slew, "load_pF": load,
          "spice_ns": spice, "sta_ns": sta, "allowed_ns": max(0.05 * spice, 0.002),
          "error_rel": (sta - spice) / spice}
    it["ok"] = abs(sta - spice) <= it["allowed_ns"]
    it.update(more)
    return it


def nldm_clean():
    """The enable arc (TE rising, 2-D tables) and the disable arc (TE falling, by input transition alone)."""
    its = [nldm_item(t, s, c, 0.081) for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
           for s, c in ((0.1, 0.004), (1.2, 0.12))]
    its += [nldm_item(t, s, None, 0.050, spice=0.050, edge="fall", ttype="three_state_disable", state="A=1")
            for t in ("cell_rise", "cell_fall") for s in (0.1, 1.2)]
    return rec(its)


def moved(pick, **change):
    """The clean record with the items that pick() selects changed; the gate fails."""
    r = nldm_clean()
    r["items"] = [dict(i, **change) if pick(i) else i for i in r["items"]]
    for i in r["items"]:
        if pick(i) and "sta_ns" in i:
            i["ok"] = abs(i["sta_ns"] - i["spice_ns"]) <= i["allowed_ns"]
    r["ok"] = False
    return r


def test_f6t_is_caught_by_a_value_on_an_item_of_its_arc():
    # an enable item (TE rising) whose written value is read as a disable's: 31 ps against 80 ps
    f = moved(lambda i: (i["timing_type"], i["table"], i["slew_ns"]) == ("three_state_enable", "cell_rise", 0.1),
              sta_ns=0.031)
    d = fg.decide("F6T", F6T_ARC, nldm_clean(), f, point_keys=NLDM_POINT)
    assert d.caught, d.reason
    assert d.value["table"] == "cell_rise" and d.value["slew_ns"] == 0.1 and d.value["ratio"] > 1
    # a disable item (TE falling, no load) whose table now holds the enable's values
    g = moved(lambda i: i["timing_type"] == "three_state_disable" and i["table"] == "cell_rise", sta_ns=0.125)
    d = fg.decide("F6T", F6T_ARC, nldm_clean(), g, point_keys=NLDM_POINT)
    assert d.caught and d.value["edge"] == "fall" and d.value["load_pF"] is None, d.reason
    assert not fg.decide("F6T", F6T_ARC, nldm_clean(), nldm_clean(), point_keys=NLDM_POINT).caught


def test_f6t_failing_without_a_value_or_off_the_clean_points_is_not_caught():
    # the gate stops on the arc (no OpenSTA figure, or a structural failure): no value, no catch
    f = nldm_clean()
    f["items"] = [i for i in f["items"] if i["timing_type"] != "three_state_enable"]
    f["items"] += [{"library": "libA", "cell": "einvp_1", "pin": "TE", "edge": "rise", "table": "cell_rise",
                    "slew_ns": 0.1, "load_pF": 0.004, "spice_ns": 0.080, "ok": False,
                    "failure": "OpenSTA reported no path from TE rise to Z"},
                   {"failure": "sky130_fd_sc_hdll__einvp_1 TE->Z: a three_state_disable arc with index_2", "ok": False}]
    f["ok"] = False
    d = fg.decide("F6T", F6T_ARC, nldm_clean(), f, point_keys=NLDM_POINT)
    assert not d.caught and "within their tolerance or carry no value" in d.reason
    # the mislabelled arc judged as a disable at its own 2-D points only: no such point in the clean
    # record, so the failure is not shown to be the fault's
    g = nldm_clean()
    g["items"] += [nldm_item("cell_rise", 0.1, 0.004, 0.125, spice=0.050, edge="fall", ttype="three_state_disable")]
    g["ok"] = False
    d = fg.decide("F6T", F6T_ARC, nldm_clean(), g, point_keys=NLDM_POINT)
    assert not d.caught and "clean record" in d.reason
    # a failure of another cell's arc is not F6T's; a gate that could not run is not a catch
    h = moved(lambda i: True, cell="einvp_2", sta_ns=0.5)
    assert not fg.decide("F6T", F6T_ARC, nldm_clean(), h, point_keys=NLDM_POINT).caught
    assert not fg.decide("F6T", F6T_ARC, nldm_clean(), rec([], ok=False), point_keys=NLDM_POINT).caught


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
    with pytest.raises(KipinError, match="neither in the specification"):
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


def test_the_copys_left_out_list_and_leave_out_record_are_read_and_garbled_ones_fail(tmp_path):
    """A copy without the files gives nothing; with them, their rows and items; not valid JSON is an
    error, never an empty list."""
    assert fg.copy_left_out(tmp_path) == [] and fg.copy_leave_out_items(tmp_path) == []
    (tmp_path / "build" / "gates").mkdir(parents=True)
    (tmp_path / "build" / "left_out.json").write_text('[{"cell": "inv_8"}]')
    (tmp_path / "build" / "gates" / "leave_out_direct.json").write_text('{"items": [{"cell": "a22oi_1"}]}')
    assert fg.copy_left_out(tmp_path) == [{"cell": "inv_8"}]
    assert fg.copy_leave_out_items(tmp_path) == [{"cell": "a22oi_1"}]
    for name in ("left_out.json", "gates/leave_out_direct.json"):
        (tmp_path / "build" / name).write_text("{not json")
    with pytest.raises(KipinError, match="left-out list"):
        fg.copy_left_out(tmp_path)
    with pytest.raises(KipinError, match="7.3 leave-out record"):
        fg.copy_leave_out_items(tmp_path)
