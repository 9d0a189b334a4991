"""The verdict of the gate of section 7.3 over per-point figures (kipin/gates/direct.py runs both sides)."""
from __future__ import annotations

from dataclasses import dataclass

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
    edge: str
    analysis: str
    state: str
    spice_ns: float
    sta_ns: float
    load_pF: float
    wrong_edge: str = ""     # set when OpenSTA's driver output edge is not the driver's: the point fails
    factor: float = 1.0      # the wider bound's factor of the point's class (held states), else 1

    @property
    def error_ns(self) -> float:
        return self.sta_ns - self.spice_ns

    def allowed_ns(self, lim: dict) -> float:
        return self.factor * max(lim["delay_rel"] * abs(self.spice_ns), lim["delay_abs_ps"] * 1e-3)

    def ratio(self, lim: dict) -> float:
        return abs(self.error_ns) / self.allowed_ns(lim)

    def where(self) -> str:
        return (f"{self.library} {self.cell}/{self.pin} x{self.copies} input {self.edge} {self.analysis} "
                f"(state {self.state}{', held: bound x' + format(self.factor, 'g') if self.factor != 1 else ''})")


def judge(cases: list[tuple], spice: list[SpicePoint], sta: list[StaPoint], caps: dict, index2: dict,
          out_edge: dict, lim: dict, problems: list[str] = (), held: frozenset = frozenset(),
          wires: dict | None = None, switching: frozenset | None = None) -> Verdict:
    """The verdict of section 7.3 over per-point figures.

    cases:   (library, cell, pin, copies, state) of every planned circuit (both edges are planned)
    caps:    (library, cell, pin, input edge, analysis) -> the pin capacitance (pF) OpenSTA should
             take for one copy on that edge in that analysis
    index2:  library -> the driver's index_2 values (pF)
    out_edge: input edge -> the driver's output edge
    lim:     delay_rel, delay_abs_ps, index_clearance_rel, load_match_rel, held_factor
    held:    (library, cell, pin, state) of the held states: their points are judged at the wider
             bound, held_factor times the bound (config [direct] held_states_factor)
    wires:   (library, cell, pin, copies, state) -> wire capacitance (pF) added on the driver's output
    switching: (library, cell, pin, state) of the switching states; when given, (a) is judged too: at
             every point of a switching state, OpenSTA's figure of analysis NOMINAL (a run on the
             library with its capacitance ranges removed) against ngspice's delay in that state, with
             caps[(library, cell, pin, input edge, NOMINAL)] the nominal capacitance, at the bound

    (b) range: for each (library, cell, pin, copies, input edge), OpenSTA's min-analysis figure
    against the least ngspice delay over the pin's states and its max-analysis figure against the
    greatest.
    """
    wires = wires or {}
    v = Verdict(dict(lim))
    v.failures.extend(problems)
    if not cases:
        v.failures.append("nothing to judge: no planned point")
        return v
    sp = {}
    for p in spice:
        key = (p.library, p.cell, p.pin, p.copies, p.edge, p.state)
        if key in sp:
            v.failures.append(f"ngspice figure given twice: {key}")
        sp[key] = p
    st = {}
    for p in sta:
        key = (p.library, p.cell, p.pin, p.copies, p.edge, p.state, p.analysis)
        if key in st:
            v.failures.append(f"OpenSTA figure given twice: {key}")
        st[key] = p
    groups: dict[tuple, list[str]] = {}
    for lib, cell, pin, n, state in cases:
        for e in EDGES:
            groups.setdefault((lib, cell, pin, n, e), []).append(state)
    for (lib, cell, pin, n, e), sts in groups.items():
        got = [sp.get((lib, cell, pin, n, e, s)) for s in sts]
        if any(g is None for g in got):
            miss = [s for s, g in zip(sts, got) if g is None]
            v.failures.append(f"undecided {lib} {cell}/{pin} x{n} input {e}: no ngspice delay in state(s) {', '.join(miss)}")
            continue
        least = min(got, key=lambda g: g.delay_ns)
        greatest = max(got, key=lambda g: g.delay_ns)
        for a, ref in (("min", least), ("max", greatest)):
            factor = lim.get("held_factor", 1.0) if (lib, cell, pin, ref.state) in held else 1.0
            _compare(v, lib, cell, pin, n, e, a, ref, st.get((lib, cell, pin, n, e, ref.state, a)),
                     caps.get((lib, cell, pin, e, a)), wires.get((lib, cell, pin, n, ref.state), 0.0),
                     index2, out_edge, lim, factor)
    # (a) nominal capacitances alone: every point whose loaded pins switch their cell's output
    if switching is not None:
        for lib, cell, pin, n, state in cases:
            if (lib, cell, pin, state) not in switching:
                continue
            for e in EDGES:
                ref = sp.get((lib, cell, pin, n, e, state))
                if ref is None:
                    continue        # already failed above as undecided
                _compare(v, lib, cell, pin, n, e, NOMINAL, ref, st.get((lib, cell, pin, n, e, state, NOMINAL)),
                         caps.get((lib, cell, pin, e, NOMINAL)), wires.get((lib, cell, pin, n, state), 0.0),
                         index2, out_edge, lim, 1.0)
    return v


