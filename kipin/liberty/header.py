"""Liberty headers of Kipin's libraries (the specification, section 4.3).

Each corner's header is built from the kit's shipped header of the SAME library: the shipped
file of that corner where the kit ships one, else the library's tt_025C_1v80 file. Units,
thresholds, slew_derate_from_library, default pin caps and max_transition, delay_model,
technology and bus_naming_style are carried as shipped; the corner's own voltage and temperature
replace the shipped ones (nom_*, operating_conditions, voltage_map), and the process figure is the
one the source header carries for its corner (every sky130 header writes 1.0; the process section
name is written in a comment). No table, wire_load, power template or other template of the kit is
carried: Kipin writes its own lu_table_template groups for its NLDM grid.

The measurement stage reads its thresholds through thresholds(), from the same source header.
"""
from __future__ import annotations

import re
import string
from functools import lru_cache
from pathlib import Path

from .. import inputs
from ..errors import KipinError
from ..inputs import Corner
from . import parse as lp

FALLBACK_CORNER = "tt_025C_1v80"
HERE = Path(__file__).resolve().parent
HEADER_TEMPLATE = HERE / "header_template.lib"
TABLE_TEMPLATE = HERE / "table_template.lib"
TABLE_TEMPLATE_1D = HERE / "table_template_1d.lib"

TEXT_ATTRS = ("delay_model", "bus_naming_style", "time_unit", "voltage_unit", "current_unit",
              "pulling_resistance_unit", "leakage_power_unit")
THRESHOLD_ATTRS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
NUM_ATTRS = THRESHOLD_ATTRS + ("slew_derate_from_library", "default_inout_pin_cap", "default_input_pin_cap",
                               "default_output_pin_cap", "default_fanout_load", "default_max_transition",
                               "nom_process", "nom_temperature", "nom_voltage")
# Header values that belong to the corner (section 4.3: "with the corner's own voltage, temperature
# and process"); every other value of header_values() equals the shipped header's.
CORNER_KEYS = ("nom_process", "nom_temperature", "nom_voltage", "default_operating_conditions",
               "operating_conditions", "voltage_map")
PG_NAMES = ("VPWR", "VGND", "VNB", "VPB")

# lu_table_template names Kipin writes: kipin_<delay|constraint>_<n1>x<n2>, and kipin_delay_<n1> for
# a table indexed by input transition alone (three_state_disable)
_TEMPLATE_NAME = re.compile(r"kipin_(delay|constraint)_(\d+)(?:x(\d+))?")
_TEMPLATE_VARS = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
}


class _Tmpl(string.Template):
    """Placeholders are @{name}: Liberty text has no '@'."""
    delimiter = "@"


def fmt(x: float) -> str:
    """A number as Kipin writes it in Liberty (6 significant digits: the figures converge to 0.5 %, section 5.5)."""
    return f"{float(x):.6g}"


def library_name(lib: str, corner: str) -> str:
    return f"kipin_{lib}__{corner}"


def _corner_name(corner: Corner | str) -> str:
    return corner.name if isinstance(corner, Corner) else str(corner)


def source_corner(lib: str, corner: Corner | str) -> str:
    """The shipped corner whose header is the source: the corner itself if the kit ships it, else tt."""
    from ..netlists import kit

    name = _corner_name(corner)
    return name if name in kit.shipped_corners(lib) else FALLBACK_CORNER


def source_file(lib: str, corner: Corner | str) -> str:
    """The kit file (relative to $PDK_ROOT) the header of lib at corner is read from."""
    return inputs.library(lib)["liberty"].format(corner=source_corner(lib, corner))


@lru_cache(maxsize=None)
def _shipped_header_group(lib: str, src: str) -> lp.Group:
    from ..netlists import kit

    text, _ = kit.shipped(lib, src)
    return lp.parse(text.rstrip() + "\n}\n", f"{lib} {src} shipped header")


def shipped_header(lib: str, corner: Corner | str) -> lp.Group:
    """The parsed shipped header Kipin's header of lib at corner is built from."""
    return _shipped_header_group(lib, source_corner(lib, corner))


def _as_group(src: str | lp.Group, origin: str) -> lp.Group:
    if isinstance(src, lp.Group):
        return src
    text = src
    if re.search(r"^\s*cell\s*\(", text, flags=re.M) is None and text.rstrip().count("{") > text.count("}"):
        text = text.rstrip() + "\n}\n"  # a header without its closing brace
    return lp.parse(text, origin)


def _num(g: lp.Group, name: str, origin: str) -> float:
    if name not in g.attrs:
        raise KipinError(f"Liberty header has no {name}", origin)
    try:
        return float(g.attrs[name])
    except ValueError:
        raise KipinError(f"{name} is not a number: {g.attrs[name]!r}", origin) from None


