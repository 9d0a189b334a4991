"""The report's section "7.3 (c): delay-effective capacitance" and its figure, the 7.3 histogram's
items and bound, and the statement of the rule of section 5.3 with the record of its choice.

The 7.3 record is the made-up tests/cases/direct_ceff/direct.json (TEST INPUT ONLY, README.md
there); every other number is made up here.
"""
from __future__ import annotations

import json

import pytest

from kipin import inputs, paths
from kipin.report import direct, figures, rule, tables
from report_build import (CORNER, HD, HDLL, build, direct_case, png_size, rows_of, run_report,  # noqa: F401
                          write_record)

SECTION = "## 7.3 (c): delay-effective capacitance"


def ceff_rows(md: str) -> dict:
    return {tuple(r[:4]): r for r in rows_of(md, SECTION)[1:]}


# ---------------------------------------------------------------- the figure and the table from a full record
def test_figure_per_library_from_the_synthetic_record(build, tmp_path):
    rc, md, out = run_report(tmp_path, "--require-all")
    assert rc == 0
    assert SECTION in md
    for lib in (HD, HDLL):
        png = out / direct.figure_name(CORNER, lib)
        assert png.is_file() and png.stat().st_size > 0
        w, h = png_size(png)
        assert w > 0 and h > 0
        assert f"]({png.name})" in md.split(SECTION, 1)[1]
    assert "could not be drawn" not in md
    assert "7.3 (c)" not in md.split("## Missing from this report", 1)[1]
    # the section names the record's command and commit, and the report's command
    part = md.split(SECTION, 1)[1].split("\n## ", 1)[0]
    assert "Record made by `python -m kipin.gates.direct` at commit 0123abcd" in part
    assert "`python -m kipin report` at commit" in part
    assert "Driver input slews in the record: 0.02, 0.2, 0.6 ns." in part


def test_table_row_per_pin_edge_with_its_figures(build, tmp_path):
    _, md, _ = run_report(tmp_path)
    rows = ceff_rows(md)
    assert len(rows) == 16          # 2 libraries x 4 pins x 2 edges
    items = direct_case()["items"]
    for (lib, cell, pin, pe), r in rows.items():
        pts = [it for it in items if it["part"] == "c-point" and (it["library"], it["cell"], it["pin"],
                                                                   it["pin_edge"]) == (lib, cell, pin, pe)]
        cs = [it["ceff_pF"] for it in pts if it["ceff_pF"] is not None]
        pin_it = next(it for it in items if it["part"] == "pin" and (it["library"], it["cell"], it["pin"],
                                                                     it["pin_edge"]) == (lib, cell, pin, pe))
        c = next(it for it in items if it["part"] == "c" and (it["library"], it["cell"], it["pin"],
                                                              it["pin_edge"]) == (lib, cell, pin, pe))
        assert r[4] == f"{pin_it['nominal_pF'] * 1e3:.4f}"
        assert r[5] == f"{pin_it['range_pF'][0] * 1e3:.4f} .. {pin_it['range_pF'][1] * 1e3:.4f}"
        assert r[6] == f"{min(cs) * 1e3:.4f}" and r[7] == f"{max(cs) * 1e3:.4f}"
        assert r[8] == f"{len(cs)} of {len(pts)}"
        assert r[9] == f"{c['best_pF'] * 1e3:.4f}" and r[10] == f"{c['best_ratio']:.2f}"
        assert r[11] == f"{c['kipin_ratio']:.2f}"
        assert r[12] == ("2 (format-limit waiver)" if (lib, cell, pin, pe) == (HDLL, "nand2_1", "A", "fall")
                         else "1 (no waiver)")
    assert rows[(HDLL, "inv_8", "A", "rise")][8] == "8 of 9"    # the made-up point without a figure


# ---------------------------------------------------------------- a record without the parts
def old_items() -> list:
    """Items of a 7.3 record in the layout before parts: delay points only."""
    return [{"library": HD, "cell": "inv_8", "pin": "A", "copies": n, "edge": "rise", "analysis": "max",
             "state": "-", "spice_ns": 0.05, "sta_ns": 0.05 + 0.0005 * n, "load_pF": 0.01 * n} for n in range(1, 9)]


