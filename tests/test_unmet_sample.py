"""The unmet list's rows of what the run's sample leaves out and of the last run of every point (the
specification, section 11; kipin/sample.py left_out, kipin/full_run.py, kipin.unmet.sample_rows), and
the record `make gates-full` writes. Every sample file and full-run record here is made up for the
tests (TEST INPUT ONLY), written into the test's own folder; no ngspice runs.
"""
from __future__ import annotations

import hashlib
import json
import re
import subprocess
from pathlib import Path

import pytest

from kipin import full_run, paths, sample, unmet
from kipin.errors import KipinError
from kipin.gates import record

from makefile_recipe import recipe

RUN_ID = "run-of-this-test"
NOW = "0123456789ab"          # the made-up commit of the made-up run record


def sample_file(tmp_path: Path, text: str, name: str = "sample.toml") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def desc(p: Path) -> dict:
    return {"file": str(p), "sha256": hashlib.sha256(p.read_bytes()).hexdigest()[:16]}


def run_of(p: Path | None, commit: str = NOW, left_out=()) -> dict:
    return {"run_id": RUN_ID, "commit": commit, "sample": None if p is None else desc(p), "failed": [],
            "lvs": {}, "left_out": [{"library": lib, "corner": "tt_025C_1v80", "cell": c} for lib, c in left_out]}


def full_rec(commit: str = NOW, result: str = "pass", clean: bool = True, left_out=(), **over) -> dict:
    exits = {s: 0 for s, _ in full_run.STEPS}
    gates = {g[0]: "ok" for g in record.GATES}
    if result == "fail":
        exits["gates"] = 1
        gates["direct"] = "failing"
    rec = full_run.make(exits, {"run_id": "run-full", "commit": commit, "left_out": [
        {"library": lib, "corner": "tt_025C_1v80", "cell": c} for lib, c in left_out]}, gates, commit, clean,
        "2026-12-18T15:00:00+00:00")
    rec.update(over)
    return rec


# ---------------------------------------------------------------- what a sample leaves out
def test_ci_sample_leaves_out_copies_2_to_7_and_the_slew_0_2_in_each_step():
    los = sample.left_out(paths.CONFIG / "ci_sample.toml")
    assert [(lo.table, lo.section) for lo in los] == [("direct", "7.3"), ("direct", "7.3"), ("direct", "10")]
    assert "gate 7.3" in los[0].step and "leave-out step" in los[1].step and "faults gate" in los[2].step
    for lo in los:
        assert lo.count == 20 and lo.total == 24
        assert lo.text.startswith("copy counts 2, 3, 4, 5, 6, 7 at every driver slew and driver slew 0.2 ns at "
                                  "every copy count: 20 of the 24 (copy count, driver slew) pairs"), lo.text
        assert "the sample runs copies 1, 8 at slews 0.02, 0.6 ns" in lo.text


@pytest.mark.parametrize("text, count, words, absent", [
    ("[direct]\ncopies = [1, 2, 8]\n", 15, "copy counts 3, 4, 5, 6, 7 at every driver slew:", "driver slew 0.2"),
    ("[direct]\ncopies = [8, 1]\nslews_ns = [0.2]\n", 22,
     "copy counts 2, 3, 4, 5, 6, 7 at every driver slew and driver slews 0.02, 0.6 ns at every copy count", None),
    ("[direct]\ncopies = [1, 2, 3, 4, 5, 6, 7, 8]\nslews_ns = [0.02, 0.6]\n", 8,
     "driver slew 0.2 ns at every copy count: 8 of the 24", "copy counts"),
])
def test_a_different_sample_gives_different_points(tmp_path, text, count, words, absent):
    los = sample.left_out(sample_file(tmp_path, text))
    assert {lo.count for lo in los} == {count} and len(los) == 3
    assert all(words in lo.text for lo in los), los[0].text
    if absent:
        assert absent not in los[0].text


def test_a_sample_that_cuts_nothing_gives_no_row(tmp_path, monkeypatch):
    p = sample_file(tmp_path, "[direct]\ncopies = [1, 2, 3, 4, 5, 6, 7, 8]\n")
    assert {lo.count for lo in sample.left_out(p)} == {0}
    assert unmet.sample_rows(run_of(p), None) == []


