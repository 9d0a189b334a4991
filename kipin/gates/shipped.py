"""Shipped-table gate (the specification, section 7.1).

At every corner the kit ships, the median absolute relative error of Kipin's pin capacitance
(capacitance, rise_capacitance and fall_capacitance of every input pin) against the kit's shipped
Liberty must be at most the limit of the netlist kind: plain 25 %, extracted 10 % (the
specification's limits, section 7.1). Judged per library and netlist kind; a missing figure on either side
makes the gate fail.

    python -m kipin.gates.shipped
"""
from __future__ import annotations

import statistics
import sys
from dataclasses import dataclass, field

from .. import inputs, results
from ..errors import KipinError
from ..netlists import kit
from . import record

ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")


@dataclass
class Item:
    library: str
    kind: str
    corner: str
    cell: str
    pin: str
    attr: str
    kipin: float | None
    shipped: float | None

    @property
    def error(self) -> float | None:
        if self.kipin is None or self.shipped is None or not self.shipped > 0:
            return None
        return (self.kipin - self.shipped) / self.shipped


@dataclass
class Verdict:
    ok: bool
    groups: dict = field(default_factory=dict)     # (library, kind) -> {"median": x, "limit": y, "n": n, "ok": b}
    reasons: list = field(default_factory=list)


def limit_for(kind: str, lim: dict) -> float:
    if kind == "plain":
        return lim["shipped_median_plain"]
    if kind == "extracted":
        return lim["shipped_median_extracted"]
    raise KipinError(f"no shipped-table limit for netlist kind {kind!r}")


def verdict(items: list[Item], lim: dict, expected_groups: list[tuple[str, str]]) -> Verdict:
    """Median |error| per (library, kind) against its limit; any undecided item fails, and so does a
    verdict with no (library, kind) group to judge (nothing compared is not a pass)."""
    v = Verdict(True)
    if not expected_groups:
        return Verdict(False, {}, ["no library and netlist kind to judge: nothing compared"])
    for lib, kind in expected_groups:
        mine = [it for it in items if it.library == lib and it.kind == kind]
        limit = limit_for(kind, lim)
        bad = [it for it in mine if it.error is None]
        if not mine:
            v.ok = False
            v.reasons.append(f"{lib} {kind}: no figures")
            v.groups[(lib, kind)] = {"median": None, "limit": limit, "n": 0, "ok": False}
            continue
        for it in bad:
            v.ok = False
            v.reasons.append(f"{lib} {kind} {it.cell} {it.pin} {it.attr}: missing figure "
                             f"(kipin {it.kipin}, shipped {it.shipped})")
        errs = [abs(it.error) for it in mine if it.error is not None]
        med = statistics.median(errs) if errs else None
        ok = not bad and med is not None and med <= limit
        if not ok:
            v.ok = False
            if med is not None:
                v.reasons.append(f"{lib} {kind}: median |error| {med:.2%} exceeds {limit:.0%}" if med > limit
                                 else f"{lib} {kind}: undecided (missing figures)")
        v.groups[(lib, kind)] = {"median": med, "limit": limit, "n": len(mine), "ok": ok}
    return v


def collect(corners=None, cells=None, root=None) -> tuple[list[Item], list[tuple[str, str]]]:
    """The items of every input pin and attribute of `cells` (default: the cell list) in every netlist
    kind of each library, at the corners of `corners` (default: the corner list) that the kit ships,
    from the results under `root` (default: <build>/results), and the (library, kind) groups to judge.
    A missing results file, or a cell the shipped Liberty lacks, raises KipinError."""
    corners = inputs.read_corners() if corners is None else corners
    cells = inputs.read_cells() if cells is None else cells
    items, groups = [], []
    for lib in inputs.libraries():
        shipped_at = set(kit.shipped_corners(lib))
        for kind in inputs.library(lib)["kinds"]:
            groups.append((lib, kind))
            for corner in corners:
                if corner.name not in shipped_at:
                    continue
                for e in cells:
                    cell = e.names[lib]
                    data = results.load(lib, corner.name, kind, cell, root)
                    ship = {p.args[0]: p for p in kit.shipped_cell(lib, cell, corner.name).find("pin")}
                    for pin in kit.cell_info(lib, cell).inputs:
                        mine = data.get("pins", {}).get(pin, {})
                        for attr in ATTRS:
                            s = ship.get(pin)
                            sv = float(s.attrs[attr]) if s is not None and attr in s.attrs else None
                            items.append(Item(lib, kind, corner.name, cell, pin, attr, mine.get(attr), sv))
    return items, groups


def run_gate(root=None) -> Verdict:
    lim = inputs.limits()["accuracy"]
    items, groups = collect(root=root)
    v = verdict(items, lim, groups)
    rows = [{"library": it.library, "kind": it.kind, "corner": it.corner, "cell": it.cell, "pin": it.pin,
             "attr": it.attr, "kipin_pF": it.kipin, "shipped_pF": it.shipped, "error": it.error} for it in items]
    fig = "; ".join(f"{lib} {kind}: median |error| {g['median']:.2%} over {g['n']}" if g["median"] is not None
                    else f"{lib} {kind}: no median" for (lib, kind), g in v.groups.items()) or "; ".join(v.reasons)
    limits = "; ".join(f"{lib} {kind} <= {g['limit']:.0%}" for (lib, kind), g in v.groups.items())
    record.write("shipped", "7.1", v.ok, fig, limits, rows, "python -m kipin.gates.shipped")
    return v


def main(argv=None) -> int:
    try:
        v = run_gate()
    except KipinError as exc:
        print(f"kipin: shipped-table gate cannot run: {exc}", file=sys.stderr)
        record.write("shipped", "7.1", False, f"the gate could not run: {exc}", "the limit of each netlist kind",
                     [], "python -m kipin.gates.shipped")
        return 1
    for (lib, kind), g in v.groups.items():
        med = "none" if g["median"] is None else f"{g['median']:.2%}"
        print(f"{'PASS' if g['ok'] else 'FAIL'} {lib} {kind}: median |error| {med} (limit {g['limit']:.0%}, {g['n']} figures)")
    for r in v.reasons:
        print(f"  {r}")
    return 0 if v.ok else 1


if __name__ == "__main__":
    sys.exit(main())
