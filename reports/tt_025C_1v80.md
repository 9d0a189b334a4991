# Kipin report: tt_025C_1v80

Made by `python -m kipin report` at commit edf5eed639cd, from the build folder build. This report runs no simulation and computes no measurement: every figure is read from the files named below; the hdll/hd ratios, the Miller signs' resolution, the error statistics and the histograms' binning are its only arithmetic.

## What was read

- Run record build/run.json: command `python -m kipin run`, commit edf5eed639cd, run e2765041d16841febd3f314e816c33d7.
- Results files: 12 of 12 expected (every library, netlist kind and listed cell) read from build/results/<library>/tt_025C_1v80/<kind>. A results file carries no command or commit of its own: the tables below name the run record's, the last main job recorded in this build folder.
- Gate shipped (section 7.1): pass: sky130_fd_sc_hd plain: median |error| 20.15% over 15; sky130_fd_sc_hd extracted: median |error| 7.96% over 15; sky130_fd_sc_hdll plain: median |error| 14.00% over 15.
- Gate ac (section 7.2): pass: 84 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it).
- Gate direct (section 7.3): pass: sky130_fd_sc_hd: worst +3.608 ps (+7.38%) at sky130_fd_sc_hd nand2_1/A x6 input rise min (state B=0, held: bound x2), 0.74 of the limit; sky130_fd_sc_hdll: worst +4.556 ps (+9.68%) at sky130_fd_sc_hdll nand2_1/A x8 input rise min (state B=0, held: bound x2), 0.97 of the limit; 384 points compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst +7.63% at sky130_fd_sc_hdll inv_2/A x7 input rise capacitance (state -), 1.53 of the bound.
- Gate paths (section 7.4): pass: sky130_fd_sc_hd: worst -6.06% at sky130_fd_sc_hd path support input rise min; sky130_fd_sc_hdll: worst -6.46% at sky130_fd_sc_hdll path support input rise min; 8 compared, 0 failures.
- Gate nldm (section 7.5): pass: sky130_fd_sc_hd cell_rise: worst inv_2 A->Y input fall at 0.316228 ns, 0.024 pF: OpenSTA 243.599 ps, ngspice 249.139 ps, -2.22%, 0.44 of the limit; sky130_fd_sc_hd cell_fall: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 131.664 ps, ngspice 137.618 ps, -4.33%, 0.87 of the limit; sky130_fd_sc_hd rise_transition: worst nand2_1 B->Y input fall at 0.316228 ns, 0.012 pF: OpenSTA 176.306 ps, ngspice 171.093 ps, +3.05%, 0.61 of the limit; sky130_fd_sc_hd fall_transition: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 106.372 ps, ngspice 109.312 ps, -2.69%, 0.54 of the limit; sky130_fd_sc_hdll cell_rise: worst inv_2 A->Y input fall at 0.316228 ns, 0.024 pF: OpenSTA 202.517 ps, ngspice 205.375 ps, -1.39%, 0.28 of the limit; sky130_fd_sc_hdll cell_fall: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 124.409 ps, ngspice 129.521 ps, -3.95%, 0.79 of the limit; sky130_fd_sc_hdll rise_transition: worst nand2_1 A->Y input fall at 0.316228 ns, 0.012 pF: OpenSTA 188.998 ps, ngspice 182.555 ps, +3.53%, 0.71 of the limit; sky130_fd_sc_hdll fall_transition: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 120.190 ps, ngspice 122.403 ps, -1.81%, 0.36 of the limit; 32 tables, 128 figures compared, 0 failures.
- Gate tools (section 8.1, 8.2): pass: opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib.
- Gate faults (section 10): pass: 8 of 8 faults with a patch caught; F1: sky130_fd_sc_hd inv_2/A input fall x8 min load_pF=0.0336856 -6.1% (1.21 of the limit; clean -1.7%); F2: sky130_fd_sc_hdll inv_2/A input fall x8 min load_pF=33.8609 +73018.6% (14603.73 of the limit; clean -2.0%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.0386382 +60.4% (12.08 of the limit; clean +3.4%); F5: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.0297032 +80.1% (16.03 of the limit; clean +3.4%); F6: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.033861 +98.5% (19.70 of the limit; clean +3.4%); F7: sky130_fd_sc_hdll nand2_1/A input fall x8 max load_pF=0.0141696 -9.3% (1.86 of the limit; clean -3.7%); F8: sky130_fd_sc_hdll inv_2/A input rise x8 nominal load_pF=0.0338609 +12.5% (2.50 of the limit; clean +3.4%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.316228 load_pF=0.024 +106.9% (21.39 of the limit; clean +3.5%); 836 s in all.

## Netlist kinds and the rule for nominal and range

- sky130_fd_sc_hd: kinds characterised plain, extracted; the written Liberty uses the extracted kind (the specification, section 2.4).
- sky130_fd_sc_hdll: kinds characterised plain; the written Liberty uses the plain kind (the specification, section 2.4).
- Characterisation slews (Liberty transition values, ns; config/kipin.toml [pincap] slews_ns): 0.01, 0.04, 0.1, 0.3, 0.8, 1.5; the quasi-static slew 20 ns (the specification's limits, section 5) is measured too.
- Reference slew by the pin's edge: rise 0.04 ns, fall 0.01 ns (config/kipin.toml [pincap] reference_slew_ns).
- Nominal rise (fall) capacitance: the mean of the total capacitance on a rising (falling) pin over the switching states at the reference slew, over all simulated states where none switches; capacitance is the mean of rise and fall (the specification, sections 5.1 and 5.3).
- Range: the least and greatest total capacitance over every simulated state at the range slews of the pin's edge: rise 0.04 ns; fall 0.01 ns (config/kipin.toml [pincap] range_slews_ns, which gives the measured reason for the choice); the quasi-static slew 20 ns does not enter the range.
- One rule for every pin: kipin/characterise.py (summarise) applies it to every pin alike; the specification, section 7.3, judges it.
- Static part: the same run with the output held by an ideal source at its starting level; Miller = total - static; its sign is the sign of the measured difference where that exceeds its resolution (the specification, sections 5.4 and 5.5).
- max_capacitance of each output pin: the greatest load of its NLDM tables (config/kipin.toml [nldm] loads_pF, largest 0.16 pF, times the cell's drive strength), the largest load at which Kipin measured the pin's timing; it rests on no limit of slew or current (tests/test_max_capacitance.py checks each written pin against its own tables).

## Pin capacitance (fF)

Nominal figures at the reference slews (rise 0.04 ns, fall 0.01 ns); ranges as the rule above. Source: the results files, made by `python -m kipin run` at commit edf5eed639cd.

### sky130_fd_sc_hd, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max |
|---|---|---|---|---|---|---|---|
| inv_8 | A | 16.9724 | 13.5021 | 15.2372 | 16.9724 .. 16.9724 | 13.5021 .. 13.5021 | yes |
| inv_2 | A | 3.8653 | 3.4361 | 3.6507 | 3.8653 .. 3.8653 | 3.4361 .. 3.4361 | yes |
| buf_1 | A | 1.5866 | 1.3670 | 1.4768 | 1.5866 .. 1.5866 | 1.3670 .. 1.3670 | yes |
| nand2_1 | A | 1.7484 | 1.7420 | 1.7452 | 1.5277 .. 1.7484 | 1.4063 .. 1.7420 | yes |
| nand2_1 | B | 1.9723 | 1.7390 | 1.8557 | 1.8978 .. 1.9723 | 1.7390 .. 1.7801 | yes |

### sky130_fd_sc_hd, extracted

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max |
|---|---|---|---|---|---|---|---|
| inv_8 | A | 18.7832 | 15.2211 | 17.0021 | 18.7832 .. 18.7832 | 15.2211 .. 15.2211 | yes |
| inv_2 | A | 4.3609 | 3.9263 | 4.1436 | 4.3609 .. 4.3609 | 3.9263 .. 3.9263 | yes |
| buf_1 | A | 1.9943 | 1.7485 | 1.8714 | 1.9943 .. 1.9943 | 1.7485 .. 1.7485 | yes |
| nand2_1 | A | 2.0909 | 2.0745 | 2.0827 | 1.8854 .. 2.0909 | 1.7544 .. 2.0745 | yes |
| nand2_1 | B | 2.3170 | 2.0942 | 2.2056 | 2.2482 .. 2.3170 | 2.0942 .. 2.1476 | yes |

### sky130_fd_sc_hdll, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max |
|---|---|---|---|---|---|---|---|
| inv_8 | A | 17.9503 | 14.4295 | 16.1899 | 17.9503 .. 17.9503 | 14.4295 .. 14.4295 | yes |
| inv_2 | A | 4.2326 | 3.7129 | 3.9728 | 4.2326 .. 4.2326 | 3.7129 .. 3.7129 | yes |
| buf_1 | A | 1.7038 | 1.4672 | 1.5855 | 1.7038 .. 1.7038 | 1.4672 .. 1.4672 | yes |
| nand2_1 | A | 1.9639 | 1.8891 | 1.9265 | 1.7712 .. 1.9639 | 1.6066 .. 1.8891 | yes |
| nand2_1 | B | 2.1767 | 1.8895 | 2.0331 | 2.1144 .. 2.1767 | 1.8895 .. 1.9692 | yes |

## Static and Miller parts (fF) with the Miller sign

Each row: one pin, edge and state. Total, static and Miller parts at the reference slew of the edge (rise 0.04 ns, fall 0.01 ns) and at the quasi-static slew 20 ns, as measured; the sign of each Miller part is that of the measured total - static (never assumed). A sign is stated only where |Miller| exceeds its resolution: total and static are each repeated with the time step halved until they change by less than 0.5% (the specification, section 5.5), so each carries that bound and the Miller part's resolution is 0.5% x (|total| + |static|); below it the part reads "zero within resolution" with its bound. The last column gives the Miller sign at every measured slew. Source: the results files, made by `python -m kipin run` at commit edf5eed639cd.

### sky130_fd_sc_hd, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 16.9724 | 14.3573 | +2.62 | positive | 18.1806 | 14.3243 | +3.86 | positive | positive at all 7 slews |
| inv_8 | A | fall | - | switching | 13.5021 | 13.9913 | -0.489 | negative | 18.1771 | 14.0446 | +4.13 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 3.8653 | 3.5893 | +0.276 | positive | 4.5452 | 3.5811 | +0.964 | positive | zero within resolution at 0.01 ns (bound 0.0362 fF); positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.4361 | 3.4978 | -0.0617 | negative | 4.5444 | 3.5111 | +1.03 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.5866 | 1.5849 | +0.0017 | zero within resolution (bound 0.0159 fF) | 1.8172 | 1.8172 | +4.42e-06 | zero within resolution (bound 0.0182 fF) | zero within resolution at 0.01 ns (bound 0.0145 fF), 0.04 ns (bound 0.0159 fF), 0.1 ns (bound 0.0177 fF), 0.3 ns (bound 0.0182 fF), 0.8 ns (bound 0.0182 fF), 1.5 ns (bound 0.0182 fF), 20 ns (bound 0.0182 fF) |
| buf_1 | A | fall | - | switching | 1.3670 | 1.3676 | -0.000642 | zero within resolution (bound 0.0137 fF) | 1.8168 | 1.8169 | -5.37e-05 | zero within resolution (bound 0.0182 fF) | zero within resolution at 0.01 ns (bound 0.0137 fF), 0.04 ns (bound 0.0142 fF), 0.1 ns (bound 0.0148 fF), 0.3 ns (bound 0.0165 fF), 0.8 ns (bound 0.0181 fF), 1.5 ns (bound 0.0182 fF), 20 ns (bound 0.0182 fF) |
| nand2_1 | A | rise | B=0 | held | 1.5277 | 1.5195 | +0.00818 | zero within resolution (bound 0.0152 fF) | 1.4334 | 1.4333 | +7.19e-05 | zero within resolution (bound 0.0143 fF) | zero within resolution at 0.01 ns (bound 0.0155 fF), 0.04 ns (bound 0.0152 fF), 0.1 ns (bound 0.015 fF), 0.3 ns (bound 0.0148 fF), 0.8 ns (bound 0.0147 fF), 1.5 ns (bound 0.0146 fF), 20 ns (bound 0.0143 fF) |
| nand2_1 | A | rise | B=1 | switching | 1.7484 | 1.7001 | +0.0483 | positive | 2.2725 | 1.6944 | +0.578 | positive | zero within resolution at 0.01 ns (bound 0.0171 fF); positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.4063 | 1.4600 | -0.0537 | negative | 1.4791 | 1.4791 | -6.18e-05 | zero within resolution (bound 0.0148 fF) | negative at 0.01, 0.04, 0.1 ns; zero within resolution at 0.3 ns (bound 0.0148 fF), 0.8 ns (bound 0.0148 fF), 1.5 ns (bound 0.0148 fF), 20 ns (bound 0.0148 fF) |
| nand2_1 | A | fall | B=1 | switching | 1.7420 | 1.7574 | -0.0154 | zero within resolution (bound 0.0175 fF) | 2.2723 | 1.7556 | +0.517 | positive | zero within resolution at 0.01 ns (bound 0.0175 fF), 0.04 ns (bound 0.0176 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 1.8978 | 1.8887 | +0.00914 | zero within resolution (bound 0.0189 fF) | 1.8968 | 1.8968 | +4.31e-05 | zero within resolution (bound 0.019 fF) | zero within resolution at 0.01 ns (bound 0.0183 fF), 0.04 ns (bound 0.0189 fF), 0.1 ns (bound 0.019 fF), 0.3 ns (bound 0.019 fF), 0.8 ns (bound 0.019 fF), 1.5 ns (bound 0.019 fF), 20 ns (bound 0.019 fF) |
| nand2_1 | B | rise | A=1 | switching | 1.9723 | 1.9553 | +0.017 | zero within resolution (bound 0.0196 fF) | 2.2333 | 1.9619 | +0.271 | positive | zero within resolution at 0.01 ns (bound 0.0187 fF), 0.04 ns (bound 0.0196 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 1.7801 | 1.8111 | -0.031 | negative | 1.8678 | 1.8679 | -4.78e-05 | zero within resolution (bound 0.0187 fF) | negative at 0.01, 0.04 ns; zero within resolution at 0.1 ns (bound 0.0184 fF), 0.3 ns (bound 0.0185 fF), 0.8 ns (bound 0.0185 fF), 1.5 ns (bound 0.0186 fF), 20 ns (bound 0.0187 fF) |
| nand2_1 | B | fall | A=1 | switching | 1.7390 | 1.7574 | -0.0184 | negative | 2.1768 | 1.7556 | +0.421 | positive | negative at 0.01 ns; zero within resolution at 0.04 ns (bound 0.0176 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hd, extracted

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 18.7832 | 16.2289 | +2.55 | positive | 21.4345 | 16.1958 | +5.24 | positive | zero within resolution at 0.01 ns (bound 0.163 fF); positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 15.2211 | 15.8641 | -0.643 | negative | 21.4308 | 15.9161 | +5.51 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 4.3609 | 4.0881 | +0.273 | positive | 5.1929 | 4.0798 | +1.11 | positive | zero within resolution at 0.01 ns (bound 0.0411 fF); positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.9263 | 3.9971 | -0.0708 | negative | 5.1920 | 4.0099 | +1.18 | positive | negative at 0.01 ns; zero within resolution at 0.04 ns (bound 0.0402 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.9943 | 1.9925 | +0.00183 | zero within resolution (bound 0.0199 fF) | 2.5340 | 2.5365 | -0.00251 | zero within resolution (bound 0.0254 fF) | zero within resolution at 0.01 ns (bound 0.0182 fF), 0.04 ns (bound 0.0199 fF), 0.1 ns (bound 0.0225 fF), 0.3 ns (bound 0.0254 fF), 0.8 ns (bound 0.0254 fF), 1.5 ns (bound 0.0254 fF), 20 ns (bound 0.0254 fF) |
| buf_1 | A | fall | - | switching | 1.7485 | 1.7495 | -0.00105 | zero within resolution (bound 0.0175 fF) | 2.5336 | 2.5361 | -0.0025 | zero within resolution (bound 0.0253 fF) | zero within resolution at 0.01 ns (bound 0.0175 fF), 0.04 ns (bound 0.0182 fF), 0.1 ns (bound 0.019 fF), 0.3 ns (bound 0.0213 fF), 1.5 ns (bound 0.0253 fF), 20 ns (bound 0.0253 fF); negative at 0.8 ns |
| nand2_1 | A | rise | B=0 | held | 1.8854 | 1.8782 | +0.00718 | zero within resolution (bound 0.0188 fF) | 1.7748 | 1.7747 | +9.72e-05 | zero within resolution (bound 0.0177 fF) | zero within resolution at 0.01 ns (bound 0.0192 fF), 0.04 ns (bound 0.0188 fF), 0.1 ns (bound 0.0186 fF), 0.3 ns (bound 0.0183 fF), 0.8 ns (bound 0.0181 fF), 1.5 ns (bound 0.018 fF), 20 ns (bound 0.0177 fF) |
| nand2_1 | A | rise | B=1 | switching | 2.0909 | 2.0432 | +0.0477 | positive | 2.7568 | 2.0362 | +0.721 | positive | zero within resolution at 0.01 ns (bound 0.0205 fF); positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.7544 | 1.8160 | -0.0616 | negative | 1.8351 | 1.8351 | -6.76e-05 | zero within resolution (bound 0.0184 fF) | negative at 0.01, 0.04 ns; zero within resolution at 0.1 ns (bound 0.0182 fF), 0.3 ns (bound 0.0183 fF), 0.8 ns (bound 0.0183 fF), 1.5 ns (bound 0.0183 fF), 20 ns (bound 0.0184 fF) |
| nand2_1 | A | fall | B=1 | switching | 2.0745 | 2.0986 | -0.0241 | negative | 2.7566 | 2.0974 | +0.659 | positive | negative at 0.01 ns; zero within resolution at 0.04 ns (bound 0.021 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.2482 | 2.2406 | +0.00758 | zero within resolution (bound 0.0224 fF) | 2.2495 | 2.2494 | +4.89e-05 | zero within resolution (bound 0.0225 fF) | zero within resolution at 0.01 ns (bound 0.0219 fF), 0.04 ns (bound 0.0224 fF), 0.1 ns (bound 0.0225 fF), 0.3 ns (bound 0.0225 fF), 0.8 ns (bound 0.0225 fF), 1.5 ns (bound 0.0225 fF), 20 ns (bound 0.0225 fF) |
| nand2_1 | B | rise | A=1 | switching | 2.3170 | 2.3041 | +0.013 | zero within resolution (bound 0.0231 fF) | 2.6650 | 2.3134 | +0.352 | positive | zero within resolution at 0.01 ns (bound 0.0221 fF), 0.04 ns (bound 0.0231 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 2.1476 | 2.1814 | -0.0337 | negative | 2.2271 | 2.2271 | -5.26e-05 | zero within resolution (bound 0.0223 fF) | negative at 0.01, 0.04 ns; zero within resolution at 0.1 ns (bound 0.022 fF), 0.3 ns (bound 0.0221 fF), 0.8 ns (bound 0.0222 fF), 1.5 ns (bound 0.0222 fF), 20 ns (bound 0.0223 fF) |
| nand2_1 | B | fall | A=1 | switching | 2.0942 | 2.1135 | -0.0193 | zero within resolution (bound 0.021 fF) | 2.6131 | 2.1122 | +0.501 | positive | zero within resolution at 0.01 ns (bound 0.021 fF), 0.04 ns (bound 0.0211 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hdll, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 17.9503 | 16.1867 | +1.76 | positive | 19.9618 | 16.1225 | +3.84 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 14.4295 | 15.2016 | -0.772 | negative | 19.9567 | 15.3143 | +4.64 | positive | negative at 0.01 ns; zero within resolution at 0.04 ns (bound 0.153 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 4.2326 | 4.0467 | +0.186 | positive | 4.9905 | 4.0306 | +0.96 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.7129 | 3.8004 | -0.0875 | negative | 4.9892 | 3.8286 | +1.16 | positive | negative at 0.01 ns; zero within resolution at 0.04 ns (bound 0.0382 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.7038 | 1.7024 | +0.00138 | zero within resolution (bound 0.017 fF) | 1.9800 | 1.9800 | +5.45e-06 | zero within resolution (bound 0.0198 fF) | zero within resolution at 0.01 ns (bound 0.0156 fF), 0.04 ns (bound 0.017 fF), 0.1 ns (bound 0.0183 fF), 0.3 ns (bound 0.0199 fF), 0.8 ns (bound 0.0198 fF), 1.5 ns (bound 0.0198 fF), 20 ns (bound 0.0198 fF) |
| buf_1 | A | fall | - | switching | 1.4672 | 1.4687 | -0.00147 | zero within resolution (bound 0.0147 fF) | 1.9795 | 1.9795 | -2.51e-05 | zero within resolution (bound 0.0198 fF) | zero within resolution at 0.01 ns (bound 0.0147 fF), 0.04 ns (bound 0.0152 fF), 0.1 ns (bound 0.0156 fF), 0.3 ns (bound 0.0169 fF), 1.5 ns (bound 0.0198 fF), 20 ns (bound 0.0198 fF); negative at 0.8 ns |
| nand2_1 | A | rise | B=0 | held | 1.7712 | 1.7652 | +0.00596 | zero within resolution (bound 0.0177 fF) | 1.6749 | 1.6747 | +0.000123 | zero within resolution (bound 0.0167 fF) | negative at 0.01 ns; zero within resolution at 0.04 ns (bound 0.0177 fF), 0.1 ns (bound 0.0175 fF), 0.3 ns (bound 0.0173 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.017 fF), 20 ns (bound 0.0167 fF) |
| nand2_1 | A | rise | B=1 | switching | 1.9639 | 1.9341 | +0.0298 | positive | 2.4951 | 1.9240 | +0.571 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.6066 | 1.6795 | -0.073 | negative | 1.7149 | 1.7150 | -0.000109 | zero within resolution (bound 0.0171 fF) | negative at 0.01, 0.04, 0.1 ns; zero within resolution at 0.3 ns (bound 0.0171 fF), 0.8 ns (bound 0.0171 fF), 1.5 ns (bound 0.0171 fF), 20 ns (bound 0.0171 fF) |
| nand2_1 | A | fall | B=1 | switching | 1.8891 | 1.9108 | -0.0218 | negative | 2.4947 | 1.9143 | +0.58 | positive | negative at 0.01 ns; zero within resolution at 0.04 ns (bound 0.0192 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.1144 | 2.1036 | +0.0108 | zero within resolution (bound 0.0211 fF) | 2.1158 | 2.1157 | +8.12e-05 | zero within resolution (bound 0.0212 fF) | zero within resolution at 0.01 ns (bound 0.0204 fF), 0.04 ns (bound 0.0211 fF), 0.1 ns (bound 0.0212 fF), 0.3 ns (bound 0.0212 fF), 0.8 ns (bound 0.0212 fF), 1.5 ns (bound 0.0212 fF), 20 ns (bound 0.0212 fF) |
| nand2_1 | B | rise | A=1 | switching | 2.1767 | 2.1714 | +0.00536 | zero within resolution (bound 0.0217 fF) | 2.4514 | 2.1819 | +0.269 | positive | zero within resolution at 0.01 ns (bound 0.0205 fF), 0.04 ns (bound 0.0217 fF); positive at 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 1.9692 | 2.0144 | -0.0452 | negative | 2.0860 | 2.0861 | -8.82e-05 | zero within resolution (bound 0.0209 fF) | negative at 0.01, 0.04 ns; zero within resolution at 0.1 ns (bound 0.0205 fF), 0.3 ns (bound 0.0206 fF), 0.8 ns (bound 0.0207 fF), 1.5 ns (bound 0.0208 fF), 20 ns (bound 0.0209 fF) |
| nand2_1 | B | fall | A=1 | switching | 1.8895 | 1.9108 | -0.0213 | negative | 2.3939 | 1.9143 | +0.48 | positive | negative at 0.01 ns; zero within resolution at 0.04 ns (bound 0.0191 fF), 0.1 ns (bound 0.0192 fF); positive at 0.3, 0.8, 1.5, 20 ns |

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

Cells left out of the written library by the run: sky130_fd_sc_hd inv_8: missed 7.3: sky130_fd_sc_hd inv_8/A x8 input fall min (state -), error -106.6 ps (-15.0%), 2.99 of the limit; sky130_fd_sc_hdll inv_8: missed 7.3: sky130_fd_sc_hdll inv_8/A x8 input fall min (state -), error -51.8 ps (-8.9%), 1.78 of the limit

## hdll versus hd, pin by pin (fF)

Ratio = hdll / hd, from the nominal figures at the reference slew; the two sides are joined on cell and pin (a pandas merge; a pin on one side only reads absent on the other). Source: the results files, made by `python -m kipin run` at commit edf5eed639cd.

### hdll plain against hd plain

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 16.1899 | 15.2372 | 1.063 |
| inv_8 | A | rise_capacitance | 17.9503 | 16.9724 | 1.058 |
| inv_8 | A | fall_capacitance | 14.4295 | 13.5021 | 1.069 |
| inv_2 | A | capacitance | 3.9728 | 3.6507 | 1.088 |
| inv_2 | A | rise_capacitance | 4.2326 | 3.8653 | 1.095 |
| inv_2 | A | fall_capacitance | 3.7129 | 3.4361 | 1.081 |
| buf_1 | A | capacitance | 1.5855 | 1.4768 | 1.074 |
| buf_1 | A | rise_capacitance | 1.7038 | 1.5866 | 1.074 |
| buf_1 | A | fall_capacitance | 1.4672 | 1.3670 | 1.073 |
| nand2_1 | A | capacitance | 1.9265 | 1.7452 | 1.104 |
| nand2_1 | A | rise_capacitance | 1.9639 | 1.7484 | 1.123 |
| nand2_1 | A | fall_capacitance | 1.8891 | 1.7420 | 1.084 |
| nand2_1 | B | capacitance | 2.0331 | 1.8557 | 1.096 |
| nand2_1 | B | rise_capacitance | 2.1767 | 1.9723 | 1.104 |
| nand2_1 | B | fall_capacitance | 1.8895 | 1.7390 | 1.087 |

### hdll plain against hd extracted

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 16.1899 | 17.0021 | 0.952 |
| inv_8 | A | rise_capacitance | 17.9503 | 18.7832 | 0.956 |
| inv_8 | A | fall_capacitance | 14.4295 | 15.2211 | 0.948 |
| inv_2 | A | capacitance | 3.9728 | 4.1436 | 0.959 |
| inv_2 | A | rise_capacitance | 4.2326 | 4.3609 | 0.971 |
| inv_2 | A | fall_capacitance | 3.7129 | 3.9263 | 0.946 |
| buf_1 | A | capacitance | 1.5855 | 1.8714 | 0.847 |
| buf_1 | A | rise_capacitance | 1.7038 | 1.9943 | 0.854 |
| buf_1 | A | fall_capacitance | 1.4672 | 1.7485 | 0.839 |
| nand2_1 | A | capacitance | 1.9265 | 2.0827 | 0.925 |
| nand2_1 | A | rise_capacitance | 1.9639 | 2.0909 | 0.939 |
| nand2_1 | A | fall_capacitance | 1.8891 | 2.0745 | 0.911 |
| nand2_1 | B | capacitance | 2.0331 | 2.2056 | 0.922 |
| nand2_1 | B | rise_capacitance | 2.1767 | 2.3170 | 0.939 |
| nand2_1 | B | fall_capacitance | 1.8895 | 2.0942 | 0.902 |

## LVS of the extracted netlists (section 2.4)

| library | cell | Netgen LVS | summary |
|---|---|---|---|
| sky130_fd_sc_hd | inv_8 | match | sky130_fd_sc_hd__inv_8: Circuits match uniquely. |
| sky130_fd_sc_hd | inv_2 | match | sky130_fd_sc_hd__inv_2: Circuits match uniquely. |
| sky130_fd_sc_hd | buf_1 | match | sky130_fd_sc_hd__buf_1: Circuits match uniquely. |
| sky130_fd_sc_hd | nand2_1 | match | sky130_fd_sc_hd__nand2_1: Circuits match uniquely. |

LVS was run by `python -m kipin run` at commit edf5eed639cd.
sky130_fd_sc_hdll: no extracted kind is built, so no LVS (on the unmet list).

## Gates

Each gate's record, its state against the current run record (pass; FAIL; MISSING: no record, the gate has not run; STALE: it judged another run than the current run.json; GARBLED: not in the record format), the commit of the code that ran it and the run it judged. Only a pass on the current run is passed.

| gate | state | figure | limit | command | commit (ran the gate) | run judged | reason |
|---|---|---|---|---|---|---|---|
| 7.1 shipped tables | pass | sky130_fd_sc_hd plain: median \|error\| 20.15% over 15; sky130_fd_sc_hd extracted: median \|error\| 7.96% over 15; sky130_fd_sc_hdll plain: median \|error\| 14.00% over 15 | sky130_fd_sc_hd plain <= 25%; sky130_fd_sc_hd extracted <= 10%; sky130_fd_sc_hdll plain <= 25% | `python -m kipin.gates.shipped` | edf5eed | e2765041d16841febd3f314e816c33d7 (commit edf5eed639cd) | sky130_fd_sc_hd plain: median \|error\| 20.15% over 15; sky130_fd_sc_hd extracted: median \|error\| 7.96% over 15; sky130_fd_sc_hdll plain: median \|error\| 14.00% over 15 |
| 7.2 independent AC run | pass | 84 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) | max(ac_rel x reference, ac_abs_fF) = max(5%, 0.05 fF) | `python -m kipin.gates.ac` | edf5eed | e2765041d16841febd3f314e816c33d7 (commit edf5eed639cd) | 84 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) |
| 7.3 direct transistor runs | pass | sky130_fd_sc_hd: worst +3.608 ps (+7.38%) at sky130_fd_sc_hd nand2_1/A x6 input rise min (state B=0, held: bound x2), 0.74 of the limit; sky130_fd_sc_hdll: worst +4.556 ps (+9.68%) at sky130_fd_sc_hdll nand2_1/A x8 input rise min (state B=0, held: bound x2), 0.97 of the limit; 384 points compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst +7.63% at sky130_fd_sc_hdll inv_2/A x7 input rise capacitance (state -), 1.53 of the bound | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps), the worst point: (a) nominal capacitances alone at switching points, (b) ranges in min and max analysis; held states in (b) 2 times that (the specification's wider bound, section 7 preamble; config/kipin.toml [direct]) | `python -m kipin.gates.direct` | edf5eed | e2765041d16841febd3f314e816c33d7 (commit edf5eed639cd) | sky130_fd_sc_hd: worst +3.608 ps (+7.38%) at sky130_fd_sc_hd nand2_1/A x6 input rise min (state B=0, held: bound x2), 0.74 of the limit; sky130_fd_sc_hdll: worst +4.556 ps (+9.68%) at sky130_fd_sc_hdll nand2_1/A x8 input rise min (state B=0, held: bound x2), 0.97 of the limit; 384 points compared, 0 failures; measured, not judged: OpenSTA with capacitance alone, worst +7.63% at sky130_fd_sc_hdll inv_2/A x7 input rise capacitance (state -), 1.53 of the bound |
| 7.4 whole timed paths | pass | sky130_fd_sc_hd: worst -6.06% at sky130_fd_sc_hd path support input rise min; sky130_fd_sc_hdll: worst -6.46% at sky130_fd_sc_hdll path support input rise min; 8 compared, 0 failures | path_rel = 10% of the ngspice path delay, min and max analysis | `python -m kipin.gates.paths_gate` | edf5eed | e2765041d16841febd3f314e816c33d7 (commit edf5eed639cd) | sky130_fd_sc_hd: worst -6.06% at sky130_fd_sc_hd path support input rise min; sky130_fd_sc_hdll: worst -6.46% at sky130_fd_sc_hdll path support input rise min; 8 compared, 0 failures |
| 7.5 NLDM tables against own simulations | pass | sky130_fd_sc_hd cell_rise: worst inv_2 A->Y input fall at 0.316228 ns, 0.024 pF: OpenSTA 243.599 ps, ngspice 249.139 ps, -2.22%, 0.44 of the limit; sky130_fd_sc_hd cell_fall: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 131.664 ps, ngspice 137.618 ps, -4.33%, 0.87 of the limit; sky130_fd_sc_hd rise_transition: worst nand2_1 B->Y input fall at 0.316228 ns, 0.012 pF: OpenSTA 176.306 ps, ngspice 171.093 ps, +3.05%, 0.61 of the limit; sky130_fd_sc_hd fall_transition: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 106.372 ps, ngspice 109.312 ps, -2.69%, 0.54 of the limit; sky130_fd_sc_hdll cell_rise: worst inv_2 A->Y input fall at 0.316228 ns, 0.024 pF: OpenSTA 202.517 ps, ngspice 205.375 ps, -1.39%, 0.28 of the limit; sky130_fd_sc_hdll cell_fall: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 124.409 ps, ngspice 129.521 ps, -3.95%, 0.79 of the limit; sky130_fd_sc_hdll rise_transition: worst nand2_1 A->Y input fall at 0.316228 ns, 0.012 pF: OpenSTA 188.998 ps, ngspice 182.555 ps, +3.53%, 0.71 of the limit; sky130_fd_sc_hdll fall_transition: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 120.190 ps, ngspice 122.403 ps, -1.81%, 0.36 of the limit; 32 tables, 128 figures compared, 0 failures | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps) for every delay and transition at every point; OpenSTA's output edge the function's | `python -m kipin.gates.nldm` | edf5eed | e2765041d16841febd3f314e816c33d7 (commit edf5eed639cd) | sky130_fd_sc_hd cell_rise: worst inv_2 A->Y input fall at 0.316228 ns, 0.024 pF: OpenSTA 243.599 ps, ngspice 249.139 ps, -2.22%, 0.44 of the limit; sky130_fd_sc_hd cell_fall: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 131.664 ps, ngspice 137.618 ps, -4.33%, 0.87 of the limit; sky130_fd_sc_hd rise_transition: worst nand2_1 B->Y input fall at 0.316228 ns, 0.012 pF: OpenSTA 176.306 ps, ngspice 171.093 ps, +3.05%, 0.61 of the limit; sky130_fd_sc_hd fall_transition: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 106.372 ps, ngspice 109.312 ps, -2.69%, 0.54 of the limit; sky130_fd_sc_hdll cell_rise: worst inv_2 A->Y input fall at 0.316228 ns, 0.024 pF: OpenSTA 202.517 ps, ngspice 205.375 ps, -1.39%, 0.28 of the limit; sky130_fd_sc_hdll cell_fall: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 124.409 ps, ngspice 129.521 ps, -3.95%, 0.79 of the limit; sky130_fd_sc_hdll rise_transition: worst nand2_1 A->Y input fall at 0.316228 ns, 0.012 pF: OpenSTA 188.998 ps, ngspice 182.555 ps, +3.53%, 0.71 of the limit; sky130_fd_sc_hdll fall_transition: worst inv_2 A->Y input rise at 0.316228 ns, 0.024 pF: OpenSTA 120.190 ps, ngspice 122.403 ps, -1.81%, 0.36 of the limit; 32 tables, 128 figures compared, 0 failures |
| 8.1, 8.2 OpenSTA and Yosys acceptance | pass | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib | no warning or error, no crash, timing paths found (OpenSTA); every cell mapped to the library (Yosys) | `python -m kipin.gates.tools` | edf5eed | e2765041d16841febd3f314e816c33d7 (commit edf5eed639cd) | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib |
| 10 planted faults | pass | 8 of 8 faults with a patch caught; F1: sky130_fd_sc_hd inv_2/A input fall x8 min load_pF=0.0336856 -6.1% (1.21 of the limit; clean -1.7%); F2: sky130_fd_sc_hdll inv_2/A input fall x8 min load_pF=33.8609 +73018.6% (14603.73 of the limit; clean -2.0%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.0386382 +60.4% (12.08 of the limit; clean +3.4%); F5: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.0297032 +80.1% (16.03 of the limit; clean +3.4%); F6: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.033861 +98.5% (19.70 of the limit; clean +3.4%); F7: sky130_fd_sc_hdll nand2_1/A input fall x8 max load_pF=0.0141696 -9.3% (1.86 of the limit; clean -3.7%); F8: sky130_fd_sc_hdll inv_2/A input rise x8 nominal load_pF=0.0338609 +12.5% (2.50 of the limit; clean +3.4%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.316228 load_pF=0.024 +106.9% (21.39 of the limit; clean +3.5%); 836 s in all | each fault with a patch fails its gate on its own arc by a value outside the tolerance, where the clean record passes; no catch by a run that dies | `python -m kipin.gates.faults` | edf5eed | e2765041d16841febd3f314e816c33d7 (commit edf5eed639cd) | 8 of 8 faults with a patch caught; F1: sky130_fd_sc_hd inv_2/A input fall x8 min load_pF=0.0336856 -6.1% (1.21 of the limit; clean -1.7%); F2: sky130_fd_sc_hdll inv_2/A input fall x8 min load_pF=33.8609 +73018.6% (14603.73 of the limit; clean -2.0%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.0386382 +60.4% (12.08 of the limit; clean +3.4%); F5: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.0297032 +80.1% (16.03 of the limit; clean +3.4%); F6: sky130_fd_sc_hdll inv_2/A input rise x8 min load_pF=0.033861 +98.5% (19.70 of the limit; clean +3.4%); F7: sky130_fd_sc_hdll nand2_1/A input fall x8 max load_pF=0.0141696 -9.3% (1.86 of the limit; clean -3.7%); F8: sky130_fd_sc_hdll inv_2/A input rise x8 nominal load_pF=0.0338609 +12.5% (2.50 of the limit; clean +3.4%); F9: sky130_fd_sc_hdll inv_2/A input fall rise_transition slew_ns=0.316228 load_pF=0.024 +106.9% (21.39 of the limit; clean +3.5%); 836 s in all |

## Error histograms against the references of section 7

### 7.1 shipped tables

![shipped tables errors](tt_025C_1v80_shipped_errors.png)

45 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.shipped` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; drawn by `python -m kipin report` at commit edf5eed639cd.

### 7.2 independent AC run

![independent AC run errors](tt_025C_1v80_ac_errors.png)

84 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.ac` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; drawn by `python -m kipin report` at commit edf5eed639cd.

### 7.3 direct transistor runs

![direct transistor runs errors](tt_025C_1v80_direct_errors.png)

506 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.direct` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; drawn by `python -m kipin report` at commit edf5eed639cd.

### 7.4 whole timed paths

![whole timed paths errors](tt_025C_1v80_paths_errors.png)

8 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.paths_gate` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; drawn by `python -m kipin report` at commit edf5eed639cd.

### 7.5 NLDM tables against own simulations

![NLDM tables against own simulations errors](tt_025C_1v80_nldm_errors.png)

128 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.nldm` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; drawn by `python -m kipin report` at commit edf5eed639cd.

## Error statistics per library, netlist kind and attribute

Per section 7 gate record, the items at this corner grouped by library, netlist kind and attribute (7.1 the Liberty attribute, 7.2 the part, 7.3 and 7.4 the analysis): items with a figure, items without one (the gate judges those), the median |error| and the worst error (signed, the largest |error|) with where it is. Errors are relative, as in the histograms; a kind marked "(written)" is the library's written kind, which those gates judge. Tabled with pandas by `python -m kipin report` at commit edf5eed639cd.

### 7.1 shipped tables

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | capacitance | 5 | 0 | 7.07 % | -11.01 % | cell buf_1 pin A |
| sky130_fd_sc_hd | extracted | fall_capacitance | 5 | 0 | 8.18 % | -13.23 % | cell buf_1 pin A |
| sky130_fd_sc_hd | extracted | rise_capacitance | 5 | 0 | 6.06 % | -11.96 % | cell nand2_1 pin A |
| sky130_fd_sc_hd | plain | capacitance | 5 | 0 | 20.15 % | -29.78 % | cell buf_1 pin A |
| sky130_fd_sc_hd | plain | fall_capacitance | 5 | 0 | 21.67 % | -32.16 % | cell buf_1 pin A |
| sky130_fd_sc_hd | plain | rise_capacitance | 5 | 0 | 18.77 % | -27.59 % | cell buf_1 pin A |
| sky130_fd_sc_hdll | plain | capacitance | 5 | 0 | 13.74 % | -25.25 % | cell buf_1 pin A |
| sky130_fd_sc_hdll | plain | fall_capacitance | 5 | 0 | 14.77 % | -27.08 % | cell buf_1 pin A |
| sky130_fd_sc_hdll | plain | rise_capacitance | 5 | 0 | 12.86 % | -23.56 % | cell buf_1 pin A |

Record made by `python -m kipin.gates.shipped` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; limits on the median |error|: plain 25%, extracted 10%.

### 7.2 independent AC run

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted | static | 14 | 0 | 0.00 % | -3.66 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | extracted | total | 14 | 0 | 0.01 % | -3.65 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | plain | static | 14 | 0 | 0.00 % | -3.52 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hd | plain | total | 14 | 0 | 0.01 % | -3.51 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hdll | plain | static | 14 | 0 | 0.01 % | -2.72 % | cell nand2_1 pin A state B=0 edge rise |
| sky130_fd_sc_hdll | plain | total | 14 | 0 | 0.01 % | -2.71 % | cell nand2_1 pin A state B=0 edge rise |

Record made by `python -m kipin.gates.ac` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; per-item bound +-5% (or 0.05 fF, whichever is larger).

### 7.3 direct transistor runs

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | capacitance | 62 | 0 | 2.80 % | +5.85 % | cell inv_2 pin A state - edge rise copies 8 load_pF 0.033149059472 analysis capacitance |
| sky130_fd_sc_hd | extracted (written) | max | 64 | 0 | 1.76 % | -3.34 % | cell nand2_1 pin A state B=1 edge fall copies 8 load_pF 0.016726993944 analysis max |
| sky130_fd_sc_hd | extracted (written) | min | 64 | 0 | 1.66 % | +7.38 % | cell nand2_1 pin A state B=0 edge rise copies 6 load_pF 0.010526298018 analysis min |
| sky130_fd_sc_hd | extracted (written) | nominal | 64 | 0 | 1.60 % | -3.34 % | cell nand2_1 pin A state B=1 edge fall copies 8 load_pF 0.016726993944 analysis nominal |
| sky130_fd_sc_hdll | plain (written) | capacitance | 60 | 0 | 4.38 % | +7.63 % | cell inv_2 pin A state - edge rise copies 7 load_pF 0.027809253423 analysis capacitance |
| sky130_fd_sc_hdll | plain (written) | max | 64 | 0 | 2.32 % | +4.05 % | cell nand2_1 pin B state A=0 edge rise copies 8 load_pF 0.015753569136 analysis max |
| sky130_fd_sc_hdll | plain (written) | min | 64 | 0 | 2.39 % | +9.68 % | cell nand2_1 pin A state B=0 edge rise copies 8 load_pF 0.012852515112 analysis min |
| sky130_fd_sc_hdll | plain (written) | nominal | 64 | 0 | 2.38 % | +3.98 % | cell nand2_1 pin A state B=1 edge rise copies 8 load_pF 0.015112415992 analysis nominal |

Record made by `python -m kipin.gates.direct` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; per-point bound +-5% (or 2 ps, whichever is larger); held states 2 times that, +-10% (wider bound, on the unmet list).

### 7.4 whole timed paths

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | max | 2 | 0 | 4.01 % | -4.24 % | edge rise path support analysis max |
| sky130_fd_sc_hd | extracted (written) | min | 2 | 0 | 5.63 % | -6.06 % | edge rise path support analysis min |
| sky130_fd_sc_hdll | plain (written) | max | 2 | 0 | 4.37 % | -4.60 % | edge rise path support analysis max |
| sky130_fd_sc_hdll | plain (written) | min | 2 | 0 | 6.13 % | -6.46 % | edge rise path support analysis min |

Record made by `python -m kipin.gates.paths_gate` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; per-path bound +-10%.

### 7.5 NLDM tables against own simulations

| library | kind | attribute | items | without a figure | median \|error\| | worst error | worst at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | extracted (written) | cell_fall | 16 | 0 | 1.05 % | +6.90 % | cell inv_2 pin A table cell_fall state - edge rise copies None slew_ns 1.22474487 load_pF 0.00134164079 analysis None |
| sky130_fd_sc_hd | extracted (written) | cell_rise | 16 | 0 | 0.24 % | -2.22 % | cell inv_2 pin A table cell_rise state - edge fall copies None slew_ns 0.316227766 load_pF 0.024 analysis None |
| sky130_fd_sc_hd | extracted (written) | fall_transition | 16 | 0 | 0.42 % | -2.69 % | cell inv_2 pin A table fall_transition state - edge rise copies None slew_ns 0.316227766 load_pF 0.024 analysis None |
| sky130_fd_sc_hd | extracted (written) | rise_transition | 16 | 0 | 0.54 % | +3.05 % | cell nand2_1 pin B table rise_transition state A=1 edge fall copies None slew_ns 0.316227766 load_pF 0.012 analysis None |
| sky130_fd_sc_hdll | plain (written) | cell_fall | 16 | 0 | 0.58 % | -3.95 % | cell inv_2 pin A table cell_fall state - edge rise copies None slew_ns 0.316227766 load_pF 0.024 analysis None |
| sky130_fd_sc_hdll | plain (written) | cell_rise | 16 | 0 | 0.30 % | -1.39 % | cell inv_2 pin A table cell_rise state - edge fall copies None slew_ns 0.316227766 load_pF 0.024 analysis None |
| sky130_fd_sc_hdll | plain (written) | fall_transition | 16 | 0 | 0.63 % | -1.81 % | cell inv_2 pin A table fall_transition state - edge rise copies None slew_ns 0.316227766 load_pF 0.024 analysis None |
| sky130_fd_sc_hdll | plain (written) | rise_transition | 16 | 0 | 0.58 % | +3.53 % | cell nand2_1 pin A table rise_transition state B=1 edge fall copies None slew_ns 0.316227766 load_pF 0.012 analysis None |

Record made by `python -m kipin.gates.nldm` at commit edf5eed, judging run e2765041d16841febd3f314e816c33d7; per-point bound +-5% (or 2 ps, whichever is larger).

## Unmet list

Made by kipin.unmet.rows from the specification's limits, config/unmet_static.toml, the run record and the gate records.

```
Unmet list: 35 rows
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
- [7.3] 7.3 at the specification's driver input slews (section 7.3: 0.02, 0.2 and 0.6 ns), on points the 5.3 rule was not chosen on: the gate drives at config/kipin.toml [direct] transition_ns = 0.08 ns only, the condition the present rule of section 5.3 was chosen on; (a) and (b) are judged there
- [7.3] 7.3 (b), second half: each range no wider than the points need (its min and max within 5 % of the least and greatest delay-effective capacitance per copy): the delay-effective capacitance per point is not measured yet; the independent check of the ranges stands on (b)'s delay comparison in min and max analysis only
- [7.3] 7.3 (c): the format limit decided from per-point delay-effective capacitances: not built; the held-state waiver of config/kipin.toml [direct] held_states_factor rests on the charge-window measurement named there
- [11] benchmark target: the main job on the sample within half of its wall time at commit c254268 (465 s, 2 ngspice runs at once on 2 cores), so at most 232 s: 246 s at commit e3c314e (python -m kipin.bench --run --jobs 2 on 2 cores, a machine shared with other runs): 166 s of characterisation, the rest mostly the 7.3 leave-out run of inv_8, whose reference decks need their 2.5 ns settling time (1.5 ns left the hd inv_8 x8 outputs unsettled)
- [11] benchmark target: model loading at most 5 % of ngspice CPU: 11.6 % at commit e5a935a (reports/bench.md, python -m kipin.bench --run --jobs 2 --out reports): each of the 68 processes loads its process section's model files in 0.2-0.5 s (6-8 s for the whole library before); the processes are one per NLDM load group and round so that the runs share the cores
- [7.3] cell inv_8 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd inv_8/A x8 input fall min (state -), error -106.6 ps (-15.0%), 2.99 of the limit
- [7.3] cell inv_8 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll inv_8/A x8 input fall min (state -), error -51.8 ps (-8.9%), 1.78 of the limit
- [10] fault F3: needs two corners: one corner is built
- [7.3] 7.3 bound of held-state points (64 points): judged at 2 times the bound (config/kipin.toml [direct] held_states_factor, measured reason there), not at 5 % or 2 ps: worst +9.68% (1.94 of the bound) at sky130_fd_sc_hdll nand2_1/A x8 input rise min (state B=0)
- [7.5] capacitance (the mean of rise and fall) judged by its own simulation: measured, not judged: OpenSTA with capacitance alone (ranges, rise and fall removed) at 122 switching points, worst +7.63% (1.53 of the bound of 7.3) at sky130_fd_sc_hdll inv_2/A x7 input rise; 7.3 checks that each capacitance is the mean of rise and fall, which (a) judges; whether any one value meets the bound (the format limit of section 7, 7.3 (c)) is not measured
- [7.4] timed path nand_a in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_a in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
```

## Missing from this report

Nothing: every expected input was found, and every gate record passed on the current run.
