tripgen compensation against input current, fed by both steering cells
.param iref=32n
.include $ROOT/benches/trim_code.inc
.include $ROOT/spice/tripgen.spice

vdd vdd 0 {vdd}
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* input and reference currents
ii vdd iin 0
rii iin 0 10g
cii iin 0 2p
ir vdd iref {iref}
rir iref 0 10g
cir iref 0 2p

* both cells dumping, ramps held mid-window
vramp ramp 0 0.37
vdir dir 0 0
vpark park 0 0
xsi vdd 0 iin ramp dir park spare diff steer
xsr vdd 0 iref ramp dir 0 diff irefc steer
xdum spare spare 0 0 sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias with the comparator bias diodes as loads
xbias vdd 0 irefc vth_hi_r icmp_i icmp_r bias
xli icmp_i icmp_i vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlr icmp_r icmp_r vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xtg vdd 0 vth_lo vth_hi_r vth_hi_i diff trim2 trim1 trim0 tripgen

.control
set num_threads=1

* swept downwards to 1 pA, so index k is an input of 100 - k nA. at exactly zero the input cell's
* nodes float and the operating point lands on a false solution with v_h 16 % low at tt, while a
* transient from power-up at zero input agrees with the 1 pA point
dc ii 100.001n 0.001n -1n
let vc = v(vth_hi_i) - v(vth_hi_r)
let full = vc[100]
let ideal = full*(1 - (100 - vector(101))/32)
let err = 100*(vc - ideal)/full
let comp_full_mv = 1000*full
let comp_error_pct = vecmax(abs(err[69,99]))
let comp_over_mv = 1000*vecmin(vc[0,60])

* r_h carries i_h alone, so the reference window holds at every input
let vh = v(vth_hi_r) - v(vth_lo)
let vh_shift_pct = 100*vecmax(abs(vh - vh[68]))/vh[68]
let vth_lo_v = v(vth_lo)[68]
let v_h_mv = 1000*vh[68]
print vth_lo_v v_h_mv comp_full_mv comp_error_pct comp_over_mv vh_shift_pct
set full = $&full

* headroom of the input cell's nmos copy near full scale
dc ii 31.9n 1n -0.1n
let headroom = v(diff) - v(xsi.wncopy)
let diff_headroom_mv = 1000*vecmin(headroom)
let vc = v(vth_hi_i) - v(vth_hi_r)
let ideal = $full*(1 - (31.9 - 0.1*vector(310))/32)
let err_fine = 100*(vc - ideal)/$full
let comp_error_fine_pct = vecmax(abs(err_fine))
print diff_headroom_mv comp_error_fine_pct
.endc
.end
