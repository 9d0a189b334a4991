"""Tool-acceptance gates: OpenSTA (the specification, section 8.1) and Yosys (section 8.2).

Most libraries judged here are written by Kipin's writer from the TEST-ONLY made-up results in
tests/cases/results_sample (see its README); the last tests read the gates' record of the
libraries the main job wrote and garble copies of them. A missing tool makes a gate fail, never skip.
"""
from __future__ import annotations

import copy
import re
import string
import subprocess
from pathlib import Path

import pytest

from kipin import inputs, paths, results
from kipin.gates import record, tools
from kipin.liberty import header, writer

SAMPLE = Path(__file__).parent / "cases" / "results_sample"
TT = "tt_025C_1v80"
LIBS = {"sky130_fd_sc_hd": "extracted", "sky130_fd_sc_hdll": "plain"}
CELLS = ("inv_8", "inv_2", "buf_1", "nand2_1")
BUILD = paths.build_dir()          # the main job's build, read before the tests move KIPIN_BUILD


@pytest.fixture(autouse=True)
def _build(tmp_path, monkeypatch):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))


class T(string.Template):
    """Placeholders of the test-only templates in tests/cases: an at sign before a name in braces."""
    delimiter = "@"


def _tt():
    (c,) = [c for c in inputs.read_corners() if c.name == TT]
    return c


def build_library(folder: Path, lib: str, cells=CELLS) -> Path:
    root = folder / "fragments"
    for cell in cells:
        res = results.load(lib, TT, LIBS[lib], cell, SAMPLE)
        writer.write_fragment(res, _tt(), root, command="pytest")
    return writer.merge(lib, _tt(), root, folder / f"{lib}__{TT}.lib", command="pytest")


@pytest.fixture(scope="module")
def libs(tmp_path_factory):
    out = {}
    for lib in LIBS:
        out[lib] = build_library(tmp_path_factory.mktemp(lib), lib)
    return out


@pytest.fixture(scope="module")
def sta_pass(libs, tmp_path_factory):
    return {lib: tools.sta_gate(p, workdir=tmp_path_factory.mktemp("sta")) for lib, p in libs.items()}


@pytest.fixture(scope="module")
def yosys_pass(libs, tmp_path_factory):
    out, wds = {}, {}
    for lib, p in libs.items():
        wds[lib] = tmp_path_factory.mktemp("ys")
        out[lib] = tools.yosys_gate(p, workdir=wds[lib])
    return {**out, "workdirs": wds}


# ---------------------------------------------------------------- the sample passes both
@pytest.mark.parametrize("lib", LIBS)
def test_sample_library_passes_opensta(sta_pass, lib):
    r = sta_pass[lib]
    assert r.ok, r.summary()
    assert r.reasons == [] and "sta" in r.command and "-exit" in r.command
    # every input pin of every cell, both input edges (combinational arcs), in min and max analysis,
    # has a finite positive path delay
    n_inputs = 1 + 1 + 1 + 2
    assert len(r.figures["paths"]) == 2 * 2 * n_inputs
    assert {k.split()[1] for k in r.figures["paths"]} == {"rise", "fall"}
    assert all(0 < a < 100 for a in r.figures["paths"].values())
    assert "KIPIN begin read_liberty" in r.messages


@pytest.mark.parametrize("lib", LIBS)
def test_sample_library_passes_yosys(yosys_pass, libs, lib):
    r = yosys_pass[lib]
    assert r.ok, r.summary()
    tmpdir = r.command.split()[0].removeprefix("TMPDIR=")
    assert Path(tmpdir).parent == yosys_pass["workdirs"][lib] and Path(tmpdir).name.startswith(tools.TMP_PREFIX)
    assert len(tmpdir) <= tools.tmpdir_max_chars(inputs.settings())
    types = r.figures["cell_types"]
    assert types and all(t.startswith(lib + "__") for t in types)
    assert "libcache -scl -disable" in tools.YOSYS_TCL.read_text()


