* Plain 8T bitcell block of four rows by three columns

.subckt bitcell_plain_4x3 WBL_0 WBL_1 WBL_2 WBLB_0 WBLB_1 WBLB_2 RBL_0 RBL_1 RBL_2
+ WWL_0 WWL_1 WWL_2 WWL_3 RWL_0 RWL_1 RWL_2 RWL_3 VDD VSS
* Edge dummies below the array
XD0_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XD0_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XD0_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
* Row pair 0
XB0_0 WBL_0 WBLB_0 WWL_0 RBL_0 RWL_0 VDD VSS bitcell_plain
XB0_1 WBL_1 WBLB_1 WWL_0 RBL_1 RWL_0 VDD VSS bitcell_plain
XB0_2 WBL_2 WBLB_2 WWL_0 RBL_2 RWL_0 VDD VSS bitcell_plain
XB1_0 WBL_0 WBLB_0 WWL_1 RBL_0 RWL_1 VDD VSS bitcell_plain
XB1_1 WBL_1 WBLB_1 WWL_1 RBL_1 RWL_1 VDD VSS bitcell_plain
XB1_2 WBL_2 WBLB_2 WWL_1 RBL_2 RWL_1 VDD VSS bitcell_plain
* Row pair 1, above the tap row
XB2_0 WBL_0 WBLB_0 WWL_2 RBL_0 RWL_2 VDD VSS bitcell_plain
XB2_1 WBL_1 WBLB_1 WWL_2 RBL_1 RWL_2 VDD VSS bitcell_plain
XB2_2 WBL_2 WBLB_2 WWL_2 RBL_2 RWL_2 VDD VSS bitcell_plain
XB3_0 WBL_0 WBLB_0 WWL_3 RBL_0 RWL_3 VDD VSS bitcell_plain
XB3_1 WBL_1 WBLB_1 WWL_3 RBL_1 RWL_3 VDD VSS bitcell_plain
XB3_2 WBL_2 WBLB_2 WWL_3 RBL_2 RWL_3 VDD VSS bitcell_plain
* Edge dummies above the array
XD1_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XD1_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XD1_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
.ends bitcell_plain_4x3
