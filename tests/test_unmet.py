"""The unmet list: rows from the specification, the run record and the gate records."""
import json

import pytest

from kipin import unmet
from kipin.errors import KipinError
from kipin.gates import record


RUN_ID = "run-of-this-test"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    (tmp_path / "run.json").write_text(json.dumps({"failed": [], "left_out": [], "lvs": {}, "run_id": RUN_ID,
                                                   "commit": "abc1234"}))
    return tmp_path


def spec_faults():
    return list(unmet.spec_limits()["faults"]["list"])


def waiver_item(err, factor=2.0):
    """A 7.3 (a) point of a format-limit class (the specification, section 7 preamble; 7.3 (c)),
    judged at factor times the bound, as kipin.gates.direct.record_items writes it."""
    spice = 0.1
    allowed = factor * max(0.05 * spice, 0.002)
    return {"part": "a", "library": "sky130_fd_sc_hdll", "cell": "nand2_1", "pin": "A", "copies": 8,
            "slew_ns": 0.2, "edge": "rise", "pin_edge": "fall", "analysis": "nominal", "state": "B=1",
            "spice_ns": spice, "sta_ns": spice * (1 + err), "error_rel": err, "allowed_ns": allowed,
            "side": "both", "bound_factor": factor, "judged": True}


def rows_for(items):
    record.write("direct", "7.3", True, "f", "l", items)
    return [r for r in unmet.rows() if r["section"] == "7.3" and "times the bound" in r["reason"]]


@pytest.mark.parametrize("order", [1, -1])
def test_waiver_row_names_the_worst_point_in_both_orders(build, order):
    items = [waiver_item(0.03), waiver_item(-0.097), waiver_item(0.06)][::order]
    (row,) = rows_for(items)
    assert "-9.70%" in row["reason"] and "1.94 of the bound" in row["reason"] and "(3 points)" in row["part"]


def test_no_wider_bound_no_row(build):
    assert rows_for([dict(waiver_item(0.01, factor=1.0))]) == []


@pytest.mark.xfail(strict=True, reason="kipin/unmet.py still names the waiver row '7.3 bound of held-state points' "
                   "and gives config [direct] held_states_factor as its reason; commit 04da192 removed that factor "
                   "and judges only format-limit classes (7.3 (c), [direct] format_limit_factor) at a wider bound")
def test_waiver_row_names_the_format_limit_not_held_states(build):
    (row,) = rows_for([waiver_item(0.06)])
    assert "held" not in row["part"] + row["reason"]
    assert "format_limit_factor" in row["reason"]


def test_missing_gate_record_is_a_row_not_silence(build):
    rs = unmet.rows()
    assert any("7.3 record" in r["part"] for r in rs)


# ---------------------------------------------------------------- a row per gate record not ok
def gate_rows(rs):
    return {r["part"]: r for r in rs if r["part"].startswith("gate ") and r["part"].endswith(")")}


def write_all(ok=True):
    for name, section, _ in record.GATES:
        record.write(name, section, ok, f"figure of {name}", "l", [])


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
    it = dict(waiver_item(err, factor=1.0), part="alone", analysis="capacitance", judged=False, state="-",
              cell="inv_2")
    return it


def alone_rows(items):
    record.write("direct", "7.3", True, "f", "l", items)
    return [r for r in unmet.rows() if r["section"] == "7.5" and r["part"].startswith("capacitance (the mean")]


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_alone_row_names_the_worst_point_in_both_orders(build, order):
    (row,) = alone_rows([alone_item(0.02), alone_item(-0.081), alone_item(0.07)][::order])
    assert "-8.10%" in row["reason"] and "1.62 of the bound" in row["reason"] and "3 switching points" in row["reason"]


def test_judged_items_give_no_capacitance_alone_row(build):
    assert alone_rows([dict(alone_item(0.02), judged=True)]) == []
