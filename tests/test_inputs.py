"""Bad input stops Kipin with a message naming the file and line (section 2.5)."""
import pytest

from kipin import inputs
from kipin.errors import KipinError
from kipin.netlists import kit


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_the_repository_lists_read():
    assert [e.names["sky130_fd_sc_hdll"] for e in inputs.read_cells()] == ["inv_8", "mux2i_1", "a22oi_1", "xor2_1", "einvp_1",
                                                                               "inv_2", "buf_1", "nand2_1"]
    assert [c.name for c in inputs.read_corners()] == ["tt_025C_1v80"]


@pytest.mark.parametrize("text, line, words", [
    ("listed inv_8 inv_8\nlisted nosuch_1 inv_8\n", 2, "unknown cell"),
    ("listed inv_8\n", 1, "malformed line"),
    ("# c\nlisted inv_8 inv_8 extra\n", 2, "malformed line"),
    ("chief inv_8 inv_8\n", 1, "unknown role"),
    ("listed inv_8 inv_8\nlisted inv_8 inv_8\n", 2, "listed twice"),
    ("listed INV-8 inv_8\n", 1, "malformed cell name"),
    ("listed - inv_8\n", 1, "nearest-cell rule"),
])
def test_bad_cell_lists(tmp_path, text, line, words):
    p = write(tmp_path, "cells.txt", text)
    with pytest.raises(KipinError) as exc:
        inputs.read_cells(p)
    assert f"{p}:{line}:" in str(exc.value) and words in str(exc.value)


def test_empty_and_missing_cell_list(tmp_path):
    with pytest.raises(KipinError, match="no cells listed"):
        inputs.read_cells(write(tmp_path, "cells.txt", "# nothing\n"))
    with pytest.raises(KipinError, match="file not found"):
        inputs.read_cells(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, line, words", [
    ("tt_025C_1v80 tt 1.80 25 validation nom\nxx_025C_1v80 xx 1.80 25 validation nom\n", 2, "process section 'xx'"),
    ("tt_150C_1v80 tt 1.80 150 validation nom\n", 1, "outside -40.0..125.0"),
    ("tt_n50C_1v80 tt 1.80 -50 validation nom\n", 1, "outside -40.0..125.0"),
    ("tt_025C_1v80 tt 1.80 25 validation\n", 1, "malformed line"),
    ("tt_025C_1v80 tt 1.80 hot validation nom\n", 1, "not a number"),
    ("tt_025C_1v80 ss 1.80 25 validation nom\n", 1, "disagrees"),
    ("tt_025C_1v80 tt 1.60 25 validation nom\n", 1, "disagrees"),
    ("tt_025C_1v80 tt 1.80 25 setup nom\n", 1, "unknown role"),
    ("tt_025C_1v80 tt 1.80 25 validation mid\n", 1, "unknown RC corner"),
    ("corner tt 1.80 25 validation nom\n", 1, "malformed corner name"),
])
def test_bad_corner_lists(tmp_path, text, line, words):
    p = write(tmp_path, "corners.txt", text)
    with pytest.raises(KipinError) as exc:
        inputs.read_corners(p)
    assert f"{p}:{line}:" in str(exc.value) and words in str(exc.value)


def test_temperature_limits_are_inclusive(tmp_path):
    p = write(tmp_path, "corners.txt", "ss_n40C_1v44 ss 1.44 -40 validation max\nff_125C_1v95 ff 1.95 125 fast min\n")
    assert [c.temperature for c in inputs.read_corners(p)] == [-40.0, 125.0]


def test_unknown_library_name_is_refused():
    with pytest.raises(KipinError, match="unknown library 'nokit'"):
        inputs.library("nokit")


def test_missing_kit_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit._subckt_blocks.cache_clear()
    with pytest.raises(KipinError, match="missing kit file"):
        kit.netlist("sky130_fd_sc_hdll", "inv_8", "plain")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KipinError, match="PDK_ROOT is not set"):
        kit.netlist("sky130_fd_sc_hdll", "inv_8", "plain")
