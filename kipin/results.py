"""Kipin's measured results: one JSON file per library, corner, netlist kind and cell.

Layout: <build>/results/<library>/<corner>/<kind>/<cell>.json, units pF and ns.

{
  "library": "sky130_fd_sc_hd", "corner": "tt_025C_1v80", "kind": "extracted",
  "cell": "inv_8", "cell_name": "sky130_fd_sc_hd__inv_8", "area": 11.2608,
  "pins": {
    "A": {"direction": "input",
          "capacitance": 0.0179, "rise_capacitance": 0.0185, "fall_capacitance": 0.0173,
          "rise_capacitance_range": [lo, hi], "fall_capacitance_range": [lo, hi],
          "range_widened_to_nominal": ["fall"],   # edges whose range was widened to take in the nominal
          "records": [{"state": "B=1", "switching": true, "edge": "rise", "slew_ns": 0.1,
                       "total_pF": .., "static_pF": .., "miller_pF": ..,
                       "delay_effective_pF": ..,   # absent where that figure failed
                       "halvings": 1}, ...],
          "skipped": [{"state": "B=0", "reason": "..."}]},
    "Y": {"direction": "output", "function": "(!A)",   # no max_capacitance: the writer computes it
                                                       # from the tables (kipin.liberty.maxcap)
          "timing": [{"related_pin": "A", "timing_sense": "negative_unate",
                      "timing_type": "combinational", "when": "B",   # "when" only where the arc is state-dependent
                      "index_1": [ns ...], "index_2": [pF ...],
                      "cell_rise": [[ns]], "cell_fall": [[ns]],
                      "rise_transition": [[ns]], "fall_transition": [[ns]]}]}
  },
  "failed": [{"what": "A rise B=1 slew 0.01", "reason": "no convergence after 4 halvings"}],
  "halvings": {"pin capacitance": {"1": 40, "2": 3}, "timing": {"1": 300, "2": 8}}
                                  # converged figures by the time-step halvings they needed (5.5)
}

A figure whose run failed is absent (never defaulted) and named in "failed" (section 5.6); so is an
output's max_capacitance where even the least load of its tables gives a transition over the
header's default_max_transition.
Every record's miller_pF is total_pF - static_pF with its measured sign (section 5.4):
kipin.characterise.pin_record computes it, and validate() (run by save() and load(), so by every
stage that writes or reads results) refuses a file where it is not.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from . import outfile, paths
from .errors import KipinError


def write_json(path: Path, data) -> Path:
    """Write JSON through a temporary file and a rename (kipin.outfile): a reader never sees half a file.
    numpy scalars are written as Python numbers; anything else unknown is an error."""
    return outfile.write_text(Path(path), json.dumps(data, indent=1, sort_keys=True, default=_plain))


def _plain(o):
    if hasattr(o, "item"):
        return o.item()
    raise TypeError(f"{type(o).__name__} is not JSON serialisable")


EDGES = ("rise", "fall")


def num(x) -> bool:
    """A finite JSON number (not a bool)."""
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def validate(data, path: Path, library: str, corner: str, kind: str, cell: str) -> None:
    """Raise KipinError naming the file when a results file is not in the format above."""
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
    # section 5.4: the Miller part is total - static, its sign the measured one (forced, swapped or
    # dropped, it is refused here)
    expect = r["total_pF"] - r["static_pF"]
    if abs(r["miller_pF"] - expect) > 1e-9 * max(abs(r["total_pF"]), abs(r["static_pF"])) + 1e-15:
        sign = " (its sign is not the measured one)" if r["miller_pF"] * expect < 0 else ""
        bad(f"{where}: miller_pF {r['miller_pF']!r} is not total_pF - static_pF = {expect!r}{sign}")


def results_dir() -> Path:
    return paths.build_dir() / "results"


def path_for(library: str, corner: str, kind: str, cell: str, root: Path | None = None) -> Path:
    return (root or results_dir()) / library / corner / kind / f"{cell}.json"


def save(data: dict, root: Path | None = None) -> Path:
    """Write one cell's results, validated first as JSON will hold them: a garbled file is never written."""
    p = path_for(data["library"], data["corner"], data["kind"], data["cell"], root)
    validate(json.loads(json.dumps(data, default=_plain)), p, data["library"], data["corner"], data["kind"], data["cell"])
    return write_json(p, data)


def load(library: str, corner: str, kind: str, cell: str, root: Path | None = None) -> dict:
    p = path_for(library, corner, kind, cell, root)
    if not p.is_file():
        raise KipinError(f"no results for {library} {corner} {kind} {cell}: run the characterisation first", p)
    try:
        data = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"results file is not valid JSON: {exc}", p) from None
    validate(data, p, library, corner, kind, cell)
    return data


def left_out_path() -> Path:
    return paths.build_dir() / "left_out.json"


def left_out(library: str | None = None, corner: str | None = None) -> list[dict]:
    """Cells the main job left out of the written library because their model missed a gate:
    [{library, corner, cell, gate, error, where}]. No file: nothing was left out."""
    p = left_out_path()
    if not p.is_file():
        return []
    try:
        rows = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"left-out list is not valid JSON: {exc}", p) from None
    return [r for r in rows if (library is None or r["library"] == library) and (corner is None or r["corner"] == corner)]


def save_left_out(rows: list[dict]) -> Path:
    return write_json(left_out_path(), rows)
