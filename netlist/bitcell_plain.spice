* Plain 8T bitcell

.subckt bitcell_plain WBL WBLB WWL RBL RWL VDD VSS
* Storage core
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Write access
XPG1 WBL WWL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Read stack, MN5 on VSS
XMN5 RN Q VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN6 RBL RWL RN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends bitcell_plain
