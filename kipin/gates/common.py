"""Shared pieces of Kipin's gates that run their own ngspice decks and OpenSTA (sections 7.3 to 7.5):
templates with '@' placeholders, number formatting, tools on PATH, the header's thresholds and the
input ramp of a Liberty transition."""
from __future__ import annotations

import re
import shutil
import string
from dataclasses import dataclass, field
from pathlib import Path

from .. import inputs, paths
from ..errors import KipinError
from ..liberty import header as lh

HERE = Path(__file__).resolve().parent
DECKS = HERE / "decks"
TCL = HERE / "tcl"
EDGES = ("rise", "fall")
ANALYSES = ("min", "max")
OPPOSITE = {"rise": "fall", "fall": "rise"}


def settings() -> dict:
    """config/kipin.toml [direct], every key this gate reads present."""
    conf = inputs.settings().get("direct")
    where = paths.CONFIG / "kipin.toml"
    if conf is None:
        raise KipinError("no [direct] table (the gates of the specification, sections 7.3 and 7.4)", where)
    need = ("path_slews_ns", "path_fanouts", "fanout_output_load_pF", "lead_ns", "settle_ns", "settle_fraction",
            "max_step_ps", "workers", "index_clearance_rel", "load_match_rel", "deck_copies_max")
    missing = [k for k in need if k not in conf]
    if missing:
        raise KipinError(f"[direct] lacks {', '.join(missing)}", where)
    return conf


def gate_limits() -> dict:
    lim = inputs.limits()
    try:
        return {
            "delay_rel": float(lim["accuracy"]["delay_rel"]),
            "delay_abs_ps": float(lim["accuracy"]["delay_abs_ps"]),
            "path_rel": float(lim["accuracy"]["path_rel"]),
            "convergence_rel": float(lim["measure"]["convergence_rel"]),
            "output_load_pF": float(lim["measure"]["output_load_pF"]),
            "driver": str(lim["driver"]["cell"]),
            "copies": (int(lim["driver"]["copies_min"]), int(lim["driver"]["copies_max"])),
        }
    except KeyError as exc:
        raise KipinError(f"limits.toml lacks {exc}", paths.CONFIG / "limits.toml") from None


class AtTemplate(string.Template):
    """Templates whose placeholders start with '@' (Tcl and Verilog use '$' themselves)."""
    delimiter = "@"


def fill(path: Path, at: bool = False, **values) -> str:
    if not path.is_file():
        raise KipinError("template not found", path)
    cls = AtTemplate if at else string.Template
    try:
        return cls(path.read_text()).substitute({k: str(v) for k, v in values.items()})
    except KeyError as exc:
        raise KipinError(f"template needs a value for {exc}", path) from None
    except ValueError as exc:
        raise KipinError(f"malformed placeholder in template: {exc}", path) from None


def num(x: float) -> str:
    return f"{x:.9g}"


# ================================================================ Liberty header facts
def thresholds(lib: str, corner: str) -> dict[str, float]:
    """The header's thresholds (percent) and slew_derate_from_library, from kipin.liberty.header,
    which reads the kit's shipped header that the written header matches (section 4.3)."""
    th = lh.thresholds(lib, corner)
    try:
        out = {"slew_derate_from_library": float(th["slew_derate"])}
        for e in EDGES:
            out[f"input_threshold_pct_{e}"] = 100.0 * th["input_delay"][e]
            out[f"output_threshold_pct_{e}"] = 100.0 * th["output_delay"][e]
            out[f"slew_lower_threshold_pct_{e}"] = 100.0 * th["slew_lower"][e]
            out[f"slew_upper_threshold_pct_{e}"] = 100.0 * th["slew_upper"][e]
    except (KeyError, TypeError) as exc:
        raise KipinError(f"kipin.liberty.header.thresholds({lib}, {corner}) lacks {exc}") from None
    return out


def full_ramp_ns(th: dict, transition_ns: float, edge: str) -> float:
    """0-100 % ramp time of a Liberty transition: the lower-upper slew window is derate * transition."""
    lo = th[f"slew_lower_threshold_pct_{edge}"]
    hi = th[f"slew_upper_threshold_pct_{edge}"]
    if not 0 <= lo < hi <= 100:
        raise KipinError(f"slew thresholds {lo} .. {hi} % of the {edge} edge are not a window")
    return transition_ns * th["slew_derate_from_library"] / ((hi - lo) / 100.0)


@dataclass(frozen=True)
class Timeline:
    rise_start: float   # ns
    fall_start: float
    stop: float
    pwl: str            # PWL pairs (s, V)


