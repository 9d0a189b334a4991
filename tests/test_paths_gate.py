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


def base(delay_ns: float = 0.400):
    planned, spice, sta, expected = [], [], [], {}
    for lib in LIBS:
        for name in NAMES:
            planned.append((lib, name))
            for e in common.EDGES:
                expected[(lib, name, e)] = EDGES_AT[e]
                spice.append(pg.SpicePath(lib, name, e, delay_ns))
                for a in common.ANALYSES:
                    sta.append(pg.StaPath(lib, name, e, a, delay_ns, EDGES_AT[e]))
    return planned, spice, sta, expected


def put(sta, lib, name, e, a, **change):
    return [dataclasses.replace(p, **change) if (p.library, p.path, p.edge, p.analysis) == (lib, name, e, a) else p
            for p in sta]


def test_base_passes():
    v = pg.judge_paths(*base(), REL)
    assert v.passed, v.failures
    assert len(v.compared) == len(LIBS) * len(NAMES) * 2 * 2


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("edge", common.EDGES)
@pytest.mark.parametrize("analysis", common.ANALYSES)
@pytest.mark.parametrize("side", ["slow", "fast"])
def test_limit_each_side_one_path(lib, name, edge, analysis, side):
    planned, spice, sta, expected = base()
    sign = 1 if side == "slow" else -1
    inside = put(sta, lib, name, edge, analysis, delay_ns=0.400 * (1 + sign * REL * 0.999))
    assert pg.judge_paths(planned, spice, inside, expected, REL).passed
    past = put(sta, lib, name, edge, analysis, delay_ns=0.400 * (1 + sign * REL * 1.001))
    v = pg.judge_paths(planned, spice, past, expected, REL)
    assert not v.passed and len(v.failures) == 1 and side in v.failures[0]
    assert f"{lib} path {name} input {edge} {analysis}" in v.failures[0]
    w = v.worst()
    assert (w.library, w.path, w.edge, w.analysis) == (lib, name, edge, analysis)
    assert v.worst([x for x in LIBS if x != lib][0]).rel == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_greatest_magnitude_in_both_orders(order):
    """Unequal errors (+7 %, -8 %, -3 %, inside the limit) listed in both orders: worst() is the path
    of the greatest |error|, per library too; the least, or the greatest signed error, fails."""
    planned, spice, sta, expected = base()
    sta = put(sta, "libA", "p1", "rise", "min", delay_ns=0.400 * 1.07)
    sta = put(sta, "libA", "p2", "fall", "max", delay_ns=0.400 * 0.92)
    sta = put(sta, "libB", "p2", "rise", "max", delay_ns=0.400 * 0.97)
    if order == -1:
        planned, spice, sta = planned[::-1], spice[::-1], sta[::-1]
    v = pg.judge_paths(planned, spice, sta, expected, REL)
    assert v.passed, v.failures
    w = v.worst()
    assert (w.library, w.path, w.edge, w.analysis) == ("libA", "p2", "fall", "max")
    assert w.rel == pytest.approx(-0.08)
    wb = v.worst("libB")
    assert (wb.library, wb.path, wb.edge, wb.analysis) == ("libB", "p2", "rise", "max")
    assert wb.rel == pytest.approx(-0.03)


def test_min_and_max_are_each_judged():
    """A min-analysis delay below and a max-analysis delay above ngspice, in both orders of listing."""
    planned, spice, sta, expected = base()
    sta = put(put(sta, "libA", "p1", "rise", "min", delay_ns=0.370), "libA", "p1", "rise", "max", delay_ns=0.430)
    for order in (sta, list(reversed(sta))):
        v = pg.judge_paths(planned, spice, order, expected, REL)
        assert v.passed
        got = {c.analysis: c.sta_ns for c in v.compared if (c.library, c.path, c.edge) == ("libA", "p1", "rise")}
        assert got == {"min": 0.370, "max": 0.430}


def test_wrong_stage_edge_fails():
    planned, spice, sta, expected = base()
    sta = put(sta, "libB", "p2", "fall", "max", edges=("rise", "rise", "rise"))
    v = pg.judge_paths(planned, spice, sta, expected, REL)
    assert not v.passed and "edges" in v.failures[0]


def test_missing_or_doubled_figures_fail():
    planned, spice, sta, expected = base()
    assert not pg.judge_paths(planned, spice[1:], sta, expected, REL).passed
    assert not pg.judge_paths(planned, spice, sta[:-1], expected, REL).passed
    assert not pg.judge_paths(planned, spice + spice[:1], sta, expected, REL).passed
    assert not pg.judge_paths(planned, spice, sta + sta[:1], expected, REL).passed
    assert not pg.judge_paths([], [], [], {}, REL).passed
    assert not pg.judge_paths(planned, spice, sta, expected, REL, ["ngspice gave no pd2_0_r"]).passed


def test_path_logic_from_functions():
    tps = pg.timed_paths("sky130_fd_sc_hdll")
    assert tps, "no path configured"
    for p in tps:
        for e in common.EDGES:
            edges = p.edges(e)
            assert len(edges) == len(p.stages)
            # each stage inverts except buf_1
            x = e
            for s, got in zip(p.stages, edges):
                x = x if s.cell.startswith("buf") else common.OPPOSITE[x]
                assert got == x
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
    assert len(res.spice) == 2 * n and len(res.sta) == 4 * n
    assert not [f for f in res.verdict.failures if "ngspice gave no" in f or "halved" in f or "not within" in f]


def test_runner_figures_fail_when_planted(gate_run):
    res = gate_run
    c = res.verdict.compared[0]
    planned = [(lib, p.name) for lib in res.libraries for p in res.paths[lib]]
    expected = {(lib, p.name, e): p.edges(e) for lib in res.libraries for p in res.paths[lib] for e in common.EDGES}
    for sign in (1, -1):
        sta = put(res.sta, c.library, c.path, c.edge, c.analysis, delay_ns=c.spice_ns * (1 + sign * REL * 1.001))
        assert not pg.judge_paths(planned, res.spice, sta, expected, REL).passed


def test_paths_record_of_the_build_passes_and_matches_a_rerun(gate_run):
    """The gate itself (the specification, section 7.4) runs once in the gate step of `make test`
    (python -m kipin.gates.paths_gate, record <build>/gates/paths.json); its record must be of the
    current run and passing, and hold the figures this rerun (its ngspice runs from the cache) gives."""
    st = record.status("paths")
    assert st.state == "ok", f"the 7.4 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    assert st.record["items"] == json.loads(json.dumps(pg.record_items(gate_run)))
    assert gate_run.verdict.passed, pg.report(gate_run)
