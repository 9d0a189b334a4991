# Kipin report: tt_025C_1v80

Made by `python -m kipin report` at commit cd9e89910dc6, from the build folder build. This report runs no simulation and computes no measurement: every figure is read from the files named below; the hdll/hd ratios and the histograms' binning are its only arithmetic.

## What was read

- Run record build/run.json: command `python -m kipin run`, commit c25426825a7f.
- Results files: 12 of 12 expected (every library, netlist kind and listed cell) read from build/results/<library>/tt_025C_1v80/<kind>. A results file carries no command or commit of its own: the tables below name the run record's, the last main job recorded in this build folder.
- Gate shipped (section 7.1): read build/gates/shipped.json.
- Gate ac (section 7.2): read build/gates/ac.json.
- Gate direct (section 7.3): read build/gates/direct.json.
- Gate paths (section 7.4): read build/gates/paths.json.
- Gate tools (section 8.1, 8.2): read build/gates/tools.json.
- Gate faults (section 10): read build/gates/faults.json.

## Netlist kinds and the rule for nominal and range

- sky130_fd_sc_hd: kinds characterised plain, extracted; the written Liberty uses the extracted kind (the specification, section 2.4).
- sky130_fd_sc_hdll: kinds characterised plain; the written Liberty uses the plain kind (the specification, section 2.4).
- Characterisation slews (Liberty transition values, ns; config/kipin.toml [pincap] slews_ns): 0.01, 0.04, 0.1, 0.3, 0.8, 1.5; the quasi-static slew 20 ns (limits.toml [measure]) is measured too.
- Reference slew by the pin's edge: rise 0.04 ns, fall 0.01 ns (config/kipin.toml [pincap] reference_slew_ns).
- Nominal rise (fall) capacitance: the mean of the total capacitance on a rising (falling) pin over the switching states at the reference slew, over all simulated states where none switches; capacitance is the mean of rise and fall (the specification, sections 5.1 and 5.3).
- Range: the least and greatest total capacitance over every simulated state at the range slews of the pin's edge: rise 0.04 ns; fall 0.01 ns (config/kipin.toml [pincap] range_slews_ns, which gives the measured reason for the choice); the quasi-static slew 20 ns does not enter the range.
- One rule for every pin: kipin/characterise.py (summarise) applies it to every pin alike; the specification, section 7.3, judges it.
- Static part: the same run with the output held by an ideal source at its starting level; Miller = total - static; its sign is the sign of the measured difference (section 5.4).

## Pin capacitance (fF)

Nominal figures at the reference slews (rise 0.04 ns, fall 0.01 ns); ranges as the rule above. Source: the results files, made by `python -m kipin run` at commit c25426825a7f.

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

Each row: one pin, edge and state. Total, static and Miller parts at the reference slew of the edge (rise 0.04 ns, fall 0.01 ns) and at the quasi-static slew 20 ns, as measured; the sign of each Miller part is that of the measured total - static (never assumed). The last column gives the Miller sign at every measured slew. Source: the results files, made by `python -m kipin run` at commit c25426825a7f.

