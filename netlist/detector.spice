* Detector on the replica RBL

.subckt detector RBL DONE DONE_N VDD VSS
* Detector inverter, the nfet in six fingers
XDETP DET_Y RBL VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XDETN1 DET_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDETN2 DET_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDETN3 DET_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDETN4 DET_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDETN5 DET_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDETN6 DET_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
* DONE_N buffer to the RWL drivers, the nfet in two fingers
XDONEP DONE_N DET_Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDONEN1 DONE_N DET_Y VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XDONEN2 DONE_N DET_Y VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
* DONE driver, outside the loop from the replica to the RWLs
XOUTP DONE DONE_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XOUTN DONE DONE_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends detector
