* both steering cells, the bias and the core, connected as in maznanocount, with the steering
* outputs, their dir and park inputs and the core's ramps left to the deck. the comparators and
* tripgen are measured inside the extracted core, because a command bench gets their schematics
* only when library.cells lists them

.param iref=32n

vdd vdd 0 {vdd}

* trim inputs
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* input and reference currents
ii vdd iin {iin}
rii iin 0 10g
cii iin 0 2p
ir vdd iref {iref}
rir iref 0 10g
cir iref 0 2p

xsi vdd 0 iin out_i dir_i park_i spare diff steer
xsr vdd 0 iref out_r dir_r park_r diff irefc steer
xbias vdd 0 irefc vth_hi_r icmp_i icmp_r bias
xcore vdd 0 ramp_i ramp_r cmp_i cmp_r vth_hi_r diff trim2 trim1 trim0 icmp_i icmp_r core

* dummy load of the input cell's pmos copy
xdumls dumg 0 spare spare sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdum dumg dumg 0 0 sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
xcw_diff diff 0 cparasitic c=20f
xcw_irefc irefc 0 cparasitic c=20f
xcw_hr vth_hi_r 0 cparasitic c=20f
xcw_park park_i 0 cparasitic c=10f

* an operating point of the whole bench can land in the bias tree's zero-current state, as it did at
* ss_cold, so the upper threshold is guided to a conducting state
.nodeset v(vth_hi_r)=0.45
