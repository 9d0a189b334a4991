"""The rule of max_capacitance (kipin/liberty/maxcap.py), its limit (kipin.liberty.header.max_transition),
how the writer writes it and how the timing stage names a pin without a figure as failed.

Every table here is made up for the test (TEST INPUT ONLY): no two corners of a table are equal, and
each case says where the crossing lies and works out its value in a comment.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from kipin import inputs, paths, results, timing
from kipin.errors import KipinError, RunFailed
from kipin.liberty import header as hdr
from kipin.liberty import maxcap
from kipin.liberty import parse as lp
from kipin.liberty import writer
from kipin.netlists import kit

LIMIT = 1.5
LOADS = [0.001, 0.01, 0.1, 0.2]


# ---------------------------------------------------------------- one row
def test_crossing_inside_an_interval():
    # 0.9 at 0.01, 2.0 at 0.1: 0.01 + (1.5 - 0.9) / (2.0 - 0.9) * 0.09
    assert maxcap.row_crossing(LOADS, [0.2, 0.9, 2.0, 3.1], LIMIT) == pytest.approx(0.01 + 0.6 / 1.1 * 0.09, rel=1e-12)


def test_crossing_in_the_last_interval():
    # 1.1 at 0.1, 2.3 at 0.2: 0.1 + 0.4 / 1.2 * 0.1
    assert maxcap.row_crossing(LOADS, [0.2, 0.5, 1.1, 2.3], LIMIT) == pytest.approx(0.1 + 0.4 / 1.2 * 0.1, rel=1e-12)


def test_crossing_exactly_at_a_point():
    assert maxcap.row_crossing(LOADS, [0.2, 1.5, 2.0, 2.5], LIMIT) == 0.01
    # at the least load itself: a figure (the least load), not a failure
    assert maxcap.row_crossing(LOADS, [1.5, 1.7, 2.0, 2.5], LIMIT) == 0.001


def test_never_reached_within_the_row():
    assert maxcap.row_crossing(LOADS, [0.2, 0.5, 1.1, 1.4], LIMIT) is None
    # reaching the limit at the greatest load without passing it: not past it within the row
    assert maxcap.row_crossing(LOADS, [0.2, 0.5, 1.1, 1.5], LIMIT) is None


def test_over_the_limit_at_the_least_load_fails():
    with pytest.raises(maxcap.LimitBelowTable, match="least load 0.001 pF"):
        maxcap.row_crossing(LOADS, [1.5000001, 1.7, 2.0, 2.5], LIMIT)


def test_the_first_crossing_of_a_row_that_falls_back():
    # up past the limit, down below it, up again: the first crossing, not the last
    first = 0.001 + 1.3 / 1.4 * 0.009
    assert maxcap.row_crossing(LOADS, [0.2, 1.6, 1.0, 2.0], LIMIT) == pytest.approx(first, rel=1e-12)


def test_row_of_another_length_fails():
    with pytest.raises(KipinError, match="3 values on 4 loads"):
        maxcap.row_crossing(LOADS, [0.2, 0.5, 1.1], LIMIT)


# ---------------------------------------------------------------- one table: the least over its rows
SLEWS = [0.01, 0.3, 1.5]
ROWS = [[0.10, 0.40, 1.20, 1.45],   # never reaches 1.5
        [0.12, 0.95, 1.80, 2.60],   # 0.01 + 0.55 / 0.85 * 0.09: the least crossing
        [0.31, 0.70, 1.60, 2.40]]   # 0.01 + 0.80 / 0.90 * 0.09
LEAST = 0.01 + 0.55 / 0.85 * 0.09
OTHER = 0.01 + 0.80 / 0.90 * 0.09


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_table_takes_the_least_crossing_over_its_rows(order):
    got = maxcap.table_limit([SLEWS[i] for i in order], LOADS, [ROWS[i] for i in order], LIMIT)
    assert got == pytest.approx(LEAST, rel=1e-12)
    assert OTHER > LEAST  # so the greatest crossing would be told apart


def test_table_that_never_reaches_the_limit_gives_its_greatest_load():
    assert maxcap.table_limit(SLEWS, LOADS, [ROWS[0], [0.2, 0.5, 1.3, 1.48], [0.3, 0.6, 0.9, 1.2]], LIMIT) == 0.2


def test_rows_past_the_limit_do_not_enter():
    # a row at an input transition over the limit (2.0 ns) that crosses early is left out
    got = maxcap.table_limit(SLEWS + [2.0], LOADS, ROWS + [[0.5, 1.9, 2.5, 3.0]], LIMIT)
    assert got == pytest.approx(LEAST, rel=1e-12)
    # at the limit itself (1.5 ns) a row enters
    got = maxcap.table_limit([0.01, 1.5], LOADS, [ROWS[0], [0.5, 1.9, 2.5, 3.0]], LIMIT)
    assert got == pytest.approx(0.001 + 1.0 / 1.4 * 0.009, rel=1e-12)


def test_table_without_a_row_at_or_below_the_limit_fails():
    with pytest.raises(KipinError, match="no input transition"):
        maxcap.table_limit([1.6, 2.0], LOADS, ROWS[:2], LIMIT)


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(KipinError, match="2 rows on an index_1 of 3"):
        maxcap.table_limit(SLEWS, LOADS, ROWS[:2], LIMIT)


# ---------------------------------------------------------------- a pin: the least over its tables
def arc(pin, rise_rows, fall_rows, **extra):
    return {"related_pin": pin, "timing_type": "combinational", "index_1": SLEWS, "index_2": LOADS,
            "cell_rise": [[9.0, 9.1, 9.2, 9.3]] * 3, "cell_fall": [[9.0, 9.1, 9.2, 9.3]] * 3,
            "rise_transition": rise_rows, "fall_transition": fall_rows, **extra}


NEVER = [[0.10, 0.40, 1.20, 1.45], [0.11, 0.42, 1.25, 1.47], [0.13, 0.45, 1.30, 1.49]]
# crossings worked out in this comment, each from the table's slowest row (1.5 ns), its least: A rise 0.1 + 0.2/1.0*0.1 =
# 0.12; B (a `when` arc) fall 0.01 + 0.7/0.9*0.09 = 0.08; enable rise 0.1 + 0.08/1.0*0.1 = 0.108;
# NEVER stays below the limit
A_RISE = [[0.10, 0.40, 1.20, 2.20], [0.11, 0.42, 1.25, 2.25], [0.13, 0.45, 1.30, 2.30]]
B_FALL = [[0.10, 0.40, 1.00, 1.40], [0.11, 0.42, 1.05, 1.47], [0.13, 0.80, 1.70, 2.60]]
EN_RISE = [[0.10, 0.40, 1.40, 2.40], [0.11, 0.42, 1.41, 2.41], [0.13, 0.45, 1.42, 2.42]]
PIN = [arc("A", A_RISE, NEVER),
       arc("B", NEVER, B_FALL, when="!A"),
       arc("TE", EN_RISE, NEVER, timing_type="three_state_enable"),
       # indexed by input transition alone, over the limit everywhere: does not enter
       {"related_pin": "TE", "timing_type": "three_state_disable", "index_1": SLEWS,
        "cell_rise": [0.1, 0.2, 0.3], "cell_fall": [0.1, 0.2, 0.3],
        "rise_transition": [3.0, 3.1, 3.2], "fall_transition": [3.0, 3.1, 3.2]}]


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_pin_takes_the_least_over_every_arc_and_table(order):
    got = maxcap.max_capacitance([PIN[i] for i in order], LIMIT)
    assert got == pytest.approx(0.01 + 0.7 / 0.9 * 0.09, rel=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_pin_least_over_rise_and_fall(swap):
    # the same tables under each other's names: the least crossing either way
    a = arc("A", A_RISE, EN_RISE) if not swap else arc("A", EN_RISE, A_RISE)
    assert maxcap.max_capacitance([a], LIMIT) == pytest.approx(0.108, rel=1e-12)


def test_each_arc_kind_sets_the_figure_where_it_is_the_least():
    # without the `when` arc the enable arc is the least (0.108); without both, A's rise (0.12)
    assert maxcap.max_capacitance([PIN[0], PIN[2], PIN[3]], LIMIT) == pytest.approx(0.108, rel=1e-12)
    assert maxcap.max_capacitance([PIN[0], PIN[3]], LIMIT) == pytest.approx(0.12, rel=1e-12)


def test_pin_that_never_reaches_the_limit_gives_the_greatest_load():
    assert maxcap.max_capacitance([arc("A", NEVER, NEVER), PIN[3]], LIMIT) == 0.2


def test_pin_over_the_limit_at_the_least_load_fails_naming_the_table():
    bad = [[0.10, 0.40, 1.20, 2.20], [0.11, 0.42, 1.25, 2.25], [1.60, 1.70, 1.80, 2.30]]
    with pytest.raises(maxcap.LimitBelowTable, match=r"arc 1 from B \(combinational when !A\) fall_transition"):
        maxcap.max_capacitance([PIN[0], arc("B", NEVER, bad, when="!A")], LIMIT, "pin Y: ")


def test_pin_without_a_load_indexed_table_fails():
    with pytest.raises(KipinError, match="no transition table indexed by load"):
        maxcap.max_capacitance([PIN[3]], LIMIT)


@pytest.mark.parametrize("bad", [0.0, -1.5, float("nan")])
def test_limit_must_be_positive(bad):
    with pytest.raises(KipinError, match="not a positive number"):
        maxcap.max_capacitance(PIN, bad)


# ---------------------------------------------------------------- the limit: the written header's
@pytest.mark.parametrize("lib", ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"])
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_limit_is_the_header_default_max_transition(lib, corner):
    raw = lp.read_text(paths.kit_file(hdr.source_file(lib, corner)))
    m = re.search(r"^\s*default_max_transition\s*:\s*([-\d.]+)\s*;", raw, flags=re.M)
    assert m
    assert hdr.max_transition(lib, corner) == float(m.group(1))


def _garbled_header(monkeypatch, old, new):
    """The kit's shipped header of the library with one line changed (old -> new, a regular expression)."""
    def fake(lib, corner):
        text, _ = kit.shipped(lib, hdr.source_corner(lib, corner))
        assert re.search(old, text, flags=re.M)
        return lp.parse(re.sub(old, new, text, count=1, flags=re.M).rstrip() + "\n}\n", "garbled header")

    monkeypatch.setattr(hdr, "shipped_header", fake)


