name: csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
description: >-
  Current-starved inverter for the DLL delay line: an inverter of 0.3 µm / 0.13 µm (NMOS)
  and 0.6 µm / 0.13 µm (PMOS) between a starving NMOS of 0.6 µm / 0.5 µm on VBN and a
  starving PMOS of 1.5 µm / 0.5 µm on VBP. The bench drives a chain of ten stages and
  measures stages 3 to 8, at the fastest bias (VBN at VDD, VBP at VSS) and at the floor
  current of the DLL replica bias and its multiples.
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
  IN:
    description: input
    type: signal
    direction: input
  OUT:
    description: output
    type: signal
    direction: output
  VBN:
    description: gate of the starving NMOS
    type: signal
    direction: input
  VBP:
    description: gate of the starving PMOS
    type: signal
    direction: input
  VDD:
    description: supply
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout

# The corner list is replaced by insetcells.datasheet with the corners of the sign-off limits
default_conditions:
  corner:
    display: Corner
    description: process, temperature and supply of the sign-off corner
    enumerate: [tt_27]

parameters:
  delay:
    display: Stage delay
    description: Mean of the rising and falling delays of stages 3 to 8, at half of VDD.
    deck: benches/csinv_delay.sp
    spec:
      t_fast:
        display: Stage delay, fastest bias
        description: >-
          A reset forces the DLL's fastest setting, where its line of eight delay cells (16
          stages) may take at most 4.0 ns (DLL sign-off limits, row range_fast), 250 ps a
          stage. The cell in this chain, loaded only by the next stage, is held to 150 ps, so
          100 ps a stage remain for the taps' loads and for a replica bias that stops short of
          the rails.
        unit: ps
        maximum:
          value: 150
      t_slow:
        display: Stage delay, floor current
        description: >-
          At the slowest setting the line must take at least 6.5 ns (DLL sign-off limits, row
          range_slow), 406 ps a stage, and stay below three half periods, 15 ns, so the loop
          cannot lock to a multiple (insetcells architecture, Delay-locked loop), 937.5 ps a
          stage. The cell is held to 450 to 800 ps, which leaves about 10 % below and 15 % above
          for the line's own loads and for the spread of the replica floor current.
        unit: ps
        minimum:
          value: 450
        maximum:
          value: 800
      t_x2:
        display: Stage delay, twice the floor
        unit: ps
        typical:
          value: any
      t_x4:
        display: Stage delay, four times the floor
        unit: ps
        typical:
          value: any
      t_x8:
        display: Stage delay, eight times the floor
        unit: ps
        typical:
          value: any
      vbn_slow:
        display: VBN at the floor current
        unit: V
        typical:
          value: any
      vbp_slow:
        display: VBP at the floor current
        unit: V
        typical:
          value: any
    tool:
      ngspice:
        template: csinv_delay.spice
        format: ascii
        suffix: .data
        variables: [vbn_slow, vbp_slow]
        script: delay.py
        script_variables: [t_fast, t_slow, t_x2, t_x4, t_x8]
