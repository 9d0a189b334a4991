"""The ngspice side of the gate of section 7.3 (kipin/gates/direct.py): the plan of points, the
reference decks of the driver loaded by copies of each pin, the capacitor sweeps of the driver alone,
and the figures read from their `meas` lines.

A point: the driver (limits.toml [driver] cell) with its input an ideal ramp of one Liberty
transition of [driver] input_slews_ns (both edges), loaded by N copies of a pin held in one state,
each copy's outputs loaded by the specification's fixed load (section 5.1), plus a wire capacitance
where the load must be moved off the driver's index (direct_verdict.wire_loads). The pin's edge
follows the driver's output edge; a state that applies to some pin edges only (states.State edges)
is planned on those alone. A copy output that is disabled (three-state) when the edge starts is not
driven: it carries the fixed load and an initial condition `.ic v(node)=level` at the state's
z_start level (kipin/gates/decks/direct_float.sp), which ngspice applies to the operating point
before each transient; such a case, and a case of one edge, is the first edge of its deck's
timeline (case_edges). One deck per library, cell, pin, input slew and first edge, of at most
[direct] deck_copies_max copies (deck_groups), so that each ngspice process stays small and the
runs share the cores.

A sweep: the same driver, the same input ramp, loaded by a plain capacitor of each value of
config/kipin.toml [direct] sweep_caps_pF (a geometric series), one deck per library and input slew:
the delay-effective capacitance of section 7.3 (b) and (c) is read off it (kipin/gates/ceff.py).

Both decks are this gate's own (kipin/gates/decks/direct_*.sp): ngspice's `meas` gives each delay
and transition, echoed as text; Kipin's raw reader and measurement code are not used. Each delay is
run at the largest time step of [direct] max_step_ps and at half of it; the two must agree within
the specification's convergence limit (section 5.5), and every output must have settled before
each edge and at the end, else the point is absent and the reason is returned.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass

import numpy as np

from .. import inputs, results, states
from ..errors import KipinError
from .cellnets import combinational_info, instance, reference_nets
from .common import (DECKS, EDGES, OPPOSITE, fill, full_ramp_ns, gate_limits, input_ramp, model_lines, num,
                     thresholds)
from .spice_ref import echo, meas_at, meas_delay, meas_transition


@dataclass(frozen=True)
class Case:
    """One driver circuit: the driver, its input at slew_ns, loaded by `copies` copies of cell/pin in one state."""
    index: int
    library: str
    cell: str
    pin: str
    state: str           # label, e.g. "B=1" ("-" for a one-input cell)
    levels: tuple        # ((pin, level), ...)
    copies: int
    slew_ns: float       # Liberty transition at the driver's input
    edges: tuple = EDGES  # the driver's input edges measured (the pin's edge is the driver's output edge)
    z_start: tuple = ()  # ((output, level), ...) of each copy output disabled when the measured edge starts
    first: str = "rise"  # the driver's input edge that opens the deck's timeline


@dataclass(frozen=True)
class SpicePoint:
    library: str
    cell: str
    pin: str
    copies: int
    edge: str            # the driver's input edge
    state: str
    delay_ns: float
    slew_ns: float       # the driver's input transition
    pin_transition_ns: float = float("nan")   # Liberty transition of the edge at the loaded pins


def copy_counts(copies: tuple[int, int], table: dict | None = None, where=None) -> tuple[int, ...]:
    """The copy counts 7.3 runs: every count of copies (limits.toml [driver] copies_min..copies_max),
    or, with the fixed CI sample's [direct] table (kipin.sample.table("direct")), its `copies`, each
    within that range; where: the sample file an error names (kipin.sample.path())."""
    where = where or "KIPIN_SAMPLE"
    lo, hi = int(copies[0]), int(copies[1])
    if not 1 <= lo <= hi:
        raise KipinError(f"[driver] copies_min..copies_max {lo}..{hi} is no range of copy counts",
                         "config/limits.toml")
    if table is None:
        return tuple(range(lo, hi + 1))
    extra = sorted(set(table) - {"copies", "slews_ns"})
    if extra or "copies" not in table:
        raise KipinError(f"the sample's [direct] table must hold copies and may hold slews_ns, nothing else "
                         f"(it holds {sorted(table)})", where)
    got = table["copies"]
    if not isinstance(got, list) or not got or any(isinstance(n, bool) or not isinstance(n, int) for n in got):
        raise KipinError(f"the sample's [direct] copies {got!r} is not a list of whole numbers", where)
    out = [n for n in got if not lo <= n <= hi]
    if out:
        raise KipinError(f"the sample's [direct] copies name {', '.join(map(str, out))}, outside limits.toml "
                         f"[driver] copies_min..copies_max {lo}..{hi}", where)
    if len(set(got)) != len(got):
        raise KipinError(f"the sample's [direct] copies {got} name a count twice", where)
    return tuple(sorted(got))


def sampled_slews(slews: tuple, table: dict | None = None, where=None) -> tuple:
    """The driver input slews 7.3 runs: slews (limits.toml [driver] input_slews_ns), or, with the fixed
    CI sample's [direct] table holding slews_ns, those, each one of slews."""
    where = where or "KIPIN_SAMPLE"
    if table is None or "slews_ns" not in table:
        return tuple(slews)
    got = table["slews_ns"]
    if not isinstance(got, list) or not got or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in got):
        raise KipinError(f"the sample's [direct] slews_ns {got!r} is not a list of numbers", where)
    out = [x for x in got if not any(abs(float(x) - s) <= 1e-12 for s in slews)]
    if out:
        raise KipinError(f"the sample's [direct] slews_ns name {', '.join(map(str, out))}, not slews of limits.toml "
                         f"[driver] input_slews_ns {list(slews)}", where)
    if len(set(got)) != len(got):
        raise KipinError(f"the sample's [direct] slews_ns {got} name a slew twice", where)
    return tuple(sorted(float(x) for x in got))


