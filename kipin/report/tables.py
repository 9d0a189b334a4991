"""The report's tables, built with pandas from what kipin.report.read read; no measurement is made.

* the Miller sign of a record, stated only where the Miller part exceeds its resolution (the
  convergence bound of the specification, section 5.5, on total and on static);
* per-item errors of the section 7 gate records, and their statistics per library, netlist kind
  and attribute (count, median |error|, worst signed error and where);
* the pin-by-pin hdll-versus-hd join (a merge on cell and pin) with the ratio hdll / hd, and the
  static and Miller parts of each side per pin, edge and state kind (switching or held) joined the same way.
"""
from __future__ import annotations

import math

import pandas as pd

from .read import num

PIN_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")
# The item keys that name an item's attribute (first present wins), and that say where it is.
ATTRIBUTE_KEYS = ("attr", "part", "table", "analysis")
WHERE_KEYS = ("cell", "pin", "related_pin", "output", "timing_type", "when", "attr", "table", "state", "edge",
              "pin_edge", "copies", "path", "slew_ns", "load_pF", "analysis")
STAT_COLUMNS = ("library", "kind", "attribute", "items", "without a figure", "median |error|",
                "worst error", "worst at")


# ================================================================ Miller sign
def miller_resolution(total: float, static: float, rel: float) -> float:
    """The resolution of Miller = total - static: total and static are each repeated with the time step
    halved until they change by less than rel (the specification, section 5.5), so each carries that
    bound and their difference is known to rel x (|total| + |static|)."""
    return rel * (abs(total) + abs(static))


def miller_sign(miller: float, resolution: float) -> str:
    """The sign of a measured Miller part as a word; a part not beyond its resolution has none."""
    if miller > resolution:
        return "positive"
    if miller < -resolution:
        return "negative"
    return "zero within resolution"


# ================================================================ hdll / hd
def ratio(hdll: float | None, hd: float | None) -> float | None:
    """hdll / hd; None when either figure is absent (None or NaN) or hd is not positive."""
    if hdll is None or hd is None or _nan(hdll) or _nan(hd) or not hd > 0:
        return None
    return hdll / hd


def _nan(x) -> bool:
    return isinstance(x, float) and math.isnan(x)


def pin_frame(pins: list[tuple[str, int, str, dict | None]]) -> pd.DataFrame:
    """One side of the join: rows of (cell, cell position, pin, pin data or None) as a frame with the
    cell, its position, the pin's position in the cell and the nominal figures (NaN where absent)."""
    rows, pos = [], {}
    for cell, cell_pos, pin, pd_ in pins:
        pos[cell] = pos.get(cell, -1) + 1
        rows.append({"cell": cell, "cell_pos": cell_pos, "pin_pos": pos[cell], "pin": pin,
                     **{a: (pd_ or {}).get(a, math.nan) for a in PIN_ATTRS}})
    return pd.DataFrame(rows, columns=["cell", "cell_pos", "pin_pos", "pin", *PIN_ATTRS])


def hdll_vs_hd(hdll: pd.DataFrame, hd: pd.DataFrame) -> pd.DataFrame:
    """The pin-by-pin join of two pin frames (an outer merge on cell and pin), one row per cell, pin
    and attribute: hdll, hd and the ratio hdll / hd, each NaN where absent (ratio() gives none). Rows follow the cell list, then the hdll pin order, then hd-only pins."""
    m = hdll.merge(hd, on=["cell", "pin"], how="outer", suffixes=("_hdll", "_hd"))
    m["cell_pos"] = m["cell_pos_hdll"].fillna(m["cell_pos_hd"])
    m["pin_pos"] = m["pin_pos_hdll"].fillna(m["pin_pos_hd"] + 10_000)
    long = pd.concat([pd.DataFrame({"cell": m["cell"], "pin": m["pin"], "attribute": a,
                                    "attr_pos": i, "cell_pos": m["cell_pos"], "pin_pos": m["pin_pos"],
                                    "hdll": m[f"{a}_hdll"], "hd": m[f"{a}_hd"]})
                      for i, a in enumerate(PIN_ATTRS)], ignore_index=True)
    long = long.sort_values(["cell_pos", "pin_pos", "attr_pos"], kind="mergesort").reset_index(drop=True)
    long["ratio"] = [math.nan if (r := ratio(x, y)) is None else r for x, y in zip(long["hdll"], long["hd"])]
    return long[["cell", "pin", "attribute", "hdll", "hd", "ratio"]]


# ================================================================ static and Miller parts, hdll / hd
SIGN_WORDS = ("positive", "negative", "zero within resolution")
KINDS = ("switching", "held")
PART_KEYS = ["cell", "pin", "edge", "kind"]


