"""Reference netlists of sky130_fd_sc_hdll cells for the gate of the specification, section 7.3.

The gate's ngspice reference must not share Kipin's CDL conversion (kipin.netlists.kit.cdl_to_ngspice):
a bug in that conversion would then be in both sides of the comparison and pass unseen. This module
has its own small reader of the kit's CDL and its own choice of device model:

* each CDL `.SUBCKT` gives the port order; each `M` line (continuations joined) becomes an `X` call of
  the kit's device subcircuit `sky130_fd_pr__<model>` with the parameters w, l, m, sa, sb, sd as the
  CDL states them (micrometres: the kit's combined model library sets `.option scale=1.0u`);
* a device narrower than every bin of its regular model (the 0.36 um nfets of hdll) is the kit's
  `sky130_fd_pr__special_<model>` device, whose own bins must cover its width and length. The bins are
  read here from the model files that the model library's section of the corner's process includes.

Nothing else of Kipin's netlist code is used. `subckt_text(lib, cell, process)` returns
(ports, text of one `.subckt`); `reference(lib, cells, process)` returns the ports of each cell and
the text of every subckt, for inclusion in the reference deck.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .. import inputs, paths
from ..errors import KipinError

# parameters carried from a CDL device line to the kit's device subcircuit
PARAMS = ("w", "l", "m", "sa", "sb", "sd")
# lines of a CDL subckt body that carry no device
_CDL_COMMENT = re.compile(r"^\s*(\*|$)")
_UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6}    # to micrometres, as CDL sizes are written


def cdl_file(lib: str) -> Path:
    conf = inputs.library(lib)
    if "cdl" not in conf:
        raise KipinError(f"{lib} names no CDL netlist in [libraries.{lib}]", paths.CONFIG / "kipin.toml")
    return paths.kit_file(conf["cdl"])


# ---------------------------------------------------------------- the CDL reader
@lru_cache(maxsize=None)
def read_cdl(path: str) -> dict[str, tuple[tuple[str, ...], tuple[tuple[int, str], ...]]]:
    """{subckt name: (ports, ((line number, logical line), ...))} of a CDL file.

    '+' lines continue the line before; .SUBCKT/.ENDS in any case; a second definition of a name,
    a body outside a subckt or a subckt without .ENDS is an error."""
    p = Path(path)
    if not p.is_file():
        raise KipinError("CDL netlist not found", p)
    logical: list[tuple[int, str]] = []
    for no, raw in enumerate(p.read_text(errors="replace").splitlines(), start=1):
        if raw.startswith("+"):
            if not logical:
                raise KipinError("continuation line before any line", p, no)
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + raw[1:].strip())
        else:
            logical.append((no, raw.rstrip()))
    out: dict = {}
    cur: str | None = None
    ports: tuple = ()
    body: list = []
    for no, ln in logical:
        head = ln.split()[0].upper() if ln.split() else ""
        if head == ".SUBCKT":
            if cur is not None:
                raise KipinError(f".SUBCKT inside {cur}", p, no)
            f = ln.split()
            if len(f) < 2:
                raise KipinError(".SUBCKT without a name", p, no)
            cur, ports, body = f[1], tuple(x for x in f[2:] if "=" not in x), []
        elif head == ".ENDS":
            if cur is None:
                raise KipinError(".ENDS outside a subckt", p, no)
            if cur in out:
                raise KipinError(f"subckt {cur} defined twice", p, no)
            out[cur] = (ports, tuple(body))
            cur = None
        elif cur is not None:
            body.append((no, ln))
    if cur is not None:
        raise KipinError(f"subckt {cur} has no .ENDS", p)
    return out


def _size_um(text: str, what: str, origin: str, no: int) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not m or m.group(2).lower() not in _UNITS:
        raise KipinError(f"{what}={text!r} is not a size", origin, no)
    v = float(m.group(1)) * _UNITS[m.group(2).lower()]
    if not v > 0:
        raise KipinError(f"{what}={text!r} is not positive", origin, no)
    return v


# ---------------------------------------------------------------- the kit's device models
def _section_files(model_lib: Path, section: str) -> list[Path]:
    """Every file the model library's `.lib <section>` includes, followed through nested includes."""
    text = model_lib.read_text(errors="replace")
    m = re.search(r"^\.lib\s+" + re.escape(section) + r"\s*$(.*?)^\.endl\b", text, flags=re.M | re.S | re.I)
    if not m:
        raise KipinError(f"the model library has no section {section}", model_lib)
    todo = [(model_lib.parent, m.group(1))]
    seen: list[Path] = []
    while todo:
        base, body = todo.pop(0)
        for inc in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', body, flags=re.M | re.I):
            f = (base / inc).resolve()
            if f in seen:
                continue
            if not f.is_file():
                raise KipinError(f"model file {inc} included from {base} is missing", f)
            seen.append(f)
            todo.append((f.parent, f.read_text(errors="replace")))
    return seen


