"""The 7.3 reference's own netlists and its kept runs (kipin/gates/refnet.py, kipin/gates/direct.py).

The hdll reference must not rest on Kipin's CDL conversion (so that fault F4, planted in that
conversion, is caught): it reads the kit's CDL itself and picks the narrow-device model from the
kit's bins. Reference runs are kept by a key made from the deck and the contents of Kipin-written
netlists, the same for the same netlist under another build folder.
"""
from __future__ import annotations

import dataclasses
import re

import pytest

from kipin import paths
from kipin.errors import KipinError, RunFailed
from kipin.gates import direct as dg
from kipin.gates import cellnets, common, direct_verdict, spice_ref
from kipin.gates import refnet
from kipin.netlists import kit

HDLL = "sky130_fd_sc_hdll"
SUPPORT = ("inv_2", "buf_1", "nand2_1")


# ---------------------------------------------------------------- the reader
def test_reference_subckts_follow_the_cdl():
    ports, text = refnet.subckt_text(HDLL, "inv_2", "tt")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert lines == ["XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 sa=0.265 sb=0.265 sd=0.28",
                     "XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=2 sa=0.265 sb=0.265 sd=0.28"]
    for cell in SUPPORT + ("inv_8",):
        p, t = refnet.subckt_text(HDLL, cell, "tt")
        assert t.count(".subckt") == 1 and t.rstrip().endswith(f".ends sky130_fd_sc_hdll__{cell}")


def test_narrow_nfet_is_the_special_device_by_the_kits_bins():
    bins = refnet.device_bins("tt")
    narrowest = min(b[2] for b in bins["sky130_fd_pr__nfet_01v8"])
    assert narrowest == pytest.approx(0.42)
    assert refnet.device("nfet_01v8", 0.42, 0.15, "tt") == "sky130_fd_pr__nfet_01v8"
    assert refnet.device("nfet_01v8", 0.36, 0.15, "tt") == "sky130_fd_pr__special_nfet_01v8"
    assert refnet.device("pfet_01v8_hvt", 1.0, 0.18, "tt") == "sky130_fd_pr__pfet_01v8_hvt"
    with pytest.raises(KipinError, match="no bin"):
        refnet.device("nfet_01v8", 0.30, 0.15, "tt")       # below the special device's bins too
    with pytest.raises(KipinError):
        refnet.device("nofet_01v8", 1.0, 0.15, "tt")
    # every narrow nfet of the kit's hdll CDL gets the special device (the kit's CDL has 0.36 um ones)
    path = refnet.cdl_file(HDLL)
    seen = 0
    for name, (_, body) in refnet.read_cdl(str(path)).items():
        if any(re.search(r"nfet_01v8 .*\bw=0\.36\b", ln) for _, ln in body):
            _, text = refnet.subckt_text(HDLL, name.split("__", 1)[1], "tt")
            assert "sky130_fd_pr__special_nfet_01v8 w=0.36" in text
            seen += 1
            if seen == 3:
                break
    assert seen == 3


def test_garbled_cdl_fails(tmp_path):
    good = ".SUBCKT c1 A Y VGND VNB VPB VPWR\nMM1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15\n.ENDS c1\n"
    cases = {
        "noends": ".SUBCKT c1 A Y\nMM1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15\n",
        "twice": good + good,
        "cont": "+ w=1\n" + good,
        "nested": ".SUBCKT c0 A\n" + good,
    }
    for tag, text in cases.items():
        p = tmp_path / f"{tag}.cdl"
        p.write_text(text)
        with pytest.raises(KipinError):
            refnet.read_cdl(str(p))
    p = tmp_path / "good.cdl"
    p.write_text(good + ".SUBCKT c2 A Y\n.ENDS c2\n")
    blocks = refnet.read_cdl(str(p))
    assert blocks["c1"][0] == ("A", "Y", "VGND", "VNB", "VPB", "VPWR") and blocks["c2"][1] == ()
    with pytest.raises(KipinError):
        refnet.read_cdl(str(tmp_path / "missing.cdl"))


def test_bad_device_lines_fail(monkeypatch, tmp_path):
    texts = {
        "nol": ("MM1 Y A VGND VNB nfet_01v8 m=1 w=0.65\n", "has no l"),
        "badw": ("MM1 Y A VGND VNB nfet_01v8 m=1 w=abc l=0.15\n", "not a size"),
        "zerol": ("MM1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0\n", "not positive"),
        "res": ("R1 Y A 1k\n", "not a transistor"),
        "short": ("MM1 Y A VGND nfet_01v8\n", "fewer than 4 nodes"),
        "stray": ("MM1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 junk\n", "not name=value"),
        "none": ("* nothing\n", "no transistors"),
    }
    for tag, (body, msg) in texts.items():
        p = tmp_path / f"{tag}.cdl"
        p.write_text(f".SUBCKT sky130_fd_sc_hdll__x A VGND VNB VPB VPWR Y\n{body}.ENDS sky130_fd_sc_hdll__x\n")
        monkeypatch.setattr(refnet, "cdl_file", lambda lib, p=p: p)
        with pytest.raises(KipinError, match=msg):
            refnet.subckt_text(HDLL, "x", "tt")
    p = tmp_path / "ok.cdl"
    p.write_text(".SUBCKT sky130_fd_sc_hdll__x A VGND VNB VPB VPWR Y\n"
                 "MM1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15\n.ENDS sky130_fd_sc_hdll__x\n")
    monkeypatch.setattr(refnet, "cdl_file", lambda lib: p)
    assert "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1" in refnet.subckt_text(HDLL, "x", "tt")[1]
    with pytest.raises(KipinError, match="no subckt"):
        refnet.subckt_text(HDLL, "y", "tt")


