"""Benchmark of the characterisation (not a timed test): ngspice processes, CPU seconds spent
loading the model library versus simulating, and the wall time of the sample.

    python -m kipin.bench [--run] [--jobs N] [--repeats N] [--out DIR]

Without --run it reads <build>/ngspice_runs.jsonl, one line per ngspice process Kipin started in
that build folder (written by kipin/ngspice.py: job, wall_s, user_s, sys_s, rc); runs taken from
the cache start no process and are not in it. With --run it first runs the main job
(`python -m kipin run`) in a fresh build and cache folder, <build>/bench/sample, with KIPIN_JOBS
ngspice processes at once, timing it with os.wait4 (wall time and the CPU time of the job and
every process it waited for), and reads that folder's ngspice_runs.jsonl.

Load cost: for each library and netlist kind among the processes, a deck made from the template
kipin/decks/bench_load.sp that holds only what that group's measurement decks load (read from a
cached deck: the lines before its .temp/.options line, i.e. the model library section's .param and
.include lines of kipin/decks/models.sp and the netlist's .include) is run --repeats times, one
process at a time, and the median CPU time (user + sys, from os.wait4) is taken. Model-load CPU =
processes x that median, per group; simulation CPU = the processes' total CPU - model-load CPU. The
same deck with one instance of the cell placed is timed as well, and reported beside it.

Per cell: processes and ngspice CPU from the process log, and the time-step halvings from the
"halvings" record of each cell's results file (converged figures by the halvings they needed).

The report goes to stdout, and to <out>/bench.md with --out.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, inputs, ngspice, paths, results
from .errors import KipinError

COMMAND = "python -m kipin.bench"
LOAD_SHARE_TARGET = 0.05     # issue 5, item 8: model loading at most this share of ngspice CPU
_LOAD_LINE = re.compile(r"^\s*\.(?:lib|include|param)\s", re.I)
_LOAD_END = re.compile(r"^\s*\.(?:temp|options)\b", re.I)
_SUPPLY = re.compile(r"^\s*(?:\.param\s|vpwr\s|vgnd\s)", re.I)
_INSTANCE = re.compile(r"^\s*x\S*\s", re.I)


# ================================================================ reading the process log
@dataclass
class Proc:
    job: str
    library: str
    kind: str
    corner: str
    key: str
    wall_s: float
    cpu_s: float        # user + sys
    rc: int
    end: float | None = None   # time.time() when the process ended (lines written before it was kept lack it)


def group_of(job: str) -> tuple[str, str, str]:
    """(library, kind, corner) of a characterisation job name such as
    "sky130_fd_sc_hd__inv_8 extracted tt_025C_1v80 pin capacitance halvings [0, 1]"."""
    parts = job.split()
    if len(parts) < 3 or "__" not in parts[0]:
        raise KipinError(f"job name {job!r} does not start with '<library>__<cell> <kind> <corner>'")
    return parts[0].split("__", 1)[0], parts[1], parts[2]


def read_runs(path: Path) -> list[Proc]:
    if not path.is_file():
        raise KipinError("no ngspice process log: run the characterisation first (python -m kipin run), "
                         "or use --run", path)
    out = []
    for no, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            d = json.loads(line)
            lib, kind, corner = group_of(d["job"])
            p = Proc(d["job"], lib, kind, corner, str(d.get("key", "")), float(d["wall_s"]),
                     float(d["user_s"]) + float(d["sys_s"]), int(d["rc"]),
                     None if d.get("end") is None else float(d["end"]))
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
            raise KipinError(f"unreadable ngspice process line ({type(exc).__name__}: {exc})", path, no) from None
        except KipinError as exc:
            raise KipinError(exc.bare, path, no) from None
        out.append(p)
    if not out:
        raise KipinError("the ngspice process log is empty: no ngspice process was started "
                         "(every run came from the cache?)", path)
    return out


# ================================================================ the split (pure)
@dataclass
class Group:
    library: str
    kind: str
    processes: int = 0
    failed: int = 0
    cpu_s: float = 0.0
    wall_s: float = 0.0
    load_samples: list = field(default_factory=list)       # CPU s of the load-only deck
    instance_samples: list = field(default_factory=list)   # CPU s of the load deck with one instance
    source: str = ""                                        # where the .lib/.include lines came from

    @property
    def load_s(self) -> float:
        return statistics.median(self.load_samples)

    @property
    def model_load_cpu_s(self) -> float:
        return self.processes * self.load_s

    @property
    def simulation_cpu_s(self) -> float:
        return self.cpu_s - self.model_load_cpu_s


def groups(procs: list[Proc]) -> dict[tuple[str, str], Group]:
    out: dict = {}
    for p in procs:
        g = out.setdefault((p.library, p.kind), Group(p.library, p.kind))
        g.processes += 1
        g.failed += p.rc != 0
        g.cpu_s += p.cpu_s
        g.wall_s += p.wall_s
    return out


def totals(gs: dict) -> dict:
    """Processes, total CPU, model-load CPU and simulation CPU over every group."""
    for g in gs.values():
        if not g.load_samples:
            raise KipinError(f"no load-cost measurement for {g.library} {g.kind}")
    n = sum(g.processes for g in gs.values())
    cpu = sum(g.cpu_s for g in gs.values())
    load = sum(g.model_load_cpu_s for g in gs.values())
    return {"processes": n, "failed": sum(g.failed for g in gs.values()), "cpu_s": cpu, "model_load_cpu_s": load,
            "simulation_cpu_s": cpu - load, "process_wall_s": sum(g.wall_s for g in gs.values())}


# ================================================================ per cell
@dataclass
class CellCost:
    library: str
    kind: str
    corner: str
    cell: str
    processes: int = 0
    cpu_s: float = 0.0
    halvings: dict = field(default_factory=dict)   # halvings -> converged figures (every stage)

    @property
    def most(self) -> int:
        return max(self.halvings) if self.halvings else 0


def cell_of(job: str) -> str:
    """Short cell name of a characterisation job ("<library>__<cell> <kind> <corner> ...")."""
    return job.split()[0].split("__", 1)[1]


def cell_costs(procs: list[Proc], results_root: Path) -> dict[tuple, CellCost]:
    """ngspice processes and CPU per library, kind, corner and cell, and the halvings its results
    record ("halvings" of the results file: converged figures by the halvings they needed)."""
    out: dict = {}
    for p in procs:
        c = out.setdefault((p.library, p.kind, p.corner, cell_of(p.job)), CellCost(p.library, p.kind, p.corner, cell_of(p.job)))
        c.processes += 1
        c.cpu_s += p.cpu_s
    for (lib, kind, corner, cell), c in out.items():
        data = results.load(lib, corner, kind, cell, results_root)
        where = results.path_for(lib, corner, kind, cell, results_root)
        rec = data.get("halvings")
        if not isinstance(rec, dict) or not rec:
            raise KipinError("the results hold no halvings record (made by an older Kipin?)", where)
        for stage, counts in rec.items():
            for h, n in counts.items():
                if not str(h).isdigit() or not isinstance(n, int):
                    raise KipinError(f"halvings record of {stage!r} is not counts by halvings: {counts!r}", where)
                c.halvings[int(h)] = c.halvings.get(int(h), 0) + n
    return out


# ================================================================ load decks
def cached_deck(key: str, cache: Path) -> str | None:
    p = cache / key[:2] / key / "deck.sp"
    return p.read_text() if key and p.is_file() else None


def load_parts(deck: str) -> tuple[str, str]:
    """(what the measurement deck loads: its .lib, .include and model .param lines before its .temp
    or .options line; the deck's own .param lines, supply sources and first cell instance after it)."""
    lines = deck.splitlines()
    end = next((i for i, l in enumerate(lines) if _LOAD_END.match(l)), len(lines))
    loads = [l for l in lines[:end] if _LOAD_LINE.match(l)]
    supplies = [l for l in lines[end:] if _SUPPLY.match(l)]
    inst = next((l for l in lines[end:] if _INSTANCE.match(l)), None)
    if not any(re.match(r"^\s*\.(?:lib|include)\s", l, re.I) for l in loads):
        raise KipinError("the measurement deck has no .lib or .include line")
    return "\n".join(loads), "\n".join(supplies + ([inst] if inst else []))


def fallback_parts(p: Proc) -> tuple[str, str]:
    """What a measurement deck of a group without a cached deck loads: the model library section's
    lines (kipin.decks.models, as every measurement deck) and the netlist Kipin makes for the cell."""
    from .netlists import kit

    corner = next((c for c in inputs.read_corners() if c.name == p.corner), None)
    if corner is None:
        raise KipinError(f"corner {p.corner} of job {p.job!r} is not in the corner list")
    cell = p.job.split()[0].split("__", 1)[1]
    nl = kit.netlist(p.library, cell, p.kind)
    return f'{decks.models(corner.process)}\n.include "{nl.include}"', ""


def run_timed(cmd: list[str], cwd: Path, env: dict | None = None, log: Path | None = None) -> tuple[int, float, float]:
    """Run cmd; (exit code, wall seconds, CPU seconds of it and its waited-for descendants)."""
    t0 = time.perf_counter()
    with open(log or os.devnull, "wb") as fh:
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
        _, status, ru = os.wait4(proc.pid, 0)
    wall = time.perf_counter() - t0
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, wall, ru.ru_utime + ru.ru_stime


def measure_load(title: str, loads: str, body: str, folder: Path, repeats: int) -> list[float]:
    """CPU seconds of `repeats` ngspice processes, one at a time, on the load deck."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit_text())
    (folder / "deck.sp").write_text(decks.fill("bench_load.sp", title=title, loads=loads, body=body))
    exe = ngspice.ngspice_exe()
    out = []
    for i in range(repeats):
        log = folder / f"ngspice{i}.log"
        rc, _, cpu = run_timed([exe, "-b", "deck.sp"], folder, {**os.environ, "OMP_NUM_THREADS": "1"}, log)
        text = log.read_text(errors="replace")
        if rc != 0:
            lines = text.strip().splitlines()
            why = next((l for l in lines if re.search(r"error|undefined|cannot", l, re.I)), lines[-1] if lines else "")
            raise KipinError(f"the load deck exited with {rc}: {why.strip()} (log {log})", folder / "deck.sp")
        ngspice.check_log(text, title)
        out.append(cpu)
    return out


def measure_groups(gs: dict, procs: list[Proc], cache: Path, work: Path, repeats: int) -> None:
    for (lib, kind), g in sorted(gs.items()):
        mine = [p for p in procs if (p.library, p.kind) == (lib, kind)]
        deck = next((d for d in (cached_deck(p.key, cache) for p in mine) if d), None)
        if deck is not None:
            loads, body = load_parts(deck)
            g.source = "the model and netlist lines of a cached measurement deck of this group"
        else:
            loads, body = fallback_parts(mine[0])
            g.source = "no cached deck: the model library section's lines and the netlist Kipin makes for the cell"
        g.load_samples = measure_load(f"{lib} {kind} load only", loads, "", work / f"{lib}_{kind}_load", repeats)
        if body:
            g.instance_samples = measure_load(f"{lib} {kind} load and one instance", loads, body,
                                              work / f"{lib}_{kind}_instance", repeats)


# ================================================================ the sample run
def run_sample(folder: Path, jobs: int) -> dict:
    """The main job in a fresh build and cache folder: wall and CPU seconds, from os.wait4."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = {**os.environ, "KIPIN_BUILD": str(folder), "KIPIN_CACHE": str(folder / "cache"), "KIPIN_JOBS": str(jobs)}
    cmd = [sys.executable, "-m", "kipin", "run"]
    start = time.time()
    rc, wall, cpu = run_timed(cmd, paths.REPO, env, folder / "run.log")
    if rc != 0:
        raise KipinError(f"the main job exited with {rc}; see its log", folder / "run.log")
    return {"command": f"KIPIN_BUILD={folder} KIPIN_CACHE={folder / 'cache'} KIPIN_JOBS={jobs} python -m kipin run",
            "wall_s": wall, "cpu_s": cpu, "jobs": jobs, "cores": len(os.sched_getaffinity(0)), "start": start}


def characterisation_span(sample: dict, procs: list[Proc]) -> float | None:
    """Seconds from the start of the sample's main job to the end of its last characterisation
    process (the rest of the job is extraction before it, and the 7.3 gate and merging after it)."""
    ends = [p.end for p in procs if p.end is not None]
    if not ends or len(ends) != len(procs):
        return None
    return max(ends) - sample["start"]


# ================================================================ the report
def markdown(command: str, commit: str, runs_file: Path, gs: dict, tot: dict, sample: dict | None, repeats: int,
             cells: dict | None = None) -> str:
    def s(x):
        return f"{x:.1f} s"

    pct = 100 * tot["model_load_cpu_s"] / tot["cpu_s"] if tot["cpu_s"] else float("nan")
    L = ["# Kipin benchmark: ngspice processes, model loading and simulation", "",
         f"Made by `{command}` at commit {commit}.", ""]
    if sample:
        L.append(f"Sample: the main job, run by this benchmark as `{sample['command']}` in a fresh build and "
                 f"cache folder (no cached run reused), {sample['jobs']} ngspice processes at once.")
    else:
        L.append(f"Sample: the ngspice processes listed in {runs_file}, read as they are: every process Kipin "
                 "started in that build folder since the file was begun, over every run of the main job there "
                 "(runs taken from the cache start none). The sample's wall time was not measured by this read "
                 "(use --run).")
    L += ["", "| figure | value |", "|---|---|",
          f"| ngspice processes started | {tot['processes']} ({tot['failed']} exited non-zero) |",
          f"| ngspice CPU time (user + sys), total | {s(tot['cpu_s'])} |",
          f"| model-load CPU (processes x median load cost, per group) | {s(tot['model_load_cpu_s'])} ({pct:.1f}%; "
          f"target at most {LOAD_SHARE_TARGET:.0%}) |",
          f"| simulation CPU (total - model load) | {s(tot['simulation_cpu_s'])} ({100 - pct:.1f}%) |",
          f"| sum of the processes' wall times | {s(tot['process_wall_s'])} |"]
    if sample:
        span = sample.get("characterisation_s")
        L += [f"| wall time of the sample (the whole main job), {sample['jobs']} ngspice runs at once on "
              f"{sample['cores']} cores | {s(sample['wall_s'])} |",
              f"| of it, from the start to the end of the last characterisation ngspice process | "
              f"{s(span) if span is not None else 'not known (process end times missing)'} |",
              f"| CPU time of the whole main job (Python, Magic, Netgen, ngspice, make) | {s(sample['cpu_s'])} |"]
    else:
        L.append("| wall time of the sample | not measured (read mode) |")
    L += ["", "## Per library and netlist kind", "",
          f"Load cost: CPU time of an ngspice process on a deck holding only what the group's measurement decks "
          f"load (the model library section's .param and .include lines and the netlist's .include) "
          f"(template kipin/decks/bench_load.sp), {repeats} processes one at a time, median. The last column is the "
          "same deck with one instance of the cell and its supplies placed, no analysis run.", "",
          "| library | kind | processes | ngspice CPU | load cost (samples) | model-load CPU | simulation CPU | "
          "load + one instance |", "|---|---|---|---|---|---|---|---|"]
    for (lib, kind), g in sorted(gs.items()):
        samples = ", ".join(f"{x:.2f}" for x in g.load_samples)
        inst = f"{statistics.median(g.instance_samples):.2f} s" if g.instance_samples else "not measured"
        L.append(f"| {lib} | {kind} | {g.processes} | {s(g.cpu_s)} | {g.load_s:.2f} s ({samples}) | "
                 f"{s(g.model_load_cpu_s)} | {s(g.simulation_cpu_s)} | {inst} |")
    if cells:
        L += ["", "## Per cell", "",
              "ngspice processes and their CPU time (user + sys) per cell, and the time-step halvings its figures "
              "needed to converge (section 5.5; every figure of the cell's results, pin capacitance and timing): "
              "the most, and how many figures needed each count.", "",
              "| library | kind | corner | cell | processes | ngspice CPU | halvings, most | figures by halvings |",
              "|---|---|---|---|---|---|---|---|"]
        for k, c in sorted(cells.items()):
            by = ", ".join(f"{h}: {n}" for h, n in sorted(c.halvings.items()))
            L.append(f"| {c.library} | {c.kind} | {c.corner} | {c.cell} | {c.processes} | {s(c.cpu_s)} | {c.most} | {by} |")
    L += ["", "Where the load decks' lines came from: "
          + "; ".join(f"{lib} {kind}: {g.source}" for (lib, kind), g in sorted(gs.items())) + ".",
          "", "CPU and wall times come from os.wait4 (kipin/ngspice.py for the measurement processes, "
          "kipin/bench.py for the load decks and the sample run).", ""]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog=COMMAND, description="Benchmark: ngspice processes, model-load and simulation CPU.")
    ap.add_argument("--run", action="store_true", help="run the main job in a fresh build folder first")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once in --run (default 2)")
    ap.add_argument("--repeats", type=int, default=3, help="load-deck processes per group (default 3)")
    ap.add_argument("--out", type=Path, default=None, help="write <out>/bench.md")
    a = ap.parse_args(argv)
    if a.repeats < 1 or a.jobs < 1:
        print(f"{COMMAND}: --repeats and --jobs must be at least 1", file=sys.stderr)
        return 2
    command = shlex.join([*COMMAND.split(), *argv])
    from .report import report_commit
    commit = report_commit()
    try:
        work = paths.build_dir() / "bench"
        sample = None
        runs_file, cache, res_root = paths.build_dir() / "ngspice_runs.jsonl", paths.cache_dir(), results.results_dir()
        if a.run:
            folder = work / "sample"
            sample = run_sample(folder, a.jobs)
            runs_file, cache, res_root = folder / "ngspice_runs.jsonl", folder / "cache", folder / "results"
        procs = read_runs(runs_file)
        if sample:
            sample["characterisation_s"] = characterisation_span(sample, procs)
        cells = cell_costs(procs, res_root)
        gs = groups(procs)
        measure_groups(gs, procs, cache, work / "load", a.repeats)
        tot = totals(gs)
    except KipinError as exc:
        print(f"{COMMAND}: {exc}", file=sys.stderr)
        return 1
    # paths inside the repository are shown relative to it (the benchmark report is committed)
    text = markdown(command, commit, runs_file, gs, tot, sample, a.repeats, cells).replace(str(paths.REPO) + "/", "")
    print(text)
    if a.out:
        a.out.mkdir(parents=True, exist_ok=True)
        (a.out / "bench.md").write_text(text)
        print(f"wrote {a.out / 'bench.md'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
