"""Tool-acceptance gates (the specification, sections 8.1 and 8.2).

8.1 OpenSTA reads each Liberty file Kipin writes with no error or warning and finds timing paths
    through a small netlist of that library's cells (every input pin of every cell, min and max).
8.2 Yosys maps a small combinational design (kipin/gates/designs/kipin_mapcheck.v) with each
    library, the Liberty cache disabled, and the mapped netlist holds only that library's cells.

Each gate is a runner that produces per-item figures (exit code, captured messages, one arrival
time per pin and analysis, one cell type per mapped cell) and a pure verdict function over them,
so tests can plant a single failing item. A gate that cannot run fails: a missing tool or file, a
crash, a missing end marker or an unreadable report is never a pass.

    python -m kipin.gates.tools [LIB.lib ...]   runs both gates on each file (default: every written
                                                library, kipin.liberty.writer.merged_path), exit 1 on any miss
"""
from __future__ import annotations

import json
import math
import os
import re
import shlex
import shutil
import string
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs, paths
from ..errors import KipinError
from ..liberty import parse as lp
from . import record

HERE = Path(__file__).resolve().parent
STA_TCL = HERE / "tcl" / "sta_read.tcl"
YOSYS_TCL = HERE / "tcl" / "yosys_map.tcl"
MAP_DESIGN = HERE / "designs" / "kipin_mapcheck.v"
MAP_TOP = "kipin_mapcheck"
CHAIN_TEMPLATE = HERE / "designs" / "sta_chain.v"
CHAIN_TOP = "kipin_sta_chain"

_MSG = re.compile(r"\b(warning|error)\b", re.I)
_ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+data arrival time\s*$", re.M)
_SECTION = re.compile(r"^KIPIN begin (.+?)\n(.*?)^KIPIN end \1 rc=(\d+)$", re.M | re.S)


class _Tmpl(string.Template):
    """Placeholders are @{name}: Tcl and Verilog use '$'."""
    delimiter = "@"


@dataclass
class GateResult:
    gate: str                  # "opensta" (8.1) or "yosys" (8.2)
    target: str                # the Liberty file judged
    ok: bool
    reasons: list = field(default_factory=list)   # why it failed; empty when ok
    messages: str = ""         # what the tool printed (stdout and stderr)
    command: str = ""          # the command that ran
    figures: dict = field(default_factory=dict)

    def summary(self) -> str:
        head = f"{self.gate} {'PASS' if self.ok else 'FAIL'} {self.target}\n  command: {self.command}"
        return head + "".join(f"\n  - {r}" for r in self.reasons)


def _run(cmd: list[str], cwd: Path, env: dict | None = None) -> tuple[int | None, str, str, str | None]:
    """(exit code, stdout, stderr, error) of a tool run; a missing tool gives exit None and an error."""
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, errors="replace",
                           stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return None, "", "", f"{cmd[0]} not found: the tool is needed for this gate"
    except OSError as exc:
        return None, "", "", f"{cmd[0]} could not run: {exc}"
    return p.returncode, p.stdout, p.stderr, None


def _crashed(rc: int | None) -> bool:
    return rc is not None and (rc < 0 or rc > 128)


def _workdir(gate: str, workdir: Path | None) -> Path:
    if workdir is not None:
        Path(workdir).mkdir(parents=True, exist_ok=True)
        return Path(workdir)
    base = paths.build_dir() / "gates"
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{gate}-", dir=base))


TMP_PREFIX = "ky"
_MKDTEMP_SUFFIX = 8     # tempfile.mkdtemp adds 8 random characters after the prefix


def tmpdir_max_chars(settings: dict) -> int:
    """The longest TMPDIR Yosys's abc gets (config/kipin.toml [tools] yosys_tmpdir_max_chars)."""
    tools = settings.get("tools")
    val = tools.get("yosys_tmpdir_max_chars") if isinstance(tools, dict) else None
    if not isinstance(val, int) or isinstance(val, bool) or val <= 0:
        raise KipinError(f"[tools] yosys_tmpdir_max_chars must be a positive whole number, not {val!r}",
                         paths.CONFIG / "kipin.toml")
    return val


def short_tmp_base(candidates: list[Path], max_chars: int) -> Path:
    """The first folder in which a fresh TMPDIR (prefix and mkdtemp's suffix) is at most max_chars long."""
    extra = len("/" + TMP_PREFIX) + _MKDTEMP_SUFFIX
    for c in candidates:
        if len(str(c)) + extra <= max_chars:
            return Path(c)
    raise KipinError(f"no folder short enough for Yosys's TMPDIR (at most {max_chars} characters, "
                     f"config/kipin.toml [tools] yosys_tmpdir_max_chars): "
                     + ", ".join(f"{c} ({len(str(c)) + extra})" for c in candidates))