@pytest.mark.parametrize("text, words", [
    ("[paths]\nfanouts = [1]\n", "table paths is read by no step"),
    ("[direct]\ncopies = [1, 8]\n[nokit]\nx = 1\n", "table nokit is read by no step"),
    ("copies = [1, 8]\n", "holds copies outside a table"),
    ("[direct]\ncopies = [1, 9]\n", "outside limits.toml [driver] copies_min..copies_max"),
    ("[direct]\ncopies = [1, 8]\nslews_ns = [0.3]\n", "not slews of limits.toml [driver] input_slews_ns"),
    ("[direct]\nslews_ns = [0.02]\n", "must hold copies"),
    ("[direct\ncopies = [1, 8]\n", "not valid TOML"),
])
def test_a_sample_file_that_cannot_be_read_fails(tmp_path, text, words):
    p = sample_file(tmp_path, text)
    with pytest.raises(KipinError, match=re.escape(words)):
        sample.left_out(p)
    with pytest.raises(KipinError, match=re.escape(words)):
        unmet.sample_rows(run_of(p), None)


def test_the_run_records_sample_file_is_checked(tmp_path):
    p = sample_file(tmp_path, "[direct]\ncopies = [1, 8]\n")
    run = run_of(p)
    assert sample.run_sample_file(run) == p
    p.write_text("[direct]\ncopies = [1, 7]\n")          # changed since the run
    with pytest.raises(KipinError, match="changed since the run"):
        unmet.sample_rows(run, None)
    p.unlink()
    with pytest.raises(KipinError, match="not there now"):
        unmet.sample_rows(run, None)
    with pytest.raises(KipinError, match="is not {file, sha256}"):
        unmet.sample_rows({**run, "sample": "config/ci_sample.toml"}, None)
    assert unmet.sample_rows(run_of(None), None) == []        # a run of every point leaves nothing out


def test_a_run_record_without_the_sample_key_says_so(tmp_path):
    run = run_of(None)
    del run["sample"]
    (row,) = unmet.sample_rows(run, None)
    assert row[1] == "11" and row[2].startswith("not known: the run record does not say whether it ran under a sample")
    assert "no run of every point is recorded" in row[2]


# ---------------------------------------------------------------- the rows with the last run of every point
def rows_for(tmp_path, text, full):
    return unmet.sample_rows(run_of(sample_file(tmp_path, text)), full)


def test_rows_say_plainly_that_no_run_of_every_point_is_recorded(tmp_path):
    rs = rows_for(tmp_path, "[direct]\ncopies = [1, 8]\n", None)
    assert [r[0] for r in rs] == [f"7.3's copy counts and driver slews the sample leaves out, in {lo.step}"
                                  for lo in sample.left_out(tmp_path / "sample.toml")]
    for r in rs:
        assert "copy counts 2, 3, 4, 5, 6, 7 at every driver slew" in r[2] and "[direct]" in r[2]
        assert "[direct]), not run in this run; no run of every point" in r[2]
        assert "no run of every point is recorded (reports/full_run.json does not exist; `make gates-full` writes it)" in r[2]
        assert "no run of every point exists for the libraries this run wrote" in r[2]


def test_rows_name_the_last_run_of_every_point_at_this_commit(tmp_path):
    (r, *_) = rows_for(tmp_path, "[direct]\ncopies = [1, 8]\n", full_rec())
    assert ("last run of every point: `make gates-full` at commit 0123456789ab on 2026-12-18T15:00:00+00:00, run "
            "run-full, passed") in r[2]
    assert "is of this run's commit, and it left out the same cells as this run" in r[2]


def test_rows_of_a_failed_or_dirty_run_of_every_point(tmp_path):
    (r, *_) = rows_for(tmp_path, "[direct]\ncopies = [1, 8]\n", full_rec(result="fail"))
    assert "FAILED (step gates (`python -m kipin.gates.runner`) exited 1; gate direct record failing)" in r[2]
    assert "that run failed: no passing run of every point exists for the libraries this run wrote" in r[2]
    (r, *_) = rows_for(tmp_path, "[direct]\ncopies = [1, 8]\n", full_rec(clean=False))
    assert "with uncommitted changes" in r[2] and "no run of every point is known for this run's code" in r[2]


