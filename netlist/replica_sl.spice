* Split-SL replica cell storing a one

.subckt replica_sl RBL RWL SL VDD VSS
* Storage core, Q strapped to VDD and QB to VSS
XPU1 VDD VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPD1 VDD VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPU2 VSS VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPD2 VSS VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Write access, held off with WWL and both write bitlines at VSS
XPG1 VSS VSS VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPG2 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Read stack, MN5 on the split source line
XMN5 RN VDD SL VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN6 RBL RWL RN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends replica_sl