def input_ramp(th: dict, vdd: float, transition_ns: float, lead_ns: float, settle_ns: float,
               first: str = "rise") -> Timeline:
    """Low, a rising ramp at lead_ns, high for settle_ns, a falling ramp, low for settle_ns; with
    first "fall", the other way round (high, a falling ramp at lead_ns, low, a rising ramp, high).

    Each ramp has breakpoints where it crosses the slew thresholds and the delay threshold."""
    if first not in EDGES:
        raise KipinError(f"an input ramp starts with a rise or a fall, not {first!r}")
    rest = 0.0 if first == "rise" else vdd
    pts = [(0.0, rest)]
    starts = {first: lead_ns, OPPOSITE[first]: lead_ns + settle_ns}
    for edge in (first, OPPOSITE[first]):
        t0, full = starts[edge], full_ramp_ns(th, transition_ns, edge)
        if full >= settle_ns:
            raise KipinError(f"ramp of {full} ns does not fit in settle_ns {settle_ns}", paths.CONFIG / "kipin.toml")
        fracs = {0.0, 1.0, th[f"slew_lower_threshold_pct_{edge}"] / 100, th[f"slew_upper_threshold_pct_{edge}"] / 100,
                 th[f"input_threshold_pct_{edge}"] / 100}
        for f in sorted(fracs):          # f: fraction of the swing crossed
            v = f if edge == "rise" else 1.0 - f
            pts.append((t0 + f * full, v * vdd))
    stop = lead_ns + 2 * settle_ns
    pts.append((stop, rest))
    text = " ".join(f"{num(t * 1e-9)} {num(v)}" for t, v in pts)
    return Timeline(starts["rise"], starts["fall"], stop, text)


def tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise KipinError(f"{name} is not on PATH: the gate cannot run without it")
    return exe


def spiceinit_text() -> str:
    return paths.spinit().read_text() + "\n* Kipin gate run: one thread per ngspice run\nset num_threads=1\n"


def model_lines(process: str) -> str:
    """Deck lines that load section `process` of the kit's combined model library: its .param lines
    and an .include of each file it names (paths made absolute), read from the kit's file by the
    gates themselves. ngspice given `.lib` reads the files of every section; these are the one
    section's. A statement the gates do not know in the section is an error."""
    lib = paths.model_lib()
    text = lib.read_text(errors="replace")
    m = re.search(r"^\.lib\s+" + re.escape(process) + r"\s*\n(.*?)^\.endl\b", text, flags=re.M | re.S | re.I)
    if not m:
        raise KipinError(f"the kit's model library has no section {process}", lib)
    out = [f"* models: section {process} of {lib}, its .param lines and included files"]
    for line in (ln.strip() for ln in m.group(1).splitlines()):
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".param":
            out.append(line)
        elif word == ".include":
            f = lib.parent / line.split(None, 1)[1].strip().strip('"')
            if not f.is_file():
                raise KipinError(f"section {process} of the model library names a missing file", f)
            out.append(f'.include "{f}"')
        else:
            raise KipinError(f"section {process} of the model library holds {line!r}: the gates load "
                             ".param and .include lines only", lib)
    return "\n".join(out)


def corner_of(name: str | None) -> inputs.Corner:
    """The corner of the corner list named name; with None, the only corner listed."""
    corners = inputs.read_corners()
    if name is None:
        if len(corners) != 1:
            raise KipinError(f"{len(corners)} corners listed: name one")
        return corners[0]
    for c in corners:
        if c.name == name:
            return c
    raise KipinError(f"corner {name} is not in the corner list", paths.CONFIG / "corners.txt")


def gate_run_setup(gate: str, corner: str | None, libraries: list[str] | None, liberty: dict | None,
                   workdir: Path | None) -> tuple[inputs.Corner, list[str], Path, dict[str, Path]]:
    """What a gate that runs ngspice and OpenSTA on the written libraries starts from: the corner, the
    libraries, its run folder (<build>/gates/<gate>/<corner> unless given) and each library's Liberty
    (the written one, or liberty[lib] instead). A missing tool or Liberty stops it before any run."""
    from .written import written_liberty

    cor = corner_of(corner)
    libs = libraries or inputs.libraries()
    folder = Path(workdir or paths.build_dir() / "gates" / gate) / cor.name
    for t in ("ngspice", "sta"):
        tool(t)
    libpaths = {lib: Path(liberty[lib]) if liberty and lib in liberty else written_liberty(lib, cor.name)
                for lib in libs}
    for lib, p in libpaths.items():
        if not p.is_file():
            raise KipinError(f"Liberty of {lib} is missing", p)
    return cor, libs, folder, libpaths


@dataclass
class Verdict:
    """A gate's verdict over its compared points (each with library, ratio(limits) and where()) and
    its failures: passed when something was compared and nothing failed. Used by 7.3 and 7.5."""
    limits: dict
    compared: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures and bool(self.compared)

    def worst(self, library: str | None = None, table: str | None = None):
        """The point with the greatest error relative to its bound (ties by where()), among the
        library's (and the table's, for points that carry one), or None when there is none."""
        items = [c for c in self.compared if (library is None or c.library == library)
                 and (table is None or getattr(c, "table", None) == table)]
        return max(items, key=lambda c: (c.ratio(self.limits), c.where())) if items else None
