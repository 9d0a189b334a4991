"""Gate of the specification, section 7.3 (kipin/gates/direct.py).

The verdict is tested on planted figures just past its limits on each side; the runner's parsers on
garbled tool output; the integration tests rerun the gate's figures on Kipin's written libraries under the
build folder (its ngspice runs come from the cache) and read the record the gate step of `make test`
wrote (they fail with a clear message when those are missing).
"""
from __future__ import annotations

import dataclasses
import json
from pathlib import Path

import pytest

from kipin import paths, sample
from kipin.errors import KipinError, RunFailed
from kipin.gates import direct as dg
from kipin.gates import cellnets, common, direct_verdict, record, spice_ref, sta_run, written

LIBS = ("libA", "libB")
LIM = {"delay_rel": 0.05, "delay_abs_ps": 2.0, "index_clearance_rel": 0.01, "load_match_rel": 0.002}
OUT_EDGE = {"rise": "fall", "fall": "rise"}
INDEX2 = {lib: [0.001, 0.0032, 0.009, 0.022, 0.05, 0.11, 0.24] for lib in LIBS}
C = 0.0041   # pF per copy: N*C stays clear of INDEX2 for N = 1..3 (0.0041, 0.0082, 0.0123)
# (cell, pin, states): nand2 pins have two states, inv one
PINS = (("inv", "A", ("-",)), ("nand", "A", ("B=0", "B=1")), ("nand", "B", ("A=0", "A=1")))
COPIES = (1, 2, 3)
SLEWS = (0.02, 0.6)      # the driver's input transitions (ns); ngspice's delays grow with the slew
SLEW_FACTOR = {0.02: 1.0, 0.6: 1.5}


def delay_of(i: int, n: int, slew: float, delay_ps: float = 100.0, spread_ps: float = 10.0) -> float:
    """ngspice delay (ns) in a pin's i-th state with n copies at one input slew."""
    return (delay_ps + i * spread_ps) * n * SLEW_FACTOR[slew] * 1e-3


def base(delay_ps: float = 100.0, spread_ps: float = 10.0):
    """Figures of a passing gate: in each pin's second state ngspice is spread_ps slower; OpenSTA's
    min analysis equals the least state's delay and max analysis the greatest's."""
    cases, spice, sta = [], [], []
    caps = {}
    for lib in LIBS:
        for cell, pin, sts in PINS:
            for e in common.EDGES:
                for a in common.ANALYSES:
                    caps[(lib, cell, pin, e, a)] = C
            for slew in SLEWS:
                for n in COPIES:
                    for i, s in enumerate(sts):
                        cases.append((lib, cell, pin, n, s, slew))
                        for e in common.EDGES:
                            d = delay_of(i, n, slew, delay_ps, spread_ps)
                            spice.append(dg.SpicePoint(lib, cell, pin, n, e, s, d, slew))
                    for e in common.EDGES:
                        lo = delay_of(0, n, slew, delay_ps, spread_ps)
                        hi = delay_of(len(sts) - 1, n, slew, delay_ps, spread_ps)
                        # OpenSTA runs every state; its delay does not depend on the state
                        for s in sts:
                            sta.append(dg.StaPoint(lib, cell, pin, n, e, s, "min", lo, OUT_EDGE[e], n * C, slew))
                            sta.append(dg.StaPoint(lib, cell, pin, n, e, s, "max", hi, OUT_EDGE[e], n * C, slew))
    return cases, spice, sta, caps


def verdict(cases, spice, sta, caps, index2=INDEX2, problems=()):
    return direct_verdict.judge(cases, spice, sta, caps, index2, OUT_EDGE, LIM, list(problems))


def set_sta(sta, lib, cell, pin, n, e, a, delay_ns=None, slew=None, **more):
    """Every OpenSTA figure of one (library, pin, copies, edge, analysis), over all states, and of one
    slew (every slew when None), set to delay_ns (kept when None)."""
    out = []
    for p in sta:
        if (p.library, p.cell, p.pin, p.copies, p.edge, p.analysis) == (lib, cell, pin, n, e, a) and \
                (slew is None or p.slew_ns == slew):
            p = dataclasses.replace(p, **({"delay_ns": delay_ns} if delay_ns is not None else {}), **more)
        out.append(p)
    return out


