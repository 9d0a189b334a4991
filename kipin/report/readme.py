"""The figures the docs quote, made from the files that hold them (issue 24: docs that drift from the
runs): the README's block of measured figures from the committed report (reports/<corner>.md, which
names the command, commit and run record it was made from), and samples/README.md from the headers
of the sample fragments (each names its library, corner, cell, netlist kind, and the command and
commit that wrote it).

    python -m kipin.report.readme            # rewrite both from the committed files
    python -m kipin.report.readme --check    # exit 1 when either differs from what the files give

Nothing here runs a simulation or reads a build folder: only committed files. tests/test_readme_figures.py
runs the check, so a README whose figures are not the report's fails the tests.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import paths
from ..errors import KipinError

BEGIN = "<!-- measured: made by `python -m kipin.report.readme` from {src}; the command writes it anew -->"
END = "<!-- measured: end -->"
BLOCK = re.compile(r"<!-- measured: made by .*?-->\n.*?<!-- measured: end -->", re.S)


# the lines of the report's 'What was read' that the README's measured block takes: the run record, each
# gate's record, and 7.1 on kit cells outside the cell list (kipin.report.unseen.read_line)
KEEP = ("- Run record", "- Gate ", "- 7.1 on kit cells outside the cell list")


def report_lines(report: Path) -> list[str]:
    """From a report: its 'Made by' line and the lines of its 'What was read' section that name the run
    record, each gate's record and 7.1 on kit cells outside the cell list (KEEP). A report without the
    first two is an error."""
    text = Path(report).read_text()
    made = next((ln for ln in text.splitlines() if ln.startswith("Made by `python -m kipin report`")), None)
    if made is None:
        raise KipinError("the report names no 'Made by' line", report)
    m = re.search(r"^## What was read\n\n(.*?)(?=^## )", text, flags=re.S | re.M)
    if not m:
        raise KipinError("the report has no section 'What was read'", report)
    keep = [ln for ln in m.group(1).splitlines() if ln.startswith(KEEP)]
    if not any(ln.startswith("- Run record") for ln in keep) or not any(ln.startswith("- Gate ") for ln in keep):
        raise KipinError("the report's section 'What was read' names no run record or no gate", report)
    made = made.split(". This report")[0].rstrip(".") + "."
    return [made, ""] + keep


def measured_block(report: Path) -> str:
    rel = report.relative_to(paths.REPO) if report.is_relative_to(paths.REPO) else report
    return "\n".join([BEGIN.format(src=rel), f"From `{rel}`:", "", *report_lines(report), END])


def readme_text(readme: str, block: str) -> str:
    """The README with its measured block replaced by `block` (exactly one block, else an error)."""
    found = BLOCK.findall(readme)
    if len(found) != 1:
        raise KipinError(f"README.md holds {len(found)} measured blocks, not one", paths.REPO / "README.md")
    return BLOCK.sub(lambda _: block, readme)


def lib_header(lib: Path) -> dict:
    """The header comment of a written fragment: library, corner, cell, netlist kind (its 'kipin
    fragment:' line, kipin.liberty.writer.fragment_meta), the made-by command and the commit."""
    from ..liberty.writer import fragment_meta

    text = Path(lib).read_text()
    head = re.match(r"/\*(.*?)\*/", text, flags=re.S)
    if not head:
        raise KipinError("no header comment", lib)
    made = re.search(r"Made by: (.+)", head.group(1))
    commit = re.search(r"Commit: (\S+)", head.group(1))
    if not (made and commit):
        raise KipinError("the header comment names no command or commit", lib)
    return {**fragment_meta(head.group(0), str(lib)), "made": made.group(1).strip(), "commit": commit.group(1)}


def samples_readme(folder: Path, left_out: str) -> str:
    """samples/README.md from the headers of the sample fragments (samples/<library>/<corner>/<cell>.lib,
    as the main job writes them under <build>/liberty/fragments); left_out is the sentence that says
    where the cells the run left out are named (from the report)."""
    libs = sorted(Path(folder).glob("*/*/*.lib"))
    if not libs:
        raise KipinError("no sample fragment", folder)
    L = ["# Samples of Kipin's written Liberty", "",
         "Made by `python -m kipin.report.readme` from the header comment of each file below (the command "
         "writes this file anew): each file is a Liberty fragment, one cell at one corner, that a main job "
         "wrote (each under the specification's 50 KB), copied by `make samples`; `make libs` merges such "
         "fragments into one library per kit library and corner (kipin.liberty.writer.merge).", ""]
    for lib in libs:
        h = lib_header(lib)
        L.append(f"- `{lib.relative_to(folder)}`: {h['library']} {h['cell']} at {h['corner']}, measured on the "
                 f"{h['kind']} netlist; written by `{h['made']}` at commit {h['commit']}.")
    L += ["", left_out]
    return "\n".join(L) + "\n"


def left_out_sentence(report: Path) -> str:
    """The report's line on the cells the run left out, or a sentence that it names none."""
    text = Path(report).read_text()
    rel = report.relative_to(paths.REPO) if report.is_relative_to(paths.REPO) else report
    return (f"The cells the run left out of the written libraries, each with its measured figure, are on the unmet "
            f"list of `{rel}` (section \"Unmet list\").") if "Unmet list" in text else \
        f"`{rel}` has no unmet list: which cells the run left out is not stated here."


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="The docs' figures made from the committed report and samples")
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--corner", default="tt_025C_1v80")
    a = ap.parse_args(argv)
    report = paths.REPO / "reports" / f"{a.corner}.md"
    readme, samples = paths.REPO / "README.md", paths.REPO / "samples" / "README.md"
    try:
        want_readme = readme_text(readme.read_text(), measured_block(report))
        want_samples = samples_readme(paths.REPO / "samples", left_out_sentence(report))
    except KipinError as exc:
        print(f"kipin readme: {exc}", file=sys.stderr)
        return 2
    if a.check:
        bad = [p for p, w in ((readme, want_readme), (samples, want_samples)) if p.read_text() != w]
        for p in bad:
            print(f"kipin readme: {p.relative_to(paths.REPO)} differs from what the committed files give "
                  "(python -m kipin.report.readme rewrites it)", file=sys.stderr)
        return 1 if bad else 0
    from ..outfile import write_text

    write_text(readme, want_readme)
    write_text(samples, want_samples)
    return 0


if __name__ == "__main__":
    sys.exit(main())
