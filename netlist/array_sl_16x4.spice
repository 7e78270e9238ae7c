* Split-SL tile of 16 rows by 4 columns, written by netlist/tile.tcl

.subckt array_sl_16x4 WBL_0 WBL_1 WBL_2 WBL_3
+ WBLB_0 WBLB_1 WBLB_2 WBLB_3
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15
+ RWL_IN_0 RWL_IN_1 RWL_IN_2 RWL_IN_3 RWL_IN_4 RWL_IN_5 RWL_IN_6 RWL_IN_7 RWL_IN_8 RWL_IN_9 RWL_IN_10 RWL_IN_11 RWL_IN_12 RWL_IN_13 RWL_IN_14 RWL_IN_15
+ SL_SEL_0 SL_SEL_1 SL_SEL_2 SL_SEL_3 SL_SEL_4 SL_SEL_5 SL_SEL_6 SL_SEL_7
+ PRE_N
+ OR_0 OR_1 OR_2 OR_3
+ NOR_0 NOR_1 NOR_2 NOR_3
+ AND_0 AND_1 AND_2 AND_3
+ NAND_0 NAND_1 NAND_2 NAND_3
+ DONE VDD VSS
* Edge dummies below the array
XD0_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XD0_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XD0_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XD0_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XD0_4 VSS VSS VDD VDD VSS edge_dummy
XD0_5 VSS VSS VDD VDD VSS edge_dummy
XD0_6 VSS VSS VDD VDD VSS edge_dummy
XD0_7 VSS VSS VDD VDD VSS edge_dummy
XD0_8 VSS VSS VDD VDD VSS edge_dummy
XD0_9 VSS VSS VDD VDD VSS edge_dummy
XD0_10 VSS VSS VDD VDD VSS edge_dummy
XD0_11 VSS VSS VDD VDD VSS edge_dummy
XD0_12 VSS VSS VDD VDD VSS edge_dummy
XD0_13 VSS VSS VDD VDD VSS edge_dummy
XD0_14 VSS VSS VDD VDD VSS edge_dummy
XD0_15 VSS VSS VDD VDD VSS edge_dummy
XD0_16 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_17 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_18 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_19 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_20 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_21 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_22 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_23 VSS VSS RBL_REP VDD VSS edge_dummy
* Row pair 0 on SL_0
XB0_0 WBL_0 WBLB_0 WWL_0 RBL_0 RWL_0 SL_0 VDD VSS bitcell_sl
XB0_1 WBL_1 WBLB_1 WWL_0 RBL_1 RWL_0 SL_0 VDD VSS bitcell_sl
XB0_2 WBL_2 WBLB_2 WWL_0 RBL_2 RWL_0 SL_0 VDD VSS bitcell_sl
XB0_3 WBL_3 WBLB_3 WWL_0 RBL_3 RWL_0 SL_0 VDD VSS bitcell_sl
XL0_0 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_1 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_2 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_3 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_4 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_5 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_6 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_7 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_8 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_9 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_10 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XL0_11 VDD RWL_0 SL_0 VDD VSS replica_sl_zero
XR0_0 RBL_REP RWL_0 SL_0 VDD VSS replica_sl
XR0_1 RBL_REP RWL_0 SL_0 VDD VSS replica_sl_zero
XR0_2 RBL_REP RWL_0 SL_0 VDD VSS replica_sl
XR0_3 RBL_REP RWL_0 SL_0 VDD VSS replica_sl_zero
XR0_4 RBL_REP RWL_0 SL_0 VDD VSS replica_sl
XR0_5 RBL_REP RWL_0 SL_0 VDD VSS replica_sl_zero
XR0_6 RBL_REP RWL_0 SL_0 VDD VSS replica_sl
XR0_7 RBL_REP RWL_0 SL_0 VDD VSS replica_sl_zero
XB1_0 WBL_0 WBLB_0 WWL_1 RBL_0 RWL_1 SL_0 VDD VSS bitcell_sl
XB1_1 WBL_1 WBLB_1 WWL_1 RBL_1 RWL_1 SL_0 VDD VSS bitcell_sl
XB1_2 WBL_2 WBLB_2 WWL_1 RBL_2 RWL_1 SL_0 VDD VSS bitcell_sl
XB1_3 WBL_3 WBLB_3 WWL_1 RBL_3 RWL_1 SL_0 VDD VSS bitcell_sl
XL1_0 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_1 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_2 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_3 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_4 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_5 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_6 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_7 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_8 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_9 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_10 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XL1_11 VDD RWL_1 SL_0 VDD VSS replica_sl_zero
XR1_0 RBL_REP RWL_1 SL_0 VDD VSS replica_sl
XR1_1 RBL_REP RWL_1 SL_0 VDD VSS replica_sl_zero
XR1_2 RBL_REP RWL_1 SL_0 VDD VSS replica_sl
XR1_3 RBL_REP RWL_1 SL_0 VDD VSS replica_sl_zero
XR1_4 RBL_REP RWL_1 SL_0 VDD VSS replica_sl
XR1_5 RBL_REP RWL_1 SL_0 VDD VSS replica_sl_zero
XR1_6 RBL_REP RWL_1 SL_0 VDD VSS replica_sl
XR1_7 RBL_REP RWL_1 SL_0 VDD VSS replica_sl_zero
* Row pair 1 on SL_1
XB2_0 WBL_0 WBLB_0 WWL_2 RBL_0 RWL_2 SL_1 VDD VSS bitcell_sl
XB2_1 WBL_1 WBLB_1 WWL_2 RBL_1 RWL_2 SL_1 VDD VSS bitcell_sl
XB2_2 WBL_2 WBLB_2 WWL_2 RBL_2 RWL_2 SL_1 VDD VSS bitcell_sl
XB2_3 WBL_3 WBLB_3 WWL_2 RBL_3 RWL_2 SL_1 VDD VSS bitcell_sl
XL2_0 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_1 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_2 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_3 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_4 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_5 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_6 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_7 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_8 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_9 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_10 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XL2_11 VDD RWL_2 SL_1 VDD VSS replica_sl_zero
XR2_0 RBL_REP RWL_2 SL_1 VDD VSS replica_sl
XR2_1 RBL_REP RWL_2 SL_1 VDD VSS replica_sl_zero
XR2_2 RBL_REP RWL_2 SL_1 VDD VSS replica_sl
XR2_3 RBL_REP RWL_2 SL_1 VDD VSS replica_sl_zero
XR2_4 RBL_REP RWL_2 SL_1 VDD VSS replica_sl
XR2_5 RBL_REP RWL_2 SL_1 VDD VSS replica_sl_zero
XR2_6 RBL_REP RWL_2 SL_1 VDD VSS replica_sl
XR2_7 RBL_REP RWL_2 SL_1 VDD VSS replica_sl_zero
XB3_0 WBL_0 WBLB_0 WWL_3 RBL_0 RWL_3 SL_1 VDD VSS bitcell_sl
XB3_1 WBL_1 WBLB_1 WWL_3 RBL_1 RWL_3 SL_1 VDD VSS bitcell_sl
XB3_2 WBL_2 WBLB_2 WWL_3 RBL_2 RWL_3 SL_1 VDD VSS bitcell_sl
XB3_3 WBL_3 WBLB_3 WWL_3 RBL_3 RWL_3 SL_1 VDD VSS bitcell_sl
XL3_0 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_1 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_2 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_3 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_4 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_5 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_6 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_7 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_8 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_9 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_10 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XL3_11 VDD RWL_3 SL_1 VDD VSS replica_sl_zero
XR3_0 RBL_REP RWL_3 SL_1 VDD VSS replica_sl
XR3_1 RBL_REP RWL_3 SL_1 VDD VSS replica_sl_zero
XR3_2 RBL_REP RWL_3 SL_1 VDD VSS replica_sl
XR3_3 RBL_REP RWL_3 SL_1 VDD VSS replica_sl_zero
XR3_4 RBL_REP RWL_3 SL_1 VDD VSS replica_sl
XR3_5 RBL_REP RWL_3 SL_1 VDD VSS replica_sl_zero
XR3_6 RBL_REP RWL_3 SL_1 VDD VSS replica_sl
XR3_7 RBL_REP RWL_3 SL_1 VDD VSS replica_sl_zero
* Row pair 2 on SL_2
XB4_0 WBL_0 WBLB_0 WWL_4 RBL_0 RWL_4 SL_2 VDD VSS bitcell_sl
XB4_1 WBL_1 WBLB_1 WWL_4 RBL_1 RWL_4 SL_2 VDD VSS bitcell_sl
XB4_2 WBL_2 WBLB_2 WWL_4 RBL_2 RWL_4 SL_2 VDD VSS bitcell_sl
XB4_3 WBL_3 WBLB_3 WWL_4 RBL_3 RWL_4 SL_2 VDD VSS bitcell_sl
XL4_0 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_1 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_2 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_3 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_4 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_5 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_6 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_7 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_8 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_9 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_10 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XL4_11 VDD RWL_4 SL_2 VDD VSS replica_sl_zero
XR4_0 RBL_REP RWL_4 SL_2 VDD VSS replica_sl
XR4_1 RBL_REP RWL_4 SL_2 VDD VSS replica_sl_zero
XR4_2 RBL_REP RWL_4 SL_2 VDD VSS replica_sl
XR4_3 RBL_REP RWL_4 SL_2 VDD VSS replica_sl_zero
XR4_4 RBL_REP RWL_4 SL_2 VDD VSS replica_sl
XR4_5 RBL_REP RWL_4 SL_2 VDD VSS replica_sl_zero
XR4_6 RBL_REP RWL_4 SL_2 VDD VSS replica_sl
XR4_7 RBL_REP RWL_4 SL_2 VDD VSS replica_sl_zero
XB5_0 WBL_0 WBLB_0 WWL_5 RBL_0 RWL_5 SL_2 VDD VSS bitcell_sl
XB5_1 WBL_1 WBLB_1 WWL_5 RBL_1 RWL_5 SL_2 VDD VSS bitcell_sl
XB5_2 WBL_2 WBLB_2 WWL_5 RBL_2 RWL_5 SL_2 VDD VSS bitcell_sl
XB5_3 WBL_3 WBLB_3 WWL_5 RBL_3 RWL_5 SL_2 VDD VSS bitcell_sl
XL5_0 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_1 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_2 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_3 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_4 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_5 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_6 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_7 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_8 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_9 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_10 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XL5_11 VDD RWL_5 SL_2 VDD VSS replica_sl_zero
XR5_0 RBL_REP RWL_5 SL_2 VDD VSS replica_sl
XR5_1 RBL_REP RWL_5 SL_2 VDD VSS replica_sl_zero
XR5_2 RBL_REP RWL_5 SL_2 VDD VSS replica_sl
XR5_3 RBL_REP RWL_5 SL_2 VDD VSS replica_sl_zero
XR5_4 RBL_REP RWL_5 SL_2 VDD VSS replica_sl
XR5_5 RBL_REP RWL_5 SL_2 VDD VSS replica_sl_zero
XR5_6 RBL_REP RWL_5 SL_2 VDD VSS replica_sl
XR5_7 RBL_REP RWL_5 SL_2 VDD VSS replica_sl_zero
* Row pair 3 on SL_3
XB6_0 WBL_0 WBLB_0 WWL_6 RBL_0 RWL_6 SL_3 VDD VSS bitcell_sl
XB6_1 WBL_1 WBLB_1 WWL_6 RBL_1 RWL_6 SL_3 VDD VSS bitcell_sl
XB6_2 WBL_2 WBLB_2 WWL_6 RBL_2 RWL_6 SL_3 VDD VSS bitcell_sl
XB6_3 WBL_3 WBLB_3 WWL_6 RBL_3 RWL_6 SL_3 VDD VSS bitcell_sl
XL6_0 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_1 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_2 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_3 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_4 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_5 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_6 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_7 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_8 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_9 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_10 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XL6_11 VDD RWL_6 SL_3 VDD VSS replica_sl_zero
XR6_0 RBL_REP RWL_6 SL_3 VDD VSS replica_sl
XR6_1 RBL_REP RWL_6 SL_3 VDD VSS replica_sl_zero
XR6_2 RBL_REP RWL_6 SL_3 VDD VSS replica_sl
XR6_3 RBL_REP RWL_6 SL_3 VDD VSS replica_sl_zero
XR6_4 RBL_REP RWL_6 SL_3 VDD VSS replica_sl
XR6_5 RBL_REP RWL_6 SL_3 VDD VSS replica_sl_zero
XR6_6 RBL_REP RWL_6 SL_3 VDD VSS replica_sl
XR6_7 RBL_REP RWL_6 SL_3 VDD VSS replica_sl_zero
XB7_0 WBL_0 WBLB_0 WWL_7 RBL_0 RWL_7 SL_3 VDD VSS bitcell_sl
XB7_1 WBL_1 WBLB_1 WWL_7 RBL_1 RWL_7 SL_3 VDD VSS bitcell_sl
XB7_2 WBL_2 WBLB_2 WWL_7 RBL_2 RWL_7 SL_3 VDD VSS bitcell_sl
XB7_3 WBL_3 WBLB_3 WWL_7 RBL_3 RWL_7 SL_3 VDD VSS bitcell_sl
XL7_0 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_1 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_2 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_3 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_4 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_5 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_6 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_7 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_8 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_9 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_10 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XL7_11 VDD RWL_7 SL_3 VDD VSS replica_sl_zero
XR7_0 RBL_REP RWL_7 SL_3 VDD VSS replica_sl
XR7_1 RBL_REP RWL_7 SL_3 VDD VSS replica_sl_zero
XR7_2 RBL_REP RWL_7 SL_3 VDD VSS replica_sl
XR7_3 RBL_REP RWL_7 SL_3 VDD VSS replica_sl_zero
XR7_4 RBL_REP RWL_7 SL_3 VDD VSS replica_sl
XR7_5 RBL_REP RWL_7 SL_3 VDD VSS replica_sl_zero
XR7_6 RBL_REP RWL_7 SL_3 VDD VSS replica_sl
XR7_7 RBL_REP RWL_7 SL_3 VDD VSS replica_sl_zero
* Row pair 4 on SL_4
XB8_0 WBL_0 WBLB_0 WWL_8 RBL_0 RWL_8 SL_4 VDD VSS bitcell_sl
XB8_1 WBL_1 WBLB_1 WWL_8 RBL_1 RWL_8 SL_4 VDD VSS bitcell_sl
XB8_2 WBL_2 WBLB_2 WWL_8 RBL_2 RWL_8 SL_4 VDD VSS bitcell_sl
XB8_3 WBL_3 WBLB_3 WWL_8 RBL_3 RWL_8 SL_4 VDD VSS bitcell_sl
XL8_0 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_1 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_2 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_3 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_4 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_5 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_6 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_7 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_8 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_9 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_10 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XL8_11 VDD RWL_8 SL_4 VDD VSS replica_sl_zero
XR8_0 RBL_REP RWL_8 SL_4 VDD VSS replica_sl
XR8_1 RBL_REP RWL_8 SL_4 VDD VSS replica_sl_zero
XR8_2 RBL_REP RWL_8 SL_4 VDD VSS replica_sl
XR8_3 RBL_REP RWL_8 SL_4 VDD VSS replica_sl_zero
XR8_4 RBL_REP RWL_8 SL_4 VDD VSS replica_sl
XR8_5 RBL_REP RWL_8 SL_4 VDD VSS replica_sl_zero
XR8_6 RBL_REP RWL_8 SL_4 VDD VSS replica_sl
XR8_7 RBL_REP RWL_8 SL_4 VDD VSS replica_sl_zero
XB9_0 WBL_0 WBLB_0 WWL_9 RBL_0 RWL_9 SL_4 VDD VSS bitcell_sl
XB9_1 WBL_1 WBLB_1 WWL_9 RBL_1 RWL_9 SL_4 VDD VSS bitcell_sl
XB9_2 WBL_2 WBLB_2 WWL_9 RBL_2 RWL_9 SL_4 VDD VSS bitcell_sl
XB9_3 WBL_3 WBLB_3 WWL_9 RBL_3 RWL_9 SL_4 VDD VSS bitcell_sl
XL9_0 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_1 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_2 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_3 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_4 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_5 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_6 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_7 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_8 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_9 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_10 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XL9_11 VDD RWL_9 SL_4 VDD VSS replica_sl_zero
XR9_0 RBL_REP RWL_9 SL_4 VDD VSS replica_sl
XR9_1 RBL_REP RWL_9 SL_4 VDD VSS replica_sl_zero
XR9_2 RBL_REP RWL_9 SL_4 VDD VSS replica_sl
XR9_3 RBL_REP RWL_9 SL_4 VDD VSS replica_sl_zero
XR9_4 RBL_REP RWL_9 SL_4 VDD VSS replica_sl
XR9_5 RBL_REP RWL_9 SL_4 VDD VSS replica_sl_zero
XR9_6 RBL_REP RWL_9 SL_4 VDD VSS replica_sl
XR9_7 RBL_REP RWL_9 SL_4 VDD VSS replica_sl_zero
* Row pair 5 on SL_5
XB10_0 WBL_0 WBLB_0 WWL_10 RBL_0 RWL_10 SL_5 VDD VSS bitcell_sl
XB10_1 WBL_1 WBLB_1 WWL_10 RBL_1 RWL_10 SL_5 VDD VSS bitcell_sl
XB10_2 WBL_2 WBLB_2 WWL_10 RBL_2 RWL_10 SL_5 VDD VSS bitcell_sl
XB10_3 WBL_3 WBLB_3 WWL_10 RBL_3 RWL_10 SL_5 VDD VSS bitcell_sl
XL10_0 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_1 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_2 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_3 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_4 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_5 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_6 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_7 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_8 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_9 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_10 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XL10_11 VDD RWL_10 SL_5 VDD VSS replica_sl_zero
XR10_0 RBL_REP RWL_10 SL_5 VDD VSS replica_sl
XR10_1 RBL_REP RWL_10 SL_5 VDD VSS replica_sl_zero
XR10_2 RBL_REP RWL_10 SL_5 VDD VSS replica_sl
XR10_3 RBL_REP RWL_10 SL_5 VDD VSS replica_sl_zero
XR10_4 RBL_REP RWL_10 SL_5 VDD VSS replica_sl
XR10_5 RBL_REP RWL_10 SL_5 VDD VSS replica_sl_zero
XR10_6 RBL_REP RWL_10 SL_5 VDD VSS replica_sl
XR10_7 RBL_REP RWL_10 SL_5 VDD VSS replica_sl_zero
XB11_0 WBL_0 WBLB_0 WWL_11 RBL_0 RWL_11 SL_5 VDD VSS bitcell_sl
XB11_1 WBL_1 WBLB_1 WWL_11 RBL_1 RWL_11 SL_5 VDD VSS bitcell_sl
XB11_2 WBL_2 WBLB_2 WWL_11 RBL_2 RWL_11 SL_5 VDD VSS bitcell_sl
XB11_3 WBL_3 WBLB_3 WWL_11 RBL_3 RWL_11 SL_5 VDD VSS bitcell_sl
XL11_0 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_1 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_2 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_3 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_4 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_5 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_6 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_7 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_8 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_9 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_10 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XL11_11 VDD RWL_11 SL_5 VDD VSS replica_sl_zero
XR11_0 RBL_REP RWL_11 SL_5 VDD VSS replica_sl
XR11_1 RBL_REP RWL_11 SL_5 VDD VSS replica_sl_zero
XR11_2 RBL_REP RWL_11 SL_5 VDD VSS replica_sl
XR11_3 RBL_REP RWL_11 SL_5 VDD VSS replica_sl_zero
XR11_4 RBL_REP RWL_11 SL_5 VDD VSS replica_sl
XR11_5 RBL_REP RWL_11 SL_5 VDD VSS replica_sl_zero
XR11_6 RBL_REP RWL_11 SL_5 VDD VSS replica_sl
XR11_7 RBL_REP RWL_11 SL_5 VDD VSS replica_sl_zero
* Row pair 6 on SL_6
XB12_0 WBL_0 WBLB_0 WWL_12 RBL_0 RWL_12 SL_6 VDD VSS bitcell_sl
XB12_1 WBL_1 WBLB_1 WWL_12 RBL_1 RWL_12 SL_6 VDD VSS bitcell_sl
XB12_2 WBL_2 WBLB_2 WWL_12 RBL_2 RWL_12 SL_6 VDD VSS bitcell_sl
XB12_3 WBL_3 WBLB_3 WWL_12 RBL_3 RWL_12 SL_6 VDD VSS bitcell_sl
XL12_0 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_1 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_2 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_3 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_4 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_5 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_6 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_7 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_8 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_9 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_10 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XL12_11 VDD RWL_12 SL_6 VDD VSS replica_sl_zero
XR12_0 RBL_REP RWL_12 SL_6 VDD VSS replica_sl
XR12_1 RBL_REP RWL_12 SL_6 VDD VSS replica_sl_zero
XR12_2 RBL_REP RWL_12 SL_6 VDD VSS replica_sl
XR12_3 RBL_REP RWL_12 SL_6 VDD VSS replica_sl_zero
XR12_4 RBL_REP RWL_12 SL_6 VDD VSS replica_sl
XR12_5 RBL_REP RWL_12 SL_6 VDD VSS replica_sl_zero
XR12_6 RBL_REP RWL_12 SL_6 VDD VSS replica_sl
XR12_7 RBL_REP RWL_12 SL_6 VDD VSS replica_sl_zero
XB13_0 WBL_0 WBLB_0 WWL_13 RBL_0 RWL_13 SL_6 VDD VSS bitcell_sl
XB13_1 WBL_1 WBLB_1 WWL_13 RBL_1 RWL_13 SL_6 VDD VSS bitcell_sl
XB13_2 WBL_2 WBLB_2 WWL_13 RBL_2 RWL_13 SL_6 VDD VSS bitcell_sl
XB13_3 WBL_3 WBLB_3 WWL_13 RBL_3 RWL_13 SL_6 VDD VSS bitcell_sl
XL13_0 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_1 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_2 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_3 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_4 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_5 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_6 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_7 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_8 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_9 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_10 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XL13_11 VDD RWL_13 SL_6 VDD VSS replica_sl_zero
XR13_0 RBL_REP RWL_13 SL_6 VDD VSS replica_sl
XR13_1 RBL_REP RWL_13 SL_6 VDD VSS replica_sl_zero
XR13_2 RBL_REP RWL_13 SL_6 VDD VSS replica_sl
XR13_3 RBL_REP RWL_13 SL_6 VDD VSS replica_sl_zero
XR13_4 RBL_REP RWL_13 SL_6 VDD VSS replica_sl
XR13_5 RBL_REP RWL_13 SL_6 VDD VSS replica_sl_zero
XR13_6 RBL_REP RWL_13 SL_6 VDD VSS replica_sl
XR13_7 RBL_REP RWL_13 SL_6 VDD VSS replica_sl_zero
* Row pair 7 on SL_7
XB14_0 WBL_0 WBLB_0 WWL_14 RBL_0 RWL_14 SL_7 VDD VSS bitcell_sl
XB14_1 WBL_1 WBLB_1 WWL_14 RBL_1 RWL_14 SL_7 VDD VSS bitcell_sl
XB14_2 WBL_2 WBLB_2 WWL_14 RBL_2 RWL_14 SL_7 VDD VSS bitcell_sl
XB14_3 WBL_3 WBLB_3 WWL_14 RBL_3 RWL_14 SL_7 VDD VSS bitcell_sl
XL14_0 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_1 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_2 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_3 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_4 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_5 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_6 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_7 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_8 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_9 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_10 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XL14_11 VDD RWL_14 SL_7 VDD VSS replica_sl_zero
XR14_0 RBL_REP RWL_14 SL_7 VDD VSS replica_sl
XR14_1 RBL_REP RWL_14 SL_7 VDD VSS replica_sl_zero
XR14_2 RBL_REP RWL_14 SL_7 VDD VSS replica_sl
XR14_3 RBL_REP RWL_14 SL_7 VDD VSS replica_sl_zero
XR14_4 RBL_REP RWL_14 SL_7 VDD VSS replica_sl
XR14_5 RBL_REP RWL_14 SL_7 VDD VSS replica_sl_zero
XR14_6 RBL_REP RWL_14 SL_7 VDD VSS replica_sl
XR14_7 RBL_REP RWL_14 SL_7 VDD VSS replica_sl_zero
XB15_0 WBL_0 WBLB_0 WWL_15 RBL_0 RWL_15 SL_7 VDD VSS bitcell_sl
XB15_1 WBL_1 WBLB_1 WWL_15 RBL_1 RWL_15 SL_7 VDD VSS bitcell_sl
XB15_2 WBL_2 WBLB_2 WWL_15 RBL_2 RWL_15 SL_7 VDD VSS bitcell_sl
XB15_3 WBL_3 WBLB_3 WWL_15 RBL_3 RWL_15 SL_7 VDD VSS bitcell_sl
XL15_0 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_1 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_2 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_3 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_4 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_5 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_6 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_7 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_8 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_9 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_10 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XL15_11 VDD RWL_15 SL_7 VDD VSS replica_sl_zero
XR15_0 RBL_REP RWL_15 SL_7 VDD VSS replica_sl
XR15_1 RBL_REP RWL_15 SL_7 VDD VSS replica_sl_zero
XR15_2 RBL_REP RWL_15 SL_7 VDD VSS replica_sl
XR15_3 RBL_REP RWL_15 SL_7 VDD VSS replica_sl_zero
XR15_4 RBL_REP RWL_15 SL_7 VDD VSS replica_sl
XR15_5 RBL_REP RWL_15 SL_7 VDD VSS replica_sl_zero
XR15_6 RBL_REP RWL_15 SL_7 VDD VSS replica_sl
XR15_7 RBL_REP RWL_15 SL_7 VDD VSS replica_sl_zero
* Edge dummies above the array
XD1_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XD1_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XD1_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XD1_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XD1_4 VSS VSS VDD VDD VSS edge_dummy
XD1_5 VSS VSS VDD VDD VSS edge_dummy
XD1_6 VSS VSS VDD VDD VSS edge_dummy
XD1_7 VSS VSS VDD VDD VSS edge_dummy
XD1_8 VSS VSS VDD VDD VSS edge_dummy
XD1_9 VSS VSS VDD VDD VSS edge_dummy
XD1_10 VSS VSS VDD VDD VSS edge_dummy
XD1_11 VSS VSS VDD VDD VSS edge_dummy
XD1_12 VSS VSS VDD VDD VSS edge_dummy
XD1_13 VSS VSS VDD VDD VSS edge_dummy
XD1_14 VSS VSS VDD VDD VSS edge_dummy
XD1_15 VSS VSS VDD VDD VSS edge_dummy
XD1_16 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_17 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_18 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_19 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_20 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_21 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_22 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_23 VSS VSS RBL_REP VDD VSS edge_dummy
* Precharge
XP0 RBL_0 PRE_N VDD precharge
XP1 RBL_1 PRE_N VDD precharge
XP2 RBL_2 PRE_N VDD precharge
XP3 RBL_3 PRE_N VDD precharge
XP16 RBL_REP PRE_N VDD precharge
XP17 RBL_REP PRE_N VDD precharge
XP18 RBL_REP PRE_N VDD precharge
XP19 RBL_REP PRE_N VDD precharge
XP20 RBL_REP PRE_N VDD precharge
XP21 RBL_REP PRE_N VDD precharge
XP22 RBL_REP PRE_N VDD precharge
XP23 RBL_REP PRE_N VDD precharge
* RBL loads, the replica's as devices
XC0 RBL_0 VSS rbl_load
XC1 RBL_1 VSS rbl_load
XC2 RBL_2 VSS rbl_load
XC3 RBL_3 VSS rbl_load
XC16 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC17 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC18 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC19 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC20 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC21 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC22 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC23 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
* Sense pairs
XS0 RBL_0 OR_0 NOR_0 AND_0 NAND_0 VDD VSS sense_pair
XS1 RBL_1 OR_1 NOR_1 AND_1 NAND_1 VDD VSS sense_pair
XS2 RBL_2 OR_2 NOR_2 AND_2 NAND_2 VDD VSS sense_pair
XS3 RBL_3 OR_3 NOR_3 AND_3 NAND_3 VDD VSS sense_pair
* Detector on the replica RBL
XDET RBL_REP DONE DONE_N VDD VSS detector
* RWL drivers
XW0 RWL_IN_0 DONE_N RWL_0 VDD VSS rwl_driver
XW1 RWL_IN_1 DONE_N RWL_1 VDD VSS rwl_driver
XW2 RWL_IN_2 DONE_N RWL_2 VDD VSS rwl_driver
XW3 RWL_IN_3 DONE_N RWL_3 VDD VSS rwl_driver
XW4 RWL_IN_4 DONE_N RWL_4 VDD VSS rwl_driver
XW5 RWL_IN_5 DONE_N RWL_5 VDD VSS rwl_driver
XW6 RWL_IN_6 DONE_N RWL_6 VDD VSS rwl_driver
XW7 RWL_IN_7 DONE_N RWL_7 VDD VSS rwl_driver
XW8 RWL_IN_8 DONE_N RWL_8 VDD VSS rwl_driver
XW9 RWL_IN_9 DONE_N RWL_9 VDD VSS rwl_driver
XW10 RWL_IN_10 DONE_N RWL_10 VDD VSS rwl_driver
XW11 RWL_IN_11 DONE_N RWL_11 VDD VSS rwl_driver
XW12 RWL_IN_12 DONE_N RWL_12 VDD VSS rwl_driver
XW13 RWL_IN_13 DONE_N RWL_13 VDD VSS rwl_driver
XW14 RWL_IN_14 DONE_N RWL_14 VDD VSS rwl_driver
XW15 RWL_IN_15 DONE_N RWL_15 VDD VSS rwl_driver
* SL drivers at both ends of each row pair
XSL0_0 SL_SEL_0 SL_0 VDD VSS sl_driver
XSL0_1 SL_SEL_0 SL_0 VDD VSS sl_driver
XSL1_0 SL_SEL_1 SL_1 VDD VSS sl_driver
XSL1_1 SL_SEL_1 SL_1 VDD VSS sl_driver
XSL2_0 SL_SEL_2 SL_2 VDD VSS sl_driver
XSL2_1 SL_SEL_2 SL_2 VDD VSS sl_driver
XSL3_0 SL_SEL_3 SL_3 VDD VSS sl_driver
XSL3_1 SL_SEL_3 SL_3 VDD VSS sl_driver
XSL4_0 SL_SEL_4 SL_4 VDD VSS sl_driver
XSL4_1 SL_SEL_4 SL_4 VDD VSS sl_driver
XSL5_0 SL_SEL_5 SL_5 VDD VSS sl_driver
XSL5_1 SL_SEL_5 SL_5 VDD VSS sl_driver
XSL6_0 SL_SEL_6 SL_6 VDD VSS sl_driver
XSL6_1 SL_SEL_6 SL_6 VDD VSS sl_driver
XSL7_0 SL_SEL_7 SL_7 VDD VSS sl_driver
XSL7_1 SL_SEL_7 SL_7 VDD VSS sl_driver
.ends array_sl_16x4
