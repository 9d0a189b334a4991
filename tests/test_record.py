"""Gate records name the run they judged; their state; the gate step and the check of `make test`
(kipin/gates/record.py, kipin/gates/runner.py, kipin/gates/check.py, the run record's run_id)."""
from __future__ import annotations

import json
import subprocess
import sys

import pytest

from kipin import inputs, ngspice, paths, run, sample
from kipin.errors import KipinError
from kipin.gates import check, record, runner

RUN = {"run_id": "0123abcd", "commit": "abc1234", "failed": [], "left_out": [], "lvs": {}}


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    monkeypatch.delenv("KIPIN_SAMPLE", raising=False)   # `make test` sets it; RUN names no sample
    (tmp_path / "run.json").write_text(json.dumps(RUN))
    return tmp_path


def write_all(ok=True):
    for name, section, _ in record.GATES:
        # a passing record holds what it judged (a pass with no item is garbled)
        record.write(name, section, ok, f"figure of {name}", "l", [{"judged": name}])


# ---------------------------------------------------------------- the list of gates
def test_gates_are_the_specifications_sections():
    assert record.GATES == (
        ("shipped", "7.1", "shipped tables"), ("ac", "7.2", "independent AC run"),
        ("direct", "7.3", "direct transistor runs"), ("paths", "7.4", "whole timed paths"),
        ("nldm", "7.5", "NLDM tables against own simulations"), ("tools", "8.1, 8.2", "OpenSTA and Yosys acceptance"),
        ("faults", "10", "planted faults"))
    spec = (paths.spec_dir() / "specification.md").read_text()
    for _, section, _ in record.GATES:
        for s in section.split(", "):
            assert f"\n{s} " in spec or f"## {s}. " in spec, s
    with pytest.raises(KipinError, match="no gate 'nokit'"):
        record.status("nokit")


# ---------------------------------------------------------------- what a record names
def test_record_names_the_run_and_the_code(build):
    p = record.write("shipped", "7.1", True, "f", "l", [{"x": 1}], "python -m kipin.gates.shipped")
    r = json.loads(p.read_text())
    assert r["run_id"] == RUN["run_id"] and r["run_commit"] == RUN["commit"]
    assert r["commit"] == record.commit() and r["commit"] != "unknown"
    assert r["command"] == "python -m kipin.gates.shipped" and r["items"] == [{"x": 1}]


@pytest.mark.parametrize("how", ["missing", "garbled", "no_run_id"])
def test_record_without_a_run_names_none(build, how):
    if how == "missing":
        (build / "run.json").unlink()
    elif how == "garbled":
        (build / "run.json").write_text("{cut")
    else:
        (build / "run.json").write_text(json.dumps({"commit": "abc1234"}))
    r = json.loads(record.write("ac", "7.2", True, "f", "l", [{"judged": "ac"}]).read_text())
    assert r["run_id"] is None
    assert record.status("ac").state == "stale"


def test_run_ids_differ_between_runs():
    ids = {run.new_run_id() for _ in range(100)}
    assert len(ids) == 100 and all(len(i) == 32 for i in ids)


def test_main_job_removes_the_last_run_record_first(build, monkeypatch):
    """A main job that stops half way leaves no run record, so every gate record reads stale."""
    write_all()
    assert all(s.state == "ok" for s in record.statuses())

    def no_ngspice():
        raise KipinError("ngspice is not on PATH")

    monkeypatch.setattr(ngspice, "ngspice_exe", no_ngspice)
    with pytest.raises(KipinError, match="ngspice"):
        run.main_job("pytest")
    assert not (build / "run.json").exists()
    assert {s.state for s in record.statuses()} == {"stale"}


# ---------------------------------------------------------------- the state of a record
def states():
    return {s.gate: s.state for s in record.statuses()}


def test_fresh_passing_records_are_ok(build):
    write_all()
    assert set(states().values()) == {"ok"}
    s = record.status("direct")
    assert (s.gate, s.section, s.title, s.reason) == ("direct", "7.3", "direct transistor runs", "figure of direct")
    assert s.record["run_id"] == RUN["run_id"]


def test_no_record_is_missing(build):
    assert set(states().values()) == {"missing"}


def test_failing_record_is_failing(build):
    write_all()
    record.write("paths", "7.4", False, "worst -11.0 %", "l", [])
    assert states() == {**{g[0]: "ok" for g in record.GATES}, "paths": "failing"}
    assert record.status("paths").reason == "worst -11.0 %"


