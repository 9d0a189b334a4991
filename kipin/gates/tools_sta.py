"""Gate 8.1 (the specification, section 8.1): OpenSTA reads each Liberty file Kipin writes with no
error or warning and finds timing paths through its cells (kipin/gates/tools.py runs it).

Two netlists per library, each read, linked and timed by OpenSTA (kipin/gates/tcl/sta_read.tcl):

* a chain through every cell of the library (kipin/gates/designs/sta_chain.v): the first input of
  each cell driven by the previous cell, its other inputs by ports; a cell that cannot be put on it
  (no input or no output) fails the gate;
* the listed cells' design (kipin/gates/designs/kipin_listed.v): mux2i_1, a22oi_1, xor2_1 and
  einvp_1 instantiated structurally under the library's cell names. A cell of the design the library
  lacks fails the gate, unless the main job left it out of that library (kipin.results.left_out at
  the library's corner, corner_of): then its instance is bridged by an assign (bridged_template) and
  only the other cells are timed. When every cell of the design is left out, the design is not run:
  no tool runs, nothing is timed, and the result is NOT RUN with its reason (never ok, never PASS).

In both, every input pin of every instance needs a path in max and in min analysis for each input
edge its arcs in the library start from: both edges for a combinational arc; for a three-state
enable or disable arc, a clock edge arc, preset or clear, the rising edge where its sense is
positive_unate, the falling one where negative_unate, both otherwise (einvp_1 TE: rising for the
enable arc, falling for the disable arc). A pin with no delay arc (a timing check's pin) needs a
path through it in either edge. Any message while reading, linking or constraining, a crash, a
missing end marker or a report without a positive finite arrival time fails the gate.
"""
from __future__ import annotations

import math
import re
import shlex
import shutil
from pathlib import Path

from .. import results
from ..errors import KipinError
from ..netlists import kit
from .tools_common import (HERE, GateResult, Tmpl, crashed, library_cells, not_run, read_library, run_tool,
                           workdir_of)

STA_TCL = HERE / "tcl" / "sta_read.tcl"
CHAIN_TEMPLATE = HERE / "designs" / "sta_chain.v"
CHAIN_TOP = "kipin_sta_chain"
LISTED_TEMPLATE = HERE / "designs" / "kipin_listed.v"
LISTED_TOP = "kipin_listed"

