# Kipin report: tt_025C_1v80

Made by `python -m kipin report` at commit 2046bac46cd4, from the build folder build. This report runs no simulation and computes no measurement: every figure is read from the files named below; the hdll/hd ratios, the Miller signs' resolution, the error statistics, the least and greatest delay-effective capacitance of each pin edge of 7.3 and the histograms' binning are its only arithmetic.

## What was read

- Run record build/run.json: command `python -m kipin run`, commit 2046bac46cd4, run a40b90609e214987aa039699f4c0dee2.
- Results files: 12 of 12 expected (every library, netlist kind and listed cell) read from build/results/<library>/tt_025C_1v80/<kind>. A results file carries no command or commit of its own: the tables below name the run record's, the last main job recorded in this build folder.
- Gate shipped (section 7.1): pass: sky130_fd_sc_hd plain: median |error| 22.74% over 15; sky130_fd_sc_hd extracted: median |error| 9.70% over 15; sky130_fd_sc_hdll plain: median |error| 16.89% over 15.
- Gate ac (section 7.2): pass: 84 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it).
- Gate direct (section 7.3): pass: sky130_fd_sc_hd: worst -4.096 ps (-4.47%) at sky130_fd_sc_hd nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.89 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance +3.00% at sky130_fd_sc_hd nand2_1/A fall_capacitance_range max; sky130_fd_sc_hdll: worst -3.641 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance -4.03% at sky130_fd_sc_hdll nand2_1/B fall_capacitance_range min; 1152 points and 32 range ends compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst -8.79% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input fall capacitance (state -), 1.76 of the bound.
- Gate paths (section 7.4): pass: sky130_fd_sc_hd nominal: worst -4.66% at sky130_fd_sc_hd path support input rise nominal (+0.47 of the limit, judged either way); sky130_fd_sc_hd min: worst -6.57% at sky130_fd_sc_hd path support input fall min (-0.66 of the limit, judged later); sky130_fd_sc_hd max: worst -4.55% at sky130_fd_sc_hd path support input rise max (+0.45 of the limit, judged earlier); sky130_fd_sc_hdll nominal: worst -5.34% at sky130_fd_sc_hdll path support input rise nominal (+0.53 of the limit, judged either way); sky130_fd_sc_hdll min: worst -8.30% at sky130_fd_sc_hdll path support input fall min (-0.83 of the limit, judged later); sky130_fd_sc_hdll max: worst -5.27% at sky130_fd_sc_hdll path support input rise max (+0.53 of the limit, judged earlier); 12 compared, 0 failures.
- Gate nldm (section 7.5): pass: sky130_fd_sc_hd cell_rise: worst buf_1 A->X input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.052 ps, ngspice 140.475 ps, -1.01%, 0.20 of the limit; sky130_fd_sc_hd cell_fall: worst nand2_1 A->Y input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 38.682 ps, ngspice 39.740 ps, -2.66%, 0.53 of the limit; sky130_fd_sc_hd rise_transition: worst nand2_1 A->Y input fall at 0.161245 ns, 0.012 pF: OpenSTA 152.599 ps, ngspice 146.121 ps, +4.43%, 0.89 of the limit; sky130_fd_sc_hd fall_transition: worst nand2_1 A->Y input rise at 1.22474 ns, 0.12 pF: OpenSTA 950.512 ps, ngspice 937.895 ps, +1.35%, 0.27 of the limit; sky130_fd_sc_hdll cell_rise: worst buf_1 A->X input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.747 ps, -1.03%, 0.21 of the limit; sky130_fd_sc_hdll cell_fall: worst inv_2 A->Y input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.047 ps, -3.69%, 0.43 of the limit; sky130_fd_sc_hdll rise_transition: worst nand2_1 A->Y input fall at 0.161245 ns, 0.012 pF: OpenSTA 174.981 ps, ngspice 167.005 ps, +4.78%, 0.96 of the limit; sky130_fd_sc_hdll fall_transition: worst inv_2 A->Y input rise at 1.22474 ns, 0.24 pF: OpenSTA 810.278 ps, ngspice 797.448 ps, +1.61%, 0.32 of the limit; 32 tables, 128 figures compared, 0 failures.
- Gate tools (section 8.1, 8.2): pass: opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib.
- Gate faults (section 10): pass: 8 of 8 faults with a patch caught; F1: sky130_fd_sc_hd inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=0.0337127 -7.0% (1.41 of the limit; clean -2.7%); F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=33.6753 +83486.0% (16697.20 of the limit; clean -2.7%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0374551 +72.5% (14.50 of the limit; clean +1.8%); F5: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.00360341 +147.6% (29.53 of the limit; clean -0.3%); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.004209 +160.0% (31.99 of the limit; clean -0.3%); F7: sky130_fd_sc_hdll nand2_1/A input fall rise x8 max slew_ns=0.02 load_pF=0.0154434 -5.8% (1.17 of the limit; clean +1.1%); F8: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 +15.5% (3.10 of the limit; clean +1.8%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 +101.8% (20.37 of the limit; clean +0.9%); 730 s in all.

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

## Pin capacitance (fF)

Nominal figures at the reference slews (rise 0.035 ns, fall 0.003 ns); ranges as the rule above. Source: the results files, made by `python -m kipin run` at commit 2046bac46cd4.

### sky130_fd_sc_hd, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 16.6676 | 12.6990 | 14.6833 | 12.4092 .. 16.6676 | 11.6988 .. 12.6990 | yes | rise, fall |
| inv_2 | A | 3.8303 | 3.3493 | 3.5898 | 3.5649 .. 3.9622 | 3.1268 .. 3.3493 | yes | fall |
| buf_1 | A | 1.5684 | 1.3221 | 1.4452 | 1.3598 .. 1.5877 | 1.2323 .. 1.3221 | yes | fall |
| nand2_1 | A | 1.7421 | 1.7044 | 1.7232 | 1.7146 .. 1.9199 | 1.1198 .. 1.7044 | yes | fall |
| nand2_1 | B | 1.9677 | 1.7151 | 1.8414 | 1.8409 .. 1.9971 | 1.5136 .. 1.7151 | yes | fall |

### sky130_fd_sc_hd, extracted

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 18.4296 | 14.4526 | 16.4411 | 14.4820 .. 18.4296 | 13.4812 .. 14.4526 | yes | rise, fall |
| inv_2 | A | 4.3234 | 3.8443 | 4.0839 | 4.0787 .. 4.4439 | 3.6285 .. 3.8443 | yes | fall |
| buf_1 | A | 1.9693 | 1.7043 | 1.8368 | 1.7669 .. 1.9693 | 1.6169 .. 1.7043 | yes | rise, fall |
| nand2_1 | A | 2.0833 | 2.0353 | 2.0593 | 2.0802 .. 2.2544 | 1.4726 .. 2.0353 | yes | fall |
| nand2_1 | B | 2.3099 | 2.0692 | 2.1896 | 2.2177 .. 2.3333 | 1.8948 .. 2.0692 | yes | fall |

### sky130_fd_sc_hdll, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 17.7308 | 13.5187 | 15.6248 | 13.4245 .. 17.7308 | 12.4337 .. 13.5187 | yes | rise, fall |
| inv_2 | A | 4.2094 | 3.6034 | 3.9064 | 3.9218 .. 4.2966 | 3.3493 .. 3.6034 | yes | fall |
| buf_1 | A | 1.6911 | 1.4165 | 1.5538 | 1.4929 .. 1.7070 | 1.3102 .. 1.4165 | yes | fall |
| nand2_1 | A | 1.9586 | 1.8282 | 1.8934 | 1.9304 .. 2.1181 | 1.2637 .. 1.8282 | yes | fall |
| nand2_1 | B | 2.1677 | 1.8426 | 2.0051 | 2.0429 .. 2.1677 | 1.6320 .. 1.8426 | yes | rise, fall |

## Static and Miller parts (fF) with the Miller sign

Each row: one pin, edge and state. Total, static and Miller parts at the reference slew of the edge (rise 0.035 ns, fall 0.003 ns) and at the quasi-static slew 20 ns, as measured; the sign of each Miller part is that of the measured total - static (never assumed). A sign is stated only where |Miller| exceeds its resolution: total and static are each repeated with the time step halved until they change by less than 0.5% (the specification, section 5.5), so each carries that bound and the Miller part's resolution is 0.5% x (|total| + |static|); below it the part reads "zero within resolution" with its bound. The last column gives the Miller sign at every measured slew. Source: the results files, made by `python -m kipin run` at commit 2046bac46cd4.

### sky130_fd_sc_hd, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 16.6676 | 14.3620 | +2.31 | positive | 18.1806 | 14.3243 | +3.86 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; positive at 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 12.6990 | 13.8679 | -1.17 | negative | 18.1771 | 14.0446 | +4.13 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.14 fF), 0.025 ns (bound 0.141 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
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

## Skipped states, pin by pin

Every state of section 5.2 that was not simulated, with its reason, as the results files list them.

| library | kind | cell | pin | skipped states |
|---|---|---|---|---|
| sky130_fd_sc_hd | plain | inv_8 | A | none |
| sky130_fd_sc_hd | plain | inv_2 | A | none |
| sky130_fd_sc_hd | plain | buf_1 | A | none |
| sky130_fd_sc_hd | plain | nand2_1 | A | none |
| sky130_fd_sc_hd | plain | nand2_1 | B | none |
| sky130_fd_sc_hd | extracted | inv_8 | A | none |
| sky130_fd_sc_hd | extracted | inv_2 | A | none |
| sky130_fd_sc_hd | extracted | buf_1 | A | none |
| sky130_fd_sc_hd | extracted | nand2_1 | A | none |
| sky130_fd_sc_hd | extracted | nand2_1 | B | none |
| sky130_fd_sc_hdll | plain | inv_8 | A | none |
| sky130_fd_sc_hdll | plain | inv_2 | A | none |
| sky130_fd_sc_hdll | plain | buf_1 | A | none |
| sky130_fd_sc_hdll | plain | nand2_1 | A | none |
| sky130_fd_sc_hdll | plain | nand2_1 | B | none |

## Failed figures

Figures whose runs failed (absent, never defaulted; section 5.6), per results file.

None in the results files read.

Cells left out of the written library by the run: sky130_fd_sc_hd inv_8: missed 7.3: sky130_fd_sc_hd inv_8/A rise_capacitance_range max, error range end -17.7% from the delay-effective capacitance, 3.55 of the limit; 7.3 (c): A fall: best single value 14.879 fF at 0.20 of the bound, Kipin's nominal 14.453 fF at 0.82; A rise: best single value 19.907 fF at 2.15 of the bound, Kipin's nominal 18.430 fF at 3.42; sky130_fd_sc_hdll inv_8: missed 7.3: sky130_fd_sc_hdll inv_8/A rise_capacitance_range min, error range end -21.0% from the delay-effective capacitance, 4.21 of the limit; 7.3 (c): A fall: best single value 14.106 fF at 0.22 of the bound, Kipin's nominal 13.519 fF at 0.97; A rise: best single value 18.471 fF at 1.33 of the bound, Kipin's nominal 17.731 fF at 2.03

## hdll versus hd, pin by pin (fF)

Ratio = hdll / hd, from the nominal figures at the reference slew; the two sides are joined on cell and pin (a pandas merge; a pin on one side only reads absent on the other). Source: the results files, made by `python -m kipin run` at commit 2046bac46cd4.

### hdll plain against hd plain

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 15.6248 | 14.6833 | 1.064 |
| inv_8 | A | rise_capacitance | 17.7308 | 16.6676 | 1.064 |
| inv_8 | A | fall_capacitance | 13.5187 | 12.6990 | 1.065 |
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

### hdll plain against hd extracted

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 15.6248 | 16.4411 | 0.950 |
| inv_8 | A | rise_capacitance | 17.7308 | 18.4296 | 0.962 |
| inv_8 | A | fall_capacitance | 13.5187 | 14.4526 | 0.935 |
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

## LVS of the extracted netlists (section 2.4)

| library | cell | Netgen LVS | summary |
|---|---|---|---|
| sky130_fd_sc_hd | inv_8 | match | sky130_fd_sc_hd__inv_8: Circuits match uniquely. |
| sky130_fd_sc_hd | inv_2 | match | sky130_fd_sc_hd__inv_2: Circuits match uniquely. |
| sky130_fd_sc_hd | buf_1 | match | sky130_fd_sc_hd__buf_1: Circuits match uniquely. |
| sky130_fd_sc_hd | nand2_1 | match | sky130_fd_sc_hd__nand2_1: Circuits match uniquely. |

LVS was run by `python -m kipin run` at commit 2046bac46cd4.
sky130_fd_sc_hdll: no extracted kind is built, so no LVS (on the unmet list).

## Gates

Each gate's record, its state against the current run record (pass; FAIL; MISSING: no record, the gate has not run; STALE: it judged another run than the current run.json; GARBLED: not in the record format), the commit of the code that ran it and the run it judged. Only a pass on the current run is passed.

| gate | state | figure | limit | command | commit (ran the gate) | run judged | reason |
|---|---|---|---|---|---|---|---|
| 7.1 shipped tables | pass | sky130_fd_sc_hd plain: median \|error\| 22.74% over 15; sky130_fd_sc_hd extracted: median \|error\| 9.70% over 15; sky130_fd_sc_hdll plain: median \|error\| 16.89% over 15 | sky130_fd_sc_hd plain <= 25%; sky130_fd_sc_hd extracted <= 10%; sky130_fd_sc_hdll plain <= 25% | `python -m kipin.gates.shipped` | 2046bac | a40b90609e214987aa039699f4c0dee2 (commit 2046bac46cd4) | sky130_fd_sc_hd plain: median \|error\| 22.74% over 15; sky130_fd_sc_hd extracted: median \|error\| 9.70% over 15; sky130_fd_sc_hdll plain: median \|error\| 16.89% over 15 |
| 7.2 independent AC run | pass | 84 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) | max(ac_rel x reference, ac_abs_fF) = max(5%, 0.05 fF) | `python -m kipin.gates.ac` | 2046bac | a40b90609e214987aa039699f4c0dee2 (commit 2046bac46cd4) | 84 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) |
| 7.3 direct transistor runs | pass | sky130_fd_sc_hd: worst -4.096 ps (-4.47%) at sky130_fd_sc_hd nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.89 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance +3.00% at sky130_fd_sc_hd nand2_1/A fall_capacitance_range max; sky130_fd_sc_hdll: worst -3.641 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance -4.03% at sky130_fd_sc_hdll nand2_1/B fall_capacitance_range min; 1152 points and 32 range ends compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst -8.79% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input fall capacitance (state -), 1.76 of the bound | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps), the worst point: (a) nominal capacitances alone at switching points, either way; (b) min analysis not later and max analysis not earlier, every state; range ends within 5% of the least and greatest delay-effective capacitance; format-limit classes (7.3 (c)) in (a) at 2 times the bound (config/kipin.toml [direct] format_limit_factor, the specification's wider bound, section 7 preamble) | `python -m kipin.gates.direct` | 2046bac | a40b90609e214987aa039699f4c0dee2 (commit 2046bac46cd4) | sky130_fd_sc_hd: worst -4.096 ps (-4.47%) at sky130_fd_sc_hd nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.89 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance +3.00% at sky130_fd_sc_hd nand2_1/A fall_capacitance_range max; sky130_fd_sc_hdll: worst -3.641 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance -4.03% at sky130_fd_sc_hdll nand2_1/B fall_capacitance_range min; 1152 points and 32 range ends compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst -8.79% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input fall capacitance (state -), 1.76 of the bound |
| 7.4 whole timed paths | pass | sky130_fd_sc_hd nominal: worst -4.66% at sky130_fd_sc_hd path support input rise nominal (+0.47 of the limit, judged either way); sky130_fd_sc_hd min: worst -6.57% at sky130_fd_sc_hd path support input fall min (-0.66 of the limit, judged later); sky130_fd_sc_hd max: worst -4.55% at sky130_fd_sc_hd path support input rise max (+0.45 of the limit, judged earlier); sky130_fd_sc_hdll nominal: worst -5.34% at sky130_fd_sc_hdll path support input rise nominal (+0.53 of the limit, judged either way); sky130_fd_sc_hdll min: worst -8.30% at sky130_fd_sc_hdll path support input fall min (-0.83 of the limit, judged later); sky130_fd_sc_hdll max: worst -5.27% at sky130_fd_sc_hdll path support input rise max (+0.53 of the limit, judged earlier); 12 compared, 0 failures | path_rel = 10% of the ngspice path delay: nominal (OpenSTA on the library with its capacitance ranges removed) within 10% either way; min analysis not later and max analysis not earlier than ngspice by more than 10% | `python -m kipin.gates.paths_gate` | 2046bac | a40b90609e214987aa039699f4c0dee2 (commit 2046bac46cd4) | sky130_fd_sc_hd nominal: worst -4.66% at sky130_fd_sc_hd path support input rise nominal (+0.47 of the limit, judged either way); sky130_fd_sc_hd min: worst -6.57% at sky130_fd_sc_hd path support input fall min (-0.66 of the limit, judged later); sky130_fd_sc_hd max: worst -4.55% at sky130_fd_sc_hd path support input rise max (+0.45 of the limit, judged earlier); sky130_fd_sc_hdll nominal: worst -5.34% at sky130_fd_sc_hdll path support input rise nominal (+0.53 of the limit, judged either way); sky130_fd_sc_hdll min: worst -8.30% at sky130_fd_sc_hdll path support input fall min (-0.83 of the limit, judged later); sky130_fd_sc_hdll max: worst -5.27% at sky130_fd_sc_hdll path support input rise max (+0.53 of the limit, judged earlier); 12 compared, 0 failures |
| 7.5 NLDM tables against own simulations | pass | sky130_fd_sc_hd cell_rise: worst buf_1 A->X input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.052 ps, ngspice 140.475 ps, -1.01%, 0.20 of the limit; sky130_fd_sc_hd cell_fall: worst nand2_1 A->Y input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 38.682 ps, ngspice 39.740 ps, -2.66%, 0.53 of the limit; sky130_fd_sc_hd rise_transition: worst nand2_1 A->Y input fall at 0.161245 ns, 0.012 pF: OpenSTA 152.599 ps, ngspice 146.121 ps, +4.43%, 0.89 of the limit; sky130_fd_sc_hd fall_transition: worst nand2_1 A->Y input rise at 1.22474 ns, 0.12 pF: OpenSTA 950.512 ps, ngspice 937.895 ps, +1.35%, 0.27 of the limit; sky130_fd_sc_hdll cell_rise: worst buf_1 A->X input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.747 ps, -1.03%, 0.21 of the limit; sky130_fd_sc_hdll cell_fall: worst inv_2 A->Y input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.047 ps, -3.69%, 0.43 of the limit; sky130_fd_sc_hdll rise_transition: worst nand2_1 A->Y input fall at 0.161245 ns, 0.012 pF: OpenSTA 174.981 ps, ngspice 167.005 ps, +4.78%, 0.96 of the limit; sky130_fd_sc_hdll fall_transition: worst inv_2 A->Y input rise at 1.22474 ns, 0.24 pF: OpenSTA 810.278 ps, ngspice 797.448 ps, +1.61%, 0.32 of the limit; 32 tables, 128 figures compared, 0 failures | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps) for every delay and transition at every point; OpenSTA's output edge the function's | `python -m kipin.gates.nldm` | 2046bac | a40b90609e214987aa039699f4c0dee2 (commit 2046bac46cd4) | sky130_fd_sc_hd cell_rise: worst buf_1 A->X input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.052 ps, ngspice 140.475 ps, -1.01%, 0.20 of the limit; sky130_fd_sc_hd cell_fall: worst nand2_1 A->Y input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 38.682 ps, ngspice 39.740 ps, -2.66%, 0.53 of the limit; sky130_fd_sc_hd rise_transition: worst nand2_1 A->Y input fall at 0.161245 ns, 0.012 pF: OpenSTA 152.599 ps, ngspice 146.121 ps, +4.43%, 0.89 of the limit; sky130_fd_sc_hd fall_transition: worst nand2_1 A->Y input rise at 1.22474 ns, 0.12 pF: OpenSTA 950.512 ps, ngspice 937.895 ps, +1.35%, 0.27 of the limit; sky130_fd_sc_hdll cell_rise: worst buf_1 A->X input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.747 ps, -1.03%, 0.21 of the limit; sky130_fd_sc_hdll cell_fall: worst inv_2 A->Y input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.047 ps, -3.69%, 0.43 of the limit; sky130_fd_sc_hdll rise_transition: worst nand2_1 A->Y input fall at 0.161245 ns, 0.012 pF: OpenSTA 174.981 ps, ngspice 167.005 ps, +4.78%, 0.96 of the limit; sky130_fd_sc_hdll fall_transition: worst inv_2 A->Y input rise at 1.22474 ns, 0.24 pF: OpenSTA 810.278 ps, ngspice 797.448 ps, +1.61%, 0.32 of the limit; 32 tables, 128 figures compared, 0 failures |
| 8.1, 8.2 OpenSTA and Yosys acceptance | pass | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib | no warning or error, no crash, timing paths found (OpenSTA); every cell mapped to the library (Yosys) | `python -m kipin.gates.tools` | 2046bac | a40b90609e214987aa039699f4c0dee2 (commit 2046bac46cd4) | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib |
| 10 planted faults | pass | 8 of 8 faults with a patch caught; F1: sky130_fd_sc_hd inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=0.0337127 -7.0% (1.41 of the limit; clean -2.7%); F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=33.6753 +83486.0% (16697.20 of the limit; clean -2.7%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0374551 +72.5% (14.50 of the limit; clean +1.8%); F5: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.00360341 +147.6% (29.53 of the limit; clean -0.3%); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.004209 +160.0% (31.99 of the limit; clean -0.3%); F7: sky130_fd_sc_hdll nand2_1/A input fall rise x8 max slew_ns=0.02 load_pF=0.0154434 -5.8% (1.17 of the limit; clean +1.1%); F8: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 +15.5% (3.10 of the limit; clean +1.8%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 +101.8% (20.37 of the limit; clean +0.9%); 730 s in all | each fault with a patch fails its gate on its own arc by a value outside the tolerance, where the clean record passes; no catch by a run that dies | `python -m kipin.gates.faults` | 2046bac | a40b90609e214987aa039699f4c0dee2 (commit 2046bac46cd4) | 8 of 8 faults with a patch caught; F1: sky130_fd_sc_hd inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=0.0337127 -7.0% (1.41 of the limit; clean -2.7%); F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 nominal slew_ns=0.02 load_pF=33.6753 +83486.0% (16697.20 of the limit; clean -2.7%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0374551 +72.5% (14.50 of the limit; clean +1.8%); F5: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.00360341 +147.6% (29.53 of the limit; clean -0.3%); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 nominal slew_ns=0.6 load_pF=0.004209 +160.0% (31.99 of the limit; clean -0.3%); F7: sky130_fd_sc_hdll nand2_1/A input fall rise x8 max slew_ns=0.02 load_pF=0.0154434 -5.8% (1.17 of the limit; clean +1.1%); F8: sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 +15.5% (3.10 of the limit; clean +1.8%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 +101.8% (20.37 of the limit; clean +0.9%); 730 s in all |

## Error histograms against the references of section 7

### 7.1 shipped tables

![shipped tables errors](tt_025C_1v80_shipped_errors.png)

45 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.shipped` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; drawn by `python -m kipin report` at commit 2046bac46cd4.

### 7.2 independent AC run

![independent AC run errors](tt_025C_1v80_ac_errors.png)

84 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.ac` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; drawn by `python -m kipin report` at commit 2046bac46cd4.

### 7.3 direct transistor runs

![direct transistor runs errors](tt_025C_1v80_direct_errors.png)

1152 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.direct` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; drawn by `python -m kipin report` at commit 2046bac46cd4.

### 7.4 whole timed paths

![whole timed paths errors](tt_025C_1v80_paths_errors.png)

12 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.paths_gate` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; drawn by `python -m kipin report` at commit 2046bac46cd4.

### 7.5 NLDM tables against own simulations

![NLDM tables against own simulations errors](tt_025C_1v80_nldm_errors.png)

128 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.nldm` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; drawn by `python -m kipin report` at commit 2046bac46cd4.

## 7.3 (c): delay-effective capacitance

The delay-effective capacitance per copy of each ngspice point of 7.3 (the plain capacitor that gives the same driver delay, less the point's wire, over the copies), against the edge rate at the loaded pins (their Liberty transition). Driver input slews in the record: 0.02, 0.2, 0.6 ns. Per pin edge: the written nominal and range, the least and greatest delay-effective capacitance over its points, the best single value (ngspice alone) with its worst error over the bound of 7.3 (a), Kipin's nominal's worst error over that bound (OpenSTA against ngspice) and the factor its (a) points are judged at (a factor above 1 is a format-limit waiver, on the unmet list). Capacitances in fF. Record made by `python -m kipin.gates.direct` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; drawn and tabled by `python -m kipin report` at commit 2046bac46cd4.

![7.3 (c): delay-effective capacitance, sky130_fd_sc_hd](tt_025C_1v80_direct_ceff_sky130_fd_sc_hd.png)

![7.3 (c): delay-effective capacitance, sky130_fd_sc_hdll](tt_025C_1v80_direct_ceff_sky130_fd_sc_hdll.png)

| library | cell | pin | pin edge | nominal | range | least | greatest | points with a figure | best single value | best / bound | Kipin's nominal / bound | factor |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | buf_1 | A | rise | 1.9693 | 1.7669 .. 1.9693 | 1.7695 | 1.9885 | 24 of 24 | 1.8861 | 0.38 | 0.84 | 1 (no waiver) |
| sky130_fd_sc_hd | buf_1 | A | fall | 1.7043 | 1.6169 .. 1.7043 | 1.6236 | 1.7182 | 24 of 24 | 1.6972 | 0.16 | 0.49 | 1 (no waiver) |
| sky130_fd_sc_hd | inv_2 | A | rise | 4.3234 | 4.0787 .. 4.4439 | 4.1199 | 4.5256 | 24 of 24 | 4.3469 | 0.44 | 0.54 | 1 (no waiver) |
| sky130_fd_sc_hd | inv_2 | A | fall | 3.8443 | 3.6285 .. 3.8443 | 3.6536 | 3.7878 | 24 of 24 | 3.7514 | 0.11 | 0.38 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | A | rise | 2.0833 | 2.0802 .. 2.2544 | 2.0596 | 2.2629 | 48 of 48 | 2.2115 | 0.16 | 0.89 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | A | fall | 2.0353 | 1.4726 .. 2.0353 | 1.4460 | 1.9760 | 48 of 48 | 1.9519 | 0.15 | 0.65 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | B | rise | 2.3099 | 2.2177 .. 2.3333 | 2.1961 | 2.3285 | 48 of 48 | 2.2624 | 0.21 | 0.43 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | B | fall | 2.0692 | 1.8948 .. 2.0692 | 1.9410 | 2.0284 | 48 of 48 | 1.9903 | 0.07 | 0.56 | 1 (no waiver) |
| sky130_fd_sc_hdll | buf_1 | A | rise | 1.6911 | 1.4929 .. 1.7070 | 1.4877 | 1.7224 | 24 of 24 | 1.6286 | 0.42 | 0.81 | 1 (no waiver) |
| sky130_fd_sc_hdll | buf_1 | A | fall | 1.4165 | 1.3102 .. 1.4165 | 1.3162 | 1.4069 | 24 of 24 | 1.3894 | 0.14 | 0.28 | 1 (no waiver) |
| sky130_fd_sc_hdll | inv_2 | A | rise | 4.2094 | 3.9218 .. 4.2966 | 3.9562 | 4.3960 | 24 of 24 | 4.2230 | 0.49 | 0.55 | 1 (no waiver) |
| sky130_fd_sc_hdll | inv_2 | A | fall | 3.6034 | 3.3493 .. 3.6034 | 3.3898 | 3.5543 | 24 of 24 | 3.5106 | 0.13 | 0.40 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | A | rise | 1.9586 | 1.9304 .. 2.1181 | 1.9189 | 2.1303 | 48 of 48 | 2.0774 | 0.19 | 0.96 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | A | fall | 1.8282 | 1.2637 .. 1.8282 | 1.2327 | 1.7677 | 48 of 48 | 1.7420 | 0.16 | 0.71 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | B | rise | 2.1677 | 2.0429 .. 2.1677 | 2.0153 | 2.1573 | 48 of 48 | 2.0908 | 0.24 | 0.66 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | B | fall | 1.8426 | 1.6320 .. 1.8426 | 1.7006 | 1.8387 | 48 of 48 | 1.7639 | 0.08 | 0.59 | 1 (no waiver) |

## Error statistics per library, netlist kind and attribute

Per section 7 gate record, the items at this corner grouped by library, netlist kind and attribute (7.1 the Liberty attribute, 7.2 the part, 7.3 and 7.4 the analysis): items with a figure, items without one (the gate judges those), the median |error| and the worst error (signed, the largest |error|) with where it is. Errors are relative, as in the histograms; a kind marked "(written)" is the library's written kind, which those gates judge. Tabled with pandas by `python -m kipin report` at commit 2046bac46cd4.

### 7.1 shipped tables

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | capacitance | 5 | 0 | 8.41 % | -12.66 % | cell buf_1 pin A |
| sky130_fd_sc_hd | extracted | fall_capacitance | 5 | 0 | 10.10 % | -15.42 % | cell buf_1 pin A |
| sky130_fd_sc_hd | extracted | rise_capacitance | 5 | 0 | 6.86 % | -12.28 % | cell nand2_1 pin A |
| sky130_fd_sc_hd | plain | capacitance | 5 | 0 | 20.77 % | -31.28 % | cell buf_1 pin A |
| sky130_fd_sc_hd | plain | fall_capacitance | 5 | 0 | 24.38 % | -34.39 % | cell buf_1 pin A |
| sky130_fd_sc_hd | plain | rise_capacitance | 5 | 0 | 18.96 % | -28.41 % | cell buf_1 pin A |
| sky130_fd_sc_hdll | plain | capacitance | 5 | 0 | 14.93 % | -26.74 % | cell buf_1 pin A |
| sky130_fd_sc_hdll | plain | fall_capacitance | 5 | 0 | 18.57 % | -29.60 % | cell buf_1 pin A |
| sky130_fd_sc_hdll | plain | rise_capacitance | 5 | 0 | 13.22 % | -24.13 % | cell buf_1 pin A |

Record made by `python -m kipin.gates.shipped` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; limits on the median |error|: plain 25%, extracted 10%.

### 7.2 independent AC run

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | static | 14 | 0 | 0.00 % | -3.66 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | extracted | total | 14 | 0 | 0.01 % | -3.65 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | plain | static | 14 | 0 | 0.00 % | -3.52 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | plain | total | 14 | 0 | 0.01 % | -3.51 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hdll | plain | static | 14 | 0 | 0.01 % | -2.72 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hdll | plain | total | 14 | 0 | 0.01 % | -2.71 % | cell nand2_1 pin A state B=0 edge rise |

Record made by `python -m kipin.gates.ac` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; per-item bound +-5% (or 0.05 fF, whichever is larger).

### 7.3 direct transistor runs

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | max | 192 | 0 | 0.85 % | +4.18 % | cell buf_1 pin A state - edge fall copies 3 slew_ns 0.02 load_pF 0.005907952344 analysis max |
| sky130_fd_sc_hd | extracted (written) | min | 192 | 0 | 2.07 % | -7.31 % | cell inv_2 pin A state - edge fall copies 8 slew_ns 0.02 load_pF 0.032629406224 analysis min |
| sky130_fd_sc_hd | extracted (written) | nominal | 192 | 0 | 1.26 % | -4.47 % | cell nand2_1 pin A state B=1 edge fall copies 8 slew_ns 0.02 load_pF 0.0172074482184 analysis nominal |
| sky130_fd_sc_hdll | plain (written) | max | 192 | 0 | 0.98 % | +5.14 % | cell buf_1 pin A state - edge fall copies 2 slew_ns 0.02 load_pF 0.003413920422 analysis max |
| sky130_fd_sc_hdll | plain (written) | min | 192 | 0 | 2.84 % | -8.48 % | cell inv_2 pin A state - edge fall copies 8 slew_ns 0.02 load_pF 0.031374684048 analysis min |
| sky130_fd_sc_hdll | plain (written) | nominal | 192 | 0 | 1.43 % | -4.81 % | cell nand2_1 pin A state B=1 edge fall copies 8 slew_ns 0.02 load_pF 0.01566860128 analysis nominal |

Record made by `python -m kipin.gates.direct` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; per-point bound +-5% (or 2 ps, whichever is larger).

### 7.4 whole timed paths

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | max | 2 | 0 | 4.00 % | -4.55 % | edge rise path support analysis max |
| sky130_fd_sc_hd | extracted (written) | min | 2 | 0 | 7.49 % | -8.42 % | edge rise path support analysis min |
| sky130_fd_sc_hd | extracted (written) | nominal | 2 | 0 | 4.43 % | -4.66 % | edge rise path support analysis nominal |
| sky130_fd_sc_hdll | plain (written) | max | 2 | 0 | 4.72 % | -5.27 % | edge rise path support analysis max |
| sky130_fd_sc_hdll | plain (written) | min | 2 | 0 | 9.21 % | -10.12 % | edge rise path support analysis min |
| sky130_fd_sc_hdll | plain (written) | nominal | 2 | 0 | 5.13 % | -5.34 % | edge rise path support analysis nominal |

Record made by `python -m kipin.gates.paths_gate` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; per-path bound: nominal (ranges removed) within +-10%; min analysis judged late only (at most +10%), max analysis early only (at least -10%).

### 7.5 NLDM tables against own simulations

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | cell_fall | 16 | 0 | 0.43 % | +6.90 % | cell inv_2 pin A table cell_fall state - edge rise copies None slew_ns 1.22474487 load_pF 0.00134164079 analysis None |
| sky130_fd_sc_hd | extracted (written) | cell_rise | 16 | 0 | 0.02 % | -1.01 % | cell buf_1 pin A table cell_rise state - edge rise copies None slew_ns 1.22474487 load_pF 0.000670820393 analysis None |
| sky130_fd_sc_hd | extracted (written) | fall_transition | 16 | 0 | 0.45 % | +1.35 % | cell nand2_1 pin A table fall_transition state B=1 edge rise copies None slew_ns 1.22474487 load_pF 0.12 analysis None |
| sky130_fd_sc_hd | extracted (written) | rise_transition | 16 | 0 | 0.54 % | +4.43 % | cell nand2_1 pin A table rise_transition state B=1 edge fall copies None slew_ns 0.161245155 load_pF 0.012 analysis None |
| sky130_fd_sc_hdll | plain (written) | cell_fall | 16 | 0 | 0.15 % | -3.69 % | cell inv_2 pin A table cell_fall state - edge rise copies None slew_ns 1.22474487 load_pF 0.00134164079 analysis None |
| sky130_fd_sc_hdll | plain (written) | cell_rise | 16 | 0 | 0.01 % | -1.03 % | cell buf_1 pin A table cell_rise state - edge rise copies None slew_ns 1.22474487 load_pF 0.000670820393 analysis None |
| sky130_fd_sc_hdll | plain (written) | fall_transition | 16 | 0 | 0.63 % | +1.61 % | cell inv_2 pin A table fall_transition state - edge rise copies None slew_ns 1.22474487 load_pF 0.24 analysis None |
| sky130_fd_sc_hdll | plain (written) | rise_transition | 16 | 0 | 0.59 % | +4.78 % | cell nand2_1 pin A table rise_transition state B=1 edge fall copies None slew_ns 0.161245155 load_pF 0.012 analysis None |

Record made by `python -m kipin.gates.nldm` at commit 2046bac, judging run a40b90609e214987aa039699f4c0dee2; per-point bound +-5% (or 2 ps, whichever is larger).

## Unmet list

Made by kipin.unmet.rows from the specification's limits, config/unmet_static.toml, the run record and the gate records.

```
Unmet list: 30 rows
- [3.1] cell dfrtp_1 (both libraries): not in the cell list yet
- [3.1] cell mux2i_1 (both libraries): not in the cell list yet
- [3.1] cell a22oi_1 (both libraries): not in the cell list yet
- [3.1] cell xor2_1 (both libraries): not in the cell list yet
- [3.1] cell einvp_1 (both libraries): not in the cell list yet
- [4.1] corner ss_n40C_1v44 (validation): not in the corner list yet
- [4.1] corner ff_100C_1v95 (validation): not in the corner list yet
- [4.2] corner ss_100C_1v60 (slow): not in the corner list yet
- [4.2] corner ff_n40C_1v95 (fast): not in the corner list yet
- [2.4] netlist kind: sky130_fd_sc_hdll extracted: re-extraction of hdll cells from the kit's GDS with Magic is not built; the hdll library is written from the plain (CDL) netlist
- [5.7] arc types: setup, hold, recovery, removal, clock-to-output: sequential timing is not built (dfrtp_1 is not characterised yet)
- [5.7] arc types: three-state enable (three_state_enable, three_state_disable): three-state timing is not built (einvp_1 is not characterised yet)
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
- [7.3] cell inv_8 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd inv_8/A rise_capacitance_range max, error range end -17.7% from the delay-effective capacitance, 3.55 of the limit; 7.3 (c): A fall: best single value 14.879 fF at 0.20 of the bound, Kipin's nominal 14.453 fF at 0.82; A rise: best single value 19.907 fF at 2.15 of the bound, Kipin's nominal 18.430 fF at 3.42
- [7.3] cell inv_8 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll inv_8/A rise_capacitance_range min, error range end -21.0% from the delay-effective capacitance, 4.21 of the limit; 7.3 (c): A fall: best single value 14.106 fF at 0.22 of the bound, Kipin's nominal 13.519 fF at 0.97; A rise: best single value 18.471 fF at 1.33 of the bound, Kipin's nominal 17.731 fF at 2.03
- [10] fault F3: needs two corners: one corner is built
- [7.5] capacitance (the mean of rise and fall) judged by its own simulation: measured, not judged: OpenSTA with capacitance alone (ranges, rise and fall removed) at 378 switching points, worst -8.79% (1.76 of the bound of 7.3) at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input fall (state -); 7.3 checks that each capacitance is the mean of rise and fall, which (a) judges, and 7.3 (c) measures the best single value of each pin edge (rise_capacitance, fall_capacitance); whether one capacitance value for both edges meets the bound is not measured
- [7.4] timed path nand_a in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_a in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
```

## Missing from this report

Nothing: every expected input was found, and every gate record passed on the current run.
