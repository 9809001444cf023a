* Hand-calculated drain balance case
.subckt balance_hand DA DB GA GB S VDD VSS
X0 DA GA S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X1 S GB DB VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0
X2 DA DA DA VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.13u pre_layout=0
X3 DB GB VDD VDD sg13_lv_pmos ad=0.6p pd=3.2u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
Cw0 DA DB 1.5f
Cw1 DA S 2000a
Cw2 DA VSS 2.5e-7n
Cw3 DB S 2.1e-15
Cw4 DB GB 0.0007p
Cw5 GA S 5f
Cw6 S VSS 3e-15
Rsub VSS 0 1meg
.ends balance_hand
