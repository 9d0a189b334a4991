"""Write the TEST-ONLY results_sample JSON files (see README.md beside this file).

Made-up but plausible numbers from a simple formula: input capacitance proportional to the drive,
delay = intrinsic + slope * slew + R / drive * load. Pins, functions and areas are the kit's facts.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from kipin import inputs, states  # noqa: E402
from kipin.netlists import kit  # noqa: E402

CORNER = "tt_025C_1v80"
CELLS = {  # cell: (drive, input pF per unit of drive, intrinsic delay ns)
    "inv_8": (8, 0.00218, 0.010),
    "inv_2": (2, 0.00224, 0.012),
    "buf_1": (1, 0.00171, 0.060),
    "nand2_1": (1, 0.00235, 0.016),
}


def r4(x: float) -> float:
    return float(f"{x:.6g}")


def record(edge: str, total: float, static: float) -> dict:
    """One pin record; its Miller part is total - static, as kipin.characterise.pin_record stores it."""
    return {"state": "-", "switching": True, "edge": edge, "slew_ns": 0.1, "total_pF": total,
            "static_pF": static, "miller_pF": total - static, "halvings": 1}


def tables(drive: int, intrinsic: float, lib_scale: float) -> dict:
    nl = inputs.settings()["nldm"]
    i1 = list(nl["slews_ns"])
    i2 = [r4(c * drive) for c in nl["loads_pF"]]
    out = {"index_1": i1, "index_2": i2}
    for name, r, a, b in (("cell_rise", 4.6, 1.10, 0.21), ("cell_fall", 3.1, 1.0, 0.17),
                          ("rise_transition", 9.0, 1.2, 0.07), ("fall_transition", 6.2, 1.1, 0.06)):
        out[name] = [[r4(lib_scale * (a * intrinsic + b * s + r / drive * c + 0.02 * (s * c * r / drive) ** 0.5))
                      for c in i2] for s in i1]
    return out


def cell_results(lib: str, cell: str, kind: str, lib_scale: float) -> dict:
    drive, cunit, intrinsic = CELLS[cell]
    info = kit.cell_info(lib, cell)
    pins = {}
    for k, p in enumerate(info.inputs):
        base = cunit * drive * lib_scale * (1 + 0.01 * k)
        rise, fall = base * 1.03, base * 0.97
        pins[p] = {
            "direction": "input",
            "capacitance": r4((rise + fall) / 2), "rise_capacitance": r4(rise), "fall_capacitance": r4(fall),
            "rise_capacitance_range": [r4(rise * 0.93), r4(rise * 1.08)],
            "fall_capacitance_range": [r4(fall * 0.94), r4(fall * 1.06)],
            "records": [record(edge, r4(c), r4(c * 0.8)) for edge, c in (("rise", rise), ("fall", fall))],
            "skipped": [],
        }
    for o, fn in info.outputs.items():
        arcs = []
        for p in info.inputs:
            arc = {"related_pin": p, "timing_sense": states.sense(fn, info.inputs, p),
                   "timing_type": "combinational"}
            others = [q for q in info.inputs if q != p]
            if lib == "sky130_fd_sc_hdll" and others:
                arc["when"] = "&".join(others)  # state-dependent arcs, as the nand2 of hdll ships them
            arc.update(tables(drive, intrinsic, lib_scale))
            arcs.append(arc)
        pins[o] = {"direction": "output", "function": fn, "timing": arcs}
    return {"library": lib, "corner": CORNER, "kind": kind, "cell": cell,
            "cell_name": kit.full_name(lib, cell), "area": kit.lef_area(lib, cell),
            "note": "TEST INPUT ONLY: made-up numbers for tests/test_liberty_writer.py and tests/test_tools_gate.py",
            "pins": pins, "failed": []}


def main() -> None:
    for lib, kind, scale in (("sky130_fd_sc_hd", "extracted", 1.0), ("sky130_fd_sc_hdll", "plain", 1.04)):
        for cell in CELLS:
            data = cell_results(lib, cell, kind, scale)
            p = HERE / lib / CORNER / kind / f"{cell}.json"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
            print(p)


if __name__ == "__main__":
    main()
