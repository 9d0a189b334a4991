"""The independent AC gate (the specification, section 7.2): deck plan, verdict, inputs, and ngspice runs."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from kipin import inputs, results
from kipin.errors import KipinError, RunFailed
from kipin.gates import ac, ac_plan, ac_run, ac_verdict, record
from kipin.netlists import kit
from kipin.states import combinational_states

LIM = inputs.limits()
REL = LIM["accuracy"]["ac_rel"]
ABS_FF = LIM["accuracy"]["ac_abs_fF"]
ABS_PF = ABS_FF * 1e-3
QS = LIM["measure"]["quasi_static_slew_ns"]
HD, HDLL, TT = "sky130_fd_sc_hd", "sky130_fd_sc_hdll", "tt_025C_1v80"
EPS = 1e-3   # share of the bound by which a planted figure lies past (or inside) the limit


def key(lib=HD, kind="plain", cell="inv_8", pin="A", state="-", edge="rise"):
    return ac.Key(lib, TT, kind, cell, pin, state, edge)


# reference (pF): a large item (relative term of the bound decides) and small ones (absolute term)
BIG = 0.018        # 5% of it is 0.9 fF > 0.05 fF
SMALL = 0.0005     # 5% of it is 0.025 fF < 0.05 fF


def planted_reference():
    ref = {}
    for lib, kind in ((HD, "plain"), (HD, "extracted"), (HDLL, "plain")):
        for edge in ("rise", "fall"):
            ref[key(lib, kind, "inv_8", "A", "-", edge)] = {"static": BIG * 0.8, "total": BIG}
            for pin, state in (("A", "B=1"), ("B", "A=1"), ("A", "B=0")):
                ref[key(lib, kind, "nand2_1", pin, state, edge)] = {"static": SMALL, "total": SMALL * 1.2}
            # three-state: the output disabled at its z_start level on both edges of A
            ref[key(lib, kind, "einvp_1", "A", "TE=0,Z=1", edge)] = {"static": BIG * 0.07, "total": BIG * 0.065}
        # TE's enabling edge (output starts disabled at its z_start level) and disabling edge
        ref[key(lib, kind, "einvp_1", "TE", "A=1,Z=1", "rise")] = {"static": BIG * 0.11, "total": BIG * 0.12}
        ref[key(lib, kind, "einvp_1", "TE", "A=1", "fall")] = {"static": BIG * 0.11, "total": BIG * 0.11}
    return ref


def exact(ref):
    return {k: dict(v) for k, v in ref.items()}


def bound(refval):
    return max(REL * abs(refval), ABS_PF)


def judge(ref, kip):
    return ac.verdict(ref, kip, REL, ABS_FF)


# ---------------------------------------------------------------- pure verdict
def test_exact_figures_pass():
    ref = planted_reference()
    v = judge(ref, exact(ref))
    assert v.ok, v.text()
    assert len(v.items) == 2 * len(ref)
    assert all(i.ok for i in v.items)


@pytest.mark.parametrize("part", ["static", "total"])
@pytest.mark.parametrize("side", [+1, -1])            # Kipin too high, too low
@pytest.mark.parametrize("which", ["relative", "absolute"])
def test_just_past_the_limit_fails_and_just_inside_passes(part, side, which):
    ref = planted_reference()
    k = key(HD, "extracted", "inv_8") if which == "relative" else key(HDLL, "plain", "nand2_1", "B", "A=1", "fall")
    r = ref[k][part]
    b = bound(r)
    if which == "relative":
        assert b == pytest.approx(REL * r) and b > ABS_PF
    else:
        assert b == ABS_PF and REL * r < ABS_PF
    for factor, want in ((1 + EPS, False), (1 - EPS, True)):
        kip = exact(ref)
        kip[k][part] = r + side * b * factor
        v = judge(ref, kip)
        assert v.ok is want, v.text()
        bad = [i for i in v.items if not i.ok]
        if not want:
            assert [(i.key, i.part) for i in bad] == [(k, part)]
            assert v.worst.key == k and v.worst.part == part
            assert "FAIL" in v.text() and k.label() in v.message


@pytest.mark.parametrize("side", [+1, -1])
def test_one_item_fails_while_all_others_pass(side):
    """Each single kind/pin/state/edge/part planted past the limit fails the whole gate."""
    ref = planted_reference()
    for k in ref:
        for part in ac.PARTS:
            kip = exact(ref)
            # every other item is close to (but inside) its limit on the opposite side
            for k2 in ref:
                for p2 in ac.PARTS:
                    kip[k2][p2] = ref[k2][p2] - side * 0.9 * bound(ref[k2][p2])
            kip[k][part] = ref[k][part] + side * (1 + EPS) * bound(ref[k][part])
            v = judge(ref, kip)
            assert not v.ok
            assert [(i.key, i.part) for i in v.items if not i.ok] == [(k, part)]
            assert (v.worst.key, v.worst.part) == (k, part)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_greatest_error_relative_to_bound(order):
    """Unequal errors in both orders: the worst is the larger one (fails if max became min)."""
    ref = planted_reference()
    ka, kb = key(HD, "plain", "inv_8", "A", "-", "rise"), key(HDLL, "plain", "nand2_1", "A", "B=1", "fall")
    for scale, ok in ((0.5, True), (1.5, False)):
        kip = exact(ref)
        big, small = (ka, kb) if order == 0 else (kb, ka)
        kip[big]["total"] = ref[big]["total"] + 0.9 * scale * bound(ref[big]["total"])
        kip[small]["total"] = ref[small]["total"] - 0.6 * scale * bound(ref[small]["total"])
        v = judge(ref, kip)
        assert v.ok is ok, v.text()
        assert (v.worst.key, v.worst.part) == (big, "total")
        assert v.worst.ratio == pytest.approx(0.9 * scale)


def test_reference_uncertainty_makes_an_edge_case_undecided():
    ref = planted_reference()
    k = key()
    r = ref[k]["total"]
    b = bound(r)
    ref[k]["total"] = ac.RefFigure(r, 0.02 * b, 0.0, (0.36, 1.44), 401)
    kip = exact({kk: {p: (x.value_pF if isinstance(x, ac.RefFigure) else x) for p, x in vv.items()} for kk, vv in ref.items()})
    kip[k]["total"] = r + 0.99 * b              # inside the bound, but not by the uncertainty
    v = judge(ref, kip)
    assert not v.ok and "undecided" in v.worst.note
    kip[k]["total"] = r + 0.97 * b              # inside by more than the uncertainty
    assert judge(ref, kip).ok


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "0.018", True, "missing-part"])
def test_unusable_kipin_figure_fails(bad):
    ref = planted_reference()
    kip = exact(ref)
    k = key(HD, "extracted", "nand2_1", "A", "B=0", "fall")
    if bad == "missing-part":
        del kip[k]["static"]
    else:
        kip[k]["static"] = bad
    v = judge(ref, kip)
    assert not v.ok and v.worst.key == k and v.worst.part == "static"


def test_missing_record_reason_and_extra_record_fail():
    ref = planted_reference()
    kip = exact(ref)
    k = key(HDLL, "plain", "inv_8", "A", "-", "fall")
    del kip[k]
    v = judge(ref, kip)
    assert not v.ok and "no record" in v.message
    kip = exact(ref)
    kip[k] = "no results for this cell"
    v = judge(ref, kip)
    assert not v.ok and "no results for this cell" in v.message
    kip = exact(ref)
    kip[key(HD, "plain", "inv_8", "A", "B=1", "rise")] = {"static": BIG, "total": BIG}
    v = judge(ref, kip)
    assert not v.ok and "without a reference item" in v.text()


def test_empty_reference_fails():
    assert not judge({}, {}).ok


# ---------------------------------------------------------------- Kipin's results files
def _results_json(lib, kind, cell, recs):
    pins = {}
    for (pin, state, edge), (st, tot) in recs.items():
        p = pins.setdefault(pin, {"direction": "input", "records": [], "skipped": []})
        for slew in (0.1, QS):
            s, t = (st, tot) if slew == QS else (2 * st, 3 * tot)
            p["records"].append({"state": state, "switching": True, "edge": edge, "slew_ns": slew,
                                 "static_pF": s, "total_pF": t, "miller_pF": t - s, "halvings": 1})
    pins["Y"] = {"direction": "output", "function": "(!A)"}
    return {"library": lib, "corner": TT, "kind": kind, "cell": cell, "cell_name": cell, "area": 1.0,
            "pins": pins, "failed": []}


def _write_planted(root, ref):
    groups = {}
    for k, v in ref.items():
        groups.setdefault((k.library, k.kind, k.cell), {})[(k.pin, k.state, k.edge)] = (v["static"], v["total"])
    for (lib, kind, cell), recs in groups.items():
        results.save(_results_json(lib, kind, cell, recs), root)


def test_results_files_round_trip_and_pass(tmp_path):
    ref = planted_reference()
    _write_planted(tmp_path, ref)
    kip = ac.load_kipin(sorted(ref), tmp_path, QS)
    v = judge(ref, kip)
    assert v.ok, v.text()


def test_missing_results_file_fails(tmp_path):
    ref = planted_reference()
    _write_planted(tmp_path, ref)
    results.path_for(HD, TT, "extracted", "nand2_1", tmp_path).unlink()
    v = judge(ref, ac.load_kipin(sorted(ref), tmp_path, QS))
    assert not v.ok and "run the characterisation first" in v.message
    assert {i.key.cell for i in v.items if not i.ok} == {"nand2_1"}


@pytest.mark.parametrize("garble", ["not-json", "truncated", "empty", "list", "wrong-cell", "no-records",
                                    "no-quasi-static", "duplicate", "string-figure", "miller-flipped",
                                    "miller-abs"])
def test_garbled_results_file_fails(tmp_path, garble):
    ref = planted_reference()
    _write_planted(tmp_path, ref)
    p = results.path_for(HDLL, TT, "plain", "inv_8", tmp_path)
    data = json.loads(p.read_text())
    if garble == "not-json":
        p.write_text("{not json")
    elif garble == "truncated":
        p.write_text(p.read_text()[: len(p.read_text()) // 2])
    elif garble == "empty":
        p.write_text("")
    elif garble == "list":
        p.write_text("[]")
    else:
        recs = data["pins"]["A"]["records"]
        if garble == "wrong-cell":
            data["cell"] = "inv_2"
        elif garble == "no-records":
            del data["pins"]["A"]["records"]
        elif garble == "no-quasi-static":
            data["pins"]["A"]["records"] = [r for r in recs if r["slew_ns"] != QS]
        elif garble == "duplicate":
            recs.append(dict(recs[-1]))
        elif garble == "string-figure":
            for r in recs:
                r["total_pF"] = str(r["total_pF"])
        elif garble == "miller-flipped":     # one record's Miller part with the sign not measured
            recs[0]["miller_pF"] = -recs[0]["miller_pF"]
        elif garble == "miller-abs":         # a Miller part under zero forced positive (not the QS record)
            assert recs[0]["slew_ns"] != QS
            recs[0]["static_pF"] = recs[0]["total_pF"] * 1.25
            recs[0]["miller_pF"] = abs(recs[0]["total_pF"] - recs[0]["static_pF"])
        p.write_text(json.dumps(data))
    v = judge(ref, ac.load_kipin(sorted(ref), tmp_path, QS))
    assert not v.ok, v.text()
    assert {i.key.library for i in v.items if not i.ok} == {HDLL}
    if garble.startswith("miller-"):     # refused by the results' reader, not by the comparison
        assert "miller_pF" in v.text() and "is not total_pF - static_pF" in v.text(), v.text()


def test_skipped_state_fails_with_its_reason(tmp_path):
    ref = planted_reference()
    _write_planted(tmp_path, ref)
    p = results.path_for(HD, TT, "plain", "nand2_1", tmp_path)
    data = json.loads(p.read_text())
    data["pins"]["A"]["records"] = [r for r in data["pins"]["A"]["records"] if r["state"] != "B=0"]
    data["pins"]["A"]["skipped"] = [{"state": "B=0", "reason": "planted reason"}]
    p.write_text(json.dumps(data))
    v = judge(ref, ac.load_kipin(sorted(ref), tmp_path, QS))
    assert not v.ok and "planted reason" in v.message


def test_gate_stops_when_results_are_missing(tmp_path):
    with pytest.raises(KipinError, match="run the characterisation first"):
        ac.run_gate(tmp_path / "none")


# ---------------------------------------------------------------- ngspice text output
NAMES = ["imag(vp1#branch)", "imag(vp2#branch)"]


def _wrdata_text(blocks=3, rows=3):
    out = []
    for b in range(blocks):
        out.append(" frequency       " + "  ".join(NAMES))
        for r in range(rows):
            out.append(f" {10 ** (5 + r):.8e} {-1e-9 * (b + 1):.8e} {-2e-9:.8e}")
    return "\n".join(out) + "\n"


def test_read_wrdata_reads_a_whole_file(tmp_path):
    p = tmp_path / "w0_ac.txt"
    p.write_text(_wrdata_text())
    a = ac.read_wrdata(p, NAMES, 3, 3)
    assert a.shape == (3, 3, 3) and a[2, 1, 1] == pytest.approx(-3e-9)


@pytest.mark.parametrize("garble", ["missing", "truncated", "cut-row", "extra", "header", "number", "nan"])
def test_read_wrdata_rejects_garbled_output(tmp_path, garble):
    p = tmp_path / "w0_ac.txt"
    text = _wrdata_text()
    lines = text.splitlines()
    if garble == "truncated":
        text = "\n".join(lines[:-2]) + "\n"
    elif garble == "cut-row":
        text = "\n".join(lines[:-1] + [lines[-1][:30]]) + "\n"
    elif garble == "extra":
        text = text + lines[-1] + "\n"
    elif garble == "header":
        text = text.replace("imag(vp2#branch)", "imag(vp3#branch)", 1)
    elif garble == "number":
        text = text.replace("-2.00000000e-09", "-2.0000000xe-09", 1)
    elif garble == "nan":
        text = text.replace("-2.00000000e-09", "nan", 1)
    if garble != "missing":
        p.write_text(text)
    with pytest.raises(RunFailed):
        ac.read_wrdata(p, NAMES, 3, 3)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("KIPIN_CACHE", str(tmp_path / "cache"))   # no finished run to read instead
    with pytest.raises(RunFailed, match="ngspice is not on PATH"):
        ac.ngspice()
    with pytest.raises(RunFailed, match="ngspice is not on PATH"):
        ac.reference_group(HD, TT, "plain", ["inv_8"], tmp_path / "run")


def test_thresholds_read_from_the_shipped_header():
    for lib in (HD, HDLL):
        th = ac.thresholds(lib, TT)
        assert th == ac.shipped_thresholds(lib, TT)
        assert th["rise"] == (pytest.approx(0.2), pytest.approx(0.8))


def test_thresholds_of_an_unknown_kit_fail():
    with pytest.raises(KipinError):
        ac.thresholds("nokit", TT)


# ---------------------------------------------------------------- deck plan
EINVP_IN, EINVP_OUT, EINVP_TS = ["A", "TE"], {"Z": "(!A)"}, {"Z": "(TE')"}
NEW_CELLS = ("mux2i_1", "a22oi_1", "xor2_1", "einvp_1")


def _one(items, pin, state, part, edges=None):
    got = [it for it in items if (it.pin, it.state, it.part) == (pin, state, part)
           and (edges is None or it.edges == edges)]
    assert len(got) == 1, [(it.pin, it.state, it.part, it.edges) for it in items]
    return got[0]


# (pin, state, edges, static held level, total pull level, total z checks (output, pin level, level))
THREE_STATE_CASES = {
    # A with the output disabled on both edges at its z_start level 1: held there (static), tied
    # there by z_hold_ohm and checked at both rails (total)
    "z_start held": ("A", "TE=0,Z=1", ("rise", "fall"), 1, 1, (("Z", 0, 1), ("Z", 1, 1))),
    "z_start held 0": ("A", "TE=0,Z=0", ("rise", "fall"), 0, 0, (("Z", 0, 0), ("Z", 1, 0))),
    # TE's enabling edge: the output starts disabled at its z_start level, driven to !A = 0 at the end
    "enable edge": ("TE", "A=1,Z=1", ("rise",), 1, 1, (("Z", 0, 1),)),
    "enable edge 0": ("TE", "A=0,Z=0", ("rise",), 0, 0, (("Z", 0, 0),)),
    # TE's disabling edge: driven to !A at the start, floating at that level at the end
    "disable edge": ("TE", "A=1", ("fall",), 0, 0, (("Z", 0, 0),)),
    "disable edge 1": ("TE", "A=0", ("fall",), 1, 1, (("Z", 0, 1),)),
}


@pytest.mark.parametrize("case", sorted(THREE_STATE_CASES))
def test_deck_plan_of_each_three_state_kind(case):
    pin, state, edges, held, pull, checks = THREE_STATE_CASES[case]
    items = ac_plan.pin_items("einvp_1", EINVP_IN, EINVP_OUT, EINVP_TS)
    st = _one(items, pin, state, "static")
    tot = _one(items, pin, state, "total")
    assert st.edges == edges and tot.edges == edges
    assert st.held == {"Z": held} and not st.pull and not st.z_checks
    assert tot.pull == {"Z": pull} and tot.z_checks == checks and not tot.held
    lines = ac_plan.output_lines(tot, 1.8, 0.005, 3.2e9)
    assert lines == [f"Cl{tot.index}_z {tot.outputs['Z']} 0 0.005p",
                     f"Rz{tot.index}_z {tot.outputs['Z']} {'tie_hi' if pull else 'tie_lo'} 3200000000.0"]
    assert ac_plan.output_lines(st, 1.8, 0.005, 3.2e9) == [f"Vh{st.index}_z {st.outputs['Z']} 0 dc {1.8 * held!r}"]


def test_deck_plan_of_a_driven_three_state_output_is_a_plain_one():
    """A with TE=1: static held at !A's start level per edge, total free without a resistor, one item."""
    items = ac_plan.pin_items("einvp_1", EINVP_IN, EINVP_OUT, EINVP_TS)
    assert _one(items, "A", "TE=1", "static", ("rise",)).held == {"Z": 1}
    assert _one(items, "A", "TE=1", "static", ("fall",)).held == {"Z": 0}
    tot = _one(items, "A", "TE=1", "total")
    assert tot.edges == ("rise", "fall") and not tot.pull and not tot.z_checks
    assert ac_plan.output_lines(tot, 1.8, 0.005, 3.2e9) == [f"Cl{tot.index}_z {tot.outputs['Z']} 0 0.005p"]