def state_parts(pins: list[tuple[str, int, str, dict | None]], ref_slews: dict, rel: float) -> pd.DataFrame:
    """One side's parts: a row per (cell, pin, edge, state) of the records at the reference slew of the
    edge (ref_slews: edge -> ns), with the state kind, static and Miller parts (pF) and the Miller sign
    within its resolution (miller_resolution with rel). pins as pin_frame() takes them."""
    rows, pos = [], {}
    for cell, cell_pos, pin, pd_ in pins:
        pos[cell] = pos.get(cell, -1) + 1
        for r in (pd_ or {}).get("records", []):
            if r["slew_ns"] != ref_slews[r["edge"]]:
                continue
            res = miller_resolution(r["total_pF"], r["static_pF"], rel)
            rows.append({"cell": cell, "cell_pos": cell_pos, "pin_pos": pos[cell], "pin": pin, "edge": r["edge"],
                         "kind": KINDS[0] if r["switching"] else KINDS[1], "state": r["state"],
                         "total": r["total_pF"], "static": r["static_pF"], "miller": r["miller_pF"],
                         "sign": miller_sign(r["miller_pF"], res)})
    return pd.DataFrame(rows, columns=["cell", "cell_pos", "pin_pos", "pin", "edge", "kind", "state", "total",
                                       "static", "miller", "sign"])


def sign_counts(signs) -> str:
    """The Miller signs of a kind's states as words: "positive in 3 of 3 states", "positive in 2,
    negative in 1 of 3 states"."""
    signs = list(signs)
    parts = [f"{w} in {signs.count(w)}" for w in SIGN_WORDS if signs.count(w)]
    return f"{', '.join(parts)} of {len(signs)} state{'s' if len(signs) != 1 else ''}"


def kind_parts(frame: pd.DataFrame) -> pd.DataFrame:
    """Per cell, pin, edge and state kind: the states, the mean static part, the least and greatest
    Miller part over the states and their signs (sign_counts)."""
    cols = PART_KEYS + ["cell_pos", "pin_pos", "states", "static", "miller_least", "miller_greatest", "signs"]
    if frame.empty:
        return pd.DataFrame(columns=cols)
    g = frame.groupby(PART_KEYS, sort=False)
    out = g.agg(cell_pos=("cell_pos", "first"), pin_pos=("pin_pos", "first"), states=("state", "nunique"),
                static=("static", "mean"), miller_least=("miller", "min"), miller_greatest=("miller", "max"))
    out["signs"] = g["sign"].apply(sign_counts)
    return out.reset_index()[cols]


def kind_totals(frame: pd.DataFrame) -> pd.DataFrame:
    """Per cell, pin, edge and state kind, in pin order, rise before fall and switching before held: the
    states' labels (joined by "; "), the mean, least and greatest total
    (the 5.1 figure) over them and their Miller signs (sign_counts)."""
    cols = PART_KEYS + ["states", "total", "total_least", "total_greatest", "signs"]
    if frame.empty:
        return pd.DataFrame(columns=cols)
    g = frame.groupby(PART_KEYS, sort=False)
    out = g.agg(pin_pos=("pin_pos", "first"), states=("state", lambda s: "; ".join(dict.fromkeys(s))),
                total=("total", "mean"), total_least=("total", "min"), total_greatest=("total", "max"))
    out["signs"] = g["sign"].apply(sign_counts)
    out = out.reset_index()
    order = [out["pin_pos"], out["edge"].map({"rise": 0, "fall": 1}), out["kind"].map({k: i for i, k in enumerate(KINDS)})]
    out = out.assign(_p=order[0], _e=order[1], _k=order[2]).sort_values(["_p", "_e", "_k"], kind="mergesort")
    return out.reset_index(drop=True)[cols]


def parts_vs(hdll: pd.DataFrame, hd: pd.DataFrame) -> pd.DataFrame:
    """The join of two kind_parts() frames on cell, pin, edge and state kind (outer: a row on one side
    only has NaN on the other), with the ratio of the static parts hdll / hd; rows follow the cell list,
    the hdll pin order, rise before fall and switching before held."""
    m = hdll.merge(hd, on=PART_KEYS, how="outer", suffixes=("_hdll", "_hd"))
    m["cell_pos"] = m["cell_pos_hdll"].fillna(m["cell_pos_hd"])
    m["pin_pos"] = m["pin_pos_hdll"].fillna(m["pin_pos_hd"] + 10_000)
    m["edge_pos"] = m["edge"].map({"rise": 0, "fall": 1})
    m["kind_pos"] = m["kind"].map({k: i for i, k in enumerate(KINDS)})
    m = m.sort_values(["cell_pos", "pin_pos", "edge_pos", "kind_pos"], kind="mergesort").reset_index(drop=True)
    m["static_ratio"] = [math.nan if (r := ratio(x, y)) is None else r for x, y in zip(m["static_hdll"], m["static_hd"])]
    return m.drop(columns=["cell_pos_hdll", "cell_pos_hd", "pin_pos_hdll", "pin_pos_hd", "edge_pos", "kind_pos"])