def set_spice(spice, lib, cell, pin, n, e, state, delay_ns, slew):
    return [dataclasses.replace(p, delay_ns=delay_ns) if (p.library, p.cell, p.pin, p.copies, p.edge, p.state,
                                                          p.slew_ns) == (lib, cell, pin, n, e, state, slew) else p
            for p in spice]


# ---------------------------------------------------------------- the verdict
def test_base_passes():
    v = verdict(*base())
    assert v.passed, v.failures
    assert len(v.compared) == len(LIBS) * len(PINS) * len(COPIES) * len(SLEWS) * 2 * 2


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("cell,pin", [("inv", "A"), ("nand", "A"), ("nand", "B")])
@pytest.mark.parametrize("edge", common.EDGES)
@pytest.mark.parametrize("analysis", common.ANALYSES)
@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_limit_one_point(lib, cell, pin, edge, analysis, slew, sign):
    """Two copies: ngspice 200 ps (least state) or 220 ps (greatest) times the slew's factor: the
    relative term decides. min analysis (against the least) and max analysis (against the greatest)
    later (sign 1) or earlier (-1) by just inside passes, just past fails, with every other library,
    pin, edge, slew and analysis passing (section 7.3 (b) judges either way)."""
    cases, spice, sta, caps = base()
    n_states = len(next(s for c, p, s in PINS if (c, p) == (cell, pin)))
    ref = delay_of(0 if analysis == "min" else n_states - 1, 2, slew)
    allowed = 0.05 * ref
    how = "slow by" if sign > 0 else "fast by"
    inside = set_sta(sta, lib, cell, pin, 2, edge, analysis, ref + sign * allowed * 0.999, slew)
    v = verdict(cases, spice, inside, caps)
    assert v.passed, v.failures
    past = set_sta(sta, lib, cell, pin, 2, edge, analysis, ref + sign * allowed * 1.001, slew)
    v = verdict(cases, spice, past, caps)
    assert not v.passed
    assert len(v.failures) == 1, v.failures
    assert how in v.failures[0] and f"{lib} {cell}/{pin} x2 slew {slew:g} ns input {edge} {analysis}" in v.failures[0]
    w = v.worst()
    assert (w.library, w.cell, w.pin, w.copies, w.edge, w.analysis, w.slew_ns) == (lib, cell, pin, 2, edge, analysis,
                                                                                    slew)
    assert w.ratio(LIM) == pytest.approx(1.001) and w.side == "both"


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("edge", common.EDGES)
@pytest.mark.parametrize("analysis", common.ANALYSES)
@pytest.mark.parametrize("sign", [1, -1])
def test_absolute_limit_one_point(lib, edge, analysis, sign):
    """ngspice 20 ps: 5% is 1 ps, so the 2 ps term decides, later (sign 1) or earlier (-1), for min
    and max analysis alike."""
    cases, spice, sta, caps = base()
    slew = SLEWS[0]
    spice = set_spice(spice, lib, "inv", "A", 1, edge, "-", 0.020, slew)
    other = "max" if analysis == "min" else "min"
    sta = set_sta(sta, lib, "inv", "A", 1, edge, other, 0.020, slew)    # one state: both analyses judge it
    v = verdict(cases, spice, set_sta(sta, lib, "inv", "A", 1, edge, analysis, 0.020 + sign * 0.00199, slew), caps)
    assert v.passed, v.failures
    v = verdict(cases, spice, set_sta(sta, lib, "inv", "A", 1, edge, analysis, 0.020 + sign * 0.00201, slew), caps)
    assert not v.passed and len(v.failures) == 1 and ("slow by" if sign > 0 else "fast by") in v.failures[0]
    assert f"input {edge} {analysis}" in v.failures[0]


