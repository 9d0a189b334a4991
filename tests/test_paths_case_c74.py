"""Shared case c-74-min-early, its one-path subset: gate 7.4 on the hdll library written at commit
9a114b2 (tests/fixtures/written_hdll_tt_025C_1v80_9a114b2.lib), path S (Kipin's path "support":
inv_2.A -> nand2_1.A (B=1) -> buf_1.A -> nand2_1.B (A=1) -> inv_2.A) at fanout 3, input slew
0.02 ns, end load 10 fF, both input edges: the gate's own ngspice and OpenSTA runs (about half a
minute).

The case's figures (shared/cases/c-74-min-early/paths.csv, measured with circuits and decks built
apart from Kipin's code) are the independent reference: ngspice 412.74 ps (input rise) and 399.86 ps
(fall); OpenSTA on that library: min 359.14 and 349.91 ps, nominal (ranges removed) 384.02 and
367.27 ps, max 384.46 and 372.16 ps. Min analysis there lies 12.99 % and 12.49 % early of ngspice,
past the 10 % of section 7.4: the gate before issue 19 judged min analysis only for being late and
passed it. The gate must now judge that side: fail, or list each as a measured format-limit waiver
at the wider bound with its figure (the nominal within 10 %)."""
from pathlib import Path

import pytest

from kipin import inputs
from kipin.gates import paths_gate as pg
from kipin.unmet import path_waiver_rows

HDLL = "sky130_fd_sc_hdll"
LIB = Path(__file__).resolve().parent / "fixtures" / "written_hdll_tt_025C_1v80_9a114b2.lib"
ROW = {"name": "S", "stages": ["inv_2.A", "nand2_1.A B=1", "buf_1.A", "nand2_1.B A=1", "inv_2.A"], "load_pF": 0.01,
       "fanouts": [3], "slews_ns": [0.02]}
# shared/cases/c-74-min-early/paths.csv, row S, fanout 3, 0.02 ns: (ngspice, nominal, min, max) in ps
CASE = {"rise": (412.74, 384.02, 359.14, 384.46), "fall": (399.86, 367.27, 349.91, 372.16)}


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    return pg.run(None, [HDLL], {HDLL: str(LIB)}, tmp_path_factory.mktemp("c74"), rows=[ROW])


def test_the_case_runs_one_path_at_fanout_3_and_0_02_ns(result):
    (p,) = result.paths[HDLL]
    assert (p.row, p.fanout, p.slew_ns, p.name) == ("S", 3, 0.02, "S/f3/0.02ns")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_both_tools_agree_with_the_independent_reference(result, edge):
    """Kipin's ngspice within 1 % of the case's ngspice; Kipin's OpenSTA within 0.5 % of the case's."""
    spice, nominal, mn, mx = CASE[edge]
    (sp,) = [s for s in result.spice if s.edge == edge]
    assert sp.delay_ns * 1e3 == pytest.approx(spice, rel=0.01)
    got = {s.analysis: s.delay_ns * 1e3 for s in result.sta if s.edge == edge}
    assert got["nominal"] == pytest.approx(nominal, rel=0.005)
    assert got["min"] == pytest.approx(mn, rel=0.005)
    assert got["max"] == pytest.approx(mx, rel=0.005)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_min_analysis_early_past_the_limit_is_judged_never_passed_silently(result, edge):
    v = result.verdict
    path_rel = float(inputs.limits()["accuracy"]["path_rel"])
    (c,) = [c for c in v.compared if c.edge == edge and c.analysis == "min"]
    assert c.rel < -path_rel                       # early of ngspice past the 10 % of 7.4
    failed = any(f"input {edge} min" in f for f in v.failures)
    # either the gate fails on it, or it is a waiver judged at the wider bound, listed with its figure
    assert failed or (c.waiver and c.factor > 1 and c.side == "both")
    if c.waiver:
        rows = path_waiver_rows(pg.record_items(result), inputs.limits()["accuracy"])
        mine = [r for r in rows if f"input {edge} min" in r[0]]
        assert len(mine) == 1 and f"{c.rel:+.2%}" in mine[0][2]
        # the nominal of the same path is within the limit: the excess comes from the ranges
        assert abs(c.nominal_rel) <= path_rel


def test_the_gate_does_not_report_a_plain_pass(result):
    """The record's figure names the waivers; no min item past the limit is an unmarked pass."""
    v = result.verdict
    path_rel = float(inputs.limits()["accuracy"]["path_rel"])
    for c in v.compared:
        if abs(c.rel) > path_rel:
            assert c.waiver or any(c.where() in f for f in v.failures)
    if v.waivers:
        assert "format-limit waivers" in pg.figure(result)
