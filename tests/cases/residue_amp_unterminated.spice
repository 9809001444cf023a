* residue_amp netlist cut off before its .ends, for the pre-layout netlist's refusal test
.subckt residue_amp INP INN OUTP OUTN CLKA SMP RST G0 G1 G2 G3 G4 G5 G6 VDD VSS
XMRDP DP CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRDN DN CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
