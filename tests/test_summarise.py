"""Section 5.3: nominal and range of a pin from its records; least and greatest in both orders.

Every number below is made up for the test; nothing is measured."""
import copy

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
    # the delay-effective figure equal to the total: these tests hold whichever figures the rule of
    # config [pincap] range_figures names
    return [{"state": s, "switching": sw, "edge": e, "slew_ns": sl, "total_pF": v, "static_pF": v, "miller_pF": 0.0,
             "delay_effective_pF": v} for (s, sw, e, sl), v in values.items()]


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
        # the range slews' values over both states, taking in the nominal (5.3: min <= nominal <= max)
        in_range = [v for (s, sw, ed, sl), v in vals.items() if ed == e and sl in rng] + [vals[("B=1", True, e, ref)]]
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
        # the range slews' values, widened to the nominal where the reference slew lies outside them
        assert out[f"{e}_capacitance_range"] == pytest.approx([10.0 + min(*rng, ref), 10.0 + max(*rng, ref)])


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
    assert out == {"range_widened_to_nominal": []}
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
    assert characterise.summarise("A", [], NAND2, NL, failed) == {"range_widened_to_nominal": []}
    assert len(failed) == 2


# ---------------------------------------------------------------- range_figures (config [pincap])
def with_pincap(monkeypatch, **changes):
    """Patch the configuration that summarise reads: [pincap] with the given keys replaced."""
    conf = copy.deepcopy(inputs.settings())
    conf["pincap"].update(changes)
    monkeypatch.setattr(inputs, "settings", lambda *a, **k: conf)
    return conf["pincap"]


def de_recs(total, de, slews):
    """Records of NAND2 pin A at every slew of slews (both edges): total(state, edge, slew) and
    de(state, edge, slew) give total_pF and delay_effective_pF (None: the figure is absent)."""
    out = []
    for st, sw in (("B=0", False), ("B=1", True)):
        for e in EDGES:
            for sl in slews:
                r = {"state": st, "switching": sw, "edge": e, "slew_ns": sl, "total_pF": total(st, e, sl),
                     "static_pF": 1.0, "miller_pF": total(st, e, sl) - 1.0}
                d = de(st, e, sl)
                if d is not None:
                    r["delay_effective_pF"] = d
                out.append(r)
    return out


# Two range slews by edge, so that "every range slew" is exercised; the reference slews are config's.
RANGE2 = {"rise": [0.04, 0.1], "fall": [0.01, 0.04]}
SLEWS = sorted({*CONF["slews_ns"], *RANGE2["rise"], *RANGE2["fall"], RULE["rise"][0], RULE["fall"][0]})
FAR = 100.0     # the value at slews outside the range: it must never enter


def in_range(e, sl):
    return sl in RANGE2[e]


def test_config_range_figures_is_the_delay_effective_figure_for_both_edges():
    """The rule chosen by python -m kipin.gates.rule_choice (config [pincap]): the range of the
    delay-effective figure on both edges."""
    assert [characterise.range_figures(CONF, e) for e in EDGES] == [["delay_effective"], ["delay_effective"]]


def spread(order):
    """total: B=1 2.0 at every slew (so the nominal is 2.0), B=0 1.5; delay-effective at the range
    slews: 1.8 and 2.6, whose least and greatest sit in the other state and at the other range
    slew when order is -1; FAR outside the range slews."""
    def total(st, e, sl):
        return (2.0 if st == "B=1" else 1.5) if in_range(e, sl) or sl == RULE[e][0] else FAR

    def de(st, e, sl):
        if not in_range(e, sl):
            return FAR
        first = (st == "B=0") == (sl == RANGE2[e][0])
        hi = first if order == 1 else not first
        return 2.6 if hi else 1.8
    return total, de


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figures, want", [(["delay_effective"], [1.8, 2.6]),
                                           (["total", "delay_effective"], [1.5, 2.6]),
                                           (["delay_effective", "total"], [1.5, 2.6]),
                                           (["total"], [1.5, 2.0])])
def test_range_of_the_listed_figures_in_both_orders(monkeypatch, order, figures, want):
    with_pincap(monkeypatch, range_slews_ns=RANGE2, range_figures=figures)
    rs = de_recs(*spread(order), SLEWS)
    for rows in (rs, rs[::-1]):
        failed = []
        out = characterise.summarise("A", rows, NAND2, NL, failed)
        assert not failed
        for e in EDGES:
            assert out[f"{e}_capacitance_range"] == want
            assert out[f"{e}_capacitance"] == pytest.approx(2.0)
        assert out["range_widened_to_nominal"] == []


