"""Section 5.3: nominal and range of a pin from its records; least and greatest in both orders."""
import pytest

from kipin import characterise, inputs
from kipin.errors import KipinError

CONF = inputs.settings()["pincap"]
RULE = {e: characterise.edge_rule(CONF, e) for e in ("rise", "fall")}
REF = RULE["rise"][0]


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
    slews = sorted(CONF["slews_ns"])
    vals = full([("B=0", False), ("B=1", True)],
                lambda s, e, sl: 1.0 + order * 0.01 * slews.index(sl) + (0.5 if (s == "B=1") == (order == 1) else 0.0))
    failed = []
    rs = recs(vals)
    out = characterise.summarise("A", rs if order == 1 else rs[::-1], None, NL, failed)
    assert not failed
    all_rise = [v for (s, sw, e, sl), v in vals.items() if e == "rise" and sl in RULE["rise"][1]]
    assert out["rise_capacitance_range"] == [min(all_rise), max(all_rise)]
    assert out["rise_capacitance_range"][0] < out["rise_capacitance_range"][1]
    # nominal: switching states only, at the reference slew
    assert out["rise_capacitance"] == pytest.approx(vals[("B=1", True, "rise", REF)])
    assert out["capacitance"] == pytest.approx((out["rise_capacitance"] + out["fall_capacitance"]) / 2)


def test_nominal_over_all_states_when_none_switches():
    vals = full([("B=0", False), ("B=1", False)], lambda s, e, sl: 2.0 if s == "B=0" else 4.0)
    out = characterise.summarise("A", recs(vals), None, NL, [])
    assert out["rise_capacitance"] == pytest.approx(3.0)


def test_each_edge_takes_its_own_slews():
    """Rise takes its reference and range slews, fall its own: a value at another slew never enters."""
    vals = full([("-", True)], lambda s, e, sl: 10.0 + sl)
    out = characterise.summarise("A", recs(vals), None, NL, [])
    for e in ("rise", "fall"):
        ref, rng = RULE[e]
        assert out[f"{e}_capacitance"] == pytest.approx(10.0 + ref)
        assert out[f"{e}_capacitance_range"] == pytest.approx([10.0 + min(rng), 10.0 + max(rng)])


def test_rise_and_fall_not_swapped():
    vals = full([("-", True)], lambda s, e, sl: 5.0 if e == "rise" else 3.0)
    out = characterise.summarise("A", recs(vals), None, NL, [])
    assert out["rise_capacitance"] == 5.0 and out["fall_capacitance"] == 3.0


def test_a_missing_record_leaves_the_figure_absent():
    vals = full([("B=0", False), ("B=1", True)], lambda s, e, sl: 1.0)
    del vals[("B=0", False, "fall", RULE["fall"][1][-1])]
    failed = []
    out = characterise.summarise("A", recs(vals), None, NL, failed)
    assert "fall_capacitance" not in out and "capacitance" not in out and "rise_capacitance" in out
    assert failed and "fall_capacitance" in failed[0]["what"]
