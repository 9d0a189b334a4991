"""Gate of the specification, section 7.3: direct transistor runs against OpenSTA.

The kit inverter (limits.toml [driver], inv_2) of each library drives 1 to 8 copies of every
input pin of every characterised cell, the copies' other inputs held at each state of the pin
(kipin.states.combinational_states) and each copy's output loaded by limits.toml [measure]
output_load_pF. The driver's input is an ideal ramp of the Liberty transition
config/kipin.toml [direct] transition_ns, both edges.

The reference is this module's own ngspice deck (kipin/gates/decks/direct_*.sp) and code path:
ngspice's `meas` gives the delay from the driver's input to its output at the header's delay
thresholds, echoed as text; Kipin's raw reader and measurement code are not used. For
sky130_fd_sc_hdll the deck's subcircuits come from kipin/gates/refnet.py, its own reader of the
kit's CDL, not from Kipin's CDL conversion; hd decks include the written kind's netlist files.
A reference run that passed its checks is kept under <cache>/direct/ by a key made from the deck's
text and the contents of the netlists Kipin wrote (reference_key), and not run again.
OpenSTA computes the same delay from Kipin's written Liberty (kipin/gates/tcl/sta_delay.tcl),
in min analysis and in max analysis, for each input edge.

Verdict (judge): for each (library, cell, pin, copies, input edge), OpenSTA's min-analysis delay
against the least ngspice delay over the pin's states and OpenSTA's max-analysis delay against
the greatest, each within max(delay_rel * ngspice, delay_abs_ps) (limits.toml [accuracy]); the
load N*C must lie off the driver's index_2 values (else the point is undecided); the worst point
decides. Anything missing, garbled or unparsed fails the gate. A point where OpenSTA's driver
output edge is not the driver's fails; its two delays are still recorded (item "wrong_edge").

Run: python -m kipin.gates.direct [--corner NAME] [--library LIB ...]
"""
from __future__ import annotations

import argparse
import math
import re
import shutil
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs, paths, results, states
from ..errors import KipinError, RunFailed
from ..liberty import header as lh
from ..liberty import parse as lp
from ..liberty import writer
from ..netlists import kit
from . import record

HERE = Path(__file__).resolve().parent
DECKS = HERE / "decks"
TCL = HERE / "tcl"
EDGES = ("rise", "fall")
ANALYSES = ("min", "max")
OPPOSITE = {"rise": "fall", "fall": "rise"}


# ================================================================ settings and templates
def settings() -> dict:
    """config/kipin.toml [direct], every key this gate reads present."""
    conf = inputs.settings().get("direct")
    where = paths.CONFIG / "kipin.toml"
    if conf is None:
        raise KipinError("no [direct] table (the gates of the specification, sections 7.3 and 7.4)", where)
    need = ("transition_ns", "lead_ns", "settle_ns", "settle_fraction", "max_step_ps", "workers",
            "index_clearance_rel", "load_match_rel")
    missing = [k for k in need if k not in conf]
    if missing:
        raise KipinError(f"[direct] lacks {', '.join(missing)}", where)
    return conf


def gate_limits() -> dict:
    lim = inputs.limits()
    try:
        return {
            "delay_rel": float(lim["accuracy"]["delay_rel"]),
            "delay_abs_ps": float(lim["accuracy"]["delay_abs_ps"]),
            "path_rel": float(lim["accuracy"]["path_rel"]),
            "convergence_rel": float(lim["measure"]["convergence_rel"]),
            "output_load_pF": float(lim["measure"]["output_load_pF"]),
            "driver": str(lim["driver"]["cell"]),
            "copies": (int(lim["driver"]["copies_min"]), int(lim["driver"]["copies_max"])),
        }
    except KeyError as exc:
        raise KipinError(f"limits.toml lacks {exc}", paths.CONFIG / "limits.toml") from None


class AtTemplate(string.Template):
    """Templates whose placeholders start with '@' (Tcl and Verilog use '$' themselves)."""
    delimiter = "@"


def fill(path: Path, at: bool = False, **values) -> str:
    if not path.is_file():
        raise KipinError("template not found", path)
    cls = AtTemplate if at else string.Template
    try:
        return cls(path.read_text()).substitute({k: str(v) for k, v in values.items()})
    except KeyError as exc:
        raise KipinError(f"template needs a value for {exc}", path) from None
    except ValueError as exc:
        raise KipinError(f"malformed placeholder in template: {exc}", path) from None


def num(x: float) -> str:
    return f"{x:.9g}"


# ================================================================ Liberty header facts
def thresholds(lib: str, corner: str) -> dict[str, float]:
    """The header's thresholds (percent) and slew_derate_from_library, from kipin.liberty.header,
    which reads the kit's shipped header that the written header matches (section 4.3)."""
    th = lh.thresholds(lib, corner)
    try:
        out = {"slew_derate_from_library": float(th["slew_derate"])}
        for e in EDGES:
            out[f"input_threshold_pct_{e}"] = 100.0 * th["input_delay"][e]
            out[f"output_threshold_pct_{e}"] = 100.0 * th["output_delay"][e]
            out[f"slew_lower_threshold_pct_{e}"] = 100.0 * th["slew_lower"][e]
            out[f"slew_upper_threshold_pct_{e}"] = 100.0 * th["slew_upper"][e]
    except (KeyError, TypeError) as exc:
        raise KipinError(f"kipin.liberty.header.thresholds({lib}, {corner}) lacks {exc}") from None
    return out


def full_ramp_ns(th: dict, transition_ns: float, edge: str) -> float:
    """0-100 % ramp time of a Liberty transition: the lower-upper slew window is derate * transition."""
    lo = th[f"slew_lower_threshold_pct_{edge}"]
    hi = th[f"slew_upper_threshold_pct_{edge}"]
    if not 0 <= lo < hi <= 100:
        raise KipinError(f"slew thresholds {lo} .. {hi} % of the {edge} edge are not a window")
    return transition_ns * th["slew_derate_from_library"] / ((hi - lo) / 100.0)


@dataclass(frozen=True)
class Timeline:
    rise_start: float   # ns
    fall_start: float
    stop: float
    pwl: str            # PWL pairs (s, V)


