"""Gate of the specification, section 10: the planted faults.

    python -m kipin.gates.faults [--fault F1 ...]

The list is the specification's (section 10), followed by Kipin's own faults beyond it (faults.toml
`kipin_faults`, e.g. F6T). tests/faults/faults.toml gives each fault its patch (tests/faults/<F>.patch),
the gate that must catch it and its arc, or the rule that picks its arc from the main build
(`rule`, kipin/gates/fault_rules.py: F1, F5, F7, F8; F1's rule gives every arc with the fault's
property, and the fault is judged on each); a fault without a patch gives the reason (`unbuilt`)
and is recorded as not caught, so it stands on the unmet list.

Before a fault runs, its arc must be one the gate runs on in the main build: the arc's cell is not
left out (<build>/left_out.json) and the clean record has a judged item of the arc with a value that
passes; a fault with several arcs runs on those that are (the others are recorded, arcs_not_judged),
and is not run where none is. A fault not run is not caught: a fault whose rule picks no arc (with
the rule's reason), whose rule could not decide, or whose arcs the gate does not run on. Each fails
the gate and stands on the unmet list with its reason; only Kipin's own fault whose cell the main
job left out is not counted in the verdict (it stands on the unmet list).

For each fault with a patch:
1. the repository's files (`git ls-files`: tracked, and untracked files that are not ignored, as they
   lie in the working tree) are copied into a fresh folder <build>/faults/<F>/repo;
2. the patch is applied there with `patch -p1 --forward`; a patch that does not apply fails this
   gate (it is never skipped);
3. the product's main job runs in the copy as `make run` runs it, `python -m kipin run`, with
   KIPIN_BUILD=<copy>/build, KIPIN_CACHE=<the main build's cache> and the caller's environment
   otherwise (its KIPIN_SAMPLE: the copy runs the points the caller's sample names, every point
   without one). It runs every step of the product's main job, its leave-out step included (7.3 and
   7.2 on every listed cell, leaving out those that miss): no option of the product is set for the
   copy. Then the fault's gate (`python -m <module>`) runs in the copy, restricted to the arcs'
   libraries (and for 7.3 to the arcs' cells as the loads; the driver drives them as ever) by the
   options that [gates.<gate>] restrict names. Where the copy's leave-out step left out the arc's cell (a fault that
   changes every pin, F1 or F8, may make a listed cell miss 7.3), the 7.3 items of its misses in the
   copy's <build>/left_out.json are the copy's 7.3 record of the arc (the gate is not run again);
4. decide() (kipin/gates/faults_verdict.py), on each of the fault's arcs (decide_arcs: caught where
   one arc is): the fault is caught by its own effect only: the copy's gate record has an item of the
   fault's arc that fails by a value outside its tolerance, the main
   build's clean record of that gate (which must exist and be newer than the main build's run record)
   has the same point passing, and the fault alone moves the judged value there past the tolerance
   (for a delay |faulty error - clean error| > the clean item's allowed_ns, for a range end of 7.3 (b)
   |faulty rel - clean rel| > limit_rel). A failure that needs the clean point's own error is not a
   catch, nor is a run that dies (a non-zero exit of the main job, a gate that crashes or could not
   run, no record), nor a failure without a value.

The gate passes when every fault with a patch is caught (verdict). Its record:
<build>/gates/faults.json, items [{fault, patch, gate, arc, rule, caught, value, reason}], rule being
the rule's choice (its name, figure and why) for a fault whose arc a rule picks; a fault judged on
several arcs gives arc (the caught one, else the first) and arcs ([{arc, caught, reason}]).

The copy shares the main build's cache, whose keys name the netlists Kipin wrote by their contents,
not their paths (which differ in the copy): kipin.ngspice.cache_key (measurement decks), the 7.3
reference runs under <cache>/direct/ (kipin.gates.spice_ref) and the 7.2 AC runs under <cache>/ac/
(kipin.gates.ac_run.cache_key). A deck of the copy whose text and netlists are the main build's reuses
the main build's run; a changed netlist (fault F4) gives a new key and is run.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs, paths, results
from ..errors import KipinError
from . import record
from .fault_rules import NoArc

COMMAND = "python -m kipin.gates.faults"
FAULTS_DIR = paths.REPO / "tests" / "faults"
TABLE = FAULTS_DIR / "faults.toml"
# the verdict (is a fault caught?) is its own stage; its names are read through this module too
from .faults_verdict import (ARC_KEYS, POINT_KEYS, Decision, _number, _point, arc_text, decide,  # noqa: F401
                             decide_arcs, greatest_own_move, item_ratio, outside, where)
# the options of a gate that restrict its run in a fault's copy, by the arc's key they take
RESTRICT = {"library": "--library", "cell": "--cell"}


# ================================================================ the list
@dataclass(frozen=True)
class Fault:
    name: str
    patch: Path | None          # None: not built yet
    gate: str = ""
    module: str = ""
    record: str = ""
    arc: dict = field(default_factory=dict)
    unbuilt: str = ""
    point_keys: tuple = POINT_KEYS
    rule: str = ""               # kipin/gates/fault_rules.py picks the arc on the main build
    extra: bool = False          # Kipin's own fault, beyond the specification's list
    restrict: tuple = ()         # the arc's keys whose options restrict the gate's run in the copy
    choice: dict | None = None   # the rule's choice (Choice.record()) once picked
    arcs: tuple = ()             # every arc the fault is judged on, once a rule picked several (F1)

    def judged(self) -> list[dict]:
        """The arcs the fault is run and judged on: arcs, or arc alone."""
        return [dict(a) for a in self.arcs] or [dict(self.arc)]


def spec_faults() -> list[str]:
    spec = inputs.load_toml(paths.spec_dir() / "limits.toml")
    try:
        names = list(spec["faults"]["list"])
    except (KeyError, TypeError):
        raise KipinError("the specification's limits.toml has no [faults] list", paths.spec_dir() / "limits.toml") from None
    if not names:
        raise KipinError("the specification's [faults] list is empty", paths.spec_dir() / "limits.toml")
    return names


EXTRA_KEY = "kipin_faults"      # faults.toml: Kipin's own faults beyond the specification's list


def read_faults(table: Path = TABLE, names: list[str] | None = None) -> list[Fault]:
    """Every fault of the specification's list, in its order, then Kipin's own (faults.toml
    kipin_faults, none of them in the specification's list), each with its entry of the table."""
    from .fault_rules import RULES

    names = spec_faults() if names is None else names
    conf = inputs.load_toml(table)
    gates = conf.get("gates", {})
    own = conf.get(EXTRA_KEY, [])
    if not isinstance(own, list) or not all(isinstance(x, str) for x in own):
        raise KipinError(f"{EXTRA_KEY} must be a list of fault names: {own!r}", table)
    both = sorted(set(own) & set(names))
    if both:
        raise KipinError(f"faults {', '.join(both)} of {EXTRA_KEY} are in the specification's list", table)
    extra = sorted(k for k in conf if k not in ("gates", EXTRA_KEY) and k not in names and k not in own)
    if extra:
        raise KipinError(f"faults {', '.join(extra)} are neither in the specification's list nor in {EXTRA_KEY}",
                         table)
    out = []
    for n in [*names, *own]:
        e = conf.get(n)
        if not isinstance(e, dict):
            raise KipinError(f"fault {n} of {'the specification' if n in names else EXTRA_KEY}'s list has no entry",
                             table)
        if "patch" not in e:
            if not e.get("unbuilt"):
                raise KipinError(f"fault {n} has neither a patch nor an `unbuilt` reason", table)
            out.append(Fault(n, None, unbuilt=str(e["unbuilt"]), extra=n in own))
            continue
        patch = table.parent / str(e["patch"])
        if not patch.is_file():
            raise KipinError(f"the patch of fault {n} is missing", patch)
        gate = str(e.get("gate", ""))
        g = gates.get(gate)
        if not isinstance(g, dict) or "module" not in g or "record" not in g:
            raise KipinError(f"fault {n}: gate {gate!r} has no [gates.{gate}] with module and record", table)
        rule = str(e.get("rule", ""))
        arc = e.get("arc")
        if rule:
            if arc is not None:
                raise KipinError(f"fault {n}: a rule picks its arc; it names none of its own", table)
            if rule not in RULES:
                raise KipinError(f"fault {n}: no rule {rule!r} (kipin/gates/fault_rules.py: {', '.join(RULES)})", table)
            arc = {}
        elif not isinstance(arc, dict) or not {"library", "cell", "pin"} <= set(arc) or set(arc) - set(ARC_KEYS):
            raise KipinError(f"fault {n}: arc must name library, cell and pin (and may name "
                             f"{', '.join(ARC_KEYS[3:])}), or a rule name it: {arc!r}", table)
        keys = tuple(g.get("point", POINT_KEYS))
        if not keys or set(keys) - set(POINT_KEYS) or not {"library", "cell", "pin", "edge"} <= set(keys):
            raise KipinError(f"[gates.{gate}] point must name library, cell, pin and edge among "
                             f"{', '.join(POINT_KEYS)}: {keys!r}", table)
        restrict = tuple(g.get("restrict", ()))
        if set(restrict) - set(RESTRICT):
            raise KipinError(f"[gates.{gate}] restrict may name {', '.join(RESTRICT)}: {restrict!r}", table)
        out.append(Fault(n, patch, gate, str(g["module"]), str(g["record"]), dict(arc), point_keys=keys,
                         rule=rule, extra=n in own, restrict=restrict))
    return out


def pick_arcs(faults: list[Fault], choose) -> tuple[list[Fault], dict, set]:
    """Each fault whose arc a rule picks, with its arc and choice: choose(rule) -> fault_rules.Choice.
    Returns (faults, {name: the reason a rule could not pick}, {names of the faults whose rule found
    no arc with the fault's property on the written library: fault_rules.NoArc}), a rule asked once."""
    done, out, failed, no_arc = {}, [], {}, set()
    for f in faults:
        if not f.rule:
            out.append(f)
            continue
        if f.rule not in done:
            try:
                done[f.rule] = choose(f.rule)
            except KipinError as exc:
                done[f.rule] = exc
        c = done[f.rule]
        if isinstance(c, KipinError):
            failed[f.name] = f"rule {f.rule} picked no arc: {c}"
            if isinstance(c, NoArc):
                no_arc.add(f.name)
            out.append(f)
            continue
        out.append(dataclasses.replace(f, arc=dict(c.arc), choice=c.record(),
                                       arcs=tuple(c.judged()) if len(c.judged()) > 1 else ()))
    return out, failed, no_arc


def gate_args(fault: Fault, arcs: list[dict] | None = None) -> list[str]:
    """The options that restrict the fault's gate in the copy to its arcs ([gates.<gate>] restrict; arcs
    default to fault.judged()): each option once per value the arcs name, in sorted order. With arcs of
    several libraries and cells the gate runs on each named cell of each named library, a superset of
    the arcs; decide() reads only the items of each arc."""
    arcs = fault.judged() if arcs is None else arcs
    out = []
    for k in fault.restrict:
        if any(a.get(k) is None for a in arcs):
            raise KipinError(f"fault {fault.name}: its arc names no {k} to restrict gate {fault.gate} by")
        for v in sorted({str(a[k]) for a in arcs}):
            out += [RESTRICT[k], v]
    return out


def cell_left_out(arc: dict, left_out: list[dict]) -> bool:
    """Whether the main job left the arc's cell out of the arc's library."""
    return any(r.get("library") == arc.get("library") and r.get("cell") == arc.get("cell") for r in left_out)


def runs_on(arc: dict, clean: dict, left_out: list[dict]) -> str | None:
    """Why the gate does not run on the arc in the main build (None: it does): the arc's cell is left
    out, or the clean record has no judged item of the arc with a value that passes."""
    gone = [r for r in left_out if r.get("library") == arc.get("library") and r.get("cell") == arc.get("cell")]
    if gone:
        return f"{arc.get('library')} {arc.get('cell')} is left out of the main build's library: {gone[0].get('error')}"
    items = [it for it in clean.get("items", []) if all(it.get(k) == v for k, v in arc.items())
             and it.get("judged", True) is not False and it.get("ok") is True and outside(it) is False]
    if not items:
        return f"the clean record has no judged item of the arc {arc} that passes with a value: the gate does not run on it"
    return None


def left_out_record(rows: list[dict], arc: dict, step_items: list[dict] | None = None) -> dict | None:
    """The copy's 7.3 record of the arc's cell where the copy's main job left the cell out (by any gate
    of its leave-out step: 7.3, 7.2 or 7.4), or None when the cell was not left out: the items of the
    cell in the copy's 7.3 leave-out record (step_items, <build>/gates/leave_out_direct.json: every
    judged point of the listed cells), else the 7.3 items of the rows' misses
    (kipin.run.leave_out_misses). A row of another gate (7.2, 7.4) carries no 7.3 item of its own."""
    rows = [r for r in rows if r.get("library") == arc.get("library") and r.get("cell") == arc.get("cell")]
    if not rows:
        return None
    mine = [it for it in step_items or [] if isinstance(it, dict) and it.get("library") == arc.get("library")
            and it.get("cell") == arc.get("cell")]
    items = mine or [it for r in rows if r.get("gate", "7.3") == "7.3" for it in r.get("items", [])]
    return {"ok": False, "figure": "; ".join(f"left out by the main job: {r.get('error')} at {r.get('where')}" for r in rows),
            "items": items, "left_out": True}


# ================================================================ the runner
def tracked_files(repo: Path) -> list[str]:
    """Tracked files and untracked files git does not ignore, as relative paths."""
    out: list[str] = []
    for args in (["ls-files", "-z", "--cached"], ["ls-files", "-z", "--others", "--exclude-standard"]):
        proc = subprocess.run(["git", "-C", str(repo), *args], capture_output=True)
        if proc.returncode != 0:
            raise KipinError(f"git {' '.join(args)} failed: {proc.stderr.decode(errors='replace').strip()}", repo)
        out += [p for p in proc.stdout.decode().split("\0") if p]
    return sorted(set(out))


def copy_repo(repo: Path, dest: Path) -> int:
    """Copy the working tree's files (tracked_files) into dest, which must not exist. Returns the count."""
    if dest.exists():
        raise KipinError("the copy's folder exists already", dest)
    n = 0
    for rel in tracked_files(repo):
        src = repo / rel
        if not src.is_file():       # a tracked file deleted in the working tree
            continue
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dest / rel)
        n += 1
    if not n:
        raise KipinError("no files to copy", repo)
    return n


