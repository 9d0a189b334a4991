"""Measurement and fitting of one cell: pin capacitance (sections 5.1-5.5) here, NLDM tables (5.7)
in kipin/timing.py, on the decks and convergence driver of kipin/copies.py.

Builds decks from the templates, runs them through kipin.ngspice (cached), reads the raw files and
writes the results JSON of kipin/results.py. A figure whose run failed or did not converge is
absent and named in the results' "failed" list (section 5.6).
"""
from __future__ import annotations

import numpy as np

from . import decks, inputs, measure, paths, results, states
# the stages' names that callers and tests read through this module
from .copies import (EDGES, PG_NETS, Copy, _conns, _converge, _deck, _point_label, _run_spec,  # noqa: F401
                     _terms, thresholds)
from .errors import KipinError
from .inputs import Corner
from .netlists import kit
from .timing import (Arc, disable_fraction, drive_strength, group_label, load_groups, nldm_grid,  # noqa: F401
                     nldm_tables, run_window, settled, timing_arcs, when_text)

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
