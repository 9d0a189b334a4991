"""Three-state outputs and per-state arcs (issue 7): states with a disabled output, the arcs
kipin.characterise.timing_arcs makes from the function strings, the disable delay, and the Liberty
writer's three-state arcs (1-D disable tables, the three_state attribute, the arcs it requires).

The results below are made up in the test (TEST-ONLY numbers, no ngspice run): they check the
writer's handling, not a figure."""
from __future__ import annotations

import copy

import numpy as np
import pytest

from kipin import characterise, inputs, measure, states
from kipin.errors import KipinError, RunFailed
from kipin.liberty import header as hdr
from kipin.liberty import parse as lp
from kipin.liberty import writer
from kipin.netlists import kit

HD = "sky130_fd_sc_hd"
TT = "tt_025C_1v80"
EINVP = {"inputs": ["A", "TE"], "outputs": {"Z": "(!A)"}, "three_state": {"Z": "(TE')"}}


def einvp_states(pin):
    return {(s.label(), s.edges): s for s in
            states.combinational_states(EINVP["inputs"], EINVP["outputs"], pin, EINVP["three_state"])}


# ---------------------------------------------------------------- states
def test_data_pin_of_a_three_state_cell():
    got = einvp_states("A")
    assert set(got) == {("TE=1", ("rise", "fall")), ("TE=0,Z=0", ("rise", "fall")), ("TE=0,Z=1", ("rise", "fall"))}
    assert got[("TE=1", ("rise", "fall"))].switching
    # disabled before and after the edge: the output keeps its bus level, a held state
    assert not got[("TE=0,Z=0", ("rise", "fall"))].switching
    assert not got[("TE=0,Z=1", ("rise", "fall"))].switching


def test_enable_pin_states_split_by_edge():
    got = einvp_states("TE")
    rise = {k[0] for k in got if k[1] == ("rise",)}
    fall = {k[0] for k in got if k[1] == ("fall",)}
    assert rise == {"A=0,Z=0", "A=0,Z=1", "A=1,Z=0", "A=1,Z=1"}   # enabling: starts disabled at either level
    assert fall == {"A=0", "A=1"}                                  # disabling: starts driven
    assert all(s.switching for s in got.values())                  # driven <-> disabled is a switch


@pytest.mark.parametrize("z", [0, 1])
def test_start_levels_of_a_disabled_output(z):
    st = einvp_states("A")[(f"TE=0,Z={z}", ("rise", "fall"))]
    for edge in ("rise", "fall"):
        assert states.start_levels(EINVP["outputs"], st, edge, EINVP["three_state"]) == {"Z": (z, False)}


@pytest.mark.parametrize("edge, level", [("rise", 1), ("fall", 0)])
def test_start_levels_of_a_driven_output(edge, level):
    st = einvp_states("A")[("TE=1", ("rise", "fall"))]
    assert states.start_levels(EINVP["outputs"], st, edge, EINVP["three_state"]) == {"Z": (level, True)}


def test_a_disabled_output_without_a_level_is_refused():
    st = states.State("A", (("TE", 0),), False)
    with pytest.raises(KipinError, match="no level"):
        states.start_levels(EINVP["outputs"], st, "rise", EINVP["three_state"])


def test_cells_without_three_state_keep_their_states():
    got = states.combinational_states(["A", "B"], {"Y": "!(A&B)"}, "A")
    assert [(s.label(), s.switching, s.edges, s.z_start) for s in got] == [
        ("B=0", False, ("rise", "fall"), ()), ("B=1", True, ("rise", "fall"), ())]


@pytest.mark.parametrize("b, sense", [(0, "positive_unate"), (1, "negative_unate")])
def test_state_sense_of_xor(b, sense):
    st = states.State("A", (("B", b),), True)
    assert states.state_sense("(A&!B) | (!A&B)", st) == sense


def test_state_sense_of_a_held_state_is_refused():
    with pytest.raises(KipinError, match="does not change"):
        states.state_sense("!(A&B)", states.State("A", (("B", 0),), False))


# ---------------------------------------------------------------- arcs from the function strings
def arcs_of(lib, cell):
    return [(a.pin, a.timing_type, a.sense, a.when, [(e, s.label(), o) for e, s, o in a.parts])
            for a in characterise.timing_arcs(kit.cell_info(lib, cell))]


def test_xor_arcs_one_per_state_with_its_sense():
    got = arcs_of(HD, "xor2_1")
    assert ("A", "combinational", "positive_unate", "!B", [("rise", "B=0", "rise"), ("fall", "B=0", "fall")]) in got
    assert ("A", "combinational", "negative_unate", "B", [("rise", "B=1", "fall"), ("fall", "B=1", "rise")]) in got
    assert ("B", "combinational", "positive_unate", "!A", [("rise", "A=0", "rise"), ("fall", "A=0", "fall")]) in got
    assert ("B", "combinational", "negative_unate", "A", [("rise", "A=1", "fall"), ("fall", "A=1", "rise")]) in got
    assert len(got) == 4


