* stand-in for residue_amp: probe core, ideal CD, no bank; G pins unused
.subckt residue_amp INP INN OUTP OUTN CLKA SMP RST G0 G1 G2 G3 G4 G5 G6 VDD VSS
XCKP1 CKB CLKA VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XCKN1 CKB CLKA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCKP2 CKI CKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCKN2 CKI CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XSMP1 SMB SMP VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XSMN1 SMB SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSMP2 SMI SMB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSMN2 SMI SMB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XRSP1 RSB RST VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XRSN1 RSB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRSP2 RSI RSB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XRSN2 RSI RSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XH1 T1 CKI VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XH3 T3 CKI VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XP1P DP INP T1 VDD sg13_lv_pmos w=24u l=0.3u ng=12
XP3P XP INN T3 VDD sg13_lv_pmos w=12u l=0.3u ng=6
XP2P YP DP XP VDD sg13_lv_pmos w=4u l=0.13u ng=2
XRDP DP CKI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XSP OUTP SMI YP VSS sg13_lv_nmos w=2.0u l=0.13u ng=1
XRP OUTP RSI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
CDP DP VSS 110f
XP1N DN INN T1 VDD sg13_lv_pmos w=24u l=0.3u ng=12
XP3N XN INP T3 VDD sg13_lv_pmos w=12u l=0.3u ng=6
XP2N YN DN XN VDD sg13_lv_pmos w=4u l=0.13u ng=2
XRDN DN CKI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XSN OUTN SMI YN VSS sg13_lv_nmos w=2.0u l=0.13u ng=1
XRN OUTN RSI VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
CDN DN VSS 110f
.ends residue_amp