def test_limit_without_default_max_transition_fails(monkeypatch):
    _garbled_header(monkeypatch, r"^\s*default_max_transition\s*:.*$", "")
    with pytest.raises(KipinError, match="no default_max_transition"):
        hdr.max_transition("sky130_fd_sc_hd", "tt_025C_1v80")


@pytest.mark.parametrize("value", ["0.0", "-1.5"])
def test_limit_not_positive_fails(monkeypatch, value):
    _garbled_header(monkeypatch, r"^(\s*default_max_transition\s*:)\s*[-\d.]+", rf"\g<1> {value}")
    with pytest.raises(KipinError, match="is not positive"):
        hdr.max_transition("sky130_fd_sc_hd", "tt_025C_1v80")


def test_limit_in_another_time_unit_fails(monkeypatch):
    _garbled_header(monkeypatch, r'^(\s*time_unit\s*:)\s*"1ns"', r'\g<1> "1ps"')
    with pytest.raises(KipinError, match="not \"1ns\""):
        hdr.max_transition("sky130_fd_sc_hd", "tt_025C_1v80")


# ---------------------------------------------------------------- the writer
SAMPLE = Path(__file__).parent / "cases" / "results_sample"
TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def tt():
    (c,) = [c for c in inputs.read_corners() if c.name == TT]
    return c


