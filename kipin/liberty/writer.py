"""Kipin's Liberty writer: one fragment per cell and corner, merged into one library per kit library
and corner (the specification, sections 4.3 and 6.1).

Fragments: <build>/liberty/fragments/<library>/<corner>/<cell>.lib, each a comment naming the
netlist kind it was measured on and the command that made it, then one `cell (...) { ... }` group,
at most limits()["measure"]["fragment_max_bytes"] bytes.

Merged libraries: <build>/liberty/<library>__<corner>.lib (library group kipin_<library>__<corner>),
the header of kipin.liberty.header, the fragments sorted by cell name and the closing brace,
written to a temporary file and renamed (kipin.outfile), so nothing is half-written and the file
gets the mode the user's umask gives a new file.

Every number comes from the results JSON (kipin.results, units pF and ns). A figure absent from the
results (its run failed, section 5.6) is never given a default: write_fragment raises RunFailed naming
it, writes nothing and removes an older fragment of that cell, so the cell is left out of the library
and the caller puts it on the unmet list. The one figure made here is each output's max_capacitance:
the load at which the pin's own transition tables, as written, reach the default_max_transition of
the header written with them (kipin.liberty.maxcap); where even the least load is past that limit it
has no figure and the cell is left out likewise. A max_capacitance in the results is not read.
Facts that are not figures (pin directions, pg_pin groups, related power and ground pins) are read
from the kit's shipped cell of the same library.
"""
from __future__ import annotations

import math
import re
import shlex
import subprocess
import sys
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

from .. import inputs, outfile, paths, states
from ..errors import KipinError, RunFailed
from ..inputs import Corner
from . import header as hdr
from . import maxcap
from . import parse as lp

INPUT_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGE_FIGURES = ("rise_capacitance_range", "fall_capacitance_range")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
# Tables each timing_type needs; a needed table absent from the results is a failed run.
REQUIRED_TABLES = {
    "combinational": DELAY_TABLES,
    "three_state_enable": DELAY_TABLES,
    # 0 -> Z and 1 -> Z, indexed by input transition alone (kipin.characterise.timing_arcs); the
    # transitions are those of the drive current as it falls
    "three_state_disable": DELAY_TABLES,
    "rising_edge": DELAY_TABLES,
    "falling_edge": DELAY_TABLES,
    "clear": ("cell_fall", "fall_transition"),
    "preset": ("cell_rise", "rise_transition"),
    "setup_rising": CONSTRAINT_TABLES,
    "setup_falling": CONSTRAINT_TABLES,
    "hold_rising": CONSTRAINT_TABLES,
    "hold_falling": CONSTRAINT_TABLES,
    "recovery_rising": ("rise_constraint",),
    "recovery_falling": ("fall_constraint",),
    "removal_rising": ("rise_constraint",),
    "removal_falling": ("fall_constraint",),
}
_META = re.compile(r"/\*\s*kipin fragment:\s*library=(\S+)\s+corner=(\S+)\s+cell=(\S+)\s+kind=(\S+)")


# ---------------------------------------------------------------- paths
def fragments_root(build: Path | None = None) -> Path:
    return Path(build or paths.build_dir()) / "liberty" / "fragments"


def fragment_path(library: str, corner: str, cell: str, root: Path | None = None) -> Path:
    return Path(root or fragments_root()) / library / corner / f"{cell}.lib"


def merged_path(library: str, corner: str, build: Path | None = None) -> Path:
    """<build>/liberty/<library>__<corner>.lib"""
    return Path(build or paths.build_dir()) / "liberty" / f"{library}__{corner}.lib"


# ---------------------------------------------------------------- provenance
def default_command() -> str:
    return shlex.join([Path(sys.executable).name] + sys.argv)


