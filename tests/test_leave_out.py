"""The main job leaves out a listed cell that misses 7.3 and never a support cell (kipin/run.py)."""
from types import SimpleNamespace

import pytest

from kipin import inputs, results, run
from kipin.gates import direct
from kipin.gates import direct_verdict

LIM = {"delay_rel": 0.05, "delay_abs_ps": 2.0}


def point(lib, cell, ratio, analysis="max", slew=0.2, factor=1.0):
    """A point `ratio` times the bound of 7.3 off ngspice (later for ratio > 0, earlier for < 0), judged
    either way as 7.3 (a) and (b) judge every point, at factor times the bound (a format-limit class)."""
    spice = 0.1
    err = ratio * max(LIM["delay_rel"] * spice, LIM["delay_abs_ps"] * 1e-3)
    return direct_verdict.Compared(lib, cell, "A", 8, "rise", analysis, "-", spice, spice + err, 0.1, slew,
                                   factor=factor, side="both")


def fake_run(points, failures=(), range_ends=()):
    def f(corner=None, *a, **k):
        v = direct_verdict.DirectVerdict(dict(LIM, range_rel=0.05))
        v.compared.extend(points)
        v.failures.extend(failures)
        v.range_ends.extend(range_ends)
        return SimpleNamespace(verdict=v)
    return f


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    return tmp_path


def test_listed_cell_past_its_limit_is_left_out_support_cell_is_not(build, monkeypatch):
    hd, hdll = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
    monkeypatch.setattr(direct, "run", fake_run([point(hd, "inv_8", 1.01), point(hd, "inv_2", 3.0),
                                                 point(hdll, "inv_8", 0.99), point(hdll, "nand2_1", 1.5)]))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert [(r["library"], r["cell"]) for r in rows] == [(hd, "inv_8")]
    assert "1.01 of the limit" in rows[0]["error"]
    assert results.left_out(hd) == rows and results.left_out(hdll) == []


@pytest.mark.parametrize("ratio, out", [(1.001, True), (0.999, False), (-1.001, True), (-0.999, False)])
@pytest.mark.parametrize("analysis", ["min", "max", "nominal"])
def test_just_past_and_just_inside(build, monkeypatch, ratio, out, analysis):
    lib = "sky130_fd_sc_hdll"
    pts = [point(lib, "inv_8", 0.5, "min"), point(lib, "inv_8", ratio, analysis), point(lib, "inv_8", 0.2, "max")]
    monkeypatch.setattr(direct, "run", fake_run(pts))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert bool(rows) == out


NEW = ("mux2i_1", "a22oi_1", "xor2_1", "einvp_1")     # the listed cells of issue 7


@pytest.mark.parametrize("cell", NEW)
@pytest.mark.parametrize("analysis, ratio, out", [("nominal", 1.001, True), ("nominal", -1.001, True),
                                                  ("nominal", 0.999, False), ("nominal", -0.999, False),
                                                  ("min", 1.001, True), ("min", -1.001, True),
                                                  ("min", 0.999, False), ("min", -0.999, False),
                                                  ("max", 1.001, True), ("max", -1.001, True),
                                                  ("max", 0.999, False), ("max", -0.999, False)])
