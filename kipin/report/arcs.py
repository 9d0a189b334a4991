"""The report's section "Timing arcs and senses": Kipin's choice of arcs (kipin/report/timing_arcs.md),
then per library every cell's timing arcs as the written Liberty holds them (related pin, timing_type,
timing_sense, when, tables), the pins whose per-state arcs differ in sense, and each cell's grid
against the rule of config/kipin.toml [nldm] and [nldm.compact] with its fragment's size (section 6.1).
Read from the written libraries (kipin.report.written_lib); nothing is measured here."""
from __future__ import annotations

from pathlib import Path

from .. import inputs, paths
from ..errors import KipinError
from . import written_lib
from .context import Ctx
from .text import included, table

TEXT = Path(__file__).with_name("timing_arcs.md")
ARC_HEAD = ["cell", "output", "related pin", "timing_type", "timing_sense", "when", "tables"]
GRID_HEAD = ["cell", "timing arcs", "grid by the rule (slews x loads)", "grid written", "1-D tables written",
             "fragment bytes", "fragment made by"]


def grid_conf() -> dict:
    """config [nldm] with its [nldm.compact] table; a missing compact table is a KipinError."""
    conf = inputs.settings()["nldm"]
    comp = conf.get("compact")
    if not isinstance(comp, dict) or not all(k in comp for k in ("above_arcs", "slews_ns", "loads_pF")):
        raise KipinError("[nldm.compact] with above_arcs, slews_ns and loads_pF is missing: the report cannot "
                         "state the grid rule", paths.CONFIG / "kipin.toml")
    return conf


def shape_text(shape: tuple) -> str:
    return " x ".join(str(n) for n in shape)


def rule_grid(conf: dict, n_arcs: int) -> tuple[int, int]:
    """(slews, loads) of the grid kipin.characterise.nldm_grid gives a cell of n_arcs arcs."""
    from ..characterise import nldm_grid

    g = nldm_grid(conf, n_arcs)
    return len(g["slews_ns"]), len(g["loads_pF"])


def tables_text(a: written_lib.ArcRow) -> str:
    by_shape: dict[tuple, list[str]] = {}
    for name, t in a.tables.items():
        by_shape.setdefault(t.shape(), []).append(name)
    return "; ".join(f"{', '.join(names)} {shape_text(s)}" for s, names in by_shape.items()) or "none"


def arc_rows(cell: str, rows: list[written_lib.ArcRow]) -> list[list]:
    return [[cell, a.output, a.related_pin, a.timing_type, a.sense or "-", a.when or "-", tables_text(a)]
            for a in rows]


def opposite_senses(rows: list[written_lib.ArcRow]) -> list[str]:
    """The related pins whose combinational arcs to one output carry more than one sense, each with its
    arcs' when and sense, e.g. "A->X: when !B positive_unate; when B negative_unate"."""
    groups: dict[tuple, list[written_lib.ArcRow]] = {}
    for a in rows:
        if a.timing_type == "combinational":
            groups.setdefault((a.related_pin, a.output), []).append(a)
    return [f"{p}->{o}: " + "; ".join(f"when {a.when or '(none)'} {a.sense}" for a in arcs)
            for (p, o), arcs in groups.items() if len({a.sense for a in arcs}) > 1]


