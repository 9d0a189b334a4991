"""The netlists the gates' reference decks instantiate: the written kind's netlist of each cell, or
for sky130_fd_sc_hdll the kit's CDL read by the gates' own reader (kipin/gates/refnet.py)."""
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