@pytest.mark.parametrize("order", ["least first", "greatest first"])
def test_min_and_max_cannot_change_places(order):
    """Unequal state delays (100 and 120 ps) listed in both orders: min analysis is judged against the
    least, max against the greatest; OpenSTA's min and max swapped fails."""
    lib, cell, pin, n, e, slew = "libA", "nand", "A", 1, "rise", SLEWS[0]
    cases, spice, sta, caps = base()
    slow_state, fast_state = ("B=1", "B=0") if order == "least first" else ("B=0", "B=1")
    spice = set_spice(spice, lib, cell, pin, n, e, fast_state, 0.100, slew)
    spice = set_spice(spice, lib, cell, pin, n, e, slow_state, 0.120, slew)
    if order == "greatest first":
        spice = list(reversed(spice))
        cases = list(reversed(cases))
    good = set_sta(set_sta(sta, lib, cell, pin, n, e, "min", 0.100, slew), lib, cell, pin, n, e, "max", 0.120, slew)
    v = verdict(cases, spice, good, caps)
    assert v.passed, v.failures
    judged = {c.analysis: c for c in v.compared
              if (c.library, c.cell, c.pin, c.copies, c.edge, c.slew_ns) == (lib, cell, pin, n, e, slew)}
    assert judged["min"].state == fast_state and judged["min"].spice_ns == pytest.approx(0.100)
    assert judged["max"].state == slow_state and judged["max"].spice_ns == pytest.approx(0.120)
    swapped = set_sta(set_sta(sta, lib, cell, pin, n, e, "min", 0.120, slew), lib, cell, pin, n, e, "max", 0.100, slew)
    v = verdict(cases, spice, swapped, caps)
    assert not v.passed
    assert any(" min (state " in f and "slow by" in f for f in v.failures)
    assert any(" max (state " in f and "fast by" in f for f in v.failures)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_decides_not_the_median(order):
    """Unequal errors listed in both orders: worst() is the greatest ratio to the bound; the least
    (min and max changed places) fails."""
    cases, spice, sta, caps = base()
    # every min point 4% later, every max point 4% earlier (inside), one max point 6% earlier (outside)
    sta = [dataclasses.replace(p, delay_ns=p.delay_ns * (1.04 if p.analysis == "min" else 0.96)) for p in sta]
    assert verdict(cases, spice, sta, caps).passed
    sta = set_sta(sta, "libB", "nand", "B", 3, "fall", "max", delay_of(1, 3, 0.6) * 0.94, 0.6)
    if order == -1:
        cases, spice, sta = cases[::-1], spice[::-1], sta[::-1]
    v = verdict(cases, spice, sta, caps)
    assert not v.passed
    w = v.worst()
    assert (w.library, w.pin, w.copies, w.edge, w.analysis, w.slew_ns) == ("libB", "B", 3, "fall", "max", 0.6)
    assert w.ratio(LIM) == pytest.approx(0.06 / 0.05)
    assert v.worst("libA").ratio(LIM) == pytest.approx(0.04 / 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_library_in_both_orders(order):
    """Inside the bound, one min point 3 % later and one max point 4.5 % earlier in libA: worst("libA")
    is the second, whichever is listed first; worst() over both libraries too."""
    cases, spice, sta, caps = base()
    sta = set_sta(sta, "libA", "inv", "A", 2, "rise", "min", delay_of(0, 2, 0.02) * 1.03, 0.02)
    sta = set_sta(sta, "libA", "nand", "A", 1, "fall", "max", delay_of(1, 1, 0.6) * 0.955, 0.6)
    if order == -1:
        cases, spice, sta = cases[::-1], spice[::-1], sta[::-1]
    v = verdict(cases, spice, sta, caps)
    assert v.passed, v.failures
    for w in (v.worst("libA"), v.worst()):
        assert (w.library, w.cell, w.pin, w.copies, w.edge, w.analysis) == ("libA", "nand", "A", 1, "fall", "max")
        assert w.ratio(LIM) == pytest.approx(0.045 / 0.05)
    assert v.worst("libB").ratio(LIM) == pytest.approx(0.0, abs=1e-9)


def test_wrong_output_edge_fails():
    cases, spice, sta, caps = base()
    sta = set_sta(sta, "libA", "inv", "A", 2, "rise", "min", None, 0.6, out_edge="rise")
    v = verdict(cases, spice, sta, caps)
    assert not v.passed and len(v.failures) == 1 and "output edge is rise" in v.failures[0]


@pytest.mark.parametrize("analysis", common.ANALYSES)
def test_load_on_driver_index_is_undecided(analysis):
    lib = "libB"
    cases, spice, sta, caps = base()
    # 2 copies of 0.00453 pF = 0.00906 pF: within 1% of index 0.009 -> undecided, at each slew
    caps = {**caps, (lib, "inv", "A", "rise", analysis): 0.00453}
    sta2 = set_sta(sta, lib, "inv", "A", 2, "rise", analysis, load_pF=0.00906)
    sta2 = set_sta(sta2, lib, "inv", "A", 1, "rise", analysis, load_pF=0.00453)
    sta2 = set_sta(sta2, lib, "inv", "A", 3, "rise", analysis, load_pF=0.01359)
    v = verdict(cases, spice, sta2, caps)
    assert not v.passed
    assert len(v.failures) == len(SLEWS), v.failures
    assert all("undecided" in f and "0.009" in f and "x2" in f for f in v.failures)
    # just clear of the index (1.1% away): decided, and passing
    caps = {**caps, (lib, "inv", "A", "rise", analysis): 0.00455}
    sta3 = set_sta(sta, lib, "inv", "A", 2, "rise", analysis, load_pF=0.0091)
    sta3 = set_sta(sta3, lib, "inv", "A", 1, "rise", analysis, load_pF=0.00455)
    sta3 = set_sta(sta3, lib, "inv", "A", 3, "rise", analysis, load_pF=0.01365)
    v = verdict(cases, spice, sta3, caps)
    assert v.passed, v.failures


def test_load_not_n_times_pin_capacitance_fails():
    cases, spice, sta, caps = base()
    sta = set_sta(sta, "libA", "nand", "B", 3, "fall", "max", None, 0.02, load_pF=3 * C * 1.01)
    v = verdict(cases, spice, sta, caps)
    assert not v.passed and len(v.failures) == 1 and "OpenSTA's load" in v.failures[0]


def test_missing_figures_fail():
    cases, spice, sta, caps = base()
    drop = ("libA", "nand", "A", 2, "fall", "B=1", 0.6)
    v = verdict(cases, [p for p in spice if (p.library, p.cell, p.pin, p.copies, p.edge, p.state, p.slew_ns) != drop],
                sta, caps)
    assert not v.passed and len(v.failures) == 1 and "no ngspice delay" in v.failures[0]
    v = verdict(cases, spice, [p for p in sta if not (p.library == "libB" and p.copies == 3 and p.analysis == "max")], caps)
    assert not v.passed and all("no OpenSTA delay" in f for f in v.failures)
    v = verdict(cases, spice, [p for p in sta if not (p.slew_ns == 0.6 and p.copies == 1)], caps)
    assert not v.passed and all("no OpenSTA delay" in f and "slew 0.6 ns" in f for f in v.failures)
    v = verdict(cases, spice, sta, {})
    assert not v.passed
    v = verdict(cases, spice, sta, caps, index2={})
    assert not v.passed
    v = verdict([], [], [], caps)
    assert not v.passed
    v = verdict(cases, spice, sta, caps, problems=["ngspice gave no kd2_3_r"])
    assert not v.passed


def test_figures_of_another_slew_are_not_taken():
    """ngspice and OpenSTA figures of a slew not planned leave the planned slew's points undecided."""
    cases, spice, sta, caps = base()
    cases = [c for c in cases if c[5] == 0.02] + [c[:5] + (0.2,) for c in cases if c[5] == 0.6]
    v = verdict(cases, spice, sta, caps)
    assert not v.passed and all("undecided" in f and "slew 0.2 ns" in f for f in v.failures)


def test_duplicate_figures_fail():
    cases, spice, sta, caps = base()
    assert not verdict(cases, spice + spice[:1], sta, caps).passed
    assert not verdict(cases, spice, sta + sta[-1:], caps).passed


# ---------------------------------------------------------------- ramps and thresholds
TH = {"slew_derate_from_library": 0.75,
      **{f"{k}_{e}": v for e in common.EDGES for k, v in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                                      ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))}}


