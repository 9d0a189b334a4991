"""The unmet list: rows from the specification, the run record and the gate records."""
import json

import pytest

from kipin import paths, sample, unmet
from kipin.errors import KipinError
from kipin.gates import record


RUN_ID = "run-of-this-test"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    (tmp_path / "run.json").write_text(json.dumps({"failed": [], "left_out": [], "lvs": {}, "run_id": RUN_ID,
                                                   "commit": "abc1234", "sample": sample.describe()}))
    return tmp_path


def spec_faults():
    return list(unmet.spec_limits()["faults"]["list"])


def delay_item(err, factor=1.0, part="a", cell="nand2_1", pin="A", pin_edge="fall", copies=8, state="B=1"):
    """A made-up 7.3 delay item (kipin/gates/direct.py record_items) with relative error err."""
    spice = 0.1
    allowed = factor * max(0.05 * spice, 0.002)
    return {"part": part, "library": "sky130_fd_sc_hdll", "cell": cell, "pin": pin, "copies": copies,
            "slew_ns": 0.2, "edge": "rise", "pin_edge": pin_edge, "analysis": "nominal", "state": state,
            "spice_ns": spice, "sta_ns": spice * (1 + err), "error_rel": err, "allowed_ns": allowed,
            "bound_factor": factor, "judged": True}


def class_item(factor, cell="nand2_1", pin="A", pin_edge="fall", best_ratio=1.37, kipin_ratio=1.52, points=9):
    """A made-up 7.3 (c) item: the best single value of one pin edge and the factor (a) judges it at."""
    return {"part": "c", "library": "sky130_fd_sc_hdll", "cell": cell, "pin": pin, "pin_edge": pin_edge,
            "best_pF": 0.0023652, "best_ratio": best_ratio, "points": points, "factor": factor,
            "nominal_pF": 0.0024, "kipin_ratio": kipin_ratio, "ok": True}


def waiver_rows(items):
    record.write("direct", "7.3", True, "f", "l", items)
    return [r for r in unmet.rows() if r["part"].startswith("7.3 format-limit waiver")]


@pytest.mark.parametrize("order", [1, -1])
def test_waiver_row_for_the_factor_2_class_only_in_both_orders(build, order):
    items = [class_item(1.0, pin="B", pin_edge="rise", best_ratio=0.58, kipin_ratio=0.71), class_item(2.0)][::order]
    (row,) = waiver_rows(items)
    assert row["part"] == "7.3 format-limit waiver: sky130_fd_sc_hdll nand2_1/A fall nominal"
    assert row["section"] == "7.3"
    r = row["reason"]
    assert "2.3652 fF at 1.37 of the bound" in r and "Kipin's nominal 2.4000 fF at 1.52 of the bound" in r
    assert "judged at 2 times the bound" in r and "on its 9 switching points" in r


