Read stack current at ss, 1.08 V and 125 C

* Models and corner
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vsupply=1.08

* Supplies
vdd vdd 0 dc {vsupply}
vsl sl 0 dc 0

* Drawn read stack, 0.50 um
vrbl5 vdd rbl5 dc 0
xmn6a rbl5 vdd node5 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn5a node5 vdd sl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* Minimum read stack, 0.30 um
vrbl3 vdd rbl3 dc 0
xmn6b rbl3 vdd node3 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn5b node3 vdd sl 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.control
set num_threads=1
op

* Report currents in uA
let stack_050_ua = i(vrbl5) * 1e6
let stack_030_ua = i(vrbl3) * 1e6
let width_ratio = stack_050_ua / stack_030_ua
print stack_050_ua stack_030_ua width_ratio

* Read node level in mV
let node_050_mv = v(node5) * 1000
let node_030_mv = v(node3) * 1000
print node_050_mv node_030_mv
.endc
.end
