"""Gate of the specification, section 10: the planted faults (kipin/gates/faults.py).

The decision is tested on planted gate records: a catch just past the tolerance on each side, a value
just inside it, the fault's own move of the value just past and just inside the tolerance (0.9 and
1.1 of it, each side, for delays and for 7.3 (b) range ends) where the clean point's own error makes
the copy's point fail either way, a failure by a simulator error, a failure without a value, an arc
that fails in the clean record too, a missing clean record, the items of a cell the copy's main job
left out, and Kipin's own fault F6T on a made-up record of gate 7.5 with three-state items. The list:
the specification's faults then Kipin's own, arcs named or picked by a rule (kipin/gates/fault_rules.py,
tested in tests/test_fault_rules.py), a rule that picks no arc (the fault not run, the gate failing),
a fault judged on several arcs (F1: caught where one arc is, the greatest own move recorded in either
order), the state as a key of a 7.3 point, the options that restrict a gate in a copy. What a copy runs (the product's `python -m kipin run`,
then the gate) is tested with the runs made up. The runner's parts are tested on scratch copies: every
patch applies and leaves code that compiles, a patch that does not apply fails the gate, the cache
keys of a copy equal the main build's for the same netlists. None of these needs a gate record. The real-build tests at the end read the record the gate step of `make
test` wrote (the whole gate, once, on the build folder) and check that every fault with a patch is
caught on its arc, and that each rule picks on the build the arc the record names.
"""
from __future__ import annotations

import dataclasses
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


def exact_clean():
    """The clean record with the arc's points exact (sta = spice): a fault's move is its error."""
    return rec([dict(it, sta_ns=it["spice_ns"], error_rel=0.0) if it["pin"] == "A" else it for it in clean()["items"]])


@pytest.mark.parametrize("side", (1, -1))
def test_just_past_the_tolerance_is_caught_just_inside_is_not(side):
    allowed = 0.005
    past = fg.decide("F9", ARC, exact_clean(), faulty(sta=0.100 + side * allowed * 1.001))
    assert past.caught, past.reason
    assert past.value["own_shift_ratio"] == pytest.approx(1.001)
    inside = fg.decide("F9", ARC, exact_clean(), faulty(sta=0.100 + side * allowed * 0.999, ok=False))
    assert not inside.caught and "within their tolerance" in inside.reason


# ---------------------------------------------------------------- the fault's own move
def clean_at(err_ratio, allowed=0.005):
    """The clean record with the arc's point x4 max at err_ratio of its tolerance (passing)."""
    return rec([item(4, "max", sta=0.100 + err_ratio * allowed) if (it["pin"], it["copies"], it["analysis"])
                == ("A", 4, "max") else it for it in clean()["items"]])


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("move, caught", [(0.9, False), (1.1, True)])
def test_a_catch_is_the_faults_own_move_past_the_tolerance(sign, move, caught):
    """The clean point errs 0.6 of the tolerance one way; the fault moves it by `move` of the tolerance
    the same way: the copy's point lies outside (1.5 or 1.7 of the tolerance) and the clean point
    passes either way, but only a move past the tolerance is the fault's own catch."""
    allowed = 0.005
    c = clean_at(sign * 0.6)
    f = faulty(sta=0.100 + sign * (0.6 + move) * allowed)
    assert fg.outside(f["items"][[i for i, it in enumerate(f["items"]) if it["pin"] == "A" and it["copies"] == 4
                                  and it["analysis"] == "max"][0]]) is True
    d = fg.decide("F1", ARC, c, f)
    assert d.caught is caught, d.reason
    if caught:
        assert d.value["own_shift_ratio"] == pytest.approx(move)
        assert d.value["own_shift"] == pytest.approx(sign * move * allowed)
        assert d.value["clean_error_rel"] == pytest.approx(sign * 0.6 * allowed / 0.100)
    else:
        assert "the fault alone moves the value by 0.90 of the tolerance" in d.reason
        assert "the clean point's own error" in d.reason and d.value is None


@pytest.mark.parametrize("sign", (1, -1))
def test_a_move_across_the_tolerance_from_the_other_side_is_the_faults_own(sign):
    """The clean point errs 0.8 one way; the fault moves it 1.9 the other way (to 1.1 outside): caught,
    its own move 1.9 of the tolerance. A move of 1.1 the other way ends inside (0.3): not a failure."""
    allowed = 0.005
    d = fg.decide("F1", ARC, clean_at(-sign * 0.8), faulty(sta=0.100 + sign * 1.1 * allowed))
    assert d.caught and d.value["own_shift_ratio"] == pytest.approx(1.9), d.reason
    d = fg.decide("F1", ARC, clean_at(-sign * 0.8), faulty(sta=0.100 + sign * 0.3 * allowed, ok=False))
    assert not d.caught and "within their tolerance" in d.reason