# ---------------------------------------------------------------- garbled libraries fail OpenSTA
def _garble(src: Path, dst: Path, how: str) -> Path:
    text = src.read_text()
    if how == "no_delay_model":
        new = text.replace('    delay_model : "table_lookup";\n', "")
    elif how == "unknown_port":
        new = text.replace('function : "(!A) | (!B)"', 'function : "(!A) | (!Q)"')
    elif how == "truncated":
        new = text[: len(text) // 2]
    elif how == "no_closing_brace":
        new = text.rstrip()[:-1]
    elif how == "unit_typo":
        new = text.replace('time_unit : "1ns"', 'time_unit : "1xs"')
    else:
        raise ValueError(how)
    assert new != text
    dst.write_text(new)
    return dst


@pytest.mark.parametrize("how,evidence", [
    ("no_delay_model", "no timing path through"),
    ("unknown_port", "OpenSTA crashed"),
    ("truncated", "syntax error"),
    ("no_closing_brace", "syntax error"),
    ("unit_typo", "Warning"),
])
@pytest.mark.parametrize("lib", LIBS)
def test_garbled_library_fails_opensta(libs, tmp_path, lib, how, evidence):
    bad = _garble(libs[lib], tmp_path / "bad.lib", how)
    r = tools.sta_gate(bad, workdir=tmp_path / "sta")
    assert not r.ok
    assert any(evidence in x for x in r.reasons), r.summary()


# ---------------------------------------------------------------- libraries abc cannot map with fail Yosys
@pytest.mark.parametrize("drop", [("buf_1",), ("inv_2", "inv_8"), ("nand2_1",)])
@pytest.mark.parametrize("lib", LIBS)
def test_library_without_a_needed_cell_fails_yosys(tmp_path, lib, drop):
    out = build_library(tmp_path, lib, [c for c in CELLS if c not in drop])
    r = tools.yosys_gate(out, workdir=tmp_path / "ys")
    assert not r.ok
    assert r.figures["returncode"] != 0 or r.figures["cell_types"] is None, r.summary()


@pytest.mark.parametrize("lib", LIBS)
def test_truncated_library_fails_yosys(libs, tmp_path, lib):
    r = tools.yosys_gate(_garble(libs[lib], tmp_path / "bad.lib", "truncated"), workdir=tmp_path / "ys")
    assert not r.ok and any("Syntax error" in x for x in r.reasons), r.summary()


# ---------------------------------------------------------------- a missing file or tool fails
def test_missing_library_fails_both(tmp_path):
    missing = tmp_path / "nokit__tt_025C_1v80.lib"
    s = tools.sta_gate(missing, workdir=tmp_path / "sta")
    y = tools.yosys_gate(missing, workdir=tmp_path / "ys")
    assert not s.ok and not y.ok
    assert any("cannot read file" in x for x in s.reasons)
    assert any("not found" in x for x in y.reasons)


def test_missing_tools_fail(libs, tmp_path):
    s = tools.sta_gate(libs["sky130_fd_sc_hd"], sta="kipin-no-such-sta", workdir=tmp_path / "sta")
    y = tools.yosys_gate(libs["sky130_fd_sc_hd"], yosys="kipin-no-such-yosys", workdir=tmp_path / "ys")
    assert not s.ok and s.reasons == ["kipin-no-such-sta not found: the tool is needed for this gate"]
    assert not y.ok and y.reasons == ["kipin-no-such-yosys not found: the tool is needed for this gate"]


# ---------------------------------------------------------------- the OpenSTA verdict over planted figures
def _plant_sta(fig: dict, how: str) -> dict:
    f = copy.deepcopy(fig)
    key = sorted(f["paths"])[len(f["paths"]) // 2]
    if how == "one_path_missing":
        f["paths"][key] = None
    elif how == "one_path_zero":
        f["paths"][key] = 0.0
    elif how == "one_path_negative":
        f["paths"][key] = -1e-6
    elif how == "one_path_inf":
        f["paths"][key] = float("inf")
    elif how == "one_path_nan":
        f["paths"][key] = float("nan")
    elif how == "one_warning":
        f["flagged"] = ["Warning 1151: x.lib line 16, unknown unit scale x."]
    elif how == "one_error":
        f["flagged"] = ["Error: 164 x.lib line 275, syntax error"]
    elif how == "exit_1":
        f["returncode"] = 1
    elif how == "crash_signal":
        f["returncode"] = -11
    elif how == "crash_139":
        f["returncode"] = 139
    elif how == "no_end_marker":
        f["done"] = False
    elif how == "read_failed":
        f["read_rc"] = 1
    elif how == "link_failed":
        f["link_rc"] = 1
    elif how == "stderr":
        f["stderr"] = "something"
    elif how == "no_pins":
        f["through"] = []
        f["paths"] = {}
    elif how == "netlist_error":
        f["netlist_error"] = "unreadable"
    else:
        raise ValueError(how)
    return f


STA_PLANTS = ["one_path_missing", "one_path_zero", "one_path_negative", "one_path_inf", "one_path_nan",
              "one_warning", "one_error", "exit_1", "crash_signal", "crash_139", "no_end_marker",
              "read_failed", "link_failed", "stderr", "no_pins", "netlist_error"]


@pytest.mark.parametrize("how", STA_PLANTS)
def test_sta_verdict_planted(sta_pass, how):
    fig = sta_pass["sky130_fd_sc_hdll"].figures
    assert tools.sta_verdict(fig) == []
    assert tools.sta_verdict(_plant_sta(fig, how)) != []


def test_sta_verdict_smallest_positive_delay_passes(sta_pass):
    fig = copy.deepcopy(sta_pass["sky130_fd_sc_hd"].figures)
    key = sorted(fig["paths"])[0]
    fig["paths"][key] = 1e-6
    assert tools.sta_verdict(fig) == []
    fig["paths"][key] = 0.0
    assert tools.sta_verdict(fig) != []


def test_sta_arrival_parse():
    text = ("KIPIN begin path u0/A rise max\n               0.123456   data arrival time\nKIPIN end path u0/A rise max rc=0\n"
            "KIPIN begin path u0/A rise min\nNo paths found.\nKIPIN end path u0/A rise min rc=0\n")
    fig = tools.sta_figures(0, text + "KIPIN done\n", "", None, ["u0/A rise"], None)
    assert fig["paths"] == {"u0/A rise max": 0.123456, "u0/A rise min": None}
    assert any("no timing path through u0/A rise min" in r for r in tools.sta_verdict(fig))


# ---------------------------------------------------------------- the Yosys verdict over planted figures
def _plant_yosys(fig: dict, how: str) -> dict:
    f = copy.deepcopy(fig)
    if how == "one_internal_gate":
        f["cell_types"] = f["cell_types"] + ["$_AND_"]
    elif how == "one_internal_cell":
        f["cell_types"] = f["cell_types"][1:] + ["$mux"]
    elif how == "one_foreign_cell":
        f["cell_types"] = f["cell_types"] + ["sky130_fd_sc_hs__inv_2"]
    elif how == "no_cells":
        f["cell_types"] = []
    elif how == "no_netlist":
        f["cell_types"] = None
    elif how == "error_line":
        f["errors"] = ["ERROR: ABC script did not complete successfully"]
    elif how == "warning_line":
        f["warnings"] = ["Warning: something"]
    elif how == "exit_1":
        f["returncode"] = 1
    elif how == "crash":
        f["returncode"] = -6
    elif how == "no_end_marker":
        f["done"] = False
    elif how == "library_unreadable":
        f["library_error"] = "unreadable"
        f["library_cells"] = None
    else:
        raise ValueError(how)
    return f


YOSYS_PLANTS = ["one_internal_gate", "one_internal_cell", "one_foreign_cell", "no_cells", "no_netlist",
                "error_line", "warning_line", "exit_1", "crash", "no_end_marker", "library_unreadable"]


@pytest.mark.parametrize("how", YOSYS_PLANTS)
def test_yosys_verdict_planted(yosys_pass, how):
    fig = yosys_pass["sky130_fd_sc_hd"].figures
    assert tools.yosys_verdict(fig) == []
    assert tools.yosys_verdict(_plant_yosys(fig, how)) != []


# ---------------------------------------------------------------- over several libraries
def test_one_bad_library_fails_the_set(libs, tmp_path):
    """Three gates per library: the chain, the listed cells' design and Yosys. The sample libraries
    hold the support cells alone, so their listed cells' design fails (its cells are not in them)."""
    bad = _garble(libs["sky130_fd_sc_hd"], tmp_path / "bad.lib", "no_delay_model")
    res = tools.check_libraries([libs["sky130_fd_sc_hd"], bad, libs["sky130_fd_sc_hdll"]])
    assert [r.gate for r in res] == ["opensta", "opensta-listed", "yosys"] * 3
    assert [r.ok for r in res] == [True, False, True, False, False, True, True, False, True]
    listed = [r for r in res if r.gate == "opensta-listed"]
    assert all(any("is not in the library" in x for x in r.reasons) for r in listed)
    assert not tools.all_ok(res)
    assert tools.all_ok([r for r in res if r.target != str(bad.resolve()) and r.gate != "opensta-listed"])
    assert not tools.all_ok([])


# ---------------------------------------------------------------- OpenSTA reads the written range the right way round
@pytest.mark.parametrize("order", ["lo_hi", "hi_lo"])
@pytest.mark.parametrize("lib", LIBS)
def test_opensta_reads_range_min_and_max(tmp_path, lib, order):
    """OpenSTA takes a range's min in min analysis and its max in max analysis: with unequal inputs
    given in either order, min analysis must see the least value and max analysis the greatest."""
    res = copy.deepcopy(results.load(lib, TT, LIBS[lib], "inv_8", SAMPLE))
    pin = res["pins"]["A"]
    want = {}
    for edge, lo_f, hi_f in (("rise", 0.8, 1.3), ("fall", 0.85, 1.25)):
        nom = pin[f"{edge}_capacitance"]
        lo, hi = nom * lo_f, nom * hi_f
        pin[f"{edge}_capacitance_range"] = [lo, hi] if order == "lo_hi" else [hi, lo]
        want[(edge, "min")], want[(edge, "max")] = lo, hi
    writer.write_fragment(res, _tt(), tmp_path / "f", command="pytest")
    out = writer.merge(lib, _tt(), tmp_path / "f", tmp_path / "one.lib", command="pytest")
    v = tmp_path / "one.v"
    v.write_text(T((SAMPLE.parent / "sta_range_caps.v").read_text()).substitute(cell=f"{lib}__inv_8"))
    tcl = tmp_path / "caps.tcl"
    tcl.write_text(T((SAMPLE.parent / "sta_range_caps.tcl").read_text()).substitute(liberty=out, verilog=v))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    assert p.returncode == 0 and "KIPIN done" in p.stdout, p.stdout + p.stderr
    got = {}
    for m in re.finditer(r"KIPIN cap (rise|fall) (min|max)\n(.*?)(?=KIPIN )", p.stdout, flags=re.S):
        cap = re.search(r"^\s*([\d.]+)\s+[\d.]+\s+[\d.]+\s+[v^]\s+in0 \(in\)", m.group(3), flags=re.M)
        assert cap, m.group(3)
        got[(m.group(1), m.group(2))] = float(cap.group(1))
    assert set(got) == set(want)
    for k in want:
        # the value as the writer writes it (kipin.liberty.header.fmt, 6 significant digits)
        assert got[k] == pytest.approx(float(header.fmt(want[k])), rel=1e-6), k
    assert got[("rise", "min")] < got[("rise", "max")] and got[("fall", "min")] < got[("fall", "max")]


# ---------------------------------------------------------------- on the libraries the main job wrote
# The gate step of `make test` runs both gates on every written library (python -m kipin.gates.tools,
# record <build>/gates/tools.json); these tests read that record and garble copies of those libraries.
def _written(monkeypatch) -> list[Path]:
    monkeypatch.setenv("KIPIN_BUILD", str(BUILD))
    libs = tools.written_libraries()
    missing = [str(p) for p in libs if not p.is_file()]
    if not libs or missing:
        pytest.fail(f"the gates of sections 8.1 and 8.2 need the main job's libraries: missing {missing or libs}")
    return libs


def test_tools_record_judges_every_written_library(monkeypatch):
    libs = _written(monkeypatch)
    st = record.status("tools")
    assert st.state == "ok", f"the 8.1/8.2 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    got = sorted((it["gate"], it["library"]) for it in st.record["items"])
    assert got == sorted((g, str(p.resolve())) for p in libs for g in ("opensta", "opensta-listed", "yosys"))
    # every check passed, but the listed design on a library the main job left every listed cell out
    # of: not run, not ok, with its reason (issue 20)
    for it in st.record["items"]:
        if it.get("state") == record.NOT_RUN:
            assert it["gate"] == "opensta-listed" and it["ok"] is False and it["command"] == "", it
            assert "left out of the library by the main job" in it["reason"], it
        else:
            assert it["ok"] and it["state"] == "pass" and not it["reasons"], it


@pytest.mark.parametrize("how, sta_evidence", [("truncated", "read_liberty did not succeed"),
                                              ("no_delay_model", "no timing path")])
def test_garbled_copy_of_a_written_library_fails(monkeypatch, tmp_path, how, sta_evidence):
    for lib in _written(monkeypatch):
        bad = _garble(lib, tmp_path / f"{how}_{lib.name}", how)
        s = tools.sta_gate(bad, workdir=tmp_path / f"sta_{lib.name}")
        assert not s.ok and any(sta_evidence in r for r in s.reasons), s.summary()
        if how == "truncated":
            y = tools.yosys_gate(bad, workdir=tmp_path / f"ys_{lib.name}")
            assert not y.ok, y.summary()
