* two cells in the form Magic writes, with fingers of one device in both orders
.subckt other a b vdd vss
X0 a b vss vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.15u pre_layout=0
X1 a b vss vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.15u pre_layout=0
.ends other
.subckt anchron_fine in out f0 f1 f2 vdd vss
X0 out in p1 vdd sg13_lv_pmos ad=0.1045p pd=0.93u as=0.2p ps=1.2u w=0.55u l=0.15u pre_layout=0
X1 p1 in out vdd sg13_lv_pmos ad=0.3p pd=1.6u as=0.1045p ps=0.93u w=0.55u l=0.15u pre_layout=0
X2 out in n1 vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.15u pre_layout=0
X3 out in n1 vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.36u l=0.15u pre_layout=0
C0 out vss 1.5f
X4 out f0 n1 vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.15u pre_layout=0
.ends anchron_fine
