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
