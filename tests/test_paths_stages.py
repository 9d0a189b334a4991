"""Gate 7.4's stages and arcs: stage texts and side-input levels (kipin/gates/paths_def.py), the
written arc each stage must time with, and OpenSTA's arcs read from report_edges
(kipin/gates/paths_sta.py). The report_edges texts below are written here in the format OpenSTA 3.1.0
prints; the last tests run OpenSTA on Kipin's written libraries of the build and on libraries of every
cell of config/cells.txt written from the build's results (tests/full_library.py), which hold the new
cells whichever the main job left out of its written libraries. Tests of the config's new paths take
an empty left-out list (the `nothing_left_out` fixture); the paths of the build skip exactly those
through its left-out cells."""
from __future__ import annotations

import dataclasses
import re

import pytest

from kipin import paths, results, states
from kipin.errors import KipinError, RunFailed
from kipin.gates import cellnets, common, sta_run, written
from kipin.gates import paths_def as pd
from kipin.gates import paths_gate as pg
from kipin.gates import paths_sta as ps
from kipin.liberty import parse as lp

LIBS = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
NEW = ("mux2i_1", "a22oi_1", "xor2_1", "einvp_1")
REL = 0.10


# ---------------------------------------------------------------- stage texts
@pytest.mark.parametrize("text, want", [
    ("inv_2.A", ("inv_2", "A", {})),
    ("xor2_1.A B=1", ("xor2_1", "A", {"B": 1})),
    ("mux2i_1.S   A0=0 A1=1", ("mux2i_1", "S", {"A0": 0, "A1": 1})),
    ("einvp_1.A TE=1", ("einvp_1", "A", {"TE": 1})),
])
def test_stage_text_is_read(text, want):
    assert pd.parse_stage(text, "p") == want


@pytest.mark.parametrize("text", ["inv_2", "inv_2.A.B", ".A", "inv_2.", "xor2_1.A B", "xor2_1.A B=2",
                                  "xor2_1.A B=1 B=0", "xor2_1.A A=1", "xor2_1.A B:1", "xor2_1.A =1", ""])
def test_bad_stage_text_is_an_error(text):
    with pytest.raises(KipinError, match="path p: stage"):
        pd.parse_stage(text, "p")


# ---------------------------------------------------------------- side-input levels
def state_of(lib, cell, pin, named):
    i = cellnets.combinational_info(lib, cell)
    return pd.stage_state(i.inputs, i.outputs, i.three_state, pin, named, f"{lib} {cell}")


@pytest.mark.parametrize("lib", LIBS)
def test_einvp_a_is_held_enabled(lib):
    assert state_of(lib, "einvp_1", "A", {}).levels() == {"TE": 1}
    assert state_of(lib, "einvp_1", "A", {"TE": 1}).levels() == {"TE": 1}
    with pytest.raises(KipinError, match="does not switch the output with TE=0"):
        state_of(lib, "einvp_1", "A", {"TE": 0})


@pytest.mark.parametrize("lib", LIBS)
def test_named_levels_choose_the_state(lib):
    assert state_of(lib, "xor2_1", "A", {}).levels() == {"B": 0}
    assert state_of(lib, "xor2_1", "A", {"B": 1}).levels() == {"B": 1}
    assert state_of(lib, "mux2i_1", "S", {"A0": 0, "A1": 1}).levels() == {"A0": 0, "A1": 1}
    assert state_of(lib, "a22oi_1", "B2", {"A1": 0, "A2": 1, "B1": 1}).levels() == {"A1": 0, "A2": 1, "B1": 1}
    # levels named in part: the first switching state that agrees with them
    assert state_of(lib, "a22oi_1", "B2", {"B1": 1}).levels() == {"A1": 0, "A2": 0, "B1": 1}
    with pytest.raises(KipinError, match="does not switch the output with A0=1 A1=1"):
        state_of(lib, "mux2i_1", "S", {"A0": 1, "A1": 1})
    with pytest.raises(KipinError, match="not another input"):
        state_of(lib, "xor2_1", "A", {"C": 1})


