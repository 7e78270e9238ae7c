* Fixture for idle::resize: MN5 extracted with its drain on SL and MN6 with its source on RBL
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X0 VDD qb q VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 SL q rn VSS sg13_lv_nmos ad=300f pd=2.4u as=200f ps=1.3u w=0.6u l=0.13u pre_layout=0
X2 rn RWL RBL VSS sg13_lv_nmos ad=0.18p pd=1.2u as=0.28p ps=2.2u w=0.8u l=0.13u pre_layout=0
X3 WBL WWL q VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
Cw0 RBL RWL 8e-17
.ends bitcell_sl