def commit() -> str:
    try:
        out = subprocess.run(["git", "-C", str(paths.REPO), "rev-parse", "--short=12", "HEAD"],
                             capture_output=True, text=True)
    except OSError:
        return "unknown (git not found)"
    return out.stdout.strip() if out.returncode == 0 and out.stdout.strip() else "unknown (not a git checkout)"


# ---------------------------------------------------------------- checks of the results
def _missing(res: dict, what: str) -> RunFailed:
    return RunFailed(f"{res.get('library')} {res.get('corner')} {res.get('kind')} {res.get('cell')}: {what}; "
                     "no default is written, the cell is left out of the library (section 5.6)")


def _figure(res: dict, where: dict, key: str, label: str) -> float:
    v = where.get(key)
    if v is None:
        raise _missing(res, f"{label} has no {key} (its run failed or was not made)")
    try:
        f = float(v)
    except (TypeError, ValueError):
        raise KipinError(f"{label} {key} is not a number: {v!r}") from None
    if not math.isfinite(f):
        raise _missing(res, f"{label} {key} is not a finite number ({v!r})")
    return f


def _positive(res: dict, where: dict, key: str, label: str) -> float:
    f = _figure(res, where, key, label)
    if f <= 0:
        raise KipinError(f"{res.get('library')} {res.get('cell')}: {label} {key} = {f} is not positive")
    return f


def _range(res: dict, pin: dict, key: str, label: str) -> tuple[float, float]:
    """(least, greatest) of a capacitance range, whatever order the results list them in."""
    v = pin.get(key)
    if v is None:
        raise _missing(res, f"{label} has no {key} (its run failed or was not made)")
    if not isinstance(v, (list, tuple)) or len(v) != 2:
        raise KipinError(f"{label} {key} is not a pair: {v!r}")
    pair = [_positive(res, {"x": x}, "x", f"{label} {key}") for x in v]
    return min(pair), max(pair)


def _index(res: dict, arc: dict, key: str, label: str) -> list[float]:
    v = arc.get(key)
    if v is None:
        raise _missing(res, f"{label} has no {key}")
    vals = [_figure(res, {"x": x}, "x", f"{label} {key}") for x in v]
    if not vals:
        raise KipinError(f"{label} {key} is empty")
    if any(b <= a for a, b in zip(vals, vals[1:])) or vals[0] < 0:
        raise KipinError(f"{label} {key} is not strictly increasing and non-negative: {vals}")
    return vals


def _table(res: dict, arc: dict, key: str, n1: int, n2: int, label: str) -> list[list[float]]:
    v = arc.get(key)
    if v is None:
        raise _missing(res, f"{label} has no {key} table (its runs failed or were not made)")
    if not isinstance(v, (list, tuple)) or len(v) != n1 or any(not isinstance(r, (list, tuple)) or len(r) != n2 for r in v):
        raise KipinError(f"{label} {key} is not a {n1} x {n2} table (index_1 by index_2)")
    return [[_figure(res, {"x": x}, "x", f"{label} {key}[{i}][{j}]") for j, x in enumerate(row)]
            for i, row in enumerate(v)]


def fmt_down(x: float) -> str:
    """x as Kipin writes numbers (hdr.fmt, 6 significant digits), rounded down, never up: a written
    limit is never past the figure it was computed as."""
    d = Decimal(float(x))
    if not d.is_finite() or d <= 0:
        raise KipinError(f"{x!r} is not a positive number")
    if float(hdr.fmt(x)) <= x:
        return hdr.fmt(x)
    return hdr.fmt(float(d.quantize(Decimal(1).scaleb(d.adjusted() - 5), rounding=ROUND_FLOOR)))


