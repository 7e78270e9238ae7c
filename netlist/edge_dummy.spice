* Edge dummy at both ends of every column

.subckt edge_dummy WBL WBLB RBL VDD VSS
* Storage core, left to settle
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Write access, held off
XPG1 WBL VSS Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPG2 WBLB VSS QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Read stack, MN6 held off and MN5 on VSS
XMN5 RN Q VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN6 RBL VSS RN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends edge_dummy
