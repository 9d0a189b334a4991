"""The report's section on the cell names of section 2.2 (the nearest-cell rule): per cell of the cell
list and per library, whether the kit has the cell by name (kipin.netlists.kit.has_cell, read from
the kit's netlist, not assumed) and whether a substitution was made (the results files' cell_name
against the kit's name)."""
from __future__ import annotations

from .. import inputs, paths
from .context import Ctx
from .figures import REPORT_COMMAND
from .text import table


def substitution(c: Ctx, lib: str, cell: str, full: str) -> tuple[str, bool]:
    """The substitution column of one library's cell from its results files' cell_name, and whether it
    is as expected (every results file read names the kit's cell)."""
    names = {kind: (c.data.get((lib, kind, cell)) or {}).get("cell_name") for kind in inputs.library(lib)["kinds"]}
    read = {k: n for k, n in names.items() if c.data.get((lib, k, cell)) is not None}
    if not read:
        return "not known: no results file read", False
    other = {k: n for k, n in read.items() if n != full}
    if other:
        return "**results name " + "; ".join(f"{k}: {n!r}" for k, n in other.items()) + f", not {full}**", False
    return f"none: the results files ({', '.join(read)}) name {full}", True


def section(c: Ctx) -> list[str]:
    from ..netlists import kit

    L = ["## Cell names in each library (section 2.2)", "",
         "Section 2.2: where a name is missing from one library, Kipin takes the nearest cell with the same "
         "function and says so here. Per cell of the cell list (config/cells.txt), whether each library's kit "
         "netlist has the cell by name (kipin.netlists.kit.has_cell, read from the kit), and the substitution "
         "made, read from the results files' cell_name. Kipin builds no nearest-cell substitution: a \"-\" in the "
         f"cell list stops it (kipin/inputs.py read_cells). Looked up in the kit by `{REPORT_COMMAND}` at commit "
         f"{c.made_at}; {c.source()[0].lower()}{c.source()[1:]}", ""]
    rows = []
    for e in c.cells:
        row = [e.role, f"{paths.CONFIG / 'cells.txt'}:{e.line}"]
        for lib in c.libs:
            cell, full = e.names[lib], kit.full_name(lib, e.names[lib])
            has = kit.has_cell(lib, cell)
            sub, ok = substitution(c, lib, cell, full)
            if not has:
                c.missing.append(f"{lib} has no cell {full} (section 2.2: the nearest-cell rule is not built)")
            elif not ok and not sub.startswith("not known"):
                c.missing.append(f"{lib} {cell}: {sub.strip('*')}")
            row += [cell, f"yes ({full})" if has else f"**no**: the kit's netlist has no {full}", sub]
        rows.append(row)
    head = ["role", "cell list line"]
    for lib in c.libs:
        head += [f"{lib} name", f"{lib}: in the kit", f"{lib}: substitution"]
    return L + table(head, rows) + [""]
