"""Gate of the specification, section 7.4: whole timed paths (kipin/gates/paths_gate.py)."""
from __future__ import annotations

import dataclasses
import json

import pytest

from kipin import paths
from kipin.errors import KipinError
from kipin.gates import direct as dg
from kipin.gates import common, written
from kipin.gates import paths_gate as pg
from kipin.gates import record

LIBS = ("libA", "libB")
NAMES = ("p1", "p2")
EDGES_AT = {"rise": ("fall", "rise", "fall"), "fall": ("rise", "fall", "rise")}
REL = 0.10
JUDGED = (pg.NOMINAL, *common.ANALYSES)


def base(delay_ns: float = 0.400):
    planned, spice, sta, expected = [], [], [], {}
    for lib in LIBS:
        for name in NAMES:
            planned.append((lib, name))
            for e in common.EDGES:
                expected[(lib, name, e)] = EDGES_AT[e]
                spice.append(pg.SpicePath(lib, name, e, delay_ns))
                for a in JUDGED:
                    sta.append(pg.StaPath(lib, name, e, a, delay_ns, EDGES_AT[e]))
    return planned, spice, sta, expected


def put(sta, lib, name, e, a, **change):
    return [dataclasses.replace(p, **change) if (p.library, p.path, p.edge, p.analysis) == (lib, name, e, a) else p
            for p in sta]


def judged_at(lib, name, edge, analysis, factor):
    """The verdict of base() with one OpenSTA figure at factor x the ngspice delay."""
    planned, spice, sta, expected = base()
    return pg.judge_paths(planned, spice, put(sta, lib, name, edge, analysis, delay_ns=0.400 * factor), expected, REL)


def test_base_passes():
    v = pg.judge_paths(*base(), REL)
    assert v.passed, v.failures
    assert len(v.compared) == len(LIBS) * len(NAMES) * 2 * 3
    assert {(c.analysis, c.side) for c in v.compared} == {("nominal", "both"), ("min", "late"), ("max", "early")}


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("edge", common.EDGES)
@pytest.mark.parametrize("side", ["slow", "fast"])
def test_nominal_within_the_limit_either_way(lib, name, edge, side):
    sign = 1 if side == "slow" else -1
    assert judged_at(lib, name, edge, pg.NOMINAL, 1 + sign * REL * 0.999).passed
    v = judged_at(lib, name, edge, pg.NOMINAL, 1 + sign * REL * 1.001)
    assert not v.passed and len(v.failures) == 1 and side in v.failures[0]
    assert f"{lib} path {name} input {edge} nominal" in v.failures[0]
    w = v.worst()
    assert (w.library, w.path, w.edge, w.analysis) == (lib, name, edge, pg.NOMINAL)
    assert v.worst(lib, pg.NOMINAL) == w
    assert v.worst([x for x in LIBS if x != lib][0]).rel == 0


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("edge", common.EDGES)
def test_min_analysis_is_judged_late_only(lib, name, edge):
    past = judged_at(lib, name, edge, "min", 1 + REL * 1.001)
    assert not past.passed and len(past.failures) == 1
    assert f"{lib} path {name} input {edge} min" in past.failures[0] and "later by" in past.failures[0]
    assert "not later than ngspice by more than 10%" in past.failures[0]
    w = past.worst()
    assert (w.library, w.path, w.edge, w.analysis, w.side) == (lib, name, edge, "min", "late")
    assert judged_at(lib, name, edge, "min", 1 + REL * 0.999).passed
    for factor in (1 - REL * 1.001, 0.5, 0.1):       # earlier: a min-analysis bound may be early
        v = judged_at(lib, name, edge, "min", factor)
        assert v.passed, v.failures
        assert v.worst(lib, "min").rel == 0          # the earlier item is not the worst in the judged direction


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("edge", common.EDGES)
def test_max_analysis_is_judged_early_only(lib, name, edge):
    past = judged_at(lib, name, edge, "max", 1 - REL * 1.001)
    assert not past.passed and len(past.failures) == 1
    assert f"{lib} path {name} input {edge} max" in past.failures[0] and "earlier by" in past.failures[0]
    assert "not earlier than ngspice by more than 10%" in past.failures[0]
    w = past.worst()
    assert (w.library, w.path, w.edge, w.analysis, w.side) == (lib, name, edge, "max", "early")
    assert judged_at(lib, name, edge, "max", 1 - REL * 0.999).passed
    for factor in (1 + REL * 1.001, 2.0, 10.0):      # later: a max-analysis bound may be late
        v = judged_at(lib, name, edge, "max", factor)
        assert v.passed, v.failures
        assert v.worst(lib, "max").rel == 0