def _compare(v: Verdict, lib: str, cell: str, pin: str, n: int, e: str, a: str, ref, s, c: float | None,
             wire: float, index2: dict, out_edge: dict, lim: dict, factor: float) -> None:
    """Judge one point: OpenSTA's figure s against ngspice's ref, its load against n x c + wire and
    off the driver's index; appends to v.compared and v.failures."""
    label = f"{lib} {cell}/{pin} x{n} input {e} {a} analysis (state {ref.state})"
    if s is None:
        v.failures.append(f"undecided {label}: no OpenSTA delay")
        return
    if s.out_edge != out_edge[e]:
        wrong = f"OpenSTA's driver output edge is {s.out_edge}, the driver gives {out_edge[e]}"
        v.failures.append(f"{label}: {wrong}")
        # the point is failed; its delays are kept as figures too (the record shows by how much)
        v.compared.append(Compared(lib, cell, pin, n, e, a, ref.state, ref.delay_ns, s.delay_ns, s.load_pF, wrong))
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
    cmp_ = Compared(lib, cell, pin, n, e, a, ref.state, ref.delay_ns, s.delay_ns, expect, factor=factor)
    v.compared.append(cmp_)
    if cmp_.ratio(lim) > 1:
        side = "slow" if cmp_.error_ns > 0 else "fast"
        v.failures.append(f"{cmp_.where()}: OpenSTA {s.delay_ns * 1e3:.3f} ps vs ngspice {ref.delay_ns * 1e3:.3f} ps, "
                          f"{side} by {abs(cmp_.error_ns) * 1e3:.3f} ps, allowed {cmp_.allowed_ns(lim) * 1e3:.3f} ps")


def verdict_limits() -> dict:
    lim, conf = gate_limits(), settings()
    held = float(conf.get("held_states_factor", 1.0))
    most = float(inputs.limits()["accuracy"]["wider_bound_max_factor"])
    if not 1.0 <= held <= most:
        raise KipinError(f"[direct] held_states_factor {held:g} is outside 1..{most:g} (the specification, "
                         f"section 7: a wider bound is at most {most:g} times the bound)", paths.CONFIG / "kipin.toml")
    return {"delay_rel": lim["delay_rel"], "delay_abs_ps": lim["delay_abs_ps"],
            "index_clearance_rel": float(conf["index_clearance_rel"]), "load_match_rel": float(conf["load_match_rel"]),
            "held_factor": held}


def switching_states(lib: str, cases: list) -> frozenset:
    """(library, cell, pin, state) of the planned cases whose pin edge switches the cell's output."""
    out = set()
    for k in cases:
        net = combinational_info(lib, k.cell)
        for st in states.combinational_states(net.inputs, net.outputs, k.pin):
            if st.label() == k.state and st.switching:
                out.add((lib, k.cell, k.pin, k.state))
    return frozenset(out)


def held_states(lib: str, cases: list) -> frozenset:
    """(library, cell, pin, state) of the planned cases whose pin edge does not switch the cell's output."""
    out = set()
    for k in cases:
        net = combinational_info(lib, k.cell)
        for st in states.combinational_states(net.inputs, net.outputs, k.pin):
            if st.label() == k.state and not st.switching:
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