def header_values(src: str | lp.Group, origin: str = "<liberty header>") -> dict:
    """The section 4.3 values of a Liberty library or header (text or parsed group).

    Keys: TEXT_ATTRS and NUM_ATTRS (numbers as float), technology, capacitive_load_unit
    (scale, unit), default_operating_conditions, operating_conditions {name, process,
    temperature, voltage, tree_type}, voltage_map {name: volts}.
    """
    g = _as_group(src, origin)
    if g.kind != "library":
        raise KipinError(f"expected a library group, found {g.kind}", origin)
    out: dict = {}
    for a in TEXT_ATTRS:
        if a not in g.attrs:
            raise KipinError(f"Liberty header has no {a}", origin)
        out[a] = g.attrs[a]
    for a in NUM_ATTRS:
        out[a] = _num(g, a, origin)
    tech = g.complex.get("technology")
    if not tech or len(tech) != 1 or len(tech[0]) != 1:
        raise KipinError("Liberty header has no single technology(...)", origin)
    out["technology"] = tech[0][0]
    clu = g.complex.get("capacitive_load_unit")
    if not clu or len(clu) != 1 or len(clu[0]) != 2:
        raise KipinError("Liberty header has no single capacitive_load_unit(scale, unit)", origin)
    out["capacitive_load_unit"] = (float(clu[0][0]), clu[0][1].lower())
    if "default_operating_conditions" not in g.attrs:
        raise KipinError("Liberty header has no default_operating_conditions", origin)
    doc = g.attrs["default_operating_conditions"]
    out["default_operating_conditions"] = doc
    ocs = g.find("operating_conditions", doc)
    if len(ocs) != 1:
        raise KipinError(f"Liberty header has {len(ocs)} operating_conditions({doc}) groups, expected one", origin)
    oc = ocs[0]
    out["operating_conditions"] = {
        "name": doc,
        "process": _num(oc, "process", origin),
        "temperature": _num(oc, "temperature", origin),
        "voltage": _num(oc, "voltage", origin),
        "tree_type": oc.attrs.get("tree_type"),
    }
    vmap = {}
    for args in g.complex.get("voltage_map", []):
        if len(args) != 2:
            raise KipinError(f"malformed voltage_map{tuple(args)}", origin)
        vmap[args[0]] = float(args[1])
    out["voltage_map"] = vmap
    return out


def thresholds(lib: str, corner: Corner | str) -> dict:
    """Delay and slew thresholds (fractions of the supply) and slew_derate_from_library of lib at corner,
    from the same shipped header that Kipin's written header is built from.

    {"slew_lower": {"rise": f, "fall": f}, "slew_upper": {...}, "input_delay": {...},
     "output_delay": {...}, "slew_derate": d, "source": kit file}
    """
    v = header_values(shipped_header(lib, corner), source_file(lib, corner))
    out = {
        "slew_lower": {e: v[f"slew_lower_threshold_pct_{e}"] / 100.0 for e in ("rise", "fall")},
        "slew_upper": {e: v[f"slew_upper_threshold_pct_{e}"] / 100.0 for e in ("rise", "fall")},
        "input_delay": {e: v[f"input_threshold_pct_{e}"] / 100.0 for e in ("rise", "fall")},
        "output_delay": {e: v[f"output_threshold_pct_{e}"] / 100.0 for e in ("rise", "fall")},
        "slew_derate": v["slew_derate_from_library"],
        "source": source_file(lib, corner),
    }
    for e in ("rise", "fall"):
        lo, hi = out["slew_lower"][e], out["slew_upper"][e]
        if not 0.0 <= lo < hi <= 1.0:
            raise KipinError(f"slew thresholds of {e} edges are not 0 <= lower < upper <= 100 %", out["source"])
    if not out["slew_derate"] > 0:
        raise KipinError("slew_derate_from_library is not positive", out["source"])
    return out


def max_transition(lib: str, corner: Corner | str) -> float:
    """default_max_transition of the header Kipin writes for lib at corner (carried as shipped by
    header_text, from the same source header), in the header's time unit; the transition limit that
    max_capacitance rests on (kipin.liberty.maxcap). Kipin's tables are in ns: a time_unit other
    than "1ns" is an error."""
    src = source_file(lib, corner)
    v = header_values(shipped_header(lib, corner), src)
    if v["time_unit"] != "1ns":
        raise KipinError(f"time_unit is {v['time_unit']!r}, not \"1ns\": Kipin's tables are in ns", src)
    if not v["default_max_transition"] > 0:
        raise KipinError(f"default_max_transition {v['default_max_transition']} is not positive", src)
    return v["default_max_transition"]


