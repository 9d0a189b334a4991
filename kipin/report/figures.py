"""The report's error histograms (PNG, matplotlib): one per section 7 gate record with per-item errors."""
from __future__ import annotations

import io
import math
from pathlib import Path

from .. import inputs, outfile
from .read import Status, num, recorded

# The references of section 7 that get an error histogram, and what each compares.
HISTOGRAM_AXES = {
    "shipped": ("Kipin", "shipped Liberty"),
    "ac": ("Kipin", "AC reference"),
    "direct": ("OpenSTA on Kipin's Liberty", "ngspice"),
    "paths": ("OpenSTA on Kipin's Liberty", "ngspice"),
    "nldm": ("OpenSTA on Kipin's Liberty", "ngspice"),
}
HISTOGRAM_GATES = tuple(HISTOGRAM_AXES)
REPORT_COMMAND = "python -m kipin report"
# PNG size: 7.5 x 5 inches at 80 dpi = 600 x 400 pixels.
FIG_INCHES = (7.5, 5.0)
FIG_DPI = 80


def waiver_factors(items: list) -> dict[float, int]:
    """{factor: classes} of the 7.3 record's format-limit classes ("c" and "c-range" items whose factor
    is not 1: their (a) or (b) points are judged at factor x the bound, the wider bound of the
    specification, section 7)."""
    out: dict[float, int] = {}
    for it in items:
        if isinstance(it, dict) and it.get("part") in ("c", "c-range") and num(it.get("factor")) and it["factor"] != 1:
            out[float(it["factor"])] = out.get(float(it["factor"]), 0) + 1
    return out


def bound_lines(gate: str, items: list = ()) -> tuple[list[float], str]:
    """The per-item bounds (fractions) a gate's histogram draws, and their text, from the specification's
    limits; for 7.3 and 7.4, the wider bound of each format-limit factor its record's items hold (waivers)."""
    acc = inputs.limits()["accuracy"]
    if gate == "ac":
        return [acc["ac_rel"]], f"per-item bound +-{acc['ac_rel']:.0%} (or {acc['ac_abs_fF']:g} fF, whichever is larger)"
    if gate in ("direct", "nldm"):
        text = f"per-point bound +-{acc['delay_rel']:.0%} (or {acc['delay_abs_ps']:g} ps, whichever is larger)"
        lines = [acc["delay_rel"]]
        for f, n in sorted((waiver_factors(items) if gate == "direct" else {}).items()):
            text += (f"; format-limit waivers (7.3 (c)): the (a) or (b) points of {n} class{'es' if n != 1 else ''} "
                     f"(a pin edge's nominal or a range end) judged at {f:g} times that, +-{f * acc['delay_rel']:.0%} "
                     "(the wider bound, on the unmet list)")
            lines.append(f * acc["delay_rel"])
        return lines, text
    if gate == "paths":
        # every item of the 7.4 record is a judged figure (kipin/gates/paths_gate.py record_items): its
        # signed error is drawn; the bound each analysis is judged on is stated
        b = acc["path_rel"]
        lines, text = [b], (f"per-path bound: nominal (ranges removed), min and max analysis each within +-{b:.0%} "
                            "of ngspice")
        fs = sorted({float(it["bound_factor"]) for it in items if isinstance(it, dict) and it.get("waiver")
                     and isinstance(it.get("bound_factor"), (int, float))})
        for f in fs:
            n = sum(1 for it in items if isinstance(it, dict) and it.get("waiver") and it.get("bound_factor") == f)
            text += (f"; {n} format-limit waiver{'s' if n != 1 else ''} (min early or max late, in a class whose "
                     f"format limit is measured: on the room library some point of it still past {b:.0%}) judged at "
                     f"{f:g} times that, +-{f * b:.0%} (on the unmet list)")
            lines.append(f * b)
        return lines, text
    return [], (f"limits on the median |error|: plain {acc['shipped_median_plain']:.0%}, "
                f"extracted {acc['shipped_median_extracted']:.0%}")


def histogram(gate: Status, errors: dict[str, list[float]], corner: str, out: Path, made_at: str) -> Path:
    """One PNG of the relative errors (%) of a gate's items, each group a bar series."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    allv = np.array([v for vs in errors.values() for v in vs]) * 100
    lines, bound_text = bound_lines(gate.gate, (gate.record or {}).get("items", []))
    lo, hi = float(allv.min()), float(allv.max())
    for b in lines:
        lo, hi = min(lo, -b * 100), max(hi, b * 100)
    if hi - lo < 1e-9:
        lo, hi = lo - 1, hi + 1
    bins = np.linspace(lo, hi, min(40, max(8, int(math.sqrt(allv.size)) * 2)) + 1)
    fig, ax = plt.subplots(figsize=FIG_INCHES, dpi=FIG_DPI)
    groups = sorted(errors)
    arrays = [np.array(errors[g]) * 100 for g in groups]
    # side-by-side bars: groups never hide one another
    ax.hist(arrays, bins=bins, histtype="bar", rwidth=0.9,
            label=[f"{g} (n={a.size}, median |error| {np.median(np.abs(a)):.2f}%)" for g, a in zip(groups, arrays)])
    for b in lines:
        for s in (-1, 1):
            ax.axvline(s * b * 100, color="k", linestyle="--", linewidth=0.8)
    what, ref = HISTOGRAM_AXES[gate.gate]
    ax.set_xlabel(f"({what} - {ref}) / {ref} (%)")
    ax.set_ylabel("items")
    ax.set_title(f"Section {gate.section}, {gate.title}, {corner}: {what} against {ref}", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    fig.text(0.01, 0.01, f"{bound_text}\nrecord made by: {recorded(gate, 'command')} at commit "
             f"{recorded(gate, 'commit')}, judging run {recorded(gate, 'run_id')}\n"
             f"drawn by: {REPORT_COMMAND} at commit {made_at}", fontsize=6.5, va="bottom")
    fig.subplots_adjust(bottom=0.25, top=0.92, left=0.09, right=0.98)
    return save_png(fig, out)


def save_png(fig, out: Path) -> Path:
    """Write a figure to out (written aside and renamed, so a half-written PNG never stands) and close it."""
    import matplotlib.pyplot as plt

    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=FIG_DPI)
    plt.close(fig)
    return outfile.write_bytes(out, buf.getvalue())
