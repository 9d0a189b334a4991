"""The verdict of the gate of section 7.3 over per-point figures (kipin/gates/direct.py runs both sides)."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import inputs, paths, states
from ..errors import KipinError
from .cellnets import combinational_info
from .common import ANALYSES, EDGES, Verdict, gate_limits, settings

# the analysis label of the points of section 7.3 (a): OpenSTA on the library with its ranges removed
NOMINAL = "nominal"
# the analysis label of the measured, not judged, points of OpenSTA with `capacitance` alone
CAPACITANCE = "capacitance"


@dataclass(frozen=True)
class Compared:
    library: str
    cell: str
    pin: str
    copies: int
    edge: str                # the driver's input edge
    analysis: str            # min, max (7.3 (b)) or nominal (7.3 (a))
    state: str
    spice_ns: float
    sta_ns: float
    load_pF: float
    slew_ns: float = float("nan")   # the driver's input transition
    wrong_edge: str = ""     # set when OpenSTA's driver output edge is not the driver's: the point fails
    factor: float = 1.0      # the wider bound's factor of the point's class (a format-limit waiver), else 1
    side: str = "both"       # "late": only later than ngspice counts; "early": only earlier; "both": either
                             # (every judged point of 7.3 is "both"; the one-sided labels serve the
                             # measured-only comparisons and the faults gate's reading of older records)
    pin_edge: str = ""       # the edge at the loaded pins (the driver's output edge): where() names it

    @property
    def error_ns(self) -> float:
        return self.sta_ns - self.spice_ns

    def allowed_ns(self, lim: dict) -> float:
        return self.factor * max(lim["delay_rel"] * abs(self.spice_ns), lim["delay_abs_ps"] * 1e-3)

    def excess_ns(self) -> float:
        """The error in the judged direction: later (late), earlier (early) or either (both)."""
        return {"late": self.error_ns, "early": -self.error_ns}.get(self.side, abs(self.error_ns))

    def ratio(self, lim: dict) -> float:
        return self.excess_ns() / self.allowed_ns(lim)

    def where(self) -> str:
        """The point; "input" names the driver's input edge (pin_edge, the loaded pin's own edge, is the
        driver's output edge: where_pin() names both)."""
        return (f"{self.library} {self.cell}/{self.pin} x{self.copies} slew {self.slew_ns:g} ns input {self.edge} "
                f"{self.analysis} (state {self.state}"
                f"{', format-limit waiver: bound x' + format(self.factor, 'g') if self.factor != 1 else ''})")

    def where_pin(self) -> str:
        """where() with the loaded pin's own edge named, for texts a reader takes the edge from (the
        left-out list and the unmet list)."""
        pe = f"; the driver's input {self.edge}s, the pin {self.pin} {self.pin_edge}s" if self.pin_edge else ""
        return self.where() + pe


@dataclass(frozen=True)
class RangeEnd:
    """7.3 (b), last sentence ("The report also gives each range end against the least (greatest)
    delay-effective capacitance per copy over the points"): one end of a written range against the
    least (min) or greatest (max) delay-effective capacitance per copy over the pin edge's points, in
    capacitance terms. A figure the record and the report give, not judged: (b) judges each end in the
    delay terms OpenSTA's users read, at every copy count, input edge and driver slew (judge())."""
    library: str
    cell: str
    pin: str
    pin_edge: str
    end: str                 # min or max, as written (first or second value of the range)
    written_pF: float
    ceff_pF: float
    points: int

    @property
    def rel(self) -> float:
        return self.written_pF / self.ceff_pF - 1.0

    def ratio(self, lim: dict) -> float:
        return abs(self.rel) / lim["range_rel"]

    def where(self) -> str:
        return f"{self.library} {self.cell}/{self.pin} {self.pin_edge}_capacitance_range {self.end}"


@dataclass(frozen=True)
class FormatClass:
    """7.3 (c): the best single per-copy value of a class of points, in ngspice alone, and the bound
    factor its points are judged at: 1 where that value meets the bound, else the wider bound (a
    format-limit waiver; the unmet list names it). The class of end "nominal" is a pin edge's
    switching points (judged by (a)); of end "min" ("max"), the points of the fastest (slowest) state
    at each copy count, input edge and driver slew of the pin edge (judged by (b) in min (max)
    analysis: the entry is the range's min (max) end)."""
    library: str
    cell: str
    pin: str
    pin_edge: str
    best_pF: float
    best_ratio: float        # the best value's worst error over the bound
    points: int
    factor: float
    end: str = "nominal"     # "nominal" (the rise or fall capacitance), "min" or "max" (the range's ends)