def test_older_record_gives_a_plain_line_and_a_missing_input(build, tmp_path):
    write_record(build, "direct", "7.3", True, old_items())
    rc, md, out = run_report(tmp_path)
    assert rc == 0
    part = md.split(SECTION, 1)[1].split("\n## ", 1)[0]
    missing = md.split("## Missing from this report", 1)[1]
    for lib in inputs.libraries():
        assert f"The figure of {lib} could not be drawn: the 7.3 record holds no \"c-point\" items" in part
        assert f"7.3 (c) figure of {lib} at {CORNER}: the 7.3 record holds no c-point items" in missing
        assert not (out / direct.figure_name(CORNER, lib)).exists()
    rc, _, _ = run_report(tmp_path, "--require-all")
    assert rc == 1


def test_record_without_pin_items_draws_and_names_what_is_missing(build, tmp_path):
    items = [it for it in direct_case()["items"] if it.get("part") != "pin"]
    write_record(build, "direct", "7.3", True, items)
    rc, md, out = run_report(tmp_path, "--require-all")
    assert rc == 1
    part = md.split(SECTION, 1)[1].split("\n## ", 1)[0]
    for lib in (HD, HDLL):
        assert (out / direct.figure_name(CORNER, lib)).stat().st_size > 0
        assert f"holds no \"pin\" items for {lib} at {CORNER}: the written nominal and range are not drawn" in part
        assert f"7.3 (c) figure of {lib} at {CORNER}: the 7.3 record holds no pin items" in md
    assert ceff_rows(md)[(HD, "inv_2", "A", "rise")][4] == "not in the record"


def test_stale_record_gives_no_figure(build, tmp_path):
    case = direct_case()
    write_record(build, "direct", "7.3", True, case["items"], run_id="run-0000")
    _, md, out = run_report(tmp_path)
    part = md.split(SECTION, 1)[1].split("\n## ", 1)[0]
    assert "No figure and no table: the record is STALE" in part
    assert not list(out.glob("*_direct_ceff_*.png"))


# ---------------------------------------------------------------- pure parts
def points(cs, switching=True):
    return [{"part": "c-point", "corner": CORNER, "library": HD, "cell": "inv_2", "pin": "A", "pin_edge": "rise",
             "copies": i + 1, "switching": switching, "pin_transition_ns": 0.05 * (i + 1), "ceff_pF": c}
            for i, c in enumerate(cs)]


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    cs = [0.0021, 0.0019, 0.0024, 0.0022][::order]
    (pe,) = direct.pin_edges(points(cs), CORNER).values()
    assert direct.ceff_span(pe) == (0.0019, 0.0024)


def test_points_without_a_figure_are_counted_not_drawn():
    items = points([0.002, None, 0.0021])
    items[1]["why"] = "made-up reason"
    items.append(dict(points([0.002])[0], corner="ss_n40C_1v44"))     # another corner: not read
    (pe,) = direct.pin_edges(items, CORNER).values()
    assert len(pe.points) == 2 and pe.without == ["made-up reason"]
    assert direct.edge_row(pe)[8] == "2 of 3"
    assert direct.edge_row(pe)[9] == "not in the record"     # switching points, no "c" item
    (held,) = direct.pin_edges(points([0.002], switching=False), CORNER).values()
    assert direct.edge_row(held)[9] == "no switching point"


def test_missing_parts():
    (pe,) = direct.pin_edges(points([0.002]), CORNER).values()
    assert direct.missing_parts([pe]) == ["pin", "c"]
    assert direct.missing_parts([]) == ["c-point", "pin"]


def test_grid_of_subplots():
    from kipin.report import ceff_figure

    assert ceff_figure.grid(1) == (1, 1)
    assert ceff_figure.grid(4) == (1, 4)
    assert ceff_figure.grid(9) == (3, 4)