def case_edges(st: states.State, out_edge: dict) -> list[tuple[str, tuple]]:
    """(first edge, driver input edges) of each case of one state: the driver's input edges whose
    output edge (the pin's edge) is one of the state's edges. A state of one such edge, or whose copy
    outputs are disabled when the edge starts (z_start: their level is an initial condition, which
    holds at the start of the transient only), gives one case per edge, that edge first in its deck;
    any other state one case of both edges, the rising input first."""
    ins = tuple(e for e in EDGES if out_edge[e] in st.edges)
    if not ins:
        raise KipinError(f"state {st.label()} of {st.pin} applies to no edge of the driver's output")
    if st.z_start or len(ins) == 1:
        return [(e, (e,)) for e in ins]
    return [("rise", ins)]


def plan(lib: str, copies: tuple[int, ...], slews: tuple, roles: set | None = None,
         include_left_out: bool = False, out_edge: dict | None = None) -> list[Case]:
    """Every (cell, pin, state, edges, input slew, copy count) of the cells written to lib's library
    (cells the main job left out because they missed this gate stand on the unmet list with their
    error instead, unless include_left_out); with roles, only the cells of those roles of the cell
    list ("listed", "support"). copies: the copy counts (copy_counts); out_edge: the driver's output
    edge of each input edge (driver_edges of limits.toml [driver] cell unless given)."""
    if not copies or any(isinstance(n, bool) or not isinstance(n, int) or n < 1 for n in copies):
        raise KipinError(f"copy counts {copies!r} are not whole numbers of at least 1")
    if out_edge is None:
        out_edge = driver_edges(lib, gate_limits()["driver"])
    out = []
    gone = set() if include_left_out else {r["cell"] for r in results.left_out(lib)}
    for entry in inputs.read_cells():
        cell = entry.names[lib]
        if cell in gone or (roles is not None and entry.role not in roles):
            continue
        net = combinational_info(lib, cell)
        for pin in net.inputs:
            for st in states.combinational_states(net.inputs, net.outputs, pin, net.three_state):
                for first, edges in case_edges(st, out_edge):
                    for slew in slews:
                        for n in copies:
                            out.append(Case(len(out), lib, cell, pin, st.label(), st.others, n, float(slew),
                                            edges, st.z_start, first))
    return out


def deck_groups(cases: list[Case], most_copies: int) -> list[list[Case]]:
    """The reference decks' cases: one deck per library, cell, pin, input slew and first edge, cut in
    plan order into decks of at most most_copies copies (config [direct] deck_copies_max, a count:
    an ngspice process's memory grows with the transistors it holds); a case of more copies than
    that is a deck of its own."""
    if isinstance(most_copies, bool) or not isinstance(most_copies, int) or most_copies < 1:
        raise KipinError(f"[direct] deck_copies_max {most_copies!r} is not a whole number of at least 1",
                         "config/kipin.toml")
    groups: dict = {}
    for k in cases:
        groups.setdefault((k.library, k.cell, k.pin, k.slew_ns, k.first), []).append(k)
    out = []
    for ks in groups.values():
        deck: list = []
        for k in ks:
            if deck and sum(c.copies for c in deck) + k.copies > most_copies:
                out.append(deck)
                deck = []
            deck.append(k)
        out.append(deck)
    return out