def test_reference_does_not_use_kipins_cdl_conversion(monkeypatch, tmp_path):
    """A bug in kipin.netlists.kit.cdl_to_ngspice does not reach the hdll reference deck."""
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))     # Kipin's converted netlists are written here
    cells = ["inv_2", "nand2_1"]
    nets, text = cellnets.reference_nets(HDLL, cells, "tt")
    assert ".include" not in text and "refnet.py" in text
    real = kit.cdl_to_ngspice

    def broken(name, ports_, body, origin):
        return real(name, ports_, body, origin).replace("l=0.15", "l=0.3")
    monkeypatch.setattr(kit, "cdl_to_ngspice", broken)
    nets2, text2 = cellnets.reference_nets(HDLL, cells, "tt")
    assert "l=0.3" in kit.netlist(HDLL, "inv_2", "plain").include.read_text()   # Kipin's side is broken
    assert str(tmp_path) in str(kit.netlist(HDLL, "inv_2", "plain").include)
    assert text2 == text
    assert {c: n.ports for c, n in nets2.items()} == {c: n.ports for c, n in nets.items()}


def test_hd_reference_includes_the_written_kinds_netlists():
    nets, text = cellnets.reference_nets("sky130_fd_sc_hd", ["inv_2"], "tt")
    assert text.startswith(".include ") and str(nets["inv_2"].include) in text


# ---------------------------------------------------------------- kept reference runs
def test_reference_key_follows_contents_not_paths(tmp_path):
    a, b = tmp_path / "a" / "x.spice", tmp_path / "b" / "x.spice"
    for f in (a, b):
        f.parent.mkdir()
        f.write_text(".subckt x a b\nR1 a b 1k\n.ends x\n")
    deck = '* t\n.lib "{lib}" tt\n.include "{inc}"\n.end\n'
    lib = paths.model_lib()
    ka = spice_ref.reference_key(deck.format(lib=lib, inc=a))
    assert ka == spice_ref.reference_key(deck.format(lib=lib, inc=b))
    b.write_text(".subckt x a b\nR1 a b 2k\n.ends x\n")
    assert ka != spice_ref.reference_key(deck.format(lib=lib, inc=b))
    assert ka != spice_ref.reference_key(deck.format(lib=lib, inc=a) + "* another line\n")
    with pytest.raises(KipinError):
        spice_ref.reference_key(deck.format(lib=lib, inc=tmp_path / "missing.spice"))


DECK = """* kept-run test deck
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let vb = v(b)
echo KIPIN-MEAS vb $&vb
echo KIPIN-DONE
quit
.endc
.end
"""


def test_reference_runs_are_kept_and_reread(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_CACHE", str(tmp_path / "cache"))
    v = spice_ref.run_ngspice(DECK, tmp_path / "run1")
    assert v == {"vb": pytest.approx(0.5)}
    kept = spice_ref.reference_cache(spice_ref.reference_key(DECK))
    assert (kept / "done").is_file()
    (kept / "stdout.txt").write_text((kept / "stdout.txt").read_text().replace("KIPIN-MEAS vb", "KIPIN-MEAS vb2"))
    v2 = spice_ref.run_ngspice(DECK, tmp_path / "run2")
    assert v2 == {"vb2": pytest.approx(0.5)}       # read from the kept output, not run again
    assert "kept in" in (tmp_path / "run2" / "ngspice.log").read_text()
    # the kept output goes through the same checks: garbled, it fails
    (kept / "stdout.txt").write_text("KIPIN-MEAS vb abc\nKIPIN-DONE\n")
    with pytest.raises(RunFailed):
        spice_ref.run_ngspice(DECK, tmp_path / "run3")
    # without the cache the deck runs
    assert spice_ref.run_ngspice(DECK, tmp_path / "run4", cache=False) == {"vb": pytest.approx(0.5)}


def test_failed_reference_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_CACHE", str(tmp_path / "cache"))
    bad = DECK.replace("echo KIPIN-DONE\n", "")
    with pytest.raises(RunFailed):
        spice_ref.run_ngspice(bad, tmp_path / "run")
    assert not spice_ref.reference_cache(spice_ref.reference_key(bad)).exists()


# ---------------------------------------------------------------- a wrong output edge keeps its values
def test_wrong_output_edge_point_is_failed_with_its_values():
    lim = {"delay_rel": 0.05, "delay_abs_ps": 2.0, "index_clearance_rel": 0.01, "load_match_rel": 0.002,
           "range_rel": 0.05}
    cases = [("L", "inv", "A", 1, "-", 0.2)]
    spice = [dg.SpicePoint("L", "inv", "A", 1, e, "-", 0.1, 0.2) for e in common.EDGES]
    sta = [dg.StaPoint("L", "inv", "A", 1, e, "-", a, 0.1, common.OPPOSITE[e], 0.0041, 0.2) for e in common.EDGES
           for a in common.ANALYSES]
    sta[0] = dataclasses.replace(sta[0], out_edge=sta[0].edge, delay_ns=0.1)   # same delay, wrong edge
    caps = {("L", "inv", "A", e, a): 0.0041 for e in common.EDGES for a in common.ANALYSES}
    v = direct_verdict.judge(cases, spice, sta, caps, {"L": [0.001, 0.01]}, dict(common.OPPOSITE), lim)
    assert not v.passed and "output edge" in v.failures[0] and len(v.failures) == 1
    wrong = [c for c in v.compared if c.wrong_edge]
    assert len(wrong) == 1 and wrong[0].ratio(lim) <= 1
    res = dg.Result(v, spice, sta, "tt", ["L"], {"L": [0.001, 0.01]}, caps, out_edge=dict(common.OPPOSITE))
    items = [it for it in dg.record_items(res) if it.get("wrong_edge")]
    assert len(items) == 1 and items[0]["ok"] is False and items[0]["sta_ns"] == 0.1


# ---------------------------------------------------------------- 7.2 and 7.4 read the kit's CDL too
def _no_conversion(monkeypatch, tmp_path):
    """Kipin's CDL conversion raises: a reference deck that still builds does not call it."""
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))

    def refuse(*args, **kwargs):
        raise AssertionError("a gate's reference called Kipin's CDL conversion")
    monkeypatch.setattr(kit, "cdl_to_ngspice", refuse)


