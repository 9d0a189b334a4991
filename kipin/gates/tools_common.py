"""Shared pieces of the tool-acceptance gates (kipin/gates/tools.py, sections 8.1 and 8.2): the
result of one gate on one Liberty file, running a tool, run folders, templates and the written
library's cells read with Kipin's Liberty reader."""
from __future__ import annotations

import string
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import outfile, paths
from ..errors import KipinError
from ..liberty import parse as lp

HERE = Path(__file__).resolve().parent


class Tmpl(string.Template):
    """Placeholders are @{name}: Tcl and Verilog use '$'."""
    delimiter = "@"


PASS, FAIL, NOT_RUN = "PASS", "FAIL", "NOT RUN"


@dataclass
class GateResult:
    gate: str                  # "opensta" (8.1, a chain of every cell), "opensta-listed" (8.1, the
                               # listed cells' design) or "yosys" (8.2)
    target: str                # the Liberty file judged
    ok: bool
    reasons: list = field(default_factory=list)   # why it failed or did not run; empty when ok
    messages: str = ""         # what the tool printed (stdout and stderr)
    command: str = ""          # the command that ran
    figures: dict = field(default_factory=dict)
    not_run: str = ""          # why no tool ran and nothing was judged (then ok is False)

    def __post_init__(self):
        if self.not_run and self.ok:
            raise ValueError(f"{self.gate}: a check that did not run is never ok ({self.not_run})")

    @property
    def state(self) -> str:
        """PASS (ran and judged, nothing failed), FAIL, or NOT RUN (no tool ran, nothing judged:
        never a pass)."""
        return NOT_RUN if self.not_run else (PASS if self.ok else FAIL)

    def summary(self) -> str:
        command = self.command or "none (no tool ran)"
        head = f"{self.gate} {self.state} {self.target}\n  command: {command}"
        return head + "".join(f"\n  - {r}" for r in self.reasons)


def not_run(gate: str, target: str, reason: str, figures: dict | None = None) -> GateResult:
    """The result of a check that ran no tool and judged nothing: not ok, with its reason."""
    return GateResult(gate, target, False, [f"not run: {reason}"], "", "", dict(figures or {}), reason)


def run_tool(cmd: list[str], cwd: Path, env: dict | None = None) -> tuple[int | None, str, str, str | None]:
    """(exit code, stdout, stderr, error) of a tool run; a missing tool gives exit None and an error."""
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, errors="replace",
                           stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return None, "", "", f"{cmd[0]} not found: the tool is needed for this gate"
    except OSError as exc:
        return None, "", "", f"{cmd[0]} could not run: {exc}"
    return p.returncode, p.stdout, p.stderr, None


def crashed(rc: int | None) -> bool:
    return rc is not None and (rc < 0 or rc > 128)


def workdir_of(gate: str, workdir: Path | None) -> Path:
    if workdir is not None:
        Path(workdir).mkdir(parents=True, exist_ok=True)
        return Path(workdir)
    return outfile.new_folder(paths.build_dir() / "gates", f"{gate}-")


def library_cells(liberty: Path) -> dict[str, dict]:
    """{cell: {"inputs": [...], "outputs": [...], "arcs": [(related pin, output, timing_type,
    timing_sense), ...]}} of a Liberty file, read with Kipin's reader (timing_type combinational
    where the group gives none)."""
    return read_library(liberty)[1]


def read_library(liberty: Path) -> tuple[str, dict[str, dict]]:
    """(the library group's name, library_cells) of a Liberty file."""
    g = lp.parse(lp.read_text(Path(liberty)), str(liberty))
    if g.kind != "library":
        raise KipinError(f"top group is {g.kind}, not library", liberty)
    out = {}
    for c in g.find("cell"):
        pins = c.find("pin")
        arcs = []
        for p in pins:
            for t in p.find("timing"):
                for rel in t.attrs.get("related_pin", "").split():
                    arcs.append((rel, p.args[0], t.attrs.get("timing_type", "combinational"),
                                 t.attrs.get("timing_sense", "")))
        out[c.args[0]] = {
            "inputs": [p.args[0] for p in pins if p.attrs.get("direction") == "input"],
            "outputs": [p.args[0] for p in pins if p.attrs.get("direction") == "output"],
            "arcs": arcs,
        }
    return (g.args[0] if g.args else ""), out
