"""Gate 8.1 on the cells of issue 7 (kipin/gates/tools_sta.py): the input edges each pin needs a path
for (three-state enable and disable arcs included), the listed cells' structural design, and its
failures: a cell the library lacks, a report not read, an OpenSTA warning. The last tests run OpenSTA
on Kipin's written libraries of the build (each expected to hold exactly the cells of config/cells.txt
its main job did not leave out, the listed design bridged for the left-out ones) and on libraries of
every cell of config/cells.txt written from the build's results (tests/full_library.py), which hold the
listed cells whichever the main job left out; a missing library fails them, never skips."""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest

from kipin import inputs, paths, results
from kipin.errors import KipinError
from kipin.gates import tools, tools_sta
from kipin.liberty import writer

from full_library import short_cells

LISTED = ("mux2i_1", "a22oi_1", "xor2_1", "einvp_1")
BUILD = paths.build_dir()


# ---------------------------------------------------------------- the edges each pin needs
def cell(*arcs, inputs_=("A", "TE")):
    return {"inputs": list(inputs_), "outputs": ["Z"], "arcs": list(arcs)}


EINVP = cell(("A", "Z", "combinational", "negative_unate"), ("TE", "Z", "three_state_enable", "positive_unate"),
             ("TE", "Z", "three_state_disable", "negative_unate"))


def test_three_state_enable_and_disable_need_their_own_edges():
    assert tools.pin_edges(EINVP, "A") == ("rise", "fall")
    assert tools.pin_edges(EINVP, "TE") == ("rise", "fall")
    only_disable = cell(("TE", "Z", "three_state_disable", "negative_unate"))
    assert tools.pin_edges(only_disable, "TE") == ("fall",)
    only_enable = cell(("TE", "Z", "three_state_enable", "positive_unate"))
    assert tools.pin_edges(only_enable, "TE") == ("rise",)
    # an active-low enable (einvn's TE_B): enable on the falling edge, disable on the rising one
    low = cell(("TE_B", "Z", "three_state_enable", "negative_unate"))
    assert tools.pin_edges(low, "TE_B") == ("fall",)
    assert tools.pin_edges(cell(("X", "Z", "three_state_enable", "non_unate")), "X") == ("rise", "fall")


def test_clock_and_check_pins():
    ff = cell(("CLK", "Q", "rising_edge", "non_unate"), ("D", "CLK", "setup_rising", ""), inputs_=("CLK", "D"))
    assert tools.pin_edges(ff, "CLK") == ("rise",)
    assert tools.pin_edges(ff, "D") == ("any",)
    assert tools.pin_edges(cell(("A", "Z", "combinational", "positive_unate")), "TE") == ("any",)


def test_through_items_of_einvp():
    cells = {"L__einvp_1": EINVP}
    assert tools.through_items(cells, [("L__einvp_1", "u")]) == ["u/A rise", "u/A fall", "u/TE rise", "u/TE fall"]
    assert tools.through_items(cells, [("L__nokit_1", "v")]) == []


# ---------------------------------------------------------------- the listed cells' design
def test_listed_design_instantiates_the_four_cells_under_the_prefix():
    text, inst = tools.listed_netlist("sky130_fd_sc_hdll__")
    assert sorted(c for c, _ in inst) == sorted(f"sky130_fd_sc_hdll__{c}" for c in LISTED)
    assert len({i for _, i in inst}) == 4
    assert "@" not in text and "module kipin_listed" in text


def test_library_prefix():
    assert tools_sta.library_prefix({"a__x": {}, "a__y": {}}) == "a__"
    for bad in ({"a__x": {}, "b__y": {}}, {"x": {}}, {}, {"a__x": {}, "y": {}}):
        with pytest.raises(KipinError):
            tools_sta.library_prefix(bad)


def passing_figures() -> dict:
    """Figures of a run that found every path of the listed design (made here, not run)."""
    _, inst = tools.listed_netlist("L__")
    through = []
    for c, i in inst:
        through += [f"{i}/P rise", f"{i}/P fall"]
    stdout = "KIPIN begin read_liberty\nKIPIN end read_liberty rc=0\nKIPIN begin link\nKIPIN end link rc=0\n"
    for t in through:
        for d in ("max", "min"):
            stdout += f"KIPIN begin path {t} {d}\n   0.100000   data arrival time\nKIPIN end path {t} {d} rc=0\n"
    return tools.sta_figures(0, stdout + "KIPIN done\n", "", None, through, None, instances=inst)


def test_listed_verdict_passes_and_each_planted_fault_fails():
    fig = passing_figures()
    assert tools.sta_verdict(fig) == []
    missing = copy.deepcopy(fig)
    missing["missing_cells"] = ["L__xor2_1"]
    assert tools.sta_verdict(missing) == ["cell L__xor2_1 of the netlist is not in the library"]
    warned = copy.deepcopy(fig)
    warned["flagged"] = ["Warning 1210: x.lib line 1043, missing rise_transition."]
    assert tools.sta_verdict(warned) == ["OpenSTA message: Warning 1210: x.lib line 1043, missing rise_transition."]
    left = copy.deepcopy(fig)
    left["left_off"] = ["L__tap_1"]
    assert len(tools.sta_verdict(left)) == 1


