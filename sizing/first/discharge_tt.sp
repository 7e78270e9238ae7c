Case 01 RBL discharge of 16 rows at tt

* Models and corner
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vsupply=1.2

* Supplies
vdd vdd 0 dc {vsupply}
vsl sl 0 dc 0

* Selected row, read stack on
xmn6_0 rbl vdd node0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn5_0 node0 vdd sl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* Idle rows, RWL low and read node near VDD
xmn6_1 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_2 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_3 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_4 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_5 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_6 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_7 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_8 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_9 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_10 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_11 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_12 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_13 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_14 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_15 rbl 0 vdd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u

* Metal2 wire, 19 um at 0.2 fF/um
cwire rbl 0 3.8f

* Start from the precharged level
.ic v(rbl)=1.2

.control
set num_threads=1
tran 0.1p 300p

* Rates in mV/ps and times in ps
meas tran t_drop_100mv when v(rbl)=1.1 fall=1
meas tran t_half_vdd when v(rbl)=0.6 fall=1
let t_drop_100mv_ps = t_drop_100mv * 1e12
let t_half_vdd_ps = t_half_vdd * 1e12
let first_rate_mv_ps = 100 / t_drop_100mv_ps
let mean_rate_mv_ps = 600 / t_half_vdd_ps
print t_drop_100mv_ps t_half_vdd_ps first_rate_mv_ps mean_rate_mv_ps
.endc
.end
