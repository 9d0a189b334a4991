"""max_capacitance of every written output pin rests on the NLDM tables: it is the greatest load
(index_2) at which Kipin measured the pin's timing arcs (kipin/characterise.py nldm_tables: the
config [nldm] loads_pF times the cell's drive strength), not a limit of slew or current. The test
reads the written libraries of the build and checks each output pin against its own tables, and
the check itself on planted pins (greater, smaller, and no table)."""
from __future__ import annotations

import pytest

from kipin import inputs, paths
from kipin.errors import KipinError
from kipin.liberty import parse as lp
from kipin.liberty import writer


def greatest_index2(pin: lp.Group) -> float:
    vals = []
    for t in pin.find("timing"):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for tab in t.find(kind):
                vals += lp.numbers(" ".join(tab.complex["index_2"][0]))
    if not vals:
        raise KipinError(f"output pin {pin.args[0]} has no timing table to rest max_capacitance on")
    return max(vals)


def mismatches(cell: lp.Group) -> list[str]:
    out = []
    for pin in cell.find("pin"):
        if pin.attrs.get("direction") != "output":
            continue
        mc = float(pin.attrs["max_capacitance"])
        top = greatest_index2(pin)
        if abs(mc - top) > 1e-9 * top:
            out.append(f"{cell.args[0]}/{pin.args[0]}: max_capacitance {mc} is not its greatest table load {top}")
    return out


PIN = """cell (c) {{
  pin ("Y") {{
    direction : "output";
    max_capacitance : {mc};
    timing () {{
      related_pin : "A";
      cell_rise ("t") {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01, 0.16"); values ("1, 2, 3", "4, 5, 6"); }}
      cell_fall ("t") {{ index_1 ("0.01, 0.1"); index_2 ("0.0005, 0.02, 0.15"); values ("1, 2, 3", "4, 5, 6"); }}
    }}
  }}
}}"""


@pytest.mark.parametrize("mc,ok", [("0.16", True), ("0.1600002", False), ("0.1599998", False), ("0.15", False)])
def test_check_on_planted_pins(mc, ok):
    """The greatest load over both tables (0.16 in cell_rise, listed before a table ending at 0.15)."""
    assert (not mismatches(lp.parse(PIN.format(mc=mc), "planted"))) is ok


def test_greatest_in_both_orders():
    swapped = PIN.replace('index_2 ("0.001, 0.01, 0.16")', 'index_2 ("X")').replace(
        'index_2 ("0.0005, 0.02, 0.15")', 'index_2 ("0.001, 0.01, 0.16")').replace('index_2 ("X")', 'index_2 ("0.0005, 0.02, 0.15")')
    assert not mismatches(lp.parse(swapped.format(mc="0.16"), "planted"))
    assert mismatches(lp.parse(swapped.format(mc="0.15"), "planted"))


def test_a_pin_without_tables_fails():
    text = 'cell (c) { pin ("Y") { direction : "output"; max_capacitance : 0.1; } }'
    with pytest.raises(KipinError, match="no timing table"):
        mismatches(lp.parse(text, "planted"))


def test_written_libraries_rest_max_capacitance_on_their_tables():
    corners = inputs.read_corners()
    checked = 0
    for lib in inputs.libraries():
        for c in corners:
            p = writer.merged_path(lib, c.name)
            if not p.is_file():
                pytest.fail(f"no written library {p} under {paths.build_dir()}: run the main job first")
            _, cells = lp.split_cells(lp.read_text(p))
            for name, text in cells.items():
                assert not mismatches(lp.parse(text, name))
                checked += 1
    assert checked
