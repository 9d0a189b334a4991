"""Kipin's written Liberty as the gates read it: the merged file, its cells, the capacitance
OpenSTA takes for a pin, and the index of a driver's tables."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..errors import KipinError
from ..liberty import parse as lp
from ..liberty import writer


def written_liberty(lib: str, corner: str) -> Path:
    """Kipin's merged Liberty of lib at corner (kipin.liberty.writer.merged_path); missing is an error."""
    p = Path(writer.merged_path(lib, corner))
    if not p.is_file():
        raise KipinError(f"Kipin's written Liberty of {lib} at {corner} is missing: "
                         f"run `make -C {paths.REPO} libs` first", p)
    return p


@dataclass
class WrittenLib:
    path: Path
    header: str
    cells: dict          # full name -> Group


def read_written(path: Path, cells: list[str]) -> WrittenLib:
    text = lp.read_text(path)
    head, texts = lp.split_cells(text)
    if not re.search(r"^\s*time_unit\s*:\s*\"1ns\"\s*;", head, flags=re.M):
        raise KipinError("time_unit is not \"1ns\": this gate reads OpenSTA's reports in ns", path)
    if not re.search(r"^\s*capacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*\"?pf\"?\s*\)", head, flags=re.M | re.I):
        raise KipinError("capacitive_load_unit is not (1, pf): this gate reads OpenSTA's reports in pF", path)
    out = {}
    for c in cells:
        if c not in texts:
            raise KipinError(f"cell {c} is not in Kipin's written Liberty", path)
        out[c] = lp.parse(texts[c], f"{path} {c}")
    return WrittenLib(Path(path), head, out)


def pin_capacitance(cell: lp.Group, pin: str, pin_edge: str, analysis: str, origin: str) -> tuple[float, str]:
    """The capacitance OpenSTA takes for pin on a pin_edge transition in min or max analysis:
    the range's min (max) first, then rise/fall_capacitance, then capacitance."""
    g = cell.find("pin", pin)
    if len(g) != 1:
        raise KipinError(f"{len(g)} pin({pin}) groups in cell {cell.args[0]}", origin)
    g = g[0]
    rng = g.complex.get(f"{pin_edge}_capacitance_range")
    if rng:
        vals = [float(x) for x in rng[0]]
        if len(vals) != 2:
            raise KipinError(f"{pin_edge}_capacitance_range of {cell.args[0]}/{pin} has {len(vals)} values", origin)
        return (vals[0] if analysis == "min" else vals[1]), f"{pin_edge}_capacitance_range"
    for attr in (f"{pin_edge}_capacitance", "capacitance"):
        if attr in g.attrs:
            return float(g.attrs[attr]), attr
    raise KipinError(f"{cell.args[0]}/{pin} has no capacitance", origin)


def written_range(cell: lp.Group, pin: str, pin_edge: str, origin: str) -> tuple[float, float] | None:
    """The pin's <pin_edge>_capacitance_range as written (first value, second value), or None."""
    g = cell.find("pin", pin)
    if len(g) != 1:
        raise KipinError(f"{len(g)} pin({pin}) groups in cell {cell.args[0]}", origin)
    rng = g[0].complex.get(f"{pin_edge}_capacitance_range")
    if not rng:
        return None
    vals = [float(x) for x in rng[0]]
    if len(vals) != 2:
        raise KipinError(f"{pin_edge}_capacitance_range of {cell.args[0]}/{pin} has {len(vals)} values", origin)
    return vals[0], vals[1]


def _templates(header: str) -> dict[str, dict[str, list[float]]]:
    """{template name: {index_1/index_2: values}} of the lu_table_template groups of a header."""
    out = {}
    for m in re.finditer(r"lu_table_template\s*\(\s*\"?([^\")\s]+)\"?\s*\)\s*\{(.*?)\}", header, flags=re.S):
        idx = {}
        for k in ("index_1", "index_2"):
            f = re.search(k + r"\s*\(\s*\"([^\"]*)\"\s*\)", m.group(2))
            if f:
                idx[k] = lp.numbers(f.group(1))
        out[m.group(1)] = idx
    return out


def driver_index2(lib: WrittenLib, driver_full: str) -> list[float]:
    """Every index_2 (load) value of the driver's timing tables."""
    cell = lib.cells[driver_full]
    tmpl = _templates(lib.header)
    vals: set[float] = set()
    tables = 0
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for tab in t.find(kind):
                    tables += 1
                    if "index_2" in tab.complex:
                        vals.update(lp.numbers(" ".join(tab.complex["index_2"][0])))
                    elif tab.args and tab.args[0] in tmpl and "index_2" in tmpl[tab.args[0]]:
                        vals.update(tmpl[tab.args[0]]["index_2"])
                    else:
                        raise KipinError(f"{driver_full} {kind} table has no index_2", lib.path)
    if not tables:
        raise KipinError(f"{driver_full} has no timing tables", lib.path)
    return sorted(vals)


