"""Section 5.3: nominal and range of a pin from its records; least and greatest in both orders."""
import pytest

from kipin import characterise, inputs
from kipin.errors import KipinError
from kipin.netlists.kit import CellInfo

CONF = inputs.settings()["pincap"]
RULE = {e: characterise.edge_rule(CONF, e) for e in ("rise", "fall")}
REF = RULE["rise"][0]
EDGES = ("rise", "fall")

# pin A of a two-input NAND: B=1 switching, B=0 held
NAND2 = CellInfo("lib", "nand2", "lib__nand2", ["A", "B"], {"Y": "!(A&B)"})
# pin A of a cell whose output follows B only: no state switches
FOLLOW_B = CellInfo("lib", "follow", "lib__follow", ["A", "B"], {"Y": "B"})
# pin A of an inverter: the one state "-"
INV = CellInfo("lib", "inv", "lib__inv", ["A"], {"Y": "!A"})


class NL:
    subckt = "test_cell"


def recs(values):
    """values: {(state, switching, edge, slew): total}"""
    return [{"state": s, "switching": sw, "edge": e, "slew_ns": sl, "total_pF": v, "static_pF": v, "miller_pF": 0.0}
            for (s, sw, e, sl), v in values.items()]


def full(states, fn):
    out = {}
    for s, sw in states:
        for e in ("rise", "fall"):
            for sl in sorted({*RULE[e][1], RULE[e][0], *CONF["slews_ns"]}):
                out[(s, sw, e, sl)] = fn(s, e, sl)
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_range_is_least_and_greatest_in_both_orders(order):
    """Unequal values whose largest sits in the other state and at the other end of the slews in each
    order: a range with min and max swapped, or a nominal taken from the held state, fails."""
    slews = sorted({*CONF["slews_ns"], *RULE["rise"][1], *RULE["fall"][1], REF, RULE["fall"][0]})
    vals = full([("B=0", False), ("B=1", True)],
                lambda s, e, sl: (1.0 if e == "rise" else 2.0) + order * 0.01 * slews.index(sl)
                + (0.5 if (s == "B=1") == (order == 1) else 0.0))
    failed = []
    rs = recs(vals)
    out = characterise.summarise("A", rs if order == 1 else rs[::-1], NAND2, NL, failed)
    assert not failed
    for e in EDGES:
        ref, rng = RULE[e]
        in_range = [v for (s, sw, ed, sl), v in vals.items() if ed == e and sl in rng]
        assert out[f"{e}_capacitance_range"] == [min(in_range), max(in_range)]
        assert out[f"{e}_capacitance_range"][0] < out[f"{e}_capacitance_range"][1]
        # nominal: switching states only (B=1), at the edge's reference slew
        assert out[f"{e}_capacitance"] == pytest.approx(vals[("B=1", True, e, ref)])
        assert out[f"{e}_capacitance"] != pytest.approx(vals[("B=0", False, e, ref)])
    assert out["capacitance"] == pytest.approx((out["rise_capacitance"] + out["fall_capacitance"]) / 2)


def test_nominal_over_all_states_when_none_switches():
    vals = full([("B=0", False), ("B=1", False)], lambda s, e, sl: 2.0 if s == "B=0" else 4.0)
    out = characterise.summarise("A", recs(vals), FOLLOW_B, NL, [])
    assert out["rise_capacitance"] == pytest.approx(3.0)


def test_each_edge_takes_its_own_slews():
    """Rise takes its reference and range slews, fall its own: a value at another slew never enters."""
    vals = full([("-", True)], lambda s, e, sl: 10.0 + sl)
    out = characterise.summarise("A", recs(vals), INV, NL, [])
    for e in ("rise", "fall"):
        ref, rng = RULE[e]
        assert out[f"{e}_capacitance"] == pytest.approx(10.0 + ref)
        assert out[f"{e}_capacitance_range"] == pytest.approx([10.0 + min(rng), 10.0 + max(rng)])


def test_rise_and_fall_not_swapped():
    vals = full([("-", True)], lambda s, e, sl: 5.0 if e == "rise" else 3.0)
    out = characterise.summarise("A", recs(vals), INV, NL, [])
    assert out["rise_capacitance"] == 5.0 and out["fall_capacitance"] == 3.0


def test_a_missing_record_leaves_the_figure_absent():
    vals = full([("B=0", False), ("B=1", True)], lambda s, e, sl: 1.0)
    del vals[("B=0", False, "fall", RULE["fall"][1][-1])]
    failed = []
    out = characterise.summarise("A", recs(vals), NAND2, NL, failed)
    assert "fall_capacitance" not in out and "capacitance" not in out and "rise_capacitance" in out
    assert failed and "fall_capacitance" in failed[0]["what"]


@pytest.mark.parametrize("lost", ["B=0", "B=1"])
def test_a_state_whose_runs_all_failed_leaves_both_figures_absent(lost):
    """The states are the function's, not the records': with every record of one state gone, neither
    edge's nominal nor range is computed from the other state."""
    vals = full([("B=0", False), ("B=1", True)], lambda s, e, sl: 1.0 if s == "B=0" else 2.0)
    kept = {k: v for k, v in vals.items() if k[0] != lost}
    failed = []
    out = characterise.summarise("A", recs(kept), NAND2, NL, failed)
    assert out == {}
    assert sorted(f["what"] for f in failed) == ["test_cell A fall_capacitance", "test_cell A rise_capacitance"]
    assert all(f"{lost} at " in f["reason"] for f in failed)


def test_a_state_missing_at_the_reference_slew_only_leaves_the_figure_absent():
    vals = full([("B=0", False), ("B=1", True)], lambda s, e, sl: 1.0)
    del vals[("B=0", False, "rise", RULE["rise"][0])]
    failed = []
    out = characterise.summarise("A", recs(vals), NAND2, NL, failed)
    assert "rise_capacitance" not in out and "fall_capacitance" in out
    assert [f["what"] for f in failed] == ["test_cell A rise_capacitance"]


def test_a_record_of_a_state_the_function_has_not_is_an_error():
    vals = full([("B=0", False), ("B=1", True)], lambda s, e, sl: 1.0)
    rs = recs(vals)
    rs[0] = {**rs[0], "state": "B=2"}
    with pytest.raises(KipinError, match="B=2"):
        characterise.summarise("A", rs, NAND2, NL, [])


def test_no_record_at_all_leaves_every_figure_absent():
    failed = []
    assert characterise.summarise("A", [], NAND2, NL, failed) == {}
    assert len(failed) == 2
