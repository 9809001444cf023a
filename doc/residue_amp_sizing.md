<!-- Written by python -m insetcells.blocks.residue_amp.sizing. Regenerate it, do not edit it. -->

# Residue amplifier sizing

The gm/ID tables and the table-based model of the core gave these sizes and figures.
The figures are the model's, not a simulation's. Each corner uses the code the model predicts for the
schematic, where a cap_cmim on each D node stands in for the sheet capacitance of the extracted bank.

| device | w (um) | l (um) | fingers |
| --- | --- | --- | --- |
| P1 | 9.6 | 0.3 | 4 |
| P3 | 6.54 | 0.3 | 4 |
| P2 | 2 | 0.13 | 2 |
| P1 header | 1.465 | 0.13 | 1 |
| P3 header | 3.265 | 0.13 | 2 |
| D reset | 1 | 0.13 | 1 |
| sampling switch | 4.8 | 0.13 | 2 |
| output reset | 1 | 0.13 | 1 |

Bank: capbank_b7_u1p24_f4_s0p5_c0_sh. Fixed MIM on each D: 4.315 um square.

| figure | tt_0 | tt_27 | tt_85 | ff_0 | ff_27 | ff_85 | ss_0 | ss_27 | ss_85 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| code for the schematic | 58 | 50 | 42 | 42 | 44 | 29 | 68 | 63 | 38 |
| code for the extracted bank | 91 | 78 | 66 | 78 | 81 | 57 | 97 | 88 | 50 |
| capacitance added to D for 4.0 (fF) | 85.2 | 89.4 | 93.6 | 85.0 | 84.1 | 91.0 | 87.0 | 90.2 | 104.6 |
| gain at the code | 4.002 | 4.000 | 4.002 | 4.005 | 3.992 | 4.006 | 3.985 | 3.995 | 3.998 |
| gain error of the extracted bank (%) | 0.077 | 0.113 | 0.034 | 0.070 | 0.026 | 0.029 | 0.094 | 0.059 | 0.065 |
| output common mode (mV) | 247 | 264 | 287 | 288 | 289 | 327 | 209 | 221 | 268 |
| deviation from the line, 5 inputs (mV) | 0.110 | 0.035 | 0.097 | 0.027 | 0.041 | 0.013 | 0.514 | 0.013 | 0.106 |
| common-mode shift (mV) | 5.08 | 4.84 | 5.64 | 5.33 | 5.81 | 5.11 | 5.17 | 4.48 | 4.92 |
| common-mode shift, P3 at a quarter, code 0 (mV) | 6.45 | 6.42 | 5.90 | 5.34 | 5.59 | 5.27 | 6.38 | 6.47 | 6.64 |
| gain, P3 at a quarter, code 0 | 2.13 | 2.05 | 1.97 | 1.96 | 1.97 | 1.87 | 2.18 | 2.14 | 1.94 |
| amplification time (ns) |  |  |  |  |  |  | 2.34 | 2.41 | 2.64 |
| energy per period (pJ) | 0.578 | 0.595 | 0.620 | 0.582 | 0.579 | 0.614 | 0.566 | 0.589 | 0.643 |
| offset sigma (mV) | 1.84 | 1.89 |  |  |  | 2.08 |  |  | 1.90 |
