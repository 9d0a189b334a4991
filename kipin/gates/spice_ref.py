"""The gates' own ngspice runs: batch runs of a reference deck that echo `meas` results as text,
parsed here (Kipin's raw reader is not used), and the cache of reference runs that passed."""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

from .. import paths
from ..errors import KipinError, RunFailed
from .common import num, spiceinit_text, tool


_SPICE_BAD = re.compile(r"error|fatal|timestep too small|singular matrix|could not find|unknown subckt|"
                        r"no such vector|not parsed|failed", re.I)


def run_ngspice(deck: str, folder: Path, cache: bool = True) -> dict[str, float]:
    """Run one deck in batch mode in its own folder; {meas name: value} from its KIPIN-MEAS lines.

    Any error line, a non-zero exit, a missing KIPIN-DONE, a value that is not a number or a
    name given twice raises RunFailed.

    With cache, the output of a run that passed these checks is kept under
    <cache>/direct/<key> (reference_key) and a deck of the same key is not run again: its kept
    output goes through the same checks. A failed run is never kept."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "deck.sp").write_text(deck)
    kept = reference_cache(reference_key(deck)) if cache else None
    if kept is not None and (kept / "done").is_file():
        out, err = (kept / "stdout.txt").read_text(), (kept / "stderr.txt").read_text()
        (folder / "ngspice.log").write_text(f"* output of an earlier run of the same deck, kept in {kept}\n"
                                            + out + "\n--- stderr ---\n" + err)
        return parse_ngspice(0, out, err, kept / "stdout.txt")
    proc = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    values = parse_ngspice(proc.returncode, proc.stdout, proc.stderr, folder / "ngspice.log")
    if kept is not None:
        keep_output(kept, deck, proc.stdout, proc.stderr)
    return values


# ---------------------------------------------------------------- the reference runs' cache
_INCLUDE_LINE = re.compile(r'^(\s*\.(?:include|lib)\s+)"?([^"\s]+)"?(.*)$', re.I)


def reference_key(deck: str) -> str:
    """Key of a reference deck: its text with each included file named by what it holds.

    A file of the kit (below PDK_ROOT, never edited, section 2.1) keeps its path and adds its size
    and modification time; any other file (a netlist Kipin wrote) is replaced by the SHA-256 of its
    contents, so the same netlist under another build folder gives the same key and a changed one
    a new key. The .spiceinit text is part of the key. A missing included file raises KipinError."""
    import hashlib

    kit_root = str(paths.pdk_root().resolve())
    h = hashlib.sha256(b"kipin 7.3/7.4 reference deck\n")
    h.update(spiceinit_text().encode())
    for line in deck.splitlines():
        m = _INCLUDE_LINE.match(line)
        if m:
            f = Path(m.group(2))
            if not f.is_file():
                raise KipinError("reference deck includes a missing file", f)
            if str(f.resolve()).startswith(kit_root + "/"):
                st = f.stat()
                line = f"{m.group(1)}{f} kit:{st.st_size}:{int(st.st_mtime)}{m.group(3)}"
            else:
                line = f"{m.group(1)}sha256:{hashlib.sha256(f.read_bytes()).hexdigest()}{m.group(3)}"
        h.update(line.encode() + b"\n")
    return h.hexdigest()


def reference_cache(key: str) -> Path:
    return paths.cache_dir() / "direct" / key[:2] / key


def keep_output(kept: Path, deck: str, stdout: str, stderr: str) -> None:
    """Store a passed run's output under kept, written aside and renamed (another worker may race)."""
    import os

    tmp = kept.with_name(f"{kept.name}.tmp{os.getpid()}")
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    (tmp / "deck.sp").write_text(deck)
    (tmp / "stdout.txt").write_text(stdout)
    (tmp / "stderr.txt").write_text(stderr)
    (tmp / "done").write_text("kipin/gates/direct.py reference run\n")
    try:
        tmp.rename(kept)
    except OSError:
        shutil.rmtree(tmp)      # the same deck was kept first by another run


def parse_ngspice(rc: int, stdout: str, stderr: str, log: Path | str = "ngspice") -> dict[str, float]:
    if rc != 0:
        raise RunFailed(f"ngspice exited with {rc}", log)
    for line in (stdout + "\n" + stderr).splitlines():
        if line.startswith("KIPIN-MEAS"):
            continue
        if _SPICE_BAD.search(line):
            raise RunFailed(f"ngspice reported: {line.strip()}", log)
    if not re.search(r"^KIPIN-DONE\s*$", stdout, flags=re.M):
        raise RunFailed("ngspice did not reach the end of the deck (no KIPIN-DONE)", log)
    out: dict[str, float] = {}
    for line in stdout.splitlines():
        if not line.startswith("KIPIN-MEAS"):
            continue
        f = line.split()
        if len(f) != 3:
            raise RunFailed(f"unparsed result line {line!r}", log)
        try:
            v = float(f[2])
        except ValueError:
            raise RunFailed(f"result {f[1]} is not a number: {f[2]!r}", log) from None
        if not math.isfinite(v):
            raise RunFailed(f"result {f[1]} is {v}", log)
        if f[1] in out:
            raise RunFailed(f"result {f[1]} given twice", log)
        out[f[1]] = v
    return out


def meas_delay(name: str, trig_node: str, trig_val: float, trig_edge: str,
               targ_node: str, targ_val: float, targ_edge: str) -> str:
    return (f"meas tran {name} trig v({trig_node}) val={num(trig_val)} {trig_edge}=1 "
            f"targ v({targ_node}) val={num(targ_val)} {targ_edge}=1")


def meas_transition(name: str, node: str, lower: float, upper: float, edge: str) -> str:
    """Time between the node's crossings of lower and upper (V) on its first edge of that kind:
    lower then upper on a rising edge, upper then lower on a falling one."""
    a, b = (lower, upper) if edge == "rise" else (upper, lower)
    return (f"meas tran {name} trig v({node}) val={num(a)} {edge}=1 "
            f"targ v({node}) val={num(b)} {edge}=1")


def meas_at(name: str, node: str, t_ns: float) -> str:
    return f"meas tran {name} find v({node}) at={num(t_ns * 1e-9)}"


def echo(name: str) -> str:
    return f"echo KIPIN-MEAS {name} $&{name}"
