maznanocount reference period against input, both loops free-running
.param iref=32n low=4n high=28n t_step=550u
.include $ROOT/benches/trim_code.inc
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

* input steps from 4 to 28 nA once the thresholds have settled
ii vdd iin pwl(0 {low} {t_step} {low} {t_step + 2u} {high})
rii iin 0 10g
cii iin 0 2p
ir vdd iref {iref}
rir iref 0 10g
cir iref 0 2p

* input level in nA, read by the figures script to find the step
vlevel level 0 pwl(0 {low*1e9} {t_step} {low*1e9} {t_step + 2u} {high*1e9})

xdut vdd 0 iin iref trim2 trim1 trim0 park_i cmp_i cmp_r maznanocount

* the tighter current tolerance of the startup bench, because park_i held through 1 kohm otherwise
* stops with 'timestep too small' at ss_cold
.option abstol=1e-14

.tran 10n 900u 0 200n

.control
set num_threads=1
save cmp_r level
run
set wr_singlescale
set wr_vecnames
wrdata window.dat cmp_r level
.endc
.end
