"""7.3 on the states of issue 7 (kipin/gates/direct_decks.py, direct_verdict.py, direct.py): states of
some pin edges only, copy outputs disabled when the edge starts (einvp_1), the held and switching
bookkeeping with three_state functions, one point of a new cell failing (a) alone, and the fixed CI
sample's copy counts (kipin/sample.py).

The plans and decks are made from the kit's Liberty and CDL (sky130_fd_sc_hdll, no build needed); the
verdict runs on planted figures, no simulator."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from kipin import inputs, paths, run, sample, states
from kipin.errors import KipinError
from kipin.gates import common, direct, direct_decks, direct_verdict
from kipin.gates.direct import SpicePoint, StaPoint
from kipin.gates.direct_verdict import NOMINAL

HDLL = "sky130_fd_sc_hdll"
OUT_EDGE = {"rise": "fall", "fall": "rise"}      # inv_2, the driver: the pin's edge is its output edge
CASES = Path(__file__).parent / "cases" / "samples"
LIM = {"delay_rel": 0.05, "delay_abs_ps": 2.0, "index_clearance_rel": 0.01, "load_match_rel": 0.002,
       "range_rel": 0.05}
C = 0.0041                                      # pF per copy; N*C for N = 1, 2 stays clear of INDEX2
INDEX2 = {HDLL: [0.001, 0.0032, 0.006, 0.022]}


def new_cell_cases(cells=("einvp_1",), counts=(1,), slews=(0.2,)) -> list:
    return [k for k in direct.plan(HDLL, counts, slews, {"listed"}, include_left_out=True, out_edge=OUT_EDGE)
            if k.cell in cells]


# ---------------------------------------------------------------- the plan
def test_edges_restricted_states_plan_only_their_edges():
    ks = new_cell_cases()
    te = {(k.state, k.edges, k.first, k.z_start) for k in ks if k.pin == "TE"}
    # enable (TE rises: the driver's input falls), output disabled at the start at either level
    enable = {(f"A={a},Z={z}", ("fall",), "fall", (("Z", z),)) for a in (0, 1) for z in (0, 1)}
    # disable (TE falls: the driver's input rises), output driven at the start
    disable = {(f"A={a}", ("rise",), "rise", ()) for a in (0, 1)}
    assert te == enable | disable
    a = sorted((k.state, k.edges, k.first, k.z_start) for k in ks if k.pin == "A")
    # A with TE=1 switches on both edges in one case; with TE=0 the output floats at each level, one case per edge
    assert a == sorted([("TE=1", ("rise", "fall"), "rise", ())]
                       + [(f"TE=0,Z={z}", (e,), e, (("Z", z),)) for z in (0, 1) for e in ("rise", "fall")])


def test_case_edges_follow_the_drivers_output_edge():
    rise_only = states.State("TE", (("A", 0),), True, None, ("rise",), (("Z", 0),))
    assert direct_decks.case_edges(rise_only, OUT_EDGE) == [("fall", ("fall",))]
    # a driver that does not invert: the pin's rise is the driver input's rise
    assert direct_decks.case_edges(rise_only, {"rise": "rise", "fall": "fall"}) == [("rise", ("rise",))]
    both = states.State("A", (("B", 1),), True, None)
    assert direct_decks.case_edges(both, OUT_EDGE) == [("rise", ("rise", "fall"))]
    floating = states.State("A", (("TE", 0),), False, None, ("rise", "fall"), (("Z", 1),))
    assert direct_decks.case_edges(floating, OUT_EDGE) == [("rise", ("rise",)), ("fall", ("fall",))]


def test_switching_states_read_the_three_state_functions():
    sw = direct_verdict.switching_states(HDLL, new_cell_cases())
    got = {(k.pin, k.state) for k in new_cell_cases() if (HDLL, k.cell, k.pin, k.state) in sw}
    every = {(k.pin, k.state) for k in new_cell_cases()}
    # TE's enabling and disabling edges switch; A with TE=0 is held (its output stays disabled)
    assert got == every - {("A", "TE=0,Z=0"), ("A", "TE=0,Z=1")}


# ---------------------------------------------------------------- the deck
def deck_of(cases):
    lim, conf = common.gate_limits(), common.settings()
    cor = common.corner_of(None)
    deck, names = direct_decks.spice_deck(HDLL, cor, cases, lim["driver"], conf, lim, {})
    return deck, names, cor


def netlist_lines(deck: str, node: str) -> list[str]:
    """The lines of the deck's circuit (before .control) that name node."""
    circuit = deck.split("\n.control", 1)[0]
    return [ln for ln in circuit.splitlines() if not ln.startswith("*") and re.search(rf"(?<![\w]){node}(?![\w])", ln)]


