"""The benchmark's bookkeeping (kipin/bench.py): reading the ngspice process log and splitting CPU
time into model loading and simulation. No ngspice runs here; the numbers are made up."""
from __future__ import annotations

import json

import pytest

from kipin import bench, decks
from kipin.errors import KipinError

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"


def line(job, wall=10.0, user=9.0, sys_=1.0, rc=0, key="k"):
    return json.dumps({"job": job, "key": key, "wall_s": wall, "user_s": user, "sys_s": sys_, "rc": rc})


def test_group_of_job_names():
    assert bench.group_of(f"{HD}__inv_8 extracted tt_025C_1v80 pin capacitance halvings [0, 1]") == \
        (HD, "extracted", "tt_025C_1v80")
    with pytest.raises(KipinError):
        bench.group_of("something else")


def test_read_runs(tmp_path):
    p = tmp_path / "runs.jsonl"
    p.write_text("\n".join([line(f"{HD}__inv_8 plain tt_025C_1v80 timing halvings [0, 1]", user=7.5, sys_=0.5),
                            line(f"{HDLL}__nand2_1 plain tt_025C_1v80 timing halvings [2]", rc=1)]) + "\n")
    procs = bench.read_runs(p)
    assert [(x.library, x.kind, x.cpu_s, x.rc) for x in procs] == [(HD, "plain", 8.0, 0), (HDLL, "plain", 10.0, 1)]


@pytest.mark.parametrize("text", ["{not json}", json.dumps({"job": f"{HD}__inv_8 plain tt"}),
                                  line("no library here"), line(f"{HD}__inv_8 plain tt", user="x")])
def test_garbled_log_line_names_file_and_line(tmp_path, text):
    p = tmp_path / "runs.jsonl"
    p.write_text(line(f"{HD}__inv_8 plain tt_025C_1v80 x") + "\n" + text + "\n")
    with pytest.raises(KipinError) as exc:
        bench.read_runs(p)
    assert f"{p}:2" in str(exc.value)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(KipinError, match="no ngspice process log"):
        bench.read_runs(tmp_path / "none.jsonl")
    (tmp_path / "empty.jsonl").write_text("\n")
    with pytest.raises(KipinError, match="empty"):
        bench.read_runs(tmp_path / "empty.jsonl")


@pytest.mark.parametrize("loads", [(5.0, 2.0), (2.0, 5.0)])
def test_split_per_group_unequal_load_costs(loads):
    """Model-load CPU is processes x median load cost of each group; the groups' costs differ, and
    swapping them must change the split."""
    procs = [bench.Proc(f"{HD}__c{i} plain tt x", HD, "plain", "tt", "", 20.0, 20.0, 0) for i in range(3)]
    procs += [bench.Proc(f"{HDLL}__c plain tt x", HDLL, "plain", "tt", "", 30.0, 30.0, 0)]
    gs = bench.groups(procs)
    gs[(HD, "plain")].load_samples = [loads[0], loads[0] + 1, loads[0] - 0.5]   # median loads[0]
    gs[(HDLL, "plain")].load_samples = [loads[1]]
    t = bench.totals(gs)
    assert t["processes"] == 4 and t["cpu_s"] == pytest.approx(90.0)
    assert t["model_load_cpu_s"] == pytest.approx(3 * loads[0] + loads[1])
    assert t["simulation_cpu_s"] == pytest.approx(90.0 - 3 * loads[0] - loads[1])


def test_totals_without_load_measurement_fails():
    gs = bench.groups([bench.Proc(f"{HD}__c plain tt x", HD, "plain", "tt", "", 1.0, 1.0, 0)])
    with pytest.raises(KipinError):
        bench.totals(gs)


def test_load_parts_and_template():
    deck = "\n".join(["* title", '.lib "/m/sky130.lib.spice" tt', '.include "/n/cell.spice"', ".temp 25",
                      ".param vdd=1.8 tr=1", "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
                      "v0 in0 0 pwl(0 0 1 1)", "x0 in0 vgnd vgnd vpwr vpwr o0_y cell", "x1 in1 vgnd vgnd vpwr vpwr o1_y cell",
                      ".control", "tran 1p 1n", ".endc", ".end"])
    loads, body = bench.load_parts(deck)
    assert loads.splitlines() == ['.lib "/m/sky130.lib.spice" tt', '.include "/n/cell.spice"']
    assert body.splitlines() == [".param vdd=1.8 tr=1", "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
                                 "x0 in0 vgnd vgnd vpwr vpwr o0_y cell"]
    text = decks.fill("bench_load.sp", title="t", loads=loads, body="")
    assert '.lib "/m/sky130.lib.spice" tt' in text and "\nquit\n" in text
    assert "tran" not in text and "x0" not in text
    with pytest.raises(KipinError):
        bench.load_parts("* nothing\n.end\n")


