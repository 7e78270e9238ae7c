* RBL load capacitor

.subckt rbl_load RBL VSS
XC VSS RBL VSS VSS sg13_lv_nmos w=3.5u l=3.0u ng=1
.ends rbl_load