@pytest.mark.parametrize("z", [0, 1])
def test_a_disabled_copy_output_floats_from_its_ic_and_has_no_source(z):
    (k,) = [k for k in new_cell_cases(counts=(2,)) if k.pin == "TE" and k.state == f"A=1,Z={z}"]
    deck, names, cor = deck_of([k])
    for j in range(2):
        node = f"o{k.index}_{j}_z"
        lines = netlist_lines(deck, node)
        assert len(lines) == 3, lines
        inst, cap, ic = lines
        assert inst.startswith("X") and cap.split()[:3] == [f"C{k.index}_{j}_z", node, "0"]
        assert ic == f".ic v({node})={common.num(cor.voltage if z else 0.0)}"
    # the enabling edge alone (the driver's input falls first), and its start checked at the .ic level
    assert {w[3] for w in names.values() if w[0] == "delay"} == {"fall"}
    assert any(w[0] == "settle" and "copy output Z start" in w[3] and w[4] == (cor.voltage if z else 0.0)
               for w in names.values())
    pwl = re.search(r"PWL\(([^)]*)\)", deck).group(1).split()
    assert float(pwl[1]) == pytest.approx(cor.voltage)      # the driver's input starts high


def test_a_driven_copy_output_has_no_ic():
    (k,) = [k for k in new_cell_cases() if k.pin == "A" and k.state == "TE=1"]
    deck, names, _ = deck_of([k])
    assert ".ic" not in deck.split("\n.control", 1)[0]
    assert {w[3] for w in names.values() if w[0] == "delay"} == {"rise", "fall"}


def test_a_deck_holds_one_first_edge():
    ks = [k for k in new_cell_cases() if k.pin == "TE"]
    with pytest.raises(KipinError, match="one first edge"):
        deck_of(ks)
    groups = direct_decks.deck_groups(ks, 150)
    assert sorted(d[0].first for d in groups) == ["fall", "rise"]
    assert all(len({k.first for k in d}) == 1 for d in groups)


def test_a_floating_output_on_a_case_of_both_edges_is_refused():
    (k,) = [k for k in new_cell_cases() if k.pin == "A" and k.state == "TE=0,Z=0" and k.first == "rise"]
    with pytest.raises(KipinError, match="one edge"):
        deck_of([dataclasses.replace(k, edges=("rise", "fall"))])


def test_the_fall_first_timeline_mirrors_the_rise_first_one():
    th = {"slew_derate_from_library": 1.0, **{f"{x}_{e}": v for e in common.EDGES for x, v in (
        ("input_threshold_pct", 50.0), ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))}}
    up = common.input_ramp(th, 1.8, 0.06, 0.1, 2.0)
    down = common.input_ramp(th, 1.8, 0.06, 0.1, 2.0, "fall")
    a, b = [float(x) for x in up.pwl.split()], [float(x) for x in down.pwl.split()]
    assert a[::2] == b[::2] and all(abs(x + y - 1.8) < 1e-12 for x, y in zip(a[1::2], b[1::2]))
    assert (down.fall_start, down.rise_start, down.stop) == (up.rise_start, up.fall_start, up.stop)
    with pytest.raises(KipinError):
        common.input_ramp(th, 1.8, 0.06, 0.1, 2.0, "up")