def input_ramp(th: dict, vdd: float, transition_ns: float, lead_ns: float, settle_ns: float) -> Timeline:
    """Low, a rising ramp at lead_ns, high for settle_ns, a falling ramp, low for settle_ns.

    Each ramp has breakpoints where it crosses the slew thresholds and the delay threshold."""
    pts = [(0.0, 0.0)]
    starts = {"rise": lead_ns, "fall": lead_ns + settle_ns}
    for edge in EDGES:
        t0, full = starts[edge], full_ramp_ns(th, transition_ns, edge)
        if full >= settle_ns:
            raise KipinError(f"ramp of {full} ns does not fit in settle_ns {settle_ns}", paths.CONFIG / "kipin.toml")
        fracs = {0.0, 1.0, th[f"slew_lower_threshold_pct_{edge}"] / 100, th[f"slew_upper_threshold_pct_{edge}"] / 100,
                 th[f"input_threshold_pct_{edge}"] / 100}
        for f in sorted(fracs):          # f: fraction of the swing crossed
            v = f if edge == "rise" else 1.0 - f
            pts.append((t0 + f * full, v * vdd))
    stop = lead_ns + 2 * settle_ns
    pts.append((stop, 0.0))
    text = " ".join(f"{num(t * 1e-9)} {num(v)}" for t, v in pts)
    return Timeline(starts["rise"], starts["fall"], stop, text)


# ================================================================ written Liberty
def written_liberty(lib: str, corner: str) -> Path:
    """Kipin's merged Liberty of lib at corner (kipin.liberty.writer.merged_path); missing is an error."""
    p = Path(writer.merged_path(lib, corner))
    if not p.is_file():
        raise KipinError(f"Kipin's written Liberty of {lib} at {corner} is missing: "
                         f"run `make -C {paths.REPO} libs` first", p)
    return p


@dataclass
class WrittenLib:
    path: Path
    header: str
    cells: dict          # full name -> Group


def read_written(path: Path, cells: list[str]) -> WrittenLib:
    text = lp.read_text(path)
    head, texts = lp.split_cells(text)
    if not re.search(r"^\s*time_unit\s*:\s*\"1ns\"\s*;", head, flags=re.M):
        raise KipinError("time_unit is not \"1ns\": this gate reads OpenSTA's reports in ns", path)
    if not re.search(r"^\s*capacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*\"?pf\"?\s*\)", head, flags=re.M | re.I):
        raise KipinError("capacitive_load_unit is not (1, pf): this gate reads OpenSTA's reports in pF", path)
    out = {}
    for c in cells:
        if c not in texts:
            raise KipinError(f"cell {c} is not in Kipin's written Liberty", path)
        out[c] = lp.parse(texts[c], f"{path} {c}")
    return WrittenLib(Path(path), head, out)


def pin_capacitance(cell: lp.Group, pin: str, pin_edge: str, analysis: str, origin: str) -> tuple[float, str]:
    """The capacitance OpenSTA takes for pin on a pin_edge transition in min or max analysis:
    the range's min (max) first, then rise/fall_capacitance, then capacitance."""
    g = cell.find("pin", pin)
    if len(g) != 1:
        raise KipinError(f"{len(g)} pin({pin}) groups in cell {cell.args[0]}", origin)
    g = g[0]
    rng = g.complex.get(f"{pin_edge}_capacitance_range")
    if rng:
        vals = [float(x) for x in rng[0]]
        if len(vals) != 2:
            raise KipinError(f"{pin_edge}_capacitance_range of {cell.args[0]}/{pin} has {len(vals)} values", origin)
        return (vals[0] if analysis == "min" else vals[1]), f"{pin_edge}_capacitance_range"
    for attr in (f"{pin_edge}_capacitance", "capacitance"):
        if attr in g.attrs:
            return float(g.attrs[attr]), attr
    raise KipinError(f"{cell.args[0]}/{pin} has no capacitance", origin)


def _templates(header: str) -> dict[str, dict[str, list[float]]]:
    """{template name: {index_1/index_2: values}} of the lu_table_template groups of a header."""
    out = {}
    for m in re.finditer(r"lu_table_template\s*\(\s*\"?([^\")\s]+)\"?\s*\)\s*\{(.*?)\}", header, flags=re.S):
        idx = {}
        for k in ("index_1", "index_2"):
            f = re.search(k + r"\s*\(\s*\"([^\"]*)\"\s*\)", m.group(2))
            if f:
                idx[k] = lp.numbers(f.group(1))
        out[m.group(1)] = idx
    return out


def driver_index2(lib: WrittenLib, driver_full: str) -> list[float]:
    """Every index_2 (load) value of the driver's timing tables."""
    cell = lib.cells[driver_full]
    tmpl = _templates(lib.header)
    vals: set[float] = set()
    tables = 0
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for tab in t.find(kind):
                    tables += 1
                    if "index_2" in tab.complex:
                        vals.update(lp.numbers(" ".join(tab.complex["index_2"][0])))
                    elif tab.args and tab.args[0] in tmpl and "index_2" in tmpl[tab.args[0]]:
                        vals.update(tmpl[tab.args[0]]["index_2"])
                    else:
                        raise KipinError(f"{driver_full} {kind} table has no index_2", lib.path)
    if not tables:
        raise KipinError(f"{driver_full} has no timing tables", lib.path)
    return sorted(vals)


# ================================================================ netlists
def subckt_ports(include: Path, subckt: str) -> list[str]:
    """Port order of subckt as its defining file states it (continuation lines joined)."""
    if not Path(include).is_file():
        raise KipinError(f"netlist of {subckt} not found", include)
    text = Path(include).read_text()
    m = re.search(r"^\.subckt\s+" + re.escape(subckt) + r"\b((?:[^\n]*)(?:\n\+[^\n]*)*)", text, flags=re.M | re.I)
    if not m:
        raise KipinError(f"no .subckt {subckt} in the netlist", include)
    fields = m.group(1).replace("\n+", " ").split()
    return [f for f in fields if "=" not in f]


@dataclass
class CellNet:
    library: str
    cell: str
    full: str
    include: Path
    ports: list
    inputs: list
    outputs: dict        # output pin -> function


def cell_net(lib: str, cell: str) -> CellNet:
    """The written kind's netlist of a cell (config/kipin.toml written_kind) and its pins."""
    kind = inputs.library(lib)["written_kind"]
    net = kit.netlist(lib, cell, kind)
    info = kit.cell_info(lib, cell)
    if info.kind_of_cell != "combinational":
        raise KipinError(f"{info.full} is {info.kind_of_cell}: this gate drives combinational cells only "
                         "(not built yet for others)")
    ports = subckt_ports(net.include, net.subckt)
    for p in info.inputs + list(info.outputs) + list(kit.PG_PINS):
        if p not in ports:
            raise KipinError(f"port {p} of {info.full} is not in its {kind} netlist", net.include)
    return CellNet(lib, cell, info.full, Path(net.include), ports, list(info.inputs), dict(info.outputs))


