Primitives
==========

The primitives are drawn by our own generators on klayout.db. No kit PCell is called and no kit cell is copied. The rule values live in ``insetcells/tech.py``, each named after its rule in the SG13G2 Layout Rules document.

Every length of a parameter set is checked once, when the set is made. A value off the 5 nm grid, out of the generator's bounds or of the wrong type is refused with an error that names the parameter. Values within 1 pm of a grid point (``0.1 * 3``) are taken as that point. The cell's name, the layout and the schematic are all derived from the checked values, and every parameter that changes the layout appears in the name, so ``insetcells.cells.from_name`` reads any name back into its parameter set. The build refuses a list that holds two cells of one name.

MOS rows
--------

A row is one Activ strip with n gates and n + 1 diffusion strips, so neighbouring fingers share their diffusion. Every strip carries a full contact column and a 0.21 µm Metal1 strap, wide enough for a Via1. The gates are contacted above the Activ through a poly head of at least 0.30 µm, and the straps run below it. Each net of a row gets its own Metal2 track, gate tracks above and strip tracks below, so the cell that places the row only has to join tracks. A row can also be drawn mirrored about the middle of its Activ, gates below and strips above.

- The outer strips are 0.34 µm and the inner ones 0.38 µm (Cnt.c, Cnt.a and Cnt.f), so the gate pitch is L + 0.38 µm.
- Finger widths run from 0.30 µm (one contact) to 10 µm and gate lengths from 0.13 µm to 10 µm. A gate longer than the head carries a head as long as the gate, with a contact row across it.
- The poly head and the gate via are centred on a grid point. For a length that is an odd multiple of 5 nm that point lies 2.5 nm left of the gate's centre, and the head still covers the whole gate.
- Dummy fingers sit at the ends of a row. The gate of each dummy is strapped in Metal1 to its own diffusion, so drain, gate and source are one net. The dummy is off at Vgs = 0 for either type, and sign-off LVS drops it as a shorted device. The architecture put the dummy gate on the off rail. That leaves a device with two nets, which LVS keeps, so we changed it (design review D1).
- Poly contacts are drawn at the top end only. Contacts at both ends are not built yet.

Guard rings
-----------

A ring is a closed frame of tap Activ around an inner box, from 0.30 µm to 1.5 µm wide. The p+ ring carries pSD and ties the substrate to VSS. The n+ ring sits in NWell, which covers the ring and everything inside it with 0.24 µm to spare (NW.e), and ties the well to VDD. The ring's inner edge is the box that the caller passes, so the caller keeps its own clearance (0.40 µm in our cells).

A ring carries as many contact rows as its width holds at the Cnt.b pitch of 0.34 µm: one below 0.64 µm, two from 0.64 µm, three from 0.98 µm and four from 1.32 µm. The 1.5 µm limit keeps the array at four rows, below the wider Cnt.b1 spacing of arrays with more than four rows. The horizontal rows run through the corners with the same inset from the outer edge as from the sides, and the Metal1 frame covers the whole array with 0.05 µm to spare, so its width and conductance grow with the ring's width.

The bare ring, ``GuardRing``, is drawn into a designer's own layout around a box of at least 1 µm. The sign-off LVS needs a device in every cell, so a bare ring alone is not in the sign-off list and no CI run checks it alone. Rings are signed off as ``ringmos`` cells, which draw the same ring, a ring around a 1 µm / 0.13 µm two-finger transistor of the ring's kind. Such a cell refuses an inner box too small for the transistor (4.32 µm x 3.345 µm for a p ring) and one over 30 µm, where the transistor would sit more than 20 µm from its tie (LU.a and LU.b).

Matched pair
------------

The pair is a cross-coupled quad in two rows. The upper row holds dummy, A, common source, B, dummy, and the lower row the mirror. With k fingers per side and row (k from 1 to 15), each side has 2k fingers, and each row end carries one to four dummies. With an odd k each drain owns one outer strip and one dummy in each row. With an even k each row begins and ends in the common source, the dummies sit on it, and every drain strip lies between two gates of its own side, so no drain touches a dummy. The residue amplifier uses even pairs, because Magic writes the diffusion of a drain's dummies in a way that the kit reads differently on the two drains (design review D4 and L7).

