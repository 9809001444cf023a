Primitives
==========

The primitives are drawn by our own generators on klayout.db. No kit PCell is called and no kit cell is copied. The rule values live in ``insetcells/tech.py``, each named after its rule in the SG13G2 Layout Rules document, and every coordinate snaps to the 5 nm grid.

MOS rows
--------

A row is one Activ strip with n gates and n + 1 diffusion strips, so neighbouring fingers share their diffusion. Every strip carries a full contact column and a 0.21 µm Metal1 strap, wide enough for a Via1. The gates are contacted above the Activ through a 0.30 µm poly head, and the straps run below it. Each net of a row gets its own Metal2 track, gate tracks above and strip tracks below, so the cell that places the row only has to join tracks.

- The outer strips are 0.34 µm and the inner ones 0.38 µm (Cnt.c, Cnt.a and Cnt.f), so the gate pitch is L + 0.38 µm.
- A finger needs at least 0.30 µm of width for one contact.
- Dummy fingers sit at the ends of a row. The gate of each dummy is strapped in Metal1 to its own diffusion, so drain, gate and source are one net. The dummy is off at Vgs = 0 for either type, and sign-off LVS drops it as a shorted device. The architecture put the dummy gate on the off rail. That leaves a device with two nets, which LVS keeps, so we changed it (design review D1).
- Poly contacts are drawn at the top end only. Contacts at both ends are not built yet.

Guard rings
-----------

A ring is a closed frame of tap Activ, 0.30 µm wide by default, with a contact row and a 0.26 µm Metal1 frame. The p+ ring carries pSD and ties the substrate to VSS. The n+ ring sits in NWell, which covers the ring and everything inside it with 0.24 µm to spare (NW.e), and ties the well to VDD. The ring's inner edge is the box that the caller passes, so the caller keeps its own clearance (0.40 µm in our cells).

Matched pair
------------

The pair is a cross-coupled quad in two rows. The upper row holds dummy, A, common source, B, dummy, and the lower row the mirror. With k fingers per side and row (k odd, so the common source falls in the middle), each side has 2k fingers. Each drain owns one outer strip and one dummy in each row. The drain tracks swap height between the rows, each drain and gate track runs from its Metal3 column to the far edge of the rows, and the columns of A and B span the same height. The pair therefore mirrors A onto B, and the two drains carry the same wiring.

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

The cells below are listed in ``signoff/primitives.toml``. The ring cells hold a two-finger transistor of 1 µm / 0.13 µm, because LVS needs at least one device.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - area (µm²)
   * - ``diffpair_n_w1_l0p13_f1``
     - NMOS pair, 1 µm / 0.13 µm fingers, one finger per side and row, one dummy at each end
     - 63.0
   * - ``diffpair_n_w2_l0p3_f3``
     - NMOS pair, 2 µm / 0.3 µm fingers, three fingers per side and row
     - 113.7
   * - ``diffpair_n_w0p5_l1_f3``
     - NMOS pair, 0.5 µm / 1 µm fingers (three contacts on each gate head), three fingers per side and row
     - 124.2
   * - ``diffpair_p_w1p5_l0p13_f1``
     - PMOS pair, 1.5 µm / 0.13 µm fingers, one finger per side and row
     - 77.6
   * - ``diffpair_p_w2_l0p3_f3``
     - PMOS pair, 2 µm / 0.3 µm fingers, three fingers per side and row, two dummies at each end
     - 137.9
   * - ``guardring_p_6x4_w0p3``
     - p+ ring of 0.30 µm around a 6 µm x 4 µm box
     - 31.0
   * - ``guardring_p_9x6_w0p5``
     - p+ ring of 0.50 µm around a 9 µm x 6 µm box
     - 71.0
   * - ``guardring_n_7x5_w0p3``
     - n+ ring of 0.30 µm in NWell around a 7 µm x 5 µm box
     - 49.1
   * - ``guardring_n_8x5_w0p5``
     - n+ ring of 0.50 µm in NWell around an 8 µm x 5 µm box
     - 61.4

The areas are the ``area_um2`` figures of the ``make test`` run at commit d45f253 on 2026-12-20, limited to two cores, in which drc, lvs, pex, rebuilt and both faults passed on all nine cells. Adding the 1.5 µm PMOS pair to the list found a gap between the dummy strap and the strap of a tall strip. A one-off sweep of twelve more pairs (finger widths from 0.3 µm to 3.3 µm, lengths from 0.13 µm to 1 µm, one to five fingers, one to three dummies) and three more rings then found gate heads whose extra contacts lay outside the Metal1 pad. Both faults were fixed, and the sweep passed drc and lvs after the fix. The sweep was run from a script outside the repository, and its cells are not part of the sign-off list.

Drain balance
-------------

``insetcells.checks.balance`` sums every extracted capacitor on a drain and adds the zero-bias junction from the extracted diffusion area and perimeter, using the typical PSP coefficients of the kit's model card. The same ``make test`` run gave the figures below from the netlists that ``signoff extract`` wrote.

.. list-table::
   :header-rows: 1

   * - cell
     - DA (fF)
     - DB (fF)
     - difference (fF)
   * - ``diffpair_n_w1_l0p13_f1``
     - 8.321
     - 8.310
     - 0.011
   * - ``diffpair_n_w2_l0p3_f3``
     - 17.189
     - 17.174
     - 0.015
   * - ``diffpair_n_w0p5_l1_f3``
     - 15.340
     - 15.321
     - 0.019
   * - ``diffpair_p_w1p5_l0p13_f1``
     - 9.369
     - 9.358
     - 0.011
   * - ``diffpair_p_w2_l0p3_f3``
     - 21.193
     - 21.173
     - 0.019

The junction part of these figures is too high in absolute terms. Magic gives the first dummy on each drain a source area and perimeter equal to the drain net's Metal1 (``as=1.9137p ps=18.74u`` on the NMOS pair), which adds about 2.3 fF (NMOS pair) and 6.9 fF (PMOS pair) of junction that is not there. The kit's models also recompute the junction of a device whose ``as`` is 0, which Magic writes for some dummies. Both effects are the same on the two drains of these cells, so the difference stands. They will matter to the residue amplifier, whose D node capacitance sets the gain, and the amplifier's sizing must take them into account.

The gates are not balanced to the same degree. GA carries about 0.25 fF more than GB on the NMOS pair, because its upper gate track lies next to the other row's source track. The input capacitance has no limit of its own, so we left it.
