# Kipin benchmark: ngspice processes, model loading and simulation

Made by `python -m kipin.bench --run --jobs 2 --out reports` at commit edf5eed639cd.

Sample: the main job, run by this benchmark as `KIPIN_BUILD=build/bench/sample KIPIN_CACHE=build/bench/sample/cache KIPIN_JOBS=2 python -m kipin run` in a fresh build and cache folder (no cached run reused), 2 ngspice processes at once.

| figure | value |
|---|---|
| ngspice processes started | 68 (0 exited non-zero) |
| ngspice CPU time (user + sys), total | 154.0 s |
| model-load CPU (processes x median load cost, per group) | 26.7 s (17.3%; target at most 5%) |
| simulation CPU (total - model load) | 127.3 s (82.7%) |
| sum of the processes' wall times | 163.5 s |
| wall time of the sample (the whole main job), 2 ngspice runs at once on 2 cores | 175.9 s |
| of it, from the start to the end of the last characterisation ngspice process | 116.8 s |
| CPU time of the whole main job (Python, Magic, Netgen, ngspice, make) | 263.4 s |

## Per library and netlist kind

Load cost: CPU time of an ngspice process on a deck holding only what the group's measurement decks load (the model library section's .param and .include lines and the netlist's .include) (template kipin/decks/bench_load.sp), 3 processes one at a time, median. The last column is the same deck with one instance of the cell and its supplies placed, no analysis run.

| library | kind | processes | ngspice CPU | load cost (samples) | model-load CPU | simulation CPU | load + one instance |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | 31 | 85.6 s | 0.41 s (0.25, 0.41, 0.45) | 12.7 s | 72.9 s | 0.43 s |
| sky130_fd_sc_hd | plain | 4 | 7.7 s | 0.49 s (0.48, 0.49, 0.56) | 1.9 s | 5.8 s | 0.45 s |
| sky130_fd_sc_hdll | plain | 33 | 60.7 s | 0.37 s (0.38, 0.37, 0.29) | 12.1 s | 48.6 s | 0.33 s |

## Per cell

ngspice processes and their CPU time (user + sys) per cell, and the time-step halvings its figures needed to converge (section 5.5; every figure of the cell's results, pin capacitance and timing): the most, and how many figures needed each count.

| library | kind | corner | cell | processes | ngspice CPU | halvings, most | figures by halvings |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | tt_025C_1v80 | buf_1 | 8 | 13.6 s | 2 | 1: 313, 2: 23 |
| sky130_fd_sc_hd | extracted | tt_025C_1v80 | inv_2 | 7 | 10.9 s | 2 | 1: 330, 2: 6 |
| sky130_fd_sc_hd | extracted | tt_025C_1v80 | inv_8 | 8 | 37.8 s | 3 | 1: 334, 2: 1, 3: 1 |
| sky130_fd_sc_hd | extracted | tt_025C_1v80 | nand2_1 | 8 | 23.2 s | 2 | 1: 712, 2: 16 |
| sky130_fd_sc_hd | plain | tt_025C_1v80 | buf_1 | 1 | 1.5 s | 1 | 1: 28 |
| sky130_fd_sc_hd | plain | tt_025C_1v80 | inv_2 | 1 | 1.2 s | 1 | 1: 28 |
| sky130_fd_sc_hd | plain | tt_025C_1v80 | inv_8 | 1 | 2.6 s | 1 | 1: 28 |
| sky130_fd_sc_hd | plain | tt_025C_1v80 | nand2_1 | 1 | 2.4 s | 1 | 1: 112 |
| sky130_fd_sc_hdll | plain | tt_025C_1v80 | buf_1 | 9 | 19.1 s | 3 | 1: 294, 2: 34, 3: 8 |
| sky130_fd_sc_hdll | plain | tt_025C_1v80 | inv_2 | 8 | 8.5 s | 3 | 1: 331, 2: 3, 3: 2 |
| sky130_fd_sc_hdll | plain | tt_025C_1v80 | inv_8 | 7 | 8.7 s | 2 | 1: 335, 2: 1 |
| sky130_fd_sc_hdll | plain | tt_025C_1v80 | nand2_1 | 9 | 24.4 s | 3 | 1: 695, 2: 28, 3: 5 |

Where the load decks' lines came from: sky130_fd_sc_hd extracted: the model and netlist lines of a cached measurement deck of this group; sky130_fd_sc_hd plain: the model and netlist lines of a cached measurement deck of this group; sky130_fd_sc_hdll plain: the model and netlist lines of a cached measurement deck of this group.

CPU and wall times come from os.wait4 (kipin/ngspice.py for the measurement processes, kipin/bench.py for the load decks and the sample run).
