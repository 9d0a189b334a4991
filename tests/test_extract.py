"""Magic re-extraction of hd cells and Netgen LVS against the kit's netlists (specification, section 2.4)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kipin.errors import KipinError, RunFailed
from kipin.netlists.extract import (
    extract_hd_cell,
    full_name,
    kit_ports,
    lvs_hd_cell,
    parse_netgen_verdict,
    spice_number,
    subckt_ports,
)
from kipin.paths import model_lib, spinit

CELLS = ["inv_8", "inv_2", "buf_1", "nand2_1"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory) -> dict[str, Path]:
    base = tmp_path_factory.mktemp("extract")
    return {c: extract_hd_cell(c, base / c) for c in CELLS}


def _lines(path: Path) -> list[str]:
    return path.read_text().splitlines()


def _device_lines(path: Path) -> list[str]:
    return [l for l in _lines(path) if l[:1].upper() == "X"]


def _write_garbled(src: Path, dst: Path, lines: list[str]) -> Path:
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    assert dst.read_text() != src.read_text()
    return dst


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_passes(cell, extracted, tmp_path):
    res = lvs_hd_cell(cell, extracted[cell], tmp_path)
    print(res.summary)
    assert res.ok, res.summary
    assert res.report.is_file()
    assert "Circuits match uniquely." in res.summary


@pytest.mark.parametrize("cell", CELLS)
def test_port_order_equals_kit(cell, extracted):
    name = full_name(cell)
    ours = subckt_ports(extracted[cell].read_text(), name)
    assert ours == kit_ports(cell)
    # exactly one subcircuit, named as the kit's
    assert len([l for l in _lines(extracted[cell]) if l.lower().startswith(".subckt")]) == 1


@pytest.mark.parametrize("cell", ["inv_8", "nand2_1"])
def test_lvs_fails_with_a_transistor_removed(cell, extracted, tmp_path):
    src = extracted[cell]
    lines = _lines(src)
    first_fet = next(i for i, l in enumerate(lines) if l.startswith("X"))
    garbled = _write_garbled(src, tmp_path / "in" / src.name, lines[:first_fet] + lines[first_fet + 1:])
    assert len(_device_lines(garbled)) == len(_device_lines(src)) - 1
    res = lvs_hd_cell(cell, garbled, tmp_path / "lvs")
    print(res.summary)
    assert not res.ok


def _swap_gate(lines: list[str], model: str, old: str, new: str) -> list[str]:
    """Move the gate (second node) of the first `model` transistor gated by `old` to `new`."""
    out = list(lines)
    for i, l in enumerate(out):
        parts = l.split()
        if parts and parts[0].startswith("X") and model in parts and parts[2] == old:
            parts[2] = new
            out[i] = " ".join(parts)
            return out
    raise AssertionError(f"no {model} gated by {old}")


@pytest.mark.parametrize("cell,old,new", [("nand2_1", "A", "B"), ("inv_8", "A", "Y")])
def test_lvs_fails_with_a_gate_swapped(cell, old, new, extracted, tmp_path):
    src = extracted[cell]
    garbled = _write_garbled(src, tmp_path / "in" / src.name,
                             _swap_gate(_lines(src), "sky130_fd_pr__nfet_01v8", old, new))
    res = lvs_hd_cell(cell, garbled, tmp_path / "lvs")
    print(res.summary)
    assert not res.ok


def test_missing_extracted_file_raises(tmp_path):
    with pytest.raises(KipinError):
        lvs_hd_cell("inv_8", tmp_path / "nothing_here.spice", tmp_path)


def test_extracted_file_without_the_subckt_raises(tmp_path):
    f = tmp_path / "other.spice"
    f.write_text(".subckt something_else A Y\n.ends\n")
    with pytest.raises(KipinError):
        lvs_hd_cell("inv_8", f, tmp_path)


def test_unknown_cell_raises(tmp_path):
    with pytest.raises(KipinError):
        extract_hd_cell("no_such_cell_9", tmp_path)


def test_missing_netgen_raises(extracted, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RunFailed):
        lvs_hd_cell("inv_8", extracted["inv_8"], tmp_path)


def test_missing_magic_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RunFailed):
        extract_hd_cell("inv_2", tmp_path)


def test_unreadable_netgen_verdicts_raise():
    assert parse_netgen_verdict("...\nFinal result: Circuits match uniquely.\n.\n") == (True, "Circuits match uniquely.")
    ok, _ = parse_netgen_verdict("Final result: Circuits match uniquely.\n.\nProperty errors were found.\n")
    assert not ok
    ok, _ = parse_netgen_verdict("Final result: \nTop level cell failed pin matching.\n")
    assert not ok
    for text in ("", "LVS Done.\n", "Final result: \n.\n", "Final result: Something new.\n",
                 "Final result: Circuits match uniquely.\nFinal result: Circuits match uniquely.\n"):
        with pytest.raises(RunFailed):
            parse_netgen_verdict(text)


def test_capacitance_to_pin_a_of_inv_8_is_sane(extracted):
    total = 0.0
    caps = []
    for l in _lines(extracted["inv_8"]):
        parts = l.split()
        if parts and parts[0][:1].upper() == "C" and "A" in parts[1:3]:
            c = spice_number(parts[3])
            caps.append((parts[1], parts[2], c))
            total += c
    print(f"inv_8 extracted: total capacitance to pin A = {total * 1e15:.4f} fF over {len(caps)} capacitors")
    assert caps
    assert 0.1e-15 <= total <= 20e-15


def test_transistor_sizes_match_kit(extracted):
    """w and l are micrometres for the model library's scale=1u, the same sizes as the kit's netlist."""
    from kipin.netlists.extract import kit_subckt_text

    def sizes(text: str) -> list[tuple[str, float, float]]:
        out = []
        for l in text.splitlines():
            parts = l.split()
            if parts and parts[0].startswith("X"):
                p = dict(x.split("=", 1) for x in parts if "=" in x)
                model = [x for x in parts if "=" not in x][-1]
                out.append((model, round(spice_number(p["w"]), 6), round(spice_number(p["l"]), 6)))
        return sorted(out)

    for cell in CELLS:
        assert sizes(extracted[cell].read_text()) == sizes(kit_subckt_text(cell)), cell


def test_extracted_inv_8_simulates_in_ngspice(extracted, tmp_path):
    """The extracted netlist runs with the kit's combined library: Y is the inverse of A."""
    shutil.copyfile(spinit(), tmp_path / ".spiceinit")
    with (tmp_path / ".spiceinit").open("a") as f:
        f.write("\nset num_threads=1\n")
    ports = kit_ports("inv_8")
    conn = {"A": "a", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": "y"}
    deck = tmp_path / "op.sp"
    deck.write_text(
        f"* extracted inv_8 at a DC point\n"
        f'.lib "{model_lib()}" tt\n'
        f'.include "{extracted["inv_8"]}"\n'
        f".temp 25\n"
        f"Vs vdd 0 1.8\nVa a 0 1.8\n"
        f"X1 {' '.join(conn[p] for p in ports)} {full_name('inv_8')}\n"
        f".control\nop\nprint v(y)\nquit\n.endc\n.end\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ))
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    m = re.search(r"^v\(y\)\s*=\s*(\S+)", proc.stdout, re.M)
    assert m, proc.stdout[-2000:]
    assert abs(float(m.group(1))) < 0.05
