Shared-plate bank, attempt 2: plates 1.0 µm and 1.6 µm apart, spare unit on VSS
================================================================================

The plates of two bits were moved 1.0 µm apart, to cut their coupling, and the spare unit's plate was tied to VSS, so it no longer couples TOP into bit 0. A second run set the plates 1.6 µm apart.

The removal bench ran on the extracted netlist of ``capbank_b7_u1p24_f1_s0p5_c0`` at tt_27 (``signoff sim`` from a scratch configuration, 2026-12-20).

- 1.0 µm: removal per unit 1.90 fF (bit 0), 1.86 fF to 1.88 fF (bits 1 to 3) and 1.96 fF to 1.98 fF (bits 4 to 6). Largest carry step 2.43 LSB at code 112, smallest step -0.60 LSB at code 64.
- 1.6 µm: removal per unit 1.90 fF to 1.96 fF (bits 0 to 3) and 1.97 fF to 2.02 fF (bits 4 to 6). Largest carry step 2.32 LSB at code 112, smallest step -0.93 LSB at code 64.

The spacing between plates no longer mattered. The units of the lowest row, which holds bits 0 to 3, still removed about 4 % less than the units of the full rows.
