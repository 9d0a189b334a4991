"""Made-up gate records for the tests of the gate of the specification, section 10, the planted
faults (tests/test_faults_decision.py, tests/test_faults_runs.py, tests/test_faults_patches.py): an arc
(ARC), an item on it with the fields of a 7.3 item, a record of items, a clean record in which every
point of the arc and of another pin passes, the clean record with one point of the arc moved, and the keys
of a 7.3 point (DIRECT_POINT)."""
from __future__ import annotations

ARC = {"library": "libA", "cell": "inv_2", "pin": "A", "edge": "rise"}


def item(copies=4, analysis="max", spice=0.100, sta=0.101, allowed=0.005, ok=None, **more):
    it = {"library": "libA", "cell": "inv_2", "pin": "A", "edge": "rise", "copies": copies, "analysis": analysis,
          "state": "-", "spice_ns": spice, "sta_ns": sta, "allowed_ns": allowed,
          "error_rel": (sta - spice) / spice, "ok": abs(sta - spice) <= allowed if ok is None else ok}
    it.update(more)
    return it


def rec(items, ok=None):
    return {"gate": "direct", "ok": all(i.get("ok") for i in items) if ok is None else ok, "figure": "x",
            "items": items}


def clean():
    """A clean record: every point of the arc and of another pin passes."""
    its = [item(n, a) for n in (1, 2, 3, 4) for a in ("min", "max")]
    its += [item(n, a, pin="B") for n in (1, 2) for a in ("min", "max")]
    return rec(its)


def faulty(copies=4, analysis="max", sta=0.120, **more):
    """The clean record with one point of the arc moved to sta (ns)."""
    its = []
    for it in clean()["items"]:
        if (it["pin"], it["copies"], it["analysis"]) == ("A", copies, analysis):
            it = item(copies, analysis, sta=sta, **more)
        its.append(it)
    return rec(its)


DIRECT_POINT = ("library", "cell", "pin", "edge", "pin_edge", "end", "copies", "slew_ns", "analysis", "state")
