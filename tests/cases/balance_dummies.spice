* Drain pair with dummies written the way Magic writes them
.subckt balance_dummies DA DB GA GB S VSS
X0 DA GA S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X1 DB GB S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X2 DA DA DA VSS sg13_lv_nmos ad=0.68p pd=4.68u as=3.9888p ps=38.84u w=2u l=0.3u pre_layout=0
X3 DA DA DA VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.3u pre_layout=0
X4 DB DB DB VSS sg13_lv_nmos ad=0.38p pd=2.38u as=3.9888p ps=38.84u w=2u l=0.3u pre_layout=0
X5 DB DB DB VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.3u pre_layout=0
X6 DA DA DA VSS sg13_lv_nmos ad=0.72p pd=5.44u as=0.72p ps=5.44u w=3u l=0.3u ng=3 pre_layout=0
X7 DB DB DB VSS sg13_lv_nmos ad=5p pd=20u as=0 ps=0 w=3u l=0.3u ng=3 pre_layout=0
X8 DA DA DA VSS sg13_lv_nmos ad=0.76p pd=4.76u as=1.36p ps=9.36u w=4u l=0.3u ng=2 pre_layout=0
X9 DB DB DB VSS sg13_lv_nmos ad=5p pd=20u as=0 ps=0 w=4u l=0.3u ng=2 pre_layout=0
Cw0 DA DB 3.3f
Cw1 DA S 3.2f
Cw2 DB S 3.2f
Cw3 DA VSS 1.3f
Cw4 DB VSS 1.25f
.ends balance_dummies
