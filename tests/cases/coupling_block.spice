* residue_amp for the coupling table's tests: a flat block with the schematic's net names, the
* capacitors that the table reads and one that it does not
.subckt residue_amp INP INN OUTP OUTN CLKA SMP RST G0 G1 G2 G3 G4 G5 G6 VDD VSS
C0 DP YP 0.2f
C1 YP DP 0.05f
C2 DN YN 0.4f
C3 DP OUTP 0.3f
C4 DN OUTN 0.1f
C5 DP YN 0.9f
C6 DP VSS 40f
C7 DN VSS 38f
C8 XP VSS 6f
C9 XN VSS 5f
C10 T1 VSS 10f
C11 T3 VSS 20f
C12 CK VSS 30f
C13 CKB VSS 60f
C14 CK CKB 2f
C15 SM VSS 25f
C16 SMB VSS 14f
C17 RS VSS 24f
C18 RSB VSS 14f
C19 SW0 VSS 50f
C20 SW1 VSS 51f
C21 SW2 VSS 52f
C22 SW3 VSS 53f
C23 SW4 VSS 54f
C24 SW5 VSS 55f
C25 SW6 VSS 56f
.ends residue_amp