def library_cells(liberty: Path) -> dict[str, dict]:
    """{cell: {"inputs": [...], "outputs": [...]}} of a Liberty file, read with Kipin's reader."""
    g = lp.parse(lp.read_text(Path(liberty)), str(liberty))
    if g.kind != "library":
        raise KipinError(f"top group is {g.kind}, not library", liberty)
    out = {}
    for c in g.find("cell"):
        pins = c.find("pin")
        out[c.args[0]] = {
            "inputs": [p.args[0] for p in pins if p.attrs.get("direction") == "input"],
            "outputs": [p.args[0] for p in pins if p.attrs.get("direction") == "output"],
        }
    return out


# ---------------------------------------------------------------- 8.1 OpenSTA
def chain_netlist(cells: dict[str, dict]) -> tuple[str, list[str]]:
    """(Verilog text, instance input pins) of a chain through every cell with inputs and an output."""
    usable = [(name, c) for name, c in sorted(cells.items()) if c["inputs"] and c["outputs"]]
    ports = ["in0", "out"]
    decl = ["    input in0;", "    output out;"]
    inst = []
    through = []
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
            through.append(f"u{k}/{p}")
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
    text = _Tmpl(CHAIN_TEMPLATE.read_text()).substitute(
        top=CHAIN_TOP, ports=", ".join(ports), declarations="\n".join(decl), instances="\n".join(inst))
    return text, through


def sta_figures(rc: int | None, stdout: str, stderr: str, run_error: str | None,
                through: list[str], netlist_error: str | None) -> dict:
    sections = {m.group(1): (m.group(2), int(m.group(3))) for m in _SECTION.finditer(stdout)}
    paths_ = {}
    for pin in through:
        for delay in ("max", "min"):
            sec = sections.get(f"path {pin} {delay}")
            arrival = None
            if sec is not None:
                m = _ARRIVAL.search(sec[0])
                if m:
                    arrival = float(m.group(1))
            paths_[f"{pin} {delay}"] = arrival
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
    }


def sta_verdict(fig: dict) -> list[str]:
    """Reasons the OpenSTA gate fails (empty: pass) from its figures."""
    r = []
    if fig.get("run_error"):
        return [fig["run_error"]]
    rc = fig.get("returncode")
    if _crashed(rc):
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


def sta_gate(liberty: Path, sta: str = "sta", workdir: Path | None = None) -> GateResult:
    """Gate 8.1 on one Liberty file."""
    liberty = Path(liberty).resolve()
    wd = _workdir("sta", workdir)
    netlist_error = None
    through: list[str] = []
    verilog = ""
    try:
        text, through = chain_netlist(library_cells(liberty))
        if through:
            vpath = wd / "chain.v"
            vpath.write_text(text)
            verilog = str(vpath)
    except KipinError as exc:
        netlist_error = str(exc)
    script = wd / "sta_read.tcl"
    script.write_text(_Tmpl(STA_TCL.read_text()).substitute(
        liberty=str(liberty), verilog=verilog, top=CHAIN_TOP, through_pins=" ".join(through)))
    cmd = [sta, "-no_init", "-no_splash", "-exit", str(script)]
    rc, out, err, run_error = _run(cmd, wd)
    fig = sta_figures(rc, out, err, run_error, through, netlist_error)
    reasons = sta_verdict(fig)
    res = GateResult("opensta", str(liberty), not reasons, reasons, out + err, shlex.join(cmd), fig)
    if res.ok and workdir is None:
        shutil.rmtree(wd, ignore_errors=True)
    return res


# ---------------------------------------------------------------- 8.2 Yosys
_YOSYS_BAD = re.compile(r"^(ERROR\b.*|Error\b.*|.*\bAssert(ion)?\b.*failed.*|ABC: Error.*|.*Segmentation fault.*)$", re.M)
_YOSYS_WARN = re.compile(r"^Warning:.*$", re.M)


def yosys_figures(rc: int | None, stdout: str, stderr: str, run_error: str | None,
                  json_path: Path, lib_cells: set[str] | None, lib_error: str | None) -> dict:
    types = None
    json_error = None
    if json_path.is_file():
        try:
            d = json.loads(json_path.read_text())
            mod = d["modules"][MAP_TOP]
            types = sorted(c["type"] for c in mod["cells"].values())
        except (json.JSONDecodeError, KeyError, TypeError) as exc:
            json_error = f"mapped netlist {json_path} is unreadable: {exc!r}"
    text = stdout + "\n" + stderr
    return {
        "run_error": run_error,
        "returncode": rc,
        "done": "KIPIN done" in stdout,
        "errors": [m.group(0).strip() for m in _YOSYS_BAD.finditer(text)],
        "warnings": [m.group(0).strip() for m in _YOSYS_WARN.finditer(text)],
        "cell_types": types,
        "json_error": json_error,
        "library_cells": None if lib_cells is None else sorted(lib_cells),
        "library_error": lib_error,
    }


