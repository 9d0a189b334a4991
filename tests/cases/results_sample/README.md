# results_sample: TEST INPUT ONLY

Results JSON (format of `kipin/results.py`) written by the script `make_sample.py` beside this file,
for the tests of the Liberty writer and of the OpenSTA and Yosys gates (`tests/test_liberty_writer.py`,
`tests/test_tools_gate.py`).

The numbers are plausible MADE-UP values from a simple formula in `make_sample.py` (not measured,
not taken from any shipped table). They exist only so that those tests have something to write; they
are never written to the product's samples or libraries.

Layout: `<library>/<corner>/<kind>/<cell>.json`, for inv_8, inv_2, buf_1 and nand2_1 of
sky130_fd_sc_hd (kind "extracted") and sky130_fd_sc_hdll (kind "plain") at tt_025C_1v80.
Regenerate with `.venv/bin/python tests/cases/results_sample/make_sample.py` from the repository root.

The records' `miller_pF` is `total_pF - static_pF` (as `kipin.characterise.pin_record` stores it and
`kipin.results.validate` requires). In the committed files only that field was rewritten in place
from each record's own total and static figures (issue 23); the rest is as `make_sample.py` wrote it
when the files were made. `make_sample.py` now writes the current `[nldm]` grid of
`config/kipin.toml`, which is larger than the committed tables: with files regenerated from it, the
truncated-library cases of `tests/test_tools_gate.py` failed, so they were not regenerated.
