"""The report (the specification, section 6.2), one markdown file per corner with PNG histograms.

    python -m kipin report [--out DIR] [--corner NAME] [--require-all]

It reads, and never recomputes, what the other stages wrote under the build folder
(kipin.paths.build_dir()):

* <build>/run.json, the record of the main job (`python -m kipin run`): its command and commit,
  the LVS result of each extracted cell, the cells left out and the failed figures;
* <build>/results/<library>/<corner>/<kind>/<cell>.json (format in kipin/results.py) for every
  library, netlist kind (config/kipin.toml) and cell of the cell list at the corner;
* the gate records <build>/gates/<gate>.json (format in kipin/gates/record.py) of the gates in
  GATES below; the AC gate's own file <build>/gates/ac/ac_gate.json is read where ac.json is absent;
* the unmet list (kipin.unmet.rows).

Per library, netlist kind and input pin it shows rise/fall capacitance, ranges and the static and
Miller parts with the sign of each Miller part as measured (at the reference slew and at the
quasi-static slew, and the signs over every measured slew); the nominal and range rule from
config/kipin.toml; error histograms against each section 7 reference whose record exists; a
pin-by-pin hdll-versus-hd table; the skipped states; LVS per cell; each gate's figure, limit,
verdict, command and commit; and the unmet list. A gate without a record is "not run", never
passed. The only arithmetic here is the hdll/hd ratio and the histograms' binning.

Exit status: 0 when the report is written; 1 with --require-all when an expected input (run
record, results file, gate record, the command or commit of a record, a histogram's per-item
errors, the unmet list) is missing; 2 when an input is garbled or the configuration is bad
(nothing is written then).
"""
from __future__ import annotations

import argparse
import json
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import inputs, paths, results, unmet
from .errors import KipinError

# The gates the report expects: (record name, specification section, title). A gate whose record
# is missing is reported as not run.
GATES = (
    ("shipped", "7.1", "shipped tables"),
    ("ac", "7.2", "independent AC run"),
    ("direct", "7.3", "direct transistor runs"),
    ("paths", "7.4", "whole timed paths"),
    ("tools", "8.1, 8.2", "OpenSTA and Yosys acceptance"),
    ("faults", "10", "planted faults"),
)
# The references of section 7 that get an error histogram, and what each compares.
HISTOGRAM_AXES = {
    "shipped": ("Kipin", "shipped Liberty"),
    "ac": ("Kipin", "AC reference"),
    "direct": ("OpenSTA on Kipin's Liberty", "ngspice"),
    "paths": ("OpenSTA on Kipin's Liberty", "ngspice"),
}
HISTOGRAM_GATES = tuple(HISTOGRAM_AXES)
EDGES = ("rise", "fall")
RECORD_FIELDS = ("gate", "section", "ok", "figure", "limit", "command", "commit", "items")
REPORT_COMMAND = "python -m kipin report"
# PNG size: 7.5 x 5 inches at 80 dpi = 600 x 400 pixels.
FIG_INCHES = (7.5, 5.0)
FIG_DPI = 80


# ================================================================ small pure helpers
def miller_sign(x: float) -> str:
    """The sign of a measured Miller part, as a word."""
    if x > 0:
        return "positive"
    if x < 0:
        return "negative"
    return "zero"


def ratio(hdll: float | None, hd: float | None) -> float | None:
    """hdll / hd; None when either figure is absent or hd is not positive."""
    if hdll is None or hd is None or not hd > 0:
        return None
    return hdll / hd


def fF(x: float | None, signed: bool = False) -> str:
    """A capacitance in pF shown in fF."""
    if x is None:
        return "absent"
    return f"{x * 1e3:+.4f}" if signed else f"{x * 1e3:.4f}"


def fF_small(x: float | None) -> str:
    """A Miller part in pF shown in fF with three significant digits and its sign."""
    if x is None:
        return "absent"
    return f"{x * 1e3:+.3g}"


def fmt_range(r) -> str:
    if r is None:
        return "absent"
    return f"{r[0] * 1e3:.4f} .. {r[1] * 1e3:.4f}"


def shown(p: Path) -> str:
    """A path as the report prints it: relative to the repository where it lies inside it."""
    p = Path(p).resolve()
    return str(p.relative_to(paths.REPO)) if p.is_relative_to(paths.REPO) else str(p)


def slews_text(xs) -> str:
    return ", ".join(f"{x:g}" for x in xs)


def cell_text(x) -> str:
    """Text for a markdown table cell: no pipes or line breaks."""
    return str(x).replace("|", "\\|").replace("\n", " ")