# the output edge of each stage of the new paths for a rising path input, written out here from the
# cells' function strings at the levels config/kipin.toml names (not computed by the code under test)
HAND_EDGES = {
    "mux_m": ("fall", "rise", "rise", "rise", "fall", "rise"),
    "mux_m2": ("rise", "fall", "rise", "fall", "rise", "fall"),
    "a22oi_q": ("fall", "rise", "rise", "fall", "rise", "fall"),
    "a22oi_q2": ("rise", "fall", "rise", "fall", "rise", "rise"),
    "xor": ("fall", "rise", "rise", "rise", "fall"),
    "einvp": ("fall", "rise", "rise", "fall", "rise"),
}


@pytest.mark.parametrize("lib", LIBS)
def test_the_new_paths_parse_and_take_the_new_cells(lib, nothing_left_out):
    """The config's paths with no cell left out (the `nothing_left_out` fixture): the new paths are
    built, through the new cells, with the output edges written out in HAND_EDGES, at every fanout
    and input slew of [direct] (each variant of a row has the row's stages)."""
    fanouts, slews, _ = pd.path_grid(common.settings())
    variants: dict = {}
    for p in pg.timed_paths(lib):
        variants.setdefault(p.row, []).append(p)
    assert set(HAND_EDGES) <= set(variants)
    for row, ps in variants.items():
        assert sorted((p.fanout, p.slew_ns) for p in ps) == sorted((f, s) for f in fanouts for s in slews), row
        assert len({p.stages for p in ps}) == 1 and len({p.load_pF for p in ps}) == 1, row
    tps = {row: ps[0] for row, ps in variants.items()}
    cells = {s.cell for n in HAND_EDGES for s in tps[n].stages}
    assert set(NEW) <= cells
    for n, want in HAND_EDGES.items():
        for p in variants[n]:
            assert p.edges("rise") == want
            assert p.edges("fall") == tuple(common.OPPOSITE[e] for e in want)
    stages = [s for p in tps.values() for s in p.stages]
    # xor2_1 and mux2i_1 S are timed in both of their senses; einvp_1 only enabled
    xor = {(s.pin, s.held) for s in stages if s.cell == "xor2_1"}
    assert {("A", (("B", 1),)), ("B", (("A", 0),))} <= xor
    assert {s.held for s in stages if (s.cell, s.pin) == ("mux2i_1", "S")} == {(("A0", 1), ("A1", 0)), (("A0", 0), ("A1", 1))}
    assert {s.held for s in stages if s.cell == "einvp_1"} == {(("TE", 1),)}


@pytest.mark.parametrize("lib", LIBS)
def test_the_builds_paths_skip_exactly_those_through_left_out_cells(lib):
    """On the build (whichever cells its main job left out, kipin.results.left_out): every path of the
    config is either timed or skipped, a skipped path runs through a left-out cell and a timed one
    through none."""
    gone = {r["cell"] for r in results.left_out(lib)}
    rows = common.settings()["paths"]
    timed = {p.row: p for p in pg.timed_paths(lib)}
    skipped = dict(pg.skipped_paths(lib))
    assert set(timed) | set(skipped) == {str(r["name"]) for r in rows} and not set(timed) & set(skipped)
    assert set(skipped) == {str(r["name"]) for r in rows if set(pd.stage_cells(r)) & gone}
    assert all(cells and set(cells) <= gone for cells in skipped.values()), skipped
    assert all(s.cell not in gone for p in timed.values() for s in p.stages)


# ---------------------------------------------------------------- the written arc of a stage
XOR_CELL = """cell ("x__xor2_1") {
  pin ("A") { direction : "input"; }
  pin ("B") { direction : "input"; }
  pin ("X") {
    direction : "output";
    function : "(A&!B) | (!A&B)";
    @arcs
  }
}"""
XOR_ARCS = [
    'timing () { related_pin : "A"; timing_sense : "positive_unate"; timing_type : "combinational"; when : "!B"; }',
    'timing () { related_pin : "A"; timing_sense : "negative_unate"; timing_type : "combinational"; when : "B"; }',
    'timing () { related_pin : "B"; timing_sense : "positive_unate"; timing_type : "combinational"; when : "!A"; }',
    'timing () { related_pin : "B"; timing_sense : "negative_unate"; timing_type : "combinational"; when : "A"; }',
]


