"""The report's section "7.3 (c): delay-effective capacitance", from the 7.3 record (format:
kipin/gates/direct.py record_items) as kipin.report.read read it; nothing is measured here.

Per pin edge (library, cell, pin, edge at the loaded pins): the written nominal and range ("pin"
items), the least and greatest delay-effective capacitance per copy over the ngspice points
("c-point" items), the best single value and its ratio to the bound, Kipin's ratio and the factor
(a) is judged at ("c" items). One PNG per library (kipin/report/ceff_figure.py) shows the points.
A record without these parts gets a plain line saying what could not be drawn, and an entry in the
report's list of missing inputs.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .figures import REPORT_COMMAND
from .read import Status, num, recorded
from .text import STATE_WORDS, fF, fmt_range, slews_text, table

PIN_EDGES = ("rise", "fall")
TITLE = "7.3 (c): delay-effective capacitance"


@dataclass
class PinEdge:
    """What the 7.3 record holds of one pin edge."""
    library: str
    cell: str
    pin: str
    pin_edge: str
    nominal_pF: float | None = None
    range_pF: tuple | None = None
    has_pin: bool = False                        # a "pin" item names it
    points: list = field(default_factory=list)   # (pin transition ns, ceff pF per copy, switching)
    without: list = field(default_factory=list)  # why each point without a figure has none
    c: dict | None = None                        # its "c" item


def items_of(items: list, part: str, corner: str) -> list[dict]:
    """The record's items of one part at one corner (an item without a corner counts at every one)."""
    return [it for it in items if isinstance(it, dict) and it.get("part") == part
            and it.get("corner", corner) == corner]


def _key(it: dict) -> tuple:
    return (str(it.get("library")), str(it.get("cell")), str(it.get("pin")), str(it.get("pin_edge")))


def _edge(out: dict, it: dict) -> PinEdge:
    k = _key(it)
    if k not in out:
        out[k] = PinEdge(*k)
    return out[k]


def pin_edges(items: list, corner: str) -> dict[tuple, PinEdge]:
    """{(library, cell, pin, pin edge): PinEdge} from the "pin", "c-point" and "c" items at corner."""
    out: dict[tuple, PinEdge] = {}
    for it in items_of(items, "pin", corner):
        pe = _edge(out, it)
        pe.has_pin = True
        pe.nominal_pF = it.get("nominal_pF") if num(it.get("nominal_pF")) else None
        r = it.get("range_pF")
        pe.range_pF = (float(r[0]), float(r[1])) if isinstance(r, list) and len(r) == 2 and all(map(num, r)) else None
    for it in items_of(items, "c-point", corner):
        pe = _edge(out, it)
        t, c = it.get("pin_transition_ns"), it.get("ceff_pF")
        if num(t) and t > 0 and num(c):
            pe.points.append((float(t), float(c), bool(it.get("switching"))))
        else:
            pe.without.append(str(it.get("why") or ("no pin transition" if num(c)
                                                    else "no delay-effective capacitance")))
    for it in items_of(items, "c", corner):
        _edge(out, it).c = it
    return dict(sorted(out.items(), key=lambda kv: (kv[0][0], kv[0][1], kv[0][2], PIN_EDGES.index(kv[0][3])
                                                     if kv[0][3] in PIN_EDGES else 9)))


def ceff_span(pe: PinEdge) -> tuple[float, float] | None:
    """(least, greatest) delay-effective capacitance per copy over the pin edge's points with a figure."""
    cs = [c for _, c, _ in pe.points]
    return (min(cs), max(cs)) if cs else None


def factor_text(c: dict | None) -> str:
    if c is None or not num(c.get("factor")):
        return "-"
    return "1 (no waiver)" if c["factor"] == 1 else f"{c['factor']:g} (format-limit waiver)"


def ratio_text(x) -> str:
    return f"{x:.2f}" if num(x) else "not measured"