def sample(lib="sky130_fd_sc_hdll", cell="nand2_1"):
    kind = {"sky130_fd_sc_hd": "extracted", "sky130_fd_sc_hdll": "plain"}[lib]
    return copy.deepcopy(results.load(lib, TT, kind, cell, SAMPLE))


def written_mc(path: Path, pin: str) -> float:
    return float(lp.parse(path.read_text()).one("pin", pin).attrs["max_capacitance"])


@pytest.mark.parametrize("down", [1e-9, 0.0])
def test_fmt_down_never_rounds_up(down):
    for x in (0.16, 0.32, 0.1234567, 0.1234564, 0.09999999, 0.0886, 123.4567891):
        x = x - down
        s = writer.fmt_down(x)
        assert float(s) <= x and len(s.replace("0.", "").replace(".", "").lstrip("0")) <= 6
        assert float(s) >= x * (1 - 1e-5)
    assert writer.fmt_down(0.1234567) == "0.123456" and writer.fmt_down(0.16) == "0.16"
    with pytest.raises(KipinError, match="not a positive number"):
        writer.fmt_down(0.0)


def test_writer_writes_the_greatest_load_where_no_table_reaches_the_limit(tmp_path, tt):
    res = sample()
    top = max(res["pins"]["Y"]["timing"][0]["index_2"])
    assert all(max(max(r) for r in a[t]) < hdr.max_transition("sky130_fd_sc_hdll", tt)
               for a in res["pins"]["Y"]["timing"] for t in maxcap.TRANSITION_TABLES)
    assert written_mc(writer.write_fragment(res, tt, tmp_path, command="pytest"), "Y") == top