def driver_edges(lib: str, driver: str) -> dict:
    """The driver's output edge for each input edge, from its function in the kit's Liberty."""
    drv = combinational_info(lib, driver)
    if len(drv.inputs) != 1 or len(drv.outputs) != 1:
        raise KipinError(f"driver {drv.full} must have one input and one output")
    d_in, d_fn = drv.inputs[0], next(iter(drv.outputs.values()))
    after = {e: states.evaluate(d_fn, {d_in: 1 if e == "rise" else 0}) for e in EDGES}
    if after["rise"] == after["fall"]:
        raise KipinError(f"driver {drv.full} output {d_fn!r} does not follow its input")
    return {e: ("rise" if after[e] else "fall") for e in EDGES}


def timeline(th: dict, vdd: float, slew_ns: float, conf: dict, settle_key: str = "settle_ns", first: str = "rise",
             both: bool = True):
    """The input ramp of one slew, first edge `first`: each level held settle_ns after the ramp ends
    (config [direct]). With both False the transient stops where the second edge starts."""
    ramp = max(full_ramp_ns(th, slew_ns, e) for e in EDGES)
    tl = input_ramp(th, vdd, slew_ns, conf["lead_ns"], float(conf[settle_key]) + ramp, first)
    if both:
        return tl
    return dataclasses.replace(tl, stop=edge_start(tl, OPPOSITE[first]))


def edge_start(tl, edge: str) -> float:
    return tl.rise_start if edge == "rise" else tl.fall_start


def _driver_measures(step: int, tag: str, node: str, th: dict, vdd: float, d_edge: dict, transitions: bool,
                     edges: tuple = EDGES) -> tuple:
    """meas lines and {name: (what, step, tag, edge)} of the driver's delay (and output transition)
    on each of its input edges `edges`."""
    meas, names = [], {}
    for e in edges:
        nm = f"kd{step}_{tag}_{e[0]}"
        meas.append(meas_delay(nm, "drv_in", vdd * th[f"input_threshold_pct_{e}"] / 100, e,
                               node, vdd * th[f"output_threshold_pct_{d_edge[e]}"] / 100, d_edge[e]))
        names[nm] = ("delay", step, tag, e)
        if transitions and step == 2:
            o = d_edge[e]
            nm = f"kt_{tag}_{e[0]}"
            meas.append(meas_transition(nm, node, vdd * th[f"slew_lower_threshold_pct_{o}"] / 100,
                                        vdd * th[f"slew_upper_threshold_pct_{o}"] / 100, o))
            names[nm] = ("transition", step, tag, e)
    return meas, names


def _deck(lib: str, corner: inputs.Corner, title: str, slew_ns: float, conf: dict, cells: list[str], driver: str,
          body, settle_key: str, step_key: str = "max_step_ps", first: str = "rise",
          both: bool = True) -> tuple[str, dict]:
    """A deck of the driver at one input slew, its timeline opened by `first` (and stopped where the
    second edge starts unless both); body(refs, tl, th, vdd, d_edge, step) -> (instances or measures)."""
    th = thresholds(lib, corner.name)
    vdd = corner.voltage
    tl = timeline(th, vdd, slew_ns, conf, settle_key, first, both)
    refs, netlist_text = reference_nets(lib, sorted({driver, *cells}), corner.process)
    d_edge = driver_edges(lib, driver)
    instances, _ = body(refs, tl, th, vdd, d_edge, 0)
    names: dict = {}
    runs = []
    # the largest step: [direct] max_step_ps, and at fast slews max_step_ramp_fraction of the ramp
    max_step = min(float(conf[step_key]) * 1e-12,
                   float(conf["max_step_ramp_fraction"]) * min(full_ramp_ns(th, slew_ns, e) for e in EDGES) * 1e-9)
    for step, tmax in ((1, max_step), (2, max_step / 2)):
        _, (meas, nm) = body(refs, tl, th, vdd, d_edge, step)
        names.update(nm)
        echoes = [echo(n) for n, v in nm.items()]
        runs.append(fill(DECKS / "direct_run.sp", step=step, tstep=num(tmax), tstop=num(tl.stop * 1e-9),
                         tmax=num(tmax), measures="\n".join(meas), echoes="\n".join(echoes)))
    deck = fill(DECKS / "direct_delay.sp", title=title, transition_ns=num(slew_ns),
                models=model_lines(corner.process), includes=netlist_text, temperature=num(corner.temperature),
                vdd=num(vdd), pwl=tl.pwl, instances="\n".join(instances), runs="\n".join(runs))
    return deck, names