def cell_of(arcs):
    return lp.parse(XOR_CELL.replace("@arcs", "\n".join(arcs)), "test")


@pytest.mark.parametrize("order", [1, -1])
def test_a_when_stage_expects_the_arc_whose_when_holds(order):
    c = cell_of(XOR_ARCS[::order])
    assert pd.expected_arc(c, "A", "X", {"B": 1}) == pd.StageArc("B", "negative_unate")
    assert pd.expected_arc(c, "A", "X", {"B": 0}) == pd.StageArc("!B", "positive_unate")
    assert pd.expected_arc(c, "B", "X", {"A": 0}) == pd.StageArc("!A", "positive_unate")


def test_the_written_arc_must_be_one():
    one = 'timing () { related_pin : "A"; timing_sense : "negative_unate"; }'
    assert pd.expected_arc(cell_of([one]), "A", "X", {"B": 1}) == pd.StageArc(None, "negative_unate")
    overlap = XOR_ARCS[:2] + [XOR_ARCS[1].replace('"negative_unate"', '"positive_unate"')]
    for arcs, why in ((overlap, "2 arcs"), (XOR_ARCS[:1], "0 arcs"), ([one, XOR_ARCS[0]], "mix"),
                      (XOR_ARCS[2:], "no combinational arc")):
        with pytest.raises(KipinError, match=why):
            pd.expected_arc(cell_of(arcs), "A", "X", {"B": 1})


# ---------------------------------------------------------------- OpenSTA's arcs
XOR_B1 = """A -> X combinational
  Condition: B
  ^ -> v 0.05:0.05
  v -> ^ 0.12:0.14
A -> X combinational
  Disabled by constant
  Condition: !B
  ^ -> ^ 0.11:0.13 disabled
  v -> v 0.15:0.15 disabled
"""
A22OI = """A1 -> Y combinational
  Disabled by constant
  Condition: (A2*B1)*!B2
  ^ -> v 0.03:0.03
  v -> ^ 0.11:0.11
A1 -> Y combinational
  Condition: (A2*!B1)*B2
  ^ -> v 0.03:0.03
  v -> ^ 0.08:0.08
A1 -> Y combinational
  Disabled by constant
  Condition: (A2*!B1)*!B2
  ^ -> v 0.04:0.04
  v -> ^ 0.07:0.07
"""
EINVP_A = """A -> Z combinational
  ^ -> v 0.07:0.08
  v -> ^ 0.12:0.13
"""
XOR_WANT, XOR_HELD = pd.StageArc("B", "negative_unate"), {"B": 1}


def problems(text, want=XOR_WANT, held=XOR_HELD):
    return ps.arc_problems("t", ps.parse_edges(text, "t"), want, held)


def test_opensta_timing_the_written_arc_passes():
    assert problems(XOR_B1) == []
    # the same function written OpenSTA's way and Liberty's way
    assert problems(A22OI, pd.StageArc("A2&!B1&B2", "negative_unate"), {"A2": 1, "B1": 0, "B2": 1}) == []
    assert problems(EINVP_A, pd.StageArc(None, "negative_unate"), {"TE": 1}) == []
    arcs = ps.parse_edges(XOR_B1)
    assert [(a.condition, a.disabled) for a in arcs] == [("B", False), ("!B", True)]
    assert arcs[1].edges == [("^", "^", True), ("v", "v", True)]