def full_ramp_ns(slew_ns: float, th: dict, edge: str) -> float:
    """0-100 % time of a linear ramp whose Liberty transition value is slew_ns.

    The measured lower-upper threshold time is slew * slew_derate_from_library; a linear ramp
    crosses (upper - lower) of the swing in that time.
    """
    span = th["slew_upper"][edge] - th["slew_lower"][edge]
    return slew_ns * th["slew_derate"] / span


def template_name(kind: str, n1: int, n2: int | None) -> str:
    if kind not in _TEMPLATE_VARS:
        raise KipinError(f"unknown table template kind {kind!r}")
    return f"kipin_{kind}_{n1}" if n2 is None else f"kipin_{kind}_{n1}x{n2}"


def templates_used(text: str) -> list[str]:
    """Kipin template names that Liberty text refers to, sorted."""
    return sorted(set(m.group(0) for m in _TEMPLATE_NAME.finditer(text)))


def _template_text(name: str) -> str:
    m = _TEMPLATE_NAME.fullmatch(name)
    if not m:
        raise KipinError(f"not a Kipin table template name: {name!r}")
    kind, n1 = m.group(1), int(m.group(2))
    v1, v2 = _TEMPLATE_VARS[kind]
    if m.group(3) is None:
        return _Tmpl(TABLE_TEMPLATE_1D.read_text()).substitute(
            name=name, variable_1=v1, index_1=", ".join(str(i) for i in range(1, n1 + 1)))
    n2 = int(m.group(3))
    # The template's index is a placeholder 1..n; every table carries its own index_1/index_2
    # from the results (the loads scale with each cell's drive).
    return _Tmpl(TABLE_TEMPLATE.read_text()).substitute(
        name=name, variable_1=v1, variable_2=v2,
        index_1=", ".join(str(i) for i in range(1, n1 + 1)),
        index_2=", ".join(str(i) for i in range(1, n2 + 1)))


def _clean_comment(text: str) -> str:
    return text.replace("*/", "* /")


def header_text(lib: str, corner: Corner, templates: list[str], comment: str = "") -> str:
    """The library header of lib at corner, up to (not including) the cells and the closing brace."""
    if not isinstance(corner, Corner):
        raise KipinError(f"header_text needs a Corner from the corner list, got {corner!r}")
    src_rel = source_file(lib, corner)
    v = header_values(shipped_header(lib, corner), src_rel)
    nom_v = v["nom_voltage"]
    vmaps = []
    for name, volts in v["voltage_map"].items():
        if volts == 0.0:
            new = 0.0
        elif abs(volts - nom_v) <= 1e-9 * max(1.0, nom_v):
            new = corner.voltage
        else:
            raise KipinError(f"voltage_map {name} = {volts} V is neither 0 nor the header's nom_voltage {nom_v} V: "
                             "Kipin cannot carry it to another corner", src_rel)
        vmaps.append(f'    voltage_map ("{name}", {fmt(new)});')
    missing = [n for n in PG_NAMES if n not in v["voltage_map"]]
    if missing:
        raise KipinError(f"shipped header has no voltage_map for {', '.join(missing)}", src_rel)
    src_corner = source_corner(lib, corner)
    note = (f"Header from the kit's $PDK_ROOT/{src_rel} (section 4.3)"
            + ("" if src_corner == corner.name else f", a corner the kit ships, since it ships no {corner.name}")
            + f", with corner {corner.name}: {fmt(corner.voltage)} V, {fmt(corner.temperature)} C, "
            f"process section {corner.process}.")
    if comment:
        note += "\n * " + "\n * ".join(comment.splitlines())
    fields = {a: v[a] for a in TEXT_ATTRS}
    fields.update({a: fmt(v[a]) for a in NUM_ATTRS})
    fields.update(
        libname=library_name(lib, corner.name),
        comment=_clean_comment(note),
        technology=v["technology"],
        cap_unit_scale=fmt(v["capacitive_load_unit"][0]),
        cap_unit_name=v["capacitive_load_unit"][1],
        nom_temperature=fmt(corner.temperature),
        nom_voltage=fmt(corner.voltage),
        nom_process=fmt(v["nom_process"]),
        corner=corner.name,
        process_section=corner.process,
        process=fmt(v["operating_conditions"]["process"]),
        temperature=fmt(corner.temperature),
        voltage=fmt(corner.voltage),
        tree_type=v["operating_conditions"]["tree_type"] or "balanced_tree",
        voltage_maps="\n".join(vmaps),
        templates="".join(_template_text(t) for t in sorted(set(templates))),
    )
    return _Tmpl(HEADER_TEMPLATE.read_text()).substitute(fields)
