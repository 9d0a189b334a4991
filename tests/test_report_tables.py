"""The report's tables (the specification, section 6.2): Miller signs within their resolution,
hdll versus hd, per-item errors and their statistics (pandas), from the small build folder of
tests/report_build.py or from items given here.

Every number is made up for the test (TEST INPUT ONLY); nothing is measured or taken from a shipped table.
"""
from __future__ import annotations

import json
import math

import pytest

from kipin import characterise, inputs, report, results
from kipin.report import tables
from report_build import CORNER, HD, HDLL, build, rows_of, run_report, write_cell, write_record  # noqa: F401

# ---------------------------------------------------------------- the Miller sign follows the data
@pytest.mark.parametrize("first,second", [(+3e-4, -6e-5), (-6e-5, +3e-4)])
def test_miller_sign_matches_data(build, tmp_path, first, second):
    write_cell(build / "results", HD, "extracted", "nand2_1",
               miller={"A": {("rise", "B=1"): first, ("rise", "B=0"): second,
                             ("fall", "B=1"): first, ("fall", "B=0"): second}})
    _, md, _ = run_report(tmp_path)
    sec = md.split("## Static and Miller parts", 1)[1].split("\n## ", 1)[0]
    part = sec.split(f"### {HD}, extracted", 1)[1].split("###", 1)[0]
    rows = {(r[0], r[1], r[2], r[3]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    for edge in ("rise", "fall"):
        for state, m in (("B=1", first), ("B=0", second)):
            r = rows[("nand2_1", "A", edge, state)]
            word = "positive" if m > 0 else "negative"
            assert r[8] == word and r[12] == word, r
            assert r[7] == f"{m * 1e3:+.3g}" and r[11] == f"{m * 1e3:+.3g}"
            assert r[13] == f"{word} at all 2 slews"


def test_miller_sign_mixed_over_slews(build, tmp_path):
    p = results.path_for(HDLL, CORNER, "plain", "inv_8", build / "results")
    d = json.loads(p.read_text())
    for r in d["pins"]["A"]["records"]:
        if r["edge"] == "fall" and r["slew_ns"] == 20.0:
            r["total_pF"] = r["static_pF"] - 1e-4
            r["miller_pF"] = r["total_pF"] - r["static_pF"]
    p.write_text(json.dumps(d))
    _, md, _ = run_report(tmp_path)
    part = md.split("## Static and Miller parts", 1)[1].split(f"### {HDLL}, plain", 1)[1].split("\n## ", 1)[0]
    rows = {(r[0], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    r = rows[("inv_8", "fall")]
    assert r[8] == "positive" and r[12] == "negative"
    ref = characterise.edge_rule(inputs.settings()["pincap"], "fall")[0]
    assert r[13] == f"positive at {ref:g} ns; negative at 20 ns"


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor,word", [(0.0, None), (0.5, None), (1.0, None), (1.5, "sign"), (40.0, "sign")])
def test_miller_sign_stands_only_beyond_resolution(sign, factor, word):
    res = 2e-5
    got = report.miller_sign(sign * factor * res, res)
    want = ("positive" if sign > 0 else "negative") if word else "zero within resolution"
    assert got == want


@pytest.mark.parametrize("total,static", [(4.1e-3, 4.0e-3), (4.0e-3, 4.1e-3), (-1e-4, 3e-3)])
def test_miller_resolution_is_convergence_rel_of_total_and_static(total, static):
    rel = inputs.limits()["measure"]["convergence_rel"]
    assert rel == 0.005   # the specification, section 5.5: 0.5 %
    assert report.miller_resolution(total, static, rel) == pytest.approx(rel * (abs(total) + abs(static)))


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_report_states_miller_sign_only_beyond_its_bound(build, tmp_path, sign, factor):
    """Miller parts on both sides of the bound rel x (|total| + |static|), of both signs."""
    rel = inputs.limits()["measure"]["convergence_rel"]
    base = 2e-3
    m = sign * factor * rel * 2 * base
    write_cell(build / "results", HD, "extracted", "inv_8", base=base,
               miller={"A": {("rise", "-"): m, ("fall", "-"): m}})
    _, md, _ = run_report(tmp_path)
    part = md.split("## Static and Miller parts", 1)[1].split(f"### {HD}, extracted", 1)[1].split("###", 1)[0]
    rows = {(r[0], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    bound = rel * (abs(base + m) + base) * 1e3
    for edge in ("rise", "fall"):
        r = rows[("inv_8", edge)]
        if factor > 1:
            word = "positive" if sign > 0 else "negative"
            assert r[8] == word and r[12] == word and r[13] == f"{word} at all 2 slews", r
        else:
            want = f"zero within resolution (bound {bound:.3g} fF)"
            assert r[8] == want and r[12] == want, r
            assert r[13].startswith("zero within resolution at ") and f"(bound {bound:.3g} fF)" in r[13], r
        assert r[7] == f"{m * 1e3:+.3g}"


def test_miller_part_of_a_millionth_fF_has_no_sign(build, tmp_path):
    write_cell(build / "results", HDLL, "plain", "buf_1", miller={"A": {("rise", "-"): 1e-9, ("fall", "-"): -1e-9}})
    _, md, _ = run_report(tmp_path)
    part = md.split("## Static and Miller parts", 1)[1].split(f"### {HDLL}, plain", 1)[1].split("\n## ", 1)[0]
    rows = {(r[0], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
    for edge in ("rise", "fall"):
        assert rows[("buf_1", edge)][8].startswith("zero within resolution (bound ")
        assert "positive" not in rows[("buf_1", edge)][13] and "negative" not in rows[("buf_1", edge)][13]


# ---------------------------------------------------------------- hdll versus hd ratio
def test_ratio_is_hdll_over_hd():
    assert report.ratio(2.0, 1.0) == pytest.approx(2.0)
    assert report.ratio(1.0, 2.0) == pytest.approx(0.5)
    assert report.ratio(None, 1.0) is None and report.ratio(1.0, None) is None and report.ratio(1.0, 0.0) is None


@pytest.mark.parametrize("hdll_base,hd_base", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_hdll_versus_hd_table_both_orders(build, tmp_path, hdll_base, hd_base):
    write_cell(build / "results", HDLL, "plain", "inv_8", base=hdll_base, miller={"A": {}})
    for kind in ("plain", "extracted"):
        write_cell(build / "results", HD, kind, "inv_8", base=hd_base)
    _, md, _ = run_report(tmp_path)
    sec = md.split("## hdll versus hd, pin by pin (fF)", 1)[1].split("\n## ", 1)[0]
    for kind in ("plain", "extracted"):
        part = sec.split(f"### hdll plain against hd {kind}", 1)[1].split("###", 1)[0]
        rows = {(r[0], r[1], r[2]): r for r in rows_of("## x\n" + part, "## x")[1:]}
        r = rows[("inv_8", "A", "capacitance")]
        hdll_c, hd_c = float(r[3]), float(r[4])
        assert hdll_c == pytest.approx((hdll_base + 1e-4) * 1e3, abs=1e-4)
        assert hd_c == pytest.approx((hd_base + 1e-4) * 1e3, abs=1e-4)
        assert float(r[5]) == pytest.approx(hdll_c / hd_c, abs=1e-3)
        assert (float(r[5]) > 1) == (hdll_base > hd_base)


# ---------------------------------------------------------------- per-item errors for the histograms
@pytest.mark.parametrize("kipin,ref", [(0.011, 0.010), (0.010, 0.011)])
def test_item_errors_sign_is_kipin_minus_reference(kipin, ref):
    e = report.item_errors("ac", [{"library": HD, "kind": "plain", "corner": CORNER, "part": "static",
                                   "reference_pF": ref, "kipin_pF": kipin}], CORNER)
    assert e == {f"{HD} plain static": [pytest.approx((kipin - ref) / ref)]}
    d = report.item_errors("direct", [{"library": HD, "analysis": "min", "spice_ns": ref, "sta_ns": kipin}], CORNER)
    assert d == {f"{HD} min": [pytest.approx((kipin - ref) / ref)]}


def test_item_errors_leave_out_other_corners():
    items = [{"library": HD, "kind": "plain", "corner": "ss_n40C_1v44", "error": 0.5},
             {"library": HD, "kind": "plain", "corner": CORNER, "error": -0.1}]
    assert report.item_errors("shipped", items, CORNER) == {f"{HD} plain": [-0.1]}


# ---------------------------------------------------------------- error statistics (pandas)
def stats_of(errors: list, attrs: list | None = None) -> dict:
    items = [{"library": HD, "kind": "plain", "corner": CORNER, "cell": f"c{i}", "pin": "A",
              "attr": (attrs or ["capacitance"] * len(errors))[i], "error": e} for i, e in enumerate(errors)]
    st = report.error_stats(report.item_frame("shipped", items, CORNER, {HD: "extracted"}))
    return {r["attribute"]: r for r in st.to_dict("records")}


@pytest.mark.parametrize("errors,worst,where", [
    ([-0.09, 0.02, 0.05], -0.09, "c0"),     # the largest |error| is negative: a largest-signed pick gives +0.05
    ([0.09, -0.02, -0.05], 0.09, "c0"),     # the largest |error| is positive: a least-signed pick gives -0.05
])
@pytest.mark.parametrize("reverse", [False, True])
def test_error_stats_worst_is_largest_magnitude_in_either_order(errors, worst, where, reverse):
    es = list(reversed(errors)) if reverse else errors
    cells = [f"c{errors.index(e)}" for e in es]
    items = [{"library": HD, "kind": "plain", "corner": CORNER, "cell": c, "attr": "capacitance", "error": e}
             for c, e in zip(cells, es)]
    st = report.error_stats(report.item_frame("shipped", items, CORNER, {}))
    assert len(st) == 1
    r = st.iloc[0]
    assert r["items"] == 3 and r["without a figure"] == 0
    assert r["worst error"] == pytest.approx(worst)
    assert r["worst at"] == f"cell {where}"
    assert r["median |error|"] == pytest.approx(0.05)


@pytest.mark.parametrize("errors", [[0.05, -0.05], [-0.05, 0.05]])
def test_error_stats_tie_does_not_depend_on_order(errors):
    assert stats_of(errors)["capacitance"]["worst error"] == pytest.approx(0.05)


def test_error_stats_group_by_library_kind_and_attribute():
    items = [{"library": lib, "kind": kind, "corner": CORNER, "cell": "inv_2", "attr": a, "error": e}
             for lib, kind, a, e in ((HD, "plain", "capacitance", 0.10), (HD, "plain", "capacitance", -0.30),
                                     (HD, "plain", "rise_capacitance", 0.20), (HD, "extracted", "capacitance", 0.01),
                                     (HDLL, "plain", "capacitance", -0.04), (HDLL, "plain", "capacitance", None))]
    items.append({"library": HD, "kind": "plain", "corner": "ss_n40C_1v44", "attr": "capacitance", "error": 9.0})
    st = report.error_stats(report.item_frame("shipped", items, CORNER, {}))
    got = {(r["library"], r["kind"], r["attribute"]): (r["items"], r["without a figure"], r["median |error|"],
                                                        r["worst error"]) for r in st.to_dict("records")}
    assert got == {(HD, "extracted", "capacitance"): (1, 0, pytest.approx(0.01), pytest.approx(0.01)),
                   (HD, "plain", "capacitance"): (2, 0, pytest.approx(0.20), pytest.approx(-0.30)),
                   (HD, "plain", "rise_capacitance"): (1, 0, pytest.approx(0.20), pytest.approx(0.20)),
                   (HDLL, "plain", "capacitance"): (1, 1, pytest.approx(0.04), pytest.approx(-0.04))}


def test_item_frame_kind_and_attribute_per_gate():
    direct = report.item_frame("direct", [{"library": HD, "corner": CORNER, "cell": "inv_8", "analysis": "max",
                                           "spice_ns": 0.1, "sta_ns": 0.11}], CORNER, {HD: "extracted"})
    assert direct.iloc[0][["kind", "attribute"]].tolist() == ["extracted (written)", "max"]
    assert direct.iloc[0]["error"] == pytest.approx(0.1)
    ac = report.item_frame("ac", [{"library": HD, "kind": "plain", "corner": CORNER, "part": "static",
                                   "reference_pF": 0.01, "kipin_pF": 0.009}], CORNER, {HD: "extracted"})
    assert ac.iloc[0][["kind", "attribute"]].tolist() == ["plain", "static"]
    assert ac.iloc[0]["error"] == pytest.approx(-0.1)


def test_report_shows_error_statistics_per_gate(build, tmp_path):
    write_record(build, "shipped", "7.1", True, [
        {"library": HD, "kind": "plain", "corner": CORNER, "cell": c, "pin": "A", "attr": "capacitance",
         "kipin_pF": 1.0, "shipped_pF": 1.0, "error": e} for c, e in (("inv_2", 0.02), ("inv_8", -0.12), ("buf_1", 0.07))])
    _, md, _ = run_report(tmp_path)
    sec = md.split("## Error statistics per library, netlist kind and attribute", 1)[1].split("\n## ", 1)[0]
    part = sec.split("### 7.1 shipped tables", 1)[1].split("###", 1)[0]
    head, *rows = rows_of("## x\n" + part, "## x")
    assert head == list(report.tables.STAT_COLUMNS)
    assert rows == [[HD, "plain", "capacitance", "3", "0", "7.00 %", "-12.00 %", "cell inv_8 pin A"]]
    for title in ("7.2 independent AC run", "7.3 direct transistor runs", "7.4 whole timed paths",
                  "7.5 NLDM tables against own simulations"):
        assert "| library | kind | attribute |" in sec.split(f"### {title}", 1)[1].split("###", 1)[0], title


# ---------------------------------------------------------------- the hdll-versus-hd join (pandas)
@pytest.mark.parametrize("a,b", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_hdll_vs_hd_join_on_cell_and_pin(a, b):
    hdll = tables.pin_frame([("nand2_1", 0, "A", {"capacitance": a, "rise_capacitance": a, "fall_capacitance": a}),
                             ("nand2_1", 0, "B", {"capacitance": a}),
                             ("inv_2", 1, "A", {"capacitance": b})])
    hd = tables.pin_frame([("inv_2", 1, "A", {"capacitance": a}),
                           ("nand2_1", 0, "B", {"capacitance": b}),
                           ("nand2_1", 0, "C", {"capacitance": b})])
    j = report.hdll_vs_hd(hdll, hd)
    caps = j[j["attribute"] == "capacitance"]
    assert list(zip(caps["cell"], caps["pin"])) == [("nand2_1", "A"), ("nand2_1", "B"), ("nand2_1", "C"),
                                                    ("inv_2", "A")]
    r = {(c, p): x for c, p, x in zip(caps["cell"], caps["pin"], caps["ratio"])}
    assert r[("nand2_1", "B")] == pytest.approx(a / b) and r[("inv_2", "A")] == pytest.approx(b / a)
    assert math.isnan(r[("nand2_1", "A")]) and math.isnan(r[("nand2_1", "C")])   # one side only: absent
    rise = j[(j["attribute"] == "rise_capacitance") & (j["pin"] == "A") & (j["cell"] == "nand2_1")].iloc[0]
    assert rise["hdll"] == a and math.isnan(rise["hd"]) and math.isnan(rise["ratio"])


def test_range_widened_to_nominal_shown_by_pin(build, tmp_path):
    """The edges whose range was widened to the nominal (section 5.3) are shown; a results file
    without the key (made before it) reads "not recorded"; records without delay_effective_pF read."""
    for cell, wide in (("inv_8", ["fall"]), ("inv_2", [])):
        p = results.path_for(HD, CORNER, "extracted", cell, build / "results")
        d = json.loads(p.read_text())
        d["pins"]["A"]["range_widened_to_nominal"] = wide
        d["pins"]["A"]["records"][0]["delay_effective_pF"] = 1e-3
        p.write_text(json.dumps(d))
    rc, md, _ = run_report(tmp_path)
    assert rc in (0, 1) and md
    part = md.split("## Pin capacitance (fF)", 1)[1].split(f"### {HD}, extracted\n", 1)[1].split("\n### ", 1)[0]
    rows = {(r[0], r[1]): r for r in rows_of("start" + part, "start")[1:]}
    assert rows[("inv_8", "A")][8] == "fall"
    assert rows[("inv_2", "A")][8] == "none"
    assert rows[("buf_1", "A")][8] == "not recorded"
