"""Gate 8.2 (the specification, section 8.2): Yosys maps a small combinational design
(kipin/gates/designs/kipin_mapcheck.v) with each Liberty file Kipin writes (read_liberty -lib,
dfflibmap, abc -liberty, the Liberty cache disabled), and the mapped netlist holds only that
library's cells (kipin/gates/tools.py runs it). Yosys's abc gets a short TMPDIR of the run's own
(config/kipin.toml [tools] yosys_tmpdir_max_chars)."""
from __future__ import annotations

import json
import os
import re
import shlex
import shutil
import tempfile
from pathlib import Path

from .. import inputs, paths
from ..errors import KipinError
from .tools_common import HERE, GateResult, Tmpl, crashed, library_cells, run_tool, workdir_of

YOSYS_TCL = HERE / "tcl" / "yosys_map.tcl"
MAP_DESIGN = HERE / "designs" / "kipin_mapcheck.v"
MAP_TOP = "kipin_mapcheck"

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
    if crashed(rc):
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
    wd = workdir_of("yosys", workdir)
    lib_cells = None
    lib_error = None
    try:
        lib_cells = set(library_cells(liberty))
    except KipinError as exc:
        lib_error = str(exc)
    json_path = wd / "mapped.json"
    json_path.unlink(missing_ok=True)
    script = wd / "yosys_map.tcl"
    script.write_text(Tmpl(YOSYS_TCL.read_text()).substitute(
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
        rc, out, err, run_error = run_tool(cmd, wd, env)
    finally:
        shutil.rmtree(short_tmp, ignore_errors=True)
    fig = yosys_figures(rc, out, err, run_error, json_path, lib_cells, lib_error)
    reasons = yosys_verdict(fig)
    res = GateResult("yosys", str(liberty), not reasons, reasons, out + err,
                     f"TMPDIR={short_tmp} " + shlex.join(cmd), fig)
    if res.ok and workdir is None:
        shutil.rmtree(wd, ignore_errors=True)
    return res
