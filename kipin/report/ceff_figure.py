"""The report's figure of 7.3 (c) (PNG, matplotlib): one per library, a subplot per cell and pin.

Each subplot: the delay-effective capacitance per copy (fF) of the 7.3 record's ngspice points
against the edge rate at the loaded pins (their Liberty transition, ps, log axis), rising and falling
pin edges in two colours, switching and held states with different markers; per edge, the written
nominal as a solid line, the written range as a shaded band and the best single value as a dotted
line. The figure's text names the command and commit that made the record and the report.
"""
from __future__ import annotations

import math
from pathlib import Path

from .figures import FIG_DPI, REPORT_COMMAND, save_png
from .read import Status, num, recorded

EDGE_COLOURS = {"rise": "tab:blue", "fall": "tab:red"}
STATE_MARKERS = {True: ("o", "switching state"), False: ("x", "held state")}
COLUMNS = 4
# inches per subplot; the text below the subplots takes FOOT_INCHES
SUB_INCHES = (3.2, 2.5)
FOOT_INCHES = 0.9


def grid(n: int, columns: int = COLUMNS) -> tuple[int, int]:
    """(rows, columns) of subplots for n pins."""
    cols = max(1, min(columns, n))
    return max(1, math.ceil(n / cols)), cols


def by_pin(edges: list) -> dict[tuple, list]:
    """{(cell, pin): [PinEdge of each of its edges]} in the order of the edges."""
    out: dict[tuple, list] = {}
    for pe in edges:
        out.setdefault((pe.cell, pe.pin), []).append(pe)
    return out


def _subplot(ax, cell: str, pin: str, pes: list) -> None:
    n_without = sum(len(pe.without) for pe in pes)
    have = False
    for pe in pes:
        colour = EDGE_COLOURS.get(pe.pin_edge, "tab:gray")
        for sw in (True, False):
            pts = [(t * 1e3, c * 1e3) for t, c, s in pe.points if s == sw]
            if pts:
                have = True
                ax.scatter([x for x, _ in pts], [y for _, y in pts], s=14, color=colour, marker=STATE_MARKERS[sw][0],
                           linewidths=0.9)
        if pe.range_pF is not None:
            ax.axhspan(pe.range_pF[0] * 1e3, pe.range_pF[1] * 1e3, color=colour, alpha=0.15, linewidth=0)
        if pe.nominal_pF is not None:
            ax.axhline(pe.nominal_pF * 1e3, color=colour, linestyle="-", linewidth=1.0)
        best = (pe.c or {}).get("best_pF")
        if num(best):
            ax.axhline(best * 1e3, color=colour, linestyle=":", linewidth=1.3)
    if have:
        from matplotlib import ticker

        ax.set_xscale("log")
        ax.xaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
        ax.xaxis.set_major_formatter(ticker.FuncFormatter(lambda x, _: f"{x:g}"))
        ax.xaxis.set_minor_formatter(ticker.NullFormatter())
    else:
        ax.text(0.5, 0.5, "no point with a figure", transform=ax.transAxes, ha="center", va="center", fontsize=7)
    ax.set_title(f"{cell}/{pin}" + (f" ({n_without} point{'s' if n_without != 1 else ''} without a figure)"
                                    if n_without else ""), fontsize=8)
    ax.tick_params(labelsize=6.5)
    ax.grid(True, which="both", linewidth=0.3, alpha=0.5)


def legend_handles():
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    h = [Line2D([], [], color=c, marker="s", linestyle="", label=f"{e} pin edge") for e, c in EDGE_COLOURS.items()]
    h += [Line2D([], [], color="k", marker=m, linestyle="", label=w) for m, w in STATE_MARKERS.values()]
    h += [Line2D([], [], color="k", linestyle="-", label="written nominal"),
          Patch(color="k", alpha=0.15, label="written range"),
          Line2D([], [], color="k", linestyle=":", label="best single value (ngspice alone)")]
    return h


def draw(gate: Status, library: str, edges: list, corner: str, out: Path, made_at: str) -> Path:
    """One PNG of a library's pin edges (kipin.report.direct.PinEdge), a subplot per cell and pin."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pins = by_pin(edges)
    rows, cols = grid(len(pins))
    w, h = SUB_INCHES[0] * cols, SUB_INCHES[1] * rows + FOOT_INCHES + 0.55
    fig, axes = plt.subplots(rows, cols, figsize=(w, h), dpi=FIG_DPI, squeeze=False)
    flat = [ax for row in axes for ax in row]
    for ax, ((cell, pin), pes) in zip(flat, pins.items()):
        _subplot(ax, cell, pin, pes)
    for ax in flat[len(pins):]:
        ax.set_visible(False)
    for ax in flat[:len(pins)]:
        ax.set_xlabel("edge rate at the loaded pins (ps)", fontsize=6.5)
        ax.set_ylabel("fF per copy", fontsize=6.5)
    fig.suptitle(f"Section 7.3 (c), {library}, {corner}: delay-effective capacitance per copy against the edge "
                 "rate at the loaded pins", fontsize=9)
    fig.legend(handles=legend_handles(), loc="lower right", fontsize=6.5, ncol=4, frameon=False)
    fig.text(0.01, 0.01, f"record made by: {recorded(gate, 'command')} at commit {recorded(gate, 'commit')}, "
             f"judging run {recorded(gate, 'run_id')}\ndrawn by: {REPORT_COMMAND} at commit {made_at}",
             fontsize=6.5, va="bottom")
    # fixed margins in inches (matplotlib's tight_layout doubled the drawing time)
    fig.subplots_adjust(left=0.55 / w, right=1 - 0.15 / w, bottom=(FOOT_INCHES + 0.45) / h, top=1 - 0.55 / h,
                        hspace=0.6, wspace=0.35)
    return save_png(fig, out)
