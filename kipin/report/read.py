"""The report's first stage: read what the other stages wrote, and nothing else.

* <build>/run.json, the record of the main job (`python -m kipin run`), with its "run_id";
* <build>/results/<library>/<corner>/<kind>/<cell>.json (format in kipin/results.py), validated;
* the gate records <build>/gates/<gate>.json (format in kipin/gates/record.py) of the gates in
  GATES, each with its state: ok, failing, missing, stale (it judged another run than the current
  run.json) or garbled;
* the git commit the report is made at.

The gates and the state of each record are kipin.gates.record's (GATES, status()).
"""
from __future__ import annotations

import math
import subprocess
from pathlib import Path

from .. import paths, results
from ..errors import KipinError
from ..gates.record import GATES, STATES, RecordStatus, run_record, status
from ..gates.record import statuses as record_statuses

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
def read_run() -> dict | None:
    """The main job's run record (kipin.gates.record.run_record): None when missing, an error when garbled."""
    return run_record()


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
        wide = pd.get("range_widened_to_nominal", [])
        if not isinstance(wide, list) or not all(e in EDGES for e in wide):
            bad(f"pin {pin} range_widened_to_nominal is {wide!r}, not a list of edges")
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
    if "delay_effective_pF" in r and not num(r["delay_effective_pF"]):   # absent where the figure failed
        bad(f"{where}: delay_effective_pF is {r['delay_effective_pF']!r}, not a number")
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
# The gates, their states and each record's state are kipin.gates.record's (GATES, status).
Status = RecordStatus


def statuses(run: dict | None | str = "read") -> list[Status]:
    return record_statuses(run)


def recorded(st: Status, key: str) -> str:
    """A text field of a gate's record ("command", "commit", "run_id", ...), or "not recorded"."""
    v = (st.record or {}).get(key)
    return str(v) if v else "not recorded"
