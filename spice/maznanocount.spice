.subckt maznanocount vdd vss iin iref trim2 trim1 trim0 park_i cmp_i cmp_r

* steering cells, identical
* the reference copies feed the bias tree and the compensation, the input's pmos copy ends in a dummy
xsi vdd vss iin ramp_i cmp_i park_i spare diff steer
xsr vdd vss iref ramp_r cmp_r vss diff irefc steer

xbias vdd vss irefc vth_hi_r icmp_i icmp_r bias

xcore vdd vss ramp_i ramp_r cmp_i cmp_r vth_hi_r diff trim2 trim1 trim0 icmp_i icmp_r core

* dummy load for the unused pmos copy, the same level shift and diode as its partner's load in tripgen
xdumls dumg vss spare spare sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdum dumg dumg vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
xcw_diff diff vss cparasitic c=20f
xcw_irefc irefc vss cparasitic c=20f
xcw_hr vth_hi_r vss cparasitic c=20f
xcw_park park_i vss cparasitic c=10f

.ends maznanocount
