# csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5

Current-starved inverter for the DLL delay line: an inverter of 0.3 µm / 0.13 µm (NMOS) and 0.6 µm / 0.13 µm (PMOS) between a starving NMOS of 0.6 µm / 0.5 µm on VBN and a starving PMOS of 1.5 µm / 0.5 µm on VBP. The bench drives a chain of ten stages and measures stages 3 to 8, at the fastest bias (VBN at VDD, VBP at VSS) and at the floor current of the DLL replica bias and its multiples.

## Figures

| figure | unit | min | max | least | greatest | status | tool |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Stage delay, fastest bias (`t_fast`) | ps |  | 150 | 62.94 at ff_0 | 102.5 at ss_85 | pass | CACE |
| Stage delay, floor current (`t_slow`) | ps | 450 | 800 | 600.8 at tt_27 | 642.2 at ss_0 | pass | CACE |
| Stage delay, twice the floor (`t_x2`) | ps |  |  | 309.4 at ff_0 | 356.1 at ss_0 | measured | CACE |
| Stage delay, four times the floor (`t_x4`) | ps |  |  | 169.7 at ff_27 | 209.6 at ss_0 | measured | CACE |
| Stage delay, eight times the floor (`t_x8`) | ps |  |  | 106.3 at ff_0 | 142.6 at ss_85 | measured | CACE |
| VBN at the floor current (`vbn_slow`) | V |  |  | 0.3357 at ff_85 | 0.4849 at ss_0 | measured | CACE |
| VBP at the floor current (`vbp_slow`) | V |  |  | 0.6273 at ss_0 | 0.7595 at ff_85 | measured | CACE |

## Values by corner

| figure | tt_0 | tt_27 | tt_85 | ff_0 | ff_27 | ff_85 | ss_0 | ss_27 | ss_85 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Stage delay, fastest bias (ps) | 77.04 | 79.14 | 83.44 | 62.94 | 64.73 | 68.6 | 94.36 | 97.13 | 102.5 |
| Stage delay, floor current (ps) | 603.7 | 600.8 | 602.8 | 609.7 | 615.6 | 635.9 | 642.2 | 630.8 | 612.3 |
| Stage delay, twice the floor (ps) | 323.8 | 320.5 | 316.1 | 309.4 | 309.5 | 313 | 356.1 | 350.3 | 339.3 |
| Stage delay, four times the floor (ps) | 186.7 | 185.2 | 182.9 | 170.3 | 169.7 | 169.7 | 209.6 | 208 | 204.8 |
| Stage delay, eight times the floor (ps) | 121.3 | 121.7 | 123 | 106.3 | 106.7 | 108.2 | 139.9 | 140.8 | 142.6 |
| VBN at the floor current (V) | 0.4268 | 0.416 | 0.3918 | 0.3707 | 0.3598 | 0.3357 | 0.4849 | 0.4743 | 0.4506 |
| VBP at the floor current (V) | 0.6749 | 0.6832 | 0.707 | 0.7257 | 0.7346 | 0.7595 | 0.6273 | 0.6349 | 0.6574 |

## Limits

- Stage delay, fastest bias: A reset forces the DLL's fastest setting, where its line of eight delay cells (16 stages) may take at most 4.0 ns (DLL sign-off limits, row range_fast), 250 ps a stage. The cell in this chain, loaded only by the next stage, is held to 150 ps, so 100 ps a stage remain for the taps' loads and for a replica bias that stops short of the rails.
- Stage delay, floor current: At the slowest setting the line must take at least 6.5 ns (DLL sign-off limits, row range_slow), 406 ps a stage, and stay below three half periods, 15 ns, so the loop cannot lock to a multiple (insetcells architecture, Delay-locked loop), 937.5 ps a stage. The cell is held to 450 to 800 ps, which leaves about 10 % below and 15 % above for the line's own loads and for the spread of the replica floor current.

## Run

Written on 2026-12-20 20:51 UTC by `python -m insetcells.datasheet --corners all --out doc/datasheets`. cace 2.13.0 ran the benches on the netlists that `signoff extract signoff/primitives.toml csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5` wrote (CACE source pex), at the corners tt_0, tt_27, tt_85, ff_0, ff_27, ff_85, ss_0, ss_27, ss_85. The tool column names what produced each figure: CACE, or plain batch ngspice where CACE failed on the bench.

The CACE templates of `benches/csinv_delay.sp` keep the circuit of that sign-off deck line for line. They add the corner and netlist lines, and their control sections write the result file that CACE reads.