@pytest.mark.parametrize("sign", (1, -1))
def test_the_move_is_of_the_error_where_the_fault_moves_ngspice_too(sign):
    """A fault that moves ngspice's delay as well (spice_ns differs in the copy): its own move is the
    move of the error, not of OpenSTA's delay alone."""
    allowed = 0.005
    c = clean_at(0.6 * sign)
    # OpenSTA moves 1.5 of the tolerance, ngspice 0.7 the same way: the error moves 0.8
    f = faulty(sta=0.100 + sign * (0.6 + 1.5) * allowed, spice=0.100 + sign * 0.7 * allowed)
    d = fg.decide("F1", ARC, c, f)
    assert not d.caught and "0.80 of the tolerance" in d.reason
    f = faulty(sta=0.100 + sign * (0.6 + 1.5) * allowed, spice=0.100 - sign * 0.7 * allowed)
    d = fg.decide("F1", ARC, c, f)
    assert d.caught and d.value["own_shift_ratio"] == pytest.approx(2.2), d.reason


def test_one_point_moved_by_the_fault_among_points_that_fail_by_the_clean_error_alone():
    """Several points of the arc fail in the copy, each passing clean; one alone is moved past the
    tolerance by the fault: it is the catch, the others are not counted."""
    allowed = 0.005
    c = rec([item(n, a, sta=0.100 + 0.9 * allowed) for n in (1, 2, 3, 4) for a in ("min", "max")]
            + [item(4, "max", pin="B")])
    f = rec([item(n, a, sta=0.100 + (2.2 if (n, a) == (3, "min") else 1.5) * allowed)
             for n in (1, 2, 3, 4) for a in ("min", "max")] + [item(4, "max", pin="B")])
    d = fg.decide("F1", ARC, c, f)
    assert d.caught and d.value["copies"] == 3 and d.value["analysis"] == "min", d.reason
    assert d.value["points_caught"] == 1 and d.value["own_shift_ratio"] == pytest.approx(1.3)


def test_the_worst_own_move_is_reported_in_both_orders():
    """Two points moved past the tolerance by the fault: x2 min 3.3 of it (to 2.8 outside from -0.5),
    x4 max 2.1 (to 3.0 from 0.9): the value names the greater own move, whatever the order."""
    allowed = 0.005
    c = rec([item(2, "min", sta=0.100 - 0.5 * allowed), item(4, "max", sta=0.100 + 0.9 * allowed)])
    f = [item(2, "min", sta=0.100 + 2.8 * allowed), item(4, "max", sta=0.100 + 3.0 * allowed)]
    for order in (f, f[::-1]):
        d = fg.decide("F1", ARC, c, rec(order, ok=False))
        assert d.caught and (d.value["copies"], d.value["analysis"]) == (2, "min"), d.reason
        assert d.value["own_shift_ratio"] == pytest.approx(3.3) and d.value["points_caught"] == 2


RANGE_ARC = {"library": "libA", "cell": "inv_2", "pin": "A", "pin_edge": "rise"}


def range_item(end, written, ceff=0.004, limit=0.05, **more):
    rel = written / ceff - 1
    return {"part": "b-range", "library": "libA", "cell": "inv_2", "pin": "A", "pin_edge": "rise", "end": end,
            "written_pF": written, "ceff_pF": ceff, "rel": rel, "limit_rel": limit, "points": 12,
            "ok": abs(rel) <= limit, **more}


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("move, caught", [(0.9, False), (1.1, True)])
def test_a_range_end_is_caught_by_the_faults_own_move(sign, move, caught):
    """7.3 (b) range ends: the clean max end 0.6 of its limit from the delay-effective capacitance; the
    fault moves the written end by `move` of the limit (|faulty - clean written| / ceff) the same way."""
    ceff, lim = 0.004, 0.05
    c = rec([range_item("max", ceff * (1 + sign * 0.6 * lim)), range_item("min", ceff)])
    f = rec([range_item("max", ceff * (1 + sign * (0.6 + move) * lim)), range_item("min", ceff)], ok=False)
    d = fg.decide("F1", RANGE_ARC, c, f, point_keys=DIRECT_POINT)
    assert d.caught is caught, d.reason
    if caught:
        assert d.value["end"] == "max" and d.value["own_shift_ratio"] == pytest.approx(move)
        assert d.value["clean_written_pF"] == pytest.approx(ceff * (1 + sign * 0.6 * lim))
        assert abs(d.value["written_pF"] - d.value["clean_written_pF"]) / ceff == pytest.approx(move * lim)
    else:
        assert "0.90 of the tolerance" in d.reason and "own error" in d.reason


