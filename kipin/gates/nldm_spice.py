"""The reference side of the gate of section 7.5 for NLDM tables: the gate's own ngspice deck of one
cell (kipin/gates/decks/nldm_check.sp, nldm_run.sp) and the figures read from its `meas` results.

One instance of the cell per part of an arc (kipin/gates/nldm_plan.py), input edge and point; its
input an ideal ramp that makes that one edge after lead_ns, from the level before the edge, whose
0-100 % time comes from the point's Liberty transition through the header's slew thresholds and
slew_derate_from_library; the other inputs tied to the part's levels. Every edge starts from ngspice's
operating point at the levels before it: the internal nodes of a cell hold no history of an earlier
edge. (A deck that made the falling edge 8 ns after a rising one left the node between the two PMOS
pairs of sky130_fd_sc_hdll a22oi_1 at 0.70 V at 6 ns and 0.66 V at 12.2 ns, still falling by
subthreshold leakage, and that cell's rise_transition at its grid points 0.7 and 1.5 ns, 0.0005 pF
came out 4.7 % and 4.0 % above the written table; an edge from the operating point is what a table
entry describes.) The instance's output, by the arc's timing_type:
- combinational: a plain capacitor of the point's load;
- three_state_enable: a plain capacitor of the point's load and `.ic` at the level opposite the one
  the enabling edge drives it to (the output is disabled before the edge);
- three_state_disable: an ideal voltage source at the rail opposite the output's driven level; the
  delay runs from the input's crossing of its delay threshold to the time the source's current has
  fallen to config [three_state] disable_current_fraction of its value when the edge starts, and the
  transition is the time from the current's crossing of the header's upper slew threshold of the
  output edge (0 -> Z rise, 1 -> Z fall) to its crossing of the lower one, each as a fraction of its
  value when the edge starts; both measured by ngspice `meas` on that current.
The cell's other outputs carry the specification's fixed load (section 5.1). Delays use the header's
delay thresholds, transitions its slew thresholds (the window's time divided by
slew_derate_from_library is the Liberty transition, of a voltage or of a disable's current). Each
transient runs at two largest time steps whose figures must agree within the specification's
convergence limit (section 5.5).
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import inputs, paths, states
from ..errors import KipinError
from .cellnets import instance, reference_nets
from .common import DECKS, fill, full_ramp_ns, model_lines, num, thresholds
from .nldm_plan import Arc, Inst
from .nldm_verdict import SpiceFig
from .spice_ref import echo, meas_at, meas_delay, meas_transition


# the end levels of a combinational instance are read this long (ns) before the input's last breakpoint
END_BEFORE_NS = 0.01


def inst_label(a: Arc, k: Inst, e: str = "") -> str:
    """Text of one instance (e: unused, the instance's own input edge is named)."""
    return f"{a.label()} state {a.parts[k.part].state.label()} at {k.slew_ns:g} ns, {k.load_pF:g} pF input {k.edge}"


@dataclass(frozen=True)
class EdgeRamp:
    start: float         # ns: the edge's ramp starts
    stop: float          # ns: the input's last breakpoint
    pwl: str             # PWL pairs (s, V)


def edge_ramp(th: dict, vdd: float, transition_ns: float, edge: str, lead_ns: float, settle_ns: float) -> EdgeRamp:
    """The input of one edge: at the level before it until lead_ns, a linear ramp of the Liberty
    transition (breakpoints where it crosses the slew thresholds and the delay threshold), then held
    settle_ns from the ramp's start."""
    full = full_ramp_ns(th, transition_ns, edge)
    if full >= settle_ns:
        raise KipinError(f"ramp of {full} ns does not fit in settle_ns {settle_ns}", paths.CONFIG / "kipin.toml")
    fracs = sorted({0.0, 1.0, th[f"slew_lower_threshold_pct_{edge}"] / 100, th[f"slew_upper_threshold_pct_{edge}"] / 100,
                    th[f"input_threshold_pct_{edge}"] / 100})
    level = (lambda f: f) if edge == "rise" else (lambda f: 1.0 - f)
    pts = [(0.0, level(0.0))] + [(lead_ns + f * full, level(f)) for f in fracs] + [(lead_ns + settle_ns, level(1.0))]
    return EdgeRamp(lead_ns, lead_ns + settle_ns, " ".join(f"{num(t * 1e-9)} {num(v * vdd)}" for t, v in pts))


def _elements(a: Arc, k: Inst, net, ramp: EdgeRamp, lim: dict, vdd: float) -> list[str]:
    """The lines of one instance: its input source, the cell and each output's termination."""
    part = a.parts[k.part]
    i = k.index
    lines = [f"* point {i}: {a.label()} state {part.state.label()}, input {k.edge}, {num(k.slew_ns)} ns, "
             + (f"{num(k.load_pF)} pF" if a.timing_type != "three_state_disable" else "output held"),
             f"Vin{i} in{i} 0 PWL({ramp.pwl})"]
    conn = {a.pin: f"in{i}", **{p: ("vpwr" if v else "0") for p, v in part.state.others}}
    conn.update({o: f"o{i}_{o.lower()}" for o in net.outputs})
    lines.append(instance(f"u{i}", net, conn))
    for o in net.outputs:
        node = f"o{i}_{o.lower()}"
        if o != a.output:
            lines.append(f"C{i}_{o.lower()} {node} 0 {num(lim['output_load_pF'] * 1e-12)}")
        elif a.timing_type == "three_state_disable":
            lines.append(f"Vh{i} {node} 0 {num(part.level * vdd)}")
        else:
            lines.append(f"C{i}_{o.lower()} {node} 0 {num(k.load_pF * 1e-12)}")
            if a.timing_type == "three_state_enable":
                lines.append(f".ic v({node})={num(part.level * vdd)}")
    return lines


def _current_transition(name: str, i: int, start_current: str, falls: str, start_ns: float, upper: float,
                        lower: float) -> list[str]:
    """The lines that measure the transition of the current into holding source vh<i>: from its
    crossing of upper to its crossing of lower (fractions of start_current, the meas result of its
    value when the edge starts), both crossings in the direction falls ("fall" where the current is
    positive, "rise" where it is negative: its size falls), searched from start_ns."""
    hi, lo = f"u{name}", f"l{name}"
    td = num(start_ns * 1e-9)
    return [f"let {hi} = {start_current} * {num(upper)}", f"let {lo} = {start_current} * {num(lower)}",
            f"meas tran {name} trig i(vh{i}) val=$&{hi} {falls}=1 td={td} targ i(vh{i}) val=$&{lo} {falls}=1 td={td}"]


def _measures(a: Arc, k: Inst, net, ramp: EdgeRamp, th: dict, vdd: float, step: int, fraction: float,
              names: dict) -> list[str]:
    """The meas lines of one instance at one time step; names gets what each result is."""
    part, i, e = a.parts[k.part], k.index, k.edge
    oe = dict(part.edges)[e]
    node = f"o{i}_{a.output.lower()}"
    trig = vdd * th[f"input_threshold_pct_{e}"] / 100
    out = []
    if a.timing_type == "three_state_disable":
        # the current the cell drives into the source: positive (into the node) when the source holds 0
        h, k_, d, tn = (f"{x}{step}_{i}_{e[0]}" for x in "hkdt")
        out.append(f"meas tran {h} find i(vh{i}) at={num(ramp.start * 1e-9)}")
        names[h] = ("current", step, i, e, 1 if part.level == 0 else -1)
        out.append(f"let {k_} = {h} * {num(fraction)}")
        falls = "fall" if part.level == 0 else "rise"
        out.append(f"meas tran {d} trig v(in{i}) val={num(trig)} {e}=1 "
                   f"targ i(vh{i}) val=$&{k_} {falls}=1 td={num(ramp.start * 1e-9)}")
        names[d] = ("delay", step, i, e)
        out += _current_transition(tn, i, h, falls, ramp.start, th[f"slew_upper_threshold_pct_{oe}"] / 100,
                                   th[f"slew_lower_threshold_pct_{oe}"] / 100)
        names[tn] = ("transition", step, i, e)
        return out
    nm = f"d{step}_{i}_{e[0]}"
    out.append(meas_delay(nm, f"in{i}", trig, e, node, vdd * th[f"output_threshold_pct_{oe}"] / 100, oe))
    names[nm] = ("delay", step, i, e)
    nm = f"t{step}_{i}_{e[0]}"
    out.append(meas_transition(nm, node, vdd * th[f"slew_lower_threshold_pct_{oe}"] / 100,
                               vdd * th[f"slew_upper_threshold_pct_{oe}"] / 100, oe))
    names[nm] = ("transition", step, i, e)
    if a.timing_type == "combinational":
        fn = net.outputs[a.output]
        before, after = (0, 1) if e == "rise" else (1, 0)
        levels = [states.evaluate(fn, {**part.state.levels(), a.pin: x}) for x in (before, after)]
    else:
        # enable: disabled at its .ic level before the edge, driven to the other level after it
        levels = [part.level, 1 - part.level]
    for tag, t, level in (("pre", ramp.start, levels[0]), ("end", ramp.stop - END_BEFORE_NS, levels[1])):
        nm = f"s{step}_{i}_{tag}"
        out.append(meas_at(nm, node, t))
        names[nm] = ("settle", step, i, f"output {a.output} {tag}", level * vdd)
    return out


def spice_deck(lib: str, corner: inputs.Corner, cell: str, arcs: list[Arc], insts: list[Inst], conf: dict,
               lim: dict, fraction: float, max_step_ps: float) -> tuple[str, dict, float]:
    """The deck of instances of one cell of lib, {meas name: what it is} and the header's
    slew_derate_from_library.

    fraction: config [three_state] disable_current_fraction; max_step_ps: the largest time step of the
    first transient (the second runs at half of it)."""
    th = thresholds(lib, corner.name)
    vdd = corner.voltage
    if not insts:
        raise KipinError(f"{lib} {cell}: no point to simulate")
    before = float(conf["stop_before_ns"])
    if not 0 < before < END_BEFORE_NS:
        raise KipinError(f"[nldm_gate] stop_before_ns {before} is not between 0 and the {END_BEFORE_NS} ns before the "
                         "input's last breakpoint at which the end levels are read", paths.CONFIG / "kipin.toml")
    refs, netlist_text = reference_nets(lib, [cell], corner.process)
    net = refs[cell]
    ramps = {k.index: edge_ramp(th, vdd, k.slew_ns, k.edge, float(conf["lead_ns"]), float(conf["settle_ns"]))
             for k in insts}
    lines, names, runs = [], {}, []
    for k in insts:
        lines += _elements(arcs[k.arc], k, net, ramps[k.index], lim, vdd)
    stop = max(r.stop for r in ramps.values()) - before
    max_step = max_step_ps * 1e-12
    for step, tmax in ((1, max_step), (2, max_step / 2)):
        meas = []
        for k in insts:
            meas += _measures(arcs[k.arc], k, net, ramps[k.index], th, vdd, step, fraction, names)
        echoes = [echo(nm) for nm, w in names.items() if w[1] == step]
        runs.append(fill(DECKS / "nldm_run.sp", step=step, tstep=num(tmax), tstop=num(stop * 1e-9),
                         tmax=num(tmax), measures="\n".join(meas), echoes="\n".join(echoes)))
    deck = fill(DECKS / "nldm_check.sp", title=f"{lib} {corner.name}, {net.full}, {len(insts)} points",
                models=model_lines(corner.process), includes=netlist_text, temperature=num(corner.temperature),
                vdd=num(vdd), instances="\n".join(lines), runs="\n".join(runs))
    return deck, names, th["slew_derate_from_library"]


def _bad_points(arcs: list[Arc], insts: list[Inst], names: dict, values: dict, settle_frac: float,
                vdd: float) -> tuple[set, list[str]]:
    """(instance, edge) pairs whose run did not give what a figure needs, and why."""
    by_index = {k.index: k for k in insts}
    problems, bad = [], set()
    for nm, w in names.items():
        k = by_index[w[2]]
        a = arcs[k.arc]
        every = {(k.index, k.edge)}
        if nm not in values:
            problems.append(f"undecided {inst_label(a, k)}: ngspice gave no {nm} ({w[0]})")
            bad.update(every if w[0] == "settle" else {(k.index, w[3])})
        elif w[0] == "settle" and abs(values[nm] - w[4]) > settle_frac * vdd:
            problems.append(f"undecided {inst_label(a, k)}: {w[3]} is {values[nm]:.4g} V at step {w[1]}, not within "
                            f"{settle_frac:g} of the supply of {w[4]:.4g} V")
            bad.update(every)
        elif w[0] == "current" and not values[nm] * w[4] > 0:
            problems.append(f"undecided {inst_label(a, k, w[3])}: the current into the holding source before the "
                            f"edge is {values[nm]:.4g} A at step {w[1]}: not a cell driving against it")
            bad.add((k.index, w[3]))
    return bad, problems


def spice_figures(arcs: list[Arc], insts: list[Inst], names: dict, values: dict, conv_rel: float,
                  settle_frac: float, vdd: float, derate: float) -> tuple[list[SpiceFig], list[str]]:
    """Delay and Liberty transition of the finer step at each instance and measured input edge, each
    agreeing with the coarser step within conv_rel, the transition positive, the output settled, a
    disable's current of the sign of the cell driving; a point failing any is absent and its reason
    returned."""
    bad, problems = _bad_points(arcs, insts, names, values, settle_frac, vdd)
    out = []
    for k in insts:
        a = arcs[k.arc]
        part = a.parts[k.part]
        wanted = (("delay", "d"), ("transition", "t"))
        for e in (k.edge,):
            if (k.index, e) in bad:
                continue
            figs = {}
            for what, tag in wanted:
                coarse, fine = values.get(f"{tag}1_{k.index}_{e[0]}"), values.get(f"{tag}2_{k.index}_{e[0]}")
                if coarse is None or fine is None:
                    continue
                if what == "transition" and fine <= 0:
                    # a delay may be negative (the output crosses its threshold before the input does)
                    problems.append(f"undecided {inst_label(a, k, e)}: {what} {fine:.4g} s is not positive")
                elif abs(coarse - fine) > conv_rel * abs(fine):
                    problems.append(f"undecided {inst_label(a, k, e)}: {what} changed from {coarse * 1e12:.4f} to "
                                    f"{fine * 1e12:.4f} ps when the time step was halved")
                else:
                    figs[what] = fine * 1e9
            if len(figs) == len(wanted):
                out.append(SpiceFig(a.library, a.cell, a.pin, a.output, a.timing_type, a.group, part.state.label(), e,
                                    k.slew_ns, k.load_pF, figs["delay"], figs["transition"] / derate))
    return out, problems
