* residue_amp, extracted by Magic
* Hand-written stand-in in the form of Magic's netlists: drain and source areas on every MOS
* line and wiring capacitors, ideal CD kept; G pins unused
.subckt residue_amp INP INN OUTP OUTN CLKA SMP RST G0 G1 G2 G3 G4 G5 G6 VDD VSS
XCKP1 CKB CLKA VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1.0u l=0.13u ng=1 pre_layout=0
XCKN1 CKB CLKA VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u ng=1 pre_layout=0
XCKP2 CKI CKB VDD VDD sg13_lv_pmos ad=1.02p pd=7.02u as=1.02p ps=7.02u w=4u l=0.13u ng=2 pre_layout=0
XCKN2 CKI CKB VSS VSS sg13_lv_nmos ad=0.51p pd=4.02u as=0.51p ps=4.02u w=2u l=0.13u ng=2 pre_layout=0
XSMP1 SMB SMP VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1.0u l=0.13u ng=1 pre_layout=0
XSMN1 SMB SMP VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u ng=1 pre_layout=0
XSMP2 SMI SMB VDD VDD sg13_lv_pmos ad=1.02p pd=7.02u as=1.02p ps=7.02u w=4u l=0.13u ng=2 pre_layout=0
XSMN2 SMI SMB VSS VSS sg13_lv_nmos ad=0.51p pd=4.02u as=0.51p ps=4.02u w=2u l=0.13u ng=2 pre_layout=0
XRSP1 RSB RST VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1.0u l=0.13u ng=1 pre_layout=0
XRSN1 RSB RST VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u ng=1 pre_layout=0
XRSP2 RSI RSB VDD VDD sg13_lv_pmos ad=1.02p pd=7.02u as=1.02p ps=7.02u w=4u l=0.13u ng=2 pre_layout=0
XRSN2 RSI RSB VSS VSS sg13_lv_nmos ad=0.51p pd=4.02u as=0.51p ps=4.02u w=2u l=0.13u ng=2 pre_layout=0
XH1 T1 CKI VDD VDD sg13_lv_pmos ad=0.765p pd=5.52u as=0.765p ps=5.52u w=3u l=0.13u ng=2 pre_layout=0
XH3 T3 CKI VDD VDD sg13_lv_pmos ad=1.36p pd=9.36u as=1.36p ps=9.36u w=6u l=0.13u ng=3 pre_layout=0
XP1P DP INP T1 VDD sg13_lv_pmos ad=4.42p pd=30.42u as=4.42p ps=30.42u w=24u l=0.3u ng=12 pre_layout=0
XP3P XP INN T3 VDD sg13_lv_pmos ad=2.38p pd=16.38u as=2.38p ps=16.38u w=12u l=0.3u ng=6 pre_layout=0
XP2P YP DP XP VDD sg13_lv_pmos ad=1.02p pd=7.02u as=1.02p ps=7.02u w=4u l=0.13u ng=2 pre_layout=0
XRDP DP CKI VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1.0u l=0.13u ng=1 pre_layout=0
XSP OUTP SMI YP VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2.0u l=0.13u ng=1 pre_layout=0
XRP OUTP RSI VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1.0u l=0.13u ng=1 pre_layout=0
CDP DP VSS 110f
XP1N DN INN T1 VDD sg13_lv_pmos ad=4.42p pd=30.42u as=4.42p ps=30.42u w=24u l=0.3u ng=12 pre_layout=0
XP3N XN INP T3 VDD sg13_lv_pmos ad=2.38p pd=16.38u as=2.38p ps=16.38u w=12u l=0.3u ng=6 pre_layout=0
XP2N YN DN XN VDD sg13_lv_pmos ad=1.02p pd=7.02u as=1.02p ps=7.02u w=4u l=0.13u ng=2 pre_layout=0
XRDN DN CKI VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1.0u l=0.13u ng=1 pre_layout=0
XSN OUTN SMI YN VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2.0u l=0.13u ng=1 pre_layout=0
XRN OUTN RSI VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1.0u l=0.13u ng=1 pre_layout=0
CDN DN VSS 110f
Cw0 DP VSS 1.52e-15
Cw1 DN VSS 1.49e-15
Cw2 OUTP VSS 0.86e-15
Cw3 OUTN VSS 0.88e-15
Cw4 DP DN 0.07e-15
.ends residue_amp
