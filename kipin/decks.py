"""Fill Kipin's SPICE deck templates (kipin/decks/*.sp): placeholders are string.Template $names."""
from __future__ import annotations

from functools import lru_cache
from string import Template

from . import paths
from .errors import KipinError


@lru_cache(maxsize=None)
def template(name: str) -> Template:
    p = paths.DECKS / name
    if not p.is_file():
        raise KipinError("deck template not found", p)
    return Template(p.read_text())


def fill(template_name: str, **values) -> str:
    try:
        return template(template_name).substitute({k: str(v) for k, v in values.items()})
    except KeyError as exc:
        raise KipinError(f"deck template {template_name} needs a value for {exc}") from None


def num(x: float) -> str:
    """A number as ngspice reads it, exactly enough for cache keys to be stable."""
    return f"{x:.9g}"


def pwl(points: list[tuple[str, str]]) -> str:
    """PWL text from (time expression, value expression) pairs; expressions go in braces."""
    return " ".join(f"{{{t}}} {{{v}}}" for t, v in points)


def ramp_points(edge: str, fractions: list[float]) -> list[tuple[str, str]]:
    """Ramp corners 0..1 of tr starting at td, with breakpoints where the value crosses each fraction.

    A rising ramp crosses value fraction f at time fraction f; a falling one at 1 - f.
    """
    if edge not in ("rise", "fall"):
        raise KipinError(f"unknown edge {edge!r}")
    xs = sorted({0.0, 1.0, *(f if edge == "rise" else 1.0 - f for f in fractions)})
    pts = [("0", "0" if edge == "rise" else "vdd")]
    for x in xs:
        y = x if edge == "rise" else 1.0 - x
        pts.append((f"td+tr*{num(x)}", f"vdd*{num(y)}"))
    return pts
