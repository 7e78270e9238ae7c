* Fixture for idle::resize: a bitcell_sl with MN5 split into two devices on SL
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X1 rn q SL VSS sg13_lv_nmos ad=100f pd=0.9u as=150f ps=1.4u w=0.3u l=0.13u pre_layout=0
X5 rn q SL VSS sg13_lv_nmos ad=100f pd=0.9u as=150f ps=1.4u w=0.3u l=0.13u pre_layout=0
X2 RBL RWL rn VSS sg13_lv_nmos ad=0.28p pd=2.2u as=0.18p ps=1.2u w=0.8u l=0.13u pre_layout=0
.ends bitcell_sl
