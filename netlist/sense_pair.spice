* Sense pair of one data column

.subckt sense_pair RBL OR NOR AND NAND VDD VSS
* High-trip inverter, two long nfets in series
XHP1 HIGH_Y RBL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XHP2 HIGH_Y RBL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XHN1 HIGH_Y RBL HIGH_S VSS sg13_lv_nmos w=0.15u l=1u ng=1
XHN2 HIGH_S RBL VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
* NOR and OR output inverters
XNORP NOR HIGH_Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNORN NOR HIGH_Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XORP OR NOR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XORN OR NOR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Low-trip inverter, the nfet in eight fingers
XLP LOW_Y RBL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN1 LOW_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XLN2 LOW_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XLN3 LOW_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XLN4 LOW_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XLN5 LOW_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XLN6 LOW_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XLN7 LOW_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XLN8 LOW_Y RBL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
* Low-trip stage driving NAND, and the AND output inverter
XNANDP NAND LOW_Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNANDN NAND LOW_Y VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XANDP AND NAND VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XANDN AND NAND VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sense_pair
