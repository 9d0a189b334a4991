"""Gate of the specification, section 10: the planted faults (kipin/gates/faults.py); its decision,
its verdict over faults, and a property absent, measured by the run.

The decision is tested on planted gate records: a catch just past the tolerance on each side, a value
just inside it, the fault's own move of the value just past and just inside the tolerance (0.9 and
1.1 of it, each side, for delays and for 7.3 (b) range ends) where the clean point's own error makes
the copy's point fail either way, the state as a key of a 7.3 point, a failure by a simulator error, a
failure without a value, an arc that fails in the clean record too, a missing clean record. Then the
verdict over faults; a fault picked by a rule whose patch moves no judged value past the tolerance (no
arc with its property), and a rule that picks no arc (the fault not run, the gate failing). None of
these needs a gate record. The rest of the tests of the faults gate are in tests/test_faults_runs.py
and tests/test_faults_patches.py.
"""
from __future__ import annotations

import pytest

from kipin.errors import KipinError
from kipin.gates import faults as fg

from faults_fakes import ARC, DIRECT_POINT, clean, faulty, item, rec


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
