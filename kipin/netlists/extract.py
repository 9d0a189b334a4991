"""Re-extraction of sky130_fd_sc_hd cells from the kit's layout, and LVS against the kit's netlist.

The "extracted" netlist kind of the specification, section 2.4: Magic re-extracts
the cell from the kit's .mag layout with parasitic capacitance, and Netgen checks
the result against the kit's plain SPICE subcircuit.

* ``extract_hd_cell("inv_8", workdir)`` writes ``workdir/sky130_fd_sc_hd__inv_8.spice``:
  one flat ``.subckt`` with the kit's port order, transistors as subcircuit calls
  (``X... sky130_fd_pr__nfet_01v8 ... w=0.65 l=0.15``, micrometre values for the
  kit's combined model library, which sets ``.option scale=1.0u``) and the
  parasitic capacitors (``C... n1 n2 0.83f``).
* ``lvs_hd_cell("inv_8", extracted, workdir)`` runs Netgen and returns an
  :class:`LvsResult`; a tool that is missing, crashes or prints a verdict this
  module does not know raises :class:`~kipin.errors.RunFailed`.

The Magic and Netgen scripts are templates in ``kipin/netlists/tcl/``.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .. import outfile
from ..errors import KipinError, RunFailed
from ..paths import kit_file, pdk_root

LIB = "sky130_fd_sc_hd"
KIT_MAG_DIR = f"sky130A/libs.ref/{LIB}/mag"
KIT_SPICE = f"sky130A/libs.ref/{LIB}/spice/{LIB}.spice"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
NETGEN_SETUP = "sky130A/libs.tech/netgen/sky130A_setup.tcl"
TCL_DIR = Path(__file__).resolve().parent / "tcl"

# Magic's extraction styles in the kit's sky130A.tech ("ngspice()" is nominal RC).
EXTRACT_STYLES = ("ngspice()", "ngspice(orig)", "ngspice(si)", "ngspice(hrhc)",
                  "ngspice(lrhc)", "ngspice(hrlc)", "ngspice(lrlc)")


# Sanity bounds for an extracted netlist (micrometres, after the model library's scale=1u).
_L_RANGE_UM = (0.1, 20.0)
_W_RANGE_UM = (0.1, 200.0)
# Total parasitic capacitance per cell area: these cells show about 0.2 fF/um^2;
# a unit or option slip (e.g. 100x) lands far above this bound.
_MAX_CAP_FF_PER_UM2 = 2.0

_CELL_RE = re.compile(r"^[a-z0-9_]+$")
# An inline comment, as Magic writes "C20 a_27_47# VNB 0.17f $ **FLOATING".
_INLINE_COMMENT = re.compile(r"\s\$.*$")
_UNSAFE_TCL = re.compile(r"[{}\\\[\]$\"\s]")


@dataclass(frozen=True)
class LvsResult:
    ok: bool
    summary: str
    report: Path


# ---------------------------------------------------------------------------
# small helpers

def full_name(cell: str) -> str:
    """"inv_8" -> "sky130_fd_sc_hd__inv_8" (a full name is accepted as well)."""
    if cell.startswith(LIB + "__"):
        cell = cell[len(LIB) + 2:]
    if not _CELL_RE.match(cell):
        raise KipinError(f"not a {LIB} cell name: {cell!r}")
    return f"{LIB}__{cell}"


def _tcl_path(p: Path) -> str:
    s = str(p)
    if _UNSAFE_TCL.search(s):
        raise KipinError("path cannot be passed to a Tcl script (spaces, braces, brackets, "
                         "quotes, backslashes or $ in it)", path=s)
    return s


def _render(template: str, out: Path, **values: str) -> Path:
    src = TCL_DIR / template
    if not src.is_file():
        raise KipinError("missing Tcl template", path=src)
    try:
        text = Template(src.read_text()).substitute(**values)
    except (KeyError, ValueError) as e:
        raise KipinError(f"Tcl template does not fill: {e}", path=src) from e
    out.write_text(text)
    return out


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if exe is None:
        raise RunFailed(f"{name} is not on PATH")
    return exe


def _run(cmd: list[str], cwd: Path, log: Path, env: dict[str, str] | None = None) -> str:
    """Run a tool in batch, save its console to ``log``; return the console text.

    No time limit: Kipin limits runs by count, never by seconds."""
    try:
        proc = subprocess.run(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
    except OSError as e:
        raise RunFailed(f"cannot run {cmd[0]}: {e}") from e
    out = proc.stdout.decode(errors="replace")
    log.write_text(out + f"\n[exit code {proc.returncode}]\n")
    if proc.returncode != 0:
        raise RunFailed(f"{Path(cmd[0]).name} exited with code {proc.returncode}", path=log)
    return out


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = _INLINE_COMMENT.sub("", raw).strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    return lines


# ---------------------------------------------------------------------------
# the kit's plain netlist

def kit_subckt_text(cell: str) -> str:
    """The kit's ``.subckt ... .ends`` block of one hd cell, as shipped."""
    name = full_name(cell)
    path = kit_file(KIT_SPICE)
    out: list[str] = []
    inside = False
    with path.open() as f:
        for raw in f:
            low = raw.lower()
            if not inside:
                parts = low.split()
                if len(parts) >= 2 and parts[0] == ".subckt" and parts[1] == name.lower():
                    inside = True
                    out.append(raw)
            else:
                out.append(raw)
                if low.strip().startswith(".ends"):
                    return "".join(out)
    if inside:
        raise KipinError(f"subcircuit {name} has no .ends", path=path)
    raise KipinError(f"no subcircuit {name} in the kit's netlist", path=path)


