"""What every section of one corner's report reads from: the corner, the cell list, the run record,
the results files read (kipin.report.read) and the list of what is missing, which each section
adds to where it cannot show what it is asked for (a section is never skipped in silence)."""
from __future__ import annotations

from dataclasses import dataclass, field

HDLL, HD = "sky130_fd_sc_hdll", "sky130_fd_sc_hd"


@dataclass
class Ctx:
    corner: str
    made_at: str
    libs: list
    cells: list         # kipin.inputs.CellEntry of every line of the cell list
    run: dict | None
    data: dict = field(default_factory=dict)      # (library, kind, cell) -> results or None
    missing: list = field(default_factory=list)
    run_cmd: str = "not recorded"
    run_commit: str = "not recorded"

    def source(self) -> str:
        return f"Source: the results files, made by `{self.run_cmd}` at commit {self.run_commit}."


def pair_name(e) -> str:
    """A cell list entry as the hdll-versus-hd tables name it: "mux2i_1", or "a / b" where the names differ."""
    a, b = e.names[HDLL], e.names[HD]
    return a if a == b else f"{a} / {b}"