def test_one_path_failing_alone_among_passing_ones():
    """Every figure off ngspice inside its judged side, one max-analysis figure just past: that one
    fails, alone, and is the only record item not ok."""
    planned, spice, sta, expected = base()
    factors = {pg.NOMINAL: (0.92, 1.08), "min": (1.095, 0.6), "max": (0.905, 1.7)}
    for i, (lib, name) in enumerate(planned):
        for j, e in enumerate(common.EDGES):
            for a in JUDGED:
                sta = put(sta, lib, name, e, a, delay_ns=0.400 * factors[a][(i + j) % 2])
    sta = put(sta, "libB", "p1", "fall", "max", delay_ns=0.400 * (1 - REL * 1.001))
    v = pg.judge_paths(planned, spice, sta, expected, REL)
    assert len(v.failures) == 1 and "libB path p1 input fall max" in v.failures[0], v.failures
    assert len(v.compared) == len(planned) * 2 * 3
    w = v.worst()
    assert (w.library, w.path, w.edge, w.analysis) == ("libB", "p1", "fall", "max")
    res = pg.Result(v, spice, sta, "c", list(LIBS), {})
    items = pg.record_items(res)
    bad = [it for it in items if not it["ok"]]
    assert len(bad) == 2 and {"failure"} <= set(bad[1]) and bad[0]["path"] == "p1" and bad[0]["side"] == "early"
    assert {it["side"] for it in items if "side" in it} == {"both", "late", "early"}
    assert all(it["side"] == pg.SIDES[it["analysis"]] for it in items if "side" in it)


def test_missing_nominal_figure_is_undecided():
    planned, spice, sta, expected = base()
    gone = [p for p in sta if (p.library, p.path, p.edge, p.analysis) != ("libA", "p2", "rise", pg.NOMINAL)]
    assert len(gone) == len(sta) - 1
    v = pg.judge_paths(planned, spice, gone, expected, REL)
    assert not v.passed
    assert v.failures == ["undecided libA path p2 input rise nominal: no OpenSTA delay"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_greatest_in_the_judged_direction_in_both_orders(order):
    """Errors inside their sides, listed in both orders: worst() is the greatest error in its judged
    direction (here the max analysis 9 % early), not the greatest |error| (min analysis 40 % early,
    max analysis 30 % late, which pass); per library and analysis too."""
    planned, spice, sta, expected = base()
    sta = put(sta, "libA", "p1", "rise", "min", delay_ns=0.400 * 0.60)
    sta = put(sta, "libA", "p1", "fall", "min", delay_ns=0.400 * 1.07)
    sta = put(sta, "libA", "p2", "fall", "max", delay_ns=0.400 * 1.30)
    sta = put(sta, "libA", "p2", "rise", "max", delay_ns=0.400 * 0.91)
    sta = put(sta, "libB", "p2", "rise", pg.NOMINAL, delay_ns=0.400 * 0.92)
    sta = put(sta, "libB", "p1", "fall", pg.NOMINAL, delay_ns=0.400 * 1.03)
    if order == -1:
        planned, spice, sta = planned[::-1], spice[::-1], sta[::-1]
    v = pg.judge_paths(planned, spice, sta, expected, REL)
    assert v.passed, v.failures
    w = v.worst()
    assert (w.library, w.path, w.edge, w.analysis) == ("libA", "p2", "rise", "max")
    assert w.rel == pytest.approx(-0.09) and w.excess_rel() == pytest.approx(0.09)
    wm = v.worst("libA", "min")
    assert (wm.path, wm.edge) == ("p1", "fall") and wm.rel == pytest.approx(0.07)
    wx = v.worst("libA", "max")
    assert (wx.path, wx.edge) == ("p2", "rise")
    wb = v.worst("libB")
    assert (wb.library, wb.path, wb.edge, wb.analysis) == ("libB", "p2", "rise", pg.NOMINAL)
    assert wb.rel == pytest.approx(-0.08)
    # equal errors in the judged direction: the same item in either order
    tie = [pg.PathCompared("libA", "p2", "rise", "min", 0.4, 0.42, "late"),
           pg.PathCompared("libA", "p1", "fall", "max", 0.4, 0.38, "early")]
    assert pg.worst_of(tie) == pg.worst_of(tie[::-1]) == tie[1]


def test_min_and_max_are_each_judged():
    """A min-analysis delay below and a max-analysis delay above ngspice, in both orders of listing."""
    planned, spice, sta, expected = base()
    sta = put(put(sta, "libA", "p1", "rise", "min", delay_ns=0.370), "libA", "p1", "rise", "max", delay_ns=0.430)
    for order in (sta, list(reversed(sta))):
        v = pg.judge_paths(planned, spice, order, expected, REL)
        assert v.passed
        got = {c.analysis: c.sta_ns for c in v.compared if (c.library, c.path, c.edge) == ("libA", "p1", "rise")}
        assert got == {"min": 0.370, "max": 0.430, pg.NOMINAL: 0.400}


@pytest.mark.parametrize("analysis", JUDGED)
def test_wrong_stage_edge_fails(analysis):
    planned, spice, sta, expected = base()
    sta = put(sta, "libB", "p2", "fall", analysis, edges=("rise", "rise", "rise"))
    v = pg.judge_paths(planned, spice, sta, expected, REL)
    assert not v.passed and len(v.failures) == 1 and "edges" in v.failures[0]
    assert f"input fall {analysis}" in v.failures[0]


def test_missing_or_doubled_figures_fail():
    planned, spice, sta, expected = base()
    assert not pg.judge_paths(planned, spice[1:], sta, expected, REL).passed
    assert not pg.judge_paths(planned, spice, sta[:-1], expected, REL).passed
    assert not pg.judge_paths(planned, spice + spice[:1], sta, expected, REL).passed
    assert not pg.judge_paths(planned, spice, sta + sta[:1], expected, REL).passed
    assert not pg.judge_paths([], [], [], {}, REL).passed
    assert not pg.judge_paths(planned, spice, sta, expected, REL, ["ngspice gave no pd2_0_r"]).passed


def test_limit_text_and_histogram_bounds_say_the_sides():
    from kipin.report import figures

    text = pg.limit_text(REL)
    assert "nominal" in text and "within 10% either way" in text
    assert "min analysis not later" in text and "max analysis not earlier" in text
    lines, bound = figures.bound_lines("paths")
    assert lines == [pytest.approx(REL)]
    assert "nominal (ranges removed) within +-10%" in bound and "min analysis judged late only" in bound
    assert "max analysis early only" in bound


# stages whose output follows the pin (the rest invert), from the cells' functions at the held levels:
# buf_1 A; xor2_1 A with B=0 and B with A=0; mux2i_1 S with A0=1, A1=0 (Y = S ? !A1 : !A0)
FOLLOWS = {("buf_1", "A", ()), ("xor2_1", "A", (("B", 0),)), ("xor2_1", "B", (("A", 0),)),
           ("mux2i_1", "S", (("A0", 1), ("A1", 0)))}


def test_path_logic_from_functions():
    tps = pg.timed_paths("sky130_fd_sc_hdll")
    assert tps, "no path configured"
    for p in tps:
        for e in common.EDGES:
            edges = p.edges(e)
            assert len(edges) == len(p.stages)
            x = e
            for s, got in zip(p.stages, edges):
                x = x if (s.cell, s.pin, s.held) in FOLLOWS else common.OPPOSITE[x]
                assert got == x, (p.name, s)
        nand = [s for s in p.stages if s.cell == "nand2_1"]
        assert all(dict(s.held) == {({"A", "B"} - {s.pin}).pop(): 1} for s in nand)


def test_missing_tool_or_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    with pytest.raises(KipinError, match="missing"):
        pg.run(workdir=tmp_path / "w")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KipinError, match="not on PATH"):
        pg.run(workdir=tmp_path / "w")


