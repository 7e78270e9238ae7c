* Fixture for column::read_stack: a bitcell_sl without MN5, nothing on SL but wiring
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X2 RBL RWL rn VSS sg13_lv_nmos ad=0.28p pd=2.2u as=0.18p ps=1.2u w=0.8u l=0.13u pre_layout=0
X3 WBL WWL q VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
Cw0 RBL RWL 8e-17
Cw1 RBL SL 5e-17
.ends bitcell_sl
