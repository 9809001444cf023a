* Two-bit bank written as a netlist for the removal reader. The kit MIMs are 10 um x 10 um, so a unit is
* 1.5 fF/um2 * 100 um2 + 0.04 fF/um * 40 um = 151.6 fF, and a switch's junction of about 0.5 fF
* leaves a remnant well under 1 % of it when its slice floats.
.subckt capbank_b2_u2_f1_s0p5_c0 TOP SW0 SW1 VSS
XC0 TOP P0 cap_cmim w=10u l=10u m=1
XC1 TOP P1 cap_cmim w=10u l=10u m=2
XM0 P0 SW0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM1 P1 SW1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
.ends