def reference_nets(lib: str, cells: list[str], process: str) -> tuple[dict[str, CellNet], str]:
    """The netlists the reference deck instantiates ({cell: CellNet}) and the deck text that defines them.

    A library whose written kind is the kit's CDL turned into ngspice calls (sky130_fd_sc_hdll) gets
    the subcircuits of kipin/gates/refnet.py, its own reader of the kit's CDL, written into the deck:
    the reference does not share Kipin's conversion (kipin.netlists.kit.cdl_to_ngspice). Otherwise
    the written kind's netlist files are included as they are (the kit's SPICE file, or Kipin's
    extracted netlist)."""
    from . import refnet

    nets = {c: cell_net(lib, c) for c in cells}
    conf = inputs.library(lib)
    if conf["written_kind"] == "plain" and conf.get("plain_source") == "cdl":
        ports, text = refnet.reference(lib, cells, process)
        out = {}
        for c, n in nets.items():
            info = kit.cell_info(lib, c)
            for p in info.inputs + list(info.outputs) + list(kit.PG_PINS):
                if p not in ports[c]:
                    raise KipinError(f"port {p} of {n.full} is not in the kit's CDL subckt", refnet.cdl_file(lib))
            out[c] = CellNet(lib, c, n.full, refnet.cdl_file(lib), list(ports[c]), n.inputs, n.outputs)
        return out, text
    includes = []
    for n in nets.values():
        if n.include not in includes:
            includes.append(n.include)
    return nets, "\n".join(f'.include "{p}"' for p in includes)


def instance(name: str, net: CellNet, conn: dict, vdd_node: str = "vpwr") -> str:
    conn = {**{"VGND": "0", "VNB": "0", "VPWR": vdd_node, "VPB": vdd_node}, **conn}
    missing = [p for p in net.ports if p not in conn]
    if missing:
        raise KipinError(f"instance {name} of {net.full}: no connection for {', '.join(missing)}")
    return f"X{name} " + " ".join(conn[p] for p in net.ports) + f" {net.full}"


# ================================================================ tools
def tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise KipinError(f"{name} is not on PATH: the gate cannot run without it")
    return exe


def spiceinit_text() -> str:
    return paths.spinit().read_text() + "\n* Kipin gate run: one thread per ngspice run\nset num_threads=1\n"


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


def meas_at(name: str, node: str, t_ns: float) -> str:
    return f"meas tran {name} find v({node}) at={num(t_ns * 1e-9)}"


def echo(name: str) -> str:
    return f"echo KIPIN-MEAS {name} $&{name}"


@dataclass
class StaRun:
    reports: dict        # tag -> report text
    messages: str


def run_sta(folder: Path, liberty: Path, netlist: str, top: str, transition_ns: float,
            drive_ports: list[str], cases: list[tuple[str, int]], loads: list[tuple[str, float]],
            queries: list[tuple[str, str, str, str, str]]) -> StaRun:
    """One OpenSTA run (kipin/gates/tcl/sta_delay.tcl): read, link, constrain, one report per query.

    A message while reading or constraining, a non-zero exit, no KIPIN-DONE, a missing report or
    one holding a warning or error raises RunFailed."""
    folder.mkdir(parents=True, exist_ok=True)
    files = {n: folder / n for n in ("top.v", "drive_ports.txt", "cases.txt", "loads.txt", "queries.txt",
                                     "messages.txt", "reports.txt", "run.tcl")}
    for n in ("messages.txt", "reports.txt"):
        files[n].unlink(missing_ok=True)
    files["top.v"].write_text(netlist)
    files["drive_ports.txt"].write_text("".join(f"{p}\n" for p in drive_ports))
    files["cases.txt"].write_text("".join(f"{p} {v}\n" for p, v in cases))
    files["loads.txt"].write_text("".join(f"{p} {num(c)}\n" for p, c in loads))
    files["queries.txt"].write_text("".join(" ".join(q) + "\n" for q in queries))
    script = fill(TCL / "sta_delay.tcl", at=True, liberty=Path(liberty).resolve(), verilog=files["top.v"],
                  top=top, messages=files["messages.txt"], reports=files["reports.txt"],
                  transition_ns=num(transition_ns), period_ns=100, drive_ports=files["drive_ports.txt"],
                  cases=files["cases.txt"], loads=files["loads.txt"], queries=files["queries.txt"])
    files["run.tcl"].write_text(script)
    proc = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "sta.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    msgs = files["messages.txt"].read_text() if files["messages.txt"].is_file() else None
    reps = files["reports.txt"].read_text() if files["reports.txt"].is_file() else None
    return parse_sta(proc.returncode, proc.stdout, proc.stderr, msgs, reps, [q[0] for q in queries], folder / "sta.log")


def parse_sta(rc: int, stdout: str, stderr: str, messages: str | None, reports: str | None,
              tags: list[str], log: Path | str = "sta") -> StaRun:
    if messages is None:
        raise RunFailed(f"OpenSTA wrote no messages file (exit {rc}): {stderr.strip()[:200]}", log)
    if messages.strip():
        raise RunFailed(f"OpenSTA printed messages reading Kipin's Liberty or the netlist: {messages.strip()[:400]}", log)
    if rc != 0:
        raise RunFailed(f"OpenSTA exited with {rc}: {(stdout + stderr).strip()[-300:]}", log)
    if stderr.strip():
        raise RunFailed(f"OpenSTA wrote to stderr: {stderr.strip()[:300]}", log)
    extra = [ln for ln in stdout.splitlines() if ln.strip() and ln.strip() != "KIPIN-DONE"]
    if extra:
        raise RunFailed(f"OpenSTA printed {extra[0]!r}", log)
    if "KIPIN-DONE" not in stdout.split():
        raise RunFailed("OpenSTA did not reach the end of its script (no KIPIN-DONE)", log)
    if reports is None:
        raise RunFailed("OpenSTA wrote no reports file", log)
    out: dict[str, str] = {}
    for m in re.finditer(r"^KIPIN-QUERY (\S+)[^\n]*\n(.*?)^KIPIN-END (\S+)\s*$", reports, flags=re.M | re.S):
        tag, body, end = m.group(1), m.group(2), m.group(3)
        if tag != end:
            raise RunFailed(f"report of {tag} ends as {end}", log)
        if tag in out:
            raise RunFailed(f"report of {tag} given twice", log)
        if re.search(r"KIPIN-ERROR|\bWarning\b|\bError\b|No paths found", body):
            line = next(ln for ln in body.splitlines() if re.search(r"KIPIN-ERROR|Warning|Error|No paths", ln))
            raise RunFailed(f"OpenSTA query {tag}: {line.strip()}", log)
        out[tag] = body
    missing = [t for t in tags if t not in out]
    if missing:
        raise RunFailed(f"OpenSTA gave no report for {len(missing)} queries, first {missing[0]}", log)
    return StaRun(out, messages)


