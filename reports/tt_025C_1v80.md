# Kipin report: tt_025C_1v80

Made by `python -m kipin report` at commit eeae6999bde1, from the build folder build/ci. This report runs no simulation and computes no measurement: every figure is read from the files named below; the hdll/hd ratios, the Miller signs' resolution, the means, least and greatest over the states of a kind, the error statistics, the least and greatest delay-effective capacitance of each pin edge of 7.3 and the histograms' binning are its only arithmetic.

## What was read

- Run record build/ci/run.json: command `python -m kipin run`, commit cd1860391561, run 45e7641adb4942d6bbb73134545e8bfb, under the sample config/ci_sample.toml (sha256 56015119fe638707).
- Results files: 24 of 24 expected (every library, netlist kind and listed cell) read from build/ci/results/<library>/tt_025C_1v80/<kind>. A results file carries no command or commit of its own: the tables below name the run record's, the last main job recorded in this build folder.
- Gate shipped (section 7.1): pass: sky130_fd_sc_hd plain: median |error| 24.40% over 48; sky130_fd_sc_hd extracted: median |error| 7.54% over 48; sky130_fd_sc_hdll plain: median |error| 18.32% over 48.
- Gate ac (section 7.2): pass: 328 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it).
- Gate direct (section 7.3): pass: sky130_fd_sc_hd: worst -4.567 ps (-4.99%) at sky130_fd_sc_hd a22oi_1/A1 x8 slew 0.02 ns input fall nominal (state A2=1,B1=0,B2=0), 1.00 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance (given, not judged) +8.07% at sky130_fd_sc_hd buf_1/A rise_capacitance_range min; sky130_fd_sc_hdll: worst -3.639 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance (given, not judged) +11.49% at sky130_fd_sc_hdll nand2_1/A fall_capacitance_range min; 352 points judged, 48 range ends given, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst +9.00% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input rise capacitance (state -), 1.80 of the bound.
- Gate paths (section 7.4): pass: sky130_fd_sc_hd nominal: worst -7.72% at sky130_fd_sc_hd path support/f3/0.02ns input fall nominal (0.77 of the limit); sky130_fd_sc_hd min: worst -9.65% at sky130_fd_sc_hd path a22oi_q/f1/0.08ns input fall min (0.97 of the limit); sky130_fd_sc_hd max: worst -7.09% at sky130_fd_sc_hd path support/f3/0.02ns input fall max (0.71 of the limit); sky130_fd_sc_hdll nominal: worst -7.94% at sky130_fd_sc_hdll path support/f3/0.02ns input fall nominal (0.79 of the limit); sky130_fd_sc_hdll min: worst -9.57% at sky130_fd_sc_hdll path support/f3/0.6ns input rise min (0.96 of the limit); sky130_fd_sc_hdll max: worst -7.37% at sky130_fd_sc_hdll path support/f3/0.02ns input fall max (0.74 of the limit); format limit sky130_fd_sc_hd path a22oi_q min analysis: room library worst -14.05% over 12 points: a measured format limit, judged at the wider bound; format limit sky130_fd_sc_hd path a22oi_q2 min analysis: room library worst -14.22% over 12 points: a measured format limit, judged at the wider bound; 15 format-limit waivers (listed on the unmet list); 144 compared, 0 failures.
- Gate nldm (section 7.5): pass: sky130_fd_sc_hd combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.050 ps, ngspice 140.518 ps, -1.04%, 0.21 of the limit (64 points); sky130_fd_sc_hd combinational cell_fall: worst a22oi_1 B1->Y (state A1=0,A2=1,B2=1) input rise at 0.424264 ns, 0.0136748 pF: OpenSTA 221.310 ps, ngspice 230.299 ps, -3.90%, 0.78 of the limit (64 points); sky130_fd_sc_hd combinational rise_transition: worst a22oi_1 B1->Y (state A1=0,A2=0,B2=1) input fall at 0.424264 ns, 0.0136748 pF: OpenSTA 288.294 ps, ngspice 280.259 ps, +2.87%, 0.57 of the limit (64 points); sky130_fd_sc_hd combinational fall_transition: worst a22oi_1 B1->Y (state A1=0,A2=0,B2=1) input rise at 1.22474 ns, 0.0979796 pF: OpenSTA 837.412 ps, ngspice 815.478 ps, +2.69%, 0.54 of the limit (64 points); sky130_fd_sc_hdll combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.744 ps, -1.02%, 0.20 of the limit (16 points); sky130_fd_sc_hdll combinational cell_fall: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.053 ps, -3.71%, 0.43 of the limit (16 points); sky130_fd_sc_hdll combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 165.436 ps, ngspice 163.899 ps, +0.94%, 0.19 of the limit (16 points); sky130_fd_sc_hdll combinational fall_transition: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.24 pF: OpenSTA 811.907 ps, ngspice 797.448 ps, +1.81%, 0.36 of the limit (16 points); 80 tables, 320 figures compared, 0 failures.
- Gate tools (section 8.1, 8.2): pass: opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; opensta-listed NOT RUN sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib.
- Gate faults (section 10): pass: 7 of 9 faults with a patch caught; F1: not caught: no arc with the fault's property, measured by running its patch: on every arc it was run on, the fault alone moves no judged value past the tolerance (greatest 0.98 of it, sky130_fd_sc_hd inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); none of the 2 arcs judged is caught: sky130_fd_sc_hd inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.98 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); the rest is the clean point's own error; sky130_fd_sc_hdll inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.64 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0323918 state -); the rest is the clean point's own error; F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=33.6753 state - +83491.5% (16698.31 of the limit; clean -2.7%; the fault alone 16698.86 of the tolerance); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 max slew_ns=0.02 load_pF=0.0385954 state - +76.9% (15.38 of the limit; clean +2.5%; the fault alone 14.88 of the tolerance); F5 (arc by rule driver_rise_fall, figure 56.71): sky130_fd_sc_hd inv_2/A input rise fall x1 max slew_ns=0.6 load_pF=0.00386438 state - +282.4% (56.48 of the limit; clean -0.3%; the fault alone 56.54 of the tolerance); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 min slew_ns=0.6 load_pF=0.004192 state - +159.6% (31.92 of the limit; clean -0.7%; the fault alone 32.06 of the tolerance); F7 (arc by rule range_min_for_max, figure 5.592): sky130_fd_sc_hd a22oi_1/B2 input fall rise x8 max slew_ns=0.02 load_pF=0.0117217 state A1=0,A2=0,B1=1 -26.2% (5.25 of the limit; clean +2.4%; the fault alone 5.73 of the tolerance); F8 (arc by rule pin_rise_fall, figure 2.534): sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 state - +15.5% (3.10 of the limit; clean +2.5%; the fault alone 2.60 of the tolerance); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 state - +101.9% (20.38 of the limit; clean +0.9%; the fault alone 20.19 of the tolerance); F6T: not caught: not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +9.5 ps (+15.3%), 3.06 of the limit; 527 s in all.
- 7.1 on kit cells outside the cell list (`python -m kipin.gates.shipped_unseen`, given, not judged: gate 7.1 judges the cell list alone), made at commit cd18603 on the cell list's results of run 45e7641adb4942d6bbb73134545e8bfb: Group read_before_rule (nor2_1, a21oi_1, o21ai_1, nand3_1): sky130_fd_sc_hd plain 24.94 % over 33; sky130_fd_sc_hd extracted 7.87 % over 33; sky130_fd_sc_hdll plain 19.17 % over 33. Group first_read_after_rule (nor3_1, and2_1, a21o_1, xnor2_1, nand2b_1, o22ai_1, a31oi_1, inv_4): sky130_fd_sc_hd plain 26.18 % over 63 (PAST 25 %); sky130_fd_sc_hd extracted 8.18 % over 63; sky130_fd_sc_hdll plain 20.16 % over 63. Every group with the cell list's cells: sky130_fd_sc_hd plain 25.02 % over 144 (PAST 25 %); sky130_fd_sc_hd extracted 7.87 % over 144; sky130_fd_sc_hdll plain 19.19 % over 144.

## Netlist kinds and the rule for nominal and range

- sky130_fd_sc_hd: kinds characterised plain, extracted; the written Liberty uses the extracted kind (the specification, section 2.4).
- sky130_fd_sc_hdll: kinds characterised plain; the written Liberty uses the plain kind (the specification, section 2.4).
- Characterisation slews (Liberty transition values, ns; config/kipin.toml [pincap] slews_ns): 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5; the quasi-static slew 20 ns (the specification's limits, section 5) is measured too.
- Reference slew by the pin's edge: rise 0.035 ns, fall 0.004 ns (config/kipin.toml [pincap] reference_slew_ns).
- Nominal rise (fall) capacitance: the mean of the total capacitance on a rising (falling) pin over the switching states at the reference slew, over all simulated states where none switches; capacitance is the mean of rise and fall (the specification, sections 5.1 and 5.3).
- Range: the least and greatest of the range figures over every simulated state at the range slews of the pin's edge: rise 0.06 ns; fall 0.02 ns (config/kipin.toml [pincap] range_slews_ns); the quasi-static slew 20 ns does not enter the range.
- Range figures by the pin's edge: rise delay_effective; fall delay_effective (config/kipin.toml [pincap] range_figures; total: Q/dV between the slew thresholds, section 5.1; delay_effective: Q/dV from the edge's first slew threshold to the header's input delay threshold). Where the nominal lies outside that span the range is widened to take it in (section 5.3: range min <= nominal <= range max); the pin capacitance table names the edges so widened.
- One rule for every pin: kipin/characterise.py (summarise) applies it to every pin alike; the specification, section 7.3, judges it.
- Points the rule is chosen on: `python -m kipin.gates.rule_choice` runs 7.3's circuits (the driver inv_2 loaded by 1 to 8 copies of each input pin, in each state, ngspice alone) with the driver's input at config/kipin.toml [rule_choice] slews_ns: 0.01, 0.08, 0.4 ns (Liberty transition). 7.3 judges the rule with the driver's input at 0.02, 0.2, 0.6 ns (limits.toml [driver] input_slews_ns); none of them is a slew of the choice.
- The choice: reports/rule_choice.md, made by `python -m kipin.gates.rule_choice` at commit cb4cf3d (as the file states), embedded below. rise: it chose reference 0.035 ns; range of delay_effective at 0.06 ns, the rule config/kipin.toml [pincap] holds; fall: it chose reference 0.004 ns; range of delay_effective at 0.02 ns, the rule config/kipin.toml [pincap] holds.
- Static part: the same run with the output held by an ideal source at its starting level; Miller = total - static; its sign is the sign of the measured difference where that exceeds its resolution (the specification, sections 5.4 and 5.5).
- max_capacitance of each output pin: the load at which the pin's own transition tables reach the library's transition limit, the default_max_transition of the written header: the least, over every timing arc (when and three_state_enable arcs too), rise_transition and fall_transition, and every input transition of index_1 up to that limit, of the load where the table, read linearly between its loads as OpenSTA reads it, first passes the limit; where no table passes it, the greatest load of the tables (config/kipin.toml [nldm] loads_pF, largest 0.16 pF, times the cell's drive strength), past which Kipin measured nothing; where even the least load is past the limit, no figure: the cell is left out and the figure stands on the unmet list. Tables indexed by input transition alone (three_state_disable) do not enter. Written by kipin/liberty/writer.py with kipin/liberty/maxcap.py; tests/test_max_capacitance.py checks each written pin against its own tables and header.

### Record of the rule choice (reports/rule_choice.md)

#### The rule of section 5.3, chosen on points that are not 7.3's

Made by `python -m kipin.gates.rule_choice` at commit cb4cf3d.

Points: the driver inv_2, its input at Liberty transitions 0.01, 0.08, 0.4 ns (config/kipin.toml [rule_choice]; 7.3 judges at 0.02, 0.2, 0.6 ns), loaded by 1 to 8 copies of every input pin of every cell of the cell list, in each state: 3168 circuits, both input edges, ngspice alone. Each candidate is scored per pin edge as the module's docstring states; a score above 1 misses.

##### Rise pins

Not scored (no single value meets even the wider bound on the points of its nominal, its range min or its range max): sky130_fd_sc_hd inv_8/A (best 2.20; 2.20; 2.20 of the bound), sky130_fd_sc_hdll xor2_1/B (best 2.30; 0.17; 0.65 of the bound).

| rank | rule | pin edges missed (every cell) | worst score | mean score | of them support | of them listed |
|---|---|---|---|---|---|---|
| 1 | reference 0.035 ns; range of delay_effective at 0.06 ns | 6 | 3.267 | 0.894 | 0 | 6 |
| 2 | reference 0.035 ns; range of delay_effective at 0.05 ns | 6 | 3.267 | 0.895 | 0 | 6 |
| 3 | reference 0.035 ns; range of delay_effective at 0.05, 0.06 ns | 6 | 3.267 | 0.904 | 0 | 6 |
| 4 | reference 0.035 ns; range of delay_effective at 0.04 ns | 6 | 3.267 | 0.909 | 0 | 6 |
| 5 | reference 0.035 ns; range of delay_effective at 0.04, 0.05 ns | 6 | 3.267 | 0.917 | 0 | 6 |
| 6 | reference 0.035 ns; range of delay_effective at 0.04, 0.05, 0.06 ns | 6 | 3.267 | 0.926 | 0 | 6 |
| 7 | reference 0.035 ns; range of delay_effective at 0.1 ns | 6 | 3.267 | 0.948 | 0 | 6 |
| 8 | reference 0.035 ns; range of delay_effective at 0.06, 0.1 ns | 6 | 3.267 | 0.957 | 0 | 6 |
| 9 | reference 0.035 ns; range of delay_effective at 0.05, 0.06, 0.1 ns | 6 | 3.267 | 0.962 | 0 | 6 |
| 10 | reference 0.035 ns; range of delay_effective at 0.04, 0.05, 0.06, 0.1 ns | 6 | 3.267 | 0.978 | 0 | 6 |

Chosen: reference 0.035 ns; range of delay_effective at 0.06 ns (6 pin edges missed, 0 of them of support cells and 6 of listed cells; worst score 3.267, mean score 0.894).

| pin | nominal fF | range fF | best single fF (ratio): nominal; min end; max end | nominal | min end (+ later, - earlier) | max end (+ later, - earlier) | width (reported, not scored) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd a22oi_1/A1 | 2.128 | 2.128..2.338 | 2.265 (0.10); 2.150 (0.05); 2.288 (0.14) | 1.04 | -0.21 | +0.39 | 0.08 |
| sky130_fd_sc_hd a22oi_1/A2 | 2.309 | 2.274..2.309 | 2.248 (0.20); 2.228 (0.12); 2.262 (0.15) | 0.50 | +0.32 | +0.42 | 0.94 |
| sky130_fd_sc_hd a22oi_1/B1 | 2.142 | 1.467..2.274 | 2.221 (0.20); 1.423 (0.05); 2.233 (0.16) | 0.74 | +0.47 | +0.35 | 0.73 |
| sky130_fd_sc_hd a22oi_1/B2 | 2.332 | 1.465..2.332 | 2.225 (0.25); 1.410 (0.04); 2.239 (0.21) | 0.80 | +0.56 | +0.70 | 0.86 |
| sky130_fd_sc_hd buf_1/A | 1.969 | 1.912..1.969 | 1.870 (0.33); 1.870 (0.33); 1.870 (0.33) | 0.90 | +0.57 | +0.90 | 1.71 |
| sky130_fd_sc_hd einvp_1/A | 2.195 | 1.462..2.277 | 2.226 (0.24); 1.423 (0.02); 2.226 (0.24) | 0.37 | +0.38 | +0.49 | 0.64 |
| sky130_fd_sc_hd einvp_1/TE | 2.552 | 2.244..2.552 | 2.196 (0.42); 2.176 (0.32); 2.219 (0.34) | 2.50 | +0.68 | +2.25 | 1.95 |
| sky130_fd_sc_hd inv_2/A | 4.323 | 4.323..4.343 | 4.347 (0.46); 4.347 (0.46); 4.347 (0.46) | 0.55 | -0.55 | -0.47 | 1.02 |
| sky130_fd_sc_hd mux2i_1/A0 | 2.105 | 1.436..2.232 | 2.173 (0.21); 1.438 (0.04); 2.183 (0.17) | 0.68 | -0.05 | +0.40 | 0.06 |
| sky130_fd_sc_hd mux2i_1/A1 | 2.238 | 1.562..2.350 | 2.287 (0.22); 1.552 (0.02); 2.297 (0.18) | 0.55 | +0.11 | +0.42 | 0.16 |
| sky130_fd_sc_hd mux2i_1/S | 4.580 | 4.505..4.580 | 4.539 (0.48); 4.507 (0.42); 4.556 (0.41) | 0.57 | -0.42 | +0.46 | 0.99 |
| sky130_fd_sc_hd nand2_1/A | 2.083 | 2.083..2.227 | 2.205 (0.14); 2.090 (0.08); 2.205 (0.14) | 0.94 | -0.13 | +0.25 | 0.23 |
| sky130_fd_sc_hd nand2_1/B | 2.310 | 2.281..2.310 | 2.253 (0.18); 2.237 (0.12); 2.265 (0.14) | 0.47 | +0.32 | +0.39 | 0.79 |
| sky130_fd_sc_hd xor2_1/A | 4.311 | 4.311..4.399 | 4.342 (0.30); 4.312 (0.24); 4.353 (0.25) | 0.42 | -0.24 | +0.39 | 0.57 |
| sky130_fd_sc_hd xor2_1/B | 4.267 | 3.885..4.606 | 4.263 (1.83); 3.820 (0.13); 4.613 (0.54) | 0.92 | +0.31 | -0.57 | 0.72 |
| sky130_fd_sc_hdll a22oi_1/A1 | 1.958 | 1.958..2.118 | 2.079 (0.17); 1.970 (0.13); 2.093 (0.13) | 1.09 | -0.22 | +0.25 | 0.55 |
| sky130_fd_sc_hdll a22oi_1/A2 | 2.183 | 2.118..2.183 | 2.083 (0.24); 2.057 (0.29); 2.106 (0.13) | 0.79 | +0.53 | +0.63 | 2.16 |
| sky130_fd_sc_hdll a22oi_1/B1 | 1.987 | 1.122..2.080 | 2.015 (0.32); 1.080 (0.04); 2.031 (0.23) | 0.53 | +0.56 | +0.47 | 0.85 |
| sky130_fd_sc_hdll a22oi_1/B2 | 2.200 | 1.144..2.200 | 2.030 (0.34); 1.093 (0.03); 2.052 (0.24) | 1.42 | +0.66 | +1.19 | 0.98 |
| sky130_fd_sc_hdll buf_1/A | 1.691 | 1.656..1.691 | 1.616 (0.38); 1.616 (0.38); 1.616 (0.38) | 0.83 | +0.59 | +0.83 | 2.40 |
| sky130_fd_sc_hdll einvp_1/A | 1.998 | 1.088..2.048 | 1.991 (0.30); 1.055 (0.03); 1.991 (0.30) | 0.33 | +0.44 | +0.57 | 0.75 |
| sky130_fd_sc_hdll einvp_1/TE | 1.944 | 1.644..1.944 | 1.610 (0.50); 1.583 (0.35); 1.646 (0.34) | 3.27 | +0.73 | +2.65 | 2.58 |
| sky130_fd_sc_hdll inv_2/A | 4.209 | 4.192..4.209 | 4.222 (0.51); 4.222 (0.51); 4.222 (0.51) | 0.56 | -0.63 | -0.56 | 1.24 |
| sky130_fd_sc_hdll inv_8/A | 17.731 | 16.719..17.731 | 18.456 (1.36); 18.456 (1.36); 18.456 (1.36) | 1.03 | -1.53 | -1.03 | 2.13 |
| sky130_fd_sc_hdll mux2i_1/A0 | 1.995 | 1.115..2.077 | 2.006 (0.32); 1.103 (0.03); 2.016 (0.24) | 0.40 | +0.18 | +0.52 | 0.29 |
| sky130_fd_sc_hdll mux2i_1/A1 | 1.995 | 1.115..2.078 | 2.006 (0.32); 1.103 (0.03); 2.017 (0.24) | 0.40 | +0.18 | +0.52 | 0.29 |
| sky130_fd_sc_hdll mux2i_1/S | 4.233 | 4.118..4.233 | 4.186 (0.69); 4.122 (0.55); 4.233 (0.50) | 0.85 | -0.57 | +0.50 | 1.52 |
| sky130_fd_sc_hdll nand2_1/A | 1.959 | 1.959..2.091 | 2.070 (0.17); 1.967 (0.12); 2.070 (0.17) | 0.99 | -0.18 | +0.27 | 0.43 |
| sky130_fd_sc_hdll nand2_1/B | 2.168 | 2.103..2.168 | 2.081 (0.19); 2.076 (0.17); 2.097 (0.14) | 0.72 | +0.31 | +0.57 | 0.90 |
| sky130_fd_sc_hdll xor2_1/A | 4.206 | 4.206..4.232 | 4.199 (0.43); 4.169 (0.38); 4.224 (0.33) | 0.44 | +0.44 | +0.35 | 1.22 |

##### Fall pins

| rank | rule | pin edges missed (every cell) | worst score | mean score | of them support | of them listed |
|---|---|---|---|---|---|---|
| 1 | reference 0.004 ns; range of delay_effective at 0.02 ns | 2 | 1.307 | 0.607 | 0 | 2 |
| 2 | reference 0.004 ns; range of delay_effective at 0.02, 0.025 ns | 2 | 1.307 | 0.609 | 0 | 2 |
| 3 | reference 0.004 ns; range of delay_effective at 0.025 ns | 2 | 1.307 | 0.613 | 0 | 2 |
| 4 | reference 0.004 ns; range of delay_effective at 0.01 ns | 2 | 1.307 | 0.615 | 0 | 2 |
| 5 | reference 0.004 ns; range of delay_effective at 0.01, 0.02 ns | 2 | 1.307 | 0.615 | 0 | 2 |
| 6 | reference 0.004 ns; range of delay_effective at 0.02, 0.025, 0.03 ns | 2 | 1.307 | 0.616 | 0 | 2 |
| 7 | reference 0.004 ns; range of delay_effective at 0.01, 0.02, 0.025 ns | 2 | 1.307 | 0.616 | 0 | 2 |
| 8 | reference 0.004 ns; range of delay_effective at 0.025, 0.03 ns | 2 | 1.307 | 0.619 | 0 | 2 |
| 9 | reference 0.004 ns; range of delay_effective at 0.01, 0.02, 0.025, 0.03 ns | 2 | 1.307 | 0.621 | 0 | 2 |
| 10 | reference 0.004 ns; range of delay_effective at 0.03 ns | 2 | 1.307 | 0.621 | 0 | 2 |

Chosen: reference 0.004 ns; range of delay_effective at 0.02 ns (2 pin edges missed, 0 of them of support cells and 2 of listed cells; worst score 1.307, mean score 0.607).

| pin | nominal fF | range fF | best single fF (ratio): nominal; min end; max end | nominal | min end (+ later, - earlier) | max end (+ later, - earlier) | width (reported, not scored) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd a22oi_1/A1 | 2.112 | 1.590..2.112 | 2.004 (0.10); 1.537 (0.06); 2.024 (0.10) | 0.78 | +0.41 | +0.64 | 1.10 |
| sky130_fd_sc_hd a22oi_1/A2 | 2.071 | 2.014..2.071 | 1.976 (0.05); 1.975 (0.06); 2.002 (0.09) | 0.65 | +0.29 | +0.49 | 1.01 |
| sky130_fd_sc_hd a22oi_1/B1 | 2.015 | 1.546..2.015 | 1.979 (0.16); 1.504 (0.08); 1.983 (0.13) | 0.38 | +0.35 | +0.32 | 0.94 |
| sky130_fd_sc_hd a22oi_1/B2 | 1.999 | 1.781..2.030 | 1.972 (0.10); 1.821 (0.06); 1.998 (0.10) | 0.26 | -0.31 | +0.26 | 0.14 |
| sky130_fd_sc_hd buf_1/A | 1.714 | 1.711..1.714 | 1.692 (0.14); 1.692 (0.14); 1.692 (0.14) | 0.25 | +0.23 | +0.25 | 1.24 |
| sky130_fd_sc_hd einvp_1/A | 1.978 | 1.508..1.992 | 1.993 (0.18); 1.480 (0.02); 1.993 (0.18) | 0.27 | +0.21 | -0.19 | 0.45 |
| sky130_fd_sc_hd einvp_1/TE | 2.331 | 2.331..2.478 | 2.476 (0.13); 2.475 (0.13); 2.482 (0.10) | 0.87 | -0.83 | -0.12 | 0.31 |
| sky130_fd_sc_hd inv_2/A | 3.864 | 3.799..3.864 | 3.744 (0.10); 3.744 (0.10); 3.744 (0.10) | 0.52 | +0.26 | +0.52 | 0.86 |
| sky130_fd_sc_hd inv_8/A | 14.633 | 14.633..14.882 | 14.882 (0.20); 14.882 (0.20); 14.882 (0.20) | 0.51 | -0.51 | -0.20 | 0.22 |
| sky130_fd_sc_hd mux2i_1/A0 | 1.955 | 1.484..1.955 | 1.934 (0.16); 1.448 (0.06); 1.938 (0.14) | 0.27 | +0.29 | +0.23 | 0.77 |
| sky130_fd_sc_hd mux2i_1/A1 | 2.037 | 1.585..2.059 | 2.049 (0.17); 1.559 (0.07); 2.054 (0.15) | 0.24 | +0.23 | +0.17 | 0.60 |
| sky130_fd_sc_hd mux2i_1/S | 4.070 | 4.001..4.070 | 3.948 (0.11); 3.947 (0.10); 3.971 (0.12) | 0.49 | +0.24 | +0.41 | 0.87 |
| sky130_fd_sc_hd nand2_1/A | 2.048 | 1.530..2.048 | 1.947 (0.13); 1.480 (0.08); 1.947 (0.13) | 0.77 | +0.41 | +0.77 | 1.16 |
| sky130_fd_sc_hd nand2_1/B | 2.080 | 2.025..2.080 | 1.987 (0.06); 1.987 (0.06); 2.007 (0.09) | 0.65 | +0.30 | +0.52 | 0.97 |
| sky130_fd_sc_hd xor2_1/A | 3.940 | 3.846..3.940 | 3.784 (0.09); 3.764 (0.07); 3.788 (0.08) | 0.71 | +0.31 | +0.64 | 0.88 |
| sky130_fd_sc_hd xor2_1/B | 3.841 | 3.580..3.998 | 3.749 (0.91); 3.547 (0.14); 3.961 (0.08) | 1.31 | +0.22 | +0.17 | 0.93 |
| sky130_fd_sc_hdll a22oi_1/A1 | 1.851 | 1.377..1.851 | 1.738 (0.11); 1.295 (0.10); 1.778 (0.16) | 0.85 | +0.64 | +0.65 | 2.25 |
| sky130_fd_sc_hdll a22oi_1/A2 | 1.853 | 1.812..1.869 | 1.755 (0.06); 1.752 (0.08); 1.809 (0.14) | 0.71 | +0.42 | +0.43 | 1.65 |
| sky130_fd_sc_hdll a22oi_1/B1 | 1.729 | 1.324..1.739 | 1.711 (0.20); 1.261 (0.11); 1.717 (0.17) | 0.30 | +0.54 | +0.26 | 1.89 |
| sky130_fd_sc_hdll a22oi_1/B2 | 1.737 | 1.491..1.839 | 1.733 (0.14); 1.538 (0.08); 1.792 (0.14) | 0.15 | -0.40 | +0.37 | 0.25 |
| sky130_fd_sc_hdll buf_1/A | 1.430 | 1.416..1.430 | 1.385 (0.12); 1.385 (0.12); 1.385 (0.12) | 0.39 | +0.29 | +0.39 | 1.67 |
| sky130_fd_sc_hdll einvp_1/A | 1.660 | 1.222..1.696 | 1.698 (0.20); 1.175 (0.04); 1.698 (0.20) | 0.43 | +0.39 | -0.21 | 1.06 |
| sky130_fd_sc_hdll einvp_1/TE | 1.749 | 1.749..1.903 | 1.885 (0.15); 1.881 (0.14); 1.894 (0.10) | 0.98 | -0.89 | +0.12 | 0.16 |
| sky130_fd_sc_hdll inv_2/A | 3.634 | 3.579..3.634 | 3.504 (0.12); 3.504 (0.12); 3.504 (0.12) | 0.58 | +0.35 | +0.58 | 1.16 |
| sky130_fd_sc_hdll inv_8/A | 13.747 | 13.747..14.105 | 14.110 (0.22); 14.110 (0.22); 14.110 (0.22) | 0.70 | -0.70 | -0.22 | 0.24 |
| sky130_fd_sc_hdll mux2i_1/A0 | 1.681 | 1.244..1.710 | 1.701 (0.20); 1.198 (0.07); 1.704 (0.18) | 0.32 | +0.39 | +0.20 | 1.32 |
| sky130_fd_sc_hdll mux2i_1/A1 | 1.670 | 1.245..1.707 | 1.701 (0.20); 1.198 (0.07); 1.704 (0.18) | 0.38 | +0.39 | +0.19 | 1.31 |
| sky130_fd_sc_hdll mux2i_1/S | 3.596 | 3.565..3.617 | 3.490 (0.12); 3.487 (0.12); 3.545 (0.14) | 0.47 | +0.33 | +0.33 | 1.21 |
| sky130_fd_sc_hdll nand2_1/A | 1.851 | 1.374..1.851 | 1.737 (0.14); 1.292 (0.10); 1.737 (0.14) | 0.88 | +0.66 | +0.88 | 2.24 |
| sky130_fd_sc_hdll nand2_1/B | 1.862 | 1.817..1.873 | 1.760 (0.07); 1.760 (0.07); 1.808 (0.13) | 0.74 | +0.43 | +0.47 | 1.41 |
| sky130_fd_sc_hdll xor2_1/A | 3.664 | 3.620..3.664 | 3.539 (0.14); 3.499 (0.09); 3.545 (0.12) | 0.70 | +0.49 | +0.53 | 1.27 |
| sky130_fd_sc_hdll xor2_1/B | 3.249 | 3.054..3.398 | 3.177 (0.92); 3.003 (0.17); 3.353 (0.08) | 1.28 | +0.30 | +0.22 | 1.43 |

## Cell names in each library (section 2.2)

Section 2.2: where a name is missing from one library, Kipin takes the nearest cell with the same function and says so here. Per cell of the cell list (config/cells.txt), whether each library's kit netlist has the cell by name (kipin.netlists.kit.has_cell, read from the kit), and the substitution made, read from the results files' cell_name. Kipin builds no nearest-cell substitution: a "-" in the cell list stops it (kipin/inputs.py read_cells). Looked up in the kit by `python -m kipin report` at commit eeae6999bde1; source: the results files, made by `python -m kipin run` at commit cd1860391561.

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

Nominal figures at the reference slews (rise 0.035 ns, fall 0.004 ns); ranges as the rule above. Source: the results files, made by `python -m kipin run` at commit cd1860391561.

### sky130_fd_sc_hd, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 16.6676 | 12.8997 | 14.7837 | 15.6589 .. 16.6676 | 12.8997 .. 13.1039 | yes | rise, fall |
| mux2i_1 | A0 | 1.7680 | 1.5811 | 1.6745 | 1.0633 .. 1.8889 | 1.0936 .. 1.5966 | yes | none |
| mux2i_1 | A1 | 1.7675 | 1.5749 | 1.6712 | 1.0632 .. 1.8892 | 1.0938 .. 1.5958 | yes | none |
| mux2i_1 | S | 3.8702 | 3.3349 | 3.6025 | 3.7790 .. 3.8796 | 3.2775 .. 3.3349 | yes | fall |
| a22oi_1 | A1 | 1.7337 | 1.7185 | 1.7261 | 1.7337 .. 1.9286 | 1.1842 .. 1.7185 | yes | rise, fall |
| a22oi_1 | A2 | 1.9688 | 1.7191 | 1.8440 | 1.9174 .. 1.9688 | 1.6619 .. 1.7191 | yes | rise, fall |
| a22oi_1 | B1 | 1.7655 | 1.6197 | 1.6926 | 1.0694 .. 1.8921 | 1.1473 .. 1.6197 | yes | fall |
| a22oi_1 | B2 | 1.9930 | 1.6252 | 1.8091 | 1.0957 .. 1.9930 | 1.4191 .. 1.6695 | yes | rise |
| xor2_1 | A | 3.7967 | 3.3908 | 3.5938 | 3.7967 .. 3.8646 | 3.3122 .. 3.3908 | yes | rise, fall |
| xor2_1 | B | 3.4677 | 3.0134 | 3.2406 | 3.0620 .. 3.8252 | 2.7664 .. 3.1604 | yes | none |
| einvp_1 | A | 1.7749 | 1.5667 | 1.6708 | 1.0265 .. 1.8779 | 1.0756 .. 1.5879 | yes | none |
| einvp_1 | TE | 1.9327 | 1.7140 | 1.8234 | 1.6283 .. 1.9327 | 1.7140 .. 1.8600 | yes | rise, fall |
| inv_2 | A | 3.8303 | 3.3709 | 3.6006 | 3.8303 .. 3.8603 | 3.3078 .. 3.3709 | yes | rise, fall |
| buf_1 | A | 1.5684 | 1.3330 | 1.4507 | 1.5391 .. 1.5684 | 1.3232 .. 1.3330 | yes | rise, fall |
| nand2_1 | A | 1.7421 | 1.7178 | 1.7299 | 1.7421 .. 1.8922 | 1.1809 .. 1.7178 | yes | rise, fall |
| nand2_1 | B | 1.9677 | 1.7255 | 1.8466 | 1.9158 .. 1.9677 | 1.6697 .. 1.7255 | yes | rise, fall |

### sky130_fd_sc_hd, extracted

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 18.4296 | 14.6329 | 16.5312 | 17.2856 .. 18.4296 | 14.6329 .. 14.8818 | yes | rise, fall |
| mux2i_1 | A0 | 2.1049 | 1.9554 | 2.0302 | 1.4365 .. 2.2325 | 1.4838 .. 1.9554 | yes | fall |
| mux2i_1 | A1 | 2.2376 | 2.0371 | 2.1373 | 1.5621 .. 2.3500 | 1.5846 .. 2.0590 | yes | none |
| mux2i_1 | S | 4.5802 | 4.0695 | 4.3249 | 4.5053 .. 4.5802 | 4.0005 .. 4.0695 | yes | rise, fall |
| a22oi_1 | A1 | 2.1276 | 2.1121 | 2.1198 | 2.1276 .. 2.3376 | 1.5905 .. 2.1121 | yes | rise, fall |
| a22oi_1 | A2 | 2.3093 | 2.0707 | 2.1900 | 2.2742 .. 2.3093 | 2.0137 .. 2.0707 | yes | rise, fall |
| a22oi_1 | B1 | 2.1423 | 2.0151 | 2.0787 | 1.4674 .. 2.2744 | 1.5460 .. 2.0151 | yes | fall |
| a22oi_1 | B2 | 2.3320 | 1.9988 | 2.1654 | 1.4652 .. 2.3320 | 1.7814 .. 2.0295 | yes | rise |
| xor2_1 | A | 4.3114 | 3.9396 | 4.1255 | 4.3114 .. 4.3987 | 3.8465 .. 3.9396 | yes | rise, fall |
| xor2_1 | B | 4.2672 | 3.8412 | 4.0542 | 3.8850 .. 4.6064 | 3.5798 .. 3.9982 | yes | none |
| einvp_1 | A | 2.1953 | 1.9780 | 2.0867 | 1.4619 .. 2.2765 | 1.5083 .. 1.9918 | yes | none |
| einvp_1 | TE | 2.5520 | 2.3315 | 2.4418 | 2.2444 .. 2.5520 | 2.3315 .. 2.4785 | yes | rise, fall |
| inv_2 | A | 4.3234 | 3.8644 | 4.0939 | 4.3234 .. 4.3430 | 3.7990 .. 3.8644 | yes | rise, fall |
| buf_1 | A | 1.9693 | 1.7143 | 1.8418 | 1.9124 .. 1.9693 | 1.7107 .. 1.7143 | yes | rise, fall |
| nand2_1 | A | 2.0833 | 2.0485 | 2.0659 | 2.0833 .. 2.2271 | 1.5299 .. 2.0485 | yes | rise, fall |
| nand2_1 | B | 2.3099 | 2.0798 | 2.1948 | 2.2808 .. 2.3099 | 2.0252 .. 2.0798 | yes | rise, fall |

### sky130_fd_sc_hdll, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max | range widened to nominal |
|---|---|---|---|---|---|---|---|---|
| inv_8 | A | 17.7308 | 13.7470 | 15.7389 | 16.7194 .. 17.7308 | 13.7470 .. 14.1046 | yes | rise, fall |
| mux2i_1 | A0 | 1.9950 | 1.6809 | 1.8380 | 1.1155 .. 2.0774 | 1.2445 .. 1.7095 | yes | none |
| mux2i_1 | A1 | 1.9954 | 1.6703 | 1.8328 | 1.1155 .. 2.0777 | 1.2449 .. 1.7074 | yes | none |
| mux2i_1 | S | 4.2333 | 3.5962 | 3.9148 | 4.1175 .. 4.2333 | 3.5651 .. 3.6169 | yes | rise |
| a22oi_1 | A1 | 1.9582 | 1.8505 | 1.9044 | 1.9582 .. 2.1181 | 1.3765 .. 1.8505 | yes | rise, fall |
| a22oi_1 | A2 | 2.1833 | 1.8531 | 2.0182 | 2.1181 .. 2.1833 | 1.8118 .. 1.8688 | yes | rise |
| a22oi_1 | B1 | 1.9872 | 1.7289 | 1.8580 | 1.1217 .. 2.0798 | 1.3243 .. 1.7392 | yes | none |
| a22oi_1 | B2 | 2.2000 | 1.7367 | 1.9683 | 1.1439 .. 2.2000 | 1.4912 .. 1.8395 | yes | rise |
| xor2_1 | A | 4.2058 | 3.6636 | 3.9347 | 4.2058 .. 4.2315 | 3.6204 .. 3.6636 | yes | rise, fall |
| xor2_1 | B | 3.8035 | 3.2486 | 3.5261 | 3.3283 .. 4.1471 | 3.0542 .. 3.3976 | yes | none |
| einvp_1 | A | 1.9981 | 1.6604 | 1.8292 | 1.0881 .. 2.0477 | 1.2221 .. 1.6961 | yes | none |
| einvp_1 | TE | 1.9442 | 1.7492 | 1.8467 | 1.6436 .. 1.9442 | 1.7492 .. 1.9027 | yes | rise, fall |
| inv_2 | A | 4.2094 | 3.6339 | 3.9216 | 4.1920 .. 4.2094 | 3.5795 .. 3.6339 | yes | rise, fall |
| buf_1 | A | 1.6911 | 1.4304 | 1.5608 | 1.6562 .. 1.6911 | 1.4155 .. 1.4304 | yes | rise, fall |
| nand2_1 | A | 1.9586 | 1.8512 | 1.9049 | 1.9586 .. 2.0908 | 1.3744 .. 1.8512 | yes | rise, fall |
| nand2_1 | B | 2.1677 | 1.8624 | 2.0151 | 2.1033 .. 2.1677 | 1.8167 .. 1.8731 | yes | rise |

## Static and Miller parts (fF) with the Miller sign

Each row: one pin, edge and state. Total, static and Miller parts at the reference slew of the edge (rise 0.035 ns, fall 0.004 ns) and at the quasi-static slew 20 ns, as measured; the sign of each Miller part is that of the measured total - static (never assumed). A sign is stated only where |Miller| exceeds its resolution: total and static are each repeated with the time step halved until they change by less than 0.5% (the specification, section 5.5), so each carries that bound and the Miller part's resolution is 0.5% x (|total| + |static|); below it the part reads "zero within resolution" with its bound. The last column gives the Miller sign at every measured slew. Source: the results files, made by `python -m kipin run` at commit cd1860391561.

### sky130_fd_sc_hd, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 16.6676 | 14.3620 | +2.31 | positive | 18.1806 | 14.3243 | +3.86 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; positive at 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 12.8997 | 13.9117 | -1.01 | negative | 18.1771 | 14.0446 | +4.13 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.14 fF), 0.025 ns (bound 0.141 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=0 | switching | 1.7645 | 1.7236 | +0.0409 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=1 | held | 1.4655 | 1.4714 | -0.00595 | zero within resolution (bound 0.0147 fF) | 1.4254 | 1.4246 | +0.00082 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.0147 fF), 0.03 ns (bound 0.0147 fF), 0.035 ns (bound 0.0147 fF), 0.04 ns (bound 0.0147 fF), 0.05 ns (bound 0.0147 fF), 0.06 ns (bound 0.0147 fF), 1.5 ns (bound 0.0144 fF), 20 ns (bound 0.0143 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| mux2i_1 | A0 | rise | A1=1,S=0 | switching | 1.7714 | 1.7236 | +0.0478 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0175 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=1,S=1 | held | 1.2497 | 1.3126 | -0.0629 | negative | 1.3277 | 1.3278 | -0.00013 | zero within resolution (bound 0.0133 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0132 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0133 fF), 20 ns (bound 0.0133 fF) |
| mux2i_1 | A0 | fall | A1=0,S=0 | switching | 1.5780 | 1.6022 | -0.0242 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=0,S=1 | held | 1.2280 | 1.2970 | -0.0691 | negative | 1.4828 | 1.4836 | -0.000795 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| mux2i_1 | A0 | fall | A1=1,S=0 | switching | 1.5842 | 1.6022 | -0.018 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=1,S=1 | held | 1.3690 | 1.3946 | -0.0256 | negative | 1.2852 | 1.2850 | +0.000144 | zero within resolution (bound 0.0129 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.014 fF), 0.025 ns (bound 0.014 fF), 0.03 ns (bound 0.014 fF), 0.035 ns (bound 0.014 fF), 0.04 ns (bound 0.014 fF), 0.05 ns (bound 0.014 fF), 0.06 ns (bound 0.014 fF), 0.2 ns (bound 0.0137 fF), 0.4 ns (bound 0.0135 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0132 fF), 20 ns (bound 0.0129 fF); positive at 0.1 ns |
| mux2i_1 | A1 | rise | A0=0,S=0 | held | 1.4651 | 1.4712 | -0.0061 | zero within resolution (bound 0.0147 fF) | 1.4254 | 1.4246 | +0.00082 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.0147 fF), 0.03 ns (bound 0.0147 fF), 0.035 ns (bound 0.0147 fF), 0.04 ns (bound 0.0147 fF), 0.05 ns (bound 0.0147 fF), 0.06 ns (bound 0.0147 fF), 1.5 ns (bound 0.0144 fF), 20 ns (bound 0.0143 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| mux2i_1 | A1 | rise | A0=0,S=1 | switching | 1.7640 | 1.7231 | +0.041 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | rise | A0=1,S=0 | held | 1.2496 | 1.3125 | -0.0629 | negative | 1.3277 | 1.3278 | -0.00013 | zero within resolution (bound 0.0133 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0132 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0133 fF), 20 ns (bound 0.0133 fF) |
| mux2i_1 | A1 | rise | A0=1,S=1 | switching | 1.7710 | 1.7231 | +0.048 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=0,S=0 | held | 1.2286 | 1.2973 | -0.0687 | negative | 1.4828 | 1.4836 | -0.000795 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| mux2i_1 | A1 | fall | A0=0,S=1 | switching | 1.5721 | 1.5963 | -0.0241 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0163 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=1,S=0 | held | 1.3687 | 1.3946 | -0.0259 | negative | 1.2852 | 1.2850 | +0.000144 | zero within resolution (bound 0.0129 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.014 fF), 0.025 ns (bound 0.014 fF), 0.03 ns (bound 0.014 fF), 0.035 ns (bound 0.014 fF), 0.04 ns (bound 0.014 fF), 0.05 ns (bound 0.014 fF), 0.06 ns (bound 0.014 fF), 0.2 ns (bound 0.0137 fF), 0.4 ns (bound 0.0135 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0132 fF), 20 ns (bound 0.0129 fF); positive at 0.1 ns |
| mux2i_1 | A1 | fall | A0=1,S=1 | switching | 1.5776 | 1.5963 | -0.0187 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=0,A1=0 | held | 3.8713 | 3.8763 | -0.00495 | zero within resolution (bound 0.0387 fF) | 4.1694 | 4.1694 | +6.08e-05 | zero within resolution (bound 0.0417 fF) | zero within resolution at 0.001 ns (bound 0.0332 fF), 0.002 ns (bound 0.0341 fF), 0.003 ns (bound 0.0346 fF), 0.004 ns (bound 0.0351 fF), 0.01 ns (bound 0.0368 fF), 0.02 ns (bound 0.0379 fF), 0.025 ns (bound 0.0382 fF), 0.03 ns (bound 0.0385 fF), 0.035 ns (bound 0.0387 fF), 0.04 ns (bound 0.039 fF), 0.05 ns (bound 0.0394 fF), 0.06 ns (bound 0.0397 fF), 0.1 ns (bound 0.0412 fF), 0.2 ns (bound 0.0419 fF), 0.4 ns (bound 0.0418 fF), 0.8 ns (bound 0.0417 fF), 1.5 ns (bound 0.0417 fF), 20 ns (bound 0.0417 fF) |
| mux2i_1 | S | rise | A0=0,A1=1 | switching | 3.9399 | 3.9440 | -0.00407 | zero within resolution (bound 0.0394 fF) | 4.4559 | 4.2344 | +0.221 | positive | zero within resolution at 0.001 ns (bound 0.033 fF), 0.002 ns (bound 0.034 fF), 0.003 ns (bound 0.0346 fF), 0.004 ns (bound 0.0352 fF), 0.01 ns (bound 0.0372 fF), 0.02 ns (bound 0.0385 fF), 0.025 ns (bound 0.0389 fF), 0.03 ns (bound 0.0392 fF), 0.035 ns (bound 0.0394 fF), 0.04 ns (bound 0.0397 fF), 0.05 ns (bound 0.0401 fF), 0.06 ns (bound 0.0405 fF), 0.1 ns (bound 0.042 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=1,A1=0 | switching | 3.8004 | 3.7999 | +0.000501 | zero within resolution (bound 0.038 fF) | 4.1574 | 4.1574 | -1.55e-05 | zero within resolution (bound 0.0416 fF) | zero within resolution at 0.001 ns (bound 0.0322 fF), 0.002 ns (bound 0.0329 fF), 0.003 ns (bound 0.0334 fF), 0.004 ns (bound 0.0338 fF), 0.01 ns (bound 0.0356 fF), 0.02 ns (bound 0.037 fF), 0.025 ns (bound 0.0374 fF), 0.03 ns (bound 0.0377 fF), 0.035 ns (bound 0.038 fF), 0.04 ns (bound 0.0383 fF), 0.05 ns (bound 0.0387 fF), 0.06 ns (bound 0.0391 fF), 0.1 ns (bound 0.0407 fF), 0.2 ns (bound 0.0414 fF), 0.4 ns (bound 0.0414 fF), 0.8 ns (bound 0.0414 fF), 1.5 ns (bound 0.0415 fF), 20 ns (bound 0.0416 fF) |
| mux2i_1 | S | rise | A0=1,A1=1 | held | 3.7946 | 3.7943 | +0.000327 | zero within resolution (bound 0.0379 fF) | 4.1418 | 4.1418 | -5.05e-06 | zero within resolution (bound 0.0414 fF) | zero within resolution at 0.001 ns (bound 0.0328 fF), 0.002 ns (bound 0.0336 fF), 0.003 ns (bound 0.0341 fF), 0.004 ns (bound 0.0345 fF), 0.01 ns (bound 0.036 fF), 0.02 ns (bound 0.0371 fF), 0.025 ns (bound 0.0374 fF), 0.03 ns (bound 0.0377 fF), 0.035 ns (bound 0.0379 fF), 0.04 ns (bound 0.0382 fF), 0.05 ns (bound 0.0386 fF), 0.06 ns (bound 0.039 fF), 0.1 ns (bound 0.0406 fF), 0.2 ns (bound 0.0413 fF), 0.4 ns (bound 0.0413 fF), 0.8 ns (bound 0.0413 fF), 1.5 ns (bound 0.0413 fF), 20 ns (bound 0.0414 fF) |
| mux2i_1 | S | fall | A0=0,A1=0 | held | 3.3479 | 3.3479 | -4.76e-06 | zero within resolution (bound 0.0335 fF) | 4.1400 | 4.1400 | -6.74e-05 | zero within resolution (bound 0.0414 fF) | zero within resolution at 0.001 ns (bound 0.0313 fF), 0.002 ns (bound 0.0325 fF), 0.003 ns (bound 0.0331 fF), 0.004 ns (bound 0.0335 fF), 0.01 ns (bound 0.0345 fF), 0.02 ns (bound 0.0352 fF), 0.025 ns (bound 0.0354 fF), 0.03 ns (bound 0.0355 fF), 0.035 ns (bound 0.0357 fF), 0.04 ns (bound 0.0358 fF), 0.05 ns (bound 0.036 fF), 0.06 ns (bound 0.0362 fF), 0.1 ns (bound 0.0368 fF), 0.2 ns (bound 0.0381 fF), 0.4 ns (bound 0.0402 fF), 0.8 ns (bound 0.0412 fF), 1.5 ns (bound 0.0413 fF), 20 ns (bound 0.0414 fF) |
| mux2i_1 | S | fall | A0=0,A1=1 | switching | 3.3679 | 3.3758 | -0.00782 | zero within resolution (bound 0.0337 fF) | 4.4207 | 4.0959 | +0.325 | positive | zero within resolution at 0.001 ns (bound 0.0317 fF), 0.002 ns (bound 0.0329 fF), 0.003 ns (bound 0.0334 fF), 0.004 ns (bound 0.0337 fF), 0.01 ns (bound 0.0344 fF), 0.02 ns (bound 0.035 fF), 0.025 ns (bound 0.0352 fF), 0.03 ns (bound 0.0353 fF), 0.035 ns (bound 0.0355 fF), 0.04 ns (bound 0.0356 fF), 0.05 ns (bound 0.0358 fF), 0.06 ns (bound 0.0361 fF), 0.1 ns (bound 0.0367 fF), 0.2 ns (bound 0.038 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | fall | A0=1,A1=0 | switching | 3.3018 | 3.3018 | -1.05e-05 | zero within resolution (bound 0.033 fF) | 4.1445 | 4.1446 | -1.43e-05 | zero within resolution (bound 0.0414 fF) | zero within resolution at 0.001 ns (bound 0.031 fF), 0.002 ns (bound 0.0321 fF), 0.003 ns (bound 0.0327 fF), 0.004 ns (bound 0.033 fF), 0.01 ns (bound 0.0338 fF), 0.02 ns (bound 0.0344 fF), 0.025 ns (bound 0.0346 fF), 0.03 ns (bound 0.0348 fF), 0.035 ns (bound 0.035 fF), 0.04 ns (bound 0.0352 fF), 0.05 ns (bound 0.0355 fF), 0.06 ns (bound 0.0358 fF), 0.1 ns (bound 0.0366 fF), 0.2 ns (bound 0.038 fF), 0.4 ns (bound 0.0401 fF), 0.8 ns (bound 0.0412 fF), 1.5 ns (bound 0.0413 fF), 20 ns (bound 0.0414 fF) |
| mux2i_1 | S | fall | A0=1,A1=1 | held | 3.3722 | 3.3806 | -0.00839 | zero within resolution (bound 0.0338 fF) | 4.1548 | 4.1548 | +6.78e-06 | zero within resolution (bound 0.0415 fF) | zero within resolution at 0.001 ns (bound 0.0318 fF), 0.002 ns (bound 0.033 fF), 0.003 ns (bound 0.0335 fF), 0.004 ns (bound 0.0338 fF), 0.01 ns (bound 0.0344 fF), 0.02 ns (bound 0.0349 fF), 0.025 ns (bound 0.0351 fF), 0.03 ns (bound 0.0353 fF), 0.035 ns (bound 0.0355 fF), 0.04 ns (bound 0.0356 fF), 0.05 ns (bound 0.0359 fF), 0.06 ns (bound 0.0362 fF), 0.1 ns (bound 0.037 fF), 0.2 ns (bound 0.0383 fF), 0.4 ns (bound 0.0405 fF), 0.8 ns (bound 0.0415 fF), 1.5 ns (bound 0.0415 fF), 20 ns (bound 0.0415 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=0 | held | 1.5282 | 1.5335 | -0.00533 | zero within resolution (bound 0.0153 fF) | 1.4334 | 1.4333 | +5.8e-05 | zero within resolution (bound 0.0143 fF) | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0161 fF), 0.003 ns (bound 0.016 fF), 0.004 ns (bound 0.016 fF), 0.01 ns (bound 0.0157 fF), 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0154 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0153 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0152 fF), 0.06 ns (bound 0.0152 fF), 0.1 ns (bound 0.015 fF), 0.2 ns (bound 0.0149 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=1 | held | 1.5310 | 1.5371 | -0.00615 | zero within resolution (bound 0.0153 fF) | 1.4334 | 1.4333 | +5.53e-05 | zero within resolution (bound 0.0143 fF) | zero within resolution at 0.001 ns (bound 0.0158 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0159 fF), 0.004 ns (bound 0.0159 fF), 0.01 ns (bound 0.0158 fF), 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0155 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0153 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0152 fF), 0.06 ns (bound 0.0152 fF), 0.1 ns (bound 0.0151 fF), 0.2 ns (bound 0.0149 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=0 | held | 1.5310 | 1.5371 | -0.00615 | zero within resolution (bound 0.0153 fF) | 1.4334 | 1.4333 | +5.53e-05 | zero within resolution (bound 0.0143 fF) | zero within resolution at 0.001 ns (bound 0.0158 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0159 fF), 0.004 ns (bound 0.0159 fF), 0.01 ns (bound 0.0158 fF), 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0155 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0153 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0152 fF), 0.06 ns (bound 0.0152 fF), 0.1 ns (bound 0.0151 fF), 0.2 ns (bound 0.0149 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=1 | held | 1.8501 | 1.9045 | -0.0544 | negative | 1.8935 | 1.8936 | -0.000115 | zero within resolution (bound 0.0189 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0189 fF), 0.4 ns (bound 0.0189 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF) |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=0 | switching | 1.7292 | 1.7155 | +0.0137 | zero within resolution (bound 0.0172 fF) | 2.2235 | 1.6944 | +0.529 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0172 fF), 0.003 ns (bound 0.0173 fF), 0.004 ns (bound 0.0174 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0173 fF), 0.025 ns (bound 0.0172 fF), 0.03 ns (bound 0.0172 fF), 0.035 ns (bound 0.0172 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=1 | switching | 1.7359 | 1.7217 | +0.0142 | zero within resolution (bound 0.0173 fF) | 2.2215 | 1.6944 | +0.527 | positive | zero within resolution at 0.001 ns (bound 0.0164 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.017 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0173 fF), 0.025 ns (bound 0.0173 fF), 0.03 ns (bound 0.0173 fF), 0.035 ns (bound 0.0173 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=0 | switching | 1.7359 | 1.7217 | +0.0142 | zero within resolution (bound 0.0173 fF) | 2.2215 | 1.6944 | +0.527 | positive | zero within resolution at 0.001 ns (bound 0.0164 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.017 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0173 fF), 0.025 ns (bound 0.0173 fF), 0.03 ns (bound 0.0173 fF), 0.035 ns (bound 0.0173 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=1 | held | 1.8423 | 1.8580 | -0.0157 | zero within resolution (bound 0.0185 fF) | 1.8729 | 1.8729 | -2.76e-05 | zero within resolution (bound 0.0187 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns; zero within resolution at 0.03 ns (bound 0.0185 fF), 0.035 ns (bound 0.0185 fF), 0.04 ns (bound 0.0185 fF), 0.05 ns (bound 0.0185 fF), 0.06 ns (bound 0.0186 fF), 0.1 ns (bound 0.0186 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0186 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0187 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=0 | held | 1.3810 | 1.3875 | -0.00649 | zero within resolution (bound 0.0138 fF) | 1.4791 | 1.4791 | -3.94e-05 | zero within resolution (bound 0.0148 fF) | zero within resolution at 0.001 ns (bound 0.0128 fF), 0.002 ns (bound 0.0134 fF), 0.003 ns (bound 0.0137 fF), 0.004 ns (bound 0.0138 fF), 0.01 ns (bound 0.0142 fF), 0.02 ns (bound 0.0144 fF), 0.05 ns (bound 0.0146 fF), 0.06 ns (bound 0.0146 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF); negative at 0.025, 0.03, 0.035, 0.04 ns |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=1 | held | 1.3709 | 1.3767 | -0.00583 | zero within resolution (bound 0.0137 fF) | 1.4791 | 1.4791 | -3.12e-05 | zero within resolution (bound 0.0148 fF) | zero within resolution at 0.001 ns (bound 0.0127 fF), 0.002 ns (bound 0.0133 fF), 0.003 ns (bound 0.0136 fF), 0.004 ns (bound 0.0137 fF), 0.01 ns (bound 0.0141 fF), 0.02 ns (bound 0.0143 fF), 0.025 ns (bound 0.0144 fF), 0.03 ns (bound 0.0145 fF), 0.035 ns (bound 0.0145 fF), 0.04 ns (bound 0.0145 fF), 0.05 ns (bound 0.0146 fF), 0.06 ns (bound 0.0146 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=0 | held | 1.3709 | 1.3767 | -0.00583 | zero within resolution (bound 0.0137 fF) | 1.4791 | 1.4791 | -3.12e-05 | zero within resolution (bound 0.0148 fF) | zero within resolution at 0.001 ns (bound 0.0127 fF), 0.002 ns (bound 0.0133 fF), 0.003 ns (bound 0.0136 fF), 0.004 ns (bound 0.0137 fF), 0.01 ns (bound 0.0141 fF), 0.02 ns (bound 0.0143 fF), 0.025 ns (bound 0.0144 fF), 0.03 ns (bound 0.0145 fF), 0.035 ns (bound 0.0145 fF), 0.04 ns (bound 0.0145 fF), 0.05 ns (bound 0.0146 fF), 0.06 ns (bound 0.0146 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=1 | held | 1.6803 | 1.6952 | -0.0149 | zero within resolution (bound 0.0169 fF) | 1.8679 | 1.8678 | +0.000109 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.0163 fF), 0.003 ns (bound 0.0166 fF), 0.004 ns (bound 0.0169 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.018 fF), 0.035 ns (bound 0.018 fF), 0.04 ns (bound 0.0181 fF), 0.05 ns (bound 0.0182 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0184 fF), 0.2 ns (bound 0.0185 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=0 | switching | 1.7176 | 1.7267 | -0.00913 | zero within resolution (bound 0.0172 fF) | 2.2418 | 1.8106 | +0.431 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0182 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=1 | switching | 1.7174 | 1.7265 | -0.00916 | zero within resolution (bound 0.0172 fF) | 2.2406 | 1.8203 | +0.42 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0179 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0183 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=0 | switching | 1.7205 | 1.7265 | -0.00607 | zero within resolution (bound 0.0172 fF) | 2.2406 | 1.8203 | +0.42 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0179 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0182 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=1 | held | 1.7381 | 1.7430 | -0.00493 | zero within resolution (bound 0.0174 fF) | 1.8807 | 1.8806 | +2.83e-05 | zero within resolution (bound 0.0188 fF) | zero within resolution at 0.001 ns (bound 0.0161 fF), 0.002 ns (bound 0.0169 fF), 0.003 ns (bound 0.0173 fF), 0.004 ns (bound 0.0174 fF), 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.018 fF), 0.04 ns (bound 0.018 fF), 0.05 ns (bound 0.0181 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0184 fF), 0.2 ns (bound 0.0187 fF), 0.4 ns (bound 0.0187 fF), 0.8 ns (bound 0.0188 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=0 | held | 1.8976 | 1.8979 | -0.000357 | zero within resolution (bound 0.019 fF) | 1.8968 | 1.8968 | +2.32e-05 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0176 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.018 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.0189 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.019 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=1 | held | 1.9009 | 1.9016 | -0.000617 | zero within resolution (bound 0.019 fF) | 1.8968 | 1.8968 | +1.57e-05 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0177 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.019 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=0 | held | 1.9009 | 1.9016 | -0.000617 | zero within resolution (bound 0.019 fF) | 1.8968 | 1.8968 | +1.57e-05 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0177 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.019 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=1 | held | 1.9045 | 1.9045 | +1.37e-08 | zero within resolution (bound 0.019 fF) | 1.8936 | 1.8936 | +2.72e-10 | zero within resolution (bound 0.0189 fF) | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0174 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.019 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.0189 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF) |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=0 | switching | 1.9661 | 1.9684 | -0.00236 | zero within resolution (bound 0.0197 fF) | 2.1843 | 1.9619 | +0.222 | positive | zero within resolution at 0.001 ns (bound 0.0172 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.0197 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=1 | switching | 1.9702 | 1.9746 | -0.00442 | zero within resolution (bound 0.0197 fF) | 2.1823 | 1.9619 | +0.22 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0173 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.0197 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=0 | switching | 1.9702 | 1.9746 | -0.00442 | zero within resolution (bound 0.0197 fF) | 2.1823 | 1.9619 | +0.22 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0173 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.0197 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=1 | held | 1.8547 | 1.8580 | -0.00333 | zero within resolution (bound 0.0186 fF) | 1.8729 | 1.8729 | +1.21e-06 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0174 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0185 fF), 0.025 ns (bound 0.0185 fF), 0.03 ns (bound 0.0185 fF), 0.035 ns (bound 0.0186 fF), 0.04 ns (bound 0.0186 fF), 0.05 ns (bound 0.0186 fF), 0.06 ns (bound 0.0186 fF), 0.1 ns (bound 0.0186 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0186 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0187 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=0 | held | 1.7237 | 1.7237 | +8.6e-05 | zero within resolution (bound 0.0172 fF) | 1.8678 | 1.8678 | -2.54e-05 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0166 fF), 0.003 ns (bound 0.017 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0178 fF), 0.02 ns (bound 0.018 fF), 0.025 ns (bound 0.0181 fF), 0.03 ns (bound 0.0181 fF), 0.035 ns (bound 0.0182 fF), 0.04 ns (bound 0.0182 fF), 0.05 ns (bound 0.0182 fF), 0.06 ns (bound 0.0183 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=1 | held | 1.7129 | 1.7128 | +5.28e-05 | zero within resolution (bound 0.0171 fF) | 1.8678 | 1.8678 | -1.72e-05 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0165 fF), 0.003 ns (bound 0.0169 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0177 fF), 0.02 ns (bound 0.0179 fF), 0.025 ns (bound 0.018 fF), 0.03 ns (bound 0.0181 fF), 0.035 ns (bound 0.0181 fF), 0.04 ns (bound 0.0181 fF), 0.05 ns (bound 0.0182 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=0 | held | 1.7129 | 1.7128 | +5.28e-05 | zero within resolution (bound 0.0171 fF) | 1.8678 | 1.8678 | -1.72e-05 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0165 fF), 0.003 ns (bound 0.0169 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0177 fF), 0.02 ns (bound 0.0179 fF), 0.025 ns (bound 0.018 fF), 0.03 ns (bound 0.0181 fF), 0.035 ns (bound 0.0181 fF), 0.04 ns (bound 0.0181 fF), 0.05 ns (bound 0.0182 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=1 | held | 1.6952 | 1.6952 | +1.78e-07 | zero within resolution (bound 0.017 fF) | 1.8678 | 1.8678 | +3.52e-12 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.0156 fF), 0.002 ns (bound 0.0163 fF), 0.003 ns (bound 0.0167 fF), 0.004 ns (bound 0.017 fF), 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.018 fF), 0.035 ns (bound 0.018 fF), 0.04 ns (bound 0.0181 fF), 0.05 ns (bound 0.0181 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=0 | switching | 1.7189 | 1.7267 | -0.0078 | zero within resolution (bound 0.0172 fF) | 2.1464 | 1.8106 | +0.336 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0176 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0181 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=1 | switching | 1.7187 | 1.7265 | -0.00782 | zero within resolution (bound 0.0172 fF) | 2.1452 | 1.8203 | +0.325 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0176 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0182 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=0 | switching | 1.7196 | 1.7265 | -0.00689 | zero within resolution (bound 0.0172 fF) | 2.1452 | 1.8203 | +0.325 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.018 fF), 0.2 ns (bound 0.0182 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=1 | held | 1.7362 | 1.7430 | -0.00675 | zero within resolution (bound 0.0174 fF) | 1.8807 | 1.8806 | +1.27e-06 | zero within resolution (bound 0.0188 fF) | zero within resolution at 0.001 ns (bound 0.0162 fF), 0.002 ns (bound 0.017 fF), 0.003 ns (bound 0.0173 fF), 0.004 ns (bound 0.0174 fF), 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.0177 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0179 fF), 0.04 ns (bound 0.018 fF), 0.05 ns (bound 0.0181 fF), 0.06 ns (bound 0.0182 fF), 0.1 ns (bound 0.0184 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0187 fF), 0.8 ns (bound 0.0188 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=0 | held | 1.5402 | 1.5335 | +0.00669 | zero within resolution (bound 0.0154 fF) | 1.4336 | 1.4333 | +0.000259 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0154 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0154 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0153 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF); positive at 0.06, 0.1, 0.2 ns |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=1 | switching | 1.7613 | 1.7155 | +0.0457 | positive | 2.2727 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0174 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=0 | held | 1.5375 | 1.5371 | +0.000371 | zero within resolution (bound 0.0154 fF) | 1.4338 | 1.4333 | +0.000455 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0155 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0154 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0153 fF), 0.06 ns (bound 0.0153 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=1 | switching | 1.7676 | 1.7217 | +0.0459 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0174 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=0 | held | 1.5375 | 1.5371 | +0.000371 | zero within resolution (bound 0.0154 fF) | 1.4338 | 1.4333 | +0.000455 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0155 fF), 0.025 ns (bound 0.0155 fF), 0.03 ns (bound 0.0154 fF), 0.035 ns (bound 0.0154 fF), 0.04 ns (bound 0.0153 fF), 0.05 ns (bound 0.0153 fF), 0.06 ns (bound 0.0153 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=1 | switching | 1.7676 | 1.7217 | +0.0459 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0174 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=0 | held | 1.2557 | 1.3185 | -0.0628 | negative | 1.3337 | 1.3339 | -0.00013 | zero within resolution (bound 0.0133 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0133 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0133 fF), 20 ns (bound 0.0133 fF) |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=1 | held | 1.2936 | 1.3131 | -0.0195 | negative | 1.3181 | 1.3181 | -3e-05 | zero within resolution (bound 0.0132 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05 ns; zero within resolution at 0.06 ns (bound 0.0131 fF), 0.1 ns (bound 0.0131 fF), 0.2 ns (bound 0.0132 fF), 0.4 ns (bound 0.0132 fF), 0.8 ns (bound 0.0132 fF), 1.5 ns (bound 0.0132 fF), 20 ns (bound 0.0132 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=0 | held | 1.3240 | 1.3875 | -0.0635 | negative | 1.4789 | 1.4791 | -0.000231 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0147 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=1 | switching | 1.6376 | 1.6624 | -0.0248 | negative | 2.2721 | 1.6731 | +0.599 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0167 fF), 0.02 ns (bound 0.0168 fF), 0.025 ns (bound 0.0168 fF), 0.03 ns (bound 0.0169 fF), 0.035 ns (bound 0.0169 fF), 0.04 ns (bound 0.0169 fF), 0.05 ns (bound 0.0169 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=0 | held | 1.3112 | 1.3767 | -0.0655 | negative | 1.4787 | 1.4791 | -0.000414 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=1 | switching | 1.6077 | 1.6322 | -0.0245 | negative | 2.2719 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0164 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0165 fF), 0.035 ns (bound 0.0165 fF), 0.04 ns (bound 0.0165 fF), 0.05 ns (bound 0.0165 fF), 0.06 ns (bound 0.0165 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=0 | held | 1.3112 | 1.3767 | -0.0655 | negative | 1.4787 | 1.4791 | -0.000414 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=1 | switching | 1.6139 | 1.6322 | -0.0184 | negative | 2.2718 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0164 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0165 fF), 0.035 ns (bound 0.0165 fF), 0.04 ns (bound 0.0165 fF), 0.05 ns (bound 0.0165 fF), 0.06 ns (bound 0.0165 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=0 | held | 1.2319 | 1.2549 | -0.023 | negative | 1.3075 | 1.3074 | +0.000123 | zero within resolution (bound 0.0131 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0127 fF), 0.025 ns (bound 0.0127 fF), 0.03 ns (bound 0.0128 fF), 0.035 ns (bound 0.0128 fF), 0.04 ns (bound 0.0128 fF), 0.05 ns (bound 0.0128 fF), 0.06 ns (bound 0.0129 fF), 0.2 ns (bound 0.0129 fF), 0.4 ns (bound 0.0129 fF), 0.8 ns (bound 0.013 fF), 1.5 ns (bound 0.013 fF), 20 ns (bound 0.0131 fF); positive at 0.1 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=1 | held | 1.5522 | 1.5676 | -0.0154 | zero within resolution (bound 0.0156 fF) | 1.3027 | 1.3026 | +6.69e-05 | zero within resolution (bound 0.013 fF) | negative at 0.001, 0.002, 0.003 ns; zero within resolution at 0.004 ns (bound 0.0156 fF), 0.01 ns (bound 0.0156 fF), 0.02 ns (bound 0.0154 fF), 0.025 ns (bound 0.0154 fF), 0.03 ns (bound 0.0153 fF), 0.035 ns (bound 0.0152 fF), 0.04 ns (bound 0.0152 fF), 0.05 ns (bound 0.0151 fF), 0.06 ns (bound 0.015 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0144 fF), 0.4 ns (bound 0.014 fF), 0.8 ns (bound 0.0138 fF), 1.5 ns (bound 0.0136 fF), 20 ns (bound 0.013 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=0 | held | 1.9116 | 1.8979 | +0.0137 | zero within resolution (bound 0.019 fF) | 1.8970 | 1.8968 | +0.000183 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0176 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.018 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.019 fF), 0.04 ns (bound 0.0191 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.0191 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=1 | switching | 1.9880 | 1.9684 | +0.0196 | zero within resolution (bound 0.0198 fF) | 2.2334 | 1.9619 | +0.272 | positive | zero within resolution at 0.001 ns (bound 0.0172 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF), 0.035 ns (bound 0.0198 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=0 | held | 1.9133 | 1.9016 | +0.0117 | zero within resolution (bound 0.0191 fF) | 1.8971 | 1.8968 | +0.000334 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0177 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0191 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.0191 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF); positive at 0.1, 0.2 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=1 | switching | 1.9956 | 1.9746 | +0.0209 | positive | 2.2336 | 1.9619 | +0.272 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0173 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=0 | held | 1.9133 | 1.9016 | +0.0117 | zero within resolution (bound 0.0191 fF) | 1.8971 | 1.8968 | +0.000334 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0177 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0185 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0191 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.0191 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF); positive at 0.1, 0.2 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=1 | switching | 1.9956 | 1.9746 | +0.0209 | positive | 2.2336 | 1.9619 | +0.272 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0173 fF), 0.003 ns (bound 0.0176 fF), 0.004 ns (bound 0.0178 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=0 | held | 1.3183 | 1.3185 | -0.000181 | zero within resolution (bound 0.0132 fF) | 1.3339 | 1.3339 | +1.53e-08 | zero within resolution (bound 0.0133 fF) | zero within resolution at 0.001 ns (bound 0.0114 fF), 0.002 ns (bound 0.0116 fF), 0.003 ns (bound 0.0117 fF), 0.004 ns (bound 0.0118 fF), 0.01 ns (bound 0.0125 fF), 0.02 ns (bound 0.013 fF), 0.025 ns (bound 0.0131 fF), 0.03 ns (bound 0.0131 fF), 0.035 ns (bound 0.0132 fF), 0.04 ns (bound 0.0132 fF), 0.05 ns (bound 0.0132 fF), 0.06 ns (bound 0.0133 fF), 0.1 ns (bound 0.0133 fF), 0.2 ns (bound 0.0133 fF), 0.4 ns (bound 0.0133 fF), 0.8 ns (bound 0.0133 fF), 1.5 ns (bound 0.0133 fF), 20 ns (bound 0.0133 fF) |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=1 | held | 1.3082 | 1.3131 | -0.0049 | zero within resolution (bound 0.0131 fF) | 1.3181 | 1.3181 | +3.33e-06 | zero within resolution (bound 0.0132 fF) | zero within resolution at 0.001 ns (bound 0.0119 fF), 0.002 ns (bound 0.0122 fF), 0.003 ns (bound 0.0124 fF), 0.004 ns (bound 0.0126 fF), 0.01 ns (bound 0.0129 fF), 0.02 ns (bound 0.013 fF), 0.025 ns (bound 0.0131 fF), 0.03 ns (bound 0.0131 fF), 0.035 ns (bound 0.0131 fF), 0.04 ns (bound 0.0131 fF), 0.05 ns (bound 0.0131 fF), 0.06 ns (bound 0.0131 fF), 0.1 ns (bound 0.0132 fF), 0.2 ns (bound 0.0132 fF), 0.4 ns (bound 0.0132 fF), 0.8 ns (bound 0.0132 fF), 1.5 ns (bound 0.0132 fF), 20 ns (bound 0.0132 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=0 | held | 1.6895 | 1.7237 | -0.0342 | negative | 1.8677 | 1.8678 | -0.000182 | zero within resolution (bound 0.0187 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=1 | switching | 1.6445 | 1.6624 | -0.0179 | negative | 2.1766 | 1.6731 | +0.503 | positive | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.0162 fF), 0.003 ns (bound 0.0164 fF), 0.02 ns (bound 0.0168 fF), 0.025 ns (bound 0.0168 fF), 0.03 ns (bound 0.0168 fF), 0.035 ns (bound 0.0168 fF), 0.04 ns (bound 0.0168 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF); negative at 0.004, 0.01 ns; positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=0 | held | 1.6776 | 1.7128 | -0.0353 | negative | 1.8675 | 1.8678 | -0.000331 | zero within resolution (bound 0.0187 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0184 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=1 | switching | 1.6145 | 1.6322 | -0.0177 | negative | 2.1764 | 1.6249 | +0.552 | positive | zero within resolution at 0.001 ns (bound 0.0153 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0161 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); negative at 0.004, 0.01 ns; positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=0 | held | 1.6776 | 1.7128 | -0.0353 | negative | 1.8675 | 1.8678 | -0.000331 | zero within resolution (bound 0.0187 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0184 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=1 | switching | 1.6167 | 1.6322 | -0.0155 | zero within resolution (bound 0.0162 fF) | 2.1764 | 1.6249 | +0.552 | positive | zero within resolution at 0.001 ns (bound 0.0153 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0161 fF), 0.004 ns (bound 0.0162 fF), 0.01 ns (bound 0.0164 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF), 0.1 ns (bound 0.0164 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=0 | held | 1.2543 | 1.2549 | -0.000655 | zero within resolution (bound 0.0125 fF) | 1.3074 | 1.3074 | -4.34e-08 | zero within resolution (bound 0.0131 fF) | zero within resolution at 0.001 ns (bound 0.0121 fF), 0.002 ns (bound 0.0123 fF), 0.003 ns (bound 0.0125 fF), 0.004 ns (bound 0.0125 fF), 0.01 ns (bound 0.0127 fF), 0.02 ns (bound 0.0127 fF), 0.025 ns (bound 0.0127 fF), 0.03 ns (bound 0.0127 fF), 0.035 ns (bound 0.0128 fF), 0.04 ns (bound 0.0128 fF), 0.05 ns (bound 0.0128 fF), 0.06 ns (bound 0.0128 fF), 0.1 ns (bound 0.0128 fF), 0.2 ns (bound 0.0129 fF), 0.4 ns (bound 0.0129 fF), 0.8 ns (bound 0.0129 fF), 1.5 ns (bound 0.013 fF), 20 ns (bound 0.0131 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=1 | held | 1.5530 | 1.5676 | -0.0146 | zero within resolution (bound 0.0156 fF) | 1.3027 | 1.3026 | +3.18e-05 | zero within resolution (bound 0.013 fF) | zero within resolution at 0.001 ns (bound 0.0149 fF), 0.002 ns (bound 0.0154 fF), 0.003 ns (bound 0.0156 fF), 0.004 ns (bound 0.0156 fF), 0.01 ns (bound 0.0155 fF), 0.02 ns (bound 0.0154 fF), 0.025 ns (bound 0.0153 fF), 0.03 ns (bound 0.0152 fF), 0.035 ns (bound 0.0152 fF), 0.04 ns (bound 0.0151 fF), 0.05 ns (bound 0.015 fF), 0.06 ns (bound 0.0149 fF), 0.1 ns (bound 0.0147 fF), 0.2 ns (bound 0.0143 fF), 0.4 ns (bound 0.014 fF), 0.8 ns (bound 0.0138 fF), 1.5 ns (bound 0.0136 fF), 20 ns (bound 0.013 fF) |
| xor2_1 | A | rise | B=0 | switching | 3.7894 | 3.7888 | +0.000592 | zero within resolution (bound 0.0379 fF) | 4.1162 | 4.1411 | -0.0249 | zero within resolution (bound 0.0413 fF) | zero within resolution at 0.001 ns (bound 0.0335 fF), 0.002 ns (bound 0.0345 fF), 0.003 ns (bound 0.035 fF), 0.004 ns (bound 0.0354 fF), 0.01 ns (bound 0.0367 fF), 0.02 ns (bound 0.0375 fF), 0.025 ns (bound 0.0377 fF), 0.03 ns (bound 0.0378 fF), 0.035 ns (bound 0.0379 fF), 0.04 ns (bound 0.038 fF), 0.05 ns (bound 0.0382 fF), 0.06 ns (bound 0.0384 fF), 0.1 ns (bound 0.0395 fF), 0.2 ns (bound 0.0413 fF), 0.4 ns (bound 0.0413 fF), 0.8 ns (bound 0.0412 fF), 1.5 ns (bound 0.0412 fF), 20 ns (bound 0.0413 fF) |
| xor2_1 | A | rise | B=1 | switching | 3.8040 | 3.8044 | -0.000403 | zero within resolution (bound 0.038 fF) | 4.0521 | 3.8312 | +0.221 | positive | zero within resolution at 0.001 ns (bound 0.0323 fF), 0.002 ns (bound 0.0335 fF), 0.003 ns (bound 0.0343 fF), 0.004 ns (bound 0.0348 fF), 0.01 ns (bound 0.0368 fF), 0.02 ns (bound 0.0378 fF), 0.025 ns (bound 0.0379 fF), 0.03 ns (bound 0.038 fF), 0.035 ns (bound 0.038 fF), 0.04 ns (bound 0.0381 fF), 0.05 ns (bound 0.0381 fF), 0.06 ns (bound 0.0381 fF), 0.1 ns (bound 0.0382 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | A | fall | B=0 | switching | 3.3674 | 3.3713 | -0.00391 | zero within resolution (bound 0.0337 fF) | 4.1117 | 4.1117 | -1.13e-05 | zero within resolution (bound 0.0411 fF) | zero within resolution at 0.001 ns (bound 0.0316 fF), 0.002 ns (bound 0.0327 fF), 0.003 ns (bound 0.0333 fF), 0.004 ns (bound 0.0337 fF), 0.01 ns (bound 0.0346 fF), 0.02 ns (bound 0.0352 fF), 0.025 ns (bound 0.0354 fF), 0.03 ns (bound 0.0356 fF), 0.035 ns (bound 0.0357 fF), 0.04 ns (bound 0.0358 fF), 0.05 ns (bound 0.0359 fF), 0.06 ns (bound 0.036 fF), 0.1 ns (bound 0.0365 fF), 0.2 ns (bound 0.0372 fF), 0.4 ns (bound 0.0383 fF), 0.8 ns (bound 0.0402 fF), 1.5 ns (bound 0.041 fF), 20 ns (bound 0.0411 fF) |
| xor2_1 | A | fall | B=1 | switching | 3.4142 | 3.4236 | -0.00936 | zero within resolution (bound 0.0342 fF) | 4.0290 | 3.7041 | +0.325 | positive | zero within resolution at 0.001 ns (bound 0.0321 fF), 0.002 ns (bound 0.0334 fF), 0.003 ns (bound 0.0339 fF), 0.004 ns (bound 0.0342 fF), 0.01 ns (bound 0.0347 fF), 0.02 ns (bound 0.035 fF), 0.025 ns (bound 0.0352 fF), 0.03 ns (bound 0.0353 fF), 0.035 ns (bound 0.0355 fF), 0.04 ns (bound 0.0356 fF), 0.05 ns (bound 0.0359 fF), 0.06 ns (bound 0.0361 fF), 0.1 ns (bound 0.0366 fF), 0.2 ns (bound 0.0369 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | B | rise | A=0 | switching | 3.8828 | 3.8991 | -0.0163 | zero within resolution (bound 0.0389 fF) | 3.4342 | 4.1914 | -0.757 | negative | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.2, 0.4, 0.8, 1.5, 20 ns; zero within resolution at 0.025 ns (bound 0.0383 fF), 0.03 ns (bound 0.0386 fF), 0.035 ns (bound 0.0389 fF), 0.04 ns (bound 0.0392 fF), 0.05 ns (bound 0.0396 fF), 0.06 ns (bound 0.0401 fF), 0.1 ns (bound 0.0417 fF) |
| xor2_1 | B | rise | A=1 | switching | 3.0527 | 3.0302 | +0.0225 | zero within resolution (bound 0.0304 fF) | 3.5342 | 3.0067 | +0.528 | positive | zero within resolution at 0.001 ns (bound 0.0275 fF), 0.002 ns (bound 0.0284 fF), 0.003 ns (bound 0.029 fF), 0.004 ns (bound 0.0294 fF), 0.01 ns (bound 0.0303 fF), 0.02 ns (bound 0.0304 fF), 0.025 ns (bound 0.0304 fF), 0.03 ns (bound 0.0304 fF), 0.035 ns (bound 0.0304 fF), 0.04 ns (bound 0.0304 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=0 | switching | 2.8680 | 2.8879 | -0.0199 | zero within resolution (bound 0.0288 fF) | 3.3308 | 3.7509 | -0.42 | negative | zero within resolution at 0.001 ns (bound 0.0272 fF), 0.002 ns (bound 0.0281 fF), 0.003 ns (bound 0.0285 fF), 0.004 ns (bound 0.0288 fF), 0.01 ns (bound 0.0297 fF), 0.02 ns (bound 0.0304 fF), 0.025 ns (bound 0.0306 fF), 0.03 ns (bound 0.0307 fF), 0.035 ns (bound 0.0308 fF), 0.04 ns (bound 0.0309 fF), 0.05 ns (bound 0.031 fF), 0.06 ns (bound 0.0312 fF), 0.1 ns (bound 0.0316 fF), 0.2 ns (bound 0.0324 fF), 0.4 ns (bound 0.0335 fF); negative at 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=1 | switching | 3.1589 | 3.1699 | -0.011 | zero within resolution (bound 0.0316 fF) | 3.5370 | 3.1167 | +0.42 | positive | zero within resolution at 0.001 ns (bound 0.03 fF), 0.002 ns (bound 0.031 fF), 0.003 ns (bound 0.0314 fF), 0.004 ns (bound 0.0316 fF), 0.01 ns (bound 0.032 fF), 0.02 ns (bound 0.0321 fF), 0.025 ns (bound 0.0321 fF), 0.03 ns (bound 0.0322 fF), 0.035 ns (bound 0.0322 fF), 0.04 ns (bound 0.0322 fF), 0.05 ns (bound 0.0323 fF), 0.06 ns (bound 0.0323 fF), 0.1 ns (bound 0.0324 fF), 0.2 ns (bound 0.0323 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | rise | TE=0,Z=0 | held | 1.1837 | 1.3125 | -0.129 | negative | 1.1927 | 1.3278 | -0.135 | negative | negative at all 18 slews |
| einvp_1 | A | rise | TE=0,Z=1 | held | 1.4342 | 1.4709 | -0.0367 | negative | 1.4152 | 1.4246 | -0.00938 | zero within resolution (bound 0.0142 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0143 fF), 1.5 ns (bound 0.0143 fF), 20 ns (bound 0.0142 fF) |
| einvp_1 | A | rise | TE=1 | switching | 1.7749 | 1.7230 | +0.052 | positive | 2.2729 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | fall | TE=0,Z=0 | held | 1.3568 | 1.3940 | -0.0373 | negative | 1.2642 | 1.2850 | -0.0209 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=0,Z=1 | held | 1.2103 | 1.2971 | -0.0869 | negative | 1.2822 | 1.4836 | -0.201 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=1 | switching | 1.5667 | 1.5934 | -0.0268 | negative | 2.2719 | 1.6249 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0163 fF), 0.025 ns (bound 0.0163 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0164 fF), 0.05 ns (bound 0.0164 fF), 0.06 ns (bound 0.0164 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | rise | A=0,Z=0 | switching | 1.9181 | 1.9181 | +1.97e-08 | zero within resolution (bound 0.0192 fF) | 2.0810 | 2.0810 | +1.22e-06 | zero within resolution (bound 0.0208 fF) | zero within resolution at 0.001 ns (bound 0.0152 fF), 0.002 ns (bound 0.0156 fF), 0.003 ns (bound 0.0158 fF), 0.004 ns (bound 0.0161 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0187 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0199 fF), 0.1 ns (bound 0.0207 fF), 0.2 ns (bound 0.0209 fF), 0.4 ns (bound 0.0208 fF), 0.8 ns (bound 0.0208 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0208 fF) |
| einvp_1 | TE | rise | A=0,Z=1 | switching | 1.9193 | 1.9193 | +3.41e-05 | zero within resolution (bound 0.0192 fF) | 2.0843 | 2.0843 | -1.42e-08 | zero within resolution (bound 0.0208 fF) | zero within resolution at 0.001 ns (bound 0.0152 fF), 0.002 ns (bound 0.0156 fF), 0.003 ns (bound 0.0158 fF), 0.004 ns (bound 0.0161 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0187 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0198 fF), 0.1 ns (bound 0.0206 fF), 0.2 ns (bound 0.0209 fF), 0.4 ns (bound 0.0209 fF), 0.8 ns (bound 0.0209 fF), 1.5 ns (bound 0.0209 fF), 20 ns (bound 0.0208 fF) |
| einvp_1 | TE | rise | A=1,Z=0 | switching | 1.9047 | 1.9127 | -0.00791 | zero within resolution (bound 0.0191 fF) | 2.0672 | 2.0654 | +0.0018 | zero within resolution (bound 0.0207 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0163 fF), 0.003 ns (bound 0.0166 fF), 0.004 ns (bound 0.0168 fF), 0.01 ns (bound 0.0178 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0187 fF), 0.03 ns (bound 0.0189 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0195 fF), 0.06 ns (bound 0.0197 fF), 0.1 ns (bound 0.0205 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0207 fF) |
| einvp_1 | TE | rise | A=1,Z=1 | switching | 1.9886 | 1.9881 | +0.000519 | zero within resolution (bound 0.0199 fF) | 2.2940 | 2.1493 | +0.145 | positive | zero within resolution at 0.001 ns (bound 0.015 fF), 0.002 ns (bound 0.0155 fF), 0.003 ns (bound 0.0158 fF), 0.004 ns (bound 0.0161 fF), 0.01 ns (bound 0.0177 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0199 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.0203 fF), 0.06 ns (bound 0.0206 fF), 0.1 ns (bound 0.0213 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | fall | A=0 | switching | 1.6794 | 1.6795 | -1.31e-05 | zero within resolution (bound 0.0168 fF) | 2.0552 | 2.0552 | +4.01e-07 | zero within resolution (bound 0.0206 fF) | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0164 fF), 0.003 ns (bound 0.0166 fF), 0.004 ns (bound 0.0168 fF), 0.01 ns (bound 0.0171 fF), 0.02 ns (bound 0.0173 fF), 0.025 ns (bound 0.0174 fF), 0.03 ns (bound 0.0174 fF), 0.035 ns (bound 0.0174 fF), 0.04 ns (bound 0.0175 fF), 0.05 ns (bound 0.0175 fF), 0.06 ns (bound 0.0176 fF), 0.1 ns (bound 0.0178 fF), 0.2 ns (bound 0.0183 fF), 0.4 ns (bound 0.0192 fF), 0.8 ns (bound 0.0204 fF), 1.5 ns (bound 0.0204 fF), 20 ns (bound 0.0206 fF) |
| einvp_1 | TE | fall | A=1 | switching | 1.7486 | 1.7571 | -0.00847 | zero within resolution (bound 0.0175 fF) | 2.0639 | 2.0653 | -0.00139 | zero within resolution (bound 0.0206 fF) | zero within resolution at 0.001 ns (bound 0.0167 fF), 0.002 ns (bound 0.0172 fF), 0.003 ns (bound 0.0174 fF), 0.004 ns (bound 0.0175 fF), 0.01 ns (bound 0.0177 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0179 fF), 0.04 ns (bound 0.0179 fF), 0.05 ns (bound 0.0179 fF), 0.06 ns (bound 0.018 fF), 0.1 ns (bound 0.0181 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0196 fF), 0.8 ns (bound 0.0206 fF), 1.5 ns (bound 0.0206 fF), 20 ns (bound 0.0206 fF) |
| inv_2 | A | rise | - | switching | 3.8303 | 3.5905 | +0.24 | positive | 4.5452 | 3.5811 | +0.964 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0362 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.3709 | 3.4779 | -0.107 | negative | 4.5444 | 3.5111 | +1.03 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.035 fF), 0.025 ns (bound 0.0351 fF), 0.03 ns (bound 0.0351 fF), 0.035 ns (bound 0.0352 fF); positive at 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.5684 | 1.5668 | +0.00164 | zero within resolution (bound 0.0157 fF) | 1.8172 | 1.8172 | +4.42e-06 | zero within resolution (bound 0.0182 fF) | zero within resolution at 0.001 ns (bound 0.0135 fF), 0.002 ns (bound 0.0136 fF), 0.003 ns (bound 0.0137 fF), 0.004 ns (bound 0.0139 fF), 0.01 ns (bound 0.0145 fF), 0.02 ns (bound 0.0151 fF), 0.025 ns (bound 0.0153 fF), 0.03 ns (bound 0.0155 fF), 0.035 ns (bound 0.0157 fF), 0.04 ns (bound 0.0159 fF), 0.05 ns (bound 0.0162 fF), 0.06 ns (bound 0.0165 fF), 0.1 ns (bound 0.0177 fF), 0.2 ns (bound 0.0183 fF), 0.4 ns (bound 0.0182 fF), 0.8 ns (bound 0.0182 fF), 1.5 ns (bound 0.0182 fF), 20 ns (bound 0.0182 fF) |
| buf_1 | A | fall | - | switching | 1.3330 | 1.3349 | -0.00195 | zero within resolution (bound 0.0133 fF) | 1.8168 | 1.8169 | -5.37e-05 | zero within resolution (bound 0.0182 fF) | zero within resolution at 0.001 ns (bound 0.0127 fF), 0.002 ns (bound 0.0131 fF), 0.003 ns (bound 0.0132 fF), 0.004 ns (bound 0.0133 fF), 0.01 ns (bound 0.0137 fF), 0.02 ns (bound 0.0139 fF), 0.025 ns (bound 0.014 fF), 0.03 ns (bound 0.0141 fF), 0.035 ns (bound 0.0141 fF), 0.04 ns (bound 0.0142 fF), 0.05 ns (bound 0.0143 fF), 0.06 ns (bound 0.0144 fF), 0.1 ns (bound 0.0148 fF), 0.2 ns (bound 0.0157 fF), 0.8 ns (bound 0.0181 fF), 1.5 ns (bound 0.0182 fF), 20 ns (bound 0.0182 fF); negative at 0.4 ns |
| nand2_1 | A | rise | B=0 | held | 1.5297 | 1.5225 | +0.0072 | zero within resolution (bound 0.0153 fF) | 1.4334 | 1.4333 | +7.19e-05 | zero within resolution (bound 0.0143 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0155 fF), 0.02 ns (bound 0.0154 fF), 0.025 ns (bound 0.0153 fF), 0.03 ns (bound 0.0153 fF), 0.035 ns (bound 0.0153 fF), 0.04 ns (bound 0.0152 fF), 0.05 ns (bound 0.0152 fF), 0.06 ns (bound 0.0152 fF), 0.1 ns (bound 0.015 fF), 0.2 ns (bound 0.0149 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| nand2_1 | A | rise | B=1 | switching | 1.7421 | 1.7009 | +0.0411 | positive | 2.2725 | 1.6944 | +0.578 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0171 fF), 0.02 ns (bound 0.0171 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.3765 | 1.4318 | -0.0553 | negative | 1.4791 | 1.4791 | -6.18e-05 | zero within resolution (bound 0.0148 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| nand2_1 | A | fall | B=1 | switching | 1.7178 | 1.7449 | -0.0271 | negative | 2.2723 | 1.7556 | +0.517 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0176 fF), 0.04 ns (bound 0.0176 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 1.8961 | 1.8870 | +0.00914 | zero within resolution (bound 0.0189 fF) | 1.8968 | 1.8968 | +4.31e-05 | zero within resolution (bound 0.019 fF) | negative at 0.001 ns; zero within resolution at 0.002 ns (bound 0.018 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.0179 fF), 0.01 ns (bound 0.0183 fF), 0.02 ns (bound 0.0188 fF), 0.025 ns (bound 0.0188 fF), 0.03 ns (bound 0.0189 fF), 0.035 ns (bound 0.0189 fF), 0.04 ns (bound 0.0189 fF), 0.05 ns (bound 0.019 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.019 fF), 0.4 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| nand2_1 | B | rise | A=1 | switching | 1.9677 | 1.9538 | +0.0138 | zero within resolution (bound 0.0196 fF) | 2.2333 | 1.9619 | +0.271 | positive | negative at 0.001 ns; zero within resolution at 0.002 ns (bound 0.018 fF), 0.003 ns (bound 0.0179 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0187 fF), 0.02 ns (bound 0.0194 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0196 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 1.7380 | 1.7679 | -0.0299 | negative | 1.8678 | 1.8679 | -4.78e-05 | zero within resolution (bound 0.0187 fF) | zero within resolution at 0.001 ns (bound 0.016 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0183 fF), 0.1 ns (bound 0.0184 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF); negative at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns |
| nand2_1 | B | fall | A=1 | switching | 1.7255 | 1.7449 | -0.0194 | negative | 2.1768 | 1.7556 | +0.421 | positive | zero within resolution at 0.001 ns (bound 0.0162 fF), 0.002 ns (bound 0.017 fF), 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0175 fF), 0.03 ns (bound 0.0176 fF), 0.035 ns (bound 0.0176 fF), 0.04 ns (bound 0.0176 fF), 0.05 ns (bound 0.0176 fF), 0.06 ns (bound 0.0176 fF); negative at 0.003, 0.004, 0.01 ns; positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hd, extracted

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 18.4296 | 16.2336 | +2.2 | positive | 21.4345 | 16.1958 | +5.24 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.163 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 14.6329 | 15.7861 | -1.15 | negative | 21.4308 | 15.9161 | +5.51 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.159 fF), 0.03 ns (bound 0.159 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=0 | switching | 2.1027 | 2.0660 | +0.0367 | positive | 2.6835 | 2.0367 | +0.647 | positive | negative at 0.001, 0.002, 0.003 ns; zero within resolution at 0.004 ns (bound 0.0206 fF), 0.01 ns (bound 0.0208 fF), 0.02 ns (bound 0.0208 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=1 | held | 1.8921 | 1.8929 | -0.000804 | zero within resolution (bound 0.0189 fF) | 1.7529 | 1.7518 | +0.00103 | zero within resolution (bound 0.0175 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0193 fF), 0.02 ns (bound 0.0191 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.019 fF), 0.035 ns (bound 0.0189 fF), 0.04 ns (bound 0.0189 fF), 0.05 ns (bound 0.0188 fF), 0.06 ns (bound 0.0187 fF), 1.5 ns (bound 0.0179 fF), 20 ns (bound 0.0175 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| mux2i_1 | A0 | rise | A1=1,S=0 | switching | 2.1071 | 2.0660 | +0.0412 | positive | 2.6835 | 2.0367 | +0.647 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0207 fF), 0.02 ns (bound 0.0208 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=1,S=1 | held | 1.5918 | 1.6532 | -0.0614 | negative | 1.6752 | 1.6753 | -0.00015 | zero within resolution (bound 0.0168 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0166 fF), 0.4 ns (bound 0.0167 fF), 0.8 ns (bound 0.0167 fF), 1.5 ns (bound 0.0167 fF), 20 ns (bound 0.0168 fF) |
| mux2i_1 | A0 | fall | A1=0,S=0 | switching | 1.9519 | 1.9812 | -0.0293 | negative | 2.6824 | 1.9670 | +0.715 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.02 fF), 0.025 ns (bound 0.02 fF), 0.03 ns (bound 0.02 fF), 0.035 ns (bound 0.02 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.02 fF), 0.06 ns (bound 0.02 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=0,S=1 | held | 1.6455 | 1.7103 | -0.0647 | negative | 1.8516 | 1.8525 | -0.000896 | zero within resolution (bound 0.0185 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0184 fF), 20 ns (bound 0.0185 fF) |
| mux2i_1 | A0 | fall | A1=1,S=0 | switching | 1.9589 | 1.9812 | -0.0223 | negative | 2.6823 | 1.9670 | +0.715 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.02 fF), 0.025 ns (bound 0.02 fF), 0.03 ns (bound 0.02 fF), 0.035 ns (bound 0.02 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.02 fF), 0.06 ns (bound 0.02 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=1,S=1 | held | 1.8651 | 1.8939 | -0.0288 | negative | 1.6262 | 1.6259 | +0.000242 | zero within resolution (bound 0.0163 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.0188 fF), 0.03 ns (bound 0.0188 fF), 0.035 ns (bound 0.0187 fF), 0.04 ns (bound 0.0187 fF), 0.05 ns (bound 0.0186 fF), 0.06 ns (bound 0.0186 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0179 fF), 0.4 ns (bound 0.0175 fF), 0.8 ns (bound 0.0172 fF), 1.5 ns (bound 0.0169 fF), 20 ns (bound 0.0163 fF) |
| mux2i_1 | A1 | rise | A0=0,S=0 | held | 2.0022 | 2.0141 | -0.0119 | zero within resolution (bound 0.0201 fF) | 1.8895 | 1.8884 | +0.00113 | zero within resolution (bound 0.0189 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns; zero within resolution at 0.03 ns (bound 0.0201 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.02 fF), 0.06 ns (bound 0.0199 fF), 1.5 ns (bound 0.0192 fF), 20 ns (bound 0.0189 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| mux2i_1 | A1 | rise | A0=0,S=1 | switching | 2.2351 | 2.1973 | +0.0378 | positive | 2.9999 | 2.1648 | +0.835 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0222 fF), 0.025 ns (bound 0.0222 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | rise | A0=1,S=0 | held | 1.7107 | 1.7766 | -0.066 | negative | 1.7971 | 1.7972 | -0.000159 | zero within resolution (bound 0.018 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0179 fF), 0.4 ns (bound 0.0179 fF), 0.8 ns (bound 0.0179 fF), 1.5 ns (bound 0.018 fF), 20 ns (bound 0.018 fF) |
| mux2i_1 | A1 | rise | A0=1,S=1 | switching | 2.2401 | 2.1945 | +0.0456 | positive | 2.9362 | 2.1618 | +0.774 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0221 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=0,S=0 | held | 1.7260 | 1.8086 | -0.0827 | negative | 1.9825 | 1.9834 | -0.00095 | zero within resolution (bound 0.0198 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0198 fF), 20 ns (bound 0.0198 fF) |
| mux2i_1 | A1 | fall | A0=0,S=1 | switching | 2.0332 | 2.0699 | -0.0366 | negative | 3.0190 | 2.0937 | +0.925 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0211 fF), 0.06 ns (bound 0.0211 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=1,S=0 | held | 1.9144 | 1.9477 | -0.0332 | negative | 1.7615 | 1.7613 | +0.000196 | zero within resolution (bound 0.0176 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0194 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0185 fF), 0.8 ns (bound 0.0183 fF), 1.5 ns (bound 0.0181 fF), 20 ns (bound 0.0176 fF) |
| mux2i_1 | A1 | fall | A0=1,S=1 | switching | 2.0409 | 2.0709 | -0.0299 | negative | 2.9325 | 2.0944 | +0.838 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0211 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0211 fF), 0.06 ns (bound 0.0211 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=0,A1=0 | held | 4.5573 | 4.5618 | -0.00449 | zero within resolution (bound 0.0456 fF) | 5.1677 | 5.1677 | +6.42e-05 | zero within resolution (bound 0.0517 fF) | zero within resolution at 0.001 ns (bound 0.0417 fF), 0.002 ns (bound 0.0421 fF), 0.003 ns (bound 0.0423 fF), 0.004 ns (bound 0.0425 fF), 0.01 ns (bound 0.0434 fF), 0.02 ns (bound 0.0445 fF), 0.025 ns (bound 0.0449 fF), 0.03 ns (bound 0.0453 fF), 0.035 ns (bound 0.0456 fF), 0.04 ns (bound 0.0459 fF), 0.05 ns (bound 0.0465 fF), 0.06 ns (bound 0.047 fF), 0.1 ns (bound 0.0487 fF), 0.2 ns (bound 0.0517 fF), 0.4 ns (bound 0.0518 fF), 0.8 ns (bound 0.0517 fF), 1.5 ns (bound 0.0517 fF), 20 ns (bound 0.0517 fF) |
| mux2i_1 | S | rise | A0=0,A1=1 | switching | 4.6220 | 4.6275 | -0.00544 | zero within resolution (bound 0.0462 fF) | 5.4895 | 5.2432 | +0.246 | positive | zero within resolution at 0.001 ns (bound 0.0415 fF), 0.002 ns (bound 0.042 fF), 0.003 ns (bound 0.0421 fF), 0.004 ns (bound 0.0423 fF), 0.01 ns (bound 0.0434 fF), 0.02 ns (bound 0.0448 fF), 0.025 ns (bound 0.0454 fF), 0.03 ns (bound 0.0458 fF), 0.035 ns (bound 0.0462 fF), 0.04 ns (bound 0.0466 fF), 0.05 ns (bound 0.0473 fF), 0.06 ns (bound 0.0478 fF), 0.1 ns (bound 0.0497 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=1,A1=0 | switching | 4.5383 | 4.5379 | +0.000447 | zero within resolution (bound 0.0454 fF) | 5.1602 | 5.1603 | -8.85e-06 | zero within resolution (bound 0.0516 fF) | zero within resolution at 0.001 ns (bound 0.0416 fF), 0.002 ns (bound 0.0419 fF), 0.003 ns (bound 0.042 fF), 0.004 ns (bound 0.0422 fF), 0.01 ns (bound 0.043 fF), 0.02 ns (bound 0.0442 fF), 0.025 ns (bound 0.0446 fF), 0.03 ns (bound 0.045 fF), 0.035 ns (bound 0.0454 fF), 0.04 ns (bound 0.0457 fF), 0.05 ns (bound 0.0463 fF), 0.06 ns (bound 0.0469 fF), 0.1 ns (bound 0.0487 fF), 0.2 ns (bound 0.0517 fF), 0.4 ns (bound 0.0518 fF), 0.8 ns (bound 0.0517 fF), 1.5 ns (bound 0.0516 fF), 20 ns (bound 0.0516 fF) |
| mux2i_1 | S | rise | A0=1,A1=1 | held | 4.5374 | 4.5390 | -0.00163 | zero within resolution (bound 0.0454 fF) | 5.1525 | 5.1525 | -4.87e-06 | zero within resolution (bound 0.0515 fF) | zero within resolution at 0.001 ns (bound 0.0418 fF), 0.002 ns (bound 0.0423 fF), 0.003 ns (bound 0.0424 fF), 0.004 ns (bound 0.0426 fF), 0.01 ns (bound 0.0434 fF), 0.02 ns (bound 0.0444 fF), 0.025 ns (bound 0.0447 fF), 0.03 ns (bound 0.0451 fF), 0.035 ns (bound 0.0454 fF), 0.04 ns (bound 0.0457 fF), 0.05 ns (bound 0.0463 fF), 0.06 ns (bound 0.0468 fF), 0.1 ns (bound 0.0487 fF), 0.2 ns (bound 0.0516 fF), 0.4 ns (bound 0.0518 fF), 0.8 ns (bound 0.0517 fF), 1.5 ns (bound 0.0516 fF), 20 ns (bound 0.0515 fF) |
| mux2i_1 | S | fall | A0=0,A1=0 | held | 4.0860 | 4.0863 | -0.000262 | zero within resolution (bound 0.0409 fF) | 5.1498 | 5.1498 | -7.03e-05 | zero within resolution (bound 0.0515 fF) | zero within resolution at 0.001 ns (bound 0.0392 fF), 0.002 ns (bound 0.0401 fF), 0.003 ns (bound 0.0406 fF), 0.004 ns (bound 0.0409 fF), 0.01 ns (bound 0.0417 fF), 0.02 ns (bound 0.0424 fF), 0.025 ns (bound 0.0426 fF), 0.03 ns (bound 0.0428 fF), 0.035 ns (bound 0.0429 fF), 0.04 ns (bound 0.043 fF), 0.05 ns (bound 0.0433 fF), 0.06 ns (bound 0.0435 fF), 0.1 ns (bound 0.0442 fF), 0.2 ns (bound 0.0457 fF), 0.4 ns (bound 0.0481 fF), 0.8 ns (bound 0.0513 fF), 1.5 ns (bound 0.0516 fF), 20 ns (bound 0.0515 fF) |
| mux2i_1 | S | fall | A0=0,A1=1 | switching | 4.0758 | 4.0809 | -0.00503 | zero within resolution (bound 0.0408 fF) | 5.4647 | 5.1172 | +0.348 | positive | zero within resolution at 0.001 ns (bound 0.0392 fF), 0.002 ns (bound 0.0401 fF), 0.003 ns (bound 0.0405 fF), 0.004 ns (bound 0.0408 fF), 0.01 ns (bound 0.0414 fF), 0.02 ns (bound 0.0419 fF), 0.025 ns (bound 0.0421 fF), 0.03 ns (bound 0.0422 fF), 0.035 ns (bound 0.0424 fF), 0.04 ns (bound 0.0425 fF), 0.05 ns (bound 0.0427 fF), 0.06 ns (bound 0.0429 fF), 0.1 ns (bound 0.0438 fF), 0.2 ns (bound 0.0455 fF), 0.4 ns (bound 0.048 fF); positive at 0.8, 1.5, 20 ns |
| mux2i_1 | S | fall | A0=1,A1=0 | switching | 4.0632 | 4.0634 | -0.000131 | zero within resolution (bound 0.0406 fF) | 5.1522 | 5.1523 | -8.37e-06 | zero within resolution (bound 0.0515 fF) | zero within resolution at 0.001 ns (bound 0.0391 fF), 0.002 ns (bound 0.04 fF), 0.003 ns (bound 0.0404 fF), 0.004 ns (bound 0.0406 fF), 0.01 ns (bound 0.0414 fF), 0.02 ns (bound 0.042 fF), 0.025 ns (bound 0.0422 fF), 0.03 ns (bound 0.0423 fF), 0.035 ns (bound 0.0425 fF), 0.04 ns (bound 0.0426 fF), 0.05 ns (bound 0.0429 fF), 0.06 ns (bound 0.0431 fF), 0.1 ns (bound 0.044 fF), 0.2 ns (bound 0.0457 fF), 0.4 ns (bound 0.048 fF), 0.8 ns (bound 0.0511 fF), 1.5 ns (bound 0.0515 fF), 20 ns (bound 0.0515 fF) |
| mux2i_1 | S | fall | A0=1,A1=1 | held | 4.1039 | 4.1096 | -0.0057 | zero within resolution (bound 0.0411 fF) | 5.1580 | 5.1580 | +7.2e-06 | zero within resolution (bound 0.0516 fF) | zero within resolution at 0.001 ns (bound 0.0394 fF), 0.002 ns (bound 0.0404 fF), 0.003 ns (bound 0.0408 fF), 0.004 ns (bound 0.0411 fF), 0.01 ns (bound 0.0417 fF), 0.02 ns (bound 0.0422 fF), 0.025 ns (bound 0.0424 fF), 0.03 ns (bound 0.0426 fF), 0.035 ns (bound 0.0427 fF), 0.04 ns (bound 0.0428 fF), 0.05 ns (bound 0.0431 fF), 0.06 ns (bound 0.0433 fF), 0.1 ns (bound 0.0441 fF), 0.2 ns (bound 0.0457 fF), 0.4 ns (bound 0.0481 fF), 0.8 ns (bound 0.0512 fF), 1.5 ns (bound 0.0515 fF), 20 ns (bound 0.0516 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=0 | held | 1.9374 | 1.9457 | -0.00831 | zero within resolution (bound 0.0194 fF) | 1.8305 | 1.8304 | +8.76e-05 | zero within resolution (bound 0.0183 fF) | zero within resolution at 0.001 ns (bound 0.0204 fF), 0.002 ns (bound 0.0204 fF), 0.003 ns (bound 0.0203 fF), 0.004 ns (bound 0.0202 fF), 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0195 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.0189 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0183 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=1 | held | 1.9397 | 1.9485 | -0.00881 | zero within resolution (bound 0.0194 fF) | 1.8305 | 1.8304 | +9.12e-05 | zero within resolution (bound 0.0183 fF) | zero within resolution at 0.001 ns (bound 0.0203 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0202 fF), 0.004 ns (bound 0.0201 fF), 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0195 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.0189 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0183 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=0 | held | 1.9397 | 1.9485 | -0.00881 | zero within resolution (bound 0.0194 fF) | 1.8305 | 1.8304 | +9.12e-05 | zero within resolution (bound 0.0183 fF) | zero within resolution at 0.001 ns (bound 0.0203 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0202 fF), 0.004 ns (bound 0.0201 fF), 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0195 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.2 ns (bound 0.0189 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0183 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=1 | held | 2.2382 | 2.2936 | -0.0554 | negative | 2.2873 | 2.2874 | -0.000134 | zero within resolution (bound 0.0229 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0228 fF), 0.4 ns (bound 0.0229 fF), 0.8 ns (bound 0.0229 fF), 1.5 ns (bound 0.0229 fF), 20 ns (bound 0.0229 fF) |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=0 | switching | 2.1246 | 2.1130 | +0.0116 | zero within resolution (bound 0.0212 fF) | 2.7880 | 2.0919 | +0.696 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0213 fF), 0.004 ns (bound 0.0213 fF), 0.01 ns (bound 0.0213 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=1 | switching | 2.1291 | 2.1162 | +0.0129 | zero within resolution (bound 0.0212 fF) | 2.7856 | 2.0919 | +0.694 | positive | zero within resolution at 0.001 ns (bound 0.0209 fF), 0.002 ns (bound 0.0211 fF), 0.003 ns (bound 0.0212 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0212 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=0 | switching | 2.1291 | 2.1162 | +0.0129 | zero within resolution (bound 0.0212 fF) | 2.7856 | 2.0919 | +0.694 | positive | zero within resolution at 0.001 ns (bound 0.0209 fF), 0.002 ns (bound 0.0211 fF), 0.003 ns (bound 0.0212 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0212 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=1 | held | 2.2521 | 2.2725 | -0.0204 | zero within resolution (bound 0.0226 fF) | 2.2725 | 2.2725 | -3.15e-05 | zero within resolution (bound 0.0227 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03 ns; zero within resolution at 0.035 ns (bound 0.0226 fF), 0.04 ns (bound 0.0226 fF), 0.05 ns (bound 0.0227 fF), 0.06 ns (bound 0.0227 fF), 0.1 ns (bound 0.0227 fF), 0.2 ns (bound 0.0227 fF), 0.4 ns (bound 0.0227 fF), 0.8 ns (bound 0.0227 fF), 1.5 ns (bound 0.0227 fF), 20 ns (bound 0.0227 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=0 | held | 1.7900 | 1.8013 | -0.0113 | zero within resolution (bound 0.018 fF) | 1.8882 | 1.8882 | -4.58e-05 | zero within resolution (bound 0.0189 fF) | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0178 fF), 0.004 ns (bound 0.018 fF), 0.01 ns (bound 0.0183 fF), 0.05 ns (bound 0.0187 fF), 0.06 ns (bound 0.0187 fF), 0.1 ns (bound 0.0188 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0189 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF); negative at 0.02, 0.025, 0.03, 0.035, 0.04 ns |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=1 | held | 1.7822 | 1.7931 | -0.0109 | zero within resolution (bound 0.0179 fF) | 1.8882 | 1.8882 | -3.75e-05 | zero within resolution (bound 0.0189 fF) | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0175 fF), 0.003 ns (bound 0.0177 fF), 0.004 ns (bound 0.0179 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0185 fF), 0.03 ns (bound 0.0185 fF), 0.035 ns (bound 0.0186 fF), 0.04 ns (bound 0.0186 fF), 0.05 ns (bound 0.0186 fF), 0.06 ns (bound 0.0187 fF), 0.1 ns (bound 0.0187 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=0 | held | 1.7822 | 1.7931 | -0.0109 | zero within resolution (bound 0.0179 fF) | 1.8882 | 1.8882 | -3.75e-05 | zero within resolution (bound 0.0189 fF) | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0175 fF), 0.003 ns (bound 0.0177 fF), 0.004 ns (bound 0.0179 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0184 fF), 0.025 ns (bound 0.0185 fF), 0.03 ns (bound 0.0185 fF), 0.035 ns (bound 0.0186 fF), 0.04 ns (bound 0.0186 fF), 0.05 ns (bound 0.0186 fF), 0.06 ns (bound 0.0187 fF), 0.1 ns (bound 0.0187 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0189 fF), 1.5 ns (bound 0.0189 fF), 20 ns (bound 0.0189 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=1 | held | 2.0948 | 2.1167 | -0.0218 | negative | 2.2676 | 2.2675 | +0.000125 | zero within resolution (bound 0.0227 fF) | zero within resolution at 0.001 ns (bound 0.0199 fF), 0.01 ns (bound 0.0216 fF), 0.02 ns (bound 0.0219 fF), 0.025 ns (bound 0.022 fF), 0.03 ns (bound 0.022 fF), 0.035 ns (bound 0.0221 fF), 0.04 ns (bound 0.0222 fF), 0.05 ns (bound 0.0222 fF), 0.06 ns (bound 0.0223 fF), 0.1 ns (bound 0.0224 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0226 fF), 0.8 ns (bound 0.0226 fF), 1.5 ns (bound 0.0226 fF), 20 ns (bound 0.0227 fF); negative at 0.002, 0.003, 0.004 ns |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=0 | switching | 2.1111 | 2.1276 | -0.0165 | zero within resolution (bound 0.0212 fF) | 2.8091 | 2.2146 | +0.594 | positive | zero within resolution at 0.001 ns (bound 0.0201 fF), 0.002 ns (bound 0.0208 fF), 0.003 ns (bound 0.0211 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0214 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0216 fF), 0.05 ns (bound 0.0217 fF), 0.06 ns (bound 0.0217 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.0222 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=1 | switching | 2.1109 | 2.1275 | -0.0166 | zero within resolution (bound 0.0212 fF) | 2.8077 | 2.2253 | +0.582 | positive | zero within resolution at 0.001 ns (bound 0.0201 fF), 0.002 ns (bound 0.0208 fF), 0.003 ns (bound 0.0211 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0214 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0216 fF), 0.05 ns (bound 0.0217 fF), 0.06 ns (bound 0.0217 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.0222 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=0 | switching | 2.1144 | 2.1275 | -0.0131 | zero within resolution (bound 0.0212 fF) | 2.8076 | 2.2253 | +0.582 | positive | zero within resolution at 0.001 ns (bound 0.0201 fF), 0.002 ns (bound 0.0208 fF), 0.003 ns (bound 0.0211 fF), 0.004 ns (bound 0.0212 fF), 0.01 ns (bound 0.0214 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0216 fF), 0.05 ns (bound 0.0217 fF), 0.06 ns (bound 0.0217 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.0222 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=1 | held | 2.1476 | 2.1621 | -0.0145 | zero within resolution (bound 0.0215 fF) | 2.2776 | 2.2776 | +3.44e-05 | zero within resolution (bound 0.0228 fF) | zero within resolution at 0.001 ns (bound 0.0204 fF), 0.002 ns (bound 0.0211 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0218 fF), 0.02 ns (bound 0.0219 fF), 0.025 ns (bound 0.022 fF), 0.03 ns (bound 0.022 fF), 0.035 ns (bound 0.0221 fF), 0.04 ns (bound 0.0221 fF), 0.05 ns (bound 0.0222 fF), 0.06 ns (bound 0.0222 fF), 0.1 ns (bound 0.0224 fF), 0.2 ns (bound 0.0226 fF), 0.4 ns (bound 0.0227 fF), 0.8 ns (bound 0.0227 fF), 1.5 ns (bound 0.0228 fF), 20 ns (bound 0.0228 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=0 | held | 2.2420 | 2.2454 | -0.00346 | zero within resolution (bound 0.0224 fF) | 2.2457 | 2.2456 | +3.51e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0214 fF), 0.002 ns (bound 0.0216 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0223 fF), 0.025 ns (bound 0.0224 fF), 0.03 ns (bound 0.0224 fF), 0.035 ns (bound 0.0224 fF), 0.04 ns (bound 0.0224 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=1 | held | 2.2448 | 2.2483 | -0.0035 | zero within resolution (bound 0.0225 fF) | 2.2457 | 2.2456 | +2.75e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0213 fF), 0.002 ns (bound 0.0215 fF), 0.003 ns (bound 0.0215 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0223 fF), 0.025 ns (bound 0.0224 fF), 0.03 ns (bound 0.0224 fF), 0.035 ns (bound 0.0225 fF), 0.04 ns (bound 0.0225 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=0 | held | 2.2448 | 2.2483 | -0.0035 | zero within resolution (bound 0.0225 fF) | 2.2457 | 2.2456 | +2.75e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0213 fF), 0.002 ns (bound 0.0215 fF), 0.003 ns (bound 0.0215 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0223 fF), 0.025 ns (bound 0.0224 fF), 0.03 ns (bound 0.0224 fF), 0.035 ns (bound 0.0225 fF), 0.04 ns (bound 0.0225 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=1 | held | 2.2478 | 2.2481 | -0.000292 | zero within resolution (bound 0.0225 fF) | 2.2420 | 2.2420 | +2.6e-10 | zero within resolution (bound 0.0224 fF) | zero within resolution at 0.001 ns (bound 0.0212 fF), 0.002 ns (bound 0.0214 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0219 fF), 0.02 ns (bound 0.0223 fF), 0.025 ns (bound 0.0224 fF), 0.03 ns (bound 0.0225 fF), 0.035 ns (bound 0.0225 fF), 0.04 ns (bound 0.0225 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0224 fF), 0.4 ns (bound 0.0224 fF), 0.8 ns (bound 0.0224 fF), 1.5 ns (bound 0.0224 fF), 20 ns (bound 0.0224 fF) |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=0 | switching | 2.3074 | 2.3119 | -0.00452 | zero within resolution (bound 0.0231 fF) | 2.7179 | 2.3098 | +0.408 | positive | zero within resolution at 0.001 ns (bound 0.0211 fF), 0.002 ns (bound 0.0214 fF), 0.003 ns (bound 0.0215 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.0222 fF), 0.02 ns (bound 0.0228 fF), 0.025 ns (bound 0.023 fF), 0.03 ns (bound 0.0231 fF), 0.035 ns (bound 0.0231 fF), 0.04 ns (bound 0.0231 fF), 0.05 ns (bound 0.0232 fF), 0.06 ns (bound 0.0232 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=1 | switching | 2.3102 | 2.3152 | -0.00504 | zero within resolution (bound 0.0231 fF) | 2.7158 | 2.3098 | +0.406 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0228 fF), 0.025 ns (bound 0.023 fF), 0.03 ns (bound 0.0231 fF), 0.035 ns (bound 0.0231 fF), 0.04 ns (bound 0.0232 fF), 0.05 ns (bound 0.0232 fF), 0.06 ns (bound 0.0232 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=0 | switching | 2.3102 | 2.3152 | -0.00504 | zero within resolution (bound 0.0231 fF) | 2.7158 | 2.3098 | +0.406 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0228 fF), 0.025 ns (bound 0.023 fF), 0.03 ns (bound 0.0231 fF), 0.035 ns (bound 0.0231 fF), 0.04 ns (bound 0.0232 fF), 0.05 ns (bound 0.0232 fF), 0.06 ns (bound 0.0232 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=1 | held | 2.2222 | 2.2283 | -0.00618 | zero within resolution (bound 0.0223 fF) | 2.2275 | 2.2275 | +4.09e-06 | zero within resolution (bound 0.0223 fF) | zero within resolution at 0.001 ns (bound 0.0214 fF), 0.002 ns (bound 0.0217 fF), 0.003 ns (bound 0.0218 fF), 0.004 ns (bound 0.0219 fF), 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0222 fF), 0.025 ns (bound 0.0222 fF), 0.03 ns (bound 0.0222 fF), 0.035 ns (bound 0.0223 fF), 0.04 ns (bound 0.0223 fF), 0.05 ns (bound 0.0223 fF), 0.06 ns (bound 0.0223 fF), 0.1 ns (bound 0.0223 fF), 0.2 ns (bound 0.0223 fF), 0.4 ns (bound 0.0222 fF), 0.8 ns (bound 0.0222 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=0 | held | 2.0893 | 2.0926 | -0.00333 | zero within resolution (bound 0.0209 fF) | 2.2221 | 2.2221 | -3.58e-05 | zero within resolution (bound 0.0222 fF) | zero within resolution at 0.001 ns (bound 0.0196 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0207 fF), 0.004 ns (bound 0.0209 fF), 0.01 ns (bound 0.0214 fF), 0.02 ns (bound 0.0216 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0217 fF), 0.035 ns (bound 0.0218 fF), 0.04 ns (bound 0.0218 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0219 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0221 fF), 20 ns (bound 0.0222 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=1 | held | 2.0817 | 2.0847 | -0.003 | zero within resolution (bound 0.0208 fF) | 2.2221 | 2.2221 | -2.76e-05 | zero within resolution (bound 0.0222 fF) | zero within resolution at 0.001 ns (bound 0.0196 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0206 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0213 fF), 0.02 ns (bound 0.0216 fF), 0.025 ns (bound 0.0216 fF), 0.03 ns (bound 0.0217 fF), 0.035 ns (bound 0.0217 fF), 0.04 ns (bound 0.0218 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0218 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0221 fF), 20 ns (bound 0.0222 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=0 | held | 2.0817 | 2.0847 | -0.003 | zero within resolution (bound 0.0208 fF) | 2.2221 | 2.2221 | -2.76e-05 | zero within resolution (bound 0.0222 fF) | zero within resolution at 0.001 ns (bound 0.0196 fF), 0.002 ns (bound 0.0203 fF), 0.003 ns (bound 0.0206 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0213 fF), 0.02 ns (bound 0.0216 fF), 0.025 ns (bound 0.0216 fF), 0.03 ns (bound 0.0217 fF), 0.035 ns (bound 0.0217 fF), 0.04 ns (bound 0.0218 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0218 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0221 fF), 20 ns (bound 0.0222 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=1 | held | 2.0710 | 2.0730 | -0.00193 | zero within resolution (bound 0.0207 fF) | 2.2221 | 2.2221 | -2.99e-08 | zero within resolution (bound 0.0222 fF) | zero within resolution at 0.001 ns (bound 0.0195 fF), 0.002 ns (bound 0.0202 fF), 0.003 ns (bound 0.0205 fF), 0.004 ns (bound 0.0207 fF), 0.01 ns (bound 0.0212 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0217 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0218 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0221 fF), 20 ns (bound 0.0222 fF) |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=0 | switching | 2.0703 | 2.0835 | -0.0132 | zero within resolution (bound 0.0208 fF) | 2.6846 | 2.1641 | +0.521 | positive | zero within resolution at 0.001 ns (bound 0.0197 fF), 0.002 ns (bound 0.0204 fF), 0.003 ns (bound 0.0206 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0209 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.021 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0214 fF), 0.2 ns (bound 0.0216 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=1 | switching | 2.0702 | 2.0834 | -0.0132 | zero within resolution (bound 0.0208 fF) | 2.6834 | 2.1741 | +0.509 | positive | zero within resolution at 0.001 ns (bound 0.0197 fF), 0.002 ns (bound 0.0204 fF), 0.003 ns (bound 0.0206 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0209 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.021 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0214 fF), 0.2 ns (bound 0.0217 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=0 | switching | 2.0716 | 2.0834 | -0.0118 | zero within resolution (bound 0.0208 fF) | 2.6833 | 2.1741 | +0.509 | positive | zero within resolution at 0.001 ns (bound 0.0197 fF), 0.002 ns (bound 0.0204 fF), 0.003 ns (bound 0.0207 fF), 0.004 ns (bound 0.0208 fF), 0.01 ns (bound 0.0209 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.021 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0214 fF), 0.2 ns (bound 0.0217 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=1 | held | 2.1063 | 2.1191 | -0.0128 | zero within resolution (bound 0.0211 fF) | 2.2320 | 2.2320 | +3.31e-07 | zero within resolution (bound 0.0223 fF) | zero within resolution at 0.001 ns (bound 0.02 fF), 0.002 ns (bound 0.0207 fF), 0.003 ns (bound 0.021 fF), 0.004 ns (bound 0.0211 fF), 0.01 ns (bound 0.0213 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0215 fF), 0.03 ns (bound 0.0215 fF), 0.035 ns (bound 0.0216 fF), 0.04 ns (bound 0.0216 fF), 0.05 ns (bound 0.0217 fF), 0.06 ns (bound 0.0217 fF), 0.1 ns (bound 0.0219 fF), 0.2 ns (bound 0.0221 fF), 0.4 ns (bound 0.0222 fF), 0.8 ns (bound 0.0223 fF), 1.5 ns (bound 0.0223 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=0 | held | 1.9366 | 1.9377 | -0.00117 | zero within resolution (bound 0.0194 fF) | 1.8210 | 1.8206 | +0.000315 | zero within resolution (bound 0.0182 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.4 ns (bound 0.0187 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0185 fF), 20 ns (bound 0.0182 fF); positive at 0.2 ns |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=1 | switching | 2.1406 | 2.1039 | +0.0367 | positive | 2.8175 | 2.0828 | +0.735 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0212 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=0 | held | 1.9329 | 1.9406 | -0.00762 | zero within resolution (bound 0.0194 fF) | 1.8212 | 1.8206 | +0.000544 | zero within resolution (bound 0.0182 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0185 fF), 20 ns (bound 0.0182 fF); positive at 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=1 | switching | 2.1432 | 2.1072 | +0.036 | positive | 2.8177 | 2.0828 | +0.735 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0211 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=0 | held | 1.9329 | 1.9405 | -0.00762 | zero within resolution (bound 0.0194 fF) | 1.8212 | 1.8206 | +0.000544 | zero within resolution (bound 0.0182 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0194 fF), 0.04 ns (bound 0.0193 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0191 fF), 0.8 ns (bound 0.0186 fF), 1.5 ns (bound 0.0185 fF), 20 ns (bound 0.0182 fF); positive at 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=1 | switching | 2.1432 | 2.1072 | +0.036 | positive | 2.8177 | 2.0828 | +0.735 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0211 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0212 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=0 | held | 1.6394 | 1.7041 | -0.0646 | negative | 1.7201 | 1.7203 | -0.000152 | zero within resolution (bound 0.0172 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0171 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0172 fF), 1.5 ns (bound 0.0172 fF), 20 ns (bound 0.0172 fF) |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=1 | held | 1.6796 | 1.7034 | -0.0238 | negative | 1.7085 | 1.7085 | -3.24e-05 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05 ns; zero within resolution at 0.06 ns (bound 0.017 fF), 0.1 ns (bound 0.017 fF), 0.2 ns (bound 0.0171 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=0 | held | 1.7277 | 1.7933 | -0.0656 | negative | 1.8797 | 1.8800 | -0.000259 | zero within resolution (bound 0.0188 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0187 fF), 0.8 ns (bound 0.0188 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=1 | switching | 2.0270 | 2.0604 | -0.0334 | negative | 2.8168 | 2.0609 | +0.756 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0207 fF), 0.025 ns (bound 0.0207 fF), 0.03 ns (bound 0.0208 fF), 0.035 ns (bound 0.0208 fF), 0.04 ns (bound 0.0208 fF), 0.05 ns (bound 0.0208 fF), 0.06 ns (bound 0.0208 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=0 | held | 1.7175 | 1.7852 | -0.0677 | negative | 1.8795 | 1.8800 | -0.000464 | zero within resolution (bound 0.0188 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=1 | switching | 2.0060 | 2.0409 | -0.0348 | negative | 2.8165 | 2.0122 | +0.804 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0204 fF), 0.025 ns (bound 0.0204 fF), 0.03 ns (bound 0.0204 fF), 0.035 ns (bound 0.0204 fF), 0.04 ns (bound 0.0204 fF), 0.05 ns (bound 0.0204 fF), 0.06 ns (bound 0.0204 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=0 | held | 1.7175 | 1.7852 | -0.0677 | negative | 1.8795 | 1.8800 | -0.000464 | zero within resolution (bound 0.0188 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0187 fF), 1.5 ns (bound 0.0188 fF), 20 ns (bound 0.0188 fF) |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=1 | switching | 2.0124 | 2.0409 | -0.0285 | negative | 2.8165 | 2.0122 | +0.804 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0204 fF), 0.02 ns (bound 0.0205 fF), 0.025 ns (bound 0.0205 fF), 0.03 ns (bound 0.0205 fF), 0.035 ns (bound 0.0204 fF), 0.04 ns (bound 0.0204 fF), 0.05 ns (bound 0.0204 fF), 0.06 ns (bound 0.0204 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=0 | held | 1.6299 | 1.6573 | -0.0274 | negative | 1.7004 | 1.7003 | +0.000141 | zero within resolution (bound 0.017 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0167 fF), 0.025 ns (bound 0.0167 fF), 0.03 ns (bound 0.0167 fF), 0.035 ns (bound 0.0168 fF), 0.04 ns (bound 0.0168 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0169 fF), 0.2 ns (bound 0.0169 fF), 0.4 ns (bound 0.0169 fF), 0.8 ns (bound 0.0169 fF), 1.5 ns (bound 0.0169 fF), 20 ns (bound 0.017 fF) |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=1 | held | 1.9765 | 2.0059 | -0.0294 | negative | 1.6945 | 1.6943 | +0.000109 | zero within resolution (bound 0.0169 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0195 fF), 0.05 ns (bound 0.0194 fF), 0.06 ns (bound 0.0193 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.0186 fF), 0.4 ns (bound 0.0182 fF), 0.8 ns (bound 0.0178 fF), 1.5 ns (bound 0.0176 fF), 20 ns (bound 0.0169 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=0 | held | 2.2578 | 2.2508 | +0.00696 | zero within resolution (bound 0.0225 fF) | 2.2514 | 2.2512 | +0.000203 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0214 fF), 0.002 ns (bound 0.0216 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0217 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0224 fF), 0.025 ns (bound 0.0225 fF), 0.03 ns (bound 0.0225 fF), 0.035 ns (bound 0.0225 fF), 0.04 ns (bound 0.0226 fF), 0.05 ns (bound 0.0226 fF), 0.06 ns (bound 0.0226 fF), 0.1 ns (bound 0.0226 fF), 0.2 ns (bound 0.0226 fF), 0.4 ns (bound 0.0226 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=1 | switching | 2.3294 | 2.3180 | +0.0115 | zero within resolution (bound 0.0232 fF) | 2.6922 | 2.3165 | +0.376 | positive | zero within resolution at 0.001 ns (bound 0.0212 fF), 0.002 ns (bound 0.0214 fF), 0.003 ns (bound 0.0215 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.0223 fF), 0.02 ns (bound 0.0229 fF), 0.025 ns (bound 0.0231 fF), 0.03 ns (bound 0.0232 fF), 0.035 ns (bound 0.0232 fF), 0.04 ns (bound 0.0233 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=0 | held | 2.2579 | 2.2536 | +0.00425 | zero within resolution (bound 0.0226 fF) | 2.2516 | 2.2512 | +0.000367 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0213 fF), 0.002 ns (bound 0.0215 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0224 fF), 0.025 ns (bound 0.0225 fF), 0.03 ns (bound 0.0225 fF), 0.035 ns (bound 0.0226 fF), 0.04 ns (bound 0.0226 fF), 0.05 ns (bound 0.0226 fF), 0.06 ns (bound 0.0226 fF), 0.1 ns (bound 0.0226 fF), 0.2 ns (bound 0.0226 fF), 0.4 ns (bound 0.0226 fF), 0.8 ns (bound 0.0226 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=1 | switching | 2.3333 | 2.3213 | +0.012 | zero within resolution (bound 0.0233 fF) | 2.6924 | 2.3165 | +0.376 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0222 fF), 0.02 ns (bound 0.0229 fF), 0.025 ns (bound 0.0231 fF), 0.03 ns (bound 0.0232 fF), 0.035 ns (bound 0.0233 fF), 0.04 ns (bound 0.0233 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=0 | held | 2.2579 | 2.2536 | +0.00425 | zero within resolution (bound 0.0226 fF) | 2.2516 | 2.2512 | +0.000367 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0213 fF), 0.002 ns (bound 0.0215 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.022 fF), 0.02 ns (bound 0.0224 fF), 0.025 ns (bound 0.0225 fF), 0.03 ns (bound 0.0225 fF), 0.035 ns (bound 0.0226 fF), 0.04 ns (bound 0.0226 fF), 0.05 ns (bound 0.0226 fF), 0.06 ns (bound 0.0226 fF), 0.1 ns (bound 0.0226 fF), 0.2 ns (bound 0.0226 fF), 0.4 ns (bound 0.0226 fF), 0.8 ns (bound 0.0226 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=1 | switching | 2.3333 | 2.3213 | +0.012 | zero within resolution (bound 0.0233 fF) | 2.6924 | 2.3165 | +0.376 | positive | zero within resolution at 0.001 ns (bound 0.021 fF), 0.002 ns (bound 0.0213 fF), 0.003 ns (bound 0.0214 fF), 0.004 ns (bound 0.0215 fF), 0.01 ns (bound 0.0222 fF), 0.02 ns (bound 0.0229 fF), 0.025 ns (bound 0.0231 fF), 0.03 ns (bound 0.0232 fF), 0.035 ns (bound 0.0233 fF), 0.04 ns (bound 0.0233 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=0 | held | 1.6731 | 1.6739 | -0.000776 | zero within resolution (bound 0.0167 fF) | 1.6901 | 1.6901 | +1.52e-07 | zero within resolution (bound 0.0169 fF) | zero within resolution at 0.001 ns (bound 0.0152 fF), 0.002 ns (bound 0.0154 fF), 0.003 ns (bound 0.0155 fF), 0.004 ns (bound 0.0156 fF), 0.01 ns (bound 0.0161 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0166 fF), 0.03 ns (bound 0.0167 fF), 0.035 ns (bound 0.0167 fF), 0.04 ns (bound 0.0168 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0169 fF), 0.2 ns (bound 0.0169 fF), 0.4 ns (bound 0.0169 fF), 0.8 ns (bound 0.0169 fF), 1.5 ns (bound 0.0169 fF), 20 ns (bound 0.0169 fF) |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=1 | held | 1.6664 | 1.6732 | -0.00681 | zero within resolution (bound 0.0167 fF) | 1.6783 | 1.6783 | +6.1e-06 | zero within resolution (bound 0.0168 fF) | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0161 fF), 0.004 ns (bound 0.0162 fF), 0.01 ns (bound 0.0165 fF), 0.02 ns (bound 0.0166 fF), 0.025 ns (bound 0.0167 fF), 0.03 ns (bound 0.0167 fF), 0.035 ns (bound 0.0167 fF), 0.04 ns (bound 0.0167 fF), 0.05 ns (bound 0.0167 fF), 0.06 ns (bound 0.0167 fF), 0.1 ns (bound 0.0168 fF), 0.2 ns (bound 0.0168 fF), 0.4 ns (bound 0.0168 fF), 0.8 ns (bound 0.0168 fF), 1.5 ns (bound 0.0168 fF), 20 ns (bound 0.0168 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=0 | held | 2.0639 | 2.0991 | -0.0351 | negative | 2.2278 | 2.2280 | -0.000202 | zero within resolution (bound 0.0223 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.022 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0222 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=1 | switching | 2.0113 | 2.0313 | -0.0199 | zero within resolution (bound 0.0202 fF) | 2.6389 | 2.0307 | +0.608 | positive | zero within resolution at 0.001 ns (bound 0.0193 fF), 0.002 ns (bound 0.0199 fF), 0.003 ns (bound 0.0201 fF), 0.004 ns (bound 0.0202 fF), 0.01 ns (bound 0.0204 fF), 0.02 ns (bound 0.0204 fF), 0.025 ns (bound 0.0204 fF), 0.03 ns (bound 0.0204 fF), 0.035 ns (bound 0.0204 fF), 0.04 ns (bound 0.0204 fF), 0.05 ns (bound 0.0204 fF), 0.06 ns (bound 0.0204 fF), 0.1 ns (bound 0.0205 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=0 | held | 2.0548 | 2.0912 | -0.0364 | negative | 2.2276 | 2.2279 | -0.000365 | zero within resolution (bound 0.0223 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.022 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=1 | switching | 1.9915 | 2.0123 | -0.0208 | negative | 2.6387 | 1.9824 | +0.656 | positive | zero within resolution at 0.001 ns (bound 0.0192 fF), 0.002 ns (bound 0.0197 fF), 0.003 ns (bound 0.0199 fF), 0.02 ns (bound 0.0201 fF), 0.025 ns (bound 0.0201 fF), 0.03 ns (bound 0.0201 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.0201 fF), 0.05 ns (bound 0.0201 fF), 0.06 ns (bound 0.0201 fF), 0.1 ns (bound 0.0201 fF); negative at 0.004, 0.01 ns; positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=0 | held | 2.0548 | 2.0912 | -0.0364 | negative | 2.2276 | 2.2279 | -0.000365 | zero within resolution (bound 0.0223 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.022 fF), 0.8 ns (bound 0.0221 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=1 | switching | 1.9937 | 2.0123 | -0.0186 | zero within resolution (bound 0.02 fF) | 2.6387 | 1.9824 | +0.656 | positive | zero within resolution at 0.001 ns (bound 0.0192 fF), 0.002 ns (bound 0.0197 fF), 0.003 ns (bound 0.0199 fF), 0.004 ns (bound 0.02 fF), 0.01 ns (bound 0.0201 fF), 0.02 ns (bound 0.0202 fF), 0.025 ns (bound 0.0201 fF), 0.03 ns (bound 0.0201 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.0201 fF), 0.05 ns (bound 0.0201 fF), 0.06 ns (bound 0.0201 fF), 0.1 ns (bound 0.0201 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=0 | held | 1.6251 | 1.6272 | -0.00216 | zero within resolution (bound 0.0163 fF) | 1.6701 | 1.6701 | -1.39e-07 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0161 fF), 0.003 ns (bound 0.0162 fF), 0.004 ns (bound 0.0163 fF), 0.01 ns (bound 0.0164 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0165 fF), 0.035 ns (bound 0.0165 fF), 0.04 ns (bound 0.0165 fF), 0.05 ns (bound 0.0165 fF), 0.06 ns (bound 0.0165 fF), 0.1 ns (bound 0.0165 fF), 0.2 ns (bound 0.0166 fF), 0.4 ns (bound 0.0166 fF), 0.8 ns (bound 0.0166 fF), 1.5 ns (bound 0.0166 fF), 20 ns (bound 0.0167 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=1 | held | 1.9588 | 1.9784 | -0.0196 | zero within resolution (bound 0.0197 fF) | 1.6673 | 1.6672 | +6.31e-05 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.019 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0196 fF), 0.004 ns (bound 0.0197 fF), 0.01 ns (bound 0.0196 fF), 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0193 fF), 0.035 ns (bound 0.0193 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.019 fF), 0.1 ns (bound 0.0187 fF), 0.2 ns (bound 0.0183 fF), 0.4 ns (bound 0.0179 fF), 0.8 ns (bound 0.0175 fF), 1.5 ns (bound 0.0173 fF), 20 ns (bound 0.0167 fF) |
| xor2_1 | A | rise | B=0 | switching | 4.2871 | 4.2864 | +0.000682 | zero within resolution (bound 0.0429 fF) | 4.7370 | 4.7669 | -0.0299 | zero within resolution (bound 0.0475 fF) | zero within resolution at 0.001 ns (bound 0.0402 fF), 0.002 ns (bound 0.0407 fF), 0.003 ns (bound 0.0409 fF), 0.004 ns (bound 0.0411 fF), 0.01 ns (bound 0.0418 fF), 0.02 ns (bound 0.0424 fF), 0.025 ns (bound 0.0426 fF), 0.03 ns (bound 0.0427 fF), 0.035 ns (bound 0.0429 fF), 0.04 ns (bound 0.043 fF), 0.05 ns (bound 0.0432 fF), 0.06 ns (bound 0.0434 fF), 0.1 ns (bound 0.0443 fF), 0.2 ns (bound 0.0469 fF), 0.4 ns (bound 0.0476 fF), 0.8 ns (bound 0.0475 fF), 1.5 ns (bound 0.0475 fF), 20 ns (bound 0.0475 fF) |
| xor2_1 | A | rise | B=1 | switching | 4.3358 | 4.3379 | -0.00207 | zero within resolution (bound 0.0434 fF) | 4.5788 | 4.3493 | +0.229 | positive | zero within resolution at 0.001 ns (bound 0.0397 fF), 0.002 ns (bound 0.0403 fF), 0.003 ns (bound 0.0405 fF), 0.004 ns (bound 0.0408 fF), 0.01 ns (bound 0.0419 fF), 0.02 ns (bound 0.043 fF), 0.025 ns (bound 0.0432 fF), 0.03 ns (bound 0.0433 fF), 0.035 ns (bound 0.0434 fF), 0.04 ns (bound 0.0434 fF), 0.05 ns (bound 0.0434 fF), 0.06 ns (bound 0.0435 fF), 0.1 ns (bound 0.0435 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | A | fall | B=0 | switching | 3.9279 | 3.9306 | -0.00275 | zero within resolution (bound 0.0393 fF) | 4.7388 | 4.7415 | -0.00278 | zero within resolution (bound 0.0474 fF) | zero within resolution at 0.001 ns (bound 0.0375 fF), 0.002 ns (bound 0.0385 fF), 0.003 ns (bound 0.039 fF), 0.004 ns (bound 0.0393 fF), 0.01 ns (bound 0.0401 fF), 0.02 ns (bound 0.0406 fF), 0.025 ns (bound 0.0407 fF), 0.03 ns (bound 0.0409 fF), 0.035 ns (bound 0.041 fF), 0.04 ns (bound 0.0411 fF), 0.05 ns (bound 0.0412 fF), 0.06 ns (bound 0.0413 fF), 0.1 ns (bound 0.0416 fF), 0.2 ns (bound 0.0423 fF), 0.4 ns (bound 0.0434 fF), 0.8 ns (bound 0.0451 fF), 1.5 ns (bound 0.0471 fF), 20 ns (bound 0.0474 fF) |
| xor2_1 | A | fall | B=1 | switching | 3.9513 | 3.9583 | -0.00708 | zero within resolution (bound 0.0395 fF) | 4.5577 | 4.2276 | +0.33 | positive | zero within resolution at 0.001 ns (bound 0.0378 fF), 0.002 ns (bound 0.0389 fF), 0.003 ns (bound 0.0393 fF), 0.004 ns (bound 0.0395 fF), 0.01 ns (bound 0.04 fF), 0.02 ns (bound 0.0403 fF), 0.025 ns (bound 0.0404 fF), 0.03 ns (bound 0.0405 fF), 0.035 ns (bound 0.0406 fF), 0.04 ns (bound 0.0407 fF), 0.05 ns (bound 0.0409 fF), 0.06 ns (bound 0.0411 fF), 0.1 ns (bound 0.0416 fF), 0.2 ns (bound 0.0421 fF), 0.4 ns (bound 0.0424 fF); positive at 0.8, 1.5, 20 ns |
| xor2_1 | B | rise | A=0 | switching | 4.6650 | 4.6869 | -0.0219 | zero within resolution (bound 0.0468 fF) | 4.5730 | 5.3679 | -0.795 | negative | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.2, 0.4, 0.8, 1.5, 20 ns; zero within resolution at 0.02 ns (bound 0.0456 fF), 0.025 ns (bound 0.046 fF), 0.03 ns (bound 0.0464 fF), 0.035 ns (bound 0.0468 fF), 0.04 ns (bound 0.0471 fF), 0.05 ns (bound 0.0477 fF), 0.06 ns (bound 0.0483 fF), 0.1 ns (bound 0.0503 fF) |
| xor2_1 | B | rise | A=1 | switching | 3.8694 | 3.8520 | +0.0175 | zero within resolution (bound 0.0386 fF) | 4.4352 | 3.8314 | +0.604 | positive | zero within resolution at 0.001 ns (bound 0.0364 fF), 0.002 ns (bound 0.037 fF), 0.003 ns (bound 0.0373 fF), 0.004 ns (bound 0.0375 fF), 0.01 ns (bound 0.0382 fF), 0.02 ns (bound 0.0385 fF), 0.025 ns (bound 0.0385 fF), 0.03 ns (bound 0.0386 fF), 0.035 ns (bound 0.0386 fF), 0.04 ns (bound 0.0386 fF), 0.05 ns (bound 0.0387 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=0 | switching | 3.6924 | 3.7118 | -0.0194 | zero within resolution (bound 0.037 fF) | 4.4672 | 4.9321 | -0.465 | negative | zero within resolution at 0.001 ns (bound 0.0356 fF), 0.002 ns (bound 0.0364 fF), 0.003 ns (bound 0.0368 fF), 0.004 ns (bound 0.037 fF), 0.01 ns (bound 0.0379 fF), 0.02 ns (bound 0.0385 fF), 0.025 ns (bound 0.0387 fF), 0.03 ns (bound 0.0389 fF), 0.035 ns (bound 0.039 fF), 0.04 ns (bound 0.0391 fF), 0.05 ns (bound 0.0393 fF), 0.06 ns (bound 0.0394 fF), 0.1 ns (bound 0.0399 fF), 0.2 ns (bound 0.0408 fF), 0.4 ns (bound 0.0425 fF); negative at 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=1 | switching | 3.9899 | 4.0024 | -0.0125 | zero within resolution (bound 0.04 fF) | 4.4518 | 3.9846 | +0.467 | positive | zero within resolution at 0.001 ns (bound 0.0385 fF), 0.002 ns (bound 0.0393 fF), 0.003 ns (bound 0.0397 fF), 0.004 ns (bound 0.04 fF), 0.01 ns (bound 0.0405 fF), 0.02 ns (bound 0.0406 fF), 0.025 ns (bound 0.0406 fF), 0.03 ns (bound 0.0407 fF), 0.035 ns (bound 0.0407 fF), 0.04 ns (bound 0.0407 fF), 0.05 ns (bound 0.0407 fF), 0.06 ns (bound 0.0408 fF), 0.1 ns (bound 0.0409 fF), 0.2 ns (bound 0.041 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | rise | TE=0,Z=0 | held | 1.5877 | 1.7278 | -0.14 | negative | 1.5942 | 1.7458 | -0.152 | negative | negative at all 18 slews |
| einvp_1 | A | rise | TE=0,Z=1 | held | 1.9148 | 1.9632 | -0.0484 | negative | 1.8553 | 1.8501 | +0.00521 | zero within resolution (bound 0.0185 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0188 fF), 0.8 ns (bound 0.0188 fF), 1.5 ns (bound 0.0187 fF), 20 ns (bound 0.0185 fF) |
| einvp_1 | A | rise | TE=1 | switching | 2.1953 | 2.1470 | +0.0483 | positive | 2.9804 | 2.1160 | +0.864 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0216 fF), 0.025 ns (bound 0.0217 fF); positive at 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | fall | TE=0,Z=0 | held | 1.8510 | 1.9069 | -0.056 | negative | 1.6909 | 1.7158 | -0.0249 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=0,Z=1 | held | 1.6520 | 1.7629 | -0.111 | negative | 1.7053 | 1.9301 | -0.225 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=1 | switching | 1.9780 | 2.0287 | -0.0507 | negative | 2.9791 | 2.0464 | +0.933 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.0205 fF), 0.03 ns (bound 0.0206 fF), 0.035 ns (bound 0.0206 fF), 0.04 ns (bound 0.0206 fF), 0.05 ns (bound 0.0206 fF), 0.06 ns (bound 0.0206 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | rise | A=0,Z=0 | switching | 2.5375 | 2.5374 | +0.000166 | zero within resolution (bound 0.0254 fF) | 3.0903 | 3.0942 | -0.00381 | zero within resolution (bound 0.0309 fF) | zero within resolution at 0.001 ns (bound 0.0218 fF), 0.002 ns (bound 0.0222 fF), 0.003 ns (bound 0.0223 fF), 0.004 ns (bound 0.0225 fF), 0.01 ns (bound 0.0233 fF), 0.02 ns (bound 0.0243 fF), 0.025 ns (bound 0.0247 fF), 0.03 ns (bound 0.0251 fF), 0.035 ns (bound 0.0254 fF), 0.04 ns (bound 0.0257 fF), 0.05 ns (bound 0.0262 fF), 0.06 ns (bound 0.0268 fF), 0.1 ns (bound 0.0284 fF), 0.2 ns (bound 0.0308 fF), 0.4 ns (bound 0.031 fF), 0.8 ns (bound 0.031 fF), 1.5 ns (bound 0.0309 fF), 20 ns (bound 0.0309 fF) |
| einvp_1 | TE | rise | A=0,Z=1 | switching | 2.5401 | 2.5399 | +0.000185 | zero within resolution (bound 0.0254 fF) | 3.0977 | 3.0977 | +5.99e-07 | zero within resolution (bound 0.031 fF) | zero within resolution at 0.001 ns (bound 0.0218 fF), 0.002 ns (bound 0.0221 fF), 0.003 ns (bound 0.0223 fF), 0.004 ns (bound 0.0225 fF), 0.01 ns (bound 0.0233 fF), 0.02 ns (bound 0.0243 fF), 0.025 ns (bound 0.0247 fF), 0.03 ns (bound 0.0251 fF), 0.035 ns (bound 0.0254 fF), 0.04 ns (bound 0.0257 fF), 0.05 ns (bound 0.0263 fF), 0.06 ns (bound 0.0268 fF), 0.1 ns (bound 0.0284 fF), 0.2 ns (bound 0.0308 fF), 0.4 ns (bound 0.0311 fF), 0.8 ns (bound 0.031 fF), 1.5 ns (bound 0.031 fF), 20 ns (bound 0.031 fF) |
| einvp_1 | TE | rise | A=1,Z=0 | switching | 2.5349 | 2.5415 | -0.0066 | zero within resolution (bound 0.0254 fF) | 3.0879 | 3.0864 | +0.00149 | zero within resolution (bound 0.0309 fF) | zero within resolution at 0.001 ns (bound 0.022 fF), 0.002 ns (bound 0.0225 fF), 0.003 ns (bound 0.0227 fF), 0.004 ns (bound 0.0229 fF), 0.01 ns (bound 0.0237 fF), 0.02 ns (bound 0.0245 fF), 0.025 ns (bound 0.0248 fF), 0.03 ns (bound 0.0251 fF), 0.035 ns (bound 0.0254 fF), 0.04 ns (bound 0.0257 fF), 0.05 ns (bound 0.0262 fF), 0.06 ns (bound 0.0267 fF), 0.1 ns (bound 0.0283 fF), 0.2 ns (bound 0.0307 fF), 0.4 ns (bound 0.031 fF), 0.8 ns (bound 0.0309 fF), 1.5 ns (bound 0.0309 fF), 20 ns (bound 0.0309 fF) |
| einvp_1 | TE | rise | A=1,Z=1 | switching | 2.5957 | 2.5948 | +0.000832 | zero within resolution (bound 0.026 fF) | 3.3093 | 3.1609 | +0.148 | positive | zero within resolution at 0.001 ns (bound 0.0216 fF), 0.002 ns (bound 0.022 fF), 0.003 ns (bound 0.0222 fF), 0.004 ns (bound 0.0224 fF), 0.01 ns (bound 0.0233 fF), 0.02 ns (bound 0.0246 fF), 0.025 ns (bound 0.0251 fF), 0.03 ns (bound 0.0256 fF), 0.035 ns (bound 0.026 fF), 0.04 ns (bound 0.0263 fF), 0.05 ns (bound 0.0269 fF), 0.06 ns (bound 0.0274 fF), 0.1 ns (bound 0.0291 fF), 0.2 ns (bound 0.0315 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | fall | A=0 | switching | 2.3131 | 2.3133 | -0.000221 | zero within resolution (bound 0.0231 fF) | 3.0806 | 3.0805 | +8.91e-05 | zero within resolution (bound 0.0308 fF) | zero within resolution at 0.001 ns (bound 0.0227 fF), 0.002 ns (bound 0.0229 fF), 0.003 ns (bound 0.023 fF), 0.004 ns (bound 0.0231 fF), 0.01 ns (bound 0.0235 fF), 0.02 ns (bound 0.0237 fF), 0.025 ns (bound 0.0238 fF), 0.03 ns (bound 0.0238 fF), 0.035 ns (bound 0.0239 fF), 0.04 ns (bound 0.0239 fF), 0.05 ns (bound 0.024 fF), 0.06 ns (bound 0.0241 fF), 0.1 ns (bound 0.0244 fF), 0.2 ns (bound 0.0251 fF), 0.4 ns (bound 0.0264 fF), 0.8 ns (bound 0.029 fF), 1.5 ns (bound 0.0307 fF), 20 ns (bound 0.0308 fF) |
| einvp_1 | TE | fall | A=1 | switching | 2.3498 | 2.3554 | -0.00553 | zero within resolution (bound 0.0235 fF) | 3.0851 | 3.0860 | -0.000902 | zero within resolution (bound 0.0309 fF) | zero within resolution at 0.001 ns (bound 0.023 fF), 0.002 ns (bound 0.0233 fF), 0.003 ns (bound 0.0234 fF), 0.004 ns (bound 0.0235 fF), 0.01 ns (bound 0.0238 fF), 0.02 ns (bound 0.0239 fF), 0.025 ns (bound 0.024 fF), 0.03 ns (bound 0.0241 fF), 0.035 ns (bound 0.0241 fF), 0.04 ns (bound 0.0242 fF), 0.05 ns (bound 0.0242 fF), 0.06 ns (bound 0.0243 fF), 0.1 ns (bound 0.0246 fF), 0.2 ns (bound 0.0253 fF), 0.4 ns (bound 0.0266 fF), 0.8 ns (bound 0.0291 fF), 1.5 ns (bound 0.0308 fF), 20 ns (bound 0.0309 fF) |
| inv_2 | A | rise | - | switching | 4.3234 | 4.0893 | +0.234 | positive | 5.1929 | 4.0798 | +1.11 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0411 fF); positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.8644 | 3.9781 | -0.114 | negative | 5.1920 | 4.0099 | +1.18 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0399 fF), 0.025 ns (bound 0.04 fF), 0.03 ns (bound 0.0401 fF), 0.035 ns (bound 0.0402 fF), 0.04 ns (bound 0.0402 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.9693 | 1.9676 | +0.00171 | zero within resolution (bound 0.0197 fF) | 2.5340 | 2.5365 | -0.00251 | zero within resolution (bound 0.0254 fF) | zero within resolution at 0.001 ns (bound 0.0175 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0177 fF), 0.004 ns (bound 0.0177 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0189 fF), 0.025 ns (bound 0.0192 fF), 0.03 ns (bound 0.0194 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0199 fF), 0.05 ns (bound 0.0204 fF), 0.06 ns (bound 0.0209 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0253 fF), 0.4 ns (bound 0.0254 fF), 0.8 ns (bound 0.0254 fF), 1.5 ns (bound 0.0254 fF), 20 ns (bound 0.0254 fF) |
| buf_1 | A | fall | - | switching | 1.7143 | 1.7166 | -0.00225 | zero within resolution (bound 0.0172 fF) | 2.5336 | 2.5361 | -0.0025 | zero within resolution (bound 0.0253 fF) | zero within resolution at 0.001 ns (bound 0.0166 fF), 0.002 ns (bound 0.0169 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0172 fF), 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.018 fF), 0.035 ns (bound 0.0181 fF), 0.04 ns (bound 0.0182 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0185 fF), 0.1 ns (bound 0.019 fF), 0.2 ns (bound 0.0202 fF), 0.4 ns (bound 0.0223 fF), 1.5 ns (bound 0.0253 fF), 20 ns (bound 0.0253 fF); negative at 0.8 ns |
| nand2_1 | A | rise | B=0 | held | 1.8883 | 1.8828 | +0.00553 | zero within resolution (bound 0.0189 fF) | 1.7748 | 1.7747 | +9.72e-05 | zero within resolution (bound 0.0177 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0192 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.019 fF), 0.03 ns (bound 0.0189 fF), 0.035 ns (bound 0.0189 fF), 0.04 ns (bound 0.0188 fF), 0.05 ns (bound 0.0188 fF), 0.06 ns (bound 0.0187 fF), 0.1 ns (bound 0.0186 fF), 0.2 ns (bound 0.0184 fF), 0.4 ns (bound 0.0182 fF), 0.8 ns (bound 0.0181 fF), 1.5 ns (bound 0.018 fF), 20 ns (bound 0.0177 fF) |
| nand2_1 | A | rise | B=1 | switching | 2.0833 | 2.0442 | +0.0391 | positive | 2.7568 | 2.0362 | +0.721 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0206 fF); positive at 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.7246 | 1.7880 | -0.0633 | negative | 1.8351 | 1.8351 | -6.76e-05 | zero within resolution (bound 0.0184 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns; zero within resolution at 0.1 ns (bound 0.0182 fF), 0.2 ns (bound 0.0183 fF), 0.4 ns (bound 0.0183 fF), 0.8 ns (bound 0.0183 fF), 1.5 ns (bound 0.0183 fF), 20 ns (bound 0.0184 fF) |
| nand2_1 | A | fall | B=1 | switching | 2.0485 | 2.0839 | -0.0355 | negative | 2.7566 | 2.0974 | +0.659 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0209 fF), 0.025 ns (bound 0.021 fF), 0.03 ns (bound 0.021 fF), 0.035 ns (bound 0.021 fF), 0.04 ns (bound 0.021 fF), 0.05 ns (bound 0.0211 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.2459 | 2.2386 | +0.00731 | zero within resolution (bound 0.0224 fF) | 2.2495 | 2.2494 | +4.89e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.001 ns (bound 0.0218 fF), 0.002 ns (bound 0.0217 fF), 0.003 ns (bound 0.0217 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.0219 fF), 0.02 ns (bound 0.0222 fF), 0.025 ns (bound 0.0223 fF), 0.03 ns (bound 0.0224 fF), 0.035 ns (bound 0.0224 fF), 0.04 ns (bound 0.0224 fF), 0.05 ns (bound 0.0225 fF), 0.06 ns (bound 0.0225 fF), 0.1 ns (bound 0.0225 fF), 0.2 ns (bound 0.0225 fF), 0.4 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| nand2_1 | B | rise | A=1 | switching | 2.3099 | 2.3013 | +0.00868 | zero within resolution (bound 0.0231 fF) | 2.6650 | 2.3134 | +0.352 | positive | zero within resolution at 0.001 ns (bound 0.0216 fF), 0.002 ns (bound 0.0216 fF), 0.003 ns (bound 0.0216 fF), 0.004 ns (bound 0.0216 fF), 0.01 ns (bound 0.0221 fF), 0.02 ns (bound 0.0227 fF), 0.025 ns (bound 0.0229 fF), 0.03 ns (bound 0.023 fF), 0.035 ns (bound 0.0231 fF), 0.04 ns (bound 0.0231 fF), 0.05 ns (bound 0.0232 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 2.1057 | 2.1385 | -0.0328 | negative | 2.2271 | 2.2271 | -5.26e-05 | zero within resolution (bound 0.0223 fF) | zero within resolution at 0.001 ns (bound 0.0199 fF), 0.05 ns (bound 0.0219 fF), 0.06 ns (bound 0.022 fF), 0.1 ns (bound 0.022 fF), 0.2 ns (bound 0.0221 fF), 0.4 ns (bound 0.0221 fF), 0.8 ns (bound 0.0222 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF); negative at 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns |
| nand2_1 | B | fall | A=1 | switching | 2.0798 | 2.0988 | -0.019 | zero within resolution (bound 0.0209 fF) | 2.6131 | 2.1122 | +0.501 | positive | zero within resolution at 0.001 ns (bound 0.0199 fF), 0.002 ns (bound 0.0205 fF), 0.003 ns (bound 0.0208 fF), 0.004 ns (bound 0.0209 fF), 0.01 ns (bound 0.021 fF), 0.02 ns (bound 0.0211 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hdll, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 17.7308 | 16.1959 | +1.53 | positive | 19.9618 | 16.1225 | +3.84 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 13.7470 | 15.0331 | -1.29 | negative | 19.9567 | 15.3143 | +4.64 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns; zero within resolution at 0.03 ns (bound 0.152 fF), 0.035 ns (bound 0.153 fF), 0.04 ns (bound 0.153 fF); positive at 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=0 | switching | 1.9952 | 1.9702 | +0.025 | positive | 2.4958 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=0,S=1 | held | 1.6585 | 1.6800 | -0.0215 | negative | 1.6652 | 1.6637 | +0.00146 | zero within resolution (bound 0.0166 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns; zero within resolution at 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0168 fF), 20 ns (bound 0.0166 fF); positive at 0.2, 0.4, 0.8, 1.5 ns |
| mux2i_1 | A0 | rise | A1=1,S=0 | switching | 1.9948 | 1.9702 | +0.0246 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | rise | A1=1,S=1 | held | 1.3017 | 1.3710 | -0.0693 | negative | 1.3965 | 1.3967 | -0.00018 | zero within resolution (bound 0.014 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0139 fF), 0.8 ns (bound 0.0139 fF), 1.5 ns (bound 0.014 fF), 20 ns (bound 0.014 fF) |
| mux2i_1 | A0 | fall | A1=0,S=0 | switching | 1.6784 | 1.7028 | -0.0244 | negative | 2.4940 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=0,S=1 | held | 1.3671 | 1.4497 | -0.0827 | negative | 1.7193 | 1.7207 | -0.00144 | zero within resolution (bound 0.0172 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5 ns; zero within resolution at 20 ns (bound 0.0172 fF) |
| mux2i_1 | A0 | fall | A1=1,S=0 | switching | 1.6835 | 1.7028 | -0.0193 | negative | 2.4939 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.0178 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A0 | fall | A1=1,S=1 | held | 1.4453 | 1.4703 | -0.0249 | negative | 1.3607 | 1.3605 | +0.000199 | zero within resolution (bound 0.0136 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0149 fF), 0.025 ns (bound 0.0149 fF), 0.03 ns (bound 0.0149 fF), 0.035 ns (bound 0.0149 fF), 0.04 ns (bound 0.0149 fF), 0.05 ns (bound 0.0149 fF), 0.06 ns (bound 0.0149 fF), 0.1 ns (bound 0.0148 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0145 fF), 0.8 ns (bound 0.0143 fF), 1.5 ns (bound 0.0141 fF), 20 ns (bound 0.0136 fF) |
| mux2i_1 | A1 | rise | A0=0,S=0 | held | 1.6576 | 1.6793 | -0.0218 | negative | 1.6652 | 1.6637 | +0.00146 | zero within resolution (bound 0.0166 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns; zero within resolution at 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0168 fF), 20 ns (bound 0.0166 fF); positive at 0.2, 0.4, 0.8, 1.5 ns |
| mux2i_1 | A1 | rise | A0=0,S=1 | switching | 1.9953 | 1.9701 | +0.0252 | positive | 2.4958 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0196 fF), 0.02 ns (bound 0.0199 fF), 0.025 ns (bound 0.0199 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | rise | A0=1,S=0 | held | 1.3015 | 1.3709 | -0.0694 | negative | 1.3965 | 1.3967 | -0.00018 | zero within resolution (bound 0.014 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0139 fF), 0.8 ns (bound 0.0139 fF), 1.5 ns (bound 0.014 fF), 20 ns (bound 0.014 fF) |
| mux2i_1 | A1 | rise | A0=1,S=1 | switching | 1.9954 | 1.9701 | +0.0253 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=0,S=0 | held | 1.3678 | 1.4501 | -0.0823 | negative | 1.7193 | 1.7207 | -0.00144 | zero within resolution (bound 0.0172 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5 ns; zero within resolution at 20 ns (bound 0.0172 fF) |
| mux2i_1 | A1 | fall | A0=0,S=1 | switching | 1.6683 | 1.6924 | -0.0241 | negative | 2.4940 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | A1 | fall | A0=1,S=0 | held | 1.4453 | 1.4705 | -0.0252 | negative | 1.3607 | 1.3605 | +0.000199 | zero within resolution (bound 0.0136 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0149 fF), 0.025 ns (bound 0.0149 fF), 0.03 ns (bound 0.0149 fF), 0.035 ns (bound 0.0149 fF), 0.04 ns (bound 0.0149 fF), 0.05 ns (bound 0.0149 fF), 0.06 ns (bound 0.0149 fF), 0.1 ns (bound 0.0148 fF), 0.2 ns (bound 0.0147 fF), 0.4 ns (bound 0.0145 fF), 0.8 ns (bound 0.0143 fF), 1.5 ns (bound 0.0141 fF), 20 ns (bound 0.0136 fF) |
| mux2i_1 | A1 | fall | A0=1,S=1 | switching | 1.6724 | 1.6925 | -0.0201 | negative | 2.4939 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0176 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0177 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.0178 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=0,A1=0 | held | 4.2585 | 4.2690 | -0.0105 | zero within resolution (bound 0.0426 fF) | 4.6111 | 4.6110 | +0.000113 | zero within resolution (bound 0.0461 fF) | zero within resolution at 0.001 ns (bound 0.0357 fF), 0.002 ns (bound 0.037 fF), 0.003 ns (bound 0.0376 fF), 0.004 ns (bound 0.0381 fF), 0.01 ns (bound 0.0401 fF), 0.02 ns (bound 0.0418 fF), 0.025 ns (bound 0.0422 fF), 0.03 ns (bound 0.0424 fF), 0.035 ns (bound 0.0426 fF), 0.04 ns (bound 0.0428 fF), 0.05 ns (bound 0.0431 fF), 0.06 ns (bound 0.0434 fF), 0.1 ns (bound 0.0443 fF), 0.2 ns (bound 0.0461 fF), 0.4 ns (bound 0.0463 fF), 0.8 ns (bound 0.0462 fF), 1.5 ns (bound 0.0462 fF), 20 ns (bound 0.0461 fF) |
| mux2i_1 | S | rise | A0=0,A1=1 | switching | 4.3220 | 4.3361 | -0.0141 | zero within resolution (bound 0.0433 fF) | 4.8953 | 4.6772 | +0.218 | positive | zero within resolution at 0.001 ns (bound 0.0355 fF), 0.002 ns (bound 0.0369 fF), 0.003 ns (bound 0.0375 fF), 0.004 ns (bound 0.0381 fF), 0.01 ns (bound 0.0403 fF), 0.02 ns (bound 0.0423 fF), 0.025 ns (bound 0.0428 fF), 0.03 ns (bound 0.0431 fF), 0.035 ns (bound 0.0433 fF), 0.04 ns (bound 0.0435 fF), 0.05 ns (bound 0.0438 fF), 0.06 ns (bound 0.0441 fF), 0.1 ns (bound 0.0451 fF), 0.2 ns (bound 0.0469 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| mux2i_1 | S | rise | A0=1,A1=0 | switching | 4.1446 | 4.1443 | +0.000299 | zero within resolution (bound 0.0414 fF) | 4.5981 | 4.5981 | -8.04e-06 | zero within resolution (bound 0.046 fF) | zero within resolution at 0.001 ns (bound 0.0347 fF), 0.002 ns (bound 0.0358 fF), 0.003 ns (bound 0.0362 fF), 0.004 ns (bound 0.0366 fF), 0.01 ns (bound 0.0384 fF), 0.02 ns (bound 0.0403 fF), 0.025 ns (bound 0.0408 fF), 0.03 ns (bound 0.0412 fF), 0.035 ns (bound 0.0414 fF), 0.04 ns (bound 0.0417 fF), 0.05 ns (bound 0.0421 fF), 0.06 ns (bound 0.0424 fF), 0.1 ns (bound 0.0435 fF), 0.2 ns (bound 0.0455 fF), 0.4 ns (bound 0.0457 fF), 0.8 ns (bound 0.0457 fF), 1.5 ns (bound 0.0458 fF), 20 ns (bound 0.046 fF) |
| mux2i_1 | S | rise | A0=1,A1=1 | held | 4.1445 | 4.1474 | -0.00286 | zero within resolution (bound 0.0415 fF) | 4.5829 | 4.5829 | -8.29e-06 | zero within resolution (bound 0.0458 fF) | zero within resolution at 0.001 ns (bound 0.0351 fF), 0.002 ns (bound 0.0363 fF), 0.003 ns (bound 0.0369 fF), 0.004 ns (bound 0.0373 fF), 0.01 ns (bound 0.039 fF), 0.02 ns (bound 0.0406 fF), 0.025 ns (bound 0.041 fF), 0.03 ns (bound 0.0412 fF), 0.035 ns (bound 0.0415 fF), 0.04 ns (bound 0.0417 fF), 0.05 ns (bound 0.042 fF), 0.06 ns (bound 0.0424 fF), 0.1 ns (bound 0.0434 fF), 0.2 ns (bound 0.0453 fF), 0.4 ns (bound 0.0456 fF), 0.8 ns (bound 0.0456 fF), 1.5 ns (bound 0.0456 fF), 20 ns (bound 0.0458 fF) |
| mux2i_1 | S | fall | A0=0,A1=0 | held | 3.6241 | 3.6238 | +0.000341 | zero within resolution (bound 0.0362 fF) | 4.5805 | 4.5806 | -0.000124 | zero within resolution (bound 0.0458 fF) | zero within resolution at 0.001 ns (bound 0.0333 fF), 0.002 ns (bound 0.0349 fF), 0.003 ns (bound 0.0357 fF), 0.004 ns (bound 0.0362 fF), 0.01 ns (bound 0.0375 fF), 0.02 ns (bound 0.0383 fF), 0.025 ns (bound 0.0386 fF), 0.03 ns (bound 0.0388 fF), 0.035 ns (bound 0.0389 fF), 0.04 ns (bound 0.0391 fF), 0.05 ns (bound 0.0393 fF), 0.06 ns (bound 0.0395 fF), 0.1 ns (bound 0.0401 fF), 0.2 ns (bound 0.0412 fF), 0.4 ns (bound 0.0429 fF), 0.8 ns (bound 0.0455 fF), 1.5 ns (bound 0.0457 fF), 20 ns (bound 0.0458 fF) |
| mux2i_1 | S | fall | A0=0,A1=1 | switching | 3.6258 | 3.6318 | -0.00596 | zero within resolution (bound 0.0363 fF) | 4.8616 | 4.4972 | +0.364 | positive | zero within resolution at 0.001 ns (bound 0.0335 fF), 0.002 ns (bound 0.0351 fF), 0.003 ns (bound 0.0359 fF), 0.004 ns (bound 0.0363 fF), 0.01 ns (bound 0.0372 fF), 0.02 ns (bound 0.0377 fF), 0.025 ns (bound 0.0379 fF), 0.03 ns (bound 0.0381 fF), 0.035 ns (bound 0.0383 fF), 0.04 ns (bound 0.0384 fF), 0.05 ns (bound 0.0387 fF), 0.06 ns (bound 0.0389 fF), 0.1 ns (bound 0.0395 fF), 0.2 ns (bound 0.0407 fF), 0.4 ns (bound 0.0425 fF); positive at 0.8, 1.5, 20 ns |
| mux2i_1 | S | fall | A0=1,A1=0 | switching | 3.5666 | 3.5666 | +2.57e-05 | zero within resolution (bound 0.0357 fF) | 4.5864 | 4.5864 | -1.64e-05 | zero within resolution (bound 0.0459 fF) | zero within resolution at 0.001 ns (bound 0.033 fF), 0.002 ns (bound 0.0345 fF), 0.003 ns (bound 0.0352 fF), 0.004 ns (bound 0.0357 fF), 0.01 ns (bound 0.0367 fF), 0.02 ns (bound 0.0373 fF), 0.025 ns (bound 0.0375 fF), 0.03 ns (bound 0.0377 fF), 0.035 ns (bound 0.0379 fF), 0.04 ns (bound 0.0381 fF), 0.05 ns (bound 0.0384 fF), 0.06 ns (bound 0.0387 fF), 0.1 ns (bound 0.0397 fF), 0.2 ns (bound 0.0411 fF), 0.4 ns (bound 0.0427 fF), 0.8 ns (bound 0.0454 fF), 1.5 ns (bound 0.0457 fF), 20 ns (bound 0.0459 fF) |
| mux2i_1 | S | fall | A0=1,A1=1 | held | 3.6423 | 3.6489 | -0.00655 | zero within resolution (bound 0.0365 fF) | 4.5993 | 4.5993 | +9.91e-06 | zero within resolution (bound 0.046 fF) | zero within resolution at 0.001 ns (bound 0.0337 fF), 0.002 ns (bound 0.0353 fF), 0.003 ns (bound 0.036 fF), 0.004 ns (bound 0.0365 fF), 0.01 ns (bound 0.0373 fF), 0.02 ns (bound 0.0378 fF), 0.025 ns (bound 0.038 fF), 0.03 ns (bound 0.0382 fF), 0.035 ns (bound 0.0384 fF), 0.04 ns (bound 0.0386 fF), 0.05 ns (bound 0.0389 fF), 0.06 ns (bound 0.0391 fF), 0.1 ns (bound 0.04 fF), 0.2 ns (bound 0.0414 fF), 0.4 ns (bound 0.0432 fF), 0.8 ns (bound 0.0457 fF), 1.5 ns (bound 0.0459 fF), 20 ns (bound 0.046 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=0 | held | 1.7769 | 1.7872 | -0.0103 | zero within resolution (bound 0.0178 fF) | 1.6749 | 1.6748 | +9.14e-05 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.0176 fF), 0.002 ns (bound 0.0182 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0184 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.018 fF), 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0177 fF), 0.06 ns (bound 0.0177 fF), 0.1 ns (bound 0.0175 fF), 0.2 ns (bound 0.0174 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=0,B2=1 | held | 1.7821 | 1.7924 | -0.0103 | zero within resolution (bound 0.0179 fF) | 1.6749 | 1.6748 | +8.4e-05 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.018 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0181 fF), 0.025 ns (bound 0.018 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0179 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0177 fF), 0.06 ns (bound 0.0177 fF), 0.1 ns (bound 0.0175 fF), 0.2 ns (bound 0.0174 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=0 | held | 1.7821 | 1.7924 | -0.0103 | zero within resolution (bound 0.0179 fF) | 1.6749 | 1.6748 | +8.4e-05 | zero within resolution (bound 0.0167 fF) | zero within resolution at 0.001 ns (bound 0.0173 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.018 fF), 0.004 ns (bound 0.0181 fF), 0.01 ns (bound 0.0182 fF), 0.02 ns (bound 0.0181 fF), 0.025 ns (bound 0.018 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0179 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0177 fF), 0.06 ns (bound 0.0177 fF), 0.1 ns (bound 0.0175 fF), 0.2 ns (bound 0.0174 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| a22oi_1 | A1 | rise | A2=0,B1=1,B2=1 | held | 2.0691 | 2.1284 | -0.0593 | negative | 2.1138 | 2.1140 | -0.000159 | zero within resolution (bound 0.0211 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0211 fF), 0.4 ns (bound 0.0211 fF), 0.8 ns (bound 0.0211 fF), 1.5 ns (bound 0.0211 fF), 20 ns (bound 0.0211 fF) |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=0 | switching | 1.9553 | 1.9595 | -0.00418 | zero within resolution (bound 0.0196 fF) | 2.4449 | 1.9241 | +0.521 | positive | zero within resolution at 0.001 ns (bound 0.0182 fF), 0.002 ns (bound 0.019 fF), 0.003 ns (bound 0.0193 fF), 0.004 ns (bound 0.0194 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0196 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0195 fF); negative at 0.01 ns; positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=0,B2=1 | switching | 1.9596 | 1.9655 | -0.00586 | zero within resolution (bound 0.0196 fF) | 2.4428 | 1.9241 | +0.519 | positive | zero within resolution at 0.001 ns (bound 0.0177 fF), 0.002 ns (bound 0.0185 fF), 0.003 ns (bound 0.0188 fF), 0.004 ns (bound 0.019 fF), 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0196 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0196 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=0 | switching | 1.9596 | 1.9655 | -0.00586 | zero within resolution (bound 0.0196 fF) | 2.4428 | 1.9241 | +0.519 | positive | zero within resolution at 0.001 ns (bound 0.0177 fF), 0.002 ns (bound 0.0185 fF), 0.003 ns (bound 0.0188 fF), 0.004 ns (bound 0.019 fF), 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0196 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0196 fF), 0.05 ns (bound 0.0196 fF), 0.06 ns (bound 0.0196 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | rise | A2=1,B1=1,B2=1 | held | 2.0294 | 2.0481 | -0.0187 | zero within resolution (bound 0.0204 fF) | 2.0920 | 2.0921 | -3.84e-05 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025 ns; zero within resolution at 0.03 ns (bound 0.0203 fF), 0.035 ns (bound 0.0204 fF), 0.04 ns (bound 0.0204 fF), 0.05 ns (bound 0.0205 fF), 0.06 ns (bound 0.0205 fF), 0.1 ns (bound 0.0206 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0208 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=0 | held | 1.5615 | 1.5666 | -0.00507 | zero within resolution (bound 0.0156 fF) | 1.7149 | 1.7150 | -6.74e-05 | zero within resolution (bound 0.0171 fF) | zero within resolution at 0.001 ns (bound 0.014 fF), 0.002 ns (bound 0.0149 fF), 0.003 ns (bound 0.0154 fF), 0.004 ns (bound 0.0156 fF), 0.01 ns (bound 0.0162 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0166 fF), 0.1 ns (bound 0.017 fF), 0.2 ns (bound 0.017 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF); negative at 0.03, 0.035, 0.04, 0.05, 0.06 ns |
| a22oi_1 | A1 | fall | A2=0,B1=0,B2=1 | held | 1.5472 | 1.5521 | -0.00489 | zero within resolution (bound 0.0155 fF) | 1.7149 | 1.7150 | -5.24e-05 | zero within resolution (bound 0.0171 fF) | zero within resolution at 0.001 ns (bound 0.0139 fF), 0.002 ns (bound 0.0148 fF), 0.003 ns (bound 0.0153 fF), 0.004 ns (bound 0.0155 fF), 0.01 ns (bound 0.0161 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0166 fF), 0.035 ns (bound 0.0166 fF), 0.04 ns (bound 0.0167 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0169 fF), 0.2 ns (bound 0.017 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=0 | held | 1.5472 | 1.5521 | -0.00489 | zero within resolution (bound 0.0155 fF) | 1.7149 | 1.7150 | -5.24e-05 | zero within resolution (bound 0.0171 fF) | zero within resolution at 0.001 ns (bound 0.0139 fF), 0.002 ns (bound 0.0148 fF), 0.003 ns (bound 0.0153 fF), 0.004 ns (bound 0.0155 fF), 0.01 ns (bound 0.0161 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0166 fF), 0.035 ns (bound 0.0166 fF), 0.04 ns (bound 0.0167 fF), 0.05 ns (bound 0.0168 fF), 0.06 ns (bound 0.0168 fF), 0.1 ns (bound 0.0169 fF), 0.2 ns (bound 0.017 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | A1 | fall | A2=0,B1=1,B2=1 | held | 1.8305 | 1.8441 | -0.0136 | zero within resolution (bound 0.0184 fF) | 2.0862 | 2.0860 | +0.000151 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0165 fF), 0.002 ns (bound 0.0175 fF), 0.003 ns (bound 0.0181 fF), 0.004 ns (bound 0.0184 fF), 0.01 ns (bound 0.0191 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF), 0.035 ns (bound 0.0199 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.0202 fF), 0.06 ns (bound 0.0202 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=0 | switching | 1.8498 | 1.8590 | -0.00914 | zero within resolution (bound 0.0185 fF) | 2.4655 | 1.9833 | +0.482 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0178 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0185 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0194 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0198 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=0,B2=1 | switching | 1.8497 | 1.8589 | -0.00916 | zero within resolution (bound 0.0185 fF) | 2.4643 | 1.9991 | +0.465 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0178 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0185 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0194 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0199 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=0 | switching | 1.8521 | 1.8589 | -0.0068 | zero within resolution (bound 0.0186 fF) | 2.4643 | 1.9991 | +0.465 | positive | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0186 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0194 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0199 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A1 | fall | A2=1,B1=1,B2=1 | held | 1.8818 | 1.8881 | -0.0063 | zero within resolution (bound 0.0188 fF) | 2.1026 | 2.1025 | +4.01e-05 | zero within resolution (bound 0.021 fF) | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0181 fF), 0.003 ns (bound 0.0186 fF), 0.004 ns (bound 0.0188 fF), 0.01 ns (bound 0.0193 fF), 0.02 ns (bound 0.0195 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0196 fF), 0.035 ns (bound 0.0197 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0198 fF), 0.06 ns (bound 0.02 fF), 0.1 ns (bound 0.0203 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0209 fF), 0.8 ns (bound 0.021 fF), 1.5 ns (bound 0.021 fF), 20 ns (bound 0.021 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=0 | held | 2.1163 | 2.1188 | -0.00246 | zero within resolution (bound 0.0212 fF) | 2.1158 | 2.1157 | +4.29e-05 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.019 fF), 0.002 ns (bound 0.0199 fF), 0.003 ns (bound 0.0201 fF), 0.004 ns (bound 0.0202 fF), 0.01 ns (bound 0.0206 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0211 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF), 0.05 ns (bound 0.0212 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0212 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=0,B2=1 | held | 2.1219 | 2.1240 | -0.00204 | zero within resolution (bound 0.0212 fF) | 2.1158 | 2.1157 | +2.91e-05 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0187 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0198 fF), 0.004 ns (bound 0.02 fF), 0.01 ns (bound 0.0206 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.1 ns (bound 0.0212 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=0 | held | 2.1219 | 2.1240 | -0.00204 | zero within resolution (bound 0.0212 fF) | 2.1158 | 2.1157 | +2.91e-05 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0187 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0198 fF), 0.004 ns (bound 0.02 fF), 0.01 ns (bound 0.0206 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0212 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.1 ns (bound 0.0212 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| a22oi_1 | A2 | rise | A1=0,B1=1,B2=1 | held | 2.1284 | 2.1284 | +3.39e-08 | zero within resolution (bound 0.0213 fF) | 2.1140 | 2.1140 | +1.34e-09 | zero within resolution (bound 0.0211 fF) | zero within resolution at 0.001 ns (bound 0.0183 fF), 0.002 ns (bound 0.019 fF), 0.003 ns (bound 0.0193 fF), 0.004 ns (bound 0.0195 fF), 0.01 ns (bound 0.0203 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0212 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0213 fF), 0.04 ns (bound 0.0213 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.1 ns (bound 0.0213 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0211 fF), 20 ns (bound 0.0211 fF) |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=0 | switching | 2.1807 | 2.1907 | -0.01 | zero within resolution (bound 0.0219 fF) | 2.4011 | 2.1820 | +0.219 | positive | zero within resolution at 0.001 ns (bound 0.0186 fF), 0.002 ns (bound 0.0194 fF), 0.003 ns (bound 0.0197 fF), 0.004 ns (bound 0.0199 fF), 0.01 ns (bound 0.0208 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0218 fF), 0.035 ns (bound 0.0219 fF), 0.04 ns (bound 0.0219 fF), 0.05 ns (bound 0.0219 fF), 0.06 ns (bound 0.0219 fF), 0.1 ns (bound 0.0219 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=0,B2=1 | switching | 2.1847 | 2.1966 | -0.012 | zero within resolution (bound 0.0219 fF) | 2.3991 | 2.1820 | +0.217 | positive | zero within resolution at 0.001 ns (bound 0.0182 fF), 0.002 ns (bound 0.0189 fF), 0.003 ns (bound 0.0192 fF), 0.004 ns (bound 0.0195 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0218 fF), 0.035 ns (bound 0.0219 fF), 0.04 ns (bound 0.0219 fF), 0.05 ns (bound 0.022 fF), 0.06 ns (bound 0.022 fF), 0.1 ns (bound 0.022 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=0 | switching | 2.1847 | 2.1966 | -0.012 | zero within resolution (bound 0.0219 fF) | 2.3991 | 2.1820 | +0.217 | positive | zero within resolution at 0.001 ns (bound 0.0182 fF), 0.002 ns (bound 0.0189 fF), 0.003 ns (bound 0.0192 fF), 0.004 ns (bound 0.0195 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0218 fF), 0.035 ns (bound 0.0219 fF), 0.04 ns (bound 0.0219 fF), 0.05 ns (bound 0.022 fF), 0.06 ns (bound 0.022 fF), 0.1 ns (bound 0.022 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | rise | A1=1,B1=1,B2=1 | held | 2.0435 | 2.0481 | -0.00454 | zero within resolution (bound 0.0205 fF) | 2.0921 | 2.0921 | +5.64e-07 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0182 fF), 0.002 ns (bound 0.0189 fF), 0.003 ns (bound 0.0191 fF), 0.004 ns (bound 0.0193 fF), 0.01 ns (bound 0.0199 fF), 0.02 ns (bound 0.0202 fF), 0.025 ns (bound 0.0203 fF), 0.03 ns (bound 0.0204 fF), 0.035 ns (bound 0.0205 fF), 0.04 ns (bound 0.0205 fF), 0.05 ns (bound 0.0205 fF), 0.06 ns (bound 0.0206 fF), 0.1 ns (bound 0.0206 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0208 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=0 | held | 1.8820 | 1.8817 | +0.000255 | zero within resolution (bound 0.0188 fF) | 2.0860 | 2.0861 | -4.66e-05 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0185 fF), 0.004 ns (bound 0.0188 fF), 0.01 ns (bound 0.0196 fF), 0.02 ns (bound 0.02 fF), 0.025 ns (bound 0.0201 fF), 0.03 ns (bound 0.0201 fF), 0.035 ns (bound 0.0202 fF), 0.04 ns (bound 0.0202 fF), 0.05 ns (bound 0.0203 fF), 0.06 ns (bound 0.0203 fF), 0.1 ns (bound 0.0205 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=0,B2=1 | held | 1.8673 | 1.8672 | +0.000113 | zero within resolution (bound 0.0187 fF) | 2.0860 | 2.0861 | -3.16e-05 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0167 fF), 0.002 ns (bound 0.0178 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0187 fF), 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0199 fF), 0.025 ns (bound 0.02 fF), 0.03 ns (bound 0.02 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.0202 fF), 0.05 ns (bound 0.0202 fF), 0.06 ns (bound 0.0203 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=0 | held | 1.8673 | 1.8672 | +0.000113 | zero within resolution (bound 0.0187 fF) | 2.0860 | 2.0861 | -3.16e-05 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0167 fF), 0.002 ns (bound 0.0178 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0187 fF), 0.01 ns (bound 0.0195 fF), 0.02 ns (bound 0.0199 fF), 0.025 ns (bound 0.02 fF), 0.03 ns (bound 0.02 fF), 0.035 ns (bound 0.0201 fF), 0.04 ns (bound 0.0202 fF), 0.05 ns (bound 0.0202 fF), 0.06 ns (bound 0.0203 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=0,B1=1,B2=1 | held | 1.8441 | 1.8441 | +2.56e-07 | zero within resolution (bound 0.0184 fF) | 2.0860 | 2.0860 | +5.26e-12 | zero within resolution (bound 0.0209 fF) | zero within resolution at 0.001 ns (bound 0.0166 fF), 0.002 ns (bound 0.0176 fF), 0.003 ns (bound 0.0181 fF), 0.004 ns (bound 0.0184 fF), 0.01 ns (bound 0.0192 fF), 0.02 ns (bound 0.0196 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF), 0.035 ns (bound 0.0199 fF), 0.04 ns (bound 0.02 fF), 0.05 ns (bound 0.0201 fF), 0.06 ns (bound 0.0202 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0205 fF), 0.4 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=0 | switching | 1.8530 | 1.8590 | -0.00594 | zero within resolution (bound 0.0186 fF) | 2.3648 | 1.9833 | +0.381 | positive | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0186 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0193 fF), 0.1 ns (bound 0.0195 fF), 0.2 ns (bound 0.0198 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=0,B2=1 | switching | 1.8529 | 1.8589 | -0.00597 | zero within resolution (bound 0.0186 fF) | 2.3636 | 1.9991 | +0.364 | positive | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0186 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0193 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0199 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=0 | switching | 1.8535 | 1.8589 | -0.00537 | zero within resolution (bound 0.0186 fF) | 2.3636 | 1.9991 | +0.364 | positive | zero within resolution at 0.001 ns (bound 0.0169 fF), 0.002 ns (bound 0.0179 fF), 0.003 ns (bound 0.0183 fF), 0.004 ns (bound 0.0186 fF), 0.01 ns (bound 0.0189 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0193 fF), 0.06 ns (bound 0.0193 fF), 0.1 ns (bound 0.0196 fF), 0.2 ns (bound 0.0199 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | A2 | fall | A1=1,B1=1,B2=1 | held | 1.8828 | 1.8881 | -0.00534 | zero within resolution (bound 0.0189 fF) | 2.1025 | 2.1025 | +2.04e-06 | zero within resolution (bound 0.021 fF) | zero within resolution at 0.001 ns (bound 0.0171 fF), 0.002 ns (bound 0.0182 fF), 0.003 ns (bound 0.0186 fF), 0.004 ns (bound 0.0189 fF), 0.01 ns (bound 0.0192 fF), 0.02 ns (bound 0.0194 fF), 0.025 ns (bound 0.0195 fF), 0.03 ns (bound 0.0195 fF), 0.035 ns (bound 0.0196 fF), 0.04 ns (bound 0.0197 fF), 0.05 ns (bound 0.0198 fF), 0.06 ns (bound 0.0199 fF), 0.1 ns (bound 0.0203 fF), 0.2 ns (bound 0.0207 fF), 0.4 ns (bound 0.0209 fF), 0.8 ns (bound 0.021 fF), 1.5 ns (bound 0.021 fF), 20 ns (bound 0.021 fF) |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=0 | held | 1.7810 | 1.7872 | -0.00623 | zero within resolution (bound 0.0178 fF) | 1.6752 | 1.6748 | +0.000453 | zero within resolution (bound 0.0167 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.0179 fF), 0.03 ns (bound 0.0179 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0177 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B1 | rise | A1=0,A2=0,B2=1 | switching | 1.9848 | 1.9595 | +0.0253 | positive | 2.4955 | 1.9241 | +0.571 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0197 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=0 | held | 1.7756 | 1.7924 | -0.0168 | zero within resolution (bound 0.0178 fF) | 1.6756 | 1.6748 | +0.000803 | zero within resolution (bound 0.0168 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03 ns; zero within resolution at 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0177 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0168 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| a22oi_1 | B1 | rise | A1=0,A2=1,B2=1 | switching | 1.9883 | 1.9655 | +0.0228 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=0 | held | 1.7756 | 1.7924 | -0.0168 | zero within resolution (bound 0.0178 fF) | 1.6756 | 1.6748 | +0.000803 | zero within resolution (bound 0.0168 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03 ns; zero within resolution at 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0177 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0168 fF); positive at 0.1, 0.2, 0.4, 0.8 ns |
| a22oi_1 | B1 | rise | A1=1,A2=0,B2=1 | switching | 1.9883 | 1.9655 | +0.0228 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0197 fF), 0.025 ns (bound 0.0197 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=0 | held | 1.3077 | 1.3769 | -0.0692 | negative | 1.4026 | 1.4027 | -0.00018 | zero within resolution (bound 0.014 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.014 fF), 0.8 ns (bound 0.014 fF), 1.5 ns (bound 0.014 fF), 20 ns (bound 0.014 fF) |
| a22oi_1 | B1 | rise | A1=1,A2=1,B2=1 | held | 1.3557 | 1.3801 | -0.0244 | negative | 1.3874 | 1.3874 | -4.22e-05 | zero within resolution (bound 0.0139 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns; zero within resolution at 0.1 ns (bound 0.0138 fF), 0.2 ns (bound 0.0138 fF), 0.4 ns (bound 0.0139 fF), 0.8 ns (bound 0.0139 fF), 1.5 ns (bound 0.0139 fF), 20 ns (bound 0.0139 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=0 | held | 1.4926 | 1.5666 | -0.0739 | negative | 1.7146 | 1.7150 | -0.000414 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=0,B2=1 | switching | 1.7510 | 1.7767 | -0.0257 | negative | 2.4943 | 1.8203 | +0.674 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0182 fF), 0.025 ns (bound 0.0182 fF), 0.03 ns (bound 0.0183 fF), 0.035 ns (bound 0.0183 fF), 0.04 ns (bound 0.0183 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0183 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=0 | held | 1.4766 | 1.5521 | -0.0755 | negative | 1.7142 | 1.7150 | -0.000746 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | B1 | fall | A1=0,A2=1,B2=1 | switching | 1.7152 | 1.7402 | -0.025 | negative | 2.4939 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0179 fF), 0.06 ns (bound 0.0179 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=0 | held | 1.4766 | 1.5521 | -0.0755 | negative | 1.7142 | 1.7150 | -0.000746 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8 ns; zero within resolution at 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| a22oi_1 | B1 | fall | A1=1,A2=0,B2=1 | switching | 1.7204 | 1.7402 | -0.0198 | negative | 2.4939 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0179 fF), 0.05 ns (bound 0.0179 fF), 0.06 ns (bound 0.0179 fF), 0.1 ns (bound 0.0179 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=0 | held | 1.2971 | 1.3187 | -0.0216 | negative | 1.3743 | 1.3741 | +0.00017 | zero within resolution (bound 0.0137 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0134 fF), 0.025 ns (bound 0.0134 fF), 0.03 ns (bound 0.0134 fF), 0.035 ns (bound 0.0135 fF), 0.04 ns (bound 0.0135 fF), 0.05 ns (bound 0.0135 fF), 0.06 ns (bound 0.0135 fF), 0.2 ns (bound 0.0136 fF), 0.4 ns (bound 0.0136 fF), 0.8 ns (bound 0.0136 fF), 1.5 ns (bound 0.0137 fF), 20 ns (bound 0.0137 fF); positive at 0.1 ns |
| a22oi_1 | B1 | fall | A1=1,A2=1,B2=1 | held | 1.6458 | 1.6636 | -0.0177 | negative | 1.3840 | 1.3839 | +9.21e-05 | zero within resolution (bound 0.0138 fF) | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0166 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0165 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0164 fF), 0.04 ns (bound 0.0163 fF), 0.05 ns (bound 0.0162 fF), 0.06 ns (bound 0.0162 fF), 0.1 ns (bound 0.0159 fF), 0.2 ns (bound 0.0155 fF), 0.4 ns (bound 0.0151 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0138 fF) |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=0 | held | 2.1267 | 2.1188 | +0.00788 | zero within resolution (bound 0.0212 fF) | 2.1160 | 2.1157 | +0.00034 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0189 fF), 0.002 ns (bound 0.0198 fF), 0.003 ns (bound 0.02 fF), 0.004 ns (bound 0.0202 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0213 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF); positive at 0.1, 0.2 ns |
| a22oi_1 | B2 | rise | A1=0,A2=0,B1=1 | switching | 2.1951 | 2.1907 | +0.00447 | zero within resolution (bound 0.0219 fF) | 2.4517 | 2.1820 | +0.27 | positive | zero within resolution at 0.001 ns (bound 0.0185 fF), 0.002 ns (bound 0.0193 fF), 0.003 ns (bound 0.0197 fF), 0.004 ns (bound 0.0199 fF), 0.01 ns (bound 0.0208 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0217 fF), 0.03 ns (bound 0.0218 fF), 0.035 ns (bound 0.0219 fF), 0.04 ns (bound 0.022 fF), 0.05 ns (bound 0.022 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=0 | held | 2.1259 | 2.1240 | +0.00196 | zero within resolution (bound 0.0212 fF) | 2.1163 | 2.1157 | +0.000619 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0187 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0198 fF), 0.004 ns (bound 0.0199 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0213 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B2 | rise | A1=0,A2=1,B1=1 | switching | 2.2024 | 2.1966 | +0.00575 | zero within resolution (bound 0.022 fF) | 2.4520 | 2.1820 | +0.27 | positive | zero within resolution at 0.001 ns (bound 0.0181 fF), 0.002 ns (bound 0.0188 fF), 0.003 ns (bound 0.0192 fF), 0.004 ns (bound 0.0194 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0218 fF), 0.03 ns (bound 0.0219 fF), 0.035 ns (bound 0.022 fF), 0.04 ns (bound 0.0221 fF), 0.05 ns (bound 0.0221 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=0 | held | 2.1259 | 2.1240 | +0.00196 | zero within resolution (bound 0.0212 fF) | 2.1163 | 2.1157 | +0.000619 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0187 fF), 0.002 ns (bound 0.0195 fF), 0.003 ns (bound 0.0198 fF), 0.004 ns (bound 0.0199 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.021 fF), 0.025 ns (bound 0.0211 fF), 0.03 ns (bound 0.0212 fF), 0.035 ns (bound 0.0212 fF), 0.04 ns (bound 0.0213 fF), 0.05 ns (bound 0.0213 fF), 0.06 ns (bound 0.0213 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF); positive at 0.1, 0.2, 0.4 ns |
| a22oi_1 | B2 | rise | A1=1,A2=0,B1=1 | switching | 2.2024 | 2.1966 | +0.00575 | zero within resolution (bound 0.022 fF) | 2.4520 | 2.1820 | +0.27 | positive | zero within resolution at 0.001 ns (bound 0.0181 fF), 0.002 ns (bound 0.0188 fF), 0.003 ns (bound 0.0192 fF), 0.004 ns (bound 0.0194 fF), 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0215 fF), 0.025 ns (bound 0.0218 fF), 0.03 ns (bound 0.0219 fF), 0.035 ns (bound 0.022 fF), 0.04 ns (bound 0.0221 fF), 0.05 ns (bound 0.0221 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=0 | held | 1.3767 | 1.3769 | -0.000263 | zero within resolution (bound 0.0138 fF) | 1.4027 | 1.4027 | +4.43e-08 | zero within resolution (bound 0.014 fF) | zero within resolution at 0.001 ns (bound 0.012 fF), 0.002 ns (bound 0.0122 fF), 0.003 ns (bound 0.0123 fF), 0.004 ns (bound 0.0124 fF), 0.01 ns (bound 0.0129 fF), 0.02 ns (bound 0.0134 fF), 0.025 ns (bound 0.0136 fF), 0.03 ns (bound 0.0137 fF), 0.035 ns (bound 0.0138 fF), 0.04 ns (bound 0.0138 fF), 0.05 ns (bound 0.0139 fF), 0.06 ns (bound 0.0139 fF), 0.1 ns (bound 0.014 fF), 0.2 ns (bound 0.014 fF), 0.4 ns (bound 0.014 fF), 0.8 ns (bound 0.014 fF), 1.5 ns (bound 0.014 fF), 20 ns (bound 0.014 fF) |
| a22oi_1 | B2 | rise | A1=1,A2=1,B1=1 | held | 1.3730 | 1.3801 | -0.00713 | zero within resolution (bound 0.0138 fF) | 1.3874 | 1.3874 | +3.06e-06 | zero within resolution (bound 0.0139 fF) | zero within resolution at 0.001 ns (bound 0.0124 fF), 0.002 ns (bound 0.0128 fF), 0.003 ns (bound 0.013 fF), 0.004 ns (bound 0.0131 fF), 0.01 ns (bound 0.0135 fF), 0.02 ns (bound 0.0137 fF), 0.025 ns (bound 0.0137 fF), 0.03 ns (bound 0.0137 fF), 0.035 ns (bound 0.0138 fF), 0.04 ns (bound 0.0138 fF), 0.05 ns (bound 0.0138 fF), 0.06 ns (bound 0.0138 fF), 0.1 ns (bound 0.0138 fF), 0.2 ns (bound 0.0139 fF), 0.4 ns (bound 0.0139 fF), 0.8 ns (bound 0.0139 fF), 1.5 ns (bound 0.0139 fF), 20 ns (bound 0.0139 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=0 | held | 1.8398 | 1.8817 | -0.0419 | negative | 2.0857 | 2.0861 | -0.000339 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2 ns; zero within resolution at 0.4 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=0,B1=1 | switching | 1.7602 | 1.7767 | -0.0165 | zero within resolution (bound 0.0177 fF) | 2.3936 | 1.8203 | +0.573 | positive | zero within resolution at 0.001 ns (bound 0.0162 fF), 0.002 ns (bound 0.0171 fF), 0.003 ns (bound 0.0175 fF), 0.004 ns (bound 0.0177 fF), 0.02 ns (bound 0.0182 fF), 0.025 ns (bound 0.0182 fF), 0.03 ns (bound 0.0182 fF), 0.035 ns (bound 0.0182 fF), 0.04 ns (bound 0.0182 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0183 fF), 0.1 ns (bound 0.0183 fF); negative at 0.01 ns; positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=0 | held | 1.8247 | 1.8672 | -0.0425 | negative | 2.0854 | 2.0861 | -0.000617 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0206 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | B2 | fall | A1=0,A2=1,B1=1 | switching | 1.7241 | 1.7402 | -0.0161 | zero within resolution (bound 0.0173 fF) | 2.3933 | 1.7659 | +0.627 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0171 fF), 0.004 ns (bound 0.0173 fF), 0.02 ns (bound 0.0177 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.0178 fF); negative at 0.01 ns; positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=0 | held | 1.8247 | 1.8672 | -0.0425 | negative | 2.0854 | 2.0861 | -0.000617 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4 ns; zero within resolution at 0.8 ns (bound 0.0206 fF), 1.5 ns (bound 0.0207 fF), 20 ns (bound 0.0209 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=0,B1=1 | switching | 1.7258 | 1.7402 | -0.0144 | zero within resolution (bound 0.0173 fF) | 2.3932 | 1.7659 | +0.627 | positive | zero within resolution at 0.001 ns (bound 0.016 fF), 0.002 ns (bound 0.0168 fF), 0.003 ns (bound 0.0172 fF), 0.004 ns (bound 0.0173 fF), 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.0177 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0178 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF), 0.1 ns (bound 0.0178 fF); positive at 0.2, 0.4, 0.8, 1.5, 20 ns |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=0 | held | 1.3181 | 1.3187 | -0.000676 | zero within resolution (bound 0.0132 fF) | 1.3741 | 1.3741 | -5.94e-08 | zero within resolution (bound 0.0137 fF) | zero within resolution at 0.001 ns (bound 0.0128 fF), 0.002 ns (bound 0.013 fF), 0.003 ns (bound 0.0131 fF), 0.004 ns (bound 0.0132 fF), 0.01 ns (bound 0.0134 fF), 0.02 ns (bound 0.0134 fF), 0.025 ns (bound 0.0134 fF), 0.03 ns (bound 0.0134 fF), 0.035 ns (bound 0.0134 fF), 0.04 ns (bound 0.0134 fF), 0.05 ns (bound 0.0135 fF), 0.06 ns (bound 0.0135 fF), 0.1 ns (bound 0.0135 fF), 0.2 ns (bound 0.0135 fF), 0.4 ns (bound 0.0136 fF), 0.8 ns (bound 0.0136 fF), 1.5 ns (bound 0.0136 fF), 20 ns (bound 0.0137 fF) |
| a22oi_1 | B2 | fall | A1=1,A2=1,B1=1 | held | 1.6501 | 1.6636 | -0.0135 | zero within resolution (bound 0.0166 fF) | 1.3840 | 1.3839 | +4.36e-05 | zero within resolution (bound 0.0138 fF) | zero within resolution at 0.001 ns (bound 0.0157 fF), 0.002 ns (bound 0.0162 fF), 0.003 ns (bound 0.0165 fF), 0.004 ns (bound 0.0166 fF), 0.01 ns (bound 0.0166 fF), 0.02 ns (bound 0.0165 fF), 0.025 ns (bound 0.0164 fF), 0.03 ns (bound 0.0164 fF), 0.035 ns (bound 0.0163 fF), 0.04 ns (bound 0.0163 fF), 0.05 ns (bound 0.0162 fF), 0.06 ns (bound 0.0161 fF), 0.1 ns (bound 0.0159 fF), 0.2 ns (bound 0.0155 fF), 0.4 ns (bound 0.0151 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0138 fF) |
| xor2_1 | A | rise | B=0 | switching | 4.2101 | 4.2096 | +0.000459 | zero within resolution (bound 0.0421 fF) | 4.5579 | 4.5835 | -0.0256 | zero within resolution (bound 0.0457 fF) | zero within resolution at 0.001 ns (bound 0.036 fF), 0.002 ns (bound 0.0375 fF), 0.003 ns (bound 0.0382 fF), 0.004 ns (bound 0.0387 fF), 0.01 ns (bound 0.0403 fF), 0.02 ns (bound 0.0415 fF), 0.025 ns (bound 0.0417 fF), 0.03 ns (bound 0.042 fF), 0.035 ns (bound 0.0421 fF), 0.04 ns (bound 0.0422 fF), 0.05 ns (bound 0.0424 fF), 0.06 ns (bound 0.0425 fF), 0.1 ns (bound 0.043 fF), 0.2 ns (bound 0.0446 fF), 0.4 ns (bound 0.0458 fF), 0.8 ns (bound 0.0457 fF), 1.5 ns (bound 0.0457 fF), 20 ns (bound 0.0457 fF) |
| xor2_1 | A | rise | B=1 | switching | 4.2015 | 4.2152 | -0.0137 | zero within resolution (bound 0.0421 fF) | 4.4872 | 4.2697 | +0.217 | positive | zero within resolution at 0.001 ns (bound 0.0346 fF), 0.002 ns (bound 0.0361 fF), 0.003 ns (bound 0.0369 fF), 0.004 ns (bound 0.0375 fF), 0.01 ns (bound 0.0398 fF), 0.02 ns (bound 0.0414 fF), 0.025 ns (bound 0.0418 fF), 0.03 ns (bound 0.042 fF), 0.035 ns (bound 0.0421 fF), 0.04 ns (bound 0.0422 fF), 0.05 ns (bound 0.0422 fF), 0.06 ns (bound 0.0423 fF), 0.1 ns (bound 0.0424 fF), 0.2 ns (bound 0.0425 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | A | fall | B=0 | switching | 3.6451 | 3.6489 | -0.00372 | zero within resolution (bound 0.0365 fF) | 4.5537 | 4.5537 | +4.28e-06 | zero within resolution (bound 0.0455 fF) | zero within resolution at 0.001 ns (bound 0.0336 fF), 0.002 ns (bound 0.0352 fF), 0.003 ns (bound 0.036 fF), 0.004 ns (bound 0.0365 fF), 0.01 ns (bound 0.0377 fF), 0.02 ns (bound 0.0385 fF), 0.025 ns (bound 0.0387 fF), 0.03 ns (bound 0.0389 fF), 0.035 ns (bound 0.0391 fF), 0.04 ns (bound 0.0392 fF), 0.05 ns (bound 0.0395 fF), 0.06 ns (bound 0.0396 fF), 0.1 ns (bound 0.04 fF), 0.2 ns (bound 0.0408 fF), 0.4 ns (bound 0.0418 fF), 0.8 ns (bound 0.0435 fF), 1.5 ns (bound 0.0452 fF), 20 ns (bound 0.0455 fF) |
| xor2_1 | A | fall | B=1 | switching | 3.6821 | 3.6898 | -0.00774 | zero within resolution (bound 0.0369 fF) | 4.4696 | 4.1051 | +0.364 | positive | zero within resolution at 0.001 ns (bound 0.034 fF), 0.002 ns (bound 0.0357 fF), 0.003 ns (bound 0.0365 fF), 0.004 ns (bound 0.0369 fF), 0.01 ns (bound 0.0376 fF), 0.02 ns (bound 0.038 fF), 0.025 ns (bound 0.0382 fF), 0.03 ns (bound 0.0383 fF), 0.035 ns (bound 0.0385 fF), 0.04 ns (bound 0.0386 fF), 0.05 ns (bound 0.0389 fF), 0.06 ns (bound 0.0392 fF), 0.1 ns (bound 0.04 fF), 0.2 ns (bound 0.0407 fF), 0.4 ns (bound 0.0411 fF); positive at 0.8, 1.5, 20 ns |
| xor2_1 | B | rise | A=0 | switching | 4.2646 | 4.2988 | -0.0342 | zero within resolution (bound 0.0428 fF) | 3.9007 | 4.6355 | -0.735 | negative | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.2, 0.4, 0.8, 1.5, 20 ns; zero within resolution at 0.03 ns (bound 0.0425 fF), 0.035 ns (bound 0.0428 fF), 0.04 ns (bound 0.043 fF), 0.05 ns (bound 0.0434 fF), 0.06 ns (bound 0.0437 fF), 0.1 ns (bound 0.0448 fF) |
| xor2_1 | B | rise | A=1 | switching | 3.3425 | 3.3438 | -0.00131 | zero within resolution (bound 0.0334 fF) | 3.8247 | 3.3056 | +0.519 | positive | zero within resolution at 0.001 ns (bound 0.0293 fF), 0.002 ns (bound 0.0304 fF), 0.003 ns (bound 0.031 fF), 0.004 ns (bound 0.0315 fF), 0.01 ns (bound 0.0329 fF), 0.02 ns (bound 0.0333 fF), 0.025 ns (bound 0.0334 fF), 0.03 ns (bound 0.0334 fF), 0.035 ns (bound 0.0334 fF), 0.04 ns (bound 0.0334 fF), 0.05 ns (bound 0.0334 fF), 0.06 ns (bound 0.0335 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=0 | switching | 3.1344 | 3.1550 | -0.0206 | zero within resolution (bound 0.0314 fF) | 3.7916 | 4.2088 | -0.417 | negative | zero within resolution at 0.001 ns (bound 0.0293 fF), 0.002 ns (bound 0.0305 fF), 0.003 ns (bound 0.0311 fF), 0.004 ns (bound 0.0314 fF), 0.01 ns (bound 0.0326 fF), 0.02 ns (bound 0.0335 fF), 0.025 ns (bound 0.0337 fF), 0.03 ns (bound 0.0339 fF), 0.035 ns (bound 0.0341 fF), 0.04 ns (bound 0.0342 fF), 0.05 ns (bound 0.0344 fF), 0.06 ns (bound 0.0346 fF), 0.1 ns (bound 0.035 fF), 0.2 ns (bound 0.0357 fF), 0.4 ns (bound 0.0368 fF); negative at 0.8, 1.5, 20 ns |
| xor2_1 | B | fall | A=1 | switching | 3.3629 | 3.3743 | -0.0114 | zero within resolution (bound 0.0337 fF) | 3.8387 | 3.3735 | +0.465 | positive | zero within resolution at 0.001 ns (bound 0.0316 fF), 0.002 ns (bound 0.0328 fF), 0.003 ns (bound 0.0334 fF), 0.004 ns (bound 0.0337 fF), 0.01 ns (bound 0.0343 fF), 0.02 ns (bound 0.0344 fF), 0.025 ns (bound 0.0345 fF), 0.03 ns (bound 0.0345 fF), 0.035 ns (bound 0.0346 fF), 0.04 ns (bound 0.0346 fF), 0.05 ns (bound 0.0347 fF), 0.06 ns (bound 0.0347 fF), 0.1 ns (bound 0.0349 fF), 0.2 ns (bound 0.035 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | rise | TE=0,Z=0 | held | 1.2485 | 1.3709 | -0.122 | negative | 1.2645 | 1.3967 | -0.132 | negative | negative at all 18 slews |
| einvp_1 | A | rise | TE=0,Z=1 | held | 1.6183 | 1.6784 | -0.0601 | negative | 1.6163 | 1.6637 | -0.0474 | negative | negative at all 18 slews |
| einvp_1 | A | rise | TE=1 | switching | 1.9981 | 1.9703 | +0.0278 | positive | 2.4959 | 1.9241 | +0.572 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0198 fF), 0.025 ns (bound 0.0198 fF), 0.03 ns (bound 0.0198 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | A | fall | TE=0,Z=0 | held | 1.4358 | 1.4698 | -0.034 | negative | 1.3443 | 1.3605 | -0.0162 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=0,Z=1 | held | 1.3467 | 1.4499 | -0.103 | negative | 1.4510 | 1.7207 | -0.27 | negative | negative at all 18 slews |
| einvp_1 | A | fall | TE=1 | switching | 1.6604 | 1.6875 | -0.0271 | negative | 2.4940 | 1.7659 | +0.728 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0175 fF), 0.025 ns (bound 0.0176 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0178 fF), 0.06 ns (bound 0.0178 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | rise | A=0,Z=0 | switching | 1.9288 | 1.9288 | +3.37e-08 | zero within resolution (bound 0.0193 fF) | 2.1485 | 2.1485 | +1.6e-06 | zero within resolution (bound 0.0215 fF) | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.016 fF), 0.003 ns (bound 0.0162 fF), 0.004 ns (bound 0.0164 fF), 0.01 ns (bound 0.0173 fF), 0.02 ns (bound 0.0185 fF), 0.025 ns (bound 0.0188 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0193 fF), 0.04 ns (bound 0.0195 fF), 0.05 ns (bound 0.0198 fF), 0.06 ns (bound 0.02 fF), 0.1 ns (bound 0.0206 fF), 0.2 ns (bound 0.0215 fF), 0.4 ns (bound 0.0215 fF), 0.8 ns (bound 0.0215 fF), 1.5 ns (bound 0.0215 fF), 20 ns (bound 0.0215 fF) |
| einvp_1 | TE | rise | A=0,Z=1 | switching | 1.9291 | 1.9291 | -1.05e-05 | zero within resolution (bound 0.0193 fF) | 2.1502 | 2.1502 | +5.48e-08 | zero within resolution (bound 0.0215 fF) | zero within resolution at 0.001 ns (bound 0.0155 fF), 0.002 ns (bound 0.016 fF), 0.003 ns (bound 0.0162 fF), 0.004 ns (bound 0.0164 fF), 0.01 ns (bound 0.0174 fF), 0.02 ns (bound 0.0185 fF), 0.025 ns (bound 0.0188 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0193 fF), 0.04 ns (bound 0.0195 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.02 fF), 0.1 ns (bound 0.0205 fF), 0.2 ns (bound 0.0215 fF), 0.4 ns (bound 0.0215 fF), 0.8 ns (bound 0.0215 fF), 1.5 ns (bound 0.0215 fF), 20 ns (bound 0.0215 fF) |
| einvp_1 | TE | rise | A=1,Z=0 | switching | 1.9222 | 1.9316 | -0.0094 | zero within resolution (bound 0.0193 fF) | 2.1350 | 2.1333 | +0.00167 | zero within resolution (bound 0.0213 fF) | zero within resolution at 0.001 ns (bound 0.0159 fF), 0.002 ns (bound 0.0166 fF), 0.003 ns (bound 0.0169 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.018 fF), 0.02 ns (bound 0.0188 fF), 0.025 ns (bound 0.0189 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0193 fF), 0.04 ns (bound 0.0194 fF), 0.05 ns (bound 0.0197 fF), 0.06 ns (bound 0.0199 fF), 0.1 ns (bound 0.0204 fF), 0.2 ns (bound 0.0213 fF), 0.4 ns (bound 0.0214 fF), 0.8 ns (bound 0.0214 fF), 1.5 ns (bound 0.0214 fF), 20 ns (bound 0.0213 fF) |
| einvp_1 | TE | rise | A=1,Z=1 | switching | 1.9966 | 1.9966 | +1.77e-05 | zero within resolution (bound 0.02 fF) | 2.3570 | 2.2165 | +0.141 | positive | zero within resolution at 0.001 ns (bound 0.0153 fF), 0.002 ns (bound 0.0159 fF), 0.003 ns (bound 0.0162 fF), 0.004 ns (bound 0.0164 fF), 0.01 ns (bound 0.0176 fF), 0.02 ns (bound 0.019 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0197 fF), 0.035 ns (bound 0.02 fF), 0.04 ns (bound 0.0202 fF), 0.05 ns (bound 0.0205 fF), 0.06 ns (bound 0.0207 fF), 0.1 ns (bound 0.0213 fF), 0.2 ns (bound 0.0222 fF); positive at 0.4, 0.8, 1.5, 20 ns |
| einvp_1 | TE | fall | A=0 | switching | 1.7116 | 1.7116 | +2.03e-05 | zero within resolution (bound 0.0171 fF) | 2.1204 | 2.1204 | +3.58e-07 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.001 ns (bound 0.0162 fF), 0.002 ns (bound 0.0167 fF), 0.003 ns (bound 0.0169 fF), 0.004 ns (bound 0.0171 fF), 0.01 ns (bound 0.0175 fF), 0.02 ns (bound 0.0177 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0178 fF), 0.035 ns (bound 0.0178 fF), 0.04 ns (bound 0.0179 fF), 0.05 ns (bound 0.0179 fF), 0.06 ns (bound 0.018 fF), 0.1 ns (bound 0.0181 fF), 0.2 ns (bound 0.0185 fF), 0.4 ns (bound 0.0191 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0211 fF), 20 ns (bound 0.0212 fF) |
| einvp_1 | TE | fall | A=1 | switching | 1.7868 | 1.7933 | -0.00648 | zero within resolution (bound 0.0179 fF) | 2.1314 | 2.1330 | -0.00158 | zero within resolution (bound 0.0213 fF) | zero within resolution at 0.001 ns (bound 0.0168 fF), 0.002 ns (bound 0.0175 fF), 0.003 ns (bound 0.0177 fF), 0.004 ns (bound 0.0179 fF), 0.01 ns (bound 0.0181 fF), 0.02 ns (bound 0.0182 fF), 0.025 ns (bound 0.0182 fF), 0.03 ns (bound 0.0183 fF), 0.035 ns (bound 0.0183 fF), 0.04 ns (bound 0.0183 fF), 0.05 ns (bound 0.0183 fF), 0.06 ns (bound 0.0184 fF), 0.1 ns (bound 0.0185 fF), 0.2 ns (bound 0.0188 fF), 0.4 ns (bound 0.0194 fF), 0.8 ns (bound 0.021 fF), 1.5 ns (bound 0.0213 fF), 20 ns (bound 0.0213 fF) |
| inv_2 | A | rise | - | switching | 4.2094 | 4.0490 | +0.16 | positive | 4.9905 | 4.0306 | +0.96 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; positive at 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.6339 | 3.7583 | -0.124 | negative | 4.9892 | 3.8286 | +1.16 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02 ns; zero within resolution at 0.025 ns (bound 0.038 fF), 0.03 ns (bound 0.0381 fF), 0.035 ns (bound 0.0382 fF), 0.04 ns (bound 0.0382 fF), 0.05 ns (bound 0.0383 fF); positive at 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.6911 | 1.6898 | +0.00133 | zero within resolution (bound 0.0169 fF) | 1.9800 | 1.9800 | +5.45e-06 | zero within resolution (bound 0.0198 fF) | zero within resolution at 0.001 ns (bound 0.0145 fF), 0.002 ns (bound 0.0149 fF), 0.003 ns (bound 0.015 fF), 0.004 ns (bound 0.015 fF), 0.01 ns (bound 0.0156 fF), 0.02 ns (bound 0.0164 fF), 0.025 ns (bound 0.0166 fF), 0.03 ns (bound 0.0168 fF), 0.035 ns (bound 0.0169 fF), 0.04 ns (bound 0.017 fF), 0.05 ns (bound 0.0173 fF), 0.06 ns (bound 0.0175 fF), 0.1 ns (bound 0.0183 fF), 0.2 ns (bound 0.0198 fF), 0.4 ns (bound 0.0199 fF), 0.8 ns (bound 0.0198 fF), 1.5 ns (bound 0.0198 fF), 20 ns (bound 0.0198 fF) |
| buf_1 | A | fall | - | switching | 1.4304 | 1.4332 | -0.00278 | zero within resolution (bound 0.0143 fF) | 1.9795 | 1.9795 | -2.51e-05 | zero within resolution (bound 0.0198 fF) | zero within resolution at 0.001 ns (bound 0.0134 fF), 0.002 ns (bound 0.0139 fF), 0.003 ns (bound 0.0142 fF), 0.004 ns (bound 0.0143 fF), 0.01 ns (bound 0.0147 fF), 0.02 ns (bound 0.0149 fF), 0.025 ns (bound 0.015 fF), 0.03 ns (bound 0.0151 fF), 0.035 ns (bound 0.0151 fF), 0.04 ns (bound 0.0152 fF), 0.05 ns (bound 0.0153 fF), 0.06 ns (bound 0.0153 fF), 0.1 ns (bound 0.0156 fF), 0.2 ns (bound 0.0163 fF), 0.4 ns (bound 0.0175 fF), 1.5 ns (bound 0.0198 fF), 20 ns (bound 0.0198 fF); negative at 0.8 ns |
| nand2_1 | A | rise | B=0 | held | 1.7724 | 1.7684 | +0.004 | zero within resolution (bound 0.0177 fF) | 1.6749 | 1.6747 | +0.000123 | zero within resolution (bound 0.0167 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0178 fF), 0.025 ns (bound 0.0178 fF), 0.03 ns (bound 0.0177 fF), 0.035 ns (bound 0.0177 fF), 0.04 ns (bound 0.0177 fF), 0.05 ns (bound 0.0176 fF), 0.06 ns (bound 0.0176 fF), 0.1 ns (bound 0.0175 fF), 0.2 ns (bound 0.0174 fF), 0.4 ns (bound 0.0172 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| nand2_1 | A | rise | B=1 | switching | 1.9586 | 1.9355 | +0.0231 | positive | 2.4951 | 1.9240 | +0.571 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0194 fF), 0.025 ns (bound 0.0194 fF), 0.03 ns (bound 0.0195 fF); positive at 0.035, 0.04, 0.05, 0.06, 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.5582 | 1.6278 | -0.0696 | negative | 1.7149 | 1.7150 | -0.000109 | zero within resolution (bound 0.0171 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns; zero within resolution at 0.2 ns (bound 0.0171 fF), 0.4 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| nand2_1 | A | fall | B=1 | switching | 1.8512 | 1.8808 | -0.0295 | negative | 2.4947 | 1.9143 | +0.58 | positive | negative at 0.001, 0.002, 0.003, 0.004, 0.01 ns; zero within resolution at 0.02 ns (bound 0.0191 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0192 fF), 0.04 ns (bound 0.0192 fF), 0.05 ns (bound 0.0192 fF), 0.06 ns (bound 0.0192 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.1102 | 2.1000 | +0.0102 | zero within resolution (bound 0.0211 fF) | 2.1158 | 2.1157 | +8.12e-05 | zero within resolution (bound 0.0212 fF) | negative at 0.001, 0.002, 0.003 ns; zero within resolution at 0.004 ns (bound 0.0203 fF), 0.01 ns (bound 0.0204 fF), 0.02 ns (bound 0.0208 fF), 0.025 ns (bound 0.0209 fF), 0.03 ns (bound 0.021 fF), 0.035 ns (bound 0.0211 fF), 0.04 ns (bound 0.0211 fF), 0.05 ns (bound 0.0211 fF), 0.06 ns (bound 0.0212 fF), 0.1 ns (bound 0.0212 fF), 0.2 ns (bound 0.0212 fF), 0.4 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| nand2_1 | B | rise | A=1 | switching | 2.1677 | 2.1666 | +0.00103 | zero within resolution (bound 0.0217 fF) | 2.4514 | 2.1819 | +0.269 | positive | negative at 0.001, 0.002, 0.003, 0.004 ns; zero within resolution at 0.01 ns (bound 0.0205 fF), 0.02 ns (bound 0.0212 fF), 0.025 ns (bound 0.0214 fF), 0.03 ns (bound 0.0216 fF), 0.035 ns (bound 0.0217 fF), 0.04 ns (bound 0.0217 fF), 0.05 ns (bound 0.0218 fF), 0.06 ns (bound 0.0219 fF); positive at 0.1, 0.2, 0.4, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 1.9028 | 1.9430 | -0.0401 | negative | 2.0860 | 2.0861 | -8.82e-05 | zero within resolution (bound 0.0209 fF) | negative at 0.001, 0.002, 0.003, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns; zero within resolution at 0.1 ns (bound 0.0205 fF), 0.2 ns (bound 0.0206 fF), 0.4 ns (bound 0.0207 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| nand2_1 | B | fall | A=1 | switching | 1.8624 | 1.8808 | -0.0183 | zero within resolution (bound 0.0187 fF) | 2.3939 | 1.9143 | +0.48 | positive | zero within resolution at 0.001 ns (bound 0.017 fF), 0.002 ns (bound 0.0181 fF), 0.003 ns (bound 0.0185 fF), 0.004 ns (bound 0.0187 fF), 0.02 ns (bound 0.0191 fF), 0.025 ns (bound 0.0191 fF), 0.03 ns (bound 0.0191 fF), 0.035 ns (bound 0.0191 fF), 0.04 ns (bound 0.0191 fF), 0.05 ns (bound 0.0191 fF), 0.06 ns (bound 0.0192 fF), 0.1 ns (bound 0.0192 fF); negative at 0.01 ns; positive at 0.2, 0.4, 0.8, 1.5, 20 ns |

## Sensitising states, pin by pin (section 5.2)

For every input pin, every state of kipin.states.combinational_states (the other inputs' levels from the kit's function strings, and for a three-state output disabled when the edge starts the level it sits at, Z=0 or Z=1), the edges it applies to (a state of an enable pin may apply to one edge only), switching or held, and per edge what the results file holds: records (simulated, at how many slews) or a skipped entry with its reason. The states are enumerated by `python -m kipin report` at commit eeae6999bde1; the records and skipped entries are the results files'. Source: the results files, made by `python -m kipin run` at commit cd1860391561.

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

Cells left out of the written library by the run: sky130_fd_sc_hd einvp_1: missed 7.3: sky130_fd_sc_hd einvp_1/TE x8 slew 0.02 ns input fall nominal (state A=0,Z=1); the driver's input falls, the pin TE rises, error +10.2 ps (+11.2%), 2.24 of the limit; 7.3 (c): A fall nominal: best single value 2.002 fF at 0.20 of the bound, Kipin's nominal 1.978 fF at 0.64; A fall range min: best single value 1.482 fF at 0.03 of the bound, Kipin's range min 1.508 fF at 0.19; A fall range max: best single value 2.002 fF at 0.20 of the bound, Kipin's range max 1.992 fF at 0.55; A rise nominal: best single value 2.253 fF at 0.23 of the bound, Kipin's nominal 2.195 fF at 0.51; A rise range min: best single value 1.424 fF at 0.02 of the bound, Kipin's range min 1.462 fF at 0.35; A rise range max: best single value 2.253 fF at 0.23 of the bound, Kipin's range max 2.276 fF at 0.29; TE fall nominal: best single value 2.490 fF at 0.10 of the bound, Kipin's nominal 2.331 fF at 1.34; TE fall range min: best single value 2.489 fF at 0.09 of the bound, Kipin's range min 2.331 fF at 1.32; TE fall range max: best single value 2.493 fF at 0.08 of the bound, Kipin's range max 2.478 fF at 0.50; TE rise nominal: best single value 2.261 fF at 0.38 of the bound, Kipin's nominal 2.552 fF at 2.24; TE rise range min: best single value 2.219 fF at 0.30 of the bound, Kipin's range min 2.244 fF at 0.36; TE rise range max: best single value 2.277 fF at 0.33 of the bound, Kipin's range max 2.552 fF at 2.03; sky130_fd_sc_hd inv_8: missed 7.3: sky130_fd_sc_hd inv_8/A x8 slew 0.02 ns input fall min (state -, format-limit waiver: bound x2); the driver's input falls, the pin A rises, error -150.7 ps (-22.0%), 2.20 of the limit; 7.3 (c): A fall nominal: best single value 14.878 fF at 0.20 of the bound, Kipin's nominal 14.633 fF at 0.66; A fall range min: best single value 14.878 fF at 0.20 of the bound, Kipin's range min 14.633 fF at 0.66; A fall range max: best single value 14.878 fF at 0.20 of the bound, Kipin's range max 14.882 fF at 0.44; A rise nominal: best single value 19.907 fF at 2.15 of the bound, Kipin's nominal 18.430 fF at 3.42; A rise range min: best single value 19.907 fF at 2.15 of the bound, Kipin's range min 17.286 fF at 4.40; A rise range max: best single value 19.907 fF at 2.15 of the bound, Kipin's range max 18.430 fF at 3.42; sky130_fd_sc_hd xor2_1: missed 7.3: sky130_fd_sc_hd xor2_1/B x8 slew 0.02 ns input rise nominal (state A=0); the driver's input rises, the pin B falls, error +3.6 ps (+5.7%), 1.13 of the limit; 7.3 (c): A fall nominal: best single value 3.796 fF at 0.09 of the bound, Kipin's nominal 3.940 fF at 0.66; A fall range min: best single value 3.776 fF at 0.07 of the bound, Kipin's range min 3.846 fF at 0.28; A fall range max: best single value 3.802 fF at 0.07 of the bound, Kipin's range max 3.940 fF at 0.58; A rise nominal: best single value 4.343 fF at 0.28 of the bound, Kipin's nominal 4.311 fF at 0.41; A rise range min: best single value 4.313 fF at 0.23 of the bound, Kipin's range min 4.311 fF at 0.32; A rise range max: best single value 4.353 fF at 0.24 of the bound, Kipin's range max 4.399 fF at 0.33; B fall nominal: best single value 3.763 fF at 0.84 of the bound, Kipin's nominal 3.841 fF at 1.13; B fall range min: best single value 3.565 fF at 0.11 of the bound, Kipin's range min 3.580 fF at 0.37; B fall range max: best single value 3.967 fF at 0.07 of the bound, Kipin's range max 3.998 fF at 0.35; B rise nominal: best single value 4.273 fF at 1.70 of the bound, Kipin's nominal 4.267 fF at 1.73; B rise range min: best single value 3.820 fF at 0.13 of the bound, Kipin's range min 3.885 fF at 0.26; B rise range max: best single value 4.616 fF at 0.54 of the bound, Kipin's range max 4.606 fF at 0.59; sky130_fd_sc_hdll a22oi_1: missed 7.3: sky130_fd_sc_hdll a22oi_1/B2 x8 slew 0.02 ns input fall nominal (state A1=1,A2=0,B1=1); the driver's input falls, the pin B2 rises, error +4.1 ps (+5.5%), 1.11 of the limit; 7.3 (c): A1 fall nominal: best single value 1.744 fF at 0.12 of the bound, Kipin's nominal 1.851 fF at 0.83; A1 fall range min: best single value 1.302 fF at 0.14 of the bound, Kipin's range min 1.377 fF at 0.64; A1 fall range max: best single value 1.786 fF at 0.20 of the bound, Kipin's range max 1.851 fF at 0.63; A1 rise nominal: best single value 2.081 fF at 0.16 of the bound, Kipin's nominal 1.958 fF at 1.06; A1 rise range min: best single value 1.972 fF at 0.11 of the bound, Kipin's range min 1.958 fF at 0.36; A1 rise range max: best single value 2.103 fF at 0.13 of the bound, Kipin's range max 2.118 fF at 0.23; A2 fall nominal: best single value 1.760 fF at 0.07 of the bound, Kipin's nominal 1.853 fF at 0.69; A2 fall range min: best single value 1.759 fF at 0.08 of the bound, Kipin's range min 1.812 fF at 0.40; A2 fall range max: best single value 1.821 fF at 0.11 of the bound, Kipin's range max 1.869 fF at 0.42; A2 rise nominal: best single value 2.100 fF at 0.23 of the bound, Kipin's nominal 2.183 fF at 0.54; A2 rise range min: best single value 2.059 fF at 0.26 of the bound, Kipin's range min 2.118 fF at 0.38; A2 rise range max: best single value 2.128 fF at 0.13 of the bound, Kipin's range max 2.183 fF at 0.50; B1 fall nominal: best single value 1.718 fF at 0.22 of the bound, Kipin's nominal 1.729 fF at 0.49; B1 fall range min: best single value 1.266 fF at 0.15 of the bound, Kipin's range min 1.324 fF at 0.54; B1 fall range max: best single value 1.726 fF at 0.18 of the bound, Kipin's range max 1.739 fF at 0.43; B1 rise nominal: best single value 2.037 fF at 0.28 of the bound, Kipin's nominal 1.987 fF at 0.66; B1 rise range min: best single value 1.081 fF at 0.05 of the bound, Kipin's range min 1.122 fF at 0.53; B1 rise range max: best single value 2.051 fF at 0.23 of the bound, Kipin's range max 2.080 fF at 0.29; B2 fall nominal: best single value 1.738 fF at 0.15 of the bound, Kipin's nominal 1.737 fF at 0.50; B2 fall range min: best single value 1.544 fF at 0.07 of the bound, Kipin's range min 1.491 fF at 0.74; B2 fall range max: best single value 1.803 fF at 0.13 of the bound, Kipin's range max 1.839 fF at 0.36; B2 rise nominal: best single value 2.060 fF at 0.31 of the bound, Kipin's nominal 2.200 fF at 1.11; B2 rise range min: best single value 1.094 fF at 0.04 of the bound, Kipin's range min 1.144 fF at 0.62; B2 rise range max: best single value 2.084 fF at 0.22 of the bound, Kipin's range max 2.200 fF at 0.92; sky130_fd_sc_hdll einvp_1: missed 7.3: sky130_fd_sc_hdll einvp_1/TE x8 slew 0.02 ns input fall nominal (state A=0,Z=0); the driver's input falls, the pin TE rises, error +9.5 ps (+15.3%), 3.06 of the limit; 7.3 (c): A fall nominal: best single value 1.709 fF at 0.21 of the bound, Kipin's nominal 1.660 fF at 0.85; A fall range min: best single value 1.178 fF at 0.05 of the bound, Kipin's range min 1.222 fF at 0.36; A fall range max: best single value 1.709 fF at 0.21 of the bound, Kipin's range max 1.696 fF at 0.63; A rise nominal: best single value 2.019 fF at 0.29 of the bound, Kipin's nominal 1.998 fF at 0.56; A rise range min: best single value 1.055 fF at 0.02 of the bound, Kipin's range min 1.088 fF at 0.41; A rise range max: best single value 2.019 fF at 0.29 of the bound, Kipin's range max 2.048 fF at 0.35; TE fall nominal: best single value 1.895 fF at 0.12 of the bound, Kipin's nominal 1.749 fF at 1.29; TE fall range min: best single value 1.891 fF at 0.12 of the bound, Kipin's range min 1.749 fF at 1.26; TE fall range max: best single value 1.902 fF at 0.08 of the bound, Kipin's range max 1.903 fF at 0.37; TE rise nominal: best single value 1.658 fF at 0.51 of the bound, Kipin's nominal 1.944 fF at 3.06; TE rise range min: best single value 1.623 fF at 0.30 of the bound, Kipin's range min 1.644 fF at 0.46; TE rise range max: best single value 1.698 fF at 0.34 of the bound, Kipin's range max 1.944 fF at 2.48; sky130_fd_sc_hdll inv_8: missed 7.3: sky130_fd_sc_hdll inv_8/A x8 slew 0.02 ns input fall min (state -, format-limit waiver: bound x2); the driver's input falls, the pin A rises, error -85.4 ps (-15.2%), 1.52 of the limit; 7.3 (c): A fall nominal: best single value 14.105 fF at 0.22 of the bound, Kipin's nominal 13.747 fF at 0.69; A fall range min: best single value 14.105 fF at 0.22 of the bound, Kipin's range min 13.747 fF at 0.69; A fall range max: best single value 14.105 fF at 0.22 of the bound, Kipin's range max 14.105 fF at 0.40; A rise nominal: best single value 18.474 fF at 1.33 of the bound, Kipin's nominal 17.731 fF at 2.05; A rise range min: best single value 18.474 fF at 1.33 of the bound, Kipin's range min 16.719 fF at 3.04; A rise range max: best single value 18.474 fF at 1.33 of the bound, Kipin's range max 17.731 fF at 2.05; sky130_fd_sc_hdll xor2_1: missed 7.3: sky130_fd_sc_hdll xor2_1/B x8 slew 0.02 ns input fall nominal (state A=1, format-limit waiver: bound x2); the driver's input falls, the pin B rises, error +13.7 ps (+12.5%), 1.25 of the limit; 7.3 (c): A fall nominal: best single value 3.549 fF at 0.15 of the bound, Kipin's nominal 3.664 fF at 0.65; A fall range min: best single value 3.509 fF at 0.10 of the bound, Kipin's range min 3.620 fF at 0.46; A fall range max: best single value 3.560 fF at 0.11 of the bound, Kipin's range max 3.664 fF at 0.44; A rise nominal: best single value 4.199 fF at 0.41 of the bound, Kipin's nominal 4.206 fF at 0.42; A rise range min: best single value 4.170 fF at 0.36 of the bound, Kipin's range min 4.206 fF at 0.42; A rise range max: best single value 4.225 fF at 0.31 of the bound, Kipin's range max 4.232 fF at 0.32; B fall nominal: best single value 3.182 fF at 0.85 of the bound, Kipin's nominal 3.249 fF at 1.17; B fall range min: best single value 3.022 fF at 0.16 of the bound, Kipin's range min 3.054 fF at 0.37; B fall range max: best single value 3.360 fF at 0.09 of the bound, Kipin's range max 3.398 fF at 0.25; B rise nominal: best single value 3.749 fF at 2.24 of the bound, Kipin's nominal 3.804 fF at 2.51; B rise range min: best single value 3.272 fF at 0.17 of the bound, Kipin's range min 3.328 fF at 0.28; B rise range max: best single value 4.152 fF at 0.62 of the bound, Kipin's range max 4.147 fF at 0.64; sky130_fd_sc_hd mux2i_1: missed 7.2: extracted mux2i_1 A0 A1=0,S=1 rise static, error -0.1019 fF (-5.5%) against the AC reference 1.8537 fF, 1.13 of the bound; sky130_fd_sc_hdll mux2i_1: missed 7.4: path mux_m2/f3/0.02ns input fall (sky130_fd_sc_hdll), error min -23.23% (OpenSTA 562.45 ps, ngspice 732.66 ps), 1.16 of the wider bound of its class's measured format limit

## hdll versus hd, pin by pin (fF)

Every input pin of every cell of the cell list (the kit's pins, kipin.netlists.kit.cell_info), three-state cells and cells of several inputs alike. Ratio = hdll / hd, from the nominal figures at the reference slew; the two sides are joined on cell and pin (a pandas merge; a pin on one side only reads absent on the other). Source: the results files, made by `python -m kipin run` at commit cd1860391561.

### hdll plain against hd plain

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 15.7389 | 14.7837 | 1.065 |
| inv_8 | A | rise_capacitance | 17.7308 | 16.6676 | 1.064 |
| inv_8 | A | fall_capacitance | 13.7470 | 12.8997 | 1.066 |
| mux2i_1 | A0 | capacitance | 1.8380 | 1.6745 | 1.098 |
| mux2i_1 | A0 | rise_capacitance | 1.9950 | 1.7680 | 1.128 |
| mux2i_1 | A0 | fall_capacitance | 1.6809 | 1.5811 | 1.063 |
| mux2i_1 | A1 | capacitance | 1.8328 | 1.6712 | 1.097 |
| mux2i_1 | A1 | rise_capacitance | 1.9954 | 1.7675 | 1.129 |
| mux2i_1 | A1 | fall_capacitance | 1.6703 | 1.5749 | 1.061 |
| mux2i_1 | S | capacitance | 3.9148 | 3.6025 | 1.087 |
| mux2i_1 | S | rise_capacitance | 4.2333 | 3.8702 | 1.094 |
| mux2i_1 | S | fall_capacitance | 3.5962 | 3.3349 | 1.078 |
| a22oi_1 | A1 | capacitance | 1.9044 | 1.7261 | 1.103 |
| a22oi_1 | A1 | rise_capacitance | 1.9582 | 1.7337 | 1.129 |
| a22oi_1 | A1 | fall_capacitance | 1.8505 | 1.7185 | 1.077 |
| a22oi_1 | A2 | capacitance | 2.0182 | 1.8440 | 1.095 |
| a22oi_1 | A2 | rise_capacitance | 2.1833 | 1.9688 | 1.109 |
| a22oi_1 | A2 | fall_capacitance | 1.8531 | 1.7191 | 1.078 |
| a22oi_1 | B1 | capacitance | 1.8580 | 1.6926 | 1.098 |
| a22oi_1 | B1 | rise_capacitance | 1.9872 | 1.7655 | 1.126 |
| a22oi_1 | B1 | fall_capacitance | 1.7289 | 1.6197 | 1.067 |
| a22oi_1 | B2 | capacitance | 1.9683 | 1.8091 | 1.088 |
| a22oi_1 | B2 | rise_capacitance | 2.2000 | 1.9930 | 1.104 |
| a22oi_1 | B2 | fall_capacitance | 1.7367 | 1.6252 | 1.069 |
| xor2_1 | A | capacitance | 3.9347 | 3.5938 | 1.095 |
| xor2_1 | A | rise_capacitance | 4.2058 | 3.7967 | 1.108 |
| xor2_1 | A | fall_capacitance | 3.6636 | 3.3908 | 1.080 |
| xor2_1 | B | capacitance | 3.5261 | 3.2406 | 1.088 |
| xor2_1 | B | rise_capacitance | 3.8035 | 3.4677 | 1.097 |
| xor2_1 | B | fall_capacitance | 3.2486 | 3.0134 | 1.078 |
| einvp_1 | A | capacitance | 1.8292 | 1.6708 | 1.095 |
| einvp_1 | A | rise_capacitance | 1.9981 | 1.7749 | 1.126 |
| einvp_1 | A | fall_capacitance | 1.6604 | 1.5667 | 1.060 |
| einvp_1 | TE | capacitance | 1.8467 | 1.8234 | 1.013 |
| einvp_1 | TE | rise_capacitance | 1.9442 | 1.9327 | 1.006 |
| einvp_1 | TE | fall_capacitance | 1.7492 | 1.7140 | 1.021 |
| inv_2 | A | capacitance | 3.9216 | 3.6006 | 1.089 |
| inv_2 | A | rise_capacitance | 4.2094 | 3.8303 | 1.099 |
| inv_2 | A | fall_capacitance | 3.6339 | 3.3709 | 1.078 |
| buf_1 | A | capacitance | 1.5608 | 1.4507 | 1.076 |
| buf_1 | A | rise_capacitance | 1.6911 | 1.5684 | 1.078 |
| buf_1 | A | fall_capacitance | 1.4304 | 1.3330 | 1.073 |
| nand2_1 | A | capacitance | 1.9049 | 1.7299 | 1.101 |
| nand2_1 | A | rise_capacitance | 1.9586 | 1.7421 | 1.124 |
| nand2_1 | A | fall_capacitance | 1.8512 | 1.7178 | 1.078 |
| nand2_1 | B | capacitance | 2.0151 | 1.8466 | 1.091 |
| nand2_1 | B | rise_capacitance | 2.1677 | 1.9677 | 1.102 |
| nand2_1 | B | fall_capacitance | 1.8624 | 1.7255 | 1.079 |

#### Static and Miller parts, hdll plain against hd plain

Per pin, edge and state kind, at the reference slew of the edge (rise 0.035 ns, fall 0.004 ns): the states of that kind with a record there, the mean static part over them, the least and the greatest Miller part (total - static, as measured, with its sign) and the Miller sign of each state, stated only beyond its resolution as in the section on static and Miller parts above; the ratio is of the mean static parts. A pin, edge and kind on one side only reads absent on the other.

| cell | pin | edge | state kind | hdll states | hdll static (mean) | hdll Miller least .. greatest | hdll Miller signs | hd states | hd static (mean) | hd Miller least .. greatest | hd Miller signs | static hdll / hd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | switching | 1 | 16.1959 | +1.53 .. +1.53 | positive in 1 of 1 state | 1 | 14.3620 | +2.31 .. +2.31 | positive in 1 of 1 state | 1.128 |
| inv_8 | A | fall | switching | 1 | 15.0331 | -1.29 .. -1.29 | negative in 1 of 1 state | 1 | 13.9117 | -1.01 .. -1.01 | negative in 1 of 1 state | 1.081 |
| mux2i_1 | A0 | rise | switching | 2 | 1.9702 | +0.0246 .. +0.025 | positive in 2 of 2 states | 2 | 1.7236 | +0.0409 .. +0.0478 | positive in 2 of 2 states | 1.143 |
| mux2i_1 | A0 | rise | held | 2 | 1.5255 | -0.0693 .. -0.0215 | negative in 2 of 2 states | 2 | 1.3920 | -0.0629 .. -0.00595 | negative in 1, zero within resolution in 1 of 2 states | 1.096 |
| mux2i_1 | A0 | fall | switching | 2 | 1.7028 | -0.0244 .. -0.0193 | negative in 2 of 2 states | 2 | 1.6022 | -0.0242 .. -0.018 | negative in 2 of 2 states | 1.063 |
| mux2i_1 | A0 | fall | held | 2 | 1.4600 | -0.0827 .. -0.0249 | negative in 2 of 2 states | 2 | 1.3458 | -0.0691 .. -0.0256 | negative in 2 of 2 states | 1.085 |
| mux2i_1 | A1 | rise | switching | 2 | 1.9701 | +0.0252 .. +0.0253 | positive in 2 of 2 states | 2 | 1.7231 | +0.041 .. +0.048 | positive in 2 of 2 states | 1.143 |
| mux2i_1 | A1 | rise | held | 2 | 1.5251 | -0.0694 .. -0.0218 | negative in 2 of 2 states | 2 | 1.3919 | -0.0629 .. -0.0061 | negative in 1, zero within resolution in 1 of 2 states | 1.096 |
| mux2i_1 | A1 | fall | switching | 2 | 1.6924 | -0.0241 .. -0.0201 | negative in 2 of 2 states | 2 | 1.5963 | -0.0241 .. -0.0187 | negative in 2 of 2 states | 1.060 |
| mux2i_1 | A1 | fall | held | 2 | 1.4603 | -0.0823 .. -0.0252 | negative in 2 of 2 states | 2 | 1.3460 | -0.0687 .. -0.0259 | negative in 2 of 2 states | 1.085 |
| mux2i_1 | S | rise | switching | 2 | 4.2402 | -0.0141 .. +0.000299 | zero within resolution in 2 of 2 states | 2 | 3.8720 | -0.00407 .. +0.000501 | zero within resolution in 2 of 2 states | 1.095 |
| mux2i_1 | S | rise | held | 2 | 4.2082 | -0.0105 .. -0.00286 | zero within resolution in 2 of 2 states | 2 | 3.8353 | -0.00495 .. +0.000327 | zero within resolution in 2 of 2 states | 1.097 |
| mux2i_1 | S | fall | switching | 2 | 3.5992 | -0.00596 .. +2.57e-05 | zero within resolution in 2 of 2 states | 2 | 3.3388 | -0.00782 .. -1.05e-05 | zero within resolution in 2 of 2 states | 1.078 |
| mux2i_1 | S | fall | held | 2 | 3.6363 | -0.00655 .. +0.000341 | zero within resolution in 2 of 2 states | 2 | 3.3642 | -0.00839 .. -4.76e-06 | zero within resolution in 2 of 2 states | 1.081 |
| a22oi_1 | A1 | rise | switching | 3 | 1.9635 | -0.00586 .. -0.00418 | zero within resolution in 3 of 3 states | 3 | 1.7197 | +0.0137 .. +0.0142 | zero within resolution in 3 of 3 states | 1.142 |
| a22oi_1 | A1 | rise | held | 5 | 1.9097 | -0.0593 .. -0.0103 | negative in 1, zero within resolution in 4 of 5 states | 5 | 1.6741 | -0.0544 .. -0.00533 | negative in 1, zero within resolution in 4 of 5 states | 1.141 |
| a22oi_1 | A1 | fall | switching | 3 | 1.8589 | -0.00916 .. -0.0068 | zero within resolution in 3 of 3 states | 3 | 1.7266 | -0.00916 .. -0.00607 | zero within resolution in 3 of 3 states | 1.077 |
| a22oi_1 | A1 | fall | held | 5 | 1.6806 | -0.0136 .. -0.00489 | zero within resolution in 5 of 5 states | 5 | 1.5158 | -0.0149 .. -0.00493 | zero within resolution in 5 of 5 states | 1.109 |
| a22oi_1 | A2 | rise | switching | 3 | 2.1946 | -0.012 .. -0.01 | zero within resolution in 3 of 3 states | 3 | 1.9726 | -0.00442 .. -0.00236 | zero within resolution in 3 of 3 states | 1.113 |
| a22oi_1 | A2 | rise | held | 5 | 2.1086 | -0.00454 .. +3.39e-08 | zero within resolution in 5 of 5 states | 5 | 1.8927 | -0.00333 .. +1.37e-08 | zero within resolution in 5 of 5 states | 1.114 |
| a22oi_1 | A2 | fall | switching | 3 | 1.8589 | -0.00597 .. -0.00537 | zero within resolution in 3 of 3 states | 3 | 1.7266 | -0.00782 .. -0.00689 | zero within resolution in 3 of 3 states | 1.077 |
| a22oi_1 | A2 | fall | held | 5 | 1.8697 | -0.00534 .. +0.000255 | zero within resolution in 5 of 5 states | 5 | 1.7175 | -0.00675 .. +8.6e-05 | zero within resolution in 5 of 5 states | 1.089 |
| a22oi_1 | B1 | rise | switching | 3 | 1.9635 | +0.0228 .. +0.0253 | positive in 3 of 3 states | 3 | 1.7197 | +0.0457 .. +0.0459 | positive in 3 of 3 states | 1.142 |
| a22oi_1 | B1 | rise | held | 5 | 1.6258 | -0.0692 .. -0.00623 | negative in 2, zero within resolution in 3 of 5 states | 5 | 1.4479 | -0.0628 .. +0.00669 | negative in 2, zero within resolution in 3 of 5 states | 1.123 |
| a22oi_1 | B1 | fall | switching | 3 | 1.7524 | -0.0257 .. -0.0198 | negative in 3 of 3 states | 3 | 1.6423 | -0.0248 .. -0.0184 | negative in 3 of 3 states | 1.067 |
| a22oi_1 | B1 | fall | held | 5 | 1.5306 | -0.0755 .. -0.0177 | negative in 5 of 5 states | 5 | 1.3927 | -0.0655 .. -0.0154 | negative in 4, zero within resolution in 1 of 5 states | 1.099 |
| a22oi_1 | B2 | rise | switching | 3 | 2.1946 | +0.00447 .. +0.00575 | zero within resolution in 3 of 3 states | 3 | 1.9726 | +0.0196 .. +0.0209 | positive in 2, zero within resolution in 1 of 3 states | 1.113 |
| a22oi_1 | B2 | rise | held | 5 | 1.8248 | -0.00713 .. +0.00788 | zero within resolution in 5 of 5 states | 5 | 1.6665 | -0.0049 .. +0.0137 | zero within resolution in 5 of 5 states | 1.095 |
| a22oi_1 | B2 | fall | switching | 3 | 1.7524 | -0.0165 .. -0.0144 | zero within resolution in 3 of 3 states | 3 | 1.6423 | -0.0179 .. -0.0155 | negative in 2, zero within resolution in 1 of 3 states | 1.067 |
| a22oi_1 | B2 | fall | held | 5 | 1.7197 | -0.0425 .. -0.000676 | negative in 3, zero within resolution in 2 of 5 states | 5 | 1.5944 | -0.0353 .. -0.000655 | negative in 3, zero within resolution in 2 of 5 states | 1.079 |
| xor2_1 | A | rise | switching | 2 | 4.2124 | -0.0137 .. +0.000459 | zero within resolution in 2 of 2 states | 2 | 3.7966 | -0.000403 .. +0.000592 | zero within resolution in 2 of 2 states | 1.110 |
| xor2_1 | A | fall | switching | 2 | 3.6693 | -0.00774 .. -0.00372 | zero within resolution in 2 of 2 states | 2 | 3.3974 | -0.00936 .. -0.00391 | zero within resolution in 2 of 2 states | 1.080 |
| xor2_1 | B | rise | switching | 2 | 3.8213 | -0.0342 .. -0.00131 | zero within resolution in 2 of 2 states | 2 | 3.4647 | -0.0163 .. +0.0225 | zero within resolution in 2 of 2 states | 1.103 |
| xor2_1 | B | fall | switching | 2 | 3.2646 | -0.0206 .. -0.0114 | zero within resolution in 2 of 2 states | 2 | 3.0289 | -0.0199 .. -0.011 | zero within resolution in 2 of 2 states | 1.078 |
| einvp_1 | A | rise | switching | 1 | 1.9703 | +0.0278 .. +0.0278 | positive in 1 of 1 state | 1 | 1.7230 | +0.052 .. +0.052 | positive in 1 of 1 state | 1.144 |
| einvp_1 | A | rise | held | 2 | 1.5246 | -0.122 .. -0.0601 | negative in 2 of 2 states | 2 | 1.3917 | -0.129 .. -0.0367 | negative in 2 of 2 states | 1.096 |
| einvp_1 | A | fall | switching | 1 | 1.6875 | -0.0271 .. -0.0271 | negative in 1 of 1 state | 1 | 1.5934 | -0.0268 .. -0.0268 | negative in 1 of 1 state | 1.059 |
| einvp_1 | A | fall | held | 2 | 1.4599 | -0.103 .. -0.034 | negative in 2 of 2 states | 2 | 1.3456 | -0.0869 .. -0.0373 | negative in 2 of 2 states | 1.085 |
| einvp_1 | TE | rise | switching | 4 | 1.9465 | -0.0094 .. +1.77e-05 | zero within resolution in 4 of 4 states | 4 | 1.9345 | -0.00791 .. +0.000519 | zero within resolution in 4 of 4 states | 1.006 |
| einvp_1 | TE | fall | switching | 2 | 1.7524 | -0.00648 .. +2.03e-05 | zero within resolution in 2 of 2 states | 2 | 1.7183 | -0.00847 .. -1.31e-05 | zero within resolution in 2 of 2 states | 1.020 |
| inv_2 | A | rise | switching | 1 | 4.0490 | +0.16 .. +0.16 | positive in 1 of 1 state | 1 | 3.5905 | +0.24 .. +0.24 | positive in 1 of 1 state | 1.128 |
| inv_2 | A | fall | switching | 1 | 3.7583 | -0.124 .. -0.124 | negative in 1 of 1 state | 1 | 3.4779 | -0.107 .. -0.107 | negative in 1 of 1 state | 1.081 |
| buf_1 | A | rise | switching | 1 | 1.6898 | +0.00133 .. +0.00133 | zero within resolution in 1 of 1 state | 1 | 1.5668 | +0.00164 .. +0.00164 | zero within resolution in 1 of 1 state | 1.079 |
| buf_1 | A | fall | switching | 1 | 1.4332 | -0.00278 .. -0.00278 | zero within resolution in 1 of 1 state | 1 | 1.3349 | -0.00195 .. -0.00195 | zero within resolution in 1 of 1 state | 1.074 |
| nand2_1 | A | rise | switching | 1 | 1.9355 | +0.0231 .. +0.0231 | positive in 1 of 1 state | 1 | 1.7009 | +0.0411 .. +0.0411 | positive in 1 of 1 state | 1.138 |
| nand2_1 | A | rise | held | 1 | 1.7684 | +0.004 .. +0.004 | zero within resolution in 1 of 1 state | 1 | 1.5225 | +0.0072 .. +0.0072 | zero within resolution in 1 of 1 state | 1.161 |
| nand2_1 | A | fall | switching | 1 | 1.8808 | -0.0295 .. -0.0295 | negative in 1 of 1 state | 1 | 1.7449 | -0.0271 .. -0.0271 | negative in 1 of 1 state | 1.078 |
| nand2_1 | A | fall | held | 1 | 1.6278 | -0.0696 .. -0.0696 | negative in 1 of 1 state | 1 | 1.4318 | -0.0553 .. -0.0553 | negative in 1 of 1 state | 1.137 |
| nand2_1 | B | rise | switching | 1 | 2.1666 | +0.00103 .. +0.00103 | zero within resolution in 1 of 1 state | 1 | 1.9538 | +0.0138 .. +0.0138 | zero within resolution in 1 of 1 state | 1.109 |
| nand2_1 | B | rise | held | 1 | 2.1000 | +0.0102 .. +0.0102 | zero within resolution in 1 of 1 state | 1 | 1.8870 | +0.00914 .. +0.00914 | zero within resolution in 1 of 1 state | 1.113 |
| nand2_1 | B | fall | switching | 1 | 1.8808 | -0.0183 .. -0.0183 | zero within resolution in 1 of 1 state | 1 | 1.7449 | -0.0194 .. -0.0194 | negative in 1 of 1 state | 1.078 |
| nand2_1 | B | fall | held | 1 | 1.9430 | -0.0401 .. -0.0401 | negative in 1 of 1 state | 1 | 1.7679 | -0.0299 .. -0.0299 | negative in 1 of 1 state | 1.099 |

### hdll plain against hd extracted

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 15.7389 | 16.5312 | 0.952 |
| inv_8 | A | rise_capacitance | 17.7308 | 18.4296 | 0.962 |
| inv_8 | A | fall_capacitance | 13.7470 | 14.6329 | 0.939 |
| mux2i_1 | A0 | capacitance | 1.8380 | 2.0302 | 0.905 |
| mux2i_1 | A0 | rise_capacitance | 1.9950 | 2.1049 | 0.948 |
| mux2i_1 | A0 | fall_capacitance | 1.6809 | 1.9554 | 0.860 |
| mux2i_1 | A1 | capacitance | 1.8328 | 2.1373 | 0.858 |
| mux2i_1 | A1 | rise_capacitance | 1.9954 | 2.2376 | 0.892 |
| mux2i_1 | A1 | fall_capacitance | 1.6703 | 2.0371 | 0.820 |
| mux2i_1 | S | capacitance | 3.9148 | 4.3249 | 0.905 |
| mux2i_1 | S | rise_capacitance | 4.2333 | 4.5802 | 0.924 |
| mux2i_1 | S | fall_capacitance | 3.5962 | 4.0695 | 0.884 |
| a22oi_1 | A1 | capacitance | 1.9044 | 2.1198 | 0.898 |
| a22oi_1 | A1 | rise_capacitance | 1.9582 | 2.1276 | 0.920 |
| a22oi_1 | A1 | fall_capacitance | 1.8505 | 2.1121 | 0.876 |
| a22oi_1 | A2 | capacitance | 2.0182 | 2.1900 | 0.922 |
| a22oi_1 | A2 | rise_capacitance | 2.1833 | 2.3093 | 0.945 |
| a22oi_1 | A2 | fall_capacitance | 1.8531 | 2.0707 | 0.895 |
| a22oi_1 | B1 | capacitance | 1.8580 | 2.0787 | 0.894 |
| a22oi_1 | B1 | rise_capacitance | 1.9872 | 2.1423 | 0.928 |
| a22oi_1 | B1 | fall_capacitance | 1.7289 | 2.0151 | 0.858 |
| a22oi_1 | B2 | capacitance | 1.9683 | 2.1654 | 0.909 |
| a22oi_1 | B2 | rise_capacitance | 2.2000 | 2.3320 | 0.943 |
| a22oi_1 | B2 | fall_capacitance | 1.7367 | 1.9988 | 0.869 |
| xor2_1 | A | capacitance | 3.9347 | 4.1255 | 0.954 |
| xor2_1 | A | rise_capacitance | 4.2058 | 4.3114 | 0.975 |
| xor2_1 | A | fall_capacitance | 3.6636 | 3.9396 | 0.930 |
| xor2_1 | B | capacitance | 3.5261 | 4.0542 | 0.870 |
| xor2_1 | B | rise_capacitance | 3.8035 | 4.2672 | 0.891 |
| xor2_1 | B | fall_capacitance | 3.2486 | 3.8412 | 0.846 |
| einvp_1 | A | capacitance | 1.8292 | 2.0867 | 0.877 |
| einvp_1 | A | rise_capacitance | 1.9981 | 2.1953 | 0.910 |
| einvp_1 | A | fall_capacitance | 1.6604 | 1.9780 | 0.839 |
| einvp_1 | TE | capacitance | 1.8467 | 2.4418 | 0.756 |
| einvp_1 | TE | rise_capacitance | 1.9442 | 2.5520 | 0.762 |
| einvp_1 | TE | fall_capacitance | 1.7492 | 2.3315 | 0.750 |
| inv_2 | A | capacitance | 3.9216 | 4.0939 | 0.958 |
| inv_2 | A | rise_capacitance | 4.2094 | 4.3234 | 0.974 |
| inv_2 | A | fall_capacitance | 3.6339 | 3.8644 | 0.940 |
| buf_1 | A | capacitance | 1.5608 | 1.8418 | 0.847 |
| buf_1 | A | rise_capacitance | 1.6911 | 1.9693 | 0.859 |
| buf_1 | A | fall_capacitance | 1.4304 | 1.7143 | 0.834 |
| nand2_1 | A | capacitance | 1.9049 | 2.0659 | 0.922 |
| nand2_1 | A | rise_capacitance | 1.9586 | 2.0833 | 0.940 |
| nand2_1 | A | fall_capacitance | 1.8512 | 2.0485 | 0.904 |
| nand2_1 | B | capacitance | 2.0151 | 2.1948 | 0.918 |
| nand2_1 | B | rise_capacitance | 2.1677 | 2.3099 | 0.938 |
| nand2_1 | B | fall_capacitance | 1.8624 | 2.0798 | 0.896 |

#### Static and Miller parts, hdll plain against hd extracted

Per pin, edge and state kind, at the reference slew of the edge (rise 0.035 ns, fall 0.004 ns): the states of that kind with a record there, the mean static part over them, the least and the greatest Miller part (total - static, as measured, with its sign) and the Miller sign of each state, stated only beyond its resolution as in the section on static and Miller parts above; the ratio is of the mean static parts. A pin, edge and kind on one side only reads absent on the other.

| cell | pin | edge | state kind | hdll states | hdll static (mean) | hdll Miller least .. greatest | hdll Miller signs | hd states | hd static (mean) | hd Miller least .. greatest | hd Miller signs | static hdll / hd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | switching | 1 | 16.1959 | +1.53 .. +1.53 | positive in 1 of 1 state | 1 | 16.2336 | +2.2 .. +2.2 | positive in 1 of 1 state | 0.998 |
| inv_8 | A | fall | switching | 1 | 15.0331 | -1.29 .. -1.29 | negative in 1 of 1 state | 1 | 15.7861 | -1.15 .. -1.15 | negative in 1 of 1 state | 0.952 |
| mux2i_1 | A0 | rise | switching | 2 | 1.9702 | +0.0246 .. +0.025 | positive in 2 of 2 states | 2 | 2.0660 | +0.0367 .. +0.0412 | positive in 2 of 2 states | 0.954 |
| mux2i_1 | A0 | rise | held | 2 | 1.5255 | -0.0693 .. -0.0215 | negative in 2 of 2 states | 2 | 1.7730 | -0.0614 .. -0.000804 | negative in 1, zero within resolution in 1 of 2 states | 0.860 |
| mux2i_1 | A0 | fall | switching | 2 | 1.7028 | -0.0244 .. -0.0193 | negative in 2 of 2 states | 2 | 1.9812 | -0.0293 .. -0.0223 | negative in 2 of 2 states | 0.859 |
| mux2i_1 | A0 | fall | held | 2 | 1.4600 | -0.0827 .. -0.0249 | negative in 2 of 2 states | 2 | 1.8021 | -0.0647 .. -0.0288 | negative in 2 of 2 states | 0.810 |
| mux2i_1 | A1 | rise | switching | 2 | 1.9701 | +0.0252 .. +0.0253 | positive in 2 of 2 states | 2 | 2.1959 | +0.0378 .. +0.0456 | positive in 2 of 2 states | 0.897 |
| mux2i_1 | A1 | rise | held | 2 | 1.5251 | -0.0694 .. -0.0218 | negative in 2 of 2 states | 2 | 1.8954 | -0.066 .. -0.0119 | negative in 1, zero within resolution in 1 of 2 states | 0.805 |
| mux2i_1 | A1 | fall | switching | 2 | 1.6924 | -0.0241 .. -0.0201 | negative in 2 of 2 states | 2 | 2.0704 | -0.0366 .. -0.0299 | negative in 2 of 2 states | 0.817 |
| mux2i_1 | A1 | fall | held | 2 | 1.4603 | -0.0823 .. -0.0252 | negative in 2 of 2 states | 2 | 1.8782 | -0.0827 .. -0.0332 | negative in 2 of 2 states | 0.778 |
| mux2i_1 | S | rise | switching | 2 | 4.2402 | -0.0141 .. +0.000299 | zero within resolution in 2 of 2 states | 2 | 4.5827 | -0.00544 .. +0.000447 | zero within resolution in 2 of 2 states | 0.925 |
| mux2i_1 | S | rise | held | 2 | 4.2082 | -0.0105 .. -0.00286 | zero within resolution in 2 of 2 states | 2 | 4.5504 | -0.00449 .. -0.00163 | zero within resolution in 2 of 2 states | 0.925 |
| mux2i_1 | S | fall | switching | 2 | 3.5992 | -0.00596 .. +2.57e-05 | zero within resolution in 2 of 2 states | 2 | 4.0721 | -0.00503 .. -0.000131 | zero within resolution in 2 of 2 states | 0.884 |
| mux2i_1 | S | fall | held | 2 | 3.6363 | -0.00655 .. +0.000341 | zero within resolution in 2 of 2 states | 2 | 4.0979 | -0.0057 .. -0.000262 | zero within resolution in 2 of 2 states | 0.887 |
| a22oi_1 | A1 | rise | switching | 3 | 1.9635 | -0.00586 .. -0.00418 | zero within resolution in 3 of 3 states | 3 | 2.1151 | +0.0116 .. +0.0129 | zero within resolution in 3 of 3 states | 0.928 |
| a22oi_1 | A1 | rise | held | 5 | 1.9097 | -0.0593 .. -0.0103 | negative in 1, zero within resolution in 4 of 5 states | 5 | 2.0818 | -0.0554 .. -0.00831 | negative in 1, zero within resolution in 4 of 5 states | 0.917 |
| a22oi_1 | A1 | fall | switching | 3 | 1.8589 | -0.00916 .. -0.0068 | zero within resolution in 3 of 3 states | 3 | 2.1275 | -0.0166 .. -0.0131 | zero within resolution in 3 of 3 states | 0.874 |
| a22oi_1 | A1 | fall | held | 5 | 1.6806 | -0.0136 .. -0.00489 | zero within resolution in 5 of 5 states | 5 | 1.9333 | -0.0218 .. -0.0109 | negative in 1, zero within resolution in 4 of 5 states | 0.869 |
| a22oi_1 | A2 | rise | switching | 3 | 2.1946 | -0.012 .. -0.01 | zero within resolution in 3 of 3 states | 3 | 2.3141 | -0.00504 .. -0.00452 | zero within resolution in 3 of 3 states | 0.948 |
| a22oi_1 | A2 | rise | held | 5 | 2.1086 | -0.00454 .. +3.39e-08 | zero within resolution in 5 of 5 states | 5 | 2.2437 | -0.00618 .. -0.000292 | zero within resolution in 5 of 5 states | 0.940 |
| a22oi_1 | A2 | fall | switching | 3 | 1.8589 | -0.00597 .. -0.00537 | zero within resolution in 3 of 3 states | 3 | 2.0834 | -0.0132 .. -0.0118 | zero within resolution in 3 of 3 states | 0.892 |
| a22oi_1 | A2 | fall | held | 5 | 1.8697 | -0.00534 .. +0.000255 | zero within resolution in 5 of 5 states | 5 | 2.0908 | -0.0128 .. -0.00193 | zero within resolution in 5 of 5 states | 0.894 |
| a22oi_1 | B1 | rise | switching | 3 | 1.9635 | +0.0228 .. +0.0253 | positive in 3 of 3 states | 3 | 2.1061 | +0.036 .. +0.0367 | positive in 3 of 3 states | 0.932 |
| a22oi_1 | B1 | rise | held | 5 | 1.6258 | -0.0692 .. -0.00623 | negative in 2, zero within resolution in 3 of 5 states | 5 | 1.8453 | -0.0646 .. -0.00117 | negative in 2, zero within resolution in 3 of 5 states | 0.881 |
| a22oi_1 | B1 | fall | switching | 3 | 1.7524 | -0.0257 .. -0.0198 | negative in 3 of 3 states | 3 | 2.0474 | -0.0348 .. -0.0285 | negative in 3 of 3 states | 0.856 |
| a22oi_1 | B1 | fall | held | 5 | 1.5306 | -0.0755 .. -0.0177 | negative in 5 of 5 states | 5 | 1.8054 | -0.0677 .. -0.0274 | negative in 5 of 5 states | 0.848 |
| a22oi_1 | B2 | rise | switching | 3 | 2.1946 | +0.00447 .. +0.00575 | zero within resolution in 3 of 3 states | 3 | 2.3202 | +0.0115 .. +0.012 | zero within resolution in 3 of 3 states | 0.946 |
| a22oi_1 | B2 | rise | held | 5 | 1.8248 | -0.00713 .. +0.00788 | zero within resolution in 5 of 5 states | 5 | 2.0210 | -0.00681 .. +0.00696 | zero within resolution in 5 of 5 states | 0.903 |
| a22oi_1 | B2 | fall | switching | 3 | 1.7524 | -0.0165 .. -0.0144 | zero within resolution in 3 of 3 states | 3 | 2.0186 | -0.0208 .. -0.0186 | negative in 1, zero within resolution in 2 of 3 states | 0.868 |
| a22oi_1 | B2 | fall | held | 5 | 1.7197 | -0.0425 .. -0.000676 | negative in 3, zero within resolution in 2 of 5 states | 5 | 1.9774 | -0.0364 .. -0.00216 | negative in 3, zero within resolution in 2 of 5 states | 0.870 |
| xor2_1 | A | rise | switching | 2 | 4.2124 | -0.0137 .. +0.000459 | zero within resolution in 2 of 2 states | 2 | 4.3121 | -0.00207 .. +0.000682 | zero within resolution in 2 of 2 states | 0.977 |
| xor2_1 | A | fall | switching | 2 | 3.6693 | -0.00774 .. -0.00372 | zero within resolution in 2 of 2 states | 2 | 3.9445 | -0.00708 .. -0.00275 | zero within resolution in 2 of 2 states | 0.930 |
| xor2_1 | B | rise | switching | 2 | 3.8213 | -0.0342 .. -0.00131 | zero within resolution in 2 of 2 states | 2 | 4.2694 | -0.0219 .. +0.0175 | zero within resolution in 2 of 2 states | 0.895 |
| xor2_1 | B | fall | switching | 2 | 3.2646 | -0.0206 .. -0.0114 | zero within resolution in 2 of 2 states | 2 | 3.8571 | -0.0194 .. -0.0125 | zero within resolution in 2 of 2 states | 0.846 |
| einvp_1 | A | rise | switching | 1 | 1.9703 | +0.0278 .. +0.0278 | positive in 1 of 1 state | 1 | 2.1470 | +0.0483 .. +0.0483 | positive in 1 of 1 state | 0.918 |
| einvp_1 | A | rise | held | 2 | 1.5246 | -0.122 .. -0.0601 | negative in 2 of 2 states | 2 | 1.8455 | -0.14 .. -0.0484 | negative in 2 of 2 states | 0.826 |
| einvp_1 | A | fall | switching | 1 | 1.6875 | -0.0271 .. -0.0271 | negative in 1 of 1 state | 1 | 2.0287 | -0.0507 .. -0.0507 | negative in 1 of 1 state | 0.832 |
| einvp_1 | A | fall | held | 2 | 1.4599 | -0.103 .. -0.034 | negative in 2 of 2 states | 2 | 1.8349 | -0.111 .. -0.056 | negative in 2 of 2 states | 0.796 |
| einvp_1 | TE | rise | switching | 4 | 1.9465 | -0.0094 .. +1.77e-05 | zero within resolution in 4 of 4 states | 4 | 2.5534 | -0.0066 .. +0.000832 | zero within resolution in 4 of 4 states | 0.762 |
| einvp_1 | TE | fall | switching | 2 | 1.7524 | -0.00648 .. +2.03e-05 | zero within resolution in 2 of 2 states | 2 | 2.3343 | -0.00553 .. -0.000221 | zero within resolution in 2 of 2 states | 0.751 |
| inv_2 | A | rise | switching | 1 | 4.0490 | +0.16 .. +0.16 | positive in 1 of 1 state | 1 | 4.0893 | +0.234 .. +0.234 | positive in 1 of 1 state | 0.990 |
| inv_2 | A | fall | switching | 1 | 3.7583 | -0.124 .. -0.124 | negative in 1 of 1 state | 1 | 3.9781 | -0.114 .. -0.114 | negative in 1 of 1 state | 0.945 |
| buf_1 | A | rise | switching | 1 | 1.6898 | +0.00133 .. +0.00133 | zero within resolution in 1 of 1 state | 1 | 1.9676 | +0.00171 .. +0.00171 | zero within resolution in 1 of 1 state | 0.859 |
| buf_1 | A | fall | switching | 1 | 1.4332 | -0.00278 .. -0.00278 | zero within resolution in 1 of 1 state | 1 | 1.7166 | -0.00225 .. -0.00225 | zero within resolution in 1 of 1 state | 0.835 |
| nand2_1 | A | rise | switching | 1 | 1.9355 | +0.0231 .. +0.0231 | positive in 1 of 1 state | 1 | 2.0442 | +0.0391 .. +0.0391 | positive in 1 of 1 state | 0.947 |
| nand2_1 | A | rise | held | 1 | 1.7684 | +0.004 .. +0.004 | zero within resolution in 1 of 1 state | 1 | 1.8828 | +0.00553 .. +0.00553 | zero within resolution in 1 of 1 state | 0.939 |
| nand2_1 | A | fall | switching | 1 | 1.8808 | -0.0295 .. -0.0295 | negative in 1 of 1 state | 1 | 2.0839 | -0.0355 .. -0.0355 | negative in 1 of 1 state | 0.903 |
| nand2_1 | A | fall | held | 1 | 1.6278 | -0.0696 .. -0.0696 | negative in 1 of 1 state | 1 | 1.7880 | -0.0633 .. -0.0633 | negative in 1 of 1 state | 0.910 |
| nand2_1 | B | rise | switching | 1 | 2.1666 | +0.00103 .. +0.00103 | zero within resolution in 1 of 1 state | 1 | 2.3013 | +0.00868 .. +0.00868 | zero within resolution in 1 of 1 state | 0.942 |
| nand2_1 | B | rise | held | 1 | 2.1000 | +0.0102 .. +0.0102 | zero within resolution in 1 of 1 state | 1 | 2.2386 | +0.00731 .. +0.00731 | zero within resolution in 1 of 1 state | 0.938 |
| nand2_1 | B | fall | switching | 1 | 1.8808 | -0.0183 .. -0.0183 | zero within resolution in 1 of 1 state | 1 | 2.0988 | -0.019 .. -0.019 | zero within resolution in 1 of 1 state | 0.896 |
| nand2_1 | B | fall | held | 1 | 1.9430 | -0.0401 .. -0.0401 | negative in 1 of 1 state | 1 | 2.1385 | -0.0328 .. -0.0328 | negative in 1 of 1 state | 0.909 |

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

Read from the written Liberty build/ci/liberty/sky130_fd_sc_hd__tt_025C_1v80.lib, made by `python -m kipin.liberty.merge build` at commit cd1860391561. Fragments: each one's own comment names its command and commit.

| cell | output | related pin | timing_type | timing_sense | when | tables |
|---|---|---|---|---|---|---|
| inv_8 | - | - | - | - | - | left out by the run (7.3: -150.7 ps (-22.0%), 2.20 of the limit); on the unmet list |
| mux2i_1 | - | - | - | - | - | left out by the run (7.2: -0.1019 fF (-5.5%) against the AC reference 1.8537 fF, 1.13 of the bound); on the unmet list |
| a22oi_1 | Y | A1 | combinational | negative_unate | A2&!B1&!B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | A1 | combinational | negative_unate | A2&!B1&B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | A1 | combinational | negative_unate | A2&B1&!B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | A2 | combinational | negative_unate | A1&!B1&!B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | A2 | combinational | negative_unate | A1&!B1&B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | A2 | combinational | negative_unate | A1&B1&!B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | B1 | combinational | negative_unate | !A1&!A2&B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | B1 | combinational | negative_unate | !A1&A2&B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | B1 | combinational | negative_unate | A1&!A2&B2 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | B2 | combinational | negative_unate | !A1&!A2&B1 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | B2 | combinational | negative_unate | !A1&A2&B1 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| a22oi_1 | Y | B2 | combinational | negative_unate | A1&!A2&B1 | cell_rise, cell_fall, rise_transition, fall_transition 7 x 7 |
| xor2_1 | - | - | - | - | - | left out by the run (7.3: +3.6 ps (+5.7%), 1.13 of the limit); on the unmet list |
| einvp_1 | - | - | - | - | - | left out by the run (7.3: +10.2 ps (+11.2%), 2.24 of the limit); on the unmet list |
| inv_2 | Y | A | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| buf_1 | X | A | combinational | positive_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| nand2_1 | Y | A | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| nand2_1 | Y | B | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |

Per-state arcs of opposite senses in this library: none. Arcs written non_unate: 0.

Grid of each cell: the grid of its written 2-D tables against the rule (config/kipin.toml [nldm], [nldm.compact]), and the size of its fragment build/ci/liberty/fragments/sky130_fd_sc_hd/tt_025C_1v80/<cell>.lib.

| cell | timing arcs | grid by the rule (slews x loads) | grid written | 1-D tables written | fragment bytes | fragment made by |
|---|---|---|---|---|---|---|
| inv_8 | - | - | - | - | - | left out by the run (7.3: -150.7 ps (-22.0%), 2.20 of the limit); on the unmet list |
| mux2i_1 | - | - | - | - | - | left out by the run (7.2: -0.1019 fF (-5.5%) against the AC reference 1.8537 fF, 1.13 of the bound); on the unmet list |
| a22oi_1 | 12 | 7 x 7 (compact: more than 4 arcs) | 7 x 7 | none | 45890 (under 50000) | `python -m kipin run` at commit cd1860391561 |
| xor2_1 | - | - | - | - | - | left out by the run (7.3: +3.6 ps (+5.7%), 1.13 of the limit); on the unmet list |
| einvp_1 | - | - | - | - | - | left out by the run (7.3: +10.2 ps (+11.2%), 2.24 of the limit); on the unmet list |
| inv_2 | 1 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 9145 (under 50000) | `python -m kipin run` at commit cd1860391561 |
| buf_1 | 1 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 9102 (under 50000) | `python -m kipin run` at commit cd1860391561 |
| nand2_1 | 2 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 17172 (under 50000) | `python -m kipin run` at commit cd1860391561 |

### sky130_fd_sc_hdll

Read from the written Liberty build/ci/liberty/sky130_fd_sc_hdll__tt_025C_1v80.lib, made by `python -m kipin.liberty.merge build` at commit cd1860391561. Fragments: each one's own comment names its command and commit.

| cell | output | related pin | timing_type | timing_sense | when | tables |
|---|---|---|---|---|---|---|
| inv_8 | - | - | - | - | - | left out by the run (7.3: -85.4 ps (-15.2%), 1.52 of the limit); on the unmet list |
| mux2i_1 | - | - | - | - | - | left out by the run (7.4: min -23.23% (OpenSTA 562.45 ps, ngspice 732.66 ps), 1.16 of the wider bound of its class's measured format limit); on the unmet list |
| a22oi_1 | - | - | - | - | - | left out by the run (7.3: +4.1 ps (+5.5%), 1.11 of the limit); on the unmet list |
| xor2_1 | - | - | - | - | - | left out by the run (7.3: +13.7 ps (+12.5%), 1.25 of the limit); on the unmet list |
| einvp_1 | - | - | - | - | - | left out by the run (7.3: +9.5 ps (+15.3%), 3.06 of the limit); on the unmet list |
| inv_2 | Y | A | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| buf_1 | X | A | combinational | positive_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| nand2_1 | Y | A | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |
| nand2_1 | Y | B | combinational | negative_unate | - | cell_rise, cell_fall, rise_transition, fall_transition 12 x 11 |

Per-state arcs of opposite senses in this library: none. Arcs written non_unate: 0.

Grid of each cell: the grid of its written 2-D tables against the rule (config/kipin.toml [nldm], [nldm.compact]), and the size of its fragment build/ci/liberty/fragments/sky130_fd_sc_hdll/tt_025C_1v80/<cell>.lib.

| cell | timing arcs | grid by the rule (slews x loads) | grid written | 1-D tables written | fragment bytes | fragment made by |
|---|---|---|---|---|---|---|
| inv_8 | - | - | - | - | - | left out by the run (7.3: -85.4 ps (-15.2%), 1.52 of the limit); on the unmet list |
| mux2i_1 | - | - | - | - | - | left out by the run (7.4: min -23.23% (OpenSTA 562.45 ps, ngspice 732.66 ps), 1.16 of the wider bound of its class's measured format limit); on the unmet list |
| a22oi_1 | - | - | - | - | - | left out by the run (7.3: +4.1 ps (+5.5%), 1.11 of the limit); on the unmet list |
| xor2_1 | - | - | - | - | - | left out by the run (7.3: +13.7 ps (+12.5%), 1.25 of the limit); on the unmet list |
| einvp_1 | - | - | - | - | - | left out by the run (7.3: +9.5 ps (+15.3%), 3.06 of the limit); on the unmet list |
| inv_2 | 1 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 9110 (under 50000) | `python -m kipin run` at commit cd1860391561 |
| buf_1 | 1 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 9113 (under 50000) | `python -m kipin run` at commit cd1860391561 |
| nand2_1 | 2 | 12 x 11 (at most 4 arcs) | 12 x 11 | none | 17170 (under 50000) | `python -m kipin run` at commit cd1860391561 |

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

Capacitance (fF) of every input pin of einvp_1 per edge and state kind, at the reference slew of the edge (rise 0.035 ns, fall 0.004 ns): the states of that kind, the mean, least and greatest total (the 5.1 figure) over them and their Miller signs within resolution. Source: the results files, made by `python -m kipin run` at commit cd1860391561.

#### sky130_fd_sc_hd, plain

| cell | pin | edge | state kind | states | total (mean) | total least .. greatest | Miller signs |
|---|---|---|---|---|---|---|---|
| einvp_1 | A | rise | switching | TE=1 | 1.7749 | 1.7749 .. 1.7749 | positive in 1 of 1 state |
| einvp_1 | A | rise | held | TE=0,Z=0; TE=0,Z=1 | 1.3089 | 1.1837 .. 1.4342 | negative in 2 of 2 states |
| einvp_1 | A | fall | switching | TE=1 | 1.5667 | 1.5667 .. 1.5667 | negative in 1 of 1 state |
| einvp_1 | A | fall | held | TE=0,Z=0; TE=0,Z=1 | 1.2835 | 1.2103 .. 1.3568 | negative in 2 of 2 states |
| einvp_1 | TE | rise | switching | A=0,Z=0; A=0,Z=1; A=1,Z=0; A=1,Z=1 | 1.9327 | 1.9047 .. 1.9886 | zero within resolution in 4 of 4 states |
| einvp_1 | TE | fall | switching | A=0; A=1 | 1.7140 | 1.6794 .. 1.7486 | zero within resolution in 2 of 2 states |

#### sky130_fd_sc_hd, extracted (the written kind)

| cell | pin | edge | state kind | states | total (mean) | total least .. greatest | Miller signs |
|---|---|---|---|---|---|---|---|
| einvp_1 | A | rise | switching | TE=1 | 2.1953 | 2.1953 .. 2.1953 | positive in 1 of 1 state |
| einvp_1 | A | rise | held | TE=0,Z=0; TE=0,Z=1 | 1.7512 | 1.5877 .. 1.9148 | negative in 2 of 2 states |
| einvp_1 | A | fall | switching | TE=1 | 1.9780 | 1.9780 .. 1.9780 | negative in 1 of 1 state |
| einvp_1 | A | fall | held | TE=0,Z=0; TE=0,Z=1 | 1.7515 | 1.6520 .. 1.8510 | negative in 2 of 2 states |
| einvp_1 | TE | rise | switching | A=0,Z=0; A=0,Z=1; A=1,Z=0; A=1,Z=1 | 2.5520 | 2.5349 .. 2.5957 | zero within resolution in 4 of 4 states |
| einvp_1 | TE | fall | switching | A=0; A=1 | 2.3315 | 2.3131 .. 2.3498 | zero within resolution in 2 of 2 states |

Enable and disable delays at the first and last input transitions of each table (and, for the enable tables, its first and last loads), as written.

Read from the written Liberty build/ci/liberty/sky130_fd_sc_hd__tt_025C_1v80.lib, made by `python -m kipin.liberty.merge build` at commit cd1860391561.

| cell | arc | timing_type | timing_sense | table | input transition (ns) | load (pF) | delay (ps) |
|---|---|---|---|---|---|---|---|
| einvp_1 | - | - | - | - | left out by the run (7.3: +10.2 ps (+11.2%), 2.24 of the limit); on the unmet list |  |  |

Disable delays below zero in the written tables: none.

### sky130_fd_sc_hdll

Capacitance (fF) of every input pin of einvp_1 per edge and state kind, at the reference slew of the edge (rise 0.035 ns, fall 0.004 ns): the states of that kind, the mean, least and greatest total (the 5.1 figure) over them and their Miller signs within resolution. Source: the results files, made by `python -m kipin run` at commit cd1860391561.

#### sky130_fd_sc_hdll, plain (the written kind)

| cell | pin | edge | state kind | states | total (mean) | total least .. greatest | Miller signs |
|---|---|---|---|---|---|---|---|
| einvp_1 | A | rise | switching | TE=1 | 1.9981 | 1.9981 .. 1.9981 | positive in 1 of 1 state |
| einvp_1 | A | rise | held | TE=0,Z=0; TE=0,Z=1 | 1.4334 | 1.2485 .. 1.6183 | negative in 2 of 2 states |
| einvp_1 | A | fall | switching | TE=1 | 1.6604 | 1.6604 .. 1.6604 | negative in 1 of 1 state |
| einvp_1 | A | fall | held | TE=0,Z=0; TE=0,Z=1 | 1.3913 | 1.3467 .. 1.4358 | negative in 2 of 2 states |
| einvp_1 | TE | rise | switching | A=0,Z=0; A=0,Z=1; A=1,Z=0; A=1,Z=1 | 1.9442 | 1.9222 .. 1.9966 | zero within resolution in 4 of 4 states |
| einvp_1 | TE | fall | switching | A=0; A=1 | 1.7492 | 1.7116 .. 1.7868 | zero within resolution in 2 of 2 states |

Enable and disable delays at the first and last input transitions of each table (and, for the enable tables, its first and last loads), as written.

Read from the written Liberty build/ci/liberty/sky130_fd_sc_hdll__tt_025C_1v80.lib, made by `python -m kipin.liberty.merge build` at commit cd1860391561.

| cell | arc | timing_type | timing_sense | table | input transition (ns) | load (pF) | delay (ps) |
|---|---|---|---|---|---|---|---|
| einvp_1 | - | - | - | - | left out by the run (7.3: +9.5 ps (+15.3%), 3.06 of the limit); on the unmet list |  |  |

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

LVS was run by `python -m kipin run` at commit cd1860391561.
sky130_fd_sc_hdll: no extracted kind is built, so no LVS (on the unmet list).

## Gates

Each gate's record, its state against the current run record (pass; FAIL; MISSING: no record, the gate has not run; STALE: it judged another run than the current run.json; GARBLED: not in the record format), the commit of the code that ran it and the run it judged. Only a pass on the current run is passed.

| gate | state | figure | limit | command | commit (ran the gate) | run judged | reason |
|---|---|---|---|---|---|---|---|
| 7.1 shipped tables | pass | sky130_fd_sc_hd plain: median \|error\| 24.40% over 48; sky130_fd_sc_hd extracted: median \|error\| 7.54% over 48; sky130_fd_sc_hdll plain: median \|error\| 18.32% over 48 | sky130_fd_sc_hd plain <= 25%; sky130_fd_sc_hd extracted <= 10%; sky130_fd_sc_hdll plain <= 25% | `python -m kipin.gates.shipped` | cd18603 | 45e7641adb4942d6bbb73134545e8bfb (commit cd1860391561) | sky130_fd_sc_hd plain: median \|error\| 24.40% over 48; sky130_fd_sc_hd extracted: median \|error\| 7.54% over 48; sky130_fd_sc_hdll plain: median \|error\| 18.32% over 48 |
| 7.2 independent AC run | pass | 328 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) | max(ac_rel x reference, ac_abs_fF) = max(5%, 0.05 fF) | `python -m kipin.gates.ac` | cd18603 | 45e7641adb4942d6bbb73134545e8bfb (commit cd1860391561) | 328 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) |
| 7.3 direct transistor runs | pass | sky130_fd_sc_hd: worst -4.567 ps (-4.99%) at sky130_fd_sc_hd a22oi_1/A1 x8 slew 0.02 ns input fall nominal (state A2=1,B1=0,B2=0), 1.00 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance (given, not judged) +8.07% at sky130_fd_sc_hd buf_1/A rise_capacitance_range min; sky130_fd_sc_hdll: worst -3.639 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance (given, not judged) +11.49% at sky130_fd_sc_hdll nand2_1/A fall_capacitance_range min; 352 points judged, 48 range ends given, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst +9.00% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input rise capacitance (state -), 1.80 of the bound | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps), the worst point: (a) nominal capacitances alone at switching points, either way; (b) min analysis against the least and max analysis against the greatest ngspice delay over the pin's states, either way; format-limit classes (7.3 (c)) in (a) and (b) at 2 times the bound (config/kipin.toml [direct] format_limit_factor, the specification's wider bound, section 7 preamble) | `python -m kipin.gates.direct` | cd18603 | 45e7641adb4942d6bbb73134545e8bfb (commit cd1860391561) | sky130_fd_sc_hd: worst -4.567 ps (-4.99%) at sky130_fd_sc_hd a22oi_1/A1 x8 slew 0.02 ns input fall nominal (state A2=1,B1=0,B2=0), 1.00 of the limit; sky130_fd_sc_hd: range end furthest from the delay-effective capacitance (given, not judged) +8.07% at sky130_fd_sc_hd buf_1/A rise_capacitance_range min; sky130_fd_sc_hdll: worst -3.639 ps (-4.81%) at sky130_fd_sc_hdll nand2_1/A x8 slew 0.02 ns input fall nominal (state B=1), 0.96 of the limit; sky130_fd_sc_hdll: range end furthest from the delay-effective capacitance (given, not judged) +11.49% at sky130_fd_sc_hdll nand2_1/A fall_capacitance_range min; 352 points judged, 48 range ends given, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst +9.00% at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input rise capacitance (state -), 1.80 of the bound |
| 7.4 whole timed paths | pass | sky130_fd_sc_hd nominal: worst -7.72% at sky130_fd_sc_hd path support/f3/0.02ns input fall nominal (0.77 of the limit); sky130_fd_sc_hd min: worst -9.65% at sky130_fd_sc_hd path a22oi_q/f1/0.08ns input fall min (0.97 of the limit); sky130_fd_sc_hd max: worst -7.09% at sky130_fd_sc_hd path support/f3/0.02ns input fall max (0.71 of the limit); sky130_fd_sc_hdll nominal: worst -7.94% at sky130_fd_sc_hdll path support/f3/0.02ns input fall nominal (0.79 of the limit); sky130_fd_sc_hdll min: worst -9.57% at sky130_fd_sc_hdll path support/f3/0.6ns input rise min (0.96 of the limit); sky130_fd_sc_hdll max: worst -7.37% at sky130_fd_sc_hdll path support/f3/0.02ns input fall max (0.74 of the limit); format limit sky130_fd_sc_hd path a22oi_q min analysis: room library worst -14.05% over 12 points: a measured format limit, judged at the wider bound; format limit sky130_fd_sc_hd path a22oi_q2 min analysis: room library worst -14.22% over 12 points: a measured format limit, judged at the wider bound; 15 format-limit waivers (listed on the unmet list); 144 compared, 0 failures | path_rel = 10% of the ngspice path delay, either way, for the nominal (OpenSTA on the library with its capacitance ranges removed), min analysis and max analysis; a min (max) analysis past it whose class (a config row's points in one library and analysis) is a measured limit of the format (on the room library, the ranges moved to the ends that still bound every state by 7.3, some point of the class still misses 10% on the same side) judged at 2 times it and listed as a waiver | `python -m kipin.gates.paths_gate` | cd18603 | 45e7641adb4942d6bbb73134545e8bfb (commit cd1860391561) | sky130_fd_sc_hd nominal: worst -7.72% at sky130_fd_sc_hd path support/f3/0.02ns input fall nominal (0.77 of the limit); sky130_fd_sc_hd min: worst -9.65% at sky130_fd_sc_hd path a22oi_q/f1/0.08ns input fall min (0.97 of the limit); sky130_fd_sc_hd max: worst -7.09% at sky130_fd_sc_hd path support/f3/0.02ns input fall max (0.71 of the limit); sky130_fd_sc_hdll nominal: worst -7.94% at sky130_fd_sc_hdll path support/f3/0.02ns input fall nominal (0.79 of the limit); sky130_fd_sc_hdll min: worst -9.57% at sky130_fd_sc_hdll path support/f3/0.6ns input rise min (0.96 of the limit); sky130_fd_sc_hdll max: worst -7.37% at sky130_fd_sc_hdll path support/f3/0.02ns input fall max (0.74 of the limit); format limit sky130_fd_sc_hd path a22oi_q min analysis: room library worst -14.05% over 12 points: a measured format limit, judged at the wider bound; format limit sky130_fd_sc_hd path a22oi_q2 min analysis: room library worst -14.22% over 12 points: a measured format limit, judged at the wider bound; 15 format-limit waivers (listed on the unmet list); 144 compared, 0 failures |
| 7.5 NLDM tables against own simulations | pass | sky130_fd_sc_hd combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.050 ps, ngspice 140.518 ps, -1.04%, 0.21 of the limit (64 points); sky130_fd_sc_hd combinational cell_fall: worst a22oi_1 B1->Y (state A1=0,A2=1,B2=1) input rise at 0.424264 ns, 0.0136748 pF: OpenSTA 221.310 ps, ngspice 230.299 ps, -3.90%, 0.78 of the limit (64 points); sky130_fd_sc_hd combinational rise_transition: worst a22oi_1 B1->Y (state A1=0,A2=0,B2=1) input fall at 0.424264 ns, 0.0136748 pF: OpenSTA 288.294 ps, ngspice 280.259 ps, +2.87%, 0.57 of the limit (64 points); sky130_fd_sc_hd combinational fall_transition: worst a22oi_1 B1->Y (state A1=0,A2=0,B2=1) input rise at 1.22474 ns, 0.0979796 pF: OpenSTA 837.412 ps, ngspice 815.478 ps, +2.69%, 0.54 of the limit (64 points); sky130_fd_sc_hdll combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.744 ps, -1.02%, 0.20 of the limit (16 points); sky130_fd_sc_hdll combinational cell_fall: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.053 ps, -3.71%, 0.43 of the limit (16 points); sky130_fd_sc_hdll combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 165.436 ps, ngspice 163.899 ps, +0.94%, 0.19 of the limit (16 points); sky130_fd_sc_hdll combinational fall_transition: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.24 pF: OpenSTA 811.907 ps, ngspice 797.448 ps, +1.81%, 0.36 of the limit (16 points); 80 tables, 320 figures compared, 0 failures | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps) for every delay and transition at every point; OpenSTA's output edge the function's | `python -m kipin.gates.nldm` | cd18603 | 45e7641adb4942d6bbb73134545e8bfb (commit cd1860391561) | sky130_fd_sc_hd combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 139.050 ps, ngspice 140.518 ps, -1.04%, 0.21 of the limit (64 points); sky130_fd_sc_hd combinational cell_fall: worst a22oi_1 B1->Y (state A1=0,A2=1,B2=1) input rise at 0.424264 ns, 0.0136748 pF: OpenSTA 221.310 ps, ngspice 230.299 ps, -3.90%, 0.78 of the limit (64 points); sky130_fd_sc_hd combinational rise_transition: worst a22oi_1 B1->Y (state A1=0,A2=0,B2=1) input fall at 0.424264 ns, 0.0136748 pF: OpenSTA 288.294 ps, ngspice 280.259 ps, +2.87%, 0.57 of the limit (64 points); sky130_fd_sc_hd combinational fall_transition: worst a22oi_1 B1->Y (state A1=0,A2=0,B2=1) input rise at 1.22474 ns, 0.0979796 pF: OpenSTA 837.412 ps, ngspice 815.478 ps, +2.69%, 0.54 of the limit (64 points); sky130_fd_sc_hdll combinational cell_rise: worst buf_1 A->X (state -) input rise at 1.22474 ns, 0.00067082 pF: OpenSTA 115.550 ps, ngspice 116.744 ps, -1.02%, 0.20 of the limit (16 points); sky130_fd_sc_hdll combinational cell_fall: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.00134164 pF: OpenSTA 22.197 ps, ngspice 23.053 ps, -3.71%, 0.43 of the limit (16 points); sky130_fd_sc_hdll combinational rise_transition: worst inv_2 A->Y (state -) input fall at 0.161245 ns, 0.024 pF: OpenSTA 165.436 ps, ngspice 163.899 ps, +0.94%, 0.19 of the limit (16 points); sky130_fd_sc_hdll combinational fall_transition: worst inv_2 A->Y (state -) input rise at 1.22474 ns, 0.24 pF: OpenSTA 811.907 ps, ngspice 797.448 ps, +1.81%, 0.36 of the limit (16 points); 80 tables, 320 figures compared, 0 failures |
| 8.1, 8.2 OpenSTA and Yosys acceptance | pass | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; opensta-listed NOT RUN sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib | no warning or error, no crash, timing paths found through every input pin edge of every cell (OpenSTA: a chain of every cell, and the listed cells' design); every cell mapped to the library (Yosys) | `python -m kipin.gates.tools` | cd18603 | 45e7641adb4942d6bbb73134545e8bfb (commit cd1860391561) | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta-listed PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; opensta-listed NOT RUN sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib |
| 10 planted faults | pass | 7 of 9 faults with a patch caught; F1: not caught: no arc with the fault's property, measured by running its patch: on every arc it was run on, the fault alone moves no judged value past the tolerance (greatest 0.98 of it, sky130_fd_sc_hd inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); none of the 2 arcs judged is caught: sky130_fd_sc_hd inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.98 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); the rest is the clean point's own error; sky130_fd_sc_hdll inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.64 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0323918 state -); the rest is the clean point's own error; F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=33.6753 state - +83491.5% (16698.31 of the limit; clean -2.7%; the fault alone 16698.86 of the tolerance); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 max slew_ns=0.02 load_pF=0.0385954 state - +76.9% (15.38 of the limit; clean +2.5%; the fault alone 14.88 of the tolerance); F5 (arc by rule driver_rise_fall, figure 56.71): sky130_fd_sc_hd inv_2/A input rise fall x1 max slew_ns=0.6 load_pF=0.00386438 state - +282.4% (56.48 of the limit; clean -0.3%; the fault alone 56.54 of the tolerance); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 min slew_ns=0.6 load_pF=0.004192 state - +159.6% (31.92 of the limit; clean -0.7%; the fault alone 32.06 of the tolerance); F7 (arc by rule range_min_for_max, figure 5.592): sky130_fd_sc_hd a22oi_1/B2 input fall rise x8 max slew_ns=0.02 load_pF=0.0117217 state A1=0,A2=0,B1=1 -26.2% (5.25 of the limit; clean +2.4%; the fault alone 5.73 of the tolerance); F8 (arc by rule pin_rise_fall, figure 2.534): sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 state - +15.5% (3.10 of the limit; clean +2.5%; the fault alone 2.60 of the tolerance); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 state - +101.9% (20.38 of the limit; clean +0.9%; the fault alone 20.19 of the tolerance); F6T: not caught: not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +9.5 ps (+15.3%), 3.06 of the limit; 527 s in all | each fault with a patch fails its gate on its own arc by a value outside the tolerance, where the clean record passes and the fault alone moves the value past the tolerance; no catch by a run that dies | `python -m kipin.gates.faults` | cd18603 | 45e7641adb4942d6bbb73134545e8bfb (commit cd1860391561) | 7 of 9 faults with a patch caught; F1: not caught: no arc with the fault's property, measured by running its patch: on every arc it was run on, the fault alone moves no judged value past the tolerance (greatest 0.98 of it, sky130_fd_sc_hd inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); none of the 2 arcs judged is caught: sky130_fd_sc_hd inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.98 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); the rest is the clean point's own error; sky130_fd_sc_hdll inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.64 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0323918 state -); the rest is the clean point's own error; F2: sky130_fd_sc_hdll inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=33.6753 state - +83491.5% (16698.31 of the limit; clean -2.7%; the fault alone 16698.86 of the tolerance); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise fall x8 max slew_ns=0.02 load_pF=0.0385954 state - +76.9% (15.38 of the limit; clean +2.5%; the fault alone 14.88 of the tolerance); F5 (arc by rule driver_rise_fall, figure 56.71): sky130_fd_sc_hd inv_2/A input rise fall x1 max slew_ns=0.6 load_pF=0.00386438 state - +282.4% (56.48 of the limit; clean -0.3%; the fault alone 56.54 of the tolerance); F6: sky130_fd_sc_hdll inv_2/A input rise fall x1 min slew_ns=0.6 load_pF=0.004192 state - +159.6% (31.92 of the limit; clean -0.7%; the fault alone 32.06 of the tolerance); F7 (arc by rule range_min_for_max, figure 5.592): sky130_fd_sc_hd a22oi_1/B2 input fall rise x8 max slew_ns=0.02 load_pF=0.0117217 state A1=0,A2=0,B1=1 -26.2% (5.25 of the limit; clean +2.4%; the fault alone 5.73 of the tolerance); F8 (arc by rule pin_rise_fall, figure 2.534): sky130_fd_sc_hdll inv_2/A input rise fall x8 nominal slew_ns=0.02 load_pF=0.0336753 state - +15.5% (3.10 of the limit; clean +2.5%; the fault alone 2.60 of the tolerance); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.161245 load_pF=0.024 state - +101.9% (20.38 of the limit; clean +0.9%; the fault alone 20.19 of the tolerance); F6T: not caught: not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +9.5 ps (+15.3%), 3.06 of the limit; 527 s in all |

## 7.1 on kit cells no rule choice read

Section 7.1's median |error| of pin capacitance against the kit's shipped tables, on kit cells outside the cell list that no choice of the rule of section 5.3 reads (config/cells_unseen.txt), group by group with what was read of each group's cells and when, and over every group with the cell list's cells: given, not judged: gate 7.1 judges the cell list alone. Read from build/ci/gates/shipped_unseen.json.

- Cells: nor2_1, a21oi_1, o21ai_1, nand3_1, nor3_1, and2_1, a21o_1, xnor2_1, nand2b_1, o22ai_1, a31oi_1, inv_4.
- Made by `python -m kipin.gates.shipped_unseen` at commit cd18603; the cell list's figures are the main job's results of run 45e7641adb4942d6bbb73134545e8bfb (commit cd1860391561).

- Group read_before_rule (nor2_1, a21oi_1, o21ai_1, nand3_1): named by shared case c-71-other-cells, whose 7.1 figure on them was read at commit 9a114b2 (hd plain 25.48 %) before the rule of section 5.3 was chosen again (issue 19 at 7ca30eb, issue 21 at 467ea18); in this file since 55c435b.
- Group first_read_after_rule (nor3_1, and2_1, a21o_1, xnor2_1, nand2b_1, o22ai_1, a31oi_1, inv_4): named by shared case c-71-eight-more (issue 32) and by no Kipin file or its history before; their 7.1 figure was first read at commit 773dc14, after the present rule of section 5.3 was set (467ea18).

Gate 7.1's limits are judged on the cell list alone (config/cells.txt, the cells the rule was chosen on). A median below that is past its limit is a figure not met on cells outside the cell list: it stands on the unmet list, and gate 7.1 does not fail on it. The limits hold on kit cells outside the cell list only where every median below is within them.

| cells | library | kind | median \|error\| | figures | limit (given, not judged) | against the limit |
|---|---|---|---|---|---|---|
| group read_before_rule | sky130_fd_sc_hd | plain | 24.94 % | 33 | 25 % | within |
| group read_before_rule | sky130_fd_sc_hd | extracted | 7.87 % | 33 | 10 % | within |
| group read_before_rule | sky130_fd_sc_hdll | plain | 19.17 % | 33 | 25 % | within |
| group first_read_after_rule | sky130_fd_sc_hd | plain | 26.18 % | 63 | 25 % | past the limit |
| group first_read_after_rule | sky130_fd_sc_hd | extracted | 8.18 % | 63 | 10 % | within |
| group first_read_after_rule | sky130_fd_sc_hdll | plain | 20.16 % | 63 | 25 % | within |
| every group with the cell list's cells | sky130_fd_sc_hd | plain | 25.02 % | 144 | 25 % | past the limit |
| every group with the cell list's cells | sky130_fd_sc_hd | extracted | 7.87 % | 144 | 10 % | within |
| every group with the cell list's cells | sky130_fd_sc_hdll | plain | 19.19 % | 144 | 25 % | within |

## Error histograms against the references of section 7

### 7.1 shipped tables

![shipped tables errors](tt_025C_1v80_shipped_errors.png)

144 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.shipped` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; drawn by `python -m kipin report` at commit eeae6999bde1.

### 7.2 independent AC run

![independent AC run errors](tt_025C_1v80_ac_errors.png)

328 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.ac` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; drawn by `python -m kipin report` at commit eeae6999bde1.

![independent AC run errors, listed cells, leave-out step](tt_025C_1v80_ac_leave_out_errors.png)

660 items of the listed cells, written or left out, as the main job's leave-out step judged them (`python -m kipin run (the leave-out step, on the listed cells)` at commit cd1860391561; the gate step above judges the written cells alone); drawn by `python -m kipin report` at commit eeae6999bde1.

### 7.3 direct transistor runs

![direct transistor runs errors](tt_025C_1v80_direct_errors.png)

352 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.direct` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; drawn by `python -m kipin report` at commit eeae6999bde1.

![direct transistor runs errors, listed cells, leave-out step](tt_025C_1v80_direct_leave_out_errors.png)

816 items of the listed cells, written or left out, as the main job's leave-out step judged them (`python -m kipin run (the leave-out step, on the listed cells)` at commit cd1860391561; the gate step above judges the written cells alone); drawn by `python -m kipin report` at commit eeae6999bde1.

### 7.4 whole timed paths

![whole timed paths errors](tt_025C_1v80_paths_errors.png)

144 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.paths_gate` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; drawn by `python -m kipin report` at commit eeae6999bde1.

![whole timed paths errors, listed cells, leave-out step](tt_025C_1v80_paths_leave_out_errors.png)

216 items of the listed cells, written or left out, as the main job's leave-out step judged them (`python -m kipin run (the leave-out step, on the listed cells)` at commit cd1860391561; the gate step above judges the written cells alone); drawn by `python -m kipin report` at commit eeae6999bde1.

### 7.5 NLDM tables against own simulations

![NLDM tables against own simulations errors](tt_025C_1v80_nldm_errors.png)

320 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.nldm` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; drawn by `python -m kipin report` at commit eeae6999bde1.

## 7.3 (c): delay-effective capacitance

The delay-effective capacitance per copy of each ngspice point of 7.3 (the plain capacitor that gives the same driver delay, less the point's wire, over the copies), against the edge rate at the loaded pins (their Liberty transition). Driver input slews in the record: 0.02, 0.6 ns. Per pin edge: the written nominal and range, the least and greatest delay-effective capacitance over its points, the best single value (ngspice alone) with its worst error over the bound of 7.3 (a), Kipin's nominal's worst error over that bound (OpenSTA against ngspice) and the factor its (a) points are judged at (a factor above 1 is a format-limit waiver, on the unmet list). Capacitances in fF. Record made by `python -m kipin.gates.direct` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; drawn and tabled by `python -m kipin report` at commit eeae6999bde1.

![7.3 (c): delay-effective capacitance, sky130_fd_sc_hd](tt_025C_1v80_direct_ceff_sky130_fd_sc_hd.png)

![7.3 (c): delay-effective capacitance, sky130_fd_sc_hdll](tt_025C_1v80_direct_ceff_sky130_fd_sc_hdll.png)

| library | cell | pin | pin edge | nominal | range | least | greatest | points with a figure | best single value | best / bound | Kipin's nominal / bound | factor |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | a22oi_1 | A1 | rise | 2.1276 | 2.1276 .. 2.3376 | 2.1290 | 2.3347 | 32 of 32 | 2.2735 | 0.10 | 1.00 | 1 (no waiver) |
| sky130_fd_sc_hd | a22oi_1 | A1 | fall | 2.1121 | 1.5905 .. 2.1121 | 1.5066 | 2.0517 | 32 of 32 | 2.0081 | 0.11 | 0.75 | 1 (no waiver) |
| sky130_fd_sc_hd | a22oi_1 | A2 | rise | 2.3093 | 2.2742 .. 2.3093 | 2.1764 | 2.3279 | 32 of 32 | 2.2698 | 0.19 | 0.28 | 1 (no waiver) |
| sky130_fd_sc_hd | a22oi_1 | A2 | fall | 2.0707 | 2.0137 .. 2.0707 | 1.9262 | 2.0234 | 32 of 32 | 1.9793 | 0.07 | 0.63 | 1 (no waiver) |
| sky130_fd_sc_hd | a22oi_1 | B1 | rise | 2.1423 | 1.4674 .. 2.2744 | 1.4191 | 2.2970 | 32 of 32 | 2.2411 | 0.18 | 0.71 | 1 (no waiver) |
| sky130_fd_sc_hd | a22oi_1 | B1 | fall | 2.0151 | 1.5460 .. 2.0151 | 1.4752 | 2.0141 | 32 of 32 | 1.9848 | 0.18 | 0.35 | 1 (no waiver) |
| sky130_fd_sc_hd | a22oi_1 | B2 | rise | 2.3320 | 1.4652 .. 2.3320 | 1.4074 | 2.3250 | 32 of 32 | 2.2545 | 0.23 | 0.57 | 1 (no waiver) |
| sky130_fd_sc_hd | a22oi_1 | B2 | fall | 1.9988 | 1.7814 .. 2.0295 | 1.7817 | 2.0214 | 32 of 32 | 1.9749 | 0.11 | 0.25 | 1 (no waiver) |
| sky130_fd_sc_hd | buf_1 | A | rise | 1.9693 | 1.9124 .. 1.9693 | 1.7696 | 1.9887 | 4 of 4 | 1.9116 | 0.29 | 0.54 | 1 (no waiver) |
| sky130_fd_sc_hd | buf_1 | A | fall | 1.7143 | 1.7107 .. 1.7143 | 1.6234 | 1.7182 | 4 of 4 | 1.6982 | 0.15 | 0.41 | 1 (no waiver) |
| sky130_fd_sc_hd | inv_2 | A | rise | 4.3234 | 4.3234 .. 4.3430 | 4.1199 | 4.5256 | 4 of 4 | 4.3469 | 0.44 | 0.54 | 1 (no waiver) |
| sky130_fd_sc_hd | inv_2 | A | fall | 3.8644 | 3.7990 .. 3.8644 | 3.6536 | 3.7878 | 4 of 4 | 3.7586 | 0.09 | 0.44 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | A | rise | 2.0833 | 2.0833 .. 2.2271 | 2.0596 | 2.2623 | 8 of 8 | 2.2222 | 0.13 | 0.91 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | A | fall | 2.0485 | 1.5299 .. 2.0485 | 1.4461 | 1.9759 | 8 of 8 | 1.9525 | 0.15 | 0.75 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | B | rise | 2.3099 | 2.2808 .. 2.3099 | 2.1961 | 2.3285 | 8 of 8 | 2.2776 | 0.16 | 0.27 | 1 (no waiver) |
| sky130_fd_sc_hd | nand2_1 | B | fall | 2.0798 | 2.0252 .. 2.0798 | 1.9409 | 2.0284 | 8 of 8 | 1.9898 | 0.07 | 0.62 | 1 (no waiver) |
| sky130_fd_sc_hdll | buf_1 | A | rise | 1.6911 | 1.6562 .. 1.6911 | 1.4877 | 1.7224 | 4 of 4 | 1.6513 | 0.32 | 0.41 | 1 (no waiver) |
| sky130_fd_sc_hdll | buf_1 | A | fall | 1.4304 | 1.4155 .. 1.4304 | 1.3160 | 1.4069 | 4 of 4 | 1.3911 | 0.12 | 0.38 | 1 (no waiver) |
| sky130_fd_sc_hdll | inv_2 | A | rise | 4.2094 | 4.1920 .. 4.2094 | 3.9562 | 4.3960 | 4 of 4 | 4.2230 | 0.49 | 0.55 | 1 (no waiver) |
| sky130_fd_sc_hdll | inv_2 | A | fall | 3.6339 | 3.5795 .. 3.6339 | 3.3898 | 3.5543 | 4 of 4 | 3.5148 | 0.12 | 0.50 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | A | rise | 1.9586 | 1.9586 .. 2.0908 | 1.9189 | 2.1303 | 8 of 8 | 2.0874 | 0.16 | 0.96 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | A | fall | 1.8512 | 1.3744 .. 1.8512 | 1.2327 | 1.7677 | 8 of 8 | 1.7442 | 0.15 | 0.86 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | B | rise | 2.1677 | 2.1033 .. 2.1677 | 2.0169 | 2.1573 | 8 of 8 | 2.1086 | 0.18 | 0.49 | 1 (no waiver) |
| sky130_fd_sc_hdll | nand2_1 | B | fall | 1.8625 | 1.8167 .. 1.8731 | 1.7024 | 1.8387 | 8 of 8 | 1.7649 | 0.08 | 0.73 | 1 (no waiver) |

## Error statistics per library, netlist kind and attribute

Per section 7 gate record, the items at this corner grouped by library, netlist kind and attribute (7.1 the Liberty attribute, 7.2 the part, 7.3 and 7.4 the analysis): items with a figure, items without one (the gate judges those), the median |error| and the worst error (signed, the largest |error|) with where it is. Errors are relative, as in the histograms; a kind marked "(written)" is the library's written kind, which those gates judge. Tabled with pandas by `python -m kipin report` at commit eeae6999bde1.

### 7.1 shipped tables

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | capacitance | 16 | 0 | 7.46 % | -13.16 % | cell einvp_1 pin A |
| sky130_fd_sc_hd | extracted | fall_capacitance | 16 | 0 | 8.05 % | -14.92 % | cell buf_1 pin A |
| sky130_fd_sc_hd | extracted | rise_capacitance | 16 | 0 | 6.51 % | -13.16 % | cell einvp_1 pin A |
| sky130_fd_sc_hd | plain | capacitance | 16 | 0 | 24.70 % | -31.02 % | cell buf_1 pin A |
| sky130_fd_sc_hd | plain | fall_capacitance | 16 | 0 | 24.78 % | -33.85 % | cell buf_1 pin A |
| sky130_fd_sc_hd | plain | rise_capacitance | 16 | 0 | 23.36 % | -29.79 % | cell einvp_1 pin A |
| sky130_fd_sc_hdll | plain | capacitance | 16 | 0 | 18.41 % | -27.10 % | cell einvp_1 pin TE |
| sky130_fd_sc_hdll | plain | fall_capacitance | 16 | 0 | 19.54 % | -28.95 % | cell einvp_1 pin TE |
| sky130_fd_sc_hdll | plain | rise_capacitance | 16 | 0 | 16.70 % | -24.13 % | cell buf_1 pin A |

Record made by `python -m kipin.gates.shipped` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; limits on the median |error|: plain 25%, extracted 10%.

### 7.2 independent AC run

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | static | 76 | 0 | 0.37 % | -3.66 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | extracted | total | 76 | 0 | 0.39 % | -3.65 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | plain | static | 76 | 0 | 0.50 % | -3.52 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | plain | total | 76 | 0 | 0.51 % | -3.51 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hdll | plain | static | 12 | 0 | 0.01 % | -2.72 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hdll | plain | total | 12 | 0 | 0.20 % | -2.71 % | cell nand2_1 pin A state B=0 edge rise |

Record made by `python -m kipin.gates.ac` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; per-item bound +-5% (or 0.05 fF, whichever is larger).

### 7.3 direct transistor runs

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | max | 64 | 0 | 0.98 % | +3.76 % | cell nand2_1 pin A state B=1 edge rise pin_edge fall copies 8 slew_ns 0.02 load_pF 0.01638784 analysis max |
| sky130_fd_sc_hd | extracted (written) | min | 64 | 0 | 0.88 % | -3.60 % | cell a22oi_1 pin B2 state A1=1,A2=1,B1=0 edge rise pin_edge fall copies 8 slew_ns 0.6 load_pF 0.01425088 analysis min |
| sky130_fd_sc_hd | extracted (written) | nominal | 128 | 0 | 1.30 % | -4.99 % | cell a22oi_1 pin A1 state A2=1,B1=0,B2=0 edge fall pin_edge rise copies 8 slew_ns 0.02 load_pF 0.01702056 analysis nominal |
| sky130_fd_sc_hdll | plain (written) | max | 32 | 0 | 1.67 % | +4.80 % | cell nand2_1 pin A state B=1 edge rise pin_edge fall copies 8 slew_ns 0.02 load_pF 0.01480984 analysis max |
| sky130_fd_sc_hdll | plain (written) | min | 32 | 0 | 1.14 % | +4.42 % | cell nand2_1 pin A state B=0 edge rise pin_edge fall copies 8 slew_ns 0.02 load_pF 0.01099544 analysis min |
| sky130_fd_sc_hdll | plain (written) | nominal | 32 | 0 | 1.99 % | -4.81 % | cell nand2_1 pin A state B=1 edge fall pin_edge rise copies 8 slew_ns 0.02 load_pF 0.01566864 analysis nominal |

Record made by `python -m kipin.gates.direct` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; per-point bound +-5% (or 2 ps, whichever is larger).

### 7.4 whole timed paths

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | max | 36 | 0 | 2.91 % | -7.09 % | edge fall path support/f3/0.02ns slew_ns 0.02 analysis max |
| sky130_fd_sc_hd | extracted (written) | min | 36 | 0 | 9.06 % | -15.14 % | edge rise path a22oi_q/f3/0.02ns slew_ns 0.02 analysis min |
| sky130_fd_sc_hd | extracted (written) | nominal | 36 | 0 | 3.53 % | -7.72 % | edge fall path support/f3/0.02ns slew_ns 0.02 analysis nominal |
| sky130_fd_sc_hdll | plain (written) | max | 12 | 0 | 5.39 % | -7.37 % | edge fall path support/f3/0.02ns slew_ns 0.02 analysis max |
| sky130_fd_sc_hdll | plain (written) | min | 12 | 0 | 8.14 % | -9.57 % | edge rise path support/f3/0.6ns slew_ns 0.6 analysis min |
| sky130_fd_sc_hdll | plain (written) | nominal | 12 | 0 | 5.51 % | -7.94 % | edge fall path support/f3/0.02ns slew_ns 0.02 analysis nominal |

Record made by `python -m kipin.gates.paths_gate` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; per-path bound: nominal (ranges removed), min and max analysis each within +-10% of ngspice; 15 format-limit waivers (min early or max late, in a class whose format limit is measured: on the room library some point of it still past 10%) judged at 2 times that, +-20% (on the unmet list).

### 7.5 NLDM tables against own simulations

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | cell_fall | 64 | 0 | 1.46 % | -6.90 % | cell inv_2 pin A output Y timing_type combinational table cell_fall state - edge rise copies None slew_ns 1.22474487 load_pF 0.00134164079 analysis None |
| sky130_fd_sc_hd | extracted (written) | cell_rise | 64 | 0 | 0.02 % | -1.04 % | cell buf_1 pin A output X timing_type combinational table cell_rise state - edge rise copies None slew_ns 1.22474487 load_pF 0.000670820393 analysis None |
| sky130_fd_sc_hd | extracted (written) | fall_transition | 64 | 0 | 0.45 % | +2.69 % | cell a22oi_1 pin B1 output Y timing_type combinational table fall_transition state A1=0,A2=0,B2=1 edge rise copies None slew_ns 1.22474487 load_pF 0.0979795897 analysis None |
| sky130_fd_sc_hd | extracted (written) | rise_transition | 64 | 0 | 0.41 % | +2.87 % | cell a22oi_1 pin B1 output Y timing_type combinational table rise_transition state A1=0,A2=0,B2=1 edge fall copies None slew_ns 0.424264069 load_pF 0.0136747943 analysis None |
| sky130_fd_sc_hdll | plain (written) | cell_fall | 16 | 0 | 0.15 % | -3.71 % | cell inv_2 pin A output Y timing_type combinational table cell_fall state - edge rise copies None slew_ns 1.22474487 load_pF 0.00134164079 analysis None |
| sky130_fd_sc_hdll | plain (written) | cell_rise | 16 | 0 | 0.02 % | -1.02 % | cell buf_1 pin A output X timing_type combinational table cell_rise state - edge rise copies None slew_ns 1.22474487 load_pF 0.000670820393 analysis None |
| sky130_fd_sc_hdll | plain (written) | fall_transition | 16 | 0 | 0.64 % | +1.81 % | cell inv_2 pin A output Y timing_type combinational table fall_transition state - edge rise copies None slew_ns 1.22474487 load_pF 0.24 analysis None |
| sky130_fd_sc_hdll | plain (written) | rise_transition | 16 | 0 | 0.61 % | +0.94 % | cell inv_2 pin A output Y timing_type combinational table rise_transition state - edge fall copies None slew_ns 0.161245155 load_pF 0.024 analysis None |

Record made by `python -m kipin.gates.nldm` at commit cd18603, judging run 45e7641adb4942d6bbb73134545e8bfb; per-point bound +-5% (or 2 ps, whichever is larger).

## Unmet list

Made by kipin.unmet.rows from the specification's limits, config/unmet_static.toml, the run record and the gate records.

```
Unmet list: 72 rows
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
- [7.3] cell einvp_1 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd einvp_1/TE x8 slew 0.02 ns input fall nominal (state A=0,Z=1); the driver's input falls, the pin TE rises, error +10.2 ps (+11.2%), 2.24 of the limit; 7.3 (c): A fall nominal: best single value 2.002 fF at 0.20 of the bound, Kipin's nominal 1.978 fF at 0.64; A fall range min: best single value 1.482 fF at 0.03 of the bound, Kipin's range min 1.508 fF at 0.19; A fall range max: best single value 2.002 fF at 0.20 of the bound, Kipin's range max 1.992 fF at 0.55; A rise nominal: best single value 2.253 fF at 0.23 of the bound, Kipin's nominal 2.195 fF at 0.51; A rise range min: best single value 1.424 fF at 0.02 of the bound, Kipin's range min 1.462 fF at 0.35; A rise range max: best single value 2.253 fF at 0.23 of the bound, Kipin's range max 2.276 fF at 0.29; TE fall nominal: best single value 2.490 fF at 0.10 of the bound, Kipin's nominal 2.331 fF at 1.34; TE fall range min: best single value 2.489 fF at 0.09 of the bound, Kipin's range min 2.331 fF at 1.32; TE fall range max: best single value 2.493 fF at 0.08 of the bound, Kipin's range max 2.478 fF at 0.50; TE rise nominal: best single value 2.261 fF at 0.38 of the bound, Kipin's nominal 2.552 fF at 2.24; TE rise range min: best single value 2.219 fF at 0.30 of the bound, Kipin's range min 2.244 fF at 0.36; TE rise range max: best single value 2.277 fF at 0.33 of the bound, Kipin's range max 2.552 fF at 2.03
- [7.3] cell inv_8 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd inv_8/A x8 slew 0.02 ns input fall min (state -, format-limit waiver: bound x2); the driver's input falls, the pin A rises, error -150.7 ps (-22.0%), 2.20 of the limit; 7.3 (c): A fall nominal: best single value 14.878 fF at 0.20 of the bound, Kipin's nominal 14.633 fF at 0.66; A fall range min: best single value 14.878 fF at 0.20 of the bound, Kipin's range min 14.633 fF at 0.66; A fall range max: best single value 14.878 fF at 0.20 of the bound, Kipin's range max 14.882 fF at 0.44; A rise nominal: best single value 19.907 fF at 2.15 of the bound, Kipin's nominal 18.430 fF at 3.42; A rise range min: best single value 19.907 fF at 2.15 of the bound, Kipin's range min 17.286 fF at 4.40; A rise range max: best single value 19.907 fF at 2.15 of the bound, Kipin's range max 18.430 fF at 3.42
- [7.3] cell xor2_1 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd xor2_1/B x8 slew 0.02 ns input rise nominal (state A=0); the driver's input rises, the pin B falls, error +3.6 ps (+5.7%), 1.13 of the limit; 7.3 (c): A fall nominal: best single value 3.796 fF at 0.09 of the bound, Kipin's nominal 3.940 fF at 0.66; A fall range min: best single value 3.776 fF at 0.07 of the bound, Kipin's range min 3.846 fF at 0.28; A fall range max: best single value 3.802 fF at 0.07 of the bound, Kipin's range max 3.940 fF at 0.58; A rise nominal: best single value 4.343 fF at 0.28 of the bound, Kipin's nominal 4.311 fF at 0.41; A rise range min: best single value 4.313 fF at 0.23 of the bound, Kipin's range min 4.311 fF at 0.32; A rise range max: best single value 4.353 fF at 0.24 of the bound, Kipin's range max 4.399 fF at 0.33; B fall nominal: best single value 3.763 fF at 0.84 of the bound, Kipin's nominal 3.841 fF at 1.13; B fall range min: best single value 3.565 fF at 0.11 of the bound, Kipin's range min 3.580 fF at 0.37; B fall range max: best single value 3.967 fF at 0.07 of the bound, Kipin's range max 3.998 fF at 0.35; B rise nominal: best single value 4.273 fF at 1.70 of the bound, Kipin's nominal 4.267 fF at 1.73; B rise range min: best single value 3.820 fF at 0.13 of the bound, Kipin's range min 3.885 fF at 0.26; B rise range max: best single value 4.616 fF at 0.54 of the bound, Kipin's range max 4.606 fF at 0.59
- [7.3] cell a22oi_1 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll a22oi_1/B2 x8 slew 0.02 ns input fall nominal (state A1=1,A2=0,B1=1); the driver's input falls, the pin B2 rises, error +4.1 ps (+5.5%), 1.11 of the limit; 7.3 (c): A1 fall nominal: best single value 1.744 fF at 0.12 of the bound, Kipin's nominal 1.851 fF at 0.83; A1 fall range min: best single value 1.302 fF at 0.14 of the bound, Kipin's range min 1.377 fF at 0.64; A1 fall range max: best single value 1.786 fF at 0.20 of the bound, Kipin's range max 1.851 fF at 0.63; A1 rise nominal: best single value 2.081 fF at 0.16 of the bound, Kipin's nominal 1.958 fF at 1.06; A1 rise range min: best single value 1.972 fF at 0.11 of the bound, Kipin's range min 1.958 fF at 0.36; A1 rise range max: best single value 2.103 fF at 0.13 of the bound, Kipin's range max 2.118 fF at 0.23; A2 fall nominal: best single value 1.760 fF at 0.07 of the bound, Kipin's nominal 1.853 fF at 0.69; A2 fall range min: best single value 1.759 fF at 0.08 of the bound, Kipin's range min 1.812 fF at 0.40; A2 fall range max: best single value 1.821 fF at 0.11 of the bound, Kipin's range max 1.869 fF at 0.42; A2 rise nominal: best single value 2.100 fF at 0.23 of the bound, Kipin's nominal 2.183 fF at 0.54; A2 rise range min: best single value 2.059 fF at 0.26 of the bound, Kipin's range min 2.118 fF at 0.38; A2 rise range max: best single value 2.128 fF at 0.13 of the bound, Kipin's range max 2.183 fF at 0.50; B1 fall nominal: best single value 1.718 fF at 0.22 of the bound, Kipin's nominal 1.729 fF at 0.49; B1 fall range min: best single value 1.266 fF at 0.15 of the bound, Kipin's range min 1.324 fF at 0.54; B1 fall range max: best single value 1.726 fF at 0.18 of the bound, Kipin's range max 1.739 fF at 0.43; B1 rise nominal: best single value 2.037 fF at 0.28 of the bound, Kipin's nominal 1.987 fF at 0.66; B1 rise range min: best single value 1.081 fF at 0.05 of the bound, Kipin's range min 1.122 fF at 0.53; B1 rise range max: best single value 2.051 fF at 0.23 of the bound, Kipin's range max 2.080 fF at 0.29; B2 fall nominal: best single value 1.738 fF at 0.15 of the bound, Kipin's nominal 1.737 fF at 0.50; B2 fall range min: best single value 1.544 fF at 0.07 of the bound, Kipin's range min 1.491 fF at 0.74; B2 fall range max: best single value 1.803 fF at 0.13 of the bound, Kipin's range max 1.839 fF at 0.36; B2 rise nominal: best single value 2.060 fF at 0.31 of the bound, Kipin's nominal 2.200 fF at 1.11; B2 rise range min: best single value 1.094 fF at 0.04 of the bound, Kipin's range min 1.144 fF at 0.62; B2 rise range max: best single value 2.084 fF at 0.22 of the bound, Kipin's range max 2.200 fF at 0.92
- [7.3] cell einvp_1 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll einvp_1/TE x8 slew 0.02 ns input fall nominal (state A=0,Z=0); the driver's input falls, the pin TE rises, error +9.5 ps (+15.3%), 3.06 of the limit; 7.3 (c): A fall nominal: best single value 1.709 fF at 0.21 of the bound, Kipin's nominal 1.660 fF at 0.85; A fall range min: best single value 1.178 fF at 0.05 of the bound, Kipin's range min 1.222 fF at 0.36; A fall range max: best single value 1.709 fF at 0.21 of the bound, Kipin's range max 1.696 fF at 0.63; A rise nominal: best single value 2.019 fF at 0.29 of the bound, Kipin's nominal 1.998 fF at 0.56; A rise range min: best single value 1.055 fF at 0.02 of the bound, Kipin's range min 1.088 fF at 0.41; A rise range max: best single value 2.019 fF at 0.29 of the bound, Kipin's range max 2.048 fF at 0.35; TE fall nominal: best single value 1.895 fF at 0.12 of the bound, Kipin's nominal 1.749 fF at 1.29; TE fall range min: best single value 1.891 fF at 0.12 of the bound, Kipin's range min 1.749 fF at 1.26; TE fall range max: best single value 1.902 fF at 0.08 of the bound, Kipin's range max 1.903 fF at 0.37; TE rise nominal: best single value 1.658 fF at 0.51 of the bound, Kipin's nominal 1.944 fF at 3.06; TE rise range min: best single value 1.623 fF at 0.30 of the bound, Kipin's range min 1.644 fF at 0.46; TE rise range max: best single value 1.698 fF at 0.34 of the bound, Kipin's range max 1.944 fF at 2.48
- [7.3] cell inv_8 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll inv_8/A x8 slew 0.02 ns input fall min (state -, format-limit waiver: bound x2); the driver's input falls, the pin A rises, error -85.4 ps (-15.2%), 1.52 of the limit; 7.3 (c): A fall nominal: best single value 14.105 fF at 0.22 of the bound, Kipin's nominal 13.747 fF at 0.69; A fall range min: best single value 14.105 fF at 0.22 of the bound, Kipin's range min 13.747 fF at 0.69; A fall range max: best single value 14.105 fF at 0.22 of the bound, Kipin's range max 14.105 fF at 0.40; A rise nominal: best single value 18.474 fF at 1.33 of the bound, Kipin's nominal 17.731 fF at 2.05; A rise range min: best single value 18.474 fF at 1.33 of the bound, Kipin's range min 16.719 fF at 3.04; A rise range max: best single value 18.474 fF at 1.33 of the bound, Kipin's range max 17.731 fF at 2.05
- [7.3] cell xor2_1 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll xor2_1/B x8 slew 0.02 ns input fall nominal (state A=1, format-limit waiver: bound x2); the driver's input falls, the pin B rises, error +13.7 ps (+12.5%), 1.25 of the limit; 7.3 (c): A fall nominal: best single value 3.549 fF at 0.15 of the bound, Kipin's nominal 3.664 fF at 0.65; A fall range min: best single value 3.509 fF at 0.10 of the bound, Kipin's range min 3.620 fF at 0.46; A fall range max: best single value 3.560 fF at 0.11 of the bound, Kipin's range max 3.664 fF at 0.44; A rise nominal: best single value 4.199 fF at 0.41 of the bound, Kipin's nominal 4.206 fF at 0.42; A rise range min: best single value 4.170 fF at 0.36 of the bound, Kipin's range min 4.206 fF at 0.42; A rise range max: best single value 4.225 fF at 0.31 of the bound, Kipin's range max 4.232 fF at 0.32; B fall nominal: best single value 3.182 fF at 0.85 of the bound, Kipin's nominal 3.249 fF at 1.17; B fall range min: best single value 3.022 fF at 0.16 of the bound, Kipin's range min 3.054 fF at 0.37; B fall range max: best single value 3.360 fF at 0.09 of the bound, Kipin's range max 3.398 fF at 0.25; B rise nominal: best single value 3.749 fF at 2.24 of the bound, Kipin's nominal 3.804 fF at 2.51; B rise range min: best single value 3.272 fF at 0.17 of the bound, Kipin's range min 3.328 fF at 0.28; B rise range max: best single value 4.152 fF at 0.62 of the bound, Kipin's range max 4.147 fF at 0.64
- [7.2] cell mux2i_1 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.2: extracted mux2i_1 A0 A1=0,S=1 rise static, error -0.1019 fF (-5.5%) against the AC reference 1.8537 fF, 1.13 of the bound
- [7.4] cell mux2i_1 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.4: path mux_m2/f3/0.02ns input fall (sky130_fd_sc_hdll), error min -23.23% (OpenSTA 562.45 ps, ngspice 732.66 ps), 1.16 of the wider bound of its class's measured format limit
- [8.1] gate 8.1, 8.2 OpenSTA and Yosys acceptance: opensta-listed on sky130_fd_sc_hdll__tt_025C_1v80.lib: not run: every cell of the listed design (xor2_1, a22oi_1, mux2i_1, einvp_1) is left out of the library by the main job: no cell to instantiate, no path timed (each cell stands on the unmet list, left out with its figure)
- [10] fault F1: no arc with the fault's property, measured by running its patch: on every arc it was run on, the fault alone moves no judged value past the tolerance (greatest 0.98 of it, sky130_fd_sc_hd inv_2/A input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); none of the 2 arcs judged is caught: sky130_fd_sc_hd inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.98 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0336954 state -); the rest is the clean point's own error; sky130_fd_sc_hdll inv_2/A input fall: 3 of 16 points of the arc fail by a value outside the tolerance and pass in the clean record, but the fault alone moves the value by 0.64 of the tolerance at most (input fall rise x8 max slew_ns=0.02 load_pF=0.0323918 state -); the rest is the clean point's own error
- [10] fault F3: needs two corners: one corner is built
- [10] fault F6T (Kipin's own): not run: sky130_fd_sc_hdll einvp_1 is left out of the main build's library: +9.5 ps (+15.3%), 3.06 of the limit
- [7.5] capacitance (the mean of rise and fall) judged by its own simulation: measured, not judged: OpenSTA with capacitance alone (ranges, rise and fall removed) at 160 switching points, worst +9.00% (1.80 of the bound of 7.3) at sky130_fd_sc_hdll inv_2/A x8 slew 0.02 ns input rise (state -); 7.3 checks that each capacitance is the mean of rise and fall, which (a) judges, and 7.3 (c) measures the best single value of each pin edge (rise_capacitance, fall_capacitance); whether one capacitance value for both edges meets the bound is not measured
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f1/0.02ns input rise min analysis: OpenSTA 384.70 ps against ngspice 430.24 ps, -10.59%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 387.44 ps, -9.95%); the nominal (ranges removed) is -0.73%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f1/0.02ns input fall min analysis: OpenSTA 421.54 ps against ngspice 471.46 ps, -10.59%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 423.58 ps, -10.16%); the nominal (ranges removed) is -3.41%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f1/0.08ns input rise min analysis: OpenSTA 399.24 ps against ngspice 444.00 ps, -10.08%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 402.20 ps, -9.41%); the nominal (ranges removed) is -0.26%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f1/0.6ns input rise min analysis: OpenSTA 418.51 ps against ngspice 466.40 ps, -10.27%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 422.40 ps, -9.44%); the nominal (ranges removed) is +0.23%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f3/0.02ns input rise min analysis: OpenSTA 615.99 ps against ngspice 725.85 ps, -15.14%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 623.88 ps, -14.05%); the nominal (ranges removed) is -4.54%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f3/0.02ns input fall min analysis: OpenSTA 654.16 ps against ngspice 759.32 ps, -13.85%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 659.72 ps, -13.12%); the nominal (ranges removed) is -7.14%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f3/0.08ns input rise min analysis: OpenSTA 636.45 ps against ngspice 745.34 ps, -14.61%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 644.69 ps, -13.50%); the nominal (ranges removed) is -4.08%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f3/0.08ns input fall min analysis: OpenSTA 682.33 ps against ngspice 786.12 ps, -13.20%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 687.89 ps, -12.50%); the nominal (ranges removed) is -6.71%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f3/0.6ns input rise min analysis: OpenSTA 684.00 ps against ngspice 801.27 ps, -14.63%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 694.16 ps, -13.37%); the nominal (ranges removed) is -3.47%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q/f3/0.6ns input fall min analysis: OpenSTA 861.96 ps against ngspice 964.92 ps, -10.67%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 867.53 ps, -10.09%); the nominal (ranges removed) is -4.98%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q2/f1/0.02ns input fall min analysis: OpenSTA 487.52 ps against ngspice 545.54 ps, -10.63%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q2, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 489.63 ps, -10.25%); the nominal (ranges removed) is -1.70%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q2/f1/0.08ns input fall min analysis: OpenSTA 513.93 ps against ngspice 571.96 ps, -10.15%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q2, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 516.03 ps, -9.78%); the nominal (ranges removed) is -1.62%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q2/f3/0.02ns input fall min analysis: OpenSTA 690.24 ps against ngspice 811.73 ps, -14.97%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q2, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 696.32 ps, -14.22%); the nominal (ranges removed) is -4.32%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q2/f3/0.08ns input fall min analysis: OpenSTA 716.68 ps against ngspice 838.19 ps, -14.50%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q2, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 722.76 ps, -13.77%); the nominal (ranges removed) is -4.18%
- [7.4] 7.4 format-limit waiver: sky130_fd_sc_hd path a22oi_q2/f3/0.6ns input fall min analysis: OpenSTA 888.85 ps against ngspice 1009.48 ps, -11.95%, past 10%; judged at 2 times it (config/kipin.toml [direct] format_limit_factor, the wider bound of section 7): its class (sky130_fd_sc_hd path a22oi_q2, min analysis) is a measured limit of the format: on the room library, every range moved to the ends that still bound every state by 7.3, some point of it is still past 10% (this point 895.00 ps, -11.34%); the nominal (ranges removed) is -3.38%
- [7.1] 7.1 on kit cells outside the cell list: sky130_fd_sc_hd plain over group first_read_after_rule: median |error| 26.18% over 63 figures against the kit's shipped tables, past section 7.1's limit of 25%, on group first_read_after_rule (nor3_1, and2_1, a21o_1, xnor2_1, nand2b_1, o22ai_1, a31oi_1, inv_4; named by shared case c-71-eight-more (issue 32) and by no Kipin file or its history before; their 7.1 figure was first read at commit 773dc14, after the present rule of section 5.3 was set (467ea18)); made by `python -m kipin.gates.shipped_unseen` at commit cd18603. Gate 7.1 judges the cell list alone (config/cells.txt, the cells the rule of section 5.3 was chosen on); this figure is given, not judged, and not met
- [7.1] 7.1 on kit cells outside the cell list: sky130_fd_sc_hd plain over every group with the cell list's cells: median |error| 25.02% over 144 figures against the kit's shipped tables, past section 7.1's limit of 25%, on every group of config/cells_unseen.txt with the cell list's cells; made by `python -m kipin.gates.shipped_unseen` at commit cd18603. Gate 7.1 judges the cell list alone (config/cells.txt, the cells the rule of section 5.3 was chosen on); this figure is given, not judged, and not met
- [7.3] 7.3's copy counts and driver slews the sample leaves out, in gate 7.3 (`python -m kipin.gates.direct`, the gate step): copy counts 2, 3, 4, 5, 6, 7 at every driver slew and driver slew 0.2 ns at every copy count: 20 of the 24 (copy count, driver slew) pairs of limits.toml [driver] (copies 1, 2, 3, 4, 5, 6, 7, 8, slews 0.02, 0.2, 0.6 ns) are not run; the sample runs copies 1, 8 at slews 0.02, 0.6 ns (config/ci_sample.toml [direct]), not run in this run; no run of every point is recorded (reports/full_run.json does not exist; `make gates-full` writes it): the points the sample leaves out have not been run at any recorded commit; no run of every point exists for the libraries this run wrote
- [7.3] 7.3's copy counts and driver slews the sample leaves out, in the main job's leave-out step (`python -m kipin run`: 7.3 on the listed cells): copy counts 2, 3, 4, 5, 6, 7 at every driver slew and driver slew 0.2 ns at every copy count: 20 of the 24 (copy count, driver slew) pairs of limits.toml [driver] (copies 1, 2, 3, 4, 5, 6, 7, 8, slews 0.02, 0.2, 0.6 ns) are not run; the sample runs copies 1, 8 at slews 0.02, 0.6 ns (config/ci_sample.toml [direct]), not run in this run; no run of every point is recorded (reports/full_run.json does not exist; `make gates-full` writes it): the points the sample leaves out have not been run at any recorded commit; no run of every point exists for the libraries this run wrote
- [10] 7.3's copy counts and driver slews the sample leaves out, in the faults gate (`python -m kipin.gates.faults`: each fault's copy runs the main job and 7.3 at the sample, and its rules pick arcs among the sample's points): copy counts 2, 3, 4, 5, 6, 7 at every driver slew and driver slew 0.2 ns at every copy count: 20 of the 24 (copy count, driver slew) pairs of limits.toml [driver] (copies 1, 2, 3, 4, 5, 6, 7, 8, slews 0.02, 0.2, 0.6 ns) are not run; the sample runs copies 1, 8 at slews 0.02, 0.6 ns (config/ci_sample.toml [direct]), not run in this run; no run of every point is recorded (reports/full_run.json does not exist; `make gates-full` writes it): the points the sample leaves out have not been run at any recorded commit; no run of every point exists for the libraries this run wrote
- [7.4] timed path nand_a in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path mux_m in sky130_fd_sc_hd: not timed: it runs through mux2i_1, left out of the written library
- [7.4] timed path mux_m2 in sky130_fd_sc_hd: not timed: it runs through mux2i_1, left out of the written library
- [7.4] timed path xor in sky130_fd_sc_hd: not timed: it runs through xor2_1, left out of the written library
- [7.4] timed path einvp in sky130_fd_sc_hd: not timed: it runs through einvp_1, left out of the written library
- [7.4] timed path nand_a in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path mux_m in sky130_fd_sc_hdll: not timed: it runs through mux2i_1, left out of the written library
- [7.4] timed path mux_m2 in sky130_fd_sc_hdll: not timed: it runs through mux2i_1, left out of the written library
- [7.4] timed path a22oi_q in sky130_fd_sc_hdll: not timed: it runs through a22oi_1, left out of the written library
- [7.4] timed path a22oi_q2 in sky130_fd_sc_hdll: not timed: it runs through a22oi_1, left out of the written library
- [7.4] timed path xor in sky130_fd_sc_hdll: not timed: it runs through xor2_1, left out of the written library
- [7.4] timed path einvp in sky130_fd_sc_hdll: not timed: it runs through einvp_1, left out of the written library
- [8.1] 8.1 listed design: einvp_1 in sky130_fd_sc_hd (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: xor2_1 in sky130_fd_sc_hd (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: a22oi_1 in sky130_fd_sc_hdll (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: einvp_1 in sky130_fd_sc_hdll (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: xor2_1 in sky130_fd_sc_hdll (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: mux2i_1 in sky130_fd_sc_hd (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
- [8.1] 8.1 listed design: mux2i_1 in sky130_fd_sc_hdll (tt_025C_1v80): not timed: left out of the written library (its row above gives the figure)
```

## Missing from this report

Nothing: every expected input was found, and every gate record passed on the current run.
