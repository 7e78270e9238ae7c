* The load device has three terminals
.subckt array_sl_2x1 WBL_0 WBLB_0 WWL_0 WWL_1 RWL_IN_0 RWL_IN_1 SL_SEL_0 PRE_N OR_0 NOR_0 AND_0 NAND_0 DONE VDD VSS
X0 rbl_0__label3xt0 rwl_0__label4xt0 xb0_0_rn VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X1 xb1_0_rn rwl_1__label5xt0 rbl_0__label3xt1 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X2 rbl_0 PRE_N VDD VDD sg13_lv_pmos ad=0.26p pd=2.52u as=0.26p ps=2.52u w=2u l=0.13u pre_layout=0
X3 rbl_0__label3xt2 VSS__label2xt1 VSS__label2xt0 sg13_lv_nmos ad=0.665p pd=7.38u as=0.665p ps=7.38u w=3.5u l=3u pre_layout=0
X4 rbl_0__label3xt3 rbl_0__label3xt3 VSS VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X5 rbl_rep__label6xt0 rwl_0__label4xt1 net_85_10_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X6 rbl_rep__label6xt1 rwl_1__label5xt1 net_90_11_41_42 VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X7 rwl_0 xd0_in_b VDD VDD sg13_lv_pmos ad=0.38p pd=4.38u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
X8 rwl_0 xd0_in_b VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
X9 rwl_1 xd1_in_b VDD VDD sg13_lv_pmos ad=0.38p pd=4.38u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
X10 rwl_1 xd1_in_b VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
Rw0 rbl_0 rbl_0__label3xt0 10.5
Rw1 rbl_0__label3xt0 rbl_0__label3xt1 12.0
Rw2 rbl_0__label3xt1 rbl_0__label3xt2 3.25
Rw3 rbl_0__label3xt2 rbl_0__label3xt3 1.5
Rw4 rwl_0 rwl_0__label4xt0 12.5
Rw5 rwl_0__label4xt0 rwl_0__label4xt1 40.0
Rw6 rwl_1 rwl_1__label5xt0 12.5
Rw7 rwl_1__label5xt0 rwl_1__label5xt1 40.0
Rw8 rbl_rep rbl_rep__label6xt0 8.0
Rw9 rbl_rep__label6xt0 rbl_rep__label6xt1 8.0
Cw0 rbl_0 rwl_1 0.1f
Cw1 rbl_0__label3xt0 VSS 2f
Cw2 rbl_0__label3xt0 rbl_0__label3xt1 5f
Cw3 rbl_rep rwl_0__label4xt1 0.25f
Cw4 rbl_rep__label6xt1 0 1.5e-15
Cw5 rwl_0 rwl_1 0.3f
Cw6 rwl_1__label5xt0 VSS__label2xt0 1.2f
.ends array_sl_2x1
