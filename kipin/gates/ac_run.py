"""The AC gate's ngspice run and the reading of its text output (the specification, section 7.2).

ngspice runs a plan's deck (kipin/gates/ac_plan.py) in batch mode with one thread and writes text
with wrdata; this module reads it (neither Kipin's measurement decks nor its raw-file reader are
used) and reduces it: C(V) = Im(I_pin) / (2 pi f Vac) at each bias point, and the quasi-static Q/dV
is C(V) integrated over the edge's slew-threshold window with SciPy (Simpson) divided by the
window's width. Each figure carries its own uncertainty: Simpson on every point against every
other point, and the figure at f/10 and 10 f against f.

Before any figure of a total item with z_hold_ohm resistors is taken, the DC level of each such
output at the rails where it is disabled must lie within [ac_gate] z_level_fraction of the supply
of its level; where it does not, that item's figures are a reason (failing in the verdict), not a
number.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import simpson

from .. import paths
from ..errors import RunFailed
from .ac_plan import Key, Plan, ac_names, op_names, settings


@dataclass
class RefFigure:
    """One reference Q/dV (pF) with its own uncertainty estimates (pF)."""
    value_pF: float
    halving_pF: float        # |Simpson on every point - Simpson on every other point|
    frequency_pF: float      # greatest |Q/dV at f/10 or 10 f - Q/dV at f|
    window_V: tuple          # (lower, upper) bias of the window
    points: int

    @property
    def uncertainty_pF(self) -> float:
        return self.halving_pF + self.frequency_pF


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise RunFailed("ngspice is not on PATH: the AC gate cannot run")
    return exe


def data_files(p: Plan) -> list[str]:
    return ["rails_op.txt"] + [f"{name}{suffix}" for name in p.windows for suffix in ("_op.txt", "_ac.txt")]


def read_wrdata(path: Path, names: list, rows_per_block: int, blocks: int) -> np.ndarray:
    """Rows of a wrdata file written with wr_vecnames, wr_singlescale and appendwrite.

    Each block is a header line (the scale, then the vectors named in names) and rows_per_block
    numeric rows. Returns an array (blocks, rows_per_block, 1 + len(names)). Anything else (a
    missing file, a short or long file, a wrong header, an unparsed number) raises RunFailed.
    """
    if not path.is_file():
        raise RunFailed("ngspice wrote no data file", path)
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    want = blocks * (1 + rows_per_block)
    if len(lines) != want:
        raise RunFailed(f"data file has {len(lines)} lines, expected {want} ({blocks} blocks of {rows_per_block} rows)", path)
    lower = [n.lower() for n in names]
    out = np.empty((blocks, rows_per_block, 1 + len(names)))
    for b in range(blocks):
        at = b * (1 + rows_per_block)
        head = lines[at].split()
        if [h.lower() for h in head[1:]] != lower:
            raise RunFailed(f"unexpected header {lines[at].strip()[:120]!r}", path, at + 1)
        for r in range(rows_per_block):
            f = lines[at + 1 + r].split()
            if len(f) != 1 + len(names):
                raise RunFailed(f"row has {len(f)} fields, expected {1 + len(names)}", path, at + 2 + r)
            try:
                out[b, r] = [float(x) for x in f]
            except ValueError:
                raise RunFailed(f"unparsed number in {lines[at + 1 + r].strip()[:80]!r}", path, at + 2 + r) from None
            if not np.all(np.isfinite(out[b, r])):
                raise RunFailed("non-finite number", path, at + 2 + r)
    return out


def cache_key(p: Plan, spiceinit: str) -> str:
    """Key of a finished run: the deck's text, the .spiceinit and the contents of every netlist file
    the deck's subcircuits come from (a changed netlist or deck never reuses an old run). Each netlist
    file is named in the deck's text by its contents, not its path, as kipin.ngspice.cache_key does:
    a netlist Kipin made lies under the build folder, which a planted fault's copy has elsewhere, so
    the copy finds the main build's runs in the shared cache where its netlists are the same."""
    texts = {f: Path(f).read_text(errors="replace") for f in p.includes}
    deck = p.deck
    # longest first (a path that holds another is replaced before it), ties by name
    for f in sorted(texts, key=lambda f: (-len(f), f)):
        deck = deck.replace(f, "<contents " + hashlib.sha256(texts[f].encode()).hexdigest() + ">")
    h = hashlib.sha256()
    for part in (deck, spiceinit, *(texts[f] for f in p.includes)):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def cache_folder(key: str) -> Path:
    return paths.cache_dir() / "ac" / key


def run_plan(p: Plan, workdir: Path) -> None:
    """Run the deck in workdir (.spiceinit = kit spinit + one thread); data files land there.

    A run whose key (cache_key) has finished before, in this build or another sharing its cache
    (KIPIN_CACHE: the planted faults' copies), gives its data files from <cache>/ac/<key> instead:
    the reference rests on the netlists and the deck alone, never on Kipin's results."""
    workdir.mkdir(parents=True, exist_ok=True)
    for name in data_files(p):
        (workdir / name).unlink(missing_ok=True)
    spiceinit = paths.spinit().read_text().rstrip("\n") + "\nset num_threads=1\n"
    cdir = cache_folder(cache_key(p, spiceinit))
    if (cdir / "done").is_file():
        for name in data_files(p):
            shutil.copyfile(cdir / name, workdir / name)
        (workdir / "ac.sp").write_text(p.deck)
        (workdir / "ac.log").write_text(f"from the cache: {cdir}\n")
        return
    _run(p, workdir, spiceinit)
    tmp = cdir.with_name(cdir.name + f".tmp{os.getpid()}")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    for name in data_files(p):
        shutil.copyfile(workdir / name, tmp / name)
    (tmp / "done").write_text("")
    shutil.rmtree(cdir, ignore_errors=True)
    tmp.replace(cdir)


