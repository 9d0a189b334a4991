"""Every gate writes one verdict record, <build>/gates/<gate>.json, read by the report, the unmet
list and the check of `make test` (kipin.gates.check).

{"gate": "shipped", "section": "7.1", "ok": true, "figure": "...", "limit": "...",
 "command": "...", "commit": "...", "run_id": "...", "run_commit": "...", "items": [{...}, ...]}

An item of a check that ran no tool and judged nothing (not_run_item) is
{"what": "...", "reason": "...", "state": "not run", "ok": false, ...}: never ok, and on the unmet
list with its reason (under its own "section" where it gives one, else the gate's); a record that passes with no item, or with every item not run, is garbled.

`commit` is the code commit that ran the gate; `run_id` and `run_commit` are those of the run
record (<build>/run.json, written by the main job) the gate judged, read when the record is written
(null when there is no run record). GATES lists every gate the build must have a record of;
status() tells whether a gate's record is there, readable, of the current run and passing. A record
in this format of a figure given, not a gate (shipped_unseen.json, kipin.gates.shipped_unseen), is
written by write() too; it is not in GATES, and the check and the gate step do not read it.
"""
from __future__ import annotations

import json
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import paths, results
from ..errors import KipinError

# (record name, section of the specification, title) of every gate the build must have a record of
GATES = (
    ("shipped", "7.1", "shipped tables"),
    ("ac", "7.2", "independent AC run"),
    ("direct", "7.3", "direct transistor runs"),
    ("paths", "7.4", "whole timed paths"),
    ("nldm", "7.5", "NLDM tables against own simulations"),
    ("tools", "8.1, 8.2", "OpenSTA and Yosys acceptance"),
    ("faults", "10", "planted faults"),
)
STATES = ("ok", "failing", "missing", "stale", "garbled")
# the state of a record item of a check that ran nothing and judged nothing (not_run_item)
NOT_RUN = "not run"
# keys every record holds, with the type each must have (run_id and run_commit may be null)
REQUIRED = {"gate": str, "section": str, "ok": bool, "figure": str, "limit": str, "command": str,
            "commit": str, "items": list}


def record_path(gate: str) -> Path:
    return paths.build_dir() / "gates" / f"{gate}.json"


def run_path() -> Path:
    return paths.build_dir() / "run.json"


def commit() -> str:
    try:
        out = subprocess.run(["git", "-C", str(paths.REPO), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True)
        return out.stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def command() -> str:
    return shlex.join([Path(sys.argv[0]).name, *sys.argv[1:]]) if sys.argv and sys.argv[0] else "python"


def run_record() -> dict | None:
    """The main job's run record, or None when there is none; a garbled one raises KipinError."""
    p = run_path()
    if not p.is_file():
        return None
    try:
        data = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"the run record is not valid JSON: {exc}", p) from None
    if not isinstance(data, dict):
        raise KipinError("the run record is not a JSON object", p)
    return data


def run_identity() -> tuple[str | None, str | None]:
    """(run_id, commit) of the current run record; (None, None) when there is none or it is garbled
    (a record written then names no run, so it reads as stale)."""
    try:
        run = run_record()
    except KipinError:
        return None, None
    if run is None:
        return None, None
    return run.get("run_id"), run.get("commit")


def write(gate: str, section: str, ok: bool, figure: str, limit: str, items: list, command_: str | None = None,
          more: dict | None = None) -> Path:
    """Write <build>/gates/<gate>.json. `gate` need not be one of GATES: a record of a figure given, not
    judged (kipin.gates.shipped_unseen), is written the same way, and the check and the gate step,
    which read GATES alone, do not require it. `more`: keys of the record's own beyond the format's,
    none of them a key of the format."""
    run_id, run_commit = run_identity()
    from .. import sample

    data = {"gate": gate, "section": section, "ok": bool(ok), "figure": figure, "limit": limit,
            "command": command_ or command(), "commit": commit(), "run_id": run_id, "run_commit": run_commit,
            "sample": sample.describe(), "items": items}
    clash = sorted(set(more or {}) & set(data))
    if clash:
        raise KipinError(f"record keys {', '.join(clash)} are the record format's own: not written over")
    data.update(more or {})
    return results.write_json(record_path(gate), data)


def not_run_item(what: str, reason: str, **more) -> dict:
    """A record item of a check that ran no tool and judged nothing: never ok, with what it is and why
    it did not run; the unmet list shows it (kipin.unmet)."""
    if not what.strip() or not reason.strip():
        raise KipinError("a check not run names what it is and why it did not run")
    return {**more, "what": what, "reason": reason, "state": NOT_RUN, "ok": False}