def subckt_ports(text: str, name: str, path: Path | None = None) -> list[str]:
    """Port names of subcircuit ``name`` in SPICE text."""
    for line in _logical_lines(text):
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1].lower() == name.lower():
            return [p for p in parts[2:] if "=" not in p]
    raise KipinError(f"no .subckt {name}", path=path)


def kit_ports(cell: str) -> list[str]:
    return subckt_ports(kit_subckt_text(cell), full_name(cell), kit_file(KIT_SPICE))


def write_kit_subckt(cell: str, workdir: Path) -> Path:
    """One-cell copy of the kit's subcircuit, ``workdir/<full name>.kit.spice``.

    A cell built from other cells of the library (macro_sparecell) gets their
    subcircuits too, below it.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    name = full_name(cell)
    blocks: list[str] = []
    todo, seen = [name], set()
    while todo:
        n = todo.pop(0)
        if n in seen:
            continue
        seen.add(n)
        text = kit_subckt_text(n)
        blocks.append(text)
        for line in _logical_lines(text):
            parts = [p for p in line.split() if "=" not in p]
            if parts[0][0].upper() == "X" and parts[-1].startswith(LIB + "__"):
                todo.append(parts[-1])
    out = workdir / f"{name}.kit.spice"
    out.write_text(f"* {name} copied from $PDK_ROOT/{KIT_SPICE}\n" + "".join(blocks))
    return out


# ---------------------------------------------------------------------------
# extraction

def _copy_layout(name: str, workdir: Path) -> list[Path]:
    """Copy the cell's .mag and every .mag it uses into workdir (writable copies)."""
    copied: list[Path] = []
    todo = [name]
    seen: set[str] = set()
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        src = kit_file(f"{KIT_MAG_DIR}/{n}.mag")
        dst = workdir / f"{n}.mag"
        outfile.write_bytes(dst, src.read_bytes())
        copied.append(dst)
        for line in src.read_text().splitlines():
            parts = line.split()
            if len(parts) >= 2 and parts[0] == "use":
                todo.append(Path(parts[1]).name)
    return copied


