* A tile without its end
.subckt array_sl_2x1 WBL_0 WBLB_0 WWL_0 WWL_1 RWL_IN_0 RWL_IN_1 SL_SEL_0 PRE_N OR_0 NOR_0 AND_0 NAND_0 DONE VDD VSS
X0 SL_0__label5xt1 xb1_0_q xb1_0_rn VSS__label2xt0 sg13_lv_nmos ad=0.152p pd=1.18u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X1 RBL_0__label3xt0 RWL_1__label4xt0 xb1_0_rn VSS__label2xt0 sg13_lv_nmos ad=0.272p pd=2.28u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X2 VDD__label1xt0 xb1_0_qb xb1_0_q__a_62_536t1 VDD__label1xt1 sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Rw0 SL_0 SL_0__label5xt1 0.298321
Cw0 RBL_0 RWL_1 8.185e-17