def test_a22oi_has_three_arcs_per_pin():
    got = arcs_of(HD, "a22oi_1")
    assert len(got) == 12
    for pin in ("A1", "A2", "B1", "B2"):
        mine = [g for g in got if g[0] == pin]
        assert len(mine) == 3 and all(g[2] == "negative_unate" and g[3] for g in mine)


def test_single_state_arcs_have_no_when():
    assert arcs_of(HD, "nand2_1") == [
        ("A", "combinational", "negative_unate", None, [("rise", "B=1", "fall"), ("fall", "B=1", "rise")]),
        ("B", "combinational", "negative_unate", None, [("rise", "A=1", "fall"), ("fall", "A=1", "rise")])]


def test_einvp_arcs():
    got = arcs_of(HD, "einvp_1")
    assert got == [
        ("A", "combinational", "negative_unate", None, [("rise", "TE=1", "fall"), ("fall", "TE=1", "rise")]),
        # enabling: the output starts at the level opposite the one it is driven to
        ("TE", "three_state_enable", "positive_unate", None, [("rise", "A=0,Z=0", "rise"), ("rise", "A=1,Z=1", "fall")]),
        # disabling: cell_rise is 0 -> Z (A=1 drives 0), cell_fall 1 -> Z
        ("TE", "three_state_disable", "negative_unate", None, [("fall", "A=0", "fall"), ("fall", "A=1", "rise")])]


@pytest.mark.parametrize("n, compact", [(4, False), (5, True), (12, True)])
def test_compact_grid_above_the_arc_count(n, compact):
    conf = inputs.settings()["nldm"]
    g = characterise.nldm_grid(conf, n)
    assert (g["slews_ns"] == conf["compact"]["slews_ns"]) == compact
    assert (g["loads_pF"] == conf["compact"]["loads_pF"]) == compact
    assert sum(g["load_groups"]) == len(g["loads_pF"])


# ---------------------------------------------------------------- the disable delay
def disable_wave(t_fall_ns: float, tau_ns: float, i0: float):
    t = np.linspace(0, 2e-9, 4001)
    vin = np.clip(1.8 * (1 - (t - 0.5e-9) / 0.2e-9), 0, 1.8)           # 50 % at 0.6 ns
    i = np.where(t < t_fall_ns * 1e-9, i0, i0 * np.exp(-(t - t_fall_ns * 1e-9) / (tau_ns * 1e-9)))
    return t, vin, i


@pytest.mark.parametrize("i0", [1e-4, -1e-4])
def test_disable_delay_by_hand(i0):
    t, vin, i = disable_wave(0.65, 0.05, i0)
    # current at 10 % of its start: 0.65 ns + 0.05 ns x ln(10); the input's 50 % at 0.6 ns
    want = 0.65e-9 + 0.05e-9 * np.log(10) - 0.6e-9
    got = measure.disable_delay(t, vin, i, 1.8, 0.5, False, 0.1)
    assert got == pytest.approx(want, rel=1e-3)


def test_disable_delay_fraction_orders():
    t, vin, i = disable_wave(0.65, 0.05, 1e-4)
    assert measure.disable_delay(t, vin, i, 1.8, 0.5, False, 0.5) < measure.disable_delay(t, vin, i, 1.8, 0.5, False, 0.1)


def test_disable_delay_without_drive_fails():
    t, vin, _ = disable_wave(0.65, 0.05, 1e-4)
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.disable_delay(t, vin, np.zeros_like(t), 1.8, 0.5, False, 0.1)


