"""Measurement and fitting: pin capacitance (sections 5.1-5.5) and NLDM tables (5.7) of one cell.

Builds decks from the templates, runs them through kipin.ngspice (cached), reads the raw files and
writes the results JSON of kipin/results.py. A figure whose run failed or did not converge is
absent and named in the results' "failed" list (section 5.6).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

from . import decks, inputs, measure, ngspice, paths, results, states
from .errors import KipinError, RunFailed
from .inputs import Corner
from .liberty import header
from .netlists import kit

EDGES = ("rise", "fall")
PG_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


# ---------------------------------------------------------------- header thresholds
def thresholds(lib: str, corner: str) -> dict:
    """Flat view of kipin.liberty.header.thresholds: the same shipped header the written header is built from."""
    h = header.thresholds(lib, corner)
    out = {"derate": h["slew_derate"]}
    for e in EDGES:
        out[f"slew_lower_{e}"] = h["slew_lower"][e]
        out[f"slew_upper_{e}"] = h["slew_upper"][e]
        out[f"input_{e}"] = h["input_delay"][e]
        out[f"output_{e}"] = h["output_delay"][e]
    return out


# ---------------------------------------------------------------- deck building
@dataclass
class Copy:
    id: str
    pin: str
    edge: str
    state: states.State
    mode: str            # total, static (pin capacitance) or the output pin under test (timing)
    load: float = 0.0    # pF, timing copies
    extra: dict = field(default_factory=dict)


def _conns(netlist: kit.Netlist, info: kit.CellInfo, copy_id: str, pin: str, levels: dict) -> str:
    out = []
    for p in netlist.ports:
        if p in PG_NETS:
            out.append(PG_NETS[p])
        elif p == pin:
            out.append(f"in{copy_id}")
        elif p in info.inputs:
            out.append("vpwr" if levels[p] else "vgnd")
        elif p in info.outputs:
            out.append(f"o{copy_id}_{p.lower()}")
        else:
            raise KipinError(f"port {p} of {netlist.subckt} is neither a supply, an input nor an output")
    return " ".join(out)


def _terms(info: kit.CellInfo, copy_id: str, hold: dict | None, loads: dict, start: dict | None = None,
           vdd: float = 0.0) -> str:
    """Output terminations of one copy: each output held by an ideal source at hold[o] (static), or
    loaded by loads[o] pF. start ({output: (level, driven)}, states.start_levels): an output disabled
    when the edge starts (driven False) is held at its level only by its load and an initial
    condition (.ic), which ngspice applies to the operating point before each run."""
    lines = []
    for o in info.outputs:
        node = f"o{copy_id}_{o.lower()}"
        if hold is not None:
            lines.append(decks.fill("term_hold.sp", name=f"{copy_id}_{o.lower()}", node=node,
                                    level="{vdd}" if hold[o] else "0").rstrip())
        elif start is not None and not start[o][1]:
            lines.append(decks.fill("term_float.sp", name=f"{copy_id}_{o.lower()}", node=node,
                                    load=decks.num(loads[o] * 1e-12),
                                    level=decks.num(vdd if start[o][0] else 0.0)).rstrip())
        else:
            lines.append(decks.fill("term_load.sp", name=f"{copy_id}_{o.lower()}", node=node,
                                    load=decks.num(loads[o] * 1e-12)).rstrip())
    return "\n".join(lines)


def _deck(template: str, title: str, netlist: kit.Netlist, corner: Corner, copies_text: list[str],
          saves: list[str], runs: list[dict], tr0: float) -> str:
    run_text = "\n".join(decks.fill("run.sp", **r).rstrip() for r in runs)
    return decks.fill(template, title=title, models=decks.models(corner.process),
                      netlist=netlist.include, temperature=decks.num(corner.temperature),
                      vdd=decks.num(corner.voltage), tr0=decks.num(tr0), td=decks.num(tr0 * 0.05),
                      options=inputs.settings()["ngspice"]["options"], copies="\n".join(copies_text), saves=" ".join(saves), runs=run_text)


def _run_spec(tr: float, tstop: float, tmax: float) -> dict:
    return {"tr": decks.num(tr), "td": decks.num(tr * 0.05), "tstep": decks.num(tmax),
            "tstop": decks.num(tstop), "tmax": decks.num(tmax)}


# ---------------------------------------------------------------- convergence driver
def _converge(jobs: dict, make_deck, figures_of, name: str, failed: list, halvings: dict | None = None) -> dict:
    """Run every point at halvings 0, 1, ... until each of its figures converges (section 5.5).

    jobs maps a job label to its points (hashable, each a tuple starting with its slew, or a slew);
    every round starts one ngspice process per job that still has open points, holding the runs of
    those points only, and submits them together (ngspice.run_many), so the jobs of every cell share
    the cores and each point converges on its own. make_deck(runs) builds a deck for a list of
    (point, halving) of one job; figures_of(point, plot) returns {figure key: value or MeasureError},
    each key a tuple starting with its point. Returns {figure key: (value, halvings)}; halvings, when
    given, counts the converged figures by their halvings.
    """
    lim = inputs.limits()["measure"]
    rel, max_h = lim["convergence_rel"], lim["max_timestep_halvings"]
    series: dict = {}
    errors: dict = {}
    done: dict = {}
    h_next = {p: 0 for ps in jobs.values() for p in ps}
    pending = {label: list(ps) for label, ps in jobs.items() if ps}
    while pending:
        batch = []
        for label, ps in pending.items():
            todo = [(p, h) for p in ps for h in ([0, 1] if h_next[p] == 0 else [h_next[p]])]
            batch.append((label, ps, todo, ngspice.Job(f"{name} {label} halvings {sorted({h for _, h in todo})}",
                                                       make_deck(todo), len(todo))))
        results_ = ngspice.run_many([b[3] for b in batch])
        still: dict = {}
        for (label, ps, todo, _), res in zip(batch, results_):
            if isinstance(res, RunFailed):
                for p in ps:
                    failed.append({"what": f"{name} {_point_label(p)}", "reason": str(res)})
                continue
            for (p, h), plot in zip(todo, res):
                for key, val in figures_of(p, plot).items():
                    if isinstance(val, Exception):
                        errors[key] = str(val)
                    else:
                        series.setdefault(key, []).append(val)
                h_next[p] = h + 1
            for p in ps:
                open_ = []
                for k in (k for k in series if k[0] == p and k not in done and k not in errors):
                    c = measure.converged(series[k], rel)
                    if c is not None:
                        done[k] = c
                    else:
                        open_.append(k)
                if open_ and h_next[p] <= max_h:
                    still.setdefault(label, []).append(p)
                elif open_:
                    for k in open_:
                        errors[k] = f"no convergence after {max_h} halvings: {', '.join(f'{v:.6g}' for v in series[k])}"
        pending = still
    for k, msg in errors.items():
        failed.append({"what": f"{name} {k}", "reason": msg})
    if halvings is not None:
        for _, h in done.values():
            halvings[h] = halvings.get(h, 0) + 1
    return done


def _point_label(p) -> str:
    return f"slew {p}" if not isinstance(p, tuple) else f"slew {p[0]} " + " ".join(str(x) for x in p[1:])


# ---------------------------------------------------------------- pin capacitance
def pin_capacitance(lib: str, kind: str, corner: Corner, cell: str, failed: list, halvings: dict | None = None) -> dict:
    info = kit.cell_info(lib, cell)
    nl = kit.netlist(lib, cell, kind)
    th = thresholds(lib, corner.name)
    conf = inputs.settings()["pincap"]
    lim = inputs.limits()["measure"]
    rules = [edge_rule(conf, e) for e in EDGES]
    for e in EDGES:
        range_figures(conf, e)      # a wrong name fails before any run
    slews = sorted({*conf["slews_ns"], *(x for _, r in rules for x in r), *(r for r, _ in rules),
                    lim["quasi_static_slew_ns"]})
    load = lim["output_load_pF"]
    copies: list[Copy] = []
    skipped: dict = {p: [] for p in info.inputs}
    for pin in info.inputs:
        for st in states.combinational_states(info.inputs, info.outputs, pin, info.three_state):
            for edge in st.edges:
                for mode in ("total", "static"):
                    copies.append(Copy(f"{len(copies)}", pin, edge, st, mode))
    texts, saves = [], []
    for c in copies:
        levels = c.state.levels()
        start = states.start_levels(info.outputs, c.state, c.edge, info.three_state)
        fr = [th[f"slew_lower_{c.edge}"], th[f"slew_upper_{c.edge}"]]
        texts.append(decks.fill("copy.sp", id=c.id, label=f"{c.pin} {c.edge} {c.state.label()} {c.mode}",
                                pwl=decks.pwl(decks.ramp_points(c.edge, fr)), subckt=nl.subckt,
                                conns=_conns(nl, info, c.id, c.pin, levels),
                                terms=_terms(info, c.id, {o: lv for o, (lv, _) in start.items()}
                                             if c.mode == "static" else None,
                                             {o: load for o in info.outputs}, start, corner.voltage)).rstrip())
        saves += [f"v(in{c.id})", f"i(v{c.id})"]

    def ramp(slew: float, edge: str) -> float:
        return measure.full_ramp(slew * 1e-9, th[f"slew_lower_{edge}"], th[f"slew_upper_{edge}"], th["derate"])

    def make_deck(todo):
        runs = []
        for slew, h in todo:
            tr = max(ramp(slew, e) for e in EDGES)
            tmax = conf["tmax_fraction"] * tr / 2 ** h
            runs.append(_run_spec(tr, tr * 1.05 + tmax, tmax))
        return _deck("pincap.sp", f"{nl.subckt} {kind} {corner.name}", nl, corner, texts, saves, runs,
                     max(ramp(slews[0], e) for e in EDGES))

    def figures_of(slew, plot):
        out = {}
        t = plot["time"]
        for c in copies:
            v, i = plot[f"v(in{c.id})"], plot[f"i(v{c.id})"]
            rising = c.edge == "rise"
            key = (slew, c.id)
            try:
                out[key] = measure.pin_capacitance(t, v, i, corner.voltage, th[f"slew_lower_{c.edge}"],
                                                   th[f"slew_upper_{c.edge}"], rising) * 1e12
            except measure.MeasureError as exc:
                out[key] = exc
            if c.mode != "total":
                continue
            try:
                out[(slew, c.id, "de")] = measure.delay_effective_capacitance(
                    t, v, i, corner.voltage, first_slew_threshold(th, c.edge), th[f"input_{c.edge}"], rising) * 1e12
            except measure.MeasureError as exc:
                out[(slew, c.id, "de")] = exc
        return out

    done = _converge({"all slews": slews}, make_deck, figures_of, f"{nl.subckt} {kind} {corner.name} pin capacitance",
                     failed, halvings)
    pins = {}
    for pin in info.inputs:
        recs = []
        for st in states.combinational_states(info.inputs, info.outputs, pin, info.three_state):
            for edge in st.edges:
                for slew in slews:
                    tot = [c for c in copies if c.pin == pin and c.state == st and c.edge == edge and c.mode == "total"][0]
                    sta = [c for c in copies if c.pin == pin and c.state == st and c.edge == edge and c.mode == "static"][0]
                    if (slew, tot.id) not in done or (slew, sta.id) not in done:
                        continue
                    recs.append(pin_record(st, edge, slew, done[(slew, tot.id)], done[(slew, sta.id)],
                                           done.get((slew, tot.id, "de"))))
        pins[pin] = {"direction": "input", "records": recs, "skipped": skipped[pin]}
        pins[pin].update(summarise(pin, recs, info, nl, failed))
    return pins


def first_slew_threshold(th: dict, edge: str) -> float:
    """The slew threshold a pin's edge crosses first (thresholds() keys): the lower one on a rising
    pin, the upper one on a falling pin. The delay-effective capacitance starts there (section 5.3
    says "the lower slew threshold"; taken as the edge's first, since a driver's delay sees the
    charge from the start of the edge)."""
    return th[f"slew_lower_{edge}"] if edge == "rise" else th[f"slew_upper_{edge}"]


def pin_record(st: states.State, edge: str, slew: float, total: tuple, static: tuple,
               delay_effective: tuple | None) -> dict:
    """One record of a pin's results from converged (value, halvings) figures; delay_effective_pF is
    left out when that figure failed (it is then named in the results' failed list)."""
    (vt, ht), (vs, hs) = total, static
    rec = {"state": st.label(), "switching": st.switching, "edge": edge, "slew_ns": slew,
           "total_pF": vt, "static_pF": vs, "miller_pF": vt - vs, "halvings": max(ht, hs)}
    if delay_effective is not None:
        rec["delay_effective_pF"] = delay_effective[0]
        rec["halvings"] = max(ht, hs, delay_effective[1])
    return rec


# Figures that config [pincap] range_figures may name, and the record key of each.
RANGE_FIGURE_KEYS = {"total": "total_pF", "delay_effective": "delay_effective_pF"}


def edge_rule(conf: dict, edge: str) -> tuple[float, list[float]]:
    """(reference slew, range slews) of one pin edge from config [pincap]: a number and a list
    for both edges, or tables keyed by edge."""
    ref, rng = conf["reference_slew_ns"], conf["range_slews_ns"]
    ref = ref[edge] if isinstance(ref, dict) else ref
    rng = rng[edge] if isinstance(rng, dict) else rng
    return float(ref), [float(x) for x in rng]


def range_figures(conf: dict, edge: str) -> list[str]:
    """Names of the figures that enter the range of one pin edge, from config [pincap] range_figures:
    a list for both edges, or a table of lists keyed by edge; each name a key of RANGE_FIGURE_KEYS."""
    where = paths.CONFIG / "kipin.toml"
    if "range_figures" not in conf:
        raise KipinError("[pincap] has no range_figures (the figures that enter a pin's range: "
                         + ", ".join(RANGE_FIGURE_KEYS) + ")", where)
    names = conf["range_figures"]
    if isinstance(names, dict):
        if edge not in names:
            raise KipinError(f"[pincap] range_figures is a table without the edge {edge!r}", where)
        names = names[edge]
    if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names):
        raise KipinError(f"[pincap] range_figures of {edge} is {names!r}, not a list of figure names", where)
    unknown = [n for n in names if n not in RANGE_FIGURE_KEYS]
    if unknown:
        raise KipinError(f"[pincap] range_figures names {', '.join(map(repr, unknown))}, not one of "
                         + ", ".join(RANGE_FIGURE_KEYS), where)
    return list(dict.fromkeys(names))


