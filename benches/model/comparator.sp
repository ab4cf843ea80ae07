model comparator: crossing delay of both comparators, extracted core, steering and bias schematic
.param iin=16n slope_current=16n start_i=0.4 start_r=0.4 start_state=0 tstop=10u tmax=10n
.include $ROOT/benches/trim_code.inc
.include $ROOT/benches/model/fixture.inc

* parked cells on the ramps, each dir driven by its comparator as its next stage
vpark_i park_i 0 {vdd}
vpark_r park_r 0 {vdd}
vdir_i cmp_i dir_i 0
vdir_r cmp_r dir_r 0
vlink_i out_i ramp_i 0
vlink_r out_r ramp_r 0

* known current into each ramp, from a start inside the window with the comparator in its state.
* the thresholds start at their operating point, so their settling after power-up is not simulated
islope_i 0 ramp_i {slope_current}
islope_r 0 ramp_r {slope_current}
* the first inverter is set with the output. with the output alone at ss_cold the operating point
* put both the output and the inverter low, both pmos select switches on, and the upper
* thresholds 12 mV low
.ic v(ramp_i)={start_i} v(ramp_r)={start_r} v(cmp_i)={start_state} v(cmp_r)={start_state}
+ v(xcore.xci_inverted)={vdd-start_state} v(xcore.xcr_inverted)={vdd-start_state}

.csparam tstop={tstop} tmax={tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ramp_i ramp_r cmp_i cmp_r vth_hi_r xcore.vth_lo xcore.vth_hi_i
tran 1n $&tstop 0 $&tmax
let vth_lo = v(xcore.vth_lo)
let vth_hi_i = v(xcore.vth_hi_i)
wrdata comparator.dat ramp_i ramp_r cmp_i cmp_r vth_lo vth_hi_r vth_hi_i
.endc
.end