def test_record_of_another_run_is_stale(build):
    write_all()
    data = json.loads(record.record_path("tools").read_text())
    data["run_id"] = "ffff0000"
    record.record_path("tools").write_text(json.dumps(data))
    assert states() == {**{g[0]: "ok" for g in record.GATES}, "tools": "stale"}
    assert "ffff0000" in record.status("tools").reason and RUN["run_id"] in record.status("tools").reason


@pytest.mark.parametrize("gate_sample, run_sample", [(True, False), (False, True)])
def test_record_of_another_sample_is_stale(build, monkeypatch, gate_sample, run_sample):
    """A gate judged on CI's sample of points while the run ran every point, or the other way round."""
    sample_file = paths.CONFIG / "ci_sample.toml"
    (build / "run.json").write_text(json.dumps({**RUN, "sample": None}))   # the run on every point
    if run_sample:
        monkeypatch.setenv("KIPIN_SAMPLE", str(sample_file))
        (build / "run.json").write_text(json.dumps({**RUN, "sample": sample.describe()}))
        monkeypatch.delenv("KIPIN_SAMPLE")
    write_all()
    if gate_sample:
        monkeypatch.setenv("KIPIN_SAMPLE", str(sample_file))
        record.write("nldm", "7.5", True, "figure of nldm", "l", [{"judged": "nldm"}])
    # the run on every point and nldm on the sample: nldm alone is stale; the run on the sample and
    # every gate on every point: all are stale
    want = {g[0]: ("stale" if run_sample or g[0] == "nldm" else "ok") for g in record.GATES}
    assert states() == want
    assert "sample" in record.status("nldm").reason


def test_a_run_record_naming_no_sample_is_not_compared(build, monkeypatch):
    """A run record without the key (written before samples were recorded) names none."""
    monkeypatch.setenv("KIPIN_SAMPLE", "config/ci_sample.toml")
    write_all()
    assert set(states().values()) == {"ok"}


def test_records_of_the_runs_sample_are_ok(build, monkeypatch):
    monkeypatch.setenv("KIPIN_SAMPLE", "config/ci_sample.toml")
    (build / "run.json").write_text(json.dumps({**RUN, "sample": sample.describe()}))
    write_all()
    assert set(states().values()) == {"ok"}
    assert record.status("direct").record["sample"]["file"] == "config/ci_sample.toml"


@pytest.mark.parametrize("how", ["no_run_record", "run_record_without_id", "garbled_run_record"])
def test_every_record_is_stale_without_a_current_run(build, how):
    write_all()
    if how == "no_run_record":
        (build / "run.json").unlink()
    elif how == "run_record_without_id":
        (build / "run.json").write_text(json.dumps({"commit": "abc1234"}))
    else:
        (build / "run.json").write_text("[1, 2")
    assert set(states().values()) == {"stale"}


@pytest.mark.parametrize("garble", ["cut", "empty", "list", "no_ok", "ok_string", "no_items", "other_gate",
                                    "run_id_number"])
