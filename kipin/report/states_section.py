"""The report's section "Sensitising states, pin by pin" (the specification, section 5.2): for every
input pin, every state kipin.states.combinational_states gives it (three-state outputs included: a
state of a three-state pin may apply to one edge only) with the edges it applies to, switching or held,
and per edge whether the results file holds records of it (simulated) or lists it as skipped with its
reason. A state that is neither, or a record of a state the function does not have, is missing."""
from __future__ import annotations

from .. import inputs, states
from . import read
from .context import Ctx
from .figures import REPORT_COMMAND
from .read import EDGES
from .text import table

HEAD = ["cell", "pin", "state", "edges", "state kind", "rise", "fall"]
NEITHER = "**neither simulated nor listed as skipped**"


def edge_outcome(st: states.State, edge: str, pd_: dict) -> str | None:
    """One state's outcome on one edge from the pin's results: "-" where the state does not apply to the
    edge, "simulated at N slews", "skipped: reason", or None where it is neither."""
    if edge not in st.edges:
        return "-"
    label = st.label()
    slews = {r["slew_ns"] for r in pd_["records"] if r["state"] == label and r["edge"] == edge}
    if slews:
        return f"simulated at {len(slews)} slew{'s' if len(slews) != 1 else ''}"
    why = [s["reason"] for s in pd_["skipped"] if s["state"] == label and s.get("edge", edge) == edge]
    return f"skipped: {'; '.join(why)}" if why else None


def pin_rows(cell: str, pin: str, every: list[states.State], pd_: dict) -> tuple[list[list], list[str]]:
    """The rows of one pin and what is missing: a state neither simulated nor skipped on an edge it
    applies to, and records or skipped entries of states the function does not have."""
    rows, missing = [], []
    for st in every:
        outs = [edge_outcome(st, e, pd_) for e in EDGES]
        for e, o in zip(EDGES, outs):
            if o is None:
                missing.append(f"{cell} pin {pin} state {st.label()} {e}: neither simulated nor listed as skipped")
        rows.append([cell, pin, st.label(), ", ".join(st.edges), "switching" if st.switching else "held"]
                    + [NEITHER if o is None else o for o in outs])
    known = {st.label() for st in every}
    for label in sorted(({r["state"] for r in pd_["records"]} | {s["state"] for s in pd_["skipped"]}) - known):
        rows.append([cell, pin, label, "-", "not a state of the cell's function", "**stray**", "**stray**"])
        missing.append(f"{cell} pin {pin}: records or skipped entries of {label}, not a state of the cell's function")
    return rows, missing


def cell_states(lib: str, cell: str):
    """(inputs, {pin: [State]}) of a cell from the kit's function strings, or a reason why none."""
    from ..netlists import kit

    info = kit.cell_info(lib, cell)
    if info.kind_of_cell == "sequential":
        return None, "the states of a sequential cell (stored state, clock level) are not built in kipin.states"
    return {p: states.combinational_states(info.inputs, info.outputs, p, info.three_state or None)
            for p in info.inputs}, ""


def section(c: Ctx) -> list[str]:
    L = ["## Sensitising states, pin by pin (section 5.2)", "",
         "For every input pin, every state of kipin.states.combinational_states (the other inputs' levels "
         "from the kit's function strings, and for a three-state output disabled when the edge starts the "
         "level it sits at, Z=0 or Z=1), the edges it applies to (a state of an enable pin may apply to one "
         "edge only), switching or held, and per edge what the results file holds: records (simulated, at "
         "how many slews) or a skipped entry with its reason. The states are enumerated by "
         f"`{REPORT_COMMAND}` at commit {c.made_at}; the records and skipped entries are the results files'. "
         + c.source(), ""]
    for lib in c.libs:
        for kind in inputs.library(lib)["kinds"]:
            L += [f"### {lib}, {kind}", ""]
            rows = []
            for e in c.cells:
                cell = e.names[lib]
                d = c.data[(lib, kind, cell)]
                if d is None:
                    rows.append([cell, "-", "-", "-", "-", "not run: no results file", ""])
                    continue
                every, why = cell_states(lib, cell)
                if every is None:
                    rows.append([cell, "-", "-", "-", "-", f"**not listed**: {why}", ""])
                    c.missing.append(f"states of {lib} {kind} {cell}: {why}")
                    continue
                for pin, pd_ in read.input_pins(lib, cell, d):
                    if pd_ is None or pin not in every:
                        rows.append([cell, pin, "-", "-", "-", "absent: no entry in the results file"
                                     if pd_ is None else "not an input of the kit's cell", ""])
                        c.missing.append(f"states of {lib} {kind} {cell} pin {pin}: "
                                         + ("no entry in the results file" if pd_ is None else "not a kit input"))
                        continue
                    r, miss = pin_rows(cell, pin, every[pin], pd_)
                    rows += r
                    c.missing += [f"states of {lib} {kind} {m}" for m in miss]
            L += table(HEAD, rows)
            L.append("")
    return L