@pytest.mark.parametrize("how, why", [
    ("other_arc", "condition !B"),
    ("both_enabled", "2 enabled arcs"),
    ("none_enabled", "0 enabled arcs"),
    ("no_condition", "has no condition"),
    ("wrong_sense", "the written sense is negative_unate"),
    ("disabled_edge", "some disabled"),
])
def test_opensta_timing_another_arc_fails(how, why):
    text = {
        "other_arc": XOR_B1.replace("  Disabled by constant\n", "").replace("Condition: B\n", "Condition: B\n  Disabled by constant\n"),
        "both_enabled": XOR_B1.replace("  Disabled by constant\n", ""),
        "none_enabled": XOR_B1.replace("  Condition: B\n", "  Disabled by constant\n  Condition: B\n"),
        "no_condition": XOR_B1.replace("  Condition: B\n", ""),
        "wrong_sense": XOR_B1.replace("  ^ -> v 0.05:0.05", "  ^ -> ^ 0.05:0.05"),
        "disabled_edge": XOR_B1.replace("  ^ -> v 0.05:0.05", "  ^ -> v 0.05:0.05 disabled"),
    }[how]
    assert text != XOR_B1
    got = problems(text)
    assert got and why in got[0], got


def test_a_condition_where_the_written_arc_has_none_fails():
    got = problems(XOR_B1.replace("  Disabled by constant\n", "").replace("  Condition: !B\n", "  Disabled by constant\n"),
                   pd.StageArc(None, "negative_unate"))
    assert len(got) == 1 and "the written arc none" in got[0]


@pytest.mark.parametrize("text", ["", "A -> X combinational\n  Condition:\n", "A -> X combinational\n  something else\n",
                                  "  ^ -> v 0.05:0.05\n", "A->X\n", XOR_B1 + "  Condition: A\n"])
def test_an_arc_report_not_read_fails(text):
    with pytest.raises(RunFailed):
        ps.parse_edges(text, "t")
    st = pd.Stage("xor2_1", "A", "X", "(A&!B) | (!A&B)", (("B", 1),), (("B", 1),))
    tp = pd.TimedPath("L", "p", (st, st), 0.01, 1, 0.08, "p")
    run_ = sta_run.StaRun({"a0_0": text, "a0_1": XOR_B1}, "")
    got = ps.stage_arc_problems([tp], run_, {"a0_0": (0, 0), "a0_1": (0, 1)}, {(0, 0): XOR_WANT, (0, 1): XOR_WANT}, "w")
    assert len(got) == 1 and "L path p stage 1 xor2_1.A B=1 (w)" in got[0]
    got = ps.stage_arc_problems([tp], sta_run.StaRun({"a0_1": XOR_B1}, ""), {"a0_0": (0, 0), "a0_1": (0, 1)},
                                {(0, 0): XOR_WANT, (0, 1): XOR_WANT}, "w")
    assert len(got) == 1 and "stage 1" in got[0]


# ---------------------------------------------------------------- the gate's verdict over the config's paths
def config_base():
    planned, spice, sta, expected = [], [], [], {}
    for lib in LIBS:
        for p in pg.timed_paths(lib):
            planned.append((lib, p.name))
            for e in common.EDGES:
                expected[(lib, p.name, e)] = p.edges(e)
                spice.append(pg.SpicePath(lib, p.name, e, 0.4))
                sta += [pg.StaPath(lib, p.name, e, a, 0.4, p.edges(e)) for a in (pg.NOMINAL, *common.ANALYSES)]
    return planned, spice, sta, expected


@pytest.mark.parametrize("name", sorted(HAND_EDGES))
def test_one_new_path_failing_alone_fails_the_gate(name, nothing_left_out):
    """The config's paths with no cell left out (the `nothing_left_out` fixture): one new path (at the
    greatest fanout and the fastest input slew) past the limit in one library, edge and analysis fails
    the gate alone."""
    fanouts, slews, _ = pd.path_grid(common.settings())
    planned, spice, sta, expected = config_base()
    assert {(lib, pd.variant_name(n, f, s)) for lib in LIBS for n in HAND_EDGES for f in fanouts
            for s in slews} <= set(planned)
    assert pg.judge_paths(planned, spice, sta, expected, REL).passed
    variant = pd.variant_name(name, max(fanouts), min(slews))
    for a, sign in ((pg.NOMINAL, 1), (pg.NOMINAL, -1), ("min", 1), ("min", -1), ("max", 1), ("max", -1)):
        bad = [dataclasses.replace(s, delay_ns=0.4 * (1 + sign * REL * 1.001))
               if (s.library, s.path, s.edge, s.analysis) == ("sky130_fd_sc_hdll", variant, "fall", a) else s for s in sta]
        v = pg.judge_paths(planned, spice, bad, expected, REL)
        assert not v.passed and len(v.failures) == 1, (a, sign, v.failures)
        assert f"sky130_fd_sc_hdll path {variant} input fall {a}" in v.failures[0]


