"""The rules by which planted faults of the specification, section 10, pick their arc from the build.

Section 10 names three faults by a property of their arc (F7's arc is picked by a rule too,
range_min_for_max below):
F1 "the Miller part dropped on a pin where it exceeds the bound", F5 "rise and fall swapped on an arc
where they differ by more than the tolerance", F8 "rise_capacitance and fall_capacitance written under
each other's names on a pin where they differ by more than the tolerance". tests/faults/faults.toml
names each such fault's rule (`rule`) instead of an arc; the faults gate (kipin/gates/faults.py) asks
choose() for the arc on the main build and records the arc with its figure (F1: every arc with the
property, Choice.arcs, each judged).

All four faults are caught by gate 7.3 (kipin/gates/direct.py), whose arcs are (library, load cell,
load pin, the driver's input edge): the driver (limits.toml [driver] cell, inv_2) at each input slew
of [driver] input_slews_ns drives copies_min..copies_max copies of the pin; OpenSTA times the driver
from its own written tables at the load the copies give. The rules read Kipin's results of the
written kind at the gate's corner, for the cells of the written library (build()):

- miller_part (F1): F1 takes each pin's nominal from the static part at the reference slew of
  config/kipin.toml [pincap] and every figure of its range from the static part at the range slews,
  over every state: it drops the Miller part (5.4: total - static) wherever a written entry is made.
  The property the specification names, "a pin where it exceeds the bound", is read on every record
  the patch's figures come from: a written pin edge is a candidate where a state of it, switching or
  held, at its reference slew or one of its range slews, has a Miller part above 7.3's relative bound
  of its total in size. No prediction of the delay move is made: the nominal and each range end move
  by different parts of the states (a held state's Miller part moves a range end and not the
  nominal), so the fault is run on every candidate and the gate's own catch rule
  (kipin/gates/faults_verdict.py decide()) judges each of its arcs. Where no written pin edge has
  such a state, the rule picks nothing (NoArc: the fault is not run, fails the gate and stands on
  the unmet list with that figure).
- driver_rise_fall (F5): F5 swaps cell_rise and cell_fall of every arc; 7.3 times only the driver's,
  so the arc is the driver's own, looked for on the points that load it with copies of the driver's
  pin. Per library and driver input edge: the swapped table against the driver's own at each of
  those points (the nominal rise or fall capacitance of the pin times the copies), over the bound;
  the greatest over the points is the figure, and the library and edge of the greatest figure are
  chosen (not above 1 is an error).
- pin_rise_fall (F8): F8 swaps rise_capacitance and fall_capacitance of every pin; 7.3 (a) (the
  library without ranges, analysis "nominal") sees it. Per written pin edge: the driver's delay at
  the copies times the other edge's figure against its delay at the copies times the pin edge's own,
  over the bound, greatest over the points; the pin edge of the greatest figure is chosen (not above
  1 is an error).

The bound of F5, F7 and F8 is the specification's, max(delay_rel x delay, delay_abs_ps), with the written
table's delay standing for ngspice's (the clean 7.3 record has them within that bound). The wire 7.3 adds to a load
that falls on the driver's index (config [direct] index_nudge_rel) is not counted here.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import KipinError

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Gate73:
    """What 7.3 does that the rules need: the driver's input edge -> output edge, its input slews (ns),
    the copy counts it runs and the bound (delay_rel, delay_abs_ps)."""
    out_edge: dict
    slews: tuple
    copies: tuple
    delay_rel: float
    delay_abs_ps: float


@dataclass(frozen=True)
class BuildView:
    """The main build as the rules read it: pins {(library, cell, pin): results pin dict} of the written
    cells' input pins, drivers {library: the driver's timing dict (results)}, the driver's name and pin,
    the reference slews {edge: ns} and the range slews {edge: [ns]} of the rule of section 5.3 (config
    [pincap], as kipin.characterise.edge_rule reads it)."""
    pins: dict
    drivers: dict
    driver: str
    driver_pin: str
    ref_slews: dict
    range_slews: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Choice:
    rule: str
    arc: dict                    # the keys an item of the gate's record must match
    figure: float                # the rule's figure of the chosen arc
    why: str                     # the figure in words
    detail: dict = field(default_factory=dict)
    arcs: tuple = ()             # every arc the fault is judged on, arc first (empty: arc alone)

    def record(self) -> dict:
        return {"rule": self.rule, "figure": self.figure, "why": self.why, **self.detail}

    def judged(self) -> list[dict]:
        """The arcs the fault is run and judged on: arcs, or arc alone."""
        return [dict(a) for a in self.arcs] or [dict(self.arc)]



class NoArc(KipinError):
    """The written library holds no arc with the property the specification names for the fault (for
    F5, F7 and F8 a property in 7.3's delay terms: the fault alone would move the judged delay past the
    bound): a measured fact about the written cells, not an error of the run. The faults gate records
    the fault as not run and not caught: it fails the gate and stands on the unmet list with this
    reason (kipin/gates/faults.py verdict)."""

# ================================================================ tables
def _bracket(index: list, x: float) -> int:
    """The interval of index that x lies in (the first or last for x outside: linear extrapolation)."""
    for i in range(len(index) - 2):
        if x < index[i + 1]:
            return i
    return len(index) - 2


def table_at(index_1: list, index_2: list, values: list, x: float, y: float) -> float:
    """Bilinear interpolation of a 2-D table (values[i][j] at index_1[i], index_2[j]) at (x, y),
    extrapolated linearly from the end intervals outside the index."""
    if len(index_1) < 2 or len(index_2) < 2 or len(values) != len(index_1) or any(len(r) != len(index_2) for r in values):
        raise KipinError(f"a table of {len(values)} rows does not fit its index of {len(index_1)} x {len(index_2)}")
    i, j = _bracket(index_1, x), _bracket(index_2, y)
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    v00, v01, v10, v11 = values[i][j], values[i][j + 1], values[i + 1][j], values[i + 1][j + 1]
    return (v00 * (1 - tx) * (1 - ty) + v01 * (1 - tx) * ty + v10 * tx * (1 - ty) + v11 * tx * ty)


def allowed_ns(delay_ns: float, g: Gate73) -> float:
    return max(g.delay_rel * abs(delay_ns), g.delay_abs_ps * 1e-3)


def delay_shift(timing: dict, table: str, g: Gate73, cap_own: float, cap_new: float,
                other_table: str | None = None) -> tuple[float, dict]:
    """The greatest over 7.3's points (slews x copies) of |delay(new) - delay(own)| / bound(delay(own)),
    the driver's delay read from its written table `table` at copies x cap (pF); with other_table, the
    new delay is read from that table at the own load (F5). Returns (ratio, the point)."""
    best = (-1.0, {})
    for s in g.slews:
        for n in g.copies:
            own = table_at(timing["index_1"], timing["index_2"], timing[table], s, n * cap_own)
            new = table_at(timing["index_1"], timing["index_2"], timing[other_table or table], s,
                           n * (cap_own if other_table else cap_new))
            r = abs(new - own) / allowed_ns(own, g)
            if r > best[0]:
                best = (r, {"slew_ns": s, "copies": n, "delay_ns": own, "faulty_delay_ns": new})
    return best


def in_edge(g: Gate73, pin_edge: str) -> str:
    """The driver's input edge whose output edge is pin_edge (the edge the loaded pin makes)."""
    got = [e for e, o in g.out_edge.items() if o == pin_edge]
    if len(got) != 1:
        raise KipinError(f"the driver's output edges {g.out_edge} do not give one input edge for a {pin_edge} pin")
    return got[0]


