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
passed it, and the gate of issues 19 to 29 called it a format-limit waiver because the nominal lay
within 10 %, with nothing measured (issue 30). The format limit is now measured on the room library
(kipin/gates/paths_room.py), from the range room of this build's gate 7.3 record: these tests run
after the gate step of `make test`."""
import re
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
def test_min_analysis_early_past_the_limit_fails_where_the_room_meets_it(result, edge):
    """Min analysis 12-13 % early of ngspice. The room library (the same pins' ranges moved to the ends
    that still bound every state by 7.3, measured by this build's gate 7.3) meets 10 % at the same
    points, as the library written at 773dc14 did (shared case c-74-written-listed: -9.41 %, -8.79 %):
    a value the entries can carry meets the bound, so the excess is a miss of that library's ranges,
    not a limit of the format. The gate fails on it, with no waiver (issue 30)."""
    v = result.verdict
    path_rel = float(inputs.limits()["accuracy"]["path_rel"])
    (c,) = [c for c in v.compared if c.edge == edge and c.analysis == "min"]
    assert c.rel < -path_rel                       # early of ngspice past the 10 % of 7.4
    assert not c.waiver and c.factor == 1.0
    (f,) = [f for f in v.failures if f"input {edge} min" in f]
    assert "not a limit of the format" in f
    (pc,) = [pc for pc in v.classes if pc.analysis == "min"]
    assert pc.limit is False and not pc.why and -path_rel <= pc.measured_rel < 0
    (room,) = [r for r in result.room_sta if r.edge == edge and r.analysis == "min"]
    assert room.delay_ns > c.sta_ns                # the room's range mins lie above the 9a114b2 library's
    assert not v.passed and not v.waivers
    assert path_waiver_rows(pg.record_items(result), inputs.limits()["accuracy"]) == []


def test_the_gate_does_not_report_a_plain_pass(result):
    """No min item past the limit is an unmarked pass: each is a failure or a waiver."""
    v = result.verdict
    path_rel = float(inputs.limits()["accuracy"]["path_rel"])
    for c in v.compared:
        if abs(c.rel) > path_rel:
            assert c.waiver or any(c.where() in f for f in v.failures)


# ---------------------------------------------------------------- issue 30, step 4: ranges too wide
def widened(text: str, k: float) -> tuple[str, int]:
    """Liberty text with each capacitance range's min divided by k and its max multiplied by k."""
    def one(m):
        lo, hi = float(m.group(3)), float(m.group(4))
        return f"{m.group(1)}{m.group(2)}_capacitance_range ({lo / k:.6g}, {hi * k:.6g});"
    return re.subn(r"^(\s*)(rise|fall)_capacitance_range\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;", one, text,
                   flags=re.M)


@pytest.fixture(scope="module")
def wide_result(tmp_path_factory):
    """The build's written hdll library with every range end moved out by 10 % of its value (a range
    wider than any measurement gives: a miss of the model, not of the format), on the same path."""
    from kipin.gates.written import written_liberty

    folder = tmp_path_factory.mktemp("c74wide")
    text, n = widened(written_liberty(HDLL, inputs.read_corners()[0].name).read_text(), 1.1)
    assert n > 0
    lib = folder / "wide.lib"
    lib.write_text(text)
    return pg.run(None, [HDLL], {HDLL: str(lib)}, folder, rows=[ROW])


def test_ranges_too_wide_fail_7_4_on_their_own(wide_result):
    """Whatever 7.3 finds: min analysis on the widened ranges early past 10 % is no format limit (the
    room library meets 10 %) and fails; nothing of it is a waiver."""
    v = wide_result.verdict
    path_rel = float(inputs.limits()["accuracy"]["path_rel"])
    early = [c for c in v.compared if c.analysis == "min" and c.rel < -path_rel]
    assert early, [(c.edge, c.rel) for c in v.compared]
    assert not v.passed and not v.waivers
    assert all(any(c.where() in f and "not a limit of the format" in f for f in v.failures) for c in early)