def _max_capacitance(res: dict, arcs: list[dict], corner: Corner, label: str) -> float:
    """max_capacitance of an output pin (kipin.liberty.maxcap's rule) from its transition tables as
    they are written (6 significant digits) and the default_max_transition of the header written
    with them (kipin.liberty.header.max_transition). Where even the least load of a table gives a
    transition over that limit the figure is absent: RunFailed, the cell is left out (section 5.6)."""
    limit = hdr.max_transition(res["library"], corner)
    written = lambda v: float(hdr.fmt(v))
    as_written = []
    for arc in arcs:
        a = {k: arc.get(k) for k in ("related_pin", "timing_type", "when", "index_1", "index_2")}
        if arc.get("index_2") is not None:
            a["index_1"] = [written(x) for x in arc["index_1"]]
            a["index_2"] = [written(x) for x in arc["index_2"]]
            for t in maxcap.TRANSITION_TABLES:
                if arc.get(t) is not None:
                    a[t] = [[written(x) for x in row] for row in arc[t]]
        as_written.append(a)
    try:
        return maxcap.max_capacitance(as_written, limit, f"{label}: ")
    except maxcap.LimitBelowTable as exc:
        raise _missing(res, f"{label} max_capacitance has no figure: {exc.bare}, the header's "
                            "default_max_transition") from None


def _quoted(s: str) -> str:
    if '"' in s or "\n" in s:
        raise KipinError(f"text {s!r} cannot be written as a Liberty string")
    return f'"{s}"'


