* Fixture for idle::resize: a small bitcell_sl in Magic's extracted form, MN5 source on SL, MN6 drain on RBL
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X0 VDD qb q VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 rn q SL VSS sg13_lv_nmos ad=200f pd=1.3u as=300f ps=2.4u w=0.6u l=0.13u pre_layout=0
X2 RBL RWL rn VSS sg13_lv_nmos ad=0.28p pd=2.2u as=0.18p ps=1.2u w=0.8u l=0.13u pre_layout=0
X3 WBL WWL q VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
X4 q qb VSS VSS sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 RBL RWL 8e-17
Cw1 SL rn 3e-17
Cw2 q qb 2e-16
.ends bitcell_sl
