<!-- Written by python -m insetcells.blocks.residue_amp.sizing. Regenerate it, do not edit it. -->

# Residue amplifier sizing

The gm/ID tables and the table-based model of the core gave these sizes and figures.
The figures are the model's, not a simulation's. The model carries the layout parasitics listed below.
The first rows are at the code the model predicts for the pre-layout netlist, where a cap_cmim on
each D node stands in for the sheet capacitance of the extracted bank, with the pair cells' wiring
and without the block's routing. The rows marked extracted block carry the routing and the
extracted bank at the code predicted for it. The offset sigma is the extracted block's.

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| P1 | 12.48 | 0.3 | 8 |
| P3 | 8.32 | 0.3 | 4 |
| P2 | 2.55 | 0.13 | 2 |
| P1 header | 1.925 | 0.13 | 1 |
| P3 header | 4.18 | 0.13 | 2 |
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

- D to Y: 0.3177 fF on each side, from `signoff extract signoff/residue_amp.toml residue_amp`.
- D to OUT: 0.1144 fF on each side, from `signoff extract signoff/residue_amp.toml residue_amp`.

The block's routing beyond its pair and bank cells, which the extracted figures below carry (signoff extract signoff/residue_amp.toml residue_amp), in fF:

| D | X | OUT | Y | T1 | T3 | CK | CKB | SM | SMB | RS | RSB | SW0 | SW1 | SW2 | SW3 | SW4 | SW5 | SW6 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 9.1 | 12.4 | 5.5 | 6.2 | 15.1 | 24.3 | 30.3 | 61.3 | 25.5 | 14.3 | 24.3 | 14.1 | 58.5 | 61.5 | 62.9 | 62.3 | 57.0 | 56.5 | 54.2 |

| figure | tt_0 | tt_27 | tt_85 | ff_0 | ff_27 | ff_85 | ss_0 | ss_27 | ss_85 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| code for the schematic | 59 | 51 | 43 | 44 | 46 | 29 | 67 | 60 | 38 |
| code for the extracted bank | 106 | 94 | 79 | 97 | 98 | 70 | 106 | 97 | 62 |
| capacitance added to D for 4.0 (fF) | 80.3 | 84.3 | 89.2 | 79.5 | 79.1 | 87.2 | 83.3 | 87.0 | 100.2 |
| gain at the code | 4.006 | 4.019 | 4.003 | 4.003 | 4.006 | 3.998 | 3.999 | 3.991 | 4.007 |
| gain error of the extracted bank (%) | 0.065 | 0.023 | 0.030 | 0.062 | 0.067 | 0.060 | 0.162 | 0.074 | 0.038 |
| output common mode (mV) | 249 | 266 | 289 | 287 | 290 | 330 | 213 | 227 | 270 |
| deviation from the line, 5 inputs (mV) | 0.073 | 0.134 | 0.184 | 0.083 | 0.139 | 0.008 | 0.521 | 0.006 | 0.017 |
| common-mode shift (mV) | 5.00 | 4.55 | 5.59 | 5.13 | 5.68 | 4.40 | 4.47 | 4.26 | 4.97 |
| common-mode shift, P3 at a quarter, code 0 (mV) | 6.98 | 6.58 | 6.47 | 6.13 | 6.30 | 6.03 | 7.41 | 7.44 | 7.19 |
| gain, P3 at a quarter, code 0 | 2.19 | 2.11 | 2.01 | 2.01 | 2.02 | 1.89 | 2.21 | 2.18 | 1.99 |
| amplification time (ns) |  |  |  |  |  |  | 2.37 | 2.41 | 2.49 |
| energy per period (pJ) | 0.611 | 0.629 | 0.656 | 0.610 | 0.618 | 0.653 | 0.605 | 0.615 | 0.674 |
| extracted block: gain at its code | 3.997 | 4.000 | 4.002 | 3.999 | 4.004 | 4.003 | 4.007 | 3.998 | 3.999 |
| extracted block: amplification time (ns) |  |  |  |  |  |  | 2.62 | 2.66 | 2.74 |
| extracted block: energy per period (pJ) | 1.267 | 1.374 | 1.406 | 1.183 | 1.196 | 1.239 | 1.253 | 1.173 | 1.413 |
| extracted block: offset sigma (mV) | 1.54 | 1.60 |  |  |  | 1.77 |  |  | 1.62 |
