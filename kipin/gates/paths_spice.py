"""The ngspice side of gate 7.4 (kipin/gates/paths_gate.py): the transistor deck of the paths
(kipin/gates/decks/path_*.sp) and the path delays read from it.

Each path is its cells in series from an ideal ramp at path_in, each stage's side inputs tied to the
supply or ground at the stage's levels, every net between two stages loaded by the path's fanout of
copies of the next stage's pin (the copies off the path held at the same levels, each output loaded
by [direct] fanout_output_load_pF), the last stage loaded by the path's load. One deck per input
slew (the paths of one deck share their input); both input edges; the whole run twice, the second
at half the largest time step. For sky130_fd_sc_hdll the kit's CDL
is read by the gates' own reader (kipin/gates/refnet.py through kipin/gates/cellnets.py), as in 7.3."""
from __future__ import annotations

from .. import inputs
from ..errors import KipinError
from . import cellnets, common, spice_ref
from .common import EDGES
from .paths_def import SpicePath, TimedPath, path_grid


def held_text(s) -> str:
    """A stage with every side input's level, for the deck's comments and the gate's report."""
    return f"{s.cell}.{s.pin}" + (f" ({' '.join(f'{q}={v}' for q, v in s.held)})" if s.held else "")


def spice_deck(lib: str, corner: inputs.Corner, tps: list[TimedPath], conf: dict) -> tuple[str, dict]:
    """The deck of paths of one input slew (KipinError if they have several) and its measure names."""
    th = common.thresholds(lib, corner.name)
    vdd = corner.voltage
    slews = sorted({p.slew_ns for p in tps})
    if len(slews) != 1:
        raise KipinError(f"{lib}: one 7.4 deck holds paths of one input slew, not {slews}")
    slew = slews[0]
    fan_load = path_grid(conf)[2]
    tl = common.input_ramp(th, vdd, slew, conf["lead_ns"], conf["settle_ns"])
    # hdll: the kit's CDL read by the gates' own reader, not Kipin's conversion (as in 7.3)
    nets, netlist_text = cellnets.reference_nets(lib, sorted({s.cell for p in tps for s in p.stages}),
                                                 corner.process)
    lines, names, runs = [], {}, []
    for i, p in enumerate(tps):
        lines.append(f"* path {p.name}: {' -> '.join(held_text(s) for s in p.stages)}, fanout {p.fanout}, "
                     f"load {p.load_pF} pF")
        node = "path_in"
        for j, s in enumerate(p.stages):
            out = f"p{i}_s{j}"
            held = {q: ("vpwr" if v else "0") for q, v in s.held}
            lines.append(cellnets.instance(f"p{i}_{j}", nets[s.cell], {s.pin: node, s.output: out, **held}))
            # the copies off the path on the net between stages (none on the path's input)
            for k in range(1, p.fanout if j > 0 else 1):
                xo = f"p{i}_s{j}_x{k}"
                lines.append(cellnets.instance(f"p{i}_{j}_x{k}", nets[s.cell], {s.pin: node, s.output: xo, **held}))
                lines.append(f"Cx{i}_{j}_{k} {xo} 0 {common.num(fan_load * 1e-12)}")
            node = out
        lines.append(f"Cload{i} {node} 0 {common.num(p.load_pF * 1e-12)}")
    max_step = conf["max_step_ps"] * 1e-12
    for step, tmax in ((1, max_step), (2, max_step / 2)):
        meas = []
        for i, p in enumerate(tps):
            last = f"p{i}_s{len(p.stages) - 1}"
            for e in EDGES:
                oe = p.edges(e)[-1]
                nm = f"pd{step}_{i}_{e[0]}"
                meas.append(spice_ref.meas_delay(nm, "path_in", vdd * th[f"input_threshold_pct_{e}"] / 100, e,
                                          last, vdd * th[f"output_threshold_pct_{oe}"] / 100, oe))
                names[nm] = ("delay", step, i, e)
            if step == 2:
                for tag, t, x in (("pre", tl.fall_start, 1), ("end", tl.stop - 0.01, 0)):
                    for j, level in enumerate(p.levels(x)):
                        nm = f"ps_{i}_{j}_{tag}"
                        meas.append(spice_ref.meas_at(nm, f"p{i}_s{j}", t))
                        names[nm] = ("settle", step, i, f"stage {j} output {tag}", level * vdd)
        echoes = [spice_ref.echo(nm) for nm, w in names.items() if w[1] == step]
        runs.append(common.fill(common.DECKS / "path_run.sp", step=step, tstep=common.num(tmax), tstop=common.num(tl.stop * 1e-9),
                            tmax=common.num(tmax), measures="\n".join(meas), echoes="\n".join(echoes)))
    deck = common.fill(common.DECKS / "path_delay.sp", title=f"{lib} {corner.name}, {len(tps)} paths",
                   transition_ns=common.num(slew), models=common.model_lines(corner.process),
                   includes=netlist_text, temperature=common.num(corner.temperature),
                   vdd=common.num(vdd), pwl=tl.pwl, instances="\n".join(lines), runs="\n".join(runs))
    return deck, names


def spice_figures(tps: list[TimedPath], names: dict, values: dict, conv_rel: float, settle_frac: float,
                  vdd: float) -> tuple[list[SpicePath], list[str]]:
    problems, bad = [], set()
    for nm, w in names.items():
        p = tps[w[2]]
        if nm not in values:
            problems.append(f"ngspice gave no {nm} ({w[0]}) for {p.library} path {p.name}")
            bad.update({(w[2], e) for e in EDGES} if w[0] == "settle" else {(w[2], w[3])})
        elif w[0] == "settle" and abs(values[nm] - w[4]) > settle_frac * vdd:
            problems.append(f"{p.library} path {p.name}: {w[3]} is {values[nm]:.4g} V, not within "
                            f"{settle_frac:g} of the supply of {w[4]:.4g} V")
            bad.update({(w[2], e) for e in EDGES})
    out = []
    for i, p in enumerate(tps):
        for e in EDGES:
            c, f = values.get(f"pd1_{i}_{e[0]}"), values.get(f"pd2_{i}_{e[0]}")
            if (i, e) in bad or c is None or f is None:
                continue
            if f <= 0:
                problems.append(f"{p.library} path {p.name} {e}: delay {f:.4g} s is not positive")
            elif abs(c - f) > conv_rel * abs(f):
                problems.append(f"{p.library} path {p.name} {e}: delay changed from {c * 1e12:.4f} to "
                                f"{f * 1e12:.4f} ps when the time step was halved")
            else:
                out.append(SpicePath(p.library, p.name, e, f * 1e9))
    return out, problems
