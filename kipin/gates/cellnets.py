"""The netlists the gates' reference decks instantiate: a netlist kind's netlist of each cell (the
written kind unless named), or for sky130_fd_sc_hdll plain the kit's CDL read by the gates' own
reader (kipin/gates/refnet.py)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import inputs
from ..errors import KipinError
from ..netlists import kit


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
    three_state: dict = None   # output pin -> three_state function (1 = disabled), {} for none


def cell_net(lib: str, cell: str, kind: str | None = None, workdir: Path | None = None) -> CellNet:
    """A netlist kind's netlist of a cell (default: config/kipin.toml written_kind) and its pins;
    workdir: where Kipin writes the netlists it makes (kipin.netlists.kit.netlist's default when None)."""
    kind = kind or inputs.library(lib)["written_kind"]
    net = kit.netlist(lib, cell, kind, workdir)
    info = combinational_info(lib, cell)
    ports = subckt_ports(net.include, net.subckt)
    for p in info.inputs + list(info.outputs) + list(kit.PG_PINS):
        if p not in ports:
            raise KipinError(f"port {p} of {info.full} is not in its {kind} netlist", net.include)
    return CellNet(lib, cell, info.full, Path(net.include), ports, list(info.inputs), dict(info.outputs),
                   dict(info.three_state))


def combinational_info(lib: str, cell: str) -> kit.CellInfo:
    """The cell's pins and functions (and three_state functions) from the kit's shipped Liberty; a gate
    here drives combinational and three-state cells only."""
    info = kit.cell_info(lib, cell)
    if info.kind_of_cell not in ("combinational", "three_state"):
        raise KipinError(f"{info.full} is {info.kind_of_cell}: this gate drives combinational and three-state "
                         "cells only (not built yet for others)")
    return info


def reads_kit_cdl(lib: str, kind: str) -> bool:
    """True where Kipin's netlist of this kind is its own conversion of the kit's CDL (hdll plain)."""
    conf = inputs.library(lib)
    return kind == "plain" and conf.get("plain_source") == "cdl"


def reference_nets(lib: str, cells: list[str], process: str, kind: str | None = None,
                   workdir: Path | None = None) -> tuple[dict[str, CellNet], str]:
    """The netlists a reference deck instantiates ({cell: CellNet}) and the deck text that defines them.

    kind: the netlist kind (default: the written kind). Where Kipin's netlist of that kind is its own
    conversion of the kit's CDL (sky130_fd_sc_hdll plain), the deck gets the subcircuits of
    kipin/gates/refnet.py, the gates' own reader of the kit's CDL, written into its text: the reference
    neither shares nor calls Kipin's conversion (kipin.netlists.kit.cdl_to_ngspice). Otherwise the
    kind's netlist files are included as they are (the kit's SPICE file, or Kipin's extracted
    netlist, made in workdir when given)."""
    from . import refnet

    kind = kind or inputs.library(lib)["written_kind"]
    if reads_kit_cdl(lib, kind):
        ports, text = refnet.reference(lib, cells, process)
        out = {}
        for c in cells:
            info = combinational_info(lib, c)
            for p in info.inputs + list(info.outputs) + list(kit.PG_PINS):
                if p not in ports[c]:
                    raise KipinError(f"port {p} of {info.full} is not in the kit's CDL subckt", refnet.cdl_file(lib))
            out[c] = CellNet(lib, c, info.full, refnet.cdl_file(lib), list(ports[c]), list(info.inputs),
                             dict(info.outputs), dict(info.three_state))
        return out, text
    nets = {c: cell_net(lib, c, kind, workdir) for c in cells}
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
