# diffpair_p_w2_l0p3_f3_d2

Matched pairs drawn as a cross-coupled quad in two rows with end dummies, inside their own guard ring. The bench holds the PMOS pair diffpair_p_w2_l0p3_f3_d2 (fingers of 2 µm / 0.3 µm, three per side and row, two dummies at each row end) at the 0.45 V common mode of the residue amplifier's input pair, and the NMOS pair diffpair_n_w2_l0p3_f3_d1 (one dummy at each row end) at 0.70 V. Each pair carries a 100 µA tail and its drains are held at equal voltage.

## Figures

| figure | unit | min | max | least | greatest | status | tool |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Systematic offset, PMOS pair (`vos_p`) | mV | -0.02 | 0.02 | -7.549e-10 at ss_27 | 2.64e-09 at tt_85 | pass | CACE |
| Systematic offset, NMOS pair (`vos_n`) | mV | -0.02 | 0.02 | -2.883e-08 at ff_85 | 0 at tt_0 | pass | CACE |
| Offset sigma, PMOS pair (`vos_p_sigma`) | mV |  | 2 | 1.787 at tt_0 | 1.824 at tt_85 | pass | CACE |
| Offset sigma, NMOS pair (`vos_n_sigma`) | mV |  | 3.5 | 3.423 at tt_0 | 3.433 at tt_85 | pass | CACE |

## Values by corner

| figure | tt_0 | tt_27 | tt_85 | ff_0 | ff_27 | ff_85 | ss_0 | ss_27 | ss_85 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Systematic offset, PMOS pair (mV) | -1.744e-10 | -1.729e-10 | 2.64e-09 | -1.713e-10 | 8.543e-11 | 1.786e-09 | -2.839e-10 | -7.549e-10 | 1.917e-09 |
| Systematic offset, NMOS pair (mV) | 0 | -1.461e-10 | -2.705e-08 | -1.012e-10 | -2.249e-10 | -2.883e-08 | 0 | -9.125e-11 | -2.525e-08 |
| Offset sigma, PMOS pair (mV) | 1.787 | 1.799 | 1.824 |  |  |  |  |  |  |
| Offset sigma, NMOS pair (mV) | 3.423 | 3.426 | 3.433 |  |  |  |  |  |  |

## Limits

- Systematic offset, PMOS pair: Both sides of the extracted pair carry the same devices, so the DC offset without mismatch only shows an asymmetry of the drawn devices or their wiring. The residue amplifier's design target for its whole systematic input offset is 0.2 mV (insetcells architecture, Budgets), and most of it belongs to the capacitance imbalance of D+ and D-, which a DC bench cannot see. The pair is held to a tenth of the target, 0.02 mV.
- Systematic offset, NMOS pair: The same limit as for the PMOS pair.
- Offset sigma, PMOS pair: Each side has six fingers of 2 µm x 0.3 µm. Per finger the kit draws a threshold sigma of 2.2 mV / sqrt(0.6) = 2.84 mV for sg13_lv_pmos, and a current sigma of 0.82 % from its factor (0.33 % / sqrt(0.6)), its length (2 nm of 300 nm) and its width (4 nm of 2 µm). Averaged over six fingers and taken as the difference of two sides, the threshold term is 1.64 mV and the current term 0.47 %, or 0.39 mV at gm/ID of about 12 /V, so sigma is about 1.69 mV. A 40-sample estimate reads up to 18 % high at one-sided 95 % confidence, which gives 2.0 mV.
- Offset sigma, NMOS pair: The same geometry with the kit's 3.9 mV and 0.5 % for sg13_lv_nmos gives a threshold term of 2.91 mV and a current term of 0.55 %, or 0.55 mV at gm/ID of about 10 /V, so sigma is about 2.96 mV and the limit for a 40-sample estimate 3.5 mV.

## Run

Written on 2026-12-20 20:51 UTC by `python -m insetcells.datasheet --corners all --out doc/datasheets`. cace 2.13.0 ran the benches on the netlists that `signoff extract signoff/primitives.toml diffpair_p_w2_l0p3_f3_d2 diffpair_n_w2_l0p3_f3_d1` wrote (CACE source pex), at the corners tt_0, tt_27, tt_85, ff_0, ff_27, ff_85, ss_0, ss_27, ss_85. The tool column names what produced each figure: CACE, or plain batch ngspice where CACE failed on the bench.

The CACE templates of `benches/diffpair_offset.sp` keep the circuit of that sign-off deck line for line. They add the corner and netlist lines, and their control sections write the result file that CACE reads.
