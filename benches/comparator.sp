comparator pair in the extracted core: both loops running, then a 1 nA ramp through each threshold
.param iin=28n start=0.4 state=0
.include $ROOT/benches/trim_code.inc
.include $ROOT/benches/model/fixture.inc

* both loops closed as in maznanocount, each cell driven by its own comparator
vpark_i park_s 0 0
rpark_i park_s park_i 1k
vpark_r park_r 0 0
vdir_i cmp_i dir_i 0
vdir_r cmp_r dir_r 0
vlink_i out_i ramp_i 0
vlink_r out_r ramp_r 0

* next stages of the comparator outputs, the control's inputs and wiring
xcw_cmp_i cmp_i 0 cparasitic c=20f
xcw_cmp_r cmp_r 0 cparasitic c=20f

* the input ramp starts at {start} with the input comparator in {state}. the first run starts both
* ramps inside the window, the crossing runs start the input ramp 2 mV short of a threshold
.ic v(ramp_i)={start} v(ramp_r)=0.4 v(cmp_i)={state*vdd} v(xcore.xci.decision)={state*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both loops running
save ramp_i ramp_r cmp_i cmp_r xcore.vth_lo xcore.vth_hi_i vth_hi_r xcore.xci.enable_hi xcore.xci.hi_off
+ xcore.xci.lo_off xcore.xcr.enable_hi xcore.xcr.hi_off xcore.xcr.lo_off
tran 2n 260u 0 20n
let vth_lo = v(xcore.vth_lo)
let vth_hi_i = v(xcore.vth_hi_i)
let enable_hi_i = v(xcore.xci.enable_hi)
let hi_off_i = v(xcore.xci.hi_off)
let lo_off_i = v(xcore.xci.lo_off)
let enable_hi_r = v(xcore.xcr.enable_hi)
let hi_off_r = v(xcore.xcr.hi_off)
let lo_off_r = v(xcore.xcr.lo_off)
wrdata comparator_loops.dat ramp_i ramp_r cmp_i cmp_r vth_lo vth_hi_i vth_hi_r enable_hi_i hi_off_i lo_off_i
+ enable_hi_r hi_off_r lo_off_r

* each crossing run starts 2 mV short of its threshold as the run before left it
let last = length(vth_lo) - 1
let lo_start = vth_lo[last] + 2m
set lo_start = $&lo_start

* the slowest ramp through the lower threshold, falling with the output high
alterparam iin = 1n
alterparam start = $lo_start
alterparam state = 1
reset
save ramp_i cmp_i xcore.vth_lo xcore.vth_hi_i
tran 2n 60u 0 20n
let vth_lo = v(xcore.vth_lo)
let vth_hi_i = v(xcore.vth_hi_i)
wrdata comparator_lower.dat ramp_i cmp_i vth_lo vth_hi_i
let last = length(vth_hi_i) - 1
let hi_start = vth_hi_i[last] - 2m
set hi_start = $&hi_start

* and through the upper threshold, rising with the output low
alterparam start = $hi_start
alterparam state = 0
reset
tran 2n 60u 0 20n
let vth_lo = v(xcore.vth_lo)
let vth_hi_i = v(xcore.vth_hi_i)
wrdata comparator_upper.dat ramp_i cmp_i vth_lo vth_hi_i
.endc
.end
