tripgen compensation against input current in the extracted core, fed by both steering cells
.param iin=0
.include $ROOT/benches/trim_code.inc
.include $ROOT/benches/model/fixture.inc

* both ramps held halfway between vth_lo and vth_hi_r, inside both windows
bramp_i ramp_i 0 v=0.5*(v(xcore.vth_lo)+v(vth_hi_r))
bramp_r ramp_r 0 v=0.5*(v(xcore.vth_lo)+v(vth_hi_r))
vlink_i out_i ramp_i 0
vlink_r out_r ramp_r 0

* both comparator outputs held high, which puts each select on vth_lo and sets both cells sinking.
* held low, the upper select would follow the comparator's own state, and inside the window either
* state is stable
vcmp_i cmp_i 0 {vdd}
vcmp_r cmp_r 0 {vdd}
vdir_i cmp_i dir_i 0
vdir_r cmp_r dir_r 0
vpark_i park_i 0 0
vpark_r park_r 0 0

* at 1 pA the default sparse solver left some corners and trim codes to ngspice's transient
* fallback, which gave a false zero-input point or the zero-current state. klu with stricter
* pivoting avoided it at every corner and trim code tried
.option klu pivrel=1e-2

.control
set num_threads=1

* swept downwards to 1 pA, so index k is an input of 100 - k nA. at exactly zero the input cell's
* nodes float and the operating point lands on a false solution with v_h 16 % low at tt, while a
* transient from power-up at zero input agrees with the 1 pA point
dc ii 100.001n 0.001n -1n
let vth_lo = v(xcore.vth_lo)
let vc = v(xcore.vth_hi_i) - v(vth_hi_r)
let full = vc[100]
let ideal = full*(1 - (100 - vector(101))/32)
let err = 100*(vc - ideal)/full
let comp_full_mv = 1000*full
let comp_error_pct = vecmax(abs(err[69,99]))
let comp_over_mv = 1000*vecmin(vc[0,60])

* r_h carries i_h alone, so the reference window holds at every input
let vh = v(vth_hi_r) - vth_lo
let vh_shift_pct = 100*vecmax(abs(vh - vh[68]))/vh[68]
let vth_lo_v = vth_lo[68]
let v_h_mv = 1000*vh[68]
print vth_lo_v v_h_mv comp_full_mv comp_error_pct comp_over_mv vh_shift_pct
set full = $&full

* in the zero-current state the thresholds sit below 0.1 V, which voids the run
if vecmin(vth_lo) < 0.15
  echo error: the first sweep found the bias tree in its zero-current state
end

* headroom of the input cell's nmos copy near full scale
dc ii 31.9n 1n -0.1n
let headroom = v(diff) - v(xsi.wncopy)
let diff_headroom_mv = 1000*vecmin(headroom)
let vc = v(xcore.vth_hi_i) - v(vth_hi_r)
let ideal = $full*(1 - (31.9 - 0.1*vector(310))/32)
let err_fine = 100*(vc - ideal)/$full
let comp_error_fine_pct = vecmax(abs(err_fine))
print diff_headroom_mv comp_error_fine_pct
if vecmin(v(xcore.vth_lo)) < 0.15
  echo error: the second sweep found the bias tree in its zero-current state
end
.endc
.end
