"""Read Kipin's inputs: the cell list, the corner list, the limits and Kipin's own choices.

Bad input stops Kipin with a KipinError naming the file and line (the specification, section 2.5).
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import paths
from .errors import KipinError

ROLES_CELL = ("listed", "support")
# the one role of config/cells_unseen.txt (kit cells that no rule choice read); the cell list refuses it
ROLES_UNSEEN = ("unseen",)
# the word that starts a group line of config/cells_unseen.txt (read_unseen_groups), and the group of
# cell lines above the first group line, with the words it is given
GROUP_WORD = "group"
UNSTATED = ("unstated", "no group line above these cells: what was read of them, and when, is not stated")
ROLES_CORNER = ("validation", "slow", "fast")
RC_CORNERS = ("min", "nom", "max")


@dataclass(frozen=True)
class CellEntry:
    role: str
    names: dict  # library -> short cell name
    line: int


@dataclass(frozen=True)
class UnseenGroup:
    """A group of config/cells_unseen.txt: its name, what was read of its cells and when (the words of
    its group line), its cells and the line of its group line."""
    name: str
    history: str
    cells: tuple
    line: int


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    voltage: float
    temperature: float
    role: str
    rc: str


def _rows(path: Path):
    """(line number, fields) of each non-blank, non-comment line."""
    if not path.is_file():
        raise KipinError("file not found", path)
    for no, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("#", 1)[0].strip()
        if text:
            yield no, text.split()


def load_toml(path: Path) -> dict:
    if not path.is_file():
        raise KipinError("file not found", path)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise KipinError(f"not valid TOML: {exc}", path) from None


@lru_cache(maxsize=None)
def limits(path: str | None = None) -> dict:
    return load_toml(Path(path) if path else paths.CONFIG / "limits.toml")


@lru_cache(maxsize=None)
def settings(path: str | None = None) -> dict:
    return load_toml(Path(path) if path else paths.CONFIG / "kipin.toml")


def libraries() -> list[str]:
    return list(settings()["libraries"])


def library(lib: str) -> dict:
    libs = settings()["libraries"]
    if lib not in libs:
        raise KipinError(f"unknown library {lib!r} (known: {', '.join(libs)})", paths.CONFIG / "kipin.toml")
    return libs[lib]


def read_cells(path: Path | None = None, check_kit: bool = True) -> list[CellEntry]:
    """The cell list, config/cells.txt (the specification, section 2.2): roles listed and support."""
    return _read_cell_file(path or paths.CONFIG / "cells.txt", ROLES_CELL, check_kit)


def read_unseen_cells(path: Path | None = None, check_kit: bool = True,
                      cell_list: list[CellEntry] | None = None) -> list[CellEntry]:
    """Kit cells that no rule choice read, config/cells_unseen.txt: the cells of every group of
    read_unseen_groups, in the file's order."""
    return [e for g in read_unseen_groups(path, check_kit, cell_list) for e in g.cells]


def read_unseen_groups(path: Path | None = None, check_kit: bool = True,
                       cell_list: list[CellEntry] | None = None) -> list[UnseenGroup]:
    """The groups of config/cells_unseen.txt, kit cells that no rule choice read. A group line
    `group <name> <what was read of these cells, and when>` starts a group; the cell lines below it, in
    the format of config/cells.txt with the one role "unseen" (which the cell list refuses), are its
    cells. Cell lines above the first group line (a file in the format before groups) are the group
    UNSTATED, whose words say that what was read of them is not stated. A group without cells or
    without words of its history, a group name given twice or not of lower-case letters, digits and
    "_", are refused with the file and line. A cell of the cell list (config/cells.txt, or `cell_list`) is refused in either
    library: unseen means not in the cell list, which the rule choice of section 5.3
    (kipin.gates.rule_choice) reads."""
    path = path or paths.CONFIG / "cells_unseen.txt"
    heads, cell_rows, current = [], [], None
    for no, f in _rows(path):
        if f[0] == GROUP_WORD:
            if len(f) < 3:
                raise KipinError("malformed group line: expected 'group <name> <what was read of its cells, and "
                                 "when>'", path, no)
            if not re.fullmatch(r"[a-z0-9_]+", f[1]):
                raise KipinError(f"malformed group name {f[1]!r} (lower-case letters, digits and '_')", path, no)
            if any(h[0] == f[1] for h in heads):
                raise KipinError(f"group {f[1]!r} named twice", path, no)
            current = f[1]
            heads.append((current, " ".join(f[2:]), no))
            continue
        if current is None:
            current = UNSTATED[0]
            heads.append((current, UNSTATED[1], no))
        cell_rows.append((no, f, current))
    entries = _cell_entries(path, [(no, f) for no, f, _ in cell_rows], ROLES_UNSEEN, check_kit)
    listed = read_cells(check_kit=False) if cell_list is None else cell_list
    for e in entries:
        for lib, name in e.names.items():
            if any(c.names.get(lib) == name for c in listed):
                raise KipinError(f"{lib} cell {name!r} is in the cell list (config/cells.txt): a cell of this file "
                                 "is one that no rule choice read", path, e.line)
    group_of = {no: g for no, _, g in cell_rows}
    out = []
    for name, history, no in heads:
        cells = tuple(e for e in entries if group_of[e.line] == name)
        if not cells:
            raise KipinError(f"group {name!r} has no cell line", path, no)
        out.append(UnseenGroup(name, history, cells, no))
    return out


