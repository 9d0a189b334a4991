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
    "xor_a22oi": ("fall", "rise", "fall", "fall", "rise"),
    "mux_s_einvp": ("fall", "fall", "rise", "fall", "rise"),
    "listed_data": ("fall", "rise", "fall", "fall", "rise", "rise"),
}


@pytest.mark.parametrize("lib", LIBS)
def test_the_new_paths_parse_and_take_the_new_cells(lib, nothing_left_out):
    """The config's paths with no cell left out (the `nothing_left_out` fixture): the new paths are
    built, through the new cells, with the output edges written out in HAND_EDGES."""
    tps = {p.name: p for p in pg.timed_paths(lib)}
    assert set(HAND_EDGES) <= set(tps)
    cells = {s.cell for n in HAND_EDGES for s in tps[n].stages}
    assert set(NEW) <= cells
    for n, want in HAND_EDGES.items():
        assert tps[n].edges("rise") == want
        assert tps[n].edges("fall") == tuple(common.OPPOSITE[e] for e in want)
    stages = [s for p in tps.values() for s in p.stages]
    # xor2_1 and mux2i_1 S are timed in both of their senses; einvp_1 only enabled
    xor = {(s.pin, s.held) for s in stages if s.cell == "xor2_1"}
    assert {("A", (("B", 1),)), ("B", (("A", 0),)), ("A", (("B", 0),))} <= xor
    assert {s.held for s in stages if (s.cell, s.pin) == ("mux2i_1", "S")} == {(("A0", 1), ("A1", 0)), (("A0", 0), ("A1", 1))}
    assert {s.held for s in stages if s.cell == "einvp_1"} == {(("TE", 1),)}


@pytest.mark.parametrize("lib", LIBS)
def test_the_builds_paths_skip_exactly_those_through_left_out_cells(lib):
    """On the build (whichever cells its main job left out, kipin.results.left_out): every path of the
    config is either timed or skipped, a skipped path runs through a left-out cell and a timed one
    through none."""
    gone = {r["cell"] for r in results.left_out(lib)}
    rows = common.settings()["paths"]
    timed = {p.name: p for p in pg.timed_paths(lib)}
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
    tp = pd.TimedPath("L", "p", (st, st), 0.01)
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
    """The config's paths with no cell left out (the `nothing_left_out` fixture): one new path past
    the limit in one library, edge and analysis fails the gate alone."""
    planned, spice, sta, expected = config_base()
    assert {(lib, n) for lib in LIBS for n in HAND_EDGES} <= set(planned)
    assert pg.judge_paths(planned, spice, sta, expected, REL).passed
    sta = [dataclasses.replace(s, delay_ns=0.4 * (1 + REL * 1.001))
           if (s.library, s.path, s.edge, s.analysis) == ("sky130_fd_sc_hdll", name, "fall", pg.NOMINAL) else s for s in sta]
    v = pg.judge_paths(planned, spice, sta, expected, REL)
    assert not v.passed and len(v.failures) == 1 and f"sky130_fd_sc_hdll path {name} input fall nominal" in v.failures[0]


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
    tr = common.settings()["transition_ns"]
    run_ = sta_run.run_sta(tmp_path / "cases", liberty, text, ps.TOP, tr, drive, cases, loads, queries[:1], arcs=arcs)
    assert ps.stage_arc_problems(tps, run_, arc_where, want, "t") == []
    run_ = sta_run.run_sta(tmp_path / "none", liberty, text, ps.TOP, tr, drive, [], loads, queries[:1], arcs=arcs)
    got = ps.stage_arc_problems(tps, run_, arc_where, want, "t")
    n_when = sum(1 for a in want.values() if a.when)
    assert len(got) == n_when and all("enabled arcs" in g for g in got), got
    if source == "full":
        assert n_when >= 6, want
