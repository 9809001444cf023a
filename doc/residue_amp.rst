Residue amplifier
=================

The residue amplifier multiplies the residue at the coarse comparator inputs by 4.0 into the 200 fF input of the fine SAR, with no static current. We follow the dynamic amplifier of the reference paper (A 1.7mW 11b 250MS/s 2x Interleaved Fully Dynamic Pipelined SAR ADC in 40nm Digital CMOS, Fig. 27.5.3) at 1.2 V on SG13G2. The schematic, the layout and the LEF view come from one parameter set, and the rows are judged on the netlist that Magic extracts from the layout.

Circuit
-------

While CLKA is high, an NMOS switch holds each D node at VSS and both clocked headers are off. When CLKA falls, P1, a PMOS pair on one shared header, charges D+ and D- with currents set by INP and INN. P3, a second pair on its own shared header, feeds node X of the opposite side, and P2 passes X into the output through the sampling switch until D rises to within a threshold of X. The output charge is then frozen, SMP falls and the fine SAR holds the sample.

- P1, P3 and P2 sit in wells tied to their sources, so none of them sees body effect.
- P1 and P3 are cross-coupled quads from the pair generator with an even count of fingers in each row, so their rows end in the common source and no dummy sits on a drain.
- The P1 header is narrow, so it degenerates the common mode of P1 more than the P3 header degenerates P3. The output common mode then moves little with the input common mode.
- Each D node carries a 7-bit quarter-unit shielded bank (``capbank_b7_u1p24_f4_s0p5_c0_sh``). A NAND of the inverted clock and the code bit drives the switches of bit k, so every slice is grounded while CLKA is high. The slices of a set bit float once its gate line falls, later when few bits are set, so bits 0 to 3 weigh less than binary on the block and the gain does not fall at every step of the code. Calibration therefore searches on measured gains.
- The bank's TopMetal1 sheet adds 28 fF to each D after extraction (design review A1). The schematic holds only the devices that the layout draws, so it has no stand-in for the sheet. The build also writes a pre-layout netlist (build/netlist/residue_amp_prelayout.spice), the same subcircuit with a 4.3 µm cap_cmim on DP and DN in place of the sheet, for the sizing tests on the schematic. It must never reach the shared testbench, because the extracted netlist already carries the sheet.
- The block buffers CLKA, SMP and RST with two inverters each. The outputs have their own reset switches, driven by RST.

The block is specified at an input common mode of 0.45 V. Every figure in this note was measured there, except the common-mode shift, which steps it by ±50 mV. The gain follows the input common mode, the temperature and the supply by several percent, far more than the 0.75 % row, so a calibration holds only at the common mode, temperature and supply where it ran and must be repeated when they move. At 0.40 V or 0.50 V some corners have no code that reaches 4.0.

Sizing
------

``make sizing`` sizes the block from the gm/ID tables of the kit's devices and from the design targets of the budget, and checks each choice with a table-based model of the core. The model integrates both halves with the reset before each amplification, the floating coarse DAC and its kickback, the coupling of D into the output through P2's drain overlap, and the CLKA buffer's delay. The sizing report (Residue amplifier sizing) lists every device and the model's figures at every corner.

.. list-table:: Device sizes
   :header-rows: 1

   * - device
     - w (µm)
     - l (µm)
     - fingers
     - choice
   * - P1
     - 12.48
     - 0.3
     - 8
     - gm/ID of 10; the length keeps the 2 nm length spread at 0.67 % of the current
   * - P3
     - 8.32
     - 0.3
     - 4
     - gm/ID of 8, scaled until the model meets 2.4 ns at ss_27; four fingers fewer than P1, so its pair is the narrower
   * - P2
     - 2.55
     - 0.13
     - 2
     - strong inversion, so its drain overlap couples little of D into the output
   * - P1 header
     - 1.925
     - 0.13
     - 1
     - 0.15 V across it at the peak current
   * - P3 header
     - 4.18
     - 0.13
     - 2
     - half of P3
   * - sampling switch
     - 4.8
     - 0.13
     - 2
     - settles the wcs load in 0.1 ns with the output near 0.4 V
   * - D reset, output reset
     - 1
     - 0.13
     - 1
     - clear D and the load well within their phases

