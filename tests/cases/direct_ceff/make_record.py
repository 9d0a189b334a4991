"""Write the TEST-ONLY 7.3 record direct.json (see README.md beside this file).

Made-up numbers from simple formulas in the format of kipin/gates/direct.py record_items: no
ngspice or OpenSTA run stands behind them.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNER = "tt_025C_1v80"
LIBS = {"sky130_fd_sc_hdll": 1.0, "sky130_fd_sc_hd": 0.93}      # library: scale of the made-up capacitances
PINS = {  # (cell, pin): (base pF, [(state, switching)])
    ("inv_2", "A"): (0.0045, [("-", True)]),
    ("inv_8", "A"): (0.0170, [("-", True)]),
    ("nand2_1", "A"): (0.0024, [("B=0", False), ("B=1", True)]),
    ("nand2_1", "B"): (0.0023, [("A=0", False), ("A=1", True)]),
}
SLEWS = (0.02, 0.2, 0.6)
COPIES = (1, 4, 8)
PIN_EDGE = {"rise": "fall", "fall": "rise"}      # the driver inverts: its input edge -> the edge at the pins
WAIVED = ("sky130_fd_sc_hdll", "nand2_1", "A", "fall")   # the one made-up format-limit class


def r6(x: float) -> float:
    return float(f"{x:.6g}")


def points(lib: str, scale: float) -> list[dict]:
    out = []
    for (cell, pin), (base, states) in PINS.items():
        for state, sw in states:
            for edge in ("rise", "fall"):
                pe = PIN_EDGE[edge]
                for slew in SLEWS:
                    for n in COPIES:
                        trans = 0.012 + 0.9 * n * base * scale * 4 + 0.35 * slew
                        ceff = base * scale * (1.0 + (0.06 if pe == "rise" else -0.04) * math.log10(trans / 0.05)
                                               + (0.0 if sw else -0.03))
                        delay = 0.015 + 2.2 * n * ceff + 0.25 * slew
                        it = {"part": "c-point", "corner": CORNER, "library": lib, "cell": cell, "pin": pin,
                              "copies": n, "slew_ns": slew, "edge": edge, "pin_edge": pe, "state": state,
                              "switching": sw, "spice_delay_ns": r6(delay), "pin_transition_ns": r6(trans),
                              "wire_pF": 0.0, "ceff_pF": r6(ceff), "ok": True}
                        if cell == "inv_8" and n == 8 and slew == 0.6 and edge == "fall":
                            it.update(ceff_pF=None, why="made-up for the test: the delay lies outside the sweep",
                                      ok=False)
                        out.append(it)
    return out


def record() -> dict:
    items = []
    for lib, scale in LIBS.items():
        pts = points(lib, scale)
        for (cell, pin), (base, states) in PINS.items():
            for pe in ("rise", "fall"):
                mine = [p for p in pts if (p["cell"], p["pin"], p["pin_edge"]) == (cell, pin, pe)]
                cs = [p["ceff_pF"] for p in mine if p["ceff_pF"] is not None]
                nominal = r6(base * scale)
                rng = [r6(min(min(cs) * 0.99, nominal)), r6(max(max(cs) * 1.02, nominal))]
                items.append({"part": "pin", "corner": CORNER, "library": lib, "cell": cell, "pin": pin,
                              "pin_edge": pe, "nominal_pF": nominal, "range_pF": rng, "ok": True})
                # each range end against the delay-effective capacitance: given, not judged (7.3 (b))
                for end, w, c in (("min", rng[0], min(cs)), ("max", rng[1], max(cs))):
                    items.append({"part": "b-range", "corner": CORNER, "library": lib, "cell": cell, "pin": pin,
                                  "pin_edge": pe, "end": end, "written_pF": w, "ceff_pF": c, "rel": r6(w / c - 1),
                                  "limit_rel": 0.05, "points": len(cs), "judged": False, "ok": abs(w / c - 1) <= 0.05})
                sw = [p for p in mine if p["switching"] and p["ceff_pF"] is not None]
                waived = (lib, cell, pin, pe) == WAIVED
                items.append({"part": "c", "corner": CORNER, "library": lib, "cell": cell, "pin": pin,
                              "pin_edge": pe, "end": "nominal", "best_pF": r6(sum(p["ceff_pF"] for p in sw) / len(sw)),
                              "best_ratio": 1.37 if waived else 0.58, "points": len(sw),
                              "factor": 2.0 if waived else 1.0, "nominal_pF": nominal,
                              "kipin_ratio": 1.52 if waived else 0.71, "ok": True})
                for i, p in enumerate(sw):
                    err = (0.06 if waived else 0.03) * (1 if i % 2 else -1) * (0.5 + 0.5 * (i % 3) / 2)
                    spice = p["spice_delay_ns"]
                    factor = 2.0 if waived else 1.0
                    items.append({"part": "a", "corner": CORNER, "library": lib, "cell": cell, "pin": pin,
                                  "copies": p["copies"], "slew_ns": p["slew_ns"], "edge": p["edge"], "pin_edge": pe,
                                  "analysis": "nominal", "state": p["state"], "load_pF": r6(p["copies"] * nominal),
                                  "spice_ns": spice, "sta_ns": r6(spice * (1 + err)), "error_rel": r6(err),
                                  "allowed_ns": r6(factor * max(0.05 * spice, 0.002)), "side": "both", "ok": True,
                                  "bound_factor": factor, "judged": True})
                # the classes of the range ends (7.3 (c), last sentence): none made up as a waiver
                for end, rng_end in (("min", rng[0]), ("max", rng[1])):
                    items.append({"part": "c-range", "corner": CORNER, "library": lib, "cell": cell, "pin": pin,
                                  "pin_edge": pe, "end": end, "best_pF": r6(rng_end * (1.004 if end == "min" else 0.996)),
                                  "best_ratio": 0.41, "points": len(COPIES) * len(SLEWS) * 2, "factor": 1.0,
                                  "nominal_pF": rng_end, "kipin_ratio": 0.66, "ok": True})
        for p in pts[:40:4]:
            # every point of (b) is judged either way (min analysis against the least delay, max
            # against the greatest): one a little early, one a little late
            for a, side, err in (("min", "both", -0.02), ("max", "both", 0.03)):
                spice = p["spice_delay_ns"]
                items.append({"part": "b", "corner": CORNER, "library": lib, "cell": p["cell"], "pin": p["pin"],
                              "copies": p["copies"], "slew_ns": p["slew_ns"], "edge": p["edge"],
                              "pin_edge": p["pin_edge"], "analysis": a, "state": p["state"], "load_pF": 0.01,
                              "spice_ns": spice, "sta_ns": r6(spice * (1 + err)), "error_rel": err,
                              "allowed_ns": r6(max(0.05 * spice, 0.002)), "side": side, "ok": True,
                              "bound_factor": 1.0, "judged": True})
        p = pts[0]
        items.append({"part": "alone", "corner": CORNER, "library": lib, "cell": p["cell"], "pin": p["pin"],
                      "copies": p["copies"], "slew_ns": p["slew_ns"], "edge": p["edge"], "pin_edge": p["pin_edge"],
                      "analysis": "capacitance", "state": p["state"], "load_pF": 0.01,
                      "spice_ns": p["spice_delay_ns"], "sta_ns": r6(p["spice_delay_ns"] * 1.4), "error_rel": 0.4,
                      "allowed_ns": r6(max(0.05 * p["spice_delay_ns"], 0.002)), "side": "both", "ok": False,
                      "bound_factor": 1.0, "judged": False})
        items += pts
    return {"gate": "direct", "section": "7.3", "ok": True, "figure": "made-up figure (TEST INPUT ONLY)",
            "limit": "made-up limit (TEST INPUT ONLY)", "command": "python -m kipin.gates.direct",
            "commit": "0123abcd", "run_id": "run-0001", "run_commit": "feedbeef",
            "note": "TEST INPUT ONLY: made-up numbers from tests/cases/direct_ceff/make_record.py", "items": items}


if __name__ == "__main__":
    (HERE / "direct.json").write_text(json.dumps(record(), indent=0) + "\n")
