* SL driver at one end of a row pair

.subckt sl_driver SL_SEL SL VDD VSS
* Pull-down, SL_SEL high pulls SL to ground, one device per finger
XN1 SL SL_SEL VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=1
XN2 SL SL_SEL VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=1
XN3 SL SL_SEL VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=1
XN4 SL SL_SEL VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=1
* Pull-up, holds SL at VDD in idle
XP1 SL SL_SEL VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XP2 SL SL_SEL VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends sl_driver
