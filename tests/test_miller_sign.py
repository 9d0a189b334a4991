"""The Miller part of each pin record (the specification, section 5.4): total - static, its sign the
measured one. kipin.characterise.pin_record builds each record; kipin.results.validate (run by
results.save and results.load, so by the main job, every gate and the report) refuses a record whose
miller_pF is not total_pF - static_pF. Every figure here is made up; no ngspice run is made.

The planted faults are patches applied to a copy of pin_record's source (never a switch in the
product): a Miller part forced positive (abs), flipped, dropped (zero), clipped at zero, or the total
and static figures swapped. Each must fail the same check that passes on the product's function.
"""
from __future__ import annotations

import inspect
import json
import textwrap

import pytest

from kipin import characterise, results
from kipin.errors import KipinError
from kipin.states import State

HD, TT = "sky130_fd_sc_hd", "tt_025C_1v80"
STATE = State("A", (("B", 1),), True)
BIG, SMALL = 0.0180, 0.0155          # pF, unequal, so that the Miller part has a sign
ORDERS = {"total_over_static": (BIG, SMALL), "total_under_static": (SMALL, BIG)}


def records(make_record, total: float, static: float) -> list[dict]:
    """Records of both edges from one (total, static) pair, built by make_record (pin_record's signature)."""
    return [make_record(STATE, edge, 0.1, (total, 1), (static, 2), None) for edge in ("rise", "fall")]


def cell_data(recs: list[dict]) -> dict:
    """A results file of one made-up cell (TEST INPUT ONLY) holding recs as the records of pin A."""
    return {"library": HD, "corner": TT, "kind": "plain", "cell": "nand2_1", "cell_name": "nand2_1",
            "area": 1.0, "failed": [], "note": "TEST INPUT ONLY",
            "pins": {"A": {"direction": "input", "records": recs, "skipped": []},
                     "Y": {"direction": "output", "function": "(!(A&B))"}}}


def record_faults(make_record, tmp_path) -> list[str]:
    """What is wrong with the records make_record builds from unequal total and static, in both
    orders: a stored figure that is not the measured one, a Miller part whose value or sign is not
    total - static, and a results file that results.save refuses. Empty when nothing is."""
    faults = []
    for name, (total, static) in ORDERS.items():
        measured = total - static
        for r in records(make_record, total, static):
            where = f"{name} {r['edge']}"
            if (r["total_pF"], r["static_pF"]) != (total, static):
                faults.append(f"{where}: stored total/static {r['total_pF']}/{r['static_pF']}, measured {total}/{static}")
            if r.get("miller_pF") != measured:
                faults.append(f"{where}: miller_pF {r.get('miller_pF')!r}, measured total - static {measured!r}")
            elif (r["miller_pF"] > 0) != (measured > 0):
                faults.append(f"{where}: the Miller part's sign is not the measured one")
        try:
            results.save(cell_data(records(make_record, total, static)), tmp_path / name)
        except KipinError as exc:
            faults.append(f"{name}: results.save refused the records: {exc}")
    return faults


# ---------------------------------------------------------------- the product's function
@pytest.mark.parametrize("order", ORDERS)
def test_pin_record_stores_the_measured_miller_part(order):
    total, static = ORDERS[order]
    for r in records(characterise.pin_record, total, static):
        assert (r["total_pF"], r["static_pF"]) == (total, static)
        assert r["miller_pF"] == total - static
        assert (r["miller_pF"] > 0) == (order == "total_over_static")
        assert (r["miller_pF"] < 0) == (order == "total_under_static")


def test_pin_record_has_no_fault_in_either_order(tmp_path):
    assert record_faults(characterise.pin_record, tmp_path) == []


@pytest.mark.parametrize("order", ORDERS)
def test_records_of_either_sign_round_trip(tmp_path, order):
    """Written by results.save and read back by results.load (every stage's reader): the sign kept."""
    total, static = ORDERS[order]
    results.save(cell_data(records(characterise.pin_record, total, static)), tmp_path)
    back = results.load(HD, TT, "plain", "nand2_1", tmp_path)
    assert [r["miller_pF"] for r in back["pins"]["A"]["records"]] == [total - static] * 2


