"""The gate step of `make test` (`make gates`): every gate of kipin.gates.record.GATES run once on
what the main job wrote.

    python -m kipin.gates.runner [--gate NAME ...]

Each gate runs as `python -m <module> <args>` (config/gates.toml) from the repository, one after
another in GATES' order, with the caller's environment (KIPIN_BUILD, KIPIN_CACHE, KIPIN_JOBS). Its
record is removed first, so a gate that crashes leaves no record: the check (kipin.gates.check)
and the unmet list then read it as missing, never as an earlier run's verdict. A gate of GATES with
no entry in config/gates.toml, or whose module is not in the code, is a failed step (it is not
skipped). Exit 0 when every gate ran, wrote its record and passed; 1 otherwise.
"""
from __future__ import annotations

import argparse
import importlib.util
import subprocess
import sys
import time
from dataclasses import dataclass, field

from .. import inputs, paths
from ..errors import KipinError
from . import record

CONFIG = paths.CONFIG / "gates.toml"


@dataclass(frozen=True)
class Step:
    gate: str
    section: str
    title: str
    module: str | None
    args: tuple = ()
    problem: str | None = None      # why the step cannot run (None: it can)

    def command(self) -> list[str]:
        return [sys.executable, "-m", self.module, *self.args] if self.module else []


@dataclass
class Outcome:
    step: Step
    ran: bool
    returncode: int | None
    state: str                      # the record's state after the run (kipin.gates.record.STATES)
    reasons: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.reasons


def module_found(module: str) -> bool:
    try:
        return importlib.util.find_spec(module) is not None
    except (ImportError, ValueError):
        return False


def plan(conf: dict | None = None, only: list[str] | None = None) -> list[Step]:
    """One step per gate of GATES (or of `only`, which must name gates of GATES), in GATES' order."""
    conf = inputs.load_toml(CONFIG) if conf is None else conf
    names = [g[0] for g in record.GATES]
    extra = sorted(set(conf) - set(names))
    if extra:
        raise KipinError(f"gates {', '.join(extra)} are not in kipin.gates.record.GATES", CONFIG)
    unknown = [g for g in (only or []) if g not in names]
    if unknown:
        raise KipinError(f"no gate {', '.join(unknown)} in kipin.gates.record.GATES ({', '.join(names)})")
    steps = []
    for name, section, title in record.GATES:
        if only and name not in only:
            continue
        e = conf.get(name)
        if not isinstance(e, dict) or not isinstance(e.get("module"), str):
            steps.append(Step(name, section, title, None, (), f"no [{name}] with a module in {CONFIG}"))
            continue
        args = e.get("args", [])
        if not isinstance(args, list) or not all(isinstance(a, str) for a in args):
            steps.append(Step(name, section, title, e["module"], (), f"[{name}] args must be a list of strings"))
            continue
        problem = None if module_found(e["module"]) else f"module {e['module']} is not in the code"
        steps.append(Step(name, section, title, e["module"], tuple(args), problem))
    return steps


def run_step(step: Step) -> Outcome:
    """Remove the gate's record, run the gate, and read the record it wrote."""
    record.record_path(step.gate).unlink(missing_ok=True)
    if step.problem:
        return Outcome(step, False, None, "missing", [f"the gate cannot run: {step.problem}"])
    t0 = time.monotonic()
    proc = subprocess.run(step.command(), cwd=paths.REPO)
    seconds = time.monotonic() - t0
    st = record.status(step.gate)
    reasons = []
    if proc.returncode != 0:
        reasons.append(f"exited with {proc.returncode}")
    if st.state != "ok":
        reasons.append(f"record {st.state}: {st.reason}")
    return Outcome(step, True, proc.returncode, st.state, reasons, seconds)


def line(o: Outcome) -> str:
    s = o.step
    head = f"{'PASS' if o.ok else 'FAIL'} gate {s.section} {s.title} ({s.gate})"
    how = f"python -m {s.module} {' '.join(s.args)}".rstrip() if s.module else "no module"
    tail = f"{how}, {o.seconds:.0f} s" if o.ran else how
    return f"{head}: {tail}" + "".join(f"; {r}" for r in o.reasons)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kipin.gates.runner",
                                 description="Run every gate of kipin.gates.record.GATES once on the build.")
    ap.add_argument("--gate", action="append", help="run only this gate (its record name)")
    a = ap.parse_args(argv)
    try:
        steps = plan(only=a.gate)
    except KipinError as exc:
        print(f"kipin: the gate step cannot run: {exc}", file=sys.stderr)
        return 1
    outcomes = []
    for s in steps:
        print(f"== gate {s.section} {s.title}: python -m {s.module or '(none)'} {' '.join(s.args)}".rstrip(),
              flush=True)
        outcomes.append(run_step(s))
        print(line(outcomes[-1]), flush=True)
    print("Gate step:")
    for o in outcomes:
        print(f"  {line(o)}")
    return 0 if outcomes and all(o.ok for o in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
