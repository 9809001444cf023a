Residue amplifier
=================

The residue amplifier multiplies the residue at the coarse comparator inputs by 4.0 into the 200 fF input of the fine SAR, with no static current. We follow the dynamic amplifier of the reference paper (A 1.7mW 11b 250MS/s 2x Interleaved Fully Dynamic Pipelined SAR ADC in 40nm Digital CMOS, Fig. 27.5.3) at 1.2 V on SG13G2. The schematic, the layout and the LEF view come from one parameter set, and the rows are judged on the netlist that Magic extracts from the layout.

Circuit
-------

While CLKA is high, an NMOS switch holds each D node at VSS and both clocked headers are off. When CLKA falls, P1, a PMOS pair on one shared header, charges D+ and D- with currents set by INP and INN. P3, a second pair on its own shared header, feeds node X of the opposite side, and P2 passes X into the output through the sampling switch until D rises to within a threshold of X. The output charge is then frozen, SMP falls and the fine SAR holds the sample.

- P1, P3 and P2 sit in wells tied to their sources, so none of them sees body effect.
- P1 and P3 are cross-coupled quads from the pair generator with an even count of fingers in each row, so their rows end in the common source and no dummy sits on a drain.
- The P1 header is narrow, so it degenerates the common mode of P1 more than the P3 header degenerates P3. The output common mode then moves little with the input common mode.
- Each D node carries a 7-bit quarter-unit shielded bank (``capbank_b7_u1p24_f4_s0p5_c0_sh``). A NAND of the inverted clock and the code bit drives the switches of bit k, so every slice is grounded while CLKA is high and the slices of a set bit float during amplification. A higher code therefore lowers the gain.
- The bank's TopMetal1 sheet adds 28 fF to each D after extraction (design review A1). The schematic holds only the devices that the layout draws, so it has no stand-in for the sheet. The build also writes a pre-layout netlist (build/netlist/residue_amp_prelayout.spice), the same subcircuit with a 4.3 µm cap_cmim on DP and DN in place of the sheet, for the sizing tests on the schematic. It must never reach the shared testbench, because the extracted netlist already carries the sheet.
- The block buffers CLKA, SMP and RST with two inverters each. The outputs have their own reset switches, driven by RST.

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
     - 2.54
     - 0.13
     - 2
     - strong inversion, so its drain overlap couples little of D into the output
   * - P1 header
     - 1.91
     - 0.13
     - 1
     - 0.15 V across it at the peak current
   * - P3 header
     - 4.17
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

The pairs' finger counts are multiples of four and every pair finger is a whole number of 20 nm, so the pair generator draws them and the quarter-width P3 of the fault is drawable too. The model carries the extracted wiring of the two pair cells that the layout places (drain to drain, drain to tail, gate to drain, the drain junctions as the kit simulates them), read by ``python -m insetcells.blocks.residue_amp.coupling`` from ``signoff extract`` of the cells, and 0.3 fF from D to Y and from D to OUT on each side. The extracted block has 0.32 fF and 0.11 fF there. A change of size that moves a pair to another cell is refused until that cell is extracted. The sizing converged in two passes with the cells ``diffpair_p_w1p56_l0p3_f4_d1`` and ``diffpair_p_w2p08_l0p3_f2_d1``.

Layout
------

``make build`` draws ``residue_amp`` from the parameter set (``insetcells/blocks/residue_amp/layout.py``), with our own primitives only, as one flat cell. The halves mirror about the vertical axis. Metal3 columns rise from every device group to one channel of Metal4 tracks at a 0.44 µm pitch, and the logic row above the channel drops its columns into it. A net that both rows use has a track in each part of the channel, joined by one column where both parts are free, so no column of one row crosses a column of the other.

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
     - 22.6 to 44.1
     - 50 Metal4 tracks; every port is a Metal4 pin on its track
   * - logic row
     - -57.0 to 57.6
     - 45.1 to 51.3
     - clock buffers and the NMOS of the NAND gates in a p+ ring (-57.0 to -6.2), the two headers in their own VDD well (-4.2 to 4.2), the PMOS of the buffers and gates in a VDD well (6.2 to 57.6)

