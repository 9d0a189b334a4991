"""The report's sections for the cells of issue 7 (mux2i_1, a22oi_1, xor2_1, einvp_1) and every other
cell of the cell list: cell names (section 2.2), sensitising states pin by pin (5.2), hdll versus hd
with the static and Miller parts per state kind (5.4), timing arcs and senses with grids and fragment
sizes, and three-state outputs; each from the small build folder of tests/report_build.py, whose
written Liberty Kipin's own writer makes.

Every number is made up for the test (TEST INPUT ONLY); nothing is measured or taken from a shipped table.
"""
from __future__ import annotations

import json
import re

import pytest

from kipin import characterise, inputs, results
from kipin.liberty import writer
from kipin.netlists import kit
from kipin.report import arcs, states_section, tables, three_state
from report_build import (CELLS, CORNER, FRAGMENT_COMMAND, HD, HDLL, PINS, build, delay, pin_states,  # noqa: F401
                          run_report, write_cell, write_liberty)

NEW = ("mux2i_1", "a22oi_1", "xor2_1", "einvp_1")
NAMES = "## Cell names in each library (section 2.2)"
STATES = "## Sensitising states, pin by pin (section 5.2)"
PAIRS = "## hdll versus hd, pin by pin (fF)"
ARCS = "## Timing arcs and senses"
TRI = "## Three-state outputs"


def section(md: str, head: str, sub: str | None = None) -> str:
    """The text of a ## section, or of one of its sub-headings (up to the next heading of any level)."""
    text = md.split(head + "\n", 1)[1].split("\n## ", 1)[0]
    if sub is not None:
        text = re.split(r"\n#{2,4} ", text.split(sub + "\n", 1)[1], maxsplit=1)[0]
    return text


def lib_part(md: str, head: str, lib: str) -> str:
    """The text of a section's "### <library>" part, its #### parts included."""
    return section(md, head).split(f"### {lib}\n", 1)[1].split("\n### ", 1)[0]