The lower row is the upper one mirrored about the gap between them, with A and B swapped, so the strips of the two rows face each other and the gates face the ring. Each gate then has one Metal2 track beside its own Activ and one at the ring, each drain has one track beside its strips and one between the other drain and the source, and the source tracks of the two rows lie next to each other. Each drain and gate track runs from its Metal3 column to the far edge of the rows, and the columns of A and B span the same height. Both rows drawn gates up, as in the first layout, put a GA track beside the other row's source track (design review D2).

.. list-table:: Ports of the matched pair
   :header-rows: 1

   * - port
     - metal
     - function
   * - ``DA``, ``DB``
     - Metal3 column
     - drains of A and B
   * - ``GA``, ``GB``
     - Metal3 column
     - gates of A and B
   * - ``S``
     - Metal3 column at each side
     - common source
   * - ``VSS`` or ``VDD``
     - Metal1 ring
     - body and ring (VSS for NMOS, VDD for PMOS)

Each matched row carries a text label ``match`` on layer 250/0 at the centre of its Activ. The layout check reads it to find the rows whose end fingers must be dummies.

The balance of the two drains and of the two gates is held by own rows of the sign-off (see Benches and limits below).

Current-starved inverter
------------------------

The inverter (``csinv``) stacks four single-finger devices: the starving PMOS (gate VBP) above the inverter PMOS, and the inverter NMOS above the starving NMOS (gate VBN). Each device has its own width and length. The two PMOS sit in an n+ ring in NWell tied to VDD, and the two NMOS in a p+ ring tied to VSS below it. The NMOS rows are mirrored, so both pairs face the middle, where OUT runs. The series nodes join on Metal2, and no diffusion is shared, so any two widths can be drawn.

The two starving gates share one x and the two inverter gates another. VBP sits above VBN and IN is one straight Metal3 column between the starving and the inverter devices, which keeps the extracted IN to OUT coupling of the DLL's stage at 0.12 fF. VDD and VSS are Metal2 rails over the outer ring sides that reach the NWell edges, so stages placed side by side join their supplies. A row of 16 such stages passed the sign-off DRC in a run outside CI on 2026-12-20.

.. list-table:: Ports of the current-starved inverter
   :header-rows: 1

   * - port
     - metal
     - function
   * - ``IN``, ``OUT``
     - Metal3 column
     - input and output
   * - ``VBN``, ``VBP``
     - Metal3 column
     - gates of the starving NMOS and PMOS
   * - ``VDD``, ``VSS``
     - Metal2 rail
     - supplies and the two rings

MIM unit
--------

A unit (``mimcap``) is one cap_cmim: a MIM of w x l over a Metal5 bottom plate (MINUS) that encloses it by 0.6 µm (MIM.c), Vmim cuts of 0.42 µm at a pitch of 1.26 µm, 0.36 µm inside the MIM (MIM.d), and a TopMetal1 top plate (PLUS) 0.1 µm beyond the MIM, grown to 1.64 µm around a small one (TM1.a). No PWell block is drawn, so Magic extracts cap_cmim and not cap_rfcmim. The kit gives 1.5 fF/µm² and 0.04 fF/µm of perimeter. The smallest unit, 1.145 µm square (MIM.a and MIM.f), holds 2.15 fF, and the 11.5 µm unit that stands in for the fine SAR in the amplifier's benches holds 200.2 fF.

Capacitor bank
--------------

The bank (``capbank``) is a binary-weighted array of such units whose top plates form one TopMetal1 sheet, the bank's TOP node. Bit k is built from 2^k identical slices. A slice is a unit, a single-finger NMOS switch directly below it from its bottom plate to VSS, and the drain's via stack from Metal1 to Metal5. A switch gate high grounds the slice's bottom plate, and a gate low lets it float. A floating slice still leaves the unit in series with its bottom-plate parasitic Cp on TOP, so it removes Cu² / (Cu + Cp) and not the whole unit Cu.

