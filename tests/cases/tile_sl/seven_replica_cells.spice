* A replica cell in row 1 has no MN6
.subckt array_sl_2x1 WBL_0 WBLB_0 WWL_0 WWL_1 RWL_IN_0 RWL_IN_1 SL_SEL_0 PRE_N OR_0 NOR_0 AND_0 NAND_0 DONE VDD VSS
X0 sl_0__label5xt1 xb1_0_q__label9xt2 xb1_0_rn VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X1 xb0_0_rn xb0_0_q sl_0__label5xt0 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X2 rbl_0__label3xt0 rwl_1__label4xt0 xb1_0_rn VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X3 xb0_0_rn rwl_0__label8xt0 rbl_0__label3xt1 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X4 xb1_0_qb xb1_0_q VSS__label2xt1 VSS__label2xt0 sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 xb0_0_qb xb0_0_q VSS__label2xt2 VSS__label2xt0 sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 VDD__label1xt0 xb1_0_qb xb1_0_q__label9xt2 VDD__label1xt1 sg13_lv_pmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 VDD__label1xt2 xb0_0_qb xb0_0_q VDD__label1xt1 sg13_lv_pmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X8 sl_0__label5xt20 SL_SEL_0__label7xt0 VSS__label2xt3 VSS__label2xt0 sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X9 sl_0__label5xt2 VDD__label1xt3 net_85_10_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X10 rbl_rep__label6xt0 rwl_1__label4xt1 net_85_10_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X11 net_90_11_41_42 VSS__label2xt4 sl_0__label5xt3 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X12 rbl_rep__label6xt1 rwl_1__label4xt2 net_90_11_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X13 net_95_12_41_42 VDD__label1xt5 sl_0__label5xt4 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X14 rbl_rep__label6xt2 rwl_1__label4xt3 net_95_12_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X15 sl_0__label5xt5 VSS__label2xt6 net_100_13_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X16 rbl_rep__label6xt3 rwl_1__label4xt4 net_100_13_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X17 net_105_14_41_42 VDD__label1xt7 sl_0__label5xt6 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X18 rbl_rep__label6xt4 rwl_1__label4xt5 net_105_14_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X19 net_110_15_41_42 VSS__label2xt8 sl_0__label5xt7 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X21 sl_0__label5xt8 VDD__label1xt9 net_115_16_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X22 rbl_rep__label6xt6 rwl_1__label4xt7 net_115_16_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X23 net_120_17_41_42 VSS__label2xt10 sl_0__label5xt9 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X24 rbl_rep__label6xt7 rwl_1__label4xt8 net_120_17_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X25 sl_0__label5xt2 VDD__label1xt3 net_85_10_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X26 rbl_rep__label6xt0 rwl_0__label4xt1 net_85_10_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X27 net_90_11_40_24 VSS__label2xt4 sl_0__label5xt3 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X28 rbl_rep__label6xt1 rwl_0__label4xt2 net_90_11_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X29 net_95_12_40_24 VDD__label1xt5 sl_0__label5xt4 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X30 rbl_rep__label6xt2 rwl_0__label4xt3 net_95_12_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X31 sl_0__label5xt5 VSS__label2xt6 net_100_13_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X32 rbl_rep__label6xt3 rwl_0__label4xt4 net_100_13_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X33 net_105_14_40_24 VDD__label1xt7 sl_0__label5xt6 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X34 rbl_rep__label6xt4 rwl_0__label4xt5 net_105_14_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X35 net_110_15_40_24 VSS__label2xt8 sl_0__label5xt7 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X36 rbl_rep__label6xt5 rwl_0__label4xt6 net_110_15_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X37 sl_0__label5xt8 VDD__label1xt9 net_115_16_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X38 rbl_rep__label6xt6 rwl_0__label4xt7 net_115_16_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X39 net_120_17_40_24 VSS__label2xt10 sl_0__label5xt9 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X40 rbl_rep__label6xt7 rwl_0__label4xt8 net_120_17_40_24 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
Rw0 sl_0 sl_0__label5xn1 0.298321
Rw1 sl_0__label5xn1 sl_0__label5xt1 45.1489
Rw2 sl_0__label5xn1 sl_0__label5xt0 71.5058
Rw3 rwl_1 rwl_1__label4xt0 12.5
Rw4 rwl_0 rwl_0__label8xt0 12.5
Rw5 done_n done_n__label7xt0 3.5
Rw6 xb1_0_q xb1_0_q__label9xt2 15.9
Cw0 rbl_0 rwl_1 8.185e-17
Cw1 sl_0 VSS 1.3609e-16
.ends array_sl_2x1
