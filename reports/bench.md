# Kipin benchmark: ngspice processes, model loading and simulation

Made by `python -m kipin.bench --run --jobs 2 --out /tmp/bench_scratch/run_out` at commit 41e356b9d82e (with uncommitted changes in kipin/ or config/).

Sample: the main job, run by this benchmark as `KIPIN_BUILD=/work/main/build/bench/sample KIPIN_CACHE=/work/main/build/bench/sample/cache KIPIN_JOBS=2 python -m kipin run` in a fresh build and cache folder (no cached run reused), 2 ngspice processes at once.

| figure | value |
|---|---|
| ngspice processes started | 38 (0 exited non-zero) |
| ngspice CPU time (user + sys), total | 653.0 s |
| model-load CPU (processes x median load cost, per group) | 228.1 s (35%) |
| simulation CPU (total - model load) | 424.9 s (65%) |
| sum of the processes' wall times | 655.3 s |
| wall time of the sample (the whole main job) | 366.8 s |
| CPU time of the whole main job (Python, Magic, Netgen, ngspice, make) | 692.3 s |

## Per library and netlist kind

Load cost: CPU time of an ngspice process on a deck holding only the group's .lib and .include lines (template kipin/decks/bench_load.sp), 3 processes one at a time, median. The last column is the same deck with one instance of the cell and its supplies placed, no analysis run.

| library | kind | processes | ngspice CPU | load cost (samples) | model-load CPU | simulation CPU | load + one instance |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | 18 | 389.9 s | 6.64 s (7.11, 4.85, 6.64) | 119.6 s | 270.3 s | 6.03 s |
| sky130_fd_sc_hd | plain | 4 | 30.8 s | 5.18 s (5.18, 5.72, 4.85) | 20.7 s | 10.1 s | 5.82 s |
| sky130_fd_sc_hdll | plain | 16 | 232.3 s | 5.49 s (5.49, 4.56, 6.22) | 87.8 s | 144.5 s | 6.12 s |

Where the load decks' lines came from: sky130_fd_sc_hd extracted: the .lib and .include lines of a cached measurement deck of this group; sky130_fd_sc_hd plain: the .lib and .include lines of a cached measurement deck of this group; sky130_fd_sc_hdll plain: the .lib and .include lines of a cached measurement deck of this group.

CPU and wall times come from os.wait4 (kipin/ngspice.py for the measurement processes, kipin/bench.py for the load decks and the sample run).