The slices stand in rows. The bits of at least one full row fill whole rows, and the lowest row holds the low bits, a spare unit and any fractional slices, each bit with a Metal2 gate track to a Metal3 column at the left, which carries its port. Every row has a Metal1 VSS rail under its switches, and all switches sit inside one p+ ring. Dummy units surround the array beyond the 1.64 µm gap (TM1.b) between the TOP sheet and a VSS TopMetal1 sheet, 1 µm farther out than the gap needs. Their plates and their sheet are tied to VSS. The spare unit sits on VSS and adds one fixed unit to TOP. In a bank with a coupling MIM it carries the reset switch of the internal node instead.

The plates come in two kinds, chosen with ``shield``:

- ``shield=0``: the units of one bit share their Metal5 plate, and the plates of two bits stand 1.0 µm apart. This is the smaller bank (1368 µm² for seven bits of 1.24 µm units). A unit's parasitic then follows its share of its plate's edge, so bits remove different amounts per unit. The carries to codes 64 and 112 miss the step rows, and three recorded attempts did not close that (design review D3).
- ``shield=1``: every unit has a plate of its own, 0.24 µm inside a 0.2 µm VSS Metal5 grid that drops onto the rails, and the TOP sheet reaches over the grid's outer line. Every unit then sees the same parasitic whatever its neighbours' codes. The grid adds to Cp, so a floating unit removes about 55 % of Cu instead of about 78 %.

Two ways to a finer step than a unit are built in:

- ``fraction=2`` or ``4``: the low bits are built from fractional slices, whose bottom plate carries a grounded MIM Cg under the VSS sheet as well. A floating fractional slice removes Cu² / (Cu + Cg + Cp), so Cg = (fraction - 1) (Cu + Cp) makes it remove a half or a quarter of a plain slice. Cp comes from a fit of single-slice banks at tt_27 (2.20 fF shielded and 1.03 fF shared at a 1.24 µm unit and a 0.5 µm switch, plus 0.86 to 0.91 fF per µm of switch and 0.07 to 0.235 fF per µm of plate edge). With a quarter, bit 0 is one quarter slice, bit 1 two of them, and bit 2 one plain slice.
- ``coupling``: a coupling MIM of the given side sits between the array's sheet (then the internal node MID) and the TOP port, which is the coupling MIM's Metal5 plate. A change at MID reaches TOP scaled by (Cc / (Cc + Cm))², where Cm is the array's capacitance. An NMOS on the spare unit's plate (gate RST) discharges MID, which otherwise has no DC path.

.. list-table:: Ports of the capacitor bank
   :header-rows: 1

   * - port
     - metal
     - function
   * - ``TOP``
     - TopMetal1 sheet, or the coupling MIM's Metal5 plate
     - the bank's node
   * - ``SW0`` to ``SWn``
     - Metal3 column
     - switch gates of each bit, high grounds the bit's slices
   * - ``RST``
     - Metal3 column
     - with a coupling MIM, high discharges MID
   * - ``VSS``
     - Metal1 ring
     - switches, rails, VSS grid and dummies

The generator refuses a switch that would lie more than 19 µm from its ring (LU.b). No bank within the bounds comes near that, the widest reaching 13 µm.

Benches and limits
------------------

Each primitive has benches that run on its extracted netlist at the nine corners of the sign-off, as own rows of ``signoff/primitives.toml``. The limits and the analysis behind each are in the CACE datasheets under ``doc/datasheets/``, which ``make datasheets`` writes from the same circuits.

