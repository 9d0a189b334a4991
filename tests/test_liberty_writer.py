"""The Liberty writer, its header and the merge (the specification, sections 4.3 and 6.1).

Inputs: the TEST-ONLY made-up results in tests/cases/results_sample (see its README).
"""
from __future__ import annotations

import copy
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from kipin import inputs, paths, results
from kipin.errors import KipinError, RunFailed
from kipin.inputs import Corner
from kipin.liberty import header as hdr
from kipin.liberty import maxcap
from kipin.liberty import parse as lp
from kipin.liberty import writer
from kipin.netlists import kit

SAMPLE = Path(__file__).parent / "cases" / "results_sample"
TT = "tt_025C_1v80"
LIBS = {"sky130_fd_sc_hd": "extracted", "sky130_fd_sc_hdll": "plain"}
CELLS = ("inv_8", "inv_2", "buf_1", "nand2_1")


def sample(lib: str, cell: str) -> dict:
    return results.load(lib, TT, LIBS[lib], cell, SAMPLE)


@pytest.fixture(scope="module")
def tt() -> Corner:
    (c,) = [c for c in inputs.read_corners() if c.name == TT]
    return c


@pytest.fixture(scope="module")
def built(tmp_path_factory, tt):
    """Fragments and merged libraries of the sample results, in a build folder of the test's own."""
    b = tmp_path_factory.mktemp("build")
    out = {}
    for lib in LIBS:
        for cell in CELLS:
            writer.write_fragment(sample(lib, cell), tt, writer.fragments_root(b), command="pytest sample")
        out[lib] = writer.merge(lib, tt, writer.fragments_root(b), writer.merged_path(lib, TT, b), command="pytest merge")
    return b, out


def num(x) -> float:
    return float(x)


# Kipin writes 6 significant digits (kipin.liberty.header.fmt): a written number is within half a
# unit of its 6th digit of the result, 5e-6 relative at most
WRITTEN_REL = 1e-5


def close(a: float, b: float) -> bool:
    return math.isclose(float(a), float(b), rel_tol=WRITTEN_REL, abs_tol=0.0)