DIRECT_POINT = ("library", "cell", "pin", "edge", "pin_edge", "end", "copies", "slew_ns", "analysis", "state")


@pytest.mark.parametrize("order", [1, -1])
def test_a_direct_point_is_one_state_of_the_loaded_pins(order):
    """7.3 judges each state of a point on its own (one ngspice delay each, OpenSTA's the same): state
    S=1 errs +0.9 of the tolerance clean and +1.5 in the copy (the fault's own move 0.6: not a catch);
    state S=0 errs -0.9 clean. Compared with the other state's clean item the move would read 2.4, a
    false catch; with the state a key of the point it is not, in either order of the clean items."""
    allowed = 0.005
    c = [item(4, "max", sta=0.100, spice=0.100 - 0.9 * allowed, state="S=1"),
         item(4, "max", sta=0.100, spice=0.100 + 0.9 * allowed, state="S=0")][::order]
    f = [item(4, "max", sta=0.100 + 0.6 * allowed, spice=0.100 - 0.9 * allowed, state="S=1"),
         item(4, "max", sta=0.100 + 0.6 * allowed, spice=0.100 + 0.9 * allowed, state="S=0")]
    d = fg.decide("F1", ARC, rec(c), rec(f, ok=False), point_keys=DIRECT_POINT)
    assert not d.caught and "0.60 of the tolerance" in d.reason, d.reason
    assert fg.read_faults()[0].point_keys == DIRECT_POINT
    # moved 1.1 of the tolerance in S=1 alone: caught there, with S=1's clean figures
    f[0] = item(4, "max", sta=0.100 + 1.1 * allowed, spice=0.100 - 0.9 * allowed, state="S=1")
    d = fg.decide("F1", ARC, rec(c), rec(f, ok=False), point_keys=DIRECT_POINT)
    assert d.caught and d.value["state"] == "S=1" and d.value["own_shift_ratio"] == pytest.approx(1.1), d.reason
    assert d.value["clean_spice_ns"] == pytest.approx(0.100 - 0.9 * allowed)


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
    # POINT_KEYS: library, cell, pin, edge, pin_edge, end, copies, analysis, table, slew_ns, load_pF, state
    assert fg._point(item()) == ("libA", "inv_2", "A", "rise", None, None, 4, "max", None, None, None, "-")


# ---------------------------------------------------------------- the verdict over faults
def test_verdict():
    ok = [{"fault": "F1", "patch": "p", "caught": True}, {"fault": "F3", "patch": None, "caught": False}]
    assert fg.verdict(ok)
    assert not fg.verdict(ok + [{"fault": "F2", "patch": "p", "caught": False}])
    assert not fg.verdict([{"fault": "F3", "patch": None, "caught": False}])
    assert not fg.verdict(ok + [{"fault": "F2", "patch": "p", "caught": True, "patch_failed": True}])
    # Kipin's own fault whose arc's cell the main job left out stands on the unmet list, not in the verdict
    assert fg.verdict(ok + [{"fault": "F6T", "patch": "p", "caught": False, "left_out": True, "extra": True}])
    assert not fg.verdict([{"fault": "F6T", "patch": "p", "caught": False, "left_out": True, "extra": True}])
    # a fault of the specification's list not run because its cell is left out fails the gate
    assert not fg.verdict(ok + [{"fault": "F2", "patch": "p", "caught": False, "left_out": True, "extra": False}])


# ---------------------------------------------------------------- a property absent, measured by the run
@pytest.mark.parametrize("order", [1, -1])
def test_greatest_own_move_takes_the_largest_move_in_both_orders(order):
    """The copy moves x1 min by 0.5 of the tolerance and x3 max by 0.9 (allowed 5 ps): the greatest is
    x3 max, 0.9, whatever the order of the items; a point on another pin and an unjudged item never count."""
    c = clean()
    moved = {(1, "min"): 0.1025, (3, "max"): 0.1055}
    its = [item(n, a, sta=moved.get((n, a), 0.101)) for n in (1, 2, 3, 4) for a in ("min", "max")]
    its += [item(2, "min", pin="B", sta=0.2), item(4, "max", sta=0.3, judged=False)]
    ratio, it = fg.greatest_own_move(ARC, c, rec(its[::order]), fg.POINT_KEYS)
    assert ratio == pytest.approx(0.9) and (it["copies"], it["analysis"]) == (3, "max")
    assert fg.greatest_own_move(ARC, c, None) is None
    assert fg.greatest_own_move(ARC, c, rec([item(2, "min", pin="B")])) is None