def test_one_stage_on_another_arc_fails_the_gate_alone():
    planned, spice, sta, expected = config_base()
    bad = problems(XOR_B1.replace("  Disabled by constant\n", ""))
    v = pg.judge_paths(planned, spice, sta, expected, REL, bad)
    assert not v.passed and v.failures == bad and len(v.compared) == 6 * len(planned)


# ---------------------------------------------------------------- OpenSTA on the written libraries
def liberty_of(lib):
    try:
        return written.written_liberty(lib, common.corner_of(None).name)
    except KipinError as exc:
        pytest.fail(f"this test needs Kipin's written libraries under {paths.build_dir()}: {exc}")


def full_liberty_of(request, lib):
    """The library of every cell of config/cells.txt written from the build's results (tests/full_library.py)
    with an empty left-out list for the test, so that the config's new paths are timed on it."""
    request.getfixturevalue("nothing_left_out")
    return request.getfixturevalue("full_libraries")[(lib, common.corner_of(None).name)]


SOURCES = ("written", "full")


def library_for(request, source, lib):
    return liberty_of(lib) if source == "written" else full_liberty_of(request, lib)


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("lib", LIBS)
def test_written_arcs_of_the_new_stages(lib, source, request):
    """On the written library (the paths through its cells) and on the library of every listed cell
    (every path of the config, the new cells among them)."""
    liberty = library_for(request, source, lib)
    tps = pg.timed_paths(lib)
    if source == "full":
        assert set(NEW) <= {s.cell for p in tps for s in p.stages}
    want = pd.stage_arcs(liberty, tps)
    for (i, j), arc in want.items():
        s = tps[i].stages[j]
        if s.cell in ("xor2_1", "mux2i_1", "a22oi_1"):
            assert arc.when and states.evaluate(arc.when, {**dict(s.held), s.pin: 0}) == 1, (s, arc)
        elif s.cell in ("einvp_1", "inv_2", "buf_1", "inv_8", "nand2_1"):
            assert arc.when is None, (s, arc)
        follows = tps[i].edges("rise")[j] == ("rise" if j == 0 else tps[i].edges("rise")[j - 1])
        assert arc.sense == ("positive_unate" if follows else "negative_unate"), (s, arc)


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("lib", LIBS)
def test_opensta_picks_the_written_arc_at_each_stage(lib, source, tmp_path, request):
    """With the side inputs as case constants, OpenSTA has exactly the written arc enabled at every
    stage; without them, every stage with more than one arc fails. On the written library, the paths
    through its cells (at least one path); on the library of every listed cell, every path of the
    config, with at least six stages on a `when` arc."""
    liberty = library_for(request, source, lib)
    tps = pg.timed_paths(lib)
    assert tps
    want = pd.stage_arcs(liberty, tps)
    text, drive, cases, loads, queries, where, arcs, arc_where = ps.sta_netlist(lib, tps)
    assert len(arcs) == sum(len(p.stages) for p in tps) and len(cases) == sum(len(s.held) for p in tps for s in p.stages)
    tr = tps[0].slew_ns          # each drive port carries its own path's slew (sta_netlist's pairs)
    assert all(isinstance(d, tuple) and len(d) == 2 for d in drive)
    run_ = sta_run.run_sta(tmp_path / "cases", liberty, text, ps.TOP, tr, drive, cases, loads, queries[:1], arcs=arcs)
    assert ps.stage_arc_problems(tps, run_, arc_where, want, "t") == []
    run_ = sta_run.run_sta(tmp_path / "none", liberty, text, ps.TOP, tr, drive, [], loads, queries[:1], arcs=arcs)
    got = ps.stage_arc_problems(tps, run_, arc_where, want, "t")
    n_when = sum(1 for a in want.values() if a.when)
    assert len(got) == n_when and all("enabled arcs" in g for g in got), got
    if source == "full":
        assert n_when >= 6, want