def _cells_of(deck: str) -> set[str]:
    return set(re.findall(r"^\.subckt\s+(\S+)", deck, flags=re.M | re.I))


def test_ac_reference_of_hdll_reads_the_kits_cdl_itself(monkeypatch, tmp_path):
    from kipin.gates import ac
    _no_conversion(monkeypatch, tmp_path)
    cells = ["inv_2", "nand2_1"]
    tt = [c for c in dg.inputs.read_corners()][0]
    p = ac.plan(HDLL, tt.name, "plain", cells, tmp_path / "ac", ac.settings())
    assert _cells_of(p.deck) == {f"{HDLL}__{c}" for c in cells}
    assert "refnet.py" in p.deck and str(tmp_path / "build") not in p.deck
    assert not (tmp_path / "ac" / "netlists").exists()
    _, text = refnet.reference(HDLL, cells, tt.process)
    assert text in p.deck
    assert p.includes == [str(refnet.cdl_file(HDLL))]


def test_ac_reference_of_hd_plain_includes_the_kits_spice(monkeypatch, tmp_path):
    from kipin.gates import ac
    _no_conversion(monkeypatch, tmp_path)
    tt = [c for c in dg.inputs.read_corners()][0]
    p = ac.plan("sky130_fd_sc_hd", tt.name, "plain", ["inv_2"], tmp_path / "ac", ac.settings())
    spice = kit.netlist("sky130_fd_sc_hd", "inv_2", "plain").include
    assert f'.include "{spice}"' in p.deck and "refnet.py" not in p.deck and not _cells_of(p.deck)


def _support_path(lib):
    pg = __import__("kipin.gates.paths_gate", fromlist=["paths_gate"])
    stages = (pg.Stage("inv_2", "A", "Y", "!A", ()), pg.Stage("nand2_1", "A", "Y", "!(A&B)", (("B", 1),)),
              pg.Stage("buf_1", "A", "X", "A", ()))
    return pg, pg.TimedPath(lib, "t", stages, 0.01, 1, 0.08, "t")


def test_paths_reference_of_hdll_reads_the_kits_cdl_itself(monkeypatch, tmp_path):
    _no_conversion(monkeypatch, tmp_path)
    pg, tp = _support_path(HDLL)
    cor = common.corner_of(None)
    deck, names = pg.spice_deck(HDLL, cor, [tp], common.settings())
    assert _cells_of(deck) == {f"{HDLL}__{c}" for c in ("inv_2", "nand2_1", "buf_1")}
    assert "refnet.py" in deck and str(tmp_path / "build") not in deck and names
    _, text = refnet.reference(HDLL, ["buf_1", "inv_2", "nand2_1"], cor.process)
    assert text in deck


def test_paths_reference_of_hd_includes_the_written_kinds_netlists(monkeypatch, tmp_path):
    _no_conversion(monkeypatch, tmp_path)
    pg, tp = _support_path("sky130_fd_sc_hd")
    nets, text = cellnets.reference_nets("sky130_fd_sc_hd", ["buf_1", "inv_2", "nand2_1"], common.corner_of(None).process)
    deck, _ = pg.spice_deck("sky130_fd_sc_hd", common.corner_of(None), [tp], common.settings())
    assert text.startswith(".include ") and text in deck and "refnet.py" not in deck