# ---------------------------------------------------------------- the verdict on the new cells
def figures(cells=("einvp_1", "a22oi_1")):
    """Passing figures over the real plan of the new cells (copies 1 and 2, one slew): ngspice's delay
    differs by state; OpenSTA's nominal figure is ngspice's own, min the least and max the greatest."""
    ks = new_cell_cases(cells, counts=(1, 2))
    sw = direct_verdict.switching_states(HDLL, ks)
    spice, sta, caps, groups = [], [], {}, {}
    for k in ks:
        for e in k.edges:
            d = (0.050 + 0.001 * (k.index % 7)) * k.copies
            spice.append(SpicePoint(HDLL, k.cell, k.pin, k.copies, e, k.state, d, k.slew_ns))
            sta.append(StaPoint(HDLL, k.cell, k.pin, k.copies, e, k.state, NOMINAL, d, OUT_EDGE[e], k.copies * C,
                                k.slew_ns))
            groups.setdefault((k.cell, k.pin, k.copies, e, k.slew_ns), []).append((k.state, d))
    for (cell, pin, n, e, slew), got in groups.items():
        lo, hi = min(d for _, d in got), max(d for _, d in got)
        for s, _ in got:
            sta.append(StaPoint(HDLL, cell, pin, n, e, s, "min", lo, OUT_EDGE[e], n * C, slew))
            sta.append(StaPoint(HDLL, cell, pin, n, e, s, "max", hi, OUT_EDGE[e], n * C, slew))
    for k in ks:
        for e in common.EDGES:
            for a in (*common.ANALYSES, NOMINAL):
                caps[(HDLL, k.cell, k.pin, e, a)] = C
    planned = [(k.library, k.cell, k.pin, k.copies, k.state, k.slew_ns, k.edges) for k in ks]
    return planned, spice, sta, caps, sw


def judge(planned, spice, sta, caps, sw, order=1):
    return direct_verdict.judge(planned[::order], spice[::order], sta[::order], caps, INDEX2, OUT_EDGE, LIM, [],
                                None, sw)


def test_new_cells_pass_and_judge_only_the_planned_edges():
    planned, spice, sta, caps, sw = figures()
    v = judge(planned, spice, sta, caps, sw)
    assert v.passed, v.failures[:5]
    te = {(c.state, c.edge) for c in v.compared if c.cell == "einvp_1" and c.pin == "TE" and c.analysis == NOMINAL}
    assert te == {(f"A={a},Z={z}", "fall") for a in (0, 1) for z in (0, 1)} | {(f"A={a}", "rise") for a in (0, 1)}
    # A with TE=0 is held: judged by (a) never, by (b) among A's states of the same edge
    assert not [c for c in v.compared if c.analysis == NOMINAL and c.state.startswith("TE=0")]
    least = [dataclasses.replace(p, delay_ns=p.delay_ns * 0.5) if (p.pin, p.state, p.copies, p.edge) ==
             ("A", "TE=0,Z=1", 1, "fall") else p for p in spice]
    v = judge(planned, least, sta, caps, sw)
    (c,) = [c for c in v.compared if (c.cell, c.pin, c.copies, c.edge, c.analysis) == ("einvp_1", "A", 1, "fall", "min")]
    assert c.state == "TE=0,Z=1" and not v.passed


def test_a_planned_edge_without_its_point_is_undecided():
    planned, spice, sta, caps, sw = figures(("einvp_1",))
    gone = next(p for p in spice if p.pin == "TE" and p.state == "A=0,Z=1" and p.copies == 2)
    v = judge(planned, [p for p in spice if p is not gone], sta, caps, sw)
    assert not v.passed
    assert any(f.startswith("undecided") and "einvp_1/TE x2" in f and "A=0,Z=1" in f for f in v.failures)


# (cell, pin, state, copies, driver input edge): the enabling edge of einvp_1 and a switching a22oi_1 point
TARGETS = [("einvp_1", "TE", "A=1,Z=0", 2, "fall"), ("einvp_1", "TE", "A=0", 1, "rise"),
           ("a22oi_1", "A1", "A2=1,B1=0,B2=1", 2, "rise")]


