# Kipin

Kipin measures the input-pin capacitance (and the timing it rests on) of SkyWater sky130 standard
cells with ngspice, and writes Liberty that OpenSTA and Yosys read. Every number in the written
libraries comes from Kipin's own ngspice runs on the kit's netlists (`$PDK_ROOT`).
The specification is `../shared/spec/specification.md`; its limits are in
`../shared/spec/limits.toml`, and `config/limits.toml` holds the ones Kipin uses (a test compares the two).

## The two commands

On a fresh machine of this project's kind (the EDA tools and the kit come with its image;
`PDK_ROOT` must point at the kit):

    make run      # main job: venv, characterise, write and merge the libraries, print where they are
    make test     # the main job, the gate step, every test (pytest), the check of the gate records,
                  # then the unmet list; fails when any of these fails

`make test` runs, in order: the main job (`python -m kipin run`, which writes a fresh `run_id` into
`build/run.json`); the gate step (`make gates`, `python -m kipin.gates.runner`), which runs every
gate of `kipin.gates.record.GATES` once on what the main job wrote, each with the module named in
`config/gates.toml`, each writing its record `build/gates/<gate>.json`; the tests, which read those
records and plant misses in copies of the build's results and libraries; the check (`make check`,
`python -m kipin.gates.check`), one line per gate with the state of its record; and the unmet list,
printed in any case. A gate record names the code commit that ran the gate and the `run_id` and
commit of the run record it judged. Its state is `ok` (of the current run, passing), `failing`,
`missing` (the gate has not run, crashed, or has no module yet), `stale` (it judged another run,
or there is no run record) or `garbled` (unreadable). The check fails unless every record is `ok`;
the unmet list has a row for each record that is not.

`.ci/run` checks that ngspice, sta, yosys, magic and netgen are on PATH, makes a fresh venv and
calls `make test`. Python packages (requirements.txt) come from PyPI; nothing else is installed.

## What it does now

- Cells (config/cells.txt): `inv_8` and the support cells `inv_2`, `buf_1`, `nand2_1`, in
  sky130_fd_sc_hdll and sky130_fd_sc_hd. Corner (config/corners.txt): `tt_025C_1v80`.
- Netlist kinds (the specification, section 2.4): hd plain (the kit's SPICE netlist), hd extracted
  (Magic re-extraction from the kit's layout with parasitic capacitance, Netgen LVS against the
  kit's netlist), hdll plain (the kit's CDL turned into ngspice subcircuit calls; nfets narrower
  than the continuous model's bins use the kit's special device). The hd library is written from
  the extracted kind, the hdll library from the plain kind.
- Pin capacitance (section 5): ideal ramps on each input in every state the function string
  allows, output loaded by the fixed load; charge integrated with SciPy between the header's slew
  thresholds, C = Q/dV; total and static (output held) parts, Miller = total - static, each figure
  repeated with the time step halved until it changes by less than 0.5 %.
- Nominal and range (section 5.3), one rule for every pin, by the pin's edge: rising pins at
  0.04 ns, falling pins at 0.01 ns (config/kipin.toml [pincap] gives the measured reason).
- NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) for every cell, 7 slews by
  11 loads.
- Liberty: one fragment per cell and corner (`build/liberty/fragments/`), merged by `make libs`
  into `build/liberty/<library>__<corner>.lib`, header taken from the kit's shipped header of the
  same library (units, thresholds, derate, nominal and operating conditions, voltage map).
  The written libraries of the last recorded run are in `samples/`.
- Gates, each run once on the build by the gate step of `make test` and failing it when missed
  or when its record is missing, stale or garbled: shipped tables (7.1, on the results of every
  library and netlist kind), independent AC runs (7.2), direct transistor runs (7.3), whole timed
  paths (7.4), NLDM tables (7.5: in `record.GATES`, its module `kipin.gates.nldm` is not in the code
  yet, so its record is missing and stands on the unmet list), OpenSTA and Yosys acceptance (8.1,
  8.2, on every written library), planted faults F1, F2, F4-F7 (10); and Netgen LVS of the
  extracted netlists (in the main job).
- A listed cell whose model misses 7.3 is left out of the written library by the main job and
  stands on the unmet list with its measured error (support cells are never left out: a miss of
  theirs fails the gate). Now: `inv_8` is left out of both libraries.
- The unmet list (`make unmet`, printed by `make test`) names what the specification asks for that
  is not built or not met, with reasons and measured errors, and every gate record that is missing,
  stale, failing or garbled.
- Report: `python -m kipin report --out reports` writes `reports/<corner>.md` and error
  histograms; `python -m kipin.bench --run --jobs 2 --out reports` the benchmark.

