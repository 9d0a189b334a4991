"""max_capacitance of an output pin from its own transition tables and the library's transition limit.

The rule: max_capacitance is the greatest load up to which EVERY transition table of the pin (every
timing arc, `when` arcs and three_state_enable included; rise_transition and fall_transition; every
row of index_1 whose input transition is at or below the limit) stays at or below the limit, the
header's default_max_transition of the written library. Between two loads of index_2 a table is
read by linear interpolation in load, as OpenSTA reads it, so the figure of one row is the load where
the line between its last point at or below the limit and the next point above it reaches the limit.
The pin's figure is the least over its rows and tables.

- A row that never exceeds the limit within its table gives the table's greatest load: the tables
  end there, and Kipin measured nothing past it.
- A row whose least load already exceeds the limit gives no figure: LimitBelowTable is raised and
  the caller names the figure as failed (section 5.6); no value is made up.
- Tables indexed by input transition alone (three_state_disable, no index_2) do not depend on the
  load and do not enter.

Arcs are in the shape of the results JSON (kipin.results): dicts with index_1, index_2 and the
tables as lists of rows (index_1) of values (index_2), units ns and pF.
"""
from __future__ import annotations

from ..errors import KipinError

TRANSITION_TABLES = ("rise_transition", "fall_transition")


class LimitBelowTable(KipinError):
    """Even the least load of a table gives a transition over the limit: max_capacitance has no figure."""


def row_crossing(loads: list[float], values: list[float], limit: float) -> float | None:
    """The load at which a row, read linearly between its points, first rises above limit: the
    greatest load up to which it stays at or below limit. None where it never exceeds limit within
    the row. Raises LimitBelowTable where its first value already exceeds limit."""
    if len(loads) != len(values) or not loads:
        raise KipinError(f"a row of {len(values)} values on {len(loads)} loads")
    if values[0] > limit:
        raise LimitBelowTable(f"{values[0]:.6g} ns at the least load {loads[0]:.6g} pF is over the limit "
                              f"{limit:.6g} ns")
    for (x0, v0), (x1, v1) in zip(zip(loads, values), zip(loads[1:], values[1:])):
        if v1 > limit:
            # v0 <= limit < v1: the line crosses the limit in [x0, x1)
            return x0 + (limit - v0) * (x1 - x0) / (v1 - v0)
    return None


def table_limit(index_1: list[float], index_2: list[float], rows: list[list[float]], limit: float) -> float:
    """The least over the rows whose input transition (index_1) is at or below limit of each row's
    crossing; the table's greatest load where no such row crosses. Raises LimitBelowTable as
    row_crossing does, and KipinError where no row of index_1 is at or below the limit."""
    if len(rows) != len(index_1):
        raise KipinError(f"a table of {len(rows)} rows on an index_1 of {len(index_1)} transitions")
    judged = [r for s, r in zip(index_1, rows) if s <= limit]
    if not judged:
        raise KipinError(f"no input transition of index_1 {index_1} is at or below the limit {limit:.6g} ns: "
                         "max_capacitance cannot be judged on this grid")
    crossings = [x for x in (row_crossing(index_2, r, limit) for r in judged) if x is not None]
    # no row reaches the limit within the table: the table's greatest load
    return min(crossings) if crossings else max(index_2)


def max_capacitance(arcs: list[dict], limit: float, where: str = "") -> float:
    """The pin's max_capacitance (the module's rule): the least table_limit over the rise_transition
    and fall_transition tables of every arc that has an index_2. Raises LimitBelowTable naming the
    arc and table whose least load is already over the limit, and KipinError where no such table
    exists or the limit is not positive."""
    if not limit > 0:
        raise KipinError(f"{where}transition limit {limit!r} is not a positive number")
    figures = []
    for n, arc in enumerate(arcs):
        if arc.get("index_2") is None:
            continue  # indexed by input transition alone: no load enters
        for t in TRANSITION_TABLES:
            if arc.get(t) is None:
                continue
            try:
                figures.append(table_limit(arc["index_1"], arc["index_2"], arc[t], limit))
            except LimitBelowTable as exc:
                when = f" when {arc['when']}" if arc.get("when") else ""
                raise LimitBelowTable(f"{where}arc {n} from {arc.get('related_pin')} "
                                      f"({arc.get('timing_type', 'combinational')}{when}) {t}: {exc}") from None
    if not figures:
        raise KipinError(f"{where}no transition table indexed by load to rest max_capacitance on")
    return min(figures)
