"""The verdict of the planted-faults gate (kipin/gates/faults.py, the specification, section 10): is
a fault caught? A pure function of the clean and the faulty records of the fault's gate.

A fault is caught by its own effect on its arc: an item of the arc fails in the copy by a value
outside its tolerance, the same point passes in the clean record, and the fault alone moves the
judged value there by more than the tolerance (own_shift: the move of the delay error against the
clean item's allowed_ns, or of a range end's relative error against its limit_rel). A failure that
needs the clean point's own error to lie outside the tolerance is not a catch."""
from __future__ import annotations

from dataclasses import dataclass

# the keys an arc may name, and by default the keys that name one compared point of a gate's record;
# a key absent from an item reads as None. Each gate of faults.toml names its own point keys
# ([gates.<gate>] point): 7.3 by copies, analysis and the loaded pin's state (its load_pF is a figure,
# which a fault moves; each state of a point has its own ngspice delay), 7.5 by table, input
# transition and load
POINT_KEYS = ("library", "cell", "pin", "edge", "pin_edge", "end", "copies", "analysis", "table", "slew_ns", "load_pF",
              "state")
# the keys of an item that the record of a catch carries
ARC_KEYS = POINT_KEYS + ("output", "timing_type")


@dataclass
class Decision:
    fault: str
    caught: bool
    reason: str
    value: dict | None = None


def _number(x) -> float | None:
    return float(x) if isinstance(x, (int, float)) and not isinstance(x, bool) else None


def outside(item: dict) -> bool | None:
    """True when the item's value lies outside its tolerance, False inside, None without a value.
    An item judged on one side only ("side" "late" or "early", as older 7.3 (b) records wrote min and
    max analysis) is outside only on that side; an item of side "both" (every judged item now) either way."""
    rel, limit = _number(item.get("rel")), _number(item.get("limit_rel"))
    if rel is not None and limit is not None and limit > 0:
        # a value relative to its reference (7.3 (b): a written range end against the delay-effective
        # capacitance, a figure given and not judged: decide() passes over items of "judged": false)
        return abs(rel) > limit
    sta, spice, allowed = (_number(item.get(k)) for k in ("sta_ns", "spice_ns", "allowed_ns"))
    if sta is None or spice is None or allowed is None or allowed <= 0:
        return None
    side = item.get("side", "both")
    if side == "late":
        return sta - spice > allowed
    if side == "early":
        return spice - sta > allowed
    return abs(sta - spice) > allowed


def _point(item: dict, keys: tuple = POINT_KEYS) -> tuple:
    return tuple(item.get(k) for k in keys)


def where(value: dict) -> str:
    """The point's keys that it has (None left out), e.g. "x4 max state B=1" or "cell_rise slew_ns=0.3
    load_pF=0.01"."""
    parts = []
    for k in POINT_KEYS[3:]:
        v = value.get(k)
        if v is None:
            continue
        parts.append(f"x{v}" if k == "copies" else (f"input {v}" if k == "edge" else
                                                     (f"state {v}" if k == "state" else
                                                      (f"{k}={v:g}" if isinstance(v, float) else str(v)))))
    return " ".join(parts)


def own_shift(faulty: dict, clean: dict) -> tuple[float, float] | None:
    """The fault's own move of the judged value at one point: (shift, |shift| over the clean item's
    tolerance), or None when either item carries no value.

    A range end of 7.3 (b) (rel, limit_rel: the written end against the delay-effective capacitance):
    the shift is faulty rel - clean rel, which is (faulty written_pF - clean written_pF) / ceff_pF where
    the fault leaves the reference's ceff_pF as it is. A delay point: the shift is the move of the
    error, (faulty sta_ns - faulty spice_ns) - (clean sta_ns - clean spice_ns), which is faulty sta_ns -
    clean sta_ns where the fault leaves ngspice's spice_ns as it is; over the clean item's allowed_ns."""
    frel, crel, lim = _number(faulty.get("rel")), _number(clean.get("rel")), _number(clean.get("limit_rel"))
    if frel is not None and crel is not None and lim is not None and lim > 0:
        return frel - crel, abs(frel - crel) / lim
    f_sta, f_spice, c_sta, c_spice, allowed = (_number(x) for x in (
        faulty.get("sta_ns"), faulty.get("spice_ns"), clean.get("sta_ns"), clean.get("spice_ns"), clean.get("allowed_ns")))
    if None in (f_sta, f_spice, c_sta, c_spice, allowed) or allowed <= 0:
        return None
    shift = (f_sta - f_spice) - (c_sta - c_spice)
    return shift, abs(shift) / allowed


