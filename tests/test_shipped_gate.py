"""Section 7.1 verdict: planted cases just past the limit, on each side, one group failing alone;
the gate's record of the build, and planted misses on copies of the results the main job wrote."""
import json
import shutil
import statistics
from pathlib import Path

import pytest

from kipin import inputs, paths, results
from kipin.gates import record, shipped
from kipin.gates.shipped import Item
from kipin.netlists import kit

LIM = inputs.limits()["accuracy"]
GROUPS = [("sky130_fd_sc_hd", "plain"), ("sky130_fd_sc_hd", "extracted"), ("sky130_fd_sc_hdll", "plain")]


def group(lib, kind, errors):
    return [Item(lib, kind, "tt_025C_1v80", "inv_8", f"P{i}", "capacitance", 1.0 + e, 1.0) for i, e in enumerate(errors)]


def passing():
    return [it for lib, kind in GROUPS for it in group(lib, kind, [0.01, -0.02, 0.03])]


def test_all_inside_passes():
    assert shipped.verdict(passing(), LIM, GROUPS).ok


@pytest.mark.parametrize("lib, kind", GROUPS)
@pytest.mark.parametrize("sign", [1, -1])
def test_one_group_just_past_its_limit_fails(lib, kind, sign):
    limit = shipped.limit_for(kind, LIM)
    items = [it for g in GROUPS if g != (lib, kind) for it in group(*g, [0.01, 0.02, 0.0])]
    items += group(lib, kind, [sign * (limit + 0.001)] * 3)
    v = shipped.verdict(items, LIM, GROUPS)
    assert not v.ok and not v.groups[(lib, kind)]["ok"]
    assert all(g["ok"] for k, g in v.groups.items() if k != (lib, kind))
    # just inside passes
    items = [it for g in GROUPS if g != (lib, kind) for it in group(*g, [0.01])]
    items += group(lib, kind, [sign * (limit - 0.001)] * 3)
    assert shipped.verdict(items, LIM, GROUPS).ok


def test_median_not_worst():
    """One large error among small ones leaves the median inside; two of three do not."""
    items = group("sky130_fd_sc_hd", "extracted", [0.5, 0.01, 0.02])
    items += [it for g in GROUPS[::2] for it in group(*g, [0.0])]
    assert shipped.verdict(items, LIM, GROUPS).ok
    items = group("sky130_fd_sc_hd", "extracted", [0.5, 0.2, 0.02])
    items += [it for g in GROUPS[::2] for it in group(*g, [0.0])]
    assert not shipped.verdict(items, LIM, GROUPS).ok


def test_missing_figure_fails_and_missing_group_fails():
    items = passing()
    items[0].kipin = None
    assert not shipped.verdict(items, LIM, GROUPS).ok
    items = [it for it in passing() if it.kind != "extracted"]
    assert not shipped.verdict(items, LIM, GROUPS).ok


def test_plain_and_extracted_limits_not_swapped():
    assert shipped.limit_for("plain", LIM) == 0.25 and shipped.limit_for("extracted", LIM) == 0.10
    with pytest.raises(Exception):
        shipped.limit_for("nokit", LIM)


# ---------------------------------------------------------------- on what the main job wrote
# The gate step of `make test` (python -m kipin.gates.runner) runs the gate on the build's results;
# these tests read its record and plant misses in copies of those results.
EPS = 1e-3     # share of the limit by which a planted median lies past (or inside) it


def build_results() -> Path:
    root = results.results_dir()
    if not (paths.build_dir() / "run.json").is_file() or not root.is_dir():
        pytest.fail(f"the 7.1 gate needs the main job's results under {root}: run `python -m kipin run` first")
    return root


def expected_groups() -> list[tuple[str, str]]:
    return [(lib, kind) for lib in inputs.libraries() for kind in inputs.library(lib)["kinds"]]


def test_shipped_record_judges_every_library_and_kind_of_the_build():
    build_results()
    st = record.status("shipped")
    assert st.state == "ok", f"the 7.1 record is {st.state}: {st.reason} (run `make gates` after the main job)"
    items = st.record["items"]
    for lib, kind in expected_groups():
        assert f"{lib} {kind}: median |error|" in st.record["figure"]
        assert f"{lib} {kind} <= " in st.record["limit"]
        for e in inputs.read_cells():
            pins = kit.cell_info(lib, e.names[lib]).inputs
            got = {(it["pin"], it["attr"]) for it in items
                   if (it["library"], it["kind"], it["cell"]) == (lib, kind, e.names[lib])}
            assert got == {(p, a) for p in pins for a in shipped.ATTRS}, (lib, kind, e.names[lib])
    assert all(it["error"] is not None for it in items)


