"""The report's first stage: read what the other stages wrote, and nothing else.

* <build>/run.json, the record of the main job (`python -m kipin run`), with its "run_id";
* <build>/results/<library>/<corner>/<kind>/<cell>.json (format in kipin/results.py), validated;
* the gate records <build>/gates/<gate>.json (format in kipin/gates/record.py) of the gates in
  GATES, each with its state: ok, failing, missing, stale (it judged another run than the current
  run.json) or garbled;
* the git commit the report is made at.

GATES and status() below have the names and meaning of kipin.gates.record.GATES and
kipin.gates.record.status(): until that module gives them, the report reads the JSON files itself.
"""
from __future__ import annotations

import json
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import paths, results
from ..errors import KipinError

# The gates the report expects: (record name, specification section, title).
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
RECORD_FIELDS = ("gate", "section", "ok", "figure", "limit", "command", "commit", "items")
EDGES = ("rise", "fall")


def report_commit() -> str:
    """The commit the report is made at; says so when kipin/ or config/ differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(paths.REPO), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True)
        if head.returncode != 0 or not head.stdout.strip():
            return "unknown (not a git checkout)"
        dirty = subprocess.run(["git", "-C", str(paths.REPO), "status", "--porcelain", "--", "kipin", "config"],
                               capture_output=True, text=True)
    except OSError:
        return "unknown (git not found)"
    c = head.stdout.strip()
    if dirty.returncode == 0 and dirty.stdout.strip():
        c += " (with uncommitted changes in kipin/ or config/)"
    return c


def num(x) -> bool:
    """A finite JSON number (not a bool)."""
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


# ================================================================ the run record
def run_path() -> Path:
    return paths.build_dir() / "run.json"


def read_run() -> dict | None:
    p = run_path()
    if not p.is_file():
        return None
    try:
        m = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"run record is not valid JSON: {exc}", p) from None
    if not isinstance(m, dict):
        raise KipinError("run record does not hold a JSON object", p)
    return m


# ================================================================ results files
def validate_results(data, path: Path, library: str, corner: str, kind: str, cell: str) -> None:
    """Raise KipinError naming the file when a results file is not in the format of kipin/results.py."""
    def bad(msg):
        raise KipinError(f"results file is garbled: {msg}", path)

    if not isinstance(data, dict):
        bad("it does not hold a JSON object")
    for key, want in (("library", library), ("corner", corner), ("kind", kind), ("cell", cell)):
        if data.get(key) != want:
            bad(f"{key} is {data.get(key)!r}, expected {want!r}")
    pins = data.get("pins")
    if not isinstance(pins, dict):
        bad("'pins' is missing or not an object")
    failed = data.get("failed", [])
    if not isinstance(failed, list) or not all(isinstance(f, dict) and "what" in f and "reason" in f for f in failed):
        bad("'failed' is not a list of {what, reason}")
    for pin, pd in pins.items():
        if not isinstance(pd, dict) or "direction" not in pd:
            bad(f"pin {pin} is not an object with a direction")
        if pd["direction"] != "input":
            continue
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if attr in pd and not num(pd[attr]):
                bad(f"pin {pin} {attr} is {pd[attr]!r}, not a number")
        for attr in ("rise_capacitance_range", "fall_capacitance_range"):
            if attr in pd:
                r = pd[attr]
                if not (isinstance(r, list) and len(r) == 2 and all(num(x) for x in r)):
                    bad(f"pin {pin} {attr} is {r!r}, not [least, greatest]")
        recs = pd.get("records")
        if not isinstance(recs, list):
            bad(f"pin {pin} has no list of records")
        for i, r in enumerate(recs):
            _validate_record(r, f"pin {pin} record {i}", bad)
        sk = pd.get("skipped")
        if not isinstance(sk, list) or not all(isinstance(s, dict) and isinstance(s.get("state"), str)
                                               and isinstance(s.get("reason"), str) for s in sk):
            bad(f"pin {pin} 'skipped' is not a list of {{state, reason}}")


def _validate_record(r, where: str, bad) -> None:
    if not isinstance(r, dict):
        bad(f"{where} is not an object")
    if not isinstance(r.get("state"), str):
        bad(f"{where}: state is {r.get('state')!r}")
    if not isinstance(r.get("switching"), bool):
        bad(f"{where}: switching is {r.get('switching')!r}, not true/false")
    if r.get("edge") not in EDGES:
        bad(f"{where}: edge is {r.get('edge')!r}, not rise or fall")
    for k in ("slew_ns", "total_pF", "static_pF", "miller_pF"):
        if not num(r.get(k)):
            bad(f"{where}: {k} is {r.get(k)!r}, not a number")
    if not isinstance(r.get("halvings"), int) or isinstance(r.get("halvings"), bool):
        bad(f"{where}: halvings is {r.get('halvings')!r}, not a count")
    expect = r["total_pF"] - r["static_pF"]
    if abs(r["miller_pF"] - expect) > 1e-9 * max(abs(r["total_pF"]), abs(r["static_pF"])) + 1e-15:
        bad(f"{where}: miller_pF {r['miller_pF']!r} is not total_pF - static_pF = {expect!r}")


def read_results(library: str, corner: str, kind: str, cell: str) -> dict | None:
    """The validated results of one cell, or None when the file does not exist."""
    p = results.path_for(library, corner, kind, cell)
    if not p.is_file():
        return None
    data = results.load(library, corner, kind, cell)
    validate_results(data, p, library, corner, kind, cell)
    return data


def input_pins(lib: str, cell: str, d: dict) -> list[tuple[str, dict | None]]:
    """(pin, pin data or None) for every input pin the kit's cell has (kit.cell_info), in netlist
    order, then any input pin the results file has and the kit does not."""
    from ..netlists import kit

    kit_pins = kit.cell_info(lib, cell).inputs
    have = {p: v for p, v in d["pins"].items() if v["direction"] == "input"}
    return [(p, have.get(p)) for p in kit_pins] + [(p, v) for p, v in have.items() if p not in kit_pins]


# ================================================================ gate records
@dataclass
class Status:
    """The state of one gate's record (names as kipin.gates.record.status)."""
    gate: str
    section: str
    title: str
    state: str              # one of STATES
    reason: str
    record: dict | None     # the record as read (None when missing or not JSON)

    @property
    def path(self) -> Path:
        return record_path(self.gate)


