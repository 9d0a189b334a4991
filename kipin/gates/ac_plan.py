"""The AC gate's deck plan (the specification, section 7.2): settings, keys, the header's windows and
the one deck of a library and netlist kind, with one item per cell, pin, state, part and output
termination.

Terminations (the same definitions as Kipin's characterisation, kipin.states.start_levels):

* static part: every output held by an ideal source at its level when the pin's edge starts; a
  three-state output disabled then (z_start) is held at its z_start level;
* total: every output free, loaded by output_load_pF (the specification's limit, section 5.1),
  following its DC transfer. A three-state output that is disabled at either end of the edge
  (the pin at its start or end level) also has a resistor of [ac_gate] z_hold_ohm to the level a
  floating output keeps: its z_start level where it is disabled when the edge starts, else
  (the disabling edge) the level it is driven to when the edge starts. A floating node's DC level is
  otherwise set by the cell's leakage; the resistor sets it to that level while the cell is
  disabled and gives way where the cell drives the node (the enabling edge: the output then moves
  from the z level to its driven level as the pin's bias crosses the cell's turn-on). The resistor's
  value is far above the load's impedance at the AC frequencies ([ac_gate] in config/kipin.toml
  says how far), so that the node stays free for the small signal.

Where the cell overcomes the resistor differs from a transient: with z_hold_ohm at 3.2e9 ohm, the
output of einvp_1 with A=1 has fallen from 1.785 V to 0.53 V (hd) or 0.97 V (hdll) when TE reaches
the window's lower end (0.36 V), the cell driving nA against the resistor; in an ngspice transient of
hd plain einvp_1 with TE ramped over 33.3 ns (Liberty slew 20 ns) and 5 fF on the output, the output
stayed at 1.80 V up to TE = 0.58 V and fell between 0.70 and 0.82 V. Its total on that enabling edge
missed the bound in python -m kipin.gates.ac when three-state cells came in.

Items with the same pin, state, part and terminations on both edges are one item of both edges.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import inputs, paths
from ..errors import KipinError
from ..liberty import header as lh
from ..netlists import kit
from ..states import combinational_states, output_values, start_levels
from . import cellnets, common

DECKS = Path(__file__).resolve().parent / "decks"
PARTS = ("static", "total")
EDGES = ("rise", "fall")
_PG_LEVEL = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
_TIE = {0: "tie_lo", 1: "tie_hi"}

# config/kipin.toml [ac_gate]: every key required, each with its type
SETTINGS = {"points": int, "frequency_Hz": float, "vac": float, "reltol": float, "abstol": float,
            "vntol": float, "z_hold_ohm": float, "z_level_fraction": float}


def settings() -> dict:
    """config/kipin.toml [ac_gate], every key of SETTINGS present and of its type, none other."""
    where = paths.CONFIG / "kipin.toml"
    conf = inputs.settings().get("ac_gate")
    if not isinstance(conf, dict):
        raise KipinError("no [ac_gate] table (the AC gate of the specification, section 7.2)", where)
    return check_settings(conf, where)


def check_settings(conf: dict, where: Path) -> dict:
    unknown = set(conf) - set(SETTINGS)
    if unknown:
        raise KipinError(f"unknown [ac_gate] settings: {', '.join(sorted(unknown))}", where)
    missing = [k for k in SETTINGS if k not in conf]
    if missing:
        raise KipinError(f"[ac_gate] lacks {', '.join(missing)}", where)
    out = {}
    for k, typ in SETTINGS.items():
        v = conf[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or (typ is int and not isinstance(v, int)):
            raise KipinError(f"[ac_gate] {k} is {v!r}, not {'an integer' if typ is int else 'a number'}", where)
        if v <= 0:
            raise KipinError(f"[ac_gate] {k} is {v!r}, not positive", where)
        out[k] = typ(v)
    if out["points"] < 5 or out["points"] % 2 == 0:
        raise KipinError(f"[ac_gate] points must be odd and at least 5, not {out['points']}", where)
    if out["z_level_fraction"] >= 0.5:
        raise KipinError(f"[ac_gate] z_level_fraction is {out['z_level_fraction']}: it must tell 0 from 1 "
                         "(less than 0.5)", where)
    return out


@dataclass(frozen=True, order=True)
class Key:
    library: str
    corner: str
    kind: str
    cell: str
    pin: str
    state: str      # kipin.states.State.label(): "B=1", "TE=0,Z=1", or "-" without other inputs
    edge: str       # rise or fall

    def label(self) -> str:
        return f"{self.library} {self.corner} {self.kind} {self.cell} {self.pin} {self.state} {self.edge}"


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


def windows_of(thr: dict, vdd: float) -> tuple[dict, dict]:
    """({window name: (v_lower, v_upper)}, {edge: window name}); edges with the same thresholds share one."""
    windows: dict = {}
    edge_window = {}
    for edge in EDGES:
        w = (thr[edge][0] * vdd, thr[edge][1] * vdd)
        name = next((n for n, v in windows.items() if v == w), None)
        if name is None:
            name = f"w{len(windows)}"
            windows[name] = w
        edge_window[edge] = name
    return windows, edge_window


# ---------------------------------------------------------------- terminations (pure)
@dataclass(frozen=True)
class Terms:
    """The output terminations of one item: held {output: level} (static part), or, free (total),
    pull {output: level} of the outputs with a z_hold_ohm resistor; z_checks ((output, pin level,
    level), ...): the DC level each such output must have with the pin at that rail."""
    part: str
    held: tuple = ()       # ((output, level), ...)
    pull: tuple = ()       # ((output, level), ...)
    z_checks: tuple = ()   # ((output, pin level 0 or 1, level), ...)


def edge_terms(outputs: dict, three_state: dict, state, edge: str) -> tuple[Terms, Terms]:
    """(static, total) terminations of one state and edge of its pin (see the module's docstring)."""
    start = start_levels(outputs, state, edge, three_state)
    pin_start = 0 if edge == "rise" else 1
    end = output_values(outputs, {**state.levels(), state.pin: 1 - pin_start}, three_state)
    static = Terms("static", held=tuple((o, lv) for o, (lv, _) in start.items()))
    pull, checks = {}, []
    for o, (lv, driven) in start.items():
        if not driven:
            pull[o] = lv
            checks.append((o, pin_start, lv))
        if end[o] == "Z":
            pull[o] = lv                     # the z level, or the level it was driven to
            checks.append((o, 1 - pin_start, lv))
    return static, Terms("total", pull=tuple(sorted(pull.items())), z_checks=tuple(sorted(checks)))


@dataclass
class DeckItem:
    index: int
    cell: str
    pin: str
    state: str
    part: str                 # static or total
    edges: tuple              # the pin edges whose figure of this part this item gives
    outputs: dict             # output pin -> node
    held: dict = field(default_factory=dict)   # output pin -> level (static)
    pull: dict = field(default_factory=dict)   # output pin -> level of its z_hold_ohm resistor (total)
    z_checks: tuple = ()      # ((output, pin level, level), ...) checked on the DC operating points
    levels: dict = field(default_factory=dict)  # the other inputs' levels (the state's)


def pin_items(cell: str, pins: list, outputs: dict, three_state: dict, first_index: int = 1,
              inputs_: list | None = None) -> list[DeckItem]:
    """Every item of the pins of one cell (inputs_: all its inputs, default pins): their states
    (kipin.states.combinational_states with the cell's three_state functions), each state's edges, the
    static and total parts; items of the same pin, state, part and terminations on both edges merged.
    Indices count from first_index."""
    inputs_ = list(inputs_ if inputs_ is not None else pins)
    items: list[DeckItem] = []
    seen: dict = {}
    for pin in pins:
        for st in combinational_states(inputs_, outputs, pin, three_state):
            for edge in st.edges:
                for t in edge_terms(outputs, three_state, st, edge):
                    k = (pin, st.label(), t.part, t.held, t.pull)
                    if k in seen:
                        it = seen[k]
                        it.edges += (edge,)
                        it.z_checks = tuple(sorted(set(it.z_checks) | set(t.z_checks)))
                        continue
                    idx = first_index + len(items)
                    it = DeckItem(idx, cell, pin, st.label(), t.part, (edge,),
                                  {o: f"o{idx}_{o.lower()}" for o in outputs}, dict(t.held), dict(t.pull),
                                  t.z_checks, st.levels())
                    seen[k] = it
                    items.append(it)
    return items


def output_lines(it: DeckItem, vdd: float, load_pF: float, z_hold_ohm: float) -> list[str]:
    """The deck lines that terminate one item's outputs."""
    if it.part == "static":
        return [f"Vh{it.index}_{o.lower()} {n} 0 dc {vdd * it.held[o]!r}" for o, n in it.outputs.items()]
    out = [f"Cl{it.index}_{o.lower()} {n} 0 {load_pF!r}p" for o, n in it.outputs.items()]
    out += [f"Rz{it.index}_{o.lower()} {it.outputs[o]} {_TIE[lv]} {z_hold_ohm!r}" for o, lv in sorted(it.pull.items())]
    return out


def item_nodes(it: DeckItem, ports: list, full: str) -> list[str]:
    """The node of each port of the cell's subckt, in port order, for one item."""
    nodes = []
    for port in ports:
        if port == it.pin:
            nodes.append(f"p{it.index}")
        elif port in it.outputs:
            nodes.append(it.outputs[port])
        elif port in it.levels:
            nodes.append(_TIE[it.levels[port]])
        elif port in _PG_LEVEL:
            nodes.append("pg_" + port.lower())
        else:
            raise KipinError(f"port {port} of {full} is neither an input, an output nor a supply the AC gate knows")
    return nodes


# ---------------------------------------------------------------- deck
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
    vdd: float = 0.0


def render(name: str, **values) -> str:
    path = DECKS / name
    if not path.is_file():
        raise KipinError("deck template missing", path)
    try:
        return Template(path.read_text()).substitute({k: str(v) for k, v in values.items()})
    except (KeyError, ValueError) as exc:
        raise KipinError(f"deck template placeholder not filled: {exc}", path) from None


def ac_names(items: list) -> list[str]:
    return [f"imag(vp{it.index}#branch)" for it in items]


def op_names(items: list) -> list[str]:
    return ["v(ctl)"] + [f"v({node})" for it in items if it.part == "total" for node in it.outputs.values()]


def plan(library: str, corner_name: str, kind: str, cells: list, workdir: Path, conf: dict | None = None,
         pins: list | None = None, netdir: Path | None = None) -> Plan:
    """The deck of one library and netlist kind: every cell, input pin (those named in pins, when
    given), state, edge and part as items. netdir: where Kipin's netlists of the kind are made
    (default workdir/netlists)."""
    conf = conf or settings()
    corner = corner_by_name(corner_name)
    vdd = corner.voltage
    load_pF = inputs.limits()["measure"]["output_load_pF"]
    windows, edge_window = windows_of(thresholds(library, corner_name), vdd)
    # hdll plain: the kit's CDL read by the gates' own reader, not Kipin's conversion (cellnets)
    nets, netlist_text = cellnets.reference_nets(library, cells, corner.process, kind, netdir or workdir / "netlists")
    if pins is not None:
        unknown = [p for p in pins if not any(p in nets[c].inputs for c in cells)]
        if unknown:
            raise KipinError(f"the AC plan of {', '.join(cells)} names pins {', '.join(unknown)}, "
                             "which are not inputs of these cells")
    includes: list = []
    items: list = []
    item_text = []
    for cell in cells:
        nl = nets[cell]
        if str(nl.include) not in includes:
            includes.append(str(nl.include))
        chosen = [p for p in nl.inputs if pins is None or p in pins]
        for it in pin_items(cell, chosen, nl.outputs, nl.three_state or {}, len(items) + 1, nl.inputs):
            what = f"{cell} pin {it.pin} state {it.state} {it.part} {'/'.join(it.edges)}"
            nodes = item_nodes(it, nl.ports, nl.full)
            item_text.append(render("ac_item.sp", index=it.index, what=what, vac=conf["vac"], nodes=" ".join(nodes),
                                    subckt=nl.full, outputs="\n".join(output_lines(it, vdd, load_pF, conf["z_hold_ohm"]))))
            items.append(it)
    supplies = [f"Vpg_{p.lower()} pg_{p.lower()} 0 dc {vdd * lvl}" for p, lvl in _PG_LEVEL.items()]
    supplies += [f"Vtie_hi tie_hi 0 dc {vdd}", "Vtie_lo tie_lo 0 dc 0"]
    n, f = conf["points"], conf["frequency_Hz"]
    acvec, opvec = " ".join(ac_names(items)), " ".join(op_names(items))
    sweeps = [render("ac_rails.sp", vdd=repr(vdd), opfile="rails_op.txt", opvectors=opvec)]
    for name, (lo, hi) in windows.items():
        sweeps.append(render("ac_sweep.sp", window=name, npoints=n, vstart=repr(lo), vstep=repr((hi - lo) / (n - 1)),
                             opfile=f"{name}_op.txt", opvectors=opvec, acfile=f"{name}_ac.txt", acvectors=acvec,
                             fstart=repr(f / 10), fstop=repr(f * 10)))
    deck = render("ac_deck.sp", title=f"{library} {kind} {corner_name}: {', '.join(cells)}",
                  models=common.model_lines(corner.process),
                  includes=netlist_text, temperature=corner.temperature,
                  reltol=conf["reltol"], abstol=conf["abstol"], vntol=conf["vntol"],
                  supplies="\n".join(supplies), vbias0=repr(windows["w0"][0]), items="\n".join(item_text),
                  sweeps="\n".join(sweeps))
    return Plan(library, corner_name, kind, items, windows, edge_window, deck, includes, vdd)
