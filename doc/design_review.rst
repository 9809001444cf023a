Design review
=============

The architecture of the first release was reviewed before any design work by reviewers who had only the specification and the architecture. Each finding below came with a failing case, and the architecture was fixed before design started. A second reading of the architecture and the specification added the cases S1 to S4. They were found by reasoning, nothing was simulated for them, and each belongs to a block that is not built yet. The changes D1 to D4 were made while the primitives were drawn.

Severity is *serious* where the case breaks a binding row or the function, and *minor* where it costs margin, time or a stretch row. A test or run marked *later* belongs to a block that is not built yet. Its row stays in signoff/pending until the run exists.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - fix
     - test or run
   * - R1
     - Calibration that decides on the 7-bit readout at ±12.5 mV. Every gain from 3.9375 up reads codes 127 and 0, so the search settles up to 1.56 % low against the 0.75 % row.
     - Search on the unquantized span of the differential outputs, keep the nearer boundary code, print the measured gain, exit normally when no code brackets 4.0.
     - Later: calibration tests with a block at gain 3.95 (must read -1.25 %) and with an offset that must not move the pick, and the ``gain`` bench at nine corners.
   * - R2
     - Bank of plain 2.5 fF units at a CD of 182 fF. One code moves the gain by 1.3 %, and the carry from 63 to 64 can step by 2.2 %.
     - Step near the operating code at most 0.45 % of CD (fractional unit, series units or a coupling MIM), bit k built from 2^k identical slices, worst error over nine corners computed from extracted parasitics.
     - The capbank rows of the primitives' sign-off read the removal of every code on the extracted netlist at nine corners and hold every carry step to 1.5 LSB and every step to at least 0.5 LSB, on a plain, a fractional and a coupled 7-bit bank. Later: sizing test of the worst gain error, ``gain`` bench.
   * - R3
     - Amplification time at SS with a gain of 4.0. The probe devices need about 3.7 ns once the wcs load, the CLKA buffer and the P2 turn-off tail are counted.
     - Size for I3 S of at least 367 µA/V at SS with the 220 fF load, and predict the time with the buffer and the tail.
     - Later: sizing test against simulation at ss_27, ``timing`` bench at the SS corners.
   * - R4
     - P3 narrowed to a quarter keeps its gm/I, so the common-mode shift at the calibrated code can fall and the planted fault escape the cm_shift row.
     - The sizing computes cm_shift with the faulted P3, the fault is simulated on the schematic at 100 MHz before layout, and a second fault entry holds the same patch to the gain row. Nothing is weakened to catch it.
     - Later: schematic run of the fault at nine corners, both fault entries in the amplifier's configuration.
   * - R5
     - DLL reset released 4.5 ns after a rising reference edge. The detector pairs each reference edge with the next cycle's tap edge and holds VCTRL at the fast rail.
     - Arm each detector's reference input only after the first last-tap edge that follows the release.
     - Later: lock bench with releases at 0.5, 2.5, 4.5 and 7.5 ns at every corner.
   * - R6
     - A single detector on the falling reference edge with a 49 % duty reference locks 100 ps off.
     - Two detectors on edges of the same direction into one charge pump.
     - Later: lock_error_duty row at 45 % and 55 % duty.
   * - R7
     - A single ABBA row puts both outer strips and both dummies on the drain of A, about 5 fF more on D+ and 2.7 mV of systematic offset.
     - Cross-coupled quad in two rows, each drain with one outer strip and one dummy in each row, drain tracks swapped in height between the rows.
     - The balance rows of the primitives' sign-off on every listed pair, read as the kit simulates the extracted netlist. Three pairs miss by 0.21 to 0.36 fF through Magic's dummy diffusions (D4) and stand in signoff/pending. Later: offset_systematic row.
   * - R8
     - One Verilog-A parameter set for nine corners misses the time by more than 10 % at SS and FF, and a model fitted to the extracted runs agrees by construction.
     - Per-corner parameters from the sizing code, compared at points not used to set them.
     - Later: ``model`` bench at nine corners, test with the model's time doubled.
   * - R9
     - About 5500 amplifications in 3600 core-seconds, and no extracted transient timed yet.
     - Time one extracted transient first, start calibration from the predicted code, several inputs per transient.
     - Later: CI log of the amplifier's sign-off time on two cores.
   * - S1
     - Error figures with only a maximum pass however far low they are. A bank that reaches only 3.4 at SS prints -15 %, which is below 0.75. The same holds for a DLL locked at 4.5 ns (-500 ps) and a model with half the real time (-50 %).
     - The figures ``gain.error_pct``, ``model.gain_error_pct``, ``model.time_error_pct`` and ``lock.error_ps`` are absolute values. A bench prints the signed value under another name (for example ``gain.error_signed_pct``). Each bench gets a test with a case just past the limit on the low side.
     - Later, with the benches. The sign-off command also fails a figure that meets a lone maximum only by being negative.
   * - S2
     - No DLL tap is assigned to CLKA, SMP and RST. With the amplification window taken from rising tap 7 and falling tap 4, a 45 % duty reference shortens the window from 3.125 ns to 2.625 ns, and an SS amplifier that needs 2.9 ns is sampled early while every row passes.
     - A table assigns a tap and an edge direction to every comparator, CLKA, SMP and RST edge. Both ends of the amplification window come from edges of one direction, and the window width is checked at 45 % and 55 % duty.
     - Later, with the DLL schematic and its lock bench.
   * - S3
     - The benches drive INP and INN from voltage sources, but in the converter they are floating coarse DAC nodes. About 20 fC of kickback into each input raises the common mode by about 40 mV on a 500 fF DAC, which slows amplification and moves the calibrated code.
     - The coarse DAC capacitance per side becomes an interface number. Every amplifier bench precharges capacitors of that value to the input voltages and disconnects them before CLKA falls.
     - Later, with the amplifier benches.
   * - S4
     - Mismatch runs only at the typical corners, although the offset row binds at FF and SS. A TT sigma of 2.9 mV can become 3.1 mV at FF because the length and current-factor terms grow with overdrive.
     - Run the 40 seeds at all nine corners before release, and keep the worst FF and SS corners in CI beside TT, as the project's own rows.
     - Later, with the offset bench.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - fix
     - test or run
   * - M1
     - A timing bench with a running CLKA. CLKA rises at 5 ns, P2 turns back on and the X nodes dump about 4 fC into each output.
     - Hold CLKA and RST low through the window.
     - Later: ``timing`` bench.
   * - M2
     - A capbank without a ring fails the layout check, and a MIM inside PWell block extracts as cap_rfcmim.
     - Ring the switch row, keep PWell block out, show cap_cmim in LVS.
     - The sign-off of every listed capbank: the switches sit inside one p+ ring, no PWell block is drawn, LVS finds cap_cmim devices, and the layout check passes.
   * - M3
     - The offset budget left out length mismatch, factuo and the P2 cut-off, about 2.5 mV in all at the probe sizes.
     - The wider devices of R3 bring it to about 2.1 mV. Only a longer L reduces the length term.
     - Later: sizing test and the ``offset`` bench.
   * - M4
     - Energy of about 0.9 to 0.95 pJ at ff_85 once buffers, headers and bank gates count.
     - Target 0.85 pJ at ff_85, CD near 180 fF.
     - Later: ``energy`` bench.
   * - M5
     - Units with a Metal5 island each put the two banks at about 2600 µm².
     - Units of one bit share their plate where the bank is built with ``shield=0``. Such a bank misses its step rows (D3), so the generator also draws a plate for every unit inside a VSS grid (``shield=1``), which costs area.
     - The 7-bit plain bank takes 1368 µm² with shared plates and 2171 µm² shielded, and the shielded fractional bank 1281 µm² (sign-off areas). Later: area row.
   * - M6
     - The DLL at the SS lock point sits near the VCTRL rail, and a line without a current floor stops at the slowest setting.
     - Replica bias keeps VCTRL off the rails, wide-swing pump, current floor.
     - Later: lock bench at SS and the range benches.
   * - M7
     - Pull-in from the fast rail is 5 to 25 times slower than the loop gain at lock suggests.
     - Size the pump current from the large-signal pull-in at the worst corner.
     - Later: lock_time row.
   * - D1
     - Dummies with the gate on the off rail and both diffusions on one net extract as devices with two nets. The sign-off LVS drops only devices whose drain, gate and source share one net, so such dummies fail LVS against a schematic of active devices.
     - The dummy's gate is strapped in Metal1 to its own diffusion. It stays off (Vgs = 0 for either type), and its gate loads the drain it sits on, equally on both sides of a pair.
     - LVS of every listed primitive in signoff/primitives.toml, and the dummy rule of the layout check.
   * - D2
     - Both rows of the matched pair drawn gates up put a GA track beside the other row's source track, while the outer GB track faced the ring. GA carried 0.25 to 0.85 fF more than GB on the first five pairs, extracted at commit 5cc3e92. On the amplifier's floating inputs (500 fF of coarse DAC) 0.25 fF and a 0.5 V step of the common source give about 0.25 mV, half the offset_systematic row.
     - The lower row is drawn mirrored, strips facing strips, so each gate has one track beside its own Activ and one at the ring, and the source tracks of the two rows face each other.
     - The balance rows of GA against GB, with the drains' 0.2 fF limit, on every listed pair.
   * - D3
     - A bank whose bits share their plates. A unit's bottom-plate parasitic follows its share of the plate's edge, 0.67 fF to VSS for bit 0 against 0.26 fF for bit 6, and a floating unit removes Cu² / (Cu + Cp). Bits then remove different amounts per unit, and the carries to codes 64 and 112 step by -0.6 and 2.1 LSB at tt_27. Wider gaps between the plates of two bits and dummies farther out did not close it.
     - A plate for every unit inside a VSS Metal5 grid, so every unit has the same parasitic whatever its neighbours' codes. The grounded MIM of a fractional slice is sized as (fraction - 1) (Cu + Cp) from a fit of the shielded slice's parasitic. The shared bank stays in the library for its area, with its step rows out of reach.
     - The capbank rows on the plain, fractional and coupled shielded banks at nine corners, the shared bank's rows with three recorded attempts, and the fraction test of the generator.
   * - D4
     - The balance measurement summed the diffusions as Magic writes them. The kit recomputes a device written with as=0 from its width and ignores the written ad and pd. Magic puts one drain's end strip on such a dummy and the other drain's on the dummy that carries the net's area, so on three listed pairs the drains differ by 0.21 to 0.36 fF in every simulation while the written values agree within 0.01 fF.
     - The measurement follows the kit's rule and runs as own rows of the primitives' sign-off, so an unmet pair stands in signoff/pending. The layout is not changed yet. The residue amplifier must draw its pairs so that both drains get the same kind of dummy strip, or count the difference.
     - Balance tests against the kit's formulas and an ngspice AC run on the same netlist, and the balance rows of every listed pair.
