"""The fixed sample of points a run judges (the specification, section 11: CI runs ngspice on a fixed
sample).

KIPIN_SAMPLE names a TOML file (config/ci_sample.toml for `make test`, the CI target); without it every
point runs (`make run`, `make gates-full`). Each stage reads its own table of the file
(table("direct")); a stage without a table in the file runs every point. The main job's run record and
every gate record name the sample they ran under (describe()), so a record judged on the sample never
reads as judged on every point.
"""
from __future__ import annotations

import hashlib
import os
from pathlib import Path

from . import inputs, paths
from .errors import KipinError

ENV = "KIPIN_SAMPLE"


def path() -> Path | None:
    """The sample file KIPIN_SAMPLE names (relative paths from the repository), or None: every point."""
    name = os.environ.get(ENV, "").strip()
    if not name:
        return None
    p = Path(name)
    p = p if p.is_absolute() else paths.REPO / p
    if not p.is_file():
        raise KipinError(f"{ENV} names a sample file that does not exist", p)
    return p


def table(name: str) -> dict | None:
    """The sample file's table `name`, or None when no sample is set or the file has no such table."""
    p = path()
    if p is None:
        return None
    t = inputs.load_toml(p).get(name)
    if t is not None and not isinstance(t, dict):
        raise KipinError(f"[{name}] of the sample file is not a table", p)
    return t


def describe() -> dict | None:
    """{file, sha256} of the sample in force (None: every point), for run and gate records."""
    p = path()
    if p is None:
        return None
    rel = p.relative_to(paths.REPO) if p.is_relative_to(paths.REPO) else p
    return {"file": str(rel), "sha256": hashlib.sha256(p.read_bytes()).hexdigest()[:16]}