@pytest.mark.parametrize("order", [1, -1])
def test_rows_when_the_run_of_every_point_left_out_other_cells(tmp_path, order):
    full = full_rec(left_out=[("sky130_fd_sc_hd", "inv_8"), ("sky130_fd_sc_hd", "xor2_1")][::order])
    run = run_of(sample_file(tmp_path, "[direct]\ncopies = [1, 8]\n"), left_out=[("sky130_fd_sc_hd", "inv_8")])
    (r, *_) = unmet.sample_rows(run, full)
    assert ("it left out sky130_fd_sc_hd tt_025C_1v80 inv_8, sky130_fd_sc_hd tt_025C_1v80 xor2_1 where this run left "
            "out sky130_fd_sc_hd tt_025C_1v80 inv_8: its libraries are not the ones this run wrote") in r[2]


def test_rows_of_a_run_of_every_point_at_another_commit(tmp_path, monkeypatch):
    full = full_rec(commit="fedcba987654")
    monkeypatch.setattr(full_run, "changed_files", lambda a, b: ["kipin/run.py", "config/kipin.toml"])
    (r, *_) = rows_for(tmp_path, "[direct]\ncopies = [1, 8]\n", full)
    assert ("this run's commit 0123456789ab differs from it in 2 files a run reads (kipin/run.py, config/kipin.toml): "
            "no run of every point exists for the libraries this run wrote") in r[2]
    monkeypatch.setattr(full_run, "changed_files", lambda a, b: [])
    (r, *_) = rows_for(tmp_path, "[direct]\ncopies = [1, 8]\n", full)
    assert "differs from it only in reports/, samples/, README.md" in r[2] and "left out the same cells" in r[2]
    monkeypatch.setattr(full_run, "changed_files", lambda a, b: None)
    (r, *_) = rows_for(tmp_path, "[direct]\ncopies = [1, 8]\n", full)
    assert "is not known (git cannot compare them here)" in r[2]


def git(repo: Path, *args: str) -> str:
    out = subprocess.run(["git", "-C", str(repo), "-c", "user.name=kipin-test", "-c", "user.email=test@kipin.invalid",
                          *args], capture_output=True, text=True, check=True)
    return out.stdout.strip()


def test_changed_files_leave_out_what_a_run_does_not_read(tmp_path, monkeypatch):
    """In a made-up git repository (TEST INPUT ONLY): a commit changing reports/, samples/ and README.md
    alone changes no file a run reads; one changing kipin/ or tests/ does; an unknown commit is None."""
    repo = tmp_path / "repo"
    for f in ("kipin/a.py", "tests/faults/F1.patch", "reports/x.md", "samples/a.lib", "README.md"):
        (repo / f).parent.mkdir(parents=True, exist_ok=True)
        (repo / f).write_text("one\n")
    git(repo.parent, "init", "-q", str(repo))
    git(repo, "add", "-A")
    git(repo, "commit", "-q", "-m", "a")
    a = git(repo, "rev-parse", "HEAD")
    for f in ("reports/x.md", "samples/a.lib", "README.md"):
        (repo / f).write_text("two\n")
    (repo / "reports" / "full_run.json").write_text("{}\n")
    git(repo, "add", "-A")
    git(repo, "commit", "-q", "-m", "b")
    b = git(repo, "rev-parse", "HEAD")
    (repo / "kipin" / "a.py").write_text("two\n")
    (repo / "tests" / "faults" / "F1.patch").write_text("two\n")
    git(repo, "add", "-A")
    git(repo, "commit", "-q", "-m", "c")
    c = git(repo, "rev-parse", "HEAD")
    monkeypatch.setattr(paths, "REPO", repo)
    assert full_run.changed_files(a, b) == []
    assert full_run.changed_files(b, a) == []
    assert full_run.changed_files(a, c) == ["kipin/a.py", "tests/faults/F1.patch"]
    assert full_run.changed_files(c, a) == ["kipin/a.py", "tests/faults/F1.patch"]
    assert full_run.changed_files(a, "0000000") is None


# ---------------------------------------------------------------- the record of a run of every point
@pytest.mark.parametrize("step", [s for s, _ in full_run.STEPS])
def test_one_failing_step_makes_the_record_fail(step):
    rec = full_rec()
    assert rec["result"] == "pass" and rec["why"] == [] and full_run.problem(rec) is None
    exits = {s: 0 for s, _ in full_run.STEPS} | {step: 2}
    rec = full_run.make(exits, {"run_id": "r", "commit": NOW}, {g[0]: "ok" for g in record.GATES}, NOW, True, "x")
    assert rec["result"] == "fail" and rec["why"] == [f"step {step} (`{dict(full_run.STEPS)[step]}`) exited 2"]


