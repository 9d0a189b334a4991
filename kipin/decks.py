"""Fill Kipin's SPICE deck templates (kipin/decks/*.sp): placeholders are string.Template $names."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path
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


def section_lines(model_lib: Path, process: str) -> list[str]:
    """The .param and .include lines of section `process` of the kit's model library, each include
    made absolute (relative to the library's folder). Any other statement in the section is an error:
    the lines must load what `.lib "<model_lib>" <process>` loads."""
    text = Path(model_lib).read_text(errors="replace")
    m = re.search(r"^\.lib\s+" + re.escape(process) + r"\s*$(.*?)^\.endl\b", text, flags=re.M | re.S | re.I)
    if not m:
        raise KipinError(f"the model library has no section {process}", model_lib)
    out = []
    for raw in m.group(1).splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        inc = re.fullmatch(r'\.include\s+"?([^"\s]+)"?', line, flags=re.I)
        if inc:
            f = (Path(model_lib).parent / inc.group(1)).resolve()
            if not f.is_file():
                raise KipinError(f"section {process} includes a missing file {inc.group(1)}", model_lib)
            out.append(f'.include "{f}"')
        elif re.match(r"\.param\b", line, flags=re.I):
            out.append(line)
        else:
            raise KipinError(f"section {process} holds a line Kipin does not load by itself: {line!r}", model_lib)
    if not any(x.startswith(".include") for x in out):
        raise KipinError(f"section {process} includes no model file", model_lib)
    return out


def models(process: str) -> str:
    """Deck text that loads section `process` of the kit's combined model library (template models.sp)."""
    lib = paths.model_lib()
    return fill("models.sp", process=process, model_lib=lib, lines="\n".join(section_lines(lib, process))).rstrip()
