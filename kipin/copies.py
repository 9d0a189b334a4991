"""Decks of copies of one cell and their convergence driver, shared by the measurement of pin
capacitance (kipin/characterise.py, sections 5.1-5.5) and of NLDM timing (kipin/timing.py, 5.7):
the header's thresholds, each copy's connections and output terminations, the deck from the
templates, and the driver that halves the time step until each figure converges (section 5.5).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import decks, inputs, measure, ngspice, states
from .errors import RunFailed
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
