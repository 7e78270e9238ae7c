* Replica cell with no width on MN5 and no MN6

.subckt replica_sl RBL RWL SL VDD VSS
XMN5 RN VDD SL VSS sg13_lv_nmos l=0.13u ng=1
.ends replica_sl