def test_disable_delay_that_never_ends_fails():
    t, vin, _ = disable_wave(0.65, 0.05, 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.disable_delay(t, vin, np.full_like(t, 1e-4), 1.8, 0.5, False, 0.1)


def test_current_transition_by_hand():
    t, _, i = disable_wave(0.65, 0.05, 1e-4)
    # 80 % -> 20 % of an exponential: tau x ln(4); derate 0.75 divides it
    assert measure.current_transition(t, i, 0.2, 0.8, 0.75) == pytest.approx(0.05e-9 * np.log(4) / 0.75, rel=1e-3)


@pytest.mark.parametrize("bad", [0, 1, -0.1, 1.5, "x"])
def test_disable_fraction_must_be_a_fraction(monkeypatch, bad):
    real = inputs.settings()
    monkeypatch.setattr(inputs, "settings", lambda: {**real, "three_state": {"disable_current_fraction": bad}})
    with pytest.raises(KipinError, match="disable_current_fraction"):
        characterise.disable_fraction()


# ---------------------------------------------------------------- the writer
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


def table(base):
    return [[base * (1 + i) * (1 + 2 * j) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def pin_caps(c):
    return {"direction": "input", "records": [], "skipped": [], "capacitance": c, "rise_capacitance": c,
            "fall_capacitance": c, "rise_capacitance_range": [0.9 * c, 1.1 * c],
            "fall_capacitance_range": [0.9 * c, 1.1 * c], "range_widened_to_nominal": []}


def einvp_results():
    """TEST-ONLY made-up results of hd einvp_1 in the shape kipin.characterise writes."""
    two_d = lambda: {"index_1": SLEWS, "index_2": LOADS, "cell_rise": table(0.03), "cell_fall": table(0.02),
                     "rise_transition": table(0.04), "fall_transition": table(0.025)}
    arcs = [{"related_pin": "A", "timing_sense": "negative_unate", "timing_type": "combinational", **two_d()},
            {"related_pin": "TE", "timing_sense": "positive_unate", "timing_type": "three_state_enable", **two_d()},
            {"related_pin": "TE", "timing_sense": "negative_unate", "timing_type": "three_state_disable",
             "index_1": SLEWS, "cell_rise": [0.01, 0.02, 0.03], "cell_fall": [0.06, 0.08, 0.2],
             "rise_transition": [0.005, 0.01, 0.05], "fall_transition": [0.02, 0.03, 0.1]}]
    return {"library": HD, "corner": TT, "kind": "extracted", "cell": "einvp_1",
            "cell_name": "sky130_fd_sc_hd__einvp_1", "area": 8.0, "failed": [],
            "pins": {"A": pin_caps(0.0024), "TE": pin_caps(0.0025),
                     "Z": {"direction": "output", "function": "(!A)", "three_state": "(TE')",
                           "timing": arcs}}}


@pytest.fixture(scope="module")
def tt():
    (c,) = [c for c in inputs.read_corners() if c.name == TT]
    return c


def test_three_state_fragment(tmp_path, tt):
    p = writer.write_fragment(einvp_results(), tt, tmp_path, command="pytest")
    text = p.read_text()
    cell = lp.parse(text)
    z = cell.one("pin", "Z")
    assert z.attrs["three_state"] == "(TE')"
    tgs = {tg.attrs["timing_type"]: tg for tg in z.find("timing")}
    assert set(tgs) == {"combinational", "three_state_enable", "three_state_disable"}
    dis = tgs["three_state_disable"]
    assert {g.kind for g in dis.groups} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    rise = dis.one("cell_rise")
    assert rise.args == ["kipin_delay_3"]
    assert "index_2" not in rise.complex
    assert [float(x) for x in lp.numbers(rise.complex["values"][0][0])] == pytest.approx([0.01, 0.02, 0.03])
    assert hdr.templates_used(text) == ["kipin_delay_3", "kipin_delay_3x3"]


def test_one_dimensional_template_text():
    text = hdr._template_text("kipin_delay_4")
    assert "variable_1" in text and "variable_2" not in text and "index_2" not in text
    assert lp.parse("library (x) {\n" + text + "}\n").one("lu_table_template", "kipin_delay_4") is not None


@pytest.mark.parametrize("ttype", ["three_state_enable", "three_state_disable"])
def test_missing_three_state_arc_leaves_the_cell_out(tmp_path, tt, ttype):
    res = einvp_results()
    res["pins"]["Z"]["timing"] = [a for a in res["pins"]["Z"]["timing"] if a["timing_type"] != ttype]
    with pytest.raises(RunFailed, match=ttype):
        writer.write_fragment(res, tt, tmp_path, command="pytest")


def test_disable_arc_with_a_load_index_is_refused(tmp_path, tt):
    res = einvp_results()
    res["pins"]["Z"]["timing"][2]["index_2"] = LOADS
    with pytest.raises(KipinError, match="input transition alone"):
        writer.write_fragment(res, tt, tmp_path, command="pytest")


@pytest.mark.parametrize("value", [None, "(TE)"])
def test_three_state_attribute_must_be_the_cells(tmp_path, tt, value):
    res = einvp_results()
    if value is None:
        del res["pins"]["Z"]["three_state"]
    else:
        res["pins"]["Z"]["three_state"] = value
    with pytest.raises(KipinError, match="three_state"):
        writer.write_fragment(res, tt, tmp_path, command="pytest")


def test_disable_table_of_the_wrong_length_is_refused(tmp_path, tt):
    res = copy.deepcopy(einvp_results())
    res["pins"]["Z"]["timing"][2]["cell_fall"] = [0.06, 0.08]
    with pytest.raises(KipinError):
        writer.write_fragment(res, tt, tmp_path, command="pytest")
