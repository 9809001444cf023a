* Residue amplifier core written as a flat extraction, with known differences between the halves
.subckt residue_amp INP INN OUTP OUTN CK SM RS SW0 VDD VSS
X0 DP INP T1 T1 sg13_lv_pmos ad=1.2p pd=10u as=1.5p ps=12u w=9.72u l=0.3u ng=6 pre_layout=0
X1 T1 INN DN T1 sg13_lv_pmos ad=1.5p pd=12u as=1.2p ps=10u w=9.72u l=0.3u ng=6 pre_layout=0
X2 XP INN T3 T3 sg13_lv_pmos ad=0.8p pd=7u as=1p ps=8u w=6.54u l=0.3u ng=4 pre_layout=0
X3 XN INP T3 T3 sg13_lv_pmos ad=0.8p pd=7u as=1p ps=8u w=6.54u l=0.3u ng=4 pre_layout=0
X4 YP DP XP XP sg13_lv_pmos ad=0.3p pd=2.6u as=5p ps=20u w=2u l=0.13u ng=2 pre_layout=0
X5 YN DN XN XN sg13_lv_pmos ad=0.4p pd=3u as=0.5p ps=3u w=2u l=0.13u ng=2 pre_layout=0
X6 DP CK VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X7 DN CK VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X8 OUTP SM YP VSS sg13_lv_nmos ad=0.5p pd=5.2u as=0.5p ps=5.2u w=4.8u l=0.13u ng=2 pre_layout=0
X9 YN SM OUTN VSS sg13_lv_nmos ad=0.5p pd=5.2u as=0.5p ps=5.2u w=4.8u l=0.13u ng=2 pre_layout=0
X10 OUTP RS VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X11 VSS RS OUTN VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X12 T1 INN T1 T1 sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.3u pre_layout=0
X13 DP BP0 cap_cmim l=1.24u w=1.24u
X14 DP BP1 cap_cmim l=1.24u w=1.24u
X15 DP VSS cap_cmim l=1.24u w=1.24u
X16 DN BN0 cap_cmim l=1.24u w=1.24u
X17 BN1 DN cap_cmim l=1.24u w=1.24u
X18 DN VSS cap_cmim l=1.3u w=1.24u
X19 VSS VSS cap_cmim l=1.24u w=1.24u
X20 BP0 SW0 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X21 BN0 SW0 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 DP DN 0.8f
Cw1 DP YP 0.3f
Cw2 YP DP 0.05f
Cw3 DN YN 0.36f
Cw4 DP OUTP 0.02f
Cw5 DP T1 0.9f
Cw6 DN T1 0.85f
Cw7 DP VSS 3f
Cw8 DN VSS 3f
Cw9 XP VSS 1f
Cw10 XN VSS 1f
Cw11 OUTP VSS 2f
Cw12 OUTN VSS 2.25f
Cw13 INP INN 0.4f
Cw14 INP VSS 1.5f
Cw15 INN VSS 1.5f
Cw16 XP XN 0.1f
Cw17 YP VSS 0.5f
Cw18 YN VSS 0.5f
Cw19 BP0 VSS 0.2f
Cw20 BN0 VSS 0.2f
Cw21 VSS untied_substrate 1.5f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends residue_amp