@pytest.mark.parametrize("garble", ["   0.1x   data arrival time", "   data arrival time 0.1", "No paths found.", ""])
def test_a_report_not_read_fails(garble):
    """One report whose arrival time is not read leaves its path undecided: the gate fails on it alone."""
    fig = passing_figures()
    key = sorted(fig["paths"])[3]
    stdout = ""
    for k in fig["paths"]:
        it, d = k.rsplit(" ", 1)
        body = garble if k == key else "   0.100000   data arrival time"
        stdout += f"KIPIN begin path {it} {d}\n{body}\nKIPIN end path {it} {d} rc=0\n"
    stdout = "KIPIN begin read_liberty\nKIPIN end read_liberty rc=0\nKIPIN begin link\nKIPIN end link rc=0\n" + stdout
    got = tools.sta_figures(0, stdout + "KIPIN done\n", "", None, fig["through"], None, instances=fig["instances"])
    assert got["paths"][key] is None
    assert tools.sta_verdict(got) == [f"no timing path through {key}"]


# ---------------------------------------------------------------- on the written libraries
def written(monkeypatch) -> list[Path]:
    monkeypatch.setenv("KIPIN_BUILD", str(BUILD))
    libs = [writer.merged_path(lib, c.name) for lib in inputs.libraries() for c in inputs.read_corners()]
    missing = [str(p) for p in libs if not p.is_file()]
    if not libs or missing:
        pytest.fail(f"these tests need the main job's libraries: missing {missing or libs}")
    return libs


def drop_cell(src: Path, dst: Path, name: str) -> Path:
    """A copy of a written library without one cell group (its fragment's comment and group)."""
    text = src.read_text()
    start = text.index(f'cell ("{name}")')
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            break
    dst.write_text(text[:start] + text[i:])
    return dst


def expected_cells(lib: Path) -> set[str]:
    """The short names of the cells of config/cells.txt the main job did not leave out of lib (by its
    name <library>__<corner>.lib and kipin.results.left_out)."""
    name, corner = lib.stem.split("__", 1)
    gone = {r["cell"] for r in results.left_out(name, corner)}
    return {e.names[name] for e in inputs.read_cells()} - gone


def chain_finds_every_cell(lib: Path, workdir: Path) -> set[str]:
    """Gate 8.1's chain on lib: every cell placed, a path through each input pin edge in min and max
    analysis, einvp_1 TE rising (three-state enable) and falling (disable) where the library holds
    it. Returns the short names of the cells placed."""
    r = tools.sta_gate(lib, workdir=workdir)
    cells = set(tools.library_cells(lib))
    placed = {c for c, _ in r.figures["instances"]}
    assert placed == cells and not r.figures["left_off"]
    missing = [k for k, a in r.figures["paths"].items() if a is None or a <= 0]
    assert not missing, missing
    inst = {c.split("__")[-1]: i for c, i in r.figures["instances"]}
    if "einvp_1" in inst:
        for e in ("rise", "fall"):
            for d in ("max", "min"):
                assert r.figures["paths"][f"{inst['einvp_1']}/TE {e} {d}"] > 0
    return {c.split("__")[-1] for c in placed}


def test_the_chain_finds_paths_through_every_written_cell(monkeypatch, tmp_path):
    """Every cell of each written library, exactly the cells of config/cells.txt the main job did not
    leave out, has a path through each input pin edge in min and max analysis. (The gate's verdict,
    messages included, is judged by the record's test.)"""
    for lib in written(monkeypatch):
        assert short_cells(lib) == expected_cells(lib), lib
        assert chain_finds_every_cell(lib, tmp_path / lib.stem) == expected_cells(lib)


def test_the_chain_finds_paths_through_every_listed_cell(full_libraries, tmp_path):
    """The same on the library of every cell of config/cells.txt (tests/full_library.py): the four of
    issue 7 among them, einvp_1 TE rising (three-state enable) and falling (disable) included."""
    for key, lib in full_libraries.items():
        want = {e.names[key[0]] for e in inputs.read_cells()}
        assert want >= set(LISTED) and short_cells(lib) == want
        assert chain_finds_every_cell(lib, tmp_path / lib.stem) == want


