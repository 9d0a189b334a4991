"""Every gate writes one verdict record, <build>/gates/<gate>.json, read by the report and the unmet list.

{"gate": "shipped", "section": "7.1", "ok": true, "figure": "...", "limit": "...",
 "command": "...", "commit": "...", "items": [{...}, ...]}
"""
from __future__ import annotations

import json
import shlex
import subprocess
import sys
from pathlib import Path

from .. import paths, results
from ..errors import KipinError


def record_path(gate: str) -> Path:
    return paths.build_dir() / "gates" / f"{gate}.json"


def commit() -> str:
    try:
        out = subprocess.run(["git", "-C", str(paths.REPO), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True)
        return out.stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def command() -> str:
    return shlex.join([Path(sys.argv[0]).name, *sys.argv[1:]]) if sys.argv and sys.argv[0] else "python"


def write(gate: str, section: str, ok: bool, figure: str, limit: str, items: list, command_: str | None = None) -> Path:
    data = {"gate": gate, "section": section, "ok": bool(ok), "figure": figure, "limit": limit,
            "command": command_ or command(), "commit": commit(), "items": items}
    return results.write_json(record_path(gate), data)


def read(gate: str) -> dict:
    p = record_path(gate)
    if not p.is_file():
        raise KipinError(f"gate {gate} has no verdict record: it has not run", p)
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"gate record is not valid JSON: {exc}", p) from None

