# ringmos_p_6x4_w0p3

A sg13_lv_nmos of 2 µm in two fingers of 1 µm at 0.13 µm, inside a p+ guard ring of 0.3 µm around an inner box of 6 µm x 4 µm. The ring is the bulk terminal VSS.

## Figures

| figure | unit | min | max | least | greatest | status | tool |
| --- | --- | --- | --- | --- | --- | --- | --- |
| On-current (`ion`) | uA | 580 | 1240 | 602.3 at ss_85 | 1007 at ff_0 | pass | CACE |
| Off-current (`ioff`) | nA |  | 42 | 0.0006916 at ss_0 | 3.508 at ff_85 | pass | CACE |
| Area (`area`) | um² |  | 35 | 33.34 | 33.34 | pass | CACE |

## Values by corner

| figure | tt_0 | tt_27 | tt_85 | ff_0 | ff_27 | ff_85 | ss_0 | ss_27 | ss_85 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| On-current (uA) | 815.9 | 801.1 | 761 | 1007 | 985.7 | 929 | 647.1 | 633.9 | 602.3 |
| Off-current (nA) | 0.0127 | 0.05208 | 0.7096 | 0.09712 | 0.345 | 3.508 | 0.0006916 | 0.002825 | 0.06261 |

## Limits

- On-current: The PDK specifies 380 to 600 µA/µm at VGS = VDS = 1.2 V and 27 °C for a 10 µm / 0.13 µm NMOS (SG13G2 Process Specification, section 2.1, IDSN013). In the kit's models a 1 µm finger carries at least 0.83 of that current per µm, 85 °C lowers it to 0.93 and 0 °C raises it to 1.03. For 2 µm this gives 2 x 380 x 0.83 x 0.93 = 587 µA and 2 x 600 x 1.03 = 1236 µA.
- Off-current: The PDK allows 1 nA/µm at VDS = 1.2 V and 27 °C (section 2.1, IOFFN013, at most 10^-9 A/µm), which is 2 nA for this device. In the kit's models the leakage of the 10 µm reference grows at most 21 times from 27 °C to 85 °C (at ss), so the limit at every corner is 42 nA.
- Area: The ring's outer edge lies 0.3 µm outside the 6 µm x 4 µm inner box, so the ring covers 6.6 µm x 4.6 µm. Implant and well enclosures and the layers that Magic generates may add 0.2 µm on each side, which gives 7.0 µm x 5.0 µm.

## Run

Written on 2026-12-20 20:51 UTC by `python -m insetcells.datasheet --corners all --out doc/datasheets`. cace 2.13.0 ran the benches on the netlists that `signoff extract signoff/primitives.toml ringmos_p_6x4_w0p3` wrote (CACE source pex), at the corners tt_0, tt_27, tt_85, ff_0, ff_27, ff_85, ss_0, ss_27, ss_85. The tool column names what produced each figure: CACE, or plain batch ngspice where CACE failed on the bench.
