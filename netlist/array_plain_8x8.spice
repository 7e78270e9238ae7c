* Plain 8T tile of 8 rows by 8 columns, written by netlist/tile.tcl

.subckt array_plain_8x8 WBL_0 WBL_1 WBL_2 WBL_3 WBL_4 WBL_5 WBL_6 WBL_7
+ WBLB_0 WBLB_1 WBLB_2 WBLB_3 WBLB_4 WBLB_5 WBLB_6 WBLB_7
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7
+ RWL_IN_0 RWL_IN_1 RWL_IN_2 RWL_IN_3 RWL_IN_4 RWL_IN_5 RWL_IN_6 RWL_IN_7
+ PRE_N
+ OR_0 OR_1 OR_2 OR_3 OR_4 OR_5 OR_6 OR_7
+ NOR_0 NOR_1 NOR_2 NOR_3 NOR_4 NOR_5 NOR_6 NOR_7
+ AND_0 AND_1 AND_2 AND_3 AND_4 AND_5 AND_6 AND_7
+ NAND_0 NAND_1 NAND_2 NAND_3 NAND_4 NAND_5 NAND_6 NAND_7
+ DONE VDD VSS
* Edge dummies below the array
XD0_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XD0_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XD0_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XD0_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XD0_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XD0_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XD0_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XD0_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XD0_8 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_9 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_10 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_11 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_12 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_13 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_14 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_15 VSS VSS RBL_REP VDD VSS edge_dummy
* Row pair 0
XB0_0 WBL_0 WBLB_0 WWL_0 RBL_0 RWL_0 VDD VSS bitcell_plain
XB0_1 WBL_1 WBLB_1 WWL_0 RBL_1 RWL_0 VDD VSS bitcell_plain
XB0_2 WBL_2 WBLB_2 WWL_0 RBL_2 RWL_0 VDD VSS bitcell_plain
XB0_3 WBL_3 WBLB_3 WWL_0 RBL_3 RWL_0 VDD VSS bitcell_plain
XB0_4 WBL_4 WBLB_4 WWL_0 RBL_4 RWL_0 VDD VSS bitcell_plain
XB0_5 WBL_5 WBLB_5 WWL_0 RBL_5 RWL_0 VDD VSS bitcell_plain
XB0_6 WBL_6 WBLB_6 WWL_0 RBL_6 RWL_0 VDD VSS bitcell_plain
XB0_7 WBL_7 WBLB_7 WWL_0 RBL_7 RWL_0 VDD VSS bitcell_plain
XR0_0 RBL_REP RWL_0 VDD VSS replica_plain
XR0_1 RBL_REP RWL_0 VDD VSS replica_plain_zero
XR0_2 RBL_REP RWL_0 VDD VSS replica_plain
XR0_3 RBL_REP RWL_0 VDD VSS replica_plain_zero
XR0_4 RBL_REP RWL_0 VDD VSS replica_plain
XR0_5 RBL_REP RWL_0 VDD VSS replica_plain_zero
XR0_6 RBL_REP RWL_0 VDD VSS replica_plain
XR0_7 RBL_REP RWL_0 VDD VSS replica_plain_zero
XB1_0 WBL_0 WBLB_0 WWL_1 RBL_0 RWL_1 VDD VSS bitcell_plain
XB1_1 WBL_1 WBLB_1 WWL_1 RBL_1 RWL_1 VDD VSS bitcell_plain
XB1_2 WBL_2 WBLB_2 WWL_1 RBL_2 RWL_1 VDD VSS bitcell_plain
XB1_3 WBL_3 WBLB_3 WWL_1 RBL_3 RWL_1 VDD VSS bitcell_plain
XB1_4 WBL_4 WBLB_4 WWL_1 RBL_4 RWL_1 VDD VSS bitcell_plain
XB1_5 WBL_5 WBLB_5 WWL_1 RBL_5 RWL_1 VDD VSS bitcell_plain
XB1_6 WBL_6 WBLB_6 WWL_1 RBL_6 RWL_1 VDD VSS bitcell_plain
XB1_7 WBL_7 WBLB_7 WWL_1 RBL_7 RWL_1 VDD VSS bitcell_plain
XR1_0 RBL_REP RWL_1 VDD VSS replica_plain
XR1_1 RBL_REP RWL_1 VDD VSS replica_plain_zero
XR1_2 RBL_REP RWL_1 VDD VSS replica_plain
XR1_3 RBL_REP RWL_1 VDD VSS replica_plain_zero
XR1_4 RBL_REP RWL_1 VDD VSS replica_plain
XR1_5 RBL_REP RWL_1 VDD VSS replica_plain_zero
XR1_6 RBL_REP RWL_1 VDD VSS replica_plain
XR1_7 RBL_REP RWL_1 VDD VSS replica_plain_zero
* Row pair 1
XB2_0 WBL_0 WBLB_0 WWL_2 RBL_0 RWL_2 VDD VSS bitcell_plain
XB2_1 WBL_1 WBLB_1 WWL_2 RBL_1 RWL_2 VDD VSS bitcell_plain
XB2_2 WBL_2 WBLB_2 WWL_2 RBL_2 RWL_2 VDD VSS bitcell_plain
XB2_3 WBL_3 WBLB_3 WWL_2 RBL_3 RWL_2 VDD VSS bitcell_plain
XB2_4 WBL_4 WBLB_4 WWL_2 RBL_4 RWL_2 VDD VSS bitcell_plain
XB2_5 WBL_5 WBLB_5 WWL_2 RBL_5 RWL_2 VDD VSS bitcell_plain
XB2_6 WBL_6 WBLB_6 WWL_2 RBL_6 RWL_2 VDD VSS bitcell_plain
XB2_7 WBL_7 WBLB_7 WWL_2 RBL_7 RWL_2 VDD VSS bitcell_plain
XR2_0 RBL_REP RWL_2 VDD VSS replica_plain
XR2_1 RBL_REP RWL_2 VDD VSS replica_plain_zero
XR2_2 RBL_REP RWL_2 VDD VSS replica_plain
XR2_3 RBL_REP RWL_2 VDD VSS replica_plain_zero
XR2_4 RBL_REP RWL_2 VDD VSS replica_plain
XR2_5 RBL_REP RWL_2 VDD VSS replica_plain_zero
XR2_6 RBL_REP RWL_2 VDD VSS replica_plain
XR2_7 RBL_REP RWL_2 VDD VSS replica_plain_zero
XB3_0 WBL_0 WBLB_0 WWL_3 RBL_0 RWL_3 VDD VSS bitcell_plain
XB3_1 WBL_1 WBLB_1 WWL_3 RBL_1 RWL_3 VDD VSS bitcell_plain
XB3_2 WBL_2 WBLB_2 WWL_3 RBL_2 RWL_3 VDD VSS bitcell_plain
XB3_3 WBL_3 WBLB_3 WWL_3 RBL_3 RWL_3 VDD VSS bitcell_plain
XB3_4 WBL_4 WBLB_4 WWL_3 RBL_4 RWL_3 VDD VSS bitcell_plain
XB3_5 WBL_5 WBLB_5 WWL_3 RBL_5 RWL_3 VDD VSS bitcell_plain
XB3_6 WBL_6 WBLB_6 WWL_3 RBL_6 RWL_3 VDD VSS bitcell_plain
XB3_7 WBL_7 WBLB_7 WWL_3 RBL_7 RWL_3 VDD VSS bitcell_plain
XR3_0 RBL_REP RWL_3 VDD VSS replica_plain
XR3_1 RBL_REP RWL_3 VDD VSS replica_plain_zero
XR3_2 RBL_REP RWL_3 VDD VSS replica_plain
XR3_3 RBL_REP RWL_3 VDD VSS replica_plain_zero
XR3_4 RBL_REP RWL_3 VDD VSS replica_plain
XR3_5 RBL_REP RWL_3 VDD VSS replica_plain_zero
XR3_6 RBL_REP RWL_3 VDD VSS replica_plain
XR3_7 RBL_REP RWL_3 VDD VSS replica_plain_zero
* Row pair 2
XB4_0 WBL_0 WBLB_0 WWL_4 RBL_0 RWL_4 VDD VSS bitcell_plain
XB4_1 WBL_1 WBLB_1 WWL_4 RBL_1 RWL_4 VDD VSS bitcell_plain
XB4_2 WBL_2 WBLB_2 WWL_4 RBL_2 RWL_4 VDD VSS bitcell_plain
XB4_3 WBL_3 WBLB_3 WWL_4 RBL_3 RWL_4 VDD VSS bitcell_plain
XB4_4 WBL_4 WBLB_4 WWL_4 RBL_4 RWL_4 VDD VSS bitcell_plain
XB4_5 WBL_5 WBLB_5 WWL_4 RBL_5 RWL_4 VDD VSS bitcell_plain
XB4_6 WBL_6 WBLB_6 WWL_4 RBL_6 RWL_4 VDD VSS bitcell_plain
XB4_7 WBL_7 WBLB_7 WWL_4 RBL_7 RWL_4 VDD VSS bitcell_plain
XR4_0 RBL_REP RWL_4 VDD VSS replica_plain
XR4_1 RBL_REP RWL_4 VDD VSS replica_plain_zero
XR4_2 RBL_REP RWL_4 VDD VSS replica_plain
XR4_3 RBL_REP RWL_4 VDD VSS replica_plain_zero
XR4_4 RBL_REP RWL_4 VDD VSS replica_plain
XR4_5 RBL_REP RWL_4 VDD VSS replica_plain_zero
XR4_6 RBL_REP RWL_4 VDD VSS replica_plain
XR4_7 RBL_REP RWL_4 VDD VSS replica_plain_zero
XB5_0 WBL_0 WBLB_0 WWL_5 RBL_0 RWL_5 VDD VSS bitcell_plain
XB5_1 WBL_1 WBLB_1 WWL_5 RBL_1 RWL_5 VDD VSS bitcell_plain
XB5_2 WBL_2 WBLB_2 WWL_5 RBL_2 RWL_5 VDD VSS bitcell_plain
XB5_3 WBL_3 WBLB_3 WWL_5 RBL_3 RWL_5 VDD VSS bitcell_plain
XB5_4 WBL_4 WBLB_4 WWL_5 RBL_4 RWL_5 VDD VSS bitcell_plain
XB5_5 WBL_5 WBLB_5 WWL_5 RBL_5 RWL_5 VDD VSS bitcell_plain
XB5_6 WBL_6 WBLB_6 WWL_5 RBL_6 RWL_5 VDD VSS bitcell_plain
XB5_7 WBL_7 WBLB_7 WWL_5 RBL_7 RWL_5 VDD VSS bitcell_plain
XR5_0 RBL_REP RWL_5 VDD VSS replica_plain
XR5_1 RBL_REP RWL_5 VDD VSS replica_plain_zero
XR5_2 RBL_REP RWL_5 VDD VSS replica_plain
XR5_3 RBL_REP RWL_5 VDD VSS replica_plain_zero
XR5_4 RBL_REP RWL_5 VDD VSS replica_plain
XR5_5 RBL_REP RWL_5 VDD VSS replica_plain_zero
XR5_6 RBL_REP RWL_5 VDD VSS replica_plain
XR5_7 RBL_REP RWL_5 VDD VSS replica_plain_zero
* Row pair 3
XB6_0 WBL_0 WBLB_0 WWL_6 RBL_0 RWL_6 VDD VSS bitcell_plain
XB6_1 WBL_1 WBLB_1 WWL_6 RBL_1 RWL_6 VDD VSS bitcell_plain
XB6_2 WBL_2 WBLB_2 WWL_6 RBL_2 RWL_6 VDD VSS bitcell_plain
XB6_3 WBL_3 WBLB_3 WWL_6 RBL_3 RWL_6 VDD VSS bitcell_plain
XB6_4 WBL_4 WBLB_4 WWL_6 RBL_4 RWL_6 VDD VSS bitcell_plain
XB6_5 WBL_5 WBLB_5 WWL_6 RBL_5 RWL_6 VDD VSS bitcell_plain
XB6_6 WBL_6 WBLB_6 WWL_6 RBL_6 RWL_6 VDD VSS bitcell_plain
XB6_7 WBL_7 WBLB_7 WWL_6 RBL_7 RWL_6 VDD VSS bitcell_plain
XR6_0 RBL_REP RWL_6 VDD VSS replica_plain
XR6_1 RBL_REP RWL_6 VDD VSS replica_plain_zero
XR6_2 RBL_REP RWL_6 VDD VSS replica_plain
XR6_3 RBL_REP RWL_6 VDD VSS replica_plain_zero
XR6_4 RBL_REP RWL_6 VDD VSS replica_plain
XR6_5 RBL_REP RWL_6 VDD VSS replica_plain_zero
XR6_6 RBL_REP RWL_6 VDD VSS replica_plain
XR6_7 RBL_REP RWL_6 VDD VSS replica_plain_zero
XB7_0 WBL_0 WBLB_0 WWL_7 RBL_0 RWL_7 VDD VSS bitcell_plain
XB7_1 WBL_1 WBLB_1 WWL_7 RBL_1 RWL_7 VDD VSS bitcell_plain
XB7_2 WBL_2 WBLB_2 WWL_7 RBL_2 RWL_7 VDD VSS bitcell_plain
XB7_3 WBL_3 WBLB_3 WWL_7 RBL_3 RWL_7 VDD VSS bitcell_plain
XB7_4 WBL_4 WBLB_4 WWL_7 RBL_4 RWL_7 VDD VSS bitcell_plain
XB7_5 WBL_5 WBLB_5 WWL_7 RBL_5 RWL_7 VDD VSS bitcell_plain
XB7_6 WBL_6 WBLB_6 WWL_7 RBL_6 RWL_7 VDD VSS bitcell_plain
XB7_7 WBL_7 WBLB_7 WWL_7 RBL_7 RWL_7 VDD VSS bitcell_plain
XR7_0 RBL_REP RWL_7 VDD VSS replica_plain
XR7_1 RBL_REP RWL_7 VDD VSS replica_plain_zero
XR7_2 RBL_REP RWL_7 VDD VSS replica_plain
XR7_3 RBL_REP RWL_7 VDD VSS replica_plain_zero
XR7_4 RBL_REP RWL_7 VDD VSS replica_plain
XR7_5 RBL_REP RWL_7 VDD VSS replica_plain_zero
XR7_6 RBL_REP RWL_7 VDD VSS replica_plain
XR7_7 RBL_REP RWL_7 VDD VSS replica_plain_zero
* Dummy rows up to 16 rows of RBL load
XY8_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XY8_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XY8_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XY8_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XY8_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XY8_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XY8_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XY8_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XY8_8 VSS VSS RBL_REP VDD VSS edge_dummy
XY8_9 VSS VSS RBL_REP VDD VSS edge_dummy
XY8_10 VSS VSS RBL_REP VDD VSS edge_dummy
XY8_11 VSS VSS RBL_REP VDD VSS edge_dummy
XY8_12 VSS VSS RBL_REP VDD VSS edge_dummy
XY8_13 VSS VSS RBL_REP VDD VSS edge_dummy
XY8_14 VSS VSS RBL_REP VDD VSS edge_dummy
XY8_15 VSS VSS RBL_REP VDD VSS edge_dummy
XY9_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XY9_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XY9_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XY9_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XY9_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XY9_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XY9_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XY9_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XY9_8 VSS VSS RBL_REP VDD VSS edge_dummy
XY9_9 VSS VSS RBL_REP VDD VSS edge_dummy
XY9_10 VSS VSS RBL_REP VDD VSS edge_dummy
XY9_11 VSS VSS RBL_REP VDD VSS edge_dummy
XY9_12 VSS VSS RBL_REP VDD VSS edge_dummy
XY9_13 VSS VSS RBL_REP VDD VSS edge_dummy
XY9_14 VSS VSS RBL_REP VDD VSS edge_dummy
XY9_15 VSS VSS RBL_REP VDD VSS edge_dummy
XY10_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XY10_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XY10_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XY10_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XY10_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XY10_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XY10_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XY10_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XY10_8 VSS VSS RBL_REP VDD VSS edge_dummy
XY10_9 VSS VSS RBL_REP VDD VSS edge_dummy
XY10_10 VSS VSS RBL_REP VDD VSS edge_dummy
XY10_11 VSS VSS RBL_REP VDD VSS edge_dummy
XY10_12 VSS VSS RBL_REP VDD VSS edge_dummy
XY10_13 VSS VSS RBL_REP VDD VSS edge_dummy
XY10_14 VSS VSS RBL_REP VDD VSS edge_dummy
XY10_15 VSS VSS RBL_REP VDD VSS edge_dummy
XY11_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XY11_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XY11_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XY11_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XY11_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XY11_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XY11_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XY11_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XY11_8 VSS VSS RBL_REP VDD VSS edge_dummy
XY11_9 VSS VSS RBL_REP VDD VSS edge_dummy
XY11_10 VSS VSS RBL_REP VDD VSS edge_dummy
XY11_11 VSS VSS RBL_REP VDD VSS edge_dummy
XY11_12 VSS VSS RBL_REP VDD VSS edge_dummy
XY11_13 VSS VSS RBL_REP VDD VSS edge_dummy
XY11_14 VSS VSS RBL_REP VDD VSS edge_dummy
XY11_15 VSS VSS RBL_REP VDD VSS edge_dummy
XY12_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XY12_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XY12_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XY12_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XY12_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XY12_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XY12_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XY12_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XY12_8 VSS VSS RBL_REP VDD VSS edge_dummy
XY12_9 VSS VSS RBL_REP VDD VSS edge_dummy
XY12_10 VSS VSS RBL_REP VDD VSS edge_dummy
XY12_11 VSS VSS RBL_REP VDD VSS edge_dummy
XY12_12 VSS VSS RBL_REP VDD VSS edge_dummy
XY12_13 VSS VSS RBL_REP VDD VSS edge_dummy
XY12_14 VSS VSS RBL_REP VDD VSS edge_dummy
XY12_15 VSS VSS RBL_REP VDD VSS edge_dummy
XY13_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XY13_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XY13_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XY13_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XY13_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XY13_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XY13_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XY13_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XY13_8 VSS VSS RBL_REP VDD VSS edge_dummy
XY13_9 VSS VSS RBL_REP VDD VSS edge_dummy
XY13_10 VSS VSS RBL_REP VDD VSS edge_dummy
XY13_11 VSS VSS RBL_REP VDD VSS edge_dummy
XY13_12 VSS VSS RBL_REP VDD VSS edge_dummy
XY13_13 VSS VSS RBL_REP VDD VSS edge_dummy
XY13_14 VSS VSS RBL_REP VDD VSS edge_dummy
XY13_15 VSS VSS RBL_REP VDD VSS edge_dummy
XY14_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XY14_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XY14_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XY14_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XY14_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XY14_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XY14_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XY14_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XY14_8 VSS VSS RBL_REP VDD VSS edge_dummy
XY14_9 VSS VSS RBL_REP VDD VSS edge_dummy
XY14_10 VSS VSS RBL_REP VDD VSS edge_dummy
XY14_11 VSS VSS RBL_REP VDD VSS edge_dummy
XY14_12 VSS VSS RBL_REP VDD VSS edge_dummy
XY14_13 VSS VSS RBL_REP VDD VSS edge_dummy
XY14_14 VSS VSS RBL_REP VDD VSS edge_dummy
XY14_15 VSS VSS RBL_REP VDD VSS edge_dummy
XY15_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XY15_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XY15_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XY15_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XY15_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XY15_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XY15_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XY15_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XY15_8 VSS VSS RBL_REP VDD VSS edge_dummy
XY15_9 VSS VSS RBL_REP VDD VSS edge_dummy
XY15_10 VSS VSS RBL_REP VDD VSS edge_dummy
XY15_11 VSS VSS RBL_REP VDD VSS edge_dummy
XY15_12 VSS VSS RBL_REP VDD VSS edge_dummy
XY15_13 VSS VSS RBL_REP VDD VSS edge_dummy
XY15_14 VSS VSS RBL_REP VDD VSS edge_dummy
XY15_15 VSS VSS RBL_REP VDD VSS edge_dummy
* Edge dummies above the array
XD1_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XD1_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XD1_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XD1_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XD1_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XD1_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XD1_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XD1_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XD1_8 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_9 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_10 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_11 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_12 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_13 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_14 VSS VSS RBL_REP VDD VSS edge_dummy
XD1_15 VSS VSS RBL_REP VDD VSS edge_dummy
* Precharge
XP0 RBL_0 PRE_N VDD precharge
XP1 RBL_1 PRE_N VDD precharge
XP2 RBL_2 PRE_N VDD precharge
XP3 RBL_3 PRE_N VDD precharge
XP4 RBL_4 PRE_N VDD precharge
XP5 RBL_5 PRE_N VDD precharge
XP6 RBL_6 PRE_N VDD precharge
XP7 RBL_7 PRE_N VDD precharge
XP8 RBL_REP PRE_N VDD precharge
XP9 RBL_REP PRE_N VDD precharge
XP10 RBL_REP PRE_N VDD precharge
XP11 RBL_REP PRE_N VDD precharge
XP12 RBL_REP PRE_N VDD precharge
XP13 RBL_REP PRE_N VDD precharge
XP14 RBL_REP PRE_N VDD precharge
XP15 RBL_REP PRE_N VDD precharge
* RBL loads, the replica's as devices
XC0 RBL_0 VSS rbl_load
XC1 RBL_1 VSS rbl_load
XC2 RBL_2 VSS rbl_load
XC3 RBL_3 VSS rbl_load
XC4 RBL_4 VSS rbl_load
XC5 RBL_5 VSS rbl_load
XC6 RBL_6 VSS rbl_load
XC7 RBL_7 VSS rbl_load
XC8 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC9 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC10 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC11 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC12 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC13 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC14 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
XC15 VDD RBL_REP VDD VDD sg13_lv_pmos w=3.49u l=3.44u ng=1
* Sense pairs
XS0 RBL_0 OR_0 NOR_0 AND_0 NAND_0 VDD VSS sense_pair
XS1 RBL_1 OR_1 NOR_1 AND_1 NAND_1 VDD VSS sense_pair
XS2 RBL_2 OR_2 NOR_2 AND_2 NAND_2 VDD VSS sense_pair
XS3 RBL_3 OR_3 NOR_3 AND_3 NAND_3 VDD VSS sense_pair
XS4 RBL_4 OR_4 NOR_4 AND_4 NAND_4 VDD VSS sense_pair
XS5 RBL_5 OR_5 NOR_5 AND_5 NAND_5 VDD VSS sense_pair
XS6 RBL_6 OR_6 NOR_6 AND_6 NAND_6 VDD VSS sense_pair
XS7 RBL_7 OR_7 NOR_7 AND_7 NAND_7 VDD VSS sense_pair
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
.ends array_plain_8x8