# ---------------------------------------------------------------- fanouts and input slews (paths_def, paths_spice, paths_sta)
ROWS = [{"name": "r1", "stages": ["inv_2.A", "nand2_1.A B=1", "buf_1.A", "inv_2.A"], "load_pF": 0.01},
        {"name": "r2", "stages": ["inv_2.A", "nand2_1.B"], "load_pF": 0.02}]
GRID = {"path_fanouts": [1, 3], "path_slews_ns": [0.02, 0.08, 0.6], "fanout_output_load_pF": 0.005}


def with_grid(monkeypatch, **changes) -> dict:
    """common.settings() with [direct] path_fanouts, path_slews_ns and fanout_output_load_pF set (GRID
    and changes; a value None removes the key), for the rest of the test."""
    conf = {**common.settings(), **GRID, **changes}
    conf = {k: v for k, v in conf.items() if v is not None}
    monkeypatch.setattr(common, "settings", lambda: conf)
    return conf


@pytest.mark.parametrize("lib", LIBS)
def test_timed_paths_give_every_row_at_every_fanout_and_slew(lib, monkeypatch, nothing_left_out):
    """Rows x fanouts x slews, in that order, named row/f<fanout>/<slew>ns, each with the row's stages
    and load; a row's own fanouts and slews_ns replace [direct]'s for that row."""
    with_grid(monkeypatch)
    tps = pg.timed_paths(lib, ROWS)
    want = [(r["name"], f, s) for r in ROWS for f in GRID["path_fanouts"] for s in GRID["path_slews_ns"]]
    assert [(p.row, p.fanout, p.slew_ns) for p in tps] == want
    assert [p.name for p in tps] == [f"{r}/f{f}/{s:g}ns" for r, f, s in want]
    assert [p.name for p in tps][:3] == ["r1/f1/0.02ns", "r1/f1/0.08ns", "r1/f1/0.6ns"]
    assert len({p.name for p in tps}) == len(tps)
    for p in tps:
        row = next(r for r in ROWS if r["name"] == p.row)
        assert [f"{s.cell}.{s.pin}" for s in p.stages] == [t.split()[0] for t in row["stages"]]
        assert p.load_pF == row["load_pF"] and p.library == lib
    own = [{**ROWS[1], "fanouts": [2], "slews_ns": [0.3]}]
    assert [(p.name, p.fanout, p.slew_ns) for p in pg.timed_paths(lib, own)] == [("r2/f2/0.3ns", 2, 0.3)]


def test_variant_name():
    assert pd.variant_name("nand_a", 3, 0.02) == "nand_a/f3/0.02ns"
    assert pd.variant_name("nand_a", 1, 0.6) == "nand_a/f1/0.6ns"
    assert pd.variant_name("x", 1, 0.08) != pd.variant_name("x", 3, 0.08) != pd.variant_name("x", 1, 0.6)


def test_path_grid_reads_the_config():
    assert pd.path_grid(GRID) == ((1, 3), (0.02, 0.08, 0.6), 0.005)
    assert pd.path_grid(GRID, {"fanouts": [2]}) == ((2,), (0.02, 0.08, 0.6), 0.005)
    assert pd.path_grid(GRID, {"slews_ns": [0.1]}) == ((1, 3), (0.1,), 0.005)