# ---------------------------------------------------------------- fragment text
def fragment_text(results: dict, corner: Corner, command: str | None = None) -> str:
    """The fragment of one cell at one corner; raises RunFailed when a figure is absent."""
    from ..netlists import kit

    for key in ("library", "corner", "kind", "cell"):
        if not results.get(key):
            raise KipinError(f"results have no {key!r}")
    lib, cell, kind = results["library"], results["cell"], results["kind"]
    if not isinstance(corner, Corner):
        raise KipinError(f"write_fragment needs a Corner from the corner list, got {corner!r}")
    if results["corner"] != corner.name:
        raise KipinError(f"results of {lib} {cell} are for corner {results['corner']}, not {corner.name}")
    conf = inputs.library(lib)
    if kind not in conf["kinds"]:
        raise KipinError(f"results of {lib} {cell} name netlist kind {kind!r}, not one of {', '.join(conf['kinds'])}")
    if results.get("failed"):
        what = "; ".join(f"{f.get('what')}: {f.get('reason')}" for f in results["failed"])
        raise _missing(results, f"failed runs: {what}")

    full = kit.full_name(lib, cell)
    if results.get("cell_name", full) != full:
        raise KipinError(f"results name cell {results.get('cell_name')!r}, expected {full}")
    info = kit.cell_info(lib, cell)
    shipped = kit.shipped_cell(lib, cell, hdr.source_corner(lib, corner))
    shipped_pins = {p.args[0]: p for p in shipped.find("pin")}
    pins = results.get("pins") or {}
    known = set(info.inputs) | set(info.outputs)
    extra = sorted(set(pins) - known)
    if extra:
        raise KipinError(f"results of {full} name pins the cell does not have: {', '.join(extra)}")
    for p in info.inputs + list(info.outputs):
        if p not in pins:
            raise _missing(results, f"pin {p} has no figures")
        want = "input" if p in info.inputs else "output"
        if pins[p].get("direction") != want:
            raise KipinError(f"results give pin {p} of {full} direction {pins[p].get('direction')!r}, the cell's is {want!r}")

    area = _positive(results, results, "area", full)
    lines = [
        f"/* kipin fragment: library={lib} corner={corner.name} cell={cell} kind={kind}",
        f" * Figures from Kipin's ngspice runs on the {kind} netlist (section 2.4) at {corner.name}; units pF and ns.",
        f" * Made by: {hdr._clean_comment(command or default_command())}",
        f" * Commit: {commit()} */",
        f"cell ({_quoted(full)}) {{",
        f"    area : {hdr.fmt(area)};",
    ]
    for pg in shipped.find("pg_pin"):
        lines.append(f"    pg_pin ({_quoted(pg.args[0])}) {{")
        for a in ("pg_type", "related_bias_pin", "physical_connection", "voltage_name"):
            if a in pg.attrs:
                lines.append(f"        {a} : {_quoted(pg.attrs[a])};")
        lines.append("    }")
    if not shipped.find("pg_pin"):
        raise KipinError(f"the kit's shipped {full} has no pg_pin groups")

    def related(p: str) -> list[str]:
        sp = shipped_pins.get(p)
        out = []
        for a in ("related_power_pin", "related_ground_pin"):
            if sp is None or a not in sp.attrs:
                raise KipinError(f"the kit's shipped {full} pin {p} has no {a}")
            out.append(f"        {a} : {_quoted(sp.attrs[a])};")
        return out

    for p in info.inputs:
        d = pins[p]
        label = f"pin {p}"
        caps = {k: _positive(results, d, k, label) for k in INPUT_FIGURES}
        rng = {k: _range(results, d, k, label) for k in RANGE_FIGURES}
        for edge in ("rise", "fall"):
            lo, hi = rng[f"{edge}_capacitance_range"]
            nom = caps[f"{edge}_capacitance"]
            if not lo <= nom <= hi:
                raise KipinError(f"{full} pin {p}: {edge}_capacitance {nom} lies outside its range ({lo}, {hi}) "
                                 "(section 5.3 needs range min <= nominal <= range max)")
        lines.append(f"    pin ({_quoted(p)}) {{")
        lines.append('        direction : "input";')
        if "clock" in d:
            lines.append(f"        clock : {_quoted('true' if d['clock'] else 'false')};")
        for k in INPUT_FIGURES:
            lines.append(f"        {k} : {hdr.fmt(caps[k])};")
        for k in RANGE_FIGURES:
            lo, hi = rng[k]
            lines.append(f"        {k} ({hdr.fmt(lo)}, {hdr.fmt(hi)});")
        lines += related(p)
        lines += _timing_lines(results, d, p, info.inputs, full)
        lines.append("    }")

    for p in info.outputs:
        d = pins[p]
        label = f"pin {p}"
        fn = d.get("function")
        if not fn:
            raise KipinError(f"results give output {p} of {full} no function string")
        lines.append(f"    pin ({_quoted(p)}) {{")
        lines.append('        direction : "output";')
        lines.append(f"        function : {_quoted(fn)};")
        if d.get("three_state"):
            lines.append(f"        three_state : {_quoted(d['three_state'])};")
        at_mc = len(lines)  # max_capacitance goes here once the arcs are read
        lines += related(p)
        arcs = d.get("timing") or []
        states.evaluate(fn, {q: 0 for q in info.inputs})  # a function naming an unknown pin stops here
        if info.kind_of_cell in ("combinational", "three_state"):
            # every input the function depends on needs an arc, and every input of a three_state
            # function an enable and a disable arc: an absent one is a failed run
            related_pins = {a.get("related_pin") for a in arcs if a.get("timing_type", "combinational") == "combinational"}
            for q in info.inputs:
                try:
                    states.sense(fn, info.inputs, q)
                except KipinError:
                    continue  # the output does not depend on q
                if q not in related_pins:
                    raise _missing(results, f"output {p} has no timing arc from {q}")
            ts = info.three_state.get(p)
            if bool(ts) != bool(d.get("three_state")) or (ts and d.get("three_state") != ts):
                raise KipinError(f"results give output {p} of {full} three_state {d.get('three_state')!r}; "
                                 f"the cell's is {ts!r}")
            if ts:
                for q in info.inputs:
                    try:
                        states.sense(ts, info.inputs, q)
                    except KipinError:
                        continue
                    for tt in ("three_state_enable", "three_state_disable"):
                        if not any(a.get("related_pin") == q and a.get("timing_type") == tt for a in arcs):
                            raise _missing(results, f"output {p} has no {tt} arc from {q}")
        if not arcs:
            raise _missing(results, f"output {p} has no timing arcs")
        lines += _timing_lines(results, d, p, info.inputs, full)
        lines.insert(at_mc, f"        max_capacitance : {fmt_down(_max_capacitance(results, arcs, corner, label))};")
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def _timing_lines(res: dict, pin: dict, p: str, input_pins: list[str], full: str) -> list[str]:
    out = []
    for n, arc in enumerate(pin.get("timing") or []):
        label = f"pin {p} arc {n} from {arc.get('related_pin')}"
        rp = arc.get("related_pin")
        if rp not in input_pins:
            raise KipinError(f"{full} {label}: related_pin {rp!r} is not an input of the cell")
        ttype = arc.get("timing_type", "combinational")
        if ttype not in REQUIRED_TABLES:
            raise KipinError(f"{full} {label}: timing_type {ttype!r} is not built yet")
        sense = arc.get("timing_sense")
        if ttype in ("combinational", "clear", "preset") and sense not in TIMING_SENSES:
            raise _missing(res, f"{label} has no timing_sense")
        if sense is not None and sense not in TIMING_SENSES:
            raise KipinError(f"{full} {label}: timing_sense {sense!r} is not one of {', '.join(TIMING_SENSES)}")
        i1 = _index(res, arc, "index_1", label)
        one_d = ttype == "three_state_disable"
        if one_d and arc.get("index_2") is not None:
            raise KipinError(f"{full} {label}: a {ttype} arc is indexed by input transition alone, not by index_2")
        i2 = None if one_d else _index(res, arc, "index_2", label)
        kind = "constraint" if REQUIRED_TABLES[ttype][0] in CONSTRAINT_TABLES else "delay"
        tmpl = hdr.template_name(kind, len(i1), None if one_d else len(i2))
        names = CONSTRAINT_TABLES if kind == "constraint" else DELAY_TABLES
        for t in REQUIRED_TABLES[ttype]:
            if arc.get(t) is None:
                raise _missing(res, f"{label} has no {t} table (its runs failed or were not made)")
        out.append("        timing () {")
        out.append(f"            related_pin : {_quoted(rp)};")
        if sense is not None:
            out.append(f"            timing_sense : {_quoted(sense)};")
        out.append(f"            timing_type : {_quoted(ttype)};")
        if arc.get("when"):
            out.append(f"            when : {_quoted(arc['when'])};")
        for t in names:
            if arc.get(t) is None:
                continue
            if one_d:
                if t not in REQUIRED_TABLES[ttype]:
                    raise KipinError(f"{full} {label}: a {ttype} arc carries no {t}")
                row = _table(res, {t: [arc[t]]}, t, 1, len(i1), label)[0]
                out.append(f"            {t} ({_quoted(tmpl)}) {{")
                out.append(f"                index_1 (\"{', '.join(hdr.fmt(x) for x in i1)}\");")
                out.append(f"                values (\"{', '.join(hdr.fmt(x) for x in row)}\");")
                out.append("            }")
                continue
            vals = _table(res, arc, t, len(i1), len(i2), label)
            rows = [", ".join(hdr.fmt(x) for x in row) for row in vals]
            out.append(f"            {t} ({_quoted(tmpl)}) {{")
            out.append(f"                index_1 (\"{', '.join(hdr.fmt(x) for x in i1)}\");")
            out.append(f"                index_2 (\"{', '.join(hdr.fmt(x) for x in i2)}\");")
            body = ", \\\n                    ".join(f'"{r}"' for r in rows)
            out.append(f"                values ({body});")
            out.append("            }")
        out.append("        }")
    return out