def _run(p: Plan, workdir: Path, spiceinit: str) -> None:
    exe = ngspice()
    (workdir / ".spiceinit").write_text(spiceinit)
    deck = workdir / "ac.sp"
    deck.write_text(p.deck)
    log = workdir / "ac.log"
    with open(log, "w") as fh:
        proc = subprocess.run([exe, "-b", deck.name], cwd=workdir, stdout=fh, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise RunFailed(f"ngspice exited with {proc.returncode}", log)
    text = log.read_text(errors="replace")
    bad = re.search(r"^.*\b(error|singular matrix|no convergence|timestep too small)\b.*$", text, flags=re.M | re.I)
    if bad:
        raise RunFailed(f"ngspice: {bad.group(0).strip()[:200]}", log)


def z_level_problems(it, rails: dict, vdd: float, fraction: float) -> list[str]:
    """Where an item's z-held outputs miss their DC level: rails {(node, pin level): volts} read from
    the rails file; each of it.z_checks (output, pin level, level) must lie within fraction * vdd of
    level * vdd. A check without its operating point is a problem too."""
    out = []
    for o, pin_level, level in it.z_checks:
        v = rails.get((it.outputs[o], pin_level))
        want = level * vdd
        if v is None:
            out.append(f"no DC level of {o} with the pin at {pin_level}")
        elif abs(v - want) > fraction * vdd:
            out.append(f"{o} sits at {v:.4f} V with the pin at {pin_level * vdd:g} V, not within "
                       f"{fraction:.1%} of the supply of its level {want:g} V (z_hold_ohm against the cell's leakage)")
    return out


def read_rails(p: Plan, workdir: Path) -> dict:
    """{(node, pin level): volts} of every free output, from rails_op.txt (pins at 0 V, then at the supply)."""
    names = op_names(p.items)
    op = read_wrdata(workdir / "rails_op.txt", names, 1, 2)
    for pin_level in (0, 1):
        got = op[pin_level, 0, 1]
        if abs(got - pin_level * p.vdd) > 1e-6 * max(1.0, p.vdd):
            raise RunFailed(f"rails file: the pins sit at {got} V, not {pin_level * p.vdd} V", workdir / "rails_op.txt")
    return {(re.fullmatch(r"v\((.*)\)", n).group(1), pin_level): float(op[pin_level, 0, 1 + j])
            for j, n in enumerate(names) if j > 0 for pin_level in (0, 1)}


def window_figure(v: np.ndarray, cap: np.ndarray, window: tuple) -> RefFigure:
    """Q/dV (pF) of one item over one window: cap (points, 3 frequencies) in F, the middle one f."""
    width = window[1] - window[0]
    full = simpson(cap[:, 1], x=v) / width
    half = simpson(cap[::2, 1], x=v[::2]) / width
    fdev = max(abs(simpson(cap[:, j], x=v) / width - full) for j in (0, 2))
    return RefFigure(full * 1e12, abs(full - half) * 1e12, fdev * 1e12, window, len(v))


def reduce(p: Plan, workdir: Path, conf: dict | None = None) -> dict:
    """{Key: {"static": RefFigure | reason, "total": RefFigure | reason}} from the data files of a
    finished run; a total item whose z-held outputs miss their DC level gives its reason."""
    conf = conf or settings()
    n, f0, vac = conf["points"], conf["frequency_Hz"], conf["vac"]
    acnames, opnames = ac_names(p.items), op_names(p.items)
    rails = read_rails(p, workdir)
    per_window = {}
    for name, (lo, hi) in p.windows.items():
        ac = read_wrdata(workdir / f"{name}_ac.txt", acnames, 3, n)
        op = read_wrdata(workdir / f"{name}_op.txt", opnames, 1, n)
        v = op[:, 0, 1]
        if np.max(np.abs(v - np.linspace(lo, hi, n))) > 1e-6 * max(1.0, hi):
            raise RunFailed(f"window {name}: bias points {v[0]}..{v[-1]} V differ from {lo}..{hi} V", workdir / f"{name}_op.txt")
        freqs = ac[0, :, 0]
        if not np.allclose(ac[:, :, 0], freqs) or not np.allclose(freqs, [f0 / 10, f0, f0 * 10], rtol=1e-6):
            raise RunFailed(f"window {name}: AC frequencies {freqs} differ from {f0 / 10}, {f0}, {f0 * 10} Hz",
                            workdir / f"{name}_ac.txt")
        # pin current = -(branch current of Vp, which flows from the pin node into the source)
        per_window[name] = (v, -ac[:, :, 1:] / (2 * np.pi * freqs[None, :, None] * vac))   # (points, freq, items) F
    out: dict = {}
    for col, it in enumerate(p.items):
        problems = z_level_problems(it, rails, p.vdd, conf["z_level_fraction"])
        for edge in it.edges:
            key = Key(p.library, p.corner, p.kind, it.cell, it.pin, it.state, edge)
            if problems:
                out.setdefault(key, {})[it.part] = "DC level: " + "; ".join(problems)
                continue
            wname = p.edge_window[edge]
            v, cap = per_window[wname]
            out.setdefault(key, {})[it.part] = window_figure(v, cap[:, :, col], p.windows[wname])
    return out