def not_run_items(data: dict) -> list[dict]:
    """The items of a record that are checks not run (not_run_item)."""
    return [it for it in data.get("items", []) if isinstance(it, dict) and it.get("state") == NOT_RUN]


def read(gate: str) -> dict:
    p = record_path(gate)
    if not p.is_file():
        raise KipinError(f"gate {gate} has no verdict record: it has not run", p)
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"gate record is not valid JSON: {exc}", p) from None


# ---------------------------------------------------------------- the state of a gate's record
@dataclass(frozen=True)
class RecordStatus:
    gate: str
    section: str
    title: str
    state: str             # one of STATES
    reason: str            # why the state is not "ok" (for "ok": the record's figure)
    record: dict | None    # the record as read (None when missing or garbled)


def gate_entry(gate: str) -> tuple[str, str, str]:
    for g in GATES:
        if g[0] == gate:
            return g
    raise KipinError(f"no gate {gate!r} in kipin.gates.record.GATES ({', '.join(g[0] for g in GATES)})")


def garbled_reason(gate: str, data) -> str | None:
    """Why a parsed record cannot be judged (None: it can)."""
    if not isinstance(data, dict):
        return "the record is not a JSON object"
    for key, typ in REQUIRED.items():
        if key not in data:
            return f"the record has no {key!r}"
        if not isinstance(data[key], typ):
            return f"the record's {key!r} is a {type(data[key]).__name__}, not a {typ.__name__}"
    if data["gate"] != gate:
        return f"the record names gate {data['gate']!r}, not {gate!r}"
    for key in ("command", "commit"):
        if not data[key].strip():
            return f"the record names no {key}"
    for key in ("run_id", "run_commit"):
        if data.get(key) is not None and not isinstance(data[key], str):
            return f"the record's {key!r} is a {type(data[key]).__name__}, not a string or null"
    for it in not_run_items(data):
        if it.get("ok") is not False:
            return f"an item not run reads ok ({it.get('what')!r}): a check that judged nothing is never ok"
        if not all(isinstance(it.get(k), str) and it[k].strip() for k in ("what", "reason")):
            return "an item not run does not say what it is and why it did not run"
    if data["ok"] and len(not_run_items(data)) == len(data["items"]):
        return ("the record passes with no item judged (" + ("no item" if not data["items"] else "every item not run")
                + "): a gate that judged nothing never passes")
    return None


def status(gate: str, run: dict | None | str = "read") -> RecordStatus:
    """The state of one gate's record against the run record `run` (default: <build>/run.json).

    missing: no record file; garbled: not valid JSON, a key missing or of the wrong type, a pass with
    no item judged or an item not run that reads ok;
    stale: its run_id is not the run record's (or there is no run record, or it has no run_id), or it
    ran under another sample of points than the run record names (kipin/sample.py; null: every
    point; a run record without the key, written before samples were recorded, names none);
    failing: the gate's verdict is a miss; ok: fresh and passing."""
    name, section, title = gate_entry(gate)

    def st(state, reason, rec=None):
        return RecordStatus(name, section, title, state, reason, rec)

    p = record_path(name)
    if not p.is_file():
        return st("missing", f"no record {p}: the gate has not run on this build")
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        return st("garbled", f"{p} is not valid JSON: {exc}")
    why = garbled_reason(name, data)
    if why is not None:
        return st("garbled", f"{p}: {why}")
    if run == "read":
        try:
            run = run_record()
        except KipinError as exc:
            return st("stale", f"the run record cannot be read ({exc}): the record judged no known run", data)
    if run is None:
        return st("stale", f"there is no run record ({run_path()}): the record judged no known run", data)
    current = run.get("run_id")
    if not current:
        return st("stale", "the run record has no run_id (written by an older main job): run it again", data)
    if data.get("run_id") is None:
        return st("stale", "the record names no run record (no run_id): it judged no known run", data)
    if data["run_id"] != current:
        return st("stale", f"it judged run {data['run_id']} (commit {data.get('run_commit')}), not the current "
                           f"run {current} (commit {run.get('commit')}): the gate has not run since", data)
    if "sample" in run and data.get("sample") != run.get("sample"):
        return st("stale", f"it ran on the sample {data.get('sample')} while the run record's is {run.get('sample')} "
                           "(kipin/sample.py): run the gate again under the run's sample", data)
    if not data["ok"]:
        return st("failing", data["figure"], data)
    return st("ok", data["figure"], data)


def statuses(run: dict | None | str = "read") -> list[RecordStatus]:
    """The status of every gate of GATES, in their order."""
    return [status(g[0], run) for g in GATES]
