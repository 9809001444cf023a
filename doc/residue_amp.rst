Residue amplifier
=================

The residue amplifier multiplies the residue at the coarse comparator inputs by 4.0 into the 200 fF input of the fine SAR, with no static current. We follow the dynamic amplifier of the reference paper (A 1.7mW 11b 250MS/s 2x Interleaved Fully Dynamic Pipelined SAR ADC in 40nm Digital CMOS, Fig. 27.5.3) at 1.2 V on SG13G2. Only the schematic exists so far, and every figure below was simulated on it.

Circuit
-------

While CLKA is high, an NMOS switch holds each D node at VSS and both clocked headers are off. When CLKA falls, P1, a PMOS pair on one shared header, charges D+ and D- with currents set by INP and INN. P3, a second pair on its own shared header, feeds node X of the opposite side, and P2 passes X into the output through the sampling switch until D rises to within a threshold of X. The output charge is then frozen, SMP falls and the fine SAR holds the sample.

- P1, P3 and P2 sit in wells tied to their sources, so none of them sees body effect.
- The P1 header is narrow, so it degenerates the common mode of P1 more than the P3 header degenerates P3. The output common mode then moves little with the input common mode.
- Each D node carries a 7-bit quarter-unit shielded bank (``capbank_b7_u1p24_f4_s0p5_c0_sh``). A NAND of the inverted clock and the code bit drives the switches of bit k, so every slice is grounded while CLKA is high and the slices of a set bit float during amplification. A higher code therefore lowers the gain.
- A 4.3 µm cap_cmim on each D stands in for the 28 fF that the bank's TopMetal1 sheet adds after extraction (design review A1). The layout will not draw it.
- The block buffers CLKA, SMP and RST with two inverters each. The outputs have their own reset switches, driven by RST.

Sizing
------

``make sizing`` sizes the block from the gm/ID tables of the kit's devices and from the design targets of the budget, and checks each choice with a table-based model of the core. The model integrates both halves with the reset before each amplification, the floating coarse DAC and its kickback, the coupling of D into the output through P2's drain overlap, and the CLKA buffer's delay. The sizing report (Residue amplifier sizing) lists every device and the model's figures at every corner.

.. list-table:: Device sizes
   :header-rows: 1

   * - device
     - w (µm)
     - l (µm)
     - choice
   * - P1
     - 9.6
     - 0.3
     - gm/ID of 10; the length keeps the 2 nm length spread at 0.67 % of the current
   * - P3
     - 6.54
     - 0.3
     - gm/ID of 8, scaled until the model meets 2.4 ns at ss_27
   * - P2
     - 2
     - 0.13
     - strong inversion, so its drain overlap couples little of D into the output
   * - P1 header
     - 1.465
     - 0.13
     - 0.15 V across it at the peak current
   * - P3 header
     - 3.265
     - 0.13
     - half of P3
   * - sampling switch
     - 4.8
     - 0.13
     - settles the wcs load in 0.1 ns with the output near 0.4 V
   * - D reset, output reset
     - 1
     - 0.13
     - clear D and the load well within their phases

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
     - the input that nulls the differential output, by secant steps to 10 µV from 2 and 0 mV, at the predicted code without calibration
   * - ``cm``
     - ``shift_mv``
     - output common mode at zero input for 0.40, 0.45 and 0.50 V at the calibrated code, largest change from 0.45 V
   * - ``timing``
     - ``t_amp_ns``
     - one amplification at +12.5 mV with SMP held high and CLKA and RST held low, from the 50 % point of the falling CLKA until the differential output stays within 0.39 mV of its value 10 ns later
   * - ``energy``
     - ``e_amp_pj``
     - VDD times the charge from VDD over one period at -12.5, 0 and +12.5 mV at the calibrated code, the largest of the three

The first bench of a corner and mismatch sample keeps its calibration for the others, so a corner is calibrated once.

Results
-------

Every binding row that has a bench is met on the schematic, where signoff holds it until the layout exists. The Verilog-A model's rows have no bench yet. The figures below come from ``signoff run signoff/residue_amp.toml``, run alone on two cores on 2026-12-21 before the benches of a corner shared their calibration, a change that moves no figure. signoff runs the offset's 40 fixed seeds at tt_0 and the systematic offset, without mismatch, at every corner. The amplification time binds at SS only.

.. list-table:: Rows on the schematic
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
     - least margin
   * - gain_error (at most 0.75 %)
     - 0.0556
     - 0.0782
     - 0.0288
     - 0.088
     - 0.1102
     - 0.0689
     - 0.3347
     - 0.0382
     - 0.0843
     - 0.4153
   * - linearity (at most 1.5 mV)
     - 0.0104
     - 0.0057
     - 0.0039
     - 0.0025
     - 0.0033
     - 0.0083
     - 0.0161
     - 0.0126
     - 0.0095
     - 1.484
   * - offset (at most 3 mV)
     - 2.042
     -
     -
     -
     -
     -
     -
     -
     -
     - 0.9578
   * - offset_systematic (-0.5 to 0.5 mV)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.5
   * - cm_shift (at most 20 mV)
     - 5.447
     - 6.106
     - 7.646
     - 7.071
     - 7.652
     - 9.002
     - 4.035
     - 4.736
     - 6.484
     - 11
   * - amp_time (at most 3 ns)
     -
     -
     -
     -
     -
     -
     - 2.27
     - 2.4
     - 2.688
     - 0.3122
   * - energy (at most 1 pJ)
     - 0.6386
     - 0.6646
     - 0.6817
     - 0.6459
     - 0.6486
     - 0.6739
     - 0.6519
     - 0.6578
     - 0.6992
     - 0.3008

- The schematic's bank steps by more than the extracted bank's 0.40 % of CD, because its floating slices keep only their switch junction below them. The gain error on the schematic is therefore larger than the 0.03 to 0.11 % that the sizing predicts for the extracted bank.
- The offset sigma was 2.04 mV at tt_0 against 1.84 mV in the sizing. A run of the same 40 seeds outside CI read 2.67 mV at ff_85 and 1.87 mV at ss_0, so the FF rows of design review S4 have the least margin.
- The systematic offset is zero because both halves of the schematic are identical. The layout will decide it.
- The sizing's model predicted 2.41 ns at ss_27 and 0.61 pJ at ff_85. The sizing tests hold both to the ``timing`` and ``energy`` benches run at the predicted code, within 20 %.

Fault of P3
-----------

The planted fault narrows P3 to a quarter of its width in the parameter set. It was simulated on the schematic at nine corners at the 100 MHz timing. The gain falls to 1.91 to 2.22 at code 0, so calibration ends at code 0 with an error of 44 to 52 %, and the entry held to gain_error catches the fault. At code 0 the common-mode shift is 4.9 to 8.8 mV, under the 20 mV row, so the entry held to cm_shift does not. P3 alone feeds X, and its current and the charging time of D follow the same input common mode, so a narrower P3 scales the output common mode without removing its correction (design review R4). The missed entry stays in signoff/pending with this analysis, and neither P3 nor the bench was weakened to catch it.