_RANGE_LINE = re.compile(r"^[ \t]*(?:rise|fall)_capacitance_range\s*\([^)]*\)\s*;[ \t]*\n", re.M)


def without_ranges(text: str) -> tuple[str, int]:
    """Liberty text with every rise_capacitance_range and fall_capacitance_range statement removed, and
    how many were removed: the library of the specification, section 7.3 (a), in which OpenSTA takes
    the nominal rise_capacitance and fall_capacitance."""
    return _RANGE_LINE.subn("", text)


def capacitance_not_mean(cell: lp.Group, pin: str, rel: float = 1e-4) -> str | None:
    """Why the pin's `capacitance` is not the mean of its rise_capacitance and fall_capacitance (the
    specification, section 5.1), or None when it is within rel. The two it rests on are judged by
    section 7.3 (a); OpenSTA takes `capacitance` only where they are absent."""
    g = cell.find("pin", pin)
    if len(g) != 1:
        return f"{len(g)} pin({pin}) groups in cell {cell.args[0]}"
    attrs = g[0].attrs
    missing = [a for a in ("capacitance", "rise_capacitance", "fall_capacitance") if a not in attrs]
    if missing:
        return f"{cell.args[0]}/{pin} has no {', '.join(missing)}"
    c, r, f = (float(attrs[a]) for a in ("capacitance", "rise_capacitance", "fall_capacitance"))
    mean = (r + f) / 2
    if not abs(c - mean) <= rel * abs(mean):
        return (f"{cell.args[0]}/{pin}: capacitance {c:.6g} pF is not the mean {mean:.6g} pF of rise_capacitance "
                f"{r:.6g} and fall_capacitance {f:.6g} (section 5.1)")
    return None


_EDGE_CAP_LINE = re.compile(r"^[ \t]*(?:rise|fall)_capacitance\s*:[^;\n]*;[ \t]*\n", re.M)


def without_edge_capacitances(text: str) -> tuple[str, int]:
    """Liberty text with every rise_capacitance and fall_capacitance statement removed, and how many."""
    return _EDGE_CAP_LINE.subn("", text)


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class WrittenArc:
    """One timing group of an output pin, as written: its tables' indices (values are OpenSTA's to read)."""
    cell: str            # full name
    output: str
    pin: str             # related_pin
    timing_type: str
    sense: str | None
    when: str | None
    index: dict          # table name -> (index_1, index_2), each a tuple of floats; index_2 () where absent
    group: int = 0       # the timing group's position among the output pin's timing groups


def table_index(tab: lp.Group, tmpl: dict, what: str, origin: str) -> tuple[tuple, tuple]:
    """(index_1, index_2) of a table group: its own index lines, else its template's. index_2 is ()
    where neither the table nor its template has one (a table indexed by one variable, as Kipin writes
    three_state_disable tables); a missing index_1 is an error."""
    out = []
    for k in ("index_1", "index_2"):
        if k in tab.complex:
            vals = lp.numbers(" ".join(tab.complex[k][0]))
        elif tab.args and k in tmpl.get(tab.args[0], {}):
            vals = tmpl[tab.args[0]][k]
        elif k == "index_2":
            out.append(())
            continue
        else:
            raise KipinError(f"{what} has no {k}", origin)
        if len(vals) < 2 or any(b <= a for a, b in zip(vals, vals[1:])):
            raise KipinError(f"{what} {k} is not two or more increasing values: {vals}", origin)
        out.append(tuple(vals))
    return out[0], out[1]


def timing_arcs(lib: WrittenLib, cell_full: str) -> list[WrittenArc]:
    """Every timing group of every output pin of a written cell with the indices of its delay tables.
    A table given twice in one group, or a related_pin missing, is an error."""
    cell = lib.cells[cell_full]
    tmpl = _templates(lib.header)
    origin = str(lib.path)
    out = []
    for pin in cell.find("pin"):
        if pin.attrs.get("direction") != "output":
            continue
        for n, t in enumerate(pin.find("timing")):
            what = f"{cell_full} pin {pin.args[0]} timing group {n}"
            rp = t.attrs.get("related_pin")
            if not rp:
                raise KipinError(f"{what} has no related_pin", origin)
            index = {}
            for kind in DELAY_TABLES:
                tabs = t.find(kind)
                if len(tabs) > 1:
                    raise KipinError(f"{what} has {len(tabs)} {kind} tables", origin)
                if tabs:
                    index[kind] = table_index(tabs[0], tmpl, f"{what} {kind}", origin)
            out.append(WrittenArc(cell_full, pin.args[0], rp, t.attrs.get("timing_type", "combinational"),
                                  t.attrs.get("timing_sense"), t.attrs.get("when"), index, n))
    return out


def cell_names(path: Path) -> list[str]:
    """Names of the cell groups of a written Liberty file, sorted (their text is not parsed here)."""
    _, texts = lp.split_cells(lp.read_text(path))
    if not texts:
        raise KipinError("no cell group in Kipin's written Liberty", path)
    return sorted(texts)
