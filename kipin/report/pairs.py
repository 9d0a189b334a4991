"""The report's section "hdll versus hd, pin by pin": every input pin of every cell of the cell list,
the nominal figures of each side and their ratio, and the static and Miller parts of each side (the
specification, section 5.4) per pin, edge and state kind (switching or held) with the Miller signs as
measured. Tabled with pandas (kipin.report.tables); nothing is measured here."""
from __future__ import annotations

from .. import inputs
from . import read, tables
from .context import HD, HDLL, Ctx, pair_name
from .text import fF, fF_small, table


def side(c: Ctx, lib: str, kind: str) -> list[tuple[str, int, str, dict | None]]:
    """(pair name, cell position, pin, pin data or None) of every input pin of every cell of the cell
    list with a results file of lib and kind, in the kit's pin order (read.input_pins)."""
    pins = []
    for i, e in enumerate(c.cells):
        d = c.data[(lib, kind, e.names[lib])]
        if d is not None:
            pins += [(pair_name(e), i, pin, pd_) for pin, pd_ in read.input_pins(lib, e.names[lib], d)]
    return pins


def _absent(x) -> bool:
    return x is None or tables._nan(x)


def _ratio_text(x) -> str:
    return "absent" if _absent(x) else f"{x:.3f}"


def _span(lo, hi) -> str:
    return "absent" if _absent(lo) else f"{fF_small(lo)} .. {fF_small(hi)}"


def _count(x) -> str:
    return "0" if _absent(x) else str(int(x))


def nominal_rows(c: Ctx, k1: str, k2: str) -> list[list]:
    joined = tables.hdll_vs_hd(tables.pin_frame(side(c, HDLL, k1)), tables.pin_frame(side(c, HD, k2)))
    rows = []
    for e in c.cells:
        a, b = c.data[(HDLL, k1, e.names[HDLL])], c.data[(HD, k2, e.names[HD])]
        name = pair_name(e)
        if a is None or b is None:
            rows.append([name, "-", "-", "not run" if a is None else "", "not run" if b is None else "", ""])
            continue
        for r in joined[joined["cell"] == name].itertuples(index=False):
            rows.append([name, r.pin, r.attribute, fF(r.hdll), fF(r.hd), _ratio_text(r.ratio)])
    return rows


def parts_rows(c: Ctx, k1: str, k2: str, ref_slews: dict, rel: float) -> list[list]:
    parts = {lib: tables.kind_parts(tables.state_parts(side(c, lib, k), ref_slews, rel))
             for lib, k in ((HDLL, k1), (HD, k2))}
    joined = tables.parts_vs(parts[HDLL], parts[HD])
    rows = []
    for e in c.cells:
        a, b = c.data[(HDLL, k1, e.names[HDLL])], c.data[(HD, k2, e.names[HD])]
        name = pair_name(e)
        if a is None or b is None:
            rows.append([name, "-", "-", "-", "not run" if a is None else ""] + [""] * 3
                        + ["not run" if b is None else ""] + [""] * 4)
            continue
        mine = joined[joined["cell"] == name]
        if mine.empty:
            rows.append([name, "-", "-", "-", "no records at the reference slews"] + [""] * 8)
            c.missing.append(f"hdll-versus-hd parts of {name}: no records at the reference slews")
        for r in mine.itertuples(index=False):
            rows.append([name, r.pin, r.edge, r.kind,
                         _count(r.states_hdll), fF(r.static_hdll),
                         _span(r.miller_least_hdll, r.miller_greatest_hdll),
                         "absent" if _absent(r.signs_hdll) else r.signs_hdll,
                         _count(r.states_hd), fF(r.static_hd),
                         _span(r.miller_least_hd, r.miller_greatest_hd),
                         "absent" if _absent(r.signs_hd) else r.signs_hd, _ratio_text(r.static_ratio)])
    return rows


PARTS_HEAD = ["cell", "pin", "edge", "state kind",
              "hdll states", "hdll static (mean)", "hdll Miller least .. greatest", "hdll Miller signs",
              "hd states", "hd static (mean)", "hd Miller least .. greatest", "hd Miller signs", "static hdll / hd"]


def section(c: Ctx, ref_slews: dict, ref_text: str) -> list[str]:
    rel = inputs.limits()["measure"]["convergence_rel"]
    L = ["## hdll versus hd, pin by pin (fF)", "",
         "Every input pin of every cell of the cell list (the kit's pins, kipin.netlists.kit.cell_info), "
         "three-state cells and cells of several inputs alike. Ratio = hdll / hd, from the nominal figures at "
         "the reference slew; the two sides are joined on cell and pin (a pandas merge; a pin on one side "
         f"only reads absent on the other). {c.source()}", ""]
    if HDLL not in c.libs or HD not in c.libs:
        c.missing.append("hdll-versus-hd table: both libraries are not configured")
        return L + ["**Not made**: both sky130_fd_sc_hdll and sky130_fd_sc_hd must be configured.", ""]
    for k1 in inputs.library(HDLL)["kinds"]:
        for k2 in inputs.library(HD)["kinds"]:
            L += [f"### hdll {k1} against hd {k2}", ""]
            L += table(["cell", "pin", "attribute", "hdll", "hd", "hdll / hd"], nominal_rows(c, k1, k2))
            L += ["", f"#### Static and Miller parts, hdll {k1} against hd {k2}", "",
                  f"Per pin, edge and state kind, at the reference slew of the edge ({ref_text}): the states of "
                  "that kind with a record there, the mean static part over them, the least and the greatest "
                  "Miller part (total - static, as measured, with its sign) and the Miller sign of each state, "
                  "stated only beyond its resolution as in the section on static and Miller parts above; the "
                  "ratio is of the mean static parts. A pin, edge and kind on one side only reads absent on "
                  "the other.", ""]
            L += table(PARTS_HEAD, parts_rows(c, k1, k2, ref_slews, rel))
            L.append("")
    return L