@pytest.mark.parametrize("gate", [g[0] for g in record.GATES])
def test_one_gate_not_ok_makes_the_record_fail(gate):
    gates = {g[0]: "ok" for g in record.GATES} | {gate: "stale"}
    rec = full_run.make({s: 0 for s, _ in full_run.STEPS}, {"run_id": "r", "commit": NOW}, gates, NOW, True, "x")
    assert rec["result"] == "fail" and rec["why"] == [f"gate {gate} record stale"]


def test_no_run_record_and_a_missing_exit_status():
    rec = full_run.make({s: 0 for s, _ in full_run.STEPS}, None, {g[0]: "stale" for g in record.GATES}, NOW, True, "x")
    assert rec["result"] == "fail" and "there is no run record: the main job recorded no run" in rec["why"]
    with pytest.raises(KipinError, match="the exit status of every step"):
        full_run.make({"run": 0}, None, {}, NOW, True, "x")


def garble(rec: dict, how: str):
    if how == "not_object":
        return [rec]
    rec = json.loads(json.dumps(rec))
    if how == "no_commit":
        del rec["commit"]
    elif how == "bad_commit":
        rec["commit"] = "HEAD"
    elif how == "bad_date":
        rec["date"] = "yesterday"
    elif how == "naive_date":
        rec["date"] = "2026-12-18T15:00:00"
    elif how == "steps_swapped":
        rec["steps"] = rec["steps"][::-1]
    elif how == "step_missing":
        rec["steps"] = rec["steps"][:-1]
    elif how == "exit_text":
        rec["steps"][0]["exit"] = "0"
    elif how == "pass_with_failing_step":
        rec["steps"][2]["exit"] = 1
    elif how == "pass_with_gate_not_ok":
        rec["gates"]["faults"] = "missing"
    elif how == "pass_without_gates":
        rec["gates"] = {}
    elif how == "fail_with_nothing_failing":
        rec["result"] = "fail"
    elif how == "result_word":
        rec["result"] = "ok"
    elif how == "other_record":
        rec["record"] = "kipin run"
    elif how == "clean_text":
        rec["tree_clean"] = "yes"
    return rec


GARBLES = ["not_object", "no_commit", "bad_commit", "bad_date", "naive_date", "steps_swapped", "step_missing",
           "exit_text", "pass_with_failing_step", "pass_with_gate_not_ok", "pass_without_gates",
           "fail_with_nothing_failing", "result_word", "other_record", "clean_text"]


@pytest.mark.parametrize("how", GARBLES)
def test_a_garbled_record_fails_to_read(tmp_path, how):
    p = tmp_path / "full_run.json"
    p.write_text(json.dumps(garble(full_rec(), how)))
    with pytest.raises(KipinError, match="garbled"):
        full_run.read(p)


def test_a_cut_record_fails_and_an_absent_one_is_none(tmp_path):
    p = tmp_path / "full_run.json"
    p.write_text(json.dumps(full_rec())[:50])
    with pytest.raises(KipinError, match="not valid JSON"):
        full_run.read(p)
    assert full_run.read(tmp_path / "absent.json") is None
    p.write_text(json.dumps(full_rec()))
    assert full_run.read(p) == full_rec()


# ---------------------------------------------------------------- through the unmet list
@pytest.fixture
def sampled_build(tmp_path, monkeypatch):
    """A made-up build whose run record names a made-up sample file; the full-run record's place is the
    test's own (TEST INPUT ONLY)."""
    b = tmp_path / "build"
    b.mkdir()
    monkeypatch.setenv("KIPIN_BUILD", str(b))
    p = sample_file(tmp_path, "[direct]\ncopies = [1, 2, 8]\n")
    (b / "run.json").write_text(json.dumps(run_of(p)))
    where = tmp_path / "reports" / "full_run.json"
    monkeypatch.setattr(full_run, "record_path", lambda: where)
    return b, where


def sample_part(r):
    return "the sample leaves out, in" in r["part"]


