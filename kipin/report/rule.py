"""The report's statement of the rule of the specification, section 5.3 (nominal and range): the rule
as config/kipin.toml [pincap] holds it, the points it is chosen on (config/kipin.toml [rule_choice]
slews_ns, run by `python -m kipin.gates.rule_choice`) and that command's record reports/rule_choice.md,
embedded where it exists and compared with [pincap]."""
from __future__ import annotations

import re
from pathlib import Path

from .. import inputs, paths
from .read import EDGES
from .text import shown, slews_text

CHOICE_COMMAND = "python -m kipin.gates.rule_choice"


def config_rule(pincap: dict, edge: str) -> tuple[float, frozenset, tuple]:
    """(reference slew, figures that enter the range, range slews) of one pin edge from [pincap]."""
    from ..characterise import edge_rule, range_figures

    ref, rng = edge_rule(pincap, edge)
    return ref, frozenset(range_figures(pincap, edge)), tuple(rng)


def rule_words(rule: tuple) -> str:
    """A rule as kipin.gates.rule_choice.Rule.text() words it."""
    ref, figs, rng = rule
    return f"reference {ref:g} ns; range of {' and '.join(sorted(figs, reverse=True))} at {slews_text(rng)} ns"


_CHOSEN = re.compile(r"^Chosen: reference (\S+) ns; range of (.+?) at (.+?) ns \(\d+ pin edges missed", re.M)
_MADE = re.compile(r"Made by `([^`]+)` at commit ([^\s.]+)")


def chosen_rules(md: str) -> dict:
    """{edge: (reference slew, figures, range slews)} of the rules a rule_choice.md states as chosen
    ("Chosen: ..." under "## Rise pins" and "## Fall pins"); an edge without such a line is left out."""
    out = {}
    for edge in EDGES:
        head = f"## {edge.capitalize()} pins"
        if head not in md:
            continue
        part = md.split(head, 1)[1].split("\n## ", 1)[0]
        m = _CHOSEN.search(part)
        if m is None:
            continue
        try:
            out[edge] = (float(m.group(1)), frozenset(m.group(2).split(" and ")),
                         tuple(float(x) for x in m.group(3).split(", ")))
        except ValueError:
            continue
    return out


def made_by(md: str) -> tuple[str, str]:
    """(command, commit) a rule_choice.md states it was made by, or "not stated"."""
    m = _MADE.search(md)
    return (m.group(1), m.group(2)) if m else ("not stated", "not stated")


def points_text(settings: dict, limits: dict) -> str:
    """The points the rule is chosen on ([rule_choice] slews_ns) against 7.3's ([driver] input_slews_ns)."""
    drv = limits.get("driver", {})
    gate = [float(x) for x in drv.get("input_slews_ns", [])]
    got = settings.get("rule_choice", {}).get("slews_ns")
    if not got:
        return ("- Points the rule is chosen on: config/kipin.toml has no [rule_choice] slews_ns, so "
                f"`{CHOICE_COMMAND}` (which chooses the rule on points that are not 7.3's) has no points to run "
                f"on; 7.3 judges the rule with the driver's input at {slews_text(gate)} ns (limits.toml [driver] "
                "input_slews_ns).")
    got = [float(x) for x in got]
    both = sorted(set(got) & set(gate))
    return (f"- Points the rule is chosen on: `{CHOICE_COMMAND}` runs 7.3's circuits (the driver {drv.get('cell')} "
            f"loaded by {drv.get('copies_min')} to {drv.get('copies_max')} copies of each input pin, in each state, "
            f"ngspice alone) with the driver's input at config/kipin.toml [rule_choice] slews_ns: {slews_text(got)} ns "
            f"(Liberty transition). 7.3 judges the rule with the driver's input at {slews_text(gate)} ns (limits.toml "
            "[driver] input_slews_ns)" + ("; none of them is a slew of the choice." if not both else
                                          f"; {slews_text(both)} ns are slews of both, where 7.3 does not judge the "
                                          "rule on points it was not chosen on."))


