"""Decks load only their corner's process section of the kit's model library (kipin.decks.models).

One ngspice deck of sky130_fd_sc_hd__inv_2 (the kit's netlist) at section tt holds a pin-capacitance
copy (pin A rising, output loaded) and an NLDM copy (pin A falling into one table load), one slew,
one time step. It is run twice: with the section's lines, and with the same deck loading the whole
library through `.lib "<combined/sky130.lib.spice>" tt`. Every saved vector and every figure Kipin
measures on them must agree within 1e-9 relative. The section reader fails clearly on an unknown
section and on a section holding a statement it cannot load by itself.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from kipin import characterise, decks, inputs, measure, ngspice, paths
from kipin.errors import KipinError
from kipin.netlists import kit

LIB, CELL, PROCESS = "sky130_fd_sc_hd", "inv_2", "tt"
REL = 1e-9


def _corner():
    corner = next((c for c in inputs.read_corners() if c.process == PROCESS), None)
    if corner is None:
        raise KipinError(f"no corner of process {PROCESS} in the corner list: the test has no sample")
    return corner


def _sample_deck(corner) -> tuple[str, dict]:
    """The deck (with the section's lines) and what its two copies are."""
    info = kit.cell_info(LIB, CELL)
    nl = kit.netlist(LIB, CELL, "plain")
    th = characterise.thresholds(LIB, corner.name)
    slew = 0.08
    tr = measure.full_ramp(slew * 1e-9, th["slew_lower_rise"], th["slew_upper_rise"], th["derate"])
    load = inputs.limits()["measure"]["output_load_pF"]
    copies = []
    for cid, edge, out_load in (("0", "rise", load), ("1", "fall", 0.0028 * 2)):
        fr = [th[f"slew_lower_{edge}"], th[f"input_{edge}"], th[f"slew_upper_{edge}"]]
        copies.append(decks.fill("copy.sp", id=cid, label=f"A {edge}", subckt=nl.subckt,
                                 pwl=decks.pwl(decks.ramp_points(edge, fr)),
                                 conns=characterise._conns(nl, info, cid, "A", {"A": 0}),
                                 terms=characterise._terms(info, cid, None, {"Y": out_load})).rstrip())
    tmax = 0.02 * tr
    run = characterise._run_spec(tr, tr * 1.05 + 1e-9, tmax)
    deck = characterise._deck("pincap.sp", f"{nl.subckt} models test", nl, corner, copies,
                              ["v(in0)", "i(v0)", "v(in1)", "v(o1_y)"], [run], tr)
    return deck, th


def _figures(plot, th, vdd) -> dict:
    t = plot["time"]
    return {
        "pin capacitance": measure.pin_capacitance(t, plot["v(in0)"], plot["i(v0)"], vdd, th["slew_lower_rise"],
                                                   th["slew_upper_rise"], True),
        "delay": measure.delay(t, plot["v(in1)"], plot["v(o1_y)"], vdd, th["input_fall"], th["output_rise"],
                               False, True),
        "transition": measure.transition(t, plot["v(o1_y)"], vdd, th["slew_lower_rise"], th["slew_upper_rise"],
                                         True, th["derate"]),
    }


def test_section_lines_load_what_the_whole_library_loads(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))
    monkeypatch.setenv("KIPIN_CACHE", str(tmp_path / "cache"))
    (tmp_path / "build").mkdir()
    corner = _corner()
    section_deck, th = _sample_deck(corner)
    models = decks.models(PROCESS)
    assert section_deck.count(models) == 1 and ".lib " not in section_deck.lower()
    whole_deck = section_deck.replace(models, f'.lib "{paths.model_lib()}" {PROCESS}')
    got = {}
    for name, deck in (("section", section_deck), ("whole", whole_deck)):
        (plot,) = ngspice.run_one(ngspice.Job(f"models test {name}", deck, 1), tmp_path / name)
        got[name] = plot
    a, b = got["section"], got["whole"]
    assert sorted(a.vectors) == sorted(b.vectors)
    assert {"time", "v(in0)", "i(v0)", "v(in1)", "v(o1_y)"} <= set(a.vectors)
    for key in a.vectors:
        va, vb = a.vectors[key], b.vectors[key]
        assert va.shape == vb.shape, key
        scale = max(float(np.max(np.abs(va))), 1e-30)
        assert float(np.max(np.abs(va - vb))) <= REL * scale, key
    fa, fb = _figures(a, th, corner.voltage), _figures(b, th, corner.voltage)
    for key in fa:
        assert fa[key] != 0 and abs(fa[key] - fb[key]) <= REL * abs(fa[key]), (key, fa[key], fb[key])


def test_unknown_section_fails_clearly():
    with pytest.raises(KipinError, match="no section nokit"):
        decks.section_lines(paths.model_lib(), "nokit")


def _copy_of_library(tmp_path, extra: str) -> Path:
    """A copy of the kit's model library with `extra` added at the end of section tt; its include
    folders are links to the kit's."""
    real = paths.model_lib()
    for sub in ("continuous", "corners", "rescap"):
        (tmp_path / sub).symlink_to(real.parent / sub)
    lines = real.read_text(errors="replace").splitlines()
    start = lines.index(".lib tt")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".endl"))
    lines.insert(end, extra)
    copy = tmp_path / "sky130.lib.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def test_copy_of_library_reads_like_the_kit(tmp_path):
    copy = _copy_of_library(tmp_path, "* a comment line")
    assert decks.section_lines(copy, "tt") == decks.section_lines(paths.model_lib(), "tt")


def test_section_with_unknown_statement_fails_clearly(tmp_path):
    copy = _copy_of_library(tmp_path, ".option scale=1e-6")
    with pytest.raises(KipinError, match=r"section tt holds a line Kipin does not load by itself: '\.option scale=1e-6'"):
        decks.section_lines(copy, "tt")


def test_section_including_a_missing_file_fails_clearly(tmp_path):
    copy = _copy_of_library(tmp_path, ".include continuous/nokit.spice")
    with pytest.raises(KipinError, match="includes a missing file continuous/nokit.spice"):
        decks.section_lines(copy, "tt")
