name: capbank_b7_u1p24_f1_s0p5_c0_sh
description: >-
  Binary-weighted cap_cmim banks of 7 bits for the D nodes of the residue amplifier. Bit k
  floats its slices when its gate SWk is low, each slice a 1.24 µm x 1.24 µm unit with its own
  switch of 0.5 µm and bottom-plate wiring, so the units leave the top plate. Dummy units
  surround the array and the switch row sits inside a p+ ring. The bench of sign-off
  (insetcells.measure.capbank) holds TOP at 0.6 V and reads its capacitance at every code by
  one AC point at 1 MHz. One template a bank keeps that deck's circuit.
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
  scripts: scripts
  runs: runs

pins:
  TOP:
    description: top plate, the D node of the residue amplifier
    type: signal
    direction: inout
  SW[6:0]:
    description: switch gates, low floats the slices of the bit
    type: signal
    direction: input
  VSS:
    description: ground and guard ring
    type: ground
    direction: inout

# The corner list is replaced by insetcells.datasheet with the corners of the sign-off limits
default_conditions:
  corner:
    display: Corner
    description: process, temperature and supply of the sign-off corner
    enumerate: [tt_27]

parameters:
  plain:
    display: Plain bank, shielded plates
    description: >-
      capbank_b7_u1p24_f1_s0p5_c0_sh. Every bit is built from plain slices, and every unit has a bottom plate of its own inside a VSS Metal5 grid.
    conditions:
      bank:
        enumerate: [capbank_b7_u1p24_f1_s0p5_c0_sh]
      bench:
        enumerate: [plain]
    spec:
      plain_codes:
        display: Codes stepped, plain
        description: The bench must step all 128 codes of the 7 bits.
        minimum:
          value: 128
        maximum:
          value: 128
      plain_step_max:
        display: Largest carry step, plain
        description: >-
          The operating code must not sit on a carry whose step exceeds 1.5 LSB (insetcells
          architecture, Dynamic residue amplifier). Every slice carries the same switch and
          wiring, so every carry of the bank is held to that limit.
        unit: LSB
        maximum:
          value: 1.5
      plain_step_min:
        display: Smallest step, plain
        description: >-
          The gain calibration searches the code by successive approximation and needs a bank
          whose removal grows with the code. Every step is held to at least 0.5 LSB, the mirror
          of the carry limit.
        unit: LSB
        minimum:
          value: 0.5
      plain_lsb:
        display: Mean step, plain
        description: >-
          A floating slice removes Cu^2 / (Cu + Cp). The kit's 1.5 fF/µm² and 0.04 fF/µm give
          Cu = 2.50 fF for the 1.24 µm unit, and the generator's fit of the shielded slice's
          bottom-plate parasitic gives Cp = 2.2 fF, so a slice removes 1.33 fF at tt. The cap
          corners scale the area term by 0.9 and 1.1 (1.16 to 1.52 fF), and Cp held within 25 %
          widens this to 1.0 to 1.7 fF.
        unit: fF
        minimum:
          value: 1.0
        maximum:
          value: 1.7
      plain_c_zero:
        display: Capacitance at code 0, plain
        unit: fF
        typical:
          value: any
      plain_range:
        display: Removal of the full code, plain
        unit: fF
        typical:
          value: any
      plain_removal:
        display: Removal by code, plain
        unit: fF
        typical:
          value: any
    tool:
      ngspice:
        template: capbank_plain.spice
        format: ascii
        suffix: .data
        variables: [plain_codes]
        script: removal.py
        script_variables: [plain_c_zero, plain_range, plain_lsb, plain_step_max, plain_step_min, plain_removal]

  fraction:
    display: Bank with quarter-unit low bits, shielded
    description: >-
      capbank_b7_u1p24_f4_s0p5_c0_sh. Bits 0 and 1 float one and two quarter-unit slices, whose grounded MIM takes three quarters of the removal, and bit k from 2 up floats 2^(k-2) plain slices.
    conditions:
      bank:
        enumerate: [capbank_b7_u1p24_f4_s0p5_c0_sh]
      bench:
        enumerate: [fraction]
    spec:
      fraction_codes:
        display: Codes stepped, fraction
        description: The bench must step all 128 codes of the 7 bits.
        minimum:
          value: 128
        maximum:
          value: 128
      fraction_step_max:
        display: Largest carry step, fraction
        description: >-
          The operating code must not sit on a carry whose step exceeds 1.5 LSB (insetcells
          architecture, Dynamic residue amplifier). Every slice carries the same switch and
          wiring, so every carry of the bank is held to that limit.
        unit: LSB
        maximum:
          value: 1.5
      fraction_step_min:
        display: Smallest step, fraction
        description: >-
          The gain calibration searches the code by successive approximation and needs a bank
          whose removal grows with the code. Every step is held to at least 0.5 LSB, the mirror
          of the carry limit.
        unit: LSB
        minimum:
          value: 0.5
      fraction_lsb:
        display: Mean step, fraction
        description: >-
          The full code removes 31.75 plain slices over 127 steps, so the mean step is a
          quarter of the plain bank's, 0.25 to 0.43 fF.
        unit: fF
        minimum:
          value: 0.25
        maximum:
          value: 0.43
      fraction_c_zero:
        display: Capacitance at code 0, fraction
        unit: fF
        typical:
          value: any
      fraction_range:
        display: Removal of the full code, fraction
        unit: fF
        typical:
          value: any
      fraction_removal:
        display: Removal by code, fraction
        unit: fF
        typical:
          value: any
    tool:
      ngspice:
        template: capbank_fraction.spice
        format: ascii
        suffix: .data
        variables: [fraction_codes]
        script: removal.py
        script_variables: [fraction_c_zero, fraction_range, fraction_lsb, fraction_step_max, fraction_step_min, fraction_removal]

  coupled:
    display: Plain bank behind a coupling MIM, shielded
    description: >-
      capbank_b7_u1p24_f1_s0p5_c12_sh. The plain shielded bank sits behind a series coupling MIM of 12 µm x 12 µm between TOP and the sheet MID, which RST holds at VSS between amplifications.
    conditions:
      bank:
        enumerate: [capbank_b7_u1p24_f1_s0p5_c12_sh]
      bench:
        enumerate: [coupled]
    spec:
      coupled_codes:
        display: Codes stepped, coupled
        description: The bench must step all 128 codes of the 7 bits.
        minimum:
          value: 128
        maximum:
          value: 128
      coupled_step_max:
        display: Largest carry step, coupled
        description: >-
          The operating code must not sit on a carry whose step exceeds 1.5 LSB (insetcells
          architecture, Dynamic residue amplifier). Every slice carries the same switch and
          wiring, so every carry of the bank is held to that limit.
        unit: LSB
        maximum:
          value: 1.5
      coupled_step_min:
        display: Smallest step, coupled
        description: >-
          The gain calibration searches the code by successive approximation and needs a bank
          whose removal grows with the code. Every step is held to at least 0.5 LSB, the mirror
          of the carry limit.
        unit: LSB
        minimum:
          value: 0.5
      coupled_lsb:
        display: Mean step, coupled
        description: >-
          A change at MID reaches TOP scaled by (Cc / (Cc + Cm))^2. With Cc = 218 fF for the
          12 µm coupling MIM and Cm falling from about 320 fF (127 units) at code 0 to about 150 fF
          at the full code, the factor runs from 0.17 to 0.35, and the mean step is about 0.17 to
          0.32 fF over the corners.
        unit: fF
        minimum:
          value: 0.17
        maximum:
          value: 0.32
      coupled_c_zero:
        display: Capacitance at code 0, coupled
        unit: fF
        typical:
          value: any
      coupled_range:
        display: Removal of the full code, coupled
        unit: fF
        typical:
          value: any
      coupled_removal:
        display: Removal by code, coupled
        unit: fF
        typical:
          value: any
    tool:
      ngspice:
        template: capbank_coupled.spice
        format: ascii
        suffix: .data
        variables: [coupled_codes]
        script: removal.py
        script_variables: [coupled_c_zero, coupled_range, coupled_lsb, coupled_step_max, coupled_step_min, coupled_removal]

  shared:
    display: Bank with shared plates
    description: >-
      capbank_b7_u1p24_f1_s0p5_c0. The units of a bit share one Metal5 plate and no shield runs between the plates of two bits.
    conditions:
      bank:
        enumerate: [capbank_b7_u1p24_f1_s0p5_c0]
      bench:
        enumerate: [shared]
    spec:
      shared_codes:
        display: Codes stepped, shared
        description: The bench must step all 128 codes of the 7 bits.
        minimum:
          value: 128
        maximum:
          value: 128
      shared_step_max:
        display: Largest carry step, shared
        description: >-
          The operating code must not sit on a carry whose step exceeds 1.5 LSB (insetcells
          architecture, Dynamic residue amplifier). Every slice carries the same switch and
          wiring, so every carry of the bank is held to that limit.
        unit: LSB
        maximum:
          value: 1.5
        out_of_reach: >-
          A bit's shared plate couples to VSS along its edge, so the removal per unit differs between bits. Three attempts (Shared-plate bank, attempts 1 to 3) did not reach the row, and sign-off holds it as out of reach. The shielded banks meet it.
      shared_step_min:
        display: Smallest step, shared
        description: >-
          The gain calibration searches the code by successive approximation and needs a bank
          whose removal grows with the code. Every step is held to at least 0.5 LSB, the mirror
          of the carry limit.
        unit: LSB
        minimum:
          value: 0.5
        out_of_reach: >-
          A bit's shared plate couples to VSS along its edge, so the removal per unit differs between bits. Three attempts (Shared-plate bank, attempts 1 to 3) did not reach the row, and sign-off holds it as out of reach. The shielded banks meet it.
      shared_lsb:
        display: Mean step, shared
        description: >-
          A lone slice whose plate is not shielded has Cp = 1.03 fF (the generator's fit), but
          inside the bank a bit's plate shares its edge among its units, and the mean Cp of the
          seven bits is nearer 0.6 fF. With Cp of 0.45 to 0.75 fF over the cap corners a slice
          removes 1.71 to 2.35 fF. The row allows 1.4 to 2.6 fF.
        unit: fF
        minimum:
          value: 1.4
        maximum:
          value: 2.6
      shared_c_zero:
        display: Capacitance at code 0, shared
        unit: fF
        typical:
          value: any
      shared_range:
        display: Removal of the full code, shared
        unit: fF
        typical:
          value: any
      shared_removal:
        display: Removal by code, shared
        unit: fF
        typical:
          value: any
    tool:
      ngspice:
        template: capbank_shared.spice
        format: ascii
        suffix: .data
        variables: [shared_codes]
        script: removal.py
        script_variables: [shared_c_zero, shared_range, shared_lsb, shared_step_max, shared_step_min, shared_removal]