def grid_row(c: Ctx, lib: str, cell: str, rows: list[written_lib.ArcRow], conf: dict, limit: int) -> list:
    want = rule_grid(conf, len(rows))
    comp = conf["compact"]
    rule = shape_text(want) + (f" (compact: more than {comp['above_arcs']} arcs)" if len(rows) > comp["above_arcs"]
                               else f" (at most {comp['above_arcs']} arcs)")
    two, one = written_lib.shapes(rows, True), written_lib.shapes(rows, False)
    got = ", ".join(shape_text(s) for s in two) or "none"
    if two and two != [want]:
        got = f"**{got}: not the rule's grid**"
        c.missing.append(f"{lib} {cell}: written grid {', '.join(shape_text(s) for s in two)} is not the rule's "
                         f"{shape_text(want)}")
    one_text = ", ".join(f"{n} slews" for (n,) in one) or "none"
    if one and one != [(want[0],)]:
        one_text = f"**{one_text}: not the rule's {want[0]} slews**"
        c.missing.append(f"{lib} {cell}: written 1-D tables of {one_text} are not of the rule's {want[0]} slews")
    frag = written_lib.fragment(lib, c.corner, cell)
    if frag is None:
        c.missing.append(f"fragment of {lib} {cell} at {c.corner}: not found")
        return [cell, len(rows), rule, got, one_text, "**not found**", "-"]
    size, made_by, commit = frag
    if size > limit:
        c.missing.append(f"fragment of {lib} {cell}: {size} bytes, over {limit}")
    return [cell, len(rows), rule, got, one_text, f"{size} ({'under' if size <= limit else '**over**'} {limit})",
            f"`{made_by}` at commit {commit}"]


def library_part(c: Ctx, lib: str, w: written_lib.Written | None, conf: dict, limit: int) -> list[str]:
    L = [f"### {lib}", ""]
    if w is None:
        why, _ = written_lib.absent_why(w, lib, c.corner, "")
        c.missing.append(f"timing arcs of {lib}: {why}")
        return L + [f"**Not made**: {why}.", ""]
    L += [w.source() + " Fragments: each one's own comment names its command and commit.", ""]
    arcs_rows, grid_rows, notes = [], [], []
    for e in c.cells:
        cell = e.names[lib]
        if cell not in w.cells:
            why, miss = written_lib.absent_why(w, lib, c.corner, cell)
            arcs_rows.append([cell, "-", "-", "-", "-", "-", why])
            grid_rows.append([cell, "-", "-", "-", "-", "-", why])
            if miss:
                c.missing.append(f"timing arcs of {lib} {cell}: {why}")
            continue
        rows = written_lib.arcs(w.cells[cell], str(w.path))
        if not rows:
            c.missing.append(f"timing arcs of {lib} {cell}: the written cell has no timing group")
            arcs_rows.append([cell, "-", "-", "-", "-", "-", "**no timing group**"])
        arcs_rows += arc_rows(cell, rows)
        grid_rows.append(grid_row(c, lib, cell, rows, conf, limit))
        notes += [f"{cell} {t}" for t in opposite_senses(rows)]
    L += table(ARC_HEAD, arcs_rows)
    non_unate = sum(r[4] == "non_unate" for r in arcs_rows)
    L += ["", "Per-state arcs of opposite senses in this library: " + ("; ".join(notes) if notes else "none")
          + f". Arcs written non_unate: {non_unate}.", "", table_caption(lib, c.corner)]
    L += [""] + table(GRID_HEAD, grid_rows) + [""]
    return L


def table_caption(lib: str, corner: str) -> str:
    from ..liberty import writer

    return (f"Grid of each cell: the grid of its written 2-D tables against the rule (config/kipin.toml [nldm], "
            f"[nldm.compact]), and the size of its fragment {writer.fragment_path(lib, corner, '<cell>')}.")


def section(c: Ctx, written: dict) -> list[str]:
    conf = grid_conf()
    limit = int(inputs.limits()["measure"]["fragment_max_bytes"])
    comp = conf["compact"]
    L = ["## Timing arcs and senses", ""]
    L += included(TEXT, full_grid=shape_text((len(conf["slews_ns"]), len(conf["loads_pF"]))),
                  compact_grid=shape_text((len(comp["slews_ns"]), len(comp["loads_pF"]))),
                  above_arcs=comp["above_arcs"], fragment_max_bytes=limit)
    L.append("")
    for lib in c.libs:
        L += library_part(c, lib, written.get(lib), conf, limit)
    return L
