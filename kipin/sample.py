"""The fixed sample of points a run judges (the specification, section 11: CI runs ngspice on a fixed
sample).

KIPIN_SAMPLE names a TOML file (config/ci_sample.toml for `make test`, the CI target); without it every
point runs (`make run`, `make gates-full`). Each stage reads its own table of the file
(table("direct")); a stage without a table in the file runs every point. The main job's run record and
every gate record name the sample they ran under (describe()), so a record judged on the sample never
reads as judged on every point.

What a sample leaves out (the specification, section 11: the unmet list names it) is derived here from
the sample file and the full point set, per step that reads the file (STEPS): left_out(). A table that
no step reads, or a key outside a table, is an error: a sample file is never read as cutting nothing
where it names something.
"""
from __future__ import annotations

import hashlib
import os
from dataclasses import dataclass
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


# Every table a sample file may hold: the steps that read it (section, what runs), each cutting the same
# points. [direct]: kipin.gates.direct (the gate step), kipin.run.leave_out_misses (the main job's
# leave-out step, 7.3 on the listed cells) and the faults gate, whose copies run the main job and 7.3 at
# the caller's sample and whose rules pick arcs among its points (kipin.gates.fault_rules.gate73).
STEPS = {
    "direct": (
        ("7.3", "gate 7.3 (`python -m kipin.gates.direct`, the gate step)"),
        ("7.3", "the main job's leave-out step (`python -m kipin run`: 7.3 on the listed cells)"),
        ("10", "the faults gate (`python -m kipin.gates.faults`: each fault's copy runs the main job and 7.3 at "
               "the sample, and its rules pick arcs among the sample's points)"),
    ),
}


@dataclass(frozen=True)
class LeftOut:
    """What one table of a sample file leaves out of the points one step runs."""
    table: str
    section: str
    step: str
    text: str          # the points left out, in words, with the full set and the sample's
    count: int         # points of the table's grid left out (0: the sample cuts nothing)
    total: int         # points of the full grid


def fmt(values, unit: str = "") -> str:
    return ", ".join(f"{v:g}" for v in values) + unit


def direct_left_out(tbl: dict, where) -> tuple[str, int, int]:
    """(words, count, total) of the (copy count, driver slew) pairs of 7.3 that the [direct] table `tbl`
    leaves out of limits.toml [driver] (copies_min..copies_max at every input_slews_ns); every state,
    cell and both edges run at each pair that runs. The table is checked as 7.3 reads it
    (kipin.gates.direct_decks copy_counts, sampled_slews): a table 7.3 refuses is refused here."""
    from .gates.common import gate_limits
    from .gates.direct import driver_slews
    from .gates.direct_decks import copy_counts, sampled_slews

    lim = gate_limits()
    full_c, full_s = copy_counts(lim["copies"]), driver_slews()
    got_c, got_s = copy_counts(lim["copies"], tbl, where), sampled_slews(full_s, tbl, where)
    miss_c = [c for c in full_c if c not in got_c]
    miss_s = [x for x in full_s if not any(abs(x - y) <= 1e-12 for y in got_s)]
    total = len(full_c) * len(full_s)
    count = total - len(got_c) * len(got_s)
    if not count:
        return "nothing: every copy count at every driver slew runs", 0, total
    cut = []
    if miss_c:
        cut.append(f"copy counts {fmt(miss_c)} at every driver slew")
    if miss_s:
        cut.append(f"driver slew{'s' if len(miss_s) > 1 else ''} {fmt(miss_s, ' ns')} at every copy count")
    return (f"{' and '.join(cut)}: {count} of the {total} (copy count, driver slew) pairs of limits.toml [driver] "
            f"(copies {fmt(full_c)}, slews {fmt(full_s, ' ns')}) are not run; the sample runs copies {fmt(got_c)} "
            f"at slews {fmt(got_s, ' ns')}", count, total)


CUTS = {"direct": direct_left_out}
# what the points of each table are, in the unmet list's words
WHAT = {"direct": "7.3's copy counts and driver slews"}


def left_out(p: Path) -> list[LeftOut]:
    """What the sample file `p` leaves out, one entry per table and step that reads it (STEPS), in the
    file's order. A table no step reads, a key outside a table, or a table the step refuses, is a
    KipinError naming the file."""
    data = inputs.load_toml(p)
    bare = [k for k, v in data.items() if not isinstance(v, dict)]
    if bare:
        raise KipinError(f"the sample file holds {', '.join(bare)} outside a table: no step reads it", p)
    unknown = [k for k in data if k not in STEPS]
    if unknown:
        raise KipinError(f"the sample file's table{'s' if len(unknown) > 1 else ''} {', '.join(unknown)} "
                         f"{'are' if len(unknown) > 1 else 'is'} read by no step (kipin.sample.STEPS: "
                         f"{', '.join(STEPS)}): what it leaves out is not known", p)
    out = []
    for name, tbl in data.items():
        text, count, total = CUTS[name](tbl, p)
        out += [LeftOut(name, sec, step, text, count, total) for sec, step in STEPS[name]]
    return out


def run_sample_file(run: dict) -> Path | None:
    """The sample file a run record names ({file, sha256}, describe()), None for a run of every point.
    A run record without the key, a file that is not there or whose hash is not the record's, is a
    KipinError: the points the run left out are then not known."""
    if "sample" not in run:
        raise KipinError("the run record does not say whether it ran under a sample (no 'sample' key): the points "
                         "it left out are not known; run `python -m kipin run` again")
    smp = run["sample"]
    if smp is None:
        return None
    if not isinstance(smp, dict) or not isinstance(smp.get("file"), str) or not isinstance(smp.get("sha256"), str):
        raise KipinError(f"the run record's sample {smp!r} is not {{file, sha256}}")
    f = Path(smp["file"])
    f = f if f.is_absolute() else paths.REPO / f
    if not f.is_file():
        raise KipinError(f"the run ran under the sample {smp['file']}, which is not there now: the points it left out "
                         "are not known", f)
    got = hashlib.sha256(f.read_bytes()).hexdigest()[:16]
    if got != smp["sha256"]:
        raise KipinError(f"the sample file has sha256 {got} now, the run record names {smp['sha256']}: it changed "
                         "since the run, so the points the run left out are not known; run the main job again", f)
    return f