@dataclass
class DirectVerdict(Verdict):
    range_ends: list = field(default_factory=list)
    formats: dict = field(default_factory=dict)


def judge(cases: list[tuple], spice: list, sta: list, caps: dict, index2: dict,
          out_edge: dict, lim: dict, problems: list[str] = (), wires: dict | None = None,
          switching: frozenset | None = None, ranges: dict | None = None, ceffs: dict | None = None,
          formats: dict | None = None) -> DirectVerdict:
    """The verdict of section 7.3 over per-point figures.

    cases:   (library, cell, pin, copies, state, input slew[, driver input edges]) of every planned
             circuit; without the edges, both edges are planned (case_edges)
    caps:    (library, cell, pin, input edge, analysis) -> the pin capacitance (pF) OpenSTA should
             take for one copy on that edge in that analysis
    index2:  library -> the driver's index_2 values (pF)
    out_edge: input edge -> the driver's output edge (the edge at the loaded pins)
    lim:     delay_rel, delay_abs_ps, index_clearance_rel, load_match_rel, range_rel
    wires:   (library, cell, pin, copies, state) -> wire capacitance (pF) added on the driver's output
    switching: (library, cell, pin, state) of the switching states; when given, (a) is judged: at
             every point of a switching state, OpenSTA's figure of analysis NOMINAL (a run on the
             library with its capacitance ranges removed) against ngspice's delay in that state, with
             caps[(library, cell, pin, input edge, NOMINAL)] the nominal capacitance
    ranges:  (library, cell, pin, pin edge) -> the written range (first, second value); with ceffs,
             the second half of (b) is judged
    ceffs:   (library, cell, pin, copies, input edge, state, input slew) -> delay-effective capacitance
             per copy (pF) of the point (7.3 (c)), or the reason it has none
    formats: (library, cell, pin, pin edge) -> FormatClass: (a) judges the class's points at its
             factor; (library, cell, pin, pin edge, "min" or "max") -> FormatClass of a range end:
             (b) judges that analysis's points at its factor

    (b) range: for each (library, cell, pin, copies, input edge, input slew), OpenSTA's min-analysis
    figure against the least ngspice delay over the pin's states, and its max-analysis figure against
    the greatest, each within the bound either way: not later (min) and not earlier (max), which
    bounds every state, held states too; and not earlier (min) and not later (max), the range no
    wider than the points need. Then (ranges and ceffs given) each range end against the least
    (greatest) delay-effective capacitance per copy over the pin edge's points (every state, slew and
    copy count): a figure given, not judged (RangeEnd); a range that cannot be compared (no range
    written, a point without that capacitance), or whose min lies above its max, fails.
    """
    wires = wires or {}
    formats = formats or {}
    v = DirectVerdict(dict(lim))
    v.failures.extend(problems)
    v.formats = dict(formats)
    if not cases:
        v.failures.append("nothing to judge: no planned point")
        return v
    sp = {}
    for p in spice:
        key = (p.library, p.cell, p.pin, p.copies, p.edge, p.state, p.slew_ns)
        if key in sp:
            v.failures.append(f"ngspice figure given twice: {key}")
        sp[key] = p
    st = {}
    for p in sta:
        key = (p.library, p.cell, p.pin, p.copies, p.edge, p.state, p.slew_ns, p.analysis)
        if key in st:
            v.failures.append(f"OpenSTA figure given twice: {key}")
        st[key] = p
    groups: dict[tuple, list[str]] = {}
    for c in cases:
        lib, cell, pin, n, state, slew = c[:6]
        for e in case_edges(c):
            groups.setdefault((lib, cell, pin, n, e, slew), []).append(state)
    for (lib, cell, pin, n, e, slew), sts in groups.items():
        got = [sp.get((lib, cell, pin, n, e, s, slew)) for s in sts]
        if any(g is None for g in got):
            miss = [s for s, g in zip(sts, got) if g is None]
            v.failures.append(f"undecided {lib} {cell}/{pin} x{n} slew {slew:g} ns input {e}: no ngspice delay in "
                              f"state(s) {', '.join(miss)}")
            continue
        least = min(got, key=lambda g: (g.delay_ns, g.state))
        greatest = max(got, key=lambda g: (g.delay_ns, g.state))
        for a, ref in (("min", least), ("max", greatest)):
            fc = formats.get((lib, cell, pin, out_edge[e], a))
            _compare(v, lib, cell, pin, n, e, a, ref, st.get((lib, cell, pin, n, e, ref.state, slew, a)),
                     caps.get((lib, cell, pin, e, a)), wires.get((lib, cell, pin, n, ref.state), 0.0),
                     index2, out_edge, lim, fc.factor if fc else 1.0, "both")
    # (a) nominal capacitances alone: every point whose loaded pins switch their cell's output
    if switching is not None:
        if not any((c[0], c[1], c[2], c[4]) in switching for c in cases):
            v.failures.append("nothing to judge in 7.3 (a): no planned point is of a switching state, so no "
                              "nominal capacitance is judged")
        for c in cases:
            lib, cell, pin, n, state, slew = c[:6]
            if (lib, cell, pin, state) not in switching:
                continue
            for e in case_edges(c):
                ref = sp.get((lib, cell, pin, n, e, state, slew))
                if ref is None:
                    continue        # already failed above as undecided
                fc = formats.get((lib, cell, pin, out_edge[e]))
                _compare(v, lib, cell, pin, n, e, NOMINAL, ref, st.get((lib, cell, pin, n, e, state, slew, NOMINAL)),
                         caps.get((lib, cell, pin, e, NOMINAL)), wires.get((lib, cell, pin, n, state), 0.0),
                         index2, out_edge, lim, fc.factor if fc else 1.0, "both")
    if ranges is not None and ceffs is not None:
        judge_range_ends(v, cases, ranges, ceffs, out_edge, lim)
    return v