def test_the_listed_design_times_on_each_written_library(monkeypatch, tmp_path):
    """On each written library: the listed design with each left-out cell bridged times every cell
    the library holds; when every listed cell is left out, nothing is timed and the check is NOT RUN
    with its reason, never ok (each cell stands on the unmet list; issue 20)."""
    for lib in written(monkeypatch):
        prefix = lib.name.split("__")[0] + "__"
        gone = tools_sta.left_out_of(lib, prefix)
        held = short_cells(lib) & set(LISTED)
        assert gone == set(LISTED) - held, (lib, gone, held)
        r = tools.listed_gate(lib, workdir=tmp_path / lib.stem)
        if gone == set(tools_sta.listed_cells()):
            assert not r.ok and r.state == "NOT RUN" and "left out of the library by the main job" in r.not_run, r.summary()
            assert r.figures == {"left_out": sorted(gone), "timed": []}, r.figures
            continue
        assert r.ok, r.summary()
        assert r.figures["left_out"] == sorted(gone)
        assert {c.removeprefix(prefix) for c, _ in r.figures["instances"]} == held
        timed = {k.split("/")[0] for k, a in r.figures["paths"].items() if a and a > 0}
        assert timed == {i for _, i in r.figures["instances"]} and len(timed) == len(held)


def test_the_listed_design_times_on_the_library_of_every_listed_cell(full_libraries, nothing_left_out, tmp_path):
    """The listed design with no cell left out, on the library of every cell of config/cells.txt
    (tests/full_library.py): all four cells instantiated and timed."""
    for lib in full_libraries.values():
        r = tools.listed_gate(lib, workdir=tmp_path / lib.stem)
        assert r.ok, r.summary()
        assert not r.figures["left_out"] and not r.not_run
        timed = {k.split("/")[0] for k, a in r.figures["paths"].items() if a and a > 0}
        assert timed == {i for _, i in r.figures["instances"]} and len(timed) == 4


def test_a_cell_missing_from_the_library_fails_the_listed_design(full_libraries, nothing_left_out, tmp_path):
    """The library of every listed cell (tests/full_library.py) without xor2_1, no cell left out:
    the design's xor2_1 is not in the library and the gate fails naming it."""
    for lib in full_libraries.values():
        prefix = lib.name.split("__")[0] + "__"
        bad = drop_cell(lib, tmp_path / f"no_xor_{lib.name}", f"{prefix}xor2_1")
        assert f'"{prefix}xor2_1"' not in bad.read_text()
        r = tools.listed_gate(bad, workdir=tmp_path / f"sta_{lib.stem}")
        assert not r.ok
        assert f"cell {prefix}xor2_1 of the netlist is not in the library" in r.reasons, r.summary()


def time_unit_garbled(lib: Path, dst: Path) -> Path:
    text = lib.read_text()
    dst.write_text(text.replace('time_unit : "1ns"', 'time_unit : "1xs"'))
    assert dst.read_text() != text
    return dst


def test_an_opensta_warning_fails_the_listed_design(full_libraries, nothing_left_out, tmp_path):
    """A garbled time unit in the library of every listed cell (tests/full_library.py), no cell left
    out: OpenSTA warns and the listed design fails."""
    for lib in full_libraries.values():
        bad = time_unit_garbled(lib, tmp_path / f"unit_{lib.name}")
        r = tools.listed_gate(bad, workdir=tmp_path / f"sta_{lib.stem}")
        assert not r.ok and any(re.search(r"OpenSTA message: Warning", x) for x in r.reasons), r.summary()


def test_an_opensta_warning_fails_the_chain_on_each_written_library(monkeypatch, tmp_path):
    """The same garble in each written library fails the chain through its cells (which runs
    whichever listed cells the main job left out)."""
    for lib in written(monkeypatch):
        bad = time_unit_garbled(lib, tmp_path / f"unit_{lib.name}")
        r = tools.sta_gate(bad, workdir=tmp_path / f"sta_{lib.stem}")
        assert not r.ok and any(re.search(r"OpenSTA message: Warning", x) for x in r.reasons), r.summary()


# ---------------------------------------------------------------- cells the main job left out
@pytest.mark.parametrize("gone", [{"xor2_1"}, {"einvp_1"}, {"xor2_1", "einvp_1", "mux2i_1"}])
def test_left_out_cells_are_bridged(gone):
    """A listed cell left out of the library (results.left_out) is replaced by an assign from its first
    input's net to its output's net; the others keep their instances."""
    text, inst = tools_sta.listed_netlist("sky130_fd_sc_hdll__", gone)
    kept = {c.removeprefix("sky130_fd_sc_hdll__") for c, _ in inst}
    assert kept == set(tools_sta.listed_cells()) - gone
    for cell in gone:
        assert re.search(r"^\s*assign \w+ = \w+;\s*// " + cell, text, flags=re.M)


def test_left_out_of_reads_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    (tmp_path / "left_out.json").write_text(json.dumps([
        {"library": "sky130_fd_sc_hdll", "corner": "tt_025C_1v80", "cell": "einvp_1", "gate": "7.2"},
        {"library": "sky130_fd_sc_hd", "corner": "tt_025C_1v80", "cell": "xor2_1", "gate": "7.2"},
        {"library": "sky130_fd_sc_hdll", "corner": "tt_025C_1v80", "cell": "inv_8", "gate": "7.3"}]))
    lib = tmp_path / "sky130_fd_sc_hdll__tt_025C_1v80.lib"
    assert tools_sta.left_out_of(lib, "sky130_fd_sc_hdll__") == {"einvp_1"}