@pytest.mark.parametrize("target", TARGETS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_one_new_cell_point_failing_alone_fails_a(target, sign, order):
    """OpenSTA's nominal figure of one point just past the bound of 7.3 (a), later or earlier, fails
    the gate at that point alone; just inside it passes."""
    cell, pin, state, n, e = target
    planned, spice, sta, caps, sw = figures()
    assert (HDLL, cell, pin, state) in sw
    (ref,) = [p for p in spice if (p.cell, p.pin, p.state, p.copies, p.edge) == (cell, pin, state, n, e)]
    bound = max(LIM["delay_rel"] * ref.delay_ns, LIM["delay_abs_ps"] * 1e-3)

    def moved(f):
        return [dataclasses.replace(p, delay_ns=ref.delay_ns + sign * f * bound)
                if (p.cell, p.pin, p.state, p.copies, p.edge, p.analysis) == (cell, pin, state, n, e, NOMINAL) else p
                for p in sta]

    assert judge(planned, spice, moved(0.999), caps, sw, order).passed
    v = judge(planned, spice, moved(1.001), caps, sw, order)
    assert len(v.failures) == 1
    (bad,) = [c for c in v.compared if c.ratio(LIM) > 1]
    assert (bad.cell, bad.pin, bad.state, bad.copies, bad.edge, bad.analysis) == (cell, pin, state, n, e, NOMINAL)
    assert bad.where() in v.failures[0]


def test_planned_cases_of_six_fields_keep_both_edges():
    assert direct_verdict.case_edges(("l", "c", "p", 1, "-", 0.2)) == ("rise", "fall")
    assert direct_verdict.case_edges(("l", "c", "p", 1, "-", 0.2, ("fall",))) == ("fall",)
    with pytest.raises(KipinError):
        direct_verdict.case_edges(("l", "c", "p", 1, "-", 0.2, ("up",)))


# ---------------------------------------------------------------- the fixed CI sample
def test_without_a_sample_every_copy_count_runs(monkeypatch):
    monkeypatch.delenv(sample.ENV, raising=False)
    assert direct_decks.copy_counts((1, 8), sample.table("direct")) == tuple(range(1, 9))


def test_the_ci_sample_restricts_the_copy_counts(monkeypatch):
    monkeypatch.setenv(sample.ENV, "config/ci_sample.toml")
    want = tuple(inputs.load_toml(paths.CONFIG / "ci_sample.toml")["direct"]["copies"])
    counts = direct_decks.copy_counts(common.gate_limits()["copies"], sample.table("direct"))
    assert counts == want and set(counts) < set(range(1, 9))
    every = direct.plan(HDLL, tuple(range(1, 9)), (0.02, 0.2, 0.6), {"listed"}, include_left_out=True)
    some = direct.plan(HDLL, counts, (0.02, 0.2, 0.6), {"listed"}, include_left_out=True)
    key = lambda k: (k.cell, k.pin, k.state, k.edges, k.slew_ns)      # noqa: E731
    # every state, edge and slew still runs; only the copy counts are fewer
    assert {key(k) for k in some} == {key(k) for k in every}
    assert {k.copies for k in some} == set(want) and len(some) * 8 == len(every) * len(want)


@pytest.mark.parametrize("name, ok", [("copies_inside.toml", True), ("copies_below.toml", False),
                                      ("copies_above.toml", False)])
def test_a_sample_count_outside_the_drivers_range_fails(monkeypatch, name, ok):
    monkeypatch.setenv(sample.ENV, str(CASES / name))
    lim = inputs.limits()["driver"]
    assert (lim["copies_min"], lim["copies_max"]) == (1, 8), "the sample files are written for copies 1..8"
    if ok:
        assert direct_decks.copy_counts((1, 8), sample.table("direct")) == (1, 8)
        return
    with pytest.raises(KipinError, match=r"outside limits.toml \[driver\] copies_min..copies_max 1..8"):
        direct_decks.copy_counts((1, 8), sample.table("direct"))


@pytest.mark.parametrize("table", [{"copies": []}, {"copies": [1, 1]}, {"copies": [1.5]}, {"copies": "1"},
                                   {"copies": [True]}, {}, {"copies": [1], "slews": [0.2]},
                                   {"slews_ns": [0.2]}])
def test_a_garbled_sample_table_fails(table):
    with pytest.raises(KipinError, match="sample"):
        direct_decks.copy_counts((1, 8), table)


class Planned(Exception):
    pass


def stop_at_plan(monkeypatch, seen: list):
    """direct.run up to its plan: the tools and the written Liberty are not needed; the plan's copy
    counts and roles are recorded and the run stops there."""
    cor = common.corner_of(None)
    monkeypatch.setattr(direct, "gate_run_setup", lambda *a, **k: (cor, [HDLL], Path("/nonexistent"), {}))

    def plan(lib, counts, slews, roles=None, *a, **k):
        seen.append((tuple(counts), roles))
        raise Planned

    monkeypatch.setattr(direct, "plan", plan)


def test_the_gate_plans_the_samples_copy_counts(monkeypatch):
    seen: list = []
    stop_at_plan(monkeypatch, seen)
    monkeypatch.setenv(sample.ENV, "config/ci_sample.toml")
    with pytest.raises(Planned):
        direct.run()
    monkeypatch.delenv(sample.ENV)
    with pytest.raises(Planned):
        direct.run()
    want = tuple(inputs.load_toml(paths.CONFIG / "ci_sample.toml")["direct"]["copies"])
    assert seen == [(want, None), (tuple(range(1, 9)), None)]


def test_the_leave_out_run_plans_the_samples_copy_counts(monkeypatch, tmp_path):
    seen: list = []
    stop_at_plan(monkeypatch, seen)
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path))
    monkeypatch.setenv(sample.ENV, "config/ci_sample.toml")
    with pytest.raises(Planned):
        run.leave_out_misses(inputs.read_corners(), inputs.read_cells())
    assert seen == [(tuple(inputs.load_toml(paths.CONFIG / "ci_sample.toml")["direct"]["copies"]), None)]