def case_edges(case: tuple) -> tuple:
    """The driver input edges of a planned case: its seventh element, both edges when it has none."""
    edges = tuple(case[6]) if len(case) > 6 else EDGES
    if not edges or any(e not in EDGES for e in edges):
        raise KipinError(f"planned case {case[:6]} has edges {edges!r}, not rise and/or fall")
    return edges


def judge_range_ends(v: DirectVerdict, cases: list[tuple], ranges: dict, ceffs: dict, out_edge: dict,
                     lim: dict) -> None:
    """7.3 (b), the report's figure: each end of each written range against the delay-effective
    capacitances of its pin edge's points (RangeEnd, given and not judged); a point without one leaves
    the figure undecided, which fails, and so does a range written min above max."""
    by_pin: dict[tuple, list] = {}
    for c in cases:
        lib, cell, pin, n, state, slew = c[:6]
        for e in case_edges(c):
            by_pin.setdefault((lib, cell, pin, out_edge[e]), []).append((lib, cell, pin, n, e, state, slew))
    for (lib, cell, pin, pe), keys in sorted(by_pin.items()):
        got = [ceffs.get(k) for k in keys]
        bad = [(k, g) for k, g in zip(keys, got) if not isinstance(g, float)]
        if bad:
            k, why = bad[0]
            v.failures.append(f"undecided {lib} {cell}/{pin} {pe}_capacitance_range: {len(bad)} of {len(keys)} points "
                              f"have no delay-effective capacitance, first x{k[3]} slew {k[6]:g} ns state {k[5]}: "
                              f"{why or 'not measured'}")
            continue
        written = ranges.get((lib, cell, pin, pe))
        if written is None:
            v.failures.append(f"undecided {lib} {cell}/{pin} {pe}_capacitance_range: no range written")
            continue
        if not all(math.isfinite(x) and x > 0 for x in written):
            v.failures.append(f"{lib} {cell}/{pin} {pe}_capacitance_range: written ({written[0]}, {written[1]}) is not "
                              "two positive numbers")
            continue
        if written[0] > written[1]:
            v.failures.append(f"{lib} {cell}/{pin} {pe}_capacitance_range: written min {written[0] * 1e3:.4f} fF lies above "
                              f"its max {written[1] * 1e3:.4f} fF (min and max change places)")
        least, greatest = min(got), max(got)
        for end, w, c in (("min", written[0], least), ("max", written[1], greatest)):
            v.range_ends.append(RangeEnd(lib, cell, pin, pe, end, float(w), float(c), len(got)))