def tables_in(text: str) -> list[list[list[str]]]:
    """Every markdown table of a text: its rows (the header first), cells stripped."""
    out, lines = [], text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("|---") and i and lines[i - 1].startswith("| "):
            rows = [lines[i - 1]]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("| "):
                    break
                rows.append(nxt)
            out.append([[c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", r.strip()[1:-1])]
                        for r in rows])
    return out


def edit_results(build, lib, kind, cell, fn):
    p = results.path_for(lib, CORNER, kind, cell, build / "results")
    d = json.loads(p.read_text())
    fn(d)
    p.write_text(json.dumps(d))


def missing_part(md: str) -> str:
    return md.split("## Missing from this report", 1)[1]


# ---------------------------------------------------------------- every section, every new cell
def test_new_sections_name_every_new_cell_and_require_all_passes(build, tmp_path):
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 0, missing_part(md)
    for head in (NAMES, STATES, PAIRS, ARCS, TRI):
        text = section(md, head)
        for cell in NEW if head != TRI else ("einvp_1",):
            assert cell in text, (head, cell)
    assert "Nothing: every expected input was found" in missing_part(md)


# ---------------------------------------------------------------- section 2.2
def test_cell_names_read_from_the_kit_and_no_substitution(build, tmp_path):
    _, md, _ = run_report(tmp_path)
    (rows,) = tables_in(section(md, NAMES))
    head, body = rows[0], rows[1:]
    assert [r[1].rsplit(":", 1)[1] for r in body] == [str(e.line) for e in inputs.read_cells(check_kit=False)]
    for lib in inputs.libraries():
        i = head.index(f"{lib} name")
        assert [r[i] for r in body] == CELLS
        for r in body:
            assert r[i + 1] == f"yes ({kit.full_name(lib, r[i])})"
            assert r[i + 2].startswith("none: the results files") and r[i + 2].endswith(kit.full_name(lib, r[i]))


def test_cell_missing_from_the_kit_fails_the_report(build, tmp_path, monkeypatch):
    real = kit.has_cell
    monkeypatch.setattr(kit, "has_cell", lambda lib, cell: False if (lib, cell) == (HDLL, "xor2_1") else real(lib, cell))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    (rows,) = tables_in(section(md, NAMES))
    i = rows[0].index(f"{HDLL}: in the kit")
    row = next(r for r in rows[1:] if r[i - 1] == "xor2_1")
    assert row[i].startswith("**no**")
    assert f"{HDLL} has no cell {HDLL}__xor2_1" in missing_part(md)


def test_results_naming_another_cell_is_a_substitution(build, tmp_path):
    edit_results(build, HD, "plain", "mux2i_1", lambda d: d.update(cell_name=f"{HD}__mux2i_2"))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    (rows,) = tables_in(section(md, NAMES))
    i = rows[0].index(f"{HD}: substitution")
    row = next(r for r in rows[1:] if r[i - 2] == "mux2i_1")
    assert f"plain: '{HD}__mux2i_2'" in row[i]


# ---------------------------------------------------------------- section 5.2
def state_rows(md: str, lib: str, kind: str) -> dict:
    (rows,) = tables_in(section(md, STATES, f"### {lib}, {kind}"))
    assert rows[0] == states_section.HEAD
    return {(r[0], r[1], r[2]): r for r in rows[1:]}


def test_every_state_of_every_pin_with_its_edges_and_kind(build, tmp_path):
    _, md, _ = run_report(tmp_path)
    for lib in inputs.libraries():
        for kind in inputs.library(lib)["kinds"]:
            rows = state_rows(md, lib, kind)
            want = {}
            for cell in CELLS:
                for pin in kit.cell_info(lib, cell).inputs:
                    for st in pin_states(cell, pin, lib):
                        want[(cell, pin, st.label())] = st
            assert set(rows) == set(want)
            for k, st in want.items():
                r = rows[k]
                assert r[3] == ", ".join(st.edges) and r[4] == ("switching" if st.switching else "held")
                for e, got in zip(("rise", "fall"), r[5:7]):
                    assert got == ("simulated at 2 slews" if e in st.edges else "-"), (k, e, got)
    rows = state_rows(md, HDLL, "plain")
    # einvp_1: TE's enabling edge starts disabled at Z=0 or Z=1; its disabling edge starts driven
    assert rows[("einvp_1", "TE", "A=0,Z=0")][3:5] == ["rise", "switching"]
    assert rows[("einvp_1", "TE", "A=1,Z=1")][3:5] == ["rise", "switching"]
    assert rows[("einvp_1", "TE", "A=0")][3:5] == ["fall", "switching"]
    assert rows[("einvp_1", "A", "TE=0,Z=1")][3:5] == ["rise, fall", "held"]
    assert rows[("einvp_1", "A", "TE=1")][3:5] == ["rise, fall", "switching"]
    assert sum(1 for k in rows if k[0] == "a22oi_1") == 4 * 8


def drop_state(label: str, skip: str | None = None):
    def fn(d):
        pd_ = d["pins"]["TE"]
        pd_["records"] = [r for r in pd_["records"] if r["state"] != label]
        if skip:
            pd_["skipped"].append({"state": label, "reason": skip})
    return fn


def test_skipped_state_is_listed_with_its_reason(build, tmp_path):
    edit_results(build, HD, "extracted", "einvp_1", drop_state("A=1,Z=1", "made-up reason for the test"))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 0, missing_part(md)
    r = state_rows(md, HD, "extracted")[("einvp_1", "TE", "A=1,Z=1")]
    assert r[5:7] == ["skipped: made-up reason for the test", "-"]


def test_state_neither_simulated_nor_skipped_fails_the_report(build, tmp_path):
    edit_results(build, HD, "extracted", "einvp_1", drop_state("A=1,Z=1"))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    r = state_rows(md, HD, "extracted")[("einvp_1", "TE", "A=1,Z=1")]
    assert r[5] == states_section.NEITHER and r[6] == "-"
    assert "einvp_1 pin TE state A=1,Z=1 rise: neither simulated nor listed as skipped" in missing_part(md)


def test_record_of_a_state_the_function_lacks_fails_the_report(build, tmp_path):
    def fn(d):
        d["pins"]["A"]["records"][0]["state"] = "B=7"
    edit_results(build, HDLL, "plain", "xor2_1", fn)
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    assert state_rows(md, HDLL, "plain")[("xor2_1", "A", "B=7")][5] == "**stray**"


@pytest.mark.parametrize("cell", NEW)
@pytest.mark.parametrize("lib,kind", [(HDLL, "plain"), (HD, "extracted")])
def test_no_results_for_a_new_cell_fails_the_report(build, tmp_path, cell, lib, kind):
    results.path_for(lib, CORNER, kind, cell, build / "results").unlink()
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    assert f"results file {results.path_for(lib, CORNER, kind, cell, build / 'results')}" in missing_part(md)
    assert state_rows(md, lib, kind)[(cell, "-", "-")][5] == "not run: no results file"
    if cell == "einvp_1":
        rows = tables_in(section(md, TRI, f"#### {lib}, {kind} (the written kind)"))[0]
        assert rows[1][:5] == ["einvp_1", "-", "-", "-", "not run: no results file"]


# ---------------------------------------------------------------- hdll versus hd, parts per state kind
def parts_rows(md: str, k1: str = "plain", k2: str = "plain") -> dict:
    text = section(md, PAIRS, f"#### Static and Miller parts, hdll {k1} against hd {k2}")
    (rows,) = tables_in(text)
    return {tuple(r[:4]): r for r in rows[1:]}


def test_parts_cover_every_input_pin_edge_and_state_kind(build, tmp_path):
    _, md, _ = run_report(tmp_path)
    for k2 in ("plain", "extracted"):
        rows = parts_rows(md, "plain", k2)
        want = set()
        for cell in CELLS:
            for pin in PINS[cell]:
                for st in pin_states(cell, pin):
                    for e in st.edges:
                        want.add((cell, pin, e, "switching" if st.switching else "held"))
        assert set(rows) == want
    r = parts_rows(md)[("a22oi_1", "A1", "rise", "held")]
    assert r[4] == "5" and r[8] == "5" and r[7] == "positive in 5 of 5 states"


@pytest.mark.parametrize("m1,m2", [(3e-4, -2e-4), (-2e-4, 3e-4)])
@pytest.mark.parametrize("hdll_base,hd_base", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_parts_least_greatest_signs_and_ratio_in_either_order(build, tmp_path, m1, m2, hdll_base, hd_base):
    write_cell(build / "results", HDLL, "plain", "einvp_1", base=hdll_base,
               miller={"A": {("rise", "TE=0,Z=0"): m1, ("rise", "TE=0,Z=1"): m2}})
    write_cell(build / "results", HD, "plain", "einvp_1", base=hd_base)
    _, md, _ = run_report(tmp_path)
    r = parts_rows(md)[("einvp_1", "A", "rise", "held")]
    lo, hi = min(m1, m2), max(m1, m2)
    assert r[6] == f"{lo * 1e3:+.3g} .. {hi * 1e3:+.3g}"
    assert r[7] == "positive in 1, negative in 1 of 2 states"
    assert r[10] == "+0.1 .. +0.1" and r[11] == "positive in 2 of 2 states"
    assert float(r[5]) == pytest.approx(hdll_base * 1e3) and float(r[9]) == pytest.approx(hd_base * 1e3)
    assert float(r[12]) == pytest.approx(hdll_base / hd_base, abs=1e-3)


@pytest.mark.parametrize("order", [(0.5e-3, -0.2e-3, 0.1e-3), (-0.2e-3, 0.1e-3, 0.5e-3)])
def test_kind_parts_least_and_greatest_in_either_order(order):
    recs = [{"state": f"S={i}", "switching": False, "edge": "rise", "slew_ns": 0.1, "total_pF": 2e-3 + m,
             "static_pF": 2e-3, "miller_pF": m} for i, m in enumerate(order)]
    k = tables.kind_parts(tables.state_parts([("c", 0, "A", {"records": recs})], {"rise": 0.1, "fall": 0.2}, 0.005))
    (r,) = k.to_dict("records")
    assert (r["miller_least"], r["miller_greatest"]) == (pytest.approx(-0.2e-3), pytest.approx(0.5e-3))
    assert r["states"] == 3 and r["static"] == pytest.approx(2e-3)
    assert r["signs"] == "positive in 2, negative in 1 of 3 states"
    t = tables.kind_totals(tables.state_parts([("c", 0, "A", {"records": recs})], {"rise": 0.1, "fall": 0.2}, 0.005))
    (r,) = t.to_dict("records")
    assert (r["total_least"], r["total_greatest"]) == (pytest.approx(1.8e-3), pytest.approx(2.5e-3))


def test_parts_join_reads_absent_on_the_side_without_the_pin():
    a = tables.kind_parts(tables.state_parts([("c", 0, "A", {"records": [
        {"state": "-", "switching": True, "edge": "rise", "slew_ns": 0.1, "total_pF": 2e-3, "static_pF": 1e-3,
         "miller_pF": 1e-3}]})], {"rise": 0.1, "fall": 0.2}, 0.005))
    b = tables.kind_parts(tables.state_parts([("c", 0, "B", None)], {"rise": 0.1, "fall": 0.2}, 0.005))
    j = tables.parts_vs(a, b)
    assert len(j) == 1 and j.iloc[0]["states_hdll"] == 1 and j.iloc[0]["states_hd"] != j.iloc[0]["states_hd"]


# ---------------------------------------------------------------- timing arcs and senses
def arc_tables(md: str, lib: str):
    arcs_t, grid_t = tables_in(lib_part(md, ARCS, lib))
    return arcs_t, grid_t


@pytest.mark.parametrize("lib", [HD, HDLL])
def test_arcs_as_written_with_xor2_per_state_senses(build, tmp_path, lib):
    _, md, _ = run_report(tmp_path)
    arcs_t, grid_t = arc_tables(md, lib)
    assert arcs_t[0] == arcs.ARC_HEAD
    got = {(r[2], r[5], r[4]) for r in arcs_t[1:] if r[0] == "xor2_1"}
    assert got == {("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
                   ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")}
    for cell in CELLS:   # as many rows as kipin.characterise.timing_arcs gives the cell
        want = characterise.timing_arcs(kit.cell_info(lib, cell))
        mine = [r for r in arcs_t[1:] if r[0] == cell]
        assert [(r[2], r[3], r[4], r[5]) for r in mine] == [(a.pin, a.timing_type, a.sense, a.when or "-")
                                                            for a in want]
    tri = [r for r in arcs_t[1:] if r[0] == "einvp_1" and r[3].startswith("three_state")]
    assert [(r[3], r[4]) for r in tri] == [("three_state_enable", "positive_unate"),
                                           ("three_state_disable", "negative_unate")]
    text = lib_part(md, ARCS, lib)
    assert "xor2_1 A->X: when !B positive_unate; when B negative_unate" in text
    assert "Arcs written non_unate: 0." in text
    grid = {r[0]: r for r in grid_t[1:]}
    limit = inputs.limits()["measure"]["fragment_max_bytes"]
    for cell in ("mux2i_1", "a22oi_1"):
        assert grid[cell][2] == "7 x 7 (compact: more than 4 arcs)" and grid[cell][3] == "7 x 7"
    for cell in ("xor2_1", "einvp_1", "inv_2"):
        assert grid[cell][2] == "12 x 11 (at most 4 arcs)" and grid[cell][3] == "12 x 11"
    assert grid["einvp_1"][4] == "12 slews" and grid["xor2_1"][4] == "none"
    for cell in CELLS:
        size = writer.fragment_path(lib, CORNER, cell, build / "liberty" / "fragments").stat().st_size
        assert grid[cell][5] == f"{size} (under {limit})"
        assert grid[cell][6].startswith(f"`{FRAGMENT_COMMAND}` at commit ")


def test_missing_written_library_fails_the_report(build, tmp_path):
    writer.merged_path(HDLL, CORNER, build).unlink()
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    assert "**Not made**: no written Liberty at" in lib_part(md, ARCS, HDLL)
    assert "**Not made**: no written Liberty at" in lib_part(md, TRI, HDLL)
    assert f"timing arcs of {HDLL}: no written Liberty" in missing_part(md)


def test_cell_left_out_by_the_run_is_stated_and_one_absent_otherwise_fails(build, tmp_path):
    write_liberty(build, HDLL, [c for c in CELLS if c != "einvp_1"])
    (build / "left_out.json").write_text(json.dumps([{"library": HDLL, "corner": CORNER, "cell": "einvp_1",
                                                      "gate": "7.3", "error": "made-up error", "where": "-"}]))
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 0, missing_part(md)
    arcs_t, grid_t = arc_tables(md, HDLL)
    row = next(r for r in arcs_t[1:] if r[0] == "einvp_1")
    assert row[6] == "left out by the run (7.3: made-up error); on the unmet list"
    assert "einvp_1" not in missing_part(md)
    (build / "left_out.json").unlink()
    rc, md, _ = run_report(tmp_path, "--require-all")
    assert rc == 1
    assert f"timing arcs of {HDLL} einvp_1: not in the written Liberty" in missing_part(md)
    assert f"three-state delays of {HDLL} einvp_1: not in the written Liberty" in missing_part(md)


def test_missing_compact_grid_setting_stops_the_report(build, tmp_path, monkeypatch, capsys):
    conf = json.loads(json.dumps(inputs.settings()))
    del conf["nldm"]["compact"]
    monkeypatch.setattr(inputs, "settings", lambda *a: conf)
    rc, md, _ = run_report(tmp_path)
    assert rc == 2 and md == ""
    assert "[nldm.compact]" in capsys.readouterr().err


# ---------------------------------------------------------------- three-state outputs
def test_three_state_definitions_are_the_included_text(build, tmp_path):
    _, md, _ = run_report(tmp_path)
    text = section(md, TRI)
    frac = inputs.settings()["three_state"]["disable_current_fraction"]
    src = three_state.TEXT.read_text()
    for phrase in ("**Output held while disabled (static).**", "**Output switching while disabled.**",
                   "**Enable arc**", "**Disable arc**", "**The disable table is indexed by input transition alone.**"):
        assert phrase in src and phrase in text
    assert f"has fallen to {frac:g} of its value before the edge" in text
    assert "$" not in text.split("### ", 1)[0]


@pytest.mark.parametrize("what", ["no [three_state]", "no fraction", "fraction 1.5"])
def test_missing_three_state_definition_stops_the_report(build, tmp_path, monkeypatch, capsys, what):
    conf = json.loads(json.dumps(inputs.settings()))
    if what == "no [three_state]":
        del conf["three_state"]
    elif what == "no fraction":
        del conf["three_state"]["disable_current_fraction"]
    else:
        conf["three_state"]["disable_current_fraction"] = 1.5
    monkeypatch.setattr(inputs, "settings", lambda *a: conf)
    rc, md, _ = run_report(tmp_path)
    err = capsys.readouterr().err
    assert rc == 2 and md == ""
    assert "disable_current_fraction" in err and "kipin.toml" in err


@pytest.mark.parametrize("text", [None, "Fraction $disable_current_fraction and $no_such_value.\n"])
def test_missing_or_unfilled_three_state_text_stops_the_report(build, tmp_path, monkeypatch, capsys, text):
    p = tmp_path / "three_state.md"
    if text is not None:
        p.write_text(text)
    monkeypatch.setattr(three_state, "TEXT", p)
    rc, md, _ = run_report(tmp_path)
    err = capsys.readouterr().err
    assert rc == 2 and md == "" and str(p) in err
    assert ("no_such_value" in err) if text else ("missing" in err)


@pytest.mark.parametrize("lib", [HD, HDLL])
def test_enable_and_disable_delays_at_first_and_last_slews_as_written(build, tmp_path, lib):
    _, md, _ = run_report(tmp_path)
    rows = tables_in(lib_part(md, TRI, lib))[-1]
    assert rows[0] == three_state.DELAY_HEAD
    grid = characterise.nldm_grid(inputs.settings()["nldm"], 3)
    s, ld = grid["slews_ns"], [x * characterise.drive_strength("einvp_1") for x in grid["loads_pF"]]
    want = []
    for t in ("cell_rise", "cell_fall"):
        want += [["einvp_1", "TE->Z", "three_state_enable", "positive_unate", t, f"{a:g}", f"{b:g}",
                  f"{delay(a, b) * 1e3:.2f}"] for a in (s[0], s[-1]) for b in (ld[0], ld[-1])]
    for t in ("cell_rise", "cell_fall"):
        want += [["einvp_1", "TE->Z", "three_state_disable", "negative_unate", t, f"{a:g}",
                  "- (indexed by input transition alone)", f"{delay(a, None) * 1e3:.2f}"] for a in (s[0], s[-1])]
    assert rows[1:] == want
    assert "Disable delays below zero in the written tables: none." in lib_part(md, TRI, lib)


@pytest.mark.parametrize("first,second", [(2.5e-3, 1.5e-3), (1.5e-3, 2.5e-3)])
def test_enable_pin_capacitance_per_state_kind_in_either_order(build, tmp_path, first, second):
    static = {("static", "rise", "A=0,Z=0"): first, ("static", "rise", "A=0,Z=1"): second,
              ("static", "rise", "A=1,Z=0"): 2e-3, ("static", "rise", "A=1,Z=1"): 2e-3}
    write_cell(build / "results", HDLL, "plain", "einvp_1", miller={"TE": {**static}})
    _, md, _ = run_report(tmp_path)
    rows = tables_in(section(md, TRI, f"#### {HDLL}, plain (the written kind)"))[0]
    r = {(x[1], x[2], x[3]): x for x in rows[1:]}[("TE", "rise", "switching")]
    m = 1e-4
    assert r[4] == "A=0,Z=0; A=0,Z=1; A=1,Z=0; A=1,Z=1"
    assert float(r[5]) == pytest.approx((first + second + 4e-3) / 4 * 1e3 + m * 1e3, abs=1e-4)
    assert r[6] == f"{(1.5e-3 + m) * 1e3:.4f} .. {(2.5e-3 + m) * 1e3:.4f}"
    assert {(x[1], x[2], x[3]) for x in rows[1:]} == {(p, e, k) for p in ("A", "TE") for e in ("rise", "fall")
                                                       for k in ("switching", "held")} - {("TE", "rise", "held"),
                                                                                          ("TE", "fall", "held")}


def test_corner_points_of_a_table():
    from kipin.report.written_lib import Table

    t = Table((0.01, 0.1, 1.0), (0.001, 0.01), ((1, 2), (3, 4), (5, 6)))
    assert three_state.corner_points(t) == [(0.01, 0.001, 1), (0.01, 0.01, 2), (1.0, 0.001, 5), (1.0, 0.01, 6)]
    assert three_state.corner_points(Table((0.01, 0.1, 1.0), None, ((7, 8, 9),))) == [(0.01, None, 7), (1.0, None, 9)]


# ---------------------------------------------------------------- the references of section 7 take every cell
def test_error_statistics_take_the_new_cells_from_the_record(build, tmp_path):
    from report_build import write_record

    items = [{"library": HD, "corner": CORNER, "cell": "xor2_1", "related_pin": "A", "output": "X",
              "timing_type": "combinational", "when": w, "table": "cell_rise", "slew_ns": 0.05, "load_pF": 0.004,
              "spice_ns": 0.05, "sta_ns": s, "ok": True} for w, s in (("!B", 0.0501), ("B", 0.0490))]
    items.append({"library": HD, "corner": CORNER, "cell": "einvp_1", "related_pin": "TE", "output": "Z",
                  "timing_type": "three_state_disable", "table": "cell_fall", "slew_ns": 0.05, "spice_ns": 0.1,
                  "sta_ns": 0.1005, "ok": True})
    write_record(build, "nldm", "7.5", True, items)
    _, md, _ = run_report(tmp_path)
    hist = md.split("### 7.5 NLDM tables against own simulations", 1)[1].split("###", 1)[0]
    assert "3 items" in hist
    stats = md.split("## Error statistics per library", 1)[1].split("### 7.5 NLDM tables against own simulations", 1)[1]
    (rows,) = tables_in(stats.split("\n### ", 1)[0].split("\n## ", 1)[0])
    worst = {r[2]: r for r in rows[1:]}
    assert worst["cell_rise"][3] == "2" and "cell xor2_1" in worst["cell_rise"][7] and "when B" in worst["cell_rise"][7]
    assert "timing_type three_state_disable" in worst["cell_fall"][7]


def test_negative_disable_delays_are_named():
    from kipin.report.written_lib import ArcRow, Table

    t = Table((0.01, 0.5, 1.5), None, ((0.01, -0.002, -0.009),))
    a = ArcRow("Z", "TE", "three_state_disable", "negative_unate", None, {"cell_rise": t, "cell_fall": Table(
        (0.01, 0.5, 1.5), None, ((0.1, 0.2, 0.3),))})
    assert three_state.negative_disable("einvp_1", [a]) == ["einvp_1 TE->Z cell_rise at 0.5, 1.5 ns (least -9.00 ps)"]


# ---------------------------------------------------------------- the leave-out step's histograms
def test_leave_out_step_histogram_of_the_listed_cells(build, tmp_path):
    """The main job's leave-out step's AC items (<build>/gates/leave_out_ac.json, kipin.run) give a
    histogram of the listed cells, written or left out; without the file there is none; a garbled file
    counts as missing."""
    from report_build import run_report

    from kipin import run as kipin_run

    rc, md, out = run_report(tmp_path)
    assert "leave-out step" not in md
    p = kipin_run.leave_out_record_path("ac")
    p.write_text(json.dumps({"gate": "ac", "command": "python -m kipin run (the leave-out step, on the listed cells)",
                             "commit": "0123abcd", "items": [
        {"library": HD, "kind": "plain", "corner": CORNER, "cell": "einvp_1", "pin": "TE", "state": "A=1,Z=1",
         "edge": "rise", "part": part, "reference_pF": 0.002, "kipin_pF": k, "error_pF": k - 0.002, "ok": k < 0.0021}
        for part, k in (("static", 0.00201), ("total", 0.00222))]}))
    rc, md, out = run_report(tmp_path / "again")
    assert "2 items of the listed cells, written or left out" in md
    assert (out / f"{CORNER}_ac_leave_out_errors.png").is_file()
    p.write_text("{")
    rc, md, out = run_report(tmp_path / "garbled", "--require-all")
    assert "does not read" in md and rc != 0
