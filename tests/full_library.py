"""Liberty libraries of every cell of config/cells.txt, written by the tests from the build's results.

The main job leaves out of its written libraries (<build>/liberty/<library>__<corner>.lib) every listed
cell whose model misses gate 7.3 or 7.2 (kipin/run.py; <build>/left_out.json, kipin.results.left_out).
Tests of how a gate handles the listed cells (three-state arcs, `when` arcs, the listed design, the
timed paths through the new cells) need those cells in a library whichever the main job left out, so
the session fixture `full_libraries` (tests/conftest.py) writes one here: for each library and corner,
the fragment of every cell of config/cells.txt from <build>/results/<library>/<corner>/<written kind>/
(kipin.results.load, kipin.liberty.writer.write_fragment) into a temporary folder, merged by
kipin.liberty.writer.merge. The figures are the build's own, from Kipin's ngspice runs; nothing is
made up or changed. These libraries hold cells the main job may have left out: they are for tests of
the gates' handling only, never a library Kipin ships.

`nothing_left_out` points kipin.results.left_out at an empty list for one test, so that the gates
that skip or bridge left-out cells (kipin/gates/paths_def.py timed_paths, kipin/gates/tools_sta.py
left_out_of) take every listed cell, as the full libraries hold them.
"""
from __future__ import annotations

import json
from pathlib import Path

from kipin import inputs, results
from kipin.liberty import writer

COMMAND = "tests/full_library.py (every cell of config/cells.txt, for tests of the gates' handling only)"


def write_full_libraries(folder: Path) -> dict[tuple[str, str], Path]:
    """{(library, corner): merged Liberty} of every cell of config/cells.txt, each from the build's
    results of the library's written kind; a missing result or figure raises (KipinError, RunFailed)."""
    frags = folder / "fragments"
    out = {}
    cells = inputs.read_cells()
    for corner in inputs.read_corners():
        for lib in inputs.libraries():
            kind = inputs.library(lib)["written_kind"]
            for e in cells:
                data = results.load(lib, corner.name, kind, e.names[lib])
                writer.write_fragment(data, corner, out_dir=frags, command=COMMAND)
            out[(lib, corner.name)] = writer.merge(lib, corner, fragments=frags,
                                                   out=folder / f"{lib}__{corner.name}.lib", command=COMMAND)
    return out


def short_cells(liberty: Path) -> set[str]:
    """The short names (after '<library>__') of the cells a Liberty file holds."""
    from kipin.gates.tools_common import library_cells

    return {c.split("__", 1)[1] for c in library_cells(liberty)}


def set_nothing_left_out(monkeypatch, folder: Path) -> Path:
    """kipin.results.left_out reads an empty list (a file under folder) for the rest of the test."""
    p = folder / "left_out.json"
    p.write_text(json.dumps([]))
    monkeypatch.setattr(results, "left_out_path", lambda: p)
    assert results.left_out() == []
    return p