def _compare(v: Verdict, lib: str, cell: str, pin: str, n: int, e: str, a: str, ref, s, c: float | None,
             wire: float, index2: dict, out_edge: dict, lim: dict, factor: float, side: str) -> None:
    """Judge one point: OpenSTA's figure s against ngspice's ref, its load against n x c + wire and
    off the driver's index; appends to v.compared and v.failures."""
    label = f"{lib} {cell}/{pin} x{n} slew {ref.slew_ns:g} ns input {e} {a} analysis (state {ref.state})"
    if s is None:
        v.failures.append(f"undecided {label}: no OpenSTA delay")
        return
    if s.out_edge != out_edge[e]:
        wrong = f"OpenSTA's driver output edge is {s.out_edge}, the driver gives {out_edge[e]}"
        v.failures.append(f"{label}: {wrong}")
        # the point is failed; its delays are kept as figures too (the record shows by how much)
        v.compared.append(Compared(lib, cell, pin, n, e, a, ref.state, ref.delay_ns, s.delay_ns, s.load_pF,
                                   ref.slew_ns, wrong, factor, side, out_edge.get(e, "")))
        return
    if c is None or lib not in index2 or not index2[lib]:
        v.failures.append(f"undecided {label}: no pin capacitance or driver index to check the load against")
        return
    expect = n * c + wire
    if abs(s.load_pF - expect) > lim["load_match_rel"] * expect:
        v.failures.append(f"{label}: OpenSTA's load {s.load_pF:.6g} pF is not {n} x {c:.6g} pF"
                          f"{f' + {wire:.6g} pF of wire' if wire else ''} = {expect:.6g} pF")
        return
    near = min(index2[lib], key=lambda x: abs(expect - x) / x)
    if abs(expect - near) / near <= lim["index_clearance_rel"]:
        v.failures.append(f"undecided {label}: load {expect:.6g} pF lies within {lim['index_clearance_rel']:.0%} "
                          f"of the driver's index_2 value {near:g} pF")
        return
    cmp_ = Compared(lib, cell, pin, n, e, a, ref.state, ref.delay_ns, s.delay_ns, expect, ref.slew_ns,
                    factor=factor, side=side, pin_edge=out_edge.get(e, ""))
    v.compared.append(cmp_)
    if cmp_.ratio(lim) > 1:
        how = {"late": "later", "early": "earlier"}.get(side, "slow" if cmp_.error_ns > 0 else "fast")
        v.failures.append(f"{cmp_.where()}: OpenSTA {s.delay_ns * 1e3:.3f} ps vs ngspice {ref.delay_ns * 1e3:.3f} ps, "
                          f"{how} by {abs(cmp_.error_ns) * 1e3:.3f} ps, allowed {cmp_.allowed_ns(lim) * 1e3:.3f} ps")


def verdict_limits() -> dict:
    """The limits the verdict reads: the specification's bound of 7.3 (delay_rel, delay_abs_ps; range_rel,
    the same figure as delay_rel, is what the range ends' given figures are read against: their record
    items' "ok", not a verdict), the wider bound's factor of a format-limit class
    (config [direct] format_limit_factor, at most the specification's wider_bound_max_factor) and
    Kipin's load checks."""
    lim, conf = gate_limits(), settings()
    factor = float(conf.get("format_limit_factor", 1.0))
    most = float(inputs.limits()["accuracy"]["wider_bound_max_factor"])
    if not 1.0 <= factor <= most:
        raise KipinError(f"[direct] format_limit_factor {factor:g} is outside 1..{most:g} (the specification, "
                         f"section 7: a wider bound is at most {most:g} times the bound)", paths.CONFIG / "kipin.toml")
    if "held_states_factor" in conf:
        raise KipinError("[direct] held_states_factor is gone: held states are judged at the bound (7.3 (b))",
                         paths.CONFIG / "kipin.toml")
    return {"delay_rel": lim["delay_rel"], "delay_abs_ps": lim["delay_abs_ps"], "range_rel": lim["delay_rel"],
            "index_clearance_rel": float(conf["index_clearance_rel"]), "load_match_rel": float(conf["load_match_rel"]),
            "format_factor": factor}


