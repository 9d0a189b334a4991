# Kipin report: tt_025C_1v80

Made by `python -m kipin report` at commit 0f3a2671b902, from the build folder build. This report runs no simulation and computes no measurement: every figure is read from the files named below; the hdll/hd ratios, the Miller signs' resolution, the means, least and greatest over the states of a kind, the error statistics, the least and greatest delay-effective capacitance of each pin edge of 7.3 and the histograms' binning are its only arithmetic.

## What was read

- Run record build/run.json: command `python -m kipin run`, commit 0f3a2671b902, run 9b9a207d69f8415e83cc39b739297d21.
- Results files: 24 of 24 expected (every library, netlist kind and listed cell) read from build/results/<library>/tt_025C_1v80/<kind>. A results file carries no command or commit of its own: the tables below name the run record's, the last main job recorded in this build folder.
- Gate shipped (section 7.1): pass: sky130_fd_sc_hd plain: median |error| 24.91% over 48; sky130_fd_sc_hd extracted: median |error| 8.00% over 48; sky130_fd_sc_hdll plain: median |error| 19.26% over 48.
- Gate ac (section 7.2): pass: 72 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it).
- Gate direct (section 7.3): pass: sky130_fd_sc_hd: worst -4.095 ps (-4.47%) at sky130_fd_sc_hd nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.89 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance +3.00% at sky130_fd_sc_hd nand2_1/A fall_capacitance_range max; sky130_fd_sc_hdll: worst -3.639 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance -4.04% at sky130_fd_sc_hdll nand2_1/B fall_capacitance_range min; 1152 points and 32 range ends compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst -8.78% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input fall capacitance (state -), 1.76 of the bound.
- Gate paths (section 7.4): pass: sky130_fd_sc_hd nominal: worst -4.66% at sky130_fd_sc_hd path support input rise nominal (+0.47 of the limit, judged either way); sky130_fd_sc_hd min: worst -6.56% at sky130_fd_sc_hd path support input fall min (-0.66 of the limit, judged later); sky130_fd_sc_hd max: worst -4.55% at sky130_fd_sc_hd path support input rise max (+0.46 of the limit, judged earlier); sky130_fd_sc_hdll nominal: worst -5.34% at sky130_fd_sc_hdll path support input rise nominal (+0.53 of the limit, judged either way); sky130_fd_sc_hdll min: worst -8.31% at sky130_fd_sc_hdll path support input fall min (-0.83 of the limit, judged later); sky130_fd_sc_hdll max: worst -5.27% at sky130_fd_sc_hdll path support input rise max (+0.53 of the limit, judged earlier); 12 compared, 0 failures.
- Gate nldm (section 7.5): pass: sky130_fd_sc_hd combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.050 ps, ngspice 140.518 ps, -1.04%, 0.21 of the limit (16 points); sky130_fd_sc_hd combinational cell_fall: worst nand2_1 A->Y (state B=1) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 38.681 ps, ngspice 39.740 ps, -2.67%, 0.53 of the limit (16 points); sky130_fd_sc_hd combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 140.361 ps, ngspice 138.768 ps, +1.15%, 0.23 of the limit (16 points); sky130_fd_sc_hd combinational fall_transition: worst nand2_1 A->Y (state B=1) input rise at 1.22474 ns, 0.12 pF: OpenSTA 951.848 ps, ngspice 937.896 ps, +1.49%, 0.30 of the limit (16 points); sky130_fd_sc_hdll combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.744 ps, -1.02%, 0.20 of the limit (16 points); sky130_fd_sc_hdll combinational cell_fall: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.053 ps, -3.71%, 0.43 of the limit (16 points); sky130_fd_sc_hdll combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 165.436 ps, ngspice 163.899 ps, +0.94%, 0.19 of the limit (16 points); sky130_fd_sc_hdll combinational fall_transition: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.24 pF: OpenSTA 811.907 ps, ngspice 797.448 ps, +1.81%, 0.36 of the limit (16 points); 32 tables, 128 figures compared, 0 failures.
- Gate tools (section 8.1, 8.2): pass: opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib.
- Gate faults (section 10): pass: 8 of 9 faults with a patch caught; F1 (arc by rule miller_part, figure 0.05415): sky130_fd_sc_hd inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=0.0337127 -7.0% (1.41 of the limit; clean -2.7%); F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=33.6753 +83491.5% (16698.31 of the limit; clean -2.7%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0374551 +72.5% (14.50 of the limit; clean +1.8%); F5 (arc by rule driver_rise_fall, figure 56.9): sky130_fd_sc_hd inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.00384433 +281.9% (56.38 of the limit; clean -0.7%); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.004209 +160.0% (31.99 of the limit; clean -0.3%); F7: sky130_fd_sc_hdll nand2_1/A input fall rise x8 max slew_ns=0.02 load_pF=0.0154434 -5.8% (1.17 of the limit; clean +1.1%); F8 (arc by rule pin_rise_fall, figure 2.687): sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 +15.5% (3.10 of the limit; clean +1.8%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 +101.9% (20.38 of the limit; clean +0.9%); F6T: not caught: not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +8.6 ps (+15.4%), 3.07 of the limit; 198 s in all.

## Netlist kinds and the rule for nominal and range

- sky130_fd_sc_hd: kinds characterised plain, extracted; the written Liberty uses the extracted kind (the specification, section 2.4).
- sky130_fd_sc_hdll: kinds characterised plain; the written Liberty uses the plain kind (the specification, section 2.4).
- Characterisation slews (Liberty transition values, ns; config/kipin.toml [pincap] slews_ns): 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5; the quasi-static slew 20 ns (the specification's limits, section 5) is measured too.
- Reference slew by the pin's edge: rise 0.035 ns, fall 0.003 ns (config/kipin.toml [pincap] reference_slew_ns).
- Nominal rise (fall) capacitance: the mean of the total capacitance on a rising (falling) pin over the switching states at the reference slew, over all simulated states where none switches; capacitance is the mean of rise and fall (the specification, sections 5.1 and 5.3).
- Range: the least and greatest of the range figures over every simulated state at the range slews of the pin's edge: rise 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; fall 0.002 ns (config/kipin.toml [pincap] range_slews_ns); the quasi-static slew 20 ns does not enter the range.
- Range figures by the pin's edge: rise delay_effective; fall delay_effective (config/kipin.toml [pincap] range_figures; total: Q/dV between the slew thresholds, section 5.1; delay_effective: Q/dV from the edge's first slew threshold to the header's input delay threshold). Where the nominal lies outside that span the range is widened to take it in (section 5.3: range min <= nominal <= range max); the pin capacitance table names the edges so widened.
- One rule for every pin: kipin/characterise.py (summarise) applies it to every pin alike; the specification, section 7.3, judges it.
- Points the rule is chosen on: `python -m kipin.gates.rule_choice` runs 7.3's circuits (the driver inv_2 loaded by 1 to 8 copies of each input pin, in each state, ngspice alone) with the driver's input at config/kipin.toml [rule_choice] slews_ns: 0.01, 0.08, 0.4 ns (Liberty transition). 7.3 judges the rule with the driver's input at 0.02, 0.2, 0.6 ns (limits.toml [driver] input_slews_ns); none of them is a slew of the choice.
- The choice: reports/rule_choice.md, made by `python -m kipin.gates.rule_choice` at commit e83ad02 (as the file states), embedded below. rise: it chose reference 0.035 ns; range of delay_effective at 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns, the rule config/kipin.toml [pincap] holds; fall: it chose reference 0.003 ns; range of delay_effective at 0.002 ns, the rule config/kipin.toml [pincap] holds.
- Static part: the same run with the output held by an ideal source at its starting level; Miller = total - static; its sign is the sign of the measured difference where that exceeds its resolution (the specification, sections 5.4 and 5.5).
- max_capacitance of each output pin: the greatest load of its NLDM tables (config/kipin.toml [nldm] loads_pF, largest 0.16 pF, times the cell's drive strength), the largest load at which Kipin measured the pin's timing; it rests on no limit of slew or current (tests/test_max_capacitance.py checks each written pin against its own tables).

### Record of the rule choice (reports/rule_choice.md)

#### The rule of section 5.3, chosen on points that are not 7.3's

Made by `python -m kipin.gates.rule_choice` at commit e83ad02.

Points: the driver inv_2, its input at Liberty transitions 0.01, 0.08, 0.4 ns (config/kipin.toml [rule_choice]; 7.3 judges at 0.02, 0.2, 0.6 ns), loaded by 1 to 8 copies of every input pin of every cell of the cell list, in each state: 336 circuits, both input edges, ngspice alone. Each candidate is scored per pin edge as the module's docstring states; a score above 1 misses.

##### Rise pins

Not scored (no single value meets even the wider bound): sky130_fd_sc_hd inv_8/A (best 2.20 of the bound).

| rank | rule | support pin edges missed | their worst nominal score | their worst range score | listed pin edges missed | their worst score |
|---|---|---|---|---|---|---|
| 1 | reference 0.035 ns; range of delay_effective at 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns | 0 | 0.989 | 0.308 | 1 | 4.214 |
| 2 | reference 0.035 ns; range of delay_effective at 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns | 0 | 0.989 | 0.308 | 1 | 4.346 |
| 3 | reference 0.035 ns; range of delay_effective at 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns | 0 | 0.989 | 0.468 | 1 | 3.342 |
| 4 | reference 0.035 ns; range of delay_effective at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns | 0 | 0.989 | 0.473 | 1 | 4.517 |
| 5 | reference 0.035 ns; range of delay_effective at 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns | 0 | 0.989 | 0.663 | 1 | 3.342 |
| 6 | reference 0.035 ns; range of delay_effective at 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns | 0 | 0.989 | 0.663 | 1 | 4.214 |
| 7 | reference 0.035 ns; range of delay_effective at 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns | 0 | 0.989 | 0.663 | 1 | 4.346 |
| 8 | reference 0.035 ns; range of delay_effective at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns | 0 | 0.989 | 0.663 | 1 | 4.517 |
| 9 | reference 0.035 ns; range of delay_effective at 0.01, 0.02 ns | 0 | 0.989 | 0.717 | 1 | 3.342 |
| 10 | reference 0.035 ns; range of delay_effective at 0.01, 0.02, 0.025 ns | 0 | 0.989 | 0.717 | 1 | 3.342 |

Chosen: reference 0.035 ns; range of delay_effective at 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns (support cells: 0 pin edges missed, worst nominal score 0.989, worst range score 0.308; listed cells: 1 missed, worst score 4.214).

| pin | nominal fF | range fF | best single fF (ratio) | nominal | later | earlier | width |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd buf_1/A | 1.969 | 1.767..1.969 | 1.870 (0.33) | 0.90 | 0.01 | -0.04 | 0.12 |
| sky130_fd_sc_hd inv_2/A | 4.323 | 4.079..4.444 | 4.347 (0.46) | 0.55 | -0.07 | 0.08 | 0.18 |
| sky130_fd_sc_hd nand2_1/A | 2.083 | 2.080..2.254 | 2.205 (0.14) | 0.94 | 0.04 | -0.02 | 0.20 |
| sky130_fd_sc_hd nand2_1/B | 2.310 | 2.218..2.333 | 2.253 (0.18) | 0.47 | 0.05 | -0.08 | 0.22 |
| sky130_fd_sc_hdll buf_1/A | 1.691 | 1.493..1.707 | 1.616 (0.38) | 0.83 | 0.03 | -0.03 | 0.19 |
| sky130_fd_sc_hdll inv_2/A | 4.209 | 3.922..4.297 | 4.222 (0.51) | 0.56 | -0.05 | 0.21 | 0.26 |
| sky130_fd_sc_hdll inv_8/A | 17.731 | 13.425..17.731 | 18.456 (1.36) | 1.03 | -1.89 | 2.07 | 4.21 |
| sky130_fd_sc_hdll nand2_1/A | 1.959 | 1.930..2.118 | 2.070 (0.17) | 0.99 | 0.03 | -0.00 | 0.13 |
| sky130_fd_sc_hdll nand2_1/B | 2.168 | 2.043..2.168 | 2.081 (0.19) | 0.72 | 0.06 | -0.12 | 0.31 |

##### Fall pins

| rank | rule | support pin edges missed | their worst nominal score | their worst range score | listed pin edges missed | their worst score |
|---|---|---|---|---|---|---|
| 1 | reference 0.003 ns; range of delay_effective at 0.002 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 2 | reference 0.003 ns; range of delay_effective at 0.002, 0.003 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 3 | reference 0.003 ns; range of delay_effective at 0.002, 0.003, 0.004 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 4 | reference 0.003 ns; range of delay_effective at 0.002, 0.003, 0.004, 0.01 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 5 | reference 0.003 ns; range of delay_effective at 0.002, 0.003, 0.004, 0.01, 0.02 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 6 | reference 0.003 ns; range of delay_effective at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 7 | reference 0.003 ns; range of delay_effective at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 8 | reference 0.003 ns; range of delay_effective at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 9 | reference 0.003 ns; range of delay_effective at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |
| 10 | reference 0.003 ns; range of total and delay_effective at 0.002 ns | 0 | 0.719 | 0.773 | 2 | 2.055 |

Chosen: reference 0.003 ns; range of delay_effective at 0.002 ns (support cells: 0 pin edges missed, worst nominal score 0.719, worst range score 0.773; listed cells: 2 missed, worst score 2.055).

| pin | nominal fF | range fF | best single fF (ratio) | nominal | later | earlier | width |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd buf_1/A | 1.704 | 1.617..1.704 | 1.692 (0.14) | 0.19 | 0.01 | 0.05 | 0.09 |
| sky130_fd_sc_hd inv_2/A | 3.844 | 3.628..3.844 | 3.744 (0.10) | 0.44 | -0.01 | -0.17 | 0.34 |
| sky130_fd_sc_hd inv_8/A | 14.453 | 13.481..14.453 | 14.882 (0.20) | 0.74 | -0.74 | 0.74 | 1.57 |
| sky130_fd_sc_hd nand2_1/A | 2.035 | 1.473..2.035 | 1.947 (0.13) | 0.68 | 0.05 | -0.15 | 0.67 |
| sky130_fd_sc_hd nand2_1/B | 2.069 | 1.895..2.069 | 1.987 (0.06) | 0.58 | -0.03 | -0.11 | 0.45 |
| sky130_fd_sc_hdll buf_1/A | 1.417 | 1.310..1.417 | 1.385 (0.12) | 0.30 | 0.00 | -0.11 | 0.22 |
| sky130_fd_sc_hdll inv_2/A | 3.603 | 3.349..3.603 | 3.504 (0.12) | 0.45 | -0.03 | -0.17 | 0.33 |
| sky130_fd_sc_hdll inv_8/A | 13.519 | 12.434..13.519 | 14.110 (0.22) | 1.01 | -0.93 | 1.01 | 2.06 |
| sky130_fd_sc_hdll nand2_1/A | 1.828 | 1.264..1.828 | 1.737 (0.14) | 0.72 | 0.03 | -0.18 | 0.77 |
| sky130_fd_sc_hdll nand2_1/B | 1.843 | 1.632..1.843 | 1.760 (0.07) | 0.61 | -0.07 | -0.06 | 0.77 |

## Cell names in each library (section 2.2)

Section 2.2: where a name is missing from one library, Kipin takes the nearest cell with the same function and says so here. Per cell of the cell list (config/cells.txt), whether each library's kit netlist has the cell by name (kipin.netlists.kit.has_cell, read from the kit), and the substitution made, read from the results files' cell_name. Kipin builds no nearest-cell substitution: a "-" in the cell list stops it (kipin/inputs.py read_cells). Looked up in the kit by `python -m kipin report` at commit 0f3a2671b902; source: the results files, made by `python -m kipin run` at commit 0f3a2671b902.

| role | cell list line | sky130_fd_sc_hd name | sky130_fd_sc_hd: in the kit | sky130_fd_sc_hd: substitution | sky130_fd_sc_hdll name | sky130_fd_sc_hdll: in the kit | sky130_fd_sc_hdll: substitution |
|---|---|---|---|---|---|---|---|
| listed | config/cells.txt:5 | inv_8 | yes (sky130_fd_sc_hd__inv_8) | none: the results files (plain, extracted) name sky130_fd_sc_hd__inv_8 | inv_8 | yes (sky130_fd_sc_hdll__inv_8) | none: the results files (plain) name sky130_fd_sc_hdll__inv_8 |
| listed | config/cells.txt:6 | mux2i_1 | yes (sky130_fd_sc_hd__mux2i_1) | none: the results files (plain, extracted) name sky130_fd_sc_hd__mux2i_1 | mux2i_1 | yes (sky130_fd_sc_hdll__mux2i_1) | none: the results files (plain) name sky130_fd_sc_hdll__mux2i_1 |
| listed | config/cells.txt:7 | a22oi_1 | yes (sky130_fd_sc_hd__a22oi_1) | none: the results files (plain, extracted) name sky130_fd_sc_hd__a22oi_1 | a22oi_1 | yes (sky130_fd_sc_hdll__a22oi_1) | none: the results files (plain) name sky130_fd_sc_hdll__a22oi_1 |
| listed | config/cells.txt:8 | xor2_1 | yes (sky130_fd_sc_hd__xor2_1) | none: the results files (plain, extracted) name sky130_fd_sc_hd__xor2_1 | xor2_1 | yes (sky130_fd_sc_hdll__xor2_1) | none: the results files (plain) name sky130_fd_sc_hdll__xor2_1 |
| listed | config/cells.txt:9 | einvp_1 | yes (sky130_fd_sc_hd__einvp_1) | none: the results files (plain, extracted) name sky130_fd_sc_hd__einvp_1 | einvp_1 | yes (sky130_fd_sc_hdll__einvp_1) | none: the results files (plain) name sky130_fd_sc_hdll__einvp_1 |
| support | config/cells.txt:10 | inv_2 | yes (sky130_fd_sc_hd__inv_2) | none: the results files (plain, extracted) name sky130_fd_sc_hd__inv_2 | inv_2 | yes (sky130_fd_sc_hdll__inv_2) | none: the results files (plain) name sky130_fd_sc_hdll__inv_2 |
| support | config/cells.txt:11 | buf_1 | yes (sky130_fd_sc_hd__buf_1) | none: the results files (plain, extracted) name sky130_fd_sc_hd__buf_1 | buf_1 | yes (sky130_fd_sc_hdll__buf_1) | none: the results files (plain) name sky130_fd_sc_hdll__buf_1 |
| support | config/cells.txt:12 | nand2_1 | yes (sky130_fd_sc_hd__nand2_1) | none: the results files (plain, extracted) name sky130_fd_sc_hd__nand2_1 | nand2_1 | yes (sky130_fd_sc_hdll__nand2_1) | none: the results files (plain) name sky130_fd_sc_hdll__nand2_1 |

## Pin capacitance (fF)

Nominal figures at the reference slews (rise 0.035 ns, fall 0.003 ns); ranges as the rule above. Source: the results files, made by `python -m kipin run` at commit 0f3a2671b902.

### sky130_fd_sc_hd, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 16.6676 | 12.6990 | 14.6833 | 12.4092 .. 16.6676 | 11.6988 .. 12.6990 | yes | rise, fall |
| mux2i_1 | A0 | 1.7680 | 1.5669 | 1.6674 | 1.0191 .. 1.9165 | 1.0569 .. 1.5669 | yes | fall |
| mux2i_1 | A1 | 1.7675 | 1.5595 | 1.6635 | 1.0196 .. 1.9166 | 1.0578 .. 1.5595 | yes | fall |
| mux2i_1 | S | 3.8702 | 3.3043 | 3.5872 | 3.2794 .. 3.9994 | 3.0055 .. 3.3043 | yes | fall |
| a22oi_1 | A1 | 1.7337 | 1.7039 | 1.7188 | 1.6838 .. 1.9493 | 1.1196 .. 1.7039 | yes | fall |
| a22oi_1 | A2 | 1.9688 | 1.7071 | 1.8380 | 1.7205 .. 2.0036 | 1.4926 .. 1.7071 | yes | fall |
| a22oi_1 | B1 | 1.7655 | 1.6074 | 1.6864 | 1.0261 .. 1.9228 | 1.0934 .. 1.6074 | yes | fall |
| a22oi_1 | B2 | 1.9930 | 1.6151 | 1.8041 | 1.0561 .. 2.0011 | 1.3040 .. 1.6151 | yes | fall |
| xor2_1 | A | 3.7967 | 3.3601 | 3.5784 | 3.3418 .. 3.9443 | 3.0395 .. 3.3601 | yes | fall |
| xor2_1 | B | 3.4677 | 2.9872 | 3.2275 | 2.8006 .. 3.9350 | 2.5727 .. 2.9872 | yes | fall |
| einvp_1 | A | 1.7749 | 1.5507 | 1.6628 | 1.0107 .. 1.9180 | 1.0502 .. 1.5507 | yes | fall |
| einvp_1 | TE | 1.9327 | 1.7013 | 1.8170 | 1.4421 .. 1.9327 | 1.6628 .. 1.7417 | yes | rise |
| inv_2 | A | 3.8303 | 3.3493 | 3.5898 | 3.5649 .. 3.9622 | 3.1268 .. 3.3493 | yes | fall |
| buf_1 | A | 1.5684 | 1.3221 | 1.4452 | 1.3598 .. 1.5877 | 1.2323 .. 1.3221 | yes | fall |
| nand2_1 | A | 1.7421 | 1.7044 | 1.7232 | 1.7146 .. 1.9199 | 1.1198 .. 1.7044 | yes | fall |
| nand2_1 | B | 1.9677 | 1.7151 | 1.8414 | 1.8409 .. 1.9971 | 1.5136 .. 1.7151 | yes | fall |

### sky130_fd_sc_hd, extracted

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 18.4296 | 14.4526 | 16.4411 | 14.4820 .. 18.4296 | 13.4812 .. 14.4526 | yes | rise, fall |
| mux2i_1 | A0 | 2.1049 | 1.9433 | 2.0241 | 1.4013 .. 2.2579 | 1.4490 .. 1.9433 | yes | fall |
| mux2i_1 | A1 | 2.2376 | 2.0225 | 2.1300 | 1.5181 .. 2.3768 | 1.5511 .. 2.0225 | yes | fall |
| mux2i_1 | S | 4.5802 | 4.0438 | 4.3120 | 4.2119 .. 4.6498 | 3.7758 .. 4.0438 | yes | fall |
| a22oi_1 | A1 | 2.1276 | 2.0980 | 2.1128 | 2.1234 .. 2.3577 | 1.5317 .. 2.0980 | yes | fall |
| a22oi_1 | A2 | 2.3093 | 2.0591 | 2.1842 | 2.1558 .. 2.3362 | 1.8731 .. 2.0591 | yes | fall |
| a22oi_1 | B1 | 2.1423 | 2.0033 | 2.0728 | 1.4287 .. 2.3004 | 1.4978 .. 2.0033 | yes | fall |
| a22oi_1 | B2 | 2.3320 | 1.9895 | 2.1607 | 1.4331 .. 2.3389 | 1.6835 .. 1.9895 | yes | fall |
| xor2_1 | A | 4.3114 | 3.9127 | 4.1120 | 4.0298 .. 4.4594 | 3.6128 .. 3.9127 | yes | fall |
| xor2_1 | B | 4.2672 | 3.8156 | 4.0414 | 3.6502 .. 4.7085 | 3.3954 .. 3.8156 | yes | fall |
| einvp_1 | A | 2.1953 | 1.9638 | 2.0795 | 1.4523 .. 2.3191 | 1.4897 .. 1.9638 | yes | fall |
| einvp_1 | TE | 2.5520 | 2.3220 | 2.4370 | 2.0997 .. 2.5520 | 2.3220 .. 2.3594 | yes | rise, fall |
| inv_2 | A | 4.3234 | 3.8443 | 4.0839 | 4.0787 .. 4.4439 | 3.6285 .. 3.8443 | yes | fall |
| buf_1 | A | 1.9693 | 1.7043 | 1.8368 | 1.7669 .. 1.9693 | 1.6169 .. 1.7043 | yes | rise, fall |
| nand2_1 | A | 2.0833 | 2.0353 | 2.0593 | 2.0802 .. 2.2544 | 1.4726 .. 2.0353 | yes | fall |
| nand2_1 | B | 2.3099 | 2.0692 | 2.1896 | 2.2177 .. 2.3333 | 1.8948 .. 2.0692 | yes | fall |

### sky130_fd_sc_hdll, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 17.7308 | 13.5187 | 15.6248 | 13.4245 .. 17.7308 | 12.4337 .. 13.5187 | yes | rise, fall |
| mux2i_1 | A0 | 1.9950 | 1.6586 | 1.8268 | 1.0825 .. 2.1070 | 1.1825 .. 1.6586 | yes | fall |
| mux2i_1 | A1 | 1.9954 | 1.6475 | 1.8214 | 1.0831 .. 2.1072 | 1.1833 .. 1.6475 | yes | fall |
| mux2i_1 | S | 4.2333 | 3.5542 | 3.8938 | 3.5819 .. 4.3049 | 3.2217 .. 3.5542 | yes | fall |
| a22oi_1 | A1 | 1.9582 | 1.8260 | 1.8921 | 1.8557 .. 2.1494 | 1.2607 .. 1.8260 | yes | fall |
| a22oi_1 | A2 | 2.1833 | 1.8317 | 2.0075 | 1.8721 .. 2.1833 | 1.6033 .. 1.8317 | yes | rise, fall |
| a22oi_1 | B1 | 1.9872 | 1.7080 | 1.8476 | 1.0896 .. 2.1121 | 1.2302 .. 1.7080 | yes | fall |
| a22oi_1 | B2 | 2.2000 | 1.7194 | 1.9597 | 1.1176 .. 2.2000 | 1.3640 .. 1.7194 | yes | rise, fall |
| xor2_1 | A | 4.2058 | 3.6190 | 3.9124 | 3.6120 .. 4.2950 | 3.2631 .. 3.6190 | yes | fall |
| xor2_1 | B | 3.8035 | 3.2127 | 3.5081 | 2.9949 .. 4.2568 | 2.8079 .. 3.2127 | yes | fall |
| einvp_1 | A | 1.9981 | 1.6379 | 1.8180 | 1.0757 .. 2.0918 | 1.1751 .. 1.6379 | yes | fall |
| einvp_1 | TE | 1.9442 | 1.7330 | 1.8386 | 1.4929 .. 1.9442 | 1.6751 .. 1.7543 | yes | rise |
| inv_2 | A | 4.2094 | 3.6034 | 3.9064 | 3.9218 .. 4.2966 | 3.3493 .. 3.6034 | yes | fall |
| buf_1 | A | 1.6911 | 1.4165 | 1.5538 | 1.4929 .. 1.7070 | 1.3102 .. 1.4165 | yes | fall |
| nand2_1 | A | 1.9586 | 1.8282 | 1.8934 | 1.9304 .. 2.1181 | 1.2637 .. 1.8282 | yes | fall |
| nand2_1 | B | 2.1677 | 1.8426 | 2.0051 | 2.0429 .. 2.1677 | 1.6320 .. 1.8426 | yes | rise, fall |

## Static and Miller parts (fF) with the Miller sign

Each row: one pin, edge and state. Total, static and Miller parts at the reference slew of the edge (rise 0.035 ns, fall 0.003 ns) and at the quasi-static slew 20 ns, as measured; the sign of each Miller part is that of the measured total - static (never assumed). A sign is stated only where |Miller| exceeds its resolution: total and static are each repeated with the time step halved until they change by less than 0.5% (the specification, section 5.5), so each carries that bound and the Miller part's resolution is 0.5% x (|total| + |static|); below it the part reads "zero within resolution" with its bound. The last column gives the Miller sign at every measured slew. Source: the results files, made by `python -m kipin run` at commit 0f3a2671b902.

### sky130_fd_sc_hd, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 16.6676 | 14.3620 | +2.31 | positive | 18.1806 | 14.3243 | +3.86 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; positive at 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 12.6990 | 13.8679 | -1.17 | negative | 18.1771 | 14.0446 | +4.13 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.14 fF), 0.025 ns (bound 0.141 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=0 | switching | 1.7645 | 1.7236 | +0.0409 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=1 | held | 1.4655 | 1.4714 | -0.00595 | zero within resolution (bound 0.0147 fF) | 1.4254 | 1.4246 | +0.00082 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.0147 fF), 0.03 ns (bound 0.0147 fF), 0.035 ns (bound 0.0147 fF), 0.04 ns (bound 0.0147 fF), 0.05 ns (bound 0.0147 fF), 0.06 ns (bound 0.0147 fF), 1.5 ns (bound 0.0144 fF), 20 ns (bound 0.0143 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| mux2i_1 | A0 | rise | A1=1,S=0 | switching | 1.7714 | 1.7236 | +0.0478 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0175 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=1,S=1 | held | 1.2497 | 1.3126 | -0.0629 | negative | 1.3277 | 1.3278 | -0.00013 | zero within resolution (bound 0.0133 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0132 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0133 fF), 20 ns (bound 0.0133 fF) |
| mux2i_1 | A0 | fall | A1=0,S=0 | switching | 1.5643 | 1.5886 | -0.0243 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=0,S=1 | held | 1.2201 | 1.2870 | -0.0668 | negative | 1.4828 | 1.4836 | -0.000795 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| mux2i_1 | A0 | fall | A1=1,S=0 | switching | 1.5695 | 1.5886 | -0.0191 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=1,S=1 | held | 1.3595 | 1.3852 | -0.0257 | negative | 1.2852 | 1.2850 | +0.000144 | zero within resolution (bound 0.0129 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.014 fF), 0.025 ns (bound 0.014 fF), 0.03 ns (bound 0.014 fF), 0.035 ns (bound 0.014 fF), 0.04 ns (bound 0.014 fF), 0.05 ns (bound 0.014 fF), 0.06 ns (bound 0.014 fF), 0.2 ns (bound 0.0137 fF), 0.4 ns (bound 0.0135 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0132 fF), 20 ns (bound 0.0129 fF); positive at 0.1 ns |
| mux2i_1 | A1 | rise | A0=0,S=0 | held | 1.4651 | 1.4712 | -0.0061 | zero within resolution (bound 0.0147 fF) | 1.4254 | 1.4246 | +0.00082 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.0147 fF), 0.03 ns (bound 0.0147 fF), 0.035 ns (bound 0.0147 fF), 0.04 ns (bound 0.0147 fF), 0.05 ns (bound 0.0147 fF), 0.06 ns (bound 0.0147 fF), 1.5 ns (bound 0.0144 fF), 20 ns (bound 0.0143 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| mux2i_1 | A1 | rise | A0=0,S=1 | switching | 1.7640 | 1.7231 | +0.041 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | rise | A0=1,S=0 | held | 1.2496 | 1.3125 | -0.0629 | negative | 1.3277 | 1.3278 | -0.00013 | zero within resolution (bound 0.0133 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0132 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0133 fF), 20 ns (bound 0.0133 fF) |
| mux2i_1 | A1 | rise | A0=1,S=1 | switching | 1.7710 | 1.7231 | +0.048 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=0,S=0 | held | 1.2209 | 1.2874 | -0.0665 | negative | 1.4828 | 1.4836 | -0.000795 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| mux2i_1 | A1 | fall | A0=0,S=1 | switching | 1.5573 | 1.5814 | -0.0241 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0163 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=1,S=0 | held | 1.3595 | 1.3854 | -0.026 | negative | 1.2852 | 1.2850 | +0.000144 | zero within resolution (bound 0.0129 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.014 fF), 0.025 ns (bound 0.014 fF), 0.03 ns (bound 0.014 fF), 0.035 ns (bound 0.014 fF), 0.04 ns (bound 0.014 fF), 0.05 ns (bound 0.014 fF), 0.06 ns (bound 0.014 fF), 0.2 ns (bound 0.0137 fF), 0.4 ns (bound 0.0135 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0132 fF), 20 ns (bound 0.0129 fF); positive at 0.1 ns |
| mux2i_1 | A1 | fall | A0=1,S=1 | switching | 1.5617 | 1.5815 | -0.0198 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=0,A1=0 | held | 3.8713 | 3.8763 | -0.00495 | zero within resolution (bound 0.0387 fF) | 4.1694 | 4.1694 | +6.08e-05 | zero within resolution (bound 0.0417 fF) | zero within resolution at 0.001 ns (bound 0.0332 fF), 0.002 ns (bound 0.0341 fF), 0.003 ns (bound 0.0346 fF), 0.004 ns (bound 0.0351 fF), 0.01 ns (bound 0.0368 fF), 0.02 ns (bound 0.0379 fF), 0.025 ns (bound 0.0382 fF), 0.03 ns (bound 0.0385 fF), 0.035 ns (bound 0.0387 fF), 0.04 ns (bound 0.039 fF), 0.05 ns (bound 0.0394 fF), 0.06 ns (bound 0.0397 fF), 0.1 ns (bound 0.0412 fF), 0.2 ns (bound 0.0419 fF), 0.4 ns (bound 0.0418 fF), 0.8 ns (bound 0.0417 fF), 1.5 ns (bound 0.0417 fF), 20 ns (bound 0.0417 fF) |
| mux2i_1 | S | rise | A0=0,A1=1 | switching | 3.9399 | 3.9440 | -0.00407 | zero within resolution (bound 0.0394 fF) | 4.4559 | 4.2344 | +0.221 | positive | zero within resolution at 0.001 ns (bound 0.033 fF), 0.002 ns (bound 0.034 fF), 0.003 ns (bound 0.0346 fF), 0.004 ns (bound 0.0352 fF), 0.01 ns (bound 0.0372 fF), 0.02 ns (bound 0.0385 fF), 0.025 ns (bound 0.0389 fF), 0.03 ns (bound 0.0392 fF), 0.035 ns (bound 0.0394 fF), 0.04 ns (bound 0.0397 fF), 0.05 ns (bound 0.0401 fF), 0.06 ns (bound 0.0405 fF), 0.1 ns (bound 0.042 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=1,A1=0 | switching | 3.8004 | 3.7999 | +0.000501 | zero within resolution (bound 0.038 fF) | 4.1574 | 4.1574 | -1.55e-05 | zero within resolution (bound 0.0416 fF) | zero within resolution at 0.001 ns (bound 0.0322 fF), 0.002 ns (bound 0.0329 fF), 0.003 ns (bound 0.0334 fF), 0.004 ns (bound 0.0338 fF), 0.01 ns (bound 0.0356 fF), 0.02 ns (bound 0.037 fF), 0.025 ns (bound 0.0374 fF), 0.03 ns (bound 0.0377 fF), 0.035 ns (bound 0.038 fF), 0.04 ns (bound 0.0383 fF), 0.05 ns (bound 0.0387 fF), 0.06 ns (bound 0.0391 fF), 0.1 ns (bound 0.0407 fF), 0.2 ns (bound 0.0414 fF), 0.4 ns (bound 0.0414 fF), 0.8 ns (bound 0.0414 fF), 1.5 ns (bound 0.0415 fF), 20 ns (bound 0.0416 fF) |
| mux2i_1 | S | rise | A0=1,A1=1 | held | 3.7946 | 3.7943 | +0.000327 | zero within resolution (bound 0.0379 fF) | 4.1418 | 4.1418 | -5.05e-06 | zero within resolution (bound 0.0414 fF) | zero within resolution at 0.001 ns (bound 0.0328 fF), 0.002 ns (bound 0.0336 fF), 0.003 ns (bound 0.0341 fF), 0.004 ns (bound 0.0345 fF), 0.01 ns (bound 0.036 fF), 0.02 ns (bound 0.0371 fF), 0.025 ns (bound 0.0374 fF), 0.03 ns (bound 0.0377 fF), 0.035 ns (bound 0.0379 fF), 0.04 ns (bound 0.0382 fF), 0.05 ns (bound 0.0386 fF), 0.06 ns (bound 0.039 fF), 0.1 ns (bound 0.0406 fF), 0.2 ns (bound 0.0413 fF), 0.4 ns (bound 0.0413 fF), 0.8 ns (bound 0.0413 fF), 1.5 ns (bound 0.0413 fF), 20 ns (bound 0.0414 fF) |
| mux2i_1 | S | fall | A0=0,A1=0 | held | 3.3097 | 3.3095 | +0.000206 | zero within resolution (bound 0.0331 fF) | 4.1400 | 4.1400 | -6.74e-05 | zero within resolution (bound 0.0414 fF) | zero within resolution at 0.001 ns (bound 0.0313 fF), 0.002 ns (bound 0.0325 fF), 0.003 ns (bound 0.0331 fF), 0.004 ns (bound 0.0335 fF), 0.01 ns (bound 0.0345 fF), 0.02 ns (bound 0.0352 fF), 0.025 ns (bound 0.0354 fF), 0.03 ns (bound 0.0355 fF), 0.035 ns (bound 0.0357 fF), 0.04 ns (bound 0.0358 fF), 0.05 ns (bound 0.036 fF), 0.06 ns (bound 0.0362 fF), 0.1 ns (bound 0.0368 fF), 0.2 ns (bound 0.0381 fF), 0.4 ns (bound 0.0402 fF), 0.8 ns (bound 0.0412 fF), 1.5 ns (bound 0.0413 fF), 20 ns (bound 0.0414 fF) |
| mux2i_1 | S | fall | A0=0,A1=1 | switching | 3.3399 | 3.3465 | -0.00655 | zero within resolution (bound 0.0334 fF) | 4.4207 | 4.0959 | +0.325 | positive | zero within resolution at 0.001 ns (bound 0.0317 fF), 0.002 ns (bound 0.0329 fF), 0.003 ns (bound 0.0334 fF), 0.004 ns (bound 0.0337 fF), 0.01 ns (bound 0.0344 fF), 0.02 ns (bound 0.035 fF), 0.025 ns (bound 0.0352 fF), 0.03 ns (bound 0.0353 fF), 0.035 ns (bound 0.0355 fF), 0.04 ns (bound 0.0356 fF), 0.05 ns (bound 0.0358 fF), 0.06 ns (bound 0.0361 fF), 0.1 ns (bound 0.0367 fF), 0.2 ns (bound 0.038 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | fall | A0=1,A1=0 | switching | 3.2687 | 3.2686 | +1.66e-05 | zero within resolution (bound 0.0327 fF) | 4.1445 | 4.1446 | -1.43e-05 | zero within resolution (bound 0.0414 fF) | zero within resolution at 0.001 ns (bound 0.031 fF), 0.002 ns (bound 0.0321 fF), 0.003 ns (bound 0.0327 fF), 0.004 ns (bound 0.033 fF), 0.01 ns (bound 0.0338 fF), 0.02 ns (bound 0.0344 fF), 0.025 ns (bound 0.0346 fF), 0.03 ns (bound 0.0348 fF), 0.035 ns (bound 0.035 fF), 0.04 ns (bound 0.0352 fF), 0.05 ns (bound 0.0355 fF), 0.06 ns (bound 0.0358 fF), 0.1 ns (bound 0.0366 fF), 0.2 ns (bound 0.038 fF), 0.4 ns (bound 0.0401 fF), 0.8 ns (bound 0.0412 fF), 1.5 ns (bound 0.0413 fF), 20 ns (bound 0.0414 fF) |
| mux2i_1 | S | fall | A0=1,A1=1 | held | 3.3450 | 3.3522 | -0.00719 | zero within resolution (bound 0.0335 fF) | 4.1548 | 4.1548 | +6.78e-06 | zero within resolution (bound 0.0415 fF) | zero within resolution at 0.001 ns (bound 0.0318 fF), 0.002 ns (bound 0.033 fF), 0.003 ns (bound 0.0335 fF), 0.004 ns (bound 0.0338 fF), 0.01 ns (bound 0.0344 fF), 0.02 ns (bound 0.0349 fF), 0.025 ns (bound 0.0351 fF), 0.03 ns (bound 0.0353 fF), 0.035 ns (bound 0.0355 fF), 0.04 ns (bound 0.0356 fF), 0.05 ns (bound 0.0359 fF), 0.06 ns (bound 0.0362 fF), 0.1 ns (bound 0.037 fF), 0.2 ns (bound 0.0383 fF), 0.4 ns (bound 0.0405 fF), 0.8 ns (bound 0.0415 fF), 1.5 ns (bound 0.0415 fF), 20 ns (bound 0.0415 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=0 | held | 1.5282 | 1.5335 | -0.00533 | zero within resolution (bound 0.0153 fF) | 1.4334 | 1.4333 | +5.8e-05 | zero within resolution (bound 0.0143 fF) | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0161 fF), 0.003 ns (bound 0.016 fF), 0.004 ns (bound 0.016 fF), 0.01 ns (bound 0.0157 fF), 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0154 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0153 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0152 fF), 0.06 ns (bound 0.0152 fF), 0.1 ns (bound 0.015 fF), 0.2 ns (bound 0.0149 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=1 | held | 1.5310 | 1.5371 | -0.00615 | zero within resolution (bound 0.0153 fF) | 1.4334 | 1.4333 | +5.53e-05 | zero within resolution (bound 0.0143 fF) | zero within resolution at 0.001 ns (bound 0.0158 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0159 fF), 0.004 ns (bound 0.0159 fF), 0.01 ns (bound 0.0158 fF), 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0155 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0153 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0152 fF), 0.06 ns (bound 0.0152 fF), 0.1 ns (bound 0.0151 fF), 0.2 ns (bound 0.0149 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=0 | held | 1.5310 | 1.5371 | -0.00615 | zero within resolution (bound 0.0153 fF) | 1.4334 | 1.4333 | +5.53e-05 | zero within resolution (bound 0.0143 fF) | zero within resolution at 0.001 ns (bound 0.0158 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0159 fF), 0.004 ns (bound 0.0159 fF), 0.01 ns (bound 0.0158 fF), 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0155 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0153 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0152 fF), 0.06 ns (bound 0.0152 fF), 0.1 ns (bound 0.0151 fF), 0.2 ns (bound 0.0149 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=1 | held | 1.8501 | 1.9045 | -0.0544 | negative | 1.8935 | 1.8936 | -0.000115 | zero within resolution (bound 0.0189 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0189 fF), 0.4 ns (bound 0.0189 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF) |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=0 | switching | 1.7292 | 1.7155 | +0.0137 | zero within resolution (bound 0.0172 fF) | 2.2235 | 1.6944 | +0.529 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0172 fF), 0.003 ns (bound 0.0173 fF), 0.004 ns (bound 0.0174 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0173 fF), 0.025 ns (bound 0.0172 fF), 0.03 ns (bound 0.0172 fF), 0.035 ns (bound 0.0172 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=1 | switching | 1.7359 | 1.7217 | +0.0142 | zero within resolution (bound 0.0173 fF) | 2.2215 | 1.6944 | +0.527 | positive | zero within resolution at 0.001 ns (bound 0.0164 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.017 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0173 fF), 0.025 ns (bound 0.0173 fF), 0.03 ns (bound 0.0173 fF), 0.035 ns (bound 0.0173 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=0 | switching | 1.7359 | 1.7217 | +0.0142 | zero within resolution (bound 0.0173 fF) | 2.2215 | 1.6944 | +0.527 | positive | zero within resolution at 0.001 ns (bound 0.0164 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.017 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0173 fF), 0.025 ns (bound 0.0173 fF), 0.03 ns (bound 0.0173 fF), 0.035 ns (bound 0.0173 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=1 | held | 1.8423 | 1.8580 | -0.0157 | zero within resolution (bound 0.0185 fF) | 1.8729 | 1.8729 | -2.76e-05 | zero within resolution (bound 0.0187 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns; zero within resolution at 0.03 ns (bound 0.0185 fF), 0.035 ns (bound 0.0185 fF), 0.04 ns (bound 0.0185 fF), 0.05 ns (bound 0.0185 fF), 0.06 ns (bound 0.0186 fF), 0.1 ns (bound 0.0186 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0186 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0187 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=0 | held | 1.3660 | 1.3715 | -0.00552 | zero within resolution (bound 0.0137 fF) | 1.4791 | 1.4791 | -3.94e-05 | zero within resolution (bound 0.0148 fF) | zero within resolution at 0.001 ns (bound 0.0128 fF), 0.002 ns (bound 0.0134 fF), 0.003 ns (bound 0.0137 fF), 0.004 ns (bound 0.0138 fF), 0.01 ns (bound 0.0142 fF), 0.02 ns (bound 0.0144 fF), 0.05 ns (bound 0.0146 fF), 0.06 ns (bound 0.0146 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF); negative at 0.025, 0.03, 0.035, 0.04 ns |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=1 | held | 1.3560 | 1.3612 | -0.00516 | zero within resolution (bound 0.0136 fF) | 1.4791 | 1.4791 | -3.12e-05 | zero within resolution (bound 0.0148 fF) | zero within resolution at 0.001 ns (bound 0.0127 fF), 0.002 ns (bound 0.0133 fF), 0.003 ns (bound 0.0136 fF), 0.004 ns (bound 0.0137 fF), 0.01 ns (bound 0.0141 fF), 0.02 ns (bound 0.0143 fF), 0.025 ns (bound 0.0144 fF), 0.03 ns (bound 0.0145 fF), 0.035 ns (bound 0.0145 fF), 0.04 ns (bound 0.0145 fF), 0.05 ns (bound 0.0146 fF), 0.06 ns (bound 0.0146 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=0 | held | 1.3560 | 1.3612 | -0.00516 | zero within resolution (bound 0.0136 fF) | 1.4791 | 1.4791 | -3.12e-05 | zero within resolution (bound 0.0148 fF) | zero within resolution at 0.001 ns (bound 0.0127 fF), 0.002 ns (bound 0.0133 fF), 0.003 ns (bound 0.0136 fF), 0.004 ns (bound 0.0137 fF), 0.01 ns (bound 0.0141 fF), 0.02 ns (bound 0.0143 fF), 0.025 ns (bound 0.0144 fF), 0.03 ns (bound 0.0145 fF), 0.035 ns (bound 0.0145 fF), 0.04 ns (bound 0.0145 fF), 0.05 ns (bound 0.0146 fF), 0.06 ns (bound 0.0146 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=1 | held | 1.6574 | 1.6723 | -0.0149 | zero within resolution (bound 0.0166 fF) | 1.8679 | 1.8678 | +0.000109 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.0163 fF), 0.003 ns (bound 0.0166 fF), 0.004 ns (bound 0.0169 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.018 fF), 0.035 ns (bound 0.018 fF), 0.04 ns (bound 0.0181 fF), 0.05 ns (bound 0.0182 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0184 fF), 0.2 ns (bound 0.0185 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=0 | switching | 1.7032 | 1.7135 | -0.0103 | zero within resolution (bound 0.0171 fF) | 2.2418 | 1.8106 | +0.431 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0182 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=1 | switching | 1.7030 | 1.7134 | -0.0104 | zero within resolution (bound 0.0171 fF) | 2.2406 | 1.8203 | +0.42 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0179 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0183 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=0 | switching | 1.7056 | 1.7134 | -0.00774 | zero within resolution (bound 0.0171 fF) | 2.2406 | 1.8203 | +0.42 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0179 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0182 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=1 | held | 1.7221 | 1.7292 | -0.00717 | zero within resolution (bound 0.0173 fF) | 1.8807 | 1.8806 | +2.83e-05 | zero within resolution (bound 0.0188 fF) | zero within resolution at 0.001 ns (bound 0.0161 fF), 0.002 ns (bound 0.0169 fF), 0.003 ns (bound 0.0173 fF), 0.004 ns (bound 0.0174 fF), 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.018 fF), 0.04 ns (bound 0.018 fF), 0.05 ns (bound 0.0181 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0184 fF), 0.2 ns (bound 0.0187 fF), 0.4 ns (bound 0.0187 fF), 0.8 ns (bound 0.0188 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=0 | held | 1.8976 | 1.8979 | -0.000357 | zero within resolution (bound 0.019 fF) | 1.8968 | 1.8968 | +2.32e-05 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0176 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.018 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.0189 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.019 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=1 | held | 1.9009 | 1.9016 | -0.000617 | zero within resolution (bound 0.019 fF) | 1.8968 | 1.8968 | +1.57e-05 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0177 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.019 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=0 | held | 1.9009 | 1.9016 | -0.000617 | zero within resolution (bound 0.019 fF) | 1.8968 | 1.8968 | +1.57e-05 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0177 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.019 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=1 | held | 1.9045 | 1.9045 | +1.37e-08 | zero within resolution (bound 0.019 fF) | 1.8936 | 1.8936 | +2.72e-10 | zero within resolution (bound 0.0189 fF) | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0174 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.019 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.0189 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF) |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=0 | switching | 1.9661 | 1.9684 | -0.00236 | zero within resolution (bound 0.0197 fF) | 2.1843 | 1.9619 | +0.222 | positive | zero within resolution at 0.001 ns (bound 0.0172 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.0197 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=1 | switching | 1.9702 | 1.9746 | -0.00442 | zero within resolution (bound 0.0197 fF) | 2.1823 | 1.9619 | +0.22 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0173 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.0197 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=0 | switching | 1.9702 | 1.9746 | -0.00442 | zero within resolution (bound 0.0197 fF) | 2.1823 | 1.9619 | +0.22 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0173 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.0197 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=1 | held | 1.8547 | 1.8580 | -0.00333 | zero within resolution (bound 0.0186 fF) | 1.8729 | 1.8729 | +1.21e-06 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0174 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0185 fF), 0.025 ns (bound 0.0185 fF), 0.03 ns (bound 0.0185 fF), 0.035 ns (bound 0.0186 fF), 0.04 ns (bound 0.0186 fF), 0.05 ns (bound 0.0186 fF), 0.06 ns (bound 0.0186 fF), 0.1 ns (bound 0.0186 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0186 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0187 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=0 | held | 1.6991 | 1.6989 | +0.000188 | zero within resolution (bound 0.017 fF) | 1.8678 | 1.8678 | -2.54e-05 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0166 fF), 0.003 ns (bound 0.017 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0178 fF), 0.02 ns (bound 0.018 fF), 0.025 ns (bound 0.0181 fF), 0.03 ns (bound 0.0181 fF), 0.035 ns (bound 0.0182 fF), 0.04 ns (bound 0.0182 fF), 0.05 ns (bound 0.0182 fF), 0.06 ns (bound 0.0183 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=1 | held | 1.6887 | 1.6886 | +8.86e-05 | zero within resolution (bound 0.0169 fF) | 1.8678 | 1.8678 | -1.72e-05 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0165 fF), 0.003 ns (bound 0.0169 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0177 fF), 0.02 ns (bound 0.0179 fF), 0.025 ns (bound 0.018 fF), 0.03 ns (bound 0.0181 fF), 0.035 ns (bound 0.0181 fF), 0.04 ns (bound 0.0181 fF), 0.05 ns (bound 0.0182 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=0 | held | 1.6887 | 1.6886 | +8.86e-05 | zero within resolution (bound 0.0169 fF) | 1.8678 | 1.8678 | -1.72e-05 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0165 fF), 0.003 ns (bound 0.0169 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0177 fF), 0.02 ns (bound 0.0179 fF), 0.025 ns (bound 0.018 fF), 0.03 ns (bound 0.0181 fF), 0.035 ns (bound 0.0181 fF), 0.04 ns (bound 0.0181 fF), 0.05 ns (bound 0.0182 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=1 | held | 1.6723 | 1.6723 | +2.69e-07 | zero within resolution (bound 0.0167 fF) | 1.8678 | 1.8678 | +3.52e-12 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0156 fF), 0.002 ns (bound 0.0163 fF), 0.003 ns (bound 0.0167 fF), 0.004 ns (bound 0.017 fF), 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.018 fF), 0.035 ns (bound 0.018 fF), 0.04 ns (bound 0.0181 fF), 0.05 ns (bound 0.0181 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=0 | switching | 1.7070 | 1.7135 | -0.00653 | zero within resolution (bound 0.0171 fF) | 2.1464 | 1.8106 | +0.336 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0176 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0181 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=1 | switching | 1.7068 | 1.7134 | -0.00656 | zero within resolution (bound 0.0171 fF) | 2.1452 | 1.8203 | +0.325 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0176 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0182 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=0 | switching | 1.7075 | 1.7134 | -0.00589 | zero within resolution (bound 0.0171 fF) | 2.1452 | 1.8203 | +0.325 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0182 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=1 | held | 1.7234 | 1.7292 | -0.00585 | zero within resolution (bound 0.0173 fF) | 1.8807 | 1.8806 | +1.27e-06 | zero within resolution (bound 0.0188 fF) | zero within resolution at 0.001 ns (bound 0.0162 fF), 0.002 ns (bound 0.017 fF), 0.003 ns (bound 0.0173 fF), 0.004 ns (bound 0.0174 fF), 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.0177 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0179 fF), 0.04 ns (bound 0.018 fF), 0.05 ns (bound 0.0181 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0184 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0187 fF), 0.8 ns (bound 0.0188 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=0 | held | 1.5402 | 1.5335 | +0.00669 | zero within resolution (bound 0.0154 fF) | 1.4336 | 1.4333 | +0.000259 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0154 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0154 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0153 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF); positive at 0.06, 0.1, 0.2 ns |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=1 | switching | 1.7613 | 1.7155 | +0.0457 | positive | 2.2727 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0174 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=0 | held | 1.5375 | 1.5371 | +0.000371 | zero within resolution (bound 0.0154 fF) | 1.4338 | 1.4333 | +0.000455 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0155 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0154 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0153 fF), 0.06 ns (bound 0.0153 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=1 | switching | 1.7676 | 1.7217 | +0.0459 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0174 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=0 | held | 1.5375 | 1.5371 | +0.000371 | zero within resolution (bound 0.0154 fF) | 1.4338 | 1.4333 | +0.000455 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0155 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0154 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0153 fF), 0.06 ns (bound 0.0153 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=1 | switching | 1.7676 | 1.7217 | +0.0459 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0174 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=0 | held | 1.2557 | 1.3185 | -0.0628 | negative | 1.3337 | 1.3339 | -0.00013 | zero within resolution (bound 0.0133 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0133 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0133 fF), 20 ns (bound 0.0133 fF) |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=1 | held | 1.2936 | 1.3131 | -0.0195 | negative | 1.3181 | 1.3181 | -3e-05 | zero within resolution (bound 0.0132 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05 ns; zero within resolution at 0.06 ns (bound 0.0131 fF), 0.1 ns (bound 0.0131 fF), 0.2 ns (bound 0.0132 fF), 0.4 ns (bound 0.0132 fF), 0.8 ns (bound 0.0132 fF), 1.5 ns (bound 0.0132 fF), 20 ns (bound 0.0132 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=0 | held | 1.3110 | 1.3715 | -0.0605 | negative | 1.4789 | 1.4791 | -0.000231 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0147 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=1 | switching | 1.6243 | 1.6494 | -0.0251 | negative | 2.2721 | 1.6731 | +0.599 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0167 fF), 0.02 ns (bound 0.0168 fF), 0.025 ns (bound 0.0168 fF), 0.03 ns (bound 0.0169 fF), 0.035 ns (bound 0.0169 fF), 0.04 ns (bound 0.0169 fF), 0.05 ns (bound 0.0169 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=0 | held | 1.2992 | 1.3612 | -0.062 | negative | 1.4787 | 1.4791 | -0.000414 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=1 | switching | 1.5962 | 1.6209 | -0.0247 | negative | 2.2719 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0164 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0165 fF), 0.035 ns (bound 0.0165 fF), 0.04 ns (bound 0.0165 fF), 0.05 ns (bound 0.0165 fF), 0.06 ns (bound 0.0165 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=0 | held | 1.2992 | 1.3612 | -0.062 | negative | 1.4787 | 1.4791 | -0.000414 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=1 | switching | 1.6015 | 1.6209 | -0.0194 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0164 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0165 fF), 0.035 ns (bound 0.0165 fF), 0.04 ns (bound 0.0165 fF), 0.05 ns (bound 0.0165 fF), 0.06 ns (bound 0.0165 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=0 | held | 1.2231 | 1.2463 | -0.0231 | negative | 1.3075 | 1.3074 | +0.000123 | zero within resolution (bound 0.0131 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0127 fF), 0.025 ns (bound 0.0127 fF), 0.03 ns (bound 0.0128 fF), 0.035 ns (bound 0.0128 fF), 0.04 ns (bound 0.0128 fF), 0.05 ns (bound 0.0128 fF), 0.06 ns (bound 0.0129 fF), 0.2 ns (bound 0.0129 fF), 0.4 ns (bound 0.0129 fF), 0.8 ns (bound 0.013 fF), 1.5 ns (bound 0.013 fF), 20 ns (bound 0.0131 fF); positive at 0.1 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=1 | held | 1.5451 | 1.5628 | -0.0177 | negative | 1.3027 | 1.3026 | +6.69e-05 | zero within resolution (bound 0.013 fF) | negative at 0.001, 0.002, 0.003 ns; zero within resolution at 0.004 ns (bound 0.0156 fF), 0.01 ns (bound 0.0156 fF), 0.02 ns (bound 0.0154 fF), 0.025 ns (bound 0.0154 fF), 0.03 ns (bound 0.0153 fF), 0.035 ns (bound 0.0152 fF), 0.04 ns (bound 0.0152 fF), 0.05 ns (bound 0.0151 fF), 0.06 ns (bound 0.015 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0144 fF), 0.4 ns (bound 0.014 fF), 0.8 ns (bound 0.0138 fF), 1.5 ns (bound 0.0136 fF), 20 ns (bound 0.013 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=0 | held | 1.9116 | 1.8979 | +0.0137 | zero within resolution (bound 0.019 fF) | 1.8970 | 1.8968 | +0.000183 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0176 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.018 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.0191 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.0191 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=1 | switching | 1.9880 | 1.9684 | +0.0196 | zero within resolution (bound 0.0198 fF) | 2.2334 | 1.9619 | +0.272 | positive | zero within resolution at 0.001 ns (bound 0.0172 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF), 0.035 ns (bound 0.0198 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=0 | held | 1.9133 | 1.9016 | +0.0117 | zero within resolution (bound 0.0191 fF) | 1.8971 | 1.8968 | +0.000334 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0177 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0191 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.0191 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF); positive at 0.1, 0.2 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=1 | switching | 1.9956 | 1.9746 | +0.0209 | positive | 2.2336 | 1.9619 | +0.272 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0173 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=0 | held | 1.9133 | 1.9016 | +0.0117 | zero within resolution (bound 0.0191 fF) | 1.8971 | 1.8968 | +0.000334 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0177 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0191 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.0191 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF); positive at 0.1, 0.2 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=1 | switching | 1.9956 | 1.9746 | +0.0209 | positive | 2.2336 | 1.9619 | +0.272 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0173 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=0 | held | 1.3183 | 1.3185 | -0.000181 | zero within resolution (bound 0.0132 fF) | 1.3339 | 1.3339 | +1.53e-08 | zero within resolution (bound 0.0133 fF) | zero within resolution at 0.001 ns (bound 0.0114 fF), 0.002 ns (bound 0.0116 fF), 0.003 ns (bound 0.0117 fF), 0.004 ns (bound 0.0118 fF), 0.01 ns (bound 0.0125 fF), 0.02 ns (bound 0.013 fF), 0.025 ns (bound 0.0131 fF), 0.03 ns (bound 0.0131 fF), 0.035 ns (bound 0.0132 fF), 0.04 ns (bound 0.0132 fF), 0.05 ns (bound 0.0132 fF), 0.06 ns (bound 0.0133 fF), 0.1 ns (bound 0.0133 fF), 0.2 ns (bound 0.0133 fF), 0.4 ns (bound 0.0133 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0133 fF), 20 ns (bound 0.0133 fF) |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=1 | held | 1.3082 | 1.3131 | -0.0049 | zero within resolution (bound 0.0131 fF) | 1.3181 | 1.3181 | +3.33e-06 | zero within resolution (bound 0.0132 fF) | zero within resolution at 0.001 ns (bound 0.0119 fF), 0.002 ns (bound 0.0122 fF), 0.003 ns (bound 0.0124 fF), 0.004 ns (bound 0.0126 fF), 0.01 ns (bound 0.0129 fF), 0.02 ns (bound 0.013 fF), 0.025 ns (bound 0.0131 fF), 0.03 ns (bound 0.0131 fF), 0.035 ns (bound 0.0131 fF), 0.04 ns (bound 0.0131 fF), 0.05 ns (bound 0.0131 fF), 0.06 ns (bound 0.0131 fF), 0.1 ns (bound 0.0132 fF), 0.2 ns (bound 0.0132 fF), 0.4 ns (bound 0.0132 fF), 0.8 ns (bound 0.0132 fF), 1.5 ns (bound 0.0132 fF), 20 ns (bound 0.0132 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=0 | held | 1.6674 | 1.6989 | -0.0315 | negative | 1.8677 | 1.8678 | -0.000182 | zero within resolution (bound 0.0187 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=1 | switching | 1.6334 | 1.6494 | -0.016 | zero within resolution (bound 0.0164 fF) | 2.1766 | 1.6731 | +0.503 | positive | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.0162 fF), 0.003 ns (bound 0.0164 fF), 0.02 ns (bound 0.0168 fF), 0.025 ns (bound 0.0168 fF), 0.03 ns (bound 0.0168 fF), 0.035 ns (bound 0.0168 fF), 0.04 ns (bound 0.0168 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF); negative at 0.004, 0.01 ns; positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=0 | held | 1.6564 | 1.6886 | -0.0321 | negative | 1.8675 | 1.8678 | -0.000331 | zero within resolution (bound 0.0187 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0184 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=1 | switching | 1.6051 | 1.6209 | -0.0158 | zero within resolution (bound 0.0161 fF) | 2.1764 | 1.6249 | +0.552 | positive | zero within resolution at 0.001 ns (bound 0.0153 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0161 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); negative at 0.004, 0.01 ns; positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=0 | held | 1.6564 | 1.6886 | -0.0321 | negative | 1.8675 | 1.8678 | -0.000331 | zero within resolution (bound 0.0187 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0184 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=1 | switching | 1.6068 | 1.6209 | -0.0141 | zero within resolution (bound 0.0161 fF) | 2.1764 | 1.6249 | +0.552 | positive | zero within resolution at 0.001 ns (bound 0.0153 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0161 fF), 0.004 ns (bound 0.0162 fF), 0.01 ns (bound 0.0164 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF), 0.1 ns (bound 0.0164 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=0 | held | 1.2456 | 1.2463 | -0.000666 | zero within resolution (bound 0.0125 fF) | 1.3074 | 1.3074 | -4.34e-08 | zero within resolution (bound 0.0131 fF) | zero within resolution at 0.001 ns (bound 0.0121 fF), 0.002 ns (bound 0.0123 fF), 0.003 ns (bound 0.0125 fF), 0.004 ns (bound 0.0125 fF), 0.01 ns (bound 0.0127 fF), 0.02 ns (bound 0.0127 fF), 0.025 ns (bound 0.0127 fF), 0.03 ns (bound 0.0127 fF), 0.035 ns (bound 0.0128 fF), 0.04 ns (bound 0.0128 fF), 0.05 ns (bound 0.0128 fF), 0.06 ns (bound 0.0128 fF), 0.1 ns (bound 0.0128 fF), 0.2 ns (bound 0.0129 fF), 0.4 ns (bound 0.0129 fF), 0.8 ns (bound 0.0129 fF), 1.5 ns (bound 0.013 fF), 20 ns (bound 0.0131 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=1 | held | 1.5494 | 1.5628 | -0.0134 | zero within resolution (bound 0.0156 fF) | 1.3027 | 1.3026 | +3.18e-05 | zero within resolution (bound 0.013 fF) | zero within resolution at 0.001 ns (bound 0.0149 fF), 0.002 ns (bound 0.0154 fF), 0.003 ns (bound 0.0156 fF), 0.004 ns (bound 0.0156 fF), 0.01 ns (bound 0.0155 fF), 0.02 ns (bound 0.0154 fF), 0.025 ns (bound 0.0153 fF), 0.03 ns (bound 0.0152 fF), 0.035 ns (bound 0.0152 fF), 0.04 ns (bound 0.0151 fF), 0.05 ns (bound 0.015 fF), 0.06 ns (bound 0.0149 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0143 fF), 0.4 ns (bound 0.014 fF), 0.8 ns (bound 0.0138 fF), 1.5 ns (bound 0.0136 fF), 20 ns (bound 0.013 fF) |
| xor2_1 | A | rise | B=0 | switching | 3.7894 | 3.7888 | +0.000592 | zero within resolution (bound 0.0379 fF) | 4.1162 | 4.1411 | -0.0249 | zero within resolution (bound 0.0413 fF) | zero within resolution at 0.001 ns (bound 0.0335 fF), 0.002 ns (bound 0.0345 fF), 0.003 ns (bound 0.035 fF), 0.004 ns (bound 0.0354 fF), 0.01 ns (bound 0.0367 fF), 0.02 ns (bound 0.0375 fF), 0.025 ns (bound 0.0377 fF), 0.03 ns (bound 0.0378 fF), 0.035 ns (bound 0.0379 fF), 0.04 ns (bound 0.038 fF), 0.05 ns (bound 0.0382 fF), 0.06 ns (bound 0.0384 fF), 0.1 ns (bound 0.0395 fF), 0.2 ns (bound 0.0413 fF), 0.4 ns (bound 0.0413 fF), 0.8 ns (bound 0.0412 fF), 1.5 ns (bound 0.0412 fF), 20 ns (bound 0.0413 fF) |
| xor2_1 | A | rise | B=1 | switching | 3.8040 | 3.8044 | -0.000403 | zero within resolution (bound 0.038 fF) | 4.0521 | 3.8312 | +0.221 | positive | zero within resolution at 0.001 ns (bound 0.0323 fF), 0.002 ns (bound 0.0335 fF), 0.003 ns (bound 0.0343 fF), 0.004 ns (bound 0.0348 fF), 0.01 ns (bound 0.0368 fF), 0.02 ns (bound 0.0378 fF), 0.025 ns (bound 0.0379 fF), 0.03 ns (bound 0.038 fF), 0.035 ns (bound 0.038 fF), 0.04 ns (bound 0.0381 fF), 0.05 ns (bound 0.0381 fF), 0.06 ns (bound 0.0381 fF), 0.1 ns (bound 0.0382 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | A | fall | B=0 | switching | 3.3313 | 3.3347 | -0.00338 | zero within resolution (bound 0.0333 fF) | 4.1117 | 4.1117 | -1.13e-05 | zero within resolution (bound 0.0411 fF) | zero within resolution at 0.001 ns (bound 0.0316 fF), 0.002 ns (bound 0.0327 fF), 0.003 ns (bound 0.0333 fF), 0.004 ns (bound 0.0337 fF), 0.01 ns (bound 0.0346 fF), 0.02 ns (bound 0.0352 fF), 0.025 ns (bound 0.0354 fF), 0.03 ns (bound 0.0356 fF), 0.035 ns (bound 0.0357 fF), 0.04 ns (bound 0.0358 fF), 0.05 ns (bound 0.0359 fF), 0.06 ns (bound 0.036 fF), 0.1 ns (bound 0.0365 fF), 0.2 ns (bound 0.0372 fF), 0.4 ns (bound 0.0383 fF), 0.8 ns (bound 0.0402 fF), 1.5 ns (bound 0.041 fF), 20 ns (bound 0.0411 fF) |
| xor2_1 | A | fall | B=1 | switching | 3.3888 | 3.3973 | -0.00846 | zero within resolution (bound 0.0339 fF) | 4.0290 | 3.7041 | +0.325 | positive | zero within resolution at 0.001 ns (bound 0.0321 fF), 0.002 ns (bound 0.0334 fF), 0.003 ns (bound 0.0339 fF), 0.004 ns (bound 0.0342 fF), 0.01 ns (bound 0.0347 fF), 0.02 ns (bound 0.035 fF), 0.025 ns (bound 0.0352 fF), 0.03 ns (bound 0.0353 fF), 0.035 ns (bound 0.0355 fF), 0.04 ns (bound 0.0356 fF), 0.05 ns (bound 0.0359 fF), 0.06 ns (bound 0.0361 fF), 0.1 ns (bound 0.0366 fF), 0.2 ns (bound 0.0369 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | B | rise | A=0 | switching | 3.8828 | 3.8991 | -0.0163 | zero within resolution (bound 0.0389 fF) | 3.4342 | 4.1914 | -0.757 | negative | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.2, 0.4, 0.8, 1.5, 20 ns; zero within resolution at 0.025 ns (bound 0.0383 fF), 0.03 ns (bound 0.0386 fF), 0.035 ns (bound 0.0389 fF), 0.04 ns (bound 0.0392 fF), 0.05 ns (bound 0.0396 fF), 0.06 ns (bound 0.0401 fF), 0.1 ns (bound 0.0417 fF) |
| xor2_1 | B | rise | A=1 | switching | 3.0527 | 3.0302 | +0.0225 | zero within resolution (bound 0.0304 fF) | 3.5342 | 3.0067 | +0.528 | positive | zero within resolution at 0.001 ns (bound 0.0275 fF), 0.002 ns (bound 0.0284 fF), 0.003 ns (bound 0.029 fF), 0.004 ns (bound 0.0294 fF), 0.01 ns (bound 0.0303 fF), 0.02 ns (bound 0.0304 fF), 0.025 ns (bound 0.0304 fF), 0.03 ns (bound 0.0304 fF), 0.035 ns (bound 0.0304 fF), 0.04 ns (bound 0.0304 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=0 | switching | 2.8389 | 2.8578 | -0.019 | zero within resolution (bound 0.0285 fF) | 3.3308 | 3.7509 | -0.42 | negative | zero within resolution at 0.001 ns (bound 0.0272 fF), 0.002 ns (bound 0.0281 fF), 0.003 ns (bound 0.0285 fF), 0.004 ns (bound 0.0288 fF), 0.01 ns (bound 0.0297 fF), 0.02 ns (bound 0.0304 fF), 0.025 ns (bound 0.0306 fF), 0.03 ns (bound 0.0307 fF), 0.035 ns (bound 0.0308 fF), 0.04 ns (bound 0.0309 fF), 0.05 ns (bound 0.031 fF), 0.06 ns (bound 0.0312 fF), 0.1 ns (bound 0.0316 fF), 0.2 ns (bound 0.0324 fF), 0.4 ns (bound 0.0335 fF); negative at 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=1 | switching | 3.1355 | 3.1483 | -0.0128 | zero within resolution (bound 0.0314 fF) | 3.5370 | 3.1167 | +0.42 | positive | zero within resolution at 0.001 ns (bound 0.03 fF), 0.002 ns (bound 0.031 fF), 0.003 ns (bound 0.0314 fF), 0.004 ns (bound 0.0316 fF), 0.01 ns (bound 0.032 fF), 0.02 ns (bound 0.0321 fF), 0.025 ns (bound 0.0321 fF), 0.03 ns (bound 0.0322 fF), 0.035 ns (bound 0.0322 fF), 0.04 ns (bound 0.0322 fF), 0.05 ns (bound 0.0323 fF), 0.06 ns (bound 0.0323 fF), 0.1 ns (bound 0.0324 fF), 0.2 ns (bound 0.0323 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | rise | TE=0,Z=0 | held | 1.1837 | 1.3125 | -0.129 | negative | 1.1927 | 1.3278 | -0.135 | negative | negative at all 18 slews |
| einvp_1 | A | rise | TE=0,Z=1 | held | 1.4342 | 1.4709 | -0.0367 | negative | 1.4152 | 1.4246 | -0.00938 | zero within resolution (bound 0.0142 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0143 fF), 1.5 ns (bound 0.0143 fF), 20 ns (bound 0.0142 fF) |
| einvp_1 | A | rise | TE=1 | switching | 1.7749 | 1.7230 | +0.052 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | fall | TE=0,Z=0 | held | 1.3496 | 1.3848 | -0.0352 | negative | 1.2642 | 1.2850 | -0.0209 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=0,Z=1 | held | 1.2044 | 1.2872 | -0.0828 | negative | 1.2822 | 1.4836 | -0.201 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=1 | switching | 1.5507 | 1.5779 | -0.0272 | negative | 2.2719 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0163 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | rise | A=0,Z=0 | switching | 1.9181 | 1.9181 | +1.97e-08 | zero within resolution (bound 0.0192 fF) | 2.0810 | 2.0810 | +1.22e-06 | zero within resolution (bound 0.0208 fF) | zero within resolution at 0.001 ns (bound 0.0152 fF), 0.002 ns (bound 0.0156 fF), 0.003 ns (bound 0.0158 fF), 0.004 ns (bound 0.0161 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0187 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0199 fF), 0.1 ns (bound 0.0207 fF), 0.2 ns (bound 0.0209 fF), 0.4 ns (bound 0.0208 fF), 0.8 ns (bound 0.0208 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0208 fF) |
| einvp_1 | TE | rise | A=0,Z=1 | switching | 1.9193 | 1.9193 | +3.41e-05 | zero within resolution (bound 0.0192 fF) | 2.0843 | 2.0843 | -1.42e-08 | zero within resolution (bound 0.0208 fF) | zero within resolution at 0.001 ns (bound 0.0152 fF), 0.002 ns (bound 0.0156 fF), 0.003 ns (bound 0.0158 fF), 0.004 ns (bound 0.0161 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0187 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0198 fF), 0.1 ns (bound 0.0206 fF), 0.2 ns (bound 0.0209 fF), 0.4 ns (bound 0.0209 fF), 0.8 ns (bound 0.0209 fF), 1.5 ns (bound 0.0209 fF), 20 ns (bound 0.0208 fF) |
| einvp_1 | TE | rise | A=1,Z=0 | switching | 1.9047 | 1.9127 | -0.00791 | zero within resolution (bound 0.0191 fF) | 2.0672 | 2.0654 | +0.0018 | zero within resolution (bound 0.0207 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0163 fF), 0.003 ns (bound 0.0166 fF), 0.004 ns (bound 0.0168 fF), 0.01 ns (bound 0.0178 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0187 fF), 0.03 ns (bound 0.0189 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0195 fF), 0.06 ns (bound 0.0197 fF), 0.1 ns (bound 0.0205 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0207 fF) |
| einvp_1 | TE | rise | A=1,Z=1 | switching | 1.9886 | 1.9881 | +0.000519 | zero within resolution (bound 0.0199 fF) | 2.2940 | 2.1493 | +0.145 | positive | zero within resolution at 0.001 ns (bound 0.015 fF), 0.002 ns (bound 0.0155 fF), 0.003 ns (bound 0.0158 fF), 0.004 ns (bound 0.0161 fF), 0.01 ns (bound 0.0177 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0199 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.0203 fF), 0.06 ns (bound 0.0206 fF), 0.1 ns (bound 0.0213 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | fall | A=0 | switching | 1.6638 | 1.6638 | +1.33e-05 | zero within resolution (bound 0.0166 fF) | 2.0552 | 2.0552 | +4.01e-07 | zero within resolution (bound 0.0206 fF) | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0164 fF), 0.003 ns (bound 0.0166 fF), 0.004 ns (bound 0.0168 fF), 0.01 ns (bound 0.0171 fF), 0.02 ns (bound 0.0173 fF), 0.025 ns (bound 0.0174 fF), 0.03 ns (bound 0.0174 fF), 0.035 ns (bound 0.0174 fF), 0.04 ns (bound 0.0175 fF), 0.05 ns (bound 0.0175 fF), 0.06 ns (bound 0.0176 fF), 0.1 ns (bound 0.0178 fF), 0.2 ns (bound 0.0183 fF), 0.4 ns (bound 0.0192 fF), 0.8 ns (bound 0.0204 fF), 1.5 ns (bound 0.0204 fF), 20 ns (bound 0.0206 fF) |
| einvp_1 | TE | fall | A=1 | switching | 1.7389 | 1.7460 | -0.00711 | zero within resolution (bound 0.0174 fF) | 2.0639 | 2.0653 | -0.00139 | zero within resolution (bound 0.0206 fF) | zero within resolution at 0.001 ns (bound 0.0167 fF), 0.002 ns (bound 0.0172 fF), 0.003 ns (bound 0.0174 fF), 0.004 ns (bound 0.0175 fF), 0.01 ns (bound 0.0177 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0179 fF), 0.04 ns (bound 0.0179 fF), 0.05 ns (bound 0.0179 fF), 0.06 ns (bound 0.018 fF), 0.1 ns (bound 0.0181 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0196 fF), 0.8 ns (bound 0.0206 fF), 1.5 ns (bound 0.0206 fF), 20 ns (bound 0.0206 fF) |
| inv_2 | A | rise | - | switching | 3.8303 | 3.5905 | +0.24 | positive | 4.5452 | 3.5811 | +0.964 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0362 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.3493 | 3.4670 | -0.118 | negative | 4.5444 | 3.5111 | +1.03 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.035 fF), 0.025 ns (bound 0.0351 fF), 0.03 ns (bound 0.0351 fF), 0.035 ns (bound 0.0352 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.5684 | 1.5668 | +0.00164 | zero within resolution (bound 0.0157 fF) | 1.8172 | 1.8172 | +4.42e-06 | zero within resolution (bound 0.0182 fF) | zero within resolution at 0.001 ns (bound 0.0135 fF), 0.002 ns (bound 0.0136 fF), 0.003 ns (bound 0.0137 fF), 0.004 ns (bound 0.0139 fF), 0.01 ns (bound 0.0145 fF), 0.02 ns (bound 0.0151 fF), 0.025 ns (bound 0.0153 fF), 0.03 ns (bound 0.0155 fF), 0.035 ns (bound 0.0157 fF), 0.04 ns (bound 0.0159 fF), 0.05 ns (bound 0.0162 fF), 0.06 ns (bound 0.0165 fF), 0.1 ns (bound 0.0177 fF), 0.2 ns (bound 0.0183 fF), 0.4 ns (bound 0.0182 fF), 0.8 ns (bound 0.0182 fF), 1.5 ns (bound 0.0182 fF), 20 ns (bound 0.0182 fF) |
| buf_1 | A | fall | - | switching | 1.3221 | 1.3244 | -0.0023 | zero within resolution (bound 0.0132 fF) | 1.8168 | 1.8169 | -5.37e-05 | zero within resolution (bound 0.0182 fF) | zero within resolution at 0.001 ns (bound 0.0127 fF), 0.002 ns (bound 0.0131 fF), 0.003 ns (bound 0.0132 fF), 0.004 ns (bound 0.0133 fF), 0.01 ns (bound 0.0137 fF), 0.02 ns (bound 0.0139 fF), 0.025 ns (bound 0.014 fF), 0.03 ns (bound 0.0141 fF), 0.035 ns (bound 0.0141 fF), 0.04 ns (bound 0.0142 fF), 0.05 ns (bound 0.0143 fF), 0.06 ns (bound 0.0144 fF), 0.1 ns (bound 0.0148 fF), 0.2 ns (bound 0.0157 fF), 0.8 ns (bound 0.0181 fF), 1.5 ns (bound 0.0182 fF), 20 ns (bound 0.0182 fF); negative at 0.4 ns |
| nand2_1 | A | rise | B=0 | held | 1.5297 | 1.5225 | +0.0072 | zero within resolution (bound 0.0153 fF) | 1.4334 | 1.4333 | +7.19e-05 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0155 fF), 0.02 ns (bound 0.0154 fF), 0.025 ns (bound 0.0153 fF), 0.03 ns (bound 0.0153 fF), 0.035 ns (bound 0.0153 fF), 0.04 ns (bound 0.0152 fF), 0.05 ns (bound 0.0152 fF), 0.06 ns (bound 0.0152 fF), 0.1 ns (bound 0.015 fF), 0.2 ns (bound 0.0149 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| nand2_1 | A | rise | B=1 | switching | 1.7421 | 1.7009 | +0.0411 | positive | 2.2725 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0171 fF), 0.02 ns (bound 0.0171 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.3629 | 1.4166 | -0.0537 | negative | 1.4791 | 1.4791 | -6.18e-05 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| nand2_1 | A | fall | B=1 | switching | 1.7044 | 1.7324 | -0.028 | negative | 2.2723 | 1.7556 | +0.517 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0176 fF), 0.04 ns (bound 0.0176 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 1.8961 | 1.8870 | +0.00914 | zero within resolution (bound 0.0189 fF) | 1.8968 | 1.8968 | +4.31e-05 | zero within resolution (bound 0.019 fF) | negative at 0.001 ns; zero within resolution at 0.002 ns (bound 0.018 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.0179 fF), 0.01 ns (bound 0.0183 fF), 0.02 ns (bound 0.0188 fF), 0.025 ns (bound 0.0188 fF), 0.03 ns (bound 0.0189 fF), 0.035 ns (bound 0.0189 fF), 0.04 ns (bound 0.0189 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| nand2_1 | B | rise | A=1 | switching | 1.9677 | 1.9538 | +0.0138 | zero within resolution (bound 0.0196 fF) | 2.2333 | 1.9619 | +0.271 | positive | negative at 0.001 ns; zero within resolution at 0.002 ns (bound 0.018 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0187 fF), 0.02 ns (bound 0.0194 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0196 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 1.7159 | 1.7440 | -0.0281 | negative | 1.8678 | 1.8679 | -4.78e-05 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.016 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0183 fF), 0.1 ns (bound 0.0184 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF); negative at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns |
| nand2_1 | B | fall | A=1 | switching | 1.7151 | 1.7324 | -0.0174 | negative | 2.1768 | 1.7556 | +0.421 | positive | zero within resolution at 0.001 ns (bound 0.0162 fF), 0.002 ns (bound 0.017 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0175 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0176 fF), 0.04 ns (bound 0.0176 fF), 0.05 ns (bound 0.0176 fF), 0.06 ns (bound 0.0176 fF); negative at 0.003, 0.004, 0.01 ns; positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hd, extracted

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 18.4296 | 16.2336 | +2.2 | positive | 21.4345 | 16.1958 | +5.24 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.163 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 14.4526 | 15.7434 | -1.29 | negative | 21.4308 | 15.9161 | +5.51 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.159 fF), 0.03 ns (bound 0.159 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=0 | switching | 2.1027 | 2.0660 | +0.0367 | positive | 2.6835 | 2.0367 | +0.647 | positive | negative at 0.001, 0.002, 0.003 ns; zero within resolution at 0.004 ns (bound 0.0206 fF), 0.01 ns (bound 0.0208 fF), 0.02 ns (bound 0.0208 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=1 | held | 1.8921 | 1.8929 | -0.000804 | zero within resolution (bound 0.0189 fF) | 1.7529 | 1.7518 | +0.00103 | zero within resolution (bound 0.0175 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0193 fF), 0.02 ns (bound 0.0191 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.0189 fF), 0.04 ns (bound 0.0189 fF), 0.05 ns (bound 0.0188 fF), 0.06 ns (bound 0.0187 fF), 1.5 ns (bound 0.0179 fF), 20 ns (bound 0.0175 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| mux2i_1 | A0 | rise | A1=1,S=0 | switching | 2.1071 | 2.0660 | +0.0412 | positive | 2.6835 | 2.0367 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0207 fF), 0.02 ns (bound 0.0208 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=1,S=1 | held | 1.5918 | 1.6532 | -0.0614 | negative | 1.6752 | 1.6753 | -0.00015 | zero within resolution (bound 0.0168 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0166 fF), 0.4 ns (bound 0.0167 fF), 0.8 ns (bound 0.0167 fF), 1.5 ns (bound 0.0167 fF), 20 ns (bound 0.0168 fF) |
| mux2i_1 | A0 | fall | A1=0,S=0 | switching | 1.9407 | 1.9698 | -0.0291 | negative | 2.6824 | 1.9670 | +0.715 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.02 fF), 0.025 ns (bound 0.02 fF), 0.03 ns (bound 0.02 fF), 0.035 ns (bound 0.02 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.02 fF), 0.06 ns (bound 0.02 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=0,S=1 | held | 1.6373 | 1.7001 | -0.0628 | negative | 1.8516 | 1.8525 | -0.000896 | zero within resolution (bound 0.0185 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0184 fF), 20 ns (bound 0.0185 fF) |
| mux2i_1 | A0 | fall | A1=1,S=0 | switching | 1.9459 | 1.9698 | -0.024 | negative | 2.6823 | 1.9670 | +0.715 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.02 fF), 0.025 ns (bound 0.02 fF), 0.03 ns (bound 0.02 fF), 0.035 ns (bound 0.02 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.02 fF), 0.06 ns (bound 0.02 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=1,S=1 | held | 1.8598 | 1.8887 | -0.0289 | negative | 1.6262 | 1.6259 | +0.000242 | zero within resolution (bound 0.0163 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.0188 fF), 0.03 ns (bound 0.0188 fF), 0.035 ns (bound 0.0187 fF), 0.04 ns (bound 0.0187 fF), 0.05 ns (bound 0.0186 fF), 0.06 ns (bound 0.0186 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0179 fF), 0.4 ns (bound 0.0175 fF), 0.8 ns (bound 0.0172 fF), 1.5 ns (bound 0.0169 fF), 20 ns (bound 0.0163 fF) |
| mux2i_1 | A1 | rise | A0=0,S=0 | held | 2.0022 | 2.0141 | -0.0119 | zero within resolution (bound 0.0201 fF) | 1.8895 | 1.8884 | +0.00113 | zero within resolution (bound 0.0189 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns; zero within resolution at 0.03 ns (bound 0.0201 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.02 fF), 0.06 ns (bound 0.0199 fF), 1.5 ns (bound 0.0192 fF), 20 ns (bound 0.0189 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| mux2i_1 | A1 | rise | A0=0,S=1 | switching | 2.2351 | 2.1973 | +0.0378 | positive | 2.9999 | 2.1648 | +0.835 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0222 fF), 0.025 ns (bound 0.0222 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | rise | A0=1,S=0 | held | 1.7107 | 1.7766 | -0.066 | negative | 1.7971 | 1.7972 | -0.000159 | zero within resolution (bound 0.018 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0179 fF), 0.4 ns (bound 0.0179 fF), 0.8 ns (bound 0.0179 fF), 1.5 ns (bound 0.018 fF), 20 ns (bound 0.018 fF) |
| mux2i_1 | A1 | rise | A0=1,S=1 | switching | 2.2401 | 2.1945 | +0.0456 | positive | 2.9362 | 2.1618 | +0.774 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0221 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=0,S=0 | held | 1.7185 | 1.7985 | -0.08 | negative | 1.9825 | 1.9834 | -0.00095 | zero within resolution (bound 0.0198 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0198 fF), 20 ns (bound 0.0198 fF) |
| mux2i_1 | A1 | fall | A0=0,S=1 | switching | 2.0192 | 2.0557 | -0.0365 | negative | 3.0190 | 2.0937 | +0.925 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0211 fF), 0.06 ns (bound 0.0211 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=1,S=0 | held | 1.9103 | 1.9436 | -0.0334 | negative | 1.7615 | 1.7613 | +0.000196 | zero within resolution (bound 0.0176 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0194 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0183 fF), 1.5 ns (bound 0.0181 fF), 20 ns (bound 0.0176 fF) |
| mux2i_1 | A1 | fall | A0=1,S=1 | switching | 2.0259 | 2.0568 | -0.0309 | negative | 2.9325 | 2.0944 | +0.838 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0211 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0211 fF), 0.06 ns (bound 0.0211 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=0,A1=0 | held | 4.5573 | 4.5618 | -0.00449 | zero within resolution (bound 0.0456 fF) | 5.1677 | 5.1677 | +6.42e-05 | zero within resolution (bound 0.0517 fF) | zero within resolution at 0.001 ns (bound 0.0417 fF), 0.002 ns (bound 0.0421 fF), 0.003 ns (bound 0.0423 fF), 0.004 ns (bound 0.0425 fF), 0.01 ns (bound 0.0434 fF), 0.02 ns (bound 0.0445 fF), 0.025 ns (bound 0.0449 fF), 0.03 ns (bound 0.0453 fF), 0.035 ns (bound 0.0456 fF), 0.04 ns (bound 0.0459 fF), 0.05 ns (bound 0.0465 fF), 0.06 ns (bound 0.047 fF), 0.1 ns (bound 0.0487 fF), 0.2 ns (bound 0.0517 fF), 0.4 ns (bound 0.0518 fF), 0.8 ns (bound 0.0517 fF), 1.5 ns (bound 0.0517 fF), 20 ns (bound 0.0517 fF) |
| mux2i_1 | S | rise | A0=0,A1=1 | switching | 4.6220 | 4.6275 | -0.00544 | zero within resolution (bound 0.0462 fF) | 5.4895 | 5.2432 | +0.246 | positive | zero within resolution at 0.001 ns (bound 0.0415 fF), 0.002 ns (bound 0.042 fF), 0.003 ns (bound 0.0421 fF), 0.004 ns (bound 0.0423 fF), 0.01 ns (bound 0.0434 fF), 0.02 ns (bound 0.0448 fF), 0.025 ns (bound 0.0454 fF), 0.03 ns (bound 0.0458 fF), 0.035 ns (bound 0.0462 fF), 0.04 ns (bound 0.0466 fF), 0.05 ns (bound 0.0473 fF), 0.06 ns (bound 0.0478 fF), 0.1 ns (bound 0.0497 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=1,A1=0 | switching | 4.5383 | 4.5379 | +0.000447 | zero within resolution (bound 0.0454 fF) | 5.1602 | 5.1603 | -8.85e-06 | zero within resolution (bound 0.0516 fF) | zero within resolution at 0.001 ns (bound 0.0416 fF), 0.002 ns (bound 0.0419 fF), 0.003 ns (bound 0.042 fF), 0.004 ns (bound 0.0422 fF), 0.01 ns (bound 0.043 fF), 0.02 ns (bound 0.0442 fF), 0.025 ns (bound 0.0446 fF), 0.03 ns (bound 0.045 fF), 0.035 ns (bound 0.0454 fF), 0.04 ns (bound 0.0457 fF), 0.05 ns (bound 0.0463 fF), 0.06 ns (bound 0.0469 fF), 0.1 ns (bound 0.0487 fF), 0.2 ns (bound 0.0517 fF), 0.4 ns (bound 0.0518 fF), 0.8 ns (bound 0.0517 fF), 1.5 ns (bound 0.0516 fF), 20 ns (bound 0.0516 fF) |
| mux2i_1 | S | rise | A0=1,A1=1 | held | 4.5374 | 4.5390 | -0.00163 | zero within resolution (bound 0.0454 fF) | 5.1525 | 5.1525 | -4.87e-06 | zero within resolution (bound 0.0515 fF) | zero within resolution at 0.001 ns (bound 0.0418 fF), 0.002 ns (bound 0.0423 fF), 0.003 ns (bound 0.0424 fF), 0.004 ns (bound 0.0426 fF), 0.01 ns (bound 0.0434 fF), 0.02 ns (bound 0.0444 fF), 0.025 ns (bound 0.0447 fF), 0.03 ns (bound 0.0451 fF), 0.035 ns (bound 0.0454 fF), 0.04 ns (bound 0.0457 fF), 0.05 ns (bound 0.0463 fF), 0.06 ns (bound 0.0468 fF), 0.1 ns (bound 0.0487 fF), 0.2 ns (bound 0.0516 fF), 0.4 ns (bound 0.0518 fF), 0.8 ns (bound 0.0517 fF), 1.5 ns (bound 0.0516 fF), 20 ns (bound 0.0515 fF) |
| mux2i_1 | S | fall | A0=0,A1=0 | held | 4.0567 | 4.0567 | -8.64e-05 | zero within resolution (bound 0.0406 fF) | 5.1498 | 5.1498 | -7.03e-05 | zero within resolution (bound 0.0515 fF) | zero within resolution at 0.001 ns (bound 0.0392 fF), 0.002 ns (bound 0.0401 fF), 0.003 ns (bound 0.0406 fF), 0.004 ns (bound 0.0409 fF), 0.01 ns (bound 0.0417 fF), 0.02 ns (bound 0.0424 fF), 0.025 ns (bound 0.0426 fF), 0.03 ns (bound 0.0428 fF), 0.035 ns (bound 0.0429 fF), 0.04 ns (bound 0.043 fF), 0.05 ns (bound 0.0433 fF), 0.06 ns (bound 0.0435 fF), 0.1 ns (bound 0.0442 fF), 0.2 ns (bound 0.0457 fF), 0.4 ns (bound 0.0481 fF), 0.8 ns (bound 0.0513 fF), 1.5 ns (bound 0.0516 fF), 20 ns (bound 0.0515 fF) |
| mux2i_1 | S | fall | A0=0,A1=1 | switching | 4.0507 | 4.0544 | -0.00368 | zero within resolution (bound 0.0405 fF) | 5.4647 | 5.1172 | +0.348 | positive | zero within resolution at 0.001 ns (bound 0.0392 fF), 0.002 ns (bound 0.0401 fF), 0.003 ns (bound 0.0405 fF), 0.004 ns (bound 0.0408 fF), 0.01 ns (bound 0.0414 fF), 0.02 ns (bound 0.0419 fF), 0.025 ns (bound 0.0421 fF), 0.03 ns (bound 0.0422 fF), 0.035 ns (bound 0.0424 fF), 0.04 ns (bound 0.0425 fF), 0.05 ns (bound 0.0427 fF), 0.06 ns (bound 0.0429 fF), 0.1 ns (bound 0.0438 fF), 0.2 ns (bound 0.0455 fF), 0.4 ns (bound 0.048 fF); positive at 0.8, 1.5, 20 ns |
| mux2i_1 | S | fall | A0=1,A1=0 | switching | 4.0368 | 4.0369 | -9.37e-05 | zero within resolution (bound 0.0404 fF) | 5.1522 | 5.1523 | -8.37e-06 | zero within resolution (bound 0.0515 fF) | zero within resolution at 0.001 ns (bound 0.0391 fF), 0.002 ns (bound 0.04 fF), 0.003 ns (bound 0.0404 fF), 0.004 ns (bound 0.0406 fF), 0.01 ns (bound 0.0414 fF), 0.02 ns (bound 0.042 fF), 0.025 ns (bound 0.0422 fF), 0.03 ns (bound 0.0423 fF), 0.035 ns (bound 0.0425 fF), 0.04 ns (bound 0.0426 fF), 0.05 ns (bound 0.0429 fF), 0.06 ns (bound 0.0431 fF), 0.1 ns (bound 0.044 fF), 0.2 ns (bound 0.0457 fF), 0.4 ns (bound 0.048 fF), 0.8 ns (bound 0.0511 fF), 1.5 ns (bound 0.0515 fF), 20 ns (bound 0.0515 fF) |
| mux2i_1 | S | fall | A0=1,A1=1 | held | 4.0780 | 4.0823 | -0.0043 | zero within resolution (bound 0.0408 fF) | 5.1580 | 5.1580 | +7.2e-06 | zero within resolution (bound 0.0516 fF) | zero within resolution at 0.001 ns (bound 0.0394 fF), 0.002 ns (bound 0.0404 fF), 0.003 ns (bound 0.0408 fF), 0.004 ns (bound 0.0411 fF), 0.01 ns (bound 0.0417 fF), 0.02 ns (bound 0.0422 fF), 0.025 ns (bound 0.0424 fF), 0.03 ns (bound 0.0426 fF), 0.035 ns (bound 0.0427 fF), 0.04 ns (bound 0.0428 fF), 0.05 ns (bound 0.0431 fF), 0.06 ns (bound 0.0433 fF), 0.1 ns (bound 0.0441 fF), 0.2 ns (bound 0.0457 fF), 0.4 ns (bound 0.0481 fF), 0.8 ns (bound 0.0512 fF), 1.5 ns (bound 0.0515 fF), 20 ns (bound 0.0516 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=0 | held | 1.9374 | 1.9457 | -0.00831 | zero within resolution (bound 0.0194 fF) | 1.8305 | 1.8304 | +8.76e-05 | zero within resolution (bound 0.0183 fF) | zero within resolution at 0.001 ns (bound 0.0204 fF), 0.002 ns (bound 0.0204 fF), 0.003 ns (bound 0.0203 fF), 0.004 ns (bound 0.0202 fF), 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0195 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.0189 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0183 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=1 | held | 1.9397 | 1.9485 | -0.00881 | zero within resolution (bound 0.0194 fF) | 1.8305 | 1.8304 | +9.12e-05 | zero within resolution (bound 0.0183 fF) | zero within resolution at 0.001 ns (bound 0.0203 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0202 fF), 0.004 ns (bound 0.0201 fF), 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0195 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.0189 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0183 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=0 | held | 1.9397 | 1.9485 | -0.00881 | zero within resolution (bound 0.0194 fF) | 1.8305 | 1.8304 | +9.12e-05 | zero within resolution (bound 0.0183 fF) | zero within resolution at 0.001 ns (bound 0.0203 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0202 fF), 0.004 ns (bound 0.0201 fF), 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0195 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.0189 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0183 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=1 | held | 2.2382 | 2.2936 | -0.0554 | negative | 2.2873 | 2.2874 | -0.000134 | zero within resolution (bound 0.0229 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0228 fF), 0.4 ns (bound 0.0229 fF), 0.8 ns (bound 0.0229 fF), 1.5 ns (bound 0.0229 fF), 20 ns (bound 0.0229 fF) |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=0 | switching | 2.1246 | 2.1130 | +0.0116 | zero within resolution (bound 0.0212 fF) | 2.7880 | 2.0919 | +0.696 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0213 fF), 0.004 ns (bound 0.0213 fF), 0.01 ns (bound 0.0213 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=1 | switching | 2.1291 | 2.1162 | +0.0129 | zero within resolution (bound 0.0212 fF) | 2.7856 | 2.0919 | +0.694 | positive | zero within resolution at 0.001 ns (bound 0.0209 fF), 0.002 ns (bound 0.0211 fF), 0.003 ns (bound 0.0212 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0212 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=0 | switching | 2.1291 | 2.1162 | +0.0129 | zero within resolution (bound 0.0212 fF) | 2.7856 | 2.0919 | +0.694 | positive | zero within resolution at 0.001 ns (bound 0.0209 fF), 0.002 ns (bound 0.0211 fF), 0.003 ns (bound 0.0212 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0212 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=1 | held | 2.2521 | 2.2725 | -0.0204 | zero within resolution (bound 0.0226 fF) | 2.2725 | 2.2725 | -3.15e-05 | zero within resolution (bound 0.0227 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03 ns; zero within resolution at 0.035 ns (bound 0.0226 fF), 0.04 ns (bound 0.0226 fF), 0.05 ns (bound 0.0227 fF), 0.06 ns (bound 0.0227 fF), 0.1 ns (bound 0.0227 fF), 0.2 ns (bound 0.0227 fF), 0.4 ns (bound 0.0227 fF), 0.8 ns (bound 0.0227 fF), 1.5 ns (bound 0.0227 fF), 20 ns (bound 0.0227 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=0 | held | 1.7758 | 1.7861 | -0.0103 | zero within resolution (bound 0.0178 fF) | 1.8882 | 1.8882 | -4.58e-05 | zero within resolution (bound 0.0189 fF) | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0178 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0183 fF), 0.05 ns (bound 0.0187 fF), 0.06 ns (bound 0.0187 fF), 0.1 ns (bound 0.0188 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0189 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF); negative at 0.02, 0.025, 0.03, 0.035, 0.04 ns |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=1 | held | 1.7683 | 1.7786 | -0.0103 | zero within resolution (bound 0.0177 fF) | 1.8882 | 1.8882 | -3.75e-05 | zero within resolution (bound 0.0189 fF) | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0175 fF), 0.003 ns (bound 0.0177 fF), 0.004 ns (bound 0.0179 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0185 fF), 0.03 ns (bound 0.0185 fF), 0.035 ns (bound 0.0186 fF), 0.04 ns (bound 0.0186 fF), 0.05 ns (bound 0.0186 fF), 0.06 ns (bound 0.0187 fF), 0.1 ns (bound 0.0187 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=0 | held | 1.7683 | 1.7786 | -0.0103 | zero within resolution (bound 0.0177 fF) | 1.8882 | 1.8882 | -3.75e-05 | zero within resolution (bound 0.0189 fF) | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0175 fF), 0.003 ns (bound 0.0177 fF), 0.004 ns (bound 0.0179 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0185 fF), 0.03 ns (bound 0.0185 fF), 0.035 ns (bound 0.0186 fF), 0.04 ns (bound 0.0186 fF), 0.05 ns (bound 0.0186 fF), 0.06 ns (bound 0.0187 fF), 0.1 ns (bound 0.0187 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=1 | held | 2.0746 | 2.0962 | -0.0216 | negative | 2.2676 | 2.2675 | +0.000125 | zero within resolution (bound 0.0227 fF) | zero within resolution at 0.001 ns (bound 0.0199 fF), 0.01 ns (bound 0.0216 fF), 0.02 ns (bound 0.0219 fF), 0.025 ns (bound 0.022 fF), 0.03 ns (bound 0.022 fF), 0.035 ns (bound 0.0221 fF), 0.04 ns (bound 0.0222 fF), 0.05 ns (bound 0.0222 fF), 0.06 ns (bound 0.0223 fF), 0.1 ns (bound 0.0224 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0226 fF), 0.8 ns (bound 0.0226 fF), 1.5 ns (bound 0.0226 fF), 20 ns (bound 0.0227 fF); negative at 0.002, 0.003, 0.004 ns |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=0 | switching | 2.0971 | 2.1147 | -0.0175 | zero within resolution (bound 0.0211 fF) | 2.8091 | 2.2146 | +0.594 | positive | zero within resolution at 0.001 ns (bound 0.0201 fF), 0.002 ns (bound 0.0208 fF), 0.003 ns (bound 0.0211 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0214 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0216 fF), 0.05 ns (bound 0.0217 fF), 0.06 ns (bound 0.0217 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.0222 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=1 | switching | 2.0970 | 2.1146 | -0.0176 | zero within resolution (bound 0.0211 fF) | 2.8077 | 2.2253 | +0.582 | positive | zero within resolution at 0.001 ns (bound 0.0201 fF), 0.002 ns (bound 0.0208 fF), 0.003 ns (bound 0.0211 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0214 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0216 fF), 0.05 ns (bound 0.0217 fF), 0.06 ns (bound 0.0217 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.0222 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=0 | switching | 2.1000 | 2.1146 | -0.0146 | zero within resolution (bound 0.0211 fF) | 2.8076 | 2.2253 | +0.582 | positive | zero within resolution at 0.001 ns (bound 0.0201 fF), 0.002 ns (bound 0.0208 fF), 0.003 ns (bound 0.0211 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0214 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0216 fF), 0.05 ns (bound 0.0217 fF), 0.06 ns (bound 0.0217 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.0222 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=1 | held | 2.1314 | 2.1478 | -0.0164 | zero within resolution (bound 0.0214 fF) | 2.2776 | 2.2776 | +3.44e-05 | zero within resolution (bound 0.0228 fF) | zero within resolution at 0.001 ns (bound 0.0204 fF), 0.002 ns (bound 0.0211 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0218 fF), 0.02 ns (bound 0.0219 fF), 0.025 ns (bound 0.022 fF), 0.03 ns (bound 0.022 fF), 0.035 ns (bound 0.0221 fF), 0.04 ns (bound 0.0221 fF), 0.05 ns (bound 0.0222 fF), 0.06 ns (bound 0.0222 fF), 0.1 ns (bound 0.0224 fF), 0.2 ns (bound 0.0226 fF), 0.4 ns (bound 0.0227 fF), 0.8 ns (bound 0.0227 fF), 1.5 ns (bound 0.0228 fF), 20 ns (bound 0.0228 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=0 | held | 2.2420 | 2.2454 | -0.00346 | zero within resolution (bound 0.0224 fF) | 2.2457 | 2.2456 | +3.51e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0214 fF), 0.002 ns (bound 0.0216 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0223 fF), 0.025 ns (bound 0.0224 fF), 0.03 ns (bound 0.0224 fF), 0.035 ns (bound 0.0224 fF), 0.04 ns (bound 0.0224 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=1 | held | 2.2448 | 2.2483 | -0.0035 | zero within resolution (bound 0.0225 fF) | 2.2457 | 2.2456 | +2.75e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0213 fF), 0.002 ns (bound 0.0215 fF), 0.003 ns (bound 0.0215 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0223 fF), 0.025 ns (bound 0.0224 fF), 0.03 ns (bound 0.0224 fF), 0.035 ns (bound 0.0225 fF), 0.04 ns (bound 0.0225 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=0 | held | 2.2448 | 2.2483 | -0.0035 | zero within resolution (bound 0.0225 fF) | 2.2457 | 2.2456 | +2.75e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0213 fF), 0.002 ns (bound 0.0215 fF), 0.003 ns (bound 0.0215 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0223 fF), 0.025 ns (bound 0.0224 fF), 0.03 ns (bound 0.0224 fF), 0.035 ns (bound 0.0225 fF), 0.04 ns (bound 0.0225 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=1 | held | 2.2478 | 2.2481 | -0.000292 | zero within resolution (bound 0.0225 fF) | 2.2420 | 2.2420 | +2.6e-10 | zero within resolution (bound 0.0224 fF) | zero within resolution at 0.001 ns (bound 0.0212 fF), 0.002 ns (bound 0.0214 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0219 fF), 0.02 ns (bound 0.0223 fF), 0.025 ns (bound 0.0224 fF), 0.03 ns (bound 0.0225 fF), 0.035 ns (bound 0.0225 fF), 0.04 ns (bound 0.0225 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0224 fF), 0.4 ns (bound 0.0224 fF), 0.8 ns (bound 0.0224 fF), 1.5 ns (bound 0.0224 fF), 20 ns (bound 0.0224 fF) |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=0 | switching | 2.3074 | 2.3119 | -0.00452 | zero within resolution (bound 0.0231 fF) | 2.7179 | 2.3098 | +0.408 | positive | zero within resolution at 0.001 ns (bound 0.0211 fF), 0.002 ns (bound 0.0214 fF), 0.003 ns (bound 0.0215 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.0222 fF), 0.02 ns (bound 0.0228 fF), 0.025 ns (bound 0.023 fF), 0.03 ns (bound 0.0231 fF), 0.035 ns (bound 0.0231 fF), 0.04 ns (bound 0.0231 fF), 0.05 ns (bound 0.0232 fF), 0.06 ns (bound 0.0232 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=1 | switching | 2.3102 | 2.3152 | -0.00504 | zero within resolution (bound 0.0231 fF) | 2.7158 | 2.3098 | +0.406 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0228 fF), 0.025 ns (bound 0.023 fF), 0.03 ns (bound 0.0231 fF), 0.035 ns (bound 0.0231 fF), 0.04 ns (bound 0.0232 fF), 0.05 ns (bound 0.0232 fF), 0.06 ns (bound 0.0232 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=0 | switching | 2.3102 | 2.3152 | -0.00504 | zero within resolution (bound 0.0231 fF) | 2.7158 | 2.3098 | +0.406 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0228 fF), 0.025 ns (bound 0.023 fF), 0.03 ns (bound 0.0231 fF), 0.035 ns (bound 0.0231 fF), 0.04 ns (bound 0.0232 fF), 0.05 ns (bound 0.0232 fF), 0.06 ns (bound 0.0232 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=1 | held | 2.2222 | 2.2283 | -0.00618 | zero within resolution (bound 0.0223 fF) | 2.2275 | 2.2275 | +4.09e-06 | zero within resolution (bound 0.0223 fF) | zero within resolution at 0.001 ns (bound 0.0214 fF), 0.002 ns (bound 0.0217 fF), 0.003 ns (bound 0.0218 fF), 0.004 ns (bound 0.0219 fF), 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0222 fF), 0.025 ns (bound 0.0222 fF), 0.03 ns (bound 0.0222 fF), 0.035 ns (bound 0.0223 fF), 0.04 ns (bound 0.0223 fF), 0.05 ns (bound 0.0223 fF), 0.06 ns (bound 0.0223 fF), 0.1 ns (bound 0.0223 fF), 0.2 ns (bound 0.0223 fF), 0.4 ns (bound 0.0222 fF), 0.8 ns (bound 0.0222 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=0 | held | 2.0676 | 2.0704 | -0.00281 | zero within resolution (bound 0.0207 fF) | 2.2221 | 2.2221 | -3.58e-05 | zero within resolution (bound 0.0222 fF) | zero within resolution at 0.001 ns (bound 0.0196 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0207 fF), 0.004 ns (bound 0.0209 fF), 0.01 ns (bound 0.0214 fF), 0.02 ns (bound 0.0216 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0217 fF), 0.035 ns (bound 0.0218 fF), 0.04 ns (bound 0.0218 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0219 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0221 fF), 20 ns (bound 0.0222 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=1 | held | 2.0605 | 2.0631 | -0.00266 | zero within resolution (bound 0.0206 fF) | 2.2221 | 2.2221 | -2.76e-05 | zero within resolution (bound 0.0222 fF) | zero within resolution at 0.001 ns (bound 0.0196 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0206 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0213 fF), 0.02 ns (bound 0.0216 fF), 0.025 ns (bound 0.0216 fF), 0.03 ns (bound 0.0217 fF), 0.035 ns (bound 0.0217 fF), 0.04 ns (bound 0.0218 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0218 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0221 fF), 20 ns (bound 0.0222 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=0 | held | 2.0605 | 2.0631 | -0.00266 | zero within resolution (bound 0.0206 fF) | 2.2221 | 2.2221 | -2.76e-05 | zero within resolution (bound 0.0222 fF) | zero within resolution at 0.001 ns (bound 0.0196 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0206 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0213 fF), 0.02 ns (bound 0.0216 fF), 0.025 ns (bound 0.0216 fF), 0.03 ns (bound 0.0217 fF), 0.035 ns (bound 0.0217 fF), 0.04 ns (bound 0.0218 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0218 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0221 fF), 20 ns (bound 0.0222 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=1 | held | 2.0506 | 2.0526 | -0.00201 | zero within resolution (bound 0.0205 fF) | 2.2221 | 2.2221 | -2.99e-08 | zero within resolution (bound 0.0222 fF) | zero within resolution at 0.001 ns (bound 0.0195 fF), 0.002 ns (bound 0.0202 fF), 0.003 ns (bound 0.0205 fF), 0.004 ns (bound 0.0207 fF), 0.01 ns (bound 0.0212 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0217 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0218 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0221 fF), 20 ns (bound 0.0222 fF) |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=0 | switching | 2.0588 | 2.0706 | -0.0118 | zero within resolution (bound 0.0206 fF) | 2.6846 | 2.1641 | +0.521 | positive | zero within resolution at 0.001 ns (bound 0.0197 fF), 0.002 ns (bound 0.0204 fF), 0.003 ns (bound 0.0206 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0209 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.021 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0214 fF), 0.2 ns (bound 0.0216 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=1 | switching | 2.0587 | 2.0705 | -0.0118 | zero within resolution (bound 0.0206 fF) | 2.6834 | 2.1741 | +0.509 | positive | zero within resolution at 0.001 ns (bound 0.0197 fF), 0.002 ns (bound 0.0204 fF), 0.003 ns (bound 0.0206 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0209 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.021 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0214 fF), 0.2 ns (bound 0.0217 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=0 | switching | 2.0598 | 2.0705 | -0.0107 | zero within resolution (bound 0.0207 fF) | 2.6833 | 2.1741 | +0.509 | positive | zero within resolution at 0.001 ns (bound 0.0197 fF), 0.002 ns (bound 0.0204 fF), 0.003 ns (bound 0.0207 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0209 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.021 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0214 fF), 0.2 ns (bound 0.0217 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=1 | held | 2.0930 | 2.1047 | -0.0118 | zero within resolution (bound 0.021 fF) | 2.2320 | 2.2320 | +3.31e-07 | zero within resolution (bound 0.0223 fF) | zero within resolution at 0.001 ns (bound 0.02 fF), 0.002 ns (bound 0.0207 fF), 0.003 ns (bound 0.021 fF), 0.004 ns (bound 0.0211 fF), 0.01 ns (bound 0.0213 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0215 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0216 fF), 0.05 ns (bound 0.0217 fF), 0.06 ns (bound 0.0217 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.0221 fF), 0.4 ns (bound 0.0222 fF), 0.8 ns (bound 0.0223 fF), 1.5 ns (bound 0.0223 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=0 | held | 1.9366 | 1.9377 | -0.00117 | zero within resolution (bound 0.0194 fF) | 1.8210 | 1.8206 | +0.000315 | zero within resolution (bound 0.0182 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.4 ns (bound 0.0187 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0185 fF), 20 ns (bound 0.0182 fF); positive at 0.2 ns |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=1 | switching | 2.1406 | 2.1039 | +0.0367 | positive | 2.8175 | 2.0828 | +0.735 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0212 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=0 | held | 1.9329 | 1.9406 | -0.00762 | zero within resolution (bound 0.0194 fF) | 1.8212 | 1.8206 | +0.000544 | zero within resolution (bound 0.0182 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0185 fF), 20 ns (bound 0.0182 fF); positive at 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=1 | switching | 2.1432 | 2.1072 | +0.036 | positive | 2.8177 | 2.0828 | +0.735 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0211 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=0 | held | 1.9329 | 1.9405 | -0.00762 | zero within resolution (bound 0.0194 fF) | 1.8212 | 1.8206 | +0.000544 | zero within resolution (bound 0.0182 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0185 fF), 20 ns (bound 0.0182 fF); positive at 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=1 | switching | 2.1432 | 2.1072 | +0.036 | positive | 2.8177 | 2.0828 | +0.735 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0211 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=0 | held | 1.6394 | 1.7041 | -0.0646 | negative | 1.7201 | 1.7203 | -0.000152 | zero within resolution (bound 0.0172 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0171 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0172 fF), 1.5 ns (bound 0.0172 fF), 20 ns (bound 0.0172 fF) |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=1 | held | 1.6796 | 1.7034 | -0.0238 | negative | 1.7085 | 1.7085 | -3.24e-05 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05 ns; zero within resolution at 0.06 ns (bound 0.017 fF), 0.1 ns (bound 0.017 fF), 0.2 ns (bound 0.0171 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=0 | held | 1.7154 | 1.7781 | -0.0627 | negative | 1.8797 | 1.8800 | -0.000259 | zero within resolution (bound 0.0188 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0187 fF), 0.8 ns (bound 0.0188 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=1 | switching | 2.0145 | 2.0482 | -0.0338 | negative | 2.8168 | 2.0609 | +0.756 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0207 fF), 0.025 ns (bound 0.0207 fF), 0.03 ns (bound 0.0208 fF), 0.035 ns (bound 0.0208 fF), 0.04 ns (bound 0.0208 fF), 0.05 ns (bound 0.0208 fF), 0.06 ns (bound 0.0208 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=0 | held | 1.7063 | 1.7706 | -0.0644 | negative | 1.8795 | 1.8800 | -0.000464 | zero within resolution (bound 0.0188 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=1 | switching | 1.9952 | 2.0304 | -0.0352 | negative | 2.8165 | 2.0122 | +0.804 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0204 fF), 0.025 ns (bound 0.0204 fF), 0.03 ns (bound 0.0204 fF), 0.035 ns (bound 0.0204 fF), 0.04 ns (bound 0.0204 fF), 0.05 ns (bound 0.0204 fF), 0.06 ns (bound 0.0204 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=0 | held | 1.7063 | 1.7706 | -0.0644 | negative | 1.8795 | 1.8800 | -0.000464 | zero within resolution (bound 0.0188 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=1 | switching | 2.0003 | 2.0304 | -0.0301 | negative | 2.8165 | 2.0122 | +0.804 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0204 fF), 0.02 ns (bound 0.0205 fF), 0.025 ns (bound 0.0205 fF), 0.03 ns (bound 0.0205 fF), 0.035 ns (bound 0.0204 fF), 0.04 ns (bound 0.0204 fF), 0.05 ns (bound 0.0204 fF), 0.06 ns (bound 0.0204 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=0 | held | 1.6233 | 1.6505 | -0.0272 | negative | 1.7004 | 1.7003 | +0.000141 | zero within resolution (bound 0.017 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0167 fF), 0.025 ns (bound 0.0167 fF), 0.03 ns (bound 0.0167 fF), 0.035 ns (bound 0.0168 fF), 0.04 ns (bound 0.0168 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0169 fF), 0.2 ns (bound 0.0169 fF), 0.4 ns (bound 0.0169 fF), 0.8 ns (bound 0.0169 fF), 1.5 ns (bound 0.0169 fF), 20 ns (bound 0.017 fF) |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=1 | held | 1.9682 | 1.9998 | -0.0315 | negative | 1.6945 | 1.6943 | +0.000109 | zero within resolution (bound 0.0169 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0195 fF), 0.05 ns (bound 0.0194 fF), 0.06 ns (bound 0.0193 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0182 fF), 0.8 ns (bound 0.0178 fF), 1.5 ns (bound 0.0176 fF), 20 ns (bound 0.0169 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=0 | held | 2.2578 | 2.2508 | +0.00696 | zero within resolution (bound 0.0225 fF) | 2.2514 | 2.2512 | +0.000203 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0214 fF), 0.002 ns (bound 0.0216 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0217 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0224 fF), 0.025 ns (bound 0.0225 fF), 0.03 ns (bound 0.0225 fF), 0.035 ns (bound 0.0225 fF), 0.04 ns (bound 0.0226 fF), 0.05 ns (bound 0.0226 fF), 0.06 ns (bound 0.0226 fF), 0.1 ns (bound 0.0226 fF), 0.2 ns (bound 0.0226 fF), 0.4 ns (bound 0.0226 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=1 | switching | 2.3294 | 2.3180 | +0.0115 | zero within resolution (bound 0.0232 fF) | 2.6922 | 2.3165 | +0.376 | positive | zero within resolution at 0.001 ns (bound 0.0212 fF), 0.002 ns (bound 0.0214 fF), 0.003 ns (bound 0.0215 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.0223 fF), 0.02 ns (bound 0.0229 fF), 0.025 ns (bound 0.0231 fF), 0.03 ns (bound 0.0232 fF), 0.035 ns (bound 0.0232 fF), 0.04 ns (bound 0.0233 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=0 | held | 2.2579 | 2.2536 | +0.00425 | zero within resolution (bound 0.0226 fF) | 2.2516 | 2.2512 | +0.000367 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0213 fF), 0.002 ns (bound 0.0215 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0224 fF), 0.025 ns (bound 0.0225 fF), 0.03 ns (bound 0.0225 fF), 0.035 ns (bound 0.0226 fF), 0.04 ns (bound 0.0226 fF), 0.05 ns (bound 0.0226 fF), 0.06 ns (bound 0.0226 fF), 0.1 ns (bound 0.0226 fF), 0.2 ns (bound 0.0226 fF), 0.4 ns (bound 0.0226 fF), 0.8 ns (bound 0.0226 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=1 | switching | 2.3333 | 2.3213 | +0.012 | zero within resolution (bound 0.0233 fF) | 2.6924 | 2.3165 | +0.376 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0222 fF), 0.02 ns (bound 0.0229 fF), 0.025 ns (bound 0.0231 fF), 0.03 ns (bound 0.0232 fF), 0.035 ns (bound 0.0233 fF), 0.04 ns (bound 0.0233 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=0 | held | 2.2579 | 2.2536 | +0.00425 | zero within resolution (bound 0.0226 fF) | 2.2516 | 2.2512 | +0.000367 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0213 fF), 0.002 ns (bound 0.0215 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0224 fF), 0.025 ns (bound 0.0225 fF), 0.03 ns (bound 0.0225 fF), 0.035 ns (bound 0.0226 fF), 0.04 ns (bound 0.0226 fF), 0.05 ns (bound 0.0226 fF), 0.06 ns (bound 0.0226 fF), 0.1 ns (bound 0.0226 fF), 0.2 ns (bound 0.0226 fF), 0.4 ns (bound 0.0226 fF), 0.8 ns (bound 0.0226 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=1 | switching | 2.3333 | 2.3213 | +0.012 | zero within resolution (bound 0.0233 fF) | 2.6924 | 2.3165 | +0.376 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0222 fF), 0.02 ns (bound 0.0229 fF), 0.025 ns (bound 0.0231 fF), 0.03 ns (bound 0.0232 fF), 0.035 ns (bound 0.0233 fF), 0.04 ns (bound 0.0233 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=0 | held | 1.6731 | 1.6739 | -0.000776 | zero within resolution (bound 0.0167 fF) | 1.6901 | 1.6901 | +1.52e-07 | zero within resolution (bound 0.0169 fF) | zero within resolution at 0.001 ns (bound 0.0152 fF), 0.002 ns (bound 0.0154 fF), 0.003 ns (bound 0.0155 fF), 0.004 ns (bound 0.0156 fF), 0.01 ns (bound 0.0161 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0166 fF), 0.03 ns (bound 0.0167 fF), 0.035 ns (bound 0.0167 fF), 0.04 ns (bound 0.0168 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0169 fF), 0.2 ns (bound 0.0169 fF), 0.4 ns (bound 0.0169 fF), 0.8 ns (bound 0.0169 fF), 1.5 ns (bound 0.0169 fF), 20 ns (bound 0.0169 fF) |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=1 | held | 1.6664 | 1.6732 | -0.00681 | zero within resolution (bound 0.0167 fF) | 1.6783 | 1.6783 | +6.1e-06 | zero within resolution (bound 0.0168 fF) | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0161 fF), 0.004 ns (bound 0.0162 fF), 0.01 ns (bound 0.0165 fF), 0.02 ns (bound 0.0166 fF), 0.025 ns (bound 0.0167 fF), 0.03 ns (bound 0.0167 fF), 0.035 ns (bound 0.0167 fF), 0.04 ns (bound 0.0167 fF), 0.05 ns (bound 0.0167 fF), 0.06 ns (bound 0.0167 fF), 0.1 ns (bound 0.0168 fF), 0.2 ns (bound 0.0168 fF), 0.4 ns (bound 0.0168 fF), 0.8 ns (bound 0.0168 fF), 1.5 ns (bound 0.0168 fF), 20 ns (bound 0.0168 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=0 | held | 2.0444 | 2.0771 | -0.0327 | negative | 2.2278 | 2.2280 | -0.000202 | zero within resolution (bound 0.0223 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0222 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=1 | switching | 2.0010 | 2.0192 | -0.0183 | zero within resolution (bound 0.0201 fF) | 2.6389 | 2.0307 | +0.608 | positive | zero within resolution at 0.001 ns (bound 0.0193 fF), 0.002 ns (bound 0.0199 fF), 0.003 ns (bound 0.0201 fF), 0.004 ns (bound 0.0202 fF), 0.01 ns (bound 0.0204 fF), 0.02 ns (bound 0.0204 fF), 0.025 ns (bound 0.0204 fF), 0.03 ns (bound 0.0204 fF), 0.035 ns (bound 0.0204 fF), 0.04 ns (bound 0.0204 fF), 0.05 ns (bound 0.0204 fF), 0.06 ns (bound 0.0204 fF), 0.1 ns (bound 0.0205 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=0 | held | 2.0361 | 2.0698 | -0.0336 | negative | 2.2276 | 2.2279 | -0.000365 | zero within resolution (bound 0.0223 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.022 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=1 | switching | 1.9829 | 2.0019 | -0.019 | zero within resolution (bound 0.0199 fF) | 2.6387 | 1.9824 | +0.656 | positive | zero within resolution at 0.001 ns (bound 0.0192 fF), 0.002 ns (bound 0.0197 fF), 0.003 ns (bound 0.0199 fF), 0.02 ns (bound 0.0201 fF), 0.025 ns (bound 0.0201 fF), 0.03 ns (bound 0.0201 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.0201 fF), 0.05 ns (bound 0.0201 fF), 0.06 ns (bound 0.0201 fF), 0.1 ns (bound 0.0201 fF); negative at 0.004, 0.01 ns; positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=0 | held | 2.0361 | 2.0698 | -0.0336 | negative | 2.2276 | 2.2279 | -0.000365 | zero within resolution (bound 0.0223 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.022 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=1 | switching | 1.9846 | 2.0019 | -0.0173 | zero within resolution (bound 0.0199 fF) | 2.6387 | 1.9824 | +0.656 | positive | zero within resolution at 0.001 ns (bound 0.0192 fF), 0.002 ns (bound 0.0197 fF), 0.003 ns (bound 0.0199 fF), 0.004 ns (bound 0.02 fF), 0.01 ns (bound 0.0201 fF), 0.02 ns (bound 0.0202 fF), 0.025 ns (bound 0.0201 fF), 0.03 ns (bound 0.0201 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.0201 fF), 0.05 ns (bound 0.0201 fF), 0.06 ns (bound 0.0201 fF), 0.1 ns (bound 0.0201 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=0 | held | 1.6181 | 1.6203 | -0.00222 | zero within resolution (bound 0.0162 fF) | 1.6701 | 1.6701 | -1.39e-07 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0161 fF), 0.003 ns (bound 0.0162 fF), 0.004 ns (bound 0.0163 fF), 0.01 ns (bound 0.0164 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0165 fF), 0.035 ns (bound 0.0165 fF), 0.04 ns (bound 0.0165 fF), 0.05 ns (bound 0.0165 fF), 0.06 ns (bound 0.0165 fF), 0.1 ns (bound 0.0165 fF), 0.2 ns (bound 0.0166 fF), 0.4 ns (bound 0.0166 fF), 0.8 ns (bound 0.0166 fF), 1.5 ns (bound 0.0166 fF), 20 ns (bound 0.0167 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=1 | held | 1.9539 | 1.9722 | -0.0183 | zero within resolution (bound 0.0196 fF) | 1.6673 | 1.6672 | +6.31e-05 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.019 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0196 fF), 0.004 ns (bound 0.0197 fF), 0.01 ns (bound 0.0196 fF), 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0193 fF), 0.035 ns (bound 0.0193 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.0187 fF), 0.2 ns (bound 0.0183 fF), 0.4 ns (bound 0.0179 fF), 0.8 ns (bound 0.0175 fF), 1.5 ns (bound 0.0173 fF), 20 ns (bound 0.0167 fF) |
| xor2_1 | A | rise | B=0 | switching | 4.2871 | 4.2864 | +0.000682 | zero within resolution (bound 0.0429 fF) | 4.7370 | 4.7669 | -0.0299 | zero within resolution (bound 0.0475 fF) | zero within resolution at 0.001 ns (bound 0.0402 fF), 0.002 ns (bound 0.0407 fF), 0.003 ns (bound 0.0409 fF), 0.004 ns (bound 0.0411 fF), 0.01 ns (bound 0.0418 fF), 0.02 ns (bound 0.0424 fF), 0.025 ns (bound 0.0426 fF), 0.03 ns (bound 0.0427 fF), 0.035 ns (bound 0.0429 fF), 0.04 ns (bound 0.043 fF), 0.05 ns (bound 0.0432 fF), 0.06 ns (bound 0.0434 fF), 0.1 ns (bound 0.0443 fF), 0.2 ns (bound 0.0469 fF), 0.4 ns (bound 0.0476 fF), 0.8 ns (bound 0.0475 fF), 1.5 ns (bound 0.0475 fF), 20 ns (bound 0.0475 fF) |
| xor2_1 | A | rise | B=1 | switching | 4.3358 | 4.3379 | -0.00207 | zero within resolution (bound 0.0434 fF) | 4.5788 | 4.3493 | +0.229 | positive | zero within resolution at 0.001 ns (bound 0.0397 fF), 0.002 ns (bound 0.0403 fF), 0.003 ns (bound 0.0405 fF), 0.004 ns (bound 0.0408 fF), 0.01 ns (bound 0.0419 fF), 0.02 ns (bound 0.043 fF), 0.025 ns (bound 0.0432 fF), 0.03 ns (bound 0.0433 fF), 0.035 ns (bound 0.0434 fF), 0.04 ns (bound 0.0434 fF), 0.05 ns (bound 0.0434 fF), 0.06 ns (bound 0.0435 fF), 0.1 ns (bound 0.0435 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | A | fall | B=0 | switching | 3.8976 | 3.9000 | -0.0024 | zero within resolution (bound 0.039 fF) | 4.7388 | 4.7415 | -0.00278 | zero within resolution (bound 0.0474 fF) | zero within resolution at 0.001 ns (bound 0.0375 fF), 0.002 ns (bound 0.0385 fF), 0.003 ns (bound 0.039 fF), 0.004 ns (bound 0.0393 fF), 0.01 ns (bound 0.0401 fF), 0.02 ns (bound 0.0406 fF), 0.025 ns (bound 0.0407 fF), 0.03 ns (bound 0.0409 fF), 0.035 ns (bound 0.041 fF), 0.04 ns (bound 0.0411 fF), 0.05 ns (bound 0.0412 fF), 0.06 ns (bound 0.0413 fF), 0.1 ns (bound 0.0416 fF), 0.2 ns (bound 0.0423 fF), 0.4 ns (bound 0.0434 fF), 0.8 ns (bound 0.0451 fF), 1.5 ns (bound 0.0471 fF), 20 ns (bound 0.0474 fF) |
| xor2_1 | A | fall | B=1 | switching | 3.9277 | 3.9339 | -0.00615 | zero within resolution (bound 0.0393 fF) | 4.5577 | 4.2276 | +0.33 | positive | zero within resolution at 0.001 ns (bound 0.0378 fF), 0.002 ns (bound 0.0389 fF), 0.003 ns (bound 0.0393 fF), 0.004 ns (bound 0.0395 fF), 0.01 ns (bound 0.04 fF), 0.02 ns (bound 0.0403 fF), 0.025 ns (bound 0.0404 fF), 0.03 ns (bound 0.0405 fF), 0.035 ns (bound 0.0406 fF), 0.04 ns (bound 0.0407 fF), 0.05 ns (bound 0.0409 fF), 0.06 ns (bound 0.0411 fF), 0.1 ns (bound 0.0416 fF), 0.2 ns (bound 0.0421 fF), 0.4 ns (bound 0.0424 fF); positive at 0.8, 1.5, 20 ns |
| xor2_1 | B | rise | A=0 | switching | 4.6650 | 4.6869 | -0.0219 | zero within resolution (bound 0.0468 fF) | 4.5730 | 5.3679 | -0.795 | negative | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.2, 0.4, 0.8, 1.5, 20 ns; zero within resolution at 0.02 ns (bound 0.0456 fF), 0.025 ns (bound 0.046 fF), 0.03 ns (bound 0.0464 fF), 0.035 ns (bound 0.0468 fF), 0.04 ns (bound 0.0471 fF), 0.05 ns (bound 0.0477 fF), 0.06 ns (bound 0.0483 fF), 0.1 ns (bound 0.0503 fF) |
| xor2_1 | B | rise | A=1 | switching | 3.8694 | 3.8520 | +0.0175 | zero within resolution (bound 0.0386 fF) | 4.4352 | 3.8314 | +0.604 | positive | zero within resolution at 0.001 ns (bound 0.0364 fF), 0.002 ns (bound 0.037 fF), 0.003 ns (bound 0.0373 fF), 0.004 ns (bound 0.0375 fF), 0.01 ns (bound 0.0382 fF), 0.02 ns (bound 0.0385 fF), 0.025 ns (bound 0.0385 fF), 0.03 ns (bound 0.0386 fF), 0.035 ns (bound 0.0386 fF), 0.04 ns (bound 0.0386 fF), 0.05 ns (bound 0.0387 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=0 | switching | 3.6665 | 3.6850 | -0.0185 | zero within resolution (bound 0.0368 fF) | 4.4672 | 4.9321 | -0.465 | negative | zero within resolution at 0.001 ns (bound 0.0356 fF), 0.002 ns (bound 0.0364 fF), 0.003 ns (bound 0.0368 fF), 0.004 ns (bound 0.037 fF), 0.01 ns (bound 0.0379 fF), 0.02 ns (bound 0.0385 fF), 0.025 ns (bound 0.0387 fF), 0.03 ns (bound 0.0389 fF), 0.035 ns (bound 0.039 fF), 0.04 ns (bound 0.0391 fF), 0.05 ns (bound 0.0393 fF), 0.06 ns (bound 0.0394 fF), 0.1 ns (bound 0.0399 fF), 0.2 ns (bound 0.0408 fF), 0.4 ns (bound 0.0425 fF); negative at 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=1 | switching | 3.9647 | 3.9791 | -0.0144 | zero within resolution (bound 0.0397 fF) | 4.4518 | 3.9846 | +0.467 | positive | zero within resolution at 0.001 ns (bound 0.0385 fF), 0.002 ns (bound 0.0393 fF), 0.003 ns (bound 0.0397 fF), 0.004 ns (bound 0.04 fF), 0.01 ns (bound 0.0405 fF), 0.02 ns (bound 0.0406 fF), 0.025 ns (bound 0.0406 fF), 0.03 ns (bound 0.0407 fF), 0.035 ns (bound 0.0407 fF), 0.04 ns (bound 0.0407 fF), 0.05 ns (bound 0.0407 fF), 0.06 ns (bound 0.0408 fF), 0.1 ns (bound 0.0409 fF), 0.2 ns (bound 0.041 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | rise | TE=0,Z=0 | held | 1.5877 | 1.7278 | -0.14 | negative | 1.5942 | 1.7458 | -0.152 | negative | negative at all 18 slews |
| einvp_1 | A | rise | TE=0,Z=1 | held | 1.9148 | 1.9632 | -0.0484 | negative | 1.8553 | 1.8501 | +0.00521 | zero within resolution (bound 0.0185 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0188 fF), 1.5 ns (bound 0.0187 fF), 20 ns (bound 0.0185 fF) |
| einvp_1 | A | rise | TE=1 | switching | 2.1953 | 2.1470 | +0.0483 | positive | 2.9804 | 2.1160 | +0.864 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0216 fF), 0.025 ns (bound 0.0217 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | fall | TE=0,Z=0 | held | 1.8490 | 1.9030 | -0.054 | negative | 1.6909 | 1.7158 | -0.0249 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=0,Z=1 | held | 1.6468 | 1.7531 | -0.106 | negative | 1.7053 | 1.9301 | -0.225 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=1 | switching | 1.9638 | 2.0161 | -0.0523 | negative | 2.9791 | 2.0464 | +0.933 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.0205 fF), 0.03 ns (bound 0.0206 fF), 0.035 ns (bound 0.0206 fF), 0.04 ns (bound 0.0206 fF), 0.05 ns (bound 0.0206 fF), 0.06 ns (bound 0.0206 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | rise | A=0,Z=0 | switching | 2.5375 | 2.5374 | +0.000166 | zero within resolution (bound 0.0254 fF) | 3.0903 | 3.0942 | -0.00381 | zero within resolution (bound 0.0309 fF) | zero within resolution at 0.001 ns (bound 0.0218 fF), 0.002 ns (bound 0.0222 fF), 0.003 ns (bound 0.0223 fF), 0.004 ns (bound 0.0225 fF), 0.01 ns (bound 0.0233 fF), 0.02 ns (bound 0.0243 fF), 0.025 ns (bound 0.0247 fF), 0.03 ns (bound 0.0251 fF), 0.035 ns (bound 0.0254 fF), 0.04 ns (bound 0.0257 fF), 0.05 ns (bound 0.0262 fF), 0.06 ns (bound 0.0268 fF), 0.1 ns (bound 0.0284 fF), 0.2 ns (bound 0.0308 fF), 0.4 ns (bound 0.031 fF), 0.8 ns (bound 0.031 fF), 1.5 ns (bound 0.0309 fF), 20 ns (bound 0.0309 fF) |
| einvp_1 | TE | rise | A=0,Z=1 | switching | 2.5401 | 2.5399 | +0.000185 | zero within resolution (bound 0.0254 fF) | 3.0977 | 3.0977 | +5.99e-07 | zero within resolution (bound 0.031 fF) | zero within resolution at 0.001 ns (bound 0.0218 fF), 0.002 ns (bound 0.0221 fF), 0.003 ns (bound 0.0223 fF), 0.004 ns (bound 0.0225 fF), 0.01 ns (bound 0.0233 fF), 0.02 ns (bound 0.0243 fF), 0.025 ns (bound 0.0247 fF), 0.03 ns (bound 0.0251 fF), 0.035 ns (bound 0.0254 fF), 0.04 ns (bound 0.0257 fF), 0.05 ns (bound 0.0263 fF), 0.06 ns (bound 0.0268 fF), 0.1 ns (bound 0.0284 fF), 0.2 ns (bound 0.0308 fF), 0.4 ns (bound 0.0311 fF), 0.8 ns (bound 0.031 fF), 1.5 ns (bound 0.031 fF), 20 ns (bound 0.031 fF) |
| einvp_1 | TE | rise | A=1,Z=0 | switching | 2.5349 | 2.5415 | -0.0066 | zero within resolution (bound 0.0254 fF) | 3.0879 | 3.0864 | +0.00149 | zero within resolution (bound 0.0309 fF) | zero within resolution at 0.001 ns (bound 0.022 fF), 0.002 ns (bound 0.0225 fF), 0.003 ns (bound 0.0227 fF), 0.004 ns (bound 0.0229 fF), 0.01 ns (bound 0.0237 fF), 0.02 ns (bound 0.0245 fF), 0.025 ns (bound 0.0248 fF), 0.03 ns (bound 0.0251 fF), 0.035 ns (bound 0.0254 fF), 0.04 ns (bound 0.0257 fF), 0.05 ns (bound 0.0262 fF), 0.06 ns (bound 0.0267 fF), 0.1 ns (bound 0.0283 fF), 0.2 ns (bound 0.0307 fF), 0.4 ns (bound 0.031 fF), 0.8 ns (bound 0.0309 fF), 1.5 ns (bound 0.0309 fF), 20 ns (bound 0.0309 fF) |
| einvp_1 | TE | rise | A=1,Z=1 | switching | 2.5957 | 2.5948 | +0.000832 | zero within resolution (bound 0.026 fF) | 3.3093 | 3.1609 | +0.148 | positive | zero within resolution at 0.001 ns (bound 0.0216 fF), 0.002 ns (bound 0.022 fF), 0.003 ns (bound 0.0222 fF), 0.004 ns (bound 0.0224 fF), 0.01 ns (bound 0.0233 fF), 0.02 ns (bound 0.0246 fF), 0.025 ns (bound 0.0251 fF), 0.03 ns (bound 0.0256 fF), 0.035 ns (bound 0.026 fF), 0.04 ns (bound 0.0263 fF), 0.05 ns (bound 0.0269 fF), 0.06 ns (bound 0.0274 fF), 0.1 ns (bound 0.0291 fF), 0.2 ns (bound 0.0315 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | fall | A=0 | switching | 2.3031 | 2.3033 | -0.00018 | zero within resolution (bound 0.023 fF) | 3.0806 | 3.0805 | +8.91e-05 | zero within resolution (bound 0.0308 fF) | zero within resolution at 0.001 ns (bound 0.0227 fF), 0.002 ns (bound 0.0229 fF), 0.003 ns (bound 0.023 fF), 0.004 ns (bound 0.0231 fF), 0.01 ns (bound 0.0235 fF), 0.02 ns (bound 0.0237 fF), 0.025 ns (bound 0.0238 fF), 0.03 ns (bound 0.0238 fF), 0.035 ns (bound 0.0239 fF), 0.04 ns (bound 0.0239 fF), 0.05 ns (bound 0.024 fF), 0.06 ns (bound 0.0241 fF), 0.1 ns (bound 0.0244 fF), 0.2 ns (bound 0.0251 fF), 0.4 ns (bound 0.0264 fF), 0.8 ns (bound 0.029 fF), 1.5 ns (bound 0.0307 fF), 20 ns (bound 0.0308 fF) |
| einvp_1 | TE | fall | A=1 | switching | 2.3410 | 2.3453 | -0.00434 | zero within resolution (bound 0.0234 fF) | 3.0851 | 3.0860 | -0.000902 | zero within resolution (bound 0.0309 fF) | zero within resolution at 0.001 ns (bound 0.023 fF), 0.002 ns (bound 0.0233 fF), 0.003 ns (bound 0.0234 fF), 0.004 ns (bound 0.0235 fF), 0.01 ns (bound 0.0238 fF), 0.02 ns (bound 0.0239 fF), 0.025 ns (bound 0.024 fF), 0.03 ns (bound 0.0241 fF), 0.035 ns (bound 0.0241 fF), 0.04 ns (bound 0.0242 fF), 0.05 ns (bound 0.0242 fF), 0.06 ns (bound 0.0243 fF), 0.1 ns (bound 0.0246 fF), 0.2 ns (bound 0.0253 fF), 0.4 ns (bound 0.0266 fF), 0.8 ns (bound 0.0291 fF), 1.5 ns (bound 0.0308 fF), 20 ns (bound 0.0309 fF) |
| inv_2 | A | rise | - | switching | 4.3234 | 4.0893 | +0.234 | positive | 5.1929 | 4.0798 | +1.11 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0411 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.8443 | 3.9676 | -0.123 | negative | 5.1920 | 4.0099 | +1.18 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0399 fF), 0.025 ns (bound 0.04 fF), 0.03 ns (bound 0.0401 fF), 0.035 ns (bound 0.0402 fF), 0.04 ns (bound 0.0402 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.9693 | 1.9676 | +0.00171 | zero within resolution (bound 0.0197 fF) | 2.5340 | 2.5365 | -0.00251 | zero within resolution (bound 0.0254 fF) | zero within resolution at 0.001 ns (bound 0.0175 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0177 fF), 0.004 ns (bound 0.0177 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.0192 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0199 fF), 0.05 ns (bound 0.0204 fF), 0.06 ns (bound 0.0209 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0253 fF), 0.4 ns (bound 0.0254 fF), 0.8 ns (bound 0.0254 fF), 1.5 ns (bound 0.0254 fF), 20 ns (bound 0.0254 fF) |
| buf_1 | A | fall | - | switching | 1.7043 | 1.7068 | -0.0025 | zero within resolution (bound 0.0171 fF) | 2.5336 | 2.5361 | -0.0025 | zero within resolution (bound 0.0253 fF) | zero within resolution at 0.001 ns (bound 0.0166 fF), 0.002 ns (bound 0.0169 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.018 fF), 0.035 ns (bound 0.0181 fF), 0.04 ns (bound 0.0182 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0185 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.0202 fF), 0.4 ns (bound 0.0223 fF), 1.5 ns (bound 0.0253 fF), 20 ns (bound 0.0253 fF); negative at 0.8 ns |
| nand2_1 | A | rise | B=0 | held | 1.8883 | 1.8828 | +0.00553 | zero within resolution (bound 0.0189 fF) | 1.7748 | 1.7747 | +9.72e-05 | zero within resolution (bound 0.0177 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0192 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.0189 fF), 0.035 ns (bound 0.0189 fF), 0.04 ns (bound 0.0188 fF), 0.05 ns (bound 0.0188 fF), 0.06 ns (bound 0.0187 fF), 0.1 ns (bound 0.0186 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0182 fF), 0.8 ns (bound 0.0181 fF), 1.5 ns (bound 0.018 fF), 20 ns (bound 0.0177 fF) |
| nand2_1 | A | rise | B=1 | switching | 2.0833 | 2.0442 | +0.0391 | positive | 2.7568 | 2.0362 | +0.721 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0206 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.7114 | 1.7730 | -0.0615 | negative | 1.8351 | 1.8351 | -6.76e-05 | zero within resolution (bound 0.0184 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns; zero within resolution at 0.1 ns (bound 0.0182 fF), 0.2 ns (bound 0.0183 fF), 0.4 ns (bound 0.0183 fF), 0.8 ns (bound 0.0183 fF), 1.5 ns (bound 0.0183 fF), 20 ns (bound 0.0184 fF) |
| nand2_1 | A | fall | B=1 | switching | 2.0353 | 2.0715 | -0.0361 | negative | 2.7566 | 2.0974 | +0.659 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0209 fF), 0.025 ns (bound 0.021 fF), 0.03 ns (bound 0.021 fF), 0.035 ns (bound 0.021 fF), 0.04 ns (bound 0.021 fF), 0.05 ns (bound 0.0211 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.2459 | 2.2386 | +0.00731 | zero within resolution (bound 0.0224 fF) | 2.2495 | 2.2494 | +4.89e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0218 fF), 0.002 ns (bound 0.0217 fF), 0.003 ns (bound 0.0217 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.0219 fF), 0.02 ns (bound 0.0222 fF), 0.025 ns (bound 0.0223 fF), 0.03 ns (bound 0.0224 fF), 0.035 ns (bound 0.0224 fF), 0.04 ns (bound 0.0224 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| nand2_1 | B | rise | A=1 | switching | 2.3099 | 2.3013 | +0.00868 | zero within resolution (bound 0.0231 fF) | 2.6650 | 2.3134 | +0.352 | positive | zero within resolution at 0.001 ns (bound 0.0216 fF), 0.002 ns (bound 0.0216 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0227 fF), 0.025 ns (bound 0.0229 fF), 0.03 ns (bound 0.023 fF), 0.035 ns (bound 0.0231 fF), 0.04 ns (bound 0.0231 fF), 0.05 ns (bound 0.0232 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 2.0859 | 2.1169 | -0.031 | negative | 2.2271 | 2.2271 | -5.26e-05 | zero within resolution (bound 0.0223 fF) | zero within resolution at 0.001 ns (bound 0.0199 fF), 0.05 ns (bound 0.0219 fF), 0.06 ns (bound 0.022 fF), 0.1 ns (bound 0.022 fF), 0.2 ns (bound 0.0221 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0222 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF); negative at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns |
| nand2_1 | B | fall | A=1 | switching | 2.0692 | 2.0863 | -0.017 | zero within resolution (bound 0.0208 fF) | 2.6131 | 2.1122 | +0.501 | positive | zero within resolution at 0.001 ns (bound 0.0199 fF), 0.002 ns (bound 0.0205 fF), 0.003 ns (bound 0.0208 fF), 0.004 ns (bound 0.0209 fF), 0.01 ns (bound 0.021 fF), 0.02 ns (bound 0.0211 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hdll, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 17.7308 | 16.1959 | +1.53 | positive | 19.9618 | 16.1225 | +3.84 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 13.5187 | 14.9422 | -1.42 | negative | 19.9567 | 15.3143 | +4.64 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns; zero within resolution at 0.03 ns (bound 0.152 fF), 0.035 ns (bound 0.153 fF), 0.04 ns (bound 0.153 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=0 | switching | 1.9952 | 1.9702 | +0.025 | positive | 2.4958 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=1 | held | 1.6585 | 1.6800 | -0.0215 | negative | 1.6652 | 1.6637 | +0.00146 | zero within resolution (bound 0.0166 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns; zero within resolution at 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0168 fF), 20 ns (bound 0.0166 fF); positive at 0.2, 0.4, 0.8, 1.5 ns |
| mux2i_1 | A0 | rise | A1=1,S=0 | switching | 1.9948 | 1.9702 | +0.0246 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=1,S=1 | held | 1.3017 | 1.3710 | -0.0693 | negative | 1.3965 | 1.3967 | -0.00018 | zero within resolution (bound 0.014 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0139 fF), 0.8 ns (bound 0.0139 fF), 1.5 ns (bound 0.014 fF), 20 ns (bound 0.014 fF) |
| mux2i_1 | A0 | fall | A1=0,S=0 | switching | 1.6565 | 1.6819 | -0.0254 | negative | 2.4940 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=0,S=1 | held | 1.3548 | 1.4334 | -0.0786 | negative | 1.7193 | 1.7207 | -0.00144 | zero within resolution (bound 0.0172 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5 ns; zero within resolution at 20 ns (bound 0.0172 fF) |
| mux2i_1 | A0 | fall | A1=1,S=0 | switching | 1.6607 | 1.6819 | -0.0211 | negative | 2.4939 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.0178 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=1,S=1 | held | 1.4349 | 1.4594 | -0.0245 | negative | 1.3607 | 1.3605 | +0.000199 | zero within resolution (bound 0.0136 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0149 fF), 0.025 ns (bound 0.0149 fF), 0.03 ns (bound 0.0149 fF), 0.035 ns (bound 0.0149 fF), 0.04 ns (bound 0.0149 fF), 0.05 ns (bound 0.0149 fF), 0.06 ns (bound 0.0149 fF), 0.1 ns (bound 0.0148 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0145 fF), 0.8 ns (bound 0.0143 fF), 1.5 ns (bound 0.0141 fF), 20 ns (bound 0.0136 fF) |
| mux2i_1 | A1 | rise | A0=0,S=0 | held | 1.6576 | 1.6793 | -0.0218 | negative | 1.6652 | 1.6637 | +0.00146 | zero within resolution (bound 0.0166 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns; zero within resolution at 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0168 fF), 20 ns (bound 0.0166 fF); positive at 0.2, 0.4, 0.8, 1.5 ns |
| mux2i_1 | A1 | rise | A0=0,S=1 | switching | 1.9953 | 1.9701 | +0.0252 | positive | 2.4958 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0196 fF), 0.02 ns (bound 0.0199 fF), 0.025 ns (bound 0.0199 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | rise | A0=1,S=0 | held | 1.3015 | 1.3709 | -0.0694 | negative | 1.3965 | 1.3967 | -0.00018 | zero within resolution (bound 0.014 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0139 fF), 0.8 ns (bound 0.0139 fF), 1.5 ns (bound 0.014 fF), 20 ns (bound 0.014 fF) |
| mux2i_1 | A1 | rise | A0=1,S=1 | switching | 1.9954 | 1.9701 | +0.0253 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=0,S=0 | held | 1.3555 | 1.4338 | -0.0783 | negative | 1.7193 | 1.7207 | -0.00144 | zero within resolution (bound 0.0172 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5 ns; zero within resolution at 20 ns (bound 0.0172 fF) |
| mux2i_1 | A1 | fall | A0=0,S=1 | switching | 1.6458 | 1.6708 | -0.0249 | negative | 2.4940 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=1,S=0 | held | 1.4353 | 1.4600 | -0.0247 | negative | 1.3607 | 1.3605 | +0.000199 | zero within resolution (bound 0.0136 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0149 fF), 0.025 ns (bound 0.0149 fF), 0.03 ns (bound 0.0149 fF), 0.035 ns (bound 0.0149 fF), 0.04 ns (bound 0.0149 fF), 0.05 ns (bound 0.0149 fF), 0.06 ns (bound 0.0149 fF), 0.1 ns (bound 0.0148 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0145 fF), 0.8 ns (bound 0.0143 fF), 1.5 ns (bound 0.0141 fF), 20 ns (bound 0.0136 fF) |
| mux2i_1 | A1 | fall | A0=1,S=1 | switching | 1.6491 | 1.6708 | -0.0218 | negative | 2.4939 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0177 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.0178 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=0,A1=0 | held | 4.2585 | 4.2690 | -0.0105 | zero within resolution (bound 0.0426 fF) | 4.6111 | 4.6110 | +0.000113 | zero within resolution (bound 0.0461 fF) | zero within resolution at 0.001 ns (bound 0.0357 fF), 0.002 ns (bound 0.037 fF), 0.003 ns (bound 0.0376 fF), 0.004 ns (bound 0.0381 fF), 0.01 ns (bound 0.0401 fF), 0.02 ns (bound 0.0418 fF), 0.025 ns (bound 0.0422 fF), 0.03 ns (bound 0.0424 fF), 0.035 ns (bound 0.0426 fF), 0.04 ns (bound 0.0428 fF), 0.05 ns (bound 0.0431 fF), 0.06 ns (bound 0.0434 fF), 0.1 ns (bound 0.0443 fF), 0.2 ns (bound 0.0461 fF), 0.4 ns (bound 0.0463 fF), 0.8 ns (bound 0.0462 fF), 1.5 ns (bound 0.0462 fF), 20 ns (bound 0.0461 fF) |
| mux2i_1 | S | rise | A0=0,A1=1 | switching | 4.3220 | 4.3361 | -0.0141 | zero within resolution (bound 0.0433 fF) | 4.8953 | 4.6772 | +0.218 | positive | zero within resolution at 0.001 ns (bound 0.0355 fF), 0.002 ns (bound 0.0369 fF), 0.003 ns (bound 0.0375 fF), 0.004 ns (bound 0.0381 fF), 0.01 ns (bound 0.0403 fF), 0.02 ns (bound 0.0423 fF), 0.025 ns (bound 0.0428 fF), 0.03 ns (bound 0.0431 fF), 0.035 ns (bound 0.0433 fF), 0.04 ns (bound 0.0435 fF), 0.05 ns (bound 0.0438 fF), 0.06 ns (bound 0.0441 fF), 0.1 ns (bound 0.0451 fF), 0.2 ns (bound 0.0469 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=1,A1=0 | switching | 4.1446 | 4.1443 | +0.000299 | zero within resolution (bound 0.0414 fF) | 4.5981 | 4.5981 | -8.04e-06 | zero within resolution (bound 0.046 fF) | zero within resolution at 0.001 ns (bound 0.0347 fF), 0.002 ns (bound 0.0358 fF), 0.003 ns (bound 0.0362 fF), 0.004 ns (bound 0.0366 fF), 0.01 ns (bound 0.0384 fF), 0.02 ns (bound 0.0403 fF), 0.025 ns (bound 0.0408 fF), 0.03 ns (bound 0.0412 fF), 0.035 ns (bound 0.0414 fF), 0.04 ns (bound 0.0417 fF), 0.05 ns (bound 0.0421 fF), 0.06 ns (bound 0.0424 fF), 0.1 ns (bound 0.0435 fF), 0.2 ns (bound 0.0455 fF), 0.4 ns (bound 0.0457 fF), 0.8 ns (bound 0.0457 fF), 1.5 ns (bound 0.0458 fF), 20 ns (bound 0.046 fF) |
| mux2i_1 | S | rise | A0=1,A1=1 | held | 4.1445 | 4.1474 | -0.00286 | zero within resolution (bound 0.0415 fF) | 4.5829 | 4.5829 | -8.29e-06 | zero within resolution (bound 0.0458 fF) | zero within resolution at 0.001 ns (bound 0.0351 fF), 0.002 ns (bound 0.0363 fF), 0.003 ns (bound 0.0369 fF), 0.004 ns (bound 0.0373 fF), 0.01 ns (bound 0.039 fF), 0.02 ns (bound 0.0406 fF), 0.025 ns (bound 0.041 fF), 0.03 ns (bound 0.0412 fF), 0.035 ns (bound 0.0415 fF), 0.04 ns (bound 0.0417 fF), 0.05 ns (bound 0.042 fF), 0.06 ns (bound 0.0424 fF), 0.1 ns (bound 0.0434 fF), 0.2 ns (bound 0.0453 fF), 0.4 ns (bound 0.0456 fF), 0.8 ns (bound 0.0456 fF), 1.5 ns (bound 0.0456 fF), 20 ns (bound 0.0458 fF) |
| mux2i_1 | S | fall | A0=0,A1=0 | held | 3.5738 | 3.5735 | +0.000308 | zero within resolution (bound 0.0357 fF) | 4.5805 | 4.5806 | -0.000124 | zero within resolution (bound 0.0458 fF) | zero within resolution at 0.001 ns (bound 0.0333 fF), 0.002 ns (bound 0.0349 fF), 0.003 ns (bound 0.0357 fF), 0.004 ns (bound 0.0362 fF), 0.01 ns (bound 0.0375 fF), 0.02 ns (bound 0.0383 fF), 0.025 ns (bound 0.0386 fF), 0.03 ns (bound 0.0388 fF), 0.035 ns (bound 0.0389 fF), 0.04 ns (bound 0.0391 fF), 0.05 ns (bound 0.0393 fF), 0.06 ns (bound 0.0395 fF), 0.1 ns (bound 0.0401 fF), 0.2 ns (bound 0.0412 fF), 0.4 ns (bound 0.0429 fF), 0.8 ns (bound 0.0455 fF), 1.5 ns (bound 0.0457 fF), 20 ns (bound 0.0458 fF) |
| mux2i_1 | S | fall | A0=0,A1=1 | switching | 3.5855 | 3.5899 | -0.00444 | zero within resolution (bound 0.0359 fF) | 4.8616 | 4.4972 | +0.364 | positive | zero within resolution at 0.001 ns (bound 0.0335 fF), 0.002 ns (bound 0.0351 fF), 0.003 ns (bound 0.0359 fF), 0.004 ns (bound 0.0363 fF), 0.01 ns (bound 0.0372 fF), 0.02 ns (bound 0.0377 fF), 0.025 ns (bound 0.0379 fF), 0.03 ns (bound 0.0381 fF), 0.035 ns (bound 0.0383 fF), 0.04 ns (bound 0.0384 fF), 0.05 ns (bound 0.0387 fF), 0.06 ns (bound 0.0389 fF), 0.1 ns (bound 0.0395 fF), 0.2 ns (bound 0.0407 fF), 0.4 ns (bound 0.0425 fF); positive at 0.8, 1.5, 20 ns |
| mux2i_1 | S | fall | A0=1,A1=0 | switching | 3.5230 | 3.5229 | +3.16e-05 | zero within resolution (bound 0.0352 fF) | 4.5864 | 4.5864 | -1.64e-05 | zero within resolution (bound 0.0459 fF) | zero within resolution at 0.001 ns (bound 0.033 fF), 0.002 ns (bound 0.0345 fF), 0.003 ns (bound 0.0352 fF), 0.004 ns (bound 0.0357 fF), 0.01 ns (bound 0.0367 fF), 0.02 ns (bound 0.0373 fF), 0.025 ns (bound 0.0375 fF), 0.03 ns (bound 0.0377 fF), 0.035 ns (bound 0.0379 fF), 0.04 ns (bound 0.0381 fF), 0.05 ns (bound 0.0384 fF), 0.06 ns (bound 0.0387 fF), 0.1 ns (bound 0.0397 fF), 0.2 ns (bound 0.0411 fF), 0.4 ns (bound 0.0427 fF), 0.8 ns (bound 0.0454 fF), 1.5 ns (bound 0.0457 fF), 20 ns (bound 0.0459 fF) |
| mux2i_1 | S | fall | A0=1,A1=1 | held | 3.6022 | 3.6072 | -0.00499 | zero within resolution (bound 0.036 fF) | 4.5993 | 4.5993 | +9.91e-06 | zero within resolution (bound 0.046 fF) | zero within resolution at 0.001 ns (bound 0.0337 fF), 0.002 ns (bound 0.0353 fF), 0.003 ns (bound 0.036 fF), 0.004 ns (bound 0.0365 fF), 0.01 ns (bound 0.0373 fF), 0.02 ns (bound 0.0378 fF), 0.025 ns (bound 0.038 fF), 0.03 ns (bound 0.0382 fF), 0.035 ns (bound 0.0384 fF), 0.04 ns (bound 0.0386 fF), 0.05 ns (bound 0.0389 fF), 0.06 ns (bound 0.0391 fF), 0.1 ns (bound 0.04 fF), 0.2 ns (bound 0.0414 fF), 0.4 ns (bound 0.0432 fF), 0.8 ns (bound 0.0457 fF), 1.5 ns (bound 0.0459 fF), 20 ns (bound 0.046 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=0 | held | 1.7769 | 1.7872 | -0.0103 | zero within resolution (bound 0.0178 fF) | 1.6749 | 1.6748 | +9.14e-05 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.0176 fF), 0.002 ns (bound 0.0182 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0184 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.018 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0177 fF), 0.06 ns (bound 0.0177 fF), 0.1 ns (bound 0.0175 fF), 0.2 ns (bound 0.0174 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=1 | held | 1.7821 | 1.7924 | -0.0103 | zero within resolution (bound 0.0179 fF) | 1.6749 | 1.6748 | +8.4e-05 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.018 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0181 fF), 0.025 ns (bound 0.018 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0179 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0177 fF), 0.06 ns (bound 0.0177 fF), 0.1 ns (bound 0.0175 fF), 0.2 ns (bound 0.0174 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=0 | held | 1.7821 | 1.7924 | -0.0103 | zero within resolution (bound 0.0179 fF) | 1.6749 | 1.6748 | +8.4e-05 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.018 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0181 fF), 0.025 ns (bound 0.018 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0179 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0177 fF), 0.06 ns (bound 0.0177 fF), 0.1 ns (bound 0.0175 fF), 0.2 ns (bound 0.0174 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=1 | held | 2.0691 | 2.1284 | -0.0593 | negative | 2.1138 | 2.1140 | -0.000159 | zero within resolution (bound 0.0211 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0211 fF), 0.4 ns (bound 0.0211 fF), 0.8 ns (bound 0.0211 fF), 1.5 ns (bound 0.0211 fF), 20 ns (bound 0.0211 fF) |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=0 | switching | 1.9553 | 1.9595 | -0.00418 | zero within resolution (bound 0.0196 fF) | 2.4449 | 1.9241 | +0.521 | positive | zero within resolution at 0.001 ns (bound 0.0182 fF), 0.002 ns (bound 0.019 fF), 0.003 ns (bound 0.0193 fF), 0.004 ns (bound 0.0194 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0196 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0195 fF); negative at 0.01 ns; positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=1 | switching | 1.9596 | 1.9655 | -0.00586 | zero within resolution (bound 0.0196 fF) | 2.4428 | 1.9241 | +0.519 | positive | zero within resolution at 0.001 ns (bound 0.0177 fF), 0.002 ns (bound 0.0185 fF), 0.003 ns (bound 0.0188 fF), 0.004 ns (bound 0.019 fF), 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0196 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0196 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=0 | switching | 1.9596 | 1.9655 | -0.00586 | zero within resolution (bound 0.0196 fF) | 2.4428 | 1.9241 | +0.519 | positive | zero within resolution at 0.001 ns (bound 0.0177 fF), 0.002 ns (bound 0.0185 fF), 0.003 ns (bound 0.0188 fF), 0.004 ns (bound 0.019 fF), 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0196 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0196 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=1 | held | 2.0294 | 2.0481 | -0.0187 | zero within resolution (bound 0.0204 fF) | 2.0920 | 2.0921 | -3.84e-05 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns; zero within resolution at 0.03 ns (bound 0.0203 fF), 0.035 ns (bound 0.0204 fF), 0.04 ns (bound 0.0204 fF), 0.05 ns (bound 0.0205 fF), 0.06 ns (bound 0.0205 fF), 0.1 ns (bound 0.0206 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0208 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=0 | held | 1.5365 | 1.5407 | -0.00428 | zero within resolution (bound 0.0154 fF) | 1.7149 | 1.7150 | -6.74e-05 | zero within resolution (bound 0.0171 fF) | zero within resolution at 0.001 ns (bound 0.014 fF), 0.002 ns (bound 0.0149 fF), 0.003 ns (bound 0.0154 fF), 0.004 ns (bound 0.0156 fF), 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0166 fF), 0.1 ns (bound 0.017 fF), 0.2 ns (bound 0.017 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF); negative at 0.03, 0.035, 0.04, 0.05, 0.06 ns |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=1 | held | 1.5230 | 1.5273 | -0.00433 | zero within resolution (bound 0.0153 fF) | 1.7149 | 1.7150 | -5.24e-05 | zero within resolution (bound 0.0171 fF) | zero within resolution at 0.001 ns (bound 0.0139 fF), 0.002 ns (bound 0.0148 fF), 0.003 ns (bound 0.0153 fF), 0.004 ns (bound 0.0155 fF), 0.01 ns (bound 0.0161 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0166 fF), 0.035 ns (bound 0.0166 fF), 0.04 ns (bound 0.0167 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0169 fF), 0.2 ns (bound 0.017 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=0 | held | 1.5230 | 1.5273 | -0.00433 | zero within resolution (bound 0.0153 fF) | 1.7149 | 1.7150 | -5.24e-05 | zero within resolution (bound 0.0171 fF) | zero within resolution at 0.001 ns (bound 0.0139 fF), 0.002 ns (bound 0.0148 fF), 0.003 ns (bound 0.0153 fF), 0.004 ns (bound 0.0155 fF), 0.01 ns (bound 0.0161 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0166 fF), 0.035 ns (bound 0.0166 fF), 0.04 ns (bound 0.0167 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0169 fF), 0.2 ns (bound 0.017 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=1 | held | 1.7992 | 1.8124 | -0.0132 | zero within resolution (bound 0.0181 fF) | 2.0862 | 2.0860 | +0.000151 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0165 fF), 0.002 ns (bound 0.0175 fF), 0.003 ns (bound 0.0181 fF), 0.004 ns (bound 0.0184 fF), 0.01 ns (bound 0.0191 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF), 0.035 ns (bound 0.0199 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.0202 fF), 0.06 ns (bound 0.0202 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=0 | switching | 1.8254 | 1.8360 | -0.0107 | zero within resolution (bound 0.0183 fF) | 2.4655 | 1.9833 | +0.482 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0178 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0185 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0194 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0198 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=1 | switching | 1.8252 | 1.8359 | -0.0107 | zero within resolution (bound 0.0183 fF) | 2.4643 | 1.9991 | +0.465 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0178 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0185 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0194 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0199 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=0 | switching | 1.8274 | 1.8359 | -0.00855 | zero within resolution (bound 0.0183 fF) | 2.4643 | 1.9991 | +0.465 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0186 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0194 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0199 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=1 | held | 1.8561 | 1.8644 | -0.00832 | zero within resolution (bound 0.0186 fF) | 2.1026 | 2.1025 | +4.01e-05 | zero within resolution (bound 0.021 fF) | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0181 fF), 0.003 ns (bound 0.0186 fF), 0.004 ns (bound 0.0188 fF), 0.01 ns (bound 0.0193 fF), 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0198 fF), 0.06 ns (bound 0.02 fF), 0.1 ns (bound 0.0203 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0209 fF), 0.8 ns (bound 0.021 fF), 1.5 ns (bound 0.021 fF), 20 ns (bound 0.021 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=0 | held | 2.1163 | 2.1188 | -0.00246 | zero within resolution (bound 0.0212 fF) | 2.1158 | 2.1157 | +4.29e-05 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.019 fF), 0.002 ns (bound 0.0199 fF), 0.003 ns (bound 0.0201 fF), 0.004 ns (bound 0.0202 fF), 0.01 ns (bound 0.0206 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0212 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=1 | held | 2.1219 | 2.1240 | -0.00204 | zero within resolution (bound 0.0212 fF) | 2.1158 | 2.1157 | +2.91e-05 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0187 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0198 fF), 0.004 ns (bound 0.02 fF), 0.01 ns (bound 0.0206 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.1 ns (bound 0.0212 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=0 | held | 2.1219 | 2.1240 | -0.00204 | zero within resolution (bound 0.0212 fF) | 2.1158 | 2.1157 | +2.91e-05 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0187 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0198 fF), 0.004 ns (bound 0.02 fF), 0.01 ns (bound 0.0206 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.1 ns (bound 0.0212 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=1 | held | 2.1284 | 2.1284 | +3.39e-08 | zero within resolution (bound 0.0213 fF) | 2.1140 | 2.1140 | +1.34e-09 | zero within resolution (bound 0.0211 fF) | zero within resolution at 0.001 ns (bound 0.0183 fF), 0.002 ns (bound 0.019 fF), 0.003 ns (bound 0.0193 fF), 0.004 ns (bound 0.0195 fF), 0.01 ns (bound 0.0203 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0212 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0213 fF), 0.04 ns (bound 0.0213 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.1 ns (bound 0.0213 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0211 fF), 20 ns (bound 0.0211 fF) |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=0 | switching | 2.1807 | 2.1907 | -0.01 | zero within resolution (bound 0.0219 fF) | 2.4011 | 2.1820 | +0.219 | positive | zero within resolution at 0.001 ns (bound 0.0186 fF), 0.002 ns (bound 0.0194 fF), 0.003 ns (bound 0.0197 fF), 0.004 ns (bound 0.0199 fF), 0.01 ns (bound 0.0208 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0218 fF), 0.035 ns (bound 0.0219 fF), 0.04 ns (bound 0.0219 fF), 0.05 ns (bound 0.0219 fF), 0.06 ns (bound 0.0219 fF), 0.1 ns (bound 0.0219 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=1 | switching | 2.1847 | 2.1966 | -0.012 | zero within resolution (bound 0.0219 fF) | 2.3991 | 2.1820 | +0.217 | positive | zero within resolution at 0.001 ns (bound 0.0182 fF), 0.002 ns (bound 0.0189 fF), 0.003 ns (bound 0.0192 fF), 0.004 ns (bound 0.0195 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0218 fF), 0.035 ns (bound 0.0219 fF), 0.04 ns (bound 0.0219 fF), 0.05 ns (bound 0.022 fF), 0.06 ns (bound 0.022 fF), 0.1 ns (bound 0.022 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=0 | switching | 2.1847 | 2.1966 | -0.012 | zero within resolution (bound 0.0219 fF) | 2.3991 | 2.1820 | +0.217 | positive | zero within resolution at 0.001 ns (bound 0.0182 fF), 0.002 ns (bound 0.0189 fF), 0.003 ns (bound 0.0192 fF), 0.004 ns (bound 0.0195 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0218 fF), 0.035 ns (bound 0.0219 fF), 0.04 ns (bound 0.0219 fF), 0.05 ns (bound 0.022 fF), 0.06 ns (bound 0.022 fF), 0.1 ns (bound 0.022 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=1 | held | 2.0435 | 2.0481 | -0.00454 | zero within resolution (bound 0.0205 fF) | 2.0921 | 2.0921 | +5.64e-07 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0182 fF), 0.002 ns (bound 0.0189 fF), 0.003 ns (bound 0.0191 fF), 0.004 ns (bound 0.0193 fF), 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0202 fF), 0.025 ns (bound 0.0203 fF), 0.03 ns (bound 0.0204 fF), 0.035 ns (bound 0.0205 fF), 0.04 ns (bound 0.0205 fF), 0.05 ns (bound 0.0205 fF), 0.06 ns (bound 0.0206 fF), 0.1 ns (bound 0.0206 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0208 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=0 | held | 1.8469 | 1.8467 | +0.000221 | zero within resolution (bound 0.0185 fF) | 2.0860 | 2.0861 | -4.66e-05 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0185 fF), 0.004 ns (bound 0.0188 fF), 0.01 ns (bound 0.0196 fF), 0.02 ns (bound 0.02 fF), 0.025 ns (bound 0.0201 fF), 0.03 ns (bound 0.0201 fF), 0.035 ns (bound 0.0202 fF), 0.04 ns (bound 0.0202 fF), 0.05 ns (bound 0.0203 fF), 0.06 ns (bound 0.0203 fF), 0.1 ns (bound 0.0205 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=1 | held | 1.8334 | 1.8333 | +9.25e-05 | zero within resolution (bound 0.0183 fF) | 2.0860 | 2.0861 | -3.16e-05 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0167 fF), 0.002 ns (bound 0.0178 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0187 fF), 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0199 fF), 0.025 ns (bound 0.02 fF), 0.03 ns (bound 0.02 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.0202 fF), 0.05 ns (bound 0.0202 fF), 0.06 ns (bound 0.0203 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=0 | held | 1.8334 | 1.8333 | +9.25e-05 | zero within resolution (bound 0.0183 fF) | 2.0860 | 2.0861 | -3.16e-05 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0167 fF), 0.002 ns (bound 0.0178 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0187 fF), 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0199 fF), 0.025 ns (bound 0.02 fF), 0.03 ns (bound 0.02 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.0202 fF), 0.05 ns (bound 0.0202 fF), 0.06 ns (bound 0.0203 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=1 | held | 1.8124 | 1.8124 | +3.82e-07 | zero within resolution (bound 0.0181 fF) | 2.0860 | 2.0860 | +5.26e-12 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0166 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0181 fF), 0.004 ns (bound 0.0184 fF), 0.01 ns (bound 0.0192 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF), 0.035 ns (bound 0.0199 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.0201 fF), 0.06 ns (bound 0.0202 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0205 fF), 0.4 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=0 | switching | 1.8316 | 1.8360 | -0.00442 | zero within resolution (bound 0.0183 fF) | 2.3648 | 1.9833 | +0.381 | positive | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0186 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0193 fF), 0.1 ns (bound 0.0195 fF), 0.2 ns (bound 0.0198 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=1 | switching | 1.8315 | 1.8359 | -0.00445 | zero within resolution (bound 0.0183 fF) | 2.3636 | 1.9991 | +0.364 | positive | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0186 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0193 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0199 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=0 | switching | 1.8319 | 1.8359 | -0.00408 | zero within resolution (bound 0.0183 fF) | 2.3636 | 1.9991 | +0.364 | positive | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0186 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0193 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0199 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=1 | held | 1.8603 | 1.8644 | -0.00409 | zero within resolution (bound 0.0186 fF) | 2.1025 | 2.1025 | +2.04e-06 | zero within resolution (bound 0.021 fF) | zero within resolution at 0.001 ns (bound 0.0171 fF), 0.002 ns (bound 0.0182 fF), 0.003 ns (bound 0.0186 fF), 0.004 ns (bound 0.0189 fF), 0.01 ns (bound 0.0192 fF), 0.02 ns (bound 0.0194 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0195 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0198 fF), 0.06 ns (bound 0.0199 fF), 0.1 ns (bound 0.0203 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0209 fF), 0.8 ns (bound 0.021 fF), 1.5 ns (bound 0.021 fF), 20 ns (bound 0.021 fF) |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=0 | held | 1.7810 | 1.7872 | -0.00623 | zero within resolution (bound 0.0178 fF) | 1.6752 | 1.6748 | +0.000453 | zero within resolution (bound 0.0167 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0177 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=1 | switching | 1.9848 | 1.9595 | +0.0253 | positive | 2.4955 | 1.9241 | +0.571 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0197 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=0 | held | 1.7756 | 1.7924 | -0.0168 | zero within resolution (bound 0.0178 fF) | 1.6756 | 1.6748 | +0.000803 | zero within resolution (bound 0.0168 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03 ns; zero within resolution at 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0177 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0168 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=1 | switching | 1.9883 | 1.9655 | +0.0228 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=0 | held | 1.7756 | 1.7924 | -0.0168 | zero within resolution (bound 0.0178 fF) | 1.6756 | 1.6748 | +0.000803 | zero within resolution (bound 0.0168 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03 ns; zero within resolution at 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0177 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0168 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=1 | switching | 1.9883 | 1.9655 | +0.0228 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=0 | held | 1.3077 | 1.3769 | -0.0692 | negative | 1.4026 | 1.4027 | -0.00018 | zero within resolution (bound 0.014 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.014 fF), 0.8 ns (bound 0.014 fF), 1.5 ns (bound 0.014 fF), 20 ns (bound 0.014 fF) |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=1 | held | 1.3557 | 1.3801 | -0.0244 | negative | 1.3874 | 1.3874 | -4.22e-05 | zero within resolution (bound 0.0139 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns; zero within resolution at 0.1 ns (bound 0.0138 fF), 0.2 ns (bound 0.0138 fF), 0.4 ns (bound 0.0139 fF), 0.8 ns (bound 0.0139 fF), 1.5 ns (bound 0.0139 fF), 20 ns (bound 0.0139 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=0 | held | 1.4715 | 1.5407 | -0.0692 | negative | 1.7146 | 1.7150 | -0.000414 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=1 | switching | 1.7288 | 1.7552 | -0.0264 | negative | 2.4943 | 1.8203 | +0.674 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0182 fF), 0.025 ns (bound 0.0182 fF), 0.03 ns (bound 0.0183 fF), 0.035 ns (bound 0.0183 fF), 0.04 ns (bound 0.0183 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0183 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=0 | held | 1.4571 | 1.5273 | -0.0703 | negative | 1.7142 | 1.7150 | -0.000746 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=1 | switching | 1.6955 | 1.7213 | -0.0258 | negative | 2.4939 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0179 fF), 0.06 ns (bound 0.0179 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=0 | held | 1.4571 | 1.5273 | -0.0703 | negative | 1.7142 | 1.7150 | -0.000746 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=1 | switching | 1.6998 | 1.7213 | -0.0215 | negative | 2.4939 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0179 fF), 0.05 ns (bound 0.0179 fF), 0.06 ns (bound 0.0179 fF), 0.1 ns (bound 0.0179 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=0 | held | 1.2885 | 1.3097 | -0.0212 | negative | 1.3743 | 1.3741 | +0.00017 | zero within resolution (bound 0.0137 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0134 fF), 0.025 ns (bound 0.0134 fF), 0.03 ns (bound 0.0134 fF), 0.035 ns (bound 0.0135 fF), 0.04 ns (bound 0.0135 fF), 0.05 ns (bound 0.0135 fF), 0.06 ns (bound 0.0135 fF), 0.2 ns (bound 0.0136 fF), 0.4 ns (bound 0.0136 fF), 0.8 ns (bound 0.0136 fF), 1.5 ns (bound 0.0137 fF), 20 ns (bound 0.0137 fF); positive at 0.1 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=1 | held | 1.6331 | 1.6532 | -0.0201 | negative | 1.3840 | 1.3839 | +9.21e-05 | zero within resolution (bound 0.0138 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0166 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0163 fF), 0.05 ns (bound 0.0162 fF), 0.06 ns (bound 0.0162 fF), 0.1 ns (bound 0.0159 fF), 0.2 ns (bound 0.0155 fF), 0.4 ns (bound 0.0151 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0138 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=0 | held | 2.1267 | 2.1188 | +0.00788 | zero within resolution (bound 0.0212 fF) | 2.1160 | 2.1157 | +0.00034 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0189 fF), 0.002 ns (bound 0.0198 fF), 0.003 ns (bound 0.02 fF), 0.004 ns (bound 0.0202 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0213 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF); positive at 0.1, 0.2 ns |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=1 | switching | 2.1951 | 2.1907 | +0.00447 | zero within resolution (bound 0.0219 fF) | 2.4517 | 2.1820 | +0.27 | positive | zero within resolution at 0.001 ns (bound 0.0185 fF), 0.002 ns (bound 0.0193 fF), 0.003 ns (bound 0.0197 fF), 0.004 ns (bound 0.0199 fF), 0.01 ns (bound 0.0208 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0218 fF), 0.035 ns (bound 0.0219 fF), 0.04 ns (bound 0.022 fF), 0.05 ns (bound 0.022 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=0 | held | 2.1259 | 2.1240 | +0.00196 | zero within resolution (bound 0.0212 fF) | 2.1163 | 2.1157 | +0.000619 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0187 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0198 fF), 0.004 ns (bound 0.0199 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0213 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=1 | switching | 2.2024 | 2.1966 | +0.00575 | zero within resolution (bound 0.022 fF) | 2.4520 | 2.1820 | +0.27 | positive | zero within resolution at 0.001 ns (bound 0.0181 fF), 0.002 ns (bound 0.0188 fF), 0.003 ns (bound 0.0192 fF), 0.004 ns (bound 0.0194 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0218 fF), 0.03 ns (bound 0.0219 fF), 0.035 ns (bound 0.022 fF), 0.04 ns (bound 0.0221 fF), 0.05 ns (bound 0.0221 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=0 | held | 2.1259 | 2.1240 | +0.00196 | zero within resolution (bound 0.0212 fF) | 2.1163 | 2.1157 | +0.000619 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0187 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0198 fF), 0.004 ns (bound 0.0199 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0213 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=1 | switching | 2.2024 | 2.1966 | +0.00575 | zero within resolution (bound 0.022 fF) | 2.4520 | 2.1820 | +0.27 | positive | zero within resolution at 0.001 ns (bound 0.0181 fF), 0.002 ns (bound 0.0188 fF), 0.003 ns (bound 0.0192 fF), 0.004 ns (bound 0.0194 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0218 fF), 0.03 ns (bound 0.0219 fF), 0.035 ns (bound 0.022 fF), 0.04 ns (bound 0.0221 fF), 0.05 ns (bound 0.0221 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=0 | held | 1.3767 | 1.3769 | -0.000263 | zero within resolution (bound 0.0138 fF) | 1.4027 | 1.4027 | +4.43e-08 | zero within resolution (bound 0.014 fF) | zero within resolution at 0.001 ns (bound 0.012 fF), 0.002 ns (bound 0.0122 fF), 0.003 ns (bound 0.0123 fF), 0.004 ns (bound 0.0124 fF), 0.01 ns (bound 0.0129 fF), 0.02 ns (bound 0.0134 fF), 0.025 ns (bound 0.0136 fF), 0.03 ns (bound 0.0137 fF), 0.035 ns (bound 0.0138 fF), 0.04 ns (bound 0.0138 fF), 0.05 ns (bound 0.0139 fF), 0.06 ns (bound 0.0139 fF), 0.1 ns (bound 0.014 fF), 0.2 ns (bound 0.014 fF), 0.4 ns (bound 0.014 fF), 0.8 ns (bound 0.014 fF), 1.5 ns (bound 0.014 fF), 20 ns (bound 0.014 fF) |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=1 | held | 1.3730 | 1.3801 | -0.00713 | zero within resolution (bound 0.0138 fF) | 1.3874 | 1.3874 | +3.06e-06 | zero within resolution (bound 0.0139 fF) | zero within resolution at 0.001 ns (bound 0.0124 fF), 0.002 ns (bound 0.0128 fF), 0.003 ns (bound 0.013 fF), 0.004 ns (bound 0.0131 fF), 0.01 ns (bound 0.0135 fF), 0.02 ns (bound 0.0137 fF), 0.025 ns (bound 0.0137 fF), 0.03 ns (bound 0.0137 fF), 0.035 ns (bound 0.0138 fF), 0.04 ns (bound 0.0138 fF), 0.05 ns (bound 0.0138 fF), 0.06 ns (bound 0.0138 fF), 0.1 ns (bound 0.0138 fF), 0.2 ns (bound 0.0139 fF), 0.4 ns (bound 0.0139 fF), 0.8 ns (bound 0.0139 fF), 1.5 ns (bound 0.0139 fF), 20 ns (bound 0.0139 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=0 | held | 1.8089 | 1.8467 | -0.0378 | negative | 2.0857 | 2.0861 | -0.000339 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=1 | switching | 1.7415 | 1.7552 | -0.0138 | zero within resolution (bound 0.0175 fF) | 2.3936 | 1.8203 | +0.573 | positive | zero within resolution at 0.001 ns (bound 0.0162 fF), 0.002 ns (bound 0.0171 fF), 0.003 ns (bound 0.0175 fF), 0.004 ns (bound 0.0177 fF), 0.02 ns (bound 0.0182 fF), 0.025 ns (bound 0.0182 fF), 0.03 ns (bound 0.0182 fF), 0.035 ns (bound 0.0182 fF), 0.04 ns (bound 0.0182 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0183 fF), 0.1 ns (bound 0.0183 fF); negative at 0.01 ns; positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=0 | held | 1.7952 | 1.8333 | -0.0381 | negative | 2.0854 | 2.0861 | -0.000617 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0206 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=1 | switching | 1.7078 | 1.7213 | -0.0135 | zero within resolution (bound 0.0171 fF) | 2.3933 | 1.7659 | +0.627 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0173 fF), 0.02 ns (bound 0.0177 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.0178 fF); negative at 0.01 ns; positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=0 | held | 1.7952 | 1.8333 | -0.0381 | negative | 2.0854 | 2.0861 | -0.000617 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0206 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=1 | switching | 1.7091 | 1.7213 | -0.0123 | zero within resolution (bound 0.0172 fF) | 2.3932 | 1.7659 | +0.627 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0172 fF), 0.004 ns (bound 0.0173 fF), 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.0177 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.0178 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=0 | held | 1.3090 | 1.3097 | -0.000678 | zero within resolution (bound 0.0131 fF) | 1.3741 | 1.3741 | -5.94e-08 | zero within resolution (bound 0.0137 fF) | zero within resolution at 0.001 ns (bound 0.0128 fF), 0.002 ns (bound 0.013 fF), 0.003 ns (bound 0.0131 fF), 0.004 ns (bound 0.0132 fF), 0.01 ns (bound 0.0134 fF), 0.02 ns (bound 0.0134 fF), 0.025 ns (bound 0.0134 fF), 0.03 ns (bound 0.0134 fF), 0.035 ns (bound 0.0134 fF), 0.04 ns (bound 0.0134 fF), 0.05 ns (bound 0.0135 fF), 0.06 ns (bound 0.0135 fF), 0.1 ns (bound 0.0135 fF), 0.2 ns (bound 0.0135 fF), 0.4 ns (bound 0.0136 fF), 0.8 ns (bound 0.0136 fF), 1.5 ns (bound 0.0136 fF), 20 ns (bound 0.0137 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=1 | held | 1.6415 | 1.6532 | -0.0116 | zero within resolution (bound 0.0165 fF) | 1.3840 | 1.3839 | +4.36e-05 | zero within resolution (bound 0.0138 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0162 fF), 0.003 ns (bound 0.0165 fF), 0.004 ns (bound 0.0166 fF), 0.01 ns (bound 0.0166 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0163 fF), 0.04 ns (bound 0.0163 fF), 0.05 ns (bound 0.0162 fF), 0.06 ns (bound 0.0161 fF), 0.1 ns (bound 0.0159 fF), 0.2 ns (bound 0.0155 fF), 0.4 ns (bound 0.0151 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0138 fF) |
| xor2_1 | A | rise | B=0 | switching | 4.2101 | 4.2096 | +0.000459 | zero within resolution (bound 0.0421 fF) | 4.5579 | 4.5835 | -0.0256 | zero within resolution (bound 0.0457 fF) | zero within resolution at 0.001 ns (bound 0.036 fF), 0.002 ns (bound 0.0375 fF), 0.003 ns (bound 0.0382 fF), 0.004 ns (bound 0.0387 fF), 0.01 ns (bound 0.0403 fF), 0.02 ns (bound 0.0415 fF), 0.025 ns (bound 0.0417 fF), 0.03 ns (bound 0.042 fF), 0.035 ns (bound 0.0421 fF), 0.04 ns (bound 0.0422 fF), 0.05 ns (bound 0.0424 fF), 0.06 ns (bound 0.0425 fF), 0.1 ns (bound 0.043 fF), 0.2 ns (bound 0.0446 fF), 0.4 ns (bound 0.0458 fF), 0.8 ns (bound 0.0457 fF), 1.5 ns (bound 0.0457 fF), 20 ns (bound 0.0457 fF) |
| xor2_1 | A | rise | B=1 | switching | 4.2015 | 4.2152 | -0.0137 | zero within resolution (bound 0.0421 fF) | 4.4872 | 4.2697 | +0.217 | positive | zero within resolution at 0.001 ns (bound 0.0346 fF), 0.002 ns (bound 0.0361 fF), 0.003 ns (bound 0.0369 fF), 0.004 ns (bound 0.0375 fF), 0.01 ns (bound 0.0398 fF), 0.02 ns (bound 0.0414 fF), 0.025 ns (bound 0.0418 fF), 0.03 ns (bound 0.042 fF), 0.035 ns (bound 0.0421 fF), 0.04 ns (bound 0.0422 fF), 0.05 ns (bound 0.0422 fF), 0.06 ns (bound 0.0423 fF), 0.1 ns (bound 0.0424 fF), 0.2 ns (bound 0.0425 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | A | fall | B=0 | switching | 3.5960 | 3.5992 | -0.00319 | zero within resolution (bound 0.036 fF) | 4.5537 | 4.5537 | +4.28e-06 | zero within resolution (bound 0.0455 fF) | zero within resolution at 0.001 ns (bound 0.0336 fF), 0.002 ns (bound 0.0352 fF), 0.003 ns (bound 0.036 fF), 0.004 ns (bound 0.0365 fF), 0.01 ns (bound 0.0377 fF), 0.02 ns (bound 0.0385 fF), 0.025 ns (bound 0.0387 fF), 0.03 ns (bound 0.0389 fF), 0.035 ns (bound 0.0391 fF), 0.04 ns (bound 0.0392 fF), 0.05 ns (bound 0.0395 fF), 0.06 ns (bound 0.0396 fF), 0.1 ns (bound 0.04 fF), 0.2 ns (bound 0.0408 fF), 0.4 ns (bound 0.0418 fF), 0.8 ns (bound 0.0435 fF), 1.5 ns (bound 0.0452 fF), 20 ns (bound 0.0455 fF) |
| xor2_1 | A | fall | B=1 | switching | 3.6419 | 3.6483 | -0.00643 | zero within resolution (bound 0.0365 fF) | 4.4696 | 4.1051 | +0.364 | positive | zero within resolution at 0.001 ns (bound 0.034 fF), 0.002 ns (bound 0.0357 fF), 0.003 ns (bound 0.0365 fF), 0.004 ns (bound 0.0369 fF), 0.01 ns (bound 0.0376 fF), 0.02 ns (bound 0.038 fF), 0.025 ns (bound 0.0382 fF), 0.03 ns (bound 0.0383 fF), 0.035 ns (bound 0.0385 fF), 0.04 ns (bound 0.0386 fF), 0.05 ns (bound 0.0389 fF), 0.06 ns (bound 0.0392 fF), 0.1 ns (bound 0.04 fF), 0.2 ns (bound 0.0407 fF), 0.4 ns (bound 0.0411 fF); positive at 0.8, 1.5, 20 ns |
| xor2_1 | B | rise | A=0 | switching | 4.2646 | 4.2988 | -0.0342 | zero within resolution (bound 0.0428 fF) | 3.9007 | 4.6355 | -0.735 | negative | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.2, 0.4, 0.8, 1.5, 20 ns; zero within resolution at 0.03 ns (bound 0.0425 fF), 0.035 ns (bound 0.0428 fF), 0.04 ns (bound 0.043 fF), 0.05 ns (bound 0.0434 fF), 0.06 ns (bound 0.0437 fF), 0.1 ns (bound 0.0448 fF) |
| xor2_1 | B | rise | A=1 | switching | 3.3425 | 3.3438 | -0.00131 | zero within resolution (bound 0.0334 fF) | 3.8247 | 3.3056 | +0.519 | positive | zero within resolution at 0.001 ns (bound 0.0293 fF), 0.002 ns (bound 0.0304 fF), 0.003 ns (bound 0.031 fF), 0.004 ns (bound 0.0315 fF), 0.01 ns (bound 0.0329 fF), 0.02 ns (bound 0.0333 fF), 0.025 ns (bound 0.0334 fF), 0.03 ns (bound 0.0334 fF), 0.035 ns (bound 0.0334 fF), 0.04 ns (bound 0.0334 fF), 0.05 ns (bound 0.0334 fF), 0.06 ns (bound 0.0335 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=0 | switching | 3.0964 | 3.1157 | -0.0194 | zero within resolution (bound 0.0311 fF) | 3.7916 | 4.2088 | -0.417 | negative | zero within resolution at 0.001 ns (bound 0.0293 fF), 0.002 ns (bound 0.0305 fF), 0.003 ns (bound 0.0311 fF), 0.004 ns (bound 0.0314 fF), 0.01 ns (bound 0.0326 fF), 0.02 ns (bound 0.0335 fF), 0.025 ns (bound 0.0337 fF), 0.03 ns (bound 0.0339 fF), 0.035 ns (bound 0.0341 fF), 0.04 ns (bound 0.0342 fF), 0.05 ns (bound 0.0344 fF), 0.06 ns (bound 0.0346 fF), 0.1 ns (bound 0.035 fF), 0.2 ns (bound 0.0357 fF), 0.4 ns (bound 0.0368 fF); negative at 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=1 | switching | 3.3290 | 3.3429 | -0.0139 | zero within resolution (bound 0.0334 fF) | 3.8387 | 3.3735 | +0.465 | positive | zero within resolution at 0.001 ns (bound 0.0316 fF), 0.002 ns (bound 0.0328 fF), 0.003 ns (bound 0.0334 fF), 0.004 ns (bound 0.0337 fF), 0.01 ns (bound 0.0343 fF), 0.02 ns (bound 0.0344 fF), 0.025 ns (bound 0.0345 fF), 0.03 ns (bound 0.0345 fF), 0.035 ns (bound 0.0346 fF), 0.04 ns (bound 0.0346 fF), 0.05 ns (bound 0.0347 fF), 0.06 ns (bound 0.0347 fF), 0.1 ns (bound 0.0349 fF), 0.2 ns (bound 0.035 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | rise | TE=0,Z=0 | held | 1.2485 | 1.3709 | -0.122 | negative | 1.2645 | 1.3967 | -0.132 | negative | negative at all 18 slews |
| einvp_1 | A | rise | TE=0,Z=1 | held | 1.6183 | 1.6784 | -0.0601 | negative | 1.6163 | 1.6637 | -0.0474 | negative | negative at all 18 slews |
| einvp_1 | A | rise | TE=1 | switching | 1.9981 | 1.9703 | +0.0278 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | fall | TE=0,Z=0 | held | 1.4273 | 1.4594 | -0.032 | negative | 1.3443 | 1.3605 | -0.0162 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=0,Z=1 | held | 1.3370 | 1.4336 | -0.0966 | negative | 1.4510 | 1.7207 | -0.27 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=1 | switching | 1.6379 | 1.6654 | -0.0275 | negative | 2.4940 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | rise | A=0,Z=0 | switching | 1.9288 | 1.9288 | +3.37e-08 | zero within resolution (bound 0.0193 fF) | 2.1485 | 2.1485 | +1.6e-06 | zero within resolution (bound 0.0215 fF) | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.016 fF), 0.003 ns (bound 0.0162 fF), 0.004 ns (bound 0.0164 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0185 fF), 0.025 ns (bound 0.0188 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0193 fF), 0.04 ns (bound 0.0195 fF), 0.05 ns (bound 0.0198 fF), 0.06 ns (bound 0.02 fF), 0.1 ns (bound 0.0206 fF), 0.2 ns (bound 0.0215 fF), 0.4 ns (bound 0.0215 fF), 0.8 ns (bound 0.0215 fF), 1.5 ns (bound 0.0215 fF), 20 ns (bound 0.0215 fF) |
| einvp_1 | TE | rise | A=0,Z=1 | switching | 1.9291 | 1.9291 | -1.05e-05 | zero within resolution (bound 0.0193 fF) | 2.1502 | 2.1502 | +5.48e-08 | zero within resolution (bound 0.0215 fF) | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.016 fF), 0.003 ns (bound 0.0162 fF), 0.004 ns (bound 0.0164 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0185 fF), 0.025 ns (bound 0.0188 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0193 fF), 0.04 ns (bound 0.0195 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.02 fF), 0.1 ns (bound 0.0205 fF), 0.2 ns (bound 0.0215 fF), 0.4 ns (bound 0.0215 fF), 0.8 ns (bound 0.0215 fF), 1.5 ns (bound 0.0215 fF), 20 ns (bound 0.0215 fF) |
| einvp_1 | TE | rise | A=1,Z=0 | switching | 1.9222 | 1.9316 | -0.0094 | zero within resolution (bound 0.0193 fF) | 2.1350 | 2.1333 | +0.00167 | zero within resolution (bound 0.0213 fF) | zero within resolution at 0.001 ns (bound 0.0159 fF), 0.002 ns (bound 0.0166 fF), 0.003 ns (bound 0.0169 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.018 fF), 0.02 ns (bound 0.0188 fF), 0.025 ns (bound 0.0189 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0193 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.0199 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0213 fF), 0.4 ns (bound 0.0214 fF), 0.8 ns (bound 0.0214 fF), 1.5 ns (bound 0.0214 fF), 20 ns (bound 0.0213 fF) |
| einvp_1 | TE | rise | A=1,Z=1 | switching | 1.9966 | 1.9966 | +1.77e-05 | zero within resolution (bound 0.02 fF) | 2.3570 | 2.2165 | +0.141 | positive | zero within resolution at 0.001 ns (bound 0.0153 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0162 fF), 0.004 ns (bound 0.0164 fF), 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.02 fF), 0.04 ns (bound 0.0202 fF), 0.05 ns (bound 0.0205 fF), 0.06 ns (bound 0.0207 fF), 0.1 ns (bound 0.0213 fF), 0.2 ns (bound 0.0222 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | fall | A=0 | switching | 1.6936 | 1.6936 | +2.76e-05 | zero within resolution (bound 0.0169 fF) | 2.1204 | 2.1204 | +3.58e-07 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0162 fF), 0.002 ns (bound 0.0167 fF), 0.003 ns (bound 0.0169 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0177 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0179 fF), 0.05 ns (bound 0.0179 fF), 0.06 ns (bound 0.018 fF), 0.1 ns (bound 0.0181 fF), 0.2 ns (bound 0.0185 fF), 0.4 ns (bound 0.0191 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0211 fF), 20 ns (bound 0.0212 fF) |
| einvp_1 | TE | fall | A=1 | switching | 1.7724 | 1.7772 | -0.00483 | zero within resolution (bound 0.0177 fF) | 2.1314 | 2.1330 | -0.00158 | zero within resolution (bound 0.0213 fF) | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0175 fF), 0.003 ns (bound 0.0177 fF), 0.004 ns (bound 0.0179 fF), 0.01 ns (bound 0.0181 fF), 0.02 ns (bound 0.0182 fF), 0.025 ns (bound 0.0182 fF), 0.03 ns (bound 0.0183 fF), 0.035 ns (bound 0.0183 fF), 0.04 ns (bound 0.0183 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0184 fF), 0.1 ns (bound 0.0185 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0194 fF), 0.8 ns (bound 0.021 fF), 1.5 ns (bound 0.0213 fF), 20 ns (bound 0.0213 fF) |
| inv_2 | A | rise | - | switching | 4.2094 | 4.0490 | +0.16 | positive | 4.9905 | 4.0306 | +0.96 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.6034 | 3.7356 | -0.132 | negative | 4.9892 | 3.8286 | +1.16 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.038 fF), 0.03 ns (bound 0.0381 fF), 0.035 ns (bound 0.0382 fF), 0.04 ns (bound 0.0382 fF), 0.05 ns (bound 0.0383 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.6911 | 1.6898 | +0.00133 | zero within resolution (bound 0.0169 fF) | 1.9800 | 1.9800 | +5.45e-06 | zero within resolution (bound 0.0198 fF) | zero within resolution at 0.001 ns (bound 0.0145 fF), 0.002 ns (bound 0.0149 fF), 0.003 ns (bound 0.015 fF), 0.004 ns (bound 0.015 fF), 0.01 ns (bound 0.0156 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0166 fF), 0.03 ns (bound 0.0168 fF), 0.035 ns (bound 0.0169 fF), 0.04 ns (bound 0.017 fF), 0.05 ns (bound 0.0173 fF), 0.06 ns (bound 0.0175 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0198 fF), 0.4 ns (bound 0.0199 fF), 0.8 ns (bound 0.0198 fF), 1.5 ns (bound 0.0198 fF), 20 ns (bound 0.0198 fF) |
| buf_1 | A | fall | - | switching | 1.4165 | 1.4195 | -0.003 | zero within resolution (bound 0.0142 fF) | 1.9795 | 1.9795 | -2.51e-05 | zero within resolution (bound 0.0198 fF) | zero within resolution at 0.001 ns (bound 0.0134 fF), 0.002 ns (bound 0.0139 fF), 0.003 ns (bound 0.0142 fF), 0.004 ns (bound 0.0143 fF), 0.01 ns (bound 0.0147 fF), 0.02 ns (bound 0.0149 fF), 0.025 ns (bound 0.015 fF), 0.03 ns (bound 0.0151 fF), 0.035 ns (bound 0.0151 fF), 0.04 ns (bound 0.0152 fF), 0.05 ns (bound 0.0153 fF), 0.06 ns (bound 0.0153 fF), 0.1 ns (bound 0.0156 fF), 0.2 ns (bound 0.0163 fF), 0.4 ns (bound 0.0175 fF), 1.5 ns (bound 0.0198 fF), 20 ns (bound 0.0198 fF); negative at 0.8 ns |
| nand2_1 | A | rise | B=0 | held | 1.7724 | 1.7684 | +0.004 | zero within resolution (bound 0.0177 fF) | 1.6749 | 1.6747 | +0.000123 | zero within resolution (bound 0.0167 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0176 fF), 0.06 ns (bound 0.0176 fF), 0.1 ns (bound 0.0175 fF), 0.2 ns (bound 0.0174 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| nand2_1 | A | rise | B=1 | switching | 1.9586 | 1.9355 | +0.0231 | positive | 2.4951 | 1.9240 | +0.571 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0194 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0195 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.5352 | 1.6007 | -0.0655 | negative | 1.7149 | 1.7150 | -0.000109 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0171 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| nand2_1 | A | fall | B=1 | switching | 1.8282 | 1.8579 | -0.0298 | negative | 2.4947 | 1.9143 | +0.58 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0191 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0192 fF), 0.06 ns (bound 0.0192 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.1102 | 2.1000 | +0.0102 | zero within resolution (bound 0.0211 fF) | 2.1158 | 2.1157 | +8.12e-05 | zero within resolution (bound 0.0212 fF) | negative at 0.001, 0.002, 0.003 ns; zero within resolution at 0.004 ns (bound 0.0203 fF), 0.01 ns (bound 0.0204 fF), 0.02 ns (bound 0.0208 fF), 0.025 ns (bound 0.0209 fF), 0.03 ns (bound 0.021 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0211 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0212 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| nand2_1 | B | rise | A=1 | switching | 2.1677 | 2.1666 | +0.00103 | zero within resolution (bound 0.0217 fF) | 2.4514 | 2.1819 | +0.269 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0214 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0217 fF), 0.04 ns (bound 0.0217 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0219 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 1.8704 | 1.9067 | -0.0363 | negative | 2.0860 | 2.0861 | -8.82e-05 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns; zero within resolution at 0.1 ns (bound 0.0205 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| nand2_1 | B | fall | A=1 | switching | 1.8426 | 1.8579 | -0.0154 | zero within resolution (bound 0.0185 fF) | 2.3939 | 1.9143 | +0.48 | positive | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0181 fF), 0.003 ns (bound 0.0185 fF), 0.004 ns (bound 0.0187 fF), 0.02 ns (bound 0.0191 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0191 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0192 fF); negative at 0.01 ns; positive at 0.2, 0.4, 0.8, 1.5, 20 ns |

## Sensitising states, pin by pin (section 5.2)

For every input pin, every state of kipin.states.combinational_states (the other inputs' levels from the kit's function strings, and for a three-state output disabled when the edge starts the level it sits at, Z=0 or Z=1), the edges it applies to (a state of an enable pin may apply to one edge only), switching or held, and per edge what the results file holds: records (simulated, at how many slews) or a skipped entry with its reason. The states are enumerated by `python -m kipin report` at commit 0f3a2671b902; the records and skipped entries are the results files'. Source: the results files, made by `python -m kipin run` at commit 0f3a2671b902.

### sky130_fd_sc_hd, plain

| cell | pin | state | edges | state kind | rise | fall |
|---|---|---|---|---|---|---|
| inv_8 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=0,S=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=0,S=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=1,S=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=1,S=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=0,S=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=0,S=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=1,S=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=1,S=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=0,A1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=0,A1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=1,A1=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=1,A1=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=0,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=0,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=1,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=0,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=0,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=1,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=1,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=0,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=0,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=1,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=1,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=0,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=0,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=1,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=1,B1=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | A | B=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | A | B=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | B | A=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | B | A=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=0,Z=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=0,Z=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | TE | A=0,Z=0 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=0,Z=1 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=0 | fall | switching | - | simulated at 18 slews |
| einvp_1 | TE | A=1,Z=0 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=1,Z=1 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=1 | fall | switching | - | simulated at 18 slews |
| inv_2 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| buf_1 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | A | B=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | A | B=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | B | A=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | B | A=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |

### sky130_fd_sc_hd, extracted

| cell | pin | state | edges | state kind | rise | fall |
|---|---|---|---|---|---|---|
| inv_8 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=0,S=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=0,S=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=1,S=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=1,S=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=0,S=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=0,S=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=1,S=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=1,S=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=0,A1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=0,A1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=1,A1=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=1,A1=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=0,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=0,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=1,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=0,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=0,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=1,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=1,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=0,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=0,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=1,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=1,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=0,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=0,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=1,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=1,B1=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | A | B=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | A | B=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | B | A=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | B | A=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=0,Z=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=0,Z=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | TE | A=0,Z=0 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=0,Z=1 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=0 | fall | switching | - | simulated at 18 slews |
| einvp_1 | TE | A=1,Z=0 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=1,Z=1 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=1 | fall | switching | - | simulated at 18 slews |
| inv_2 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| buf_1 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | A | B=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | A | B=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | B | A=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | B | A=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |

### sky130_fd_sc_hdll, plain

| cell | pin | state | edges | state kind | rise | fall |
|---|---|---|---|---|---|---|
| inv_8 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=0,S=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=0,S=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=1,S=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A0 | A1=1,S=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=0,S=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=0,S=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=1,S=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | A1 | A0=1,S=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=0,A1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=0,A1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=1,A1=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| mux2i_1 | S | A0=1,A1=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=0,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=0,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=0,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=1,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A1 | A2=1,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=0,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=0,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=0,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=1,B2=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | A2 | A1=1,B1=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=0,A2=1,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=0,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=0,B2=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=1,B2=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B1 | A1=1,A2=1,B2=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=0,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=0,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=1,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=0,A2=1,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=0,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=0,B1=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=1,B1=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| a22oi_1 | B2 | A1=1,A2=1,B1=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | A | B=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | A | B=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | B | A=0 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| xor2_1 | B | A=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=0,Z=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=0,Z=1 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | A | TE=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| einvp_1 | TE | A=0,Z=0 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=0,Z=1 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=0 | fall | switching | - | simulated at 18 slews |
| einvp_1 | TE | A=1,Z=0 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=1,Z=1 | rise | switching | simulated at 18 slews | - |
| einvp_1 | TE | A=1 | fall | switching | - | simulated at 18 slews |
| inv_2 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| buf_1 | A | - | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | A | B=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | A | B=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | B | A=0 | rise, fall | held | simulated at 18 slews | simulated at 18 slews |
| nand2_1 | B | A=1 | rise, fall | switching | simulated at 18 slews | simulated at 18 slews |

## Skipped states, pin by pin

Every state of section 5.2 that was not simulated, with its reason, as the results files list them.

| library | kind | cell | pin | skipped states |
|---|---|---|---|---|
| sky130_fd_sc_hd | plain | inv_8 | A | none |
| sky130_fd_sc_hd | plain | mux2i_1 | A0 | none |
| sky130_fd_sc_hd | plain | mux2i_1 | A1 | none |
| sky130_fd_sc_hd | plain | mux2i_1 | S | none |
| sky130_fd_sc_hd | plain | a22oi_1 | A1 | none |
| sky130_fd_sc_hd | plain | a22oi_1 | A2 | none |
| sky130_fd_sc_hd | plain | a22oi_1 | B1 | none |
| sky130_fd_sc_hd | plain | a22oi_1 | B2 | none |
| sky130_fd_sc_hd | plain | xor2_1 | A | none |
| sky130_fd_sc_hd | plain | xor2_1 | B | none |
| sky130_fd_sc_hd | plain | einvp_1 | A | none |
| sky130_fd_sc_hd | plain | einvp_1 | TE | none |
| sky130_fd_sc_hd | plain | inv_2 | A | none |
| sky130_fd_sc_hd | plain | buf_1 | A | none |
| sky130_fd_sc_hd | plain | nand2_1 | A | none |
| sky130_fd_sc_hd | plain | nand2_1 | B | none |
| sky130_fd_sc_hd | extracted | inv_8 | A | none |
| sky130_fd_sc_hd | extracted | mux2i_1 | A0 | none |
| sky130_fd_sc_hd | extracted | mux2i_1 | A1 | none |
| sky130_fd_sc_hd | extracted | mux2i_1 | S | none |
| sky130_fd_sc_hd | extracted | a22oi_1 | A1 | none |
| sky130_fd_sc_hd | extracted | a22oi_1 | A2 | none |
| sky130_fd_sc_hd | extracted | a22oi_1 | B1 | none |
| sky130_fd_sc_hd | extracted | a22oi_1 | B2 | none |
| sky130_fd_sc_hd | extracted | xor2_1 | A | none |
| sky130_fd_sc_hd | extracted | xor2_1 | B | none |
| sky130_fd_sc_hd | extracted | einvp_1 | A | none |
| sky130_fd_sc_hd | extracted | einvp_1 | TE | none |
| sky130_fd_sc_hd | extracted | inv_2 | A | none |
| sky130_fd_sc_hd | extracted | buf_1 | A | none |
| sky130_fd_sc_hd | extracted | nand2_1 | A | none |
| sky130_fd_sc_hd | extracted | nand2_1 | B | none |
| sky130_fd_sc_hdll | plain | inv_8 | A | none |
| sky130_fd_sc_hdll | plain | mux2i_1 | A0 | none |
| sky130_fd_sc_hdll | plain | mux2i_1 | A1 | none |
| sky130_fd_sc_hdll | plain | mux2i_1 | S | none |
| sky130_fd_sc_hdll | plain | a22oi_1 | A1 | none |
| sky130_fd_sc_hdll | plain | a22oi_1 | A2 | none |
| sky130_fd_sc_hdll | plain | a22oi_1 | B1 | none |
| sky130_fd_sc_hdll | plain | a22oi_1 | B2 | none |
| sky130_fd_sc_hdll | plain | xor2_1 | A | none |
| sky130_fd_sc_hdll | plain | xor2_1 | B | none |
| sky130_fd_sc_hdll | plain | einvp_1 | A | none |
| sky130_fd_sc_hdll | plain | einvp_1 | TE | none |
| sky130_fd_sc_hdll | plain | inv_2 | A | none |
| sky130_fd_sc_hdll | plain | buf_1 | A | none |
| sky130_fd_sc_hdll | plain | nand2_1 | A | none |
| sky130_fd_sc_hdll | plain | nand2_1 | B | none |

## Failed figures

Figures whose runs failed (absent, never defaulted; section 5.6), per results file.

None in the results files read.

Cells left out of the written library by the run: sky130_fd_sc_hd a22oi_1: missed 7.3: sky130_fd_sc_hd a22oi_1/B2 fall_capacitance_range min, error range end -5.5% from the delay-effective capacitance, 1.10 of the limit; 7.3 (c): A1 fall: best single value 2.008 fF at 0.12 of the bound, Kipin's nominal 2.098 fF at 0.66; A1 rise: best single value 2.270 fF at 0.11 of the bound, Kipin's nominal 2.128 fF at 1.00; A2 fall: best single value 1.980 fF at 0.07 of the bound, Kipin's nominal 2.059 fF at 0.56; A2 rise: best single value 2.257 fF at 0.23 of the bound, Kipin's nominal 2.309 fF at 0.44; B1 fall: best single value 1.984 fF at 0.18 of the bound, Kipin's nominal 2.003 fF at 0.43; B1 rise: best single value 2.228 fF at 0.22 of the bound, Kipin's nominal 2.142 fF at 0.71; B2 fall: best single value 1.975 fF at 0.12 of the bound, Kipin's nominal 1.989 fF at 0.40; B2 rise: best single value 2.236 fF at 0.29 of the bound, Kipin's nominal 2.332 fF at 0.74; sky130_fd_sc_hd einvp_1: missed 7.3: sky130_fd_sc_hd einvp_1/TE x6 slew 0.02 ns input fall nominal (state A=0,Z=1), error +8.5 ps (+11.8%), 2.36 of the limit; 7.3 (c): A fall: best single value 2.000 fF at 0.21 of the bound, Kipin's nominal 1.964 fF at 0.82; A rise: best single value 2.237 fF at 0.28 of the bound, Kipin's nominal 2.195 fF at 0.59; TE fall: best single value 2.481 fF at 0.14 of the bound, Kipin's nominal 2.322 fF at 1.40; TE rise: best single value 2.223 fF at 0.51 of the bound, Kipin's nominal 2.552 fF at 2.36; sky130_fd_sc_hd inv_8: missed 7.3: sky130_fd_sc_hd inv_8/A rise_capacitance_range max, error range end -17.7% from the delay-effective capacitance, 3.55 of the limit; 7.3 (c): A fall: best single value 14.879 fF at 0.20 of the bound, Kipin's nominal 14.453 fF at 0.82; A rise: best single value 19.907 fF at 2.15 of the bound, Kipin's nominal 18.430 fF at 3.42; sky130_fd_sc_hd xor2_1: missed 7.3: sky130_fd_sc_hd xor2_1/B x8 slew 0.02 ns input rise nominal (state A=0), error +3.4 ps (+5.5%), 1.11 of the limit; 7.3 (c): A fall: best single value 3.792 fF at 0.11 of the bound, Kipin's nominal 3.913 fF at 0.54; A rise: best single value 4.343 fF at 0.29 of the bound, Kipin's nominal 4.311 fF at 0.44; B fall: best single value 3.755 fF at 0.87 of the bound, Kipin's nominal 3.816 fF at 1.11; B rise: best single value 4.263 fF at 1.78 of the bound, Kipin's nominal 4.267 fF at 1.79; sky130_fd_sc_hdll a22oi_1: missed 7.3: sky130_fd_sc_hdll a22oi_1/B2 fall_capacitance_range min, error range end -8.3% from the delay-effective capacitance, 1.65 of the limit; 7.3 (c): A1 fall: best single value 1.742 fF at 0.13 of the bound, Kipin's nominal 1.826 fF at 0.66; A1 rise: best single value 2.080 fF at 0.16 of the bound, Kipin's nominal 1.958 fF at 1.04; A2 fall: best single value 1.759 fF at 0.08 of the bound, Kipin's nominal 1.832 fF at 0.54; A2 rise: best single value 2.093 fF at 0.26 of the bound, Kipin's nominal 2.183 fF at 0.73; B1 fall: best single value 1.717 fF at 0.23 of the bound, Kipin's nominal 1.708 fF at 0.62; B1 rise: best single value 2.020 fF at 0.34 of the bound, Kipin's nominal 1.987 fF at 0.70; B2 fall: best single value 1.738 fF at 0.16 of the bound, Kipin's nominal 1.719 fF at 0.61; B2 rise: best single value 2.038 fF at 0.39 of the bound, Kipin's nominal 2.200 fF at 1.32; sky130_fd_sc_hdll einvp_1: missed 7.3: sky130_fd_sc_hdll einvp_1/TE x7 slew 0.02 ns input fall nominal (state A=0,Z=0), error +8.6 ps (+15.4%), 3.07 of the limit; 7.3 (c): A fall: best single value 1.705 fF at 0.23 of the bound, Kipin's nominal 1.638 fF at 0.99; A rise: best single value 2.005 fF at 0.34 of the bound, Kipin's nominal 1.998 fF at 0.60; TE fall: best single value 1.889 fF at 0.16 of the bound, Kipin's nominal 1.733 fF at 1.39; TE rise: best single value 1.631 fF at 0.64 of the bound, Kipin's nominal 1.944 fF at 3.07; sky130_fd_sc_hdll inv_8: missed 7.3: sky130_fd_sc_hdll inv_8/A rise_capacitance_range min, error range end -21.0% from the delay-effective capacitance, 4.21 of the limit; 7.3 (c): A fall: best single value 14.106 fF at 0.22 of the bound, Kipin's nominal 13.519 fF at 0.97; A rise: best single value 18.471 fF at 1.33 of the bound, Kipin's nominal 17.731 fF at 2.03; sky130_fd_sc_hdll mux2i_1: missed 7.3: sky130_fd_sc_hdll mux2i_1/S rise_capacitance_range min, error range end -6.8% from the delay-effective capacitance, 1.36 of the limit; 7.3 (c): A0 fall: best single value 1.708 fF at 0.22 of the bound, Kipin's nominal 1.659 fF at 0.87; A0 rise: best single value 2.012 fF at 0.32 of the bound, Kipin's nominal 1.995 fF at 0.62; A1 fall: best single value 1.708 fF at 0.23 of the bound, Kipin's nominal 1.647 fF at 0.94; A1 rise: best single value 2.012 fF at 0.32 of the bound, Kipin's nominal 1.995 fF at 0.62; S fall: best single value 3.498 fF at 0.13 of the bound, Kipin's nominal 3.554 fF at 0.28; S rise: best single value 4.190 fF at 0.66 of the bound, Kipin's nominal 4.233 fF at 0.78; sky130_fd_sc_hdll xor2_1: missed 7.3: sky130_fd_sc_hdll xor2_1/A rise_capacitance_range min, error range end -9.1% from the delay-effective capacitance, 1.82 of the limit; 7.3 (c): A fall: best single value 3.545 fF at 0.16 of the bound, Kipin's nominal 3.619 fF at 0.45; A rise: best single value 4.199 fF at 0.41 of the bound, Kipin's nominal 4.206 fF at 0.45; B fall: best single value 3.180 fF at 0.86 of the bound, Kipin's nominal 3.213 fF at 1.00; B rise: best single value 3.749 fF at 2.24 of the bound, Kipin's nominal 3.804 fF at 2.51; sky130_fd_sc_hd mux2i_1: missed 7.2: extracted mux2i_1 A0 A1=0,S=1 rise static, error -0.1019 fF (-5.5%) against the AC reference 1.8537 fF, 1.13 of the bound

## hdll versus hd, pin by pin (fF)

Every input pin of every cell of the cell list (the kit's pins, kipin.netlists.kit.cell_info), three-state cells and cells of several inputs alike. Ratio = hdll / hd, from the nominal figures at the reference slew; the two sides are joined on cell and pin (a pandas merge; a pin on one side only reads absent on the other). Source: the results files, made by `python -m kipin run` at commit 0f3a2671b902.

### hdll plain against hd plain

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 15.6248 | 14.6833 | 1.064 |
| inv_8 | A | rise_capacitance | 17.7308 | 16.6676 | 1.064 |
| inv_8 | A | fall_capacitance | 13.5187 | 12.6990 | 1.065 |
| mux2i_1 | A0 | capacitance | 1.8268 | 1.6674 | 1.096 |
| mux2i_1 | A0 | rise_capacitance | 1.9950 | 1.7680 | 1.128 |
| mux2i_1 | A0 | fall_capacitance | 1.6586 | 1.5669 | 1.059 |
| mux2i_1 | A1 | capacitance | 1.8214 | 1.6635 | 1.095 |
| mux2i_1 | A1 | rise_capacitance | 1.9954 | 1.7675 | 1.129 |
| mux2i_1 | A1 | fall_capacitance | 1.6475 | 1.5595 | 1.056 |
| mux2i_1 | S | capacitance | 3.8938 | 3.5872 | 1.085 |
| mux2i_1 | S | rise_capacitance | 4.2333 | 3.8702 | 1.094 |
| mux2i_1 | S | fall_capacitance | 3.5542 | 3.3043 | 1.076 |
| a22oi_1 | A1 | capacitance | 1.8921 | 1.7188 | 1.101 |
| a22oi_1 | A1 | rise_capacitance | 1.9582 | 1.7337 | 1.129 |
| a22oi_1 | A1 | fall_capacitance | 1.8260 | 1.7039 | 1.072 |
| a22oi_1 | A2 | capacitance | 2.0075 | 1.8380 | 1.092 |
| a22oi_1 | A2 | rise_capacitance | 2.1833 | 1.9688 | 1.109 |
| a22oi_1 | A2 | fall_capacitance | 1.8317 | 1.7071 | 1.073 |
| a22oi_1 | B1 | capacitance | 1.8476 | 1.6864 | 1.096 |
| a22oi_1 | B1 | rise_capacitance | 1.9872 | 1.7655 | 1.126 |
| a22oi_1 | B1 | fall_capacitance | 1.7080 | 1.6074 | 1.063 |
| a22oi_1 | B2 | capacitance | 1.9597 | 1.8041 | 1.086 |
| a22oi_1 | B2 | rise_capacitance | 2.2000 | 1.9930 | 1.104 |
| a22oi_1 | B2 | fall_capacitance | 1.7194 | 1.6151 | 1.065 |
| xor2_1 | A | capacitance | 3.9124 | 3.5784 | 1.093 |
| xor2_1 | A | rise_capacitance | 4.2058 | 3.7967 | 1.108 |
| xor2_1 | A | fall_capacitance | 3.6190 | 3.3601 | 1.077 |
| xor2_1 | B | capacitance | 3.5081 | 3.2275 | 1.087 |
| xor2_1 | B | rise_capacitance | 3.8035 | 3.4677 | 1.097 |
| xor2_1 | B | fall_capacitance | 3.2127 | 2.9872 | 1.075 |
| einvp_1 | A | capacitance | 1.8180 | 1.6628 | 1.093 |
| einvp_1 | A | rise_capacitance | 1.9981 | 1.7749 | 1.126 |
| einvp_1 | A | fall_capacitance | 1.6379 | 1.5507 | 1.056 |
| einvp_1 | TE | capacitance | 1.8386 | 1.8170 | 1.012 |
| einvp_1 | TE | rise_capacitance | 1.9442 | 1.9327 | 1.006 |
| einvp_1 | TE | fall_capacitance | 1.7330 | 1.7013 | 1.019 |
| inv_2 | A | capacitance | 3.9064 | 3.5898 | 1.088 |
| inv_2 | A | rise_capacitance | 4.2094 | 3.8303 | 1.099 |
| inv_2 | A | fall_capacitance | 3.6034 | 3.3493 | 1.076 |
| buf_1 | A | capacitance | 1.5538 | 1.4452 | 1.075 |
| buf_1 | A | rise_capacitance | 1.6911 | 1.5684 | 1.078 |
| buf_1 | A | fall_capacitance | 1.4165 | 1.3221 | 1.071 |
| nand2_1 | A | capacitance | 1.8934 | 1.7232 | 1.099 |
| nand2_1 | A | rise_capacitance | 1.9586 | 1.7421 | 1.124 |
| nand2_1 | A | fall_capacitance | 1.8282 | 1.7044 | 1.073 |
| nand2_1 | B | capacitance | 2.0051 | 1.8414 | 1.089 |
| nand2_1 | B | rise_capacitance | 2.1677 | 1.9677 | 1.102 |
| nand2_1 | B | fall_capacitance | 1.8426 | 1.7151 | 1.074 |

#### Static and Miller parts, hdll plain against hd plain

Per pin, edge and state kind, at the reference slew of the edge (rise 0.035 ns, fall 0.003 ns): the states of that kind with a record there, the mean static part over them, the least and the greatest Miller part (total - static, as measured, with its sign) and the Miller sign of each state, stated only beyond its resolution as in the section on static and Miller parts above; the ratio is of the mean static parts. A pin, edge and kind on one side only reads absent on the other.

| cell | pin | edge | state kind | hdll states | hdll static (mean) | hdll Miller least .. greatest | hdll Miller signs | hd states | hd static (mean) | hd Miller least .. greatest | hd Miller signs | static hdll / hd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | switching | 1 | 16.1959 | +1.53 .. +1.53 | positive in 1 of 1 state | 1 | 14.3620 | +2.31 .. +2.31 | positive in 1 of 1 state | 1.128 |
| inv_8 | A | fall | switching | 1 | 14.9422 | -1.42 .. -1.42 | negative in 1 of 1 state | 1 | 13.8679 | -1.17 .. -1.17 | negative in 1 of 1 state | 1.077 |
| mux2i_1 | A0 | rise | switching | 2 | 1.9702 | +0.0246 .. +0.025 | positive in 2 of 2 states | 2 | 1.7236 | +0.0409 .. +0.0478 | positive in 2 of 2 states | 1.143 |
| mux2i_1 | A0 | rise | held | 2 | 1.5255 | -0.0693 .. -0.0215 | negative in 2 of 2 states | 2 | 1.3920 | -0.0629 .. -0.00595 | negative in 1, zero within resolution in 1 of 2 states | 1.096 |
| mux2i_1 | A0 | fall | switching | 2 | 1.6819 | -0.0254 .. -0.0211 | negative in 2 of 2 states | 2 | 1.5886 | -0.0243 .. -0.0191 | negative in 2 of 2 states | 1.059 |
| mux2i_1 | A0 | fall | held | 2 | 1.4464 | -0.0786 .. -0.0245 | negative in 2 of 2 states | 2 | 1.3361 | -0.0668 .. -0.0257 | negative in 2 of 2 states | 1.083 |
| mux2i_1 | A1 | rise | switching | 2 | 1.9701 | +0.0252 .. +0.0253 | positive in 2 of 2 states | 2 | 1.7231 | +0.041 .. +0.048 | positive in 2 of 2 states | 1.143 |
| mux2i_1 | A1 | rise | held | 2 | 1.5251 | -0.0694 .. -0.0218 | negative in 2 of 2 states | 2 | 1.3919 | -0.0629 .. -0.0061 | negative in 1, zero within resolution in 1 of 2 states | 1.096 |
| mux2i_1 | A1 | fall | switching | 2 | 1.6708 | -0.0249 .. -0.0218 | negative in 2 of 2 states | 2 | 1.5815 | -0.0241 .. -0.0198 | negative in 2 of 2 states | 1.056 |
| mux2i_1 | A1 | fall | held | 2 | 1.4469 | -0.0783 .. -0.0247 | negative in 2 of 2 states | 2 | 1.3364 | -0.0665 .. -0.026 | negative in 2 of 2 states | 1.083 |
| mux2i_1 | S | rise | switching | 2 | 4.2402 | -0.0141 .. +0.000299 | zero within resolution in 2 of 2 states | 2 | 3.8720 | -0.00407 .. +0.000501 | zero within resolution in 2 of 2 states | 1.095 |
| mux2i_1 | S | rise | held | 2 | 4.2082 | -0.0105 .. -0.00286 | zero within resolution in 2 of 2 states | 2 | 3.8353 | -0.00495 .. +0.000327 | zero within resolution in 2 of 2 states | 1.097 |
| mux2i_1 | S | fall | switching | 2 | 3.5564 | -0.00444 .. +3.16e-05 | zero within resolution in 2 of 2 states | 2 | 3.3076 | -0.00655 .. +1.66e-05 | zero within resolution in 2 of 2 states | 1.075 |
| mux2i_1 | S | fall | held | 2 | 3.5904 | -0.00499 .. +0.000308 | zero within resolution in 2 of 2 states | 2 | 3.3309 | -0.00719 .. +0.000206 | zero within resolution in 2 of 2 states | 1.078 |
| a22oi_1 | A1 | rise | switching | 3 | 1.9635 | -0.00586 .. -0.00418 | zero within resolution in 3 of 3 states | 3 | 1.7197 | +0.0137 .. +0.0142 | zero within resolution in 3 of 3 states | 1.142 |
| a22oi_1 | A1 | rise | held | 5 | 1.9097 | -0.0593 .. -0.0103 | negative in 1, zero within resolution in 4 of 5 states | 5 | 1.6741 | -0.0544 .. -0.00533 | negative in 1, zero within resolution in 4 of 5 states | 1.141 |
| a22oi_1 | A1 | fall | switching | 3 | 1.8360 | -0.0107 .. -0.00855 | zero within resolution in 3 of 3 states | 3 | 1.7134 | -0.0104 .. -0.00774 | zero within resolution in 3 of 3 states | 1.072 |
| a22oi_1 | A1 | fall | held | 5 | 1.6544 | -0.0132 .. -0.00428 | zero within resolution in 5 of 5 states | 5 | 1.4991 | -0.0149 .. -0.00516 | zero within resolution in 5 of 5 states | 1.104 |
| a22oi_1 | A2 | rise | switching | 3 | 2.1946 | -0.012 .. -0.01 | zero within resolution in 3 of 3 states | 3 | 1.9726 | -0.00442 .. -0.00236 | zero within resolution in 3 of 3 states | 1.113 |
| a22oi_1 | A2 | rise | held | 5 | 2.1086 | -0.00454 .. +3.39e-08 | zero within resolution in 5 of 5 states | 5 | 1.8927 | -0.00333 .. +1.37e-08 | zero within resolution in 5 of 5 states | 1.114 |
| a22oi_1 | A2 | fall | switching | 3 | 1.8360 | -0.00445 .. -0.00408 | zero within resolution in 3 of 3 states | 3 | 1.7134 | -0.00656 .. -0.00589 | zero within resolution in 3 of 3 states | 1.072 |
| a22oi_1 | A2 | fall | held | 5 | 1.8380 | -0.00409 .. +0.000221 | zero within resolution in 5 of 5 states | 5 | 1.6955 | -0.00585 .. +0.000188 | zero within resolution in 5 of 5 states | 1.084 |
| a22oi_1 | B1 | rise | switching | 3 | 1.9635 | +0.0228 .. +0.0253 | positive in 3 of 3 states | 3 | 1.7197 | +0.0457 .. +0.0459 | positive in 3 of 3 states | 1.142 |
| a22oi_1 | B1 | rise | held | 5 | 1.6258 | -0.0692 .. -0.00623 | negative in 2, zero within resolution in 3 of 5 states | 5 | 1.4479 | -0.0628 .. +0.00669 | negative in 2, zero within resolution in 3 of 5 states | 1.123 |
| a22oi_1 | B1 | fall | switching | 3 | 1.7326 | -0.0264 .. -0.0215 | negative in 3 of 3 states | 3 | 1.6304 | -0.0251 .. -0.0194 | negative in 3 of 3 states | 1.063 |
| a22oi_1 | B1 | fall | held | 5 | 1.5116 | -0.0703 .. -0.0201 | negative in 5 of 5 states | 5 | 1.3806 | -0.062 .. -0.0177 | negative in 5 of 5 states | 1.095 |
| a22oi_1 | B2 | rise | switching | 3 | 2.1946 | +0.00447 .. +0.00575 | zero within resolution in 3 of 3 states | 3 | 1.9726 | +0.0196 .. +0.0209 | positive in 2, zero within resolution in 1 of 3 states | 1.113 |
| a22oi_1 | B2 | rise | held | 5 | 1.8248 | -0.00713 .. +0.00788 | zero within resolution in 5 of 5 states | 5 | 1.6665 | -0.0049 .. +0.0137 | zero within resolution in 5 of 5 states | 1.095 |
| a22oi_1 | B2 | fall | switching | 3 | 1.7326 | -0.0138 .. -0.0123 | zero within resolution in 3 of 3 states | 3 | 1.6304 | -0.016 .. -0.0141 | zero within resolution in 3 of 3 states | 1.063 |
| a22oi_1 | B2 | fall | held | 5 | 1.6952 | -0.0381 .. -0.000678 | negative in 3, zero within resolution in 2 of 5 states | 5 | 1.5770 | -0.0321 .. -0.000666 | negative in 3, zero within resolution in 2 of 5 states | 1.075 |
| xor2_1 | A | rise | switching | 2 | 4.2124 | -0.0137 .. +0.000459 | zero within resolution in 2 of 2 states | 2 | 3.7966 | -0.000403 .. +0.000592 | zero within resolution in 2 of 2 states | 1.110 |
| xor2_1 | A | fall | switching | 2 | 3.6238 | -0.00643 .. -0.00319 | zero within resolution in 2 of 2 states | 2 | 3.3660 | -0.00846 .. -0.00338 | zero within resolution in 2 of 2 states | 1.077 |
| xor2_1 | B | rise | switching | 2 | 3.8213 | -0.0342 .. -0.00131 | zero within resolution in 2 of 2 states | 2 | 3.4647 | -0.0163 .. +0.0225 | zero within resolution in 2 of 2 states | 1.103 |
| xor2_1 | B | fall | switching | 2 | 3.2293 | -0.0194 .. -0.0139 | zero within resolution in 2 of 2 states | 2 | 3.0031 | -0.019 .. -0.0128 | zero within resolution in 2 of 2 states | 1.075 |
| einvp_1 | A | rise | switching | 1 | 1.9703 | +0.0278 .. +0.0278 | positive in 1 of 1 state | 1 | 1.7230 | +0.052 .. +0.052 | positive in 1 of 1 state | 1.144 |
| einvp_1 | A | rise | held | 2 | 1.5246 | -0.122 .. -0.0601 | negative in 2 of 2 states | 2 | 1.3917 | -0.129 .. -0.0367 | negative in 2 of 2 states | 1.096 |
| einvp_1 | A | fall | switching | 1 | 1.6654 | -0.0275 .. -0.0275 | negative in 1 of 1 state | 1 | 1.5779 | -0.0272 .. -0.0272 | negative in 1 of 1 state | 1.055 |
| einvp_1 | A | fall | held | 2 | 1.4465 | -0.0966 .. -0.032 | negative in 2 of 2 states | 2 | 1.3360 | -0.0828 .. -0.0352 | negative in 2 of 2 states | 1.083 |
| einvp_1 | TE | rise | switching | 4 | 1.9465 | -0.0094 .. +1.77e-05 | zero within resolution in 4 of 4 states | 4 | 1.9345 | -0.00791 .. +0.000519 | zero within resolution in 4 of 4 states | 1.006 |
| einvp_1 | TE | fall | switching | 2 | 1.7354 | -0.00483 .. +2.76e-05 | zero within resolution in 2 of 2 states | 2 | 1.7049 | -0.00711 .. +1.33e-05 | zero within resolution in 2 of 2 states | 1.018 |
| inv_2 | A | rise | switching | 1 | 4.0490 | +0.16 .. +0.16 | positive in 1 of 1 state | 1 | 3.5905 | +0.24 .. +0.24 | positive in 1 of 1 state | 1.128 |
| inv_2 | A | fall | switching | 1 | 3.7356 | -0.132 .. -0.132 | negative in 1 of 1 state | 1 | 3.4670 | -0.118 .. -0.118 | negative in 1 of 1 state | 1.077 |
| buf_1 | A | rise | switching | 1 | 1.6898 | +0.00133 .. +0.00133 | zero within resolution in 1 of 1 state | 1 | 1.5668 | +0.00164 .. +0.00164 | zero within resolution in 1 of 1 state | 1.079 |
| buf_1 | A | fall | switching | 1 | 1.4195 | -0.003 .. -0.003 | zero within resolution in 1 of 1 state | 1 | 1.3244 | -0.0023 .. -0.0023 | zero within resolution in 1 of 1 state | 1.072 |
| nand2_1 | A | rise | switching | 1 | 1.9355 | +0.0231 .. +0.0231 | positive in 1 of 1 state | 1 | 1.7009 | +0.0411 .. +0.0411 | positive in 1 of 1 state | 1.138 |
| nand2_1 | A | rise | held | 1 | 1.7684 | +0.004 .. +0.004 | zero within resolution in 1 of 1 state | 1 | 1.5225 | +0.0072 .. +0.0072 | zero within resolution in 1 of 1 state | 1.161 |
| nand2_1 | A | fall | switching | 1 | 1.8579 | -0.0298 .. -0.0298 | negative in 1 of 1 state | 1 | 1.7324 | -0.028 .. -0.028 | negative in 1 of 1 state | 1.072 |
| nand2_1 | A | fall | held | 1 | 1.6007 | -0.0655 .. -0.0655 | negative in 1 of 1 state | 1 | 1.4166 | -0.0537 .. -0.0537 | negative in 1 of 1 state | 1.130 |
| nand2_1 | B | rise | switching | 1 | 2.1666 | +0.00103 .. +0.00103 | zero within resolution in 1 of 1 state | 1 | 1.9538 | +0.0138 .. +0.0138 | zero within resolution in 1 of 1 state | 1.109 |
| nand2_1 | B | rise | held | 1 | 2.1000 | +0.0102 .. +0.0102 | zero within resolution in 1 of 1 state | 1 | 1.8870 | +0.00914 .. +0.00914 | zero within resolution in 1 of 1 state | 1.113 |
| nand2_1 | B | fall | switching | 1 | 1.8579 | -0.0154 .. -0.0154 | zero within resolution in 1 of 1 state | 1 | 1.7324 | -0.0174 .. -0.0174 | negative in 1 of 1 state | 1.072 |
| nand2_1 | B | fall | held | 1 | 1.9067 | -0.0363 .. -0.0363 | negative in 1 of 1 state | 1 | 1.7440 | -0.0281 .. -0.0281 | negative in 1 of 1 state | 1.093 |

### hdll plain against hd extracted

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 15.6248 | 16.4411 | 0.950 |
| inv_8 | A | rise_capacitance | 17.7308 | 18.4296 | 0.962 |
| inv_8 | A | fall_capacitance | 13.5187 | 14.4526 | 0.935 |
| mux2i_1 | A0 | capacitance | 1.8268 | 2.0241 | 0.903 |
| mux2i_1 | A0 | rise_capacitance | 1.9950 | 2.1049 | 0.948 |
| mux2i_1 | A0 | fall_capacitance | 1.6586 | 1.9433 | 0.854 |
| mux2i_1 | A1 | capacitance | 1.8214 | 2.1300 | 0.855 |
| mux2i_1 | A1 | rise_capacitance | 1.9954 | 2.2376 | 0.892 |
| mux2i_1 | A1 | fall_capacitance | 1.6475 | 2.0225 | 0.815 |
| mux2i_1 | S | capacitance | 3.8938 | 4.3120 | 0.903 |
| mux2i_1 | S | rise_capacitance | 4.2333 | 4.5802 | 0.924 |
| mux2i_1 | S | fall_capacitance | 3.5542 | 4.0438 | 0.879 |
| a22oi_1 | A1 | capacitance | 1.8921 | 2.1128 | 0.896 |
| a22oi_1 | A1 | rise_capacitance | 1.9582 | 2.1276 | 0.920 |
| a22oi_1 | A1 | fall_capacitance | 1.8260 | 2.0980 | 0.870 |
| a22oi_1 | A2 | capacitance | 2.0075 | 2.1842 | 0.919 |
| a22oi_1 | A2 | rise_capacitance | 2.1833 | 2.3093 | 0.945 |
| a22oi_1 | A2 | fall_capacitance | 1.8317 | 2.0591 | 0.890 |
| a22oi_1 | B1 | capacitance | 1.8476 | 2.0728 | 0.891 |
| a22oi_1 | B1 | rise_capacitance | 1.9872 | 2.1423 | 0.928 |
| a22oi_1 | B1 | fall_capacitance | 1.7080 | 2.0033 | 0.853 |
| a22oi_1 | B2 | capacitance | 1.9597 | 2.1607 | 0.907 |
| a22oi_1 | B2 | rise_capacitance | 2.2000 | 2.3320 | 0.943 |
| a22oi_1 | B2 | fall_capacitance | 1.7194 | 1.9895 | 0.864 |
| xor2_1 | A | capacitance | 3.9124 | 4.1120 | 0.951 |
| xor2_1 | A | rise_capacitance | 4.2058 | 4.3114 | 0.975 |
| xor2_1 | A | fall_capacitance | 3.6190 | 3.9127 | 0.925 |
| xor2_1 | B | capacitance | 3.5081 | 4.0414 | 0.868 |
| xor2_1 | B | rise_capacitance | 3.8035 | 4.2672 | 0.891 |
| xor2_1 | B | fall_capacitance | 3.2127 | 3.8156 | 0.842 |
| einvp_1 | A | capacitance | 1.8180 | 2.0795 | 0.874 |
| einvp_1 | A | rise_capacitance | 1.9981 | 2.1953 | 0.910 |
| einvp_1 | A | fall_capacitance | 1.6379 | 1.9638 | 0.834 |
| einvp_1 | TE | capacitance | 1.8386 | 2.4370 | 0.754 |
| einvp_1 | TE | rise_capacitance | 1.9442 | 2.5520 | 0.762 |
| einvp_1 | TE | fall_capacitance | 1.7330 | 2.3220 | 0.746 |
| inv_2 | A | capacitance | 3.9064 | 4.0839 | 0.957 |
| inv_2 | A | rise_capacitance | 4.2094 | 4.3234 | 0.974 |
| inv_2 | A | fall_capacitance | 3.6034 | 3.8443 | 0.937 |
| buf_1 | A | capacitance | 1.5538 | 1.8368 | 0.846 |
| buf_1 | A | rise_capacitance | 1.6911 | 1.9693 | 0.859 |
| buf_1 | A | fall_capacitance | 1.4165 | 1.7043 | 0.831 |
| nand2_1 | A | capacitance | 1.8934 | 2.0593 | 0.919 |
| nand2_1 | A | rise_capacitance | 1.9586 | 2.0833 | 0.940 |
| nand2_1 | A | fall_capacitance | 1.8282 | 2.0353 | 0.898 |
| nand2_1 | B | capacitance | 2.0051 | 2.1896 | 0.916 |
| nand2_1 | B | rise_capacitance | 2.1677 | 2.3099 | 0.938 |
| nand2_1 | B | fall_capacitance | 1.8426 | 2.0692 | 0.890 |

#### Static and Miller parts, hdll plain against hd extracted

Per pin, edge and state kind, at the reference slew of the edge (rise 0.035 ns, fall 0.003 ns): the states of that kind with a record there, the mean static part over them, the least and the greatest Miller part (total - static, as measured, with its sign) and the Miller sign of each state, stated only beyond its resolution as in the section on static and Miller parts above; the ratio is of the mean static parts. A pin, edge and kind on one side only reads absent on the other.

| cell | pin | edge | state kind | hdll states | hdll static (mean) | hdll Miller least .. greatest | hdll Miller signs | hd states | hd static (mean) | hd Miller least .. greatest | hd Miller signs | static hdll / hd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | switching | 1 | 16.1959 | +1.53 .. +1.53 | positive in 1 of 1 state | 1 | 16.2336 | +2.2 .. +2.2 | positive in 1 of 1 state | 0.998 |
| inv_8 | A | fall | switching | 1 | 14.9422 | -1.42 .. -1.42 | negative in 1 of 1 state | 1 | 15.7434 | -1.29 .. -1.29 | negative in 1 of 1 state | 0.949 |
| mux2i_1 | A0 | rise | switching | 2 | 1.9702 | +0.0246 .. +0.025 | positive in 2 of 2 states | 2 | 2.0660 | +0.0367 .. +0.0412 | positive in 2 of 2 states | 0.954 |
| mux2i_1 | A0 | rise | held | 2 | 1.5255 | -0.0693 .. -0.0215 | negative in 2 of 2 states | 2 | 1.7730 | -0.0614 .. -0.000804 | negative in 1, zero within resolution in 1 of 2 states | 0.860 |
| mux2i_1 | A0 | fall | switching | 2 | 1.6819 | -0.0254 .. -0.0211 | negative in 2 of 2 states | 2 | 1.9698 | -0.0291 .. -0.024 | negative in 2 of 2 states | 0.854 |
| mux2i_1 | A0 | fall | held | 2 | 1.4464 | -0.0786 .. -0.0245 | negative in 2 of 2 states | 2 | 1.7944 | -0.0628 .. -0.0289 | negative in 2 of 2 states | 0.806 |
| mux2i_1 | A1 | rise | switching | 2 | 1.9701 | +0.0252 .. +0.0253 | positive in 2 of 2 states | 2 | 2.1959 | +0.0378 .. +0.0456 | positive in 2 of 2 states | 0.897 |
| mux2i_1 | A1 | rise | held | 2 | 1.5251 | -0.0694 .. -0.0218 | negative in 2 of 2 states | 2 | 1.8954 | -0.066 .. -0.0119 | negative in 1, zero within resolution in 1 of 2 states | 0.805 |
| mux2i_1 | A1 | fall | switching | 2 | 1.6708 | -0.0249 .. -0.0218 | negative in 2 of 2 states | 2 | 2.0562 | -0.0365 .. -0.0309 | negative in 2 of 2 states | 0.813 |
| mux2i_1 | A1 | fall | held | 2 | 1.4469 | -0.0783 .. -0.0247 | negative in 2 of 2 states | 2 | 1.8710 | -0.08 .. -0.0334 | negative in 2 of 2 states | 0.773 |
| mux2i_1 | S | rise | switching | 2 | 4.2402 | -0.0141 .. +0.000299 | zero within resolution in 2 of 2 states | 2 | 4.5827 | -0.00544 .. +0.000447 | zero within resolution in 2 of 2 states | 0.925 |
| mux2i_1 | S | rise | held | 2 | 4.2082 | -0.0105 .. -0.00286 | zero within resolution in 2 of 2 states | 2 | 4.5504 | -0.00449 .. -0.00163 | zero within resolution in 2 of 2 states | 0.925 |
| mux2i_1 | S | fall | switching | 2 | 3.5564 | -0.00444 .. +3.16e-05 | zero within resolution in 2 of 2 states | 2 | 4.0457 | -0.00368 .. -9.37e-05 | zero within resolution in 2 of 2 states | 0.879 |
| mux2i_1 | S | fall | held | 2 | 3.5904 | -0.00499 .. +0.000308 | zero within resolution in 2 of 2 states | 2 | 4.0695 | -0.0043 .. -8.64e-05 | zero within resolution in 2 of 2 states | 0.882 |
| a22oi_1 | A1 | rise | switching | 3 | 1.9635 | -0.00586 .. -0.00418 | zero within resolution in 3 of 3 states | 3 | 2.1151 | +0.0116 .. +0.0129 | zero within resolution in 3 of 3 states | 0.928 |
| a22oi_1 | A1 | rise | held | 5 | 1.9097 | -0.0593 .. -0.0103 | negative in 1, zero within resolution in 4 of 5 states | 5 | 2.0818 | -0.0554 .. -0.00831 | negative in 1, zero within resolution in 4 of 5 states | 0.917 |
| a22oi_1 | A1 | fall | switching | 3 | 1.8360 | -0.0107 .. -0.00855 | zero within resolution in 3 of 3 states | 3 | 2.1146 | -0.0176 .. -0.0146 | zero within resolution in 3 of 3 states | 0.868 |
| a22oi_1 | A1 | fall | held | 5 | 1.6544 | -0.0132 .. -0.00428 | zero within resolution in 5 of 5 states | 5 | 1.9174 | -0.0216 .. -0.0103 | negative in 1, zero within resolution in 4 of 5 states | 0.863 |
| a22oi_1 | A2 | rise | switching | 3 | 2.1946 | -0.012 .. -0.01 | zero within resolution in 3 of 3 states | 3 | 2.3141 | -0.00504 .. -0.00452 | zero within resolution in 3 of 3 states | 0.948 |
| a22oi_1 | A2 | rise | held | 5 | 2.1086 | -0.00454 .. +3.39e-08 | zero within resolution in 5 of 5 states | 5 | 2.2437 | -0.00618 .. -0.000292 | zero within resolution in 5 of 5 states | 0.940 |
| a22oi_1 | A2 | fall | switching | 3 | 1.8360 | -0.00445 .. -0.00408 | zero within resolution in 3 of 3 states | 3 | 2.0705 | -0.0118 .. -0.0107 | zero within resolution in 3 of 3 states | 0.887 |
| a22oi_1 | A2 | fall | held | 5 | 1.8380 | -0.00409 .. +0.000221 | zero within resolution in 5 of 5 states | 5 | 2.0708 | -0.0118 .. -0.00201 | zero within resolution in 5 of 5 states | 0.888 |
| a22oi_1 | B1 | rise | switching | 3 | 1.9635 | +0.0228 .. +0.0253 | positive in 3 of 3 states | 3 | 2.1061 | +0.036 .. +0.0367 | positive in 3 of 3 states | 0.932 |
| a22oi_1 | B1 | rise | held | 5 | 1.6258 | -0.0692 .. -0.00623 | negative in 2, zero within resolution in 3 of 5 states | 5 | 1.8453 | -0.0646 .. -0.00117 | negative in 2, zero within resolution in 3 of 5 states | 0.881 |
| a22oi_1 | B1 | fall | switching | 3 | 1.7326 | -0.0264 .. -0.0215 | negative in 3 of 3 states | 3 | 2.0364 | -0.0352 .. -0.0301 | negative in 3 of 3 states | 0.851 |
| a22oi_1 | B1 | fall | held | 5 | 1.5116 | -0.0703 .. -0.0201 | negative in 5 of 5 states | 5 | 1.7939 | -0.0644 .. -0.0272 | negative in 5 of 5 states | 0.843 |
| a22oi_1 | B2 | rise | switching | 3 | 2.1946 | +0.00447 .. +0.00575 | zero within resolution in 3 of 3 states | 3 | 2.3202 | +0.0115 .. +0.012 | zero within resolution in 3 of 3 states | 0.946 |
| a22oi_1 | B2 | rise | held | 5 | 1.8248 | -0.00713 .. +0.00788 | zero within resolution in 5 of 5 states | 5 | 2.0210 | -0.00681 .. +0.00696 | zero within resolution in 5 of 5 states | 0.903 |
| a22oi_1 | B2 | fall | switching | 3 | 1.7326 | -0.0138 .. -0.0123 | zero within resolution in 3 of 3 states | 3 | 2.0077 | -0.019 .. -0.0173 | zero within resolution in 3 of 3 states | 0.863 |
| a22oi_1 | B2 | fall | held | 5 | 1.6952 | -0.0381 .. -0.000678 | negative in 3, zero within resolution in 2 of 5 states | 5 | 1.9618 | -0.0336 .. -0.00222 | negative in 3, zero within resolution in 2 of 5 states | 0.864 |
| xor2_1 | A | rise | switching | 2 | 4.2124 | -0.0137 .. +0.000459 | zero within resolution in 2 of 2 states | 2 | 4.3121 | -0.00207 .. +0.000682 | zero within resolution in 2 of 2 states | 0.977 |
| xor2_1 | A | fall | switching | 2 | 3.6238 | -0.00643 .. -0.00319 | zero within resolution in 2 of 2 states | 2 | 3.9169 | -0.00615 .. -0.0024 | zero within resolution in 2 of 2 states | 0.925 |
| xor2_1 | B | rise | switching | 2 | 3.8213 | -0.0342 .. -0.00131 | zero within resolution in 2 of 2 states | 2 | 4.2694 | -0.0219 .. +0.0175 | zero within resolution in 2 of 2 states | 0.895 |
| xor2_1 | B | fall | switching | 2 | 3.2293 | -0.0194 .. -0.0139 | zero within resolution in 2 of 2 states | 2 | 3.8320 | -0.0185 .. -0.0144 | zero within resolution in 2 of 2 states | 0.843 |
| einvp_1 | A | rise | switching | 1 | 1.9703 | +0.0278 .. +0.0278 | positive in 1 of 1 state | 1 | 2.1470 | +0.0483 .. +0.0483 | positive in 1 of 1 state | 0.918 |
| einvp_1 | A | rise | held | 2 | 1.5246 | -0.122 .. -0.0601 | negative in 2 of 2 states | 2 | 1.8455 | -0.14 .. -0.0484 | negative in 2 of 2 states | 0.826 |
| einvp_1 | A | fall | switching | 1 | 1.6654 | -0.0275 .. -0.0275 | negative in 1 of 1 state | 1 | 2.0161 | -0.0523 .. -0.0523 | negative in 1 of 1 state | 0.826 |
| einvp_1 | A | fall | held | 2 | 1.4465 | -0.0966 .. -0.032 | negative in 2 of 2 states | 2 | 1.8281 | -0.106 .. -0.054 | negative in 2 of 2 states | 0.791 |
| einvp_1 | TE | rise | switching | 4 | 1.9465 | -0.0094 .. +1.77e-05 | zero within resolution in 4 of 4 states | 4 | 2.5534 | -0.0066 .. +0.000832 | zero within resolution in 4 of 4 states | 0.762 |
| einvp_1 | TE | fall | switching | 2 | 1.7354 | -0.00483 .. +2.76e-05 | zero within resolution in 2 of 2 states | 2 | 2.3243 | -0.00434 .. -0.00018 | zero within resolution in 2 of 2 states | 0.747 |
| inv_2 | A | rise | switching | 1 | 4.0490 | +0.16 .. +0.16 | positive in 1 of 1 state | 1 | 4.0893 | +0.234 .. +0.234 | positive in 1 of 1 state | 0.990 |
| inv_2 | A | fall | switching | 1 | 3.7356 | -0.132 .. -0.132 | negative in 1 of 1 state | 1 | 3.9676 | -0.123 .. -0.123 | negative in 1 of 1 state | 0.942 |
| buf_1 | A | rise | switching | 1 | 1.6898 | +0.00133 .. +0.00133 | zero within resolution in 1 of 1 state | 1 | 1.9676 | +0.00171 .. +0.00171 | zero within resolution in 1 of 1 state | 0.859 |
| buf_1 | A | fall | switching | 1 | 1.4195 | -0.003 .. -0.003 | zero within resolution in 1 of 1 state | 1 | 1.7068 | -0.0025 .. -0.0025 | zero within resolution in 1 of 1 state | 0.832 |
| nand2_1 | A | rise | switching | 1 | 1.9355 | +0.0231 .. +0.0231 | positive in 1 of 1 state | 1 | 2.0442 | +0.0391 .. +0.0391 | positive in 1 of 1 state | 0.947 |
| nand2_1 | A | rise | held | 1 | 1.7684 | +0.004 .. +0.004 | zero within resolution in 1 of 1 state | 1 | 1.8828 | +0.00553 .. +0.00553 | zero within resolution in 1 of 1 state | 0.939 |
| nand2_1 | A | fall | switching | 1 | 1.8579 | -0.0298 .. -0.0298 | negative in 1 of 1 state | 1 | 2.0715 | -0.0361 .. -0.0361 | negative in 1 of 1 state | 0.897 |
| nand2_1 | A | fall | held | 1 | 1.6007 | -0.0655 .. -0.0655 | negative in 1 of 1 state | 1 | 1.7730 | -0.0615 .. -0.0615 | negative in 1 of 1 state | 0.903 |
| nand2_1 | B | rise | switching | 1 | 2.1666 | +0.00103 .. +0.00103 | zero within resolution in 1 of 1 state | 1 | 2.3013 | +0.00868 .. +0.00868 | zero within resolution in 1 of 1 state | 0.942 |
| nand2_1 | B | rise | held | 1 | 2.1000 | +0.0102 .. +0.0102 | zero within resolution in 1 of 1 state | 1 | 2.2386 | +0.00731 .. +0.00731 | zero within resolution in 1 of 1 state | 0.938 |
| nand2_1 | B | fall | switching | 1 | 1.8579 | -0.0154 .. -0.0154 | zero within resolution in 1 of 1 state | 1 | 2.0863 | -0.017 .. -0.017 | zero within resolution in 1 of 1 state | 0.891 |
| nand2_1 | B | fall | held | 1 | 1.9067 | -0.0363 .. -0.0363 | negative in 1 of 1 state | 1 | 2.1169 | -0.031 .. -0.031 | negative in 1 of 1 state | 0.901 |

## Timing arcs and senses

How Kipin builds the timing arcs of a combinational or three-state cell (kipin.characterise.timing_arcs),
from the function strings of the kit's Liberty. The report includes this text from kipin/report/timing_arcs.md.

- **One arc per switching state where a pin has more than one.** A state of a pin is switching where
  the pin's edge changes the output's level. Where a pin has more than one switching state, Kipin
  writes one arc per switching state, each with its own `when` (the levels of the other inputs, e.g.
  `!B`) and its own timing_sense (kipin.states.state_sense: positive_unate where the output follows
  the pin in that state, negative_unate where it opposes it). Where a pin has one switching state, one
  arc without `when`.
- **xor2_1: per-state arcs rather than one non_unate arc.** For xor2_1's A this gives two arcs, `when`
  `!B` positive_unate and `when` `B` negative_unate (B likewise with A), rather than one non_unate arc.
  Per-state arcs let OpenSTA bound min and max analysis by the state's own tables, and keep the sense
  exact: each arc's sense is the one the output has in that state, where a non_unate arc leaves both
  output edges possible from either input edge.
- **Grid.** The NLDM tables of a cell are indexed by config/kipin.toml [nldm] slews_ns and loads_pF
  (the loads per unit of the cell's drive): a 12 x 11 grid. A cell of more than [nldm.compact]
  above_arcs (4) timing arcs uses the compact 7 x 7 grid of [nldm.compact], so that its
  Liberty fragment stays under the 50000 bytes of section 6.1 (limits.toml
  fragment_max_bytes); a three-state disable table has the grid's slews alone.

### sky130_fd_sc_hd

Read from the written Liberty build/liberty/sky130_fd_sc_hd__tt_025C_1v80.lib, made by `python -m kipin.liberty.merge build` at commit 0f3a2671b902. Fragments: each one's own comment names its command and commit.

| cell | output | related pin | timing_type | timing_sense | when | tables |
|---|---|---|---|---|---|---|
| inv_8 | - | - | - | - | - | left out by the run (7.3: range end -17.7% from the delay-effective capacitance, 3.55 of the limit); on the unmet list |
| mux2i_1 | - | - | - | - | - | left out by the run (7.2: -0.1019 fF (-5.5%) against the AC reference 1.8537 fF, 1.13 of the bound); on the unmet list |
| a22oi_1 | - | - | - | - | - | left out by the run (7.3: range end -5.5% from the delay-effective capacitance, 1.10 of the limit); on the unmet list |
| xor2_1 | - | - | - | - | - | left out by the run (7.3: +3.4 ps (+5.5%), 1.11 of the limit); on the unmet list |
| einvp_1 | - | - | - | - | - | left out by the run (7.3: +8.5 ps (+11.8%), 2.36 of the limit); on the unmet list |
| inv_2 | Y | A | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| buf_1 | X | A | combinational | positive_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| nand2_1 | Y | A | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| nand2_1 | Y | B | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |

Per-state arcs of opposite senses in this library: none. Arcs written non_unate: 0.

Grid of each cell: the grid of its written 2-D tables against the rule (config/kipin.toml [nldm], [nldm.compact]), and the size of its fragment build/liberty/fragments/sky130_fd_sc_hd/tt_025C_1v80/<cell>.lib.

| cell | timing arcs | grid by the rule (slews x loads) | grid written | 1-D tables written | fragment bytes | fragment made by |
|---|---|---|---|---|---|---|
| inv_8 | - | - | - | - | - | left out by the run (7.3: range end -17.7% from the delay-effective capacitance, 3.55 of the limit); on the unmet list |
| mux2i_1 | - | - | - | - | - | left out by the run (7.2: -0.1019 fF (-5.5%) against the AC reference 1.8537 fF, 1.13 of the bound); on the unmet list |
| a22oi_1 | - | - | - | - | - | left out by the run (7.3: range end -5.5% from the delay-effective capacitance, 1.10 of the limit); on the unmet list |
| xor2_1 | - | - | - | - | - | left out by the run (7.3: +3.4 ps (+5.5%), 1.11 of the limit); on the unmet list |
| einvp_1 | - | - | - | - | - | left out by the run (7.3: +8.5 ps (+11.8%), 2.36 of the limit); on the unmet list |
| inv_2 | 1 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 9141 (under 50000) | `python -m kipin run` at commit 0f3a2671b902 |
| buf_1 | 1 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 9099 (under 50000) | `python -m kipin run` at commit 0f3a2671b902 |
| nand2_1 | 2 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 17169 (under 50000) | `python -m kipin run` at commit 0f3a2671b902 |

### sky130_fd_sc_hdll

Read from the written Liberty build/liberty/sky130_fd_sc_hdll__tt_025C_1v80.lib, made by `python -m kipin.liberty.merge build` at commit 0f3a2671b902. Fragments: each one's own comment names its command and commit.

| cell | output | related pin | timing_type | timing_sense | when | tables |
|---|---|---|---|---|---|---|
| inv_8 | - | - | - | - | - | left out by the run (7.3: range end -21.0% from the delay-effective capacitance, 4.21 of the limit); on the unmet list |
| mux2i_1 | - | - | - | - | - | left out by the run (7.3: range end -6.8% from the delay-effective capacitance, 1.36 of the limit); on the unmet list |
| a22oi_1 | - | - | - | - | - | left out by the run (7.3: range end -8.3% from the delay-effective capacitance, 1.65 of the limit); on the unmet list |
| xor2_1 | - | - | - | - | - | left out by the run (7.3: range end -9.1% from the delay-effective capacitance, 1.82 of the limit); on the unmet list |
| einvp_1 | - | - | - | - | - | left out by the run (7.3: +8.6 ps (+15.4%), 3.07 of the limit); on the unmet list |
| inv_2 | Y | A | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| buf_1 | X | A | combinational | positive_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| nand2_1 | Y | A | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| nand2_1 | Y | B | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |

Per-state arcs of opposite senses in this library: none. Arcs written non_unate: 0.

Grid of each cell: the grid of its written 2-D tables against the rule (config/kipin.toml [nldm], [nldm.compact]), and the size of its fragment build/liberty/fragments/sky130_fd_sc_hdll/tt_025C_1v80/<cell>.lib.

| cell | timing arcs | grid by the rule (slews x loads) | grid written | 1-D tables written | fragment bytes | fragment made by |
|---|---|---|---|---|---|---|
| inv_8 | - | - | - | - | - | left out by the run (7.3: range end -21.0% from the delay-effective capacitance, 4.21 of the limit); on the unmet list |
| mux2i_1 | - | - | - | - | - | left out by the run (7.3: range end -6.8% from the delay-effective capacitance, 1.36 of the limit); on the unmet list |
| a22oi_1 | - | - | - | - | - | left out by the run (7.3: range end -8.3% from the delay-effective capacitance, 1.65 of the limit); on the unmet list |
| xor2_1 | - | - | - | - | - | left out by the run (7.3: range end -9.1% from the delay-effective capacitance, 1.82 of the limit); on the unmet list |
| einvp_1 | - | - | - | - | - | left out by the run (7.3: +8.6 ps (+15.4%), 3.07 of the limit); on the unmet list |
| inv_2 | 1 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 9106 (under 50000) | `python -m kipin run` at commit 0f3a2671b902 |
| buf_1 | 1 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 9108 (under 50000) | `python -m kipin run` at commit 0f3a2671b902 |
| nand2_1 | 2 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 17168 (under 50000) | `python -m kipin run` at commit 0f3a2671b902 |

## Three-state outputs

Kipin's definitions for a three-state output, as kipin.states and kipin.characterise.timing_arcs
build them; the one setting is config/kipin.toml [three_state] disable_current_fraction
(0.1). The report includes this text from kipin/report/three_state.md.

- **Output value.** An output's value is 0, 1 or Z: Z (disabled, high impedance) where its Liberty
  `three_state` function is 1. A pin's edge switches a state when it changes that value, a change
  between driven and disabled included; a state in which it does not is held (section 5.2).
- **Output held while disabled (static).** A disabled output sits at the level its bus left it at;
  both levels are states of the pin, labelled Z=0 and Z=1 (kipin.states.State z_start). An output
  disabled before and after the pin's edge keeps that level: the state is held. In the total run of
  the pin capacitance (section 5.1) the disabled output carries the fixed output load and an initial
  condition at its level (`.ic`, kipin/decks/term_float.sp); in the static run of section 5.4 an
  ideal source holds it at that level, as it holds a driven output at its starting level. The Miller
  part is total - static, its sign as measured.
- **Output switching while disabled.** An edge that takes the output from disabled to driven (enable)
  or from driven to disabled (disable) switches it. A state of an enable pin whose output is disabled
  at the start of one of its edges only applies to that edge: the enabling edge starts disabled, at
  Z=0 or at Z=1 (two states), the disabling edge starts driven (one state per level of the other
  inputs); the column "edges" of the states section names them.
- **Enable arc** (timing_type three_state_enable): the pin's edge that takes a disabled output to
  driven, in the states where the output starts at the level opposite the one it is driven to (a
  full swing), loaded by the table's load; cell_rise where it ends at 1, cell_fall where it ends at
  0, with their rise_transition and fall_transition. Delay and transition are measured with the
  header's delay and slew thresholds, as for a combinational arc, and indexed by input transition and
  output load. Its timing_sense is positive_unate where the enabling edge is a rise, negative_unate
  where it is a fall.
- **Disable arc** (timing_type three_state_disable): the pin's edge that takes a driven output to
  disabled. The output is held by an ideal source at the rail opposite its driven level; the delay
  runs from the pin's crossing of the header's input delay threshold to the time the current the cell
  drives into that source has fallen to 0.1 of its value before the edge
  (kipin.measure.disable_delay). cell_rise is 0 -> Z and cell_fall 1 -> Z (Liberty's convention). Its
  timing_sense is positive_unate where the disabling edge is a rise, negative_unate where it is a fall.
- **The disable table is indexed by input transition alone.** The source that holds the output takes
  the place of a load, so no load enters the measurement: each table of a disable arc has one axis,
  index_1 the input transition (template kipin_delay_<n>, variable_1 input_net_transition). Its
  rise_transition (0 -> Z) and fall_transition (1 -> Z) are the transition of that current: the time
  between its crossings of the header's upper and lower slew thresholds, as fractions of its value
  before the edge, divided by slew_derate_from_library (kipin.measure.current_transition). OpenSTA
  warns of a delay arc without transitions (message 1210), so every delay arc carries them. Which
  tables each disable arc carries is read from the written library in the section "Timing arcs and
  senses".
- **Why 0.1.** As config/kipin.toml [three_state] recorded it at commit 969ecd6,
  which set the fraction: with the delay ending at the header's 20 % (the lower slew threshold) the
  0 -> Z delays of einvp_1 came out negative from 0.08 ns on (the TE-gated nfet's saturation current
  is down to about a fifth when TE crosses 50 %); the fraction is the one of a
  10 % change, the datasheet convention for the end of a disable.

### sky130_fd_sc_hd

Capacitance (fF) of every input pin of einvp_1 per edge and state kind, at the reference slew of the edge (rise 0.035 ns, fall 0.003 ns): the states of that kind, the mean, least and greatest total (the 5.1 figure) over them and their Miller signs within resolution. Source: the results files, made by `python -m kipin run` at commit 0f3a2671b902.

#### sky130_fd_sc_hd, plain

| cell | pin | edge | state kind | states | total (mean) | total least .. greatest | Miller signs |
|---|---|---|---|---|---|---|---|
| einvp_1 | A | rise | switching | TE=1 | 1.7749 | 1.7749 .. 1.7749 | positive in 1 of 1 state |
| einvp_1 | A | rise | held | TE=0,Z=0; TE=0,Z=1 | 1.3089 | 1.1837 .. 1.4342 | negative in 2 of 2 states |
| einvp_1 | A | fall | switching | TE=1 | 1.5507 | 1.5507 .. 1.5507 | negative in 1 of 1 state |
| einvp_1 | A | fall | held | TE=0,Z=0; TE=0,Z=1 | 1.2770 | 1.2044 .. 1.3496 | negative in 2 of 2 states |
| einvp_1 | TE | rise | switching | A=0,Z=0; A=0,Z=1; A=1,Z=0; A=1,Z=1 | 1.9327 | 1.9047 .. 1.9886 | zero within resolution in 4 of 4 states |
| einvp_1 | TE | fall | switching | A=0; A=1 | 1.7013 | 1.6638 .. 1.7389 | zero within resolution in 2 of 2 states |

#### sky130_fd_sc_hd, extracted (the written kind)

| cell | pin | edge | state kind | states | total (mean) | total least .. greatest | Miller signs |
|---|---|---|---|---|---|---|---|
| einvp_1 | A | rise | switching | TE=1 | 2.1953 | 2.1953 .. 2.1953 | positive in 1 of 1 state |
| einvp_1 | A | rise | held | TE=0,Z=0; TE=0,Z=1 | 1.7512 | 1.5877 .. 1.9148 | negative in 2 of 2 states |
| einvp_1 | A | fall | switching | TE=1 | 1.9638 | 1.9638 .. 1.9638 | negative in 1 of 1 state |
| einvp_1 | A | fall | held | TE=0,Z=0; TE=0,Z=1 | 1.7479 | 1.6468 .. 1.8490 | negative in 2 of 2 states |
| einvp_1 | TE | rise | switching | A=0,Z=0; A=0,Z=1; A=1,Z=0; A=1,Z=1 | 2.5520 | 2.5349 .. 2.5957 | zero within resolution in 4 of 4 states |
| einvp_1 | TE | fall | switching | A=0; A=1 | 2.3220 | 2.3031 .. 2.3410 | zero within resolution in 2 of 2 states |

Enable and disable delays at the first and last input transitions of each table (and, for the enable tables, its first and last loads), as written.

Read from the written Liberty build/liberty/sky130_fd_sc_hd__tt_025C_1v80.lib, made by `python -m kipin.liberty.merge build` at commit 0f3a2671b902.

| cell | arc | timing_type | timing_sense | table | input transition (ns) | load (pF) | delay (ps) |
|---|---|---|---|---|---|---|---|
| einvp_1 | - | - | - | - | left out by the run (7.3: +8.5 ps (+11.8%), 2.36 of the limit); on the unmet list |  |  |

Disable delays below zero in the written tables: none.

### sky130_fd_sc_hdll

Capacitance (fF) of every input pin of einvp_1 per edge and state kind, at the reference slew of the edge (rise 0.035 ns, fall 0.003 ns): the states of that kind, the mean, least and greatest total (the 5.1 figure) over them and their Miller signs within resolution. Source: the results files, made by `python -m kipin run` at commit 0f3a2671b902.

#### sky130_fd_sc_hdll, plain (the written kind)

| cell | pin | edge | state kind | states | total (mean) | total least .. greatest | Miller signs |
|---|---|---|---|---|---|---|---|
| einvp_1 | A | rise | switching | TE=1 | 1.9981 | 1.9981 .. 1.9981 | positive in 1 of 1 state |
| einvp_1 | A | rise | held | TE=0,Z=0; TE=0,Z=1 | 1.4334 | 1.2485 .. 1.6183 | negative in 2 of 2 states |
| einvp_1 | A | fall | switching | TE=1 | 1.6379 | 1.6379 .. 1.6379 | negative in 1 of 1 state |
| einvp_1 | A | fall | held | TE=0,Z=0; TE=0,Z=1 | 1.3822 | 1.3370 .. 1.4273 | negative in 2 of 2 states |
| einvp_1 | TE | rise | switching | A=0,Z=0; A=0,Z=1; A=1,Z=0; A=1,Z=1 | 1.9442 | 1.9222 .. 1.9966 | zero within resolution in 4 of 4 states |
| einvp_1 | TE | fall | switching | A=0; A=1 | 1.7330 | 1.6936 .. 1.7724 | zero within resolution in 2 of 2 states |

Enable and disable delays at the first and last input transitions of each table (and, for the enable tables, its first and last loads), as written.

Read from the written Liberty build/liberty/sky130_fd_sc_hdll__tt_025C_1v80.lib, made by `python -m kipin.liberty.merge build` at commit 0f3a2671b902.

| cell | arc | timing_type | timing_sense | table | input transition (ns) | load (pF) | delay (ps) |
|---|---|---|---|---|---|---|---|
| einvp_1 | - | - | - | - | left out by the run (7.3: +8.6 ps (+15.4%), 3.07 of the limit); on the unmet list |  |  |

Disable delays below zero in the written tables: none.

## LVS of the extracted netlists (section 2.4)

| library | cell | Netgen LVS | summary |
|---|---|---|---|
| sky130_fd_sc_hd | inv_8 | match | sky130_fd_sc_hd__inv_8: Circuits match uniquely. |
| sky130_fd_sc_hd | mux2i_1 | match | sky130_fd_sc_hd__mux2i_1: Circuits match uniquely. |
| sky130_fd_sc_hd | a22oi_1 | match | sky130_fd_sc_hd__a22oi_1: Circuits match uniquely. |
| sky130_fd_sc_hd | xor2_1 | match | sky130_fd_sc_hd__xor2_1: Circuits match uniquely. |
| sky130_fd_sc_hd | einvp_1 | match | sky130_fd_sc_hd__einvp_1: Circuits match uniquely. |
| sky130_fd_sc_hd | inv_2 | match | sky130_fd_sc_hd__inv_2: Circuits match uniquely. |
| sky130_fd_sc_hd | buf_1 | match | sky130_fd_sc_hd__buf_1: Circuits match uniquely. |
| sky130_fd_sc_hd | nand2_1 | match | sky130_fd_sc_hd__nand2_1: Circuits match uniquely. |

LVS was run by `python -m kipin run` at commit 0f3a2671b902.
sky130_fd_sc_hdll: no extracted kind is built, so no LVS (on the unmet list).

## Gates

Each gate's record, its state against the current run record (pass; FAIL; MISSING: no record, the gate has not run; STALE: it judged another run than the current run.json; GARBLED: not in the record format), the commit of the code that ran it and the run it judged. Only a pass on the current run is passed.

| gate | state | figure | limit | command | commit (ran the gate) | run judged | reason |
|---|---|---|---|---|---|---|---|
| 7.1 shipped tables | pass | sky130_fd_sc_hd plain: median \|error\| 24.91% over 48; sky130_fd_sc_hd extracted: median \|error\| 8.00% over 48; sky130_fd_sc_hdll plain: median \|error\| 19.26% over 48 | sky130_fd_sc_hd plain <= 25%; sky130_fd_sc_hd extracted <= 10%; sky130_fd_sc_hdll plain <= 25% | `python -m kipin.gates.shipped` | 0f3a267 | 9b9a207d69f8415e83cc39b739297d21 (commit 0f3a2671b902) | sky130_fd_sc_hd plain: median \|error\| 24.91% over 48; sky130_fd_sc_hd extracted: median \|error\| 8.00% over 48; sky130_fd_sc_hdll plain: median \|error\| 19.26% over 48 |
| 7.2 independent AC run | pass | 72 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) | max(ac_rel x reference, ac_abs_fF) = max(5%, 0.05 fF) | `python -m kipin.gates.ac` | 0f3a267 | 9b9a207d69f8415e83cc39b739297d21 (commit 0f3a2671b902) | 72 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) |
| 7.3 direct transistor runs | pass | sky130_fd_sc_hd: worst -4.095 ps (-4.47%) at sky130_fd_sc_hd nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.89 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance +3.00% at sky130_fd_sc_hd nand2_1/A fall_capacitance_range max; sky130_fd_sc_hdll: worst -3.639 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance -4.04% at sky130_fd_sc_hdll nand2_1/B fall_capacitance_range min; 1152 points and 32 range ends compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst -8.78% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input fall capacitance (state -), 1.76 of the bound | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps), the worst point: (a) nominal capacitances alone at switching points, either way; (b) min analysis not later and max analysis not earlier, every state; range ends within 5% of the least and greatest delay-effective capacitance; format-limit classes (7.3 (c)) in (a) at 2 times the bound (config/kipin.toml [direct] format_limit_factor, the specification's wider bound, section 7 preamble) | `python -m kipin.gates.direct` | 0f3a267 | 9b9a207d69f8415e83cc39b739297d21 (commit 0f3a2671b902) | sky130_fd_sc_hd: worst -4.095 ps (-4.47%) at sky130_fd_sc_hd nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.89 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance +3.00% at sky130_fd_sc_hd nand2_1/A fall_capacitance_range max; sky130_fd_sc_hdll: worst -3.639 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance -4.04% at sky130_fd_sc_hdll nand2_1/B fall_capacitance_range min; 1152 points and 32 range ends compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst -8.78% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input fall capacitance (state -), 1.76 of the bound |
| 7.4 whole timed paths | pass | sky130_fd_sc_hd nominal: worst -4.66% at sky130_fd_sc_hd path support input rise nominal (+0.47 of the limit, judged either way); sky130_fd_sc_hd min: worst -6.56% at sky130_fd_sc_hd path support input fall min (-0.66 of the limit, judged later); sky130_fd_sc_hd max: worst -4.55% at sky130_fd_sc_hd path support input rise max (+0.46 of the limit, judged earlier); sky130_fd_sc_hdll nominal: worst -5.34% at sky130_fd_sc_hdll path support input rise nominal (+0.53 of the limit, judged either way); sky130_fd_sc_hdll min: worst -8.31% at sky130_fd_sc_hdll path support input fall min (-0.83 of the limit, judged later); sky130_fd_sc_hdll max: worst -5.27% at sky130_fd_sc_hdll path support input rise max (+0.53 of the limit, judged earlier); 12 compared, 0 failures | path_rel = 10% of the ngspice path delay: nominal (OpenSTA on the library with its capacitance ranges removed) within 10% either way; min analysis not later and max analysis not earlier than ngspice by more than 10% | `python -m kipin.gates.paths_gate` | 0f3a267 | 9b9a207d69f8415e83cc39b739297d21 (commit 0f3a2671b902) | sky130_fd_sc_hd nominal: worst -4.66% at sky130_fd_sc_hd path support input rise nominal (+0.47 of the limit, judged either way); sky130_fd_sc_hd min: worst -6.56% at sky130_fd_sc_hd path support input fall min (-0.66 of the limit, judged later); sky130_fd_sc_hd max: worst -4.55% at sky130_fd_sc_hd path support input rise max (+0.46 of the limit, judged earlier); sky130_fd_sc_hdll nominal: worst -5.34% at sky130_fd_sc_hdll path support input rise nominal (+0.53 of the limit, judged either way); sky130_fd_sc_hdll min: worst -8.31% at sky130_fd_sc_hdll path support input fall min (-0.83 of the limit, judged later); sky130_fd_sc_hdll max: worst -5.27% at sky130_fd_sc_hdll path support input rise max (+0.53 of the limit, judged earlier); 12 compared, 0 failures |
| 7.5 NLDM tables against own simulations | pass | sky130_fd_sc_hd combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.050 ps, ngspice 140.518 ps, -1.04%, 0.21 of the limit (16 points); sky130_fd_sc_hd combinational cell_fall: worst nand2_1 A->Y (state B=1) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 38.681 ps, ngspice 39.740 ps, -2.67%, 0.53 of the limit (16 points); sky130_fd_sc_hd combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 140.361 ps, ngspice 138.768 ps, +1.15%, 0.23 of the limit (16 points); sky130_fd_sc_hd combinational fall_transition: worst nand2_1 A->Y (state B=1) input rise at 1.22474 ns, 0.12 pF: OpenSTA 951.848 ps, ngspice 937.896 ps, +1.49%, 0.30 of the limit (16 points); sky130_fd_sc_hdll combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.744 ps, -1.02%, 0.20 of the limit (16 points); sky130_fd_sc_hdll combinational cell_fall: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.053 ps, -3.71%, 0.43 of the limit (16 points); sky130_fd_sc_hdll combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 165.436 ps, ngspice 163.899 ps, +0.94%, 0.19 of the limit (16 points); sky130_fd_sc_hdll combinational fall_transition: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.24 pF: OpenSTA 811.907 ps, ngspice 797.448 ps, +1.81%, 0.36 of the limit (16 points); 32 tables, 128 figures compared, 0 failures | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps) for every delay and transition at every point; OpenSTA's output edge the function's | `python -m kipin.gates.nldm` | 0f3a267 | 9b9a207d69f8415e83cc39b739297d21 (commit 0f3a2671b902) | sky130_fd_sc_hd combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.050 ps, ngspice 140.518 ps, -1.04%, 0.21 of the limit (16 points); sky130_fd_sc_hd combinational cell_fall: worst nand2_1 A->Y (state B=1) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 38.681 ps, ngspice 39.740 ps, -2.67%, 0.53 of the limit (16 points); sky130_fd_sc_hd combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 140.361 ps, ngspice 138.768 ps, +1.15%, 0.23 of the limit (16 points); sky130_fd_sc_hd combinational fall_transition: worst nand2_1 A->Y (state B=1) input rise at 1.22474 ns, 0.12 pF: OpenSTA 951.848 ps, ngspice 937.896 ps, +1.49%, 0.30 of the limit (16 points); sky130_fd_sc_hdll combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.744 ps, -1.02%, 0.20 of the limit (16 points); sky130_fd_sc_hdll combinational cell_fall: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.053 ps, -3.71%, 0.43 of the limit (16 points); sky130_fd_sc_hdll combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 165.436 ps, ngspice 163.899 ps, +0.94%, 0.19 of the limit (16 points); sky130_fd_sc_hdll combinational fall_transition: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.24 pF: OpenSTA 811.907 ps, ngspice 797.448 ps, +1.81%, 0.36 of the limit (16 points); 32 tables, 128 figures compared, 0 failures |
| 8.1, 8.2 OpenSTA and Yosys acceptance | pass | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib | no warning or error, no crash, timing paths found through every input pin edge of every cell (OpenSTA: a chain of every cell, and the listed cells' design); every cell mapped to the library (Yosys) | `python -m kipin.gates.tools` | 0f3a267 | 9b9a207d69f8415e83cc39b739297d21 (commit 0f3a2671b902) | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib |
| 10 planted faults | pass | 8 of 9 faults with a patch caught; F1 (arc by rule miller_part, figure 0.05415): sky130_fd_sc_hd inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=0.0337127 -7.0% (1.41 of the limit; clean -2.7%); F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=33.6753 +83491.5% (16698.31 of the limit; clean -2.7%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0374551 +72.5% (14.50 of the limit; clean +1.8%); F5 (arc by rule driver_rise_fall, figure 56.9): sky130_fd_sc_hd inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.00384433 +281.9% (56.38 of the limit; clean -0.7%); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.004209 +160.0% (31.99 of the limit; clean -0.3%); F7: sky130_fd_sc_hdll nand2_1/A input fall rise x8 max slew_ns=0.02 load_pF=0.0154434 -5.8% (1.17 of the limit; clean +1.1%); F8 (arc by rule pin_rise_fall, figure 2.687): sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 +15.5% (3.10 of the limit; clean +1.8%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 +101.9% (20.38 of the limit; clean +0.9%); F6T: not caught: not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +8.6 ps (+15.4%), 3.07 of the limit; 198 s in all | each fault with a patch fails its gate on its own arc by a value outside the tolerance, where the clean record passes; no catch by a run that dies | `python -m kipin.gates.faults` | 0f3a267 | 9b9a207d69f8415e83cc39b739297d21 (commit 0f3a2671b902) | 8 of 9 faults with a patch caught; F1 (arc by rule miller_part, figure 0.05415): sky130_fd_sc_hd inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=0.0337127 -7.0% (1.41 of the limit; clean -2.7%); F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=33.6753 +83491.5% (16698.31 of the limit; clean -2.7%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0374551 +72.5% (14.50 of the limit; clean +1.8%); F5 (arc by rule driver_rise_fall, figure 56.9): sky130_fd_sc_hd inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.00384433 +281.9% (56.38 of the limit; clean -0.7%); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.004209 +160.0% (31.99 of the limit; clean -0.3%); F7: sky130_fd_sc_hdll nand2_1/A input fall rise x8 max slew_ns=0.02 load_pF=0.0154434 -5.8% (1.17 of the limit; clean +1.1%); F8 (arc by rule pin_rise_fall, figure 2.687): sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 +15.5% (3.10 of the limit; clean +1.8%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 +101.9% (20.38 of the limit; clean +0.9%); F6T: not caught: not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +8.6 ps (+15.4%), 3.07 of the limit; 198 s in all |

## Error histograms against the references of section 7

### 7.1 shipped tables

![shipped tables errors](tt_025C_1v80_shipped_errors.png)

144 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.shipped` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; drawn by `python -m kipin report` at commit 0f3a2671b902.

### 7.2 independent AC run

![independent AC run errors](tt_025C_1v80_ac_errors.png)

72 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.ac` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; drawn by `python -m kipin report` at commit 0f3a2671b902.

![independent AC run errors, listed cells, leave-out step](tt_025C_1v80_ac_leave_out_errors.png)

660 items of the listed cells, written or left out, as the main job's leave-out step judged them (`python -m kipin run (the leave-out step, on the listed cells)` at commit 0f3a2671b902; the gate step above judges the written cells alone); drawn by `python -m kipin report` at commit 0f3a2671b902.

### 7.3 direct transistor runs

![direct transistor runs errors](tt_025C_1v80_direct_errors.png)

1152 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.direct` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; drawn by `python -m kipin report` at commit 0f3a2671b902.

![direct transistor runs errors, listed cells, leave-out step](tt_025C_1v80_direct_leave_out_errors.png)

4896 items of the listed cells, written or left out, as the main job's leave-out step judged them (`python -m kipin run (the leave-out step, on the listed cells)` at commit 0f3a2671b902; the gate step above judges the written cells alone); drawn by `python -m kipin report` at commit 0f3a2671b902.

### 7.4 whole timed paths

![whole timed paths errors](tt_025C_1v80_paths_errors.png)

12 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.paths_gate` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; drawn by `python -m kipin report` at commit 0f3a2671b902.

### 7.5 NLDM tables against own simulations

![NLDM tables against own simulations errors](tt_025C_1v80_nldm_errors.png)

128 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.nldm` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; drawn by `python -m kipin report` at commit 0f3a2671b902.

## 7.3 (c): delay-effective capacitance

The delay-effective capacitance per copy of each ngspice point of 7.3 (the plain capacitor that gives the same driver delay, less the point's wire, over the copies), against the edge rate at the loaded pins (their Liberty transition). Driver input slews in the record: 0.02, 0.2, 0.6 ns. Per pin edge: the written nominal and range, the least and greatest delay-effective capacitance over its points, the best single value (ngspice alone) with its worst error over the bound of 7.3 (a), Kipin's nominal's worst error over that bound (OpenSTA against ngspice) and the factor its (a) points are judged at (a factor above 1 is a format-limit waiver, on the unmet list). Capacitances in fF. Record made by `python -m kipin.gates.direct` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; drawn and tabled by `python -m kipin report` at commit 0f3a2671b902.

![7.3 (c): delay-effective capacitance, sky130_fd_sc_hd](tt_025C_1v80_direct_ceff_sky130_fd_sc_hd.png)

![7.3 (c): delay-effective capacitance, sky130_fd_sc_hdll](tt_025C_1v80_direct_ceff_sky130_fd_sc_hdll.png)

| library | cell | pin | pin edge | nominal | range | least | greatest | points with a figure | best single value | best / bound | Kipin's nominal / bound | factor |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | buf_1 | A | rise | 1.9693 | 1.7669 .. 1.9693 | 1.7695 | 1.9885 | 24 of 24 | 1.8861 | 0.38 | 0.83 | 1 (no waiver) |
| sky130_fd_sc_hd | buf_1 | A | fall | 1.7043 | 1.6170 .. 1.7043 | 1.6236 | 1.7182 | 24 of 24 | 1.6972 | 0.16 | 0.49 | 1 (no waiver) |
| sky130_fd_sc_hd | inv_2 | A | rise | 4.3234 | 4.0787 .. 4.4439 | 4.1199 | 4.5256 | 24 of 24 | 4.3469 | 0.44 | 0.54 | 1 (no waiver) |
| sky130_fd_sc_hd | inv_2 | A | fall | 3.8443 | 3.6285 .. 3.8443 | 3.6536 | 3.7878 | 24 of 24 | 3.7514 | 0.11 | 0.38 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | A | rise | 2.0833 | 2.0802 .. 2.2544 | 2.0596 | 2.2629 | 48 of 48 | 2.2115 | 0.16 | 0.89 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | A | fall | 2.0353 | 1.4726 .. 2.0353 | 1.4461 | 1.9760 | 48 of 48 | 1.9519 | 0.15 | 0.65 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | B | rise | 2.3099 | 2.2177 .. 2.3332 | 2.1961 | 2.3285 | 48 of 48 | 2.2625 | 0.21 | 0.43 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | B | fall | 2.0692 | 1.8948 .. 2.0692 | 1.9410 | 2.0284 | 48 of 48 | 1.9903 | 0.07 | 0.55 | 1 (no waiver) |
| sky130_fd_sc_hdll | buf_1 | A | rise | 1.6911 | 1.4929 .. 1.7070 | 1.4877 | 1.7224 | 24 of 24 | 1.6286 | 0.42 | 0.81 | 1 (no waiver) |
| sky130_fd_sc_hdll | buf_1 | A | fall | 1.4165 | 1.3102 .. 1.4165 | 1.3162 | 1.4069 | 24 of 24 | 1.3894 | 0.14 | 0.29 | 1 (no waiver) |
| sky130_fd_sc_hdll | inv_2 | A | rise | 4.2094 | 3.9218 .. 4.2966 | 3.9562 | 4.3960 | 24 of 24 | 4.2230 | 0.49 | 0.55 | 1 (no waiver) |
| sky130_fd_sc_hdll | inv_2 | A | fall | 3.6034 | 3.3493 .. 3.6034 | 3.3898 | 3.5543 | 24 of 24 | 3.5106 | 0.13 | 0.40 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | A | rise | 1.9586 | 1.9304 .. 2.1181 | 1.9189 | 2.1303 | 48 of 48 | 2.0774 | 0.19 | 0.96 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | A | fall | 1.8281 | 1.2637 .. 1.8281 | 1.2327 | 1.7677 | 48 of 48 | 1.7420 | 0.16 | 0.70 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | B | rise | 2.1677 | 2.0429 .. 2.1677 | 2.0153 | 2.1573 | 48 of 48 | 2.0908 | 0.24 | 0.66 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | B | fall | 1.8426 | 1.6320 .. 1.8426 | 1.7007 | 1.8387 | 48 of 48 | 1.7639 | 0.08 | 0.59 | 1 (no waiver) |

## Error statistics per library, netlist kind and attribute

Per section 7 gate record, the items at this corner grouped by library, netlist kind and attribute (7.1 the Liberty attribute, 7.2 the part, 7.3 and 7.4 the analysis): items with a figure, items without one (the gate judges those), the median |error| and the worst error (signed, the largest |error|) with where it is. Errors are relative, as in the histograms; a kind marked "(written)" is the library's written kind, which those gates judge. Tabled with pandas by `python -m kipin report` at commit 0f3a2671b902.

### 7.1 shipped tables

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | capacitance | 16 | 0 | 7.72 % | -13.46 % | cell einvp_1 pin A |
| sky130_fd_sc_hd | extracted | fall_capacitance | 16 | 0 | 8.61 % | -15.42 % | cell buf_1 pin A |
| sky130_fd_sc_hd | extracted | rise_capacitance | 16 | 0 | 6.51 % | -13.16 % | cell einvp_1 pin A |
| sky130_fd_sc_hd | plain | capacitance | 16 | 0 | 25.01 % | -31.28 % | cell buf_1 pin A |
| sky130_fd_sc_hd | plain | fall_capacitance | 16 | 0 | 25.39 % | -34.39 % | cell buf_1 pin A |
| sky130_fd_sc_hd | plain | rise_capacitance | 16 | 0 | 23.36 % | -29.79 % | cell einvp_1 pin A |
| sky130_fd_sc_hdll | plain | capacitance | 16 | 0 | 18.91 % | -27.42 % | cell einvp_1 pin TE |
| sky130_fd_sc_hdll | plain | fall_capacitance | 16 | 0 | 20.41 % | -29.61 % | cell einvp_1 pin TE |
| sky130_fd_sc_hdll | plain | rise_capacitance | 16 | 0 | 16.70 % | -24.13 % | cell buf_1 pin A |

Record made by `python -m kipin.gates.shipped` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; limits on the median |error|: plain 25%, extracted 10%.

### 7.2 independent AC run

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | static | 12 | 0 | 0.01 % | -3.66 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | extracted | total | 12 | 0 | 0.16 % | -3.65 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | plain | static | 12 | 0 | 0.01 % | -3.52 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | plain | total | 12 | 0 | 0.23 % | -3.51 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hdll | plain | static | 12 | 0 | 0.01 % | -2.72 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hdll | plain | total | 12 | 0 | 0.20 % | -2.71 % | cell nand2_1 pin A state B=0 edge rise |

Record made by `python -m kipin.gates.ac` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; per-item bound +-5% (or 0.05 fF, whichever is larger).

### 7.3 direct transistor runs

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | max | 192 | 0 | 0.84 % | +4.17 % | cell buf_1 pin A state - edge fall pin_edge rise copies 3 slew_ns 0.02 load_pF 0.00590796 analysis max |
| sky130_fd_sc_hd | extracted (written) | min | 192 | 0 | 2.07 % | -7.31 % | cell inv_2 pin A state - edge fall pin_edge rise copies 8 slew_ns 0.02 load_pF 0.03262944 analysis min |
| sky130_fd_sc_hd | extracted (written) | nominal | 192 | 0 | 1.26 % | -4.47 % | cell nand2_1 pin A state B=1 edge fall pin_edge rise copies 8 slew_ns 0.02 load_pF 0.0172074488 analysis nominal |
| sky130_fd_sc_hdll | plain (written) | max | 192 | 0 | 0.98 % | +5.13 % | cell buf_1 pin A state - edge fall pin_edge rise copies 2 slew_ns 0.02 load_pF 0.00341392 analysis max |
| sky130_fd_sc_hdll | plain (written) | min | 192 | 0 | 2.84 % | -8.48 % | cell inv_2 pin A state - edge fall pin_edge rise copies 8 slew_ns 0.02 load_pF 0.03137472 analysis min |
| sky130_fd_sc_hdll | plain (written) | nominal | 192 | 0 | 1.42 % | -4.81 % | cell nand2_1 pin A state B=1 edge fall pin_edge rise copies 8 slew_ns 0.02 load_pF 0.01566864 analysis nominal |

Record made by `python -m kipin.gates.direct` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; per-point bound +-5% (or 2 ps, whichever is larger).

### 7.4 whole timed paths

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | max | 2 | 0 | 4.00 % | -4.55 % | edge rise path support analysis max |
| sky130_fd_sc_hd | extracted (written) | min | 2 | 0 | 7.48 % | -8.41 % | edge rise path support analysis min |
| sky130_fd_sc_hd | extracted (written) | nominal | 2 | 0 | 4.44 % | -4.66 % | edge rise path support analysis nominal |
| sky130_fd_sc_hdll | plain (written) | max | 2 | 0 | 4.73 % | -5.27 % | edge rise path support analysis max |
| sky130_fd_sc_hdll | plain (written) | min | 2 | 0 | 9.21 % | -10.12 % | edge rise path support analysis min |
| sky130_fd_sc_hdll | plain (written) | nominal | 2 | 0 | 5.14 % | -5.34 % | edge rise path support analysis nominal |

Record made by `python -m kipin.gates.paths_gate` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; per-path bound: nominal (ranges removed) within +-10%; min analysis judged late only (at most +10%), max analysis early only (at least -10%).

### 7.5 NLDM tables against own simulations

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | cell_fall | 16 | 0 | 0.44 % | -6.90 % | cell inv_2 pin A output Y timing_type combinational table cell_fall state - edge rise copies None slew_ns 1.22474487 load_pF 0.00134164079 analysis None |
| sky130_fd_sc_hd | extracted (written) | cell_rise | 16 | 0 | 0.02 % | -1.04 % | cell buf_1 pin A output X timing_type combinational table cell_rise state - edge rise copies None slew_ns 1.22474487 load_pF 0.000670820393 analysis None |
| sky130_fd_sc_hd | extracted (written) | fall_transition | 16 | 0 | 0.45 % | +1.49 % | cell nand2_1 pin A output Y timing_type combinational table fall_transition state B=1 edge rise copies None slew_ns 1.22474487 load_pF 0.12 analysis None |
| sky130_fd_sc_hd | extracted (written) | rise_transition | 16 | 0 | 0.48 % | +1.15 % | cell inv_2 pin A output Y timing_type combinational table rise_transition state - edge fall copies None slew_ns 0.161245155 load_pF 0.024 analysis None |
| sky130_fd_sc_hdll | plain (written) | cell_fall | 16 | 0 | 0.15 % | -3.71 % | cell inv_2 pin A output Y timing_type combinational table cell_fall state - edge rise copies None slew_ns 1.22474487 load_pF 0.00134164079 analysis None |
| sky130_fd_sc_hdll | plain (written) | cell_rise | 16 | 0 | 0.02 % | -1.02 % | cell buf_1 pin A output X timing_type combinational table cell_rise state - edge rise copies None slew_ns 1.22474487 load_pF 0.000670820393 analysis None |
| sky130_fd_sc_hdll | plain (written) | fall_transition | 16 | 0 | 0.64 % | +1.81 % | cell inv_2 pin A output Y timing_type combinational table fall_transition state - edge rise copies None slew_ns 1.22474487 load_pF 0.24 analysis None |
| sky130_fd_sc_hdll | plain (written) | rise_transition | 16 | 0 | 0.61 % | +0.94 % | cell inv_2 pin A output Y timing_type combinational table rise_transition state - edge fall copies None slew_ns 0.161245155 load_pF 0.024 analysis None |

Record made by `python -m kipin.gates.nldm` at commit 0f3a267, judging run 9b9a207d69f8415e83cc39b739297d21; per-point bound +-5% (or 2 ps, whichever is larger).

## Unmet list

Made by kipin.unmet.rows from the specification's limits, config/unmet_static.toml, the run record and the gate records.

```
Unmet list: 48 rows
- [3.1] cell dfrtp_1 (both libraries): not in the cell list yet
- [4.1] corner ss_n40C_1v44 (validation): not in the corner list yet
- [4.1] corner ff_100C_1v95 (validation): not in the corner list yet
- [4.2] corner ss_100C_1v60 (slow): not in the corner list yet
- [4.2] corner ff_n40C_1v95 (fast): not in the corner list yet
- [2.4] netlist kind: sky130_fd_sc_hdll extracted: re-extraction of hdll cells from the kit's GDS with Magic is not built; the hdll library is written from the plain (CDL) netlist
- [5.7] arc types: setup, hold, recovery, removal, clock-to-output: sequential timing is not built (dfrtp_1 is not characterised yet)
- [5.2] sequential states: stored state and clock level of sequential cells: states from ff/latch groups are not built; combinational states only
- [2.2] nearest-cell rule for a name missing from one library: every listed cell exists in both libraries; the rule is not built (a '-' in the cell list is refused)
- [6.3] macro boundary-pin Liberty: the macro is not built
- [9.1] macro: serial-write, parallel-read vector store (16 x 8 x 8 in, 16 x 2 x 19 out): not built
- [9.2] macro: one 8-bit row through layout, DRC, extraction, LVS and OpenSTA at slow and fast corners: not built
- [9.3] macro: row constraints (the SDC, derates and limits of the specification, section 9.3): not built
- [9.4] macro: corner-RC pairs in the row's timing: not built; the corner list carries the RC corner of each PVT corner
- [12.1] next release: divide-by-two minimum period: not built
- [12.2 (9.5)] next release: macro boundary wiring extracted into its pin loads: not built
- [11] benchmark target: model loading at most 5 % of ngspice CPU: 17.3 % at commit edf5eed (reports/bench.md, python -m kipin.bench --run --jobs 2 --out reports, on 2 cores): each of the 68 processes loads its process section's model files in 0.25-0.5 s (6-8 s for the whole library before); the processes are one per NLDM load group and round so that the runs share the cores, and the simulation CPU fell to 127 s
- [7.3] cell a22oi_1 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd a22oi_1/B2 fall_capacitance_range min, error range end -5.5% from the delay-effective capacitance, 1.10 of the limit; 7.3 (c): A1 fall: best single value 2.008 fF at 0.12 of the bound, Kipin's nominal 2.098 fF at 0.66; A1 rise: best single value 2.270 fF at 0.11 of the bound, Kipin's nominal 2.128 fF at 1.00; A2 fall: best single value 1.980 fF at 0.07 of the bound, Kipin's nominal 2.059 fF at 0.56; A2 rise: best single value 2.257 fF at 0.23 of the bound, Kipin's nominal 2.309 fF at 0.44; B1 fall: best single value 1.984 fF at 0.18 of the bound, Kipin's nominal 2.003 fF at 0.43; B1 rise: best single value 2.228 fF at 0.22 of the bound, Kipin's nominal 2.142 fF at 0.71; B2 fall: best single value 1.975 fF at 0.12 of the bound, Kipin's nominal 1.989 fF at 0.40; B2 rise: best single value 2.236 fF at 0.29 of the bound, Kipin's nominal 2.332 fF at 0.74
- [7.3] cell einvp_1 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd einvp_1/TE x6 slew 0.02 ns input fall nominal (state A=0,Z=1), error +8.5 ps (+11.8%), 2.36 of the limit; 7.3 (c): A fall: best single value 2.000 fF at 0.21 of the bound, Kipin's nominal 1.964 fF at 0.82; A rise: best single value 2.237 fF at 0.28 of the bound, Kipin's nominal 2.195 fF at 0.59; TE fall: best single value 2.481 fF at 0.14 of the bound, Kipin's nominal 2.322 fF at 1.40; TE rise: best single value 2.223 fF at 0.51 of the bound, Kipin's nominal 2.552 fF at 2.36
- [7.3] cell inv_8 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd inv_8/A rise_capacitance_range max, error range end -17.7% from the delay-effective capacitance, 3.55 of the limit; 7.3 (c): A fall: best single value 14.879 fF at 0.20 of the bound, Kipin's nominal 14.453 fF at 0.82; A rise: best single value 19.907 fF at 2.15 of the bound, Kipin's nominal 18.430 fF at 3.42
- [7.3] cell xor2_1 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd xor2_1/B x8 slew 0.02 ns input rise nominal (state A=0), error +3.4 ps (+5.5%), 1.11 of the limit; 7.3 (c): A fall: best single value 3.792 fF at 0.11 of the bound, Kipin's nominal 3.913 fF at 0.54; A rise: best single value 4.343 fF at 0.29 of the bound, Kipin's nominal 4.311 fF at 0.44; B fall: best single value 3.755 fF at 0.87 of the bound, Kipin's nominal 3.816 fF at 1.11; B rise: best single value 4.263 fF at 1.78 of the bound, Kipin's nominal 4.267 fF at 1.79
- [7.3] cell a22oi_1 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll a22oi_1/B2 fall_capacitance_range min, error range end -8.3% from the delay-effective capacitance, 1.65 of the limit; 7.3 (c): A1 fall: best single value 1.742 fF at 0.13 of the bound, Kipin's nominal 1.826 fF at 0.66; A1 rise: best single value 2.080 fF at 0.16 of the bound, Kipin's nominal 1.958 fF at 1.04; A2 fall: best single value 1.759 fF at 0.08 of the bound, Kipin's nominal 1.832 fF at 0.54; A2 rise: best single value 2.093 fF at 0.26 of the bound, Kipin's nominal 2.183 fF at 0.73; B1 fall: best single value 1.717 fF at 0.23 of the bound, Kipin's nominal 1.708 fF at 0.62; B1 rise: best single value 2.020 fF at 0.34 of the bound, Kipin's nominal 1.987 fF at 0.70; B2 fall: best single value 1.738 fF at 0.16 of the bound, Kipin's nominal 1.719 fF at 0.61; B2 rise: best single value 2.038 fF at 0.39 of the bound, Kipin's nominal 2.200 fF at 1.32
- [7.3] cell einvp_1 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll einvp_1/TE x7 slew 0.02 ns input fall nominal (state A=0,Z=0), error +8.6 ps (+15.4%), 3.07 of the limit; 7.3 (c): A fall: best single value 1.705 fF at 0.23 of the bound, Kipin's nominal 1.638 fF at 0.99; A rise: best single value 2.005 fF at 0.34 of the bound, Kipin's nominal 1.998 fF at 0.60; TE fall: best single value 1.889 fF at 0.16 of the bound, Kipin's nominal 1.733 fF at 1.39; TE rise: best single value 1.631 fF at 0.64 of the bound, Kipin's nominal 1.944 fF at 3.07
- [7.3] cell inv_8 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll inv_8/A rise_capacitance_range min, error range end -21.0% from the delay-effective capacitance, 4.21 of the limit; 7.3 (c): A fall: best single value 14.106 fF at 0.22 of the bound, Kipin's nominal 13.519 fF at 0.97; A rise: best single value 18.471 fF at 1.33 of the bound, Kipin's nominal 17.731 fF at 2.03
- [7.3] cell mux2i_1 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll mux2i_1/S rise_capacitance_range min, error range end -6.8% from the delay-effective capacitance, 1.36 of the limit; 7.3 (c): A0 fall: best single value 1.708 fF at 0.22 of the bound, Kipin's nominal 1.659 fF at 0.87; A0 rise: best single value 2.012 fF at 0.32 of the bound, Kipin's nominal 1.995 fF at 0.62; A1 fall: best single value 1.708 fF at 0.23 of the bound, Kipin's nominal 1.647 fF at 0.94; A1 rise: best single value 2.012 fF at 0.32 of the bound, Kipin's nominal 1.995 fF at 0.62; S fall: best single value 3.498 fF at 0.13 of the bound, Kipin's nominal 3.554 fF at 0.28; S rise: best single value 4.190 fF at 0.66 of the bound, Kipin's nominal 4.233 fF at 0.78
- [7.3] cell xor2_1 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll xor2_1/A rise_capacitance_range min, error range end -9.1% from the delay-effective capacitance, 1.82 of the limit; 7.3 (c): A fall: best single value 3.545 fF at 0.16 of the bound, Kipin's nominal 3.619 fF at 0.45; A rise: best single value 4.199 fF at 0.41 of the bound, Kipin's nominal 4.206 fF at 0.45; B fall: best single value 3.180 fF at 0.86 of the bound, Kipin's nominal 3.213 fF at 1.00; B rise: best single value 3.749 fF at 2.24 of the bound, Kipin's nominal 3.804 fF at 2.51
- [7.2] cell mux2i_1 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.2: extracted mux2i_1 A0 A1=0,S=1 rise static, error -0.1019 fF (-5.5%) against the AC reference 1.8537 fF, 1.13 of the bound
- [10] fault F3: needs two corners: one corner is built
- [10] fault F6T (Kipin's own): not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +8.6 ps (+15.4%), 3.07 of the limit
- [7.5] capacitance (the mean of rise and fall) judged by its own simulation: measured, not judged: OpenSTA with capacitance alone (ranges, rise and fall removed) at 378 switching points, worst -8.78% (1.76 of the bound of 7.3) at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input fall (state -); 7.3 checks that each capacitance is the mean of rise and fall, which (a) judges, and 7.3 (c) measures the best single value of each pin edge (rise_capacitance, fall_capacitance); whether one capacitance value for both edges meets the bound is not measured
- [7.4] timed path nand_a in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path xor_a22oi in sky130_fd_sc_hd: not timed: it runs through xor2_1, a22oi_1, xor2_1, left out of the written library
- [7.4] timed path mux_s_einvp in sky130_fd_sc_hd: not timed: it runs through mux2i_1, einvp_1, mux2i_1, left out of the written library
- [7.4] timed path listed_data in sky130_fd_sc_hd: not timed: it runs through mux2i_1, a22oi_1, xor2_1, einvp_1, left out of the written library
- [7.4] timed path nand_a in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path xor_a22oi in sky130_fd_sc_hdll: not timed: it runs through xor2_1, a22oi_1, xor2_1, left out of the written library
- [7.4] timed path mux_s_einvp in sky130_fd_sc_hdll: not timed: it runs through mux2i_1, einvp_1, mux2i_1, left out of the written library
- [7.4] timed path listed_data in sky130_fd_sc_hdll: not timed: it runs through mux2i_1, a22oi_1, xor2_1, einvp_1, left out of the written library
- [8.1] 8.1 listed design: a22oi_1 in sky130_fd_sc_hd (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: einvp_1 in sky130_fd_sc_hd (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: xor2_1 in sky130_fd_sc_hd (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: a22oi_1 in sky130_fd_sc_hdll (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: einvp_1 in sky130_fd_sc_hdll (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: mux2i_1 in sky130_fd_sc_hdll (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: xor2_1 in sky130_fd_sc_hdll (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: mux2i_1 in sky130_fd_sc_hd (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
```

## Missing from this report

Nothing: every expected input was found, and every gate record passed on the current run.
