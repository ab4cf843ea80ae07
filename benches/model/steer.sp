model steer: ramp current against input current, steering and bias schematic, core extracted
.param iin=16n
.include $ROOT/benches/trim_code.inc
.include $ROOT/benches/model/fixture.inc

* outputs held apart from the core's ramps, so the ramp current is the cell's alone
vout_i out_i 0 0.37
vout_r out_r 0 0.37
vramp_i ramp_i 0 0.37
vramp_r ramp_r 0 0.37
vdir_i dir_i 0 0
vdir_r dir_r 0 0
vpark_i park_i 0 0
vpark_r park_r 0 0

* a sweep point near 1 pA needs more than the default 50 iterations, and the ramp current at 0.1 nA
* needs a current tolerance well below the default 1 pA
.option itl2=500 abstol=1e-15

.csparam vsupply={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* middle of the reference window
op
let middle = 0.5 * (v(xcore.vth_lo) + v(vth_hi_r))
echo middle_v = $&middle
alter vout_i dc = $&middle
alter vout_r dc = $&middle
alter vramp_i dc = $&middle
alter vramp_r dc = $&middle

* swept downwards to 1 pA, because at exactly zero input the operating point lands on a false
* solution, in steps of 1 nA and then 0.1 nA below 1 nA
save i(vout_i) i(vout_r)
dc ii 40.001n 1.001n -1n
let out_i = i(vout_i)
let out_r = i(vout_r)
wrdata source.dat out_i out_r
dc ii 1.001n 0.001n -0.1n
let out_i = i(vout_i)
let out_r = i(vout_r)
wrdata source_fine.dat out_i out_r

alter vdir_i dc = $&vsupply
alter vdir_r dc = $&vsupply
dc ii 40.001n 1.001n -1n
let out_i = i(vout_i)
let out_r = i(vout_r)
wrdata sink.dat out_i out_r
dc ii 1.001n 0.001n -0.1n
let out_i = i(vout_i)
let out_r = i(vout_r)
wrdata sink_fine.dat out_i out_r
.endc
.end