The block is 147.3 µm by 60.0 µm, 8833 µm² (signoff's ``area_um2``). The 2000 µm² stretch row is out of reach with two shielded banks, which take 2562 µm² between them, and the channel across the whole width takes another 3200 µm².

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

The ``balance_residue_amp`` bench prints the first four with the balance rows, and C(D,X) is summed from the same netlist. The two halves agree within 0.0001 fF on D, 0.03 fF on X, 0.00003 fF on OUT and 0.065 fF on the inputs as the kit simulates them.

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

Interface timingInterface timing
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

Every binding row with a bench is met on the extracted netlist but the energy, which the layout's wiring puts 40 to 60 % over its row (design review L12). The extracted figures come from ``signoff run signoff/residue_amp.toml -j 4`` of 2026-12-21 on the layout described above. The pre-layout figures come from the same benches run by signoff on the pre-layout netlist of the same sizes (the schematic with the stand-in MIM on each D) the same day, through a configuration outside the repository that pointed at that netlist. signoff runs the offset's 40 fixed seeds at tt_0 and the systematic offset, without mismatch, at every corner. The amplification time binds at SS only.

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
     - 0.50 (0.05)
     - 0.31 (0.26)
     - 0.44 (0.06)
     - 0.24 (0.09)
     - 0.51 (0.05)
     - 0.14 (0.03)
     - 0.57 (0.02)
     - 0.18 (0.23)
     - 0.10 (0.23)
   * - calibrated code
     - 100 (66)
     - 86 (56)
     - 55 (34)
     - 87 (47)
     - 76 (36)
     - 43 (12)
     - 99 (73)
     - 84 (63)
     - 55 (40)
   * - linearity (at most 1.5 mV)
     - 0.055 (0.009)
     - 0.056 (0.007)
     - 0.034 (0.004)
     - 0.051 (0.002)
     - 0.041 (0.002)
     - 0.023 (0.008)
     - 0.017 (0.016)
     - 0.018 (0.013)
     - 0.036 (0.007)
   * - offset, sigma of 40 (at most 3 mV)
     - 1.76 (2.06)
     -
     -
     -
     -
     -
     -
     -
     -
   * - offset_systematic (-0.5 to 0.5 mV)
     - -0.172 (-0.001)
     - -0.180 (0.000)
     - -0.195 (0.000)
     - -0.185 (0.000)
     - -0.184 (0.000)
     - -0.201 (0.000)
     - -0.151 (-0.004)
     - -0.158 (-0.002)
     - -0.186 (0.000)
   * - cm_shift (at most 20 mV)
     - 2.51 (4.88)
     - 3.27 (5.51)
     - 4.93 (6.88)
     - 3.44 (6.18)
     - 3.73 (6.77)
     - 5.26 (7.95)
     - 1.76 (3.60)
     - 2.49 (4.35)
     - 4.14 (5.93)
   * - amp_time (at most 3 ns)
     -
     -
     -
     -
     -
     -
     - 2.918 (2.079)
     - 2.938 (2.122)
     - 2.970 (2.267)
   * - energy (at most 1 pJ)
     - 1.42 (0.66)
     - 1.58 (0.67)
     - 1.53 (0.71)
     - 1.56 (0.67)
     - 1.42 (0.67)
     - 1.62 (0.70)
     - 1.43 (0.66)
     - 1.53 (0.69)
     - 1.53 (0.71)

- The layout adds 0.70 to 0.84 ns at SS, and the extracted block meets the 3 ns row by 30 ps at ss_85. The sizing's model carries the pair cells' wiring and read 2.46 ns at ss_27. The wiring that the block adds around the cells is not in it: D carries 4.98 fF to T1 against the cell's 3.76 fF, and 1.67 fF to X.
- Calibration picks codes 15 to 40 higher after extraction (43 to 100), close to the sizing's prediction for the extracted bank (52 to 97). The gain errors are larger than before layout, and largest at the highest codes, where one slice is the largest share of what D carries.
- The systematic offset of -0.15 to -0.20 mV comes from the layout. The balance rows hold D, X, OUT and the inputs within 0.07 fF, and its cause is not traced yet.
- The energy misses by 0.42 to 0.62 pJ. The SW nets carry 65 to 96 fF each, CKB 102 fF and the other clock nets 37 to 57 fF, against 4 to 11 fF per bit inside a bank (capacitors summed from the extracted netlists of the block and of the bank cell). The bank gates and the clock buffers have to move close to their loads (design review L12).
- The offset sigma read 1.76 mV on the extracted netlist against 2.06 mV before layout, with the same 40 seeds.

Fault of P3
-----------

The planted fault narrows P3 to a quarter of its width in the parameter set, so the schematic and the layout both carry P3 in fingers of 0.52 µm. On the extracted block at nine corners the gain falls to 1.96 to 2.24 at code 0, so calibration ends at code 0 with an error of 44 to 51 %, and the entry held to gain_error catches the fault. At code 0 the common-mode shift is 7.3 to 10.5 mV, under the 20 mV row, so the entry held to cm_shift does not. P3 alone feeds X, and its current and the charging time of D follow the same input common mode, so a narrower P3 scales the output common mode without removing its correction (design review R4). The missed entry stays in signoff/pending with this analysis, and neither P3 nor the bench was weakened to catch it. The planted short from D+ to D- (``dplus_dminus_short``) fails LVS.
