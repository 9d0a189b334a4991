"""Section 7.1 verdict: planted cases just past the limit, on each side, one group failing alone."""
import pytest

from kipin import inputs
from kipin.gates import shipped
from kipin.gates.shipped import Item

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
