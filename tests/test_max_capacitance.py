"""max_capacitance of every written output pin against its own transition tables and the library's
transition limit (the written header's default_max_transition): at the written max_capacitance every
rise_transition and fall_transition table of the pin, read linearly between its loads as OpenSTA
reads it, is at or below the limit on every row of index_1 up to the limit (tolerance 1e-6 ns); and at
1.001 x that load some table is over the limit, unless it is the greatest load of the tables (no table
reaches the limit within them). Tables indexed by input transition alone (three_state_disable) do not
enter. The check reads the Liberty text alone (its own reading, not kipin.liberty.maxcap's).

It runs on the written libraries of the build, on libraries written by Kipin's writer from the
made-up sample results (tests/cases/results_sample) with tables scaled to reach the limit, and on
planted pins: a written figure just past the crossing, just short of it, past the greatest load, a
pin without tables, a header without the limit, both orders of tables, one bad pin among good ones."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from kipin import inputs, paths, results
from kipin.errors import KipinError
from kipin.liberty import header as hdr
from kipin.liberty import parse as lp
from kipin.liberty import writer

TOL_NS = 1e-6
STEP = 1.001


def interpolate(loads: list[float], row: list[float], x: float) -> float:
    """The row at load x, linear between its points and on the end lines outside them."""
    i = max(0, min(len(loads) - 2, sum(1 for v in loads if v <= x) - 1))
    x0, x1, v0, v1 = loads[i], loads[i + 1], row[i], row[i + 1]
    return v0 + (v1 - v0) * (x - x0) / (x1 - x0)


def transition_tables(pin: lp.Group) -> list[tuple[str, list[float], list[float], list[list[float]]]]:
    """(name, index_1, index_2, rows) of every load-indexed transition table of an output pin."""
    out = []
    for n, t in enumerate(pin.find("timing")):
        for kind in ("rise_transition", "fall_transition"):
            for tab in t.find(kind):
                if "index_2" not in tab.complex:
                    continue  # indexed by input transition alone
                i1 = lp.numbers(" ".join(tab.complex["index_1"][0]))
                i2 = lp.numbers(" ".join(tab.complex["index_2"][0]))
                rows = [lp.numbers(r) for r in tab.complex["values"][0]]
                out.append((f"arc {n} ({t.attrs.get('timing_type', 'combinational')} from "
                            f"{t.attrs.get('related_pin')}) {kind}", i1, i2, rows))
    return out


def values_at(tables, x: float, limit: float) -> list[tuple[str, float]]:
    return [(name, interpolate(i2, row, x)) for name, i1, i2, rows in tables
            for s, row in zip(i1, rows) if s <= limit]


def mismatches(cell: lp.Group, limit: float) -> list[str]:
    out = []
    for pin in cell.find("pin"):
        if pin.attrs.get("direction") != "output":
            continue
        where = f"{cell.args[0]}/{pin.args[0]}"
        if "max_capacitance" not in pin.attrs:
            out.append(f"{where}: no max_capacitance")
            continue
        mc = float(pin.attrs["max_capacitance"])
        tables = transition_tables(pin)
        if not tables:
            raise KipinError(f"output pin {where} has no transition table indexed by load")
        top = min(max(i2) for _, _, i2, _ in tables)
        if mc > top * (1 + 1e-9):
            out.append(f"{where}: max_capacitance {mc} is past its greatest table load {top}")
            continue
        at = values_at(tables, mc, limit)
        if not at:
            raise KipinError(f"output pin {where} has no row of index_1 at or below the limit {limit}")
        over = [(n, v) for n, v in at if v > limit + TOL_NS]
        if over:
            out.append(f"{where}: at max_capacitance {mc} pF {over[0][0]} is {over[0][1]:.6g} ns, over the limit {limit}")
        elif mc < top * (1 - 1e-9) and all(v <= limit for _, v in values_at(tables, mc * STEP, limit)):
            out.append(f"{where}: max_capacitance {mc} pF is short of where its transitions reach the limit "
                       f"{limit} (none is over it at {STEP} x) and short of its greatest load {top}")
    return out


def library_mismatches(text: str, origin: str) -> tuple[list[str], int]:
    """Mismatches of every output pin of a library and the number of cells checked; the limit is the
    library's own header's."""
    head, cells = lp.split_cells(text)
    limit = hdr.header_values(head, origin)["default_max_transition"]
    out = []
    for name, body in cells.items():
        out += mismatches(lp.parse(body, name), limit)
    return out, len(cells)


# ---------------------------------------------------------------- planted pins
LIMIT = 1.5
# rise crosses 1.5 at 0.03 + (1.5 - 1.1) / (2.3 - 1.1) * 0.07 = 0.0533333 (second row);
# fall at 0.03 + (1.5 - 0.9) / (1.9 - 0.9) * 0.07 = 0.072 (second row)
RISE = '''rise_transition ("t") { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.03, 0.1");
        values ("0.11, 0.7, 1.3", "0.17, 1.1, 2.3"); }'''
FALL = '''fall_transition ("t") { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.03, 0.1");
        values ("0.09, 0.6, 1.2", "0.13, 0.9, 1.9"); }'''
NEVER = '''fall_transition ("t") { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.03, 0.1");
        values ("0.09, 0.6, 1.2", "0.13, 0.9, 1.4"); }'''
# a row past the limit (2.0 ns) that crosses early does not enter
PAST = '''rise_transition ("t") { index_1 ("0.01, 2.0"); index_2 ("0.001, 0.03, 0.1");
        values ("0.11, 0.5, 1.0", "0.17, 1.6, 2.3"); }'''
CROSS = 0.03 + 0.4 / 1.2 * 0.07
PIN = """cell (c) {{
  pin ("Y") {{
    direction : "output";
    max_capacitance : {mc};
    timing () {{ related_pin : "A"; {first} }}
    timing () {{ related_pin : "B"; {second}
      cell_rise ("t") {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.03, 0.1"); values ("9, 9.1, 9.2", "9.3, 9.4, 9.5"); }} }}
    timing () {{ related_pin : "TE"; timing_type : three_state_disable;
      rise_transition ("d") {{ index_1 ("0.01, 1.5"); values ("3.1, 3.2"); }} }}
  }}
}}"""


def planted(mc, first=RISE, second=FALL) -> lp.Group:
    return lp.parse(PIN.format(mc=mc, first=first, second=second), "planted")


@pytest.mark.parametrize("order", ["rise_first", "fall_first"])
@pytest.mark.parametrize("mc,ok", [(f"{CROSS:.6g}", True), (f"{CROSS * 0.9999:.6g}", True),
                                   (f"{CROSS * 1.0001:.6g}", False), (f"{CROSS * 0.998:.6g}", False),
                                   ("0.072", False), ("0.1", False)])
def test_check_on_planted_pins(order, mc, ok):
    """At the least crossing (rise's, 0.0533 pF; fall's 0.072 pF is past it) in either order of the
    arcs: just past it is over the limit, 0.2 % short of it is not the load where the limit is reached."""
    first, second = (RISE, FALL) if order == "rise_first" else (FALL, RISE)
    assert (not mismatches(planted(mc, first, second), LIMIT)) is ok


@pytest.mark.parametrize("mc,ok", [("0.1", True), ("0.099", False), ("0.1001", False)])
def test_greatest_load_where_no_table_reaches_the_limit(mc, ok):
    got = mismatches(planted(mc, NEVER, PAST), LIMIT)
    assert (not got) is ok, got
    if mc == "0.1001":
        assert "past its greatest table load" in got[0]


def test_the_limit_is_the_one_given():
    # the same pin judged at another limit: 0.0533 pF is no longer where the tables reach it
    assert not mismatches(planted(f"{CROSS:.6g}"), LIMIT)
    assert mismatches(planted(f"{CROSS:.6g}"), 1.2)


def test_a_pin_without_tables_fails():
    text = 'cell (c) { pin ("Y") { direction : "output"; max_capacitance : 0.1; } }'
    with pytest.raises(KipinError, match="no transition table"):
        mismatches(lp.parse(text, "planted"), LIMIT)


def test_a_pin_without_max_capacitance_fails():
    text = PIN.format(mc="0", first=RISE, second=FALL).replace("max_capacitance : 0;", "")
    assert mismatches(lp.parse(text, "planted"), LIMIT) == ["c/Y: no max_capacitance"]


# ---------------------------------------------------------------- libraries written from the sample
SAMPLE = Path(__file__).parent / "cases" / "results_sample"
TT = "tt_025C_1v80"
LIBS = {"sky130_fd_sc_hd": "extracted", "sky130_fd_sc_hdll": "plain"}
CELLS = ("inv_8", "inv_2", "buf_1", "nand2_1")
# transition tables scaled so that some cells reach the limit within their tables and others do not
SCALE = {"inv_8": 1.0, "inv_2": 2.5, "buf_1": 1.6, "nand2_1": 3.0}


@pytest.fixture(scope="module")
def sample_libraries(tmp_path_factory):
    (tt,) = [c for c in inputs.read_corners() if c.name == TT]
    b = tmp_path_factory.mktemp("build")
    out = {}
    for lib, kind in LIBS.items():
        for cell in CELLS:
            res = copy.deepcopy(results.load(lib, TT, kind, cell, SAMPLE))
            for pin in res["pins"].values():
                for arc in pin.get("timing", []):
                    for t in ("rise_transition", "fall_transition"):
                        arc[t] = [[SCALE[cell] * v for v in row] for row in arc[t]]
            writer.write_fragment(res, tt, writer.fragments_root(b), command="pytest")
        out[lib] = writer.merge(lib, tt, writer.fragments_root(b), writer.merged_path(lib, TT, b), command="pytest")
    return out


def test_libraries_written_from_the_sample(sample_libraries):
    reached = 0
    for lib, path in sample_libraries.items():
        text = path.read_text()
        bad, n = library_mismatches(text, str(path))
        assert not bad and n == len(CELLS)
        _, cells = lp.split_cells(text)
        for body in cells.values():
            for pin in lp.parse(body).find("pin"):
                if pin.attrs.get("direction") == "output":
                    top = min(max(i2) for _, _, i2, _ in transition_tables(pin))
                    reached += float(pin.attrs["max_capacitance"]) < top
    # both kinds of figure are judged: within the tables and at the greatest load
    assert 0 < reached < len(LIBS) * len(CELLS)


def test_one_bad_pin_among_good_ones(sample_libraries):
    """The sample library with one cell's max_capacitance moved 1 % past its figure: only that cell."""
    path = sample_libraries["sky130_fd_sc_hdll"]
    text = path.read_text()
    head, cells = lp.split_cells(text)
    name = "sky130_fd_sc_hdll__nand2_1"
    body = cells[name]
    mc = float(lp.parse(body).one("pin", "Y").attrs["max_capacitance"])
    spoiled = text.replace(body, body.replace(f"max_capacitance : {hdr.fmt(mc)};",
                                              f"max_capacitance : {hdr.fmt(mc * 1.01)};"))
    assert spoiled != text
    bad, _ = library_mismatches(spoiled, "spoiled")
    assert len(bad) == 1 and bad[0].startswith(f"{name}/Y:")


def test_a_header_without_the_limit_fails(sample_libraries):
    text = sample_libraries["sky130_fd_sc_hd"].read_text()
    head, _ = lp.split_cells(text)
    line = next(ln for ln in head.splitlines() if "default_max_transition" in ln)
    with pytest.raises(KipinError, match="default_max_transition"):
        library_mismatches(text.replace(line, ""), "garbled")


# ---------------------------------------------------------------- the build's written libraries
def test_written_libraries_rest_max_capacitance_on_their_transition_limit():
    corners = inputs.read_corners()
    checked = 0
    for lib in inputs.libraries():
        for c in corners:
            p = writer.merged_path(lib, c.name)
            if not p.is_file():
                pytest.fail(f"no written library {p} under {paths.build_dir()}: run the main job first")
            bad, n = library_mismatches(lp.read_text(p), str(p))
            assert not bad, bad
            checked += n
    assert checked
