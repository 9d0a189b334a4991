"""The kit's netlists and cell facts: hd SPICE, hdll CDL (turned into ngspice calls), shipped Liberty.

Nothing in the kit is edited in place (the specification, section 2.1): converted netlists are
written into Kipin's build folder, and the hd SPICE netlist is included where it lies.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import inputs, outfile, paths
from ..errors import KipinError
from ..liberty import parse as lp

PG_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class Netlist:
    library: str
    cell: str            # short name
    kind: str            # plain or extracted
    subckt: str          # full subckt name
    ports: list          # in the subckt's order
    include: Path        # file that defines the subckt (ngspice .include)


@dataclass
class CellInfo:
    library: str
    cell: str
    full: str
    inputs: list                           # input pin names, in the netlist's port order
    outputs: dict = field(default_factory=dict)   # output pin -> function string (Liberty syntax)
    area: float = 0.0                      # um2, from the kit's LEF SIZE
    kind_of_cell: str = "combinational"    # or "sequential", "three_state"
    three_state: dict = field(default_factory=dict)  # output pin -> three_state function (1 = disabled)


def full_name(lib: str, cell: str) -> str:
    return inputs.library(lib)["prefix"] + cell


# ---------------------------------------------------------------- shipped Liberty (facts, not tables)
@lru_cache(maxsize=None)
def shipped(lib: str, corner: str) -> tuple[str, dict]:
    """(header text, {cell full name: cell text}) of the kit's shipped Liberty of lib at corner."""
    rel = inputs.library(lib)["liberty"].format(corner=corner)
    return lp.split_cells(lp.read_text(paths.kit_file(rel)))


def shipped_corners(lib: str) -> list[str]:
    """Corners the kit ships a Liberty file for, read from the kit's file names."""
    rel = inputs.library(lib)["liberty"]
    folder = paths.pdk_root() / Path(rel).parent
    pat = re.escape(Path(rel).name).replace(re.escape("{corner}"), r"(?P<c>[a-z]{2}_n?\d+C_\dv\d{2})")
    return sorted(m["c"] for f in folder.iterdir() if (m := re.fullmatch(pat, f.name)))


@lru_cache(maxsize=None)
def shipped_cell(lib: str, cell: str, corner: str = "tt_025C_1v80") -> lp.Group:
    _, cells = shipped(lib, corner)
    name = full_name(lib, cell)
    if name not in cells:
        raise KipinError(f"{name} is not in the kit's shipped Liberty of {lib} at {corner}")
    return lp.parse(cells[name], f"{lib} {corner} {name}")


# ---------------------------------------------------------------- netlist sources
@lru_cache(maxsize=None)
def _subckt_blocks(path: str) -> dict[str, tuple[list[str], list[str]]]:
    """{subckt name: (ports, body lines with continuations joined)} of a SPICE or CDL file."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    blocks = {}
    cur = None
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            f = ln.split()
            cur = f[1]
            blocks[cur] = ([p for p in f[2:] if "=" not in p], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            blocks[cur][1].append(ln)
    return blocks


def _source(lib: str) -> Path:
    conf = inputs.library(lib)
    return paths.kit_file(conf[conf["plain_source"]])


def has_cell(lib: str, cell: str) -> bool:
    return full_name(lib, cell) in _subckt_blocks(str(_source(lib)))


def ports(lib: str, cell: str) -> list[str]:
    blocks = _subckt_blocks(str(_source(lib)))
    name = full_name(lib, cell)
    if name not in blocks:
        raise KipinError(f"{lib} has no cell {name} in {_source(lib)}")
    return list(blocks[name][0])


@lru_cache(maxsize=None)
def lef_area(lib: str, cell: str) -> float:
    lef = paths.kit_file(inputs.library(lib)["lef"]).read_text()
    name = re.escape(full_name(lib, cell))
    m = re.search(r"^MACRO\s+" + name + r"\s*$(.*?)^END\s+" + name, lef, flags=re.M | re.S)
    if not m:
        raise KipinError(f"{full_name(lib, cell)} has no MACRO in the kit's LEF {inputs.library(lib)['lef']}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise KipinError(f"{full_name(lib, cell)} has no SIZE in the kit's LEF")
    return float(s.group(1)) * float(s.group(2))


def cell_info(lib: str, cell: str) -> CellInfo:
    """Pins in netlist order, output functions from the kit's shipped Liberty, area from the LEF."""
    g = shipped_cell(lib, cell)
    pins = {p.args[0]: p for p in g.find("pin")}
    order = [p for p in ports(lib, cell) if p not in PG_PINS]
    info = CellInfo(lib, cell, full_name(lib, cell), [], area=lef_area(lib, cell))
    for name in order:
        if name not in pins:
            raise KipinError(f"port {name} of {info.full} has no pin group in the shipped Liberty")
        d = pins[name].attrs.get("direction")
        if d == "input":
            info.inputs.append(name)
        elif d == "output":
            fn = pins[name].attrs.get("function")
            if fn is None:
                raise KipinError(f"output {name} of {info.full} has no function string in the shipped Liberty")
            info.outputs[name] = fn
            if "three_state" in pins[name].attrs:
                info.kind_of_cell = "three_state"
                info.three_state[name] = pins[name].attrs["three_state"]
        else:
            raise KipinError(f"pin {name} of {info.full} has direction {d!r}: not built yet")
    if g.find("ff") or g.find("latch"):
        info.kind_of_cell = "sequential"
    return info