def choice_text(pincap: dict, md_path: Path) -> tuple[str, list[str]]:
    """The record of the choice: (a line saying where it is, who made it and whether its chosen rule is
    [pincap]'s, the file's lines to embed with headings moved three levels down); where the file does
    not exist, a line saying so and nothing to embed."""
    if not md_path.is_file():
        return (f"- The choice: {shown(md_path)} does not exist, so no record of `{CHOICE_COMMAND}` choosing the "
                "rule above is in the repository and the points it was chosen on are not shown; the rule stated "
                "here is config/kipin.toml [pincap] as it stands.", [])
    md = md_path.read_text()
    cmd, commit = made_by(md)
    chosen = chosen_rules(md)
    per = []
    for e in EDGES:
        have = config_rule(pincap, e)
        if e not in chosen:
            per.append(f"{e}: the file states no chosen rule")
        elif chosen[e] == have:
            per.append(f"{e}: it chose {rule_words(chosen[e])}, the rule config/kipin.toml [pincap] holds")
        else:
            per.append(f"{e}: it chose {rule_words(chosen[e])}, but config/kipin.toml [pincap] holds "
                       f"{rule_words(have)}")
    line = (f"- The choice: {shown(md_path)}, made by `{cmd}` at commit {commit} (as the file states), embedded "
            "below. " + "; ".join(per) + ".")
    return line, ["", f"### Record of the rule choice ({shown(md_path)})", ""] + \
        [("###" + x) if x.startswith("#") else x for x in md.rstrip("\n").splitlines()]


def rule_text(settings: dict | None = None, limits: dict | None = None, choice_md: Path | None = None) -> list[str]:
    """The rule of section 5.3 as config/kipin.toml [pincap] holds it, the points it is chosen on and
    the record of the choice (default kipin.paths.rule_choice_record(), reports/rule_choice.md)."""
    settings = settings if settings is not None else inputs.settings()
    limits = limits if limits is not None else inputs.limits()
    conf = settings["pincap"]
    qs = limits["measure"]["quasi_static_slew_ns"]
    rules = {e: config_rule(conf, e) for e in EDGES}
    rs = sorted({x for _, _, r in rules.values() for x in r})
    choice, embed = choice_text(conf, choice_md if choice_md is not None else paths.rule_choice_record())
    L = [
        f"- Characterisation slews (Liberty transition values, ns; config/kipin.toml [pincap] slews_ns): "
        f"{slews_text(conf['slews_ns'])}; the quasi-static slew {qs:g} ns (the specification's limits, "
        "section 5) is measured too.",
        "- Reference slew by the pin's edge: " + ", ".join(f"{e} {rules[e][0]:g} ns" for e in EDGES)
        + " (config/kipin.toml [pincap] reference_slew_ns).",
        "- Nominal rise (fall) capacitance: the mean of the total capacitance on a rising (falling) pin over the "
        "switching states at the reference slew, over all simulated states where none switches; "
        "capacitance is the mean of rise and fall (the specification, sections 5.1 and 5.3).",
        "- Range: the least and greatest of the range figures over every simulated state at the range slews of the "
        "pin's edge: " + "; ".join(f"{e} {slews_text(rules[e][2])} ns" for e in EDGES)
        + " (config/kipin.toml [pincap] range_slews_ns)"
        + ("" if qs in rs else f"; the quasi-static slew {qs:g} ns does not enter the range") + ".",
        "- Range figures by the pin's edge: " + "; ".join(f"{e} {', '.join(sorted(rules[e][1], reverse=True))}"
                                                         for e in EDGES)
        + " (config/kipin.toml [pincap] range_figures; total: Q/dV between the slew thresholds, section 5.1; "
        "delay_effective: Q/dV from the edge's first slew threshold to the header's input delay threshold). "
        "Where the nominal lies outside that span the range is widened to take it in (section 5.3: range min "
        "<= nominal <= range max); the pin capacitance table names the edges so widened.",
        "- One rule for every pin: kipin/characterise.py (summarise) applies it to every pin alike; the "
        "specification, section 7.3, judges it.",
        points_text(settings, limits),
        choice,
        "- Static part: the same run with the output held by an ideal source at its starting level; "
        "Miller = total - static; its sign is the sign of the measured difference where that exceeds its "
        "resolution (the specification, sections 5.4 and 5.5).",
        "- max_capacitance of each output pin: the load at which the pin's own transition tables reach the "
        "library's transition limit, the default_max_transition of the written header: the least, over every "
        "timing arc (when and three_state_enable arcs too), rise_transition and fall_transition, and every "
        "input transition of index_1 up to that limit, of the load where the table, read linearly between "
        "its loads as OpenSTA reads it, first passes the limit; where no table passes it, the greatest load "
        "of the tables (config/kipin.toml [nldm] loads_pF, largest "
        f"{max(settings['nldm']['loads_pF']):g} pF, times the cell's drive strength), past which Kipin "
        "measured nothing; where even the least load is past the limit, no figure: the cell is left out and "
        "the figure stands on the unmet list. Tables indexed by input transition alone (three_state_disable) "
        "do not enter. Written by kipin/liberty/writer.py with kipin/liberty/maxcap.py; "
        "tests/test_max_capacitance.py checks each written pin against its own tables and header.",
    ]
    return L + embed
