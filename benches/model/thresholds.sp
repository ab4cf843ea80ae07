model thresholds: tripgen against input current, extracted core, steering and bias schematic
.param iin=16n hold_low=0.1 hold_high={vdd-0.35}
.include $ROOT/benches/trim_code.inc
.include $ROOT/benches/model/fixture.inc

* both cells sourcing into held outputs
vout_i out_i 0 0.4
vout_r out_r 0 0.4
vdir_i dir_i 0 0
vdir_r dir_r 0 0
vpark_i park_i 0 0
vpark_r park_r 0 0

* ramps held below and then above the window, so that the select switches leak as in each state
vramp_i ramp_i 0 {hold_low}
vramp_r ramp_r 0 {hold_low}

* a sweep point near 1 pA needs more than the default 50 iterations, and without them ngspice falls
* back to a transient operating point that is not settled
.option itl2=500

.csparam hold_high={hold_high}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vth_hi_r xcore.vth_lo xcore.vth_hi_i cmp_i cmp_r

* swept downwards to 1 pA, because at exactly zero input the operating point lands on a false
* solution, in steps of 1 nA and then 0.1 nA below 1 nA
dc ii 40.001n 1.001n -1n
let vth_lo = v(xcore.vth_lo)
let vth_hi_r = v(vth_hi_r)
let vth_hi_i = v(xcore.vth_hi_i)
let cmp_i = v(cmp_i)
let cmp_r = v(cmp_r)
wrdata low.dat vth_lo vth_hi_r vth_hi_i cmp_i cmp_r
dc ii 1.001n 0.001n -0.1n
let vth_lo = v(xcore.vth_lo)
let vth_hi_r = v(vth_hi_r)
let vth_hi_i = v(xcore.vth_hi_i)
let cmp_i = v(cmp_i)
let cmp_r = v(cmp_r)
wrdata low_fine.dat vth_lo vth_hi_r vth_hi_i cmp_i cmp_r

alter vramp_i dc = $&hold_high
alter vramp_r dc = $&hold_high
dc ii 40.001n 1.001n -1n
let vth_lo = v(xcore.vth_lo)
let vth_hi_r = v(vth_hi_r)
let vth_hi_i = v(xcore.vth_hi_i)
let cmp_i = v(cmp_i)
let cmp_r = v(cmp_r)
wrdata high.dat vth_lo vth_hi_r vth_hi_i cmp_i cmp_r
dc ii 1.001n 0.001n -0.1n
let vth_lo = v(xcore.vth_lo)
let vth_hi_r = v(vth_hi_r)
let vth_hi_i = v(xcore.vth_hi_i)
let cmp_i = v(cmp_i)
let cmp_r = v(cmp_r)
wrdata high_fine.dat vth_lo vth_hi_r vth_hi_i cmp_i cmp_r
.endc
.end