@pytest.fixture(scope="module")
def gate_run(tmp_path_factory):
    corner = common.corner_of(None).name
    for lib in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        try:
            written.written_liberty(lib, corner)
        except KipinError as exc:
            pytest.fail(f"the gate of section 7.4 needs Kipin's written libraries under {paths.build_dir()}: {exc}")
    return pg.run(workdir=tmp_path_factory.mktemp("paths"))


def test_runner_gives_every_planned_figure(gate_run):
    res = gate_run
    print(pg.report(res))
    n = sum(len(res.paths[lib]) for lib in res.libraries)
    assert len(res.spice) == 2 * n and len(res.sta) == 6 * n
    assert not [f for f in res.verdict.failures if "ngspice gave no" in f or "halved" in f or "not within" in f]


def test_runner_figures_fail_when_planted(gate_run):
    """Each analysis's figure of the run, planted just past its judged side, fails; planted far on the
    other side of a bound (min earlier, max later), it passes as far as that figure goes."""
    res = gate_run
    planned = [(lib, p.name) for lib in res.libraries for p in res.paths[lib]]
    expected = {(lib, p.name, e): p.edges(e) for lib in res.libraries for p in res.paths[lib] for e in common.EDGES}
    for a in JUDGED:
        c = next(x for x in res.verdict.compared if x.analysis == a)
        fail = {"late": (1,), "early": (-1,), "both": (1, -1)}[c.side]
        for sign in fail:
            sta = put(res.sta, c.library, c.path, c.edge, a, delay_ns=c.spice_ns * (1 + sign * REL * 1.001))
            v = pg.judge_paths(planned, res.spice, sta, expected, REL)
            assert [f for f in v.failures if c.where() in f], (a, sign)
        if c.side != "both":
            far = {"late": 0.5, "early": 2.0}[c.side]
            sta = put(res.sta, c.library, c.path, c.edge, a, delay_ns=c.spice_ns * far)
            v = pg.judge_paths(planned, res.spice, sta, expected, REL)
            assert not [f for f in v.failures if c.where() in f]


def test_paths_record_of_the_build_passes_and_matches_a_rerun(gate_run):
    """The gate itself (the specification, section 7.4) runs once in the gate step of `make test`
    (python -m kipin.gates.paths_gate, record <build>/gates/paths.json); its record must be of the
    current run and passing, and hold the figures this rerun (its ngspice runs from the cache) gives."""
    st = record.status("paths")
    assert st.state == "ok", f"the 7.4 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    assert st.record["items"] == json.loads(json.dumps(pg.record_items(gate_run)))
    assert gate_run.verdict.passed, pg.report(gate_run)
