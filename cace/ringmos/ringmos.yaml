name: ringmos_p_6x4_w0p3
description: >-
  A sg13_lv_nmos of 2 µm in two fingers of 1 µm at 0.13 µm, inside a p+ guard ring
  of 0.3 µm around an inner box of 6 µm x 4 µm. The ring is the bulk terminal VSS.
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: insetcells
  license: null

paths:
  root: .
  schematic: xschem
  layout: gds
  netlist: netlist
  templates: templates
  runs: runs

pins:
  D:
    description: drain
    type: signal
    direction: inout
  G:
    description: gate
    type: signal
    direction: input
  S:
    description: source
    type: signal
    direction: inout
  VSS:
    description: guard ring and bulk
    type: ground
    direction: inout

# The corner list is replaced by insetcells.datasheet with the corners of the sign-off limits
default_conditions:
  corner:
    display: Corner
    description: process, temperature and supply of the sign-off corner
    enumerate: [tt_27]

parameters:
  currents:
    display: Drain current
    description: >-
      Drain current with VDS = VDD and the source and ring at VSS, at VGS = VDD (on) and
      VGS = 0 (off).
    spec:
      ion:
        display: On-current
        description: >-
          The PDK specifies 380 to 600 µA/µm at VGS = VDS = 1.2 V and 27 °C for a 10 µm /
          0.13 µm NMOS (SG13G2 Process Specification, section 2.1, IDSN013). In the kit's
          models a 1 µm finger carries at least 0.83 of that current per µm, 85 °C lowers it
          to 0.93 and 0 °C raises it to 1.03. For 2 µm this gives 2 x 380 x 0.83 x 0.93 =
          587 µA and 2 x 600 x 1.03 = 1236 µA.
        unit: uA
        minimum:
          value: 580
        maximum:
          value: 1240
      ioff:
        display: Off-current
        description: >-
          The PDK allows 1 nA/µm at VDS = 1.2 V and 27 °C (section 2.1, IOFFN013, at most
          10^-9 A/µm), which is 2 nA for this device. In the kit's models the leakage of the
          10 µm reference grows at most 21 times from 27 °C to 85 °C (at ss), so the limit at
          every corner is 42 nA.
        unit: nA
        maximum:
          value: 42
    tool:
      ngspice:
        template: ringmos_current.spice
        format: ascii
        suffix: .data
        variables: [ion, ioff]

  area:
    display: Cell area
    description: Bounding box of the top cell as Magic reads it from the GDS.
    spec:
      area:
        display: Area
        description: >-
          The ring's outer edge lies 0.3 µm outside the 6 µm x 4 µm inner box, so the ring
          covers 6.6 µm x 4.6 µm. Implant and well enclosures and the layers that Magic
          generates may add 0.2 µm on each side, which gives 7.0 µm x 5.0 µm.
        unit: um²
        maximum:
          value: 35
    tool: magic_area
