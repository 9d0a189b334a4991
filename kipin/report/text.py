"""Small pure helpers for the report's text: figures in fF and %, markdown tables, paths as shown."""
from __future__ import annotations

from pathlib import Path

from .. import paths
from . import tables

# How the gate table shows each state of a record (kipin.report.read.STATES).
STATE_WORDS = {"ok": "pass", "failing": "FAIL", "missing": "MISSING", "stale": "STALE", "garbled": "GARBLED"}
ZERO = "zero within resolution"


def fF(x: float | None, signed: bool = False) -> str:
    """A capacitance in pF shown in fF."""
    if x is None or tables._nan(x):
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


def widened_text(edges) -> str:
    """The edges whose range was widened to take in the nominal (results key range_widened_to_nominal)."""
    if edges is None:
        return "not recorded"
    return ", ".join(edges) if edges else "none"


def pct(x, signed: bool = False) -> str:
    if x is None or tables._nan(x):
        return "-"
    return f"{x * 100:+.2f} %" if signed else f"{x * 100:.2f} %"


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
    out = ["| " + " | ".join(cell_text(h) for h in head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        out.append("| " + " | ".join(cell_text(c) for c in r) + " |")
    return out


def included(path: Path, **values) -> list[str]:
    """The lines of a markdown text the report includes (kept in one file, not in code), with each
    $name filled from values; a missing file or a $name without a value is a KipinError naming it."""
    from string import Template

    from ..errors import KipinError

    if not Path(path).is_file():
        raise KipinError("the report's text is missing", path)
    try:
        return Template(Path(path).read_text()).substitute(values).rstrip("\n").splitlines()
    except KeyError as exc:
        raise KipinError(f"the report's text names ${exc.args[0]}, which has no value", path) from None
    except ValueError as exc:
        raise KipinError(f"the report's text has a malformed $ placeholder: {exc}", path) from None
