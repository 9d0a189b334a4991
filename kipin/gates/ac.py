"""The independent AC gate (the specification, section 7.2).

Reference: for every library, netlist kind, cell, input pin and sensitising state, the pin's DC
bias is swept over the header's slew-threshold window; at each bias point ngspice runs an
operating point and a low-frequency AC analysis with an AC source on the pin, and
C(V) = Im(I_pin) / (2 pi f Vac). The quasi-static Q/dV is C(V) integrated over the window with
SciPy (Simpson) divided by the window's width.

* static part: the output(s) held by ideal sources at the level before the pin's edge (rising
  edge: the output level with the pin low; falling edge: with the pin high);
* total: the output(s) free, loaded by output_load_pF (the specification's limit, section 5.1),
  following their DC transfer.

The decks are this gate's own templates (kipin/gates/decks/ac_*.sp); ngspice writes text with
wrdata, read by this module. Neither Kipin's measurement decks nor its raw-file reader are used.

Verdict: each (library, corner, kind, cell, pin, state, edge) and part (static, total) of Kipin's
results at quasi_static_slew_ns (the specification's limit, section 7.2) must lie within
max(ac_rel * |reference|, ac_abs_fF) (the specification's limits, section 7.2) of the reference; a missing or unreadable figure fails; the
item with the greatest error relative to its bound decides.

Command: python -m kipin.gates.ac [--results DIR] [--jobs N] [--reference-only]
"""
from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path
from string import Template

import numpy as np
from scipy.integrate import simpson

from .. import inputs, paths, results
from ..errors import KipinError, RunFailed
from ..liberty import header as lh
from ..netlists import kit
from ..ngspice import workers as ngspice_workers
from ..states import combinational_states, output_levels
from . import cellnets, common, record

DECKS = Path(__file__).resolve().parent / "decks"

# This gate's own settings; config/kipin.toml [ac_gate] overrides each of them.
DEFAULTS = {
    "points": 401,              # bias points across each window (odd: the check uses every other one)
    "frequency_Hz": 1.0e6,      # the AC frequency of the figure; f/10 and 10 f are run as a check
    "vac": 1.0,                 # AC amplitude (V) of the linearised small-signal analysis
    "reltol": 1.0e-6,
    "abstol": 1.0e-15,
    "vntol": 1.0e-9,
}

PARTS = ("static", "total")
EDGES = ("rise", "fall")
_PG_LEVEL = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def settings() -> dict:
    conf = dict(DEFAULTS)
    extra = inputs.settings().get("ac_gate", {})
    unknown = set(extra) - set(DEFAULTS)
    if unknown:
        raise KipinError(f"unknown [ac_gate] settings: {', '.join(sorted(unknown))}", paths.CONFIG / "kipin.toml")
    conf.update(extra)
    if conf["points"] < 5 or conf["points"] % 2 == 0:
        raise KipinError(f"[ac_gate] points must be odd and at least 5, not {conf['points']}",
                         paths.CONFIG / "kipin.toml")
    return conf


# ---------------------------------------------------------------- items and keys
@dataclass(frozen=True, order=True)
class Key:
    library: str
    corner: str
    kind: str
    cell: str
    pin: str
    state: str      # kipin.states.State.label(): "B=1", or "-" without other inputs
    edge: str       # rise or fall

    def label(self) -> str:
        return f"{self.library} {self.corner} {self.kind} {self.cell} {self.pin} {self.state} {self.edge}"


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


# ---------------------------------------------------------------- verdict (pure)
@dataclass
class Item:
    key: Key
    part: str                    # static or total
    reference_pF: float | None
    kipin_pF: float | None
    bound_pF: float | None
    error_pF: float | None       # kipin - reference
    ok: bool
    note: str = ""
    uncertainty_pF: float = 0.0  # the reference's own uncertainty (RefFigure.uncertainty_pF)

    @property
    def ratio(self) -> float:
        """(|error| + the reference's uncertainty) / bound; infinite where a figure is missing."""
        if self.error_pF is None or self.bound_pF is None:
            return math.inf
        return (abs(self.error_pF) + self.uncertainty_pF) / self.bound_pF

    def line(self) -> str:
        def f(x):
            return "-" if x is None else f"{x * 1e3:.4f}"
        err = "-" if self.error_pF is None else f"{self.error_pF * 1e3:+.4f}"
        rel = "-" if self.error_pF is None or not self.reference_pF else f"{100 * self.error_pF / abs(self.reference_pF):+.2f}%"
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.key.label()} {self.part}: reference {f(self.reference_pF)} fF, "
                f"Kipin {f(self.kipin_pF)} fF, error {err} fF ({rel}), bound {f(self.bound_pF)} fF, "
                f"reference uncertainty {self.uncertainty_pF * 1e3:.4f} fF"
                + (f" [{self.note}]" if self.note else ""))


