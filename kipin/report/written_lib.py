"""The written Liberty as the report reads it: the merged library of each kit library at the corner
(kipin.liberty.writer.merged_path), the command and commit its header comment names, its cells' timing
groups with their tables, and the size of each cell's fragment (section 6.1). Nothing is computed
here beyond reading; a library that does not parse is a KipinError naming the file."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import inputs, results
from ..errors import KipinError
from ..liberty import parse as lp
from ..liberty import writer

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_MADE_BY = re.compile(r"^\s*\*\s*Made by:\s*(.+?)\s*$", re.M)
_COMMIT = re.compile(r"^\s*\*\s*Commit:\s*(\S+?)\s*(?:\*/)?\s*$", re.M)


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple | None     # None: indexed by input transition alone
    values: tuple             # rows (one row for a 1-D table)

    def shape(self) -> tuple:
        return (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))


@dataclass(frozen=True)
class ArcRow:
    """One timing group of an output pin as written."""
    output: str
    related_pin: str
    timing_type: str
    sense: str | None
    when: str | None
    tables: dict              # table name -> Table


@dataclass
class Written:
    library: str
    path: Path
    made_by: str
    commit: str
    cells: dict               # short cell name -> lp.Group

    def source(self) -> str:
        return f"Read from the written Liberty {self.path}, made by `{self.made_by}` at commit {self.commit}."


def provenance(text: str) -> tuple[str, str]:
    """(command, commit) that the first comment of a written library or fragment names ("Made by:",
    "Commit:"), each "not recorded" where it lacks them."""
    end = text.find("*/")
    head = text[:end + 2] if text.lstrip().startswith("/*") and end >= 0 else ""
    m, c = _MADE_BY.search(head), _COMMIT.search(head)
    return (m.group(1) if m else "not recorded"), (c.group(1) if c else "not recorded")


def read_written(lib: str, corner: str, cells: list[str]) -> Written | None:
    """The merged library of lib at corner with those of the short cell names it holds; None when the
    file does not exist."""
    p = Path(writer.merged_path(lib, corner))
    if not p.is_file():
        return None
    text = lp.read_text(p)
    head, texts = lp.split_cells(text)
    if not re.search(r'^\s*time_unit\s*:\s*"1ns"\s*;', head, flags=re.M):
        raise KipinError('time_unit is not "1ns": the report reads the tables in ns', p)
    prefix = inputs.library(lib)["prefix"]
    made_by, commit = provenance(text)
    return Written(lib, p, made_by, commit,
                   {c: lp.parse(texts[prefix + c], f"{p} {prefix}{c}") for c in cells if prefix + c in texts})


def _numbers(g: lp.Group, key: str, what: str, origin: str) -> tuple | None:
    if key not in g.complex:
        return None
    vals = lp.numbers(" ".join(g.complex[key][0]))
    if not vals:
        raise KipinError(f"{what} has an empty {key}", origin)
    return tuple(vals)


def table_of(g: lp.Group, what: str, origin: str) -> Table:
    """A table group with its own index_1 (and index_2) and values, as Kipin's writer writes it."""
    i1 = _numbers(g, "index_1", what, origin)
    i2 = _numbers(g, "index_2", what, origin)
    if i1 is None or "values" not in g.complex:
        raise KipinError(f"{what} has no index_1 or no values", origin)
    rows = tuple(tuple(lp.numbers(r)) for r in g.complex["values"][0])
    want = (len(i2) if i2 is not None else len(i1), 1 if i2 is None else len(i1))
    if len(rows) != want[1] or any(len(r) != want[0] for r in rows):
        raise KipinError(f"{what}: values are not {want[1]} rows of {want[0]}", origin)
    return Table(i1, i2, rows)


def arcs(cell: lp.Group, origin: str) -> list[ArcRow]:
    """Every timing group of every output pin of a written cell, in the file's order."""
    out = []
    for pin in cell.find("pin"):
        if pin.attrs.get("direction") != "output":
            continue
        for n, t in enumerate(pin.find("timing")):
            what = f"{cell.args[0]} pin {pin.args[0]} timing group {n}"
            if not t.attrs.get("related_pin"):
                raise KipinError(f"{what} has no related_pin", origin)
            tabs = {}
            for k in DELAY_TABLES:
                found = t.find(k)
                if len(found) > 1:
                    raise KipinError(f"{what} has {len(found)} {k} tables", origin)
                if found:
                    tabs[k] = table_of(found[0], f"{what} {k}", origin)
            out.append(ArcRow(pin.args[0], t.attrs["related_pin"], t.attrs.get("timing_type", "combinational"),
                              t.attrs.get("timing_sense"), t.attrs.get("when"), tabs))
    return out


def shapes(rows: list[ArcRow], two_d: bool = True) -> list[tuple]:
    """The distinct shapes (slews, loads) of the 2-D tables (two_d) or (slews,) of the 1-D tables."""
    return sorted({t.shape() for a in rows for t in a.tables.values() if (t.index_2 is not None) == two_d})


def fragment(lib: str, corner: str, cell: str) -> tuple[int, str, str] | None:
    """(bytes, command, commit) of a cell's fragment, or None when it does not exist."""
    p = writer.fragment_path(lib, corner, cell)
    if not p.is_file():
        return None
    data = p.read_bytes()
    made_by, commit = provenance(data.decode(errors="replace"))
    return len(data), made_by, commit


def left_out(lib: str, corner: str) -> dict[str, str]:
    """{cell: why} of the cells the main job left out of lib's written library at corner."""
    return {r["cell"]: f"left out by the run ({r.get('gate', 'gate not recorded')}: {r.get('error', '')})"
            for r in results.left_out(lib, corner)}


def absent_why(w: Written | None, lib: str, corner: str, cell: str) -> tuple[str, bool]:
    """Why a cell has no group in the written library, and whether that is missing from the report
    (True) or stated by the run (a cell the main job left out stands on the unmet list)."""
    if w is None:
        return f"no written Liberty at {writer.merged_path(lib, corner)}", True
    gone = left_out(lib, corner)
    if cell in gone:
        return gone[cell] + "; on the unmet list", False
    return f"not in the written Liberty {w.path}", True
