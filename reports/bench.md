# Kipin benchmark: ngspice processes, model loading and simulation

Made by `python -m kipin.bench --run --jobs 2 --out reports` at commit 1d323ebf3692.

Sample: the main job, run by this benchmark as `KIPIN_BUILD=build/bench/sample KIPIN_CACHE=build/bench/sample/cache KIPIN_JOBS=2 python -m kipin run` in a fresh build and cache folder (no cached run reused), 2 ngspice processes at once.

| figure | value |
|---|---|
| ngspice processes started | 68 (0 exited non-zero) |
| ngspice CPU time (user + sys), total | 178.0 s |
| model-load CPU (processes x median load cost, per group) | 19.6 s (11.0%; target at most 5%) |
| simulation CPU (total - model load) | 158.4 s (89.0%) |
| sum of the processes' wall times | 186.1 s |
| wall time of the sample (the whole main job), 2 ngspice runs at once on 2 cores | 355.5 s |
| of it, from the start to the end of the last characterisation ngspice process | 138.3 s |
| CPU time of the whole main job (Python, Magic, Netgen, ngspice, make) | 530.1 s |

## Per library and netlist kind

Load cost: CPU time of an ngspice process on a deck holding only what the group's measurement decks load (the model library section's .param and .include lines and the netlist's .include) (template kipin/decks/bench_load.sp), 3 processes one at a time, median. The last column is the same deck with one instance of the cell and its supplies placed, no analysis run.

| library | kind | processes | ngspice CPU | load cost (samples) | model-load CPU | simulation CPU | load + one instance |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | 31 | 101.5 s | 0.22 s (0.24, 0.21, 0.22) | 6.7 s | 94.7 s | 0.40 s |
| sky130_fd_sc_hd | plain | 4 | 11.5 s | 0.34 s (0.46, 0.34, 0.31) | 1.3 s | 10.2 s | 0.38 s |
| sky130_fd_sc_hdll | plain | 33 | 65.0 s | 0.35 s (0.36, 0.35, 0.34) | 11.5 s | 53.5 s | 0.39 s |

## Per cell

ngspice processes and their CPU time (user + sys) per cell, and the time-step halvings its figures needed to converge (section 5.5; every figure of the cell's results, pin capacitance and timing): the most, and how many figures needed each count.

| library | kind | corner | cell | processes | ngspice CPU | halvings, most | figures by halvings |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | tt_025C_1v80 | buf_1 | 8 | 17.0 s | 2 | 1: 313, 2: 23 |
| sky130_fd_sc_hd | extracted | tt_025C_1v80 | inv_2 | 7 | 13.1 s | 2 | 1: 330, 2: 6 |
| sky130_fd_sc_hd | extracted | tt_025C_1v80 | inv_8 | 8 | 44.3 s | 3 | 1: 334, 2: 1, 3: 1 |
| sky130_fd_sc_hd | extracted | tt_025C_1v80 | nand2_1 | 8 | 27.0 s | 2 | 1: 712, 2: 16 |
| sky130_fd_sc_hd | plain | tt_025C_1v80 | buf_1 | 1 | 1.6 s | 1 | 1: 28 |
| sky130_fd_sc_hd | plain | tt_025C_1v80 | inv_2 | 1 | 1.7 s | 1 | 1: 28 |
| sky130_fd_sc_hd | plain | tt_025C_1v80 | inv_8 | 1 | 4.1 s | 1 | 1: 28 |
| sky130_fd_sc_hd | plain | tt_025C_1v80 | nand2_1 | 1 | 4.1 s | 1 | 1: 112 |
| sky130_fd_sc_hdll | plain | tt_025C_1v80 | buf_1 | 9 | 18.1 s | 3 | 1: 294, 2: 34, 3: 8 |
| sky130_fd_sc_hdll | plain | tt_025C_1v80 | inv_2 | 8 | 9.9 s | 3 | 1: 331, 2: 3, 3: 2 |
| sky130_fd_sc_hdll | plain | tt_025C_1v80 | inv_8 | 7 | 8.8 s | 2 | 1: 335, 2: 1 |
| sky130_fd_sc_hdll | plain | tt_025C_1v80 | nand2_1 | 9 | 28.2 s | 3 | 1: 695, 2: 28, 3: 5 |

Where the load decks' lines came from: sky130_fd_sc_hd extracted: the model and netlist lines of a cached measurement deck of this group; sky130_fd_sc_hd plain: the model and netlist lines of a cached measurement deck of this group; sky130_fd_sc_hdll plain: the model and netlist lines of a cached measurement deck of this group.

CPU and wall times come from os.wait4 (kipin/ngspice.py for the measurement processes, kipin/bench.py for the load decks and the sample run).