## Measured, and what stands in the way

The figures of the last recorded run are in `reports/tt_025C_1v80.md` (each names the command
and commit that made it). In short, from that report:

| gate | figure (tt_025C_1v80) | limit |
|---|---|---|
| 7.1 shipped tables | median \|error\| of pin capacitance: hd plain 20.2 %, hd extracted 8.0 %, hdll plain 14.0 % | 25 % plain, 10 % extracted |
| 7.2 independent AC run | 84 items within bound; worst 74.5 % of its bound (hd extracted nand2_1 A, B=0, rise, static) | 5 % or 0.05 fF |
| 7.3 direct transistor runs | 256 points, none past its bound; switching states worst +3.99 % (hdll nand2_1 A x8, max); held states worst +9.70 % (hdll nand2_1 A x8, min) against the wider bound | 5 % or 2 ps; held states twice that |
| 7.4 whole timed paths | worst -6.5 % (hdll, path inv_2 > nand2_1 > buf_1 > nand2_1 > inv_2) | 10 % |
| 8.1, 8.2 OpenSTA, Yosys | both libraries read with no message and mapped | no warning or error |
| 10 planted faults | F1, F2, F4, F5, F6, F7 caught on their own arcs; F3 needs two corners | each caught |
| LVS (2.4) | inv_8, inv_2, buf_1, nand2_1 match uniquely | a mismatch fails |

Benchmark (`reports/bench.md`, `taskset -c 6,7 python -m kipin.bench --run --jobs 2 --out reports`
at commit 1d323eb, fresh build and cache, 2 cores): 68 ngspice processes, 178 s of ngspice CPU
(0.28 of the 625 s at commit c254268) of which 11 % model loading (target at most 5 %: each process
loads the model section's files for about 0.2-0.35 s), 356 s wall time for the main job with 2
ngspice runs at once (0.76 of the 465 s at c254268), of which 138 s up to the end of the last
characterisation run and the rest mostly the 7.3 gate's run. Each cell's NLDM runs are one deck per
load group, each slew converging on its own; the per-cell lines of the report give processes, CPU
and halvings.

Commands: `python -m kipin run`, then `python -m kipin.gates.runner` (each gate of
`config/gates.toml` in turn: shipped, ac, direct, paths_gate, nldm, tools, faults; one alone with
`--gate <record name>`, or `python -m kipin.gates.<module>`), then `python -m kipin.gates.check`;
the commit of each figure is in the report's gate table.

Two findings shape the written libraries:

- `inv_8`'s input is not one capacitance for OpenSTA within 5 %. The main job's 7.3 run leaves it
  out with its worst point: hd -15.0 % (2.99 of the limit), hdll -8.9 % (1.77), both at 8 copies,
  rising pin, min analysis (`python -m kipin run`, recorded in `build/run.json` and on the unmet
  list). The nominal of section 5.3 is one value per edge for every copy count; an earlier
  analysis of which capacitance matches the driver's delay at each copy count was not kept (neither
  its script nor the run it read), so no figure of it is given here. `inv_8` stands on the unmet
  list until a receiver model (or another fix) passes 7.3.
- In a held state with a floating node between series transistors (`nand2_1` A with B=0; `nor2_1`
  B with A=1 behaved the same in a trial run), the charge the driver sees before the 50 % delay
  threshold differs from the charge in the 20-80 % window of section 5.1 (1.25 fF against
  1.61 fF on a falling pin, hdll, from Kipin's own cached waveforms of that pin at commit e4dc7f4). Those points are judged at the specification's wider bound (twice
  the bound, section 7 preamble) with that measured reason; the waiver stands on the unmet list.

## Layout

One folder per stage, data flowing one way:
`kipin/netlists` (kit netlists, CDL conversion, Magic extraction and LVS) -> `kipin/states.py`
(states from the function string) -> `kipin/decks/*.sp` (deck templates) -> `kipin/ngspice.py`
(batch runs, cache keyed by the deck text) -> `kipin/rawfile.py` (binary raw reader) ->
`kipin/measure.py`, `kipin/characterise.py` (measurement and fitting) -> `kipin/liberty`
(writer, merge) -> `kipin/gates` (OpenSTA, Yosys, reference decks; `record.py` the records,
`runner.py` the gate step, `check.py` the check) -> `kipin/report.py`, `kipin/unmet.py`.

Environment: `KIPIN_BUILD` (build folder, default `build/`), `KIPIN_CACHE` (ngspice cache),
`KIPIN_JOBS` (parallel ngspice runs, default the cores this process may use), `KIPIN_SPEC`
(the specification folder, default `../shared/spec`).
