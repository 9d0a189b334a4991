# Kipin report: tt_025C_1v80

Made by `python -m kipin report` at commit a8b953ff46c0, from the build folder /work/main/build. This report runs no simulation and computes no measurement: every figure is read from the files named below; the hdll/hd ratios and the histograms' binning are its only arithmetic.

## What was read

- Run record /work/main/build/run.json: command `python -m kipin run`, commit edf42b67430b.
- Results files: 12 of 12 expected (every library, netlist kind and listed cell) read from /work/main/build/results/<library>/tt_025C_1v80/<kind>. A results file carries no command or commit of its own: the tables below name the run record's, the last main job recorded in this build folder.
- Gate shipped (section 7.1): read /work/main/build/gates/shipped.json.
- Gate ac (section 7.2): read /work/main/build/gates/ac.json.
- Gate direct (section 7.3): read /work/main/build/gates/direct.json.
- Gate paths (section 7.4): read /work/main/build/gates/paths.json.
- Gate tools (section 8.1, 8.2): **not run**: no record.
- Gate faults (section 10): **not run**: no record.

## Netlist kinds and the rule for nominal and range

- sky130_fd_sc_hd: kinds characterised plain, extracted; the written Liberty uses the extracted kind (the specification, section 2.4).
- sky130_fd_sc_hdll: kinds characterised plain; the written Liberty uses the plain kind (the specification, section 2.4).
- Characterisation slews (Liberty transition values, ns; config/kipin.toml [pincap] slews_ns): 0.01, 0.04, 0.1, 0.3, 0.8, 1.5; the quasi-static slew 20 ns (limits.toml [measure]) is measured too.
- Reference slew: 0.1 ns (config/kipin.toml [pincap] reference_slew_ns).
- Nominal rise (fall) capacitance: the mean of the total capacitance on a rising (falling) pin over the switching states at the reference slew, over all simulated states where none switches; capacitance is the mean of rise and fall (the specification, sections 5.1 and 5.3).
- Range: the least and greatest total capacitance over every simulated state at the range slews 0.01, 0.04, 0.1, 0.3, 0.8, 1.5 ns (config/kipin.toml [pincap] range_slews_ns); the quasi-static slew 20 ns does not enter the range.
- One rule for every pin: kipin/characterise.py (summarise) applies it to every pin alike; the specification, section 7.3, judges it.
- Static part: the same run with the output held by an ideal source at its starting level; Miller = total - static; its sign is the sign of the measured difference (section 5.4).

## Pin capacitance (fF)

Nominal figures at the reference slew 0.1 ns; ranges as the rule above. Source: the results files, made by `python -m kipin run` at commit edf42b67430b.

### sky130_fd_sc_hd, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max |
|---|---|---|---|---|---|---|---|
| inv_8 | A | 18.3871 | 15.5857 | 16.9864 | 14.6862 .. 18.3871 | 13.5021 .. 18.1591 | yes |
| inv_2 | A | 4.2439 | 3.6670 | 3.9554 | 3.6294 .. 4.5632 | 3.4361 .. 4.5397 | yes |
| buf_1 | A | 1.7715 | 1.4821 | 1.6268 | 1.4513 .. 1.8213 | 1.3670 .. 1.8150 | yes |
| nand2_1 | A | 1.8263 | 1.8056 | 1.8160 | 1.4583 .. 2.2741 | 1.4063 .. 2.2656 | yes |
| nand2_1 | B | 2.0084 | 1.7875 | 1.8980 | 1.8337 .. 2.2353 | 1.7390 .. 2.1534 | yes |

### sky130_fd_sc_hd, extracted

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max |
|---|---|---|---|---|---|---|---|
| inv_8 | A | 21.5641 | 17.4519 | 19.5080 | 16.2106 .. 21.5641 | 15.2211 .. 21.4079 | yes |
| inv_2 | A | 4.7687 | 4.1684 | 4.4686 | 4.1120 .. 5.2123 | 3.9263 .. 5.1868 | yes |
| buf_1 | A | 2.2501 | 1.9008 | 2.0755 | 1.8220 .. 2.5397 | 1.7485 .. 2.5305 | yes |
| nand2_1 | A | 2.1828 | 2.1517 | 2.1672 | 1.8020 .. 2.7583 | 1.7544 .. 2.7367 | yes |
| nand2_1 | B | 2.3667 | 2.1441 | 2.2554 | 2.1886 .. 2.6670 | 2.0942 .. 2.5713 | yes |