@dataclass
class Verdict:
    ok: bool
    items: list
    worst: Item | None
    message: str

    def text(self) -> str:
        head = f"AC gate (the specification, section 7.2): {'PASS' if self.ok else 'FAIL'}: {self.message}"
        return "\n".join([head] + [i.line() for i in self.items])


def verdict(reference: dict, kipin: dict, rel: float, abs_fF: float) -> Verdict:
    """Judge Kipin's figures against the reference.

    reference: {Key: {"static": RefFigure | float (pF), "total": ...}}
    kipin:     {Key: {"static": float (pF) | None, "total": ...} or a str naming why there is no figure}
    Every reference item must have a finite Kipin figure within bound = max(rel * |ref|, abs_fF).
    An item passes only when |error| + the reference's own uncertainty <= bound: one whose error
    lies within the uncertainty of the bound's edge is undecided, and fails. A Kipin record without
    a reference item also fails. The greatest (|error| + uncertainty) / bound decides.
    """
    abs_pF = abs_fF * 1e-3
    if not reference:
        return Verdict(False, [], None, "no reference items: nothing was compared")
    items = []
    for key in sorted(reference):
        got = kipin.get(key)
        for part in PARTS:
            ref = reference[key].get(part)
            if ref is None:
                items.append(Item(key, part, None, None, None, None, False, "no reference figure"))
                continue
            rval = ref.value_pF if isinstance(ref, RefFigure) else float(ref)
            unc = ref.uncertainty_pF if isinstance(ref, RefFigure) else 0.0
            bound = max(rel * abs(rval), abs_pF)
            if not math.isfinite(rval):
                items.append(Item(key, part, None, None, bound, None, False, "reference is not a finite number"))
                continue
            if got is None:
                items.append(Item(key, part, rval, None, bound, None, False, "Kipin has no record", unc))
                continue
            if isinstance(got, str):
                items.append(Item(key, part, rval, None, bound, None, False, got, unc))
                continue
            kv = got.get(part)
            if isinstance(kv, bool) or not isinstance(kv, (int, float)) or not math.isfinite(kv):
                items.append(Item(key, part, rval, None, bound, None, False,
                                  f"Kipin's {part}_pF is {kv!r}, not a number", unc))
                continue
            err = float(kv) - rval
            note = ""
            if abs(err) <= bound < abs(err) + unc:
                note = "undecided: within the bound by less than the reference's uncertainty"
            items.append(Item(key, part, rval, float(kv), bound, err, abs(err) + unc <= bound, note, unc))
    for key in sorted(k for k in kipin if k not in reference):
        items.append(Item(key, "record", None, None, None, None, False, "Kipin record without a reference item"))
    worst = max(items, key=lambda i: i.ratio)
    bad = [i for i in items if not i.ok]
    if bad:
        msg = f"{len(bad)} of {len(items)} items fail; worst: {worst.key.label()} {worst.part}"
        msg += f" ({worst.note})" if worst.note else f" error {worst.error_pF * 1e3:+.4f} fF, bound {worst.bound_pF * 1e3:.4f} fF"
        return Verdict(False, items, worst, msg)
    return Verdict(True, items, worst,
                   f"{len(items)} items within bound; worst: {worst.key.label()} {worst.part} error "
                   f"{worst.error_pF * 1e3:+.4f} fF, bound {worst.bound_pF * 1e3:.4f} fF "
                   f"({100 * worst.ratio:.1f}% of it)")


