Amplifier energy, attempt 3: one set of gates, spaced tracks, compact buffers
=============================================================================

The block went back to one gate per bit. The logic row holds, from left to right, the NMOS of the buffers, the headers with the PMOS of the buffers, the NAND pull-downs and the pull-ups, so that each chain's two inverters and each gate's two halves face each other. In the channel the SW tracks and the CK, SM and RS tracks have an empty track between them and CKB two on each side. A column that joins a net's two tracks runs on under one of the net's own logic columns, so the seven SW joins no longer run side by side. The headers take their CK column away from T1 and T3, and each gate row puts CKB between its G column and the row before.

Bench runs on the extracted netlist as in attempt 2 (2026-12-21): ff_85 1.135 pJ at code 36, tt_27 1.239 pJ at code 85, ss_0 1.160 pJ at code 103, and amp_time at ss_85 2.79 ns. SW nets carry 52 to 62 fF, of which 8 to 21 fF lie in the two banks, CKB 54 fF, CK 30 fF, SM 25 fF, RS 24 fF, SMB 14 fF and RSB 14 fF. The nine corners of this layout, after the sizing had read its routing, are in the design note.

Sizing the buffers and gates for the extracted routing as well was tried on the same layout. The clka buffer's first stage grew to 10 µm, every gate to 4 µm, P1 to 14.08 µm and P3 to 8.8 µm. amp_time fell to 2.47 to 2.53 ns at SS and the energy rose to 1.33 to 1.46 pJ (tt_27, ff_85 and ss_0), so the committed sizes keep buffers and gates for their gate loads.

Analysis
--------

A set bit of the code swings its SW net and its slices' gates once a period, about 1.44 pJ per pF. The two banks alone carry 8 to 21 fF of each SW net and the slices 0.5 to 30 fF, and the calibrated code sets two to five bits over the corners. Copies of the extracted netlist of this attempt with the logic's wiring replaced by fixed capacitors to VSS, each calibrated again and run through the energy bench (2026-12-21), give what a better logic layout could reach:

.. list-table:: Energy with the logic's wiring replaced (pJ)
   :header-rows: 1

   * - wiring on the logic's nets
     - corners
     - energy
   * - none but the banks' own on the SW nets
     - tt_27, ss_27
     - 0.76, 0.79
   * - SW nets with the banks' own and 4 fF, CKB 35 fF, the other clock, sample and reset nets as drawn
     - tt_27, ss_0, ss_27, ff_85
     - 0.98 to 1.02
   * - SW nets with the banks' own and 16 fF, CKB 40 fF, CK 18 fF, SM and RS 14 fF, SMB and RSB 6 fF
     - tt_0, tt_27, ss_27, ss_85
     - 0.89 to 0.99
   * - SW nets with the banks' own and 4 fF, CKB 35 fF, CK 15 fF, SM and RS 12 fF, SMB and RSB 5 fF
     - tt_27, ff_0, ss_27, ss_85
     - 0.85 to 0.92

Gates beside the banks alone do not meet the row. The logic as a whole has to shrink to about a third of its wiring: each bank's seven gates drawn as one compact group over its SW columns, sharing their columns and supply strips, and the buffers drawn as one compact group over the middle, so that CK, SM and RS reach the switch groups directly. Our group drawing gives every device its own Metal3 columns (4.6 µm a gate), so that is a new drawing of the logic, and even then the third row above keeps only 1 % at ss_85. The row stays in signoff/pending as unmet with the best figure of this attempt.