def driver_level(d_edge: dict, in_level: int) -> int:
    """The driver's output level with its input settled at in_level."""
    return 1 if d_edge["rise" if in_level else "fall"] == "rise" else 0


def check_points(k: Case, tl) -> list[tuple[str, float, int]]:
    """(tag, time ns, driver input level) of a case's settle checks: a case of both edges before its
    second edge and at the end; a case of one edge where that edge starts and before the next edge
    (where its transient stops)."""
    lvl0 = 0 if k.first == "rise" else 1
    second = edge_start(tl, OPPOSITE[k.first])
    if len(k.edges) == 2:
        return [("pre", second, 1 - lvl0), ("end", tl.stop - 0.01, lvl0)]
    return [("start", edge_start(tl, k.first), lvl0), ("end", min(second, tl.stop) - 0.01, 1 - lvl0)]


def copy_levels(net, k: Case, pin_level: int, at_start: bool) -> dict:
    """{output: level (0/1), or None where it is not checked} of a copy with its pin at pin_level: a
    driven output at its function's level; a disabled one at its z_start level where the measured
    edge starts (its initial condition), not checked elsewhere (it floats on its load)."""
    vals = {**dict(k.levels), k.pin: pin_level}
    z = dict(k.z_start)
    out = {}
    for o, fn in net.outputs.items():
        if states.disabled(net.three_state, o, vals):
            out[o] = z.get(o) if at_start else None
        else:
            out[o] = states.evaluate(fn, vals)
    return out


def float_levels(net, k: Case, d_edge: dict) -> dict:
    """{output: level} of each copy output of k that is disabled when its measured edge starts
    (states.start_levels): it floats on its load from an initial condition at that level."""
    if not k.z_start:
        return {}
    if len(k.edges) != 1 or k.edges[0] != k.first:
        raise KipinError(f"case {k.index} ({k.cell} {k.pin} {k.state}): a copy output that floats at the edge's "
                         "start needs its case to be of one edge, first in its deck")
    st = states.State(k.pin, tuple(k.levels), True, None, (d_edge[k.first],), tuple(k.z_start))
    start = states.start_levels(net.outputs, st, d_edge[k.first], net.three_state)
    got = {o: lvl for o, (lvl, driven) in start.items() if not driven}
    if set(got) != set(dict(k.z_start)):
        raise KipinError(f"case {k.index} ({k.cell} {k.pin} {k.state}): outputs {sorted(dict(k.z_start))} have a "
                         f"z_start level, {sorted(got)} are disabled when the edge starts")
    return got


def copy_lines(net, k: Case, j: int, d_edge: dict, load_pF: float, vdd: float) -> list[str]:
    """The instance of copy j of case k, its pin on the driver's output, the other inputs at the
    state's levels, each output loaded by load_pF; an output disabled when the edge starts floats
    on its load from its z_start level (kipin/gates/decks/direct_float.sp)."""
    conn = {k.pin: f"n{k.index}"}
    conn.update({p: ("vpwr" if v else "0") for p, v in k.levels})
    conn.update({o: f"o{k.index}_{j}_{o.lower()}" for o in net.outputs})
    lines = [instance(f"u{k.index}_{j}", net, conn)]
    floats = float_levels(net, k, d_edge)
    for o in net.outputs:
        name, node = f"{k.index}_{j}_{o.lower()}", f"o{k.index}_{j}_{o.lower()}"
        if o in floats:
            lines.append(fill(DECKS / "direct_float.sp", name=name, node=node, load=num(load_pF * 1e-12),
                              level=num(vdd if floats[o] else 0.0)).rstrip())
        else:
            lines.append(f"C{name} {node} 0 {num(load_pF * 1e-12)}")
    return lines


