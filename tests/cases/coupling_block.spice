* residue_amp for the coupling table's tests: a flat block with the schematic's net names, the
* capacitors that the table reads and one that it does not
.subckt residue_amp INP INN OUTP OUTN CLKA SMP RST G0 G1 G2 G3 G4 G5 G6 VDD VSS
C0 DP YP 0.2f
C1 YP DP 0.05f
C2 DN YN 0.4f
C3 DP OUTP 0.3f
C4 DN OUTN 0.1f
C5 DP YN 0.9f
.ends residue_amp
