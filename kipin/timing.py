"""NLDM timing of one cell (the specification, section 5.7): its timing arcs from the function
strings (combinational, with `when` per switching state where a pin has several; three-state enable
and disable), the grid, the decks of each load group and the tables, from Kipin's own ngspice runs.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from . import decks, inputs, measure, paths, states
from .copies import EDGES, Copy, _conns, _converge, _deck, _run_spec, _terms, thresholds
from .errors import KipinError
from .inputs import Corner
from .liberty import header as hdr
from .liberty import maxcap
from .netlists import kit

def drive_strength(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    if not m:
        raise KipinError(f"cell name {cell!r} has no drive strength suffix")
    return max(1, int(m.group(1)))


def load_groups(conf: dict) -> list[list[int]]:
    """Indices into [nldm] loads_pF of each load group: consecutive loads, group sizes from load_groups."""
    sizes, n = conf["load_groups"], len(conf["loads_pF"])
    if not all(isinstance(s, int) and s > 0 for s in sizes) or sum(sizes) != n:
        raise KipinError(f"[nldm] load_groups {sizes} must be positive counts adding up to the {n} loads",
                         paths.CONFIG / "kipin.toml")
    starts = [sum(sizes[:i]) for i in range(len(sizes))]
    return [list(range(a, a + s)) for a, s in zip(starts, sizes)]


def group_label(idx: list[int]) -> str:
    return f"loads {idx[0] + 1}-{idx[-1] + 1}"


def run_window(conf: dict, tr: float, unit_loads_pF: list[float]) -> tuple[float, float]:
    """(run time, largest time step of halving 0) in seconds of a deck whose input ramp lasts tr and
    whose copies carry the given loads (per unit of drive, [nldm] loads_pF).

    The run lasts the ramp plus the settling time of the group's largest load. The first step is
    tmax_fraction of the settling time of the group's smallest load (not below tmax_floor_ns): it
    follows the output edge of the group's fastest copy, not the input ramp, since a cell can make a
    fast output edge from a slow input (a buffer)."""
    settle = lambda x: (conf["settle_min_ns"] + conf["settle_ns_per_pF"] * x) * 1e-9
    tmax = conf["tmax_fraction"] * max(conf["tmax_floor_ns"] * 1e-9, settle(min(unit_loads_pF)))
    return tr * 1.05 + settle(max(unit_loads_pF)), tmax


def settled(v: np.ndarray, vdd: float, rising: bool, fraction: float) -> None:
    """The output must end within fraction of the rail it moves to, else the run was too short."""
    end = float(v[-1])
    if abs(end - (vdd if rising else 0.0)) > fraction * vdd:
        raise measure.MeasureError(f"the run ended with the output at {end:.4g} V, not within {fraction:.0%} of "
                                   f"its {'upper' if rising else 'lower'} rail: [nldm] settle_min_ns and "
                                   "settle_ns_per_pF are too short for this cell")


@dataclass
class Arc:
    """One timing arc of an output (section 5.7): its related pin, timing_type and sense, its `when`
    (None where one state gives the arc), and its parts: (pin edge, state, output edge) each giving the
    tables of its output edge. one_d: the tables are indexed by input transition alone (disable)."""
    output: str
    pin: str
    timing_type: str
    sense: str
    when: str | None
    parts: list
    one_d: bool = False


def when_text(state: states.State) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.others)


def timing_arcs(info: kit.CellInfo) -> list[Arc]:
    """The timing arcs of a combinational or three-state cell, from its function strings.

    combinational: every state in which the pin's edge changes a driven output's level. One arc per
    switching state, each with its own `when` and its own sense, where the pin has more than one
    (state_sense: xor2's A is positive_unate with B=0 and negative_unate with B=1); one arc without
    `when` where it has one.
    three_state_enable: the pin's edge that takes a disabled output to driven, the output starting at
    the opposite level (a full swing); cell_rise where it ends at 1, cell_fall where it ends at 0.
    three_state_disable: the pin's edge that takes a driven output to disabled; cell_rise is 0 -> Z,
    cell_fall 1 -> Z (Liberty's convention), each indexed by input transition alone: the output is
    held by an ideal source at the rail opposite its driven level, and the delay runs from the pin's
    input delay threshold to the time the current the cell drives into that source has fallen to
    config [three_state] disable_current_fraction of its value before the edge
    (kipin.measure.disable_delay; no load enters it)."""
    arcs: list[Arc] = []
    ts = info.three_state
    for o, fn in info.outputs.items():
        for pin in info.inputs:
            every = states.combinational_states(info.inputs, {o: fn}, pin, {o: ts[o]} if o in ts else None)
            sw = [s for s in every if s.switching and not s.z_start and s.edges == EDGES
                  and all(v != "Z" for lv in (0, 1)
                          for v in states.output_values({o: fn}, {**s.levels(), pin: lv}, ts).values())]
            for s in sw:
                parts = []
                for edge in EDGES:
                    before = states.evaluate(fn, {**s.levels(), pin: 0 if edge == "rise" else 1})
                    parts.append((edge, s, "fall" if before else "rise"))
                arcs.append(Arc(o, pin, "combinational", states.state_sense(fn, s),
                                when_text(s) if len(sw) > 1 else None, parts))
            if o not in ts:
                continue
            enable, disable = [], []
            for s in every:
                for edge in s.edges:
                    vals_end = {**s.levels(), pin: 1 if edge == "rise" else 0}
                    vals_start = {**s.levels(), pin: 0 if edge == "rise" else 1}
                    off_start, off_end = states.disabled(ts, o, vals_start), states.disabled(ts, o, vals_end)
                    if off_start and not off_end:
                        final = states.evaluate(fn, vals_end)
                        if dict(s.z_start)[o] == 1 - final:
                            enable.append((edge, s, "rise" if final else "fall"))
                    elif off_end and not off_start:
                        level = states.evaluate(fn, vals_start)
                        disable.append((edge, s, "rise" if level == 0 else "fall"))
            for ttype, parts in (("three_state_enable", enable), ("three_state_disable", disable)):
                if not parts:
                    continue
                edges_in = {e for e, _, _ in parts}
                out_edges = [oe for _, _, oe in parts]
                if len(edges_in) != 1 or sorted(out_edges) != ["fall", "rise"]:
                    raise KipinError(f"{info.full} {pin}->{o}: a {ttype} arc with pin edges {sorted(edges_in)} and "
                                     f"output edges {out_edges} is not built (one pin edge, one state per output edge)")
                sense = "positive_unate" if edges_in == {"rise"} else "negative_unate"
                arcs.append(Arc(o, pin, ttype, sense, None, parts, one_d=ttype == "three_state_disable"))
    return arcs


def disable_fraction() -> float:
    """config/kipin.toml [three_state] disable_current_fraction, a fraction strictly between 0 and 1."""
    conf = inputs.settings().get("three_state", {})
    f = conf.get("disable_current_fraction")
    if not isinstance(f, (int, float)) or not 0 < f < 1:
        raise KipinError(f"[three_state] disable_current_fraction is {f!r}, not a fraction between 0 and 1",
                         paths.CONFIG / "kipin.toml")
    return float(f)


def nldm_grid(conf: dict, n_arcs: int) -> dict:
    """[nldm] with the compact grid ([nldm.compact] slews_ns, loads_pF, load_groups) for a cell of more
    than [nldm.compact] above_arcs timing arcs (the fragment limit of section 6.1), else as it is."""
    comp = conf.get("compact")
    if comp is None or n_arcs <= comp["above_arcs"]:
        return conf
    return {**conf, **{k: comp[k] for k in ("slews_ns", "loads_pF", "load_groups")}}


def nldm_tables(lib: str, kind: str, corner: Corner, cell: str, failed: list, halvings: dict | None = None) -> dict:
    info = kit.cell_info(lib, cell)
    if info.kind_of_cell not in ("combinational", "three_state"):
        raise KipinError(f"{info.full}: timing of {info.kind_of_cell} cells is not built yet")
    nl = kit.netlist(lib, cell, kind)
    th = thresholds(lib, corner.name)
    arcs = timing_arcs(info)
    conf = nldm_grid(inputs.settings()["nldm"], len(arcs))
    lim = inputs.limits()["measure"]
    slews = list(conf["slews_ns"])
    loads = [x * drive_strength(cell) for x in conf["loads_pF"]]
    copies: list[Copy] = []
    for n, arc in enumerate(arcs):
        for edge, st, out_edge in arc.parts:
            for ld in ([0.0] if arc.one_d else loads):
                copies.append(Copy(f"{len(copies)}", arc.pin, edge, st, arc.output, ld,
                                   {"arc": n, "out_edge": out_edge, "disable": arc.one_d}))
    texts, saves = [], []
    for c in copies:
        fr = [th[f"slew_lower_{c.edge}"], th[f"input_{c.edge}"], th[f"slew_upper_{c.edge}"]]
        start = states.start_levels(info.outputs, c.state, c.edge, info.three_state)
        name = f"{c.id}_{c.mode.lower()}"
        if c.extra["disable"]:
            # the output held at the rail opposite its driven level: the current the cell drives into it
            hold = {o: (1 - start[o][0]) if o == c.mode else start[o][0] for o in info.outputs}
            terms = _terms(info, c.id, hold, {})
            sig = f"i(v{name})"
        else:
            ld = {o: (c.load if o == c.mode else lim["output_load_pF"]) for o in info.outputs}
            terms = _terms(info, c.id, None, ld, start, corner.voltage)
            sig = f"v(o{name})"
        texts.append(decks.fill("copy.sp", id=c.id, label=f"{c.pin} {c.edge} {c.state.label()} -> {c.mode} "
                                + ("disable" if c.extra["disable"] else f"load {c.load} pF"),
                                pwl=decks.pwl(decks.ramp_points(c.edge, fr)), subckt=nl.subckt,
                                conns=_conns(nl, info, c.id, c.pin, c.state.levels()),
                                terms=terms).rstrip())
        saves.append([f"v(in{c.id})", sig])

    def ramp(slew, edge):
        return measure.full_ramp(slew * 1e-9, th[f"slew_lower_{edge}"], th[f"slew_upper_{edge}"], th["derate"])

    groups = load_groups(conf)
    group_of = {c.id: (len(groups) if c.extra["disable"] else
                       next(g for g, idx in enumerate(groups) if loads.index(c.load) in idx)) for c in copies}
    n_groups = len(groups) + (1 if any(c.extra["disable"] for c in copies) else 0)
    by_group = {g: [i for i, c in enumerate(copies) if group_of[c.id] == g] for g in range(n_groups)}
    unit = lambda g: [conf["loads_pF"][i] for i in groups[g]] if g < len(groups) else [min(conf["loads_pF"])]
    label_of = lambda g: group_label(groups[g]) if g < len(groups) else "disable"

    def make_deck(todo):
        g = todo[0][0][1]
        runs = []
        for (slew, _), h in todo:
            tr = max(ramp(slew, e) for e in EDGES)
            tstop, tmax = run_window(conf, tr, unit(g))
            if g == len(groups):
                # disable: no load sets the pace; the drive current falls within the ramp
                tmax = min(tmax, conf["tmax_fraction"] * tr)
            runs.append(_run_spec(tr, tstop, tmax / 2 ** h))
        return _deck("nldm.sp", f"{nl.subckt} {kind} {corner.name} {label_of(g)}", nl, corner,
                     [texts[i] for i in by_group[g]], [x for i in by_group[g] for x in saves[i]], runs,
                     max(ramp(slews[0], e) for e in EDGES))

    def figures_of(point, plot):
        out = {}
        t = plot["time"]
        for c in (copies[i] for i in by_group[point[1]]):
            vin = plot[f"v(in{c.id})"]
            out_edge = c.extra["out_edge"]
            try:
                if c.extra["disable"]:
                    i_out = plot[f"i(v{c.id}_{c.mode.lower()})"]
                    out[(point, c.id, "delay")] = measure.disable_delay(
                        t, vin, i_out, corner.voltage, th[f"input_{c.edge}"], c.edge == "rise", disable_fraction())
                    out[(point, c.id, "transition")] = measure.current_transition(
                        t, i_out, th[f"slew_lower_{out_edge}"], th[f"slew_upper_{out_edge}"], th["derate"])
                    continue
                vout = plot[f"v(o{c.id}_{c.mode.lower()})"]
                settled(vout, corner.voltage, out_edge == "rise", conf["end_fraction"])
                out[(point, c.id, "delay")] = measure.delay(
                    t, vin, vout, corner.voltage, th[f"input_{c.edge}"], th[f"output_{out_edge}"],
                    c.edge == "rise", out_edge == "rise")
                out[(point, c.id, "transition")] = measure.transition(
                    t, vout, corner.voltage, th[f"slew_lower_{out_edge}"], th[f"slew_upper_{out_edge}"],
                    out_edge == "rise", th["derate"])
            except measure.MeasureError as exc:
                out[(point, c.id, "delay")] = exc
                out[(point, c.id, "transition")] = exc
        return out

    jobs = {label_of(g): [(s, g) for s in slews] for g in range(n_groups)}
    done = _converge(jobs, make_deck, figures_of, f"{nl.subckt} {kind} {corner.name} timing", failed, halvings)
    done = {(k[0][0], k[1], k[2]): v for k, v in done.items()}
    # no max_capacitance here: the writer computes it from the tables and the header it writes
    # (kipin.liberty.maxcap); a pin on which it has no figure is named in `failed` below
    outputs = {o: {"direction": "output", "function": fn, "timing": []} for o, fn in info.outputs.items()}
    for o in info.three_state:
        outputs[o]["three_state"] = info.three_state[o]
    for n, arc in enumerate(arcs):
        entry = {"related_pin": arc.pin, "timing_sense": arc.sense, "timing_type": arc.timing_type,
                 "index_1": slews}
        if not arc.one_d:
            entry["index_2"] = loads
        if arc.when:
            entry["when"] = arc.when
        complete = True
        for edge, st, out_edge in arc.parts:
            cs = [c for c in copies if c.extra["arc"] == n and c.edge == edge and c.state == st]
            d_tab, t_tab = [], []
            for slew in slews:
                d_row, t_row = [], []
                for c in cs:
                    d = done.get((slew, c.id, "delay"))
                    t = done.get((slew, c.id, "transition"))
                    if d is None or t is None:
                        complete = False
                        continue
                    d_row.append(d[0] * 1e9)
                    t_row.append(t[0] * 1e9)
                d_tab.append(d_row)
                t_tab.append(t_row)
            if arc.one_d:
                entry[f"cell_{out_edge}"] = [r[0] if r else None for r in d_tab]
                entry[f"{out_edge}_transition"] = [r[0] if r else None for r in t_tab]
            else:
                entry[f"cell_{out_edge}"] = d_tab
                entry[f"{out_edge}_transition"] = t_tab
        if complete:
            outputs[arc.output]["timing"].append(entry)
        else:
            failed.append({"what": f"{nl.subckt} {arc.pin}->{arc.output} {arc.timing_type}"
                                   + (f" when {arc.when}" if arc.when else "") + " timing",
                           "reason": "a run it rests on failed or did not converge"})
    failed.extend(max_capacitance_failed(outputs, hdr.max_transition(lib, corner), nl.subckt))
    return outputs


def max_capacitance_failed(outputs: dict, limit: float, subckt: str) -> list[dict]:
    """Failed-list entries (section 5.6) of the outputs whose max_capacitance has no figure: even the
    least load of one of their transition tables gives a transition over limit, the header's
    default_max_transition (kipin.liberty.maxcap; the writer computes the figure itself). An output
    without a load-indexed arc is left to the checks of its arcs."""
    out = []
    for o, d in outputs.items():
        if not any(a.get("index_2") is not None for a in d["timing"]):
            continue
        try:
            maxcap.max_capacitance(d["timing"], limit)
        except maxcap.LimitBelowTable as exc:
            out.append({"what": f"{subckt} {o} max_capacitance",
                        "reason": f"{exc.bare}, the header's default_max_transition: no load of the "
                                  "tables keeps the output's transition within the library's limit"})
    return out
