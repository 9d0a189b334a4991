"""Gate of the specification, section 7.4: whole timed paths (kipin/gates/paths_gate.py). Every
analysis is judged either way within path_rel (the measured format limit and its waivers:
tests/test_paths_format_limit.py). Planted figures (no simulator) just past and just inside each
limit, on each side; each worst on unequal inputs in both orders."""
from __future__ import annotations

import dataclasses
import json

import pytest

from kipin import paths
from kipin.errors import KipinError
from kipin.gates import direct as dg
from kipin.gates import common, written
from kipin.gates import paths_def as pd
from kipin.gates import paths_gate as pg
from kipin.gates import record

LIBS = ("libA", "libB")
NAMES = ("p1", "p2")
EDGES_AT = {"rise": ("fall", "rise", "fall"), "fall": ("rise", "fall", "rise")}
REL = 0.10
WIDE = 2.0              # the wider bound's factor the waiver tests judge at
JUDGED = (pg.NOMINAL, *common.ANALYSES)
SIGNS = pytest.mark.parametrize("sign", [1, -1])     # 1: OpenSTA later than ngspice, -1: earlier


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


def same(sta):
    """The room library's figures (tests/test_paths_format_limit.py) equal to the written library's:
    every min (max) excess past the limit is then a measured format limit of its class."""
    return [p for p in sta if p.analysis in common.ANALYSES]


def put(sta, lib, name, e, a, **change):
    return [dataclasses.replace(p, **change) if (p.library, p.path, p.edge, p.analysis) == (lib, name, e, a) else p
            for p in sta]


def judged_at(lib, name, edge, analysis, factor, nominal=1.0, format_factor=1.0):
    """The verdict of base() with one OpenSTA figure at factor x the ngspice delay (and the nominal of
    the same path and edge at nominal x it), judged with the wider bound's factor format_factor."""
    planned, spice, sta, expected = base()
    sta = put(sta, lib, name, edge, analysis, delay_ns=0.400 * factor)
    if analysis != pg.NOMINAL:
        sta = put(sta, lib, name, edge, pg.NOMINAL, delay_ns=0.400 * nominal)
    return pg.judge_paths(planned, spice, sta, expected, REL, format_factor=format_factor)


def item(v, lib, name, edge, analysis):
    (c,) = [c for c in v.compared if (c.library, c.path, c.edge, c.analysis) == (lib, name, edge, analysis)]
    return c


def test_base_passes():
    v = pg.judge_paths(*base(), REL)
    assert v.passed, v.failures
    assert len(v.compared) == len(LIBS) * len(NAMES) * 2 * 3
    assert {(c.analysis, c.side) for c in v.compared} == {("nominal", "both"), ("min", "both"), ("max", "both")}
    assert {c.factor for c in v.compared} == {1.0} and not v.waivers
    assert {c.nominal_rel for c in v.compared if c.analysis != pg.NOMINAL} == {0.0}
    assert {c.nominal_rel for c in v.compared if c.analysis == pg.NOMINAL} == {None}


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


@pytest.mark.parametrize("analysis", common.ANALYSES)
@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("edge", common.EDGES)
@SIGNS
def test_min_and_max_within_the_limit_either_way(analysis, lib, name, edge, sign):
    """min and max analysis each later (sign 1) or earlier (-1) than ngspice: just past 10 % fails,
    just inside passes; without a wider bound (format_factor 1) no side has a waiver."""
    past = judged_at(lib, name, edge, analysis, 1 + sign * REL * 1.001)
    assert not past.passed and len(past.failures) == 1, past.failures
    f = past.failures[0]
    assert f"{lib} path {name} input {edge} {analysis}" in f and ("slow by" if sign > 0 else "fast by") in f
    assert "allowed: within 10% of ngspice either way" in f and "waiver" not in f
    w = past.worst()
    assert (w.library, w.path, w.edge, w.analysis, w.side, w.factor) == (lib, name, edge, analysis, "both", 1.0)
    assert w.ratio(REL) == pytest.approx(1.001)
    v = judged_at(lib, name, edge, analysis, 1 + sign * REL * 0.999)
    assert v.passed, v.failures
    assert v.worst(lib, analysis).ratio(REL) == pytest.approx(0.999)
    # far past on either side fails too: no side of a bound passes by any amount
    assert not judged_at(lib, name, edge, analysis, 1 + sign * 0.5).passed