def _cell_area_um2(mag: Path) -> float:
    """Area from the layout's FIXED_BBOX (Magic internal units, magscale 1 2: 0.005 um)."""
    text = mag.read_text()
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text, re.M)
    scale = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    if not m:
        raise KipinError("layout has no FIXED_BBOX", path=mag)
    x0, y0, x1, y1 = (int(v) for v in m.groups())
    unit_um = 0.01 * (int(scale.group(1)) / int(scale.group(2)) if scale else 1.0)
    return (x1 - x0) * unit_um * (y1 - y0) * unit_um


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}


def spice_number(tok: str) -> float:
    """A SPICE number with an optional scale suffix ("0.829f", "650000u", "1e+06u", "0.15")."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnuma]?)[a-zA-Z]*", tok.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    mult = 1e6 if m.group(2) == "meg" else _SI[m.group(2)]
    return float(m.group(1)) * mult


def _check_and_reorder(raw: Path, name: str, ports: list[str], kit_devices: int, area_um2: float,
                       out: Path) -> Path:
    text = raw.read_text()
    lines = _logical_lines(text)
    heads = [i for i, l in enumerate(lines) if l.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise RunFailed(f"Magic's netlist has {len(heads)} subcircuits, expected one flat {name}", path=raw)
    head = lines[heads[0]].split()
    if head[1] != name:
        raise RunFailed(f"Magic's subcircuit is {head[1]}, expected {name}", path=raw)
    magic_ports = head[2:]
    if sorted(magic_ports) != sorted(ports):
        raise RunFailed(f"Magic's ports {magic_ports} differ from the kit's {ports}", path=raw)
    try:
        ends = next(i for i in range(heads[0] + 1, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise RunFailed("Magic's subcircuit has no .ends", path=raw) from None

    body = lines[heads[0] + 1:ends]
    n_fet = n_dev = 0
    cap_total_f = 0.0
    for line in body:
        parts = line.split()
        kind = parts[0][0].upper()
        if kind == "X":
            params = dict(p.split("=", 1) for p in parts if "=" in p)
            nodes = [p for p in parts[1:] if "=" not in p]
            model = nodes[-1] if nodes else ""
            if not model.startswith("sky130_fd_pr__"):
                raise RunFailed(f"unexpected device in Magic's netlist: {line}", path=raw)
            n_dev += 1
            if "fet" in model:
                try:
                    w, l = spice_number(params["w"]), spice_number(params["l"])
                except (KeyError, ValueError) as e:
                    raise RunFailed(f"transistor without readable w and l: {line}", path=raw) from e
                if not (_W_RANGE_UM[0] <= w <= _W_RANGE_UM[1] and _L_RANGE_UM[0] <= l <= _L_RANGE_UM[1]):
                    raise RunFailed(f"transistor size not in micrometres for scale=1u: {line}", path=raw)
                n_fet += 1
        elif kind == "C":
            if len(parts) < 4:
                raise RunFailed(f"capacitor line without a value: {line}", path=raw)
            try:
                c = spice_number(parts[3])
            except ValueError as e:
                raise RunFailed(f"capacitor value not readable: {line}", path=raw) from e
            if c < 0:
                raise RunFailed(f"negative capacitance: {line}", path=raw)
            cap_total_f += c
        elif kind == "R":
            pass
        else:
            raise RunFailed(f"unexpected line in Magic's netlist: {line}", path=raw)
    if n_dev == 0 and kit_devices > 0:
        raise RunFailed(f"Magic extracted no devices; the kit's {name} has {kit_devices}", path=raw)
    cap_ff_um2 = cap_total_f * 1e15 / area_um2 if area_um2 > 0 else float("inf")
    if cap_ff_um2 > _MAX_CAP_FF_PER_UM2:
        raise RunFailed(f"extracted capacitance {cap_total_f * 1e15:.3g} fF on {area_um2:.3g} um^2 "
                        f"({cap_ff_um2:.3g} fF/um^2) is not physical", path=raw)

    header = (f"* {name}: extracted by Magic from $PDK_ROOT/{KIT_MAG_DIR}/{name}.mag\n"
              f"* (ext2spice cthresh 0, flat); ports in the order of $PDK_ROOT/{KIT_SPICE}\n"
              f"* sizes in um for the combined model library's .option scale=1.0u\n"
              f"* {n_fet} transistors, {n_dev - n_fet} other devices, {cap_total_f * 1e15:.4f} fF parasitic capacitance in all\n")
    out.write_text(header + f".subckt {name} " + " ".join(ports) + "\n"
                   + "\n".join(body) + "\n.ends\n")
    return out


def extract_hd_cell(cell: str, workdir: Path, *, style: str = "ngspice()") -> Path:
    """Re-extract one sky130_fd_sc_hd cell from the kit's layout with Magic.

    ``cell`` is the short name ("inv_8"). Writes and returns
    ``workdir/sky130_fd_sc_hd__<cell>.spice``. ``style`` is one of Magic's
    extraction styles of the kit (EXTRACT_STYLES; "ngspice()" is nominal).
    """
    name = full_name(cell)
    if style not in EXTRACT_STYLES:
        raise KipinError(f"unknown Magic extraction style {style!r}; one of {', '.join(EXTRACT_STYLES)}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    root = pdk_root()
    rc = kit_file(MAGICRC)
    kit_text = kit_subckt_text(cell)
    ports = subckt_ports(kit_text, name, kit_file(KIT_SPICE))
    kit_devices = sum(1 for l in _logical_lines(kit_text) if l[0].upper() == "X")
    copied = _copy_layout(name, workdir)
    area = _cell_area_um2(copied[0])

    raw = workdir / f"{name}.magic.spice"
    raw.unlink(missing_ok=True)
    for mag in copied:
        mag.with_suffix(".ext").unlink(missing_ok=True)
    script = _render("magic_extract.tcl", workdir / f"{name}.extract.tcl",
                     magfile=_tcl_path(copied[0]), spicefile=_tcl_path(raw), style=style)
    env = dict(os.environ, PDK_ROOT=str(root))
    env.pop("MAGTYPE", None)
    log = workdir / f"{name}.magic.log"
    out = _run([_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
               cwd=workdir, log=log, env=env)
    err = re.search(r"^KIPIN_MAGIC_ERROR: (.*)$", out, re.M)
    if err:
        raise RunFailed(f"Magic failed on {name}: {err.group(1)}", path=log)
    if "KIPIN_MAGIC_DONE" not in out:
        raise RunFailed(f"Magic stopped before the end of its script on {name}", path=log)
    if not raw.is_file():
        raise RunFailed(f"Magic wrote no netlist for {name}", path=log)
    out_path = _check_and_reorder(raw, name, ports, kit_devices, area, workdir / f"{name}.spice")
    out_path.write_text(canonical(out_path.read_text()))
    return out_path


def canonical(text: str) -> str:
    """The same netlist in one order: Magic lists parasitic capacitors (and may list devices) in an
    order that changes from run to run, which would change ngspice's cache key every run.
    Capacitors get their two nodes sorted, are sorted by nodes and renumbered C0, C1, ...; device
    lines are sorted by their text. Comments and the subckt frame keep their places."""
    lines = text.splitlines()
    body = [i for i, ln in enumerate(lines) if ln[:1] in ("C", "c", "X", "x", "M", "m", "R", "r")]
    if not body:
        return text
    first, last = body[0], body[-1]
    if any(lines[i][:1] in ("*", ".", "+") for i in range(first, last + 1)):
        return text     # interleaved comments or continuations: keep Magic's order as it is
    devices, caps = [], []
    for ln in lines[first:last + 1]:
        f = ln.split()
        if f and f[0][:1] in ("C", "c") and len(f) >= 4:
            a, b = sorted(f[1:3])
            caps.append((a, b, " ".join(f[3:])))
        else:
            devices.append(ln)
    caps.sort()
    new = sorted(devices) + [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)]
    return "\n".join(lines[:first] + new + lines[last + 1:]) + "\n"


# ---------------------------------------------------------------------------
# LVS

_PASS_FIRST = re.compile(r"^Circuits match (uniquely|with \d+ symmetr(y|ies))\.$")
_FAIL_LINES = (
    "Netlists do not match",
    "Property errors were found",
    "Top level cell failed pin matching",
    "Subcell(s) failed matching",
    "The following cells had property errors",
    "The following subcells failed to match",
    "Circuits match uniquely with port errors",
    "Netlists match uniquely with port errors",
    "Port matching may fail to disambiguate symmetries",
)


def parse_netgen_verdict(report_text: str, where: Path | None = None) -> tuple[bool, str]:
    """(ok, summary) from a Netgen LVS report; text it cannot read raises RunFailed."""
    parts = report_text.split("Final result:")
    if len(parts) != 2:
        raise RunFailed(f"Netgen report has {len(parts) - 1} 'Final result' sections, expected 1", path=where)
    msgs = [l.strip() for l in parts[1].splitlines()]
    msgs = [m for m in msgs if m and m != "."]
    if not msgs:
        raise RunFailed("Netgen report has an empty final result", path=where)
    if any("Not checked" in m for m in msgs):
        raise RunFailed(f"Netgen compared nothing (a cell without devices?): {' | '.join(msgs)}", path=where)
    failing = [m for m in msgs if m.startswith(_FAIL_LINES)]
    if failing:
        return False, "; ".join(msgs)
    if _PASS_FIRST.match(msgs[0]) and len(msgs) == 1:
        return True, msgs[0]
    raise RunFailed(f"Netgen's final result is not one Kipin knows: {' | '.join(msgs)}", path=where)


def lvs_hd_cell(cell: str, extracted: Path, workdir: Path) -> LvsResult:
    """Netgen LVS of an extracted netlist against the kit's plain subcircuit of ``cell``."""
    name = full_name(cell)
    extracted = Path(extracted).resolve()
    if not extracted.is_file():
        raise KipinError("extracted netlist not found", path=extracted)
    text = extracted.read_text(errors="replace")
    try:
        subckt_ports(text, name, extracted)
    except KipinError as e:
        raise KipinError(f"no .subckt {name} in the extracted netlist", path=extracted) from e

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    reference = write_kit_subckt(cell, workdir)
    report = workdir / f"{name}.lvs.out"
    report.unlink(missing_ok=True)
    setup = _render("netgen_setup.tcl", workdir / f"{name}.netgen_setup.tcl",
                    kit_setup=_tcl_path(kit_file(NETGEN_SETUP)))
    script = _render("netgen_lvs.tcl", workdir / f"{name}.lvs.tcl",
                     extracted=_tcl_path(extracted), reference=_tcl_path(reference),
                     subckt=name, setup=_tcl_path(setup), report=_tcl_path(report))
    log = workdir / f"{name}.netgen.log"
    out = _run([_tool("netgen"), "-batch", "source", str(script)], cwd=workdir, log=log,
               env=dict(os.environ, PDK_ROOT=str(pdk_root())))
    err = re.search(r"^KIPIN_NETGEN_ERROR: (.*)$", out, re.M)
    if err:
        raise RunFailed(f"Netgen failed on {name}: {err.group(1)}", path=log)
    if "KIPIN_NETGEN_DONE" not in out or "LVS Done." not in out:
        raise RunFailed(f"Netgen stopped before the end of LVS on {name}", path=log)
    if "errors reading the setup file" in out or "Cannot read the setup file" in out:
        raise RunFailed("Netgen could not read its setup file", path=log)
    if not report.is_file():
        raise RunFailed("Netgen wrote no report", path=log)
    ok, summary = parse_netgen_verdict(report.read_text(errors="replace"), report)
    return LvsResult(ok=ok, summary=f"{name}: {summary}", report=report)