### sky130_fd_sc_hdll, plain

| cell | pin | rise | fall | capacitance | rise range | fall range | range min <= nominal <= range max |
|---|---|---|---|---|---|---|---|
| inv_8 | A | 20.0678 | 16.3977 | 18.2327 | 15.3277 .. 20.0957 | 14.4295 .. 19.9230 | yes |
| inv_2 | A | 4.4940 | 3.9309 | 4.2125 | 3.9903 .. 5.0156 | 3.7129 .. 4.9803 | yes |
| buf_1 | A | 1.8273 | 1.5634 | 1.6953 | 1.5621 .. 1.9891 | 1.4672 .. 1.9760 | yes |
| nand2_1 | A | 2.0155 | 1.9497 | 1.9826 | 1.7016 .. 2.4971 | 1.6066 .. 2.4604 | yes |
| nand2_1 | B | 2.2148 | 1.9332 | 2.0740 | 2.0358 .. 2.4534 | 1.8895 .. 2.3307 | yes |

## Static and Miller parts (fF) with the Miller sign

Each row: one pin, edge and state. Total, static and Miller parts at the reference slew 0.1 ns and at the quasi-static slew 20 ns, as measured; the sign of each Miller part is that of the measured total - static (never assumed). The last column gives the Miller sign at every measured slew. Source: the results files, made by `python -m kipin run` at commit edf42b67430b.

### sky130_fd_sc_hd, plain

| cell | pin | edge | state | state kind | total 0.1 ns | static 0.1 ns | Miller 0.1 ns | Miller sign 0.1 ns | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 18.3871 | 14.3374 | +4.05 | positive | 18.1806 | 14.3243 | +3.86 | positive | positive at all 7 slews |
| inv_8 | A | fall | - | switching | 15.5857 | 14.0391 | +1.55 | positive | 18.1771 | 14.0446 | +4.13 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 4.2439 | 3.5843 | +0.66 | positive | 4.5452 | 3.5811 | +0.964 | positive | positive at all 7 slews |
| inv_2 | A | fall | - | switching | 3.6670 | 3.5098 | +0.157 | positive | 4.5444 | 3.5111 | +1.03 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.7715 | 1.7722 | -0.000697 | negative | 1.8172 | 1.8172 | +4.42e-06 | positive | positive at 0.01, 0.04, 1.5, 20 ns; negative at 0.1, 0.3, 0.8 ns |
| buf_1 | A | fall | - | switching | 1.4821 | 1.4802 | +0.00191 | positive | 1.8168 | 1.8169 | -5.37e-05 | negative | negative at 0.01, 0.3, 0.8, 1.5, 20 ns; positive at 0.04, 0.1 ns |
| nand2_1 | A | rise | B=0 | held | 1.5092 | 1.4997 | +0.00949 | positive | 1.4334 | 1.4333 | +7.19e-05 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | rise | B=1 | switching | 1.8263 | 1.6967 | +0.13 | positive | 2.2725 | 1.6944 | +0.578 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.4619 | 1.4772 | -0.0153 | negative | 1.4791 | 1.4791 | -6.18e-05 | negative | negative at all 7 slews |
| nand2_1 | A | fall | B=1 | switching | 1.8056 | 1.7561 | +0.0495 | positive | 2.2723 | 1.7556 | +0.517 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 1.9007 | 1.8939 | +0.00678 | positive | 1.8968 | 1.8968 | +4.31e-05 | positive | positive at all 7 slews |
| nand2_1 | B | rise | A=1 | switching | 2.0084 | 1.9595 | +0.0488 | positive | 2.2333 | 1.9619 | +0.271 | positive | positive at all 7 slews |
| nand2_1 | B | fall | A=0 | held | 1.8305 | 1.8411 | -0.0105 | negative | 1.8678 | 1.8679 | -4.78e-05 | negative | negative at all 7 slews |
| nand2_1 | B | fall | A=1 | switching | 1.7875 | 1.7561 | +0.0315 | positive | 2.1768 | 1.7556 | +0.421 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hd, extracted