class PatchFailed(KipinError):
    """A fault's patch does not apply to the copy: the gate fails."""


def apply_patch(copy: Path, patch: Path, log: Path) -> None:
    exe = shutil.which("patch")
    if not exe:
        raise KipinError("patch is not on PATH: the faults gate cannot plant its faults")
    proc = subprocess.run([exe, "-p1", "--forward", "--batch", "-i", str(patch.resolve())], cwd=copy,
                          capture_output=True, text=True)
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise PatchFailed(f"the patch does not apply (patch exited with {proc.returncode}): "
                          f"{(proc.stdout + proc.stderr).strip()[-400:]}", patch)


def copy_env(copy: Path) -> dict:
    """The environment of the runs in a fault's copy: the caller's (its KIPIN_SAMPLE and KIPIN_JOBS
    among it), with the copy's build folder and the main build's cache and specification."""
    env = dict(os.environ)
    env.update({"KIPIN_BUILD": str(copy / "build"), "KIPIN_CACHE": str(paths.cache_dir().resolve()),
                "KIPIN_SPEC": str(paths.spec_dir().resolve()), "PY": sys.executable})
    return env


def _run(cmd: list[str], cwd: Path, env: dict, log: Path) -> subprocess.CompletedProcess:
    proc = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)
    log.write_text(f"$ {' '.join(cmd)}\n(in {cwd})\nexit {proc.returncode}\n{proc.stdout}\n--- stderr ---\n{proc.stderr}")
    return proc


