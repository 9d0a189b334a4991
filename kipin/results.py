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
    "Y": {"direction": "output", "function": "(!A)", "max_capacitance": 0.25,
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

A figure whose run failed is absent (never defaulted) and named in "failed" (section 5.6).
"""
from __future__ import annotations

import json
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


def results_dir() -> Path:
    return paths.build_dir() / "results"


def path_for(library: str, corner: str, kind: str, cell: str, root: Path | None = None) -> Path:
    return (root or results_dir()) / library / corner / kind / f"{cell}.json"


def save(data: dict, root: Path | None = None) -> Path:
    return write_json(path_for(data["library"], data["corner"], data["kind"], data["cell"], root), data)


def load(library: str, corner: str, kind: str, cell: str, root: Path | None = None) -> dict:
    p = path_for(library, corner, kind, cell, root)
    if not p.is_file():
        raise KipinError(f"no results for {library} {corner} {kind} {cell}: run the characterisation first", p)
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"results file is not valid JSON: {exc}", p) from None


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