def test_the_unmet_list_names_what_the_sample_leaves_out(sampled_build):
    rs = [r for r in unmet.rows() if sample_part(r)]
    assert [r["section"] for r in rs] == ["7.3", "7.3", "10"]
    assert all("copy counts 3, 4, 5, 6, 7 at every driver slew" in r["reason"] for r in rs)
    assert all("no run of every point is recorded" in r["reason"] for r in rs)


def test_the_unmet_list_names_the_recorded_run_of_every_point(sampled_build):
    _, where = sampled_build
    where.parent.mkdir()
    where.write_text(json.dumps(full_rec()))
    rs = [r for r in unmet.rows() if sample_part(r)]
    assert len(rs) == 3 and all("`make gates-full` at commit 0123456789ab" in r["reason"] for r in rs)


@pytest.mark.parametrize("how", ["cut", "pass_with_failing_step"])
def test_the_unmet_list_fails_on_a_garbled_record_of_the_run_of_every_point(sampled_build, how, capsys):
    _, where = sampled_build
    where.parent.mkdir()
    where.write_text(json.dumps(full_rec())[:40] if how == "cut" else json.dumps(garble(full_rec(), how)))
    assert unmet.main([]) == 1
    err = capsys.readouterr().err
    assert "the unmet list cannot be made" in err and "last run of every point" in err


def test_the_repository_holds_no_garbled_record():
    """reports/full_run.json, where it is committed, reads (the unmet list of CI fails otherwise)."""
    full_run.read()


# ---------------------------------------------------------------- the command and make gates-full
def write_gates(ok=True):
    for g, sec, _ in record.GATES:
        record.write(g, sec, ok, "made-up figure", "l", [{"x": 1}])


@pytest.fixture
def full_build(tmp_path, monkeypatch):
    b = tmp_path / "build"
    b.mkdir()
    monkeypatch.setenv("KIPIN_BUILD", str(b))
    monkeypatch.delenv(sample.ENV, raising=False)
    (b / "run.json").write_text(json.dumps(run_of(None)))
    return b, tmp_path / "full_run.json"


def exits(**over):
    return [f"{s}={over.get(s, 0)}" for s, _ in full_run.STEPS]


def test_the_command_writes_a_passing_record(full_build):
    _, out = full_build
    write_gates()
    assert full_run.main([*exits(), "--out", str(out)]) == 0
    rec = full_run.read(out)
    assert rec["result"] == "pass" and rec["run_id"] == RUN_ID and rec["command"] == "make gates-full"
    assert re.fullmatch(r"[0-9a-f]{12}", rec["commit"]) and rec["gates"] == {g[0]: "ok" for g in record.GATES}


def test_the_command_writes_a_failing_record_and_fails(full_build):
    _, out = full_build
    write_gates()
    assert full_run.main([*exits(unseen=1), "--out", str(out)]) == 1
    rec = full_run.read(out)
    assert rec["result"] == "fail" and rec["why"] == ["step unseen (`python -m kipin.gates.shipped_unseen`) exited 1"]


def test_the_command_refuses_a_run_under_a_sample(full_build, monkeypatch, tmp_path):
    b, out = full_build
    write_gates()
    monkeypatch.setenv(sample.ENV, "config/ci_sample.toml")
    assert full_run.main([*exits(), "--out", str(out)]) == 1 and not out.exists()
    monkeypatch.delenv(sample.ENV)
    (b / "run.json").write_text(json.dumps(run_of(paths.CONFIG / "ci_sample.toml")))
    assert full_run.main([*exits(), "--out", str(out)]) == 1 and not out.exists()
    assert full_run.main(["run=0", "--out", str(out)]) == 1 and not out.exists()
    assert full_run.main([*exits()[:-1], "check=x", "--out", str(out)]) == 1 and not out.exists()


def test_make_gates_full_runs_every_step_then_writes_the_record_then_the_unmet_list():
    r = recipe("gates-full")
    at = [r.index(f"env -u KIPIN_SAMPLE $(PY) -m {c.removeprefix('python -m ')}; r_{s}=$$?") for s, c in full_run.STEPS]
    assert at == sorted(at)
    call = "env -u KIPIN_SAMPLE $(PY) -m kipin.full_run " + " ".join(f"{s}=$$r_{s}" for s, _ in full_run.STEPS)
    assert f"{call} || status=1" in r
    assert at[-1] < r.index(call) < r.index("-m kipin unmet || status=1") < r.index("exit $$status")