def test_a_sample_outside_the_range_stops_the_gate_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setenv(sample.ENV, str(CASES / "copies_above.toml"))
    with pytest.raises(KipinError, match="copies_above.toml: the sample's .direct. copies name 9, outside"):
        direct.run(workdir=tmp_path)
    assert not any(tmp_path.iterdir())


# ---------------------------------------------------------------- the decks' size
def synthetic(copies: list[int], first: str = "rise", pin: str = "A") -> list:
    return [direct_decks.Case(i, HDLL, "a22oi_1", pin, "-", (), n, 0.2, first=first) for i, n in enumerate(copies)]


@pytest.mark.parametrize("copies, decks", [([50, 50, 50], [[50, 50, 50]]),          # 150: at the limit
                                           ([50, 50, 51], [[50, 50], [51]]),        # 151: just past
                                           ([149, 1, 1], [[149, 1], [1]]),
                                           ([151, 2], [[151], [2]])])                # a case past it alone
def test_decks_hold_at_most_deck_copies_max_copies(copies, decks):
    got = direct_decks.deck_groups(synthetic(copies), 150)
    assert [[k.copies for k in d] for d in got] == decks
    assert [k.index for d in got for k in d] == list(range(len(copies)))


def test_decks_never_mix_pins_or_first_edges():
    ks = synthetic([1, 2]) + [dataclasses.replace(k, index=k.index + 2) for k in synthetic([1, 2], "fall")] + \
        [dataclasses.replace(k, index=k.index + 4) for k in synthetic([1, 2], pin="B")]
    got = direct_decks.deck_groups(ks, 150)
    assert len(got) == 3 and all(len({(k.pin, k.first) for k in d}) == 1 for d in got)


@pytest.mark.parametrize("most", [0, -1, 1.5, True, "150"])
def test_deck_copies_max_must_be_a_count(most):
    with pytest.raises(KipinError, match="deck_copies_max"):
        direct_decks.deck_groups(synthetic([1]), most)


def test_the_full_plan_of_a22oi_1_is_cut_under_the_limit():
    ks = new_cell_cases(("a22oi_1",), counts=tuple(range(1, 9)), slews=(0.02,))
    most = common.settings()["deck_copies_max"]
    decks = direct_decks.deck_groups(ks, most)
    assert all(sum(k.copies for k in d) <= most for d in decks)
    assert sorted(k.index for d in decks for k in d) == sorted(k.index for k in ks)
    assert len(decks) == 8          # 4 pins x 8 states x 36 copies, two decks a pin


# ---------------------------------------------------------------- the sample's driver slews
def test_sampled_slews_restrict_and_check():
    from kipin.errors import KipinError
    from kipin.gates.direct_decks import sampled_slews

    full = (0.02, 0.2, 0.6)
    assert sampled_slews(full, None) == full
    assert sampled_slews(full, {"copies": [1, 8]}) == full
    assert sampled_slews(full, {"copies": [1], "slews_ns": [0.6, 0.02]}) == (0.02, 0.6)
    for bad in ([0.3], [], [0.02, 0.02], ["x"], 0.02):
        with pytest.raises(KipinError):
            sampled_slews(full, {"copies": [1], "slews_ns": bad})
