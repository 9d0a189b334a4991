"""7.4 in the main job's leave-out step (kipin.run.paths_misses): the listed cell of a config row with a
point past the bound it is judged at is left out; a row of support cells alone, a point within its
bound (a waiver within the wider bound too) and an undecided point leave nothing out. Planted verdicts
on the config's real rows (no simulator); a row of two listed cells is refused."""
from __future__ import annotations

import json

import pytest

from kipin import inputs, results, run
from kipin.errors import KipinError
from kipin.gates import common
from kipin.gates import paths_def as pd
from kipin.gates import paths_gate as pg

REL = 0.10
HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    (tmp_path / "gates").mkdir()
    (tmp_path / "gates" / "leave_out_direct.json").write_text(json.dumps({"gate": "direct", "items": []}))
    return tmp_path


def planted(rel: dict, factor: dict | None = None, failures=()):
    """A fake paths_gate.run: every timed path of the config at ngspice 400 ps, OpenSTA at 400 ps x
    (1 + rel[(library, row, analysis)]) (0 where not given), judged at factor[...] x REL."""
    factor = factor or {}

    def fake(corner=None, libraries=None, *a, **k):
        libs = libraries or inputs.libraries()
        tps = {lib: pd.timed_paths(lib, required=False) for lib in libs}
        v = pg.PathVerdict(REL, format_factor=2.0)
        for lib in libs:
            for p in tps[lib]:
                for e in common.EDGES:
                    for a in pg.JUDGED:
                        r = rel.get((lib, p.row, a), 0.0)
                        c = pg.PathCompared(lib, p.name, e, a, 0.4, 0.4 * (1 + r), "both", factor.get((lib, p.row, a), 1.0))
                        v.compared.append(c)
                        if c.ratio(REL) > 1:
                            v.failures.append(f"{c.where()}: planted")
        v.failures.extend(failures)
        return pg.Result(v, [], [], common.corner_of(corner).name, libs, tps)
    return fake


def rows_of(monkeypatch, fake):
    monkeypatch.setattr(pg, "run", fake)
    return run.paths_misses(inputs.read_corners(), inputs.read_cells(), [])


@pytest.mark.parametrize("k, out", [(1.001, True), (0.999, False), (-1.001, True), (-0.999, False)])
@pytest.mark.parametrize("analysis", pg.JUDGED)
def test_the_listed_cell_of_a_row_past_its_limit_is_left_out(build, monkeypatch, k, out, analysis):
    rows = rows_of(monkeypatch, planted({(HDLL, "mux_m2", analysis): k * REL}))
    assert [(r["library"], r["cell"], r["gate"]) for r in rows] == ([(HDLL, "mux2i_1", "7.4")] if out else [])
    assert results.left_out(HDLL) == rows and results.left_out(HD) == []
    if out:
        assert "mux_m2/" in rows[0]["where"] and f"{analysis} {k * REL:+.2%}" in rows[0]["error"]
        assert rows[0]["items"] and all(not it["ok"] for it in rows[0]["items"])


@pytest.mark.parametrize("analysis", pg.ANALYSES)
def test_a_waiver_within_the_wider_bound_leaves_nothing_out_past_it_does(build, monkeypatch, analysis):
    s = {"min": -1, "max": 1}[analysis]
    key = (HD, "a22oi_q2", analysis)
    assert rows_of(monkeypatch, planted({key: s * REL * 1.9}, {key: 2.0})) == []
    (row,) = rows_of(monkeypatch, planted({key: s * REL * 2.01}, {key: 2.0}))
    assert (row["library"], row["cell"]) == (HD, "a22oi_1") and "wider bound" in row["error"]


@pytest.mark.parametrize("order", [1, -1])
def test_one_row_failing_alone_names_its_cell_in_both_orders(build, monkeypatch, order):
    """Two rows past the limit in two libraries, with the rest within it, given in both orders: each
    leaves out its own listed cell and no other; the row's worst figure is the one named."""
    rel = {(HD, "a22oi_q", "min"): -0.11, (HD, "a22oi_q", "max"): 0.13, (HDLL, "mux_m", "nominal"): 0.12}
    rel = dict(list(rel.items())[::order])
    rows = rows_of(monkeypatch, planted(rel))
    assert sorted((r["library"], r["cell"]) for r in rows) == [(HD, "a22oi_1"), (HDLL, "mux2i_1")]
    (hd,) = [r for r in rows if r["library"] == HD]
    assert hd["error"].startswith("max +13.00%")


def test_a_support_row_or_an_undecided_point_leaves_nothing_out(build, monkeypatch):
    """The support row past the limit, and a failure that is no compared point (undecided): nothing is
    left out; the gate step's 7.4 fails on them (it runs on every written cell)."""
    fake = planted({(HD, "support", "min"): -0.2},
                   failures=["undecided sky130_fd_sc_hdll path mux_m/f1/0.02ns input rise: no ngspice delay"])
    assert rows_of(monkeypatch, fake) == []


def test_the_step_needs_7_3s_range_room(build, monkeypatch):
    (build / "gates" / "leave_out_direct.json").unlink()
    monkeypatch.setattr(pg, "run", planted({}))
    with pytest.raises(KipinError, match="range room"):
        run.paths_misses(inputs.read_corners(), inputs.read_cells(), [])


def test_a_row_of_two_listed_cells_is_refused():
    row = {"name": "two", "stages": ["inv_2.A", "mux2i_1.A0 A1=1 S=0", "xor2_1.A B=1", "inv_2.A"], "load_pF": 0.01}
    with pytest.raises(KipinError, match="at most one"):
        pd.timed_paths(HDLL, [row])


def test_every_config_row_holds_at_most_one_listed_cell_and_each_listed_cell_has_a_row():
    """Each listed cell of the cell list (but dfrtp_1, sequential, not built: on the unmet list) is on
    a row of its own among support cells, so that no listed cell goes untimed because another is left out."""
    for lib in inputs.libraries():
        listed = pd.listed_cells(lib)
        rows = common.settings()["paths"]
        per_row = [set(pd.stage_cells(r)) & listed for r in rows]
        assert all(len(x) <= 1 for x in per_row)
        assert listed - {"dfrtp_1"} <= set().union(*per_row)


def test_a_run_that_cannot_finish_leaves_nothing_out_and_is_recorded(build, monkeypatch, capsys):
    """7.4's run raising (an OpenSTA query that finds no path, as in planted fault F6's copy): no cell
    is left out by it, the main job goes on, the step's record holds the failure."""
    def boom(*a, **k):
        raise KipinError("OpenSTA query p0_rise_min: No paths found.")
    monkeypatch.setattr(pg, "run", boom)
    assert run.paths_misses(inputs.read_corners(), inputs.read_cells(), []) == []
    data = json.loads((build / "gates" / "leave_out_paths.json").read_text())
    assert any("No paths found" in it.get("failure", "") and it["ok"] is False for it in data["items"])
    assert "leaves no cell out" in capsys.readouterr().err