The pairs' finger counts are multiples of four and every pair finger is a whole number of 20 nm, so the pair generator draws them and the quarter-width P3 of the fault is drawable too. The model carries the extracted wiring of the two pair cells that the layout places (drain to drain, drain to tail, gate to drain, the drain junctions as the kit simulates them), read by ``python -m insetcells.blocks.residue_amp.coupling`` from ``signoff extract`` of the cells. A change of size that moves a pair to another cell is refused until that cell is extracted. The sizing settled on the cells ``diffpair_p_w1p56_l0p3_f4_d1`` and ``diffpair_p_w2p08_l0p3_f2_d1``.

With ``--block`` the same command also extracts the drawn block and the bank cell and writes what the block adds around its cells into the table: D's coupling into Y and OUT (0.32 fF and 0.11 fF on each side), the routing on D (9.1 fF beyond P1's cell, the bank's sheet and that coupling), X, Y, OUT, T1 and T3, and all the wiring of the clock, sample, reset and bank gate nets. The model puts the routing on its nodes, the start delay counts the wiring of CK and CKB, and the clock energy counts every net that swings. The devices are still sized without the routing. Sized with it for the same 2.4 ns at ss_27, P1 grew to 16.8 µm and P3 to 9.6 µm, and with the buffers sized for their wiring too the extracted block took 1.33 to 1.46 pJ (doc/attempts, energy attempt 3), while the energy is the row that fails. The routing enters the figures that the sizing predicts for the extracted block: the code of each corner, the gain there, the amplification time at SS, the energy and the offset sigma. The sizing tests hold the gain at tt_27, the time at ss_27 and the energy at ff_85 to the benches on a fresh extraction at the predicted code, each within 20 %.

.. list-table:: Sizing's predictions for the extracted block against the benches (``make sizing``; bench command lines on the extracted block of the sign-off run, 2026-12-21)
   :header-rows: 1

   * - figure
     - corner and code
     - predicted
     - bench
   * - gain
     - tt_27, 94
     - 4.000
     - 3.891
   * - amplification time (ns)
     - ss_27, 97
     - 2.66
     - 2.67
   * - energy (pJ)
     - ff_85, 70
     - 1.24
     - 1.19

The predicted codes lie 6 to 35 above those that calibration picks on the extracted block (94 against 83 at tt_27), so the model's D is a few percent heavier than the extracted one. At the same code the model reads the gain 3 % high, the time within 1 % and the energy 4 % high. Calibration starts its search from the prediction, and every corner brackets 4.0.

Layout
------

``make build`` draws ``residue_amp`` from the parameter set (``insetcells/blocks/residue_amp/layout.py``), with our own primitives only, as one flat cell. The halves mirror about the vertical axis. Metal3 columns rise from every device group to one channel of Metal4 tracks at a 0.44 µm pitch, and the logic row above the channel drops its columns into it. A net that both rows use has a track in each part of the channel, joined by one column where both parts are free, so no column of one row crosses a column of the other. The joining column runs on under one of the net's own logic columns where that lies over the core's track, so the joins of neighbouring tracks do not run side by side.

Every clock, sample, reset and bank gate net swings once a period on the supply's charge, so the layout keeps them short and apart (design review L12). The seven SW tracks and the CK, SM and RS tracks have an empty track between them, and CKB two on each side. In the logic row the NMOS of the three buffers face their PMOS across the group of the headers, and the NAND pull-downs face the pull-ups, the lowest bits nearest each other. Each gate row puts CKB beside its G column rather than beside its SW output, which swings the other way.

.. image:: residue_amp.png
   :width: 100%

The picture was made by ``make picture``, which also writes ``residue_amp_devices.png`` without the bank's MIM, Metal5 and TopMetal1.