- Matched pair (``benches/diffpair_offset.sp``): a PMOS pair near P1 (``diffpair_p_w2_l0p3_f3_d2``, 0.45 V input common mode) and an NMOS pair (``diffpair_n_w2_l0p3_f3_d1``, 0.7 V), each with a 100 µA ideal tail and the drains held at one voltage. A secant search in the control script finds the gate difference that makes the drain currents equal. The offset sigma of 40 fixed seeds at the typical corner is held to 2.0 mV (PMOS) and 3.5 mV (NMOS), from a Pelgrom calculation with the length and current-factor terms and a 1.18 allowance for a 40-sample estimate. The offset without mismatch is held to ±0.02 mV, which one finger changed by 5 nm would exceed. Magic extracts each side as one device per finger, with its own random draws.
- Current-starved inverter (``benches/csinv_delay.sp``): a chain of ten DLL stages, with stages 3 to 8 measured by ``insetcells.measure.delay`` at 50 % of VDD. The fastest bias ties VBN to VDD and VBP to VSS. The slowest is the DLL replica's floor, 3.5 µA mirrored onto both starving devices. The stage is held to 150 ps at the fastest bias and to 450 to 800 ps at the floor, inside the 250 ps and the 406 to 937.5 ps that the DLL's range rows and its three half periods allow a stage.
- Capacitor bank (``insetcells.measure.capbank``): an ngspice deck steps every code and reads the capacitance at TOP from one AC point at 1 MHz. The reader gives the removal of every code, the mean step (the nominal LSB), the largest step onto a code whose lowest bit is clear (a carry) and the smallest step at any code. Every carry is held to 1.5 LSB, because the amplifier's operating code must not sit on a larger one, and every step to at least 0.5 LSB, so the calibration's successive approximation sees a bank that grows with the code. The mean step is held to a window from Cu² / (Cu + Cp) over the cap corners. The shared bank's step rows stand as out of reach, with the three attempts recorded in ``doc/attempts/``.
- Balance (``insetcells.checks.balance figures``): on every listed pair, the extracted capacitance of DA against DB and of GA against GB, as the kit simulates the netlist, each held to 0.2 fF. Three pairs miss on the drains by 0.21 to 0.36 fF (design review D4) and stand in signoff/pending.

A test runs the bank's reader on a two-bit bank of 10 µm kit MIMs written as a netlist and checks the removal of every code against the kit's 1.5 fF/µm² and 0.04 fF/µm within 2 %.

Views
-----

``insetcells.cells.write_views`` writes, for every cell, the GDS, the xschem schematic and symbol, the netlist that xschem writes from them, and a LEF view. The LEF is an abstract of class BLOCK in the GDS's own coordinates, with the cell's bounding box as its size, one pin for each labelled port on its pin shapes, and every other shape from Metal1 to TopMetal1 as an obstruction. ``make views`` copies the schematics, symbols and LEF views into ``xschem/`` and ``lef/``, and the sign-off's ``rebuilt`` check holds every committed view to the one just built.

CACE 2.13 runs the benches of the four primitives (the guard ring as the ringed transistor, with its on and off current) on the netlists that ``signoff extract`` writes. ``insetcells.datasheet`` stages each CACE project under ``build/cace/``, checks that every deck CACE ran is its template with the run's values filled in, runs a bench in plain batch ngspice where CACE fails on it, and writes each datasheet with the command, the date and, for every figure, the tool that produced it. CACE cannot read plain SPICE templates, so each template is wrapped in an xschem code block.

Signed-off cells
----------------

``signoff/primitives.toml`` lists 65 cells, which ``make build`` draws from ``insetcells.cells.PRIMITIVES``. A test holds the two lists equal.