# the side the ranges push to: min early, max late (the format limit's side; tests/test_paths_format_limit.py)
WAIVED_SIDE = {"min": -1, "max": 1}


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_one_path_failing_alone_among_passing_ones(analysis):
    """Every figure off ngspice within 10 % either way, one min or max figure just past on the side
    that has no waiver: that one fails, alone, and is the only record item not ok."""
    planned, spice, sta, expected = base()
    factors = {pg.NOMINAL: (0.92, 1.08), "min": (1.095, 0.91), "max": (0.905, 1.09)}
    for i, (lib, name) in enumerate(planned):
        for j, e in enumerate(common.EDGES):
            for a in JUDGED:
                sta = put(sta, lib, name, e, a, delay_ns=0.400 * factors[a][(i + j) % 2])
    sta = put(sta, "libB", "p1", "fall", analysis, delay_ns=0.400 * (1 - WAIVED_SIDE[analysis] * REL * 1.001))
    v = pg.judge_paths(planned, spice, sta, expected, REL, format_factor=WIDE)
    assert len(v.failures) == 1 and f"libB path p1 input fall {analysis}" in v.failures[0], v.failures
    assert len(v.compared) == len(planned) * 2 * 3 and not v.waivers
    w = v.worst()
    assert (w.library, w.path, w.edge, w.analysis) == ("libB", "p1", "fall", analysis)
    res = pg.Result(v, spice, sta, "c", list(LIBS), {})
    items = pg.record_items(res)
    bad = [it for it in items if not it["ok"]]
    assert len(bad) == 2 and {"failure"} <= set(bad[1]) and bad[0]["path"] == "p1" and bad[0]["side"] == "both"
    assert {it["side"] for it in items if "side" in it} == {"both"}


def test_missing_nominal_figure_is_undecided():
    planned, spice, sta, expected = base()
    gone = [p for p in sta if (p.library, p.path, p.edge, p.analysis) != ("libA", "p2", "rise", pg.NOMINAL)]
    assert len(gone) == len(sta) - 1
    v = pg.judge_paths(planned, spice, gone, expected, REL)
    assert not v.passed
    assert v.failures == ["undecided libA path p2 input rise nominal: no OpenSTA delay"]


