* Fixture for idle::resize: a bitcell_sl whose MN5 has no width
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X1 rn q SL VSS sg13_lv_nmos ad=200f pd=1.3u as=300f ps=2.4u l=0.13u pre_layout=0
X2 RBL RWL rn VSS sg13_lv_nmos ad=0.28p pd=2.2u as=0.18p ps=1.2u w=0.8u l=0.13u pre_layout=0
.ends bitcell_sl
