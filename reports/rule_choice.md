# The rule of section 5.3, chosen on points that are not 7.3's

Made by `python -m kipin.gates.rule_choice` at commit e83ad02.

Points: the driver inv_2, its input at Liberty transitions 0.01, 0.08, 0.4 ns (config/kipin.toml [rule_choice]; 7.3 judges at 0.02, 0.2, 0.6 ns), loaded by 1 to 8 copies of every input pin of every cell of the cell list, in each state: 336 circuits, both input edges, ngspice alone. Each candidate is scored per pin edge as the module's docstring states; a score above 1 misses.

## Rise pins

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

## Fall pins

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