| cell | pin | edge | state | state kind | total 0.1 ns | static 0.1 ns | Miller 0.1 ns | Miller sign 0.1 ns | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 21.5641 | 16.2088 | +5.36 | positive | 21.4345 | 16.1958 | +5.24 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 17.4519 | 15.9107 | +1.54 | positive | 21.4308 | 15.9161 | +5.51 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 4.7687 | 4.0830 | +0.686 | positive | 5.1929 | 4.0798 | +1.11 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 4.1684 | 4.0085 | +0.16 | positive | 5.1920 | 4.0099 | +1.18 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 2.2501 | 2.2474 | +0.00277 | positive | 2.5340 | 2.5365 | -0.00251 | negative | positive at 0.01, 0.04, 0.1 ns; negative at 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | fall | - | switching | 1.9008 | 1.8991 | +0.00179 | positive | 2.5336 | 2.5361 | -0.0025 | negative | negative at 0.01, 0.8, 1.5, 20 ns; positive at 0.04, 0.1, 0.3 ns |
| nand2_1 | A | rise | B=0 | held | 1.8620 | 1.8504 | +0.0116 | positive | 1.7748 | 1.7747 | +9.72e-05 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | rise | B=1 | switching | 2.1828 | 2.0390 | +0.144 | positive | 2.7568 | 2.0362 | +0.721 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.8151 | 1.8332 | -0.0181 | negative | 1.8351 | 1.8351 | -6.76e-05 | negative | negative at all 7 slews |
| nand2_1 | A | fall | B=1 | switching | 2.1517 | 2.0979 | +0.0538 | positive | 2.7566 | 2.0974 | +0.659 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.2533 | 2.2465 | +0.00677 | positive | 2.2495 | 2.2494 | +4.89e-05 | positive | positive at all 7 slews |
| nand2_1 | B | rise | A=1 | switching | 2.3667 | 2.3104 | +0.0563 | positive | 2.6650 | 2.3134 | +0.352 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 2.1960 | 2.2079 | -0.0119 | negative | 2.2271 | 2.2271 | -5.26e-05 | negative | negative at all 7 slews |
| nand2_1 | B | fall | A=1 | switching | 2.1441 | 2.1127 | +0.0313 | positive | 2.6131 | 2.1122 | +0.501 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |

### sky130_fd_sc_hdll, plain

| cell | pin | edge | state | state kind | total 0.1 ns | static 0.1 ns | Miller 0.1 ns | Miller sign 0.1 ns | total 20 ns | static 20 ns | Miller 20 ns | Miller sign 20 ns | Miller sign at each slew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | rise | - | switching | 20.0678 | 16.1480 | +3.92 | positive | 19.9618 | 16.1225 | +3.84 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_8 | A | fall | - | switching | 16.3977 | 15.3029 | +1.09 | positive | 19.9567 | 15.3143 | +4.64 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | rise | - | switching | 4.4940 | 4.0370 | +0.457 | positive | 4.9905 | 4.0306 | +0.96 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| inv_2 | A | fall | - | switching | 3.9309 | 3.8257 | +0.105 | positive | 4.9892 | 3.8286 | +1.16 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| buf_1 | A | rise | - | switching | 1.8273 | 1.8254 | +0.0018 | positive | 1.9800 | 1.9800 | +5.45e-06 | positive | negative at 0.01, 0.3, 0.8 ns; positive at 0.04, 0.1, 1.5, 20 ns |
| buf_1 | A | fall | - | switching | 1.5634 | 1.5619 | +0.00147 | positive | 1.9795 | 1.9795 | -2.51e-05 | negative | negative at 0.01, 0.8, 1.5, 20 ns; positive at 0.04, 0.1, 0.3 ns |
| nand2_1 | A | rise | B=0 | held | 1.7573 | 1.7449 | +0.0124 | positive | 1.6749 | 1.6747 | +0.000123 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | rise | B=1 | switching | 2.0155 | 1.9281 | +0.0874 | positive | 2.4951 | 1.9240 | +0.571 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | A | fall | B=0 | held | 1.6842 | 1.7115 | -0.0272 | negative | 1.7149 | 1.7150 | -0.000109 | negative | negative at all 7 slews |
| nand2_1 | A | fall | B=1 | switching | 1.9497 | 1.9145 | +0.0352 | positive | 2.4947 | 1.9143 | +0.58 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=0 | held | 2.1230 | 2.1124 | +0.0106 | positive | 2.1158 | 2.1157 | +8.12e-05 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | rise | A=1 | switching | 2.2148 | 2.1795 | +0.0353 | positive | 2.4514 | 2.1819 | +0.269 | positive | negative at 0.01 ns; positive at 0.04, 0.1, 0.3, 0.8, 1.5, 20 ns |
| nand2_1 | B | fall | A=0 | held | 2.0385 | 2.0579 | -0.0194 | negative | 2.0860 | 2.0861 | -8.82e-05 | negative | negative at all 7 slews |
| nand2_1 | B | fall | A=1 | switching | 1.9332 | 1.9145 | +0.0187 | positive | 2.3939 | 1.9143 | +0.48 | positive | negative at 0.01, 0.04 ns; positive at 0.1, 0.3, 0.8, 1.5, 20 ns |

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