def check_size(text: str, what: str, max_bytes: int | None = None) -> int:
    """Bytes of a fragment; more than fragment_max_bytes (section 6.1) is a KipinError."""
    limit = int(inputs.limits()["measure"]["fragment_max_bytes"] if max_bytes is None else max_bytes)
    size = len(text.encode())
    if size > limit:
        raise KipinError(f"Liberty fragment of {what} is {size} bytes, over the limit of {limit} bytes (section 6.1)")
    return size


def write_fragment(results: dict, corner: Corner, out_dir: Path | None = None,
                   command: str | None = None, max_bytes: int | None = None) -> Path:
    """Write the fragment of one cell at one corner under out_dir (default <build>/liberty/fragments),
    as <out_dir>/<library>/<corner>/<cell>.lib. Returns its path.

    A missing figure raises RunFailed naming it; nothing is written and an older fragment of the cell
    is removed, so the merged library leaves the cell out.
    """
    lib, cell = results.get("library"), results.get("cell")
    path = fragment_path(str(lib), corner.name if isinstance(corner, Corner) else str(corner), str(cell), out_dir)
    try:
        text = fragment_text(results, corner, command)
        check_size(text, f"{lib} {cell} at {corner.name}", max_bytes)
        lp.parse(text, str(path))  # what is written must read back
    except KipinError:
        if lib and cell:
            path.unlink(missing_ok=True)
        raise
    outfile.write_text(path, text)
    return path


