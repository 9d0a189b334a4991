"""The independent AC gate (the specification, section 7.2): verdict, inputs, and ngspice runs."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from kipin import inputs, results
from kipin.errors import KipinError, RunFailed
from kipin.gates import ac, record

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
            p["records"].append({"state": state, "switching": True, "edge": edge, "slew_ns": slew,
                                 "static_pF": st if slew == QS else 2 * st, "total_pF": tot if slew == QS else 3 * tot,
                                 "miller_pF": tot - st, "halvings": 1})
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
                                    "no-quasi-static", "duplicate", "string-figure"])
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
        p.write_text(json.dumps(data))
    v = judge(ref, ac.load_kipin(sorted(ref), tmp_path, QS))
    assert not v.ok, v.text()
    assert {i.key.library for i in v.items if not i.ok} == {HDLL}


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
    passing, with both parts of every pin, state and edge of every library, kind and cell."""
    st = record.status("ac")
    assert st.state == "ok", f"the 7.2 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    items = st.record["items"]
    assert items and all(it["ok"] for it in items)
    for lib, corner, kind, cells in ac.groups():
        for cell in cells:
            for pin in ac.kit.cell_info(lib, cell).inputs:
                got = {(it["edge"], it["part"]) for it in items
                       if (it["library"], it["corner"], it["kind"], it["cell"], it["pin"]) == (lib, corner, kind, cell, pin)}
                assert got == {(e, part) for e in ("rise", "fall") for part in ac.PARTS}, (lib, kind, cell, pin)
