"""The convergence driver (kipin.characterise._converge, section 5.5) and the NLDM deck windows.

ngspice is replaced by a stand-in that returns plots whose figures depend on the halving in a
known way; it records the jobs of each round. No ngspice runs here.
"""

import numpy as np
import pytest

from kipin import characterise, inputs, measure, ngspice
from kipin.errors import KipinError, RunFailed

MAX_H = inputs.limits()["measure"]["max_timestep_halvings"]
REL = inputs.limits()["measure"]["convergence_rel"]


class FakePlot(dict):
    pass


def run(jobs, behaviour, monkeypatch, fail_labels=()):
    """behaviour(point, h) -> figure value (or an Exception). Returns (done, failed, halvings, rounds)."""
    rounds = []

    def run_many(js):
        rounds.append([j.name for j in js])
        out = []
        for j in js:
            if any(f" {lab} " in j.name for lab in fail_labels):
                out.append(RunFailed(f"ngspice run {j.name!r} exited with 1"))
                continue
            runs = [tuple(x.split(",")) for x in j.deck.split(";")]
            assert len(runs) == j.plots
            out.append([FakePlot(point=p, h=int(h)) for p, h in runs])
        return out

    monkeypatch.setattr(ngspice, "run_many", run_many)

    def make_deck(todo):
        return ";".join(f"{p},{h}" for p, h in todo)

    def figures_of(point, plot):
        return {(point, "f"): behaviour(point, plot["h"])}

    failed, halvings = [], {}
    done = characterise._converge(jobs, make_deck, figures_of, "cell kind corner stage", failed, halvings)
    return done, failed, halvings, rounds


def test_points_converge_on_their_own_and_later_rounds_hold_only_open_points(monkeypatch):
    # a: converges at halving 1; b: halving 3 (changes 10 %, 1 %, 0.1 %); c (other job): halving 1
    def behaviour(p, h):
        if p == "b":
            return 1.0 + 0.1 * 10 ** -h * 10 if h < 3 else 1.0 + 0.1 * 10 ** -2 * 10 + 1e-5
        return 2.0
    done, failed, halvings, rounds = run({"J1": ["a", "b"], "J2": ["c"]}, behaviour, monkeypatch)
    assert failed == []
    assert {k[0]: v[1] for k, v in done.items()} == {"a": 1, "b": 3, "c": 1}
    assert halvings == {1: 2, 3: 1}
    # round 1: both jobs at halvings 0 and 1, submitted together; then only job J1, only point b
    assert rounds[0] == ["cell kind corner stage J1 halvings [0, 1]", "cell kind corner stage J2 halvings [0, 1]"]
    assert rounds[1:] == [["cell kind corner stage J1 halvings [2]"], ["cell kind corner stage J1 halvings [3]"]]


def test_no_convergence_within_the_limit_fails_the_figure(monkeypatch):
    done, failed, halvings, rounds = run({"J": ["a"]}, lambda p, h: 1.0 + 0.1 * h, monkeypatch)
    assert done == {} and halvings == {}
    assert len(rounds) == MAX_H       # halvings 0 and 1, then one halving a round up to the limit
    assert len(failed) == 1 and f"no convergence after {MAX_H} halvings" in failed[0]["reason"]


def test_a_failed_run_fails_its_points_only(monkeypatch):
    done, failed, halvings, rounds = run({"J1": ["a"], "J2": ["b"]}, lambda p, h: 3.0, monkeypatch, fail_labels=("J2",))
    assert {k[0] for k in done} == {"a"}
    assert [f["what"] for f in failed] == ["cell kind corner stage slew b"]


def test_a_measurement_error_fails_the_figure(monkeypatch):
    done, failed, _, _ = run({"J": ["a"]}, lambda p, h: measure.MeasureError("no rising crossing"), monkeypatch)
    assert done == {} and "no rising crossing" in failed[0]["reason"]


# ---------------------------------------------------------------- NLDM deck windows
CONF = inputs.settings()["nldm"]


def test_load_groups_cover_every_load_once_in_order():
    groups = characterise.load_groups(CONF)
    assert [i for g in groups for i in g] == list(range(len(CONF["loads_pF"])))
    for bad in ([4, 4], [4, 4, 4], [0, 11], [5.5, 5.5]):
        with pytest.raises(KipinError, match="load_groups"):
            characterise.load_groups({**CONF, "load_groups": bad})


def test_run_window_follows_the_group_loads():
    small, large = [0.0005, 0.0009], [0.16]
    tr = 1e-11
    stop_s, tmax_s = characterise.run_window(CONF, tr, small)
    stop_l, tmax_l = characterise.run_window(CONF, tr, large)
    settle = lambda x: (CONF["settle_min_ns"] + CONF["settle_ns_per_pF"] * x) * 1e-9
    assert stop_s == pytest.approx(tr * 1.05 + settle(0.0009))
    assert stop_l == pytest.approx(tr * 1.05 + settle(0.16))
    assert tmax_s == pytest.approx(CONF["tmax_fraction"] * max(CONF["tmax_floor_ns"] * 1e-9, settle(0.0005)))
    assert tmax_l == pytest.approx(CONF["tmax_fraction"] * settle(0.16))
    # the step follows the output edge of the fastest copy, not a slow input ramp; the run follows both
    stop_slow, tmax_slow = characterise.run_window(CONF, 5e-9, small)
    assert tmax_slow == pytest.approx(tmax_s) and stop_slow == pytest.approx(5e-9 * 1.05 + settle(0.0009))


def test_settled_output_passes_and_a_half_made_edge_fails():
    characterise.settled(np.array([0.0, 0.9, 1.79]), 1.8, True, 0.05)
    characterise.settled(np.array([1.8, 0.9, 0.05]), 1.8, False, 0.05)
    with pytest.raises(measure.MeasureError, match="settle"):
        characterise.settled(np.array([0.0, 0.9, 1.5]), 1.8, True, 0.05)
    with pytest.raises(measure.MeasureError, match="settle"):
        characterise.settled(np.array([1.8, 0.9, 0.3]), 1.8, False, 0.05)