# ---------------------------------------------------------------- fragments carry the results
@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("cell", CELLS)
def test_fragment_carries_results(built, lib, cell):
    b, _ = built
    path = writer.fragment_path(lib, TT, cell, writer.fragments_root(b))
    g = lp.parse(path.read_text(), str(path))
    res = sample(lib, cell)
    assert g.kind == "cell" and g.args == [kit.full_name(lib, cell)]
    assert close(g.attrs["area"], res["area"])
    pins = {p.args[0]: p for p in g.find("pin")}
    assert set(pins) == set(res["pins"])
    for name, d in res["pins"].items():
        p = pins[name]
        assert p.attrs["direction"] == d["direction"]
        assert p.attrs["related_power_pin"] == "VPWR" and p.attrs["related_ground_pin"] == "VGND"
        if d["direction"] == "input":
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert close(p.attrs[k], d[k]), (name, k)
            for k in ("rise_capacitance_range", "fall_capacitance_range"):
                (lo, hi), = p.complex[k]
                assert close(lo, min(d[k])) and close(hi, max(d[k])), (name, k)
        else:
            assert p.attrs["function"] == d["function"]
            # the figure of kipin.liberty.maxcap at the header's limit (tests/test_max_capacitance.py
            # checks it against the tables and header as written)
            assert close(p.attrs["max_capacitance"], maxcap.max_capacitance(d["timing"], hdr.max_transition(lib, TT)))
            arcs = p.find("timing")
            assert len(arcs) == len(d["timing"])
            for t, want in zip(arcs, d["timing"]):
                assert t.attrs["related_pin"] == want["related_pin"]
                assert t.attrs["timing_sense"] == want["timing_sense"]
                assert t.attrs.get("when") == want.get("when")
                for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    (tg,) = t.find(tab)
                    assert [num(x) for x in lp.numbers(tg.complex["index_1"][0][0])] == pytest.approx(want["index_1"], rel=WRITTEN_REL)
                    assert [num(x) for x in lp.numbers(tg.complex["index_2"][0][0])] == pytest.approx(want["index_2"], rel=WRITTEN_REL)
                    rows = [lp.numbers(r) for r in tg.complex["values"][0]]
                    assert rows == [pytest.approx(r, rel=WRITTEN_REL) for r in want[tab]]


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("cell", CELLS)
def test_pg_pins_as_shipped(built, lib, cell):
    b, _ = built
    g = lp.parse(writer.fragment_path(lib, TT, cell, writer.fragments_root(b)).read_text())
    shipped = kit.shipped_cell(lib, cell, TT)
    got = {p.args[0]: p.attrs for p in g.find("pg_pin")}
    want = {p.args[0]: {k: v for k, v in p.attrs.items()
                        if k in ("pg_type", "related_bias_pin", "physical_connection", "voltage_name")}
            for p in shipped.find("pg_pin")}
    assert got == want
    assert {n: a["pg_type"] for n, a in got.items()} == {
        "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


# ---------------------------------------------------------------- header (4.3)
def _shipped_values(lib: str, corner: str) -> dict:
    text, _ = kit.shipped(lib, corner)
    return hdr.header_values(text, f"{lib} {corner}")


def _compare_header(got: dict, want: dict, corner: Corner) -> None:
    for k in want:
        if k in hdr.CORNER_KEYS:
            continue
        assert got[k] == want[k], k
    assert got["nom_voltage"] == corner.voltage
    assert got["nom_temperature"] == corner.temperature
    assert got["nom_process"] == want["nom_process"]
    oc = got["operating_conditions"]
    assert oc["name"] == corner.name == got["default_operating_conditions"]
    assert oc["voltage"] == corner.voltage and oc["temperature"] == corner.temperature
    assert oc["process"] == want["operating_conditions"]["process"]
    assert oc["tree_type"] == want["operating_conditions"]["tree_type"]
    assert list(got["voltage_map"]) == list(want["voltage_map"])
    for name, v in want["voltage_map"].items():
        assert got["voltage_map"][name] == (0.0 if v == 0 else corner.voltage), name
    assert got["voltage_map"]["VPWR"] == got["voltage_map"]["VPB"] == corner.voltage
    assert got["voltage_map"]["VGND"] == got["voltage_map"]["VNB"] == 0.0


@pytest.mark.parametrize("lib", LIBS)
def test_header_matches_shipped_tt(built, lib, tt):
    _, libs = built
    text = libs[lib].read_text()
    g = lp.parse(text, str(libs[lib]))
    assert g.kind == "library" and g.args == [f"kipin_{lib}__{TT}"]
    got = hdr.header_values(g)
    want = _shipped_values(lib, TT)
    _compare_header(got, want, tt)
    # at a corner the kit ships, every value equals the shipped one
    assert got == want
    # no shipped table or template is carried
    for word in ("wire_load", "power_lut_template", "del_1_7_7", "normalized_driver_waveform", "values (\"0.0000000000"):
        assert word not in text


@pytest.mark.parametrize("lib", LIBS)
def test_header_at_a_corner_not_shipped_by_hdll(tmp_path, lib):
    """ss_100C_1v60: hd ships it (its own header is the source), hdll does not (tt's header is)."""
    corner = Corner("ss_100C_1v60", "ss", 1.6, 100.0, "slow", "max")
    for cell in CELLS:
        res = copy.deepcopy(sample(lib, cell))
        res["corner"] = corner.name
        writer.write_fragment(res, corner, tmp_path / "f", command="pytest")
    out = writer.merge(lib, corner, tmp_path / "f", tmp_path / "lib.lib", command="pytest")
    got = hdr.header_values(out.read_text())
    src = corner.name if lib == "sky130_fd_sc_hd" else TT
    assert hdr.source_corner(lib, corner) == src
    _compare_header(got, _shipped_values(lib, src), corner)
    assert corner.name not in kit.shipped_corners("sky130_fd_sc_hdll")


@pytest.mark.parametrize("lib", LIBS)
def test_header_values_read_independently(built, lib):
    """The header reader against plain regular expressions over the kit's own text."""
    _, libs = built
    raw = lp.read_text(paths.kit_file(inputs.library(lib)["liberty"].format(corner=TT)))
    got = hdr.header_values(libs[lib].read_text())
    for attr in hdr.THRESHOLD_ATTRS + ("slew_derate_from_library", "default_max_transition"):
        m = re.search(rf"^\s*{attr}\s*:\s*([-\d.]+)\s*;", raw, flags=re.M)
        assert m, attr
        assert got[attr] == float(m.group(1)), attr
    for attr in ("time_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit", "voltage_unit"):
        m = re.search(rf'^\s*{attr}\s*:\s*"([^"]+)"', raw, flags=re.M)
        assert got[attr] == m.group(1)


@pytest.mark.parametrize("lib", LIBS)
def test_thresholds(lib):
    raw = lp.read_text(paths.kit_file(inputs.library(lib)["liberty"].format(corner=TT)))

    def pct(attr):
        return float(re.search(rf"^\s*{attr}\s*:\s*([-\d.]+)", raw, flags=re.M).group(1)) / 100

    th = hdr.thresholds(lib, TT)
    for e in ("rise", "fall"):
        assert th["slew_lower"][e] == pct(f"slew_lower_threshold_pct_{e}")
        assert th["slew_upper"][e] == pct(f"slew_upper_threshold_pct_{e}")
        assert th["input_delay"][e] == pct(f"input_threshold_pct_{e}")
        assert th["output_delay"][e] == pct(f"output_threshold_pct_{e}")
        assert th["slew_lower"][e] < th["slew_upper"][e]
    assert th["slew_derate"] == float(re.search(r"slew_derate_from_library\s*:\s*([\d.]+)", raw).group(1))
    # a corner the library does not ship reads the tt header
    assert hdr.thresholds(lib, "ss_100C_1v60")["source"] == hdr.source_file(lib, "ss_100C_1v60")
    assert hdr.source_corner("sky130_fd_sc_hdll", "ss_100C_1v60") == TT
    # Liberty transition s: the lower-upper time is s * derate, a full linear ramp s * derate / (upper - lower)
    s = 0.1
    assert hdr.full_ramp_ns(s, th, "rise") == pytest.approx(
        s * th["slew_derate"] / (th["slew_upper"]["rise"] - th["slew_lower"]["rise"]))


# ---------------------------------------------------------------- size limit (6.1)
def test_size_limit_boundary():
    limit = inputs.limits()["measure"]["fragment_max_bytes"]
    assert limit == 50000
    assert writer.check_size("x" * limit, "at the limit") == limit
    assert writer.check_size("x" * (limit - 1), "just under") == limit - 1
    with pytest.raises(KipinError, match="over the limit"):
        writer.check_size("x" * (limit + 1), "just over")


def test_size_limit_on_a_fragment(tmp_path, tt):
    res = sample("sky130_fd_sc_hd", "nand2_1")
    text = writer.fragment_text(res, tt, command="pytest")
    n = len(text.encode())
    with pytest.raises(KipinError, match="over the limit"):
        writer.write_fragment(res, tt, tmp_path, command="pytest", max_bytes=n - 1)
    assert not writer.fragment_path("sky130_fd_sc_hd", TT, "nand2_1", tmp_path).exists()
    p = writer.write_fragment(res, tt, tmp_path, command="pytest", max_bytes=n)
    assert p.stat().st_size == n


def test_size_limit_default_is_the_limits_file(tmp_path, tt):
    """A grid big enough to pass 50 000 bytes fails with the default limit."""
    res = copy.deepcopy(sample("sky130_fd_sc_hd", "nand2_1"))
    for arc in res["pins"]["Y"]["timing"]:
        arc["index_1"] = [0.01 * (i + 1) for i in range(25)]
        arc["index_2"] = [0.001 * (j + 1) for j in range(25)]
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[t] = [[0.1 + 0.0123456789 * i + 0.0098765432 * j for j in range(25)] for i in range(25)]
    assert len(writer.fragment_text(res, tt, "pytest").encode()) > inputs.limits()["measure"]["fragment_max_bytes"]
    with pytest.raises(KipinError, match="over the limit of 50000"):
        writer.write_fragment(res, tt, tmp_path, command="pytest")


# ---------------------------------------------------------------- missing figures: no default (5.6)
def _drop(path):
    def f(res):
        d = res
        for k in path[:-1]:
            d = d[k]
        del d[path[-1]]
    return f


def _set(path, value):
    def f(res):
        d = res
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = value
    return f


MISSING = {
    "rise_capacitance": ("nand2_1", _drop(["pins", "A", "rise_capacitance"]), "rise_capacitance"),
    "fall_capacitance": ("nand2_1", _drop(["pins", "B", "fall_capacitance"]), "fall_capacitance"),
    "capacitance": ("inv_8", _drop(["pins", "A", "capacitance"]), "capacitance"),
    "rise_range": ("inv_8", _drop(["pins", "A", "rise_capacitance_range"]), "rise_capacitance_range"),
    "fall_range_none": ("inv_8", _set(["pins", "A", "fall_capacitance_range"], None), "fall_capacitance_range"),
    "range_nan": ("inv_8", _set(["pins", "A", "fall_capacitance_range"], [0.01, float("nan")]), "fall_capacitance_range"),
    "pin": ("nand2_1", _drop(["pins", "B"]), "pin B"),
    "arc": ("nand2_1", lambda r: r["pins"]["Y"]["timing"].pop(1), "no timing arc from B"),
    "table": ("inv_2", _drop(["pins", "Y", "timing", 0, "cell_fall"]), "cell_fall"),
    "table_value": ("inv_2", lambda r: r["pins"]["Y"]["timing"][0]["rise_transition"][3].__setitem__(2, None), "rise_transition"),
    "index": ("inv_2", _drop(["pins", "Y", "timing", 0, "index_2"]), "index_2"),
    # over the header's default_max_transition (1.5 ns) at the least load: max_capacitance has no figure
    "max_capacitance": ("buf_1", lambda r: r["pins"]["X"]["timing"][0]["fall_transition"][0].__setitem__(0, 1.6),
                        "max_capacitance has no figure"),
    "area": ("buf_1", _drop(["area"]), "area"),
    "failed_run": ("buf_1", _set(["failed"], [{"what": "A rise slew 0.01", "reason": "no convergence"}]), "no convergence"),
}


@pytest.mark.parametrize("case", MISSING)
def test_missing_figure_leaves_the_cell_out(tmp_path, tt, case):
    cell, spoil, word = MISSING[case]
    lib = "sky130_fd_sc_hd"
    good = sample(lib, cell)
    root = tmp_path / "f"
    for c in CELLS:
        writer.write_fragment(sample(lib, c), tt, root, command="pytest")
    old = writer.fragment_path(lib, TT, cell, root)
    assert old.exists()
    bad = copy.deepcopy(good)
    spoil(bad)
    with pytest.raises(RunFailed, match=re.escape(word)):
        writer.write_fragment(bad, tt, root, command="pytest")
    assert not old.exists(), "an older fragment of a cell with a missing figure must go"
    merged = writer.merge(lib, tt, root, tmp_path / "m.lib", command="pytest")
    cells = [c.args[0] for c in lp.parse(merged.read_text()).find("cell")]
    assert kit.full_name(lib, cell) not in cells and len(cells) == len(CELLS) - 1


def test_untouched_sample_writes(tmp_path, tt):
    for lib in LIBS:
        for cell in CELLS:
            assert writer.write_fragment(sample(lib, cell), tt, tmp_path, command="pytest").is_file()


# ---------------------------------------------------------------- range order and nominal inside it (5.3)
@pytest.mark.parametrize("order", ["lo_hi", "hi_lo"])
@pytest.mark.parametrize("key", ["rise_capacitance_range", "fall_capacitance_range"])
def test_range_written_min_then_max(tmp_path, tt, order, key):
    res = copy.deepcopy(sample("sky130_fd_sc_hdll", "inv_8"))
    d = res["pins"]["A"]
    nominal = d[key.replace("_range", "")]
    lo, hi = nominal * 0.9, nominal * 1.2
    d[key] = [lo, hi] if order == "lo_hi" else [hi, lo]
    p = writer.write_fragment(res, tt, tmp_path, command="pytest")
    pin = lp.parse(p.read_text()).one("pin", "A")
    (a, b), = pin.complex[key]
    assert close(a, lo) and close(b, hi)
    assert float(a) < float(b)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", ["below", "above"])
def test_nominal_outside_range_fails(tmp_path, tt, edge, side):
    res = copy.deepcopy(sample("sky130_fd_sc_hd", "inv_2"))
    d = res["pins"]["A"]
    nom = d[f"{edge}_capacitance"]
    eps = nom * 1e-6
    d[f"{edge}_capacitance_range"] = [nom + eps, nom * 1.1] if side == "below" else [nom * 0.9, nom - eps]
    with pytest.raises(KipinError, match="outside its range"):
        writer.write_fragment(res, tt, tmp_path, command="pytest")
    # at the edge of the range it passes
    d[f"{edge}_capacitance_range"] = [nom, nom * 1.1] if side == "below" else [nom * 0.9, nom]
    assert writer.write_fragment(res, tt, tmp_path, command="pytest").is_file()


# ---------------------------------------------------------------- bad input to the writer
def test_wrong_corner_fails(tmp_path, tt):
    res = copy.deepcopy(sample("sky130_fd_sc_hd", "inv_2"))
    res["corner"] = "ss_100C_1v60"
    with pytest.raises(KipinError, match="for corner ss_100C_1v60"):
        writer.write_fragment(res, tt, tmp_path, command="pytest")


def test_unknown_kit_library_fails(tmp_path, tt):
    res = copy.deepcopy(sample("sky130_fd_sc_hd", "inv_2"))
    res["library"] = "nokit"
    with pytest.raises(KipinError, match="unknown library 'nokit'"):
        writer.write_fragment(res, tt, tmp_path, command="pytest")


def test_function_naming_unknown_pin_fails(tmp_path, tt):
    res = copy.deepcopy(sample("sky130_fd_sc_hd", "nand2_1"))
    res["pins"]["Y"]["function"] = "(!A) | (!Q)"
    with pytest.raises(KipinError, match="'Q'"):
        writer.write_fragment(res, tt, tmp_path, command="pytest")


# ---------------------------------------------------------------- merge
def test_merged_path_and_comment(built):
    b, libs = built
    for lib, kind in LIBS.items():
        assert libs[lib] == b / "liberty" / f"{lib}__{TT}.lib" == writer.merged_path(lib, TT, b)
        text = libs[lib].read_text()
        head = text[:text.index("library (")]
        assert f"Measured on the {kind} netlists" in head and "Made by: pytest merge" in head
        frag = writer.fragment_path(lib, TT, "inv_8", writer.fragments_root(b)).read_text()
        assert f"kind={kind}" in frag and f"on the {kind} netlist" in frag and "Made by: pytest sample" in frag
        # fragments sorted by cell name
        names = [c.args[0] for c in lp.parse(text).find("cell")]
        assert names == sorted(kit.full_name(lib, c) for c in CELLS)


def test_merge_is_atomic(tmp_path, tt):
    lib = "sky130_fd_sc_hd"
    root = tmp_path / "f"
    for c in CELLS:
        writer.write_fragment(sample(lib, c), tt, root, command="pytest")
    out = writer.merge(lib, tt, root, tmp_path / "m.lib", command="pytest")
    before = out.read_bytes()
    frag = writer.fragment_path(lib, TT, "inv_2", root)
    frag.write_text(frag.read_text()[:-40])  # a truncated fragment
    with pytest.raises(KipinError):
        writer.merge(lib, tt, root, out, command="pytest")
    assert out.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["f", "m.lib"]


def test_merge_refuses_another_kind(tmp_path, tt):
    lib = "sky130_fd_sc_hd"
    res = copy.deepcopy(sample(lib, "inv_2"))
    res["kind"] = "plain"
    writer.write_fragment(res, tt, tmp_path, command="pytest")
    with pytest.raises(KipinError, match="measured on the plain netlist"):
        writer.merge(lib, tt, tmp_path, tmp_path / "m.lib", command="pytest")
    assert not (tmp_path / "m.lib").exists()


def test_merge_without_fragments_fails(tmp_path, tt):
    with pytest.raises(KipinError, match="no Liberty fragments"):
        writer.merge("sky130_fd_sc_hd", tt, tmp_path, tmp_path / "m.lib")


def test_make_libs(tmp_path, tt):
    b = tmp_path / "build"
    for lib in LIBS:
        for c in CELLS:
            writer.write_fragment(sample(lib, c), tt, writer.fragments_root(b), command="pytest")
    p = subprocess.run(["make", "-C", str(paths.REPO), "libs", f"BUILD={b}"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    for lib in LIBS:
        out = writer.merged_path(lib, TT, b)
        g = lp.parse(out.read_text(), str(out))
        assert len(g.find("cell")) == len(CELLS)
        assert "kipin.liberty.merge" in out.read_text()[:1000]
    empty = subprocess.run(["make", "-C", str(paths.REPO), "libs", f"BUILD={tmp_path / 'none'}"],
                           capture_output=True, text=True)
    assert empty.returncode != 0 and "no Liberty fragments" in empty.stderr


def test_sample_inputs_are_labelled():
    assert "TEST INPUT ONLY" in (SAMPLE / "README.md").read_text()
    for f in SAMPLE.rglob("*.json"):
        assert "TEST INPUT ONLY" in json.loads(f.read_text())["note"]