# ================================================================ per-item errors of the references
def item_error(gate: str, it: dict) -> float | None:
    """The relative error (a fraction, Kipin's side minus the reference over |reference|) of one item.

    shipped: "error" ((Kipin - shipped) / shipped); the others: "error_rel", else
    (kipin_pF - reference_pF) / |reference_pF|, else (sta_ns - spice_ns) / |spice_ns|. None when the
    item holds no finite figure (the gate judges those)."""
    e = None
    if gate == "shipped":
        e = it.get("error")
    elif num(it.get("error_rel")):
        e = it["error_rel"]
    elif num(it.get("kipin_pF")) and num(it.get("reference_pF")) and it["reference_pF"] != 0:
        e = (it["kipin_pF"] - it["reference_pF"]) / abs(it["reference_pF"])
    elif num(it.get("sta_ns")) and num(it.get("spice_ns")) and it["spice_ns"] != 0:
        e = (it["sta_ns"] - it["spice_ns"]) / abs(it["spice_ns"])
    return float(e) if num(e) else None


# The parts of a 7.3 record whose items the gate judges by their delay (kipin/gates/direct.py
# record_items): (a) nominal and (b) min and max analysis. Its other parts ("alone", measured and not
# judged; "b-range", "pin", "c", "c-point") hold no delay error of OpenSTA against ngspice.
DIRECT_JUDGED_PARTS = ("a", "b")


def judged(gate: str, it: dict) -> bool:
    """Whether an item is one the gate judged by its error (or a failure the gate lists): every item
    of the other gates; of 7.4, every item not marked "judged": false (not its format-limit classes);
    of 7.3, the parts "a" and "b" and the failures, and in a record whose items name no part, every
    item not marked "judged": false. An item of a check not run
    (kipin.gates.record.not_run_item) judged nothing: it is never one."""
    from ..gates.record import NOT_RUN

    if it.get("state") == NOT_RUN:
        return False
    if "failure" in it:
        return True
    if gate == "paths":
        # 7.4's classes of the format limit ("part": "format-class") are measured, not judged by an error
        return it.get("judged") is not False
    if gate != "direct":
        return True
    if "part" in it:
        return it["part"] in DIRECT_JUDGED_PARTS
    return it.get("judged") is not False


def _at_corner(items: list, corner: str):
    for it in items:
        if isinstance(it, dict) and it.get("corner", corner) == corner:
            yield it


def item_errors(gate: str, items: list, corner: str) -> dict[str, list[float]]:
    """Relative errors of one gate's judged items (judged()) at one corner, grouped for the histogram by
    library, kind, part and analysis. Items of another corner, items the gate did not judge and items
    without a finite figure are left out."""
    out: dict[str, list[float]] = {}
    for it in _at_corner(items, corner):
        if not judged(gate, it):
            continue
        e = item_error(gate, it)
        if e is None:
            continue
        group = " ".join(str(it[k]) for k in ("library", "kind", "part", "analysis") if it.get(k))
        out.setdefault(group or "all", []).append(e)
    return out


def item_frame(gate: str, items: list, corner: str, written: dict[str, str]) -> pd.DataFrame:
    """One row per item of the corner: library, kind, attribute, error (NaN without a figure), where.

    Only the items the gate judged (judged()) are rows. An item without a kind (7.3, 7.4 and 7.5 judge
    the written library) gets the library's written kind from `written` (library -> kind), marked
    "(written)". A failed run the gate lists without a library counts as an item without a figure under
    library, kind and attribute "-". A 7.3 item's attribute is its analysis (nominal for (a), min and
    max for (b))."""
    rows = []
    for it in _at_corner(items, corner):
        if not judged(gate, it):
            continue
        lib = str(it.get("library", "-"))
        kind = it.get("kind") or (f"{written[lib]} (written)" if lib in written else "-")
        keys = ("analysis",) if gate == "direct" else ATTRIBUTE_KEYS
        attr = next((str(it[k]) for k in keys if it.get(k) is not None), "-")
        e = item_error(gate, it)
        rows.append({"library": lib, "kind": str(kind), "attribute": attr,
                     "error": math.nan if e is None else e,
                     "where": " ".join(f"{k} {it[k]}" for k in WHERE_KEYS if k in it and k != "attr")})
    return pd.DataFrame(rows, columns=["library", "kind", "attribute", "error", "where"])


def error_stats(frame: pd.DataFrame) -> pd.DataFrame:
    """Per library, kind and attribute: items with a figure, items without one, the median |error|,
    the worst error (the signed error of largest |error|; on equal |error| the positive one, then the
    first "where" in sort order, so it does not depend on the items' order) and where it is."""
    keys = ["library", "kind", "attribute"]
    if frame.empty:
        return pd.DataFrame(columns=list(STAT_COLUMNS))
    f = frame.assign(abs_error=frame["error"].abs())
    have = f.dropna(subset=["error"])
    g = f.groupby(keys, sort=True)
    out = pd.DataFrame({"items": g["error"].count(), "without a figure": g["error"].apply(lambda s: int(s.isna().sum())),
                        "median |error|": g["abs_error"].median()})
    worst = (have.sort_values(["abs_error", "error", "where"], ascending=[True, True, False], kind="mergesort")
             .groupby(keys, sort=True).tail(1).set_index(keys))
    out["worst error"] = worst["error"]
    out["worst at"] = worst["where"]
    return out.reset_index()[list(STAT_COLUMNS)]