def test_ramp_from_liberty_transition():
    assert common.full_ramp_ns(TH, 0.08, "rise") == pytest.approx(0.1)
    assert common.full_ramp_ns({**TH, "slew_derate_from_library": 1.0}, 0.08, "fall") == pytest.approx(0.08 / 0.6)
    tl = common.input_ramp(TH, 1.8, 0.08, 0.1, 2.0)
    vals = [float(x) for x in tl.pwl.split()]
    pts = list(zip(vals[::2], vals[1::2]))
    # breakpoints where the rising ramp crosses 20, 50 and 80 % and the falling one likewise
    for t, v in [(0.1e-9, 0), (0.12e-9, 0.36), (0.15e-9, 0.9), (0.18e-9, 1.44), (0.2e-9, 1.8),
                 (2.1e-9, 1.8), (2.12e-9, 1.44), (2.15e-9, 0.9), (2.18e-9, 0.36), (2.2e-9, 0)]:
        assert any(abs(a - t) < 1e-15 and abs(b - v) < 1e-9 for a, b in pts), (t, v)
    assert tl.fall_start == pytest.approx(2.1) and tl.stop == pytest.approx(4.1)
    with pytest.raises(KipinError):
        common.input_ramp(TH, 1.8, 5.0, 0.1, 2.0)