@dataclass(frozen=True)
class PathPoint:
    pin: str
    cell: str            # cell name, or "in"/"out" for ports
    edge: str            # rise or fall
    cap: float | None    # pF, where the report gives it
    slew: float
    delay: float         # ns
    time: float          # ns


@dataclass
class Report:
    analysis: str
    startpoint: str
    endpoint: str
    points: list
    arrival: float

    def point(self, pin: str) -> PathPoint:
        found = [p for p in self.points if p.pin == pin]
        if len(found) != 1:
            raise RunFailed(f"OpenSTA's path from {self.startpoint} to {self.endpoint} has {len(found)} points at {pin}")
        return found[0]


_POINT = re.compile(r"^\s*(?P<nums>(?:-?\d+\.\d+\s+){3,4})(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


def parse_report(text: str, tag: str = "") -> Report:
    """One `report_checks -format full -fields {capacitance slew input_pins}` path."""
    def one(pattern: str, what: str) -> str:
        found = re.findall(pattern, text, flags=re.M)
        if len(found) != 1:
            raise RunFailed(f"OpenSTA report {tag}: {len(found)} {what} lines")
        return found[0]

    start = one(r"^Startpoint:\s+(\S+)", "Startpoint")
    end = one(r"^Endpoint:\s+(\S+)", "Endpoint")
    analysis = one(r"^Path Type:\s+(\S+)", "Path Type")
    if analysis not in ANALYSES:
        raise RunFailed(f"OpenSTA report {tag}: path type {analysis!r}")
    arrivals = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", text, flags=re.M)
    if not arrivals:
        raise RunFailed(f"OpenSTA report {tag}: no data arrival time")
    arrival = float(arrivals[0])    # the data path's own line; the slack summary repeats it
    pts = []
    # the data path: from the input port's line to the first data arrival time line
    body = text.split("data arrival time", 1)[0]
    for line in body.splitlines():
        m = _POINT.match(line)
        if not m:
            continue
        nums = [float(x) for x in m.group("nums").split()]
        cap = nums[0] if len(nums) == 4 else None
        slew, delay, time = nums[-3:]
        edge = "rise" if m.group("edge") == "^" else "fall"
        pts.append(PathPoint(m.group("pin"), m.group("cell"), edge, cap, slew, delay, time))
    if not pts:
        raise RunFailed(f"OpenSTA report {tag}: no path points read")
    return Report(analysis, start, end, pts, arrival)


# ================================================================ the plan and its figures
@dataclass(frozen=True)
class Case:
    """One driver circuit: the driver loaded by `copies` copies of cell/pin in one state."""
    index: int
    library: str
    cell: str
    pin: str
    state: str           # label, e.g. "B=1" ("-" for a one-input cell)
    levels: tuple        # ((pin, level), ...)
    copies: int


@dataclass(frozen=True)
class SpicePoint:
    library: str
    cell: str
    pin: str
    copies: int
    edge: str            # the driver's input edge
    state: str
    delay_ns: float


@dataclass(frozen=True)
class StaPoint:
    library: str
    cell: str
    pin: str
    copies: int
    edge: str            # the driver's input edge
    state: str
    analysis: str        # min or max
    delay_ns: float
    out_edge: str        # the driver's output edge OpenSTA reports
    load_pF: float       # the driver's load OpenSTA reports


def plan(lib: str, driver: str, copies: tuple[int, int]) -> list[Case]:
    """Every (cell, pin, state, copies) of the cells written to lib's library (cells the main job
    left out because they missed this gate stand on the unmet list with their error instead)."""
    out = []
    gone = {r["cell"] for r in results.left_out(lib)}
    for entry in inputs.read_cells():
        cell = entry.names[lib]
        if cell in gone:
            continue
        net = cell_net(lib, cell)
        for pin in net.inputs:
            for st in states.combinational_states(net.inputs, net.outputs, pin):
                for n in range(copies[0], copies[1] + 1):
                    out.append(Case(len(out), lib, cell, pin, st.label(), st.others, n))
    return out


def spice_deck(lib: str, corner: inputs.Corner, cases: list[Case], driver: str, conf: dict, lim: dict,
               wires: dict | None = None) -> tuple[str, dict]:
    """The deck of one library and {meas name: (what, case index, edge or check)} it echoes."""
    th = thresholds(lib, corner.name)
    vdd = corner.voltage
    tl = input_ramp(th, vdd, conf["transition_ns"], conf["lead_ns"], conf["settle_ns"])
    drv = cell_net(lib, driver)
    if len(drv.inputs) != 1 or len(drv.outputs) != 1:
        raise KipinError(f"driver {drv.full} must have one input and one output")
    d_in, (d_out, d_fn) = drv.inputs[0], next(iter(drv.outputs.items()))
    refs, netlist_text = reference_nets(lib, sorted({driver} | {k.cell for k in cases}), corner.process)
    drv = refs[driver]
    nets = {c: refs[c] for c in sorted({k.cell for k in cases})}
    load = lim["output_load_pF"]
    lines = []
    for k in cases:
        net = nets[k.cell]
        lines.append(f"* case {k.index}: {k.cell} {k.pin} state {k.state} copies {k.copies}")
        lines.append(instance(f"d{k.index}", drv, {d_in: "drv_in", d_out: f"n{k.index}"}))
        wire = (wires or {}).get((lib, k.cell, k.pin, k.copies, k.state))
        if wire:
            lines.append(f"Cw{k.index} n{k.index} 0 {num(wire * 1e-12)}")
        for j in range(k.copies):
            conn = {k.pin: f"n{k.index}"}
            conn.update({p: ("vpwr" if v else "0") for p, v in k.levels})
            conn.update({o: f"o{k.index}_{j}_{o.lower()}" for o in net.outputs})
            lines.append(instance(f"u{k.index}_{j}", net, conn))
            for o in net.outputs:
                lines.append(f"C{k.index}_{j}_{o.lower()} o{k.index}_{j}_{o.lower()} 0 {num(load * 1e-12)}")
    # driver's output edge for each input edge, from its function
    d_after = {"rise": states.evaluate(d_fn, {d_in: 1}), "fall": states.evaluate(d_fn, {d_in: 0})}
    d_edge = {e: ("rise" if d_after[e] else "fall") for e in EDGES}
    if d_after["rise"] == d_after["fall"]:
        raise KipinError(f"driver {drv.full} output {d_fn!r} does not follow its input")
    names: dict[str, tuple] = {}
    max_step = conf["max_step_ps"] * 1e-12
    runs = []
    for step, tmax in ((1, max_step), (2, max_step / 2)):
        meas = []
        for k in cases:
            net = nets[k.cell]
            for e in EDGES:
                nm = f"kd{step}_{k.index}_{e[0]}"
                meas.append(meas_delay(nm, "drv_in", vdd * th[f"input_threshold_pct_{e}"] / 100, e,
                                       f"n{k.index}", vdd * th[f"output_threshold_pct_{d_edge[e]}"] / 100, d_edge[e]))
                names[nm] = ("delay", step, k.index, e)
            if step == 2:
                # settled before the falling edge and at the end: the driver's output and the first copy's outputs
                checks = [("pre", tl.fall_start, "rise"), ("end", tl.stop - 0.01, "fall")]
                for tag, t, last in checks:
                    drv_level = d_after[last]
                    nm = f"ks_{k.index}_{tag}_d"
                    meas.append(meas_at(nm, f"n{k.index}", t))
                    names[nm] = ("settle", step, k.index, f"driver output {tag}", drv_level * vdd)
                    vals = {**dict(k.levels), k.pin: drv_level}
                    for o, fn in net.outputs.items():
                        nm = f"ks_{k.index}_{tag}_{o.lower()}"
                        meas.append(meas_at(nm, f"o{k.index}_0_{o.lower()}", t))
                        names[nm] = ("settle", step, k.index, f"copy output {o} {tag}", states.evaluate(fn, vals) * vdd)
        echoes = [echo(nm) for nm, v in names.items() if v[1] == step]
        runs.append(fill(DECKS / "direct_run.sp", step=step, tstep=num(tmax), tstop=num(tl.stop * 1e-9),
                         tmax=num(tmax), measures="\n".join(meas), echoes="\n".join(echoes)))
    deck = fill(DECKS / "direct_delay.sp", title=f"{lib} {corner.name}, driver {drv.full}",
                transition_ns=num(conf["transition_ns"]), model_lib=paths.model_lib(), process=corner.process,
                includes=netlist_text, temperature=num(corner.temperature),
                vdd=num(vdd), pwl=tl.pwl, instances="\n".join(lines), runs="\n".join(runs))
    return deck, names


def spice_figures(cases: list[Case], names: dict, values: dict, conv_rel: float, settle_frac: float,
                  vdd: float) -> tuple[list[SpicePoint], list[str]]:
    """ngspice delays of the finer step, each agreeing with the coarser within conv_rel, every
    output settled; a point that fails either is absent and its reason is returned."""
    by_index = {k.index: k for k in cases}
    problems = []
    bad: set[tuple[int, str]] = set()
    for nm, what in names.items():
        if nm not in values:
            k = by_index[what[2]]
            problems.append(f"ngspice gave no {nm} ({what[0]}) for {k.library} {k.cell} {k.pin} {k.state} x{k.copies}")
            bad.update({(k.index, "rise"), (k.index, "fall")} if what[0] == "settle" else {(k.index, what[3])})
    for nm, what in names.items():
        if what[0] == "settle" and nm in values and abs(values[nm] - what[4]) > settle_frac * vdd:
            k = by_index[what[2]]
            problems.append(f"{k.library} {k.cell} {k.pin} {k.state} x{k.copies}: {what[3]} is {values[nm]:.4g} V, "
                            f"not within {settle_frac:g} of the supply of {what[4]:.4g} V")
            bad.update({(k.index, "rise"), (k.index, "fall")})
    out = []
    for k in cases:
        for e in EDGES:
            coarse, fine = values.get(f"kd1_{k.index}_{e[0]}"), values.get(f"kd2_{k.index}_{e[0]}")
            if (k.index, e) in bad or coarse is None or fine is None:
                continue
            if fine <= 0:
                problems.append(f"{k.library} {k.cell} {k.pin} {k.state} x{k.copies} {e}: delay {fine:.4g} s is not positive")
                continue
            if abs(coarse - fine) > conv_rel * abs(fine):
                problems.append(f"{k.library} {k.cell} {k.pin} {k.state} x{k.copies} {e}: delay changed from "
                                f"{coarse * 1e12:.4f} to {fine * 1e12:.4f} ps when the time step was halved")
                continue
            out.append(SpicePoint(k.library, k.cell, k.pin, k.copies, e, k.state, fine * 1e9))
    return out, problems


def sta_netlist(lib: str, cases: list[Case], driver: str, lim: dict,
                wires: dict | None = None) -> tuple[str, list, list, list, list, dict]:
    """Verilog of every case of lib, with its ports: drive ports, case analysis, loads, queries."""
    drv = cell_net(lib, driver)
    d_in, d_out = drv.inputs[0], next(iter(drv.outputs))
    nets = {c: cell_net(lib, c) for c in sorted({k.cell for k in cases})}
    ports, decls, body, drive, cases_, loads, queries = [], [], [], [], [], [], []
    where: dict[str, tuple] = {}
    for k in cases:
        i = k.index
        net = nets[k.cell]
        ports += [f"in_{i}", f"probe_{i}"]
        decls += [f"input in_{i};", f"output probe_{i};"]
        drive.append(f"in_{i}")
        body.append(f"{drv.full} d_{i} (.{d_in}(in_{i}), .{d_out}(probe_{i}));")
        wire = (wires or {}).get((lib, k.cell, k.pin, k.copies, k.state))
        if wire:
            loads.append((f"probe_{i}", wire))
        for p, v in k.levels:
            ports.append(f"t_{i}_{p}")
            decls.append(f"input t_{i}_{p};")
            cases_.append((f"t_{i}_{p}", v))
        for j in range(k.copies):
            conn = [f".{k.pin}(probe_{i})"] + [f".{p}(t_{i}_{p})" for p, _ in k.levels]
            for o in net.outputs:
                ports.append(f"o_{i}_{j}_{o}")
                decls.append(f"output o_{i}_{j}_{o};")
                conn.append(f".{o}(o_{i}_{j}_{o})")
                loads.append((f"o_{i}_{j}_{o}", lim["output_load_pF"]))
            body.append(f"{net.full} u_{i}_{j} ({', '.join(conn)});")
        for e in EDGES:
            for a in ANALYSES:
                tag = f"c{i}_{e}_{a}"
                queries.append((tag, a, e, f"in_{i}", f"probe_{i}"))
                where[tag] = (k, e, a)
    top = "kipin_direct"
    text = fill(TCL / "sta_direct_netlist.v", at=True, section="7.3", what=f"{drv.full} driving copies of each pin",
                top=top, ports=", ".join(ports), declarations="\n".join(decls), body="\n".join(body))
    return text, drive, cases_, loads, queries, where


def sta_figures(lib: str, driver: str, sta: StaRun, where: dict) -> list[StaPoint]:
    """Driver arc delay, output edge and load from each report."""
    d_out = next(iter(cell_net(lib, driver).outputs))
    out = []
    for tag, (k, e, a) in where.items():
        rep = parse_report(sta.reports[tag], tag)
        if rep.analysis != a:
            raise RunFailed(f"OpenSTA query {tag}: path type {rep.analysis}, asked {a}")
        if rep.startpoint != f"in_{k.index}" or rep.endpoint != f"probe_{k.index}":
            raise RunFailed(f"OpenSTA query {tag}: path {rep.startpoint} -> {rep.endpoint}")
        start = rep.point(f"in_{k.index}")
        if start.edge != e:
            raise RunFailed(f"OpenSTA query {tag}: the input starts with a {start.edge} edge, asked {e}")
        pt = rep.point(f"d_{k.index}/{d_out}")
        if pt.cap is None:
            raise RunFailed(f"OpenSTA query {tag}: no load at the driver's output")
        out.append(StaPoint(lib, k.cell, k.pin, k.copies, e, k.state, a, pt.delay, pt.edge, pt.cap))
    return out


# ================================================================ verdict
@dataclass(frozen=True)
class Compared:
    library: str
    cell: str
    pin: str
    copies: int
    edge: str
    analysis: str
    state: str
    spice_ns: float
    sta_ns: float
    load_pF: float
    wrong_edge: str = ""     # set when OpenSTA's driver output edge is not the driver's: the point fails
    factor: float = 1.0      # the wider bound's factor of the point's class (held states), else 1

    @property
    def error_ns(self) -> float:
        return self.sta_ns - self.spice_ns

    def allowed_ns(self, lim: dict) -> float:
        return self.factor * max(lim["delay_rel"] * abs(self.spice_ns), lim["delay_abs_ps"] * 1e-3)

    def ratio(self, lim: dict) -> float:
        return abs(self.error_ns) / self.allowed_ns(lim)

    def where(self) -> str:
        return (f"{self.library} {self.cell}/{self.pin} x{self.copies} input {self.edge} {self.analysis} "
                f"(state {self.state}{', held: bound x' + format(self.factor, 'g') if self.factor != 1 else ''})")


@dataclass
class Verdict:
    limits: dict
    compared: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures and bool(self.compared)

    def worst(self, library: str | None = None) -> Compared | None:
        items = [c for c in self.compared if library is None or c.library == library]
        return max(items, key=lambda c: c.ratio(self.limits)) if items else None


def judge(cases: list[tuple], spice: list[SpicePoint], sta: list[StaPoint], caps: dict, index2: dict,
          out_edge: dict, lim: dict, problems: list[str] = (), held: frozenset = frozenset(),
          wires: dict | None = None) -> Verdict:
    """The verdict of section 7.3 over per-point figures.

    cases:   (library, cell, pin, copies, state) of every planned circuit (both edges are planned)
    caps:    (library, cell, pin, input edge, analysis) -> the pin capacitance (pF) OpenSTA should
             take for one copy on that edge in that analysis
    index2:  library -> the driver's index_2 values (pF)
    out_edge: input edge -> the driver's output edge
    lim:     delay_rel, delay_abs_ps, index_clearance_rel, load_match_rel, held_factor
    held:    (library, cell, pin, state) of the held states: their points are judged at the wider
             bound, held_factor times the bound (config [direct] held_states_factor)
    wires:   (library, cell, pin, copies, state) -> wire capacitance (pF) added on the driver's output
    """
    wires = wires or {}
    v = Verdict(dict(lim))
    v.failures.extend(problems)
    if not cases:
        v.failures.append("nothing to judge: no planned point")
        return v
    sp = {}
    for p in spice:
        key = (p.library, p.cell, p.pin, p.copies, p.edge, p.state)
        if key in sp:
            v.failures.append(f"ngspice figure given twice: {key}")
        sp[key] = p
    st = {}
    for p in sta:
        key = (p.library, p.cell, p.pin, p.copies, p.edge, p.state, p.analysis)
        if key in st:
            v.failures.append(f"OpenSTA figure given twice: {key}")
        st[key] = p
    groups: dict[tuple, list[str]] = {}
    for lib, cell, pin, n, state in cases:
        for e in EDGES:
            groups.setdefault((lib, cell, pin, n, e), []).append(state)
    for (lib, cell, pin, n, e), sts in groups.items():
        got = [sp.get((lib, cell, pin, n, e, s)) for s in sts]
        if any(g is None for g in got):
            miss = [s for s, g in zip(sts, got) if g is None]
            v.failures.append(f"undecided {lib} {cell}/{pin} x{n} input {e}: no ngspice delay in state(s) {', '.join(miss)}")
            continue
        least = min(got, key=lambda g: g.delay_ns)
        greatest = max(got, key=lambda g: g.delay_ns)
        for a, ref in (("min", least), ("max", greatest)):
            s = st.get((lib, cell, pin, n, e, ref.state, a))
            label = f"{lib} {cell}/{pin} x{n} input {e} {a} analysis (state {ref.state})"
            if s is None:
                v.failures.append(f"undecided {label}: no OpenSTA delay")
                continue
            if s.out_edge != out_edge[e]:
                wrong = f"OpenSTA's driver output edge is {s.out_edge}, the driver gives {out_edge[e]}"
                v.failures.append(f"{label}: {wrong}")
                # the point is failed; its delays are kept as figures too (the record shows by how much)
                v.compared.append(Compared(lib, cell, pin, n, e, a, ref.state, ref.delay_ns, s.delay_ns, s.load_pF,
                                           wrong))
                continue
            c = caps.get((lib, cell, pin, e, a))
            if c is None or lib not in index2 or not index2[lib]:
                v.failures.append(f"undecided {label}: no pin capacitance or driver index to check the load against")
                continue
            wire = wires.get((lib, cell, pin, n, ref.state), 0.0)
            expect = n * c + wire
            if abs(s.load_pF - expect) > lim["load_match_rel"] * expect:
                v.failures.append(f"{label}: OpenSTA's load {s.load_pF:.6g} pF is not {n} x {c:.6g} pF"
                                  f"{f' + {wire:.6g} pF of wire' if wire else ''} = {expect:.6g} pF")
                continue
            near = min(index2[lib], key=lambda x: abs(expect - x) / x)
            if abs(expect - near) / near <= lim["index_clearance_rel"]:
                v.failures.append(f"undecided {label}: load {expect:.6g} pF lies within {lim['index_clearance_rel']:.0%} "
                                  f"of the driver's index_2 value {near:g} pF")
                continue
            factor = lim.get("held_factor", 1.0) if (lib, cell, pin, ref.state) in held else 1.0
            cmp_ = Compared(lib, cell, pin, n, e, a, ref.state, ref.delay_ns, s.delay_ns, expect, factor=factor)
            v.compared.append(cmp_)
            if cmp_.ratio(lim) > 1:
                side = "slow" if cmp_.error_ns > 0 else "fast"
                v.failures.append(f"{cmp_.where()}: OpenSTA {s.delay_ns * 1e3:.3f} ps vs ngspice {ref.delay_ns * 1e3:.3f} ps, "
                                  f"{side} by {abs(cmp_.error_ns) * 1e3:.3f} ps, allowed {cmp_.allowed_ns(lim) * 1e3:.3f} ps")
    return v


def verdict_limits() -> dict:
    lim, conf = gate_limits(), settings()
    held = float(conf.get("held_states_factor", 1.0))
    most = float(inputs.limits()["accuracy"]["wider_bound_max_factor"])
    if not 1.0 <= held <= most:
        raise KipinError(f"[direct] held_states_factor {held:g} is outside 1..{most:g} (the specification, "
                         f"section 7: a wider bound is at most {most:g} times the bound)", paths.CONFIG / "kipin.toml")
    return {"delay_rel": lim["delay_rel"], "delay_abs_ps": lim["delay_abs_ps"],
            "index_clearance_rel": float(conf["index_clearance_rel"]), "load_match_rel": float(conf["load_match_rel"]),
            "held_factor": held}


def held_states(lib: str, cases: list) -> frozenset:
    """(library, cell, pin, state) of the planned cases whose pin edge does not switch the cell's output."""
    out = set()
    for k in cases:
        net = cell_net(lib, k.cell)
        for st in states.combinational_states(net.inputs, net.outputs, k.pin):
            if st.label() == k.state and not st.switching:
                out.add((lib, k.cell, k.pin, k.state))
    return frozenset(out)


def wire_loads(lib: str, cases: list, caps: dict, index2: list, clearance: float, nudge: float,
               most: int = 8) -> dict:
    """(library, cell, pin, copies, state) -> wire capacitance (pF) for every case whose load N*C
    (on either edge, in either analysis) lies within `clearance` of one of the driver's index_2
    values: the least multiple of nudge*N*C (at most `most` of them, a count) that puts every load
    of the case off the index. The wire goes on the driver's output in ngspice and OpenSTA alike."""
    def near(x):
        return any(abs(x - i) / i <= clearance for i in index2)

    out = {}
    for k in cases:
        loads = [k.copies * caps[(lib, k.cell, k.pin, e, a)] for e in EDGES for a in ANALYSES]
        step = nudge * max(loads)
        for m in range(most + 1):
            if not any(near(x + m * step) for x in loads):
                break
        else:
            raise KipinError(f"{lib} {k.cell}/{k.pin} x{k.copies}: no wire of up to {most} x {nudge:.0%} of the load "
                             "puts its loads off the driver's index")
        if m:
            out[(lib, k.cell, k.pin, k.copies, k.state)] = m * step
    return out


# ================================================================ runner
@dataclass
class Result:
    verdict: Verdict
    spice: list
    sta: list
    corner: str
    libraries: list
    index2: dict
    caps: dict
    wires: dict = field(default_factory=dict)


def corner_of(name: str | None) -> inputs.Corner:
    corners = inputs.read_corners()
    if name is None:
        if len(corners) != 1:
            raise KipinError(f"{len(corners)} corners listed: name one")
        return corners[0]
    for c in corners:
        if c.name == name:
            return c
    raise KipinError(f"corner {name} is not in the corner list", paths.CONFIG / "corners.txt")


def run(corner: str | None = None, libraries: list[str] | None = None, liberty: dict | None = None,
        workdir: Path | None = None) -> Result:
    """Run both sides of the gate and judge. liberty overrides the written library per kit library
    (for development against another Liberty file); workdir defaults to <build>/gates/direct."""
    conf, lim = settings(), gate_limits()
    cor = corner_of(corner)
    libs = libraries or inputs.libraries()
    workdir = Path(workdir or paths.build_dir() / "gates" / "direct") / cor.name
    for t in ("ngspice", "sta"):
        tool(t)
    # the written libraries first: a missing one stops the gate before any simulation
    libpaths = {lib: Path(liberty[lib]) if liberty and lib in liberty else written_liberty(lib, cor.name) for lib in libs}
    for lib, p in libpaths.items():
        if not p.is_file():
            raise KipinError(f"Liberty of {lib} is missing", p)
    plans = {lib: plan(lib, lim["driver"], lim["copies"]) for lib in libs}
    vlim = verdict_limits()
    caps, index2, out_edge, wls, wires, held = {}, {}, None, {}, {}, set()
    for lib in libs:
        drv = cell_net(lib, lim["driver"])
        d_in, d_fn = drv.inputs[0], next(iter(drv.outputs.values()))
        oe = {e: ("rise" if states.evaluate(d_fn, {d_in: 1 if e == "rise" else 0}) else "fall") for e in EDGES}
        if out_edge is not None and oe != out_edge:
            raise KipinError("the drivers of the libraries have different senses")
        out_edge = oe
        cells = sorted({k.cell for k in plans[lib]} | {lim["driver"]})
        wls[lib] = wl = read_written(libpaths[lib], [kit.full_name(lib, c) for c in cells])
        index2[lib] = driver_index2(wl, drv.full)
        for k in plans[lib]:
            for e in EDGES:
                for a in ANALYSES:
                    caps[(lib, k.cell, k.pin, e, a)] = pin_capacitance(
                        wl.cells[kit.full_name(lib, k.cell)], k.pin, oe[e], a, str(wl.path))[0]
        wires.update(wire_loads(lib, plans[lib], caps, index2[lib], vlim["index_clearance_rel"],
                                float(conf["index_nudge_rel"])))
        held |= held_states(lib, plans[lib])
    decks = {lib: spice_deck(lib, cor, plans[lib], lim["driver"], conf, lim, wires) for lib in libs}

    def simulate(lib):
        return run_ngspice(decks[lib][0], workdir / lib / "ngspice")

    with ThreadPoolExecutor(max_workers=max(1, int(conf["workers"]))) as pool:
        values = dict(zip(libs, pool.map(simulate, libs)))
    spice, sta, problems = [], [], []
    for lib in libs:
        pts, probs = spice_figures(plans[lib], decks[lib][1], values[lib], lim["convergence_rel"],
                                   float(conf["settle_fraction"]), cor.voltage)
        spice += pts
        problems += probs
        text, drive, cases_, loads, queries, where = sta_netlist(lib, plans[lib], lim["driver"], lim, wires)
        run_ = run_sta(workdir / lib / "sta", libpaths[lib], text, "kipin_direct", conf["transition_ns"],
                       drive, cases_, loads, queries)
        sta += sta_figures(lib, lim["driver"], run_, where)
    planned = [(k.library, k.cell, k.pin, k.copies, k.state) for lib in libs for k in plans[lib]]
    v = judge(planned, spice, sta, caps, index2, out_edge, vlim, problems, frozenset(held), wires)
    return Result(v, spice, sta, cor.name, libs, index2, caps, wires)


def report(res: Result) -> str:
    v = res.verdict
    lim = v.limits
    lines = [f"Gate 7.3 (direct transistor runs), corner {res.corner}: {'PASS' if v.passed else 'FAIL'}",
             f"limit: max({lim['delay_rel']:.0%} of ngspice, {lim['delay_abs_ps']:g} ps); "
             f"{len(v.compared)} points compared, {len(v.failures)} failures"]
    for lib in res.libraries:
        w = v.worst(lib)
        if w is None:
            lines.append(f"  {lib}: nothing compared")
            continue
        rel = w.error_ns / w.spice_ns
        lines.append(f"  {lib}: worst {w.where()}: OpenSTA {w.sta_ns * 1e3:.3f} ps, ngspice {w.spice_ns * 1e3:.3f} ps, "
                     f"error {w.error_ns * 1e3:+.3f} ps ({rel:+.2%}), {w.ratio(lim):.2f} of the limit; "
                     f"driver index_2 {', '.join(f'{x:g}' for x in res.index2.get(lib, []))} pF")
        for a in ANALYSES:
            items = [c for c in v.compared if c.library == lib and c.analysis == a]
            if items:
                big = max(items, key=lambda c: abs(c.error_ns))
                rl = max(items, key=lambda c: abs(c.error_ns / c.spice_ns))
                lines.append(f"    {a}: largest error {big.error_ns * 1e3:+.3f} ps at {big.where()}; largest relative "
                             f"{rl.error_ns / rl.spice_ns:+.2%} at {rl.where()}")
    for f in v.failures:
        lines.append(f"  FAIL {f}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Gate of the specification, section 7.3: direct transistor runs")
    ap.add_argument("--corner")
    ap.add_argument("--library", action="append")
    ap.add_argument("--liberty", action="append", default=[], help="LIB=PATH: judge this Liberty instead of the written one")
    args = ap.parse_args(argv)
    acc = inputs.limits()["accuracy"]
    limit = (f"max(delay_rel x ngspice, delay_abs_ps) = max({acc['delay_rel']:.0%}, {acc['delay_abs_ps']:g} ps), "
             f"the worst point; held states {settings().get('held_states_factor', 1.0):g} times that "
             "(the specification's wider bound, section 7 preamble; config/kipin.toml [direct])")
    try:
        over = dict(x.split("=", 1) for x in args.liberty)
        res = run(args.corner, args.library, over or None)
    except KipinError as exc:
        print(f"Gate 7.3 (direct transistor runs): FAIL: {exc}", file=sys.stderr)
        record.write("direct", "7.3", False, f"the gate could not run: {exc}", limit, [], COMMAND)
        return 1
    print(report(res))
    record.write("direct", "7.3", res.verdict.passed, figure(res), limit, record_items(res), COMMAND)
    return 0 if res.verdict.passed else 1


COMMAND = "python -m kipin.gates.direct"


def figure(res: Result) -> str:
    """The gate's figure: the worst point per library, and the failures."""
    v = res.verdict
    parts = []
    for lib in res.libraries:
        w = v.worst(lib)
        if w is not None:
            parts.append(f"{lib}: worst {w.error_ns * 1e3:+.3f} ps ({w.error_ns / w.spice_ns:+.2%}) at {w.where()}, "
                         f"{w.ratio(v.limits):.2f} of the limit")
    parts.append(f"{len(v.compared)} points compared, {len(v.failures)} failures")
    return "; ".join(parts)


def record_items(res: Result) -> list[dict]:
    lim = res.verdict.limits
    items = [{"corner": res.corner, "library": c.library, "cell": c.cell, "pin": c.pin, "copies": c.copies,
              "edge": c.edge, "analysis": c.analysis, "state": c.state, "load_pF": c.load_pF,
              "spice_ns": c.spice_ns, "sta_ns": c.sta_ns, "error_rel": c.error_ns / c.spice_ns,
              "allowed_ns": c.allowed_ns(lim), "ok": c.ratio(lim) <= 1 and not c.wrong_edge,
              "bound_factor": c.factor,
              **({"wrong_edge": c.wrong_edge} if c.wrong_edge else {})} for c in res.verdict.compared]
    items += [{"corner": res.corner, "failure": f, "ok": False} for f in res.verdict.failures]
    return items


if __name__ == "__main__":
    sys.exit(main())