@pytest.mark.parametrize("lib", [HD, HDLL])
@pytest.mark.parametrize("cell", NEW_CELLS)
def test_deck_plan_covers_every_state_edge_and_part_once(lib, cell):
    info = kit.cell_info(lib, cell)
    items = ac_plan.pin_items(cell, info.inputs, info.outputs, info.three_state)
    got = [(it.pin, it.state, e, it.part) for it in items for e in it.edges]
    want = [(pin, s.label(), e, part) for pin in info.inputs
            for s in combinational_states(info.inputs, info.outputs, pin, info.three_state)
            for e in s.edges for part in ac.PARTS]
    assert sorted(got) == sorted(want) and len(got) == len(set(got))
    assert [it.index for it in items] == list(range(1, len(items) + 1))
    assert all(it.pull == {} for it in items) == (not info.three_state)


@pytest.mark.parametrize("lib", [HD, HDLL])
def test_deck_of_einvp_holds_and_ties_its_disabled_output(lib, tmp_path):
    conf = ac.settings()
    p = ac.plan(lib, TT, "plain", ["einvp_1"], tmp_path, conf)
    deck = p.deck
    for it in p.items:
        for line in ac_plan.output_lines(it, p.vdd, LIM["measure"]["output_load_pF"], conf["z_hold_ohm"]):
            assert line in deck.splitlines(), line
    assert sum(line.startswith("Rz") for line in deck.splitlines()) == sum(len(it.pull) for it in p.items) == 8
    assert "rails_op.txt" in deck