# ---------------------------------------------------------------- tool output
def test_ngspice_output_parsing():
    ok = "KIPIN-MEAS kd1_0_r 6.71313E-11\nKIPIN-MEAS kd1_0_f 1.2E-10\nKIPIN-DONE\n"
    assert spice_ref.parse_ngspice(0, ok, "") == {"kd1_0_r": 6.71313e-11, "kd1_0_f": 1.2e-10}
    with pytest.raises(RunFailed):
        spice_ref.parse_ngspice(1, ok, "")
    with pytest.raises(RunFailed):            # a failed meas leaves the value empty
        spice_ref.parse_ngspice(0, "KIPIN-MEAS kd1_0_r\nKIPIN-DONE\n", "")
    with pytest.raises(RunFailed):
        spice_ref.parse_ngspice(0, "KIPIN-MEAS kd1_0_r abc\nKIPIN-DONE\n", "")
    with pytest.raises(RunFailed):
        spice_ref.parse_ngspice(0, ok + "KIPIN-MEAS kd1_0_r 1e-11\n", "")
    with pytest.raises(RunFailed):
        spice_ref.parse_ngspice(0, ok.replace("KIPIN-DONE", ""), "")
    with pytest.raises(RunFailed):
        spice_ref.parse_ngspice(0, ok, "Error: measure  kd1_0_r  when(WHEN) : out of interval\n")
    with pytest.raises(RunFailed):
        spice_ref.parse_ngspice(0, "doAnalyses: TRAN:  Timestep too small\n" + ok, "")


REPORT = """Startpoint: in_0 (input port clocked by kipin_vclk)
Endpoint: probe_0 (output port clocked by kipin_vclk)
Path Group: kipin_vclk
Path Type: min

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock kipin_vclk (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000 ^ input external delay
   0.004112    0.080000    0.000000    0.000000 ^ in_0 (in)
               0.080000    0.000000    0.000000 ^ d_0/A (sky130_fd_sc_hd__inv_2)
   0.015221    0.043433    0.060684    0.060684 v d_0/Y (sky130_fd_sc_hd__inv_2)
               0.043433    0.000000    0.060684 v probe_0 (out)
                                       0.060684   data arrival time

               0.000000    0.000000    0.000000   clock kipin_vclk (rise edge)
                                       0.000000   data required time
---------------------------------------------------------------------------------------
                                       0.000000   data required time
                                      -0.060684   data arrival time
---------------------------------------------------------------------------------------
                                       0.060684   slack (MET)
"""


