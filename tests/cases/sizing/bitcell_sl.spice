* Fixture for column::read_stack: a small bitcell_sl in Magic's extracted form, MN6 drain on RBL, MN5 source on SL
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X0 VDD qb q VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 a_340_118# q SL VSS sg13_lv_nmos ad=200f pd=1.3u as=300f ps=2.4u w=0.6u l=0.13u pre_layout=0
X2 RBL RWL a_340_118# VSS sg13_lv_nmos ad=0.28p pd=2.2u as=0.18p ps=1.2u w=0.8u l=0.13u pre_layout=0
X3 WBL WWL q VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
X4 q qb VSS VSS sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 RBL RWL 8e-17
Cw1 RBL SL 5e-17
Cw2 RBL VSS 4e-17
Cw3 RBL WBLB 2e-17
Cw4 RBL q 1e-17
Cw5 RBL a_340_118# 5e-17
Cw6 RWL SL 1.2e-16
Cw7 RWL WWL 1.2e-15
Cw8 RWL q 3e-17
Cw9 RWL a_340_118# 6e-18
Cw10 SL VSS 4e-16
Cw11 SL q 1.5e-17
Cw12 VDD q 9e-17
Cw13 VSS a_340_118# 1.4e-17
Cw14 q qb 2e-16
Cw15 qb a_340_118# 7e-18
.ends bitcell_sl