# ---------------------------------------------------------------- the 7.3 histogram: judged items, its bound
def test_histogram_plots_parts_a_and_b_only():
    items = direct_case()["items"]
    errs = tables.item_errors("direct", items, CORNER)
    n = sum(len(v) for v in errs.values())
    assert n == len([it for it in items if it.get("part") in ("a", "b")])
    assert all(" a " in g or " b " in g for g in errs)
    # a record whose items name no part: the items marked "judged": false are left out
    old = [{"library": HD, "analysis": "max", "spice_ns": 0.1, "sta_ns": 0.11},
           {"library": HD, "analysis": "capacitance", "spice_ns": 0.1, "sta_ns": 0.2, "judged": False}]
    assert tables.item_errors("direct", old, CORNER) == {f"{HD} max": [pytest.approx(0.1)]}


def test_error_statistics_of_7_3_judged_items_by_analysis():
    items = direct_case()["items"]
    frame = tables.item_frame("direct", items + [{"corner": CORNER, "failure": "made-up", "ok": False}], CORNER, {})
    assert set(frame["attribute"]) == {"nominal", "min", "max", "-"}
    assert len(frame) == len([it for it in items if it.get("part") in ("a", "b")]) + 1


def test_range_ends_given_not_judged_never_enter_the_histogram_or_the_statistics():
    """The record's "b-range" items (each range end against the delay-effective capacitance: given,
    not judged, kipin/gates/direct.py range_item) carry the keys range_item writes and "judged": false;
    moved far past 5 % and not ok, they change neither the histogram's errors nor the statistics."""
    from kipin.gates import direct as gate
    from kipin.gates.direct_verdict import RangeEnd

    items = direct_case()["items"]
    ranges = [it for it in items if it.get("part") == "b-range"]
    assert len(ranges) == 32 and {it["judged"] for it in ranges} == {False}
    made = gate.range_item(RangeEnd(HD, "inv_2", "A", "rise", "min", 0.004, 0.0041, 9), CORNER, {"range_rel": 0.05})
    assert {frozenset(it) for it in ranges} == {frozenset(made)} and made["judged"] is False
    far = [dict(it, rel=9.0, written_pF=it["ceff_pF"] * 10, ok=False) if it.get("part") == "b-range" else it
           for it in items]
    assert tables.item_errors("direct", far, CORNER) == tables.item_errors("direct", items, CORNER)
    assert tables.item_frame("direct", far, CORNER, {}).equals(tables.item_frame("direct", items, CORNER, {}))
    # were they judged, they would enter the statistics (an item naming no part, as older records)
    unparted = [{k: v for k, v in it.items() if k != "part"} for it in far if it.get("part") == "b-range"]
    assert len(tables.item_frame("direct", [dict(it, judged=True) for it in unparted], CORNER, {})) == 32
    assert len(tables.item_frame("direct", unparted, CORNER, {})) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_bound_lines_name_the_format_limit_factor_only_with_a_waiver(order):
    acc = inputs.limits()["accuracy"]
    c = [it for it in direct_case()["items"] if it.get("part") == "c"][::order]
    lines, text = figures.bound_lines("direct", c)
    assert lines == [acc["delay_rel"], pytest.approx(2 * acc["delay_rel"])]
    assert "the (a) or (b) points of 1 class (a pin edge's nominal or a range end) judged at 2 times that" in text
    lines, text = figures.bound_lines("direct", [dict(it, factor=1.0) for it in c])
    assert lines == [acc["delay_rel"]] and "format-limit" not in text and "held" not in text
    assert "held" not in figures.bound_lines("nldm", c)[1] and len(figures.bound_lines("nldm", c)[0]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_bound_lines_count_a_range_end_class_of_factor_2(order):
    """A "c-range" item of factor 2 (one end of a range judged at the wider bound) counts as a class
    beside the nominal's; "c-range" items of factor 1 do not."""
    acc = inputs.limits()["accuracy"]
    items = [it for it in direct_case()["items"] if it.get("part") in ("c", "c-range")]
    assert {it["factor"] for it in items if it["part"] == "c-range"} == {1.0}
    assert "of 1 class " in figures.bound_lines("direct", items[::order])[1]
    k = next(i for i, it in enumerate(items) if it["part"] == "c-range")
    items[k] = dict(items[k], factor=2.0)
    lines, text = figures.bound_lines("direct", items[::order])
    assert lines == [acc["delay_rel"], pytest.approx(2 * acc["delay_rel"])] and "of 2 classes " in text


# ---------------------------------------------------------------- the rule of 5.3 and the record of its choice
def choice_md(tmp_path, rules: dict):
    """A rule_choice.md written by kipin.gates.rule_choice.markdown from made-up scores (TEST INPUT ONLY)."""
    from kipin.gates import rule_choice

    # a ranked entry as kipin.gates.rule_choice.choose writes it: support misses, -reference slew,
    # support range score, listed misses, listed worst score, figures, slews, the rule, per-pin scores
    result = {e: {"ranked": [(0, -r.reference_slew, 0.8, 0, 0.0, len(r.figures), len(r.range_slews), r, {})],
                  "unmeetable": []}
              for e, r in rules.items()}
    p = tmp_path / "reports" / "rule_choice.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(rule_choice.markdown(result, {}, (0.03, 0.1), {"planned": 12}, [], {}))
    return p


def config_rules():
    from kipin.gates.rule_choice import Rule

    out = {}
    for e in ("rise", "fall"):
        ref, figs, rng = rule.config_rule(inputs.settings()["pincap"], e)
        out[e] = Rule(ref, tuple(sorted(figs, reverse=True)), rng)
    return out


def test_rule_text_without_a_choice_record_says_so(tmp_path):
    text = "\n".join(rule.rule_text(choice_md=tmp_path / "rule_choice.md"))
    assert "rule_choice.md does not exist" in text and "points it was chosen on are not shown" in text
    assert "### Record of the rule choice" not in text


def test_rule_text_embeds_a_matching_choice(tmp_path):
    md = choice_md(tmp_path, config_rules())
    text = "\n".join(rule.rule_text(choice_md=md))
    for e in ("rise", "fall"):
        assert f"{e}: it chose {rule.rule_words(rule.config_rule(inputs.settings()['pincap'], e))}, the rule " \
               "config/kipin.toml [pincap] holds" in text
    assert "made by `python -m kipin.gates.rule_choice` at commit" in text
    assert "### Record of the rule choice" in text
    assert "\n#### The rule of section 5.3, chosen on points that are not 7.3's" in text   # headings moved down
    assert "\n##### Rise pins" in text


def test_rule_text_says_when_the_choice_differs(tmp_path):
    from kipin.gates.rule_choice import Rule

    rules = config_rules()
    rules["fall"] = Rule(0.3, ("total", "delay_effective"), (0.1, 0.3))
    text = "\n".join(rule.rule_text(choice_md=choice_md(tmp_path, rules)))
    assert "fall: it chose reference 0.3 ns; range of total and delay_effective at 0.1, 0.3 ns, but " \
           "config/kipin.toml [pincap] holds" in text
    assert "rise: it chose" in text and "the rule config/kipin.toml [pincap] holds" in text


@pytest.mark.parametrize("slews,words", [
    (None, "config/kipin.toml has no [rule_choice] slews_ns"),
    ([0.03, 0.1], "[rule_choice] slews_ns: 0.03, 0.1 ns (Liberty transition)"),
    ([0.03, 0.2], "0.2 ns are slews of both"),
])
def test_rule_text_names_the_points_of_the_choice(tmp_path, slews, words):
    settings = json.loads(json.dumps(inputs.settings()))
    settings.pop("rule_choice", None)
    if slews is not None:
        settings["rule_choice"] = {"slews_ns": slews}
    limits = json.loads(json.dumps(inputs.limits()))
    limits["driver"]["input_slews_ns"] = [0.02, 0.2, 0.6]
    text = "\n".join(rule.rule_text(settings, limits, tmp_path / "rule_choice.md"))
    assert words in text
    if slews == [0.03, 0.1]:
        assert "none of them is a slew of the choice" in text


def test_report_embeds_the_choice_record(build, tmp_path, monkeypatch):
    md = choice_md(tmp_path, config_rules())
    monkeypatch.setattr(paths, "rule_choice_record", lambda: md)
    _, text, _ = run_report(tmp_path)
    sec = text.split("## Netlist kinds and the rule for nominal and range", 1)[1].split("\n## ", 1)[0]
    assert "### Record of the rule choice" in sec and "the rule config/kipin.toml [pincap] holds" in sec