@pytest.mark.parametrize("change, what", [
    ({"path_fanouts": [0, 3]}, "path_fanouts"), ({"path_fanouts": [-1]}, "path_fanouts"),
    ({"path_fanouts": [1.5]}, "path_fanouts"), ({"path_fanouts": [True]}, "path_fanouts"),
    ({"path_fanouts": [1, 1]}, "path_fanouts"), ({"path_fanouts": []}, "path_fanouts"),
    ({"path_fanouts": 3}, "path_fanouts"), ({"path_fanouts": None}, "path_fanouts"),
    ({"path_slews_ns": [-0.02]}, "path_slews_ns"), ({"path_slews_ns": [0.0]}, "path_slews_ns"),
    ({"path_slews_ns": [0.02, "x"]}, "path_slews_ns"), ({"path_slews_ns": [0.02, 0.02]}, "path_slews_ns"),
    ({"path_slews_ns": []}, "path_slews_ns"), ({"path_slews_ns": None}, "path_slews_ns"),
    ({"fanout_output_load_pF": None}, "fanout_output_load_pF"), ({"fanout_output_load_pF": 0}, "fanout_output_load_pF"),
    ({"fanout_output_load_pF": -0.005}, "fanout_output_load_pF"),
    ({"fanout_output_load_pF": "5fF"}, "fanout_output_load_pF"),
])
def test_path_grid_rejects_bad_config(change, what):
    conf = {k: v for k, v in {**GRID, **change}.items() if v is not None}
    with pytest.raises(KipinError, match=what):
        pd.path_grid(conf)


@pytest.mark.parametrize("row", [{"fanouts": [0]}, {"fanouts": [2, 2]}, {"slews_ns": [-0.1]}, {"slews_ns": []}])
def test_path_grid_rejects_a_bad_row_grid(row):
    with pytest.raises(KipinError):
        pd.path_grid(GRID, row)


@pytest.mark.parametrize("change", [{"path_fanouts": [0, 3]}, {"path_slews_ns": [-0.08]},
                                    {"fanout_output_load_pF": None}])
def test_timed_paths_reject_bad_config(change, monkeypatch, nothing_left_out):
    with_grid(monkeypatch, **change)
    with pytest.raises(KipinError):
        pg.timed_paths("sky130_fd_sc_hdll", ROWS)


def test_settings_need_the_path_grid(monkeypatch):
    """config/kipin.toml [direct] without fanout_output_load_pF (or either list) is an error naming it;
    the gone transition_ns is not read."""
    from kipin import inputs
    full = inputs.settings()
    for key in ("path_slews_ns", "path_fanouts", "fanout_output_load_pF"):
        cut = {**full, "direct": {k: v for k, v in full["direct"].items() if k != key}}
        monkeypatch.setattr(common.inputs, "settings", lambda cut=cut: cut)
        with pytest.raises(KipinError, match=key):
            common.settings()
    assert "transition_ns" not in full["direct"]


def grid_paths(monkeypatch, lib, fanouts, slews):
    with_grid(monkeypatch, path_fanouts=fanouts, path_slews_ns=slews)
    return pg.timed_paths(lib, ROWS[:1])


def x_lines(deck: str) -> dict[str, list[str]]:
    """{instance name: its tokens} of the deck's path instances (X lines named Xp<path>_..., not the
    transistors of the cells' subcircuits)."""
    out = {}
    for line in deck.splitlines():
        if re.match(r"Xp\d+_", line):
            t = line.split()
            out[t[0]] = t
    return out


@pytest.mark.parametrize("lib", LIBS)
def test_spice_deck_of_fanout_3_loads_each_net_between_stages_with_3_pins(lib, monkeypatch, tmp_path, nothing_left_out):
    """r1 (4 stages) at fanout 3: each of the 3 nets between stages drives the next stage's pin on the
    path and 2 copies of it held at the same levels, each copy's output loaded by
    fanout_output_load_pF; the path's input net drives one pin; fanout 1 has no copy."""
    from kipin.gates import paths_spice
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))
    (p3,) = grid_paths(monkeypatch, lib, [3], [0.08])
    conf = common.settings()
    deck, names = paths_spice.spice_deck(lib, common.corner_of(None), [p3], conf)
    xs = x_lines(deck)
    n = len(p3.stages)
    extra = sorted(k for k in xs if "_x" in k)
    assert extra == sorted(f"Xp0_{j}_x{k}" for j in range(1, n) for k in (1, 2))
    assert sum(1 for t in xs.values() if "path_in" in t[1:-1]) == 1
    for j in range(1, n):
        net = f"p0_s{j - 1}"
        loads = [k for k, t in xs.items() if net in t[1:-1] and k != f"Xp0_{j - 1}"]
        assert sorted(loads) == sorted([f"Xp0_{j}", f"Xp0_{j}_x1", f"Xp0_{j}_x2"]), (net, loads)
        for k in (1, 2):
            # the same cell, pin net and side-input levels as the stage on the path; its own output
            mine, path = xs[f"Xp0_{j}_x{k}"], xs[f"Xp0_{j}"]
            assert mine[-1] == path[-1]
            assert [a for a in mine[1:-1] if a != f"p0_s{j}_x{k}"] == [a for a in path[1:-1] if a != f"p0_s{j}"]
            assert f"Cx0_{j}_{k} p0_s{j}_x{k} 0 {common.num(conf['fanout_output_load_pF'] * 1e-12)}" in deck
    assert len([line for line in deck.splitlines() if line.startswith("Cx")]) == 2 * (n - 1)
    (p1,) = grid_paths(monkeypatch, lib, [1], [0.08])
    deck1, _ = paths_spice.spice_deck(lib, common.corner_of(None), [p1], common.settings())
    assert not [k for k in x_lines(deck1) if "_x" in k] and "\nCx" not in deck1
    assert len(x_lines(deck1)) == n