def spice_deck(lib: str, corner: inputs.Corner, cases: list[Case], driver: str, conf: dict, lim: dict,
               wires: dict | None = None) -> tuple[str, dict]:
    """The deck of one group of deck_groups (one library, input slew and first edge; one cell and pin
    as planned), and {meas name: (what, step, case index, ...)}."""
    slews, firsts = {k.slew_ns for k in cases}, {k.first for k in cases}
    if len(slews) != 1 or len(firsts) != 1:
        raise KipinError(f"a 7.3 deck holds one input slew and one first edge, these cases have slews "
                         f"{sorted(slews)} and first edges {sorted(firsts)}")
    slew, first = slews.pop(), firsts.pop()
    load = lim["output_load_pF"]
    cells = sorted({k.cell for k in cases})
    both = any(len(k.edges) == 2 for k in cases)

    def body(refs, tl, th, vdd, d_edge, step):
        drv = refs[driver]
        d_in, d_out = drv.inputs[0], next(iter(drv.outputs))
        lines, meas, names = [], [], {}
        for k in cases:
            net = refs[k.cell]
            if step == 0:
                lines.append(f"* case {k.index}: {k.cell} {k.pin} state {k.state} copies {k.copies} slew {k.slew_ns:g} ns "
                             f"driver input {'/'.join(k.edges)}")
                lines.append(instance(f"d{k.index}", drv, {d_in: "drv_in", d_out: f"n{k.index}"}))
                wire = (wires or {}).get(wire_key(k))
                if wire:
                    lines.append(f"Cw{k.index} n{k.index} 0 {num(wire * 1e-12)}")
                for j in range(k.copies):
                    lines += copy_lines(net, k, j, d_edge, load, vdd)
                continue
            m, n = _driver_measures(step, str(k.index), f"n{k.index}", th, vdd, d_edge, True, k.edges)
            meas += m
            names.update({nm: (w[0], w[1], k.index, w[3]) for nm, w in n.items()})
            if step == 2:
                # settled: the driver's output and the first copy's outputs (check_points, copy_levels)
                for tag, t, in_level in check_points(k, tl):
                    drv_level = driver_level(d_edge, in_level)
                    nm = f"ks_{k.index}_{tag}_d"
                    meas.append(meas_at(nm, f"n{k.index}", t))
                    names[nm] = ("settle", step, k.index, f"driver output {tag}", drv_level * vdd)
                    for o, lvl in copy_levels(net, k, drv_level, tag == "start").items():
                        if lvl is None:
                            continue
                        nm = f"ks_{k.index}_{tag}_{o.lower()}"
                        meas.append(meas_at(nm, f"o{k.index}_0_{o.lower()}", t))
                        names[nm] = ("settle", step, k.index, f"copy output {o} {tag}", lvl * vdd)
        return lines, (meas, names)

    pins = sorted({f"{k.cell}/{k.pin}" for k in cases})
    return _deck(lib, corner, f"{lib} {corner.name}, driver {driver}, input slew {slew:g} ns, first edge {first}, "
                 f"{' '.join(pins)}", slew, conf, cells, driver, body, "settle_ns", first=first, both=both)


def wire_key(k: Case) -> tuple:
    return (k.library, k.cell, k.pin, k.copies, k.state)


def sweep_caps(conf: dict) -> list[float]:
    """The swept plain capacitors (pF): config [direct] sweep_caps_pF = [least, greatest] and
    sweep_ratio, a geometric series from the least that ends at or past the greatest."""
    try:
        lo, hi = (float(x) for x in conf["sweep_caps_pF"])
        ratio = float(conf["sweep_ratio"])
    except (KeyError, TypeError, ValueError):
        raise KipinError("[direct] needs sweep_caps_pF = [least, greatest] and sweep_ratio") from None
    if not (0 < lo < hi and ratio > 1):
        raise KipinError(f"[direct] sweep_caps_pF {lo:g}..{hi:g} with ratio {ratio:g} is no series")
    n = int(np.ceil(np.log(hi / lo) / np.log(ratio)))
    return [lo * ratio ** i for i in range(n + 1)]


def sweep_deck(lib: str, corner: inputs.Corner, slew_ns: float, caps: list[float], driver: str,
               conf: dict) -> tuple[str, dict]:
    """The driver at one input slew loaded by each swept plain capacitor; {meas name: (what, step, j, edge)}."""
    def body(refs, tl, th, vdd, d_edge, step):
        drv = refs[driver]
        d_in, d_out = drv.inputs[0], next(iter(drv.outputs))
        lines, meas, names = [], [], {}
        for j, c in enumerate(caps):
            if step == 0:
                lines.append(instance(f"s{j}", drv, {d_in: "drv_in", d_out: f"w{j}"}))
                lines.append(f"Cs{j} w{j} 0 {num(c * 1e-12)}")
                continue
            m, n = _driver_measures(step, f"s{j}", f"w{j}", th, vdd, d_edge, False)
            meas += m
            names.update({nm: (w[0], w[1], j, w[3]) for nm, w in n.items()})
            if step == 2:
                for tag, t, last in (("pre", tl.fall_start, "rise"), ("end", tl.stop - 0.01, "fall")):
                    nm = f"kss_{j}_{tag}"
                    meas.append(meas_at(nm, f"w{j}", t))
                    names[nm] = ("settle", step, j, f"output {tag}", (1 if d_edge[last] == "rise" else 0) * vdd)
        return lines, (meas, names)

    return _deck(lib, corner, f"{lib} {corner.name}, driver {driver} alone, input slew {slew_ns:g} ns, "
                 f"{len(caps)} plain capacitors {caps[0]:.4g}..{caps[-1]:.4g} pF", slew_ns, conf, [], driver, body,
                 "sweep_settle_ns", "sweep_max_step_ps")


