Shared-plate bank, attempt 3: dummies farther out
=================================================

Every unit of the lowest row lies at the array's edge, next to the VSS plates of the dummy units. The dummies were moved 1.0 µm farther out, with the plates of two bits 1.0 µm apart.

The removal bench ran on the extracted netlist of ``capbank_b7_u1p24_f1_s0p5_c0`` at tt_27 (``signoff sim`` from a scratch configuration, 2026-12-20).

- Removal per unit: 1.95 fF (bit 0), 1.90 fF to 1.92 fF (bits 1 to 3) and 1.96 fF to 1.98 fF (bits 4 to 6).
- Largest carry step 2.09 LSB at code 112, smallest step -0.59 LSB at code 64.

The remaining spread follows the plate edge per unit. A bit's plate couples to VSS along its edge, and a one-unit plate has 9.8 µm of edge for its unit while bit 6 has about 1.2 µm for each. A unit's removal is Cu² / (Cu + Cp), so a bottom-plate parasitic that differs by 0.1 fF between bits moves the ratio of bit 6 to the lower bits by about 2 %, which is 1.3 LSB at the carry to code 64. Plates that hold the same edge for every unit need a plate for every unit, and with a VSS grid between the plates the removal no longer depends on the neighbours' codes. That is the shielded bank (``shield=1``), which meets the step rows at every corner. This kept figure stands for the bank whose bits share their plates, which is the smaller one (1368 µm² against 2171 µm² for seven bits).