def _tail(text: str, n: int = 300) -> str:
    return " ".join(text.strip().split())[-n:]


def clean_record(fault: Fault, main_build: Path) -> dict:
    """The main build's record of the fault's gate: missing, unreadable or older than the main build's
    run record raises KipinError."""
    p = main_build / "gates" / f"{fault.record}.json"
    if not p.is_file():
        raise KipinError(f"the clean record of gate {fault.gate} is missing: run `python -m {fault.module}` "
                         "on the main build first", p)
    run_json = main_build / "run.json"
    if run_json.is_file() and p.stat().st_mtime < run_json.stat().st_mtime:
        raise KipinError(f"the clean record of gate {fault.gate} is older than the main build's run record "
                         f"{run_json}: run `python -m {fault.module}` again", p)
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"the clean record is not valid JSON: {exc}", p) from None


@dataclass
class Outcome:
    fault: Fault
    decision: Decision
    seconds: float
    folder: Path
    arc: dict | None = None      # the arc of the catch (else the first judged); None: fault.arc
    arcs: list = field(default_factory=list)   # per arc judged {arc, caught, reason}, where several were
    # not caught, every run finished: the greatest own move of the fault over its tolerance on any of its
    # arcs ({ratio, arc, point}), None where no judged value could be compared
    greatest: dict | None = None