def test_report_parsing():
    r = sta_run.parse_report(REPORT, "t")
    assert r.analysis == "min" and r.startpoint == "in_0" and r.endpoint == "probe_0"
    y = r.point("d_0/Y")
    assert (y.edge, y.cap, y.delay) == ("fall", 0.015221, 0.060684)
    assert r.point("in_0").edge == "rise" and r.arrival == 0.060684
    for garble in (REPORT.replace("Path Type: min", "Path Type: nonsense"),
                   REPORT.replace("Startpoint", "Start"),
                   "\n".join(ln for ln in REPORT.splitlines() if "d_0/Y" not in ln),
                   REPORT.replace("data arrival time", "arrival")):
        with pytest.raises(RunFailed):
            r = sta_run.parse_report(garble, "t")
            r.point("d_0/Y")


def test_sta_output_parsing():
    rep = f"KIPIN-QUERY c0_rise_min min rise in_0 probe_0\n{REPORT}\nKIPIN-END c0_rise_min\n"
    run = sta_run.parse_sta(0, "KIPIN-DONE\n", "", "", rep, ["c0_rise_min"])
    assert "c0_rise_min" in run.reports
    bad = [
        dict(rc=0, stdout="KIPIN-DONE\n", stderr="", messages="Warning: hd.lib line 12, unknown attribute\n", reports=rep),
        dict(rc=139, stdout="", stderr="", messages="", reports=rep),
        dict(rc=0, stdout="", stderr="", messages="", reports=rep),
        dict(rc=0, stdout="KIPIN-DONE\n", stderr="", messages=None, reports=rep),
        dict(rc=0, stdout="KIPIN-DONE\n", stderr="", messages="", reports=None),
        dict(rc=0, stdout="KIPIN-DONE\n", stderr="", messages="", reports=""),
        dict(rc=0, stdout="KIPIN-DONE\n", stderr="", messages="", reports=rep.replace(REPORT, "No paths found.\n")),
        dict(rc=0, stdout="KIPIN-DONE\n", stderr="", messages="", reports=rep.replace("Path Group", "Warning 1: x\nPath Group")),
        dict(rc=0, stdout="Error: something\nKIPIN-DONE\n", stderr="", messages="", reports=rep),
    ]
    for b in bad:
        with pytest.raises(RunFailed):
            sta_run.parse_sta(b["rc"], b["stdout"], b["stderr"], b["messages"], b["reports"], ["c0_rise_min"])


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KipinError, match="not on PATH"):
        common.tool("sta")
    with pytest.raises(KipinError, match="not on PATH"):
        dg.run(workdir=tmp_path / "w")


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "x.spice").write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(KipinError):
        cellnets.subckt_ports(tmp_path / "x.spice", "sky130_fd_sc_hd__inv_2")
    with pytest.raises(KipinError):
        cellnets.subckt_ports(tmp_path / "missing.spice", "sky130_fd_sc_hd__inv_2")
    p = tmp_path / "y.spice"
    p.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB\n+ VPB VPWR Y\n.ends\n")
    assert cellnets.subckt_ports(p, "sky130_fd_sc_hd__inv_2") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_missing_written_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    with pytest.raises(KipinError, match="written Liberty .* is missing"):
        written.written_liberty("sky130_fd_sc_hd", "tt_025C_1v80")
    with pytest.raises(KipinError, match="missing"):
        dg.run(workdir=tmp_path / "w")
    with pytest.raises(KipinError, match="missing"):
        dg.run(liberty={"sky130_fd_sc_hd": tmp_path / "nothere.lib"}, libraries=["sky130_fd_sc_hd"],
               workdir=tmp_path / "w")


# ---------------------------------------------------------------- on Kipin's written libraries
def written_lib(lib: str) -> Path:
    corner = common.corner_of(None).name
    try:
        return written.written_liberty(lib, corner)
    except KipinError as exc:
        pytest.fail(f"the gate of section 7.3 needs Kipin's written libraries under {paths.build_dir()}: {exc}")


