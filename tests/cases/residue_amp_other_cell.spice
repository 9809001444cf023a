* netlist of another cell, which holds no residue_amp subcircuit
.subckt residue_amp_core INP INN DP DN VDD VSS
XMRDP DP CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
