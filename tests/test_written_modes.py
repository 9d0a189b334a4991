"""Written files get the mode the user's umask gives a new file (issue 26; kipin/outfile.py).

Each kind of file Kipin writes through kipin.outfile is written here under several umasks, set with
os.umask in the test and restored after it, and its mode is compared with the mode written out by
hand in MODES (not computed from the umask by the code under test): Liberty fragments and merged
libraries, results JSON, gate records, the left-out list, the report's Markdown and PNG, the plain
netlists made from the CDL, the copies of the kit's layout and a gate's work folder.

Inputs: the TEST-ONLY made-up results in tests/cases/results_sample (see its README) and the kit's
files under $PDK_ROOT. No ngspice run, no build.
"""
from __future__ import annotations

import json
import os
import stat
from pathlib import Path
from types import SimpleNamespace

import pytest

from kipin import inputs, outfile, report, results
from kipin.gates import record, tools_common
from kipin.liberty import writer
from kipin.netlists import extract, kit
from kipin.report import figures

SAMPLE = Path(__file__).parent / "cases" / "results_sample"
TT = "tt_025C_1v80"
LIB, KIND = "sky130_fd_sc_hd", "extracted"
CELLS = ("inv_2", "nand2_1")

# umask: (mode of a new file, mode of a new folder), written out in this table
MODES = {
    0o022: (0o644, 0o755),
    0o077: (0o600, 0o700),
    0o027: (0o640, 0o750),
    0o002: (0o664, 0o775),
}
UMASKS = sorted(MODES)


def mode(p: Path) -> int:
    return stat.S_IMODE(p.stat().st_mode)


@pytest.fixture(params=UMASKS, ids=[f"umask{m:03o}" for m in UMASKS])
def umask(request):
    """The test runs under this umask; the old one is back after it, whatever the test did."""
    old = os.umask(request.param)
    try:
        yield request.param
    finally:
        os.umask(old)


@pytest.fixture(scope="module")
def tt():
    (c,) = [c for c in inputs.read_corners() if c.name == TT]
    return c


@pytest.fixture
def build(tmp_path, monkeypatch):
    b = tmp_path / "build"
    monkeypatch.setenv("KIPIN_BUILD", str(b))
    monkeypatch.delenv("KIPIN_SAMPLE", raising=False)
    return b


def sample(cell: str) -> dict:
    return results.load(LIB, TT, KIND, cell, SAMPLE)


def write_library(tt, b: Path) -> tuple[list[Path], Path]:
    frags = [writer.write_fragment(sample(c), tt, writer.fragments_root(b), command="pytest") for c in CELLS]
    return frags, writer.merge(LIB, tt, writer.fragments_root(b), writer.merged_path(LIB, TT, b), command="pytest")


# ---------------------------------------------------------------- Liberty fragments and libraries
def test_fragments_and_library_get_the_umask(umask, tt, tmp_path):
    frags, lib = write_library(tt, tmp_path)
    want = MODES[umask][0]
    assert {str(f.relative_to(tmp_path)): oct(mode(f)) for f in frags + [lib]} == \
        {str(f.relative_to(tmp_path)): oct(want) for f in frags + [lib]}


def test_library_is_readable_by_all_under_umask_022(tt, tmp_path):
    old = os.umask(0o022)
    try:
        frags, lib = write_library(tt, tmp_path)
    finally:
        os.umask(old)
    for p in frags + [lib]:
        m = mode(p)
        assert m == 0o644, f"{p} is {m:o}"
        assert m & stat.S_IRGRP and m & stat.S_IROTH, f"{p} is {m:o}: not readable by group and others"


def test_rewritten_library_takes_the_umask_of_the_new_run(tt, tmp_path):
    """An older library (and fragment) of mode 0600 is replaced by one of the new run's umask, and back."""
    for first, second in ((0o077, 0o022), (0o022, 0o077)):
        for m in (first, second):
            old = os.umask(m)
            try:
                frags, lib = write_library(tt, tmp_path)
            finally:
                os.umask(old)
            assert [mode(p) for p in frags + [lib]] == [MODES[m][0]] * (len(frags) + 1)


def test_fragment_folders_get_the_umask(umask, tt, tmp_path):
    frags, _ = write_library(tt, tmp_path)
    root = writer.fragments_root(tmp_path)
    folders = [root / LIB, root / LIB / TT]
    assert [oct(mode(d)) for d in folders] == [oct(MODES[umask][1])] * 2


# ---------------------------------------------------------------- JSON: results, gate records, left-out list
def test_results_json_gets_the_umask(umask, tmp_path):
    p = results.save(sample("inv_2"), tmp_path)
    assert oct(mode(p)) == oct(MODES[umask][0])
    assert json.loads(p.read_text()) == sample("inv_2")


def test_gate_record_gets_the_umask(umask, build):
    p = record.write("shipped", "7.1", True, "f", "l", [{"x": 1}], "pytest")
    assert p == record.record_path("shipped")
    assert oct(mode(p)) == oct(MODES[umask][0])


