"""ngspice in batch mode: one thread per run, one run folder per worker, results cached by deck text.

The cache key is made from the deck's text, the text of every file it includes that Kipin wrote
(size and time for the kit's large files) and the .spiceinit: a changed deck never reuses an old
result (the specification, section 5.8). A run that fails raises RunFailed: no figure is defaulted.
"""
from __future__ import annotations

import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import paths, rawfile
from .errors import KipinError, RunFailed

RAW_NAME = "out.raw"
_INCLUDE = re.compile(r'^\s*\.(?:include|lib)\s+"?([^"\s]+)"?', re.I | re.M)
# ngspice messages that mean the run is not to be trusted. None is exempted: no line of the logs of
# Kipin's runs with this kit and ngspice matches them (the logs under build/runs and build/cache
# were read), so a line that does is a failed run.
_FATAL = re.compile(r"^(?:.*\berror\b.*|.*\bfatal\b.*|.*timestep too small.*|.*singular matrix.*|"
                    r".*could not find.*|.*unknown subckt.*|.*no such vector.*|.*not parsed.*)$", re.I | re.M)


@dataclass
class Job:
    name: str           # what the run measures, for messages
    deck: str           # deck text; it writes its plots to RAW_NAME in its own folder
    plots: int          # how many plots the deck writes


def spiceinit_text() -> str:
    return paths.spinit().read_text() + "\n* Kipin: one thread per ngspice run\nset num_threads=1\n"


def _kit_file(path: Path) -> bool:
    try:
        return Path(path).resolve().is_relative_to(paths.pdk_root().resolve())
    except KipinError:
        return False


def _fingerprint(path: Path) -> str:
    """Contents hash of a file Kipin wrote; size and time of a kit file (large, never edited)."""
    try:
        st = path.stat()
    except FileNotFoundError:
        raise KipinError(f"deck includes a missing file {path}") from None
    if _kit_file(path):
        return f"{st.st_size}:{int(st.st_mtime)}"
    return hashlib.sha256(path.read_bytes()).hexdigest()


def cache_key(deck: str) -> str:
    """Key of a deck: its text with every included file Kipin wrote named by its contents rather than
    its path (so a copy of the repository with its own build folder finds the same runs), plus the
    kit files' paths, sizes and times and the .spiceinit."""
    h = hashlib.sha256()
    text = deck
    # longest first (a path that holds another is replaced before it), ties by name: the order must not
    # depend on the process (a set's order follows PYTHONHASHSEED)
    for inc in sorted(set(_INCLUDE.findall(deck)), key=lambda s: (-len(s), s)):
        fp = _fingerprint(Path(inc))
        if _kit_file(Path(inc)):
            h.update(f"{inc}={fp}\n".encode())
        else:
            text = text.replace(inc, f"<contents {fp}>")
    h.update(text.encode())
    h.update(spiceinit_text().encode())
    return h.hexdigest()


def ngspice_exe() -> str:
    exe = shutil.which(os.environ.get("KIPIN_NGSPICE", "ngspice"))
    if not exe:
        raise KipinError("ngspice is not on PATH: Kipin cannot measure without it")
    return exe


def check_log(log: str, name: str) -> None:
    m = _FATAL.search(log)
    if m:
        raise RunFailed(f"ngspice run {name!r} reported: {m.group(0).strip()}")


def _stats_file() -> Path:
    return paths.build_dir() / "ngspice_runs.jsonl"


def run_one(job: Job, folder: Path) -> list[rawfile.Plot]:
    """Run one deck in folder (cleared first), or take it from the cache."""
    key = cache_key(job.deck)
    cached = paths.cache_dir() / key[:2] / key
    if (cached / "done").is_file():
        return rawfile.read(cached / RAW_NAME)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "deck.sp").write_text(job.deck)
    exe = ngspice_exe()
    t0 = time.time()
    with open(folder / "ngspice.log", "wb") as log:
        proc = subprocess.Popen([exe, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, ru = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - t0
    text = (folder / "ngspice.log").read_text(errors="replace")
    with open(_stats_file(), "a") as fh:
        fh.write(json.dumps({"job": job.name, "key": key, "end": time.time(), "wall_s": wall, "user_s": ru.ru_utime,
                             "sys_s": ru.ru_stime, "rc": proc.returncode}) + "\n")
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise RunFailed(f"ngspice run {job.name!r} exited with {proc.returncode}: {tail}")
    check_log(text, job.name)
    plots = rawfile.read(folder / RAW_NAME)
    if len(plots) != job.plots:
        raise RunFailed(f"ngspice run {job.name!r} wrote {len(plots)} plots, expected {job.plots}")
    tmp = cached.with_name(key + f".tmp{os.getpid()}")
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    for f in ("deck.sp", RAW_NAME, "ngspice.log"):
        shutil.copy2(folder / f, tmp / f)
    (tmp / "done").write_text(job.name + "\n")
    try:
        tmp.rename(cached)
    except OSError:
        shutil.rmtree(tmp)   # another worker stored the same deck first
    return plots


def workers() -> int:
    n = os.environ.get("KIPIN_JOBS")
    if n:
        if not n.isdigit() or int(n) < 1:
            raise KipinError(f"KIPIN_JOBS={n!r} is not a positive whole number")
        return int(n)
    return max(1, len(os.sched_getaffinity(0)))


_SLOTS: queue.Queue | None = None
_SLOTS_LOCK = threading.Lock()


def _slots() -> queue.Queue:
    """Worker slots shared by every caller in this process: at most workers() ngspice runs at once,
    each in the run folder of its slot."""
    global _SLOTS
    with _SLOTS_LOCK:
        if _SLOTS is None:
            _SLOTS = queue.Queue()
            for i in range(workers()):
                _SLOTS.put(i)
        return _SLOTS


def run_many(jobs: list[Job]) -> list[list[rawfile.Plot] | RunFailed]:
    """Run jobs on the shared worker slots; failures are returned, not raised."""
    if not jobs:
        return []
    slots = _slots()
    base = paths.build_dir() / "runs" / f"p{os.getpid()}"

    def one(job: Job):
        w = slots.get()
        try:
            return run_one(job, base / f"w{w}")
        except RunFailed as exc:
            return exc
        finally:
            slots.put(w)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        return list(pool.map(one, jobs))