def test_no_waiver_row_for_factor_1(build):
    assert waiver_rows([class_item(1.0, best_ratio=0.58, kipin_ratio=0.71), delay_item(0.03)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_waiver_row_names_the_worst_point_of_its_own_class_in_both_orders(build, order):
    mine = [delay_item(0.03, 2.0, copies=1), delay_item(-0.097, 2.0, copies=4), delay_item(0.06, 2.0, copies=8)]
    other = [delay_item(0.2, 1.0, pin="B", copies=2)]       # larger, but another pin: not the class's
    part_b = [delay_item(0.15, 1.0, copies=3, part="b")]    # (b), not (a)
    (row,) = waiver_rows((mine + other + part_b + [class_item(2.0)])[::order])
    assert "its 3 points of (a)" in row["reason"]
    assert "worst -9.70% at sky130_fd_sc_hdll nand2_1/A x4 slew 0.2 ns" in row["reason"], row["reason"]


@pytest.mark.parametrize("order", [1, -1])
def test_waiver_rows_one_per_class_in_both_orders(build, order):
    items = [class_item(2.0), class_item(2.0, cell="inv_2", pin_edge="rise"), class_item(1.0, pin="B")][::order]
    parts = sorted(r["part"] for r in waiver_rows(items))
    assert parts == ["7.3 format-limit waiver: sky130_fd_sc_hdll inv_2/A rise nominal",
                     "7.3 format-limit waiver: sky130_fd_sc_hdll nand2_1/A fall nominal"]


def test_held_state_row_is_gone(build):
    """Held states are judged at the bound (7.3 (b)): a record with items at a wider bound gives no
    held-state row, and no row names the removed held_states_factor."""
    record.write("direct", "7.3", True, "f", "l", [dict(delay_item(0.097, 2.0, part="b", state="B=0"),
                                                        analysis="min")])
    rs = unmet.rows()
    assert not [r for r in rs if "held" in r["part"] or "held_states_factor" in r["reason"]]


def test_static_rows_of_7_3_built_here_are_gone(build):
    rs = [r for r in unmet.rows() if r["section"] == "7.3"]
    assert not [r for r in rs if "transition_ns = 0.08" in r["reason"] or r["part"].startswith("7.3 (b), second half")
                or r["part"].startswith("7.3 (c): the format limit")]


def test_rule_choice_row_while_its_record_is_absent(build, tmp_path, monkeypatch):
    md = tmp_path / "reports" / "rule_choice.md"
    monkeypatch.setattr(paths, "rule_choice_record", lambda: md)
    (row,) = [r for r in unmet.rows() if r["section"] == "5.3"]
    assert "does not exist" in row["reason"] and "python -m kipin.gates.rule_choice" in row["reason"]
    md.parent.mkdir()
    md.write_text("# made-up record (TEST INPUT ONLY)\n")
    assert [r for r in unmet.rows() if r["section"] == "5.3"] == []


def test_rule_choice_row_names_the_choice_slews():
    absent = paths.REPO / "no-such-folder" / "rule_choice.md"
    row = unmet.rule_choice_row(absent, {"rule_choice": {"slews_ns": [0.03, 0.1]}})
    assert "[rule_choice] slews_ns is 0.03, 0.1 ns" in row[2]
    row = unmet.rule_choice_row(absent, {})
    assert "has no [rule_choice] slews_ns" in row[2]


def test_missing_gate_record_is_a_row_not_silence(build):
    rs = unmet.rows()
    assert any("7.3 record" in r["part"] for r in rs)


# ---------------------------------------------------------------- a row per gate record not ok
def gate_rows(rs):
    return {r["part"]: r for r in rs if r["part"].startswith("gate ") and r["part"].endswith(")")}


def write_all(ok=True):
    for name, section, _ in record.GATES:
        # a passing record holds what it judged (a pass with no item is garbled)
        record.write(name, section, ok, f"figure of {name}", "l", [{"judged": name}])


def test_fresh_passing_records_give_no_row(build):
    write_all()
    assert gate_rows(unmet.rows()) == {}


def test_every_gate_without_a_record_is_a_row(build):
    rows = gate_rows(unmet.rows())
    assert len(rows) == len(record.GATES)
    for name, section, title in record.GATES:
        r = rows[f"gate {section} record ({title})"]
        assert r["section"] == section and r["reason"].startswith("missing:")


@pytest.mark.parametrize("gate", [g[0] for g in record.GATES])
@pytest.mark.parametrize("how", ["deleted", "stale", "failing", "garbled", "no_run_id", "other_gate"])
def test_one_record_not_ok_is_one_row(build, gate, how):
    write_all()
    p = record.record_path(gate)
    if how == "deleted":
        p.unlink()
    elif how == "stale":
        data = json.loads(p.read_text())
        data["run_id"] = "an-earlier-run"
        p.write_text(json.dumps(data))
    elif how == "failing":
        section = record.gate_entry(gate)[1]
        record.write(gate, section, False, "worst point past its limit", "l", [])
    elif how == "garbled":
        p.write_text(p.read_text()[:40])
    elif how == "no_run_id":
        data = json.loads(p.read_text())
        del data["run_id"]
        p.write_text(json.dumps(data))
    elif how == "other_gate":
        data = json.loads(p.read_text())
        data["gate"] = "nokit"
        p.write_text(json.dumps(data))
    want = {"deleted": "missing", "stale": "stale", "failing": "failing", "garbled": "garbled",
            "no_run_id": "stale", "other_gate": "garbled"}[how]
    rows = gate_rows(unmet.rows())
    _, section, title = record.gate_entry(gate)
    assert list(rows) == [f"gate {section} record ({title})"]
    assert rows[f"gate {section} record ({title})"]["reason"].startswith(want + ":")
    if how == "failing":
        assert "worst point past its limit" in rows[f"gate {section} record ({title})"]["reason"]


def test_records_written_before_a_new_run_are_stale(build):
    write_all()
    assert gate_rows(unmet.rows()) == {}
    (build / "run.json").write_text(json.dumps({"failed": [], "left_out": [], "lvs": {}, "run_id": "the-next-run"}))
    rows = gate_rows(unmet.rows())
    assert len(rows) == len(record.GATES) and all(r["reason"].startswith("stale:") for r in rows.values())


def test_run_record_without_run_id_makes_every_record_stale(build):
    write_all()
    (build / "run.json").write_text(json.dumps({"failed": [], "left_out": [], "lvs": {}}))
    rows = gate_rows(unmet.rows())
    assert len(rows) == len(record.GATES) and all("no run_id" in r["reason"] for r in rows.values())


def test_garbled_run_record_fails(build):
    (build / "run.json").write_text("{not json")
    with pytest.raises(KipinError, match="not valid JSON"):
        unmet.rows()


def test_stale_faults_record_catches_nothing(build):
    record.write("faults", "10", True, "f", "l", [{"fault": f, "caught": True} for f in spec_faults()])
    assert not [r for r in unmet.rows() if r["part"].startswith("fault ")]
    data = json.loads(record.record_path("faults").read_text())
    data["run_id"] = "an-earlier-run"
    record.record_path("faults").write_text(json.dumps(data))
    rows = [r for r in unmet.rows() if r["part"].startswith("fault ")]
    assert [r["part"] for r in rows] == [f"fault {f}" for f in spec_faults()]
    assert all("stale" in r["reason"] for r in rows)


def test_missing_run_record_fails(build):
    (build / "run.json").unlink()
    with pytest.raises(KipinError, match="no run record"):
        unmet.rows()


def test_every_spec_fault_is_a_row_until_caught(build):
    faults = spec_faults()
    assert len(faults) >= 2 and "F3" in faults
    rs = unmet.rows()
    assert [r["part"] for r in rs if r["part"].startswith("fault")] == [f"fault {f}" for f in faults]
    record.write("faults", "10", True, "f", "l", [{"fault": f, "caught": True} for f in faults if f != "F3"]
                 + [{"fault": "F3", "caught": False, "reason": "needs two corners"}])
    rs = unmet.rows()
    assert [r["part"] for r in rs if r["part"].startswith("fault")] == ["fault F3"]
    # a fault of the specification's list with no case in the record is a row
    record.write("faults", "10", True, "f", "l", [{"fault": f, "caught": True} for f in faults[:-1]])
    rs = unmet.rows()
    assert [r["part"] for r in rs if r["part"].startswith("fault")] == [f"fault {faults[-1]}"]


# ---------------------------------------------------------------- capacitance alone (7.3, measured, not judged)
def alone_item(err):
    return dict(delay_item(err), part="alone", analysis="capacitance", judged=False, state="-", cell="inv_2")


def alone_rows(items):
    record.write("direct", "7.3", True, "f", "l", items)
    return [r for r in unmet.rows() if r["section"] == "7.5" and r["part"].startswith("capacitance (the mean")]


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_alone_row_names_the_worst_point_in_both_orders(build, order):
    (row,) = alone_rows([alone_item(0.02), alone_item(-0.081), alone_item(0.07)][::order])
    assert "-8.10%" in row["reason"] and "1.62 of the bound" in row["reason"] and "3 switching points" in row["reason"]
    assert "7.3 (c) measures the best single value of each pin edge" in row["reason"]
    assert "whether one capacitance value for both edges meets the bound is not measured" in row["reason"]


def test_judged_items_give_no_capacitance_alone_row(build):
    assert alone_rows([dict(alone_item(0.02), judged=True)]) == []


def range_end_item(rel, end="max", pin_edge="fall"):
    """A made-up "b-range" item (kipin/gates/direct.py range_item): one written range end against the
    delay-effective capacitance, given and not judged."""
    return {"part": "b-range", "library": "sky130_fd_sc_hdll", "cell": "nand2_1", "pin": "A", "pin_edge": pin_edge,
            "end": end, "written_pF": 0.0024 * (1 + rel), "ceff_pF": 0.0024, "rel": rel, "limit_rel": 0.05,
            "points": 18, "judged": False, "ok": abs(rel) <= 0.05}


@pytest.mark.parametrize("order", [1, -1])
def test_range_ends_given_not_judged_give_no_row(build, order):
    """Range ends far past 5 % of the delay-effective capacitance ("b-range", judged false, not ok) in a
    passing 7.3 record: no row of their own, no waiver row, and the row of capacitance alone counts its
    own 3 points only, the same rows as without them."""
    alone = [alone_item(0.02), alone_item(-0.081), alone_item(0.07)]
    ends = [range_end_item(9.0), range_end_item(-0.9, "min"), range_end_item(0.0501, pin_edge="rise")]
    record.write("direct", "7.3", True, "f", "l", alone)
    without = unmet.rows()
    record.write("direct", "7.3", True, "f", "l", (alone + ends)[::order])
    got = unmet.rows()
    assert got == without
    # (under KIPIN_SAMPLE, as in make test, the rows of what the sample leaves out of 7.3 are there too)
    assert [r for r in got if r["section"] == "7.3" and "the sample leaves out" not in r["part"]] == []
    (row,) = [r for r in got if r["part"].startswith("capacitance (the mean")]
    assert "3 switching points" in row["reason"] and "-8.10%" in row["reason"]


# ---------------------------------------------------------------- 7.3 range-end waivers (7.3 (c), last sentence)
def range_class_item(factor, end, **kw):
    """A made-up "c-range" item: the best single value over one range end's points (fastest state for
    min, slowest for max) and the factor (b) judges that analysis's points at."""
    return {**class_item(factor, **kw), "part": "c-range", "end": end, "nominal_pF": 0.0021 if end == "min" else 0.0027}


def b_item(err, end, factor=1.0, copies=8, pin_edge="fall"):
    return dict(delay_item(err, factor, part="b", copies=copies, pin_edge=pin_edge), analysis=end)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("end", ["min", "max"])
def test_range_end_waiver_row_names_its_end_and_the_worst_point_of_its_analysis(build, order, end):
    """A "c-range" class of factor 2: one row naming the end, its written value, its points of (b) in
    that analysis (not the other analysis's, not (a)'s) and the worst of them, in both orders."""
    other = "max" if end == "min" else "min"
    mine = [b_item(0.03, end, 2.0, copies=1), b_item(-0.085, end, 2.0, copies=4)]
    items = mine + [b_item(0.2, other, copies=2), delay_item(0.3, copies=3), range_class_item(2.0, end)]
    (row,) = waiver_rows(items[::order])
    assert row["part"] == f"7.3 format-limit waiver: sky130_fd_sc_hdll nand2_1/A fall range {end}"
    r = row["reason"]
    assert f"its 2 points of (b) in {end} analysis judged at 2 times the bound" in r
    assert f"points of the {'fastest' if end == 'min' else 'slowest'} state" in r
    assert f"Kipin's range {end} {0.0021e3 if end == 'min' else 0.0027e3:.4f} fF at 1.52 of the bound" in r
    assert "worst -8.50% at sky130_fd_sc_hdll nand2_1/A x4" in r, r


@pytest.mark.parametrize("order", [1, -1])
def test_one_waiver_row_per_class_nominal_and_range_ends(build, order):
    items = [class_item(2.0), range_class_item(2.0, "min"), range_class_item(1.0, "max"),
             range_class_item(2.0, "max", pin_edge="rise")][::order]
    assert sorted(r["part"] for r in waiver_rows(items)) == [
        "7.3 format-limit waiver: sky130_fd_sc_hdll nand2_1/A fall nominal",
        "7.3 format-limit waiver: sky130_fd_sc_hdll nand2_1/A fall range min",
        "7.3 format-limit waiver: sky130_fd_sc_hdll nand2_1/A rise range max"]


# ---------------------------------------------------------------- 7.4 format-limit waivers
ACC = {"path_rel": 0.10, "delay_rel": 0.05, "delay_abs_ps": 2.0}


def path_item(analysis="min", rel=-0.15, factor=2.0, nominal_rel=-0.03, ok=True, path="nand_a/f3/0.02ns",
              room_rel=-0.12):
    spice = 0.4
    return {"corner": "tt_025C_1v80", "library": "sky130_fd_sc_hdll", "path": path, "edge": "rise",
            "analysis": analysis, "spice_ns": spice, "sta_ns": spice * (1 + rel), "error_rel": rel, "side": "both",
            "bound_factor": factor, "waiver": factor != 1, "nominal_rel": nominal_rel, "fanout": 3, "slew_ns": 0.02,
            "room_sta_ns": spice * (1 + room_rel), "ok": ok}


def test_path_waiver_rows_list_a_waiver_with_its_figures():
    (row,) = unmet.path_waiver_rows([path_item()], ACC)
    part, section, reason = row
    assert part == "7.4 format-limit waiver: sky130_fd_sc_hdll path nand_a/f3/0.02ns input rise min analysis"
    assert section == "7.4"
    assert "OpenSTA 340.00 ps against ngspice 400.00 ps, -15.00%, past 10%" in reason
    assert "judged at 2 times it" in reason and "ranges removed) is -3.00%" in reason
    assert "class (sky130_fd_sc_hdll path nand_a, min analysis) is a measured limit of the format" in reason
    assert "this point 352.00 ps, -12.00%" in reason
    assert "the gate fails" not in reason


def test_path_waiver_rows_say_a_waiver_past_the_wider_bound_fails():
    (row,) = unmet.path_waiver_rows([path_item(rel=-0.21, ok=False)], ACC)
    assert "-21.00%" in row[2] and "past even the wider bound: the gate fails" in row[2]


@pytest.mark.parametrize("order", [1, -1])
def test_path_waiver_rows_nothing_for_items_that_are_not_waivers(order):
    """Plain items (passing or failing, any analysis), nominal items and failure lines give no row; the
    one waiver among them gives one, in either order."""
    plain = [path_item("min", -0.05, 1.0), path_item("max", 0.12, 1.0, ok=False), path_item("nominal", 0.02, 1.0, None),
             {"corner": "tt_025C_1v80", "failure": "undecided sky130_fd_sc_hdll path x input rise min", "ok": False}]
    assert unmet.path_waiver_rows(plain, ACC) == []
    items = (plain + [path_item("max", 0.14, path="nand_b/f1/0.6ns", nominal_rel=0.05)])[::order]
    (row,) = unmet.path_waiver_rows(items, ACC)
    assert row[0] == "7.4 format-limit waiver: sky130_fd_sc_hdll path nand_b/f1/0.6ns input rise max analysis"
    assert "+14.00%" in row[2] and "+5.00%" in row[2]


def test_the_unmet_list_holds_the_7_4_waivers_of_a_record_of_this_run(build):
    record.write("paths", "7.4", True, "f", "l", [path_item(), path_item("max", 0.05, 1.0, 0.01)])
    rs = [r for r in unmet.rows() if r["part"].startswith("7.4 format-limit waiver")]
    assert [r["part"] for r in rs] == [
        "7.4 format-limit waiver: sky130_fd_sc_hdll path nand_a/f3/0.02ns input rise min analysis"]
    assert rs[0]["section"] == "7.4"
    # a stale record's waivers are not known: its own row stands, no waiver row
    p = record.record_path("paths")
    data = json.loads(p.read_text())
    data["run_id"] = "an-earlier-run"
    p.write_text(json.dumps(data))
    assert not [r for r in unmet.rows() if r["part"].startswith("7.4 format-limit waiver")]