def table(head: list[str], rows: list[list]) -> list[str]:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        out.append("| " + " | ".join(cell_text(c) for c in r) + " |")
    return out


def report_commit() -> str:
    """The commit the report is made at; says so when kipin/ or config/ differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(paths.REPO), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True)
        if head.returncode != 0 or not head.stdout.strip():
            return "unknown (not a git checkout)"
        dirty = subprocess.run(["git", "-C", str(paths.REPO), "status", "--porcelain", "--", "kipin", "config"],
                               capture_output=True, text=True)
    except OSError:
        return "unknown (git not found)"
    c = head.stdout.strip()
    if dirty.returncode == 0 and dirty.stdout.strip():
        c += " (with uncommitted changes in kipin/ or config/)"
    return c


# ================================================================ reading the results
def _num(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def validate_results(data, path: Path, library: str, corner: str, kind: str, cell: str) -> None:
    """Raise KipinError naming the file when a results file is not in the format of kipin/results.py."""
    def bad(msg):
        raise KipinError(f"results file is garbled: {msg}", path)

    if not isinstance(data, dict):
        bad("it does not hold a JSON object")
    for key, want in (("library", library), ("corner", corner), ("kind", kind), ("cell", cell)):
        if data.get(key) != want:
            bad(f"{key} is {data.get(key)!r}, expected {want!r}")
    pins = data.get("pins")
    if not isinstance(pins, dict):
        bad("'pins' is missing or not an object")
    failed = data.get("failed", [])
    if not isinstance(failed, list) or not all(isinstance(f, dict) and "what" in f and "reason" in f for f in failed):
        bad("'failed' is not a list of {what, reason}")
    for pin, pd in pins.items():
        if not isinstance(pd, dict) or "direction" not in pd:
            bad(f"pin {pin} is not an object with a direction")
        if pd["direction"] != "input":
            continue
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if attr in pd and not _num(pd[attr]):
                bad(f"pin {pin} {attr} is {pd[attr]!r}, not a number")
        for attr in ("rise_capacitance_range", "fall_capacitance_range"):
            if attr in pd:
                r = pd[attr]
                if not (isinstance(r, list) and len(r) == 2 and all(_num(x) for x in r)):
                    bad(f"pin {pin} {attr} is {r!r}, not [least, greatest]")
        recs = pd.get("records")
        if not isinstance(recs, list):
            bad(f"pin {pin} has no list of records")
        for i, r in enumerate(recs):
            where = f"pin {pin} record {i}"
            if not isinstance(r, dict):
                bad(f"{where} is not an object")
            if not isinstance(r.get("state"), str):
                bad(f"{where}: state is {r.get('state')!r}")
            if not isinstance(r.get("switching"), bool):
                bad(f"{where}: switching is {r.get('switching')!r}, not true/false")
            if r.get("edge") not in EDGES:
                bad(f"{where}: edge is {r.get('edge')!r}, not rise or fall")
            for k in ("slew_ns", "total_pF", "static_pF", "miller_pF"):
                if not _num(r.get(k)):
                    bad(f"{where}: {k} is {r.get(k)!r}, not a number")
            if not isinstance(r.get("halvings"), int) or isinstance(r.get("halvings"), bool):
                bad(f"{where}: halvings is {r.get('halvings')!r}, not a count")
            expect = r["total_pF"] - r["static_pF"]
            if abs(r["miller_pF"] - expect) > 1e-9 * max(abs(r["total_pF"]), abs(r["static_pF"])) + 1e-15:
                bad(f"{where}: miller_pF {r['miller_pF']!r} is not total_pF - static_pF = {expect!r}")
        sk = pd.get("skipped")
        if not isinstance(sk, list) or not all(isinstance(s, dict) and isinstance(s.get("state"), str)
                                               and isinstance(s.get("reason"), str) for s in sk):
            bad(f"pin {pin} 'skipped' is not a list of {{state, reason}}")


def read_results(library: str, corner: str, kind: str, cell: str) -> dict | None:
    """The validated results of one cell, or None when the file does not exist."""
    p = results.path_for(library, corner, kind, cell)
    if not p.is_file():
        return None
    data = results.load(library, corner, kind, cell)
    validate_results(data, p, library, corner, kind, cell)
    return data


def input_pins(lib: str, cell: str, d: dict) -> list[tuple[str, dict | None]]:
    """(pin, pin data or None) for every input pin the kit's cell has (kit.cell_info), in netlist
    order, then any input pin the results file has and the kit does not."""
    from .netlists import kit

    kit_pins = kit.cell_info(lib, cell).inputs
    have = {p: v for p, v in d["pins"].items() if v["direction"] == "input"}
    return [(p, have.get(p)) for p in kit_pins] + [(p, v) for p, v in have.items() if p not in kit_pins]


def read_run() -> dict | None:
    p = paths.build_dir() / "run.json"
    if not p.is_file():
        return None
    try:
        m = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"run record is not valid JSON: {exc}", p) from None
    if not isinstance(m, dict):
        raise KipinError("run record does not hold a JSON object", p)
    return m


# ================================================================ reading the gate records
@dataclass
class Gate:
    name: str
    section: str
    title: str
    status: str                 # "pass", "FAIL" or "not run"
    path: Path | None = None
    record: dict | None = None
    notes: list = field(default_factory=list)
    missing: list = field(default_factory=list)   # parts a --require-all report lacks

    def command(self) -> str:
        c = (self.record or {}).get("command")
        return c if c else "not recorded"

    def commit(self) -> str:
        c = (self.record or {}).get("commit")
        return c if c else "not recorded"


def _record_file(p: Path) -> dict:
    try:
        data = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise KipinError(f"gate record is not valid JSON: {exc}", p) from None
    if not isinstance(data, dict):
        raise KipinError("gate record does not hold a JSON object", p)
    return data


def read_gate(name: str, section: str, title: str) -> Gate:
    p = paths.build_dir() / "gates" / f"{name}.json"
    if p.is_file():
        data = _record_file(p)
        lacking = [f for f in RECORD_FIELDS if f not in data]
        if lacking:
            raise KipinError(f"gate record is garbled: it lacks {', '.join(lacking)} "
                             "(format in kipin/gates/record.py)", p)
        if not isinstance(data["ok"], bool) or not isinstance(data["items"], list):
            raise KipinError("gate record is garbled: 'ok' is not true/false or 'items' is not a list", p)
        g = Gate(name, section, title, "pass" if data["ok"] else "FAIL", p, data)
        for f in ("command", "commit"):
            if not data[f]:
                g.missing.append(f"gate {name}: the record names no {f}")
        return g
    if name == "ac":
        legacy = paths.build_dir() / "gates" / "ac" / "ac_gate.json"
        if legacy.is_file():
            return _read_ac_file(legacy, section, title)
    g = Gate(name, section, title, "not run")
    g.notes.append(f"no record at {p}: the gate has not run (or has not written a record); it is not passed")
    g.missing.append(f"gate {name} ({section}): no record at {p}")
    return g


def _read_ac_file(p: Path, section: str, title: str) -> Gate:
    """The AC gate's own file (kipin/gates/ac.py save()): a reference, and a verdict when judged."""
    data = _record_file(p)
    v = data.get("verdict")
    if v is None:
        g = Gate("ac", section, title, "not run", p)
        g.notes.append(f"{p} holds the gate's reference figures only ({len(data.get('reference', []))} items) "
                       "and no verdict: Kipin's figures were not judged against it")
        g.missing.append(f"gate ac (7.2): {p} holds no verdict")
        return g
    if not isinstance(v, dict) or not isinstance(v.get("ok"), bool) or not isinstance(v.get("items"), list):
        raise KipinError("AC gate file is garbled: 'verdict' lacks ok or items", p)
    acc = inputs.limits()["accuracy"]
    rec = {"gate": "ac", "section": section, "ok": v["ok"], "figure": v.get("message", ""),
           "limit": f"|error| + reference uncertainty <= max({acc['ac_rel']:.0%} of the reference, "
                    f"{acc['ac_abs_fF']:g} fF), static and total at the quasi-static slew",
           "command": data.get("command"), "commit": data.get("commit"), "items": v["items"]}
    g = Gate("ac", section, title, "pass" if v["ok"] else "FAIL", p, rec)
    g.notes.append(f"read from the AC gate's own file {p} (no {paths.build_dir() / 'gates' / 'ac.json'})")
    for f in ("command", "commit"):
        if not rec[f]:
            g.missing.append(f"gate ac: {p} names no {f}")
    return g


