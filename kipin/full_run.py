"""The record of the last run of every point (the specification, section 11: "The unmet list names
what the sample leaves out and the commit of the last run of every point").

    python -m kipin.full_run run=<exit> gates=<exit> unseen=<exit> check=<exit> [--out FILE]

`make gates-full` runs the main job, the gate step, 7.1 on kit cells outside the cell list and the
check with no sample (every point), each whatever the ones before gave, then this command with each
step's exit status; it writes reports/full_run.json (committed, a few hundred bytes):

    {"record": "kipin full run", "command": "make gates-full", "commit": "<12 hex>", "tree_clean": true,
     "date": "<UTC, ISO 8601>", "run_id": "...", "run_commit": "...",
     "steps": [{"step": "run", "command": "python -m kipin run", "exit": 0}, ...],
     "gates": {"shipped": "ok", ...}, "left_out": ["<library> <corner> <cell>", ...],
     "result": "pass" | "fail", "why": ["...", ...]}

"result" is "pass" only when every step exited 0 and every gate record of kipin.gates.record.GATES is
"ok" on the run (of every point); "why" names each step or gate that was not. The command refuses to
write (exit 1) where the run record names a sample or KIPIN_SAMPLE is set: such a run is not one of
every point. It exits 1 as well when it wrote a record whose result is "fail".

The unmet list (kipin.unmet) reads the record (read()): an absent record is said plainly (no run of
every point is recorded), a garbled one makes the list fail; since_text() says whether the code changed
between the record's commit and the run's (git diff outside reports/, samples/ and README.md, which
runs do not read).
"""
from __future__ import annotations

import argparse
import datetime as dt
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from . import paths
from .errors import KipinError

KIND = "kipin full run"
COMMAND = "make gates-full"
# the steps of `make gates-full` before this command, in its order (tests/test_full_run.py holds the
# Makefile to them)
STEPS = (("run", "python -m kipin run"), ("gates", "python -m kipin.gates.runner"),
         ("unseen", "python -m kipin.gates.shipped_unseen"), ("check", "python -m kipin.gates.check"))
# files a run does not read: a change to them alone leaves the code of a run the same
NOT_CODE = ("reports/", "samples/", "README.md")


def record_path() -> Path:
    return paths.REPORTS / "full_run.json"


def _git(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(paths.REPO), *args], capture_output=True, text=True)


def head_commit() -> str:
    try:
        out = _git("rev-parse", "--short=12", "HEAD")
    except OSError:
        raise KipinError("git is not on PATH: the commit of the run of every point cannot be recorded") from None
    if out.returncode != 0 or not out.stdout.strip():
        raise KipinError(f"not a git checkout ({out.stderr.strip()}): the commit of the run cannot be recorded")
    return out.stdout.strip()


def tree_clean() -> bool:
    """Whether the working tree holds no change to a tracked or untracked file that a run reads."""
    out = _git("status", "--porcelain")
    if out.returncode != 0:
        raise KipinError(f"git status failed: {out.stderr.strip()}")
    return not [ln for ln in out.stdout.splitlines() if not ln[3:].startswith(NOT_CODE)]


def make(exits: dict, run: dict | None, gates: dict, commit: str, clean: bool, date: str) -> dict:
    """The record of a run of every point: exits {step: exit status} of every step of STEPS, run the run
    record (None: none), gates {gate: state} of every gate record."""
    names = [s for s, _ in STEPS]
    if sorted(exits) != sorted(names):
        raise KipinError(f"the exit status of every step of `{COMMAND}` is needed ({', '.join(names)}); given "
                         f"{', '.join(sorted(exits)) or 'none'}")
    why = [f"step {s} (`{c}`) exited {exits[s]}" for s, c in STEPS if exits[s] != 0]
    if run is None:
        why.append("there is no run record: the main job recorded no run")
    why += [f"gate {g} record {st}" for g, st in gates.items() if st != "ok"]
    left = [f"{r.get('library')} {r.get('corner')} {r.get('cell')}" for r in (run or {}).get("left_out", [])]
    return {"record": KIND, "command": COMMAND, "commit": commit, "tree_clean": clean, "date": date,
            "run_id": (run or {}).get("run_id"), "run_commit": (run or {}).get("commit"),
            "steps": [{"step": s, "command": c, "exit": int(exits[s])} for s, c in STEPS],
            "gates": dict(gates), "left_out": left, "result": "fail" if why else "pass", "why": why}