def decide(fault: str, arc: dict, clean: dict | None, faulty: dict | None, died: str | None = None,
           point_keys: tuple = POINT_KEYS) -> Decision:
    """Is the fault caught? A pure function of the two gate records; point_keys name one point.

    clean: the main build's record of the gate; faulty: the copy's; died: why the run in the copy
    did not finish (then nothing is caught). The fault is caught by its own effect only: an item of
    the arc that fails by a value outside its tolerance in the copy, whose point passes in the clean
    record, and whose move from the clean value (own_shift) is itself outside the tolerance. A point
    that fails only because the fault's move adds to the clean point's own error is not a catch."""
    if clean is None:
        return Decision(fault, False, "no clean record of the gate (the main build's): nothing to compare with")
    if died:
        return Decision(fault, False, f"the run in the copy died, which is not a catch: {died}")
    if faulty is None:
        return Decision(fault, False, "the gate wrote no record in the copy")
    if faulty.get("ok") is not False:
        return Decision(fault, False, "the gate passed with the fault planted")
    # an item the gate measured but did not judge ("judged": false) is never a catch
    items = [it for it in faulty.get("items", []) if all(it.get(k) == v for k, v in arc.items())
             and it.get("judged", True) is not False]
    if not items:
        return Decision(fault, False, f"the gate's record has no item of the arc {arc} (it failed elsewhere "
                                      f"or without a value: {str(faulty.get('figure'))[:200]})")
    failing = [it for it in items if it.get("ok") is False and outside(it)]
    if not failing:
        return Decision(fault, False, f"all {len(items)} items of the arc {arc} are within their tolerance "
                                      "or carry no value")
    passing = {}
    for it in clean.get("items", []):
        if all(it.get(k) == v for k, v in arc.items()) and it.get("ok") is True and outside(it) is False:
            passing[_point(it, point_keys)] = it
    both = [it for it in failing if _point(it, point_keys) in passing]
    if not both:
        return Decision(fault, False, f"the {len(failing)} failing items of the arc {arc} do not pass in the "
                                      "clean record either: the fault is not what fails them")
    shifts = {id(it): own_shift(it, passing[_point(it, point_keys)]) for it in both}
    own = [it for it in both if shifts[id(it)] is not None and shifts[id(it)][1] > 1]
    if not own:
        moved = [it for it in both if shifts[id(it)] is not None]
        if not moved:
            return Decision(fault, False, f"the {len(both)} failing items of the arc {arc} that pass in the clean "
                                          "record carry no value to compare with it: the fault's own move is not known")
        top = max(sorted(moved, key=lambda it: _key(it, point_keys)), key=lambda it: shifts[id(it)][1])
        return Decision(fault, False, f"{len(both)} of {len(items)} points of the arc fail by a value outside the "
                                      f"tolerance and pass in the clean record, but the fault alone moves the value "
                                      f"by {shifts[id(top)][1]:.2f} of the tolerance at most ({where(top)}); the rest "
                                      "is the clean point's own error")
    # the worst catch: the greatest own move, then the furthest outside; ties by the point's keys
    worst = max(sorted(own, key=lambda it: _key(it, point_keys)),
                key=lambda it: (shifts[id(it)][1], item_ratio(it)))
    ref = passing[_point(worst, point_keys)]
    ratio = item_ratio(worst)
    shift, own_ratio = shifts[id(worst)]
    value = {k: worst.get(k) for k in ARC_KEYS + ("state", "sta_ns", "spice_ns", "allowed_ns", "error_rel",
                                                    "written_pF", "ceff_pF", "rel", "limit_rel")}
    value.update({"ratio": ratio, "clean_sta_ns": ref.get("sta_ns"), "clean_spice_ns": ref.get("spice_ns"),
                  "clean_written_pF": ref.get("written_pF"), "clean_error_rel": ref.get("error_rel", ref.get("rel")),
                  "own_shift": shift, "own_shift_ratio": own_ratio,
                  "points_caught": len(own), "points_of_arc": len(items)})
    if worst.get("wrong_edge"):
        value["wrong_edge"] = worst["wrong_edge"]
    unit = "" if _number(worst.get("rel")) is not None and _number(worst.get("limit_rel")) else " ns"
    return Decision(fault, True, f"{len(own)} of {len(items)} points of the arc fail by a value outside the "
                                 f"tolerance, pass in the clean record and are moved by the fault alone past the "
                                 f"tolerance; worst {where(worst)}: {worst.get('error_rel', worst.get('rel', 0)):+.1%}, "
                                 f"{ratio:.2f} of the limit, the fault's own move {shift:+.4g}{unit}, "
                                 f"{own_ratio:.2f} of the tolerance", value)