def test_left_out_list_gets_the_umask(umask, build):
    row = {"library": LIB, "corner": TT, "cell": "inv_2", "gate": "direct", "error": "e", "where": "w"}
    p = results.save_left_out([row])
    assert oct(mode(p)) == oct(MODES[umask][0])
    assert results.left_out() == [row]


# ---------------------------------------------------------------- the report
def test_report_markdown_gets_the_umask(umask, tmp_path):
    rep = SimpleNamespace(pngs={}, ceff_pngs={}, corner=TT, text="# report\n")
    (md,) = report.write(rep, tmp_path / "reports")
    assert md.name == f"{TT}.md" and md.read_text() == "# report\n"
    assert oct(mode(md)) == oct(MODES[umask][0])


def test_report_png_gets_the_umask(umask, tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(1, 1))
    ax.plot([0, 1], [1, 0])
    p = figures.save_png(fig, tmp_path / "fig.png")
    assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert oct(mode(p)) == oct(MODES[umask][0])
    assert sorted(x.name for x in tmp_path.iterdir()) == ["fig.png"]


# ---------------------------------------------------------------- netlists, layout copies, gate folders
def test_netlist_from_cdl_gets_the_umask(umask, tmp_path):
    lib = "sky130_fd_sc_hdll"
    assert inputs.library(lib)["plain_source"] == "cdl"
    n = kit.netlist(lib, "inv_1", "plain", tmp_path)
    assert n.include.parent == tmp_path
    assert oct(mode(n.include)) == oct(MODES[umask][0])


def test_layout_copies_get_the_umask(umask, tmp_path):
    copied = extract._copy_layout(extract.full_name("inv_1"), tmp_path)
    assert copied
    assert {p.name: oct(mode(p)) for p in copied} == {p.name: oct(MODES[umask][0]) for p in copied}


def test_layout_copy_replaces_a_read_only_older_copy(tmp_path):
    old = tmp_path / f"{extract.full_name('inv_1')}.mag"
    old.write_text("older copy\n")
    old.chmod(0o444)
    mask = os.umask(0o022)
    try:
        extract._copy_layout(extract.full_name("inv_1"), tmp_path)
    finally:
        os.umask(mask)
    assert old.read_text() != "older copy\n" and mode(old) == 0o644


def test_gate_work_folder_gets_the_umask(umask, build):
    wd = tools_common.workdir_of("sta", None)
    assert wd.parent == build / "gates" and wd.name.startswith("sta-")
    assert oct(mode(wd)) == oct(MODES[umask][1])
    assert tools_common.workdir_of("sta", None) != wd


# ---------------------------------------------------------------- kipin.outfile itself
def test_write_leaves_no_temporary_file(tmp_path):
    p = outfile.write_text(tmp_path / "a" / "x.lib", "one\n")
    outfile.write_text(p, "two\n")
    assert p.read_text() == "two\n"
    assert sorted(x.name for x in (tmp_path / "a").iterdir()) == ["x.lib"]


def test_failed_write_keeps_the_old_file(tmp_path, monkeypatch):
    p = outfile.write_text(tmp_path / "x.json", "old\n")

    class Boom(Exception):
        pass

    real = os.fdopen

    def fdopen(fd, *a, **k):
        fh = real(fd, *a, **k)

        class W:
            def __enter__(self):
                return self

            def __exit__(self, *exc):
                fh.close()

            def write(self, data):
                fh.write(data[:2])
                raise Boom()
        return W()

    monkeypatch.setattr(outfile.os, "fdopen", fdopen)
    with pytest.raises(Boom):
        outfile.write_text(p, "new text\n")
    monkeypatch.undo()
    assert p.read_text() == "old\n"
    assert sorted(x.name for x in tmp_path.iterdir()) == ["x.json"]


def test_a_taken_temporary_name_is_passed_over(tmp_path, monkeypatch):
    names = iter(["aaaaaaaa", "aaaaaaaa", "bbbbbbbb"])
    monkeypatch.setattr(outfile.secrets, "token_hex", lambda n: next(names))
    (tmp_path / ".x.lib.aaaaaaaa.tmp").write_text("someone else's\n")
    outfile.write_text(tmp_path / "x.lib", "mine\n")
    assert (tmp_path / "x.lib").read_text() == "mine\n"
    assert (tmp_path / ".x.lib.aaaaaaaa.tmp").read_text() == "someone else's\n"


def test_no_free_name_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(outfile.secrets, "token_hex", lambda n: "aaaaaaaa")
    monkeypatch.setattr(outfile.os, "TMP_MAX", 3)
    (tmp_path / ".x.lib.aaaaaaaa.tmp").write_text("taken\n")
    with pytest.raises(FileExistsError, match="no free name after 3 tries"):
        outfile.write_text(tmp_path / "x.lib", "mine\n")
    assert not (tmp_path / "x.lib").exists()
