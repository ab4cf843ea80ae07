maznanocount both relaxation loops running freely, input loop never parked
.param iin=16n iref=32n
.include $ROOT/benches/trim_code.inc
.include $ROOT/spice/steer.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/maznanocount.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vpark park_s 0 0
rpark park_s park_i 1k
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

* the tighter current tolerance of the startup bench, because park_i held through 1 kohm otherwise
* stops with 'timestep too small' at ss_cold
.option abstol=1e-14

* the thresholds settle within about 330 us at ss_cold, and 500 us more hold four input periods there
.tran 10n 850u 0 200n

.control
set num_threads=1
save cmp_i cmp_r
run
set wr_singlescale
set wr_vecnames
wrdata loops.dat cmp_i cmp_r
.endc
.end