MAIN_JOB = ("-m", "kipin", "run")     # the product's main job, as `make run` runs it


def run_fault(fault: Fault, main_build: Path, clean: dict) -> Outcome:
    """Copy, patch, run the product's main job (`python -m kipin run`, its leave-out step included) and
    the gate in the copy, and decide on each of the fault's arcs (fault.judged()): an arc whose cell the
    copy's leave-out step left out is judged by the items of its misses, the others by one run of the
    gate restricted to them (gate_args). PatchFailed propagates."""
    t0 = time.monotonic()
    base = main_build / "faults" / fault.name
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    copy = base / "repo"
    copy_repo(paths.REPO, copy)
    apply_patch(copy, fault.patch, base / "patch.log")
    env = copy_env(copy)
    arcs = fault.judged()
    job = _run([sys.executable, *MAIN_JOB], copy, env, base / "main_job.log")
    if job.returncode != 0:
        died = f"the main job exited with {job.returncode}: {_tail(job.stderr or job.stdout)}"
        judged = [(a, None, died) for a in arcs]
    else:
        # a 7.3 arc whose cell the copy's leave-out step left out: the items of its misses are its record
        rows = copy_left_out(copy) if fault.record == "direct" else []
        step = copy_leave_out_items(copy) if rows else []
        gone = {i: left_out_record(rows, a, step) for i, a in enumerate(arcs)}
        rest = [a for i, a in enumerate(arcs) if gone[i] is None]
        faulty, died = run_gate(fault, copy, env, base, rest) if rest else (None, None)
        judged = [(a, gone[i], None) if gone[i] is not None else (a, faulty, died) for i, a in enumerate(arcs)]
    d, arc, per_arc = decide_arcs(fault.name, judged, clean, fault.point_keys)
    greatest = None
    if not d.caught and not any(died for _, _, died in judged):
        moves = [(m, a) for a, faulty, _ in judged
                 if (m := greatest_own_move(a, clean, faulty, fault.point_keys)) is not None]
        if moves and len(moves) == len(judged):
            (ratio, it), a = max(sorted(moves, key=lambda m: arc_text(m[1])), key=lambda m: m[0][0])
            greatest = {"ratio": ratio, "arc": a, "point": where(it), "state": it.get("state")}
    return Outcome(fault, d, time.monotonic() - t0, base, arc, per_arc if len(arcs) > 1 else [], greatest)


