* Fixture for snm::open_loop: bitcell_sl with a diode line that the reader does not know
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X0 VDD qb q VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 rn q SL VSS sg13_lv_nmos ad=0.216p pd=1.34u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X2 RBL RWL rn VSS sg13_lv_nmos ad=0.272p pd=2.28u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X3 WBL WWL q VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
X4 qb q VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 qb q VSS VSS sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 WBLB WWL qb VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
X7 q qb VSS VSS sg13_lv_nmos ad=81f
+ pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 RBL RWL 8.185e-17
D0 VSS q dantenna l=0.48u w=0.48u
Cw38 VDD q 9.318e-17
Cw65 q qb 1.9927e-16
.ends bitcell_sl
