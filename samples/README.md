# Samples of Kipin's written libraries

Made by `python -m kipin.report.readme` from the header comment of each file below (the command writes this file anew): each file is a merged library that a main job wrote, copied by `make samples`.

- `sky130_fd_sc_hd__tt_025C_1v80.lib`: written by `python -m kipin.liberty.merge build` at commit 467ea180d104, measured on the extracted netlists of sky130_fd_sc_hd; cells a22oi_1, buf_1, inv_2, nand2_1.
- `sky130_fd_sc_hdll__tt_025C_1v80.lib`: written by `python -m kipin.liberty.merge build` at commit 467ea180d104, measured on the plain netlists of sky130_fd_sc_hdll; cells buf_1, inv_2, mux2i_1, nand2_1.

The cells the run left out of these libraries, each with its measured figure, are on the unmet list of `reports/tt_025C_1v80.md` (section "Unmet list").