def _read_cell_file(path: Path, roles: tuple, check_kit: bool) -> list[CellEntry]:
    return _cell_entries(path, list(_rows(path)), roles, check_kit)


def _cell_entries(path: Path, rows: list, roles: tuple, check_kit: bool) -> list[CellEntry]:
    """The cell lines `rows` ((line number, fields) of `path`) in the format of config/cells.txt."""
    libs = libraries()
    out = []
    seen = set()
    for no, f in rows:
        if len(f) != 1 + len(libs):
            raise KipinError(f"malformed line: expected role and {len(libs)} cell names, got {len(f)} fields", path, no)
        role = f[0]
        if role not in roles:
            raise KipinError(f"unknown role {role!r} (expected one of {', '.join(roles)})", path, no)
        names = {}
        # column order: hdll first, then hd (the file's header says so)
        for lib, name in zip(("sky130_fd_sc_hdll", "sky130_fd_sc_hd"), f[1:]):
            if name == "-":
                raise KipinError(f"no {lib} cell named: the nearest-cell rule (section 2.2) is not built yet", path, no)
            if not re.fullmatch(r"[a-z0-9]+_[0-9]+", name):
                raise KipinError(f"malformed cell name {name!r}", path, no)
            if check_kit:
                from .netlists import kit  # late import: kit reads kit files

                if not kit.has_cell(lib, name):
                    raise KipinError(f"unknown cell {name!r}: {lib} has no cell {library(lib)['prefix']}{name}", path, no)
            names[lib] = name
        key = tuple(sorted(names.items()))
        if key in seen:
            raise KipinError("cell listed twice", path, no)
        seen.add(key)
        out.append(CellEntry(role, names, no))
    if not out:
        raise KipinError("no cells listed", path)
    return out


_CORNER_NAME = re.compile(r"(?P<proc>[a-z]{2})_(?P<neg>n?)(?P<temp>\d{2,3})C_(?P<vi>\d)v(?P<vf>\d{2})")


def model_sections(model_lib: Path | None = None) -> set[str]:
    lib = model_lib or paths.model_lib()
    return set(re.findall(r"^\.lib\s+(\S+)\s*$", lib.read_text(), flags=re.M | re.I))


def read_corners(path: Path | None = None, model_lib: Path | None = None) -> list[Corner]:
    path = path or paths.CONFIG / "corners.txt"
    lim = limits()["corners"]
    sections = model_sections(model_lib)
    out = []
    for no, f in _rows(path):
        if len(f) != 6:
            raise KipinError(f"malformed line: expected 6 fields (name process voltage temperature role rc), got {len(f)}", path, no)
        name, proc, volt, temp, role, rc = f
        try:
            v, t = float(volt), float(temp)
        except ValueError:
            raise KipinError(f"malformed line: voltage {volt!r} or temperature {temp!r} is not a number", path, no) from None
        m = _CORNER_NAME.fullmatch(name)
        if not m:
            raise KipinError(f"malformed corner name {name!r} (expected like tt_025C_1v80)", path, no)
        nt = (-1 if m["neg"] else 1) * float(m["temp"])
        nv = float(f"{m['vi']}.{m['vf']}")
        if m["proc"] != proc or abs(nt - t) > 1e-9 or abs(nv - v) > 1e-9:
            raise KipinError(f"corner name {name!r} disagrees with its fields (process {proc}, {v} V, {t} C)", path, no)
        if not lim["temperature_min_C"] <= t <= lim["temperature_max_C"]:
            raise KipinError(
                f"temperature {t} C is outside {lim['temperature_min_C']}..{lim['temperature_max_C']} C", path, no)
        if v <= 0:
            raise KipinError(f"voltage {v} V is not positive", path, no)
        if proc not in sections:
            raise KipinError(f"process section {proc!r} is not in the model library {model_lib or paths.model_lib()}", path, no)
        if role not in ROLES_CORNER:
            raise KipinError(f"unknown role {role!r} (expected one of {', '.join(ROLES_CORNER)})", path, no)
        if rc not in RC_CORNERS:
            raise KipinError(f"unknown RC corner {rc!r} (expected one of {', '.join(RC_CORNERS)})", path, no)
        if any(c.name == name for c in out):
            raise KipinError(f"corner {name} listed twice", path, no)
        out.append(Corner(name, proc, v, t, role, rc))
    if not out:
        raise KipinError("no corners listed", path)
    return out
