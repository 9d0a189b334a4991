"""The AC gate's verdict (the specification, section 7.2): Kipin's figures read from its results and
judged against the reference.

Each (library, corner, kind, cell, pin, state, edge) and part (static, total) of Kipin's results at
quasi_static_slew_ns (the specification's limit, section 7.2) must lie within
max(ac_rel * |reference|, ac_abs_fF) (the specification's limits, section 7.2) of the reference; a
missing or unreadable figure fails, and so does a reference item that is a reason rather than a
figure; the item with the greatest error relative to its bound decides.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .. import results
from ..errors import KipinError
from .ac_plan import PARTS, Key
from .ac_run import RefFigure


@dataclass
class Item:
    key: Key
    part: str                    # static or total
    reference_pF: float | None
    kipin_pF: float | None
    bound_pF: float | None
    error_pF: float | None       # kipin - reference
    ok: bool
    note: str = ""
    uncertainty_pF: float = 0.0  # the reference's own uncertainty (RefFigure.uncertainty_pF)

    @property
    def ratio(self) -> float:
        """(|error| + the reference's uncertainty) / bound; infinite where a figure is missing."""
        if self.error_pF is None or self.bound_pF is None:
            return math.inf
        return (abs(self.error_pF) + self.uncertainty_pF) / self.bound_pF

    def line(self) -> str:
        def f(x):
            return "-" if x is None else f"{x * 1e3:.4f}"
        err = "-" if self.error_pF is None else f"{self.error_pF * 1e3:+.4f}"
        rel = "-" if self.error_pF is None or not self.reference_pF else f"{100 * self.error_pF / abs(self.reference_pF):+.2f}%"
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.key.label()} {self.part}: reference {f(self.reference_pF)} fF, "
                f"Kipin {f(self.kipin_pF)} fF, error {err} fF ({rel}), bound {f(self.bound_pF)} fF, "
                f"reference uncertainty {self.uncertainty_pF * 1e3:.4f} fF"
                + (f" [{self.note}]" if self.note else ""))


@dataclass
class Verdict:
    ok: bool
    items: list
    worst: Item | None
    message: str

    def text(self) -> str:
        head = f"AC gate (the specification, section 7.2): {'PASS' if self.ok else 'FAIL'}: {self.message}"
        return "\n".join([head] + [i.line() for i in self.items])


def judge_part(key: Key, part: str, ref, got, rel: float, abs_pF: float) -> Item:
    """One item: ref a RefFigure, a number (pF), None or a reason (str); got Kipin's record of the key
    ({part: pF}), None or a reason (str)."""
    if ref is None:
        return Item(key, part, None, None, None, None, False, "no reference figure")
    if isinstance(ref, str):
        return Item(key, part, None, None, None, None, False, f"no reference figure: {ref}")
    rval = ref.value_pF if isinstance(ref, RefFigure) else float(ref)
    unc = ref.uncertainty_pF if isinstance(ref, RefFigure) else 0.0
    bound = max(rel * abs(rval), abs_pF)
    if not math.isfinite(rval):
        return Item(key, part, None, None, bound, None, False, "reference is not a finite number")
    if got is None:
        return Item(key, part, rval, None, bound, None, False, "Kipin has no record", unc)
    if isinstance(got, str):
        return Item(key, part, rval, None, bound, None, False, got, unc)
    kv = got.get(part)
    if isinstance(kv, bool) or not isinstance(kv, (int, float)) or not math.isfinite(kv):
        return Item(key, part, rval, None, bound, None, False, f"Kipin's {part}_pF is {kv!r}, not a number", unc)
    err = float(kv) - rval
    note = ""
    if abs(err) <= bound < abs(err) + unc:
        note = "undecided: within the bound by less than the reference's uncertainty"
    return Item(key, part, rval, float(kv), bound, err, abs(err) + unc <= bound, note, unc)


def verdict(reference: dict, kipin: dict, rel: float, abs_fF: float) -> Verdict:
    """Judge Kipin's figures against the reference.

    reference: {Key: {"static": RefFigure | float (pF) | reason, "total": ...}}
    kipin:     {Key: {"static": float (pF) | None, "total": ...} or a str naming why there is no figure}
    Every reference item must have a finite Kipin figure within bound = max(rel * |ref|, abs_fF).
    An item passes only when |error| + the reference's own uncertainty <= bound: one whose error
    lies within the uncertainty of the bound's edge is undecided, and fails. A reference item that
    is a reason fails with it. A Kipin record without a reference item also fails. The greatest
    (|error| + uncertainty) / bound decides.
    """
    abs_pF = abs_fF * 1e-3
    if not reference:
        return Verdict(False, [], None, "no reference items: nothing was compared")
    items = [judge_part(key, part, reference[key].get(part), kipin.get(key), rel, abs_pF)
             for key in sorted(reference) for part in PARTS]
    for key in sorted(k for k in kipin if k not in reference):
        items.append(Item(key, "record", None, None, None, None, False, "Kipin record without a reference item"))
    worst = max(items, key=lambda i: i.ratio)
    bad = [i for i in items if not i.ok]
    if bad:
        msg = f"{len(bad)} of {len(items)} items fail; worst: {worst.key.label()} {worst.part}"
        msg += f" ({worst.note})" if worst.note else f" error {worst.error_pF * 1e3:+.4f} fF, bound {worst.bound_pF * 1e3:.4f} fF"
        return Verdict(False, items, worst, msg)
    return Verdict(True, items, worst,
                   f"{len(items)} items within bound; worst: {worst.key.label()} {worst.part} error "
                   f"{worst.error_pF * 1e3:+.4f} fF, bound {worst.bound_pF * 1e3:.4f} fF "
                   f"({100 * worst.ratio:.1f}% of it)")


