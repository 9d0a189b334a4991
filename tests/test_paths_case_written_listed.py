"""Shared case c-74-written-listed, its row M2 at input slew 0.02 ns (issue 31): gate 7.4 on the hdll
library written at commit 773dc14 (tests/fixtures/written_hdll_tt_025C_1v80_773dc14.lib), which held
mux2i_1, on the path buf_1.A -> mux2i_1.S (A0=0, A1=1) -> mux2i_1.A0 (A1=0, S=0) -> nand2_1.A (B=1)
-> mux2i_1.A1 (A0=1, S=1) -> inv_2.A, end load 10 fF, at fanouts 1 and 3, both edges. The row has the
stages of config/kipin.toml's row mux_m2 and its name, so its deck is the main job's own for that row
and slew (the leave-out run of 7.4 made it, and the cache gives it back here).

The case's figures (shared/cases/c-74-written-listed/paths.csv, made with decks and circuits built
apart from Kipin's code) are the independent reference: at fanout 3, ngspice 929.90 ps (input rise)
and 735.32 ps (fall), OpenSTA nominal 852.68 and 679.18 ps, min 800.87 and 562.45 ps, max 862.84 and
687.82 ps. Min analysis at fanout 3, input fall, lies 23.51 % early, past even twice the 10 % of 7.4:
the gate must fail it whatever the format limit measures, and the main job must leave mux2i_1 out."""
from pathlib import Path

import pytest

from kipin import inputs, results
from kipin.gates import common
from kipin.gates import paths_gate as pg

HDLL = "sky130_fd_sc_hdll"
LIB = Path(__file__).resolve().parent / "fixtures" / "written_hdll_tt_025C_1v80_773dc14.lib"
ROW = next(r for r in common.settings()["paths"] if r["name"] == "mux_m2")
CASE_STAGES = ["buf_1.A", "mux2i_1.S A0=0 A1=1", "mux2i_1.A0 A1=0 S=0", "nand2_1.A B=1", "mux2i_1.A1 A0=1 S=1",
               "inv_2.A"]
# paths.csv, row M2, fanout 3, 0.02 ns: (ngspice, nominal, min, max) in ps
CASE = {"rise": (929.90, 852.68, 800.87, 862.84), "fall": (735.32, 679.18, 562.45, 687.82)}


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    """The gate on the 773dc14 library, which holds mux2i_1: the build's own left-out list (which may
    name mux2i_1) is not this library's, so the path is timed here whatever the build left out."""
    from kipin.gates import paths_def

    row = dict(ROW, fanouts=[1, 3], slews_ns=[0.02])
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(paths_def.results, "left_out", lambda *a, **k: [])
        return pg.run(None, [HDLL], {HDLL: str(LIB)}, tmp_path_factory.mktemp("m2"), rows=[row])


def test_the_config_row_is_the_cases_path():
    assert ROW["stages"] == CASE_STAGES and ROW["load_pF"] == 0.01


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_both_tools_agree_with_the_independent_reference(result, edge):
    """Kipin's ngspice within 1 % of the case's (1 ps step there; Kipin's own step halving here),
    Kipin's OpenSTA within 0.5 % of the case's, at fanout 3."""
    spice, nominal, mn, mx = CASE[edge]
    (sp,) = [s for s in result.spice if s.edge == edge and s.path == "mux_m2/f3/0.02ns"]
    assert sp.delay_ns * 1e3 == pytest.approx(spice, rel=0.01)
    got = {s.analysis: s.delay_ns * 1e3 for s in result.sta if s.edge == edge and s.path == "mux_m2/f3/0.02ns"}
    assert got["nominal"] == pytest.approx(nominal, rel=0.005)
    assert got["min"] == pytest.approx(mn, rel=0.005)
    assert got["max"] == pytest.approx(mx, rel=0.005)


def test_min_analysis_past_the_wider_bound_fails(result):
    """Min analysis at fanout 3, input fall, more than 20 % early: a failure whether or not its class
    is a measured format limit; the nominal and max analysis lie within 10 % at every point."""
    v = result.verdict
    path_rel = float(inputs.limits()["accuracy"]["path_rel"])
    (c,) = [c for c in v.compared if (c.path, c.edge, c.analysis) == ("mux_m2/f3/0.02ns", "fall", "min")]
    assert c.rel < -2 * path_rel and c.ratio(path_rel) > 1
    assert any(c.where() in f for f in v.failures) and not v.passed
    assert all(abs(x.rel) <= path_rel for x in v.compared if x.analysis != "min")


def test_every_written_listed_cell_is_timed_on_its_own_rows_in_the_builds_record():
    """On the build: every listed cell written to a library is on a row of [[direct.paths]] that the
    gate step's 7.4 record of this run judged (items of that row), and every listed cell that a 7.4
    leave-out row names is written nowhere in that library. A written listed cell is never untimed."""
    from kipin.gates import paths_def as pd
    from kipin.gates import record
    from kipin.gates.written import cell_names, written_liberty

    st = record.status("paths")
    assert st.state == "ok", st.reason
    judged = {(it["library"], it["path"].split("/")[0]) for it in st.record["items"] if "spice_ns" in it}
    corner = inputs.read_corners()[0].name
    for lib in inputs.libraries():
        names = set(cell_names(written_liberty(lib, corner)))
        for cell in sorted(pd.listed_cells(lib)):
            written = any(n.endswith("__" + cell) for n in names)
            rows = {r["name"] for r in common.settings()["paths"] if cell in pd.stage_cells(r)}
            if written:
                assert rows and rows <= {row for lb, row in judged if lb == lib}, (lib, cell, rows)
        for r in results.left_out(lib):
            if r.get("gate") == "7.4":
                assert not any(n.endswith("__" + r["cell"]) for n in names)