# ---------------------------------------------------------------- Kipin's figures
def kipin_figures(data: dict, library: str, corner: str, kind: str, cell: str, keys: list, slew_ns: float) -> dict:
    """{Key: {"static": pF, "total": pF} or reason} from one results JSON (kipin/results.py format).

    keys: the reference keys of this cell; records at slew_ns for other pins, states or edges
    come back as extra keys (failing in the verdict). A malformed file makes every key a reason.
    """
    where = f"results of {library} {corner} {kind} {cell}"
    out: dict = {}
    try:
        for field_, want in (("library", library), ("corner", corner), ("kind", kind), ("cell", cell)):
            if data.get(field_) != want:
                raise KipinError(f"{where}: {field_} is {data.get(field_)!r}, expected {want!r}")
        pins = data["pins"]
        if not isinstance(pins, dict):
            raise KipinError(f"{where}: 'pins' is not an object")
        skipped = {}
        for pin, pd in pins.items():
            if pd.get("direction") != "input":
                continue
            for s in pd.get("skipped", []):
                skipped[(pin, s.get("state"))] = s.get("reason", "no reason given")
            for r in pd["records"]:
                slew = r["slew_ns"]
                if not isinstance(slew, (int, float)) or abs(slew - slew_ns) > 1e-9 * max(1.0, slew_ns):
                    continue
                key = Key(library, corner, kind, cell, pin, r["state"], r["edge"])
                if key in out:
                    out[key] = f"Kipin has more than one record at {slew_ns} ns"
                    continue
                out[key] = {"static": r.get("static_pF"), "total": r.get("total_pF")}
        for k in keys:
            if k not in out and (k.pin, k.state) in skipped:
                out[k] = f"Kipin skipped this state: {skipped[(k.pin, k.state)]}"
    except (KeyError, TypeError, AttributeError) as exc:
        reason = f"{where}: malformed ({type(exc).__name__}: {exc})"
        return {k: reason for k in keys}
    except KipinError as exc:
        return {k: str(exc) for k in keys}
    return out


def load_kipin(keys: list, root: Path | None, slew_ns: float) -> dict:
    """Kipin's figures for every reference key, read cell by cell from the results folder."""
    out: dict = {}
    groups: dict = {}
    for k in keys:
        groups.setdefault((k.library, k.corner, k.kind, k.cell), []).append(k)
    for (lib, corner, kind, cell), ks in sorted(groups.items()):
        try:
            data = results.load(lib, corner, kind, cell, root)
            if not isinstance(data, dict):
                raise KipinError("results file does not hold a JSON object",
                                 results.path_for(lib, corner, kind, cell, root))
        except KipinError as exc:
            out.update({k: str(exc) for k in ks})
            continue
        out.update(kipin_figures(data, lib, corner, kind, cell, ks, slew_ns))
    return out


# ---------------------------------------------------------------- header facts
def thresholds(library: str, corner: str) -> dict:
    """{edge: (lower, upper) fractions of the supply} of the kit's shipped Liberty header.

    Read through kipin.liberty.header.thresholds (the header Kipin's written Liberty copies);
    shipped_thresholds reads the same attributes from the header's text, as a cross-check in tests.
    """
    th = lh.thresholds(library, corner)
    return {e: (th["slew_lower"][e], th["slew_upper"][e]) for e in EDGES}


def shipped_thresholds(library: str, corner: str) -> dict:
    """{edge: (lower, upper) fractions of the supply} parsed from the kit's shipped header text."""
    header, _ = kit.shipped(library, corner)
    out = {}
    for edge in EDGES:
        pair = []
        for side in ("lower", "upper"):
            name = f"slew_{side}_threshold_pct_{edge}"
            found = re.findall(r"^\s*" + name + r"\s*:\s*([-+0-9.eE]+)\s*;", header, flags=re.M)
            if len(found) != 1:
                raise KipinError(f"the shipped header of {library} at {corner} has {len(found)} {name} attributes, expected 1")
            pair.append(float(found[0]) / 100.0)
        if not 0.0 <= pair[0] < pair[1] <= 1.0:
            raise KipinError(f"the shipped header of {library} at {corner} has slew thresholds {pair} for {edge}")
        out[edge] = tuple(pair)
    return out


def corner_by_name(name: str):
    for c in inputs.read_corners():
        if c.name == name:
            return c
    raise KipinError(f"corner {name} is not in the corner list", paths.CONFIG / "corners.txt")


# ---------------------------------------------------------------- deck
@dataclass
class DeckItem:
    index: int
    cell: str
    pin: str
    state: str
    mode: str                 # "held_rise", "held_fall" or "free"
    outputs: dict             # output pin -> node
    held: dict = field(default_factory=dict)   # output pin -> level (held modes)


@dataclass
class Plan:
    library: str
    corner: str
    kind: str
    items: list
    windows: dict             # name -> (v_lower, v_upper) in volts
    edge_window: dict         # edge -> window name
    deck: str
    includes: list            # the netlist files the deck's subcircuits come from (included, or read by refnet)