def worst_by_cell(v: Verdict) -> dict:
    """{(library, kind, cell, pin): the item of greatest ratio} of a verdict's items."""
    out: dict = {}
    for i in v.items:
        k = (i.key.library, i.key.kind, i.key.cell, i.key.pin)
        if k not in out or i.ratio > out[k].ratio:
            out[k] = i
    return out


def worst_table(v: Verdict) -> str:
    """One line per library, kind, cell and pin: its item of greatest ratio, its error and ratio."""
    lines = ["worst item per library, kind, cell and pin (ratio = (|error| + reference uncertainty) / bound):"]
    for (lib, kind, cell, pin), i in sorted(worst_by_cell(v).items()):
        if i.error_pF is None or not i.reference_pF:
            lines.append(f"  {lib} {kind} {cell} {pin}: {i.key.state} {i.key.edge} {i.part} FAIL ({i.note})")
            continue
        lines.append(f"  {lib} {kind} {cell} {pin}: {i.key.state} {i.key.edge} {i.part} "
                     f"{100 * i.error_pF / abs(i.reference_pF):+.2f}% ({i.error_pF * 1e3:+.4f} fF), ratio {i.ratio:.2f}"
                     + ("" if i.ok else " FAIL"))
    return "\n".join(lines)


# ---------------------------------------------------------------- Kipin's figures
def kipin_figures(data: dict, library: str, corner: str, kind: str, cell: str, keys: list, slew_ns: float) -> dict:
    """{Key: {"static": pF, "total": pF} or reason} from one results JSON (kipin/results.py format).

    keys: the reference keys of this cell; records at slew_ns for other pins, states or edges
    come back as extra keys (failing in the verdict). A malformed file makes every key a reason.
    """
    where = f"results of {library} {corner} {kind} {cell}"
    out: dict = {}
    try:
        for field_, want in (("library", library), ("corner", corner), ("kind", kind), ("cell", cell)):
            if data.get(field_) != want:
                raise KipinError(f"{where}: {field_} is {data.get(field_)!r}, expected {want!r}")
        pins = data["pins"]
        if not isinstance(pins, dict):
            raise KipinError(f"{where}: 'pins' is not an object")
        skipped = {}
        for pin, pd in pins.items():
            if pd.get("direction") != "input":
                continue
            for s in pd.get("skipped", []):
                skipped[(pin, s.get("state"))] = s.get("reason", "no reason given")
            for r in pd["records"]:
                slew = r["slew_ns"]
                if not isinstance(slew, (int, float)) or abs(slew - slew_ns) > 1e-9 * max(1.0, slew_ns):
                    continue
                key = Key(library, corner, kind, cell, pin, r["state"], r["edge"])
                if key in out:
                    out[key] = f"Kipin has more than one record at {slew_ns} ns"
                    continue
                out[key] = {"static": r.get("static_pF"), "total": r.get("total_pF")}
        for k in keys:
            if k not in out and (k.pin, k.state) in skipped:
                out[k] = f"Kipin skipped this state: {skipped[(k.pin, k.state)]}"
    except (KeyError, TypeError, AttributeError) as exc:
        reason = f"{where}: malformed ({type(exc).__name__}: {exc})"
        return {k: reason for k in keys}
    except KipinError as exc:
        return {k: str(exc) for k in keys}
    return out


def load_kipin(keys: list, root: Path | None, slew_ns: float) -> dict:
    """Kipin's figures for every reference key, read cell by cell from the results folder."""
    out: dict = {}
    groups: dict = {}
    for k in keys:
        groups.setdefault((k.library, k.corner, k.kind, k.cell), []).append(k)
    for (lib, corner, kind, cell), ks in sorted(groups.items()):
        try:
            data = results.load(lib, corner, kind, cell, root)
            if not isinstance(data, dict):
                raise KipinError("results file does not hold a JSON object",
                                 results.path_for(lib, corner, kind, cell, root))
        except KipinError as exc:
            out.update({k: str(exc) for k in ks})
            continue
        out.update(kipin_figures(data, lib, corner, kind, cell, ks, slew_ns))
    return out
