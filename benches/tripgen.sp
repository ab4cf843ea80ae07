tripgen compensation against input current
.param iref=32n trim=4

vdd vdd 0 {vdd}
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* bench currents standing in for the bias and steering copies
ih vdd vth_hi_r {4*iref}
rih vth_hi_r 0 10g
ir vdd diff {iref}
ii diff 0 0
rdiff diff 0 10g

xtg vdd 0 vth_lo vth_hi_r vth_hi_i diff trim2 trim1 trim0 tripgen

.control
set num_threads=1
op
let vth_lo_v = v(vth_lo)
let v_h_mv = 1000*(v(vth_hi_r) - v(vth_lo))
print vth_lo_v v_h_mv

* sweep in 1 nA steps, so the index is the input in nA
dc ii 0 100n 1n
let vc = v(vth_hi_i) - v(vth_hi_r)
let full = vc[0]
let ideal = full*(1 - vector(101)/32)
let err = 100*(vc - ideal)/full
let comp_full_mv = 1000*full
let comp_error_pct = vecmax(abs(err[1,31]))
let comp_over_mv = 1000*vecmin(vc[40,100])

* r_h carries i_h alone, so the reference window holds at every input
let vh = v(vth_hi_r) - v(vth_lo)
let vh_shift_pct = 100*vecmax(abs(vh - vh[32]))/vh[32]
print comp_full_mv comp_error_pct comp_over_mv vh_shift_pct
.endc
.end
