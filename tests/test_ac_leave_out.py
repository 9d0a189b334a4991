"""7.2 in the main job's leave-out step (kipin.run.ac_misses), the AC gate's groups of written cells and
its cache of finished runs (kipin.gates.ac, kipin.gates.ac_run). Verdicts here are made up in the test
(TEST-ONLY numbers, no ngspice run)."""
from __future__ import annotations

import json

import pytest

from kipin import inputs, results, run
from kipin.gates import ac, ac_run
from kipin.gates.ac_plan import Key, Plan
from kipin.gates.ac_verdict import Item, Verdict

HD, HDLL, TT = "sky130_fd_sc_hd", "sky130_fd_sc_hdll", "tt_025C_1v80"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    monkeypatch.setenv("KIPIN_CACHE", str(tmp_path / "cache"))
    return tmp_path


def item(lib, kind, cell, error_fF, bound_fF=0.1, pin="A", state="-", part="total", ref_fF=2.0):
    k = Key(lib, TT, kind, cell, pin, state, "rise")
    err = None if error_fF is None else error_fF * 1e-3
    return Item(k, part, ref_fF * 1e-3, None if err is None else ref_fF * 1e-3 + err, bound_fF * 1e-3, err,
                err is not None and abs(err) <= bound_fF * 1e-3, "" if err is not None else "no reference figure")


def fake_judge(monkeypatch, items):
    monkeypatch.setattr(ac, "judge", lambda **kw: ({}, Verdict(all(i.ok for i in items), items, None, "made up")))


def corners():
    return [c for c in inputs.read_corners() if c.name == TT]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_of_a_listed_cell_leaves_it_out(build, monkeypatch, order):
    items = [item(HD, "plain", "einvp_1", 0.12), item(HD, "extracted", "einvp_1", 0.25, pin="TE"),
             item(HD, "plain", "xor2_1", 0.05)][::order]
    fake_judge(monkeypatch, items)
    rows = run.ac_misses(corners(), inputs.read_cells(), [])
    assert [(r["library"], r["cell"], r["gate"]) for r in rows] == [(HD, "einvp_1", "7.2")]
    assert "2.50 of the bound" in rows[0]["error"] and rows[0]["where"].startswith("extracted einvp_1 TE")
    assert results.left_out() == rows


def test_support_cells_are_never_left_out(build, monkeypatch):
    fake_judge(monkeypatch, [item(HDLL, "plain", "inv_2", 0.3), item(HDLL, "plain", "nand2_1", 0.3)])
    assert run.ac_misses(corners(), inputs.read_cells(), []) == []


def test_a_cell_7_3_left_out_keeps_its_row(build, monkeypatch):
    gone = [{"library": HDLL, "corner": TT, "cell": "xor2_1", "gate": "7.3", "error": "e", "where": "w"}]
    fake_judge(monkeypatch, [item(HDLL, "plain", "xor2_1", 0.3), item(HDLL, "plain", "mux2i_1", 0.2)])
    rows = run.ac_misses(corners(), inputs.read_cells(), gone)
    assert [r["cell"] for r in rows] == ["mux2i_1"]
    assert [r["cell"] for r in results.left_out()] == ["xor2_1", "mux2i_1"]


def test_an_item_without_a_figure_leaves_the_cell_out(build, monkeypatch):
    fake_judge(monkeypatch, [item(HD, "plain", "a22oi_1", None)])
    (row,) = run.ac_misses(corners(), inputs.read_cells(), [])
    assert row["cell"] == "a22oi_1" and row["error"].startswith("no figure to judge")


def test_groups_leave_out_the_left_out_cells(build):
    results.save_left_out([{"library": HD, "corner": TT, "cell": "einvp_1", "gate": "7.2"}])
    hd = {kind: cells for lib, _, kind, cells in ac.groups([TT]) if lib == HD}
    assert all("einvp_1" not in cells for cells in hd.values())
    assert all("einvp_1" in cells for lib, _, _, cells in ac.groups([TT]) if lib == HDLL)
    assert all("einvp_1" in cells for lib, _, _, cells in ac.groups([TT], include_left_out=True))
    listed = {c for _, _, _, cells in ac.groups([TT], roles={"listed"}) for c in cells}
    assert "inv_2" not in listed and "a22oi_1" in listed


def plan_with(deck, includes):
    return Plan(HD, TT, "plain", [], {"w0": (0.0, 1.0)}, {"rise": "w0", "fall": "w0"}, deck, includes)


def test_cache_key_follows_the_deck_and_the_netlists(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt x a\n.ends\n")
    k0 = ac_run.cache_key(plan_with("deck", [str(net)]), "init")
    assert k0 == ac_run.cache_key(plan_with("deck", [str(net)]), "init")
    assert k0 != ac_run.cache_key(plan_with("deck2", [str(net)]), "init")
    assert k0 != ac_run.cache_key(plan_with("deck", [str(net)]), "init2")
    net.write_text(".subckt x a b\n.ends\n")
    assert k0 != ac_run.cache_key(plan_with("deck", [str(net)]), "init")


def test_cache_key_names_a_netlist_by_its_contents_not_its_path(tmp_path):
    """A planted fault's copy makes its netlists under its own build folder: the same netlist at
    another path gives the same key, a changed one another key (kipin.ngspice.cache_key does the same)."""
    main, copy = tmp_path / "build" / "n.spice", tmp_path / "build" / "faults" / "F1" / "repo" / "build" / "n.spice"
    for f in (main, copy):
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(".subckt x a\n.ends\n")
    deck = '* ac\n.include "{}"\nXa a x\n.end\n'
    k0 = ac_run.cache_key(plan_with(deck.format(main), [str(main)]), "init")
    assert ac_run.cache_key(plan_with(deck.format(copy), [str(copy)]), "init") == k0
    copy.write_text(".subckt x a b\n.ends\n")
    assert ac_run.cache_key(plan_with(deck.format(copy), [str(copy)]), "init") != k0
    # the rest of the deck's text still counts
    assert ac_run.cache_key(plan_with(deck.format(main).replace("Xa", "Xb"), [str(main)]), "init") != k0


def test_a_finished_run_is_read_from_the_cache(build, monkeypatch):
    p = plan_with("* deck\n", [])
    ran = []

    def fake_run(p_, wd, init):
        ran.append(wd)
        for name in ac_run.data_files(p_):
            (wd / name).write_text(f"data of {name}\n")

    monkeypatch.setattr(ac_run, "_run", fake_run)
    ac_run.run_plan(p, build / "one")
    ac_run.run_plan(p, build / "two")
    assert len(ran) == 1
    for name in ac_run.data_files(p):
        assert (build / "two" / name).read_text() == f"data of {name}\n"