### sky130_fd_sc_hd, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 16.9724 | 14.3573 | +2.62 | positive | 18.1806 | 14.3243 | +3.86 | positive | positive at all 7 slews |
| inv_8 | A | fall | - | switching | 13.5021 | 13.9913 | -0.489 | negative | 18.1771 | 14.0446 | +4.13 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 3.8653 | 3.5893 | +0.276 | positive | 4.5452 | 3.5811 | +0.964 | positive | positive at all 7 slews |
| inv_2 | A | fall | - | switching | 3.4361 | 3.4978 | -0.0617 | negative | 4.5444 | 3.5111 | +1.03 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.5866 | 1.5849 | +0.0017 | positive | 1.8172 | 1.8172 | +4.42e-06 | positive | positive at 0.01, 0.04, 1.5, 20 ns; negative at 0.1, 0.3, 0.8 ns |
| buf_1 | A | fall | - | switching | 1.3670 | 1.3676 | -0.000642 | negative | 1.8168 | 1.8169 | -5.37e-05 | negative | negative at 0.01, 0.3, 0.8, 1.5, 20 ns; positive at 0.04, 0.1 ns |
| nand2_1 | A | rise | B=0 | held | 1.5277 | 1.5195 | +0.00818 | positive | 1.4334 | 1.4333 | +7.19e-05 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | rise | B=1 | switching | 1.7484 | 1.7001 | +0.0483 | positive | 2.2725 | 1.6944 | +0.578 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.4063 | 1.4600 | -0.0537 | negative | 1.4791 | 1.4791 | -6.18e-05 | negative | negative at all 7 slews |
| nand2_1 | A | fall | B=1 | switching | 1.7420 | 1.7574 | -0.0154 | negative | 2.2723 | 1.7556 | +0.517 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 1.8978 | 1.8887 | +0.00914 | positive | 1.8968 | 1.8968 | +4.31e-05 | positive | positive at all 7 slews |
| nand2_1 | B | rise | A=1 | switching | 1.9723 | 1.9553 | +0.017 | positive | 2.2333 | 1.9619 | +0.271 | positive | positive at all 7 slews |
| nand2_1 | B | fall | A=0 | held | 1.7801 | 1.8111 | -0.031 | negative | 1.8678 | 1.8679 | -4.78e-05 | negative | negative at all 7 slews |
| nand2_1 | B | fall | A=1 | switching | 1.7390 | 1.7574 | -0.0184 | negative | 2.1768 | 1.7556 | +0.421 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hd, extracted

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 18.7832 | 16.2289 | +2.55 | positive | 21.4345 | 16.1958 | +5.24 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 15.2211 | 15.8641 | -0.643 | negative | 21.4308 | 15.9161 | +5.51 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 4.3609 | 4.0881 | +0.273 | positive | 5.1929 | 4.0798 | +1.11 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.9263 | 3.9971 | -0.0708 | negative | 5.1920 | 4.0099 | +1.18 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.9943 | 1.9925 | +0.00183 | positive | 2.5340 | 2.5365 | -0.00251 | negative | positive at 0.01, 0.04, 0.1 ns; negative at 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | fall | - | switching | 1.7485 | 1.7495 | -0.00105 | negative | 2.5336 | 2.5361 | -0.0025 | negative | negative at 0.01, 0.8, 1.5, 20 ns; positive at 0.04, 0.1, 0.3 ns |
| nand2_1 | A | rise | B=0 | held | 1.8854 | 1.8782 | +0.00718 | positive | 1.7748 | 1.7747 | +9.72e-05 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | rise | B=1 | switching | 2.0909 | 2.0432 | +0.0477 | positive | 2.7568 | 2.0362 | +0.721 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.7544 | 1.8160 | -0.0616 | negative | 1.8351 | 1.8351 | -6.76e-05 | negative | negative at all 7 slews |
| nand2_1 | A | fall | B=1 | switching | 2.0745 | 2.0986 | -0.0241 | negative | 2.7566 | 2.0974 | +0.659 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.2482 | 2.2406 | +0.00758 | positive | 2.2495 | 2.2494 | +4.89e-05 | positive | positive at all 7 slews |
| nand2_1 | B | rise | A=1 | switching | 2.3170 | 2.3041 | +0.013 | positive | 2.6650 | 2.3134 | +0.352 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 2.1476 | 2.1814 | -0.0337 | negative | 2.2271 | 2.2271 | -5.26e-05 | negative | negative at all 7 slews |
| nand2_1 | B | fall | A=1 | switching | 2.0942 | 2.1135 | -0.0193 | negative | 2.6131 | 2.1122 | +0.501 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hdll, plain

