model loops start: thresholds with the ramps held, extracted core, steering and bias schematic
.param iin=16n iref=32n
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

* an operating point of the whole converter can land in the bias tree's zero-current state, as it
* did at ss_cold, so the upper threshold is guided to a conducting state
.nodeset v(xdut.vth_hi_r)=0.45

* ramps held below the window on their inner nets
vhold_i xdut.ramp_i 0 0.2
vhold_r xdut.ramp_r 0 0.2

.control
set num_threads=1
op
echo vth_lo_v = $&v(xdut.xcore.vth_lo)
echo vth_hi_r_v = $&v(xdut.vth_hi_r)
echo vth_hi_i_v = $&v(xdut.xcore.vth_hi_i)
.endc
.end