def test_load_parts_of_a_deck_loading_the_section_lines():
    """A measurement deck loads the section's .param and .include lines (kipin/decks/models.sp): the
    load deck takes every one of them and the netlist, and none of the deck's own .param lines."""
    deck = "\n".join(["* title", "* Device models: section tt ...", ".param MC_MM_SWITCH=0", ".param corner_factor=1",
                      '.include "/k/continuous/models_fet.spice"', '.include "/k/corners/tt.spice"',
                      '.include "/n/cell.spice"', ".temp 25", ".options reltol=1e-4",
                      ".param vdd=1.8 tr=1 td=0.05", "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
                      "x0 in0 vgnd vgnd vpwr vpwr o0_y cell", ".control", "tran 1p 1n", ".endc", ".end"])
    loads, body = bench.load_parts(deck)
    assert loads.splitlines() == [".param MC_MM_SWITCH=0", ".param corner_factor=1",
                                  '.include "/k/continuous/models_fet.spice"', '.include "/k/corners/tt.spice"',
                                  '.include "/n/cell.spice"']
    assert body.splitlines() == [".param vdd=1.8 tr=1 td=0.05", "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
                                 "x0 in0 vgnd vgnd vpwr vpwr o0_y cell"]
    with pytest.raises(KipinError):
        bench.load_parts("* t\n.param a=1\n.temp 25\n.end\n")


def _results(root, lib, cell, halvings):
    p = root / lib / "tt_025C_1v80" / "plain" / f"{cell}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    data = {"library": lib, "corner": "tt_025C_1v80", "kind": "plain", "cell": cell, "pins": {}, "failed": []}
    if halvings is not None:
        data["halvings"] = halvings
    p.write_text(json.dumps(data))


def test_cell_costs_processes_cpu_and_halvings(tmp_path):
    procs = [bench.Proc(f"{HD}__inv_2 plain tt_025C_1v80 timing loads 1-4 halvings [0, 1]", HD, "plain",
                        "tt_025C_1v80", "", 5.0, 4.0, 0),
             bench.Proc(f"{HD}__inv_2 plain tt_025C_1v80 timing loads 1-4 halvings [2]", HD, "plain",
                        "tt_025C_1v80", "", 2.0, 1.5, 0),
             bench.Proc(f"{HDLL}__buf_1 plain tt_025C_1v80 pin capacitance all slews halvings [0, 1]", HDLL, "plain",
                        "tt_025C_1v80", "", 1.0, 0.5, 0)]
    _results(tmp_path, HD, "inv_2", {"pin capacitance": {"1": 10}, "timing": {"1": 300, "2": 7, "3": 1}})
    _results(tmp_path, HDLL, "buf_1", {"pin capacitance": {"1": 12, "2": 2}, "timing": {}})
    cells = bench.cell_costs(procs, tmp_path)
    a, b = cells[(HD, "plain", "tt_025C_1v80", "inv_2")], cells[(HDLL, "plain", "tt_025C_1v80", "buf_1")]
    assert (a.processes, a.cpu_s, a.most, a.halvings) == (2, 5.5, 3, {1: 310, 2: 7, 3: 1})
    assert (b.processes, b.cpu_s, b.most, b.halvings) == (1, 0.5, 2, {1: 12, 2: 2})
    text = bench.markdown("cmd", "abc", tmp_path / "r.jsonl", {}, {"processes": 3, "failed": 0, "cpu_s": 6.0,
                          "model_load_cpu_s": 0.3, "simulation_cpu_s": 5.7, "process_wall_s": 8.0}, None, 3, cells)
    assert f"| {HD} | plain | tt_025C_1v80 | inv_2 | 2 | 5.5 s | 3 | 1: 310, 2: 7, 3: 1 |" in text
    assert "5.0%; target at most 5%" in text


@pytest.mark.parametrize("halvings", [None, {}, {"timing": {"x": 1}}, {"timing": {"1": 2.5}}])
def test_cell_costs_without_a_halvings_record_fails(tmp_path, halvings):
    procs = [bench.Proc(f"{HD}__inv_2 plain tt_025C_1v80 timing loads 1-4 halvings [0, 1]", HD, "plain",
                        "tt_025C_1v80", "", 5.0, 4.0, 0)]
    _results(tmp_path, HD, "inv_2", halvings)
    with pytest.raises(KipinError, match="halvings"):
        bench.cell_costs(procs, tmp_path)


def test_cell_costs_without_results_fails(tmp_path):
    procs = [bench.Proc(f"{HD}__inv_2 plain tt_025C_1v80 timing x", HD, "plain", "tt_025C_1v80", "", 5.0, 4.0, 0)]
    with pytest.raises(KipinError, match="no results"):
        bench.cell_costs(procs, tmp_path)


def test_characterisation_span_from_process_end_times(tmp_path):
    p = tmp_path / "runs.jsonl"
    lines = [json.dumps({"job": f"{HD}__inv_2 plain tt_025C_1v80 x", "key": "k", "end": 1000.0 + e, "wall_s": 1.0,
                         "user_s": 1.0, "sys_s": 0.0, "rc": 0}) for e in (5.0, 42.5, 17.0)]
    p.write_text("\n".join(lines) + "\n")
    procs = bench.read_runs(p)
    assert bench.characterisation_span({"start": 1000.0}, procs) == pytest.approx(42.5)
    # a line without its end time: the span is not known, never a guess
    p.write_text("\n".join(lines + [line(f"{HD}__inv_2 plain tt_025C_1v80 x")]) + "\n")
    assert bench.characterisation_span({"start": 1000.0}, bench.read_runs(p)) is None