def test_one_point_of_a_new_listed_cell_past_its_limit_leaves_it_out_alone(build, monkeypatch, cell, analysis, ratio,
                                                                          out):
    """Among passing points of every new listed cell in both libraries, one point of one cell just past
    its bound (7.3 (a) and (b), either way) leaves that cell of that library out,
    with its figure; just inside, nothing is left out."""
    hd, hdll = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
    pts = [point(lib, c, 0.9, a) for lib in (hd, hdll) for c in NEW for a in ("min", "max", "nominal")]
    pts.insert(len(pts) // 2, point(hd, cell, ratio, analysis))
    monkeypatch.setattr(direct, "run", fake_run(pts))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert [(r["library"], r["cell"]) for r in rows] == ([(hd, cell)] if out else [])
    if out:
        assert f"{abs(ratio):.2f} of the limit" in rows[0]["error"] and f" {cell}/A " in rows[0]["where"]


@pytest.mark.parametrize("analysis", ["min", "max"])
@pytest.mark.parametrize("ratio", [3.0, -3.0])
def test_either_direction_leaves_a_cell_out(build, monkeypatch, analysis, ratio):
    """min analysis three bounds earlier or later, max likewise: past 7.3 (b) either way, the cell is
    left out with that figure."""
    lib = "sky130_fd_sc_hdll"
    pts = [point(lib, "inv_8", ratio, analysis), point(lib, "inv_8", 0.5, "nominal")]
    monkeypatch.setattr(direct, "run", fake_run(pts))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert [(r["cell"], r["library"]) for r in rows] == [("inv_8", lib)]
    assert "3.00 of the limit" in rows[0]["error"] and f" {analysis} " in rows[0]["where"]


@pytest.mark.parametrize("analysis", ["min", "max", "nominal"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_point_of_a_format_limit_class_is_judged_at_its_factor(build, monkeypatch, analysis, sign):
    """A point of a class of factor 2 (7.3 (c): a nominal or a range end) 1.5 times the bound off
    stays in (0.75 of its wider bound); 2.1 times leaves the cell out, its figure over the wider bound."""
    lib = "sky130_fd_sc_hdll"
    monkeypatch.setattr(direct, "run", fake_run([point(lib, "inv_8", sign * 1.5, analysis, factor=2.0)]))
    assert run.leave_out_misses(inputs.read_corners(), inputs.read_cells()) == []
    monkeypatch.setattr(direct, "run", fake_run([point(lib, "inv_8", sign * 2.1, analysis, factor=2.0)]))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert [r["cell"] for r in rows] == ["inv_8"] and "1.05 of the limit" in rows[0]["error"]


def test_the_worst_point_is_recorded_whatever_the_order(build, monkeypatch):
    lib = "sky130_fd_sc_hd"
    pts = [point(lib, "inv_8", 1.5), point(lib, "inv_8", 4.0), point(lib, "inv_8", 2.0)]
    for order in (pts, pts[::-1]):
        monkeypatch.setattr(direct, "run", fake_run(order))
        rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
        assert "4.00 of the limit" in rows[0]["error"]


def test_an_undecided_point_of_a_listed_cell_leaves_it_out(build, monkeypatch):
    lib = "sky130_fd_sc_hdll"
    monkeypatch.setattr(direct, "run", fake_run(
        [point(lib, "inv_8", 0.1)], [f"undecided {lib} inv_8/A x3 input rise min analysis (state -): load on the index"]))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert rows and rows[0]["error"] == "undecided"


@pytest.mark.parametrize("failing, kept", [("sky130_fd_sc_hdll", "sky130_fd_sc_hd"),
                                           ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")])
def test_a_failure_leaves_out_the_cell_of_its_own_library_only(build, monkeypatch, failing, kept):
    """One library's name is the start of the other's: a failure of one never leaves out the other's twin."""
    f = f"undecided {failing} einvp_1/TE x2 slew 0.2 ns input fall: no ngspice delay in state(s) A=1,Z=0"
    monkeypatch.setattr(direct, "run", fake_run([point(kept, "einvp_1", 0.1)], [f]))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert [(r["library"], r["cell"], r["error"]) for r in rows] == [(failing, "einvp_1", "undecided")]


def test_the_list_starts_afresh(build, monkeypatch):
    results.save_left_out([{"library": "sky130_fd_sc_hd", "corner": "tt_025C_1v80", "cell": "inv_8",
                            "gate": "7.3", "error": "old", "where": "old"}])
    seen = {}

    def f(corner=None, *a, **k):
        seen["left"] = results.left_out()
        v = direct_verdict.DirectVerdict(dict(LIM))
        v.compared.append(point("sky130_fd_sc_hd", "inv_2", 0.1))
        return SimpleNamespace(verdict=v)

    monkeypatch.setattr(direct, "run", f)
    assert run.leave_out_misses(inputs.read_corners(), inputs.read_cells()) == []
    assert seen["left"] == [] and results.left_out() == []


def test_the_leave_out_step_loads_every_written_cell(build, monkeypatch):
    """7.3's leave-out run loads every written cell (roles None): the support cells' range room is
    what 7.4's leave-out run measures its format limit on; only listed cells are ever left out
    (test_listed_cell_past_its_limit_is_left_out_support_cell_is_not)."""
    calls = []

    def f(corner=None, *a, **k):
        calls.append(k.get("roles"))
        return SimpleNamespace(verdict=direct_verdict.DirectVerdict(dict(LIM)))
    monkeypatch.setattr(direct, "run", f)
    run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert calls and all(r is None for r in calls)


def test_plan_by_role():
    lib = "sky130_fd_sc_hdll"
    listed = {c.cell for c in direct.plan(lib, (1,), (0.2,), {"listed"})}
    support = {c.cell for c in direct.plan(lib, (1,), (0.2,), {"support"})}
    every = {c.cell for c in direct.plan(lib, (1,), (0.2,))}
    roles = {e.names[lib]: e.role for e in inputs.read_cells()}
    assert listed == {c for c, r in roles.items() if r == "listed"} - {r["cell"] for r in results.left_out(lib)}
    assert support == {c for c, r in roles.items() if r == "support"}
    assert every == listed | support


def test_plan_covers_every_slew_and_copy_count():
    lib = "sky130_fd_sc_hdll"
    one = direct.plan(lib, (1,), (0.2,), {"support"})
    many = direct.plan(lib, (1, 2, 3), (0.02, 0.2, 0.6), {"support"})
    assert len(many) == 9 * len(one)
    assert {(k.copies, k.slew_ns) for k in many} == {(n, s) for n in (1, 2, 3) for s in (0.02, 0.2, 0.6)}
    assert [k.index for k in many] == list(range(len(many)))


@pytest.mark.parametrize("end", ["min", "max"])
@pytest.mark.parametrize("rel", [-0.0501, 0.0501, -0.9, 9.0])
@pytest.mark.parametrize("order", [1, -1])
def test_a_range_end_past_its_limit_does_not_leave_a_listed_cell_out_a_judged_point_does(build, monkeypatch, end,
                                                                                          rel, order):
    """7.3 (b): a range end of a listed cell just or far past 5 % of the delay-effective capacitance,
    either side, is a figure given, not judged: with the cell's judged points within their bound,
    nothing is left out. A judged (b) delay point of that cell just past its bound, later or earlier,
    leaves it out with that point's figure, its items the delay points alone (no range end); just
    inside, nothing; in both orders of the points."""
    lib = "sky130_fd_sc_hdll"
    r = direct_verdict.RangeEnd(lib, "inv_8", "A", "rise", end, 0.02 * (1 + rel), 0.02, 48)
    assert r.ratio(dict(LIM, range_rel=0.05)) > 1
    ok = [point(lib, "inv_8", 0.5, "min"), point(lib, "inv_8", -0.5, "max"), point(lib, "inv_8", 0.9, "nominal")]
    monkeypatch.setattr(direct, "run", fake_run(ok[::order], range_ends=[r]))
    assert run.leave_out_misses(inputs.read_corners(), inputs.read_cells()) == []
    assert results.left_out(lib) == []
    for ratio in (1.001, -1.001):
        pts = [*ok, point(lib, "inv_8", ratio, end)][::order]
        monkeypatch.setattr(direct, "run", fake_run(pts, range_ends=[r]))
        rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
        assert [(x["library"], x["cell"]) for x in rows] == [(lib, "inv_8")]
        assert "1.00 of the limit" in rows[0]["error"] and "capacitance_range" not in rows[0]["where"]
        assert f" {end} " in rows[0]["where"] and "range end" not in rows[0]["error"]
        items = rows[0]["items"]
        assert [(it["part"], it["analysis"], it["judged"]) for it in items] == [("b", end, True)]
        monkeypatch.setattr(direct, "run", fake_run([*ok, point(lib, "inv_8", ratio * 0.998, end)][::order],
                                                    range_ends=[r]))
        assert run.leave_out_misses(inputs.read_corners(), inputs.read_cells()) == []


@pytest.mark.parametrize("failure, error", [
    ("undecided sky130_fd_sc_hdll inv_8/A rise_capacitance_range: 1 of 48 points have no delay-effective "
     "capacitance, first x8 slew 0.2 ns state -: not measured", "undecided"),
    ("undecided sky130_fd_sc_hdll inv_8/A rise_capacitance_range: no range written", "undecided"),
    ("sky130_fd_sc_hdll inv_8/A rise_capacitance_range: written (0.0, 0.02) is not two positive numbers",
     "failed"),
    ("sky130_fd_sc_hdll inv_8/A rise_capacitance_range: written min 21.0000 fF lies above its max 20.0000 fF "
     "(min and max change places)", "failed")])
def test_a_range_that_fails_leaves_a_listed_cell_out(build, monkeypatch, failure, error):
    """What 7.3 (b) still fails of a range (it cannot be compared, it is not two positive numbers, it
    is written min above max) leaves the listed cell out, named by that failure, whatever its range
    ends' figures; the other library's twin stays."""
    lib = "sky130_fd_sc_hdll"
    r = direct_verdict.RangeEnd(lib, "inv_8", "A", "rise", "max", 0.02, 0.02, 48)
    pts = [point(lib, "inv_8", 0.5), point("sky130_fd_sc_hd", "inv_8", 0.5)]
    monkeypatch.setattr(direct, "run", fake_run(pts, [failure], range_ends=[r]))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert [(x["library"], x["cell"], x["error"], x["where"]) for x in rows] == [(lib, "inv_8", error, failure)]


@pytest.mark.parametrize("order", [1, -1])
def test_format_text_names_each_pin_edge_in_a_fixed_order(order):
    """A left-out cell's 7.3 (c) figures, one per class (a pin edge's nominal, its range's min and max
    ends), by pin, pin edge and then nominal, range min, range max, whatever order they come in; an
    item without an end is a nominal's (records before issue 19), a written value not known is "-"."""
    cs = [{"pin": "A", "pin_edge": "rise", "end": "nominal", "best_pF": 0.019907, "best_ratio": 2.15,
           "nominal_pF": 0.01843, "kipin_ratio": 3.42},
          {"pin": "A", "pin_edge": "rise", "end": "max", "best_pF": 0.0205, "best_ratio": 1.10,
           "nominal_pF": 0.0211, "kipin_ratio": 1.30},
          {"pin": "A", "pin_edge": "fall", "best_pF": 0.014879, "best_ratio": 0.20, "nominal_pF": 0.014453,
           "kipin_ratio": None},
          {"pin": "A", "pin_edge": "rise", "end": "min", "best_pF": 0.0171, "best_ratio": 0.90,
           "nominal_pF": None, "kipin_ratio": 0.95}][::order]
    assert run.format_text(cs) == (
        "A fall nominal: best single value 14.879 fF at 0.20 of the bound, Kipin's nominal 14.453 fF at -; "
        "A rise nominal: best single value 19.907 fF at 2.15 of the bound, Kipin's nominal 18.430 fF at 3.42; "
        "A rise range min: best single value 17.100 fF at 0.90 of the bound, Kipin's range min not written at 0.95; "
        "A rise range max: best single value 20.500 fF at 1.10 of the bound, Kipin's range max 21.100 fF at 1.30")
    assert run.format_text([]) == ""


def test_a_left_out_cell_keeps_the_items_of_its_misses(build, monkeypatch):
    """Each row holds the 7.3 record items (kipin.gates.direct delay_item) of the cell's points past
    their limit, and no item of a point within it or of another cell: the faults gate reads them in a
    fault's copy where the leave-out step left out the cell of the fault's arc."""
    lib = "sky130_fd_sc_hd"
    pts = [point(lib, "inv_8", 1.5, "nominal"), point(lib, "inv_8", 0.5, "max"), point(lib, "inv_2", 3.0)]
    monkeypatch.setattr(direct, "run", fake_run(pts))
    rows = run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert [r["cell"] for r in rows] == ["inv_8"]
    items = rows[0]["items"]
    assert len(items) == 1 and items[0]["part"] == "a" and items[0]["analysis"] == "nominal"
    assert items[0]["ok"] is False and items[0]["judged"] is True
    assert abs(items[0]["sta_ns"] - items[0]["spice_ns"]) / items[0]["allowed_ns"] == pytest.approx(1.5)
    assert results.left_out(lib)[0]["items"] == items


def test_only_cells_restricts_the_loads_of_7_3():
    """python -m kipin.gates.direct --cell C (the faults gate in a fault's copy): the loads of C alone;
    a name not in the cell list, or a cell with no planned load (left out), is an error."""
    lib = "sky130_fd_sc_hdll"
    plans = {lib: direct.plan(lib, (1, 1), (0.2,))}
    got = direct.only_cells(plans, {"inv_2"})
    assert got[lib] and {k.cell for k in got[lib]} == {"inv_2"}
    with pytest.raises(direct.KipinError, match="no cell nosuch"):
        direct.only_cells(plans, {"nosuch"})
    with pytest.raises(direct.KipinError, match="no written cell"):
        direct.only_cells({lib: [k for k in plans[lib] if k.cell != "inv_8"]}, {"inv_8"})


# ---------------------------------------------------------------- the main job always runs its leave-out step
def test_the_main_job_characterises_every_cell_and_runs_its_leave_out_step(tmp_path, monkeypatch):
    """main_job takes the command alone (no option that only the planted faults' copies would set):
    it characterises every cell of every library and kind at every corner, runs 7.3's, then 7.2's, then
    7.4's leave-out step on the corners and cells, and records the cells they leave out. The steps are
    made up here (no ngspice run); the copies of kipin.gates.faults run this job as `python -m kipin run`."""
    import inspect
    import subprocess

    assert list(inspect.signature(run.main_job).parameters) == ["command"]
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))
    seen, steps = [], []
    monkeypatch.setattr(run, "lvs_all", lambda cells: {})
    monkeypatch.setattr(run.ngspice, "ngspice_exe", lambda: "ngspice")

    def fake(lib, kind, corner, cell, timing=True):
        seen.append((lib, kind, corner.name, cell))
        raise run.RunFailed("made up: no run in this test")

    monkeypatch.setattr(run.characterise, "characterise", fake)
    monkeypatch.setattr(run.subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, "", ""))
    row = {"library": "sky130_fd_sc_hdll", "corner": "tt_025C_1v80", "cell": "xor2_1", "gate": "7.3",
           "error": "+9.0 ps (+9.0%), 1.80 of the limit", "where": "x8"}

    def leave(corners, cells):
        steps.append(("7.3", [c.name for c in corners], len(cells)))
        return [row]

    def ac(corners, cells, gone):
        steps.append(("7.2", [c.name for c in corners], len(cells), list(gone)))
        return []

    def timed(corners, cells, gone):
        steps.append(("7.4", [c.name for c in corners], len(cells), list(gone)))
        return []

    monkeypatch.setattr(run, "leave_out_misses", leave)
    monkeypatch.setattr(run, "ac_misses", ac)
    monkeypatch.setattr(run, "paths_misses", timed)
    m = run.main_job("pytest")
    corners, cells = inputs.read_corners(), inputs.read_cells()
    want = {(lib, kind, c.name, e.names[lib]) for c in corners for lib in inputs.libraries()
            for kind in inputs.library(lib)["kinds"] for e in cells}
    assert set(seen) == want and len(seen) == len(want)
    names = [c.name for c in corners]
    assert steps == [("7.3", names, len(cells)), ("7.2", names, len(cells), [row]), ("7.4", names, len(cells), [row])]
    assert any(lo.get("section") == "7.3" and lo["cell"] == "xor2_1" and "missed 7.3" in lo["reason"]
               for lo in m["left_out"])