def _table_of(pin_edge: str) -> str:
    return f"cell_{pin_edge}"


# ================================================================ F1
def rule_slews(view: BuildView, edge: str) -> list[float]:
    """The slews whose records make a pin edge's written entries: the reference slew (nominal) and the
    range slews (range), each once."""
    return sorted({view.ref_slews[edge], *view.range_slews.get(edge, ())})


def miller_states(pin: dict, edge: str, slews: list[float]) -> list[tuple[float, str, float, float, float]]:
    """[(Miller / total, state, slew, total, Miller)] of every record of the pin edge at the slews,
    switching and held states alike, the largest in size first (ties by state and slew)."""
    got = [(r["miller_pF"] / r["total_pF"], str(r.get("state")), r["slew_ns"], r["total_pF"], r["miller_pF"])
           for r in pin.get("records", []) if r.get("edge") == edge and r.get("slew_ns") in slews
           and isinstance(r.get("total_pF"), (int, float)) and isinstance(r.get("miller_pF"), (int, float))
           and r["total_pF"] != 0]
    return sorted(got, key=lambda x: (-abs(x[0]), x[1], x[2]))


def miller_part(view: BuildView, g: Gate73) -> Choice:
    """F1's arcs: every written pin edge with a state (switching or held) whose Miller part, at a slew
    whose figures make its written entries (rule_slews: the reference slew and the range slews), exceeds
    7.3's relative bound of its total in size ("a pin where it exceeds the bound", the specification,
    section 10); each as 7.3's arc (the driver's input edge of the pin edge). The fault is run and
    judged on all of them (Choice.arcs); arc is the one of the largest Miller part (ties by library,
    cell, pin and edge). No written pin edge with such a state: NoArc; no records at those slews at all:
    KipinError (the rule cannot decide)."""
    edges = []
    for (lib, cell, pin), p in sorted(view.pins.items()):
        for pe in EDGES:
            got = miller_states(p, pe, rule_slews(view, pe))
            if got:
                edges.append((lib, cell, pin, pe, got[0]))
    if not edges:
        raise KipinError("no written pin has records at the reference or range slews: the Miller part of no pin is known")
    above = sorted((c for c in edges if abs(c[4][0]) > g.delay_rel), key=lambda c: (-abs(c[4][0]), c[:4]))

    def named(c):
        frac, state, slew, total, miller = c[4]
        return (f"{c[0]} {c[1]}/{c[2]} {c[3]} state {state} at {slew:g} ns ({miller * 1e3:+.4f} of "
                f"{total * 1e3:.4f} fF, {frac:+.2%})")

    if not above:
        top = min(edges, key=lambda c: (-abs(c[4][0]), c[:4]))
        raise NoArc(f"no written pin edge has a state whose Miller part exceeds {g.delay_rel:.0%} of its total at the "
                    f"reference or range slews: the largest of {len(edges)} is {named(top)}")
    arcs = tuple({"library": c[0], "cell": c[1], "pin": c[2], "edge": in_edge(g, c[3])} for c in above)
    lib, cell, pin, pe, (frac, state, slew, total, miller) = above[0]
    why = (f"{len(above)} of {len(edges)} written pin edges have a state whose Miller part exceeds {g.delay_rel:.0%} "
           f"of its total at the reference or range slews of config [pincap] (switching and held states); the "
           f"largest {named(above[0])}; the fault is run and judged on the arcs of all {len(above)}")
    cands = [{"library": c[0], "cell": c[1], "pin": c[2], "pin_edge": c[3], "edge": a["edge"], "state": c[4][1],
              "slew_ns": c[4][2], "miller_rel": c[4][0]} for c, a in zip(above, arcs)]
    return Choice("miller_part", dict(arcs[0]), frac, why,
                  {"pin_edge": pe, "candidates": cands, "pin_edges": len(edges)}, arcs)