# ---------------------------------------------------------------- merge
def fragment_meta(text: str, origin: str) -> dict:
    m = _META.search(text)
    if not m:
        raise KipinError("fragment has no 'kipin fragment:' comment naming its library, corner, cell and kind", origin)
    return dict(zip(("library", "corner", "cell", "kind"), m.groups()))


def _find_corner(corner: Corner | str) -> Corner:
    if isinstance(corner, Corner):
        return corner
    for c in inputs.read_corners():
        if c.name == corner:
            return c
    raise KipinError(f"corner {corner!r} is not in the corner list", paths.CONFIG / "corners.txt")


def merge(library: str, corner: Corner | str, fragments: Path | None = None, out: Path | None = None,
          kind: str | None = None, command: str | None = None) -> Path:
    """Header + the fragments of library at corner (sorted by cell name) + closing brace, written atomically.

    fragments: the fragments root (default <build>/liberty/fragments); out: default merged_path().
    Every fragment must come from netlist kind `kind` (default: the library's written_kind, section 2.4).
    """
    corner = _find_corner(corner)
    want_kind = kind or inputs.library(library)["written_kind"]
    folder = Path(fragments or fragments_root()) / library / corner.name
    files = sorted(folder.glob("*.lib"), key=lambda f: f.stem) if folder.is_dir() else []
    if not files:
        raise KipinError(f"no Liberty fragments of {library} at {corner.name}", folder)
    bodies = []
    for f in files:
        text = f.read_text()
        meta = fragment_meta(text, str(f))
        if (meta["library"], meta["corner"], meta["cell"]) != (library, corner.name, f.stem):
            raise KipinError(f"fragment names {meta['library']} {meta['corner']} {meta['cell']}, "
                             f"but lies at {library}/{corner.name}/{f.stem}", f)
        if meta["kind"] != want_kind:
            raise KipinError(f"fragment was measured on the {meta['kind']} netlist; the {library} library is "
                             f"written from the {want_kind} kind (section 2.4)", f)
        check_size(text, f"{library} {f.stem} at {corner.name}")
        g = lp.parse(text, str(f))
        if g.kind != "cell":
            raise KipinError(f"fragment holds a {g.kind} group, not a cell group", f)
        bodies.append(text.rstrip() + "\n")
    cmd = command or default_command()
    comment = (f"Measured on the {want_kind} netlists of {library} (section 2.4) by Kipin's ngspice runs; "
               f"{len(files)} cells.\nMade by: {cmd}\nCommit: {commit()}")
    all_text = "".join(bodies)
    text = hdr.header_text(library, corner, hdr.templates_used(all_text), comment) + "\n" + all_text + "}\n"
    out = Path(out or merged_path(library, corner.name))
    lp.parse(text, str(out))  # the merged library must read back before it replaces the old one
    outfile.write_text(out, text)
    return out