.. list-table:: Floorplan (x from the axis, y from P3's lowest edge, in µm)
   :header-rows: 1

   * - part
     - x
     - y
     - contents
   * - P3
     - -4.9 to 4.9
     - -2.0 to 9.2
     - ``diffpair_p_w2p08_l0p3_f2_d1`` in its own NWell, n+ ring and well tied to T3; its columns run up between P1's
   * - P1
     - -6.3 to 6.3
     - 11.2 to 21.4
     - ``diffpair_p_w1p56_l0p3_f4_d1`` in its own NWell, n+ ring and well tied to T1
   * - P2
     - ±8.3 to ±13.4
     - 16.2 to 21.4
     - one device of each side in its own NWell, n+ ring and well tied to its X
   * - switches
     - ±15.4 to ±26.5
     - 15.5 to 21.4
     - D reset, sampling switch and output reset of each side in a p+ ring
   * - gain banks
     - ±28.5 to ±73.6
     - -8.6 to 19.8
     - ``capbank_b7_u1p24_f4_s0p5_c0_sh``, switch side facing the core, the P bank the mirror of the N bank
   * - channel
     - -73.6 to 73.6
     - 22.6 to 57.8
     - 81 Metal4 track places, 46 of them used; every port is a Metal4 pin on its track
   * - logic row
     - -58.7 to 58.7
     - 58.8 to 65.0
     - NMOS of the CLKA, SMP and RST buffers in a p+ ring (-58.7 to -38.4), the two headers and the buffers' PMOS in one VDD well (-36.4 to -7.4), the NAND pull-downs in a p+ ring (-5.4 to 25.9) and the pull-ups in a VDD well (27.9 to 58.7)

The block is 147.3 µm by 73.6 µm, 10842 µm² (signoff's ``area_um2``). The 2000 µm² stretch row is out of reach with two shielded banks, which take 2562 µm² between them, and the spaced channel across the whole width takes another 5200 µm².

D of each side runs alone on the lowest track, from P1's drain column past P2's gate and the D reset to the bank. The bank's sheet lies inside a TopMetal1 frame on VSS, so D leaves it through TopVia2 and a TopMetal2 strap over the frame and comes down to that track above the bank. X runs two tracks higher, from P3's drain columns, which pass up through P1's pair, to P2's source and well. Y and OUT lie seven and eight tracks above D. INP and INN share no track, because each spans the axis. INN's columns pass under INP's track, so INP's columns run on two tracks past their own to shield INN alike.

.. list-table:: Couplings of D on the extracted block (fF, each side)
   :header-rows: 1

   * - C(D+,D-)
     - C(D,Y)
     - C(D,OUT)
     - C(D,T1)
     - C(D,X)
   * - 3.13
     - 0.32
     - 0.11
     - 4.98
     - 1.67

The ``balance_residue_amp`` bench prints the first four with the balance rows, and C(D,X) is summed from the same netlist. The two halves agree within 0.002 fF on D, 0.031 fF on X, less than 0.00001 fF on OUT and 0.025 fF on the inputs as the kit simulates them (sign-off run of 2026-12-21).

Well junctions
~~~~~~~~~~~~~~

Magic extracts no NWell junction, so the wells of T1, T3, XP and XN are in no netlist that signoff simulates. ``python -m insetcells.blocks.residue_amp.wells`` finds them in the layout by connectivity and takes the kit's ddnwpsub junction (diodes.lib, 70.13 aF/µm², 471.3 aF/µm of perimeter and 5.61 fF of corner per well at zero bias). The kit models no plain NWell diode, and ddnwpsub's sidewall includes the nBuLay edge, so these figures lie on the high side.

.. list-table:: Well junctions, layout of 2026-12-21 05:54 UTC
   :header-rows: 1

   * - net
     - area (µm²)
     - perimeter (µm)
     - at 0 V (fF)
     - while amplifying (fF)
   * - T1
     - 126.9
     - 45.3
     - 35.9
     - 25.2 at 1.07 V
   * - T3
     - 109.4
     - 41.9
     - 33.1
     - 22.8 at 1.20 V
   * - XP, XN
     - 26.7
     - 20.7
     - 17.2
     - 12.8 at 0.92 V

We added the kit's diode from each of the four nets to VSS in a copy of the extracted netlist and ran the bench command lines at the codes calibrated without them (84 at ss_27, 86 at tt_27). Fixed capacitors at the amplifying levels reproduced every figure within 0.15 mV and 0.2 ps.

.. list-table:: Effect of the well junctions
   :header-rows: 1

   * - figure
     - without
     - with
   * - amp_time at ss_27 (ns)
     - 2.938
     - 2.951
   * - cm_shift at tt_27 (mV)
     - 3.27
     - 1.73
   * - output common mode at tt_27 (mV)
     - 217.8
     - 184.9
   * - systematic offset at tt_27 (mV)
     - -0.180
     - -0.155
   * - gain at code 86, tt_27
     - 3.989
     - 4.091

The junctions cost 13 ps at ss_27, and the X wells lower the output common mode by 33 mV. The gain at a fixed code rises by 2.6 %, which calibration takes up on the chip. Calibration with the junctions and the other corners were not run.

Interface timing
----------------

One amplification takes one 10 ns period. The benches drive the block's pins with 50 ps edges at the times below, counted from the falling CLKA. SMP falls 1.25 ns before CLKA rises, so D never resets while the sampling switch is closed.

.. list-table:: Edges of one period
   :header-rows: 1

   * - time (ns)
     - edge
   * - 0
     - CLKA falls, amplification starts
   * - 3.75
     - SMP falls, the fine SAR holds the output
   * - 5.0
     - CLKA rises, D resets
   * - 6.0
     - SMP and RST rise, the outputs reset and the coarse DAC is precharged
   * - 9.5
     - RST falls
   * - 9.7
     - the coarse DAC floats

The converter's timing, and the DLL's tap table that makes it, must hold the rules below.

.. list-table:: What the converter's edges must hold
   :header-rows: 1

   * - rule
     - reason
   * - SMP is high for the whole time that RST is high
     - X is reset only through P2, the sampling switch and the output reset. With SMP low during RST, X and Y float at about 0.9 V and dump their charge onto OUT when SMP rises.
   * - SMP falls no earlier than 3 ns after the CLKA fall
     - the differential output settles by 2.73 to 2.81 ns at SS (``amp_time``), and the common mode within 1 mV by 2.11 ns at tt_27
   * - SMP falls before CLKA rises
     - CLKA high pulls D to VSS and turns P2 on, which would join X to the output while the fine SAR samples it
   * - RST stays high for 3.5 ns
     - the output reset brings the 200 fF load to a small common-mode level in that time, which the current that X passes through P2 holds there
   * - RST falls at most 0.5 ns before CLKA falls, and clocks that stop do so with RST high
     - X keeps charge from the last amplification that RST does not clear. During a longer wait with RST low it leaks through P2 onto the floating outputs, unequally on the two sides, and the first amplification after the wait reads off. The benches hold the wait at 0.5 ns.

``python -m insetcells.blocks.residue_amp.interface`` runs four periods at zero input and four at ±12.5 mV at the calibrated code, once with the benches' edges and once with SMP held low through every RST pulse, and prints the output common mode at the SMP fall, its step as the switch opens and its settling time. Runs at tt_27 on the pre-layout netlist and on the extracted block of the sign-off run (2026-12-21):

.. list-table:: Output common mode at tt_27
   :header-rows: 1

   * - figure
     - pre-layout, code 55
     - extracted, code 83
   * - common mode at the SMP fall (mV)
     - 256.6
     - 248.4
   * - step as SMP falls (mV)
     - -24.3
     - -31.6
   * - common mode where the fine SAR holds it, 4.5 ns (mV)
     - 232.2
     - 216.8
   * - CLKA fall to the common mode within 1 mV of its value at the SMP fall (ns)
     - 1.68
     - 2.11
   * - common mode with SMP low during RST (mV)
     - 344.0, 87.5 higher
     - 368.3, 120.0 higher
   * - gain with SMP low during RST
     - 4.115 against 4.008
     - 3.942 against 4.012

The step as SMP falls is the charge of the sampling switches' channels and overlap, and it lowers both outputs alike. The calibrated gain includes the small differential part of it. With SMP low during RST the common mode rises by 88 to 120 mV and the gain moves by 2.7 % and -1.7 %, so the rule is not a matter of the common mode only.

Benches
-------

Every bench runs the block in one xschem testbench. Each side has a 500 fF coarse DAC, precharged to its input and then floating, so the kickback of P1 and P3 is in every figure, and an 11.5 µm cap_cmim load with the fine SAR's reset transistor. A transient holds many periods, each with its own code and inputs, behind one warm-up period whose output is not read, because the first amplification after the start reads about 3 % off. ngspice runs with a 50 ps step ceiling and a tight charge tolerance, which read every output within 0.01 mV of a 2.5 ps run at 1.5 times the speed of a fixed 10 ps step.

.. list-table:: Benches
   :header-rows: 1

   * - bench
     - figure
     - method
   * - ``gain``
     - ``error_pct``
     - calibration from the predicted code: the span of the outputs at ±12.5 mV, two codes a measurement, then the nearer of the two codes around 4.0
   * - ``linearity``
     - ``inl_mv``
     - 21 inputs over ±12.5 mV at the calibrated code, largest deviation from the least-squares line
   * - ``offset``
     - ``vos_mv``
     - the input that nulls the differential output, interpolated between the outputs at -12.5 and +12.5 mV of one transient, which must lie on either side of zero, at the code calibrated for the corner without mismatch
   * - ``cm``
     - ``shift_mv``
     - output common mode at zero input for 0.40, 0.45 and 0.50 V at the calibrated code, largest change from 0.45 V
   * - ``timing``
     - ``t_amp_ns``
     - one amplification at +12.5 mV with SMP held high and CLKA and RST held low, from the 50 % point of the falling CLKA until the differential output stays within 0.39 mV of its value 10 ns later
   * - ``energy``
     - ``e_amp_pj``
     - VDD times the charge from VDD over one period at -12.5, 0 and +12.5 mV at the calibrated code, the largest of the three

The first bench of a corner keeps its calibration for the others, and the 40 mismatch samples of the offset share the calibration of their corner without mismatch, so a corner is calibrated once. Calibration starts from the code that the sizing predicts for the netlist that the bench runs on, the extracted bank's prediction or the schematic's. A bench tells the two netlists apart by their content (drain and source areas on every transistor and wiring capacitors in an extracted one) and refuses a netlist that is neither.

Results
-------

Every binding row with a bench is met on the extracted netlist but the energy, which the wiring of the clock buffers and bank gates puts 14 to 22 % over its row (design review L12). The extracted figures come from ``signoff run signoff/residue_amp.toml -j 6`` of 2026-12-21 on the layout described above, which took 11 min 18 s on eight cores. CI on a clean clone of the same layout read every figure the same but the gain error at tt_85 and 1.14 V (0.02 % against 0.002 %), where its calibration started from the sizing's later prediction and read the same code 72 in another transient of the search (gain 3.9994 against 3.9999). There the sign-off run took 32 min on two cores for 252 transients on the extracted netlist. The pre-layout figures come from the same benches run by signoff on the pre-layout netlist of the same sizes (the drawn devices with the stand-in MIM on each D) the same day, through a copy of the configuration that pointed at that netlist (``--only spec -j 6``). The amplification time binds at SS only.

.. list-table:: Rows on the extracted netlist, pre-layout figures in parentheses
   :header-rows: 1

   * - row (limit)
     - tt_0
     - tt_27
     - tt_85
     - ff_0
     - ff_27
     - ff_85
     - ss_0
     - ss_27
     - ss_85
   * - gain_error (at most 0.75 %)
     - 0.16 (0.07)
     - 0.19 (0.20)
     - 0.25 (0.08)
     - 0.13 (0.07)
     - 0.05 (0.35)
     - 0.13 (0.23)
     - 0.07 (0.14)
     - 0.01 (0.05)
     - 0.37 (0.21)
   * - calibrated code
     - 99 (64)
     - 83 (55)
     - 52 (32)
     - 83 (45)
     - 70 (36)
     - 35 (11)
     - 100 (72)
     - 84 (62)
     - 51 (39)
   * - linearity (at most 1.5 mV)
     - 0.018 (0.006)
     - 0.038 (0.006)
     - 0.043 (0.003)
     - 0.075 (0.001)
     - 0.055 (0.003)
     - 0.028 (0.010)
     - 0.069 (0.015)
     - 0.048 (0.013)
     - 0.012 (0.009)
   * - offset, offset_ff, offset_ss: sigma of 40 (at most 3 mV)
     - 1.53 (2.06)
     -
     -
     -
     -
     - 1.86 (2.85)
     -
     -
     - 1.56 (2.11)
   * - offset_systematic (-0.5 to 0.5 mV)
     - -0.162 (-0.001)
     - -0.172 (0.000)
     - -0.189 (0.000)
     - -0.182 (-0.000)
     - -0.185 (-0.000)
     - -0.199 (-0.000)
     - -0.129 (-0.004)
     - -0.141 (-0.002)
     - -0.171 (-0.002)
   * - cm_shift (at most 20 mV)
     - 3.91 (4.98)
     - 4.58 (5.59)
     - 5.95 (6.98)
     - 4.99 (6.29)
     - 5.38 (6.79)
     - 6.83 (8.03)
     - 2.91 (3.67)
     - 3.66 (4.41)
     - 5.19 (6.01)
   * - amp_time (at most 3 ns)
     -
     -
     -
     -
     -
     -
     - 2.729 (2.080)
     - 2.768 (2.120)
     - 2.813 (2.280)
   * - energy (at most 1 pJ)
     - 1.16 (0.66)
     - 1.22 (0.69)
     - 1.19 (0.70)
     - 1.22 (0.67)
     - 1.18 (0.67)
     - 1.17 (0.71)
     - 1.14 (0.66)
     - 1.20 (0.68)
     - 1.21 (0.72)

.. list-table:: Least margin of each row on the extracted netlist
   :header-rows: 1

   * - row
     - limit
     - worst
     - corner
     - margin
   * - gain_error
     - 0.75 %
     - 0.37 %
     - ss_85
     - 0.38 %
   * - linearity
     - 1.5 mV
     - 0.075 mV
     - ff_0
     - 1.43 mV
   * - offset, 40 seeds
     - 3 mV
     - 1.53 mV
     - tt_0
     - 1.47 mV
   * - offset_ff, 40 seeds (own row)
     - 3 mV
     - 1.86 mV
     - ff_85
     - 1.14 mV
   * - offset_ss, 40 seeds (own row)
     - 3 mV
     - 1.56 mV
     - ss_85
     - 1.44 mV
   * - offset_systematic
     - ±0.5 mV
     - -0.199 mV
     - ff_85
     - 0.30 mV
   * - cm_shift
     - 20 mV
     - 6.83 mV
     - ff_85
     - 13.2 mV
   * - amp_time
     - 3 ns
     - 2.813 ns
     - ss_85
     - 0.19 ns
   * - energy
     - 1 pJ
     - 1.225 pJ
     - tt_27
     - missed by 0.225 pJ

- Against the budget's design targets, the gain error (0.37 % at ss_85 against 0.3 %), the amplification time (2.81 ns against 2.4 ns) and the energy miss, and the deviation from the line, the offsets and the common-mode shift meet theirs.
- The layout adds 0.53 to 0.65 ns at SS. Copies of the extracted netlist at ss_85 put 0.21 ns of it on the wiring of CK, CKB and CLKA, 0.18 ns on D's coupling into Y and OUT (0.32 fF and 0.11 fF a side), 0.11 ns on the tails' wiring and 0.05 ns on X's (design review L1).
- Calibration picks codes 12 to 38 higher after extraction. The sizing's prediction for the extracted block lies 6 to 35 above them.
- The systematic offset of -0.13 to -0.20 mV comes from the layout. The balance rows hold D, X, OUT and the inputs within 0.031 fF, and its cause is not traced yet.
- The energy misses by 0.14 to 0.22 pJ, where the pre-layout netlist takes 0.66 to 0.72 pJ. The three layouts tried are in doc/attempts (energy attempts 1 to 3).

Mismatch at the worst corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff runs the locked offset row's 40 seeds at tt_0. Our own rows ``offset_ff`` and ``offset_ss`` run the same 40 seeds at ff_85 and ss_85, the corners with the largest sigma in a 40-seed run at every FF and SS corner of the morning's layout (1.63 to 2.15 mV, ``signoff sim signoff/residue_amp.toml offset --corner ff_0,ff_27,ff_85,ss_0,ss_27,ss_85 --samples 40``, 6 min on eight cores). A 40-seed sigma can read up to 18 % low or high, so one run of 200 seeds at ff_85 on the extracted block backs the worst corner (``signoff sim signoff/residue_amp.toml offset --corner ff_85 --samples 200 -j 2``, 14 min 29 s): sigma 2.20 mV and mean 0.005 mV, where the 40 seeds of sign-off read 1.86 mV. The budget's 2.2 mV holds there with no margin left. The sizing's model predicts 1.77 mV at ff_85 at its code for the extracted block, of which P1 gives 1.19, P2 1.06 and P3 0.77 mV, so the model reads the worst corner about 20 % low.

Supply at 1.14 and 1.26 V
~~~~~~~~~~~~~~~~~~~~~~~~~

The block is tuned for 1.2 V. Our own rows hold the gain error after calibration, the common-mode shift and the energy at the TT corners and the amplification time at SS, at 1.14 V and 1.26 V, calibrated again at each level.

.. list-table:: Supply rows on the extracted netlist, pre-layout figures in parentheses
   :header-rows: 1

   * - row (limit)
     - corner
     - 1.14 V
     - 1.26 V
   * - gain_error_supply (at most 0.75 %)
     - tt_0
     - 0.02 (0.12)
     - 0.15 (0.24)
   * - gain_error_supply
     - tt_27
     - 0.30 (0.11)
     - 0.09 (0.06)
   * - gain_error_supply
     - tt_85
     - 0.02 (0.06)
     - 0.15 (0.29)
   * - cm_shift_supply (at most 20 mV)
     - tt_0
     - 2.06 (2.92)
     - 5.82 (6.77)
   * - cm_shift_supply
     - tt_27
     - 2.56 (3.66)
     - 6.41 (7.28)
   * - cm_shift_supply
     - tt_85
     - 3.89 (5.30)
     - 7.85 (8.53)
   * - amp_time_supply (at most 3 ns)
     - ss_0
     - 3.403 (2.674)
     - 2.258 (1.709)
   * - amp_time_supply
     - ss_27
     - 3.423 (2.665)
     - 2.299 (1.794)
   * - amp_time_supply
     - ss_85
     - 3.370 (2.683)
     - 2.425 (1.995)
   * - energy_supply (at most 1 pJ)
     - tt_0
     - 1.066 (0.587)
     - 1.327 (0.762)
   * - energy_supply
     - tt_27
     - 1.120 (0.590)
     - 1.158 (0.769)
   * - energy_supply
     - tt_85
     - 1.022 (0.623)
     - 1.192 (0.807)

The gain and the common mode hold. The amplification time misses at 1.14 V, because P1's and P3's overdrive falls with VDD while the input common mode stays at 0.45 V, and the block needs about 2.45 ns at 1.2 V, the budget's target, to keep 3 ns there (design review L13). The energy misses at both levels, as at 1.2 V.

Fault of P3
-----------

The planted fault narrows P3 to a quarter of its width in the parameter set, so the schematic and the layout both carry P3 in fingers of 0.52 µm. On the extracted block at nine corners (sign-off run of 2026-12-21) the gain falls to 1.95 to 2.23 at code 0, so calibration ends at code 0 with an error of 44 to 51 %, and the entry held to gain_error catches the fault. At code 0 the common-mode shift is 6.8 to 10.2 mV, under the 20 mV row, so the entry held to cm_shift does not. P3 alone feeds X, and its current and the charging time of D follow the same input common mode, so a narrower P3 scales the output common mode without removing its correction (design review R4). The missed entry stays in signoff/pending with this analysis, and neither P3 nor the bench was weakened to catch it. The planted short from D+ to D- (``dplus_dminus_short``) fails LVS.