# ================================================================ F5
def driver_rise_fall(view: BuildView, g: Gate73) -> Choice:
    cands = []
    for lib, timing in sorted(view.drivers.items()):
        p = view.pins.get((lib, view.driver, view.driver_pin))
        if p is None:
            raise KipinError(f"the driver {view.driver}/{view.driver_pin} of {lib} is not among the written pins")
        for e in EDGES:
            pe = g.out_edge[e]
            ratio, at = delay_shift(timing, _table_of(pe), g, p[f"{pe}_capacitance"], p[f"{pe}_capacitance"],
                                    other_table=_table_of(OTHER[pe]))
            cands.append((ratio, lib, e, pe, at))
    cands.sort(key=lambda c: (-c[0], c[1:3]))
    ratio, lib, e, pe, at = cands[0]
    if not ratio > 1:
        raise NoArc(f"the driver's cell_rise and cell_fall differ by {ratio:.2f} of 7.3's bound at most: "
                         "no arc where they differ by more than the tolerance")
    why = (f"{_table_of(OTHER[pe])} read for {_table_of(pe)} moves the driver's delay from {at['delay_ns'] * 1e3:.2f} to "
           f"{at['faulty_delay_ns'] * 1e3:.2f} ps, {ratio:.2f} of 7.3's bound, at x{at['copies']} {lib} "
           f"{view.driver}/{view.driver_pin}, slew {at['slew_ns']:g} ns; the largest of {len(cands)} (library, edge)")
    return Choice("driver_rise_fall", {"library": lib, "cell": view.driver, "pin": view.driver_pin, "edge": e},
                  ratio, why, {"pin_edge": pe, "at": at})


