"""The docs' figures are made from the committed files that hold them (kipin/report/readme.py, issue
24): the README's measured block from reports/<corner>.md, samples/README.md from the sample
libraries' headers. A doc that differs from them fails here."""
from pathlib import Path

import pytest

from kipin import paths
from kipin.errors import KipinError
from kipin.report import readme as rd

REPORT = """# Kipin report: c

Made by `python -m kipin report` at commit abc123, from the build folder build. This report runs no simulation.

## What was read

- Run record build/run.json: command `python -m kipin run`, commit abc123, run r1, every point (no sample).
- Results files: 3 of 3 expected.
- Gate shipped (section 7.1): pass: hd plain: median |error| 24.40% over 48.
- Gate direct (section 7.3): pass: worst -4.99% at x.

## Netlist kinds
"""

LIB = """/* kipin fragment: library=sky130_fd_sc_hd corner=tt_025C_1v80 cell=inv_2 kind=extracted
 * Figures from Kipin's ngspice runs on the extracted netlist (section 2.4) at tt_025C_1v80; units pF and ns.
 * Made by: python -m kipin run
 * Commit: abc123 */
cell ("sky130_fd_sc_hd__inv_2") {
}
"""

def test_the_committed_docs_are_what_the_committed_report_and_samples_give():
    assert rd.main(["--check"]) == 0


def test_the_block_quotes_the_reports_run_and_gate_lines(tmp_path):
    rep = tmp_path / "c.md"
    rep.write_text(REPORT)
    block = rd.measured_block(rep)
    assert "at commit abc123, from the build folder build." in block
    assert "- Run record build/run.json: command `python -m kipin run`, commit abc123" in block
    assert "median |error| 24.40% over 48" in block and "- Results files" not in block
    assert block.startswith("<!-- measured: made by") and block.endswith(rd.END)


def test_a_readme_figure_that_differs_from_the_report_is_caught(tmp_path):
    rep = tmp_path / "c.md"
    rep.write_text(REPORT)
    block = rd.measured_block(rep)
    readme = f"# K\n\nText.\n\n{block}\n\nMore.\n"
    assert rd.readme_text(readme, block) == readme
    stale = readme.replace("24.40%", "24.91%")
    assert rd.readme_text(stale, block) != stale
    with pytest.raises(KipinError, match="0 measured blocks"):
        rd.readme_text("# K\n", block)
    with pytest.raises(KipinError, match="2 measured blocks"):
        rd.readme_text(readme + "\n" + block + "\n", block)


@pytest.mark.parametrize("cut", ["## What was read", "- Gate ", "- Run record", "Made by `python -m kipin report`"])
def test_a_report_without_its_lines_is_refused(tmp_path, cut):
    rep = tmp_path / "c.md"
    text = "\n".join(ln for ln in REPORT.splitlines() if not ln.startswith(cut))
    rep.write_text(text + "\n")
    with pytest.raises(KipinError):
        rd.measured_block(rep)


def test_samples_readme_names_each_fragments_cell_kind_command_and_commit(tmp_path):
    d = tmp_path / "sky130_fd_sc_hd" / "tt_025C_1v80"
    d.mkdir(parents=True)
    (d / "inv_2.lib").write_text(LIB)
    text = rd.samples_readme(tmp_path, "Left out: none.")
    assert ("`sky130_fd_sc_hd/tt_025C_1v80/inv_2.lib`: sky130_fd_sc_hd inv_2 at tt_025C_1v80, measured on the "
            "extracted netlist; written by `python -m kipin run` at commit abc123.") in text
    assert text.endswith("Left out: none.\n")
    (d / "buf_1.lib").write_text('cell ("x") {}\n')
    with pytest.raises(KipinError, match="no header comment"):
        rd.samples_readme(tmp_path, "")
    (d / "buf_1.lib").write_text("/* no meta line\n * Made by: x\n * Commit: y */\ncell (x) {}\n")
    with pytest.raises(KipinError, match="kipin fragment"):
        rd.samples_readme(tmp_path, "")
    with pytest.raises(KipinError, match="no sample fragment"):
        rd.samples_readme(tmp_path / "none", "")


def test_every_sample_is_a_fragment_under_the_specifications_size():
    from kipin import inputs

    most = int(inputs.limits()["measure"]["fragment_max_bytes"])
    libs = sorted((paths.REPO / "samples").glob("**/*.lib"))
    assert libs and all(p.stat().st_size < most for p in libs), [(p.name, p.stat().st_size) for p in libs]
    assert all(len(p.relative_to(paths.REPO / "samples").parts) == 3 for p in libs)


def test_the_readme_names_no_figure_outside_its_block():
    """Outside the generated block the README gives no percentage: a figure there could drift from the
    runs (each figure of the docs is the report's, in the block)."""
    text = (paths.REPO / "README.md").read_text()
    outside = rd.BLOCK.sub("", text)
    import re

    assert not re.findall(r"\d+\.\d+ ?%", outside), re.findall(r".{40}\d+\.\d+ ?%.{10}", outside)
