RBL drain capacitance of 16 rows at tt

* Models and corner
.lib cornerMOSlv.lib mos_tt
.temp 27

* Bias of the bitline under test
vrbl rbl 0 dc 1.2 ac 1
vedge edge 0 dc 1.2 ac 1

* Drawn drains, one contact shared by two mirrored rows
* Each row owns half of the 0.50 x 0.38 um drain (ad 0.095 um2, pd 0.88 um with the gate edge).
xmn6_0 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_1 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_2 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_3 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_4 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_5 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_6 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_7 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_8 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_9 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_10 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_11 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_12 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_13 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_14 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u
xmn6_15 rbl 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p pd=0.88u as=0.095p ps=0.88u

* Same devices without bottom and STI junction
* Keep only the gate edge, the overlap and the fringe to split the total.
xedge_0 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_1 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_2 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_3 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_4 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_5 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_6 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_7 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_8 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_9 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_10 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_11 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_12 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_13 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_14 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u
xedge_15 edge 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1e-18 pd=0.5u as=1e-18 ps=0.5u

.control
set num_threads=1
let freq = 1e6
let bias = 1.2

* Sweep the RBL level and read C from the AC current
while bias > 0.5
  alter vrbl dc = bias
  alter vedge dc = bias
  ac lin 1 1e6 1e6
  let total_ff = abs(imag(i(vrbl))) / (2 * pi * freq) * 1e15
  let gate_side_ff = abs(imag(i(vedge))) / (2 * pi * freq) * 1e15
  let junction_ff = total_ff - gate_side_ff
  echo "rbl_v = $&bias"
  print total_ff gate_side_ff junction_ff
  let bias = bias - 0.3
end
.endc
.end