# ================================================================ F7 and F8: a load read for another
def pin_edge_moves(view: BuildView, g: Gate73, loads) -> list[tuple]:
    """Per written pin edge, loads(pin dict, pin edge) -> (written pF, faulty pF) or None; the delay_shift
    of the driver's table from the one to the other (7.3's slews and copies): [(ratio, library, cell,
    pin, pin edge, written, faulty, point)], the greatest move first, ties by library, cell, pin, edge."""
    cands = []
    for (lib, cell, pin), p in sorted(view.pins.items()):
        for pe in EDGES:
            got = loads(p, pe)
            if got is None:
                continue
            ratio, at = delay_shift(view.drivers[lib], _table_of(pe), g, got[0], got[1])
            cands.append((ratio, lib, cell, pin, pe, got[0], got[1], at))
    cands.sort(key=lambda c: (-c[0], c[1:5]))
    return cands


# ================================================================ F8
def pin_rise_fall(view: BuildView, g: Gate73) -> Choice:
    def loads(p, pe):
        own, other = p.get(f"{pe}_capacitance"), p.get(f"{OTHER[pe]}_capacitance")
        return None if own is None or other is None else (own, other)

    cands = pin_edge_moves(view, g, loads)
    if not cands:
        raise KipinError("no written pin carries both rise_capacitance and fall_capacitance")
    ratio, lib, cell, pin, pe, own, other, at = cands[0]
    if not ratio > 1:
        raise NoArc(f"swapping rise and fall capacitance moves 7.3's delay by {ratio:.2f} of the bound at most: "
                         "no pin where they differ by more than the tolerance")
    why = (f"{pe}_capacitance {own * 1e3:.4f} fF, {OTHER[pe]}_capacitance {other * 1e3:.4f} fF "
           f"({other / own - 1:+.2%}): the swap moves the driver's delay from {at['delay_ns'] * 1e3:.2f} to "
           f"{at['faulty_delay_ns'] * 1e3:.2f} ps, {ratio:.2f} of 7.3's bound, at x{at['copies']}, slew "
           f"{at['slew_ns']:g} ns; the largest of {len(cands)} written pin edges")
    return Choice("pin_rise_fall", {"library": lib, "cell": cell, "pin": pin, "edge": in_edge(g, pe),
                                    "analysis": "nominal"}, ratio, why,
                  {"pin_edge": pe, "own_pF": own, "other_pF": other, "at": at})