def test_a_missing_nominal_gives_its_min_and_max_no_waiver():
    """Without the nominal figure of a path and edge (and with no room library measured), its min
    figure early past 10 % gets no waiver: it fails at the bound, beside the undecided nominal."""
    planned, spice, sta, expected = base()
    sta = put(sta, "libA", "p2", "rise", "min", delay_ns=0.400 * (1 - REL * 1.5))
    gone = [p for p in sta if (p.library, p.path, p.edge, p.analysis) != ("libA", "p2", "rise", pg.NOMINAL)]
    v = pg.judge_paths(planned, spice, gone, expected, REL, format_factor=WIDE)
    assert not v.waivers and len(v.failures) == 2
    c = item(v, "libA", "p2", "rise", "min")
    assert (c.waiver, c.nominal_rel) == (False, None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_greatest_ratio_in_both_orders(order):
    """Errors within their bounds, listed in both orders: worst() is the greatest error over the bound
    it is judged at: the max analysis 9 % early (0.9), not the min waiver 15 % early (0.75 of its
    wider bound) nor the 8 % nominal; per library and analysis too."""
    planned, spice, sta, expected = base()
    sta = put(sta, "libA", "p1", "rise", "min", delay_ns=0.400 * (1 - REL * 1.5))    # a waiver, ratio 0.75
    sta = put(sta, "libA", "p1", "fall", "min", delay_ns=0.400 * 1.07)
    sta = put(sta, "libA", "p2", "fall", "max", delay_ns=0.400 * 1.05)
    sta = put(sta, "libA", "p2", "rise", "max", delay_ns=0.400 * 0.91)
    sta = put(sta, "libB", "p2", "rise", pg.NOMINAL, delay_ns=0.400 * 0.92)
    sta = put(sta, "libB", "p1", "fall", pg.NOMINAL, delay_ns=0.400 * 1.03)
    if order == -1:
        planned, spice, sta = planned[::-1], spice[::-1], sta[::-1]
    v = pg.judge_paths(planned, spice, sta, expected, REL, format_factor=WIDE, room_sta=same(sta))
    assert v.passed, v.failures
    assert [(c.path, c.edge, c.analysis) for c in v.waivers] == [("p1", "rise", "min")]
    w = v.worst()
    assert (w.library, w.path, w.edge, w.analysis) == ("libA", "p2", "rise", "max")
    assert w.rel == pytest.approx(-0.09) and w.ratio(REL) == pytest.approx(0.9)
    wm = v.worst("libA", "min")
    assert (wm.path, wm.edge) == ("p1", "rise") and wm.ratio(REL) == pytest.approx(0.75)
    wx = v.worst("libA", "max")
    assert (wx.path, wx.edge) == ("p2", "rise")
    wb = v.worst("libB")
    assert (wb.library, wb.path, wb.edge, wb.analysis) == ("libB", "p2", "rise", pg.NOMINAL)
    assert wb.rel == pytest.approx(-0.08)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_takes_the_ratio_over_each_items_own_bound(order):
    """A waiver 15 % early at factor 2 (ratio 0.75) and a plain item 9 % late (0.9): worst_of names the
    plain item in both orders (the greater error, 15 %, is the smaller ratio); equal ratios give the
    first by library, path, input edge and analysis in either order."""
    waiver = pg.PathCompared("libA", "p1", "rise", "min", 0.4, 0.4 * 0.85, "both", WIDE, 0.0)
    plain = pg.PathCompared("libB", "p2", "fall", "max", 0.4, 0.4 * 1.09)
    items = [waiver, plain][::order]
    assert pg.worst_of(items, REL) == plain
    assert waiver.ratio(REL) == pytest.approx(0.75) and plain.ratio(REL) == pytest.approx(0.9)
    assert waiver.excess_rel() > plain.excess_rel()
    # errors of exactly +-25 % (binary fractions): equal ratios, not merely close ones
    tie = [pg.PathCompared("libA", "p2", "rise", "min", 1.0, 1.25),
           pg.PathCompared("libA", "p1", "fall", "max", 1.0, 0.75)]
    assert tie[0].ratio(REL) == tie[1].ratio(REL)
    assert pg.worst_of(tie[::order], REL) == tie[1]
    assert pg.worst_of([], REL) is None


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


# ---------------------------------------------------------------- what the gate records and reports
def tp(lib, name, fanout, slew):
    return pd.TimedPath(lib, name, (), 0.01, fanout, slew, name.split("/")[0])


def test_record_items_carry_the_bound_the_waiver_and_the_paths_variant():
    """Each item: side both, bound_factor (2 for a waiver), waiver, the nominal's error (min and max),
    the path's fanout and input slew; ok within the bound it is judged at."""
    planned, spice, sta, expected = base()
    sta = put(sta, "libA", "p1", "rise", "min", delay_ns=0.400 * (1 - REL * 1.5))
    sta = put(sta, "libA", "p1", "rise", pg.NOMINAL, delay_ns=0.400 * 0.96)
    sta = put(sta, "libB", "p2", "fall", "max", delay_ns=0.400 * (1 + REL * 2.1))
    v = pg.judge_paths(planned, spice, sta, expected, REL, format_factor=WIDE, room_sta=same(sta))
    tps = {lib: [tp(lib, "p1", 3, 0.02), tp(lib, "p2", 1, 0.6)] for lib in LIBS}
    items = pg.record_items(pg.Result(v, spice, sta, "c", list(LIBS), tps))
    judged = [it for it in items if "failure" not in it and it.get("part") != "format-class"]
    assert len(judged) == len(v.compared)
    classes = [it for it in items if it.get("part") == "format-class"]
    assert {(it["library"], it["path"], it["analysis"], it["format_limit"]) for it in classes} == {
        ("libA", "p1", "min", True), ("libB", "p2", "max", True)}
    (w,) = [it for it in judged if it["waiver"] and it["ok"]]
    assert (w["library"], w["path"], w["edge"], w["analysis"]) == ("libA", "p1", "rise", "min")
    assert (w["bound_factor"], w["ok"], w["fanout"], w["slew_ns"]) == (WIDE, True, 3, 0.02)
    assert w["nominal_rel"] == pytest.approx(-0.04) and w["error_rel"] == pytest.approx(-0.15)
    (f,) = [it for it in judged if not it["ok"]]
    assert (f["library"], f["path"], f["analysis"], f["waiver"], f["bound_factor"]) == ("libB", "p2", "max", True, WIDE)
    assert (f["fanout"], f["slew_ns"]) == (1, 0.6)
    assert {it["side"] for it in judged} == {"both"}
    assert all(it["nominal_rel"] is None for it in judged if it["analysis"] == pg.NOMINAL)
    assert sum(1 for it in items if "failure" in it) == 1
    text = pg.figure(pg.Result(v, spice, sta, "c", list(LIBS), tps))
    assert "2 format-limit waivers (listed on the unmet list)" in text


def test_limit_text_says_either_way_and_the_wider_bound():
    text = pg.limit_text(REL)
    assert "either way" in text and "nominal" in text and "min analysis and max analysis" in text
    assert "late" not in text and "early" not in text and "waiver" not in text
    wide = pg.limit_text(REL, WIDE)
    assert "judged at 2 times it and listed as a waiver" in wide and "room library" in wide


def test_worst_text_names_a_waiver():
    c = pg.PathCompared("libA", "p1", "rise", "min", 0.4, 0.34, "both", WIDE, 0.0)
    assert pg.worst_text(c, REL) == ("-15.00% at libA path p1 input rise min (0.75 of the limit, waiver at 2 times "
                                     "the limit)")
    c = pg.PathCompared("libA", "p1", "rise", "max", 0.4, 0.38)
    assert pg.worst_text(c, REL) == "-5.00% at libA path p1 input rise max (0.50 of the limit)"


@pytest.mark.parametrize("order", [1, -1])
def test_histogram_bounds_say_either_way_and_the_waivers(order):
    """The 7.4 histogram's bound text (kipin/report/figures.py) states the gate's sides: every analysis
    within the limit either way, never min late only or max early only; a record with waivers adds the
    wider bound's line and their count, a record without none."""
    from kipin.report import figures

    lines, bound = figures.bound_lines("paths")
    assert lines == [pytest.approx(REL)]
    assert "late only" not in bound and "early only" not in bound and "waiver" not in bound
    assert "+-10%" in bound and "min" in bound and "max" in bound and "nominal" in bound
    planned, spice, sta, expected = base()
    sta = put(sta, "libA", "p1", "rise", "min", delay_ns=0.400 * (1 - REL * 1.5))
    sta = put(sta, "libB", "p2", "fall", "max", delay_ns=0.400 * (1 + REL * 1.2))
    v = pg.judge_paths(planned, spice, sta, expected, REL, format_factor=WIDE, room_sta=same(sta))
    items = pg.record_items(pg.Result(v, spice, sta, "c", list(LIBS), {}))[::order]
    lines, bound = figures.bound_lines("paths", items)
    assert lines == [pytest.approx(REL), pytest.approx(WIDE * REL)]
    assert "2 format-limit waivers" in bound and "+-20%" in bound
    lines, bound = figures.bound_lines("paths", [dict(it, waiver=False, bound_factor=1.0) for it in items])
    assert lines == [pytest.approx(REL)] and "waiver" not in bound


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
    """Every config row through written cells at every fanout and input slew of [direct], both edges,
    one ngspice figure per edge and three OpenSTA figures (nominal, min, max)."""
    res = gate_run
    print(pg.report(res))
    conf = common.settings()
    fanouts, slews, _ = pd.path_grid(conf)
    for lib in res.libraries:
        ps = res.paths[lib]
        rows = {p.row for p in ps}
        assert {(p.row, p.fanout, p.slew_ns) for p in ps} == {(r, f, s) for r in rows for f in fanouts for s in slews}
        assert all(p.name == pd.variant_name(p.row, p.fanout, p.slew_ns) for p in ps)
    n = sum(len(res.paths[lib]) for lib in res.libraries)
    assert len(res.spice) == 2 * n and len(res.sta) == 6 * n
    assert not [f for f in res.verdict.failures if "ngspice gave no" in f or "halved" in f or "not within" in f]
    items = [it for it in pg.record_items(res) if "spice_ns" in it]
    assert {(it["fanout"], it["slew_ns"]) for it in items} == {(f, s) for f in fanouts for s in slews}
    # the room library timed every min and max point (the measure of the format limit)
    assert len(res.room_sta) == 4 * n


def test_runner_figures_fail_when_planted(gate_run):
    """Each analysis's figure of the run, planted just past the limit on either side, fails (judged
    with no wider bound). With the configured wider bound, a min figure 1.5 times the limit early (a
    max one late) on a row whose room-library figures of the run all lie within the limit is no format
    limit and fails; with the room library's figure at that point planted just past the limit it is a
    waiver and passes, 2.1 times fails; min late and max early 1.5 times fail either way."""
    from kipin.gates.direct_verdict import verdict_limits

    res = gate_run
    wide = verdict_limits()["format_factor"]
    planned = [(lib, p.name) for lib in res.libraries for p in res.paths[lib]]
    rows = {(lib, p.name): p.row for lib in res.libraries for p in res.paths[lib]}
    expected = {(lib, p.name, e): p.edges(e) for lib in res.libraries for p in res.paths[lib] for e in common.EDGES}
    spice = {(p.library, p.path, p.edge): p.delay_ns for p in res.spice}
    room = {(p.library, p.path, p.edge, p.analysis): p.delay_ns for p in res.room_sta}

    def row_within(lib, row, a):
        return all(abs(d / spice[(k[0], k[1], k[2])] - 1) <= REL * 0.9 for k, d in room.items()
                   if k[0] == lib and rows[(lib, k[1])] == row and k[3] == a)

    for a in JUDGED:
        c = next(x for x in res.verdict.compared if x.analysis == a
                 and (x.nominal_rel is None or abs(x.nominal_rel) <= REL * 0.9)
                 and (a == pg.NOMINAL or row_within(x.library, rows[(x.library, x.path)], a)))
        for sign in (1, -1):
            sta = put(res.sta, c.library, c.path, c.edge, a, delay_ns=c.spice_ns * (1 + sign * REL * 1.001))
            v = pg.judge_paths(planned, res.spice, sta, expected, REL)
            assert [f for f in v.failures if c.where() in f], (a, sign)
        if a == pg.NOMINAL:
            continue
        s = {"min": -1, "max": 1}[a]
        past_room = put(res.room_sta, c.library, c.path, c.edge, a, delay_ns=c.spice_ns * (1 + s * REL * 1.001))
        for k, rsta, fails, waived in ((1.5, res.room_sta, True, False), (1.5, past_room, False, True),
                                       (2.1, past_room, True, True)):
            sta = put(res.sta, c.library, c.path, c.edge, a, delay_ns=c.spice_ns * (1 + s * REL * k))
            v = pg.judge_paths(planned, res.spice, sta, expected, REL, format_factor=wide, room_sta=rsta, rows=rows)
            assert bool([f for f in v.failures if c.where() in f]) is fails, (a, k)
            assert [x.where() for x in v.waivers if x.where() == c.where()] == ([c.where()] if waived else [])
        sta = put(res.sta, c.library, c.path, c.edge, a, delay_ns=c.spice_ns * (1 - s * REL * 1.5))
        v = pg.judge_paths(planned, res.spice, sta, expected, REL, format_factor=wide, room_sta=past_room, rows=rows)
        assert [f for f in v.failures if c.where() in f] and c.where() not in [x.where() for x in v.waivers]


def test_paths_record_of_the_build_passes_and_matches_a_rerun(gate_run):
    """The gate itself (the specification, section 7.4) runs once in the gate step of `make test`
    (python -m kipin.gates.paths_gate, record <build>/gates/paths.json); its record must be of the
    current run and passing, and hold the figures this rerun (its ngspice runs from the cache) gives."""
    st = record.status("paths")
    assert st.state == "ok", f"the 7.4 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    assert st.record["items"] == json.loads(json.dumps(pg.record_items(gate_run)))
    assert gate_run.verdict.passed, pg.report(gate_run)