_MSG = re.compile(r"\b(warning|error)\b", re.I)
_ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+data arrival time\s*$", re.M)
_SECTION = re.compile(r"^KIPIN begin (.+?)\n(.*?)^KIPIN end \1 rc=(\d+)$", re.M | re.S)
_INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(", re.M)
_KEYWORDS = {"module", "input", "output", "wire", "inout", "endmodule", "assign"}

BOTH = ("rise", "fall")
EDGE_OF_SENSE = {"positive_unate": ("rise",), "negative_unate": ("fall",)}
# timing types whose arcs start at an edge of the related pin and time a delay (Liberty's names)
DELAY_TYPES = {"combinational", "combinational_rise", "combinational_fall", "three_state_enable",
               "three_state_disable", "three_state_enable_rise", "three_state_enable_fall",
               "three_state_disable_rise", "three_state_disable_fall", "rising_edge", "falling_edge",
               "preset", "clear"}


def pin_edges(cell: dict, pin: str) -> tuple[str, ...]:
    """The input edges of pin that must each have a path: those its delay arcs start from (see the
    module's docstring); ("any",) where it has no delay arc."""
    edges: set[str] = set()
    for rel, _out, ttype, sense in cell.get("arcs", []):
        if rel != pin or ttype not in DELAY_TYPES:
            continue
        if ttype.startswith("combinational"):
            edges.update(BOTH)
        elif ttype == "rising_edge":
            edges.add("rise")
        elif ttype == "falling_edge":
            edges.add("fall")
        else:
            edges.update(EDGE_OF_SENSE.get(sense, BOTH))
    return tuple(e for e in BOTH if e in edges) or ("any",)


def through_items(cells: dict[str, dict], instances: list[tuple[str, str]]) -> list[str]:
    """"inst/pin edge" of every input pin of every instance (cell, inst) and each edge of pin_edges."""
    out = []
    for cell, inst in instances:
        c = cells.get(cell)
        if c is None:
            continue
        for p in c["inputs"]:
            out += [f"{inst}/{p} {e}" for e in pin_edges(c, p)]
    return out


# ---------------------------------------------------------------- the two netlists
def chain_netlist(cells: dict[str, dict]) -> tuple[str, list[tuple[str, str]], list[str]]:
    """(Verilog text, instances (cell, inst), cells left off) of a chain through every cell with
    inputs and an output; a cell without either is left off."""
    usable = [(name, c) for name, c in sorted(cells.items()) if c["inputs"] and c["outputs"]]
    left_off = sorted(name for name, c in cells.items() if not (c["inputs"] and c["outputs"]))
    ports = ["in0", "out"]
    decl = ["    input in0;", "    output out;"]
    inst = []
    instances = []
    prev = "in0"
    for k, (name, c) in enumerate(usable):
        conns = []
        for j, p in enumerate(c["inputs"]):
            if j == 0:
                net = prev
            else:
                net = f"s{k}_{p}"
                ports.append(net)
                decl.append(f"    input {net};")
            conns.append(f".{p}({net})")
        for j, p in enumerate(c["outputs"]):
            if j == 0:
                net = "out" if k == len(usable) - 1 else f"n{k}"
                if net != "out":
                    decl.append(f"    wire {net};")
                prev = net
            else:
                net = f"o{k}_{p}"
                ports.append(net)
                decl.append(f"    output {net};")
            conns.append(f".{p}({net})")
        inst.append(f"    {name} u{k} ({', '.join(conns)});")
        instances.append((name, f"u{k}"))
    text = Tmpl(CHAIN_TEMPLATE.read_text()).substitute(
        top=CHAIN_TOP, ports=", ".join(ports), declarations="\n".join(decl), instances="\n".join(inst))
    return text, instances, left_off


def library_prefix(cells: dict[str, dict]) -> str:
    """The one prefix ("<kit library>__") of every cell name of a library; none or several is an error."""
    found = {c.split("__", 1)[0] + "__" for c in cells if "__" in c}
    if len(found) != 1 or any("__" not in c for c in cells):
        raise KipinError(f"the library's cell names do not share one '<library>__' prefix: {sorted(found)}")
    return found.pop()


def design_instances(text: str) -> list[tuple[str, str]]:
    """(cell, instance) of every instantiation of a structural Verilog module text."""
    body = re.sub(r"//[^\n]*", "", text)
    return [(m.group(1), m.group(2)) for m in _INSTANCE.finditer(body) if m.group(1) not in _KEYWORDS]


_TEMPLATE_INSTANCE = re.compile(r"^(\s*)@\{prefix\}(\w+)\s+(\w+)\s*\((.*)\);[ \t]*$", re.M)


def listed_cells() -> list[str]:
    """The short cell names the listed cells' design instantiates, in its order."""
    return [m.group(2) for m in _TEMPLATE_INSTANCE.finditer(LISTED_TEMPLATE.read_text())]


def bridged_template(text: str, lib: str, absent: set[str]) -> str:
    """The design's template with each instance of a cell of `absent` (left out of the library by the
    main job) replaced by an assign from the net on its first input to the net on its output, so that
    the other cells keep their paths; the line says which cell it stands for."""
    def repl(m):
        short = m.group(2)
        if short not in absent:
            return m.group(0)
        conns = dict(re.findall(r"\.(\w+)\((\w+)\)", m.group(4)))
        info = kit.cell_info(lib, short)
        out_pin, in_pin = next(iter(info.outputs)), info.inputs[0]
        if out_pin not in conns or in_pin not in conns:
            raise KipinError(f"instance {m.group(3)} of {short} does not connect {in_pin} and {out_pin}", LISTED_TEMPLATE)
        return (f"{m.group(1)}assign {conns[out_pin]} = {conns[in_pin]};"
                f"  // {short} ({m.group(3)}): left out of the library by the main job")
    return _TEMPLATE_INSTANCE.sub(repl, text)


def listed_netlist(prefix: str, absent: set[str] | None = None) -> tuple[str, list[tuple[str, str]]]:
    """(Verilog text, instances (cell, inst)) of the listed cells' design under the library's prefix;
    absent: the short names of its cells the main job left out of the library (bridged_template)."""
    text = LISTED_TEMPLATE.read_text()
    if absent:
        text = bridged_template(text, prefix.removesuffix("__"), absent)
    text = Tmpl(text).substitute(prefix=prefix, top=LISTED_TOP)
    return text, design_instances(text)


def corner_of(prefix: str, library_name: str, file_stem: str) -> str | None:
    """The corner a written library is of: from its library group's name (kipin_<library>__<corner>,
    kipin.liberty.writer), else from its file's name (<library>__<corner>.lib); None when neither
    names the library of prefix."""
    for name in (library_name.removeprefix("kipin_"), file_stem):
        if name.startswith(prefix) and len(name) > len(prefix):
            return name[len(prefix):]
    return None


def left_out_of(liberty: Path, prefix: str, library_name: str = "") -> set[str]:
    """Cells of the listed design that the main job left out of this library (results.left_out of the
    library the prefix names, at the corner of corner_of); none when the corner is not known."""
    lib = prefix.removesuffix("__")
    corner = corner_of(prefix, library_name, Path(liberty).stem)
    if corner is None:
        return set()
    return {r["cell"] for r in results.left_out(lib, corner)} & set(listed_cells())


def listed_not_run_reason(absent: set[str], gone: set[str], design: list[str]) -> str | None:
    """Why the listed cells' design is not run on a library: every cell of it is absent from the
    library and left out by the main job (each stands on the unmet list with its figure). None when
    some cell of the design is in the library, or is absent without being left out (the design is
    then run and that cell fails it)."""
    if not design or set(design) - absent or absent - gone:
        return None
    return ("every cell of the listed design (" + ", ".join(design) + ") is left out of the library by the "
            "main job: no cell to instantiate, no path timed (each cell stands on the unmet list, left out "
            "with its figure)")


# ---------------------------------------------------------------- figures and verdict
def sta_figures(rc: int | None, stdout: str, stderr: str, run_error: str | None,
                through: list[str], netlist_error: str | None, instances: list | None = None,
                left_off: list | None = None, missing_cells: list | None = None,
                left_out: list | None = None) -> dict:
    """The run's figures: one arrival time (or None) per "inst/pin edge analysis", the messages
    flagged, the markers and exit code; the instances timed, the cells left off the netlist and the
    netlist's cells the library lacks."""
    sections = {m.group(1): (m.group(2), int(m.group(3))) for m in _SECTION.finditer(stdout)}
    paths_ = {}
    for item in through:
        for delay in ("max", "min"):
            sec = sections.get(f"path {item} {delay}")
            arrival = None
            if sec is not None:
                m = _ARRIVAL.search(sec[0])
                if m:
                    arrival = float(m.group(1))
            paths_[f"{item} {delay}"] = arrival
    flagged = [ln.strip() for ln in (stdout + "\n" + stderr).splitlines() if _MSG.search(ln)]
    return {
        "run_error": run_error,
        "returncode": rc,
        "done": "KIPIN done" in stdout,
        "read_rc": sections.get("read_liberty", (None, None))[1],
        "link_rc": sections.get("link", (None, None))[1] if through else None,
        "flagged": flagged,
        "netlist_error": netlist_error,
        "through": list(through),
        "paths": paths_,
        "stderr": stderr.strip(),
        "instances": [list(x) for x in instances or []],
        "left_off": list(left_off or []),
        "left_out": list(left_out or []),   # cells the main job left out of the library (bridged)
        "missing_cells": list(missing_cells or []),
    }


def sta_verdict(fig: dict) -> list[str]:
    """Reasons the OpenSTA gate fails (empty: pass) from its figures."""
    r = []
    if fig.get("run_error"):
        return [fig["run_error"]]
    rc = fig.get("returncode")
    if crashed(rc):
        r.append(f"OpenSTA crashed (exit {rc})")
    elif rc != 0:
        r.append(f"OpenSTA exited with {rc}")
    if not fig.get("done"):
        r.append("OpenSTA did not reach the end of the gate script (no 'KIPIN done' marker)")
    if fig.get("read_rc") != 0:
        r.append(f"read_liberty did not succeed (rc {fig.get('read_rc')})")
    for ln in fig.get("flagged", []):
        r.append(f"OpenSTA message: {ln}")
    if fig.get("stderr"):
        r.append(f"OpenSTA wrote to stderr: {fig['stderr'][:300]}")
    if fig.get("netlist_error"):
        r.append(f"no netlist of the library's cells: {fig['netlist_error']}")
    for c in fig.get("left_off", []):
        r.append(f"cell {c} of the library is on no timing path (it has no input or no output)")
    for c in fig.get("missing_cells", []):
        r.append(f"cell {c} of the netlist is not in the library")
    if not fig.get("through"):
        r.append("no cell of the library could be put on a timing path")
    elif fig.get("link_rc") != 0:
        r.append(f"linking the netlist of the library's cells did not succeed (rc {fig.get('link_rc')})")
    for key, arrival in fig.get("paths", {}).items():
        if arrival is None:
            r.append(f"no timing path through {key}")
        elif not math.isfinite(arrival) or arrival <= 0:
            r.append(f"timing path through {key} has arrival time {arrival}, not a positive finite delay")
    return r


# ---------------------------------------------------------------- the runs
def run_netlist(gate: str, liberty: Path, sta: str, wd: Path, text: str | None, top: str,
                through: list[str], figures_extra: dict, netlist_error: str | None) -> GateResult:
    """OpenSTA on one netlist text (None: the Liberty alone) with the gate's script; its GateResult."""
    verilog = ""
    if text is not None and through:
        vpath = wd / f"{top}.v"
        vpath.write_text(text)
        verilog = str(vpath)
    script = wd / "sta_read.tcl"
    script.write_text(Tmpl(STA_TCL.read_text()).substitute(
        liberty=str(liberty), verilog=verilog, top=top, through=" ".join(through)))
    cmd = [sta, "-no_init", "-no_splash", "-exit", str(script)]
    rc, out, err, run_error = run_tool(cmd, wd)
    fig = sta_figures(rc, out, err, run_error, through if verilog else [], netlist_error, **figures_extra)
    reasons = sta_verdict(fig)
    return GateResult(gate, str(liberty), not reasons, reasons, out + err, shlex.join(cmd), fig)


def sta_gate(liberty: Path, sta: str = "sta", workdir: Path | None = None) -> GateResult:
    """Gate 8.1 on one Liberty file: the chain through every cell."""
    liberty = Path(liberty).resolve()
    wd = workdir_of("sta", workdir)
    netlist_error, text, through, extra = None, None, [], {}
    try:
        cells = library_cells(liberty)
        text, instances, left_off = chain_netlist(cells)
        through = through_items(cells, instances)
        extra = {"instances": instances, "left_off": left_off}
    except KipinError as exc:
        netlist_error = str(exc)
    res = run_netlist("opensta", liberty, sta, wd, text, CHAIN_TOP, through, extra, netlist_error)
    if res.ok and workdir is None:
        shutil.rmtree(wd, ignore_errors=True)
    return res


def listed_gate(liberty: Path, sta: str = "sta", workdir: Path | None = None) -> GateResult:
    """Gate 8.1 on one Liberty file: the listed cells' design under the library's cell names."""
    liberty = Path(liberty).resolve()
    netlist_error, text, through, extra = None, None, [], {}
    try:
        name, cells = read_library(liberty)
        prefix = library_prefix(cells)
        design = listed_cells()
        # a listed cell is bridged where the main job left it out and the library lacks it
        absent = {c for c in design if prefix + c not in cells}
        gone = left_out_of(liberty, prefix, name) & absent
        why = listed_not_run_reason(absent, gone, design)
        if why is not None:
            # nothing of the design is in the library: no tool runs and nothing is judged, which is
            # never a pass (the record's item is "not run" with this reason; kipin.unmet lists it)
            return not_run("opensta-listed", str(liberty), why, {"left_out": sorted(gone), "timed": []})
        text, instances = listed_netlist(prefix, gone)
        extra = {"left_out": sorted(gone)}
        if not instances:
            raise KipinError("the listed cells' design instantiates no cell"
                             + (f" (left out of the library: {', '.join(sorted(gone))})" if gone else ""), LISTED_TEMPLATE)
        through = through_items(cells, instances)
        extra.update(instances=instances, missing_cells=sorted({c for c, _ in instances if c not in cells}))
    except KipinError as exc:
        netlist_error = str(exc)
    wd = workdir_of("sta-listed", workdir)
    res = run_netlist("opensta-listed", liberty, sta, wd, text, LISTED_TOP, through, extra, netlist_error)
    if res.ok and workdir is None:
        shutil.rmtree(wd, ignore_errors=True)
    return res
