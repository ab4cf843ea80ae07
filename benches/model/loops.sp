model loops: both loops running freely, extracted core, steering and bias schematic
.param iin=16n iref=32n start_i=0.4 start_r=0.4 tstop=300u
.include $ROOT/benches/trim_code.inc
.include $ROOT/spice/maznanocount.spice

vdd vdd 0 {vdd}
vpark park_i 0 0
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

ii vdd iin {iin}
rii iin 0 10g
cii iin 0 2p
ir vdd iref {iref}
rir iref 0 10g
cir iref 0 2p

xdut vdd 0 iin iref trim2 trim1 trim0 park_i cmp_i cmp_r maznanocount

* both ramps just below their upper thresholds and rising, with the thresholds at their operating
* point, so the settling after power-up is not simulated. the first inverter of each comparator
* is set with its output, or the operating point can turn both pmos select switches on
* an operating point of the whole converter can land in the bias tree's zero-current state, as it
* did at ss_cold, so the upper threshold is guided to a conducting state
.nodeset v(xdut.vth_hi_r)=0.45

.ic v(xdut.ramp_i)={start_i} v(xdut.ramp_r)={start_r} v(cmp_i)=0 v(cmp_r)=0
+ v(xdut.xcore.xci_inverted)={vdd} v(xdut.xcore.xcr_inverted)={vdd}

.csparam tstop={tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save cmp_i cmp_r
tran 10n $&tstop 0 200n
wrdata loops.dat cmp_i cmp_r
.endc
.end
