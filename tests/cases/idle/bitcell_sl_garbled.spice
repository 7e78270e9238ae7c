* Fixture for idle::resize: a bitcell_sl whose MN6 line has lost its model and sizes
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X1 rn q SL VSS sg13_lv_nmos ad=200f pd=1.3u as=300f ps=2.4u w=0.6u l=0.13u pre_layout=0
X2 RBL RWL rn
Cw0 RBL RWL 8e-17
.ends bitcell_sl