def test_plan_of_one_pin_holds_its_items_alone(tmp_path):
    conf = ac.settings()
    whole = ac_plan.pin_items("einvp_1", EINVP_IN, EINVP_OUT, EINVP_TS)
    p = ac.plan(HD, TT, "plain", ["einvp_1"], tmp_path, conf, pins=["TE"])
    got = [(it.pin, it.state, it.part, it.edges, it.held, it.pull) for it in p.items]
    assert got == [(it.pin, it.state, it.part, it.edges, it.held, it.pull) for it in whole if it.pin == "TE"]
    assert [it.index for it in p.items] == list(range(1, len(p.items) + 1))
    with pytest.raises(KipinError, match="not inputs"):
        ac.plan(HD, TT, "plain", ["einvp_1"], tmp_path, conf, pins=["Q"])


def test_units_are_every_input_pin_of_every_cell():
    for lib in (HD, HDLL):
        assert ac.units(lib, list(NEW_CELLS)) == [(c, p) for c in NEW_CELLS for p in kit.cell_info(lib, c).inputs]


@pytest.mark.parametrize("change", ["missing", "unknown", "string", "bool", "zero", "even-points", "fraction-half"])
def test_ac_gate_settings_are_all_required_and_checked(change):
    conf = dict(ac.settings())
    if change == "missing":
        del conf["z_hold_ohm"]
    elif change == "unknown":
        conf["z_hold"] = 1e9
    elif change == "string":
        conf["z_hold_ohm"] = "3.2e9"
    elif change == "bool":
        conf["z_level_fraction"] = True
    elif change == "zero":
        conf["z_hold_ohm"] = 0
    elif change == "even-points":
        conf["points"] = 400
    elif change == "fraction-half":
        conf["z_level_fraction"] = 0.5
    with pytest.raises(KipinError, match=r"\[ac_gate\]"):
        ac_plan.check_settings(conf, Path("kipin.toml"))