def _copy_json(p: Path, what: str):
    """The JSON a copy's run wrote at p, None where there is none; not valid JSON is an error."""
    if not p.is_file():
        return None
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"the copy's {what} is not valid JSON: {exc}", p) from None


def copy_leave_out_items(copy: Path) -> list[dict]:
    """The items of the copy's 7.3 leave-out record (<build>/gates/leave_out_direct.json), [] without one."""
    data = _copy_json(copy / "build" / "gates" / "leave_out_direct.json", "7.3 leave-out record")
    items = data.get("items") if isinstance(data, dict) else None
    return items if isinstance(items, list) else []


def copy_left_out(copy: Path) -> list[dict]:
    rows = _copy_json(copy / "build" / "left_out.json", "left-out list")
    return rows if isinstance(rows, list) else []


def run_gate(fault: Fault, copy: Path, env: dict, base: Path,
             arcs: list[dict] | None = None) -> tuple[dict | None, str | None]:
    """The fault's gate in the copy, restricted to the arcs (gate_args; default the fault's): (its
    record, why it died)."""
    gate = _run([sys.executable, "-m", fault.module, *gate_args(fault, arcs)], copy, env, base / "gate.log")
    rec = copy / "build" / "gates" / f"{fault.record}.json"
    if gate.returncode not in (0, 1) or "Traceback (most recent call last)" in gate.stderr:
        return None, f"the gate {fault.module} crashed (exit {gate.returncode}): {_tail(gate.stderr or gate.stdout)}"
    if not rec.is_file():
        return None, f"the gate {fault.module} wrote no record (exit {gate.returncode})"
    faulty = json.loads(rec.read_text())
    if not faulty.get("items") and str(faulty.get("figure", "")).startswith("the gate could not run"):
        return faulty, f"the gate could not run: {faulty.get('figure')}"
    return faulty, None


