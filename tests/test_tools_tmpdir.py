"""Gate 8.2: Yosys's TMPDIR is a short folder of the run's own, never a hard-coded /tmp
(config/kipin.toml [tools] yosys_tmpdir_max_chars); no short folder fails the gate with its reason."""
from __future__ import annotations

import tempfile
from pathlib import Path

import pytest

from kipin import inputs
from kipin.errors import KipinError
from kipin.gates import tools

EXTRA = len("/" + tools.TMP_PREFIX) + 8     # the prefix and mkdtemp's 8 random characters


def folder(length: int) -> Path:
    """A made-up absolute path of exactly `length` characters."""
    return Path("/" + "d" * (length - 1))


def test_the_limit_is_read_from_the_config():
    assert tools.tmpdir_max_chars(inputs.settings()) == inputs.settings()["tools"]["yosys_tmpdir_max_chars"]


@pytest.mark.parametrize("settings", [{}, {"tools": {}}, {"tools": "64"}, {"tools": {"yosys_tmpdir_max_chars": 0}},
                                      {"tools": {"yosys_tmpdir_max_chars": -1}},
                                      {"tools": {"yosys_tmpdir_max_chars": "64"}},
                                      {"tools": {"yosys_tmpdir_max_chars": True}},
                                      {"tools": {"yosys_tmpdir_max_chars": 64.5}}])
def test_a_missing_or_garbled_limit_is_an_error(settings):
    with pytest.raises(KipinError, match="yosys_tmpdir_max_chars"):
        tools.tmpdir_max_chars(settings)


def test_the_run_folder_at_the_limit_is_taken_and_one_past_it_is_not():
    at, past, other = folder(64 - EXTRA), folder(64 - EXTRA + 1), folder(10)
    assert tools.short_tmp_base([at, other], 64) == at
    assert tools.short_tmp_base([past, other], 64) == other


@pytest.mark.parametrize("order", [1, -1])
def test_the_first_short_folder_in_order_wins(order):
    a, b = folder(20), folder(30)
    cands = [a, b][::order]
    assert tools.short_tmp_base(cands, 64) == cands[0]


def test_no_short_folder_is_an_error_naming_the_limit():
    with pytest.raises(KipinError, match="at most 64 characters"):
        tools.short_tmp_base([folder(64 - EXTRA + 1), folder(200)], 64)
    with pytest.raises(KipinError):
        tools.short_tmp_base([], 64)


@pytest.fixture
def short_path(tmp_path_factory) -> Path:
    """A fresh folder with a short path (pytest's tmp_path carries the test's name)."""
    p = tmp_path_factory.mktemp("s")
    if len(str(p)) + len("/w") + EXTRA > tools.tmpdir_max_chars(inputs.settings()):
        pytest.fail(f"pytest's temporary folder {p} is too long for this test")
    return p


def test_yosys_runs_in_a_fresh_folder_under_its_run_folder(short_path):
    """The TMPDIR Yosys gets (read by a stand-in yosys) is a fresh folder in the gate's run folder,
    within the limit, removed after the run; not /tmp."""
    tmp_path = short_path
    wd = tmp_path / "w"
    seen = tmp_path / "seen"
    fake = tmp_path / "bin" / "yosys"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho \"$TMPDIR\" > {seen}\ntest -d \"$TMPDIR\" && echo isdir >> {seen}\n")
    fake.chmod(0o755)
    lib = tmp_path / "x.lib"
    lib.write_text("library (x) { }\n")
    r = tools.yosys_gate(lib, yosys=str(fake), workdir=wd)
    got, isdir = seen.read_text().split()
    assert isdir == "isdir"
    assert Path(got).parent == wd and Path(got).name.startswith(tools.TMP_PREFIX)
    assert len(got) <= tools.tmpdir_max_chars(inputs.settings())
    assert not Path(got).exists()
    assert r.command.startswith(f"TMPDIR={got} ")
    assert not r.ok      # the stand-in maps nothing


def test_a_long_run_folder_falls_back_to_the_systems_temporary_folder(tmp_path, short_path, monkeypatch):
    short = short_path
    monkeypatch.setattr(tempfile, "gettempdir", lambda: str(short))
    wd = tmp_path.joinpath(*["long_folder_name"] * 6)
    r = tools.yosys_gate(tmp_path / "x.lib", yosys=str(tmp_path / "no-yosys"), workdir=wd)
    assert r.command.startswith(f"TMPDIR={short}/{tools.TMP_PREFIX}")
    assert not r.ok


def test_no_short_folder_fails_the_gate_with_its_reason(tmp_path, monkeypatch):
    long_tmp = tmp_path.joinpath(*["long_folder_name"] * 6)
    monkeypatch.setattr(tempfile, "gettempdir", lambda: str(long_tmp))
    r = tools.yosys_gate(tmp_path / "x.lib", yosys="yosys", workdir=long_tmp / "w")
    assert not r.ok
    assert any("no folder short enough for Yosys's TMPDIR" in x for x in r.reasons), r.reasons