def record_path(gate: str) -> Path:
    return paths.build_dir() / "gates" / f"{gate}.json"


def gate_entry(gate: str) -> tuple[str, str, str]:
    for g in GATES:
        if g[0] == gate:
            return g
    raise KipinError(f"no gate named {gate!r} (known: {', '.join(g[0] for g in GATES)})")


def garbled_reason(data) -> str | None:
    """Why a gate record is not in the format of kipin/gates/record.py, or None when it is."""
    if not isinstance(data, dict):
        return "it does not hold a JSON object"
    lacking = [f for f in RECORD_FIELDS if f not in data]
    if lacking:
        return f"it lacks {', '.join(lacking)} (format in kipin/gates/record.py)"
    if not isinstance(data["ok"], bool):
        return f"'ok' is {data['ok']!r}, not true/false"
    if not isinstance(data["items"], list):
        return "'items' is not a list"
    for f in ("command", "commit"):
        if not isinstance(data[f], str) or not data[f].strip():
            return f"it names no {f}"
    return None


def stale_reason(data: dict, run: dict | None) -> str | None:
    """Why a record does not judge the current run (run.json's run_id), or None when it does.

    A record or run record without a run_id cannot be matched, so it is stale, never current."""
    rid = data.get("run_id")
    if not isinstance(rid, str) or not rid:
        return "the record names no run it judged (no run_id)"
    if run is None:
        return f"it judged run {rid}, and there is no run record {run_path()} to compare with"
    cur = run.get("run_id")
    if not isinstance(cur, str) or not cur:
        return f"it judged run {rid}, and the run record {run_path()} names no run_id"
    if rid != cur:
        return f"it judged run {rid} (commit {data.get('run_commit') or 'not recorded'}), not the current run {cur}"
    return None


def status(gate: str, run: dict | None = None) -> Status:
    """The state of a gate's record against the current run record (read here when not given)."""
    name, section, title = gate_entry(gate)
    p = record_path(name)
    if not p.is_file():
        return Status(name, section, title, "missing", f"no record at {p}: the gate has not run; it is not passed", None)
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        return Status(name, section, title, "garbled", f"{p} is not valid JSON: {exc}", None)
    why = garbled_reason(data)
    if why is None and data["gate"] != name:
        why = f"it is the record of gate {data['gate']!r}, not {name!r}"
    if why is not None:
        return Status(name, section, title, "garbled", f"{p}: {why}", data if isinstance(data, dict) else None)
    if run is None:
        run = read_run()
    why = stale_reason(data, run)
    if why is not None:
        return Status(name, section, title, "stale",
                      f"{why}; its verdict ({'pass' if data['ok'] else 'fail'}) is not of the current run", data)
    if not data["ok"]:
        return Status(name, section, title, "failing", f"the gate failed: {data['figure']}", data)
    return Status(name, section, title, "ok", "passed on the current run", data)


def statuses(run: dict | None) -> list[Status]:
    return [status(g[0], run) for g in GATES]


def recorded(st: Status, key: str) -> str:
    """A text field of a gate's record ("command", "commit", "run_id", ...), or "not recorded"."""
    v = (st.record or {}).get(key)
    return str(v) if v else "not recorded"
