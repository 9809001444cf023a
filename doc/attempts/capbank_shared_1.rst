Shared-plate bank, attempt 1: plates 0.24 µm apart
==================================================

The first bank gave each bit one Metal5 plate under all of its units, with 0.6 µm between units on one plate (MIM.b) and 0.24 µm between the plates of two bits (M5.e). The spare unit of the lowest row had its plate tied to the sheet.

The removal bench ran on the extracted netlist of ``capbank_b7_u1p24_f1_s0p5_c0`` at tt_27 (``signoff sim`` from a scratch configuration, 2026-12-20).

- Removal per unit: 2.12 fF (bit 0), 1.65 fF (bit 1), 1.75 fF (bit 2), 1.81 fF (bit 3), 1.76 fF (bit 4), 1.80 fF (bit 5), 1.92 fF (bit 6).
- Largest carry step 3.31 LSB at code 112, smallest step -0.61 LSB at code 32.

The extracted netlist showed why. Bit 0's plate coupled 0.34 fF per unit straight to TOP, half of it through the spare unit's plate beside it, and 0.67 fF per unit to VSS, against 0.10 fF and 0.26 fF per unit for bit 6. Plates of neighbouring bits coupled by up to 0.5 fF, so a code that floats two neighbours removes more than the sum of both.
