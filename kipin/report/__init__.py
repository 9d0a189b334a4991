"""The report (the specification, section 6.2), one markdown file per corner with PNG histograms.

    python -m kipin report [--out DIR] [--corner NAME] [--require-all]

It reads, and never recomputes, what the other stages wrote under the build folder
(kipin.paths.build_dir()), in stages that hand data one way:

* read.py: the run record <build>/run.json, the results files <build>/results/<library>/<corner>/
  <kind>/<cell>.json (format in kipin/results.py) and the gate records <build>/gates/<gate>.json
  (format in kipin/gates/record.py), each gate record with its state against the current run
  record: ok, failing, missing, stale (it judged another run) or garbled;
* tables.py: the tables, built with pandas: the Miller sign within its resolution, the error
  statistics per library, netlist kind and attribute, the pin-by-pin hdll-versus-hd join;
* figures.py: the error histograms (matplotlib); ceff_figure.py: the figure of 7.3 (c), one per library;
* text.py: small helpers for the text; rule.py: the statement of the rule of section 5.3 and the record
  of its choice (reports/rule_choice.md); direct.py: the section "7.3 (c): delay-effective capacitance";
* written_lib.py: the written Liberty of each library (its arcs, tables, command and commit) and the
  fragments' sizes;
* the sections of issue 7, each adding to the report's list of what is missing where it cannot show
  what it is asked for: names.py (cell names, section 2.2), states_section.py (every state of every pin,
  section 5.2), pairs.py (hdll versus hd with the static and Miller parts per state kind, 5.4),
  arcs.py with timing_arcs.md (timing arcs and senses, grids, fragment sizes), three_state.py with
  three_state.md (Kipin's definitions for three-state outputs and the figures of its three-state cells);
  context.py: what every section reads (Ctx);
* unseen.py: the section "7.1 on kit cells no rule choice read" (the record of
  `python -m kipin.gates.shipped_unseen`, a figure given, not a gate);
* markdown.py: the text of one corner, and the unmet list (kipin.unmet.rows);
* this file: writing the files, and the command.

Exit status: 0 when the report is written; 1 with --require-all when an expected input (run
record, results file, the command or commit of a record, a histogram's per-item errors, the parts of
the 7.3 record its figure needs, the unmet list, the written Liberty or a fragment, a state neither
simulated nor listed as skipped, a cell the kit lacks) is missing or a gate record is missing, stale,
failing or garbled; 2 when an input other than a gate record is garbled or the configuration or the
report's own text is bad (a missing [three_state] or [nldm.compact] setting, a missing
three_state.md or timing_arcs.md; nothing is written then).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import inputs, outfile, paths
from ..errors import KipinError
from . import ceff_figure
from .figures import HISTOGRAM_GATES, REPORT_COMMAND, histogram
from .markdown import Report, build
from .read import GATES, Status, report_commit, status
from .tables import error_stats, hdll_vs_hd, item_errors, item_frame, miller_resolution, miller_sign, ratio
from .text import slews_text

# The names other modules and the tests use.
__all__ = ["GATES", "HISTOGRAM_GATES", "REPORT_COMMAND", "Report", "Status", "build", "error_stats", "hdll_vs_hd",
           "item_errors", "item_frame", "main", "miller_resolution", "miller_sign", "ratio", "report_commit",
           "slews_text", "status", "write"]


def write(rep: Report, out_dir: Path) -> list[Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    made_at = report_commit()
    written = []
    for fname, (g, errs) in rep.pngs.items():
        written.append(histogram(g, errs, rep.corner, out_dir / fname, made_at))
    for fname, (g, lib, edges) in rep.ceff_pngs.items():
        written.append(ceff_figure.draw(g, lib, edges, rep.corner, out_dir / fname, made_at))
    md = out_dir / f"{rep.corner}.md"
    # paths inside the repository are shown relative to it (the report is committed)
    outfile.write_text(md, rep.text.rstrip("\n").replace(str(paths.REPO) + "/", "") + "\n")
    written.append(md)
    return written


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog=REPORT_COMMAND, description="The report of the specification, section 6.2.")
    ap.add_argument("--out", type=Path, default=None, help="folder for <corner>.md and the PNGs (default <build>/report)")
    ap.add_argument("--corner", action="append", default=None, help="corner name (default: every listed corner)")
    ap.add_argument("--require-all", action="store_true",
                    help="exit 1 when any expected input is missing or any gate record is not passed on the current run")
    a = ap.parse_args(argv)
    out = a.out or paths.build_dir() / "report"
    try:
        names = [c.name for c in inputs.read_corners()]
        corners = a.corner or names
        for c in corners:
            if c not in names:
                raise KipinError(f"corner {c} is not in the corner list", paths.CONFIG / "corners.txt")
        reps = [build(c) for c in corners]   # everything is read before anything is written
        for rep in reps:
            for p in write(rep, out):
                print(f"wrote {p}")
    except KipinError as exc:
        print(f"kipin report: {exc}", file=sys.stderr)
        return 2
    missing = [m for rep in reps for m in rep.missing]
    for m in missing:
        print(f"missing or not passed: {m}", file=sys.stderr)
    if missing and a.require_all:
        print(f"kipin report: {len(missing)} expected inputs are missing or gate records not passed "
              "(--require-all)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