def _render(name: str, **values) -> str:
    path = DECKS / name
    if not path.is_file():
        raise KipinError("deck template missing", path)
    try:
        return Template(path.read_text()).substitute({k: str(v) for k, v in values.items()})
    except (KeyError, ValueError) as exc:
        raise KipinError(f"deck template placeholder not filled: {exc}", path) from None


def plan(library: str, corner_name: str, kind: str, cells: list, workdir: Path, conf: dict | None = None) -> Plan:
    """The deck of one library and netlist kind: every cell, input pin, state and mode as an item."""
    conf = conf or settings()
    corner = corner_by_name(corner_name)
    vdd = corner.voltage
    load_pF = inputs.limits()["measure"]["output_load_pF"]
    thr = thresholds(library, corner_name)
    windows: dict = {}
    edge_window = {}
    for edge in EDGES:
        w = (thr[edge][0] * vdd, thr[edge][1] * vdd)
        name = next((n for n, v in windows.items() if v == w), None)
        if name is None:
            name = f"w{len(windows)}"
            windows[name] = w
        edge_window[edge] = name

    items: list = []
    item_text = []
    # hdll plain: the kit's CDL read by the gates' own reader, not Kipin's conversion (cellnets)
    nets, netlist_text = cellnets.reference_nets(library, cells, corner.process, kind, workdir / "netlists")
    includes: list = []
    for cell in cells:
        nl = nets[cell]
        if str(nl.include) not in includes:
            includes.append(str(nl.include))
        info = kit.cell_info(library, cell)
        for pin in info.inputs:
            for st in combinational_states(info.inputs, info.outputs, pin):
                lv = st.levels()
                for mode in ("held_rise", "held_fall", "free"):
                    k = len(items) + 1
                    onodes = {o: f"o{k}_{o.lower()}" for o in info.outputs}
                    held = {}
                    if mode != "free":
                        held = output_levels(info.outputs, {**lv, pin: 0 if mode == "held_rise" else 1})
                    nodes = []
                    for port in nl.ports:
                        if port == pin:
                            nodes.append(f"p{k}")
                        elif port in onodes:
                            nodes.append(onodes[port])
                        elif port in lv:
                            nodes.append("tie_hi" if lv[port] else "tie_lo")
                        elif port in _PG_LEVEL:
                            nodes.append("pg_" + port.lower())
                        else:
                            raise KipinError(f"port {port} of {nl.full} is neither an input, an output nor a supply the AC gate knows")
                    if mode == "free":
                        outs = [f"Cl{k}_{o.lower()} {n} 0 {load_pF}p" for o, n in onodes.items()]
                    else:
                        outs = [f"Vh{k}_{o.lower()} {n} 0 dc {vdd * held[o]}" for o, n in onodes.items()]
                    what = f"{cell} pin {pin} state {st.label()} {mode}"
                    items.append(DeckItem(k, cell, pin, st.label(), mode, onodes, held))
                    item_text.append(_render("ac_item.sp", index=k, what=what, vac=conf["vac"], nodes=" ".join(nodes),
                                             subckt=nl.full, outputs="\n".join(outs)))
    supplies = [f"Vpg_{p.lower()} pg_{p.lower()} 0 dc {vdd * lvl}" for p, lvl in _PG_LEVEL.items()]
    supplies += [f"Vtie_hi tie_hi 0 dc {vdd}", "Vtie_lo tie_lo 0 dc 0"]
    n = conf["points"]
    f = conf["frequency_Hz"]
    acvec = " ".join(f"imag(vp{it.index}#branch)" for it in items)
    opvec = " ".join(["v(ctl)"] + [f"v({node})" for it in items if it.mode == "free" for node in it.outputs.values()])
    sweeps = []
    for name, (lo, hi) in windows.items():
        sweeps.append(_render("ac_sweep.sp", window=name, npoints=n, vstart=repr(lo), vstep=repr((hi - lo) / (n - 1)),
                              opfile=f"{name}_op.txt", opvectors=opvec, acfile=f"{name}_ac.txt", acvectors=acvec,
                              fstart=repr(f / 10), fstop=repr(f * 10)))
    deck = _render("ac_deck.sp", title=f"{library} {kind} {corner_name}: {', '.join(cells)}",
                   models=common.model_lines(corner.process),
                   includes=netlist_text, temperature=corner.temperature,
                   reltol=conf["reltol"], abstol=conf["abstol"], vntol=conf["vntol"],
                   supplies="\n".join(supplies), vbias0=repr(windows["w0"][0]), items="\n".join(item_text),
                   sweeps="\n".join(sweeps))
    return Plan(library, corner_name, kind, items, windows, edge_window, deck, includes)


