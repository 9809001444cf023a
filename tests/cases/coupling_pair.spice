* diffpair_p_w1_l0p3_f1_d1 in the form Magic writes, for the coupling table's tests
* DA carries exactly the diffusions that the kit computes for the schematic device (w=2u ng=2),
* DB the same and a dummy with as=0, whose four diffusions the kit computes from w=1u and ng=1.
.subckt diffpair_p_w1_l0p3_f1_d1 DA DB GA GB S VDD
X0 DA GA S VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u
X1 S GA DA VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u
X2 DB GB S VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u
X3 S GB DB VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u
X4 DB DB DB VDD sg13_lv_pmos ad=0.5p pd=3u as=0 ps=0 w=1u l=0.3u
Cw0 DA DB 1.0f
Cw1 DB DA 0.5f
Cw2 DA GA 0.25f
Cw3 DB GB 0.3f
Cw4 DA GB 0.1f
Cw5 DB GA 0.2f
Cw6 DA S 2f
Cw7 DA VDD 0.75f
Cw8 DB S 1f
Cw9 DB VDD 0.5f
Cw10 DA untied_substrate 0.1f
Cw11 DA 0 0.05f
Cw12 DB untied_substrate 0.02f
Cw13 GA GB 1.2f
Cw14 GA VDD 1f
Cw15 GB S 0.4f
Cw16 GA untied_substrate 0.3f
Cw17 S VDD 0.6f
Cw18 S untied_substrate 0.1f
Cw19 VDD untied_substrate 1.4f
Cw20 DA DA 5f
Rsubstrate untied_substrate 0 1m
.ends diffpair_p_w1_l0p3_f1_d1
