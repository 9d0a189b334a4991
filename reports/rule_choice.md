# The rule of section 5.3, chosen on points that are not 7.3's

Made by `python -m kipin.gates.rule_choice` at commit 0e8baab.

Points: the driver inv_2, its input at Liberty transitions 0.01, 0.08, 0.4 ns (config/kipin.toml [rule_choice]; 7.3 judges at 0.02, 0.2, 0.6 ns), loaded by 1 to 8 copies of every input pin of every cell of the cell list, in each state: 336 circuits, both input edges, ngspice alone. Each candidate is scored per pin edge as the module's docstring states; a score above 1 misses.

## Rise pins

Not scored (no single value meets even the wider bound): sky130_fd_sc_hd inv_8/A (best 2.20 of the bound).

| rank | rule | support pin edges missed | their worst nominal score | their worst range score | listed pin edges missed | their worst score |
|---|---|---|---|---|---|---|
| 1 | reference 0.035 ns; range of delay_effective at 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns | 0 | 0.989 | 0.308 | 1 | 4.214 |
| 2 | reference 0.035 ns; range of delay_effective at 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns | 0 | 0.989 | 0.468 | 1 | 3.342 |
| 3 | reference 0.035 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06, 0.1 ns | 0 | 0.989 | 0.473 | 1 | 4.517 |
| 4 | reference 0.035 ns; range of delay_effective at 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns | 0 | 0.989 | 0.663 | 1 | 3.342 |
| 5 | reference 0.035 ns; range of delay_effective at 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns | 0 | 0.989 | 0.663 | 1 | 4.214 |
| 6 | reference 0.035 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns | 0 | 0.989 | 0.663 | 1 | 4.517 |
| 7 | reference 0.035 ns; range of delay_effective at 0.01, 0.02 ns | 0 | 0.989 | 0.717 | 1 | 3.342 |
| 8 | reference 0.035 ns; range of delay_effective at 0.01, 0.02, 0.025 ns | 0 | 0.989 | 0.717 | 1 | 3.342 |
| 9 | reference 0.035 ns; range of delay_effective at 0.01, 0.02, 0.025, 0.03 ns | 0 | 0.989 | 0.717 | 1 | 3.342 |
| 10 | reference 0.035 ns; range of delay_effective at 0.01, 0.02, 0.025, 0.03, 0.035 ns | 0 | 0.989 | 0.717 | 1 | 3.342 |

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

## Fall pins

| rank | rule | support pin edges missed | their worst nominal score | their worst range score | listed pin edges missed | their worst score |
|---|---|---|---|---|---|---|
| 1 | reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01 ns | 0 | 0.497 | 0.769 | 2 | 2.179 |
| 2 | reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02 ns | 0 | 0.497 | 0.769 | 2 | 2.179 |
| 3 | reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02, 0.025 ns | 0 | 0.497 | 0.769 | 2 | 2.179 |
| 4 | reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02, 0.025, 0.03 ns | 0 | 0.497 | 0.769 | 2 | 2.179 |
| 5 | reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035 ns | 0 | 0.497 | 0.769 | 2 | 2.179 |
| 6 | reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04 ns | 0 | 0.497 | 0.769 | 2 | 2.179 |
| 7 | reference 0.001 ns; range of total and delay_effective at 0.002 ns | 0 | 0.497 | 0.769 | 2 | 2.179 |
| 8 | reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05 ns | 0 | 0.497 | 0.815 | 2 | 2.179 |
| 9 | reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05, 0.06 ns | 0 | 0.497 | 0.872 | 2 | 2.179 |
| 10 | reference 0.001 ns; range of delay_effective at 0.002, 0.004 ns | 0 | 0.497 | 0.930 | 2 | 2.179 |

Chosen: reference 0.001 ns; range of delay_effective at 0.002, 0.004, 0.01 ns (support cells: 0 pin edges missed, worst nominal score 0.497, worst range score 0.769; listed cells: 2 missed, worst score 2.179).

| pin | nominal fF | range fF | best single fF (ratio) | nominal | later | earlier | width |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd buf_1/A | 1.657 | 1.617..1.681 | 1.692 (0.14) | 0.37 | 0.01 | 0.21 | 0.37 |
| sky130_fd_sc_hd inv_2/A | 3.748 | 3.628..3.749 | 3.744 (0.10) | 0.11 | -0.01 | 0.09 | 0.16 |
| sky130_fd_sc_hd inv_8/A | 13.801 | 13.481..14.526 | 14.882 (0.20) | 1.56 | -0.74 | 0.65 | 1.57 |
| sky130_fd_sc_hd nand2_1/A | 1.943 | 1.473..1.955 | 1.947 (0.13) | 0.15 | 0.05 | 0.08 | 0.36 |
| sky130_fd_sc_hd nand2_1/B | 1.986 | 1.895..2.020 | 1.987 (0.06) | 0.06 | -0.03 | 0.02 | 0.38 |
| sky130_fd_sc_hdll buf_1/A | 1.342 | 1.310..1.387 | 1.385 (0.12) | 0.44 | 0.00 | 0.11 | 0.21 |
| sky130_fd_sc_hdll inv_2/A | 3.441 | 3.349..3.517 | 3.504 (0.12) | 0.37 | -0.03 | 0.08 | 0.20 |
| sky130_fd_sc_hdll inv_8/A | 12.640 | 12.434..13.675 | 14.110 (0.22) | 2.18 | -0.93 | 0.80 | 2.06 |
| sky130_fd_sc_hdll nand2_1/A | 1.676 | 1.264..1.756 | 1.737 (0.14) | 0.50 | 0.03 | 0.02 | 0.45 |
| sky130_fd_sc_hdll nand2_1/B | 1.700 | 1.632..1.830 | 1.760 (0.07) | 0.42 | -0.07 | 0.01 | 0.77 |