# ---------------------------------------------------------------- the z level check (pure)
def _tot_item(pin="A", state="TE=0,Z=1"):
    items = ac_plan.pin_items("einvp_1", EINVP_IN, EINVP_OUT, EINVP_TS)
    return _one(items, pin, state, "total")


@pytest.mark.parametrize("side", [+1, -1])
def test_z_level_check_just_inside_passes_and_just_past_fails(side):
    it = _tot_item()
    frac, vdd = 0.01, 1.8
    node = it.outputs["Z"]
    for factor, ok in ((1 - EPS, True), (1 + EPS, False)):
        rails = {(node, 0): vdd, (node, 1): vdd}
        rails[(node, 1)] = vdd + side * factor * frac * vdd
        assert (ac_run.z_level_problems(it, rails, vdd, frac) == []) is ok


def test_z_level_check_without_its_operating_point_fails():
    it = _tot_item("TE", "A=1,Z=1")
    assert ac_run.z_level_problems(it, {}, 1.8, 0.01)
    assert ac_run.z_level_problems(it, {(it.outputs["Z"], 1): 1.8}, 1.8, 0.01)   # the wrong rail only


def test_reference_that_is_a_reason_fails_alone():
    ref = planted_reference()
    k = key(HDLL, "plain", "einvp_1", "TE", "A=1,Z=1", "rise")
    kip = exact(ref)
    ref[k]["total"] = "DC level: Z sits at 1.5 V"
    v = judge(ref, kip)
    assert not v.ok and [(i.key, i.part) for i in v.items if not i.ok] == [(k, "total")]
    assert "DC level" in v.message


