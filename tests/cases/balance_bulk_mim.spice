* P2 with its bulk on X, and a MIM on each X, every net a port
.subckt balance_bulk_mim XA XB YA YB G BA BB VSS
X0 YA G XA XA sg13_lv_pmos ad=1.3p pd=6u as=5p ps=20u w=2u l=0.13u ng=2 pre_layout=0
X1 YB G XB XB sg13_lv_pmos ad=0.3p pd=2.6u as=0.5p ps=3u w=2u l=0.13u ng=2 pre_layout=0
X2 XA BA cap_cmim w=5u l=5u
X3 BB XB cap_cmim w=5u l=4.8u
Cw0 XA XB 1f
Cw1 XA VSS 2f
Cw2 XB VSS 2.1f
Cw3 YA VSS 1f
Cw4 YB VSS 1f
.ends balance_bulk_mim