Cells left out of the written library by the run: none.

## hdll versus hd, pin by pin (fF)

Ratio = hdll / hd, from the nominal figures at the reference slew. Source: the results files, made by `python -m kipin run` at commit edf42b67430b.

### hdll plain against hd plain

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 18.2327 | 16.9864 | 1.073 |
| inv_8 | A | rise_capacitance | 20.0678 | 18.3871 | 1.091 |
| inv_8 | A | fall_capacitance | 16.3977 | 15.5857 | 1.052 |
| inv_2 | A | capacitance | 4.2125 | 3.9554 | 1.065 |
| inv_2 | A | rise_capacitance | 4.4940 | 4.2439 | 1.059 |
| inv_2 | A | fall_capacitance | 3.9309 | 3.6670 | 1.072 |
| buf_1 | A | capacitance | 1.6953 | 1.6268 | 1.042 |
| buf_1 | A | rise_capacitance | 1.8273 | 1.7715 | 1.031 |
| buf_1 | A | fall_capacitance | 1.5634 | 1.4821 | 1.055 |
| nand2_1 | A | capacitance | 1.9826 | 1.8160 | 1.092 |
| nand2_1 | A | rise_capacitance | 2.0155 | 1.8263 | 1.104 |
| nand2_1 | A | fall_capacitance | 1.9497 | 1.8056 | 1.080 |
| nand2_1 | B | capacitance | 2.0740 | 1.8980 | 1.093 |
| nand2_1 | B | rise_capacitance | 2.2148 | 2.0084 | 1.103 |
| nand2_1 | B | fall_capacitance | 1.9332 | 1.7875 | 1.081 |

### hdll plain against hd extracted

| cell | pin | attribute | hdll | hd | hdll / hd |
|---|---|---|---|---|---|
| inv_8 | A | capacitance | 18.2327 | 19.5080 | 0.935 |
| inv_8 | A | rise_capacitance | 20.0678 | 21.5641 | 0.931 |
| inv_8 | A | fall_capacitance | 16.3977 | 17.4519 | 0.940 |
| inv_2 | A | capacitance | 4.2125 | 4.4686 | 0.943 |
| inv_2 | A | rise_capacitance | 4.4940 | 4.7687 | 0.942 |
| inv_2 | A | fall_capacitance | 3.9309 | 4.1684 | 0.943 |
| buf_1 | A | capacitance | 1.6953 | 2.0755 | 0.817 |
| buf_1 | A | rise_capacitance | 1.8273 | 2.2501 | 0.812 |
| buf_1 | A | fall_capacitance | 1.5634 | 1.9008 | 0.822 |
| nand2_1 | A | capacitance | 1.9826 | 2.1672 | 0.915 |
| nand2_1 | A | rise_capacitance | 2.0155 | 2.1828 | 0.923 |
| nand2_1 | A | fall_capacitance | 1.9497 | 2.1517 | 0.906 |
| nand2_1 | B | capacitance | 2.0740 | 2.2554 | 0.920 |
| nand2_1 | B | rise_capacitance | 2.2148 | 2.3667 | 0.936 |
| nand2_1 | B | fall_capacitance | 1.9332 | 2.1441 | 0.902 |

## LVS of the extracted netlists (section 2.4)

| library | cell | Netgen LVS | summary |
|---|---|---|---|
| sky130_fd_sc_hd | inv_8 | match | sky130_fd_sc_hd__inv_8: Circuits match uniquely. |
| sky130_fd_sc_hd | inv_2 | match | sky130_fd_sc_hd__inv_2: Circuits match uniquely. |
| sky130_fd_sc_hd | buf_1 | match | sky130_fd_sc_hd__buf_1: Circuits match uniquely. |
| sky130_fd_sc_hd | nand2_1 | match | sky130_fd_sc_hd__nand2_1: Circuits match uniquely. |