| cell | pin | edge | state | state kind | total at ref. slew | static at ref. slew | Miller at ref. slew | Miller sign at ref. slew | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 17.9503 | 16.1867 | +1.76 | positive | 19.9618 | 16.1225 | +3.84 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 14.4295 | 15.2016 | -0.772 | negative | 19.9567 | 15.3143 | +4.64 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 4.2326 | 4.0467 | +0.186 | positive | 4.9905 | 4.0306 | +0.96 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.7129 | 3.8004 | -0.0875 | negative | 4.9892 | 3.8286 | +1.16 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.7038 | 1.7024 | +0.00138 | positive | 1.9800 | 1.9800 | +5.45e-06 | positive | negative at 0.01, 0.3, 0.8 ns; positive at 0.04, 0.1, 1.5, 20 ns |
| buf_1 | A | fall | - | switching | 1.4672 | 1.4687 | -0.00147 | negative | 1.9795 | 1.9795 | -2.51e-05 | negative | negative at 0.01, 0.8, 1.5, 20 ns; positive at 0.04, 0.1, 0.3 ns |
| nand2_1 | A | rise | B=0 | held | 1.7712 | 1.7652 | +0.00596 | positive | 1.6749 | 1.6747 | +0.000123 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | rise | B=1 | switching | 1.9639 | 1.9341 | +0.0298 | positive | 2.4951 | 1.9240 | +0.571 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.6066 | 1.6795 | -0.073 | negative | 1.7149 | 1.7150 | -0.000109 | negative | negative at all 7 slews |
| nand2_1 | A | fall | B=1 | switching | 1.8891 | 1.9108 | -0.0218 | negative | 2.4947 | 1.9143 | +0.58 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.1144 | 2.1036 | +0.0108 | positive | 2.1158 | 2.1157 | +8.12e-05 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=1 | switching | 2.1767 | 2.1714 | +0.00536 | positive | 2.4514 | 2.1819 | +0.269 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 1.9692 | 2.0144 | -0.0452 | negative | 2.0860 | 2.0861 | -8.82e-05 | negative | negative at all 7 slews |
| nand2_1 | B | fall | A=1 | switching | 1.8895 | 1.9108 | -0.0213 | negative | 2.3939 | 1.9143 | +0.48 | positive | negative at 0.01, 0.04 ns; positive at 0.1, 0.3, 0.8, 1.5, 20 ns |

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

Cells left out of the written library by the run: sky130_fd_sc_hd inv_8: missed 7.3: sky130_fd_sc_hd inv_8/A x8 input fall min (state -), error -106.6 ps (-15.0%), 2.99 of the limit; sky130_fd_sc_hdll inv_8: missed 7.3: sky130_fd_sc_hdll inv_8/A x8 input fall min (state -), error -51.8 ps (-8.9%), 1.77 of the limit

## hdll versus hd, pin by pin (fF)

Ratio = hdll / hd, from the nominal figures at the reference slew. Source: the results files, made by `python -m kipin run` at commit c25426825a7f.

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

LVS was run by `python -m kipin run` at commit c25426825a7f.
sky130_fd_sc_hdll: no extracted kind is built, so no LVS (on the unmet list).

## Gates

A gate without a record is not run, and is not passed.

