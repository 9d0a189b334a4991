# Samples of Kipin's written Liberty

Made by `python -m kipin.report.readme` from the header comment of each file below (the command writes this file anew): each file is a Liberty fragment, one cell at one corner, that a main job wrote (each under the specification's 50 KB), copied by `make samples`; `make libs` merges such fragments into one library per kit library and corner (kipin.liberty.writer.merge).

- `sky130_fd_sc_hd/tt_025C_1v80/a22oi_1.lib`: sky130_fd_sc_hd a22oi_1 at tt_025C_1v80, measured on the extracted netlist; written by `python -m kipin run` at commit cd1860391561.
- `sky130_fd_sc_hd/tt_025C_1v80/buf_1.lib`: sky130_fd_sc_hd buf_1 at tt_025C_1v80, measured on the extracted netlist; written by `python -m kipin run` at commit cd1860391561.
- `sky130_fd_sc_hd/tt_025C_1v80/inv_2.lib`: sky130_fd_sc_hd inv_2 at tt_025C_1v80, measured on the extracted netlist; written by `python -m kipin run` at commit cd1860391561.
- `sky130_fd_sc_hd/tt_025C_1v80/nand2_1.lib`: sky130_fd_sc_hd nand2_1 at tt_025C_1v80, measured on the extracted netlist; written by `python -m kipin run` at commit cd1860391561.
- `sky130_fd_sc_hdll/tt_025C_1v80/buf_1.lib`: sky130_fd_sc_hdll buf_1 at tt_025C_1v80, measured on the plain netlist; written by `python -m kipin run` at commit cd1860391561.
- `sky130_fd_sc_hdll/tt_025C_1v80/inv_2.lib`: sky130_fd_sc_hdll inv_2 at tt_025C_1v80, measured on the plain netlist; written by `python -m kipin run` at commit cd1860391561.
- `sky130_fd_sc_hdll/tt_025C_1v80/nand2_1.lib`: sky130_fd_sc_hdll nand2_1 at tt_025C_1v80, measured on the plain netlist; written by `python -m kipin run` at commit cd1860391561.

The cells the run left out of the written libraries, each with its measured figure, are on the unmet list of `reports/tt_025C_1v80.md` (section "Unmet list").