# ================================================================ per-item errors of the references
def item_errors(gate: str, items: list, corner: str) -> dict[str, list[float]]:
    """Relative errors (fractions) of one gate's items at one corner, grouped for the histogram.

    shipped: "error" ((Kipin - shipped) / shipped); the others: "error_rel", else
    (kipin_pF - reference_pF) / reference_pF, else (sta_ns - spice_ns) / spice_ns. Items of another
    corner are left out; items without a finite figure are not plotted (the gate judges them).
    """
    out: dict[str, list[float]] = {}
    for it in items:
        if not isinstance(it, dict):
            continue
        if "corner" in it and it["corner"] != corner:
            continue
        e = None
        if gate == "shipped":
            e = it.get("error")
        elif _num(it.get("error_rel")):
            e = it["error_rel"]
        elif _num(it.get("kipin_pF")) and _num(it.get("reference_pF")) and it["reference_pF"] != 0:
            e = (it["kipin_pF"] - it["reference_pF"]) / abs(it["reference_pF"])
        elif _num(it.get("sta_ns")) and _num(it.get("spice_ns")) and it["spice_ns"] != 0:
            e = (it["sta_ns"] - it["spice_ns"]) / abs(it["spice_ns"])
        if not _num(e):
            continue
        group = " ".join(str(it[k]) for k in ("library", "kind", "part", "analysis") if it.get(k))
        out.setdefault(group or "all", []).append(float(e))
    return out