def base_item(f: Fault, **more) -> dict:
    return {"fault": f.name, "extra": f.extra, "patch": str(f.patch.relative_to(paths.REPO)) if f.patch else None,
            "gate": f.gate or None, "arc": f.arc or None, "rule": f.choice, "caught": False, "value": None, **more}


def item_of(o: Outcome) -> dict:
    """The record item of a fault that ran. A fault whose arcs a rule picked by its property (F1, F5, F7,
    F8) that is not caught while its patch, run, moves no judged value of any of its arcs past the
    tolerance (the greatest own move at most 1 of it, every arc measured) has no arc where its property
    holds in the gate's own terms (F1: no written pin where the Miller part exceeds the bound): item
    no_property, with that figure; it is not counted in the verdict and stands on the unmet list."""
    more = {"arc": o.arc} if o.arc else {}
    if o.arcs:
        more["arcs"] = o.arcs
    reason = o.decision.reason
    if o.greatest is not None:
        more["greatest_own_move"] = o.greatest
        if o.fault.choice and o.greatest["ratio"] <= 1:
            more["no_property"] = True
            reason = (f"no arc with the fault's property, measured by running its patch: on every arc it was run "
                      f"on, the fault alone moves no judged value past the tolerance (greatest "
                      f"{o.greatest['ratio']:.2f} of it, {o.greatest['arc'].get('library')} "
                      f"{o.greatest['arc'].get('cell')}/{o.greatest['arc'].get('pin')} {o.greatest['point']}); "
                      f"{reason}")
    return base_item(o.fault, caught=o.decision.caught, value=o.decision.value, reason=reason,
                     seconds=round(o.seconds, 1), folder=str(o.folder), **more)


def choose_on_build(rule: str):
    """A rule's choice on the main build (kipin/gates/fault_rules.py)."""
    from . import fault_rules

    return fault_rules.choose(rule, fault_rules.build_view(), fault_rules.gate73())


def run(only: list[str] | None = None) -> tuple[bool, list[dict]]:
    """Every fault of the list (those of `only` run; the others are recorded as not run). (ok, items)."""
    faults = read_faults()
    if only:
        unknown = [x for x in only if x not in [f.name for f in faults]]
        if unknown:
            raise KipinError(f"no fault {', '.join(unknown)} in the list")
    main_build = paths.build_dir().resolve()
    for t in ("patch", "git"):
        if not shutil.which(t):
            raise KipinError(f"{t} is not on PATH: the faults gate cannot run")
    cleans = {f.record: clean_record(f, main_build) for f in faults if f.patch}
    faults, unpicked, no_arc = pick_arcs(faults, choose_on_build)
    gone = results.left_out()
    items = []
    for f in faults:
        if f.patch is None:
            items.append(base_item(f, reason=f.unbuilt))
            continue
        if only and f.name not in only:
            items.append(base_item(f, reason="not run (a subset was asked)"))
            continue
        why, live, off = unpicked.get(f.name), [], []
        if not why:
            # the arcs the gate runs on in the main build; the fault runs on those, judged on each
            for a in f.judged():
                w = runs_on(a, cleans[f.record], gone)
                (off if w else live).append({"arc": a, "why": w} if w else a)
            if not live:
                why = off[0]["why"] if len(off) == 1 else (
                    f"the gate runs on none of its {len(off)} arcs in the main build: "
                    + "; ".join(f"{arc_text(o['arc'])}: {o['why']}" for o in off))
        if why and not unpicked.get(f.name) and all(cell_left_out(o["arc"], gone) for o in off):
            # the arc's cell is not in the main build's library (it missed a gate there, with its
            # figure on the unmet list): the fault has nothing to land on and stands on the unmet list
            # (a fault of the specification's list fails the gate too: verdict)
            items.append(base_item(f, reason=f"not run: {why}", left_out=True))
        elif f.name in no_arc:
            # the written library has no arc with the fault's property (fault_rules.NoArc, with its
            # figures): not run, not caught, on the unmet list with that reason; the gate fails
            items.append(base_item(f, reason=f"not run: {why}", no_arc=True))
        elif why:
            items.append(base_item(f, reason=f"not run: {why}"))
        else:
            t0 = time.monotonic()
            run_f = dataclasses.replace(f, arcs=tuple(live) if len(live) > 1 else (), arc=dict(live[0]))
            try:
                items.append(item_of(run_fault(run_f, main_build, cleans[f.record])))
                if off:
                    # arcs with the property that the gate does not run on in the main build: not judged
                    items[-1]["arcs_not_judged"] = off
            except PatchFailed as exc:
                items.append(base_item(f, reason=str(exc), patch_failed=True,
                                       seconds=round(time.monotonic() - t0, 1)))
        rule = f" [{f.rule}: {f.choice['why']}]" if f.choice else ""
        n = len(items[-1].get("arcs") or [])
        print(f"  {items[-1]['fault']}: {'CAUGHT' if items[-1]['caught'] else 'NOT CAUGHT'} "
              f"({items[-1].get('seconds', 0):.0f} s) on {items[-1].get('arc') or '-'}"
              f"{f' (one of {n} arcs judged)' if n else ''}{rule}: {items[-1]['reason']}", flush=True)
    return verdict(items), items