# ---------------------------------------------------------------- CDL -> ngspice
_KEEP = ("w", "l", "m", "sa", "sb", "sd", "nf")


@lru_cache(maxsize=None)
def _model_bins() -> dict[str, list[tuple[float, float, float, float]]]:
    """{device subckt: [(lmin, lmax, wmin, wmax) in um]} of the kit's continuous FET models."""
    text = paths.kit_file("sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    uses = dict(re.findall(r"^M(sky130_fd_pr__\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", text, flags=re.M))
    bins: dict[str, list] = {}
    for m in re.finditer(r"^\.model\s+(\w+)\.\d+\s+[np]mos\s*\n((?:\+[^\n]*\n)+)", text, flags=re.M | re.I):
        body = m.group(2)
        vals = {k: float(v) for k, v in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+\d.eE]+)", body)}
        if len(vals) == 4:
            bins.setdefault(m.group(1), []).append(
                (vals["lmin"] * 1e6, vals["lmax"] * 1e6, vals["wmin"] * 1e6, vals["wmax"] * 1e6))
    return {dev: bins.get(model, []) for dev, model in uses.items()}


def device_for(model: str, w: float, l: float) -> str:
    """The kit device subckt for a CDL model name and size (um); narrow nfets need the special device."""
    dev = "sky130_fd_pr__" + model
    bins = _model_bins()
    if dev not in bins:
        raise KipinError(f"no ngspice device for CDL model {model!r}")
    eps = 1e-6
    if any(l0 - eps <= l < l1 + eps and w0 - eps <= w < w1 + eps for l0, l1, w0, w1 in bins[dev]):
        return dev
    special = "sky130_fd_pr__special_" + model
    if model == "nfet_01v8":
        return special
    raise KipinError(f"no model bin of {dev} covers w={w} l={l} um")


def _num(v: str) -> float:
    m = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise ValueError(v)
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}[m.group(2).lower()]
    return float(m.group(1)) * scale


def cdl_to_ngspice(name: str, ports_: list[str], body: list[str], origin: str) -> str:
    """One CDL subckt as ngspice text: M lines become subckt calls with the parameters the device accepts."""
    out = [f".subckt {name} {' '.join(ports_)}"]
    for ln in body:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        f = s.split()
        if f[0][0] in "Mm":
            if len(f) < 6:
                raise KipinError(f"malformed device line in {name}: {s}", origin)
            params = {}
            for p in f[6:]:
                if "=" in p:
                    k, v = p.split("=", 1)
                    params[k.lower()] = v
            try:
                w, l = float(params["w"]), float(params["l"])
            except (KeyError, ValueError):
                raise KipinError(f"device without numeric w and l in {name}: {s}", origin) from None
            dev = device_for(f[5], w, l)
            kept = " ".join(f"{k}={params[k]}" for k in _KEEP if k in params)
            out.append(f"X{f[0][1:]} {' '.join(f[1:5])} {dev} {kept}")
        elif f[0][0] in "Xx":
            out.append(s)
        else:
            raise KipinError(f"unsupported CDL line in {name}: {s}", origin)
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def netlist(lib: str, cell: str, kind: str, workdir: Path | None = None) -> Netlist:
    """The ngspice netlist of one cell of one kind (the specification, section 2.4)."""
    conf = inputs.library(lib)
    if kind not in conf["kinds"]:
        raise KipinError(f"netlist kind {kind!r} of {lib} is not built (built: {', '.join(conf['kinds'])})")
    name = full_name(lib, cell)
    src = _source(lib)
    blocks = _subckt_blocks(str(src))
    if name not in blocks:
        raise KipinError(f"{lib} has no cell {name} in {src}")
    p, body = blocks[name]
    workdir = Path(workdir or paths.build_dir() / "netlists" / lib / kind)
    if kind == "plain" and conf["plain_source"] == "spice":
        return Netlist(lib, cell, kind, name, list(p), src)
    workdir.mkdir(parents=True, exist_ok=True)
    if kind == "plain" and conf["plain_source"] == "cdl":
        out = workdir / f"{name}.spice"
        text = cdl_to_ngspice(name, p, body, str(src))
        _write_if_changed(out, text)
        return Netlist(lib, cell, kind, name, list(p), out)
    if kind == "extracted":
        return Netlist(lib, cell, kind, name, list(p), _extracted(cell, str(workdir)))
    raise KipinError(f"netlist kind {kind!r} of {lib} is not built")


@lru_cache(maxsize=None)
def _extracted(cell: str, workdir: str) -> Path:
    """Magic's extraction of an hd cell, once per cell and folder in a process (the kit's layout
    does not change while Kipin runs; the netlist is canonical, so a new run writes the same text)."""
    from . import extract

    return extract.extract_hd_cell(cell, Path(workdir))


def _write_if_changed(path: Path, text: str) -> None:
    if not path.exists() or path.read_text() != text:
        outfile.write_text(path, text)
