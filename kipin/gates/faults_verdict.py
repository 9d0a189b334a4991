"""The verdict of the planted-faults gate (kipin/gates/faults.py, the specification, section 10): is
a fault caught? A pure function of the clean and the faulty records of the fault's gate."""
from __future__ import annotations

from dataclasses import dataclass

# the keys an arc may name, and by default the keys that name one compared point of a gate's record;
# a key absent from an item reads as None. Each gate of faults.toml names its own point keys
# ([gates.<gate>] point): 7.3 by copies and analysis (its load_pF is a figure, which a fault moves),
# 7.5 by table, input transition and load
POINT_KEYS = ("library", "cell", "pin", "edge", "pin_edge", "end", "copies", "analysis", "table", "slew_ns", "load_pF")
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
    """The point's keys that it has (None left out), e.g. "x4 max" or "cell_rise slew_ns=0.3 load_pF=0.01"."""
    parts = []
    for k in POINT_KEYS[3:]:
        v = value.get(k)
        if v is None:
            continue
        parts.append(f"x{v}" if k == "copies" else (f"input {v}" if k == "edge" else
                                                     (f"{k}={v:g}" if isinstance(v, float) else str(v))))
    return " ".join(parts)


def decide(fault: str, arc: dict, clean: dict | None, faulty: dict | None, died: str | None = None,
           point_keys: tuple = POINT_KEYS) -> Decision:
    """Is the fault caught? A pure function of the two gate records; point_keys name one point.

    clean: the main build's record of the gate; faulty: the copy's; died: why the run in the copy
    did not finish (then nothing is caught)."""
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
    worst = max(both, key=item_ratio)
    ref = passing[_point(worst, point_keys)]
    ratio = item_ratio(worst)
    value = {k: worst.get(k) for k in ARC_KEYS + ("state", "sta_ns", "spice_ns", "allowed_ns", "error_rel",
                                                    "written_pF", "ceff_pF", "rel", "limit_rel")}
    value.update({"ratio": ratio, "clean_sta_ns": ref.get("sta_ns"), "clean_error_rel": ref.get("error_rel", ref.get("rel")),
                  "points_caught": len(both), "points_of_arc": len(items)})
    if worst.get("wrong_edge"):
        value["wrong_edge"] = worst["wrong_edge"]
    return Decision(fault, True, f"{len(both)} of {len(items)} points of the arc fail by a value outside the "
                                 f"tolerance and pass in the clean record; worst {where(worst)}: "
                                 f"{worst.get('error_rel', worst.get('rel', 0)):+.1%}, {ratio:.2f} of the limit", value)


def item_ratio(item: dict) -> float:
    """How far outside its tolerance an item lies (outside() gives the side)."""
    if _number(item.get("rel")) is not None and _number(item.get("limit_rel")):
        return abs(item["rel"]) / item["limit_rel"]
    return abs(item["sta_ns"] - item["spice_ns"]) / item["allowed_ns"]
