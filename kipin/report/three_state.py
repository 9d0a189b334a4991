"""The report's section "Three-state outputs": Kipin's definitions (kipin/report/three_state.md, with
config/kipin.toml [three_state] filled in), then for every cell of the cell list with a three-state
output (the kit's Liberty three_state function): its pins' capacitance per edge and state kind from
the results files, and its enable and disable delays at the first and last input transitions (and,
for the enable tables, the first and last loads) of the written Liberty. Nothing is measured here."""
from __future__ import annotations

from pathlib import Path

from .. import inputs
from . import read, tables, written_lib
from .context import Ctx
from .text import fF, included, table

TEXT = Path(__file__).with_name("three_state.md")
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")
CAP_HEAD = ["cell", "pin", "edge", "state kind", "states", "total (mean)", "total least .. greatest", "Miller signs"]
DELAY_HEAD = ["cell", "arc", "timing_type", "timing_sense", "table", "input transition (ns)", "load (pF)",
              "delay (ps)"]


def definitions() -> list[str]:
    from ..characterise import disable_fraction

    f = disable_fraction()      # a missing or bad [three_state] setting is a KipinError naming the file
    return included(TEXT, disable_current_fraction=f"{f:g}", disable_current_percent=f"{f * 100:g} %")


def three_state_cells(c: Ctx, lib: str) -> list[str]:
    """The cells of the cell list whose kit Liberty gives an output a three_state function."""
    from ..netlists import kit

    return [e.names[lib] for e in c.cells if kit.cell_info(lib, e.names[lib]).three_state]


def corner_points(t: written_lib.Table) -> list[tuple]:
    """(input transition, load or None, value) at the first and last input transitions and, in a 2-D
    table, at its first and last loads."""
    rows = [0, len(t.index_1) - 1]
    if t.index_2 is None:
        return [(t.index_1[i], None, t.values[0][i]) for i in rows]
    return [(t.index_1[i], t.index_2[j], t.values[i][j]) for i in rows for j in (0, len(t.index_2) - 1)]


def delay_rows(cell: str, arcs: list[written_lib.ArcRow]) -> list[list]:
    out = []
    for a in arcs:
        if a.timing_type not in THREE_STATE_TYPES:
            continue
        for name in ("cell_rise", "cell_fall"):
            if name not in a.tables:
                out.append([cell, f"{a.related_pin}->{a.output}", a.timing_type, a.sense or "-", name, "absent", "", ""])
                continue
            for slew, load, v in corner_points(a.tables[name]):
                out.append([cell, f"{a.related_pin}->{a.output}", a.timing_type, a.sense or "-", name, f"{slew:g}",
                            "- (indexed by input transition alone)" if load is None else f"{load:g}",
                            f"{v * 1e3:.2f}"])
    return out


def negative_disable(cell: str, arcs: list[written_lib.ArcRow]) -> list[str]:
    """Each disable table's input transitions whose written delay is below zero, e.g.
    "einvp_1 TE->Z cell_rise at 0.71, 1, 1.5 ns (least -9.68 ps)"."""
    out = []
    for a in arcs:
        if a.timing_type != "three_state_disable":
            continue
        for name, t in a.tables.items():
            if not name.startswith("cell_") or t.index_2 is not None:
                continue
            neg = [(s, v) for s, v in zip(t.index_1, t.values[0]) if v < 0]
            if neg:
                out.append(f"{cell} {a.related_pin}->{a.output} {name} at {', '.join(f'{s:g}' for s, _ in neg)} ns "
                           f"(least {min(v for _, v in neg) * 1e3:.2f} ps)")
    return out


def cap_rows(c: Ctx, lib: str, kind: str, cell: str, ref_slews: dict, rel: float) -> list[list]:
    d = c.data[(lib, kind, cell)]
    if d is None:
        return [[cell, "-", "-", "-", "not run: no results file", "", "", ""]]
    pins = read.input_pins(lib, cell, d)
    k = tables.kind_totals(tables.state_parts([(cell, 0, p, v) for p, v in pins], ref_slews, rel))
    rows = [[cell, p, "-", "-", "absent: no entry in the results file", "", "", ""] for p, v in pins if v is None]
    for r in k.itertuples(index=False):
        rows.append([cell, r.pin, r.edge, r.kind, r.states, fF(r.total),
                     f"{fF(r.total_least)} .. {fF(r.total_greatest)}", r.signs])
    for p, v in pins:
        if v is not None and p not in set(k["pin"]):
            rows.append([cell, p, "-", "-", "no records at the reference slews", "", "", ""])
            c.missing.append(f"three-state capacitance of {lib} {kind} {cell} pin {p}: no records at the reference slews")
    return rows


def library_part(c: Ctx, lib: str, w: written_lib.Written | None, ref_slews: dict, ref_text: str,
                 rel: float) -> list[str]:
    cells = three_state_cells(c, lib)
    L = [f"### {lib}", ""]
    if not cells:
        return L + ["No cell of the cell list has a three-state output in the kit's Liberty of this library.", ""]
    L += [f"Capacitance (fF) of every input pin of {', '.join(cells)} per edge and state kind, at the reference slew "
          f"of the edge ({ref_text}): the states of that kind, the mean, least and greatest total (the 5.1 figure) "
          f"over them and their Miller signs within resolution. {c.source()}", ""]
    for kind in inputs.library(lib)["kinds"]:
        written = " (the written kind)" if kind == inputs.library(lib)["written_kind"] else ""
        L += [f"#### {lib}, {kind}{written}", ""]
        L += table(CAP_HEAD, [r for cell in cells for r in cap_rows(c, lib, kind, cell, ref_slews, rel)]) + [""]
    L += ["Enable and disable delays at the first and last input transitions of each table (and, for the "
          "enable tables, its first and last loads), as written.", ""]
    if w is None:
        why, _ = written_lib.absent_why(w, lib, c.corner, "")
        c.missing.append(f"three-state delays of {lib}: {why}")
        return L + [f"**Not made**: {why}.", ""]
    L += [w.source(), ""]
    rows, neg = [], []
    for cell in cells:
        if cell not in w.cells:
            why, miss = written_lib.absent_why(w, lib, c.corner, cell)
            rows.append([cell, "-", "-", "-", "-", why, "", ""])
            if miss:
                c.missing.append(f"three-state delays of {lib} {cell}: {why}")
            continue
        arcs = written_lib.arcs(w.cells[cell], str(w.path))
        mine = delay_rows(cell, arcs)
        for tt in THREE_STATE_TYPES:
            if not any(a.timing_type == tt for a in arcs):
                rows.append([cell, "-", tt, "-", "-", "**no such arc in the written cell**", "", ""])
                c.missing.append(f"three-state delays of {lib} {cell}: no {tt} arc in {w.path}")
        if any(r[5] == "absent" for r in mine):
            c.missing.append(f"three-state delays of {lib} {cell}: a cell_rise or cell_fall table is absent")
        rows += mine
        neg += negative_disable(cell, arcs)
    return L + table(DELAY_HEAD, rows) + ["", "Disable delays below zero in the written tables: "
                                          + ("; ".join(neg) if neg else "none") + ".", ""]


def section(c: Ctx, written: dict, ref_slews: dict, ref_text: str) -> list[str]:
    rel = inputs.limits()["measure"]["convergence_rel"]
    L = ["## Three-state outputs", ""] + definitions() + [""]
    for lib in c.libs:
        L += library_part(c, lib, written.get(lib), ref_slews, ref_text, rel)
    return L
