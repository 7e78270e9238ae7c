* RWL driver

.subckt rwl_driver IN DONE_N RWL VDD VSS
* NAND of IN and DONE_N
XPA NAND_Y IN VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
XPB NAND_Y DONE_N VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
XNA NAND_Y IN MID VSS sg13_lv_nmos w=2.0u l=0.13u ng=1
XNB MID DONE_N VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1
* RWL inverter, two fingers each
XPR1 RWL NAND_Y VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XPR2 RWL NAND_Y VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XNR1 RWL NAND_Y VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=1
XNR2 RWL NAND_Y VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=1
.ends rwl_driver