def edge_row(pe: PinEdge) -> list:
    span = ceff_span(pe)
    n = len(pe.points) + len(pe.without)
    row = [pe.library, pe.cell, pe.pin, pe.pin_edge,
           fF(pe.nominal_pF) if pe.has_pin else "not in the record",
           fmt_range(pe.range_pF) if pe.has_pin else "not in the record",
           fF(span[0]) if span else "-", fF(span[1]) if span else "-",
           f"{len(pe.points)} of {n}"]
    if pe.c is not None:
        row += [fF(pe.c.get("best_pF") if num(pe.c.get("best_pF")) else None), ratio_text(pe.c.get("best_ratio")),
                ratio_text(pe.c.get("kipin_ratio")), factor_text(pe.c)]
    elif any(sw for _, _, sw in pe.points):
        row += ["not in the record", "-", "-", "-"]
    else:
        row += ["no switching point", "-", "-", "-"]
    return row


def figure_name(corner: str, library: str) -> str:
    return f"{corner}_direct_ceff_{library}.png"


def missing_parts(edges: list[PinEdge]) -> list[str]:
    """The parts of the record a library's figure needs and does not find."""
    out = []
    if not any(pe.points for pe in edges):
        out.append("c-point")
    if not any(pe.has_pin for pe in edges):
        out.append("pin")
    if any(sw for pe in edges for _, _, sw in pe.points) and not any(pe.c is not None for pe in edges):
        out.append("c")
    return out


def section(g: Status | None, corner: str, libraries: list[str], made_at: str) -> tuple[list[str], dict, list[str]]:
    """(markdown lines, {PNG file name: (gate status, library, [PinEdge])}, missing inputs) of the section."""
    L = [f"## {TITLE}", ""]
    if g is None or g.state not in ("ok", "failing"):
        why = "there is no 7.3 gate" if g is None else f"the record is {STATE_WORDS[g.state]} ({g.reason})"
        return L + [f"No figure and no table: {why}.", ""], {}, []
    items = g.record["items"]
    edges = pin_edges(items, corner)
    slews = sorted({float(it["slew_ns"]) for it in items_of(items, "c-point", corner) if num(it.get("slew_ns"))})
    made = (f"Record made by `{recorded(g, 'command')}` at commit {recorded(g, 'commit')}, judging run "
            f"{recorded(g, 'run_id')}; drawn and tabled by `{REPORT_COMMAND}` at commit {made_at}.")
    L += ["The delay-effective capacitance per copy of each ngspice point of 7.3 (the plain capacitor that gives "
          "the same driver delay, less the point's wire, over the copies), against the edge rate at the loaded "
          "pins (their Liberty transition). Driver input slews in the record: "
          + (f"{slews_text(slews)} ns." if slews else "none.")
          + " Per pin edge: the written nominal and range, the least and greatest delay-effective capacitance "
          "over its points, the best single value (ngspice alone) with its worst error over the bound of 7.3 (a), "
          "Kipin's nominal's worst error over that bound (OpenSTA against ngspice) and the factor its (a) points are "
          "judged at (a factor above 1 is a format-limit waiver, on the unmet list). Capacitances in fF. " + made, ""]
    figs, missing = {}, []
    rows = []
    for lib in libraries:
        mine = [pe for pe in edges.values() if pe.library == lib]
        rows += [edge_row(pe) for pe in mine]
        lack = missing_parts(mine)
        if "c-point" in lack:
            L += [f"The figure of {lib} could not be drawn: the 7.3 record holds no \"c-point\" items for {lib} at "
                  f"{corner} (the delay-effective capacitance of each ngspice point)"
                  + (f", nor {', '.join(repr(p) for p in lack[1:])} items" if lack[1:] else "") + ".", ""]
            missing.append(f"7.3 (c) figure of {lib} at {corner}: the 7.3 record holds no c-point items")
            continue
        for p in lack:
            what = {"pin": "the written nominal and range are", "c": "the best single values are"}[p]
            L += [f"The 7.3 record holds no \"{p}\" items for {lib} at {corner}: {what} not drawn.", ""]
            missing.append(f"7.3 (c) figure of {lib} at {corner}: the 7.3 record holds no {p} items")
        fname = figure_name(corner, lib)
        figs[fname] = (g, lib, mine)
        L += [f"![{TITLE}, {lib}]({fname})", ""]
    if rows:
        L += table(["library", "cell", "pin", "pin edge", "nominal", "range", "least", "greatest",
                    "points with a figure", "best single value", "best / bound", "Kipin's nominal / bound",
                    "factor"], rows) + [""]
    return L, figs, missing