| gate | verdict | figure | limit | command | commit |
|---|---|---|---|---|---|
| 7.1 shipped tables | pass | sky130_fd_sc_hd plain: median \|error\| 20.15% over 15; sky130_fd_sc_hd extracted: median \|error\| 7.96% over 15; sky130_fd_sc_hdll plain: median \|error\| 14.00% over 15 | sky130_fd_sc_hd plain <= 25%; sky130_fd_sc_hd extracted <= 10%; sky130_fd_sc_hdll plain <= 25% | `python -m kipin.gates.shipped` | e4dc7f4 |
| 7.2 independent AC run | pass | 84 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) | max(ac_rel x reference, ac_abs_fF) = max(5%, 0.05 fF) | `python -m kipin.gates.ac` | c254268 |
| 7.3 direct transistor runs | pass | sky130_fd_sc_hd: worst +3.622 ps (+7.41%) at sky130_fd_sc_hd nand2_1/A x6 input rise min (state B=0, held: bound x2), 0.74 of the limit; sky130_fd_sc_hdll: worst +4.568 ps (+9.70%) at sky130_fd_sc_hdll nand2_1/A x8 input rise min (state B=0, held: bound x2), 0.97 of the limit; 256 points compared, 0 failures | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps), the worst point | `python -m kipin.gates.direct` | c254268 |
| 7.4 whole timed paths | pass | sky130_fd_sc_hd: worst -6.06% at sky130_fd_sc_hd path support input rise min; sky130_fd_sc_hdll: worst -6.46% at sky130_fd_sc_hdll path support input rise min; 8 compared, 0 failures | path_rel = 10% of the ngspice path delay, min and max analysis | `python -m kipin.gates.paths_gate` | e4dc7f4 |
| 8.1, 8.2 OpenSTA and Yosys acceptance | pass | opensta PASS sky130_fd_sc_hd__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hd__tt_025C_1v80.lib; opensta PASS sky130_fd_sc_hdll__tt_025C_1v80.lib; yosys PASS sky130_fd_sc_hdll__tt_025C_1v80.lib | no warning or error, no crash, timing paths found (OpenSTA); every cell mapped to the library (Yosys) | `python -m kipin.gates.tools` | e4dc7f4 |
| 10 planted faults | pass | 6 of 6 faults with a patch caught; F1: sky130_fd_sc_hd inv_2/A x8 input fall min -6.1% (1.21 of the limit; clean -1.7%); F2: sky130_fd_sc_hdll inv_2/A x8 input fall min +73017.9% (14603.57 of the limit; clean -2.0%); F3: not caught: needs two corners: one corner is built; F4: sky130_fd_sc_hdll inv_2/A x8 input rise min +60.4% (12.09 of the limit; clean +3.4%); F5: sky130_fd_sc_hdll inv_2/A x8 input rise min +80.2% (16.03 of the limit; clean +3.4%); F6: sky130_fd_sc_hdll inv_2/A x8 input rise min +98.5% (19.70 of the limit; clean +3.4%); F7: sky130_fd_sc_hdll nand2_1/A x8 input fall max -9.3% (1.86 of the limit; clean -3.7%); 659 s in all | each fault with a patch fails its gate on its own arc by a value outside the tolerance, where the clean record passes; no catch by a run that dies | `python -m kipin.gates.faults` | c254268 |


## Error histograms against the references of section 7

### 7.1 shipped tables

![shipped tables errors](tt_025C_1v80_shipped_errors.png)

45 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.shipped` at commit e4dc7f4; drawn by `python -m kipin report` at commit cd9e89910dc6.

### 7.2 independent AC run

![independent AC run errors](tt_025C_1v80_ac_errors.png)

84 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.ac` at commit c254268; drawn by `python -m kipin report` at commit cd9e89910dc6.

### 7.3 direct transistor runs

![direct transistor runs errors](tt_025C_1v80_direct_errors.png)

256 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.direct` at commit c254268; drawn by `python -m kipin report` at commit cd9e89910dc6.

### 7.4 whole timed paths

![whole timed paths errors](tt_025C_1v80_paths_errors.png)

8 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.paths_gate` at commit e4dc7f4; drawn by `python -m kipin report` at commit cd9e89910dc6.

## Unmet list

Made by kipin.unmet.rows from the specification's limits.toml, config/unmet_static.toml, the run record and the gate records.

```
Unmet list: 29 rows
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
- [9.3] macro: row constraints (SDC, derates, limits of limits.toml [macro.sdc]): not built
- [9.4] macro: corner-RC pairs in the row's timing: not built; the corner list carries the RC corner of each PVT corner
- [12.1] next release: divide-by-two minimum period: not built
- [12.2 (9.5)] next release: macro boundary wiring extracted into its pin loads: not built
- [7.3] cell inv_8 in sky130_fd_sc_hd tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hd inv_8/A x8 input fall min (state -), error -106.6 ps (-15.0%), 2.99 of the limit
- [7.3] cell inv_8 in sky130_fd_sc_hdll tt_025C_1v80: left out of the written library: missed 7.3: sky130_fd_sc_hdll inv_8/A x8 input fall min (state -), error -51.8 ps (-8.9%), 1.77 of the limit
- [10] fault F3: needs two corners: one corner is built
- [7.3] 7.3 bound of held-state points (64 points): judged at 2 times the bound (config/kipin.toml [direct] held_states_factor, measured reason there), not at 5 % or 2 ps: worst +9.70% (1.94 of the bound) at sky130_fd_sc_hdll nand2_1/A x8 input rise min (state B=0)
- [7.4] timed path nand_a in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hd: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_a in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
- [7.4] timed path nand_b in sky130_fd_sc_hdll: not timed: it runs through inv_8, left out of the written library
```

## Missing from this report

Nothing: every expected input was found.
