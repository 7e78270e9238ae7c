* Fixture for column::read_stack: a bitcell_sl without MN6, nothing between RBL and the read node
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X1 rn q SL VSS sg13_lv_nmos ad=200f pd=1.3u as=300f ps=2.4u w=0.6u l=0.13u pre_layout=0
X3 WBL WWL q VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
Cw0 RBL RWL 8e-17
.ends bitcell_sl
