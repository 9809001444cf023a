* residue_amp netlist that still draws the stand-in, as the schematic did before, so the
* pre-layout netlist must refuse to add it again
.subckt residue_amp INP INN OUTP OUTN CLKA SMP RST G0 G1 G2 G3 G4 G5 G6 VDD VSS
XMRDP DP CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCFP DP VSS cap_cmim w=4.315u l=4.315u m=1
XMRDN DN CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCFN DN VSS cap_cmim w=4.315u l=4.315u m=1
.ends
