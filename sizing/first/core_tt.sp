6T core write and hold at tt

* Models and corner
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vsupply=1.2

* Supplies
vdd vdd 0 dc {vsupply}

* On currents of PG and PU at full bias
vpg vdd dpg dc 0
xpg_on dpg vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
vpu pu_d 0 dc 0
xpu_on pu_d 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Write fight with Q high and QB still low
* PG pulls Q to WBL at 0 V against PU1, PD1 is off.
xpu1 q 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpd1 q 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xpg1 q vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

* Inverter for the trip point
vin in 0 dc 0.6
xpu2 out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpd2 out in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

* Hold butterfly in axes rotated by 45 degrees
* Each curve is solved for u at a swept v, so both stay single valued.
vv v 0 dc 0
bx1 x1 0 v = (v(u1) - v(v)) / sqrt(2)
xpu3 y1 x1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpd3 y1 x1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
bu1 u1 0 v = sqrt(2) * v(y1) - v(v)
by2 y2 0 v = (v(u2) + v(v)) / sqrt(2)
xpu4 x2 y2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpd4 x2 y2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
bu2 u2 0 v = sqrt(2) * v(x2) + v(v)

.control
set num_threads=1

* Currents and the write level
op
let pg_on_ua = i(vpg) * 1e6
let pu_on_ua = i(vpu) * 1e6
let pg_over_pu = pg_on_ua / pu_on_ua
let write_q_mv = v(q) * 1000
print pg_on_ua pu_on_ua pg_over_pu write_q_mv

* Inverter trip
dc vin 0 1.2 1m
meas dc trip when v(out)=v(in)
let trip_mv = trip * 1000
print trip_mv

* Hold SNM from the widest gap in each lobe
dc vv -0.84 0.84 1m
let gap = v(u1) - v(u2)
meas dc lobe_high max gap from=0 to=0.84
meas dc lobe_low min gap from=-0.84 to=0
let hold_snm_mv = min(lobe_high, -lobe_low) / sqrt(2) * 1000
print hold_snm_mv
.endc
.end