def _key(item: dict, keys: tuple) -> tuple:
    """A point's keys as text, for an order that does not depend on the order of the items."""
    return tuple(str(item.get(k)) for k in keys)


def item_ratio(item: dict) -> float:
    """How far outside its tolerance an item lies (outside() gives the side)."""
    if _number(item.get("rel")) is not None and _number(item.get("limit_rel")):
        return abs(item["rel"]) / item["limit_rel"]
    return abs(item["sta_ns"] - item["spice_ns"]) / item["allowed_ns"]


def arc_text(arc: dict) -> str:
    """An arc in words: "library cell/pin input edge" and its other keys."""
    rest = " ".join(f"{k}={v}" for k, v in arc.items() if k not in ("library", "cell", "pin", "edge"))
    return " ".join(x for x in (f"{arc.get('library')} {arc.get('cell')}/{arc.get('pin')}",
                                f"input {arc['edge']}" if arc.get("edge") else "", rest) if x)


def decide_arcs(fault: str, judged: list[tuple[dict, dict | None, str | None]], clean: dict | None,
                point_keys: tuple = POINT_KEYS) -> tuple[Decision, dict, list[dict]]:
    """A fault judged on several arcs: judged = [(arc, the copy's record of it, why its run died)].
    Each arc is decided on its own (decide()); the fault is caught where one arc is, and the catch
    recorded is the one of the greatest own move over its tolerance, then the furthest outside, ties
    by the arc's and the point's keys (not by the order of the arcs). Returns (the decision, its arc:
    the caught one, else the first, and per arc {arc, caught, reason})."""
    if not judged:
        raise ValueError("decide_arcs needs at least one arc")
    each = [(arc, decide(fault, arc, clean, faulty, died, point_keys)) for arc, faulty, died in judged]
    per_arc = [{"arc": arc, "caught": d.caught, "reason": d.reason} for arc, d in each]
    if len(each) == 1:
        return each[0][1], each[0][0], per_arc
    caught = [(arc, d) for arc, d in each if d.caught]
    if caught:
        arc, d = max(sorted(caught, key=lambda c: (arc_text(c[0]), _key(c[1].value, point_keys))),
                     key=lambda c: (c[1].value["own_shift_ratio"], c[1].value["ratio"]))
        return (Decision(fault, True, f"caught on {arc_text(arc)}, {len(caught)} of {len(each)} arcs judged caught: "
                                      f"{d.reason}", d.value), arc, per_arc)
    first = sorted(each, key=lambda c: arc_text(c[0]))
    shown = "; ".join(f"{arc_text(arc)}: {d.reason}" for arc, d in first[:3])
    more = f"; and {len(each) - 3} more (the record's arcs)" if len(each) > 3 else ""
    return (Decision(fault, False, f"none of the {len(each)} arcs judged is caught: {shown}{more}"),
            judged[0][0], per_arc)


def greatest_own_move(arc: dict, clean: dict | None, faulty: dict | None,
                      point_keys: tuple = POINT_KEYS) -> tuple[float, dict] | None:
    """The fault's greatest own move over its tolerance (own_shift) among the judged items of the arc
    in the copy's record that have a judged item of the same point in the clean record, passing or
    not: (ratio, the copy's item); None where no such pair carries values (nothing measured). On equal
    moves the item first by its point's keys, so the result does not depend on the items' order."""
    if clean is None or faulty is None:
        return None
    ref = {}
    for it in clean.get("items", []):
        if all(it.get(k) == v for k, v in arc.items()) and it.get("judged", True) is not False:
            ref[_point(it, point_keys)] = it
    moves = []
    for it in faulty.get("items", []):
        if not all(it.get(k) == v for k, v in arc.items()) or it.get("judged", True) is False:
            continue
        c = ref.get(_point(it, point_keys))
        s = own_shift(it, c) if c is not None else None
        if s is not None:
            moves.append((s[1], it))
    if not moves:
        return None
    return max(sorted(moves, key=lambda m: _key(m[1], point_keys)), key=lambda m: m[0])