def test_written_liberty_garbled_or_cut_fails(tmp_path):
    lib = "sky130_fd_sc_hd"
    text = written_lib(lib).read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    lim = common.gate_limits()
    cases = dg.plan(lib, (1,), dg.driver_slews())
    net, drive, cases_, loads, queries, where = dg.sta_netlist(lib, cases, lim["driver"], lim)
    with pytest.raises(RunFailed):
        sta_run.run_sta(tmp_path / "cut", cut, net, "kipin_direct", dg.driver_slews()[0], drive, cases_, loads, queries)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('timing_sense : "negative_unate";', 'timing_sense : "negative_unat";', 1))
    with pytest.raises(RunFailed):
        sta_run.run_sta(tmp_path / "garbled", garbled, net, "kipin_direct", dg.driver_slews()[0], drive, cases_, loads,
                   queries)
    nocell = tmp_path / "nocell.lib"
    nocell.write_text(text.replace("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_9"))
    with pytest.raises(KipinError):
        written.read_written(nocell, ["sky130_fd_sc_hd__inv_8"])


@pytest.fixture(scope="module")
def gate_run(tmp_path_factory):
    for lib in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        written_lib(lib)
    return dg.run(workdir=tmp_path_factory.mktemp("direct"))


def test_runner_gives_every_planned_figure(gate_run):
    res = gate_run
    print(dg.report(res))
    lim = common.gate_limits()
    counts = dg.copy_counts(lim["copies"], sample.table("direct"))
    n_cases = {lib: sum(len(k.edges) for k in dg.plan(lib, counts, res.slews)) for lib in res.libraries}
    for lib in res.libraries:
        assert len([p for p in res.spice if p.library == lib]) == n_cases[lib]
        # min and max analysis on both edges, and the nominal point (section 7.3 (a)) on both edges
        assert len([p for p in res.sta if p.library == lib and p.analysis != direct_verdict.NOMINAL]) == 2 * n_cases[lib]
        assert len([p for p in res.sta if p.library == lib and p.analysis == direct_verdict.NOMINAL]) == n_cases[lib]
        assert all(p.out_edge == common.OPPOSITE[p.edge] for p in res.sta if p.library == lib)
    assert not [f for f in res.verdict.failures if "ngspice gave no" in f or "time step was halved" in f
                or "not within" in f]


def test_runner_figures_fail_when_planted(gate_run):
    """The real figures with one OpenSTA point moved just past the limit it is judged at, either way
    (min analysis, max analysis and the nominal alike), must fail."""
    res = gate_run
    v = res.verdict
    assert v.compared, "the gate compared nothing"
    lim = v.limits
    planned = [(p.library, p.cell, p.pin, p.copies, p.state, p.slew_ns, (p.edge,)) for p in res.spice]
    oe = {e: common.OPPOSITE[e] for e in common.EDGES}
    for c, sign in [(next(c for c in v.compared if c.analysis == a), sign)
                    for a in ("min", "max", direct_verdict.NOMINAL) for sign in (1, -1)]:
        target = c.spice_ns + sign * c.allowed_ns(lim) * 1.001
        sta = [dataclasses.replace(p, delay_ns=target) if (p.library, p.cell, p.pin, p.copies, p.edge, p.slew_ns,
                                                           p.analysis)
               == (c.library, c.cell, c.pin, c.copies, c.edge, c.slew_ns, c.analysis) else p for p in res.sta]
        # judged as the run judges: its wires, switching states (for (a)) and format classes (c)
        planted = direct_verdict.judge(planned, res.spice, sta, res.caps, res.index2, oe, lim, [], res.wires,
                                       res.switching, None, None, v.formats)
        assert not planted.passed
        assert any(c.where() in f for f in planted.failures)


def test_direct_record_of_the_build_passes_and_matches_a_rerun(gate_run):
    """The gate itself (the specification, section 7.3) runs once in the gate step of `make test`
    (python -m kipin.gates.direct, record <build>/gates/direct.json); its record must be of the current
    run and passing, and hold the figures this rerun (its ngspice runs from the cache) gives."""
    st = record.status("direct")
    assert st.state == "ok", f"the 7.3 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    assert st.record["items"] == json.loads(json.dumps(dg.record_items(gate_run)))
    assert gate_run.verdict.passed, dg.report(gate_run)
