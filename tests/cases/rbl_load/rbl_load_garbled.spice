* RBL load capacitor, cut short

.subckt rbl_load RBL VSS
XC VSS RBL VSS VSS sg13_lv_nm
