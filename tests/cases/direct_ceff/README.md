# direct_ceff: TEST INPUT ONLY

A 7.3 gate record (`direct.json`, the format of `kipin/gates/record.py` with the items of
`kipin/gates/direct.py` record_items: parts "a", "b", "alone", "b-range", "pin", "c", "c-range" and
"c-point") written by the script `make_record.py` beside this file, for the tests of the report's section
"7.3 (c): delay-effective capacitance" and its figure (`tests/test_report_direct.py`) and of the
report built on it (`tests/test_report.py`).

The numbers are MADE-UP values from simple formulas in `make_record.py`: no ngspice or OpenSTA run
stands behind them. Two libraries, the pins inv_2/A, inv_8/A, nand2_1/A and nand2_1/B, both pin edges,
driver input slews 0.02, 0.2 and 0.6 ns, 1, 4 and 8 copies, held and switching states; one point
(sky130_fd_sc_hdll and sky130_fd_sc_hd inv_8/A x8, slew 0.6 ns, input fall) has no delay-effective
capacitance; one class (sky130_fd_sc_hdll nand2_1/A, fall, its nominal) has factor 2 (a format-limit
waiver); the classes of the range ends ("c-range") all have factor 1; every (b) point is judged either
way (side "both"); the range ends against the delay-effective capacitance ("b-range") are given, not
judged ("judged": false), as 7.3 (b) has the report give them.

Regenerate with `.venv/bin/python tests/cases/direct_ceff/make_record.py` from the repository root.