def outcome(tmp_path, ratio, rule="miller_part", caught=False):
    f = fg.Fault("F1", fg.TABLE, "direct", "m", "direct", arc=dict(ARC), rule=rule,
                 choice={"rule": rule, "figure": 1.0, "why": "w"} if rule else None)
    d = fg.Decision("F1", caught, "not caught: within" if not caught else "caught", {"own_shift_ratio": 2.0} if caught else None)
    return fg.Outcome(f, d, 1.0, tmp_path, dict(ARC), [], {"ratio": ratio, "arc": dict(ARC), "point": "x8 max"})


@pytest.mark.parametrize("ratio, absent", [(0.999, True), (0.5, True), (1.001, False), (3.0, False)])
def test_a_rule_picked_fault_that_moves_nothing_past_the_tolerance_has_no_property(tmp_path, ratio, absent):
    """F1 run on its arcs, not caught: where the patch moved no judged value past the tolerance (at most
    1 of it) no arc has its property (no pin where the Miller part exceeds the bound, in 7.3's terms):
    not counted, on the unmet list with the figure; where it moved one past it and was not caught, the
    gate fails. A fault with a fixed arc (no rule) is never so excused; a caught fault always counts."""
    ok = {"fault": "F2", "patch": "p", "caught": True}
    it = fg.item_of(outcome(tmp_path, ratio))
    assert bool(it.get("no_property")) is absent and f"{ratio:.2f} of it" in it["reason"] if absent else True
    assert it["greatest_own_move"]["ratio"] == ratio
    assert fg.verdict([ok, {**it, "patch": "p"}]) is absent
    fixed = fg.item_of(outcome(tmp_path, ratio, rule=""))
    assert not fixed.get("no_property") and fg.verdict([ok, {**fixed, "patch": "p"}]) is False
    assert fg.verdict([{**fg.item_of(outcome(tmp_path, ratio, caught=True)), "patch": "p"}]) is True


def test_a_fault_whose_rule_picks_no_arc_is_not_run_and_fails_the_gate(tmp_path, monkeypatch):
    """F1's rule refuses on the build (no pin where dropping the Miller part alone moves 7.3's delay
    past the bound): F1 is not run, not caught, not counted as left out, and the gate fails, though
    every other fault is caught; its reason is the rule's."""
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    fs = [fg.Fault("F1", fg.TABLE, "direct", "m", "direct", rule="miller_part"),
          fg.Fault("F2", fg.TABLE, "direct", "m", "direct", arc=dict(ARC))]
    monkeypatch.setattr(fg, "read_faults", lambda: fs)
    monkeypatch.setattr(fg, "clean_record", lambda f, b: clean())

    def choose(rule):
        raise KipinError("no written pin where dropping the Miller part alone moves 7.3's delay past the bound")

    monkeypatch.setattr(fg, "choose_on_build", choose)
    ran = []

    def run_fault(f, main_build, c):
        ran.append(f.name)
        return fg.Outcome(f, fg.decide(f.name, f.arc, c, faulty()), 1.0, tmp_path)

    monkeypatch.setattr(fg, "run_fault", run_fault)
    ok, items = fg.run()
    by = {it["fault"]: it for it in items}
    assert ran == ["F2"] and by["F2"]["caught"] is True
    assert by["F1"]["caught"] is False and not by["F1"].get("left_out")
    assert by["F1"]["reason"].startswith("not run: rule miller_part picked no arc: no written pin where dropping")
    assert ok is False and fg.verdict(items) is False


def test_cell_left_out():
    rows = [{"library": "sky130_fd_sc_hdll", "cell": "einvp_1"}]
    assert fg.cell_left_out({"library": "sky130_fd_sc_hdll", "cell": "einvp_1", "pin": "TE"}, rows)
    assert not fg.cell_left_out({"library": "sky130_fd_sc_hd", "cell": "einvp_1", "pin": "TE"}, rows)
    assert not fg.cell_left_out({"library": "sky130_fd_sc_hdll", "cell": "inv_2", "pin": "A"}, rows)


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
    The record's verdict is kipin.gates.faults.verdict of its items, and passes."""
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
    on_written = {n: f for n, f in table.items() if f.patch and not by[n].get("left_out") and n not in no_arc}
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
    for n in no_arc:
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
