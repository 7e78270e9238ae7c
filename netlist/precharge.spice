* RBL precharge

.subckt precharge RBL PRE_N VDD
XP RBL PRE_N VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
.ends precharge