@lru_cache(maxsize=None)
def device_bins(process: str) -> dict[str, list[tuple[float, float, float, float]]]:
    """{device subckt name: [(lmin, lmax, wmin, wmax) in um]} for the kit's sky130_fd_pr FET
    subcircuits, read from the model files of the model library's section `process`.

    A device subckt's bins are those of the .model names its M lines use (`name.N`)."""
    files = _section_files(paths.model_lib(), process)
    uses: dict[str, set[str]] = {}
    bins: dict[str, list] = {}
    for f in files:
        text = f.read_text(errors="replace")
        if "sky130_fd_pr__" not in text and ".model" not in text:
            continue
        for blk in re.finditer(r"^\.subckt\s+(sky130_fd_pr__\w+)\b(.*?)^\.ends\b", text, flags=re.M | re.S | re.I):
            for mline in re.findall(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", blk.group(2), flags=re.M | re.I):
                uses.setdefault(blk.group(1), set()).add(mline.lower())
        for mm in re.finditer(r"^\.model\s+(\w+)\.\d+\s+[np]mos\b(.*?)(?=^\.model\s|^\.ends\b|\Z)", text,
                              flags=re.M | re.S | re.I):
            vals = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+\d.eE]+)", mm.group(2), flags=re.I))
            vals = {k.lower(): float(v) * 1e6 for k, v in vals.items()}
            if len(vals) == 4:
                bins.setdefault(mm.group(1).lower(), []).append(
                    (vals["lmin"], vals["lmax"], vals["wmin"], vals["wmax"]))
    return {dev: [b for m in sorted(models) for b in bins.get(m, [])] for dev, models in uses.items()}


def device(model: str, w: float, l: float, process: str) -> str:
    """The kit device subckt for a CDL model name at width w and length l (um).

    The regular device `sky130_fd_pr__<model>` unless w is below the smallest width of all its bins;
    then `sky130_fd_pr__special_<model>`, whose bins must cover (w, l)."""
    bins = device_bins(process)
    regular = "sky130_fd_pr__" + model
    if not bins.get(regular):
        raise KipinError(f"the kit's models of process {process} have no binned device {regular}")
    eps = 1e-6
    narrowest = min(b[2] for b in bins[regular])
    if w >= narrowest - eps:
        return regular
    special = "sky130_fd_pr__special_" + model
    if not any(l0 - eps <= l <= l1 + eps and w0 - eps <= w <= w1 + eps for l0, l1, w0, w1 in bins.get(special, [])):
        raise KipinError(f"{regular} is narrower ({w} um) than its bins (from {narrowest} um) and no bin of "
                         f"{special} covers w={w} l={l} um")
    return special


# ---------------------------------------------------------------- reference subcircuits
def subckt_text(lib: str, cell: str, process: str) -> tuple[list[str], str]:
    """(ports, ngspice text) of the reference subckt of one cell, read from the kit's CDL."""
    path = cdl_file(lib)
    name = inputs.library(lib)["prefix"] + cell
    blocks = read_cdl(str(path))
    if name not in blocks:
        raise KipinError(f"the kit's CDL has no subckt {name}", path)
    ports, body = blocks[name]
    root = paths.pdk_root()
    where = f"$PDK_ROOT/{path.relative_to(root)}" if path.is_relative_to(root) else str(path)
    out = [f"* {name}: read from {where} by kipin/gates/refnet.py",
           f".subckt {name} {' '.join(ports)}"]
    devices = 0
    for no, ln in body:
        if _CDL_COMMENT.match(ln):
            continue
        f = ln.split()
        if f[0][0] not in "Mm":
            raise KipinError(f"line of {name} is not a transistor: {ln.strip()}", path, no)
        if len(f) < 6:
            raise KipinError(f"transistor line of {name} has fewer than 4 nodes and a model", path, no)
        params = {}
        for tok in f[6:]:
            if "=" not in tok:
                raise KipinError(f"transistor line of {name}: {tok!r} is not name=value", path, no)
            k, v = tok.split("=", 1)
            params[k.lower()] = v
        for k in ("w", "l"):
            if k not in params:
                raise KipinError(f"transistor {f[0]} of {name} has no {k}", path, no)
        w = _size_um(params["w"], "w", str(path), no)
        l = _size_um(params["l"], "l", str(path), no)
        dev = device(f[5], w, l, process)
        kept = " ".join(f"{k}={params[k]}" for k in PARAMS if k in params)
        out.append(f"X{f[0]} {' '.join(f[1:5])} {dev} {kept}")
        devices += 1
    if not devices:
        raise KipinError(f"subckt {name} has no transistors", path)
    out.append(f".ends {name}")
    return list(ports), "\n".join(out) + "\n"


def reference(lib: str, cells: list[str], process: str) -> tuple[dict[str, list[str]], str]:
    """({cell: ports}, text of every cell's reference subckt) for the reference deck."""
    ports, texts = {}, []
    for c in cells:
        ports[c], text = subckt_text(lib, c, process)
        texts.append(text)
    return ports, "".join(texts)