@pytest.mark.parametrize("lib", LIBS)
def test_spice_deck_refuses_paths_of_two_slews(lib, monkeypatch, tmp_path, nothing_left_out):
    from kipin.gates import paths_spice
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))
    tps = grid_paths(monkeypatch, lib, [1], [0.02, 0.6])
    assert {p.slew_ns for p in tps} == {0.02, 0.6}
    with pytest.raises(KipinError, match="one input slew"):
        paths_spice.spice_deck(lib, common.corner_of(None), tps, common.settings())
    deck, _ = paths_spice.spice_deck(lib, common.corner_of(None), tps[:1], common.settings())
    assert deck


@pytest.mark.parametrize("lib", LIBS)
def test_sta_netlist_of_fanout_3_holds_the_copies_and_each_paths_slew(lib, monkeypatch, nothing_left_out):
    """The Verilog of r1 at fanout 3: each net between stages loads the path's stage and 2 copies of
    it with the same side-input ports (none on the input net); the drive ports come as (port, slew)
    pairs, each path's own input slew."""
    with_grid(monkeypatch, path_fanouts=[1, 3], path_slews_ns=[0.02, 0.6])
    tps = pg.timed_paths(lib, ROWS[:1])
    assert [(p.fanout, p.slew_ns) for p in tps] == [(1, 0.02), (1, 0.6), (3, 0.02), (3, 0.6)]
    text, drive, cases, loads, queries, where, arcs, arc_where = ps.sta_netlist(lib, tps)
    assert drive == [("in_0", 0.02), ("in_1", 0.6), ("in_2", 0.02), ("in_3", 0.6)]
    assert loads == [(f"out_{i}", 0.01) for i in range(4)]
    n = len(tps[0].stages)
    inst = {m.group(1): m.group(2) for m in re.finditer(r"^\S+ (s_\d+_\d+(?:_x\d+)?) \((.*)\);$", text, flags=re.M)}
    for i, p in enumerate(tps):
        extra = sorted(k for k in inst if k.startswith(f"s_{i}_") and "_x" in k)
        assert extra == (sorted(f"s_{i}_{j}_x{k}" for j in range(1, n) for k in (1, 2)) if p.fanout == 3 else [])
        assert sum(1 for c in inst.values() if f"({'in_' + str(i)})" in c) == 1
        for j in range(1, n):
            pin = p.stages[j].pin
            on_net = [k for k, c in inst.items() if f".{pin}(w_{i}_{j - 1})" in c]
            assert len(on_net) == p.fanout, (i, j, on_net)
            side = [c for c in inst[f"s_{i}_{j}"].split(", ") if c.startswith(".") and "(t_" in c]
            for k in range(1, p.fanout):
                assert [c for c in inst[f"s_{i}_{j}_x{k}"].split(", ") if "(t_" in c] == side
    # one arc query per stage on the path, none for the copies
    assert len(arcs) == sum(len(p.stages) for p in tps)
    assert not [a for a in arcs if "_x" in a[1]]
