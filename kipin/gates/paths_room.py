"""The measured format limit of gate 7.4 (the specification, section 7.4 and the section 7 preamble).

A min (max) analysis figure of a whole path earlier (later) than ngspice by more than path_rel is
judged at the wider bound only where a measurement shows that no value the range entries can carry
meets the bound on the class's points. The class is one config row of [[direct.paths]] in one library
and one analysis: its points are the row's paths at every fanout, input slew and input edge.

The values the entries can carry are those that still bound every state of each pin, as 7.3 (b)'s
first sentence asks (min analysis not later, max analysis not earlier, than ngspice by more than
7.3's bound at every point and state of the pin): 7.3 measures, per pin edge, the greatest such range
min and the least such range max (kipin.gates.ceff.room, recorded by gate 7.3 as "b-room" items, and
held by the main job's leave-out run of 7.3). The room library is the written library with every
range of the path's cells moved to those ends (the range min raised to the greatest allowed, never
above the nominal; the range max lowered to the least allowed, never below the nominal: section 5.3
asks range min <= nominal <= range max). OpenSTA times the class's points on it: min analysis delay
grows with every pin's capacitance, so no allowed value puts min analysis later than the room library
does (max analysis likewise earlier). Where the room library still misses path_rel on the same side at
some point of the class, the class is a measured format limit: its points past path_rel are judged at
[direct] format_limit_factor times it and listed as waivers, with the room library's worst figure as
the class's one figure. Where it meets path_rel at every point, a value the entries can carry meets
the bound, the excess is a miss of the written ranges, and the points are judged at path_rel. A room
that 7.3 did not measure (no current record, a pin edge without points) leaves the class's format
limit undecided: its points are then judged at path_rel, and the reason is given.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

from ..errors import KipinError

_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
_PIN = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
_NOMINAL = re.compile(r'^\s*(rise|fall)_capacitance\s*:\s*([^;\s]+)\s*;')
_RANGE = re.compile(r'^(\s*)(rise|fall)_capacitance_range\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;(.*)$')


def room_ends(room: tuple, nominal_pF: float) -> tuple[float, float]:
    """The range (min, max) of the room library for one pin edge: the greatest range min that 7.3 (b)
    allows, not above the nominal, and the least range max, not below it."""
    greatest_min, least_max = room[0], room[1]
    lo = nominal_pF if greatest_min is None or not math.isfinite(greatest_min) else min(greatest_min, nominal_pF)
    hi = max(least_max if least_max is not None else 0.0, nominal_pF)
    return lo, hi


def room_text(text: str, prefix: str, room: dict, lib: str) -> tuple[str, list[str], int]:
    """Liberty text with the ranges of every pin edge in room moved to room_ends: (text, problems, how
    many ranges were set). room: {(library, cell, pin, pin edge): (greatest range min, least range max,
    points) or the reason 7.3 could not measure it}, cells by short name (the library's prefix is
    taken off the Liberty's cell names). A range of a pin edge of room without a nominal before it, a
    room that is a reason or not positive, is a problem; the range is then left as written."""
    out, problems, n = [], [], 0
    cell = pin = None
    nominal: dict = {}
    for line in text.splitlines(keepends=True):
        m = _CELL.match(line)
        if m:
            name = m.group(1)
            cell, pin, nominal = (name[len(prefix):] if name.startswith(prefix) else name), None, {}
            out.append(line)
            continue
        m = _PIN.match(line)
        if m:
            pin, nominal = m.group(1), {}
            out.append(line)
            continue
        m = _NOMINAL.match(line)
        if m and pin is not None:
            nominal[m.group(1)] = float(m.group(2))
        m = _RANGE.match(line)
        if m and cell is not None and pin is not None:
            pe = m.group(2)
            key = (lib, cell, pin, pe)
            if key in room:
                r = room[key]
                where = f"{lib} {cell}/{pin} {pe}_capacitance_range"
                if isinstance(r, str):
                    problems.append(f"{where}: 7.3 measured no room: {r}")
                elif pe not in nominal:
                    problems.append(f"{where}: no {pe}_capacitance written before the range")
                else:
                    lo, hi = room_ends(r, nominal[pe])
                    if not (lo > 0 and hi > 0):
                        problems.append(f"{where}: the room ({lo:.6g}, {hi:.6g}) pF is not two positive numbers")
                    else:
                        eol = "\n" if line.endswith("\n") else ""
                        line = f"{m.group(1)}{pe}_capacitance_range ({lo:.6g}, {hi:.6g});{m.group(5).rstrip(chr(10))}{eol}"
                        n += 1
        out.append(line)
    return "".join(out), problems, n


def room_from_items(items: list, corner: str, libs: list[str]) -> dict:
    """{(library, cell, pin, pin edge): (greatest range min, least range max, points) or a reason} from
    the "b-room" items of a 7.3 record (kipin.gates.direct.record_items) of one corner."""
    out = {}
    for it in items:
        if not isinstance(it, dict) or it.get("part") != "b-room" or it.get("corner") != corner:
            continue
        if it.get("library") not in libs:
            continue
        key = (it["library"], it["cell"], it["pin"], it["pin_edge"])
        if it.get("why"):
            out[key] = str(it["why"])
            continue
        lo, hi = it.get("min_greatest_pF"), it.get("max_least_pF")
        if hi is None or not isinstance(hi, (int, float)) or (lo is not None and not isinstance(lo, (int, float))):
            out[key] = f"the 7.3 record's room item is garbled: {it!r}"
            continue
        out[key] = (float("inf") if lo is None else float(lo), float(hi), int(it.get("points", 0)))
    return out


def read_room(corner: str, libs: list[str]) -> tuple[dict, str | None]:
    """The room of every pin edge from gate 7.3's record of the current run (<build>/gates/direct.json),
    or ({}, why) where there is none of this run: the format limit then cannot be measured."""
    from . import record

    st = record.status("direct")
    if st.state not in ("ok", "failing"):
        return {}, f"gate 7.3's record is {st.state}: {st.reason}"
    room = room_from_items(st.record.get("items", []), corner, libs)
    if not room:
        return {}, f"gate 7.3's record of this run holds no range room at {corner}"
    return room, None


@dataclass(frozen=True)
class PathClass:
    """One class of 7.4's format limit: a config row of one library in min or max analysis."""
    library: str
    row: str
    analysis: str
    points: int              # the class's points timed on the room library
    measured_rel: float | None   # the room library's worst error on the class's side (signed), None if undecided
    limit: bool              # a measured format limit: the class is judged at the wider bound
    why: str = ""            # why the format limit is undecided (then limit is False)

    def where(self) -> str:
        return f"{self.library} path {self.row} {self.analysis} analysis"


def side_excess(analysis: str, rel: float) -> float:
    """The error on the side the ranges make (min analysis early, max analysis late), else 0."""
    return -rel if analysis == "min" else rel if analysis == "max" else 0.0


def measure_class(lib: str, row: str, analysis: str, points: list, room_delays: dict, spice: dict,
                  path_rel: float, problems: list[str]) -> PathClass:
    """The class of (lib, row, analysis): points are (path name, input edge) of the row; room_delays
    {(library, path, edge, analysis): OpenSTA's delay on the room library}, spice {(library, path, edge):
    ngspice delay}; problems: why the room library is not whole for this library (undecided)."""
    if problems:
        return PathClass(lib, row, analysis, 0, None, False, "; ".join(problems))
    missing = [(p, e) for p, e in points if (lib, p, e, analysis) not in room_delays or (lib, p, e) not in spice]
    if missing or not points:
        p, e = missing[0] if missing else ("-", "-")
        return PathClass(lib, row, analysis, 0, None, False,
                         f"no room-library or ngspice delay at {len(missing)} of {len(points)} points, first {p} input {e}")
    rels = [(room_delays[(lib, p, e, analysis)] - spice[(lib, p, e)]) / spice[(lib, p, e)] for p, e in points]
    worst = max(rels, key=lambda r: (side_excess(analysis, r), r))
    return PathClass(lib, row, analysis, len(points), worst, side_excess(analysis, worst) > path_rel)


def check_room(room: dict) -> None:
    """A room entry that is neither a reason nor (greatest min, least max, points) is an error."""
    for k, v in room.items():
        if isinstance(v, str):
            continue
        if not (isinstance(v, tuple) and len(v) == 3):
            raise KipinError(f"range room of {k} is {v!r}, not (greatest min, least max, points)")
