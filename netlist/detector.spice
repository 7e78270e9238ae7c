* Detector on the replica RBL

.subckt detector RBL DONE DONE_N VDD VSS
* Detector inverter, the pfet in two fingers
XDETP1 DONE RBL VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1
XDETP2 DONE RBL VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1
XDETN DONE RBL VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1
* DONE_N buffer to the RWL drivers, the nfet in two fingers
XDONEP DONE_N DONE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDONEN1 DONE_N DONE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDONEN2 DONE_N DONE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
.ends detector