# ---------------------------------------------------------------- ngspice and its text output
def ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise RunFailed("ngspice is not on PATH: the AC gate cannot run")
    return exe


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


def run_plan(p: Plan, workdir: Path) -> None:
    """Run the deck in workdir (.spiceinit = kit spinit + one thread); data files land there."""
    exe = ngspice()
    workdir.mkdir(parents=True, exist_ok=True)
    for name in p.windows:
        for suffix in ("_op.txt", "_ac.txt"):
            (workdir / f"{name}{suffix}").unlink(missing_ok=True)
    (workdir / ".spiceinit").write_text(paths.spinit().read_text().rstrip("\n") + "\nset num_threads=1\n")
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


def reduce(p: Plan, workdir: Path, conf: dict | None = None) -> dict:
    """{Key: {"static": RefFigure, "total": RefFigure}} from the data files of a finished run."""
    conf = conf or settings()
    n = conf["points"]
    f0 = conf["frequency_Hz"]
    vac = conf["vac"]
    acnames = [f"imag(vp{it.index}#branch)" for it in p.items]
    frees = [(it, o, node) for it in p.items if it.mode == "free" for o, node in it.outputs.items()]
    opnames = ["v(ctl)"] + [f"v({node})" for _, _, node in frees]
    per_window = {}
    for name, (lo, hi) in p.windows.items():
        ac = read_wrdata(workdir / f"{name}_ac.txt", acnames, 3, n)
        op = read_wrdata(workdir / f"{name}_op.txt", opnames, 1, n)
        v = op[:, 0, 1]
        expect = np.linspace(lo, hi, n)
        if np.max(np.abs(v - expect)) > 1e-6 * max(1.0, hi):
            raise RunFailed(f"window {name}: bias points {v[0]}..{v[-1]} V differ from {lo}..{hi} V", workdir / f"{name}_op.txt")
        freqs = ac[0, :, 0]
        if not np.allclose(ac[:, :, 0], freqs) or not np.allclose(freqs, [f0 / 10, f0, f0 * 10], rtol=1e-6):
            raise RunFailed(f"window {name}: AC frequencies {freqs} differ from {f0 / 10}, {f0}, {f0 * 10} Hz",
                            workdir / f"{name}_ac.txt")
        # pin current = -(branch current of Vp, which flows from the pin node into the source)
        cap = -ac[:, :, 1:] / (2 * np.pi * freqs[None, :, None] * vac)      # (points, freq, items) in F
        per_window[name] = (v, cap, op)
    out: dict = {}
    width = {name: hi - lo for name, (lo, hi) in p.windows.items()}
    for col, it in enumerate(p.items):
        for edge in EDGES:
            if it.mode == "held_rise" and edge != "rise" or it.mode == "held_fall" and edge != "fall":
                continue
            part = "total" if it.mode == "free" else "static"
            wname = p.edge_window[edge]
            v, cap, _ = per_window[wname]
            c = cap[:, 1, col]
            full = simpson(c, x=v) / width[wname]
            half = simpson(c[::2], x=v[::2]) / width[wname]
            fdev = max(abs(simpson(cap[:, j, col], x=v) / width[wname] - full) for j in (0, 2))
            key = Key(p.library, p.corner, p.kind, it.cell, it.pin, it.state, edge)
            out.setdefault(key, {})[part] = RefFigure(full * 1e12, abs(full - half) * 1e12, fdev * 1e12,
                                                      p.windows[wname], n)
    return out


def reference_group(library: str, corner: str, kind: str, cells: list, workdir: Path | None = None,
                    conf: dict | None = None) -> dict:
    """Run the reference for one library and netlist kind in its own run folder."""
    conf = conf or settings()
    workdir = Path(workdir or paths.build_dir() / "gates" / "ac" / corner / library / kind)
    p = plan(library, corner, kind, cells, workdir, conf)
    run_plan(p, workdir)
    return reduce(p, workdir, conf)


# ---------------------------------------------------------------- the whole gate
def groups(corners: list | None = None) -> list:
    """(library, corner, kind, [cells]) for every library, its netlist kinds and the listed cells."""
    cells = inputs.read_cells()
    corners = corners or [c.name for c in inputs.read_corners()]
    out = []
    for lib in inputs.libraries():
        for corner in corners:
            for kind in inputs.library(lib)["kinds"]:
                out.append((lib, corner, kind, [c.names[lib] for c in cells]))
    return out