def problem(data) -> str | None:
    """Why a record cannot be read (None: it can). Every key must be there with its type, every step of
    STEPS once in order, and the result must be what the steps and gates give."""
    if not isinstance(data, dict):
        return "not a JSON object"
    if data.get("record") != KIND:
        return f"'record' is {data.get('record')!r}, not {KIND!r}"
    for key, typ in (("command", str), ("commit", str), ("date", str), ("tree_clean", bool), ("steps", list),
                     ("gates", dict), ("left_out", list), ("result", str), ("why", list)):
        if not isinstance(data.get(key), typ):
            return f"'{key}' is missing or not a {typ.__name__}"
    if not re.fullmatch(r"[0-9a-f]{7,40}", data["commit"]):
        return f"'commit' {data['commit']!r} is no commit"
    try:
        when = dt.datetime.fromisoformat(data["date"])
    except ValueError:
        return f"'date' {data['date']!r} is no ISO 8601 date"
    if when.tzinfo is None:
        return f"'date' {data['date']!r} names no time zone"
    steps = data["steps"]
    if [s.get("step") if isinstance(s, dict) else None for s in steps] != [s for s, _ in STEPS]:
        return f"'steps' are not the steps of `{COMMAND}` in order ({', '.join(s for s, _ in STEPS)})"
    for s in steps:
        if not isinstance(s.get("command"), str) or not isinstance(s.get("exit"), int) or isinstance(s["exit"], bool):
            return f"step {s['step']} has no command or no exit status"
    if not all(isinstance(v, str) for v in data["gates"].values()):
        return "a gate's state is not a word"
    if data["result"] not in ("pass", "fail"):
        return f"'result' is {data['result']!r}, not pass or fail"
    bad = any(s["exit"] != 0 for s in steps) or any(v != "ok" for v in data["gates"].values()) \
        or not data["gates"] or not data.get("run_id")
    if (data["result"] == "pass") == bad:
        return (f"'result' is {data['result']} while the steps' exit statuses, the gates' states and the run id "
                f"give {'fail' if bad else 'pass'}")
    return None


def read(p: Path | None = None) -> dict | None:
    """The record (None when there is none); a garbled one is a KipinError naming the file."""
    p = p or record_path()
    if not p.is_file():
        return None
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise KipinError(f"the record of the last run of every point is not valid JSON: {exc}", p) from None
    why = problem(data)
    if why:
        raise KipinError(f"the record of the last run of every point is garbled: {why}", p)
    return data


def changed_files(a: str, b: str) -> list[str] | None:
    """The files that differ between commits a and b outside NOT_CODE; None when git cannot tell."""
    try:
        out = _git("diff", "--name-only", a, b)
    except OSError:
        return None
    if out.returncode != 0:
        return None
    return [f for f in out.stdout.splitlines() if f and not f.startswith(NOT_CODE)]


def summary(rec: dict | None, where: Path | None = None) -> str:
    """The record in words: command, commit, date, run and result; or that there is none."""
    where = where or record_path()
    rel = where.relative_to(paths.REPO) if where.is_relative_to(paths.REPO) else where
    if rec is None:
        return (f"no run of every point is recorded ({rel} does not exist; `{COMMAND}` writes it): the points "
                "the sample leaves out have not been run at any recorded commit")
    res = "passed" if rec["result"] == "pass" else f"FAILED ({'; '.join(rec['why']) or 'no reason recorded'})"
    dirty = "" if rec["tree_clean"] else " with uncommitted changes in the working tree (the code that ran is not that commit's alone)"
    return (f"last run of every point: `{rec['command']}` at commit {rec['commit']}{dirty} on {rec['date']}, run "
            f"{rec.get('run_id') or 'none'}, {res} ({rel})")


