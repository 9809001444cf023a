Design review
=============

The architecture of the first release was reviewed before any design work by reviewers who had only the specification and the architecture. Each finding R1 to R9 and M1 to M7 came with a failing case, and the architecture was fixed before design started. A second reading of the architecture and the specification added S1 to S4, found by reasoning with nothing simulated. D1 to D4 came up while the primitives were drawn, and A1 to A4 while the residue amplifier was sized and its schematic simulated. L1 to L4 come from the layout review, which read the sized schematic before the amplifier's layout was drawn, L5 to L12 came up while it was drawn and extracted, L13 to L15 while its rows were brought onto the extracted netlist, and L16 from the converter's timing.

Severity is *serious* where the case breaks a binding row or the function, and *minor* where it costs margin, time or a stretch row. A test or run marked *later* belongs to a part that is not built yet, and its row stays in signoff/pending until the run exists. Figures of the amplifier come from the sizing report (Residue amplifier sizing, written by ``make sizing``) and, where a row says extracted, from ``signoff run signoff/residue_amp.toml -j 4`` of 2026-12-21 on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 29 29

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - serious
     - Calibration that decides on the 7-bit readout at ±12.5 mV. Every gain from 3.9375 up reads codes 127 and 0, so the search settles up to 1.56 % low against the 0.75 % row.
     - ``insetcells.calibrate`` searches on the unquantized span of the differential outputs, so the offset cancels. It keeps the nearer of the two boundary codes, prints the code, the gain and the error, and exits normally with ``bracketed = 0`` when no code brackets 4.0. The readout is printed and never decides.
     - Calibration tests: a block at 3.95 reads -1.25 % both at an end code and as a bracket pick, an offset of ±3 mV leaves the code unchanged, unequal neighbours are picked in both orders, and a missing code, a NaN or a span that does not rise fails. The ``gain`` bench reaches 4.0 at nine corners on the schematic with errors of 0.02 to 0.33 %, and on the extracted netlist with errors of 0.10 to 0.57 %.
   * - R2
     - serious
     - Bank of plain 2.5 fF units at a CD of 182 fF. One code moves the gain by 1.3 %, and the carry from 63 to 64 can step by 2.2 %.
     - Bit k is built from 2^k identical slices. The amplifier uses the quarter-unit shielded bank, and the sizing computes the capacitance of every code from the extracted plate parasitic and sheet of the bank, picks the unit whose mean step stays within 0.45 % of CD at every corner (0.40 % at 1.24 µm), and predicts the error of the nearer code at each corner.
     - Capbank rows of the primitives' sign-off (every carry at most 1.5 LSB on the extracted fractional bank). Sizing tests of the bank's capacitance against hand values. The sizing predicts 0.01 to 0.12 % for the extracted bank, and the ``gain`` bench read 0.10 to 0.57 % on the extracted block.
   * - R3
     - serious
     - Amplification time at SS with a gain of 4.0. The probe devices need about 3.7 ns once the wcs load, the CLKA buffer and the P2 turn-off tail are counted.
     - The sizing scales the P3 branch until its model meets 2.4 ns at ss_27 with the gain at 4.0. The model starts the core at the CLKA buffer's delay and counts the tail that P2's drain overlap couples into the output (A2).
     - The sizing predicts 2.62, 2.66 and 2.74 ns at ss_0, ss_27 and ss_85 for the extracted block with the routing that it reads from the block's extraction, and 2.37 to 2.49 ns for the pre-layout netlist. The sizing tests hold the prediction at ss_27 to the ``timing`` bench at the same code within 20 %, on the pre-layout netlist and on a fresh extraction (2.66 against 2.67 ns). The sign-off run of 2026-12-21 read 2.73, 2.77 and 2.81 ns on the extracted block. At 1.14 V the block misses the row (L13).
   * - R4
     - serious
     - P3 narrowed to a quarter keeps its gm/I, so the common-mode shift at the calibrated code can fall and the planted fault escape the cm_shift row.
     - The sizing computes the shift with P3 at a quarter at the code calibration would pick. With the fault the gain falls to 1.9 to 2.2 at code 0, so calibration stops at code 0, and there the model's shift is 5.3 to 6.6 mV, under the 20 mV row. A second fault entry holds the patch to the gain row. Nothing is weakened to catch it.
     - The fault ran on the schematic at nine corners at the 100 MHz timing, with the ``gain`` and ``cm`` benches. The gain fell to 1.91 to 2.22 at code 0 (error 44 to 52 %), so the entry held to gain_error catches it. The common-mode shift there was 4.9 to 8.8 mV, under the 20 mV row, so the entry held to cm_shift does not, as R4 expected. That entry stays in signoff/pending with this analysis, and neither P3 nor the bench was changed. On the extracted block the gain fell to 1.96 to 2.24 at code 0 (error 44 to 51 %) and the shift there was 7.3 to 10.5 mV.
   * - R5
     - serious
     - DLL reset released 4.5 ns after a rising reference edge. The detector pairs each reference edge with the next cycle's tap edge and holds VCTRL at the fast rail.
     - Arm each detector's reference input only after the first last-tap edge that follows the release.
     - Later: lock bench with releases at 0.5, 2.5, 4.5 and 7.5 ns at every corner.
   * - R6
     - serious
     - A single detector on the falling reference edge with a 49 % duty reference locks 100 ps off.
     - Two detectors on edges of the same direction into one charge pump.
     - Later: lock_error_duty row at 45 % and 55 % duty.
   * - R7
     - serious
     - A single ABBA row puts both outer strips and both dummies on the drain of A, about 5 fF more on D+ and 2.7 mV of systematic offset.
     - Cross-coupled quad in two rows, each drain with one outer strip and one dummy in each row.
     - Balance rows of the primitives' sign-off on every listed pair. Three pairs miss by 0.21 to 0.36 fF through Magic's dummy diffusions (D4) and stand in signoff/pending. In the sign-off run of 2026-12-21 the extracted amplifier's balance rows hold D, X, OUT and the inputs within 0.031 fF, and its systematic offset is -0.13 to -0.20 mV at the nine corners.
   * - R8
     - serious
     - One Verilog-A parameter set for nine corners misses the time by more than 10 % at SS and FF, and a model fitted to the extracted runs agrees by construction.
     - Per-corner parameters from the sizing code, compared at points not used to set them.
     - Later: ``model`` bench at nine corners, test with the model's time doubled.
   * - R9
     - serious
     - About 5500 amplifications in 3600 core-seconds, and no extracted transient timed yet.
     - Calibration starts from the code the sizing predicts and takes a secant step from the measured slope (A3). The benches of a corner share one calibration, the offset samples run at the predicted code, and every bench puts all its inputs and codes into one transient. The step control of the benches is 1.5 times faster than a fixed 10 ps step and closer to a 2.5 ps run.
     - One amplification of the schematic takes about 2.5 s of one thread at tt_27 with the benches' step control, and each transient adds about 2 s. One period of the extracted block took 3.3 to 3.5 s behind its warm-up, and each further period about 1.8 s, 1.5 times the schematic's (one transient at tt_27 timed on 2026-12-21 on a shared machine). The offset of a sample now comes from one transient, interpolated between -12.5 and +12.5 mV, and its 40 samples share the calibration of their corner without mismatch. The rows on the extracted netlist take 103 transients (gain 24, linearity 9, cm 9, offset 49, timing 3, energy 9). In the CI run of 2026-12-21 on two cores at commit 2ead285 the amplifier's spec took 638 s and its faults 205 s. The closing note of each amplifier issue gives the CI time.
   * - S1
     - serious
     - Error figures with only a maximum pass however far low they are. A bank that reaches only 3.4 at SS prints -15 %, and the same holds for a DLL locked at 4.5 ns and a model with half the real time.
     - ``gain.error_pct`` is the absolute value and ``gain.error_signed_pct`` the signed one. The model and lock benches will print theirs the same way.
     - The calibration test at 3.95 reads error_pct 1.25, just past the row on the low side. Later: model and lock benches.
   * - S2
     - serious
     - No DLL tap is assigned to CLKA, SMP and RST. A window from rising tap 7 to falling tap 4 shrinks from 3.125 ns to 2.625 ns at 45 % duty.
     - A tap table with both ends of the window on edges of one direction, checked at 45 % and 55 % duty.
     - Later, with the DLL schematic and its lock bench.
   * - S3
     - serious
     - Benches that drive INP and INN from voltage sources never see the kickback of P1 and P3 into the floating coarse DAC.
     - The amplifier's testbench precharges 500 fF per side through switches that open 0.3 ns before CLKA falls, so the inputs float while the block amplifies. The sizing model carries the same kickback.
     - Every amplifier bench. In a probe of an earlier sizing at tt_27 the input common mode rose by about 40 mV as the headers turned on and by 95 mV over the amplification.
   * - S4
     - serious
     - The offset sigma binds at FF and SS, where I/gm is larger, but mismatch runs only at the typical corners.
     - The 40 seeds also run at the worst FF and SS corners as the project's own rows, and at all nine corners before a release.
     - Own rows ``offset_ff`` at ff_85 and ``offset_ss`` at ss_85, 40 seeds each on the extracted block in CI: 1.86 and 1.56 mV in the sign-off run of 2026-12-21. A 40-seed run at every FF and SS corner chose the two (``signoff sim signoff/residue_amp.toml offset --corner ff_0,ff_27,ff_85,ss_0,ss_27,ss_85 --samples 40``, 1.63 to 2.15 mV on that morning's layout), and 200 seeds at ff_85 on the extracted block read 2.20 mV.
   * - M1
     - minor
     - A timing bench with a running CLKA. CLKA rises at 5 ns, P2 turns back on and the X nodes dump about 4 fC into each output.
     - Hold CLKA and RST low through the window.
     - The ``timing`` bench holds SMP high and CLKA and RST low for 12 ns after the falling CLKA.
   * - M2
     - minor
     - A capbank without a ring fails the layout check, and a MIM inside PWell block extracts as cap_rfcmim.
     - Ring the switch row, keep PWell block out, show cap_cmim in LVS.
     - Sign-off of every listed capbank.
   * - M3
     - minor
     - The offset budget left out length mismatch, factuo and the P2 cut-off, about 2.5 mV in all at the probe sizes.
     - P1 and P3 are 0.3 µm long, so the 2 nm length spread is 0.67 % of their current. The sizing predicts sigma from every threshold, current-factor and length term of P1, P3 and P2 through the model.
     - The sizing predicts 1.84 to 2.08 mV at tt_0, tt_27, ff_85 and ss_85, with P1 giving 1.35 to 1.42 mV, P2 1.04 to 1.32 mV and P3 0.69 to 0.76 mV. The ``offset`` bench runs 40 seeds at the three TT corners in CI (results in the amplifier's design note).
   * - M4
     - minor
     - Energy of about 0.9 to 0.95 pJ at ff_85 once buffers, headers and bank gates count.
     - The sized core needs only 84 to 105 fF on D, well below the 180 fF of the architecture's probe.
     - The sizing predicts 0.57 to 0.64 pJ with the clock nets and bank gates, and the sizing test holds the prediction at ff_85 to the ``energy`` bench at the same code within 20 %. ``energy`` bench at nine corners (results in the amplifier's design note).
   * - M5
     - minor
     - Units with a Metal5 island each put the two banks at about 2600 µm².
     - Units of one bit can share their plate (``shield=0``), but such a bank misses its step rows (D3). The amplifier uses shielded banks, which cost area.
     - The shielded quarter-unit bank takes 1281 µm² (primitives' sign-off). Later: area row.
   * - M6
     - minor
     - The DLL at the SS lock point sits near the VCTRL rail, and a line without a current floor stops at the slowest setting.
     - Replica bias keeps VCTRL off the rails, wide-swing pump, current floor.
     - Later: lock bench at SS and the range benches.
   * - M7
     - minor
     - Pull-in from the fast rail is 5 to 25 times slower than the loop gain at lock suggests.
     - Size the pump current from the large-signal pull-in at the worst corner.
     - Later: lock_time row.
   * - D1
     - serious
     - Dummies with the gate on the off rail extract as devices with two nets, which LVS keeps against a schematic of active devices.
     - The dummy's gate is strapped to its own diffusion.
     - LVS of every listed primitive, and the dummy rule of the layout check.
   * - D2
     - minor
     - Both rows of the matched pair drawn gates up put GA beside the other row's source track. GA carried 0.25 to 0.85 fF more than GB, which on the 500 fF coarse DAC is about 0.25 mV.
     - The lower row is drawn mirrored, so each gate has one track beside its own Activ and one at the ring.
     - Balance rows of GA against GB on every listed pair.
   * - D3
     - serious
     - A bank whose bits share their plates. A unit's parasitic follows its share of the plate's edge, so bits remove different amounts per unit and carries step by -0.6 and 2.1 LSB.
     - A plate for every unit inside a VSS Metal5 grid. The shared bank stays for its area with its step rows out of reach.
     - Capbank rows at nine corners and the shared bank's three recorded attempts.
   * - D4
     - minor
     - The kit recomputes a device written with as=0 and ignores the written ad and pd, so on three pairs the extracted drains differ by 0.21 to 0.36 fF in every simulation.
     - The balance measurement follows the kit's rule as an own sign-off row. The amplifier's layout must give both drains the same kind of dummy strip, or count the difference.
     - Balance rows of every listed pair. The amplifier's pairs end their rows in the common source, so no dummy sits on a drain (L7), and its balance rows hold D, X, OUT and the inputs within 0.07 fF.
   * - A1
     - serious
     - The shielded bank's TopMetal1 sheet adds 28 fF to D after extraction, which its schematic does not have. Sized to centre the schematic's window, no code of the extracted bank reached down to 4.0 at eight corners. Sized without the sheet to centre the extracted window, a probe read 3.80 at code 0 on the schematic at ff_85.
     - The sizing centres the extracted window, with 5 % below and 12 % above each corner's need as a guard band for the model's error. The schematic holds only the devices that the layout draws. A pre-layout netlist of the same subcircuit adds a 4.3 µm cap_cmim on each D in place of the sheet (fit of five extracted banks), and only the sizing tests on the schematic read it (L4).
     - Sizing tests of the bank's capacitance. Calibration brackets 4.0 at nine corners on the pre-layout netlist and on the extracted one, at codes 35 to 100 in the sign-off run of 2026-12-21. The sizing, which reads the block's routing from its extraction, predicts 62 to 106, and the calibration searches from there.
   * - A2
     - serious
     - P2's gate to drain overlap keeps coupling D into the output after P2 turns off. The differential output crept by about 1 mV per ns until both D nodes reached VDD, and the first sizes (P2 5.3 µm wide) settled in 3.18 ns at ss_27 against the 3 ns row.
     - P2 is sized in strong inversion (gm/ID of 7, 2 µm), and the sizing model carries the coupling, so the P3 branch is sized against the real tail.
     - The model's settling at the first sizes was 3.26 ns against 3.18 ns simulated. The ``timing`` bench read 2.92 to 2.97 ns on the extracted block at SS.
   * - A3
     - minor
     - Calibration that widens its window step by step took 3 to 6 measurements of three codes from the predicted code, about 20 s each on the schematic, for every bench and corner.
     - The first measurement takes the two codes 6 away on each side of the predicted one, so its slope spans more than the uneven steps of the fractional bits. The search then measures the two codes around the point where that slope crosses 4.0 or, once two codes bracket 4.0, around the point interpolated between them. Each measurement holds two codes, four amplifications behind one warm-up. Widening remains where a step lands next to a measured code.
     - Calibration tests of the secant step, of the interpolation, of a curved bank and of the count of measurements. Over every predicted code and boundary of a linear bank the search takes 2 measurements in 97 % of the cases and at most 3.
   * - A4
     - minor
     - The model that sizes the amplifier reads the output common mode 8 % high and the shift for ±50 mV of input common mode 27 % low at tt_27. The shift is the small residue of the input common mode acting on I1, I3 and the cut-off level of D in opposite senses, so a few percent of error in the currents moves it by more than 20 %.
     - None in the model. The guard band of A1 covers its error on the gain, and the common-mode row is judged by the ``cm`` bench, which reads 4.0 to 9.0 mV on the schematic.
     - The sizing test of the predicted shift against the bench at tt_27 is kept as an expected failure. The test of the predicted gain passes (4.00 against 4.13 at the predicted code).
   * - L1
     - serious
     - Layout coupling on D. The P1-sized pair extracts 2.67 fF drain to drain, 2.74 fF drain to source and 1.03 fF gate to drain. With these and 2 fF of dummy junction on D at ss_85, calibration moved from code 55 to 34 and t_amp rose from 2.69 to 2.91 ns, and 0.3 fF from D to Y gives 3.03 ns. D to OUT coupling of 1.0 fF per side alone gives 3.10 ns. The balance rows pass all of it, because it is symmetric.
     - The sizing reads the extracted coupling of the two pair cells it places (``python -m insetcells.blocks.residue_amp.coupling`` writes the table) with 0.3 fF from D to Y and 0.3 fF from D to OUT on each side, and sizes for 2.4 ns at ss_27 with them. D runs alone on the lowest track of the channel, two tracks below X and seven below Y and OUT, and D+ meets D- only end to end on that track. Inside the pair cell each drain's track runs beside the other drain's, so the drains are not shielded there.
     - The extracted block gives C(D+,D-) 3.13 fF, C(D,Y) 0.32 fF and C(D,OUT) 0.11 fF on each side (``balance_residue_amp`` bench) and amp_time 2.73 to 2.81 ns at SS in the sign-off run of 2026-12-21. Copies of its netlist at ss_85 read 0.18 ns less without D's coupling into Y and OUT, 0.21 ns less without the wiring of CK, CKB and CLKA, and 0.11 ns less without that of T1 and T3 (``bench timing --netlist``, each calibrated again).
   * - L2
     - serious
     - The P3 quarter-width fault cannot be drawn. The patch set P3 to 1.635 µm, whose fingers are off the 5 nm grid for every count that the pair generator accepts, so the patched copy would not build and the gain entry would stop catching.
     - Pair devices get a count of fingers that is a multiple of four, each finger a whole number of 20 nm. P3 is 4 fingers of 2.08 µm, and the patch sets it to 2.08 µm, fingers of 0.52 µm.
     - The layout test draws the quarter-width P3. Both P3 entries ran on the extracted block in the sign-off run of 2026-12-21. The gain falls to 1.95 to 2.23 and the gain entry catches the fault, while the cm_shift entry reads 6.8 to 10.2 mV and misses (R4).
   * - L3
     - serious
     - P2 of each side has source and bulk on its own X node, so the pair generator's common source would short X+ to X-. Tying their wells to VDD instead moved ss_85 from 2.69 to 2.81 ns and cm_shift from 6.5 to 8.1 mV.
     - P2 is two devices, each in its own NWell with an n+ ring tied to its X, the P side drawn as the mirror image of the N side.
     - LVS of the block with pins and sizes in the sign-off run of 2026-12-21 on the extracted netlist.
   * - L4
     - serious
     - Removing the stand-in MIM from the cell breaks the sizing tests (1.72 ns at ss_27 and gain 3.04 at tt_27 against 2.41 ns and 4.00), and putting it in the shared testbench adds 28.6 fF on top of the real sheet in the extracted runs.
     - The cell holds only drawn devices. The stand-in lives only in the pre-layout netlist (build/netlist/residue_amp_prelayout.spice, written with the schematic), which the sizing tests read, and the testbench never includes it.
     - Tests of the pre-layout netlist: the stand-ins sit on DP and DN only, and neither the cell nor the testbench has one. The sizing tests pass on it.
   * - L5
     - serious
     - The bank's TOP sheet lies inside a TopMetal1 frame on VSS. The first layout took D out of the bank on TopMetal1 from the frame, which joined D+ and D- to VSS. LVS reported P2's gates and P1's drains on VSS and the 35 top plates of each bank on a net of their own.
     - D leaves the sheet through TopVia2 and a TopMetal2 strap over the frame, and comes down through TopVia2, TopVia1 and Via4 to its Metal4 track above the bank. The layout finds the sheet by the bank's TOP label and refuses a bank without one.
     - LVS of the block in the sign-off run of 2026-12-21 on the extracted netlist.
   * - L6
     - serious
     - Magic writes a net's whole diffusion onto the first dummy it meets on the net (D4). With a dummy at each end of P2, the record of X+ landed on a P3 dummy, whose bulk is T3, and that of X- on a P2 dummy, whose bulk is X- itself. As the kit simulates them, X+ and X- differed by 10.5 fF (``balance_residue_amp`` bench on the layout before the fix).
     - P2 has no dummies, so every dummy on X is one of P3's on both sides.
     - ``balance_x`` row: 0.03 fF.
   * - L7
     - serious
     - With an odd count of fingers in a row, each drain of P1 carries a dummy at opposite ends of the two rows. In the block Magic gave the as=0 record to the outer strip's dummy on D+ and to the inner strip's on D-, and the kit recomputes such a device from w, so D+ and D- differed by 0.37 fF (``balance_residue_amp`` bench on the layout before the fix).
     - The pair generator also draws an even count of fingers in a row. The row then ends in the common source, the dummies sit on it, and no drain touches a dummy. The sizing gives P1 and P3 such counts, and four pairs of this kind are in the primitives' sign-off, the amplifier's two among them.
     - ``balance_d`` row: 0.0001 fF. The drains of the four even pairs agree within 0.00001 fF (primitives' balance rows).
   * - L8
     - minor
     - INN's columns pass under INP's track on their way to their own, which shields part of INP from the substrate. The inputs differed by 0.35 fF (``balance_residue_amp`` bench on the layout before the fix).
     - INP's columns run on two tracks past their own.
     - ``balance_in`` row: 0.065 fF.
   * - L9
     - minor
     - A sizing pass gave P3 as many fingers as P1. P3's columns, which run up through P1's pair, then fell on P1's own.
     - The sizing gives P3 four fingers fewer than P1, and the layout refuses a P3 whose columns would meet P1's.
     - Layout tests of a P3 as wide as P1 (refused) and of a wider P1 (drawn).
   * - L10
     - minor
     - A Via1 at the corner of the bank's ring breaks V1.c1, which wants an endcap where Metal1 turns a corner.
     - The bank's VSS tie sits 0.6 µm up the side of the ring.
     - DRC of the block in the sign-off run of 2026-12-21 on the extracted netlist.
   * - L11
     - minor
     - Magic extracts no NWell junction. The wells of T1, T3, XP and XN carry 25, 23, 13 and 13 fF while the block amplifies (the kit's ddnwpsub data), which no extracted netlist holds.
     - None for the rows. Added in one run, the junctions moved amp_time at ss_27 by 13 ps, the systematic offset by 0.03 mV and the common-mode shift from 3.3 to 1.7 mV, and raised the gain at a fixed code by 2.6 %, which calibration takes up.
     - The well study of the design note (``python -m insetcells.blocks.residue_amp.wells`` and the bench command lines at ss_27 and tt_27).
   * - L12
     - serious
     - The first layout took 1.42 to 1.62 pJ a period against the 1 pJ row. The routing of the clock buffers and bank gates added about 0.9 pJ: each SW net carried 65 to 96 fF, of which 4 to 11 fF lie inside each bank, CKB 102 fF, and CK, SM, RS, SMB and RSB 37 to 57 fF, most of it between neighbouring tracks and columns.
     - Open after three recorded attempts (doc/attempts). One set of bank gates beside the buffers, spaced clock and gate tracks and joins under the gates' own columns brought the block to 1.14 to 1.22 pJ. With the gates' nets cut to the banks' own wiring the block would still take 0.98 to 1.02 pJ, and only about a third of today's logic wiring gives 0.85 to 0.99 pJ (copies of the extracted netlist, energy attempt 3).
     - ``energy`` and ``energy_supply`` rows, in signoff/pending with their figures.
   * - L13
     - serious
     - At 1.14 V the extracted block takes 3.37 to 3.42 ns at SS, and 2.26 to 2.42 ns at 1.26 V. P1's and P3's overdrive falls with VDD at the fixed 0.45 V input common mode.
     - Open. The block needs about 2.45 ns at 1.2 V, the budget's target, to hold 3 ns at 1.14 V, and the sizing for it costs energy (energy attempt 3).
     - ``amp_time_supply`` row, in signoff/pending with its figure.
   * - L14
     - minor
     - A joining column placed 0.1 µm from a column of its own net put two Via3 cuts into one 0.29 µm shape, which V3.a refuses.
     - A joining column keeps clear of its own net's columns unless it lies on one.
     - Layout tests of a join beside and on its net's column. DRC of the block in the sign-off run of 2026-12-21.
   * - L15
     - serious
     - With SMP low while RST is high, X and Y float at about 0.9 V through the reset, and at tt_27 the output common mode rises by 88 mV (pre-layout) and 120 mV (extracted) and the gain moves by 2.7 % and -1.7 %.
     - The design note's interface table makes SMP high through every RST pulse a rule for the converter's timing.
     - ``python -m insetcells.blocks.residue_amp.interface`` at tt_27 on both netlists (design note, interface timing).
   * - L16
     - serious
     - RST low long before CLKA falls lets X's leftover charge leak through P2 onto the floating outputs, so the first amplification reads off.
     - Timing rule: RST falls at most 0.5 ns before CLKA.
     - None. Benches wait 0.5 ns.