# ================================================================ F7
def range_min_for_max(view: BuildView, g: Gate73) -> Choice:
    """F7's arc: F7 writes each capacitance range as (min, min), so max analysis takes the range's min.
    Per written pin edge, the driver's delay from its written table at copies x range max against
    copies x range min, over 7.3's bound, at 7.3's slews and copies (delay_shift); the pin edge of the
    greatest move is chosen, in max analysis. A move not above 1 is no arc where the fault alone moves
    the judged delay past the bound (NoArc)."""
    def loads(p, pe):
        rng = p.get(f"{pe}_capacitance_range")
        if not isinstance(rng, (list, tuple)) or len(rng) != 2:
            return None
        return float(rng[1]), float(rng[0])     # max analysis: the written max, then the min read for it

    cands = pin_edge_moves(view, g, loads)
    if not cands:
        raise KipinError("no written pin carries a capacitance range")
    ratio, lib, cell, pin, pe, hi, lo, at = cands[0]
    if not ratio > 1:
        raise NoArc(f"writing each range's min for its max moves 7.3's max analysis by {ratio:.2f} of the bound at "
                    f"most ({lib} {cell}/{pin} {pe}, range {lo * 1e3:.4f}..{hi * 1e3:.4f} fF): no range whose ends "
                    "differ by more than the tolerance")
    why = (f"{pe}_capacitance_range ({lo * 1e3:.4f}, {hi * 1e3:.4f}) fF: the min written for the max moves the "
           f"driver's max-analysis delay from {at['delay_ns'] * 1e3:.2f} to {at['faulty_delay_ns'] * 1e3:.2f} ps, "
           f"{ratio:.2f} of 7.3's bound, at x{at['copies']}, slew {at['slew_ns']:g} ns; the largest of {len(cands)} "
           "written pin edges")
    return Choice("range_min_for_max", {"library": lib, "cell": cell, "pin": pin, "edge": in_edge(g, pe),
                                        "analysis": "max"}, ratio, why,
                  {"pin_edge": pe, "range_pF": [lo, hi], "at": at})


RULES = {"miller_part": miller_part, "driver_rise_fall": driver_rise_fall, "pin_rise_fall": pin_rise_fall,
         "range_min_for_max": range_min_for_max}


def choose(rule: str, view: BuildView, g: Gate73) -> Choice:
    if rule not in RULES:
        raise KipinError(f"no fault rule {rule!r} (known: {', '.join(RULES)})")
    return RULES[rule](view, g)


# ================================================================ the build (reads files)
def gate73() -> Gate73:
    """7.3's driver edges, slews, copies and bound, as kipin.gates.direct takes them (under the fixed CI
    sample of KIPIN_SAMPLE, its slews and copy counts: the points the gate then runs)."""
    from .. import inputs, sample
    from .common import gate_limits
    from .direct import driver_slews, out_edges
    from .direct_decks import copy_counts, sampled_slews

    lim = gate_limits()
    table, where = sample.table("direct"), sample.path()
    return Gate73(out_edges(inputs.libraries(), lim["driver"]), sampled_slews(driver_slews(), table, where),
                  copy_counts(lim["copies"], table, where), lim["delay_rel"], lim["delay_abs_ps"])


def build_view(corner: str | None = None) -> BuildView:
    """The written cells' input pins and the driver's timing from Kipin's results of the written kind at
    the gate's corner (the build of KIPIN_BUILD); a cell of the written library without results is an error."""
    from .. import inputs, results
    from .common import corner_of, gate_limits
    from .written import cell_names, written_liberty

    from ..characterise import edge_rule

    cor = corner_of(corner)
    driver = gate_limits()["driver"]
    conf = inputs.settings()["pincap"]
    rule = {e: edge_rule(conf, e) for e in EDGES}
    ref = {e: rule[e][0] for e in EDGES}
    pins, drivers, dpin = {}, {}, None
    for lib in inputs.libraries():
        prefix, kind = inputs.library(lib)["prefix"], inputs.library(lib)["written_kind"]
        for full in cell_names(written_liberty(lib, cor.name)):
            cell = full[len(prefix):] if full.startswith(prefix) else full
            data = results.load(lib, cor.name, kind, cell)
            for name, p in data["pins"].items():
                if p.get("direction") == "input":
                    pins[(lib, cell, name)] = p
                elif cell == driver and p.get("direction") == "output":
                    arcs = [t for t in p.get("timing", []) if t.get("timing_type", "combinational") == "combinational"]
                    if len(arcs) != 1:
                        raise KipinError(f"the driver {full} has {len(arcs)} combinational arcs, not one",
                                         results.path_for(lib, cor.name, kind, cell))
                    drivers[lib], dpin = arcs[0], arcs[0]["related_pin"]
        if lib not in drivers:
            raise KipinError(f"the driver {driver} is not in the written library of {lib}", written_liberty(lib, cor.name))
    return BuildView(pins, drivers, driver, dpin, ref, {e: tuple(rule[e][1]) for e in EDGES})