def _checked(names: dict, values: dict, conv_rel: float, settle_frac: float, vdd: float, label) -> tuple[dict, set, list]:
    """{(id, edge): fine delay} of delays that agree between the steps, the ids and edges that failed
    a check, and the reasons. label(id) names an item in a reason."""
    problems, bad = [], set()
    for nm, what in names.items():
        if nm not in values:
            problems.append(f"ngspice gave no {nm} ({what[0]}) for {label(what[2])}")
            if what[0] == "settle":
                bad.update({(what[2], "rise"), (what[2], "fall")})
            elif what[0] == "delay":
                bad.add((what[2], what[3]))
        elif what[0] == "settle" and abs(values[nm] - what[4]) > settle_frac * vdd:
            problems.append(f"{label(what[2])}: {what[3]} is {values[nm]:.4g} V, not within {settle_frac:g} of the "
                            f"supply of {what[4]:.4g} V")
            bad.update({(what[2], "rise"), (what[2], "fall")})
    delays = {}
    coarse = {(w[2], w[3]): values.get(nm) for nm, w in names.items() if w[0] == "delay" and w[1] == 1}
    fine = {(w[2], w[3]): values.get(nm) for nm, w in names.items() if w[0] == "delay" and w[1] == 2}
    for key, f in fine.items():
        c = coarse.get(key)
        if key in bad or c is None or f is None:
            continue
        if f <= 0:
            problems.append(f"{label(key[0])} {key[1]}: delay {f:.4g} s is not positive")
            continue
        if abs(c - f) > conv_rel * abs(f):
            problems.append(f"{label(key[0])} {key[1]}: delay changed from {c * 1e12:.4f} to {f * 1e12:.4f} ps when "
                            "the time step was halved")
            continue
        delays[key] = f
    return delays, bad, problems


def spice_figures(cases: list[Case], names: dict, values: dict, conv_rel: float, settle_frac: float, vdd: float,
                  derate: float) -> tuple[list[SpicePoint], list[str]]:
    """ngspice delays of the finer step, each agreeing with the coarser within conv_rel, every
    output settled, with the transition at the loaded pins (Liberty value: the slew-threshold time
    over derate); a point that fails is absent and its reason is returned."""
    by_index = {k.index: k for k in cases}

    def label(i):
        k = by_index[i]
        return f"{k.library} {k.cell} {k.pin} {k.state} x{k.copies} slew {k.slew_ns:g} ns"

    delays, _, problems = _checked(names, values, conv_rel, settle_frac, vdd, label)
    out = []
    for k in cases:
        for e in k.edges:
            d = delays.get((k.index, e))
            if d is None:
                continue
            tr = values.get(f"kt_{k.index}_{e[0]}")
            if tr is None or not tr > 0:
                problems.append(f"{label(k.index)} {e}: no transition at the loaded pins")
                continue
            out.append(SpicePoint(k.library, k.cell, k.pin, k.copies, e, k.state, d * 1e9, k.slew_ns,
                                  tr * 1e9 / derate))
    return out, problems


def sweep_figures(caps: list[float], names: dict, values: dict, conv_rel: float, settle_frac: float,
                  vdd: float) -> tuple[dict, list[str]]:
    """{edge: [(capacitor pF, delay ns), ...]} of the sweep's points that passed, and the reasons of
    those that did not (a sweep with a gap is judged by its caller)."""
    delays, _, problems = _checked(names, values, conv_rel, settle_frac, vdd, lambda j: f"sweep capacitor {caps[j]:.6g} pF")
    out = {e: [(caps[j], delays[(j, e)] * 1e9) for j in range(len(caps)) if (j, e) in delays] for e in EDGES}
    return out, problems
