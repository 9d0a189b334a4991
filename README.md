# Kipin

Kipin measures the input-pin capacitance (and the timing it rests on) of SkyWater sky130 standard
cells with ngspice, and writes Liberty that OpenSTA and Yosys read. Every number in the written
libraries comes from Kipin's own ngspice runs on the kit's netlists (`$PDK_ROOT`).
The specification is `../shared/spec/specification.md`; its limits are in
`../shared/spec/limits.toml`, and `config/limits.toml` holds the ones Kipin uses (a test compares the two).

This README states what the code does and which command shows it. Its measured figures are not typed
here: the block under "Measured" is made by `python -m kipin.report.readme` from the committed report
(`reports/<corner>.md`, which names the command, commit and run record it was made from), and
`tests/test_readme_figures.py` fails when the README or `samples/README.md` differ from what the
committed report and sample fragments give.

## The two commands

On a fresh machine of this project's kind (the EDA tools and the kit come with its image;
`PDK_ROOT` must point at the kit):

    make run      # main job: venv, characterise, write and merge the libraries, print where they are
    make test     # the main job, the gate step, every test (pytest), the check of the gate records,
                  # the report of this build, then the unmet list, on CI's fixed sample of points;
                  # fails when any of these fails

`make test` runs, in order, each step whatever the steps before it gave: the main job
(`python -m kipin run`, which writes a fresh `run_id` into `build/run.json`); the gate step
(`python -m kipin.gates.runner`), which runs every gate of `kipin.gates.record.GATES` once on what the
main job wrote, each with the module named in `config/gates.toml`, each writing its record
`build/gates/<gate>.json`; the tests, which read those records and plant misses in copies of the
build's results and libraries; the check (`python -m kipin.gates.check`), one line per gate with the
state of its record; 7.1's medians on kit cells outside the cell list (`python -m
kipin.gates.shipped_unseen`, a figure given, not judged); the report of this build (`python -m kipin
report --require-all --out build/report`, never `reports/`), which fails on a garbled results file
or a missing input; and the unmet list (`python -m kipin unmet`), which fails itself where the run
record is missing, where the record of the last run of every point is garbled, or where the sample
file the run record names changed since the run or holds a table no step reads. A gate
record names the code commit that ran the gate and the `run_id` and commit of the run record it
judged. Its state is `ok` (of the current run, passing), `failing`, `missing` (the gate has not run,
crashed, or has no module yet), `stale` (it judged another run, or there is no run record) or
`garbled` (unreadable, or a pass with nothing judged). The check fails unless every record is `ok`;
the unmet list has a row for each record that is not, and one for each check a record names as not
run, with its reason.

`make test` runs on the fixed sample of `config/ci_sample.toml` (`KIPIN_SAMPLE`, `kipin/sample.py`):
7.3, in the gate step and in the main job's leave-out step, runs at the copy counts and driver slews
that file names in `[direct]` instead of every copy count of `limits.toml [driver]` at every driver
slew; everything else runs every point. The run record and every gate record name the sample they
ran under, and a gate record of another sample than the run's is stale.

The unmet list of a run under a sample names what the sample leaves out, one row per step that reads
each table of the sample file the run record names (`kipin.sample.left_out`, from the file and
`limits.toml [driver]`: for `config/ci_sample.toml`, copy counts 2 to 7 at every driver slew and the
driver slew 0.2 ns at every copy count, 20 of the 24 (copy count, slew) pairs, in gate 7.3, in the main
job's leave-out step and in the faults gate). Each row gives the last run of every point as
`reports/full_run.json` records it (command, commit, date, run, result) and whether that run is of this
run's code (`git diff` outside `reports/`, `samples/` and `README.md`) and left out the same cells, or
says plainly that no run of every point is recorded. A sample file with a table that no step reads is
refused, so a different sample file gives its own rows.

`make gates-full` runs the main job and every gate on every point (no sample), 7.1 on kit cells
outside the cell list and the check, each whatever the steps before it gave, then writes
`reports/full_run.json` (`python -m kipin.full_run`: the command, commit, date, each step's exit status,
each gate record's state and the result, pass only when every step and gate passed; it refuses a run
under a sample) and prints the unmet list. The record is meant to be committed. No run of every point
is recorded in this repository (there is no `reports/full_run.json`): the committed report and the
figures below are of CI's sample, and the unmet list says that no run of every point exists for the
libraries a run writes.

`.ci/run` checks that ngspice, sta, yosys, magic and netgen are on PATH, makes a fresh venv
(requirements.txt, from PyPI; nothing else is installed) and calls `make test`.

## What it does now

- Cells (`config/cells.txt`): the listed cells `inv_8`, `mux2i_1`, `a22oi_1`, `xor2_1`, `einvp_1`
  and the support cells `inv_2`, `buf_1`, `nand2_1`, in sky130_fd_sc_hdll and sky130_fd_sc_hd (each
  is in both kits by name: no nearest-cell substitution, the report's section 2.2 says so per cell).
  `dfrtp_1` is not built yet. Corner (`config/corners.txt`): `tt_025C_1v80`.
- Netlist kinds (the specification, section 2.4): hd plain (the kit's SPICE netlist), hd extracted
  (Magic re-extraction from the kit's layout with parasitic capacitance, Netgen LVS against the
  kit's netlist), hdll plain (the kit's CDL turned into ngspice subcircuit calls). The hd library is
  written from the extracted kind, the hdll library from the plain kind.
- Pin capacitance (section 5): ideal ramps on each input in every state the function string allows,
  output loaded by the fixed load; charge integrated with SciPy between the header's slew
  thresholds, C = Q/dV; total and static (output held) parts, Miller = total - static with its
  measured sign, each figure repeated with the time step halved until it changes by less than the
  specification's convergence limit (section 5.5). The Miller part is computed in one place (`kipin.characterise.pin_record`),
  and `kipin.results` refuses to write or read a record whose Miller part is not total - static, so
  every stage that reads results, and the report that `make test` makes, fails on a sign forced,
  swapped or dropped (`tests/test_miller_sign.py`).
- Pin capacitance is measured at the slews of `config/kipin.toml [pincap] slews_ns`, each record
  with the 5.1 figure and the delay-effective figure (Q/dV from the edge's first slew threshold to
  its delay threshold).
- Nominal and range (section 5.3), one rule for every pin, by the pin's edge (`config/kipin.toml
  [pincap]`): nominal = the 5.1 figure at a reference slew, mean over switching states; range = the
  least and greatest delay-effective figure over every state at the range slews, taking in the
  nominal. `python -m kipin.gates.rule_choice` chooses it on 7.3's circuits driven at the slews of
  `[rule_choice]` (none of them a slew 7.3 judges at), in ngspice alone: each candidate is scored on
  every pin edge by its nominal and by each range end either way (the min end against the fastest
  state at each copy count, edge and slew, the max end against the slowest), and ranked by the pin
  edges it misses over every cell of the cell list alike, then its worst and its mean score.
  `reports/rule_choice.md` names the points, the candidates, the choice and the commit; the module's
  docstring says what was read before its ranking was set (the shipped-table medians of 7.1 had been
  read before earlier rankings and before this one: the 7.1 figure is not independent of the grid
  and reference slews it stands on; see "7.1 on cells no rule choice read" in the report).
- States (section 5.2, `kipin/states.py`): every assignment of the other inputs, switching where the
  pin's edge changes an output's value. A three-state output (`einvp_1` Z) has the values 0, 1 and Z:
  driven <-> disabled is a switch; the definitions are in `kipin/report/three_state.md`, which the
  report includes.
- NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) on the grids of
  `config/kipin.toml [nldm]` and `[nldm.compact]`; arcs from the function string, one per switching
  state with its own `when` and timing_sense where a pin has several; `einvp_1` three_state_enable and
  three_state_disable arcs.
- `max_capacitance` of each output pin is the greatest load at which every load-indexed transition
  table of the pin, at every input slew up to the library's transition limit, stays at or below the
  written header's `default_max_transition`, read linearly between the table's loads
  (`kipin/liberty/maxcap.py`); where no table reaches the limit, the greatest table load; where the
  least load already exceeds it, a failed figure (the cell is left out). `tests/test_max_capacitance.py`
  checks each written library against its own tables.
- Liberty: one fragment per cell and corner (`build/liberty/fragments/`), merged by `make libs` into
  `build/liberty/<library>__<corner>.lib`, header taken from the kit's shipped header of the same
  library. Every file Kipin writes (libraries, fragments, records, results, report) gets the mode the
  user's umask gives a new file (`kipin/outfile.py`; `tests/test_written_modes.py`).
- Models: every deck loads only its corner's process section of the kit's `combined/sky130.lib.spice`.
- Gates, each run once on the build by the gate step of `make test` and failing it when missed or
  when its record is missing, stale or garbled; a check that judged nothing never passes:
  - 7.1 shipped tables, on the results of every library and netlist kind of the cell list: its limits
    (25 % plain, 10 % extracted) are judged on the cell list alone, the cells the rule of 5.3 was
    chosen on. `python -m kipin.gates.shipped_unseen` gives the same medians, given and not judged, on
    kit cells outside the cell list that the rule choice does not read (`config/cells_unseen.txt`), in
    two groups with what was read of them: `read_before_rule`, the four cells nor2_1, a21oi_1, o21ai_1,
    nand3_1 of shared case c-71-other-cells, whose 7.1 figure was read at 9a114b2 before the rule was
    chosen again (7ca30eb, 467ea18); `first_read_after_rule`, the eight cells nor3_1, and2_1, a21o_1,
    xnor2_1, nand2b_1, o22ai_1, a31oi_1, inv_4 of shared case c-71-eight-more, named in no Kipin file
    before and first read at 773dc14, after the present rule was set; and over both groups with the
    cell list. The measured block below gives each group's medians (its line "7.1 on kit cells outside
    the cell list", from the committed report): on the eight, the hd plain median is past 25 %, and so
    is the one over all 24 cells. So the 25 % of section 7.1 holds on the cell list, not on kit cells
    that the rule was not chosen on. A median past its limit there stands on the unmet
    list with its figure; gate 7.1 does not fail on it;
  - 7.2 independent AC runs (`kipin/gates/ac.py`): every pin, state and edge of every library and
    netlist kind, against Kipin's quasi-static figures (the 20 ns ramp of section 7.2), which are not
    the written entries;
  - 7.3 direct transistor runs: the driver `inv_2` at the specification's driver slews, loaded by 1
    to 8 copies of each pin in each state. (a) the nominal rise and fall capacitances alone (ranges
    removed) at every point whose loaded pins switch their output, either way; (b) min analysis
    against the least and max analysis against the greatest ngspice delay over the pin's states, at
    every copy count, input edge and driver slew, each either way; the record and the report also
    give each range end against the least (greatest) delay-effective capacitance per copy, not judged
    (section 7.3 (b): "the report also gives"); (c) the delay-effective capacitance of every point
    and, per class (a pin edge's nominal, each end of its range), the best single value: a class
    whose best value misses the bound is a format limit, its points judged at twice the bound and
    listed as waivers on the unmet list. Each written `capacitance` must be the mean of the two
    nominals; OpenSTA with `capacitance` alone is measured and not judged (unmet list);
  - 7.4 whole timed paths (`kipin/gates/paths_gate.py`): each path of `config/kipin.toml
    [[direct.paths]]` at every fanout of `[direct] path_fanouts` (each net between stages loads that
    many copies of the next pin) and input slew of `path_slews_ns`; the nominal, min and max analysis
    each within 10 % of ngspice either way. Each listed cell has rows of its own, among support cells
    only (a row of two listed cells is refused), so that a listed cell left out leaves only its own
    rows untimed. A min (max) figure earlier (later) past 10 % is judged at twice the limit, and
    listed as a waiver with its figure, only where its class (the row's points in that library and
    analysis) is a measured limit of the format: OpenSTA on the room library, the written library
    with every range of the paths' pins moved to the ends that still bound every state by 7.3 (b)
    (the greatest range min and least range max that gate 7.3 measures per pin edge in ngspice,
    never past the nominal; `kipin/gates/paths_room.py`), still misses 10 % on the same side at some
    point of the class. Where the room library meets 10 %, or gate 7.3's room of this run is missing,
    the points are judged at 10 %. `tests/test_paths_case_c74.py` runs the one-path subset of the
    shared case c-74-min-early on the library written at 9a114b2 (it fails there: the room library
    meets 10 %), checks Kipin's ngspice and OpenSTA figures against the case's independent ones, and
    fails a copy of the build's library whose range ends are moved out by 10 %;
  - 7.5 NLDM tables at points off their grid in both axes and in the last interval, with the gate's
    own decks;
  - 8.1 and 8.2 OpenSTA and Yosys acceptance on every written library; the structural design of the
    listed cells (`kipin/gates/designs/kipin_listed.v`) is timed through the listed cells the library
    holds, and reads "not run", with its reason, where the library holds none of them
    (`tests/test_tools_not_run.py` runs the shared case c-81-listed-nothing);
  - 10 planted faults (`tests/faults/`): each a patch applied to a copy of the repository, whose main
    job (`python -m kipin run`, its leave-out step included, at the caller's sample) and gate then run
    in the copy; a fault is caught only where it alone moves a judged value on its own arc past the
    tolerance (`tests/faults/README.md`). The arcs of F1, F5, F7 and F8 are picked by rules on the
    main build; F1 is judged on every written pin edge with a state (switching or held) whose Miller
    part exceeds 5 % of its total at the reference or range slews, and caught where one is. A fault
    of the specification's list that is not run (its rule finds no written arc with the fault's
    property, or none of its arcs is one its gate runs on) is not caught: it fails the gate and
    stands on the unmet list with its reason. Two are not counted in the gate's verdict and stand on
    the unmet list only, each with its figure: a fault whose rule picked its arcs that ran on every
    one of them and whose patch moved no judged value of them past the tolerance (no arc where its
    property holds in the gate's own terms: for F1, no written pin whose Miller part exceeds the
    bound), and Kipin's own fault F6T whose cell the main job left out. F3 needs two corners.
  The 7.2, 7.3, 7.4 and 7.5 references read the kit's hdll CDL with the gates' own reader
  (`kipin/gates/refnet.py`), never Kipin's CDL conversion.
- A listed cell whose model misses 7.3 or 7.2, or whose rows of 7.4 miss (run on the paths through
  the listed cells still written, the format limit measured on the room of 7.3's leave-out run), is
  left out of the written library by the main job (`kipin/run.py`) and stands on the unmet list with
  its measured error; each 7.3 row names the driver's input edge and the loaded pin's own edge, each
  7.4 row its path, input edge and analysis. Support cells are never left out: a miss of
  theirs fails the gate. A timed path, a cell of the listed design or a planted fault whose cell is
  left out stands on the unmet list as not timed or not run.
- The unmet list (`make unmet`) names what the specification asks for that is not built or not met,
  with reasons and measured errors, every gate record that is not `ok`, every check not run, every
  format-limit waiver with its figure, each median of 7.1 on kit cells outside the cell list that is
  past its limit (or that the figure is not known for the run), and what the run's sample leaves out
  with the last run of every point (`kipin/unmet.py`).
- Report: `python -m kipin report --out reports` writes `reports/<corner>.md`, error histograms and
  the 7.3 (c) figures; `python -m kipin.report.readme` then makes the README's measured block and
  `samples/README.md` from it and from `samples/` (`make samples` copies a build's Liberty
  fragments there, one cell each, and runs it).

## Measured

<!-- measured: made by `python -m kipin.report.readme` from reports/tt_025C_1v80.md; the command writes it anew -->
From `reports/tt_025C_1v80.md`:

Made by `python -m kipin report` at commit eeae6999bde1, from the build folder build/ci.

- Run record build/ci/run.json: command `python -m kipin run`, commit cd1860391561, run 45e7641adb4942d6bbb73134545e8bfb, under the sample config/ci_sample.toml (sha256 56015119fe638707).
- Gate shipped (section 7.1): pass: sky130_fd_sc_hd plain: median |error| 24.40% over 48; sky130_fd_sc_hd extracted: median |error| 7.54% over 48; sky130_fd_sc_hdll plain: median |error| 18.32% over 48.
- Gate ac (section 7.2): pass: 328 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it).
- Gate direct (section 7.3): pass: sky130_fd_sc_hd: worst -4.567 ps (-4.99%) at sky130_fd_sc_hd a22oi_1/A1 x8 slew 0.02 ns input fall nominal (state A2=1,B1=0,B2=0), 1.00 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance (given, not judged) +8.07% at sky130_fd_sc_hd buf_1/A rise_capacitance_range min; sky130_fd_sc_hdll: worst -3.639 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance (given, not judged) +11.49% at sky130_fd_sc_hdll nand2_1/A fall_capacitance_range min; 352 points judged, 48 range ends given, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst +9.00% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input rise capacitance (state -), 1.80 of the bound.
- Gate paths (section 7.4): pass: sky130_fd_sc_hd nominal: worst -7.72% at sky130_fd_sc_hd path support/f3/0.02ns input fall nominal (0.77 of the limit); sky130_fd_sc_hd min: worst -9.65% at sky130_fd_sc_hd path a22oi_q/f1/0.08ns input fall min (0.97 of the limit); sky130_fd_sc_hd max: worst -7.09% at sky130_fd_sc_hd path support/f3/0.02ns input fall max (0.71 of the limit); sky130_fd_sc_hdll nominal: worst -7.94% at sky130_fd_sc_hdll path support/f3/0.02ns input fall nominal (0.79 of the limit); sky130_fd_sc_hdll min: worst -9.57% at sky130_fd_sc_hdll path support/f3/0.6ns input rise min (0.96 of the limit); sky130_fd_sc_hdll max: worst -7.37% at sky130_fd_sc_hdll path support/f3/0.02ns input fall max (0.74 of the limit); format limit sky130_fd_sc_hd path a22oi_q min analysis: room library worst -14.05% over 12 points: a measured format limit, judged at the wider bound; format limit sky130_fd_sc_hd path a22oi_q2 min analysis: room library worst -14.22% over 12 points: a measured format limit, judged at the wider bound; 15 format-limit waivers (listed on the unmet list); 144 compared, 0 failures.
- Gate nldm (section 7.5): pass: sky130_fd_sc_hd combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.050 ps, ngspice 140.518 ps, -1.04%, 0.21 of the limit (64 points); sky130_fd_sc_hd combinational cell_fall: worst a22oi_1 B1->Y (state A1=0,A2=1,B2=1) input rise at 0.424264 ns, 0.0136748 pF: OpenSTA 221.310 ps, ngspice 230.299 ps, -3.90%, 0.78 of the limit (64 points); sky130_fd_sc_hd combinational rise_transition: worst a22oi_1 B1->Y (state A1=0,A2=0,B2=1) input fall at 0.424264 ns, 0.0136748 pF: OpenSTA 288.294 ps, ngspice 280.259 ps, +2.87%, 0.57 of the limit (64 points); sky130_fd_sc_hd combinational fall_transition: worst a22oi_1 B1->Y (state A1=0,A2=0,B2=1) input rise at 1.22474 ns, 0.0979796 pF: OpenSTA 837.412 ps, ngspice 815.478 ps, +2.69%, 0.54 of the limit (64 points); sky130_fd_sc_hdll combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.744 ps, -1.02%, 0.20 of the limit (16 points); sky130_fd_sc_hdll combinational cell_fall: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.053 ps, -3.71%, 0.43 of the limit (16 points); sky130_fd_sc_hdll combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 165.436 ps, ngspice 163.899 ps, +0.94%, 0.19 of the limit (16 points); sky130_fd_sc_hdll combinational fall_transition: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.24 pF: OpenSTA 811.907 ps, ngspice 797.448 ps, +1.81%, 0.36 of the limit (16 points); 80 tables, 320 figures compared, 0 failures.
- Gate tools (section 8.1, 8.2): pass: opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; opensta-listed NOT RUN sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib.
- Gate faults (section 10): pass: 7 of 9 faults with a patch caught; F1: not caught: no arc with the fault's property, measured by running its patch: on every arc it was run on, the fault alone moves no judged value past the tolerance (greatest 0.98 of it, sky130_fd_sc_hd inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); none of the 2 arcs judged is caught: sky130_fd_sc_hd inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.98 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); the rest is the clean point's own error; sky130_fd_sc_hdll inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.64 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0323918 state -); the rest is the clean point's own error; F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=33.6753 state - +83491.5% (16698.31 of the limit; clean -2.7%; the fault alone 16698.86 of the tolerance); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 max slew_ns=0.02 load_pF=0.0385954 state - +76.9% (15.38 of the limit; clean +2.5%; the fault alone 14.88 of the tolerance); F5 (arc by rule driver_rise_fall, figure 56.71): sky130_fd_sc_hd inv_2/A input rise fall x1 max slew_ns=0.6 load_pF=0.00386438 state - +282.4% (56.48 of the limit; clean -0.3%; the fault alone 56.54 of the tolerance); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 min slew_ns=0.6 load_pF=0.004192 state - +159.6% (31.92 of the limit; clean -0.7%; the fault alone 32.06 of the tolerance); F7 (arc by rule range_min_for_max, figure 5.592): sky130_fd_sc_hd a22oi_1/B2 input fall rise x8 max slew_ns=0.02 load_pF=0.0117217 state A1=0,A2=0,B1=1 -26.2% (5.25 of the limit; clean +2.4%; the fault alone 5.73 of the tolerance); F8 (arc by rule pin_rise_fall, figure 2.534): sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 state - +15.5% (3.10 of the limit; clean +2.5%; the fault alone 2.60 of the tolerance); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 state - +101.9% (20.38 of the limit; clean +0.9%; the fault alone 20.19 of the tolerance); F6T: not caught: not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +9.5 ps (+15.3%), 3.06 of the limit; 527 s in all.
- 7.1 on kit cells outside the cell list (`python -m kipin.gates.shipped_unseen`, given, not judged: gate 7.1 judges the cell list alone), made at commit cd18603 on the cell list's results of run 45e7641adb4942d6bbb73134545e8bfb: Group read_before_rule (nor2_1, a21oi_1, o21ai_1, nand3_1): sky130_fd_sc_hd plain 24.94 % over 33; sky130_fd_sc_hd extracted 7.87 % over 33; sky130_fd_sc_hdll plain 19.17 % over 33. Group first_read_after_rule (nor3_1, and2_1, a21o_1, xnor2_1, nand2b_1, o22ai_1, a31oi_1, inv_4): sky130_fd_sc_hd plain 26.18 % over 63 (PAST 25 %); sky130_fd_sc_hd extracted 8.18 % over 63; sky130_fd_sc_hdll plain 20.16 % over 63. Every group with the cell list's cells: sky130_fd_sc_hd plain 25.02 % over 144 (PAST 25 %); sky130_fd_sc_hd extracted 7.87 % over 144; sky130_fd_sc_hdll plain 19.19 % over 144.
<!-- measured: end -->

Which cells the run left out of the written libraries, each with its figure, and every waiver, are
on the report's unmet list. The figures of the CI sample (`make test`) are not those of every point
(`make gates-full`); the report's run-record line says which it is, and no run of every point is
recorded (no `reports/full_run.json`).

## Layout

One folder per stage, data flowing one way:
`kipin/netlists` (kit netlists, CDL conversion, Magic extraction and LVS) -> `kipin/states.py`
(states from the function string) -> `kipin/decks/*.sp` (deck templates) -> `kipin/ngspice.py`
(batch runs, cache keyed by the deck text) -> `kipin/rawfile.py` (binary raw reader) ->
`kipin/measure.py`, `kipin/copies.py` (decks of a cell's copies, the convergence driver),
`kipin/characterise.py` (pin capacitance, nominal and range), `kipin/timing.py` (arcs and NLDM
tables) -> `kipin/liberty` (writer, merge, max_capacitance) -> `kipin/gates` (OpenSTA, Yosys,
reference decks; `record.py` the records, `runner.py` the gate step, `check.py` the check) ->
`kipin/report/` (read, tables, figures, markdown, the docs' measured figures), `kipin/unmet.py`
(with `kipin/sample.py`, what a sample leaves out, and `kipin/full_run.py`, the record of the last run of
every point).

Environment: `KIPIN_BUILD` (build folder, default `build/`), `KIPIN_CACHE` (ngspice cache),
`KIPIN_JOBS` (parallel ngspice runs, default the cores this process may use), `KIPIN_SPEC`
(the specification folder, default `../shared/spec`).