def yosys_verdict(fig: dict) -> list[str]:
    """Reasons the Yosys gate fails (empty: pass) from its figures."""
    if fig.get("run_error"):
        return [fig["run_error"]]
    r = []
    rc = fig.get("returncode")
    if _crashed(rc):
        r.append(f"Yosys crashed (exit {rc})")
    elif rc != 0:
        r.append(f"Yosys exited with {rc}")
    if not fig.get("done"):
        r.append("Yosys did not reach the end of the gate script (no 'KIPIN done' marker)")
    r += [f"Yosys error: {e}" for e in fig.get("errors", [])]
    r += [f"Yosys warning: {w}" for w in fig.get("warnings", [])]
    if fig.get("library_error"):
        r.append(f"the library's cells could not be read: {fig['library_error']}")
    lib = set(fig.get("library_cells") or [])
    if not lib:
        r.append("the library has no cells")
    if fig.get("json_error"):
        r.append(fig["json_error"])
    types = fig.get("cell_types")
    if types is None:
        if not fig.get("json_error"):
            r.append("Yosys wrote no mapped netlist")
    elif not types:
        r.append("the mapped netlist has no cells")
    else:
        for t in sorted(set(types)):
            if t.startswith("$"):
                r.append(f"internal cell {t} left in the mapped netlist ({types.count(t)} of them)")
            elif t not in lib:
                r.append(f"mapped netlist uses {t}, which is not a cell of the library")
    return r


def yosys_gate(liberty: Path, yosys: str = "yosys", workdir: Path | None = None,
               design: Path = MAP_DESIGN, top: str = MAP_TOP) -> GateResult:
    """Gate 8.2 on one Liberty file."""
    liberty = Path(liberty).resolve()
    wd = _workdir("yosys", workdir)
    lib_cells = None
    lib_error = None
    try:
        lib_cells = set(library_cells(liberty))
    except KipinError as exc:
        lib_error = str(exc)
    json_path = wd / "mapped.json"
    json_path.unlink(missing_ok=True)
    script = wd / "yosys_map.tcl"
    script.write_text(_Tmpl(YOSYS_TCL.read_text()).substitute(
        design=str(Path(design).resolve()), liberty=str(liberty), top=top, json=str(json_path)))
    cmd = [yosys, "-c", str(script)]
    # abc needs a short TMPDIR of the run's own (config/kipin.toml [tools]); none short enough fails
    try:
        base = short_tmp_base([wd, Path(tempfile.gettempdir())], tmpdir_max_chars(inputs.settings()))
    except KipinError as exc:
        return GateResult("yosys", str(liberty), False, [str(exc)], "", shlex.join(cmd), {})
    short_tmp = tempfile.mkdtemp(prefix=TMP_PREFIX, dir=base)
    env = dict(os.environ, TMPDIR=short_tmp)
    try:
        rc, out, err, run_error = _run(cmd, wd, env)
    finally:
        shutil.rmtree(short_tmp, ignore_errors=True)
    fig = yosys_figures(rc, out, err, run_error, json_path, lib_cells, lib_error)
    reasons = yosys_verdict(fig)
    res = GateResult("yosys", str(liberty), not reasons, reasons, out + err,
                     f"TMPDIR={short_tmp} " + shlex.join(cmd), fig)
    if res.ok and workdir is None:
        shutil.rmtree(wd, ignore_errors=True)
    return res


# ---------------------------------------------------------------- over several libraries
def check_libraries(libraries: list[Path], sta: str = "sta", yosys: str = "yosys") -> list[GateResult]:
    """Both gates on every library; a list with no library is itself a miss (see all_ok)."""
    out = []
    for lib in libraries:
        out.append(sta_gate(lib, sta))
        out.append(yosys_gate(lib, yosys))
    return out


def all_ok(results: list[GateResult]) -> bool:
    """The gates over several libraries pass only when there is a result and every one passed."""
    return bool(results) and all(r.ok for r in results)


def written_libraries() -> list[Path]:
    """The merged library of every kit library and listed corner (a missing one fails its gates)."""
    from ..liberty import writer

    return [writer.merged_path(lib, c.name) for lib in inputs.libraries() for c in inputs.read_corners()]


LIMIT = "no warning or error, no crash, timing paths found (OpenSTA); every cell mapped to the library (Yosys)"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        libs = [Path(a) for a in argv] if argv else written_libraries()
    except KipinError as exc:
        print(f"kipin: {exc}", file=sys.stderr)
        record.write("tools", "8.1, 8.2", False, f"the gate could not run: {exc}", LIMIT, [],
                     "python -m kipin.gates.tools")
        return 1
    res = check_libraries(libs)
    for r in res:
        print(r.summary())
    ok = all_ok(res)
    print("tool-acceptance gates (8.1, 8.2):", "PASS" if ok else "FAIL")
    items = [{"gate": r.gate, "library": r.target, "ok": r.ok, "reasons": r.reasons, "command": r.command}
             for r in res]
    figure = "; ".join(f"{r.gate} {'PASS' if r.ok else 'FAIL'} {Path(r.target).name}" for r in res) or "no library"
    record.write("tools", "8.1, 8.2", ok, figure, LIMIT, items, "python -m kipin.gates.tools")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
