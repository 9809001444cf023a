<!-- Written by python -m insetcells.blocks.residue_amp.sizing. Regenerate it, do not edit it. -->

# Residue amplifier sizing

The gm/ID tables and the table-based model of the core gave these sizes and figures.
The figures are the model's, not a simulation's. The model carries the layout parasitics listed below,
which the schematic lacks. Each corner uses the code the model predicts for the schematic, where a
cap_cmim on each D node stands in for the sheet capacitance of the extracted bank.

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| P1 | 12.48 | 0.3 | 8 |
| P3 | 8.32 | 0.3 | 4 |
| P2 | 2.54 | 0.13 | 2 |
| P1 header | 1.91 | 0.13 | 1 |
| P3 header | 4.17 | 0.13 | 2 |
| D reset | 1 | 0.13 | 1 |
| sampling switch | 4.8 | 0.13 | 2 |
| output reset | 1 | 0.13 | 1 |

Bank: capbank_b7_u1p24_f4_s0p5_c0_sh. Fixed MIM on each D: 4.315 um square.

The model carries the extracted wiring of the two pair cells, each figure the larger of the two sides,
and the coupling of each D into its own side's Y and OUT. The coupling table
(coupling.json, written by python -m insetcells.blocks.residue_amp.coupling) gives them.

| figure (fF) | P1 on D, diffpair_p_w1p56_l0p3_f4_d1 | P3 on X, diffpair_p_w2p08_l0p3_f2_d1 |
| --- | --- | --- |
| drain to drain | 3.13 | 2.02 |
| drain to tail | 3.76 | 2.64 |
| drain to its own gate | 0.93 | 0.78 |
| drain to the other gate | 0.06 | 0.05 |
| drain to substrate | 0.08 | 0.08 |
| gate to tail | 2.05 | 1.44 |
| tail to substrate | 1.63 | 1.52 |
| drain junction over the schematic device's, as the kit simulates both | 1.00 | 1.00 |

- D to Y: 0.3 fF on each side, an allowance until the block is extracted.
- D to OUT: 0.3 fF on each side, an allowance until the block is extracted.

| figure | tt_0 | tt_27 | tt_85 | ff_0 | ff_27 | ff_85 | ss_0 | ss_27 | ss_85 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| code for the schematic | 60 | 52 | 44 | 46 | 48 | 30 | 68 | 60 | 39 |
| code for the extracted bank | 94 | 82 | 70 | 84 | 87 | 58 | 97 | 86 | 52 |
| capacitance added to D for 4.0 (fF) | 84.3 | 88.1 | 92.4 | 83.1 | 82.3 | 90.8 | 87.0 | 91.2 | 103.9 |
| gain at the code | 3.983 | 3.997 | 3.997 | 4.005 | 3.988 | 3.999 | 3.986 | 4.006 | 4.009 |
| gain error of the extracted bank (%) | 0.023 | 0.088 | 0.119 | 0.119 | 0.006 | 0.101 | 0.073 | 0.084 | 0.037 |
| output common mode (mV) | 249 | 265 | 288 | 287 | 288 | 332 | 213 | 228 | 271 |
| deviation from the line, 5 inputs (mV) | 0.065 | 0.131 | 0.255 | 0.144 | 0.209 | 0.008 | 0.446 | 0.006 | 0.026 |
| common-mode shift (mV) | 4.86 | 4.39 | 5.45 | 5.09 | 5.51 | 4.26 | 4.33 | 4.27 | 4.85 |
| common-mode shift, P3 at a quarter, code 0 (mV) | 7.08 | 6.62 | 6.53 | 6.22 | 6.36 | 6.11 | 7.61 | 7.63 | 7.32 |
| gain, P3 at a quarter, code 0 | 2.20 | 2.12 | 2.03 | 2.03 | 2.04 | 1.90 | 2.23 | 2.18 | 2.00 |
| amplification time (ns) |  |  |  |  |  |  | 2.39 | 2.46 | 2.55 |
| energy per period (pJ) | 0.603 | 0.621 | 0.648 | 0.614 | 0.611 | 0.655 | 0.595 | 0.616 | 0.676 |
| offset sigma (mV) | 1.61 | 1.65 |  |  |  | 1.85 |  |  | 1.67 |