def test_range_figures_by_edge(monkeypatch):
    with_pincap(monkeypatch, range_slews_ns=RANGE2,
                range_figures={"rise": ["total"], "fall": ["delay_effective"]})
    out = characterise.summarise("A", de_recs(*spread(1), SLEWS), NAND2, NL, [])
    assert out["rise_capacitance_range"] == [1.5, 2.0]
    assert out["fall_capacitance_range"] == [1.8, 2.6]


def test_a_nominal_outside_the_span_widens_the_range_and_is_reported(monkeypatch):
    """Rise: every delay-effective figure above the nominal 2.0, so the range is widened down to it;
    fall: the span holds the nominal, so its range is the span."""
    with_pincap(monkeypatch, range_slews_ns=RANGE2, range_figures=["delay_effective"])
    total = lambda st, e, sl: 2.0 if st == "B=1" else 1.5
    de = lambda st, e, sl: (2.2 if st == "B=0" else 2.4) if e == "rise" else (1.9 if st == "B=0" else 2.1)
    for rows in (de_recs(total, de, SLEWS), de_recs(total, de, SLEWS)[::-1]):
        out = characterise.summarise("A", rows, NAND2, NL, [])
        assert out["rise_capacitance"] == pytest.approx(2.0)
        assert out["rise_capacitance_range"] == [pytest.approx(2.0), 2.4]
        assert out["fall_capacitance_range"] == [1.9, 2.1]
        assert out["range_widened_to_nominal"] == ["rise"]
    # above the span: widened up to the nominal
    de_low = lambda st, e, sl: 1.0 if st == "B=0" else 1.2
    out = characterise.summarise("A", de_recs(total, de_low, SLEWS), NAND2, NL, [])
    for e in EDGES:
        assert out[f"{e}_capacitance_range"] == [1.0, pytest.approx(2.0)]
    assert out["range_widened_to_nominal"] == ["rise", "fall"]


def test_a_missing_delay_effective_figure_fails_when_the_rule_needs_it(monkeypatch):
    total = lambda st, e, sl: 2.0
    de = lambda st, e, sl: None if (st, e, sl) == ("B=0", "fall", RANGE2["fall"][1]) else 2.0
    with_pincap(monkeypatch, range_slews_ns=RANGE2, range_figures=["total", "delay_effective"])
    failed = []
    out = characterise.summarise("A", de_recs(total, de, SLEWS), NAND2, NL, failed)
    assert "fall_capacitance" not in out and "fall_capacitance_range" not in out and "capacitance" not in out
    assert out["rise_capacitance_range"] == [2.0, 2.0]
    assert [f["what"] for f in failed] == ["test_cell A fall_capacitance"]
    assert "delay_effective_pF of B=0 at 0.04 ns" in failed[0]["reason"]
    assert "range_figures" in failed[0]["reason"]


def test_a_missing_delay_effective_figure_is_no_matter_when_the_rule_takes_total_only(monkeypatch):
    with_pincap(monkeypatch, range_slews_ns=RANGE2, range_figures=["total"])
    failed = []
    out = characterise.summarise("A", de_recs(lambda *a: 2.0, lambda *a: None, SLEWS), NAND2, NL, failed)
    assert not failed and out["rise_capacitance_range"] == [2.0, 2.0]


@pytest.mark.parametrize("figures", [["total", "miller"], ["delay-effective"], {"rise": ["total"], "fall": ["static"]},
                                     [], "total", {"rise": ["total"]}])
def test_an_unknown_or_malformed_range_figure_fails_naming_the_config(monkeypatch, figures):
    with_pincap(monkeypatch, range_figures=figures)
    with pytest.raises(KipinError, match=r"config/kipin.toml.*range_figures"):
        characterise.summarise("A", de_recs(lambda *a: 2.0, lambda *a: 2.0, SLEWS), NAND2, NL, [])


def test_no_range_figures_key_fails_naming_the_config(monkeypatch):
    conf = with_pincap(monkeypatch)
    del conf["range_figures"]
    with pytest.raises(KipinError, match=r"config/kipin.toml.*range_figures"):
        characterise.summarise("A", de_recs(lambda *a: 2.0, lambda *a: 2.0, SLEWS), NAND2, NL, [])


def test_an_unknown_range_figure_is_named():
    with pytest.raises(KipinError, match="'miller'"):
        characterise.range_figures({"range_figures": ["total", "miller"]}, "rise")
