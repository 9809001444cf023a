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

The pair is a cross-coupled quad in two rows. The upper row holds dummy, A, common source, B, dummy, and the lower row the mirror. With k fingers per side and row (k odd from 1 to 15, so the common source falls in the middle), each side has 2k fingers, and each row end carries one to four dummies. Each drain owns one outer strip and one dummy in each row.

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

Signed-off cells
----------------

``signoff/primitives.toml`` lists 35 cells, which ``make build`` draws from ``insetcells.cells.PRIMITIVES``. A test holds the two lists equal.

.. list-table::
   :header-rows: 1

   * - group
     - cells
   * - first sizes
     - NMOS pairs of 1 µm / 0.13 µm (one finger), 2 µm / 0.3 µm (three fingers) and 0.5 µm / 1 µm (three fingers), PMOS pairs of 1.5 µm / 0.13 µm and 2 µm / 0.3 µm with two dummies
   * - spread
     - twelve pairs with fingers from 0.3 µm to 3.3 µm, gates from 0.13 µm to 1 µm, one to five fingers and one to three dummies, half of them PMOS
   * - odd steps
     - an NMOS pair of 0.305 µm / 0.135 µm and a PMOS pair of 1.255 µm / 0.185 µm
   * - edges
     - a 10 µm gate, a 10 µm PMOS finger, and an NMOS and a PMOS pair with 15 fingers and 4 dummies at 0.3 µm to 0.5 µm fingers
   * - rings
     - eight ringed transistors with rings of 0.3 µm to 1.0 µm around boxes of 5.5 µm x 4.5 µm to 20 µm x 10 µm, among them the 1.0 µm n ring around 10 µm x 4.5 µm
   * - ring edges
     - p and n rings of 1.5 µm, the smallest p box of 4.32 µm x 3.345 µm and an n ring around 30 µm x 30 µm

The CI run of ``.ci/run`` at commit 434e30d on 2026-12-20, limited to two cores, passed drc, lvs, pex, rebuilt and both faults on all 35 cells. The areas below are the ``area_um2`` figures of that run. A bare ``guardring`` cell has no device and is not listed.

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
     - 184.8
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

Capacitance balance
-------------------

``insetcells.checks.balance`` sums every extracted capacitor on a net and adds the zero-bias junction from the extracted diffusion area and perimeter, using the typical PSP coefficients of the kit's model card. ``make checks`` compares DA with DB and GA with GB on every listed pair, against a limit of 0.2 fF, and prints the cell's name on every line.

The same CI run gave the figures below from the netlists that ``signoff extract`` wrote. The drains of the 23 pairs differ by 0.006 to 0.016 fF and the gates by at most 0.003 fF, against 0.25 to 0.85 fF on the gates of the first five pairs as drawn before the lower row was mirrored (design review D2).

.. list-table:: Balance of the listed pairs
   :header-rows: 1

   * - cell
     - DA (fF)
     - DB (fF)
     - drain difference (fF)
     - GA (fF)
     - GB (fF)
     - gate difference (fF)
   * - ``diffpair_n_w1_l0p13_f1_d1``
     - 7.884
     - 7.878
     - 0.006
     - 3.269
     - 3.269
     - 0.001
   * - ``diffpair_n_w2_l0p3_f3_d1``
     - 16.526
     - 16.520
     - 0.006
     - 5.991
     - 5.992
     - 0.001
   * - ``diffpair_n_w0p5_l1_f3_d1``
     - 14.983
     - 14.974
     - 0.009
     - 9.750
     - 9.747
     - 0.003
   * - ``diffpair_p_w1p5_l0p13_f1_d1``
     - 8.823
     - 8.817
     - 0.006
     - 3.352
     - 3.353
     - 0.001
   * - ``diffpair_p_w2_l0p3_f3_d2``
     - 20.510
     - 20.503
     - 0.008
     - 6.763
     - 6.763
     - 0.001
   * - ``diffpair_n_w0p3_l0p13_f1_d1``
     - 6.253
     - 6.248
     - 0.006
     - 3.200
     - 3.201
     - 0.001
   * - ``diffpair_p_w0p3_l0p5_f3_d2``
     - 14.301
     - 14.292
     - 0.009
     - 7.421
     - 7.422
     - 0.001
   * - ``diffpair_n_w3p3_l0p13_f5_d1``
     - 29.684
     - 29.678
     - 0.006
     - 7.096
     - 7.096
     - 0.000
   * - ``diffpair_p_w3p3_l1_f1_d3``
     - 33.321
     - 33.308
     - 0.013
     - 9.355
     - 9.356
     - 0.001
   * - ``diffpair_n_w0p8_l0p2_f5_d3``
     - 21.078
     - 21.068
     - 0.010
     - 7.994
     - 7.994
     - 0.000
   * - ``diffpair_p_w1p2_l0p15_f5_d1``
     - 16.585
     - 16.579
     - 0.006
     - 6.582
     - 6.582
     - 0.000
   * - ``diffpair_n_w2p5_l0p5_f1_d2``
     - 18.394
     - 18.386
     - 0.008
     - 5.355
     - 5.356
     - 0.001
   * - ``diffpair_p_w0p6_l0p8_f3_d1``
     - 13.648
     - 13.641
     - 0.008
     - 8.461
     - 8.460
     - 0.001
   * - ``diffpair_n_w1p6_l0p35_f3_d3``
     - 23.973
     - 23.963
     - 0.010
     - 7.669
     - 7.670
     - 0.001
   * - ``diffpair_p_w2p7_l0p25_f1_d2``
     - 16.693
     - 16.686
     - 0.007
     - 4.451
     - 4.452
     - 0.001
   * - ``diffpair_n_w0p45_l1_f5_d2``
     - 25.530
     - 25.518
     - 0.012
     - 15.523
     - 15.521
     - 0.002
   * - ``diffpair_p_w1_l0p65_f5_d3``
     - 28.669
     - 28.657
     - 0.012
     - 13.430
     - 13.429
     - 0.001
   * - ``diffpair_n_w0p305_l0p135_f3_d1``
     - 9.058
     - 9.052
     - 0.006
     - 4.713
     - 4.713
     - 0.000
   * - ``diffpair_p_w1p255_l0p185_f1_d2``
     - 11.718
     - 11.711
     - 0.007
     - 3.971
     - 3.972
     - 0.001
   * - ``diffpair_n_w0p3_l10_f1_d1``
     - 47.550
     - 47.533
     - 0.016
     - 29.658
     - 29.660
     - 0.001
   * - ``diffpair_p_w10_l0p13_f1_d1``
     - 28.352
     - 28.346
     - 0.006
     - 4.850
     - 4.851
     - 0.001
   * - ``diffpair_n_w0p5_l0p13_f15_d4``
     - 35.706
     - 35.695
     - 0.010
     - 15.320
     - 15.318
     - 0.002
   * - ``diffpair_p_w0p3_l0p13_f15_d4``
     - 32.317
     - 32.307
     - 0.010
     - 15.391
     - 15.389
     - 0.002

The junction part of the drain figures is too high in absolute terms. Magic gives the first dummy on each drain a source area and perimeter equal to the drain net's Metal1, which adds a few fF of junction that is not there. The kit's models also recompute the junction of a device whose ``as`` is 0, which Magic writes for some dummies. Both effects are the same on the two drains, so the difference stands. They will matter to the residue amplifier, whose D node capacitance sets the gain, and the amplifier's sizing must take them into account.