def test_garbled_record_is_garbled(build, garble):
    write_all()
    p = record.record_path("shipped")
    data = json.loads(p.read_text())
    if garble == "cut":
        p.write_text(p.read_text()[: len(p.read_text()) // 2])
    elif garble == "empty":
        p.write_text("")
    elif garble == "list":
        p.write_text("[]")
    elif garble == "no_ok":
        del data["ok"]
        p.write_text(json.dumps(data))
    elif garble == "ok_string":
        data["ok"] = "true"
        p.write_text(json.dumps(data))
    elif garble == "no_items":
        del data["items"]
        p.write_text(json.dumps(data))
    elif garble == "other_gate":
        data["gate"] = "ac"
        p.write_text(json.dumps(data))
    else:
        data["run_id"] = 12
        p.write_text(json.dumps(data))
    assert states() == {**{g[0]: "ok" for g in record.GATES}, "shipped": "garbled"}


def test_record_of_old_code_without_run_id_is_stale(build):
    write_all()
    p = record.record_path("faults")
    data = json.loads(p.read_text())
    del data["run_id"], data["run_commit"]
    p.write_text(json.dumps(data))
    assert record.status("faults").state == "stale"


def test_status_against_a_given_run_record(build):
    write_all()
    assert record.status("ac", RUN).state == "ok"
    assert record.status("ac", {**RUN, "run_id": "other"}).state == "stale"
    assert record.status("ac", None).state == "stale"


# ---------------------------------------------------------------- the check
def test_check_passes_only_when_every_record_is_ok(build, capsys):
    write_all()
    assert check.main([]) == 0
    out = capsys.readouterr().out
    assert out.count("\n  ok ") == len(record.GATES) and "every one ok" in out
    for name, section, _ in record.GATES:
        p = record.record_path(name)
        keep = p.read_text()
        p.unlink()
        assert check.main([]) == 1
        out = capsys.readouterr().out
        assert f"missing gate {section}" in out and f"1 of {len(record.GATES)} not ok: {name} missing" in out
        p.write_text(keep)
    record.write("faults", "10", False, "F2 not caught", "l", [])
    assert check.main([]) == 1
    assert "failing gate 10 planted faults (faults): F2 not caught" in capsys.readouterr().out
    assert not check.passed([])


def test_check_command_exit_status(build):
    env_run = [sys.executable, "-m", "kipin.gates.check"]
    assert subprocess.run(env_run, cwd=paths.REPO, capture_output=True).returncode == 1
    write_all()
    p = subprocess.run(env_run, cwd=paths.REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert len([ln for ln in p.stdout.splitlines() if ln.startswith("  ok ")]) == len(record.GATES)


# ---------------------------------------------------------------- the gate step
def test_every_gate_has_a_module_entry():
    conf = inputs.load_toml(runner.CONFIG)
    assert list(conf) == [g[0] for g in record.GATES]
    steps = runner.plan()
    assert [s.gate for s in steps] == [g[0] for g in record.GATES]
    assert steps[-1].gate == "faults", "the faults gate reads the 7.3 record: it runs last"


def test_plan_flags_a_missing_module_or_entry():
    conf = inputs.load_toml(runner.CONFIG)
    bad = {**conf, "ac": {"module": "kipin.gates.nokit"}}
    step = {s.gate: s for s in runner.plan(bad)}["ac"]
    assert step.problem == "module kipin.gates.nokit is not in the code"
    short = {k: v for k, v in conf.items() if k != "paths"}
    step = {s.gate: s for s in runner.plan(short)}["paths"]
    assert step.problem and "no [paths]" in step.problem
    with pytest.raises(KipinError, match="not in kipin.gates.record.GATES"):
        runner.plan({**conf, "nokit": {"module": "kipin.gates.shipped"}})
    with pytest.raises(KipinError, match="no gate nokit"):
        runner.plan(conf, only=["nokit"])
    assert [s.gate for s in runner.plan(conf, only=["tools", "shipped"])] == ["shipped", "tools"]


def test_gate_without_a_module_fails_and_leaves_no_record(build):
    write_all()
    step = runner.Step("nldm", "7.5", "NLDM tables against own simulations", "kipin.gates.nokit", (),
                       "module kipin.gates.nokit is not in the code")
    o = runner.run_step(step)
    assert not o.ok and not o.ran and o.state == "missing"
    assert not record.record_path("nldm").exists()
    assert record.status("nldm").state == "missing"
    assert runner.line(o).startswith("FAIL gate 7.5")


def _fake_gate(tmp_path, monkeypatch, body: str) -> runner.Step:
    """A gate module in a scratch package on the subprocess's path."""
    pkg = tmp_path / "fakegates"
    pkg.mkdir(exist_ok=True)
    (pkg / "__init__.py").write_text("")
    (pkg / "g.py").write_text(body)
    monkeypatch.setenv("PYTHONPATH", f"{tmp_path}:{paths.REPO}")
    return runner.Step("tools", "8.1, 8.2", "OpenSTA and Yosys acceptance", "fakegates.g")


WRITES = ("import sys\nfrom kipin.gates import record\n"
          "record.write('tools', '8.1, 8.2', {ok}, 'fig', 'l', [{{'judged': 'tools'}}])\nsys.exit({rc})\n")


@pytest.mark.parametrize("ok, rc, passes", [(True, 0, True), (False, 1, False), (True, 1, False)])
def test_gate_step_reads_the_record_the_gate_wrote(build, tmp_path, monkeypatch, ok, rc, passes):
    o = runner.run_step(_fake_gate(tmp_path, monkeypatch, WRITES.format(ok=ok, rc=rc)))
    assert o.ran and o.ok is passes and o.returncode == rc
    assert o.state == ("ok" if ok else "failing")


def test_gate_that_crashes_leaves_its_record_missing(build, tmp_path, monkeypatch):
    """The last verdict is removed before the gate runs: a crash never leaves it standing."""
    write_all()
    o = runner.run_step(_fake_gate(tmp_path, monkeypatch, "raise RuntimeError('crash')\n"))
    assert not o.ok and o.state == "missing" and o.returncode == 1
    assert any("exited with 1" in r for r in o.reasons)