def since_text(rec: dict | None, run: dict) -> str:
    """Whether the run of every point of `rec` is one of the code of the run record `run`, and of the
    cells it wrote: the libraries this run wrote have a run of every point only where both hold."""
    if rec is None:
        return "no run of every point exists for the libraries this run wrote"
    now = str(run.get("commit") or "")
    if not re.fullmatch(r"[0-9a-f]{7,40}", now):
        return f"the run record names no commit ({now or 'none'}): whether it is the code of the run of every point is not known"
    if now.startswith(rec["commit"]) or rec["commit"].startswith(now):
        same = "the run of every point is of this run's commit"
    else:
        files = changed_files(rec["commit"], now)
        if files is None:
            return (f"whether the code changed between commit {rec['commit']} and this run's commit {now} is not known "
                    "(git cannot compare them here): no run of every point is known for the libraries this run wrote")
        if files:
            shown = ", ".join(files[:6]) + (f" and {len(files) - 6} more" if len(files) > 6 else "")
            return (f"this run's commit {now} differs from it in {len(files)} file{'s' if len(files) > 1 else ''} a run "
                    f"reads ({shown}): no run of every point exists for the libraries this run wrote")
        same = (f"this run's commit {now} differs from it only in {', '.join(NOT_CODE)} (files a run does not read)")
    if rec["result"] != "pass":
        return f"{same}, and that run failed: no passing run of every point exists for the libraries this run wrote"
    if not rec["tree_clean"]:
        return f"{same}, but it ran with uncommitted changes: no run of every point is known for this run's code"
    mine = sorted(f"{r.get('library')} {r.get('corner')} {r.get('cell')}" for r in run.get("left_out", []))
    if sorted(rec["left_out"]) != mine:
        return (f"{same}, but it left out {', '.join(sorted(rec['left_out'])) or 'no cell'} where this run left out "
                f"{', '.join(mine) or 'no cell'}: its libraries are not the ones this run wrote")
    return f"{same}, and it left out the same cells as this run"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Write the record of a run of every point (make gates-full)")
    ap.add_argument("exits", nargs="*", metavar="STEP=EXIT", help="each step's exit status")
    ap.add_argument("--out", type=Path, default=None, help="the record's file (default reports/full_run.json)")
    a = ap.parse_args(argv)
    from . import sample
    from .gates import record
    from .outfile import write_text

    try:
        exits = {}
        for x in a.exits:
            m = re.fullmatch(r"([a-z]+)=(\d+)", x)
            if not m:
                raise KipinError(f"{x!r} is not STEP=EXIT")
            exits[m.group(1)] = int(m.group(2))
        if os.environ.get(sample.ENV, "").strip():
            raise KipinError(f"{sample.ENV} is set: a run under a sample is not a run of every point; no record written")
        try:
            run = record.run_record()
        except KipinError:
            run = None
        if run is not None and run.get("sample") is not None:
            raise KipinError(f"the run record names the sample {run.get('sample')}: not a run of every point; no record "
                             "written")
        gates = {s.gate: s.state for s in record.statuses(run)}
        rec = make(exits, run, gates, head_commit(), tree_clean(),
                   dt.datetime.now(dt.timezone.utc).isoformat(timespec="seconds"))
    except KipinError as exc:
        print(f"kipin full_run: {exc}", file=sys.stderr)
        return 1
    out = a.out or record_path()
    write_text(out, json.dumps(rec, indent=1) + "\n")
    print(f"{summary(rec, out)}\nrecord: {out}")
    return 0 if rec["result"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