def _bound_lines(gate: str) -> tuple[list[float], str]:
    acc = inputs.limits()["accuracy"]
    if gate == "ac":
        return [acc["ac_rel"]], f"per-item bound +-{acc['ac_rel']:.0%} (or {acc['ac_abs_fF']:g} fF, whichever is larger)"
    if gate == "direct":
        held = float(inputs.settings().get("direct", {}).get("held_states_factor", 1.0))
        text = f"per-point bound +-{acc['delay_rel']:.0%} (or {acc['delay_abs_ps']:g} ps, whichever is larger)"
        if held != 1.0:
            text += (f"; held states {held:g} times that, +-{held * acc['delay_rel']:.0%} "
                     "(wider bound, on the unmet list)")
            return [acc["delay_rel"], held * acc["delay_rel"]], text
        return [acc["delay_rel"]], text
    if gate == "paths":
        return [acc["path_rel"]], f"per-path bound +-{acc['path_rel']:.0%}"
    return [], (f"limits on the median |error|: plain {acc['shipped_median_plain']:.0%}, "
                f"extracted {acc['shipped_median_extracted']:.0%}")


def histogram(gate: Gate, errors: dict[str, list[float]], corner: str, out: Path, made_at: str) -> Path:
    """One PNG of the relative errors (%) of a gate's items, each group a step histogram."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    allv = np.array([v for vs in errors.values() for v in vs]) * 100
    lines, bound_text = _bound_lines(gate.name)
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
    what, ref = HISTOGRAM_AXES[gate.name]
    ax.set_xlabel(f"({what} - {ref}) / {ref} (%)")
    ax.set_ylabel("items")
    ax.set_title(f"Section {gate.section}, {gate.title}, {corner}: {what} against {ref}", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    fig.text(0.01, 0.01, f"{bound_text}\nrecord made by: {gate.command()} at commit {gate.commit()}\n"
             f"drawn by: {REPORT_COMMAND} at commit {made_at}", fontsize=6.5, va="bottom")
    fig.subplots_adjust(bottom=0.25, top=0.92, left=0.09, right=0.98)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.png")
    fig.savefig(tmp, dpi=FIG_DPI)
    plt.close(fig)
    tmp.replace(out)
    return out


# ================================================================ the report of one corner
@dataclass
class Report:
    corner: str
    text: str
    pngs: dict          # file name -> (gate, errors)
    gates: list
    missing: list


def rule_text() -> list[str]:
    conf = inputs.settings()["pincap"]
    qs = inputs.limits()["measure"]["quasi_static_slew_ns"]
    from .characterise import edge_rule

    rules = {e: edge_rule(conf, e) for e in EDGES}
    rs = sorted({x for _, r in rules.values() for x in r})
    return [
        f"- Characterisation slews (Liberty transition values, ns; config/kipin.toml [pincap] slews_ns): "
        f"{slews_text(conf['slews_ns'])}; the quasi-static slew {qs:g} ns (limits.toml [measure]) is measured too.",
        "- Reference slew by the pin's edge: " + ", ".join(f"{e} {rules[e][0]:g} ns" for e in EDGES)
        + " (config/kipin.toml [pincap] reference_slew_ns).",
        "- Nominal rise (fall) capacitance: the mean of the total capacitance on a rising (falling) pin over the "
        "switching states at the reference slew, over all simulated states where none switches; "
        "capacitance is the mean of rise and fall (the specification, sections 5.1 and 5.3).",
        "- Range: the least and greatest total capacitance over every simulated state at the range slews of the "
        "pin's edge: " + "; ".join(f"{e} {slews_text(rules[e][1])} ns" for e in EDGES)
        + " (config/kipin.toml [pincap] range_slews_ns, which gives the measured reason for the choice)"
        + ("" if qs in rs else f"; the quasi-static slew {qs:g} ns does not enter the range") + ".",
        "- One rule for every pin: kipin/characterise.py (summarise) applies it to every pin alike; the "
        "specification, section 7.3, judges it.",
        "- Static part: the same run with the output held by an ideal source at its starting level; "
        "Miller = total - static; its sign is the sign of the measured difference (section 5.4).",
    ]


def build(corner: str) -> Report:
    """Read everything for one corner and make the report's text and the histograms' data."""
    made_at = report_commit()
    missing: list[str] = []
    conf = inputs.settings()
    pin_conf = conf["pincap"]
    from .characterise import edge_rule

    ref_slews = {e: edge_rule(pin_conf, e)[0] for e in EDGES}
    ref_text = ", ".join(f"{e} {ref_slews[e]:g} ns" for e in EDGES)
    qs = inputs.limits()["measure"]["quasi_static_slew_ns"]
    libs = inputs.libraries()
    cells = inputs.read_cells(check_kit=False)
    run = read_run()
    build_dir = paths.build_dir()

    L: list[str] = [f"# Kipin report: {corner}", ""]
    L.append(f"Made by `{REPORT_COMMAND}` at commit {made_at}, from the build folder {shown(build_dir)}. "
             "This report runs no simulation and computes no measurement: every figure is read from the files "
             "named below; the hdll/hd ratios and the histograms' binning are its only arithmetic.")
    L.append("")

    # ---------------- sources
    L += ["## What was read", ""]
    if run is None:
        missing.append(f"run record {build_dir / 'run.json'}")
        L.append(f"- Run record: **not found** at {build_dir / 'run.json'}: the main job (`python -m kipin run`) "
                 "has not recorded a run; its command and commit are unknown.")
        run_cmd, run_commit = "not recorded", "not recorded"
    else:
        run_cmd = run.get("command") or "not recorded"
        run_commit = run.get("commit") or "not recorded"
        L.append(f"- Run record {build_dir / 'run.json'}: command `{run_cmd}`, commit {run_commit}.")
        if corner not in run.get("corners", [corner]):
            L.append(f"- The run record does not list the corner {corner}.")
    data: dict = {}
    absent_files = []
    for lib in libs:
        for kind in inputs.library(lib)["kinds"]:
            for e in cells:
                cell = e.names[lib]
                d = read_results(lib, corner, kind, cell)
                if d is None:
                    absent_files.append(results.path_for(lib, corner, kind, cell))
                data[(lib, kind, cell)] = d
    n_exp = len(data)
    L.append(f"- Results files: {n_exp - len(absent_files)} of {n_exp} expected (every library, netlist kind "
             f"and listed cell) read from {results.results_dir() / '<library>' / corner / '<kind>'}. A results "
             "file carries no command or commit of its own: the tables below name the run record's, the last "
             "main job recorded in this build folder.")
    for p in absent_files:
        missing.append(f"results file {p}")
        L.append(f"  - **not found**: {p} (not characterised; nothing of it is shown)")
    gates = [read_gate(*g) for g in GATES]
    for g in gates:
        for m in g.missing:
            missing.append(m)
        where = g.path if g.path else "no record"
        L.append(f"- Gate {g.name} (section {g.section}): {'read ' + str(where) if g.path else '**not run**: no record'}.")
    L.append("")

    # ---------------- netlist kinds and rule
    L += ["## Netlist kinds and the rule for nominal and range", ""]
    for lib in libs:
        lc = inputs.library(lib)
        L.append(f"- {lib}: kinds characterised {', '.join(lc['kinds'])}; the written Liberty uses the "
                 f"{lc['written_kind']} kind (the specification, section 2.4).")
    L += rule_text()
    L.append("")

    # ---------------- per-pin capacitance
    L += ["## Pin capacitance (fF)", "",
          f"Nominal figures at the reference slews ({ref_text}); ranges as the rule above. "
          f"Source: the results files, made by `{run_cmd}` at commit {run_commit}.", ""]
    for lib in libs:
        for kind in inputs.library(lib)["kinds"]:
            L += [f"### {lib}, {kind}", ""]
            rows = []
            for e in cells:
                cell = e.names[lib]
                d = data[(lib, kind, cell)]
                if d is None:
                    rows.append([cell, "-", "not run", "", "", "", "", ""])
                    continue
                for pin, pd in input_pins(lib, cell, d):
                    if pd is None:
                        rows.append([cell, pin, "absent: the results file has no entry for this input pin",
                                     "", "", "", "", ""])
                        missing.append(f"{lib} {kind} {cell} pin {pin}: no entry in the results file")
                        continue
                    inside = []
                    for edge in EDGES:
                        nom, rg = pd.get(f"{edge}_capacitance"), pd.get(f"{edge}_capacitance_range")
                        if nom is not None and rg is not None:
                            inside.append(rg[0] <= nom <= rg[1])
                    ok = ("yes" if inside and all(inside) and len(inside) == 2 else
                          "NO" if inside and not all(inside) else "absent")
                    rows.append([cell, pin, fF(pd.get("rise_capacitance")), fF(pd.get("fall_capacitance")),
                                 fF(pd.get("capacitance")), fmt_range(pd.get("rise_capacitance_range")),
                                 fmt_range(pd.get("fall_capacitance_range")), ok])
            L += table(["cell", "pin", "rise", "fall", "capacitance", "rise range", "fall range",
                        "range min <= nominal <= range max"], rows)
            L.append("")

    # ---------------- static and Miller parts
    L += ["## Static and Miller parts (fF) with the Miller sign", "",
          f"Each row: one pin, edge and state. Total, static and Miller parts at the reference slew of the edge ({ref_text}) "
          f"and at the quasi-static slew {qs:g} ns, as measured; the sign of each Miller part is that of the "
          "measured total - static (never assumed). The last column gives the Miller sign at every measured slew. "
          f"Source: the results files, made by `{run_cmd}` at commit {run_commit}.", ""]
    for lib in libs:
        for kind in inputs.library(lib)["kinds"]:
            L += [f"### {lib}, {kind}", ""]
            rows = []
            for e in cells:
                cell = e.names[lib]
                d = data[(lib, kind, cell)]
                if d is None:
                    rows.append([cell, "-", "-", "-", "-", "not run"] + [""] * 8)
                    continue
                for pin, pd in input_pins(lib, cell, d):
                    if pd is None:
                        rows.append([cell, pin, "-", "-", "-", "absent: no entry in the results file"] + [""] * 8)
                        continue
                    keys = []
                    for r in pd["records"]:
                        k = (r["edge"], r["state"], r["switching"])
                        if k not in keys:
                            keys.append(k)
                    keys.sort(key=lambda k: (EDGES.index(k[0]), k[1]))
                    if not keys:
                        rows.append([cell, pin, "-", "-", "-", "no records"] + [""] * 8)
                    for edge, state, sw in keys:
                        recs = [r for r in pd["records"] if r["edge"] == edge and r["state"] == state]
                        row = [cell, pin, edge, state, "switching" if sw else "held"]
                        for slew in (ref_slews[edge], qs):
                            at = [r for r in recs if r["slew_ns"] == slew]
                            if len(at) == 1:
                                r = at[0]
                                row += [fF(r["total_pF"]), fF(r["static_pF"]), fF_small(r["miller_pF"]),
                                        miller_sign(r["miller_pF"])]
                            elif not at:
                                row += ["absent"] * 4
                            else:
                                raise KipinError(f"results file is garbled: {len(at)} records of pin {pin} {edge} "
                                                 f"{state} at slew {slew:g} ns",
                                                 results.path_for(lib, corner, kind, cell))
                        signs = {}
                        for r in sorted(recs, key=lambda r: r["slew_ns"]):
                            signs.setdefault(miller_sign(r["miller_pF"]), []).append(f"{r['slew_ns']:g}")
                        if len(signs) == 1:
                            s = next(iter(signs))
                            row.append(f"{s} at all {len(recs)} slews")
                        else:
                            row.append("; ".join(f"{s} at {', '.join(v)} ns" for s, v in signs.items()))
                        rows.append(row)
            L += table(["cell", "pin", "edge", "state", "state kind",
                        "total at ref. slew", "static at ref. slew", "Miller at ref. slew",
                        "Miller sign at ref. slew",
                        f"total {qs:g} ns", f"static {qs:g} ns", f"Miller {qs:g} ns", f"Miller sign {qs:g} ns",
                        "Miller sign at each slew"], rows)
            L.append("")

    # ---------------- skipped states and failed figures
    L += ["## Skipped states, pin by pin", "",
          "Every state of section 5.2 that was not simulated, with its reason, as the results files list them.", ""]
    rows = []
    for lib in libs:
        for kind in inputs.library(lib)["kinds"]:
            for e in cells:
                cell = e.names[lib]
                d = data[(lib, kind, cell)]
                if d is None:
                    rows.append([lib, kind, cell, "-", "not run: no results file"])
                    continue
                for pin, pd in input_pins(lib, cell, d):
                    if pd is None:
                        rows.append([lib, kind, cell, pin, "absent: no entry in the results file"])
                        continue
                    sk = pd["skipped"]
                    rows.append([lib, kind, cell, pin,
                                 "none" if not sk else "; ".join(f"{s['state']}: {s['reason']}" for s in sk)])
    L += table(["library", "kind", "cell", "pin", "skipped states"], rows)
    L.append("")
    L += ["## Failed figures", "", "Figures whose runs failed (absent, never defaulted; section 5.6), per results file.", ""]
    rows = []
    for (lib, kind, cell), d in data.items():
        if d is None:
            continue
        for f in d.get("failed", []):
            rows.append([lib, kind, cell, f["what"], f["reason"]])
    if rows:
        L += table(["library", "kind", "cell", "figure", "reason"], rows)
    else:
        L.append("None in the results files read.")
    if run is not None:
        lo = [x for x in run.get("left_out", []) if x.get("corner") in (None, corner)]
        L.append("")
        L.append("Cells left out of the written library by the run: "
                 + ("none." if not lo else "; ".join(f"{x.get('library')} {x.get('cell')}: {x.get('reason')}" for x in lo)))
    L.append("")

    # ---------------- hdll versus hd
    L += ["## hdll versus hd, pin by pin (fF)", "",
          "Ratio = hdll / hd, from the nominal figures at the reference slew. "
          f"Source: the results files, made by `{run_cmd}` at commit {run_commit}.", ""]
    hdll, hd = "sky130_fd_sc_hdll", "sky130_fd_sc_hd"
    if hdll in libs and hd in libs:
        for k1 in inputs.library(hdll)["kinds"]:
            for k2 in inputs.library(hd)["kinds"]:
                L += [f"### hdll {k1} against hd {k2}", ""]
                rows = []
                for e in cells:
                    a, b = data[(hdll, k1, e.names[hdll])], data[(hd, k2, e.names[hd])]
                    name = e.names[hdll] if e.names[hdll] == e.names[hd] else f"{e.names[hdll]} / {e.names[hd]}"
                    if a is None or b is None:
                        rows.append([name, "-", "-", "not run" if a is None else "", "not run" if b is None else "", ""])
                        continue
                    pa = {p: v or {} for p, v in input_pins(hdll, e.names[hdll], a)}
                    pb = {p: v or {} for p, v in input_pins(hd, e.names[hd], b)}
                    for pin in list(pa) + [p for p in pb if p not in pa]:
                        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                            x = pa.get(pin, {}).get(attr)
                            y = pb.get(pin, {}).get(attr)
                            r = ratio(x, y)
                            rows.append([name, pin, attr, fF(x), fF(y), "absent" if r is None else f"{r:.3f}"])
                L += table(["cell", "pin", "attribute", "hdll", "hd", "hdll / hd"], rows)
                L.append("")
    else:
        missing.append("hdll-versus-hd table: both libraries are not configured")
        L += ["Not made: both sky130_fd_sc_hdll and sky130_fd_sc_hd must be configured.", ""]

    # ---------------- LVS
    L += ["## LVS of the extracted netlists (section 2.4)", ""]
    ext_libs = [lib for lib in libs if "extracted" in inputs.library(lib)["kinds"]]
    if run is None:
        L.append("Not known: there is no run record.")
        missing.append("LVS results: no run record")
    else:
        lvs = run.get("lvs", {})
        rows = []
        for lib in ext_libs:
            for e in cells:
                cell = e.names[lib]
                r = lvs.get(cell)
                if r is None:
                    rows.append([lib, cell, "not run", "the run record has no LVS result"])
                    missing.append(f"LVS of {lib} {cell}")
                else:
                    rows.append([lib, cell, "match" if r.get("ok") else "FAIL", r.get("summary", "")])
        L += table(["library", "cell", "Netgen LVS", "summary"], rows)
        L.append("")
        L.append(f"LVS was run by `{run_cmd}` at commit {run_commit}.")
        for lib in libs:
            if lib not in ext_libs:
                L.append(f"{lib}: no extracted kind is built, so no LVS (on the unmet list).")
    L.append("")

    # ---------------- gates
    L += ["## Gates", "",
          "A gate without a record is not run, and is not passed.", ""]
    rows = []
    for g in gates:
        rec = g.record or {}
        rows.append([f"{g.section} {g.title}", g.status, rec.get("figure", "-") or "-", rec.get("limit", "-") or "-",
                     f"`{g.command()}`" if g.record else "-", g.commit() if g.record else "-"])
    L += table(["gate", "verdict", "figure", "limit", "command", "commit"], rows)
    L.append("")
    for g in gates:
        for n in g.notes:
            L.append(f"- {g.name}: {n}")
    L.append("")

    # ---------------- histograms
    L += ["## Error histograms against the references of section 7", ""]
    pngs = {}
    for g in gates:
        if g.name not in HISTOGRAM_GATES:
            continue
        L.append(f"### {g.section} {g.title}")
        L.append("")
        if g.record is None:
            L.append(f"No histogram: the gate is not run ({g.notes[0] if g.notes else 'no record'}).")
            L.append("")
            continue
        errs = item_errors(g.name, g.record["items"], corner)
        if not errs:
            L.append("No histogram: the record holds no per-item errors at this corner.")
            missing.append(f"histogram of gate {g.name}: no per-item errors at {corner}")
            L.append("")
            continue
        fname = f"{corner}_{g.name}_errors.png"
        pngs[fname] = (g, errs)
        n = sum(len(v) for v in errs.values())
        L.append(f"![{g.title} errors]({fname})")
        L.append("")
        L.append(f"{n} items, relative error of Kipin against the reference. Record made by `{g.command()}` "
                 f"at commit {g.commit()}; drawn by `{REPORT_COMMAND}` at commit {made_at}.")
        L.append("")

    # ---------------- unmet list
    L += ["## Unmet list", ""]
    try:
        rs = unmet.rows(run) if run is not None else unmet.rows()
        L.append("Made by kipin.unmet.rows from the specification's limits.toml, config/unmet_static.toml, "
                 "the run record and the gate records.")
        L.append("")
        L += ["```", unmet.text(rs), "```"]
    except KipinError as exc:
        missing.append(f"unmet list: {exc}")
        L.append(f"**The unmet list could not be made**: {exc}. It is not empty; it is unknown.")
    L.append("")

    # ---------------- not in this report
    L += ["## Missing from this report", ""]
    if missing:
        L.append("These inputs were not found, so their parts above say \"not run\" or \"absent\":")
        L += [f"- {m}" for m in missing]
    else:
        L.append("Nothing: every expected input was found.")
    L.append("")
    return Report(corner, "\n".join(L), pngs, gates, missing)


def write(rep: Report, out_dir: Path) -> list[Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    made_at = report_commit()
    written = []
    for fname, (g, errs) in rep.pngs.items():
        written.append(histogram(g, errs, rep.corner, out_dir / fname, made_at))
    md = out_dir / f"{rep.corner}.md"
    tmp = md.with_suffix(".md.tmp")
    # paths inside the repository are shown relative to it (the report is committed)
    tmp.write_text(rep.text.rstrip("\n").replace(str(paths.REPO) + "/", "") + "\n")
    tmp.replace(md)
    written.append(md)
    return written


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog=REPORT_COMMAND, description="The report of the specification, section 6.2.")
    ap.add_argument("--out", type=Path, default=None, help="folder for <corner>.md and the PNGs (default <build>/report)")
    ap.add_argument("--corner", action="append", default=None, help="corner name (default: every listed corner)")
    ap.add_argument("--require-all", action="store_true",
                    help="exit 1 when any expected section or gate record is missing")
    a = ap.parse_args(argv)
    out = a.out or paths.build_dir() / "report"
    try:
        names = [c.name for c in inputs.read_corners()]
        corners = a.corner or names
        for c in corners:
            if c not in names:
                raise KipinError(f"corner {c} is not in the corner list", paths.CONFIG / "corners.txt")
        reps = [build(c) for c in corners]   # everything is read before anything is written
        for rep in reps:
            for p in write(rep, out):
                print(f"wrote {p}")
    except KipinError as exc:
        print(f"kipin report: {exc}", file=sys.stderr)
        return 2
    missing = [m for rep in reps for m in rep.missing]
    for m in missing:
        print(f"missing: {m}", file=sys.stderr)
    if missing and a.require_all:
        print(f"kipin report: {len(missing)} expected inputs are missing (--require-all)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