LVS was run by `python -m kipin run` at commit edf42b67430b.
sky130_fd_sc_hdll: no extracted kind is built, so no LVS (on the unmet list).

## Gates

A gate without a record is not run, and is not passed.

| gate | verdict | figure | limit | command | commit |
|---|---|---|---|---|---|
| 7.1 shipped tables | pass | sky130_fd_sc_hd plain: median \|error\| 18.33% over 15; sky130_fd_sc_hd extracted: median \|error\| 3.42% over 15; sky130_fd_sc_hdll plain: median \|error\| 12.01% over 15 | sky130_fd_sc_hd plain <= 25%; sky130_fd_sc_hd extracted <= 10%; sky130_fd_sc_hdll plain <= 25% | `python -m kipin.gates.shipped` | edf42b6 |
| 7.2 independent AC run | pass | 84 items within bound; worst: sky130_fd_sc_hd tt_025C_1v80 extracted nand2_1 A B=0 rise static error -0.0674 fF, bound 0.0921 fF (74.5% of it) | max(ac_rel x reference, ac_abs_fF) = max(5%, 0.05 fF) | `python -m kipin.gates.ac` | edf42b6 |
| 7.3 direct transistor runs | FAIL | sky130_fd_sc_hd: worst +81.774 ps (+35.37%) at sky130_fd_sc_hd inv_8/A x8 input rise max (state -), 7.07 of the limit; sky130_fd_sc_hdll: worst +77.200 ps (+34.24%) at sky130_fd_sc_hdll inv_8/A x8 input rise max (state -), 6.85 of the limit; 316 points compared, 185 failures | max(delay_rel x ngspice, delay_abs_ps) = max(5%, 2 ps), the worst point | `python -m kipin.gates.direct` | 62ac15f |
| 7.4 whole timed paths | FAIL | sky130_fd_sc_hd: worst +11.64% at sky130_fd_sc_hd path nand_b input fall max; sky130_fd_sc_hdll: worst +12.86% at sky130_fd_sc_hdll path nand_b input fall max; 16 compared, 4 failures | path_rel = 10% of the ngspice path delay, min and max analysis | `python -m kipin.gates.paths_gate` | 2c756ae |
| 8.1, 8.2 OpenSTA and Yosys acceptance | not run | - | - | - | - |
| 10 planted faults | not run | - | - | - | - |

- tools: no record at /work/main/build/gates/tools.json: the gate has not run (or has not written a record); it is not passed
- faults: no record at /work/main/build/gates/faults.json: the gate has not run (or has not written a record); it is not passed

## Error histograms against the references of section 7

### 7.1 shipped tables

![shipped tables errors](tt_025C_1v80_shipped_errors.png)

45 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.shipped` at commit edf42b6; drawn by `python -m kipin report` at commit a8b953ff46c0.

### 7.2 independent AC run

![independent AC run errors](tt_025C_1v80_ac_errors.png)

84 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.ac` at commit edf42b6; drawn by `python -m kipin report` at commit a8b953ff46c0.

### 7.3 direct transistor runs

![direct transistor runs errors](tt_025C_1v80_direct_errors.png)

316 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.direct` at commit 62ac15f; drawn by `python -m kipin report` at commit a8b953ff46c0.

### 7.4 whole timed paths

![whole timed paths errors](tt_025C_1v80_paths_errors.png)

16 items, relative error of Kipin against the reference. Record made by `python -m kipin.gates.paths_gate` at commit 2c756ae; drawn by `python -m kipin report` at commit a8b953ff46c0.

## Unmet list

Made by kipin.unmet.rows from the specification's limits.toml, config/unmet_static.toml, the run record and the gate records.

```
Unmet list: 28 rows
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
- [10] fault F1: the faults gate has not run or has no case for it
- [10] fault F2: the faults gate has not run or has no case for it
- [10] fault F3: the faults gate has not run or has no case for it
- [10] fault F4: the faults gate has not run or has no case for it
- [10] fault F5: the faults gate has not run or has no case for it
- [10] fault F6: the faults gate has not run or has no case for it
- [10] fault F7: the faults gate has not run or has no case for it
```

## Missing from this report

These inputs were not found, so their parts above say "not run" or "absent":
- gate tools (8.1, 8.2): no record at /work/main/build/gates/tools.json
- gate faults (10): no record at /work/main/build/gates/faults.json