def edge_range(values: list[float], nominal: float) -> tuple[float, float, bool]:
    """(least, greatest, widened) of the range figures: the span of values, widened to take in the
    nominal where it lies outside (section 5.3: range min <= nominal <= range max); widened tells
    whether it was."""
    lo, hi = float(min(values)), float(max(values))
    return min(lo, nominal), max(hi, nominal), not lo <= nominal <= hi


def summarise(pin: str, recs: list[dict], info, nl, failed: list) -> dict:
    """Nominal rise/fall capacitance, capacitance and ranges of one pin (section 5.3).

    The states are counted from the cell's function (states.combinational_states), not from the
    records: a state whose runs all failed leaves the figure absent and named in `failed`, and so
    does a record without a figure that config [pincap] range_figures puts in the range. The range
    is (least, greatest) of those figures over every simulated state at the range slews, widened to
    the nominal where the nominal lies outside it; "range_widened_to_nominal" lists the edges so
    widened.
    """
    conf = inputs.settings()["pincap"]
    every = states.combinational_states(info.inputs, info.outputs, pin, getattr(info, "three_state", None))
    switching = {s.label() for s in every if s.switching}
    stray = sorted({r["state"] for r in recs} - {s.label() for s in every})
    if stray:
        raise KipinError(f"{nl.subckt} {pin}: records of states {', '.join(stray)}, which the function "
                         f"{info.outputs} does not have")
    out = {}
    widened = []
    for edge in EDGES:
        ref, in_range = edge_rule(conf, edge)
        keys = [RANGE_FIGURE_KEYS[n] for n in range_figures(conf, edge)]
        missing = missing_records(recs, [s.label() for s in every if edge in s.edges], edge, sorted({ref, *in_range}))
        if missing:
            failed.append({"what": f"{nl.subckt} {pin} {edge}_capacitance",
                           "reason": "a run it rests on failed or did not converge: no record of "
                                     + ", ".join(missing)})
            continue
        rng_recs = [r for r in recs if r["edge"] == edge and r["slew_ns"] in in_range]
        lacking = missing_figures(rng_recs, keys)
        if lacking:
            failed.append({"what": f"{nl.subckt} {pin} {edge}_capacitance",
                           "reason": "a figure that config/kipin.toml [pincap] range_figures puts in the range "
                                     "failed or did not converge: no " + ", ".join(lacking)})
            continue
        at_ref = [r for r in recs if r["edge"] == edge and r["slew_ns"] == ref]
        sw = [r["total_pF"] for r in at_ref if r["state"] in switching]
        nominal = sw if sw else [r["total_pF"] for r in at_ref]
        nom = float(np.mean(nominal))
        lo, hi, wide = edge_range([r[k] for r in rng_recs for k in keys], nom)
        if wide:
            widened.append(edge)
        out[f"{edge}_capacitance"] = nom
        out[f"{edge}_capacitance_range"] = [lo, hi]
    if "rise_capacitance" in out and "fall_capacitance" in out:
        out["capacitance"] = (out["rise_capacitance"] + out["fall_capacitance"]) / 2
    out["range_widened_to_nominal"] = widened
    return out