@pytest.mark.parametrize("state,edge", [("TE=0,Z=1", "rise"), ("A=1,Z=1", "rise"), ("A=1", "fall")])
def test_missing_three_state_record_fails_alone(tmp_path, state, edge):
    ref = planted_reference()
    _write_planted(tmp_path, ref)
    pin = "A" if state.startswith("TE") else "TE"
    p = results.path_for(HD, TT, "extracted", "einvp_1", tmp_path)
    data = json.loads(p.read_text())
    data["pins"][pin]["records"] = [r for r in data["pins"][pin]["records"] if (r["state"], r["edge"]) != (state, edge)]
    p.write_text(json.dumps(data))
    v = judge(ref, ac.load_kipin(sorted(ref), tmp_path, QS))
    k = key(HD, "extracted", "einvp_1", pin, state, edge)
    assert not v.ok and {i.key for i in v.items if not i.ok} == {k}
    assert "no record" in v.message


def test_worst_by_cell_takes_the_greatest_ratio_in_both_orders():
    ref = planted_reference()
    ka = key(HD, "plain", "einvp_1", "TE", "A=1,Z=1", "rise")
    kb = key(HD, "plain", "einvp_1", "TE", "A=1", "fall")
    for big, small in ((ka, kb), (kb, ka)):
        kip = exact(ref)
        kip[big]["total"] = ref[big]["total"] * 1.04
        kip[small]["total"] = ref[small]["total"] * 1.01
        w = ac_verdict.worst_by_cell(judge(ref, kip))[(HD, "plain", "einvp_1", "TE")]
        assert (w.key, w.part) == (big, "total") and w.ratio == pytest.approx(0.8)