def first_crossing(loads, row, limit):
    """The test's own reading: the load where the line between two points first passes limit."""
    return next((x0 + (limit - v0) * (x1 - x0) / (v1 - v0)
                 for x0, x1, v0, v1 in zip(loads, loads[1:], row, row[1:]) if v1 > limit), None)


@pytest.mark.parametrize("which", [0, 1])
def test_writer_writes_the_crossing_of_the_arc_that_reaches_the_limit_first(tmp_path, tt, which):
    """The sample nand2_1 of hdll (two `when` arcs) with one arc's fall_transition scaled x4 and the
    other arc's rise_transition x2: both cross the limit, the first at a smaller load; the written
    figure is that one, whichever arc holds it."""
    res = sample()
    arcs = res["pins"]["Y"]["timing"]
    assert len(arcs) == 2 and all(a.get("when") for a in arcs)
    six = lambda v: float(hdr.fmt(v))  # as written: the writer reads the tables at 6 digits
    arcs[which]["fall_transition"] = [[six(4 * v) for v in r] for r in arcs[which]["fall_transition"]]
    arcs[1 - which]["rise_transition"] = [[six(2 * v) for v in r] for r in arcs[1 - which]["rise_transition"]]
    limit = hdr.max_transition("sky130_fd_sc_hdll", tt)
    loads = arcs[which]["index_2"]
    first = min(first_crossing(loads, r, limit) for r in arcs[which]["fall_transition"])
    later = min(first_crossing(loads, r, limit) for r in arcs[1 - which]["rise_transition"])
    assert first < later * 0.9 < later < max(loads)
    got = written_mc(writer.write_fragment(res, tt, tmp_path, command="pytest"), "Y")
    assert got == pytest.approx(first, rel=1e-5) and got <= first * (1 + 1e-9)


def test_writer_leaves_out_a_cell_over_the_limit_at_the_least_load(tmp_path, tt):
    res = sample("sky130_fd_sc_hd", "inv_2")
    old = writer.write_fragment(sample("sky130_fd_sc_hd", "inv_2"), tt, tmp_path, command="pytest")
    a = res["pins"]["Y"]["timing"][0]
    a["rise_transition"][-1][0] = 1.6  # the slowest input transition, the least load
    with pytest.raises(RunFailed, match="max_capacitance has no figure.*rise_transition.*least load"):
        writer.write_fragment(res, tt, tmp_path, command="pytest")
    assert not old.exists()


def test_writer_does_not_read_a_max_capacitance_of_the_results(tmp_path, tt):
    res = sample()
    want = written_mc(writer.write_fragment(res, tt, tmp_path / "a", command="pytest"), "Y")
    res["pins"]["Y"]["max_capacitance"] = 99.0
    assert written_mc(writer.write_fragment(res, tt, tmp_path / "b", command="pytest"), "Y") == want


def test_writer_reads_the_limit_from_the_header(tmp_path, tt, monkeypatch):
    """A lower limit in the header (planted through header.max_transition) moves the written figure."""
    res = sample()
    top = written_mc(writer.write_fragment(res, tt, tmp_path / "a", command="pytest"), "Y")
    monkeypatch.setattr(hdr, "max_transition", lambda lib, corner: 0.3)
    low = written_mc(writer.write_fragment(res, tt, tmp_path / "b", command="pytest"), "Y")
    assert low < top


# ---------------------------------------------------------------- the timing stage names the failure
def test_timing_names_only_the_output_without_a_figure():
    ok = {"timing": [arc("A", A_RISE, NEVER)]}
    bad = {"timing": [arc("A", NEVER, NEVER), arc("B", NEVER, [[1.6, 1.7, 1.8, 1.9]] * 3)]}
    one_d = {"timing": [PIN[3]]}
    for outs in ({"X": ok, "Y": bad, "Z": one_d}, {"Y": bad, "Z": one_d, "X": ok}):
        got = timing.max_capacitance_failed(outs, LIMIT, "sky130_fd_sc_hd__c")
        assert [f["what"] for f in got] == ["sky130_fd_sc_hd__c Y max_capacitance"]
        assert "least load" in got[0]["reason"] and "default_max_transition" in got[0]["reason"]
    assert timing.max_capacitance_failed({"X": ok, "Z": one_d}, LIMIT, "c") == []