def format_classes(points: dict, lim: dict) -> tuple[dict, list[str]]:
    """7.3 (c): {key: FormatClass} from {key: [ceff.Point of each point of the class]}, key (library,
    cell, pin, pin edge) for the nominal's class or (library, cell, pin, pin edge, "min" or "max") for
    a range end's (range_end_points); a class whose best value cannot be found is a reason."""
    from . import ceff

    out, problems = {}, []
    for key, pts in sorted(points.items()):
        end = key[4] if len(key) > 4 else "nominal"
        try:
            best, ratio = ceff.best_single(pts, lim["delay_rel"], lim["delay_abs_ps"])
        except KipinError as exc:
            problems.append(f"undecided 7.3 (c) {key[0]} {key[1]}/{key[2]} {key[3]} {end}: {exc}")
            continue
        out[key] = FormatClass(*key[:4], best, ratio, len(pts), 1.0 if ratio <= 1 else lim["format_factor"], end)
    return out, problems


def range_end_points(pin_points: dict) -> dict:
    """The classes of the range ends (7.3 (c), last sentence): {(library, cell, pin, pin edge, "min"):
    [ceff.Point of the fastest state at each copy count, input edge and driver slew], likewise "max"
    with the slowest}, from {(library, cell, pin, pin edge): [(ceff.Point, SpicePoint)]} (every state's
    points that have a delay-effective capacitance). On equal delays the state is chosen by name as
    judge() chooses it, so the choice does not depend on the points' order."""
    out: dict = {}
    for key, pts in sorted(pin_points.items()):
        groups: dict = {}
        for pt, p in pts:
            groups.setdefault((p.copies, p.edge, p.slew_ns), []).append((pt, p))
        for g in groups.values():
            least = min(g, key=lambda x: (x[1].delay_ns, x[1].state))[0]
            most = max(g, key=lambda x: (x[1].delay_ns, x[1].state))[0]
            out.setdefault((*key, "min"), []).append(least)
            out.setdefault((*key, "max"), []).append(most)
    return out


def switching_states(lib: str, cases: list) -> frozenset:
    """(library, cell, pin, state) of the planned cases whose pin edge switches the cell's output (a
    change between driven and disabled of a three-state output counts: states.combinational_states
    with the cell's three_state functions)."""
    out = set()
    for k in cases:
        net = combinational_info(lib, k.cell)
        for st in states.combinational_states(net.inputs, net.outputs, k.pin, net.three_state):
            if st.label() == k.state and st.switching:
                out.add((lib, k.cell, k.pin, k.state))
    return frozenset(out)


def wire_loads(lib: str, cases: list, caps: dict, index2: list, clearance: float, nudge: float,
               most: int = 8) -> dict:
    """(library, cell, pin, copies, state) -> wire capacitance (pF) for every case whose load N*C
    (on either edge, in either analysis, nominal too where caps has it) lies within `clearance` of one of the driver's index_2
    values: the least multiple of nudge*N*C (at most `most` of them, a count) that puts every load
    of the case off the index. The wire goes on the driver's output in ngspice and OpenSTA alike."""
    def near(x):
        return any(abs(x - i) / i <= clearance for i in index2)

    out = {}
    for k in cases:
        loads = [k.copies * caps[(lib, k.cell, k.pin, e, a)] for e in EDGES for a in ANALYSES]
        loads += [k.copies * caps[(lib, k.cell, k.pin, e, NOMINAL)] for e in EDGES
                  if (lib, k.cell, k.pin, e, NOMINAL) in caps]
        step = nudge * max(loads)
        for m in range(most + 1):
            if not any(near(x + m * step) for x in loads):
                break
        else:
            raise KipinError(f"{lib} {k.cell}/{k.pin} x{k.copies}: no wire of up to {most} x {nudge:.0%} of the load "
                             "puts its loads off the driver's index")
        if m:
            out[(lib, k.cell, k.pin, k.copies, k.state)] = m * step
    return out
