* bitcell_sl extracted by signoff extract signoff/compute_array.toml bitcell_sl at commit cd7be52
.subckt bitcell_sl WBL WBLB WWL RBL RWL SL VDD VSS
X0 VDD qb q VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 rn q SL VSS sg13_lv_nmos ad=0.216p pd=1.34u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X2 RBL RWL rn VSS sg13_lv_nmos ad=0.272p pd=2.28u as=0.216p ps=1.34u w=0.8u l=0.13u pre_layout=0
X3 WBL WWL q VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
X4 qb q VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 qb q VSS VSS sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 WBLB WWL qb VSS sg13_lv_nmos ad=0.102p pd=1.28u as=81f ps=0.84u w=0.3u l=0.13u pre_layout=0
X7 q qb VSS VSS sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 RBL RWL 8.185e-17
Cw1 RBL SL 5.143e-17
Cw2 RBL VSS 5.444e-17
Cw3 RBL VSS 5.532e-17
Cw4 RBL WBLB 5.161e-17
Cw5 RBL WWL 1.393e-17
Cw6 RBL q 2.36e-18
Cw7 RBL rn 4.885e-17
Cw8 RWL SL 1.3808e-16
Cw9 RWL VDD 5.22e-18
Cw10 RWL VDD 1.538e-17
Cw11 RWL VSS 1.04e-17
Cw12 RWL VSS 3.2201e-16
Cw13 RWL WBL 1.11e-17
Cw14 RWL WBLB 1.51e-17
Cw15 RWL WWL 1.23854e-15
Cw16 RWL q 1.188e-17
Cw17 RWL qb 9.32e-18
Cw18 RWL rn 7.89e-18
Cw19 SL VDD 4.7e-18
Cw20 SL VDD 5.93e-18
Cw21 SL VSS 1.399e-16
Cw22 SL VSS 7.7429e-16
Cw23 SL WBL 4.96e-18
Cw24 SL WBLB 4.94e-18
Cw25 SL WWL 2.857e-16
Cw26 SL q 1.541e-17
Cw27 SL qb 4.41e-18
Cw28 SL rn 3.313e-17
Cw29 VDD VSS 9.57e-18
Cw30 VDD VSS 1.707e-17
Cw31 VDD VSS 2.14e-17
Cw32 VDD WBL 8e-18
Cw33 VDD WBL 1.26e-17
Cw34 VDD WBLB 7.78e-18
Cw35 VDD WBLB 1.3e-17
Cw36 VDD WWL 4.74e-17
Cw37 VDD WWL 1.1227e-16
Cw38 VDD q 9.318e-17
Cw39 VDD q 1.5004e-16
Cw40 VDD qb 1.0459e-16
Cw41 VDD qb 1.5339e-16
Cw42 VSS WBL 4.834e-17
Cw43 VSS WBL 2.845e-16
Cw44 VSS WBLB 3.588e-17
Cw45 VSS WBLB 1.3866e-16
Cw46 VSS WWL 2.2767e-16
Cw47 VSS WWL 9.1683e-16
Cw48 VSS q 4.724e-17
Cw49 VSS q 2.6902e-16
Cw50 VSS qb 2.859e-17
Cw51 VSS qb 1.5468e-16
Cw52 VSS rn 1.48e-18
Cw53 VSS rn 1.411e-17
Cw54 WBL WBLB 5.04e-18
Cw55 WBL WWL 1.6717e-16
Cw56 WBL q 3.11e-17
Cw57 WBL qb 2.25e-18
Cw58 WBLB WWL 1.5664e-16
Cw59 WBLB q 6.1e-18
Cw60 WBLB qb 3.436e-17
Cw61 WBLB rn 1.18e-18
Cw62 WWL q 1.2013e-16
Cw63 WWL qb 1.9264e-16
Cw64 WWL rn 3.55e-18
Cw65 q qb 1.9927e-16
Cw66 q rn 2.11e-18
Cw67 qb rn 1.018e-17
.ends bitcell_sl