@pytest.fixture(scope="module")
def ratios():
    """{(library, kind): [kipin / shipped]} of the build's results, as the gate collects them."""
    items, groups = shipped.collect(root=build_results())
    assert sorted(groups) == sorted(expected_groups())
    out = {}
    for it in items:
        assert it.kipin is not None and it.shipped, it
        out.setdefault((it.library, it.kind), []).append(it.kipin / it.shipped)
    return out


def median_error(ratios_: list[float], f: float) -> float:
    return statistics.median(abs(f * r - 1) for r in ratios_)


def factor_at(ratios_: list[float], level: float, up: bool) -> tuple[float, float]:
    """Bisect the scale factor (from 1 upward or downward) to where the median |error| crosses
    `level`: (factor with median <= level, factor with median > level), both within EPS/8 of the
    limit's share of it."""
    lo, hi = 1.0, 4.0 if up else 1e-6
    assert median_error(ratios_, lo) <= level < median_error(ratios_, hi)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if median_error(ratios_, mid) <= level else (lo, mid)
        if median_error(ratios_, hi) - median_error(ratios_, lo) < level * EPS / 8:
            return lo, hi
    raise AssertionError("the bisection did not close")


def scaled_copy(src: Path, dst: Path, lib: str, kind: str, f: float) -> Path:
    """A copy of the results root with every pin capacitance of one library and kind times f."""
    shutil.copytree(src, dst)
    n = 0
    for p in (dst / lib).glob(f"*/{kind}/*.json"):
        data = json.loads(p.read_text())
        for pin in data["pins"].values():
            for attr in shipped.ATTRS:
                if attr in pin:
                    pin[attr] *= f
                    n += 1
        p.write_text(json.dumps(data))
    assert n, f"no pin capacitance of {lib} {kind} in {dst}"
    return dst


@pytest.mark.parametrize("lib, kind", [("sky130_fd_sc_hd", "plain"), ("sky130_fd_sc_hd", "extracted"),
                                       ("sky130_fd_sc_hdll", "plain")])
@pytest.mark.parametrize("up", [True, False], ids=["scaled_up", "scaled_down"])
def test_planted_miss_on_the_written_results(ratios, tmp_path, monkeypatch, lib, kind, up):
    """One library and kind's pin capacitances scaled so the median lies just past its limit fails
    the gate; scaled just inside, it passes; every other group is judged as built."""
    src = build_results()
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))     # the records land in the scratch build
    limit = shipped.limit_for(kind, LIM)
    _, past = factor_at(ratios[(lib, kind)], limit * (1 + EPS / 2), up)
    inside, _ = factor_at(ratios[(lib, kind)], limit * (1 - EPS / 2), up)
    v = shipped.run_gate(root=scaled_copy(src, tmp_path / "past", lib, kind, past))
    g = v.groups[(lib, kind)]
    assert not v.ok and not g["ok"] and limit < g["median"] <= limit * (1 + EPS)
    assert all(x["ok"] for k, x in v.groups.items() if k != (lib, kind)), v.reasons
    assert [r for r in v.reasons if r.startswith(f"{lib} {kind}: median")], v.reasons
    rec = record.read("shipped")
    assert rec["ok"] is False and rec["run_id"] is None
    v = shipped.run_gate(root=scaled_copy(src, tmp_path / "inside", lib, kind, inside))
    assert v.ok, v.reasons
    assert limit * (1 - EPS) <= v.groups[(lib, kind)]["median"] <= limit


@pytest.mark.parametrize("how", ["file_removed", "figure_removed", "garbled"])
def test_written_results_with_a_hole_fail(tmp_path, monkeypatch, how):
    src = build_results()
    monkeypatch.setenv("KIPIN_BUILD", str(tmp_path / "build"))
    dst = tmp_path / "build" / "results"
    shutil.copytree(src, dst)
    (p,) = [q for q in sorted(dst.glob("sky130_fd_sc_hdll/*/plain/nand2_1.json"))]
    if how == "file_removed":
        p.unlink()
    elif how == "figure_removed":
        data = json.loads(p.read_text())
        del data["pins"]["B"]["fall_capacitance"]
        p.write_text(json.dumps(data))
    else:
        p.write_text(p.read_text()[:100])
    assert shipped.main([]) == 1
    rec = record.read("shipped")
    assert rec["ok"] is False
    if how == "figure_removed":
        assert "missing figure" in " ".join(shipped.run_gate().reasons)
    else:
        assert rec["figure"].startswith("the gate could not run")
