"""The report's first stage: read what the other stages wrote, and nothing else.

* <build>/run.json, the record of the main job (`python -m kipin run`), with its "run_id";
* <build>/results/<library>/<corner>/<kind>/<cell>.json (format in kipin/results.py), validated by
  kipin.results.load (results.validate);
* the gate records <build>/gates/<gate>.json (format in kipin/gates/record.py) of the gates in
  GATES, each with its state: ok, failing, missing, stale (it judged another run than the current
  run.json) or garbled;
* the git commit the report is made at.

The gates and the state of each record are kipin.gates.record's (GATES, status()).
"""
from __future__ import annotations

import json
import subprocess

from .. import paths, results
from ..gates.record import GATES, STATES, RecordStatus, run_record, status
from ..gates.record import statuses as record_statuses

RECORD_FIELDS = ("gate", "section", "ok", "figure", "limit", "command", "commit", "items")
EDGES = results.EDGES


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


# A finite JSON number (not a bool); the results' format and its check are kipin.results'.
num = results.num


# ================================================================ the run record
def read_run() -> dict | None:
    """The main job's run record (kipin.gates.record.run_record): None when missing, an error when garbled."""
    return run_record()


def read_results(library: str, corner: str, kind: str, cell: str) -> dict | None:
    """The validated results of one cell, or None when the file does not exist."""
    p = results.path_for(library, corner, kind, cell)
    if not p.is_file():
        return None
    return results.load(library, corner, kind, cell)     # validated by results.validate


def input_pins(lib: str, cell: str, d: dict) -> list[tuple[str, dict | None]]:
    """(pin, pin data or None) for every input pin the kit's cell has (kit.cell_info), in netlist
    order, then any input pin the results file has and the kit does not."""
    from ..netlists import kit

    kit_pins = kit.cell_info(lib, cell).inputs
    have = {p: v for p, v in d["pins"].items() if v["direction"] == "input"}
    return [(p, have.get(p)) for p in kit_pins] + [(p, v) for p, v in have.items() if p not in kit_pins]


# ================================================================ gate records
# The gates, their states and each record's state are kipin.gates.record's (GATES, status).
Status = RecordStatus


def statuses(run: dict | None | str = "read") -> list[Status]:
    return record_statuses(run)


def recorded(st: Status, key: str) -> str:
    """A text field of a gate's record ("command", "commit", "run_id", ...), or "not recorded"."""
    v = (st.record or {}).get(key)
    return str(v) if v else "not recorded"


# ================================================================ 7.1 on kit cells no rule choice read
def read_unseen() -> tuple[str, dict | None, str]:
    """The record of `python -m kipin.gates.shipped_unseen` (<build>/gates/shipped_unseen.json), a
    figure given, not a gate: ("absent" | "garbled" | "read", the record or None, why it is not read)."""
    from ..gates import record, shipped_unseen

    p = record.record_path(shipped_unseen.NAME)
    if not p.is_file():
        return "absent", None, f"no record {p}"
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        return "garbled", None, f"{p} is not valid JSON: {exc}"
    why = record.garbled_reason(shipped_unseen.NAME, data) or unseen_garbled(data)
    if why is not None:
        return "garbled", None, f"{p}: {why}"
    return "read", data, ""


def unseen_garbled(data: dict) -> str | None:
    """Why the record's own keys (kipin.gates.shipped_unseen.write_record) cannot be read (None: they can)."""
    from ..gates import shipped_unseen

    return shipped_unseen.record_problem(data)