def missing_figures(recs: list[dict], keys: list[str]) -> list[str]:
    """Each figure (record key) that a record lacks, as "key of state at slew ns"."""
    return [f"{k} of {r['state']} at {r['slew_ns']} ns" for r in recs for k in keys if k not in r]


def missing_records(recs: list[dict], state_labels: list[str], edge: str, slews: list[float]) -> list[str]:
    """The (state, slew) points of one edge that have no record, as "state at slew ns"."""
    have = {(r["state"], r["slew_ns"]) for r in recs if r["edge"] == edge}
    return [f"{s} at {sl} ns" for s in state_labels for sl in slews if (s, sl) not in have]


# ---------------------------------------------------------------- NLDM timing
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
    outputs = {o: {"direction": "output", "function": fn, "max_capacitance": max(loads), "timing": []}
               for o, fn in info.outputs.items()}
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
    return outputs


def characterise(lib: str, kind: str, corner: Corner, cell: str, timing: bool = True) -> dict:
    failed: list = []
    halvings: dict = {"pin capacitance": {}, "timing": {}}
    pins = pin_capacitance(lib, kind, corner, cell, failed, halvings["pin capacitance"])
    if timing:
        pins.update(nldm_tables(lib, kind, corner, cell, failed, halvings["timing"]))
    data = {"library": lib, "corner": corner.name, "kind": kind, "cell": cell,
            "cell_name": kit.full_name(lib, cell), "area": kit.lef_area(lib, cell),
            "pins": pins, "failed": failed,
            "halvings": {stage: {str(h): n for h, n in sorted(c.items())} for stage, c in halvings.items()}}
    results.save(data)
    return data