.. list-table::
   :header-rows: 1

   * - group
     - cells
   * - pairs
     - five pairs at the first sizes, twelve spread over fingers of 0.3 µm to 3.3 µm, gates of 0.13 µm to 1 µm, one to five fingers and one to three dummies, two on odd 5 nm steps, four at the edges (a 10 µm gate, a 10 µm finger, and 15 fingers with 4 dummies of each type), and four with an even count of fingers (2 fingers of an NMOS, 14 fingers with 4 dummies, and the residue amplifier's P1 and P3)
   * - rings
     - eight ringed transistors with rings of 0.3 µm to 1.0 µm, and four at the edges (1.5 µm rings of each type, the smallest p box of 4.32 µm x 3.345 µm and an n ring around 30 µm x 30 µm)
   * - inverters
     - the DLL's stage (0.3/0.13 and 0.6/0.13 µm between starving devices of 0.6/0.5 and 1.5/0.5 µm), a larger stage, and eight at the edges and on odd steps
   * - MIM units
     - the smallest unit, the 11.5 µm load of the amplifier's benches and a 3 µm x 20 µm unit
   * - banks
     - 7-bit banks of 1.24 µm units with plain, quarter-unit and coupled (12 µm coupling MIM) low steps, all shielded, the 7-bit bank with shared plates, five banks at the edges (1, 3, 4 and 5 bits, units of 1.145 µm and 2 µm, switches of 0.35 µm and 1 µm, a 40 µm coupling MIM, the widest shielded bank), and four sizes that a probe of random sizes once found failing DRC

A bare ``guardring`` cell has no device and is not listed. ``signoff run signoff/primitives.toml`` at commit fd39e26 on 2026-12-20, outside CI on eight cores, passed drc, lvs, pex, lef, rebuilt and both faults on all 61 cells of that day, and 60 of the 65 bench rows. The five open rows are the shared bank's two step rows and the drains of three pairs. The areas below are its ``area_um2`` figures. The four even pairs were added on 2026-12-21. A run of that day with ``-j 3`` passed drc, lvs, pex and lef on all 65 cells and their balance rows, whose drains agree within 0.00001 fF and gates within 0.0035 fF, and left the same five rows open. Their areas come from that run.

.. list-table:: Areas of the listed cells
   :header-rows: 1

   * - cell
     - area (µm²)
   * - ``diffpair_n_w1_l0p13_f1_d1``
     - 63.0
   * - ``diffpair_n_w2_l0p3_f3_d1``
     - 113.7
   * - ``diffpair_n_w0p5_l1_f3_d1``
     - 124.2
   * - ``diffpair_p_w1p5_l0p13_f1_d1``
     - 77.6
   * - ``diffpair_p_w2_l0p3_f3_d2``
     - 137.9
   * - ``diffpair_n_w0p3_l0p13_f1_d1``
     - 52.8
   * - ``diffpair_p_w0p3_l0p5_f3_d2``
     - 110.6
   * - ``diffpair_n_w3p3_l0p13_f5_d1``
     - 150.6
   * - ``diffpair_p_w3p3_l1_f1_d3``
     - 228.2
   * - ``diffpair_n_w0p8_l0p2_f5_d3``
     - 119.5
   * - ``diffpair_p_w1p2_l0p15_f5_d1``
     - 113.7
   * - ``diffpair_n_w2p5_l0p5_f1_d2``
     - 122.6
   * - ``diffpair_p_w0p6_l0p8_f3_d1``
     - 124.6
   * - ``diffpair_n_w1p6_l0p35_f3_d3``
     - 137.7
   * - ``diffpair_p_w2p7_l0p25_f1_d2``
     - 117.8
   * - ``diffpair_n_w0p45_l1_f5_d2``
     - 184.7
   * - ``diffpair_p_w1_l0p65_f5_d3``
     - 200.3
   * - ``diffpair_n_w0p305_l0p135_f3_d1``
     - 67.9
   * - ``diffpair_p_w1p255_l0p185_f1_d2``
     - 86.7
   * - ``diffpair_n_w0p3_l10_f1_d1``
     - 337.4
   * - ``diffpair_p_w10_l0p13_f1_d1``
     - 209.2
   * - ``diffpair_n_w0p5_l0p13_f15_d4``
     - 187.7
   * - ``diffpair_p_w0p3_l0p13_f15_d4``
     - 191.4
   * - ``diffpair_n_w1_l0p13_f2_d1``
     - 71.8
   * - ``diffpair_p_w0p3_l0p13_f14_d4``
     - 183.6
   * - ``diffpair_p_w1p56_l0p3_f4_d1``
     - 126.9
   * - ``diffpair_p_w2p08_l0p3_f2_d1``
     - 109.4
   * - ``ringmos_p_6x4_w0p3``
     - 31.0
   * - ``ringmos_p_9x6_w0p5``
     - 71.0
   * - ``ringmos_n_7x5_w0p3``
     - 49.1
   * - ``ringmos_n_8x5_w0p5``
     - 61.4
   * - ``ringmos_p_12x8_w0p4``
     - 113.9
   * - ``ringmos_n_5p5x4p5_w0p7``
     - 47.1
   * - ``ringmos_p_20x10_w0p35``
     - 223.4
   * - ``ringmos_n_10x4p5_w1``
     - 87.1
   * - ``ringmos_p_7x5_w1p5``
     - 81.1
   * - ``ringmos_n_7x5_w1p5``
     - 88.9
   * - ``ringmos_p_4p32x3p345_w0p3``
     - 19.9
   * - ``ringmos_n_30x30_w0p3``
     - 966.0
   * - ``csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5``
     - 33.7
   * - ``csinv_n0p5x0p13_p1x0p13_sn1x0p5_sp2x0p5``
     - 37.4
   * - ``csinv_n0p3x0p13_p0p3x0p13_sn0p3x0p13_sp0p3x0p13``
     - 25.0
   * - ``csinv_n0p3x0p13_p0p6x0p13_sn0p6x2_sp1p5x2``
     - 45.9
   * - ``csinv_n5x0p13_p5x0p13_sn5x0p5_sp5x0p5``
     - 66.4
   * - ``csinv_n10x10_p10x10_sn10x10_sp10x10``
     - 612.2
   * - ``csinv_n0p305x0p135_p0p615x0p185_sn0p605x0p505_sp1p255x0p495``
     - 33.1
   * - ``csinv_n0p3x10_p0p3x10_sn10x0p13_sp10x0p13``
     - 355.2
   * - ``csinv_n10x0p13_p10x0p13_sn0p3x10_sp0p3x10``
     - 355.2
   * - ``csinv_n0p3x0p13_p10x3_sn4x0p13_sp0p3x1``
     - 150.5
   * - ``mimcap_w1p145_l1p145``
     - 5.5
   * - ``mimcap_w11p5_l11p5``
     - 161.3
   * - ``mimcap_w3_l20``
     - 89.0
   * - ``capbank_b7_u1p24_f1_s0p5_c0_sh``
     - 2171.3
   * - ``capbank_b7_u1p24_f4_s0p5_c0_sh``
     - 1281.2
   * - ``capbank_b7_u1p24_f1_s0p5_c12_sh``
     - 2737.4
   * - ``capbank_b7_u1p24_f1_s0p5_c0``
     - 1368.3
   * - ``capbank_b3_u1p24_f1_s0p5_c0_sh``
     - 396.7
   * - ``capbank_b4_u1p24_f2_s0p35_c0``
     - 374.6
   * - ``capbank_b1_u1p145_f1_s1_c0``
     - 182.0
   * - ``capbank_b5_u2_f2_s0p35_c40_sh``
     - 4046.6
   * - ``capbank_b7_u2_f1_s0p5_c0_sh``
     - 3226.0
   * - ``capbank_b7_u1p24_f1_s0p575_c0``
     - 1369.2
   * - ``capbank_b7_u1p155_f1_s0p5_c0``
     - 1287.7
   * - ``capbank_b7_u1p24_f4_s0p68_c0_sh``
     - 1300.1
   * - ``capbank_b7_u1p365_f4_s0p5_c0_sh``
     - 1361.9

Probes outside CI, with fixed seeds, built sizes that are not in the list and ran them through the sign-off's drc, lvs and pex and the layout check. A probe of 40 banks and 8 MIM units (seed 20261221) found two faults in the bank generator, both fixed: rows lost 5 nm of M1.b where (unit - switch) / 2 fell on a half grid step, and a fractional plate ran 0.24 µm beside a VSS grid block wider than 5 µm (M5.f). Four of its failing sizes are now in the list. After the fixes the same 48 sizes, 60 more banks (seed 20261222) and 12 chosen edge banks all passed drc, lvs, pex and the layout check.
