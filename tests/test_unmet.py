"""The unmet list: rows from the specification, the run record and the gate records."""
import json

import pytest

from kipin import unmet
from kipin.errors import KipinError
from kipin.gates import record


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    (tmp_path / "run.json").write_text(json.dumps({"failed": [], "left_out": [], "lvs": {}}))
    return tmp_path


def held_item(err, factor=2.0):
    spice = 0.1
    allowed = factor * max(0.05 * spice, 0.002)
    return {"library": "sky130_fd_sc_hdll", "cell": "nand2_1", "pin": "A", "copies": 8, "edge": "rise",
            "analysis": "min", "state": "B=0", "spice_ns": spice, "sta_ns": spice * (1 + err),
            "error_rel": err, "allowed_ns": allowed, "bound_factor": factor}


def rows_for(items):
    record.write("direct", "7.3", True, "f", "l", items)
    return [r for r in unmet.rows() if r["section"] == "7.3" and "held-state" in r["part"]]


@pytest.mark.parametrize("order", [1, -1])
def test_held_row_names_the_worst_point_in_both_orders(build, order):
    items = [held_item(0.03), held_item(-0.097), held_item(0.06)][::order]
    (row,) = rows_for(items)
    assert "-9.70%" in row["reason"] and "1.94 of the bound" in row["reason"] and "(3 points)" in row["part"]


def test_no_wider_bound_no_row(build):
    assert rows_for([dict(held_item(0.01, factor=1.0))]) == []


def test_missing_gate_record_is_a_row_not_silence(build):
    rs = unmet.rows()
    assert any("7.3 record" in r["part"] for r in rs)


def test_missing_run_record_fails(build):
    (build / "run.json").unlink()
    with pytest.raises(KipinError, match="no run record"):
        unmet.rows()


def test_every_spec_fault_is_a_row_until_caught(build):
    rs = unmet.rows()
    for f in ("F1", "F2", "F3", "F4", "F5", "F6", "F7"):
        assert any(r["part"] == f"fault {f}" for r in rs)
    record.write("faults", "10", True, "f", "l", [{"fault": f, "caught": True} for f in ("F1", "F2", "F4", "F5", "F6", "F7")]
                 + [{"fault": "F3", "caught": False, "reason": "needs two corners"}])
    rs = unmet.rows()
    assert [r["part"] for r in rs if r["part"].startswith("fault")] == ["fault F3"]
