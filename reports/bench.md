# Kipin benchmark: ngspice processes, model loading and simulation

Made by `python -m kipin.bench --run --jobs 2 --out reports` at commit c25426825a7f.

Sample: the main job, run by this benchmark as `KIPIN_BUILD=build/bench/sample KIPIN_CACHE=build/bench/sample/cache KIPIN_JOBS=2 python -m kipin run` in a fresh build and cache folder (no cached run reused), 2 ngspice processes at once.

| figure | value |
|---|---|
| ngspice processes started | 37 (0 exited non-zero) |
| ngspice CPU time (user + sys), total | 625.3 s |
| model-load CPU (processes x median load cost, per group) | 232.9 s (37%) |
| simulation CPU (total - model load) | 392.4 s (63%) |
| sum of the processes' wall times | 631.8 s |
| wall time of the sample (the whole main job) | 465.1 s |
| CPU time of the whole main job (Python, Magic, Netgen, ngspice, make) | 834.6 s |

## Per library and netlist kind

Load cost: CPU time of an ngspice process on a deck holding only the group's .lib and .include lines (template kipin/decks/bench_load.sp), 3 processes one at a time, median. The last column is the same deck with one instance of the cell and its supplies placed, no analysis run.

| library | kind | processes | ngspice CPU | load cost (samples) | model-load CPU | simulation CPU | load + one instance |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | 17 | 344.8 s | 6.01 s (5.64, 6.01, 8.80) | 102.2 s | 242.6 s | 6.36 s |
| sky130_fd_sc_hd | plain | 4 | 25.7 s | 6.45 s (6.45, 8.81, 6.39) | 25.8 s | -0.1 s | 7.53 s |
| sky130_fd_sc_hdll | plain | 16 | 254.9 s | 6.56 s (6.56, 5.82, 8.62) | 105.0 s | 149.9 s | 6.59 s |

Where the load decks' lines came from: sky130_fd_sc_hd extracted: the .lib and .include lines of a cached measurement deck of this group; sky130_fd_sc_hd plain: the .lib and .include lines of a cached measurement deck of this group; sky130_fd_sc_hdll plain: the .lib and .include lines of a cached measurement deck of this group.

CPU and wall times come from os.wait4 (kipin/ngspice.py for the measurement processes, kipin/bench.py for the load decks and the sample run).
