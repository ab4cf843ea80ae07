model ramp: ramp capacitance and leakage, extracted core, parked steering and bias schematic
.param iin=16n middle=0.37 state=0 step=32n held=2u half=2u
.include $ROOT/benches/trim_code.inc
.include $ROOT/benches/model/fixture.inc

* parked cells on the ramps, each dir driven by its comparator as in the converter
vpark_i park_i 0 {vdd}
vpark_r park_r 0 {vdd}
vdir_i cmp_i dir_i 0
vdir_r cmp_r dir_r 0
vlink_i out_i ramp_i 0
vlink_r out_r ramp_r 0

* ramps held mid-window for the leakage, then let go
vhold_i hold_i 0 {middle}
vhold_r hold_r 0 {middle}
shold_i hold_i ramp_i holding 0 hold
shold_r hold_r ramp_r holding 0 hold
vholding holding 0 pwl(0 1 {held} 1 {held+1n} 0)
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e18

* known current up for half, then down
istep_i 0 ramp_i pwl(0 0 {held} 0 {held+1n} {step} {held+half} {step} {held+half+1n} {-step})
istep_r 0 ramp_r pwl(0 0 {held} 0 {held+1n} {step} {held+half} {step} {held+half+1n} {-step})
* the first inverter is set with the output. with the output alone at ss_cold the operating point
* put both the output and the inverter low, both pmos select switches on, and the upper
* thresholds 12 mV low
.ic v(cmp_i)={state} v(cmp_r)={state}
+ v(xcore.xci_inverted)={vdd-state} v(xcore.xcr_inverted)={vdd-state}

* the leakage is well below the default current tolerance of 1 pA
.option abstol=1e-15

.csparam tstop={held+2*half} held={held}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ramp_i ramp_r cmp_i cmp_r i(vhold_i) i(vhold_r)
tran 1n $&tstop 0 10n
let from = 0.5 * held
meas tran leak_i_a avg i(vhold_i) from=$&from to=$&held
meas tran leak_r_a avg i(vhold_r) from=$&from to=$&held
let leak_i = 1e12 * leak_i_a
let leak_r = 1e12 * leak_r_a
echo leak_i_pa = $&leak_i
echo leak_r_pa = $&leak_r
wrdata ramp.dat ramp_i ramp_r cmp_i cmp_r
.endc
.end
