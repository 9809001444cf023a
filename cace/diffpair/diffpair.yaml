name: diffpair_p_w2_l0p3_f3_d2
description: >-
  Matched pairs drawn as a cross-coupled quad in two rows with end dummies, inside their own
  guard ring. The bench holds the PMOS pair diffpair_p_w2_l0p3_f3_d2 (fingers of 2 µm / 0.3 µm,
  three per side and row, two dummies at each row end) at the 0.45 V common mode of the residue
  amplifier's input pair, and the NMOS pair diffpair_n_w2_l0p3_f3_d1 (one dummy at each row end)
  at 0.70 V. Each pair carries a 100 µA tail and its drains are held at equal voltage.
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
  DA:
    description: drain of side A
    type: signal
    direction: inout
  DB:
    description: drain of side B
    type: signal
    direction: inout
  GA:
    description: gate of side A
    type: signal
    direction: input
  GB:
    description: gate of side B
    type: signal
    direction: input
  S:
    description: common source
    type: signal
    direction: inout
  VDD:
    description: NWell and guard ring
    type: power
    direction: inout

# The corner list is replaced by insetcells.datasheet with the corners of the sign-off limits
default_conditions:
  corner:
    display: Corner
    description: process, temperature and supply of the sign-off corner
    enumerate: [tt_27]

parameters:
  offset:
    display: Systematic offset
    description: Input offset V(GA) - V(GB) at equal drain currents, without mismatch.
    deck: benches/diffpair_offset.sp
    spec:
      vos_p:
        display: Systematic offset, PMOS pair
        description: >-
          Both sides of the extracted pair carry the same devices, so the DC offset without
          mismatch only shows an asymmetry of the drawn devices or their wiring. The residue
          amplifier's design target for its whole systematic input offset is 0.2 mV (insetcells
          architecture, Budgets), and most of it belongs to the capacitance imbalance of D+ and
          D-, which a DC bench cannot see. The pair is held to a tenth of the target, 0.02 mV.
        unit: mV
        minimum:
          value: -0.02
        maximum:
          value: 0.02
      vos_n:
        display: Systematic offset, NMOS pair
        description: The same limit as for the PMOS pair.
        unit: mV
        minimum:
          value: -0.02
        maximum:
          value: 0.02
    tool:
      ngspice:
        template: diffpair_offset.spice
        format: ascii
        suffix: .data
        variables: [vos_p, vos_n]

  offset_mismatch:
    display: Offset with mismatch
    description: >-
      The same search on 40 mismatch samples with the seeds 1 to 40, at the tt corners.
    deck: benches/diffpair_offset.sp
    conditions:
      corner:
        enumerate: [tt_0, tt_27, tt_85]
      seed:
        display: Mismatch seed
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
    spec:
      vos_p_sigma:
        display: Offset sigma, PMOS pair
        description: >-
          Each side has six fingers of 2 µm x 0.3 µm. Per finger the kit draws a threshold
          sigma of 2.2 mV / sqrt(0.6) = 2.84 mV for sg13_lv_pmos, and a current sigma of 0.82 %
          from its factor (0.33 % / sqrt(0.6)), its length (2 nm of 300 nm) and its width (4 nm
          of 2 µm). Averaged over six fingers and taken as the difference of two sides, the
          threshold term is 1.64 mV and the current term 0.47 %, or 0.39 mV at gm/ID of about
          12 /V, so sigma is about 1.69 mV. A 40-sample estimate reads up to 18 % high at
          one-sided 95 % confidence, which gives 2.0 mV.
        unit: mV
        maximum:
          value: 2.0
      vos_n_sigma:
        display: Offset sigma, NMOS pair
        description: >-
          The same geometry with the kit's 3.9 mV and 0.5 % for sg13_lv_nmos gives a threshold
          term of 2.91 mV and a current term of 0.55 %, or 0.55 mV at gm/ID of about 10 /V, so
          sigma is about 2.96 mV and the limit for a 40-sample estimate 3.5 mV.
        unit: mV
        maximum:
          value: 3.5
    tool:
      ngspice:
        template: diffpair_offset_mc.spice
        format: ascii
        suffix: .data
        variables: [vos_p, vos_n]
        collate: seed
        script: sigma.py
        script_variables: [vos_p_sigma, vos_n_sigma]