def verdict(items: list[dict]) -> bool:
    """Passed when at least one fault has a patch and every fault with a patch is caught. A fault of
    the specification's list that is not run fails the gate whatever the reason: its rule found no arc
    with its property on the written library (item no_arc), its rule could not decide, its arc's cell
    is left out of the main build's library (item left_out); it stands on the unmet list with its
    reason. Not counted, each on the unmet list with its reason: Kipin's own fault (item extra) whose
    arc's cell the main job left out, and a fault that ran on every arc its rule gave and whose patch
    moved no judged value of them past the tolerance (item no_property: item_of). A patch that did not
    apply fails."""
    patched = [it for it in items if it.get("patch") and not (it.get("left_out") and it.get("extra"))
               and not (it.get("no_property") and not it.get("caught"))]
    return bool(patched) and all(it.get("caught") is True and not it.get("patch_failed") for it in patched)


def _rel(*xs) -> str:
    """The first number of xs as a signed percentage, else "-"."""
    x = next((_number(x) for x in xs if _number(x) is not None), None)
    return "-" if x is None else f"{x:+.1%}"


def figure(items: list[dict]) -> str:
    patched = [it for it in items if it.get("patch")]
    caught = [it for it in patched if it.get("caught")]
    parts = [f"{len(caught)} of {len(patched)} faults with a patch caught"]
    for it in items:
        v = it.get("value") or {}
        rule = f" (arc by rule {it['rule']['rule']}, figure {it['rule']['figure']:.4g})" if it.get("rule") else ""
        if it.get("caught"):
            parts.append(f"{it['fault']}{rule}: {v.get('library')} {v.get('cell')}/{v.get('pin')} {where(v)} "
                         f"{_rel(v.get('error_rel'), v.get('rel'))} "
                         f"({v.get('ratio', 0):.2f} of the limit; clean {_rel(v.get('clean_error_rel'))}; "
                         f"the fault alone {v.get('own_shift_ratio', 0):.2f} of the tolerance)")
        else:
            parts.append(f"{it['fault']}: not caught: {it.get('reason')}")
    return "; ".join(parts)


LIMIT = ("each fault with a patch fails its gate on its own arc by a value outside the tolerance, "
         "where the clean record passes and the fault alone moves the value past the tolerance; "
         "no catch by a run that dies")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(description="Gate of the specification, section 10: the planted faults")
    ap.add_argument("--fault", action="append", help="run only this fault (the others are recorded as not run)")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    print("Gate 10 (planted faults):", flush=True)
    try:
        ok, items = run(args.fault)
    except KipinError as exc:
        print(f"Gate 10 (planted faults): FAIL: {exc}", file=sys.stderr)
        record.write("faults", "10", False, f"the gate could not run: {exc}", LIMIT, [], COMMAND)
        return 1
    fig = figure(items) + f"; {time.monotonic() - t0:.0f} s in all"
    print(f"Gate 10 (planted faults): {'PASS' if ok else 'FAIL'}: {fig}")
    for it in items:
        if it.get("patch_failed"):
            print(f"  FAIL {it['fault']}: {it['reason']}", file=sys.stderr)
    record.write("faults", "10", ok, fig, LIMIT, items, COMMAND)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