# ---------------------------------------------------------------- garbled records are refused
def _garble(r: dict, how: str) -> None:
    m = r["total_pF"] - r["static_pF"]
    if how == "flipped":
        r["miller_pF"] = -m
    elif how == "abs":
        r["miller_pF"] = abs(m)
    elif how == "zero":
        r["miller_pF"] = 0.0
    elif how == "dropped":
        del r["miller_pF"]
    elif how == "swapped":       # total and static change places, the Miller part kept
        r["total_pF"], r["static_pF"] = r["static_pF"], r["total_pF"]


# abs leaves a positive Miller part as it is: it garbles only the negative one
GARBLES = [(how, order) for how in ("flipped", "zero", "dropped", "swapped") for order in ORDERS] \
    + [("abs", "total_under_static")]


@pytest.mark.parametrize("how,order", GARBLES)
def test_reader_refuses_a_garbled_miller_part(tmp_path, how, order):
    """One record of several garbled, the rest as built: results.load refuses the file and names the
    record; results.save refuses to write it."""
    total, static = ORDERS[order]
    recs = records(characterise.pin_record, total, static) + records(characterise.pin_record, static, total)
    _garble(recs[1], how)
    data = cell_data(recs)
    p = results.path_for(HD, TT, "plain", "nand2_1", tmp_path)
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(data))
    with pytest.raises(KipinError) as exc:
        results.load(HD, TT, "plain", "nand2_1", tmp_path)
    msg = str(exc.value)
    assert str(p) in msg and "garbled" in msg and "pin A record 1" in msg and "miller_pF" in msg
    if how != "dropped":
        assert "is not total_pF - static_pF" in msg
    if how in ("flipped", "abs", "swapped"):
        assert "sign is not the measured one" in msg
    with pytest.raises(KipinError, match="pin A record 1"):
        results.save(data, tmp_path / "again")
    assert not results.path_for(HD, TT, "plain", "nand2_1", tmp_path / "again").exists()


def test_equal_total_and_static_have_a_zero_miller_part(tmp_path):
    """Where total equals static the Miller part is zero and the file is read as written."""
    results.save(cell_data(records(characterise.pin_record, BIG, BIG)), tmp_path)
    back = results.load(HD, TT, "plain", "nand2_1", tmp_path)
    assert [r["miller_pF"] for r in back["pins"]["A"]["records"]] == [0.0, 0.0]


# ---------------------------------------------------------------- planted faults in a copy of pin_record
PLANTS = {
    "abs": ('"miller_pF": vt - vs', '"miller_pF": abs(vt - vs)'),
    "flipped": ('"miller_pF": vt - vs', '"miller_pF": vs - vt'),
    "zero": ('"miller_pF": vt - vs', '"miller_pF": 0.0'),
    "clipped": ('"miller_pF": vt - vs', '"miller_pF": max(vt - vs, 0.0)'),
    "swapped": ("(vt, ht), (vs, hs) = total, static", "(vt, ht), (vs, hs) = static, total"),
}


def patched_pin_record(old: str, new: str):
    """A copy of kipin.characterise.pin_record with one text patch, compiled beside the product's
    module globals; the product is not changed."""
    src = textwrap.dedent(inspect.getsource(characterise.pin_record))
    assert src.count(old) == 1, f"the patch's text {old!r} is not once in pin_record"
    ns = dict(vars(characterise))
    exec(compile(src.replace(old, new), "<patched pin_record>", "exec"), ns)
    return ns["pin_record"]


@pytest.mark.parametrize("plant", PLANTS)
def test_a_planted_miller_fault_is_caught(tmp_path, plant):
    faults = record_faults(patched_pin_record(*PLANTS[plant]), tmp_path)
    assert faults, f"the planted fault {plant} passed the Miller checks"


@pytest.mark.parametrize("plant", ["abs", "flipped", "zero", "clipped"])
def test_a_planted_miller_fault_is_refused_by_the_reader(tmp_path, plant):
    """The abs() change of issue 23 and its kin: the records the patched copy builds from a total
    under its static part cannot be written by results.save, nor read by results.load."""
    recs = records(patched_pin_record(*PLANTS[plant]), SMALL, BIG)
    with pytest.raises(KipinError, match="is not total_pF - static_pF"):
        results.save(cell_data(recs), tmp_path)
    p = results.path_for(HD, TT, "plain", "nand2_1", tmp_path)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(cell_data(recs)))
    with pytest.raises(KipinError, match="is not total_pF - static_pF"):
        results.load(HD, TT, "plain", "nand2_1", tmp_path)