def reference_all(jobs: int = 1, corners: list | None = None, conf: dict | None = None) -> dict:
    """The reference of every group; at most jobs ngspice processes at once (each one thread)."""
    conf = conf or settings()
    todo = groups(corners)
    if jobs < 1:
        raise KipinError(f"jobs must be at least 1, not {jobs}")
    out: dict = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(reference_group, lib, corner, kind, cells, None, conf) for lib, corner, kind, cells in todo]
        for fut in futs:
            out.update(fut.result())
    return out


def missing_results(results_root: Path | None = None, corners: list | None = None) -> list:
    """Results files the gate needs that do not exist."""
    return [results.path_for(lib, corner, kind, cell, results_root)
            for lib, corner, kind, cells in groups(corners) for cell in cells
            if not results.path_for(lib, corner, kind, cell, results_root).is_file()]


def run_gate(results_root: Path | None = None, jobs: int = 1, corners: list | None = None) -> Verdict:
    """Reference for every library, kind and cell, judged against Kipin's results.

    Missing results files stop the gate before any ngspice run, with a KipinError naming them.
    """
    conf = settings()
    lim = inputs.limits()
    missing = missing_results(results_root, corners)
    if missing:
        raise KipinError(f"no Kipin results for {len(missing)} cells (run the characterisation first): "
                         + ", ".join(str(m) for m in missing))
    ref = reference_all(jobs, corners, conf)
    kip = load_kipin(sorted(ref), results_root, lim["measure"]["quasi_static_slew_ns"])
    v = verdict(ref, kip, lim["accuracy"]["ac_rel"], lim["accuracy"]["ac_abs_fF"])
    save(ref, v)
    return v


def reference_table(ref: dict) -> str:
    lines = []
    for key in sorted(ref):
        parts = []
        for part in PARTS:
            r = ref[key].get(part)
            if r is not None:
                parts.append(f"{part} {r.value_pF * 1e3:.4f} fF (+-{r.uncertainty_pF * 1e3:.5f})")
        lines.append(f"{key.label()}: " + ", ".join(parts))
    return "\n".join(lines)


def save(ref: dict, v: Verdict | None = None, folder: Path | None = None) -> Path:
    folder = Path(folder or paths.build_dir() / "gates" / "ac")
    folder.mkdir(parents=True, exist_ok=True)
    data = {"reference": [{**asdict(k), **{part: asdict(r) for part, r in ref[k].items()}} for k in sorted(ref)]}
    if v is not None:
        data["verdict"] = {"ok": v.ok, "message": v.message,
                           "items": [{**asdict(i.key), "part": i.part, "reference_pF": i.reference_pF,
                                      "kipin_pF": i.kipin_pF, "error_pF": i.error_pF, "bound_pF": i.bound_pF,
                                      "ok": i.ok, "note": i.note} for i in v.items]}
        (folder / "verdict.txt").write_text(v.text() + "\n")
        record.write("ac", "7.2", bool(v.ok), v.message, limit_text(), data["verdict"]["items"], COMMAND)
    return results.write_json(folder / "ac_gate.json", data)


COMMAND = "python -m kipin.gates.ac"


def limit_text() -> str:
    acc = inputs.limits()["accuracy"]
    return f"max(ac_rel x reference, ac_abs_fF) = max({acc['ac_rel']:.0%}, {acc['ac_abs_fF']} fF)"


def main(argv: list | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kipin.gates.ac", description="The independent AC gate (section 7.2).")
    ap.add_argument("--results", type=Path, default=None, help="results folder (default <build>/results)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="ngspice processes at once (each one thread; default KIPIN_JOBS, else the cores)")
    ap.add_argument("--corner", action="append", default=None, help="corner name (default: every listed corner)")
    ap.add_argument("--reference-only", action="store_true", help="print the reference figures, judge nothing")
    a = ap.parse_args(argv)
    try:
        jobs = a.jobs if a.jobs is not None else ngspice_workers()
        if a.reference_only:
            ref = reference_all(jobs, a.corner)
            save(ref)
            print(reference_table(ref))
            return 0
        v = run_gate(a.results, jobs, a.corner)
    except KipinError as exc:
        print(f"AC gate (the specification, section 7.2): FAIL: {exc}", file=sys.stderr)
        if not a.reference_only:
            record.write("ac", "7.2", False, f"the gate could not run: {exc}", limit_text(), [], COMMAND)
        return 1
    print(v.text())
    return 0 if v.ok else 1


if __name__ == "__main__":
    sys.exit(main())
