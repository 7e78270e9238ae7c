* Plain 8T tile of 16 rows by 16 columns, written by netlist/tile.tcl

.subckt array_plain_16x16 WBL_0 WBL_1 WBL_2 WBL_3 WBL_4 WBL_5 WBL_6 WBL_7 WBL_8 WBL_9 WBL_10 WBL_11 WBL_12 WBL_13 WBL_14 WBL_15
+ WBLB_0 WBLB_1 WBLB_2 WBLB_3 WBLB_4 WBLB_5 WBLB_6 WBLB_7 WBLB_8 WBLB_9 WBLB_10 WBLB_11 WBLB_12 WBLB_13 WBLB_14 WBLB_15
+ WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15
+ RWL_IN_0 RWL_IN_1 RWL_IN_2 RWL_IN_3 RWL_IN_4 RWL_IN_5 RWL_IN_6 RWL_IN_7 RWL_IN_8 RWL_IN_9 RWL_IN_10 RWL_IN_11 RWL_IN_12 RWL_IN_13 RWL_IN_14 RWL_IN_15
+ PRE_N
+ OR_0 OR_1 OR_2 OR_3 OR_4 OR_5 OR_6 OR_7 OR_8 OR_9 OR_10 OR_11 OR_12 OR_13 OR_14 OR_15
+ NOR_0 NOR_1 NOR_2 NOR_3 NOR_4 NOR_5 NOR_6 NOR_7 NOR_8 NOR_9 NOR_10 NOR_11 NOR_12 NOR_13 NOR_14 NOR_15
+ AND_0 AND_1 AND_2 AND_3 AND_4 AND_5 AND_6 AND_7 AND_8 AND_9 AND_10 AND_11 AND_12 AND_13 AND_14 AND_15
+ NAND_0 NAND_1 NAND_2 NAND_3 NAND_4 NAND_5 NAND_6 NAND_7 NAND_8 NAND_9 NAND_10 NAND_11 NAND_12 NAND_13 NAND_14 NAND_15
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
XD0_8 WBL_8 WBLB_8 RBL_8 VDD VSS edge_dummy
XD0_9 WBL_9 WBLB_9 RBL_9 VDD VSS edge_dummy
XD0_10 WBL_10 WBLB_10 RBL_10 VDD VSS edge_dummy
XD0_11 WBL_11 WBLB_11 RBL_11 VDD VSS edge_dummy
XD0_12 WBL_12 WBLB_12 RBL_12 VDD VSS edge_dummy
XD0_13 WBL_13 WBLB_13 RBL_13 VDD VSS edge_dummy
XD0_14 WBL_14 WBLB_14 RBL_14 VDD VSS edge_dummy
XD0_15 WBL_15 WBLB_15 RBL_15 VDD VSS edge_dummy
XD0_16 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_17 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_18 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_19 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_20 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_21 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_22 VSS VSS RBL_REP VDD VSS edge_dummy
XD0_23 VSS VSS RBL_REP VDD VSS edge_dummy
* Row pair 0
XB0_0 WBL_0 WBLB_0 WWL_0 RBL_0 RWL_0 VDD VSS bitcell_plain
XB0_1 WBL_1 WBLB_1 WWL_0 RBL_1 RWL_0 VDD VSS bitcell_plain
XB0_2 WBL_2 WBLB_2 WWL_0 RBL_2 RWL_0 VDD VSS bitcell_plain
XB0_3 WBL_3 WBLB_3 WWL_0 RBL_3 RWL_0 VDD VSS bitcell_plain
XB0_4 WBL_4 WBLB_4 WWL_0 RBL_4 RWL_0 VDD VSS bitcell_plain
XB0_5 WBL_5 WBLB_5 WWL_0 RBL_5 RWL_0 VDD VSS bitcell_plain
XB0_6 WBL_6 WBLB_6 WWL_0 RBL_6 RWL_0 VDD VSS bitcell_plain
XB0_7 WBL_7 WBLB_7 WWL_0 RBL_7 RWL_0 VDD VSS bitcell_plain
XB0_8 WBL_8 WBLB_8 WWL_0 RBL_8 RWL_0 VDD VSS bitcell_plain
XB0_9 WBL_9 WBLB_9 WWL_0 RBL_9 RWL_0 VDD VSS bitcell_plain
XB0_10 WBL_10 WBLB_10 WWL_0 RBL_10 RWL_0 VDD VSS bitcell_plain
XB0_11 WBL_11 WBLB_11 WWL_0 RBL_11 RWL_0 VDD VSS bitcell_plain
XB0_12 WBL_12 WBLB_12 WWL_0 RBL_12 RWL_0 VDD VSS bitcell_plain
XB0_13 WBL_13 WBLB_13 WWL_0 RBL_13 RWL_0 VDD VSS bitcell_plain
XB0_14 WBL_14 WBLB_14 WWL_0 RBL_14 RWL_0 VDD VSS bitcell_plain
XB0_15 WBL_15 WBLB_15 WWL_0 RBL_15 RWL_0 VDD VSS bitcell_plain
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
XB1_8 WBL_8 WBLB_8 WWL_1 RBL_8 RWL_1 VDD VSS bitcell_plain
XB1_9 WBL_9 WBLB_9 WWL_1 RBL_9 RWL_1 VDD VSS bitcell_plain
XB1_10 WBL_10 WBLB_10 WWL_1 RBL_10 RWL_1 VDD VSS bitcell_plain
XB1_11 WBL_11 WBLB_11 WWL_1 RBL_11 RWL_1 VDD VSS bitcell_plain
XB1_12 WBL_12 WBLB_12 WWL_1 RBL_12 RWL_1 VDD VSS bitcell_plain
XB1_13 WBL_13 WBLB_13 WWL_1 RBL_13 RWL_1 VDD VSS bitcell_plain
XB1_14 WBL_14 WBLB_14 WWL_1 RBL_14 RWL_1 VDD VSS bitcell_plain
XB1_15 WBL_15 WBLB_15 WWL_1 RBL_15 RWL_1 VDD VSS bitcell_plain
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
XB2_8 WBL_8 WBLB_8 WWL_2 RBL_8 RWL_2 VDD VSS bitcell_plain
XB2_9 WBL_9 WBLB_9 WWL_2 RBL_9 RWL_2 VDD VSS bitcell_plain
XB2_10 WBL_10 WBLB_10 WWL_2 RBL_10 RWL_2 VDD VSS bitcell_plain
XB2_11 WBL_11 WBLB_11 WWL_2 RBL_11 RWL_2 VDD VSS bitcell_plain
XB2_12 WBL_12 WBLB_12 WWL_2 RBL_12 RWL_2 VDD VSS bitcell_plain
XB2_13 WBL_13 WBLB_13 WWL_2 RBL_13 RWL_2 VDD VSS bitcell_plain
XB2_14 WBL_14 WBLB_14 WWL_2 RBL_14 RWL_2 VDD VSS bitcell_plain
XB2_15 WBL_15 WBLB_15 WWL_2 RBL_15 RWL_2 VDD VSS bitcell_plain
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
XB3_8 WBL_8 WBLB_8 WWL_3 RBL_8 RWL_3 VDD VSS bitcell_plain
XB3_9 WBL_9 WBLB_9 WWL_3 RBL_9 RWL_3 VDD VSS bitcell_plain
XB3_10 WBL_10 WBLB_10 WWL_3 RBL_10 RWL_3 VDD VSS bitcell_plain
XB3_11 WBL_11 WBLB_11 WWL_3 RBL_11 RWL_3 VDD VSS bitcell_plain
XB3_12 WBL_12 WBLB_12 WWL_3 RBL_12 RWL_3 VDD VSS bitcell_plain
XB3_13 WBL_13 WBLB_13 WWL_3 RBL_13 RWL_3 VDD VSS bitcell_plain
XB3_14 WBL_14 WBLB_14 WWL_3 RBL_14 RWL_3 VDD VSS bitcell_plain
XB3_15 WBL_15 WBLB_15 WWL_3 RBL_15 RWL_3 VDD VSS bitcell_plain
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
XB4_8 WBL_8 WBLB_8 WWL_4 RBL_8 RWL_4 VDD VSS bitcell_plain
XB4_9 WBL_9 WBLB_9 WWL_4 RBL_9 RWL_4 VDD VSS bitcell_plain
XB4_10 WBL_10 WBLB_10 WWL_4 RBL_10 RWL_4 VDD VSS bitcell_plain
XB4_11 WBL_11 WBLB_11 WWL_4 RBL_11 RWL_4 VDD VSS bitcell_plain
XB4_12 WBL_12 WBLB_12 WWL_4 RBL_12 RWL_4 VDD VSS bitcell_plain
XB4_13 WBL_13 WBLB_13 WWL_4 RBL_13 RWL_4 VDD VSS bitcell_plain
XB4_14 WBL_14 WBLB_14 WWL_4 RBL_14 RWL_4 VDD VSS bitcell_plain
XB4_15 WBL_15 WBLB_15 WWL_4 RBL_15 RWL_4 VDD VSS bitcell_plain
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
XB5_8 WBL_8 WBLB_8 WWL_5 RBL_8 RWL_5 VDD VSS bitcell_plain
XB5_9 WBL_9 WBLB_9 WWL_5 RBL_9 RWL_5 VDD VSS bitcell_plain
XB5_10 WBL_10 WBLB_10 WWL_5 RBL_10 RWL_5 VDD VSS bitcell_plain
XB5_11 WBL_11 WBLB_11 WWL_5 RBL_11 RWL_5 VDD VSS bitcell_plain
XB5_12 WBL_12 WBLB_12 WWL_5 RBL_12 RWL_5 VDD VSS bitcell_plain
XB5_13 WBL_13 WBLB_13 WWL_5 RBL_13 RWL_5 VDD VSS bitcell_plain
XB5_14 WBL_14 WBLB_14 WWL_5 RBL_14 RWL_5 VDD VSS bitcell_plain
XB5_15 WBL_15 WBLB_15 WWL_5 RBL_15 RWL_5 VDD VSS bitcell_plain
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
XB6_8 WBL_8 WBLB_8 WWL_6 RBL_8 RWL_6 VDD VSS bitcell_plain
XB6_9 WBL_9 WBLB_9 WWL_6 RBL_9 RWL_6 VDD VSS bitcell_plain
XB6_10 WBL_10 WBLB_10 WWL_6 RBL_10 RWL_6 VDD VSS bitcell_plain
XB6_11 WBL_11 WBLB_11 WWL_6 RBL_11 RWL_6 VDD VSS bitcell_plain
XB6_12 WBL_12 WBLB_12 WWL_6 RBL_12 RWL_6 VDD VSS bitcell_plain
XB6_13 WBL_13 WBLB_13 WWL_6 RBL_13 RWL_6 VDD VSS bitcell_plain
XB6_14 WBL_14 WBLB_14 WWL_6 RBL_14 RWL_6 VDD VSS bitcell_plain
XB6_15 WBL_15 WBLB_15 WWL_6 RBL_15 RWL_6 VDD VSS bitcell_plain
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
XB7_8 WBL_8 WBLB_8 WWL_7 RBL_8 RWL_7 VDD VSS bitcell_plain
XB7_9 WBL_9 WBLB_9 WWL_7 RBL_9 RWL_7 VDD VSS bitcell_plain
XB7_10 WBL_10 WBLB_10 WWL_7 RBL_10 RWL_7 VDD VSS bitcell_plain
XB7_11 WBL_11 WBLB_11 WWL_7 RBL_11 RWL_7 VDD VSS bitcell_plain
XB7_12 WBL_12 WBLB_12 WWL_7 RBL_12 RWL_7 VDD VSS bitcell_plain
XB7_13 WBL_13 WBLB_13 WWL_7 RBL_13 RWL_7 VDD VSS bitcell_plain
XB7_14 WBL_14 WBLB_14 WWL_7 RBL_14 RWL_7 VDD VSS bitcell_plain
XB7_15 WBL_15 WBLB_15 WWL_7 RBL_15 RWL_7 VDD VSS bitcell_plain
XR7_0 RBL_REP RWL_7 VDD VSS replica_plain
XR7_1 RBL_REP RWL_7 VDD VSS replica_plain_zero
XR7_2 RBL_REP RWL_7 VDD VSS replica_plain
XR7_3 RBL_REP RWL_7 VDD VSS replica_plain_zero
XR7_4 RBL_REP RWL_7 VDD VSS replica_plain
XR7_5 RBL_REP RWL_7 VDD VSS replica_plain_zero
XR7_6 RBL_REP RWL_7 VDD VSS replica_plain
XR7_7 RBL_REP RWL_7 VDD VSS replica_plain_zero
* Row pair 4
XB8_0 WBL_0 WBLB_0 WWL_8 RBL_0 RWL_8 VDD VSS bitcell_plain
XB8_1 WBL_1 WBLB_1 WWL_8 RBL_1 RWL_8 VDD VSS bitcell_plain
XB8_2 WBL_2 WBLB_2 WWL_8 RBL_2 RWL_8 VDD VSS bitcell_plain
XB8_3 WBL_3 WBLB_3 WWL_8 RBL_3 RWL_8 VDD VSS bitcell_plain
XB8_4 WBL_4 WBLB_4 WWL_8 RBL_4 RWL_8 VDD VSS bitcell_plain
XB8_5 WBL_5 WBLB_5 WWL_8 RBL_5 RWL_8 VDD VSS bitcell_plain
XB8_6 WBL_6 WBLB_6 WWL_8 RBL_6 RWL_8 VDD VSS bitcell_plain
XB8_7 WBL_7 WBLB_7 WWL_8 RBL_7 RWL_8 VDD VSS bitcell_plain
XB8_8 WBL_8 WBLB_8 WWL_8 RBL_8 RWL_8 VDD VSS bitcell_plain
XB8_9 WBL_9 WBLB_9 WWL_8 RBL_9 RWL_8 VDD VSS bitcell_plain
XB8_10 WBL_10 WBLB_10 WWL_8 RBL_10 RWL_8 VDD VSS bitcell_plain
XB8_11 WBL_11 WBLB_11 WWL_8 RBL_11 RWL_8 VDD VSS bitcell_plain
XB8_12 WBL_12 WBLB_12 WWL_8 RBL_12 RWL_8 VDD VSS bitcell_plain
XB8_13 WBL_13 WBLB_13 WWL_8 RBL_13 RWL_8 VDD VSS bitcell_plain
XB8_14 WBL_14 WBLB_14 WWL_8 RBL_14 RWL_8 VDD VSS bitcell_plain
XB8_15 WBL_15 WBLB_15 WWL_8 RBL_15 RWL_8 VDD VSS bitcell_plain
XR8_0 RBL_REP RWL_8 VDD VSS replica_plain
XR8_1 RBL_REP RWL_8 VDD VSS replica_plain_zero
XR8_2 RBL_REP RWL_8 VDD VSS replica_plain
XR8_3 RBL_REP RWL_8 VDD VSS replica_plain_zero
XR8_4 RBL_REP RWL_8 VDD VSS replica_plain
XR8_5 RBL_REP RWL_8 VDD VSS replica_plain_zero
XR8_6 RBL_REP RWL_8 VDD VSS replica_plain
XR8_7 RBL_REP RWL_8 VDD VSS replica_plain_zero
XB9_0 WBL_0 WBLB_0 WWL_9 RBL_0 RWL_9 VDD VSS bitcell_plain
XB9_1 WBL_1 WBLB_1 WWL_9 RBL_1 RWL_9 VDD VSS bitcell_plain
XB9_2 WBL_2 WBLB_2 WWL_9 RBL_2 RWL_9 VDD VSS bitcell_plain
XB9_3 WBL_3 WBLB_3 WWL_9 RBL_3 RWL_9 VDD VSS bitcell_plain
XB9_4 WBL_4 WBLB_4 WWL_9 RBL_4 RWL_9 VDD VSS bitcell_plain
XB9_5 WBL_5 WBLB_5 WWL_9 RBL_5 RWL_9 VDD VSS bitcell_plain
XB9_6 WBL_6 WBLB_6 WWL_9 RBL_6 RWL_9 VDD VSS bitcell_plain
XB9_7 WBL_7 WBLB_7 WWL_9 RBL_7 RWL_9 VDD VSS bitcell_plain
XB9_8 WBL_8 WBLB_8 WWL_9 RBL_8 RWL_9 VDD VSS bitcell_plain
XB9_9 WBL_9 WBLB_9 WWL_9 RBL_9 RWL_9 VDD VSS bitcell_plain
XB9_10 WBL_10 WBLB_10 WWL_9 RBL_10 RWL_9 VDD VSS bitcell_plain
XB9_11 WBL_11 WBLB_11 WWL_9 RBL_11 RWL_9 VDD VSS bitcell_plain
XB9_12 WBL_12 WBLB_12 WWL_9 RBL_12 RWL_9 VDD VSS bitcell_plain
XB9_13 WBL_13 WBLB_13 WWL_9 RBL_13 RWL_9 VDD VSS bitcell_plain
XB9_14 WBL_14 WBLB_14 WWL_9 RBL_14 RWL_9 VDD VSS bitcell_plain
XB9_15 WBL_15 WBLB_15 WWL_9 RBL_15 RWL_9 VDD VSS bitcell_plain
XR9_0 RBL_REP RWL_9 VDD VSS replica_plain
XR9_1 RBL_REP RWL_9 VDD VSS replica_plain_zero
XR9_2 RBL_REP RWL_9 VDD VSS replica_plain
XR9_3 RBL_REP RWL_9 VDD VSS replica_plain_zero
XR9_4 RBL_REP RWL_9 VDD VSS replica_plain
XR9_5 RBL_REP RWL_9 VDD VSS replica_plain_zero
XR9_6 RBL_REP RWL_9 VDD VSS replica_plain
XR9_7 RBL_REP RWL_9 VDD VSS replica_plain_zero
* Row pair 5
XB10_0 WBL_0 WBLB_0 WWL_10 RBL_0 RWL_10 VDD VSS bitcell_plain
XB10_1 WBL_1 WBLB_1 WWL_10 RBL_1 RWL_10 VDD VSS bitcell_plain
XB10_2 WBL_2 WBLB_2 WWL_10 RBL_2 RWL_10 VDD VSS bitcell_plain
XB10_3 WBL_3 WBLB_3 WWL_10 RBL_3 RWL_10 VDD VSS bitcell_plain
XB10_4 WBL_4 WBLB_4 WWL_10 RBL_4 RWL_10 VDD VSS bitcell_plain
XB10_5 WBL_5 WBLB_5 WWL_10 RBL_5 RWL_10 VDD VSS bitcell_plain
XB10_6 WBL_6 WBLB_6 WWL_10 RBL_6 RWL_10 VDD VSS bitcell_plain
XB10_7 WBL_7 WBLB_7 WWL_10 RBL_7 RWL_10 VDD VSS bitcell_plain
XB10_8 WBL_8 WBLB_8 WWL_10 RBL_8 RWL_10 VDD VSS bitcell_plain
XB10_9 WBL_9 WBLB_9 WWL_10 RBL_9 RWL_10 VDD VSS bitcell_plain
XB10_10 WBL_10 WBLB_10 WWL_10 RBL_10 RWL_10 VDD VSS bitcell_plain
XB10_11 WBL_11 WBLB_11 WWL_10 RBL_11 RWL_10 VDD VSS bitcell_plain
XB10_12 WBL_12 WBLB_12 WWL_10 RBL_12 RWL_10 VDD VSS bitcell_plain
XB10_13 WBL_13 WBLB_13 WWL_10 RBL_13 RWL_10 VDD VSS bitcell_plain
XB10_14 WBL_14 WBLB_14 WWL_10 RBL_14 RWL_10 VDD VSS bitcell_plain
XB10_15 WBL_15 WBLB_15 WWL_10 RBL_15 RWL_10 VDD VSS bitcell_plain
XR10_0 RBL_REP RWL_10 VDD VSS replica_plain
XR10_1 RBL_REP RWL_10 VDD VSS replica_plain_zero
XR10_2 RBL_REP RWL_10 VDD VSS replica_plain
XR10_3 RBL_REP RWL_10 VDD VSS replica_plain_zero
XR10_4 RBL_REP RWL_10 VDD VSS replica_plain
XR10_5 RBL_REP RWL_10 VDD VSS replica_plain_zero
XR10_6 RBL_REP RWL_10 VDD VSS replica_plain
XR10_7 RBL_REP RWL_10 VDD VSS replica_plain_zero
XB11_0 WBL_0 WBLB_0 WWL_11 RBL_0 RWL_11 VDD VSS bitcell_plain
XB11_1 WBL_1 WBLB_1 WWL_11 RBL_1 RWL_11 VDD VSS bitcell_plain
XB11_2 WBL_2 WBLB_2 WWL_11 RBL_2 RWL_11 VDD VSS bitcell_plain
XB11_3 WBL_3 WBLB_3 WWL_11 RBL_3 RWL_11 VDD VSS bitcell_plain
XB11_4 WBL_4 WBLB_4 WWL_11 RBL_4 RWL_11 VDD VSS bitcell_plain
XB11_5 WBL_5 WBLB_5 WWL_11 RBL_5 RWL_11 VDD VSS bitcell_plain
XB11_6 WBL_6 WBLB_6 WWL_11 RBL_6 RWL_11 VDD VSS bitcell_plain
XB11_7 WBL_7 WBLB_7 WWL_11 RBL_7 RWL_11 VDD VSS bitcell_plain
XB11_8 WBL_8 WBLB_8 WWL_11 RBL_8 RWL_11 VDD VSS bitcell_plain
XB11_9 WBL_9 WBLB_9 WWL_11 RBL_9 RWL_11 VDD VSS bitcell_plain
XB11_10 WBL_10 WBLB_10 WWL_11 RBL_10 RWL_11 VDD VSS bitcell_plain
XB11_11 WBL_11 WBLB_11 WWL_11 RBL_11 RWL_11 VDD VSS bitcell_plain
XB11_12 WBL_12 WBLB_12 WWL_11 RBL_12 RWL_11 VDD VSS bitcell_plain
XB11_13 WBL_13 WBLB_13 WWL_11 RBL_13 RWL_11 VDD VSS bitcell_plain
XB11_14 WBL_14 WBLB_14 WWL_11 RBL_14 RWL_11 VDD VSS bitcell_plain
XB11_15 WBL_15 WBLB_15 WWL_11 RBL_15 RWL_11 VDD VSS bitcell_plain
XR11_0 RBL_REP RWL_11 VDD VSS replica_plain
XR11_1 RBL_REP RWL_11 VDD VSS replica_plain_zero
XR11_2 RBL_REP RWL_11 VDD VSS replica_plain
XR11_3 RBL_REP RWL_11 VDD VSS replica_plain_zero
XR11_4 RBL_REP RWL_11 VDD VSS replica_plain
XR11_5 RBL_REP RWL_11 VDD VSS replica_plain_zero
XR11_6 RBL_REP RWL_11 VDD VSS replica_plain
XR11_7 RBL_REP RWL_11 VDD VSS replica_plain_zero
* Row pair 6
XB12_0 WBL_0 WBLB_0 WWL_12 RBL_0 RWL_12 VDD VSS bitcell_plain
XB12_1 WBL_1 WBLB_1 WWL_12 RBL_1 RWL_12 VDD VSS bitcell_plain
XB12_2 WBL_2 WBLB_2 WWL_12 RBL_2 RWL_12 VDD VSS bitcell_plain
XB12_3 WBL_3 WBLB_3 WWL_12 RBL_3 RWL_12 VDD VSS bitcell_plain
XB12_4 WBL_4 WBLB_4 WWL_12 RBL_4 RWL_12 VDD VSS bitcell_plain
XB12_5 WBL_5 WBLB_5 WWL_12 RBL_5 RWL_12 VDD VSS bitcell_plain
XB12_6 WBL_6 WBLB_6 WWL_12 RBL_6 RWL_12 VDD VSS bitcell_plain
XB12_7 WBL_7 WBLB_7 WWL_12 RBL_7 RWL_12 VDD VSS bitcell_plain
XB12_8 WBL_8 WBLB_8 WWL_12 RBL_8 RWL_12 VDD VSS bitcell_plain
XB12_9 WBL_9 WBLB_9 WWL_12 RBL_9 RWL_12 VDD VSS bitcell_plain
XB12_10 WBL_10 WBLB_10 WWL_12 RBL_10 RWL_12 VDD VSS bitcell_plain
XB12_11 WBL_11 WBLB_11 WWL_12 RBL_11 RWL_12 VDD VSS bitcell_plain
XB12_12 WBL_12 WBLB_12 WWL_12 RBL_12 RWL_12 VDD VSS bitcell_plain
XB12_13 WBL_13 WBLB_13 WWL_12 RBL_13 RWL_12 VDD VSS bitcell_plain
XB12_14 WBL_14 WBLB_14 WWL_12 RBL_14 RWL_12 VDD VSS bitcell_plain
XB12_15 WBL_15 WBLB_15 WWL_12 RBL_15 RWL_12 VDD VSS bitcell_plain
XR12_0 RBL_REP RWL_12 VDD VSS replica_plain
XR12_1 RBL_REP RWL_12 VDD VSS replica_plain_zero
XR12_2 RBL_REP RWL_12 VDD VSS replica_plain
XR12_3 RBL_REP RWL_12 VDD VSS replica_plain_zero
XR12_4 RBL_REP RWL_12 VDD VSS replica_plain
XR12_5 RBL_REP RWL_12 VDD VSS replica_plain_zero
XR12_6 RBL_REP RWL_12 VDD VSS replica_plain
XR12_7 RBL_REP RWL_12 VDD VSS replica_plain_zero
XB13_0 WBL_0 WBLB_0 WWL_13 RBL_0 RWL_13 VDD VSS bitcell_plain
XB13_1 WBL_1 WBLB_1 WWL_13 RBL_1 RWL_13 VDD VSS bitcell_plain
XB13_2 WBL_2 WBLB_2 WWL_13 RBL_2 RWL_13 VDD VSS bitcell_plain
XB13_3 WBL_3 WBLB_3 WWL_13 RBL_3 RWL_13 VDD VSS bitcell_plain
XB13_4 WBL_4 WBLB_4 WWL_13 RBL_4 RWL_13 VDD VSS bitcell_plain
XB13_5 WBL_5 WBLB_5 WWL_13 RBL_5 RWL_13 VDD VSS bitcell_plain
XB13_6 WBL_6 WBLB_6 WWL_13 RBL_6 RWL_13 VDD VSS bitcell_plain
XB13_7 WBL_7 WBLB_7 WWL_13 RBL_7 RWL_13 VDD VSS bitcell_plain
XB13_8 WBL_8 WBLB_8 WWL_13 RBL_8 RWL_13 VDD VSS bitcell_plain
XB13_9 WBL_9 WBLB_9 WWL_13 RBL_9 RWL_13 VDD VSS bitcell_plain
XB13_10 WBL_10 WBLB_10 WWL_13 RBL_10 RWL_13 VDD VSS bitcell_plain
XB13_11 WBL_11 WBLB_11 WWL_13 RBL_11 RWL_13 VDD VSS bitcell_plain
XB13_12 WBL_12 WBLB_12 WWL_13 RBL_12 RWL_13 VDD VSS bitcell_plain
XB13_13 WBL_13 WBLB_13 WWL_13 RBL_13 RWL_13 VDD VSS bitcell_plain
XB13_14 WBL_14 WBLB_14 WWL_13 RBL_14 RWL_13 VDD VSS bitcell_plain
XB13_15 WBL_15 WBLB_15 WWL_13 RBL_15 RWL_13 VDD VSS bitcell_plain
XR13_0 RBL_REP RWL_13 VDD VSS replica_plain
XR13_1 RBL_REP RWL_13 VDD VSS replica_plain_zero
XR13_2 RBL_REP RWL_13 VDD VSS replica_plain
XR13_3 RBL_REP RWL_13 VDD VSS replica_plain_zero
XR13_4 RBL_REP RWL_13 VDD VSS replica_plain
XR13_5 RBL_REP RWL_13 VDD VSS replica_plain_zero
XR13_6 RBL_REP RWL_13 VDD VSS replica_plain
XR13_7 RBL_REP RWL_13 VDD VSS replica_plain_zero
* Row pair 7
XB14_0 WBL_0 WBLB_0 WWL_14 RBL_0 RWL_14 VDD VSS bitcell_plain
XB14_1 WBL_1 WBLB_1 WWL_14 RBL_1 RWL_14 VDD VSS bitcell_plain
XB14_2 WBL_2 WBLB_2 WWL_14 RBL_2 RWL_14 VDD VSS bitcell_plain
XB14_3 WBL_3 WBLB_3 WWL_14 RBL_3 RWL_14 VDD VSS bitcell_plain
XB14_4 WBL_4 WBLB_4 WWL_14 RBL_4 RWL_14 VDD VSS bitcell_plain
XB14_5 WBL_5 WBLB_5 WWL_14 RBL_5 RWL_14 VDD VSS bitcell_plain
XB14_6 WBL_6 WBLB_6 WWL_14 RBL_6 RWL_14 VDD VSS bitcell_plain
XB14_7 WBL_7 WBLB_7 WWL_14 RBL_7 RWL_14 VDD VSS bitcell_plain
XB14_8 WBL_8 WBLB_8 WWL_14 RBL_8 RWL_14 VDD VSS bitcell_plain
XB14_9 WBL_9 WBLB_9 WWL_14 RBL_9 RWL_14 VDD VSS bitcell_plain
XB14_10 WBL_10 WBLB_10 WWL_14 RBL_10 RWL_14 VDD VSS bitcell_plain
XB14_11 WBL_11 WBLB_11 WWL_14 RBL_11 RWL_14 VDD VSS bitcell_plain
XB14_12 WBL_12 WBLB_12 WWL_14 RBL_12 RWL_14 VDD VSS bitcell_plain
XB14_13 WBL_13 WBLB_13 WWL_14 RBL_13 RWL_14 VDD VSS bitcell_plain
XB14_14 WBL_14 WBLB_14 WWL_14 RBL_14 RWL_14 VDD VSS bitcell_plain
XB14_15 WBL_15 WBLB_15 WWL_14 RBL_15 RWL_14 VDD VSS bitcell_plain
XR14_0 RBL_REP RWL_14 VDD VSS replica_plain
XR14_1 RBL_REP RWL_14 VDD VSS replica_plain_zero
XR14_2 RBL_REP RWL_14 VDD VSS replica_plain
XR14_3 RBL_REP RWL_14 VDD VSS replica_plain_zero
XR14_4 RBL_REP RWL_14 VDD VSS replica_plain
XR14_5 RBL_REP RWL_14 VDD VSS replica_plain_zero
XR14_6 RBL_REP RWL_14 VDD VSS replica_plain
XR14_7 RBL_REP RWL_14 VDD VSS replica_plain_zero
XB15_0 WBL_0 WBLB_0 WWL_15 RBL_0 RWL_15 VDD VSS bitcell_plain
XB15_1 WBL_1 WBLB_1 WWL_15 RBL_1 RWL_15 VDD VSS bitcell_plain
XB15_2 WBL_2 WBLB_2 WWL_15 RBL_2 RWL_15 VDD VSS bitcell_plain
XB15_3 WBL_3 WBLB_3 WWL_15 RBL_3 RWL_15 VDD VSS bitcell_plain
XB15_4 WBL_4 WBLB_4 WWL_15 RBL_4 RWL_15 VDD VSS bitcell_plain
XB15_5 WBL_5 WBLB_5 WWL_15 RBL_5 RWL_15 VDD VSS bitcell_plain
XB15_6 WBL_6 WBLB_6 WWL_15 RBL_6 RWL_15 VDD VSS bitcell_plain
XB15_7 WBL_7 WBLB_7 WWL_15 RBL_7 RWL_15 VDD VSS bitcell_plain
XB15_8 WBL_8 WBLB_8 WWL_15 RBL_8 RWL_15 VDD VSS bitcell_plain
XB15_9 WBL_9 WBLB_9 WWL_15 RBL_9 RWL_15 VDD VSS bitcell_plain
XB15_10 WBL_10 WBLB_10 WWL_15 RBL_10 RWL_15 VDD VSS bitcell_plain
XB15_11 WBL_11 WBLB_11 WWL_15 RBL_11 RWL_15 VDD VSS bitcell_plain
XB15_12 WBL_12 WBLB_12 WWL_15 RBL_12 RWL_15 VDD VSS bitcell_plain
XB15_13 WBL_13 WBLB_13 WWL_15 RBL_13 RWL_15 VDD VSS bitcell_plain
XB15_14 WBL_14 WBLB_14 WWL_15 RBL_14 RWL_15 VDD VSS bitcell_plain
XB15_15 WBL_15 WBLB_15 WWL_15 RBL_15 RWL_15 VDD VSS bitcell_plain
XR15_0 RBL_REP RWL_15 VDD VSS replica_plain
XR15_1 RBL_REP RWL_15 VDD VSS replica_plain_zero
XR15_2 RBL_REP RWL_15 VDD VSS replica_plain
XR15_3 RBL_REP RWL_15 VDD VSS replica_plain_zero
XR15_4 RBL_REP RWL_15 VDD VSS replica_plain
XR15_5 RBL_REP RWL_15 VDD VSS replica_plain_zero
XR15_6 RBL_REP RWL_15 VDD VSS replica_plain
XR15_7 RBL_REP RWL_15 VDD VSS replica_plain_zero
* Edge dummies above the array
XD1_0 WBL_0 WBLB_0 RBL_0 VDD VSS edge_dummy
XD1_1 WBL_1 WBLB_1 RBL_1 VDD VSS edge_dummy
XD1_2 WBL_2 WBLB_2 RBL_2 VDD VSS edge_dummy
XD1_3 WBL_3 WBLB_3 RBL_3 VDD VSS edge_dummy
XD1_4 WBL_4 WBLB_4 RBL_4 VDD VSS edge_dummy
XD1_5 WBL_5 WBLB_5 RBL_5 VDD VSS edge_dummy
XD1_6 WBL_6 WBLB_6 RBL_6 VDD VSS edge_dummy
XD1_7 WBL_7 WBLB_7 RBL_7 VDD VSS edge_dummy
XD1_8 WBL_8 WBLB_8 RBL_8 VDD VSS edge_dummy
XD1_9 WBL_9 WBLB_9 RBL_9 VDD VSS edge_dummy
XD1_10 WBL_10 WBLB_10 RBL_10 VDD VSS edge_dummy
XD1_11 WBL_11 WBLB_11 RBL_11 VDD VSS edge_dummy
XD1_12 WBL_12 WBLB_12 RBL_12 VDD VSS edge_dummy
XD1_13 WBL_13 WBLB_13 RBL_13 VDD VSS edge_dummy
XD1_14 WBL_14 WBLB_14 RBL_14 VDD VSS edge_dummy
XD1_15 WBL_15 WBLB_15 RBL_15 VDD VSS edge_dummy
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
XP4 RBL_4 PRE_N VDD precharge
XP5 RBL_5 PRE_N VDD precharge
XP6 RBL_6 PRE_N VDD precharge
XP7 RBL_7 PRE_N VDD precharge
XP8 RBL_8 PRE_N VDD precharge
XP9 RBL_9 PRE_N VDD precharge
XP10 RBL_10 PRE_N VDD precharge
XP11 RBL_11 PRE_N VDD precharge
XP12 RBL_12 PRE_N VDD precharge
XP13 RBL_13 PRE_N VDD precharge
XP14 RBL_14 PRE_N VDD precharge
XP15 RBL_15 PRE_N VDD precharge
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
XC4 RBL_4 VSS rbl_load
XC5 RBL_5 VSS rbl_load
XC6 RBL_6 VSS rbl_load
XC7 RBL_7 VSS rbl_load
XC8 RBL_8 VSS rbl_load
XC9 RBL_9 VSS rbl_load
XC10 RBL_10 VSS rbl_load
XC11 RBL_11 VSS rbl_load
XC12 RBL_12 VSS rbl_load
XC13 RBL_13 VSS rbl_load
XC14 RBL_14 VSS rbl_load
XC15 RBL_15 VSS rbl_load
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
XS4 RBL_4 OR_4 NOR_4 AND_4 NAND_4 VDD VSS sense_pair
XS5 RBL_5 OR_5 NOR_5 AND_5 NAND_5 VDD VSS sense_pair
XS6 RBL_6 OR_6 NOR_6 AND_6 NAND_6 VDD VSS sense_pair
XS7 RBL_7 OR_7 NOR_7 AND_7 NAND_7 VDD VSS sense_pair
XS8 RBL_8 OR_8 NOR_8 AND_8 NAND_8 VDD VSS sense_pair
XS9 RBL_9 OR_9 NOR_9 AND_9 NAND_9 VDD VSS sense_pair
XS10 RBL_10 OR_10 NOR_10 AND_10 NAND_10 VDD VSS sense_pair
XS11 RBL_11 OR_11 NOR_11 AND_11 NAND_11 VDD VSS sense_pair
XS12 RBL_12 OR_12 NOR_12 AND_12 NAND_12 VDD VSS sense_pair
XS13 RBL_13 OR_13 NOR_13 AND_13 NAND_13 VDD VSS sense_pair
XS14 RBL_14 OR_14 NOR_14 AND_14 NAND_14 VDD VSS sense_pair
XS15 RBL_15 OR_15 NOR_15 AND_15 NAND_15 VDD VSS sense_pair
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
.ends array_plain_16x16