def test_worst_table_names_each_pin_and_a_failing_one():
    ref = planted_reference()
    kip = exact(ref)
    k = key(HDLL, "plain", "einvp_1", "A", "TE=0,Z=1", "fall")
    kip[k]["total"] = ref[k]["total"] * 1.08
    text = ac_verdict.worst_table(judge(ref, kip))
    pins = {(k2.library, k2.kind, k2.cell, k2.pin) for k2 in ref}
    assert len(text.splitlines()) == 1 + len(pins)
    line = [ln for ln in text.splitlines() if f"{HDLL} plain einvp_1 A:" in ln]
    assert len(line) == 1 and "TE=0,Z=1 fall total +8.00%" in line[0] and line[0].endswith("FAIL")


# ---------------------------------------------------------------- ngspice runs
@pytest.fixture(scope="module")
def inv8_run(tmp_path_factory):
    wd = tmp_path_factory.mktemp("ac_inv8")
    conf = ac.settings()
    p = ac.plan(HD, TT, "plain", ["inv_8"], wd, conf)
    ac.run_plan(p, wd)
    return p, wd, ac.reduce(p, wd, conf)


def _gate_area_um2(include: Path, subckt: str, pin: str) -> float:
    """Sum of W*L (um2) of the transistors whose gate is pin, read from the netlist text."""
    text = re.sub(r"\n\+", " ", include.read_text())
    m = re.search(r"^\.subckt\s+" + re.escape(subckt) + r"\b.*?$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    assert m, f"{subckt} not found in {include}"
    suffix = {"": 1.0, "u": 1e-6, "n": 1e-9}

    def um(tok):
        # the kit's model library sets .option scale=1.0u: the value (suffix applied) is in um
        n = re.fullmatch(r"([-+\d.eE]+)([un]?)", tok)
        return float(n.group(1)) * suffix[n.group(2)]

    area = 0.0
    for ln in m.group(1).splitlines():
        f = ln.split()
        if f and f[0][0] in "Xx" and f[2] == pin:
            params = dict(p.split("=", 1) for p in f[6:] if "=" in p)
            area += um(params["w"]) * um(params["l"])
    return area


def test_inv8_reference_against_gate_area_estimate(inv8_run):
    p, wd, ref = inv8_run
    assert p.windows == {"w0": (pytest.approx(0.36), pytest.approx(1.44))}
    nl = ac.kit.netlist(HD, "inv_8", "plain")
    area = _gate_area_um2(Path(nl.include), nl.subckt, "A")
    assert area == pytest.approx(8 * 0.65 * 0.15 + 8 * 1.0 * 0.15)
    estimate_pF = area * 9e-3          # Cox of about 9 fF/um2
    for edge in ("rise", "fall"):
        r = ref[key(edge=edge)]
        for part in ac.PARTS:
            ratio = r[part].value_pF / estimate_pF
            assert 0.5 < ratio < 2.0, (edge, part, r[part].value_pF, estimate_pF)
            assert r[part].uncertainty_pF < 0.1 * bound(r[part].value_pF)
    # quasi-statically the total does not depend on the edge
    assert ref[key(edge="rise")]["total"].value_pF == pytest.approx(ref[key(edge="fall")]["total"].value_pF, rel=1e-9)


def test_truncated_ngspice_output_fails(inv8_run, tmp_path):
    p, wd, _ = inv8_run
    copy = tmp_path / "run"
    shutil.copytree(wd, copy)
    data = copy / "w0_ac.txt"
    lines = data.read_text().splitlines(keepends=True)
    data.write_text("".join(lines[: len(lines) - 3]))
    with pytest.raises(RunFailed):
        ac.reduce(p, copy)
    (copy / "w0_op.txt").unlink()
    with pytest.raises(RunFailed):
        ac.reduce(p, copy)


def test_missing_rails_file_fails(inv8_run, tmp_path):
    p, wd, _ = inv8_run
    copy = tmp_path / "run"
    shutil.copytree(wd, copy)
    (copy / "rails_op.txt").unlink()
    with pytest.raises(RunFailed, match="no data file"):
        ac.reduce(p, copy)


@pytest.fixture(scope="module")
def einvp_run(tmp_path_factory):
    wd = tmp_path_factory.mktemp("ac_einvp")
    conf = ac.settings()
    p = ac.plan(HD, TT, "plain", ["einvp_1"], wd, conf)
    ac.run_plan(p, wd)
    return p, wd, ac.reduce(p, wd, conf)


def test_einvp_reference_has_every_state_edge_and_part(einvp_run):
    """Every state and edge of einvp_1 (three-state) gets both figures; the disabled outputs passed
    their DC level check. The reference's uncertainty (dominated by the difference of f/10 from f
    where the output is tied by z_hold_ohm) stays under a quarter of the bound (0.13 of it at TE
    A=1,Z=1 rise total when the setting came in)."""
    p, wd, ref = einvp_run
    info = kit.cell_info(HD, "einvp_1")
    want = {key(HD, "plain", "einvp_1", pin, s.label(), e) for pin in info.inputs
            for s in combinational_states(info.inputs, info.outputs, pin, info.three_state) for e in s.edges}
    assert set(ref) == want
    for k, parts in ref.items():
        for part in ac.PARTS:
            r = parts[part]
            assert isinstance(r, ac.RefFigure), (k, part, r)
            assert r.value_pF > 0 and r.uncertainty_pF < 0.25 * bound(r.value_pF), (k, part, r)
    rails = ac_run.read_rails(p, wd)
    checked = [(it, c) for it in p.items for c in it.z_checks]
    assert len(checked) == 10
    for it, (o, pin_level, level) in checked:
        assert abs(rails[(it.outputs[o], pin_level)] - level * p.vdd) <= 0.01 * p.vdd


def test_einvp_disabled_output_tied_too_weakly_fails_its_level(tmp_path):
    """With a resistor of 1e12 ohm the cell's leakage sets the disabled output's DC level (0.39 V off
    at 1e11 ohm when the setting came in): every total figure with a tied output becomes a reason."""
    conf = dict(ac.settings(), z_hold_ohm=1e12)
    p = ac.plan(HD, TT, "plain", ["einvp_1"], tmp_path, conf)
    ac.run_plan(p, tmp_path)
    ref = ac.reduce(p, tmp_path, conf)
    tied = {(it.pin, it.state, e) for it in p.items if it.pull for e in it.edges}
    assert len(tied) == 10
    for k, parts in ref.items():
        if (k.pin, k.state, k.edge) in tied:
            assert isinstance(parts["total"], str) and "DC level" in parts["total"], (k, parts["total"])
        else:
            assert isinstance(parts["total"], ac.RefFigure)
        assert isinstance(parts["static"], ac.RefFigure)


def test_ngspice_error_fails(tmp_path):
    conf = ac.settings()
    p = ac.plan(HD, TT, "plain", ["inv_8"], tmp_path, conf)
    p.deck = p.deck.replace("sky130_fd_sc_hd__inv_8\n", "sky130_fd_sc_hd__no_such_cell\n")
    assert "no_such_cell" in p.deck
    with pytest.raises(RunFailed):
        ac.run_plan(p, tmp_path)
        ac.reduce(p, tmp_path, conf)


def test_ac_record_of_the_build_judges_every_cell():
    """The gate itself runs once in the gate step of `make test` (python -m kipin.gates.ac, record
    <build>/gates/ac.json) on the characterisation's results: its record must be of the current run,
    passing, with both parts of every pin, state and edge (kipin.states.combinational_states with the
    cell's three_state functions) of every library, kind and cell."""
    st = record.status("ac")
    assert st.state == "ok", f"the 7.2 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    items = st.record["items"]
    assert items and all(it["ok"] for it in items)
    for lib, corner, kind, cells in ac.groups():
        for cell in cells:
            info = ac.kit.cell_info(lib, cell)
            for pin in info.inputs:
                got = {(it["state"], it["edge"], it["part"]) for it in items
                       if (it["library"], it["corner"], it["kind"], it["cell"], it["pin"]) == (lib, corner, kind, cell, pin)}
                want = {(s.label(), e, part) for s in combinational_states(info.inputs, info.outputs, pin, info.three_state)
                        for e in s.edges for part in ac.PARTS}
                assert got == want, (lib, kind, cell, pin)
